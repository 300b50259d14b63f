//! Abutment check of a set of our cells: with each other and with the kit.
//!
//! Two steps. A geometric screen (`abut_screen.py`) meets every side edge of every kit
//! cell and of every given cell with every side edge of every given cell, on the edge
//! layers of [`tech::EDGE_LAYERS`] with their width and spacing rules; it also finds the
//! distinct kit edge profiles and a small set of kit cells showing all of them, and sorts
//! the given cells into edge classes (same rows, same shapes on every layer near each
//! side edge). Then one layout (`abut_place.py`) holds every ordered pair of class
//! representatives (a|b in a row, b|a in the flipped row above, taps at the ends) and each
//! representative on both sides of each of those kit cells, and both decks (Magic
//! drc(full), the kit's KLayout deck) run on it once; their markers are laid on the cells
//! and pairs they meet ([`super::abut_blame`]). The layout grows with the square of the
//! class count, the screen with the cell count. Cells are given as a list, so new cells
//! join by being listed.
use super::abut_blame::{self, Blame, Instance};
use super::runner::{gds_with_cell, output_dir, run_python};
use super::{kit, klayout_drc, magic_drc, DrcReport, Placement, Result, SignoffError};
use crate::tech::{self, EDGE_LAYERS};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::time::Instant;

/// One of our cells: a GDS file and its top cell.
#[derive(Debug, Clone)]
pub struct AbutCell {
    pub gds: PathBuf,
    pub top: String,
}

/// A kit cell picked to show some edge profile.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct KitPick {
    pub name: String,
    pub width_nm: i64,
    pub rows: i64,
}

/// Junctions screened for one of our cells, and how many made errors.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellJunctions {
    pub kit_junctions: usize,
    pub kit_failing: usize,
    pub own_junctions: usize,
    pub own_failing: usize,
    /// Per side (`L`/`R`) and edge layer, the y-ranges in nm of the cell's shapes within
    /// reach of that edge.
    #[serde(default)]
    pub edges: BTreeMap<String, BTreeMap<String, Vec<[i64; 2]>>>,
}

/// An error a junction makes on one layer, with its marker box in nm (edge at x = 0).
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct JunctionError {
    pub layer: String,
    /// `width` or `space`.
    pub rule: String,
    pub box_nm: [i64; 4],
}

/// A failing junction: our `cell` showing `side` (`L`/`R`) to `other` showing `other_side`.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct JunctionFailure {
    pub cell: String,
    pub side: String,
    pub other: String,
    pub other_side: String,
    /// Rows `other` spans; a taller neighbour meets a stack of `cell`, so error boxes
    /// can lie above the cell's own height.
    #[serde(default)]
    pub other_rows: i64,
    pub errors: Vec<JunctionError>,
}

/// Our cells with the same edges: the decks run on `rep` for all `members`.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EdgeClass {
    pub rep: String,
    /// In the given order, `rep` first.
    pub members: Vec<String>,
}

/// Result of the geometric screen.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Screen {
    /// Kit cells with a frame a whole number of rows high (all screened).
    pub kit_cells: usize,
    pub kit_cells_with_npc_near_edges: usize,
    /// Distinct kit edge profiles per layer.
    pub profiles: BTreeMap<String, usize>,
    /// Kit cells that together show every profile.
    pub cover: Vec<KitPick>,
    pub junctions: usize,
    pub per_cell: BTreeMap<String, CellJunctions>,
    /// Failing junctions (of the four side pairings) per ordered pair `left|right` of our cells.
    pub own_pairs: BTreeMap<String, usize>,
    pub failing: usize,
    pub first_failures: Vec<JunctionFailure>,
    /// Edge classes of our cells, in the given order.
    pub classes: Vec<EdgeClass>,
    pub seconds: f64,
}

impl Screen {
    /// The class `cell` belongs to.
    pub fn class_of(&self, cell: &str) -> Option<&EdgeClass> {
        self.classes.iter().find(|c| c.members.iter().any(|m| m == cell))
    }
}

/// The written pair layout.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PairLayout {
    #[serde(skip_deserializing)]
    pub gds: PathBuf,
    pub top: String,
    pub rows: usize,
    pub instances: usize,
    pub width_um: f64,
    pub height_um: f64,
    /// Ordered pairs of class representatives placed (a|b, each also flipped as b|a above).
    #[serde(skip_deserializing)]
    pub own_pairs: usize,
    /// Our cells placed: one per edge class.
    #[serde(skip_deserializing)]
    pub classes: usize,
    /// Kit cells each of our cells was placed on both sides of.
    #[serde(skip_deserializing)]
    pub kit_cells: usize,
}

