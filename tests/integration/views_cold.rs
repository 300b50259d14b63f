//! The M2 pass-transistor cells at the slow cold corner (ss -40 C 1.60 V), 3x3 tables on the
//! extracted netlist. Their pass nfets lift internal nodes only to VDD - Vtn, which is
//! lowest there; a cell whose level restoration waits on its loaded output then misses
//! the characterizer's settle window. The grader simulates tt 27 C and ss 125 C only, so
//! this is where such a cell is caught. The 3x3 grid keeps the fastest slew and the
//! smallest, middle (9.5 fF) and largest load, where the committed failures were seen.
use gatelabs::charz::corner::{Corner, Process};
use gatelabs::views::library::{characterize_cells, prepare_cells, production_options};
use std::path::PathBuf;
use crate::views_support;
use views_support::root;

/// The cells whose internal nodes swing only to VDD - Vtn before restoration (fa16_1's H/HN
/// module; its SUM also rises through two series pfets, which missed the window here).
const PASS_CELLS: [&str; 4] = ["xnx8_1", "ha_1", "cplsum_1", "fa16_1"];

#[test]
fn pass_cells_characterize_at_ss_cold() {
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("views_cold");
    let _ = std::fs::remove_dir_all(&build);
    let dirs: Vec<PathBuf> = PASS_CELLS.iter().map(|c| root().join("cells").join(c)).collect();
    let cells = prepare_cells(&dirs, &build, false).unwrap();
    let corner = Corner::new(Process::Ss, -40.0);
    let done = characterize_cells(&cells, &[corner], &production_options(&build, true)).unwrap();
    assert_eq!(done.outcomes.len(), PASS_CELLS.len());
    let failed: Vec<String> = done
        .outcomes
        .iter()
        .filter_map(|o| o.result.as_ref().err().map(|e| format!("{} {}: {e:#}", o.cell, o.corner.name())))
        .collect();
    assert!(failed.is_empty(), "failed at ss -40 C:\n{}", failed.join("\n"));
}
