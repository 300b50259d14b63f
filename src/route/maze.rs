//! Lee maze router: wave expansion over (layer, node, arrival direction) with costs for
//! length, bends, vias and met1 use. Multi-pin nets grow a tree, each time reaching the
//! cheapest unconnected terminal from the whole tree. The expansion is Dijkstra with an
//! admissible distance bound (A*), so it finds the same cheapest paths as a plain wave
//! while visiting fewer nodes; ties break on state number, so results are deterministic.

use std::cmp::Reverse;
use std::collections::BinaryHeap;

use super::error::{Blockers, FailReason, NetFailure};
use super::geom::At;
use super::state::{RouteState, Run, Wiring};
use super::{Costs, Node, Problem, RLayer, Router};

/// The maze router; see the module documentation.
pub struct MazeRouter;

impl Router for MazeRouter {
    fn route(
        &self,
        problem: &Problem,
        net: usize,
        state: &mut RouteState,
    ) -> Result<(), NetFailure> {
        let terminals = checked_terminals(problem, net, state)?;
        let Some(&first) = terminals.first() else {
            return state.commit(problem, net, Wiring::default());
        };
        let mut search = Search::new(state, net, problem.costs_for(net));
        let mut wiring = Wiring::default();
        let mut tree = vec![first];
        let mut reached = vec![false; terminals.len()];
        reached[0] = true;
        while let Some(open) = reached.iter().position(|r| !r) {
            let targets: Vec<Node> = terminals
                .iter()
                .zip(&reached)
                .filter(|(_, r)| !**r)
                .map(|(t, _)| *t)
                .collect();
            let path = match search.cheapest_path(&tree, &targets) {
                Ok(path) => path,
                Err(from_tree) => {
                    // Report the walls of the smaller side: those are what really encloses it.
                    let from_terminal = search.cheapest_path(&[terminals[open]], &tree).err();
                    let blockers = match from_terminal {
                        Some(other) if other.size < from_tree.size => other.blockers,
                        _ => from_tree.blockers,
                    };
                    let reason = FailReason::Separated(first, terminals[open]);
                    return Err(NetFailure::new(net, reason, blockers));
                }
            };
            let mut vias = wiring.vias.clone();
            vias.extend(
                path.windows(2)
                    .filter(|w| w[0].layer != w[1].layer)
                    .map(|w| (w[0].ix, w[0].iy)),
            );
            if let Some(crowded) = state.first_crowded_via(&vias) {
                // Too close to another cut of this net: search again without a via there.
                search.forbid_via(vias[crowded]);
                continue;
            }
            add_path(&path, &mut wiring);
            for (t, r) in terminals.iter().zip(reached.iter_mut()) {
                *r |= path.contains(t);
            }
            tree.extend(path);
        }
        state.commit(problem, net, wiring)
    }
}

/// The net's distinct terminals, each on the grid with its own wire square legal there.
pub(crate) fn checked_terminals(
    problem: &Problem,
    net: usize,
    state: &RouteState,
) -> Result<Vec<Node>, NetFailure> {
    let mut terminals: Vec<Node> = Vec::new();
    for &t in &problem.nets[net].terminals {
        if !terminals.contains(&t) {
            terminals.push(t);
        }
    }
    let fail = |reason, blockers| Err(NetFailure::new(net, reason, blockers));
    let (nx, ny) = (state.grid().nx(), state.grid().ny());
    for &t in &terminals {
        if t.ix >= nx || t.iy >= ny {
            return fail(FailReason::TerminalOffGrid(t), Blockers::default());
        }
        let at = (t.ix, t.iy);
        if !state.run_clear(t.layer, at, at, net) {
            let mut blockers = Blockers::default();
            state.collect_run_blockers(t.layer, at, at, net, &mut blockers);
            return fail(FailReason::TerminalBlocked(t), blockers);
        }
    }
    Ok(terminals)
}

