//! The low-supply domain of the double-height template: the VDDL well island, its tap,
//! the met2 VDDL strip with a via drop onto every VDDL contact, and the short li1 stubs
//! that tie contacts to the shared middle rail.
//!
//! VDDL pfets (the input inverter of a level shifter) cannot share the high-supply
//! well, so they get their own nwell island, spaced nwell.2a from the VPB wells and
//! from the cell edges (a neighbour's nwell reaches `well_overhang` into the cell), and
//! tapped by an n+ tap in the p zone of the other row. VDDL itself is never a met1 rail:
//! it runs on met2 across the cell and drops through via and mcon onto its contacts, so
//! the in-cell routers (li1/met1) never see it.
use crate::layout::{around, Rect, Shape};
use crate::symbolic::{DiffNode, Strip, SymbolicCell};
use crate::tech::{grid, Layer, Rail, Template, RULES, VDDL_NET};


/// A well tap: an n+ tap square at a contact column in a p zone, with the net it ties
/// the well to (VDDL for the island, VPWR for the high-supply wells).
#[derive(Debug, Clone, PartialEq)]
pub struct WellTap {
    pub x: i64,
    pub y: i64,
    pub net: String,
}

impl WellTap {
    fn half() -> i64 {
        RULES.licon_size / 2 + RULES.tap_encl_licon
    }
    pub fn rect(&self) -> Rect {
        around(self.x, self.y, Self::half(), Self::half())
    }
    /// The tap's li1, which a via drop or a rail stub then joins to its supply.
    pub fn li(&self) -> Rect {
        let r = RULES;
        around(self.x, self.y, r.licon_size / 2, r.licon_size / 2 + r.li_encl_licon_end)
    }
}

/// Where the low-supply well goes and what the high-supply well becomes around it.
#[derive(Debug, Clone)]
pub struct LowSupplyWell {
    /// The VDDL nwell island.
    pub island: Rect,
    /// The VPB nwell pieces left and right of the island (either may be absent). The
    /// island cuts them off from the kit's tap cells, so each carries its own VPWR tap.
    pub vpb_wells: Vec<Rect>,
    /// The island's tap first, then one per VPB piece.
    pub taps: Vec<WellTap>,
    /// The cell width, widened if the island needed room from the right edge.
    pub width: i64,
}

fn strip_x_range(s: &Strip) -> Option<(i64, i64)> {
    let used: Vec<usize> = s.diff.iter().enumerate().filter(|(_, d)| **d != DiffNode::None).map(|(i, _)| i).collect();
    let edge = RULES.licon_size / 2 + RULES.diff_encl_licon_end;
    Some((grid::column_x(2 * used.first()?) - edge, grid::column_x(2 * used.last()?) + edge))
}

fn carries(s: &Strip, net: &str) -> bool {
    s.diff.iter().any(|d| d.net() == Some(net))
}

/// True when an output pin of `cell` is pulled up from VDDL (a down-shifter: its output
/// lives in the low domain), false when the outputs are in the VPWR domain.
pub fn output_on_low_supply(cell: &SymbolicCell) -> bool {
    let outputs: Vec<&str> = cell.pins.iter().zip(&cell.directions).filter(|(_, d)| **d == crate::symbolic::PinDirection::Output).map(|(p, _)| p.as_str()).collect();
    cell.strips.iter().filter(|s| !s.device.is_n() && carries(s, VDDL_NET)).any(|s| outputs.iter().any(|o| carries(s, o)))
}

/// Centre y of a tap in `row`'s p zone: as near the middle rail as its met1 pad may go.
fn tap_y(t: &Template, row: usize) -> i64 {
    let local_rail = crate::tech::unithd().height;
    let y = local_rail - t.rail_width / 2 - RULES.met1_space - drop_pad() / 2;
    if t.rows[row].dir > 0 {
        y
    } else {
        2 * local_rail - y
    }
}

