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

    const RC: &str = ".subckt c A Y VGND\nX0 Y.t0 A.t0 VGND.t0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nR0 Y.t0 Y.n1 0.5\nR1 Y.n1 Y 2\nR2 A A.t0 150\nR3 VGND.t0 VGND 0.99\nC0 Y.n1 A 0.1f\nC1 A Y.t0 0.2f\nC2 Y.t0 Y.n1 0.3f\n.ends\n";

    #[test]
    fn rc_netlist_merges_resistors_below_the_limit_and_names_nodes_after_pins() {
        let r = cell::rc_netlist(RC, "c", 1.0).unwrap();
        // 0.5 and 0.99 ohm merged (Y.t0 into Y.n1, VGND.t0 into VGND); 2 and 150 ohm kept;
        // the two capacitors to A on one node summed; the one across the merged pair dropped.
        assert_eq!(
            r,
            ".subckt c A Y VGND\nX0 Y.n1 A.t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nR0 A A.t0 150\nR1 Y Y.n1 2\nC0 A Y.n1 0.3f\n.ends\n"
        );
        // Just past the limit (1.0 ohm is not below 1.0): the 0.99 ohm resistor merges, and at
        // a limit of 0.99 it stays.
        let kept = cell::rc_netlist(RC, "c", 0.99).unwrap();
        assert!(kept.contains("VGND VGND.t0 0.99"), "{kept}");
        assert!(kept.contains("X0 Y.n1 A.t0 VGND.t0 VGND "), "{kept}");
        // No limit: every resistor and capacitor stays, in canonical order.
        let all = cell::rc_netlist(RC, "c", 0.0).unwrap();
        assert_eq!(all.matches("\nR").count(), 4, "{all}");
        assert_eq!(all.matches("\nC").count(), 3, "{all}");
    }

    #[test]
    fn rc_netlist_is_the_same_whatever_order_magic_wrote() {
        let mut lines: Vec<&str> = RC.lines().collect();
        let body = lines.len() - 1;
        lines[2..body].reverse();
        let reversed = lines.join("\n") + "\n";
        // Terminals swapped on every two-terminal element too.
        let swapped: String = RC
            .lines()
            .map(|l| {
                let w: Vec<&str> = l.split_whitespace().collect();
                if w.len() == 4 && (w[0].starts_with('R') || w[0].starts_with('C')) {
                    format!("{} {} {} {}\n", w[0], w[2], w[1], w[3])
                } else {
                    format!("{l}\n")
                }
            })
            .collect();
        for limit in [0.0, 1.0, 10.0] {
            let a = cell::rc_netlist(RC, "c", limit).unwrap();
            assert_eq!(a, cell::rc_netlist(&reversed, "c", limit).unwrap());
            assert_eq!(a, cell::rc_netlist(&swapped, "c", limit).unwrap());
        }
    }

    #[test]
    fn rc_netlist_never_makes_two_pins_one() {
        let t = ".subckt c A Y\nR0 A Y 0.1\nR1 Y Y.n1 0.1\nC0 Y.n1 A 1f\n.ends\n";
        let r = cell::rc_netlist(t, "c", 1.0).unwrap();
        assert_eq!(r, ".subckt c A Y\nR0 A Y 0.1\nC0 A Y 1f\n.ends\n");
    }

    #[test]
    fn rc_netlist_rejects_a_line_it_cannot_read() {
        for bad in ["R0 A Y", "C0 A Y 1q", "L0 A Y 1n", "R0 A Y 1 tc=1"] {
            let t = format!(".subckt c A Y\n{bad}\n.ends\n");
            let e = cell::rc_netlist(&t, "c", 1.0).unwrap_err();
            assert!(format!("{e:#}").contains("subckt c"), "{bad}: {e:#}");
        }
    }

    #[test]
    fn nodes_of_the_rc_netlist_belong_to_their_net() {
        use crate::charz::netlist::net_of;
        assert_eq!(net_of("COUT.t2"), "COUT");
        assert_eq!(net_of("a_77_239#.n12"), "a_77_239#");
        assert_eq!(net_of("COUT"), "COUT");
        assert_eq!(net_of("X.t"), "X.t");
        assert_eq!(net_of("X.tx1"), "X.tx1");
        assert_eq!(net_of(".t1"), ".t1");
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
