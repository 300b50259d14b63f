//! `gatelabs spice-models`: the model lines block flows (blocks/chains) put into their decks
//! are the ones the characterizer and the grader load.
use gatelabs::charz::corner::{Corner, Process};
use std::process::Command;

fn spice_models(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_gatelabs"))
        .arg("spice-models")
        .args(args)
        .output()
        .expect("gatelabs runs")
}

#[test]
fn prints_the_characterizer_models_of_the_corner() {
    let out = spice_models(&["--process", "ss", "--temp", "125"]);
    assert!(out.status.success());
    let text = String::from_utf8(out.stdout).unwrap();
    let corner = Corner::new(Process::Ss, 125.0);
    for line in gatelabs::models::spice_models(&corner).lines() {
        assert!(text.lines().any(|l| l == line), "missing {line} in:\n{text}");
        if let Some(file) = line.strip_prefix(".include \"").and_then(|l| l.strip_suffix('"')) {
            assert!(std::path::Path::new(file).is_file(), "{file} does not exist");
        }
    }
    assert!(text.lines().any(|l| l == ".temp 125"), "no .temp 125 in:\n{text}");
    assert!(text.contains("supply 1.6 V"), "no ss supply in:\n{text}");
    assert!(text.contains("parameters_fet_ss.spice") && !text.contains("parameters_fet_tt.spice"));
}

#[test]
fn writes_the_spiceinit_the_tool_uses() {
    let dir = std::env::temp_dir().join(format!("gatelabs_spiceinit_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let out = spice_models(&["--process", "tt", "--temp", "27", "--spiceinit", dir.to_str().unwrap()]);
    assert!(out.status.success());
    assert_eq!(std::fs::read_to_string(dir.join(".spiceinit")).unwrap(), gatelabs::models::SPICEINIT);
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn refuses_an_unknown_process() {
    let out = spice_models(&["--process", "nokit", "--temp", "27"]);
    assert!(!out.status.success());
    let said = String::from_utf8_lossy(&out.stderr);
    assert!(said.contains("nokit"), "{said}");
}
