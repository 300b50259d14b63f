//! Domain-crossing checks of a level shifter on its extracted netlist (with parasitics):
//! at every process, temperature and low-supply voltage of a sweep, the input steps up
//! from 0 to its domain's supply (VDDL for an up-shifter, VDDH for a down-shifter) and
//! back; the output must flip both ways within the hold time, swing to at least 90 % of
//! its own domain's supply high and at most 10 % low. Each level is then kept a rest
//! window longer, and the supplies' static current is the average over the window's last
//! nanosecond, with the output settled (reported, and judged against a limit when one is
//! given: a lab's). Measured at the end of the hold instead, a flip that just made it in
//! time would still be charging its output, and its transition current would pass for
//! current at rest.
//! A shifter whose pull-down cannot overpower its cross-coupled loads never flips and
//! fails here; one whose loads never turn off flips but draws current at rest.
//!
//! One ngspice session per process (models loaded once), processes in parallel, each in
//! its own run folder. The cell may be a student's: each transient stops after a count of
//! time points ([`session::time_point_stop`]), and a point it did not reach fails.
use crate::charz::corner::{Corner, Process};
use crate::charz::session;
use crate::signoff::extract::subckt_pins;
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub mod report;

/// Fraction of VDDH the output must reach high, and stay under low.
pub const SWING_HIGH: f64 = 0.9;
pub const SWING_LOW: f64 = 0.1;
/// The transient step.
const STEP_PS: f64 = 10.0;
/// The input rises this long after the start (ns): the cell starts from rest at input 0.
const START_NS: f64 = 1.0;
/// The static current is averaged over this much of the end of each rest window (ns).
const STATIC_WINDOW_NS: f64 = 1.0;

/// What to sweep and how the cell is driven.
#[derive(Debug, Clone)]
pub struct Sweep {
    pub processes: Vec<Process>,
    pub temperatures_c: Vec<f64>,
    pub low_volts: Vec<f64>,
    pub high_volts: f64,
    /// Input held at each level this long (ns); a flip must finish inside it.
    pub hold_ns: f64,
    /// Each level is kept this much longer after its hold (ns), so that the static current
    /// is measured with the output at rest.
    pub rest_ns: f64,
    pub load_ff: f64,
}

impl Sweep {
    /// The full sweep: ss/tt/ff at -40/27/125 C with VDDL 1.0..1.8 V in 0.2 V steps into
    /// VDDH 1.8 V (the specification's range, section 6.1).
    /// The rest window is as long as the hold: a flip that ends inside the hold has
    /// another hold to settle. For every reference, a window four times as long moves no
    /// static current by 0.001 nA (docs/m3.md; lsdn_1, whose X takes 27.4 ns of the hold
    /// to rise at ss -40 C, VDDL 1.0 V, is checked in tests/integration/m3_lsup.rs).
    pub fn full() -> Sweep {
        Sweep {
            processes: vec![Process::Ss, Process::Tt, Process::Ff],
            temperatures_c: crate::charz::corner::TEMPERATURES_C.to_vec(),
            low_volts: vec![1.0, 1.2, 1.4, 1.6, 1.8],
            high_volts: 1.8,
            hold_ns: 30.0,
            rest_ns: 30.0,
            load_ff: 5.0,
        }
    }

    /// How long each input level lasts (ns): its hold, then its rest window.
    fn level_ns(&self) -> f64 {
        self.hold_ns + self.rest_ns
    }

    /// The end of the transient of one point (ns): the input rises at [`START_NS`] and
    /// falls a level later.
    fn stop_ns(&self) -> f64 {
        START_NS + 2.0 * self.level_ns()
    }

    /// For the high level, then the low one: the end of its hold, where the output level
    /// is judged, and the end of its rest window, where the static current is (ns).
    fn level_ends_ns(&self) -> [(f64, f64); 2] {
        [0.0, 1.0].map(|k| {
            let start = START_NS + k * self.level_ns();
            (start + self.hold_ns, start + self.level_ns())
        })
    }
}

