//! Process/voltage/temperature corners and the kit-style names derived from them.
//!
//! The kit names libraries `<prefix>__<process>_<temp>C_<volt>`, e.g. `tt_025C_1v80` and
//! `ss_n40C_1v60`: temperature as three digits with `n` for negative, voltage with `v`
//! for the decimal point.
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
}

/// Library file and library names start with this.
pub const LIBRARY_PREFIX: &str = "gatelabs";

/// The temperatures every process is characterized at.
pub const TEMPERATURES_C: [f64; 3] = [-40.0, 27.0, 125.0];

impl Corner {
    /// `process` at `temperature_c` and the process's own supply voltage.
    pub fn new(process: Process, temperature_c: f64) -> Corner {
        Corner {
            process,
            temperature_c,
            supply_volts: process.supply_volts(),
        }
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

    /// Kit-style corner name, e.g. `tt_027C_1v80`, `ss_n40C_1v60`.
    pub fn name(&self) -> String {
        let t = self.temperature_c.round() as i64;
        let temp = if t < 0 {
            format!("n{:02}", -t)
        } else {
            format!("{t:03}")
        };
        let volts = format!("{:.2}", self.supply_volts).replace('.', "v");
        format!("{}_{temp}C_{volts}", self.process.name())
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
