//! docs/unmet.md, the one list of goals not yet met, holds every miss the documents state.
//!
//! Documents read: every .md under docs/ (recursive, docs/unmet.md itself apart), README.md,
//! cells/*/*.md, labs/*/README.md and tests/cases/**/README.md; a folder missing or a kind of
//! which none is read fails. One rule for each of them but docs/m2.md:
//! - Statements are paragraphs, list items (with their indented paragraphs), table rows and
//!   headings; code spans (backticks) and fenced blocks are quoted output or code and are left
//!   out, so a miss word or a mark inside them counts for nothing.
//! - A statement states a miss when it holds a phrase of [`MISS_WORDS`] as whole words, or
//!   stands under a heading that holds one (to the next heading of the same or a higher
//!   level; the heading itself only when nothing stands under it).
//! - A statement of a miss carries `(missed: <goal>)`, for a row of the list whose goal starts
//!   with <goal> and whose `where` column names the document, or `(met since <commit or run>)`
//!   for a miss a later change met. It takes the mark instead from the paragraph right before
//!   its table or list, or, holding no miss word of its own, from a heading above it.
//! - Every `(missed: <goal>)` mark, wherever it stands, needs that row.
//!
//! Read by structure besides: each goal row of docs/m2.md (written by `make adders`, not
//! edited; under `## Goals`) whose last column is `no`, and each row of docs/m2_cells.md with
//! a cell reading `(missed`, need a row of the list whose goal starts with the row's cell and
//! whose `where` names the document. docs/m2.md's FAIL points are read from docs/m2/sweep.csv,
//! which it is written from: a row naming docs/m2.md must say `<n> of <points> points FAIL`
//! with the CSV's counts, and each of our cells failing at a point must be named in that row's
//! `measured` column or have a row `<cell> correct at every ...` naming docs/m2.md.
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn read(doc: &str) -> String {
    std::fs::read_to_string(root().join(doc)).unwrap_or_else(|e| panic!("{doc}: {e}"))
}

/// The cells of a Markdown table row, trimmed (none for a line that is not a row).
fn cells(line: &str) -> Option<Vec<&str>> {
    let inner = line.trim().strip_prefix('|')?.strip_suffix('|')?;
    Some(inner.split('|').map(str::trim).collect())
}

/// Phrases that state a miss of the product, matched as whole words outside code. Case counts:
/// a phrase written in lower case also matches with its first letter capitalised (a
/// sentence's start, "Not done"), and `FAIL` only in capitals, the verdict word of the
/// benches' tables (the verb "fails" is how the documents say a planted fault is caught).
/// `unmet.md`: a statement that sends the reader to the list states a miss of its own.
const MISS_WORDS: &[&str] = &[
    "missed",
    "miss",
    "misses",
    "not met",
    "not quite",
    "does not route",
    "FAIL",
    "not built",
    "not done",
    "not yet",
    "not finished",
    "open defect",
    "still fails",
    "still failed",
    "out of reach",
    "not reached",
    "unmet.md",
];
/// Marks a statement of a goal still missed: `(missed: <goal>)`, the goal as the list's row
/// starts (its cell first).
const MISSED: &str = "(missed: ";
/// Marks a statement of a miss that a later change met: `(met since <commit or run>)`.
const MET_SINCE: &str = "(met since ";

/// Whether `phrase` stands in `text` as whole words (no letter, digit or `_` joined to it).
pub(crate) fn has_phrase(text: &str, phrase: &str) -> bool {
    let word = |c: Option<char>| c.is_some_and(|c| c.is_alphanumeric() || c == '_');
    text.match_indices(phrase)
        .any(|(at, _)| !word(text[..at].chars().next_back()) && !word(text[at + phrase.len()..].chars().next()))
}

