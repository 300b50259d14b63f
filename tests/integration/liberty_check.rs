//! The independent Liberty checker: every cell's committed library at tt_027C_1v80 and
//! ss_125C_1v60 against simulations whose deck, waveform reading and measurements are all
//! written here, on Magic's R+C extraction (`<cell>.rc.spice`, from views_support::prepared,
//! the netlist the characterizer reads). Nothing is shared with src/charz or src/adderbench but
//! the kit's models (`models::spice_models`), the Liberty reader and the corner names; this deck
//! is also the one liberty_rc and charz_worst_state simulate with. A level shifter's VDDL is
//! tied to VPWR and its library of VDDL = VPWR is read (its other VDDL are not simulated here).
//!
//! What is checked, in the default timing group of every arc (related pin -> output):
//! - cell_rise, cell_fall, rise_transition and fall_transition at the tables' middle point
//!   (index_1 and index_2 middle entries) and at one corner (smallest slew, largest load). The
//!   default table is the largest of its `when` states at each point; the state it was taken from
//!   there (the state arc whose same table is the largest at that point) is simulated, each input
//!   edge from the DC operating point, and the default's value compared with it. Delays run
//!   from the input's to the output's last crossing of the header's input/output threshold
//!   percentages; transitions between the output's last crossings of the slew thresholds,
//!   divided by slew_derate_from_library; an index_1 slew is the input's ramp between the slew
//!   thresholds (times the derate).
//! - timing_sense: at the middle point every state of the arc is simulated both ways; an arc
//!   whose output follows the input's edge in every state is positive_unate, against it in
//!   every state negative_unate, and one that does each in some state non_unate. Each state
//!   arc's sense is checked the same way.
//! - rise_capacitance and fall_capacitance of every input: the charge its source delivers over
//!   the edge divided by the swing, at the middle slew of the corner's grid and every output at
//!   the smallest load, in every state the library names for arcs from that input (the `when`
//!   of those arcs; every state of the other inputs for an input no arc starts at), the worst
//!   state's against the library's.
//!
//! Tolerances, relative to the simulated value (`Entry::tolerance`):
//! - delays and transitions: 2 %. The specification's limit for an arc re-simulated against its
//!   table (section 10.7) is 10 %, the ceiling; the data allow far less: both decks run one
//!   netlist, one set of models and the same conditions and differ in their time steps and
//!   waveform reading, and the worst of the 752 delay and transition entries was 0.25 % off
//!   (`cargo test --release --test integration liberty_check::` at 774772f, 2026-12-18). 2 % is
//!   eight times that, and far inside the smallest rise/fall difference a swapped copy must
//!   show (ha_1 A->COUT at tt, 32 %).
//! - pin capacitance: 2 %: one charge measured by two decks on one netlist; the worst of the 148
//!   entries was 0.11 % off in the same run.
//! - timing_sense: equal.
//!
//! The full table goes to build/liberty_check/table.csv; damaged copies (one kind of damage at
//! a time, under build/liberty_check/damaged/) must each fail on mux2i_1 (a pass-gate output)
//! and xnx2_1 (static) at tt.
use crate::views_support::prepared;
use gatelabs::charz::corner::Corner;
use gatelabs::charz::liberty_reader::Group;
use gatelabs::views::datasheet_corners;
use std::collections::{BTreeMap, HashMap};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex, OnceLock};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Pins driven as the complement of another (the cells' Verilog models say so); liberty_rc fails
/// on an input without arcs that is not listed here.
pub const COMPLEMENTS: [(&str, &str, &str); 3] = [("tgmaj_1", "HN", "H"), ("cplsum_1", "HN", "H"), ("tg_1", "EN_B", "EN")];

/// One transient from the DC operating point: `ramp` (pin, rising, ramp length ns) from 0.1 ns,
/// `held` pins at their levels, complements driven as such, `loads` (pin, pF) on the outputs.
pub struct Edge<'a> {
    pub netlist: &'a Path,
    pub cell: &'a str,
    pub pins: &'a [String],
    pub corner: &'a Corner,
    pub ramp: (&'a str, bool, f64),
    pub held: &'a BTreeMap<String, bool>,
    pub complements: &'a [(String, String)],
    pub loads: &'a BTreeMap<String, f64>,
    pub stop_ns: f64,
    pub step_ps: f64,
}

pub struct Wave {
    /// (t s, v(ramped input), v(output)...) rows.
    pub rows: Vec<Vec<f64>>,
    /// The supply's and the ramp source's currents at each row, A (into their + terminals).
    pub supply: Vec<f64>,
    pub drive: Vec<f64>,
    /// Charge the supply delivered from the ramp's start to the end, C.
    pub supply_charge: f64,
}

impl Wave {
    /// The charge a source of `currents` delivered between `from` and `to` (s), C.
    pub fn charge(&self, currents: &[f64], from: f64, to: f64) -> f64 {
        let mut q = 0.0;
        for k in 1..self.rows.len() {
            let (t0, t1) = (self.rows[k - 1][0], self.rows[k][0]);
            if t0 >= from && t1 <= to {
                q -= 0.5 * (currents[k - 1] + currents[k]) * (t1 - t0);
            }
        }
        q
    }
}

/// The deck of `e`, watching the outputs `watch`.
fn deck(e: &Edge, watch: &[&str]) -> String {
    let vdd = e.corner.supply_volts;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let ramp_s = e.ramp.2 * 1e-9;
    let wave = |rising: bool| {
        let (a, b) = (level(!rising), level(rising));
        format!("pwl(0 {a} 1e-10 {a} {:e} {b})", 1e-10 + ramp_s)
    };
    let mut d = format!("* independent edge of {} at {}\n", e.cell, e.corner.name());
    d.push_str(&gatelabs::models::spice_models(e.corner));
    writeln!(d, ".include {}\n.temp {}\n.option reltol=1e-4", e.netlist.display(), e.corner.temperature_c).unwrap();
    writeln!(d, "vsupply vpwr 0 {vdd}\nvground vgnd 0 0").unwrap();
    writeln!(d, "vramp n_{} 0 {}", e.ramp.0, wave(e.ramp.1)).unwrap();
    for (pin, high) in e.held {
        if pin != e.ramp.0 && !e.complements.iter().any(|(p, _)| p == pin) {
            writeln!(d, "vheld_{pin} n_{pin} 0 {}", level(*high)).unwrap();
        }
    }
    for (pin, of) in e.complements {
        // The pair's other pin follows the ramped one inverted, or the held one's complement.
        let (driven, text) = if of == e.ramp.0 {
            (pin, wave(!e.ramp.1))
        } else if pin == e.ramp.0 {
            (of, wave(!e.ramp.1))
        } else {
            let held = e.held.get(of).copied().unwrap_or_else(|| panic!("{}: {pin} is the complement of {of}, which is neither ramped nor held", e.cell));
            (pin, format!("{}", level(!held)))
        };
        writeln!(d, "vcomp_{driven} n_{driven} 0 {text}").unwrap();
    }
    for (pin, pf) in e.loads {
        writeln!(d, "cload_{pin} n_{pin} 0 {pf}p").unwrap();
    }
    let nodes: Vec<String> = e
        .pins
        .iter()
        .map(|p| match p.as_str() {
            "VPWR" | "VPB" | "VDDL" => "vpwr".to_string(),
            "VGND" | "VNB" => "vgnd".to_string(),
            other => format!("n_{other}"),
        })
        .collect();
    writeln!(d, "xcell {} {}", nodes.join(" "), e.cell).unwrap();
    let vectors: Vec<String> = std::iter::once(format!("v(n_{})", e.ramp.0))
        .chain(watch.iter().map(|o| format!("v(n_{o})")))
        .chain(["i(vsupply)".to_string(), "i(vramp)".to_string()])
        .collect();
    writeln!(d, ".control\nset wr_singlescale\ntran {}p {}n\nwrdata wave.txt {}\nquit\n.endc\n.end", e.step_ps, e.stop_ns, vectors.join(" ")).unwrap();
    d
}

/// Run `e` in `dir` and read its waveform back.
pub fn simulate(e: &Edge, watch: &[&str], dir: &Path) -> Wave {
    run_deck(&deck(e, watch), watch.len(), dir)
}

fn run_deck(d: &str, watched: usize, dir: &Path) -> Wave {
    std::fs::create_dir_all(dir).unwrap();
    gatelabs::models::write_spiceinit(dir).unwrap();
    std::fs::write(dir.join("deck.sp"), d).unwrap();
    // A waveform left by an earlier run must not pass for this one's.
    let _ = std::fs::remove_file(dir.join("wave.txt"));
    let run = gatelabs::tool::run("ngspice", &["-b", "deck.sp"], dir).unwrap();
    std::fs::write(dir.join("ngspice.log"), run.text()).unwrap();
    let text = std::fs::read_to_string(dir.join("wave.txt")).unwrap_or_else(|_| panic!("ngspice wrote no waveform in {}:\n{}", dir.display(), run.text()));
    let width = 2 + watched + 2;
    let mut rows = Vec::new();
    let (mut supply, mut drive) = (Vec::new(), Vec::new());
    for l in text.lines() {
        let v: Vec<f64> = l.split_whitespace().map(|x| x.parse().unwrap_or_else(|_| panic!("{}: not a number {x:?}", dir.display()))).collect();
        assert_eq!(v.len(), width, "{}: a waveform line of {} numbers, not {width}: {l}", dir.display(), v.len());
        supply.push(v[width - 2]);
        drive.push(v[width - 1]);
        rows.push(v[..width - 2].to_vec());
    }
    assert!(rows.len() > 10, "{}: {} waveform points", dir.display(), rows.len());
    let mut wave = Wave { rows, supply, drive, supply_charge: 0.0 };
    wave.supply_charge = wave.charge(&wave.supply, 1e-10, f64::INFINITY);
    wave
}

/// Every deck run once per test binary: the damaged copies' checks read the same simulations
/// as the committed libraries' (each deck is keyed by its whole text).
fn simulate_once(e: &Edge, watch: &[&str]) -> Arc<Wave> {
    static RUNS: OnceLock<Mutex<HashMap<String, Arc<OnceLock<Arc<Wave>>>>>> = OnceLock::new();
    let d = deck(e, watch);
    let slot = RUNS.get_or_init(Default::default).lock().unwrap().entry(d.clone()).or_default().clone();
    slot.get_or_init(|| {
        use std::hash::{Hash, Hasher};
        let mut h = std::collections::hash_map::DefaultHasher::new();
        d.hash(&mut h);
        let dir = root().join("build/liberty_check/sims").join(format!("{}_{:016x}", e.cell, h.finish()));
        Arc::new(run_deck(&d, watch.len(), &dir))
    })
    .clone()
}

/// The time column `col` of `rows` crosses `level` the last time, going up or down.
pub fn last_crossing(rows: &[Vec<f64>], col: usize, level: f64, rising: bool) -> Option<f64> {
    let mut at = None;
    for pair in rows.windows(2) {
        let (p, q) = (&pair[0], &pair[1]);
        let crossed = if rising { p[col] < level && q[col] >= level } else { p[col] > level && q[col] <= level };
        if crossed {
            at = Some(p[0] + (level - p[col]) * (q[0] - p[0]) / (q[col] - p[col]));
        }
    }
    at
}

/// 20-80 % transition of column `col` at its last edge, seconds.
pub fn transition(rows: &[Vec<f64>], col: usize, vdd: f64, rising: bool) -> Option<f64> {
    let low = last_crossing(rows, col, 0.2 * vdd, rising)?;
    let high = last_crossing(rows, col, 0.8 * vdd, rising)?;
    Some((high - low).abs())
}

/// The item with the largest key, the first of equals; none from nothing.
pub fn largest<T>(items: impl IntoIterator<Item = (f64, T)>) -> Option<(f64, T)> {
    items.into_iter().fold(None, |best: Option<(f64, T)>, (k, v)| match best {
        Some((b, _)) if b >= k => best,
        _ => Some((k, v)),
    })
}

/// The ratio farthest from 1 on either side (by |ln ratio|: 0.5 and 2 are as far), with its
/// item; the first of equals; none from nothing.
pub fn farthest<T>(ratios: impl IntoIterator<Item = (f64, T)>) -> Option<(f64, T)> {
    largest(ratios.into_iter().map(|(r, v)| (r.ln().abs(), (r, v)))).map(|(_, kept)| kept)
}

/// `!A&CIN&H` as pin levels; an empty condition holds nothing.
pub fn parse_when(when: &str) -> BTreeMap<String, bool> {
    when.split('&')
        .map(str::trim)
        .filter(|t| !t.is_empty())
        .map(|t| match t.strip_prefix('!') {
            Some(p) => (p.to_string(), false),
            None => (t.to_string(), true),
        })
        .collect()
}

pub fn numbers(values: &[String]) -> Vec<f64> {
    values.iter().flat_map(|v| v.split(',')).map(|v| v.trim().parse::<f64>().unwrap()).collect()
}

pub fn table(group: &Group) -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
    let attr = |name: &str| group.attributes.iter().find(|(n, _)| n == name).map(|(_, v)| v.clone()).unwrap_or_else(|| panic!("table without {name}"));
    let rows = attr("values").iter().map(|r| numbers(std::slice::from_ref(r))).collect();
    (numbers(&attr("index_1")), numbers(&attr("index_2")), rows)
}

