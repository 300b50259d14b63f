//! The checks of a submission, each a small unit behind [`Check`], run in the order of
//! [`registry`]. A check reads what earlier checks left in the [`Context`] (the GDS from
//! `build`, the netlists from `extract`) and, when that is missing, scores 0 saying it was
//! not run and which check failed ([`Outcome::blocked`]), so every check is always
//! reported. Checks also leave the figures the quality score reads ([`Measured`]). A tool that could not be run (it could not start, or
//! hung: [`ToolError`]) says nothing about the submission: it is no score but an error that
//! stops the grading.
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
use super::quality::Measured;
use super::submission::Submission;
use crate::signoff::abut::{self, AbutCell, JunctionFailure, Screen};
use crate::signoff::{self, DrcReport, Extraction, Placement, SignoffError};
use crate::tool::{self, ToolError};
use serde::Serialize;
use std::collections::HashMap;
use std::path::PathBuf;
use std::sync::OnceLock;
use std::time::Instant;

/// One check of a submission.
pub trait Check: Send + Sync {
    /// Short name: the table row and the gradebook column.
    fn name(&self) -> &'static str;
    /// The outcome, or the infrastructure error that stops the grading.
    fn run(&self, ctx: &mut Context) -> Result<Outcome, ToolError>;
}

/// An error met while checking: the submission's problem (kept, to be reported), or the
/// infrastructure error behind it (returned, to stop the grading).
pub trait Problem: Sized {
    fn into_problem(self) -> Result<Self, ToolError>;
}

impl Problem for SignoffError {
    fn into_problem(self) -> Result<Self, ToolError> {
        match self {
            SignoffError::Infrastructure(e) => Err(e),
            problem => Ok(problem),
        }
    }
}

impl Problem for anyhow::Error {
    fn into_problem(self) -> Result<Self, ToolError> {
        match tool::infrastructure(&self) {
            Some(e) => Err(e.clone()),
            None => Ok(self),
        }
    }
}

/// Shared work that gave nothing: why, for each check that needs it.
#[derive(Debug, Clone)]
enum Missing {
    /// The submission's problem, reported as a failed check.
    Problem(String),
    Infrastructure(ToolError),
}

impl Missing {
    /// A runner's error as the reason `context: error`.
    fn from_error<E: Problem + std::fmt::Display>(context: &str, e: E) -> Missing {
        match e.into_problem() {
            Ok(problem) => Missing::Problem(format!("{context}: {problem}")),
            Err(e) => Missing::Infrastructure(e),
        }
    }

    /// What a check that needs the work reports, or the error that stops the grading.
    fn outcome(&self) -> Result<Outcome, ToolError> {
        match self {
            Missing::Problem(reason) => Ok(Outcome::fail(reason.clone())),
            Missing::Infrastructure(e) => Err(e.clone()),
        }
    }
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
    /// Set by `build`.
    pub layout: Option<BuiltLayout>,
    /// Set by `extract`.
    pub extraction: Option<Extraction>,
    /// Width set by `template`, delays and energy by `sim`.
    pub measured: Measured,
    placements: OnceLock<Result<Placements, Missing>>,
    edge_screen: OnceLock<Result<EdgeScreen, Missing>>,
    /// A DRC check's reports made beforehand, one per context of [`Placements::contexts`]
    /// (a batch runs each deck once over many submissions), by check name.
    drc_done: HashMap<&'static str, Vec<signoff::Result<DrcReport>>>,
}

