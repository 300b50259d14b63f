//! The quality score's delay and energy checked against a measurement of its own: the
//! reference of a lab is graded, then this file writes its own ngspice deck on the same
//! extracted netlist (the same vectors, slew, hold, load and tt 27 C corner), dumps the
//! waveforms and measures every output edge (input and output 50 % crossings interpolated
//! here) and the energy from every source (trapezoid sum here). The grader's worst edge
//! must be the same edge (output, step, direction) and its delay and energy must agree
//! within [`DELAY_TOLERANCE`] and [`ENERGY_TOLERANCE`], far inside a factor of 2. The
//! reference scores 1 against its own figures and less than 1 in each sub-score against
//! figures one stored step better. The references are graded once, by
//! `grade_cases::every_case_grades_as_its_manifest_says`, which calls
//! [`check_against_own_measurement`] on the reference grades of [`CROSS_CHECKED_LABS`].

use gatelabs::grade::quality::{assess, ReferenceFigures, DELAY_RESOLUTION_PS, ENERGY_RESOLUTION_FJ, FIGURES_FILE};
use gatelabs::grade::sim::{quality_corner, HOLD_NS, LOAD_FF, SLEW_PS};
use gatelabs::grade::{Grade, Grader};
use std::fmt::Write;
use std::path::Path;

/// Largest relative difference allowed between the grader's worst delay and this file's.
/// Measured: the two agree to 1e-5 or better (the six digits ngspice prints) on all three
/// labs; 1e-3 leaves room for a different time-step sequence from a differently written deck.
const DELAY_TOLERANCE: f64 = 1e-3;
/// The same for the energy (measured: to 1e-5 or better).
const ENERGY_TOLERANCE: f64 = 1e-3;

/// One output edge measured here.
#[derive(Debug)]
struct Edge {
    output: String,
    step: usize,
    rising: bool,
    delay_ps: f64,
}

/// The waveforms of the deck: a time column and one column per name.
struct Waves {
    time: Vec<f64>,
    columns: Vec<(String, Vec<f64>)>,
}

impl Waves {
    /// Reads ngspice's `wrdata` output written with a single scale and a header.
    fn read(path: &Path) -> Waves {
        let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let mut lines = text.lines();
        let header: Vec<String> = lines.next().expect("a header").split_whitespace().map(str::to_lowercase).collect();
        let rows: Vec<Vec<f64>> = lines.map(|l| l.split_whitespace().map(|v| v.parse().unwrap()).collect()).collect();
        let column = |k: usize| rows.iter().map(|r| r[k]).collect::<Vec<f64>>();
        Waves { time: column(0), columns: header.iter().enumerate().skip(1).map(|(k, name)| (name.clone(), column(k))).collect() }
    }

    fn get(&self, name: &str) -> &[f64] {
        &self.columns.iter().find(|(n, _)| n == name).unwrap_or_else(|| panic!("no column {name}")).1
    }

    /// The first time after `from` where `name` crosses `level` going up (or down).
    fn crossing(&self, name: &str, level: f64, rising: bool, from: f64) -> Option<f64> {
        let v = self.get(name);
        (1..self.time.len()).filter(|&k| self.time[k] > from).find_map(|k| {
            let (a, b) = (v[k - 1] - level, v[k] - level);
            let crosses = if rising { a < 0.0 && b >= 0.0 } else { a > 0.0 && b <= 0.0 };
            crosses.then(|| self.time[k - 1] + (self.time[k] - self.time[k - 1]) * a / (a - b))
        })
    }

    /// The integral of `integrand(k)` over the whole run, by trapezoids.
    fn integral(&self, integrand: impl Fn(usize) -> f64) -> f64 {
        (1..self.time.len()).map(|k| (self.time[k] - self.time[k - 1]) * (integrand(k) + integrand(k - 1)) / 2.0).sum()
    }
}

/// The ports of `.subckt cell` in `netlist`, continuation lines joined.
fn ports(netlist: &Path, cell: &str) -> Vec<String> {
    let text = std::fs::read_to_string(netlist).unwrap();
    let joined = text.replace("\n+", " ");
    let header = joined.lines().find(|l| l.split_whitespace().take(2).eq([".subckt", cell])).expect("the subckt");
    header.split_whitespace().skip(2).map(String::from).collect()
}

