//! Builders for small routing problems shared by the router and checker tests, and the
//! fixed-seed configuration of their property tests.

use proptest::test_runner::{Config as ProptestConfig, RngAlgorithm, RngSeed};

use super::{
    Costs, Grid, NetSpec, Node, Problem, RLayer, Rect, RouterKind, Shape, ShapeLayer, Solution,
    WireRules,
};

pub fn li(ix: usize, iy: usize) -> Node {
    Node {
        layer: RLayer::Li1,
        ix,
        iy,
    }
}

pub fn net(name: &str, router: RouterKind, terminals: &[Node]) -> NetSpec {
    NetSpec {
        name: name.to_string(),
        terminals: terminals.to_vec(),
        router,
        costs: None,
    }
}

/// The contact pad of a terminal: a wire-width square of its layer, owned by `net`.
pub fn pad(grid: &Grid, rules: &WireRules, t: Node, net: usize) -> Shape {
    let rect = grid.run_rect(rules, t.layer, (t.ix, t.iy), (t.ix, t.iy));
    Shape {
        layer: t.layer.shape_layer(),
        rect,
        net: Some(net),
    }
}

pub fn blockage(layer: ShapeLayer, rect: Rect) -> Shape {
    Shape {
        layer,
        rect,
        net: None,
    }
}

/// A blockage over the whole grid on one layer (vias then become impossible too).
pub fn layer_blocked(grid: &Grid, layer: ShapeLayer) -> Shape {
    blockage(layer, grid.bounds().expand(1000))
}

/// A problem on `grid` with SKY130 rules, default costs, a pad under every terminal and
/// the given blockages.
pub fn problem(
    grid: Grid,
    nets: Vec<NetSpec>,
    blockages: Vec<Shape>,
    max_ripups: usize,
) -> Problem {
    let rules = WireRules::sky130();
    let mut fixed = blockages;
    for (i, n) in nets.iter().enumerate() {
        fixed.extend(n.terminals.iter().map(|&t| pad(&grid, &rules, t, i)));
    }
    Problem {
        grid,
        fixed,
        nets,
        costs: Costs::default(),
        rules,
        max_ripups,
    }
}

/// One net drawn as a hook: a left bar, a bottom bar, a post rising from its right end
/// and an arm from the left bar whose corner comes 70 nm from the post's corner on
/// both axes (the li.3 pinch both decks flagged in fa16_1; the checker used to exempt
/// every same-net pair). Returns the problem, the wiring and the arm's index.
pub fn corner_hook() -> (Problem, Solution, usize) {
    let p = problem(
        Grid::uniform(4, 4, 340, 340),
        vec![net("A", RouterKind::Maze, &[li(0, 0)])],
        vec![],
        0,
    );
    let wire = |x0, y0, x1, y1| Shape {
        layer: ShapeLayer::Li1,
        rect: Rect::new(x0, y0, x1, y1),
        net: Some(0),
    };
    let shapes = vec![
        wire(-85, -85, 85, 800),
        wire(-85, -85, 470, 85),
        wire(300, -85, 470, 400),
        wire(-85, 470, 230, 640),
    ];
    (
        p,
        Solution {
            shapes,
            per_net: Vec::new(),
        },
        3,
    )
}

/// Seed of every router property test (README, "Seeds").
pub const PROPTEST_SEED: u64 = 0x6761_7465_6c61_6273;

/// A property test's configuration: `cases` cases drawn by ChaCha from [`PROPTEST_SEED`],
/// so every run, here or in CI, tries the same inputs; no failure-persistence file is
/// written into the tree (a failure prints its shrunk input), and no PROPTEST_* variable
/// changes the fixed seed, the case count, a time limit or forking, since each is set here.
pub fn fixed_seed(cases: u32) -> ProptestConfig {
    ProptestConfig {
        cases,
        rng_algorithm: RngAlgorithm::ChaCha,
        rng_seed: RngSeed::Fixed(PROPTEST_SEED),
        failure_persistence: None,
        fork: false,
        timeout: 0,
        max_shrink_time: 0,
        ..ProptestConfig::default()
    }
}
