//! Closing same-net corner pinches after routing. Two wires of one net that meet corner
//! to corner, closer than the layer spacing on both axes, leave an open gap inside one
//! polygon, which Magic and the kit deck flag as spacing (li.3 / m1.2) like any other.
//! The routers' spacing index exempts same-net shapes, so such pinches are closed here
//! with a wire-wide patch over the gap, drawn only where it keeps spacing from every
//! other net and blockage.

use super::{
    geom::union_area, Blockers, FailReason, NetFailure, Problem, Rect, Shape, ShapeLayer, Solution,
};

/// Snap up to the 5 nm manufacturing grid.
fn up5(v: i64) -> i64 {
    (v + 4).div_euclid(5) * 5
}

/// The gap between the corners of `a` and `b` when they pinch one (apart or touching on
/// both axes, closer than `space` on both).
fn corner_gap(a: &Rect, b: &Rect, space: i64) -> Option<Rect> {
    let xg = (b.x0 - a.x1).max(a.x0 - b.x1);
    let yg = (b.y0 - a.y1).max(a.y0 - b.y1);
    if xg < 0 || yg < 0 || xg >= space || yg >= space {
        return None;
    }
    Some(Rect {
        x0: a.x1.min(b.x1),
        x1: a.x0.max(b.x0),
        y0: a.y1.min(b.y1),
        y1: a.y0.max(b.y0),
    })
}

/// Whether the net's shapes on the layer leave part of `gap` open (a gap without area is
/// closed only by a shape reaching past it on every side).
fn is_open(gap: &Rect, own: &[Rect]) -> bool {
    if gap.x0 == gap.x1 || gap.y0 == gap.y1 {
        return !own
            .iter()
            .any(|r| r.x0 < gap.x0 && gap.x1 < r.x1 && r.y0 < gap.y0 && gap.y1 < r.y1);
    }
    let clipped: Vec<Rect> = own
        .iter()
        .filter(|r| r.x0 < gap.x1 && gap.x0 < r.x1 && r.y0 < gap.y1 && gap.y0 < r.y1)
        .map(|r| Rect {
            x0: r.x0.max(gap.x0),
            x1: r.x1.min(gap.x1),
            y0: r.y0.max(gap.y0),
            y1: r.y1.min(gap.y1),
        })
        .collect();
    union_area(&clipped) < (gap.x1 - gap.x0) * (gap.y1 - gap.y0)
}

/// A patch over `gap` at least `width` wide on each axis, reaching at least 5 nm into
/// both corners' wires.
fn patch(gap: &Rect, width: i64) -> Rect {
    let grow_x = up5((width - (gap.x1 - gap.x0)).max(10) / 2);
    let grow_y = up5((width - (gap.y1 - gap.y0)).max(10) / 2);
    Rect::new(
        gap.x0 - grow_x,
        gap.y0 - grow_y,
        gap.x1 + grow_x,
        gap.y1 + grow_y,
    )
}

/// Close every same-net corner pinch that involves a routed wire on li1 or met1, where
/// the patch keeps spacing from other nets and blockages. Returns one failure per net
/// left with a pinch that cannot be closed (its first such gap), naming the nets in the way.
pub(crate) fn close_corner_gaps(problem: &Problem, solution: &mut Solution) -> Vec<NetFailure> {
    let mut stuck: Vec<NetFailure> = Vec::new();
    let rules = &problem.rules;
    for (layer, width) in [
        (ShapeLayer::Li1, rules.li_width),
        (ShapeLayer::Met1, rules.met1_width),
    ] {
        let space = rules.space(layer);
        // Each patch can open a new pinch with the net's other shapes, so repeat; every
        // round closes at least one gap, and gaps are finite.
        for _round in 0..64 {
            let fixed = problem.fixed.iter().map(|s| (*s, false));
            let routed = solution.shapes.iter().map(|s| (*s, true));
            let on_layer: Vec<(Shape, bool)> = fixed
                .chain(routed)
                .filter(|(s, _)| s.layer == layer)
                .collect();
            let mut added = None;
            stuck.clear();
            'pairs: for (i, &(a, a_routed)) in on_layer.iter().enumerate() {
                for &(b, b_routed) in &on_layer[i + 1..] {
                    let Some(net) = a.net.filter(|_| a.net == b.net && (a_routed || b_routed))
                    else {
                        continue;
                    };
                    let Some(gap) = corner_gap(&a.rect, &b.rect, space) else {
                        continue;
                    };
                    let own: Vec<Rect> = on_layer
                        .iter()
                        .filter(|(s, _)| s.net == Some(net))
                        .map(|(s, _)| s.rect)
                        .collect();
                    if !is_open(&gap, &own) {
                        continue;
                    }
                    let fill = patch(&gap, width);
                    let mut blockers = Blockers::default();
                    for (s, routed) in on_layer.iter().filter(|(s, _)| s.net != Some(net)) {
                        if !fill.is_spaced(&s.rect, space) {
                            match (s.net, routed) {
                                (None, _) => blockers.blockages.insert((layer, s.rect)),
                                (Some(n), false) => blockers.pins.insert(n),
                                (Some(n), true) => blockers.wires.insert(n),
                            };
                        }
                    }
                    if blockers == Blockers::default() {
                        added = Some(Shape {
                            layer,
                            rect: fill,
                            net: Some(net),
                        });
                        break 'pairs;
                    }
                    if !stuck.iter().any(|f| f.net == net) {
                        stuck.push(NetFailure::new(
                            net,
                            FailReason::CornerPinch(layer, gap),
                            blockers,
                        ));
                    }
                }
            }
            match added {
                Some(s) => solution.shapes.push(s),
                None => break,
            }
        }
        if !stuck.is_empty() {
            return stuck;
        }
    }
    stuck
}

