//! gatelabs: graded SKY130 standard-cell layout labs.
//!
//! Module map (one place for each concern):
//! - [`tech`]: process layers, design rules and the cell template (the only place for numbers).
//! - [`symbolic`]: the per-cell stick source format and its parser.
//! - [`device_list`]: the devices a cell's strips must realize, and the check that they do.
//! - [`layout`]: turns a parsed symbolic cell plus routed wires into drawn rectangles.
//! - [`domain`]: the low-supply (VDDL) well, tap and met2 drops of the double-height template.
//! - [`route`]: the in-cell routers (negotiated congestion, Lee maze, track grid) behind one interface.
//! - [`write`]: GDS, Magic .mag and LEF writers.
//! - [`tool`]: running external tools (magic, netgen, klayout, ngspice) to their end; a hung one is an infrastructure error.
//! - [`signoff`]: DRC, extraction, LVS and XOR runners that parse tool output.
//! - [`models`]: the SKY130 SPICE models every simulation loads (one function).
//! - [`charz`]: ngspice characterization and Liberty writing.
//! - [`grade`]: the lab grader.
//! - [`crossing`]: level-shifter swing and contention checks across corners and VDDL.
//! - [`views`]: a cell's timing views (Liberty per corner, Verilog checks) and datasheet.
//! - [`adderbench`]: the M2 adder bench (delay, power, PDP of our adders beside the kit's).
pub mod charz;
pub mod models;
pub mod tech;
pub mod tool;
pub mod route;
pub mod symbolic;
pub mod device_list;
pub mod layout;
pub mod domain;
pub mod write;
pub mod build;
pub mod routescript;
pub mod signoff;
pub mod grade;
pub mod views;
pub mod adderbench;
pub mod crossing;
