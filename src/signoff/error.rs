//! The one error type of the sign-off runners: bad input is reported, never panicked on.
use std::path::PathBuf;

pub type Result<T> = std::result::Result<T, SignoffError>;

#[derive(Debug, thiserror::Error)]
pub enum SignoffError {
    #[error("input file {0} does not exist")]
    MissingFile(PathBuf),
    #[error("cannot read GDS {path}: {detail}")]
    BadGds { path: PathBuf, detail: String },
    #[error("top cell `{cell}` is not in {gds}; cells there: {known}")]
    NoSuchCell {
        gds: PathBuf,
        cell: String,
        known: String,
    },
    #[error("no `.subckt {cell}` in {netlist}")]
    NoSuchSubckt { netlist: PathBuf, cell: String },
    /// A tool that could not be run to its end: never a verdict on the input.
    #[error(transparent)]
    Infrastructure(#[from] crate::tool::ToolError),
    #[error("{tool} failed: {detail}")]
    Tool { tool: String, detail: String },
    #[error("{path}: {source}")]
    Io {
        path: PathBuf,
        source: std::io::Error,
    },
}

impl SignoffError {
    pub(crate) fn io(path: impl Into<PathBuf>, source: std::io::Error) -> SignoffError {
        SignoffError::Io {
            path: path.into(),
            source,
        }
    }

    /// The tool that could not be run, when that is what went wrong.
    pub fn infrastructure(&self) -> Option<&crate::tool::ToolError> {
        match self {
            SignoffError::Infrastructure(e) => Some(e),
            _ => None,
        }
    }

    /// The same error again, for each of several results it stands for: a tool that could
    /// not be run as itself, any other as the failure of `tool`.
    pub fn repeated(&self, tool: &str) -> SignoffError {
        match self {
            SignoffError::Infrastructure(e) => SignoffError::Infrastructure(e.clone()),
            other => SignoffError::tool(tool, other.to_string()),
        }
    }

    /// `tool`'s report `file` cannot be read whole (`what` says why): an infrastructure error.
    pub fn unreadable(tool: &str, file: &std::path::Path, what: impl Into<String>) -> SignoffError {
        SignoffError::Infrastructure(crate::tool::ToolError::unreadable(tool, file, what))
    }

    pub(crate) fn tool(tool: &str, detail: impl Into<String>) -> SignoffError {
        SignoffError::Tool {
            tool: tool.to_string(),
            detail: detail.into(),
        }
    }
}
