//! KLayout DRC with the kit's `sky130A_mr.drc` deck, counted from its lyrdb report.
//!
//! The deck checks nothing without `-rd feol=1 -rd beol=1` and resolves a relative
//! report path against the input's folder, so both are always passed (absolute).
//! It reports markers in the coordinates of the subcell they fall in, so, as for Magic,
//! the check runs on a flattened copy of the top cell: markers are then top coordinates.
//! Several layouts are checked in one run of the deck over them merged ([`super::merge`]);
//! `scripts/signoff/klayout_drc_many.rb` splits its report back per layout.
use super::drc::{group, Deck, DrcReport};
use super::merge::{DrcJob, MergedLayout, MERGED_TOP};
use super::runner::{gds_with_cell, output_dir, run, script, tail};
use super::{Rect, Result, RuleViolations, SignoffError, Stage};
use crate::tool;
use std::collections::HashMap;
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

/// The kit deck once on `merged` (the layouts of `jobs`), run from `dir`; its report split
/// into each job's `<out_dir>/klayout_drc.lyrdb` by `scripts/signoff/klayout_drc_many.rb`.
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
    let run = run_runner(&[format!("merged={}", merged.gds.display()), format!("top_cell={MERGED_TOP}"), format!("windows={}", windows_file.display())], &dir)?;
    reports(&layouts, &run, &format!("check ({} layouts merged into one run of the deck)", jobs.len()), start)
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

/// The report the runner wrote for each `(gds, top, out_dir)`.
fn reports(layouts: &[(PathBuf, &str, PathBuf)], run: &tool::ToolRun, how: &str, start: Instant) -> Result<Vec<DrcReport>> {
    let mut reports = Vec::with_capacity(layouts.len());
    for (gds, top, dir) in layouts {
        let report = dir.join("klayout_drc.lyrdb");
        let xml = std::fs::read_to_string(&report).map_err(|_| {
            SignoffError::tool(
                "klayout",
                format!("wrote no report for {top}; output ends:\n{}", tail(&run.text())),
            )
        })?;
        let rules = parse_lyrdb(&xml)?;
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

/// Violations per category of a KLayout report database (lyrdb XML).
pub fn parse_lyrdb(xml: &str) -> Result<Vec<RuleViolations>> {
    if !xml.contains("<report-database>") {
        return Err(SignoffError::tool(
            "klayout",
            "report is not a lyrdb report database",
        ));
    }
    let categories = section(xml, "categories").unwrap_or_default();
    let descriptions: HashMap<String, String> = elements(categories, "category")
        .filter_map(|c| {
            Some((
                unescape(first(c, "name")?),
                unescape(first(c, "description").unwrap_or_default()),
            ))
        })
        .collect();
    let violations = items(xml).map(|item| {
        let text = descriptions.get(&item.rule).cloned().unwrap_or_default();
        (item.rule, text, item.marker)
    });
    Ok(group(violations))
}

/// One item of a KLayout report database.
#[derive(Debug, Clone, PartialEq)]
pub struct LyrdbItem {
    pub rule: String,
    /// The cell whose coordinates the marker is in (a hierarchical run reports an error
    /// inside one subcell in that subcell).
    pub cell: String,
    pub marker: Option<Rect>,
}

/// Every item of a KLayout report database (lyrdb XML).
pub fn items(xml: &str) -> impl Iterator<Item = LyrdbItem> + '_ {
    elements(section(xml, "items").unwrap_or_default(), "item").map(|item| LyrdbItem {
        rule: unescape(first(item, "category").unwrap_or_default()).trim_matches('\'').to_string(),
        cell: unescape(first(item, "cell").unwrap_or_default()),
        marker: first(item, "value").and_then(value_box),
    })
}

/// Text between the first `<tag>` and its matching last `</tag>` (for top-level sections).
fn section<'a>(xml: &'a str, tag: &str) -> Option<&'a str> {
    let start = xml.find(&format!("<{tag}>"))? + tag.len() + 2;
    let end = xml.rfind(&format!("</{tag}>"))?;
    (start <= end).then(|| &xml[start..end])
}

/// Bodies of the successive `<tag>...</tag>` elements, assuming `tag` does not nest.
/// (Report categories can nest, but the kit deck never makes sub-categories.)
fn elements<'a>(xml: &'a str, tag: &'a str) -> impl Iterator<Item = &'a str> + 'a {
    let open = format!("<{tag}>");
    let close = format!("</{tag}>");
    let mut rest = xml;
    std::iter::from_fn(move || {
        let start = rest.find(&open)? + open.len();
        let end = start + rest[start..].find(&close)?;
        let body = &rest[start..end];
        rest = &rest[end + close.len()..];
        Some(body)
    })
}

fn first<'a>(xml: &'a str, tag: &'a str) -> Option<&'a str> {
    elements(xml, tag).next()
}

fn unescape(s: &str) -> String {
    s.replace("&lt;", "<")
        .replace("&gt;", ">")
        .replace("&quot;", "\"")
        .replace("&apos;", "'")
        .replace("&amp;", "&")
}

/// Bounding box of the coordinates in a marker value such as
/// `edge-pair: (0.2,0.5;0.2,1.5)|(0.3,1.5;0.3,0.5)` or `polygon: (0,0;0,1;1,1)`.
fn value_box(value: &str) -> Option<Rect> {
    let (_, coordinates) = value.split_once(':')?;
    let numbers: Vec<f64> = coordinates
        .split(|c: char| "(),;|/".contains(c) || c.is_whitespace())
        .filter_map(|s| s.parse().ok())
        .collect();
    if numbers.len() < 2 {
        return None;
    }
    let xs = numbers.iter().step_by(2).copied();
    let ys = numbers.iter().skip(1).step_by(2).copied();
    let (x1, x2) = xs.fold((f64::MAX, f64::MIN), |(lo, hi), v| (lo.min(v), hi.max(v)));
    let (y1, y2) = ys.fold((f64::MAX, f64::MIN), |(lo, hi), v| (lo.min(v), hi.max(v)));
    Some(Rect::new(x1, y1, x2, y2))
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = r#"<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category>
   <name>m1.1</name>
   <description>m1.1 : min. m1 width : 0.14um</description>
   <categories>
   </categories>
  </category>
 </categories>
 <items>
  <item>
   <category>'m1.1'</category>
   <values>
    <value>edge-pair: (0.2,0.5;0.2,1.5)|(0.3,1.5;0.3,0.5)</value>
   </values>
  </item>
  <item>
   <category>'m1.1'</category>
   <values>
    <value>polygon: (-0.1,0;-0.1,1;1,1;1,0)</value>
   </values>
  </item>
 </items>
</report-database>"#;

    #[test]
    fn counts_items_per_category_with_text_and_boxes() {
        let rules = parse_lyrdb(REPORT).unwrap();
        assert_eq!(rules.len(), 1);
        assert_eq!(rules[0].rule, "m1.1");
        assert_eq!(rules[0].count, 2);
        assert_eq!(rules[0].text, "m1.1 : min. m1 width : 0.14um");
        assert_eq!(rules[0].first[0], Rect::new(0.2, 0.5, 0.3, 1.5));
        assert_eq!(rules[0].first[1], Rect::new(-0.1, 0.0, 1.0, 1.0));
    }

    #[test]
    fn an_empty_report_is_clean_and_garbage_is_an_error() {
        assert!(
            parse_lyrdb("<report-database><items>\n</items></report-database>")
                .unwrap()
                .is_empty()
        );
        assert!(parse_lyrdb("not xml").is_err());
    }
}
