//! `drc_magic` and `drc_klayout`: Magic `drc(full)` and the kit's KLayout deck, each on
//! the cell between kit taps and in the two-row abutment array, which also holds the cell
//! on both sides of kit cells showing every kit edge profile (a multi-height cell also
//! between single-height kit rows). Reports rule names,
//! counts and first marker boxes; a failing context is drawn to a PNG with its markers.
use super::{Check, Context, Outcome, Problem};
use crate::signoff::{self, DrcReport, Placement};
use crate::tool::ToolError;
use std::path::Path;

pub enum Drc {
    Magic,
    Klayout,
}

impl Drc {
    /// The deck on every context: KLayout once over them all merged (loading its rules costs
    /// as much as a small cell's check); Magic starts fast, so its runs go side by side.
    fn decks(&self, contexts: &[(&str, &Placement)], work_dir: &Path) -> Vec<signoff::Result<DrcReport>> {
        let dirs: Vec<_> = contexts.iter().map(|(context, _)| super::drc_dir(work_dir, context)).collect();
        match self {
            Drc::Magic => {
                use rayon::prelude::*;
                contexts.par_iter().zip(&dirs).map(|((_, placed), dir)| signoff::magic_drc(&placed.gds, &placed.top, dir)).collect()
            }
            Drc::Klayout => {
                let jobs: Vec<_> = contexts
                    .iter()
                    .zip(&dirs)
                    .map(|((_, placed), dir)| signoff::DrcJob { gds: &placed.gds, top: &placed.top, out_dir: dir })
                    .collect();
                match signoff::klayout_drc_batch(&jobs) {
                    Ok(reports) => reports.into_iter().map(Ok).collect(),
                    // One run for every context: its error stands for each of them.
                    Err(e) => contexts.iter().map(|_| Err(e.repeated("klayout"))).collect(),
                }
            }
        }
    }
}

impl Check for Drc {
    fn name(&self) -> &'static str {
        match self {
            Drc::Magic => "drc_magic",
            Drc::Klayout => "drc_klayout",
        }
    }

    fn run(&self, ctx: &mut Context) -> Result<Outcome, ToolError> {
        let done = ctx.drc_done.remove(self.name());
        let placements = match ctx.placements()? {
            Ok(p) => p,
            Err(outcome) => return Ok(outcome),
        };
        let mut details = Vec::new();
        let mut pictures = Vec::new();
        let mut problems = Vec::new();
        let contexts = placements.contexts();
        let slug = |context: &str| context.replace(' ', "_");
        let reports = done.unwrap_or_else(|| self.decks(&contexts, &ctx.work_dir));
        let clean = if contexts.len() > 2 { "clean between kit taps, in the abutment array (with itself and beside kit cells) and between kit rows" } else { "clean between kit taps and in the abutment array (with itself and beside kit cells)" };
        for ((context, placed), result) in contexts.into_iter().zip(reports) {
            let slug = slug(context);
            match result {
                Ok(report) if report.is_clean() => {}
                Ok(report) => {
                    problems.push(format!("{} in the {context} ({})", report.total, rule_list(&report)));
                    details.extend(report.summary().lines().map(|l| format!("{context}: {l}")));
                    let png = ctx.work_dir.join(format!("{}_{slug}.png", self.name()));
                    match signoff::render_png(&placed.gds, &placed.top, &report.markers(), &png, 1200) {
                        Ok(()) => pictures.push(png),
                        Err(e) => details.push(format!("{context}: no picture: {}", e.into_problem()?)),
                    }
                }
                Err(e) => problems.push(format!("{context}: the checker failed: {}", e.into_problem()?)),
            }
        }
        if problems.is_empty() {
            return Ok(Outcome::pass(clean));
        }
        let mut outcome = Outcome::fail(format!("violations: {}", problems.join("; "))).with_details(details);
        for png in pictures {
            outcome = outcome.with_file(png);
        }
        Ok(outcome)
    }
}

/// `m1.1 x2, li.3 x1`.
fn rule_list(report: &DrcReport) -> String {
    report.rules.iter().map(|r| format!("{} x{}", r.rule, r.count)).collect::<Vec<_>>().join(", ")
}
