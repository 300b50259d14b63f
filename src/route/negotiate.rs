//! Negotiated-congestion router, PathFinder style. Every negotiating net is first routed
//! as if the others' wires were not there, paying for each element (segment or via)
//! it shares with them: `present` per other net, growing every round, plus a history
//! cost that each (layer, node) keeps from every round it was shared. After a round, only
//! the nets still sharing are ripped up and routed again, until no element is shared.
//! Fixed shapes, blockages and wires of non-negotiating nets stay hard obstacles.
//!
//! A negotiation runs at most two schedules. The first is steep (the present cost grows
//! by the script's `growth` each round and every shared node learns all of it), settles
//! small cells in a few rounds, and is kept exactly as it was so the cells it routes keep
//! their wiring. Where it still shares after [`MAX_ROUNDS`], typically two nets locked
//! in a two-round swing in a crowded cell, the nets are ripped up and negotiate again
//! from scratch on a gentle schedule (slower growth, a quarter learned as history),
//! which lets history, not the present cost, push nets apart.
//!
//! The order nets are routed in within a round decides who claims a contested channel
//! first, and a crowded cell (fa16_1) settles in only about one gentle negotiation in four,
//! whatever the order. So a gentle negotiation that still shares is restarted from
//! scratch, at most [`RESTARTS`] times, each time in an order of the router's own: the
//! nets sorted by name, then shuffled by a fixed seed per restart. Those orders do not
//! depend on the script's, so every script order that gets this far routes the same way
//! and takes the same time (restarts that kept the script's order, with the nets left
//! sharing first, repeated the same failure on some orders). Cells that settle before a
//! restart keep their wiring.
//!
//! The per-net search is the maze router's (same legality, via and minimum-area rules);
//! only its prices differ while the state negotiates, so the result does not depend on
//! which net happened to claim a channel first.

use std::collections::BTreeSet;

use super::error::{Blockers, FailReason, NetFailure};
use super::state::RouteState;
use super::{MazeRouter, Problem, Router};

/// The negotiated-congestion router; see the module documentation.
pub struct NegotiatedRouter;

/// Rounds of each schedule before the nets still sharing space are given up.
const MAX_ROUNDS: usize = 64;
/// Times a gentle negotiation that still shares is restarted in an order of the router's
/// own. On 1000 sampled fa16_1 orders, three and five restarts both routed all 1000, five
/// a little faster (mean 0.30 against 0.33 s an order; docs/bench/routers.md).
const RESTARTS: usize = 5;
/// Ceiling of the present-sharing cost, far above any wire's cost and safe from overflow.
const MAX_PRESENT: u64 = 1 << 40;

/// How sharing is priced round after round.
#[derive(Clone, Copy)]
struct Schedule {
    /// Percent the present cost is multiplied by after each round.
    growth: u64,
    /// Percent of the present cost each shared (layer, node) adds to its history a round.
    learned: u64,
    /// Whether a via's met1 pad is chosen by sharing (the pad the search priced) where
    /// both are legal; the steep schedule keeps its original rule (along the met1 wire).
    pads_by_sharing: bool,
}

/// The gentle schedule: found on the full-adder skeletons (fa16_1, fa28_1, fa28_2),
/// where the steep one leaves most net orders sharing; see docs/bench/routers.md.
const GENTLE: Schedule = Schedule {
    growth: 120,
    learned: 25,
    pads_by_sharing: true,
};

impl Router for NegotiatedRouter {
    /// One net at the state's current sharing prices (a plain maze route outside a
    /// negotiation).
    fn route(
        &self,
        problem: &Problem,
        net: usize,
        state: &mut RouteState,
    ) -> Result<(), NetFailure> {
        MazeRouter.route(problem, net, state)
    }
}

