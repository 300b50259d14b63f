//! Track-grid router, channel style: the net gets one horizontal track (a grid row on
//! li1 or met1) spanning its terminals' columns, and each terminal drops a vertical wire
//! in its own column to that track, on the other layer or on the track's layer. Every
//! (layer, row) is priced with the net's costs and the cheapest fully legal one wins.

use super::error::{Blockers, FailReason, NetFailure};
use super::geom::At;
use super::maze::checked_terminals;
use super::state::{RouteState, Run, Wiring};
use super::{Costs, Node, Problem, RLayer, Router};

/// The track router; see the module documentation.
pub struct TrackRouter;

impl Router for TrackRouter {
    fn route(
        &self,
        problem: &Problem,
        net: usize,
        state: &mut RouteState,
    ) -> Result<(), NetFailure> {
        let terminals = checked_terminals(problem, net, state)?;
        if terminals.len() < 2 {
            return state.commit(problem, net, Wiring::default());
        }
        let costs = problem.costs_for(net);
        let mut best: Option<(u64, Wiring)> = None;
        let mut blockers = Blockers::default();
        for layer in [RLayer::Li1, RLayer::Met1] {
            for row in 0..state.grid().ny() {
                let track = Track {
                    state,
                    net,
                    costs,
                    layer,
                    row,
                };
                match track.plan(&terminals) {
                    Ok((cost, wiring)) if best.as_ref().is_none_or(|(c, _)| cost < *c) => {
                        best = Some((cost, wiring))
                    }
                    Ok(_) => {}
                    Err(why) => blockers.merge(why),
                }
            }
        }
        match best {
            Some((_, wiring)) => state.commit(problem, net, wiring),
            None => Err(NetFailure::new(net, FailReason::NoTrack, blockers)),
        }
    }
}

/// One candidate track: `row` on `layer`, for `net`.
struct Track<'s> {
    state: &'s RouteState,
    net: usize,
    costs: Costs,
    layer: RLayer,
    row: usize,
}

impl Track<'_> {
    fn wire_cost(&self, layer: RLayer, a: At, b: At) -> u64 {
        let penalty = if layer == RLayer::Met1 {
            self.costs.met1_penalty
        } else {
            0
        };
        u64::from(self.costs.length + penalty) * self.state.grid().distance(a, b) as u64
    }

    /// The wiring over this track and its cost, or what blocks it.
    fn plan(&self, terminals: &[Node]) -> Result<(u64, Wiring), Blockers> {
        let mut blockers = Blockers::default();
        let first = terminals.iter().map(|t| t.ix).min().unwrap_or(0);
        let last = terminals.iter().map(|t| t.ix).max().unwrap_or(0);
        let (from, to) = ((first, self.row), (last, self.row));
        if !self.state.run_clear(self.layer, from, to, self.net) {
            self.state
                .collect_run_blockers(self.layer, from, to, self.net, &mut blockers);
            return Err(blockers);
        }
        let mut cost = self.wire_cost(self.layer, from, to);
        let mut wiring = Wiring {
            runs: vec![Run {
                layer: self.layer,
                from,
                to,
            }],
            vias: Vec::new(),
        };
        let trunk_bends = first != last;
        for &t in terminals {
            let Some((drop_cost, drop)) = self.drop_to_track(t, trunk_bends, &mut blockers) else {
                return Err(blockers);
            };
            cost += drop_cost;
            wiring.runs.extend(drop.runs);
            // Terminals on both sides of the track in one column share the junction via.
            for via in drop.vias {
                if !wiring.vias.contains(&via) {
                    wiring.vias.push(via);
                }
            }
        }
        if self.state.first_crowded_via(&wiring.vias).is_some() {
            return Err(blockers);
        }
        Ok((cost, wiring))
    }

    /// The cheapest legal connection from terminal `t` down (or up) its column to the
    /// track, trying the other layer first (channel style) and then the track's layer.
    fn drop_to_track(
        &self,
        t: Node,
        trunk_bends: bool,
        blockers: &mut Blockers,
    ) -> Option<(u64, Wiring)> {
        let (term, junction) = ((t.ix, t.iy), (t.ix, self.row));
        if t.iy == self.row {
            let vias = if t.layer == self.layer {
                vec![]
            } else {
                vec![term]
            };
            let cost = u64::from(self.costs.via) * vias.len() as u64;
            return self
                .vias_clear(&vias, blockers)
                .then(|| (cost, Wiring { runs: vec![], vias }));
        }
        let mut best: Option<(u64, Wiring)> = None;
        for layer in [self.layer.other(), self.layer] {
            if !self.state.run_clear(layer, term, junction, self.net) {
                self.state
                    .collect_run_blockers(layer, term, junction, self.net, blockers);
                continue;
            }
            let mut vias = Vec::new();
            if t.layer != layer {
                vias.push(term);
            }
            if layer != self.layer {
                vias.push(junction);
            }
            if !self.vias_clear(&vias, blockers) {
                continue;
            }
            let bend = if trunk_bends {
                u64::from(self.costs.bend)
            } else {
                0
            };
            let cost = self.wire_cost(layer, term, junction)
                + bend
                + u64::from(self.costs.via) * vias.len() as u64;
            if best.as_ref().is_none_or(|(c, _)| cost < *c) {
                best = Some((
                    cost,
                    Wiring {
                        runs: vec![Run {
                            layer,
                            from: term,
                            to: junction,
                        }],
                        vias,
                    },
                ));
            }
        }
        best
    }

    fn vias_clear(&self, vias: &[At], blockers: &mut Blockers) -> bool {
        let mut clear = true;
        for &at in vias {
            if !self.state.via_pads(at, self.net).any() {
                self.state.collect_via_blockers(at, self.net, blockers);
                clear = false;
            }
        }
        clear
    }
}

