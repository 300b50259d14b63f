//! Slow tool tests of the abutment check (`cargo test --release --test integration signoff_abut::`): every cell in
//! cells/ with each other and with kit cells showing every kit edge profile, clean in the
//! screen and both decks (run on one cell per edge class); a copy with its NPC band back on
//! its gate contacts forms its own class and is caught, its errors laid on it alone.
use gatelabs::build::CellSources;
use gatelabs::layout::{self as cell_layout, Layout, Shape};
use gatelabs::signoff::{self, check_abutment, AbutCell, Rect};
use crate::gds_edit::{edit_gds, Edit};
use gatelabs::tech::Layer;
use std::path::{Path, PathBuf};

const DAMAGED: &str = "mux2i_1";
/// A cell wide enough for a change more than the class window in from both side edges.
const WIDE: &str = "fa28_1";
/// Beside the damaged cell, the damaged run keeps these two: enough to show the fault is
/// caught against the kit and against our own cells while other cells stay clean; the clean
/// run above covers every cell.
const DAMAGED_COMPANY: [&str; 2] = ["tg_1", "xnx2_1"];

/// Every cell folder with a symbolic source, as the Makefile finds them.
fn cell_dirs() -> Vec<PathBuf> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
    let mut dirs: Vec<PathBuf> = std::fs::read_dir(&root)
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|d| CellSources::new(d).view("sym").is_file())
        .collect();
    dirs.sort();
    dirs
}

/// Builds every cell's GDS into `dir`; returns the cells and the layout of `keep`.
fn built_cells(dir: &Path, keep: &str) -> (Vec<AbutCell>, Option<Layout>) {
    std::fs::create_dir_all(dir).unwrap();
    let mut kept = None;
    let cells = cell_dirs()
        .iter()
        .map(|d| {
            let src = CellSources::new(d);
            let built = src.build().unwrap();
            let gds = dir.join(format!("{}.gds", src.short_name));
            std::fs::write(&gds, gatelabs::write::gds::to_bytes(&built.layout).unwrap()).unwrap();
            if src.short_name == keep {
                kept = Some(built.layout.clone());
            }
            AbutCell { gds, top: built.layout.name.clone() }
        })
        .collect();
    (cells, kept)
}

#[test]
fn every_cell_abuts_the_others_and_every_kit_edge_profile() {
    let dir = signoff::build_dir("test").join("abut_clean");
    let (cells, _) = built_cells(&dir.join("cells"), "");
    let report = check_abutment(&cells, &dir).unwrap();
    println!("{}", report.summary());
    let s = &report.screen;
    assert!(s.kit_cells > 400, "the kit GDS holds {} framed cells", s.kit_cells);
    assert_eq!(s.junctions, cells.len() * (s.kit_cells + cells.len()) * 4);
    assert_eq!(s.per_cell.len(), cells.len());
    assert_eq!(s.own_pairs.len(), cells.len() * cells.len());
    assert!(!s.cover.is_empty() && s.cover.len() < s.kit_cells);
    assert!(s.profiles["npc"] > 1, "{:?}", s.profiles);
    // Every cell in exactly one class; the decks place one cell per class.
    let mut members: Vec<&String> = s.classes.iter().flat_map(|c| &c.members).collect();
    members.sort();
    let mut names: Vec<&String> = cells.iter().map(|c| &c.top).collect();
    names.sort();
    assert_eq!(members, names);
    assert!(s.classes.iter().all(|c| c.members[0] == c.rep));
    assert_eq!(report.layout.classes, s.classes.len());
    assert_eq!(report.layout.own_pairs, s.classes.len() * s.classes.len());
    assert_eq!(report.layout.kit_cells, s.cover.len());
    assert!(report.passed(), "{}", report.summary());
}

