//! Grading time, for docs/bench/grader.md (`cargo bench --bench measure -- grading`).
//! Grades one reference submission alone, then a folder of 50 submissions made by cycling
//! through the tg_1 cases, and prints where the time goes per check.
use crate::grade_support as support;

use gatelabs::grade::{checks, Grade};
use std::time::Instant;

const SUBMISSIONS: usize = 50;

fn per_check(grades: &[Grade]) -> String {
    let mut lines = vec![format!("| check | total s | mean s | max s |"), "|---|---:|---:|---:|".to_string()];
    let mut all = 0.0;
    for name in checks::names() {
        let times: Vec<f64> = grades.iter().filter_map(|g| g.check(name)).map(|c| c.seconds).collect();
        let total: f64 = times.iter().sum();
        all += total;
        let max = times.iter().cloned().fold(0.0, f64::max);
        lines.push(format!("| {name} | {total:.1} | {:.2} | {max:.2} |", total / times.len() as f64));
    }
    lines.push(format!("| all checks | {all:.1} | {:.2} | |", all / grades.len() as f64));
    lines.join("\n")
}

pub fn grading_time_per_submission_and_per_check() {
    let lab = "tg_1";
    let dir = support::scratch("bench");
    let reference = support::reference_gds(lab, &dir);
    let cases = support::cases(lab);
    let staged: Vec<_> = cases.iter().map(|c| support::stage(lab, c, &reference, &dir.join("cases"))).collect();
    let class = dir.join("class");
    let mut paths = Vec::new();
    for k in 0..SUBMISSIONS {
        let copy = class.join(format!("s{k:02}_{}", cases[k % cases.len()].name));
        std::fs::create_dir_all(&copy).unwrap();
        support::copy_files(&staged[k % staged.len()], &copy);
        paths.push(copy);
    }

    let start = Instant::now();
    let grader = support::grader(lab, &dir.join("out"));
    let setup = start.elapsed().as_secs_f64();
    let alone = grader.grade(&support::root().join("cells").join(lab)).unwrap();
    assert!(alone.passed());
    println!("lab setup (load lab.toml, run the Verilog model): {setup:.2} s");
    println!("reference alone: {:.2} s\n{}", alone.seconds, per_check(std::slice::from_ref(&alone)));
    let cell = format!("gatelabs__{lab}");
    let start = Instant::now();
    let abut_cell = gatelabs::signoff::AbutCell { gds: reference.clone(), top: cell.clone() };
    let screen = gatelabs::signoff::abut::screen(std::slice::from_ref(&abut_cell), &dir.join("abut")).unwrap();
    println!("of template, the kit edge screen: {:.2} s", start.elapsed().as_secs_f64());
    let tap = gatelabs::signoff::tap_wrap(&reference, &cell, &dir.join("placed/tap.gds")).unwrap();
    let array = gatelabs::signoff::abut::kit_array(&abut_cell, &screen.cover, &dir.join("placed/array.gds")).unwrap();
    println!("of drc_magic, placing the cell (tap wrap + array beside {} kit cells): {:.2} s", screen.cover.len(), tap.seconds + array.seconds);

    let start = Instant::now();
    let grades = grader.grade_all(&paths).unwrap();
    let wall = start.elapsed().as_secs_f64();
    let mut each: Vec<f64> = grades.iter().map(|g| g.seconds).collect();
    each.sort_by(f64::total_cmp);
    println!(
        "\n{SUBMISSIONS} submissions on {} threads: {wall:.1} s wall, {:.2} s per submission; each took median {:.2} s, max {:.2} s",
        rayon::current_num_threads(),
        wall / SUBMISSIONS as f64,
        each[each.len() / 2],
        each[each.len() - 1]
    );
    println!("{}", per_check(&grades));
}
