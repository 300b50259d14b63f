//! Minimum-area repair: every connected li1 or met1 piece of a net's wiring (with the
//! net's fixed shapes it touches) must reach the layer's minimum area; short pieces grow
//! one legal grid step at a time.

use std::collections::BTreeSet;

use super::error::{Blockers, FailReason, NetFailure};
use super::geom::{union_area, At};
use super::state::{RouteState, Run, Via, Wiring};
use super::{Problem, RLayer, Rect};

/// Upper bound on added steps per net; a piece needing more is hopelessly boxed in.
const MAX_EXTENSIONS: usize = 32;

/// One rectangle of a piece, and the grid nodes it sits on (none for fixed shapes).
struct Part {
    rect: Rect,
    nodes: Vec<At>,
}

/// Extends `wiring` until every piece meets minimum area, or explains why it cannot.
pub(crate) fn meet_min_area(
    state: &RouteState,
    problem: &Problem,
    net: usize,
    wiring: &mut Wiring,
    vias: &[Via],
) -> Result<(), NetFailure> {
    let mut added = 0;
    for layer in [RLayer::Li1, RLayer::Met1] {
        while let Some(nodes) = short_piece(state, problem, net, wiring, vias, layer) {
            let stuck = |blockers| NetFailure::new(net, FailReason::MinArea(layer), blockers);
            if added == MAX_EXTENSIONS {
                return Err(stuck(Blockers::default()));
            }
            wiring
                .runs
                .push(extension(state, net, layer, &nodes).map_err(stuck)?);
            added += 1;
        }
    }
    Ok(())
}

/// The grid nodes of the first wired piece on `layer` below minimum area, if any.
fn short_piece(
    state: &RouteState,
    problem: &Problem,
    net: usize,
    wiring: &Wiring,
    vias: &[Via],
    layer: RLayer,
) -> Option<BTreeSet<At>> {
    let (grid, rules) = (state.grid(), state.rules());
    let mut parts: Vec<Part> = wiring
        .runs
        .iter()
        .filter(|r| r.layer == layer)
        .map(|r| Part {
            rect: grid.run_rect(rules, layer, r.from, r.to),
            nodes: r.nodes().collect(),
        })
        .collect();
    let via_part = match layer {
        RLayer::Li1 => 0,
        RLayer::Met1 => 2,
    };
    parts.extend(vias.iter().map(|v| Part {
        rect: grid.via_shapes(rules, v.at, v.pad_along_x, net)[via_part].rect,
        nodes: vec![v.at],
    }));
    let wired = parts.len();
    parts.extend(
        problem
            .fixed
            .iter()
            .filter(|s| s.net == Some(net) && s.layer == layer.shape_layer())
            .map(|s| Part {
                rect: s.rect,
                nodes: Vec::new(),
            }),
    );
    let piece_of = components(&parts);
    let pieces: BTreeSet<usize> = piece_of[..wired].iter().copied().collect();
    pieces.into_iter().find_map(|piece| {
        let members: Vec<&Part> = parts
            .iter()
            .zip(&piece_of)
            .filter(|(_, &p)| p == piece)
            .map(|(part, _)| part)
            .collect();
        let rects: Vec<Rect> = members.iter().map(|p| p.rect).collect();
        (union_area(&rects) < rules.min_area(layer)).then(|| {
            members
                .iter()
                .flat_map(|p| p.nodes.iter().copied())
                .collect()
        })
    })
}

/// Connected-component label of each part (touching rectangles connect).
fn components(parts: &[Part]) -> Vec<usize> {
    let mut label: Vec<usize> = (0..parts.len()).collect();
    fn root(label: &mut [usize], mut i: usize) -> usize {
        while label[i] != i {
            label[i] = label[label[i]];
            i = label[i];
        }
        i
    }
    for i in 0..parts.len() {
        for j in 0..i {
            if parts[i].rect.touches(&parts[j].rect) {
                let (a, b) = (root(&mut label, i), root(&mut label, j));
                label[a.max(b)] = a.min(b);
            }
        }
    }
    (0..parts.len()).map(|i| root(&mut label, i)).collect()
}

/// The first legal one-step run from the piece to a node outside it.
fn extension(
    state: &RouteState,
    net: usize,
    layer: RLayer,
    nodes: &BTreeSet<At>,
) -> Result<Run, Blockers> {
    let (nx, ny) = (state.grid().nx(), state.grid().ny());
    let mut blockers = Blockers::default();
    for &at in nodes {
        let steps = [
            (at.0 + 1 < nx).then(|| (at.0 + 1, at.1)),
            at.0.checked_sub(1).map(|x| (x, at.1)),
            (at.1 + 1 < ny).then(|| (at.0, at.1 + 1)),
            at.1.checked_sub(1).map(|y| (at.0, y)),
        ];
        for next in steps.into_iter().flatten().filter(|n| !nodes.contains(n)) {
            if state.run_clear(layer, at, next, net) {
                return Ok(Run {
                    layer,
                    from: at,
                    to: next,
                });
            }
            state.collect_run_blockers(layer, at, next, net, &mut blockers);
        }
    }
    Err(blockers)
}
