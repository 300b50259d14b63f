//! Slow tool test of the XOR uniqueness check: `cargo test --release --test integration signoff_xor::`.
use gatelabs::signoff::{self, xor_against_kit, Rect};
use crate::gds_edit::{edit_gds, Edit};
use gatelabs::tech::GdsLayer;

const INV: &str = "sky130_fd_sc_hd__inv_1";

#[test]
fn a_kit_copy_equals_its_kit_cell_and_a_changed_one_does_not() {
    let dir = signoff::build_dir("test").join("xor");
    let gds = dir.join("inv_1.gds");
    crate::gds_edit::copy_kit_cell(INV, &gds).unwrap();
    let same = xor_against_kit(&gds, INV).unwrap();
    assert_eq!(same.equal_kit_cell(), Some(INV));
    assert!(
        same.candidates > 1,
        "only {} kit cells of the inv_1 size",
        same.candidates
    );

    let changed = dir.join("inv_1_changed.gds");
    let met1 = GdsLayer {
        layer: 68,
        datatype: 20,
    };
    edit_gds(
        &gds,
        INV,
        &[Edit::Add {
            layer: met1,
            rect: Rect::new(0.3, 0.5, 0.5, 1.0),
        }],
        &changed,
    )
    .unwrap();
    let report = xor_against_kit(&changed, INV).unwrap();
    let closest = report.closest.as_ref().unwrap();
    assert_eq!(report.equal_kit_cell(), None);
    assert_eq!(closest.kit_cell, INV);
    assert!(
        (closest.layers["met1"] - 0.1).abs() < 1e-6 && closest.layers["diff"] == 0.0,
        "{closest:?}"
    );
    println!(
        "xor against {} kit cells: {:.2} s",
        report.candidates, report.seconds
    );
}

/// The specification's XOR check (section 10.8) on every cell: the layout as built (the shared
/// build of views_support), against every kit cell of its size, equals none.
#[test]
fn no_cell_of_ours_equals_a_kit_cell() {
    use rayon::prelude::*;
    let p = crate::views_support::prepared();
    let start = std::time::Instant::now();
    let equal: Vec<String> = p
        .cells
        .par_iter()
        .filter_map(|cell| {
            let report = xor_against_kit(&cell.gds, &cell.view.name).unwrap_or_else(|e| panic!("{}: XOR could not run: {e}", cell.view.short));
            println!("{}: {} kit cells of its size, closest {:?}", cell.view.short, report.candidates, report.closest.as_ref().map(|c| (&c.kit_cell, &c.layers)));
            report.equal_kit_cell().map(|k| format!("{} equals {k}", cell.view.short))
        })
        .collect();
    println!("XOR of {} cells against the kit: {:.1} s after the build", p.cells.len(), start.elapsed().as_secs_f64());
    assert_eq!(p.cells.len(), 16);
    assert!(equal.is_empty(), "{}", equal.join("\n"));
}
