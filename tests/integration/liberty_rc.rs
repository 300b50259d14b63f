//! The committed Liberty files against independent simulations on Magic's R+C extraction
//! (`<cell>.rc.spice` as Magic writes it, from views_support::prepared): the deck and the
//! waveform reading are liberty_check's, the measurements are written here, and none shares
//! anything with the characterizer but the kit's models (`models::spice_models`) and the
//! Liberty reader.
//!
//! - Every output at its max_capacitance, driven from each input at that input's max_transition,
//!   stays within its max_transition: in each arc the side state whose table is the largest at
//!   the tables' last slew and load (read from the state arcs), for the output's rising and its
//!   falling edge, at tt and ss. The limit is the library's own promise (max_transition, 1.5 ns);
//!   the 20-80 % transition is read from the waveform at the output's last crossings.
//! - xnx8_1 B->X fall_power at index [3][3], the worst of its side states, against the supply
//!   energy of a simulation less half of its loads' C V^2 (the library's convention), within
//!   10 %, the specification's limit for an arc re-simulated against its table (section 10.7),
//!   taken here for an energy entry.
//!
//! Outputs without timing arcs (tg_1's pass output) promise no transition and are listed, not
//! checked. A level shifter's VDDL is tied to VPWR and its library of VDDL = VPWR is read (its
//! other VDDL are not simulated here; `charz_shifter_vddl` re-simulates lsup_1 at VDDL 1.0 V).
use crate::liberty_check::{cell_group, input_pins, largest, library_files, parse_when, simulate, table, transition, vpwr_library, Cell};
use crate::views_support::prepared;
use gatelabs::charz::corner::Corner;
use gatelabs::charz::liberty_reader::Group;
use gatelabs::views::datasheet_corners;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The limit of a transition re-simulated at max_capacitance: past max_transition fails.
fn past_max_transition(ns: f64, max_transition: f64) -> bool {
    ns > max_transition
}

/// The limit of a table entry against its re-simulation: 10 % of the simulated value, either side.
fn within_ten_percent(library: f64, simulated: f64) -> bool {
    (library - simulated).abs() <= 0.10 * simulated.abs()
}

