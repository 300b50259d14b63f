//! Rectangle arithmetic, the shapes a wire element draws, and the bucketed spacing index
//! the routers query to decide whether a node, segment or via may be used by a net.

use super::{Grid, RLayer, Rect, Shape, ShapeLayer, WireRules};

/// A grid position `(ix, iy)`, independent of layer.
pub(crate) type At = (usize, usize);

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        debug_assert!(x0 < x1 && y0 < y1, "degenerate rect {x0},{y0},{x1},{y1}");
        Rect { x0, y0, x1, y1 }
    }

    /// A `side` x `side` square centred on `(cx, cy)` (odd sides lean to the high side).
    pub fn square(cx: i64, cy: i64, side: i64) -> Rect {
        Rect::centred(cx, cy, side, side)
    }

    /// A `w` x `h` rectangle centred on `(cx, cy)`.
    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }

    /// Smallest rectangle holding both.
    pub fn hull(&self, o: &Rect) -> Rect {
        Rect::new(
            self.x0.min(o.x0),
            self.y0.min(o.y0),
            self.x1.max(o.x1),
            self.y1.max(o.y1),
        )
    }

    pub fn expand(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    /// Spacing test with the conservative rule: one axis alone must clear `space`
    /// (diagonal neighbours never get Euclidean credit).
    pub fn is_spaced(&self, o: &Rect, space: i64) -> bool {
        let x_gap = (o.x0 - self.x1).max(self.x0 - o.x1);
        let y_gap = (o.y0 - self.y1).max(self.y0 - o.y1);
        x_gap >= space || y_gap >= space
    }

    /// True when the interiors intersect.
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }

    /// Mirror image about the horizontal line `y = axis2 / 2`.
    pub fn mirror_y(&self, axis2: i64) -> Rect {
        Rect::new(self.x0, axis2 - self.y1, self.x1, axis2 - self.y0)
    }

    /// True when the two share an edge segment or area (corner contact does not count).
    pub fn touches(&self, o: &Rect) -> bool {
        let ox = self.x1.min(o.x1) - self.x0.max(o.x0);
        let oy = self.y1.min(o.y1) - self.y0.max(o.y0);
        ox >= 0 && oy >= 0 && (ox > 0 || oy > 0)
    }
}

/// Area covered by the union of `rects`, by coordinate compression.
pub(crate) fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let mut area = 0;
    for xw in xs.windows(2) {
        for yw in ys.windows(2) {
            if rects
                .iter()
                .any(|r| r.x0 <= xw[0] && xw[1] <= r.x1 && r.y0 <= yw[0] && yw[1] <= r.y1)
            {
                area += (xw[1] - xw[0]) * (yw[1] - yw[0]);
            }
        }
    }
    area
}

impl WireRules {
    pub fn width(&self, layer: RLayer) -> i64 {
        match layer {
            RLayer::Li1 => self.li_width,
            RLayer::Met1 => self.met1_width,
        }
    }

    pub fn space(&self, layer: ShapeLayer) -> i64 {
        match layer {
            ShapeLayer::Li1 => self.li_space,
            ShapeLayer::Mcon => self.mcon_space,
            ShapeLayer::Met1 => self.met1_space,
        }
    }

    pub fn min_area(&self, layer: RLayer) -> i64 {
        match layer {
            RLayer::Li1 => self.li_min_area,
            RLayer::Met1 => self.met1_min_area,
        }
    }
}

impl Grid {
    /// A grid of `nx` x `ny` nodes at a uniform pitch, starting at the origin.
    pub fn uniform(nx: usize, ny: usize, pitch_x: i64, pitch_y: i64) -> Grid {
        Grid {
            xs: (0..nx as i64).map(|i| i * pitch_x).collect(),
            ys: (0..ny as i64).map(|i| i * pitch_y).collect(),
        }
    }

    pub fn nx(&self) -> usize {
        self.xs.len()
    }

    pub fn ny(&self) -> usize {
        self.ys.len()
    }

    pub fn point(&self, at: At) -> (i64, i64) {
        (self.xs[at.0], self.ys[at.1])
    }

    /// Centre-line distance between two nodes of one row or column.
    pub fn distance(&self, a: At, b: At) -> i64 {
        (self.xs[a.0] - self.xs[b.0]).abs() + (self.ys[a.1] - self.ys[b.1]).abs()
    }

    /// The wire drawn on `layer` from `a` to `b` (same row or column, or equal): the
    /// hull of the width squares on both end nodes, which is also the union of every node
    /// square and segment between them.
    pub fn run_rect(&self, rules: &WireRules, layer: RLayer, a: At, b: At) -> Rect {
        let w = rules.width(layer);
        let (ax, ay) = self.point(a);
        let (bx, by) = self.point(b);
        Rect::square(ax, ay, w).hull(&Rect::square(bx, by, w))
    }

