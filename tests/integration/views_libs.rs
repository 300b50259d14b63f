//! CI checks of the committed cell Liberty files (cells/<cell>/<cell>__<corner>.lib, a level
//! shifter's cells/<cell>/<cell>__<corner>_vddl<volts>.lib per VDDL) and the libraries merged
//! from them per corner and per corner and VDDL (as `make libs` writes build/lib/): (a) each
//! cell's tt and ss files (a shifter's at every VDDL there) and pass-gate reports equal
//! freshly regenerated ones; (b) one arc per cell (per shifter and VDDL) re-simulated on the
//! extracted netlist between index points lands within 10 % of the table;
//! (c) a library with one delay table halved fails (b); (d) the committed files are exactly
//! the expected ones, and every merged library and every cell file reads in OpenSTA and
//! OpenROAD without warnings (and in liberty-db), while a garbled or missing copy fails that
//! reading; OpenSTA times a small netlist of our cells at every VDDL and takes a VDDL-domain
//! pin's voltage from the library's voltage_map; (e) merging keeps every value of every cell
//! (liberty-db) and splitting the merged library gives the cell files back; a missing cell
//! file is named. Every cell folder
//! is covered (views_support fails on one without its committed `.lef`); a cell without arcs
//! must be one of pass gates alone and a cell without state arcs one with a single input.
use gatelabs::charz::corner::Corner;
use gatelabs::charz::interpolation::{check_point, segment_midpoint};
use gatelabs::charz::function::{sdf_condition, state_condition, InputState};
use gatelabs::charz::liberty_reader::{state_timing_table, Group};
use gatelabs::charz::procedures::TableKind;
use gatelabs::charz::table::TableSize;
use gatelabs::charz::{CellSpec, CharOptions};
use gatelabs::tool;
use gatelabs::views::cell::PreparedCell;
use gatelabs::views::datasheet_corners;
use gatelabs::views::library::{
    characterize_cells, production_options, write_outputs,
};
use gatelabs::views::cell_libs;
use gatelabs::views::passgate;
use liberty_readback::liberty_db::{Cell, DefaultCtx, Pin};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use std::time::Instant;
use crate::views_support;
use views_support::{every_cell_library, library_cells, merged_lib_dir, merged_library_of, root};

/// The merged per-corner libraries.
fn lib_dir() -> PathBuf {
    merged_lib_dir()
}

fn tmp(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name)
}

struct Fixture {
    build: PathBuf,
    out: PathBuf,
    cells: Vec<PreparedCell>,
}

