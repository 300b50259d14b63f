//! Turns a symbolic cell into drawn rectangles on the kit's layers: diffusion strips,
//! gates with their poly contacts, diffusion contacts, rails, wells and implants.
//!
//! The result also names the routing grid and the terminals each net must reach, so
//! the routers can wire it; [`Layout::add_wires`] merges their output back.
use crate::domain;
use crate::symbolic::{DiffNode, SymbolicCell};
use crate::tech::{self, grid, Layer, Template, RULES};
use std::collections::BTreeMap;

pub use crate::route::Rect;

/// The rectangle reaching `hw` and `hh` either side of `(x, y)`.
pub fn around(x: i64, y: i64, hw: i64, hh: i64) -> Rect {
    Rect::new(x - hw, y - hh, x + hw, y + hh)
}

/// A drawn rectangle, with the net it belongs to where that is known.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A text label that names a net (and makes it a pin when `pin` is set).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A point the router must reach for a net: a li1 grid node overlapping the net's pad.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Terminal {
    pub ix: usize,
    pub iy: usize,
}

/// The generated cell before and after routing.
#[derive(Debug, Clone)]
pub struct Layout {
    pub name: String,
    pub template: Template,
    pub width: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// Signal pins (on li1) and the supply pins of the template.
    pub pins: Vec<String>,
    /// Routing grid node coordinates.
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
    /// Per net, the terminals to connect (one per pad or rail).
    pub terminals: BTreeMap<String, Vec<Terminal>>,
}

/// What can go wrong turning a symbolic cell into geometry.
#[derive(Debug, thiserror::Error)]
#[error("{file}:{line}: {message}")]
pub struct LayoutError {
    pub file: String,
    pub line: usize,
    pub message: String,
}

fn half(v: i64) -> i64 {
    v / 2
}

