//! `gatelabs grade` as course staff run it: one submission (table or JSON, exit status) and
//! a folder of submissions (gradebook CSV): `cargo test --release --test integration grade_cli::`.
use crate::grade_support as support;

use std::path::Path;
use std::process::{Command, Output};

fn grade(args: &[&str], out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_gatelabs"))
        .arg("grade")
        .args(["--lab", "tg_1", "--out", out.to_str().unwrap()])
        .args(args)
        .output()
        .unwrap()
}

#[test]
fn the_reference_passes_with_exit_status_zero_and_reports_json() {
    let dir = support::scratch("cli_single");
    let reference = support::root().join("cells/tg_1");
    let run = grade(&[reference.to_str().unwrap(), "--json"], &dir);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let grade: serde_json::Value = serde_json::from_slice(&run.stdout).unwrap();
    let checks = grade["checks"].as_array().unwrap();
    assert_eq!(checks.len(), gatelabs::grade::checks::names().len());
    assert!(checks.iter().all(|c| c["passed"] == true && c["score"] == 1.0), "{grade:#}");
    let quality = grade["quality"]["scores"].as_array().unwrap();
    let names: Vec<&str> = quality.iter().map(|s| s["name"].as_str().unwrap()).collect();
    assert_eq!(names, gatelabs::grade::quality::NAMES);
    assert!(quality.iter().all(|s| s["score"] == 1.0), "the reference against its own figures: {grade:#}");
    assert_eq!(grade["quality"]["measured"]["width_sites"], 4, "{grade:#}");
}

#[test]
fn a_folder_is_graded_into_a_gradebook_and_fails_when_one_submission_fails() {
    let dir = support::scratch("cli_folder");
    let class = dir.join("class");
    for (student, from) in [("alice", "cells/tg_1"), ("bob", "tests/cases/tg_1/wrong_top")] {
        std::fs::create_dir_all(class.join(student)).unwrap();
        support::copy_files(&support::root().join(from), &class.join(student));
    }
    std::fs::write(class.join("carol.gds"), b"").unwrap();
    let run = grade(&[class.to_str().unwrap()], &dir.join("out"));
    let stdout = String::from_utf8_lossy(&run.stdout);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success(), "bob and carol fail, so the run fails:\n{stdout}");
    assert!(stderr.contains("2 of 3 submissions fail"), "{stderr}");
    assert!(stdout.contains("submission alice") && stdout.contains("is empty"), "{stdout}");
    let csv = std::fs::read_to_string(dir.join("gradebook.csv")).expect("gradebook beside the folder");
    let rows: Vec<&str> = csv.lines().collect();
    assert_eq!(
        rows[0],
        "submission,build,template,drc_magic,drc_klayout,extract,lvs,sim,contention,total,passed,quality_width,quality_delay,quality_energy,first_failure"
    );
    // The reference against its own figures; nothing failed, so the reason field is empty.
    assert_eq!(rows[1], "alice,1.00,1.00,1.00,1.00,1.00,1.00,1.00,1.00,8.00,true,1.00,1.00,1.00,\"\"");
    // The first failing check's reason, quoted; no quality after a failed check.
    let bob = "bob,0.00,0.00,0.00,0.00,0.00,0.00,0.00,0.00,0.00,false,0.00,0.00,0.00,\"build: ";
    assert!(rows[2].starts_with(bob), "{csv}");
    assert!(rows[2].ends_with(": top cell is gatelabs__tgate; the lab expects `gatelabs__tg_1`\""), "{csv}");
    assert!(rows[3].starts_with("carol.gds,0.00,") && rows[3].contains(",0.00,0.00,0.00,\"build: ") && rows[3].ends_with("is empty\""), "{csv}");
}
