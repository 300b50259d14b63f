//! The adder bench's energy figures against an independent bench: for a cell
//! at tt 1.8 V 27 C, a deck written here, sharing nothing with the bench's deck or measurement
//! (src/adderbench/deck.rs, measure.rs) but the extracted cell, the kit's `inv_1` netlist and the
//! kit's models (`models::spice_models`), measures the cell supply's energy and, for each driven
//! pin on a supply of its own, the driver chain's energy less that of the same chain into an
//! open end, each by ngspice's own `meas ... integ` over every transition slot. The slots walk
//! every ordered pair of distinct input vectors as the bench's do, in another order (this
//! module's own walk): the sums are the same, the order of the slots is not.
//!
//! Held to the bench's figures within [`TOLERANCE`]: the input power, the total and the cell
//! supply's power (the last as a fraction of the total). Each driven pin's share of the input
//! energy must exceed twice the tolerance, so an input left out of the bench's sum, or a sum
//! counted twice, cannot pass; and tgmaj_1 (transmission gates only, its output charged from its
//! inputs) must show a total far above its supply-only figure. Two cells: tgmaj_1, whose total
//! is nearly all input energy, and fa16_1, the PDP goal's cell, whose supply and inputs draw
//! alike (a wrong supply figure shows there); the bench runs are the ones `adders` holds to the
//! committed sweep. Kit cells go through the same deck and measurement on the bench. Kit fa_1
//! is left out for CI time (its deck takes 26 s of one core); with it, this module's run of
//! 2026-12-18 at 04e9b3b (`cargo test --release --test integration adders_energy::`) read a
//! total of 4.3900 uW on the bench against 4.3985 uW here (inputs 2.2795 against 2.2837 uW).
use crate::adders::simulated;
use gatelabs::adderbench::cells::BenchCell;
use gatelabs::adderbench::{PointResult, Status, SweepPoint, SLOT_S};
use gatelabs::charz::corner::Corner;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// How far the bench's figures may stray from this module's: the 3 % `adders` holds a
/// re-simulated bench figure to. The specification sets no limit for an energy; this one is the
/// project's, for two reasons: the two benches differ only in their time points and slot order
/// (0.2-1.6 % apart when this module was written), and it is under half the smallest pin's share
/// of the input energy (tgmaj_1's H, 14 %), which each run checks, so a pin left out fails.
const TOLERANCE: f64 = crate::adders::RELATIVE;
/// The ideal sources' edge, as the bench's (its documented 10 ps).
const EDGE_S: f64 = 10e-12;
/// The largest transient step: the bench's first (the one its timestep check keeps for these cells).
const STEP_S: f64 = 20e-12;
/// The kit cell that drives and loads every pin, as on the bench.
const INVERTER: &str = "sky130_fd_sc_hd__inv_1";

fn out(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/test/adders_energy").join(name)
}

/// Codes of `bits` inputs walking every ordered pair of distinct codes once, from 0 back to 0:
/// Hierholzer's algorithm taking the smallest unused successor first.
fn walk(bits: usize) -> Vec<usize> {
    let n = 1usize << bits;
    let mut unused: Vec<Vec<usize>> = (0..n).map(|v| (0..n).filter(|&w| w != v).rev().collect()).collect();
    let (mut stack, mut circuit) = (vec![0usize], Vec::new());
    while let Some(&v) = stack.last() {
        match unused[v].pop() {
            Some(w) => stack.push(w),
            None => circuit.push(stack.pop().unwrap()),
        }
    }
    circuit.reverse();
    circuit
}

#[test]
fn the_walk_takes_every_ordered_pair_once() {
    for bits in 1..=3 {
        let w = walk(bits);
        let n = 1usize << bits;
        let mut pairs: Vec<(usize, usize)> = w.windows(2).map(|p| (p[0], p[1])).collect();
        assert_eq!((w[0], *w.last().unwrap(), pairs.len()), (0, 0, n * (n - 1)), "{bits} bits");
        pairs.sort();
        pairs.dedup();
        assert_eq!(pairs.len(), n * (n - 1));
        assert!(pairs.iter().all(|(a, b)| a != b));
    }
}

/// Energies over every transition slot (J): the cell supply's and each driven pin's.
#[derive(Debug)]
struct Energies {
    cell: f64,
    pins: Vec<(String, f64)>,
    transitions: usize,
}

