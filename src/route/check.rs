//! Independent legality check of a routing [`Solution`] against its [`Problem`]: spacing
//! between nets and between one net's wires meeting corner to corner across an open gap
//! (conservative rule: one axis alone must clear the spacing), blockages,
//! connectivity of every net's terminals, and minimum area of each wired piece.
//!
//! It deliberately shares no geometry code with the routers (only the plain data types),
//! so a router bug cannot hide itself by being repeated here.

use std::fmt;

use super::{Node, Problem, RLayer, Rect, Shape, ShapeLayer, Solution};

/// One broken rule.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Violation {
    /// Two shapes on one layer closer than its spacing (at least one is a routed wire).
    Spacing {
        layer: ShapeLayer,
        a: Shape,
        b: Shape,
    },
    /// A routed shape overlaps a blockage.
    Blockage { wire: Shape, blockage: Rect },
    /// A routed shape without a net.
    Unowned { wire: Shape },
    /// A terminal not connected to the net's first terminal.
    Disconnected { net: usize, terminal: Node },
    /// A connected piece of a net's wiring below the layer's minimum area.
    MinArea {
        net: usize,
        layer: ShapeLayer,
        area: i64,
    },
}

impl fmt::Display for Violation {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let net = |s: &Shape| s.net.map_or("blockage".to_string(), |n| format!("net {n}"));
        match self {
            Violation::Spacing { layer, a, b } => {
                write!(
                    f,
                    "{layer} spacing: {} {} too close to {} {}",
                    net(a),
                    a.rect,
                    net(b),
                    b.rect
                )
            }
            Violation::Blockage { wire, blockage } => {
                write!(
                    f,
                    "{} {} {} overlaps blockage {blockage}",
                    wire.layer,
                    net(wire),
                    wire.rect
                )
            }
            Violation::Unowned { wire } => {
                write!(f, "{} wire {} has no net", wire.layer, wire.rect)
            }
            Violation::Disconnected { net, terminal } => {
                write!(f, "net {net}: terminal {terminal} not connected")
            }
            Violation::MinArea { net, layer, area } => write!(
                f,
                "net {net}: {layer} piece of {area} nm^2 below minimum area"
            ),
        }
    }
}

/// Every rule `solution` breaks; empty when it is legal.
pub fn check(problem: &Problem, solution: &Solution) -> Vec<Violation> {
    let mut found: Vec<Violation> = solution
        .shapes
        .iter()
        .filter(|s| s.net.is_none())
        .map(|&wire| Violation::Unowned { wire })
        .collect();
    found.extend(spacing(problem, solution));
    for net in 0..problem.nets.len() {
        found.extend(connectivity(problem, solution, net));
        found.extend(min_area(problem, solution, net));
    }
    found
}

fn space_of(problem: &Problem, layer: ShapeLayer) -> i64 {
    match layer {
        ShapeLayer::Li1 => problem.rules.li_space,
        ShapeLayer::Mcon => problem.rules.mcon_space,
        ShapeLayer::Met1 => problem.rules.met1_space,
    }
}

/// Signed gap along each axis (negative when the projections overlap).
fn gaps(a: &Rect, b: &Rect) -> (i64, i64) {
    (
        (b.x0 - a.x1).max(a.x0 - b.x1),
        (b.y0 - a.y1).max(a.y0 - b.y1),
    )
}