/// Appends a path (consecutive nodes: a grid step on one layer, or a via in place) as
/// straight runs and vias.
fn add_path(path: &[Node], wiring: &mut Wiring) {
    let mut current: Option<Run> = None;
    for w in path.windows(2) {
        let (a, b) = ((w[0].ix, w[0].iy), (w[1].ix, w[1].iy));
        if w[0].layer != w[1].layer {
            wiring.runs.extend(current.take());
            wiring.vias.push(a);
            continue;
        }
        let step = Run {
            layer: w[0].layer,
            from: a,
            to: b,
        };
        current = match current {
            Some(run)
                if run.layer == step.layer
                    && run.to == a
                    && run.is_horizontal() == step.is_horizontal() =>
            {
                Some(Run { to: b, ..run })
            }
            other => {
                wiring.runs.extend(other);
                Some(step)
            }
        };
    }
    wiring.runs.extend(current);
}

/// Arrival direction of a search state: none (start or after a via), horizontal, vertical.
const DIRS: usize = 3;
const HORIZONTAL: usize = 1;
const VERTICAL: usize = 2;

/// The region a failed wave reached: how many nodes, and what bounds it.
struct Region {
    size: usize,
    blockers: Blockers,
}

/// Cached answers per net: not asked yet, or blocked; anything else is the extra cost of
/// using the element (0 outside a negotiation).
const UNKNOWN: u64 = u64::MAX;
const BLOCKED: u64 = u64::MAX - 1;

struct Search<'s> {
    state: &'s RouteState,
    net: usize,
    costs: Costs,
    nx: usize,
    nodes: usize,
    /// Per layer and axis: the segment from a node to its +x (+y) neighbour.
    steps: [Vec<u64>; 4],
    vias: Vec<u64>,
}

