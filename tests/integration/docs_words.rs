//! The words of the documents and sources cite a paper by its title and section and claim only
//! what was done. Read: every file under docs/, src/, blocks/, labs/, cells/, scripts/,
//! examples/ and benches/, and README.md and Makefile (tests/ is not read: its test data
//! quotes such words on purpose). A line fails, named by file and line, when it holds:
//! - a paper's file name: the `file` column of ../shared/seeds/INDEX.md, read at test time
//!   (a missing index, column or row fails), with or without its extension, or a path to a
//!   file in seeds/ other than INDEX.md;
//! - a reference number used as a citation: `[<digits>]` (or `[<digits>-<digits>]`) after the
//!   line's start, whitespace, `|` or `(` and before whitespace, the line's end, `)`, or one
//!   of `.,;:` that is followed by whitespace or the line's end; outside code spans. An index
//!   (`x[1]`, `&[1]`, Liberty's `[0][0]`) is not one;
//! - "the seed" or "seed paper" (whole words, any case): a paper is cited by its title, and a
//!   random generator's seed is named otherwise ("seed 14", "a fixed seed");
//! - a person credited with work: "by hand", "hand-written", "handwritten", "hand-drawn",
//!   "hand-edited", "manually" (whole words, any case) and "(not committed)";
//! - "issue <digits>", "issues <digits>" (the digits may follow `#`) or "the issue" (whole
//!   words, any case): which issue did what stays in git.
//!
//! A fenced block of a Markdown file is quoted tool output or code: only the first rule reads
//! it (a tool's own words, such as a kit rule's "should be manually merged", are not ours).
//! Every file under the folders is read as text but images and what .gitignore keeps out of
//! the repository (its `*.<kind>` and `<folder>/` lines; a line of another form fails). A
//! kind of file not known here, a text file that is not UTF-8 and a missing folder or file of
//! the list fail.
use crate::docs_unmet::{has_phrase, without_code};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// What is read, relative to the repository.
const READ: [&str; 10] = ["docs", "src", "blocks", "labs", "cells", "scripts", "examples", "benches", "README.md", "Makefile"];
/// The kinds of file read as text (by extension; a file named `Makefile` is text too).
const TEXT: &[&str] = &[
    "md", "rs", "py", "tcl", "sh", "rb", "toml", "v", "sym", "route", "cdl", "lef", "lib", "json", "sdc", "csv", "rpt", "txt",
];
/// The kinds of file that hold no words (plots).
const IMAGES: &[&str] = &["png"];

/// Phrases that credit a person with work, matched as whole words in the lower-cased line.
const PERSON_WORDS: &[&str] = &["by hand", "hand-written", "handwritten", "hand-drawn", "hand-edited", "manually"];

/// The paper files named in the `file` column of the index at `index`.
fn paper_files(index: &Path) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(index).map_err(|e| format!("{}: {e}", index.display()))?;
    let rows: Vec<Vec<&str>> = text
        .lines()
        .filter_map(|l| l.trim().strip_prefix('|')?.strip_suffix('|'))
        .map(|inner| inner.split('|').map(str::trim).collect())
        .collect();
    let column = rows
        .first()
        .and_then(|header| header.iter().position(|c| *c == "file"))
        .ok_or_else(|| format!("{}: no table with a `file` column", index.display()))?;
    let files: Vec<String> = rows
        .iter()
        .skip(1)
        .filter(|r| !r.iter().all(|c| c.chars().all(|ch| ch == '-' || ch == ':')))
        .map(|r| r.get(column).map(|c| c.to_string()).filter(|c| !c.is_empty()))
        .collect::<Option<_>>()
        .ok_or_else(|| format!("{}: a row without a file", index.display()))?;
    if files.is_empty() {
        return Err(format!("{}: the table names no file", index.display()));
    }
    Ok(files)
}

/// What .gitignore keeps out of the repository: kinds of file (`*.<kind>`) and folder names
/// (`<name>/`). Lines anchored at the root (`/x`) name nothing under the folders read.
#[derive(Debug, Default)]
struct Ignored {
    kinds: Vec<String>,
    folders: Vec<String>,
}

