//! Shared helpers for the views tests: which cells they cover.
#![allow(dead_code)]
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
