//! The lab grader: `gatelabs grade --lab <lab> <submission | DIR/>`.
//!
//! A [`lab::Lab`] says what the cell must be; a [`submission::Submission`] is what a
//! student handed in; the [`checks`] (build, template, DRC with Magic and KLayout,
//! extraction, LVS, simulation) each give a score from 0 to 1 with a reason; beside them,
//! the [`quality`] score rates the layout's width, delay and energy against the lab's
//! reference without changing pass/fail; [`report`] shows them as a table, JSON or a CSV
//! gradebook. Expected outputs come from the lab's
//! Verilog model ([`expect`]), simulated levels from ngspice ([`sim`]). A folder of
//! submissions is graded as one batch ([`grade_batch`]: side by side, with the kit's DRC deck
//! run once over all of them). Scratch files go to `<out>/<lab>/<submission>/`.
//!
//! A tool that cannot be run to its end ([`ToolError`]) is an infrastructure error: grading
//! stops with it and gives no grade, since it says nothing about any submission.
pub mod cdl;
pub mod checks;
pub mod expect;
pub mod flat_gds;
pub mod lab;
pub mod quality;
pub mod report;
pub mod sim;
pub mod skeleton;
pub mod submission;

use anyhow::{bail, Context as _, Result};
use checks::{CheckResult, Context};
use expect::ExpectedVector;
use indicatif::{ProgressBar, ProgressStyle};
use lab::Lab;
use quality::{Quality, ReferenceFigures};
use rayon::prelude::*;
use serde::Serialize;
use crate::signoff::{both_decks, DrcJob, SignoffError};
use crate::tool::{self, ToolError};
use std::path::{Path, PathBuf};
use std::time::Instant;
use submission::Submission;

/// Command-line arguments of `gatelabs grade`.
#[derive(Debug, clap::Args)]
pub struct GradeArgs {
    /// Lab name: a folder under the labs folder (e.g. tg_1)
    #[arg(long)]
    pub lab: String,
    /// A submission (.sym with .route, .mag, .gds, or a folder holding one), or a folder of submissions
    pub submission: PathBuf,
    /// Print JSON instead of the table
    #[arg(long)]
    pub json: bool,
    /// Gradebook path when grading a folder [default: <DIR>/../gradebook.csv]
    #[arg(long)]
    pub csv: Option<PathBuf>,
    /// Scratch and report folder
    #[arg(long, default_value = "build/grade")]
    pub out: PathBuf,
    /// Folder of lab definitions [default: the project's labs/]
    #[arg(long)]
    pub labs: Option<PathBuf>,
    /// Write the submission's quality figures to this file (the lab's reference figures,
    /// `make quality`); refused unless every check passes
    #[arg(long)]
    pub write_figures: Option<PathBuf>,
}

/// All checks of one submission.
#[derive(Debug, Clone, Serialize)]
pub struct Grade {
    pub lab: String,
    pub submission: String,
    pub path: PathBuf,
    pub checks: Vec<CheckResult>,
    /// Beside the checks: counts in neither [`Grade::total`] nor [`Grade::passed`].
    pub quality: Quality,
    /// External tool processes the checks started.
    pub tool_runs: usize,
    /// Wall-clock time, for reports only.
    pub seconds: f64,
}

impl Grade {
    /// Sum of the check scores.
    pub fn total(&self) -> f64 {
        self.checks.iter().map(|c| c.outcome.score).sum()
    }
    pub fn passed(&self) -> bool {
        self.checks.iter().all(|c| c.passed)
    }
    pub fn check(&self, name: &str) -> Option<&CheckResult> {
        self.checks.iter().find(|c| c.check == name)
    }
    /// The first check that failed, if any.
    pub fn first_failure(&self) -> Option<&CheckResult> {
        self.checks.iter().find(|c| !c.passed)
    }
}

/// A lab ready to grade: its definition and the model's expected outputs.
pub struct Grader {
    pub lab: Lab,
    pub expected: Vec<ExpectedVector>,
    /// The order the simulation applies the vectors in ([`sim::sequence`]).
    pub sequence: Vec<usize>,
    /// The lab's reference figures for the quality score; None until `make quality` wrote them.
    pub reference: Option<ReferenceFigures>,
    /// Scratch files go to `<out_dir>/<lab>/<submission>/`.
    pub out_dir: PathBuf,
}

impl Grader {
    /// Loads lab `name` from `labs_dir` with its reference figures, runs its Verilog model
    /// once and plans the simulation's vector sequence.
    pub fn new(labs_dir: &Path, name: &str, out_dir: &Path) -> Result<Grader> {
        let lab = Lab::load(labs_dir, name)?;
        let expected = expect::expected_outputs(&lab, &out_dir.join(name).join(".model"))?;
        let sequence = sim::sequence(&lab, &expected).with_context(|| format!("lab {name}"))?;
        let reference = ReferenceFigures::load(&lab)?;
        Ok(Grader { lab, expected, sequence, reference, out_dir: out_dir.to_path_buf() })
    }

