//! Magic's DRC report read whole, with the real tool: a shim `magic` ahead of PATH runs the
//! real Magic and damages its output on DRC runs only (a driver script that sources
//! magic_drc.tcl; extraction and .mag reading pass through untouched). Sign-off of tg_1 and
//! the grader, each run as the `gatelabs` binary, stop with an infrastructure error and no
//! verdict: `cargo test --release --test integration reports_magic::`.
use crate::grade_bad_input::on_path;
use crate::grade_support as support;
use gatelabs::build::CellSources;
use gatelabs::signoff::Rect;
use crate::gds_edit::{Edit};
use gatelabs::tech::Layer;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// How the shim damages Magic's standard output (kept whole in `$full`) on a DRC run.
#[derive(Clone, Copy)]
enum Damage {
    /// Every `SIGNOFF|box|` record lost; the counts and the end record kept.
    DropBoxes,
    /// Cut at half of its bytes from its first record on: Magic's banner alone is more
    /// than half its output, so a cut at half of the whole would only lose every record
    /// (as [`Damage::Removed`] does).
    CutAtHalf,
    /// Nothing printed at all.
    Removed,
}

impl Damage {
    fn name(self) -> &'static str {
        match self {
            Damage::DropBoxes => "drop_boxes",
            Damage::CutAtHalf => "cut_at_half",
            Damage::Removed => "removed",
        }
    }

    fn shell(self) -> &'static str {
        match self {
            Damage::DropBoxes => "grep -v '^SIGNOFF|box|' \"$full\"",
            Damage::CutAtHalf => "start=$(grep -b -m1 '^SIGNOFF|' \"$full\" | cut -d: -f1)\nhead -c $(( start + ($(wc -c < \"$full\") - start) / 2 )) \"$full\"",
            Damage::Removed => ":",
        }
    }
}

/// A fresh folder `build/test/reports_magic/<name>`.
fn scratch(name: &str) -> PathBuf {
    let dir = support::root().join("build/test/reports_magic").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// The shim `magic`: REAL is the real Magic's path, DAMAGE the shell lines of a [`Damage`].
const SHIM: &str = r#"#!/bin/sh
# The real Magic, its output damaged on a DRC run only (a driver that sources magic_drc.tcl).
for driver; do :; done
case "$(cat "$driver" 2>/dev/null)" in
*magic_drc.tcl*) ;;
*) exec 'REAL' "$@" ;;
esac
full="$PWD/magic_stdout.full"
'REAL' "$@" > "$full"
status=$?
DAMAGE
exit $status
"#;

/// Writes the shim `<dir>/bin/magic` and returns a PATH with it ahead of this process's.
/// The driver script is Magic's last argument; the real Magic's whole output is kept beside
/// the run as `magic_stdout.full` (each run has its own folder).
fn shim_path(dir: &Path, damage: Damage) -> std::ffi::OsString {
    let bin = dir.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let real = on_path("magic");
    let script = SHIM.replace("REAL", &real.display().to_string()).replace("DAMAGE", damage.shell());
    let shim = bin.join("magic");
    std::fs::write(&shim, script).unwrap();
    let mut permissions = std::fs::metadata(&shim).unwrap().permissions();
    std::os::unix::fs::PermissionsExt::set_mode(&mut permissions, 0o755);
    std::fs::set_permissions(&shim, permissions).unwrap();
    assert_other_scripts_untouched(&shim);
    let path = std::env::var_os("PATH").expect("PATH is set");
    std::env::join_paths(std::iter::once(bin).chain(std::env::split_paths(&path))).unwrap()
}

/// The shim runs Magic on a driver that does not source magic_drc.tcl (extraction, reading
/// a .mag) and passes its output on whole.
fn assert_other_scripts_untouched(shim: &Path) {
    let dir = shim.parent().unwrap();
    let driver = dir.join("run_other.tcl");
    std::fs::write(&driver, "puts {SIGNOFF|box|kept|0|0|1|1}\nputs {SIGNOFF|done}\nquit -noprompt\n").unwrap();
    let rcfile = gatelabs::tool::magicrc();
    let run = Command::new(shim).args(["-dnull", "-noconsole", "-rcfile"]).args([&rcfile, &driver]).current_dir(dir).output().unwrap();
    let stdout = text(&run.stdout);
    assert!(stdout.contains("\nSIGNOFF|box|kept|0|0|1|1\nSIGNOFF|done\n"), "{} passes other scripts on whole:\n{stdout}", shim.display());
}

