//! The M1 comparison bench behind docs/m1.md: the nearest kit cells and our M1 cells' own
//! schematics (their CDL, no layout parasitics) characterized with our
//! characterizer at tt 27 C 1.8 V, then one bench point read from those libraries and from
//! each cell's committed post-layout Liberty file `cells/<cell>/<cell>__tt_027C_1v80.lib`.
//!
//!     cargo run --release --example m1_bench [-- <work folder>]   (default build/m1_bench)
//!
//! Prints the Markdown table of docs/m1.md. Kit cells come from the kit's
//! `sky130_fd_sc_hd.spice`, which holds transistors only (no ad/as/pd/ps, no wiring C).
use anyhow::{bail, Context, Result};
use gatelabs::charz::corner::Corner;
use gatelabs::views::cell_libs;
use gatelabs::charz::liberty_reader::{timing_table, Group};
use gatelabs::charz::runner::{all_jobs, characterize_all, totals, write_libraries};
use gatelabs::charz::table::{Table, TableSize};
use gatelabs::charz::{CellSpec, CharOptions, OutputSpec, SupplyPins};
use gatelabs::tool;
use std::path::{Path, PathBuf};

/// The bench point: the middle of the x1 7x7 grid (the datasheets' point).
const SLEW_NS: f64 = 0.122474;
const LOAD_PF: f64 = 0.00952061;

struct Cell {
    /// Liberty cell name.
    name: String,
    /// (output, function) pairs.
    outputs: Vec<(&'static str, &'static str)>,
    inputs: Vec<&'static str>,
    area: f64,
}

fn spec(cell: &Cell, netlist: PathBuf) -> CellSpec {
    CellSpec {
        name: cell.name.clone(),
        inputs: cell.inputs.iter().map(|s| s.to_string()).collect(),
        outputs: cell
            .outputs
            .iter()
            .map(|(o, f)| OutputSpec { name: o.to_string(), function: f.to_string() })
            .collect(),
        netlist,
        supplies: SupplyPins::default(),
        area: cell.area,
    }
}

fn kit_cells() -> Vec<Cell> {
    let xor = "(A&!B)|(!A&B)";
    let c = |n: &str, inputs: Vec<&'static str>, outputs, area| Cell {
        name: format!("sky130_fd_sc_hd__{n}"),
        outputs,
        inputs,
        area,
    };
    vec![
        c("xor2_1", vec!["A", "B"], vec![("X", xor)], 8.7584),
        c("xnor2_1", vec!["A", "B"], vec![("Y", "!((A&!B)|(!A&B))")], 8.7584),
        c("mux2i_1", vec!["A0", "A1", "S"], vec![("Y", "(!A0&!S)|(!A1&S)")], 10.0096),
        c("maj3_1", vec!["A", "B", "C"], vec![("X", "(A&B)|(A&C)|(B&C)")], 10.0096),
    ]
}

/// Our M1 cells: (short name, cell, complement pins (pin, of)).
fn our_cells() -> Vec<(&'static str, Cell, Vec<(&'static str, &'static str)>)> {
    let c = |n: &str, inputs: Vec<&'static str>, outputs, area| Cell {
        name: format!("gatelabs__{n}"),
        outputs,
        inputs,
        area,
    };
    vec![
        (
            "mux2i_1",
            c("mux2i_1", vec!["A0", "A1", "S"], vec![("Y", "(!A0&!S)|(!A1&S)")], 10.0096),
            vec![],
        ),
        (
            "xnx2_1",
            c("xnx2_1", vec!["A", "B"], vec![("X", "(A&!B)|(!A&B)"), ("XN", "!((A&!B)|(!A&B))")], 17.5168),
            vec![],
        ),
        ("cplsum_1", c("cplsum_1", vec!["H", "CIN"], vec![("S", "(!CIN&H)|(CIN&!H)")], 8.7584), vec![("HN", "H")]),
        (
            "tgmaj_1",
            c("tgmaj_1", vec!["A", "CIN", "H"], vec![("COUT", "(A&!H)|(CIN&H)")], 6.256),
            vec![("HN", "H")],
        ),
    ]
}

/// The CDL subckt of `short` with each complement pin driven as an ideal complement (an
/// E source from VPWR - <of>, as `gatelabs characterize` does for the extracted netlist).
fn schematic_netlist(short: &str, complements: &[(&str, &str)], dir: &Path) -> Result<PathBuf> {
    let cdl = std::fs::read_to_string(format!("cells/{short}/{short}.cdl"))?;
    let name = format!("gatelabs__{short}");
    let mut out = String::from("* schematic (CDL) netlist for the M1 bench\n");
    let mut inside = false;
    for line in cdl.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first().map(|w| w.eq_ignore_ascii_case(".subckt")) == Some(true) {
            if words.get(1) != Some(&name.as_str()) {
                bail!("{short}.cdl: expected .SUBCKT {name}");
            }
            let pins: Vec<&str> = words[2..]
                .iter()
                .copied()
                .filter(|p| !complements.iter().any(|(c, _)| c.eq_ignore_ascii_case(p)))
                .collect();
            out += &format!(".subckt {name} {}\n", pins.join(" "));
            for (c, of) in complements {
                out += &format!("e_comp_{c} {c} VGND VPWR {of} 1\n");
            }
            inside = true;
        } else if inside {
            out += line;
            out += "\n";
            if words.first().map(|w| w.eq_ignore_ascii_case(".ends")) == Some(true) {
                inside = false;
            }
        }
    }
    let path = dir.join(format!("{short}.sch.spice"));
    std::fs::write(&path, out)?;
    Ok(path)
}