#[cfg(test)]
mod tests {
    use super::super::check::check;
    use super::super::testkit::{blockage, li, net, problem};
    use super::super::{
        route_all, FailReason, Grid, NetReport, Rect, RouterKind::Track, Shape, ShapeLayer,
    };

    #[test]
    fn picks_the_cheapest_track_and_drops_on_the_same_layer_when_free() {
        let p = problem(
            Grid::uniform(7, 5, 340, 240),
            vec![net("A", Track, &[li(1, 1), li(5, 3)])],
            vec![],
            0,
        );
        let sol = route_all(&p).unwrap();
        assert_eq!(
            sol.per_net,
            vec![NetReport {
                name: "A".into(),
                length: 4 * 340 + 2 * 240,
                vias: 0
            }]
        );
        // Track on li1 row 1 (the first of the two equally cheap rows), drop down column 5.
        let li = |x0, y0, x1, y1| Shape {
            layer: ShapeLayer::Li1,
            rect: Rect::new(x0, y0, x1, y1),
            net: Some(0),
        };
        assert_eq!(
            sol.shapes,
            vec![
                li(340 - 85, 240 - 85, 1700 + 85, 240 + 85),
                li(1700 - 85, 240 - 85, 1700 + 85, 720 + 85)
            ]
        );
        assert_eq!(check(&p, &sol), vec![]);
    }

    #[test]
    fn crosses_an_earlier_track_on_the_other_layer() {
        let nets = vec![
            net("A", Track, &[li(0, 2), li(6, 2)]),
            net("B", Track, &[li(3, 0), li(3, 4)]),
        ];
        let p = problem(Grid::uniform(7, 5, 340, 340), nets, vec![], 0);
        let sol = route_all(&p).unwrap();
        let lengths: Vec<(i64, usize)> = sol.per_net.iter().map(|r| (r.length, r.vias)).collect();
        // B: li1 track on row 1, met1 drop from (3,4) with two vias; the li1 landing on
        // (3,4) alone is below li1 minimum area, so it grows one step (340 nm).
        assert_eq!(lengths, vec![(2040, 0), (1360 + 340, 2)]);
        assert_eq!(check(&p, &sol), vec![]);
    }

    #[test]
    fn fails_cleanly_when_no_track_fits() {
        // A wall on both layers across every row between the terminals' columns.
        let wall = Rect::new(1020 - 50, -1000, 1020 + 50, 2000);
        let walls = vec![
            blockage(ShapeLayer::Li1, wall),
            blockage(ShapeLayer::Met1, wall),
        ];
        let p = problem(
            Grid::uniform(7, 5, 340, 340),
            vec![net("A", Track, &[li(1, 1), li(5, 3)])],
            walls,
            2,
        );
        let err = route_all(&p).unwrap_err();
        assert_eq!(err.failures.len(), 1);
        assert_eq!(err.failures[0].reason, FailReason::NoTrack);
        let message = err.to_string();
        assert!(
            message.starts_with(
                "net A: no free track; blocked by li1 blockage at (0.97 -1.00)-(1.07 2.00) um"
            ),
            "{message}"
        );
    }
}
