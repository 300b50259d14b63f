//! Characterization with our own ngspice runs, and the Liberty and Verilog views built from it.
//!
//! A [`CellSpec`] says what to characterize; [`characterize`] runs one ngspice session for one
//! cell at one [`Corner`] and returns a [`CellCharacterization`]; [`liberty`] writes libraries,
//! [`runner`] runs many (cell, corner) jobs in parallel, [`interpolation`] re-simulates a
//! table point to check a library, [`verilog`] writes and checks functional models.
//!
//! Module map: [`corner`] (PVT and names), [`function`] (Boolean functions), [`netlist`]
//! (subckt reading), [`arcs`] (sensitization), [`table`] (index grids, lookup), [`deck`]
//! (ngspice deck), [`session`] (running ngspice), [`measure`] (reading results back),
//! [`procedures`] (the measurement units), [`liberty_reader`] (reading tables back).
pub mod arcs;
pub mod corner;
pub mod deck;
pub mod function;
pub mod interpolation;
pub mod liberty;
pub mod liberty_reader;
pub mod measure;
pub mod netlist;
pub mod procedures;
pub mod runner;
pub mod session;
pub mod table;
pub mod verilog;

use anyhow::{bail, Context, Result};
use arcs::{ArcPlan, TimingSense};
use corner::Corner;
use function::InputState;
use netlist::Subckt;
use serde::{Deserialize, Serialize};
use session::SessionTiming;
use std::path::{Path, PathBuf};
use table::{Table, TableGrid, TableSize};

/// An output pin and its Boolean function in Liberty syntax.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct OutputSpec {
    pub name: String,
    pub function: String,
}

/// Names of the supply pins of the subckt.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SupplyPins {
    pub power: String,
    pub ground: String,
    pub nwell: String,
    pub pwell: String,
    /// The low supply of a level shifter (its inputs' domain, or with `low_output` its
    /// outputs'), driven at the corner's `low_volts` (each of
    /// [`corner::LOW_SUPPLY_VOLTS`] that the corner's supply allows).
    #[serde(default)]
    pub low_power: Option<String>,
    /// The cell taps its nwell to `power` inside (no separate nwell pin).
    #[serde(default)]
    pub nwell_tied: bool,
    /// A down-shifter: the outputs are in the `low_power` domain, the inputs on `power`.
    #[serde(default)]
    pub low_output: bool,
}

impl SupplyPins {
    /// The supplies of a cell whose subckt has `pins`: the default names, plus the low
    /// supply when the cell has one, and no nwell pin when the cell ties its own.
    pub fn for_pins(pins: &[String]) -> SupplyPins {
        let mut s = SupplyPins::default();
        s.low_power = pins.iter().find(|p| p.as_str() == crate::tech::VDDL_NET).cloned();
        s.nwell_tied = !pins.iter().any(|p| *p == s.nwell);
        s
    }
}

impl Default for SupplyPins {
    fn default() -> Self {
        SupplyPins {
            power: "VPWR".into(),
            ground: "VGND".into(),
            nwell: "VPB".into(),
            pwell: "VNB".into(),
            low_power: None,
            nwell_tied: false,
            low_output: false,
        }
    }
}

/// What to characterize: a combinational cell and its extracted netlist.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellSpec {
    /// Cell name; also the name of the `.subckt` in the netlist.
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<OutputSpec>,
    /// SPICE file holding `.subckt <name> <pins>`.
    pub netlist: PathBuf,
    #[serde(default)]
    pub supplies: SupplyPins,
    /// Cell area, um^2.
    pub area: f64,
}

impl CellSpec {
    /// Whether `pin` (an input or an output) is in the low-supply (VDDL) domain: an
    /// up-shifter's data inputs (its isolation enable comes from the always-on VPWR domain),
    /// a down-shifter's outputs; no pin of a cell with one supply.
    pub fn in_low_domain(&self, pin: &str) -> bool {
        if self.supplies.low_power.is_none() {
            return false;
        }
        let output = self.outputs.iter().any(|o| o.name.eq_ignore_ascii_case(pin));
        if self.supplies.low_output {
            output
        } else {
            !output && !pin.eq_ignore_ascii_case(liberty::ISOLATION_ENABLE_PIN)
        }
    }

    /// The supply of `pin`'s domain at `corner`, V: the level a high input is driven to and
    /// an output swings to, and what delay and slew thresholds are fractions of.
    /// A job checks that a corner has a low supply exactly when the cell has one ([`Job::new`]).
    pub fn pin_volts(&self, pin: &str, corner: &Corner) -> f64 {
        if self.in_low_domain(pin) {
            corner.low_volts.expect("a level shifter's corner has a low supply (Job::new checks)")
        } else {
            corner.supply_volts
        }
    }

