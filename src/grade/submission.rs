//! What a student handed in, and where it is: a completed symbolic source (`.sym` plus
//! `.route`), a Magic `.mag`, or a `.gds`, given as the file itself or a folder holding it.
//! A folder that holds no single submission is a batch: each subfolder and each source
//! file in it is one submission. A `.mag` that another `.mag` of its folder uses is a
//! subcell, not a submission of its own.
//!
//! Problems with the input itself (missing, empty, too big, ambiguous) are kept on the
//! submission as a message, so the grader reports them as a failed build instead of
//! stopping.
use serde::Serialize;
use std::path::{Path, PathBuf};

/// Largest file the grader accepts.
pub const MAX_FILE_BYTES: u64 = 20 * 1024 * 1024;
/// Largest symbolic source or router script: a real one is a few hundred bytes.
pub const MAX_SOURCE_BYTES: u64 = 64 * 1024;

const SOURCE_EXTENSIONS: [&str; 3] = ["sym", "mag", "gds"];

/// The source files of one submission.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub enum Source {
    Symbolic { sym: PathBuf, route: PathBuf },
    Mag(PathBuf),
    Gds(PathBuf),
}

impl Source {
    /// The file that names the submission's kind, for messages.
    pub fn main_file(&self) -> &Path {
        match self {
            Source::Symbolic { sym, .. } => sym,
            Source::Mag(p) | Source::Gds(p) => p,
        }
    }
}

/// One submission: its name (file or folder name) and its sources, or why there are none.
#[derive(Debug, Clone, Serialize)]
pub struct Submission {
    pub name: String,
    pub path: PathBuf,
    pub source: Result<Source, String>,
    /// Things the student should know that do not fail a check (a source not graded).
    pub warnings: Vec<String>,
}

impl Submission {
    /// Reads what `path` holds. `lab` (short name) and `cell` pick the intended file
    /// when a folder holds several (`<lab>.sym`, `<cell>.mag`, `<cell>.gds`).
    pub fn resolve(path: &Path, lab: &str, cell: &str) -> Submission {
        let name = path.file_name().map_or_else(|| path.display().to_string(), |n| n.to_string_lossy().into_owned());
        let (source, warnings) = if path.is_dir() {
            folder_source(path, lab, cell)
        } else {
            (file_source(path), Vec::new())
        };
        Submission { name, path: path.to_path_buf(), source, warnings }
    }
}

/// True when `dir` is a folder of submissions rather than one submission: it holds
/// neither the lab's named source nor a single source file without subfolders.
pub fn is_batch(dir: &Path, lab: &str, cell: &str) -> bool {
    let lone_source = source_files(dir).len() == 1 && !visible_entries(dir).iter().any(|p| p.is_dir());
    dir.is_dir() && preferred_file(dir, lab, cell).is_none() && !lone_source
}

/// The submissions of a batch folder: each subfolder and each source file, sorted by name.
pub fn batch_entries(dir: &Path) -> Vec<PathBuf> {
    let mut entries: Vec<PathBuf> = visible_entries(dir)
        .into_iter()
        .filter(|p| p.is_dir() || is_source_file(p))
        .collect();
    entries.sort();
    entries
}

fn visible_entries(dir: &Path) -> Vec<PathBuf> {
    std::fs::read_dir(dir)
        .into_iter()
        .flatten()
        .flatten()
        .filter(|e| !e.file_name().to_string_lossy().starts_with('.'))
        .map(|e| e.path())
        .collect()
}

fn extension(path: &Path) -> String {
    path.extension().map(|e| e.to_string_lossy().to_ascii_lowercase()).unwrap_or_default()
}

fn is_source_file(path: &Path) -> bool {
    path.is_file() && SOURCE_EXTENSIONS.contains(&extension(path).as_str())
}

/// The source files of `dir`, without the `.mag` subcells other `.mag` files use.
fn source_files(dir: &Path) -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = visible_entries(dir).into_iter().filter(|p| is_source_file(p)).collect();
    let mags: Vec<&PathBuf> = files.iter().filter(|p| extension(p) == "mag").collect();
    let used: Vec<String> = mags.iter().flat_map(|mag| mag_uses(mag)).collect();
    files.retain(|p| extension(p) != "mag" || !used.iter().any(|u| p.file_stem().is_some_and(|s| s.to_string_lossy() == *u)));
    files.sort();
    files
}

/// The cells a `.mag` places (`use <cell> <instance>` lines); none when it cannot be read.
fn mag_uses(mag: &Path) -> Vec<String> {
    if std::fs::metadata(mag).map_or(true, |m| m.len() > MAX_FILE_BYTES) {
        return Vec::new();
    }
    let text = std::fs::read_to_string(mag).unwrap_or_default();
    text.lines().filter_map(|l| l.strip_prefix("use ")?.split_whitespace().next().map(String::from)).collect()
}

fn file_names(paths: &[PathBuf]) -> String {
    paths.iter().filter_map(|p| p.file_name()).map(|n| n.to_string_lossy()).collect::<Vec<_>>().join(", ")
}

fn preferred_file(dir: &Path, lab: &str, cell: &str) -> Option<PathBuf> {
    [format!("{lab}.sym"), format!("{cell}.mag"), format!("{cell}.gds")]
        .iter()
        .map(|f| dir.join(f))
        .find(|p| p.is_file())
}

