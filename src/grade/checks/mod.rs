//! The checks of a submission, each a small unit behind [`Check`], run in the order of
//! [`registry`]. A check reads what earlier checks left in the [`Context`] (the GDS from
//! `build`, the netlists from `extract`) and scores 0 with a reason when that is missing,
//! so every check is always reported.
mod build;
mod contention;
mod drc;
mod edges;
mod extract;
mod lvs;
mod sim;
mod template;

use super::expect::ExpectedVector;
use super::lab::Lab;
use super::submission::Submission;
use crate::signoff::abut::{self, AbutCell, JunctionFailure, Screen};
use crate::signoff::{self, Extraction, Placement};
use serde::Serialize;
use std::path::PathBuf;
use std::sync::OnceLock;
use std::time::{Duration, Instant};

/// One check of a submission.
pub trait Check: Send + Sync {
    /// Short name: the table row and the gradebook column.
    fn name(&self) -> &'static str;
    fn run(&self, ctx: &mut Context) -> Outcome;
}

/// Every check, in the order they run.
pub fn registry() -> Vec<Box<dyn Check>> {
    vec![
        Box::new(build::Build),
        Box::new(template::Template),
        Box::new(drc::Drc::Magic),
        Box::new(drc::Drc::Klayout),
        Box::new(extract::Extract),
        Box::new(lvs::Lvs),
        Box::new(sim::Sim),
        Box::new(contention::Contention),
    ]
}

/// The names of [`registry`], for gradebook headers.
pub fn names() -> Vec<&'static str> {
    registry().iter().map(|c| c.name()).collect()
}

/// The submission's layout once built: a GDS file and its top cell.
#[derive(Debug, Clone)]
pub struct BuiltLayout {
    pub gds: PathBuf,
    pub top: String,
}

/// The kit edge screen of the built layout ([`abut::screen`]): what `template` reports
/// on abutment, and the kit cells the abutment array places the cell beside.
pub struct EdgeScreen {
    pub screen: Screen,
    pub failures: Vec<JunctionFailure>,
}

/// The cell between kit taps and in the abutment array (with itself and beside the kit
/// cells of every kit edge profile), shared by both DRC checks.
pub struct Placements {
    pub tap: Placement,
    pub array: Placement,
    /// Multi-height cells only: between single-height kit rows above and below.
    pub kit_rows: Option<Placement>,
}

/// What the checks of one submission share.
pub struct Context<'a> {
    pub lab: &'a Lab,
    pub expected: &'a [ExpectedVector],
    /// The simulation's vector order, indices into `expected`.
    pub sequence: &'a [usize],
    pub submission: &'a Submission,
    /// This submission's scratch folder: `build/grade/<lab>/<submission>`.
    pub work_dir: PathBuf,
    /// Time limit of each external tool run.
    pub limit: Duration,
    /// Set by `build`.
    pub layout: Option<BuiltLayout>,
    /// Set by `extract`.
    pub extraction: Option<Extraction>,
    placements: OnceLock<Result<Placements, String>>,
    edge_screen: OnceLock<Result<EdgeScreen, String>>,
}

impl<'a> Context<'a> {
    pub fn new(
        lab: &'a Lab,
        expected: &'a [ExpectedVector],
        sequence: &'a [usize],
        submission: &'a Submission,
        work_dir: PathBuf,
        limit: Duration,
    ) -> Context<'a> {
        Context { lab, expected, sequence, submission, work_dir, limit, layout: None, extraction: None, placements: OnceLock::new(), edge_screen: OnceLock::new() }
    }

    /// The built layout, or the outcome to report when there is none.
    pub fn layout(&self) -> Result<BuiltLayout, Outcome> {
        self.layout.clone().ok_or_else(|| Outcome::blocked("build"))
    }

    /// The kit edge screen of the built layout, run on first use.
    pub fn edge_screen(&self) -> Result<&EdgeScreen, Outcome> {
        let layout = self.layout()?;
        let dir = self.work_dir.join("abut");
        self.edge_screen
            .get_or_init(|| {
                let cell = AbutCell { gds: layout.gds.clone(), top: layout.top.clone() };
                let screen = abut::screen(&[cell], &dir, self.limit).map_err(|e| format!("the abutment screen failed: {e}"))?;
                let failures = abut::screen_failures(&dir).map_err(|e| format!("the abutment screen failed: {e}"))?;
                Ok(EdgeScreen { screen, failures })
            })
            .as_ref()
            .map_err(|e| Outcome::fail(e.clone()))
    }

    /// The tap wrap and abutment array of the built layout, made on first use.
    pub fn placements(&self) -> Result<&Placements, Outcome> {
        let layout = self.layout()?;
        let picks = &self.edge_screen()?.screen.cover;
        let dir = self.work_dir.join("placed");
        self.placements
            .get_or_init(|| {
                let tap = signoff::tap_wrap(&layout.gds, &layout.top, &dir.join("tap.gds"), self.limit);
                let cell = AbutCell { gds: layout.gds.clone(), top: layout.top.clone() };
                let array = abut::kit_array(&cell, picks, &dir.join("array.gds"), self.limit);
                let place = || -> signoff::Result<Placements> {
                    let (tap, array) = (tap?, array?);
                    let kit_rows = if tap.kit_rows > 1 { Some(signoff::beside_kit_rows(&layout.gds, &layout.top, &dir.join("kitrows.gds"), self.limit)?) } else { None };
                    Ok(Placements { tap, array, kit_rows })
                };
                place().map_err(|e| format!("cannot place the cell among kit cells: {e}"))
            })
            .as_ref()
            .map_err(|e| Outcome::fail(e.clone()))
    }
}

/// What a check found.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Outcome {
    /// 0 to 1; only 1 passes.
    pub score: f64,
    /// One line.
    pub reason: String,
    /// Further lines: rule counts, differing nets, failing vectors.
    pub details: Vec<String>,
    /// Files a person should open (reports, pictures).
    pub files: Vec<PathBuf>,
}

impl Outcome {
    pub fn pass(reason: impl Into<String>) -> Outcome {
        Outcome::scored(1.0, reason)
    }
    pub fn fail(reason: impl Into<String>) -> Outcome {
        Outcome::scored(0.0, reason)
    }
    pub fn scored(score: f64, reason: impl Into<String>) -> Outcome {
        Outcome { score: score.clamp(0.0, 1.0), reason: reason.into(), details: Vec::new(), files: Vec::new() }
    }
    /// Not run because check `needed` produced nothing to work on.
    pub fn blocked(needed: &str) -> Outcome {
        Outcome::fail(format!("not run: needs the output of `{needed}`, which failed"))
    }
    pub fn with_details(mut self, details: impl IntoIterator<Item = String>) -> Outcome {
        self.details.extend(details);
        self
    }
    pub fn with_file(mut self, file: PathBuf) -> Outcome {
        self.files.push(file);
        self
    }
}

/// A finished check, as reported.
#[derive(Debug, Clone, Serialize)]
pub struct CheckResult {
    pub check: &'static str,
    pub passed: bool,
    #[serde(flatten)]
    pub outcome: Outcome,
    pub seconds: f64,
}

/// Runs every check of [`registry`] on `ctx`.
pub fn run_all(ctx: &mut Context) -> Vec<CheckResult> {
    registry()
        .iter()
        .map(|check| {
            let start = Instant::now();
            let outcome = check.run(ctx);
            CheckResult {
                check: check.name(),
                passed: outcome.score >= 1.0,
                outcome,
                seconds: start.elapsed().as_secs_f64(),
            }
        })
        .collect()
}
