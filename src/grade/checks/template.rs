//! `template`: the cell fits the lab's frame. Read from the GDS (gds21, flattened):
//! areaid.standardc present with its corner at the origin, the frame's height, a width
//! that is a whole number of sites, met1 rails across the full width, supply labels on
//! met1, every signal pin labelled on li1 over li1, and no shape outside the frame (past
//! the rails' and bands' overhang the template allows); and each side edge abuts every kit
//! cell and the cell itself ([`edges`]). The score is the share of items that hold. The
//! width in whole sites is left for the quality score.
use super::{edges, Check, Context, Outcome};
use crate::grade::flat_gds::{Box2, FlatCell, GdsFile};
use crate::tech::{GdsLayer, Layer, Template as Frame};
use crate::tool::ToolError;

pub struct Template;

/// Coordinates closer than this (nm) are equal: Magic and gds21 round to the grid.
const TOLERANCE: f64 = 0.5;

impl Check for Template {
    fn name(&self) -> &'static str {
        "template"
    }

    fn run(&self, ctx: &mut Context) -> Result<Outcome, ToolError> {
        let layout = match ctx.layout() {
            Ok(layout) => layout,
            Err(blocked) => return Ok(blocked),
        };
        let frame = match ctx.lab.frame() {
            Ok(frame) => frame,
            Err(e) => return Ok(Outcome::fail(format!("{e:#}"))),
        };
        let flat = match GdsFile::read(&layout.gds).and_then(|f| f.flatten(&layout.top)) {
            Ok(flat) => flat,
            Err(e) => return Ok(Outcome::fail(format!("{e:#}"))),
        };
        let pins: Vec<&str> = ctx.lab.signal_pins().collect();
        ctx.measured.width_sites = outline(&flat).and_then(|o| whole_sites(o.x1 - o.x0, &frame));
        let mut items = items(&flat, &frame, &pins);
        items.extend(edges::items(ctx, &frame)?);
        let failed: Vec<String> = items.iter().filter_map(|(what, r)| r.as_ref().err().map(|e| format!("{what}: {e}"))).collect();
        let passed = items.len() - failed.len();
        let score = passed as f64 / items.len() as f64;
        let reason = if failed.is_empty() {
            format!("{} frame, rails, areaid.standardc and {} pins on li1 as required; both side edges abut the kit", frame.site, pins.len())
        } else {
            format!("{passed} of {} template items hold; first problem: {}", items.len(), failed[0])
        };
        Ok(Outcome::scored(score, reason).with_details(failed))
    }
}