impl<'s> Search<'s> {
    fn new(state: &'s RouteState, net: usize, costs: Costs) -> Search<'s> {
        let nodes = state.grid().nx() * state.grid().ny();
        Search {
            state,
            net,
            costs,
            nx: state.grid().nx(),
            nodes,
            steps: std::array::from_fn(|_| vec![UNKNOWN; nodes]),
            vias: vec![UNKNOWN; nodes],
        }
    }

    fn forbid_via(&mut self, at: At) {
        self.vias[at.1 * self.nx + at.0] = BLOCKED;
    }

    /// What a negotiation adds for an element shared with `sharing` other nets and
    /// covering the history slots `slots`.
    fn congestion_cost(&self, sharing: usize, slots: &[usize]) -> u64 {
        self.state.congestion().map_or(0, |c| {
            c.present.saturating_mul(sharing as u64)
                + slots.iter().map(|&s| c.history[s]).sum::<u64>()
        })
    }

    /// Extra cost of the segment from `a` to its neighbour `b`, or [`BLOCKED`].
    fn step_cost(&mut self, layer: RLayer, a: At, b: At) -> u64 {
        let low = a.min(b);
        let axis = usize::from(a.0 == b.0);
        let slot = layer as usize * 2 + axis;
        let i = low.1 * self.nx + low.0;
        if self.steps[slot][i] == UNKNOWN {
            self.steps[slot][i] = if !self.state.run_clear(layer, a, b, self.net) {
                BLOCKED
            } else if self.state.congestion().is_some() {
                let sharing = self.state.segment_sharing(layer, a, b, self.net);
                let node = |at: At| layer as usize * self.nodes + at.1 * self.nx + at.0;
                self.congestion_cost(sharing, &[node(a), node(b)])
            } else {
                0
            };
        }
        self.steps[slot][i]
    }

    fn step_clear(&mut self, layer: RLayer, a: At, b: At) -> bool {
        self.step_cost(layer, a, b) != BLOCKED
    }

    /// Extra cost of a via at `at`, or [`BLOCKED`].
    fn via_cost(&mut self, at: At) -> u64 {
        let i = at.1 * self.nx + at.0;
        if self.vias[i] == UNKNOWN {
            self.vias[i] = if !self.state.via_pads(at, self.net).any() {
                BLOCKED
            } else if self.state.congestion().is_some() {
                let sharing = self.state.via_sharing(at, self.net);
                self.congestion_cost(sharing, &[i, self.nodes + i])
            } else {
                0
            };
        }
        self.vias[i]
    }

    fn via_clear(&mut self, at: At) -> bool {
        self.via_cost(at) != BLOCKED
    }

    fn state_id(&self, n: Node, dir: usize) -> usize {
        ((n.layer as usize * self.nodes) + n.iy * self.nx + n.ix) * DIRS + dir
    }

    fn node_of(&self, id: usize) -> (Node, usize) {
        let (rest, dir) = (id / DIRS, id % DIRS);
        let layer = if rest >= self.nodes {
            RLayer::Met1
        } else {
            RLayer::Li1
        };
        let cell = rest % self.nodes;
        (
            Node {
                layer,
                ix: cell % self.nx,
                iy: cell / self.nx,
            },
            dir,
        )
    }

    /// Grid neighbours of a node with the direction of the step to each.
    fn neighbours(&self, at: At) -> impl Iterator<Item = (At, usize)> {
        let (nx, ny) = (self.nx, self.nodes / self.nx);
        [
            (at.0 + 1 < nx).then(|| ((at.0 + 1, at.1), HORIZONTAL)),
            at.0.checked_sub(1).map(|x| ((x, at.1), HORIZONTAL)),
            (at.1 + 1 < ny).then(|| ((at.0, at.1 + 1), VERTICAL)),
            at.1.checked_sub(1).map(|y| ((at.0, y), VERTICAL)),
        ]
        .into_iter()
        .flatten()
    }

    /// Cheapest path from any `sources` node to any `targets` node, source first; or, when
    /// none exists, the region the wave could reach.
    fn cheapest_path(&mut self, sources: &[Node], targets: &[Node]) -> Result<Vec<Node>, Region> {
        let grid = self.state.grid();
        let per_nm = u64::from(self.costs.length);
        // The A* bound of each grid position (both layers share it) and which states are
        // targets, worked out once per search instead of at every push and pop.
        let nx = self.nx;
        let bound: Vec<u64> = (0..self.nodes)
            .map(|i| {
                let at = (i % nx, i / nx);
                let d = targets
                    .iter()
                    .map(|t| grid.distance(at, (t.ix, t.iy)))
                    .min()
                    .unwrap_or(0);
                per_nm * d as u64
            })
            .collect();
        let mut is_target = vec![false; 2 * self.nodes];
        for t in targets {
            is_target[t.layer as usize * self.nodes + t.iy * nx + t.ix] = true;
        }
        let estimate = |n: Node| bound[n.iy * nx + n.ix];
        let mut dist = vec![u64::MAX; 2 * self.nodes * DIRS];
        let mut parent = vec![u32::MAX; dist.len()];
        let mut heap = BinaryHeap::new();
        for &s in sources {
            let id = self.state_id(s, 0);
            dist[id] = 0;
            heap.push(Reverse((estimate(s), 0, id)));
        }
        while let Some(Reverse((_, cost, id))) = heap.pop() {
            if cost != dist[id] {
                continue;
            }
            let (node, dir) = self.node_of(id);
            if is_target[id / DIRS] {
                return Ok(self.trace(&parent, id));
            }
            let at = (node.ix, node.iy);
            // Four grid steps and a via at most; kept off the heap (this loop is hot).
            let mut moves = [(node, 0, 0); 5];
            let mut count = 0;
            let layer_per_nm = per_nm
                + if node.layer == RLayer::Met1 {
                    u64::from(self.costs.met1_penalty)
                } else {
                    0
                };
            for (next, step_dir) in self.neighbours(at) {
                let extra = self.step_cost(node.layer, at, next);
                if extra != BLOCKED {
                    let bend = if dir != 0 && dir != step_dir {
                        u64::from(self.costs.bend)
                    } else {
                        0
                    };
                    let step = layer_per_nm * grid.distance(at, next) as u64 + bend + extra;
                    moves[count] = (
                        Node {
                            layer: node.layer,
                            ix: next.0,
                            iy: next.1,
                        },
                        step_dir,
                        step,
                    );
                    count += 1;
                }
            }
            let extra = self.via_cost(at);
            if extra != BLOCKED {
                moves[count] = (
                    Node {
                        layer: node.layer.other(),
                        ..node
                    },
                    dir,
                    u64::from(self.costs.via) + extra,
                );
                count += 1;
            }
            for &(next, next_dir, step) in &moves[..count] {
                let next_id = self.state_id(next, next_dir);
                let next_cost = cost + step;
                if next_cost < dist[next_id] {
                    dist[next_id] = next_cost;
                    parent[next_id] = id as u32;
                    heap.push(Reverse((next_cost + estimate(next), next_cost, next_id)));
                }
            }
        }
        Err(self.region(&dist))
    }

    fn trace(&self, parent: &[u32], mut id: usize) -> Vec<Node> {
        let mut path = vec![self.node_of(id).0];
        while parent[id] != u32::MAX {
            id = parent[id] as usize;
            path.push(self.node_of(id).0);
        }
        path.reverse();
        path
    }

    /// The nodes the wave reached and everything that stopped it at their edge.
    fn region(&mut self, dist: &[u64]) -> Region {
        let mut region = Region {
            size: 0,
            blockers: Blockers::default(),
        };
        for base in (0..dist.len()).step_by(DIRS) {
            if dist[base..base + DIRS].iter().all(|&d| d == u64::MAX) {
                continue;
            }
            region.size += 1;
            let (node, _) = self.node_of(base);
            let at = (node.ix, node.iy);
            let blocked: Vec<At> = self
                .neighbours(at)
                .map(|(n, _)| n)
                .filter(|&n| !self.step_clear(node.layer, at, n))
                .collect();
            for next in blocked {
                self.state.collect_run_blockers(
                    node.layer,
                    at,
                    next,
                    self.net,
                    &mut region.blockers,
                );
            }
            if !self.via_clear(at) {
                self.state
                    .collect_via_blockers(at, self.net, &mut region.blockers);
            }
        }
        region
    }
}

#[cfg(test)]
mod tests {
    use super::super::check::check;
    use super::super::testkit::{blockage, layer_blocked, li, net, problem};
    use super::super::{
        route_all, FailReason, Grid, NetReport, Rect, RouterKind::Maze, ShapeLayer,
    };

