//! The layout-quality score, beside pass/fail: three sub-scores from 0 to 1, each with a
//! reason, from figures the checks already measure ([`Measured`]) against the lab's
//! reference cell's ([`ReferenceFigures`], committed as `labs/<lab>/quality.toml` and
//! written by `make quality` from grading the reference).
//!
//! - width: the cell's width in sites (`template`): 1 at or below the reference's, then
//!   [`WIDTH_LOSS_PER_SITE`] less per extra site, never below 0.
//! - delay: the worst output edge of the grader's simulation at tt 27 C (`sim`, input 50 %
//!   to output 50 %): 1 at or below the reference's, else reference / measured.
//! - energy: the energy drawn from every source (supplies and input drivers, since a pass
//!   gate draws its switching energy through its inputs) over the simulation's sequence at
//!   tt 27 C (`sim`): the same rule.
//!
//! Delay and energy are compared at the resolution the reference figures are stored in
//! ([`DELAY_RESOLUTION_PS`], [`ENERGY_RESOLUTION_FJ`]): grading the same cell again gives the
//! same figures to the last digit ngspice prints, so the reference scores 1 against itself.
//! Quality is scored only for a cell that passes every check (a narrower cell that breaks a
//! rule, or a fast one that is not the lab's circuit, earns nothing); otherwise each
//! sub-score is 0 and names the first failing check. Quality never changes pass/fail or the
//! check total.
use super::checks::CheckResult;
use super::lab::Lab;
use super::sim::OutputEdge;
use anyhow::{bail, Context as _, Result};
use serde::{Deserialize, Serialize};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// What the width sub-score loses per site wider than the reference.
pub const WIDTH_LOSS_PER_SITE: f64 = 0.25;
/// Delays are stored and compared in steps of this.
pub const DELAY_RESOLUTION_PS: f64 = 0.1;
/// Energies are stored and compared in steps of this.
pub const ENERGY_RESOLUTION_FJ: f64 = 0.01;
/// The file in a lab's folder holding its reference figures.
pub const FIGURES_FILE: &str = "quality.toml";

/// The figures the checks measured on a submission.
#[derive(Debug, Clone, Default, PartialEq, Serialize)]
pub struct Measured {
    /// Cell width in whole sites, from `template`.
    pub width_sites: Option<u32>,
    /// Every output edge of the simulation at tt 27 C, from `sim`.
    pub edges: Vec<OutputEdge>,
    /// Energy from every source over the simulation's sequence at tt 27 C, fJ, from `sim`.
    pub energy_fj: Option<f64>,
}

impl Measured {
    /// The slowest output edge, or why there is none: an edge that never crossed, or no
    /// edge at all.
    pub fn worst_edge(&self) -> Result<&OutputEdge, String> {
        if let Some(stuck) = self.edges.iter().find(|e| e.delay_ps.is_none()) {
            return Err(format!("{} did not cross 50 % within its step", stuck.describe()));
        }
        self.edges
            .iter()
            .max_by(|a, b| a.delay_ps.unwrap_or(0.0).total_cmp(&b.delay_ps.unwrap_or(0.0)))
            .ok_or_else(|| "the simulation has no output edge".to_string())
    }
}

/// The reference cell's figures: `labs/<lab>/quality.toml`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ReferenceFigures {
    pub width_sites: u32,
    pub delay_ps: f64,
    /// Which edge is the worst, for people and for the regeneration test.
    pub delay_edge: String,
    pub energy_fj: f64,
}

impl ReferenceFigures {
    /// `<lab dir>/quality.toml`.
    pub fn path(lab: &Lab) -> PathBuf {
        lab.dir.join(FIGURES_FILE)
    }

