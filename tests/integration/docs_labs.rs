//! The pages every lab sheet leans on stay true, and the sheets leave the layout to the
//! student: docs/labs.md's example builds and fails as shown; docs/labs_worked.md shows the
//! committed grader cases it claims (graded by grade_cases) and the builder's real
//! messages; every sheet links both shared pages; no sheet, and not docs/labs.md, quotes a
//! run of the reference's strip tokens.
use crate::docs_format::{examples, text_block_after};
use crate::grade_support as support;
use gatelabs::device_list::ListedDevice;
use gatelabs::grade::checks;
use gatelabs::grade::lab::{self, Lab};
use std::path::{Path, PathBuf};

fn read(relative: &str) -> String {
    std::fs::read_to_string(support::root().join(relative)).unwrap_or_else(|e| panic!("{relative}: {e}"))
}

/// Writes `sym` and `route` as `<dir>/<name>.sym` and `.route` and builds them (against
/// `devices` when given, else the source's own list); the build error, if any.
fn build_text(dir: &Path, name: &str, sym: &str, route: &str, devices: Option<&[ListedDevice]>) -> Result<(), String> {
    std::fs::create_dir_all(dir).unwrap();
    let (sym_path, route_path) = (dir.join(format!("{name}.sym")), dir.join(format!("{name}.route")));
    std::fs::write(&sym_path, sym).unwrap();
    std::fs::write(&route_path, route).unwrap();
    gatelabs::build::build_listed(&sym_path, &route_path, devices).map(|_| ()).map_err(|e| format!("{e:#}"))
}

/// Asserts that `error` is, line by line, what `page` shows in the text block after `passage`.
fn assert_shown(page: &str, passage: &str, error: &str) {
    let shown = text_block_after(&read(page), passage);
    let got: Vec<&str> = error.lines().collect();
    assert_eq!(got.len(), shown.len(), "{page} after `{passage}` shows {shown:?}, the build says:\n{error}");
    for (line, page_line) in got.iter().zip(&shown) {
        assert!(line.ends_with(page_line.as_str()), "{page} shows `{page_line}`, the build says `{line}`");
    }
}

fn replaced(text: &str, from: &str, to: &str) -> String {
    assert!(text.contains(from), "`{from}` is not in the example");
    text.replace(from, to)
}

#[test]
fn the_shared_page_example_builds_and_fails_as_shown_in_another_gate_order() {
    let dir = support::scratch("docs_labs_example");
    let pairs = examples(&read("docs/labs.md"));
    assert_eq!(pairs.len(), 1, "docs/labs.md has one worked example");
    let (sym, route) = &pairs[0];
    assert!(sym.contains("cell gatelabs__doc_aoi21\n"), "{sym}");
    build_text(&dir.join("as_shown"), "doc_aoi21", sym, route, None).unwrap();
    let reordered = replaced(sym, "strip n w=0.42 : VGND C Y A@0.65 ~M B@0.65 VGND", "strip n w=0.42 : VGND B@0.65 ~M A@0.65 Y C VGND");
    let e = build_text(&dir.join("reordered"), "doc_aoi21", &reordered, route, None).unwrap_err();
    assert_shown("docs/labs.md", "and the build stops:", &e);
}

/// The grader case a worked example names in its first line: `# tests/cases/<lab>/<case>/<file>`.
fn named_case_file(block: &str) -> PathBuf {
    let first = block.lines().next().unwrap_or_default();
    let path = first.strip_prefix("# ").and_then(|rest| rest.split(':').next()).unwrap_or_else(|| panic!("no case path in `{first}`"));
    assert!(path.starts_with("tests/cases/"), "{path}");
    PathBuf::from(path)
}

