//! KLayout DRC with the kit's `sky130A_mr.drc` deck, counted from its lyrdb report.
//!
//! The deck checks nothing without `-rd feol=1 -rd beol=1` and resolves a relative
//! report path against the input's folder, so both are always passed (absolute).
//! It reports markers in the coordinates of the subcell they fall in, so, as for Magic,
//! the check runs on a flattened copy of the top cell: markers are then top coordinates.
//! Several layouts are checked in one run of the deck over them merged ([`super::merge`]);
//! `scripts/signoff/klayout_drc_many.rb` splits its report back per layout.
//!
//! A report is read whole or not at all ([`read_lyrdb`]), since a zero read from half a report
//! would pass a layout. The whole file must parse as XML through its closing tags (a report cut
//! anywhere, or with one tag garbled, does not); its root must be `<report-database>`, holding
//! one `<categories>` and one `<items>` among the sections KLayout writes; every category must
//! have a name, every item exactly one category declared in `<categories>` and `<values>` with
//! at least one value with geometry (box, edge, edge pair, polygon, path or label, its
//! coordinates all numbers), whose box is the item's marker, so there are as many markers as
//! `<item>` tags. An element, value kind or text it does not know is refused as well. A report
//! refused is an infrastructure error ([`crate::tool::ToolError::UnreadableReport`]) naming the
//! file and what is missing or wrong, never a verdict on the layout. The report of a merged run
//! is read so too, and the per-layout reports split from it must hold its items rule by rule.
use super::drc::{group, Deck, DrcReport};
use super::merge::{DrcJob, MergedLayout, MERGED_TOP};
use super::runner::{gds_with_cell, output_dir, run, script, tail};
use super::{Rect, Result, RuleViolations, SignoffError, Stage};
use crate::tool;
use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};
use std::time::Instant;

/// The deck on `top` of `gds` as drawn, hierarchy kept: the deck runs in KLayout's deep
/// mode, which checks each repeated cell once and the places where instances meet, so a
/// large array of a few cells takes about half the flat run's time. Counts and rules are
/// the flat run's (the NPC-damaged abutment array gives npc.1 x62, npc.2 x2 both ways);
/// markers are in the coordinates of the cell they fall in, so use it where only counts
/// matter. Report: `<out_dir>/klayout_drc.lyrdb`.
pub fn klayout_drc_hierarchical(gds: &Path, top: &str, out_dir: &Path) -> Result<DrcReport> {
    let gds = gds_with_cell(gds, top)?;
    let dir = output_dir(out_dir)?;
    let mut reports = run_deck(&[(gds, top, dir)], Instant::now())?;
    Ok(reports.remove(0))
}

/// Runs the kit deck on `top` of `gds`, flattened (`<out_dir>/merged.gds`); the report is
/// `<out_dir>/klayout_drc.lyrdb`.
pub fn klayout_drc(gds: &Path, top: &str, out_dir: &Path) -> Result<DrcReport> {
    let mut reports = klayout_drc_batch(&[DrcJob { gds, top, out_dir }])?;
    Ok(reports.remove(0))
}

/// Runs the kit deck once over the layouts of `jobs` merged side by side (in the first job's
/// folder, [`super::merge`]); each job's report is `<out_dir>/klayout_drc.lyrdb`, its markers
/// in its own coordinates. Reports in job order.
pub fn klayout_drc_batch(jobs: &[DrcJob]) -> Result<Vec<DrcReport>> {
    let Some(first) = jobs.first() else {
        return Ok(Vec::new());
    };
    let merged = MergedLayout::new(jobs, first.out_dir)?;
    klayout_drc_merged(&merged, jobs, first.out_dir)
}

/// The kit deck once on `merged` (the layouts of `jobs`), run from `dir`; its report
/// ([`merged_report`]) split into each job's `<out_dir>/klayout_drc.lyrdb` by
/// `scripts/signoff/klayout_drc_many.rb`. Every report is read whole, the merged one too, and
/// the split reports must hold the merged one's items rule by rule; else an
/// [`crate::tool::ToolError::UnreadableReport`] naming the report at fault.
pub fn klayout_drc_merged(merged: &MergedLayout, jobs: &[DrcJob], dir: &Path) -> Result<Vec<DrcReport>> {
    let start = Instant::now();
    let dir = output_dir(dir)?;
    let mut windows = String::new();
    let mut layouts = Vec::with_capacity(jobs.len());
    for (job, w) in jobs.iter().zip(&merged.windows) {
        let out = output_dir(job.out_dir)?;
        let report = fresh_report(&out, &[])?;
        windows.push_str(&format!("{} {} {} {} {}\n", w.left, w.right, w.shift, job.top, report.display()));
        layouts.push((job.gds.to_path_buf(), job.top, out));
    }
    let windows_file = dir.join("klayout_drc_windows.txt");
    std::fs::write(&windows_file, windows).map_err(|e| SignoffError::tool("klayout", format!("{}: {e}", windows_file.display())))?;
    // An earlier run's merged report must not stand for this run's.
    let merged_file = merged_report(&merged.gds);
    let _ = std::fs::remove_file(&merged_file);
    let run = run_runner(&[format!("merged={}", merged.gds.display()), format!("top_cell={MERGED_TOP}"), format!("windows={}", windows_file.display())], &dir)?;
    let parts = reports(&layouts, &run, &format!("check ({} layouts merged into one run of the deck)", jobs.len()), start)?;
    // The split reports are whole; so must the report they were split from be, and they must
    // hold its items, rule by rule: a merged report cut on disk, or a split that lost items,
    // gives no layout a verdict.
    let whole = read_lyrdb(&merged_file)?;
    split_adds_up(&whole, &parts, &merged_file)?;
    Ok(parts)
}

