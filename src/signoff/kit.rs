//! The kit's standard-cell library files (read at run time, never copied into the repo).
//! The tests copy single kit cells out as stand-ins (tests/integration/gds_edit.rs).
use super::{Result, SignoffError};
use crate::tool;
use std::path::PathBuf;

/// The kit's tap cell, placed at the ends of every sign-off row.
pub const TAP: &str = "sky130_fd_sc_hd__tapvpwrvgnd_1";

/// `sky130_fd_sc_hd.gds` of the kit.
pub fn gds() -> PathBuf {
    tool::sky130a().join("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
}

/// `sky130_fd_sc_hd.spice` of the kit (X devices with full `sky130_fd_pr__` models).
pub fn spice() -> PathBuf {
    tool::sky130a().join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
}

/// The `.subckt cell ... .ends` block of the kit SPICE.
pub fn subckt(cell: &str) -> Result<String> {
    let path = spice();
    let text = std::fs::read_to_string(&path).map_err(|e| SignoffError::io(&path, e))?;
    let header = format!(".subckt {cell} ");
    let start = text
        .find(&header)
        .ok_or_else(|| SignoffError::NoSuchSubckt {
            netlist: path.clone(),
            cell: cell.into(),
        })?;
    let end = text[start..]
        .find(".ends")
        .map(|e| start + e + ".ends".len())
        .unwrap_or(text.len());
    Ok(format!("{}\n", &text[start..end]))
}