    fn report(name: &str, length: i64, vias: usize) -> NetReport {
        NetReport {
            name: name.to_string(),
            length,
            vias,
        }
    }

    #[test]
    fn shortest_path_on_an_empty_grid() {
        let p = problem(
            Grid::uniform(6, 5, 340, 240),
            vec![net("A", Maze, &[li(0, 0), li(4, 3)])],
            vec![],
            0,
        );
        let sol = route_all(&p).unwrap();
        assert_eq!(sol.per_net, vec![report("A", 4 * 340 + 3 * 240, 0)]);
        assert_eq!(check(&p, &sol), vec![]);
    }

    #[test]
    fn multi_pin_net_grows_a_tree() {
        let p = problem(
            Grid::uniform(7, 7, 340, 340),
            vec![net("A", Maze, &[li(0, 3), li(6, 3), li(3, 0)])],
            vec![],
            0,
        );
        let sol = route_all(&p).unwrap();
        // The trunk along row 3, then the branch down column 3 from the tree.
        assert_eq!(sol.per_net, vec![report("A", 6 * 340 + 3 * 340, 0)]);
        assert_eq!(check(&p, &sol), vec![]);
    }

    #[test]
    fn detours_around_a_blockage_with_the_exact_length() {
        let grid = Grid::uniform(7, 7, 340, 340);
        // An li1 wall on column 3, rows 1..=5; met1 is off limits, so the net goes round.
        let wall = blockage(
            ShapeLayer::Li1,
            Rect::new(1020 - 85, 340 - 85, 1020 + 85, 1700 + 85),
        );
        let met1 = layer_blocked(&grid, ShapeLayer::Met1);
        let p = problem(
            grid,
            vec![net("A", Maze, &[li(1, 3), li(5, 3)])],
            vec![wall, met1],
            0,
        );
        let sol = route_all(&p).unwrap();
        // Three rows to the clear row 0 (or 6), four columns across, three rows back.
        assert_eq!(sol.per_net, vec![report("A", 10 * 340, 0)]);
        assert_eq!(check(&p, &sol), vec![]);
    }