pub struct Cell {
    pub short: String,
    pub name: String,
    pub netlist: PathBuf,
    pub pins: Vec<String>,
    pub complements: Vec<(String, String)>,
}

impl Cell {
    /// The prepared cell `short`: its R+C netlist, port order and complement pairs.
    pub fn prepared(short: &str) -> Cell {
        let p = prepared().cells.iter().find(|c| c.view.short == short).unwrap_or_else(|| panic!("{short} is not prepared"));
        let text = std::fs::read_to_string(&p.rc_spice).unwrap();
        let pins = gatelabs::signoff::extract::subckt_pins(&text, &p.view.name).unwrap();
        let complements = COMPLEMENTS.iter().filter(|c| c.0 == short).map(|c| (c.1.to_string(), c.2.to_string())).collect();
        Cell { short: short.to_string(), name: p.view.name.clone(), netlist: p.rc_spice.clone(), pins, complements }
    }

    /// One edge of this cell (see [`Edge`]), `time` (stop ns, step ps).
    pub fn edge<'a>(&'a self, corner: &'a Corner, ramp: (&'a str, bool, f64), held: &'a BTreeMap<String, bool>, loads: &'a BTreeMap<String, f64>, time: (f64, f64)) -> Edge<'a> {
        Edge { netlist: &self.netlist, cell: &self.name, pins: &self.pins, corner, ramp, held, complements: &self.complements, loads, stop_ns: time.0, step_ps: time.1 }
    }

    /// [`Cell::edge`] simulated once per test binary.
    fn edge_once(&self, corner: &Corner, ramp: (&str, bool, f64), held: &BTreeMap<String, bool>, loads: &BTreeMap<String, f64>, time: (f64, f64), watch: &[&str]) -> Arc<Wave> {
        simulate_once(&self.edge(corner, ramp, held, loads, time), watch)
    }
}

