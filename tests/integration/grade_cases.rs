//! The grader on every case of every lab in `tests/cases/<lab>/cases.toml` (slow: runs
//! Magic, KLayout, netgen and ngspice): `cargo test --release --test integration grade_cases::`. Each case must fail
//! the checks its manifest lists under `fails` and pass those under `passes`; the reference
//! case passes every check. Every case that fails a check scores 0 in each quality
//! sub-score, naming the first failing check; the reference scores 1 in each, and its
//! quality figures, written into build/, equal the lab's committed `quality.toml`; the
//! reference grades of `grade_quality::CROSS_CHECKED_LABS` are measured again there.
use crate::grade_quality;
use crate::grade_support as support;

use gatelabs::grade::quality::{ReferenceFigures, FIGURES_FILE};
use gatelabs::grade::{grade_batch, report, Grade, Grader};
use std::path::Path;

/// Why the committed figures file differs from the regenerated one, if it does.
fn figures_differ(committed: &Path, regenerated: &Path) -> Option<String> {
    let read = |path: &Path| std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()));
    let parse = |text: &str| toml::from_str::<ReferenceFigures>(text).map_err(|e| e.to_string());
    match (read(committed), read(regenerated)) {
        (Ok(old), Ok(new)) if parse(&old).is_ok() && parse(&old) == parse(&new) => None,
        (old, new) => Some(format!(
            "{} differs from the figures graded now ({}; `make quality` rewrites it when the reference changed on purpose):\n{}\nnow:\n{}",
            committed.display(),
            regenerated.display(),
            old.unwrap_or_else(|e| e),
            new.unwrap_or_else(|e| e)
        )),
    }
}

#[test]
fn figures_one_step_off_the_committed_ones_are_refused() {
    let committed = gatelabs::grade::lab::default_labs_dir().join("tg_1").join(FIGURES_FILE);
    let text = std::fs::read_to_string(&committed).unwrap();
    let figures: ReferenceFigures = toml::from_str(&text).unwrap();
    let dir = support::scratch("figures_off");
    let lab = gatelabs::grade::lab::Lab::load(&gatelabs::grade::lab::default_labs_dir(), "tg_1").unwrap();
    let same = dir.join("same.toml");
    figures.write(&lab, &same).unwrap();
    assert_eq!(figures_differ(&committed, &same), None);
    let off = [
        ReferenceFigures { width_sites: figures.width_sites + 1, ..figures.clone() },
        ReferenceFigures { delay_ps: figures.delay_ps + 0.1, ..figures.clone() },
        ReferenceFigures { delay_edge: figures.delay_edge.replace("rise", "fall"), ..figures.clone() },
        ReferenceFigures { energy_fj: figures.energy_fj - 0.01, ..figures.clone() },
    ];
    for (k, changed) in off.iter().enumerate() {
        let file = dir.join(format!("off{k}.toml"));
        changed.write(&lab, &file).unwrap();
        assert!(figures_differ(&committed, &file).is_some(), "{changed:?}");
    }
    assert!(figures_differ(&dir.join("missing.toml"), &same).is_some(), "a missing committed file differs");
}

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
    if let Some(first) = grade.first_failure() {
        let said = format!("not run: {} failed", first.check);
        for s in grade.quality.scores.iter().filter(|s| s.score != 0.0 || s.reason != said) {
            problems.push(format!("quality `{}` should be 0, `{said}`: {:.2}, {}", s.name, s.score, s.reason));
        }
    }
    if let Some(text) = &case.quality {
        for s in grade.quality.scores.iter().filter(|s| !s.reason.contains(text.as_str())) {
            problems.push(format!("quality `{}` should say `{text}`, says: {}", s.name, s.reason));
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
    // Every case of every lab in one batch: grading lab by lab left cores idle while each
    // lab's slowest case finished.
    let mut jobs = Vec::new();
    let mut graders = Vec::new();
    for lab in support::case_labs() {
        let dir = support::scratch(&format!("cases_{lab}"));
        let reference = support::reference_gds(&lab, &dir);
        for case in support::cases(&lab) {
            let path = support::stage(&lab, &case, &reference, &dir.join("submissions"));
            jobs.push((graders.len(), case, path));
        }
        graders.push((lab.clone(), support::grader(&lab, &dir.join("out")), dir));
    }
    // Graded as one batch: each DRC deck runs once over every case's placements.
    let batch: Vec<_> = jobs.iter().map(|(g, _, path)| (&graders[*g].1, path.clone())).collect();
    let grades = grade_batch(&batch, &support::scratch("cases_batch_drc"), &|_| {}).expect("every tool runs");
    let mut failures = Vec::new();
    for ((g, case, _), grade) in jobs.iter().zip(&grades) {
        println!("{}", report::table(grade));
        let (lab, grader, dir) = &graders[*g];
        failures.extend(problems(case, grade).into_iter().map(|p| format!("{lab}/{}: {p}", case.name)));
        if case.name == "reference" {
            failures.extend(reference_problems(grader, grade, dir).into_iter().map(|p| format!("{lab}/reference: {p}")));
        }
    }
    for (lab, _, _) in &graders {
        if !jobs.iter().any(|(g, case, _)| &graders[*g].0 == lab && case.name == "reference") {
            failures.push(format!("{lab}: no case named `reference`, so its quality figures go unchecked"));
        }
    }
    assert!(failures.is_empty(), "cases graded unlike their manifest:\n{}", failures.join("\n"));
    // The quality figures of some references measured again with a deck of its own.
    for ((g, case, _), grade) in jobs.iter().zip(&grades) {
        let (lab, grader, dir) = &graders[*g];
        if case.name == "reference" && grade_quality::CROSS_CHECKED_LABS.contains(&lab.as_str()) {
            grade_quality::check_against_own_measurement(lab, grader, grade, dir);
        }
    }
}

/// The reference's quality: 1 in each sub-score, and its figures, written to
/// `<dir>/quality.toml`, equal to the lab's committed ones. Grading the same cell gives the
/// same figures to the last digit ngspice prints (every figure of every lab, two runs, one
/// of them beside other gradings), so they must be equal at the stored resolution.
fn reference_problems(grader: &Grader, grade: &Grade, dir: &Path) -> Vec<String> {
    let mut problems: Vec<String> = grade
        .quality
        .scores
        .iter()
        .filter(|s| s.score != 1.0)
        .map(|s| format!("quality `{}` of the reference should be 1: {:.4}, {}", s.name, s.score, s.reason))
        .collect();
    let regenerated = dir.join(FIGURES_FILE);
    match ReferenceFigures::from_grade(&grade.checks, &grade.quality.measured).and_then(|f| f.write(&grader.lab, &regenerated)) {
        Err(e) => problems.push(format!("no figures: {e:#}")),
        Ok(()) => problems.extend(figures_differ(&ReferenceFigures::path(&grader.lab), &regenerated)),
    }
    problems
}
