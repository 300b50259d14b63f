//! Every figure in docs/ names the run that made it.
//!
//! A figure is a number with a unit of a measurement ([`UNITS`]: times, energies, powers,
//! capacitances, areas, percentages) outside code spans and fenced blocks, in a paragraph, list
//! item or table row of a document under docs/ (docs/unmet.md apart: each of its rows names in
//! `where` the document whose run made it). A statement with a figure is covered by:
//! - a run line before it in its section or in a section that holds its section (a run line
//!   under `## A` covers the rest of A and A's `###` sections; one before the first `##`, the
//!   whole document): a paragraph that starts `Run:` or `Runs:` and holds a command in backticks, a
//!   commit (7 to 40 hex digits) and a date (YYYY-MM-DD); or `Run not recorded:` with what is
//!   known of it; or `Values:` naming where figures that are definitions, not measurements, come
//!   from (the specification's section, docs/spec.toml, a file of the repository or the kit);
//! - or the same inside the statement, in parentheses: `(run: ...)`, `(run not recorded ...)`,
//!   `(values: ...)`.
//! A `Run:` line without its command, commit or date, or a `Values:` line naming no source, is
//! an error of its own.
use std::path::{Path, PathBuf};

use crate::docs_unmet::{statements, Kind, Statement};

/// Units of measured figures. Supplies (V), temperatures (C) and drawn sizes (um) are the
/// conditions and geometry a run is set up with, not what it measures.
const UNITS: &[&str] = &["ps", "ns", "us", "ms", "s", "CPU s", "aJ", "fJ", "pJ", "nJ", "nW", "uW", "mW", "aF", "fF", "pF", "um^2", "um2", "%", "ohm", "kohm", "MHz"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The first figure of `text` (code already taken out): a number and one of [`UNITS`].
fn figure(text: &str) -> Option<String> {
    let chars: Vec<(usize, char)> = text.char_indices().collect();
    for (k, &(at, c)) in chars.iter().enumerate() {
        let starts = c.is_ascii_digit() && (k == 0 || !(chars[k - 1].1.is_alphanumeric() || chars[k - 1].1 == '_' || chars[k - 1].1 == '.'));
        if !starts {
            continue;
        }
        let mut end = at;
        for &(i, d) in &chars[k..] {
            if d.is_ascii_digit() || d == '.' {
                end = i + d.len_utf8();
            } else {
                break;
            }
        }
        let number = text[at..end].trim_end_matches('.');
        let rest = &text[at + number.len()..];
        let rest = rest.strip_prefix(' ').unwrap_or(rest);
        for unit in UNITS {
            if let Some(after) = rest.strip_prefix(unit) {
                if !after.starts_with(|c: char| c.is_alphanumeric() || c == '_' || c == '^') {
                    return Some(format!("{number} {unit}"));
                }
            }
        }
    }
    None
}

/// What a run line or an inline run says, if `text` is one: Ok(()) for a good one, Err(why) for
/// one that lacks a part; None when `text` is no run line.
fn run_line(raw: &str) -> Option<Result<(), String>> {
    let t = raw.trim();
    if t.starts_with("Run not recorded") {
        return Some(Ok(()));
    }
    if let Some(rest) = t.strip_prefix("Run:").or_else(|| t.strip_prefix("Runs:")) {
        return Some(run_parts(rest));
    }
    if let Some(rest) = t.strip_prefix("Values:") {
        return Some(values_source(rest));
    }
    None
}

/// A run's parts: a command in backticks, a commit and a date.
fn run_parts(text: &str) -> Result<(), String> {
    let mut lacks = Vec::new();
    if !text.contains('`') {
        lacks.push("a command in backticks");
    }
    let words: Vec<&str> = text.split(|c: char| !c.is_ascii_alphanumeric() && c != '-').collect();
    if !words.iter().any(|w| (7..=40).contains(&w.len()) && w.chars().all(|c| c.is_ascii_hexdigit()) && w.chars().any(|c| c.is_ascii_digit()) && w.chars().all(|c| !c.is_ascii_uppercase())) {
        lacks.push("a commit");
    }
    if !words.iter().any(|w| is_date(w)) {
        lacks.push("a date (YYYY-MM-DD)");
    }
    if lacks.is_empty() { Ok(()) } else { Err(format!("a run without {}", lacks.join(", "))) }
}

fn is_date(w: &str) -> bool {
    let b = w.as_bytes();
    b.len() == 10 && b[4] == b'-' && b[7] == b'-' && w.chars().enumerate().all(|(i, c)| i == 4 || i == 7 || c.is_ascii_digit())
}

/// A `Values:` line names its source: the specification's section, docs/spec.toml, or a file.
fn values_source(text: &str) -> Result<(), String> {
    let names = text.contains("specification, section") || text.contains("docs/spec.toml") || text.split_whitespace().any(|w| w.contains('/') && w.contains('.'));
    if names { Ok(()) } else { Err("values without a source (the specification's section, docs/spec.toml or a file)".into()) }
}

/// The inline runs of a statement: `(run: ...)`, `(run not recorded...)`, `(values: ...)`.
fn inline_run(raw: &str) -> Option<Result<(), String>> {
    for (open, check) in [("(run: ", run_parts as fn(&str) -> Result<(), String>), ("(values: ", values_source)] {
        if let Some(at) = raw.find(open) {
            let inner = &raw[at + open.len()..];
            let inner = &inner[..inner.find(')').unwrap_or(inner.len())];
            return Some(check(inner));
        }
    }
    raw.contains("(run not recorded").then_some(Ok(()))
}

/// The line of `text` where statement `s` starts, searching from line `from` (1-based) on, so
/// that a statement repeated further down is given its own line.
fn line_of(text: &str, s: &Statement, from: usize) -> usize {
    let head: String = s.raw.chars().take(40).collect();
    let head = head.trim();
    text.lines()
        .enumerate()
        .skip(from.saturating_sub(1))
        .find(|(_, l)| l.trim_start().starts_with(head) || (head.len() > 10 && l.contains(head)))
        .map_or(from, |(i, _)| i + 1)
}

/// Each figure of `text` (document `doc`) no run covers, and each run line that lacks a part:
/// "doc:line: ...".
fn uncovered(doc: &str, text: &str) -> Vec<String> {
    let mut found = Vec::new();
    // The sections open over a statement: (heading level, 0 before the first heading; a run
    // line stands in it so far).
    let mut open: Vec<(usize, bool)> = vec![(0, false)];
    let mut at = 1;
    for s in statements(text) {
        at = line_of(text, &s, at);
        if let Kind::Heading(level) = s.kind {
            open.retain(|&(l, _)| l < level);
            open.push((level, false));
            continue;
        }
        let words: String = s.raw.split_whitespace().take(10).collect::<Vec<_>>().join(" ");
        match run_line(&s.raw) {
            Some(Ok(())) => {
                open.last_mut().unwrap().1 = true;
                continue;
            }
            Some(Err(why)) => {
                found.push(format!("{doc}:{at}: {why}: {words}"));
                continue;
            }
            None => {}
        }
        let Some(fig) = figure(&s.text) else { continue };
        let covered = open.iter().any(|&(_, run)| run);
        match inline_run(&s.raw) {
            Some(Ok(())) => {}
            Some(Err(why)) => found.push(format!("{doc}:{at}: {why}: {words}")),
            None if !covered => found.push(format!("{doc}:{at}: {fig} names no run: {words}")),
            None => {}
        }
    }
    found
}

/// Every document under docs/ but docs/unmet.md, with its text.
fn documents(root: &Path) -> Vec<(String, String)> {
    let names = crate::docs_unmet::files_under(root, "docs", &|n| n.ends_with(".md") && n != "docs/unmet.md").unwrap_or_else(|e| panic!("{e}"));
    assert!(!names.is_empty(), "docs/: no document read");
    names.into_iter().map(|n| {
        let text = std::fs::read_to_string(root.join(&n)).unwrap_or_else(|e| panic!("{n}: {e}"));
        (n, text)
    }).collect()
}

#[test]
fn every_figure_in_the_documents_names_its_run() {
    let mut found = Vec::new();
    for (doc, text) in documents(&root()) {
        found.extend(uncovered(&doc, &text));
    }
    assert!(found.is_empty(), "{} statements:\n{}", found.len(), found.join("\n"));
}

#[test]
fn a_figure_without_a_run_in_its_section_is_found() {
    let doc = "# D\n\nIntro.\n\n## A\n\nRun: `make adders`, commit 04e9b3b, 2026-12-18.\n\nfa28_1 takes 504.2 ps.\n\n| cell | delay |\n|---|---|\n| fa28_1 | 504.2 ps |\n\n## B\n\nfa16_1 takes 600 ps.\n";
    assert_eq!(uncovered("d.md", doc), vec!["d.md:17: 600 ps names no run: fa16_1 takes 600 ps."]);
    // A run line covers the subsections of its section, not the next section of its level.
    let nested = doc.replace("## B", "### A.1");
    assert!(uncovered("d.md", &nested).is_empty());
    let whole = doc.replace("# D\n\nIntro.", "# D\n\nRun not recorded: the figures predate the project's run log.");
    assert!(uncovered("d.md", &whole).is_empty());
    // The run line removed: both statements of A are found.
    let without = doc.replace("Run: `make adders`, commit 04e9b3b, 2026-12-18.\n\n", "");
    assert_eq!(uncovered("d.md", &without).len(), 3);
    // Inline runs and values cover their statement alone.
    let inline = "## B\n\nfa16_1 takes 600 ps (run: `make adders`, 04e9b3b, 2026-12-18).\n\nA limit of 10 % (values: the specification, section 10.7).\n\nIt took 5 s (run not recorded).\n\nAnd 7 s.\n";
    assert_eq!(uncovered("d.md", inline), vec!["d.md:9: 7 s names no run: And 7 s."]);
    // A row repeated in a later section is named by its own line.
    let repeated = "## A\n\nRun not recorded: old.\n\n| fa28_1 | 504.2 ps |\n\n## B\n\n| fa28_1 | 504.2 ps |\n";
    assert_eq!(uncovered("d.md", repeated), vec!["d.md:9: 504.2 ps names no run: | fa28_1 | 504.2 ps |"]);
    // A figure in code, or in a fenced block, is quoted output: not found.
    let code = "## C\n\nThe log says `took 5 s`.\n\n```text\n504.2 ps\n```\n";
    assert!(uncovered("d.md", code).is_empty());
    // Numbers that are not figures: a cell name, a corner, a size, a supply.
    assert!(uncovered("d.md", "## E\n\nfa16_1 at tt_027C_1v80, 0.42 um wide, 1.8 V and 27 C, 16 sites.\n").is_empty());
}

#[test]
fn a_run_line_without_its_command_commit_or_date_is_found() {
    let line = |run: &str| uncovered("d.md", &format!("## A\n\n{run}\n\nIt took 5 s.\n"));
    assert!(line("Run: `make adders`, commit 04e9b3b, 2026-12-18.").is_empty());
    assert_eq!(line("Run: make adders, commit 04e9b3b, 2026-12-18."), vec!["d.md:3: a run without a command in backticks: Run: make adders, commit 04e9b3b, 2026-12-18.", "d.md:5: 5 s names no run: It took 5 s."]);
    assert_eq!(line("Run: `make adders`, 2026-12-18.")[0], "d.md:3: a run without a commit: Run: `make adders`, 2026-12-18.");
    assert_eq!(line("Run: `make adders`, commit 04e9b3b.")[0], "d.md:3: a run without a date (YYYY-MM-DD): Run: `make adders`, commit 04e9b3b.");
    assert!(line("Run not recorded: the table predates the run log.").is_empty());
    assert!(line("Values: docs/spec.toml and src/charz/liberty.rs.").is_empty());
    assert_eq!(line("Values: the usual ones.")[0], "d.md:3: values without a source (the specification's section, docs/spec.toml or a file): Values: the usual ones.");
    assert_eq!(uncovered("d.md", "## A\n\nIt took 5 s (run: `make x`, 2026-12-18).\n"), vec!["d.md:3: a run without a commit: It took 5 s (run: `make x`, 2026-12-18)."]);
}

#[test]
fn figures_are_numbers_with_a_unit_of_a_measurement() {
    assert_eq!(figure("delay 504.2 ps at"), Some("504.2 ps".into()));
    assert_eq!(figure("took 2725 s."), Some("2725 s".into()));
    assert_eq!(figure("4947 CPU s"), Some("4947 CPU s".into()));
    assert_eq!(figure("-9.6 %"), Some("9.6 %".into()));
    assert_eq!(figure("21.27 um^2"), Some("21.27 um^2".into()));
    assert_eq!(figure("16.4 um2 XOR"), Some("16.4 um2".into()));
    assert_eq!(figure("2.253fJ"), Some("2.253 fJ".into()));
    assert_eq!(figure("16 sites, 3 steps, 0.46 um, 1.8 V, 27 C, ss_125C_1v60, fa16_1, x2"), None);
}
