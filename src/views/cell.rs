//! One cell from sources to a characterization spec: pins from the `.sym`, functions from
//! the `.v`, views built into `<build>/cells/<cell>/`, the netlists extracted into
//! `<build>/views/<cell>/extract/`; charz simulates the R+C one ([`rc_netlist`]).
use super::cell_name;
use super::function::{self, CellLogic};
use crate::build::CellSources;
use crate::charz::liberty::PinOverride;
use crate::charz::netlist::Subckt;
use crate::charz::{CellSpec, OutputSpec, SupplyPins};
use crate::symbolic::{self, PinDirection};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// The sources of a cell read and its logic known; nothing built yet.
#[derive(Debug, Clone)]
pub struct CellView {
    pub short: String,
    /// `gatelabs__<short>`.
    pub name: String,
    pub sources: CellSources,
    /// Input pins, sorted by name.
    pub inputs: Vec<String>,
    /// Output pins, sorted by name.
    pub outputs: Vec<String>,
    pub logic: CellLogic,
}

impl CellView {
    /// Read `cells/<cell>/<cell>.sym` and derive the functions from `<cell>.v` (iverilog runs
    /// in `work_dir`).
    pub fn load(dir: &Path, work_dir: &Path) -> Result<CellView> {
        let sources = CellSources::new(dir);
        let short = sources.short_name.clone();
        let sym = symbolic::read(&sources.view("sym"))?;
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for (pin, dir) in sym.pins.iter().zip(&sym.directions) {
            match dir {
                PinDirection::Input => inputs.push(pin.clone()),
                PinDirection::Output => outputs.push(pin.clone()),
                PinDirection::Inout => bail!(
                    "{short}: pin {pin} is inout; views need each signal pin declared in or out in the .sym"
                ),
            }
        }
        inputs.sort();
        outputs.sort();
        if outputs.is_empty() {
            bail!("{short}: no output pin in the .sym");
        }
        let name = cell_name(&short);
        let logic = function::from_verilog(
            &sources.view("v"),
            &name,
            &inputs,
            &outputs,
            &work_dir.join(&short).join("truth"),
        )
        .with_context(|| format!("logic function of {short} from its Verilog model"))?;
        Ok(CellView {
            short,
            name,
            sources,
            inputs,
            outputs,
            logic,
        })
    }

    /// The Liberty pin overrides for outputs without plain logic (three-state outputs).
    pub fn pin_overrides(&self) -> Vec<PinOverride> {
        self.logic
            .outputs
            .iter()
            .filter_map(|o| {
                let ts = o.three_state.clone()?;
                Some(PinOverride {
                    cell: self.name.clone(),
                    pin: o.name.clone(),
                    function: o.function.clone(),
                    three_state: Some(ts),
                    comment: "passes its input when enabled and floats otherwise: no plain logic, \
                              so no NLDM arcs; see the pass-gate report and the cell's datasheet"
                        .into(),
                })
            })
            .collect()
    }
}

/// A cell built and extracted.
#[derive(Debug, Clone)]
pub struct PreparedCell {
    pub view: CellView,
    pub gds: PathBuf,
    pub lef: PathBuf,
    /// Devices only, for LVS (Magic `ext2spice lvs`).
    pub lvs_spice: PathBuf,
    /// Devices plus parasitic capacitance (Magic `ext2spice cthresh 0`).
    pub pex_spice: PathBuf,
    /// Devices plus parasitic resistance and capacitance (Magic `extresist`).
    pub rc_spice: PathBuf,
    /// What charz simulates: `rc_spice` in the form [`rc_netlist`] gives it, or with complement inputs a copy whose subckt has
    /// only the independent inputs and drives each complement pin from its pin through an
    /// ideal inverter (see [`PreparedCell::write_charz_netlists`]).
    pub charz_netlist: PathBuf,
    /// With complement inputs: the copy with the roles swapped (each complement pin independent,
    /// its pin driven), subckt `<name>__complements`, for the complement pins' capacitance.
    pub complement_netlist: Option<PathBuf>,
    pub width_um: f64,
    pub height_um: f64,
    /// Supply pins, from the extracted subckt (a level shifter's VDDL among them).
    pub supplies: SupplyPins,
    /// Seconds spent building and extracting.
    pub seconds: f64,
}

impl PreparedCell {
    pub fn area_um2(&self) -> f64 {
        super::round_sig(self.width_um * self.height_um, 8)
    }

