//! The M2 adder bench end to end on cheap cases: kit fa_1 at tt 1.8 V 27 C re-simulated and
//! compared with the committed docs/m2/sweep.csv within 3 %, and our xnx2_1 correct while a
//! copy with one contact removed is a FAIL that names the output.
use gatelabs::adderbench::cells::{self, CellLogic, CellSource};
use gatelabs::adderbench::report::read_csv;
use gatelabs::adderbench::{run_point, Status, SweepPoint, FIRST_STEP_S};
use gatelabs::signoff::{self, Edit, Rect};
use gatelabs::tech::Layer;
use std::path::{Path, PathBuf};
use std::time::Duration;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("adders").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn buffer() -> String {
    signoff::kit::subckt(gatelabs::adderbench::deck::BUFFER_CELL).unwrap()
}

#[test]
fn kit_fa_1_reproduces_the_committed_sweep() {
    let build = scratch("fa_1");
    let source = CellSource::parse("sky130_fd_sc_hd__fa_1");
    let cell = cells::prepare(&source, &build).unwrap();
    let point = SweepPoint::reference();
    let r = run_point(&cell, &buffer(), point, FIRST_STEP_S, &build.join("runs"));
    assert_eq!(r.status, Status::Ok, "{:?}", r.status);
    let csv = Path::new("docs/m2/sweep.csv");
    let rows = read_csv(&std::fs::read_to_string(csv).unwrap(), csv).unwrap();
    let committed = rows
        .iter()
        .find(|w| w.cell == source.name() && w.corner == "tt" && w.temp_c == 27.0 && w.vdd == 1.8)
        .expect("fa_1 at tt 1.8 V 27 C in the committed sweep");
    assert_eq!(committed.status, "ok");
    let close = |now: f64, then: Option<f64>, what: &str| {
        let then = then.unwrap_or_else(|| panic!("no committed {what}"));
        assert!((now - then).abs() <= 0.03 * then, "{what}: {now} now, {then} committed");
    };
    close(r.worst_delay_s.unwrap() * 1e12, committed.worst_delay_ps, "delay (ps)");
    close(r.average_power_w.unwrap() * 1e6, committed.avg_power_uw, "power (uW)");
    close(r.pdp_j().unwrap() * 1e15, committed.pdp_fj, "PDP (fJ)");
}

#[test]
fn xnx2_1_with_a_contact_removed_fails() {
    let build = scratch("xnx2_1");
    let source = CellSource::parse("cells/xnx2_1");
    let point = SweepPoint::reference();
    let intact = cells::prepare(&source, &build).unwrap();
    let r = run_point(&intact, &buffer(), point, FIRST_STEP_S, &build.join("runs"));
    assert_eq!(r.status, Status::Ok, "{:?}", r.status);

    // The single licon of X on the n diffusion, the drain of both pull-down stacks of X.
    let gds = build.join("cells/xnx2_1/xnx2_1.gds");
    let damaged_build = build.join("damaged");
    let damaged = damaged_build.join("xnx2_1.gds");
    let contact = Edit::Remove { layer: Layer::Licon1.drawing(), rect: Rect::new(1.65, 0.35, 1.79, 0.49) };
    let count = signoff::edit_gds(&gds, "gatelabs__xnx2_1", &[contact], &damaged, Duration::from_secs(120)).unwrap();
    assert_eq!(count.removed, 1);
    let logic = CellLogic {
        inputs: intact.inputs.clone(),
        complements: intact.complements.clone(),
        outputs: intact.outputs.clone(),
        area_um2: intact.area_um2,
    };
    let broken = cells::from_gds(&source, &damaged, logic, &damaged_build).unwrap();
    let r = run_point(&broken, &buffer(), point, FIRST_STEP_S, &damaged_build.join("runs"));
    eprintln!("damaged xnx2_1: {:?}", r.status);
    match &r.status {
        Status::Fail(why) => assert!(why.contains(" X "), "{why}"),
        Status::Ok => panic!("a cell whose X lost its pull-down contact passed"),
    }
}