/// The first phrase of [`MISS_WORDS`] in `text`.
fn miss_word(text: &str) -> Option<&'static str> {
    MISS_WORDS.iter().copied().find(|w| {
        let mut chars = w.chars();
        let capital = chars.next().filter(char::is_ascii_lowercase).map(|f| f.to_ascii_uppercase().to_string() + chars.as_str());
        has_phrase(text, w) || capital.is_some_and(|c| has_phrase(text, &c))
    })
}

/// Where `text`'s code spans are (a run of backticks to the next run of the same length):
/// quoted tool output or code, not a statement.
fn code_spans(text: &str) -> Vec<std::ops::Range<usize>> {
    let mut spans = Vec::new();
    let mut from = 0;
    while let Some(at) = text[from..].find('`').map(|i| from + i) {
        let ticks = text[at..].chars().take_while(|&c| c == '`').count();
        let after = at + ticks;
        let run = "`".repeat(ticks);
        let closing = text[after..]
            .match_indices(&run)
            .map(|(i, _)| after + i)
            .find(|&i| !text[..i].ends_with('`') && !text[i + ticks..].starts_with('`'));
        match closing {
            Some(end) => {
                spans.push(at..end + ticks);
                from = end + ticks;
            }
            None => from = after,
        }
    }
    spans
}

/// `text` without its code spans.
pub(crate) fn without_code(text: &str) -> String {
    let mut out = String::new();
    let mut from = 0;
    for span in code_spans(text) {
        out.push_str(&text[from..span.start]);
        from = span.end;
    }
    out.push_str(&text[from..]);
    out
}

