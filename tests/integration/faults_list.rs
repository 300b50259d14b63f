//! The one list of planted faults, tests/faults/faults.toml, read whole and held to what the
//! project runs: `cargo test --release --test integration faults_list::`.
//!
//! - `[[grader]]`: the faulty submissions of the grader cases, one entry per case that must
//!   fail a check (not counting the shipped skeletons), its check among the case's `fails`
//!   (grade_cases runs them all).
//! - `[[test]]`: faults the integration tests plant in copies; the named test exists in its
//!   module, which the integration binary holds (CI runs every one).
//! - `[[run]]` / `[[fault]]`: the block faults, each run given to tests/faults/run.py by
//!   scripts/test.sh (run.py checks each fault file's header against the list).
//! - The specification's two planted faults (sections 4.4 and 6.4) are listed, and each of the
//!   five CI damages of its section 10.9 on at least one design; a cell of cells/ that a damage
//!   is planted in by no entry is a row of docs/unmet.md (`planted fault <damage> ...`), and a row
//!   names no cell the list covers.
//!
//! A field the reader does not know, or a missing one, fails the reading: nothing in the list
//! is skipped unread.
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// The five damages of the specification, section 10.9, as the list names them.
const DAMAGES: [&str; 5] = [
    "spacing cut",
    "only contact removed",
    "inputs swapped or inner node cut",
    "LEF pin moved",
    "Liberty delay halved",
];

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct List {
    #[serde(default)]
    grader: Vec<Grader>,
    #[serde(default)]
    test: Vec<Test>,
    #[serde(default)]
    run: Vec<Run>,
    #[serde(default)]
    fault: Vec<BlockFault>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Grader {
    lab: String,
    case: String,
    check: String,
    spec: Option<String>,
    damage: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Test {
    test: String,
    breaks: String,
    designs: Vec<String>,
    check: String,
    spec: Option<String>,
    damage: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Run {
    id: String,
    inputs: Vec<String>,
    from: Option<String>,
    command: Vec<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct BlockFault {
    id: String,
    run: String,
    file: String,
    breaks: String,
    check: String,
    summary: String,
    place: String,
    designs: Option<Vec<String>>,
    spec: Option<String>,
    damage: Option<String>,
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn read_list(path: &Path) -> Result<List, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))
}

fn list() -> List {
    read_list(&root().join("tests/faults/faults.toml")).unwrap_or_else(|e| panic!("{e}"))
}

/// The cells of cells/, by folder name.
fn cells() -> Vec<String> {
    crate::views_support::library_cells().iter().map(|d| d.file_name().unwrap().to_string_lossy().into_owned()).collect()
}

/// Which cells each 10.9 damage is planted in, over every section of the list.
fn covered(list: &List, cells: &[String]) -> BTreeMap<&'static str, BTreeSet<String>> {
    let mut map: BTreeMap<&'static str, BTreeSet<String>> = DAMAGES.iter().map(|d| (*d, BTreeSet::new())).collect();
    let mut add = |damage: &Option<String>, designs: Vec<String>| {
        if let Some(d) = damage {
            let key = DAMAGES.iter().find(|k| *k == d).unwrap_or_else(|| panic!("damage `{d}` is none of {DAMAGES:?}"));
            for design in designs {
                if design == "*" {
                    map.get_mut(key).unwrap().extend(cells.iter().cloned());
                } else {
                    map.get_mut(key).unwrap().insert(design);
                }
            }
        }
    };
    for g in &list.grader {
        add(&g.damage, vec![g.lab.clone()]);
    }
    for t in &list.test {
        add(&t.damage, t.designs.clone());
    }
    for f in &list.fault {
        add(&f.damage, f.designs.clone().unwrap_or_default());
    }
    map
}

#[test]
fn the_grader_section_is_every_failing_case_once() {
    let list = list();
    let mut listed: BTreeMap<(String, String), &Grader> = BTreeMap::new();
    for g in &list.grader {
        assert!(listed.insert((g.lab.clone(), g.case.clone()), g).is_none(), "{} {} listed twice", g.lab, g.case);
    }
    let mut problems = Vec::new();
    let mut cases = 0;
    for lab in crate::grade_support::case_labs() {
        for case in crate::grade_support::cases(&lab) {
            let skeleton = case.submission.as_ref().is_some_and(|s| s.to_string_lossy().contains("labs/"));
            if case.fails.is_empty() || skeleton {
                continue;
            }
            cases += 1;
            match listed.remove(&(lab.clone(), case.name.clone())) {
                None => problems.push(format!("{lab} {}: fails {:?} but is not in the list", case.name, case.fails)),
                Some(g) if !case.fails.contains(&g.check) => {
                    problems.push(format!("{lab} {}: listed check {} is not among its fails {:?}", case.name, g.check, case.fails))
                }
                Some(_) => {}
            }
        }
    }
    problems.extend(listed.keys().map(|(lab, case)| format!("{lab} {case}: listed, but no case of tests/cases fails so")));
    println!("{cases} faulty grader cases, each listed once");
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn every_listed_test_is_in_the_integration_binary() {
    let list = list();
    let main = std::fs::read_to_string(root().join("tests/integration/main.rs")).unwrap();
    let mut problems = Vec::new();
    for t in &list.test {
        let Some((module, name)) = t.test.split_once("::") else {
            problems.push(format!("`{}` is not <module>::<test>", t.test));
            continue;
        };
        let file = root().join(format!("tests/integration/{module}.rs"));
        let source = std::fs::read_to_string(&file).unwrap_or_default();
        let declared = source.contains(&format!("#[test]\nfn {name}()"));
        if !main.lines().any(|l| l.trim() == format!("mod {module};")) || !declared {
            problems.push(format!("{}: no #[test] fn {name} in {} of the integration binary", t.test, file.display()));
        }
        assert!(!t.breaks.is_empty() && !t.check.is_empty() && !t.designs.is_empty(), "{}: empty field", t.test);
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn every_block_run_is_run_by_ci_and_every_fault_file_reads() {
    let list = list();
    let script = std::fs::read_to_string(root().join("scripts/test.sh")).unwrap();
    let mut problems = Vec::new();
    for r in &list.run {
        let called = script.lines().any(|l| l.contains("tests/faults/run.py") && l.split_whitespace().any(|w| w == r.id));
        if !called {
            problems.push(format!("run {} is not given to tests/faults/run.py in scripts/test.sh", r.id));
        }
        assert!(!r.command.is_empty(), "run {}: no command", r.id);
        assert!(!r.inputs.is_empty() || r.from.is_some(), "run {}: neither inputs nor a finished run to copy", r.id);
        if let Some(from) = &r.from {
            assert!(from.starts_with("build/"), "run {}: `from` {from} is not a run's folder under build/", r.id);
        }
    }
    // Every fault file of tests/faults is the list's, but the harness's own programs and the
    // fixture of its self-test (selftest.py names it).
    let selftest = std::fs::read_to_string(root().join("tests/faults/selftest.py")).unwrap();
    for entry in std::fs::read_dir(root().join("tests/faults")).unwrap() {
        let name = entry.unwrap().file_name().to_string_lossy().into_owned();
        let planted = name.ends_with(".diff") || name.ends_with(".py");
        let tool = ["run.py", "table.py", "selftest.py"].contains(&name.as_str()) || selftest.contains(&format!("\"{name}\""));
        if planted && !tool && !list.fault.iter().any(|f| f.file == name) {
            problems.push(format!("tests/faults/{name} is a fault file no [[fault]] of the list names"));
        }
    }
    for f in &list.fault {
        assert!(list.run.iter().any(|r| r.id == f.run), "fault {}: no run {}", f.id, f.run);
        assert!(root().join("tests/faults").join(&f.file).is_file(), "fault {}: no tests/faults/{}", f.id, f.file);
        assert!(!f.breaks.is_empty() && !f.check.is_empty() && !f.summary.is_empty() && !f.place.is_empty(), "fault {}: empty field", f.id);
    }
    // run.py reads the whole list and each fault file's header (its first line, its check).
    let python = root().join(".venv/bin/python");
    let out = std::process::Command::new(&python)
        .arg(root().join("tests/faults/run.py"))
        .arg("--list")
        .output()
        .unwrap_or_else(|e| panic!("{}: {e}", python.display()));
    let text = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "run.py --list: {text}{}", String::from_utf8_lossy(&out.stderr));
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

/// The rows of docs/unmet.md about planted faults: (damage, the row's text).
fn unmet_fault_rows(unmet: &str) -> Vec<(String, String)> {
    unmet
        .lines()
        .filter_map(|l| l.strip_prefix("| planted fault `"))
        .filter_map(|rest| rest.split_once('`').map(|(d, _)| (d.to_string(), rest.to_string())))
        .collect()
}

/// What the list and docs/unmet.md disagree on: a cell a damage misses without its row naming
/// it, or a row naming a cell the damage covers.
fn coverage_problems(covered: &BTreeMap<&'static str, BTreeSet<String>>, cells: &[String], unmet: &str) -> Vec<String> {
    let rows = unmet_fault_rows(unmet);
    let mut problems = Vec::new();
    for (damage, designs) in covered {
        let missing: Vec<&String> = cells.iter().filter(|c| !designs.contains(*c)).collect();
        let row = rows.iter().find(|(d, _)| d == damage).map(|(_, r)| r.as_str());
        match row {
            None if !missing.is_empty() => problems.push(format!("`{damage}` is planted in no entry for {missing:?}, and docs/unmet.md has no `| planted fault `{damage}`` row")),
            Some(row) => {
                let measured = row.split('|').nth(1).unwrap_or_default();
                for cell in &missing {
                    if !measured.split(|c: char| !(c.is_alphanumeric() || c == '_')).any(|w| w == cell.as_str()) {
                        problems.push(format!("`{damage}`: the unmet row does not name {cell}"));
                    }
                }
                for cell in cells.iter().filter(|c| designs.contains(*c)) {
                    if measured.split(|c: char| !(c.is_alphanumeric() || c == '_')).any(|w| w == cell.as_str()) {
                        problems.push(format!("`{damage}`: the unmet row names {cell}, which the list covers"));
                    }
                }
            }
            None => {}
        }
    }
    for (damage, _) in &rows {
        if !DAMAGES.contains(&damage.as_str()) {
            problems.push(format!("docs/unmet.md: planted fault `{damage}` is none of the five"));
        }
    }
    problems
}

#[test]
fn the_specifications_planted_faults_and_damages_are_listed_and_the_gaps_are_unmet_rows() {
    let list = list();
    let cells = cells();
    let mut specs: Vec<(&str, &str)> = list.grader.iter().filter_map(|g| g.spec.as_deref().map(|s| (s, g.lab.as_str()))).collect();
    for t in &list.test {
        specs.extend(t.spec.as_deref().into_iter().flat_map(|s| t.designs.iter().map(move |d| (s, d.as_str()))));
    }
    for f in &list.fault {
        specs.extend(f.spec.as_deref().into_iter().flat_map(|s| f.designs.iter().flatten().map(move |d| (s, d.as_str()))));
    }
    for (spec, design) in &specs {
        assert!(["4.4", "6.4"].contains(spec), "spec `{spec}` ({design}): the list names sections 4.4 and 6.4; section 10.9's damages go in `damage`");
    }
    assert!(specs.contains(&("4.4", "xnx2_1")), "section 4.4's planted fault (xnx2_1) is not listed: {specs:?}");
    assert!(specs.contains(&("6.4", "isolo_1")), "section 6.4's planted fault (isolo_1) is not listed: {specs:?}");
    let covered = covered(&list, &cells);
    for (damage, designs) in &covered {
        assert!(!designs.is_empty(), "section 10.9's `{damage}` is planted in no design");
        println!("{damage}: {} of {} cells ({})", cells.iter().filter(|c| designs.contains(*c)).count(), cells.len(), designs.iter().cloned().collect::<Vec<_>>().join(" "));
    }
    let unmet = std::fs::read_to_string(root().join("docs/unmet.md")).unwrap();
    let problems = coverage_problems(&covered, &cells, &unmet);
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn a_gap_without_its_row_and_a_row_naming_a_covered_cell_both_fail() {
    let cells: Vec<String> = ["a_1", "b_1"].map(String::from).to_vec();
    let mut covered: BTreeMap<&'static str, BTreeSet<String>> = DAMAGES.iter().map(|d| (*d, cells.iter().cloned().collect())).collect();
    assert!(coverage_problems(&covered, &cells, "").is_empty());
    covered.get_mut("spacing cut").unwrap().remove("b_1");
    let problems = coverage_problems(&covered, &cells, "");
    assert!(problems.iter().any(|p| p.contains("spacing cut") && p.contains("b_1")), "{problems:?}");
    let row = "| planted fault `spacing cut` on every cell | not on b_1 | tests/faults/faults.toml | why |";
    assert!(coverage_problems(&covered, &cells, row).is_empty());
    let stale = "| planted fault `spacing cut` on every cell | not on a_1, b_1 | tests/faults/faults.toml | why |";
    assert!(coverage_problems(&covered, &cells, stale).iter().any(|p| p.contains("names a_1")));
    let other = "| planted fault `spacing cut` on every cell | not on a_1 | x | y |";
    assert!(coverage_problems(&covered, &cells, other).iter().any(|p| p.contains("does not name b_1")));
}

/// Copies of the list file `list` (under the repository) garbled three ways (a field renamed, a
/// field commented out, the text cut in half), written under build/; each must fail `read`, as
/// must a file that does not exist (its error naming it). Shared by every committed list's test.
pub fn garbled_copies_fail_the_reading<T>(list: &str, renamed: (&str, &str), dropped: &str, table: &str, read: impl Fn(&Path) -> Result<T, String>) {
    let stem = Path::new(list).file_stem().unwrap().to_string_lossy().into_owned();
    let dir = gatelabs::signoff::build_dir("test").join("garbled_lists").join(stem);
    std::fs::create_dir_all(&dir).unwrap();
    let text = std::fs::read_to_string(root().join(list)).unwrap();
    for (name, garbled) in [
        ("unknown_field", text.replacen(renamed.0, renamed.1, 1)),
        ("missing_field", text.replacen(dropped, &format!("# {dropped}"), 1)),
        ("cut", text[..text.len() / 2].to_string() + "\n" + table),
    ] {
        assert_ne!(garbled, text, "{name}: the garbling changed nothing");
        let path = dir.join(format!("{name}.toml"));
        std::fs::write(&path, garbled).unwrap();
        assert!(read(&path).is_err(), "{list} {name}: read without an error");
    }
    let none = dir.join("none.toml");
    assert!(read(&none).err().is_some_and(|e| e.contains("none.toml")), "{list}: a missing file must be an error naming it");
}

#[test]
fn a_garbled_or_missing_list_fails_the_reading() {
    garbled_copies_fail_the_reading("tests/faults/faults.toml", ("check = ", "chekc = "), "case = ", "[[grader", read_list);
}
