//! Shared helpers for the views tests: which cells they cover. Every folder under cells/ is
//! a cell and must hold its committed `.sym` and `.lef`; one that lacks either fails every
//! views test instead of dropping out.
use gatelabs::views::cell::PreparedCell;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Every cell folder under cells/ (the cells `make` builds), sorted; panics naming any that
/// lacks a committed view.
pub fn library_cells() -> Vec<PathBuf> {
    let (dirs, missing) = cell_folders(&root().join("cells"));
    assert!(missing.is_empty(), "cell folders without their committed views: {}", missing.join(", "));
    assert!(!dirs.is_empty(), "no cell folder under cells/");
    dirs
}

/// Every cell built and extracted once per test binary, under `build`
/// (`<build>/cells/<cell>/`, `<build>/views/<cell>/extract/`).
pub struct Prepared {
    pub build: PathBuf,
    pub cells: Vec<PreparedCell>,
}

/// Every cell built and extracted, once per test binary: views_libs characterizes this
/// extraction and signoff_lvs_cells runs each cell's sign-off LVS on it.
pub fn prepared() -> &'static Prepared {
    static P: OnceLock<Prepared> = OnceLock::new();
    P.get_or_init(|| {
        let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("views_prepared");
        let _ = std::fs::remove_dir_all(&build);
        let dirs = library_cells();
        let cells = gatelabs::views::library::prepare_cells(&dirs, &build, false)
            .unwrap_or_else(|e| panic!("building and extracting the cells: {e:#}"));
        assert_eq!(cells.len(), dirs.len(), "a cell was dropped while preparing");
        Prepared { build, cells }
    })
}

/// The views a cell folder must hold, by extension.
const COMMITTED_VIEWS: [&str; 2] = ["sym", "lef"];

/// The folders under `cells_root`, sorted, and one line per missing view
/// (`<cell>/<cell>.lef`).
pub fn cell_folders(cells_root: &Path) -> (Vec<PathBuf>, Vec<String>) {
    let mut dirs: Vec<PathBuf> = std::fs::read_dir(cells_root)
        .unwrap_or_else(|e| panic!("{}: {e}", cells_root.display()))
        .map(|e| e.unwrap().path())
        .filter(|p| p.is_dir())
        .collect();
    dirs.sort();
    let mut missing = Vec::new();
    for dir in &dirs {
        let short = dir.file_name().unwrap().to_string_lossy();
        for ext in COMMITTED_VIEWS {
            if !dir.join(format!("{short}.{ext}")).is_file() {
                missing.push(format!("{short}/{short}.{ext}"));
            }
        }
    }
    (dirs, missing)
}

/// The committed cell Liberty files of [`library_cells`] merged into one library per corner
/// and one per corner and VDDL (what `make libs` writes to build/lib), once per test binary.
pub fn merged_lib_dir() -> PathBuf {
    static DIR: std::sync::OnceLock<PathBuf> = std::sync::OnceLock::new();
    DIR.get_or_init(|| {
        let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("{}_merged_lib", env!("CARGO_CRATE_NAME")));
        let corners = gatelabs::charz::corner::Corner::all();
        gatelabs::views::cell_libs::merge(&library_cells(), &corners, &dir)
            .unwrap_or_else(|e| panic!("merging the committed cell Liberty files: {e:#}"));
        dir
    })
    .clone()
}

/// The merged library of `corner` that holds every cell: the one of its lowest VDDL (the
/// level shifters there, every other cell as in the corner's own library).
pub fn every_cell_library(corner: &gatelabs::charz::corner::Corner) -> PathBuf {
    let low = corner.low_supply_corners()[0];
    merged_lib_dir().join(low.library_file_name())
}

/// The merged library that holds `cell_dir`'s cell at `corner` (a corner with a VDDL for a
/// level shifter, without for any other cell).
pub fn merged_library_of(cell_dir: &Path, corner: &gatelabs::charz::corner::Corner) -> PathBuf {
    let low = gatelabs::views::cell_libs::has_low_supply(cell_dir).unwrap();
    assert_eq!(low, corner.low_volts.is_some(), "{} at {}", cell_dir.display(), corner.name());
    merged_lib_dir().join(corner.library_file_name())
}

#[test]
fn a_cell_folder_without_its_committed_lef_is_named() {
    let cells = tempfile::tempdir().unwrap();
    for (short, views) in [("ok_1", &["sym", "lef"][..]), ("nolef_1", &["sym"][..])] {
        let dir = cells.path().join(short);
        std::fs::create_dir_all(&dir).unwrap();
        for ext in views {
            std::fs::write(dir.join(format!("{short}.{ext}")), "").unwrap();
        }
    }
    let (dirs, missing) = cell_folders(cells.path());
    assert_eq!(dirs.len(), 2);
    assert_eq!(missing, vec!["nolef_1/nolef_1.lef".to_string()]);
    let (_, missing) = cell_folders(&root().join("cells"));
    assert!(missing.is_empty(), "{missing:?}");
}
