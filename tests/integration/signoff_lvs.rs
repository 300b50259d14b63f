//! Slow tool tests of Magic extraction and netgen LVS on the kit inv_1 stand-in:
//! `cargo test --release --test integration signoff_lvs::`. Matches as drawn; fails without a drain contact or
//! against a reference with two pins swapped. The kit's GDS carries no port order (Magic
//! meets its labels VNB VPB VGND VPWR A Y), so these extractions number the ports in the
//! kit netlist's order first, as the kit's own .mag views do. On our own cells: a pin shorted to a rail is
//! named where it meets the rail and the netlists are still written; Magic's names of
//! unlabelled nets give points on those nets' own shapes.
use crate::grade_support;
use gatelabs::grade::flat_gds::GdsFile;
use gatelabs::signoff::extract::magic_net_position;
use gatelabs::signoff::short::Short;
use gatelabs::signoff::{self, extract, extract_in_order, kit, lvs, Rect};
use crate::gds_edit::{edit_gds, Edit};
use gatelabs::tech::{GdsLayer, Layer};
use std::path::{Path, PathBuf};

const INV: &str = "sky130_fd_sc_hd__inv_1";
const LICON: GdsLayer = GdsLayer {
    layer: 66,
    datatype: 44,
};

fn test_dir(name: &str) -> PathBuf {
    signoff::build_dir("test").join(name)
}

/// The ports of the kit's inv_1 in its netlist's order.
fn kit_order() -> Vec<String> {
    extract::subckt_pins(&kit::subckt(INV).unwrap(), INV).unwrap()
}

fn inv_gds(dir: &Path) -> PathBuf {
    let gds = dir.join("inv_1.gds");
    crate::gds_edit::copy_kit_cell(INV, &gds).expect("copy kit inv_1");
    gds
}

