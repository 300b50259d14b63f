//! Expected outputs of a lab, taken from running its Verilog model: a generated testbench
//! drives every legal input vector and prints each output, iverilog compiles it, vvp runs
//! it. A `z` (or `x`) output means the model does not drive it there: not checked.
use super::lab::Lab;
use crate::tool;
use anyhow::{bail, Context, Result};
use serde::Serialize;
use std::fmt::Write;
use std::path::Path;

/// Marker of the testbench's result lines.
const MARKER: &str = "@@";

/// One legal input vector and what the model drives on each output.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct ExpectedVector {
    /// One value per lab input, in the lab's order.
    pub inputs: Vec<bool>,
    /// One of `0`, `1`, `z`, `x` per lab output, in the lab's order.
    pub outputs: Vec<char>,
}

impl ExpectedVector {
    /// `A=1 EN=0 EN_B=1`, for messages.
    pub fn describe(&self, lab: &Lab) -> String {
        lab.inputs
            .iter()
            .zip(&self.inputs)
            .map(|(pin, v)| format!("{pin}={}", u8::from(*v)))
            .collect::<Vec<_>>()
            .join(" ")
    }
}

/// The model's outputs for every legal vector of `lab`; scratch files go to `work_dir`.
pub fn expected_outputs(lab: &Lab, work_dir: &Path) -> Result<Vec<ExpectedVector>> {
    let vectors = lab.vectors();
    let printed = tool::simulate_verilog(&testbench(lab, &vectors)?, &lab.model, work_dir)?;
    let mut expected: Vec<ExpectedVector> = vectors
        .into_iter()
        .map(|inputs| ExpectedVector { inputs, outputs: Vec::new() })
        .collect();
    for line in printed.lines().filter_map(|l| l.trim().strip_prefix(MARKER)) {
        let mut fields = line.split_whitespace();
        let index: usize = fields
            .next()
            .and_then(|f| f.parse().ok())
            .filter(|&i| i < expected.len())
            .with_context(|| format!("bad testbench line {line:?}"))?;
        expected[index].outputs = fields.map(|f| f.chars().next().unwrap_or('x').to_ascii_lowercase()).collect();
    }
    if let Some(missing) = expected.iter().find(|e| e.outputs.len() != lab.outputs.len()) {
        bail!(
            "the model {} printed no outputs for {}:\n{}",
            lab.model.display(),
            missing.describe(lab),
            printed
        );
    }
    Ok(expected)
}

/// A testbench that applies each vector, waits, and prints `@@ <index> <out> ...`.
fn testbench(lab: &Lab, vectors: &[Vec<bool>]) -> Result<String> {
    let mut tb = String::new();
    writeln!(tb, "`timescale 1ns / 1ps\nmodule gatelabs_expect;")?;
    for pin in &lab.inputs {
        writeln!(tb, "    reg {pin};")?;
    }
    for o in &lab.outputs {
        writeln!(tb, "    wire {};", o.name)?;
    }
    let connections: Vec<String> = lab.signal_pins().map(|p| format!(".{p}({p})")).collect();
    writeln!(tb, "    {} dut ({});", lab.cell, connections.join(", "))?;
    writeln!(tb, "    initial begin")?;
    let formats = vec!["%b"; lab.outputs.len()].join(" ");
    let outputs: Vec<&str> = lab.outputs.iter().map(|o| o.name.as_str()).collect();
    for (index, vector) in vectors.iter().enumerate() {
        let assignments: String = lab.inputs.iter().zip(vector).map(|(p, v)| format!("{p} = {}; ", u8::from(*v))).collect();
        writeln!(tb, "        {assignments}#10;")?;
        writeln!(tb, "        $display(\"{MARKER} {index} {formats}\", {});", outputs.join(", "))?;
    }
    writeln!(tb, "        $finish;\n    end\nendmodule")?;
    Ok(tb)
}