/// Negotiates `nets` (in problem order) into `state`, whose other routed wires stay hard.
/// Returns the nets that could not be routed even with sharing, or that still shared
/// space after both schedules and the restarts; on success every net is routed and
/// nothing shared.
pub(crate) fn negotiate(
    problem: &Problem,
    state: &mut RouteState,
    nets: &[usize],
) -> Vec<NetFailure> {
    let steep = Schedule {
        growth: u64::from(problem.costs.growth),
        learned: 100,
        pads_by_sharing: false,
    };
    let mut failures = negotiate_on(problem, state, nets, steep);
    // Where it still shares: the gentle schedule in the script's order, then the restarts
    // in orders of the router's own, each from scratch.
    for restart in 0..=RESTARTS {
        if !only_sharing(&failures) {
            // Done, or blocked by hard shapes alone: sharing cannot help.
            break;
        }
        for &net in nets {
            state.rip_up(net);
        }
        let order = if restart == 0 {
            nets.to_vec()
        } else {
            restart_order(problem, nets, restart)
        };
        failures = negotiate_on(problem, state, &order, GENTLE);
    }
    failures
}

/// The order of restart `restart` (from 1): `nets` sorted by name, then shuffled
/// (Fisher-Yates, xorshift64 seeded by the restart number), so it depends on the cell's
/// nets alone, never on the script's order.
fn restart_order(problem: &Problem, nets: &[usize], restart: usize) -> Vec<usize> {
    let mut order = nets.to_vec();
    order.sort_by(|&a, &b| problem.nets[a].name.cmp(&problem.nets[b].name));
    let mut seed = 0x9E37_79B9_7F4A_7C15_u64.wrapping_mul(restart as u64 + 1);
    for i in (1..order.len()).rev() {
        seed ^= seed << 13;
        seed ^= seed >> 7;
        seed ^= seed << 17;
        order.swap(i, (seed % (i as u64 + 1)) as usize);
    }
    order
}

/// Whether a negotiation failed only because nets still shared space (not because hard
/// shapes alone blocked a net, which no price can change).
fn only_sharing(failures: &[NetFailure]) -> bool {
    !failures.is_empty() && failures.iter().all(|f| f.reason == FailReason::Shared)
}

/// One negotiation of `nets` on `schedule`, starting from whatever of them is routed;
/// within a round nets are routed in the order of `nets`.
fn negotiate_on(
    problem: &Problem,
    state: &mut RouteState,
    nets: &[usize],
    schedule: Schedule,
) -> Vec<NetFailure> {
    let mut soft = vec![false; problem.nets.len()];
    for &n in nets {
        soft[n] = true;
    }
    let share = u64::from(problem.costs.share);
    state.start_negotiation(soft, share, schedule.pads_by_sharing);
    let mut todo: Vec<usize> = nets.to_vec();
    let mut failures = Vec::new();
    for round in 1..=MAX_ROUNDS {
        for &net in &todo {
            // Ripped up and routed one at a time: each net sees where all others are now.
            state.rip_up(net);
            if let Err(failure) = NegotiatedRouter.route(problem, net, state) {
                failures.push(failure);
            }
        }
        if !failures.is_empty() {
            // Blocked by hard shapes alone: sharing cannot help.
            break;
        }
        let sharing = state.shared();
        // Only the nets still sharing go round again (only negotiating nets can share).
        todo = nets
            .iter()
            .copied()
            .filter(|&n| !sharing.with[n].is_empty())
            .collect();
        if todo.is_empty() {
            break;
        }
        if round == MAX_ROUNDS {
            failures = todo
                .iter()
                .map(|&n| {
                    let blockers = Blockers {
                        wires: sharing.with[n].clone(),
                        ..Blockers::default()
                    };
                    NetFailure::new(n, FailReason::Shared, blockers)
                })
                .collect();
            break;
        }
        let slots: BTreeSet<usize> = sharing
            .shapes
            .iter()
            .flat_map(|s| state.history_slots(s))
            .collect();
        let congestion = state.congestion_mut().expect("negotiation started above");
        // History grows with the present cost, so it keeps up with it as a tie-breaker
        // between places to share and pushes nets that are merely in the way to move.
        let learned = congestion.present * schedule.learned / 100;
        for slot in slots {
            congestion.history[slot] += learned;
        }
        congestion.present = (congestion.present * schedule.growth / 100).clamp(1, MAX_PRESENT);
    }
    state.end_negotiation();
    failures
}