/// Every cell, built and extracted (views_support::prepared) and characterized at tt and ss (7x7).
fn fixture() -> &'static Fixture {
    static F: OnceLock<Fixture> = OnceLock::new();
    F.get_or_init(|| {
        let prepared = views_support::prepared();
        let build = prepared.build.clone();
        let out = tmp("views_libs_regen/lib");
        let _ = std::fs::remove_dir_all(&out);
        let start = Instant::now();
        let cells = prepared.cells.clone();
        let corners = datasheet_corners();
        let done =
            characterize_cells(&cells, &corners, &production_options(&build, false)).unwrap();
        write_outputs(Some(&out), &cells, &corners, &done).unwrap();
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
fn committed_tt_and_ss_cell_files_equal_regenerated_ones() {
    let f = fixture();
    for corner in datasheet_corners() {
        let mut files = 0;
        for cell in &f.cells {
            let committed_dir = root().join("cells").join(&cell.view.short);
            // A level shifter's files at each VDDL of the corner.
            for file_corner in cell.spec().corners(&[corner]) {
                let committed_path = cell_libs::library_path(&committed_dir, &file_corner);
                let fresh_path = cell_libs::library_path(&f.out.join(&cell.view.short), &file_corner);
                let shown = committed_path.strip_prefix(root()).unwrap().display().to_string();
                let committed = std::fs::read_to_string(&committed_path)
                    .unwrap_or_else(|_| panic!("{shown} is not committed: run make temps"));
                let fresh = std::fs::read_to_string(&fresh_path).unwrap();
                liberty_readback::read_back(&fresh_path);
                assert!(
                    committed == fresh,
                    "{shown} differs from the regenerated one (run make temps): {}",
                    first_difference(&committed, &fresh)
                );
                files += 1;
            }
            if !cell.view.logic.is_plain() {
                let committed = passgate::read_reports(&committed_dir, &corner).unwrap();
                let fresh = passgate::read_reports(&f.out.join(&cell.view.short), &corner).unwrap();
                assert!(!committed.is_empty(), "{} is not committed", cell_libs::passgate_path(&committed_dir, &corner).display());
                assert_eq!(committed, fresh, "{} differs from the regenerated report", cell_libs::passgate_path(&committed_dir, &corner).display());
            }
        }
        println!("{}: {files} cell files of {} cells equal the regenerated ones", corner.name(), f.cells.len());
    }
}

/// Re-simulates `cell_rise` of `input`->`output` at `corner` at the midpoint of index
/// segment (3, 3) of its table, of the arc that holds in side state `when` (None: the default arc).
fn check_at(
    spec: &CellSpec,
    corner: &Corner,
    library: &Path,
    input: &str,
    output: &str,
    when: Option<&InputState>,
    work: &Path,
) -> gatelabs::charz::interpolation::InterpolationCheck {
    let corner = *corner;
    let text = std::fs::read_to_string(library).unwrap();
    let condition = when.map(state_condition);
    let table = state_timing_table(
        &Group::parse(&text).unwrap(),
        &spec.name,
        output,
        input,
        condition.as_deref(),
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
        when,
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

/// A copy of `library` with the `cell_rise` values of `cell`'s arc in side state `when`
/// halved (None: the first arc, a default one).
fn halve_delay(library: &Path, cell: &str, when: Option<&InputState>, out: &Path) -> PathBuf {
    let text = std::fs::read_to_string(library).unwrap();
    let mut start = text.find(&format!("cell (\"{cell}\")")).unwrap();
    if let Some(side) = when {
        // sdf_cond appears only in timing groups, so it finds the arc and not a leakage state.
        start += text[start..].find(&format!("sdf_cond : \"{}\"", sdf_condition(side))).unwrap();
    }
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

/// Re-simulates `cell_rise` of `input`->`output` (in side state `when`, None: the default arc)
/// at `corner` against `library`: within 10 % of the table, while a copy of `library` with that
/// table halved fails.
fn holds_and_a_halved_copy_fails(
    spec: &CellSpec,
    corner: &Corner,
    library: &Path,
    (input, output): (&str, &str),
    when: Option<&InputState>,
    work: &Path,
) {
    let c = check_at(spec, corner, library, input, output, when, &work.join("check"));
    let state = when.map_or("default arc".to_string(), |s| format!("when {}", state_condition(s)));
    println!(
        "{} {input}->{output} {state} at {}: cell_rise at ({:.4} ns, {:.5} pF): table {:.5} ns, simulated {:.5} ns, error {:.2} %",
        spec.name,
        corner.name(),
        c.slew_ns,
        c.load_pf,
        c.interpolated,
        c.simulated,
        100.0 * c.relative_error()
    );
    assert!(c.passes(), "{c:?}");
    let damaged = halve_delay(library, &spec.name, when, &work.join("damaged").join(library.file_name().unwrap()));
    let d = c.against(spec, &damaged, input, output, when).unwrap();
    println!("  halved copy: error {:.1} %", 100.0 * d.relative_error());
    assert!(!d.passes(), "a halved delay passed: {d:?}");
}

/// Whether every output of `cell` is a pass gate (three-state in its Verilog model): such a
/// cell has no timing arcs, and its pass-gate reports stand in for them.
fn only_pass_gate_outputs(cell: &PreparedCell) -> bool {
    cell.view.logic.outputs.iter().all(|o| o.three_state.is_some())
}

/// The outputs of `cell`'s committed pass-gate report at `corner`, and its outputs, both sorted.
fn pass_gate_report_outputs(cell: &PreparedCell, corner: &Corner) -> (Vec<String>, Vec<String>) {
    let reports = passgate::read_reports(&root().join("cells").join(&cell.view.short), corner).unwrap();
    let mut reported: Vec<String> = reports.iter().map(|r| r.path.output.clone()).collect();
    let mut outputs: Vec<String> = cell.view.logic.outputs.iter().map(|o| o.name.clone()).collect();
    reported.sort();
    outputs.sort();
    (reported, outputs)
}

#[test]
fn one_arc_per_cell_resimulated_lands_within_ten_percent_and_a_halved_delay_fails() {
    let f = fixture();
    for cell in &f.cells {
        let spec = cell.spec();
        // A level shifter at every VDDL of tt, from the library of that VDDL.
        for corner in spec.corners(&[Corner::typical()]) {
            let library = merged_library_of(&cell.view.sources.dir, &corner);
            match first_arc(&library, &spec.name) {
                Some((input, output)) => {
                    holds_and_a_halved_copy_fails(&spec, &corner, &library, (&input, &output), None, &f.build.join("tt"));
                }
                None => {
                    // No arc: legitimate only for a cell whose every output is a pass gate, and then
                    // its committed tt pass-gate report (regenerated and compared in
                    // committed_tt_and_ss_cell_files_equal_regenerated_ones) covers every output.
                    assert!(only_pass_gate_outputs(cell), "{} drives an output plainly but has no arc in {}", spec.name, library.display());
                    let (reported, outputs) = pass_gate_report_outputs(cell, &corner);
                    assert_eq!(reported, outputs, "{}: outputs in its committed tt pass-gate report", spec.name);
                    println!("{}: no arcs, every output a pass gate ({outputs:?}), each in its tt pass-gate report", spec.name);
                }
            }
        }
    }
}

fn run_tool(program: &str, script: &str, dir: &Path) -> String {
    std::fs::create_dir_all(dir).unwrap();
    let path = dir.join(format!("{program}.tcl"));
    std::fs::write(&path, script).unwrap();
    let run = tool::run(
        program,
        &["-no_splash", "-exit", path.to_str().unwrap()],
        dir,
    )
    .unwrap();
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

/// The Liberty files a reading session loads, and how many cells it must then find in the
/// libraries whose names match each pattern (OpenSTA's `get_lib_cells <pattern>/*`).
struct Reading {
    files: Vec<PathBuf>,
    counts: Vec<(String, usize)>,
}

/// `program` (sta or openroad) reads `r.files` in one session: Ok when it printed no warning
/// or error and found every count; else what it printed. Every file is also read by liberty-db
/// (a parse error, or an attribute it does not know, is an Err), so that a garbled number
/// OpenSTA reads past (`50.0x00` in a header) does not pass either.
fn read_whole(program: &str, r: &Reading, dir: &Path) -> Result<(), String> {
    let mut script = String::new();
    for f in &r.files {
        script += &format!("read_liberty {}\n", f.display());
    }
    for (pattern, _) in &r.counts {
        script += &format!("puts \"CELLS {pattern} [llength [get_lib_cells {pattern}/*]]\"\n");
    }
    let text = run_tool(program, &script, dir);
    let problems = warnings(&text);
    if !problems.is_empty() {
        return Err(format!("{program}: {}", problems.join("\n")));
    }
    for (pattern, count) in &r.counts {
        if !text.contains(&format!("CELLS {pattern} {count}\n")) {
            return Err(format!("{program}: not {count} cells in {pattern}:\n{text}"));
        }
    }
    for f in &r.files {
        let text = std::fs::read_to_string(f).map_err(|e| format!("{}: {e}", f.display()))?;
        let lib = liberty_readback::parse(&text).map_err(|e| format!("liberty-db cannot read {}: {e}", f.display()))?;
        let unknown = liberty_readback::unknown_attributes(&lib);
        if !unknown.is_empty() {
            return Err(format!("{}: attributes liberty-db does not know: {unknown:?}", f.display()));
        }
    }
    Ok(())
}

/// For `base` (a corner without VDDL): the merged libraries (the corner's and each of its
/// VDDL's) and the committed cell files (every one-supply cell's of the corner, every level
/// shifter's at each VDDL), each set with the cells its libraries must hold.
fn readings(base: &Corner) -> [Reading; 2] {
    let cells = library_cells();
    let shifters: Vec<&PathBuf> = cells.iter().filter(|d| cell_libs::has_low_supply(d).unwrap()).collect();
    let plain = cells.len() - shifters.len();
    let lows = base.low_supply_corners();
    let mut merged = Reading { files: vec![lib_dir().join(base.library_file_name())], counts: vec![(base.library_name(), plain)] };
    let mut each = Reading { files: Vec::new(), counts: vec![(format!("gatelabs__*__{}", base.name()), plain)] };
    for low in &lows {
        merged.files.push(lib_dir().join(low.library_file_name()));
        merged.counts.push((low.library_name(), cells.len()));
        each.counts.push((format!("gatelabs__*__{}", low.name()), shifters.len()));
    }
    for d in &cells {
        for c in cell_libs::cell_corners(d, &[*base]).unwrap() {
            each.files.push(cell_libs::library_path(d, &c));
        }
    }
    [merged, each]
}

/// cells/ holds exactly the Liberty files the cells need: each cell's at the nine corners, a
/// level shifter's at every corner and VDDL instead; a missing file and a stray one (a
/// shifter's file of a corner alone, numbers of VDDL = VPWR) are named.
#[test]
fn the_committed_liberty_files_are_exactly_the_cells_corners() {
    let mut expected: Vec<PathBuf> = Vec::new();
    let mut found: Vec<PathBuf> = Vec::new();
    for d in library_cells() {
        for c in cell_libs::cell_corners(&d, &Corner::all()).unwrap() {
            expected.push(cell_libs::library_path(&d, &c));
        }
        for e in std::fs::read_dir(&d).unwrap() {
            let path = e.unwrap().path();
            if path.extension().is_some_and(|x| x == "lib") {
                found.push(path);
            }
        }
    }
    expected.sort();
    found.sort();
    let missing: Vec<&PathBuf> = expected.iter().filter(|p| !found.contains(p)).collect();
    let stray: Vec<&PathBuf> = found.iter().filter(|p| !expected.contains(p)).collect();
    assert!(missing.is_empty() && stray.is_empty(), "missing: {missing:?}\nnot expected: {stray:?}");
    let shifters = library_cells().iter().filter(|d| cell_libs::has_low_supply(d).unwrap()).count();
    println!("{} Liberty files under cells/, {shifters} level shifters at {} corner-VDDL pairs each", found.len(), cell_libs::cell_corners(&root().join("cells/lsup_1"), &Corner::all()).unwrap().len());
}

#[test]
fn every_library_reads_in_opensta_and_openroad_without_warnings() {
    let dir = tmp("views_libs/read");
    let mut files = 0;
    for corner in Corner::all() {
        // The merged libraries, then all the cell files of the corner in one session (their
        // library names differ, so they load side by side).
        for (what, reading) in ["merged", "cell files"].iter().zip(readings(&corner)) {
            for program in ["sta", "openroad"] {
                if let Err(e) = read_whole(program, &reading, &dir) {
                    panic!("{} ({what}): {e}", corner.name());
                }
            }
            files += reading.files.len();
            println!("{} {what}: {} files, {:?}, read by sta, openroad and liberty-db without warnings", corner.name(), reading.files.len(), reading.counts);
        }
    }
    println!("{files} Liberty files read");
}

/// The reading above fails on a copy of a committed file that is cut short, has a brace
/// removed, a table's values renamed or a number garbled (in a table, where OpenSTA warns, and
/// in the header, where only liberty-db sees it), and on a file that is not there.
#[test]
fn a_garbled_or_missing_library_file_fails_the_reading() {
    let dir = tmp("views_libs/garbled");
    std::fs::create_dir_all(&dir).unwrap();
    let source = cell_libs::library_path(&root().join("cells/lsup_1"), &Corner::typical().with_low_volts(1.0));
    let text = std::fs::read_to_string(&source).unwrap();
    let name = Corner::typical().with_low_volts(1.0);
    let reading = |file: &Path| Reading { files: vec![file.to_path_buf()], counts: vec![(format!("gatelabs__lsup_1__{}", name.name()), 1)] };
    read_whole("sta", &reading(&source), &dir).unwrap();
    let first_table_number = {
        let at = text.find("values (\"").unwrap() + "values (\"".len();
        at + text[at..].find(',').unwrap()
    };
    let garbled: [(&str, String); 5] = [
        ("cut at half", text[..text.len() / 2].to_string()),
        ("a closing brace removed", text.replacen("\n    }\n", "\n", 1)),
        ("a table's values renamed", text.replacen("values (", "valuse (", 1)),
        ("a table number garbled", format!("{}x{}", &text[..first_table_number], &text[first_table_number..])),
        ("a header number garbled", text.replacen("input_threshold_pct_rise : 50.000;", "input_threshold_pct_rise : 50.0x00;", 1)),
    ];
    for (what, copy) in &garbled {
        assert_ne!(copy, &text, "{what}: the copy is not changed");
        let path = dir.join(format!("{}.lib", what.replace(' ', "_").replace('\'', "")));
        std::fs::write(&path, copy).unwrap();
        for program in ["sta", "openroad"] {
            let e = read_whole(program, &reading(&path), &dir).expect_err(what);
            println!("{what} ({program}): {}", e.lines().next().unwrap_or_default());
        }
    }
    let gone = dir.join("not_there.lib");
    let e = read_whole("sta", &reading(&gone), &dir).expect_err("a missing file");
    println!("missing file: {e}");
}

/// Paths (`a/b/3/c`) of the leaves where two JSON values differ.
fn json_differences(path: &str, a: &serde_json::Value, b: &serde_json::Value, out: &mut Vec<String>) {
    use serde_json::Value;
    match (a, b) {
        (Value::Object(x), Value::Object(y)) => {
            for k in x.keys().chain(y.keys().filter(|k| !x.contains_key(*k))) {
                json_differences(&format!("{path}/{k}"), x.get(k).unwrap_or(&Value::Null), y.get(k).unwrap_or(&Value::Null), out);
            }
        }
        (Value::Array(x), Value::Array(y)) if x.len() == y.len() => {
            for (k, (p, q)) in x.iter().zip(y).enumerate() {
                json_differences(&format!("{path}/{k}"), p, q, out);
            }
        }
        _ if a != b => out.push(format!("{path}: {a} vs {b}")),
        _ => {}
    }
}

/// Every value (area, leakage, pg_pins, pins, arcs, every table) where `cell` read by
/// liberty-db from `merged` differs from the same cell read from `alone`; empty when equal.
fn cell_value_differences(merged: &liberty_readback::Lib, alone: &liberty_readback::Lib, cell: &str) -> Vec<String> {
    match (liberty_readback::cell_json(merged, cell), liberty_readback::cell_json(alone, cell)) {
        (Some(a), Some(b)) => {
            let mut out = Vec::new();
            json_differences(cell, &a, &b, &mut out);
            out
        }
        (a, b) => vec![format!("{cell}: in merged {}, in its own file {}", a.is_some(), b.is_some())],
    }
}

/// merge(cell files) keeps every value: liberty-db reads each cell from the merged library
/// and from its own file alike; the merged header keeps each file's units and conditions;
/// splitting the merged library gives the committed files back byte for byte. A cell file
/// with one table value changed shows up as a difference.
#[test]
fn merged_libraries_hold_every_value_of_the_cell_files_and_split_back_into_them() {
    let cells = library_cells();
    let mut compared = 0;
    // Every merged library: the nine of the corners, then each corner's of each VDDL.
    for corner in cell_libs::library_corners() {
        let merged_path = lib_dir().join(corner.library_file_name());
        let merged_text = std::fs::read_to_string(&merged_path).unwrap();
        let merged = liberty_readback::read_back(&merged_path);
        let groups = cell_libs::split(&merged_text, &corner, &merged_path).unwrap();
        // A corner's library holds the cells of one supply, a VDDL's every cell.
        let held: Vec<&PathBuf> = cells.iter().filter(|d| corner.low_volts.is_some() || !cell_libs::has_low_supply(d).unwrap()).collect();
        assert_eq!(groups.len(), held.len(), "{}", merged_path.display());
        assert_eq!(cell_libs::merged_text(&corner, &groups).unwrap(), merged_text, "merge(split(merged)) is not the merged library");
        let base_groups = (corner.low_volts.is_some()).then(|| {
            let base = corner.without_low_volts();
            let path = lib_dir().join(base.library_file_name());
            cell_libs::split(&std::fs::read_to_string(&path).unwrap(), &base, &path).unwrap()
        });
        for (dir, group) in held.into_iter().zip(&groups) {
            let short = dir.file_name().unwrap().to_string_lossy().into_owned();
            if !cell_libs::has_low_supply(dir).unwrap() {
                if let Some(base) = &base_groups {
                    // A cell of one supply in a VDDL's library: its group as in the corner's own
                    // library (compared with its file there).
                    let same = base.iter().find(|g| g.name == group.name).unwrap_or_else(|| panic!("{} not in the corner's library", group.name));
                    assert!(same.text == group.text, "{} in {} is not as in the corner's library", group.name, merged_path.display());
                    continue;
                }
            }
            let path = cell_libs::library_path(dir, &corner);
            let committed = std::fs::read_to_string(&path).unwrap();
            assert!(
                cell_libs::cell_library_text(&short, &corner, group).unwrap() == committed,
                "splitting {} does not give {} back",
                merged_path.display(),
                path.display()
            );
            let alone = liberty_readback::read_back(&path);
            let header = |l: &liberty_readback::Lib| format!(
                "{:?} {:?} {:?} {:?} {:?} {:?} {:?} {:?} {:?} {:?}",
                l.time_unit, l.voltage_unit, l.current_unit, l.capacitive_load_unit, l.leakage_power_unit,
                l.nom_process, l.nom_temperature, l.nom_voltage, l.default_operating_conditions, l.operating_conditions.iter().map(|o| o.name.clone()).collect::<Vec<_>>()
            );
            assert_eq!(header(&merged), header(&alone), "{} header facts", path.display());
            let diff = cell_value_differences(&merged, &alone, &group.name);
            assert!(diff.is_empty(), "{} and {} differ:\n{}", merged_path.display(), path.display(), diff.join("\n"));
            compared += 1;
        }
    }
    println!("{compared} cell files: every value equal in the merged libraries, split back byte for byte");
    // Damaged copy: the first cell_rise value of the tt file of the first cell with arcs, changed.
    let corner = Corner::typical();
    let merged = liberty_readback::read_back(&lib_dir().join(corner.library_file_name()));
    let (dir, text) = cells
        .iter()
        .map(|d| (d, std::fs::read_to_string(cell_libs::library_path(d, &corner)).unwrap()))
        .find(|(_, t)| t.contains("cell_rise ("))
        .expect("some cell has a cell_rise table");
    let values = text.find("cell_rise (").unwrap();
    let start = values + text[values..].find("values (\"").unwrap() + "values (\"".len();
    let end = start + text[start..].find(',').unwrap();
    let bumped: f64 = text[start..end].trim().parse::<f64>().unwrap() + 0.001;
    let damaged = tmp("views_libs/damaged_value").join(dir.file_name().unwrap());
    std::fs::create_dir_all(&damaged).unwrap();
    let damaged_path = cell_libs::library_path(&damaged, &corner);
    std::fs::write(&damaged_path, format!("{}{bumped}{}", &text[..start], &text[end..])).unwrap();
    let name = format!("gatelabs__{}", dir.file_name().unwrap().to_string_lossy());
    let diff = cell_value_differences(&merged, &liberty_readback::read_back(&damaged_path), &name);
    println!("damaged copy: {diff:?}");
    assert!(diff.len() == 1 && diff[0].contains("cell_rise"), "one changed table value must show as one difference: {diff:?}");
}

/// A cell folder without one corner's file, or a level shifter's folder without one VDDL's,
/// makes the merge fail naming that file; the same folders complete merge, writing the
/// corners' libraries and their VDDL's.
#[test]
fn a_cell_folder_missing_a_corners_file_is_named_by_the_merge() {
    let root_dir = tmp("views_libs/missing_corner");
    let _ = std::fs::remove_dir_all(&root_dir);
    let corners = Corner::all();
    let mut copies = Vec::new();
    // Two cells of one supply and a level shifter, each with its CDL (which says which it is).
    let shifter = library_cells().into_iter().find(|d| cell_libs::has_low_supply(d).unwrap()).expect("a level shifter");
    let plain = library_cells().into_iter().filter(|d| !cell_libs::has_low_supply(d).unwrap()).take(2);
    for dir in plain.chain([shifter]) {
        let short = dir.file_name().unwrap().to_string_lossy().into_owned();
        let copy = root_dir.join("cells").join(&short);
        std::fs::create_dir_all(&copy).unwrap();
        std::fs::copy(dir.join(format!("{short}.cdl")), copy.join(format!("{short}.cdl"))).unwrap();
        for c in cell_libs::cell_corners(&dir, &corners).unwrap() {
            std::fs::copy(cell_libs::library_path(&dir, &c), cell_libs::library_path(&copy, &c)).unwrap();
        }
        copies.push(copy);
    }
    let written = cell_libs::merge(&copies, &corners, &root_dir.join("complete")).unwrap();
    let lows: usize = corners.iter().map(|c| c.low_supply_corners().len()).sum();
    assert_eq!(written.len(), corners.len() + lows, "{written:?}");
    let low = corners[4].low_supply_corners()[0];
    for gone in [cell_libs::library_path(&copies[1], &corners[4]), cell_libs::library_path(&copies[2], &low)] {
        let kept = root_dir.join("kept.lib");
        std::fs::rename(&gone, &kept).unwrap();
        let out = root_dir.join("damaged");
        let e = format!("{:#}", cell_libs::merge(&copies, &corners, &out).unwrap_err());
        println!("{e}");
        assert!(e.contains(&gone.display().to_string()) && e.contains("1 cell Liberty files are missing"), "{e}");
        assert!(!out.join(corners[0].library_file_name()).exists(), "a failed merge wrote a library");
        std::fs::rename(&kept, &gone).unwrap();
    }
    // Level shifters alone merge into their VDDL's libraries only.
    let alone = cell_libs::merge(&copies[2..], &[Corner::typical()], &root_dir.join("alone")).unwrap();
    let names: Vec<String> = Corner::typical().low_supply_corners().iter().map(Corner::library_file_name).collect();
    assert_eq!(alone.iter().map(|p| p.file_name().unwrap().to_string_lossy().into_owned()).collect::<Vec<_>>(), names);
}

/// OpenSTA times a netlist of every cell at tt, from the library of every VDDL (each holds every cell).
#[test]
fn opensta_times_a_netlist_of_our_cells() {
    for low in Corner::typical().low_supply_corners() {
        let library = lib_dir().join(low.library_file_name());
        times_a_netlist_of_our_cells(&library, &tmp(&format!("views_libs/sta_{}", low.name())));
    }
}

/// Every covered cell in one netlist timed by OpenSTA from `library`: each input's load is the
/// library's capacitance and each output has a path through it.
fn times_a_netlist_of_our_cells(library: &Path, dir: &Path) {
    let dir = dir.to_path_buf();
    let library = library.to_path_buf();
    let lib = Group::parse(&std::fs::read_to_string(&library).unwrap()).unwrap();
    let kit =
        tool::sky130a().join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    // Every covered cell: each input driven by a kit buffer from a port, each output into a kit buffer to a port.
    let mut ports = Vec::new();
    let mut body = String::new();
    let mut checks = Vec::new();
    for (k, dir_) in library_cells().iter().enumerate() {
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

/// The first arc of `cell` in `library` that holds in one side state: (input, output, state).
fn first_state_arc(library: &Path, cell: &str) -> Option<(String, String, InputState)> {
    let lib = liberty_readback::read_back(library);
    let c = lib.cell.iter().find(|c| c.name == cell)?;
    c.pin.iter().find_map(|p| {
        let t = p.timing.iter().find(|t| t.when.is_some())?;
        let cond = t.sdf_cond.as_ref()?.to_string().trim_matches('"').to_string();
        // sdf_cond is `A == 1'b1 && B == 1'b0`: read the state back from it.
        let state: InputState = cond
            .split("&&")
            .map(|term| {
                let (pin, v) = term.split_once("==").unwrap();
                (pin.trim().to_string(), v.trim() == "1'b1")
            })
            .collect();
        Some((t.related_pin.to_string(), p.name.clone(), state))
    })
}

/// ss at -40 C was never re-simulated by CI before the state-dependent arcs: one state arc per
/// cell there, against the same state alone, and a copy with that state's delay halved fails.
/// A cell without state arcs is checked there too: a one-input cell (a level shifter's
/// A -> X) on its only arc, a cell of pass gates alone by its pass-gate test re-run.
#[test]
fn one_state_dependent_arc_per_cell_resimulated_at_ss_n40c_and_a_halved_one_fails() {
    let f = fixture();
    let base = Corner::new(gatelabs::charz::corner::Process::Ss, -40.0);
    let work = f.build.join("ss_n40");
    let mut state_arcs = 0;
    for cell in &f.cells {
        let spec = cell.spec();
        // A level shifter at its lowest VDDL, where it is slowest.
        let corner = spec.corners(&[base])[0];
        let library = merged_library_of(&cell.view.sources.dir, &corner);
        if let Some((input, output, state)) = first_state_arc(&library, &spec.name) {
            holds_and_a_halved_copy_fails(&spec, &corner, &library, (&input, &output), Some(&state), &work);
            state_arcs += 1;
        } else if only_pass_gate_outputs(cell) {
            let fresh = passgate::test_cell(cell, &corner, &work.join("passgate")).unwrap();
            let fresh_dir = work.join("passgate_reports").join(&cell.view.short);
            passgate::write_reports(&fresh_dir, &corner, &fresh).unwrap();
            let committed_dir = root().join("cells").join(&cell.view.short);
            let committed = passgate::read_reports(&committed_dir, &corner).unwrap();
            let (reported, outputs) = pass_gate_report_outputs(cell, &corner);
            assert_eq!(reported, outputs, "{}: outputs in its committed {} pass-gate report", spec.name, corner.name());
            assert_eq!(committed, passgate::read_reports(&fresh_dir, &corner).unwrap(), "{}: the pass-gate test at {} re-run", spec.name, corner.name());
            println!("{}: no arcs; its pass-gate test at {} re-run equals the committed report", spec.name, corner.name());
        } else {
            // No side state to depend on only with a single independent input.
            assert_eq!(cell.view.logic.inputs.len(), 1, "{} has inputs {:?} but no state arc in {}", spec.name, cell.view.logic.inputs, library.display());
            let arc = first_arc(&library, &spec.name).unwrap_or_else(|| panic!("{}: no arc in {}", spec.name, library.display()));
            holds_and_a_halved_copy_fails(&spec, &corner, &library, (&arc.0, &arc.1), None, &work);
        }
    }
    assert!(state_arcs > 0, "no cell has a state-dependent arc");
}

/// Every merged library (each corner's, each corner's of each VDDL) read by liberty-db: the
/// kit's units, thresholds and delay model; each cell the kit's pg_pins; each pin the
/// attributes the kit's mux2i_1 pins carry; no transition within the limits above
/// max_transition in a cell file docs/unmet.md does not state as a miss, and a miss in every
/// file it states (lsdn_1 at ss -40 C, VDDL 1.0 V, whose X rises in 5.09 ns at the smallest
/// load and slew).
#[test]
fn every_library_reads_back_in_liberty_db_with_the_kits_structure() {
    let kit_path = tool::sky130a().join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let kit = liberty_readback::parse(&std::fs::read_to_string(&kit_path).unwrap()).unwrap();
    let kit_cell = kit.cell.iter().find(|c| c.name == "sky130_fd_sc_hd__mux2i_1").unwrap();
    let pg = |c: &Cell<DefaultCtx>| {
        let mut v: Vec<String> = c.pg_pin.iter().map(|p| format!("{} {:?} {}", p.name, p.pg_type, p.voltage_name)).collect();
        v.sort();
        v
    };
    let present = |p: &Pin<DefaultCtx>| {
        [
            ("capacitance", p.capacitance.is_some()),
            ("max_transition", p.max_transition.is_some()),
            ("max_capacitance", p.max_capacitance.is_some()),
            ("function", p.function.is_some()),
            ("related_power_pin", !p.related_power_pin.is_empty()),
            ("related_ground_pin", !p.related_ground_pin.is_empty()),
        ]
        .iter()
        .filter(|x| x.1)
        .map(|x| x.0)
        .collect::<Vec<_>>()
    };
    let kit_input = present(kit_cell.pin.iter().find(|p| p.name == "A0").unwrap());
    let kit_output = present(kit_cell.pin.iter().find(|p| p.name == "Y").unwrap());
    let mut missed_files: Vec<String> = Vec::new();
    for corner in cell_libs::library_corners() {
        let path = lib_dir().join(corner.library_file_name());
        let ours = liberty_readback::read_back(&path);
        let name = corner.library_file_name();
        let units = |l: &liberty_readback::Lib| {
            format!(
                "{:?} {:?} {:?} {:?} {:?} {:?} {:?}",
                l.time_unit, l.voltage_unit, l.current_unit, l.capacitive_load_unit, l.pulling_resistance_unit, l.leakage_power_unit, l.delay_model
            )
        };
        assert_eq!(units(&ours), units(&kit), "{name}: units");
        let thresholds = |l: &liberty_readback::Lib| {
            [
                l.input_threshold_pct_rise, l.input_threshold_pct_fall, l.output_threshold_pct_rise, l.output_threshold_pct_fall,
                l.slew_lower_threshold_pct_rise, l.slew_lower_threshold_pct_fall, l.slew_upper_threshold_pct_rise, l.slew_upper_threshold_pct_fall,
            ]
        };
        assert_eq!(thresholds(&ours), thresholds(&kit), "{name}: thresholds");
        let mut state_arcs = 0;
        for cell in ours.cell.iter() {
            // A cell with a VDDL supply (docs/m3.md) adds it as a second primary power and,
            // with its VPWR wells tapped inside the cell, has no VPB body pin.
            let mut want = pg(kit_cell);
            let have = pg(cell);
            if have.iter().any(|p| p.starts_with("VDDL ")) {
                want.retain(|p| !p.starts_with("VPB ") || have.iter().any(|h| h.starts_with("VPB ")));
                want.push("VDDL PrimaryPower VDDL".to_string());
                want.sort();
            }
            assert_eq!(have, want, "{name} {}: pg_pins", cell.name);
            for pin in cell.pin.iter() {
                let input = pin.timing.is_empty() && pin.max_capacitance.is_none();
                let have = present(pin);
                let want = if input { &kit_input } else { &kit_output };
                for a in want {
                    // A pass-gate output has no function of its own (three_state instead).
                    if *a == "function" && pin.three_state.is_some() {
                        continue;
                    }
                    assert!(have.contains(a), "{name} {}/{}: no {a} (the kit's pin has it)", cell.name, pin.name);
                }
                state_arcs += pin.timing.iter().filter(|t| t.when.is_some() && t.sdf_cond.is_some()).count();
            }
        }
        // A transition above max_transition within the limits is a miss of its cell's file,
        // which docs/unmet.md must state (checked below, both ways).
        let violations = liberty_readback::transition_violations(&ours);
        for cell in ours.cell.iter().filter(|c| violations.iter().any(|v| v.starts_with(&format!("{}/", c.name)))) {
            let short = cell.name.strip_prefix("gatelabs__").unwrap();
            let dir = root().join("cells").join(short);
            let file_corner = if cell_libs::has_low_supply(&dir).unwrap() { corner } else { corner.without_low_volts() };
            let file = format!("cells/{short}/{}", cell_libs::library_path(&dir, &file_corner).file_name().unwrap().to_string_lossy());
            let mine: Vec<&String> = violations.iter().filter(|v| v.starts_with(&format!("{}/", cell.name))).collect();
            println!("{name}: {} transitions above max_transition within the limits of {}, first: {}", mine.len(), cell.name, mine[0]);
            if !missed_files.contains(&file) {
                missed_files.push(file);
            }
        }
        println!("{name}: read by liberty-db, kit units/thresholds/pg_pins, {state_arcs} state arcs");
    }
    missed_files.sort();
    let unmet = std::fs::read_to_string(root().join("docs/unmet.md")).unwrap();
    assert_eq!(missed_files, declared_transition_misses(&unmet), "cell files with a transition above max_transition within their limits, against those docs/unmet.md states");
}

/// The cell Liberty files (`cells/<cell>/<file>.lib`) that rows of docs/unmet.md whose goal is
/// about max_transition name in their `where` column, sorted.
fn declared_transition_misses(unmet: &str) -> Vec<String> {
    let mut files: Vec<String> = unmet
        .lines()
        .filter_map(|l| {
            let cells: Vec<&str> = l.trim().strip_prefix('|')?.strip_suffix('|')?.split('|').map(str::trim).collect();
            (cells.len() == 4 && cells[0].contains("max_transition")).then(|| cells[2].to_string())
        })
        .flat_map(|place| place.split([',', ' ']).filter(|w| w.starts_with("cells/") && w.ends_with(".lib")).map(str::to_string).collect::<Vec<_>>())
        .collect();
    files.sort();
    files.dedup();
    files
}

#[test]
fn a_transition_miss_is_read_from_the_unmet_lists_rows_about_max_transition() {
    let unmet = "| goal | measured | where | why |\n|---|---|---|---|\n\
        | b_1 within max_transition (docs/spec.toml `max_transition`) | 5 ns | cells/b_1/b_1__tt_027C_1v80.lib, docs/liberty.md | slow |\n\
        | a_1 max_capacitance at every corner | small | cells/a_1/a_1__tt_027C_1v80.lib | glitch |\n\
        | a_1 within max_transition | 2 ns | cells/a_1/a_1__ss_n40C_1v60.lib cells/a_1/a_1__ss_027C_1v60.lib | cold |\n";
    assert_eq!(
        declared_transition_misses(unmet),
        ["cells/a_1/a_1__ss_027C_1v60.lib", "cells/a_1/a_1__ss_n40C_1v60.lib", "cells/b_1/b_1__tt_027C_1v80.lib"]
    );
}

/// The transition check sees a library whose max_capacitance was raised to the largest load.
#[test]
fn a_max_capacitance_raised_to_the_largest_load_fails_the_transition_check() {
    let corner = Corner::new(gatelabs::charz::corner::Process::Ss, 125.0);
    let path = lib_dir().join(corner.library_file_name());
    let text = std::fs::read_to_string(&path).unwrap();
    let lib = liberty_readback::read_back(&path);
    let mut damaged = text.clone();
    for cell in lib.cell.iter() {
        for pin in cell.pin.iter().filter(|p| !p.timing.is_empty()) {
            let largest = pin.timing.iter().filter_map(|t| t.rise_transition.as_ref()).flat_map(|t| t.index_2.clone()).fold(0.0, f64::max);
            let line = format!("max_capacitance : {};", gatelabs::charz::liberty::number(pin.max_capacitance.unwrap()));
            assert!(damaged.contains(&line), "{line} not in {}", path.display());
            damaged = damaged.replacen(&line, &format!("max_capacitance : {largest};"), 1);
        }
    }
    let out = tmp("views_libs/damaged_max_cap.lib");
    std::fs::create_dir_all(out.parent().unwrap()).unwrap();
    std::fs::write(&out, damaged).unwrap();
    let violations = liberty_readback::transition_violations(&liberty_readback::read_back(&out));
    println!("{} violations, first: {:?}", violations.len(), violations.first());
    assert!(!violations.is_empty(), "raising max_capacitance to the largest load was not seen");
}

/// OpenSTA reads the state arcs and picks them: with the side inputs held by
/// set_case_analysis, each arc's delay is that state's table, not the default arc's.
#[test]
fn opensta_picks_the_state_arc_under_case_analysis() {
    let library = every_cell_library(&Corner::typical());
    let lib = liberty_readback::read_back(&library);
    let (slew, load) = (0.1, 0.01);
    let dir = tmp("views_libs/sta_states");
    std::fs::create_dir_all(&dir).unwrap();
    let mut checked = 0;
    for cell_dir in library_cells() {
        let short = cell_dir.file_name().unwrap().to_string_lossy().into_owned();
        let name = format!("gatelabs__{short}");
        let cell = lib.cell.iter().find(|c| c.name == name).unwrap();
        let pins: Vec<String> = cell.pin.iter().map(|p| p.name.clone()).collect();
        let inputs: Vec<&String> = pins.iter().filter(|p| cell.pin.iter().any(|x| &x.name == *p && x.timing.is_empty() && x.max_capacitance.is_none())).collect();
        let outputs: Vec<&String> = pins.iter().filter(|p| !inputs.contains(p)).collect();
        let v = format!(
            "module top ({});\n input {};\n output {};\n {name} u ({});\nendmodule\n",
            pins.join(", "),
            inputs.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", "),
            outputs.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", "),
            pins.iter().map(|p| format!(".{p}({p})")).collect::<Vec<_>>().join(", ")
        );
        std::fs::write(dir.join(format!("{short}.v")), v).unwrap();
        let mut script = format!(
            "read_liberty {}\nread_verilog {short}.v\nlink_design top\nset_input_transition {slew} [all_inputs]\nset_load {load} [all_outputs]\n",
            library.display()
        );
        let mut expected = Vec::new();
        for pin in cell.pin.iter() {
            for t in pin.timing.iter() {
                let related = t.related_pin.to_string();
                let side: Vec<(String, bool)> = match &t.sdf_cond {
                    Some(c) => c
                        .to_string()
                        .trim_matches('"')
                        .split("&&")
                        .map(|term| {
                            let (p, v) = term.split_once("==").unwrap();
                            (p.trim().to_string(), v.trim() == "1'b1")
                        })
                        .collect(),
                    None => Vec::new(),
                };
                for (edge, table) in [("rise", &t.cell_rise), ("fall", &t.cell_fall)] {
                    let want = table.as_ref().unwrap().lookup(&slew, &load).unwrap();
                    let when = t.sdf_cond.as_ref().map_or("default".to_string(), |c| c.to_string().replace('"', ""));
                    let tag = format!("{related}->{} {edge} when {when}", pin.name);
                    script += &format!("puts \"@@ {tag}\"\n");
                    for (p, v) in &side {
                        script += &format!("set_case_analysis {} [get_ports {p}]\n", u8::from(*v));
                    }
                    script += &format!("report_checks -unconstrained -from [get_ports {related}] -{edge}_to [get_ports {}] -digits 5\n", pin.name);
                    for (p, _) in &side {
                        script += &format!("unset_case_analysis [get_ports {p}]\n");
                    }
                    expected.push((tag, want, t.when.is_none()));
                }
            }
        }
        if expected.is_empty() {
            // No arc to time: legitimate only when every output is a pass gate (three-state).
            let pass_gates = outputs.iter().all(|o| cell.pin.iter().any(|p| &p.name == *o && p.three_state.is_some()));
            assert!(pass_gates, "{name} drives an output plainly but has no arc in {}", library.display());
            println!("{name}: no arcs, every output a pass gate");
            continue;
        }
        let text = run_tool("sta", &script, &dir);
        assert!(warnings(&text).is_empty(), "sta warnings:\n{text}");
        for (tag, want, default) in &expected {
            let section = text.split("@@ ").find(|s| s.starts_with(tag.as_str())).unwrap_or_else(|| panic!("no report for {tag}:\n{text}"));
            let arrival: f64 = section
                .lines()
                .find(|l| l.contains("data arrival time"))
                .unwrap_or_else(|| panic!("no path for {tag}:\n{section}"))
                .split_whitespace()
                .next()
                .unwrap()
                .parse()
                .unwrap();
            println!("{name} {tag}: sta {arrival:.5} ns, table {want:.5} ns");
            if *default {
                // Without case analysis STA takes the worst arc, which is the default arc.
                assert!((arrival - want).abs() < 2e-5, "{name} {tag}: sta {arrival}, default table {want}");
            } else {
                assert!((arrival - want).abs() < 2e-5, "{name} {tag}: sta {arrival}, state table {want}");
                checked += 1;
            }
        }
    }
    assert!(checked > 0, "no state arc was timed");
}

/// OpenSTA takes the voltage of a pin from the library's voltage_map through its
/// related_power_pin: at tt, from the library of every VDDL, the switching power of lsdn_1
/// (X in the VDDL domain) into a 0.01 pF load is 1/2 C VDDL^2 per transition, lsup_1's
/// (X on VPWR) 1/2 C VPWR^2, each at the activity set (0.5 per 10 ns clock period).
#[test]
fn opensta_takes_a_vddl_domain_pins_voltage_from_the_librarys_voltage_map() {
    let dir = tmp("views_libs/sta_voltage");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(
        dir.join("top.v"),
        "module top (a, b, x, y);\n input a, b;\n output x, y;\n gatelabs__lsdn_1 dn (.A(a), .X(x));\n gatelabs__lsup_1 up (.A(b), .X(y));\nendmodule\n",
    )
    .unwrap();
    let (load_pf, activity, period_ns) = (0.01, 0.5, 10.0);
    let tt = Corner::typical();
    for low in tt.low_supply_corners() {
        let library = lib_dir().join(low.library_file_name());
        let script = format!(
            "read_liberty {}\nread_verilog top.v\nlink_design top\ncreate_clock -name clk -period {period_ns}\nset_input_delay 0 -clock clk [all_inputs]\nset_output_delay 0 -clock clk [all_outputs]\nset_input_transition 0.1 [all_inputs]\nset_load {load_pf} [all_outputs]\nset_power_activity -input -activity {activity}\nreport_power -instances [get_cells {{dn up}}] -digits 6\n",
            library.display()
        );
        let text = run_tool("sta", &script, &dir);
        assert!(warnings(&text).is_empty(), "sta warnings:\n{text}");
        for (instance, volts) in [("dn", low.low_volts.unwrap()), ("up", tt.supply_volts)] {
            let switching: f64 = text
                .lines()
                .find(|l| l.split_whitespace().last() == Some(instance))
                .and_then(|l| l.split_whitespace().nth(1)?.parse().ok())
                .unwrap_or_else(|| panic!("no power of {instance}:\n{text}"));
            let expected = 0.5 * load_pf * 1e-12 * volts * volts * activity / (period_ns * 1e-9);
            println!("{} {instance}: switching {switching:e} W, 1/2 C V^2 at {volts} V: {expected:e} W", low.name());
            assert!((switching - expected).abs() <= 1e-6 * expected, "{} {instance}: {switching} W, expected {expected} W at {volts} V", low.name());
        }
    }
}
