//! Fast charz checks without simulation: functions, arcs, corners, tables, netlists, and the
//! header facts we copy from the kit's libraries.
use crate::charz_support as support;

use gatelabs::charz::arcs::{plan_arcs, TimingSense};
use gatelabs::charz::corner::{Corner, Process};
use gatelabs::charz::deck::{DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW};
use gatelabs::charz::function::{all_states, Expr};
use gatelabs::charz::liberty_reader::Group;
use gatelabs::charz::netlist::{spice_number, Subckt};
use gatelabs::charz::table::{Table, TableGrid, TableSize};
use gatelabs::charz::{CellSpec, OutputSpec, SupplyPins};

fn spec(inputs: &[&str], function: &str) -> CellSpec {
    CellSpec {
        name: "gatelabs__test_1".into(),
        inputs: inputs.iter().map(|s| s.to_string()).collect(),
        outputs: vec![OutputSpec {
            name: "Y".into(),
            function: function.into(),
        }],
        netlist: "unused.spice".into(),
        supplies: SupplyPins::default(),
        area: 1.0,
    }
}

#[test]
fn functions_parse_in_every_liberty_spelling() {
    let pins: Vec<String> = ["A", "B", "S"].iter().map(|s| s.to_string()).collect();
    let same = [
        ("(A&!S)|(B&S)", "(A*S')+(B S)"),
        ("!(A&B)", "(!A) | (!B)"),
        ("A^B", "(A&!B)|(!A&B)"),
        ("!A", "A'"),
    ];
    for (left, right) in same {
        let (l, r) = (Expr::parse(left).unwrap(), Expr::parse(right).unwrap());
        for state in all_states(&pins) {
            assert_eq!(
                l.eval(&state).unwrap(),
                r.eval(&state).unwrap(),
                "{left} vs {right} at {state:?}"
            );
        }
    }
    assert_eq!(
        Expr::parse("(A&!S)|(B&S)").unwrap().to_verilog(),
        "((A&~S)|(B&S))"
    );
    assert!(Expr::parse("A&").is_err());
    assert!(Expr::parse("A#B").is_err());
}

#[test]
fn arcs_come_from_the_boolean_difference() {
    let mux = plan_arcs(&spec(&["A", "B", "S"], "(A&!S)|(B&S)")).unwrap();
    let s = mux.iter().find(|a| a.input == "S").unwrap();
    assert_eq!(s.sensitizations.len(), 2, "S matters only when A != B");
    assert_eq!(s.sense(), TimingSense::NonUnate);
    assert_eq!(
        mux.iter().find(|a| a.input == "A").unwrap().sense(),
        TimingSense::PositiveUnate
    );
    let aoi = plan_arcs(&spec(&["A1", "A2", "B1"], "!((A1&A2)|B1)")).unwrap();
    let a1 = aoi.iter().find(|a| a.input == "A1").unwrap();
    assert_eq!(a1.sensitizations.len(), 1, "A1 needs A2=1, B1=0");
    assert_eq!(a1.sense(), TimingSense::NegativeUnate);
    let unused = plan_arcs(&spec(&["A", "B"], "A")).unwrap();
    assert_eq!(unused.len(), 1, "B never affects Y");
}

#[test]
fn corners_are_named_like_the_kit() {
    let names: Vec<String> = Corner::all()
        .iter()
        .map(Corner::library_file_name)
        .collect();
    assert_eq!(names.len(), 9);
    for expected in [
        "gatelabs__tt_027C_1v80.lib",
        "gatelabs__ss_125C_1v60.lib",
        "gatelabs__ss_n40C_1v60.lib",
        "gatelabs__ff_n40C_1v95.lib",
    ] {
        assert!(
            names.contains(&expected.to_string()),
            "{expected} not in {names:?}"
        );
    }
    assert_eq!(Corner::new(Process::Ff, 27.0).supply_volts, 1.95);
    let kit_dir = gatelabs::tool::sky130a().join("libs.ref/sky130_fd_sc_hd/lib");
    assert!(
        kit_dir.join("sky130_fd_sc_hd__ss_n40C_1v60.lib").exists(),
        "kit naming pattern changed"
    );
}

#[test]
fn thresholds_and_slew_index_match_the_kit_library() {
    let kit = Group::parse(&std::fs::read_to_string(support::kit_tt_library()).unwrap()).unwrap();
    let pct = |name: &str| kit.attribute(name).unwrap().parse::<f64>().unwrap() / 100.0;
    for edge in ["rise", "fall"] {
        assert_eq!(pct(&format!("slew_lower_threshold_pct_{edge}")), SLEW_LOW);
        assert_eq!(pct(&format!("slew_upper_threshold_pct_{edge}")), SLEW_HIGH);
        assert_eq!(pct(&format!("input_threshold_pct_{edge}")), DELAY_THRESHOLD);
        assert_eq!(
            pct(&format!("output_threshold_pct_{edge}")),
            DELAY_THRESHOLD
        );
    }
    assert_eq!(kit.attribute("time_unit"), Some("1ns"));
    assert_eq!(kit.attribute("leakage_power_unit"), Some("1nW"));
    let kit_table = gatelabs::charz::liberty_reader::timing_table(
        &kit,
        "sky130_fd_sc_hd__inv_1",
        "Y",
        "A",
        "cell_rise",
    )
    .unwrap();
    let ours = TableGrid::for_drive(TableSize::Production7x7, 1.0);
    for (a, b) in ours
        .slews_ns
        .iter()
        .zip(&kit_table.index_1)
        .chain(ours.loads_pf.iter().zip(&kit_table.index_2))
    {
        assert!((a / b - 1.0).abs() < 1e-4, "{a} vs kit {b}");
    }
}

