//! Simulation of an extracted netlist (with parasitics) over every legal input vector:
//! one ngspice session per cell, with one circuit file per corner (tt 27 C 1.80 V and
//! ss 125 C 1.60 V), each loading the project's model set once ([`crate::models`]). The inputs step
//! through a [`sequence`] of vectors from ideal sources with a finite slew, each output
//! carries a small load, and each checked output is sampled at the end of every step.
//!
//! An output that is not driven keeps the charge of its load, so a vector that follows
//! one with the same output level proves nothing. The sequence therefore reaches every
//! checked (vector, output) level from a step where the model drives that output to the
//! opposite level, and that step is sampled too: the output must have moved.
//!
//! A student's circuit may make ngspice crawl (an oscillator, a node stepping ever finer):
//! each corner's transient stops after a count of time points
//! ([`session::time_point_limit`]), and its unreached samples fail.
//!
//! At the [`quality_corner`] the same run also measures what the quality score reads: the
//! delay of every output edge of the sequence (each step whose vector moves a checked
//! output from one level to the other) and the energy the cell and its loads draw from
//! every source (supplies and input drivers) over the whole sequence. Every input of a step
//! ramps over the same [`SLEW_PS`] from the step's start, so each changing input is at 50 %
//! of its swing half a slew after the start; the delay runs from there to the output's
//! first crossing of 50 % of its own supply, in the right direction, within the step.
use super::expect::ExpectedVector;
use super::lab::Lab;
use crate::charz::corner::{Corner, Process};
use crate::charz::session;
use anyhow::{bail, Context, Result};
use serde::Serialize;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// Load on each output.
pub const LOAD_FF: f64 = 5.0;
/// Input ramp time, 0 to 100 %.
pub const SLEW_PS: f64 = 50.0;
/// How long each vector is held; outputs are sampled [`SAMPLE_BEFORE_END_PS`] before its end.
pub const HOLD_NS: f64 = 2.0;
pub const SAMPLE_BEFORE_END_PS: f64 = 50.0;
const STEP_PS: f64 = 10.0;
const MARKER: &str = "@@";
/// Marks the line giving a corner's count of time points.
const POINTS_MARKER: &str = "@@points";
/// Marks the line giving an output edge's delay at the quality corner.
const EDGE_MARKER: &str = "@@edge";
/// Marks the line giving the energy drawn over the sequence at the quality corner.
const ENERGY_MARKER: &str = "@@energy";
/// Supply pins of the extracted subckt and the node each is tied to.
const SUPPLIES: [(&str, &str); 4] = [("VPWR", "vpwr"), ("VPB", "vpwr"), ("VGND", "0"), ("VNB", "0")];
/// The node a level shifter's VDDL port is tied to, at the lab's `low_supply_volts`.
const LOW_SUPPLY_NODE: &str = "vddl";

/// The corners every lab is simulated at.
pub fn corners() -> [Corner; 2] {
    [quality_corner(), Corner::new(Process::Ss, 125.0)]
}

/// The corner whose delays and energy the quality score reads: tt, 27 C.
pub fn quality_corner() -> Corner {
    Corner::new(Process::Tt, 27.0)
}

/// An output edge of the sequence at the [`quality_corner`]: step `step` applies vector
/// `vector` after `after`, and the model moves `output` to the opposite level.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct OutputEdge {
    pub step: usize,
    pub vector: usize,
    pub after: usize,
    pub output: String,
    pub rising: bool,
    /// `A=0 B=1 -> A=1 B=1`: the inputs before and at the step.
    pub inputs: String,
    /// Input 50 % to output 50 %; None when the output did not cross within the step.
    pub delay_ps: Option<f64>,
}

impl OutputEdge {
    /// `Y rise at step 2 (A=0 EN=1 EN_B=0 -> A=1 EN=1 EN_B=0)`.
    pub fn describe(&self) -> String {
        let edge = if self.rising { "rise" } else { "fall" };
        format!("{} {edge} at step {} ({})", self.output, self.step, self.inputs)
    }
}

/// One output at one step of the sequence at one corner.
#[derive(Debug, Clone, Serialize)]
pub struct Sample {
    pub corner: String,
    /// Position in the sequence.
    pub step: usize,
    /// Index into the expected vectors.
    pub vector: usize,
    /// The vector of the step before, if any.
    pub after: Option<usize>,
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
    /// Time points each corner's transient took, by corner name.
    pub time_points: BTreeMap<String, usize>,
    /// The most time points a corner's transient may take.
    pub time_point_limit: usize,
    /// Every output edge of the sequence at the quality corner, in step order.
    pub edges: Vec<OutputEdge>,
    /// Energy drawn from every source over the sequence at the quality corner, fJ; None
    /// when ngspice gave no value.
    pub energy_fj: Option<f64>,
    /// Wall-clock time, for reports only.
    pub seconds: f64,
}