fn spacing(problem: &Problem, solution: &Solution) -> Vec<Violation> {
    // (shape, routed) sorted by left edge, so a sweep stops once x alone clears spacing.
    let mut all: Vec<(Shape, bool)> = problem.fixed.iter().map(|&s| (s, false)).collect();
    all.extend(solution.shapes.iter().map(|&s| (s, true)));
    all.sort_by_key(|(s, _)| (s.rect.x0, s.rect.y0));
    let reach = [ShapeLayer::Li1, ShapeLayer::Mcon, ShapeLayer::Met1]
        .map(|l| space_of(problem, l))
        .into_iter()
        .max()
        .unwrap_or(0);
    let mut found = Vec::new();
    for (i, &(a, a_routed)) in all.iter().enumerate() {
        for &(b, b_routed) in &all[i + 1..] {
            if b.rect.x0 - a.rect.x1 >= reach {
                break;
            }
            if a.layer != b.layer || !(a_routed || b_routed) {
                continue;
            }
            let (xg, yg) = gaps(&a.rect, &b.rect);
            let same_net = a.net.is_some() && a.net == b.net;
            let space = space_of(problem, a.layer);
            // Same-net wires merge, except distinct mcon cuts, which keep mcon spacing, and
            // two wires meeting corner to corner across an open gap: the decks check
            // spacing inside one polygon too. (Gaps where the two face each other are
            // closed by the builder's notch fill.)
            let exempt = same_net
                && (a.layer != ShapeLayer::Mcon || a.rect == b.rect)
                && !open_corner_gap(problem, solution, &a, &b, space);
            if !exempt && xg < space && yg < space {
                found.push(Violation::Spacing {
                    layer: a.layer,
                    a,
                    b,
                });
            }
            let blockage = if a.net.is_none() {
                Some((b, a))
            } else if b.net.is_none() {
                Some((a, b))
            } else {
                None
            };
            if let Some((wire, block)) = blockage {
                if xg < 0 && yg < 0 {
                    found.push(Violation::Blockage {
                        wire,
                        blockage: block.rect,
                    });
                }
            }
        }
    }
    found
}

/// Whether same-net wires `a` and `b` meet corner to corner (touching at a point or apart
/// on both axes, closer than `space` on both) with the gap between those corners not
/// entirely covered by the net's other shapes on that layer.
fn open_corner_gap(
    problem: &Problem,
    solution: &Solution,
    a: &Shape,
    b: &Shape,
    space: i64,
) -> bool {
    let (xg, yg) = gaps(&a.rect, &b.rect);
    if a.layer == ShapeLayer::Mcon || xg < 0 || yg < 0 || xg >= space || yg >= space {
        return false;
    }
    let gap = Rect {
        x0: a.rect.x1.min(b.rect.x1),
        x1: a.rect.x0.max(b.rect.x0),
        y0: a.rect.y1.min(b.rect.y1),
        y1: a.rect.y0.max(b.rect.y0),
    };
    let net = a.net.expect("same-net pairs have a net");
    let covers: Vec<Rect> = net_shapes(problem, solution, net)
        .into_iter()
        .filter(|(s, _)| s.layer == a.layer)
        .map(|(s, _)| s.rect)
        .collect();
    if xg == 0 || yg == 0 {
        // A gap without area (touching corners or a zero-width slot) is closed only by a
        // shape reaching past it on every side.
        return !covers
            .iter()
            .any(|r| r.x0 < gap.x0 && gap.x1 < r.x1 && r.y0 < gap.y0 && gap.y1 < r.y1);
    }
    let clipped: Vec<Rect> = covers
        .iter()
        .filter(|r| r.x0 < gap.x1 && gap.x0 < r.x1 && r.y0 < gap.y1 && gap.y0 < r.y1)
        .map(|r| Rect {
            x0: r.x0.max(gap.x0),
            x1: r.x1.min(gap.x1),
            y0: r.y0.max(gap.y0),
            y1: r.y1.min(gap.y1),
        })
        .collect();
    covered_area(&clipped) < xg * yg
}

/// The net's shapes (fixed and routed), with whether each is routed.
fn net_shapes(problem: &Problem, solution: &Solution, net: usize) -> Vec<(Shape, bool)> {
    let fixed = problem.fixed.iter().map(|&s| (s, false));
    let routed = solution.shapes.iter().map(|&s| (s, true));
    fixed
        .chain(routed)
        .filter(|(s, _)| s.net == Some(net))
        .collect()
}

/// Same-layer shapes connect when they share an edge or area; an mcon connects to the
/// li1 and met1 shapes it overlaps.
fn connected(a: &Shape, b: &Shape) -> bool {
    let ox = a.rect.x1.min(b.rect.x1) - a.rect.x0.max(b.rect.x0);
    let oy = a.rect.y1.min(b.rect.y1) - a.rect.y0.max(b.rect.y0);
    if a.layer == b.layer {
        ox >= 0 && oy >= 0 && (ox > 0 || oy > 0)
    } else {
        (a.layer == ShapeLayer::Mcon || b.layer == ShapeLayer::Mcon) && ox > 0 && oy > 0
    }
}