/// The goals of the `(missed: <goal>)` marks of `text` outside its code spans (a goal may
/// hold code, as the planted faults' rows do).
fn marks(text: &str) -> Vec<String> {
    let spans = code_spans(text);
    text.match_indices(MISSED)
        .filter(|(at, _)| !spans.iter().any(|s| s.contains(at)))
        .map(|(at, _)| {
            let goal = &text[at + MISSED.len()..];
            goal[..goal.find(')').unwrap_or(goal.len())].trim().to_string()
        })
        .collect()
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub(crate) enum Kind {
    /// A heading of this level (`#` count).
    Heading(usize),
    /// A list item (with the indented paragraphs that continue it).
    Item,
    /// A table row.
    Row,
    Paragraph,
}

/// A statement of a document: its kind, its text as written and its text without code.
pub(crate) struct Statement {
    pub kind: Kind,
    pub raw: String,
    pub text: String,
}

/// The statements of a document: its paragraphs, list items, table rows and headings; fenced
/// code blocks are none.
pub(crate) fn statements(text: &str) -> Vec<Statement> {
    let mut found: Vec<Statement> = Vec::new();
    let mut current: Option<(Kind, String)> = None;
    let mut fenced = false;
    let flush = |current: &mut Option<(Kind, String)>, found: &mut Vec<Statement>| {
        if let Some((kind, raw)) = current.take() {
            let raw = raw.trim_end().to_string();
            found.push(Statement { kind, text: without_code(&raw), raw });
        }
    };
    for line in text.lines() {
        let t = line.trim_start();
        if t.starts_with("```") || t.starts_with("~~~") {
            flush(&mut current, &mut found);
            fenced = !fenced;
            continue;
        }
        if fenced || t.is_empty() {
            flush(&mut current, &mut found);
            continue;
        }
        let numbered = t.split_once(". ").is_some_and(|(n, _)| !n.is_empty() && n.chars().all(|c| c.is_ascii_digit()));
        let kind = if t.starts_with('#') {
            Some(Kind::Heading(t.chars().take_while(|&c| c == '#').count()))
        } else if t.starts_with('|') {
            Some(Kind::Row)
        } else if t.starts_with("- ") || t.starts_with("* ") || t.starts_with("+ ") || numbered {
            Some(Kind::Item)
        } else {
            None
        };
        match (kind, current.as_mut()) {
            (None, Some((_, raw))) => {
                raw.push_str(t);
                raw.push(' ');
            }
            (kind, _) => {
                flush(&mut current, &mut found);
                // An indented paragraph after a list item continues the item.
                let continues = line.len() - t.len() >= 2 && found.last().is_some_and(|s| s.kind == Kind::Item);
                let kind = kind.unwrap_or(if continues { Kind::Item } else { Kind::Paragraph });
                current = Some((kind, format!("{t} ")));
                if matches!(kind, Kind::Heading(_) | Kind::Row) {
                    flush(&mut current, &mut found);
                }
            }
        }
    }
    flush(&mut current, &mut found);
    found
}

/// What a document says was missed.
#[derive(Debug, PartialEq)]
enum Miss {
    /// A goal of this cell, still missed.
    Cell(String),
    /// This goal (as its row of the list starts), still missed.
    Goal(String),
    /// A statement of a miss that carries neither mark (its first words).
    Unmarked(String),
    /// The adder sweep's points: how many FAIL of how many, and our cells failing at one.
    Sweep { fails: usize, points: usize, ours: Vec<String> },
    /// A line that could not be read.
    Unread(String),
}

/// The first words of a statement, to name it.
fn first_words(raw: &str) -> String {
    raw.split_whitespace().take(12).collect::<Vec<_>>().join(" ")
}

/// The misses `text` states by the rule every document is held to: each `(missed: <goal>)`
/// mark, and each statement of a miss that carries neither mark nor takes one from the
/// paragraph introducing its table or list.
fn stated_misses(text: &str) -> Vec<Miss> {
    let all = statements(text);
    let marked = |s: &Statement| s.text.contains(MISSED) || s.text.contains(MET_SINCE);
    let mut missed = Vec::new();
    // The headings over the statement: level, holds a miss word, carries a mark, how many
    // statements are under it so far, and which statement it is.
    let mut open: Vec<Heading> = Vec::new();
    let close = |open: &mut Vec<Heading>, from: usize, missed: &mut Vec<Miss>| {
        while open.last().is_some_and(|h| h.level >= from) {
            let h = open.pop().unwrap();
            // A heading of a miss with nothing under it states the miss itself.
            if h.holds && h.under == 0 && !h.marked {
                missed.push(Miss::Unmarked(first_words(&all[h.at].raw)));
            }
        }
    };
    let mut from_paragraph = false;
    for (i, s) in all.iter().enumerate() {
        if let Kind::Heading(level) = s.kind {
            close(&mut open, level, &mut missed);
        }
        missed.extend(marks(&s.raw).into_iter().map(Miss::Goal));
        // A table or list takes the mark of the paragraph right before it.
        if matches!(s.kind, Kind::Row | Kind::Item) {
            if i == 0 || all[i - 1].kind != s.kind {
                from_paragraph = i > 0 && all[i - 1].kind == Kind::Paragraph && marked(&all[i - 1]);
            }
        } else {
            from_paragraph = false;
        }
        let under = open.iter().any(|h| h.holds);
        let from_heading = open.iter().any(|h| h.marked);
        for h in open.iter_mut() {
            h.under += 1;
        }
        let own = miss_word(&s.text).is_some();
        if let Kind::Heading(level) = s.kind {
            open.push(Heading { level, holds: own, marked: marked(s), under: 0, at: i });
            // A heading's own miss word puts its section under the rule, not itself.
            if !under {
                continue;
            }
        }
        let words = s.text.chars().any(char::is_alphabetic);
        let takes = from_paragraph || (from_heading && !own);
        if words && (own || under) && !marked(s) && !takes {
            missed.push(Miss::Unmarked(first_words(&s.raw)));
        }
    }
    close(&mut open, 0, &mut missed);
    missed
}

/// A heading open over a statement of [`stated_misses`].
struct Heading {
    level: usize,
    /// It holds a miss word: every statement under it states a miss.
    holds: bool,
    /// It carries a mark, which the statements under it without a miss word of their own take.
    marked: bool,
    /// The statements under it so far.
    under: usize,
    /// Which statement it is.
    at: usize,
}

/// The adder sweep (docs/m2/sweep.csv, which `make adders` writes docs/m2.md from): its points,
/// those whose status is FAIL, and our cells (not the kit's) failing at one.
fn sweep_misses(csv: &str) -> Vec<Miss> {
    const HEADER: &str = "cell,corner,temp_c,vdd,worst_delay_ps,avg_power_uw,pdp_fj,input_power_uw,total_power_uw,total_pdp_fj,status";
    let mut lines = csv.lines();
    if lines.next() != Some(HEADER) {
        return vec![Miss::Unread(format!("the header is not `{HEADER}`"))];
    }
    let (mut fails, mut points, mut ours, mut unread) = (0, 0, Vec::<String>::new(), Vec::new());
    for line in lines {
        let fields: Vec<&str> = line.splitn(11, ',').collect();
        let status = fields.get(10).copied().unwrap_or_default();
        if fields.len() != 11 || !(status == "ok" || status.starts_with("FAIL ")) {
            unread.push(Miss::Unread(line.to_string()));
            continue;
        }
        points += 1;
        if status.starts_with("FAIL") {
            fails += 1;
            let cell = fields[0];
            if let Some(cell) = cell.strip_prefix("gatelabs__").filter(|c| !ours.iter().any(|o| o == c)) {
                ours.push(cell.to_string());
            } else if !cell.starts_with("sky130_fd_sc_hd__") && !cell.starts_with("gatelabs__") {
                unread.push(Miss::Unread(format!("{line}: a cell neither ours (gatelabs__) nor the kit's")));
            }
        }
    }
    if points == 0 {
        unread.push(Miss::Unread("no point".into()));
    }
    unread.push(Miss::Sweep { fails, points, ours });
    unread
}

/// What `doc` says was missed. docs/m2.md, which `make adders` writes, is read by its structure
/// alone: the rows of its goal table (under `## Goals`) whose last column is `no`, and its FAIL
/// points from docs/m2/sweep.csv. Every other document by the rule of [`stated_misses`];
/// docs/m2_cells.md's rows with a cell reading `(missed` besides. A goal names its cell first.
fn missed_in(doc: &str, text: &str) -> Vec<Miss> {
    if doc == "docs/m2/sweep.csv" {
        return sweep_misses(text);
    }
    let mut missed = if doc == "docs/m2.md" { Vec::new() } else { stated_misses(text) };
    let mut section = "";
    for line in text.lines() {
        if let Some(heading) = line.strip_prefix("## ") {
            section = heading;
        }
        let Some(row) = cells(line) else { continue };
        let miss = match doc {
            "docs/m2.md" => section.starts_with("Goals") && row.last() == Some(&"no"),
            "docs/m2_cells.md" => row.iter().any(|c| c.contains("(missed")),
            _ => false,
        };
        if miss {
            missed.push(Miss::Cell(row[0].split_whitespace().next().unwrap_or_default().to_string()));
        }
    }
    missed
}

/// Each `(doc, cell or goal)` miss that `unmet` (the list's text) has no row for, and each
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
                Miss::Unread(line) => lacking.push(format!("{doc}: not read: {line}")),
                Miss::Sweep { fails, points, ours } => {
                    let said = format!("{fails} of {points} points FAIL");
                    let report: Vec<&Vec<&str>> = rows.iter().filter(|r| r[2].contains("docs/m2.md")).collect();
                    let sweep: Vec<&&Vec<&str>> = report.iter().filter(|r| r[1].contains(&said)).collect();
                    if sweep.is_empty() {
                        lacking.push(format!("{doc}: {said}, and no row naming docs/m2.md says `{said}`"));
                    }
                    for cell in ours {
                        let own = format!("{cell} correct at every");
                        if !sweep.iter().any(|r| has_phrase(r[1], &cell)) && !report.iter().any(|r| r[0].starts_with(&own)) {
                            lacking.push(format!("{doc}: {cell} FAILs at a point, and no row naming docs/m2.md names it"));
                        }
                    }
                }
            }
        }
    }
    let mut seen = std::collections::HashSet::new();
    lacking.retain(|l| seen.insert(l.clone()));
    lacking
}

