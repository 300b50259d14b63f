//! KLayout DRC reports that cannot be read whole, with the real tools: a shim `klayout` ahead
//! of PATH runs the real one and, once it has finished, cuts the reports it wrote (the
//! per-layout ones, or the merged run's own), as a full disk or a killed writer would. Such a
//! report gives no verdict: `gatelabs signoff` stops with an infrastructure error naming it,
//! and the grader either reruns the deck on each submission alone (a merged report it cannot
//! read) or stops with no grade (a submission's own report). Without klayout on PATH grading
//! stops likewise. `cargo test --release --test integration reports_klayout::`.
use crate::grade_bad_input::on_path;
use crate::grade_support as support;

use gatelabs::build::CellSources;
use gatelabs::signoff::{Rect};
use crate::gds_edit::{edit_gds, Edit};
use gatelabs::tech::Layer;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn scratch(name: &str) -> PathBuf {
    let dir = support::root().join("build/test/reports_klayout").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Which reports the shim cuts after the real KLayout has finished.
#[derive(Clone, Copy)]
enum Cut {
    /// Every per-layout report the run wrote (named in its `windows=` or `jobs=` list), kept up
    /// to and including `<items>`.
    PerLayoutAfterItems,
    /// Every per-layout report, kept to its first half.
    PerLayoutHalf,
    /// The merged run's own report (`<merged gds>.lyrdb`), kept to its first half; only a
    /// merged layout whose path holds `under`.
    MergedHalf { under: &'static str },
    /// The same, kept up to and including `<items>`.
    MergedAfterItems { under: &'static str },
    /// Every per-layout report with its last item removed, the rest whole: a split that lost
    /// an item.
    PerLayoutLoseItem,
}

/// Writes `<dir>/shim/klayout` for `cut` and returns the folder; the shim appends one line
/// `ran <merged gds or jobs list>` per run and `cut <file>` per report it cut to `<dir>/shim.log`.
fn shim(dir: &Path, cut: Cut) -> PathBuf {
    let bin = dir.join("shim");
    std::fs::create_dir_all(&bin).unwrap();
    let log = dir.join("shim.log");
    let real = on_path("klayout");
    let (how, targets) = match cut {
        Cut::PerLayoutAfterItems => ("cut_after_items", "per_layout".to_string()),
        Cut::PerLayoutHalf => ("cut_half", "per_layout".to_string()),
        Cut::MergedHalf { under } => ("cut_half", format!("merged '{under}'")),
        Cut::MergedAfterItems { under } => ("cut_after_items", format!("merged '{under}'")),
        Cut::PerLayoutLoseItem => ("lose_item", "per_layout".to_string()),
    };
    let script = format!(
        r#"#!/bin/sh
# Test shim (tests/integration/reports_klayout.rs): the real KLayout, then, once it has
# finished, the reports named below cut short. Nothing else is touched.
log='{log}'
'{real}' "$@"
status=$?
windows= jobs= merged= prev=
for arg in "$@"; do
  if [ "$prev" = "-rd" ]; then
    case "$arg" in
      windows=*) windows=${{arg#windows=}} ;;
      jobs=*) jobs=${{arg#jobs=}} ;;
      merged=*) merged=${{arg#merged=}} ;;
    esac
  fi
  prev=$arg
done
echo "ran ${{merged:-$jobs}}" >> "$log"
cut_half() {{
  [ -f "$1" ] || return 0
  n=$(wc -c < "$1")
  head -c $((n / 2)) "$1" > "$1.cut" && mv "$1.cut" "$1" && echo "cut $1" >> "$log"
}}
cut_after_items() {{
  [ -f "$1" ] || return 0
  at=$(grep -b -o '<items>' "$1" | head -n 1 | cut -d: -f1)
  [ -n "$at" ] || return 0
  head -c $((at + 7)) "$1" > "$1.cut" && mv "$1.cut" "$1" && echo "cut $1" >> "$log"
}}
lose_item() {{
  [ -f "$1" ] || return 0
  start=$(grep -n '^ *<item>$' "$1" | tail -n 1 | cut -d: -f1)
  [ -n "$start" ] || return 0
  end=$(awk -v s="$start" 'NR > s && /<\/item>/ {{ print NR; exit }}' "$1")
  sed -i "${{start}},${{end}}d" "$1" && echo "cut $1" >> "$log"
}}
per_layout() {{
  {{ [ -z "$windows" ] || awk 'NF == 5 {{ print $5 }}' "$windows"; [ -z "$jobs" ] || awk 'NF == 3 {{ print $3 }}' "$jobs"; }} |
    while read -r report; do {how} "$report"; done
}}
merged() {{
  case "$merged" in
    *"$1"*) {how} "$merged.lyrdb" ;;
  esac
}}
{targets}
exit $status
"#,
        log = log.display(),
        real = real.display(),
    );
    let path = bin.join("klayout");
    std::fs::write(&path, script).unwrap();
    std::fs::set_permissions(&path, std::fs::Permissions::from_mode(0o755)).unwrap();
    bin
}

/// The files the shim cut, in order.
fn cut_files(dir: &Path) -> Vec<PathBuf> {
    let log = std::fs::read_to_string(dir.join("shim.log")).unwrap_or_default();
    log.lines().filter_map(|l| l.strip_prefix("cut ")).map(PathBuf::from).collect()
}

/// The shim's `ran` lines: the merged layout (or job list) of each KLayout run.
fn runs(dir: &Path) -> Vec<String> {
    let log = std::fs::read_to_string(dir.join("shim.log")).unwrap_or_default();
    log.lines().filter_map(|l| l.strip_prefix("ran ")).map(String::from).collect()
}

/// This process's PATH with `first` ahead of it.
fn path_with(first: &Path) -> std::ffi::OsString {
    let path = std::env::var_os("PATH").expect("PATH is set");
    std::env::join_paths(std::iter::once(first.to_path_buf()).chain(std::env::split_paths(&path))).unwrap()
}

fn gatelabs(args: &[&str], path: &std::ffi::OsStr) -> (Output, String, String) {
    let run = Command::new(env!("CARGO_BIN_EXE_gatelabs")).args(args).env("PATH", path).output().unwrap();
    let stdout = String::from_utf8_lossy(&run.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&run.stderr).into_owned();
    (run, stdout, stderr)
}

/// `gatelabs signoff cells/tg_1` with the shim for `cut`: the sign-off must stop with an
/// infrastructure error about a KLayout report and pass nothing. Returns the files the shim
/// damaged and the error output. `damaged` adds a met1 sliver 0.07 um above the VGND rail
/// (m1.2, as in foundation.rs), so the reports hold items.
fn sign_off_with(name: &str, cut: Cut, damaged: bool) -> (Vec<PathBuf>, String) {
    let dir = scratch(name);
    let cell = support::root().join("cells/tg_1");
    let built = dir.join("built");
    CellSources::new(&cell).build().unwrap().write_views("tg_1", &built.join("tg_1")).unwrap();
    if damaged {
        let gds = built.join("tg_1/tg_1.gds");
        let sliver = Edit::Add { layer: Layer::Met1.drawing(), rect: Rect::new(0.60, 0.31, 1.20, 0.50) };
        let copy = dir.join("damaged.gds");
        edit_gds(&gds, "gatelabs__tg_1", &[sliver], &copy).unwrap();
        std::fs::rename(&copy, &gds).unwrap();
    }
    let bin = shim(&dir, cut);
    let out = dir.join("out");
    let (run, stdout, stderr) = gatelabs(
        &["signoff", cell.to_str().unwrap(), "--built", built.to_str().unwrap(), "--out", out.to_str().unwrap()],
        &path_with(&bin),
    );
    let cut = cut_files(&dir);
    assert!(!cut.is_empty(), "the shim cut nothing (runs: {:?}):\n{stdout}\n{stderr}", runs(&dir));
    assert!(!run.status.success(), "a cut report must not sign off:\n{stdout}\n{stderr}");
    for part in ["infrastructure error, not a verdict", "the klayout report", "cannot be read whole"] {
        assert!(stderr.contains(part), "`{part}` missing from: {stderr}\n{stdout}");
    }
    assert!(!stdout.contains("PASS"), "nothing passes: {stdout}");
    (cut, stderr)
}

/// The one file of `files` that `stderr` names.
fn named<'a>(files: &'a [PathBuf], stderr: &str) -> &'a Path {
    let named: Vec<&PathBuf> = files.iter().filter(|f| stderr.contains(&f.display().to_string())).collect();
    assert_eq!(named.len(), 1, "the error names one of {files:?}: {stderr}");
    named[0]
}

#[test]
fn signoff_stops_on_a_per_layout_report_cut_after_items() {
    let (cut, stderr) = sign_off_with("signoff_per_layout", Cut::PerLayoutAfterItems, false);
    let report = named(&cut, &stderr);
    assert_eq!(report.file_name().unwrap(), "klayout_drc.lyrdb", "{}", report.display());
    assert!(stderr.contains("<items>, <report-database> not closed"), "{stderr}");
}

#[test]
fn signoff_stops_on_a_merged_report_cut_in_half_though_the_split_ones_are_whole() {
    let (cut, stderr) = sign_off_with("signoff_merged", Cut::MergedHalf { under: "/" }, false);
    let report = named(&cut, &stderr);
    assert_eq!(report.file_name().unwrap(), "merged.gds.lyrdb", "{}", report.display());
    // The per-layout report beside it is whole and was read: only the merged one is at fault.
    let beside = report.with_file_name("klayout_drc.lyrdb");
    assert!(gatelabs::signoff::klayout_drc::read_lyrdb(&beside).is_ok(), "{}", beside.display());
}

#[test]
fn signoff_stops_when_a_split_report_lost_an_item() {
    // The per-layout report is whole XML but one m1.2 item short of the merged report's: the
    // merged report is named.
    let (cut, stderr) = sign_off_with("signoff_lost_item", Cut::PerLayoutLoseItem, true);
    assert_eq!(cut.len(), 1, "{cut:?}");
    let merged = cut[0].with_file_name("merged.gds.lyrdb");
    assert_eq!(named(&[cut[0].clone(), merged.clone()], &stderr), merged);
    for part in ["do not add up to the", "per-layout reports split from it", "m1.2: "] {
        assert!(stderr.contains(part), "`{part}` missing from: {stderr}");
    }
}

/// `gatelabs grade --lab tg_1 --json <folder holding the reference>` (a batch, so the deck
/// runs once over it merged in `.batch_drc`) on `path`.
fn grade_batch(dir: &Path, path: &std::ffi::OsStr) -> (Output, String, String, PathBuf) {
    let batch = dir.join("batch");
    support::reference_gds("tg_1", &batch);
    let out = dir.join("out");
    let csv = dir.join("gradebook.csv");
    let (run, stdout, stderr) = gatelabs(
        &["grade", "--lab", "tg_1", "--json", "--out", out.to_str().unwrap(), "--csv", csv.to_str().unwrap(), batch.to_str().unwrap()],
        path,
    );
    (run, stdout, stderr, out.join("tg_1/reference"))
}

#[test]
fn a_merged_report_cut_leaves_each_submission_to_its_own_run_and_the_grade_stands() {
    let dir = scratch("grade_merged");
    let bin = shim(&dir, Cut::MergedAfterItems { under: "/.batch_drc/" });
    let (run, stdout, stderr, work) = grade_batch(&dir, &path_with(&bin));
    let cut = cut_files(&dir);
    assert!(cut.len() == 1 && cut[0].ends_with(".batch_drc/merged.gds.lyrdb"), "the batch's merged report is cut: {cut:?}");
    // The batch's run, then the submission's own (its layouts merged in its own folder).
    let runs = runs(&dir);
    assert!(runs.len() == 2 && runs[0].contains("/.batch_drc/") && runs[1].starts_with(&work.display().to_string()), "{runs:?}\n{stderr}");
    assert!(run.status.success(), "the reference passes every check:\n{stdout}\n{stderr}");
    let grades: serde_json::Value = serde_json::from_str(&stdout).unwrap_or_else(|e| panic!("{e}: {stdout}"));
    let checks = grades[0]["checks"].as_array().expect("one grade with its checks");
    let drc = checks.iter().find(|c| c["check"] == "drc_klayout").expect("a drc_klayout check");
    assert_eq!(drc["passed"], true, "{drc}");
}

#[test]
fn a_submissions_own_report_cut_stops_grading_with_no_grade() {
    let dir = scratch("grade_per_layout");
    let bin = shim(&dir, Cut::PerLayoutHalf);
    let (run, stdout, stderr, work) = grade_batch(&dir, &path_with(&bin));
    let cut = cut_files(&dir);
    assert!(!run.status.success(), "no grade means failure:\n{stdout}\n{stderr}");
    for part in ["grading stopped with no grade", "infrastructure error, not a verdict", "klayout report"] {
        assert!(stderr.contains(part), "`{part}` missing from: {stderr}");
    }
    // The batch's run wrote the submission's reports and the shim cut them; the merged run's
    // error left the submission to its own run, whose reports (the same files) were cut again,
    // and the error names one of them.
    let runs = runs(&dir);
    assert!(runs.len() == 2 && runs[0].contains("/.batch_drc/") && runs[1].starts_with(&work.display().to_string()), "{runs:?}\n{stderr}");
    assert!(cut.len() >= 4 && cut.iter().all(|f| f.starts_with(work.join("drc"))), "two contexts, each cut after both runs: {cut:?}");
    assert!(cut.iter().any(|f| stderr.contains(&f.display().to_string())), "the error names a cut report {cut:?}: {stderr}");
    assert!(stdout.trim().is_empty(), "no grade printed: {stdout}");
    assert!(!work.join("report.json").exists(), "no report is written");
}

#[test]
fn without_klayout_on_path_grading_stops_naming_it() {
    let dir = scratch("no_klayout");
    let reference = support::reference_gds("tg_1", &dir);
    // Everything on this process's PATH but KLayout, linked into one folder (Magic's wrapper
    // needs bash, uname and cut; the Verilog model needs iverilog and vvp).
    let bin = dir.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    for folder in std::env::split_paths(&std::env::var_os("PATH").unwrap()) {
        for entry in std::fs::read_dir(&folder).into_iter().flatten().flatten() {
            let name = entry.file_name();
            let link = bin.join(&name);
            if !name.to_string_lossy().starts_with("klayout") && !link.exists() && entry.path().is_file() {
                let _ = std::os::unix::fs::symlink(entry.path(), link);
            }
        }
    }
    for program in ["magic", "iverilog", "vvp", "bash"] {
        assert!(bin.join(program).exists(), "{program} is on the PATH");
    }
    assert!(!bin.join("klayout").exists());
    let out = dir.join("out");
    let (run, stdout, stderr) = gatelabs(&["grade", "--lab", "tg_1", "--out", out.to_str().unwrap(), reference.to_str().unwrap()], bin.as_os_str());
    assert!(!run.status.success(), "no grade means failure:\n{stdout}\n{stderr}");
    for part in ["grading stopped with no grade", "infrastructure error, not a verdict", "cannot run klayout"] {
        assert!(stderr.contains(part), "`{part}` missing from: {stderr}");
    }
    assert!(stdout.trim().is_empty(), "no grade table: {stdout}");
    let work = out.join("tg_1").join(reference.file_name().unwrap());
    assert!(work.join("drc").is_dir(), "grading reached DRC in {}", work.display());
    assert!(!work.join("report.txt").exists() && !work.join("report.json").exists(), "no report is written");
}
