//! The model set (src/models.rs): (a) our fast include list gives the same results as the
//! kit's full `.lib` corner wrapper it stands in for, and the comparison sees a different
//! model set (the damaged case); (b, ignored: `cargo test --release --test integration models:: -- --ignored
//! --nocapture`) the measurements behind docs/models.md: device currents and every
//! characterization simulation of our cells with the continuous and the micro-binned set.
use gatelabs::charz::corner::{Corner, Process};
use gatelabs::charz::deck;
use gatelabs::charz::procedures::{ArcTiming, Procedure};
use gatelabs::charz::{measure, session, Job};
use gatelabs::charz::table::TableSize;
use gatelabs::models::{kit_library_line, model_lines, spice_models, ModelSet, CHOSEN};
use gatelabs::tool;
use gatelabs::views::library::prepare_cells;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::time::{Duration, Instant};
use crate::views_support;
use views_support::covered_cells;

fn tmp(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name)
}

/// Drain currents (A) of single devices at |Vgs| = |Vds| = VDD, and the kit inv_1's delays and
/// transitions (s) at 0.1 ns input slew and 10 fF load, as `name value` pairs.
/// `device_args` go on every single-device line (e.g. `nrd=0 nrs=0`).
fn probe_deck(models: &str, corner: &Corner, device_args: &str) -> String {
    let vdd = corner.supply_volts;
    let kit_cells = tool::sky130a().join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let ramp = 0.1e-9 / 0.6;
    let mut d = format!("* model probe at {}\n{models}", corner.name());
    d += &format!(".include \"{}\"\n.temp {}\n", kit_cells.display(), corner.temperature_c);
    d += &format!("vpwr vpwr 0 {vdd}\nvin in 0 pulse(0 {vdd} 0.1n {ramp:e} {ramp:e} 2n 4n)\n");
    d += "xinv in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1\ncl out 0 10f\n";
    let devices = [
        ("n060", "nfet_01v8", 0.6),
        ("n065", "nfet_01v8", 0.65),
        ("n100", "nfet_01v8", 1.0),
        ("p064", "pfet_01v8_hvt", 0.64),
        ("p100", "pfet_01v8_hvt", 1.0),
    ];
    for (name, device, w) in devices {
        let (d_, s_) = if device.starts_with('n') { ("vpwr", "0") } else { ("0", "vpwr") };
        d += &format!("x{name} {d_} {d_} {s_} {s_} sky130_fd_pr__{device} w={w} l=0.15 {device_args}\n");
    }
    d += ".control\ntran 1p 4n\n";
    let half = vdd / 2.0;
    let (lo, hi) = (0.2 * vdd, 0.8 * vdd);
    for (name, how) in [
        ("delay_fall", format!("trig v(in) val={half} rise=1 targ v(out) val={half} fall=1")),
        ("delay_rise", format!("trig v(in) val={half} fall=1 targ v(out) val={half} rise=1")),
        ("transition_fall", format!("trig v(out) val={hi} fall=1 targ v(out) val={lo} fall=1")),
        ("transition_rise", format!("trig v(out) val={lo} rise=1 targ v(out) val={hi} rise=1")),
    ] {
        d += &format!("meas tran {name} {how}\necho \"@@ {name} $&{name}\"\n");
    }
    d += "op\n";
    for (name, device, _) in devices {
        d += &format!("let i_{name} = abs(@m.x{name}.msky130_fd_pr__{device}[id])\necho \"@@ i_{name} $&i_{name}\"\n");
    }
    d += "rusage\n.endc\n.end\n";
    d
}

/// Run the probe with `models`; the values by name and ngspice's wall time.
fn probe(models: &str, corner: &Corner, dir: &str) -> (BTreeMap<String, f64>, f64) {
    probe_with(models, corner, "", dir)
}

fn probe_with(models: &str, corner: &Corner, device_args: &str, dir: &str) -> (BTreeMap<String, f64>, f64) {
    let dir = tmp(dir);
    let (stdout, timing) =
        session::run(&probe_deck(models, corner, device_args), &dir, Duration::from_secs(120), 1).unwrap();
    let values: BTreeMap<String, f64> = stdout
        .lines()
        .filter_map(|l| {
            let f: Vec<&str> = l.split_whitespace().collect();
            if f.len() != 3 || f[0] != "@@" {
                return None;
            }
            Some((f[1].to_string(), f[2].parse().ok()?))
        })
        .collect();
    assert_eq!(values.len(), 9, "probe at {} gave {values:?}; see {}", corner.name(), dir.display());
    (values, timing.wall_seconds)
}

fn largest_relative_difference(a: &BTreeMap<String, f64>, b: &BTreeMap<String, f64>) -> f64 {
    a.iter()
        .map(|(k, v)| ((v - b[k]) / b[k]).abs())
        .fold(0.0, f64::max)
}