/// Every committed library of `short`: (corner, VDDL suffix such as `_vddl1v20` or none, path).
pub fn library_files(short: &str) -> Vec<(String, String, PathBuf)> {
    let dir = root().join("cells").join(short);
    let mut files: Vec<(String, String, PathBuf)> = std::fs::read_dir(&dir)
        .unwrap_or_else(|e| panic!("{}: {e}", dir.display()))
        .map(|e| e.unwrap().path())
        .filter_map(|p| {
            let name = p.file_name()?.to_str()?.to_string();
            let rest = name.strip_prefix(&format!("{short}__"))?.strip_suffix(".lib")?.to_string();
            let (corner, vddl) = match rest.find("_vddl") {
                Some(i) => (rest[..i].to_string(), rest[i..].to_string()),
                None => (rest, String::new()),
            };
            Some((corner, vddl, p))
        })
        .collect();
    files.sort();
    files
}

/// The library of `short` at `corner` with every supply at VPWR: the corner's own file, or for
/// a level shifter the one of VDDL equal to VPWR (the decks tie VDDL to VPWR).
pub fn vpwr_library(short: &str, corner: &Corner) -> PathBuf {
    let volts = corner.supply_volts;
    let tag = format!("_vddl{}v{:02}", volts.trunc() as u32, ((volts.fract() * 100.0).round()) as u32);
    let files = library_files(short);
    let at: Vec<&(String, String, PathBuf)> = files.iter().filter(|f| f.0 == corner.name()).collect();
    at.iter()
        .find(|f| f.1.is_empty() || f.1 == tag)
        .map(|f| f.2.clone())
        .unwrap_or_else(|| panic!("{short}: no library at {} with every supply at VPWR ({tag}) among {at:?}", corner.name()))
}

pub fn cell_group<'a>(lib: &'a Group, name: &'a str) -> &'a Group {
    lib.named("cell", name).next().unwrap_or_else(|| panic!("no cell {name}"))
}

pub fn input_pins(cell: &Group) -> Vec<String> {
    cell.children("pin").filter(|p| p.attribute("direction") == Some("input")).map(|p| p.args[0].clone()).collect()
}

// ---------------------------------------------------------------------------------------------
// The checker.

/// The header's thresholds, as fractions of the swing.
#[derive(Debug, Clone, Copy)]
struct Thresholds {
    input: [f64; 2],
    output: [f64; 2],
    lower: [f64; 2],
    upper: [f64; 2],
    derate: f64,
}

/// Index 0 of a threshold pair is the falling edge's, 1 the rising edge's.
fn edge_index(rising: bool) -> usize {
    rising as usize
}

impl Thresholds {
    fn read(lib: &Group) -> Result<Thresholds, String> {
        let value = |name: &str| -> Result<f64, String> {
            lib.attribute(name).ok_or(format!("the library header has no {name}"))?.parse::<f64>().map_err(|e| format!("{name}: {e}"))
        };
        let pair = |stem: &str| -> Result<[f64; 2], String> { Ok([value(&format!("{stem}_fall"))? / 100.0, value(&format!("{stem}_rise"))? / 100.0]) };
        let t = Thresholds {
            input: pair("input_threshold_pct")?,
            output: pair("output_threshold_pct")?,
            lower: pair("slew_lower_threshold_pct")?,
            upper: pair("slew_upper_threshold_pct")?,
            derate: value("slew_derate_from_library")?,
        };
        // One ramp shape serves both input edges only if their slew thresholds span one share.
        if ((t.upper[0] - t.lower[0]) - (t.upper[1] - t.lower[1])).abs() > 1e-9 {
            return Err(format!("the rising and falling slew thresholds span different shares of the swing: {t:?}"));
        }
        Ok(t)
    }

    /// The full length of the linear ramp whose slew (table terms) is `slew_ns`.
    fn ramp_ns(&self, slew_ns: f64) -> f64 {
        slew_ns * self.derate / (self.upper[1] - self.lower[1])
    }
}

/// What one input edge did to the output, in one window of a waveform.
#[derive(Debug, Clone, Copy)]
struct Seen {
    output_rising: bool,
    delay_ns: f64,
    transition_ns: f64,
}

