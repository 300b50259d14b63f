//! Damaged (or plainly copied) GDS cells: add or remove rectangles on a layer of a
//! flattened copy, so tests can prove a check fails on a broken cell.
use super::runner::{gds_with_cell, output_dir, run_python};
use super::{Rect, Result};
use crate::tech::GdsLayer;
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
    run_python("gds_edit.py", &args, &dir)
}

fn edit_json(edit: &Edit) -> serde_json::Value {
    let (op, layer, r) = match edit {
        Edit::Add { layer, rect } => ("add", layer, rect),
        Edit::Remove { layer, rect } => ("remove", layer, rect),
    };
    serde_json::json!({"op": op, "layer": layer.layer, "datatype": layer.datatype, "box": [r.x1, r.y1, r.x2, r.y2]})
}
