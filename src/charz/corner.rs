//! Process/voltage/temperature corners and the kit-style names derived from them.
//!
//! The kit names libraries `<prefix>__<process>_<temp>C_<volt>`, e.g. `tt_025C_1v80` and
//! `ss_n40C_1v60`: temperature as three digits with `n` for negative, voltage with `v`
//! for the decimal point. A level shifter's corner also fixes its low supply (VDDL), named
//! after it: `tt_027C_1v80_vddl1v20` ([`Corner::low_supply_corners`]).
use serde::{Deserialize, Serialize};

/// The FET model corner of the combined SKY130 models.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize, clap::ValueEnum)]
#[serde(rename_all = "lowercase")]
pub enum Process {
    Ff,
    Tt,
    Ss,
}

impl Process {
    /// The kit's name for it (also the suffix of `parameters_fet_<name>.spice`).
    pub fn name(self) -> &'static str {
        match self {
            Process::Ff => "ff",
            Process::Tt => "tt",
            Process::Ss => "ss",
        }
    }

    /// The supply voltage this project pairs with the process (slow-low, fast-high).
    pub fn supply_volts(self) -> f64 {
        match self {
            Process::Ff => 1.95,
            Process::Tt => 1.80,
            Process::Ss => 1.60,
        }
    }
}

/// One characterization corner.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Corner {
    pub process: Process,
    pub temperature_c: f64,
    pub supply_volts: f64,
    /// The low supply (VDDL) of a level shifter, V; None for a cell with one supply.
    #[serde(default)]
    pub low_volts: Option<f64>,
}

/// Library file and library names start with this.
pub const LIBRARY_PREFIX: &str = "gatelabs";

/// The temperatures every process is characterized at.
pub const TEMPERATURES_C: [f64; 3] = [-40.0, 27.0, 125.0];

/// The low supplies (VDDL) a level shifter is characterized at: the specification's range,
/// "VDDL 1.0 to 1.8 V into VDDH 1.8 V" (section 6, "M3: domain-crossing labs", 6.1), at the
/// range's five values in 0.2 V steps (the flip sweep's, `crossing::Sweep::full`), each one
/// only at the corners whose supply it does not exceed ([`Corner::low_supply_corners`]).
pub const LOW_SUPPLY_VOLTS: [f64; 5] = [1.0, 1.2, 1.4, 1.6, 1.8];

impl Corner {
    /// `process` at `temperature_c` and the process's own supply voltage.
    pub fn new(process: Process, temperature_c: f64) -> Corner {
        Corner {
            process,
            temperature_c,
            supply_volts: process.supply_volts(),
            low_volts: None,
        }
    }

    /// This corner with the low supply at `volts`.
    pub fn with_low_volts(self, volts: f64) -> Corner {
        Corner { low_volts: Some(volts), ..self }
    }

    /// This corner without a low supply (the corner of the one-supply cells beside a shifter).
    pub fn without_low_volts(self) -> Corner {
        Corner { low_volts: None, ..self }
    }

    /// This corner at each of [`LOW_SUPPLY_VOLTS`] that does not exceed its supply (VPWR):
    /// the specification has VDDL into VDDH, never above it (section 6, 6.1); above VPWR an
    /// up-shifter would shift down and lsdn_1 up. Five at tt 1.80 V and ff 1.95 V, four at
    /// ss 1.60 V, where 1.8 V is out. Compared as printed in the name (two decimals).
    pub fn low_supply_corners(&self) -> Vec<Corner> {
        let cents = |v: f64| (v * 100.0).round() as i64;
        LOW_SUPPLY_VOLTS
            .iter()
            .filter(|&&v| cents(v) <= cents(self.supply_volts))
            .map(|&v| self.without_low_volts().with_low_volts(v))
            .collect()
    }

    /// The nominal corner, tt at 27 C and 1.80 V.
    pub fn typical() -> Corner {
        Corner::new(Process::Tt, 27.0)
    }

    /// All nine production corners: ff/tt/ss at -40/27/125 C.
    pub fn all() -> Vec<Corner> {
        [Process::Ff, Process::Tt, Process::Ss]
            .iter()
            .flat_map(|&p| TEMPERATURES_C.iter().map(move |&t| Corner::new(p, t)))
            .collect()
    }

    /// Kit-style corner name, e.g. `tt_027C_1v80`, `ss_n40C_1v60`; with a low supply its
    /// value after `_vddl`, e.g. `tt_027C_1v80_vddl1v20`.
    pub fn name(&self) -> String {
        let t = self.temperature_c.round() as i64;
        let temp = if t < 0 {
            format!("n{:02}", -t)
        } else {
            format!("{t:03}")
        };
        let volts = |v: f64| format!("{v:.2}").replace('.', "v");
        let low = self.low_volts.map_or(String::new(), |v| format!("_vddl{}", volts(v)));
        format!("{}_{temp}C_{}{low}", self.process.name(), volts(self.supply_volts))
    }

    /// Liberty library name, e.g. `gatelabs__tt_027C_1v80`.
    pub fn library_name(&self) -> String {
        format!("{LIBRARY_PREFIX}__{}", self.name())
    }

    /// Liberty file name, e.g. `gatelabs__tt_027C_1v80.lib`.
    pub fn library_file_name(&self) -> String {
        format!("{}.lib", self.library_name())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_low_supply_is_named_and_never_above_the_corners_supply() {
        let names = |c: &Corner| c.low_supply_corners().iter().map(Corner::name).collect::<Vec<_>>();
        let tt = Corner::typical();
        assert_eq!(
            names(&tt),
            ["tt_027C_1v80_vddl1v00", "tt_027C_1v80_vddl1v20", "tt_027C_1v80_vddl1v40", "tt_027C_1v80_vddl1v60", "tt_027C_1v80_vddl1v80"]
        );
        assert_eq!(names(&Corner::new(Process::Ss, -40.0)).last().unwrap(), "ss_n40C_1v60_vddl1v60");
        assert_eq!(Corner::new(Process::Ss, 125.0).low_supply_corners().len(), 4);
        assert_eq!(Corner::new(Process::Ff, 27.0).low_supply_corners().len(), 5);
        let low = tt.with_low_volts(1.2);
        assert_eq!(low.library_file_name(), "gatelabs__tt_027C_1v80_vddl1v20.lib");
        assert_eq!(low.without_low_volts(), tt);
        // From a low corner, the set is the base corner's.
        assert_eq!(low.low_supply_corners(), tt.low_supply_corners());
    }
}
