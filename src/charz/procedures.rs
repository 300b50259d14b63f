//! The characterization procedures, each a small unit that plans its simulations and
//! records their results (CharLib style). [`registered`] lists them; a session runs the
//! simulations of all of them in one ngspice process.
use super::arcs::{ArcPlan, Edge, Sensitization, TimingSense};
use super::deck::{
    Analysis, Drive, Measure, Quantity, Sim, SimLabel, RAMP_START_NS, SLEW_HIGH, SLEW_LOW,
};
use super::function::{all_states, InputState};
use super::measure::SimOutcome;
use super::table::Table;
use super::{CellCharacterization, InputCapacitance, Job, LeakageState, TimingArc};
use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// One measurement procedure.
pub trait Procedure: Sync {
    fn name(&self) -> &'static str;
    /// The simulations it needs.
    fn plan(&self, job: &Job) -> Vec<Sim>;
    /// Fold the outcomes of exactly those simulations (same order) into the result.
    fn record(
        &self,
        job: &Job,
        outcomes: &[SimOutcome],
        into: &mut CellCharacterization,
    ) -> Result<()>;
}

/// All procedures, in the order they run.
pub fn registered() -> Vec<Box<dyn Procedure>> {
    vec![
        Box::new(ArcTiming),
        Box::new(PinCapacitance),
        Box::new(StateLeakage),
    ]
}

/// Where an arc simulation reads the output's final level, as a fraction of its stop time.
const END_FRACTION: f64 = 0.995;

/// How many times an arc simulation whose output edge is not complete at its stop is run
/// again ([`unsettled`], [`stretched`]), each time with a stop [`SETTLE_STRETCH`] times
/// longer: a level shifter's output on a low VDDL, or behind a slow contention flip, takes
/// far longer than [`settle_ns`]'s RC allows (lsdn_1's X at tt 27 C, VDDL 1.0 V, 0.18 pF:
/// 15.4 ns delay, 21.7 ns transition in the libraries of adf99f2, against a 14 ns window). An output still not there
/// after the last run fails as before ("did not switch").
pub const SETTLE_RETRIES: usize = 4;
/// The factor each retry stretches the stop time by.
pub const SETTLE_STRETCH: f64 = 4.0;

/// Whether an arc simulation (one with an output edge and its output's levels read) ended
/// with its output edge begun but not complete: the output started on the edge's side of
/// half its domain's supply and ended short of the far slew threshold. An output that
/// started on the wrong side (a circuit against its function) is not run again.
pub fn unsettled(job: &Job, outcome: &SimOutcome) -> bool {
    let label = &outcome.sim.label;
    let (Some(edge), Some(output)) = (label.output_edge, label.output.as_deref()) else {
        return false;
    };
    let (Ok(before), Ok(after)) = (outcome.value("level_before"), outcome.value("level_after")) else {
        return false;
    };
    let v = job.spec.pin_volts(output, &job.corner);
    match edge {
        Edge::Rise => before < v / 2.0 && after < SLEW_HIGH * v,
        Edge::Fall => before > v / 2.0 && after > SLEW_LOW * v,
    }
}

/// `sim` with its stop time `factor` times longer and its final level read as late.
pub fn stretched(sim: &Sim, factor: f64) -> Sim {
    let mut sim = sim.clone();
    if let Analysis::Transient { stop_ns } = &mut sim.analysis {
        *stop_ns *= factor;
        let end_ns = END_FRACTION * *stop_ns;
        for m in &mut sim.measures {
            if let (Quantity::Level { at_ns, .. }, "level_after") = (&mut m.quantity, m.name) {
                *at_ns = end_ns;
            }
        }
    }
    sim
}

/// Settling time after the input ramp: a margin plus a generous RC for the load.
fn settle_ns(load_pf: f64, drive: f64) -> f64 {
    const MARGIN_NS: f64 = 3.0;
    const WORST_X1_RESISTANCE_KOHM: f64 = 60.0;
    MARGIN_NS + WORST_X1_RESISTANCE_KOHM * load_pf / drive
}

fn ramp_ns(slew_ns: f64) -> f64 {
    slew_ns / (SLEW_HIGH - SLEW_LOW)
}