/// A tap at a contact column inside `[x0, x1]` (tap edges included), in a row whose p
/// zone has no pfet within diffusion spacing; columns nearest `prefer` first.
fn free_tap(cell: &SymbolicCell, t: &Template, x0: i64, x1: i64, prefer: i64, net: &str) -> Option<WellTap> {
    let r = RULES;
    let h = WellTap::half();
    let mut columns: Vec<i64> = (0..).step_by(2).map(grid::column_x).take_while(|&x| x + h <= x1).filter(|&x| x - h >= x0).collect();
    columns.sort_by_key(|x| (x - prefer).abs());
    columns.into_iter().find_map(|x| {
        (0..t.rows.len())
            .find(|&row| !cell.strips.iter().any(|s| !s.device.is_n() && s.row == row && strip_x_range(s).is_some_and(|(a, b)| a < x + h + r.diff_space && b > x - h - r.diff_space)))
            .map(|row| WellTap { x, y: tap_y(t, row), net: net.to_string() })
    })
}

/// Plan the VDDL well of `cell` (None when no pfet touches VDDL). `width` is the width
/// the devices need; errors carry the source line.
pub fn plan(cell: &SymbolicCell, t: &Template, width: i64) -> Result<Option<LowSupplyWell>, (usize, String)> {
    let r = RULES;
    let low: Vec<&Strip> = cell.strips.iter().filter(|s| !s.device.is_n() && carries(s, VDDL_NET)).collect();
    let Some(first) = low.first() else { return Ok(None) };
    if t.vddl_y().is_none() {
        return Err((first.line, format!("`{VDDL_NET}` needs the double-height template (`template double`)")));
    }
    let high: Vec<&Strip> = cell.strips.iter().filter(|s| !s.device.is_n() && !carries(s, VDDL_NET)).collect();
    let (mut x0, mut x1) = (i64::MAX, i64::MIN);
    for s in &low {
        let (a, b) = strip_x_range(s).expect("a strip has diffusion");
        (x0, x1) = (x0.min(a), x1.max(b));
    }
    let enclosed = r.nwell_encl_pdiff;
    let h = WellTap::half();
    // The island's tap may widen it by the tap's overhang past the diffusion ends.
    let low_tap = free_tap(cell, t, x0 - h, x1 + h, x0, VDDL_NET)
        .ok_or((first.line, "no free p zone in the other row for the VDDL well tap: move the VDDL pfet".to_string()))?;
    x0 = x0.min(low_tap.x - h);
    x1 = x1.max(low_tap.x + h);
    let (y0, y1) = t.nwells[0];
    let island = Rect::new(x0 - enclosed, y0, x1 + enclosed, y1);
    // A neighbour's nwell reaches well_overhang into the cell: keep nwell.2a from it.
    let edge_room = t.well_overhang + r.nwell_space;
    if island.x0 < edge_room {
        return Err((first.line, format!("the VDDL well starts {} um from the cell edge; it needs {} um: move the VDDL pfet right", island.x0 as f64 / 1e3, edge_room as f64 / 1e3)));
    }
    // The tap's nsdm and its hvtp and psdm cut-outs must stay the keep-back inside the
    // side edges, so the edges keep the bands' profile.
    let room = tap_edge_room();
    // Room right of the island for a VPB well whose tap range holds a contact column.
    let right_well = r.nwell_space + enclosed + 2 * h + grid::GATE_PITCH + room;
    let width = width.max(t.width(t.sites_for(island.x1 + edge_room.max(right_well))));
    let mut vpb_wells = Vec::new();
    let mut taps = vec![low_tap];
    for piece in [Rect::new(-t.well_overhang, y0, island.x0 - r.nwell_space, y1), Rect::new(island.x1 + r.nwell_space, y0, width + t.well_overhang, y1)] {
        // Kit double-height cells leave the nwell at their edges untapped for the
        // neighbour to tap, so each edge needs a tapped VPB well.
        if piece.x1 - piece.x0 < r.nwell_width {
            return Err((first.line, format!("the VDDL well leaves no room for a tapped VPWR well at the cell edge from {} to {} um: move the VDDL pfet away from it", piece.x0 as f64 / 1e3, piece.x1 as f64 / 1e3)));
        }
        let tap = free_tap(cell, t, (piece.x0 + enclosed).max(room), (piece.x1 - enclosed).min(width - room), piece.x1, "VPWR")
            .ok_or((first.line, format!("no free p zone for a VPWR tap in the well from {} to {} um: leave a column free", piece.x0 as f64 / 1e3, piece.x1 as f64 / 1e3)))?;
        taps.push(tap);
        vpb_wells.push(piece);
    }
    for s in &high {
        let (a, b) = strip_x_range(s).expect("a strip has diffusion");
        if !vpb_wells.iter().any(|w| w.x0 + enclosed <= a && b + enclosed <= w.x1) {
            return Err((s.line, format!("this pfet is not {} um inside a VPB well: keep high-supply pfets {} um clear of the VDDL pfet", enclosed as f64 / 1e3, (2 * enclosed + r.nwell_space) as f64 / 1e3)));
        }
    }
    Ok(Some(LowSupplyWell { island, vpb_wells, taps, width }))
}