/// The output's net edge between `from` and `to` (s), none if it ends where it started; an
/// output left between the rails is an error.
fn seen_in(rows: &[Vec<f64>], from: f64, to: f64, vdd: f64, input_rising: bool, th: &Thresholds) -> Result<Option<Seen>, String> {
    let window: Vec<Vec<f64>> = rows.iter().filter(|r| r[0] >= from && r[0] <= to).cloned().collect();
    let (start, end) = (window.first().ok_or("an empty window")?[2], window.last().unwrap()[2]);
    let settled = |v: f64| v < 0.05 * vdd || v > 0.95 * vdd;
    if !settled(end) {
        return Err(format!("the output ends at {end:.3} V of {vdd} V at {:.3} ns, not settled", to * 1e9));
    }
    if (start > 0.5 * vdd) == (end > 0.5 * vdd) {
        return Ok(None);
    }
    let rising = end > start;
    let input_at = last_crossing(&window, 1, th.input[edge_index(input_rising)] * vdd, input_rising).ok_or("the input never crosses its threshold")?;
    let k = edge_index(rising);
    let output_at = last_crossing(&window, 2, th.output[k] * vdd, rising).ok_or("the output never crosses its threshold")?;
    let low = last_crossing(&window, 2, th.lower[k] * vdd, rising).ok_or("no lower slew crossing")?;
    let high = last_crossing(&window, 2, th.upper[k] * vdd, rising).ok_or("no upper slew crossing")?;
    Ok(Some(Seen { output_rising: rising, delay_ns: (output_at - input_at) * 1e9, transition_ns: (high - low).abs() * 1e9 / th.derate }))
}

/// The kinds of entry, each with its tolerance.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Entry {
    Delay,
    Transition,
    Capacitance,
}

impl Entry {
    /// The largest |library - simulated| / simulated that passes (see the module's comment).
    fn tolerance(self) -> f64 {
        match self {
            Entry::Delay | Entry::Transition | Entry::Capacitance => 0.02,
        }
    }

    fn of(table: &str) -> Entry {
        match table {
            "cell_rise" | "cell_fall" => Entry::Delay,
            "rise_transition" | "fall_transition" => Entry::Transition,
            _ => Entry::Capacitance,
        }
    }
}

fn within(entry: Entry, library: f64, simulated: f64) -> bool {
    (library - simulated).abs() <= entry.tolerance() * simulated.abs()
}

/// One compared entry: a row of build/liberty_check/table.csv.
#[derive(Debug, Clone)]
struct Row {
    cell: String,
    corner: String,
    arc: String,
    entry: String,
    point: String,
    library: String,
    simulated: String,
    ratio: Option<f64>,
    pass: bool,
}

impl Row {
    fn line(&self) -> String {
        let ratio = self.ratio.map(|r| format!("{r:.4}")).unwrap_or_default();
        format!("{},{},{},{},{},{},{},{ratio}", self.cell, self.corner, self.arc, self.entry, self.point, self.library, self.simulated)
    }

    fn problem(&self) -> String {
        format!("{} {} {} {} at {}: library {}, simulated {}{}", self.cell, self.corner, self.arc, self.entry, self.point, self.library, self.simulated, self.ratio.map(|r| format!(", ratio {r:.4}")).unwrap_or_default())
    }
}

/// The corner's slews and smallest load: index_1 and index_2[0] of every table of every library
/// there, which must be one (the loads of a stronger cell reach further; a cell without tables,
/// tg_1, has its pin capacitance measured on these).
fn corner_grid(libraries: &[&Group]) -> Result<(Vec<f64>, f64), String> {
    let mut grid: Option<(Vec<f64>, f64)> = None;
    for lib in libraries {
        for cell in lib.children("cell") {
            for timing in cell.children("pin").flat_map(|p| p.children("timing")) {
                for t in &timing.groups {
                    let (slews, loads, _) = table(t);
                    let this = (slews, loads[0]);
                    match &grid {
                        None => grid = Some(this),
                        Some(g) if *g != this => return Err(format!("two grids: {g:?} and {this:?}")),
                        Some(_) => {}
                    }
                }
            }
        }
    }
    grid.ok_or("no table at the corner".to_string())
}