/// One KLayout process running the kit deck on each `(gds, top, out_dir)` as drawn, in turn.
fn run_deck(layouts: &[(PathBuf, &str, PathBuf)], start: Instant) -> Result<Vec<DrcReport>> {
    let mut list = String::new();
    for (gds, top, dir) in layouts {
        let report = fresh_report(dir, &[gds])?;
        list.push_str(&format!("{} {} {}\n", gds.display(), top, report.display()));
    }
    let run_dir = &layouts[0].2;
    let job_list = run_dir.join("klayout_drc_jobs.txt");
    std::fs::write(&job_list, list).map_err(|e| SignoffError::tool("klayout", format!("{}: {e}", job_list.display())))?;
    let run = run_runner(&[format!("jobs={}", job_list.display())], run_dir)?;
    reports(layouts, &run, "check (hierarchy kept)", start)
}

/// `<dir>/klayout_drc.lyrdb`, any report an earlier run left there removed (it must not pass
/// for this run's), checked with `inputs` for white space: the runner reads paths from
/// space-separated lines.
fn fresh_report(dir: &Path, inputs: &[&Path]) -> Result<PathBuf> {
    let report = dir.join("klayout_drc.lyrdb");
    let _ = std::fs::remove_file(&report);
    for path in inputs.iter().copied().chain([report.as_path()]) {
        if path.to_str().is_none_or(|p| p.contains(char::is_whitespace)) {
            return Err(SignoffError::tool("klayout", format!("path {} has white space or is not UTF-8", path.display())));
        }
    }
    Ok(report)
}

/// `scripts/signoff/klayout_drc_many.rb` with the kit deck and `defines`, from `dir`.
fn run_runner(defines: &[String], dir: &Path) -> Result<tool::ToolRun> {
    let deck = tool::sky130a().join("libs.tech/klayout/drc/sky130A_mr.drc");
    let runner = script("klayout_drc_many.rb");
    let mut all = vec![
        format!("deck={}", deck.display()),
        "feol=1".into(),
        "beol=1".into(),
        "offgrid=1".into(),
        // The deck's threads: the cores this process may use (taskset narrows them), no more.
        format!("thr={}", std::thread::available_parallelism().map_or(1, |n| n.get())),
    ];
    all.extend_from_slice(defines);
    let mut args = vec!["-b", "-r", runner.to_str().unwrap_or_default()];
    for define in &all {
        args.extend(["-rd", define.as_str()]);
    }
    run("klayout", &args, dir)
}

/// The report the runner wrote for each `(gds, top, out_dir)`, each read whole ([`read_lyrdb`]).
fn reports(layouts: &[(PathBuf, &str, PathBuf)], run: &tool::ToolRun, how: &str, start: Instant) -> Result<Vec<DrcReport>> {
    let mut reports = Vec::with_capacity(layouts.len());
    for (gds, top, dir) in layouts {
        let report = dir.join("klayout_drc.lyrdb");
        if !report.exists() {
            return Err(SignoffError::unreadable(
                "klayout",
                &report,
                format!("the run wrote no report for {top}; its output ends:\n{}", tail(&run.text())),
            ));
        }
        let rules = read_lyrdb(&report)?.violations();
        reports.push(DrcReport {
            deck: Deck::KlayoutMr,
            gds: gds.clone(),
            top: top.to_string(),
            total: rules.iter().map(|r| r.count).sum(),
            rules,
            report_file: report,
            stages: vec![Stage { name: how.to_string(), seconds: run.seconds }],
            seconds: start.elapsed().as_secs_f64(),
        });
    }
    Ok(reports)
}

/// The merged run's own report, written beside the merged layout by the runner.
pub fn merged_report(merged_gds: &Path) -> PathBuf {
    let mut name = merged_gds.as_os_str().to_os_string();
    name.push(".lyrdb");
    PathBuf::from(name)
}

