//! `sim`: the extracted netlist with R and C, simulated over every legal vector at tt and
//! ss, each checked level reached from the opposite one (see `grade::sim::sequence`), each
//! checked output compared with the Verilog model's value against the lab's
//! VOL/VOH thresholds. Vectors where the model leaves an output at `z` are skipped. The
//! score is the share of samples that reach their level. The same run's delays and energy
//! at tt 27 C are left for the quality score.
use super::{Check, Context, Outcome, Problem};
use crate::grade::sim::{self, Sample};
use crate::signoff::extract::subckt_pins;
use crate::tool::ToolError;

pub struct Sim;

/// Failing samples listed in the details.
const SHOWN_FAILURES: usize = 8;

impl Check for Sim {
    fn name(&self) -> &'static str {
        "sim"
    }

    fn run(&self, ctx: &mut Context) -> Result<Outcome, ToolError> {
        let extraction = match ctx.simulable() {
            Ok(extraction) => extraction,
            Err(not_run) => return Ok(not_run),
        };
        let netlist = extraction.rc_spice.clone();
        let Some(ports) = std::fs::read_to_string(&netlist).ok().and_then(|t| subckt_pins(&t, &ctx.lab.cell)) else {
            return Ok(Outcome::fail(format!("no .subckt {} in {}", ctx.lab.cell, netlist.display())));
        };
        let dir = ctx.work_dir.join("sim");
        let report = match sim::simulate(&netlist, &ports, ctx.lab, ctx.expected, ctx.sequence, &dir) {
            Ok(report) => report,
            Err(e) => return Ok(Outcome::fail(format!("cannot simulate: {:#}", e.into_problem()?))),
        };
        ctx.measured.edges = report.edges.clone();
        ctx.measured.energy_fj = report.energy_fj;
        let log = dir.join("ngspice.log");
        let total = report.samples.len();
        if total == 0 {
            return Ok(Outcome::pass("the model drives no checked output on any legal vector: nothing to compare").with_file(log));
        }
        let failed: Vec<&Sample> = report.samples.iter().filter(|s| !s.passed).collect();
        let passed = total - failed.len();
        let corners: Vec<String> = sim::corners().iter().map(|c| c.name()).collect();
        if failed.is_empty() {
            return Ok(Outcome::pass(format!("all {total} output levels right at {}", corners.join(" and "))).with_file(log));
        }
        let no_value = failed.iter().filter(|s| s.volts.is_none()).count();
        let mut reason = format!("{passed} of {total} output levels right");
        let stopped = report.stopped_corners();
        if !stopped.is_empty() {
            reason.push_str(&format!(
                "; ngspice stopped at {} after the limit of {} time points (the circuit makes the simulator crawl)",
                stopped.join(" and "),
                report.time_point_limit
            ));
        } else if no_value > 0 {
            reason.push_str(&format!("; {no_value} without a value (simulation did not converge or failed)"));
        }
        let mut details: Vec<String> = failed.iter().take(SHOWN_FAILURES).map(|s| describe(s, ctx)).collect();
        if failed.len() > SHOWN_FAILURES {
            details.push(format!("... and {} more", failed.len() - SHOWN_FAILURES));
        }
        details.extend(report.errors.iter().take(3).map(|e| format!("ngspice: {e}")));
        Ok(Outcome::scored(passed as f64 / total as f64, reason).with_details(details).with_file(log))
    }
}

/// `tt_027C_1v80 A=1 EN=1 EN_B=0 (after A=0 EN=1 EN_B=0): Y = 1.05 V, expected 1 (>= 1.62 V)`.
fn describe(s: &Sample, ctx: &Context) -> String {
    let mut inputs = ctx.expected[s.vector].describe(ctx.lab);
    if let Some(before) = s.after {
        inputs.push_str(&format!(" (after {})", ctx.expected[before].describe(ctx.lab)));
    }
    let bound = if s.expected == '0' { "<=" } else { ">=" };
    let got = s.volts.map_or("no value".to_string(), |v| format!("{v:.3} V"));
    format!("{} {inputs}: {} = {got}, expected {} ({bound} {:.2} V)", s.corner, s.output, s.expected, s.limit_volts)
}
