//! The builder's pin exit check (`Layout::pin_exit`) on real sources: every cell in cells/
//! leaves every signal pin open to a block router, and an lsiso_1 source whose SLEEP pin
//! is closed in on purpose (tests/cases/lsiso_1/boxed_sleep) is refused.
use gatelabs::build::{self, CellSources};
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

#[test]
fn every_cell_has_a_way_out_of_every_signal_pin() {
    let mut dirs: Vec<PathBuf> = std::fs::read_dir(root().join("cells")).unwrap().flatten().map(|e| e.path()).filter(|p| p.is_dir()).collect();
    dirs.sort();
    assert!(dirs.len() >= 15, "{dirs:?}");
    for dir in dirs {
        let built = CellSources::new(&dir).build().unwrap_or_else(|e| panic!("{}: {e}", dir.display()));
        for pin in built.layout.signal_pins() {
            assert!(built.layout.pin_exit(pin).is_some(), "{}: {pin}", dir.display());
        }
    }
}

#[test]
fn an_lsiso_1_with_sleep_boxed_in_is_refused() {
    let boxed = root().join("tests/cases/lsiso_1/boxed_sleep/lsiso_1");
    let err = match build::build(&boxed.with_extension("sym"), &boxed.with_extension("route")) {
        Ok(_) => panic!("the boxed-in SLEEP pin was accepted"),
        Err(e) => e.to_string(),
    };
    assert!(err.contains("SLEEP have no way out for a block router"), "{err}");
}
