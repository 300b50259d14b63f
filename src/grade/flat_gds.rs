//! A cell of a GDS file read with gds21 and flattened into bounding boxes and labels in
//! nanometres, which is all the template check needs: subcell references (plain and
//! arrayed, with reflection, rotation and magnification) are expanded, polygons and
//! paths become their bounding boxes.
use crate::tech::GdsLayer;
use anyhow::{bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans};
use std::collections::{BTreeSet, HashMap};
use std::path::Path;

/// Deeper hierarchies than this are taken for a reference cycle.
const MAX_DEPTH: usize = 32;

/// An axis-parallel box in nm.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Box2 {
    pub x0: f64,
    pub y0: f64,
    pub x1: f64,
    pub y1: f64,
}

impl Box2 {
    fn around(points: impl IntoIterator<Item = (f64, f64)>) -> Option<Box2> {
        points.into_iter().fold(None, |b: Option<Box2>, (x, y)| {
            Some(match b {
                None => Box2 { x0: x, y0: y, x1: x, y1: y },
                Some(b) => Box2 { x0: b.x0.min(x), y0: b.y0.min(y), x1: b.x1.max(x), y1: b.y1.max(y) },
            })
        })
    }
    pub fn contains(&self, x: f64, y: f64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }
}

/// A text element: what it says, on which layer, where.
#[derive(Debug, Clone, PartialEq)]
pub struct Text {
    pub layer: GdsLayer,
    pub text: String,
    pub x: f64,
    pub y: f64,
}

/// Every shape of a cell and its subcells, in the cell's coordinates.
#[derive(Debug, Clone, Default)]
pub struct FlatCell {
    pub boxes: Vec<(GdsLayer, Box2)>,
    pub texts: Vec<Text>,
}

impl FlatCell {
    pub fn on(&self, layer: GdsLayer) -> impl Iterator<Item = &Box2> {
        self.boxes.iter().filter(move |(l, _)| *l == layer).map(|(_, b)| b)
    }
}

/// The parsed file.
pub struct GdsFile {
    library: GdsLibrary,
    /// nm per database unit.
    scale: f64,
}

/// What is wrong with an unreadable GDS file, as a phrase (gds21 only prints its debug form).
fn gds_problem(error: &gds21::GdsError) -> String {
    use gds21::GdsError;
    match error {
        GdsError::Boxed(inner) => match inner.downcast_ref::<std::io::Error>() {
            Some(io) if io.kind() == std::io::ErrorKind::UnexpectedEof => {
                "it ends in the middle of a record (cut short, or written incompletely)".into()
            }
            _ => format!("it cannot be read ({inner})"),
        },
        GdsError::Parse { msg, bytepos, .. } => format!("{} at byte {bytepos}", msg.trim_end_matches('.')),
        GdsError::Str(msg) => msg.clone(),
        GdsError::RecordLen(n) => format!("a record has the impossible length {n}"),
        GdsError::InvalidDataType(t) => format!("a record has the unknown data type {t}"),
        GdsError::InvalidRecordType(t) => format!("a record has the unknown record type {t}"),
        GdsError::RecordDecode(..) | GdsError::Unsupported(..) => "it holds a record this reader does not support".into(),
    }
}

impl GdsFile {
    pub fn read(path: &Path) -> Result<GdsFile> {
        let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
        let library = GdsLibrary::from_bytes(&bytes)
            .map_err(|e| anyhow::anyhow!("{} is not a readable GDS file: {}", path.display(), gds_problem(&e)))?;
        let scale = library.units.db_unit() * 1e9;
        if !(scale.is_finite() && scale > 0.0) {
            bail!("{} has a bad database unit {}", path.display(), library.units.db_unit());
        }
        Ok(GdsFile { library, scale })
    }

    /// Cells no other cell references, sorted.
    pub fn top_cells(&self) -> Vec<String> {
        let referenced: BTreeSet<&str> = self
            .library
            .structs
            .iter()
            .flat_map(|s| s.elems.iter())
            .filter_map(|e| match e {
                GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
                GdsElement::GdsArrayRef(r) => Some(r.name.as_str()),
                _ => None,
            })
            .collect();
        let mut tops: Vec<String> = self
            .library
            .structs
            .iter()
            .map(|s| s.name.clone())
            .filter(|n| !referenced.contains(n.as_str()))
            .collect();
        tops.sort();
        tops
    }

    pub fn has_cell(&self, name: &str) -> bool {
        self.library.structs.iter().any(|s| s.name == name)
    }

    /// `cell` with its hierarchy expanded.
    pub fn flatten(&self, cell: &str) -> Result<FlatCell> {
        let cells: HashMap<&str, &gds21::GdsStruct> =
            self.library.structs.iter().map(|s| (s.name.as_str(), s)).collect();
        let mut flat = FlatCell::default();
        self.add(&cells, cell, Affine::scale(self.scale), 0, &mut flat)?;
        Ok(flat)
    }

