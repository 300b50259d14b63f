//! The M2 adder bench: our adders beside the kit's, both extracted with parasitics, measured
//! the way [`report::PAPER_TITLE`] measures (worst-case delay, average power, PDP),
//! power and PDP both from the cell supply alone and with the energy drawn through the input
//! pins added (see [`deck`]), over
//! VDD 1.0-1.8 V and -40/27/125 C at tt, plus ss and ff at 1.8 V 27 C: `gatelabs adders`.
//!
//! Module map: [`cells`] (what is on the bench, built and extracted), [`pattern`] (every
//! ordered pair of input vectors), [`deck`] (the ngspice deck), [`measure`] (delay, power and
//! failures from the waveform), [`report`] (CSV and Markdown).
//!
//! One ngspice session per cell and sweep point, the points in parallel. Before the sweep,
//! each cell's timestep is checked once at tt 1.8 V 27 C: halving it must change the worst
//! delay by less than [`STEP_TOLERANCE`]; otherwise it is halved again.
//!
//! A point that cannot be measured is a FAIL row with its reason; a tool that could not be
//! run (an infrastructure error) aborts the bench instead, writing nothing.
pub mod cells;
pub mod deck;
pub mod measure;
pub mod pattern;
pub mod report;

use crate::charz::corner::{Corner, Process};
use crate::charz::session;
use crate::tool;
use anyhow::{Context, Result};
use cells::{BenchCell, CellSource};
use indicatif::{ProgressBar, ProgressStyle};
use measure::{Expectation, Measured, Waveform};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// One input vector per slot; a pin toggling every slot is a 50 MHz square wave.
pub const SLOT_S: f64 = 10e-9;
/// The largest transient step tried first.
pub const FIRST_STEP_S: f64 = 20e-12;
/// Halving the step must change the worst delay by less than this fraction.
pub const STEP_TOLERANCE: f64 = 0.01;
/// At most this many halvings in the timestep check.
const MAX_HALVINGS: usize = 3;
/// Supply voltages of the typical sweep.
pub const SWEEP_VOLTS: [f64; 5] = [1.0, 1.2, 1.4, 1.6, 1.8];

/// One point of the sweep: a process corner, temperature and supply voltage.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SweepPoint {
    pub corner: Corner,
}

impl SweepPoint {
    pub fn new(process: Process, temperature_c: f64, supply_volts: f64) -> SweepPoint {
        SweepPoint { corner: Corner { process, temperature_c, supply_volts, low_volts: None } }
    }

    /// Kit-style name, e.g. `tt_n40C_1v00`.
    pub fn name(&self) -> String {
        self.corner.name()
    }

    /// The point where each cell's timestep is checked and the goals are read: tt 1.8 V 27 C.
    pub fn reference() -> SweepPoint {
        SweepPoint::new(Process::Tt, 27.0, 1.8)
    }
}

/// The whole sweep: tt at every voltage and temperature, then ss and ff at 1.8 V 27 C.
pub fn sweep_points() -> Vec<SweepPoint> {
    let mut points: Vec<SweepPoint> = crate::charz::corner::TEMPERATURES_C
        .iter()
        .flat_map(|&t| SWEEP_VOLTS.iter().map(move |&v| SweepPoint::new(Process::Tt, t, v)))
        .collect();
    points.push(SweepPoint::new(Process::Ss, 27.0, 1.8));
    points.push(SweepPoint::new(Process::Ff, 27.0, 1.8));
    points
}

/// Pass, or fail with the reason.
#[derive(Debug, Clone, PartialEq)]
pub enum Status {
    Ok,
    Fail(String),
}

/// One cell at one point.
#[derive(Debug, Clone)]
pub struct PointResult {
    pub cell: String,
    pub label: String,
    pub kit: bool,
    pub point: SweepPoint,
    pub worst_delay_s: Option<f64>,
    pub worst_arc: Option<String>,
    /// The cell supply's average power.
    pub average_power_w: Option<f64>,
    /// The average power the cell draws through its input pins from their drivers.
    pub input_power_w: Option<f64>,
    pub status: Status,
    /// Wall-clock time, for progress lines only.
    pub seconds: f64,
}

impl PointResult {
    /// Power-delay product from the cell supply alone, J.
    pub fn pdp_j(&self) -> Option<f64> {
        Some(self.worst_delay_s? * self.average_power_w?)
    }

    /// Average power of the cell supply and the input pins together, W.
    pub fn total_power_w(&self) -> Option<f64> {
        Some(self.average_power_w? + self.input_power_w?)
    }

    /// Power-delay product with the total power, J.
    pub fn total_pdp_j(&self) -> Option<f64> {
        Some(self.worst_delay_s? * self.total_power_w()?)
    }

