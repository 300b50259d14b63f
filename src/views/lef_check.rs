//! LEF pins against the layout: every pin rectangle of a LEF macro on a routing layer (li1,
//! met1) must lie entirely on drawn shapes of the same layer that belong to that pin's net
//! in the GDS. Nets come from the GDS labels (li1 67/5, met1 68/5) spread over touching
//! shapes of a layer and through mcon between li1 and met1. Well pins (nwell, pwell) are
//! not routing shapes and are not checked.
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// A rectangle in nm: (x1, y1, x2, y2), x1 < x2, y1 < y2.
pub type Box2 = (i64, i64, i64, i64);

/// One `RECT` of a LEF pin port.
#[derive(Debug, Clone, PartialEq)]
pub struct LefRect {
    pub pin: String,
    pub layer: String,
    pub rect: Box2,
}

/// The outcome of [`check`].
#[derive(Debug, Clone, Default)]
pub struct LefCheck {
    pub rects_checked: usize,
    /// Pin rectangles on layers that are not checked (wells).
    pub rects_skipped: usize,
    /// One line per rectangle not fully on shapes of its net.
    pub problems: Vec<String>,
}

impl LefCheck {
    pub fn passes(&self) -> bool {
        self.problems.is_empty() && self.rects_checked > 0
    }
}

/// Pin port rectangles of `macro_name` in LEF text (microns to nm).
pub fn lef_pin_rects(lef: &str, macro_name: &str) -> Result<Vec<LefRect>> {
    let mut out = Vec::new();
    let mut in_macro = false;
    let mut pin: Option<String> = None;
    let mut layer = String::new();
    for line in lef.lines() {
        let w: Vec<&str> = line.split_whitespace().filter(|w| *w != ";").collect();
        let w: Vec<&str> = w.iter().map(|s| s.trim_end_matches(';')).collect();
        match w.as_slice() {
            ["MACRO", name, ..] => in_macro = *name == macro_name,
            ["END", name] if in_macro && Some(*name) == pin.as_deref() => pin = None,
            ["END", name] if in_macro && *name == macro_name => in_macro = false,
            ["PIN", name, ..] if in_macro => pin = Some(name.to_string()),
            ["LAYER", l, ..] if in_macro => layer = l.to_string(),
            ["RECT", rest @ ..] if in_macro && pin.is_some() => {
                let v: Vec<f64> = rest
                    .iter()
                    .take(4)
                    .map(|s| {
                        s.parse::<f64>()
                            .with_context(|| format!("bad RECT line {line:?}"))
                    })
                    .collect::<Result<_>>()?;
                if v.len() != 4 {
                    bail!("bad RECT line {line:?}");
                }
                let nm = |x: f64| (x * 1000.0).round() as i64;
                out.push(LefRect {
                    pin: pin.clone().unwrap_or_default(),
                    layer: layer.clone(),
                    rect: (
                        nm(v[0].min(v[2])),
                        nm(v[1].min(v[3])),
                        nm(v[0].max(v[2])),
                        nm(v[1].max(v[3])),
                    ),
                });
            }
            _ => {}
        }
    }
    if out.is_empty() {
        bail!("no pin rectangles for macro {macro_name}");
    }
    Ok(out)
}

/// Drawn shapes of one layer and the net each belongs to (None when unlabelled).
#[derive(Debug, Clone, Default)]
pub struct NetShapes {
    pub by_layer: BTreeMap<String, Vec<(Box2, Option<String>)>>,
}