/// Component number of each shape, by flood fill.
fn components(shapes: &[Shape]) -> Vec<usize> {
    let mut label = vec![usize::MAX; shapes.len()];
    for start in 0..shapes.len() {
        if label[start] != usize::MAX {
            continue;
        }
        label[start] = start;
        let mut stack = vec![start];
        while let Some(i) = stack.pop() {
            for j in 0..shapes.len() {
                if label[j] == usize::MAX && connected(&shapes[i], &shapes[j]) {
                    label[j] = start;
                    stack.push(j);
                }
            }
        }
    }
    label
}

fn connectivity(problem: &Problem, solution: &Solution, net: usize) -> Vec<Violation> {
    let shapes: Vec<Shape> = net_shapes(problem, solution, net)
        .into_iter()
        .map(|(s, _)| s)
        .collect();
    let label = components(&shapes);
    let grid = &problem.grid;
    let component_of = |t: &Node| {
        let (x, y) = (grid.xs[t.ix], grid.ys[t.iy]);
        let layer = match t.layer {
            RLayer::Li1 => ShapeLayer::Li1,
            RLayer::Met1 => ShapeLayer::Met1,
        };
        shapes
            .iter()
            .position(|s| {
                s.layer == layer
                    && s.rect.x0 <= x
                    && x <= s.rect.x1
                    && s.rect.y0 <= y
                    && y <= s.rect.y1
            })
            .map(|i| label[i])
    };
    let terminals = &problem.nets[net].terminals;
    let Some(first) = terminals.first() else {
        return Vec::new();
    };
    let home = component_of(first);
    terminals
        .iter()
        .filter(|t| home.is_none() || component_of(t) != home)
        .map(|&terminal| Violation::Disconnected { net, terminal })
        .collect()
}

/// Exact area of a union of rectangles: sum of covered cells of the grid of all edges.
fn covered_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let mut area = 0;
    for i in 1..xs.len() {
        for j in 1..ys.len() {
            let (cx, cy) = (xs[i - 1], ys[j - 1]);
            if rects
                .iter()
                .any(|r| r.x0 <= cx && cx < r.x1 && r.y0 <= cy && cy < r.y1)
            {
                area += (xs[i] - cx) * (ys[j] - cy);
            }
        }
    }
    area
}

