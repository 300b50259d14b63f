//! docs/format.md stays true to the parsers: its worked examples build with the real
//! parser, generator and routers, every word the parsers accept appears in it, and every
//! lab sheet links it.
use gatelabs::{routescript, symbolic};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn doc() -> String {
    std::fs::read_to_string(root().join("docs/format.md")).unwrap()
}

/// The fenced blocks of `text` marked `sym` or `route`, in order: (marker, body).
pub(crate) fn blocks(text: &str) -> Vec<(String, String)> {
    let mut found = Vec::new();
    let mut open: Option<(String, String)> = None;
    for line in text.lines() {
        match (&mut open, line.trim_end()) {
            (None, fence) if fence == "```sym" || fence == "```route" => open = Some((fence[3..].to_string(), String::new())),
            (Some(_), "```") => found.push(open.take().unwrap()),
            (Some((_, body)), _) => {
                body.push_str(line);
                body.push('\n');
            }
            (None, _) => {}
        }
    }
    assert!(open.is_none(), "a `sym` or `route` block is not closed");
    found
}

/// The worked examples of `text`: each `sym` block with the `route` block after it.
pub(crate) fn examples(text: &str) -> Vec<(String, String)> {
    let blocks = blocks(text);
    let mut pairs = Vec::new();
    let mut iter = blocks.into_iter();
    while let Some((marker, sym)) = iter.next() {
        assert_eq!(marker, "sym", "a `route` block without a `sym` block before it");
        let (marker, route) = iter.next().expect("every `sym` example is followed by its `route` block");
        assert_eq!(marker, "route", "a `sym` block must be followed by its `route` block");
        pairs.push((sym, route));
    }
    pairs
}

/// Writes the example as `<dir>/<short>/<short>.sym` and `.route` and builds it; the
/// cell's short name, or the build error.
fn build_example(sym: &str, route: &str, dir: &Path) -> Result<String, String> {
    let name = sym
        .lines()
        .find_map(|l| l.split('#').next().unwrap().trim().strip_prefix("cell "))
        .ok_or("the example has no `cell` line")?
        .trim()
        .to_string();
    let short = name.trim_start_matches("gatelabs__").to_string();
    let folder = dir.join(&short);
    std::fs::create_dir_all(&folder).unwrap();
    let (sym_path, route_path) = (folder.join(format!("{short}.sym")), folder.join(format!("{short}.route")));
    std::fs::write(&sym_path, sym).unwrap();
    std::fs::write(&route_path, route).unwrap();
    let built = gatelabs::build::build(&sym_path, &route_path).map_err(|e| e.to_string())?;
    assert_eq!(built.layout.name, name);
    Ok(short)
}