#[test]
fn the_worked_examples_are_graded_cases_that_build_against_their_labs_list() {
    let mut folders = Vec::new();
    for (sym, route) in examples(&read("docs/labs_worked.md")) {
        let (sym_file, route_file) = (named_case_file(&sym), named_case_file(&route));
        assert_eq!(sym_file.parent(), route_file.parent(), "one case folder for both files");
        for (file, block) in [(&sym_file, &sym), (&route_file, &route)] {
            assert_eq!(&read(file.to_str().unwrap()), block, "{} differs from what docs/labs_worked.md shows", file.display());
        }
        let folder = sym_file.parent().unwrap().to_path_buf();
        let lab_name = folder.parent().unwrap().file_name().unwrap().to_str().unwrap().to_string();
        let case_name = folder.file_name().unwrap().to_str().unwrap().to_string();
        let lab = Lab::load(&lab::default_labs_dir(), &lab_name).unwrap();
        let root = support::root();
        if let Err(e) = gatelabs::build::build_listed(&root.join(&sym_file), &root.join(&route_file), Some(&lab.devices)) {
            panic!("{}: {e:#}", sym_file.display());
        }
        // The grader cases grade it, and it must pass every check there.
        let case = support::cases(&lab_name).into_iter().find(|c| c.submission.as_deref() == Some(Path::new(&case_name)));
        let case = case.unwrap_or_else(|| panic!("tests/cases/{lab_name}/cases.toml has no case for {case_name}"));
        assert_eq!(case.passes, checks::names(), "{lab_name}/{case_name} must pass every check");
        folders.push(folder);
    }
    assert_eq!(folders, [PathBuf::from("tests/cases/tg_1/worked_split"), PathBuf::from("tests/cases/mux2i_1/worked")]);
}

#[test]
fn the_worked_examples_changed_as_the_page_says_fail_as_it_shows() {
    let dir = support::scratch("docs_labs_worked_changed");
    let pairs = examples(&read("docs/labs_worked.md"));
    let tg = Lab::load(&lab::default_labs_dir(), "tg_1").unwrap();
    let mux = Lab::load(&lab::default_labs_dir(), "mux2i_1").unwrap();
    let (tg_sym, tg_route) = &pairs[0];
    let (mux_sym, mux_route) = &pairs[1];
    let page = "docs/labs_worked.md";

    let unsplit = replaced(&replaced(tg_sym, "strip n w=0.42 : A /EN Y", "strip n w=0.42 : A EN Y"), "strip p w=0.62 : A /EN_B Y", "strip p w=0.64 : A EN_B Y");
    let e = build_text(&dir.join("unsplit"), "tg_1", &unsplit, tg_route, Some(&tg.devices)).unwrap_err();
    assert_shown(page, "Put both in column 2 anyway and the build says so:", &e);

    let wide = replaced(&replaced(tg_sym, "strip n w=0.42", "strip n w=0.52"), "strip p w=0.62", "strip p w=0.64");
    let e = build_text(&dir.join("wide_split"), "tg_1", &wide, tg_route, Some(&tg.devices)).unwrap_err();
    assert_shown(page, "At n 0.52 um and p 0.64 um the build says:", &e);

    let p_empty = replaced(mux_sym, "strip p w=0.64 : SB S VPWR M Y . . . A0 S M SB A1", "strip p :");
    let e = build_text(&dir.join("p_empty"), "mux2i_1", &p_empty, mux_route, Some(&mux.devices)).unwrap_err();
    assert_shown(page, "With the n strip written and the p strip still empty", &e);

    let wide_p = replaced(mux_sym, "strip p w=0.64", "strip p w=0.66");
    let e = build_text(&dir.join("wide_p"), "mux2i_1", &wide_p, mux_route, Some(&mux.devices)).unwrap_err();
    assert_shown(page, "At p 0.66 um the build", &e);
}

/// Whether a lab sheet links `page` (a relative link from labs/<lab>/).
fn links(sheet: &str, page: &str) -> bool {
    sheet.contains(&format!("](../../docs/{page})"))
}

#[test]
fn every_sheet_links_the_shared_page_and_the_worked_labs_their_answers() {
    let labs_dir = lab::default_labs_dir();
    let names = Lab::names(&labs_dir);
    assert_eq!(names.len(), 16, "{names:?}");
    for name in &names {
        let sheet = read(&format!("labs/{name}/README.md"));
        assert!(links(&sheet, "labs.md"), "labs/{name}/README.md does not link ../../docs/labs.md");
        let worked = name == "tg_1" || name == "mux2i_1";
        assert_eq!(links(&sheet, "labs_worked.md"), worked, "labs/{name}/README.md and ../../docs/labs_worked.md");
    }
    let tg = read("labs/tg_1/README.md");
    assert!(!links(&tg.replace("](../../docs/labs.md)", "]"), "labs.md"), "a sheet without the link must fail");
}

