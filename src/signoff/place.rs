//! Placement wrappers: GDS files that put a cell in context with kit tap cells, so DRC
//! sees its abutment edges and the latch-up (tap) rules can be met.
use super::kit;
use super::runner::{gds_with_cell, output_dir, run_python};
use super::Result;
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};
use std::time::Instant;

/// A written wrapper GDS.
#[derive(Debug, Clone, Serialize)]
pub struct Placement {
    pub gds: PathBuf,
    /// Top cell of the wrapper: `<cell>_tap` or `<cell>_array`.
    pub top: String,
    pub cell_width_um: f64,
    pub cell_height_um: f64,
    /// Kit rows the cell spans (1 single height, 2 double height); each gets a tap.
    pub kit_rows: usize,
    pub seconds: f64,
}

#[derive(Deserialize)]
struct ScriptResult {
    top: String,
    width_um: f64,
    height_um: f64,
    kit_rows: usize,
}

/// tap | CELL | tap in one row, written to `out_gds`.
pub fn tap_wrap(gds: &Path, top: &str, out_gds: &Path) -> Result<Placement> {
    place("tap", gds, top, out_gds)
}

/// Two rows, the second flipped to share a rail, each tap | C | C | tap | C | M | tap | M | C | tap
/// (M mirrored left-right), so all three kinds of abutment are checked;
/// written to `out_gds`.
pub fn abutment_array(gds: &Path, top: &str, out_gds: &Path) -> Result<Placement> {
    place("array", gds, top, out_gds)
}

/// tap | CELL | tap with a row of kit cells (and fills) below and above, each sharing
/// the cell's outer rail; written to `out_gds`.
pub fn beside_kit_rows(gds: &Path, top: &str, out_gds: &Path) -> Result<Placement> {
    place("kitrows", gds, top, out_gds)
}

fn place(mode: &str, gds: &Path, top: &str, out_gds: &Path) -> Result<Placement> {
    let start = Instant::now();
    let gds = gds_with_cell(gds, top)?;
    let dir = output_dir(out_gds.parent().unwrap_or(Path::new(".")))?;
    let out_gds = dir.join(out_gds.file_name().unwrap_or_default());
    let kit_gds = kit::gds();
    let args = [
        mode,
        gds.to_str().unwrap_or_default(),
        top,
        kit_gds.to_str().unwrap_or_default(),
        out_gds.to_str().unwrap_or_default(),
    ];
    let placed: ScriptResult = run_python("place.py", &args, &dir)?;
    Ok(Placement {
        gds: out_gds,
        top: placed.top,
        cell_width_um: placed.width_um,
        cell_height_um: placed.height_um,
        kit_rows: placed.kit_rows,
        seconds: start.elapsed().as_secs_f64(),
    })
}