    /// Every check of the submission at `path`; also writes `report.txt` and
    /// `report.json` into its scratch folder. An infrastructure error gives no grade.
    pub fn grade(&self, path: &Path) -> Result<Grade, ToolError> {
        let submission = Submission::resolve(path, &self.lab.name, &self.lab.cell);
        self.start(path, &submission)?.finish()
    }

    /// A submission's grading up to its DRC checks: its scratch folder made anew, the checks
    /// before DRC run and its placements among kit cells made.
    fn start<'a>(&'a self, path: &Path, submission: &'a Submission) -> Result<Started<'a>, ToolError> {
        let start = Instant::now();
        let work_dir = self.out_dir.join(&self.lab.name).join(&submission.name);
        let _ = std::fs::remove_dir_all(&work_dir);
        let _ = std::fs::create_dir_all(&work_dir);
        let runs_before = tool::runs_started_under(&work_dir);
        let mut ctx = Context::new(&self.lab, &self.expected, &self.sequence, submission, work_dir);
        let checks = checks::run_before_drc(&mut ctx)?;
        // Made here, where submissions run side by side, rather than on first use by a DRC
        // check; what they could not be made for, the DRC checks report.
        let _ = ctx.placements()?;
        Ok(Started { grader: self, path: path.to_path_buf(), ctx, checks, start, runs_before })
    }

    /// Grades `paths` together ([`grade_batch`]: each DRC deck runs once for all of them),
    /// showing a progress bar and one line per finished submission; the result keeps the
    /// order of `paths`. An infrastructure error stops the grading and gives no grade at all.
    pub fn grade_all(&self, paths: &[PathBuf]) -> Result<Vec<Grade>, ToolError> {
        let bar = ProgressBar::new(paths.len() as u64);
        bar.set_style(
            ProgressStyle::with_template("{elapsed_precise} [{bar:30}] {pos}/{len} submissions {msg}")
                .expect("valid progress template")
                .progress_chars("=> "),
        );
        let jobs: Vec<(&Grader, PathBuf)> = paths.iter().map(|path| (self, path.clone())).collect();
        let grades = grade_batch(&jobs, &self.out_dir.join(&self.lab.name).join(BATCH_DIR), &|grade| {
            bar.suspend(|| eprintln!("{}", report::summary_line(grade)));
            bar.inc(1);
        });
        bar.finish_and_clear();
        grades
    }
}

/// One submission between the stages of its grading.
struct Started<'a> {
    grader: &'a Grader,
    path: PathBuf,
    ctx: Context<'a>,
    /// The checks run so far.
    checks: Vec<CheckResult>,
    start: Instant,
    runs_before: usize,
}

impl Started<'_> {
    /// The rest of the checks (the DRC ones with any reports handed to them), the quality
    /// score, and `report.txt` and `report.json` written into the scratch folder.
    fn finish(mut self) -> Result<Grade, ToolError> {
        self.checks.extend(checks::run_from_drc(&mut self.ctx)?);
        let ctx = &self.ctx;
        let lab = &self.grader.lab;
        let quality = quality::assess(&self.checks, &ctx.measured, self.grader.reference.as_ref(), &ReferenceFigures::path(lab));
        let grade = Grade {
            lab: lab.name.clone(),
            submission: ctx.submission.name.clone(),
            path: self.path,
            checks: self.checks,
            quality,
            tool_runs: tool::runs_started_under(&ctx.work_dir) - self.runs_before,
            seconds: self.start.elapsed().as_secs_f64(),
        };
        let _ = std::fs::write(ctx.work_dir.join("report.txt"), report::table(&grade));
        if let Ok(json) = report::json(&grade) {
            let _ = std::fs::write(ctx.work_dir.join("report.json"), json);
        }
        Ok(grade)
    }
}

/// Grades each `(grader, submission)` pair (of one lab or of many) as [`Grader::grade`] does,
/// in three stages: the checks before DRC of every submission side by side; then the kit's
/// KLayout deck once over the placements of every submission, merged side by side in
/// `batch_dir`, with Magic on each placement beside it ([`crate::signoff::both_decks`]: the
/// KLayout deck's run costs about as much for loading its rules as for a small cell); then
/// the rest side by side. A merged run that fails for any reason but a tool that cannot be run
/// (an unreadable merged report among them) leaves each submission's DRC checks to run their
/// decks alone, so one layout cannot fail another's.
/// The grades keep the order of `jobs`; an infrastructure error gives none.
/// `done` is called with each grade as it is finished.
pub fn grade_batch(jobs: &[(&Grader, PathBuf)], batch_dir: &Path, done: &(dyn Fn(&Grade) + Sync)) -> Result<Vec<Grade>, ToolError> {
    let submissions: Vec<Submission> = jobs.iter().map(|(g, path)| Submission::resolve(path, &g.lab.name, &g.lab.cell)).collect();
    let mut started = jobs
        .par_iter()
        .zip(&submissions)
        .map(|((grader, path), submission)| grader.start(path, submission))
        .collect::<Result<Vec<_>, ToolError>>()?;
    drc_together(&mut started, batch_dir)?;
    started
        .into_par_iter()
        .map(|s| {
            let grade = s.finish()?;
            done(&grade);
            Ok(grade)
        })
        .collect()
}