    /// Write the netlists charz simulates into `dir`: the R+C netlist in [`rc_netlist`]'s form,
    /// and with complement inputs the two wrapped copies.
    pub fn write_charz_netlists(&mut self, dir: &Path) -> Result<()> {
        let logic = &self.view.logic;
        std::fs::create_dir_all(dir)?;
        let sub = Subckt::parse(
            &rc_netlist(&std::fs::read_to_string(&self.rc_spice)?, &self.view.name, MERGE_BELOW_OHM)?,
            &self.view.name,
        )?;
        self.complement_netlist = None;
        if logic.complements.is_empty() {
            let path = dir.join(format!("{}.charz.spice", self.view.name));
            std::fs::write(
                &path,
                format!(
                    "* {}: extracted netlist in canonical order (gatelabs::views)\n{}",
                    self.view.name, sub.text
                ),
            )?;
            self.charz_netlist = path;
            return Ok(());
        }
        let wrap =
            |name: &str, driven: &[(String, String)]| -> String {
                // driven: (pin made internal, pin it is the complement of)
                let pins: Vec<&str> = sub
                    .pins
                    .iter()
                    .map(String::as_str)
                    .filter(|p| !driven.iter().any(|(d, _)| d.eq_ignore_ascii_case(p)))
                    .collect();
                let mut t =
                    format!(
                "* {}: {} driven as ideal complements (gatelabs::views)\n.subckt {name} {}\n",
                self.view.name,
                driven.iter().map(|(d, o)| format!("{d} = !{o}")).collect::<Vec<_>>().join(", "),
                pins.join(" ")
            );
                for (d, o) in driven {
                    t += &format!("e_comp_{d} {d} VGND VPWR {o} 1\n");
                }
                for line in sub.text.lines().skip(1) {
                    t += line;
                    t += "\n";
                }
                t
            };
        let forward: Vec<(String, String)> = logic
            .complements
            .iter()
            .map(|c| (c.pin.clone(), c.of.clone()))
            .collect();
        let backward: Vec<(String, String)> = logic
            .complements
            .iter()
            .map(|c| (c.of.clone(), c.pin.clone()))
            .collect();
        let main = dir.join(format!("{}.charz.spice", self.view.name));
        std::fs::write(&main, wrap(&self.view.name, &forward))?;
        let comp = dir.join(format!("{}.complements.spice", self.view.name));
        std::fs::write(
            &comp,
            wrap(&format!("{}__complements", self.view.name), &backward),
        )?;
        self.charz_netlist = main;
        self.complement_netlist = Some(comp);
        Ok(())
    }

    /// The spec measuring the complement pins' capacitance (no arcs): every `of` pin driven
    /// from its complement pin. None without complement inputs.
    pub fn complement_spec(&self) -> Option<CellSpec> {
        let netlist = self.complement_netlist.clone()?;
        let logic = &self.view.logic;
        let mut inputs: Vec<String> = logic
            .inputs
            .iter()
            .map(|p| {
                logic
                    .complements
                    .iter()
                    .find(|c| &c.of == p)
                    .map_or(p.clone(), |c| c.pin.clone())
            })
            .collect();
        inputs.sort();
        Some(CellSpec {
            name: format!("{}__complements", self.view.name),
            inputs,
            outputs: self
                .view
                .outputs
                .iter()
                .map(|o| OutputSpec {
                    name: o.clone(),
                    function: "0".into(),
                })
                .collect(),
            netlist,
            supplies: self.supplies.clone(),
            area: self.area_um2(),
        })
    }

    /// What charz characterizes. Outputs without plain logic get the constant function `0`:
    /// no arcs are planned for them, while pin capacitance and leakage are still measured;
    /// the Liberty writer takes their function from [`CellView::pin_overrides`].
    pub fn spec(&self) -> CellSpec {
        CellSpec {
            name: self.view.name.clone(),
            inputs: self.view.logic.inputs.clone(),
            outputs: self
                .view
                .logic
                .outputs
                .iter()
                .map(|o| OutputSpec {
                    name: o.name.clone(),
                    function: if o.three_state.is_some() {
                        "0".into()
                    } else {
                        o.function.clone()
                    },
                })
                .collect(),
            netlist: self.charz_netlist.clone(),
            supplies: self.supplies.clone(),
            area: self.area_um2(),
        }
    }
}

