//! Every integration test in one binary (`cargo test --release --test integration`): one
//! link instead of one per file keeps CI's build stage short. Each file is a module named
//! as before, so `cargo test --release --test integration grade_cases::` runs one file's
//! tests. Most run the real tools (Magic, KLayout, netgen, ngspice, OpenROAD) and are slow;
//! the benches among them are `#[ignore]`d and run with `-- --ignored`.
mod adders;
mod charz_bench;
mod charz_cells;
mod charz_inv;
mod charz_support;
mod charz_units;
mod docs_format;
mod docs_unmet;
mod foundation;
mod grade_bad_input;
mod grade_bench;
mod grade_cases;
mod grade_cli;
mod grade_labs;
mod grade_support;
mod liberty_support;
mod m3_lsup;
mod models;
mod pin_exit;
mod route_corner_pinch;
mod signoff_abut;
mod signoff_drc;
mod signoff_lvs;
mod signoff_xor;
mod spice_models;
mod views_bench;
mod views_cold;
mod views_lef;
mod views_libs;
mod views_mag;
mod views_support;
mod views_verilog;