/// How far a tap's edge stays from a side edge: its nsdm reaches `implant_encl_tap` past
/// it, and that nsdm and the cut-outs it makes in psdm and hvtp keep their keep-back.
fn tap_edge_room() -> i64 {
    let keepback = [Layer::Nsdm, Layer::Psdm, Layer::Hvtp].map(|l| crate::tech::edge_layer(l).keepback).into_iter().max().expect("three layers");
    keepback + RULES.implant_encl_tap
}

/// Side of the square met1 pad of a via drop: encloses both the mcon and the via.
fn drop_pad() -> i64 {
    let r = RULES;
    (r.via_size + 2 * r.met1_encl_via_end).max(r.mcon_size + 2 * r.met1_encl_mcon_end)
}

/// `band` (x0, x1, y0, y1) minus holes that each reach in from one of its long edges.
fn band_minus(band: Rect, holes: &[Rect]) -> Vec<Rect> {
    let mut cuts: Vec<i64> = holes.iter().flat_map(|h| [h.x0, h.x1]).chain([band.x0, band.x1]).filter(|x| (band.x0..=band.x1).contains(x)).collect();
    cuts.sort_unstable();
    cuts.dedup();
    let mut out = Vec::new();
    for w in cuts.windows(2) {
        let (a, b) = (w[0], w[1]);
        match holes.iter().find(|h| h.x0 <= a && b <= h.x1 && h.y0 < band.y1 && h.y1 > band.y0) {
            None => out.push(Rect::new(a, band.y0, b, band.y1)),
            Some(h) if h.y0 <= band.y0 && h.y1 < band.y1 => out.push(Rect::new(a, h.y1, b, band.y1)),
            Some(h) if h.y1 >= band.y1 && h.y0 > band.y0 => out.push(Rect::new(a, band.y0, b, h.y0)),
            Some(_) => {}
        }
    }
    out
}