    /// The lab's figures; None when the lab has no `quality.toml` yet.
    pub fn load(lab: &Lab) -> Result<Option<ReferenceFigures>> {
        let path = Self::path(lab);
        if !path.is_file() {
            return Ok(None);
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        Ok(Some(toml::from_str(&text).with_context(|| format!("{}", path.display()))?))
    }

    /// The figures of a submission that passed every check, rounded to the stored
    /// resolutions; refused when a check failed or a figure is missing.
    pub fn from_grade(checks: &[CheckResult], measured: &Measured) -> Result<ReferenceFigures> {
        if let Some(failed) = checks.iter().find(|c| !c.passed) {
            bail!("the reference fails `{}`: {}", failed.check, failed.outcome.reason);
        }
        let worst = measured.worst_edge().map_err(anyhow::Error::msg)?;
        let (Some(width_sites), Some(delay_ps), Some(energy_fj)) = (measured.width_sites, worst.delay_ps, measured.energy_fj) else {
            bail!("the reference's width or energy was not measured");
        };
        Ok(ReferenceFigures {
            width_sites,
            delay_ps: rounded(delay_ps, DELAY_RESOLUTION_PS),
            delay_edge: worst.describe(),
            energy_fj: rounded(energy_fj, ENERGY_RESOLUTION_FJ),
        })
    }

    /// The `quality.toml` text, with a comment saying where it comes from.
    pub fn to_toml(&self, lab: &Lab) -> String {
        let mut t = String::new();
        let _ = writeln!(t, "# Quality figures of the reference of lab {}, from grading it (`make quality` writes this", lab.name);
        let _ = writeln!(t, "# file; tests/integration/grade_cases.rs regenerates it into build/ and compares). The");
        let _ = writeln!(t, "# grader scores a submission's width, worst delay and energy at tt 27 C against them.");
        let _ = writeln!(t, "width_sites = {}", self.width_sites);
        let _ = writeln!(t, "delay_ps = {:.1}", self.delay_ps);
        let _ = writeln!(t, "delay_edge = \"{}\"", self.delay_edge);
        let _ = writeln!(t, "energy_fj = {:.2}", self.energy_fj);
        t
    }

    /// Writes [`Self::to_toml`] to `path`.
    pub fn write(&self, lab: &Lab, path: &Path) -> Result<()> {
        crate::write::write_atomic(path, self.to_toml(lab).as_bytes()).with_context(|| format!("writing {}", path.display()))
    }
}

/// One sub-score.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct SubScore {
    pub name: &'static str,
    /// 0 to 1.
    pub score: f64,
    pub reason: String,
}

/// The three sub-scores of a submission and the figures behind them.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Quality {
    pub scores: Vec<SubScore>,
    pub measured: Measured,
}

/// The names of the sub-scores, in order: the report rows and the gradebook columns.
pub const NAMES: [&str; 3] = ["width", "delay", "energy"];

/// The quality of a submission whose checks gave `checks` and measured `measured`,
/// against the lab's reference figures (`None`: the lab has none, at `figures_path`).
pub fn assess(checks: &[CheckResult], measured: &Measured, reference: Option<&ReferenceFigures>, figures_path: &Path) -> Quality {
    let not_scored = |reason: String| NAMES.iter().map(|&name| SubScore { name, score: 0.0, reason: reason.clone() }).collect();
    let scores = if let Some(failed) = checks.iter().find(|c| !c.passed) {
        not_scored(format!("not run: {} failed", failed.check))
    } else if let Some(reference) = reference {
        vec![width(measured, reference), delay(measured, reference), energy(measured, reference)]
    } else {
        not_scored(format!("not scored: the lab has no reference figures ({} is missing; `make quality` writes it)", figures_path.display()))
    };
    Quality { scores, measured: measured.clone() }
}

fn width(measured: &Measured, reference: &ReferenceFigures) -> SubScore {
    let (score, reason) = match measured.width_sites {
        None => (0.0, "not measured: the cell's width is no whole number of sites".to_string()),
        Some(sites) => (
            width_score(sites, reference.width_sites),
            format!(
                "{sites} sites, the reference {}; {WIDTH_LOSS_PER_SITE} less per site wider",
                reference.width_sites
            ),
        ),
    };
    SubScore { name: "width", score, reason }
}

