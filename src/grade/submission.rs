//! What a student handed in, and where it is: a completed symbolic source (`.sym` plus
//! `.route`), a Magic `.mag`, or a `.gds`, given as the file itself or a folder holding it.
//! A folder that holds no single submission is a batch: each subfolder and each source
//! file in it is one submission.
//!
//! Problems with the input itself (missing, empty, too big, ambiguous) are kept on the
//! submission as a message, so the grader reports them as a failed build instead of
//! stopping.
use serde::Serialize;
use std::path::{Path, PathBuf};

/// Largest file the grader accepts.
pub const MAX_FILE_BYTES: u64 = 20 * 1024 * 1024;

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
}

impl Submission {
    /// Reads what `path` holds. `lab` (short name) and `cell` pick the intended file
    /// when a folder holds several (`<lab>.sym`, `<cell>.mag`, `<cell>.gds`).
    pub fn resolve(path: &Path, lab: &str, cell: &str) -> Submission {
        let name = path.file_name().map_or_else(|| path.display().to_string(), |n| n.to_string_lossy().into_owned());
        let source = if path.is_dir() {
            folder_source(path, lab, cell)
        } else {
            file_source(path)
        };
        Submission { name, path: path.to_path_buf(), source }
    }
}

/// True when `dir` is a folder of submissions rather than one submission.
pub fn is_batch(dir: &Path, lab: &str, cell: &str) -> bool {
    dir.is_dir() && preferred_file(dir, lab, cell).is_none() && source_files(dir).len() != 1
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

fn source_files(dir: &Path) -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = visible_entries(dir).into_iter().filter(|p| is_source_file(p)).collect();
    files.sort();
    files
}

fn preferred_file(dir: &Path, lab: &str, cell: &str) -> Option<PathBuf> {
    [format!("{lab}.sym"), format!("{cell}.mag"), format!("{cell}.gds")]
        .iter()
        .map(|f| dir.join(f))
        .find(|p| p.is_file())
}

fn folder_source(dir: &Path, lab: &str, cell: &str) -> Result<Source, String> {
    if let Some(file) = preferred_file(dir, lab, cell) {
        return file_source(&file);
    }
    match source_files(dir).as_slice() {
        [] => Err(format!("{} holds no .sym, .mag or .gds file", dir.display())),
        [one] => file_source(one),
        many => Err(format!(
            "{} holds several sources ({}); name the intended one {lab}.sym, {cell}.mag or {cell}.gds",
            dir.display(),
            many.iter().filter_map(|p| p.file_name()).map(|n| n.to_string_lossy()).collect::<Vec<_>>().join(", ")
        )),
    }
}

fn file_source(path: &Path) -> Result<Source, String> {
    checked_file(path)?;
    match extension(path).as_str() {
        "sym" => {
            let route = path.with_extension("route");
            checked_file(&route).map_err(|e| format!("{e} (a .sym needs its router script beside it)"))?;
            Ok(Source::Symbolic { sym: path.to_path_buf(), route })
        }
        "mag" => Ok(Source::Mag(path.to_path_buf())),
        "gds" => Ok(Source::Gds(path.to_path_buf())),
        other => Err(format!("{}: `.{other}` is not a submission; hand in a .sym (with .route), .mag or .gds", path.display())),
    }
}

/// The file exists, is not empty and is at most [`MAX_FILE_BYTES`].
fn checked_file(path: &Path) -> Result<(), String> {
    let size = std::fs::metadata(path).map_err(|e| format!("{}: {e}", path.display()))?.len();
    if size == 0 {
        return Err(format!("{} is empty", path.display()));
    }
    if size > MAX_FILE_BYTES {
        return Err(format!(
            "{} is {:.1} MB, over the {} MB limit",
            path.display(),
            size as f64 / 1e6,
            MAX_FILE_BYTES / (1024 * 1024)
        ));
    }
    Ok(())
}
