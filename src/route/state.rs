//! The routing state shared by all routers: the wires committed so far for each net, and
//! the spacing indexes over the problem's fixed shapes (built once) and over those wires
//! (updated as nets are committed and ripped up). While nets negotiate
//! (see [`super::negotiate`]) it also holds their sharing costs, and the wires of
//! negotiating nets stop blocking each other: they only cost.

use super::area::meet_min_area;
use super::error::{Blockers, NetFailure};
use super::geom::{At, Entry, SpacingIndex};
use super::near::{NetsNear, MAX_NETS};
use super::{Grid, NetReport, Problem, RLayer, Rect, Shape, ShapeLayer, Solution, WireRules};
use std::cell::RefCell;
use std::collections::BTreeSet;

/// A straight wire on one layer between two nodes of one row or column (or one node).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) struct Run {
    pub layer: RLayer,
    pub from: At,
    pub to: At,
}

impl Run {
    pub fn is_horizontal(&self) -> bool {
        self.from.1 == self.to.1 && self.from.0 != self.to.0
    }

    pub fn is_vertical(&self) -> bool {
        self.from.0 == self.to.0 && self.from.1 != self.to.1
    }

    /// The nodes the run passes, in grid order.
    pub fn nodes(&self) -> impl Iterator<Item = At> {
        let (x0, x1) = (self.from.0.min(self.to.0), self.from.0.max(self.to.0));
        let (y0, y1) = (self.from.1.min(self.to.1), self.from.1.max(self.to.1));
        (x0..=x1).flat_map(move |x| (y0..=y1).map(move |y| (x, y)))
    }

    pub fn contains(&self, at: At) -> bool {
        let within = |v: usize, a: usize, b: usize| a.min(b) <= v && v <= a.max(b);
        within(at.0, self.from.0, self.to.0) && within(at.1, self.from.1, self.to.1)
    }
}

/// A via with its chosen met1 pad orientation.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) struct Via {
    pub at: At,
    pub pad_along_x: bool,
}

/// A router's result for one net before it is committed.
#[derive(Clone, Debug, Default)]
pub(crate) struct Wiring {
    pub runs: Vec<Run>,
    pub vias: Vec<At>,
}

/// Which met1 pad orientations a via position allows (both false: no via there).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) struct PadChoice {
    pub along_x: bool,
    pub along_y: bool,
}

impl PadChoice {
    pub fn any(&self) -> bool {
        self.along_x || self.along_y
    }
}

/// PathFinder bookkeeping while negotiating nets may share space.
pub(crate) struct Congestion {
    /// Nets whose wires may overlap each other's space (at a cost) this negotiation.
    pub soft: Vec<bool>,
    /// Cost per other net sharing an element, this round.
    pub present: u64,
    /// Cost learned per (layer, node) from every round it was shared; li1 first.
    pub history: Vec<u64>,
    /// Per net, what hard shapes allow: these do not move while nets negotiate, so each
    /// answer holds for the whole negotiation (most of the search time went to asking
    /// the same spacing questions again every round).
    hard: RefCell<Vec<Option<HardAnswers>>>,
    /// Whether a via's met1 pad is the less shared one where both are legal.
    pads_by_sharing: bool,
    /// Only the negotiating nets' wires, which are what sharing is counted against.
    soft_index: SpacingIndex,
    /// The same as bit sets per wire element, for the search (none beyond
    /// [`MAX_NETS`] nets: then the search asks `soft_index`).
    near: Option<NetsNear>,
}

/// One net's cached legality answers; 0 means not asked yet.
struct HardAnswers {
    /// Per layer and axis (li1 x, li1 y, met1 x, met1 y): the segment from a node to its
    /// +x (+y) neighbour, or the node itself at index 4 (li1) and 5 (met1). 1 clear, 2 not.
    runs: [Vec<u8>; 6],
    /// Per node: 1 + the legal pad orientations (bit 0 along x, bit 1 along y).
    vias: Vec<u8>,
}

impl HardAnswers {
    fn new(nodes: usize) -> HardAnswers {
        HardAnswers {
            runs: std::array::from_fn(|_| vec![0; nodes]),
            vias: vec![0; nodes],
        }
    }
}