/// One state of an arc: its `when` (empty for a cell without side inputs) and the levels held.
fn arc_states<'a>(output: &'a Group, related: &str) -> Vec<(String, Option<&'a Group>)> {
    let states: Vec<(String, Option<&'a Group>)> = output
        .children("timing")
        .filter(|t| t.attribute("related_pin") == Some(related) && t.attribute("when").is_some())
        .map(|t| (t.attribute("when").unwrap().to_string(), Some(t)))
        .collect();
    if states.is_empty() {
        vec![(String::new(), None)]
    } else {
        states
    }
}

const ENTRIES: [(&str, bool); 4] = [("cell_rise", true), ("cell_fall", false), ("rise_transition", true), ("fall_transition", false)];

/// Check `group` (a cell of `lib`) at `corner` against simulations of `cell`: the rows and the
/// failing ones' descriptions (`<cell> <corner> <arc> <entry> at <point>: ...`).
fn check_cell(cell: &Cell, lib: &Group, corner: &Corner, grid: &(Vec<f64>, f64)) -> Result<Vec<Row>, String> {
    let th = Thresholds::read(lib)?;
    let group = cell_group(lib, &cell.name);
    let vdd = corner.supply_volts;
    let outputs: Vec<&Group> = group.children("pin").filter(|p| p.attribute("direction") == Some("output")).collect();
    let smallest_load = grid.1;
    let mut rows = Vec::new();
    let row = |arc: &str, entry: &str, point: &str, library: f64, simulated: f64, kind: Entry| Row {
        cell: cell.short.clone(),
        corner: corner.name(),
        arc: arc.to_string(),
        entry: entry.to_string(),
        point: point.to_string(),
        library: format!("{library}"),
        simulated: format!("{simulated:.6}"),
        ratio: Some(library / simulated),
        pass: within(kind, library, simulated),
    };
    // Each edge of `related` in a state, from the DC operating point as a table entry assumes
    // (an edge soon after another can differ: xnx2_1 B->XN at ss falls 11 % faster 20 ns after
    // B rose than from DC): what its fall and its rise did to `output`.
    let edges = |related: &str, when: &str, output: &str, slew: f64, load: f64| -> Result<[Option<Seen>; 2], String> {
        let mut held = parse_when(when);
        held.remove(related);
        let loads: BTreeMap<String, f64> = outputs.iter().map(|p| (p.args[0].clone(), if p.args[0] == output { load } else { smallest_load })).collect();
        let ramp = th.ramp_ns(slew);
        let mut seen = [None, None];
        for rising in [false, true] {
            // Long enough for the slowest output edge at this load to settle (checked on the
            // wave); the adaptive step refines the edges, the bound holds where all is flat.
            let (stop_ns, step_ps) = (0.1 + 2.0 * ramp + 2.0 + 100.0 * load, if load > 0.05 { 20.0 } else { 5.0 });
            let wave = cell.edge_once(corner, (related, rising, ramp), &held, &loads, (stop_ns, step_ps), &[output]);
            seen[edge_index(rising)] = seen_in(&wave.rows, 0.0, f64::INFINITY, vdd, rising, &th).map_err(|e| format!("{related} {} in state {when:?}: {e}", if rising { "rising" } else { "falling" }))?;
        }
        Ok(seen)
    };
    for output in &outputs {
        let out_name = output.args[0].as_str();
        for default in output.children("timing").filter(|t| t.attribute("when").is_none()) {
            let related = default.attribute("related_pin").ok_or(format!("{out_name}: a timing group without related_pin"))?;
            let arc = format!("{related}->{out_name}");
            let states = arc_states(output, related);
            let (slews, loads, _) = table(default.children("cell_rise").next().ok_or(format!("{arc}: no cell_rise"))?);
            let points = [("middle", slews.len() / 2, loads.len() / 2), ("corner", 0, loads.len() - 1)];
            for (point_name, i, j) in points {
                let point = format!("{point_name} [{i}][{j}] {} ns {} pF", slews[i], loads[j]);
                let mut seen: BTreeMap<String, [Option<Seen>; 2]> = BTreeMap::new();
                if point_name == "middle" {
                    // Every state, for the timing sense.
                    let mut follows = Vec::new();
                    for (when, state_arc) in &states {
                        let s = edges(related, when, out_name, slews[i], loads[j])?;
                        let observed: Vec<bool> = s.iter().enumerate().filter_map(|(k, e)| e.map(|e| e.output_rising == (k == 1))).collect();
                        if observed.len() < 2 {
                            rows.push(Row { pass: false, ..sense_row(cell, corner, &arc, when, "both input edges", "an input edge that leaves the output where it was") });
                        }
                        follows.extend(observed.iter().copied());
                        if let Some(state_arc) = state_arc {
                            let library = state_arc.attribute("timing_sense").unwrap_or("none");
                            let simulated = sense_of(&observed);
                            rows.push(Row { pass: library == simulated, ..sense_row(cell, corner, &arc, when, library, simulated) });
                        }
                        seen.insert(when.clone(), s);
                    }
                    let library = default.attribute("timing_sense").unwrap_or("none");
                    let simulated = sense_of(&follows);
                    rows.push(Row { pass: library == simulated, ..sense_row(cell, corner, &arc, "", library, simulated) });
                }
                for (table_name, rising) in ENTRIES {
                    let library = table(default.children(table_name).next().ok_or(format!("{arc}: no {table_name}"))?).2[i][j];
                    // The state whose table is the largest here is the one the default was taken from.
                    let by_state = states.iter().map(|(when, s)| {
                        let v = s.and_then(|s| s.children(table_name).next()).map(|t| table(t).2[i][j]).unwrap_or(library);
                        (v, when.clone())
                    });
                    let (_, when) = largest(by_state).ok_or(format!("{arc}: no state"))?;
                    if !seen.contains_key(&when) {
                        let s = edges(related, &when, out_name, slews[i], loads[j])?;
                        seen.insert(when.clone(), s);
                    }
                    let edge = seen[&when].iter().flatten().find(|e| e.output_rising == rising).copied();
                    let entry = format!("{table_name} (state {})", if when.is_empty() { "none" } else { when.as_str() });
                    match edge {
                        Some(e) => {
                            let simulated = if Entry::of(table_name) == Entry::Delay { e.delay_ns } else { e.transition_ns };
                            rows.push(row(&arc, &entry, &point, library, simulated, Entry::of(table_name)));
                        }
                        None => rows.push(Row { pass: false, simulated: "no such output edge".into(), ratio: None, ..row(&arc, &entry, &point, library, f64::NAN, Entry::Delay) }),
                    }
                }
            }
        }
    }
    rows.extend(pin_capacitances(cell, group, corner, grid, &th)?);
    Ok(rows)
}

fn sense_row(cell: &Cell, corner: &Corner, arc: &str, when: &str, library: &str, simulated: &str) -> Row {
    Row {
        cell: cell.short.clone(),
        corner: corner.name(),
        arc: arc.to_string(),
        entry: if when.is_empty() { "timing_sense".to_string() } else { format!("timing_sense (state {when})") },
        point: "middle every state".to_string(),
        library: library.to_string(),
        simulated: simulated.to_string(),
        ratio: None,
        pass: true,
    }
}

/// The timing sense of edges each marked true when the output followed the input's direction.
fn sense_of(follows: &[bool]) -> &'static str {
    match (follows.iter().any(|f| *f), follows.iter().any(|f| !*f)) {
        (true, false) => "positive_unate",
        (false, true) => "negative_unate",
        (true, true) => "non_unate",
        (false, false) => "no edge",
    }
}

/// Every assignment of `names` to low and high, as a `when` text.
fn every_state(names: &[String]) -> Vec<String> {
    (0..1usize << names.len()).map(|k| names.iter().enumerate().map(|(i, n)| if k >> i & 1 == 1 { n.clone() } else { format!("!{n}") }).collect::<Vec<_>>().join("&")).collect()
}

