//! docs/unmet.md, the one list of goals not yet met, holds every miss the documents state:
//! each goal row of docs/m2.md marked `no`, each cell row of docs/m2_cells.md marked
//! `missed` needs a row of the list whose goal starts with that cell's name, and each
//! `(missed: <goal>)` mark in docs/bench/*.md a row whose goal starts with that goal; the
//! row's `where` column must name the document.
//! A bench statement with a miss word ("missed", "not met", "FAIL", ...) must carry that
//! mark or `(met since ...)` for a miss a later change met.
use std::path::PathBuf;

fn read(doc: &str) -> String {
    std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(doc)).unwrap()
}

/// The cells of a Markdown table row, trimmed (none for a line that is not a row).
fn cells(line: &str) -> Option<Vec<&str>> {
    let inner = line.trim().strip_prefix('|')?.strip_suffix('|')?;
    Some(inner.split('|').map(str::trim).collect())
}

/// Words that state a goal missed in a bench document (docs/bench/*.md).
const MISS_WORDS: [&str; 5] = ["missed", "not met", "not quite", "does not route", "FAIL"];
/// Marks a bench document's statement of a goal still missed: `(missed: <goal>)`, the goal
/// as the list's row starts (its cell first).
const MISSED: &str = "(missed: ";
/// Marks a bench document's statement of a miss that a later change met: `(met since ...)`.
const MET_SINCE: &str = "(met since ";

/// What a document says was missed.
#[derive(Debug, PartialEq)]
enum Miss {
    /// A goal of this cell, still missed.
    Cell(String),
    /// This goal (as its row of the list starts), still missed.
    Goal(String),
    /// A bench statement with a miss word but neither mark (its first words).
    Unmarked(String),
}

/// The statements of a bench document: its paragraphs, list items, table rows and headings.
fn statements(text: &str) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    let mut current = String::new();
    for line in text.lines() {
        let t = line.trim_start();
        let starts_one = t.is_empty() || t.starts_with("- ") || t.starts_with('|') || t.starts_with('#');
        if starts_one && !current.is_empty() {
            found.push(std::mem::take(&mut current));
        }
        if !t.is_empty() {
            current.push_str(t);
            current.push(' ');
        }
    }
    if !current.is_empty() {
        found.push(current);
    }
    found
}

/// What `doc` says was missed: in docs/m2.md the rows of the goal table (under `## Goals`)
/// whose last column is `no`; in a bench document every `(missed: <goal>)` mark, and every
/// statement with a miss word that carries neither mark; elsewhere the rows with a cell
/// reading `missed`. A goal names its cell first.
fn missed_in(doc: &str, text: &str) -> Vec<Miss> {
    if doc.starts_with("docs/bench/") {
        let mut missed = Vec::new();
        for statement in statements(text) {
            let marks: Vec<&str> = statement.split(MISSED).skip(1).collect();
            for mark in &marks {
                missed.push(Miss::Goal(mark.split(')').next().unwrap_or_default().trim().to_string()));
            }
            if marks.is_empty() && !statement.contains(MET_SINCE) && MISS_WORDS.iter().any(|w| statement.contains(w)) {
                missed.push(Miss::Unmarked(statement.split_whitespace().take(12).collect::<Vec<_>>().join(" ")));
            }
        }
        return missed;
    }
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
            missed.push(Miss::Cell(row[0].split_whitespace().next().unwrap_or_default().to_string()));
        }
    }
    missed
}

/// Each `(doc, cell or goal)` miss that `unmet` (the list's text) has no row for, and each bench
/// statement of a miss without a mark.
fn not_listed(docs: &[(String, String)], unmet: &str) -> Vec<String> {
    let rows: Vec<Vec<&str>> = unmet.lines().filter_map(cells).filter(|r| r.len() == 4).collect();
    let mut lacking = Vec::new();
    for (doc, text) in docs {
        for miss in missed_in(doc, text) {
            let mut listed = |name: &str, goal: &str| {
                if !rows.iter().any(|r| r[0].starts_with(goal) && r[2].contains(doc.as_str())) {
                    lacking.push(format!("{doc}: {name}"));
                }
            };
            match miss {
                Miss::Cell(cell) => listed(&cell, &format!("{cell} ")),
                Miss::Goal(goal) => listed(&goal, &goal),
                Miss::Unmarked(words) => lacking.push(format!(
                    "{doc}: a miss stated without `{MISSED}<goal>)` or `{MET_SINCE}...)`: {words}"
                )),
            }
        }
    }
    lacking
}