/// A transient with `input` ramping under `state`'s side inputs, every output at the
/// grid's smallest load except `loaded_output` at `load_pf`.
fn edge_sim(
    job: &Job,
    label: SimLabel,
    slew_ns: f64,
    loaded_output: &str,
    load_pf: f64,
    measures: Vec<Measure>,
) -> Sim {
    let input = label
        .input
        .clone()
        .expect("edge simulations name their input");
    let edge = label.input_edge.expect("edge simulations name their edge");
    let mut drives: BTreeMap<String, Drive> = label
        .state
        .iter()
        .filter(|(p, _)| **p != input)
        .map(|(p, v)| (p.clone(), Drive::Level(*v)))
        .collect();
    drives.insert(input, Drive::Ramp { edge, slew_ns });
    let loads_pf = job
        .spec
        .outputs
        .iter()
        .map(|o| {
            (
                o.name.clone(),
                if o.name == loaded_output {
                    load_pf
                } else {
                    job.grid.loads_pf[0]
                },
            )
        })
        .collect();
    let stop_ns = RAMP_START_NS + ramp_ns(slew_ns) + settle_ns(load_pf, job.drive);
    Sim {
        label,
        analysis: Analysis::Transient { stop_ns },
        drives,
        loads_pf,
        measures,
    }
}

/// The NLDM tables of a timing arc.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum TableKind {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl TableKind {
    pub fn liberty_name(self) -> &'static str {
        match self {
            TableKind::CellRise => "cell_rise",
            TableKind::CellFall => "cell_fall",
            TableKind::RiseTransition => "rise_transition",
            TableKind::FallTransition => "fall_transition",
        }
    }

    pub fn output_edge(self) -> Edge {
        match self {
            TableKind::CellRise | TableKind::RiseTransition => Edge::Rise,
            TableKind::CellFall | TableKind::FallTransition => Edge::Fall,
        }
    }

    fn measure_name(self) -> &'static str {
        match self {
            TableKind::CellRise | TableKind::CellFall => "delay",
            TableKind::RiseTransition | TableKind::FallTransition => "transition",
        }
    }
}

const ARC_TIMING: &str = "arc_timing";

/// The tables of one arc (or of one of its side states) while they are filled.
struct ArcTables {
    cell_rise: Table,
    cell_fall: Table,
    rise_transition: Table,
    fall_transition: Table,
    rise_energy: Table,
    fall_energy: Table,
}

impl ArcTables {
    fn new(job: &Job) -> ArcTables {
        let t = || Table::filled(&job.grid, f64::NEG_INFINITY);
        ArcTables {
            cell_rise: t(),
            cell_fall: t(),
            rise_transition: t(),
            fall_transition: t(),
            rise_energy: t(),
            fall_energy: t(),
        }
    }

    /// Keep the larger of each table entry and one simulation's values.
    fn update(&mut self, (i, j): (usize, usize), edge: Edge, delay: f64, transition: f64, energy: f64) {
        let (d, t, e) = match edge {
            Edge::Rise => (&mut self.cell_rise, &mut self.rise_transition, &mut self.rise_energy),
            Edge::Fall => (&mut self.cell_fall, &mut self.fall_transition, &mut self.fall_energy),
        };
        for (table, v) in [(d, delay), (t, transition), (e, energy)] {
            table.values[i][j] = table.values[i][j].max(v);
        }
    }

    fn into_arc(self, arc: &ArcPlan, sense: TimingSense, when: Option<InputState>) -> TimingArc {
        TimingArc {
            output: arc.output.clone(),
            input: arc.input.clone(),
            sense,
            when,
            cell_rise: self.cell_rise,
            cell_fall: self.cell_fall,
            rise_transition: self.rise_transition,
            fall_transition: self.fall_transition,
            rise_energy: self.rise_energy,
            fall_energy: self.fall_energy,
        }
    }
}

/// Delay, output transition and internal energy of every arc over the slew/load grid: one
/// set of tables per sensitizing side state, and the worst case over all of them (the
/// default arc). The timing sense of each state is measured: the output's level before
/// and after each input edge says which way it moved.
pub struct ArcTiming;