/// rise_capacitance and fall_capacitance of every input against the worst state's simulation.
fn pin_capacitances(cell: &Cell, group: &Group, corner: &Corner, grid: &(Vec<f64>, f64), th: &Thresholds) -> Result<Vec<Row>, String> {
    let vdd = corner.supply_volts;
    let slew = grid.0[grid.0.len() / 2];
    let ramp = th.ramp_ns(slew);
    let loads: BTreeMap<String, f64> = group.children("pin").filter(|p| p.attribute("direction") == Some("output")).map(|p| (p.args[0].clone(), grid.1)).collect();
    let watch: Vec<&str> = loads.keys().map(String::as_str).take(1).collect();
    let inputs = input_pins(group);
    let mut rows = Vec::new();
    for pin in &inputs {
        let partner: Option<&String> = cell.complements.iter().find_map(|(p, of)| if p == pin { Some(of) } else if of == pin { Some(p) } else { None });
        let mut states: Vec<String> = group
            .children("pin")
            .flat_map(|p| p.children("timing"))
            .filter(|t| t.attribute("related_pin") == Some(pin.as_str()))
            .filter_map(|t| t.attribute("when").map(String::from))
            .collect();
        states.sort();
        states.dedup();
        if states.is_empty() {
            let others: Vec<String> = inputs.iter().filter(|p| *p != pin && Some(*p) != partner && !cell.complements.iter().any(|(c, _)| c == *p)).cloned().collect();
            states = every_state(&others);
        }
        // Per input edge (fall, rise): each state's capacitance; the worst is the largest.
        let mut by_state: [Vec<(f64, String)>; 2] = [Vec::new(), Vec::new()];
        for when in &states {
            let mut held = parse_when(when);
            held.remove(pin);
            for rising in [false, true] {
                let wave = cell.edge_once(corner, (pin, rising, ramp), &held, &loads, (0.1 + 2.0 * ramp + 2.0, 5.0), &watch);
                let pf = wave.charge(&wave.drive, 0.0, f64::INFINITY).abs() / vdd * 1e12;
                by_state[edge_index(rising)].push((pf, when.clone()));
            }
        }
        let worst = by_state.map(|edge| largest(edge).unwrap_or((0.0, String::new())));
        let input = group.named("pin", pin).next().unwrap();
        for (k, name) in [(1, "rise_capacitance"), (0, "fall_capacitance")] {
            let library: f64 = input.attribute(name).ok_or(format!("{pin}: no {name}"))?.parse().map_err(|e| format!("{pin} {name}: {e}"))?;
            let simulated = worst[k].0;
            rows.push(Row {
                cell: cell.short.clone(),
                corner: corner.name(),
                arc: pin.clone(),
                entry: format!("{name} (worst state {})", if worst[k].1.is_empty() { "none" } else { worst[k].1.as_str() }),
                point: format!("slew {slew} ns loads {} pF", grid.1),
                library: format!("{library}"),
                simulated: format!("{simulated:.7}"),
                ratio: Some(library / simulated),
                pass: within(Entry::Capacitance, library, simulated),
            });
        }
    }
    Ok(rows)
}

/// The committed library of every cell at both corners, checked once per test binary on as many
/// threads as the process may use: (cell, corner, rows or why the check could not run).
fn committed() -> &'static Vec<(String, String, Result<Vec<Row>, String>)> {
    static DONE: OnceLock<Vec<(String, String, Result<Vec<Row>, String>)>> = OnceLock::new();
    DONE.get_or_init(|| {
        let _ = std::fs::remove_dir_all(root().join("build/liberty_check"));
        let shorts: Vec<String> = prepared().cells.iter().map(|c| c.view.short.clone()).collect();
        let mut jobs = Vec::new();
        for corner in datasheet_corners() {
            let libs: Vec<(String, Group)> = shorts
                .iter()
                .map(|s| {
                    let path = vpwr_library(s, &corner);
                    (s.clone(), Group::parse(&std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))).unwrap_or_else(|e| panic!("{}: {e:#}", path.display())))
                })
                .collect();
            let grid = corner_grid(&libs.iter().map(|l| &l.1).collect::<Vec<_>>());
            for (short, lib) in libs {
                jobs.push((short, corner, lib, grid.clone()));
            }
        }
        // The largest cells first, so the last job to start is a short one.
        jobs.sort_by_key(|j| std::cmp::Reverse(j.2.children("cell").flat_map(|c| c.children("pin")).flat_map(|p| p.children("timing")).count()));
        let queue = Mutex::new(jobs.into_iter());
        let done = Mutex::new(Vec::new());
        let threads = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
        std::thread::scope(|s| {
            for _ in 0..threads {
                s.spawn(|| loop {
                    let Some((short, corner, lib, grid)) = queue.lock().unwrap().next() else { break };
                    let result = grid.and_then(|g| check_cell(&Cell::prepared(&short), &lib, &corner, &g));
                    done.lock().unwrap().push((short, corner.name(), result));
                });
            }
        });
        let mut done = done.into_inner().unwrap();
        done.sort_by(|a, b| (&a.0, &a.1).cmp(&(&b.0, &b.1)));
        done
    })
}

#[test]
fn every_cell_agrees_with_its_library() {
    let results = committed();
    let out = root().join("build/liberty_check");
    std::fs::create_dir_all(&out).unwrap();
    let mut csv = String::from("cell,corner,arc,entry,point,library,simulated,ratio\n");
    let mut problems = Vec::new();
    let mut worst: BTreeMap<String, (f64, String)> = BTreeMap::new();
    for (short, corner, result) in results {
        match result {
            Err(why) => problems.push(format!("{short} {corner}: the check could not run: {why}")),
            Ok(rows) => {
                for r in rows {
                    csv.push_str(&r.line());
                    csv.push('\n');
                    if !r.pass {
                        problems.push(r.problem());
                    }
                    if let Some(ratio) = r.ratio {
                        let kind = r.entry.split_whitespace().next().unwrap().to_string();
                        let previous = worst.remove(&kind);
                        worst.insert(kind, farthest(previous.into_iter().chain([(ratio, r.problem())])).unwrap());
                    }
                }
            }
        }
    }
    std::fs::write(out.join("table.csv"), &csv).unwrap();
    println!("{} rows in {}", csv.lines().count() - 1, out.join("table.csv").display());
    for (kind, (ratio, at)) in &worst {
        println!("worst ratio of {kind}: {ratio:.4} ({at})");
    }
    let senses = results.iter().filter_map(|r| r.2.as_ref().ok()).flatten().filter(|r| r.entry.starts_with("timing_sense")).count();
    println!("timing_sense: {senses} arcs and state arcs compared");
    let cells: Vec<&String> = results.iter().map(|r| &r.0).collect();
    assert_eq!(cells.len(), 2 * prepared().cells.len(), "a cell or corner was not checked");
    assert!(problems.is_empty(), "{} entries out of tolerance or not checked:\n{}", problems.len(), problems.join("\n"));
}

// ---------------------------------------------------------------------------------------------
// Damaged copies: each kind of damage, applied to the default timing groups (or the input pins)
// of a committed library, must fail the check, naming the cell, the pin and the entry.

#[derive(Debug, Clone, Copy)]
enum Damage {
    ScaleCellRise(f64),
    SwapTables(&'static str, &'static str),
    FlipTimingSense,
    HalvePinCapacitance,
}