    fn add(
        &self,
        cells: &HashMap<&str, &gds21::GdsStruct>,
        name: &str,
        to_top: Affine,
        depth: usize,
        flat: &mut FlatCell,
    ) -> Result<()> {
        if depth > MAX_DEPTH {
            bail!("cell hierarchy deeper than {MAX_DEPTH} at {name}: a reference cycle?");
        }
        let cell = cells.get(name).with_context(|| format!("cell {name} is referenced but not defined"))?;
        let point = |p: &GdsPoint| to_top.apply(p.x as f64, p.y as f64);
        for element in &cell.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    if let Some(bx) = Box2::around(b.xy.iter().map(point)) {
                        flat.boxes.push((GdsLayer { layer: b.layer, datatype: b.datatype }, bx));
                    }
                }
                GdsElement::GdsPath(p) => {
                    let half = p.width.unwrap_or(0).abs() as f64 / 2.0;
                    let corners = p.xy.iter().flat_map(|q| {
                        [(-half, -half), (half, half)].map(|(dx, dy)| to_top.apply(q.x as f64 + dx, q.y as f64 + dy))
                    });
                    if let Some(bx) = Box2::around(corners) {
                        flat.boxes.push((GdsLayer { layer: p.layer, datatype: p.datatype }, bx));
                    }
                }
                GdsElement::GdsTextElem(t) => {
                    let (x, y) = point(&t.xy);
                    flat.texts.push(Text { layer: GdsLayer { layer: t.layer, datatype: t.texttype }, text: t.string.clone(), x, y });
                }
                GdsElement::GdsStructRef(r) => {
                    let placed = to_top.then(&Affine::placement(r.strans.as_ref(), r.xy.x as f64, r.xy.y as f64));
                    self.add(cells, &r.name, placed, depth + 1, flat)?;
                }
                GdsElement::GdsArrayRef(r) => {
                    let [origin, col_end, row_end] = &r.xy;
                    let (cols, rows) = (r.cols.max(1) as f64, r.rows.max(1) as f64);
                    let col_step = ((col_end.x - origin.x) as f64 / cols, (col_end.y - origin.y) as f64 / cols);
                    let row_step = ((row_end.x - origin.x) as f64 / rows, (row_end.y - origin.y) as f64 / rows);
                    for c in 0..r.cols.max(1) {
                        for k in 0..r.rows.max(1) {
                            let x = origin.x as f64 + c as f64 * col_step.0 + k as f64 * row_step.0;
                            let y = origin.y as f64 + c as f64 * col_step.1 + k as f64 * row_step.1;
                            let placed = to_top.then(&Affine::placement(r.strans.as_ref(), x, y));
                            self.add(cells, &r.name, placed, depth + 1, flat)?;
                        }
                    }
                }
                GdsElement::GdsNode(_) | GdsElement::GdsBox(_) => {}
            }
        }
        Ok(())
    }
}

/// x' = a x + b y + tx, y' = c x + d y + ty.
#[derive(Debug, Clone, Copy)]
struct Affine {
    a: f64,
    b: f64,
    c: f64,
    d: f64,
    tx: f64,
    ty: f64,
}

impl Affine {
    fn scale(s: f64) -> Affine {
        Affine { a: s, b: 0.0, c: 0.0, d: s, tx: 0.0, ty: 0.0 }
    }

    /// GDS order: reflect about x, magnify, rotate, then translate.
    fn placement(strans: Option<&GdsStrans>, x: f64, y: f64) -> Affine {
        let (reflect, mag, angle) = strans.map_or((false, 1.0, 0.0), |s| {
            (s.reflected, s.mag.unwrap_or(1.0), s.angle.unwrap_or(0.0).to_radians())
        });
        let (sin, cos) = angle.sin_cos();
        let flip = if reflect { -1.0 } else { 1.0 };
        Affine { a: mag * cos, b: -mag * sin * flip, c: mag * sin, d: mag * cos * flip, tx: x, ty: y }
    }

    /// `self` applied after `inner`.
    fn then(&self, inner: &Affine) -> Affine {
        Affine {
            a: self.a * inner.a + self.b * inner.c,
            b: self.a * inner.b + self.b * inner.d,
            c: self.c * inner.a + self.d * inner.c,
            d: self.c * inner.b + self.d * inner.d,
            tx: self.a * inner.tx + self.b * inner.ty + self.tx,
            ty: self.c * inner.tx + self.d * inner.ty + self.ty,
        }
    }

    fn apply(&self, x: f64, y: f64) -> (f64, f64) {
        (self.a * x + self.b * y + self.tx, self.c * x + self.d * y + self.ty)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_cut_short_file_is_named_in_a_sentence() {
        let dir = tempfile::tempdir().unwrap();
        let gds = dir.path().join("cut.gds");
        let whole = crate::write::gds::to_bytes(&crate::build::CellSources::new(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/cells/tg_1"))).build().unwrap().layout).unwrap();
        std::fs::write(&gds, &whole[..whole.len() / 2]).unwrap();
        let message = GdsFile::read(&gds).err().expect("half a file does not read").to_string();
        assert!(message.starts_with(&format!("{} is not a readable GDS file: it ends", gds.display())), "{message}");
        assert!(!message.contains("Boxed"), "{message}");
    }

    #[test]
    fn a_reflected_rotated_placement_maps_points_like_gds() {
        // reflect about x then rotate 90: (1, 2) -> (1, -2) -> (2, 1), then + (10, 0)
        let s = GdsStrans { reflected: true, angle: Some(90.0), ..Default::default() };
        let (x, y) = Affine::placement(Some(&s), 10.0, 0.0).apply(1.0, 2.0);
        assert!((x - 12.0).abs() < 1e-9 && (y - 1.0).abs() < 1e-9, "({x}, {y})");
        let nested = Affine::scale(2.0).then(&Affine::placement(None, 5.0, 5.0));
        assert_eq!(nested.apply(1.0, 1.0), (12.0, 12.0));
    }
}
