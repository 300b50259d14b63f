//! The bench deck of one cell at one sweep point.
//!
//! Each cell input: an ideal PWL source on the driver supply, then two kit `inv_1` in series,
//! then the cell pin (a complement input gets its own chain from the inverted source). Each
//! cell output: two kit `inv_1` in series as its load. The cell alone sits on `vdut`, so its
//! current is the cell's; drivers and loads share `vdrv` at the same voltage. One transient
//! over the whole pattern, written out with `wrdata` for [`super::measure`].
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
    let chain = |d: &mut String, name: &str, from: &str, mid: &str, to: &str| {
        writeln!(d, "x{name}1 {from} 0 0 vdd_drv vdd_drv {mid} {BUFFER_CELL}")?;
        writeln!(d, "x{name}2 {mid} 0 0 vdd_drv vdd_drv {to} {BUFFER_CELL}")
    };
    for (pin, slot_levels) in levels {
        let src = format!("src_{pin}").to_lowercase();
        writeln!(d, "vsrc_{} {src} 0 {}", pin.to_lowercase(), pwl(slot_levels, slot_s, vdd))?;
        chain(&mut d, &format!("drv_{pin}").to_lowercase(), &src, &format!("mid_{pin}").to_lowercase(), &pin_node(pin))?;
    }
    for (pin, of) in &cell.complements {
        let Some((_, of_levels)) = levels.iter().find(|(p, _)| p == of) else {
            bail!("{}: complement {pin} of {of}, which is not an input", cell.subckt.name);
        };
        let inverted: Vec<bool> = of_levels.iter().map(|b| !b).collect();
        let src = format!("src_{pin}").to_lowercase();
        writeln!(d, "vsrc_{} {src} 0 {}", pin.to_lowercase(), pwl(&inverted, slot_s, vdd))?;
        chain(&mut d, &format!("drv_{pin}").to_lowercase(), &src, &format!("mid_{pin}").to_lowercase(), &pin_node(pin))?;
    }
    for (pin, _) in &cell.outputs {
        let p = pin.to_lowercase();
        chain(&mut d, &format!("load_{p}"), &pin_node(pin), &format!("lmid_{p}"), &format!("lend_{p}"))?;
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
    vectors.push(SUPPLY_CURRENT.into());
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
    use super::pwl;

    #[test]
    fn pwl_switches_at_slot_starts_only() {
        let text = pwl(&[false, true, true, false], 10e-9, 1.8);
        assert_eq!(text, "pwl(0 0 10.0000n 0 10.0100n 1.8 30.0000n 1.8 30.0100n 0)");
    }
}
