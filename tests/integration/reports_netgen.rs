//! netgen's report read whole, seen from outside the `gatelabs` binary:
//! `cargo test --release --test integration reports_netgen::`.
//!
//! A shim `netgen` ahead of PATH (a shell script each test writes under build/) runs the real
//! netgen, then damages the report it wrote: every "Subcircuit pins" section removed (the
//! final result "Circuits match uniquely." kept), the report cut at half its length, or the
//! report removed.
//! `gatelabs signoff` of tg_1 then exits non-zero with an infrastructure error naming the
//! report and what is wrong with it, printing no PASS and no FAIL; `gatelabs grade` of the
//! tg_1 reference stops with that error and gives no grade. With no netgen on PATH (Magic,
//! KLayout and the Verilog simulator still there) grading stops with an infrastructure error
//! naming netgen.
use crate::grade_bad_input::on_path;
use crate::grade_support as support;
use std::ffi::OsString;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::Command;

/// What the shim does to the report (`$report`) after the real netgen wrote it.
const NO_PIN_TABLES: &str = r#"sed -i '/^Subcircuit pins:/,/^---*$/d' "$report""#;
const CUT_AT_HALF: &str = r#"truncate -s $(( $(wc -c < "$report") / 2 )) "$report""#;
const REMOVED: &str = r#"rm "$report""#;

/// What the reader says of each damaged report.
const NO_PIN_TABLE_READ: &str = "no `Subcircuit pins` table of gatelabs__tg_1";
const CUT_READ: &str = "no `Final result:` line";

/// A folder under `dir` holding a `netgen` that runs the real one, then `damage` on its report
/// (netgen's last argument), and exits as netgen did.
fn shim(dir: &Path, damage: &str) -> PathBuf {
    let bin = dir.join("shim");
    std::fs::create_dir_all(&bin).unwrap();
    let netgen = bin.join("netgen");
    let script = format!(
        "#!/bin/sh\n# The real netgen, then its report damaged.\n'{}' \"$@\"\nstatus=$?\nfor report; do :; done\n{damage}\nexit $status\n",
        on_path("netgen").display()
    );
    std::fs::write(&netgen, script).unwrap();
    std::fs::set_permissions(&netgen, std::fs::Permissions::from_mode(0o755)).unwrap();
    bin
}

/// `dirs`, then the folders of this process's PATH that `keep`.
fn path_of(dirs: &[&Path], keep: impl Fn(&Path) -> bool) -> OsString {
    let path = std::env::var_os("PATH").expect("PATH is set");
    let rest = std::env::split_paths(&path).filter(|d| keep(d));
    std::env::join_paths(dirs.iter().map(|d| d.to_path_buf()).chain(rest)).unwrap()
}

/// What a run of the `gatelabs` binary with `args` and PATH `path` left: success, stdout, stderr.
fn gatelabs(args: &[&Path], path: &OsString) -> (bool, String, String) {
    let run = Command::new(env!("CARGO_BIN_EXE_gatelabs")).args(args).env("PATH", path).output().unwrap();
    (run.status.success(), String::from_utf8_lossy(&run.stdout).into_owned(), String::from_utf8_lossy(&run.stderr).into_owned())
}

/// Asserts that `stderr` holds each of `parts`.
fn says(stderr: &str, parts: &[&str]) {
    for part in parts {
        assert!(stderr.contains(part), "`{part}` missing from: {stderr}");
    }
}

