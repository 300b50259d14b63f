//! Every lab in `labs/` is well formed: `lab.toml` loads, its Verilog model runs under
//! iverilog for every legal vector, its reference cell realizes its device list, and its
//! shipped skeleton is what `gatelabs skeleton` writes and builds nothing:
//! `cargo test --release --test integration grade_labs::`.
use crate::grade_support as support;

use gatelabs::build::CellSources;
use gatelabs::grade::{expect, lab::{self, Lab}, skeleton};
use gatelabs::{device_list, symbolic};

#[test]
fn every_lab_loads_runs_its_model_and_its_reference_realizes_its_device_list() {
    let labs_dir = lab::default_labs_dir();
    let names = Lab::names(&labs_dir);
    assert!(names.contains(&"tg_1".to_string()), "{names:?}");
    for name in names {
        let lab = Lab::load(&labs_dir, &name).unwrap();
        let expected = expect::expected_outputs(&lab, &support::scratch(&format!("lab_{name}"))).unwrap();
        assert_eq!(expected.len(), 1 << lab.free_inputs().len(), "{name}");
        assert!(expected.iter().any(|v| v.outputs.iter().any(|o| matches!(o, '0' | '1'))), "{name}: nothing to check");
        let reference = CellSources::new(&support::root().join("cells").join(&name));
        let cell = symbolic::read(&reference.view("sym")).unwrap();
        if let Err(e) = device_list::check(&cell, &lab.devices) {
            panic!("{name}: the reference does not realize the lab's device list:\n{e}");
        }
        assert!(lab.dir.join("README.md").is_file(), "{name}: lab sheet");
    }
}

/// What differs between `lab`'s committed skeleton files and what `gatelabs skeleton`
/// writes into `out`.
fn skeleton_differences(lab: &Lab, out: &std::path::Path) -> Vec<String> {
    let written = skeleton::write(lab, out).unwrap();
    let (sym, route) = lab.skeleton();
    [(sym, written.0), (route, written.1)]
        .into_iter()
        .filter(|(committed, fresh)| std::fs::read(committed).ok() != std::fs::read(fresh).ok())
        .map(|(committed, fresh)| format!("{} differs from {}", committed.display(), fresh.display()))
        .collect()
}

#[test]
fn every_shipped_skeleton_is_generated_and_builds_nothing() {
    let labs_dir = lab::default_labs_dir();
    let out = support::scratch("skeletons");
    for name in Lab::names(&labs_dir) {
        let lab = Lab::load(&labs_dir, &name).unwrap();
        let differences = skeleton_differences(&lab, &out.join(&name));
        assert!(differences.is_empty(), "regenerate with `gatelabs skeleton --lab {name}`: {differences:?}");
        // Every device of the lab is named missing, at its own `device` line of the skeleton.
        let (sym, route) = lab.skeleton();
        let e = format!("{:#}", gatelabs::build::build_listed(&sym, &route, Some(&lab.devices)).err().unwrap_or_else(|| panic!("{name}: the skeleton built")));
        for (index, d) in lab.devices.iter().enumerate() {
            let wanted = format!("device {} has no place in the strips", d.describe());
            let line = e.lines().find(|l| l.contains(&wanted)).unwrap_or_else(|| panic!("{name}: {} not named missing:\n{e}", d.name));
            let cited = line.strip_prefix(&format!("{}:", sym.display())).and_then(|rest| rest.split(':').next()).and_then(|n| n.parse::<usize>().ok());
            let statement = cited.and_then(|n| std::fs::read_to_string(&sym).unwrap().lines().nth(n - 1).map(String::from));
            assert_eq!(statement, Some(d.statement()), "{name}: device {index} cited at the wrong line: {line}");
        }
        let missing = e.lines().filter(|l| l.contains("has no place in the strips")).count();
        assert_eq!(missing, lab.devices.len(), "{name}:\n{e}");
    }
}

#[test]
fn a_skeleton_edited_by_hand_differs_from_the_generated_one() {
    let lab = Lab::load(&lab::default_labs_dir(), "tg_1").unwrap();
    let copy = support::scratch("skeleton_edited");
    support::copy_files(&lab.dir, &copy);
    let sym = copy.join("skeleton.sym");
    std::fs::write(&sym, std::fs::read_to_string(&sym).unwrap().replace("strip p :", "strip p w=0.64 : Y EN_B A")).unwrap();
    let edited = Lab { dir: copy.clone(), ..lab };
    let differences = skeleton_differences(&edited, &copy.join("fresh"));
    assert_eq!(differences.len(), 1, "{differences:?}");
    assert!(differences[0].contains("skeleton.sym differs"), "{differences:?}");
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