impl SimReport {
    /// The corners whose transient ngspice stopped at [`SimReport::time_point_limit`].
    pub fn stopped_corners(&self) -> Vec<&str> {
        self.time_points.iter().filter(|(_, &n)| n >= self.time_point_limit).map(|(c, _)| c.as_str()).collect()
    }
}

/// The order the simulation applies the vectors in (indices into `expected`). Every
/// checked output level of every vector comes right after a step that drives that output
/// to the opposite level; a vector that is not reached that way for all its outputs at
/// once comes again later after another step. Fails when some level can never be reached
/// from its opposite (the model never drives the output the other way).
pub fn sequence(lab: &Lab, expected: &[ExpectedVector]) -> Result<Vec<usize>> {
    let checked: Vec<usize> = (0..lab.outputs.len()).filter(|&o| lab.outputs[o].checked).collect();
    let level = |k: usize, o: usize| Some(expected[k].outputs[o]).filter(|c| matches!(c, '0' | '1'));
    // (vector, output) levels not yet reached from the opposite level.
    let mut open: Vec<(usize, usize)> =
        (0..expected.len()).flat_map(|k| checked.iter().map(move |&o| (k, o))).filter(|&(k, o)| level(k, o).is_some()).collect();
    // The levels of `k` that a step with vector `from` sets up.
    let reached = |open: &[(usize, usize)], from: usize, k: usize| {
        open.iter().filter(|&&(v, o)| v == k && level(from, o).is_some_and(|l| Some(l) != level(k, o))).count()
    };
    let mut steps: Vec<usize> = Vec::new();
    while let Some(&(first, output)) = open.first() {
        // Go on from the last step when some vector has a level it sets up ...
        let next = steps.last().and_then(|&last| {
            (0..expected.len()).map(|k| (reached(&open, last, k), k)).filter(|&(n, _)| n > 0).max_by_key(|&(n, k)| (n, std::cmp::Reverse(k)))
        });
        let (from, to) = match (next, steps.last()) {
            (Some((_, k)), Some(&last)) => (last, k),
            // ... else step first to the vector that sets up most levels of the first open one.
            _ => {
                let preset = (0..expected.len())
                    .map(|p| (reached(&open, p, first), p))
                    .filter(|&(n, _)| n > 0)
                    .max_by_key(|&(n, p)| (n, std::cmp::Reverse(p)))
                    .map(|(_, p)| p);
                let Some(preset) = preset else {
                    let name = &lab.outputs[output].name;
                    let want = level(first, output).unwrap_or('x');
                    let opposite = if want == '1' { '0' } else { '1' };
                    bail!(
                        "the model never drives {name} to {opposite}, so {name} = {want} at {} cannot be told from a held charge",
                        expected[first].describe(lab)
                    );
                };
                steps.push(preset);
                (preset, first)
            }
        };
        open.retain(|&(k, o)| !(k == to && level(from, o).is_some_and(|l| Some(l) != level(k, o))));
        steps.push(to);
    }
    Ok(steps)
}

