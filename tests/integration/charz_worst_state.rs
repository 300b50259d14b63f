//! Regression cases on Magic's R+C extraction, the netlist the Liberty files are
//! characterized on (`<cell>.rc.spice` as Magic writes it, from views_support::prepared): each
//! committed value against a simulation of this module's own, its deck and its measurement
//! written here and sharing nothing with the characterizer but the kit's models
//! (`models::spice_models`).
//!
//! - The capacitance of a complement input (tgmaj_1 HN, cplsum_1 HN, always driven as the
//!   complement of H): the charge its source delivers over one edge, H driven as its exact
//!   complement, in every state of the other inputs; the library's rise and fall capacitance must
//!   be the worst state's. The characterizer once measured such a pin, which starts no arc, in
//!   the first state only: tgmaj_1 HN in A=0, CIN=0 (0.00144 pF at tt on the C-only extraction;
//!   A=0, CIN=1 gave 0.00202 pF), cplsum_1 HN in CIN=0 (0.00057 pF; CIN=1 gave 0.00099 pF), the
//!   least state.
//!
//! - A delay measured at the output's last crossing of half the supply, not a glitch's first:
//!   ha_1 A->COUT falling with B high at the smallest slew and the two smallest loads, at tt and
//!   ss, where COUT dips through the threshold before it falls, from a waveform this module
//!   reads itself.
//!
//! The limit is 10 %, the specification's for an arc re-simulated against its table (section
//! 10.7), taken here for the other kinds of table entry; the worst state's capacitance is about
//! twice the least's, so a least state cannot pass for the worst.
use crate::views_support::prepared;
use gatelabs::charz::corner::Corner;
use gatelabs::views::datasheet_corners;
use std::fmt::Write;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// `pin`'s `<kind>_capacitance` (rise or fall) in the Liberty text.
fn library_capacitance(lib: &str, pin: &str, kind: &str) -> f64 {
    let start = lib.find(&format!("pin (\"{pin}\") {{")).unwrap_or_else(|| panic!("no pin {pin}"));
    let body = &lib[start..];
    let key = format!("{kind}_capacitance : ");
    let at = body.find(&key).unwrap_or_else(|| panic!("pin {pin} has no {key}")) + key.len();
    body[at..].split(';').next().unwrap().trim().parse().unwrap()
}

/// The middle entry of the slew index (`index_1`) of the library's first delay table: the slew
/// the characterizer measures pin capacitance at.
fn middle_slew_ns(lib: &str) -> f64 {
    let table = lib.find("cell_rise (").or_else(|| lib.find("rise_transition (")).expect("a delay table");
    let at = table + lib[table..].find("index_1 (\"").expect("an index_1") + "index_1 (\"".len();
    let values: Vec<f64> = lib[at..].split('"').next().unwrap().split(',').map(|v| v.trim().parse().unwrap()).collect();
    values[values.len() / 2]
}