    fn failed(source: &CellSource, point: SweepPoint, reason: String) -> PointResult {
        PointResult {
            cell: source.name(),
            label: source.label(),
            kit: source.is_kit(),
            point,
            worst_delay_s: None,
            worst_arc: None,
            average_power_w: None,
            input_power_w: None,
            status: Status::Fail(reason),
            seconds: 0.0,
        }
    }
}

/// The timestep check of one cell: each step tried with the worst delay it gave.
#[derive(Debug, Clone)]
pub struct StepCheck {
    pub cell: String,
    pub label: String,
    pub tried: Vec<(f64, Option<f64>)>,
    /// The step used for the sweep, when some halving changed the delay by less than the tolerance.
    pub chosen_s: Option<f64>,
    /// The relative change at the chosen step, or why there is none.
    pub outcome: std::result::Result<f64, String>,
}

/// The per-slot levels of every input and output of `cell` over the whole pattern.
pub fn expectation(cell: &BenchCell, vdd: f64) -> (Vec<(String, Vec<bool>)>, Expectation) {
    let codes = pattern::every_ordered_pair(cell.inputs.len());
    let n = cell.inputs.len();
    let bit = |code: usize, i: usize| code >> (n - 1 - i) & 1 == 1;
    let levels: Vec<(String, Vec<bool>)> = cell
        .inputs
        .iter()
        .enumerate()
        .map(|(i, pin)| (pin.clone(), codes.iter().map(|&c| bit(c, i)).collect()))
        .collect();
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    let mut names = Vec::new();
    for &code in &codes {
        let mut slot: BTreeMap<String, bool> = BTreeMap::new();
        for (i, pin) in cell.inputs.iter().enumerate() {
            slot.insert(pin.clone(), bit(code, i));
        }
        for (pin, of) in &cell.complements {
            let i = cell.inputs.iter().position(|p| p == of).unwrap_or(0);
            slot.insert(pin.clone(), !bit(code, i));
        }
        inputs.push(slot);
        outputs.push(
            cell.outputs
                .iter()
                .map(|(pin, table)| (pin.clone(), table[code]))
                .collect(),
        );
        names.push(format!("{}={:0n$b}", cell.inputs.join("/"), code));
    }
    let expect = Expectation {
        slot_s: SLOT_S,
        vdd,
        supply_current: deck::SUPPLY_CURRENT.into(),
        driver_current: deck::DRIVER_CURRENT.into(),
        reference_current: deck::REFERENCE_CURRENT.into(),
        vector_of: deck::pin_vector,
        inputs,
        outputs,
        names,
    };
    (levels, expect)
}

/// Simulate `cell` at `point` with largest step `step_s` in `dir` and measure it.
pub fn simulate(cell: &BenchCell, buffer: &str, point: SweepPoint, step_s: f64, dir: &Path) -> Result<Measured> {
    let (levels, expect) = expectation(cell, point.corner.supply_volts);
    let text = deck::render(cell, buffer, &point, &levels, SLOT_S, step_s)?;
    let wave_path = dir.join(deck::WAVE_FILE);
    let _ = std::fs::remove_file(&wave_path);
    session::run(&text, dir, 1)?;
    let wave_text = std::fs::read_to_string(&wave_path).with_context(|| {
        format!("ngspice wrote no waveform; see {}", dir.join("ngspice.log").display())
    })?;
    let wave = Waveform::parse(&wave_text, &wave_path)?;
    // The waveform is large and fully summarized by the measurement.
    std::fs::remove_file(&wave_path)?;
    measure::measure(&wave, &expect)
}

/// Run `cell` at `point`: a FAIL result when the point cannot be measured; an error only
/// when a tool could not be run.
pub fn run_point(cell: &BenchCell, buffer: &str, point: SweepPoint, step_s: f64, work: &Path) -> Result<PointResult> {
    let start = Instant::now();
    let dir = work.join(&cell.subckt.name).join(point.name());
    let mut result = PointResult::failed(&cell.source, point, String::new());
    match simulate(cell, buffer, point, step_s, &dir) {
        Ok(m) => {
            result.worst_delay_s = m.worst_delay_s;
            result.worst_arc = m.worst_arc;
            result.average_power_w = Some(m.average_power_w);
            result.input_power_w = Some(m.input_power_w);
            result.status = match m.failures.first() {
                None if m.worst_delay_s.is_some() => Status::Ok,
                None => Status::Fail("no transition switched an output".into()),
                Some(first) => Status::Fail(if m.failures.len() > 1 {
                    format!("{first} (and {} more)", m.failures.len() - 1)
                } else {
                    first.clone()
                }),
            };
        }
        Err(e) if tool::infrastructure(&e).is_some() => return Err(e),
        Err(e) => result.status = Status::Fail(format!("{e:#}")),
    }
    result.seconds = start.elapsed().as_secs_f64();
    Ok(result)
}

