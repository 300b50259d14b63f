//! LEF writer (lef21): the macro is derived from the drawn shapes. SIZE and SITE come
//! from the template, signal pins from the li1 shapes of each pin net (with the net's
//! met1 straps), supply pins from
//! the met1 rails, wells from the template, and everything else on li1/met1 (and the
//! cells' own mcon cuts) becomes OBS.
use crate::layout::{Layout, Rect};
use crate::symbolic::PinDirection;
use crate::tech::{self, Layer, RailUse, VDDL_NET};
use lef21::*;
use std::str::FromStr;

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layer_geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: vec![],
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

fn pin(name: &str, direction: LefPinDirection, use_: LefPinUse, layer: &str, rects: Vec<Rect>, abutment: bool) -> LefPin {
    LefPin {
        name: name.to_string(),
        ports: vec![LefPort { class: None, layers: vec![layer_geometries(layer, &rects)] }],
        direction: Some(direction),
        use_: Some(use_),
        shape: abutment.then_some(LefPinShape::Abutment),
        antenna_model: None,
        antenna_attrs: vec![],
        taper_rule: None,
        net_expr: None,
        supply_sensitivity: None,
        ground_sensitivity: None,
        must_join: None,
        properties: None,
    }
}

/// The LEF macro of a layout. `directions` pairs each signal pin with its direction.
pub fn to_macro(layout: &Layout, directions: &[(String, PinDirection)]) -> LefMacro {
    let rails = &layout.template.rails;
    let is_rail = |n: &str| rails.iter().any(|r| r.net == n);
    let mut pins = Vec::new();
    for (name, dir) in directions {
        let rects: Vec<Rect> = layout.net_shapes(Layer::Li1, name).map(|s| s.rect).collect();
        // The pin's own met1 straps belong to the pin: as OBS they would hide its li1.
        let straps: Vec<Rect> = layout.net_shapes(Layer::Met1, name).map(|s| s.rect).collect();
        let direction = match dir {
            PinDirection::Input => LefPinDirection::Input,
            PinDirection::Output => LefPinDirection::Output { tristate: false },
            PinDirection::Inout => LefPinDirection::Inout,
        };
        let mut p = pin(name, direction, LefPinUse::Signal, "li1", rects, false);
        if !straps.is_empty() {
            p.ports[0].layers.push(layer_geometries("met1", &straps));
        }
        pins.push(p);
    }
    let mut seen = Vec::new();
    for rail in rails {
        if seen.contains(&rail.net) {
            continue;
        }
        seen.push(rail.net);
        let rects: Vec<Rect> = layout.net_shapes(Layer::Met1, rail.net).map(|s| s.rect).filter(|r| r.x0 == 0 && r.x1 == layout.width).collect();
        let use_ = if rail.use_ == RailUse::Power { LefPinUse::Power } else { LefPinUse::Ground };
        pins.push(pin(rail.net, LefPinDirection::Inout, use_, "met1", rects, true));
    }
    let t = &layout.template;
    let nwells: Vec<Rect> = layout.net_shapes(Layer::Nwell, "VPB").map(|s| s.rect).collect();
    if !nwells.is_empty() {
        pins.push(pin("VPB", LefPinDirection::Inout, LefPinUse::Power, "nwell", nwells, false));
    }
    // The low supply: its met2 strip (with the drops) and the well island it ties.
    let low: Vec<Rect> = layout.net_shapes(Layer::Met2, VDDL_NET).map(|s| s.rect).collect();
    if !low.is_empty() {
        let mut p = pin(VDDL_NET, LefPinDirection::Inout, LefPinUse::Power, "met2", low, false);
        p.ports[0].layers.insert(0, layer_geometries("nwell", &layout.net_shapes(Layer::Nwell, VDDL_NET).map(|s| s.rect).collect::<Vec<_>>()));
        pins.push(p);
    }
    let pwell = t.implants.iter().filter(|(l, _, _)| *l == Layer::Nsdm).map(|&(_, y0, y1)| Rect::new(0, y0.max(0), layout.width, y1.min(t.height))).collect();
    pins.push(pin("VNB", LefPinDirection::Inout, LefPinUse::Ground, "pwell", pwell, false));
    pins.sort_by(|a, b| a.name.cmp(&b.name));

    let signal: Vec<&str> = directions.iter().map(|(n, _)| n.as_str()).collect();
    let mut obs = Vec::new();
    for layer in [Layer::Li1, Layer::Met1] {
        let rects: Vec<Rect> = layout
            .shapes
            .iter()
            .filter(|s| s.layer == layer)
            .filter(|s| match s.net.as_deref() {
                Some(n) if signal.contains(&n) => false,
                Some(n) if is_rail(n) && layer == Layer::Met1 => false,
                _ => true,
            })
            .map(|s| s.rect)
            .collect();
        if !rects.is_empty() {
            obs.push(layer_geometries(layer.lef_name().unwrap(), &rects));
        }
    }
    // Our own li1-met1 cuts off the rails: a block router's via cut must keep ct.2
    // spacing from them, and one landing on top of them would merge into a non-square cut.
    let cuts: Vec<Rect> = layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Mcon && !s.net.as_deref().is_some_and(is_rail))
        .map(|s| s.rect)
        .collect();
    if !cuts.is_empty() {
        obs.push(layer_geometries("mcon", &cuts));
    }
    LefMacro {
        name: layout.name.clone(),
        pins,
        obs,
        class: Some(LefMacroClass::Core { tp: None }),
        foreign: Some(LefForeign { cell_name: layout.name.clone(), pt: None, orient: None }),
        origin: Some(LefPoint::new(um(0), um(0))),
        size: Some((um(layout.width), um(t.height))),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        site: Some(t.site.to_string()),
        source: None,
        fixed_mask: None,
        eeq: None,
        density: None,
        properties: None,
    }
}

/// LEF text of a library of macros. lef21 writes `MACRO name ;`, which OpenROAD and lef21
/// itself reject, so the stray `;` is removed.
pub fn to_string(macros: Vec<LefMacro>) -> anyhow::Result<String> {
    let dbl = tech::double_height();
    let sites: Vec<tech::Template> = macros.iter().any(|m| m.site.as_deref() == Some(dbl.site)).then_some(dbl).into_iter().collect();
    let lib = LefLibrary {
        macros,
        version: Some(LefDecimal::from_str("5.7")?),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    };
    let text = lib.to_string().map_err(|e| anyhow::anyhow!("LEF write failed: {e}"))?;
    let text = with_own_sites(&text, &sites);
    Ok(text
        .lines()
        .map(|l| match l.trim().strip_prefix("MACRO ") {
            Some(rest) if rest.ends_with(" ;") => format!("MACRO {}", rest.trim_end_matches(" ;").trim_end()),
            _ => l.trim_end().to_string(),
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n")
}

/// Put the SITE definitions of our own templates (the kit's tech LEF defines only
/// `unithd` and `unithddbl`) after the header, before the first MACRO, so a placer reading
/// the cell LEF knows the site. Written here because lef21 ends the SITE line with `;`.
fn with_own_sites(text: &str, sites: &[tech::Template]) -> String {
    if sites.is_empty() {
        return text.to_string();
    }
    let defs: String = sites
        .iter()
        .map(|t| format!("SITE {}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {} BY {} ;\nEND {}\n", t.site, um(t.site_width), um(t.height), t.site))
        .collect();
    match text.find("MACRO ") {
        Some(at) => format!("{}{}{}", &text[..at], defs, &text[at..]),
        None => format!("{text}{defs}"),
    }
}