#[test]
fn an_npc_band_back_on_its_gate_contacts_is_caught() {
    let dir = signoff::build_dir("test").join("abut_damaged");
    let (mut cells, layout) = built_cells(&dir.join("cells"), DAMAGED);
    cells.retain(|c| c.gds.file_stem().is_some_and(|s| s == DAMAGED || DAMAGED_COMPANY.iter().any(|n| s == *n)));
    assert_eq!(cells.len(), 3, "the damaged run's cells are missing from cells/");
    let layout = layout.unwrap();
    // Before the abutment rule each cell drew NPC full width, centred on its gate contacts.
    let gate_licon = layout
        .shapes
        .iter()
        .find(|l| l.layer == Layer::Licon1 && layout.shapes.iter().any(|p| p.layer == Layer::Poly && p.rect.overlaps(&l.rect)))
        .unwrap()
        .rect;
    let pad_y = (gate_licon.y0 + gate_licon.y1) as f64 / 2e3;
    let half = 0.085 + 0.100; // licon half + licon.15 NPC enclosure
    let width = layout.width as f64 / 1e3;
    let npc = Layer::Npc.drawing();
    let edits = [
        Edit::Remove { layer: npc, rect: Rect::new(0.0, 0.0, width, 2.72) },
        Edit::Add { layer: npc, rect: Rect::new(0.0, pad_y - half, width, pad_y + half) },
    ];
    let index = cells.iter().position(|c| c.top == layout.name).unwrap();
    let damaged = dir.join(format!("{DAMAGED}_old_npc.gds"));
    let count = edit_gds(&cells[index].gds, &layout.name, &edits, &damaged).unwrap();
    assert!(count.removed >= 1 && count.added == 1, "{count:?}");
    cells[index].gds = damaged;

    let report = check_abutment(&cells, &dir).unwrap();
    println!("{}", report.summary());
    assert!(!report.passed());
    let stats = &report.screen.per_cell[&layout.name];
    assert!(stats.kit_failing > 0 && stats.own_failing > 0, "{stats:?}");
    assert!(report.screen.first_failures.iter().all(|f| f.errors.iter().all(|e| e.layer == "npc")));
    // Cells are moved, never edited: every other cell still meets the kit cleanly.
    for (name, other) in &report.screen.per_cell {
        if *name != layout.name {
            assert_eq!(other.kit_failing, 0, "{name}: {other:?}");
        }
    }
    assert!(report.klayout.count("npc.1") > 0, "{}", report.klayout.summary());
    // Its new edge makes it a class of its own, so the decks place it, and each deck's
    // errors are laid on it or on its pairs, never on another cell alone.
    let class = report.screen.class_of(&layout.name).unwrap();
    assert_eq!(class.members, [layout.name.clone()], "{:?}", report.screen.classes);
    for blame in [&report.magic_blame, &report.klayout_blame] {
        assert_eq!(blame.other, 0, "{}", blame.summary());
        assert!(blame.cells.keys().all(|c| *c == layout.name), "{}", blame.summary());
        assert!(blame.pairs.keys().all(|p| p.split('|').any(|c| c == layout.name)), "{}", blame.summary());
    }
    assert!(report.klayout_blame.cells[&layout.name]["npc.1"] > 0, "{}", report.klayout_blame.summary());
}

#[test]
fn an_lvtn_shape_at_a_side_edge_fails_the_screen() {
    // lvtn must stay half its spacing inside the side edges; one at the edge meets a
    // copy of itself (mirrored) closer than lvtn.2.
    let dir = signoff::build_dir("test").join("abut_lvtn");
    let (mut cells, layout) = built_cells(&dir.join("cells"), DAMAGED);
    let layout = layout.unwrap();
    let index = cells.iter().position(|c| c.top == layout.name).unwrap();
    let damaged = dir.join(format!("{DAMAGED}_lvtn.gds"));
    let edit = Edit::Add { layer: Layer::Lvtn.drawing(), rect: Rect::new(0.05, 0.30, 0.50, 0.70) };
    edit_gds(&cells[index].gds, &layout.name, &[edit], &damaged).unwrap();
    cells[index].gds = damaged;
    let screen = gatelabs::signoff::abut::screen(&cells, &dir).unwrap();
    let stats = &screen.per_cell[&layout.name];
    assert!(stats.own_failing > 0, "{stats:?}");
    assert_eq!(stats.kit_failing, 0, "the kit draws no lvtn: {stats:?}");
    let errors: Vec<_> = screen.first_failures.iter().flat_map(|f| &f.errors).collect();
    assert!(!errors.is_empty() && errors.iter().all(|e| e.layer == "lvtn" && e.rule == "space"), "{errors:?}");
}

#[test]
fn a_copy_changed_only_away_from_its_side_edges_joins_the_class_and_one_changed_at_an_edge_does_not() {
    // The class window reaches the nwell spacing (1.27 um) in from each side edge.
    let dir = signoff::build_dir("test").join("abut_classes");
    let (cells, layout) = built_cells(&dir.join("cells"), WIDE);
    let layout = layout.unwrap();
    let original = cells.into_iter().find(|c| c.top == layout.name).unwrap();
    let mid = layout.width / 2;
    assert!(mid - 150 > 1270 + 500, "{WIDE} is {} nm wide, too narrow for an interior change", layout.width);
    let copy = |suffix: &str, rect: cell_layout::Rect| {
        let mut changed = layout.clone();
        changed.name = format!("{}_{suffix}", layout.name);
        changed.shapes.push(Shape { layer: Layer::Met2, rect, net: None });
        let gds = dir.join(format!("{}.gds", changed.name));
        std::fs::write(&gds, gatelabs::write::gds::to_bytes(&changed).unwrap()).unwrap();
        AbutCell { gds, top: changed.name }
    };
    let inside = copy("inside", cell_layout::Rect::new(mid - 150, 1200, mid + 150, 1500));
    let at_edge = copy("at_edge", cell_layout::Rect::new(500, 1200, 800, 1500));
    let screen = gatelabs::signoff::abut::screen(&[original.clone(), inside.clone(), at_edge.clone()], &dir).unwrap();
    assert_eq!(screen.class_of(&inside.top).unwrap().rep, original.top, "{:?}", screen.classes);
    assert_eq!(screen.class_of(&at_edge.top).unwrap().members, [at_edge.top.clone()], "{:?}", screen.classes);
    assert_eq!(screen.classes.len(), 2, "{:?}", screen.classes);
}