/// The files under `dir` (relative to `root`, recursive), relative to `root`, that `keep` takes.
pub(crate) fn files_under(root: &Path, dir: &str, keep: &dyn Fn(&str) -> bool) -> Result<Vec<String>, String> {
    if !root.join(dir).is_dir() {
        return Err(format!("{dir}/: no such folder"));
    }
    let mut found = Vec::new();
    let mut folders = vec![dir.to_string()];
    while let Some(folder) = folders.pop() {
        let entries = std::fs::read_dir(root.join(&folder)).map_err(|e| format!("{folder}/: {e}"))?;
        for entry in entries {
            let entry = entry.map_err(|e| format!("{folder}/: {e}"))?;
            let name = format!("{folder}/{}", entry.file_name().to_string_lossy());
            if entry.path().is_dir() {
                folders.push(name);
            } else if keep(&name) {
                found.push(name);
            }
        }
    }
    found.sort();
    Ok(found)
}

/// Every document under `root`, with its text: each .md under docs/ (docs/unmet.md, the list,
/// apart), README.md, cells/*/*.md, labs/*/README.md, tests/cases/**/README.md, and
/// docs/m2/sweep.csv, which docs/m2.md is written from. A folder missing, or a kind of which
/// none is read, is an error.
fn documents(root: &Path) -> Result<Vec<(String, String)>, String> {
    let depth = |name: &str| name.matches('/').count();
    let kinds: [(&str, Vec<String>); 6] = [
        ("docs/**/*.md", files_under(root, "docs", &|n| n.ends_with(".md") && n != "docs/unmet.md")?),
        ("README.md", ["README.md".to_string()].into_iter().filter(|n| root.join(n).is_file()).collect()),
        ("cells/*/*.md", files_under(root, "cells", &|n| n.ends_with(".md") && depth(n) == 2)?),
        ("labs/*/README.md", files_under(root, "labs", &|n| n.ends_with("/README.md") && depth(n) == 2)?),
        ("tests/cases/**/README.md", files_under(root, "tests/cases", &|n| n.ends_with("/README.md"))?),
        ("docs/m2/sweep.csv", files_under(root, "docs/m2", &|n| n == "docs/m2/sweep.csv")?),
    ];
    let mut docs = Vec::new();
    for (kind, names) in kinds {
        if names.is_empty() {
            return Err(format!("{kind}: no document read"));
        }
        for name in names {
            let text = std::fs::read_to_string(root.join(&name)).map_err(|e| format!("{name}: {e}"))?;
            docs.push((name, text));
        }
    }
    Ok(docs)
}