impl ArcTiming {
    /// The simulations of one arc at one slew/load point, restricted to those producing
    /// `output_edge` and, when given, to side state `side`.
    pub fn point_sims(
        job: &Job,
        arc: &ArcPlan,
        slew_ns: f64,
        load_pf: f64,
        point: Option<(usize, usize)>,
        output_edge: Option<Edge>,
        side: Option<&InputState>,
    ) -> Vec<Sim> {
        let mut sims = Vec::new();
        for sens in arc
            .sensitizations
            .iter()
            .filter(|s| side.is_none_or(|x| &s.side == x))
        {
            for input_edge in Edge::both() {
                let out_edge = sens.output_edge(input_edge);
                if output_edge.is_some_and(|e| e != out_edge) {
                    continue;
                }
                let label = SimLabel {
                    procedure: ARC_TIMING,
                    output: Some(arc.output.clone()),
                    input: Some(arc.input.clone()),
                    input_edge: Some(input_edge),
                    output_edge: Some(out_edge),
                    point,
                    state: sens.initial_state(&arc.input, input_edge),
                };
                let measures = vec![
                    Measure {
                        name: "delay",
                        quantity: Quantity::Delay {
                            input: arc.input.clone(),
                            input_edge,
                            output: arc.output.clone(),
                            output_edge: out_edge,
                        },
                    },
                    Measure {
                        name: "transition",
                        quantity: Quantity::Transition {
                            output: arc.output.clone(),
                            edge: out_edge,
                        },
                    },
                    Measure {
                        name: "supply_charge",
                        quantity: Quantity::SupplyCharge,
                    },
                ];
                let mut sim = edge_sim(job, label, slew_ns, &arc.output, load_pf, measures);
                if job.spec.supplies.low_power.is_some() {
                    sim.measures.push(Measure {
                        name: "low_supply_charge",
                        quantity: Quantity::LowSupplyCharge,
                    });
                }
                let Analysis::Transient { stop_ns } = sim.analysis else {
                    unreachable!("edge simulations are transients")
                };
                // ngspice cannot `find` at the very last time point: read just before it.
                let end_ns = END_FRACTION * stop_ns;
                for (name, at_ns) in [("level_before", RAMP_START_NS), ("level_after", end_ns)] {
                    sim.measures.push(Measure {
                        name,
                        quantity: Quantity::Level {
                            output: arc.output.clone(),
                            at_ns,
                        },
                    });
                }
                sims.push(sim);
            }
        }
        sims
    }

    /// The worst (largest) value of `kind` over outcomes, in ns.
    pub fn worst(outcomes: &[SimOutcome], kind: TableKind) -> Result<f64> {
        let mut worst: Option<f64> = None;
        for o in outcomes
            .iter()
            .filter(|o| o.sim.label.output_edge == Some(kind.output_edge()))
        {
            let v = o.value(kind.measure_name())? * 1e9;
            worst = Some(worst.map_or(v, |w| w.max(v)));
        }
        worst.ok_or_else(|| {
            anyhow!(
                "no simulation produced an output {}",
                kind.output_edge().name()
            )
        })
    }

    /// The way the output moved in a simulation (None: it did not cross half the supply of
    /// its domain).
    fn observed_edge(job: &Job, outcome: &SimOutcome) -> Result<Option<Edge>> {
        let output = outcome.sim.label.output.as_deref().expect("arc timing simulations name their output");
        let half = job.spec.pin_volts(output, &job.corner) / 2.0;
        let (before, after) = (outcome.value("level_before")?, outcome.value("level_after")?);
        Ok(match (before < half, after < half) {
            (true, false) => Some(Edge::Rise),
            (false, true) => Some(Edge::Fall),
            _ => None,
        })
    }

    /// Internal energy in pJ: the energy of every supply (a level shifter's VDDL too) minus
    /// the half C V^2 the Liberty switching power accounts for, V each output's domain's.
    fn internal_energy_pj(job: &Job, outcome: &SimOutcome) -> Result<f64> {
        let energy = supplied(job, outcome, "supply_charge", "low_supply_charge")? * 1e12;
        let switching: f64 = outcome
            .sim
            .loads_pf
            .iter()
            .map(|(pin, load)| 0.5 * load * job.spec.pin_volts(pin, &job.corner).powi(2))
            .sum();
        Ok(energy - switching)
    }
}

