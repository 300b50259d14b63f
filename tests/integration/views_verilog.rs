//! The hand-written Verilog models against the Liberty functions: for every cell,
//! charz::verilog::check_model runs the model over every input vector
//! against the function in the committed tt Liberty files (merged). Vectors that break a declared
//! complement (`HN must be the complement of H`) are never applied and are not compared;
//! on vectors where a three-state output is disabled the model must give `z`.
use gatelabs::charz::corner::Corner;
use gatelabs::charz::function::{all_states, Expr};
use gatelabs::charz::liberty_reader::Group;
use gatelabs::charz::verilog::check_model;
use gatelabs::charz::{CellSpec, OutputSpec, SupplyPins};
use gatelabs::views::cell::CellView;
use std::path::PathBuf;
use crate::views_support;
use views_support::{library_cells, root};



#[test]
fn verilog_models_match_the_liberty_functions_on_every_vector() {
    let work = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("views_verilog");
    let library = views_support::every_cell_library(&Corner::typical());
    let lib = Group::parse(&std::fs::read_to_string(&library).unwrap()).unwrap();
    for dir in library_cells() {
        let view = CellView::load(&dir, &work).unwrap();
        let cell = lib
            .named("cell", &view.name)
            .next()
            .unwrap_or_else(|| panic!("{} not in {}", view.name, library.display()));
        let mut outputs = Vec::new();
        let mut three_state = Vec::new();
        for o in &view.outputs {
            let pin = cell.named("pin", o).next().unwrap();
            outputs.push(OutputSpec {
                name: o.clone(),
                function: pin.attribute("function").unwrap().to_string(),
            });
            three_state.push(
                pin.attribute("three_state")
                    .map(|t| Expr::parse(t).unwrap()),
            );
        }
        // Every input pin, in the order of the Liberty's pins.
        let spec = CellSpec {
            name: view.name.clone(),
            inputs: view.logic.pins.clone(),
            outputs,
            netlist: PathBuf::new(),
            supplies: SupplyPins::default(),
            area: 0.0,
        };
        let check = check_model(&view.sources.view("v"), &spec, &work.join(&view.short)).unwrap();
        assert_eq!(check.vectors, 1 << spec.inputs.len());
        let states = all_states(&spec.inputs);
        let mut skipped = 0;
        for m in &check.mismatches {
            let state = &states[usize::from_str_radix(&m.inputs, 2).unwrap()];
            if !view.logic.legal(state) {
                skipped += 1;
                continue;
            }
            let k = view.outputs.iter().position(|o| *o == m.output).unwrap();
            let disabled = three_state[k]
                .as_ref()
                .is_some_and(|t| t.eval(state).unwrap());
            assert!(disabled && m.simulated == 'z', "{}: {m:?}", view.name);
        }
        // And on every legal vector where a three-state output is disabled, the model floats it.
        for (code, state) in states
            .iter()
            .enumerate()
            .filter(|(_, s)| view.logic.legal(s))
        {
            for (k, o) in view.outputs.iter().enumerate() {
                if three_state[k]
                    .as_ref()
                    .is_some_and(|t| t.eval(state).unwrap())
                {
                    let expected_mismatch = check.mismatches.iter().any(|m| {
                        m.output == *o
                            && usize::from_str_radix(&m.inputs, 2).unwrap() == code
                            && m.simulated == 'z'
                    });
                    assert!(
                        expected_mismatch,
                        "{}: {o} not z on disabled vector {code:b}",
                        view.name
                    );
                }
            }
        }
        println!(
            "{}: {} vectors, {} mismatches on vectors never applied (complements)",
            view.name, check.vectors, skipped
        );
    }
}

#[test]
fn function_derivation_reads_complements_and_three_states() {
    let work = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("views_verilog_tg");
    let view = CellView::load(&root().join("cells/tg_1"), &work).unwrap();
    let y = view.logic.output("Y").unwrap();
    assert_eq!(view.logic.complements.len(), 1);
    assert_eq!(
        (
            view.logic.complements[0].pin.as_str(),
            view.logic.complements[0].of.as_str()
        ),
        ("EN_B", "EN")
    );
    assert_eq!(view.logic.inputs, ["A", "EN"]);
    assert_eq!(y.function, "A");
    assert_eq!(y.three_state.as_deref(), Some("!EN"));
    assert!(!view.logic.is_plain());
}
