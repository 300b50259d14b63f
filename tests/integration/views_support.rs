//! Shared helpers for the views tests: which cells they cover.
use gatelabs::views::cell::cells_with_lef;
use std::path::PathBuf;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Cells with a committed `.lef`, or the comma-separated list in `GATELABS_VIEWS_CELLS`.
pub fn covered_cells() -> Vec<PathBuf> {
    match std::env::var("GATELABS_VIEWS_CELLS") {
        Ok(list) => list.split(',').map(|c| root().join("cells").join(c.trim())).collect(),
        Err(_) => cells_with_lef(&root().join("cells")),
    }
}

/// Every cell folder under cells/ with a `.sym` (the cells `make` builds), sorted.
pub fn library_cells() -> Vec<PathBuf> {
    let mut dirs: Vec<PathBuf> = std::fs::read_dir(root().join("cells"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.join(format!("{}.sym", p.file_name().unwrap().to_string_lossy())).is_file())
        .collect();
    dirs.sort();
    dirs
}

/// The committed cell Liberty files of [`library_cells`] merged into one library per corner
/// (what `make libs` writes to build/lib), once per test binary.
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
