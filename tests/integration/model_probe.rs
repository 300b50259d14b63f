//! The model probe shared by the models test and the model measurements (benches/measure):
//! single-device currents and the kit inv_1's delays and transitions, simulated with given
//! model lines.
use gatelabs::charz::corner::Corner;
use gatelabs::charz::session;
use gatelabs::tool;
use std::collections::BTreeMap;
use std::path::PathBuf;

/// `name` under Cargo's scratch folder for tests and benches (target/tmp).
pub fn tmp(name: &str) -> PathBuf {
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
pub fn probe(models: &str, corner: &Corner, dir: &str) -> (BTreeMap<String, f64>, f64) {
    probe_with(models, corner, "", dir)
}

pub fn probe_with(models: &str, corner: &Corner, device_args: &str, dir: &str) -> (BTreeMap<String, f64>, f64) {
    let dir = tmp(dir);
    let (stdout, timing) =
        session::run(&probe_deck(models, corner, device_args), &dir, 1).unwrap();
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

pub fn largest_relative_difference(a: &BTreeMap<String, f64>, b: &BTreeMap<String, f64>) -> f64 {
    a.iter()
        .map(|(k, v)| ((v - b[k]) / b[k]).abs())
        .fold(0.0, f64::max)
}