    #[test]
    fn net_order_decides_who_crosses_on_met1() {
        let across = net("A", Maze, &[li(0, 2), li(6, 2)]);
        let up = net("B", Maze, &[li(3, 0), li(3, 4)]);
        let grid = Grid::uniform(7, 5, 340, 340);

        let a_first = problem(grid.clone(), vec![across.clone(), up.clone()], vec![], 0);
        let sol = route_all(&a_first).unwrap();
        assert_eq!(
            sol.per_net,
            vec![report("A", 2040, 0), report("B", 1360, 2)]
        );
        assert_eq!(check(&a_first, &sol), vec![]);

        let b_first = problem(grid, vec![up, across], vec![], 0);
        let sol = route_all(&b_first).unwrap();
        assert_eq!(
            sol.per_net,
            vec![report("B", 1360, 0), report("A", 2040, 2)]
        );
        assert_eq!(check(&b_first, &sol), vec![]);
    }

    /// Net A's straight path seals net B's only way round an li1 blockage (met1 is off
    /// limits); A has a detour.
    fn ripup_problem(max_ripups: usize) -> super::super::Problem {
        let grid = Grid::uniform(9, 5, 340, 340);
        let post = blockage(
            ShapeLayer::Li1,
            Rect::new(1360 - 85, -85, 1360 + 85, 340 + 85),
        );
        let met1 = layer_blocked(&grid, ShapeLayer::Met1);
        let nets = vec![
            net("A", Maze, &[li(0, 2), li(8, 2)]),
            net("B", Maze, &[li(3, 0), li(5, 0)]),
        ];
        problem(grid, nets, vec![post, met1], max_ripups)
    }

    #[test]
    fn rip_up_reroutes_the_blocking_net() {
        let p = ripup_problem(1);
        let sol = route_all(&p).unwrap();
        assert_eq!(
            sol.per_net,
            vec![report("A", 10 * 340, 0), report("B", 6 * 340, 0)]
        );
        assert_eq!(check(&p, &sol), vec![]);
    }

    #[test]
    fn without_rip_up_the_blocked_net_fails_naming_its_blocker() {
        let err = route_all(&ripup_problem(0)).unwrap_err();
        assert_eq!(err.failed_nets(), vec!["B"]);
        assert!(matches!(err.failures[0].reason, FailReason::Separated(..)));
        let message = err.to_string();
        assert!(
            message.starts_with("net B: terminals li1 (1.02 0.00) and li1 (1.70 0.00) separated"),
            "{message}"
        );
        assert!(message.contains("net A wires"), "{message}");
    }

    #[test]
    fn unroutable_net_is_the_only_one_reported() {
        let grid = Grid::uniform(8, 6, 340, 340);
        // A 100 nm thick ring, on both layers, 170 nm outside the wire square on (5,3).
        let (x0, y0, x1, y1) = (
            1700 - 85 - 170,
            1020 - 85 - 170,
            1700 + 85 + 170,
            1020 + 85 + 170,
        );
        let sides = [
            Rect::new(x0 - 100, y0 - 100, x1 + 100, y0),
            Rect::new(x0 - 100, y1, x1 + 100, y1 + 100),
            Rect::new(x0 - 100, y0, x0, y1),
            Rect::new(x1, y0, x1 + 100, y1),
        ];
        let ring = sides
            .iter()
            .flat_map(|&r| [blockage(ShapeLayer::Li1, r), blockage(ShapeLayer::Met1, r)])
            .collect();
        let nets = vec![
            net("X", Maze, &[li(0, 5), li(5, 3)]),
            net("Y", Maze, &[li(0, 0), li(7, 0)]),
        ];
        let err = route_all(&problem(grid, nets, ring, 3)).unwrap_err();
        assert_eq!(err.failed_nets(), vec!["X"]);
        let message = err.to_string();
        assert!(
            message.starts_with(
                "net X: terminals li1 (0.00 1.70) and li1 (1.70 1.02) separated; blocked by"
            ),
            "{message}"
        );
        assert!(message.contains("blockage at"), "{message}");
        assert!(!message.contains("net Y"), "{message}");
    }
}
