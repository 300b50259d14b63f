//! A lab definition: `labs/<lab>/lab.toml` names the cell, its signal pins, the outputs the
//! simulation checks with their level thresholds, and which inputs are complements of
//! others; the reference netlist (LVS) and Verilog model (expected outputs) are files it
//! points at. Paths in `lab.toml` are relative to the lab folder.
//!
//! ```toml
//! cell = "gatelabs__tg_1"
//! # template = "unithd"  # or "double"
//! # low_supply_volts = 1.0  # level shifters: VDDL, which the inputs swing to
//! # down_shifter = true     # ... unless the outputs are in the VDDL domain instead
//! # high_inputs = ["SLEEP"] # inputs on VPWR even so (an isolation enable)
//! # static_current_limit_na = 11.0  # level shifters: most current at rest, either supply
//! netlist = "../../cells/tg_1/tg_1.cdl"
//! model = "../../cells/tg_1/tg_1.v"
//! inputs = ["A", "EN", "EN_B"]
//!
//! [[outputs]]
//! name = "Y"
//! # vol_max = 0.10   # fractions of VDD; full swing unless stated
//! # voh_min = 0.90
//! # checked = true
//!
//! [complements]
//! EN_B = "EN"        # EN_B is always driven as !EN
//!
//! # [sizing]         # each device's total width may be drawn from `low` to `high` times
//! # low = 0.75       # the reference device's (defaults 0.75 and 1.5), rounded inward to
//! # high = 1.5       # the 5 nm grid and never below the kit's minimum width of the model
//! ```
//!
//! The lab's device list ([`Lab::devices`]) is the reference netlist's transistors as
//! netgen sees them (parallel fingers merged), each with the width range `[sizing]` gives:
//! the builder checks a student's strips against it, and LVS accepts a width inside it.
use crate::device_list::ListedDevice;
use crate::tech::{self, Device, Template};
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Full swing: a low output at most this fraction of VDD ...
pub const FULL_SWING_VOL: f64 = 0.10;
/// ... and a high output at least this fraction.
pub const FULL_SWING_VOH: f64 = 0.90;

/// Default `[sizing]`: a device may be drawn from 0.75 ...
pub const SIZING_LOW: f64 = 0.75;
/// ... to 1.5 times the reference device's total width.
pub const SIZING_HIGH: f64 = 1.5;

/// How far a device's total width may stray from the reference's: `[sizing]` of lab.toml.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    #[serde(default = "sizing_low")]
    pub low: f64,
    #[serde(default = "sizing_high")]
    pub high: f64,
}

fn sizing_low() -> f64 {
    SIZING_LOW
}
fn sizing_high() -> f64 {
    SIZING_HIGH
}

impl Default for Sizing {
    fn default() -> Sizing {
        Sizing { low: SIZING_LOW, high: SIZING_HIGH }
    }
}

impl Sizing {
    /// The allowed total width (nm, both ends included) of a `device` whose reference
    /// width is `w` nm: rounded inward to the grid, never below the kit's minimum width of
    /// the model.
    pub fn range(&self, device: Device, w: i64) -> (i64, i64) {
        let grid = tech::GRID as f64;
        // The small slack keeps an exact product (0.75 x 420 = 315) on its own grid step.
        let low = ((self.low * w as f64 / grid) - 1e-9).ceil() as i64 * tech::GRID;
        let high = ((self.high * w as f64 / grid) + 1e-9).floor() as i64 * tech::GRID;
        (low.max(device.model_min_width()), high)
    }
}

/// An output pin and the levels it must reach.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Output {
    pub name: String,
    /// Whether the simulation compares this output at all.
    #[serde(default = "yes")]
    pub checked: bool,
    /// Highest voltage, as a fraction of VDD, that counts as a 0.
    #[serde(default = "full_swing_vol")]
    pub vol_max: f64,
    /// Lowest voltage, as a fraction of VDD, that counts as a 1.
    #[serde(default = "full_swing_voh")]
    pub voh_min: f64,
}