/// Build `view` into `<build>/cells/<cell>/` and extract it into `<build>/views/<cell>/extract/`.
pub fn prepare(view: CellView, build_root: &Path) -> Result<PreparedCell> {
    let start = std::time::Instant::now();
    let out = build_root.join("cells").join(&view.short);
    let built = view
        .sources
        .build()
        .with_context(|| format!("building {}", view.short))?;
    built.write_views(&view.short, &out)?;
    let gds = out.join(format!("{}.gds", view.short));
    let lef = out.join(format!("{}.lef", view.short));
    let (width_um, height_um) = lef_size(&std::fs::read_to_string(&lef)?)
        .with_context(|| format!("no SIZE in {}", lef.display()))?;
    let ext = crate::signoff::extract(
        &gds,
        &view.name,
        &build_root.join("views").join(&view.short).join("extract"),
    )
    .with_context(|| format!("extracting {}", view.short))?;
    let mut supplies = SupplyPins::for_pins(&ext.pins);
    supplies.low_output = crate::domain::output_on_low_supply(&symbolic::read(&view.sources.view("sym"))?);
    let mut cell = PreparedCell {
        view,
        gds,
        lef,
        supplies,
        charz_netlist: ext.rc_spice.clone(),
        lvs_spice: ext.lvs_spice,
        pex_spice: ext.pex_spice,
        rc_spice: ext.rc_spice,
        complement_netlist: None,
        width_um,
        height_um,
        seconds: 0.0,
    };
    cell.write_charz_netlists(&build_root.join("views").join(&cell.view.short))?;
    cell.seconds = start.elapsed().as_secs_f64();
    Ok(cell)
}

/// Subckt `name` of a SPICE text with its element lines in a canonical order: Magic writes
/// the same parasitic capacitors in a different order from run to run, and the order of the
/// circuit matrix moves ngspice's results in the fifth digit. Devices keep their relative
/// order; capacitors (two-terminal `C` lines) are written with their terminals sorted, sorted,
/// and renumbered.
pub fn canonical_netlist(text: &str, name: &str) -> Result<String> {
    let sub = Subckt::parse(text, name)?;
    let mut lines = sub.text.lines();
    let header = lines.next().unwrap_or_default().to_string();
    let mut others = Vec::new();
    let mut caps: Vec<(String, String, String)> = Vec::new();
    for line in lines {
        let w: Vec<&str> = line.split_whitespace().collect();
        if w.first().is_some_and(|k| k.eq_ignore_ascii_case(".ends")) {
            continue;
        }
        match w.as_slice() {
            [c, a, b, v] if c.starts_with(['C', 'c']) => {
                let (a, b) = if a <= b { (a, b) } else { (b, a) };
                caps.push((a.to_string(), b.to_string(), v.to_string()));
            }
            _ => others.push(line.to_string()),
        }
    }
    caps.sort();
    let mut out = header + "\n";
    for l in others {
        out += &l;
        out += "\n";
    }
    for (i, (a, b, v)) in caps.iter().enumerate() {
        out += &format!("C{i} {a} {b} {v}\n");
    }
    out += ".ends\n";
    Ok(out)
}

/// Resistors of the R+C extraction below this many ohms are merged (their two nodes made one)
/// in the netlist charz simulates: 26 of fa28_2's 255, the straps between contacts. Judged on
/// every cell at tt and ss (docs/bench/charz.md): merging below 1 ohm moved no table entry by
/// more than 0.45 %; below 10 ohm one transition moved by 0.54 %, past the 0.5 % a change of
/// the characterizer's speed may move an entry.
pub const MERGE_BELOW_OHM: f64 = 1.0;