impl<'a> Context<'a> {
    pub fn new(
        lab: &'a Lab,
        expected: &'a [ExpectedVector],
        sequence: &'a [usize],
        submission: &'a Submission,
        work_dir: PathBuf,
    ) -> Context<'a> {
        Context { lab, expected, sequence, submission, work_dir, layout: None, extraction: None, measured: Measured::default(), placements: OnceLock::new(), edge_screen: OnceLock::new(), drc_done: HashMap::new() }
    }

    /// Hands DRC check `check` its reports, one per context of [`Placements::contexts`], so
    /// that it does not run its deck itself.
    pub fn set_drc_reports(&mut self, check: &'static str, reports: Vec<signoff::Result<DrcReport>>) {
        self.drc_done.insert(check, reports);
    }

    /// The built layout, or the outcome to report when there is none.
    pub fn layout(&self) -> Result<BuiltLayout, Outcome> {
        self.layout.clone().ok_or_else(|| Outcome::blocked("build"))
    }

    /// The extracted netlists, or the outcome to report when there are none: not run
    /// because `build` failed, or because `extract` did.
    pub fn extraction(&self) -> Result<&Extraction, Outcome> {
        match (&self.extraction, &self.layout) {
            (Some(extraction), _) => Ok(extraction),
            (None, None) => Err(Outcome::blocked("build")),
            (None, Some(_)) => Err(Outcome::blocked("extract")),
        }
    }

    /// The extracted netlists to simulate, or the outcome to report when there are none or
    /// when two pins are one net in them (each pin's source would drive the other's).
    pub fn simulable(&self) -> Result<&Extraction, Outcome> {
        let extraction = self.extraction()?;
        if extraction.shorts.is_empty() {
            Ok(extraction)
        } else {
            Err(Outcome::fail("not run: `extract` found pins shorted together, and a simulation would drive both"))
        }
    }

    /// The kit edge screen of the built layout, run on first use; the outer error stops
    /// the grading, the inner one is the outcome to report.
    pub fn edge_screen(&self) -> Result<Result<&EdgeScreen, Outcome>, ToolError> {
        let layout = match self.layout() {
            Ok(layout) => layout,
            Err(blocked) => return Ok(Err(blocked)),
        };
        let dir = self.work_dir.join("abut");
        let screened = self.edge_screen.get_or_init(|| {
            let failed = |e| Missing::from_error("the abutment screen failed", e);
            let cell = AbutCell { gds: layout.gds.clone(), top: layout.top.clone() };
            let screen = abut::screen(&[cell], &dir).map_err(failed)?;
            let failures = abut::screen_failures(&dir).map_err(failed)?;
            Ok(EdgeScreen { screen, failures })
        });
        match screened {
            Ok(screened) => Ok(Ok(screened)),
            Err(missing) => missing.outcome().map(Err),
        }
    }

    /// The tap wrap and abutment array of the built layout, made on first use; the outer
    /// error stops the grading, the inner one is the outcome to report.
    pub fn placements(&self) -> Result<Result<&Placements, Outcome>, ToolError> {
        let layout = match self.layout() {
            Ok(layout) => layout,
            Err(blocked) => return Ok(Err(blocked)),
        };
        let picks = match self.edge_screen()? {
            Ok(screened) => &screened.screen.cover,
            Err(outcome) => return Ok(Err(outcome)),
        };
        let dir = self.work_dir.join("placed");
        let placed = self.placements.get_or_init(|| {
            let place = || -> signoff::Result<Placements> {
                let tap = signoff::tap_wrap(&layout.gds, &layout.top, &dir.join("tap.gds"))?;
                let cell = AbutCell { gds: layout.gds.clone(), top: layout.top.clone() };
                let array = abut::kit_array(&cell, picks, &dir.join("array.gds"))?;
                let kit_rows = if tap.kit_rows > 1 { Some(signoff::beside_kit_rows(&layout.gds, &layout.top, &dir.join("kitrows.gds"))?) } else { None };
                Ok(Placements { tap, array, kit_rows })
            };
            place().map_err(|e| Missing::from_error("cannot place the cell among kit cells", e))
        });
        match placed {
            Ok(placed) => Ok(Ok(placed)),
            Err(missing) => missing.outcome().map(Err),
        }
    }
}