/// Generate the cell's geometry (no signal wiring yet).
pub fn generate(cell: &SymbolicCell) -> Result<Layout, LayoutError> {
    let template = match cell.template.as_str() {
        "double" => tech::double_height(),
        _ => tech::unithd(),
    };
    let fail = |line: usize, message: String| LayoutError { file: cell.file.display().to_string(), line, message };
    let r = RULES;
    let ncols = cell.columns();
    let last_x = grid::column_x(ncols - 1);
    let width = template.width(template.sites_for(last_x + half(r.licon_size) + r.diff_encl_licon_end + grid::DIFF_EDGE_GAP));
    let low_well = domain::plan(cell, &template, width).map_err(|(line, m)| fail(line, m))?;
    let width = low_well.as_ref().map_or(width, |w| w.width);
    let mut shapes = Vec::new();
    let mut terminal_rects: Vec<(String, Rect)> = Vec::new();
    let licon_half = half(r.licon_size);

    for (row_index, row) in template.rows.iter().enumerate() {
        let strips: Vec<_> = cell.strips.iter().filter(|s| s.row == row_index).collect();
        if strips.is_empty() {
            continue;
        }
        // Row-local coordinates are those of a single-height cell; mirrored rows map y -> 2*h_row - y.
        let row_origin = if row.dir > 0 { 0 } else { 2 * tech::unithd().height };
        let place = |rect: Rect| if row.dir > 0 { rect } else { rect.mirror_y(row_origin) };
        let local = tech::unithd().rows[0];
        let n_strip = strips.iter().filter(|s| s.device.is_n()).max_by_key(|s| s.w);
        let p_strip = strips.iter().filter(|s| !s.device.is_n()).max_by_key(|s| s.w);
        let ndiff_top = n_strip.map(|s| local.ndiff_base + s.w).unwrap_or(local.ndiff_base);
        let pdiff_bottom = p_strip.map(|s| local.pdiff_base - s.w).unwrap_or(local.pdiff_base);
        if let Some(s) = n_strip {
            if ndiff_top > local.ndiff_limit {
                return Err(fail(s.line, format!("n width {} um exceeds the row's {} um", s.w as f64 / 1e3, (local.ndiff_limit - local.ndiff_base) as f64 / 1e3)));
            }
        }
        if let Some(s) = p_strip {
            if pdiff_bottom < local.pdiff_limit {
                return Err(fail(s.line, format!("p width {} um exceeds the row's {} um", s.w as f64 / 1e3, (local.pdiff_base - local.pdiff_limit) as f64 / 1e3)));
            }
        }
        // Gate contacts sit in one band between the strips (licon.14 keeps them off diffusion).
        let pad_lo = ndiff_top + r.poly_licon_diff_space + licon_half;
        let pad_hi = pdiff_bottom - r.poly_licon_diff_space - licon_half;
        // p diffusion needs more room (licon.9): pull a row chosen too near it back down.
        let pad_hi_p = pdiff_bottom - r.poly_licon_pdiff_space - licon_half;
        if pad_lo > pad_hi_p {
            return Err(fail(strips[0].line, "no room for gate contacts between the n and p strips: narrow a device".into()));
        }
        let pad_y = Some(pad_row(pad_lo, pad_hi)).filter(|&y| y <= pad_hi_p).unwrap_or_else(|| pad_row(pad_lo, pad_hi_p));
        let pad_half_h = licon_half + r.poly_encl_licon_end;
        // Diffusion-contact li1 must clear the gate-contact li1 band (li.3).
        let n_li_top = pad_y - pad_half_h - r.li_space;
        let p_li_bottom = pad_y + pad_half_h + r.li_space;

        for strip in &strips {
            let is_n = strip.device.is_n();
            let (d0, d1) = if is_n { (local.ndiff_base, local.ndiff_base + strip.w) } else { (local.pdiff_base - strip.w, local.pdiff_base) };
            // Diffusion runs of consecutive nodes.
            let mut i = 0;
            while i < strip.diff.len() {
                if strip.diff[i] == DiffNode::None {
                    i += 1;
                    continue;
                }
                let start = i;
                while i + 1 < strip.diff.len() && strip.diff[i + 1] != DiffNode::None {
                    i += 1;
                }
                let x0 = grid::column_x(2 * start) - licon_half - r.diff_encl_licon_end;
                let x1 = grid::column_x(2 * i) + licon_half + r.diff_encl_licon_end;
                shapes.push(Shape { layer: Layer::Diff, rect: place(Rect::new(x0, d0, x1, d1)), net: None });
                i += 1;
            }
            // Contacts: as many licons as fit, stacked from the rail side, clear of the pad band.
            for (k, node) in strip.diff.iter().enumerate() {
                let DiffNode::Contacted(net) = node else { continue };
                let x = grid::column_x(2 * k);
                let mut licons = Vec::new();
                if is_n {
                    let mut y0 = r.li_space + tech::unithd().li_rail_half + r.li_encl_licon_end;
                    while y0 + r.licon_size + r.diff_encl_licon <= d1 && y0 + r.licon_size + r.li_encl_licon_end <= n_li_top {
                        licons.push(y0);
                        y0 += r.licon_size + r.licon_space;
                    }
                } else {
                    let mut y1 = tech::unithd().height - tech::unithd().li_rail_half - r.li_space - r.li_encl_licon_end;
                    while y1 - r.licon_size - r.diff_encl_licon >= d0 && y1 - r.licon_size - r.li_encl_licon_end >= p_li_bottom {
                        licons.push(y1 - r.licon_size);
                        y1 -= r.licon_size + r.licon_space;
                    }
                }
                if licons.is_empty() {
                    return Err(fail(strip.line, format!("no room for a contact on `{net}` at position {}: widen the device", 2 * k + 1)));
                }
                for &y0 in &licons {
                    shapes.push(Shape { layer: Layer::Licon1, rect: place(Rect::new(x - licon_half, y0, x + licon_half, y0 + r.licon_size)), net: Some(net.clone()) });
                }
                let lo = *licons.iter().min().unwrap() - r.li_encl_licon_end;
                let hi = *licons.iter().max().unwrap() + r.licon_size + r.li_encl_licon_end;
                let li = place(Rect::new(x - licon_half, lo, x + licon_half, hi));
                shapes.push(Shape { layer: Layer::Li1, rect: li, net: Some(net.clone()) });
                terminal_rects.push((net.clone(), li));
            }
        }
        // Gates: one poly line per gate column, from the strips it crosses to its contact.
        let gate_columns = strips.iter().map(|s| s.gates.len()).max().unwrap_or(0);
        for g in 0..gate_columns {
            let on: Vec<_> = strips.iter().filter(|s| s.gates.get(g).is_some_and(|x| x.is_some())).collect();
            let Some(first) = on.first() else { continue };
            let net = first.gates[g].clone().unwrap();
            let l = on.iter().map(|s| s.l).max().unwrap();
            if l > grid::GATE_PITCH - r.licon_size - 2 * r.licon_gate_space {
                return Err(fail(first.line, format!("gate length {} um does not fit the gate pitch", l as f64 / 1e3)));
            }
            let x = grid::column_x(2 * g + 1);
            let has_n = on.iter().any(|s| s.device.is_n());
            let has_p = on.iter().any(|s| !s.device.is_n());
            let y0 = if has_n { local.ndiff_base - r.poly_endcap } else { pad_y - pad_half_h };
            let y1 = if has_p { local.pdiff_base + r.poly_endcap } else { pad_y + pad_half_h };
            shapes.push(Shape { layer: Layer::Poly, rect: place(Rect::new(x - l / 2, y0, x + l / 2, y1)), net: Some(net.clone()) });
            let pad = around(x, pad_y, licon_half + r.poly_encl_licon, pad_half_h);
            shapes.push(Shape { layer: Layer::Poly, rect: place(pad), net: Some(net.clone()) });
            shapes.push(Shape { layer: Layer::Licon1, rect: place(around(x, pad_y, licon_half, licon_half)), net: Some(net.clone()) });
            let li = place(around(x, pad_y, licon_half, pad_half_h));
            shapes.push(Shape { layer: Layer::Li1, rect: li, net: Some(net.clone()) });
            terminal_rects.push((net, li));
        }
        let npc_half = licon_half + r.npc_encl_licon;
        shapes.push(Shape { layer: Layer::Npc, rect: place(Rect::new(0, pad_y - npc_half, width, pad_y + npc_half)), net: None });
        if strips.iter().any(|s| s.device == tech::Device::NfetLvt) {
            return Err(fail(strips[0].line, "nfet_01v8_lvt strips are not drawn yet (lvtn implant pending)".into()));
        }
    }

    // Template frame: wells, implants, rails, boundary.
    if let Some(w) = &low_well {
        shapes.extend(w.frame(&template));
        terminal_rects.extend(w.taps.iter().map(|tap| (tap.net.clone(), tap.li())));
    } else {
        for &(y0, y1) in &template.nwells {
            shapes.push(Shape { layer: Layer::Nwell, rect: Rect::new(-template.well_overhang, y0, width + template.well_overhang, y1), net: Some("VPB".into()) });
        }
        for &(layer, y0, y1) in &template.implants {
            shapes.push(Shape { layer, rect: Rect::new(0, y0, width, y1), net: None });
        }
    }
    let mut labels = Vec::new();
    for rail in &template.rails {
        let net = Some(rail.net.to_string());
        let hw = half(template.rail_width);
        shapes.push(Shape { layer: Layer::Met1, rect: Rect::new(0, rail.y - hw, width, rail.y + hw), net: net.clone() });
        labels.push(Label { layer: Layer::Met1, text: rail.net.into(), x: half(template.site_width), y: rail.y });
        if template.is_shared(rail) {
            continue;
        }
        let li = Rect::new(0, rail.y - template.li_rail_half, width, rail.y + template.li_rail_half);
        shapes.push(Shape { layer: Layer::Li1, rect: li, net: net.clone() });
        let mut x = half(template.site_width);
        while x < width {
            shapes.push(Shape { layer: Layer::Mcon, rect: around(x, rail.y, licon_half, licon_half), net: net.clone() });
            x += template.site_width;
        }
    }
    if low_well.is_none() {
        labels.push(Label { layer: Layer::Nwell, text: "VPB".into(), x: half(template.site_width), y: template.nwells[0].1 - template.well_overhang });
    }
    if let Some(y) = template.vddl_y().filter(|_| terminal_rects.iter().any(|(n, _)| n == tech::VDDL_NET)) {
        shapes.push(domain::vddl_strip(&template, width, y));
        labels.push(Label { layer: Layer::Met2, text: tech::VDDL_NET.into(), x: half(template.site_width), y });
    }
    labels.push(Label { layer: Layer::Pwell, text: "VNB".into(), x: half(template.site_width), y: 0 });
    shapes.push(Shape { layer: Layer::AreaidStandardc, rect: Rect::new(0, 0, width, template.height), net: None });
    shapes.push(Shape { layer: Layer::PrBoundary, rect: Rect::new(0, 0, width, template.height), net: None });

    let xs: Vec<i64> = (0..).map(grid::column_x).take_while(|&x| x + licon_half + RULES.li_space / 2 <= width).collect();
    let pitch = RULES.li_width;
    let mut ys: Vec<i64> = (0..=template.height / pitch).map(|k| k * pitch).collect();
    for s in &shapes {
        if s.layer == Layer::Licon1 && s.rect.y1 - s.rect.y0 == r.licon_size {
            let y = (s.rect.y0 + s.rect.y1) / 2;
            if !ys.contains(&y) && gate_pad_row(&shapes, s) {
                ys.push(y);
            }
        }
    }
    ys.sort_unstable();
    let mut terminals: BTreeMap<String, Vec<Terminal>> = BTreeMap::new();
    for (net, rect) in &terminal_rects {
        // VDDL drops to its met2 strip and contacts beside the middle rail join it with
        // a stub: neither is left to the routers.
        if net == tech::VDDL_NET {
            let y = template.vddl_y().ok_or_else(|| fail(1, format!("`{net}` needs the double-height template (`template double`)")))?;
            shapes.extend(domain::via_drop(rect, &template.rails, template.rail_width, y).map_err(|m| fail(1, m))?);
            continue;
        }
        let nearest = template.rails.iter().filter(|r| r.net == net).min_by_key(|r| (r.y - (rect.y0 + rect.y1) / 2).abs());
        if let Some(rail) = nearest.filter(|r| template.is_shared(r)) {
            shapes.extend(domain::rail_stub(rect, rail, template.li_rail_half));
            continue;
        }
        let rail = template.rails.iter().find(|rail| rail.net == net);
        if rail.is_some() && rect.x1 - rect.x0 == width {
            continue;
        }
        if let Some(t) = terminal_on(rect, &xs, &ys) {
            let list = terminals.entry(net.clone()).or_default();
            list.push(t);
            // A contact on a supply net reaches its nearest rail straight up or down.
            if rail.is_some() {
                let rail_y = template.rails.iter().filter(|r| r.net == net).map(|r| r.y).min_by_key(|y| (y - ys[t.iy]).abs()).unwrap();
                let iy = ys.iter().position(|&y| y == rail_y).expect("rails sit on grid rows");
                list.push(Terminal { ix: t.ix, iy });
            }
        }
    }
    terminals.retain(|_, t| !t.is_empty());
    let mut pins = cell.pins.clone();
    for p in &cell.pins {
        if !terminals.contains_key(p) {
            return Err(fail(1, format!("pin `{p}` is not on any device of the cell")));
        }
    }
    for rail in &template.rails {
        if !pins.iter().any(|p| p == rail.net) {
            pins.push(rail.net.to_string());
        }
    }
    if shapes.iter().any(|s| s.layer == Layer::Met2 && s.net.as_deref() == Some(tech::VDDL_NET)) && !pins.iter().any(|p| p == tech::VDDL_NET) {
        pins.push(tech::VDDL_NET.to_string());
    }
    if low_well.is_none() {
        pins.push("VPB".to_string());
    }
    pins.push("VNB".to_string());
    Ok(Layout { name: cell.name.clone(), template, width, shapes, labels, pins, xs, ys, terminals })
}

