//! The bench deck of one cell at one sweep point.
//!
//! Each cell input: an ideal PWL source, then two kit `inv_1` in series, then the cell pin (a
//! complement input gets its own chain from the inverted source). Each cell output: two kit
//! `inv_1` in series as its load. Four supplies at the same voltage:
//! - `vdut`: the cell alone, so its current is the cell's own;
//! - `vdrv`: every driver chain into a cell pin;
//! - `vref`: a copy of every driver chain, driven by the same source, whose end is left open
//!   (the reference load: nothing but the chain's own output node);
//! - `vload`: the output loads.
//!
//! The energy the cell draws through its input pins is what `vdrv` delivers beyond `vref`: the
//! charge into the pins, the short-circuit energy a slower pin edge costs the last inverter,
//! and whatever a pin passes on through a transmission gate to an output and its load. One
//! transient over the whole pattern, written out with `wrdata` for [`super::measure`].
use super::cells::BenchCell;
use super::SweepPoint;
use anyhow::{bail, Result};
use std::fmt::Write;

/// The kit cell that drives and loads every pin.
pub const BUFFER_CELL: &str = "sky130_fd_sc_hd__inv_1";
/// Edge time of the ideal sources; the two inverters shape the edge the cell sees.
const SOURCE_EDGE_S: f64 = 10e-12;
/// The waveform file the deck writes, in its folder.
pub const WAVE_FILE: &str = "wave.txt";
/// The vector holding the cell supply's current.
pub const SUPPLY_CURRENT: &str = "i(vdut)";
/// The vector holding the current of the driver chains into the cell pins.
pub const DRIVER_CURRENT: &str = "i(vdrv)";
/// The vector holding the current of the same driver chains into open ends.
pub const REFERENCE_CURRENT: &str = "i(vref)";

/// The waveform vector of a cell pin.
pub fn pin_vector(pin: &str) -> String {
    format!("v({})", pin_node(pin))
}

fn pin_node(pin: &str) -> String {
    format!("pin_{pin}").to_lowercase()
}

/// A PWL source text for `levels` (one per slot) switching at slot starts.
fn pwl(levels: &[bool], slot_s: f64, vdd: f64) -> String {
    let v = |b: bool| if b { vdd } else { 0.0 };
    let mut points = vec![format!("0 {}", v(levels[0]))];
    for (k, pair) in levels.windows(2).enumerate() {
        if pair[0] != pair[1] {
            let t = (k + 1) as f64 * slot_s;
            points.push(format!("{:.4}n {}", t * 1e9, v(pair[0])));
            points.push(format!("{:.4}n {}", (t + SOURCE_EDGE_S) * 1e9, v(pair[1])));
        }
    }
    format!("pwl({})", points.join(" "))
}