fn unithd() -> String {
    "unithd".into()
}
fn yes() -> bool {
    true
}
fn full_swing_vol() -> f64 {
    FULL_SWING_VOL
}
fn full_swing_voh() -> f64 {
    FULL_SWING_VOH
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct LabFile {
    cell: String,
    #[serde(default = "unithd")]
    template: String,
    netlist: PathBuf,
    model: PathBuf,
    inputs: Vec<String>,
    outputs: Vec<Output>,
    #[serde(default)]
    complements: BTreeMap<String, String>,
    #[serde(default)]
    low_supply_volts: Option<f64>,
    #[serde(default)]
    down_shifter: bool,
    #[serde(default)]
    high_inputs: Vec<String>,
    #[serde(default)]
    static_current_limit_na: Option<f64>,
    #[serde(default)]
    sizing: Sizing,
}

/// A loaded, checked lab.
#[derive(Debug, Clone)]
pub struct Lab {
    /// The lab's short name, the folder name (`tg_1`).
    pub name: String,
    pub dir: PathBuf,
    /// Top cell and subckt name a submission must use (`gatelabs__tg_1`).
    pub cell: String,
    /// The cell frame: `unithd` or `double`, as in a symbolic source.
    pub template: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<Output>,
    /// Dependent input -> the input it is the complement of.
    pub complements: BTreeMap<String, String>,
    /// Reference netlist for LVS (CDL with X devices).
    pub netlist: PathBuf,
    /// Verilog model, the source of expected outputs.
    pub model: PathBuf,
    /// A level shifter's low supply (the `VDDL` port), V: the inputs swing to it ...
    pub low_supply_volts: Option<f64>,
    /// ... unless this is a down-shifter, whose outputs swing to it instead.
    pub down_shifter: bool,
    /// Inputs that swing to VPWR in a level-shifter lab all the same (an isolation enable);
    /// the contention sweep holds them at 0.
    pub high_inputs: Vec<String>,
    /// A level shifter's limit on the static current it draws from either supply at any
    /// point of the contention sweep, nA (every level-shifter lab states one).
    pub static_current_limit_na: Option<f64>,
    pub sizing: Sizing,
    /// The reference netlist's devices with their width ranges (see the module text).
    pub devices: Vec<ListedDevice>,
}

/// The labs folder shipped with the project.
pub fn default_labs_dir() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("labs")
}

impl Lab {
    /// Loads `<labs_dir>/<name>/lab.toml`.
    pub fn load(labs_dir: &Path, name: &str) -> Result<Lab> {
        let dir = labs_dir.join(name);
        let file = dir.join("lab.toml");
        if !file.is_file() {
            let known = Lab::names(labs_dir).join(", ");
            bail!("no lab `{name}`: {} does not exist (labs here: {known})", file.display());
        }
        let text = std::fs::read_to_string(&file).with_context(|| format!("reading {}", file.display()))?;
        let raw: LabFile = toml::from_str(&text).with_context(|| format!("{}", file.display()))?;
        let lab = Lab {
            name: name.to_string(),
            cell: raw.cell,
            template: raw.template,
            inputs: raw.inputs,
            outputs: raw.outputs,
            complements: raw.complements,
            netlist: dir.join(raw.netlist),
            model: dir.join(raw.model),
            low_supply_volts: raw.low_supply_volts,
            down_shifter: raw.down_shifter,
            high_inputs: raw.high_inputs,
            static_current_limit_na: raw.static_current_limit_na,
            sizing: raw.sizing,
            devices: Vec::new(),
            dir,
        };
        lab.validate().with_context(|| format!("{}", file.display()))?;
        let devices = lab.device_list().with_context(|| format!("{}", file.display()))?;
        Ok(Lab { devices, ..lab })
    }

    /// The reference netlist's devices, each with its width range, cited at its CDL line.
    fn device_list(&self) -> Result<Vec<ListedDevice>> {
        let devices = super::cdl::read_devices(&self.netlist, &self.cell)?;
        // Cited without the lab folder's `../..`.
        let file = std::fs::canonicalize(&self.netlist).unwrap_or_else(|_| self.netlist.clone());
        Ok(devices
            .into_iter()
            .map(|d| {
                let (w_min, w_max) = self.sizing.range(d.device, d.w);
                ListedDevice { name: d.name, device: d.device, gate: d.gate, drain: d.drain, source: d.source, w_min, w_max, l: d.l, reference_w: Some(d.w), file: file.clone(), line: d.line }
            })
            .collect())
    }

