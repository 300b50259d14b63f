//! While nets negotiate, which negotiating nets' wires each wire element would break
//! spacing with, kept per element as a bit set and updated as nets are committed and
//! ripped up. The search then prices an element by counting bits instead of querying
//! the spacing index: most of the negotiated router's time went to those queries.

use super::geom::At;
use super::{Grid, RLayer, Rect, Shape, ShapeLayer, WireRules};

/// The elements a net may draw, per node: the segment to the +x and to the +y neighbour
/// on li1 and on met1, and a via's li1 landing, mcon and either met1 pad.
const KINDS: usize = 8;
const LAND: usize = 4;
const CUT: usize = 5;
const PAD_ALONG_X: usize = 6;
const PAD_ALONG_Y: usize = 7;

/// Bit sets over nets: a cell with more negotiating nets than bits falls back to the
/// spacing index.
pub(crate) type NetBits = u128;
pub(crate) const MAX_NETS: usize = NetBits::BITS as usize;

pub(crate) struct NetsNear {
    nx: usize,
    rules: WireRules,
    /// Per kind, the x extents `(x0, x1)` of its elements by column and their y extents
    /// by row: the element at `(ix, iy)` exists where both lists reach that far
    /// (segments need a neighbour) and draws the product of the two.
    extents: [(Vec<(i64, i64)>, Vec<(i64, i64)>); KINDS],
    near: [Vec<NetBits>; KINDS],
}

impl NetsNear {
    pub fn new(grid: &Grid, rules: &WireRules) -> NetsNear {
        let nodes = grid.nx() * grid.ny();
        // An element's x extent depends on its column alone and its y extent on its row
        // alone, so the first row and column give them all.
        let extents = std::array::from_fn(|kind| {
            let element = |at| Self::element(grid, rules, kind, at);
            let xs = (0..grid.nx()).map_while(|ix| element((ix, 0)).map(|r| (r.x0, r.x1)));
            let ys = (0..grid.ny()).map_while(|iy| element((0, iy)).map(|r| (r.y0, r.y1)));
            (xs.collect(), ys.collect())
        });
        NetsNear {
            nx: grid.nx(),
            rules: *rules,
            extents,
            near: std::array::from_fn(|_| vec![0; nodes]),
        }
    }

    /// The rectangle element `kind` draws at `at`, if it exists there (segments need a
    /// neighbour); its layer is the one [`NetsNear::kinds_on`] lists it under.
    fn element(grid: &Grid, rules: &WireRules, kind: usize, at: At) -> Option<Rect> {
        let (nx, ny) = (grid.nx(), grid.ny());
        if kind < LAND {
            let layer = if kind < 2 { RLayer::Li1 } else { RLayer::Met1 };
            let next = if kind % 2 == 0 { (at.0 + 1, at.1) } else { (at.0, at.1 + 1) };
            if next.0 >= nx || next.1 >= ny {
                return None;
            }
            return Some(grid.run_rect(rules, layer, at, next));
        }
        let shapes = grid.via_shapes(rules, at, kind != PAD_ALONG_Y, 0);
        Some(shapes[(kind - LAND).min(2)].rect)
    }

    /// The element kinds drawn on `layer`: only they can come too close to its shapes.
    fn kinds_on(layer: ShapeLayer) -> &'static [usize] {
        match layer {
            ShapeLayer::Li1 => &[0, 1, LAND],
            ShapeLayer::Mcon => &[CUT],
            ShapeLayer::Met1 => &[2, 3, PAD_ALONG_X, PAD_ALONG_Y],
        }
    }

    /// Indices of the `extents` closer than `space` to `lo..hi` on their axis. The grid's
    /// coordinates are sorted, so both ends of the extents grow with the index and the
    /// answer is one range.
    fn closer(extents: &[(i64, i64)], lo: i64, hi: i64, space: i64) -> std::ops::Range<usize> {
        let start = extents.partition_point(|e| e.1 <= lo - space);
        let end = extents.partition_point(|e| e.0 < hi + space);
        start..end.max(start)
    }

    /// Records that `net` drew `shape`.
    pub fn add(&mut self, net: usize, shape: &Shape) {
        let space = self.rules.space(shape.layer);
        let r = &shape.rect;
        let bit: NetBits = 1 << net;
        for &kind in Self::kinds_on(shape.layer) {
            // Too close means closer than `space` on both axes (see `Rect::is_spaced`).
            let (xs, ys) = &self.extents[kind];
            let cols = Self::closer(xs, r.x0, r.x1, space);
            for iy in Self::closer(ys, r.y0, r.y1, space) {
                let row = iy * self.nx;
                for bits in &mut self.near[kind][row + cols.start..row + cols.end] {
                    *bits |= bit;
                }
            }
        }
    }

    /// Forgets every wire of `net`.
    pub fn remove(&mut self, net: usize) {
        let keep = !((1 as NetBits) << net);
        for bits in self.near.iter_mut().flatten() {
            *bits &= keep;
        }
    }

    /// Other nets near the segment from `a` to its grid neighbour `b` on `layer`.
    pub fn near_segment(&self, layer: RLayer, a: At, b: At, net: usize) -> u32 {
        let low = a.min(b);
        let kind = layer as usize * 2 + usize::from(a.0 == b.0);
        self.others(self.near[kind][low.1 * self.nx + low.0], net)
    }

    /// Other nets near a via at `at` with its pad along x or y.
    pub fn near_via(&self, at: At, pad_along_x: bool, net: usize) -> u32 {
        let i = at.1 * self.nx + at.0;
        let pad = if pad_along_x { PAD_ALONG_X } else { PAD_ALONG_Y };
        self.others(self.near[LAND][i] | self.near[CUT][i] | self.near[pad][i], net)
    }

    fn others(&self, bits: NetBits, net: usize) -> u32 {
        (bits & !((1 as NetBits) << net)).count_ones()
    }
}