fn delay(measured: &Measured, reference: &ReferenceFigures) -> SubScore {
    let (score, reason) = match measured.worst_edge() {
        Err(why) => (0.0, format!("not measured: {why}")),
        Ok(worst) => {
            let ps = worst.delay_ps.unwrap_or(f64::INFINITY);
            let edge = worst.describe();
            let theirs = if edge == reference.delay_edge { "on the same edge".to_string() } else { format!("({})", reference.delay_edge) };
            (
                ratio_score(ps, reference.delay_ps, DELAY_RESOLUTION_PS),
                format!("worst {ps:.1} ps, {edge}; the reference {:.1} ps {theirs}", reference.delay_ps),
            )
        }
    };
    SubScore { name: "delay", score, reason }
}

fn energy(measured: &Measured, reference: &ReferenceFigures) -> SubScore {
    let (score, reason) = match measured.energy_fj {
        None => (0.0, "not measured: ngspice gave no energy at tt 27 C".to_string()),
        Some(fj) => (
            ratio_score(fj, reference.energy_fj, ENERGY_RESOLUTION_FJ),
            format!("{fj:.2} fJ from all sources over the sequence at tt 27 C; the reference {:.2} fJ", reference.energy_fj),
        ),
    };
    SubScore { name: "energy", score, reason }
}

/// 1 at or below `reference` sites, [`WIDTH_LOSS_PER_SITE`] less per site more, floor 0.
pub fn width_score(sites: u32, reference: u32) -> f64 {
    let extra = sites.saturating_sub(reference) as f64;
    (1.0 - WIDTH_LOSS_PER_SITE * extra).max(0.0)
}

/// 1 when `measured` is at or below `reference` (both in steps of `resolution`), else
/// reference / measured.
pub fn ratio_score(measured: f64, reference: f64, resolution: f64) -> f64 {
    let steps = |x: f64| (x / resolution).round();
    let (m, r) = (steps(measured), steps(reference));
    if m <= r {
        1.0
    } else {
        (r / m).clamp(0.0, 1.0)
    }
}

