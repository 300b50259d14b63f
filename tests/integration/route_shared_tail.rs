//! xnx2_1's 12-site shared-tail placement (tests/cases/xnx2_1/shared_tail_12):
//! no placement of its 21 columns routed (its README). This one, the closest, must
//! keep failing to route until a router or placement change makes it route, and then be
//! looked at again. Built from its own source alone: it is another circuit than the lab's,
//! which the grader's build refuses before routing (its case in tests/cases/xnx2_1).
use gatelabs::build::CellSources;
use std::path::Path;

#[test]
fn the_shared_tail_placement_of_xnx2_1_still_does_not_route() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/xnx2_1/shared_tail_12");
    let sources = CellSources::find(&folder).unwrap();
    let e = match sources.build() {
        Ok(_) => panic!("shared_tail_12 routes now: look at it again (tests/cases/xnx2_1/shared_tail_12/README.md)"),
        Err(e) => format!("{e:#}"),
    };
    assert!(e.contains("still shares space after negotiating"), "{e}");
}