/// Checks that the per-layout `parts` split from the merged report `merged_file` (`whole`)
/// hold its items, rule by rule: none lost, none made up.
fn split_adds_up(whole: &Lyrdb, parts: &[DrcReport], merged_file: &Path) -> Result<()> {
    let mut merged: BTreeMap<&str, usize> = BTreeMap::new();
    for item in &whole.items {
        *merged.entry(item.rule.as_str()).or_default() += 1;
    }
    let mut split: BTreeMap<&str, usize> = BTreeMap::new();
    for rule in parts.iter().flat_map(|p| &p.rules) {
        *split.entry(rule.rule.as_str()).or_default() += rule.count;
    }
    if merged == split {
        return Ok(());
    }
    let rules: std::collections::BTreeSet<&str> = merged.keys().chain(split.keys()).copied().collect();
    let differ: Vec<String> = rules
        .into_iter()
        .filter(|r| merged.get(r) != split.get(r))
        .map(|r| format!("{r}: {} here, {} there", merged.get(r).unwrap_or(&0), split.get(r).unwrap_or(&0)))
        .collect();
    Err(SignoffError::unreadable(
        "klayout",
        merged_file,
        format!(
            "its {} items do not add up to the {} items of the {} per-layout reports split from it ({})",
            whole.items.len(),
            split.values().sum::<usize>(),
            parts.len(),
            differ.join(", ")
        ),
    ))
}

/// A KLayout report database read whole.
#[derive(Debug, Clone, PartialEq)]
pub struct Lyrdb {
    /// Every declared category as `(path, description)`, in the report's order; a
    /// sub-category's path is its parent's and its name joined by `.`.
    pub categories: Vec<(String, String)>,
    pub items: Vec<LyrdbItem>,
}

/// One item of a KLayout report database.
#[derive(Debug, Clone, PartialEq)]
pub struct LyrdbItem {
    /// The path of its category (quotes removed), such as `m1.1`.
    pub rule: String,
    /// The cell whose coordinates the marker is in (a hierarchical run reports an error
    /// inside one subcell in that subcell).
    pub cell: String,
    /// The bounding box of its first value with geometry.
    pub marker: Rect,
}

impl Lyrdb {
    /// Violations per category, with the category's description.
    pub fn violations(&self) -> Vec<RuleViolations> {
        let descriptions: HashMap<&str, &str> = self.categories.iter().map(|(p, d)| (p.as_str(), d.as_str())).collect();
        group(self.items.iter().map(|item| {
            let text = descriptions.get(item.rule.as_str()).copied().unwrap_or_default().to_string();
            (item.rule.clone(), text, Some(item.marker))
        }))
    }
}

/// The KLayout report `file` read whole; an infrastructure error naming the file and what is
/// missing or wrong when it cannot be (the module doc says what it must be).
pub fn read_lyrdb(file: &Path) -> Result<Lyrdb> {
    let xml = std::fs::read_to_string(file).map_err(|e| {
        let what = match e.kind() {
            std::io::ErrorKind::NotFound => "there is no such file".to_string(),
            _ => format!("it cannot be read: {e}"),
        };
        SignoffError::unreadable("klayout", file, what)
    })?;
    Lyrdb::parse(&xml).map_err(|what| SignoffError::unreadable("klayout", file, what))
}

/// Violations per category of the KLayout report database `xml` (lyrdb), read whole; an
/// error names `file` (where the text came from) and what is missing or wrong.
pub fn parse_lyrdb(xml: &str, file: &Path) -> Result<Vec<RuleViolations>> {
    Lyrdb::parse(xml).map(|db| db.violations()).map_err(|what| SignoffError::unreadable("klayout", file, what))
}

/// What a report's root may hold (KLayout's writer): the sections read and those passed over.
const ROOT_SECTIONS: [&str; 8] = ["description", "original-file", "generator", "top-cell", "tags", "categories", "cells", "items"];
/// What an item may hold.
const ITEM_PARTS: [&str; 8] = ["tags", "category", "cell", "visited", "multiplicity", "comment", "image", "values"];

type Node<'a> = roxmltree::Node<'a, 'a>;
type Read<T> = std::result::Result<T, String>;

impl Lyrdb {
    /// Reads the report database `xml`, or says what is missing or wrong in it.
    pub fn parse(xml: &str) -> Read<Lyrdb> {
        let doc = roxmltree::Document::parse(xml).map_err(|e| match e {
            roxmltree::Error::UnexpectedEndOfStream | roxmltree::Error::UnclosedRootNode => cut_short(xml),
            roxmltree::Error::NoRootNode => "there is no XML element in it".to_string(),
            other => format!("it is not well-formed XML: {other}"),
        })?;
        let root = doc.root_element();
        if root.tag_name().name() != "report-database" {
            return Err(format!("its root is <{}>, not <report-database>", root.tag_name().name()));
        }
        let sections = element_children(root, &ROOT_SECTIONS)?;
        let categories_node = only(&sections, "categories", "<report-database>")?;
        let items_node = only(&sections, "items", "<report-database>")?;
        let mut categories = Vec::new();
        read_categories(categories_node, "", &mut categories)?;
        let declared: HashMap<&str, ()> = categories.iter().map(|(p, _)| (p.as_str(), ())).collect();
        let mut items = Vec::new();
        for (k, item) in element_children(items_node, &["item"])?.into_iter().enumerate() {
            items.push(read_item(item, k + 1, &declared)?);
        }
        // Every <item> tag of the text is an item read and each gave its marker: a second
        // count, from the text itself rather than from the tree, should the two ever differ.
        let tags = xml.matches("<item>").count();
        if tags != items.len() {
            return Err(format!("{tags} items but {} markers read", items.len()));
        }
        Ok(Lyrdb { categories, items })
    }
}