fn ignored(gitignore: &str) -> Result<Ignored, String> {
    let mut out = Ignored::default();
    for line in gitignore.lines().map(str::trim).filter(|l| !l.is_empty() && !l.starts_with('#') && !l.starts_with('/')) {
        if let Some(kind) = line.strip_prefix("*.").filter(|k| !k.contains(['*', '/', '?', '['])) {
            out.kinds.push(kind.to_string());
        } else if let Some(folder) = line.strip_suffix('/').filter(|f| !f.contains(['*', '/', '?', '['])) {
            out.folders.push(folder.to_string());
        } else {
            return Err(format!(".gitignore: a line of a form this test does not read: {line}"));
        }
    }
    Ok(out)
}

/// Every file under `path` (or `path` itself) to read as text, or why one cannot be sorted.
fn text_files(path: &Path, ignored: &Ignored, out: &mut Vec<PathBuf>) -> Result<(), String> {
    let name = path.file_name().and_then(|n| n.to_str()).unwrap_or_default();
    if path.is_dir() {
        if ignored.folders.iter().any(|f| f == name) {
            return Ok(());
        }
        let mut entries: Vec<PathBuf> = std::fs::read_dir(path)
            .map_err(|e| format!("{}: {e}", path.display()))?
            .map(|e| e.map(|e| e.path()).map_err(|e| format!("{}: {e}", path.display())))
            .collect::<Result<_, _>>()?;
        entries.sort();
        return entries.iter().try_for_each(|p| text_files(p, ignored, out));
    }
    if !path.is_file() {
        return Err(format!("{}: missing", path.display()));
    }
    let kind = path.extension().and_then(|e| e.to_str()).unwrap_or_default();
    if name == "Makefile" || TEXT.contains(&kind) {
        out.push(path.to_path_buf());
    } else if !IMAGES.contains(&kind) && !ignored.kinds.iter().any(|k| k == kind) {
        return Err(format!("{}: a kind of file this test does not know as text or image", path.display()));
    }
    Ok(())
}

/// Whether `text` holds `[<digits>]` or `[<digits>-<digits>]` standing alone as a citation.
fn reference_number(text: &str) -> bool {
    let b = text.as_bytes();
    let alone_before = |i: usize| i == 0 || b[i - 1].is_ascii_whitespace() || matches!(b[i - 1], b'|' | b'(');
    let space_or_end = |j: usize| j >= b.len() || b[j].is_ascii_whitespace();
    let alone_after =
        |j: usize| space_or_end(j) || b[j] == b')' || (matches!(b[j], b'.' | b',' | b';' | b':') && space_or_end(j + 1));
    let number = |s: &str| !s.is_empty() && s.bytes().all(|c| c.is_ascii_digit());
    text.match_indices('[').any(|(i, _)| {
        let Some(close) = text[i + 1..].find(']').map(|k| i + 1 + k) else { return false };
        let inner = &text[i + 1..close];
        let cited = number(inner) || inner.split_once('-').is_some_and(|(a, z)| number(a) && number(z));
        cited && alone_before(i) && alone_after(close + 1)
    })
}

/// Whether the lower-cased `text` names an issue by number (`issue 12`, `issues #3`).
fn issue_number(text: &str) -> bool {
    let word = |c: Option<char>| c.is_some_and(|c| c.is_alphanumeric() || c == '_');
    text.match_indices("issue").any(|(at, _)| {
        let rest = &text[at + "issue".len()..];
        let rest = rest.strip_prefix('s').unwrap_or(rest);
        let rest = rest.strip_prefix(' ').map(|r| r.strip_prefix('#').unwrap_or(r));
        !word(text[..at].chars().next_back()) && rest.is_some_and(|r| r.starts_with(|c: char| c.is_ascii_digit()))
    })
}

/// Whether the lower-cased `text` names a file in seeds/ other than its index.
fn seeds_path(text: &str) -> bool {
    text.match_indices("seeds/").any(|(at, _)| {
        let rest = &text[at + "seeds/".len()..];
        rest.starts_with(|c: char| c.is_alphanumeric()) && !rest.starts_with("index.md")
    })
}

