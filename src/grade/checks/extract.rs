//! `extract`: Magic extraction into three netlists (devices only for LVS, with C, with R
//! and C for simulation), the layout's ports numbered first in the order of the lab
//! reference's `.subckt` line (a student's `pins` line may list them in any order; see
//! docs/labs.md). Passes when the extracted subckt has every pin of the lab's
//! reference netlist and no two pins are one net; reports the device and parasitic
//! counts. Pins shorted together fail here, each short named with where it is, and the
//! later checks still run on the netlists Magic wrote.
use super::{Check, Context, Outcome, Problem};
use crate::signoff::{self, extract::subckt_pins};
use crate::tool::ToolError;
use std::path::Path;

pub struct Extract;

impl Check for Extract {
    fn name(&self) -> &'static str {
        "extract"
    }

    fn run(&self, ctx: &mut Context) -> Result<Outcome, ToolError> {
        let layout = match ctx.layout() {
            Ok(layout) => layout,
            Err(blocked) => return Ok(blocked),
        };
        let reference_pins = match std::fs::read_to_string(&ctx.lab.netlist)
            .ok()
            .and_then(|text| subckt_pins(&text, &ctx.lab.cell))
        {
            Some(pins) => pins,
            None => return Ok(Outcome::fail(format!("lab error: no .subckt {} in {}", ctx.lab.cell, ctx.lab.netlist.display()))),
        };
        let extraction = match signoff::extract_in_order(&layout.gds, &layout.top, &ctx.work_dir.join("extract"), &reference_pins) {
            Ok(extraction) => extraction,
            Err(e) => return Ok(Outcome::fail(format!("extraction failed: {}", e.into_problem()?))),
        };
        let missing: Vec<&str> =
            reference_pins.iter().filter(|p| !extraction.pins.contains(p)).map(String::as_str).collect();
        let extra: Vec<&str> =
            extraction.pins.iter().filter(|p| !reference_pins.contains(p)).map(String::as_str).collect();
        let counts = format!(
            "{} devices, {} capacitors, {} resistors",
            count_cards(&extraction.lvs_spice, 'X'),
            count_cards(&extraction.pex_spice, 'C'),
            count_cards(&extraction.rc_spice, 'R')
        );
        let mut details = Vec::new();
        if !extra.is_empty() {
            details.push(format!("ports the reference does not have: {}", extra.join(", ")));
        }
        if extraction.ports_made_from_labels {
            details.push("the GDS had no pin ports; every label was made a port".into());
        }
        let shorts: Vec<String> = extraction.shorts.iter().map(|s| s.describe()).collect();
        let outcome = if !shorts.is_empty() {
            Outcome::fail(format!("{} ({counts})", shorts.join("; ")))
        } else if missing.is_empty() {
            Outcome::pass(format!("extracted with parasitics: {counts}"))
        } else {
            Outcome::fail(format!("extracted subckt lacks pins {} ({counts})", missing.join(", ")))
        };
        let outcome = outcome.with_details(details).with_file(extraction.rc_spice.clone());
        ctx.extraction = Some(extraction);
        Ok(outcome)
    }
}

/// Lines of a SPICE file starting with card letter `card`.
fn count_cards(netlist: &Path, card: char) -> usize {
    std::fs::read_to_string(netlist)
        .unwrap_or_default()
        .lines()
        .filter(|l| l.starts_with(card) || l.starts_with(card.to_ascii_lowercase()))
        .count()
}