/// The text of document `doc` among `docs`.
fn text_of<'a>(docs: &'a [(String, String)], doc: &str) -> &'a str {
    &docs.iter().find(|(d, _)| d == doc).unwrap_or_else(|| panic!("{doc} not read")).1
}

#[test]
fn every_missed_goal_of_the_documents_is_in_the_list() {
    let docs = documents(&root()).unwrap();
    for doc in ["README.md", "docs/m3.md", "docs/bench/ci.md", "cells/fa16_1/fa16_1.md", "labs/fa16_1/README.md", "tests/cases/netgen_reports/README.md"] {
        text_of(&docs, doc);
    }
    // These documents do state misses, so the check has something to hold.
    for doc in ["docs/m2.md", "docs/m2/sweep.csv", "docs/m2_cells.md", "docs/bench/routers.md", "docs/m3.md"] {
        assert!(!missed_in(doc, text_of(&docs, doc)).is_empty(), "{doc} states no miss");
    }
    assert_eq!(not_listed(&docs, &read("docs/unmet.md")), Vec::<String>::new());
}

#[test]
fn a_list_without_a_stated_miss_fails() {
    let docs = documents(&root()).unwrap();
    let unmet = read("docs/unmet.md");
    // Damaged lists: ha_1's row gone (docs/m2_cells.md marks it missed), fa28_1's row no
    // longer naming docs/m2.md (whose goal table says no), xnx2_1's row gone (its
    // shared-tail variant is marked missed in docs/bench/routers.md and its case's README).
    let without_ha_1: String = unmet.lines().filter(|l| !l.starts_with("| ha_1 ")).map(|l| format!("{l}\n")).collect();
    assert_eq!(not_listed(&docs, &without_ha_1), vec!["docs/m2_cells.md: ha_1 <= 10 sites", "docs/m2_cells.md: ha_1"]);
    let fa28_1_elsewhere = unmet.replace("| docs/m2.md, docs/m2_cells.md |", "| docs/m2_cells.md |");
    assert_ne!(fa28_1_elsewhere, unmet);
    assert_eq!(not_listed(&docs, &fa28_1_elsewhere), vec!["docs/m2.md: fa28_1"]);
    let without_xnx2_1: String = unmet.lines().filter(|l| !l.starts_with("| xnx2_1 ")).map(|l| format!("{l}\n")).collect();
    assert_eq!(
        not_listed(&docs, &without_xnx2_1),
        vec![
            "docs/bench/routers.md: xnx2_1 shared-tail variant in 12 sites",
            "tests/cases/xnx2_1/shared_tail_12/README.md: xnx2_1 shared-tail variant in 12 sites or fewer"
        ]
    );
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

/// What `not_listed` finds in document `doc` reading `text` against the committed list.
fn found_in(doc: &str, text: &str) -> Vec<String> {
    not_listed(&[(doc.to_string(), text.to_string())], &read("docs/unmet.md"))
}

/// The finding of an unmarked statement of `doc` beginning with `words`.
fn unmarked(doc: &str, words: &str) -> String {
    format!("{doc}: a miss stated without `(missed: <goal>)` or `(met since ...)`: {words}")
}

#[test]
fn a_statement_under_a_heading_of_a_miss_needs_a_mark() {
    let m3 = read("docs/m3.md");
    assert_eq!(found_in("docs/m3.md", &m3), Vec::<String>::new());
    // docs/m3.md's "Not done" item loses its mark: the item holds no miss word of its own,
    // its heading does.
    let mark = "\n  (missed: nfet W down to 0.36 um).";
    assert!(m3.contains(mark), "docs/m3.md's narrow-nfet item marked");
    assert_eq!(
        found_in("docs/m3.md", &m3.replacen(mark, ".", 1)),
        vec![unmarked("docs/m3.md", "- An nfet 0.36 um wide extracts as `sky130_fd_pr__special_nfet_01v8`, which the model")]
    );
    // Every statement to the next heading of the same or a higher level; a deeper heading's
    // statements too, and the one after the section is free.
    let doc = "## Not done\n\n- the lab sheet of a shifter.\n\n### Antenna\n\nThe LEF pins.\n\n## Done\n\nThe rest.\n";
    assert_eq!(
        found_in("docs/x.md", doc),
        vec![unmarked("docs/x.md", "- the lab sheet of a shifter."), unmarked("docs/x.md", "### Antenna"), unmarked("docs/x.md", "The LEF pins.")]
    );
    // A heading of a miss with nothing under it states the miss itself.
    assert_eq!(found_in("docs/x.md", "## Not yet routed\n\n## Done\n"), vec![unmarked("docs/x.md", "## Not yet routed")]);
    // A heading's mark goes to the statements without a miss word of their own.
    let marked = "# xnx2_1 in 12 sites: does not route (missed: xnx2_1 shared-tail variant in 12 sites or fewer)\n\nThe circuit.\n\nIt missed by one track.\n";
    assert_eq!(found_in("tests/cases/xnx2_1/shared_tail_12/README.md", marked), vec![unmarked("tests/cases/xnx2_1/shared_tail_12/README.md", "It missed by one track.")]);
}

#[test]
fn a_table_or_list_takes_the_mark_of_the_paragraph_before_it() {
    for block in ["| cell | sites |\n|---|---|\n| xnx8_1 | 9: FAIL |\n", "- xnx8_1 at 9 sites: FAIL\n"] {
        let doc = format!("Over the goal (missed: xnx8_1 <= 7 sites):\n\n{block}\nThe rest.\n");
        assert_eq!(found_in("docs/m2_cells.md", &doc), Vec::<String>::new(), "{doc}");
        let damaged = doc.replace(" (missed: xnx8_1 <= 7 sites)", "");
        let row = block.lines().last().unwrap();
        assert_eq!(found_in("docs/m2_cells.md", &damaged), vec![unmarked("docs/m2_cells.md", row)], "{damaged}");
        // A heading between them breaks the link.
        let apart = doc.replace(":\n\n", ":\n\n### Table\n\n");
        assert!(found_in("docs/m2_cells.md", &apart).contains(&unmarked("docs/m2_cells.md", row)), "{apart}");
    }
}

#[test]
fn a_miss_word_in_code_is_quoted_not_stated() {
    assert_eq!(found_in("docs/x.md", "The harness prints `RESULT: FAIL` for it.\n"), Vec::<String>::new());
    assert_eq!(found_in("docs/x.md", "The harness prints ``a `FAIL` here`` for it.\n"), Vec::<String>::new());
    assert_eq!(found_in("docs/x.md", "Its log:\n\n```\nRESULT: FAIL\n```\n"), Vec::<String>::new());
    assert_eq!(
        found_in("docs/x.md", "The harness prints RESULT: FAIL for it.\n"),
        vec![unmarked("docs/x.md", "The harness prints RESULT: FAIL for it.")]
    );
    // A mark in code is no mark, and a mark's goal may hold code.
    assert_eq!(
        found_in("docs/x.md", "Write `(missed: <goal>)`.\n\nThe lab is not built.\n"),
        vec![unmarked("docs/x.md", "The lab is not built.")]
    );
    assert_eq!(found_in("docs/signoff.md", "Not on isohi_1 (missed: planted fault `spacing cut` on every cell).\n"), Vec::<String>::new());
    // Words, not parts of words; a capital first letter too.
    assert_eq!(found_in("docs/x.md", "The dismissed case.\n\nFAILURE is a word of its own.\n"), Vec::<String>::new());
    assert_eq!(found_in("docs/x.md", "Missed by one site.\n"), vec![unmarked("docs/x.md", "Missed by one site.")]);
}

#[test]
fn a_readme_datasheet_or_lab_sheet_with_an_unmarked_miss_fails() {
    let readme = read("README.md");
    let mark = "\n(missed: CI run within 30 minutes on two cores).";
    assert!(readme.contains(mark), "README marks the CI time");
    let found = found_in("README.md", &readme.replacen(mark, ".", 1));
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].starts_with(&unmarked("README.md", "`make test` prints each stage's wall time")), "{found:?}");
    let sheet = read("cells/fa16_1/fa16_1.md");
    let said = "without it the output did not switch inside the characterizer's window";
    assert!(sheet.contains(said), "fa16_1's datasheet");
    let found = found_in("cells/fa16_1/fa16_1.md", &sheet.replacen(said, "without it the cell missed the characterizer window", 1));
    assert_eq!(found, vec![unmarked("cells/fa16_1/fa16_1.md", "Hybrid full adder, SUM = A xor B xor CIN, COUT =")]);
    let lab = format!("{}\nThe reference is not finished.\n", read("labs/fa16_1/README.md"));
    assert_eq!(found_in("labs/fa16_1/README.md", &lab), vec![unmarked("labs/fa16_1/README.md", "The reference is not finished.")]);
}