/// Halve the step from [`FIRST_STEP_S`] until the worst delay changes by less than the
/// tolerance; an error only when a tool could not be run.
pub fn check_step(cell: &BenchCell, buffer: &str, work: &Path) -> Result<StepCheck> {
    let point = SweepPoint::reference();
    let mut tried: Vec<(f64, Option<f64>)> = Vec::new();
    let mut outcome = Err(String::new());
    let mut chosen_s = None;
    let mut step = FIRST_STEP_S;
    for _ in 0..=MAX_HALVINGS {
        let dir = work.join(&cell.subckt.name).join(format!("step_{:.3}ps", step * 1e12));
        let delay = match simulate(cell, buffer, point, step, &dir) {
            Ok(m) if m.failures.is_empty() && m.worst_delay_s.is_some() => m.worst_delay_s,
            Ok(m) if m.failures.is_empty() => {
                outcome = Err("no transition switched an output".into());
                tried.push((step, None));
                break;
            }
            Ok(m) => {
                outcome = Err(format!("fails at step {:.3} ps: {}", step * 1e12, m.failures[0]));
                tried.push((step, m.worst_delay_s));
                break;
            }
            Err(e) if tool::infrastructure(&e).is_some() => return Err(e),
            Err(e) => {
                outcome = Err(format!("step {:.3} ps: {e:#}", step * 1e12));
                tried.push((step, None));
                break;
            }
        };
        if let (Some((coarse, Some(before))), Some(now)) = (tried.last(), delay) {
            let change = (before - now).abs() / now;
            if change < STEP_TOLERANCE {
                chosen_s = Some(*coarse);
                outcome = Ok(change);
                tried.push((step, delay));
                break;
            }
            outcome = Err(format!("still {:.2} % after {} halvings", 100.0 * change, tried.len()));
        }
        tried.push((step, delay));
        step /= 2.0;
    }
    Ok(StepCheck { cell: cell.source.name(), label: cell.source.label(), tried, chosen_s, outcome })
}

/// What one cell went through: its area when prepared, its timestep check, every point.
struct CellRun {
    size: Option<report::CellSize>,
    check: Option<StepCheck>,
    results: Vec<PointResult>,
}

/// `gatelabs adders`.
#[derive(Debug, Clone, clap::Args)]
pub struct AddersArgs {
    /// Cells: a folder or name under cells/ (ours) or a kit cell name (sky130_fd_sc_hd__fa_1)
    pub cells: Vec<String>,
    /// Only these points (kit-style names such as tt_027C_1v80); default: the whole sweep
    #[arg(long, value_delimiter = ',')]
    pub points: Vec<String>,
    /// Folder for sweep.csv and the report's tables
    #[arg(long, default_value = "docs/m2")]
    pub out: PathBuf,
    /// The Markdown report (none when empty)
    #[arg(long, default_value = "docs/m2.md")]
    pub report: PathBuf,
    /// Build folder: built cells, extractions, decks and logs
    #[arg(long, default_value = "build")]
    pub build: PathBuf,
    /// ngspice sessions at once
    #[arg(long, default_value_t = 3)]
    pub jobs: usize,
}

/// The command that `args` came from, as `gatelabs adders ...`.
fn command_line(args: &AddersArgs) -> String {
    let mut words = vec!["gatelabs adders".to_string()];
    words.extend(args.cells.iter().cloned());
    if !args.points.is_empty() {
        words.push(format!("--points {}", args.points.join(",")));
    }
    words.push(format!("--jobs {}", args.jobs));
    words.push(format!("--out {}", args.out.display()));
    words.push(format!("--report {}", args.report.display()));
    words.join(" ")
}

/// The checkout's commit (short hash), with a note when tracked files differ from it; what
/// stands instead when git cannot say.
fn checkout_commit() -> String {
    let git = |words: &[&str]| {
        std::process::Command::new("git")
            .args(words)
            .output()
            .ok()
            .filter(|o| o.status.success())
            .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
    };
    match (git(&["rev-parse", "--short", "HEAD"]), git(&["status", "--porcelain", "--untracked-files=no"])) {
        (Some(hash), Some(changes)) if changes.is_empty() => hash,
        (Some(hash), Some(_)) => format!("{hash} with uncommitted changes"),
        _ => "unknown (git could not name it)".into(),
    }
}