type Item = (&'static str, Result<(), String>);

/// The cell's outline: its areaid.standardc, or without one the drawn extent, so the
/// other items still say something.
fn outline(flat: &FlatCell) -> Option<Box2> {
    union(flat.on(Layer::AreaidStandardc.drawing())).or_else(|| union(flat.boxes.iter().map(|(_, b)| b)))
}

/// `width` in sites of the frame, when it is a whole number of them (to the nm tolerance).
fn whole_sites(width: f64, frame: &Frame) -> Option<u32> {
    let sites = (width / frame.site_width as f64).round();
    (sites >= 1.0 && near(width, sites * frame.site_width as f64)).then_some(sites as u32)
}

fn items(flat: &FlatCell, frame: &Frame, pins: &[&str]) -> Vec<Item> {
    let area = union(flat.on(Layer::AreaidStandardc.drawing()));
    let mut items: Vec<Item> = vec![("areaid.standardc", area.map(|_| ()).ok_or_else(|| "no areaid.standardc (81/4) shape".to_string()))];
    let Some(outline) = outline(flat) else {
        items.push(("outline", Err("the cell draws nothing".into())));
        return items;
    };
    let width = outline.x1 - outline.x0;
    let height = outline.y1 - outline.y0;
    items.push(("origin", check(near(outline.x0, 0.0) && near(outline.y0, 0.0), || {
        format!("lower-left corner at ({:.0}, {:.0}) nm, expected (0, 0)", outline.x0, outline.y0)
    })));
    items.push(("height", check(near(height, frame.height as f64), || {
        format!("{height:.0} nm, expected {} nm", frame.height)
    })));
    items.push(("width", check(whole_sites(width, frame).is_some(), || {
        format!("{width:.0} nm is not a whole number of {} nm sites", frame.site_width)
    })));
    let met1 = Layer::Met1.drawing();
    for rail in &frame.rails {
        let half = frame.rail_width as f64 / 2.0;
        let band = Box2 { x0: 0.0, y0: rail.y as f64 - half, x1: width, y1: rail.y as f64 + half };
        items.push(("rail", check(covers(flat.on(met1), &band), || {
            format!(
                "no met1 {} rail {} nm wide across the cell at y = {} nm",
                rail.net, frame.rail_width, rail.y
            )
        })));
        items.push(("supply label", labelled(flat, rail.net, Layer::Met1)));
    }
    for pin in pins {
        items.push(("pin", labelled(flat, pin, Layer::Li1)));
    }
    items.push(("frame", inside_frame(flat, frame, width)));
    let on_li1: Vec<&str> = texts_on(flat, Layer::Li1).map(|t| t.text.as_str()).filter(|t| !pins.contains(t)).collect();
    items.push(("extra pins", check(on_li1.is_empty(), || format!("li1 labels the lab does not have: {}", on_li1.join(", ")))));
    items
}

/// Every shape lies within the cell's width and between the lowest and highest edge of
/// the template's rails, wells and implant bands. Past the sides, nwell may reach the
/// template's well overhang, and a rail's metal half a rail width (as kit cells draw it).
fn inside_frame(flat: &FlatCell, frame: &Frame, width: f64) -> Result<(), String> {
    let half_rail = frame.rail_width / 2;
    let rail_bands: Vec<(i64, i64)> = frame.rails.iter().map(|r| (r.y - half_rail, r.y + half_rail)).collect();
    let bands = rail_bands.iter().copied().chain(frame.nwells.iter().copied());
    let bands = bands.chain(frame.implants.iter().map(|&(_, y0, y1)| (y0, y1)));
    let (y_low, y_high) = bands.fold((0, frame.height), |(lo, hi), (y0, y1)| (lo.min(y0), hi.max(y1)));
    let rail_layers: Vec<GdsLayer> = frame.rails.iter().flat_map(|r| std::iter::once(r.layer.drawing()).chain(r.layer.pin())).collect();
    let overhang = |layer: &GdsLayer, b: &Box2| {
        let in_rail_band = rail_bands.iter().any(|&(y0, y1)| b.y0 >= y0 as f64 - TOLERANCE && b.y1 <= y1 as f64 + TOLERANCE);
        if *layer == Layer::Nwell.drawing() {
            frame.well_overhang as f64
        } else if rail_layers.contains(layer) && in_rail_band {
            half_rail as f64
        } else {
            0.0
        }
    };
    let outside: Vec<&(GdsLayer, Box2)> = flat
        .boxes
        .iter()
        .filter(|(layer, b)| {
            let overhang = overhang(layer, b);
            b.x0 < -overhang - TOLERANCE
                || b.x1 > width + overhang + TOLERANCE
                || b.y0 < y_low as f64 - TOLERANCE
                || b.y1 > y_high as f64 + TOLERANCE
        })
        .collect();
    let Some((layer, b)) = outside.first() else {
        return Ok(());
    };
    let more = if outside.len() > 1 { format!(" and {} more", outside.len() - 1) } else { String::new() };
    let um = |nm: f64| nm / 1000.0;
    Err(format!(
        "{} shape ({:.3}, {:.3})-({:.3}, {:.3}) um{more} outside the cell frame x 0 to {:.3}, y {:.3} to {:.3} um",
        layer_name(*layer),
        um(b.x0),
        um(b.y0),
        um(b.x1),
        um(b.y1),
        um(width),
        um(y_low as f64),
        um(y_high as f64)
    ))
}

/// `met1` for a kit layer's drawing purpose, else `68/5`.
fn layer_name(layer: GdsLayer) -> String {
    match Layer::ALL.iter().find(|l| l.drawing() == layer) {
        Some(l) => l.name().to_string(),
        None => format!("{}/{}", layer.layer, layer.datatype),
    }
}

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() <= TOLERANCE
}

fn check(ok: bool, problem: impl FnOnce() -> String) -> Result<(), String> {
    if ok {
        Ok(())
    } else {
        Err(problem())
    }
}

fn union<'a>(boxes: impl Iterator<Item = &'a Box2>) -> Option<Box2> {
    boxes.copied().reduce(|a, b| Box2 { x0: a.x0.min(b.x0), y0: a.y0.min(b.y0), x1: a.x1.max(b.x1), y1: a.y1.max(b.y1) })
}

/// The boxes spanning the band's full height together cover its full width.
fn covers<'a>(boxes: impl Iterator<Item = &'a Box2>, band: &Box2) -> bool {
    let mut spans: Vec<(f64, f64)> = boxes
        .filter(|b| b.y0 <= band.y0 + TOLERANCE && b.y1 >= band.y1 - TOLERANCE)
        .map(|b| (b.x0, b.x1))
        .collect();
    spans.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut reached = band.x0;
    for (x0, x1) in spans {
        if x0 > reached + TOLERANCE {
            break;
        }
        reached = reached.max(x1);
    }
    reached >= band.x1 - TOLERANCE
}

