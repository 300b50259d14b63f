//! Reading a bench waveform back and measuring it: worst 50 %-to-50 % delay from a cell input
//! pin to a cell output pin over every transition that switches an output, the cell supply's
//! average power, the average power the cell draws through its input pins, and every way the
//! outputs went wrong (never dropped: each is a failure).
//!
//! Slot `k` runs from `k T` to `(k+1) T`; the inputs change at its start. In a slot whose
//! vector switches an output, the delay is the output's last 50 % crossing (in the expected
//! direction) minus the earliest 50 % crossing of a switching input pin: the largest
//! pin-to-pin delay of that transition. At the end of every slot each output must have
//! settled on the right side of the slew thresholds (above 80 % or below 20 % of VDD).
//!
//! Energies are taken over slots 1.. (every transition; slot 0 only sets the first vector up):
//! the cell supply's, and the input pins' as the driver chains' supply energy less that of the
//! same chains into open ends (see [`super::deck`]). A supply's energy is `-VDD` times the
//! integral of its current (ngspice's sign: negative while the source delivers).
use crate::charz::deck::{DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Sampled vectors on a common time axis (ngspice `wrdata` with one scale).
#[derive(Debug, Clone, Default)]
pub struct Waveform {
    pub time: Vec<f64>,
    pub columns: BTreeMap<String, Vec<f64>>,
}

impl Waveform {
    /// Parse `wrdata` text written with `wr_singlescale` and `wr_vecnames`: a header line of
    /// names (the first is the scale) and one row of numbers per time point.
    pub fn parse(text: &str, origin: &Path) -> Result<Waveform> {
        let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
        let (_, header) = lines
            .next()
            .with_context(|| format!("{}: empty waveform file", origin.display()))?;
        let names: Vec<String> = header.split_whitespace().skip(1).map(str::to_lowercase).collect();
        let mut wave = Waveform::default();
        let mut data: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
        for (number, line) in lines {
            let values: Vec<f64> = line
                .split_whitespace()
                .map(|w| w.parse::<f64>())
                .collect::<std::result::Result<_, _>>()
                .with_context(|| format!("{}:{}: not a row of numbers", origin.display(), number + 1))?;
            if values.len() != names.len() + 1 {
                bail!(
                    "{}:{}: {} values, the header names {}",
                    origin.display(),
                    number + 1,
                    values.len(),
                    names.len() + 1
                );
            }
            wave.time.push(values[0]);
            for (column, v) in data.iter_mut().zip(&values[1..]) {
                column.push(*v);
            }
        }
        if wave.time.len() < 2 {
            bail!("{}: fewer than two time points", origin.display());
        }
        wave.columns = names.into_iter().zip(data).collect();
        Ok(wave)
    }

    fn column(&self, name: &str) -> Result<&[f64]> {
        self.columns
            .get(&name.to_lowercase())
            .map(Vec::as_slice)
            .with_context(|| format!("the waveform has no vector {name}"))
    }

    /// Linear interpolation of `values` at `t` (clamped to the time range).
    fn at(&self, values: &[f64], t: f64) -> f64 {
        let i = self.time.partition_point(|&x| x <= t);
        if i == 0 {
            return values[0];
        }
        if i >= self.time.len() {
            return values[values.len() - 1];
        }
        let (t0, t1) = (self.time[i - 1], self.time[i]);
        let f = if t1 > t0 { (t - t0) / (t1 - t0) } else { 0.0 };
        values[i - 1] + f * (values[i] - values[i - 1])
    }

    /// The last time in `[from, to]` where `values` crosses `level` rising (or falling).
    fn last_crossing(&self, values: &[f64], level: f64, rising: bool, from: f64, to: f64) -> Option<f64> {
        let start = self.time.partition_point(|&x| x < from).saturating_sub(1);
        let mut found = None;
        for i in start..self.time.len().saturating_sub(1) {
            let (t0, t1) = (self.time[i], self.time[i + 1]);
            if t0 > to {
                break;
            }
            let (v0, v1) = (values[i], values[i + 1]);
            let crosses = if rising { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
            if crosses {
                let t = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
                if t >= from && t <= to {
                    found = Some(t);
                }
            }
        }
        found
    }

    /// The integral of `values` over `[from, to]` (trapezoids, ends interpolated).
    fn integral(&self, values: &[f64], from: f64, to: f64) -> f64 {
        let mut points = vec![(from, self.at(values, from))];
        for (t, v) in self.time.iter().zip(values) {
            if *t > from && *t < to {
                points.push((*t, *v));
            }
        }
        points.push((to, self.at(values, to)));
        points.windows(2).map(|w| (w[1].0 - w[0].0) * (w[0].1 + w[1].1) / 2.0).sum()
    }
}

/// What the bench expects, slot by slot.
#[derive(Debug, Clone)]
pub struct Expectation {
    pub slot_s: f64,
    pub vdd: f64,
    /// Vector of the waveform with the cell supply's current (ngspice sign: negative when
    /// the source delivers).
    pub supply_current: String,
    /// Vector with the current of the driver chains into the cell's input pins.
    pub driver_current: String,
    /// Vector with the current of the same driver chains into open ends (the reference load).
    pub reference_current: String,
    /// The waveform vector of a cell pin.
    pub vector_of: fn(&str) -> String,
    /// Per slot: the level of every cell input pin (pin name -> level).
    pub inputs: Vec<BTreeMap<String, bool>>,
    /// Per slot: the level every cell output pin must settle to.
    pub outputs: Vec<BTreeMap<String, bool>>,
    /// Per slot: a short name of the vector for messages, e.g. `A/B/CIN=011`.
    pub names: Vec<String>,
}

/// The worst delay, where it happened, and the average power.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub worst_delay_s: Option<f64>,
    /// `transition k (from -> to) input -> output` of the worst delay.
    pub worst_arc: Option<String>,
    /// Energy from the cell supply over slots 1.. divided by their time, W.
    pub average_power_w: f64,
    /// Energy the cell draws through its input pins over slots 1.. (the driver chains' supply
    /// energy less the reference chains') divided by their time, W.
    pub input_power_w: f64,
    /// Every wrong or unsettled output (and any input that did not switch), in slot order.
    pub failures: Vec<String>,
}

/// Measure `wave` against `expect`.
pub fn measure(wave: &Waveform, expect: &Expectation) -> Result<Measured> {
    let slots = expect.inputs.len();
    if expect.outputs.len() != slots || expect.names.len() != slots || slots < 2 {
        bail!("an expectation needs the same number (at least two) of input, output and name slots");
    }
    let t_slot = expect.slot_s;
    let end = slots as f64 * t_slot;
    let last = *wave.time.last().unwrap_or(&0.0);
    if last < end * (1.0 - 1e-9) {
        bail!("the waveform ends at {last:e} s, before the pattern's end {end:e} s");
    }
    let mid = DELAY_THRESHOLD * expect.vdd;
    let mut failures = Vec::new();
    let mut worst: Option<(f64, String)> = None;
    for k in 0..slots {
        let (from, to) = (k as f64 * t_slot, (k + 1) as f64 * t_slot);
        let transition = if k == 0 {
            format!("slot 0 ({})", expect.names[0])
        } else {
            format!("transition {k} ({} -> {})", expect.names[k - 1], expect.names[k])
        };
        let mut earliest_input: Option<(f64, &str)> = None;
        if k > 0 {
            for (pin, &level) in &expect.inputs[k] {
                if expect.inputs[k - 1].get(pin) == Some(&level) {
                    continue;
                }
                match wave.last_crossing(wave.column(&(expect.vector_of)(pin))?, mid, level, from, to) {
                    Some(t) if earliest_input.is_none_or(|(e, _)| t < e) => earliest_input = Some((t, pin)),
                    Some(_) => {}
                    None => failures.push(format!("{transition}: input pin {pin} did not switch")),
                }
            }
        }
        for (pin, &level) in &expect.outputs[k] {
            let values = wave.column(&(expect.vector_of)(pin))?;
            let switches = k > 0 && expect.outputs[k - 1].get(pin) != Some(&level);
            if switches {
                let out = wave.last_crossing(values, mid, level, from, to);
                match (out, earliest_input) {
                    (Some(t_out), Some((t_in, input))) => {
                        let delay = t_out - t_in;
                        if worst.as_ref().is_none_or(|(w, _)| delay > *w) {
                            worst = Some((delay, format!("{transition} {input} -> {pin}")));
                        }
                    }
                    (None, _) => failures.push(format!(
                        "{transition}: {pin} did not {} through 50 %",
                        if level { "rise" } else { "fall" }
                    )),
                    (Some(_), None) => {}
                }
            }
            let settled = wave.at(values, to);
            let ok = if level { settled >= SLEW_HIGH * expect.vdd } else { settled <= SLEW_LOW * expect.vdd };
            if !ok {
                failures.push(format!(
                    "{transition}: {pin} at {settled:.3} V at the end of the slot, expected {}",
                    u8::from(level)
                ));
            }
        }
    }
    // Energy a supply delivers over slots 1.. (its current is negative while it delivers).
    let delivered = |vector: &str| -> Result<f64> { Ok(-wave.integral(wave.column(vector)?, t_slot, end) * expect.vdd) };
    let time = end - t_slot;
    let average_power_w = delivered(&expect.supply_current)? / time;
    let input_power_w = (delivered(&expect.driver_current)? - delivered(&expect.reference_current)?) / time;
    Ok(Measured {
        worst_delay_s: worst.as_ref().map(|(d, _)| *d),
        worst_arc: worst.map(|(_, a)| a),
        average_power_w,
        input_power_w,
        failures,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const T: f64 = 10e-9;
    const VDD: f64 = 1.8;

    /// Supply currents of a test waveform, A (positive: delivered): the cell's, the driver
    /// chains' into the cell and the same chains' into open ends.
    #[derive(Clone, Copy)]
    struct Draws {
        cell: f64,
        drivers: f64,
        reference: f64,
    }

    /// An inverter-like waveform: input `a` rises at 1 T and falls at 2 T (50 % at +20 ps),
    /// output `y` follows inverted, 50 % at `y_at` after each slot start (fall, then rise),
    /// 40 ps ramps; each supply delivers a constant current.
    fn wave(output_follows: bool, y_at: (f64, f64), draws: Draws) -> Waveform {
        let mut w = Waveform::default();
        let mut a = Vec::new();
        let mut y = Vec::new();
        let n = 3000;
        let level = |t: f64, edges: &[(f64, bool)], start: bool| {
            let mut v = if start { VDD } else { 0.0 };
            for &(at, rising) in edges {
                // 40 ps full ramp centred on `at`.
                let f = ((t - at) / 40e-12 + 0.5).clamp(0.0, 1.0);
                if t >= at - 20e-12 {
                    v = if rising { f * VDD } else { (1.0 - f) * VDD };
                }
            }
            v
        };
        for i in 0..=n {
            let t = 3.0 * T * i as f64 / n as f64;
            w.time.push(t);
            a.push(level(t, &[(T + 20e-12, true), (2.0 * T + 20e-12, false)], false));
            let y_edges = [(T + y_at.0, false), (2.0 * T + y_at.1, true)];
            y.push(if output_follows { level(t, &y_edges, true) } else { VDD });
        }
        w.columns.insert("a".into(), a);
        w.columns.insert("y".into(), y);
        w.columns.insert("i(vdut)".into(), vec![-draws.cell; n + 1]);
        w.columns.insert("i(vdrv)".into(), vec![-draws.drivers; n + 1]);
        w.columns.insert("i(vref)".into(), vec![-draws.reference; n + 1]);
        w
    }

    const DRAWS: Draws = Draws { cell: 2e-6, drivers: 5e-6, reference: 4e-6 };

    fn expectation() -> Expectation {
        let map = |pin: &str, v: bool| BTreeMap::from([(pin.to_string(), v)]);
        Expectation {
            slot_s: T,
            vdd: VDD,
            supply_current: "i(vdut)".into(),
            driver_current: "i(vdrv)".into(),
            reference_current: "i(vref)".into(),
            vector_of: |p| p.to_lowercase(),
            inputs: vec![map("A", false), map("A", true), map("A", false)],
            outputs: vec![map("Y", true), map("Y", false), map("Y", true)],
            names: vec!["A=0".into(), "A=1".into(), "A=0".into()],
        }
    }

    #[test]
    fn delay_and_power_of_a_known_waveform() {
        let m = measure(&wave(true, (140e-12, 110e-12), DRAWS), &expectation()).unwrap();
        assert!(m.failures.is_empty(), "{:?}", m.failures);
        // Fall: 140 - 20 = 120 ps; rise: 110 - 20 = 90 ps; the worst is the fall.
        let d = m.worst_delay_s.unwrap();
        assert!((d - 120e-12).abs() < 1e-13, "delay {d:e}");
        assert!(m.worst_arc.as_deref().unwrap().contains("transition 1"));
        let p = m.average_power_w;
        assert!((p - 2e-6 * VDD).abs() < 1e-12, "power {p:e}");
        // The inputs: what the drivers deliver beyond the reference chains, 1 uA at VDD.
        let p = m.input_power_w;
        assert!((p - 1e-6 * VDD).abs() < 1e-12, "input power {p:e}");
    }

    #[test]
    fn the_worst_delay_is_the_larger_in_either_order() {
        // The same waveform with the rise the slower edge: 160 - 20 = 140 ps at transition 2.
        let m = measure(&wave(true, (140e-12, 160e-12), DRAWS), &expectation()).unwrap();
        let d = m.worst_delay_s.unwrap();
        assert!((d - 140e-12).abs() < 1e-13, "delay {d:e}");
        assert!(m.worst_arc.as_deref().unwrap().contains("transition 2"), "{:?}", m.worst_arc);
    }

    #[test]
    fn input_energy_is_drivers_less_reference_in_sign_and_size() {
        // Only the difference counts: equal chains draw nothing from the cell's inputs, and
        // a cell that hands charge back to its drivers shows a negative figure, not a clamp.
        for (drivers, reference, expected) in [(4e-6, 4e-6, 0.0), (3e-6, 4e-6, -1e-6), (7e-6, 4e-6, 3e-6)] {
            let draws = Draws { cell: 0.0, drivers, reference };
            let m = measure(&wave(true, (140e-12, 110e-12), draws), &expectation()).unwrap();
            assert!((m.input_power_w - expected * VDD).abs() < 1e-12, "{drivers} {reference}: {:e}", m.input_power_w);
            assert!(m.average_power_w.abs() < 1e-15);
        }
        // Slot 0 (the set-up vector) is left out: a current only there counts for nothing.
        let mut w = wave(true, (140e-12, 110e-12), Draws { cell: 0.0, drivers: 0.0, reference: 0.0 });
        let slot0: Vec<f64> = w.time.iter().map(|&t| if t < T * 0.99 { -1e-3 } else { 0.0 }).collect();
        w.columns.insert("i(vdrv)".into(), slot0);
        let m = measure(&w, &expectation()).unwrap();
        assert!(m.input_power_w.abs() < 1e-12, "{:e}", m.input_power_w);
        // A waveform without the reference vector cannot be measured.
        let mut w = wave(true, (140e-12, 110e-12), DRAWS);
        w.columns.remove("i(vref)");
        let e = measure(&w, &expectation()).unwrap_err();
        assert!(format!("{e:#}").contains("i(vref)"), "{e:#}");
    }

    #[test]
    fn an_output_that_never_switches_fails_with_reasons() {
        let m = measure(&wave(false, (140e-12, 110e-12), DRAWS), &expectation()).unwrap();
        assert!(m.worst_delay_s.is_none());
        assert!(m.failures.iter().any(|f| f.contains("transition 1") && f.contains("Y did not fall")));
        assert!(m.failures.iter().any(|f| f.contains("expected 0")));
    }

    #[test]
    fn wrdata_text_is_read_and_checked() {
        let origin = Path::new("w.txt");
        let w = Waveform::parse(" time v(a) i(vdut)\n 0 0 1e-6\n 1e-9 1.8 2e-6\n", origin).unwrap();
        assert_eq!(w.time, [0.0, 1e-9]);
        assert_eq!(w.columns["v(a)"], [0.0, 1.8]);
        let bad = Waveform::parse("time v(a)\n0 0\n1e-9\n", origin).unwrap_err();
        assert!(format!("{bad:#}").contains("w.txt:3"), "{bad:#}");
    }
}