impl Placements {
    /// The contexts both DRC checks run in, in order, with their names.
    pub fn contexts(&self) -> Vec<(&'static str, &Placement)> {
        let mut contexts = vec![("tap wrap", &self.tap), ("abutment array", &self.array)];
        contexts.extend(self.kit_rows.as_ref().map(|p| ("kit rows", p)));
        contexts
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
    /// Not run because check `failed` failed and left nothing to work on.
    pub fn blocked(failed: &str) -> Outcome {
        Outcome::fail(format!("not run: {failed} failed"))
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

/// The checks of [`registry`] before the DRC checks, stopping at an infrastructure error: a
/// grade runs them, then [`run_from_drc`] (a batch runs each DRC deck once over all its
/// submissions in between).
pub fn run_before_drc(ctx: &mut Context) -> Result<Vec<CheckResult>, ToolError> {
    let checks = registry();
    run_checks(&checks[..first_drc(&checks)], ctx)
}

/// The checks of [`registry`] from the first DRC check on.
pub fn run_from_drc(ctx: &mut Context) -> Result<Vec<CheckResult>, ToolError> {
    let checks = registry();
    run_checks(&checks[first_drc(&checks)..], ctx)
}

fn first_drc(checks: &[Box<dyn Check>]) -> usize {
    checks.iter().position(|c| c.name() == drc::Drc::Magic.name()).expect("the registry has the DRC checks")
}

/// The DRC checks' names, Magic's first: the order of [`signoff::both_decks`]' results.
pub fn drc_check_names() -> [&'static str; 2] {
    [drc::Drc::Magic.name(), drc::Drc::Klayout.name()]
}

/// Where both DRC checks keep their reports for `context` of a submission.
pub fn drc_dir(work_dir: &std::path::Path, context: &str) -> PathBuf {
    work_dir.join("drc").join(context.replace(' ', "_"))
}

fn run_checks(checks: &[Box<dyn Check>], ctx: &mut Context) -> Result<Vec<CheckResult>, ToolError> {
    checks
        .iter()
        .map(|check| {
            let start = Instant::now();
            let outcome = check.run(ctx)?;
            Ok(CheckResult {
                check: check.name(),
                passed: outcome.score >= 1.0,
                outcome,
                seconds: start.elapsed().as_secs_f64(),
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::grade::lab::{self, Lab};
    use std::sync::atomic::{AtomicBool, Ordering};
    use std::time::Duration;

    struct Passes;
    impl Check for Passes {
        fn name(&self) -> &'static str {
            "passes"
        }
        fn run(&self, _: &mut Context) -> Result<Outcome, ToolError> {
            Ok(Outcome::pass("fine"))
        }
    }

    /// Runs a tool that hangs past a short guard, through a sign-off runner's error, the
    /// way the real checks meet tools.
    struct Hangs;
    impl Check for Hangs {
        fn name(&self) -> &'static str {
            "hangs"
        }
        fn run(&self, ctx: &mut Context) -> Result<Outcome, ToolError> {
            let guard = Duration::from_millis(200);
            match tool::run_guarded("sleep", &["600"], &ctx.work_dir, guard).map_err(SignoffError::from) {
                Ok(_) => Ok(Outcome::pass("the tool ended")),
                Err(e) => Ok(Outcome::fail(format!("the tool failed: {}", e.into_problem()?))),
            }
        }
    }

    static LATER_RAN: AtomicBool = AtomicBool::new(false);
    struct Later;
    impl Check for Later {
        fn name(&self) -> &'static str {
            "later"
        }
        fn run(&self, _: &mut Context) -> Result<Outcome, ToolError> {
            LATER_RAN.store(true, Ordering::SeqCst);
            Ok(Outcome::pass("ran"))
        }
    }

    #[test]
    fn a_hung_tool_stops_the_checks_with_an_error_naming_it_and_no_score() {
        let lab = Lab::load(&lab::default_labs_dir(), "tg_1").unwrap();
        let work_dir = tool::tests::scratch("checks_hang");
        let submission = Submission::resolve(&work_dir.join("none.gds"), &lab.name, &lab.cell);
        let mut ctx = Context::new(&lab, &[], &[], &submission, work_dir);
        let checks: Vec<Box<dyn Check>> = vec![Box::new(Passes), Box::new(Hangs), Box::new(Later)];
        let err = run_checks(&checks, &mut ctx).unwrap_err();
        assert!(matches!(err, ToolError::Hung { .. }) && err.program() == "sleep", "{err:?}");
        assert!(err.to_string().contains("not a verdict"), "{err}");
        assert!(!LATER_RAN.load(Ordering::SeqCst), "no check runs after an infrastructure error");
    }

    #[test]
    fn every_check_after_a_failed_one_scores_0_and_names_it() {
        let lab = Lab::load(&lab::default_labs_dir(), "tg_1").unwrap();
        let work_dir = tool::tests::scratch("checks_blocked");
        let submission = Submission::resolve(&work_dir.join("none.gds"), &lab.name, &lab.cell);
        let mut ctx = Context::new(&lab, &[], &[], &submission, work_dir.clone());
        let mut results = run_before_drc(&mut ctx).unwrap();
        results.extend(run_from_drc(&mut ctx).unwrap());
        assert_eq!(results.len(), names().len(), "the two parts run every check once");
        assert!(!results[0].passed, "{:?}", results[0]);
        for r in &results[1..] {
            assert_eq!((r.outcome.score, r.outcome.reason.as_str()), (0.0, "not run: build failed"), "{}", r.check);
        }
        // Built but not extracted: the checks reading the netlists name `extract`.
        ctx.layout = Some(BuiltLayout { gds: work_dir.join("x.gds"), top: lab.cell.clone() });
        assert_eq!(ctx.extraction().unwrap_err().reason, "not run: extract failed");
    }

    #[test]
    fn only_a_tool_that_could_not_be_run_is_split_off_as_infrastructure() {
        let hung = ToolError::Hung { program: "magic".into(), dir: "/w".into(), command: "magic x".into(), guard: Duration::from_secs(60) };
        assert_eq!(SignoffError::from(hung.clone()).into_problem().unwrap_err(), hung);
        assert!(SignoffError::tool("netgen", "no result").into_problem().is_ok());
        let wrapped = anyhow::Error::new(SignoffError::from(hung.clone())).context("extracting");
        assert_eq!(wrapped.into_problem().unwrap_err(), hung);
        assert!(anyhow::anyhow!("no .subckt").into_problem().is_ok());
    }
}