/// The folder, beside the submissions' scratch folders of a lab, where a batch's merged DRC
/// runs go (a name no submission folder has: submissions are named after files).
pub const BATCH_DIR: &str = ".batch_drc";

/// Both DRC decks once over every placement of every started submission; each submission's
/// DRC checks get their reports.
fn drc_together(started: &mut [Started], dir: &Path) -> Result<(), ToolError> {
    // (submission, placement GDS, top cell, report folder), in the order of each one's contexts.
    let mut layouts = Vec::new();
    for (k, s) in started.iter().enumerate() {
        if let Ok(placements) = s.ctx.placements()? {
            for (context, placed) in placements.contexts() {
                layouts.push((k, placed.gds.clone(), placed.top.clone(), checks::drc_dir(&s.ctx.work_dir, context)));
            }
        }
    }
    let jobs: Vec<DrcJob> = layouts.iter().map(|(_, gds, top, out_dir)| DrcJob { gds, top, out_dir }).collect();
    // A merge or a merged KLayout run that failed for any reason but a tool that could not be
    // run leaves each submission to run the deck alone: an unreadable merged report too (no
    // submission's verdict is read from it), while a submission's own unreadable report stops
    // the grading. Magic's runs are each submission's own already, errors included.
    let fallback = |e: SignoffError| match e.infrastructure() {
        None | Some(ToolError::UnreadableReport { .. }) => Ok(None),
        Some(stop) => Err(stop.clone()),
    };
    let (magic, klayout) = match both_decks(&jobs, dir) {
        Ok((magic, klayout)) => (Some(magic), klayout.map(Some).or_else(fallback)?),
        Err(e) => (None, fallback(e)?),
    };
    let [magic_check, klayout_check] = checks::drc_check_names();
    let decks = [(magic_check, magic), (klayout_check, klayout.map(|reports| reports.into_iter().map(Ok).collect()))];
    for (check, reports) in decks.into_iter().filter_map(|(check, reports)| Some((check, reports?))) {
        let mut per_submission: Vec<Vec<_>> = started.iter().map(|_| Vec::new()).collect();
        for ((k, ..), report) in layouts.iter().zip(reports) {
            per_submission[*k].push(report);
        }
        for (s, reports) in started.iter_mut().zip(per_submission) {
            if !reports.is_empty() {
                s.ctx.set_drc_reports(check, reports);
            }
        }
    }
    Ok(())
}

/// `gatelabs grade`: grades one submission or a folder of them; fails unless every check
/// of every submission passes, and with no grade at all on an infrastructure error.
pub fn run(args: &GradeArgs) -> Result<()> {
    let labs_dir = args.labs.clone().unwrap_or_else(lab::default_labs_dir);
    let grader = Grader::new(&labs_dir, &args.lab, &args.out)?;
    let path = &args.submission;
    if !path.exists() {
        bail!("{} does not exist", path.display());
    }
    let batch = submission::is_batch(path, &grader.lab.name, &grader.lab.cell);
    if batch && args.write_figures.is_some() {
        bail!("--write-figures takes one submission (the lab's reference), not the folder {}", path.display());
    }
    let grades = if batch {
        let entries = submission::batch_entries(path);
        if entries.is_empty() {
            bail!("{} holds no submissions (subfolders, .sym, .mag or .gds files)", path.display());
        }
        let grades = grader.grade_all(&entries).context(NO_GRADE)?;
        let csv = args.csv.clone().unwrap_or_else(|| gradebook_beside(path));
        report::write_gradebook(&csv, &grades)?;
        if args.json {
            println!("{}", report::json(&grades)?);
        } else {
            for grade in &grades {
                println!("{}", report::table(grade));
            }
        }
        eprintln!("gradebook: {}", csv.display());
        grades
    } else {
        let grade = grader.grade(path).context(NO_GRADE)?;
        if args.json {
            println!("{}", report::json(&grade)?);
        } else {
            print!("{}", report::table(&grade));
        }
        if let Some(file) = &args.write_figures {
            let figures = ReferenceFigures::from_grade(&grade.checks, &grade.quality.measured)
                .with_context(|| format!("no figures written to {}", file.display()))?;
            figures.write(&grader.lab, file)?;
            eprintln!("figures: {}", file.display());
        }
        vec![grade]
    };
    let failing = grades.iter().filter(|g| !g.passed()).count();
    if failing > 0 {
        bail!("{failing} of {} submissions fail at least one check", grades.len());
    }
    Ok(())
}

/// What `gatelabs grade` says when an infrastructure error stopped it.
const NO_GRADE: &str = "grading stopped with no grade";

/// `<DIR>/../gradebook.csv`.
fn gradebook_beside(dir: &Path) -> PathBuf {
    let dir = std::path::absolute(dir).unwrap_or_else(|_| dir.to_path_buf());
    dir.parent().unwrap_or(&dir).join("gradebook.csv")
}