impl LowSupplyWell {
    /// Wells, implants and taps, replacing the template's full-width bands.
    pub fn frame(&self, t: &Template) -> Vec<Shape> {
        let r = RULES;
        let mut shapes = Vec::new();
        // With its own tap the VPB well is VPWR: it has no separate body pin.
        for w in &self.vpb_wells {
            shapes.push(Shape { layer: Layer::Nwell, rect: *w, net: Some("VPWR".into()) });
        }
        shapes.push(Shape { layer: Layer::Nwell, rect: self.island, net: Some(VDDL_NET.into()) });
        let mut holes = Vec::new();
        for tap in &self.taps {
            let net = Some(tap.net.clone());
            let rect = tap.rect();
            shapes.push(Shape { layer: Layer::Tap, rect, net: net.clone() });
            shapes.push(Shape { layer: Layer::Licon1, rect: around(tap.x, tap.y, r.licon_size / 2, r.licon_size / 2), net: net.clone() });
            shapes.push(Shape { layer: Layer::Li1, rect: tap.li(), net });
            // The tap's nsdm runs from the tap to its row's own nsdm band (a shorter
            // piece would leave an nsd.2 gap to it); psdm keeps out of that column.
            let (nx0, nx1) = (rect.x0 - r.implant_encl_tap, rect.x1 + r.implant_encl_tap);
            let row_nsdm = t.implants.iter().filter(|(l, _, _)| *l == Layer::Nsdm).map(|&(_, y0, y1)| (y0, y1)).min_by_key(|&(y0, y1)| (y0 + y1 - 2 * tap.y).abs()).expect("the template has nsdm bands");
            let nsd = if row_nsdm.1 <= tap.y { Rect::new(nx0, row_nsdm.1, nx1, rect.y1 + r.implant_encl_tap) } else { Rect::new(nx0, rect.y0 - r.implant_encl_tap, nx1, row_nsdm.0) };
            shapes.push(Shape { layer: Layer::Nsdm, rect: nsd, net: None });
            holes.push(nsd);
        }
        let half_h = t.height / 2;
        for &(layer, y0, y1) in &t.implants {
            match layer {
                Layer::Psdm => {
                    for rect in band_minus(Rect::new(0, y0, self.width, y1), &holes) {
                        shapes.push(Shape { layer, rect, net: None });
                    }
                }
                // The full hvtp band, less the tap columns in the half-band each tap sits
                // in (no hvtp over a tap); the other half keeps its pfets hvtp.
                Layer::Hvtp => {
                    let cut = |tp: &WellTap| {
                        let rect = tp.rect();
                        let (h0, h1) = if tp.y < half_h { (y0, half_h) } else { (half_h, y1) };
                        Rect::new(rect.x0, h0, rect.x1, h1)
                    };
                    let cuts: Vec<Rect> = self.taps.iter().map(cut).collect();
                    for rect in band_minus(Rect::new(0, y0, self.width, y1), &cuts) {
                        shapes.push(Shape { layer, rect, net: None });
                    }
                }
                _ => shapes.push(Shape { layer, rect: Rect::new(0, y0, self.width, y1), net: None }),
            }
        }
        shapes
    }
}

/// The full-width met2 VDDL strip at `y`.
pub fn vddl_strip(t: &Template, width: i64, y: i64) -> Shape {
    Shape { layer: Layer::Met2, rect: Rect::new(0, y - t.rail_width / 2, width, y + t.rail_width / 2), net: Some(VDDL_NET.into()) }
}

/// mcon, met1 pad, via and a met2 riser from a VDDL contact's li1 up or down to the
/// strip at `strip_y`. The stack sits on the contact's centre, moved along the li1
/// only as far as the pad needs to keep met1 spacing from the rails.
pub fn via_drop(li: &Rect, rails: &[Rail], rail_width: i64, strip_y: i64) -> Result<Vec<Shape>, String> {
    let r = RULES;
    let (pad, m) = (drop_pad(), r.mcon_size / 2);
    let cx = (li.x0 + li.x1) / 2;
    let clear = |y: i64| rails.iter().all(|rail| (y - rail.y).abs() >= rail_width / 2 + r.met1_space + pad / 2);
    let cy = (li.y0 + m..=li.y1 - m)
        .step_by(5)
        .filter(|&y| clear(y))
        .min_by_key(|&y| (2 * y - li.y0 - li.y1).abs())
        .ok_or_else(|| format!("no room for the VDDL via drop on the contact at x = {} um: its met1 pad would touch a rail", cx as f64 / 1e3))?;
    let net = Some(VDDL_NET.to_string());
    let riser_half = r.via_size / 2 + r.met2_encl_via;
    let (y0, y1) = if strip_y > cy { (cy - r.via_size / 2 - r.met2_encl_via_end, strip_y) } else { (strip_y, cy + r.via_size / 2 + r.met2_encl_via_end) };
    Ok(vec![
        Shape { layer: Layer::Mcon, rect: around(cx, cy, m, m), net: net.clone() },
        Shape { layer: Layer::Met1, rect: around(cx, cy, pad / 2, pad / 2), net: net.clone() },
        Shape { layer: Layer::Via, rect: around(cx, cy, r.via_size / 2, r.via_size / 2), net: net.clone() },
        Shape { layer: Layer::Met2, rect: Rect::new(cx - riser_half, y0, cx + riser_half, y1), net },
    ])
}