#[test]
fn every_output_at_its_max_capacitance_stays_within_max_transition() {
    let out = root().join("build/test/liberty_rc_max_capacitance");
    let _ = std::fs::remove_dir_all(&out);
    let mut problems = Vec::new();
    let mut checked = 0;
    let mut unchecked = Vec::new();
    for prepared_cell in &prepared().cells {
        let short = prepared_cell.view.short.clone();
        let cell = Cell::prepared(&short);
        for corner in datasheet_corners() {
            let lib_path = vpwr_library(&short, &corner);
            let lib = Group::parse(&std::fs::read_to_string(&lib_path).unwrap_or_else(|e| panic!("{}: {e}", lib_path.display()))).unwrap();
            let group = cell_group(&lib, &cell.name);
            for output in group.children("pin").filter(|p| p.attribute("direction") == Some("output")) {
                let name = output.args[0].clone();
                let max_cap: f64 = output.attribute("max_capacitance").unwrap_or_else(|| panic!("{}: {name} has no max_capacitance", lib_path.display())).parse().unwrap();
                let max_tr: f64 = output.attribute("max_transition").unwrap_or_else(|| panic!("{}: {name} has no max_transition", lib_path.display())).parse().unwrap();
                let arcs: Vec<&Group> = output.children("timing").filter(|t| t.attribute("when").is_none()).collect();
                if arcs.is_empty() {
                    unchecked.push(format!("{short} {} {name}", corner.name()));
                    continue;
                }
                for arc in arcs {
                    let related = arc.attribute("related_pin").unwrap().to_string();
                    for (table_name, rising) in [("rise_transition", true), ("fall_transition", false)] {
                        let dir = out.join(format!("{short}_{}_{related}_{name}_{table_name}", corner.name()));
                        match at_max_capacitance(&cell, group, output, &related, table_name, rising, max_cap, &corner, &dir) {
                            Ok((state, seconds)) => {
                                checked += 1;
                                let ns = seconds * 1e9;
                                println!("{short} {} {related}->{name} {table_name} at max_capacitance {max_cap} pF, state {state}: {ns:.4} ns (max_transition {max_tr})", corner.name());
                                if past_max_transition(ns, max_tr) {
                                    problems.push(format!("{}: {related}->{name} {table_name} at max_capacitance {max_cap} pF and {related}'s max_transition, state {state}: {ns:.4} ns, past max_transition {max_tr} ns", lib_path.display()));
                                }
                            }
                            Err(why) => problems.push(format!("{}: {related}->{name} {table_name}: {why}", lib_path.display())),
                        }
                    }
                }
            }
            // An input without arcs must be a listed complement (driven, never ramped).
            for input in input_pins(group) {
                let starts_arcs = group.children("pin").flat_map(|p| p.children("timing")).any(|t| t.attribute("related_pin") == Some(input.as_str()));
                if !starts_arcs && !cell.complements.iter().any(|(p, _)| *p == input) && short != "tg_1" {
                    problems.push(format!("{}: input {input} starts no arc and is not a listed complement", lib_path.display()));
                }
            }
        }
    }
    println!("{checked} edges checked; outputs without arcs, not checked: {unchecked:?}");
    assert!(checked > 0, "no edge checked");
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

/// The side state of `related`->`output` whose `table_name` is the largest at the last slew and
/// load, simulated at the input's max_transition and the output's max_capacitance: (state, the
/// output's 20-80 % transition in seconds).
#[allow(clippy::too_many_arguments)]
fn at_max_capacitance(cell: &Cell, group: &Group, output: &Group, related: &str, table_name: &str, rising: bool, max_cap: f64, corner: &Corner, dir: &Path) -> Result<(String, f64), String> {
    let name = output.args[0].clone();
    let mut states = Vec::new();
    for state_arc in output.children("timing").filter(|t| t.attribute("related_pin") == Some(related) && t.attribute("when").is_some()) {
        let Some(t) = state_arc.children(table_name).next() else { continue };
        let (_, _, values) = table(t);
        let corner_value = *values.last().and_then(|r| r.last()).ok_or("an empty table")?;
        let when = state_arc.attribute("when").unwrap().to_string();
        let sense = state_arc.attribute("timing_sense").ok_or(format!("state arc {when} without timing_sense"))?.to_string();
        states.push((corner_value, (when, sense)));
    }
    let best = largest(states);
    let (_, (when, sense)) = best.ok_or(format!("no state arc with a {table_name}"))?;
    let input_rising = match sense.as_str() {
        "positive_unate" => vec![rising],
        "negative_unate" => vec![!rising],
        _ => vec![true, false],
    };
    let input_group = group.named("pin", related).next().ok_or(format!("no pin {related}"))?;
    let slew: f64 = input_group.attribute("max_transition").ok_or(format!("{related} has no max_transition"))?.parse().map_err(|e| format!("{e}"))?;
    let mut held = parse_when(&when);
    held.remove(related);
    let smallest_load = {
        let t = output.children("timing").next().and_then(|t| t.children(table_name).next()).ok_or("no table")?;
        table(t).1[0]
    };
    let loads: BTreeMap<String, f64> = group
        .children("pin")
        .filter(|p| p.attribute("direction") == Some("output"))
        .map(|p| (p.args[0].clone(), if p.args[0] == name { max_cap } else { smallest_load }))
        .collect();
    let vdd = corner.supply_volts;
    let mut edges: Vec<(f64, ())> = Vec::new();
    for up in input_rising {
        let stop_ns = 0.1 + slew / 0.6 + 8.0;
        let edge = cell.edge(corner, (related, up, slew / 0.6), &held, &loads, (stop_ns, 10.0));
        let wave = simulate(&edge, &[name.as_str()], &dir.join(if up { "input_rise" } else { "input_fall" }));
        let end = wave.rows.last().unwrap()[2];
        let settled = if rising { end > 0.9 * vdd } else { end < 0.1 * vdd };
        if !settled {
            // A non-unate arc's other input edge moves the output the other way.
            continue;
        }
        let t = transition(&wave.rows, 2, vdd, rising).ok_or(format!("{} state {when}: no 20-80 % edge of {name}", cell.short))?;
        edges.push((t, ()));
    }
    largest(edges).map(|(t, ())| (when.clone(), t)).ok_or(format!("state {when}: {name} never settles {}", if rising { "high" } else { "low" }))
}

#[test]
fn xnx8_1_b_to_x_fall_power_is_the_resimulated_worst_state() {
    let out = root().join("build/test/liberty_rc_energy");
    let _ = std::fs::remove_dir_all(&out);
    let cell = Cell::prepared("xnx8_1");
    let mut problems = Vec::new();
    for corner in datasheet_corners() {
        let lib_path = root().join(format!("cells/xnx8_1/xnx8_1__{}.lib", corner.name()));
        let lib = Group::parse(&std::fs::read_to_string(&lib_path).unwrap()).unwrap();
        let group = cell_group(&lib, &cell.name);
        let x = group.named("pin", "X").next().expect("pin X");
        let power = x
            .children("internal_power")
            .find(|p| p.attribute("related_pin") == Some("B") && p.attribute("when").is_none())
            .expect("a default internal_power group of B -> X");
        let (slews, loads, values) = table(power.children("fall_power").next().expect("fall_power"));
        let (slew, load, library) = (slews[3], loads[3], values[3][3]);
        let states: Vec<String> = x
            .children("timing")
            .filter(|t| t.attribute("related_pin") == Some("B"))
            .filter_map(|t| t.attribute("when").map(String::from))
            .collect();
        assert!(!states.is_empty(), "{}: no state arcs of B -> X", lib_path.display());
        let vdd = corner.supply_volts;
        let outputs: Vec<String> = group.children("pin").filter(|p| p.attribute("direction") == Some("output")).map(|p| p.args[0].clone()).collect();
        let loads_map: BTreeMap<String, f64> = outputs.iter().map(|o| (o.clone(), if o == "X" { load } else { loads[0] })).collect();
        let total_load: f64 = loads_map.values().sum();
        let mut by_state = Vec::new();
        for when in &states {
            let mut held = parse_when(when);
            held.remove("B");
            for up in [true, false] {
                let edge = cell.edge(&corner, ("B", up, slew / 0.6), &held, &loads_map, (0.1 + slew / 0.6 + 4.0, 2.0));
                let wave = simulate(&edge, &["X"], &out.join(format!("{}_{}_{}", corner.name(), when.replace(['&', '!'], "_"), if up { "rise" } else { "fall" })));
                let (start, end) = (wave.rows[0][2], wave.rows.last().unwrap()[2]);
                if start > 0.5 * vdd && end < 0.5 * vdd {
                    let pj = wave.supply_charge * vdd * 1e12 - 0.5 * total_load * vdd * vdd;
                    by_state.push((format!("{when}, B {}", if up { "rising" } else { "falling" }), pj));
                }
            }
        }
        let (worst, state) = largest(by_state.iter().map(|(s, e)| (*e, s.clone()))).unwrap_or((f64::NAN, String::new()));
        println!("xnx8_1 {} B->X fall_power [3][3]: library {library} pJ, worst state {state} {worst:.6} pJ, every state {by_state:?}", corner.name());
        assert!(!by_state.is_empty(), "{}: no state of B makes X fall", lib_path.display());
        if !within_ten_percent(library, worst) {
            problems.push(format!("{}: B->X fall_power [3][3] (slew {slew} ns, load {load} pF) is {library} pJ, the re-simulated worst state's {worst:.6} pJ ({state})", lib_path.display()));
        }
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn the_verdicts_fail_just_past_their_limits_and_pass_just_inside() {
    assert!(past_max_transition(1.5001, 1.5));
    assert!(!past_max_transition(1.5, 1.5));
    // 10 % either side of the simulated value, for a positive and a negative energy.
    for simulated in [0.005f64, -0.005] {
        for side in [1.0, -1.0] {
            assert!(within_ten_percent(simulated + side * 0.0999 * simulated.abs(), simulated));
            assert!(!within_ten_percent(simulated + side * 0.1001 * simulated.abs(), simulated));
        }
    }
}

#[test]
fn transitions_are_read_at_the_last_edge() {
    // A glitch to 0.5 V, then the edge from 0.2 to 0.8 of 1 V between t = 3 and t = 4.
    let rows = vec![vec![0.0, 0.0, 1.0, 0.0], vec![1.0, 0.0, 0.5, 0.0], vec![2.0, 0.0, 1.0, 0.0], vec![3.0, 0.0, 0.8, 0.0], vec![4.0, 0.0, 0.2, 0.0], vec![5.0, 0.0, 0.0, 0.0]];
    let t = transition(&rows, 2, 1.0, false).unwrap();
    assert!((t - 1.0).abs() < 1e-12, "{t}");
    assert!(transition(&rows, 2, 1.0, true).is_none());
}

/// An output's max_capacitance at a corner under this share of its median over the nine corners
/// is an artefact of how the limit is derived, not the cell's drive (docs/spec.toml
/// `max_capacitance_same_order`, which gives the value and its reason).
fn max_capacitance_share_of_median() -> f64 {
    crate::docs_limits::spec_value("max_capacitance_same_order")
}

/// Rows of docs/unmet.md whose goal names `cell` `output` max_capacitance: the listed misses.
fn listed_max_capacitance_misses() -> Vec<String> {
    let text = std::fs::read_to_string(root().join("docs/unmet.md")).unwrap();
    text.lines().filter(|l| l.starts_with("| ") && l.contains(" max_capacitance of the same order")).map(String::from).collect()
}

/// (cell, output, corner, value, median) of every output whose max_capacitance at a corner is
/// under [`max_capacitance_share_of_median`] of its median over the corners, from `libraries`:
/// (cell, corner, Liberty text).
fn max_capacitance_outliers(libraries: &[(String, String, String)]) -> Vec<(String, String, String, f64, f64)> {
    let share = max_capacitance_share_of_median();
    let mut by_output: BTreeMap<(String, String), Vec<(String, f64)>> = BTreeMap::new();
    for (cell, corner, text) in libraries {
        let lib = Group::parse(text).unwrap_or_else(|e| panic!("{cell} {corner}: {e:#}"));
        for group in lib.children("cell") {
            for pin in group.children("pin").filter(|p| p.attribute("direction") == Some("output")) {
                let value: f64 = pin.attribute("max_capacitance").unwrap_or_else(|| panic!("{cell} {corner} {}: no max_capacitance", pin.args[0])).parse().unwrap();
                by_output.entry((cell.clone(), pin.args[0].clone())).or_default().push((corner.clone(), value));
            }
        }
    }
    let mut out = Vec::new();
    for ((cell, output), values) in by_output {
        let mut sorted: Vec<f64> = values.iter().map(|v| v.1).collect();
        sorted.sort_by(f64::total_cmp);
        let n = sorted.len();
        let median = if n % 2 == 1 { sorted[n / 2] } else { 0.5 * (sorted[n / 2 - 1] + sorted[n / 2]) };
        for (corner, value) in values {
            if value < share * median {
                out.push((cell.clone(), output.clone(), corner, value, median));
            }
        }
    }
    out
}

#[test]
fn every_outputs_max_capacitance_is_of_the_same_order_at_every_corner() {
    // A level shifter's libraries are compared at one VDDL at a time (`lsup_1_vddl1v20`).
    let mut libraries = Vec::new();
    for cell in &prepared().cells {
        let short = &cell.view.short;
        let files = library_files(short);
        assert!(files.len() >= 9, "{short}: {} library files", files.len());
        for (corner, vddl, path) in files {
            let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
            libraries.push((format!("{short}{vddl}"), corner, text));
        }
    }
    let outliers = max_capacitance_outliers(&libraries);
    let listed = listed_max_capacitance_misses();
    let mut problems = Vec::new();
    for (cell, output, corner, value, median) in &outliers {
        let row = listed.iter().find(|r| r.contains(&format!("| {cell} {output} max_capacitance")) && r.contains(corner.as_str()));
        match row {
            Some(_) => println!("listed miss: {cell} {output} max_capacitance {value} pF at {corner}, median {median} pF"),
            None => problems.push(format!("{cell} {output} max_capacitance {value} pF at {corner} is under {} of its median {median} pF over the nine corners, and docs/unmet.md has no row for it", max_capacitance_share_of_median())),
        }
    }
    // A row of the list whose miss is gone is stale.
    for row in &listed {
        if !outliers.iter().any(|(cell, output, corner, _, _)| row.contains(&format!("| {cell} {output} max_capacitance")) && row.contains(corner.as_str())) {
            problems.push(format!("docs/unmet.md lists a max_capacitance miss that the committed files no longer show: {row}"));
        }
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn a_max_capacitance_far_under_its_median_is_an_outlier_and_one_at_the_share_is_not() {
    let lib = |cap: f64| format!("library (l) {{ cell (c) {{ pin (Y) {{ direction : \"output\"; max_capacitance : {cap}; }} }} }}");
    let corners = ["k1", "k2", "k3", "k4", "k5"];
    // Median 0.1 pF: 0.0249 is just under a quarter of it, 0.025 is at it.
    for (low, outlier) in [(0.0249, true), (0.025, false)] {
        for at in [0, 4] {
            let libraries: Vec<(String, String, String)> = corners
                .iter()
                .enumerate()
                .map(|(i, k)| ("c".to_string(), k.to_string(), lib(if i == at { low } else { 0.1 })))
                .collect();
            let found = max_capacitance_outliers(&libraries);
            assert_eq!(found.len(), outlier as usize, "{low} at corner {at}: {found:?}");
            if outlier {
                assert_eq!(found[0].2, corners[at]);
            }
        }
    }
}
