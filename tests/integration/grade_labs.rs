//! Every lab in `labs/` is well formed: `lab.toml` loads, its Verilog model runs under
//! iverilog for every legal vector, and its skeleton builds: `cargo test --release --test integration grade_labs::`.
use crate::grade_support as support;

use gatelabs::grade::{expect, lab::{self, Lab}};

#[test]
fn every_lab_loads_runs_its_model_and_builds_its_skeleton() {
    let labs_dir = lab::default_labs_dir();
    let names = Lab::names(&labs_dir);
    assert!(names.contains(&"tg_1".to_string()), "{names:?}");
    for name in names {
        let lab = Lab::load(&labs_dir, &name).unwrap();
        let expected = expect::expected_outputs(&lab, &support::scratch(&format!("lab_{name}"))).unwrap();
        assert_eq!(expected.len(), 1 << lab.free_inputs().len(), "{name}");
        assert!(expected.iter().any(|v| v.outputs.iter().any(|o| matches!(o, '0' | '1'))), "{name}: nothing to check");
        let (sym, route) = lab.skeleton();
        let built = gatelabs::build::build(&sym, &route).unwrap_or_else(|e| panic!("{name} skeleton: {e:#}"));
        assert_eq!(built.layout.name, lab.cell, "{name}: skeleton cell name");
        assert!(lab.dir.join("README.md").is_file(), "{name}: lab sheet");
    }
}

#[test]
fn the_transmission_gate_model_drives_y_only_while_enabled() {
    let labs_dir = lab::default_labs_dir();
    let lab = Lab::load(&labs_dir, "tg_1").unwrap();
    let expected = expect::expected_outputs(&lab, &support::scratch("lab_tg_1_model")).unwrap();
    let seen: Vec<(String, char)> = expected.iter().map(|v| (v.describe(&lab), v.outputs[0])).collect();
    assert_eq!(
        seen,
        [
            ("A=0 EN=0 EN_B=1".to_string(), 'z'),
            ("A=0 EN=1 EN_B=0".to_string(), '0'),
            ("A=1 EN=0 EN_B=1".to_string(), 'z'),
            ("A=1 EN=1 EN_B=0".to_string(), '1'),
        ]
    );
}
