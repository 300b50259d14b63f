//! Running one ngspice batch session under a time limit and timing it.
use super::measure::rusage_seconds;
use crate::tool;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;
use std::time::Duration;

/// Where a session's time went.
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

/// Write `deck` (and the kit's ngspice init) into `dir`, run `ngspice -b`, return stdout.
pub fn run(
    deck: &str,
    dir: &Path,
    limit: Duration,
    simulations: usize,
) -> Result<(String, SessionTiming)> {
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    crate::models::write_spiceinit(dir)?;
    std::fs::write(dir.join("deck.sp"), deck)?;
    let run = tool::run("ngspice", &["-b", "deck.sp"], dir, limit)?;
    std::fs::write(dir.join("ngspice.log"), run.text())?;
    if run.timed_out {
        bail!("ngspice timed out after {:?} in {}", limit, dir.display());
    }
    let timing = SessionTiming {
        wall_seconds: run.seconds,
        analysis_seconds: rusage_seconds(&run.stdout, "Total analysis time").unwrap_or(0.0),
        elapsed_seconds: rusage_seconds(&run.stdout, "Total elapsed time").unwrap_or(0.0),
        simulations,
    };
    Ok((run.stdout, timing))
}