fn min_area(problem: &Problem, solution: &Solution, net: usize) -> Vec<Violation> {
    let mut found = Vec::new();
    let all = net_shapes(problem, solution, net);
    for (layer, min) in [
        (ShapeLayer::Li1, problem.rules.li_min_area),
        (ShapeLayer::Met1, problem.rules.met1_min_area),
    ] {
        let on_layer: Vec<(Shape, bool)> = all
            .iter()
            .copied()
            .filter(|(s, _)| s.layer == layer)
            .collect();
        let shapes: Vec<Shape> = on_layer.iter().map(|(s, _)| *s).collect();
        let label = components(&shapes);
        let mut pieces: Vec<usize> = on_layer
            .iter()
            .zip(&label)
            .filter(|((_, routed), _)| *routed)
            .map(|(_, &l)| l)
            .collect();
        pieces.sort_unstable();
        pieces.dedup();
        for piece in pieces {
            let rects: Vec<Rect> = shapes
                .iter()
                .zip(&label)
                .filter(|(_, &l)| l == piece)
                .map(|(s, _)| s.rect)
                .collect();
            let area = covered_area(&rects);
            if area < min {
                found.push(Violation::MinArea { net, layer, area });
            }
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::super::testkit::{blockage, corner_hook, li, net, problem};
    use super::super::{route_all, Grid, RouterKind::Maze};
    use super::*;

    /// Net A straight along row 2 on li1; net B up column 3, over A on met1 with two vias.
    fn routed() -> (Problem, Solution) {
        let nets = vec![
            net("A", Maze, &[li(0, 2), li(6, 2)]),
            net("B", Maze, &[li(3, 0), li(3, 4)]),
        ];
        let p = problem(Grid::uniform(7, 5, 340, 340), nets, vec![], 0);
        let sol = route_all(&p).unwrap();
        assert_eq!(check(&p, &sol), vec![]);
        (p, sol)
    }

    fn find(sol: &Solution, net: usize, layer: ShapeLayer) -> usize {
        sol.shapes
            .iter()
            .position(|s| s.net == Some(net) && s.layer == layer)
            .unwrap()
    }

    #[test]
    fn reports_a_wire_moved_next_to_another_net() {
        let (p, mut sol) = routed();
        let i = find(&sol, 1, ShapeLayer::Li1);
        // 50 nm below A's wire (y 595..765), well under li1 spacing.
        sol.shapes[i].rect = Rect::new(935, 375, 1105, 545);
        let found = check(&p, &sol);
        assert!(
            found.iter().any(
                |v| matches!(v, Violation::Spacing { layer: ShapeLayer::Li1, a, b }
                if a.net.zip(b.net).is_some_and(|(x, y)| x != y))
            ),
            "{found:?}"
        );
    }

    #[test]
    fn reports_a_removed_segment_as_disconnected() {
        let (p, mut sol) = routed();
        sol.shapes.remove(find(&sol, 1, ShapeLayer::Met1));
        let found = check(&p, &sol);
        assert!(
            found.contains(&Violation::Disconnected {
                net: 1,
                terminal: li(3, 4)
            }),
            "{found:?}"
        );
    }

    #[test]
    fn reports_a_piece_below_minimum_area() {
        let (p, mut sol) = routed();
        sol.shapes.push(Shape {
            layer: ShapeLayer::Li1,
            rect: Rect::square(2040, 1360, 170),
            net: Some(1),
        });
        assert_eq!(
            check(&p, &sol),
            vec![Violation::MinArea {
                net: 1,
                layer: ShapeLayer::Li1,
                area: 170 * 170
            }]
        );
    }

    #[test]
    fn reports_a_wire_over_a_blockage() {
        let (mut p, sol) = routed();
        let over_a = Rect::new(1000, 600, 1100, 700);
        p.fixed.push(blockage(ShapeLayer::Li1, over_a));
        let found = check(&p, &sol);
        assert!(
            found
                .iter()
                .any(|v| matches!(v, Violation::Blockage { blockage, .. } if *blockage == over_a)),
            "{found:?}"
        );
    }

    #[test]
    fn reports_crowded_cuts_of_one_net() {
        let (p, mut sol) = routed();
        let cut = sol.shapes[find(&sol, 1, ShapeLayer::Mcon)];
        let moved = Rect {
            x0: cut.rect.x0 + 300,
            x1: cut.rect.x1 + 300,
            ..cut.rect
        };
        sol.shapes.push(Shape { rect: moved, ..cut });
        let found = check(&p, &sol);
        assert!(
            found.iter().any(|v| matches!(
                v,
                Violation::Spacing {
                    layer: ShapeLayer::Mcon,
                    ..
                }
            )),
            "{found:?}"
        );
    }

    #[test]
    fn reports_same_net_corners_pinching_an_open_gap() {
        let (p, sol, arm) = corner_hook();
        let found = check(&p, &sol);
        assert!(
            found.iter().any(
                |v| matches!(v, Violation::Spacing { layer: ShapeLayer::Li1, a, b }
                if *a == sol.shapes[arm] || *b == sol.shapes[arm])
            ),
            "{found:?}"
        );
    }

    #[test]
    fn accepts_same_net_corners_whose_gap_is_filled() {
        let (p, mut sol, _) = corner_hook();
        sol.shapes.push(Shape {
            layer: ShapeLayer::Li1,
            // Overlaps the arm and the post and covers the gap between their corners.
            rect: Rect::new(200, 370, 330, 500),
            net: Some(0),
        });
        assert_eq!(check(&p, &sol), vec![]);
    }

    #[test]
    fn reports_a_wire_without_a_net() {
        let (p, mut sol) = routed();
        let i = find(&sol, 0, ShapeLayer::Li1);
        sol.shapes[i].net = None;
        let found = check(&p, &sol);
        assert!(
            found.contains(&Violation::Unowned {
                wire: sol.shapes[i]
            }),
            "{found:?}"
        );
    }
}