/// What the supplies delivered in one simulation: the charge (C, a transient) or current
/// (A, an operating point) measured as `main` on VPWR and as `low` on a level shifter's VDDL,
/// each times its voltage (J or W). Sources deliver negative charge.
fn supplied(job: &Job, outcome: &SimOutcome, main: &str, low: &str) -> Result<f64> {
    let mut delivered = -outcome.value(main)? * job.corner.supply_volts;
    if let Some(v) = job.corner.low_volts {
        delivered -= outcome.value(low)? * v;
    }
    Ok(delivered)
}

/// The side state of an arc simulation: its initial state without the arc's own input.
fn side_state(outcome: &SimOutcome, input: &str) -> InputState {
    let mut side = outcome.sim.label.state.clone();
    side.remove(input);
    side
}

impl Procedure for ArcTiming {
    fn name(&self) -> &'static str {
        ARC_TIMING
    }

    fn plan(&self, job: &Job) -> Vec<Sim> {
        let mut sims = Vec::new();
        for arc in &job.arcs {
            for (i, &slew) in job.grid.slews_ns.iter().enumerate() {
                for (j, &load) in job.grid.loads_pf.iter().enumerate() {
                    sims.extend(Self::point_sims(job, arc, slew, load, Some((i, j)), None, None));
                }
            }
        }
        sims
    }

    fn record(
        &self,
        job: &Job,
        outcomes: &[SimOutcome],
        into: &mut CellCharacterization,
    ) -> Result<()> {
        for arc in &job.arcs {
            let mine: Vec<&SimOutcome> = outcomes
                .iter()
                .filter(|o| {
                    o.sim.label.output.as_ref() == Some(&arc.output)
                        && o.sim.label.input.as_ref() == Some(&arc.input)
                })
                .collect();
            // Measured sense first: a circuit that does not do what the function says fails here.
            for o in &mine {
                let expected = o.sim.label.output_edge.expect("arc timing simulations carry their output edge");
                let seen = Self::observed_edge(job, o)?;
                if seen != Some(expected) {
                    bail!(
                        "{}: the output {} where the function says it should {} ({}): the circuit disagrees with the function",
                        o.sim.label,
                        seen.map_or("did not switch".to_string(), |e| format!("moved {}", e.name())),
                        expected.name(),
                        arc.output
                    );
                }
            }
            let mut all = ArcTables::new(job);
            let mut by_state: Vec<(InputState, ArcTables, Vec<bool>)> = arc
                .sensitizations
                .iter()
                .map(|s| (s.side.clone(), ArcTables::new(job), Vec::new()))
                .collect();
            for o in &mine {
                let label = &o.sim.label;
                let point = label.point.expect("arc timing simulations carry their point");
                let edge = label.output_edge.expect("arc timing simulations carry their output edge");
                let values = (o.value("delay")? * 1e9, o.value("transition")? * 1e9, Self::internal_energy_pj(job, o)?);
                let side = side_state(o, &arc.input);
                let (_, tables, follows) = by_state
                    .iter_mut()
                    .find(|(s, _, _)| *s == side)
                    .expect("every simulation is of a sensitizing state");
                follows.push(Some(edge) == label.input_edge);
                for t in [&mut all, tables] {
                    t.update(point, edge, values.0, values.1, values.2);
                }
            }
            let senses: Vec<TimingSense> = by_state
                .iter()
                .map(|(_, _, f)| TimingSense::combine(f.iter().copied()))
                .collect();
            let overall = TimingSense::combine(
                by_state.iter().flat_map(|(_, _, f)| f.iter().copied()),
            );
            into.arcs.push(all.into_arc(arc, overall, None));
            for ((side, tables, _), sense) in by_state.into_iter().zip(senses) {
                into.arcs.push(tables.into_arc(arc, sense, Some(side)));
            }
        }
        Ok(())
    }
}

/// Input pin capacitance from the charge the driving source delivers over one edge,
/// at the middle slew and the smallest load, worst case over sensitizing states (over every
/// state of the other inputs for an input no arc starts at).
pub struct PinCapacitance;

