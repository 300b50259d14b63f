//! Several layouts checked by one run of the kit's KLayout deck: every layout's top cell
//! flattened and laid beside the others in one flat layout (`scripts/signoff/merge_layouts.py`),
//! the deck run once on it, and each marker handed back to the layout whose x window it lies
//! in, moved into that layout's own coordinates. The deck's run costs some 2.5 s for loading
//! its rules, as much as a small cell's shapes, so one run over 159 placements of the grader's
//! cases took 2 min where one run each took 9 s a case.
//! Magic is not merged: its start costs 0.4 s of a 1-2 s run, and it reads a large flat layout
//! slowly (20 placements merged: 84 s, against some 30 s one by one), so each layout gets a
//! run of its own, side by side with the merged KLayout run.
use super::drc::DrcReport;
use super::runner::{gds_with_cell, output_dir, run_python};
use super::{Result, SignoffError};
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// The space between two merged layouts, um: five times the longest distance a rule of the
/// kit deck measures (dnwell.2, 6.3 um), so no layout sees another; and more than twice
/// Magic's (LU.3, a diffusion within 15 um of a tap), should Magic ever check a merged layout.
pub const GAP_UM: f64 = 32.0;

/// The merged layout's top cell.
pub const MERGED_TOP: &str = "GATELABS_DRC_MERGED";

/// One layout to check: `top` of `gds`, its reports in `out_dir`.
pub struct DrcJob<'a> {
    pub gds: &'a Path,
    pub top: &'a str,
    pub out_dir: &'a Path,
}

/// Where one layout lies in the merged layout.
#[derive(Debug, Clone, Copy, Deserialize)]
pub struct Window {
    /// Its x range, um, half the gap wider on each side than its bounding box.
    pub left: f64,
    pub right: f64,
    /// Added to an x in the merged layout, gives the x in the layout's own coordinates.
    pub shift: f64,
}

/// Layouts laid side by side in one flat GDS (top cell [`MERGED_TOP`]).
pub struct MergedLayout {
    pub gds: PathBuf,
    /// In job order.
    pub windows: Vec<Window>,
}

impl MergedLayout {
    /// Flattens and lays the jobs' layouts side by side into `<dir>/merged.gds`.
    pub fn new(jobs: &[DrcJob], dir: &Path) -> Result<MergedLayout> {
        let dir = output_dir(dir)?;
        let mut list = String::new();
        for job in jobs {
            let gds = gds_with_cell(job.gds, job.top)?;
            if gds.to_str().is_none_or(|p| p.contains(char::is_whitespace)) || job.top.contains(char::is_whitespace) {
                return Err(SignoffError::tool("merge_layouts", format!("path {} or cell {} has white space or is not UTF-8", gds.display(), job.top)));
            }
            list.push_str(&format!("{} {}\n", gds.display(), job.top));
        }
        let jobs_file = dir.join("merged_jobs.txt");
        std::fs::write(&jobs_file, list).map_err(|e| SignoffError::io(&jobs_file, e))?;
        let gds = dir.join("merged.gds");
        let args = [jobs_file.to_str().unwrap_or_default(), &GAP_UM.to_string(), gds.to_str().unwrap_or_default(), MERGED_TOP];
        let windows: Vec<Window> = run_python("merge_layouts.py", &args, &dir)?;
        if windows.len() != jobs.len() {
            return Err(SignoffError::tool("merge_layouts", format!("{} windows for {} layouts", windows.len(), jobs.len())));
        }
        Ok(MergedLayout { gds, windows })
    }
}

/// Both decks on every job: the kit's KLayout deck once over the jobs merged in `dir`, and
/// beside it Magic on each job's layout alone; each job's reports go to its `out_dir`. Magic's
/// report or error per job, and the merged KLayout run's reports in job order or its error.
#[allow(clippy::type_complexity)]
pub fn both_decks(jobs: &[DrcJob], dir: &Path) -> Result<(Vec<Result<DrcReport>>, Result<Vec<DrcReport>>)> {
    use rayon::prelude::*;
    if jobs.is_empty() {
        return Ok((Vec::new(), Ok(Vec::new())));
    }
    let merged = MergedLayout::new(jobs, dir)?;
    Ok(rayon::join(
        || jobs.par_iter().map(|job| super::magic_drc::magic_drc(job.gds, job.top, job.out_dir)).collect(),
        || super::klayout_drc::klayout_drc_merged(&merged, jobs, &dir.join("klayout")),
    ))
}
