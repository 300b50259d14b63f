//! Turns a symbolic cell into drawn rectangles on the kit's layers: diffusion strips,
//! gates with their poly contacts, diffusion contacts, rails, wells and implants.
//!
//! The result also names the routing grid and the terminals each net must reach, so
//! the routers can wire it; [`Layout::add_wires`] merges their output back.
use crate::domain;
use crate::symbolic::{DiffNode, Strip, SymbolicCell};
use crate::tech::{self, grid, Device, Layer, Template, RULES};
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
    /// The same pins in the cell's port order ([`SymbolicCell::port_order`]): the order of
    /// the labels in the GDS, so of Magic's port indices and the extracted `.subckt` line.
    pub ports: Vec<String>,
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
    // A strip on a row the template lacks would draw nothing: refuse it.
    let rows = cell.strips.iter().map(|s| (s.row, s.line)).chain(cell.empty_strips.iter().map(|s| (s.row, s.line)));
    if let Some((row, line)) = rows.into_iter().find(|(row, _)| *row >= template.rows.len()) {
        return Err(fail(line, format!("row={row} is not a row of template `{}`, which has rows 0 to {}", cell.template, template.rows.len() - 1)));
    }
    if cell.strips.is_empty() {
        let line = cell.empty_strips.first().map_or(1, |s| s.line);
        return Err(fail(line, "every strip is empty: write the devices into the strips (`strip <kind> w=<um> : <tokens>`)".into()));
    }
    let r = RULES;
    let ncols = cell.columns();
    let last_x = grid::column_x(ncols - 1);
    let width = template.width(template.sites_for(last_x + half(r.licon_size) + r.diff_encl_licon_end + grid::DIFF_EDGE_GAP));
    let low_well = domain::plan(cell, &template, width).map_err(|(line, m)| fail(line, m))?;
    let width = low_well.as_ref().map_or(width, |w| w.width);
    let mut shapes = Vec::new();
    let mut terminal_rects: Vec<(String, Rect)> = Vec::new();
    // Where hvtp steps back from an lvtn (lvtn.9).
    let mut hvtp_holes: Vec<Rect> = Vec::new();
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
        let n_base = |s: &Strip| if s.device == Device::NfetLvt { tech::lvt_ndiff_base(local.ndiff_base) } else { local.ndiff_base };
        let n_strip = strips.iter().filter(|s| s.device.is_n()).max_by_key(|s| n_base(s) + s.max_w());
        let p_strip = strips.iter().filter(|s| !s.device.is_n()).max_by_key(|s| s.max_w());
        let ndiff_top = n_strip.map(|s| n_base(s) + s.max_w()).unwrap_or(local.ndiff_base);
        let pdiff_bottom = p_strip.map(|s| local.pdiff_base - s.max_w()).unwrap_or(local.pdiff_base);
        if let Some(s) = n_strip {
            if ndiff_top > local.ndiff_limit {
                return Err(fail(s.line, format!("n width {} um exceeds the row's {} um", s.max_w() as f64 / 1e3, (local.ndiff_limit - n_base(s)) as f64 / 1e3)));
            }
        }
        if let Some(s) = p_strip {
            if pdiff_bottom < local.pdiff_limit {
                return Err(fail(s.line, format!("p width {} um exceeds the row's {} um", s.max_w() as f64 / 1e3, (local.pdiff_base - local.pdiff_limit) as f64 / 1e3)));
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
        // Beside a split column the contacts clear its lower and upper gate contacts.
        let beside_split = |k: usize| strips.iter().any(|s| [k.checked_sub(1), Some(k)].into_iter().flatten().any(|g| s.split.get(g) == Some(&true)));
        let (split_n_li_top, split_p_li_bottom) = (pad_lo - pad_half_h - r.li_space, pad_hi_p + pad_half_h + r.li_space);

        for strip in &strips {
            let is_n = strip.device.is_n();
            // Diffusion from the rail-side base to a device width.
            let base = if is_n { n_base(strip) } else { local.pdiff_base };
            let span = |w: i64| if is_n { (base, base + w) } else { (base - w, base) };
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
                for rect in run_diffusion(strip, start, i, x0, x1) {
                    let (y0, y1) = span(rect.1);
                    shapes.push(Shape { layer: Layer::Diff, rect: place(Rect::new(rect.0 .0, y0, rect.0 .1, y1)), net: None });
                }
                i += 1;
            }
            // Contacts: as many licons as fit, stacked from the rail side, clear of the pad band.
            for (k, node) in strip.diff.iter().enumerate() {
                let DiffNode::Contacted(net) = node else { continue };
                let x = grid::column_x(2 * k);
                let (d0, d1) = span(strip.contact_w(k));
                let mut licons = Vec::new();
                let (n_li_top, p_li_bottom) = if beside_split(k) { (split_n_li_top, split_p_li_bottom) } else { (n_li_top, p_li_bottom) };
                if is_n {
                    let mut y0 = (r.li_space + tech::unithd().li_rail_half + r.li_encl_licon_end).max(d0 + r.diff_encl_licon);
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
        // A split column (`/net`) has an n poly with its contact as low as the n strip
        // allows and a p poly with its contact as high as the p strip allows.
        let split_pads = (pad_lo, pad_hi_p);
        let mut split_npc: Vec<Rect> = Vec::new();
        let gate_columns = strips.iter().map(|s| s.gates.len()).max().unwrap_or(0);
        for g in 0..gate_columns {
            let on: Vec<_> = strips.iter().filter(|s| s.gates.get(g).is_some_and(|x| x.is_some())).collect();
            let Some(first) = on.first() else { continue };
            if on.iter().any(|s| s.split[g]) {
                let (lo, hi) = split_pads;
                if hi - lo < 2 * pad_half_h + r.poly_space.max(r.li_space) {
                    return Err(fail(first.line, format!("no room for the split gate contacts at position {}: they need {} um between the n and p strips' contact limits, the strips leave {} um; narrow the devices", 2 * g + 2, (2 * pad_half_h + r.poly_space.max(r.li_space)) as f64 / 1e3, (hi - lo) as f64 / 1e3)));
                }
                let x = grid::column_x(2 * g + 1);
                for (is_n, y) in [(true, lo), (false, hi)] {
                    let part: Vec<_> = on.iter().filter(|s| s.device.is_n() == is_n).collect();
                    let Some(s) = part.first() else { continue };
                    let net = s.gates[g].clone().unwrap();
                    let l = part.iter().map(|s| s.l).max().unwrap();
                    let (y0, y1) = if is_n { (part.iter().map(|s| n_base(s)).min().unwrap() - r.poly_endcap, y + pad_half_h) } else { (y - pad_half_h, local.pdiff_base + r.poly_endcap) };
                    shapes.push(Shape { layer: Layer::Poly, rect: place(Rect::new(x - l / 2, y0, x + l / 2, y1)), net: Some(net.clone()) });
                    shapes.extend(gate_contact(x, y, &net).into_iter().map(|mut c| {
                        c.rect = place(c.rect);
                        c
                    }));
                    let li = place(around(x, y, licon_half, pad_half_h));
                    terminal_rects.push((net, li));
                    split_npc.push(around(x, y, licon_half + r.npc_encl_licon, licon_half + r.npc_encl_licon));
                }
                continue;
            }
            let net = first.gates[g].clone().unwrap();
            let l = on.iter().map(|s| s.l).max().unwrap();
            if l > grid::GATE_PITCH - r.licon_size - 2 * r.licon_gate_space {
                return Err(fail(first.line, format!("gate length {} um does not fit the gate pitch", l as f64 / 1e3)));
            }
            let x = grid::column_x(2 * g + 1);
            let has_p = on.iter().any(|s| !s.device.is_n());
            let n_bottom = on.iter().filter(|s| s.device.is_n()).map(|s| n_base(s)).min();
            let y0 = n_bottom.map_or(pad_y - pad_half_h, |b| b - r.poly_endcap);
            let y1 = if has_p { local.pdiff_base + r.poly_endcap } else { pad_y + pad_half_h };
            shapes.push(Shape { layer: Layer::Poly, rect: place(Rect::new(x - l / 2, y0, x + l / 2, y1)), net: Some(net.clone()) });
            shapes.extend(gate_contact(x, pad_y, &net).into_iter().map(|mut c| {
                c.rect = place(c.rect);
                c
            }));
            terminal_rects.push((net, place(around(x, pad_y, licon_half, pad_half_h))));
        }
        // The split contacts' NPC: one piece below and one above the template band, each
        // spanning its contacts and merging with the band (npc.2 between neighbours).
        for below in [true, false] {
            let (band_lo, band_hi) = tech::NPC_BAND;
            let side: Vec<&Rect> = split_npc.iter().filter(|n| (n.y0 < band_lo) == below && (n.y1 > band_hi) != below).collect();
            if side.is_empty() {
                continue;
            }
            let x0 = side.iter().map(|n| n.x0).min().unwrap();
            let x1 = side.iter().map(|n| n.x1).max().unwrap();
            let rect = if below { Rect::new(x0, side.iter().map(|n| n.y0).min().unwrap(), x1, band_lo) } else { Rect::new(x0, band_hi, x1, side.iter().map(|n| n.y1).max().unwrap()) };
            shapes.push(Shape { layer: Layer::Npc, rect: place(rect), net: None });
        }
        // The gate contacts' NPC, unless the template's band already encloses it, is kept
        // back from the side edges (tech::EDGE_LAYERS) and merges with that band.
        let npc_half = licon_half + r.npc_encl_licon;
        let (band_lo, band_hi) = tech::NPC_BAND;
        if pad_y - npc_half < band_lo || pad_y + npc_half > band_hi {
            let keepback = tech::edge_layer(Layer::Npc).keepback;
            shapes.push(Shape { layer: Layer::Npc, rect: place(Rect::new(keepback, pad_y - npc_half, width - keepback, pad_y + npc_half)), net: None });
        }
        for strip in strips.iter().filter(|s| s.device == Device::NfetLvt) {
            let (lvtn, hole) = lvt_implant(strip, n_base(strip), width).map_err(|m| fail(strip.line, m))?;
            shapes.push(Shape { layer: Layer::Lvtn, rect: place(lvtn), net: None });
            let Some(hole) = hole else { continue };
            for p in strips.iter().filter(|s| !s.device.is_n()) {
                // Gates whose hvtp enclosure (hvtp.3) reaches over the hole in x.
                let reach = p.l / 2 + r.hvtp_encl_pfet;
                let under_hole = (0..p.gates.len()).filter(|&g| {
                    let x = grid::column_x(2 * g + 1);
                    p.gates[g].is_some() && x + reach > hole.x0 && x - reach < hole.x1
                });
                if let Some(g) = under_hole.into_iter().find(|&g| local.pdiff_base - p.gate_w[g] < hole.y1 + r.hvtp_encl_pfet) {
                    return Err(fail(p.line, format!("the pfet at position {} is too wide over the nfet_01v8_lvt strip of line {}: hvtp must stay {} um from lvtn (lvtn.9) and enclose the pfet by {} um (hvtp.3); at most {} um", 2 * g + 2, strip.line, r.lvtn_hvtp_space as f64 / 1e3, r.hvtp_encl_pfet as f64 / 1e3, (local.pdiff_base - hole.y1 - r.hvtp_encl_pfet) as f64 / 1e3)));
                }
            }
            hvtp_holes.push(place(hole));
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
    cut_holes(&mut shapes, Layer::Hvtp, &hvtp_holes);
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
    for (p, &line) in cell.pins.iter().zip(&cell.pin_lines) {
        if !terminals.contains_key(p) {
            return Err(fail(line, format!("pin `{p}` is not on any device of the cell")));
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
    let ports = cell.port_order(&pins[cell.pins.len()..]);
    let layout = Layout { name: cell.name.clone(), template, width, shapes, labels, pins, ports, xs, ys, terminals };
    if let Some(broken) = layout.edge_rule_breaks().first() {
        return Err(fail(1, format!("generator breaks the abutment rule: {broken}")));
    }
    Ok(layout)
}

/// The lvtn over an nfet_01v8_lvt strip whose diffusion starts at `base` (row-local), and
/// the hole it needs in the template's hvtp. The lvtn encloses every gate by lvtn.4b; the
/// hole keeps hvtp lvtn.9 away. Both stay inside the cell with at least an hvtp width
/// (hvtp.1) of the template band left at each side, so the cell's edges look like any
/// other cell's to its neighbours. Other n strips of the row stay a gate pitch of empty
/// diffusion away (the parser's rule), far beyond lvtn.3a.
fn lvt_implant(strip: &Strip, base: i64, width: i64) -> Result<(Rect, Option<Rect>), String> {
    let r = RULES;
    let gates: Vec<i64> = (0..strip.gates.len()).filter(|&g| strip.gates[g].is_some()).map(|g| grid::column_x(2 * g + 1)).collect();
    let (Some(&first), Some(&last)) = (gates.first(), gates.last()) else {
        return Err("an nfet_01v8_lvt strip needs a gate".into());
    };
    let reach = strip.l / 2 + r.lvtn_encl_gate;
    let lvtn = Rect::new(first - reach, base - r.lvtn_encl_gate, last + reach, base + strip.max_w() + r.lvtn_encl_gate);
    let hvtp_bottom = tech::unithd().implants.iter().filter(|i| i.0 == Layer::Hvtp).map(|i| i.1).min().unwrap_or(i64::MAX);
    let hole_top = lvtn.y1 + r.lvtn_hvtp_space;
    let hole = (hole_top > hvtp_bottom).then(|| Rect::new(lvtn.x0 - r.lvtn_hvtp_space, hvtp_bottom, lvtn.x1 + r.lvtn_hvtp_space, hole_top));
    let margin = r.lvtn_hvtp_space + r.implant_width;
    if lvtn.x0 < margin || lvtn.x1 > width - margin {
        return Err(format!("an nfet_01v8_lvt gate sits too near the cell side: lvtn must stay {} um inside (lvtn.9 to the hvtp band, which keeps hvtp.1 width at the edge); move the strip inward", margin as f64 / 1e3));
    }
    debug_assert!((lvtn.x1 - lvtn.x0) * (lvtn.y1 - lvtn.y0) >= r.lvtn_min_area);
    Ok((lvtn, hole))
}

/// Replace each `layer` shape overlapping a hole by the pieces of it around the hole.
fn cut_holes(shapes: &mut Vec<Shape>, layer: Layer, holes: &[Rect]) {
    for hole in holes {
        let mut kept = Vec::new();
        for s in shapes.drain(..) {
            if s.layer != layer || !s.rect.overlaps(hole) {
                kept.push(s);
                continue;
            }
            let o = s.rect;
            let pieces = [
                (o.x0, o.y0, hole.x0, o.y1),
                (hole.x1, o.y0, o.x1, o.y1),
                (hole.x0.max(o.x0), o.y0, hole.x1.min(o.x1), hole.y0),
                (hole.x0.max(o.x0), hole.y1, hole.x1.min(o.x1), o.y1),
            ];
            let nonempty = pieces.into_iter().filter(|&(x0, y0, x1, y1)| x1 > x0 && y1 > y0);
            kept.extend(nonempty.map(|(x0, y0, x1, y1)| Shape { layer, rect: Rect::new(x0, y0, x1, y1), net: s.net.clone() }));
        }
        *shapes = kept;
    }
}

/// The diffusion of one run (diffusion positions `start..=end`, x from `x0` to `x1`) as
/// ((x0, x1), width) pieces: the whole run at its narrowest device, and each wider device
/// widened for poly.7 past its gate (to the run's end where a shorter stub would be
/// narrower than difftap.1).
fn run_diffusion(strip: &Strip, start: usize, end: usize, x0: i64, x1: i64) -> Vec<((i64, i64), i64)> {
    let r = RULES;
    let gates: Vec<usize> = (start..end).filter(|&g| strip.gates[g].is_some()).collect();
    let narrow = gates.iter().map(|&g| strip.gate_w[g]).min().unwrap_or(strip.w);
    let mut pieces = vec![((x0, x1), narrow)];
    for &g in &gates {
        if strip.gate_w[g] > narrow {
            let x = grid::column_x(2 * g + 1);
            let reach = strip.l / 2 + r.diff_past_gate;
            let lo = if x - reach - x0 < r.diff_width { x0 } else { x - reach };
            let hi = if x1 - (x + reach) < r.diff_width { x1 } else { x + reach };
            pieces.push(((lo, hi), strip.gate_w[g]));
        }
    }
    pieces
}

/// A gate contact at `(x, y)`: poly pad, licon and its li1 (unplaced, row-local).
fn gate_contact(x: i64, y: i64, net: &str) -> [Shape; 3] {
    let r = RULES;
    let licon_half = half(r.licon_size);
    let pad_half_h = licon_half + r.poly_encl_licon_end;
    let net = Some(net.to_string());
    [
        Shape { layer: Layer::Poly, rect: around(x, y, licon_half + r.poly_encl_licon, pad_half_h), net: net.clone() },
        Shape { layer: Layer::Licon1, rect: around(x, y, licon_half, licon_half), net: net.clone() },
        Shape { layer: Layer::Li1, rect: around(x, y, licon_half, pad_half_h), net },
    ]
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

/// Where a signal pin's way out leaves the cell ([`Layout::pin_exit`]).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Exit {
    /// Along the met1 track at y `track` to the left or right cell edge.
    LeftEdge { track: i64 },
    RightEdge { track: i64 },
    /// Up to met2 through a via2 at `(x, y)`.
    Via2 { x: i64, y: i64 },
}

/// A signal pin's way out: the via landing on its li1 and where the route leaves.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct PinExit {
    pub via: (i64, i64),
    pub exit: Exit,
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
        // The labels in port order: Magic numbers the ports of a GDS as it meets their labels.
        let ports = &self.ports;
        self.labels.sort_by_key(|l| ports.iter().position(|p| *p == l.text).unwrap_or(ports.len()));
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

    /// How a block router leaves signal pin `net`, or None when the pin is boxed in.
    ///
    /// Modelled on OpenROAD's detailed router (TritonRoute) in the sky130hd flow, which
    /// reaches an li1 pin through a via landing on it and then routes on its grid: the met1
    /// tracks ([`tech::MET1_TRACKS_Y`]), the met2 tracks ([`tech::MET2_TRACKS_X`]) and the
    /// lines through the landing. The pin has a way out when some via landing (mcon inside
    /// the pin's li1, met1 pad clear of other nets' met1: [`Layout::legal_access_pad`])
    /// 1. takes a via2 up right there, or
    /// 2. joins a met1 track by a straight vertical jog, and then takes a via2 up at the
    ///    jog's end, or runs along the track to the left or right cell edge, or to a met2
    ///    track where it takes a via2 up.
    /// A via2 is the kit's M1M2_PR, the one via the router lays between met1 and met2 (its
    /// met1 pad 0.32 um along x, met1's direction; its met2 pad 0.32 um along y, met2's),
    /// and from it a met2 wire runs straight up or down to the top or bottom cell edge.
    /// Jogs and wires are minimum width (0.14 um). Every pad and wire keeps met1 (met2)
    /// spacing from every met1 (met2) shape of another net in the cell: rails, other pins,
    /// internal nets, the VDDL strip. Spacing is taken per axis (a corner closer than the
    /// rule in both x and y counts as too close), as [`Layout::legal_access_pad`] does.
    /// Each pin is checked alone: two pins may count on the same free track.
    pub fn pin_exit(&self, net: &str) -> Option<PinExit> {
        let r = RULES;
        let w = half(r.met1_width);
        let m1_clear = |rect: &Rect| self.shapes.iter().filter(|s| s.layer == Layer::Met1 && s.net.as_deref() != Some(net)).all(|s| s.rect.is_spaced(rect, r.met1_space));
        let m2_clear = |rect: &Rect| self.shapes.iter().filter(|s| s.layer == Layer::Met2 && s.net.as_deref() != Some(net)).all(|s| s.rect.is_spaced(rect, r.met2_space));
        let via2_up = |x: i64, y: i64| {
            let c = half(r.via_size);
            let met2_wire = |to: i64| m2_clear(&Rect::new(x - half(r.met2_width), y.min(to), x + half(r.met2_width), y.max(to)));
            m1_clear(&around(x, y, c + r.met1_encl_via_end, c + r.met1_encl_via))
                && m2_clear(&around(x, y, c + r.met2_encl_via, c + r.met2_encl_via_end))
                && (met2_wire(0) || met2_wire(self.template.height))
        };
        let (t0, tp) = tech::MET1_TRACKS_Y;
        let tracks: Vec<i64> = (0..).map(|k| t0 + k * tp).take_while(|&y| y < self.template.height).collect();
        let (m0, mp) = tech::MET2_TRACKS_X;
        let columns: Vec<i64> = (0..).map(|k| m0 + k * mp).take_while(|&x| x < self.width).collect();
        let h = half(r.mcon_size);
        for s in self.net_shapes(Layer::Li1, net) {
            for x in (s.rect.x0 + h..=s.rect.x1 - h).step_by(5) {
                for y in (s.rect.y0 + h..=s.rect.y1 - h).step_by(5) {
                    if self.legal_access_pad(net, x, y).is_none() {
                        continue;
                    }
                    let found = |exit| Some(PinExit { via: (x, y), exit });
                    if via2_up(x, y) {
                        return found(Exit::Via2 { x, y });
                    }
                    for &track in &tracks {
                        if !m1_clear(&Rect::new(x - w, y.min(track) - w, x + w, y.max(track) + w)) {
                            continue;
                        }
                        let along = |to: i64| m1_clear(&Rect::new(x.min(to) - w, track - w, x.max(to) + w, track + w));
                        if via2_up(x, track) {
                            return found(Exit::Via2 { x, y: track });
                        }
                        if along(0) {
                            return found(Exit::LeftEdge { track });
                        }
                        if along(self.width) {
                            return found(Exit::RightEdge { track });
                        }
                        if let Some(&c) = columns.iter().find(|&&c| along(c) && via2_up(c, track)) {
                            return found(Exit::Via2 { x: c, y: track });
                        }
                    }
                }
            }
        }
        None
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

    /// Shapes that break the abutment rule ([`tech::EDGE_LAYERS`]): on an edge layer,
    /// neither one of the template's full-width bands nor kept back from both side edges.
    pub fn edge_rule_breaks(&self) -> Vec<String> {
        let t = &self.template;
        let bands: Vec<(Layer, i64, i64, i64)> = t
            .implants
            .iter()
            .map(|&(layer, y0, y1)| (layer, y0, y1, 0))
            .chain(t.nwells.iter().map(|&(y0, y1)| (Layer::Nwell, y0, y1, t.well_overhang)))
            .collect();
        let mut breaks = Vec::new();
        for edge in tech::EDGE_LAYERS {
            for s in self.shapes.iter().filter(|s| s.layer == edge.layer) {
                let r = s.rect;
                // A piece of a band (a band with an inner hole) keeps the band's profile at
                // the edge it reaches if it runs at least the keep-back distance inward.
                let band = bands.iter().any(|&(layer, y0, y1, past)| {
                    let from_left = r.x0 == -past && r.x1 >= edge.keepback;
                    let from_right = r.x1 == self.width + past && r.x0 <= self.width - edge.keepback;
                    layer == edge.layer && r.y0 == y0 && r.y1 == y1 && (from_left || from_right)
                });
                let kept_back = r.x0 >= edge.keepback && r.x1 <= self.width - edge.keepback;
                if !band && !kept_back {
                    breaks.push(format!("{} shape {r:?} is neither a template band nor {} um inside the side edges", edge.layer.name(), edge.keepback as f64 / 1e3));
                }
            }
        }
        breaks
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
    fn labels_follow_the_port_order() {
        let c = symbolic::parse("cell gatelabs__tg_1\npins Y:out A EN EN_B\nstrip n w=0.42 : A EN Y\nstrip p w=0.64 : . . Y EN_B A\n", Path::new("t.sym")).unwrap();
        let mut l = generate(&c).unwrap();
        assert_eq!(l.ports, ["A", "EN", "EN_B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        l.label_pins(&c);
        let texts: Vec<&str> = l.labels.iter().map(|l| l.text.as_str()).collect();
        assert_eq!(texts, l.ports);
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
    fn edge_layers_follow_the_abutment_rule_and_a_stray_band_is_caught() {
        let mut l = tg();
        assert_eq!(l.edge_rule_breaks(), Vec::<String>::new());
        let npc: Vec<Rect> = l.shapes.iter().filter(|s| s.layer == Layer::Npc).map(|s| s.rect).collect();
        assert!(npc.contains(&Rect::new(0, tech::NPC_BAND.0, l.width, tech::NPC_BAND.1)), "{npc:?}");
        // The band of the first cells, centred on their gate contacts, reached both side edges.
        l.shapes.push(Shape { layer: Layer::Npc, rect: Rect::new(0, 1175, l.width, 1545), net: None });
        let breaks = l.edge_rule_breaks();
        assert_eq!(breaks.len(), 1, "{breaks:?}");
        assert!(breaks[0].starts_with("npc shape"), "{breaks:?}");
    }

    #[test]
    fn a_band_with_an_inner_hole_passes_but_a_stub_at_the_edge_is_caught() {
        let mut l = tg();
        let keepback = tech::edge_layer(Layer::Hvtp).keepback;
        let band = l.shapes.iter().position(|s| s.layer == Layer::Hvtp).expect("hvtp band");
        let b = l.shapes[band].rect;
        let cut = |x0, x1| Shape { layer: Layer::Hvtp, rect: Rect::new(x0, b.y0, x1, b.y1), net: None };
        l.shapes[band] = cut(b.x0, keepback);
        l.shapes.push(cut(l.width - keepback, b.x1));
        assert_eq!(l.edge_rule_breaks(), Vec::<String>::new());
        // A piece narrower than the keep-back leaves a stub the neighbour's band necks on.
        l.shapes[band] = cut(b.x0, keepback - 5);
        let breaks = l.edge_rule_breaks();
        assert_eq!(breaks.len(), 1, "{breaks:?}");
        assert!(breaks[0].starts_with("hvtp shape"), "{breaks:?}");
    }

    #[test]
    fn everything_is_on_the_manufacturing_grid() {
        for s in tg().shapes {
            for v in [s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1] {
                assert_eq!(v % 5, 0, "{s:?}");
            }
        }
    }

    fn diffusion(l: &Layout) -> Vec<Rect> {
        l.shapes.iter().filter(|s| s.layer == Layer::Diff).map(|s| s.rect).collect()
    }

    #[test]
    fn a_wider_device_widens_the_diffusion_beside_its_gate_only() {
        let c = symbolic::parse("cell gatelabs__x\npins A B Y\nstrip n w=0.42 : Y A@0.64 VGND B Y\nstrip p w=0.64 : Y A VPWR B Y\n", Path::new("w.sym")).unwrap();
        let l = generate(&c).unwrap();
        let base = tech::unithd().rows[0].ndiff_base;
        let n: Vec<Rect> = diffusion(&l).into_iter().filter(|r| r.y0 == base).collect();
        // The run at 0.42 and the A device's piece at 0.64, from the run's left end to
        // poly.7 past the gate (x 0.52 + 0.075 + 0.25).
        assert!(n.contains(&Rect::new(135, base, 1385, base + 420)), "{n:?}");
        assert!(n.contains(&Rect::new(135, base, 845, base + 640)), "{n:?}");
        // The gate-contact band clears the widest device.
        let pad = l.shapes.iter().find(|s| s.layer == Layer::Licon1 && s.net.as_deref() == Some("A") && s.rect.y0 > base + 640).unwrap();
        assert!(pad.rect.y0 - (base + 640) >= RULES.poly_licon_diff_space);
        // A wide pfet keeps the gate contacts licon.9 + psdm.5a away.
        let wide = symbolic::parse("cell gatelabs__x\npins A Y\nstrip n w=0.60 : Y A VGND\nstrip p w=0.64 : Y A@0.90 VPWR\n", Path::new("p.sym")).unwrap();
        let l2 = generate(&wide).unwrap();
        let pad = l2.shapes.iter().find(|s| s.layer == Layer::Licon1 && s.net.as_deref() == Some("A")).unwrap();
        assert!(tech::unithd().rows[0].pdiff_base - 900 - pad.rect.y1 >= RULES.poly_licon_pdiff_space, "{:?}", pad.rect);
        // Contacts on the shared VGND node fit the narrower B device.
        let vgnd_top = l.shapes.iter().filter(|s| s.layer == Layer::Licon1 && s.net.as_deref() == Some("VGND")).map(|s| s.rect.y1).max().unwrap();
        assert!(vgnd_top + RULES.diff_encl_licon <= base + 420);
    }

    #[test]
    fn an_x2_device_is_two_fingers_sharing_the_source() {
        let c = symbolic::parse("cell gatelabs__x\npins A Y\nstrip n w=0.60 : Y A VGND A Y\nstrip p w=0.64 : Y A VPWR A Y\n", Path::new("x2.sym")).unwrap();
        let l = generate(&c).unwrap();
        assert_eq!(l.terminals["Y"].len(), 4, "each finger's drain is a terminal to join");
        let polys = l.shapes.iter().filter(|s| s.layer == Layer::Poly && s.net.as_deref() == Some("A") && s.rect.y1 - s.rect.y0 > 1000).count();
        assert_eq!(polys, 2);
        assert_eq!(c.devices().iter().map(|d| d.fingers).collect::<Vec<_>>(), [2, 2]);
    }

    #[test]
    fn a_split_column_gives_the_n_and_p_gates_their_own_contacts() {
        let text = "cell gatelabs__x\npins A Y EN EN_B\nstrip n w=0.48 : Y B VGND . . . A /EN Y\nstrip p w=0.62 : Y B VPWR . . . A /EN_B Y\n";
        let l = generate(&symbolic::parse(text, Path::new("s.sym")).unwrap()).unwrap();
        assert_eq!(l.edge_rule_breaks(), Vec::<String>::new());
        let x = grid::column_x(7);
        let at_x = |layer: Layer, net: &str| -> Vec<Rect> { l.net_shapes(layer, net).map(|s| s.rect).filter(|r| r.x0 < x && r.x1 > x).collect() };
        let (en_licon, enb_licon) = (at_x(Layer::Licon1, "EN"), at_x(Layer::Licon1, "EN_B"));
        assert_eq!((en_licon.len(), enb_licon.len()), (1, 1), "one contact per gate");
        let row = l.net_shapes(Layer::Licon1, "B").map(|s| s.rect).find(|r| r.y0 > 800 && r.y1 < 1700).unwrap();
        assert!(en_licon[0].y1 < row.y1 && enb_licon[0].y0 > row.y0, "EN below and EN_B above the row's contacts");
        // The two polys, their pads and li1 keep poly.2 and li.3 from each other.
        let (en_poly, enb_poly) = (at_x(Layer::Poly, "EN"), at_x(Layer::Poly, "EN_B"));
        for a in &en_poly {
            for b in &enb_poly {
                assert!(gap(a, b) >= RULES.poly_space, "{a:?} {b:?}");
            }
        }
        let li: Vec<&Shape> = l.shapes.iter().filter(|s| s.layer == Layer::Li1 && s.rect.x1 - s.rect.x0 < l.width).collect();
        for (i, a) in li.iter().enumerate() {
            for b in &li[i + 1..] {
                if a.net != b.net {
                    assert!(gap(&a.rect, &b.rect) >= RULES.li_space, "{a:?} {b:?}");
                }
            }
        }
        // Both contacts sit in NPC that merges with the template band.
        let npc = on(&l, Layer::Npc);
        for c in en_licon.iter().chain(&enb_licon) {
            let e = RULES.npc_encl_licon;
            let covered = |x: i64, y: i64| npc.iter().any(|n| n.x0 <= x && x <= n.x1 && n.y0 <= y && y <= n.y1);
            assert!((c.x0 - e..=c.x1 + e).step_by(5).all(|x| (c.y0 - e..=c.y1 + e).step_by(5).all(|y| covered(x, y))), "{c:?} in {npc:?}");
        }
        assert!(npc.iter().all(|n| n.y1 >= tech::NPC_BAND.0 && n.y0 <= tech::NPC_BAND.1), "{npc:?}");
        assert_eq!(l.terminals["EN"].len() + l.terminals["EN_B"].len(), 2);
        // At the full row widths the two contacts do not fit between the strips.
        let wide = text.replace("w=0.48", "w=0.52").replace("w=0.62", "w=0.64");
        let e = generate(&symbolic::parse(&wide, Path::new("w.sym")).unwrap()).unwrap_err();
        assert!(e.message.contains("no room for the split gate contacts at position 8"), "{e}");
    }

    #[test]
    fn a_strip_on_a_row_the_template_lacks_is_refused() {
        let text = "cell gatelabs__x\npins A Y\nstrip n w=0.42 : Y A VGND\nstrip p w=0.64 row=1 : Y A VPWR\n";
        let e = generate(&symbolic::parse(text, Path::new("r.sym")).unwrap()).unwrap_err();
        assert_eq!(e.to_string(), "r.sym:4: row=1 is not a row of template `unithd`, which has rows 0 to 0");
        let double = text.replace("pins", "template double\npins");
        assert!(generate(&symbolic::parse(&double, Path::new("r.sym")).unwrap()).is_ok());
    }

    const LVT: &str = "cell gatelabs__x\npins A G ZN\nstrip n w=0.42 : Y A VGND\nstrip n.lvt w=0.42 : . . . . . . Y G Z\nstrip n w=0.42 : . . . . . . . . . . . . ZN Z VGND\nstrip p w=0.64 : Y A VPWR . . . . . . . . . ZN Z VPWR\n";

    fn on(l: &Layout, layer: Layer) -> Vec<Rect> {
        l.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    fn gap(a: &Rect, b: &Rect) -> i64 {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
        ((dx * dx + dy * dy) as f64).sqrt() as i64
    }

    #[test]
    fn an_lvt_strip_gets_lvtn_inside_the_cell_and_hvtp_steps_back() {
        let l = generate(&symbolic::parse(LVT, Path::new("lvt.sym")).unwrap()).unwrap();
        let lvtn = on(&l, Layer::Lvtn);
        assert_eq!(lvtn.len(), 1);
        let lvtn = lvtn[0];
        // The lvt gate (column 7) and its diffusion, enclosed by lvtn.4b.
        let gate = Rect::new(grid::column_x(7) - 75, tech::lvt_ndiff_base(235), grid::column_x(7) + 75, tech::lvt_ndiff_base(235) + 420);
        assert!(lvtn.x0 <= gate.x0 - RULES.lvtn_encl_gate && lvtn.x1 >= gate.x1 + RULES.lvtn_encl_gate);
        assert!(lvtn.y0 <= gate.y0 - RULES.lvtn_encl_gate && lvtn.y1 >= gate.y1 + RULES.lvtn_encl_gate);
        // Half of lvtn.2 from the bottom edge, well inside the sides.
        assert!(lvtn.y0 >= RULES.implant_space / 2);
        assert!(lvtn.x0 >= RULES.implant_space / 2 && lvtn.x1 <= l.width - RULES.implant_space / 2);
        // Every hvtp piece keeps lvtn.9; the band is whole at both cell sides.
        let hvtp = on(&l, Layer::Hvtp);
        assert!(hvtp.len() > 1);
        for h in &hvtp {
            assert!(gap(h, &lvtn) >= RULES.lvtn_hvtp_space, "{h:?} vs {lvtn:?}");
            assert!(h.x1 - h.x0 >= RULES.implant_width && h.y1 - h.y0 > 0, "{h:?}");
        }
        let band = tech::unithd().implants.into_iter().find(|i| i.0 == Layer::Hvtp).unwrap();
        for x in [0, l.width] {
            assert!(hvtp.iter().any(|h| (h.x0 == x || h.x1 == x) && h.y0 == band.1 && h.y1 == band.2), "edge at x {x}");
        }
        // The plain nfets' gates stay lvtn.3a away.
        for c in [1, 13] {
            let g = Rect::new(grid::column_x(c) - 75, 235, grid::column_x(c) + 75, 235 + 420);
            assert!(gap(&g, &lvtn) >= 180);
        }
    }

    #[test]
    fn an_lvt_strip_at_the_cell_side_or_under_a_wide_pfet_is_refused() {
        let at_side = "cell gatelabs__x\npins G\nstrip n.lvt w=0.42 : Y G Z\n";
        let e = generate(&symbolic::parse(at_side, Path::new("s.sym")).unwrap()).unwrap_err();
        assert!(e.message.contains("too near the cell side"), "{e}");
        assert_eq!(e.line, 3);
        let wide = LVT.replace("strip p w=0.64 : Y A VPWR . . . . . .", "strip p w=0.64 : Y A VPWR . . . Y G@1.0 Z");
        let e = generate(&symbolic::parse(&wide, Path::new("w.sym")).unwrap()).unwrap_err();
        assert!(e.message.contains("too wide over the nfet_01v8_lvt strip of line 4"), "{e}");
    }

    /// A met1 ring of another net `margin` outside the bounding box of `pin`'s li1,
    /// with `open_right` leaving its right wall out.
    fn ring_around(l: &Layout, pin: &str, margin: i64, open_right: bool) -> Vec<Shape> {
        let li: Vec<Rect> = l.net_shapes(Layer::Li1, pin).map(|s| s.rect).collect();
        let (x0, y0) = (li.iter().map(|r| r.x0).min().unwrap() - margin, li.iter().map(|r| r.y0).min().unwrap() - margin);
        let (x1, y1) = (li.iter().map(|r| r.x1).max().unwrap() + margin, li.iter().map(|r| r.y1).max().unwrap() + margin);
        let wall = RULES.met1_width;
        let mut walls = vec![Rect::new(x0 - wall, y0 - wall, x1 + wall, y0), Rect::new(x0 - wall, y1, x1 + wall, y1 + wall), Rect::new(x0 - wall, y0, x0, y1)];
        if !open_right {
            walls.push(Rect::new(x1, y0, x1 + wall, y1));
        }
        walls.into_iter().map(|rect| Shape { layer: Layer::Met1, rect, net: Some("Q".into()) }).collect()
    }

    #[test]
    fn a_pin_boxed_in_on_met1_under_met2_has_no_exit() {
        let l = tg();
        for p in l.signal_pins() {
            assert!(l.pin_exit(p).is_some(), "{p}");
        }
        // A ring with room inside for a via2: the router goes up right at the pin.
        let mut ringed = l.clone();
        ringed.shapes.extend(ring_around(&l, "EN", 400, false));
        let exit = ringed.pin_exit("EN").expect("via2 inside the ring");
        assert!(matches!(exit.exit, Exit::Via2 { .. }), "{exit:?}");
        // The same ring under a met2 sheet of another net (the VDDL strip of lsiso_1's first layout).
        let sheet = Shape { layer: Layer::Met2, rect: Rect::new(0, 0, l.width, l.template.height), net: Some(tech::VDDL_NET.into()) };
        ringed.shapes.push(sheet.clone());
        assert_eq!(ringed.pin_exit("EN"), None);
        // Under the sheet, a ring open on the right lets a met1 track out to the right edge.
        let mut open = l.clone();
        open.shapes.extend(ring_around(&l, "EN", 400, true));
        open.shapes.push(sheet);
        let exit = open.pin_exit("EN").expect("way out to the right");
        assert!(matches!(exit.exit, Exit::RightEdge { track } if (track - tech::MET1_TRACKS_Y.0) % tech::MET1_TRACKS_Y.1 == 0), "{exit:?}");
        // A ring too tight for M1M2_PR's met1 pad, with no met2 anywhere: still boxed in.
        let mut tight = l.clone();
        tight.shapes.extend(ring_around(&l, "EN", 200, false));
        assert_eq!(tight.pin_exit("EN"), None);
    }
}