impl PinCapacitance {
    fn states(job: &Job, input: &str) -> Vec<InputState> {
        let mut states: Vec<InputState> = job
            .arcs
            .iter()
            .filter(|a| a.input == input)
            .flat_map(|a| {
                a.sensitizations
                    .iter()
                    .map(|s: &Sensitization| s.side.clone())
            })
            .collect();
        states.sort();
        states.dedup();
        if states.is_empty() {
            // No arc starts at this input (a complement input, a pin that only holds): every
            // state of the others, so the worst is the worst there is, not the first state's.
            let side: Vec<String> = job
                .spec
                .inputs
                .iter()
                .filter(|p| *p != input)
                .cloned()
                .collect();
            states = all_states(&side);
        }
        states
    }
}

impl Procedure for PinCapacitance {
    fn name(&self) -> &'static str {
        "pin_capacitance"
    }

    fn plan(&self, job: &Job) -> Vec<Sim> {
        let slew = job.grid.slews_ns[job.grid.slews_ns.len() / 2];
        let load = job.grid.loads_pf[0];
        let mut sims = Vec::new();
        for input in &job.spec.inputs {
            for side in Self::states(job, input) {
                for edge in Edge::both() {
                    let mut state = side.clone();
                    state.insert(input.clone(), edge.starts_high());
                    let label = SimLabel {
                        procedure: self.name(),
                        input: Some(input.clone()),
                        input_edge: Some(edge),
                        state,
                        ..Default::default()
                    };
                    let measures = vec![Measure {
                        name: "input_charge",
                        quantity: Quantity::InputCharge {
                            input: input.clone(),
                        },
                    }];
                    sims.push(edge_sim(
                        job,
                        label,
                        slew,
                        &job.spec.outputs[0].name,
                        load,
                        measures,
                    ));
                }
            }
        }
        sims
    }

    fn record(
        &self,
        job: &Job,
        outcomes: &[SimOutcome],
        into: &mut CellCharacterization,
    ) -> Result<()> {
        for input in &job.spec.inputs {
            let worst = |edge: Edge| -> Result<f64> {
                let mut worst = 0.0f64;
                for o in outcomes.iter().filter(|o| {
                    o.sim.label.input.as_ref() == Some(input)
                        && o.sim.label.input_edge == Some(edge)
                }) {
                    worst = worst.max(
                        o.value("input_charge")?.abs() / job.spec.pin_volts(input, &job.corner) * 1e12,
                    );
                }
                Ok(worst)
            };
            into.input_caps.push(InputCapacitance {
                pin: input.clone(),
                rise_pf: worst(Edge::Rise)?,
                fall_pf: worst(Edge::Fall)?,
            });
        }
        Ok(())
    }
}

/// Leakage power for every static input state, from the operating-point supply current.
pub struct StateLeakage;

impl Procedure for StateLeakage {
    fn name(&self) -> &'static str {
        "state_leakage"
    }

    fn plan(&self, job: &Job) -> Vec<Sim> {
        let mut measures = vec![Measure {
            name: "supply_current",
            quantity: Quantity::SupplyCurrent,
        }];
        if job.spec.supplies.low_power.is_some() {
            measures.push(Measure {
                name: "low_supply_current",
                quantity: Quantity::LowSupplyCurrent,
            });
        }
        all_states(&job.spec.inputs)
            .into_iter()
            .map(|state| Sim {
                drives: state
                    .iter()
                    .map(|(p, v)| (p.clone(), Drive::Level(*v)))
                    .collect(),
                loads_pf: BTreeMap::new(),
                analysis: Analysis::OperatingPoint,
                measures: measures.clone(),
                label: SimLabel {
                    procedure: self.name(),
                    state,
                    ..Default::default()
                },
            })
            .collect()
    }

    fn record(
        &self,
        job: &Job,
        outcomes: &[SimOutcome],
        into: &mut CellCharacterization,
    ) -> Result<()> {
        for o in outcomes {
            // Every supply's current times its voltage (VDDL's too), W to nW.
            let power_nw = supplied(job, o, "supply_current", "low_supply_current")? * 1e9;
            into.leakage.push(LeakageState {
                state: o.sim.label.state.clone(),
                power_nw,
            });
        }
        Ok(())
    }
}
