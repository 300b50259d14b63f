//! Why a net could not be routed, and what was in its way.

use std::collections::BTreeSet;
use std::fmt;

use super::geom::Entry;
use super::{um, Grid, Node, RLayer, Rect, ShapeLayer};

/// What stopped a net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum FailReason {
    /// A terminal lies outside the grid.
    TerminalOffGrid(Node),
    /// The wire square on a terminal node itself breaks spacing.
    TerminalBlocked(Node),
    /// No path joins the routed part of the net (holding the first terminal) to another.
    Separated(Node, Node),
    /// The track router found no row on either layer that every connection fits.
    NoTrack,
    /// A wire piece on this layer stays below the minimum area and cannot grow.
    MinArea(RLayer),
    /// Negotiation ended with the net still sharing space with the nets in `wires`.
    Shared,
    /// Two of the net's wires pinch this gap corner to corner (same-net spacing) and no
    /// patch over it keeps clear of the other nets.
    CornerPinch(ShapeLayer, Rect),
}

/// The shapes in the way: wires and pins of other nets, and blockages.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Blockers {
    /// Nets whose routed wires are in the way (rip-up candidates).
    pub wires: BTreeSet<usize>,
    /// Nets whose fixed shapes (pins, rails) are in the way.
    pub pins: BTreeSet<usize>,
    pub blockages: BTreeSet<(ShapeLayer, Rect)>,
}

impl Blockers {
    pub(crate) fn add(&mut self, e: &Entry) {
        match (e.shape.net, e.fixed) {
            (None, _) => {
                self.blockages.insert((e.shape.layer, e.shape.rect));
            }
            (Some(n), true) => {
                self.pins.insert(n);
            }
            (Some(n), false) => {
                self.wires.insert(n);
            }
        }
    }

    pub(crate) fn merge(&mut self, other: Blockers) {
        self.wires.extend(other.wires);
        self.pins.extend(other.pins);
        self.blockages.extend(other.blockages);
    }
}

/// One net that could not be routed.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct NetFailure {
    pub net: usize,
    pub reason: FailReason,
    /// Boxed: failures travel through every router's `Result`, which should stay small.
    pub blockers: Box<Blockers>,
}

impl NetFailure {
    pub fn new(net: usize, reason: FailReason, blockers: Blockers) -> NetFailure {
        NetFailure {
            net,
            reason,
            blockers: Box::new(blockers),
        }
    }
}

/// The nets `route_all` could not route (no partial solution is returned).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RouteError {
    /// Sorted by net index, one per failed net.
    pub failures: Vec<NetFailure>,
    net_names: Vec<String>,
    /// To name terminals by position in um rather than by grid index.
    grid: Grid,
}

impl RouteError {
    pub(crate) fn new(failures: Vec<NetFailure>, net_names: Vec<String>, grid: Grid) -> RouteError {
        RouteError {
            failures,
            net_names,
            grid,
        }
    }

    /// A terminal by layer and position in um, e.g. `li1 (0.28 0.42)`.
    fn at(&self, n: Node) -> String {
        let layer = n.layer.shape_layer();
        match (self.grid.xs.get(n.ix), self.grid.ys.get(n.iy)) {
            (Some(&x), Some(&y)) => format!("{layer} ({} {})", um(x), um(y)),
            _ => format!(
                "{layer} grid node {},{} (the grid has {}x{})",
                n.ix,
                n.iy,
                self.grid.nx(),
                self.grid.ny()
            ),
        }
    }

    /// Names of the failed nets, in net order.
    pub fn failed_nets(&self) -> Vec<&str> {
        self.failures
            .iter()
            .map(|f| self.net_names[f.net].as_str())
            .collect()
    }
}

/// Blockage rectangles listed in a message before the rest are only counted.
const LISTED_BLOCKAGES: usize = 3;

impl fmt::Display for RouteError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        for (i, fail) in self.failures.iter().enumerate() {
            if i > 0 {
                writeln!(f)?;
            }
            write!(f, "net {}: ", self.net_names[fail.net])?;
            match fail.reason {
                FailReason::TerminalOffGrid(t) => {
                    write!(f, "terminal {} is off the grid", self.at(t))?
                }
                FailReason::TerminalBlocked(t) => {
                    write!(f, "terminal {} is too close to other shapes", self.at(t))?
                }
                FailReason::Separated(a, b) => {
                    write!(f, "terminals {} and {} separated", self.at(a), self.at(b))?
                }
                FailReason::NoTrack => write!(f, "no free track")?,
                FailReason::Shared => write!(f, "still shares space after negotiating")?,
                FailReason::MinArea(l) => write!(
                    f,
                    "{} piece below minimum area cannot be extended",
                    l.shape_layer()
                )?,
                FailReason::CornerPinch(l, gap) => write!(
                    f,
                    "{l} wires meet corner to corner across {gap}, closer than spacing, and the gap cannot be filled"
                )?,
            }
            let b = &fail.blockers;
            let mut parts: Vec<String> = Vec::new();
            parts.extend(
                b.wires
                    .iter()
                    .map(|&n| format!("net {} wires", self.net_names[n])),
            );
            parts.extend(
                b.pins
                    .iter()
                    .map(|&n| format!("net {} pins", self.net_names[n])),
            );
            parts.extend(
                b.blockages
                    .iter()
                    .take(LISTED_BLOCKAGES)
                    .map(|(layer, r)| format!("{layer} blockage at {r}")),
            );
            if b.blockages.len() > LISTED_BLOCKAGES {
                parts.push(format!(
                    "{} more blockages",
                    b.blockages.len() - LISTED_BLOCKAGES
                ));
            }
            if !parts.is_empty() {
                write!(f, "; blocked by {}", parts.join(", "))?;
            }
        }
        Ok(())
    }
}

impl std::error::Error for RouteError {}
