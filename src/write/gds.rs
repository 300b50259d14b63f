//! GDS writer: one structure per cell, 1 nm database units, fixed dates so a rebuild is
//! byte-identical.
use crate::layout::{around, Layout, Rect};
use crate::tech::{GdsLayer, Layer, VDDL_NET};
use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

/// Date stamped into every file (the GDS format requires one).
const FIXED_DATE: GdsDateTime = GdsDateTime { year: 126, month: 1, day: 1, hour: 0, minute: 0, second: 0 };

fn boundary(layer: GdsLayer, r: &Rect) -> GdsElement {
    let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: vec![p(r.x0, r.y0), p(r.x1, r.y0), p(r.x1, r.y1), p(r.x0, r.y1), p(r.x0, r.y0)],
        ..Default::default()
    })
}

fn text(layer: GdsLayer, s: &str, x: i64, y: i64) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: s.to_string(),
        layer: layer.layer,
        texttype: layer.datatype,
        xy: GdsPoint::new(x as i32, y as i32),
        ..Default::default()
    })
}

/// The GDS structure of a layout: drawn shapes, pin shapes for every pin net, labels.
pub fn to_struct(layout: &Layout) -> GdsStruct {
    let mut s = GdsStruct::new(&layout.name);
    s.dates = gds21::GdsDateTimes { modified: FIXED_DATE, accessed: FIXED_DATE };
    for shape in &layout.shapes {
        s.elems.push(boundary(shape.layer.drawing(), &shape.rect));
        let is_pin = shape.net.as_ref().is_some_and(|n| layout.pins.contains(n));
        if let (true, Some(pin)) = (is_pin, shape.layer.pin()) {
            // Signal pins are li1; supply pins are the met1 rails (not their li1 strips).
            let signal = shape.layer == Layer::Li1 && shape.net.as_deref() != Some(VDDL_NET) && !layout.template.rails.iter().any(|r| Some(r.net) == shape.net.as_deref());
            let rail = shape.layer == Layer::Met1 && layout.template.rails.iter().any(|r| Some(r.net) == shape.net.as_deref());
            let low_supply = shape.layer == Layer::Met2 && shape.net.as_deref() == Some(VDDL_NET);
            if signal || rail || low_supply {
                s.elems.push(boundary(pin, &shape.rect));
            }
        }
    }
    for label in &layout.labels {
        if let Some(l) = label.layer.label() {
            s.elems.push(text(l, &label.text, label.x, label.y));
        }
        // Well labels carry a small pin shape, as Magic expects for a port on a well.
        if matches!(label.layer, Layer::Nwell | Layer::Pwell) {
            if let Some(pin) = label.layer.pin() {
                s.elems.push(boundary(pin, &around(label.x, label.y, 85, 85)));
            }
        }
    }
    s
}

/// A whole GDS library holding one cell.
pub fn to_library(layout: &Layout) -> GdsLibrary {
    let mut lib = GdsLibrary::new(&layout.name);
    lib.structs.push(to_struct(layout));
    lib.set_all_dates(FIXED_DATE);
    lib
}

/// GDS bytes of a layout.
pub fn to_bytes(layout: &Layout) -> anyhow::Result<Vec<u8>> {
    let mut bytes = Vec::new();
    to_library(layout).write(&mut bytes).map_err(|e| anyhow::anyhow!("GDS write failed: {e:?}"))?;
    Ok(bytes)
}