/// `gatelabs signoff` of tg_1 (built first by `gatelabs build`) under `name`, with the shim's
/// `damage`: it must fail with the infrastructure error naming the report and `what` is wrong,
/// giving no verdict. Returns the report's path.
fn signoff_stops(name: &str, damage: &str, what: &str) -> PathBuf {
    let dir = support::scratch(name);
    let path = path_of(&[&shim(&dir, damage)], |_| true);
    let cell = support::root().join("cells/tg_1");
    let (built, out) = (dir.join("built"), dir.join("signoff"));
    let (ok, _, stderr) = gatelabs(&[Path::new("build"), &cell, Path::new("--out"), &built], &path);
    assert!(ok, "tg_1 builds: {stderr}");
    let (ok, stdout, stderr) = gatelabs(&[Path::new("signoff"), &cell, Path::new("--built"), &built, Path::new("--out"), &out], &path);
    let report = out.join("tg_1/lvs/gatelabs__tg_1.netgen.txt");
    assert!(!ok, "an unreadable report fails the sign-off:\n{stdout}\n{stderr}");
    let named = format!("the netgen report {} cannot be read whole", report.display());
    says(&stderr, &["infrastructure error, not a verdict", &named, what]);
    assert!(!stdout.contains("PASS") && !stdout.contains("FAIL"), "no verdict: {stdout}");
    report
}

#[test]
fn signoff_stops_on_a_report_without_its_pin_tables() {
    let report = signoff_stops("netgen_signoff_no_pins", NO_PIN_TABLES, NO_PIN_TABLE_READ);
    let damaged = std::fs::read_to_string(report).unwrap();
    // What the reader once took for a match.
    assert!(!damaged.contains("Subcircuit pins") && damaged.contains("Final result: Circuits match uniquely."), "{damaged}");
}

#[test]
fn signoff_stops_on_a_report_cut_at_half() {
    let report = signoff_stops("netgen_signoff_half", CUT_AT_HALF, CUT_READ);
    let damaged = std::fs::read_to_string(report).unwrap();
    assert!(!damaged.contains("Final result") && damaged.contains("Subcircuit pins:"), "{damaged}");
}

#[test]
fn signoff_stops_when_netgen_wrote_no_report() {
    let report = signoff_stops("netgen_signoff_removed", REMOVED, "No such file or directory");
    assert!(!report.exists());
}

/// `gatelabs grade --lab tg_1` of the lab's reference under `name` with PATH `path` (given
/// the scratch folder): grading must stop with no grade, saying each of `parts` (given the
/// submission's scratch folder).
fn grading_stops(name: &str, path: impl Fn(&Path) -> OsString, parts: impl Fn(&Path) -> Vec<String>) {
    let dir = support::scratch(name);
    let reference = support::reference_gds("tg_1", &dir);
    let out = dir.join("out");
    let (ok, stdout, stderr) = gatelabs(&[Path::new("grade"), Path::new("--lab"), Path::new("tg_1"), Path::new("--out"), &out, &reference], &path(&dir));
    assert!(!ok, "no grade means failure:\n{stdout}\n{stderr}");
    let work = out.join("tg_1").join(reference.file_name().unwrap());
    let parts = parts(&work);
    let mut expected = vec!["grading stopped with no grade", "infrastructure error, not a verdict"];
    expected.extend(parts.iter().map(String::as_str));
    says(&stderr, &expected);
    assert!(stdout.trim().is_empty(), "no grade table: {stdout}");
    assert!(!work.join("report.txt").exists() && !work.join("report.json").exists(), "no report is written");
}

#[test]
fn grading_stops_on_a_report_without_its_pin_tables() {
    grading_stops(
        "netgen_grade_no_pins",
        |dir| path_of(&[&shim(dir, NO_PIN_TABLES)], |_| true),
        |work| {
            let report = work.join("lvs/gatelabs__tg_1.netgen.txt");
            vec![format!("the netgen report {} cannot be read whole", report.display()), NO_PIN_TABLE_READ.to_string()]
        },
    );
}

#[test]
fn grading_stops_when_netgen_cannot_be_run() {
    grading_stops(
        "netgen_missing",
        |dir| {
            // Magic, KLayout and the Verilog simulator (the lab's model runs first), without
            // the folders of PATH that hold netgen.
            let bin = dir.join("bin");
            std::fs::create_dir_all(&bin).unwrap();
            for program in ["magic", "klayout", "iverilog", "vvp"] {
                std::os::unix::fs::symlink(on_path(program), bin.join(program)).unwrap();
            }
            path_of(&[&bin], |d| !d.join("netgen").exists())
        },
        |work| vec![format!("cannot run netgen in {}", work.join("lvs").display())],
    );
}