#[test]
fn fast_model_lines_equal_the_kits_corner_wrapper_and_a_different_set_is_seen() {
    assert_eq!(CHOSEN, ModelSet::Continuous);
    for corner in [Corner::typical(), Corner::new(Process::Ss, -40.0)] {
        let tag = corner.name();
        let (ours, ours_s) = probe(&spice_models(&corner), &corner, &format!("models/{tag}/ours"));
        let (kit, kit_s) = probe(&kit_library_line(CHOSEN, corner.process), &corner, &format!("models/{tag}/kit"));
        let same = largest_relative_difference(&ours, &kit);
        println!("{tag}: fast lines {ours_s:.2} s, kit wrapper {kit_s:.2} s, largest difference {same:.2e}");
        assert!(same < 1e-6, "{tag}: fast model lines differ from the kit wrapper by {same}: {ours:?} vs {kit:?}");
        // Damaged: the other model set must be seen as different.
        let (other, _) = probe(&model_lines(ModelSet::MicroBinned, &corner), &corner, &format!("models/{tag}/other"));
        let differ = largest_relative_difference(&other, &kit);
        println!("{tag}: micro-binned differs by up to {:.1} %", 100.0 * differ);
        assert!(differ > 0.01, "{tag}: the micro-binned set was not told apart ({differ})");
    }
}

fn median(mut v: Vec<f64>) -> f64 {
    v.sort_by(|a, b| a.partial_cmp(b).unwrap());
    v[v.len() / 2]
}

fn corners() -> [Corner; 3] {
    [Corner::typical(), Corner::new(Process::Ss, -40.0), Corner::new(Process::Ff, 125.0)]
}

/// The device and kit-inverter table of docs/models.md.
#[test]
#[ignore]
fn measure_devices_and_the_kit_inverter_in_both_sets() {
    println!("| Corner | Quantity | continuous | continuous, nrd=nrs=0 | micro-binned | micro-binned / continuous |");
    println!("|---|---|---|---|---|---|");
    for corner in &corners() {
        let tag = corner.name();
        let (c, _) = probe(&model_lines(ModelSet::Continuous, corner), corner, &format!("models_m/{tag}/c"));
        let (c0, _) = probe_with(&model_lines(ModelSet::Continuous, corner), corner, "nrd=0 nrs=0", &format!("models_m/{tag}/c0"));
        let (m, _) = probe(&model_lines(ModelSet::MicroBinned, corner), corner, &format!("models_m/{tag}/m"));
        let (kit, kit_s) = probe(&kit_library_line(ModelSet::MicroBinned, corner.process), corner, &format!("models_m/{tag}/kit"));
        let same = largest_relative_difference(&m, &kit);
        assert!(same < 1e-6, "{tag}: micro-binned lines differ from libs.tech/ngspice by {same}");
        println!("<!-- {tag}: micro-binned lines equal the libs.tech/ngspice wrapper ({kit_s:.1} s load) within {same:.1e} -->");
        for (k, v) in &c {
            let no_rds = if k.starts_with("i_") { format!("{:.4e}", c0[k]) } else { "-".into() };
            println!("| {tag} | {k} | {v:.4e} | {no_rds} | {:.4e} | {:.3} |", m[k], m[k] / v);
        }
    }
}

/// The cell table of docs/models.md: every arc simulation of our cells' characterization.
#[test]
#[ignore]
fn measure_our_cells_in_both_sets() {
    let corners = corners();
    // Every arc simulation of our cells' characterization (7x7 grid, every state).
    let build = tmp("models_m/build");
    let cells = prepare_cells(&covered_cells(), &build, false).unwrap();
    println!("\n| Cell | Corner | delay ratio median (min-max) | transition ratio median (min-max) | simulations |");
    println!("|---|---|---|---|---|");
    for cell in &cells {
        let spec = cell.spec();
        for corner in &corners {
            let job = Job::new(&spec, *corner, TableSize::Production7x7).unwrap();
            let sims = ArcTiming.plan(&job);
            if sims.is_empty() {
                continue;
            }
            let sub = &job.subckt;
            let deck_c = deck::render(&spec, sub, corner, &sims).unwrap();
            let deck_m = deck_c.replacen(&spice_models(corner), &model_lines(ModelSet::MicroBinned, corner), 1);
            assert_ne!(deck_c, deck_m);
            let run = |text: &str, which: &str| {
                let dir = build.join(format!("{}_{}_{which}", spec.name, corner.name()));
                let start = Instant::now();
                let (out, _) = session::run(text, &dir, Duration::from_secs(600), sims.len()).unwrap();
                (measure::collect(&out, &sims, &spec.name), start.elapsed().as_secs_f64())
            };
            let ((c, _), (m, _)) = (run(&deck_c, "c"), run(&deck_m, "m"));
            let ratios = |q: &str| -> Vec<f64> {
                c.iter()
                    .zip(&m)
                    .filter_map(|(a, b)| Some(b.values.get(q)? / a.values.get(q)?))
                    .filter(|r| r.is_finite() && *r > 0.0)
                    .collect()
            };
            let show = |v: Vec<f64>| {
                let (lo, hi) = v.iter().fold((f64::MAX, f64::MIN), |(l, h), x| (l.min(*x), h.max(*x)));
                format!("{:.3} ({lo:.3}-{hi:.3})", median(v))
            };
            println!(
                "| {} | {} | {} | {} | {} |",
                spec.name,
                corner.name(),
                show(ratios("delay")),
                show(ratios("transition")),
                sims.len()
            );
        }
    }
}