#[test]
fn the_sweep_count_and_its_cells_are_in_the_list() {
    let csv = read("docs/m2/sweep.csv");
    let ours = ["fa16_1", "fa28_1", "fa28_2", "ha_1", "xnx8_1", "xnx2_1", "cplsum_1", "tgmaj_1"].map(String::from).to_vec();
    assert_eq!(sweep_misses(&csv), vec![Miss::Sweep { fails: 15, points: 221, ours }]);
    let unmet = read("docs/unmet.md");
    let sweep = |unmet: &str, csv: &str| not_listed(&[("docs/m2/sweep.csv".to_string(), csv.to_string())], unmet);
    assert_eq!(sweep(&unmet, &csv), Vec::<String>::new());
    // The list's row off by one, either way.
    for off in ["14 of 221 points FAIL", "15 of 222 points FAIL"] {
        let damaged = unmet.replacen("15 of 221 points FAIL", off, 1);
        assert_ne!(damaged, unmet);
        assert_eq!(
            sweep(&damaged, &csv)[0],
            "docs/m2/sweep.csv: 15 of 221 points FAIL, and no row naming docs/m2.md says `15 of 221 points FAIL`"
        );
    }
    // One more point failing in the sweep.
    let line = csv.lines().find(|l| l.starts_with("gatelabs__fa28_1,tt,27,1.80,")).unwrap();
    let more = csv.replacen(line, &line.replace(",ok", ",FAIL transition 1: planted"), 1);
    assert_eq!(sweep(&unmet, &more)[0], "docs/m2/sweep.csv: 16 of 221 points FAIL, and no row naming docs/m2.md says `16 of 221 points FAIL`");
    // A failing cell of ours the row no longer names.
    let damaged = unmet.replacen("xnx8_1, xnx2_1, cplsum_1", "xnx8_1, cplsum_1", 1);
    assert_ne!(damaged, unmet);
    assert_eq!(sweep(&damaged, &csv), vec!["docs/m2/sweep.csv: xnx2_1 FAILs at a point, and no row naming docs/m2.md names it"]);
    // A line that is not a point.
    let garbled = csv.replacen(",ok\n", ",fine\n", 1);
    assert!(sweep(&unmet, &garbled)[0].starts_with("docs/m2/sweep.csv: not read: "), "{:?}", sweep(&unmet, &garbled));
}

#[test]
fn a_document_folder_missing_or_empty_fails() {
    let tree = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("docs_unmet_tree");
    let _ = std::fs::remove_dir_all(&tree);
    for (file, text) in [
        ("docs/m3.md", "# M3\n"),
        ("docs/m2/sweep.csv", &read("docs/m2/sweep.csv")[..]),
        ("README.md", "# gatelabs\n"),
        ("cells/tg_1/tg_1.md", "# tg_1\n"),
        ("labs/tg_1/README.md", "# Lab tg_1\n"),
        ("tests/cases/tg_1/worked/README.md", "# worked\n"),
    ] {
        std::fs::create_dir_all(tree.join(file).parent().unwrap()).unwrap();
        std::fs::write(tree.join(file), text).unwrap();
    }
    assert_eq!(documents(&tree).map(|d| d.len()), Ok(6));
    std::fs::remove_file(tree.join("labs/tg_1/README.md")).unwrap();
    assert_eq!(documents(&tree).map(|d| d.len()), Err("labs/*/README.md: no document read".to_string()));
    std::fs::remove_dir_all(tree.join("tests/cases")).unwrap();
    assert_eq!(documents(&tree).map(|d| d.len()), Err("tests/cases/: no such folder".to_string()));
}