/// The deck for `cell` at `point`: `levels[pin]` gives each independent input's level per slot;
/// `step_s` is the largest transient step.
pub fn render(
    cell: &BenchCell,
    buffer_subckt: &str,
    point: &SweepPoint,
    levels: &[(String, Vec<bool>)],
    slot_s: f64,
    step_s: f64,
) -> Result<String> {
    let vdd = point.corner.supply_volts;
    let slots = levels.first().map_or(0, |(_, l)| l.len());
    let stop = slots as f64 * slot_s;
    let mut d = String::new();
    writeln!(d, "* gatelabs M2 bench: {} at {}", cell.subckt.name, point.name())?;
    d.push_str(&crate::models::spice_models(&point.corner));
    writeln!(d, "{buffer_subckt}")?;
    writeln!(d, "{}", cell.subckt.text)?;
    writeln!(d, ".temp {}", point.corner.temperature_c)?;
    writeln!(d, "vdut vdd_dut 0 {vdd}")?;
    writeln!(d, "vdrv vdd_drv 0 {vdd}")?;
    writeln!(d, "vref vdd_ref 0 {vdd}")?;
    writeln!(d, "vload vdd_load 0 {vdd}")?;
    let chain = |d: &mut String, name: &str, supply: &str, from: &str, mid: &str, to: &str| {
        writeln!(d, "x{name}1 {from} 0 0 {supply} {supply} {mid} {BUFFER_CELL}")?;
        writeln!(d, "x{name}2 {mid} 0 0 {supply} {supply} {to} {BUFFER_CELL}")
    };
    let mut driven: Vec<(&str, Vec<bool>)> = levels.iter().map(|(p, l)| (p.as_str(), l.clone())).collect();
    for (pin, of) in &cell.complements {
        let Some((_, of_levels)) = levels.iter().find(|(p, _)| p == of) else {
            bail!("{}: complement {pin} of {of}, which is not an input", cell.subckt.name);
        };
        driven.push((pin.as_str(), of_levels.iter().map(|b| !b).collect()));
    }
    for (pin, slot_levels) in &driven {
        let p = pin.to_lowercase();
        let src = format!("src_{p}");
        writeln!(d, "vsrc_{p} {src} 0 {}", pwl(slot_levels, slot_s, vdd))?;
        chain(&mut d, &format!("drv_{p}"), "vdd_drv", &src, &format!("mid_{p}"), &pin_node(pin))?;
        chain(&mut d, &format!("ref_{p}"), "vdd_ref", &src, &format!("rmid_{p}"), &format!("rend_{p}"))?;
    }
    for (pin, _) in &cell.outputs {
        let p = pin.to_lowercase();
        chain(&mut d, &format!("load_{p}"), "vdd_load", &pin_node(pin), &format!("lmid_{p}"), &format!("lend_{p}"))?;
    }
    let mut nodes = Vec::new();
    for pin in &cell.subckt.pins {
        let node = match pin.to_uppercase().as_str() {
            "VPWR" | "VPB" => "vdd_dut".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            _ if cell.is_signal(pin) => pin_node(pin),
            _ => bail!("{}: subckt pin {pin} is neither a signal of the cell nor a supply", cell.subckt.name),
        };
        nodes.push(node);
    }
    writeln!(d, "xdut {} {}", nodes.join(" "), cell.subckt.name)?;
    let mut vectors: Vec<String> = levels.iter().map(|(p, _)| pin_vector(p)).collect();
    vectors.extend(cell.complements.iter().map(|(p, _)| pin_vector(p)));
    vectors.extend(cell.outputs.iter().map(|(p, _)| pin_vector(p)));
    vectors.extend([SUPPLY_CURRENT, DRIVER_CURRENT, REFERENCE_CURRENT].map(String::from));
    writeln!(d, ".control")?;
    writeln!(d, "set wr_singlescale")?;
    writeln!(d, "set wr_vecnames")?;
    writeln!(d, "set numdgt=12")?;
    writeln!(d, "tran {step_s:e} {stop:e} 0 {step_s:e}")?;
    writeln!(d, "wrdata {WAVE_FILE} {}", vectors.join(" "))?;
    writeln!(d, "rusage")?;
    writeln!(d, ".endc")?;
    writeln!(d, ".end")?;
    Ok(d)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::adderbench::cells::CellSource;
    use crate::charz::netlist::Subckt;

    /// A one-input cell with a complement input: Y = A, pins A, AN, Y.
    fn buffer_cell() -> BenchCell {
        BenchCell {
            source: CellSource::parse("cells/x"),
            subckt: Subckt {
                name: "gatelabs__x".into(),
                pins: ["A", "AN", "Y", "VGND", "VNB", "VPB", "VPWR"].map(String::from).to_vec(),
                text: ".subckt gatelabs__x A AN Y VGND VNB VPB VPWR\n.ends".into(),
                fets: Vec::new(),
            },
            inputs: vec!["A".into()],
            complements: vec![("AN".into(), "A".into())],
            outputs: vec![("Y".into(), vec![false, true])],
            area_um2: 1.0,
            seconds: 0.0,
        }
    }

    #[test]
    fn every_driven_pin_has_a_reference_chain_from_the_same_source() {
        let levels = vec![("A".to_string(), vec![false, true, false])];
        let d = render(&buffer_cell(), "", &SweepPoint::reference(), &levels, 10e-9, 20e-12).unwrap();
        let lines: Vec<&str> = d.lines().collect();
        let instance = |name: &str| {
            let line = lines.iter().find(|l| l.starts_with(&format!("{name} "))).unwrap_or_else(|| panic!("{name} in\n{d}"));
            line.split_whitespace().collect::<Vec<_>>()
        };
        for pin in ["a", "an"] {
            // Into the cell pin on vdrv; the same source into an open end on vref.
            assert_eq!(instance(&format!("xdrv_{pin}1"))[1..6], [&format!("src_{pin}"), "0", "0", "vdd_drv", "vdd_drv"]);
            assert_eq!(instance(&format!("xdrv_{pin}2"))[4..7], ["vdd_drv", "vdd_drv", &format!("pin_{pin}")]);
            assert_eq!(instance(&format!("xref_{pin}1"))[1..6], [&format!("src_{pin}"), "0", "0", "vdd_ref", "vdd_ref"]);
            let end = format!("rend_{pin}");
            assert_eq!(instance(&format!("xref_{pin}2"))[4..7], ["vdd_ref", "vdd_ref", &end]);
            // The reference end is open: on no other line.
            assert_eq!(lines.iter().filter(|l| l.split_whitespace().any(|w| w == end)).count(), 1, "{end}");
        }
        // The complement's source is inverted; the load is on its own supply.
        assert!(d.contains("vsrc_an src_an 0 pwl(0 1.8 10.0000n 1.8 10.0100n 0 "), "{d}");
        assert_eq!(instance("xload_y1")[4..7], ["vdd_load", "vdd_load", "lmid_y"]);
        for supply in ["vdut vdd_dut 0 1.8", "vdrv vdd_drv 0 1.8", "vref vdd_ref 0 1.8", "vload vdd_load 0 1.8"] {
            assert!(lines.contains(&supply), "{supply}");
        }
        assert!(d.contains(" i(vdut) i(vdrv) i(vref)\n"), "{d}");
        assert!(d.contains("xdut pin_a pin_an pin_y 0 0 vdd_dut vdd_dut gatelabs__x"), "{d}");
    }

    #[test]
    fn pwl_switches_at_slot_starts_only() {
        let text = pwl(&[false, true, true, false], 10e-9, 1.8);
        assert_eq!(text, "pwl(0 0 10.0000n 0 10.0100n 1.8 30.0000n 1.8 30.0100n 0)");
    }
}
