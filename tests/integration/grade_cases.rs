//! The grader on every case of every lab in `tests/cases/<lab>/cases.toml` (slow: runs
//! Magic, KLayout, netgen and ngspice): `cargo test --release --test integration grade_cases::`. Each case must fail
//! the checks its manifest lists under `fails` and pass those under `passes`; the reference
//! case passes every check.
use crate::grade_support as support;

use gatelabs::grade::{report, Grade};

fn problems(case: &support::Case, grade: &Grade) -> Vec<String> {
    let mut problems = Vec::new();
    for (wanted, list) in [(false, &case.fails), (true, &case.passes)] {
        for name in list {
            match grade.check(name) {
                None => problems.push(format!("no check `{name}`")),
                Some(c) if c.passed != wanted => problems.push(format!(
                    "`{name}` should {} but {}: {}",
                    if wanted { "pass" } else { "fail" },
                    if c.passed { "passed" } else { "failed" },
                    c.outcome.reason
                )),
                Some(_) => {}
            }
        }
    }
    for r in &case.reason {
        let text = grade.check(&r.check).map(|c| format!("{}\n{}", c.outcome.reason, c.outcome.details.join("\n")));
        if !text.as_deref().unwrap_or("").contains(&r.contains) {
            problems.push(format!("`{}` should say `{}`, says: {}", r.check, r.contains, text.unwrap_or_default()));
        }
    }
    problems
}

#[test]
fn every_case_grades_as_its_manifest_says() {
    let mut failures = Vec::new();
    for lab in support::case_labs() {
        let dir = support::scratch(&format!("cases_{lab}"));
        let reference = support::reference_gds(&lab, &dir);
        let cases = support::cases(&lab);
        let paths: Vec<_> = cases.iter().map(|c| support::stage(&lab, c, &reference, &dir.join("submissions"))).collect();
        let grader = support::grader(&lab, &dir.join("out"));
        let grades = grader.grade_all(&paths);
        for (case, grade) in cases.iter().zip(&grades) {
            println!("{}", report::table(grade));
            failures.extend(problems(case, grade).into_iter().map(|p| format!("{lab}/{}: {p}", case.name)));
        }
    }
    assert!(failures.is_empty(), "cases graded unlike their manifest:\n{}", failures.join("\n"));
}
