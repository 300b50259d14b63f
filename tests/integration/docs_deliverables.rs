//! Everything the specification asks for, and what shows it: docs/deliverables.toml, one item per
//! numbered item of ../shared/specification.md (`cargo test --release --test integration
//! docs_deliverables::`). An item names the tests that show it built, or the rows of
//! docs/unmet.md that say what is not, or both; an item with neither fails, as does a named test
//! that does not exist, a stage CI does not run, a record that is not committed, a row the list
//! lacks, an item the specification does not have or one it has and the file lacks. The file is
//! read whole: an unknown or missing field fails the reading.
use serde::Deserialize;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Deliverables {
    item: Vec<Item>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Item {
    id: String,
    what: String,
    cells: Option<String>,
    shown_by: Vec<String>,
    #[serde(default)]
    unmet: Vec<String>,
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn read(path: &Path) -> Result<Deliverables, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))
}

/// The numbered items of the specification's text: `N.M` at a line's start or after `. `
/// (section 7 puts several on one line), in sections 1 to 10.
pub(crate) fn spec_items(text: &str) -> Vec<String> {
    let mut items = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        for (k, w) in words.iter().enumerate() {
            let starts = k == 0 || words[k - 1].ends_with('.') && !words[k - 1].chars().next().is_some_and(|c| c.is_ascii_digit());
            let numbered = w.split_once('.').is_some_and(|(a, b)| {
                !a.is_empty() && !b.is_empty() && a.chars().all(|c| c.is_ascii_digit()) && b.chars().all(|c| c.is_ascii_digit())
            });
            if starts && numbered && !line.trim_start().starts_with('#') {
                items.push(w.to_string());
            }
        }
    }
    items
}

/// The goal column of every row of docs/unmet.md.
fn unmet_goals(unmet: &str) -> Vec<String> {
    unmet
        .lines()
        .filter(|l| l.starts_with("| ") && !l.starts_with("| goal") && !l.starts_with("|---"))
        .filter_map(|l| l.split('|').nth(1).map(|g| g.trim().to_string()))
        .collect()
}

/// What is wrong with the list against the specification, the tests and docs/unmet.md.
fn problems(list: &Deliverables, spec: &str, unmet: &str) -> Vec<String> {
    let mut problems = Vec::new();
    let want: Vec<String> = spec_items(spec);
    let have: Vec<String> = list.item.iter().map(|i| i.id.clone()).collect();
    let unique: BTreeSet<&String> = have.iter().collect();
    if unique.len() != have.len() {
        problems.push("an item is listed twice".into());
    }
    for id in &want {
        if !have.contains(id) {
            problems.push(format!("the specification's item {id} is not in the list"));
        }
    }
    for id in &have {
        if !want.contains(id) {
            problems.push(format!("item {id} is not one of the specification's"));
        }
    }
    let main = std::fs::read_to_string(root().join("tests/integration/main.rs")).unwrap_or_default();
    let script = std::fs::read_to_string(root().join("scripts/test.sh")).unwrap_or_default();
    let goals = unmet_goals(unmet);
    for item in &list.item {
        if item.shown_by.is_empty() && item.unmet.is_empty() {
            problems.push(format!("{} ({}): neither shown by a test nor a row of docs/unmet.md", item.id, item.what));
        }
        if item.cells.as_deref().is_some_and(|c| c != "*") {
            problems.push(format!("{}: cells is \"*\" or absent", item.id));
        }
        for shown in &item.shown_by {
            let ok = if let Some(unit) = shown.strip_prefix("unit:") {
                unit.split_once("::").is_some_and(|(file, name)| {
                    std::fs::read_to_string(root().join("src").join(file)).is_ok_and(|s| s.contains(&format!("#[test]\n    fn {name}()")))
                })
            } else if let Some(stage) = shown.strip_prefix("ci:") {
                script.lines().any(|l| !l.trim_start().starts_with('#') && l.contains(stage))
            } else if let Some(doc) = shown.strip_prefix("doc:") {
                root().join(doc).is_file()
            } else {
                shown.split_once("::").is_some_and(|(module, name)| {
                    main.lines().any(|l| l.trim() == format!("mod {module};"))
                        && std::fs::read_to_string(root().join(format!("tests/integration/{module}.rs")))
                            .is_ok_and(|s| s.contains(&format!("#[test]\nfn {name}()")))
                })
            };
            if !ok {
                problems.push(format!("{}: `{shown}` is not a test, CI stage or record that exists", item.id));
            }
        }
        for row in &item.unmet {
            if !goals.iter().any(|g| g.starts_with(row.as_str())) {
                problems.push(format!("{}: docs/unmet.md has no row whose goal starts `{row}`", item.id));
            }
        }
    }
    problems
}

pub(crate) fn spec() -> String {
    let path = root().join("../shared/specification.md");
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

#[test]
fn every_item_of_the_specification_is_shown_by_a_test_or_is_an_unmet_row() {
    let list = read(&root().join("docs/deliverables.toml")).unwrap_or_else(|e| panic!("{e}"));
    let unmet = std::fs::read_to_string(root().join("docs/unmet.md")).unwrap();
    let spec = spec();
    let items = spec_items(&spec);
    println!("{} items in the specification, {} in the list", items.len(), list.item.len());
    assert_eq!(items.len(), 50, "the specification's numbered items: {items:?}");
    let found = problems(&list, &spec, &unmet);
    assert!(found.is_empty(), "{}", found.join("\n"));
}

#[test]
fn a_missing_item_an_unknown_test_an_empty_item_and_a_missing_row_each_fail() {
    let spec = "## 1. X\n1.1 one. 1.2 two.\n1.3 three\n";
    assert_eq!(spec_items(spec), ["1.1", "1.2", "1.3"]);
    let unmet = "| goal | m | w | y |\n|---|---|---|---|\n| the thing not done (specification, section 1.3) | x | y | z |\n";
    let good = "[[item]]\nid = \"1.1\"\nwhat = \"a\"\nshown_by = [\"foundation::tg_1_signs_off_clean\"]\n\
                [[item]]\nid = \"1.2\"\nwhat = \"b\"\nshown_by = [\"ci:bash blocks/allcells/run.sh real\", \"unit:tech.rs::unithd_matches_the_kit_frame\"]\n\
                [[item]]\nid = \"1.3\"\nwhat = \"c\"\nshown_by = []\nunmet = [\"the thing not done\"]\n";
    let list: Deliverables = toml::from_str(good).unwrap();
    assert_eq!(problems(&list, spec, unmet), Vec::<String>::new());
    for (bad, says) in [
        (good.replace("id = \"1.3\"", "id = \"1.4\""), "1.3 is not in the list"),
        (good.replace("tg_1_signs_off_clean", "tg_1_signs_off_dirty"), "is not a test"),
        (good.replace("unithd_matches_the_kit_frame", "unithd_is_made_up"), "is not a test"),
        (good.replace("run.sh real", "run.sh unreal"), "is not a test"),
        (good.replace("unmet = [\"the thing not done\"]", ""), "neither shown"),
        (good.replace("the thing not done\"", "a row nobody wrote\""), "no row whose goal"),
    ] {
        let list: Deliverables = toml::from_str(&bad).unwrap();
        let found = problems(&list, spec, unmet);
        assert!(found.iter().any(|p| p.contains(says)), "`{says}` not in {found:?}");
    }
}

#[test]
fn a_garbled_or_missing_list_fails_the_reading() {
    crate::faults_list::garbled_copies_fail_the_reading("docs/deliverables.toml", ("what = ", "waht = "), "shown_by = ", "[[item", read);
}