/// Subckt `name` of Magic's R+C netlist (`ext2spice extresist on`) in a canonical form for
/// characterization: devices in their order with every node renamed to its merged node;
/// resistors below `merge_below_ohm` dropped and their two nodes made one (a pin names the
/// node it is in; two pins are never made one); the other resistors and the capacitors with
/// their terminals sorted, sorted, and renumbered; capacitors between the same two nodes
/// summed, and a capacitor whose two nodes became one dropped. Magic writes the same
/// capacitors in a different order from run to run, and the order of the circuit matrix moves
/// ngspice's results in the fifth digit. A line that is none of a device, a two-terminal
/// resistor or capacitor, or a comment is an error naming it.
pub fn rc_netlist(text: &str, name: &str, merge_below_ohm: f64) -> Result<String> {
    use crate::charz::netlist::spice_number;
    use std::collections::BTreeMap;
    let sub = Subckt::parse(text, name)?;
    let mut lines = sub.text.lines();
    let header = lines.next().unwrap_or_default().to_string();
    let pins = &sub.pins;
    let mut devices: Vec<Vec<String>> = Vec::new();
    let mut resistors: Vec<(String, String, f64, String)> = Vec::new();
    let mut caps: Vec<(String, String, f64)> = Vec::new();
    for line in lines {
        let w: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = w.first() else { continue };
        if first.starts_with('*') || first.eq_ignore_ascii_case(".ends") {
            continue;
        }
        match first.chars().next().map(|c| c.to_ascii_uppercase()) {
            Some('X') => devices.push(w.iter().map(|t| t.to_string()).collect()),
            Some('R') if w.len() == 4 => {
                let ohm = spice_number(w[3]).with_context(|| format!("subckt {name}: resistor line `{line}`"))?;
                resistors.push((w[1].into(), w[2].into(), ohm, w[3].into()));
            }
            Some('C') if w.len() == 4 => {
                let farad = spice_number(w[3]).with_context(|| format!("subckt {name}: capacitor line `{line}`"))?;
                caps.push((w[1].into(), w[2].into(), farad));
            }
            _ => bail!("subckt {name}: line `{line}` is not a device, a two-terminal resistor or capacitor, or a comment"),
        }
    }
    // Union-find over node names; a pin is always the root of its set.
    let mut parent: BTreeMap<String, String> = BTreeMap::new();
    fn root(parent: &BTreeMap<String, String>, n: &str) -> String {
        let mut n = n.to_string();
        while let Some(p) = parent.get(&n) {
            if *p == n {
                break;
            }
            n = p.clone();
        }
        n
    }
    let is_pin = |n: &str| pins.iter().any(|p| p == n);
    let mut small: Vec<&(String, String, f64, String)> = resistors.iter().filter(|r| r.2 < merge_below_ohm).collect();
    small.sort_by(|a, b| (a.0.as_str(), a.1.as_str()).cmp(&(b.0.as_str(), b.1.as_str())));
    for (a, b, _, _) in small {
        let (ra, rb) = (root(&parent, a), root(&parent, b));
        if ra == rb || (is_pin(&ra) && is_pin(&rb)) {
            continue;
        }
        // The pin, else the smaller name, names the merged node.
        let (keep, gone) = if is_pin(&ra) || (!is_pin(&rb) && ra < rb) { (ra, rb) } else { (rb, ra) };
        parent.insert(gone, keep.clone());
        parent.insert(keep.clone(), keep);
    }
    let mut out = header + "\n";
    for w in &devices {
        // Nodes run up to the model name, the last word before the first `key=value`.
        let params = w.iter().position(|t| t.contains('=')).unwrap_or(w.len());
        let model = params.saturating_sub(1);
        let mut line: Vec<String> = vec![w[0].clone()];
        line.extend(w[1..model].iter().map(|n| root(&parent, n)));
        line.extend(w[model..].iter().cloned());
        out += &line.join(" ");
        out += "\n";
    }
    let mut kept: Vec<(String, String, String)> = resistors
        .iter()
        .filter_map(|(a, b, _, text)| {
            let (a, b) = (root(&parent, a), root(&parent, b));
            (a != b).then(|| if a <= b { (a, b, text.clone()) } else { (b, a, text.clone()) })
        })
        .collect();
    kept.sort();
    for (i, (a, b, v)) in kept.iter().enumerate() {
        out += &format!("R{i} {a} {b} {v}\n");
    }
    let mut summed: BTreeMap<(String, String), f64> = BTreeMap::new();
    for (a, b, f) in &caps {
        let (a, b) = (root(&parent, a), root(&parent, b));
        if a != b {
            *summed.entry(if a <= b { (a, b) } else { (b, a) }).or_default() += f;
        }
    }
    for (i, ((a, b), f)) in summed.iter().enumerate() {
        // In fF to 1e-7 fF, past the five digits Magic writes: a sum reads as its terms do.
        out += &format!("C{i} {a} {b} {}f\n", (f * 1e22).round() / 1e7);
    }
    out += ".ends\n";
    Ok(out)
}

/// `SIZE w BY h` of the first macro in LEF text, um.
pub fn lef_size(lef: &str) -> Option<(f64, f64)> {
    // After the MACRO line: a SITE definition before it has a SIZE of its own.
    let line = lef
        .lines()
        .map(str::trim)
        .skip_while(|l| !l.starts_with("MACRO "))
        .find(|l| l.starts_with("SIZE "))?;
    let words: Vec<&str> = line.trim_end_matches(';').split_whitespace().collect();
    Some((words.get(1)?.parse().ok()?, words.get(3)?.parse().ok()?))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_macro_size_is_read_past_a_site_definition() {
        let lef = "SITE s\n  SIZE 0.460 BY 5.440 ;\nEND s\nMACRO m\n    SIZE 7.360 BY 5.440 ;\n";
        assert_eq!(lef_size(lef), Some((7.36, 5.44)));
    }
}