/// The PWL text of a pin at `levels` per slot.
fn source(levels: &[bool], vdd: f64) -> String {
    let volts = |b: bool| if b { vdd } else { 0.0 };
    let mut text = format!("pwl(0 {}", volts(levels[0]));
    for k in 1..levels.len() {
        if levels[k] != levels[k - 1] {
            let t = k as f64 * SLOT_S;
            write!(text, " {t:e} {} {:e} {}", volts(levels[k - 1]), t + EDGE_S, volts(levels[k])).unwrap();
        }
    }
    text + ")"
}

/// `cell` on this module's bench at `corner`, run in `dir`.
fn independent(cell: &BenchCell, corner: &Corner, dir: &Path) -> Energies {
    let _ = std::fs::remove_dir_all(dir);
    std::fs::create_dir_all(dir).unwrap();
    let vdd = corner.supply_volts;
    let codes = walk(cell.inputs.len());
    let bits = cell.inputs.len();
    let level = |i: usize, code: usize| code >> (bits - 1 - i) & 1 == 1;
    let mut driven: Vec<(String, Vec<bool>)> =
        cell.inputs.iter().enumerate().map(|(i, p)| (p.clone(), codes.iter().map(|&c| level(i, c)).collect())).collect();
    for (pin, of) in &cell.complements {
        let i = cell.inputs.iter().position(|p| p == of).expect("a complement of an input");
        driven.push((pin.clone(), codes.iter().map(|&c| !level(i, c)).collect()));
    }
    let stop = codes.len() as f64 * SLOT_S;
    let node = |pin: &str| format!("n_{}", pin.to_lowercase());
    let mut d = format!("* independent energy bench: {}\n", cell.subckt.name);
    d += &gatelabs::models::spice_models(corner);
    writeln!(d, "{}", gatelabs::signoff::kit::subckt(INVERTER).unwrap()).unwrap();
    writeln!(d, "{}", cell.subckt.text).unwrap();
    writeln!(d, ".temp {}", corner.temperature_c).unwrap();
    writeln!(d, "vcell cellsupply 0 {vdd}\nvloads loadsupply 0 {vdd}").unwrap();
    let two = |d: &mut String, name: &str, supply: &str, from: &str, to: &str| {
        writeln!(d, "x{name}a {from} 0 0 {supply} {supply} {name}_mid {INVERTER}").unwrap();
        writeln!(d, "x{name}b {name}_mid 0 0 {supply} {supply} {to} {INVERTER}").unwrap();
    };
    let mut meas = String::new();
    for (k, (pin, levels)) in driven.iter().enumerate() {
        writeln!(d, "vin{k} in{k} 0 {}", source(levels, vdd)).unwrap();
        writeln!(d, "vpin{k} pinsupply{k} 0 {vdd}\nvopen{k} opensupply{k} 0 {vdd}").unwrap();
        two(&mut d, &format!("pin{k}"), &format!("pinsupply{k}"), &format!("in{k}"), &node(pin));
        two(&mut d, &format!("open{k}"), &format!("opensupply{k}"), &format!("in{k}"), &format!("open{k}_end"));
        for supply in [format!("vpin{k}"), format!("vopen{k}")] {
            writeln!(meas, "meas tran q_{supply} integ i({supply}) from={SLOT_S:e} to={stop:e}").unwrap();
        }
    }
    for (k, (pin, _)) in cell.outputs.iter().enumerate() {
        two(&mut d, &format!("load{k}"), "loadsupply", &node(pin), &format!("load{k}_end"));
    }
    let nodes: Vec<String> = cell
        .subckt
        .pins
        .iter()
        .map(|p| match p.to_uppercase().as_str() {
            "VPWR" | "VPB" => "cellsupply".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            _ => node(p),
        })
        .collect();
    writeln!(d, "xcell {} {}", nodes.join(" "), cell.subckt.name).unwrap();
    writeln!(d, ".control\ntran {STEP_S:e} {stop:e} 0 {STEP_S:e}").unwrap();
    writeln!(d, "meas tran q_vcell integ i(vcell) from={SLOT_S:e} to={stop:e}").unwrap();
    writeln!(d, "{meas}quit\n.endc\n.end").unwrap();
    std::fs::write(dir.join("deck.sp"), &d).unwrap();
    gatelabs::models::write_spiceinit(dir).unwrap();
    let run = gatelabs::tool::run("ngspice", &["-b", "deck.sp"], dir).unwrap();
    let log = run.text();
    std::fs::write(dir.join("ngspice.log"), &log).unwrap();
    let charge = |name: &str| -> f64 {
        log.lines()
            .find_map(|l| {
                let (key, rest) = l.split_once('=')?;
                (key.trim() == name).then(|| rest.split_whitespace().next()?.parse::<f64>().ok()).flatten()
            })
            .unwrap_or_else(|| panic!("{name} not measured; see {}", dir.join("ngspice.log").display()))
    };
    // A supply's energy: -VDD times its current's integral (negative while it delivers).
    let energy = |supply: &str| -vdd * charge(&format!("q_{supply}"));
    Energies {
        cell: energy("vcell"),
        pins: driven.iter().enumerate().map(|(k, (p, _))| (p.clone(), energy(&format!("vpin{k}")) - energy(&format!("vopen{k}")))).collect(),
        transitions: codes.len() - 1,
    }
}