/// Writes and runs the deck in `dir`; returns the edges and the energy in fJ.
fn measure(grader: &Grader, netlist: &Path, dir: &Path) -> (Vec<Edge>, f64) {
    let lab = &grader.lab;
    let corner = quality_corner();
    let vdd = corner.supply_volts;
    let low = lab.low_supply_volts;
    let swing = |pin: &str| match low {
        Some(v) if !lab.down_shifter && !lab.high_inputs.iter().any(|h| h == pin) => v,
        _ => vdd,
    };
    let out_swing = match low {
        Some(v) if lab.down_shifter => v,
        _ => vdd,
    };
    let node = |port: &str| -> String {
        if lab.inputs.iter().any(|p| p == port) {
            format!("i_{}", port.to_lowercase())
        } else if lab.outputs.iter().any(|o| o.name == port) {
            format!("o_{}", port.to_lowercase())
        } else {
            match port {
                "VPWR" | "VPB" => "hi".into(),
                "VGND" | "VNB" => "0".into(),
                "VDDL" => "lo".into(),
                other => panic!("port {other}"),
            }
        }
    };
    let steps: Vec<&gatelabs::grade::expect::ExpectedVector> = grader.sequence.iter().map(|&k| &grader.expected[k]).collect();
    let hold_ps = HOLD_NS * 1000.0;
    let stop_ps = hold_ps * steps.len() as f64;
    let mut deck = format!("* own measurement of {}\n{}", lab.cell, gatelabs::models::model_header(&corner));
    writeln!(deck, ".include \"{}\"", std::path::absolute(netlist).unwrap().display()).unwrap();
    writeln!(deck, "vhi hi 0 {vdd}").unwrap();
    if let Some(v) = low {
        writeln!(deck, "vlo lo 0 {v}").unwrap();
    }
    let mut sources = vec![("hi".to_string(), "vhi".to_string())];
    if low.is_some() {
        sources.push(("lo".into(), "vlo".into()));
    }
    for (i, pin) in lab.inputs.iter().enumerate() {
        let level = |k: usize| if steps[k].inputs[i] { swing(pin) } else { 0.0 };
        let mut pwl = format!("0 {}", level(0));
        for k in 1..steps.len() {
            let t = k as f64 * hold_ps;
            write!(pwl, " {t}p {} {}p {}", level(k - 1), t + SLEW_PS, level(k)).unwrap();
        }
        let n = node(pin);
        writeln!(deck, "v{n} {n} 0 pwl({pwl})").unwrap();
        sources.push((n.clone(), format!("v{n}")));
    }
    for o in &lab.outputs {
        writeln!(deck, "c{0} {0} 0 {LOAD_FF}f", node(&o.name)).unwrap();
    }
    let instance: Vec<String> = ports(netlist, &lab.cell).iter().map(|p| node(p)).collect();
    writeln!(deck, "xcell {} {}", instance.join(" "), lab.cell).unwrap();
    let mut saved: Vec<String> = sources.iter().flat_map(|(n, s)| [format!("v({n})"), format!("i({s})")]).collect();
    saved.extend(lab.outputs.iter().map(|o| format!("v({})", node(&o.name))));
    writeln!(deck, ".control\nset wr_singlescale\nset wr_vecnames\ntran 10p {stop_ps}p\nwrdata waves.txt {}\n.endc\n.end", saved.join(" ")).unwrap();
    std::fs::create_dir_all(dir).unwrap();
    std::fs::write(dir.join("own.sp"), deck).unwrap();
    gatelabs::models::write_spiceinit(dir).unwrap();
    let run = std::process::Command::new("ngspice").args(["-b", "own.sp"]).current_dir(dir).output().unwrap();
    assert!(dir.join("waves.txt").is_file(), "ngspice wrote no waveforms:\n{}", String::from_utf8_lossy(&run.stdout));
    let waves = Waves::read(&dir.join("waves.txt"));

    let mut edges = Vec::new();
    for k in 1..steps.len() {
        let start = k as f64 * hold_ps * 1e-12;
        let changed = (0..lab.inputs.len()).find(|&i| steps[k].inputs[i] != steps[k - 1].inputs[i]);
        for (o, output) in lab.outputs.iter().enumerate() {
            let (before, now) = (steps[k - 1].outputs[o], steps[k].outputs[o]);
            if !output.checked || !matches!((before, now), ('0', '1') | ('1', '0')) {
                continue;
            }
            let i = changed.expect("an output edge needs a changed input");
            let pin = &lab.inputs[i];
            let t_in = waves.crossing(&format!("v({})", node(pin)), swing(pin) / 2.0, steps[k].inputs[i], start).unwrap();
            let rising = now == '1';
            let t_out = waves.crossing(&format!("v({})", node(&output.name)), out_swing / 2.0, rising, start).unwrap();
            edges.push(Edge { output: output.name.clone(), step: k, rising, delay_ps: (t_out - t_in) * 1e12 });
        }
    }
    let power = |k: usize| -> f64 {
        sources.iter().map(|(n, s)| -waves.get(&format!("v({n})"))[k] * waves.get(&format!("i({s})"))[k]).sum()
    };
    (edges, waves.integral(power) * 1e15)
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}