    /// Names of the labs under `labs_dir` (folders with a `lab.toml`), sorted.
    pub fn names(labs_dir: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(labs_dir)
            .into_iter()
            .flatten()
            .flatten()
            .filter(|e| e.path().join("lab.toml").is_file())
            .map(|e| e.file_name().to_string_lossy().into_owned())
            .collect();
        names.sort();
        names
    }

    fn validate(&self) -> Result<()> {
        self.frame()?;
        if self.inputs.is_empty() || self.outputs.is_empty() {
            bail!("a lab needs at least one input and one output");
        }
        let mut seen = std::collections::BTreeSet::new();
        for pin in self.signal_pins() {
            if !seen.insert(pin) {
                bail!("pin {pin} is listed twice");
            }
        }
        for (dependent, source) in &self.complements {
            for pin in [dependent, source] {
                if !self.inputs.contains(pin) {
                    bail!("complement {dependent} = !{source}: {pin} is not an input");
                }
            }
            if self.complements.contains_key(source) {
                bail!("complement {dependent} = !{source}: {source} is itself a complement");
            }
        }
        for o in &self.outputs {
            if !(0.0..1.0).contains(&o.vol_max) || !(0.0..=1.0).contains(&o.voh_min) || o.vol_max >= o.voh_min {
                bail!("output {}: need 0 <= vol_max < voh_min <= 1, found {} and {}", o.name, o.vol_max, o.voh_min);
            }
        }
        match (self.low_supply_volts, self.static_current_limit_na) {
            (Some(_), None) => bail!("a level-shifter lab (low_supply_volts) needs static_current_limit_na"),
            (None, Some(_)) => bail!("static_current_limit_na is for level-shifter labs (with low_supply_volts)"),
            (_, Some(limit)) if !(limit > 0.0) => bail!("static_current_limit_na must be above 0, found {limit}"),
            _ => {}
        }
        // The reference's own widths must lie in their ranges.
        if !(self.sizing.low > 0.0 && self.sizing.low <= 1.0 && self.sizing.high >= 1.0) {
            bail!("[sizing]: need 0 < low <= 1 <= high, found low = {} and high = {}", self.sizing.low, self.sizing.high);
        }
        for file in [&self.netlist, &self.model] {
            if !file.is_file() {
                bail!("{} does not exist", file.display());
            }
        }
        Ok(())
    }

    /// The template a submission must be drawn in.
    pub fn frame(&self) -> Result<Template> {
        match self.template.as_str() {
            "unithd" => Ok(tech::unithd()),
            "double" => Ok(tech::double_height()),
            other => bail!("template must be `unithd` or `double`, found `{other}`"),
        }
    }

    /// Inputs then outputs, in the order of `lab.toml`.
    pub fn signal_pins(&self) -> impl Iterator<Item = &str> {
        self.inputs.iter().chain(self.outputs.iter().map(|o| &o.name)).map(String::as_str)
    }

    /// The inputs the simulation drives freely; the others follow as complements.
    pub fn free_inputs(&self) -> Vec<&str> {
        self.inputs.iter().filter(|i| !self.complements.contains_key(*i)).map(String::as_str).collect()
    }

    /// Every legal input vector, one value per input in `inputs` order: the free inputs
    /// count up in binary (first free input most significant), complements follow.
    pub fn vectors(&self) -> Vec<Vec<bool>> {
        let free = self.free_inputs();
        (0..1u64 << free.len())
            .map(|code| {
                let value_of = |pin: &str| {
                    let k = free.iter().position(|f| *f == pin).expect("free input");
                    (code >> (free.len() - 1 - k)) & 1 == 1
                };
                self.inputs
                    .iter()
                    .map(|pin| match self.complements.get(pin) {
                        Some(source) => !value_of(source),
                        None => value_of(pin),
                    })
                    .collect()
            })
            .collect()
    }