fn gate_pad_row(shapes: &[Shape], licon: &Shape) -> bool {
    shapes.iter().any(|p| p.layer == Layer::Poly && p.rect.overlaps(&licon.rect))
}

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1
}

/// The rectangle closing a gap narrower than `space` between `a` and `b`, where their
/// projections overlap on the other axis.
fn notch_filler(a: &Rect, b: &Rect, space: i64) -> Option<Rect> {
    let x_gap = (b.x0 - a.x1).max(a.x0 - b.x1);
    let y_gap = (b.y0 - a.y1).max(a.y0 - b.y1);
    let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    if x_gap > 0 && x_gap < space && y1 > y0 {
        Some(Rect::new(a.x1.min(b.x1), y0, a.x0.max(b.x0), y1))
    } else if y_gap > 0 && y_gap < space && x1 > x0 {
        Some(Rect::new(x0, a.y1.min(b.y1), x1, a.y0.max(b.y0)))
    } else {
        None
    }
}

/// The row for gate contacts: a multiple of the li1 grid pitch nearest the middle of
/// the legal window, or the middle itself (on the 5 nm grid) when no multiple fits.
fn pad_row(lo: i64, hi: i64) -> i64 {
    let pitch = RULES.li_width;
    let mid = (lo + hi) / 2;
    let first = (lo + pitch - 1) / pitch * pitch;
    (0..)
        .map(|k| first + k * pitch)
        .take_while(|&y| y <= hi)
        .min_by_key(|y| (y - mid).abs())
        .unwrap_or(mid / 5 * 5)
}

