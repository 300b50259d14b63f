//! Magic DRC in `drc(full)` style (the default `drc(fast)` misses whole rule groups),
//! counted on a flattened copy of the top cell so subcells are not counted twice.
//!
//! The report is Magic's standard output, kept as `<out_dir>/magic_drc.tcl.log`; the
//! script's `SIGNOFF|` records in it are read whole or not at all. [`read_report`] gives a
//! verdict only when:
//! - the end record `SIGNOFF|done` is there and no record follows it;
//! - the marker count `SIGNOFF|markers|<n>` (the box records the script printed) and Magic's
//!   own count `SIGNOFF|count|<n>` are each there once, after every box record, as whole
//!   numbers;
//! - the box records read are as many as the marker count says;
//! - every `SIGNOFF|` record is one the script writes (`time`, `box`, `markers`, `count`,
//!   `done`), a `time` record has its stage and a whole number of milliseconds, and a `box`
//!   record has its rule text and four finite coordinates.
//!
//! Anything else, Magic's output being empty included, is an unreadable report: an
//! infrastructure error naming the log and what is missing or wrong (and the line of a
//! garbled record), never a count of zero. Magic's own count must be zero exactly when the
//! markers are, and is not compared with them otherwise: it counts the tiles of Magic's error
//! plane (the union of the boxes cut into maximal horizontal strips), not the boxes `drc
//! listall why` lists. On tg_1 with a met1 sliver between taps the 4 boxes overlap into 2
//! tiles, in its abutment array 400 into 200, and on the kit inv_1 without taps 5 boxes give 3;
//! on each of 40 runs tried the count equalled that strip count, and the number of boxes only
//! when both were 0.
use super::drc::{group, Deck, DrcReport};
use super::runner::{gds_with_cell, output_dir, run_magic_logged, stages};
use super::{Rect, Result, SignoffError};
use std::path::Path;

/// One Magic DRC marker: rule, Magic's text, box in um.
pub type Marker = (String, String, Rect);

/// Runs Magic DRC on `top` of `gds`; the log goes to `<out_dir>/magic_drc.tcl.log`.
pub fn magic_drc(gds: &Path, top: &str, out_dir: &Path) -> Result<DrcReport> {
    let gds = gds_with_cell(gds, top)?;
    let dir = output_dir(out_dir)?;
    let (run, log) = run_magic_logged(
        "magic_drc.tcl",
        &[("gds", gds.to_str().unwrap_or_default()), ("top", top)],
        &dir,
    )?;
    let violations = read_report(&run.stdout, &log)?.into_iter().map(|(rule, why, marker)| (rule, why, Some(marker)));
    let rules = group(violations);
    Ok(DrcReport {
        deck: Deck::MagicFull,
        gds,
        top: top.to_string(),
        total: rules.iter().map(|r| r.count).sum(),
        rules,
        report_file: log,
        stages: stages(&run.stdout),
        seconds: run.seconds,
    })
}

