//! Showing grades: a readable table per submission (the checks, then the quality
//! sub-scores), JSON, a one-line summary for the progress display, and the CSV gradebook
//! (one row per submission: a score column per check, the total, the quality sub-scores
//! and the first failing check's reason).
use super::checks;
use super::quality;
use super::Grade;
use anyhow::{Context, Result};
use std::fmt::Write;
use std::path::Path;

/// Width of the check-name column.
const NAME_WIDTH: usize = 12;

/// The table of one submission: check, score, reason, then details and files indented.
pub fn table(grade: &Grade) -> String {
    let mut t = String::new();
    let _ = writeln!(
        t,
        "lab {}, submission {} ({}): {} of {} checks pass, score {:.2} / {}",
        grade.lab,
        grade.submission,
        grade.path.display(),
        grade.checks.iter().filter(|c| c.passed).count(),
        grade.checks.len(),
        grade.total(),
        grade.checks.len()
    );
    let _ = writeln!(t, "{:<NAME_WIDTH$} {:>5}  reason", "check", "score");
    let indent = " ".repeat(NAME_WIDTH + 8);
    for c in &grade.checks {
        let mark = if c.passed { "" } else { "  FAIL" };
        let mut reason = c.outcome.reason.lines();
        let _ = writeln!(t, "{:<NAME_WIDTH$} {:>5.2}  {}{mark}", c.check, c.outcome.score, reason.next().unwrap_or(""));
        for line in reason.chain(c.outcome.details.iter().flat_map(|d| d.lines())) {
            let _ = writeln!(t, "{indent}{line}");
        }
        for file in &c.outcome.files {
            let _ = writeln!(t, "{indent}see {}", file.display());
        }
    }
    let _ = writeln!(t, "{:<NAME_WIDTH$} {:>5}  {QUALITY_NOTE}", "quality", "score");
    for s in &grade.quality.scores {
        let _ = writeln!(t, "{:<NAME_WIDTH$} {:>5.2}  {}", s.name, s.score, s.reason);
    }
    t
}

/// What the quality section's heading says of it.
const QUALITY_NOTE: &str = "beside pass/fail: counts in neither the checks passed nor the score";

/// `alice: 6.50 / 8 (fails lvs, sim) in 12.3 s, 31 tool runs`, for progress output.
pub fn summary_line(grade: &Grade) -> String {
    let failed: Vec<&str> = grade.checks.iter().filter(|c| !c.passed).map(|c| c.check).collect();
    let verdict = if failed.is_empty() { "all pass".to_string() } else { format!("fails {}", failed.join(", ")) };
    format!(
        "{}: {:.2} / {} ({verdict}) in {:.1} s, {} tool runs",
        grade.submission,
        grade.total(),
        grade.checks.len(),
        grade.seconds,
        grade.tool_runs
    )
}

pub fn json<T: serde::Serialize>(value: &T) -> Result<String> {
    Ok(serde_json::to_string_pretty(value)?)
}

/// The gradebook: `submission,<check>...,total,passed,quality_<sub-score>...,first_failure`,
/// the last always quoted: `"<check>: <first line of its reason>"`, or empty when all pass.
pub fn gradebook_csv(grades: &[Grade]) -> String {
    let mut csv = String::from("submission");
    for name in checks::names() {
        csv.push(',');
        csv.push_str(name);
    }
    csv.push_str(",total,passed");
    for name in quality::NAMES {
        let _ = write!(csv, ",quality_{name}");
    }
    csv.push_str(",first_failure\n");
    for g in grades {
        csv.push_str(&csv_field(&g.submission));
        for name in checks::names() {
            let score = g.checks.iter().find(|c| c.check == name).map_or(0.0, |c| c.outcome.score);
            let _ = write!(csv, ",{score:.2}");
        }
        let _ = write!(csv, ",{:.2},{}", g.total(), g.passed());
        for name in quality::NAMES {
            let score = g.quality.scores.iter().find(|s| s.name == name).map_or(0.0, |s| s.score);
            let _ = write!(csv, ",{score:.2}");
        }
        let failure = g.first_failure().map_or(String::new(), |c| format!("{}: {}", c.check, c.outcome.reason.lines().next().unwrap_or("")));
        let _ = writeln!(csv, ",{}", quoted(&failure));
    }
    csv
}

pub fn write_gradebook(path: &Path, grades: &[Grade]) -> Result<()> {
    if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    }
    std::fs::write(path, gradebook_csv(grades)).with_context(|| format!("writing {}", path.display()))
}

/// A CSV field, quoted when it holds a comma, quote or line break.
fn csv_field(s: &str) -> String {
    if s.contains([',', '"', '\n', '\r']) {
        quoted(s)
    } else {
        s.to_string()
    }
}

/// A CSV field in quotes, its quotes doubled.
fn quoted(s: &str) -> String {
    format!("\"{}\"", s.replace('"', "\"\""))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn awkward_names_are_quoted() {
        assert_eq!(csv_field("alice"), "alice");
        assert_eq!(csv_field("a,b"), "\"a,b\"");
        assert_eq!(csv_field("say \"hi\""), "\"say \"\"hi\"\"\"");
        assert_eq!(quoted("alice"), "\"alice\"");
    }
}
