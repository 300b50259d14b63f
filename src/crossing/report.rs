//! The sweep's tables in a document (`gatelabs crossing --report`, `make crossing`): one
//! summary row per swept cell, every point's flip times and static currents side by side,
//! and each level-shifter lab's static-current limit beside its reference's worst. Each
//! table replaces what stands between its pair of markers; the rest of the text is kept.
use super::{number, FlipPoint, FlipReport};
use anyhow::{bail, Result};
use std::fmt::Write as _;

/// One swept cell as the tables name it.
pub struct Swept {
    pub label: String,
    /// Swept on the kit's schematic netlist (no layout parasitics), not an extracted one.
    pub kit_schematic: bool,
    pub report: FlipReport,
}

/// A level-shifter lab's limit beside its reference's worst static current.
pub struct LabLimit {
    pub lab: String,
    pub worst_na: f64,
    pub at: String,
    /// `static_current_limit_na` of the lab's lab.toml.
    pub limit_na: f64,
}

impl LabLimit {
    /// What is wrong when the lab's limit is not [`super::static_limit_rule_na`] of its
    /// reference's worst.
    pub fn off_rule(&self) -> Option<String> {
        let rule = super::static_limit_rule_na(self.worst_na);
        (self.limit_na != rule).then(|| {
            format!(
                "labs/{}/lab.toml states static_current_limit_na = {} nA; ten times its reference's worst ({:.2} nA at {}), rounded up, is {rule} nA",
                self.lab, self.limit_na, self.worst_na, self.at
            )
        })
    }
}

/// The markers around table `key` in a document.
fn markers(key: &str) -> (String, String) {
    (format!("<!-- crossing {key}: begin (make crossing) -->"), format!("<!-- crossing {key}: end -->"))
}

/// `doc` with the text between table `key`'s markers replaced by `table`.
fn splice(doc: &str, key: &str, table: &str) -> Result<String> {
    let (begin, end) = markers(key);
    let Some((head, rest)) = doc.split_once(&begin) else { bail!("no `{begin}` line in the document") };
    let Some((_, tail)) = rest.split_once(&end) else { bail!("no `{end}` line after `{begin}`") };
    Ok(format!("{head}{begin}\n{table}{end}{tail}"))
}

/// One row per cell: its netlist, how many points pass, the slowest flip, the weakest end
/// levels (as fractions of the output's supply) and the largest static current.
fn summary(cells: &[Swept]) -> String {
    let mut s = String::from(
        "| cell | netlist | points that pass | worst flip (ps) | at | X at the end of the holds: lowest high / highest low (of its supply) | worst static current (nA) | at |\n|---|---|---|---|---|---|---|---|\n",
    );
    for c in cells {
        let r = &c.report;
        let passing = r.points.iter().filter(|p| p.problems(r.static_limit_na).is_empty()).count();
        let (flip, flip_at) = r.worst_flip().map_or(("none".to_string(), String::new()), |(t, p)| (format!("{t:.0}"), p.name()));
        let (stat, stat_at) = r.worst_static().map_or(("none".to_string(), String::new()), |(i, p)| (format!("{i:.2}"), p.name()));
        // The end levels as fractions of the output's supply; none if a point lacks one.
        let levels = |level: fn(&FlipPoint) -> Option<f64>| r.points.iter().map(|p| Some(level(p)? / p.out_volts)).collect::<Option<Vec<f64>>>();
        let high = levels(|p| p.out_high).map(|v| v.into_iter().fold(f64::INFINITY, f64::min));
        let low = levels(|p| p.out_low).map(|v| v.into_iter().fold(f64::NEG_INFINITY, f64::max));
        let netlist = if c.kit_schematic { "kit schematic (CDL)" } else { "extracted, R and C" };
        let _ = writeln!(
            s,
            "| {} | {netlist} | {passing} of {} | {flip} | {flip_at} | {} / {} | {stat} | {stat_at} |",
            c.label,
            r.points.len(),
            number(high, 3),
            number(low, 3)
        );
    }
    s
}

/// Every point, one row, each cell's flip times and static currents side by side.
fn points(cells: &[Swept]) -> Result<String> {
    let Some(first) = cells.first() else { bail!("no cell was swept") };
    let mut s = String::from("| process | T (C) | VDDL (V) |");
    for c in cells {
        let _ = write!(s, " {0} rise / fall (ps) | {0} static VDDH / VDDL (nA) |", c.label);
    }
    s += &format!("\n|---|---|---|{}\n", "---|---|".repeat(cells.len()));
    for (k, p) in first.report.points.iter().enumerate() {
        let _ = write!(s, "| {} | {} | {:.1} |", p.process, p.temperature_c, p.low_volts);
        for c in cells {
            let Some(q) = c.report.points.get(k).filter(|q| q.name() == p.name()) else {
                bail!("{} was not swept over the same points as {}", c.label, first.label)
            };
            let _ = write!(s, " {} / {} | {} / {} |", number(q.rise_ps, 0), number(q.fall_ps, 0), number(q.static_high_na, 2), number(q.static_low_na, 2));
        }
        s += "\n";
    }
    Ok(s)
}

