//! Running ngspice: every batch run of the project goes through [`ngspice`], which writes
//! the kit's settings (one thread per run) beside the deck; [`run`] is one timed session.
//! A run ends when ngspice does: its length is set by the deck's fixed transient stop time,
//! and for circuits a student drew, by a count of time points ([`time_point_stop`]).
use super::measure::rusage_seconds;
use crate::tool::{self, ToolRun};
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// Where a session's time went (for reports only).
#[derive(Debug, Clone, Copy, Default, Serialize, Deserialize)]
pub struct SessionTiming {
    /// Wall-clock time of the ngspice process.
    pub wall_seconds: f64,
    /// ngspice's "Total analysis time": the simulations themselves.
    pub analysis_seconds: f64,
    /// ngspice's "Total elapsed time": analysis plus parsing and model loading.
    pub elapsed_seconds: f64,
    pub simulations: usize,
}

impl SessionTiming {
    /// The part of the wall time ngspice spent simulating, 0..1.
    pub fn simulation_share(&self) -> f64 {
        if self.wall_seconds > 0.0 {
            self.analysis_seconds / self.wall_seconds
        } else {
            0.0
        }
    }
}

/// How many time points a transient of a student's circuit may take, as a multiple of its
/// nominal count (stop time over step, the largest step ngspice then takes). Every lab's
/// reference cell takes under 1.04 times the nominal count in the grader's simulation and
/// in the flip sweep; a circuit that makes ngspice crawl (oscillating, or stepping ever
/// finer) is stopped at this count and fails its check, instead of running on.
pub const TIME_POINTS_PER_STEP: f64 = 20.0;

/// The `.control` line that stops the next transient of `stop_s` with step `step_s` after
/// [`time_point_limit`] time points. ngspice forgets it when a circuit is sourced, so it
/// goes after the `source` line of each circuit.
pub fn time_point_stop(stop_s: f64, step_s: f64) -> String {
    format!("stop after {}", time_point_limit(stop_s, step_s))
}

/// The time points a transient of `stop_s` with step `step_s` may take.
pub fn time_point_limit(stop_s: f64, step_s: f64) -> usize {
    (TIME_POINTS_PER_STEP * stop_s / step_s).round() as usize
}

/// The lines of ngspice's output. Its progress lines end in a carriage return alone, and a
/// transient stopped at [`time_point_stop`] leaves one in front of the next line printed.
pub fn output_lines(text: &str) -> impl Iterator<Item = &str> {
    text.split(['\n', '\r'])
}

/// Runs `ngspice -b <deck_file>` in `dir` (which holds the deck) with the project's
/// `.spiceinit` written beside it, to its end.
pub fn ngspice(deck_file: &str, dir: &Path) -> Result<ToolRun> {
    crate::models::write_spiceinit(dir).with_context(|| format!("writing {}", dir.join(".spiceinit").display()))?;
    Ok(tool::run("ngspice", &["-b", deck_file], dir)?)
}

/// Write `deck` into `dir` and run it; return stdout. The log goes to `dir/ngspice.log`.
pub fn run(deck: &str, dir: &Path, simulations: usize) -> Result<(String, SessionTiming)> {
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    std::fs::write(dir.join("deck.sp"), deck)?;
    let run = ngspice("deck.sp", dir)?;
    std::fs::write(dir.join("ngspice.log"), run.text())?;
    let timing = SessionTiming {
        wall_seconds: run.seconds,
        analysis_seconds: rusage_seconds(&run.stdout, "Total analysis time").unwrap_or(0.0),
        elapsed_seconds: rusage_seconds(&run.stdout, "Total elapsed time").unwrap_or(0.0),
        simulations,
    };
    Ok((run.stdout, timing))
}
