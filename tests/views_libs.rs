//! CI checks of the committed libraries (lib/): (a) the tt and ss libraries (and pass-gate
//! reports) equal freshly regenerated ones; (b) one arc per cell re-simulated on the extracted
//! netlist between index points lands within 10 % of the table; (c) a library with one delay
//! table halved fails (b); (d) every library reads in OpenSTA and OpenROAD without warnings
//! and OpenSTA times a small netlist of our cells. Only cells with a committed `.lef` are covered.
use gatelabs::charz::corner::Corner;
use gatelabs::charz::interpolation::{check_point, segment_midpoint};
use gatelabs::charz::liberty_reader::{timing_table, Group};
use gatelabs::charz::procedures::TableKind;
use gatelabs::charz::runner::{all_jobs, characterize_all, write_libraries};
use gatelabs::charz::table::TableSize;
use gatelabs::charz::{CellSpec, CharOptions, OutputSpec, SupplyPins};
use gatelabs::tool;
use gatelabs::views::cell::PreparedCell;
use gatelabs::views::datasheet_corners;
use gatelabs::views::library::{
    characterize_cells, prepare_cells, production_options, write_outputs,
};
use gatelabs::views::passgate;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use std::time::{Duration, Instant};
#[path = "views_support.rs"]
mod views_support;
use views_support::{covered_cells, root};


fn lib_dir() -> PathBuf {
    root().join("lib")
}

fn tmp(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name)
}

struct Fixture {
    build: PathBuf,
    out: PathBuf,
    cells: Vec<PreparedCell>,
}

/// Cells with a committed LEF, built, extracted and characterized at tt and ss (7x7).
fn fixture() -> &'static Fixture {
    static F: OnceLock<Fixture> = OnceLock::new();
    F.get_or_init(|| {
        let build = tmp("views_libs_regen/build");
        let out = tmp("views_libs_regen/lib");
        let _ = std::fs::remove_dir_all(tmp("views_libs_regen"));
        let start = Instant::now();
        let dirs = covered_cells();
        assert!(!dirs.is_empty(), "no cell has a committed .lef");
        let cells = prepare_cells(&dirs, &build, false).unwrap();
        let corners = datasheet_corners();
        let done =
            characterize_cells(&cells, &corners, &production_options(&build, false)).unwrap();
        write_outputs(&out, &cells, &corners, &done).unwrap();
        println!(
            "regenerated {} cells at {} corners in {:.1} s on {} threads",
            cells.len(),
            corners.len(),
            start.elapsed().as_secs_f64(),
            rayon::current_num_threads()
        );
        Fixture { build, out, cells }
    })
}

/// A library split into its header and its cell groups (name, text), split at `    cell (` lines.
fn split_library(text: &str) -> (String, Vec<(String, String)>) {
    let mut header = String::new();
    let mut cells: Vec<(String, String)> = Vec::new();
    for line in text.lines() {
        if let Some(rest) = line.strip_prefix("    cell (\"") {
            cells.push((
                rest.split('"').next().unwrap_or_default().to_string(),
                String::new(),
            ));
        }
        if line == "}" {
            continue;
        }
        match cells.last_mut() {
            Some((_, t)) => {
                t.push_str(line);
                t.push('\n');
            }
            None => {
                header.push_str(line);
                header.push('\n');
            }
        }
    }
    (header, cells)
}

fn first_difference(a: &str, b: &str) -> String {
    for (i, (x, y)) in a.lines().zip(b.lines()).enumerate() {
        if x != y {
            return format!("line {}: committed {x:?}, regenerated {y:?}", i + 1);
        }
    }
    format!(
        "lengths differ: {} vs {} lines",
        a.lines().count(),
        b.lines().count()
    )
}

#[test]
fn committed_tt_and_ss_libraries_equal_regenerated_ones() {
    let f = fixture();
    for corner in datasheet_corners() {
        let name = corner.library_file_name();
        let committed = std::fs::read_to_string(lib_dir().join(&name))
            .unwrap_or_else(|_| panic!("lib/{name} is not committed: run make temps"));
        let fresh = std::fs::read_to_string(f.out.join(&name)).unwrap();
        let (ch, cc) = split_library(&committed);
        let (fh, fc) = split_library(&fresh);
        assert_eq!(
            ch,
            fh,
            "lib/{name} header differs: {}",
            first_difference(&ch, &fh)
        );
        for (cell, text) in &fc {
            let theirs = cc
                .iter()
                .find(|c| &c.0 == cell)
                .unwrap_or_else(|| panic!("lib/{name} lacks {cell}: run make temps"));
            assert!(
                theirs.1 == *text,
                "lib/{name} cell {cell} differs from the regenerated one (run make temps): {}",
                first_difference(&theirs.1, text)
            );
        }
        for (cell, _) in cc.iter().filter(|c| !fc.iter().any(|x| x.0 == c.0)) {
            println!("notice: lib/{name} cell {cell} has no committed .lef, so it is not compared");
        }
        if f.cells.iter().any(|c| !c.view.logic.is_plain()) {
            let report = passgate::report_path(&lib_dir(), &corner);
            let committed = std::fs::read_to_string(&report)
                .unwrap_or_else(|_| panic!("{} is not committed", report.display()));
            let fresh: Vec<passgate::PassGateReport> =
                passgate::read_reports(&f.out, &corner).unwrap();
            let mut ours: Vec<passgate::PassGateReport> = serde_json_from(&committed);
            ours.retain(|r| fresh.iter().any(|x| x.cell == r.cell));
            assert_eq!(
                ours,
                fresh,
                "{} differs from the regenerated report",
                report.display()
            );
        }
        println!("lib/{name}: {} cells equal the regenerated ones", fc.len());
    }
}

