//! Regression cases on Magic's R+C extraction, the netlist the Liberty files are
//! characterized on (`<cell>.rc.spice` as Magic writes it, from views_support::prepared): each
//! committed value against a simulation of liberty_check's deck, the independent one, the
//! measurement written here, sharing nothing with the characterizer but the kit's models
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
//!   ss, where COUT dips through the threshold before it falls, read from the waveform here.
//!
//! The limit is 10 %, the specification's for an arc re-simulated against its table (section
//! 10.7), taken here for the other kinds of table entry; the worst state's capacitance is about
//! twice the least's, so a least state cannot pass for the worst.
use crate::liberty_check::{last_crossing, simulate, Cell};
use gatelabs::charz::corner::Corner;
use gatelabs::views::datasheet_corners;
use std::collections::BTreeMap;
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
/// from one run of liberty_check's deck in `dir`.
#[allow(clippy::too_many_arguments)]
fn edge_charge(cell: &Cell, outputs: &[&str], pin: &str, held: &[(String, bool)], rising: bool, slew_ns: f64, load_pf: f64, corner: &Corner, dir: &Path) -> f64 {
    let held: BTreeMap<String, bool> = held.iter().cloned().collect();
    let loads: BTreeMap<String, f64> = outputs.iter().map(|o| (o.to_string(), load_pf)).collect();
    // The 20-80 % slew of a linear ramp is 60 % of its length.
    let edge = cell.edge(corner, (pin, rising, slew_ns / 0.6), &held, &loads, (2.0, 1.0));
    let wave = simulate(&edge, &[], dir);
    wave.charge(&wave.drive, 1e-10, f64::INFINITY)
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
        let cell = Cell::prepared(short);
        assert_eq!(cell.complements, [("HN".to_string(), "H".to_string())], "{short}: HN is driven as the complement of H");
        let others: Vec<String> = cell.pins.iter().filter(|p| !["H", "HN", "VPWR", "VGND", "VPB", "VNB"].contains(&p.as_str()) && !outputs.contains(&p.as_str())).cloned().collect();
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
                        let q = edge_charge(&cell, outputs, "HN", held, rising, slew, 0.0005, &corner, &dir);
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

/// The times (s) when the ramped input (column 1 of `rows`) crosses `level` and when the output
/// (column 2) crosses it for the last time going the way `falling` says.
fn crossings(rows: &[Vec<f64>], level: f64, falling: bool) -> (f64, f64) {
    let input = last_crossing(rows, 1, level, !falling).expect("the input crosses the threshold");
    let output = last_crossing(rows, 2, level, !falling).expect("the output crosses the threshold");
    (input, output)
}

#[test]
fn a_delay_is_measured_at_the_outputs_last_crossing() {
    // ha_1 A->COUT falling with B high: COUT dips through half the supply, turns back up, and
    // falls for good later (at the smallest slew and the smallest loads).
    let out = root().join("build/test/charz_last_crossing");
    let _ = std::fs::remove_dir_all(&out);
    let cell = Cell::prepared("ha_1");
    let mut problems = Vec::new();
    for corner in datasheet_corners() {
        let lib_path = root().join(format!("cells/ha_1/ha_1__{}.lib", corner.name()));
        let lib = std::fs::read_to_string(&lib_path).unwrap();
        let (slews, loads, row) = library_table_row(&lib, "COUT", "A", "cell_fall", 0);
        for column in [0, 1] {
            let (slew, load, library) = (slews[0], loads[column], row[column]);
            let vdd = corner.supply_volts;
            let held = BTreeMap::from([("B".to_string(), true)]);
            let output_loads = BTreeMap::from([("COUT".to_string(), load), ("SUM".to_string(), loads[0])]);
            // The 20-80 % slew of a linear ramp is 60 % of its length.
            let edge = cell.edge(&corner, ("A", false, slew / 0.6), &held, &output_loads, (3.0, 0.1));
            let wave = simulate(&edge, &["COUT"], &out.join(format!("{}_{column}", corner.name())));
            let (input, output) = crossings(&wave.rows, vdd / 2.0, true);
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
    let rows = |points: &[(f64, f64, f64)]| -> Vec<Vec<f64>> { points.iter().map(|&(t, i, o)| vec![t, i, o]).collect() };
    let falling = rows(&[(0.0, 1.8, 1.8), (1.0, 0.0, 0.5), (2.0, 0.0, 1.2), (3.0, 0.0, 0.2)]);
    let (input, output) = crossings(&falling, 0.9, true);
    assert!((input - 0.5).abs() < 1e-12 && (output - 2.3).abs() < 1e-12, "{input} {output}");
    let rising = rows(&[(0.0, 0.0, 0.2), (1.0, 1.8, 1.0), (2.0, 1.8, 0.5), (3.0, 1.8, 1.7)]);
    let (_, output) = crossings(&rising, 0.9, false);
    assert!((output - (2.0 + 1.0 / 3.0)).abs() < 1e-12, "{output}");
}
