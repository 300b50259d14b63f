//! Shared plumbing of the runners: input checks, script locations, and running Magic or
//! a KLayout Python script with its result protocol.
use super::{Result, SignoffError, Stage};
use crate::tool::{self, ToolRun};
use serde::de::DeserializeOwned;
use std::path::{Path, PathBuf};

/// Lines of output kept in an error message when a tool gave no result.
const TAIL_LINES: usize = 15;

/// `path` made absolute, or an error if it does not exist (tools resolve relative paths
/// against their own working folder, so only absolute paths are handed on).
pub(crate) fn existing_file(path: &Path) -> Result<PathBuf> {
    if !path.is_file() {
        return Err(SignoffError::MissingFile(path.to_path_buf()));
    }
    std::path::absolute(path).map_err(|e| SignoffError::io(path, e))
}

/// Creates `dir` and returns it absolute.
pub fn output_dir(dir: &Path) -> Result<PathBuf> {
    std::fs::create_dir_all(dir).map_err(|e| SignoffError::io(dir, e))?;
    std::path::absolute(dir).map_err(|e| SignoffError::io(dir, e))
}

/// Checks that `gds` exists, parses, and holds a cell named `top`; returns the absolute path.
/// Done before any tool runs because Magic silently creates an empty cell for a wrong name.
pub fn gds_with_cell(gds: &Path, top: &str) -> Result<PathBuf> {
    let gds = existing_file(gds)?;
    let bytes = std::fs::read(&gds).map_err(|e| SignoffError::io(&gds, e))?;
    let library = gds21::GdsLibrary::from_bytes(&bytes).map_err(|e| SignoffError::BadGds {
        path: gds.clone(),
        detail: format!("{e:?}"),
    })?;
    if library.structs.iter().any(|s| s.name == top) {
        return Ok(gds);
    }
    let mut names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    let more = names.len().saturating_sub(10);
    names.truncate(10);
    let mut known = names.join(", ");
    if more > 0 {
        known.push_str(&format!(" and {more} more"));
    }
    Err(SignoffError::NoSuchCell {
        gds,
        cell: top.to_string(),
        known,
    })
}

/// A file in `scripts/signoff/`.
pub(crate) fn script(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("scripts/signoff")
        .join(name)
}

/// The Python that has the `klayout` module: $GATELABS_PYTHON, else the project's `.venv`.
fn python() -> Result<PathBuf> {
    let python = match std::env::var_os("GATELABS_PYTHON") {
        Some(p) => PathBuf::from(p),
        None => Path::new(env!("CARGO_MANIFEST_DIR")).join(".venv/bin/python"),
    };
    if python.is_file() {
        Ok(python)
    } else {
        Err(SignoffError::tool(
            "python",
            format!(
                "{} not found: run the install script to create the venv with klayout",
                python.display()
            ),
        ))
    }
}

/// Runs a tool to its end; one that cannot be run is an infrastructure error.
pub(crate) fn run(program: &str, args: &[&str], dir: &Path) -> Result<ToolRun> {
    Ok(tool::run(program, args, dir)?)
}

/// Runs `scripts/signoff/<name>` with the venv Python and decodes its `SIGNOFF_RESULT` JSON line.
pub(crate) fn run_python<T: DeserializeOwned>(
    name: &str,
    args: &[&str],
    dir: &Path,
) -> Result<T> {
    run_python_script(&script(name), args, dir)
}

/// [`run_python`] of a script anywhere (the tests' own scripts live under tests/support/).
pub fn run_python_script<T: DeserializeOwned>(script: &Path, args: &[&str], dir: &Path) -> Result<T> {
    let name = script.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
    let name = name.as_str();
    let python = python()?;
    let mut full: Vec<&str> = vec![script.to_str().unwrap_or_default()];
    full.extend_from_slice(args);
    let run = run(python.to_str().unwrap_or_default(), &full, dir)?;
    let text = run.text();
    if let Some(message) = text.lines().find_map(|l| l.strip_prefix("SIGNOFF_ERROR ")) {
        return Err(SignoffError::tool(name, message.trim()));
    }
    let json = text
        .lines()
        .find_map(|l| l.strip_prefix("SIGNOFF_RESULT "))
        .ok_or_else(|| {
            SignoffError::tool(name, format!("no result; output ends:\n{}", tail(&text)))
        })?;
    serde_json::from_str(json)
        .map_err(|e| SignoffError::tool(name, format!("bad result {json}: {e}")))
}

/// Runs `scripts/signoff/<name>` in Magic (batch, kit magicrc) from folder `dir`, after
/// setting the Tcl globals `vars`; returns the run once the script printed `SIGNOFF|done`.
/// The full output is kept in `<dir>/<name>.log`.
pub(crate) fn run_magic(
    name: &str,
    vars: &[(&str, &str)],
    dir: &Path,
) -> Result<ToolRun> {
    let (run, _) = run_magic_logged(name, vars, dir)?;
    if !records(&run.stdout).any(|r| r.first() == Some(&"done")) {
        return Err(SignoffError::tool(
            "magic",
            format!("{name} did not finish; output ends:\n{}", tail(&run.text())),
        ));
    }
    Ok(run)
}

/// Runs `scripts/signoff/<name>` in Magic as [`run_magic`] does and returns the run with its
/// log `<dir>/<name>.log` (stdout first, so its line numbers are the log's), leaving the
/// caller to judge whether the script finished: a script whose output is its report reads
/// it whole itself.
pub(crate) fn run_magic_logged(
    name: &str,
    vars: &[(&str, &str)],
    dir: &Path,
) -> Result<(ToolRun, PathBuf)> {
    let mut driver = String::new();
    for (key, value) in vars {
        driver.push_str(&format!("set ::{key} {{{value}}}\n"));
    }
    driver.push_str(&format!("source {{{}}}\n", script(name).display()));
    let driver_path = dir.join(format!("run_{name}"));
    std::fs::write(&driver_path, driver).map_err(|e| SignoffError::io(&driver_path, e))?;
    let rcfile = tool::magicrc();
    let args = [
        "-dnull",
        "-noconsole",
        "-rcfile",
        rcfile.to_str().unwrap_or_default(),
        driver_path.to_str().unwrap_or_default(),
    ];
    let run = run("magic", &args, dir)?;
    let log = dir.join(format!("{name}.log"));
    std::fs::write(&log, run.text()).map_err(|e| SignoffError::io(&log, e))?;
    Ok((run, log))
}

/// The `SIGNOFF|a|b|...` records a Magic script printed, split into fields after the tag.
pub(crate) fn records(text: &str) -> impl Iterator<Item = Vec<&str>> {
    text.lines()
        .filter_map(|l| l.trim_end().strip_prefix("SIGNOFF|"))
        .map(|r| r.split('|').collect())
}

/// The `SIGNOFF|time|<stage>|<ms>` records of a Magic run.
pub(crate) fn stages(text: &str) -> Vec<Stage> {
    records(text)
        .filter(|r| r.len() == 3 && r[0] == "time")
        .filter_map(|r| {
            Some(Stage {
                name: r[1].to_string(),
                seconds: r[2].parse::<f64>().ok()? / 1000.0,
            })
        })
        .collect()
}

/// The last lines of a tool's output, for error messages.
pub(crate) fn tail(text: &str) -> String {
    let lines: Vec<&str> = text.lines().filter(|l| !l.trim().is_empty()).collect();
    lines[lines.len().saturating_sub(TAIL_LINES)..].join("\n")
}
