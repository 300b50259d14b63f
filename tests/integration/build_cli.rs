//! `gatelabs build <folder>` as a student runs it on a folder of any name (the lab sheets'
//! `my_xnx8_1/`): the folder's one `.sym` (or the one named after the folder, or after its
//! own `cell` line) with its `.route`, and an error naming the folder when that is not one
//! source: `cargo test --release --test integration build_cli::`.
use crate::grade_support as support;

use std::path::Path;
use std::process::{Command, Output};

fn build(folder: &Path, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_gatelabs")).arg("build").arg(folder).arg("--out").arg(out).output().unwrap()
}

fn stderr(run: &Output) -> String {
    String::from_utf8_lossy(&run.stderr).into_owned()
}

/// `<dir>/<folder>` holding xnx8_1's reference source under the given file names.
fn folder_with(dir: &Path, folder: &str, names: &[(&str, &str)]) -> std::path::PathBuf {
    let target = dir.join(folder);
    std::fs::create_dir_all(&target).unwrap();
    for (from, to) in names {
        std::fs::copy(support::root().join("cells/xnx8_1").join(from), target.join(to)).unwrap();
    }
    target
}

#[test]
fn a_folder_of_any_name_holding_one_source_builds() {
    let dir = support::scratch("build_cli_any_name");
    let folder = folder_with(&dir, "my_xnx8_1", &[("xnx8_1.sym", "xnx8_1.sym"), ("xnx8_1.route", "xnx8_1.route")]);
    let run = build(&folder, &dir.join("out"));
    assert!(run.status.success(), "{}", stderr(&run));
    assert!(dir.join("out/my_xnx8_1/xnx8_1.gds").is_file(), "{}", stderr(&run));
    // Beside the lab's skeleton, the source named after its cell is the one built.
    std::fs::copy(support::root().join("labs/xnx8_1/skeleton.sym"), folder.join("skeleton.sym")).unwrap();
    let run = build(&folder, &dir.join("out2"));
    assert!(run.status.success(), "{}", stderr(&run));
}

#[test]
fn a_folder_without_one_source_is_named() {
    let dir = support::scratch("build_cli_refused");
    let empty = folder_with(&dir, "empty", &[]);
    let run = build(&empty, &dir.join("out"));
    assert!(!run.status.success());
    assert!(stderr(&run).contains(&format!("{} holds no .sym file", empty.display())), "{}", stderr(&run));
    let two = folder_with(&dir, "two", &[("xnx8_1.sym", "a.sym"), ("xnx8_1.sym", "b.sym"), ("xnx8_1.route", "a.route")]);
    let run = build(&two, &dir.join("out"));
    assert!(!run.status.success());
    assert!(stderr(&run).contains(&format!("{} holds several .sym files (a.sym, b.sym)", two.display())), "{}", stderr(&run));
    let no_route = folder_with(&dir, "no_route", &[("xnx8_1.sym", "xnx8_1.sym")]);
    let run = build(&no_route, &dir.join("out"));
    assert!(!run.status.success());
    assert!(stderr(&run).contains("has no router script"), "{}", stderr(&run));
}
