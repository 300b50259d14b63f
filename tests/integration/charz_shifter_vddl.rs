//! Regression case: a level shifter's Liberty at the VDDL it shifts from. lsup_1 was
//! characterized with VDDL tied to VPWR only (one file per corner, `voltage_map ("VDDL", 1.8)` at
//! tt), so STA of a path shifted up from 1.0 V used delays of 1.8 V. Here lsup_1 at tt 27 C with
//! VDDL 1.0 V is simulated by a deck of this module's own (VDDL a source of its own at 1.0 V, A a
//! ramp from 0 to VDDL, X loaded; the delay read from a waveform ngspice writes, from A's VDDL/2
//! crossing to X's last VPWR/2 crossing, by this module's code), sharing nothing with the
//! characterizer but the kit's models (`models::spice_models`) and the extraction it runs on
//! (views_support::prepared: Magic's R+C netlist, as Magic writes it). One cell_rise and one
//! cell_fall entry of the table, at an index
//! point (no interpolation), must agree within 5 %; the library of VDDL = VPWR (the numbers the
//! old file held) must not.
//!
//! Run on the file before the per-VDDL libraries (cells/lsup_1/lsup_1__tt_027C_1v80.lib of
//! f0039af, VDDL = VPWR, C-only extraction), the same comparison on the C-only netlist failed:
//! cell_rise [3][3] 0.16337 ns against 0.40973 ns simulated (-60.1 %), cell_fall [3][3] 0.32729 ns
//! against 1.39618 ns (-76.6 %). On the R+C netlist and its libraries (2026-12-18): 0.42046 and
//! 1.2955 ns against 0.42118 and 1.29734 ns simulated (-0.2 %, -0.1 %); the VDDL = VPWR library
//! -57.6 % and -74.2 %.
use crate::views_support::prepared;
use gatelabs::charz::corner::Corner;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Largest relative disagreement between a table entry and this module's simulation.
const TOLERANCE: f64 = 0.05;
/// The table entry compared: (slew index, load index), the middle of the 7x7 grid.
const POINT: (usize, usize) = (3, 3);

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// `table` (`cell_rise`, `cell_fall`) of lsup_1's arc A->X in the Liberty file `path` at index
/// point `(i, j)`: (slew ns, load pF, delay ns), read by liberty-db.
fn table_entry(path: &Path, table: &str, (i, j): (usize, usize)) -> (f64, f64, f64) {
    let lib = liberty_readback::read_back(path);
    let cell = lib.cell.iter().find(|c| c.name == "gatelabs__lsup_1").unwrap_or_else(|| panic!("no lsup_1 in {}", path.display()));
    let pin = cell.pin.iter().find(|p| p.name == "X").expect("pin X");
    let arc = pin.timing.iter().find(|t| t.related_pin.to_string() == "A" && t.when.is_none()).expect("the default arc A->X");
    let t = match table {
        "cell_rise" => arc.cell_rise.as_ref(),
        "cell_fall" => arc.cell_fall.as_ref(),
        _ => unreachable!("a delay table"),
    }
    .unwrap_or_else(|| panic!("no {table} in {}", path.display()));
    let (slew, load) = (t.index_1[i], t.index_2[j]);
    (slew, load, t.lookup(&slew, &load).expect("an index point of the table"))
}

