//! Uniqueness against the kit: XOR area of a cell against every kit cell with the same
//! frame size, on merged diff, poly, li1 and met1.
use super::kit;
use super::runner::{gds_with_cell, run_python};
use super::Result;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;
use std::time::Instant;

/// The kit cell with the smallest XOR area.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct XorMatch {
    pub kit_cell: String,
    /// Sum over the four layers, in square microns.
    pub area_um2: f64,
    /// XOR area per layer (`diff`, `poly`, `li1`, `met1`).
    pub layers: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Serialize)]
pub struct XorReport {
    /// Kit cells with the same frame size that were compared.
    pub candidates: usize,
    pub closest: Option<XorMatch>,
    pub seconds: f64,
}

impl XorReport {
    /// The kit cell this one equals (XOR area 0 on all four layers), if any.
    pub fn equal_kit_cell(&self) -> Option<&str> {
        self.closest
            .as_ref()
            .filter(|m| m.layers.values().all(|a| *a == 0.0))
            .map(|m| m.kit_cell.as_str())
    }
}

#[derive(Deserialize)]
struct ScriptResult {
    candidates: usize,
    closest: Option<XorMatch>,
}

/// Compares `top` of `gds` with the kit library.
pub fn xor_against_kit(gds: &Path, top: &str) -> Result<XorReport> {
    let start = Instant::now();
    let gds = gds_with_cell(gds, top)?;
    let dir = gds.parent().unwrap_or(Path::new("/")).to_path_buf();
    let kit_gds = kit::gds();
    let args = [
        gds.to_str().unwrap_or_default(),
        top,
        kit_gds.to_str().unwrap_or_default(),
    ];
    let result: ScriptResult = run_python("xor_kit.py", &args, &dir)?;
    Ok(XorReport {
        candidates: result.candidates,
        closest: result.closest,
        seconds: start.elapsed().as_secs_f64(),
    })
}
