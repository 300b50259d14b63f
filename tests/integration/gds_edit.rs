//! Test support: damaged (or plainly copied) GDS cells: add or remove rectangles on a layer
//! of a flattened copy (tests/support/gds_edit.py), so tests can prove a check fails on a
//! broken cell; single kit cells copied out as stand-ins.
//!
//! KLayout writes a cell's texts layer by layer, while Magic numbers a GDS's ports in the
//! order it meets their labels (the cell's port order, see `write::gds`): the copy gets its
//! texts back in the input's order ([`keep_text_order`]), so an edit changes the port order
//! no more than it changes anything else it does not name.
use gatelabs::signoff::runner::{gds_with_cell, output_dir, run_python_script};
use gatelabs::signoff::{kit, Rect, Result, SignoffError};
use gatelabs::tech::GdsLayer;
use serde::{Deserialize, Serialize};
use std::path::Path;

/// One change to the copied cell; boxes are in microns.
#[derive(Debug, Clone, Copy)]
pub enum Edit {
    /// Draw a rectangle (a sliver, a short, an extra contact).
    Add { layer: GdsLayer, rect: Rect },
    /// Delete every shape on the layer that overlaps the box (a contact, a wire).
    Remove { layer: GdsLayer, rect: Rect },
}

/// How many shapes the edits touched; a `Remove` that hit nothing shows here as 0.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub struct EditCount {
    pub added: usize,
    pub removed: usize,
}

/// Writes `top` of `gds`, flattened and edited, to `out_gds` under the same top name.
pub fn edit_gds(
    gds: &Path,
    top: &str,
    edits: &[Edit],
    out_gds: &Path,
) -> Result<EditCount> {
    let gds = gds_with_cell(gds, top)?;
    let dir = output_dir(out_gds.parent().unwrap_or(Path::new(".")))?;
    let out_gds = dir.join(out_gds.file_name().unwrap_or_default());
    let edits: Vec<serde_json::Value> = edits.iter().map(edit_json).collect();
    let edits = serde_json::Value::Array(edits).to_string();
    let args = [
        gds.to_str().unwrap_or_default(),
        top,
        out_gds.to_str().unwrap_or_default(),
        edits.as_str(),
    ];
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/support/gds_edit.py");
    let count = run_python_script(&script, &args, &dir)?;
    keep_text_order(&gds, top, &out_gds)?;
    Ok(count)
}

/// Writes kit cell `cell` alone (flattened) to `out_gds`.
pub fn copy_kit_cell(cell: &str, out_gds: &Path) -> Result<()> {
    edit_gds(&kit::gds(), cell, &[], out_gds).map(|_| ())
}

/// Puts the texts of `top` in `output` in the order its texts have in `input` (texts whose
/// string `input` lacks last, each group in `output`'s order), after every other element.
fn keep_text_order(input: &Path, top: &str, output: &Path) -> Result<()> {
    let load = |path: &Path| {
        gds21::GdsLibrary::load(path).map_err(|e| SignoffError::BadGds { path: path.to_path_buf(), detail: format!("{e:?}") })
    };
    let original = load(input)?;
    let order: Vec<String> = original
        .structs
        .iter()
        .find(|s| s.name == top)
        .map(|s| s.elems.iter().filter_map(|e| match e { gds21::GdsElement::GdsTextElem(t) => Some(t.string.clone()), _ => None }).collect())
        .unwrap_or_default();
    let mut copy = load(output)?;
    let Some(cell) = copy.structs.iter_mut().find(|s| s.name == top) else {
        return Err(SignoffError::NoSuchCell { gds: output.to_path_buf(), cell: top.to_string(), known: String::new() });
    };
    let (mut texts, others): (Vec<_>, Vec<_>) = std::mem::take(&mut cell.elems).into_iter().partition(|e| matches!(e, gds21::GdsElement::GdsTextElem(_)));
    texts.sort_by_key(|e| match e {
        gds21::GdsElement::GdsTextElem(t) => order.iter().position(|s| *s == t.string).unwrap_or(order.len()),
        _ => order.len(),
    });
    cell.elems = others.into_iter().chain(texts).collect();
    copy.save(output).map_err(|e| SignoffError::BadGds { path: output.to_path_buf(), detail: format!("writing: {e:?}") })
}

fn edit_json(edit: &Edit) -> serde_json::Value {
    let (op, layer, r) = match edit {
        Edit::Add { layer, rect } => ("add", layer, rect),
        Edit::Remove { layer, rect } => ("remove", layer, rect),
    };
    serde_json::json!({"op": op, "layer": layer.layer, "datatype": layer.datatype, "box": [r.x1, r.y1, r.x2, r.y2]})
}