/// docs/m2.md, docs/m2_cells.md and every document under docs/bench/.
fn documents() -> Vec<(String, String)> {
    let bench = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("docs/bench");
    let mut names: Vec<String> = std::fs::read_dir(&bench)
        .unwrap()
        .map(|e| format!("docs/bench/{}", e.unwrap().file_name().to_string_lossy()))
        .filter(|n| n.ends_with(".md"))
        .collect();
    names.sort();
    ["docs/m2.md", "docs/m2_cells.md"].into_iter().map(String::from).chain(names).map(|d| {
        let text = read(&d);
        (d, text)
    }).collect()
}

/// The text of document `doc` among `docs`.
fn text_of<'a>(docs: &'a [(String, String)], doc: &str) -> &'a str {
    &docs.iter().find(|(d, _)| d == doc).unwrap_or_else(|| panic!("{doc} not read")).1
}

#[test]
fn every_missed_goal_of_the_documents_is_in_the_list() {
    let docs = documents();
    // These documents do state misses, so the check has something to hold.
    for doc in ["docs/m2.md", "docs/m2_cells.md", "docs/bench/routers.md"] {
        assert!(!missed_in(doc, text_of(&docs, doc)).is_empty(), "{doc} states no miss");
    }
    assert_eq!(not_listed(&docs, &read("docs/unmet.md")), Vec::<String>::new());
}

#[test]
fn a_list_without_a_stated_miss_fails() {
    let docs = documents();
    let unmet = read("docs/unmet.md");
    // Damaged lists: ha_1's row gone (docs/m2_cells.md says missed), fa28_1's row no
    // longer naming docs/m2.md (whose goal table says no), xnx2_1's row gone (its
    // shared-tail variant is marked missed in docs/bench/routers.md and nowhere else checked).
    let without_ha_1: String = unmet.lines().filter(|l| !l.starts_with("| ha_1 ")).map(|l| format!("{l}\n")).collect();
    assert_eq!(not_listed(&docs, &without_ha_1), vec!["docs/m2_cells.md: ha_1"]);
    let fa28_1_elsewhere = unmet.replace("| docs/m2.md, docs/m2_cells.md |", "| docs/m2_cells.md |");
    assert_ne!(fa28_1_elsewhere, unmet);
    assert_eq!(not_listed(&docs, &fa28_1_elsewhere), vec!["docs/m2.md: fa28_1"]);
    let without_xnx2_1: String = unmet.lines().filter(|l| !l.starts_with("| xnx2_1 ")).map(|l| format!("{l}\n")).collect();
    assert_eq!(not_listed(&docs, &without_xnx2_1), vec!["docs/bench/routers.md: xnx2_1 shared-tail variant in 12 sites"]);
}

#[test]
fn a_bench_miss_without_a_mark_fails() {
    let unmet = read("docs/unmet.md");
    let routers = read("docs/bench/routers.md");
    // Damaged document: part e's "not met" loses its `(met since ...)` mark.
    let at = routers.find("is not met for fa16_1").expect("part e's reading");
    let mark = at + routers[at..].find(MET_SINCE.trim_end()).expect("marked met since");
    let end = mark + routers[mark..].find(')').unwrap() + 1;
    let damaged = format!("{}{}", &routers[..mark], &routers[end..]);
    let found = not_listed(&[("docs/bench/routers.md".to_string(), damaged)], &unmet);
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].starts_with("docs/bench/routers.md: a miss stated without"), "{found:?}");
    // A new bench statement of a miss, unmarked, and the same marked as missed for a cell
    // the list lacks.
    let said = "- tgmaj_1 area goal not met: 5 sites.\n".to_string();
    let found = not_listed(&[("docs/bench/new.md".to_string(), said.clone())], &unmet);
    assert_eq!(found, vec!["docs/bench/new.md: a miss stated without `(missed: <goal>)` or `(met since ...)`: - tgmaj_1 area goal not met: 5 sites."]);
    let marked = said.replace(" sites.", " sites (missed: tgmaj_1 <= 4 sites).");
    assert_eq!(not_listed(&[("docs/bench/new.md".to_string(), marked)], &unmet), vec!["docs/bench/new.md: tgmaj_1 <= 4 sites"]);
}
