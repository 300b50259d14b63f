//! Negotiated-congestion router, PathFinder style. Every negotiating net is first routed
//! as if the others' wires were not there, paying for each element (segment or via)
//! it shares with them: `present` per other net, growing every round, plus a history
//! cost that each (layer, node) keeps from every round it was shared. After a round, only
//! the nets still sharing are ripped up and routed again, until no element is shared.
//! Fixed shapes, blockages and wires of non-negotiating nets stay hard obstacles.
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

/// Rounds before the nets still sharing space are given up.
const MAX_ROUNDS: usize = 64;
/// Ceiling of the present-sharing cost, far above any wire's cost and safe from overflow.
const MAX_PRESENT: u64 = 1 << 40;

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
/// space after [`MAX_ROUNDS`] rounds; on success every net is routed and nothing shared.
pub(crate) fn negotiate(problem: &Problem, state: &mut RouteState, nets: &[usize]) -> Vec<NetFailure> {
    let mut soft = vec![false; problem.nets.len()];
    for &n in nets {
        soft[n] = true;
    }
    let share = u64::from(problem.costs.share);
    let growth = u64::from(problem.costs.growth);
    state.start_negotiation(soft, share);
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
        // Only the nets still sharing go round again, cheapest to converge here.
        todo = (0..problem.nets.len())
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
        for slot in slots {
            congestion.history[slot] += share;
        }
        congestion.present = (congestion.present * growth / 100).clamp(1, MAX_PRESENT);
    }
    state.end_negotiation();
    failures
}
