//! Measurements that are not tests: each runs the real tools, prints the tables of a report
//! and asserts what it relies on. Run one by name:
//! `cargo bench --bench measure -- <name>` (or `make measure M=<name>`); no name lists them.
//! The integration tests' support files are included as they are, so `crate::` paths in them
//! resolve the same here; the parts only those tests use are not dead code, hence the allows.

mod charz_corners;
mod charz_every_cell;
mod grading;
mod models;

#[allow(dead_code)]
#[path = "../../tests/integration/charz_support.rs"]
mod charz_support;
#[allow(dead_code)]
#[path = "../../tests/integration/gds_edit.rs"]
mod gds_edit;
#[allow(dead_code)]
#[path = "../../tests/integration/grade_support.rs"]
mod grade_support;
#[path = "../../tests/integration/model_probe.rs"]
mod model_probe;
#[allow(dead_code)]
#[path = "../../tests/integration/views_support.rs"]
mod views_support;

use std::process::ExitCode;

/// Name, what it measures and where its numbers go, and the measurement.
const MEASUREMENTS: [(&str, &str, fn()); 5] = [
    (
        "charz_corners",
        "kit inv_1, nand2_1, mux2i_1 at all nine corners, 7x7 tables (scripts/charz/bench.sh; about a minute on 8 cores)",
        charz_corners::all_corners_7x7_benchmark,
    ),
    (
        "charz_every_cell",
        "every cell at tt and ss, 7x7 tables, on 1 thread then all (docs/bench/charz.md; many minutes)",
        charz_every_cell::characterization_benchmark,
    ),
    (
        "grading",
        "grading time per submission and per check, 50 tg_1 submissions (docs/bench/grader.md)",
        grading::grading_time_per_submission_and_per_check,
    ),
    (
        "model_devices",
        "device currents and the kit inv_1 in both model sets (docs/models.md)",
        models::measure_devices_and_the_kit_inverter_in_both_sets,
    ),
    (
        "model_cells",
        "every arc simulation of our cells in both model sets (docs/models.md; about 7 minutes)",
        models::measure_our_cells_in_both_sets,
    ),
];

fn usage() -> String {
    let mut text = String::from("usage: cargo bench --bench measure -- <name>\nmeasurements:\n");
    for (name, about, _) in MEASUREMENTS {
        text += &format!("  {name:<18} {about}\n");
    }
    text
}

fn main() -> ExitCode {
    // `cargo bench` adds `--bench` to the arguments it passes on.
    let names: Vec<String> = std::env::args().skip(1).filter(|a| a != "--bench").collect();
    match names.as_slice() {
        [] => {
            print!("{}", usage());
            ExitCode::SUCCESS
        }
        [name] => match MEASUREMENTS.iter().find(|m| m.0 == name) {
            Some((_, _, measure)) => {
                measure();
                ExitCode::SUCCESS
            }
            None => {
                eprint!("unknown measurement `{name}`\n{}", usage());
                ExitCode::from(2)
            }
        },
        _ => {
            eprint!("give one measurement, not {}\n{}", names.len(), usage());
            ExitCode::from(2)
        }
    }
}
