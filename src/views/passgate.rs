//! The stated test for cells without plain logic (an output that is `z` on some vectors, such
//! as the transmission gate tg_1): instead of NLDM arcs, one ngspice session on the extracted
//! netlist measures, with the cell enabled,
//! - DC: the on-resistance input->output at input levels 0, VDD/2 and VDD (a 10 uA test
//!   current into or out of the output, R = |V(out) - V(in)| / I);
//! - transient: the pass delay (50 %-50 %) and the output transition (20-80 %) for a rising
//!   and a falling input at the datasheet point (the middle of the 7x7 grid: input slew and
//!   output load), and the output levels reached passing a 1 and a 0 (the output swing).
use super::cell::PreparedCell;
use super::round_sig;
use crate::charz::corner::Corner;
use crate::charz::deck::{DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW};
use crate::charz::function::InputState;
use crate::charz::netlist::Subckt;
use crate::charz::session;
use crate::charz::table::{TableGrid, TableSize};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// Test current for the on-resistance, A.
const TEST_CURRENT_A: f64 = 10e-6;
/// Input ramp start, ns.
const START_NS: f64 = 0.1;

/// The transmission path of a three-state output: the input it passes and the enabling state.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PassPath {
    pub output: String,
    pub input: String,
    /// Values of the other inputs that enable the path.
    pub enable: InputState,
}

impl PassPath {
    /// e.g. `EN=1 EN_B=0`.
    pub fn enable_text(&self) -> String {
        self.enable
            .iter()
            .map(|(p, v)| format!("{p}={}", *v as u8))
            .collect::<Vec<_>>()
            .join(" ")
    }
}

/// Results at one corner; times in ns, loads in pF, resistances in kohm, levels in V.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PassGateReport {
    pub cell: String,
    pub corner: String,
    pub path: PassPath,
    pub slew_ns: f64,
    pub load_pf: f64,
    /// (input level V, on-resistance kohm).
    pub r_on_kohm: Vec<(f64, f64)>,
    pub r_on_max_kohm: f64,
    pub delay_rise_ns: f64,
    pub delay_fall_ns: f64,
    pub transition_rise_ns: f64,
    pub transition_fall_ns: f64,
    /// Output level after passing a 1, V.
    pub level_high_v: f64,
    /// Output level after passing a 0, V.
    pub level_low_v: f64,
    /// (high - low) / VDD.
    pub swing_fraction: f64,
    /// ngspice wall time, s (not written into reports).
    #[serde(skip)]
    pub seconds: f64,
}

/// The pass path of `output` of `cell`: the first driven vector (in counting order) where
/// toggling an input toggles the output the same way while the output stays driven.
pub fn pass_path(cell: &PreparedCell, output: &str) -> Result<PassPath> {
    let logic = &cell.view.logic;
    let o = logic
        .output(output)
        .with_context(|| format!("no output {output}"))?;
    let n = logic.inputs.len();
    for code in 0..o.truth_table.len() {
        if o.truth_table[code] == 'z' {
            continue;
        }
        for (i, pin) in logic.inputs.iter().enumerate() {
            let bit = 1 << (n - 1 - i);
            let other = code ^ bit;
            let (a, b) = (o.truth_table[code], o.truth_table[other]);
            let follows = (a == '1') == (code & bit != 0);
            if b != 'z' && a != b && follows {
                let enable = logic
                    .inputs
                    .iter()
                    .enumerate()
                    .filter(|(k, _)| *k != i)
                    .map(|(k, p)| (p.clone(), code >> (n - 1 - k) & 1 == 1))
                    .collect();
                return Ok(PassPath {
                    output: output.into(),
                    input: pin.clone(),
                    enable,
                });
            }
        }
    }
    bail!("{}: output {output} passes no input", cell.view.name)
}

/// The datasheet point: the middle of the x1 7x7 grid (slew ns, load pF).
pub fn datasheet_point() -> (f64, f64) {
    let g = TableGrid::for_drive(TableSize::Production7x7, 1.0);
    (g.slews_ns[3], g.loads_pf[3])
}

/// Run the pass-gate test on every three-state output's path of `cell` at `corner` (one
/// ngspice session per output); `work_dir` receives the deck and the log.
pub fn test_cell(
    cell: &PreparedCell,
    corner: &Corner,
    work_dir: &Path,
) -> Result<Vec<PassGateReport>> {
    let mut reports = Vec::new();
    for o in cell
        .view
        .logic
        .outputs
        .iter()
        .filter(|o| o.three_state.is_some())
    {
        let path = pass_path(cell, &o.name)?;
        let dir = work_dir.join(format!(
            "{}__{}__pass_{}",
            cell.view.short,
            corner.name(),
            o.name
        ));
        reports.push(run(cell, corner, path, &dir)?);
    }
    Ok(reports)
}

