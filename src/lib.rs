//! gatelabs: graded SKY130 standard-cell layout labs.
//!
//! Module map (one place for each concern):
//! - [`tech`]: process layers, design rules and the cell template (the only place for numbers).
//! - [`symbolic`]: the per-cell stick source format and its parser.
//! - [`layout`]: turns a parsed symbolic cell plus routed wires into drawn rectangles.
//! - [`route`]: the in-cell routers (negotiated congestion, Lee maze, track grid) behind one interface.
//! - [`write`]: GDS, Magic .mag and LEF writers.
//! - [`tool`]: running external tools (magic, netgen, klayout, ngspice) under a time limit.
//! - [`signoff`]: DRC, extraction, LVS and XOR runners that parse tool output.
//! - [`models`]: the SKY130 SPICE models every simulation loads (one function).
//! - [`charz`]: ngspice characterization and Liberty writing.
//! - [`grade`]: the lab grader.
//! - [`views`]: a cell's timing views (Liberty per corner, Verilog checks) and datasheet.
//! - [`adderbench`]: the M2 adder bench (delay, power, PDP of our adders beside the kit's).
pub mod charz;
pub mod models;
pub mod tech;
pub mod tool;
pub mod route;
pub mod symbolic;
pub mod layout;
pub mod write;
pub mod build;
pub mod routescript;
pub mod signoff;
pub mod grade;
pub mod views;
pub mod adderbench;