fn serde_json_from(text: &str) -> Vec<passgate::PassGateReport> {
    let dir = tmp("views_libs/reports");
    std::fs::create_dir_all(&dir).unwrap();
    let corner = Corner::typical();
    std::fs::write(passgate::report_path(&dir, &corner), text).unwrap();
    passgate::read_reports(&dir, &corner).unwrap()
}

/// Check `cell_rise` of `input`->`output` at the midpoint of index segment (3, 3) of the table.
fn check(
    spec: &CellSpec,
    library: &Path,
    input: &str,
    output: &str,
    work: &Path,
) -> gatelabs::charz::interpolation::InterpolationCheck {
    let corner = Corner::typical();
    let text = std::fs::read_to_string(library).unwrap();
    let table = timing_table(
        &Group::parse(&text).unwrap(),
        &spec.name,
        output,
        input,
        "cell_rise",
    )
    .unwrap();
    let k = table.index_1.len() / 2 - 1;
    let (slew, load) = (
        segment_midpoint(&table.index_1, k),
        segment_midpoint(&table.index_2, k),
    );
    let options = CharOptions::new(TableSize::Production7x7, work);
    check_point(
        spec,
        &corner,
        library,
        input,
        output,
        TableKind::CellRise,
        slew,
        load,
        &options,
    )
    .unwrap()
}

/// The first timing arc (related pin, pin) of `cell` in a library, if any.
fn first_arc(library: &Path, cell: &str) -> Option<(String, String)> {
    let lib = Group::parse(&std::fs::read_to_string(library).unwrap()).unwrap();
    let c = lib.named("cell", cell).next()?;
    let arc = c.children("pin").find_map(|p| {
        let t = p.children("timing").next()?;
        Some((t.attribute("related_pin")?.to_string(), p.args[0].clone()))
    });
    arc
}

