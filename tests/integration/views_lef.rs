//! LEF pins against the layout (views::lef_check): every committed cell's LEF pin rectangles
//! lie on drawn shapes of their nets in a freshly built GDS, and damaged copies are caught:
//! tg_1's A pin rectangle moved to empty space, and moved onto the Y net; every cell's first
//! input moved off its shape (the specification's LEF damage, section 10.9, on every design).
use gatelabs::build::CellSources;
use gatelabs::views::cell::lef_size;
use gatelabs::views::cell_name;
use gatelabs::views::lef_check::{self, Box2};
use std::path::{Path, PathBuf};
use crate::views_support;
use views_support::{library_cells, root};



fn tmp(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("views_lef")
        .join(name)
}

/// Build `cells/<short>` into a temporary folder; returns the GDS.
fn built_gds(short: &str, test: &str) -> PathBuf {
    let src = CellSources::new(&root().join("cells").join(short));
    let out = tmp(&format!("{test}/{short}"));
    src.build().unwrap().write_views(short, &out).unwrap();
    out.join(format!("{short}.gds"))
}

#[test]
fn committed_lef_pins_lie_on_their_nets_in_the_gds() {
    let cells = library_cells();
    assert!(!cells.is_empty());
    for dir in cells {
        let short = dir.file_name().unwrap().to_string_lossy().into_owned();
        let gds = built_gds(&short, "committed");
        let lef = dir.join(format!("{short}.lef"));
        let check = lef_check::check(&lef, &gds, &cell_name(&short)).unwrap();
        println!(
            "{short}: {} pin rectangles checked, {} well rectangles skipped",
            check.rects_checked, check.rects_skipped
        );
        assert!(check.passes(), "{short}: {:#?}", check.problems);
    }
}

/// `lef` with the first RECT of pin `pin` replaced by `to` (nm).
fn move_first_rect(lef: &str, pin: &str, to: Box2) -> String {
    let mut in_pin = false;
    let mut done = false;
    let mut out = String::new();
    for line in lef.lines() {
        let t = line.trim();
        if t == format!("PIN {pin}") {
            in_pin = true;
        }
        if in_pin && !done && t.starts_with("RECT ") {
            let indent = &line[..line.len() - line.trim_start().len()];
            let um = |v: i64| format!("{:.3}", v as f64 / 1e3);
            out += &format!(
                "{indent}RECT {} {} {} {} ;\n",
                um(to.0),
                um(to.1),
                um(to.2),
                um(to.3)
            );
            done = true;
            continue;
        }
        out += line;
        out += "\n";
    }
    assert!(done, "no RECT for pin {pin}");
    out
}

/// A spot of size `w` x `h` inside the cell (away from the rails) touching no li1 shape.
fn empty_li1_spot(gds: &Path, top: &str, width: i64, w: i64, h: i64) -> Box2 {
    find_empty_li1_spot(gds, top, width, w, h).unwrap_or_else(|| panic!("no empty li1 spot in {top}"))
}

fn find_empty_li1_spot(gds: &Path, top: &str, width: i64, w: i64, h: i64) -> Option<Box2> {
    let shapes = lef_check::gds_net_shapes(gds, top).unwrap();
    let li1: Vec<Box2> = shapes.by_layer["li1"].iter().map(|s| s.0).collect();
    let gap = 200; // keep clear of neighbours by more than the li1 spacing
    for y in (300..2400 - h).step_by(10) {
        for x in (0..width - w).step_by(10) {
            let r = (x, y, x + w, y + h);
            if li1.iter().all(|s| {
                s.2 + gap <= r.0 || r.2 + gap <= s.0 || s.3 + gap <= r.1 || r.3 + gap <= s.1
            }) {
                return Some(r);
            }
        }
    }
    None
}

