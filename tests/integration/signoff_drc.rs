//! Slow tool tests of the DRC runners and placement wrappers on the kit inv_1 stand-in:
//! `cargo test --release --test integration signoff_drc::`. Clean in context, dirty when a sliver is drawn.
use gatelabs::signoff::{self, abutment_array, klayout_drc, magic_drc, render_png, tap_wrap, Rect};
use crate::gds_edit::{edit_gds, Edit};
use gatelabs::tech::GdsLayer;
use std::path::PathBuf;

const INV: &str = "sky130_fd_sc_hd__inv_1";
const MET1: GdsLayer = GdsLayer {
    layer: 68,
    datatype: 20,
};
const LI1: GdsLayer = GdsLayer {
    layer: 67,
    datatype: 20,
};

fn test_dir(name: &str) -> PathBuf {
    signoff::build_dir("test").join(name)
}

/// The kit inv_1 copied out alone into a test GDS.
fn inv_gds(dir: &std::path::Path) -> PathBuf {
    let gds = dir.join("inv_1.gds");
    crate::gds_edit::copy_kit_cell(INV, &gds).expect("copy kit inv_1");
    gds
}

#[test]
fn tap_inv_tap_is_clean_in_both_decks() {
    let dir = test_dir("drc_tap");
    let placed = tap_wrap(&inv_gds(&dir), INV, &dir.join("tap.gds")).unwrap();
    assert_eq!(
        (placed.cell_width_um, placed.cell_height_um, placed.kit_rows),
        (1.38, 2.72, 1)
    );
    let magic = magic_drc(&placed.gds, &placed.top, &dir.join("magic")).unwrap();
    assert!(magic.is_clean(), "magic:\n{}", magic.summary());
    let klayout = klayout_drc(&placed.gds, &placed.top, &dir.join("klayout")).unwrap();
    assert!(klayout.is_clean(), "klayout:\n{}", klayout.summary());
    println!(
        "tap wrap {:.2} s, magic {:.2} s {:?}, klayout {:.2} s",
        placed.seconds, magic.seconds, magic.stages, klayout.seconds
    );
}

#[test]
fn a_lone_cell_misses_its_taps_in_magic() {
    // Proves the Magic runner really checks drc(full): the tap rules only exist there.
    let dir = test_dir("drc_lone");
    let magic = magic_drc(&inv_gds(&dir), INV, &dir.join("magic")).unwrap();
    assert!(
        magic.count("nwell.4") > 0 && magic.count("LU.2") > 0,
        "{}",
        magic.summary()
    );
    assert!(magic
        .rules
        .iter()
        .all(|r| !r.first.is_empty() && !r.text.is_empty()));
    // In a batch between two tapped copies (Magic checks each layout alone), the lone cell
    // keeps exactly its tap faults and the tapped copies stay clean.
    let tapped = tap_wrap(&inv_gds(&dir), INV, &dir.join("tapped.gds")).unwrap();
    let lone = inv_gds(&dir);
    let out: Vec<_> = (0..3).map(|k| dir.join(format!("batch_{k}"))).collect();
    let jobs = [
        signoff::DrcJob { gds: &tapped.gds, top: &tapped.top, out_dir: &out[0] },
        signoff::DrcJob { gds: &lone, top: INV, out_dir: &out[1] },
        signoff::DrcJob { gds: &tapped.gds, top: &tapped.top, out_dir: &out[2] },
    ];
    let (batch, _) = signoff::both_decks(&jobs, &dir.join("batch")).unwrap();
    let batch: Vec<_> = batch.into_iter().map(Result::unwrap).collect();
    assert!(batch[0].is_clean() && batch[2].is_clean(), "{}\n{}", batch[0].summary(), batch[2].summary());
    assert_eq!(batch[1].summary(), magic.summary(), "the lone cell in a batch");
}

#[test]
fn abutment_array_is_clean_in_both_decks() {
    let dir = test_dir("drc_array");
    let placed = abutment_array(&inv_gds(&dir), INV, &dir.join("array.gds")).unwrap();
    let magic = magic_drc(&placed.gds, &placed.top, &dir.join("magic")).unwrap();
    assert!(magic.is_clean(), "magic:\n{}", magic.summary());
    let klayout = klayout_drc(&placed.gds, &placed.top, &dir.join("klayout")).unwrap();
    assert!(klayout.is_clean(), "klayout:\n{}", klayout.summary());
    render_png(&placed.gds, &placed.top, &[], &dir.join("array.png"), 1200).unwrap();
}