/// The shifter's pins: which extracted-netlist pin plays which role.
#[derive(Debug, Clone)]
pub struct ShifterPins {
    pub input: String,
    pub output: String,
    pub low_supply: String,
    pub high_supply: String,
    /// A down-shifter: input in the VDDH domain, output in the VDDL domain.
    pub down: bool,
    /// Other inputs, tied to ground during the sweep (an isolation enable off).
    pub held_low: Vec<String>,
}

impl Default for ShifterPins {
    fn default() -> Self {
        ShifterPins { input: "A".into(), output: "X".into(), low_supply: crate::tech::VDDL_NET.into(), high_supply: "VPWR".into(), down: false, held_low: Vec::new() }
    }
}

/// One point of the sweep.
#[derive(Debug, Clone, PartialEq, serde::Serialize)]
pub struct FlipPoint {
    pub process: &'static str,
    pub temperature_c: f64,
    pub low_volts: f64,
    /// The supply of the output's domain, V: the swing is judged against it.
    pub out_volts: f64,
    /// Input 50 % to output 90 % (rising) and 10 % (falling) of `out_volts`, ps; None: no flip.
    pub rise_ps: Option<f64>,
    pub fall_ps: Option<f64>,
    /// Output at the end of the high and the low hold, V.
    pub out_high: Option<f64>,
    pub out_low: Option<f64>,
    /// Largest static current drawn from VDDH and VDDL at the end of either rest window, nA.
    pub static_high_na: Option<f64>,
    pub static_low_na: Option<f64>,
    /// ngspice stopped this point's transient at the time-point limit.
    pub stopped: bool,
}

impl FlipPoint {
    /// The larger static current of the two supplies, nA.
    pub fn static_na(&self) -> Option<f64> {
        Some(self.static_high_na?.max(self.static_low_na?))
    }

    /// Problems at this point, empty when it flips both ways with full swing and, given a
    /// limit, draws no more static current than `static_limit_na` from either supply.
    pub fn problems(&self, static_limit_na: Option<f64>) -> Vec<String> {
        let mut p = Vec::new();
        let supply = self.out_volts;
        if self.stopped {
            p.push("the simulation stopped at its time-point limit (the circuit makes the simulator crawl)".to_string());
        }
        if self.rise_ps.is_none() {
            p.push(format!("output never rose to 90 % of {supply} V"));
        }
        if self.fall_ps.is_none() {
            p.push(format!("output never fell to 10 % of {supply} V"));
        }
        match self.out_high {
            Some(v) if v >= SWING_HIGH * supply => {}
            v => p.push(format!("high level {v:?} V below {SWING_HIGH} x {supply} V")),
        }
        match self.out_low {
            Some(v) if v <= SWING_LOW * supply => {}
            v => p.push(format!("low level {v:?} V above {SWING_LOW} x {supply} V")),
        }
        match (static_limit_na, self.static_na()) {
            (Some(limit), Some(i)) if i > limit => p.push(format!("static current {i:.2} nA above the limit of {limit} nA")),
            (Some(_), None) => p.push("no static current measured".to_string()),
            _ => {}
        }
        p
    }

    pub fn name(&self) -> String {
        format!("{} {:>4} C VDDL {:.1} V", self.process, self.temperature_c, self.low_volts)
    }
}

/// Every point of a sweep.
#[derive(Debug, Clone, serde::Serialize)]
pub struct FlipReport {
    pub high_volts: f64,
    pub points: Vec<FlipPoint>,
    /// Most static current a point may draw from either supply, nA; None: only reported.
    pub static_limit_na: Option<f64>,
}

fn worst<F: Fn(&FlipPoint) -> Option<f64>>(points: &[FlipPoint], f: F) -> Option<(f64, &FlipPoint)> {
    points.iter().filter_map(|p| f(p).map(|v| (v, p))).max_by(|a, b| a.0.total_cmp(&b.0))
}