fn run(cell: &PreparedCell, corner: &Corner, path: PassPath, dir: &Path) -> Result<PassGateReport> {
    let vdd = corner.supply_volts;
    let (slew_ns, load_pf) = datasheet_point();
    let ramp_ns = slew_ns / (SLEW_HIGH - SLEW_LOW);
    let settle_ns = 3.0 + 60.0 * load_pf;
    let high_ns = ramp_ns + settle_ns;
    let stop_ns = START_NS + 2.0 * (ramp_ns + settle_ns);
    let sub = Subckt::load(&cell.charz_netlist, &cell.view.name)?;
    let node = |pin: &str| -> Result<String> {
        let up = pin.to_ascii_uppercase();
        Ok(match up.as_str() {
            "VPWR" | "VPB" => "vpwr".into(),
            "VGND" | "VNB" => "vgnd".into(),
            _ if cell
                .view
                .logic
                .inputs
                .iter()
                .any(|p| p.eq_ignore_ascii_case(pin)) =>
            {
                format!("in_{pin}").to_lowercase()
            }
            _ if cell
                .view
                .outputs
                .iter()
                .any(|p| p.eq_ignore_ascii_case(pin)) =>
            {
                format!("out_{pin}").to_lowercase()
            }
            _ => bail!("subckt pin {pin} is not a pin of {}", cell.view.name),
        })
    };
    let input = format!("in_{}", path.input).to_lowercase();
    let output = format!("out_{}", path.output).to_lowercase();
    let mut d = String::new();
    writeln!(
        d,
        "* gatelabs pass-gate test of {} {}->{} at {}",
        cell.view.name,
        path.input,
        path.output,
        corner.name()
    )?;
    d.push_str(&crate::models::spice_models(corner));
    writeln!(d, "{}", sub.text)?;
    writeln!(
        d,
        ".option reltol=1e-5 trtol=0.5\n.temp {}",
        corner.temperature_c
    )?;
    writeln!(d, "vpwr_source vpwr 0 {vdd}\nvgnd_source vgnd 0 0")?;
    for (pin, v) in &path.enable {
        writeln!(
            d,
            "v_{pin} in_{} 0 {}",
            pin.to_lowercase(),
            if *v { vdd } else { 0.0 }
        )?;
    }
    writeln!(
        d,
        "v_pass {input} 0 dc 0 pulse(0 {vdd} {:e} {:e} {:e} {:e} 1)",
        START_NS * 1e-9,
        ramp_ns * 1e-9,
        ramp_ns * 1e-9,
        settle_ns * 1e-9
    )?;
    writeln!(d, "i_test 0 {output} dc 0")?;
    for out in &cell.view.outputs {
        let load = if *out == path.output { load_pf } else { 0.0005 };
        writeln!(d, "c_{out} out_{out} 0 {load:e}p", out = out.to_lowercase())?;
    }
    let nodes: Vec<String> = sub.pins.iter().map(|p| node(p)).collect::<Result<_>>()?;
    writeln!(d, "xdut {} {}", nodes.join(" "), sub.name)?;
    writeln!(d, ".control")?;
    let levels = [0.0, vdd / 2.0, vdd];
    for (k, v) in levels.iter().enumerate() {
        let i = if k == levels.len() - 1 {
            -TEST_CURRENT_A
        } else {
            TEST_CURRENT_A
        };
        writeln!(d, "alter v_pass dc = {v}\nalter i_test dc = {i:e}\nop")?;
        writeln!(
            d,
            "let r_dc{k} = abs(v({output}) - v({input})) / {:e}",
            i.abs()
        )?;
        writeln!(d, "echo \"@@ dc{k} $&r_dc{k}\"")?;
    }
    writeln!(d, "alter v_pass dc = 0\nalter i_test dc = 0")?;
    writeln!(d, "tran {:e} {:e}", stop_ns * 1e-9 / 400.0, stop_ns * 1e-9)?;
    let th = |f: f64| f * vdd;
    let lines = [
        (
            "delay_rise",
            format!(
                "trig v({input}) val={} rise=1 targ v({output}) val={} rise=1",
                th(DELAY_THRESHOLD),
                th(DELAY_THRESHOLD)
            ),
        ),
        (
            "delay_fall",
            format!(
                "trig v({input}) val={} fall=1 targ v({output}) val={} fall=1",
                th(DELAY_THRESHOLD),
                th(DELAY_THRESHOLD)
            ),
        ),
        (
            "tr_rise",
            format!(
                "trig v({output}) val={} rise=1 targ v({output}) val={} rise=1",
                th(SLEW_LOW),
                th(SLEW_HIGH)
            ),
        ),
        (
            "tr_fall",
            format!(
                "trig v({output}) val={} fall=1 targ v({output}) val={} fall=1",
                th(SLEW_HIGH),
                th(SLEW_LOW)
            ),
        ),
        (
            "level_high",
            format!("find v({output}) at={:e}", (START_NS + high_ns) * 1e-9),
        ),
        (
            "level_low",
            format!("find v({output}) at={:e}", stop_ns * 1e-9 * 0.999),
        ),
    ];
    for (name, body) in &lines {
        writeln!(
            d,
            "meas tran m_{name} {body}\necho \"@@ {name} $&m_{name}\""
        )?;
    }
    writeln!(d, "rusage\n.endc\n.end")?;
    // One operating point per level and the transient.
    let (stdout, timing) = session::run(&d, dir, levels.len() + 1)?;
    let mut values: BTreeMap<String, f64> = BTreeMap::new();
    for line in stdout.lines().filter_map(|l| l.trim().strip_prefix("@@ ")) {
        let mut w = line.split_whitespace();
        if let (Some(k), Some(v)) = (w.next(), w.next()) {
            if let Ok(x) = v.parse::<f64>() {
                values.insert(k.to_string(), x);
            }
        }
    }
    let get = |k: &str| -> Result<f64> {
        values.get(k).copied().with_context(|| {
            format!(
                "pass-gate test of {} at {}: no {k}; see {}",
                cell.view.name,
                corner.name(),
                dir.join("ngspice.log").display()
            )
        })
    };
    let s = |v: f64| round_sig(v, 5);
    let r_on: Vec<(f64, f64)> = levels
        .iter()
        .enumerate()
        .map(|(k, v)| Ok((s(*v), s(get(&format!("dc{k}"))? / 1e3))))
        .collect::<Result<_>>()?;
    let (high, low) = (get("level_high")?, get("level_low")?);
    Ok(PassGateReport {
        cell: cell.view.name.clone(),
        corner: corner.name(),
        r_on_max_kohm: r_on.iter().map(|r| r.1).fold(0.0, f64::max),
        r_on_kohm: r_on,
        path,
        slew_ns,
        load_pf,
        delay_rise_ns: s(get("delay_rise")? * 1e9),
        delay_fall_ns: s(get("delay_fall")? * 1e9),
        transition_rise_ns: s(get("tr_rise")? * 1e9),
        transition_fall_ns: s(get("tr_fall")? * 1e9),
        level_high_v: s(high),
        level_low_v: s(low),
        swing_fraction: s((high - low) / vdd),
        seconds: timing.wall_seconds,
    })
}

