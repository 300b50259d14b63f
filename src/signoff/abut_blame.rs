//! Which of our cells a DRC marker of the abutment layout belongs to.
//!
//! The layout places one representative of each edge class (see [`super::abut`]); a
//! marker is laid on the instance frames it meets. A marker meeting one of our cells
//! (alone, beside taps or beside a kit cell) is that cell's; one meeting two of ours is
//! their pair's, named left|right; one meeting none of ours is kept apart as `other`.
use super::{klayout_drc, magic_drc, DrcReport, Rect, Result, SignoffError};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// One instance of the abutment layout: the cell and its frame in nm.
#[derive(Debug, Clone, Deserialize)]
pub struct Instance(pub String, pub i64, pub i64, pub i64, pub i64);

impl Instance {
    fn name(&self) -> &str {
        &self.0
    }

    /// Whether `m` (um) meets the frame: edges shared on x count (a junction's marker
    /// sits on the edge), on y only with `closed_y` (rows share their rails).
    fn meets(&self, m: &Rect, closed_y: bool) -> bool {
        let [x0, y0, x1, y1] = [self.1, self.2, self.3, self.4].map(|v| v as f64 / 1e3);
        let x = m.x1 <= x1 && m.x2 >= x0;
        let y = if closed_y { m.y1 <= y1 && m.y2 >= y0 } else { m.y1 < y1 && m.y2 > y0 };
        x && y
    }
}

/// Errors of one deck, per rule, laid on our cells, their pairs and the rest.
#[derive(Debug, Clone, Default, Serialize)]
pub struct Blame {
    /// Our cell (a class representative) -> rule -> count.
    pub cells: BTreeMap<String, BTreeMap<String, usize>>,
    /// `left|right` of our cells -> rule -> count.
    pub pairs: BTreeMap<String, BTreeMap<String, usize>>,
    /// Markers meeting none of our cells.
    pub other: usize,
}

impl Blame {
    fn add(&mut self, key: Key, rule: &str) {
        let map = match key {
            Key::Cell(c) => self.cells.entry(c).or_default(),
            Key::Pair(p) => self.pairs.entry(p).or_default(),
            Key::Other => {
                self.other += 1;
                return;
            }
        };
        *map.entry(rule.to_string()).or_default() += 1;
    }

    /// Every marker laid somewhere.
    pub fn total(&self) -> usize {
        let sum = |m: &BTreeMap<String, BTreeMap<String, usize>>| m.values().flat_map(|r| r.values()).sum::<usize>();
        sum(&self.cells) + sum(&self.pairs) + self.other
    }

    /// One line per cell or pair with errors.
    pub fn summary(&self) -> String {
        let rules = |r: &BTreeMap<String, usize>| r.iter().map(|(k, n)| format!("{k} x{n}")).collect::<Vec<_>>().join(", ");
        let mut lines: Vec<String> = self.cells.iter().map(|(c, r)| format!("    {c}: {}", rules(r))).collect();
        lines.extend(self.pairs.iter().map(|(p, r)| format!("    pair {p}: {}", rules(r))));
        if self.other > 0 {
            lines.push(format!("    {} markers meet none of our cells", self.other));
        }
        lines.join("\n")
    }
}

enum Key {
    Cell(String),
    Pair(String),
    Other,
}

/// The key of a marker in top coordinates.
fn key(marker: &Rect, instances: &[Instance], ours: &BTreeSet<String>) -> Key {
    let hits = |closed_y| -> Vec<&Instance> { instances.iter().filter(|i| ours.contains(i.name()) && i.meets(marker, closed_y)).collect() };
    let mut met = hits(false);
    if met.is_empty() {
        met = hits(true);
    }
    met.sort_by_key(|i| (i.1, i.2));
    let names: Vec<&str> = met.iter().map(|i| i.name()).collect::<BTreeSet<_>>().into_iter().collect();
    match names[..] {
        [] => Key::Other,
        [one] => Key::Cell(one.to_string()),
        _ => {
            // Left to right along the row the marker meets.
            let mut order: Vec<&str> = Vec::new();
            for i in &met {
                if !order.contains(&i.name()) {
                    order.push(i.name());
                }
            }
            Key::Pair(order.join("|"))
        }
    }
}

/// Magic's markers (from its log: the report keeps only the first few per rule), laid.
pub fn magic(report: &DrcReport, instances: &[Instance], ours: &BTreeSet<String>) -> Result<Blame> {
    let log = read(&report.report_file)?;
    let mut blame = Blame::default();
    for (rule, _, marker) in magic_drc::read_report(&log, &report.report_file)? {
        blame.add(key(&marker, instances, ours), &rule);
    }
    Ok(blame)
}

/// The kit deck's markers from its report, laid. A hierarchical run reports an error lying
/// inside one subcell in that subcell: it is that cell's when the cell is one of ours.
pub fn klayout(report: &DrcReport, top: &str, instances: &[Instance], ours: &BTreeSet<String>) -> Result<Blame> {
    let mut blame = Blame::default();
    for item in klayout_drc::read_lyrdb(&report.report_file)?.items {
        let key = match (&item.marker, item.cell == top) {
            (marker, true) => key(marker, instances, ours),
            _ if ours.contains(&item.cell) => Key::Cell(item.cell.clone()),
            _ => Key::Other,
        };
        blame.add(key, &item.rule);
    }
    Ok(blame)
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|e| SignoffError::io(path, e))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn layout() -> (Vec<Instance>, BTreeSet<String>) {
        let row = |c: &str, x0, x1| Instance(c.into(), x0, 0, x1, 2720);
        let instances = vec![row("tap", 0, 460), row("a", 460, 1840), row("b", 1840, 3220), row("k", 3220, 4600)];
        (instances, ["a", "b"].map(String::from).into())
    }

    #[test]
    fn a_marker_on_a_shared_edge_names_the_pair_left_to_right() {
        let (instances, ours) = layout();
        let Key::Pair(p) = key(&Rect::new(1.80, 1.0, 1.88, 1.2), &instances, &ours) else { panic!("not a pair") };
        assert_eq!(p, "a|b");
    }

    #[test]
    fn a_marker_beside_a_kit_cell_is_our_cells_and_one_on_no_cell_is_other() {
        let (instances, ours) = layout();
        assert!(matches!(key(&Rect::new(3.2, 1.0, 3.3, 1.2), &instances, &ours), Key::Cell(c) if c == "b"));
        assert!(matches!(key(&Rect::new(4.0, 1.0, 4.1, 1.2), &instances, &ours), Key::Other));
    }
}