impl FlipReport {
    pub fn failures(&self) -> Vec<String> {
        self.points.iter().flat_map(|p| p.problems(self.static_limit_na).into_iter().map(move |m| format!("{}: {m}", p.name()))).collect()
    }
    pub fn passed(&self) -> bool {
        !self.points.is_empty() && self.failures().is_empty()
    }
    /// Slowest flip (either way) and where, ps.
    pub fn worst_flip(&self) -> Option<(f64, &FlipPoint)> {
        worst(&self.points, |p| match (p.rise_ps, p.fall_ps) {
            (Some(r), Some(f)) => Some(r.max(f)),
            _ => None,
        })
    }
    /// Largest static current from either supply and where, nA.
    pub fn worst_static(&self) -> Option<(f64, &FlipPoint)> {
        worst(&self.points, FlipPoint::static_na)
    }

    /// The worst static current and its point when it is above the limit.
    pub fn static_over_limit(&self) -> Option<(f64, &FlipPoint)> {
        let limit = self.static_limit_na?;
        self.worst_static().filter(|(i, _)| *i > limit)
    }

    pub fn summary(&self) -> String {
        let mut s = String::new();
        let fails = self.failures();
        let _ = writeln!(s, "{} points, {}", self.points.len(), if fails.is_empty() { "all flip both ways with full swing".to_string() } else { format!("{} problems", fails.len()) });
        if let Some((t, p)) = self.worst_flip() {
            let _ = writeln!(s, "worst flip {:.0} ps at {}", t, p.name());
        }
        if let Some((i, p)) = self.worst_static() {
            let _ = writeln!(s, "worst static current {:.2} nA at {}", i, p.name());
        }
        for f in fails.iter().take(10) {
            let _ = writeln!(s, "  {f}");
        }
        s
    }

    /// A markdown table, one row per point.
    pub fn table(&self) -> String {
        let mut s = String::from("| process | T (C) | VDDL (V) | rise (ps) | fall (ps) | X high (V) | X low (V) | static VDDH (nA) | static VDDL (nA) |\n|---|---|---|---|---|---|---|---|---|\n");
        let f = number;
        for p in &self.points {
            let _ = writeln!(
                s,
                "| {} | {} | {:.1} | {} | {} | {} | {} | {} | {} |",
                p.process, p.temperature_c, p.low_volts, f(p.rise_ps, 0), f(p.fall_ps, 0), f(p.out_high, 3), f(p.out_low, 3), f(p.static_high_na, 2), f(p.static_low_na, 2)
            );
        }
        s
    }
}

/// `v` with `digits` decimals, or `none`.
fn number(v: Option<f64>, digits: usize) -> String {
    v.map_or("none".to_string(), |v| format!("{v:.digits$}"))
}

/// The static-current limit of a level-shifter lab whose reference draws at most
/// `worst_na` at rest: ten times that, rounded up to a whole nA.
pub fn static_limit_rule_na(worst_na: f64) -> f64 {
    (10.0 * worst_na).ceil()
}

fn measure_tag(p: Process, t: f64, v: f64) -> String {
    format!("{}_{}_{}", p.name(), if t < 0.0 { format!("n{}", -t as i64) } else { format!("{}", t as i64) }, (v * 10.0).round() as i64)
}

