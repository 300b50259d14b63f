//! One ngspice deck per cell and corner: models and the cell loaded once, then every
//! simulation as `alter` + `tran`/`op` + `meas` in the `.control` block, each result echoed
//! on a line `@@ <sim> <measure> <value>` for [`super::measure`] to read back.
use super::arcs::Edge;
use super::corner::Corner;
use super::function::InputState;
use super::netlist::Subckt;
use super::CellSpec;
use anyhow::{bail, Result};
use std::collections::BTreeMap;
use std::fmt::Write;

/// Every input ramp starts this long after time zero.
pub const RAMP_START_NS: f64 = 0.1;
/// Slew thresholds (fractions of the supply of the pin's domain), as in the kit's library header.
pub const SLEW_LOW: f64 = 0.2;
pub const SLEW_HIGH: f64 = 0.8;
/// Delay threshold (fraction of the supply of the pin's domain) on inputs and outputs: a level
/// shifter's input and output thresholds are at half of two different supplies.
pub const DELAY_THRESHOLD: f64 = 0.5;
/// The largest transient step is the stop time over this; ngspice's step control, made
/// strict by [`ACCURACY_OPTIONS`], refines the edges. Measured on mux2i_1 against 2000
/// points at default tolerances: delays and transitions within 1 % (or 0.1 ps), 9x faster.
const TRANSIENT_POINTS: f64 = 200.0;
/// Tighter step control than ngspice's defaults (reltol 1e-3, trtol 7), and the KLU sparse
/// solver: on the R+C netlists (two to three times the equations of the C-only ones) ngspice's
/// own SPARSE solver spent most of fa28_1's and fa28_2's analysis factoring. Judged on every
/// cell at tt and ss against the tables before it (docs/bench/charz.md): no entry moved by
/// more than 0.11 %. Device bypass (`bypass=1`) was tried and left out: with it one transition
/// moved by 0.51 %, past the 0.5 % a change of speed may move an entry.
const ACCURACY_OPTIONS: &str = ".option reltol=1e-5 trtol=0.5 klu";
/// Marker that starts every result line.
pub const RESULT_MARKER: &str = "@@";

/// What an input pin does during a simulation.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Drive {
    Level(bool),
    /// A linear ramp whose 20-80 % time is `slew_ns`.
    Ramp {
        edge: Edge,
        slew_ns: f64,
    },
}

/// A quantity to measure.
#[derive(Debug, Clone, PartialEq)]
pub enum Quantity {
    /// 50 % of the input's edge to 50 % of the output's edge, seconds.
    Delay {
        input: String,
        input_edge: Edge,
        output: String,
        output_edge: Edge,
    },
    /// 20-80 % time of the output's edge, seconds.
    Transition { output: String, edge: Edge },
    /// Charge delivered by the VPWR source from the ramp start to the end, coulombs.
    SupplyCharge,
    /// Charge delivered by the low-supply (VDDL) source of a level shifter, likewise.
    LowSupplyCharge,
    /// Charge delivered by an input's source from the ramp start to the end, coulombs.
    InputCharge { input: String },
    /// DC current delivered by the VPWR source, amperes (operating point only).
    SupplyCurrent,
    /// DC current delivered by the low-supply (VDDL) source of a level shifter, likewise.
    LowSupplyCurrent,
    /// Voltage of an output at a time, volts (transient only).
    Level { output: String, at_ns: f64 },
}

/// A named measurement of one simulation.
#[derive(Debug, Clone, PartialEq)]
pub struct Measure {
    /// Lowercase identifier, unique within its simulation.
    pub name: &'static str,
    pub quantity: Quantity,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Analysis {
    Transient { stop_ns: f64 },
    OperatingPoint,
}

/// Where a simulation belongs, for collecting results and for error messages.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct SimLabel {
    pub procedure: &'static str,
    pub output: Option<String>,
    pub input: Option<String>,
    pub input_edge: Option<Edge>,
    pub output_edge: Option<Edge>,
    /// (slew index, load index) in the table grid.
    pub point: Option<(usize, usize)>,
    pub state: InputState,
}

