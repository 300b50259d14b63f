//! The DRC result shared by both decks: counts per rule with the rule's text and the
//! first few marker boxes.
use super::{Rect, Stage};
use serde::Serialize;
use std::path::PathBuf;

/// Markers kept per rule; the count still covers all of them.
const FIRST_MARKERS: usize = 5;

/// Which checker produced a report.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
pub enum Deck {
    /// Magic, `drc(full)` style, on a flattened copy of the top cell.
    MagicFull,
    /// KLayout with the kit's `sky130A_mr.drc` (feol, beol, offgrid).
    KlayoutMr,
}

/// Violations of one rule.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct RuleViolations {
    /// Short rule name such as `m1.2` or `nwell.4`.
    pub rule: String,
    /// The checker's description of the rule.
    pub text: String,
    pub count: usize,
    /// The first few marker boxes, in microns.
    pub first: Vec<Rect>,
}

#[derive(Debug, Clone, Serialize)]
pub struct DrcReport {
    pub deck: Deck,
    pub gds: PathBuf,
    pub top: String,
    pub total: usize,
    /// Sorted by rule name.
    pub rules: Vec<RuleViolations>,
    /// The checker's own report or log, for a person to open.
    pub report_file: PathBuf,
    pub stages: Vec<Stage>,
    pub seconds: f64,
}

impl DrcReport {
    pub fn is_clean(&self) -> bool {
        self.total == 0
    }

    /// Count of violations of `rule` (0 when it is not violated).
    pub fn count(&self, rule: &str) -> usize {
        self.rules
            .iter()
            .find(|r| r.rule == rule)
            .map_or(0, |r| r.count)
    }

    /// The kept marker boxes of every rule, for rendering.
    pub fn markers(&self) -> Vec<Rect> {
        self.rules
            .iter()
            .flat_map(|r| r.first.iter().copied())
            .collect()
    }

    /// One line per rule: `m1.2 x3 (text) first at (x1, y1)`.
    pub fn summary(&self) -> String {
        self.rules
            .iter()
            .map(|r| match r.first.first() {
                Some(m) => format!(
                    "{} x{} ({}) first at ({:.3}, {:.3})",
                    r.rule, r.count, r.text, m.x1, m.y1
                ),
                None => format!("{} x{} ({})", r.rule, r.count, r.text),
            })
            .collect::<Vec<_>>()
            .join("\n")
    }
}

/// Groups `(rule, text, marker)` violations by rule, sorted by rule name.
pub(crate) fn group(
    violations: impl IntoIterator<Item = (String, String, Option<Rect>)>,
) -> Vec<RuleViolations> {
    let mut rules: Vec<RuleViolations> = Vec::new();
    for (rule, text, marker) in violations {
        let index = match rules.iter().position(|r| r.rule == rule) {
            Some(i) => i,
            None => {
                rules.push(RuleViolations {
                    rule,
                    text,
                    count: 0,
                    first: Vec::new(),
                });
                rules.len() - 1
            }
        };
        let entry = &mut rules[index];
        entry.count += 1;
        if let Some(m) = marker.filter(|_| entry.first.len() < FIRST_MARKERS) {
            entry.first.push(m);
        }
    }
    rules.sort_by(|a, b| a.rule.cmp(&b.rule));
    rules
}