/// The charge (C) the source of `pin` delivers over one edge of it, with `complement_of` driven
/// as its exact complement and every other input held at `held`, outputs loaded with `load_pf`,
/// from one ngspice run in `dir`.
#[allow(clippy::too_many_arguments)]
fn edge_charge(netlist: &Path, cell: &str, pins: &[String], outputs: &[&str], pin: &str, complement_of: &str, held: &[(String, bool)], rising: bool, slew_ns: f64, load_pf: f64, corner: &Corner, dir: &Path) -> f64 {
    std::fs::create_dir_all(dir).unwrap();
    gatelabs::models::write_spiceinit(dir).unwrap();
    let vdd = corner.supply_volts;
    // The 20-80 % slew of a linear ramp is 60 % of its length.
    let ramp = slew_ns / 0.6 * 1e-9;
    let (from, to) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    let mut d = String::new();
    writeln!(d, "* independent pin capacitance of {pin} of {cell}").unwrap();
    d.push_str(&gatelabs::models::spice_models(corner));
    writeln!(d, ".include {}", netlist.display()).unwrap();
    writeln!(d, ".temp {}", corner.temperature_c).unwrap();
    writeln!(d, "vsupply vpwr 0 {vdd}\nvground vgnd 0 0").unwrap();
    writeln!(d, "vdrive n_{pin} 0 pwl(0 {from} 1e-10 {from} {} {to})", 1e-10 + ramp).unwrap();
    writeln!(d, "vcomplement n_{complement_of} 0 pwl(0 {to} 1e-10 {to} {} {from})", 1e-10 + ramp).unwrap();
    for (name, high) in held {
        writeln!(d, "vheld_{name} n_{name} 0 {}", if *high { vdd } else { 0.0 }).unwrap();
    }
    for output in outputs {
        writeln!(d, "cload_{output} n_{output} 0 {load_pf}p").unwrap();
    }
    let nodes = cell_nodes(pins);
    writeln!(d, "xcell {} {cell}", nodes.join(" ")).unwrap();
    writeln!(d, ".control\ntran 1e-12 2e-9\nmeas tran charge integ i(vdrive) from=1e-10 to=2e-9\nquit\n.endc\n.end").unwrap();
    std::fs::write(dir.join("deck.sp"), d).unwrap();
    let run = gatelabs::tool::run("ngspice", &["-b", "deck.sp"], dir).unwrap();
    let text = run.text();
    std::fs::write(dir.join("ngspice.log"), &text).unwrap();
    text.lines()
        .find_map(|l| l.trim().strip_prefix("charge").and_then(|r| r.trim().strip_prefix('=')).and_then(|v| v.split_whitespace().next()?.parse::<f64>().ok()))
        .unwrap_or_else(|| panic!("no charge measured in {}:\n{text}", dir.display()))
}

/// The deck's node of each of the cell's `pins`: the supplies and wells on the two rails, every
/// other pin `n_<pin>`.
fn cell_nodes(pins: &[String]) -> Vec<String> {
    pins.iter()
        .map(|p| match p.as_str() {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "vgnd".to_string(),
            other => format!("n_{other}"),
        })
        .collect()
}

/// Every assignment of `names` to low and high.
fn states(names: &[String]) -> Vec<Vec<(String, bool)>> {
    (0..1usize << names.len()).map(|k| names.iter().enumerate().map(|(i, n)| (n.clone(), k >> i & 1 == 1)).collect()).collect()
}