/// Devices in `name`'s subckt of a netlist file.
fn device_count(netlist: &Path, name: &str) -> Result<usize> {
    let text = std::fs::read_to_string(netlist)?;
    let mut inside = false;
    let mut n = 0;
    for line in text.lines() {
        let w: Vec<&str> = line.split_whitespace().collect();
        match w.first() {
            Some(k) if k.eq_ignore_ascii_case(".subckt") => inside = w.get(1) == Some(&name),
            Some(k) if k.eq_ignore_ascii_case(".ends") => inside = false,
            Some(k) if inside && (k.starts_with('X') || k.starts_with('x') || k.starts_with('M') || k.starts_with('m')) => {
                if line.contains("fet_01v8") {
                    n += 1;
                }
            }
            _ => {}
        }
    }
    Ok(n)
}

fn power_table(lib: &Group, cell: &str, output: &str, input: &str, kind: &str) -> Result<Table> {
    lib.named("cell", cell)
        .next()
        .and_then(|c| c.named("pin", output).next())
        .and_then(|p| p.children("internal_power").find(|g| g.attribute("related_pin") == Some(input)))
        .and_then(|g| g.children(kind).next())
        .with_context(|| format!("no {kind} {input}->{output} in {cell}"))?
        .as_table()
}

/// Worst delay (max over arcs, rise and fall), the arc and edge it belongs to, and the mean
/// internal energy over arcs and edges, at the bench point.
struct Numbers {
    worst_delay: f64,
    worst_arc: String,
    internal: f64,
    max_internal: f64,
}

fn numbers(lib: &Group, cell: &Cell) -> Result<Numbers> {
    let mut worst = (f64::MIN, String::new());
    let mut energies = Vec::new();
    for (output, _) in &cell.outputs {
        for input in &cell.inputs {
            for (table, edge) in [("cell_rise", "rise"), ("cell_fall", "fall")] {
                let d = timing_table(lib, &cell.name, output, input, table)?.interpolate(SLEW_NS, LOAD_PF);
                if d > worst.0 {
                    worst = (d, format!("{input}->{output} {edge}"));
                }
            }
            for kind in ["rise_power", "fall_power"] {
                energies.push(power_table(lib, &cell.name, output, input, kind)?.interpolate(SLEW_NS, LOAD_PF));
            }
        }
    }
    Ok(Numbers {
        worst_delay: worst.0,
        worst_arc: worst.1,
        internal: energies.iter().sum::<f64>() / energies.len() as f64,
        max_internal: energies.iter().cloned().fold(f64::MIN, f64::max),
    })
}

fn read_lib(path: &Path) -> Result<Group> {
    Group::parse(&std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?)
}

fn main() -> Result<()> {
    let work = PathBuf::from(std::env::args().nth(1).unwrap_or_else(|| "build/m1_bench".into()));
    std::fs::create_dir_all(&work)?;
    let kit_spice = tool::sky130a().join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let kit = kit_cells();
    let ours = our_cells();
    // Our schematic netlists are characterized under a distinct name so the post-layout
    // library and this one never mix.
    let mut specs: Vec<CellSpec> = kit.iter().map(|c| spec(c, kit_spice.clone())).collect();
    for (short, cell, complements) in &ours {
        specs.push(spec(cell, schematic_netlist(short, complements, &work)?));
    }
    let corner = Corner::typical();
    let options = CharOptions::new(TableSize::Production7x7, &work.join("runs"));
    let outcomes = characterize_all(&all_jobs(&specs, &[corner]), &options)?;
    eprintln!("{}", totals(&outcomes));
    let bench_lib_path = write_libraries(&work.join("lib"), &outcomes)?.remove(0);
    let bench = read_lib(&bench_lib_path)?;
    let v = corner.supply_volts;
    let half_cv2 = 0.5 * LOAD_PF * v * v;
    println!(
        "Bench point: input slew {SLEW_NS} ns (20-80 %), load {LOAD_PF} pF, {}; 1/2 C V^2 of the load = {:.4} pJ.\n",
        corner.name(),
        half_cv2
    );
    println!("| cell | source | area (um^2) | devices | worst delay (ns), arc | internal energy mean / max (pJ) | VPWR energy per transition (pJ) |");
    println!("|---|---|---|---|---|---|---|");
    let row = |label: &str, source: &str, area: f64, devices: usize, n: &Numbers| {
        println!(
            "| {label} | {source} | {area:.2} | {devices} | {:.3}, {} | {:.4} / {:.4} | {:.4} |",
            n.worst_delay,
            n.worst_arc,
            n.internal,
            n.max_internal,
            n.internal + half_cv2
        );
    };
    for (short, cell, _) in &ours {
        let cdl = PathBuf::from(format!("cells/{short}/{short}.cdl"));
        let devices = device_count(&cdl, &cell.name)?;
        let post = read_lib(&cell_libs::library_path(Path::new("cells").join(short).as_path(), &corner))?;
        row(short, "post-layout (cells/)", cell.area, devices, &numbers(&post, cell)?);
        row(short, "schematic (CDL)", cell.area, devices, &numbers(&bench, cell)?);
    }
    for cell in &kit {
        let devices = device_count(&kit_spice, &cell.name)?;
        let short = cell.name.trim_start_matches("sky130_fd_sc_hd__");
        row(&format!("kit {short}"), "kit spice", cell.area, devices, &numbers(&bench, cell)?);
    }
    Ok(())
}