#[cfg(test)]
mod tests {
    use super::super::check::check;
    use super::super::testkit::{corner_hook, net};
    use super::super::{RouteError, RouterKind};
    use super::*;

    /// The hook's pinch between the arm's corner and the post's.
    const HOOK_GAP: Rect = Rect {
        x0: 230,
        y0: 400,
        x1: 300,
        y1: 470,
    };

    #[test]
    fn a_pinch_with_room_for_its_patch_is_closed() {
        let (p, mut sol, _) = corner_hook();
        assert!(!check(&p, &sol).is_empty(), "the hook must pinch before closing");
        assert_eq!(close_corner_gaps(&p, &mut sol), vec![]);
        let added = sol.shapes.last().unwrap();
        assert_eq!(added.rect, patch(&HOOK_GAP, p.rules.li_width));
        assert_eq!(check(&p, &sol), vec![]);
    }

    #[test]
    fn a_pinch_whose_patch_would_crowd_another_net_is_refused_naming_it() {
        let (mut p, mut sol, _) = corner_hook();
        // Net B's pin keeps li1 spacing from every wire of A (170 nm from the arm and the
        // post) but is 50 nm from the patch on both axes.
        p.nets.push(net("B", RouterKind::Maze, &[]));
        let pin = Rect::new(400, 570, 570, 740);
        p.fixed.push(Shape {
            layer: ShapeLayer::Li1,
            rect: pin,
            net: Some(1),
        });
        let before = sol.clone();
        let failures = close_corner_gaps(&p, &mut sol);
        assert_eq!(sol, before, "a refused pinch draws nothing");
        assert_eq!(failures.len(), 1, "{failures:?}");
        let failure = &failures[0];
        assert_eq!(failure.net, 0);
        assert_eq!(failure.reason, FailReason::CornerPinch(ShapeLayer::Li1, HOOK_GAP));
        assert_eq!(failure.blockers.pins.iter().copied().collect::<Vec<_>>(), vec![1]);
        let names = p.nets.iter().map(|n| n.name.clone()).collect();
        let message = RouteError::new(failures, names, p.grid.clone()).to_string();
        assert_eq!(
            message,
            "net A: li1 wires meet corner to corner across (0.23 0.40)-(0.30 0.47) um, closer than spacing, and the gap cannot be filled; blocked by net B pins"
        );
    }

    #[test]
    fn patch_covers_the_gap_and_reaches_into_both_wires() {
        let (a, b) = (Rect::new(0, 0, 230, 170), Rect::new(300, 240, 470, 410));
        let gap = corner_gap(&a, &b, 170).unwrap();
        assert_eq!(
            gap,
            Rect {
                x0: 230,
                y0: 170,
                x1: 300,
                y1: 240
            }
        );
        let p = patch(&gap, 170);
        assert!(p.overlaps(&a) && p.overlaps(&b), "{p:?}");
        assert!(p.x1 - p.x0 >= 170 && p.y1 - p.y0 >= 170);
        assert!(corner_gap(&a, &Rect::new(400, 240, 570, 410), 170).is_none());
    }
}
