//! The M2 adder bench end to end on the CI subset: kit fa_1 and our fa16_1 and fa28_1 at tt 1.8 V
//! 27 C and 1.0 V -40 C re-simulated and held to the committed docs/m2/sweep.csv (same status,
//! within 3 %), and xnx2_1 and fa28_1 correct while a copy with one contact removed is a FAIL
//! that names the output.
use gatelabs::adderbench::cells::{self, CellLogic, CellSource};
use gatelabs::adderbench::report::read_csv;
use gatelabs::adderbench::{run_point, Status, SweepPoint, FIRST_STEP_S};
use gatelabs::charz::corner::Process;
use gatelabs::signoff::{self, Edit, Rect};
use gatelabs::tech::Layer;
use std::path::{Path, PathBuf};

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("adders").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn buffer() -> String {
    signoff::kit::subckt(gatelabs::adderbench::deck::BUFFER_CELL).unwrap()
}

/// Re-simulates `cell` at `point` and holds it to its row in the committed docs/m2/sweep.csv:
/// the same status, and delay, power and PDP within 3 % on a passing point.
fn reproduces_the_committed_sweep(cell: &str, point: SweepPoint) {
    let source = CellSource::parse(cell);
    let build = scratch(&format!("{}_{}", source.name(), point.name()));
    let prepared = cells::prepare(&source, &build).unwrap();
    let r = run_point(&prepared, &buffer(), point, FIRST_STEP_S, &build.join("runs")).expect("every tool runs");
    let csv = Path::new("docs/m2/sweep.csv");
    let rows = read_csv(&std::fs::read_to_string(csv).unwrap(), csv).unwrap();
    let corner = &point.corner;
    let committed = rows
        .iter()
        .find(|w| {
            w.cell == source.name()
                && w.corner == corner.process.name()
                && w.temp_c == corner.temperature_c
                && w.vdd == corner.supply_volts
        })
        .unwrap_or_else(|| panic!("{} at {} in the committed sweep", source.name(), point.name()));
    match &r.status {
        Status::Ok => assert_eq!(committed.status, "ok", "{} at {}: ok now", source.name(), point.name()),
        Status::Fail(why) => {
            assert!(committed.status.starts_with("FAIL"), "{} at {} fails now ({why}), committed ok", source.name(), point.name());
            return;
        }
    }
    let close = |now: f64, then: Option<f64>, what: &str| {
        let then = then.unwrap_or_else(|| panic!("no committed {what}"));
        assert!((now - then).abs() <= 0.03 * then, "{} at {} {what}: {now} now, {then} committed", source.name(), point.name());
    };
    close(r.worst_delay_s.unwrap() * 1e12, committed.worst_delay_ps, "delay (ps)");
    close(r.average_power_w.unwrap() * 1e6, committed.avg_power_uw, "power (uW)");
    close(r.pdp_j().unwrap() * 1e15, committed.pdp_fj, "PDP (fJ)");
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
    let build = scratch(&format!("{cell}_damaged"));
    let source = CellSource::parse(&format!("cells/{cell}"));
    let point = SweepPoint::reference();
    let intact = cells::prepare(&source, &build).unwrap();
    let r = run_point(&intact, &buffer(), point, FIRST_STEP_S, &build.join("runs")).expect("every tool runs");
    assert_eq!(r.status, Status::Ok, "{:?}", r.status);

    let gds = build.join(format!("cells/{cell}/{cell}.gds"));
    let damaged_build = build.join("damaged");
    let damaged = damaged_build.join(format!("{cell}.gds"));
    let contact = Edit::Remove { layer: Layer::Licon1.drawing(), rect: contact };
    let count = signoff::edit_gds(&gds, &format!("gatelabs__{cell}"), &[contact], &damaged).unwrap();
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