/// The labs whose reference grade is measured again here: a pass gate (energy through its
/// inputs), a mux with rise and fall edges through inverters, and an up-shifter (inputs and
/// a supply at VDDL).
pub const CROSS_CHECKED_LABS: [&str; 3] = ["tg_1", "mux2i_1", "lsup_1"];

/// Checks the reference grade of lab `name` (graded by grade_cases.rs, which calls this for
/// each of [`CROSS_CHECKED_LABS`] rather than grading the three references a second time)
/// against this file's own measurement in `dir`.
pub fn check_against_own_measurement(name: &str, grader: &Grader, grade: &Grade, dir: &Path) {
    assert!(grade.passed(), "{name}: the reference passes:\n{}", gatelabs::grade::report::table(grade));
    let netlist = grade.check("extract").unwrap().outcome.files[0].clone();
    let (edges, energy_fj) = measure(grader, &netlist, &dir.join("own"));
    let worst = edges.iter().max_by(|a, b| a.delay_ps.total_cmp(&b.delay_ps)).expect("edges");
    let graded = grade.quality.measured.worst_edge().unwrap();
    let graded_ps = graded.delay_ps.unwrap();
    println!("{name}: grader {} {graded_ps:.2} ps, {:.3} fJ; own {worst:?}, {energy_fj:.3} fJ", graded.describe(), grade.quality.measured.energy_fj.unwrap());
    assert_eq!(edges.len(), grade.quality.measured.edges.len(), "{name}: the same output edges");
    assert_eq!((worst.output.as_str(), worst.step, worst.rising), (graded.output.as_str(), graded.step, graded.rising), "{name}: the same worst edge");
    assert!(relative(graded_ps, worst.delay_ps) < DELAY_TOLERANCE, "{name}: grader {graded_ps} ps, own {} ps", worst.delay_ps);
    let graded_fj = grade.quality.measured.energy_fj.unwrap();
    assert!(relative(graded_fj, energy_fj) < ENERGY_TOLERANCE, "{name}: grader {graded_fj} fJ, own {energy_fj} fJ");
    for s in &grade.quality.scores {
        assert_eq!(s.score, 1.0, "{name}: the reference against its own figures: {}: {}", s.name, s.reason);
    }
    // The same measured figures against a reference one stored step better in each:
    // every sub-score drops below 1 (width by a quarter).
    let own = grader.reference.clone().expect("the lab's figures");
    let better = ReferenceFigures {
        width_sites: own.width_sites - 1,
        delay_ps: own.delay_ps - DELAY_RESOLUTION_PS,
        energy_fj: own.energy_fj - ENERGY_RESOLUTION_FJ,
        ..own.clone()
    };
    let quality = assess(&grade.checks, &grade.quality.measured, Some(&better), Path::new(FIGURES_FILE));
    let scores: Vec<f64> = quality.scores.iter().map(|s| s.score).collect();
    assert_eq!(scores[0], 0.75, "{name}: one site wider than the reference: {quality:?}");
    assert!(scores[1] < 1.0 && scores[1] > 0.99, "{name}: 0.1 ps slower than the reference: {quality:?}");
    assert!(scores[2] < 1.0 && scores[2] > 0.99, "{name}: 0.01 fJ more than the reference: {quality:?}");
}
