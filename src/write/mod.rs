//! Writers for a generated cell: GDS (gds21), Magic .mag (Magic reads our GDS and
//! saves it, so the .mag carries Magic's own device and contact types) and LEF (lef21).
//!
//! Every writer renders to a temporary file beside the target and renames it into
//! place, so a failed run never leaves a half-written view behind.
pub mod gds;
pub mod lef;
pub mod mag;

use std::path::Path;

/// Write `bytes` to `path` atomically (temporary file, then rename).
pub fn write_atomic(path: &Path, bytes: &[u8]) -> anyhow::Result<()> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir)?;
    }
    let tmp = path.with_extension(format!("{}.partial", path.extension().and_then(|e| e.to_str()).unwrap_or("")));
    std::fs::write(&tmp, bytes)?;
    std::fs::rename(&tmp, path)?;
    Ok(())
}
