//! In-cell routers: a Lee maze router, a channel-style track router and a
//! negotiated-congestion (PathFinder) router behind one interface, working on a
//! non-uniform geometric grid in integer nanometres.
//!
//! Every wire is drawn from width-wide squares on grid nodes, width-wide segments between
//! grid-adjacent nodes, and li1-met1 vias (mcon plus its met1 pad). A node or segment is
//! only used when everything it draws keeps the layer spacing from other nets and from
//! blockages, so the output is legal by construction; [`check`] verifies that
//! independently.
//!
//! [`route_all`] routes the maze and track nets of a [`Problem`] in order, ripping up
//! blocking nets and retrying, then lets the negotiated nets negotiate around them, and
//! returns either a full [`Solution`] or a [`RouteError`] naming every net that failed.

mod area;
pub mod check;
mod corners;
mod error;
mod geom;
mod maze;
mod near;
mod negotiate;
mod state;
mod track;

#[cfg(test)]
mod proptests;
#[cfg(test)]
mod testkit;

use std::collections::VecDeque;
use std::fmt;

pub use error::{Blockers, FailReason, NetFailure, RouteError};
pub use maze::MazeRouter;
pub use negotiate::NegotiatedRouter;
pub use state::RouteState;
pub use track::TrackRouter;

use crate::tech::Rules;

/// An axis-aligned rectangle in nm with `x0 < x1` and `y0 < y1`.
#[derive(Clone, Copy, PartialEq, Eq, Hash, Debug, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

/// A routing layer: the layers the routers draw wires on.
#[derive(Clone, Copy, PartialEq, Eq, Hash, Debug, PartialOrd, Ord)]
pub enum RLayer {
    Li1,
    Met1,
}

/// A layer a router-visible shape can be on.
#[derive(Clone, Copy, PartialEq, Eq, Hash, Debug, PartialOrd, Ord)]
pub enum ShapeLayer {
    Li1,
    Mcon,
    Met1,
}

/// A drawn rectangle. `net: None` marks a blockage that no net may come near.
#[derive(Clone, Copy, PartialEq, Eq, Hash, Debug)]
pub struct Shape {
    pub layer: ShapeLayer,
    pub rect: Rect,
    pub net: Option<usize>,
}

/// Routing grid: node coordinates along x and y, each sorted ascending (pitches may vary).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Grid {
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
}

/// A grid node on a routing layer.
#[derive(Clone, Copy, PartialEq, Eq, Hash, Debug, PartialOrd, Ord)]
pub struct Node {
    pub layer: RLayer,
    pub ix: usize,
    pub iy: usize,
}

/// Which router handles a net.
#[derive(Clone, Copy, PartialEq, Eq, Hash, Debug)]
pub enum RouterKind {
    Maze,
    Track,
    Negotiated,
}

/// A net to route: its terminals are nodes whose fixed shapes already belong to the net.
#[derive(Clone, Debug)]
pub struct NetSpec {
    pub name: String,
    pub terminals: Vec<Node>,
    pub router: RouterKind,
    /// Overrides [`Problem::costs`] for this net.
    pub costs: Option<Costs>,
}

/// Path costs. `length` and `met1_penalty` are per nm (the penalty is added on met1),
/// `bend` per change of direction, `via` per li1-met1 via. The negotiated router also
/// charges `share` per other net sharing an element in its first round (and adds it to
/// the element's history each round it stays shared), the sharing cost growing by
/// `growth` percent a round; these two are read from [`Problem::costs`] only.
#[derive(Clone, Copy, PartialEq, Eq, Debug)]
pub struct Costs {
    pub length: u32,
    pub bend: u32,
    pub via: u32,
    pub met1_penalty: u32,
    pub share: u32,
    pub growth: u32,
}

impl Default for Costs {
    /// Prefers li1 and straight wires; met1 is for crossing over li1.
    fn default() -> Costs {
        Costs {
            length: 1,
            bend: 100,
            via: 1000,
            met1_penalty: 1,
            share: 1000,
            growth: 150,
        }
    }
}

/// The design-rule values the routers draw to, in nm (areas in nm^2).
#[derive(Clone, Copy, PartialEq, Eq, Debug)]
pub struct WireRules {
    pub li_width: i64,
    pub li_space: i64,
    pub li_min_area: i64,
    pub mcon_size: i64,
    pub mcon_space: i64,
    pub met1_width: i64,
    pub met1_space: i64,
    pub met1_encl_mcon: i64,
    pub met1_encl_mcon_end: i64,
    pub met1_min_area: i64,
}

impl WireRules {
    pub fn from_rules(r: &Rules) -> WireRules {
        WireRules {
            li_width: r.li_width,
            li_space: r.li_space,
            li_min_area: r.li_min_area,
            mcon_size: r.mcon_size,
            mcon_space: r.mcon_space,
            met1_width: r.met1_width,
            met1_space: r.met1_space,
            met1_encl_mcon: r.met1_encl_mcon,
            met1_encl_mcon_end: r.met1_encl_mcon_end,
            met1_min_area: r.met1_min_area,
        }
    }

