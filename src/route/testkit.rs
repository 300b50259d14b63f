//! Builders for small routing problems shared by the router and checker tests.

use super::{
    Costs, Grid, NetSpec, Node, Problem, RLayer, Rect, RouterKind, Shape, ShapeLayer, WireRules,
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
