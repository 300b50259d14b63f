//! PNG pictures of a cell (scripts/signoff/render.py): li1 in a fill of its own above
//! diffusion and poly, met1 translucent above it, pin and rail names as filled glyphs on a
//! white halo, other layers in the kit's KLayout colours; DRC markers as red frames.
use super::runner::{gds_with_cell, output_dir, run_python};
use super::{Rect, Result};
use crate::tool;
use serde::Deserialize;
use std::path::Path;

#[derive(Deserialize)]
struct ScriptResult {}

/// Draws `top` of `gds` with `markers` (microns) to `out_png`, `width_px` wide.
pub fn render_png(gds: &Path, top: &str, markers: &[Rect], out_png: &Path, width_px: u32) -> Result<()> {
    let gds = gds_with_cell(gds, top)?;
    let dir = output_dir(out_png.parent().unwrap_or(Path::new(".")))?;
    let out_png = dir.join(out_png.file_name().unwrap_or_default());
    let lyp = tool::sky130a().join("libs.tech/klayout/tech/sky130A.lyp");
    let boxes: Vec<[f64; 4]> = markers.iter().map(|m| [m.x1, m.y1, m.x2, m.y2]).collect();
    let boxes = serde_json::to_string(&boxes).unwrap_or_else(|_| "[]".into());
    let width = width_px.to_string();
    let args = [
        gds.to_str().unwrap_or_default(),
        top,
        lyp.to_str().unwrap_or_default(),
        boxes.as_str(),
        out_png.to_str().unwrap_or_default(),
        width.as_str(),
    ];
    let _: ScriptResult = run_python("render.py", &args, &dir)?;
    Ok(())
}