    /// The SKY130 values from [`crate::tech::RULES`].
    pub fn sky130() -> WireRules {
        WireRules::from_rules(&crate::tech::RULES)
    }
}

/// Everything a routing run needs.
#[derive(Clone, Debug)]
pub struct Problem {
    pub grid: Grid,
    /// Pads, rails, other cell geometry (with their nets) and blockages (`net: None`).
    pub fixed: Vec<Shape>,
    /// Routed in this order.
    pub nets: Vec<NetSpec>,
    pub costs: Costs,
    pub rules: WireRules,
    /// How many rip-up rounds `route_all` may spend before giving up on a net.
    pub max_ripups: usize,
}

impl Problem {
    /// The costs that apply to `net`.
    pub fn costs_for(&self, net: usize) -> Costs {
        self.nets[net].costs.unwrap_or(self.costs)
    }
}

/// What one net's wiring came to.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct NetReport {
    pub name: String,
    /// Planar wire length in nm (li1 plus met1, centre line).
    pub length: i64,
    pub vias: usize,
}

/// A complete routing result.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Solution {
    /// The new wire shapes, each tagged with its net.
    pub shapes: Vec<Shape>,
    /// One report per net, in problem order.
    pub per_net: Vec<NetReport>,
}

/// A router routes one net into `state`, leaving the state unchanged when it fails.
pub trait Router {
    fn route(
        &self,
        problem: &Problem,
        net: usize,
        state: &mut RouteState,
    ) -> Result<(), NetFailure>;
}

fn router_for(kind: RouterKind) -> &'static dyn Router {
    match kind {
        RouterKind::Maze => &MazeRouter,
        RouterKind::Track => &TrackRouter,
        RouterKind::Negotiated => &NegotiatedRouter,
    }
}

/// Routes every net of `problem`, ripping up and retrying when a net is blocked by the
/// wires of others. Returns the whole solution or an error naming every failed net.
pub fn route_all(problem: &Problem) -> Result<Solution, RouteError> {
    let mut state = RouteState::new(problem);
    let (negotiated, sequential): (Vec<usize>, Vec<usize>) =
        (0..problem.nets.len()).partition(|&n| problem.nets[n].router == RouterKind::Negotiated);
    let mut queue: VecDeque<usize> = sequential.into_iter().collect();
    let mut failures = Vec::new();
    let mut ripups = 0;
    while let Some(net) = queue.pop_front() {
        let failure = match router_for(problem.nets[net].router).route(problem, net, &mut state) {
            Ok(()) => continue,
            Err(failure) => failure,
        };
        let victims: Vec<usize> = failure
            .blockers
            .wires
            .iter()
            .copied()
            .filter(|&v| state.is_routed(v))
            .collect();
        if ripups < problem.max_ripups && !victims.is_empty() {
            ripups += 1;
            for &v in &victims {
                state.rip_up(v);
            }
            // The failed net goes first so it gets the freed space, then the ripped nets.
            for &v in victims.iter().rev() {
                queue.push_front(v);
            }
            queue.push_front(net);
        } else {
            failures.push(failure);
        }
    }
    if failures.is_empty() && !negotiated.is_empty() {
        failures = negotiate::negotiate(problem, &mut state, &negotiated);
    }
    if failures.is_empty() {
        let mut solution = state.into_solution(problem);
        // The routers exempt a net's own wires from spacing; close (or report) the
        // corner pinches that leaves.
        failures = corners::close_corner_gaps(problem, &mut solution);
        if failures.is_empty() {
            return Ok(solution);
        }
    }
    failures.sort_by_key(|f| f.net);
    let names = problem.nets.iter().map(|n| n.name.clone()).collect();
    Err(RouteError::new(failures, names, problem.grid.clone()))
}

impl fmt::Display for Node {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let layer = match self.layer {
            RLayer::Li1 => "li1",
            RLayer::Met1 => "met1",
        };
        write!(f, "({layer} {},{})", self.ix, self.iy)
    }
}

/// A length in nm written in um as the scripts write it: at least two decimals, more
/// only where the value needs them (1000 -> "1.00", 285 -> "0.285").
pub fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    match text.strip_suffix('0') {
        Some(shorter) => shorter.to_string(),
        None => text,
    }
}

/// In um, like the router script's rectangles: `(x0 y0)-(x1 y1) um`.
impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "({} {})-({} {}) um",
            um(self.x0),
            um(self.y0),
            um(self.x1),
            um(self.y1)
        )
    }
}

impl fmt::Display for ShapeLayer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            ShapeLayer::Li1 => "li1",
            ShapeLayer::Mcon => "mcon",
            ShapeLayer::Met1 => "met1",
        })
    }
}

impl RLayer {
    pub fn shape_layer(self) -> ShapeLayer {
        match self {
            RLayer::Li1 => ShapeLayer::Li1,
            RLayer::Met1 => ShapeLayer::Met1,
        }
    }

    pub fn other(self) -> RLayer {
        match self {
            RLayer::Li1 => RLayer::Met1,
            RLayer::Met1 => RLayer::Li1,
        }
    }
}