/// The specification's LEF damage (section 10.9) on every cell: the first rectangle of the
/// cell's first input pin (its CDL's first port) moved to empty li1 space, or where the cell has
/// none, onto the first rectangle of its last output; the LEF check must name that pin alone.
#[test]
fn every_cells_first_input_moved_off_its_shape_is_caught() {
    use rayon::prelude::*;
    let cells = library_cells();
    let problems: Vec<String> = cells
        .par_iter()
        .filter_map(|dir| {
            let short = dir.file_name().unwrap().to_string_lossy().into_owned();
            let top = cell_name(&short);
            let gds = built_gds(&short, "moved_pin");
            let lef_text = std::fs::read_to_string(dir.join(format!("{short}.lef"))).unwrap();
            let cdl = std::fs::read_to_string(dir.join(format!("{short}.cdl"))).unwrap();
            let ports = gatelabs::signoff::extract::subckt_pins(&cdl, &top).unwrap();
            let (pin, last) = (ports.first().unwrap().clone(), ports.last().unwrap().clone());
            let rects = lef_check::lef_pin_rects(&lef_text, &top).unwrap();
            let first = rects.iter().find(|r| r.pin == pin).unwrap().rect;
            let (w, h) = (first.2 - first.0, first.3 - first.1);
            let width = (lef_size(&lef_text).unwrap().0 * 1e3).round() as i64;
            let spot = find_empty_li1_spot(&gds, &top, width, w, h).unwrap_or_else(|| {
                let o = rects.iter().find(|r| r.pin == last).unwrap().rect;
                (o.0, o.1, o.0 + (o.2 - o.0).min(w), o.1 + (o.3 - o.1).min(h))
            });
            let damaged = tmp(&format!("moved_pin/{short}_damaged.lef"));
            std::fs::write(&damaged, move_first_rect(&lef_text, &pin, spot)).unwrap();
            let check = lef_check::check(&damaged, &gds, &top).unwrap();
            println!("{short}: pin {pin} moved to {spot:?}: {:?}", check.problems);
            let named = !check.problems.is_empty() && check.problems.iter().all(|p| p.starts_with(&format!("pin {pin} ")));
            (check.passes() || !named).then(|| format!("{short}: pin {pin} moved to {spot:?}: {:?}", check.problems))
        })
        .collect();
    assert_eq!(cells.len(), 16);
    assert!(problems.is_empty(), "moved pins not caught, or others named:\n{}", problems.join("\n"));
}

#[test]
fn a_pin_moved_off_its_shape_is_caught() {
    let gds = built_gds("tg_1", "damaged");
    let top = cell_name("tg_1");
    let lef_text = std::fs::read_to_string(root().join("cells/tg_1/tg_1.lef")).unwrap();
    let rects = lef_check::lef_pin_rects(&lef_text, &top).unwrap();
    let a = rects.iter().find(|r| r.pin == "A").unwrap().rect;
    let (w, h) = (a.2 - a.0, a.3 - a.1);

    let width = (lef_size(&lef_text).unwrap().0 * 1e3).round() as i64;
    let spot = empty_li1_spot(&gds, &top, width, w, h);
    let damaged = tmp("damaged_empty.lef");
    std::fs::write(&damaged, move_first_rect(&lef_text, "A", spot)).unwrap();
    let check = lef_check::check(&damaged, &gds, &top).unwrap();
    println!("A moved to empty space {spot:?}: {:?}", check.problems);
    assert!(!check.passes());
    assert!(
        check.problems.iter().all(|p| p.starts_with("pin A "))
            && check.problems[0].contains("not on drawn li1"),
        "{:?}",
        check.problems
    );

    let y = rects.iter().find(|r| r.pin == "Y").unwrap().rect;
    let onto_y = (y.0, y.1, y.0 + (y.2 - y.0).min(w), y.1 + (y.3 - y.1).min(h));
    let damaged = tmp("damaged_on_y.lef");
    std::fs::write(&damaged, move_first_rect(&lef_text, "A", onto_y)).unwrap();
    let check = lef_check::check(&damaged, &gds, &top).unwrap();
    println!("A moved onto Y: {:?}", check.problems);
    assert!(
        check
            .problems
            .iter()
            .any(|p| p.starts_with("pin A ") && p.contains("of Y")),
        "{:?}",
        check.problems
    );
}