/// What `line` is faulted for (none when it passes). `fenced` says the line is inside a
/// fenced block of a Markdown file.
fn faults(line: &str, fenced: bool, papers: &[String]) -> Vec<&'static str> {
    let lower = line.to_lowercase();
    let mut found = Vec::new();
    let stem = |f: &String| f.rsplit_once('.').map_or(f.clone(), |(s, _)| s.to_string()).to_lowercase();
    if papers.iter().any(|f| has_phrase(&lower, &stem(f))) || seeds_path(&lower) {
        found.push("a paper's file name (cite it by the title in ../shared/seeds/INDEX.md)");
    }
    if fenced {
        return found;
    }
    if reference_number(&without_code(line)) {
        found.push("a reference number as a citation (cite the paper by its title and section)");
    }
    if has_phrase(&lower, "the seed") || has_phrase(&lower, "seed paper") || has_phrase(&lower, "seed papers") {
        found.push("\"the seed\" / \"seed paper\" (cite the paper by its title)");
    }
    if PERSON_WORDS.iter().any(|w| has_phrase(&lower, w)) || line.contains("(not committed)") {
        found.push("a person credited with work (say what was run, or what the file is)");
    }
    if issue_number(&lower) || has_phrase(&lower, "the issue") {
        found.push("an issue named (which issue did what stays in git)");
    }
    found
}

/// Each faulted line of `text` as `<name>:<line>: <fault>: <line>`.
fn hits(name: &str, text: &str, papers: &[String]) -> Vec<String> {
    let markdown = name.ends_with(".md");
    let mut fenced = false;
    let mut out = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let fence = markdown && (line.trim_start().starts_with("```") || line.trim_start().starts_with("~~~"));
        if fence {
            fenced = !fenced;
        }
        for fault in faults(line, fenced || fence, papers) {
            out.push(format!("{name}:{}: {fault}: {}", n + 1, line.trim()));
        }
    }
    out
}

/// Every hit in the repository at `repo`, or why the reading failed.
fn scan(repo: &Path, index: &Path) -> Result<Vec<String>, String> {
    let papers = paper_files(index)?;
    let gitignore = std::fs::read_to_string(repo.join(".gitignore")).map_err(|e| format!(".gitignore: {e}"))?;
    let ignored = ignored(&gitignore)?;
    let mut files = Vec::new();
    for entry in READ {
        text_files(&repo.join(entry), &ignored, &mut files)?;
    }
    let mut found = Vec::new();
    for file in files {
        let name = file.strip_prefix(repo).unwrap_or(&file).display().to_string();
        let text = std::fs::read_to_string(&file).map_err(|e| format!("{name}: not read as UTF-8 text: {e}"))?;
        found.extend(hits(&name, &text, &papers));
    }
    Ok(found)
}

#[test]
fn no_file_cites_a_paper_by_file_or_number_credits_a_person_or_names_an_issue() {
    let repo = root();
    let found = scan(&repo, &repo.join("../shared/seeds/INDEX.md")).unwrap_or_else(|e| panic!("{e}"));
    assert!(found.is_empty(), "{} lines:\n{}", found.len(), found.join("\n"));
}

const PAPER: &str = "hybrid-full-adder.txt";

/// The faults of `line` as the 3rd line of a file `x.md`, each checked to name the file and
/// line.
fn faults_of(line: &str) -> Vec<String> {
    let name = "x.md";
    let text = format!("# Title\n\n{line}\n");
    let found = hits(name, &text, &[PAPER.to_string()]);
    for hit in &found {
        assert!(hit.starts_with(&format!("{name}:3: ")), "{hit}");
    }
    found
}

