//! Characterization benchmark for docs/bench/charz.md (`cargo bench --bench measure --
//! charz_every_cell`; minutes of ngspice): every cell in cells/
//! at the CI corners (tt_027C_1v80, ss_125C_1v60) with 7x7 tables, once on one thread and once
//! on all cores, printing per-job times, ngspice's own simulation share and the speed-up.
//! Cells that build use their extracted (pex) netlist; cells that do not build yet use their
//! schematic `.cdl` as a stand-in (marked in the table), so the cost of their arcs is known.
use crate::views_support::root;
use gatelabs::charz::runner::JobOutcome;
use gatelabs::views::cell::{lef_size, prepare, CellView, PreparedCell};
use gatelabs::views::datasheet_corners;
use gatelabs::views::library::{characterize_cells, production_options};
use std::path::{Path, PathBuf};
use std::time::Instant;

/// Every cell: extracted if it builds, else its schematic; with "pex" or "cdl".
fn cells(build: &Path) -> Vec<(PreparedCell, &'static str)> {
    let mut dirs: Vec<PathBuf> = std::fs::read_dir(root().join("cells"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .collect();
    dirs.sort();
    let mut out = Vec::new();
    for dir in dirs {
        let view = match CellView::load(&dir, &build.join("views")) {
            Ok(v) => v,
            Err(e) => {
                println!("{}: no logic function ({e:#}); left out", dir.display());
                continue;
            }
        };
        match prepare(view.clone(), build) {
            Ok(c) => out.push((c, "pex")),
            Err(_) => {
                let cdl = view.sources.view("cdl");
                let (width_um, height_um) = std::fs::read_to_string(view.sources.view("lef"))
                    .ok()
                    .and_then(|t| lef_size(&t))
                    .unwrap_or((0.0, 2.72));
                let short = view.short.clone();
                let cdl_pins = std::fs::read_to_string(&cdl)
                    .ok()
                    .and_then(|t| gatelabs::signoff::extract::subckt_pins(&t, &view.name))
                    .unwrap_or_default();
                let mut cell = PreparedCell {
                    gds: PathBuf::new(),
                    lef: PathBuf::new(),
                    charz_netlist: cdl.clone(),
                    lvs_spice: cdl.clone(),
                    pex_spice: cdl.clone(),
                    rc_spice: cdl,
                    complement_netlist: None,
                    view,
                    width_um,
                    height_um,
                    supplies: gatelabs::charz::SupplyPins::for_pins(&cdl_pins),
                    seconds: 0.0,
                };
                cell.write_charz_netlists(&build.join("views").join(short))
                    .unwrap();
                out.push((cell, "cdl"))
            }
        }
    }
    out
}

fn table(outcomes: &[JobOutcome], kinds: &[(String, &str)]) {
    println!("| cell | netlist | corner | arcs | sims | job s | ngspice wall s | analysis s | sim share |");
    println!("|---|---|---|---|---|---|---|---|---|");
    for o in outcomes {
        let kind = kinds.iter().find(|k| k.0 == o.cell).map_or("?", |k| k.1);
        match &o.result {
            Ok(c) => println!(
                "| {} | {kind} | {} | {} | {} | {:.2} | {:.2} | {:.2} | {:.0} % |",
                o.cell,
                o.corner.name(),
                c.arcs.len(),
                c.timing.simulations,
                o.seconds,
                c.timing.wall_seconds,
                c.timing.analysis_seconds,
                100.0 * c.timing.simulation_share()
            ),
            Err(e) => println!(
                "| {} | {kind} | {} | FAILED: {} |",
                o.cell,
                o.corner.name(),
                format!("{e:#}").lines().next().unwrap_or("")
            ),
        }
    }
}

pub fn characterization_benchmark() {
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("views_bench");
    let _ = std::fs::remove_dir_all(&build);
    let cells = cells(&build);
    let prepared: Vec<PreparedCell> = cells.iter().map(|c| c.0.clone()).collect();
    let kinds: Vec<(String, &str)> = cells.iter().map(|c| (c.0.view.name.clone(), c.1)).collect();
    let corners = datasheet_corners();
    let options = production_options(&build, false);
    let threads = rayon::current_num_threads();
    let mut walls = Vec::new();
    for n in [1, threads] {
        let pool = rayon::ThreadPoolBuilder::new()
            .num_threads(n)
            .build()
            .unwrap();
        let start = Instant::now();
        let done = pool
            .install(|| characterize_cells(&prepared, &corners, &options))
            .unwrap();
        let wall = start.elapsed().as_secs_f64();
        println!(
            "\n### {n} thread(s): {wall:.1} s wall for {} jobs (+ {} pass-gate tests)\n",
            done.outcomes.len(),
            done.passgate.len()
        );
        table(&done.outcomes, &kinds);
        println!("\n{}", gatelabs::charz::runner::totals(&done.outcomes));
        walls.push(wall);
    }
    println!(
        "\nspeed-up on {threads} threads over 1: {:.2}x",
        walls[0] / walls[1]
    );
}