/// The source of a one-submission folder, and a warning naming any source left ungraded.
fn folder_source(dir: &Path, lab: &str, cell: &str) -> (Result<Source, String>, Vec<String>) {
    let sources = source_files(dir);
    let Some(file) = preferred_file(dir, lab, cell) else {
        let source = match sources.as_slice() {
            [] => Err(format!("{} holds no .sym, .mag or .gds file", dir.display())),
            [one] => file_source(one),
            many => Err(format!(
                "{} holds several sources ({}); name the intended one {lab}.sym, {cell}.mag or {cell}.gds",
                dir.display(),
                file_names(many)
            )),
        };
        return (source, Vec::new());
    };
    let others: Vec<PathBuf> = sources.into_iter().filter(|p| *p != file).collect();
    let chosen = file_names(std::slice::from_ref(&file));
    let warnings = if others.is_empty() {
        Vec::new()
    } else {
        vec![format!("{} holds {} as well as {chosen}: graded {chosen}, not the others", dir.display(), file_names(&others))]
    };
    (file_source(&file), warnings)
}

/// `21.0 MB`, `20 MB`, `64 kB`.
fn bytes(n: u64) -> String {
    match n {
        n if n % (1024 * 1024) == 0 => format!("{} MB", n / (1024 * 1024)),
        n if n >= 1024 * 1024 => format!("{:.1} MB", n as f64 / (1024.0 * 1024.0)),
        n if n % 1024 == 0 => format!("{} kB", n / 1024),
        n => format!("{:.1} kB", n as f64 / 1024.0),
    }
}

fn file_source(path: &Path) -> Result<Source, String> {
    let kind = extension(path);
    let cap = if kind == "sym" { MAX_SOURCE_BYTES } else { MAX_FILE_BYTES };
    checked_file(path, cap)?;
    match kind.as_str() {
        "sym" => {
            let route = path.with_extension("route");
            checked_file(&route, MAX_SOURCE_BYTES).map_err(|e| format!("{e} (a .sym needs its router script beside it)"))?;
            Ok(Source::Symbolic { sym: path.to_path_buf(), route })
        }
        "mag" => Ok(Source::Mag(path.to_path_buf())),
        "gds" => Ok(Source::Gds(path.to_path_buf())),
        other => Err(format!("{}: `.{other}` is not a submission; hand in a .sym (with .route), .mag or .gds", path.display())),
    }
}

/// The file exists, is not empty and is at most `cap` bytes.
fn checked_file(path: &Path, cap: u64) -> Result<(), String> {
    let size = std::fs::metadata(path).map_err(|e| format!("{}: {e}", path.display()))?.len();
    if size == 0 {
        return Err(format!("{} is empty", path.display()));
    }
    if size > cap {
        return Err(format!("{} is {}, over the {} limit", path.display(), bytes(size), bytes(cap)));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_folder_is_one_submission_only_when_it_holds_one_source() {
        let dir = tempfile::tempdir().unwrap();
        let touch = |p: &str| {
            let path = dir.path().join(p);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(path, "x").unwrap();
        };
        touch("alice/gatelabs__tg_1.gds");
        assert!(is_batch(dir.path(), "tg_1", "gatelabs__tg_1"));
        assert!(!is_batch(&dir.path().join("alice"), "tg_1", "gatelabs__tg_1"));
        touch("carol.gds");
        assert!(is_batch(dir.path(), "tg_1", "gatelabs__tg_1"), "a lone file beside a subfolder is one entry");
        assert_eq!(batch_entries(dir.path()).len(), 2);
        touch("tg_1.sym");
        assert!(!is_batch(dir.path(), "tg_1", "gatelabs__tg_1"), "the lab's named source makes it one submission");
    }

    #[test]
    fn a_folder_of_mag_files_is_its_top_cell_whatever_its_name() {
        let dir = tempfile::tempdir().unwrap();
        let write = |name: &str, text: &str| std::fs::write(dir.path().join(name), text).unwrap();
        write("thin.mag", "magic\nuse inv inv_0\n<< end >>\n");
        write("inv.mag", "magic\n<< end >>\n");
        assert!(!is_batch(dir.path(), "tg_1", "gatelabs__tg_1"), "a top .mag and its subcell are one submission");
        let s = Submission::resolve(dir.path(), "tg_1", "gatelabs__tg_1");
        assert_eq!(s.source, Ok(Source::Mag(dir.path().join("thin.mag"))));
        assert!(s.warnings.is_empty());
    }

    #[test]
    fn a_source_left_ungraded_is_warned_about() {
        let dir = tempfile::tempdir().unwrap();
        for name in ["tg_1.sym", "tg_1.route", "thin.mag"] {
            std::fs::write(dir.path().join(name), "x").unwrap();
        }
        let s = Submission::resolve(dir.path(), "tg_1", "gatelabs__tg_1");
        assert!(matches!(s.source, Ok(Source::Symbolic { .. })));
        assert_eq!(s.warnings.len(), 1);
        assert!(s.warnings[0].contains("holds thin.mag as well as tg_1.sym: graded tg_1.sym"), "{}", s.warnings[0]);
    }
}
