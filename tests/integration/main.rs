//! Every integration test in one binary (`cargo test --release --test integration`): one
//! link instead of one per file keeps CI's build stage short. Each file is a module named
//! as before, so `cargo test --release --test integration grade_cases::` runs one file's
//! tests. Most run the real tools (Magic, KLayout, netgen, ngspice, OpenROAD) and are slow.
//! Nothing here is skipped: the measurements (benchmarks, report tables) are in
//! benches/measure, which includes some of the support files below.
mod adders;
mod adders_energy;
mod blocks_chains;
mod blocks_common;
mod build_cli;
mod charz_cells;
mod charz_incomplete;
mod charz_inv;
mod charz_shifter_vddl;
mod charz_support;
mod charz_worst_state;
mod charz_units;
mod ci_times;
mod docs_deliverables;
mod docs_limits;
mod docs_runs;
mod docs_format;
mod docs_labs;
mod docs_unmet;
mod docs_words;
mod env_reads;
mod faults_list;
mod foundation;
mod gds_edit;
mod grade_bad_input;
mod grade_cases;
mod grade_cli;
mod grade_labs;
mod grade_quality;
mod grade_support;
mod liberty_check;
mod liberty_rc;
mod m3_lsup;
mod model_probe;
mod models;
mod pin_exit;
mod reports_klayout;
mod reports_magic;
mod reports_netgen;
mod route_corner_pinch;
mod route_shared_tail;
mod signoff_abut;
mod signoff_drc;
mod signoff_lvs;
mod signoff_lvs_cells;
mod signoff_xor;
mod spice_models;
mod views_cold;
mod views_lef;
mod views_libs;
mod views_mag;
mod views_pins;
mod views_support;
mod views_verilog;
