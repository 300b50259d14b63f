//! docs/unmet.md, the one list of goals not yet met, holds every miss the documents state:
//! each goal row of docs/m2.md marked `no` and each cell row of docs/m2_cells.md marked
//! `missed` needs a row of the list whose goal starts with that cell's name and whose
//! `where` column names that document.
use std::path::PathBuf;

fn read(doc: &str) -> String {
    std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(doc)).unwrap()
}

/// The cells of a Markdown table row, trimmed (none for a line that is not a row).
fn cells(line: &str) -> Option<Vec<&str>> {
    let inner = line.trim().strip_prefix('|')?.strip_suffix('|')?;
    Some(inner.split('|').map(str::trim).collect())
}

/// The cells whose goals `doc` says were missed: in docs/m2.md the rows of the goal table
/// (under `## Goals`) whose last column is `no`; elsewhere the rows with a cell reading
/// `missed`. A goal names its cell first.
fn missed_in(doc: &str, text: &str) -> Vec<String> {
    let mut section = "";
    let mut missed = Vec::new();
    for line in text.lines() {
        if let Some(heading) = line.strip_prefix("## ") {
            section = heading;
        }
        let Some(row) = cells(line) else { continue };
        let miss = if doc == "docs/m2.md" {
            section.starts_with("Goals") && row.last() == Some(&"no")
        } else {
            row.iter().any(|c| c.contains("(missed"))
        };
        if miss {
            missed.push(row[0].split_whitespace().next().unwrap_or_default().to_string());
        }
    }
    missed
}

/// Each `(doc, cell)` miss that `unmet` (the list's text) has no row for.
fn not_listed(docs: &[(&str, String)], unmet: &str) -> Vec<String> {
    let rows: Vec<Vec<&str>> = unmet.lines().filter_map(cells).filter(|r| r.len() == 4).collect();
    let mut lacking = Vec::new();
    for (doc, text) in docs {
        for cell in missed_in(doc, text) {
            if !rows.iter().any(|r| r[0].starts_with(&format!("{cell} ")) && r[2].contains(doc)) {
                lacking.push(format!("{doc}: {cell}"));
            }
        }
    }
    lacking
}

fn documents() -> Vec<(&'static str, String)> {
    ["docs/m2.md", "docs/m2_cells.md"].into_iter().map(|d| (d, read(d))).collect()
}

#[test]
fn every_missed_goal_of_the_documents_is_in_the_list() {
    let docs = documents();
    // The documents do state misses, so the check has something to hold.
    assert!(docs.iter().all(|(doc, text)| !missed_in(doc, text).is_empty()));
    assert_eq!(not_listed(&docs, &read("docs/unmet.md")), Vec::<String>::new());
}

#[test]
fn a_list_without_a_stated_miss_fails() {
    let docs = documents();
    let unmet = read("docs/unmet.md");
    // Damaged lists: ha_1's row gone (docs/m2_cells.md says missed), fa28_1's row no
    // longer naming docs/m2.md (whose goal table says no).
    let without_ha_1: String = unmet.lines().filter(|l| !l.starts_with("| ha_1 ")).map(|l| format!("{l}\n")).collect();
    assert_eq!(not_listed(&docs, &without_ha_1), vec!["docs/m2_cells.md: ha_1"]);
    let fa28_1_elsewhere = unmet.replace("| docs/m2.md, docs/m2_cells.md |", "| docs/m2_cells.md |");
    assert_ne!(fa28_1_elsewhere, unmet);
    assert_eq!(not_listed(&docs, &fa28_1_elsewhere), vec!["docs/m2.md: fa28_1"]);
}
