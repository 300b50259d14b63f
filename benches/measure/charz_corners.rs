//! Production benchmark (`charz_corners`; `scripts/charz/bench.sh` runs it): inv_1,
//! nand2_1 and mux2i_1 stand-ins at all nine corners with 7x7 tables in parallel, per-job
//! times with ngspice's simulation share, nine libraries read cleanly by OpenSTA and
//! OpenROAD, and the interpolation check on every arc at tt.
use crate::charz_support as support;

use gatelabs::charz::corner::Corner;
use gatelabs::charz::interpolation::{check_point, segment_midpoint};
use gatelabs::charz::procedures::TableKind;
use gatelabs::charz::runner::{all_jobs, characterize_all, totals, write_libraries};
use gatelabs::charz::table::TableSize;
use gatelabs::charz::CharOptions;
use std::path::PathBuf;
use std::time::Instant;

/// About a minute on 8 cores.
pub fn all_corners_7x7_benchmark() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("charz_bench");
    let _ = std::fs::remove_dir_all(&dir);
    let options = CharOptions::new(TableSize::Production7x7, &dir.join("work"));
    let cells = [support::inv_1(), support::nand2_1(), support::mux2i_1()];
    let start = Instant::now();
    let outcomes = characterize_all(&all_jobs(&cells, &Corner::all()), &options).unwrap();
    println!("{}", totals(&outcomes));
    println!(
        "all jobs: {:.1} s wall on {} threads",
        start.elapsed().as_secs_f64(),
        rayon::current_num_threads()
    );
    let libraries = write_libraries(&dir.join("lib"), &outcomes).unwrap();
    assert_eq!(libraries.len(), 9);
    for library in &libraries {
        let violations = liberty_readback::transition_violations(&liberty_readback::read_back(library));
        assert!(violations.is_empty(), "{violations:?}");
        let name = library.file_stem().unwrap().to_str().unwrap();
        support::assert_sta_and_openroad_read_cleanly(library, name, 3);
    }
    let tt = Corner::typical();
    let library = dir.join("lib").join(tt.library_file_name());
    for o in outcomes.iter().filter(|o| o.corner == tt) {
        let c = o.result.as_ref().unwrap();
        let (slew, load) = (
            segment_midpoint(&c.grid.slews_ns, 3),
            segment_midpoint(&c.grid.loads_pf, 3),
        );
        for arc in &c.arcs {
            for kind in [
                TableKind::CellRise,
                TableKind::CellFall,
                TableKind::RiseTransition,
                TableKind::FallTransition,
            ] {
                let check = check_point(
                    &c.cell,
                    &tt,
                    &library,
                    &arc.input,
                    &arc.output,
                    arc.when.as_ref(),
                    kind,
                    slew,
                    load,
                    &options,
                )
                .unwrap();
                println!(
                    "{} {}->{} {:?}: error {:.3}",
                    c.cell.name,
                    arc.input,
                    arc.output,
                    kind,
                    check.relative_error()
                );
                assert!(check.passes(), "{check:?}");
            }
        }
    }
}