#[test]
fn the_shared_page_describes_every_check() {
    let page = read("docs/labs.md");
    let undescribed = |text: &str| -> Vec<&str> { checks::names().into_iter().filter(|c| !text.contains(&format!("| `{c}` |"))).collect() };
    assert_eq!(undescribed(&page), Vec::<&str>::new());
    assert_eq!(undescribed(&page.replace("| `lvs` |", "| lvs |")), ["lvs"], "a page without a check's row must fail");
}

/// Consecutive tokens of the reference's strips that a sheet must not quote together.
const QUOTED_RUN: usize = 4;

/// The words of `text`: runs of letters, digits and `_`.
fn words(text: &str) -> Vec<&str> {
    text.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).filter(|w| !w.is_empty()).collect()
}

/// Every run of [`QUOTED_RUN`] consecutive tokens of `lab`'s reference strips, the tokens
/// bare (`~`, `/` and `@<um>` dropped) and a `.` ending a run; and the same with the
/// uncontacted nodes left out, as prose writes a stack (`VPWR-A-B-HN`).
fn reference_runs(lab: &str) -> Vec<Vec<String>> {
    let sym = read(&format!("cells/{lab}/{lab}.sym"));
    let mut runs = Vec::new();
    for line in sym.lines().filter(|l| l.starts_with("strip ")) {
        let tokens = line.split_once(':').unwrap().1.split_whitespace();
        for keep_inner in [true, false] {
            let mut segment: Vec<String> = Vec::new();
            for token in tokens.clone().chain(["."]) {
                if token == "." {
                    runs.extend(segment.windows(QUOTED_RUN).map(<[String]>::to_vec));
                    segment.clear();
                } else if keep_inner || !token.starts_with('~') {
                    segment.push(token.trim_start_matches(['~', '/']).split('@').next().unwrap().to_string());
                }
            }
        }
    }
    runs.sort();
    runs.dedup();
    runs
}

/// The runs of `runs` that `text` quotes as consecutive words.
fn quoted(text: &str, runs: &[Vec<String>]) -> Vec<String> {
    let words = words(text);
    runs.iter().filter(|run| words.windows(run.len()).any(|w| w.iter().zip(run.iter()).all(|(a, b)| a == b))).map(|run| run.join(" ")).collect()
}

#[test]
fn no_sheet_and_not_the_shared_page_quotes_the_reference_placement() {
    let shared = read("docs/labs.md");
    let mut found = Vec::new();
    for name in Lab::names(&lab::default_labs_dir()) {
        let runs = reference_runs(&name);
        for (page, text) in [(format!("labs/{name}/README.md"), read(&format!("labs/{name}/README.md"))), ("docs/labs.md".to_string(), shared.clone())] {
            found.extend(quoted(&text, &runs).into_iter().map(|run| format!("{page} quotes `{run}` from cells/{name}/{name}.sym")));
        }
    }
    assert!(found.is_empty(), "{}", found.join("\n"));
}

#[test]
fn a_sheet_quoting_four_reference_tokens_in_a_row_fails_and_three_do_not() {
    let sheet = read("labs/xnx8_1/README.md");
    let runs = reference_runs("xnx8_1");
    // The reference's n strip opens `VGND XN@0.65 X A ~N B VGND`.
    assert_eq!(quoted(&format!("{sheet}\nthe stack VGND-XN-X-A\n"), &runs), ["VGND XN X A"]);
    assert_eq!(quoted(&format!("{sheet}\nthe stack VGND-XN-X\n"), &runs), Vec::<String>::new());
    // Written as prose writes a stack, without the uncontacted node N.
    assert_eq!(quoted(&format!("{sheet}\nX-A-B-VGND\n"), &runs), ["X A B VGND"]);
}