/// Every marker of a Magic DRC report (the script's output, or the log `log` that keeps
/// it), once the report is read whole as the module doc says; else an unreadable report
/// naming `log`.
pub fn read_report(text: &str, log: &Path) -> Result<Vec<Marker>> {
    let unreadable = |what: String| SignoffError::unreadable("magic", log, what);
    let mut found = Vec::new();
    let mut listed = None;
    let mut magic_count = None;
    let mut done = false;
    let mut records = 0;
    for (index, line) in text.lines().enumerate() {
        let Some(record) = line.trim_end().strip_prefix("SIGNOFF|") else { continue };
        records += 1;
        let garbled = |why: &str| unreadable(format!("line {}: {why}: `{}`", index + 1, line.trim_end()));
        if done {
            return Err(garbled("a record after the end record SIGNOFF|done"));
        }
        let whole = |field: &str| field.parse::<usize>().map_err(|_| garbled(&format!("`{field}` is not a whole number")));
        let fields: Vec<&str> = record.split('|').collect();
        match fields[..] {
            ["time", stage, ms] if !stage.is_empty() => {
                whole(ms)?;
            }
            ["time", ..] => return Err(garbled("a time record needs its stage and milliseconds")),
            ["box", why, x1, y1, x2, y2] if !why.is_empty() => {
                if listed.is_some() || magic_count.is_some() {
                    return Err(garbled("a box record after the counts"));
                }
                let number = |field: &str| {
                    field.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| garbled(&format!("`{field}` is not a number")))
                };
                let rect = Rect::new(number(x1)?, number(y1)?, number(x2)?, number(y2)?);
                found.push((rule_name(why), why.to_string(), rect));
            }
            ["box", ..] => return Err(garbled("a box record needs six fields: box, rule text, x1, y1, x2, y2")),
            ["markers", n] if listed.is_none() => listed = Some(whole(n)?),
            ["count", n] if magic_count.is_none() => magic_count = Some(whole(n)?),
            ["markers" | "count", ..] => return Err(garbled("a second or malformed count record")),
            ["done"] => done = true,
            _ => return Err(garbled("not a record magic_drc.tcl writes")),
        }
    }
    if records == 0 {
        return Err(unreadable("no SIGNOFF record at all: Magic printed no report".into()));
    }
    if !done {
        return Err(unreadable("no end record SIGNOFF|done: the report is cut short".into()));
    }
    let listed = listed.ok_or_else(|| unreadable("no marker count record SIGNOFF|markers".into()))?;
    let magic_count = magic_count.ok_or_else(|| unreadable("no record of Magic's own count SIGNOFF|count".into()))?;
    if found.len() != listed {
        return Err(unreadable(format!("{} box records read, but the script printed {listed}", found.len())));
    }
    if (magic_count == 0) != found.is_empty() {
        return Err(unreadable(format!("Magic counted {magic_count} errors, but {} box records were read", found.len())));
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
    use super::{read_report, rule_name};
    use crate::signoff::SignoffError;
    use crate::tool::ToolError;
    use std::path::Path;

    const LOG: &str = "/w/magic/magic_drc.tcl.log";

    /// The start of Magic's output before the script's records, as a real run prints it.
    const BANNER: &str = "\nMagic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.\nStarting magic under Tcl interpreter\nUsing NULL graphics device.\nLoading \"/w/magic/run_magic_drc.tcl\" from command line.\nReading \"gatelabs__tg_1\".\nReading \"gatelabs__tg_1_tap\".\n";

    /// The time records before the first box: the report's header.
    const HEADER: &str = "SIGNOFF|time|read|7\nSIGNOFF|time|flatten|1\nDRC style is now \"drc(full)\"\nLoading DRC CIF style.\nSIGNOFF|time|check|789\n";

    /// A met1 sliver on tg_1 between taps, as Magic reported it.
    const BOXES: &str = "SIGNOFF|box|Metal1 spacing < 0.14um (met1.2)|0.9200|0.1700|1.0600|0.2400\nSIGNOFF|box|Metal1 spacing < 0.14um (met1.2)|0.9200|0.1700|1.8000|0.2400\nSIGNOFF|box|Metal1 spacing < 0.14um (met1.2)|1.6600|0.1700|1.8000|0.2400\nSIGNOFF|box|Metal1 spacing < 0.14um (met1.2)|1.0600|0.3100|1.6600|0.3800\n";

    fn clean() -> String {
        format!("{BANNER}{HEADER}SIGNOFF|markers|0\nSIGNOFF|count|0\nSIGNOFF|done\n")
    }

    fn dirty() -> String {
        format!("{BANNER}{HEADER}{BOXES}SIGNOFF|markers|4\nSIGNOFF|count|2\nSIGNOFF|done\n")
    }

    /// `text` read as the report of the log [`LOG`] is unreadable, and what is wrong holds `part`.
    fn assert_unreadable(text: &str, part: &str) {
        match read_report(text, Path::new(LOG)) {
            Err(SignoffError::Infrastructure(ToolError::UnreadableReport { program, file, what })) => {
                assert_eq!((program.as_str(), file.as_path()), ("magic", Path::new(LOG)));
                assert!(what.contains(part), "`{part}` missing from: {what}");
            }
            other => panic!("expected an unreadable report saying `{part}`, got {other:?}"),
        }
    }

    #[test]
    fn a_whole_clean_report_has_no_markers() {
        assert!(read_report(&clean(), Path::new(LOG)).unwrap().is_empty());
    }

    #[test]
    fn a_whole_report_gives_every_marker_with_its_rule_and_box() {
        let markers = read_report(&dirty(), Path::new(LOG)).unwrap();
        assert_eq!(markers.len(), 4);
        assert!(markers.iter().all(|(rule, why, _)| rule == "met1.2" && why == "Metal1 spacing < 0.14um (met1.2)"));
        let last = &markers[3].2;
        assert_eq!((last.x1, last.y1, last.x2, last.y2), (1.06, 0.31, 1.66, 0.38));
    }

    #[test]
    fn magics_count_and_the_markers_are_zero_together() {
        assert_unreadable(&dirty().replace("SIGNOFF|count|2", "SIGNOFF|count|0"), "Magic counted 0 errors, but 4 box records were read");
        assert_unreadable(&clean().replace("SIGNOFF|count|0", "SIGNOFF|count|3"), "Magic counted 3 errors, but 0 box records were read");
    }

    #[test]
    fn a_removed_report_is_unreadable() {
        assert_unreadable("", "Magic printed no report");
        assert_unreadable(BANNER, "Magic printed no report");
    }

    #[test]
    fn a_report_cut_after_its_header_is_unreadable() {
        assert_unreadable(&format!("{BANNER}{HEADER}"), "no end record SIGNOFF|done");
    }

    #[test]
    fn a_report_cut_at_half_is_unreadable() {
        let text = dirty();
        assert_unreadable(&text[..text.len() / 2], "line 12: not a record magic_drc.tcl writes: `SIGNOFF|tim`");
        let lines: Vec<&str> = text.lines().collect();
        assert_unreadable(&lines[..lines.len() / 2].join("\n"), "no end record SIGNOFF|done");
        // Cut at half of its records, the cut falls inside a box record.
        let records = text.find("SIGNOFF|").unwrap();
        let half = &text[..records + (text.len() - records) / 2];
        assert_unreadable(half, "line 14: a box record needs six fields");
    }

    #[test]
    fn a_garbled_box_record_is_unreadable_naming_its_line() {
        let field_lost = dirty().replace("|1.0600|0.3100|1.6600|0.3800", "|1.0600|0.3100|1.6600");
        assert_unreadable(&field_lost, "line 16: a box record needs six fields");
        let not_a_number = dirty().replace("|0.9200|0.1700|1.8000|", "|0.9200|0.1700|1.80x0|");
        assert_unreadable(&not_a_number, "line 14: `1.80x0` is not a number");
        let no_text = dirty().replace("Metal1 spacing < 0.14um (met1.2)|1.6600", "|1.6600");
        assert_unreadable(&no_text, "line 15: a box record needs six fields");
        assert_unreadable(&dirty().replace("|0.3800", "|NaN"), "line 16: `NaN` is not a number");
    }

    #[test]
    fn lost_box_records_under_their_counts_are_unreadable() {
        let lost = dirty().replace(BOXES, "");
        assert_unreadable(&lost, "0 box records read, but the script printed 4");
        let one_lost = dirty().replacen("SIGNOFF|box|Metal1 spacing < 0.14um (met1.2)|0.9200|0.1700|1.0600|0.2400\n", "", 1);
        assert_unreadable(&one_lost, "3 box records read, but the script printed 4");
    }

    #[test]
    fn a_lost_count_record_is_unreadable() {
        assert_unreadable(&dirty().replace("SIGNOFF|markers|4\n", ""), "no marker count record SIGNOFF|markers");
        assert_unreadable(&dirty().replace("SIGNOFF|count|2\n", ""), "no record of Magic's own count SIGNOFF|count");
        assert_unreadable(&clean().replace("SIGNOFF|markers|0\n", ""), "no marker count record SIGNOFF|markers");
    }

    #[test]
    fn records_out_of_place_or_unknown_are_unreadable() {
        assert_unreadable(&format!("{}SIGNOFF|time|late|1\n", dirty()), "line 20: a record after the end record SIGNOFF|done");
        assert_unreadable(&dirty().replace("SIGNOFF|markers|4\n", "SIGNOFF|markers|4\nSIGNOFF|markers|4\n"), "line 18: a second or malformed count record");
        assert_unreadable(&dirty().replace("SIGNOFF|markers|4", "SIGNOFF|markers|four"), "line 17: `four` is not a whole number");
        assert_unreadable(&dirty().replace("SIGNOFF|count|2\n", "SIGNOFF|count|2\nSIGNOFF|box|Metal1 spacing < 0.14um (met1.2)|0|0|1|1\n"), "line 19: a box record after the counts");
        assert_unreadable(&dirty().replace("SIGNOFF|time|flatten|1", "SIGNOFF|tme|flatten|1"), "line 9: not a record magic_drc.tcl writes");
        assert_unreadable(&dirty().replace("SIGNOFF|time|check|789", "SIGNOFF|time|check|78.9"), "line 12: `78.9` is not a whole number");
    }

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