#[test]
fn a_complement_inputs_capacitance_is_its_worst_states() {
    let out = root().join("build/test/charz_worst_state");
    let _ = std::fs::remove_dir_all(&out);
    let mut problems = Vec::new();
    for (short, outputs) in [("tgmaj_1", &["COUT"][..]), ("cplsum_1", &["S"][..])] {
        let cell = prepared().cells.iter().find(|c| c.view.short == short).unwrap_or_else(|| panic!("{short} is not prepared"));
        let text = std::fs::read_to_string(&cell.rc_spice).unwrap();
        let pins = gatelabs::signoff::extract::subckt_pins(&text, &cell.view.name).unwrap();
        let others: Vec<String> = pins.iter().filter(|p| !["H", "HN", "VPWR", "VGND", "VPB", "VNB"].contains(&p.as_str()) && !outputs.contains(&p.as_str())).cloned().collect();
        for corner in datasheet_corners() {
            let lib_path = root().join("cells").join(short).join(format!("{short}__{}.lib", corner.name()));
            let lib = std::fs::read_to_string(&lib_path).unwrap();
            let slew = middle_slew_ns(&lib);
            for (kind, rising) in [("rise", true), ("fall", false)] {
                let by_state: Vec<(String, f64)> = states(&others)
                    .iter()
                    .map(|held| {
                        let label: Vec<String> = held.iter().map(|(n, v)| format!("{n}{}", *v as u8)).collect();
                        let dir = out.join(format!("{short}_{}_{kind}_{}", corner.name(), label.join("_")));
                        let q = edge_charge(&cell.rc_spice, &cell.view.name, &pins, outputs, "HN", "H", held, rising, slew, 0.0005, &corner, &dir);
                        (label.join(" "), q.abs() / corner.supply_volts * 1e12)
                    })
                    .collect();
                let (worst_state, worst) = by_state.iter().cloned().fold((String::new(), 0.0f64), |a, b| if b.1 > a.1 { b } else { a });
                let least = by_state.iter().map(|s| s.1).fold(f64::MAX, f64::min);
                let library = library_capacitance(&lib, "HN", kind);
                println!("{short} {} HN {kind}: library {library:.6} pF, worst {worst:.6} pF ({worst_state}), least {least:.6} pF", corner.name());
                if (library - worst).abs() > 0.10 * worst {
                    problems.push(format!(
                        "{}: HN {kind}_capacitance {library} pF is not within 10 % of its worst state's {worst:.6} pF ({worst_state}; every state: {by_state:?})",
                        lib_path.display()
                    ));
                }
            }
        }
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

/// Row `row` of the `table` group (`cell_fall`, ...) of the first arc of `related` in `pin`'s
/// group (the default arc, written before the state arcs), with the table's index_1 and index_2.
fn library_table_row(lib: &str, pin: &str, related: &str, table: &str, row: usize) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
    let numbers = |s: &str| -> Vec<f64> { s.split(',').map(|v| v.trim().trim_matches(|c| c == '"' || c == '\\').trim().parse().unwrap()).collect() };
    let body = &lib[lib.find(&format!("pin (\"{pin}\") {{")).unwrap_or_else(|| panic!("no pin {pin}"))..];
    let arc = &body[body.find(&format!("related_pin : \"{related}\";")).unwrap_or_else(|| panic!("no arc from {related}"))..];
    let group = &arc[arc.find(&format!("{table} (")).unwrap_or_else(|| panic!("no {table}"))..];
    let quoted = |key: &str| -> String {
        let at = group.find(key).unwrap() + key.len();
        group[at..].split(')').next().unwrap().to_string()
    };
    let index_1 = numbers(&quoted("index_1 ("));
    let index_2 = numbers(&quoted("index_2 ("));
    let values_at = group.find("values (").unwrap() + "values (".len();
    let rows: Vec<&str> = group[values_at..].split(')').next().unwrap().split("\", \\").collect();
    (index_1, index_2, numbers(rows[row]))
}

/// The times of a waveform file (`wrdata` of two vectors: t v1 t v2 per line) when the second
/// vector crosses `level` for the last time going the way `falling` says, and when the first
/// crosses it for the first time.
fn crossings(wave: &str, level: f64, falling: bool) -> (f64, f64) {
    let points: Vec<(f64, f64, f64)> = wave
        .lines()
        .filter_map(|l| {
            let v: Vec<f64> = l.split_whitespace().filter_map(|x| x.parse().ok()).collect();
            (v.len() == 4).then(|| (v[0], v[1], v[3]))
        })
        .collect();
    let at = |a: (f64, f64), b: (f64, f64)| a.0 + (level - a.1) * (b.0 - a.0) / (b.1 - a.1);
    let mut input = None;
    let mut output = None;
    for pair in points.windows(2) {
        let (p, q) = (pair[0], pair[1]);
        if input.is_none() && (p.1 - level) * (q.1 - level) <= 0.0 && p.1 != q.1 {
            input = Some(at((p.0, p.1), (q.0, q.1)));
        }
        let crossed = if falling { p.2 > level && q.2 <= level } else { p.2 < level && q.2 >= level };
        if crossed {
            output = Some(at((p.0, p.2), (q.0, q.2)));
        }
    }
    (input.expect("the input crosses the threshold"), output.expect("the output crosses the threshold"))
}

#[test]
fn a_delay_is_measured_at_the_outputs_last_crossing() {
    // ha_1 A->COUT falling with B high: COUT dips through half the supply, turns back up, and
    // falls for good later (at the smallest slew and the smallest loads).
    let out = root().join("build/test/charz_last_crossing");
    let _ = std::fs::remove_dir_all(&out);
    let cell = prepared().cells.iter().find(|c| c.view.short == "ha_1").expect("ha_1 is prepared");
    let text = std::fs::read_to_string(&cell.rc_spice).unwrap();
    let pins = gatelabs::signoff::extract::subckt_pins(&text, &cell.view.name).unwrap();
    let mut problems = Vec::new();
    for corner in datasheet_corners() {
        let lib_path = root().join(format!("cells/ha_1/ha_1__{}.lib", corner.name()));
        let lib = std::fs::read_to_string(&lib_path).unwrap();
        let (slews, loads, row) = library_table_row(&lib, "COUT", "A", "cell_fall", 0);
        for column in [0, 1] {
            let (slew, load, library) = (slews[0], loads[column], row[column]);
            let vdd = corner.supply_volts;
            let dir = out.join(format!("{}_{column}", corner.name()));
            std::fs::create_dir_all(&dir).unwrap();
            gatelabs::models::write_spiceinit(&dir).unwrap();
            let ramp = slew / 0.6 * 1e-9;
            let nodes = cell_nodes(&pins);
            let deck = format!(
                "* independent delay of ha_1 A->COUT falling\n{}.include {}\n.temp {}\nvsupply vpwr 0 {vdd}\nvground vgnd 0 0\n\
                 va n_A 0 pwl(0 {vdd} 1e-10 {vdd} {} 0)\nvb n_B 0 {vdd}\ncload_cout n_COUT 0 {load}p\ncload_sum n_SUM 0 {}p\nxcell {} {}\n\
                 .control\ntran 1e-13 3e-9\nwrdata wave.txt v(n_A) v(n_COUT)\nquit\n.endc\n.end\n",
                gatelabs::models::spice_models(&corner),
                cell.rc_spice.display(),
                corner.temperature_c,
                1e-10 + ramp,
                loads[0],
                nodes.join(" "),
                cell.view.name
            );
            std::fs::write(dir.join("deck.sp"), deck).unwrap();
            let run = gatelabs::tool::run("ngspice", &["-b", "deck.sp"], &dir).unwrap();
            std::fs::write(dir.join("ngspice.log"), run.text()).unwrap();
            let wave = std::fs::read_to_string(dir.join("wave.txt")).unwrap_or_else(|_| panic!("ngspice wrote no waveform:\n{}", run.text()));
            let (input, output) = crossings(&wave, vdd / 2.0, true);
            let simulated = (output - input) * 1e9;
            println!("ha_1 {} A->COUT cell_fall [0][{column}] at slew {slew} ns, load {load} pF: library {library} ns, simulated {simulated:.5} ns", corner.name());
            if (library - simulated).abs() > 0.10 * simulated {
                problems.push(format!(
                    "{}: ha_1 A->COUT cell_fall at [0][{column}] is {library} ns, the simulated delay to COUT's last crossing {simulated:.5} ns",
                    lib_path.display()
                ));
            }
        }
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn the_last_crossing_is_the_last_one_either_way() {
    // A glitch through the threshold, then the edge; the input crosses once.
    let wave = "0 1.8 0 1.8\n1 0.0 1 0.5\n2 0.0 2 1.2\n3 0.0 3 0.2\n";
    let (input, output) = crossings(wave, 0.9, true);
    assert!((input - 0.5).abs() < 1e-12 && (output - 2.3).abs() < 1e-12, "{input} {output}");
    let rising = "0 0 0 0.2\n1 1.8 1 1.0\n2 1.8 2 0.5\n3 1.8 3 1.7\n";
    let (_, output) = crossings(rising, 0.9, false);
    assert!((output - (2.0 + 1.0 / 3.0)).abs() < 1e-12, "{output}");
}