#[cfg(test)]
mod tests {
    use super::super::check::{check, Violation};
    use super::super::testkit::{blockage, layer_blocked, li, net, problem};
    use super::super::{
        route_all, FailReason, Grid, NetSpec, Problem, Rect, RouterKind, Shape, ShapeLayer,
    };

    /// Net A's straight path seals net B's only way round an li1 post (met1 is off
    /// limits); A has a detour. No rip-up rounds: the maze router needs them.
    fn sealed(kind: RouterKind, b_first: bool) -> Problem {
        let grid = Grid::uniform(9, 5, 340, 340);
        let post = blockage(
            ShapeLayer::Li1,
            Rect::new(1360 - 85, -85, 1360 + 85, 340 + 85),
        );
        let met1 = layer_blocked(&grid, ShapeLayer::Met1);
        let mut nets: Vec<NetSpec> = vec![
            net("A", kind, &[li(0, 2), li(8, 2)]),
            net("B", kind, &[li(3, 0), li(5, 0)]),
        ];
        if b_first {
            nets.reverse();
        }
        problem(grid, nets, vec![post, met1], 0)
    }

    #[test]
    fn negotiates_what_the_maze_router_needs_rip_up_for() {
        assert!(route_all(&sealed(RouterKind::Maze, false)).is_err());
        for b_first in [false, true] {
            let p = sealed(RouterKind::Negotiated, b_first);
            let sol = route_all(&p).unwrap();
            assert_eq!(check(&p, &sol), vec![]);
            let length = |name: &str| sol.per_net.iter().find(|r| r.name == name).unwrap().length;
            // A detours over row 3 or 4 round B's loop over row 1; both stay on li1.
            assert_eq!(length("B"), 6 * 340, "B first: {b_first}");
            assert!(length("A") > 8 * 340, "B first: {b_first}");
            assert!(sol.per_net.iter().all(|r| r.vias == 0));
            assert_eq!(route_all(&p), Ok(sol));
        }
    }

    #[test]
    fn checker_rejects_a_shared_resource() {
        let p = sealed(RouterKind::Negotiated, false);
        let mut sol = route_all(&p).unwrap();
        // Damage: B also claims a piece of A's wire (same rectangle, other net).
        let a_wire = *sol
            .shapes
            .iter()
            .find(|s| s.net == Some(0) && s.layer == ShapeLayer::Li1)
            .unwrap();
        sol.shapes.push(Shape {
            net: Some(1),
            ..a_wire
        });
        let found = check(&p, &sol);
        assert!(
            found.iter().any(|v| matches!(v,
                Violation::Spacing { layer: ShapeLayer::Li1, a, b }
                    if a.rect == a_wire.rect && b.rect == a_wire.rect && a.net != b.net)),
            "{found:?}"
        );
    }

    #[test]
    fn nets_that_must_cross_without_met1_still_share_and_say_with_whom() {
        let grid = Grid::uniform(7, 5, 340, 340);
        let met1 = layer_blocked(&grid, ShapeLayer::Met1);
        // A joins the left edge to the right one on li1, so B, bottom to top, must cross it.
        let nets = vec![
            net("A", RouterKind::Negotiated, &[li(0, 2), li(6, 2)]),
            net("B", RouterKind::Negotiated, &[li(3, 0), li(3, 4)]),
        ];
        let fixed = vec![met1];
        let err = route_all(&problem(grid, nets, fixed, 0)).unwrap_err();
        assert_eq!(err.failed_nets(), vec!["A", "B"]);
        assert!(err.failures.iter().all(|f| f.reason == FailReason::Shared));
        let message = err.to_string();
        assert!(
            message.contains("net A: still shares space after negotiating; blocked by net B wires"),
            "{message}"
        );
    }
}