/// `text` with `damage` done to every default timing group (one without `when`) or input pin.
fn damaged(text: &str, damage: Damage) -> String {
    let lines: Vec<&str> = text.lines().collect();
    let mut out: Vec<String> = lines.iter().map(|l| l.to_string()).collect();
    let depth_change = |l: &str| l.matches('{').count() as i32 - l.matches('}').count() as i32;
    let block_end = |start: usize| -> usize {
        let mut depth = 0;
        for (k, l) in lines.iter().enumerate().skip(start) {
            depth += depth_change(l);
            if depth == 0 {
                return k;
            }
        }
        panic!("an unclosed group at line {}", start + 1)
    };
    for (k, line) in lines.iter().enumerate() {
        let t = line.trim();
        if t == "timing () {" {
            let end = block_end(k);
            if lines[k..=end].iter().any(|l| l.trim().starts_with("when :")) {
                continue;
            }
            let mut table: Option<&str> = None;
            for m in k + 1..end {
                let inner = lines[m].trim();
                if let Some((name, _)) = inner.split_once(" (") {
                    if inner.ends_with('{') {
                        table = Some(name);
                    }
                }
                match damage {
                    Damage::ScaleCellRise(f) if table == Some("cell_rise") && (inner.starts_with("values (") || inner.starts_with('"')) => {
                        out[m] = scale_numbers(lines[m], f);
                    }
                    Damage::SwapTables(a, b) if inner.ends_with('{') && (inner.starts_with(&format!("{a} (")) || inner.starts_with(&format!("{b} ("))) => {
                        let (from, to) = if inner.starts_with(&format!("{a} (")) { (a, b) } else { (b, a) };
                        out[m] = lines[m].replacen(from, to, 1);
                    }
                    Damage::FlipTimingSense if inner.starts_with("timing_sense :") => {
                        let flipped = if inner.contains("positive_unate") { "negative_unate" } else { "positive_unate" };
                        let indent = &lines[m][..lines[m].len() - lines[m].trim_start().len()];
                        out[m] = format!("{indent}timing_sense : \"{flipped}\";");
                    }
                    _ => {}
                }
                if inner == "}" {
                    table = None;
                }
            }
        }
        if let Damage::HalvePinCapacitance = damage {
            if t.starts_with("pin (") && lines[k + 1].trim() == "direction : \"input\";" {
                for m in k + 1..block_end(k) {
                    let inner = lines[m].trim();
                    if ["capacitance :", "rise_capacitance :", "fall_capacitance :"].iter().any(|p| inner.starts_with(p)) {
                        out[m] = scale_numbers(lines[m], 0.5);
                    }
                }
            }
        }
    }
    out.join("\n") + "\n"
}

/// `line` with every number in it (a word between spaces, commas, quotes, brackets and
/// semicolons) multiplied by `f`.
fn scale_numbers(line: &str, f: f64) -> String {
    line.split_inclusive(|c| matches!(c, ' ' | ',' | '"' | ';' | '(' | ')'))
        .map(|piece| {
            let word = piece.trim_end_matches(|c| matches!(c, ' ' | ',' | '"' | ';' | '(' | ')'));
            match word.parse::<f64>() {
                Ok(v) => format!("{}{}", v * f, &piece[word.len()..]),
                Err(_) => piece.to_string(),
            }
        })
        .collect()
}

/// The cells each damaged copy is made of: one with a pass-gate output, one static.
const DAMAGED_CELLS: [&str; 2] = ["mux2i_1", "xnx2_1"];

/// Check the damaged copy of each of [`DAMAGED_CELLS`] at tt (written under build/) and return,
/// per cell, the failing rows that the committed library passes, with the default arcs (or
/// inputs) of the committed library.
fn damaged_failures(name: &str, damage: Damage) -> Vec<(String, Vec<String>, Vec<Row>)> {
    let corner = Corner::typical();
    let committed_rows = committed();
    let mut out = Vec::new();
    for short in DAMAGED_CELLS {
        let path = vpwr_library(short, &corner);
        let text = std::fs::read_to_string(&path).unwrap();
        let copy = damaged(&text, damage);
        assert_ne!(copy, text, "{short}: the damage {name} changed nothing");
        let dir = root().join("build/liberty_check/damaged").join(name);
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join(path.file_name().unwrap()), &copy).unwrap();
        let lib = Group::parse(&copy).unwrap_or_else(|e| panic!("{short} {name}: {e:#}"));
        let libs: Vec<Group> = prepared().cells.iter().map(|c| Group::parse(&std::fs::read_to_string(vpwr_library(&c.view.short, &corner)).unwrap()).unwrap()).collect();
        let grid = corner_grid(&libs.iter().collect::<Vec<_>>()).unwrap();
        let rows = check_cell(&Cell::prepared(short), &lib, &corner, &grid).unwrap_or_else(|e| panic!("{short} {name}: the check could not run: {e}"));
        let (_, _, before) = committed_rows.iter().find(|r| r.0 == short && r.1 == corner.name()).unwrap();
        let before = before.as_ref().unwrap_or_else(|e| panic!("{short}: the committed library's check could not run: {e}"));
        let key = |r: &Row| (r.arc.clone(), r.entry.clone(), r.point.clone());
        let failing_before: Vec<_> = before.iter().filter(|r| !r.pass).map(key).collect();
        let new_failures: Vec<Row> = rows.into_iter().filter(|r| !r.pass && !failing_before.contains(&key(r))).collect();
        let group = cell_group(&lib, &Cell::prepared(short).name).clone();
        let arcs: Vec<String> = match damage {
            Damage::HalvePinCapacitance => input_pins(&group),
            _ => group
                .children("pin")
                .flat_map(|p| p.children("timing").filter(|t| t.attribute("when").is_none()).map(move |t| format!("{}->{}", t.attribute("related_pin").unwrap(), p.args[0])))
                .collect(),
        };
        for r in &new_failures {
            println!("{name}: {}", r.problem());
        }
        out.push((short.to_string(), arcs, new_failures));
    }
    out
}

/// Every arc (or input) of each damaged cell has a new failure whose entry starts with one of
/// `entries`.
fn assert_every_arc_fails(name: &str, damage: Damage, entries: &[&str]) {
    let mut missing = Vec::new();
    for (short, arcs, failures) in damaged_failures(name, damage) {
        assert!(!arcs.is_empty(), "{short}: nothing to damage");
        for arc in arcs {
            let caught = failures.iter().any(|r| r.cell == short && r.arc == arc && entries.iter().any(|e| r.entry.starts_with(e)));
            if !caught {
                missing.push(format!("{short} {arc}"));
            }
        }
    }
    assert!(missing.is_empty(), "{name}: the checker passed these damaged arcs or inputs: {missing:?}");
}

#[test]
fn a_cell_rise_table_scaled_by_two_fails() {
    assert_every_arc_fails("cell_rise_times_2", Damage::ScaleCellRise(2.0), &["cell_rise"]);
}

#[test]
fn a_cell_rise_table_scaled_by_half_fails() {
    assert_every_arc_fails("cell_rise_times_0.5", Damage::ScaleCellRise(0.5), &["cell_rise"]);
}