    /// The corners `self` is characterized at for `corners`: a level shifter's at each of
    /// their low supplies ([`Corner::low_supply_corners`]), any other cell's as given.
    pub fn corners(&self, corners: &[Corner]) -> Vec<Corner> {
        if self.supplies.low_power.is_some() {
            corners.iter().flat_map(Corner::low_supply_corners).collect()
        } else {
            corners.iter().map(|c| c.without_low_volts()).collect()
        }
    }

    /// Fail unless `corner` has a low supply exactly when the cell has one.
    pub fn check_corner(&self, corner: &Corner) -> Result<()> {
        match (&self.supplies.low_power, corner.low_volts) {
            (Some(pin), None) => bail!(
                "{} has a low supply ({pin}) but corner {} gives it no voltage",
                self.name,
                corner.name()
            ),
            (None, Some(_)) => bail!(
                "{} has no low supply but corner {} has one",
                self.name,
                corner.name()
            ),
            (Some(_), Some(v)) if v > corner.supply_volts + 1e-9 => bail!(
                "{} at {}: the low supply is above VPWR",
                self.name,
                corner.name()
            ),
            _ => Ok(()),
        }
    }

    /// Read a spec from a JSON file.
    pub fn from_json_file(path: &Path) -> Result<CellSpec> {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))
    }
}

/// How to characterize.
#[derive(Debug, Clone)]
pub struct CharOptions {
    pub table_size: TableSize,
    /// Build folder; each job gets its own subfolder with the deck and the ngspice log.
    pub work_dir: PathBuf,
}

impl CharOptions {
    pub fn new(table_size: TableSize, work_dir: &Path) -> CharOptions {
        CharOptions {
            table_size,
            work_dir: work_dir.to_path_buf(),
        }
    }
}

/// One cell at one corner, prepared for planning simulations.
pub struct Job<'a> {
    pub spec: &'a CellSpec,
    pub corner: Corner,
    pub subckt: Subckt,
    /// Weakest output drive, x1-inverter units.
    pub drive: f64,
    pub grid: TableGrid,
    pub arcs: Vec<ArcPlan>,
}

impl<'a> Job<'a> {
    pub fn new(spec: &'a CellSpec, corner: Corner, table_size: TableSize) -> Result<Job<'a>> {
        if spec.outputs.is_empty() {
            bail!("cell {} has no outputs", spec.name);
        }
        spec.check_corner(&corner)?;
        let subckt = Subckt::load(&spec.netlist, &spec.name)?;
        let drive = spec
            .outputs
            .iter()
            .map(|o| subckt.drive_strength(&o.name))
            .fold(f64::INFINITY, f64::min);
        Ok(Job {
            spec,
            corner,
            grid: TableGrid::for_drive(table_size, drive),
            arcs: arcs::plan_arcs(spec)?,
            subckt,
            drive,
        })
    }

    /// `cell at corner`, for messages.
    pub fn context(&self) -> String {
        format!("{} at {}", self.spec.name, self.corner.name())
    }

    /// Run `sims` in one ngspice session in `dir`, then each arc simulation whose output edge
    /// was not complete at its stop again with a longer stop, in a session of their own
    /// (`dir/settle<k>`), up to [`procedures::SETTLE_RETRIES`] times.
    pub fn simulate(
        &self,
        sims: &[deck::Sim],
        dir: &Path,
    ) -> Result<(Vec<measure::SimOutcome>, SessionTiming)> {
        let (mut outcomes, mut timing) = self.simulate_once(sims, dir)?;
        for round in 1..=procedures::SETTLE_RETRIES {
            let late: Vec<usize> = (0..outcomes.len()).filter(|&k| procedures::unsettled(self, &outcomes[k])).collect();
            if late.is_empty() {
                break;
            }
            let again: Vec<deck::Sim> = late.iter().map(|&k| procedures::stretched(&outcomes[k].sim, procedures::SETTLE_STRETCH)).collect();
            let (redone, t) = self.simulate_once(&again, &dir.join(format!("settle{round}")))?;
            for (k, o) in late.into_iter().zip(redone) {
                outcomes[k] = o;
            }
            timing.wall_seconds += t.wall_seconds;
            timing.analysis_seconds += t.analysis_seconds;
            timing.elapsed_seconds += t.elapsed_seconds;
            timing.simulations += t.simulations;
        }
        Ok((outcomes, timing))
    }

    /// Run `sims` in one ngspice session in `dir`.
    fn simulate_once(
        &self,
        sims: &[deck::Sim],
        dir: &Path,
    ) -> Result<(Vec<measure::SimOutcome>, SessionTiming)> {
        let text = deck::render(self.spec, &self.subckt, &self.corner, sims)?;
        let (stdout, timing) = session::run(&text, dir, sims.len())?;
        let outcomes = measure::collect(&stdout, sims, &self.context());
        if !sims.is_empty() && outcomes.iter().all(|o| o.values.is_empty()) {
            bail!(
                "ngspice produced no results for {}; see {}",
                self.context(),
                dir.join("ngspice.log").display()
            );
        }
        Ok((outcomes, timing))
    }
}

/// One arc's tables, in one side state or (the default arc) worst over all of them.
/// Delays and transitions in ns, energies in pJ.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct TimingArc {
    pub output: String,
    pub input: String,
    /// Measured: how the output moved with the input, in this state or over all states.
    pub sense: TimingSense,
    /// The side-input state (every input but `input`), None for the default arc.
    pub when: Option<InputState>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    /// Internal energy per output rise (Liberty `rise_power`).
    pub rise_energy: Table,
    /// Internal energy per output fall (Liberty `fall_power`).
    pub fall_energy: Table,
}

