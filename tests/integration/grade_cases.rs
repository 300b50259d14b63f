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
    if let Some(total) = case.total {
        if (grade.total() - total).abs() > 1e-9 {
            problems.push(format!("the total should be {total}, is {}", grade.total()));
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
    use rayon::prelude::*;
    // Every case of every lab in one parallel pool: grading lab by lab left cores idle
    // while each lab's slowest case finished.
    let mut jobs = Vec::new();
    let mut graders = Vec::new();
    for lab in support::case_labs() {
        let dir = support::scratch(&format!("cases_{lab}"));
        let reference = support::reference_gds(&lab, &dir);
        for case in support::cases(&lab) {
            let path = support::stage(&lab, &case, &reference, &dir.join("submissions"));
            jobs.push((graders.len(), case, path));
        }
        graders.push((lab.clone(), support::grader(&lab, &dir.join("out"))));
    }
    let grades: Vec<_> = jobs.par_iter().map(|(g, _, path)| graders[*g].1.grade(path).expect("every tool runs")).collect();
    let mut failures = Vec::new();
    for ((g, case, _), grade) in jobs.iter().zip(&grades) {
        println!("{}", report::table(grade));
        let lab = &graders[*g].0;
        failures.extend(problems(case, grade).into_iter().map(|p| format!("{lab}/{}: {p}", case.name)));
    }
    assert!(failures.is_empty(), "cases graded unlike their manifest:\n{}", failures.join("\n"));
}