#[test]
fn cell_rise_and_cell_fall_swapped_fail() {
    assert_every_arc_fails("cell_rise_cell_fall_swapped", Damage::SwapTables("cell_rise", "cell_fall"), &["cell_rise", "cell_fall"]);
}

#[test]
fn rise_and_fall_transition_swapped_fail() {
    assert_every_arc_fails("transitions_swapped", Damage::SwapTables("rise_transition", "fall_transition"), &["rise_transition", "fall_transition"]);
}

#[test]
fn a_flipped_timing_sense_fails() {
    assert_every_arc_fails("timing_sense_flipped", Damage::FlipTimingSense, &["timing_sense"]);
}

#[test]
fn a_halved_pin_capacitance_fails() {
    assert_every_arc_fails("pin_capacitance_halved", Damage::HalvePinCapacitance, &["rise_capacitance", "fall_capacitance"]);
}

#[test]
fn each_tolerance_fails_just_past_it_and_passes_just_inside() {
    for entry in [Entry::Delay, Entry::Transition, Entry::Capacitance] {
        let tol = entry.tolerance();
        for simulated in [0.25f64, 0.004] {
            for side in [1.0, -1.0] {
                assert!(within(entry, simulated * (1.0 + side * (tol - 1e-4)), simulated), "{entry:?} just inside");
                assert!(!within(entry, simulated * (1.0 + side * (tol + 1e-4)), simulated), "{entry:?} just past");
            }
        }
    }
}

#[test]
fn the_timing_sense_is_read_from_which_edge_follows_which() {
    assert_eq!(sense_of(&[true, true]), "positive_unate");
    assert_eq!(sense_of(&[false, false, false]), "negative_unate");
    assert_eq!(sense_of(&[true, false]), "non_unate");
    assert_eq!(sense_of(&[]), "no edge");
}

#[test]
fn an_edge_is_read_at_the_outputs_last_crossings_in_its_window() {
    // The input rises 0 -> 1 V from t = 1 to 2; the output dips through half (a glitch), comes
    // back and falls for good from t = 4 (0.8 V) to t = 5 (0.2 V).
    let th = Thresholds { input: [0.5; 2], output: [0.5; 2], lower: [0.2; 2], upper: [0.8; 2], derate: 1.0 };
    let rows: Vec<Vec<f64>> = [(0.0, 0.0, 1.0), (1.0, 0.0, 1.0), (2.0, 1.0, 0.4), (3.0, 1.0, 1.0), (4.0, 1.0, 0.8), (5.0, 1.0, 0.2), (6.0, 1.0, 0.0)]
        .iter()
        .map(|&(t, i, o)| vec![t * 1e-9, i, o])
        .collect();
    let seen = seen_in(&rows, 0.0, 7e-9, 1.0, true, &th).unwrap().unwrap();
    assert!(!seen.output_rising);
    assert!((seen.delay_ns - 3.0).abs() < 1e-9, "{seen:?}");
    assert!((seen.transition_ns - 1.0).abs() < 1e-9, "{seen:?}");
    // Ending where it started is no edge; ending between the rails cannot be read.
    assert!(seen_in(&rows, 0.0, 1e-9, 1.0, true, &th).unwrap().is_none());
    assert!(seen_in(&rows[..5], 0.0, 4e-9, 1.0, true, &th).is_err());
}

#[test]
fn the_damage_is_done_to_the_default_group_only() {
    let text = "cell (c) {\n    pin (\"A\") {\n        direction : \"input\";\n        rise_capacitance : 0.004;\n    }\n    pin (\"Y\") {\n        timing () {\n            related_pin : \"A\";\n            timing_sense : \"positive_unate\";\n            cell_rise (t) {\n                values (\"0.1, 0.2\", \\\n                    \"0.3, 0.4\");\n            }\n            cell_fall (t) {\n                values (\"0.5, 0.6\");\n            }\n        }\n        timing () {\n            related_pin : \"A\";\n            when : \"B\";\n            timing_sense : \"positive_unate\";\n            cell_rise (t) {\n                values (\"0.1, 0.2\");\n            }\n        }\n    }\n}\n";
    let scaled = damaged(text, Damage::ScaleCellRise(2.0));
    assert!(scaled.contains("values (\"0.2, 0.4\", \\") && scaled.contains("\"0.6, 0.8\");") && scaled.contains("values (\"0.5, 0.6\");"), "{scaled}");
    assert_eq!(scaled.matches("values (\"0.1, 0.2\");").count(), 1, "the state arc is left alone: {scaled}");
    let swapped = damaged(text, Damage::SwapTables("cell_rise", "cell_fall"));
    assert!(swapped.find("cell_fall (t)").unwrap() < swapped.find("cell_rise (t)").unwrap(), "{swapped}");
    let flipped = damaged(text, Damage::FlipTimingSense);
    assert_eq!(flipped.matches("negative_unate").count(), 1, "{flipped}");
    let halved = damaged(text, Damage::HalvePinCapacitance);
    assert!(halved.contains("rise_capacitance : 0.002;"), "{halved}");
}

#[test]
fn the_largest_and_the_farthest_of_unequal_values_are_picked_either_way() {
    // The worst state (largest pin capacitance, largest table) and the worst ratio reported.
    let a = vec![(-0.002, "s0"), (0.004, "s1"), (0.001, "s2")];
    let b: Vec<(f64, &str)> = a.iter().rev().cloned().collect();
    assert_eq!(largest(a), Some((0.004, "s1")));
    assert_eq!(largest(b), Some((0.004, "s1")));
    assert_eq!(largest(vec![(1.2, ()), (1.6, ())]), Some((1.6, ())));
    assert_eq!(largest(vec![(1.6, ()), (1.2, ())]), Some((1.6, ())));
    assert_eq!(largest(Vec::<(f64, ())>::new()), None);
    // 0.9 is farther from 1 than 1.05, and 1.2 farther than 0.95: neither the largest nor the
    // least ratio wins both, in either order.
    assert_eq!(farthest(vec![(0.9, "low"), (1.05, "high")]), Some((0.9, "low")));
    assert_eq!(farthest(vec![(1.05, "high"), (0.9, "low")]), Some((0.9, "low")));
    assert_eq!(farthest(vec![(1.2, "high"), (0.95, "low")]), Some((1.2, "high")));
    assert_eq!(farthest(vec![(0.95, "low"), (1.2, "high")]), Some((1.2, "high")));
    assert_eq!(farthest(Vec::<(f64, ())>::new()), None);
}