/// Input pin capacitance, pF.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct InputCapacitance {
    pub pin: String,
    pub rise_pf: f64,
    pub fall_pf: f64,
}

impl InputCapacitance {
    pub fn average_pf(&self) -> f64 {
        (self.rise_pf + self.fall_pf) / 2.0
    }
}

/// Leakage power in one static input state, nW.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LeakageState {
    pub state: InputState,
    pub power_nw: f64,
}

/// Everything measured for one cell at one corner.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellCharacterization {
    pub cell: CellSpec,
    pub corner: Corner,
    pub grid: TableGrid,
    pub arcs: Vec<TimingArc>,
    pub input_caps: Vec<InputCapacitance>,
    pub leakage: Vec<LeakageState>,
    pub timing: SessionTiming,
}

impl CellCharacterization {
    /// The default (worst over all side states) arc from `input` to `output`, if the function has one.
    pub fn arc(&self, input: &str, output: &str) -> Option<&TimingArc> {
        self.arcs
            .iter()
            .find(|a| a.input == input && a.output == output && a.when.is_none())
    }

    /// The arcs from `input` to `output` that hold in one side state each.
    pub fn state_arcs<'a>(&'a self, input: &'a str, output: &'a str) -> impl Iterator<Item = &'a TimingArc> + 'a {
        self.arcs
            .iter()
            .filter(move |a| a.input == input && a.output == output && a.when.is_some())
    }

    /// Average leakage over all input states, nW.
    pub fn average_leakage_nw(&self) -> f64 {
        self.leakage.iter().map(|l| l.power_nw).sum::<f64>() / self.leakage.len().max(1) as f64
    }
}

/// A job's expected cost, to start the costliest first: its planned simulations times its
/// transistors (ngspice's time per transient grows with both). 0 when it cannot be planned
/// (the job then fails, quickly, when run).
pub fn planned_cost(spec: &CellSpec, corner: &Corner, options: &CharOptions) -> usize {
    let Ok(job) = Job::new(spec, *corner, options.table_size) else {
        return 0;
    };
    let sims: usize = procedures::registered().iter().map(|p| p.plan(&job).len()).sum();
    sims * job.subckt.fets.len().max(1)
}

/// Characterize `spec` at `corner` in one ngspice session with every registered procedure.
pub fn characterize(
    spec: &CellSpec,
    corner: &Corner,
    options: &CharOptions,
) -> Result<CellCharacterization> {
    let job = Job::new(spec, *corner, options.table_size)?;
    let procedures = procedures::registered();
    let plans: Vec<Vec<deck::Sim>> = procedures.iter().map(|p| p.plan(&job)).collect();
    let all: Vec<deck::Sim> = plans.iter().flatten().cloned().collect();
    let dir = options
        .work_dir
        .join(format!("{}__{}", spec.name, corner.name()));
    let (outcomes, timing) = job.simulate(&all, &dir)?;
    let mut result = CellCharacterization {
        cell: spec.clone(),
        corner: *corner,
        grid: job.grid.clone(),
        arcs: Vec::new(),
        input_caps: Vec::new(),
        leakage: Vec::new(),
        timing,
    };
    let mut start = 0;
    for (procedure, plan) in procedures.iter().zip(&plans) {
        let mine = &outcomes[start..start + plan.len()];
        procedure
            .record(&job, mine, &mut result)
            .with_context(|| format!("{} of {}", procedure.name(), job.context()))?;
        start += plan.len();
    }
    Ok(result)
}
