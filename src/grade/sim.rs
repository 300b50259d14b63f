//! Simulation of an extracted netlist (with parasitics) over every legal input vector:
//! one ngspice session per cell, with one circuit file per corner (tt 27 C 1.80 V and
//! ss 125 C 1.60 V), each including the kit's fast model files once. The inputs step
//! through the vectors from ideal sources with a finite slew, each output carries a small
//! load, and each checked output is sampled at the end of every vector's hold time.
use super::expect::ExpectedVector;
use super::lab::Lab;
use crate::charz::corner::{Corner, Process};
use crate::charz::deck::{model_includes, SPICEINIT};
use crate::tool;
use anyhow::{bail, Context, Result};
use serde::Serialize;
use std::fmt::Write;
use std::path::Path;
use std::time::Duration;

/// Load on each output.
pub const LOAD_FF: f64 = 5.0;
/// Input ramp time, 0 to 100 %.
pub const SLEW_PS: f64 = 50.0;
/// How long each vector is held; outputs are sampled [`SAMPLE_BEFORE_END_PS`] before its end.
pub const HOLD_NS: f64 = 2.0;
pub const SAMPLE_BEFORE_END_PS: f64 = 50.0;
const STEP_PS: f64 = 10.0;
const MARKER: &str = "@@";
/// Supply pins of the extracted subckt and the node each is tied to.
const SUPPLIES: [(&str, &str); 4] = [("VPWR", "vpwr"), ("VPB", "vpwr"), ("VGND", "0"), ("VNB", "0")];
/// The node a level shifter's VDDL port is tied to, at the lab's `low_supply_volts`.
const LOW_SUPPLY_NODE: &str = "vddl";

/// The corners every lab is simulated at.
pub fn corners() -> [Corner; 2] {
    [Corner::new(Process::Tt, 27.0), Corner::new(Process::Ss, 125.0)]
}

/// One output at one vector at one corner.
#[derive(Debug, Clone, Serialize)]
pub struct Sample {
    pub corner: String,
    /// Index into the expected vectors.
    pub vector: usize,
    pub output: String,
    pub expected: char,
    /// None when ngspice gave no value (did not converge, or the run failed).
    pub volts: Option<f64>,
    /// The level the output had to reach: at most (for 0) or at least (for 1).
    pub limit_volts: f64,
    pub passed: bool,
}

#[derive(Debug, Clone, Serialize)]
pub struct SimReport {
    pub samples: Vec<Sample>,
    /// ngspice error lines, when any.
    pub errors: Vec<String>,
    pub seconds: f64,
}

/// Simulates subckt `lab.cell` of `netlist`, whose ports are `ports`, in `dir`.
pub fn simulate(
    netlist: &Path,
    ports: &[String],
    lab: &Lab,
    expected: &[ExpectedVector],
    dir: &Path,
    limit: Duration,
) -> Result<SimReport> {
    let instance = instance_nodes(ports, lab)?;
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let netlist = std::path::absolute(netlist)?;
    let mut session = String::from("* gatelabs grader: every legal vector at every corner\n.control\n");
    let mut planned = Vec::new();
    for corner in corners() {
        let file = format!("{}.cir", corner.name());
        std::fs::write(dir.join(&file), circuit(&netlist, &instance, lab, expected, &corner)?)?;
        let stop_ns = HOLD_NS * expected.len() as f64;
        writeln!(session, "source {file}\ntran {STEP_PS}p {stop_ns}n")?;
        for (k, vector) in expected.iter().enumerate() {
            for (output, want) in lab.outputs.iter().zip(&vector.outputs) {
                if !output.checked || !matches!(want, '0' | '1') {
                    continue;
                }
                let name = format!("s{k}_{}", output.name.to_lowercase());
                let at_ps = (k + 1) as f64 * HOLD_NS * 1000.0 - SAMPLE_BEFORE_END_PS;
                writeln!(session, "meas tran {name} find v({}) at={at_ps}p", output_node(&output.name))?;
                writeln!(session, "echo \"{MARKER} {} {k} {} $&{name}\"", corner.name(), output.name)?;
                let vdd = output_supply(lab, &corner);
                let limit_volts = if *want == '0' { output.vol_max * vdd } else { output.voh_min * vdd };
                planned.push(Sample {
                    corner: corner.name(),
                    vector: k,
                    output: output.name.clone(),
                    expected: *want,
                    volts: None,
                    limit_volts,
                    passed: false,
                });
            }
        }
        writeln!(session, "destroy all")?;
    }
    session.push_str(".endc\n.end\n");
    std::fs::write(dir.join(".spiceinit"), SPICEINIT)?;
    std::fs::write(dir.join("session.sp"), session)?;
    let run = tool::run("ngspice", &["-b", "session.sp"], dir, limit)?;
    std::fs::write(dir.join("ngspice.log"), run.text())?;
    if run.timed_out {
        bail!("ngspice did not finish within {:.0} s (see {})", limit.as_secs_f64(), dir.join("ngspice.log").display());
    }
    let samples = planned
        .into_iter()
        .map(|mut s| {
            s.volts = find_value(&run.stdout, &s.corner, s.vector, &s.output);
            s.passed = s.volts.is_some_and(|v| if s.expected == '0' { v <= s.limit_volts } else { v >= s.limit_volts });
            s
        })
        .collect();
    Ok(SimReport { samples, errors: error_lines(&run.text()), seconds: run.seconds })
}