#[test]
fn slivers_below_spacing_fail_both_decks() {
    let dir = test_dir("drc_sliver");
    let damaged = dir.join("inv_1_sliver.gds");
    let edits = [
        // 0.10 um above the VGND rail (met1 spacing 0.14).
        Edit::Add {
            layer: MET1,
            rect: Rect::new(0.30, 0.34, 0.90, 0.60),
        },
        // 0.07 um right of the Y li1 strip (li1 spacing 0.17).
        Edit::Add {
            layer: LI1,
            rect: Rect::new(1.12, 1.00, 1.30, 1.60),
        },
    ];
    let count = edit_gds(&inv_gds(&dir), INV, &edits, &damaged).unwrap();
    assert_eq!(count.added, 2);
    let placed = tap_wrap(&damaged, INV, &dir.join("tap.gds")).unwrap();

    let magic = magic_drc(&placed.gds, &placed.top, &dir.join("magic")).unwrap();
    println!("magic:\n{}", magic.summary());
    assert!(
        magic.count("met1.2") > 0 && magic.count("li.3") > 0,
        "magic:\n{}",
        magic.summary()
    );
    let klayout = klayout_drc(&placed.gds, &placed.top, &dir.join("klayout")).unwrap();
    println!("klayout:\n{}", klayout.summary());
    assert!(
        klayout.count("m1.2") > 0 && klayout.count("li.3") > 0,
        "klayout:\n{}",
        klayout.summary()
    );

    // The marker spans the 0.24..0.34 gap under the sliver (cell placed after one 0.46 um tap).
    let m1 = &klayout
        .rules
        .iter()
        .find(|r| r.rule == "m1.2")
        .unwrap()
        .first[0];
    let gap = (m1.y1 - 0.24).abs() < 1e-6 && (m1.y2 - 0.34).abs() < 1e-6;
    assert!(gap && m1.x1 < 0.46 + 0.90 && m1.x2 > 0.46 + 0.30, "{m1:?}");
    render_png(
        &placed.gds,
        &placed.top,
        &klayout.markers(),
        &dir.join("sliver.png"),
        1200,
    )
    .unwrap();
    assert!(dir.join("sliver.png").metadata().unwrap().len() > 1000);
}

/// One KLayout process checking several layouts must report each one's violations
/// against that layout only: a clean and a damaged wrapper, in both orders.
#[test]
fn a_batch_of_layouts_keeps_each_ones_violations() {
    let dir = test_dir("drc_batch");
    let clean = tap_wrap(&inv_gds(&dir), INV, &dir.join("clean.gds")).unwrap();
    let damaged_gds = dir.join("inv_1_sliver.gds");
    let sliver = Edit::Add { layer: MET1, rect: Rect::new(0.30, 0.34, 0.90, 0.60) };
    edit_gds(&inv_gds(&dir), INV, &[sliver], &damaged_gds).unwrap();
    let damaged = tap_wrap(&damaged_gds, INV, &dir.join("damaged.gds")).unwrap();
    // The damaged layout checked alone by each deck: in a batch its reports must be the same,
    // markers too (each moved back from where the batch laid the layout).
    let magic_alone = magic_drc(&damaged.gds, &damaged.top, &dir.join("damaged_magic")).unwrap();
    let klayout_alone = klayout_drc(&damaged.gds, &damaged.top, &dir.join("damaged_klayout")).unwrap();
    let markers = |r: &signoff::DrcReport| {
        let mut m: Vec<String> = r.rules.iter().flat_map(|v| v.first.iter().map(move |b| format!("{} {:.3} {:.3} {:.3} {:.3}", v.rule, b.x1, b.y1, b.x2, b.y2))).collect();
        m.sort();
        m
    };
    for alone in [&magic_alone, &klayout_alone] {
        assert!(!markers(alone).is_empty(), "{:?} finds nothing alone", alone.deck);
    }
    for (order, layouts) in [("clean first", [&clean, &damaged]), ("damaged first", [&damaged, &clean])] {
        let out: Vec<_> = (0..2).map(|i| dir.join(format!("{order}_{i}").replace(' ', "_"))).collect();
        let jobs: Vec<_> = layouts
            .iter()
            .zip(&out)
            .map(|(p, o)| signoff::DrcJob { gds: &p.gds, top: &p.top, out_dir: o })
            .collect();
        let (magic, klayout) = signoff::both_decks(&jobs, &dir.join(format!("{order}_merged").replace(' ', "_"))).unwrap();
        let magic: Vec<_> = magic.into_iter().map(Result::unwrap).collect();
        for (reports, alone) in [(magic, &magic_alone), (klayout.unwrap(), &klayout_alone)] {
            for (placed, report) in layouts.iter().zip(reports) {
                let is_damaged = std::ptr::eq(*placed, &damaged);
                assert_eq!(report.is_clean(), !is_damaged, "{order}, {:?}:\n{}", report.deck, report.summary());
                if is_damaged {
                    assert_eq!(markers(&report), markers(alone), "{order}, {:?}: the batch moved the markers", report.deck);
                    assert_eq!(report.total, alone.total, "{order}, {:?}", report.deck);
                }
            }
        }
    }
}

