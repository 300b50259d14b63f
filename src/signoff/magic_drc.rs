//! Magic DRC in `drc(full)` style (the default `drc(fast)` misses whole rule groups),
//! counted on a flattened copy of the top cell so subcells are not counted twice.
use super::drc::{group, Deck, DrcReport};
use super::runner::{gds_with_cell, output_dir, records, run_magic, stages};
use super::{Rect, Result, SignoffError};
use std::path::Path;

/// Runs Magic DRC on `top` of `gds`; the log goes to `<out_dir>/magic_drc.tcl.log`.
pub fn magic_drc(gds: &Path, top: &str, out_dir: &Path) -> Result<DrcReport> {
    let gds = gds_with_cell(gds, top)?;
    let dir = output_dir(out_dir)?;
    let run = run_magic(
        "magic_drc.tcl",
        &[("gds", gds.to_str().unwrap_or_default()), ("top", top)],
        &dir,
    )?;
    let violations = markers(&run.stdout)?.into_iter().map(|(rule, why, marker)| (rule, why, Some(marker)));
    let rules = group(violations);
    Ok(DrcReport {
        deck: Deck::MagicFull,
        gds,
        top: top.to_string(),
        total: rules.iter().map(|r| r.count).sum(),
        rules,
        report_file: dir.join("magic_drc.tcl.log"),
        stages: stages(&run.stdout),
        seconds: run.seconds,
    })
}

/// Every marker a Magic DRC run printed (stdout or its log): rule, Magic's text, box in um.
pub fn markers(output: &str) -> Result<Vec<(String, String, Rect)>> {
    let mut found = Vec::new();
    for record in records(output).filter(|r| r.first() == Some(&"box")) {
        let [_, why, x1, y1, x2, y2] = record[..] else {
            return Err(SignoffError::tool("magic", format!("bad DRC record {record:?}")));
        };
        let number = |s: &str| s.parse::<f64>().map_err(|_| SignoffError::tool("magic", format!("bad number {s}")));
        found.push((rule_name(why), why.to_string(), Rect::new(number(x1)?, number(y1)?, number(x2)?, number(y2)?)));
    }
    Ok(found)
}

/// The rule id Magic puts in parentheses at the end of its text, e.g. `(met1.2)`.
fn rule_name(why: &str) -> String {
    why.trim_end()
        .strip_suffix(')')
        .and_then(|s| s.rsplit_once('('))
        .map(|(_, id)| id.to_string())
        .filter(|id| !id.is_empty() && !id.contains(' '))
        .unwrap_or_else(|| why.to_string())
}

#[cfg(test)]
mod tests {
    use super::rule_name;

    #[test]
    fn rule_names_come_from_the_trailing_parentheses() {
        assert_eq!(rule_name("Metal1 spacing < 0.14um (met1.2)"), "met1.2");
        assert_eq!(
            rule_name("P-diff distance to N-tap must be < 15.0um (LU.3)"),
            "LU.3"
        );
        assert_eq!(rule_name("no id here"), "no id here");
    }
}
