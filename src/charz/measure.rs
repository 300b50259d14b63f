//! Reading a session's stdout back: the `@@ <sim> <measure> <value>` lines and ngspice's
//! own `rusage` times. A missing or non-numeric value is an error naming the cell, corner,
//! simulation (arc, state, table index) and quantity, never a silent zero.
use super::deck::{Sim, RESULT_MARKER};
use anyhow::{anyhow, Result};
use std::collections::HashMap;

/// The measured values of one simulation.
#[derive(Debug, Clone)]
pub struct SimOutcome {
    pub sim: Sim,
    /// Where the simulation ran, e.g. `sky130_fd_sc_hd__inv_1 at tt_027C_1v80`.
    pub context: String,
    pub values: HashMap<String, f64>,
}

impl SimOutcome {
    /// The value of measure `name`, or an error saying which measurement failed.
    pub fn value(&self, name: &str) -> Result<f64> {
        self.values.get(name).copied().ok_or_else(|| {
            anyhow!(
                "measurement {name} failed for {}: {}",
                self.context,
                self.sim.label
            )
        })
    }
}

/// Split stdout into per-simulation outcomes, in the order of `sims`.
pub fn collect(stdout: &str, sims: &[Sim], context: &str) -> Vec<SimOutcome> {
    let mut values: Vec<HashMap<String, f64>> = vec![HashMap::new(); sims.len()];
    for line in stdout.lines() {
        let mut fields = line.split_whitespace();
        if fields.next() != Some(RESULT_MARKER) {
            continue;
        }
        let (Some(index), Some(name), Some(text)) = (fields.next(), fields.next(), fields.next())
        else {
            continue;
        };
        let (Ok(index), Ok(value)) = (index.parse::<usize>(), text.parse::<f64>()) else {
            continue;
        };
        if let Some(slot) = values.get_mut(index) {
            if value.is_finite() {
                slot.insert(name.to_string(), value);
            }
        }
    }
    sims.iter()
        .zip(values)
        .map(|(sim, values)| SimOutcome {
            sim: sim.clone(),
            context: context.to_string(),
            values,
        })
        .collect()
}

/// The value of a `<label> (seconds) = <number>` line of ngspice's `rusage`, if printed.
pub fn rusage_seconds(stdout: &str, label: &str) -> Option<f64> {
    stdout
        .lines()
        .filter(|l| l.trim_start().starts_with(label))
        .filter_map(|l| l.split('=').nth(1)?.trim().parse().ok())
        .next_back()
}