/// The declared categories under `node` (a `<categories>`), their paths under `parent`.
fn read_categories(node: Node, parent: &str, out: &mut Vec<(String, String)>) -> Read<()> {
    for category in element_children(node, &["category"])? {
        let parts = element_children(category, &["name", "description", "categories"])?;
        let name = leaf_text(only(&parts, "name", "a <category>")?, "a category's <name>")?;
        if name.is_empty() {
            return Err(format!("a category under '{parent}' has an empty <name>"));
        }
        let path = if parent.is_empty() { name } else { format!("{parent}.{name}") };
        let description = match at_most_one(&parts, "description", "a <category>")? {
            Some(d) => leaf_text(d, "a category's <description>")?,
            None => String::new(),
        };
        if out.iter().any(|(p, _)| *p == path) {
            return Err(format!("category '{path}' is declared twice"));
        }
        out.push((path.clone(), description));
        if let Some(subs) = at_most_one(&parts, "categories", "a <category>")? {
            read_categories(subs, &path, out)?;
        }
    }
    Ok(())
}

/// Item number `k` (from 1): its category, declared, and the box of its first value with
/// geometry.
fn read_item(item: Node, k: usize, declared: &HashMap<&str, ()>) -> Read<LyrdbItem> {
    let parts = element_children(item, &ITEM_PARTS)?;
    let whose = format!("item {k}'s");
    let category = only(&parts, "category", &format!("item {k}"))?;
    let text = leaf_text(category, &format!("{whose} <category>"))?;
    let rule = category_path(&text).map_err(|e| format!("{whose} category '{text}' {e}"))?;
    if !declared.contains_key(rule.as_str()) {
        return Err(format!("{whose} category '{rule}' is not declared in <categories>"));
    }
    let cell = match at_most_one(&parts, "cell", &format!("item {k}"))? {
        Some(c) => leaf_text(c, &format!("{whose} <cell>"))?,
        None => String::new(),
    };
    for part in ["tags", "visited", "multiplicity", "comment", "image"] {
        at_most_one(&parts, part, &format!("item {k}"))?;
    }
    let Some(values) = at_most_one(&parts, "values", &format!("item {k}"))? else {
        return Err(format!("item {k} (category '{rule}') has no <values>"));
    };
    let mut marker = None;
    for (v, value) in element_children(values, &["value"])?.into_iter().enumerate() {
        let text = leaf_text(value, &format!("{whose} <value>"))?;
        let shape = value_box(&text).map_err(|e| format!("{whose} value {} '{}' {e}", v + 1, text.trim()))?;
        marker = marker.or(shape);
    }
    let marker = marker.ok_or_else(|| format!("item {k} (category '{rule}') has no value with geometry"))?;
    Ok(LyrdbItem { rule, cell, marker })
}

/// The element children of `node`, each of a name in `allowed`; text between them must be
/// white space (comments and processing instructions are passed over).
fn element_children<'a>(node: Node<'a>, allowed: &[&str]) -> Read<Vec<Node<'a>>> {
    let mut out = Vec::new();
    for child in node.children() {
        if child.is_element() {
            let name = child.tag_name().name();
            if !allowed.contains(&name) {
                return Err(format!("<{}> (line {}) holds an unknown <{name}>", node.tag_name().name(), line_of(child)));
            }
            out.push(child);
        } else if child.is_text() && !child.text().unwrap_or_default().trim().is_empty() {
            let text: String = child.text().unwrap_or_default().trim().chars().take(40).collect();
            return Err(format!("<{}> (line {}) holds stray text '{text}'", node.tag_name().name(), line_of(child)));
        }
    }
    Ok(out)
}

/// The one element named `name` among `parts` (of `whose`).
fn only<'a>(parts: &[Node<'a>], name: &str, whose: &str) -> Read<Node<'a>> {
    at_most_one(parts, name, whose)?.ok_or_else(|| format!("{whose} has no <{name}>"))
}

fn at_most_one<'a>(parts: &[Node<'a>], name: &str, whose: &str) -> Read<Option<Node<'a>>> {
    let mut found = parts.iter().filter(|n| n.tag_name().name() == name);
    let first = found.next().copied();
    match found.next() {
        Some(second) => Err(format!("{whose} has a second <{name}> (line {})", line_of(*second))),
        None => Ok(first),
    }
}

/// The text of an element that holds text only.
fn leaf_text(node: Node, what: &str) -> Read<String> {
    if let Some(child) = node.children().find(|c| c.is_element()) {
        return Err(format!("{what} (line {}) holds an element <{}>, not text", line_of(node), child.tag_name().name()));
    }
    Ok(node.children().filter(|c| c.is_text()).filter_map(|c| c.text()).collect::<String>().trim().to_string())
}

fn line_of(node: Node) -> u32 {
    node.document().text_pos_at(node.range().start).row
}

