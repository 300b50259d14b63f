//! `lvs`: netgen compares the extracted devices-only netlist with the lab's reference
//! netlist. A failure's reason names the first cause in the order a person fixes them:
//! device counts by model, then devices wired differently (the nets that differ), then
//! device properties (W, L, nf: layout value vs reference), then pins. Details list
//! everything that differs, pins last. Nets Magic named itself (`a_119_47#`) are given
//! with their point in um.
use super::{Check, Context, Outcome, Problem};
use crate::signoff::{self, extract::locate_magic_names, LvsReport};
use crate::tool::ToolError;

pub struct Lvs;

/// Differing nets named in a reason.
const SHOWN_NETS: usize = 6;

impl Check for Lvs {
    fn name(&self) -> &'static str {
        "lvs"
    }

    fn run(&self, ctx: &mut Context) -> Result<Outcome, ToolError> {
        let extraction = match ctx.extraction() {
            Ok(extraction) => extraction,
            Err(blocked) => return Ok(blocked),
        };
        let dir = ctx.work_dir.join("lvs");
        let report = match signoff::lvs(&extraction.lvs_spice, &ctx.lab.netlist, &ctx.lab.cell, &dir) {
            Ok(report) => report,
            Err(e) => return Ok(Outcome::fail(format!("netgen failed: {}", e.into_problem()?))),
        };
        let reference = file_name(&ctx.lab.netlist);
        let located = |text: &str| locate_magic_names(text, extraction.um_per_unit);
        let outcome = if report.matched {
            Outcome::pass(format!("matches {reference}"))
        } else {
            Outcome::fail(located(&format!("does not match {reference}: {}", first_cause(&report))))
                .with_details(report.summary().lines().map(located))
        };
        Ok(outcome.with_file(report.report_file))
    }
}

/// The first thing to fix, as one sentence.
fn first_cause(report: &LvsReport) -> String {
    let counts: Vec<String> = report
        .model_counts
        .iter()
        .filter(|c| c.layout != c.reference)
        .map(|c| format!("{} {} in the layout vs {} in the reference", c.model, c.layout, c.reference))
        .collect();
    if !counts.is_empty() {
        return format!("the device graphs differ: {}", counts.join(", "));
    }
    if report.graphs_differ {
        let nets = |side: fn(&signoff::lvs::Mismatch) -> &str| {
            let names: Vec<&str> = report.net_mismatches.iter().map(side).filter(|n| !n.starts_with('(')).collect();
            let more = names.len().saturating_sub(SHOWN_NETS);
            let mut shown = names.into_iter().take(SHOWN_NETS).collect::<Vec<_>>().join(", ");
            if more > 0 {
                shown.push_str(&format!(" and {more} more"));
            }
            shown
        };
        return format!(
            "the devices are wired differently (same device counts); nets that differ: {} in the layout, {} in the reference",
            nets(|m| &m.layout),
            nets(|m| &m.reference)
        );
    }
    if let Some(first) = report.property_mismatches.first() {
        let more = report.property_mismatches.len() - 1;
        let more = if more > 0 { format!(" (and {more} more property differences)") } else { String::new() };
        return format!("{}{more}", first.describe());
    }
    if let Some(pin) = report.mismatched_pins.first() {
        return format!("the circuits match but the pins do not: layout pin `{}` matches reference `{}`", pin.layout, pin.reference);
    }
    report.final_result.clone()
}

fn file_name(path: &std::path::Path) -> String {
    path.file_name().unwrap_or_default().to_string_lossy().into_owned()
}