    /// The three shapes of a via at `at`: li1 landing, mcon, and the met1 pad whose longer
    /// side runs along x when `pad_along_x`.
    pub fn via_shapes(
        &self,
        rules: &WireRules,
        at: At,
        pad_along_x: bool,
        net: usize,
    ) -> [Shape; 3] {
        let (x, y) = self.point(at);
        let c = rules.mcon_size;
        let (long, short) = (
            c + 2 * rules.met1_encl_mcon_end,
            c + 2 * rules.met1_encl_mcon,
        );
        let pad = if pad_along_x {
            Rect::centred(x, y, long, short)
        } else {
            Rect::centred(x, y, short, long)
        };
        let shape = |layer, rect| Shape {
            layer,
            rect,
            net: Some(net),
        };
        [
            shape(ShapeLayer::Li1, Rect::square(x, y, rules.li_width.max(c))),
            shape(ShapeLayer::Mcon, Rect::square(x, y, c)),
            shape(ShapeLayer::Met1, pad),
        ]
    }

    /// Bounding box of all node centres.
    pub fn bounds(&self) -> Rect {
        let (x0, x1) = (self.xs[0], self.xs[self.nx() - 1]);
        let (y0, y1) = (self.ys[0], self.ys[self.ny() - 1]);
        Rect {
            x0,
            y0,
            x1: x1.max(x0 + 1),
            y1: y1.max(y0 + 1),
        }
    }
}

/// A shape in the index, and whether it came from the problem (pins, blockages) or from a
/// routed wire (which rip-up may remove).
#[derive(Clone, Copy, Debug)]
pub(crate) struct Entry {
    pub shape: Shape,
    pub fixed: bool,
}

/// Uniform buckets over the routing area, one set per layer; shapes outside it land in
/// the edge buckets, and queries clamp the same way, so nothing is missed.
pub(crate) struct SpacingIndex {
    origin: (i64, i64),
    bucket: i64,
    cols: usize,
    rows: usize,
    /// Per layer (in [`layer_slot`] order) and bucket, the entries on that layer reaching
    /// into the bucket, stored inline so a query reads them in a row and meets only its
    /// own layer (an entry spanning several buckets is stored in each).
    buckets: [Vec<Vec<Entry>>; 3],
    spaces: [i64; 3],
}

fn layer_slot(layer: ShapeLayer) -> usize {
    match layer {
        ShapeLayer::Li1 => 0,
        ShapeLayer::Mcon => 1,
        ShapeLayer::Met1 => 2,
    }
}

impl SpacingIndex {
    pub fn new(grid: &Grid, rules: &WireRules) -> SpacingIndex {
        let area = grid.bounds();
        // About two pitches per bucket: a node query then touches at most four buckets.
        let pitch = |v: &[i64]| {
            if v.len() > 1 {
                (v[v.len() - 1] - v[0]) / (v.len() as i64 - 1)
            } else {
                0
            }
        };
        let bucket = (2 * pitch(&grid.xs).max(pitch(&grid.ys))).max(500);
        let cols = ((area.x1 - area.x0) / bucket + 1) as usize;
        let rows = ((area.y1 - area.y0) / bucket + 1) as usize;
        SpacingIndex {
            origin: (area.x0, area.y0),
            bucket,
            cols,
            rows,
            buckets: std::array::from_fn(|_| vec![Vec::new(); cols * rows]),
            spaces: [rules.li_space, rules.mcon_space, rules.met1_space],
        }
    }

    fn bucket_span(&self, r: &Rect) -> (usize, usize, usize, usize) {
        let clamp = |v: i64, origin: i64, n: usize| {
            ((v - origin).div_euclid(self.bucket)).clamp(0, n as i64 - 1) as usize
        };
        (
            clamp(r.x0, self.origin.0, self.cols),
            clamp(r.x1, self.origin.0, self.cols),
            clamp(r.y0, self.origin.1, self.rows),
            clamp(r.y1, self.origin.1, self.rows),
        )
    }

    /// The buckets `r` reaches into, as indices into any layer's `buckets`.
    fn buckets_under(&self, r: &Rect) -> impl Iterator<Item = usize> {
        let (c0, c1, r0, r1) = self.bucket_span(r);
        let cols = self.cols;
        (r0..=r1).flat_map(move |row| (c0..=c1).map(move |col| row * cols + col))
    }

    pub fn insert(&mut self, entry: Entry) {
        let slot = layer_slot(entry.shape.layer);
        for b in self.buckets_under(&entry.shape.rect) {
            self.buckets[slot][b].push(entry);
        }
    }