/// (name, drawing layer/datatype, label layer/datatype)
type LayerSpec = (&'static str, (i16, i16), Option<(i16, i16)>);

const LAYERS: [LayerSpec; 3] = [
    ("li1", (67, 20), Some((67, 5))),
    ("mcon", (67, 44), None),
    ("met1", (68, 20), Some((68, 5))),
];

fn touches(a: &Box2, b: &Box2) -> bool {
    a.0 <= b.2 && b.0 <= a.2 && a.1 <= b.3 && b.1 <= a.3
}

fn find(parent: &mut [usize], mut i: usize) -> usize {
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

/// Read li1/mcon/met1 shapes and labels of `top` in a GDS file and assign nets.
pub fn gds_net_shapes(gds: &Path, top: &str) -> Result<NetShapes> {
    let lib = gds21::GdsLibrary::load(gds)
        .map_err(|e| anyhow::anyhow!("reading {}: {e:?}", gds.display()))?;
    let scale = lib.units.db_unit() / 1e-9;
    let s = lib
        .structs
        .iter()
        .find(|s| s.name == top)
        .with_context(|| format!("no cell {top} in {}", gds.display()))?;
    let mut shapes: Vec<(usize, Box2)> = Vec::new(); // (layer index, rect)
    let mut labels: Vec<(usize, i64, i64, String)> = Vec::new();
    let nm = |v: i32| (v as f64 * scale).round() as i64;
    for e in &s.elems {
        match e {
            gds21::GdsElement::GdsBoundary(b) => {
                if let Some(k) = LAYERS.iter().position(|l| l.1 == (b.layer, b.datatype)) {
                    let xs: Vec<i64> = b.xy.iter().map(|p| nm(p.x)).collect();
                    let ys: Vec<i64> = b.xy.iter().map(|p| nm(p.y)).collect();
                    let distinct = |v: &[i64]| {
                        let mut v = v.to_vec();
                        v.sort();
                        v.dedup();
                        v.len()
                    };
                    if distinct(&xs) != 2 || distinct(&ys) != 2 {
                        bail!(
                            "{}: non-rectangular {} shape; only rectangles are supported",
                            gds.display(),
                            LAYERS[k].0
                        );
                    }
                    let r = (
                        *xs.iter().min().unwrap(),
                        *ys.iter().min().unwrap(),
                        *xs.iter().max().unwrap(),
                        *ys.iter().max().unwrap(),
                    );
                    shapes.push((k, r));
                }
            }
            gds21::GdsElement::GdsTextElem(t) => {
                if let Some(k) = LAYERS
                    .iter()
                    .position(|l| l.2 == Some((t.layer, t.texttype)))
                {
                    labels.push((k, nm(t.xy.x), nm(t.xy.y), t.string.clone()));
                }
            }
            _ => {}
        }
    }
    let mcon = 1;
    let mut parent: Vec<usize> = (0..shapes.len()).collect();
    for i in 0..shapes.len() {
        for j in i + 1..shapes.len() {
            let (li, a) = shapes[i];
            let (lj, b) = shapes[j];
            let same = li == lj && li != mcon;
            let via = (li == mcon) != (lj == mcon) && touches(&a, &b) && {
                // a cut connects the layers it overlaps (not mere edge contact)
                a.0 < b.2 && b.0 < a.2 && a.1 < b.3 && b.1 < a.3
            };
            if (same && touches(&a, &b)) || via {
                let (x, y) = (find(&mut parent, i), find(&mut parent, j));
                parent[x] = y;
            }
        }
    }
    let mut net_of_root: BTreeMap<usize, String> = BTreeMap::new();
    for (k, x, y, text) in &labels {
        if let Some(i) = shapes
            .iter()
            .position(|(l, r)| l == k && r.0 <= *x && *x <= r.2 && r.1 <= *y && *y <= r.3)
        {
            let root = find(&mut parent, i);
            if let Some(other) = net_of_root.get(&root) {
                if other != text {
                    bail!(
                        "{}: labels {other} and {text} are on connected shapes (a short)",
                        gds.display()
                    );
                }
            }
            net_of_root.insert(root, text.clone());
        }
    }
    let mut out = NetShapes::default();
    for (i, &(k, r)) in shapes.iter().enumerate() {
        if k == mcon {
            continue;
        }
        let net = net_of_root.get(&find(&mut parent, i)).cloned();
        out.by_layer
            .entry(LAYERS[k].0.to_string())
            .or_default()
            .push((r, net));
    }
    Ok(out)
}

/// True when `rect` lies entirely in the union of `cover`.
pub fn covered(rect: &Box2, cover: &[Box2]) -> bool {
    let mut xs = vec![rect.0, rect.2];
    let mut ys = vec![rect.1, rect.3];
    for c in cover {
        xs.extend(
            [c.0, c.2]
                .into_iter()
                .filter(|x| rect.0 < *x && *x < rect.2),
        );
        ys.extend(
            [c.1, c.3]
                .into_iter()
                .filter(|y| rect.1 < *y && *y < rect.3),
        );
    }
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    for wx in xs.windows(2) {
        for wy in ys.windows(2) {
            // Twice the midpoint, to stay in integers.
            let (mx, my) = (wx[0] + wx[1], wy[0] + wy[1]);
            if !cover
                .iter()
                .any(|c| 2 * c.0 <= mx && mx <= 2 * c.2 && 2 * c.1 <= my && my <= 2 * c.3)
            {
                return false;
            }
        }
    }
    true
}

/// Check every routing-layer pin rectangle of macro `top` in `lef` against `gds`.
pub fn check(lef: &Path, gds: &Path, top: &str) -> Result<LefCheck> {
    let text =
        std::fs::read_to_string(lef).with_context(|| format!("reading {}", lef.display()))?;
    let rects = lef_pin_rects(&text, top)?;
    let shapes = gds_net_shapes(gds, top)?;
    let mut result = LefCheck::default();
    let um = |r: &Box2| {
        format!(
            "({:.3} {:.3} {:.3} {:.3})",
            r.0 as f64 / 1e3,
            r.1 as f64 / 1e3,
            r.2 as f64 / 1e3,
            r.3 as f64 / 1e3
        )
    };
    for r in &rects {
        let Some(layer_shapes) = shapes
            .by_layer
            .get(&r.layer)
            .filter(|_| r.layer == "li1" || r.layer == "met1")
        else {
            result.rects_skipped += 1;
            continue;
        };
        result.rects_checked += 1;
        let mine: Vec<Box2> = layer_shapes
            .iter()
            .filter(|(_, n)| n.as_deref() == Some(r.pin.as_str()))
            .map(|(b, _)| *b)
            .collect();
        if covered(&r.rect, &mine) {
            continue;
        }
        let others: Vec<String> = layer_shapes
            .iter()
            .filter(|(b, n)| {
                n.as_deref() != Some(r.pin.as_str())
                    && b.0 < r.rect.2
                    && r.rect.0 < b.2
                    && b.1 < r.rect.3
                    && r.rect.1 < b.3
            })
            .map(|(_, n)| n.clone().unwrap_or_else(|| "an unlabelled net".into()))
            .collect();
        let why = if others.is_empty() {
            format!("not on drawn {} of net {}", r.layer, r.pin)
        } else {
            let mut o = others.clone();
            o.sort();
            o.dedup();
            format!("overlaps {} of {}", r.layer, o.join(", "))
        };
        result.problems.push(format!(
            "pin {} {} RECT {}: {why}",
            r.pin,
            r.layer,
            um(&r.rect)
        ));
    }
    Ok(result)
}
