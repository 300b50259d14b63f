//! M3 end to end on lsup_1 (double height, VDDL on met2): sign-off in every placement
//! (between taps, abutment array, beside single-height kit rows), LVS with VDDL a net of
//! its own, the flip/swing sweep on the extracted R+C netlist with its static current at
//! rest (lsdn_1), and damaged copies that each of those checks must fail.
use gatelabs::build::CellSources;
use gatelabs::crossing;
use gatelabs::signoff::{self, Rect};
use crate::gds_edit::{Edit};
use gatelabs::tech::Layer;
use std::path::{Path, PathBuf};
use crate::views_support;

const TOP: &str = "gatelabs__lsup_1";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn out_dir(name: &str) -> PathBuf {
    let d = root().join("build/test/m3").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn built(name: &str) -> PathBuf {
    let dir = out_dir(name);
    CellSources::new(&root().join("cells/lsup_1")).build().unwrap().write_views("lsup_1", &dir).unwrap();
    dir.join("lsup_1.gds")
}

#[test]
fn lsup_1_signs_off_in_every_placement_with_vddl_its_own_net() {
    let gds = built("signoff");
    let cdl = root().join("cells/lsup_1/lsup_1.cdl");
    let report = signoff::cell::sign_off(&gds, TOP, &cdl, &gds.with_file_name("signoff")).unwrap();
    println!("{}", report.summary());
    assert!(report.passed(), "{}", report.summary());
    let placements: Vec<&str> = report.drc.iter().map(|(p, _)| p.as_str()).collect();
    assert_eq!(placements.len(), 6, "{placements:?}");
    assert!(placements.iter().any(|p| p.contains("beside kit rows")));
    // The same layout against a reference whose input inverter runs on VPWR must not match:
    // LVS tells VDDL from VPWR.
    let merged = gds.with_file_name("vddl_as_vpwr.spice");
    let text = std::fs::read_to_string(&cdl).unwrap().replace("A VDDL VDDL", "A VPWR VPWR");
    std::fs::write(&merged, text).unwrap();
    let ext = signoff::extract(&gds, TOP, &gds.with_file_name("extract_merged")).unwrap();
    assert!(ext.pins.iter().any(|p| p == "VDDL"), "{:?}", ext.pins);
    let lvs = signoff::lvs(&ext.lvs_spice, &merged, TOP, &gds.with_file_name("lvs_merged")).unwrap();
    assert!(!lvs.matched, "{}", lvs.summary());
}

#[test]
fn a_fault_only_kit_rows_meet_fails_the_kit_row_placement() {
    let gds = built("kitrow_fault");
    let damaged = gds.with_file_name("damaged.gds");
    // Poly just below the cell's bottom edge: nothing of the cell or the tap cells is
    // there, but the flipped kit row below has its nfets' diffusion and gates there.
    let poly = Edit::Add { layer: Layer::Poly.drawing(), rect: Rect::new(0.50, -0.30, 6.80, -0.15) };
    crate::gds_edit::edit_gds(&gds, TOP, &[poly], &damaged).unwrap();
    let taps = signoff::tap_wrap(&damaged, TOP, &gds.with_file_name("taps.gds")).unwrap();
    let klayout_taps = signoff::klayout_drc(&taps.gds, &taps.top, &gds.with_file_name("klayout_taps")).unwrap();
    let rows = signoff::beside_kit_rows(&damaged, TOP, &gds.with_file_name("rows.gds")).unwrap();
    let magic = signoff::magic_drc(&rows.gds, &rows.top, &gds.with_file_name("magic_rows")).unwrap();
    let klayout = signoff::klayout_drc(&rows.gds, &rows.top, &gds.with_file_name("klayout_rows")).unwrap();
    assert!(klayout_taps.is_clean(), "between taps the stray poly meets nothing: {}", klayout_taps.summary());
    assert!(magic.total > 0 && klayout.total > 0, "magic {} klayout {}", magic.summary(), klayout.summary());
}

fn sweep(cell_dir: &Path, name: &str) -> crossing::FlipReport {
    crossing::check_cell(cell_dir, &crossing::Sweep::full(), &out_dir(name)).unwrap()
}

#[test]
fn lsup_1_flips_with_full_swing_everywhere_and_narrow_input_nfets_do_not() {
    let report = sweep(&root().join("cells/lsup_1"), "flip");
    println!("{}", report.summary());
    assert_eq!(report.points.len(), 45);
    assert!(report.passed(), "{}", report.summary());
    let corner = report.points.iter().find(|p| p.process == "ss" && p.temperature_c == -40.0 && p.low_volts == 1.0).unwrap();
    assert!(corner.out_high.unwrap() >= 0.9 * 1.8 && corner.out_low.unwrap() <= 0.1 * 1.8, "{corner:?}");

    // Damaged copy: the four input nfets (and the inverter nfet sharing their strip)
    // narrowed from 0.65 to 0.42 um; at ss with VDDL 1.0 V the pull-down then loses to the
    // loads. (0.36 um would extract as special_nfet_01v8, which the models lack.)
    let dir = out_dir("weak_src").join("lsup_1");
    std::fs::create_dir_all(&dir).unwrap();
    let src = root().join("cells/lsup_1");
    let sym = std::fs::read_to_string(src.join("lsup_1.sym")).unwrap();
    let narrowed = sym.replace("strip n w=0.65 : . . . . VGND AB Q", "strip n w=0.42 : . . . . VGND AB Q");
    assert_ne!(narrowed, sym, "the damage must change the source");
    std::fs::write(dir.join("lsup_1.sym"), narrowed).unwrap();
    std::fs::copy(src.join("lsup_1.route"), dir.join("lsup_1.route")).unwrap();
    let weak = sweep(&dir, "weak");
    println!("{}", weak.summary());
    assert!(!weak.passed(), "narrow input nfets must fail the contention check");
    assert!(weak.failures().iter().any(|f| f.contains("never")), "{}", weak.summary());
}

/// Points whose static current from either supply differs between `a` and `b` by more
/// than 0.01 nA (the tables' resolution).
fn static_moved(a: &crossing::FlipReport, b: &crossing::FlipReport) -> Vec<String> {
    assert_eq!(a.points.len(), b.points.len());
    let moved = |x: Option<f64>, y: Option<f64>| (x.unwrap() - y.unwrap()).abs() > 0.01;
    a.points
        .iter()
        .zip(&b.points)
        .filter(|(p, q)| moved(p.static_high_na, q.static_high_na) || moved(p.static_low_na, q.static_low_na))
        .map(|(p, _)| p.name())
        .collect()
}

#[test]
fn lsdn_1_static_current_is_measured_at_rest_at_every_point() {
    // lsdn_1 settles last of the references: at ss -40 C, VDDL 1.0 V its X takes 27.4 ns of
    // the 30 ns hold to rise. A rest window four times as long must not move any point's
    // static current; measured with no rest window (at the end of the hold) that point's
    // current is still charging X, so the comparison can tell.
    let cell = root().join("cells/lsdn_1");
    let full = crossing::Sweep::full();
    let run = |rest_ns: f64, name: &str| crossing::check_cell(&cell, &crossing::Sweep { rest_ns, ..full.clone() }, &out_dir(name)).unwrap();
    let (rest, long, none) = (run(full.rest_ns, "rest"), run(4.0 * full.rest_ns, "rest_long"), run(0.0, "rest_none"));
    println!("{}\n{}", rest.summary(), none.summary());
    assert!(rest.passed() && long.passed(), "{}", rest.summary());
    assert_eq!(static_moved(&rest, &long), Vec::<String>::new());
    let slow = "ss  -40 C VDDL 1.0 V";
    assert!(static_moved(&none, &long).iter().any(|p| p == slow), "{}", none.summary());
    let at = |r: &crossing::FlipReport| r.points.iter().find(|p| p.name() == slow).and_then(|p| p.static_na()).unwrap();
    assert!(at(&none) > 100.0 && at(&rest) < 0.01, "at {slow}: {} nA at the end of the hold, {} nA at rest", at(&none), at(&rest));
}

#[test]
fn committed_libraries_mark_shifters_and_isolation_cells_as_the_kit_does() {
    use gatelabs::charz::liberty_reader::Group;
    let merged = views_support::merged_lib_dir();
    // Every library that holds the level shifters: each corner's of each VDDL.
    let lows: Vec<gatelabs::charz::corner::Corner> = gatelabs::charz::corner::Corner::all().iter().flat_map(|c| c.low_supply_corners()).collect();
    for (low, file) in lows.iter().map(|c| (c, merged.join(c.library_file_name()))) {
        let lib = Group::parse(&std::fs::read_to_string(&file).unwrap()).unwrap();
        let find = |g: &'_ Group, kind: &'static str, name: &str| -> Group {
            g.children(kind).find(|c| c.args.first().is_some_and(|a| a == name)).unwrap_or_else(|| panic!("no {kind} {name} in {}", file.display())).clone()
        };
        let cell = |name: &str| find(&lib, "cell", &format!("gatelabs__{name}"));
        let pin = |c: &str, p: &str| find(&cell(c), "pin", p);
        let at = file.display();
        // VDDL at the library's own voltage, VPWR at the corner's.
        let map = |name: &str| -> f64 {
            let (_, args) = lib.attributes.iter().find(|(n, a)| n == "voltage_map" && a.first().is_some_and(|a| a == name)).unwrap_or_else(|| panic!("no voltage_map {name} in {}", file.display()));
            args[1].parse().unwrap()
        };
        assert_eq!((map("VDDL"), map("VPWR")), (low.low_volts.unwrap(), low.supply_volts), "{}", file.display());
        // Up-shifters: the input in the VDDL domain, VPWR the main rail.
        for up in ["lsup_1", "lsup_2", "lsiso_1"] {
            assert_eq!(cell(up).attribute("level_shifter_type"), Some("LH"), "{up} in {at}");
            assert_eq!(pin(up, "A").attribute("input_signal_level"), Some("VDDL"), "{up} in {at}");
            assert_eq!(pin(up, "A").attribute("related_power_pin"), Some("VDDL"), "{up} in {at}");
            assert_eq!(pin(up, "X").attribute("related_power_pin"), Some("VPWR"), "{up} in {at}");
            assert_eq!(pin(up, "X").attribute("output_signal_level"), Some("VPWR"), "{up} in {at}");
            let main = find(&cell(up), "pg_pin", "VPWR");
            assert_eq!(main.attribute("std_cell_main_rail"), Some("true"), "{up} in {at}");
        }
        assert_eq!(pin("lsiso_1", "SLEEP").attribute("input_signal_level"), Some("VPWR"), "{at}");
        assert_eq!(cell("lsdn_1").attribute("level_shifter_type"), Some("HL"), "{at}");
        assert_eq!(pin("lsdn_1", "A").attribute("input_signal_level"), Some("VPWR"), "{at}");
        assert_eq!(pin("lsdn_1", "X").attribute("related_power_pin"), Some("VDDL"), "{at}");
        assert_eq!(pin("lsdn_1", "X").attribute("output_signal_level"), Some("VDDL"), "{at}");
        for iso in ["isolo_1", "isohi_1", "lsiso_1"] {
            assert_eq!(cell(iso).attribute("is_isolation_cell"), Some("true"), "{iso} in {at}");
            assert_eq!(pin(iso, "SLEEP").attribute("isolation_cell_enable_pin"), Some("true"), "{iso} in {at}");
            assert_eq!(pin(iso, "A").attribute("isolation_cell_data_pin"), Some("true"), "{iso} in {at}");
        }
        assert!(lib.children("cell").filter(|c| c.attribute("is_level_shifter").is_some()).count() == 4, "{at}");
    }
}