/// Simulates subckt `lab.cell` of `netlist`, whose ports are `ports`, in `dir`, applying
/// the vectors of `expected` in the order of `steps` (see [`sequence`]).
pub fn simulate(
    netlist: &Path,
    ports: &[String],
    lab: &Lab,
    expected: &[ExpectedVector],
    steps: &[usize],
    dir: &Path,
) -> Result<SimReport> {
    let instance = instance_nodes(ports, lab)?;
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let netlist = std::path::absolute(netlist)?;
    let mut deck = String::from("* gatelabs grader: every legal vector at every corner\n.control\n");
    let mut planned = Vec::new();
    let stop_ns = HOLD_NS * steps.len() as f64;
    let time_point_limit = session::time_point_limit(stop_ns * 1e-9, STEP_PS * 1e-12);
    for corner in corners() {
        let file = format!("{}.cir", corner.name());
        std::fs::write(dir.join(&file), circuit(&netlist, &instance, lab, expected, steps, &corner)?)?;
        let bound = session::time_point_stop(stop_ns * 1e-9, STEP_PS * 1e-12);
        writeln!(deck, "source {file}\n{bound}\ntran {STEP_PS}p {stop_ns}n")?;
        writeln!(deck, "let time_points = length(time)\necho \"{POINTS_MARKER} {} $&time_points\"", corner.name())?;
        if corner == quality_corner() {
            deck.push_str(&quality_measures(lab, expected, steps, &corner)?);
        }
        for (step, &k) in steps.iter().enumerate() {
            for (output, want) in lab.outputs.iter().zip(&expected[k].outputs) {
                if !output.checked || !matches!(want, '0' | '1') {
                    continue;
                }
                let name = format!("s{step}_{}", output.name.to_lowercase());
                let at_ps = (step + 1) as f64 * HOLD_NS * 1000.0 - SAMPLE_BEFORE_END_PS;
                writeln!(deck, "meas tran {name} find v({}) at={at_ps}p", output_node(&output.name))?;
                writeln!(deck, "echo \"{MARKER} {} {step} {} $&{name}\"", corner.name(), output.name)?;
                let vdd = output_supply(lab, &corner);
                let limit_volts = if *want == '0' { output.vol_max * vdd } else { output.voh_min * vdd };
                planned.push(Sample {
                    corner: corner.name(),
                    step,
                    vector: k,
                    after: step.checked_sub(1).map(|before| steps[before]),
                    output: output.name.clone(),
                    expected: *want,
                    volts: None,
                    limit_volts,
                    passed: false,
                });
            }
        }
        writeln!(deck, "destroy all")?;
    }
    deck.push_str(".endc\n.end\n");
    std::fs::write(dir.join("session.sp"), deck)?;
    let run = session::ngspice("session.sp", dir)?;
    std::fs::write(dir.join("ngspice.log"), run.text())?;
    let edges = output_edges(lab, expected, steps)
        .into_iter()
        .map(|mut edge| {
            // A crossing past the step's end belongs to a later step.
            let within_ps = HOLD_NS * 1000.0 - SLEW_PS / 2.0;
            edge.delay_ps = edge_value(&run.stdout, edge.step, &edge.output).map(|s| s * 1e12).filter(|&d| d <= within_ps);
            edge
        })
        .collect();
    let energy_fj = energy_value(&run.stdout, &quality_corner().name()).map(|joules| joules * 1e15);
    let samples = planned
        .into_iter()
        .map(|mut s| {
            s.volts = find_value(&run.stdout, &s.corner, s.step, &s.output);
            s.passed = s.volts.is_some_and(|v| if s.expected == '0' { v <= s.limit_volts } else { v >= s.limit_volts });
            s
        })
        .collect();
    Ok(SimReport {
        samples,
        errors: error_lines(&run.text()),
        time_points: time_points(&run.stdout),
        time_point_limit,
        edges,
        energy_fj,
        seconds: run.seconds,
    })
}

/// Every output edge of `steps`: a checked output the model moves from 0 to 1 or back,
/// with no delay measured yet.
fn output_edges(lab: &Lab, expected: &[ExpectedVector], steps: &[usize]) -> Vec<OutputEdge> {
    let mut edges = Vec::new();
    for (step, pair) in steps.windows(2).enumerate().map(|(k, w)| (k + 1, w)) {
        let (after, vector) = (pair[0], pair[1]);
        for (o, output) in lab.outputs.iter().enumerate() {
            let (before, now) = (expected[after].outputs[o], expected[vector].outputs[o]);
            if output.checked && matches!((before, now), ('0', '1') | ('1', '0')) {
                edges.push(OutputEdge {
                    step,
                    vector,
                    after,
                    output: output.name.clone(),
                    rising: now == '1',
                    inputs: format!("{} -> {}", expected[after].describe(lab), expected[vector].describe(lab)),
                    delay_ps: None,
                });
            }
        }
    }
    edges
}

/// The deck lines measuring, at the quality corner, each output edge's delay from the
/// inputs' 50 % to the output's first crossing of 50 % in its direction after the step
/// starts, and the energy from every source.
fn quality_measures(lab: &Lab, expected: &[ExpectedVector], steps: &[usize], corner: &Corner) -> Result<String> {
    let mut m = String::new();
    let half = output_supply(lab, corner) / 2.0;
    for edge in output_edges(lab, expected, steps) {
        let name = format!("e{}_{}", edge.step, edge.output.to_lowercase());
        let direction = if edge.rising { "rise" } else { "fall" };
        let start_ps = edge.step as f64 * HOLD_NS * 1000.0;
        let input_half_ps = start_ps + SLEW_PS / 2.0;
        writeln!(m, "meas tran {name} trig at={input_half_ps}p targ v({}) val={half} {direction}=1 td={start_ps}p", output_node(&edge.output))?;
        writeln!(m, "echo \"{EDGE_MARKER} {} {} $&{name}\"", edge.step, edge.output)?;
    }
    // Power into the circuit from each source: a source delivering current has i < 0.
    let mut sources = vec![("vpwr".to_string(), "vsupply".to_string())];
    if lab.low_supply_volts.is_some() {
        sources.push((LOW_SUPPLY_NODE.to_string(), "vlow".to_string()));
    }
    sources.extend(lab.inputs.iter().map(|pin| (input_node(pin), format!("v{}", input_node(pin)))));
    let power: Vec<String> = sources.iter().map(|(node, source)| format!("v({node})*i({source})")).collect();
    writeln!(m, "let source_power = -({})", power.join(" + "))?;
    // The trapezoid sum over the simulator's points (`meas ... integ` gave 0.3 % less on tg_1).
    writeln!(m, "let source_energy = integ(source_power)")?;
    writeln!(m, "let energy = source_energy[length(source_energy) - 1]")?;
    writeln!(m, "echo \"{ENERGY_MARKER} {} $&energy\"", corner.name())?;
    Ok(m)
}

