//! Pins that extraction found on one net (`B and VPWR are shorted`): Magic names the
//! node after one and lists the other as its `equiv` in the `.ext` file; the extraction
//! script reports each such pair. Where they meet is found on the GDS
//! (`scripts/signoff/short_spot.py`): the shortest conducting path from the smaller pin
//! to the larger one (a rail pin spans the cell), at the point where it reaches that pin.
use super::extract::units_to_um;
use super::runner::run_python;
use super::Result;
use crate::tech::Layer;
use serde::{Deserialize, Serialize};
use serde_json::json;
use std::path::Path;

/// Magic's names of the layers a pin can be on in the `.ext` file, and the kit layers.
const MAGIC_PIN_TYPES: [(&str, Layer); 3] = [("li", Layer::Li1), ("m1", Layer::Met1), ("m2", Layer::Met2)];

/// Layers that conduct, for the path search.
const CONDUCTORS: [Layer; 6] = [Layer::Diff, Layer::Tap, Layer::Poly, Layer::Li1, Layer::Met1, Layer::Met2];

/// Cuts, each joining a conductor of its lower list to one of its upper list.
const CUTS: [(Layer, &[Layer], &[Layer]); 3] = [
    (Layer::Licon1, &[Layer::Diff, Layer::Tap, Layer::Poly], &[Layer::Li1]),
    (Layer::Mcon, &[Layer::Li1], &[Layer::Met1]),
    (Layer::Via, &[Layer::Met1], &[Layer::Met2]),
];

/// A pin of the `.ext` file: `port "<name>" <number> x0 y0 x1 y1 <type>`, in um.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    /// The kit layer, when Magic's type is one of [`MAGIC_PIN_TYPES`].
    pub layer: Option<Layer>,
    pub rect: [f64; 4],
}

impl Pin {
    fn area(&self) -> f64 {
        (self.rect[2] - self.rect[0]) * (self.rect[3] - self.rect[1])
    }
}

/// Two pins on one net: `pins[0]` the smaller, and where the path from it reaches the other.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Short {
    pub pins: [String; 2],
    /// um; None when no conducting path of the searched layers joins the two.
    pub at: Option<(f64, f64)>,
}

impl Short {
    /// `B and VPWR are shorted, at 1.96, 2.48 um`.
    pub fn describe(&self) -> String {
        let [a, b] = &self.pins;
        match self.at {
            Some((x, y)) => format!("{a} and {b} are shorted, at {}, {} um", um(x), um(y)),
            None => format!("{a} and {b} are shorted (no path on diff, poly, li1, met1 or met2 joins their pins to place it)"),
        }
    }
}

/// um with at most three decimals and no trailing zeros beyond two.
fn um(v: f64) -> String {
    crate::route::um((v * 1000.0).round() as i64)
}

/// The pins of an `.ext` file, their boxes scaled by `um_per_unit`.
pub fn ext_pins(ext: &str, um_per_unit: f64) -> Vec<Pin> {
    ext.lines()
        .filter_map(|line| {
            let rest = line.strip_prefix("port ")?;
            let (name, rest) = rest.strip_prefix('"')?.split_once('"')?;
            let words: Vec<&str> = rest.split_whitespace().collect();
            let [_, x0, y0, x1, y1, kind] = words.as_slice() else { return None };
            let mut rect = [0.0; 4];
            for (v, w) in rect.iter_mut().zip([x0, y0, x1, y1]) {
                *v = units_to_um(w.parse().ok()?, um_per_unit);
            }
            let layer = MAGIC_PIN_TYPES.iter().find(|(t, _)| t == kind).map(|&(_, l)| l);
            Some(Pin { name: name.to_string(), layer, rect })
        })
        .collect()
}

#[derive(Deserialize)]
struct Spot {
    at: Option<[f64; 2]>,
}

/// Locates the short between pins `a` and `b` of `top` in `gds`, from their first
/// entries in `pins`; a name without a pin there gives an unplaced short.
pub fn locate(gds: &Path, top: &str, pins: &[Pin], a: &str, b: &str, dir: &Path) -> Result<Short> {
    let (Some(pa), Some(pb)) = (pins.iter().find(|p| p.name == a), pins.iter().find(|p| p.name == b)) else {
        return Ok(Short { pins: [a.to_string(), b.to_string()], at: None });
    };
    let (from, to) = if pb.area() < pa.area() { (pb, pa) } else { (pa, pb) };
    let names = |layers: &[Layer]| layers.iter().map(|l| l.name()).collect::<Vec<_>>();
    let gds_of = |l: Layer| [l.drawing().layer, l.drawing().datatype];
    let end = |p: &Pin| json!({ "layer": p.layer.map(Layer::name), "box": p.rect });
    let spec = json!({
        "conductors": CONDUCTORS.iter().map(|&l| (l.name().to_string(), json!(gds_of(l)))).collect::<serde_json::Map<_, _>>(),
        "gated": [Layer::Diff.name(), Layer::Poly.name()],
        "cuts": CUTS.iter().map(|&(cut, lower, upper)| json!({ "cut": gds_of(cut), "joins": [names(lower), names(upper)] })).collect::<Vec<_>>(),
        "from": end(from),
        "to": end(to),
    });
    let spec = spec.to_string();
    let args = [gds.to_str().unwrap_or_default(), top, spec.as_str()];
    let spot: Spot = run_python("short_spot.py", &args, dir)?;
    Ok(Short { pins: [from.name.clone(), to.name.clone()], at: spot.at.map(|[x, y]| (x, y)) })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pins_are_read_from_the_ext_file_in_um() {
        let ext = "scale 1000 1 500000\nport \"VGND\" 2 0 -48 1288 48 m1\nport \"B\" 7 375 239 409 305 li\nport \"VPB\" 4 29 527 63 561 nw\nnode \"B\" 4008 767.462 375 239 li 0 0\n";
        let pins = ext_pins(ext, 0.005);
        assert_eq!(pins.len(), 3);
        assert_eq!(pins[1], Pin { name: "B".into(), layer: Some(Layer::Li1), rect: [1.875, 1.195, 2.045, 1.525] });
        assert_eq!((pins[0].layer, pins[0].rect[2]), (Some(Layer::Met1), 6.44));
        assert_eq!(pins[2].layer, None);
    }

    #[test]
    fn a_short_names_both_pins_and_the_point() {
        let placed = Short { pins: ["B".into(), "VPWR".into()], at: Some((1.96, 2.48)) };
        assert_eq!(placed.describe(), "B and VPWR are shorted, at 1.96, 2.48 um");
        let lost = Short { at: None, ..placed };
        assert!(lost.describe().starts_with("B and VPWR are shorted (no path"));
    }
}