#[test]
fn bad_inputs_are_clear_errors() {
    let dir = test_dir("drc_bad_input");
    let gds = inv_gds(&dir);
    let wrong = magic_drc(&gds, "gatelabs__nope", &dir)
        .unwrap_err()
        .to_string();
    assert!(
        wrong.contains("gatelabs__nope") && wrong.contains(INV),
        "{wrong}"
    );
    let missing = klayout_drc(&dir.join("missing.gds"), INV, &dir)
        .unwrap_err()
        .to_string();
    assert!(missing.contains("does not exist"), "{missing}");
    std::fs::write(dir.join("garbage.gds"), b"not a gds").unwrap();
    let garbage = tap_wrap(&dir.join("garbage.gds"), INV, &dir.join("t.gds"))
        .unwrap_err()
        .to_string();
    assert!(garbage.contains("cannot read GDS"), "{garbage}");
}

/// A layout in a finer database unit (0.5 nm) beside a 1 nm one: the batch merges at the finer
/// unit, so its kit-deck markers, a shape off the 5 nm grid by half a nanometre among them, are
/// the ones it has when checked alone.
#[test]
fn a_finer_database_unit_keeps_its_markers_in_a_batch() {
    let dir = test_dir("drc_batch_dbu");
    let clean = tap_wrap(&inv_gds(&dir), INV, &dir.join("clean.gds")).unwrap();
    let fine = dir.join("fine.gds");
    let python = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(".venv/bin/python");
    let script = "import sys, klayout.db as db\n\
        src = db.Layout(); src.read(sys.argv[1])\n\
        out = db.Layout(); out.dbu = 0.0005\n\
        top = out.create_cell(sys.argv[2]); top.copy_tree(src.cell(sys.argv[2]))\n\
        top.shapes(out.layer(68, 20)).insert(db.DBox(0.3005, 0.34, 0.9, 0.6))\n\
        out.write(sys.argv[3])\n";
    let status = std::process::Command::new(&python)
        .args(["-c", script, clean.gds.to_str().unwrap(), &clean.top, fine.to_str().unwrap()])
        .status()
        .unwrap();
    assert!(status.success(), "writing {}", fine.display());
    let alone = klayout_drc(&fine, &clean.top, &dir.join("fine_alone")).unwrap();
    println!("{}", alone.summary());
    assert!(!alone.is_clean(), "the half-nanometre sliver finds nothing alone");
    let out: Vec<_> = (0..2).map(|k| dir.join(format!("batch_{k}"))).collect();
    let jobs = [
        signoff::DrcJob { gds: &clean.gds, top: &clean.top, out_dir: &out[0] },
        signoff::DrcJob { gds: &fine, top: &clean.top, out_dir: &out[1] },
    ];
    let (_, klayout) = signoff::both_decks(&jobs, &dir.join("batch")).unwrap();
    let klayout = klayout.unwrap();
    assert!(klayout[0].is_clean(), "{}", klayout[0].summary());
    assert_eq!(klayout[1].summary(), alone.summary(), "the finer layout in a batch");
    assert_eq!(klayout[1].total, alone.total);
}
