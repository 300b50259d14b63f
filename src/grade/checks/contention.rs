//! `contention`: for a level-shifter lab (one with `low_supply_volts`), the flip sweep of
//! [`crate::crossing`] on the extracted R+C netlist: the output must flip both ways with
//! full swing at ss/tt/ff, -40/27/125 C and VDDL 1.0..1.8 V, so a pull-down too weak to
//! overpower the cross-coupled loads fails here even where the two grading corners pass.
//! At every point the static current from either supply at rest after each flip (the end
//! of the sweep's rest window) must stay within the lab's `static_current_limit_na`, so
//! loads that never turn off (drawn diode-connected, say) fail although the output flips.
//! Other labs have nothing to check and pass.
use super::{Check, Context, Outcome, Problem};
use crate::crossing::{check_shifter, ShifterPins, Sweep};
use crate::tool::ToolError;

pub struct Contention;

/// Problems listed in the details.
const SHOWN_PROBLEMS: usize = 8;

impl Check for Contention {
    fn name(&self) -> &'static str {
        "contention"
    }

    fn run(&self, ctx: &mut Context) -> Result<Outcome, ToolError> {
        let extraction = match ctx.simulable() {
            Ok(extraction) => extraction,
            Err(not_run) => return Ok(not_run),
        };
        if ctx.lab.low_supply_volts.is_none() {
            return Ok(Outcome::pass("not a level shifter: nothing to check"));
        }
        let dir = ctx.work_dir.join("contention");
        let mut report = match check_shifter(&extraction.rc_spice, &ctx.lab.cell, &ShifterPins { down: ctx.lab.down_shifter, held_low: ctx.lab.high_inputs.clone(), ..ShifterPins::default() }, &Sweep::full(), &dir) {
            Ok(r) => r,
            Err(e) => return Ok(Outcome::fail(format!("cannot run the flip sweep: {:#}", e.into_problem()?))),
        };
        report.static_limit_na = ctx.lab.static_current_limit_na;
        let table = dir.join("flip.md");
        let _ = std::fs::write(&table, report.table());
        let worst = match (report.worst_flip(), report.worst_static()) {
            (Some((t, p)), Some((i, q))) => {
                let limit = report.static_limit_na.map_or(String::new(), |l| format!(" (limit {l} nA)"));
                format!("worst flip {t:.0} ps at {}, worst static current {i:.2} nA at {}{limit}", p.name(), q.name())
            }
            _ => "no point flipped both ways".to_string(),
        };
        if report.passed() {
            return Ok(Outcome::pass(format!("flips both ways with full swing at all {} points; {worst}", report.points.len())).with_file(table));
        }
        let failures = report.failures();
        let bad_points = report.points.iter().filter(|p| !p.problems(report.static_limit_na).is_empty()).count();
        let mut details: Vec<String> = failures.iter().take(SHOWN_PROBLEMS).cloned().collect();
        if failures.len() > SHOWN_PROBLEMS {
            details.push(format!("... and {} more", failures.len() - SHOWN_PROBLEMS));
        }
        details.push(worst);
        let good = report.points.len() - bad_points;
        let reason = match (report.static_over_limit(), report.static_limit_na) {
            (Some((i, p)), Some(limit)) => format!(
                "static current {i:.2} nA at {} is above the lab's limit of {limit} nA ({bad_points} of {} sweep points fail)",
                p.name(),
                report.points.len()
            ),
            _ => format!("{bad_points} of {} sweep points do not flip cleanly", report.points.len()),
        };
        Ok(Outcome::scored(good as f64 / report.points.len() as f64, reason)
            .with_details(details)
            .with_file(table))
    }
}