/// Everything the abutment check measured.
#[derive(Debug, Clone, Serialize)]
pub struct AbutmentReport {
    pub screen: Screen,
    pub layout: PairLayout,
    pub magic: DrcReport,
    pub klayout: DrcReport,
    /// Each deck's markers laid on class representatives and their pairs.
    pub magic_blame: Blame,
    pub klayout_blame: Blame,
    pub stage_seconds: Vec<(String, f64)>,
}

impl AbutmentReport {
    pub fn passed(&self) -> bool {
        self.screen.failing == 0 && self.magic.is_clean() && self.klayout.is_clean()
    }

    /// One line per check, for people.
    pub fn summary(&self) -> String {
        let s = &self.screen;
        let profiles: Vec<String> = s.profiles.iter().map(|(l, n)| format!("{l} {n}")).collect();
        let mut lines = vec![format!(
            "  {:<28} {} of {} junctions fail ({} kit cells, {} with NPC near an edge; edge profiles: {})",
            "screen",
            s.failing,
            s.junctions,
            s.kit_cells,
            s.kit_cells_with_npc_near_edges,
            profiles.join(", ")
        )];
        for f in s.first_failures.iter().take(5) {
            let e = &f.errors[0];
            lines.push(format!(
                "    {} {} | {} {}: {} {} at {:?} nm",
                f.cell, f.side, f.other, f.other_side, e.layer, e.rule, e.box_nm
            ));
        }
        lines.push(self.pair_matrix());
        let short = |n: &str| n.trim_start_matches("gatelabs__").to_string();
        let classes: Vec<String> = s.classes.iter().map(|c| c.members.iter().map(|m| short(m)).collect::<Vec<_>>().join(" ")).collect();
        lines.push(format!("  {:<28} {} for {} cells: [{}]", "edge classes", s.classes.len(), s.per_cell.len(), classes.join("] [")));
        let l = &self.layout;
        lines.push(format!(
            "  {:<28} {} classes, {} own pairs, {} kit cells: {} instances in {} rows, {:.1} x {:.1} um",
            "pair layout", l.classes, l.own_pairs, l.kit_cells, l.instances, l.rows, l.width_um, l.height_um
        ));
        for (name, d, blame) in [("DRC Magic, pairs", &self.magic, &self.magic_blame), ("DRC KLayout, pairs", &self.klayout, &self.klayout_blame)] {
            let verdict = if d.is_clean() { "clean (0 errors)".to_string() } else { format!("{} errors\n{}\n{}", d.total, d.summary(), blame.summary()) };
            lines.push(format!("  {name:<28} {verdict}"));
        }
        let times: Vec<String> = self.stage_seconds.iter().map(|(s, t)| format!("{s} {t:.1}s")).collect();
        lines.push(format!("  {:<28} {}", "stage times", times.join(", ")));
        lines.join("\n")
    }
}

impl AbutmentReport {
    /// The screen's failing junctions per ordered pair of our cells (row: left cell,
    /// column: right cell; each of four side pairings), then each cell against the kit.
    pub fn pair_matrix(&self) -> String {
        let s = &self.screen;
        let names: Vec<&String> = s.per_cell.keys().collect();
        let short = |n: &str| n.trim_start_matches("gatelabs__").to_string();
        let mut lines = vec![format!("    {:<12}{}", "left\\right", names.iter().map(|n| format!("{:>10}", short(n))).collect::<String>())];
        for a in &names {
            let row: String = names.iter().map(|b| format!("{:>10}", s.own_pairs.get(&format!("{a}|{b}")).map_or("-".into(), |n| n.to_string()))).collect();
            lines.push(format!("    {:<12}{row}", short(a)));
        }
        let kit: Vec<String> = s.per_cell.iter().map(|(n, c)| format!("{} {}/{}", short(n), c.kit_failing, c.kit_junctions)).collect();
        lines.push(format!("    kit junctions failing: {}", kit.join(", ")));
        lines.join("\n")
    }
}

fn paths(cells: &[AbutCell]) -> Result<Vec<(String, String)>> {
    cells
        .iter()
        .map(|c| Ok((gds_with_cell(&c.gds, &c.top)?.to_string_lossy().into_owned(), c.top.clone())))
        .collect()
}