/// The grid node nearest the centre of `rect` whose li1 square overlaps it.
fn terminal_on(rect: &Rect, xs: &[i64], ys: &[i64]) -> Option<Terminal> {
    let h = half(RULES.li_width);
    let (cx, cy) = ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2);
    let mut best: Option<(i64, Terminal)> = None;
    for (ix, &x) in xs.iter().enumerate() {
        for (iy, &y) in ys.iter().enumerate() {
            if around(x, y, h, h).overlaps(rect) {
                let d = (x - cx).abs() + (y - cy).abs();
                if best.is_none_or(|(bd, _)| d < bd) {
                    best = Some((d, Terminal { ix, iy }));
                }
            }
        }
    }
    best.map(|(_, t)| t)
}

impl Layout {
    /// Signal-pin labels: one per pin, on the li1 shape nearest the pin's first terminal.
    pub fn label_pins(&mut self, cell: &SymbolicCell) {
        for p in &cell.pins {
            if let Some(t) = self.terminals.get(p).and_then(|t| t.first()) {
                self.labels.push(Label { layer: Layer::Li1, text: p.clone(), x: self.xs[t.ix], y: self.ys[t.iy] });
            }
        }
    }

    /// The cell's signal pins: every pin but the supplies and the wells.
    pub fn signal_pins(&self) -> Vec<&str> {
        let supplies: Vec<&str> = self.template.rails.iter().map(|r| r.net).chain(["VPB", "VNB", tech::VDDL_NET]).collect();
        self.pins.iter().map(|p| p.as_str()).filter(|p| !supplies.contains(p)).collect()
    }