/// Write `cell_dir`'s cell's reports of one corner (from `reports`, which may hold other
/// cells), sorted by output, as pretty JSON into `<cell>__<corner>.passgate.json`.
pub fn write_reports(
    cell_dir: &Path,
    corner: &Corner,
    reports: &[PassGateReport],
) -> Result<std::path::PathBuf> {
    let name = super::cell_name(&cell_dir.file_name().unwrap_or_default().to_string_lossy());
    let mut sorted: Vec<&PassGateReport> = reports
        .iter()
        .filter(|r| r.corner == corner.name() && r.cell == name)
        .collect();
    sorted.sort_by(|a, b| a.path.output.cmp(&b.path.output));
    std::fs::create_dir_all(cell_dir)?;
    let path = super::cell_libs::passgate_path(cell_dir, corner);
    std::fs::write(&path, serde_json::to_string_pretty(&sorted)? + "\n")?;
    Ok(path)
}

/// Read `cell_dir`'s reports of one corner back (empty if there is no file).
pub fn read_reports(cell_dir: &Path, corner: &Corner) -> Result<Vec<PassGateReport>> {
    read_report_file(&super::cell_libs::passgate_path(cell_dir, corner))
}

/// Read a report file (empty if there is none).
pub fn read_report_file(path: &Path) -> Result<Vec<PassGateReport>> {
    if !path.is_file() {
        return Ok(Vec::new());
    }
    let text = std::fs::read_to_string(path)?;
    serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}
