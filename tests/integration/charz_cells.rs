//! inv_1, nand2_1 and mux2i_1 (kit netlists as stand-ins) at tt with 3x3 tables through the
//! parallel runner: timing senses, one library read cleanly by OpenSTA and OpenROAD and
//! usable for timing, Verilog models checked with iverilog, and failed measurements named.
use crate::charz_support as support;

use gatelabs::charz::arcs::TimingSense;
use gatelabs::charz::corner::Corner;
use gatelabs::charz::function::InputState;
use gatelabs::charz::runner::{all_jobs, characterize_all, totals, write_libraries};
use gatelabs::charz::table::TableSize;
use gatelabs::charz::verilog::{check_model, write_model};
use gatelabs::charz::{characterize, CellCharacterization, CharOptions};
use gatelabs::tool;
use std::path::PathBuf;
use std::sync::OnceLock;

struct Fixture {
    dir: PathBuf,
    cells: Vec<CellCharacterization>,
    library: PathBuf,
}

fn fixture() -> &'static Fixture {
    static FIXTURE: OnceLock<Fixture> = OnceLock::new();
    FIXTURE.get_or_init(|| {
        let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("charz_cells");
        let _ = std::fs::remove_dir_all(&dir);
        let options = CharOptions::new(TableSize::Reduced3x3, &dir.join("work"));
        let jobs = all_jobs(
            &[support::inv_1(), support::nand2_1(), support::mux2i_1()],
            &[Corner::typical()],
        );
        let outcomes = characterize_all(&jobs, &options).expect("every tool runs");
        println!("{}", totals(&outcomes));
        let library = write_libraries(&dir.join("lib"), &outcomes)
            .unwrap()
            .remove(0);
        liberty_readback::read_back(&library);
        let cells = outcomes.into_iter().map(|o| o.result.unwrap()).collect();
        Fixture {
            dir,
            cells,
            library,
        }
    })
}

fn cell(name: &str) -> &'static CellCharacterization {
    fixture()
        .cells
        .iter()
        .find(|c| c.cell.name.ends_with(name))
        .unwrap()
}

#[test]
fn measured_timing_senses_per_state_and_overall() {
    let nand = cell("nand2_1");
    // A default arc and one side state (the other input high) per input.
    assert_eq!(nand.arcs.len(), 4);
    assert!(nand
        .arcs
        .iter()
        .all(|a| a.sense == TimingSense::NegativeUnate));
    let state = |c: &CellCharacterization, input: &str, side: &[(&str, bool)]| {
        let side: InputState = side.iter().map(|(p, v)| (p.to_string(), *v)).collect();
        c.state_arcs(input, "Y").find(|a| a.when.as_ref() == Some(&side)).unwrap().sense
    };
    let mux = cell("mux2i_1");
    // Y = !(S ? A1 : A0): S rising selects A1, so Y follows S when A0=1, A1=0.
    assert_eq!(state(mux, "S", &[("A0", true), ("A1", false)]), TimingSense::PositiveUnate);
    assert_eq!(state(mux, "S", &[("A0", false), ("A1", true)]), TimingSense::NegativeUnate);
    assert_eq!(mux.state_arcs("S", "Y").count(), 2);
    assert_eq!(mux.state_arcs("A0", "Y").count(), 2);
    let mux = cell("mux2i_1");
    assert_eq!(
        mux.arc("A0", "Y").unwrap().sense,
        TimingSense::NegativeUnate
    );
    assert_eq!(
        mux.arc("A1", "Y").unwrap().sense,
        TimingSense::NegativeUnate
    );
    assert_eq!(mux.arc("S", "Y").unwrap().sense, TimingSense::NonUnate);
    assert_eq!(mux.leakage.len(), 8);
    assert_eq!(mux.input_caps.len(), 3);
}

#[test]
fn opensta_and_openroad_read_the_library_and_time_a_netlist() {
    let f = fixture();
    let name = Corner::typical().library_name();
    let dir = f.library.parent().unwrap();
    support::assert_sta_and_openroad_read_cleanly(&f.library, &name, 3);
    std::fs::write(
        dir.join("chain.v"),
        "module chain (a, b, s, y);\n input a, b, s;\n output y;\n wire n1, n2;\n\
         sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));\n sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(b), .Y(n2));\n\
         sky130_fd_sc_hd__mux2i_1 u3 (.A0(n2), .A1(a), .S(s), .Y(y));\nendmodule\n",
    )
    .unwrap();
    std::fs::write(
        dir.join("time.tcl"),
        format!(
            "read_liberty {}\nread_verilog chain.v\nlink_design chain\nset_input_transition 0.1 [all_inputs]\n\
             set_load 0.01 [all_outputs]\nreport_checks -unconstrained -digits 4\n",
            f.library.display()
        ),
    )
    .unwrap();
    let run = tool::run(
        "sta",
        &["-no_splash", "-exit", "time.tcl"],
        dir,
    )
    .unwrap();
    let text = run.text();
    println!("{text}");
    assert!(
        support::complaints_about(&text, &name).is_empty()
            && !text.to_lowercase().contains("warning"),
        "{text}"
    );
    assert!(
        text.contains("data arrival time") && text.contains("u3/Y"),
        "{text}"
    );
}

#[test]
fn written_verilog_models_match_the_functions_and_a_wrong_one_is_reported() {
    let f = fixture();
    let dir = f.dir.join("verilog");
    std::fs::create_dir_all(&dir).unwrap();
    for c in &f.cells {
        let model = dir.join(format!("{}.v", c.cell.name));
        let text = write_model(c).unwrap();
        assert!(text.contains("specify") && text.contains("=>"), "{text}");
        std::fs::write(&model, text).unwrap();
        let check = check_model(&model, &c.cell, &dir.join(&c.cell.name)).unwrap();
        assert_eq!(check.vectors, 1 << c.cell.inputs.len());
        assert!(
            check.mismatches.is_empty(),
            "{}: {:?}",
            c.cell.name,
            check.mismatches
        );
    }
    let mux = cell("mux2i_1");
    let wrong = dir.join("mux_wrong.v");
    std::fs::write(
        &wrong,
        write_model(mux).unwrap().replace("(~A1&S)", "(~A0&S)"),
    )
    .unwrap();
    let check = check_model(&wrong, &mux.cell, &dir.join("wrong")).unwrap();
    println!("{:?}", check.mismatches);
    assert_eq!(check.mismatches.len(), 2, "{:?}", check.mismatches);
}

#[test]
fn a_circuit_that_moves_against_its_function_is_an_error_naming_cell_arc_and_index() {
    let f = fixture();
    let mut liar = support::inv_1();
    liar.outputs[0].function = "A".into();
    let options = CharOptions::new(TableSize::Reduced3x3, &f.dir.join("liar"));
    let error = format!(
        "{:#}",
        characterize(&liar, &Corner::typical(), &options).unwrap_err()
    );
    println!("{error}");
    for part in [
        "sky130_fd_sc_hd__inv_1",
        "tt_027C_1v80",
        "arc A->Y",
        "index (slew 0, load 0)",
        "disagrees with the function",
    ] {
        assert!(error.contains(part), "{part:?} missing from {error}");
    }
}