/// `x` to the nearest step of `resolution`.
fn rounded(x: f64, resolution: f64) -> f64 {
    (x / resolution).round() * resolution
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::grade::checks::Outcome;

    #[test]
    fn width_is_full_at_or_below_the_reference_and_a_quarter_less_per_extra_site() {
        assert_eq!(width_score(4, 4), 1.0);
        assert_eq!(width_score(3, 4), 1.0);
        assert_eq!(width_score(5, 4), 0.75, "one site past the reference loses");
        assert_eq!(width_score(6, 4), 0.5);
        assert_eq!(width_score(8, 4), 0.0);
        assert_eq!(width_score(12, 4), 0.0, "never below 0");
    }

    #[test]
    fn delay_and_energy_are_full_at_or_below_the_reference_and_the_ratio_above() {
        assert_eq!(ratio_score(48.3, 48.3, DELAY_RESOLUTION_PS), 1.0);
        assert_eq!(ratio_score(48.34, 48.3, DELAY_RESOLUTION_PS), 1.0, "the same at the stored resolution");
        assert_eq!(ratio_score(40.0, 48.3, DELAY_RESOLUTION_PS), 1.0);
        let one_step_worse = ratio_score(48.4, 48.3, DELAY_RESOLUTION_PS);
        assert!(one_step_worse < 1.0 && one_step_worse > 0.99, "{one_step_worse}");
        assert!((ratio_score(96.6, 48.3, DELAY_RESOLUTION_PS) - 0.5).abs() < 1e-12, "twice as slow scores half");
        assert!((ratio_score(20.0, 16.0, ENERGY_RESOLUTION_FJ) - 0.8).abs() < 1e-12);
    }

    fn edge(step: usize, rising: bool, delay_ps: Option<f64>) -> OutputEdge {
        OutputEdge { step, vector: 1, after: 0, output: "Y".into(), rising, inputs: "A=0 -> A=1".into(), delay_ps }
    }

    fn measured() -> Measured {
        Measured { width_sites: Some(5), edges: vec![edge(1, false, Some(40.7)), edge(2, true, Some(48.3))], energy_fj: Some(20.0) }
    }

    fn reference() -> ReferenceFigures {
        ReferenceFigures { width_sites: 4, delay_ps: 48.3, delay_edge: "Y rise at step 2 (A=0 -> A=1)".into(), energy_fj: 16.0 }
    }

    fn checks(failing: &[&'static str]) -> Vec<CheckResult> {
        ["build", "template", "extract", "lvs", "sim"]
            .into_iter()
            .map(|check| {
                let passed = !failing.contains(&check);
                let outcome = if passed { Outcome::pass("fine") } else { Outcome::fail("broken") };
                CheckResult { check, passed, outcome, seconds: 0.0 }
            })
            .collect()
    }

    #[test]
    fn the_worst_edge_is_the_slowest_and_an_edge_that_never_crossed_is_named() {
        assert_eq!(measured().worst_edge().unwrap().step, 2);
        let stuck = Measured { edges: vec![edge(1, false, Some(40.7)), edge(2, true, None)], ..measured() };
        assert_eq!(stuck.worst_edge().unwrap_err(), "Y rise at step 2 (A=0 -> A=1) did not cross 50 % within its step");
        assert!(Measured::default().worst_edge().is_err());
    }

    #[test]
    fn a_passing_cell_is_scored_against_the_reference() {
        let quality = assess(&checks(&[]), &measured(), Some(&reference()), Path::new("q.toml"));
        let scores: Vec<f64> = quality.scores.iter().map(|s| s.score).collect();
        assert_eq!(scores, [0.75, 1.0, 0.8]);
        assert_eq!(quality.scores[0].reason, "5 sites, the reference 4; 0.25 less per site wider");
        assert_eq!(quality.scores[1].reason, "worst 48.3 ps, Y rise at step 2 (A=0 -> A=1); the reference 48.3 ps on the same edge");
        assert!(quality.scores[2].reason.starts_with("20.00 fJ"), "{}", quality.scores[2].reason);
    }

    #[test]
    fn nothing_scores_after_a_failed_check_and_the_first_one_is_named() {
        for (failing, named) in [(&["build", "template", "extract", "lvs", "sim"][..], "build"), (&["extract", "lvs", "sim"][..], "extract"), (&["sim"][..], "sim")] {
            let quality = assess(&checks(failing), &measured(), Some(&reference()), Path::new("q.toml"));
            for s in &quality.scores {
                assert_eq!((s.score, s.reason.as_str()), (0.0, format!("not run: {named} failed").as_str()), "{}", s.name);
            }
        }
    }

    #[test]
    fn a_lab_without_figures_or_a_missing_figure_scores_0_with_the_reason() {
        let quality = assess(&checks(&[]), &measured(), None, Path::new("labs/x/quality.toml"));
        assert!(quality.scores.iter().all(|s| s.score == 0.0 && s.reason.contains("labs/x/quality.toml is missing")), "{quality:?}");
        let unmeasured = Measured { width_sites: None, edges: Vec::new(), energy_fj: None };
        let quality = assess(&checks(&[]), &unmeasured, Some(&reference()), Path::new("q.toml"));
        assert!(quality.scores.iter().all(|s| s.score == 0.0 && s.reason.starts_with("not measured: ")), "{quality:?}");
    }

    #[test]
    fn figures_round_trip_through_their_file_and_a_failing_reference_is_refused() {
        let figures = ReferenceFigures::from_grade(&checks(&[]), &Measured { edges: vec![edge(2, true, Some(48.2704))], energy_fj: Some(17.02519), ..measured() }).unwrap();
        assert_eq!((figures.width_sites, figures.delay_edge.as_str()), (5, "Y rise at step 2 (A=0 -> A=1)"));
        let lab = Lab::load(&crate::grade::lab::default_labs_dir(), "tg_1").unwrap();
        let text = figures.to_toml(&lab);
        assert!(text.contains("delay_ps = 48.3\n") && text.contains("energy_fj = 17.03\n"), "{text}");
        assert_eq!(toml::from_str::<ReferenceFigures>(&text).unwrap().to_toml(&lab), text);
        let err = ReferenceFigures::from_grade(&checks(&["lvs", "sim"]), &measured()).unwrap_err().to_string();
        assert!(err.starts_with("the reference fails `lvs`"), "{err}");
    }
}