/// Runs the geometric screen; the full list of failing junctions goes to `<out>/screen.json`.
pub fn screen(cells: &[AbutCell], out: &Path) -> Result<Screen> {
    let dir = output_dir(out)?;
    let layers: Vec<serde_json::Value> = EDGE_LAYERS
        .iter()
        .map(|e| {
            let g = e.layer.drawing();
            serde_json::json!({"name": e.layer.name(), "gds": [g.layer, g.datatype], "width": e.width, "space": e.space})
        })
        .collect();
    let spec = serde_json::json!({
        "layers": layers,
        "row_height": tech::unithd().height,
        "cells": paths(cells)?,
        "details": dir.join("screen.json"),
    });
    let kit_gds = kit::gds();
    let spec_path = write_json(&dir, "screen_spec.json", &spec)?;
    let args = [kit_gds.to_str().unwrap_or_default(), spec_path.to_str().unwrap_or_default()];
    run_python("abut_screen.py", &args, &dir)
}

/// Every failing junction of the last [`screen`] into `out`.
pub fn screen_failures(out: &Path) -> Result<Vec<JunctionFailure>> {
    let path = out.join("screen.json");
    let text = std::fs::read_to_string(&path).map_err(|e| SignoffError::io(&path, e))?;
    serde_json::from_str(&text).map_err(|e| SignoffError::tool("abutment screen", format!("{}: {e}", path.display())))
}

/// A cell in a band of the plan `abut_place.py` reads.
fn item(cell: &str) -> serde_json::Value {
    serde_json::json!({"cell": cell})
}

/// For each kit cell in `picks`, a band `tap | C | K | C | tap ...` over all `cells`.
fn kit_bands(cells: &[AbutCell], picks: &[KitPick]) -> Vec<Vec<serde_json::Value>> {
    let tap = item(kit::TAP);
    let mut bands = Vec::new();
    for pick in picks {
        let mut band = vec![tap.clone()];
        for c in cells {
            band.extend([item(&c.top), item(&pick.name), item(&c.top), tap.clone()]);
        }
        // Odd-height bands twice, so taller bands after them start on an unflipped row.
        let copies = if pick.rows % 2 == 1 { 2 } else { 1 };
        bands.extend(std::iter::repeat_n(band, copies));
    }
    bands
}

#[derive(Deserialize)]
struct Placed {
    #[serde(flatten)]
    layout: PairLayout,
    /// Our cells' frames, [width, height] in nm.
    frames: BTreeMap<String, [i64; 2]>,
    placements: Vec<Instance>,
}

/// Writes `value` as `dir/name` for a script: a plan for many cells outgrows the
/// command line (E2BIG with 16 cells).
fn write_json(dir: &Path, name: &str, value: &serde_json::Value) -> Result<std::path::PathBuf> {
    let path = dir.join(name);
    std::fs::write(&path, value.to_string()).map_err(|e| SignoffError::tool("abutment", format!("{}: {e}", path.display())))?;
    Ok(path)
}

/// Runs `abut_place.py` on `bands` of `cells` (and kit cells), writing `out_gds`.
fn place_bands(cells: &[AbutCell], bands: Vec<Vec<serde_json::Value>>, top: &str, out_gds: &Path) -> Result<Placed> {
    let dir = output_dir(out_gds.parent().unwrap_or(Path::new(".")))?;
    let out_gds = dir.join(out_gds.file_name().unwrap_or_default());
    let plan = serde_json::json!({"top": top, "cells": paths(cells)?, "bands": bands});
    let kit_gds = kit::gds();
    let plan_path = write_json(&dir, &format!("{top}_plan.json"), &plan)?;
    let args = [kit_gds.to_str().unwrap_or_default(), plan_path.to_str().unwrap_or_default(), out_gds.to_str().unwrap_or_default()];
    let mut placed: Placed = run_python("abut_place.py", &args, &dir)?;
    placed.layout.gds = out_gds;
    Ok(placed)
}

/// The grader's abutment context of one cell, in one layout: two rows (the second
/// flipped) of `tap | C | C | tap | C | M | tap | M | C | tap` (M mirrored, as
/// [`super::abutment_array`]), then the cell on both sides of each kit cell in `picks`.
pub fn kit_array(cell: &AbutCell, picks: &[KitPick], out_gds: &Path) -> Result<Placement> {
    let start = Instant::now();
    let c = item(&cell.top);
    let m = serde_json::json!({"cell": cell.top, "mirror": true});
    let tap = item(kit::TAP);
    let row = vec![tap.clone(), c.clone(), c.clone(), tap.clone(), c.clone(), m.clone(), tap.clone(), m, c, tap];
    let mut bands = vec![row.clone(), row];
    bands.extend(kit_bands(std::slice::from_ref(cell), picks));
    let placed = place_bands(std::slice::from_ref(cell), bands, &format!("{}_kit_array", cell.top), out_gds)?;
    let [width, height] = placed.frames.get(&cell.top).copied().unwrap_or_default();
    let row_height = tech::unithd().height;
    Ok(Placement {
        gds: placed.layout.gds,
        top: placed.layout.top,
        cell_width_um: width as f64 / 1e3,
        cell_height_um: height as f64 / 1e3,
        kit_rows: (height / row_height) as usize,
        seconds: start.elapsed().as_secs_f64(),
    })
}