    /// A met1 landing pad of the kit's li1-met1 via (L1M1_PR) at `(x, y)` that keeps
    /// met1 spacing from every met1 shape of another net, trying both orientations.
    pub fn legal_access_pad(&self, net: &str, x: i64, y: i64) -> Option<Rect> {
        let r = RULES;
        let long = r.mcon_size + 2 * r.met1_encl_mcon_end;
        let short = r.mcon_size + 2 * r.met1_encl_mcon;
        [around(x, y, half(long), half(short)), around(x, y, half(short), half(long))].into_iter().find(|pad| {
            self.shapes
                .iter()
                .filter(|s| s.layer == Layer::Met1 && s.net.as_deref() != Some(net))
                .all(|s| s.rect.is_spaced(pad, r.met1_space))
        })
    }

    /// A point on `net`'s li1 where a block router can drop a via: the mcon fits inside
    /// the li1 and its met1 pad keeps clear of other nets' met1. None when the pin is
    /// unreachable from met1.
    pub fn pin_access_point(&self, net: &str) -> Option<(i64, i64)> {
        let h = half(RULES.mcon_size);
        self.net_shapes(Layer::Li1, net).find_map(|s| {
            let xs = (s.rect.x0 + h..=s.rect.x1 - h).step_by(5);
            xs.flat_map(|x| (s.rect.y0 + h..=s.rect.y1 - h).step_by(5).map(move |y| (x, y)))
                .find(|&(x, y)| self.legal_access_pad(net, x, y).is_some())
        })
    }

