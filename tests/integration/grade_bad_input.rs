//! The grader on bad input: empty, garbage, oversized and incomplete submissions, each a
//! clear reason and a 0 for the checks it blocks (never a panic), their cost counted in tool
//! runs started, not seconds; a circuit that makes ngspice crawl, stopped by a count of time
//! points; and a tool that cannot be run, which stops grading with an infrastructure error
//! and no grade: `cargo test --release --test integration grade_bad_input::`.
use crate::grade_support as support;

use gatelabs::grade::{submission::MAX_FILE_BYTES, Grade};
use gatelabs::tool::ToolError;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The build fails saying `text`, every later check is reported as not run because the
/// build failed, no quality sub-score scores, and grading started `tool_runs` tool processes.
fn assert_build_fails_with(grade: Result<Grade, ToolError>, text: &str, tool_runs: usize) {
    let grade = grade.expect("bad input is graded, not an infrastructure error");
    let build = grade.check("build").unwrap();
    assert!(!build.passed && build.outcome.reason.contains(text), "build says: {}", build.outcome.reason);
    assert_eq!(grade.checks.len(), gatelabs::grade::checks::names().len(), "every check is reported");
    for c in &grade.checks[1..] {
        assert!(!c.passed && c.outcome.score == 0.0 && c.outcome.reason == "not run: build failed", "{}: {}", c.check, c.outcome.reason);
    }
    for s in &grade.quality.scores {
        assert_eq!((s.score, s.reason.as_str()), (0.0, "not run: build failed"), "quality {}", s.name);
    }
    assert_eq!(grade.tool_runs, tool_runs, "{}: tool runs started", grade.submission);
}

fn write<'a>(path: &'a Path, bytes: &[u8]) -> &'a Path {
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::write(path, bytes).unwrap();
    path
}

#[test]
fn empty_garbage_and_oversized_files_fail_the_build_only_with_a_reason() {
    let dir = support::scratch("bad_files");
    let grader = support::grader("tg_1", &dir.join("out"));
    let cases = dir.join("in");
    let grade = |p: &Path| grader.grade(p);
    assert_build_fails_with(grade(write(&cases.join("empty.gds"), b"")), "is empty", 0);
    assert_build_fails_with(grade(write(&cases.join("noise.gds"), &[0x5a; 4096])), "not a readable GDS", 0);
    // Only Magic can tell a .mag is garbage: one run.
    assert_build_fails_with(grade(write(&cases.join("noise.mag"), b"this is not a magic file\n")), "Magic", 1);
    assert_build_fails_with(grade(write(&cases.join("notes.txt"), b"hello")), "is not a submission", 0);
    let huge = cases.join("huge.gds");
    std::fs::File::create(&huge).unwrap().set_len(MAX_FILE_BYTES + 1).unwrap();
    assert_build_fails_with(grade(&huge), "over the 20 MB limit", 0);
    let long_source = cases.join("long/tg_1.sym");
    write(&long_source, &vec![b'#'; 65 * 1024]);
    write(&cases.join("long/tg_1.route"), b"router maze\n");
    assert_build_fails_with(grade(long_source.parent().unwrap()), "over the 64 kB limit", 0);
}

#[test]
fn incomplete_folders_say_what_is_missing() {
    let dir = support::scratch("bad_folders");
    let grader = support::grader("tg_1", &dir.join("out"));
    let empty = dir.join("empty");
    std::fs::create_dir_all(&empty).unwrap();
    assert_build_fails_with(grader.grade(&empty), "holds no .sym, .mag or .gds file", 0);
    let no_route = dir.join("no_route");
    std::fs::create_dir_all(&no_route).unwrap();
    std::fs::copy(support::root().join("cells/tg_1/tg_1.sym"), no_route.join("tg_1.sym")).unwrap();
    assert_build_fails_with(grader.grade(&no_route), "needs its router script", 0);
    let two = dir.join("two");
    write(&two.join("a.gds"), b"x");
    write(&two.join("b.gds"), b"y");
    assert_build_fails_with(grader.grade(&two), "holds several sources", 0);
}

/// The file `program` resolves to on this process's PATH.
pub fn on_path(program: &str) -> PathBuf {
    let path = std::env::var_os("PATH").expect("PATH is set");
    std::env::split_paths(&path)
        .map(|dir| dir.join(program))
        .find(|p| p.is_file())
        .unwrap_or_else(|| panic!("{program} is not on PATH"))
}

#[test]
fn a_tool_that_cannot_be_run_stops_grading_with_an_infrastructure_error_and_no_grade() {
    let dir = support::scratch("tool_missing");
    let reference = support::reference_gds("tg_1", &dir);
    // A PATH with the Verilog simulator (the lab's model runs) but without Magic: drc_magic
    // cannot run Magic. The Python sign-off scripts run from the project's venv by path.
    let bin = dir.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    for program in ["iverilog", "vvp"] {
        std::os::unix::fs::symlink(on_path(program), bin.join(program)).unwrap();
    }
    let out = dir.join("out");
    let run = Command::new(env!("CARGO_BIN_EXE_gatelabs"))
        .args(["grade", "--lab", "tg_1", "--out", out.to_str().unwrap(), reference.to_str().unwrap()])
        .env("PATH", &bin)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&run.stdout);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success(), "no grade means failure:\n{stdout}\n{stderr}");
    for part in ["grading stopped with no grade", "infrastructure error, not a verdict", "cannot run magic"] {
        assert!(stderr.contains(part), "`{part}` missing from: {stderr}");
    }
    assert!(stdout.trim().is_empty(), "no grade table: {stdout}");
    let submission = reference.file_name().unwrap();
    let work = out.join("tg_1").join(submission);
    assert!(work.is_dir(), "grading began in {}", work.display());
    assert!(!work.join("report.txt").exists() && !work.join("report.json").exists(), "no report is written");
}

#[test]
fn a_circuit_that_makes_the_simulator_crawl_is_stopped_by_a_count_of_time_points() {
    let dir = support::scratch("crawl");
    let grader = support::grader("tg_1", &dir.join("out"));
    // An undamped LC tank ringing at 1.6 THz once a current step starts it at 1 ns: ngspice
    // takes about 100 times the nominal time points for it (0.6 ps period, 10 ps step).
    let netlist = dir.join("crawl.spice");
    let ports = ["A", "EN", "EN_B", "Y", "VPWR", "VGND", "VNB", "VPB"].map(String::from);
    std::fs::write(
        &netlist,
        format!(".subckt gatelabs__tg_1 {}\nit 0 t pwl(0 0 1n 0 1.0001n 1)\nlt t 0 1e-13\nct t 0 1e-13\nry A Y 1k\n.ends\n", ports.join(" ")),
    )
    .unwrap();
    let report = gatelabs::grade::sim::simulate(&netlist, &ports, &grader.lab, &grader.expected, &grader.sequence, &dir.join("sim")).unwrap();
    let mut corners: Vec<String> = gatelabs::grade::sim::corners().iter().map(|c| c.name()).collect();
    corners.sort();
    assert_eq!(report.stopped_corners(), corners, "time points {:?} of at most {}", report.time_points, report.time_point_limit);
    assert!(report.samples.iter().any(|s| !s.passed), "samples past the stop have no value");
}