    /// The skeleton handed to students: `skeleton.sym` and `skeleton.route`.
    pub fn skeleton(&self) -> (PathBuf, PathBuf) {
        (self.dir.join("skeleton.sym"), self.dir.join("skeleton.route"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lab(complements: &[(&str, &str)]) -> Lab {
        Lab {
            name: "t".into(),
            dir: PathBuf::new(),
            cell: "gatelabs__t".into(),
            template: "unithd".into(),
            inputs: vec!["A".into(), "EN".into(), "EN_B".into()],
            outputs: vec![Output { name: "Y".into(), checked: true, vol_max: 0.1, voh_min: 0.9 }],
            complements: complements.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect(),
            netlist: PathBuf::new(),
            model: PathBuf::new(),
            low_supply_volts: None,
            down_shifter: false,
            high_inputs: Vec::new(),
            static_current_limit_na: None,
            sizing: Sizing::default(),
            devices: Vec::new(),
        }
    }

    #[test]
    fn complements_are_driven_as_the_inverse_of_their_source() {
        let vectors = lab(&[("EN_B", "EN")]).vectors();
        assert_eq!(
            vectors,
            [[false, false, true], [false, true, false], [true, false, true], [true, true, false]]
        );
        assert_eq!(lab(&[]).vectors().len(), 8);
    }

    #[test]
    fn every_level_shifter_lab_states_a_static_current_limit() {
        let shifter = Lab { low_supply_volts: Some(1.0), ..lab(&[]) };
        assert!(shifter.validate().unwrap_err().to_string().contains("needs static_current_limit_na"));
        let zero = Lab { static_current_limit_na: Some(0.0), ..shifter.clone() };
        assert!(zero.validate().unwrap_err().to_string().contains("must be above 0"));
        let stray = Lab { static_current_limit_na: Some(11.0), ..lab(&[]) };
        assert!(stray.validate().unwrap_err().to_string().contains("is for level-shifter labs"));
        for name in Lab::names(&default_labs_dir()) {
            let loaded = Lab::load(&default_labs_dir(), &name).unwrap();
            assert_eq!(loaded.low_supply_volts.is_some(), loaded.static_current_limit_na.is_some(), "{name}");
        }
    }

    #[test]
    fn a_width_range_is_rounded_inward_and_kept_above_the_kit_minimum() {
        let default = Sizing::default();
        // 0.75 x 0.42 = 0.315 is below the models' 0.36 and 0.42 um minimums.
        assert_eq!(default.range(Device::Nfet, 420), (360, 630));
        assert_eq!(default.range(Device::PfetHvt, 420), (360, 630));
        assert_eq!(default.range(Device::NfetLvt, 500), (420, 750));
        assert_eq!(default.range(Device::PfetHvt, 640), (480, 960));
        // 0.75 x 0.65 = 0.4875 rounds up, 1.5 x 0.65 = 0.975 is on the grid.
        assert_eq!(default.range(Device::Nfet, 650), (490, 975));
        assert_eq!(Sizing { low: 0.9, high: 1.1 }.range(Device::PfetHvt, 1000), (900, 1100));
        let raw: LabFile = toml::from_str("cell='c'\nnetlist='n'\nmodel='m'\ninputs=['A']\n[[outputs]]\nname='Y'\n[sizing]\nhigh=2.0\n").unwrap();
        assert_eq!(raw.sizing, Sizing { low: SIZING_LOW, high: 2.0 });
    }

    #[test]
    fn every_lab_lists_its_netlist_devices_with_fingers_merged() {
        let lab = Lab::load(&default_labs_dir(), "tg_1").unwrap();
        let lines: Vec<String> = lab.devices.iter().map(|d| d.statement()).collect();
        assert_eq!(lines, ["device MN n g=EN d=A s=Y w=0.36..0.63 l=0.15", "device MP p g=EN_B d=Y s=A w=0.48..0.96 l=0.15"]);
        let fa = Lab::load(&default_labs_dir(), "fa28_1").unwrap();
        let cout = fa.devices.iter().find(|d| d.name == "MNC1").unwrap();
        assert_eq!((cout.w_min, cout.w_max), (630, 1260), "two fingers of 0.42 um: 0.84 um in all");
        assert!(fa.devices.iter().all(|d| d.name != "MNC2"));
    }

    #[test]
    fn full_swing_is_the_default_threshold() {
        let raw: LabFile =
            toml::from_str("cell='c'\nnetlist='n'\nmodel='m'\ninputs=['A']\n[[outputs]]\nname='Y'\n").unwrap();
        assert_eq!(raw.outputs[0].vol_max, FULL_SWING_VOL);
        assert_eq!(raw.outputs[0].voh_min, FULL_SWING_VOH);
        assert!(raw.outputs[0].checked);
    }
}