/// Writes the pair layout of `cells` (one per edge class) and the kit cells `picks` to
/// `out_gds`; also returns every instance's frame.
pub fn pair_layout(cells: &[AbutCell], picks: &[KitPick], out_gds: &Path) -> Result<(PairLayout, Vec<Instance>)> {
    let tap = item(kit::TAP);
    let mut bands = Vec::new();
    for a in cells {
        // a|b for every b, each pair between taps; b|a in the flipped row above.
        let mut row = vec![tap.clone()];
        let mut above = vec![tap.clone()];
        for b in cells {
            row.extend([item(&a.top), item(&b.top), tap.clone()]);
            above.extend([item(&b.top), item(&a.top), tap.clone()]);
        }
        bands.extend([row, above]);
    }
    bands.extend(kit_bands(cells, picks));
    let placed = place_bands(cells, bands, "gatelabs_abutment", out_gds)?;
    let mut layout = placed.layout;
    layout.own_pairs = cells.len() * cells.len();
    layout.classes = cells.len();
    layout.kit_cells = picks.len();
    Ok((layout, placed.placements))
}

/// The whole check: screen, pair layout of the class representatives, both decks, their
/// markers laid on cells; tool output under `out`.
pub fn check_abutment(cells: &[AbutCell], out: &Path) -> Result<AbutmentReport> {
    if cells.is_empty() {
        return Err(SignoffError::tool("abutment", "no cells given"));
    }
    let mut stage_seconds = Vec::new();
    let mut timed = |name: &str, start: Instant| stage_seconds.push((name.to_string(), start.elapsed().as_secs_f64()));
    let t = Instant::now();
    let screen = screen(cells, out)?;
    timed("screen", t);
    let t = Instant::now();
    let reps: Vec<AbutCell> = cells.iter().filter(|c| screen.classes.iter().any(|k| k.rep == c.top)).cloned().collect();
    if reps.len() != screen.classes.len() {
        return Err(SignoffError::tool("abutment", format!("{} classes but {} representatives among the cells", screen.classes.len(), reps.len())));
    }
    let (layout, instances) = pair_layout(&reps, &screen.cover, &out.join("pairs.gds"))?;
    timed("layout", t);
    // The two decks read the same GDS and each keeps about one core busy: run them side by side.
    let start = Instant::now();
    let (magic, klayout) = std::thread::scope(|scope| {
        let magic = scope.spawn(|| {
            let report = magic_drc(&layout.gds, &layout.top, &out.join("magic"));
            (report, start.elapsed())
        });
        let klayout = klayout_drc::klayout_drc_hierarchical(&layout.gds, &layout.top, &out.join("klayout"));
        let klayout_seconds = start.elapsed();
        let (magic, magic_seconds) = magic.join().expect("the Magic DRC thread panicked");
        (magic.map(|r| (r, magic_seconds)), klayout.map(|r| (r, klayout_seconds)))
    });
    let (magic, magic_seconds) = magic?;
    let (klayout, klayout_seconds) = klayout?;
    stage_seconds.push(("Magic".into(), magic_seconds.as_secs_f64()));
    stage_seconds.push(("KLayout, hierarchical (beside Magic)".into(), klayout_seconds.as_secs_f64()));
    let ours: BTreeSet<String> = reps.iter().map(|c| c.top.clone()).collect();
    let magic_blame = abut_blame::magic(&magic, &instances, &ours)?;
    let klayout_blame = abut_blame::klayout(&klayout, &layout.top, &instances, &ours)?;
    for (deck, blame, report) in [("Magic", &magic_blame, &magic), ("KLayout", &klayout_blame, &klayout)] {
        if blame.total() != report.total {
            return Err(SignoffError::tool("abutment", format!("{deck}: {} markers laid for {} errors", blame.total(), report.total)));
        }
    }
    Ok(AbutmentReport { screen, layout, magic, klayout, magic_blame, klayout_blame, stage_seconds })
}
