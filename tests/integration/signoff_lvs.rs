//! Slow tool tests of Magic extraction and netgen LVS on the kit inv_1 stand-in:
//! `cargo test --release --test integration signoff_lvs::`. Matches as drawn; fails without a drain contact or
//! against a reference with two pins swapped.
use gatelabs::signoff::{self, edit_gds, extract, kit, lvs, Edit, Rect};
use gatelabs::tech::GdsLayer;
use std::path::{Path, PathBuf};

const INV: &str = "sky130_fd_sc_hd__inv_1";
const LICON: GdsLayer = GdsLayer {
    layer: 66,
    datatype: 44,
};

fn test_dir(name: &str) -> PathBuf {
    signoff::build_dir("test").join(name)
}

fn inv_gds(dir: &Path) -> PathBuf {
    let gds = dir.join("inv_1.gds");
    kit::copy_cell(INV, &gds).expect("copy kit inv_1");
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
    let ext = extract(&inv_gds(&dir), INV, &dir.join("ext")).unwrap();
    let mut pins = ext.pins.clone();
    pins.sort();
    assert_eq!(pins, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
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
    let ext = extract(&inv_gds(&dir), INV, &dir.join("ext")).unwrap();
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