#[test]
fn bilinear_interpolation_is_exact_on_planes_and_extrapolates() {
    let grid = TableGrid {
        slews_ns: vec![0.0, 1.0, 3.0],
        loads_pf: vec![0.0, 2.0],
    };
    let mut t = Table::filled(&grid, 0.0);
    for (i, s) in grid.slews_ns.iter().enumerate() {
        for (j, l) in grid.loads_pf.iter().enumerate() {
            t.values[i][j] = 1.0 + 2.0 * s + 3.0 * l;
        }
    }
    for (s, l) in [(0.5, 1.0), (2.0, 0.5), (4.0, 3.0)] {
        assert!((t.interpolate(s, l) - (1.0 + 2.0 * s + 3.0 * l)).abs() < 1e-12);
    }
}

#[test]
fn netlists_read_x_devices_and_kit_cdl_m_cards() {
    let x = Subckt::load(&support::kit_spice(), "sky130_fd_sc_hd__inv_1").unwrap();
    assert_eq!(x.pins, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert_eq!(x.fets.len(), 2);
    assert!((x.drive_strength("Y") - 1.0).abs() < 1e-9);
    let cdl = gatelabs::tool::sky130a().join("libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl");
    let m = Subckt::load(&cdl, "sky130_fd_sc_hd__inv_1").unwrap();
    assert!(
        m.text
            .contains("XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15"),
        "{}",
        m.text
    );
    assert!(!m.text.contains("topography"), "{}", m.text);
    assert_eq!(m.fets.iter().map(|f| f.width_um).sum::<f64>(), 1.65);
    let inv4 = Subckt::load(&support::kit_spice(), "sky130_fd_sc_hd__inv_4").unwrap();
    assert!(
        inv4.drive_strength("Y") > 3.5,
        "{}",
        inv4.drive_strength("Y")
    );
    assert_eq!(spice_number("650000u").unwrap(), 0.65);
    assert_eq!(spice_number("1e+06u").unwrap(), 1.0);
    assert_eq!(spice_number("2meg").unwrap(), 2e6);
}

#[test]
fn cell_specs_read_from_json_with_default_supplies() {
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("charz_units");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("tg_1.json");
    std::fs::write(
        &path,
        r#"{"name": "gatelabs__mux2_1", "inputs": ["A", "B", "S"],
            "outputs": [{"name": "Y", "function": "(A&!S)|(B&S)"}],
            "netlist": "cells/gatelabs__mux2_1/gatelabs__mux2_1.pex.spice", "area": 11.26}"#,
    )
    .unwrap();
    let spec = CellSpec::from_json_file(&path).unwrap();
    assert_eq!(spec.supplies, SupplyPins::default());
    assert_eq!(spec.outputs[0].function, "(A&!S)|(B&S)");
}

#[test]
fn load_limit_is_the_first_crossing_over_every_slew_row() {
    let grid = TableGrid {
        slews_ns: vec![0.1, 1.0],
        loads_pf: vec![0.0, 1.0, 2.0],
    };
    let mut t = Table::filled(&grid, 0.0);
    t.values = vec![vec![0.2, 1.0, 1.8], vec![0.5, 1.5, 2.5]];
    // Row 1 reaches 1.5 exactly at load 1.0; row 0 only at 1.625.
    assert!((t.load_limit(1.5, 1.0) - 1.0).abs() < 1e-12);
    assert!((t.load_limit(1.0, 1.0) - 0.5).abs() < 1e-12);
    // Slews only up to 0.1: row 0 alone.
    assert!((t.load_limit(1.5, 0.1) - 1.625).abs() < 1e-12);
    // Up to 0.55, halfway between the rows: that row is 0.35, 1.25, 2.15.
    assert!((t.load_limit(1.5, 0.55) - (1.0 + 0.25 / 0.9)).abs() < 1e-12);
    // Never reached: the largest load; already exceeded at the first load: the first load.
    assert_eq!(t.load_limit(3.0, 1.0), 2.0);
    assert_eq!(t.load_limit(0.3, 1.0), 0.0);
    for (i, &slew) in grid.slews_ns.iter().enumerate() {
        assert!(t.interpolate(slew, t.load_limit(1.2, 1.0)) <= 1.2 + 1e-12, "row {i}");
    }
}

#[test]
fn diagonal_limit_splits_the_limit_between_slew_and_load() {
    let grid = TableGrid {
        slews_ns: vec![0.01, 0.1, 1.0],
        loads_pf: vec![0.001, 0.01, 0.1],
    };
    let mut t = Table::filled(&grid, 0.0);
    t.values = vec![vec![0.1, 0.5, 0.9], vec![0.3, 0.7, 1.1], vec![0.5, 0.9, 1.3]];
    // The diagonal holds 0.1, 0.7, 1.3: 1.0 is crossed on its second segment, at the same
    // fraction of the (geometric) slew and load segments.
    let (slew, load) = t.diagonal_limit(1.0);
    assert!((t.interpolate(slew, load) - 1.0).abs() < 1e-9, "{slew} {load}");
    let (fs, fl) = ((slew / 0.1).log10(), (load / 0.01).log10());
    assert!(fs > 0.0 && fs < 1.0 && (fs - fl).abs() < 1e-9, "{slew} {load}");
    // A limit never reached: the last index point.
    assert_eq!(t.diagonal_limit(2.0), (1.0, 0.1));
}
