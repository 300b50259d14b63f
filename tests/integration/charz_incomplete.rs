//! `gatelabs characterize` exits non-zero when anything is missing (src/views/library.rs,
//! `Shortfall`): here the cheapest failure, cell folders whose netlist cannot be read, so no
//! cell is built and no ngspice job runs. A failed job among good ones is the unit test
//! `views::library::tests` (its message names cell and corner).
use crate::grade_support as support;

use std::process::Command;

#[test]
fn characterize_exits_non_zero_naming_the_cells_it_could_not_read() {
    let dir = support::scratch("charz_incomplete");
    let empty = dir.join("empty_1");
    let garbled = dir.join("garbled_1");
    std::fs::create_dir_all(&empty).unwrap();
    std::fs::create_dir_all(&garbled).unwrap();
    std::fs::write(garbled.join("garbled_1.sym"), "this is not a symbolic netlist\n").unwrap();
    let out = dir.join("out");
    let run = Command::new(env!("CARGO_BIN_EXE_gatelabs"))
        .arg("characterize")
        .args([&empty, &garbled])
        .args(["--corners", "tt", "--no-datasheets", "--build"])
        .arg(dir.join("build"))
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success(), "{stderr}");
    let want = format!(
        "characterize: INCOMPLETE: 2 of 2 cells could not be built and extracted ({}, {})",
        empty.display(),
        garbled.display()
    );
    assert!(stderr.contains(&want), "wanted {want:?} in:\n{stderr}");
    assert!(stderr.contains("no file was written"), "{stderr}");
    assert!(!out.exists(), "{stderr}");
}
