//! The measurements behind docs/models.md, with the continuous and the micro-binned model
//! set: device currents and the kit inverter (`model_devices`), and every characterization
//! simulation of our cells (`model_cells`).
use crate::model_probe::{largest_relative_difference, probe, probe_with, tmp};
use crate::views_support::library_cells;
use gatelabs::charz::corner::{Corner, Process};
use gatelabs::charz::deck;
use gatelabs::charz::procedures::{ArcTiming, Procedure};
use gatelabs::charz::table::TableSize;
use gatelabs::charz::{measure, session, Job};
use gatelabs::models::{kit_library_line, model_lines, spice_models, ModelSet};
use gatelabs::views::library::prepare_cells;
use std::time::Instant;

fn median(mut v: Vec<f64>) -> f64 {
    v.sort_by(|a, b| a.partial_cmp(b).unwrap());
    v[v.len() / 2]
}

fn corners() -> [Corner; 3] {
    [Corner::typical(), Corner::new(Process::Ss, -40.0), Corner::new(Process::Ff, 125.0)]
}

/// The device and kit-inverter table of docs/models.md.
pub fn measure_devices_and_the_kit_inverter_in_both_sets() {
    println!("| Corner | Quantity | continuous | continuous, nrd=nrs=0 | micro-binned | micro-binned / continuous |");
    println!("|---|---|---|---|---|---|");
    for corner in &corners() {
        let tag = corner.name();
        let (c, _) = probe(&model_lines(ModelSet::Continuous, corner), corner, &format!("models_m/{tag}/c"));
        let (c0, _) = probe_with(&model_lines(ModelSet::Continuous, corner), corner, "nrd=0 nrs=0", &format!("models_m/{tag}/c0"));
        let (m, _) = probe(&model_lines(ModelSet::MicroBinned, corner), corner, &format!("models_m/{tag}/m"));
        let (kit, kit_s) = probe(&kit_library_line(ModelSet::MicroBinned, corner.process), corner, &format!("models_m/{tag}/kit"));
        let same = largest_relative_difference(&m, &kit);
        assert!(same < 1e-6, "{tag}: micro-binned lines differ from libs.tech/ngspice by {same}");
        println!("<!-- {tag}: micro-binned lines equal the libs.tech/ngspice wrapper ({kit_s:.1} s load) within {same:.1e} -->");
        for (k, v) in &c {
            let no_rds = if k.starts_with("i_") { format!("{:.4e}", c0[k]) } else { "-".into() };
            println!("| {tag} | {k} | {v:.4e} | {no_rds} | {:.4e} | {:.3} |", m[k], m[k] / v);
        }
    }
}

/// The cell table of docs/models.md: every arc simulation of our cells' characterization.
pub fn measure_our_cells_in_both_sets() {
    let corners = corners();
    // Every arc simulation of our cells' characterization (7x7 grid, every state).
    let build = tmp("models_m/build");
    let cells = prepare_cells(&library_cells(), &build, false).unwrap();
    println!("\n| Cell | Corner | delay ratio median (min-max) | transition ratio median (min-max) | simulations |");
    println!("|---|---|---|---|---|");
    for cell in &cells {
        let spec = cell.spec();
        // A level shifter at each VDDL of each corner.
        for corner in &spec.corners(&corners) {
            let job = Job::new(&spec, *corner, TableSize::Production7x7).unwrap();
            let sims = ArcTiming.plan(&job);
            if sims.is_empty() {
                continue;
            }
            let sub = &job.subckt;
            let deck_c = deck::render(&spec, sub, corner, &sims).unwrap();
            let deck_m = deck_c.replacen(&spice_models(corner), &model_lines(ModelSet::MicroBinned, corner), 1);
            assert_ne!(deck_c, deck_m);
            let run = |text: &str, which: &str| {
                let dir = build.join(format!("{}_{}_{which}", spec.name, corner.name()));
                let start = Instant::now();
                let (out, _) = session::run(text, &dir, sims.len()).unwrap();
                (measure::collect(&out, &sims, &spec.name), start.elapsed().as_secs_f64())
            };
            let ((c, _), (m, _)) = (run(&deck_c, "c"), run(&deck_m, "m"));
            let ratios = |q: &str| -> Vec<f64> {
                c.iter()
                    .zip(&m)
                    .filter_map(|(a, b)| Some(b.values.get(q)? / a.values.get(q)?))
                    .filter(|r| r.is_finite() && *r > 0.0)
                    .collect()
            };
            let show = |v: Vec<f64>| {
                let (lo, hi) = v.iter().fold((f64::MAX, f64::MIN), |(l, h), x| (l.min(*x), h.max(*x)));
                format!("{:.3} ({lo:.3}-{hi:.3})", median(v))
            };
            println!(
                "| {} | {} | {} | {} | {} |",
                spec.name,
                corner.name(),
                show(ratios("delay")),
                show(ratios("transition")),
                sims.len()
            );
        }
    }
}