/// The ngspice deck of one process: every temperature and VDDL in one session.
fn deck(netlist: &Path, top: &str, pins: &[String], roles: &ShifterPins, sweep: &Sweep, process: Process) -> Result<String> {
    let mut d = format!("* level-shifter flip check of {top}, process {}\n", process.name());
    d += &crate::models::spice_models(&Corner::new(process, 27.0));
    let _ = writeln!(d, ".include \"{}\"", netlist.display());
    let mut nodes = Vec::new();
    for p in pins {
        nodes.push(match p.as_str() {
            p if p == roles.input => "a",
            p if p == roles.output => "x",
            p if p == roles.low_supply => "vl",
            p if p == roles.high_supply || p == "VPB" => "vh",
            p if roles.held_low.iter().any(|h| h == p) => "0",
            "VGND" | "VNB" => "0",
            other => bail!("{}: pin `{other}` of {top} has no role in the shifter test bench", netlist.display()),
        });
    }
    let (level, edge) = (sweep.level_ns(), 0.02);
    let stop = sweep.stop_ns();
    let pulse = |high: f64| format!("0 {high} {START_NS}n {edge}n {edge}n {level}n {}n", 2.0 * level);
    let _ = writeln!(d, "VH vh 0 {}", sweep.high_volts);
    let _ = writeln!(d, "VL vl 0 1.0\nVA a 0 PULSE({})", pulse(1.0));
    let _ = writeln!(d, "X1 {} {top}\nCL x 0 {}f", nodes.join(" "), sweep.load_ff);
    let _ = writeln!(d, ".control\nset noaskquit\n{}", session::time_point_stop(stop * 1e-9, STEP_PS * 1e-12));
    let vh = sweep.high_volts;
    for &t in &sweep.temperatures_c {
        for &v in &sweep.low_volts {
            let tag = measure_tag(process, t, v);
            let (vin, vout) = if roles.down { (vh, v) } else { (v, vh) };
            let _ = writeln!(d, "option temp={t}\nalter VL dc={v}\nalter @VA[pulse] = [ {} ]", pulse(vin));
            let _ = writeln!(d, "tran {STEP_PS}p {stop}n\nlet n_{tag} = length(time)\necho \"n_{tag} = $&n_{tag}\"");
            let _ = writeln!(d, "meas tran r_{tag} TRIG v(a) VAL={} RISE=1 TARG v(x) VAL={} RISE=1", vin / 2.0, SWING_HIGH * vout);
            let _ = writeln!(d, "meas tran f_{tag} TRIG v(a) VAL={} FALL=1 TARG v(x) VAL={} FALL=1", vin / 2.0, SWING_LOW * vout);
            for ((hold_end, rest_end), level) in sweep.level_ends_ns().into_iter().zip(["h", "l"]) {
                let _ = writeln!(d, "meas tran x{level}_{tag} FIND v(x) AT={hold_end}n");
                for (src, name) in [("VH", "ih"), ("VL", "il")] {
                    let _ = writeln!(d, "meas tran {name}{level}_{tag} AVG i({src}) FROM={}n TO={rest_end}n", rest_end - STATIC_WINDOW_NS);
                }
            }
        }
    }
    d += ".endc\n.end\n";
    Ok(d)
}

/// Parse `name = value` measure lines of ngspice's output.
fn measures(text: &str) -> std::collections::BTreeMap<String, f64> {
    session::output_lines(text)
        .filter_map(|l| {
            let (name, rest) = l.split_once('=')?;
            let name = name.trim();
            if name.contains(' ') || name.is_empty() {
                return None;
            }
            let value: f64 = rest.split_whitespace().next()?.parse().ok()?;
            Some((name.to_lowercase(), value))
        })
        .collect()
}

