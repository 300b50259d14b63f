//! The shared pieces of the block flows (blocks/common/) that need no flow run.
//!
//! compare_reports.py compares a flow's fresh report (under build/) with the committed copy: a
//! copy whose figures moved within the stated tolerances passes, and a damaged copy fails with a
//! message naming the committed file, the line and both values: one time past its tolerance, a
//! count off by one, an area (a fixed figure), a changed word, a missing line, an OpenSTA delay,
//! a missing report. The reports are small files in tests/cases/block_reports/.
//!
//! blockflow.run's hang guard: a tool still running when the guard expires ends the flow with
//! `RESULT: ERROR` naming the tool and exit status 3, never a PASS or FAIL verdict.
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The project's Python (the flows' own) with `args`: (exit code, standard output).
fn python(args: &[&std::ffi::OsStr]) -> (i32, String) {
    let python = root().join(".venv/bin/python");
    assert!(python.is_file(), "{} is missing: scripts/install.sh makes it", python.display());
    let out = Command::new(&python).args(args).output().expect("the venv's python starts");
    let code = out.status.code().expect("python exits with a code");
    (code, String::from_utf8_lossy(&out.stdout).into_owned())
}

/// The comparer run on a committed file and a fresh one of the case folder: (exit code, output).
fn compare(committed: &str, fresh: &str) -> (i32, String) {
    let cases = root().join("tests/cases/block_reports");
    let script = root().join("blocks/common/compare_reports.py");
    python(&[script.as_os_str(), cases.join(committed).as_os_str(), cases.join(fresh).as_os_str()])
}

/// A damaged copy must fail the compare with every `wanted` piece in its message.
fn assert_fails(committed: &str, fresh: &str, wanted: &[&str]) {
    let (code, out) = compare(committed, fresh);
    assert_eq!(code, 1, "{fresh} must fail the compare:\n{out}");
    for piece in wanted {
        assert!(out.contains(piece), "no {piece:?} in\n{out}");
    }
}

/// A damaged copy must fail, naming the committed file and line and every `wanted` piece.
fn assert_rejected(committed: &str, fresh: &str, line: usize, wanted: &[&str]) {
    assert_fails(committed, fresh, &[&[format!("{committed}:{line}:").as_str()], wanted].concat());
}

#[test]
fn figures_within_tolerance_pass() {
    for (committed, fresh) in [("report.txt", "report_within.txt"), ("timing.rpt", "timing_within.rpt")] {
        let (code, out) = compare(committed, fresh);
        assert_eq!(code, 0, "{fresh} is within tolerance of {committed}:\n{out}");
        assert!(out.contains("within tolerance"), "{out}");
    }
}

#[test]
fn a_time_past_tolerance_fails() {
    assert_rejected("report.txt", "report_time_damaged.txt", 4, &["committed 1236.8", "this run 1241.8"]);
}

#[test]
fn a_count_off_by_one_fails() {
    assert_rejected("report.txt", "report_count_damaged.txt", 8, &["committed 0", "this run 1", "a count"]);
}

#[test]
fn a_fixed_figure_must_match() {
    assert_rejected("report.txt", "report_area_damaged.txt", 2, &["committed 85.1", "this run 85.2", "um^2"]);
}

#[test]
fn changed_text_fails() {
    assert_rejected("report.txt", "report_text_damaged.txt", 15, &["text differs", "netgen lvs FAIL"]);
}

#[test]
fn a_missing_line_fails() {
    assert_fails("report.txt", "report_short.txt", &["report.txt: 15 lines", "report_short.txt) 14"]);
}

#[test]
fn an_opensta_delay_past_tolerance_fails() {
    assert_rejected("timing.rpt", "timing_damaged.rpt", 15, &["committed 0.2512", "this run 0.2525"]);
}

#[test]
fn a_missing_report_fails() {
    assert_fails("report.txt", "no_such_report.txt", &["no_such_report.txt: this run wrote no report"]);
    assert_fails("no_such_committed.txt", "report.txt", &["no_such_committed.txt: no committed copy"]);
}

#[test]
fn a_hung_tool_is_an_infrastructure_error_not_a_verdict() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("blocks_common_hang");
    std::fs::create_dir_all(&dir).unwrap();
    // the guard shrunk to one second, around a tool that would run for a minute
    let flow = format!(
        "import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, {common:?})\nimport blockflow\n\
         blockflow.HANG_GUARD_S = 1\n\
         def main():\n    blockflow.run('a tool that hangs', ['sleep', '60'], {log:?})\n    return 0\n\
         sys.exit(blockflow.exit_status(main))\n",
        common = root().join("blocks/common").display().to_string(),
        log = dir.join("sleep.log").display().to_string(),
    );
    let (code, out) = python(&["-c".as_ref(), flow.as_ref()]);
    assert_eq!(code, 3, "a hung tool must end the flow with status 3:\n{out}");
    assert!(
        out.contains("RESULT: ERROR (infrastructure, no verdict: sleep (a tool that hangs) was still running after 1 s"),
        "{out}"
    );
    assert!(!out.contains("PASS") && !out.contains("FAIL"), "{out}");
}
