//! scripts/test-times.sh's annotator, which adds each test's wall time to its result line in the
//! CI log: given stamped libtest output and the listed start order, a test's start is the run's
//! start for the first `threads` tests and otherwise the result `threads` places earlier in the
//! completion order (not the result just before its own). Output that does not fit the list gets
//! no time rather than a wrong one.
use std::io::Write;
use std::path::PathBuf;
use std::process::{Command, Stdio};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The annotator's output for the start-order `names`, `threads` at a time, on `stamped` input.
fn annotate(case: &str, names: &[&str], threads: usize, stamped: &str) -> String {
    let dir = root().join("build/test/ci_times").join(case);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let list = dir.join("list");
    std::fs::write(&list, names.join("\n") + "\n").unwrap();
    let mut child = Command::new("bash")
        .arg(root().join("scripts/test-times.sh"))
        .arg("annotate")
        .arg(&list)
        .arg(threads.to_string())
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .spawn()
        .expect("bash starts");
    child.stdin.take().unwrap().write_all(stamped.as_bytes()).unwrap();
    let out = child.wait_with_output().unwrap();
    assert!(out.status.success(), "annotator failed: {out:?}");
    String::from_utf8(out.stdout).unwrap()
}

#[test]
fn each_test_is_timed_from_the_result_that_freed_its_thread() {
    // Two at a time: a::one and a::two start with the run (1 s); b::four takes the thread
    // a::two frees at 3 s, b::three the one b::four frees at 3.5 s (not a::one's at 9 s).
    let names = ["a::one", "a::two", "b::four", "b::three"];
    let stamped = "\
1000000 running 4 tests
3000000 test a::two ... ok
3500000 test b::four ... FAILED
4000000 test b::three has been running for over 60 seconds
9000000 test a::one ... ok
10250000 test b::three ... ok
10300000 test result: FAILED. 3 passed; 1 failed; 0 ignored; 0 measured; 0 filtered out; finished in 9.30s
";
    let out = annotate("two_threads", &names, 2, stamped);
    let lines: Vec<&str> = out.lines().collect();
    assert_eq!(
        lines[..6],
        [
            "running 4 tests",
            "test a::two ... ok <2.000 s>",
            "test b::four ... FAILED <0.500 s>",
            "test b::three has been running for over 60 seconds",
            "test a::one ... ok <8.000 s>",
            "test b::three ... ok <6.750 s>",
        ]
    );
    assert_eq!(lines[6], "test result: FAILED. 3 passed; 1 failed; 0 ignored; 0 measured; 0 filtered out; finished in 9.30s");
    assert_eq!(lines[7], "=== test times: 4 of 4 listed tests timed, 2 at a time; per module, the sum of its tests' wall times:");
    let modules: Vec<Vec<&str>> = lines[8..].iter().map(|l| l.split_whitespace().collect()).collect();
    assert_eq!(modules, [["10.000", "s", "a", "2", "tests"], ["7.250", "s", "b", "2", "tests"]]);
}

#[test]
fn a_result_before_its_thread_was_free_gets_no_time() {
    // One at a time, b::two cannot end before a::one: the output is not the listed run's.
    let stamped = "\
1000000 running 2 tests
2000000 test b::two ... ok
5000000 test a::one ... ok
";
    let out = annotate("out_of_order", &["a::one", "b::two"], 1, stamped);
    let lines: Vec<&str> = out.lines().collect();
    assert_eq!(lines[1], "test b::two ... ok");
    assert_eq!(lines[2], "test a::one ... ok <4.000 s>");
    assert!(lines[3].starts_with("=== test times: 1 of 2 listed tests timed, 1 at a time;"), "{out}");
}
