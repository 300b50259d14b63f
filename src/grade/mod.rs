//! The lab grader: `gatelabs grade --lab <lab> <submission | DIR/>`.
//!
//! A [`lab::Lab`] says what the cell must be; a [`submission::Submission`] is what a
//! student handed in; the [`checks`] (build, template, DRC with Magic and KLayout,
//! extraction, LVS, simulation) each give a score from 0 to 1 with a reason; beside them,
//! the [`quality`] score rates the layout's width, delay and energy against the lab's
//! reference without changing pass/fail; [`report`] shows them as a table, JSON or a CSV
//! gradebook. Expected outputs come from the lab's
//! Verilog model ([`expect`]), simulated levels from ngspice ([`sim`]). A folder of
//! submissions is graded in parallel. Scratch files go to `<out>/<lab>/<submission>/`.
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
        let start = Instant::now();
        let submission = Submission::resolve(path, &self.lab.name, &self.lab.cell);
        let work_dir = self.out_dir.join(&self.lab.name).join(&submission.name);
        let _ = std::fs::remove_dir_all(&work_dir);
        let _ = std::fs::create_dir_all(&work_dir);
        let runs_before = tool::runs_started_under(&work_dir);
        let mut ctx = Context::new(&self.lab, &self.expected, &self.sequence, &submission, work_dir.clone());
        let checks = checks::run_all(&mut ctx)?;
        let quality = quality::assess(&checks, &ctx.measured, self.reference.as_ref(), &ReferenceFigures::path(&self.lab));
        let grade = Grade {
            lab: self.lab.name.clone(),
            submission: submission.name.clone(),
            path: path.to_path_buf(),
            checks,
            quality,
            tool_runs: tool::runs_started_under(&work_dir) - runs_before,
            seconds: start.elapsed().as_secs_f64(),
        };
        let _ = std::fs::write(work_dir.join("report.txt"), report::table(&grade));
        if let Ok(json) = report::json(&grade) {
            let _ = std::fs::write(work_dir.join("report.json"), json);
        }
        Ok(grade)
    }

    /// Grades `paths` in parallel, showing a progress bar and one line per finished
    /// submission; the result keeps the order of `paths`. An infrastructure error stops
    /// the grading and gives no grade at all.
    pub fn grade_all(&self, paths: &[PathBuf]) -> Result<Vec<Grade>, ToolError> {
        let bar = ProgressBar::new(paths.len() as u64);
        bar.set_style(
            ProgressStyle::with_template("{elapsed_precise} [{bar:30}] {pos}/{len} submissions {msg}")
                .expect("valid progress template")
                .progress_chars("=> "),
        );
        let grades = paths
            .par_iter()
            .map(|path| {
                let grade = self.grade(path)?;
                bar.suspend(|| eprintln!("{}", report::summary_line(&grade)));
                bar.inc(1);
                Ok(grade)
            })
            .collect();
        bar.finish_and_clear();
        grades
    }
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