    /// Fill every gap narrower than the layer spacing between two shapes of one net that
    /// face each other (a notch: Magic and the kit deck check spacing within a net too).
    /// The filler stays inside the band where both shapes face each other, so it comes no
    /// nearer to any other net than the two shapes already are.
    pub fn fill_notches(&mut self) {
        for (layer, space) in [(Layer::Li1, RULES.li_space), (Layer::Met1, RULES.met1_space)] {
            loop {
                let mut fillers = Vec::new();
                let shapes: Vec<&Shape> = self.shapes.iter().filter(|s| s.layer == layer && s.net.is_some()).collect();
                for (i, a) in shapes.iter().enumerate() {
                    for b in &shapes[i + 1..] {
                        if a.net != b.net {
                            continue;
                        }
                        if let Some(fill) = notch_filler(&a.rect, &b.rect, space) {
                            if !shapes.iter().any(|s| s.net == a.net && contains(&s.rect, &fill)) && !fillers.iter().any(|f: &Shape| f.rect == fill) {
                                fillers.push(Shape { layer, rect: fill, net: a.net.clone() });
                            }
                        }
                    }
                }
                if fillers.is_empty() {
                    break;
                }
                self.shapes.extend(fillers);
            }
        }
    }

    /// Shapes on `layer` belonging to `net`.
    pub fn net_shapes<'a>(&'a self, layer: Layer, net: &'a str) -> impl Iterator<Item = &'a Shape> + 'a {
        self.shapes.iter().filter(move |s| s.layer == layer && s.net.as_deref() == Some(net))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::symbolic;
    use std::path::Path;

    fn tg() -> Layout {
        let c = symbolic::parse("cell gatelabs__tg_1\npins A Y EN EN_B\nstrip n w=0.42 : A EN Y\nstrip p w=0.64 : . . Y EN_B A\n", Path::new("t.sym")).unwrap();
        generate(&c).unwrap()
    }

    #[test]
    fn width_is_a_whole_number_of_sites() {
        let l = tg();
        assert_eq!(l.width % 460, 0);
        assert_eq!(l.width, 1840);
    }

    #[test]
    fn every_net_has_its_terminals() {
        let l = tg();
        assert_eq!(l.terminals["A"].len(), 2);
        assert_eq!(l.terminals["Y"].len(), 2);
        assert_eq!(l.terminals["EN"].len(), 1);
    }

    #[test]
    fn a_same_net_notch_is_filled_and_other_nets_are_left_alone() {
        let mut l = tg();
        let n = l.shapes.len();
        let a = Some("A".to_string());
        l.shapes.push(Shape { layer: Layer::Li1, rect: Rect::new(1155, 2135, 1325, 2465), net: a.clone() });
        l.shapes.push(Shape { layer: Layer::Li1, rect: Rect::new(1395, 2125, 1565, 2465), net: a.clone() });
        l.shapes.push(Shape { layer: Layer::Li1, rect: Rect::new(1635, 2125, 1705, 2465), net: Some("Q".into()) });
        l.fill_notches();
        let added: Vec<_> = l.shapes[n + 3..].iter().map(|s| s.rect).collect();
        assert!(added.contains(&Rect::new(1325, 2135, 1395, 2465)), "{added:?}");
        assert!(added.iter().all(|r| r.x1 <= 1565), "{added:?}");
    }

    #[test]
    fn everything_is_on_the_manufacturing_grid() {
        for s in tg().shapes {
            for v in [s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1] {
                assert_eq!(v % 5, 0, "{s:?}");
            }
        }
    }
}