    /// Removes the routed wires (not the fixed shapes) of `net`, which must all be among
    /// `shapes`: only the buckets those reach into are visited, instead of rebuilding.
    pub fn remove_wires(&mut self, net: usize, shapes: &[Shape]) {
        for s in shapes {
            let slot = layer_slot(s.layer);
            for b in self.buckets_under(&s.rect) {
                self.buckets[slot][b].retain(|e| e.fixed || e.shape.net != Some(net));
            }
        }
    }

    /// Whether `rect` drawn on the layer of `e` by `net` would break spacing with `e`.
    /// Other nets and blockages always count; mcons of the same net count too (ct.2 has
    /// no same-net exemption) unless they are the very same cut.
    fn conflicts(&self, e: &Entry, slot: usize, rect: &Rect, net: usize) -> bool {
        let same_net = e.shape.net == Some(net);
        if same_net && (e.shape.layer != ShapeLayer::Mcon || e.shape.rect == *rect) {
            return false;
        }
        !rect.is_spaced(&e.shape.rect, self.spaces[slot])
    }

    /// Calls `found` with every entry `rect` would conflict with (an entry spanning
    /// several buckets may be reported more than once, in no promised order).
    pub fn for_each_conflict(
        &self,
        layer: ShapeLayer,
        rect: &Rect,
        net: usize,
        mut found: impl FnMut(&Entry),
    ) {
        let slot = layer_slot(layer);
        for b in self.buckets_under(&rect.expand(self.spaces[slot])) {
            for e in &self.buckets[slot][b] {
                if self.conflicts(e, slot, rect, net) {
                    found(e);
                }
            }
        }
    }

    /// Whether `net` may draw `rect` on `layer`, counting only the entries `counts` accepts.
    pub fn is_clear(
        &self,
        layer: ShapeLayer,
        rect: &Rect,
        net: usize,
        counts: impl Fn(&Entry) -> bool,
    ) -> bool {
        let slot = layer_slot(layer);
        self.buckets_under(&rect.expand(self.spaces[slot])).all(|b| {
            self.buckets[slot][b]
                .iter()
                .all(|e| !(counts(e) && self.conflicts(e, slot, rect, net)))
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spacing_rule_is_conservative_on_diagonals() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(a.is_spaced(&Rect::new(240, 0, 340, 100), 140));
        assert!(!a.is_spaced(&Rect::new(230, 0, 330, 100), 140));
        // 120 nm away on both axes: Euclidean 170 would pass, the conservative rule does not.
        assert!(!a.is_spaced(&Rect::new(220, 220, 300, 300), 140));
    }

    #[test]
    fn union_area_counts_overlap_once() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(5, 5, 15, 15);
        assert_eq!(union_area(&[a, b]), 175);
        assert_eq!(union_area(&[a, a]), 100);
    }

    #[test]
    fn index_finds_conflicts_across_buckets_and_outside_the_grid() {
        let grid = Grid::uniform(40, 40, 340, 240);
        let rules = WireRules::sky130();
        let mut index = SpacingIndex::new(&grid, &rules);
        let far = Rect::new(-5000, -5000, -4000, -4000);
        let long = Rect::new(0, 1000, 13000, 1170);
        for (rect, net) in [(far, None), (long, Some(1))] {
            index.insert(Entry {
                shape: Shape {
                    layer: ShapeLayer::Li1,
                    rect,
                    net,
                },
                fixed: true,
            });
        }
        let clear = |layer, rect, net| index.is_clear(layer, &rect, net, |_| true);
        assert!(!clear(ShapeLayer::Li1, Rect::new(-3900, -3900, -3800, -3800), 0));
        assert!(!clear(ShapeLayer::Li1, Rect::new(12000, 1200, 12170, 1370), 0));
        assert!(clear(ShapeLayer::Li1, Rect::new(12000, 1200, 12170, 1370), 1));
        assert!(clear(ShapeLayer::Met1, Rect::new(12000, 1200, 12170, 1370), 0));
        assert!(clear(ShapeLayer::Li1, Rect::new(12000, 1340, 12170, 1510), 0));
    }

    #[test]
    fn removing_wires_keeps_fixed_shapes_and_other_nets() {
        let grid = Grid::uniform(40, 40, 340, 240);
        let rules = WireRules::sky130();
        let mut index = SpacingIndex::new(&grid, &rules);
        let shape = |x0, net| Shape {
            layer: ShapeLayer::Li1,
            rect: Rect::new(x0, 1000, x0 + 3000, 1170),
            net: Some(net),
        };
        let (pin, wire, other) = (shape(0, 1), shape(5000, 1), shape(10000, 2));
        for (s, fixed) in [(pin, true), (wire, false), (other, false)] {
            index.insert(Entry { shape: s, fixed });
        }
        index.remove_wires(1, &[wire]);
        let blocked = |s: Shape| !index.is_clear(ShapeLayer::Li1, &s.rect, 0, |_| true);
        assert!(blocked(pin));
        assert!(!blocked(wire));
        assert!(blocked(other));
    }
}
