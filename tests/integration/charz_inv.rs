//! inv_1 (kit netlist as a stand-in) at tt with 3x3 tables: sanity against the kit's own
//! library, a Liberty that OpenSTA and OpenROAD read without complaint, the interpolation
//! check passing on our library and catching a damaged copy.
use crate::charz_support as support;

use gatelabs::charz::corner::Corner;
use gatelabs::charz::interpolation::{check_point, segment_midpoint};
use gatelabs::charz::liberty::write_library;
use gatelabs::charz::liberty_reader::{timing_table, Group};
use gatelabs::charz::procedures::TableKind;
use gatelabs::charz::table::TableSize;
use gatelabs::charz::{characterize, CellCharacterization, CharOptions};
use std::path::PathBuf;
use std::sync::OnceLock;

struct Fixture {
    options: CharOptions,
    result: CellCharacterization,
    library: PathBuf,
}

fn fixture() -> &'static Fixture {
    static FIXTURE: OnceLock<Fixture> = OnceLock::new();
    FIXTURE.get_or_init(|| {
        let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("charz_inv");
        let _ = std::fs::remove_dir_all(&dir);
        let options = CharOptions::new(TableSize::Reduced3x3, &dir.join("work"));
        let result = characterize(&support::inv_1(), &Corner::typical(), &options).unwrap();
        println!("inv_1 tt: {:?}", result.timing);
        let library =
            write_library(&dir.join("lib"), &Corner::typical(), &[result.clone()]).unwrap();
        liberty_readback::read_back(&library);
        Fixture {
            options,
            result,
            library,
        }
    })
}

#[test]
fn inverter_is_negative_unate_with_positive_delays_and_caps() {
    let r = &fixture().result;
    let arc = r.arc("A", "Y").expect("A->Y arc");
    assert_eq!(arc.sense.liberty_name(), "negative_unate");
    for table in [&arc.cell_rise, &arc.cell_fall] {
        assert!(
            table.values.iter().flatten().all(|v| v.is_finite()),
            "{table:?}"
        );
        // Delays grow with load in every row (a slow input can make the lightest-load delay negative).
        assert!(
            table
                .values
                .iter()
                .all(|row| row.windows(2).all(|w| w[1] > w[0])),
            "{table:?}"
        );
    }
    for table in [&arc.rise_transition, &arc.fall_transition] {
        assert!(
            table
                .values
                .iter()
                .flatten()
                .all(|v| v.is_finite() && *v > 0.0),
            "{table:?}"
        );
    }
    let cap = &r.input_caps[0];
    assert!(cap.rise_pf > 0.0005 && cap.rise_pf < 0.01, "{cap:?}");
    assert_eq!(r.leakage.len(), 2);
    assert!(
        r.leakage.iter().all(|l| l.power_nw > 0.0),
        "{:?}",
        r.leakage
    );
}

#[test]
fn mid_table_delay_is_within_factor_1_5_of_the_kit() {
    let r = &fixture().result;
    let kit = Group::parse(&std::fs::read_to_string(support::kit_tt_library()).unwrap()).unwrap();
    let arc = r.arc("A", "Y").unwrap();
    for (kind, ours) in [("cell_rise", &arc.cell_rise), ("cell_fall", &arc.cell_fall)] {
        let kit_table = timing_table(&kit, "sky130_fd_sc_hd__inv_1", "Y", "A", kind).unwrap();
        let (slew, load) = (ours.index_1[1], ours.index_2[1]);
        let (theirs, mine) = (kit_table.interpolate(slew, load), ours.values[1][1]);
        println!("{kind} at ({slew} ns, {load} pF): ours {mine:.4} ns, kit {theirs:.4} ns");
        assert!(
            mine / theirs < 1.5 && theirs / mine < 1.5,
            "{kind}: ours {mine}, kit {theirs}"
        );
    }
}

/// The CDL's M cards carry stress parameters (sa/sb/sd) the spice X devices lack, so the
/// delays differ a little; mid-table they must agree within 10 %.
#[test]
fn kit_cdl_m_cards_simulate_like_the_spice_x_devices() {
    let f = fixture();
    let mut from_cdl = support::inv_1();
    from_cdl.netlist =
        gatelabs::tool::sky130a().join("libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl");
    let options = CharOptions::new(TableSize::Reduced3x3, &f.options.work_dir.join("cdl"));
    let cdl = characterize(&from_cdl, &Corner::typical(), &options).unwrap();
    for (spice, m_cards) in [
        (&f.result.arcs[0].cell_fall, &cdl.arcs[0].cell_fall),
        (&f.result.arcs[0].cell_rise, &cdl.arcs[0].cell_rise),
    ] {
        let (x, y) = (spice.values[1][1], m_cards.values[1][1]);
        println!("spice {x:.4} ns, cdl {y:.4} ns");
        assert!((x - y).abs() <= 0.1 * x, "spice {x} vs cdl {y}");
    }
}

#[test]
fn opensta_and_openroad_read_the_library_without_complaint() {
    let f = fixture();
    let name = Corner::typical().library_name();
    support::assert_sta_and_openroad_read_cleanly(&f.library, &name, 1);
}

/// The interpolation check is specified for production (7x7) tables; a 3x3 grid is too coarse
/// for 10 % between its points, so this test characterizes inv_1 at 7x7 (about 3 s).
#[test]
fn interpolation_check_passes_on_a_7x7_library_and_catches_a_halved_table() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("charz_inv_7x7");
    let _ = std::fs::remove_dir_all(&dir);
    let options = CharOptions::new(TableSize::Production7x7, &dir.join("work"));
    let corner = Corner::typical();
    let cell = support::inv_1();
    let result = characterize(&cell, &corner, &options).unwrap();
    println!("inv_1 7x7 tt: {:?}", result.timing);
    let library = write_library(&dir.join("lib"), &corner, &[result.clone()]).unwrap();
    let violations = liberty_readback::transition_violations(&liberty_readback::read_back(&library));
    assert!(violations.is_empty(), "{violations:?}");
    let (slew, load) = (
        segment_midpoint(&result.grid.slews_ns, 3),
        segment_midpoint(&result.grid.loads_pf, 3),
    );
    let mut cell_fall = None;
    for kind in [
        TableKind::CellRise,
        TableKind::CellFall,
        TableKind::RiseTransition,
        TableKind::FallTransition,
    ] {
        let check = check_point(
            &cell, &corner, &library, "A", "Y", None, kind, slew, load, &options,
        )
        .unwrap();
        println!("ours: {check:?} error {:.3}", check.relative_error());
        assert!(check.passes(), "{check:?}");
        if kind == TableKind::CellFall {
            cell_fall = Some(check);
        }
    }

    let mut damaged = result.clone();
    let arc = damaged.arcs.iter_mut().find(|a| a.input == "A").unwrap();
    arc.cell_fall
        .values
        .iter_mut()
        .flatten()
        .for_each(|v| *v /= 2.0);
    let damaged_lib = write_library(&dir.join("damaged"), &corner, &[damaged]).unwrap();
    // The same simulated point against the damaged table.
    let bad = cell_fall.unwrap().against(&cell, &damaged_lib, "A", "Y", None).unwrap();
    println!("damaged: {bad:?} error {:.3}", bad.relative_error());
    assert!(!bad.passes(), "halved table not caught: {bad:?}");
}
