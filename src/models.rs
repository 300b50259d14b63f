//! The SKY130 device models every ngspice run of the project loads, in one place.
//!
//! Every simulation (characterizer, pass-gate tests, grader, benches) starts its deck with
//! [`spice_models`] and writes [`SPICEINIT`] beside it as `.spiceinit`; nothing else names a
//! model file. The chosen set is the kit's `libs.tech/combined` ("continuous") models, the
//! set the kit's own ngspice front end (its `xschemrc`) points ngspice users to; see
//! docs/models.md for why, and for how it differs from `libs.tech/ngspice` (micro-binned).
//!
//! Only the files our devices (`nfet_01v8`, `pfet_01v8_hvt`) need are included, not the
//! kit's `.lib` corner wrapper: it loads in about 0.3 s instead of 4 s (combined) or 15 s
//! (ngspice), with identical results (tests/integration/models.rs shows both).
use crate::charz::corner::{Corner, Process};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The two model sets the kit ships for ngspice.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ModelSet {
    /// `libs.tech/combined`: models re-fitted to be continuous in W and L.
    Continuous,
    /// `libs.tech/ngspice`: the original SkyWater models, binned at characterized sizes.
    MicroBinned,
}

/// The set every simulation of the project uses.
pub const CHOSEN: ModelSet = ModelSet::Continuous;

/// ngspice settings the kit asks for (its `spinit`): the `hsa` compatibility mode, no model
/// checks; one thread, since we run many sessions in parallel.
pub const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

/// The deck lines that load the [`CHOSEN`] models for `corner`: put them first in every deck.
pub fn spice_models(corner: &Corner) -> String {
    model_lines(CHOSEN, corner)
}

/// The model part of a deck written outside the tool (the block flows under blocks/, through
/// `gatelabs spice-models`): the [`CHOSEN`] models for `corner` and its temperature.
pub fn model_header(corner: &Corner) -> String {
    format!("* models for {} (supply {} V)\n{}.temp {}\n", corner.name(), corner.supply_volts, spice_models(corner), corner.temperature_c)
}

/// Write [`SPICEINIT`] as `dir/.spiceinit`, where ngspice run in `dir` reads it.
pub fn write_spiceinit(dir: &Path) -> std::io::Result<()> {
    std::fs::write(dir.join(".spiceinit"), SPICEINIT)
}

/// The deck lines loading `set` at `corner`'s process: parameters plus our two devices.
/// Any set other than [`CHOSEN`] is for comparisons only (tests/integration/models.rs, docs/models.md).
pub fn model_lines(set: ModelSet, corner: &Corner) -> String {
    let include = |text: &mut String, file: PathBuf| {
        writeln!(text, ".include \"{}\"", file.display()).expect("writing to a String")
    };
    let mut text = String::new();
    match set {
        ModelSet::Continuous => {
            let dir = crate::tool::sky130a().join("libs.tech/combined/continuous");
            text.push_str(".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n");
            for file in [
                format!("parameters_fet_{}.spice", corner.process.name()),
                "parameters_res_nom.spice".into(),
                "parameters_cap_nom.spice".into(),
                "models_global.spice".into(),
                "models_fet.spice".into(),
            ] {
                include(&mut text, dir.join(file));
            }
        }
        ModelSet::MicroBinned => {
            let dir = crate::tool::sky130a().join("libs.ref/sky130_fd_pr/spice");
            // The scale option lives in the wrapper's all.spice, which we skip.
            text.push_str(".option scale=1.0u\n.param mc_mm_switch=0 mc_pr_switch=0\n");
            for device in ["nfet_01v8", "pfet_01v8_hvt"] {
                let process = corner.process.name();
                include(&mut text, dir.join(format!("sky130_fd_pr__{device}__{process}.pm3.spice")));
                include(&mut text, dir.join(format!("sky130_fd_pr__{device}__mismatch.corner.spice")));
            }
        }
    }
    text
}

/// The kit's full corner wrapper of `set` (`.lib <file> <process>`), which
/// [`model_lines`] stands in for.
pub fn kit_library_line(set: ModelSet, process: Process) -> String {
    let folder = match set {
        ModelSet::Continuous => "combined",
        ModelSet::MicroBinned => "ngspice",
    };
    let file = crate::tool::sky130a().join(format!("libs.tech/{folder}/sky130.lib.spice"));
    format!(".lib \"{}\" {}\n", file.display(), process.name())
}