/// The kit netlist of inv_1, written under a `.cdl` name as our cells' references are.
fn reference(dir: &Path, text: &str) -> PathBuf {
    let path = dir.join("inv_1.cdl");
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn extracted_inv_matches_the_kit_netlist() {
    let dir = test_dir("lvs_match");
    // As Magic meets the labels, the order differs from the kit netlist's: LVS says so.
    let unordered = extract(&inv_gds(&dir), INV, &dir.join("ext_unordered")).unwrap();
    let report = lvs(&unordered.lvs_spice, &reference(&dir, &kit::subckt(INV).unwrap()), INV, &dir.join("lvs_unordered")).unwrap();
    assert!(!report.matched && report.final_result.starts_with("Circuits match uniquely"), "{}", report.summary());
    let order = report.port_order.as_ref().expect("another port order");
    assert_eq!((&order.layout, &order.reference), (&unordered.pins, &kit_order()));
    assert!(report.summary().contains(&format!("port order: layout `{}` vs reference `{}`", unordered.pins.join(" "), kit_order().join(" "))), "{}", report.summary());

    let ext = extract_in_order(&inv_gds(&dir), INV, &dir.join("ext"), &kit_order()).unwrap();
    assert_eq!(ext.pins, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert!(!ext.ports_made_from_labels);
    let pex = std::fs::read_to_string(&ext.pex_spice).unwrap();
    let rc = std::fs::read_to_string(&ext.rc_spice).unwrap();
    assert!(
        pex.lines().any(|l| l.starts_with("C0 ")),
        "no capacitors in {}",
        ext.pex_spice.display()
    );
    assert!(
        rc.lines().any(|l| l.starts_with("R0 ")),
        "no resistors in {}",
        ext.rc_spice.display()
    );

    let report = lvs(
        &ext.lvs_spice,
        &reference(&dir, &kit::subckt(INV).unwrap()),
        INV,
        &dir.join("lvs"),
    )
    .unwrap();
    assert!(report.matched, "{}", report.summary());
    println!(
        "extract {:.2} s {:?}, lvs {:.2} s",
        ext.seconds, ext.stages, report.seconds
    );
}

#[test]
fn removing_the_nmos_drain_contacts_fails_lvs() {
    let dir = test_dir("lvs_no_licon");
    let damaged = dir.join("inv_1_no_licon.gds");
    // Both licons joining the nfet drain to the Y li1 strip.
    let edits = [Edit::Remove {
        layer: LICON,
        rect: Rect::new(0.80, 0.30, 0.97, 0.83),
    }];
    let count = edit_gds(&inv_gds(&dir), INV, &edits, &damaged).unwrap();
    assert_eq!(count.removed, 2);
    let ext = extract(&damaged, INV, &dir.join("ext")).unwrap();
    let report = lvs(
        &ext.lvs_spice,
        &reference(&dir, &kit::subckt(INV).unwrap()),
        INV,
        &dir.join("lvs"),
    )
    .unwrap();
    println!("{}", report.summary());
    assert!(!report.matched);
    assert!(
        !report.net_mismatches.is_empty() || !report.count_differences.is_empty(),
        "{}",
        report.summary()
    );
}

#[test]
fn a_reference_with_swapped_pins_fails_lvs() {
    let dir = test_dir("lvs_swapped");
    let ext = extract_in_order(&inv_gds(&dir), INV, &dir.join("ext"), &kit_order()).unwrap();
    // Swap A and Y on the devices; the header keeps both names, so only pin matching can catch it.
    let swapped: String = kit::subckt(INV)
        .unwrap()
        .lines()
        .map(|line| match line.starts_with(".subckt") {
            true => line.to_string(),
            false => line
                .split(' ')
                .map(|w| match w {
                    "A" => "Y",
                    "Y" => "A",
                    w => w,
                })
                .collect::<Vec<_>>()
                .join(" "),
        })
        .collect::<Vec<_>>()
        .join("\n");
    let report = lvs(
        &ext.lvs_spice,
        &reference(&dir, &swapped),
        INV,
        &dir.join("lvs"),
    )
    .unwrap();
    println!("{}", report.summary());
    assert!(!report.matched);
    assert_eq!(report.port_order, None, "the header keeps its order");
    assert!(
        report.pin_matching_failed || !report.mismatched_pins.is_empty(),
        "{}",
        report.summary()
    );
}

#[test]
fn bad_inputs_are_clear_errors() {
    let dir = test_dir("lvs_bad_input");
    let wrong = extract(&inv_gds(&dir), "gatelabs__tg_1", &dir)
        .unwrap_err()
        .to_string();
    assert!(wrong.contains("gatelabs__tg_1"), "{wrong}");
    let netlist = reference(&dir, &kit::subckt(INV).unwrap());
    let no_cell = lvs(&netlist, &netlist, "gatelabs__tg_1", &dir)
        .unwrap_err()
        .to_string();
    assert!(no_cell.contains(".subckt gatelabs__tg_1"), "{no_cell}");
    let missing = lvs(&dir.join("none.spice"), &netlist, INV, &dir)
        .unwrap_err()
        .to_string();
    assert!(missing.contains("does not exist"), "{missing}");
}

#[test]
fn a_pin_shorted_to_a_rail_is_named_where_it_meets_the_rail() {
    let dir = test_dir("short_to_rail");
    let reference = grade_support::reference_gds("xnx2_1", &dir);
    let top = "gatelabs__xnx2_1";
    let clean = extract(&reference, top, &dir.join("clean")).unwrap();
    assert!(clean.shorts.is_empty(), "{:?}", clean.shorts);
    // B's gate pad (li1, x 1.875-2.045) up into the li1 rail; B's met1 wire (y 1.80-1.94)
    // up into the met1 rail. The met1 rail pin spans y 2.48-2.96.
    let wires = [
        ("li1", Layer::Li1, Rect::new(1.875, 1.90, 2.045, 2.70), (1.96, 2.48)),
        ("met1", Layer::Met1, Rect::new(3.00, 1.80, 3.14, 2.60), (3.07, 2.48)),
    ];
    for (name, layer, rect, at) in wires {
        let shorted = dir.join(format!("{name}.gds"));
        edit_gds(&reference, top, &[Edit::Add { layer: layer.drawing(), rect }], &shorted).unwrap();
        let ext = extract(&shorted, top, &dir.join(name)).unwrap();
        assert_eq!(ext.shorts, [Short { pins: ["B".into(), "VPWR".into()], at: Some(at) }], "{name}");
        assert_eq!(ext.shorts[0].describe(), format!("B and VPWR are shorted, at {}, 2.48 um", at.0));
        for netlist in [&ext.lvs_spice, &ext.pex_spice, &ext.rc_spice] {
            assert!(netlist.is_file(), "{name}: no {}", netlist.display());
        }
    }
}

/// The points of `names` (Magic's unlabelled nets) at `um_per_unit` that lie on no diff,
/// poly or li1 shape of `top` in `gds`.
fn points_off_shapes(names: &[String], um_per_unit: f64, gds: &std::path::Path, top: &str) -> Vec<String> {
    let flat = GdsFile::read(gds).unwrap().flatten(top).unwrap();
    let nm = |v: f64| v * 1000.0;
    names
        .iter()
        .filter(|name| {
            let (x, y) = magic_net_position(name, um_per_unit).unwrap();
            ![Layer::Diff, Layer::Poly, Layer::Li1].iter().any(|l| flat.on(l.drawing()).any(|b| b.contains(nm(x), nm(y))))
        })
        .cloned()
        .collect()
}

#[test]
fn magic_names_of_unlabelled_nets_point_at_their_own_shapes() {
    // lsup_1 labels only its pins: Q, QB and AB get Magic's names.
    let dir = test_dir("magic_names");
    let gds = grade_support::reference_gds("lsup_1", &dir);
    let top = "gatelabs__lsup_1";
    let ext = extract(&gds, top, &dir.join("ext")).unwrap();
    assert_eq!(ext.um_per_unit, 0.005);
    let text = std::fs::read_to_string(&ext.lvs_spice).unwrap();
    let mut names: Vec<String> = text
        .split_whitespace()
        .filter(|w| magic_net_position(w, ext.um_per_unit).is_some())
        .map(String::from)
        .collect();
    names.sort();
    names.dedup();
    assert!(names.len() >= 3, "{names:?}");
    assert_eq!(points_off_shapes(&names, ext.um_per_unit, &gds, top), Vec::<String>::new());
    // A scale off by a factor of two either way puts points off the layout.
    for wrong in [ext.um_per_unit * 2.0, ext.um_per_unit / 2.0] {
        assert!(!points_off_shapes(&names, wrong, &gds, top).is_empty(), "{wrong} um per unit");
    }
}