/// li1 from a supply contact to the shared middle rail, and the mcon onto it: the
/// middle rail has no full-width li1 strip, so signals can cross it on li1.
pub fn rail_stub(li: &Rect, rail: &Rail, li_rail_half: i64) -> Vec<Shape> {
    let m = RULES.mcon_size / 2;
    let cx = (li.x0 + li.x1) / 2;
    let net = Some(rail.net.to_string());
    vec![
        Shape { layer: Layer::Li1, rect: Rect::new(li.x0, li.y0.min(rail.y - li_rail_half), li.x1, li.y1.max(rail.y + li_rail_half)), net: net.clone() },
        Shape { layer: Layer::Mcon, rect: around(cx, rail.y, m, m), net },
    ]
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::symbolic;
    use crate::tech;
    use std::path::Path;

    const SHIFTER: &str = "cell gatelabs__t\ntemplate double\npins A:in X:out\n\
        strip n w=0.42 : X A VGND\nstrip p w=0.42 : X A VPWR\n\
        strip n w=0.42 row=1 : . . . . . . . . . . . . VGND A X\nstrip p w=0.64 row=1 : . . . . . . . . . . . . VDDL A X\n";

    fn planned(text: &str) -> Result<Option<LowSupplyWell>, (usize, String)> {
        let c = symbolic::parse(text, Path::new("t.sym")).unwrap();
        plan(&c, &tech::double_height(), 460)
    }

    #[test]
    fn the_island_keeps_well_spacing_from_vpb_wells_and_edges() {
        let w = planned(SHIFTER).unwrap().unwrap();
        let r = RULES;
        assert!(w.island.x0 >= tech::double_height().well_overhang + r.nwell_space);
        assert!(w.island.x1 + r.nwell_space + tech::double_height().well_overhang <= w.width);
        for v in &w.vpb_wells {
            assert!(v.x1 + r.nwell_space <= w.island.x0 || w.island.x1 + r.nwell_space <= v.x0, "{v:?} vs {:?}", w.island);
            assert!(v.x1 - v.x0 >= r.nwell_width);
        }
        // the island's tap is in row 0's p zone (row 1 holds the VDDL pfet), inside the island
        let tap = &w.taps[0];
        assert!(tap.y < tech::unithd().height && tap.y > tech::unithd().rows[0].pdiff_limit, "{tap:?}");
        assert!(w.island.x0 + r.nwell_encl_pdiff <= tap.rect().x0 && tap.rect().x1 + r.nwell_encl_pdiff <= w.island.x1);
        // every VPB piece has a VPWR tap inside it
        assert_eq!(w.taps.len(), 1 + w.vpb_wells.len());
        for (v, tp) in w.vpb_wells.iter().zip(&w.taps[1..]) {
            assert_eq!(tp.net, "VPWR");
            assert!(v.x0 < tp.rect().x0 && tp.rect().x1 < v.x1);
        }
    }

    #[test]
    fn a_vpwr_pfet_beside_the_vddl_pfet_is_refused() {
        let crowded = format!("{SHIFTER}strip p w=0.42 : . . . . . . . . . . . . . . . . X A VPWR\n");
        let e = planned(&crowded).unwrap_err();
        assert!(e.1.contains("VPB well"), "{e:?}");
        let near_edge = "cell gatelabs__t\ntemplate double\nstrip n w=0.42 row=1 : VGND A X\nstrip p w=0.64 row=1 : VDDL A X\n";
        assert!(planned(near_edge).unwrap_err().1.contains("cell edge"));
    }

    #[test]
    fn both_edges_get_a_tapped_vpb_well() {
        let w = planned(SHIFTER).unwrap().unwrap();
        assert_eq!(w.vpb_wells.len(), 2);
        assert!(w.vpb_wells[0].x0 < 0 && w.vpb_wells[1].x1 > w.width);
        // the VDDL pfet four columns further left leaves the left edge no tapped well
        let left = SHIFTER.replace("row=1 : . . . .", "row=1 :");
        assert!(planned(&left).unwrap_err().1.contains("tapped VPWR well"));
    }

    #[test]
    fn the_frame_shows_the_band_profile_at_both_edges() {
        let t = tech::double_height();
        let w = planned(SHIFTER).unwrap().unwrap();
        for e in tech::EDGE_LAYERS {
            let bands: Vec<(i64, i64)> = t.implants.iter().filter(|b| b.0 == e.layer).map(|b| (b.1, b.2)).collect();
            for s in w.frame(&t).iter().filter(|s| s.layer == e.layer && s.layer != Layer::Nwell) {
                let r = s.rect;
                let inside = r.x0 >= e.keepback && r.x1 <= w.width - e.keepback;
                let band = bands.contains(&(r.y0, r.y1)) && r.x1 - r.x0 >= e.keepback;
                assert!(inside || band, "{} {r:?}", e.layer.name());
            }
        }
        // the taps' hvtp cut-outs leave the other half of their columns
        let hvtp: Vec<Rect> = w.frame(&t).into_iter().filter(|s| s.layer == Layer::Hvtp).map(|s| s.rect).collect();
        for tp in &w.taps {
            assert!(!hvtp.iter().any(|h| h.overlaps(&tp.rect())), "{tp:?}");
            assert!(hvtp.iter().any(|h| h.x0 <= tp.rect().x0 && tp.rect().x1 <= h.x1 && (h.y1 <= tp.y || h.y0 >= tp.y)));
        }
    }

    #[test]
    fn a_down_shifter_is_told_from_an_up_shifter() {
        let down = symbolic::parse(SHIFTER, Path::new("t.sym")).unwrap();
        assert!(output_on_low_supply(&down), "X is on the VDDL pfet in SHIFTER");
        let c = symbolic::parse(&SHIFTER.replace("VDDL A X", "VDDL A XB").replace("VGND A X\n", "VGND A XB\n"), Path::new("t.sym")).unwrap();
        assert!(!output_on_low_supply(&c));
    }

    #[test]
    fn a_drop_clears_the_rails_and_reaches_the_strip() {
        let t = tech::double_height();
        let li = Rect::new(1000, 2975, 1170, 3645);
        let shapes = via_drop(&li, &t.rails, t.rail_width, t.vddl_y().unwrap()).unwrap();
        let pad = shapes.iter().find(|s| s.layer == Layer::Met1).unwrap().rect;
        assert!(pad.y0 >= 2720 + 240 + RULES.met1_space, "{pad:?}");
        let riser = shapes.iter().find(|s| s.layer == Layer::Met2).unwrap().rect;
        assert_eq!(riser.y1, t.vddl_y().unwrap());
        // a contact squeezed against the rail has no room
        assert!(via_drop(&Rect::new(1000, 2975, 1170, 3145), &t.rails, t.rail_width, 4080).is_err());
    }
}

#[cfg(test)]
mod band_tests {
    use super::*;

    #[test]
    fn a_hole_from_one_edge_leaves_the_rest_of_its_column() {
        let pieces = band_minus(Rect::new(0, 1000, 5000, 4000), &[Rect::new(2000, 500, 2600, 2200)]);
        assert_eq!(pieces, vec![Rect::new(0, 1000, 2000, 4000), Rect::new(2000, 2200, 2600, 4000), Rect::new(2600, 1000, 5000, 4000)]);
    }
}
