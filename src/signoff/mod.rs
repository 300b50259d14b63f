//! Sign-off runners: placement in context, the abutment check, Magic and KLayout DRC (one run of
//! each over many layouts merged side by side), Magic extraction
//! (with the place of any short between pins), netgen LVS, XOR uniqueness against the kit, and PNG rendering.
//!
//! Every runner takes a GDS file plus its top cell name, checks both before starting a
//! tool, runs the tool to its end, and returns a typed, serialisable result
//! parsed from the tool's own output (never its exit code: netgen and `klayout -b` exit 0
//! on failure). The Tcl and Python the runners drive live in `scripts/signoff/`.
mod error;
pub mod runner;

pub mod abut;
pub mod abut_blame;
pub mod cell;
pub mod drc;
pub mod extract;
pub mod kit;
pub mod klayout_drc;
pub mod lvs;
pub mod magic_drc;
pub mod merge;
pub mod place;
pub mod render;
pub mod short;
pub mod xor;

pub use abut::{check_abutment, AbutCell, AbutmentReport};
pub use drc::{DrcReport, RuleViolations};
pub use error::{Result, SignoffError};
pub use extract::{extract, extract_in_order, Extraction};
pub use klayout_drc::{klayout_drc, klayout_drc_batch};
pub use merge::{both_decks, DrcJob};
pub use lvs::{lvs, LvsReport};
pub use magic_drc::magic_drc;
pub use place::{abutment_array, beside_kit_rows, tap_wrap, Placement};
pub use render::render_png;
pub use xor::{xor_against_kit, XorReport};

use serde::Serialize;
use std::path::PathBuf;

/// An axis-parallel rectangle in microns: a DRC marker or the box of a GDS edit.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Rect {
    pub x1: f64,
    pub y1: f64,
    pub x2: f64,
    pub y2: f64,
}

impl Rect {
    pub fn new(x1: f64, y1: f64, x2: f64, y2: f64) -> Rect {
        Rect { x1, y1, x2, y2 }
    }
}

/// Wall-clock time of one stage inside a tool run.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Stage {
    pub name: String,
    pub seconds: f64,
}

/// The git-ignored folder for a cell's sign-off outputs: `build/signoff/<cell>`.
pub fn build_dir(cell: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("build/signoff")
        .join(cell)
}