/// A met1 strip 0.07 um above tg_1's VGND rail (m1.2 needs 0.14 um), as foundation.rs
/// plants it: Magic lists 4 overlapping boxes for it between taps.
fn plant_sliver(gds: &Path, damaged: &Path) {
    let sliver = Edit::Add { layer: Layer::Met1.drawing(), rect: Rect::new(0.60, 0.31, 1.20, 0.50) };
    let count = crate::gds_edit::edit_gds(gds, "gatelabs__tg_1", &[sliver], damaged).unwrap();
    assert_eq!(count.added, 1);
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// The run stopped with no verdict on an unreadable Magic report naming the log `log` (and
/// saying `what`, when that does not depend on where a cut falls); nothing on stdout (no
/// PASS, FAIL or grade table).
fn assert_stopped_unreadable(run: &Output, log: &Path, what: Option<&str>) {
    let (stdout, stderr) = (text(&run.stdout), text(&run.stderr));
    assert!(!run.status.success(), "an unreadable report must fail:\n{stdout}\n{stderr}");
    let named = format!("the magic report {} cannot be read whole", log.display());
    for part in ["infrastructure error, not a verdict", &named].into_iter().chain(what) {
        assert!(stderr.contains(part), "`{part}` missing from: {stderr}");
    }
    assert!(stdout.trim().is_empty(), "no verdict is printed: {stdout}");
}

/// The log Magic's DRC run left shows the shim's damage, against the real output it kept.
fn assert_damaged(damage: Damage, log: &Path) {
    let log_text = std::fs::read_to_string(log).unwrap();
    let full = std::fs::read_to_string(log.with_file_name("magic_stdout.full")).unwrap();
    match damage {
        Damage::DropBoxes => {
            assert!(full.contains("SIGNOFF|box|") && !log_text.contains("SIGNOFF|box|"), "the box records are dropped:\n{log_text}");
            assert!(log_text.contains("SIGNOFF|markers|") && log_text.contains("SIGNOFF|done"), "the counts and end stay:\n{log_text}");
        }
        Damage::CutAtHalf => {
            let records = full.find("SIGNOFF|").unwrap();
            let kept = records + (full.len() - records) / 2;
            assert!(log_text.starts_with(&full[..kept]) && !log_text.contains(&full[kept..]), "cut at half:\n{log_text}");
        }
        Damage::Removed => assert!(full.contains("SIGNOFF|done") && log_text.trim().is_empty(), "nothing printed:\n{log_text}"),
    }
}

/// `gatelabs signoff` of the tg_1 views in `built` with Magic's DRC output damaged.
fn sign_off(dir: &Path, built: &Path, damage: Damage) -> (Output, PathBuf) {
    let out = dir.join("out");
    let run = Command::new(env!("CARGO_BIN_EXE_gatelabs"))
        .args(["signoff", "--built", built.to_str().unwrap(), "--out", out.to_str().unwrap()])
        .arg(support::root().join("cells/tg_1"))
        .env("PATH", shim_path(dir, damage))
        .output()
        .unwrap();
    (run, out.join("tg_1/tapwrap/magic_drc.tcl.log"))
}

#[test]
fn sign_off_stops_on_a_damaged_magic_report_with_an_infrastructure_error() {
    let dir = scratch("signoff");
    let clean = dir.join("clean");
    CellSources::new(&support::root().join("cells/tg_1")).build().unwrap().write_views("tg_1", &clean.join("tg_1")).unwrap();
    // The same views with a met1 sliver: Magic lists boxes that the shim can drop.
    let damaged = dir.join("damaged");
    std::fs::create_dir_all(damaged.join("tg_1")).unwrap();
    support::copy_files(&clean.join("tg_1"), &damaged.join("tg_1"));
    plant_sliver(&clean.join("tg_1/tg_1.gds"), &damaged.join("tg_1/tg_1.gds"));
    let cases = [
        (Damage::DropBoxes, &damaged, Some("0 box records read, but the script printed 4")),
        (Damage::CutAtHalf, &clean, None),
        (Damage::Removed, &clean, Some("no SIGNOFF record at all: Magic printed no report")),
    ];
    for (damage, built, what) in cases {
        let (run, log) = sign_off(&dir.join(damage.name()), built, damage);
        assert_stopped_unreadable(&run, &log, what);
        assert_damaged(damage, &log);
    }
}

/// `gatelabs grade --lab tg_1 <submission>` with Magic's DRC output damaged, as
/// grade_bad_input.rs runs it with Magic missing: no grade, no report written.
fn assert_grading_stops(dir: &Path, submission: &Path, damage: Damage, what: Option<&str>) {
    let out = dir.join("out");
    let run = Command::new(env!("CARGO_BIN_EXE_gatelabs"))
        .args(["grade", "--lab", "tg_1", "--out", out.to_str().unwrap(), submission.to_str().unwrap()])
        .env("PATH", shim_path(dir, damage))
        .output()
        .unwrap();
    let work = out.join("tg_1").join(submission.file_name().unwrap());
    let log = gatelabs::grade::checks::drc_dir(&work, "tap wrap").join("magic_drc.tcl.log");
    assert_stopped_unreadable(&run, &log, what);
    assert!(text(&run.stderr).contains("grading stopped with no grade"), "{}", text(&run.stderr));
    assert_damaged(damage, &log);
    assert!(!work.join("report.txt").exists() && !work.join("report.json").exists(), "no report is written");
}

#[test]
fn grading_stops_on_a_damaged_magic_report_with_no_grade() {
    let dir = scratch("grade");
    let reference = support::reference_gds("tg_1", &dir);
    assert_grading_stops(&dir.join("cut_at_half"), &reference, Damage::CutAtHalf, None);
    let damaged = dir.join("sliver/gatelabs__tg_1.gds");
    std::fs::create_dir_all(damaged.parent().unwrap()).unwrap();
    plant_sliver(&reference, &damaged);
    assert_grading_stops(&dir.join("drop_boxes"), &damaged, Damage::DropBoxes, Some("0 box records read, but the script printed 4"));
}