#[test]
fn each_rule_finds_its_case_by_file_and_line_and_passes_its_near_case() {
    let cases: [(&str, &str, &[&str]); 5] = [
        (
            "file name",
            "a paper's file name",
            &["As hybrid-full-adder.txt shows.", "See Hybrid-Full-Adder, section 4.", "../shared/seeds/old-name.pdf"],
        ),
        (
            "reference number",
            "a reference number",
            &["| [1] CPL + TG hybrid | 23.5 |", "as in [6] and [7].", "(see [7]) and", "the adders [8-10]", "[1] starts it"],
        ),
        ("seed", "\"the seed\"", &["the seed's Table 1", "The Seed paper says", "both seed papers"]),
        (
            "person",
            "a person credited",
            &["run by hand.", "the Hand-written CDL", "a handwritten netlist", "the hand-drawn cell", "hand-edited once", "placed Manually", "A script (not committed) wrote it"],
        ),
        ("issue", "an issue named", &["as issue 12 named", "issues 11/15", "Issue #40's list", "the issue's sweep", "what The Issue asks"]),
    ];
    for (rule, fault, found) in cases {
        for line in found {
            let hits = faults_of(line);
            assert!(hits.iter().any(|h| h.contains(fault)), "{rule}: not found in {line:?}: {hits:?}");
        }
    }
    let near = [
        "sum[1] and x[1] and &[1] index a slice",
        "index_1 [0][0] of a Liberty table",
        "a list `[1]` in a code span",
        "the paper's title, \"Hybrid full adder\", section 4",
        "seed = 14, a fixed seed, seed 14, seeded by the restart",
        "the tissue 3 and a Tissue",
        "by handle, handwriting, the hand, a handle-drawn",
        "not committed: build/ output",
        "the issues of scale, reissue 4",
        "../shared/seeds/INDEX.md gives the titles; ../shared/seeds/ holds them",
        "a value [1.5] and [a] and [1,2]",
    ];
    for line in near {
        assert!(faults_of(line).is_empty(), "found in {line:?}: {:?}", faults_of(line));
    }
    let text = "text\n```\n| [1] quoted, should be manually merged, issue 3 |\nhybrid-full-adder.txt\n```\n| [1] a row |\n";
    let fenced = hits("x.md", text, &[PAPER.to_string()]);
    assert_eq!(fenced.len(), 2, "a fenced block is read for file names alone: {fenced:?}");
    assert!(fenced[0].starts_with("x.md:4: a paper's file name"), "{fenced:?}");
    assert!(fenced[1].starts_with("x.md:6: a reference number"), "{fenced:?}");
}

#[test]
fn a_missing_or_unreadable_index_a_gitignore_line_or_a_kind_of_file_not_known_fails() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("docs_words");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let index = dir.join("INDEX.md");
    assert!(paper_files(&index).unwrap_err().contains("INDEX.md"), "a missing index fails");
    std::fs::write(&index, "| title | what |\n|---|---|\n| A | B |\n").unwrap();
    assert!(paper_files(&index).unwrap_err().contains("no table with a `file` column"));
    std::fs::write(&index, "| title | file |\n|---|---|\n").unwrap();
    assert!(paper_files(&index).unwrap_err().contains("names no file"));
    std::fs::write(&index, "| title | file |\n|---|---|\n| A |  |\n").unwrap();
    assert!(paper_files(&index).unwrap_err().contains("without a file"));
    std::fs::write(&index, "| title | file |\n|---|---|\n| A | adder-a.txt |\n| B | adder-b.txt |\n").unwrap();
    assert_eq!(paper_files(&index).unwrap(), ["adder-a.txt", "adder-b.txt"]);
    assert!(ignored("*.gds\nbuild/\n/target/\n# note\n").is_ok());
    assert!(ignored("*.gds\nsub/*.log\n").unwrap_err().contains("sub/*.log"));

    let repo = dir.join("repo");
    for entry in READ {
        let path = repo.join(entry);
        if entry.contains('.') || entry == "Makefile" {
            std::fs::create_dir_all(&repo).unwrap();
            std::fs::write(&path, "words\n").unwrap();
        } else {
            std::fs::create_dir_all(&path).unwrap();
        }
    }
    std::fs::write(repo.join(".gitignore"), "*.gds\n__pycache__/\n").unwrap();
    std::fs::write(repo.join("cells/a.gds"), [0u8, 159, 146]).unwrap();
    std::fs::create_dir_all(repo.join("scripts/__pycache__")).unwrap();
    std::fs::write(repo.join("scripts/__pycache__/x.pyc"), [0u8, 159, 146]).unwrap();
    std::fs::write(repo.join("docs/a.md"), "line\nrun by hand\n").unwrap();
    assert_eq!(scan(&repo, &index).unwrap(), ["docs/a.md:2: a person credited with work (say what was run, or what the file is): run by hand"]);
    std::fs::write(repo.join("docs/b.md"), [b'a', 159, 146]).unwrap();
    assert!(scan(&repo, &index).unwrap_err().contains("docs/b.md: not read as UTF-8"));
    std::fs::remove_file(repo.join("docs/b.md")).unwrap();
    std::fs::write(repo.join("src/x.bin"), "x").unwrap();
    assert!(scan(&repo, &index).unwrap_err().contains("x.bin: a kind of file this test does not know"));
    std::fs::remove_file(repo.join("src/x.bin")).unwrap();
    std::fs::remove_dir_all(repo.join("benches")).unwrap();
    assert!(scan(&repo, &index).unwrap_err().contains("benches: missing"));
    assert!(scan(&repo, &dir.join("none.md")).unwrap_err().contains("none.md"));
}