/// One row per level-shifter lab: its reference's worst, the rule's limit and the lab's.
fn limits(labs: &[LabLimit]) -> String {
    let mut s = String::from("| lab | reference's worst (nA) | at | ten times that, rounded up (nA) | limit in lab.toml (nA) |\n|---|---|---|---|---|\n");
    for l in labs {
        let _ = writeln!(s, "| {} | {:.2} | {} | {} | {} |", l.lab, l.worst_na, l.at, super::static_limit_rule_na(l.worst_na), l.limit_na);
    }
    s
}

/// `doc` with its summary, points and limits tables replaced by these cells' and labs'.
pub fn write_tables(doc: &str, cells: &[Swept], labs: &[LabLimit]) -> Result<String> {
    let doc = splice(doc, "summary", &summary(cells))?;
    let doc = splice(&doc, "points", &points(cells)?)?;
    splice(&doc, "limits", &limits(labs))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(temperature_c: f64, static_na: f64) -> FlipPoint {
        FlipPoint {
            process: "tt",
            temperature_c,
            low_volts: 1.0,
            out_volts: 1.8,
            rise_ps: Some(200.0),
            fall_ps: Some(300.0),
            out_high: Some(1.71),
            out_low: Some(0.0),
            static_high_na: Some(static_na),
            static_low_na: Some(0.01),
            stopped: false,
        }
    }

    fn swept(label: &str, points: Vec<FlipPoint>) -> Swept {
        Swept { label: label.into(), kit_schematic: false, report: FlipReport { high_volts: 1.8, points, static_limit_na: None } }
    }

    #[test]
    fn tables_go_between_their_markers_and_the_text_around_stays() {
        let (b, e) = (|k| markers(k).0, |k| markers(k).1);
        let doc = format!("# m3\nbefore\n{}\nstale\n{}\nmiddle\n{}\n{}\n{}\nstale\n{}\nafter\n", b("summary"), e("summary"), b("points"), e("points"), b("limits"), e("limits"));
        let cells = [swept("lsup_1", vec![point(27.0, 0.5), point(125.0, 1.09)])];
        let labs = [LabLimit { lab: "lsup_1".into(), worst_na: 1.09, at: "tt  125 C VDDL 1.0 V".into(), limit_na: 11.0 }];
        let out = write_tables(&doc, &cells, &labs).unwrap();
        assert!(!out.contains("stale") && out.starts_with("# m3\nbefore\n") && out.contains("\nmiddle\n") && out.ends_with("after\n"), "{out}");
        assert!(out.contains("| lsup_1 | extracted, R and C | 2 of 2 | 300 | tt  125 C VDDL 1.0 V | 0.950 / 0.000 | 1.09 | tt  125 C VDDL 1.0 V |"), "{out}");
        assert!(out.contains("| tt | 125 | 1.0 | 200 / 300 | 1.09 / 0.01 |"), "{out}");
        assert!(out.contains("| lsup_1 | 1.09 | tt  125 C VDDL 1.0 V | 11 | 11 |"), "{out}");
        assert_eq!(write_tables(&out, &cells, &labs).unwrap(), out, "writing again changes nothing");
        assert!(write_tables("# no markers\n", &cells, &labs).unwrap_err().to_string().contains("crossing summary: begin"));
    }

    #[test]
    fn a_lab_limit_off_the_rule_is_named() {
        let limit = |limit_na| LabLimit { lab: "lsdn_1".into(), worst_na: 0.8412, at: "ff  125 C VDDL 1.8 V".into(), limit_na };
        assert_eq!(limit(9.0).off_rule(), None);
        assert_eq!(
            limit(1086.0).off_rule().as_deref(),
            Some("labs/lsdn_1/lab.toml states static_current_limit_na = 1086 nA; ten times its reference's worst (0.84 nA at ff  125 C VDDL 1.8 V), rounded up, is 9 nA")
        );
        assert!(limit(8.0).off_rule().is_some(), "a limit under the rule is off it too");
    }

    #[test]
    fn cells_swept_over_other_points_are_refused() {
        let cells = [swept("a", vec![point(27.0, 0.5)]), swept("b", vec![point(125.0, 0.5)])];
        assert!(points(&cells).unwrap_err().to_string().contains("b was not swept over the same points as a"));
    }
}