/// Where nets still share space after a round: which nets each one overlaps, and the
/// shapes involved (both sides of every conflict).
#[derive(Default)]
pub(crate) struct Sharing {
    pub with: Vec<BTreeSet<usize>>,
    pub shapes: Vec<Shape>,
}

struct Routed {
    shapes: Vec<Shape>,
    length: i64,
    vias: usize,
}

/// Committed wires and the spacing indexes the routers query.
pub struct RouteState {
    grid: Grid,
    rules: WireRules,
    /// The problem's fixed shapes (pins, blockages), which never move.
    fixed: SpacingIndex,
    /// Every committed wire; a query asks both indexes.
    wires: SpacingIndex,
    routes: Vec<Option<Routed>>,
    congestion: Option<Congestion>,
}

impl RouteState {
    pub fn new(problem: &Problem) -> RouteState {
        let mut fixed = SpacingIndex::new(&problem.grid, &problem.rules);
        for &shape in &problem.fixed {
            fixed.insert(Entry { shape, fixed: true });
        }
        RouteState {
            grid: problem.grid.clone(),
            rules: problem.rules,
            fixed,
            wires: SpacingIndex::new(&problem.grid, &problem.rules),
            routes: (0..problem.nets.len()).map(|_| None).collect(),
            congestion: None,
        }
    }

    pub fn is_routed(&self, net: usize) -> bool {
        self.routes[net].is_some()
    }

    /// Removes a net's wires, freeing their space for others.
    pub fn rip_up(&mut self, net: usize) {
        let Some(routed) = self.routes[net].take() else { return };
        self.wires.remove_wires(net, &routed.shapes);
        if let Some(c) = self.congestion.as_mut().filter(|c| c.soft[net]) {
            c.soft_index.remove_wires(net, &routed.shapes);
            if let Some(near) = &mut c.near {
                near.remove(net);
            }
        }
    }

    pub(crate) fn grid(&self) -> &Grid {
        &self.grid
    }

    pub(crate) fn rules(&self) -> &WireRules {
        &self.rules
    }

    /// Whether `net` may draw the run from `a` to `b` on `layer` (a node when `a == b`).
    pub(crate) fn run_clear(&self, layer: RLayer, a: At, b: At, net: usize) -> bool {
        let uncached = || {
            let rect = self.grid.run_rect(&self.rules, layer, a, b);
            self.clear_rect(layer.shape_layer(), &rect, net)
        };
        let low = a.min(b);
        let (dx, dy) = (a.0.abs_diff(b.0), a.1.abs_diff(b.1));
        let slot = match (dx, dy) {
            (0, 0) => 4 + layer as usize,
            (1, 0) => layer as usize * 2,
            (0, 1) => layer as usize * 2 + 1,
            _ => return uncached(),
        };
        let i = low.1 * self.grid.nx() + low.0;
        self.cached(net, |h| &mut h.runs[slot][i], || u8::from(!uncached()) + 1) == 1
    }

    /// While negotiating, `answer` for `net` from (or into) the hard-shape cache slot
    /// `slot` picks; otherwise `answer` itself (other wires may have moved since).
    fn cached(
        &self,
        net: usize,
        slot: impl FnOnce(&mut HardAnswers) -> &mut u8,
        answer: impl FnOnce() -> u8,
    ) -> u8 {
        let Some(c) = &self.congestion else { return answer() };
        let nodes = self.grid.nx() * self.grid.ny();
        let mut hard = c.hard.borrow_mut();
        let answers = hard[net].get_or_insert_with(|| HardAnswers::new(nodes));
        let known = slot(answers);
        if *known == 0 {
            *known = answer();
        }
        *known
    }

    /// Whether `e` stops other nets outright; while negotiating, the wires of negotiating
    /// nets do not (they are priced by [`RouteState::sharing`] instead).
    fn blocks(&self, e: &Entry) -> bool {
        match (&self.congestion, e.shape.net) {
            (Some(c), Some(owner)) => e.fixed || !c.soft[owner],
            _ => true,
        }
    }

