//! The cells on the bench: ours built from `cells/<cell>/`, the kit's read from the kit GDS
//! (never copied into the repository), every one extracted by Magic the same way into
//! `<build>/adders/extract/<cell>/` with R and C parasitics.
//!
//! Functions come from our Verilog models (through [`crate::views::function`]) and, for kit
//! cells, from the `function` attributes of the kit's typical Liberty file; areas from our
//! LEF and the kit Liberty's `area`.
use crate::build::CellSources;
use crate::charz::function::{all_states, Expr};
use crate::charz::netlist::Subckt;
use crate::signoff::{self, kit};
use crate::views::cell::{canonical_netlist, lef_size, CellView};
use crate::views::datasheet::read_cell;
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// Prefix of every kit cell name.
pub const KIT_PREFIX: &str = "sky130_fd_sc_hd__";

/// Where a cell comes from.
#[derive(Debug, Clone, PartialEq)]
pub enum CellSource {
    /// A cell folder `cells/<cell>/`.
    Ours(PathBuf),
    /// A kit cell by its full name.
    Kit(String),
}

impl CellSource {
    /// `sky130_fd_sc_hd__<x>` is a kit cell; anything else a folder (a bare name means `cells/<name>`).
    pub fn parse(word: &str) -> CellSource {
        if word.starts_with(KIT_PREFIX) {
            CellSource::Kit(word.to_string())
        } else if word.contains('/') {
            CellSource::Ours(PathBuf::from(word.trim_end_matches('/')))
        } else {
            CellSource::Ours(Path::new("cells").join(word))
        }
    }

    /// The layout (and subckt) name: `sky130_fd_sc_hd__fa_1` or `gatelabs__fa16_1`.
    pub fn name(&self) -> String {
        match self {
            CellSource::Kit(n) => n.clone(),
            CellSource::Ours(dir) => {
                crate::views::cell_name(&CellSources::new(dir).short_name)
            }
        }
    }

    /// Short label for tables: `fa_1 (kit)` or `fa16_1`.
    pub fn label(&self) -> String {
        match self {
            CellSource::Kit(n) => format!("{} (kit)", n.trim_start_matches(KIT_PREFIX)),
            CellSource::Ours(dir) => CellSources::new(dir).short_name,
        }
    }

    pub fn is_kit(&self) -> bool {
        matches!(self, CellSource::Kit(_))
    }
}

/// A cell extracted and ready for the bench.
#[derive(Debug, Clone)]
pub struct BenchCell {
    pub source: CellSource,
    /// The extracted subckt (R and C), capacitors in canonical order.
    pub subckt: Subckt,
    /// Independent inputs, in truth-table order (first is the most significant bit).
    pub inputs: Vec<String>,
    /// `(pin, of)`: `pin` is always driven as the complement of input `of`.
    pub complements: Vec<(String, String)>,
    /// Each output and its value for every input code.
    pub outputs: Vec<(String, Vec<bool>)>,
    pub area_um2: f64,
    /// Seconds spent building and extracting.
    pub seconds: f64,
}

impl BenchCell {
    /// True when `pin` is an input, complement input or output of the cell.
    pub fn is_signal(&self, pin: &str) -> bool {
        self.inputs.iter().any(|p| p.eq_ignore_ascii_case(pin))
            || self.complements.iter().any(|(p, _)| p.eq_ignore_ascii_case(pin))
            || self.outputs.iter().any(|(p, _)| p.eq_ignore_ascii_case(pin))
    }
}

/// What a cell is, before extraction: its logic and area.
pub struct CellLogic {
    pub inputs: Vec<String>,
    pub complements: Vec<(String, String)>,
    pub outputs: Vec<(String, Vec<bool>)>,
    pub area_um2: f64,
}

/// Build (ours) and extract `source` under `build_root`.
pub fn prepare(source: &CellSource, build_root: &Path) -> Result<BenchCell> {
    let start = std::time::Instant::now();
    let (gds, logic) = match source {
        CellSource::Ours(dir) => {
            if !dir.join(format!("{}.sym", CellSources::new(dir).short_name)).is_file() {
                bail!("{}: no such cell folder (no .sym in it)", dir.display());
            }
            let view = CellView::load(dir, &build_root.join("adders/logic"))?;
            let out = build_root.join("cells").join(&view.short);
            view.sources
                .build()
                .with_context(|| format!("building {}", view.short))?
                .write_views(&view.short, &out)?;
            let lef = out.join(format!("{}.lef", view.short));
            let (w, h) = lef_size(&std::fs::read_to_string(&lef)?)
                .with_context(|| format!("no SIZE in {}", lef.display()))?;
            let logic = CellLogic {
                inputs: view.logic.inputs.clone(),
                complements: view.logic.complements.iter().map(|c| (c.pin.clone(), c.of.clone())).collect(),
                outputs: view
                    .logic
                    .outputs
                    .iter()
                    .map(|o| {
                        if o.three_state.is_some() {
                            bail!("{}: output {} floats for some inputs; the bench needs plain logic", view.short, o.name);
                        }
                        Ok((o.name.clone(), o.truth_table.iter().map(|c| *c == '1').collect()))
                    })
                    .collect::<Result<_>>()?,
                area_um2: w * h,
            };
            (out.join(format!("{}.gds", view.short)), logic)
        }
        CellSource::Kit(name) => (kit::gds(), kit_logic(name)?),
    };
    let mut cell = from_gds(source, &gds, logic, build_root)?;
    cell.seconds = start.elapsed().as_secs_f64();
    Ok(cell)
}