/// The supply an output swings to: VPWR, or a down-shifter's low supply.
fn output_supply(lab: &Lab, corner: &Corner) -> f64 {
    match lab.low_supply_volts {
        Some(v) if lab.down_shifter => v,
        _ => corner.supply_volts,
    }
}

fn input_node(pin: &str) -> String {
    format!("in_{}", pin.to_lowercase())
}
fn output_node(pin: &str) -> String {
    format!("out_{}", pin.to_lowercase())
}

/// The node each subckt port connects to, in port order.
fn instance_nodes(ports: &[String], lab: &Lab) -> Result<Vec<String>> {
    for pin in lab.signal_pins() {
        if !ports.iter().any(|p| p == pin) {
            bail!("the extracted netlist has no pin {pin}");
        }
    }
    ports
        .iter()
        .map(|port| {
            if lab.inputs.contains(port) {
                Ok(input_node(port))
            } else if lab.outputs.iter().any(|o| &o.name == port) {
                Ok(output_node(port))
            } else if let Some((_, node)) = SUPPLIES.iter().find(|(s, _)| s == port) {
                Ok(node.to_string())
            } else if port == crate::tech::VDDL_NET && lab.low_supply_volts.is_some() {
                Ok(LOW_SUPPLY_NODE.to_string())
            } else {
                bail!("extracted port {port} is neither a lab pin nor a supply")
            }
        })
        .collect()
}

/// The circuit of one corner: models, the netlist, supplies, input steps and loads.
fn circuit(netlist: &Path, instance: &[String], lab: &Lab, expected: &[ExpectedVector], corner: &Corner) -> Result<String> {
    let vdd = corner.supply_volts;
    let mut c = String::new();
    writeln!(c, "* {} at {}", lab.cell, corner.name())?;
    writeln!(c, ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1")?;
    for file in model_includes(corner) {
        writeln!(c, ".include \"{}\"", file.display())?;
    }
    writeln!(c, ".include \"{}\"", netlist.display())?;
    writeln!(c, ".temp {}", corner.temperature_c)?;
    writeln!(c, "vsupply vpwr 0 {vdd}")?;
    // An up-shifter's inputs come from its low domain, a down-shifter's from VPWR.
    if let Some(v) = lab.low_supply_volts {
        writeln!(c, "vlow {LOW_SUPPLY_NODE} 0 {v}")?;
    }
    let high = match lab.low_supply_volts {
        Some(v) if !lab.down_shifter => v,
        _ => vdd,
    };
    for (i, pin) in lab.inputs.iter().enumerate() {
        let top = if lab.high_inputs.contains(pin) { vdd } else { high };
        let level = |k: usize| if expected[k].inputs[i] { top } else { 0.0 };
        let mut points = format!("0 {}", level(0));
        for k in 1..expected.len() {
            let t_ps = k as f64 * HOLD_NS * 1000.0;
            write!(points, " {t_ps}p {} {}p {}", level(k - 1), t_ps + SLEW_PS, level(k))?;
        }
        writeln!(c, "v{0} {0} 0 pwl({points})", input_node(pin))?;
    }
    for o in &lab.outputs {
        writeln!(c, "c{0} {0} 0 {LOAD_FF}f", output_node(&o.name))?;
    }
    writeln!(c, "xdut {} {}", instance.join(" "), lab.cell)?;
    writeln!(c, ".end")?;
    Ok(c)
}

/// The value of the `@@ corner vector output value` line, if it holds a number.
fn find_value(stdout: &str, corner: &str, vector: usize, output: &str) -> Option<f64> {
    stdout.lines().find_map(|line| {
        let fields: Vec<&str> = line.trim().strip_prefix(MARKER)?.split_whitespace().collect();
        match fields[..] {
            [c, k, o, value] if c == corner && k.parse() == Ok(vector) && o == output => value.parse().ok(),
            _ => None,
        }
    })
}

/// ngspice's error and convergence messages.
fn error_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = text
        .lines()
        .map(str::trim)
        .filter(|l| {
            let lower = l.to_lowercase();
            lower.starts_with("error") || lower.contains("timestep too small") || lower.contains("singular matrix")
                || lower.contains("no convergence") || lower.contains("could not find")
        })
        .map(String::from)
        .collect();
    lines.dedup();
    lines
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn results_are_read_by_corner_vector_and_output_and_failures_are_missing() {
        let out = "@@ tt_027C_1v80 1 Y 1.79\n@@ ss_125C_1v60 1 Y $&s1_y\nError: measure s1_y failed\n";
        assert_eq!(find_value(out, "tt_027C_1v80", 1, "Y"), Some(1.79));
        assert_eq!(find_value(out, "ss_125C_1v60", 1, "Y"), None);
        assert_eq!(find_value(out, "tt_027C_1v80", 2, "Y"), None);
        assert_eq!(error_lines(out), ["Error: measure s1_y failed"]);
    }
}