#[cfg(test)]
mod tests {
    use super::super::geom::{Entry, SpacingIndex};
    use super::super::testkit::fixed_seed;
    use super::*;
    use proptest::prelude::*;

    /// What the bit sets must agree with: the distinct other nets the spacing index
    /// finds too close to `shapes` (a routing net's own wires are ripped up first).
    fn counted(index: &SpacingIndex, shapes: &[Shape], net: usize) -> u32 {
        let mut others = Vec::new();
        for s in shapes {
            index.for_each_conflict(s.layer, &s.rect, net, |e| {
                others.extend(e.shape.net.filter(|&o| o != net && !others.contains(&o)));
            });
        }
        others.len() as u32
    }

    proptest! {
        #![proptest_config(fixed_seed(256))]

        /// Random wires (runs of any length on either layer, and vias) of random nets on a
        /// non-uniform grid, some then ripped up: every element's count matches the index.
        #[test]
        fn bit_sets_match_the_spacing_index(
            pitches in prop::collection::vec((230i64..480, 200i64..400), 6..10),
            wires in prop::collection::vec((0usize..4, 0usize..10, 0usize..10, 0usize..4, any::<bool>(), 0u8..3), 1..14),
            ripped in 0usize..4,
        ) {
            let xs = pitches.iter().scan(0, |x, p| { *x += p.0; Some(*x) }).collect();
            let ys = pitches.iter().scan(0, |y, p| { *y += p.1; Some(*y) }).collect();
            let grid = Grid { xs, ys };
            let rules = WireRules::sky130();
            let n = grid.nx();
            let mut near = NetsNear::new(&grid, &rules);
            let mut drawn: Vec<Shape> = Vec::new();
            for &(net, ix, iy, len, along_x, what) in &wires {
                let a = (ix % n, iy % n);
                let b = if along_x { ((a.0 + len).min(n - 1), a.1) } else { (a.0, (a.1 + len).min(n - 1)) };
                let shapes: Vec<Shape> = match what {
                    0 | 1 => {
                        let layer = if what == 0 { RLayer::Li1 } else { RLayer::Met1 };
                        vec![Shape { layer: layer.shape_layer(), rect: grid.run_rect(&rules, layer, a, b), net: Some(net) }]
                    }
                    _ => grid.via_shapes(&rules, a, along_x, net).to_vec(),
                };
                drawn.extend(&shapes);
            }
            for s in &drawn {
                near.add(s.net.unwrap(), s);
            }
            near.remove(ripped);
            let mut index = SpacingIndex::new(&grid, &rules);
            for &shape in drawn.iter().filter(|s| s.net != Some(ripped)) {
                index.insert(Entry { shape, fixed: false });
            }
            for net in 0..4 {
                for iy in 0..n {
                    for ix in 0..n {
                        let at = (ix, iy);
                        for layer in [RLayer::Li1, RLayer::Met1] {
                            for next in [(ix + 1, iy), (ix, iy + 1)].into_iter().filter(|b| b.0 < n && b.1 < n) {
                                let rect = grid.run_rect(&rules, layer, at, next);
                                let s = Shape { layer: layer.shape_layer(), rect, net: Some(net) };
                                prop_assert_eq!(near.near_segment(layer, at, next, net), counted(&index, &[s], net), "{:?} {:?}->{:?}", layer, at, next);
                            }
                        }
                        for along_x in [true, false] {
                            let via = grid.via_shapes(&rules, at, along_x, net);
                            prop_assert_eq!(near.near_via(at, along_x, net), counted(&index, &via, net), "via {:?}", at);
                        }
                    }
                }
            }
        }
    }
}