/// The time a column of a `wrdata` waveform (t v1 t v2 per line) crosses `level` going up
/// (`rising`) or down: the first such crossing, or with `last` the last one; linear between
/// points.
fn crossing(wave: &str, column: usize, level: f64, rising: bool, last: bool) -> Option<f64> {
    let points: Vec<(f64, f64)> = wave
        .lines()
        .filter_map(|l| {
            let v: Vec<f64> = l.split_whitespace().filter_map(|x| x.parse().ok()).collect();
            (v.len() == 4).then(|| (v[0], v[2 * column + 1]))
        })
        .collect();
    let mut found = None;
    for w in points.windows(2) {
        let ((t0, v0), (t1, v1)) = (w[0], w[1]);
        let through = if rising { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
        if through {
            found = Some(t0 + (level - v0) * (t1 - t0) / (v1 - v0));
            if !last {
                break;
            }
        }
    }
    found
}

/// lsup_1's delay from A to X at `corner` (with its VDDL) for an A edge (`rising`) of 20-80 %
/// slew `slew_ns` and `load_pf` on X, from one ngspice run in `dir`, in ns.
fn simulated_delay(corner: &Corner, rising: bool, slew_ns: f64, load_pf: f64, dir: &Path) -> f64 {
    let cell = prepared().cells.iter().find(|c| c.view.short == "lsup_1").expect("lsup_1 is prepared");
    let text = std::fs::read_to_string(&cell.rc_spice).unwrap();
    let pins = gatelabs::signoff::extract::subckt_pins(&text, &cell.view.name).unwrap();
    let (vpwr, vddl) = (corner.supply_volts, corner.low_volts.expect("a corner with VDDL"));
    let nodes: Vec<String> = pins
        .iter()
        .map(|p| match p.as_str() {
            "VPWR" => "n_vpwr".to_string(),
            "VDDL" => "n_vddl".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            "A" => "n_a".to_string(),
            "X" => "n_x".to_string(),
            other => panic!("lsup_1 has an unexpected pin {other}"),
        })
        .collect();
    // A linear ramp whose 20-80 % time is the slew: 0.6 of its length.
    let (start, ramp) = (0.2e-9, slew_ns / 0.6 * 1e-9);
    let (from, to) = if rising { (0.0, vddl) } else { (vddl, 0.0) };
    std::fs::create_dir_all(dir).unwrap();
    gatelabs::models::write_spiceinit(dir).unwrap();
    let mut d = String::new();
    writeln!(d, "* lsup_1 A->X at {} with VDDL {vddl} V (charz_shifter_vddl)", corner.name()).unwrap();
    d.push_str(&gatelabs::models::spice_models(corner));
    writeln!(d, ".include {}", cell.rc_spice.display()).unwrap();
    writeln!(d, ".temp {}", corner.temperature_c).unwrap();
    writeln!(d, "v_high n_vpwr 0 {vpwr}\nv_low n_vddl 0 {vddl}").unwrap();
    writeln!(d, "v_a n_a 0 pwl(0 {from} {start} {from} {} {to})", start + ramp).unwrap();
    writeln!(d, "c_x n_x 0 {load_pf}p").unwrap();
    writeln!(d, "x_dut {} {}", nodes.join(" "), cell.view.name).unwrap();
    writeln!(d, ".control\ntran 1e-12 12e-9 0 1e-12\nwrdata wave.txt v(n_a) v(n_x)\nquit\n.endc\n.end").unwrap();
    std::fs::write(dir.join("deck.sp"), d).unwrap();
    let run = gatelabs::tool::run("ngspice", &["-b", "deck.sp"], dir).unwrap();
    std::fs::write(dir.join("ngspice.log"), run.text()).unwrap();
    let wave = std::fs::read_to_string(dir.join("wave.txt")).unwrap_or_else(|_| panic!("ngspice wrote no waveform in {}:\n{}", dir.display(), run.text()));
    let input = crossing(&wave, 0, vddl / 2.0, rising, false).unwrap_or_else(|| panic!("A never crossed VDDL/2 in {}", dir.display()));
    let output = crossing(&wave, 1, vpwr / 2.0, rising, true).unwrap_or_else(|| panic!("X never crossed VPWR/2 in {}", dir.display()));
    // X must end the run at its new level, so the crossing is the edge and not a dip.
    let end = wave.lines().filter_map(|l| l.split_whitespace().nth(3)?.parse::<f64>().ok()).next_back().unwrap();
    assert!(if rising { end > 0.9 * vpwr } else { end < 0.1 * vpwr }, "X ended at {end} V in {}", dir.display());
    (output - input) * 1e9
}

/// For cell_rise and cell_fall of `library` at [`POINT`]: (what, table ns, simulated ns) at `corner`.
fn compare(library: &Path, corner: &Corner, out: &Path) -> Vec<(String, f64, f64)> {
    ["cell_rise", "cell_fall"]
        .iter()
        .map(|table| {
            let (slew, load, value) = table_entry(library, table, POINT);
            let dir = out.join(format!("{table}_{}", corner.name()));
            let simulated = simulated_delay(corner, *table == "cell_rise", slew, load, &dir);
            (format!("{table} [{}][{}] (slew {slew} ns, load {load} pF)", POINT.0, POINT.1), value, simulated)
        })
        .collect()
}

#[test]
fn lsup_1_at_vddl_1v0_agrees_with_its_own_library_and_not_with_vddl_at_vpwr() {
    let out = root().join("build/test/charz_shifter_vddl");
    let _ = std::fs::remove_dir_all(&out);
    let corner = Corner::typical().with_low_volts(1.0);
    let dir = root().join("cells/lsup_1");
    let library = gatelabs::views::cell_libs::library_path(&dir, &corner);
    let mut problems = Vec::new();
    for (what, table, simulated) in compare(&library, &corner, &out) {
        let error = (table - simulated) / simulated;
        println!("lsup_1 {} {what}: library {table} ns, simulated {simulated:.5} ns, {:+.1} %", corner.name(), 100.0 * error);
        if error.abs() > TOLERANCE {
            problems.push(format!("{}: {what} {table} ns against {simulated:.5} ns simulated ({:+.1} %)", library.display(), 100.0 * error));
        }
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
    // The library of VDDL = VPWR (what the file of the corner alone held) is far off at 1.0 V.
    let at_vpwr = gatelabs::views::cell_libs::library_path(&dir, &Corner::typical().with_low_volts(1.8));
    for (what, table, simulated) in compare(&at_vpwr, &corner, &out.join("at_vpwr")) {
        let error = (table - simulated) / simulated;
        println!("lsup_1 VDDL = VPWR library {what}: {table} ns against {simulated:.5} ns at VDDL 1.0 V, {:+.1} %", 100.0 * error);
        assert!(error.abs() > TOLERANCE, "{}: {what} agrees with VDDL 1.0 V", at_vpwr.display());
    }
}

#[test]
fn a_crossing_is_the_first_or_the_last_one_each_way() {
    // Column 1 dips through 0.9 V (falling at t 0.5), recovers (rising at 1.5) and falls for good (at 2.5).
    let wave = "0 0 0 1.8\n1 1.0 1 0.0\n2 1.0 2 1.8\n3 1.0 3 0.0\n";
    let close = |a: Option<f64>, b: f64| (a.unwrap() - b).abs() < 1e-12;
    assert!(close(crossing(wave, 1, 0.9, false, false), 0.5));
    assert!(close(crossing(wave, 1, 0.9, false, true), 2.5));
    assert!(close(crossing(wave, 1, 0.9, true, true), 1.5));
    assert!(close(crossing(wave, 0, 0.5, true, false), 0.5));
    assert_eq!(crossing(wave, 0, 0.5, false, true), None);
}
