//! The M2 adder bench end to end on its CI subset: kit fa_1 and our fa16_1 and fa28_1
//! at tt 1.8 V 27 C and 1.0 V -40 C, and tgmaj_1 at tt 1.8 V 27 C, re-simulated and held to the
//! committed docs/m2/sweep.csv (same status, a FAIL with the same reason, figures within 3 %:
//! delay, both powers and both PDPs), and xnx2_1 and fa28_1 correct while a copy with one
//! contact removed is a FAIL that names the output. `adders_energy` holds the energy figures of
//! the same runs to an independent bench.
use gatelabs::adderbench::cells::{self, BenchCell, CellLogic, CellSource};
use gatelabs::adderbench::report::{read_csv, status_text};
use gatelabs::adderbench::{run_point, PointResult, Status, SweepPoint, FIRST_STEP_S};
use gatelabs::charz::corner::Process;
use gatelabs::signoff::{self, Rect};
use crate::gds_edit::{Edit};
use gatelabs::tech::Layer;
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex, OnceLock};

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("adders").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn buffer() -> String {
    signoff::kit::subckt(gatelabs::adderbench::deck::BUFFER_CELL).unwrap()
}

/// `cell` prepared (built, extracted) into its scratch folder and simulated at `point`, once
/// per test run: the tests that need the same run share it (fa28_1 at the reference point is
/// both held to the committed sweep and the intact side of the contact test).
pub(crate) fn simulated(cell: &str, point: SweepPoint) -> Arc<(BenchCell, PathBuf, PointResult)> {
    static RUNS: OnceLock<Mutex<HashMap<String, Arc<OnceLock<Arc<(BenchCell, PathBuf, PointResult)>>>>>> = OnceLock::new();
    let source = CellSource::parse(cell);
    let key = format!("{}_{}", source.name(), point.name());
    let slot = RUNS.get_or_init(Default::default).lock().unwrap().entry(key.clone()).or_default().clone();
    slot.get_or_init(|| {
        let build = scratch(&key);
        let prepared = cells::prepare(&source, &build).unwrap();
        let r = run_point(&prepared, &buffer(), point, FIRST_STEP_S, &build.join("runs")).expect("every tool runs");
        Arc::new((prepared, build, r))
    })
    .clone()
}

/// Re-simulates `cell` at `point` and holds it to its row in the committed docs/m2/sweep.csv:
/// the same status; on a FAIL the same reason (see [`same_failure`]); and delay, the supply's,
/// the inputs' and the total power, and both PDPs within 3 % wherever the committed row has them
/// (a FAIL row keeps the transitions that did switch).
fn reproduces_the_committed_sweep(cell: &str, point: SweepPoint) {
    let source = CellSource::parse(cell);
    let run = simulated(cell, point);
    let r = &run.2;
    let csv = Path::new("docs/m2/sweep.csv");
    let rows = read_csv(&std::fs::read_to_string(csv).unwrap(), csv).unwrap();
    let corner = &point.corner;
    let at = format!("{} at {}", source.name(), point.name());
    let committed = rows
        .iter()
        .find(|w| {
            w.cell == source.name()
                && w.corner == corner.process.name()
                && w.temp_c == corner.temperature_c
                && w.vdd == corner.supply_volts
        })
        .unwrap_or_else(|| panic!("{at} in the committed sweep"));
    let now = status_text(&r.status);
    match &r.status {
        Status::Ok => assert_eq!(committed.status, "ok", "{at}: ok now"),
        Status::Fail(_) => {
            assert!(committed.status.starts_with("FAIL"), "{at}: {now}, committed ok");
            if let Err(why) = same_failure(&now, &committed.status) {
                panic!("{at}: {why}\n  now:       {now}\n  committed: {}", committed.status);
            }
        }
    }
    let close = |now: Option<f64>, then: Option<f64>, what: &str| match (now, then) {
        (Some(now), Some(then)) => {
            assert!((now - then).abs() <= RELATIVE * then.abs(), "{at} {what}: {now} now, {then} committed")
        }
        (None, None) => {}
        (now, then) => panic!("{at} {what}: {now:?} now, {then:?} committed"),
    };
    close(r.worst_delay_s.map(|s| s * 1e12), committed.worst_delay_ps, "delay (ps)");
    close(r.average_power_w.map(|w| w * 1e6), committed.avg_power_uw, "power (uW)");
    close(r.pdp_j().map(|j| j * 1e15), committed.pdp_fj, "PDP (fJ)");
    close(r.input_power_w.map(|w| w * 1e6), committed.input_power_uw, "input power (uW)");
    close(r.total_power_w().map(|w| w * 1e6), committed.total_power_uw, "total power (uW)");
    close(r.total_pdp_j().map(|j| j * 1e15), committed.total_pdp_fj, "total PDP (fJ)");
}

/// How far a re-simulated figure (delay, power, PDP, a settled level) may stray from the committed one.
pub(crate) const RELATIVE: f64 = 0.03;

