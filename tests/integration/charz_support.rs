//! Shared helpers for the charz tests: kit cells as stand-in netlists (read from the kit at
//! test time) and runs of OpenSTA/OpenROAD over a Liberty file.
use gatelabs::charz::{CellSpec, OutputSpec, SupplyPins};
use gatelabs::tool;
use std::path::{Path, PathBuf};

pub fn kit_spice() -> PathBuf {
    tool::sky130a().join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
}

pub fn kit_tt_library() -> PathBuf {
    tool::sky130a().join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

fn kit_cell(name: &str, inputs: &[&str], output: &str, function: &str, area: f64) -> CellSpec {
    CellSpec {
        name: format!("sky130_fd_sc_hd__{name}"),
        inputs: inputs.iter().map(|s| s.to_string()).collect(),
        outputs: vec![OutputSpec {
            name: output.into(),
            function: function.into(),
        }],
        netlist: kit_spice(),
        supplies: SupplyPins::default(),
        area,
    }
}

pub fn inv_1() -> CellSpec {
    kit_cell("inv_1", &["A"], "Y", "!A", 3.7536)
}

pub fn nand2_1() -> CellSpec {
    kit_cell("nand2_1", &["A", "B"], "Y", "!(A&B)", 3.7536)
}

pub fn mux2i_1() -> CellSpec {
    kit_cell(
        "mux2i_1",
        &["A0", "A1", "S"],
        "Y",
        "(!A0&!S)|(!A1&S)",
        10.0096,
    )
}

/// Lines of `text` that look like warnings or errors and mention `needle`.
pub fn complaints_about(text: &str, needle: &str) -> Vec<String> {
    text.lines()
        .filter(|l| {
            let low = l.to_lowercase();
            (low.contains("warning") || low.contains("error")) && l.contains(needle)
        })
        .map(str::to_string)
        .collect()
}

/// Run `program` (sta or openroad) on a Tcl script that reads `library` and prints how many
/// of its cells it holds; returns the tool's whole output.
pub fn read_with(program: &str, library: &Path, library_name: &str, dir: &Path) -> String {
    let script = dir.join(format!("read_{program}.tcl"));
    std::fs::write(
        &script,
        format!(
            "read_liberty {}\nputs \"CELLS [llength [get_lib_cells {library_name}/*]]\"\n",
            library.display()
        ),
    )
    .unwrap();
    let run = tool::run(
        program,
        &["-no_splash", "-exit", script.to_str().unwrap()],
        dir,
    )
    .unwrap();
    run.text()
}

/// Both OpenSTA and OpenROAD read `library` (in its own folder) without a warning or error
/// naming it, and hold `cells` cells of it.
pub fn assert_sta_and_openroad_read_cleanly(library: &Path, library_name: &str, cells: usize) {
    for program in ["sta", "openroad"] {
        let text = read_with(program, library, library_name, library.parent().unwrap());
        let complaints = [
            complaints_about(&text, library_name),
            complaints_about(&text, library.to_str().unwrap()),
        ]
        .concat();
        assert!(complaints.is_empty(), "{program}:\n{}", complaints.join("\n"));
        assert!(text.contains(&format!("CELLS {cells}")), "{program} did not load {cells} cells:\n{text}");
    }
}
