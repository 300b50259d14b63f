//! Magic extraction of a GDS top cell into SPICE: devices only (for LVS), with parasitic
//! C (cthresh 0), and with R and C (extresist).
use super::runner::{gds_with_cell, output_dir, records, run_magic, stages};
use super::{Result, SignoffError, Stage};
use serde::Serialize;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Serialize)]
pub struct Extraction {
    pub top: String,
    /// Devices only, for LVS: `<out_dir>/<top>.lvs.spice`.
    pub lvs_spice: PathBuf,
    /// Devices plus coupling and ground capacitance: `<top>.pex.spice`.
    pub pex_spice: PathBuf,
    /// Devices plus resistance and capacitance: `<top>.rc.spice`.
    pub rc_spice: PathBuf,
    /// Pins in the `.subckt` header of the LVS netlist.
    pub pins: Vec<String>,
    /// True when the GDS had no pin ports and every label was made a port.
    pub ports_made_from_labels: bool,
    pub stages: Vec<Stage>,
    pub seconds: f64,
}

/// Extracts `top` of `gds` into `out_dir` (which also receives Magic's .ext/.sim files).
pub fn extract(gds: &Path, top: &str, out_dir: &Path) -> Result<Extraction> {
    let gds = gds_with_cell(gds, top)?;
    let dir = output_dir(out_dir)?;
    let netlists =
        [".lvs.spice", ".pex.spice", ".rc.spice"].map(|suffix| dir.join(format!("{top}{suffix}")));
    for stale in &netlists {
        let _ = std::fs::remove_file(stale);
    }
    let run = run_magic(
        "extract.tcl",
        &[("gds", gds.to_str().unwrap_or_default()), ("top", top)],
        &dir,
    )?;
    let [lvs_spice, pex_spice, rc_spice] = netlists;
    let text = std::fs::read_to_string(&lvs_spice)
        .map_err(|_| SignoffError::tool("magic", format!("no netlist {}", lvs_spice.display())))?;
    for other in [&pex_spice, &rc_spice] {
        if !other.is_file() {
            return Err(SignoffError::tool(
                "magic",
                format!("no netlist {}", other.display()),
            ));
        }
    }
    let pins = subckt_pins(&text, top).unwrap_or_default();
    if pins.is_empty() {
        return Err(SignoffError::tool(
            "magic",
            format!("{} has no pins in its .subckt header", lvs_spice.display()),
        ));
    }
    let ports_made_from_labels = records(&run.stdout).any(|r| r.first() == Some(&"portmake"));
    Ok(Extraction {
        top: top.to_string(),
        lvs_spice,
        pex_spice,
        rc_spice,
        pins,
        ports_made_from_labels,
        stages: stages(&run.stdout),
        seconds: run.seconds,
    })
}

/// Pins of `.subckt cell ...` in a SPICE text, following `+` continuation lines.
pub fn subckt_pins(spice: &str, cell: &str) -> Option<Vec<String>> {
    let mut lines = spice.lines().map(str::trim);
    let header = lines.find(|l| {
        let mut words = l.split_whitespace();
        words
            .next()
            .is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))
            && words.next() == Some(cell)
    })?;
    let mut pins: Vec<String> = header
        .split_whitespace()
        .skip(2)
        .map(String::from)
        .collect();
    for line in lines {
        let Some(more) = line.strip_prefix('+') else {
            break;
        };
        pins.extend(more.split_whitespace().map(String::from));
    }
    // Parameters (`name=value`) are not pins.
    pins.retain(|p| !p.contains('='));
    Some(pins)
}

#[cfg(test)]
mod tests {
    use super::subckt_pins;

    #[test]
    fn pins_follow_continuation_lines_and_skip_parameters() {
        let spice = "* x\n.subckt other Q\n.ends\n.SUBCKT inv A VGND\n+ VPWR Y w=1\nX0 Y A VGND VGND n\n.ends\n";
        assert_eq!(
            subckt_pins(spice, "inv").unwrap(),
            ["A", "VGND", "VPWR", "Y"]
        );
        assert_eq!(subckt_pins(spice, "other").unwrap(), ["Q"]);
        assert!(subckt_pins(spice, "missing").is_none());
    }
}