/// Whether two FAIL texts name the same failure: word for word the same transition, output,
/// way of failing and count of further failures, and every level in volts (a word with a
/// decimal point, e.g. the 0.690 of "SUM at 0.690 V at the end of the slot") within [`RELATIVE`].
fn same_failure(now: &str, committed: &str) -> Result<(), String> {
    let (a, b): (Vec<&str>, Vec<&str>) = (now.split_whitespace().collect(), committed.split_whitespace().collect());
    if a.len() != b.len() {
        return Err(format!("{} words now, {} committed", a.len(), b.len()));
    }
    for (x, y) in a.iter().zip(&b) {
        let level = |w: &str| w.contains('.').then(|| w.parse::<f64>().ok()).flatten();
        match (level(x), level(y)) {
            (Some(u), Some(v)) if (u - v).abs() <= RELATIVE * v.abs() => {}
            (Some(u), Some(v)) => return Err(format!("level {u} V now, {v} V committed")),
            _ if x == y => {}
            _ => return Err(format!("'{x}' now where the committed text has '{y}'")),
        }
    }
    Ok(())
}

#[test]
fn failure_texts_compare_by_words_and_levels() {
    let committed = "FAIL transition 1 (A/B/CIN=000 -> A/B/CIN=001): SUM at 0.690 V at the end of the slot; expected 1 (and 65 more)";
    assert_eq!(same_failure(committed, committed), Ok(()));
    assert_eq!(same_failure(&committed.replace("0.690", "0.700"), committed), Ok(()));
    for damaged in [
        committed.replace("0.690", "0.720"),
        committed.replace("transition 1", "transition 2"),
        committed.replace("SUM at", "COUT at"),
        committed.replace("65 more", "64 more"),
        committed.replace(" (and 65 more)", ""),
        "FAIL transition 1 (A/B/CIN=000 -> A/B/CIN=001): SUM did not rise through 50 % (and 65 more)".to_string(),
    ] {
        assert!(same_failure(&damaged, committed).is_err(), "{damaged}");
    }
}

/// The cold low-supply point of the CI subset: tt 1.0 V -40 C.
fn cold_low_supply() -> SweepPoint {
    SweepPoint::new(Process::Tt, -40.0, 1.0)
}

#[test]
fn kit_fa_1_reproduces_the_committed_sweep() {
    reproduces_the_committed_sweep("sky130_fd_sc_hd__fa_1", SweepPoint::reference());
    reproduces_the_committed_sweep("sky130_fd_sc_hd__fa_1", cold_low_supply());
}

#[test]
fn fa28_1_reproduces_the_committed_sweep() {
    reproduces_the_committed_sweep("cells/fa28_1", SweepPoint::reference());
    reproduces_the_committed_sweep("cells/fa28_1", cold_low_supply());
}

#[test]
fn fa16_1_reproduces_the_committed_sweep() {
    reproduces_the_committed_sweep("cells/fa16_1", SweepPoint::reference());
    reproduces_the_committed_sweep("cells/fa16_1", cold_low_supply());
}

#[test]
fn tgmaj_1_reproduces_the_committed_sweep() {
    reproduces_the_committed_sweep("cells/tgmaj_1", SweepPoint::reference());
}

#[test]
fn fa28_1_with_a_contact_removed_fails() {
    // The licon joining the n diffusion at x 3.64 to net S3 (grader case fa28_1/no_contact):
    // the sum stage's pull-down loses its path, so SUM cannot fall in some states.
    contact_removed_fails("fa28_1", Rect::new(3.56, 0.34, 3.72, 0.50), " SUM ");
}

#[test]
fn xnx2_1_with_a_contact_removed_fails() {
    // The single licon of X on the n diffusion, the drain of both pull-down stacks of X.
    contact_removed_fails("xnx2_1", Rect::new(1.65, 0.35, 1.79, 0.49), " X ");
}

/// `cell` passes at tt 1.8 V 27 C, and a copy of its GDS without the licon at `contact` is a
/// FAIL whose reason names `output` (given with spaces around it).
fn contact_removed_fails(cell: &str, contact: Rect, output: &str) {
    let source = CellSource::parse(&format!("cells/{cell}"));
    let point = SweepPoint::reference();
    let run = simulated(&format!("cells/{cell}"), point);
    let (intact, build, r) = (&run.0, &run.1, &run.2);
    assert_eq!(r.status, Status::Ok, "{:?}", r.status);

    let gds = build.join(format!("cells/{cell}/{cell}.gds"));
    let damaged_build = scratch(&format!("{cell}_damaged"));
    let damaged = damaged_build.join(format!("{cell}.gds"));
    let contact = Edit::Remove { layer: Layer::Licon1.drawing(), rect: contact };
    let count = crate::gds_edit::edit_gds(&gds, &format!("gatelabs__{cell}"), &[contact], &damaged).unwrap();
    assert_eq!(count.removed, 1);
    let logic = CellLogic {
        inputs: intact.inputs.clone(),
        complements: intact.complements.clone(),
        outputs: intact.outputs.clone(),
        area_um2: intact.area_um2,
    };
    let broken = cells::from_gds(&source, &damaged, logic, &damaged_build).unwrap();
    let r = run_point(&broken, &buffer(), point, FIRST_STEP_S, &damaged_build.join("runs")).expect("every tool runs");
    eprintln!("damaged {cell}: {:?}", r.status);
    match &r.status {
        Status::Fail(why) => assert!(why.contains(output), "{why}"),
        Status::Ok => panic!("{cell} with its licon at {contact:?} removed passed"),
    }
}