    fn clear_rect(&self, layer: ShapeLayer, rect: &Rect, net: usize) -> bool {
        // Fixed shapes block every net, negotiating or not.
        self.fixed.is_clear(layer, rect, net, |_| true)
            && self.wires.is_clear(layer, rect, net, |e| self.blocks(e))
    }

    /// Starts a negotiation among the nets marked in `soft`, at `present` per shared
    /// element; `pads_by_sharing` as in [`Congestion`].
    pub(crate) fn start_negotiation(&mut self, soft: Vec<bool>, present: u64, pads_by_sharing: bool) {
        let nodes = self.grid.nx() * self.grid.ny();
        let nets = soft.len();
        let mut soft_index = SpacingIndex::new(&self.grid, &self.rules);
        let mut near =
            (self.routes.len() <= MAX_NETS).then(|| NetsNear::new(&self.grid, &self.rules));
        for (net, routed) in self.routes.iter().enumerate() {
            let Some(routed) = routed.as_ref().filter(|_| soft[net]) else { continue };
            for &shape in &routed.shapes {
                soft_index.insert(Entry {
                    shape,
                    fixed: false,
                });
                if let Some(near) = &mut near {
                    near.add(net, &shape);
                }
            }
        }
        self.congestion = Some(Congestion {
            soft,
            present,
            history: vec![0; 2 * nodes],
            hard: RefCell::new((0..nets).map(|_| None).collect()),
            pads_by_sharing,
            soft_index,
            near,
        });
    }

    /// Ends the negotiation: every wire blocks every other net again.
    pub(crate) fn end_negotiation(&mut self) {
        self.congestion = None;
    }

    pub(crate) fn congestion(&self) -> Option<&Congestion> {
        self.congestion.as_ref()
    }

    pub(crate) fn congestion_mut(&mut self) -> Option<&mut Congestion> {
        self.congestion.as_mut()
    }

    /// How many other negotiating nets' wires the segment of `net` from `a` to its grid
    /// neighbour `b` on `layer` would be too close to.
    pub(crate) fn segment_sharing(&self, layer: RLayer, a: At, b: At, net: usize) -> usize {
        if let Some(near) = self.congestion.as_ref().and_then(|c| c.near.as_ref()) {
            return near.near_segment(layer, a, b, net) as usize;
        }
        let rect = self.grid.run_rect(&self.rules, layer, a, b);
        self.sharing_all(&[(layer.shape_layer(), rect)], net)
    }

    /// Like [`RouteState::sharing`] for several shapes together (each net counted once).
    fn sharing_all(&self, shapes: &[(ShapeLayer, Rect)], net: usize) -> usize {
        let Some(c) = &self.congestion else { return 0 };
        // A plain list: most elements share with nobody, so it never allocates there.
        let mut others: Vec<usize> = Vec::new();
        for (layer, rect) in shapes {
            c.soft_index.for_each_conflict(*layer, rect, net, |e| {
                if let Some(other) = e.shape.net.filter(|o| !others.contains(o)) {
                    others.push(other);
                }
            });
        }
        others.len()
    }

    /// Every conflict between the wires of different negotiating nets.
    pub(crate) fn shared(&self) -> Sharing {
        let mut found = Sharing {
            with: vec![BTreeSet::new(); self.routes.len()],
            shapes: Vec::new(),
        };
        let Some(c) = &self.congestion else { return found };
        for (net, routed) in self.routes.iter().enumerate() {
            let Some(routed) = routed else { continue };
            for s in &routed.shapes {
                let mut hit = false;
                c.soft_index.for_each_conflict(s.layer, &s.rect, net, |e| {
                    if let Some(other) = e.shape.net.filter(|&o| o != net) {
                        found.with[net].insert(other);
                        hit = true;
                    }
                });
                if hit {
                    found.shapes.push(*s);
                }
            }
        }
        found
    }