/// Texts on a layer's label or pin purpose.
fn texts_on(flat: &FlatCell, layer: Layer) -> impl Iterator<Item = &crate::grade::flat_gds::Text> {
    let purposes: Vec<GdsLayer> = layer.label().into_iter().chain(layer.pin()).collect();
    flat.texts.iter().filter(move |t| purposes.contains(&t.layer))
}

/// A text `name` on `layer` that sits on a drawn or pin shape of that layer.
fn labelled(flat: &FlatCell, name: &str, layer: Layer) -> Result<(), String> {
    let shapes: Vec<GdsLayer> = std::iter::once(layer.drawing()).chain(layer.pin()).collect();
    let mut texts = texts_on(flat, layer).filter(|t| t.text == name).peekable();
    if texts.peek().is_none() {
        return Err(format!("no `{name}` label on {}", layer.name()));
    }
    let on_shape = texts.any(|t| flat.boxes.iter().any(|(l, b)| shapes.contains(l) && b.contains(t.x, t.y)));
    check(on_shape, || format!("the `{name}` label is not on a {} shape", layer.name()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_width_is_counted_in_sites_only_when_it_is_a_whole_number_of_them() {
        let frame = crate::tech::unithd();
        let site = frame.site_width as f64;
        assert_eq!(whole_sites(4.0 * site, &frame), Some(4));
        assert_eq!(whole_sites(4.0 * site + 0.4, &frame), Some(4), "Magic's rounding");
        assert_eq!(whole_sites(4.0 * site + 5.0, &frame), None, "one grid step past a site");
        assert_eq!(whole_sites(4.5 * site, &frame), None);
        assert_eq!(whole_sites(0.0, &frame), None);
    }

    #[test]
    fn rails_must_be_covered_without_gaps() {
        let band = Box2 { x0: 0.0, y0: -240.0, x1: 920.0, y1: 240.0 };
        let whole = [Box2 { x0: 0.0, y0: -240.0, x1: 920.0, y1: 240.0 }];
        let pieces = [Box2 { x0: 0.0, y0: -240.0, x1: 500.0, y1: 240.0 }, Box2 { x0: 500.0, y0: -300.0, x1: 920.0, y1: 240.0 }];
        let gap = [Box2 { x0: 0.0, y0: -240.0, x1: 400.0, y1: 240.0 }, Box2 { x0: 500.0, y0: -240.0, x1: 920.0, y1: 240.0 }];
        let thin = [Box2 { x0: 0.0, y0: -100.0, x1: 920.0, y1: 100.0 }];
        assert!(covers(whole.iter(), &band));
        assert!(covers(pieces.iter(), &band));
        assert!(!covers(gap.iter(), &band));
        assert!(!covers(thin.iter(), &band));
    }

    #[test]
    fn only_wells_and_rails_may_reach_past_the_sides() {
        let frame = crate::tech::unithd();
        let rail = (Layer::Met1.drawing(), Box2 { x0: -240.0, y0: -240.0, x1: 1160.0, y1: 240.0 });
        let well = (Layer::Nwell.drawing(), Box2 { x0: -190.0, y0: 1305.0, x1: 1110.0, y1: 2910.0 });
        let cell = |extra: Vec<(GdsLayer, Box2)>| FlatCell { boxes: [vec![rail, well], extra].concat(), texts: Vec::new() };
        assert_eq!(inside_frame(&cell(vec![]), &frame, 920.0), Ok(()));
        let wire = (Layer::Met1.drawing(), Box2 { x0: 500.0, y0: 1000.0, x1: 1_000_500.0, y1: 1500.0 });
        let e = inside_frame(&cell(vec![wire]), &frame, 920.0).unwrap_err();
        assert!(e.starts_with("met1 shape (0.500, 1.000)-(1000.500, 1.500) um outside the cell frame"), "{e}");
        let li_past_side = (Layer::Li1.drawing(), Box2 { x0: -100.0, y0: -85.0, x1: 500.0, y1: 85.0 });
        assert!(inside_frame(&cell(vec![li_past_side]), &frame, 920.0).is_err(), "only the rail metal overhangs");
        let above = (Layer::Poly.drawing(), Box2 { x0: 100.0, y0: 2700.0, x1: 200.0, y1: 3000.0 });
        assert!(inside_frame(&cell(vec![above]), &frame, 920.0).is_err());
    }
}
