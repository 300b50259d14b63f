//! Characterizing many (cell, corner) jobs in parallel (rayon), with a progress bar
//! (indicatif), per-job times and the share of time ngspice spent simulating. A job that
//! fails is reported with its cell; a tool that could not be run aborts the whole run.
use super::corner::Corner;
use super::{characterize, liberty, planned_cost, CellCharacterization, CellSpec, CharOptions};
use crate::tool;
use anyhow::Result;
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// One finished job.
pub struct JobOutcome {
    pub cell: String,
    pub corner: Corner,
    /// Wall time of the whole job (deck writing, ngspice, parsing).
    pub seconds: f64,
    pub result: Result<CellCharacterization>,
}

impl JobOutcome {
    /// One line: cell, corner, times and ngspice's simulation share.
    pub fn summary(&self) -> String {
        match &self.result {
            Ok(c) => format!(
                "{} {}: {:.2} s job, ngspice {:.2} s wall ({:.2} s by its own clock), {:.2} s analysis ({:.0} % of ngspice wall), {} simulations",
                self.cell,
                self.corner.name(),
                self.seconds,
                c.timing.wall_seconds,
                c.timing.elapsed_seconds,
                c.timing.analysis_seconds,
                100.0 * c.timing.simulation_share(),
                c.timing.simulations
            ),
            Err(e) => format!("{} {}: FAILED after {:.2} s: {e:#}", self.cell, self.corner.name(), self.seconds),
        }
    }
}

/// Every cell at every corner, a level shifter at each of its low supplies there ([`CellSpec::corners`]).
pub fn all_jobs(cells: &[CellSpec], corners: &[Corner]) -> Vec<(CellSpec, Corner)> {
    cells
        .iter()
        .flat_map(|c| c.corners(corners).into_iter().map(move |k| (c.clone(), k)))
        .collect()
}

/// Run `jobs` in parallel, printing one summary line per finished job above a progress bar.
/// Fails, with no outcome, when a tool could not be run (an infrastructure error).
pub fn characterize_all(jobs: &[(CellSpec, Corner)], options: &CharOptions) -> Result<Vec<JobOutcome>> {
    let bar = ProgressBar::new(jobs.len() as u64);
    bar.set_style(
        ProgressStyle::with_template("{elapsed_precise} [{bar:30}] {pos}/{len} jobs {msg}")
            .expect("valid progress template")
            .progress_chars("=> "),
    );
    // Costliest first, each worker taking the next job when it is free: a full adder takes
    // minutes at one corner, and started last it would run alone while the other workers idle.
    let mut order: Vec<usize> = (0..jobs.len()).collect();
    let costs: Vec<usize> = jobs.iter().map(|(spec, corner)| planned_cost(spec, corner, options)).collect();
    order.sort_by_key(|&k| std::cmp::Reverse(costs[k]));
    let mut outcomes: Vec<(usize, JobOutcome)> = order
        .into_iter()
        .par_bridge()
        .map(|k| (k, &jobs[k]))
        .map(|(k, (spec, corner))| {
            let start = Instant::now();
            let result = characterize(spec, corner, options);
            let outcome = JobOutcome {
                cell: spec.name.clone(),
                corner: *corner,
                seconds: start.elapsed().as_secs_f64(),
                result,
            };
            // println on a hidden bar (no terminal) prints nothing; suspend always runs.
            bar.suspend(|| eprintln!("{}", outcome.summary()));
            bar.inc(1);
            (k, outcome)
        })
        .collect();
    outcomes.sort_by_key(|(k, _)| *k);
    let outcomes: Vec<JobOutcome> = outcomes.into_iter().map(|(_, outcome)| outcome).collect();
    bar.finish_with_message("done");
    if let Some(e) = outcomes.iter().find_map(|o| o.result.as_ref().err().and_then(tool::infrastructure)) {
        return Err(anyhow::Error::new(e.clone()).context("characterization aborted"));
    }
    Ok(outcomes)
}

/// Totals over `outcomes`: summed ngspice wall and analysis time and the simulation share.
pub fn totals(outcomes: &[JobOutcome]) -> String {
    let ok: Vec<&CellCharacterization> = outcomes
        .iter()
        .filter_map(|o| o.result.as_ref().ok())
        .collect();
    let wall: f64 = ok.iter().map(|c| c.timing.wall_seconds).sum();
    let analysis: f64 = ok.iter().map(|c| c.timing.analysis_seconds).sum();
    let sims: usize = ok.iter().map(|c| c.timing.simulations).sum();
    format!(
        "{} of {} jobs ok; ngspice {:.1} s wall summed, {:.1} s analysis ({:.0} %), {} simulations",
        ok.len(),
        outcomes.len(),
        wall,
        analysis,
        if wall > 0.0 {
            100.0 * analysis / wall
        } else {
            0.0
        },
        sims
    )
}

/// Write one library per corner from the successful outcomes into `dir`; fails if any job failed.
pub fn write_libraries(dir: &Path, outcomes: &[JobOutcome]) -> Result<Vec<PathBuf>> {
    let mut by_corner: Vec<(Corner, Vec<CellCharacterization>)> = Vec::new();
    for o in outcomes {
        let c = o
            .result
            .as_ref()
            .map_err(|e| anyhow::anyhow!("{} {}: {e:#}", o.cell, o.corner.name()))?;
        match by_corner.iter_mut().find(|(k, _)| *k == o.corner) {
            Some((_, cells)) => cells.push(c.clone()),
            None => by_corner.push((o.corner, vec![c.clone()])),
        }
    }
    by_corner
        .iter()
        .map(|(corner, cells)| liberty::write_library(dir, corner, cells))
        .collect()
}