    /// The (layer, node) history slots a shape covers: nodes whose centre lies in it, on
    /// its layer (both layers for a cut).
    pub(crate) fn history_slots(&self, s: &Shape) -> Vec<usize> {
        let nodes = self.grid.nx() * self.grid.ny();
        let layers: &[usize] = match s.layer {
            ShapeLayer::Li1 => &[0],
            ShapeLayer::Met1 => &[1],
            ShapeLayer::Mcon => &[0, 1],
        };
        // The coordinates are sorted, so the nodes inside form one index range per axis.
        let within = |v: &[i64], lo: i64, hi: i64| {
            v.partition_point(|&c| c < lo)..v.partition_point(|&c| c <= hi)
        };
        let xs = within(&self.grid.xs, s.rect.x0, s.rect.x1);
        let mut slots = Vec::new();
        for iy in within(&self.grid.ys, s.rect.y0, s.rect.y1) {
            for ix in xs.clone() {
                slots.extend(layers.iter().map(|l| l * nodes + iy * self.grid.nx() + ix));
            }
        }
        slots
    }

    /// The pad orientations with which `net` may put a via at `at`.
    pub(crate) fn via_pads(&self, at: At, net: usize) -> PadChoice {
        let i = at.1 * self.grid.nx() + at.0;
        let bits = self.cached(net, |h| &mut h.vias[i], || {
            let choice = self.uncached_via_pads(at, net);
            1 + u8::from(choice.along_x) + 2 * u8::from(choice.along_y)
        }) - 1;
        PadChoice {
            along_x: bits & 1 != 0,
            along_y: bits & 2 != 0,
        }
    }

    fn uncached_via_pads(&self, at: At, net: usize) -> PadChoice {
        let [land, cut, _] = self.grid.via_shapes(&self.rules, at, true, net);
        if !self.clear(&land, net) || !self.clear(&cut, net) {
            return PadChoice {
                along_x: false,
                along_y: false,
            };
        }
        let pad_clear =
            |along_x| self.clear(&self.grid.via_shapes(&self.rules, at, along_x, net)[2], net);
        PadChoice {
            along_x: pad_clear(true),
            along_y: pad_clear(false),
        }
    }

    /// How many other negotiating nets' wires a via of `net` at `at` would be too close
    /// to, with the better of its legal pads (call only where [`RouteState::via_pads`]
    /// allows one).
    pub(crate) fn via_sharing(&self, at: At, net: usize) -> usize {
        let choice = self.via_pads(at, net);
        [(true, choice.along_x), (false, choice.along_y)]
            .into_iter()
            .filter(|&(_, legal)| legal)
            .map(|(along_x, _)| {
                if let Some(near) = self.congestion.as_ref().and_then(|c| c.near.as_ref()) {
                    return near.near_via(at, along_x, net) as usize;
                }
                self.sharing_all(&self.via_shape_list(at, along_x, net), net)
            })
            .min()
            .unwrap_or(0)
    }

    /// The layers and rectangles a via of `net` at `at` draws.
    fn via_shape_list(&self, at: At, along_x: bool, net: usize) -> Vec<(ShapeLayer, Rect)> {
        let shapes = self.grid.via_shapes(&self.rules, at, along_x, net);
        shapes.iter().map(|s| (s.layer, s.rect)).collect()
    }

    fn clear(&self, s: &Shape, net: usize) -> bool {
        self.clear_rect(s.layer, &s.rect, net)
    }

    /// Adds whatever keeps `net` from drawing `rect` on `layer` to `blockers`.
    pub(crate) fn collect_blockers(
        &self,
        layer: ShapeLayer,
        rect: &Rect,
        net: usize,
        blockers: &mut Blockers,
    ) {
        for index in [&self.fixed, &self.wires] {
            index.for_each_conflict(layer, rect, net, |e| blockers.add(e));
        }
    }

    pub(crate) fn collect_run_blockers(
        &self,
        layer: RLayer,
        a: At,
        b: At,
        net: usize,
        blockers: &mut Blockers,
    ) {
        let rect = self.grid.run_rect(&self.rules, layer, a, b);
        self.collect_blockers(layer.shape_layer(), &rect, net, blockers);
    }

    pub(crate) fn collect_via_blockers(&self, at: At, net: usize, blockers: &mut Blockers) {
        for along_x in [true, false] {
            for s in self.grid.via_shapes(&self.rules, at, along_x, net) {
                self.collect_blockers(s.layer, &s.rect, net, blockers);
            }
        }
    }