fn scratch(name: &str) -> PathBuf {
    let dir = root().join("build/doc-tests").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

#[test]
fn the_worked_examples_build() {
    let dir = scratch("examples");
    let examples = examples(&doc());
    assert!(examples.len() >= 3, "docs/format.md has {} worked examples", examples.len());
    let built: Vec<String> = examples.iter().map(|(sym, route)| build_example(sym, route, &dir).unwrap_or_else(|e| panic!("docs/format.md example: {e}"))).collect();
    assert_eq!(built, ["doc_nand2", "doc_nand2_listed", "doc_tbuf", "doc_lvt"]);
    // The examples use every token form the grammar has.
    let all: String = examples.iter().map(|(sym, _)| sym.as_str()).collect();
    for form in ["~", " . ", "@", " /", "n.lvt", ":in", ":out", "\ndevice "] {
        assert!(all.contains(form), "no worked example uses `{form}`");
    }
}

#[test]
fn a_damaged_example_fails_to_build() {
    let dir = scratch("damaged-example");
    let (sym, route) = examples(&doc()).remove(0);
    let e = build_example(&sym.replace("strip n ", "strip q "), &route, &dir).unwrap_err();
    assert!(e.contains("doc_nand2.sym:") && e.contains("expected strip kind `n`, `p` or `n.lvt`, found `q`"), "{e}");
}

/// The lines of the first `text` block after `heading_text` in `text`.
pub(crate) fn text_block_after(text: &str, heading_text: &str) -> Vec<String> {
    let after = &text[text.find(heading_text).expect("the doc has the passage")..];
    let body = &after[after.find("```text\n").expect("a text block follows") + 8..];
    body[..body.find("```").unwrap()].lines().map(String::from).collect()
}

#[test]
fn the_device_list_example_fails_as_the_doc_shows_when_damaged() {
    let dir = scratch("damaged-device-list");
    let (sym, route) = examples(&doc()).remove(1);
    assert!(sym.contains("cell gatelabs__doc_nand2_listed"), "{sym}");
    let strip = "strip p w=0.42 : VPWR A Y B VPWR";
    let e = build_example(&sym.replace(strip, "strip p :"), &route, &dir).unwrap_err();
    let shown = text_block_after(&doc(), "With the p strip left empty");
    let got: Vec<&str> = e.lines().collect();
    assert_eq!(got.len(), shown.len(), "{e}");
    for (line, doc_line) in got.iter().zip(&shown) {
        assert!(line.ends_with(doc_line.as_str()), "the doc shows `{doc_line}`, the build says `{line}`");
    }
    // The pfets' range ends at 0.63 um: exactly there builds, 5 nm over does not.
    assert!(build_example(&sym.replace(strip, "strip p w=0.63 : VPWR A Y B VPWR"), &route, &dir).is_ok());
    let e = build_example(&sym.replace(strip, "strip p w=0.635 : VPWR A Y B VPWR"), &route, &dir).unwrap_err();
    assert!(e.contains("doc_nand2_listed.sym:9: device MPA (p, gate A, between VPWR and Y): total width 0.635 um is outside its range 0.36..0.63 um"), "{e}");
}

/// Every word the parsers accept that `text` does not show as code (`word`, keys as `w=`).
fn missing_words(text: &str) -> Vec<String> {
    let mut words: Vec<&str> = Vec::new();
    words.extend(symbolic::STATEMENTS);
    words.extend(symbolic::TEMPLATES);
    words.extend(symbolic::PIN_DIRECTIONS.map(|(w, _)| w));
    words.extend(symbolic::STRIP_KINDS.map(|(w, _)| w));
    words.extend(routescript::STATEMENTS);
    words.extend(routescript::ROUTERS.map(|(w, _)| w));
    words.extend(routescript::COST_KNOBS);
    words.extend(routescript::LAYERS.map(|(w, _)| w));
    let plain = words.into_iter().map(|w| format!("`{w}`"));
    let keys = symbolic::STRIP_KEYS.into_iter().chain(symbolic::DEVICE_KEYS).chain([routescript::NET_ROUTER_OPTION]).map(|k| format!("{k}="));
    plain.chain(keys).filter(|w| !text.contains(w.as_str())).collect()
}

#[test]
fn every_word_the_parsers_accept_is_documented() {
    assert_eq!(missing_words(&doc()), Vec::<String>::new());
}

#[test]
fn a_doc_without_a_keyword_fails_the_word_check() {
    let text = doc();
    assert_eq!(missing_words(&text.replace("`growth`", "growth")), ["`growth`"]);
    assert_eq!(missing_words(&text.replace("`n.lvt`", "n.lvt")), ["`n.lvt`"]);
    assert_eq!(missing_words(&text.replace("row=", "row")), ["row="]);
    assert_eq!(missing_words(&text.replace("`device`", "device")), ["`device`"]);
}

/// Whether a lab sheet links docs/format.md (a relative Markdown link from labs/<lab>/).
fn links_format(sheet: &str) -> bool {
    sheet.contains("](../../docs/format.md)")
}

#[test]
fn every_lab_sheet_links_the_format() {
    let mut sheets = 0;
    for entry in std::fs::read_dir(root().join("labs")).unwrap().flatten() {
        let sheet = entry.path().join("README.md");
        if sheet.is_file() {
            sheets += 1;
            assert!(links_format(&std::fs::read_to_string(&sheet).unwrap()), "{} does not link ../../docs/format.md", sheet.display());
        }
    }
    assert!(sheets >= 15, "found {sheets} lab sheets");
    let tg = std::fs::read_to_string(root().join("labs/tg_1/README.md")).unwrap();
    assert!(!links_format(&tg.replace("](../../docs/format.md)", "]")), "a sheet without the link must fail");
}