/// The bench's run of `cell` at tt 1.8 V 27 C held to this module's: returns the bench's result and
/// this module's supply-only and total power (W).
fn agrees(cell: &str) -> (PointResult, f64, f64) {
    let point = SweepPoint::reference();
    let run = simulated(cell, point);
    let (prepared, bench) = (&run.0, &run.2);
    assert_eq!(bench.status, Status::Ok, "{cell} on the bench: {:?}", bench.status);
    let mine = independent(prepared, &point.corner, &out(&prepared.subckt.name));
    let time = mine.transitions as f64 * SLOT_S;
    let inputs: f64 = mine.pins.iter().map(|(_, e)| e).sum::<f64>() / time;
    let supply = mine.cell / time;
    let total = supply + inputs;
    let (b_supply, b_inputs, b_total) = (bench.average_power_w.unwrap(), bench.input_power_w.unwrap(), bench.total_power_w().unwrap());
    println!(
        "{cell}: supply {:.4} / {:.4} uW, inputs {:.4} / {:.4} uW, total {:.4} / {:.4} uW (bench / independent); per pin (fJ): {:?}",
        b_supply * 1e6, supply * 1e6, b_inputs * 1e6, inputs * 1e6, b_total * 1e6, total * 1e6,
        mine.pins.iter().map(|(p, e)| format!("{p} {:.1}", e * 1e15)).collect::<Vec<_>>()
    );
    for (pin, e) in &mine.pins {
        assert!(
            *e > 2.0 * TOLERANCE * inputs * time,
            "{cell}: pin {pin} draws {:.2} fJ, under twice the tolerance of the inputs' {:.2} fJ: leaving it out would pass",
            e * 1e15,
            inputs * time * 1e15
        );
    }
    let near = |what: &str, bench: f64, mine: f64, scale: f64| {
        assert!((bench - mine).abs() <= TOLERANCE * scale, "{cell} {what}: bench {bench:e} W, independent {mine:e} W");
    };
    near("input power", b_inputs, inputs, inputs);
    near("total power", b_total, total, total);
    near("supply power", b_supply, supply, total);
    (bench.clone(), supply, total)
}

#[test]
fn tgmaj_1_energy_agrees_with_an_independent_bench() {
    let (bench, supply, total) = agrees("cells/tgmaj_1");
    // Transmission gates only, VPWR on nothing but the p devices' well: the supply carries
    // leakage and junction displacement currents whose integral is near zero (its sign and size
    // follow the time step), the inputs the work.
    assert!(total > 100.0 * supply.abs(), "tgmaj_1: total {total:e} W, supply only {supply:e} W");
    let (bench_total, bench_supply) = (bench.total_power_w().unwrap(), bench.average_power_w.unwrap());
    assert!(bench_total > 100.0 * bench_supply.abs(), "tgmaj_1 on the bench: total {bench_total:e} W, supply only {bench_supply:e} W");
    assert!(bench.total_pdp_j().unwrap() > 100.0 * bench.pdp_j().unwrap().abs());
}

#[test]
fn fa16_1_energy_agrees_with_an_independent_bench() {
    agrees("cells/fa16_1");
}