/// Run the sweep on `netlist` (an extracted netlist holding `.subckt top`), writing each
/// process's deck and log into its own run folder `dir/<process>/`.
pub fn check_shifter(netlist: &Path, top: &str, roles: &ShifterPins, sweep: &Sweep, dir: &Path) -> Result<FlipReport> {
    use rayon::prelude::*;
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
    let pins = subckt_pins(&text, top).with_context(|| format!("{}: no `.subckt {top}`", netlist.display()))?;
    let netlist = std::fs::canonicalize(netlist)?;
    let time_point_limit = session::time_point_limit(sweep.stop_ns() * 1e-9, STEP_PS * 1e-12);
    let per_process: Vec<Result<Vec<FlipPoint>>> = sweep
        .processes
        .par_iter()
        .map(|&process| {
            let run_dir = dir.join(process.name());
            std::fs::create_dir_all(&run_dir).with_context(|| format!("creating {}", run_dir.display()))?;
            let file: PathBuf = run_dir.join(format!("flip_{}.spice", process.name()));
            std::fs::write(&file, deck(&netlist, top, &pins, roles, sweep, process)?)?;
            let run = session::ngspice(&file.file_name().unwrap_or_default().to_string_lossy(), &run_dir)?;
            let log = run_dir.join(format!("flip_{}.log", process.name()));
            std::fs::write(&log, run.text())?;
            let m = measures(&run.stdout);
            if m.is_empty() {
                bail!("ngspice gave no measurements for {} (see {}):\n{}", file.display(), log.display(), run.stderr.lines().take(5).collect::<Vec<_>>().join("\n"));
            }
            let mut points = Vec::new();
            for &t in &sweep.temperatures_c {
                for &v in &sweep.low_volts {
                    let tag = measure_tag(process, t, v);
                    let get = |k: &str| m.get(&format!("{k}_{tag}")).copied();
                    // Supply current flows out of the source's + node: negative i() is drawn current.
                    let drawn = |a: Option<f64>, b: Option<f64>| Some((-a?).max(-b?) * 1e9);
                    points.push(FlipPoint {
                        process: process.name(),
                        temperature_c: t,
                        low_volts: v,
                        out_volts: if roles.down { v } else { sweep.high_volts },
                        rise_ps: get("r").filter(|x| *x > 0.0).map(|x| x * 1e12),
                        fall_ps: get("f").filter(|x| *x > 0.0).map(|x| x * 1e12),
                        out_high: get("xh"),
                        out_low: get("xl"),
                        static_high_na: drawn(get("ihh"), get("ihl")),
                        static_low_na: drawn(get("ilh"), get("ill")),
                        stopped: get("n").is_some_and(|n| n >= time_point_limit as f64),
                    });
                }
            }
            Ok(points)
        })
        .collect();
    let mut points = Vec::new();
    for r in per_process {
        points.extend(r?);
    }
    Ok(FlipReport { high_volts: sweep.high_volts, points, static_limit_na: None })
}

/// `gatelabs crossing`: build, extract (R and C) and sweep level-shifter cells.
#[derive(Debug, clap::Args)]
pub struct CrossingArgs {
    /// Cell folders (cells/<cell>)
    pub cells: Vec<PathBuf>,
    #[arg(long, default_value = "build/crossing")]
    pub out: PathBuf,
    /// Kit level shifters to sweep the same way, for comparison (their SPICE netlists,
    /// low supply LOWLVPWR), e.g. sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4.
    #[arg(long)]
    pub kit: Vec<String>,
    /// A document whose crossing tables (between their markers) are rewritten from this
    /// run: docs/m3.md, through `make crossing`
    #[arg(long)]
    pub report: Option<PathBuf>,
}

