//! A cell's timing views and datasheet: the glue from sources to Liberty, Verilog checks,
//! pass-gate reports and the datasheet.
//!
//! - [`function`]: the logic function read from the cell's Verilog model (iverilog, truth
//!   table to Liberty sum of products); the model is the single source of the function.
//! - [`cell`]: build a cell, extract it with parasitics and turn it into a [`crate::charz::CellSpec`].
//! - [`library`]: characterize cells at corners in parallel and write one deterministic
//!   Liberty file per cell and corner (`cells/<cell>/<cell>__<corner>.lib`).
//! - [`cell_libs`]: those files, and merging them into one library per corner
//!   (`build/lib/gatelabs__<corner>.lib`) for the tools that read every cell.
//! - [`passgate`]: the stated DC and transient test for cells without plain logic (tg_1).
//! - [`datasheet`]: the half-page `cells/<cell>/<cell>.md` with a layout picture and the kit's
//!   nearest cell beside ours.
//! - [`lef_check`]: every LEF pin rectangle lies on drawn shapes of that pin's net in the GDS.
pub mod cell;
pub mod cell_libs;
pub mod datasheet;
pub mod function;
pub mod lef_check;
pub mod library;
pub mod passgate;

use crate::charz::corner::{Corner, Process};

/// Layout and subckt name of a cell: `gatelabs__<short>`.
pub fn cell_name(short: &str) -> String {
    format!("gatelabs__{short}")
}

/// The two corners the datasheets, the CI comparison and the interpolation check use:
/// typical (tt, 27 C, 1.80 V) and slow-hot (ss, 125 C, 1.60 V).
pub fn datasheet_corners() -> [Corner; 2] {
    [Corner::typical(), Corner::new(Process::Ss, 125.0)]
}

/// Parse a corner list such as `tt,ss` (process names: every temperature of those processes)
/// or full names such as `tt_027C_1v80,ss_125C_1v60`.
pub fn parse_corners(text: &str) -> anyhow::Result<Vec<Corner>> {
    let all = Corner::all();
    let mut out: Vec<Corner> = Vec::new();
    for word in text.split(',').map(str::trim).filter(|w| !w.is_empty()) {
        let matched: Vec<Corner> = all
            .iter()
            .filter(|c| c.name() == word || c.process.name() == word)
            .copied()
            .collect();
        if matched.is_empty() {
            anyhow::bail!(
                "unknown corner {word:?}; known: {} (or a process name: ff, tt, ss)",
                all.iter().map(|c| c.name()).collect::<Vec<_>>().join(", ")
            );
        }
        for c in matched {
            if !out.contains(&c) {
                out.push(c);
            }
        }
    }
    Ok(out)
}

/// Like [`parse_corners`], except that a bare process name picks only its datasheet corner
/// when there is one (`tt` is tt_027C_1v80, `ss` is ss_125C_1v60, `ff` is every ff corner).
pub fn parse_corner_selection(text: &str) -> anyhow::Result<Vec<Corner>> {
    let mut out = Vec::new();
    for word in text.split(',').map(str::trim).filter(|w| !w.is_empty()) {
        let pick: Vec<Corner> = match datasheet_corners()
            .iter()
            .find(|c| c.process.name() == word)
        {
            Some(c) => vec![*c],
            None => parse_corners(word)?,
        };
        for c in pick {
            if !out.contains(&c) {
                out.push(c);
            }
        }
    }
    Ok(out)
}

/// Five significant digits, rounded as a number (for reports that go through serde).
pub fn round_sig(v: f64, digits: i32) -> f64 {
    if v == 0.0 || !v.is_finite() {
        return v;
    }
    let scale = 10f64.powi(digits - 1 - v.abs().log10().floor() as i32);
    (v * scale).round() / scale
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::liberty::number;

    #[test]
    fn liberty_numbers_have_five_significant_digits() {
        assert_eq!(number(0.0), "0.0");
        assert_eq!(number(-1e-20), "0.0");
        assert_eq!(number(1.5), "1.5000");
        assert_eq!(number(0.181284), "0.18128");
        assert_eq!(number(0.0005), "0.00050000");
        assert_eq!(number(-40.0), "-40.000");
        assert_eq!(number(125.0), "125.00");
        assert_eq!(number(12345.6), "12345.6");
    }

    #[test]
    fn corner_selection() {
        let names = |v: Vec<Corner>| v.iter().map(|c| c.name()).collect::<Vec<_>>();
        assert_eq!(
            names(parse_corner_selection("tt,ss").unwrap()),
            ["tt_027C_1v80", "ss_125C_1v60"]
        );
        assert_eq!(parse_corner_selection("ff").unwrap().len(), 3);
        assert_eq!(
            names(parse_corners("ss_n40C_1v60").unwrap()),
            ["ss_n40C_1v60"]
        );
        assert!(parse_corners("nokit").is_err());
    }

    #[test]
    fn complements_are_read_from_model_comments() {
        let c = function::complements("// HN must be the complement of H; it gates ...\n// EN_B must be the complement of EN, the other\nmodule x;");
        assert_eq!(c.len(), 2);
        assert_eq!((c[0].pin.as_str(), c[0].of.as_str()), ("HN", "H"));
        assert_eq!((c[1].pin.as_str(), c[1].of.as_str()), ("EN_B", "EN"));
    }

    #[test]
    fn canonical_netlist_orders_capacitors() {
        let a = ".subckt c A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nC0 Y A 0.1f\nC1 VGND Y 0.2f\n.ends\n";
        let b = ".subckt c A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nC0 Y VGND 0.2f\nC1 A Y 0.1f\n.ends\n";
        let ca = cell::canonical_netlist(a, "c").unwrap();
        assert_eq!(ca, cell::canonical_netlist(b, "c").unwrap());
        assert!(ca.contains("C0 A Y 0.1f\nC1 VGND Y 0.2f\n.ends"), "{ca}");
    }
}