/// Prepare the cells, check each one's timestep, run every point, write the CSV and report;
/// nothing is written when a tool could not be run.
pub fn run_command(args: &AddersArgs) -> Result<()> {
    let start = Instant::now();
    let commit = checkout_commit();
    let started = std::time::SystemTime::now();
    let all = sweep_points();
    let points: Vec<SweepPoint> = if args.points.is_empty() {
        all
    } else {
        args.points
            .iter()
            .map(|n| {
                all.iter().find(|p| p.name() == *n).copied().with_context(|| {
                    format!("unknown point {n}; known: {}", all.iter().map(SweepPoint::name).collect::<Vec<_>>().join(", "))
                })
            })
            .collect::<Result<_>>()?
    };
    let mut sources: Vec<CellSource> = args.cells.iter().map(|w| CellSource::parse(w)).collect();
    // Kit cells first, each group in the order given.
    sources.sort_by_key(|s| !s.is_kit());
    let pool = rayon::ThreadPoolBuilder::new().num_threads(args.jobs.max(1)).build()?;
    let buffer = crate::signoff::kit::subckt(deck::BUFFER_CELL)?;
    let work = args.build.join("adders/runs");
    let bar = ProgressBar::new((sources.len() * points.len()) as u64);
    bar.set_style(
        ProgressStyle::with_template("{elapsed_precise} [{bar:30}] {pos}/{len} points {msg}")
            .expect("valid progress template")
            .progress_chars("=> "),
    );
    let say = |line: String| bar.suspend(|| eprintln!("{line}"));
    // Each cell goes through preparation, its timestep check and its points on its own, so
    // a slow cell's check does not hold the others' points back.
    let per_cell: Result<Vec<CellRun>> = pool.install(|| {
        sources
            .par_iter()
            .map(|source| {
                let fail_all = |why: String| -> Vec<PointResult> {
                    bar.inc(points.len() as u64);
                    points.iter().map(|p| PointResult::failed(source, *p, why.clone())).collect()
                };
                let cell = match cells::prepare(source, &args.build) {
                    Ok(c) => c,
                    Err(e) if tool::infrastructure(&e).is_some() => return Err(e),
                    Err(e) => {
                        say(format!("FAIL {}: {e:#}", source.label()));
                        let results = fail_all(format!("not prepared: {e:#}"));
                        return Ok(CellRun { size: None, check: None, results });
                    }
                };
                say(format!("prepared {} (build + extraction) in {:.1} s", source.label(), cell.seconds));
                let check = check_step(&cell, &buffer, &work)?;
                say(report::step_line(&check));
                let results = match check.chosen_s {
                    None => fail_all("no converged timestep (see the timestep check)".into()),
                    Some(step) => points
                        .par_iter()
                        .map(|p| {
                            let r = run_point(&cell, &buffer, *p, step, &work)?;
                            say(report::point_line(&r));
                            bar.inc(1);
                            Ok(r)
                        })
                        .collect::<Result<_>>()?,
                };
                let size = report::CellSize {
                    cell: source.name(),
                    area_um2: cell.area_um2,
                    devices: cell.subckt.fets.len(),
                };
                Ok(CellRun { size: Some(size), check: Some(check), results })
            })
            .collect()
    });
    bar.finish_and_clear();
    let per_cell = per_cell.context("the adder bench stopped; nothing was written")?;
    let sizes: Vec<report::CellSize> = per_cell.iter().filter_map(|r| r.size.clone()).collect();
    let checks: Vec<StepCheck> = per_cell.iter().filter_map(|r| r.check.clone()).collect();
    let results: Vec<PointResult> = per_cell.into_iter().flat_map(|r| r.results).collect();
    std::fs::create_dir_all(&args.out)?;
    let csv = args.out.join("sweep.csv");
    std::fs::write(&csv, report::csv(&results))?;
    eprintln!("wrote {}", csv.display());
    if !args.report.as_os_str().is_empty() {
        let run = format!(
            "`{}` (what `make adders` runs), commit {commit}, started {}, {:.0} s wall",
            command_line(args),
            report::utc_minute(started),
            start.elapsed().as_secs_f64()
        );
        let text = report::markdown(&run, &sources, &results, &checks, &sizes, &args.out, &args.report)?;
        std::fs::write(&args.report, text)?;
        eprintln!("wrote {}", args.report.display());
    }
    let failed = results.iter().filter(|r| r.status != Status::Ok).count();
    eprintln!(
        "{} points ({} FAIL) of {} cells in {:.1} s wall with {} jobs",
        results.len(),
        failed,
        sources.len(),
        start.elapsed().as_secs_f64(),
        args.jobs
    );
    Ok(())
}