impl std::fmt::Display for SimLabel {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{}", self.procedure)?;
        if let (Some(i), Some(o)) = (&self.input, &self.output) {
            write!(f, " arc {i}->{o}")?;
        } else if let Some(i) = &self.input {
            write!(f, " pin {i}")?;
        }
        if let Some(e) = self.input_edge {
            write!(f, " input {}", e.name())?;
        }
        if let Some((s, l)) = self.point {
            write!(f, " index (slew {s}, load {l})")?;
        }
        write!(
            f,
            " state {}",
            super::function::state_condition(&self.state)
        )
    }
}

/// One simulation of the session.
#[derive(Debug, Clone, PartialEq)]
pub struct Sim {
    pub label: SimLabel,
    pub analysis: Analysis,
    pub drives: BTreeMap<String, Drive>,
    /// Load on each output, pF.
    pub loads_pf: BTreeMap<String, f64>,
    pub measures: Vec<Measure>,
}

fn source(pin: &str) -> String {
    format!("vin_{pin}").to_lowercase()
}
fn input_node(pin: &str) -> String {
    format!("in_{pin}").to_lowercase()
}
fn output_node(pin: &str) -> String {
    format!("out_{pin}").to_lowercase()
}
fn load_cap(pin: &str) -> String {
    format!("cload_{pin}").to_lowercase()
}

/// PULSE parameters `[v1 v2 td tr tf pw per]` (seconds) for a drive of a pin whose domain's
/// supply is `vdd`.
fn pulse(drive: Drive, vdd: f64) -> String {
    let (v1, v2, ramp_s) = match drive {
        Drive::Level(high) => {
            let v = if high { vdd } else { 0.0 };
            (v, v, 1e-12)
        }
        Drive::Ramp { edge, slew_ns } => {
            let full = slew_ns / (SLEW_HIGH - SLEW_LOW) * 1e-9;
            match edge {
                Edge::Rise => (0.0, vdd, full),
                Edge::Fall => (vdd, 0.0, full),
            }
        }
    };
    format!(
        "[ {v1} {v2} {:e} {ramp_s:e} {ramp_s:e} 1 2 ]",
        RAMP_START_NS * 1e-9
    )
}

/// The `meas` (or `let`) line computing `m` into vector `vector`; `volts` gives the supply of
/// a pin's domain, which its thresholds are fractions of.
fn measure_line(m: &Measure, vector: &str, volts: &dyn Fn(&str) -> f64) -> String {
    // The input makes one edge; the output's edge is its last crossing: an output that glitches
    // through a threshold first (ha_1's COUT dips to 0.71 V before it falls) has its first
    // crossing in the glitch, not in the edge.
    let cross = |e: Edge| if e == Edge::Rise { "rise=1" } else { "fall=1" };
    let last = |e: Edge| if e == Edge::Rise { "rise=LAST" } else { "fall=LAST" };
    let from = RAMP_START_NS * 1e-9;
    match &m.quantity {
        Quantity::Delay {
            input,
            input_edge,
            output,
            output_edge,
        } => format!(
            "meas tran {vector} trig v({}) val={} {} targ v({}) val={} {}",
            input_node(input),
            DELAY_THRESHOLD * volts(input),
            cross(*input_edge),
            output_node(output),
            DELAY_THRESHOLD * volts(output),
            last(*output_edge)
        ),
        Quantity::Transition { output, edge } => {
            let (first, second) = match edge {
                Edge::Rise => (SLEW_LOW, SLEW_HIGH),
                Edge::Fall => (SLEW_HIGH, SLEW_LOW),
            };
            let node = output_node(output);
            let vdd = volts(output);
            format!(
                "meas tran {vector} trig v({node}) val={} {} targ v({node}) val={} {}",
                first * vdd,
                last(*edge),
                second * vdd,
                last(*edge)
            )
        }
        Quantity::SupplyCharge => format!("meas tran {vector} integ i(vpwr_source) from={from:e}"),
        Quantity::LowSupplyCharge => format!("meas tran {vector} integ i(vddl_source) from={from:e}"),
        Quantity::InputCharge { input } => format!(
            "meas tran {vector} integ i({}) from={from:e}",
            source(input)
        ),
        Quantity::SupplyCurrent => format!("let {vector} = i(vpwr_source)"),
        Quantity::LowSupplyCurrent => format!("let {vector} = i(vddl_source)"),
        Quantity::Level { output, at_ns } => format!(
            "meas tran {vector} find v({}) at={:e}",
            output_node(output),
            at_ns * 1e-9
        ),
    }
}

