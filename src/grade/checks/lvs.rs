//! `lvs`: netgen compares the extracted devices-only netlist with the lab's reference
//! netlist; a failure lists the differing counts, pins, nets and devices.
use super::{Check, Context, Outcome};
use crate::signoff;

pub struct Lvs;

impl Check for Lvs {
    fn name(&self) -> &'static str {
        "lvs"
    }

    fn run(&self, ctx: &mut Context) -> Outcome {
        let Some(extraction) = &ctx.extraction else {
            return Outcome::blocked("extract");
        };
        let dir = ctx.work_dir.join("lvs");
        let report = match signoff::lvs(&extraction.lvs_spice, &ctx.lab.netlist, &ctx.lab.cell, &dir, ctx.limit) {
            Ok(report) => report,
            Err(e) => return Outcome::fail(format!("netgen failed: {e}")),
        };
        let outcome = if report.matched {
            Outcome::pass(format!("matches {}", file_name(&ctx.lab.netlist)))
        } else {
            let differing = report.net_mismatches.len() + report.device_mismatches.len() + report.mismatched_pins.len();
            Outcome::fail(format!(
                "does not match {}: {} ({differing} differing nets, devices or pins)",
                file_name(&ctx.lab.netlist),
                report.final_result
            ))
            .with_details(report.summary().lines().skip(1).map(String::from))
        };
        outcome.with_file(report.report_file)
    }
}

fn file_name(path: &std::path::Path) -> String {
    path.file_name().unwrap_or_default().to_string_lossy().into_owned()
}