/// A copy of `library` with the values of the first `cell_rise` table of `cell` halved.
fn halve_first_delay(library: &Path, cell: &str, out: &Path) -> PathBuf {
    let text = std::fs::read_to_string(library).unwrap();
    let start = text.find(&format!("cell (\"{cell}\")")).unwrap();
    let table = start + text[start..].find("cell_rise (").unwrap();
    let values = table + text[table..].find("values (").unwrap() + "values (".len();
    let end = values + text[values..].find(");").unwrap();
    let halved: String = text[values..end]
        .split('"')
        .enumerate()
        .map(|(i, part)| {
            if i % 2 == 1 {
                part.split(',')
                    .map(|v| format!("{:.6}", v.trim().parse::<f64>().unwrap() / 2.0))
                    .collect::<Vec<_>>()
                    .join(", ")
            } else {
                part.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join("\"");
    std::fs::create_dir_all(out.parent().unwrap()).unwrap();
    std::fs::write(out, format!("{}{halved}{}", &text[..values], &text[end..])).unwrap();
    out.to_path_buf()
}

#[test]
fn one_arc_per_cell_resimulated_lands_within_ten_percent_and_a_halved_delay_fails() {
    let f = fixture();
    let library = lib_dir().join(Corner::typical().library_file_name());
    for cell in &f.cells {
        let spec = cell.spec();
        match first_arc(&library, &spec.name) {
            Some((input, output)) => {
                let c = check(&spec, &library, &input, &output, &f.build.join("check"));
                println!("{} {input}->{output} cell_rise at ({:.4} ns, {:.5} pF): table {:.5} ns, simulated {:.5} ns, error {:.2} %", spec.name, c.slew_ns, c.load_pf, c.interpolated, c.simulated, 100.0 * c.relative_error());
                assert!(c.passes(), "{c:?}");
                let damaged = halve_first_delay(
                    &library,
                    &spec.name,
                    &f.build.join("damaged").join(library.file_name().unwrap()),
                );
                let d = check(
                    &spec,
                    &damaged,
                    &input,
                    &output,
                    &f.build.join("check_damaged"),
                );
                println!("  halved copy: error {:.1} %", 100.0 * d.relative_error());
                assert!(!d.passes(), "a halved delay passed: {d:?}");
            }
            None => {
                assert!(
                    !cell.view.logic.is_plain(),
                    "{} has plain logic but no arc in {}",
                    spec.name,
                    library.display()
                );
                println!(
                    "{}: no arcs (no plain logic); covered by its pass-gate report",
                    spec.name
                );
            }
        }
    }
}

/// The same check on a kit stand-in (inv_1 netlist, characterized here), so that both the
/// pass and the halved-delay failure are shown even while no committed cell has arcs.
#[test]
fn interpolation_check_passes_on_a_fresh_library_and_fails_on_a_halved_delay() {
    let dir = tmp("views_libs_standin");
    let _ = std::fs::remove_dir_all(&dir);
    let spec = CellSpec {
        name: "sky130_fd_sc_hd__inv_1".into(),
        inputs: vec!["A".into()],
        outputs: vec![OutputSpec {
            name: "Y".into(),
            function: "!A".into(),
        }],
        netlist: tool::sky130a().join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        supplies: SupplyPins::default(),
        area: 3.7536,
    };
    let options = CharOptions::new(TableSize::Production7x7, &dir.join("work"));
    let outcomes = characterize_all(
        &all_jobs(std::slice::from_ref(&spec), &[Corner::typical()]),
        &options,
    );
    let library = write_libraries(&dir.join("lib"), &outcomes)
        .unwrap()
        .remove(0);
    let good = check(&spec, &library, "A", "Y", &dir.join("check"));
    println!(
        "stand-in inv_1 A->Y: error {:.2} %",
        100.0 * good.relative_error()
    );
    assert!(good.passes(), "{good:?}");
    let damaged = halve_first_delay(&library, &spec.name, &dir.join("damaged/lib.lib"));
    let bad = check(&spec, &damaged, "A", "Y", &dir.join("check_damaged"));
    println!("halved copy: error {:.1} %", 100.0 * bad.relative_error());
    assert!(!bad.passes(), "{bad:?}");
}

fn run_tool(program: &str, script: &str, dir: &Path) -> String {
    std::fs::create_dir_all(dir).unwrap();
    let path = dir.join(format!("{program}.tcl"));
    std::fs::write(&path, script).unwrap();
    let run = tool::run(
        program,
        &["-no_splash", "-exit", path.to_str().unwrap()],
        dir,
        Duration::from_secs(120),
    )
    .unwrap();
    assert!(!run.timed_out, "{program} timed out");
    run.text()
}

fn warnings(text: &str) -> Vec<&str> {
    text.lines()
        .filter(|l| {
            let l = l.to_lowercase();
            l.contains("warning") || l.contains("error")
        })
        .collect()
}

#[test]
fn every_library_reads_in_opensta_and_openroad_without_warnings() {
    let mut libs: Vec<PathBuf> = std::fs::read_dir(lib_dir())
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "lib"))
        .collect();
    libs.sort();
    assert_eq!(
        libs.len(),
        Corner::all().len(),
        "expected one library per corner in lib/: run make temps"
    );
    let dir = tmp("views_libs/read");
    for lib in &libs {
        let name = lib.file_stem().unwrap().to_string_lossy().into_owned();
        let cells = split_library(&std::fs::read_to_string(lib).unwrap())
            .1
            .len();
        for program in ["sta", "openroad"] {
            let text = run_tool(
                program,
                &format!(
                    "read_liberty {}\nputs \"CELLS [llength [get_lib_cells {name}/*]]\"\n",
                    lib.display()
                ),
                &dir,
            );
            assert!(warnings(&text).is_empty(), "{program} on {name}:\n{text}");
            assert!(
                text.contains(&format!("CELLS {cells}")),
                "{program} on {name}:\n{text}"
            );
        }
        println!("{name}: {cells} cells read by sta and openroad without warnings");
    }
}

#[test]
fn opensta_times_a_netlist_of_our_cells() {
    let dir = tmp("views_libs/sta");
    let library = lib_dir().join(Corner::typical().library_file_name());
    let lib = Group::parse(&std::fs::read_to_string(&library).unwrap()).unwrap();
    let kit =
        tool::sky130a().join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    // Every covered cell: each input driven by a kit buffer from a port, each output into a kit buffer to a port.
    let mut ports = Vec::new();
    let mut body = String::new();
    let mut checks = Vec::new();
    for (k, dir_) in covered_cells().iter().enumerate() {
        let short = dir_.file_name().unwrap().to_string_lossy().into_owned();
        let name = format!("gatelabs__{short}");
        let cell = lib
            .named("cell", &name)
            .next()
            .unwrap_or_else(|| panic!("{name} not in {}", library.display()));
        let mut conns = Vec::new();
        for pin in cell.children("pin") {
            let p = &pin.args[0];
            let net = format!("c{k}_{p}");
            let port = format!("p{k}_{p}");
            ports.push(port.clone());
            if pin.attribute("direction") == Some("input") {
                body += &format!(" sky130_fd_sc_hd__buf_1 b{k}_{p} (.A({port}), .X({net}));\n");
                checks.push((
                    format!("c{k}/{p}"),
                    format!(
                        "c{k}/{p} input ({name}) {} {}",
                        pin.attribute("rise_capacitance").unwrap(),
                        pin.attribute("fall_capacitance").unwrap()
                    ),
                    net.clone(),
                    true,
                ));
            } else {
                body += &format!(" sky130_fd_sc_hd__buf_1 b{k}_{p} (.A({net}), .X({port}));\n");
                let has_arcs = pin.children("timing").next().is_some();
                checks.push((format!("c{k}/{p}"), name.clone(), net.clone(), has_arcs));
            }
            conns.push(format!(".{p}({net})"));
        }
        body += &format!(" {name} c{k} ({});\n", conns.join(", "));
    }
    let inputs: Vec<&String> = ports
        .iter()
        .filter(|p| body.contains(&format!(".A({p})")))
        .collect();
    let outputs: Vec<&String> = ports
        .iter()
        .filter(|p| body.contains(&format!(".X({p})")))
        .collect();
    let v = format!(
        "module top ({});\n input {};\n output {};\n{body}endmodule\n",
        ports.join(", "),
        inputs
            .iter()
            .map(|s| s.as_str())
            .collect::<Vec<_>>()
            .join(", "),
        outputs
            .iter()
            .map(|s| s.as_str())
            .collect::<Vec<_>>()
            .join(", ")
    );
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("top.v"), &v).unwrap();
    let mut script = format!(
        "read_liberty {}\nread_liberty {}\nread_verilog top.v\nlink_design top\nset_input_transition 0.1 [all_inputs]\nset_load 0.01 [all_outputs]\n",
        kit.display(),
        library.display()
    );
    for (pin, expect, net, _) in &checks {
        if expect.contains(" input (") {
            script += &format!("report_net -digits 5 {net}\n");
        } else {
            script += &format!("puts \"== through {pin}\"\nreport_checks -unconstrained -through {pin} -digits 4\n");
        }
    }
    let text = run_tool("sta", &script, &dir);
    println!("{text}");
    assert!(warnings(&text).is_empty(), "sta warnings:\n{text}");
    for (pin, expect, _, flag) in &checks {
        if expect.contains(" input (") {
            // report_net lists the load pin with our library's capacitance (5 digits).
            let caps: Vec<f64> = expect
                .split(' ')
                .rev()
                .take(2)
                .map(|v| v.parse().unwrap())
                .collect();
            let (lo, hi) = (caps[0].min(caps[1]), caps[0].max(caps[1]));
            let line = text
                .lines()
                .find(|l| l.trim_start().starts_with(&format!("{pin} input (")))
                .unwrap_or_else(|| panic!("no load pin {pin}:\n{text}"));
            // OpenSTA prints 5 decimals (lo-hi, or one value when they agree); a value
            // on a rounding boundary (0.0019950) may print either way, so compare the
            // printed numbers with our values to the printed precision.
            let shown = format!("{lo:.5}-{hi:.5}");
            let printed: Vec<f64> = line
                .rsplit(' ')
                .next()
                .unwrap_or_default()
                .split('-')
                .filter_map(|v| v.parse().ok())
                .collect();
            let (plo, phi) = match printed[..] {
                [one] => (one, one),
                [a, b] => (a, b),
                _ => panic!("{pin}: no capacitance in {line:?}"),
            };
            assert!(
                (plo - lo).abs() <= 0.5e-5 + 1e-12 && (phi - hi).abs() <= 0.5e-5 + 1e-12,
                "{pin}: expected capacitance {shown} (rise/fall from our library) in {line:?}"
            );
        } else {
            let section = text
                .split("== through ")
                .find(|s| s.starts_with(pin.as_str()))
                .unwrap();
            assert!(
                section.contains("data arrival time")
                    && section.contains(&format!("{pin} ({expect})")),
                "no path through {pin}:\n{section}"
            );
            if *flag {
                assert!(
                    !section.contains(&format!("Startpoint: {pin}")),
                    "{pin} has arcs but starts the path:\n{section}"
                );
            }
        }
    }
}
