//! Regression of a router legality hole: fa16_1 (tests/cases/route_fa16_1, a withdrawn
//! full adder) routed in the order B H A CIN COUT HN SUM once left two HN li1 wires
//! meeting corner to corner 0.07 x 0.09 um apart. The router's checker exempted every
//! same-net pair, so the build passed while Magic drc(full) and the kit deck flagged li.3.
//! The router now closes such a pinch with a patch, refusing (FailReason::CornerPinch) only
//! where the patch would crowd another net; that refusal and its message are unit tests in
//! src/route/corners.rs. Here nothing crowds the patch and every script order of fa16_1 that
//! reaches the restarts routes (docs/bench/routers.md), so this order must route: every net
//! wired, and the cell clean in both decks (tap | cell | tap). Slow tool test: about 10 s.
use gatelabs::build::CellSources;
use gatelabs::signoff::{self, klayout_drc, magic_drc, tap_wrap};
use std::path::Path;


#[test]
fn fa16_1_in_the_pinching_order_routes_legally() {
    let src = CellSources::new(
        &Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/route_fa16_1/fa16_1"),
    );
    let built = src
        .build()
        .unwrap_or_else(|e| panic!("fa16_1 in the pinching order must route: {e:#}"));
    let mut routed: Vec<&str> = built.routes.iter().map(|r| r.name.as_str()).collect();
    routed.sort_unstable();
    assert_eq!(routed, ["A", "B", "CIN", "COUT", "H", "HN", "SUM", "VGND", "VPWR"]);
    assert!(built.routes.iter().all(|r| r.length > 0), "{:?}", built.routes);
    let dir = signoff::build_dir("test").join("route_corner_pinch");
    built.write_views("fa16_1", &dir).unwrap();
    let placed = tap_wrap(
        &dir.join("fa16_1.gds"),
        "gatelabs__fa16_1",
        &dir.join("tap.gds"),
    )
    .unwrap();
    let magic = magic_drc(&placed.gds, &placed.top, &dir.join("magic")).unwrap();
    let klayout = klayout_drc(&placed.gds, &placed.top, &dir.join("klayout")).unwrap();
    assert!(magic.is_clean(), "magic:\n{}", magic.summary());
    assert!(klayout.is_clean(), "klayout:\n{}", klayout.summary());
}