/// What is not closed where `xml` stops: the elements still open, innermost first, and the last
/// tag it holds whole.
fn cut_short<'a>(xml: &'a str) -> String {
    let mut open: Vec<&str> = Vec::new();
    let mut last = None;
    let mut rest = xml;
    let mut inside_tag = false;
    while let Some(at) = rest.find('<') {
        rest = &rest[at..];
        let end_marker = if rest.starts_with("<!--") { "-->" } else { ">" };
        let Some(end) = rest.find(end_marker) else {
            inside_tag = true;
            break;
        };
        let tag = &rest[..end + end_marker.len()];
        rest = &rest[end + end_marker.len()..];
        if tag.starts_with("<?") || tag.starts_with("<!") {
            continue;
        }
        let name = |t: &'a str| t.split(|c: char| c.is_whitespace() || c == '/' || c == '>').next().unwrap_or_default();
        if let Some(closing) = tag.strip_prefix("</") {
            let name = name(closing);
            if let Some(k) = open.iter().rposition(|o| *o == name) {
                open.truncate(k);
            }
            last = Some(format!("</{name}>"));
        } else if tag.ends_with("/>") {
            last = Some(format!("<{}/>", name(&tag[1..])));
        } else {
            let name = name(&tag[1..]);
            open.push(name);
            last = Some(format!("<{name}>"));
        }
    }
    let open: Vec<String> = open.iter().rev().map(|o| format!("<{o}>")).collect();
    let after = last.map_or("before any tag".to_string(), |t| format!("after {t}"));
    let tag_cut = if inside_tag { ", in the middle of a tag" } else { "" };
    if open.is_empty() {
        format!("it is cut short {after}{tag_cut}")
    } else {
        format!("it is cut short: {} not closed {after}{tag_cut}", open.join(", "))
    }
}

/// A category path as items name it: words or quoted names joined by `.` (`'m1.1'`,
/// `'a'.'b'`, `latchup`), unquoted, joined by `.`.
fn category_path(text: &str) -> Read<String> {
    let mut parts = Vec::new();
    let mut chars = text.trim().chars().peekable();
    loop {
        let mut part = String::new();
        match chars.peek() {
            Some(&quote) if quote == '\'' || quote == '"' => {
                chars.next();
                loop {
                    match chars.next() {
                        Some('\\') => part.push(chars.next().ok_or("ends inside an escape")?),
                        Some(c) if c == quote => break,
                        Some(c) => part.push(c),
                        None => return Err("has an unclosed quote".into()),
                    }
                }
            }
            _ => {
                while let Some(&c) = chars.peek() {
                    if !(c.is_alphanumeric() || c == '_' || c == '$') {
                        break;
                    }
                    part.push(c);
                    chars.next();
                }
            }
        }
        if part.is_empty() {
            return Err("is not a category path".into());
        }
        parts.push(part);
        match chars.next() {
            None => return Ok(parts.join(".")),
            Some('.') => {}
            Some(_) => return Err("is not a category path".into()),
        }
    }
}

/// The bounding box of a report value with geometry (`[tag] kind: body`, KLayout's text form):
/// `box: (x1,y1;x2,y2)`, `edge: (x1,y1;x2,y2)`, `edge-pair: (..;..)|(..;..)` (or `/`),
/// `polygon: (x,y;...)` with holes after `/`, `path: (x,y;...) w=.. bx=.. ex=.. r=..`,
/// `label: ('text',r0 x,y)`; None for a value without geometry (`float:`, `text:`); an error
/// for anything else.
fn value_box(value: &str) -> Read<Option<Rect>> {
    let mut value = value.trim();
    if value.starts_with('[') {
        let end = value.find(']').ok_or("has an unclosed tag")?;
        value = value[end + 1..].trim_start();
    }
    let (kind, body) = value.split_once(':').ok_or("has no kind (such as `polygon:`)")?;
    let body = body.trim();
    let points = match kind.trim() {
        "float" => return body.parse::<f64>().map(|_| None).map_err(|_| "is not a number".to_string()),
        "text" => return Ok(None),
        "label" => {
            let at = body.rfind(|c: char| c.is_whitespace()).ok_or("has no coordinates")?;
            vec![point(body[at..].trim().trim_end_matches(')'))?]
        }
        "path" => {
            let end = body.find(')').ok_or("has no coordinates")?;
            point_list(&body[..=end], 1)?
        }
        kind @ ("box" | "edge" | "edge-pair" | "polygon") => {
            let groups: Vec<&str> = body.split(['|', '/']).map(str::trim).collect();
            let (count, least) = match kind {
                "edge-pair" => (Some(2), 2),
                "polygon" => (None, 1),
                _ => (Some(1), 2),
            };
            if body.is_empty() {
                return Err("has no coordinates".into());
            }
            if count.is_some_and(|n| n != groups.len()) {
                return Err(format!("has {} point lists, not {}", groups.len(), count.unwrap_or_default()));
            }
            let mut points = Vec::new();
            for g in groups {
                let p = point_list(g, least)?;
                if kind != "polygon" && p.len() != least {
                    return Err(format!("has {} points in a list, not {least}", p.len()));
                }
                points.extend(p);
            }
            points
        }
        other => return Err(format!("is of no known kind ('{other}')")),
    };
    let (mut x1, mut y1, mut x2, mut y2) = (f64::MAX, f64::MAX, f64::MIN, f64::MIN);
    for (x, y) in points {
        (x1, y1, x2, y2) = (x1.min(x), y1.min(y), x2.max(x), y2.max(y));
    }
    Ok(Some(Rect::new(x1, y1, x2, y2)))
}

