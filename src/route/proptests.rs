//! Property tests: on random grids with random blockages and 2-4 nets, each net on a
//! random router (negotiated, maze or track), whatever `route_all` returns passes the
//! independent checker (connected, legal) and is reproducible. The cases come from a fixed
//! seed ([`fixed_seed`]).

use proptest::prelude::*;

use super::check::check;
use super::testkit::{blockage, fixed_seed, pad, problem};
use super::{route_all, Grid, NetSpec, Node, Problem, RLayer, RouterKind, Shape, WireRules};

/// A random node as (ix, iy, on met1), reduced modulo the grid size when built.
type Spot = (usize, usize, bool);

#[derive(Debug, Clone)]
struct Spec {
    nx: usize,
    ny: usize,
    blockages: Vec<Spot>,
    nets: Vec<(Vec<Spot>, u8)>,
    max_ripups: usize,
}

fn spec() -> impl Strategy<Value = Spec> {
    let spot = || (0usize..16, 0usize..16, any::<bool>());
    (
        5usize..13,
        5usize..13,
        prop::collection::vec(spot(), 0..14),
        prop::collection::vec((prop::collection::vec(spot(), 2..=3), 0u8..3), 2..=4),
        0usize..3,
    )
        .prop_map(|(nx, ny, blockages, nets, max_ripups)| Spec {
            nx,
            ny,
            blockages,
            nets,
            max_ripups,
        })
}

fn spaced_from_all(rules: &WireRules, s: &Shape, others: &[Shape]) -> bool {
    others.iter().all(|o| {
        o.layer != s.layer || o.net == s.net || s.rect.is_spaced(&o.rect, rules.space(s.layer))
    })
}

/// Builds the problem, dropping blockages and terminals whose pads would already break
/// spacing (the input must be legal for the property to be meaningful).
fn build(spec: &Spec) -> Problem {
    let grid = Grid::uniform(spec.nx, spec.ny, 340, 240);
    let rules = WireRules::sky130();
    let node = |&(x, y, met1): &Spot| Node {
        layer: if met1 { RLayer::Met1 } else { RLayer::Li1 },
        ix: x % spec.nx,
        iy: y % spec.ny,
    };
    let mut placed: Vec<Shape> = Vec::new();
    let mut nets = Vec::new();
    for (spots, kind) in &spec.nets {
        let index = nets.len();
        let mut terminals: Vec<Node> = Vec::new();
        for t in spots.iter().map(node) {
            let p = pad(&grid, &rules, t, index);
            if !terminals.contains(&t) && spaced_from_all(&rules, &p, &placed) {
                terminals.push(t);
            }
        }
        if terminals.len() >= 2 {
            placed.extend(terminals.iter().map(|&t| pad(&grid, &rules, t, index)));
            let router = match kind {
                0 => RouterKind::Negotiated,
                1 => RouterKind::Maze,
                _ => RouterKind::Track,
            };
            nets.push(NetSpec {
                name: format!("n{index}"),
                terminals,
                router,
                costs: None,
            });
        }
    }
    let mut blockages = Vec::new();
    for b in spec.blockages.iter().map(node) {
        let at = (b.ix, b.iy);
        let shape = blockage(
            b.layer.shape_layer(),
            grid.run_rect(&rules, b.layer, at, at),
        );
        if spaced_from_all(
            &rules,
            &Shape {
                net: Some(usize::MAX),
                ..shape
            },
            &placed,
        ) {
            blockages.push(shape);
        }
    }
    problem(grid, nets, blockages, spec.max_ripups)
}

proptest! {
    #![proptest_config(fixed_seed(200))]

    #[test]
    fn every_negotiated_solution_is_legal_and_reproducible(spec in spec()) {
        let mut p = build(&spec);
        for n in &mut p.nets {
            n.router = RouterKind::Negotiated;
        }
        let first = route_all(&p);
        if let Ok(sol) = &first {
            let violations = check(&p, sol);
            prop_assert!(violations.is_empty(), "{}", violations.iter().map(|v| v.to_string()).collect::<Vec<_>>().join("\n"));
        }
        prop_assert_eq!(route_all(&p), first);
    }

    #[test]
    fn every_solution_is_legal_and_reproducible(spec in spec()) {
        let p = build(&spec);
        match route_all(&p) {
            Ok(sol) => {
                let violations = check(&p, &sol);
                prop_assert!(violations.is_empty(), "{}", violations.iter().map(|v| v.to_string()).collect::<Vec<_>>().join("\n"));
                prop_assert_eq!(sol.per_net.len(), p.nets.len());
                prop_assert!(sol.shapes.iter().all(|s| s.net.is_some_and(|n| n < p.nets.len())));
                prop_assert_eq!(route_all(&p), Ok(sol));
            }
            Err(err) => {
                // Failures name real nets, each once, and are reproducible too.
                prop_assert!(!err.failures.is_empty());
                prop_assert!(err.failures.windows(2).all(|w| w[0].net < w[1].net));
                prop_assert!(err.failures.iter().all(|f| f.net < p.nets.len()));
                prop_assert_eq!(route_all(&p), Err(err));
            }
        }
    }
}

#[test]
fn the_cases_come_from_the_fixed_seed() {
    use proptest::strategy::ValueTree;
    use proptest::test_runner::TestRunner;
    let first = |runner: &mut TestRunner| format!("{:?}", spec().new_tree(runner).unwrap().current());
    let (mut a, mut b) = (TestRunner::new(fixed_seed(1)), TestRunner::new(fixed_seed(1)));
    assert_eq!(first(&mut a), first(&mut b));
    assert!(fixed_seed(1).failure_persistence.is_none());
}