/// The kit's schematic (CDL) subckt of `cell` as ngspice input: M cards with bare model
/// names become X cards of the full `sky130_fd_pr__` models, keeping w, l and m. (The kit's
/// extracted SPICE of its isowell shifters leaves part of the ground net unnamed.)
fn kit_schematic(cell: &str) -> Result<String> {
    let path = crate::tool::sky130a().join("libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut lines: Vec<String> = Vec::new();
    let mut inside = false;
    for raw in text.lines() {
        let l = raw.trim();
        if l.to_lowercase().starts_with(&format!(".subckt {} ", cell.to_lowercase())) {
            inside = true;
        }
        if !inside || l.starts_with('*') || l.is_empty() {
            continue;
        }
        match (l.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => *last = format!("{last} {rest}"),
            _ => lines.push(l.to_string()),
        }
        if l.to_lowercase().starts_with(".ends") {
            break;
        }
    }
    if lines.is_empty() {
        bail!("{}: no subckt {cell}", path.display());
    }
    let mut out = String::new();
    for l in lines {
        let words: Vec<&str> = l.split_whitespace().collect();
        if !words[0].starts_with(['M', 'm']) {
            out += &format!("{}\n", l.replace(".SUBCKT", ".subckt").replace(".ENDS", ".ends"));
            continue;
        }
        let keep: Vec<&str> = words[6..].iter().copied().filter(|kv| ["w=", "l=", "m="].iter().any(|k| kv.starts_with(k))).collect();
        out += &format!("X{} {} sky130_fd_pr__{} {}\n", &words[0][1..], words[1..5].join(" "), words[5], keep.join(" "));
    }
    Ok(out)
}

/// Run the full sweep on kit cell `cell` from the kit's schematic netlist (no layout
/// parasitics), its low supply being LOWLVPWR.
pub fn check_kit_cell(cell: &str, out: &Path) -> Result<FlipReport> {
    let dir = out.join(cell);
    std::fs::create_dir_all(&dir)?;
    let netlist = dir.join(format!("{cell}.spice"));
    std::fs::write(&netlist, kit_schematic(cell)?)?;
    let roles = ShifterPins { low_supply: "LOWLVPWR".into(), ..ShifterPins::default() };
    check_shifter(&netlist, cell, &roles, &Sweep::full(), &dir.join("sim"))
}

/// Build `cell_dir`'s views, extract them with parasitics and run `sweep`.
pub fn check_cell(cell_dir: &Path, sweep: &Sweep, out: &Path) -> Result<FlipReport> {
    let src = crate::build::CellSources::new(cell_dir);
    let dir = out.join(&src.short_name);
    src.build()?.write_views(&src.short_name, &dir)?;
    let top = format!("gatelabs__{}", src.short_name);
    let ex = crate::signoff::extract(&dir.join(format!("{}.gds", src.short_name)), &top, &dir.join("extract"))?;
    let sym = crate::symbolic::read(&src.view("sym"))?;
    let mut roles = ShifterPins { down: crate::domain::output_on_low_supply(&sym), ..ShifterPins::default() };
    roles.held_low = sym.pins.iter().zip(&sym.directions).filter(|(p, d)| **d == crate::symbolic::PinDirection::Input && **p != roles.input).map(|(p, _)| p.clone()).collect();
    check_shifter(&ex.rc_spice, &top, &roles, sweep, &dir.join("sim"))
}

pub fn run_command(args: &CrossingArgs) -> Result<()> {
    let mut failed = Vec::new();
    let mut swept = Vec::new();
    for cell in &args.cells {
        let name = cell.file_name().unwrap_or_default().to_string_lossy().into_owned();
        let t = std::time::Instant::now();
        let report = check_cell(cell, &Sweep::full(), &args.out)?;
        println!("{name}: {} ({:.0} s)\n{}", if report.passed() { "PASS" } else { "FAIL" }, t.elapsed().as_secs_f64(), report.summary());
        std::fs::write(args.out.join(&name).join("flip.md"), report.table())?;
        if !report.passed() {
            failed.push(format!("{name}: the flip check failed"));
        }
        swept.push(report::Swept { label: name, kit_schematic: false, report });
    }
    for cell in &args.kit {
        let report = check_kit_cell(cell, &args.out)?;
        println!("{cell} (kit, schematic netlist): {}\n{}", if report.passed() { "PASS" } else { "FAIL" }, report.summary());
        std::fs::write(args.out.join(cell).join("flip.md"), report.table())?;
        swept.push(report::Swept { label: format!("kit {}", cell.trim_start_matches("sky130_fd_sc_hd__")), kit_schematic: true, report });
    }
    if let Some(doc) = &args.report {
        let limits = lab_limits(&swept)?;
        let text = std::fs::read_to_string(doc).with_context(|| format!("cannot read {}", doc.display()))?;
        std::fs::write(doc, report::write_tables(&text, &swept, &limits).with_context(|| format!("{}", doc.display()))?)?;
        println!("wrote {}", doc.display());
        failed.extend(limits.iter().filter_map(report::LabLimit::off_rule));
    }
    if failed.is_empty() {
        Ok(())
    } else {
        bail!("{}", failed.join("\n"))
    }
}

/// The static-current limit of each level-shifter lab whose reference (cells/<lab>) was
/// swept, beside that reference's worst static current.
fn lab_limits(swept: &[report::Swept]) -> Result<Vec<report::LabLimit>> {
    use crate::grade::lab::{default_labs_dir, Lab};
    let dir = default_labs_dir();
    let names = Lab::names(&dir);
    let mut limits = Vec::new();
    for s in swept.iter().filter(|s| !s.kit_schematic && names.contains(&s.label)) {
        let Some(limit_na) = Lab::load(&dir, &s.label)?.static_current_limit_na else { continue };
        let Some((worst_na, at)) = s.report.worst_static() else { bail!("{}: no static current was measured at any point", s.label) };
        limits.push(report::LabLimit { lab: s.label.clone(), worst_na, at: at.name(), limit_na });
    }
    Ok(limits)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(rise: Option<f64>, high: f64) -> FlipPoint {
        FlipPoint { process: "ss", temperature_c: -40.0, low_volts: 1.0, out_volts: 1.8, rise_ps: rise, fall_ps: Some(10.0), out_high: Some(high), out_low: Some(0.01), static_high_na: Some(1.0), static_low_na: Some(0.5), stopped: false }
    }

    #[test]
    fn a_missing_flip_or_a_weak_level_fails() {
        assert!(point(Some(100.0), 1.8).problems(None).is_empty());
        assert!(point(None, 1.8).problems(None)[0].contains("never rose"));
        assert!(point(Some(100.0), 1.5).problems(None)[0].contains("high level"));
        let stopped = FlipPoint { stopped: true, ..point(Some(100.0), 1.8) };
        assert!(stopped.problems(None)[0].contains("time-point limit"), "{:?}", stopped.problems(None));
        let r = FlipReport { high_volts: 1.8, points: vec![point(Some(100.0), 1.8), point(Some(300.0), 1.8)], static_limit_na: None };
        assert!(r.passed());
        assert_eq!(r.worst_flip().unwrap().0, 300.0);
        assert!(!FlipReport { high_volts: 1.8, points: vec![], static_limit_na: None }.passed());
    }

    #[test]
    fn static_current_above_the_limit_fails_at_its_point() {
        // lsup_1's reference drew at most 1.09 nA (ff 125 C, VDDL 1.8 V).
        let worst = FlipPoint { process: "ff", temperature_c: 125.0, low_volts: 1.8, static_high_na: Some(1.09), ..point(Some(100.0), 1.8) };
        let report = |limit| FlipReport { high_volts: 1.8, points: vec![point(Some(100.0), 1.8), worst.clone()], static_limit_na: Some(limit) };
        assert!(report(1.09).passed() && report(1.09).static_over_limit().is_none());
        let below = report(1.08);
        assert!(!below.passed());
        assert_eq!(below.failures(), ["ff  125 C VDDL 1.8 V: static current 1.09 nA above the limit of 1.08 nA"]);
        assert_eq!(below.static_over_limit().map(|(i, p)| (i, p.name())), Some((1.09, worst.name())));
        let unmeasured = FlipPoint { static_low_na: None, ..point(Some(100.0), 1.8) };
        assert_eq!(unmeasured.problems(Some(1.0)), ["no static current measured"]);
        assert!(unmeasured.problems(None).is_empty());
    }

    #[test]
    fn measures_are_read() {
        let m = measures("r_ss_n40_10          =  5.502119e-09 targ=  6.5e-09 trig=  1.0e-09\nError: measure  f_ss_n40_10  trig(TARG) : out of interval\n Reference value :  3.1e-08\rn_ss_n40_10 = 122001\n");
        assert_eq!(m.len(), 2);
        assert_eq!(m["n_ss_n40_10"], 122001.0, "read after a stopped transient's progress line");
        assert!((m["r_ss_n40_10"] - 5.502119e-9).abs() < 1e-15);

    }
}