/// The points of `(x,y;x,y;...)`, at least `least` of them.
fn point_list(text: &str, least: usize) -> Read<Vec<(f64, f64)>> {
    let inner = text.strip_prefix('(').and_then(|t| t.strip_suffix(')')).ok_or_else(|| format!("has '{text}' where a point list `(x,y;...)` belongs"))?;
    if inner.trim().is_empty() {
        return Err("has no coordinates".into());
    }
    let points = inner.split(';').map(point).collect::<Read<Vec<_>>>()?;
    if points.len() < least {
        return Err(format!("has {} points in a list, fewer than {least}", points.len()));
    }
    Ok(points)
}

/// `x,y`.
fn point(text: &str) -> Read<(f64, f64)> {
    let bad = || format!("has '{}' where a point `x,y` belongs", text.trim());
    let (x, y) = text.split_once(',').ok_or_else(bad)?;
    let number = |s: &str| s.trim().parse::<f64>().ok().filter(|v| v.is_finite());
    Ok((number(x).ok_or_else(bad)?, number(y).ok_or_else(bad)?))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tool::ToolError;

    /// A report as KLayout writes it: two m1.1 markers, li.3 declared and clean.
    const REPORT: &str = r#"<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <original-file/>
 <generator>drc: script='sky130A_mr.drc'</generator>
 <top-cell>TOP</top-cell>
 <tags>
 </tags>
 <categories>
  <category>
   <name>m1.1</name>
   <description>m1.1 : min. m1 width : 0.14um</description>
   <categories>
   </categories>
  </category>
  <category>
   <name>li.3</name>
   <description>li.3 : min. li spacing : 0.17um</description>
   <categories>
   </categories>
  </category>
 </categories>
 <cells>
  <cell>
   <name>TOP</name>
   <variant/>
   <layout-name/>
   <references>
   </references>
  </cell>
 </cells>
 <items>
  <item>
   <tags/>
   <category>'m1.1'</category>
   <cell>TOP</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>edge-pair: (0.2,0.5;0.2,1.5)|(0.3,1.5;0.3,0.5)</value>
   </values>
  </item>
  <item>
   <tags/>
   <category>'m1.1'</category>
   <cell>TOP</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>polygon: (-0.1,0;-0.1,1;1,1;1,0)</value>
   </values>
  </item>
 </items>
</report-database>
"#;

    fn file() -> &'static Path {
        Path::new("/reports/klayout_drc.lyrdb")
    }

    /// What the reader says is wrong with `xml`, checked to be an unreadable KLayout report
    /// naming the file.
    fn refused(xml: &str) -> String {
        match parse_lyrdb(xml, file()) {
            Err(SignoffError::Infrastructure(ToolError::UnreadableReport { program, file: f, what })) => {
                assert_eq!((program.as_str(), f.as_path()), ("klayout", file()));
                let message = SignoffError::unreadable("klayout", file(), what.clone()).to_string();
                assert!(message.contains("infrastructure error") && message.contains("/reports/klayout_drc.lyrdb"), "{message}");
                what
            }
            other => panic!("not refused as unreadable: {other:?}"),
        }
    }

    fn assert_says(what: &str, parts: &[&str]) {
        for part in parts {
            assert!(what.contains(part), "`{part}` missing from: {what}");
        }
    }

    /// The report up to and including the first `mark`.
    fn through<'a>(xml: &'a str, mark: &str) -> &'a str {
        &xml[..xml.find(mark).unwrap() + mark.len()]
    }

    #[test]
    fn a_whole_report_counts_items_per_category_with_text_and_boxes() {
        let rules = parse_lyrdb(REPORT, file()).unwrap();
        assert_eq!(rules.len(), 1, "li.3 is declared but clean: {rules:?}");
        assert_eq!(rules[0].rule, "m1.1");
        assert_eq!(rules[0].count, 2);
        assert_eq!(rules[0].text, "m1.1 : min. m1 width : 0.14um");
        assert_eq!(rules[0].first[0], Rect::new(0.2, 0.5, 0.3, 1.5));
        assert_eq!(rules[0].first[1], Rect::new(-0.1, 0.0, 1.0, 1.0));
        let db = Lyrdb::parse(REPORT).unwrap();
        assert_eq!(db.categories.iter().map(|(p, _)| p.as_str()).collect::<Vec<_>>(), ["m1.1", "li.3"]);
        assert!(db.items.iter().all(|i| i.cell == "TOP"));
    }

    #[test]
    fn a_clean_report_is_clean() {
        let start = REPORT.find(" <items>").unwrap();
        let end = REPORT.find(" </items>").unwrap();
        let clean = format!("{}<items>\n{}", &REPORT[..start], &REPORT[end..]);
        assert!(parse_lyrdb(&clean, file()).unwrap().is_empty());
    }

    #[test]
    fn a_missing_report_is_unreadable_naming_it() {
        let dir = crate::tool::tests::scratch("lyrdb_missing");
        let gone = dir.join("klayout_drc.lyrdb");
        std::fs::write(&gone, REPORT).unwrap();
        assert_eq!(read_lyrdb(&gone).unwrap().items.len(), 2);
        std::fs::remove_file(&gone).unwrap();
        let err = read_lyrdb(&gone).unwrap_err();
        assert!(matches!(err.infrastructure(), Some(ToolError::UnreadableReport { file, .. }) if *file == gone), "{err:?}");
        assert_says(&err.to_string(), &["infrastructure error", &gone.display().to_string(), "no such file"]);
    }

    #[test]
    fn a_report_cut_after_its_header_is_refused() {
        assert_says(&refused(through(REPORT, "<items>")), &["cut short", "<items>, <report-database> not closed", "after <items>"]);
        assert_says(&refused(through(REPORT, "<items>\n")), &["<items>, <report-database> not closed"]);
        assert_says(&refused(through(REPORT, "<report-database>")), &["<report-database> not closed after <report-database>"]);
        assert_says(&refused(through(REPORT, "</top-cell>\n")), &["<report-database> not closed after </top-cell>"]);
        assert_says(&refused(through(REPORT, "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n")), &["no XML element"]);
        assert_says(&refused(""), &["no XML element"]);
    }

    #[test]
    fn a_report_cut_anywhere_is_refused() {
        assert_says(&refused(&REPORT[..REPORT.len() / 2]), &["cut short", "<report-database> not closed"]);
        // Cut at every line end from the root's opening to the last: never a reading.
        let ends: Vec<usize> = REPORT.match_indices('\n').map(|(k, _)| k + 1).collect();
        for &end in &ends[1..ends.len() - 1] {
            assert_says(&refused(&REPORT[..end]), &["not closed"]);
        }
        // Inside a tag.
        assert_says(&refused(through(REPORT, "<val")), &["<item>, <items>, <report-database> not closed after <image/>, in the middle of a tag"]);
    }

    /// Each `(text, replacement, parts)`: the report with its first `text` replaced is refused,
    /// saying every one of `parts`.
    fn refused_when_edited(cases: &[(&str, &str, &[&str])]) {
        for (text, replacement, parts) in cases {
            assert!(REPORT.contains(text), "the report holds no `{text}`");
            assert_says(&refused(&REPORT.replacen(text, replacement, 1)), parts);
        }
    }

    #[test]
    fn one_garbled_line_is_refused() {
        let pair = "edge-pair: (0.2,0.5;0.2,1.5)|(0.3,1.5;0.3,0.5)";
        refused_when_edited(&[
            ("<category>'m1.1'</category>", "<categroy>'m1.1'</category>", &["not well-formed XML", "categroy"]),
            ("<category>'m1.1'</category>", "<categroy>'m1.1'</categroy>", &["<item> (line", "holds an unknown <categroy>"]),
            ("<name>m1.1</name>", "<nam>m1.1</nam>", &["holds an unknown <nam>"]),
            (pair, "edge-pair: ", &["item 1's value 1 'edge-pair:' has no coordinates"]),
            ("(-0.1,0;-0.1,1;1,1;1,0)", "(-0.1,0;-0.1,x;1,1;1,0)", &["item 2's value 1", "'-0.1,x' where a point `x,y` belongs"]),
            ("|(0.3,1.5;0.3,0.5)", "", &["item 1's value 1", "1 point lists, not 2"]),
            ("polygon: ", "blob: ", &["item 2's value 1", "no known kind ('blob')"]),
            ("  <item>\n", "  m1.1 x3\n  <item>\n", &["<items> (line", "stray text 'm1.1 x3'"]),
        ]);
        let root = REPORT.replace("report-database>", "report-data>");
        assert_says(&refused(&root), &["its root is <report-data>, not <report-database>"]);
    }

    #[test]
    fn an_undeclared_category_is_refused() {
        let declared = "<categories>\n  <category>\n   <name>m1.1</name>";
        refused_when_edited(&[
            ("<category>'m1.1'</category>", "<category>'m9.9'</category>", &["item 1's category 'm9.9' is not declared"]),
            (declared, &declared.replace("m1.1", "m1.2"), &["item 1's category 'm1.1' is not declared"]),
            ("   <category>'m1.1'</category>\n", "", &["item 1 has no <category>"]),
        ]);
        let start = REPORT.find(" <categories>").unwrap();
        let end = REPORT.rfind(" </categories>\n").unwrap() + " </categories>\n".len();
        let no_section = format!("{}{}", &REPORT[..start], &REPORT[end..]);
        assert_says(&refused(&no_section), &["<report-database> has no <categories>"]);
    }

    #[test]
    fn an_item_without_a_value_with_geometry_is_refused() {
        let value = "    <value>polygon: (-0.1,0;-0.1,1;1,1;1,0)</value>\n";
        refused_when_edited(&[
            (value, "", &["item 2 (category 'm1.1') has no value with geometry"]),
            (&format!("   <values>\n{value}   </values>\n"), "", &["item 2 (category 'm1.1') has no <values>"]),
            ("polygon: (-0.1,0;-0.1,1;1,1;1,0)", "float: 0.12", &["item 2 (category 'm1.1') has no value with geometry"]),
        ]);
        // A value without geometry beside one with it is read; the marker is the shape's.
        let beside = REPORT.replacen("    <value>polygon:", "    <value>float: 0.12</value>\n    <value>text: 'note'</value>\n    <value>polygon:", 1);
        assert_eq!(parse_lyrdb(&beside, file()).unwrap()[0].first[1], Rect::new(-0.1, 0.0, 1.0, 1.0));
    }

    #[test]
    fn items_and_markers_are_counted_twice() {
        refused_when_edited(&[
            ("  <item>\n", "  <!-- <item> -->\n  <item>\n", &["3 items but 2 markers read"]),
            ("<category>\n   <name>li.3</name>", "<category>\n   <name>m1.1</name>", &["category 'm1.1' is declared twice"]),
        ]);
    }

    #[test]
    fn every_geometry_kind_gives_its_box() {
        let cases = [
            ("box: (0,0;1,2)", Rect::new(0.0, 0.0, 1.0, 2.0)),
            ("edge: (1,2;0,0)", Rect::new(0.0, 0.0, 1.0, 2.0)),
            ("edge-pair: (0,0;0,1)/(0.5,1;0.5,0)", Rect::new(0.0, 0.0, 0.5, 1.0)),
            ("polygon: (0,0;0,4;4,4;4,0)/(1,1;2,1;2,2)", Rect::new(0.0, 0.0, 4.0, 4.0)),
            ("path: (0,0;3,0) w=0.2 bx=0 ex=0 r=false", Rect::new(0.0, 0.0, 3.0, 0.0)),
            ("label: ('A',r0 1.5,2)", Rect::new(1.5, 2.0, 1.5, 2.0)),
            ("[waived] box: (0,0;1e-1,2)", Rect::new(0.0, 0.0, 0.1, 2.0)),
        ];
        for (value, rect) in cases {
            assert_eq!(value_box(value), Ok(Some(rect)), "{value}");
        }
        for value in ["float: 2", "text: 'a note'"] {
            assert_eq!(value_box(value), Ok(None), "{value}");
        }
        for value in ["box: (0,0)", "edge: (0,0;1,1;2,2)", "polygon: ()", "float: x", "(0,0;1,1)", "box: (0,0;1,inf)"] {
            assert!(value_box(value).is_err(), "{value} is read: {:?}", value_box(value));
        }
    }

    #[test]
    fn category_paths_are_unquoted() {
        assert_eq!(category_path("'m1.1'").as_deref(), Ok("m1.1"));
        assert_eq!(category_path("latchup_1").as_deref(), Ok("latchup_1"));
        assert_eq!(category_path("'a'.'b\\'c'").as_deref(), Ok("a.b'c"));
        for bad in ["", "'m1.1", "m1 1", "'a'."] {
            assert!(category_path(bad).is_err(), "{bad}");
        }
    }

    fn report(rules: &[(&str, usize)]) -> DrcReport {
        let rules: Vec<RuleViolations> = rules.iter().map(|&(rule, count)| RuleViolations { rule: rule.into(), text: String::new(), count, first: Vec::new() }).collect();
        DrcReport { deck: Deck::KlayoutMr, gds: PathBuf::new(), top: "T".into(), total: rules.iter().map(|r| r.count).sum(), rules, report_file: PathBuf::new(), stages: Vec::new(), seconds: 0.0 }
    }

    #[test]
    fn the_split_reports_must_hold_the_merged_reports_items_rule_by_rule() {
        let whole = Lyrdb::parse(REPORT).unwrap();
        let merged = Path::new("/batch/merged.gds.lyrdb");
        split_adds_up(&whole, &[report(&[("m1.1", 1)]), report(&[("m1.1", 1)])], merged).unwrap();
        split_adds_up(&whole, &[report(&[]), report(&[("m1.1", 2)])], merged).unwrap();
        for parts in [vec![report(&[("m1.1", 1)]), report(&[])], vec![report(&[("m1.1", 1)]), report(&[("li.3", 1)])], vec![report(&[("m1.1", 3)])]] {
            let err = split_adds_up(&whole, &parts, merged).unwrap_err();
            assert!(matches!(err.infrastructure(), Some(ToolError::UnreadableReport { file, .. }) if file == merged), "{err:?}");
            assert_says(&err.to_string(), &["/batch/merged.gds.lyrdb", "do not add up", "per-layout reports split from it"]);
        }
        let err = split_adds_up(&whole, &[report(&[("m1.1", 1)])], merged).unwrap_err().to_string();
        assert_says(&err, &["its 2 items do not add up to the 1 items of the 1 per-layout reports", "m1.1: 2 here, 1 there"]);
    }
}
