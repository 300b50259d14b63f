//! The grader on bad input: empty, garbage, oversized and incomplete submissions, and tools
//! that run out of time. Each gives a clear reason and a 0 for the checks it blocks, never a
//! panic or a hang: `cargo test --release --test integration grade_bad_input::`.
use crate::grade_support as support;

use gatelabs::grade::{lab, submission::MAX_FILE_BYTES, Grade, Grader};
use std::path::Path;
use std::time::Duration;

fn assert_build_fails_with(grade: &Grade, text: &str) {
    let build = grade.check("build").unwrap();
    assert!(!build.passed && build.outcome.reason.contains(text), "build says: {}", build.outcome.reason);
    assert_eq!(grade.checks.len(), gatelabs::grade::checks::names().len(), "every check is reported");
    for c in &grade.checks[1..] {
        assert!(!c.passed && c.outcome.reason.starts_with("not run"), "{}: {}", c.check, c.outcome.reason);
    }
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
    assert_build_fails_with(&grade(write(&cases.join("empty.gds"), b"")), "is empty");
    assert_build_fails_with(&grade(write(&cases.join("noise.gds"), &[0x5a; 4096])), "not a readable GDS");
    assert_build_fails_with(&grade(write(&cases.join("noise.mag"), b"this is not a magic file\n")), "Magic");
    assert_build_fails_with(&grade(write(&cases.join("notes.txt"), b"hello")), "is not a submission");
    let huge = cases.join("huge.gds");
    std::fs::File::create(&huge).unwrap().set_len(MAX_FILE_BYTES + 1).unwrap();
    assert_build_fails_with(&grade(&huge), "over the 20 MB limit");
    let long_source = cases.join("long/tg_1.sym");
    write(&long_source, &vec![b'#'; 65 * 1024]);
    write(&cases.join("long/tg_1.route"), b"router maze\n");
    assert_build_fails_with(&grade(long_source.parent().unwrap()), "over the 64 kB limit");
}

#[test]
fn incomplete_folders_say_what_is_missing() {
    let dir = support::scratch("bad_folders");
    let grader = support::grader("tg_1", &dir.join("out"));
    let empty = dir.join("empty");
    std::fs::create_dir_all(&empty).unwrap();
    assert_build_fails_with(&grader.grade(&empty), "holds no .sym, .mag or .gds file");
    let no_route = dir.join("no_route");
    std::fs::create_dir_all(&no_route).unwrap();
    std::fs::copy(support::root().join("cells/tg_1/tg_1.sym"), no_route.join("tg_1.sym")).unwrap();
    assert_build_fails_with(&grader.grade(&no_route), "needs its router script");
    let two = dir.join("two");
    write(&two.join("a.gds"), b"x");
    write(&two.join("b.gds"), b"y");
    assert_build_fails_with(&grader.grade(&two), "holds several sources");
}

#[test]
fn tools_out_of_time_fail_their_checks_without_hanging() {
    let dir = support::scratch("out_of_time");
    let reference = support::reference_gds("tg_1", &dir);
    let grader = Grader::new(&lab::default_labs_dir(), "tg_1", &dir.join("out"), Duration::from_millis(1)).unwrap();
    let start = std::time::Instant::now();
    let grade = grader.grade(&reference);
    assert!(start.elapsed() < Duration::from_secs(30), "took {:?}", start.elapsed());
    assert!(grade.check("build").unwrap().passed, "a GDS needs no tool to build");
    for name in ["drc_magic", "drc_klayout", "extract"] {
        let c = grade.check(name).unwrap();
        assert!(!c.passed && c.outcome.reason.contains("timed out"), "{name}: {}", c.outcome.reason);
    }
    assert!(!grade.check("lvs").unwrap().passed && !grade.check("sim").unwrap().passed);
}