/// The `@@points corner count` lines: time points by corner.
fn time_points(stdout: &str) -> BTreeMap<String, usize> {
    marked(stdout, POINTS_MARKER)
        .filter_map(|fields| match fields[..] {
            [corner, count] => Some((corner.to_string(), count.parse().ok()?)),
            _ => None,
        })
        .collect()
}

/// The fields after `marker` of each output line whose first word is `marker`.
fn marked<'a>(stdout: &'a str, marker: &'a str) -> impl Iterator<Item = Vec<&'a str>> + 'a {
    session::output_lines(stdout).filter_map(move |line| {
        let mut words = line.split_whitespace();
        (words.next() == Some(marker)).then(|| words.collect())
    })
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
fn circuit(
    netlist: &Path,
    instance: &[String],
    lab: &Lab,
    expected: &[ExpectedVector],
    steps: &[usize],
    corner: &Corner,
) -> Result<String> {
    let vdd = corner.supply_volts;
    let mut c = String::new();
    writeln!(c, "* {} at {}", lab.cell, corner.name())?;
    c.push_str(&crate::models::spice_models(corner));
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
        let level = |step: usize| if expected[steps[step]].inputs[i] { top } else { 0.0 };
        let mut points = format!("0 {}", level(0));
        for step in 1..steps.len() {
            let t_ps = step as f64 * HOLD_NS * 1000.0;
            write!(points, " {t_ps}p {} {}p {}", level(step - 1), t_ps + SLEW_PS, level(step))?;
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

/// The delay (s) on the `@@edge step output delay` line, if it holds a number.
fn edge_value(stdout: &str, step: usize, output: &str) -> Option<f64> {
    marked(stdout, EDGE_MARKER).find_map(|fields| match fields[..] {
        [k, o, value] if k.parse() == Ok(step) && o == output => value.parse().ok(),
        _ => None,
    })
}

/// The energy (J) on the `@@energy corner value` line, if it holds a number.
fn energy_value(stdout: &str, corner: &str) -> Option<f64> {
    marked(stdout, ENERGY_MARKER).find_map(|fields| match fields[..] {
        [c, value] if c == corner => value.parse().ok(),
        _ => None,
    })
}

/// The value of the `@@ corner step output value` line, if it holds a number.
fn find_value(stdout: &str, corner: &str, step: usize, output: &str) -> Option<f64> {
    marked(stdout, MARKER).find_map(|fields| match fields[..] {
        [c, k, o, value] if c == corner && k.parse() == Ok(step) && o == output => value.parse().ok(),
        _ => None,
    })
}

/// ngspice's error and convergence messages.
fn error_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = session::output_lines(text)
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

    #[test]
    fn edge_delays_and_the_energy_are_read_by_their_markers_only() {
        let out = "@@edge 2 Y 4.8277E-11\n@@edge 3 Y $&e3_y\n@@ tt_027C_1v80 2 Y 1.79\n@@energy tt_027C_1v80 1.70711E-14\n";
        assert_eq!(edge_value(out, 2, "Y"), Some(4.8277e-11));
        assert_eq!(edge_value(out, 3, "Y"), None, "a failed measure has no value");
        assert_eq!(edge_value(out, 2, "X"), None);
        assert_eq!(energy_value(out, "tt_027C_1v80"), Some(1.70711e-14));
        assert_eq!(energy_value(out, "ss_125C_1v60"), None);
        assert_eq!(find_value(out, "tt_027C_1v80", 2, "Y"), Some(1.79), "`@@` lines are not `@@edge` lines");
    }

    #[test]
    fn an_output_edge_is_a_checked_level_reached_from_the_opposite_one() {
        // A tristate buffer: Y = A while B=1; steps 3 (A=1 B=1), 1 (A=0 B=1), 0 (z), 3.
        let tristate = expected(&["z0z1"]);
        let edges = output_edges(&lab(&["Y"]), &tristate, &[3, 1, 0, 3]);
        let seen: Vec<(usize, bool, &str)> = edges.iter().map(|e| (e.step, e.rising, e.inputs.as_str())).collect();
        assert_eq!(seen, [(1, false, "A=1 B=1 -> A=0 B=1")], "no edge into or out of z");
        assert_eq!(edges[0].describe(), "Y fall at step 1 (A=1 B=1 -> A=0 B=1)");
        let mut unchecked = lab(&["Y"]);
        unchecked.outputs[0].checked = false;
        assert!(output_edges(&unchecked, &tristate, &[3, 1]).is_empty());
    }

    #[test]
    fn a_corner_that_reached_the_time_point_limit_is_named() {
        let out = "@@points tt_027C_1v80 1632\n@@ tt_027C_1v80 1 Y 1.79\n Reference value :  1.2e-09\r@@points ss_125C_1v60 32640\n";
        let time_points = time_points(out);
        assert_eq!(time_points.len(), 2);
        let report = SimReport { samples: Vec::new(), errors: Vec::new(), time_points, time_point_limit: 32640, edges: Vec::new(), energy_fj: None, seconds: 0.0 };
        assert_eq!(report.stopped_corners(), ["ss_125C_1v60"]);
    }

    fn lab(outputs: &[&str]) -> Lab {
        let output = |name: &&str| crate::grade::lab::Output { name: name.to_string(), checked: true, vol_max: 0.1, voh_min: 0.9 };
        Lab {
            name: "t".into(),
            dir: Default::default(),
            cell: "t".into(),
            template: "unithd".into(),
            inputs: vec!["A".into(), "B".into()],
            outputs: outputs.iter().map(output).collect(),
            complements: Default::default(),
            netlist: Default::default(),
            model: Default::default(),
            low_supply_volts: None,
            down_shifter: false,
            high_inputs: Vec::new(),
            static_current_limit_na: None,
            sizing: Default::default(),
            devices: Vec::new(),
        }
    }

    /// Vectors counting up over A, B with the given output columns.
    fn expected(columns: &[&str]) -> Vec<ExpectedVector> {
        (0..4)
            .map(|k| ExpectedVector {
                inputs: vec![k & 2 != 0, k & 1 != 0],
                outputs: columns.iter().map(|c| c.as_bytes()[k] as char).collect(),
            })
            .collect()
    }

    /// Every checked level of the sequence comes, somewhere, right after its opposite.
    fn each_level_follows_its_opposite(steps: &[usize], expected: &[ExpectedVector]) -> bool {
        expected.iter().enumerate().all(|(k, e)| {
            e.outputs.iter().enumerate().filter(|(_, c)| matches!(c, '0' | '1')).all(|(o, &c)| {
                steps.windows(2).any(|w| w[1] == k && matches!(expected[w[0]].outputs[o], '0' | '1') && expected[w[0]].outputs[o] != c)
            })
        })
    }

    #[test]
    fn every_level_is_reached_from_the_opposite_one() {
        // A tristate buffer: Y = A while B=1, floating otherwise (the tg_1 case).
        let tristate = expected(&["z0z1"]);
        let steps = sequence(&lab(&["Y"]), &tristate).unwrap();
        assert!(each_level_follows_its_opposite(&steps, &tristate), "{steps:?}");
        assert!(steps.iter().all(|&k| k == 1 || k == 3), "floating vectors prove nothing: {steps:?}");
        // XOR and XNOR: both outputs flip together, so one alternating walk covers all.
        let pair = expected(&["0110", "1001"]);
        let steps = sequence(&lab(&["X", "XN"]), &pair).unwrap();
        assert!(each_level_follows_its_opposite(&steps, &pair), "{steps:?}");
        assert!(steps.len() <= 5, "{steps:?}");
        // Two independent outputs: some vectors need two different steps before them.
        let independent = expected(&["0011", "0101"]);
        let steps = sequence(&lab(&["P", "Q"]), &independent).unwrap();
        assert!(each_level_follows_its_opposite(&steps, &independent), "{steps:?}");
    }

    #[test]
    fn an_output_never_driven_the_other_way_is_refused() {
        let err = sequence(&lab(&["Y"]), &expected(&["1z11"])).unwrap_err().to_string();
        assert!(err.contains("never drives Y to 0"), "{err}");
    }
}