/// Extract top cell `source.name()` of `gds` into `<build_root>/adders/extract/<name>/`.
pub fn from_gds(source: &CellSource, gds: &Path, logic: CellLogic, build_root: &Path) -> Result<BenchCell> {
    let name = source.name();
    let dir = build_root.join("adders/extract").join(&name);
    let ext = signoff::extract(gds, &name, &dir)
        .with_context(|| format!("extracting {name} from {}", gds.display()))?;
    let text = std::fs::read_to_string(&ext.rc_spice)
        .with_context(|| format!("reading {}", ext.rc_spice.display()))?;
    let subckt = Subckt::parse(&canonical_netlist(&text, &name)?, &name)?;
    Ok(BenchCell {
        source: source.clone(),
        subckt,
        inputs: logic.inputs,
        complements: logic.complements,
        outputs: logic.outputs,
        area_um2: logic.area_um2,
        seconds: 0.0,
    })
}

/// The typical-corner Liberty file of the kit, where kit functions and areas are read.
pub fn kit_liberty() -> PathBuf {
    crate::tool::sky130a().join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

/// Inputs (Liberty order), outputs with truth tables, and area of kit cell `name`.
pub fn kit_logic(name: &str) -> Result<CellLogic> {
    let path = kit_liberty();
    let library = read_cell(&path, name)?;
    let cell = library.named("cell", name).next().context("cell group lost")?;
    let area: f64 = cell
        .attribute("area")
        .with_context(|| format!("{}: cell {name} has no area", path.display()))?
        .parse()?;
    let mut inputs = Vec::new();
    let mut functions = Vec::new();
    for pin in cell.children("pin") {
        let pin_name = pin.args.first().cloned().unwrap_or_default();
        match pin.attribute("direction") {
            Some("input") => inputs.push(pin_name),
            Some("output") => {
                let f = pin
                    .attribute("function")
                    .with_context(|| format!("{}: output {pin_name} of {name} has no function", path.display()))?;
                functions.push((pin_name, Expr::parse(f)?));
            }
            _ => {}
        }
    }
    if inputs.is_empty() || functions.is_empty() {
        bail!("{}: cell {name} needs input and output pins", path.display());
    }
    let states = all_states(&inputs);
    let outputs = functions
        .into_iter()
        .map(|(pin, f)| Ok((pin, states.iter().map(|s| f.eval(s)).collect::<Result<Vec<bool>>>()?)))
        .collect::<Result<_>>()?;
    Ok(CellLogic { inputs, complements: Vec::new(), outputs, area_um2: area })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sources_are_named_from_the_word_given() {
        assert_eq!(CellSource::parse("sky130_fd_sc_hd__fa_1"), CellSource::Kit("sky130_fd_sc_hd__fa_1".into()));
        assert_eq!(CellSource::parse("fa16_1"), CellSource::Ours("cells/fa16_1".into()));
        assert_eq!(CellSource::parse("cells/xnx2_1/").name(), "gatelabs__xnx2_1");
        assert_eq!(CellSource::parse("sky130_fd_sc_hd__ha_1").label(), "ha_1 (kit)");
    }

    #[test]
    fn kit_full_adder_logic_from_the_liberty_file() {
        let fa = kit_logic("sky130_fd_sc_hd__fa_1").unwrap();
        assert_eq!(fa.inputs, ["A", "B", "CIN"]);
        let table = |pin: &str| fa.outputs.iter().find(|(p, _)| p == pin).unwrap().1.clone();
        for code in 0..8usize {
            let ones = code.count_ones();
            assert_eq!(table("SUM")[code], ones % 2 == 1, "SUM at {code:03b}");
            assert_eq!(table("COUT")[code], ones >= 2, "COUT at {code:03b}");
        }
        assert!(fa.area_um2 > 10.0);
        assert!(kit_logic("sky130_fd_sc_hd__no_such_cell").is_err());
    }
}