    /// Index of the first via in `vias` whose mcon is too close to an earlier one of the
    /// same list (one net's own cuts must keep mcon spacing too).
    pub(crate) fn first_crowded_via(&self, vias: &[At]) -> Option<usize> {
        let cut = |at| {
            Rect::square(
                self.grid.point(at).0,
                self.grid.point(at).1,
                self.rules.mcon_size,
            )
        };
        (1..vias.len()).find(|&i| {
            vias[..i].iter().any(|&earlier| {
                earlier != vias[i] && !cut(earlier).is_spaced(&cut(vias[i]), self.rules.mcon_space)
            })
        })
    }

    /// Fixes pad orientations, grows short pieces to minimum area, and records the wiring.
    /// On failure nothing is recorded.
    pub(crate) fn commit(
        &mut self,
        problem: &Problem,
        net: usize,
        mut wiring: Wiring,
    ) -> Result<(), NetFailure> {
        let vias: Vec<Via> = wiring
            .vias
            .iter()
            .map(|&at| self.choose_pad(&wiring, at, net))
            .collect();
        meet_min_area(self, problem, net, &mut wiring, &vias)?;
        let mut shapes: Vec<Shape> = wiring
            .runs
            .iter()
            .map(|r| Shape {
                layer: r.layer.shape_layer(),
                rect: self.grid.run_rect(&self.rules, r.layer, r.from, r.to),
                net: Some(net),
            })
            .collect();
        for v in &vias {
            shapes.extend(self.grid.via_shapes(&self.rules, v.at, v.pad_along_x, net));
        }
        for &shape in &shapes {
            let entry = Entry {
                shape,
                fixed: false,
            };
            self.wires.insert(entry);
            if let Some(c) = self.congestion.as_mut().filter(|c| c.soft[net]) {
                c.soft_index.insert(entry);
                if let Some(near) = &mut c.near {
                    near.add(net, &shape);
                }
            }
        }
        let length = wiring
            .runs
            .iter()
            .map(|r| self.grid.distance(r.from, r.to))
            .sum();
        self.routes[net] = Some(Routed {
            shapes,
            length,
            vias: vias.len(),
        });
        Ok(())
    }

    /// Orients the pad along the met1 wire leaving the via, if that orientation is legal.
    fn choose_pad(&self, wiring: &Wiring, at: At, net: usize) -> Via {
        let met1_here = |horizontal: bool| {
            wiring.runs.iter().any(|r| {
                r.layer == RLayer::Met1
                    && r.contains(at)
                    && if horizontal {
                        r.is_horizontal()
                    } else {
                        r.is_vertical()
                    }
            })
        };
        let choice = self.via_pads(at, net);
        let prefer_x = met1_here(true) || !met1_here(false);
        let mut pad_along_x = if prefer_x {
            choice.along_x
        } else {
            !choice.along_y
        };
        let priced = self.congestion.as_ref().filter(|c| c.pads_by_sharing);
        if let Some(c) = priced.filter(|_| choice.along_x && choice.along_y) {
            // The search priced the via with its less shared pad (`via_sharing`): draw
            // that one, or the net may share where it paid for no sharing and never
            // negotiate its way out.
            let shared = |along_x| match &c.near {
                Some(near) => near.near_via(at, along_x, net) as usize,
                None => self.sharing_all(&self.via_shape_list(at, along_x, net), net),
            };
            let (x, y) = (shared(true), shared(false));
            if x != y {
                pad_along_x = x < y;
            }
        }
        Via { at, pad_along_x }
    }

    pub(crate) fn into_solution(self, problem: &Problem) -> Solution {
        let mut shapes = Vec::new();
        let mut per_net = Vec::new();
        for (spec, routed) in problem.nets.iter().zip(self.routes) {
            let routed = routed.expect("route_all only builds a solution when every net is routed");
            shapes.extend(routed.shapes);
            per_net.push(NetReport {
                name: spec.name.clone(),
                length: routed.length,
                vias: routed.vias,
            });
        }
        Solution { shapes, per_net }
    }
}