/// The whole deck for `sims` on `cell` at `corner`. A level shifter's low supply pin has a
/// source of its own at the corner's `low_volts`; each input swings to, and each output is
/// measured against, the supply of its domain ([`CellSpec::pin_volts`]).
pub fn render(spec: &CellSpec, cell: &Subckt, corner: &Corner, sims: &[Sim]) -> Result<String> {
    spec.check_corner(corner)?;
    let vdd = corner.supply_volts;
    let volts = |pin: &str| spec.pin_volts(pin, corner);
    let mut d = String::new();
    writeln!(
        d,
        "* gatelabs characterization of {} at {}",
        spec.name,
        corner.name()
    )?;
    d.push_str(&crate::models::spice_models(corner));
    writeln!(d, "{}", cell.text)?;
    writeln!(d, "{ACCURACY_OPTIONS}")?;
    writeln!(d, ".temp {}", corner.temperature_c)?;
    writeln!(d, "vpwr_source vpwr 0 {vdd}")?;
    writeln!(d, "vgnd_source vgnd 0 0")?;
    if let Some(low) = corner.low_volts {
        writeln!(d, "vddl_source vddl 0 {low}")?;
    }
    let mut nodes = Vec::new();
    for pin in &cell.pins {
        let node = if spec.inputs.iter().any(|p| p.eq_ignore_ascii_case(pin)) {
            input_node(pin)
        } else if spec
            .outputs
            .iter()
            .any(|o| o.name.eq_ignore_ascii_case(pin))
        {
            output_node(pin)
        } else if spec.supplies.low_power.as_deref().is_some_and(|l| pin.eq_ignore_ascii_case(l)) {
            "vddl".into()
        } else if pin.eq_ignore_ascii_case(&spec.supplies.power)
            || pin.eq_ignore_ascii_case(&spec.supplies.nwell)
        {
            "vpwr".into()
        } else if pin.eq_ignore_ascii_case(&spec.supplies.ground)
            || pin.eq_ignore_ascii_case(&spec.supplies.pwell)
        {
            "vgnd".into()
        } else {
            bail!(
                "subckt {} pin {pin} is neither an input, an output nor a supply of the cell",
                cell.name
            );
        };
        nodes.push(node);
    }
    for pin in &spec.inputs {
        if !cell.pins.iter().any(|p| p.eq_ignore_ascii_case(pin)) {
            bail!("input {pin} is not a pin of subckt {}", cell.name);
        }
        writeln!(
            d,
            "{} {} 0 pulse(0 0 0 1p 1p 1 2)",
            source(pin),
            input_node(pin)
        )?;
    }
    for out in &spec.outputs {
        if !cell.pins.iter().any(|p| p.eq_ignore_ascii_case(&out.name)) {
            bail!("output {} is not a pin of subckt {}", out.name, cell.name);
        }
        writeln!(d, "{} {} 0 1f", load_cap(&out.name), output_node(&out.name))?;
    }
    writeln!(d, "xdut {} {}", nodes.join(" "), cell.name)?;
    writeln!(d, ".control")?;
    for (index, sim) in sims.iter().enumerate() {
        for (pin, drive) in &sim.drives {
            writeln!(d, "alter @{}[pulse] = {}", source(pin), pulse(*drive, volts(pin)))?;
        }
        for (pin, load) in &sim.loads_pf {
            writeln!(d, "alter {} = {:e}", load_cap(pin), load * 1e-12)?;
        }
        match sim.analysis {
            Analysis::Transient { stop_ns } => writeln!(
                d,
                "tran {:e} {:e}",
                stop_ns * 1e-9 / TRANSIENT_POINTS,
                stop_ns * 1e-9
            )?,
            Analysis::OperatingPoint => writeln!(d, "op")?,
        }
        for m in &sim.measures {
            let vector = format!("r_{}", m.name);
            writeln!(d, "{}", measure_line(m, &vector, &volts))?;
            writeln!(d, "echo \"{RESULT_MARKER} {index} {} $&{vector}\"", m.name)?;
        }
        writeln!(d, "destroy all")?;
    }
    writeln!(d, "rusage")?;
    writeln!(d, ".endc")?;
    writeln!(d, ".end")?;
    Ok(d)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::arcs::Edge;
    use crate::charz::{OutputSpec, SupplyPins};

    /// An up-shifter (A in VDDL, SLEEP and X on VPWR) or, with `down`, a down-shifter.
    fn shifter(down: bool) -> (CellSpec, Subckt) {
        let mut supplies = SupplyPins::for_pins(&["A".into(), "SLEEP".into(), "VDDL".into(), "VGND".into(), "VNB".into(), "VPWR".into(), "X".into()]);
        supplies.low_output = down;
        let spec = CellSpec {
            name: "ls".into(),
            inputs: vec!["A".into(), "SLEEP".into()],
            outputs: vec![OutputSpec { name: "X".into(), function: "A&!SLEEP".into() }],
            netlist: std::path::PathBuf::new(),
            supplies,
            area: 1.0,
        };
        let cell = Subckt::parse(".subckt ls A SLEEP VDDL VGND VNB VPWR X\n.ends\n", "ls").unwrap();
        (spec, cell)
    }

    fn delay_sim(spec: &CellSpec) -> Sim {
        let mut drives = BTreeMap::new();
        drives.insert("A".to_string(), Drive::Ramp { edge: Edge::Rise, slew_ns: 0.06 });
        drives.insert("SLEEP".to_string(), Drive::Level(false));
        Sim {
            label: SimLabel::default(),
            analysis: Analysis::Transient { stop_ns: 5.0 },
            drives,
            loads_pf: [("X".to_string(), 0.001)].into_iter().collect(),
            measures: vec![
                Measure { name: "delay", quantity: Quantity::Delay { input: "A".into(), input_edge: Edge::Rise, output: spec.outputs[0].name.clone(), output_edge: Edge::Rise } },
                Measure { name: "transition", quantity: Quantity::Transition { output: "X".into(), edge: Edge::Rise } },
                Measure { name: "low_supply_charge", quantity: Quantity::LowSupplyCharge },
            ],
        }
    }

    #[test]
    fn a_level_shifters_low_supply_has_its_own_source_and_each_pin_its_domains_thresholds() {
        let (spec, cell) = shifter(false);
        let corner = Corner::typical().with_low_volts(1.2);
        let deck = render(&spec, &cell, &corner, &[delay_sim(&spec)]).unwrap();
        assert!(deck.contains("vddl_source vddl 0 1.2\n") && deck.contains("vpwr_source vpwr 0 1.8\n"), "{deck}");
        assert!(deck.contains("xdut in_a in_sleep vddl vgnd vgnd vpwr out_x ls"), "{deck}");
        // A ramps to VDDL, SLEEP is held at 0 of VPWR; delay from VDDL/2 to VPWR/2, slew 20-80 % of VPWR.
        assert!(deck.contains("alter @vin_a[pulse] = [ 0 1.2 "), "{deck}");
        assert!(deck.contains("trig v(in_a) val=0.6 rise=1 targ v(out_x) val=0.9 rise=LAST"), "{deck}");
        assert!(deck.contains("trig v(out_x) val=0.36000000000000004 rise=LAST targ v(out_x) val=1.4400000000000002 rise=LAST"), "{deck}");
        assert!(deck.contains("integ i(vddl_source)"), "{deck}");
        // A down-shifter: A on VPWR, X in VDDL.
        let (down, cell) = shifter(true);
        let deck = render(&down, &cell, &corner, &[delay_sim(&down)]).unwrap();
        assert!(deck.contains("alter @vin_a[pulse] = [ 0 1.8 ") && deck.contains("val=0.9 rise=1 targ v(out_x) val=0.6 rise=LAST"), "{deck}");
        // A shifter's corner must give VDDL a voltage, never above VPWR; a one-supply cell's none.
        assert!(render(&spec, &cell, &Corner::typical(), &[]).unwrap_err().to_string().contains("gives it no voltage"));
        let high = Corner::new(crate::charz::corner::Process::Ss, 27.0).with_low_volts(1.8);
        assert!(render(&spec, &cell, &high, &[]).unwrap_err().to_string().contains("above VPWR"));
        let mut plain = spec.clone();
        plain.supplies.low_power = None;
        assert!(plain.check_corner(&corner).unwrap_err().to_string().contains("has no low supply"));
        assert_eq!(spec.corners(&[Corner::typical()]).len(), 5);
        assert_eq!(plain.corners(&[corner]), vec![Corner::typical()]);
    }
}
