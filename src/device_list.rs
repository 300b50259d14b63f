//! A cell's device list (`device` lines of a `.sym`, or a lab's CDL) and the check that the
//! strips realize exactly those devices.
//!
//! A listed device is one device as netgen sees it: parallel fingers merged, its width the
//! total over the fingers, allowed anywhere in `w_min..=w_max`. The strips realize it when
//! their devices of its kind and gate between its two nets (either way round) add up to a
//! width in that range at its gate length; the finger count is free. [`check`] reports every
//! problem at once, each a sentence citing a file and line: a listed device with no place
//! in the strips (with the column where it would share a poly line, when one exists), a
//! device of the strips that the list lacks, a total width out of range, a wrong length.
use crate::route::um;
use crate::symbolic::{SourceError, SymbolicCell, STRIP_KINDS};
use crate::tech::Device;
use std::fmt;
use std::path::PathBuf;

/// One device of the list.
#[derive(Debug, Clone, PartialEq)]
pub struct ListedDevice {
    /// As netgen names it: the CDL instance name of the first finger, without its `X`.
    pub name: String,
    pub device: Device,
    pub gate: String,
    pub drain: String,
    pub source: String,
    /// Allowed total width over the fingers, nm, both ends included.
    pub w_min: i64,
    pub w_max: i64,
    /// Gate length, nm.
    pub l: i64,
    /// The reference's total width, nm, when the list comes from a netlist (LVS reads
    /// netgen's per-finger values against it).
    pub reference_w: Option<i64>,
    /// Where the device is listed, for messages.
    pub file: PathBuf,
    pub line: usize,
}

/// The strip kind word of `device` (`n`, `p`, `n.lvt`).
pub fn kind_word(device: Device) -> &'static str {
    STRIP_KINDS.iter().find(|(_, d)| *d == device).map(|(word, _)| *word).expect("every device has a strip kind")
}

impl ListedDevice {
    /// The `.sym` statement listing this device.
    pub fn statement(&self) -> String {
        format!(
            "device {} {} g={} d={} s={} w={}..{} l={}",
            self.name,
            kind_word(self.device),
            self.gate,
            self.drain,
            self.source,
            um(self.w_min),
            um(self.w_max),
            um(self.l)
        )
    }

    /// `MN (n, gate EN, between A and Y)`.
    pub fn describe(&self) -> String {
        format!("{} ({}, gate {}, between {} and {})", self.name, kind_word(self.device), self.gate, self.drain, self.source)
    }

    /// `0.36..0.63 um`.
    pub fn range(&self) -> String {
        format!("{}..{} um", um(self.w_min), um(self.w_max))
    }

    fn terminals(&self) -> [&str; 2] {
        sorted([self.drain.as_str(), self.source.as_str()])
    }

    /// Whether both list a device of one kind and gate between the same two nets: the
    /// strips could not tell them apart.
    pub fn same_place(&self, other: &ListedDevice) -> bool {
        self.device == other.device && self.gate == other.gate && self.terminals() == other.terminals()
    }

    /// This list with each device cited at `cell`'s own `device` line of the same name,
    /// where it has one: the line a student edits rather than the lab's netlist.
    pub fn cited_in(list: &[ListedDevice], cell: &SymbolicCell) -> Vec<ListedDevice> {
        list.iter()
            .map(|d| match cell.devices_listed.iter().find(|own| own.name == d.name) {
                Some(own) => ListedDevice { file: own.file.clone(), line: own.line, ..d.clone() },
                None => d.clone(),
            })
            .collect()
    }
}

fn sorted(mut pair: [&str; 2]) -> [&str; 2] {
    pair.sort();
    pair
}

/// Every problem found by [`check`], in list order, then the strips' extra devices.
#[derive(Debug, Clone, PartialEq)]
pub struct Mismatch {
    pub problems: Vec<SourceError>,
}

impl fmt::Display for Mismatch {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let (first, rest) = self.problems.split_first().expect("a mismatch has a problem");
        write!(f, "{first}")?;
        if !rest.is_empty() {
            write!(f, " (and {} more problems with the device list, below)", rest.len())?;
        }
        for p in rest {
            write!(f, "\n{p}")?;
        }
        Ok(())
    }
}

impl std::error::Error for Mismatch {}

/// The devices of the strips, fingers merged by kind, gate and node pair (any length).
struct Placed {
    device: Device,
    gate: String,
    terminals: [String; 2],
    w: i64,
    lengths: Vec<i64>,
    fingers: usize,
    /// First finger: its strip's line and its gate column (counted from 1).
    line: usize,
    column: usize,
}

/// One gate of the strips: where it sits, for the shared-poly hint.
struct GateAt {
    row: usize,
    column: usize,
    is_n: bool,
    gate: String,
    line: usize,
}

/// Whether the strips of `cell` realize exactly the devices of `list`.
pub fn check(cell: &SymbolicCell, list: &[ListedDevice]) -> Result<(), Mismatch> {
    let mut placed: Vec<Placed> = Vec::new();
    let mut gates = Vec::new();
    for strip in &cell.strips {
        for t in strip.transistors() {
            let column = t.column + 1;
            gates.push(GateAt { row: strip.row, column, is_n: t.device.is_n(), gate: t.gate.clone(), line: strip.line });
            let terminals = {
                let [a, b] = sorted([t.left.as_str(), t.right.as_str()]);
                [a.to_string(), b.to_string()]
            };
            match placed.iter_mut().find(|p| p.device == t.device && p.gate == t.gate && p.terminals == terminals) {
                Some(p) => {
                    p.w += t.w;
                    p.fingers += 1;
                    p.lengths.push(t.l);
                }
                None => placed.push(Placed { device: t.device, gate: t.gate, terminals, w: t.w, lengths: vec![t.l], fingers: 1, line: strip.line, column }),
            }
        }
    }
    let several_rows = cell.strips.iter().map(|s| s.row).chain(cell.empty_strips.iter().map(|s| s.row)).any(|r| r > 0);
    let mut used = vec![false; placed.len()];
    let mut problems = Vec::new();
    let at = |file: &PathBuf, line: usize, message: String| SourceError { file: file.clone(), line, message };
    for d in list {
        let found = placed.iter().position(|p| p.device == d.device && p.gate == d.gate && sorted([p.terminals[0].as_str(), p.terminals[1].as_str()]) == d.terminals());
        let Some(index) = found else {
            let mut message = format!("device {} has no place in the strips", d.describe());
            if let Some(hint) = shared_poly_hint(d, &gates, several_rows) {
                message.push_str(&format!("; {hint}"));
            }
            problems.push(at(&d.file, d.line, message));
            continue;
        };
        used[index] = true;
        let p = &placed[index];
        if let Some(&l) = p.lengths.iter().find(|&&l| l != d.l) {
            problems.push(at(&cell.file, p.line, format!("device {}: gate length {} um, the list says {} um", d.describe(), um(l), um(d.l))));
        }
        if p.w < d.w_min || p.w > d.w_max {
            let fingers = if p.fingers > 1 { format!(" over {} fingers", p.fingers) } else { String::new() };
            problems.push(at(&cell.file, p.line, format!("device {}: total width {} um{fingers} is outside its range {}", d.describe(), um(p.w), d.range())));
        }
    }
    for (p, _) in placed.iter().zip(&used).filter(|(_, used)| !**used) {
        problems.push(at(
            &cell.file,
            p.line,
            format!(
                "the {} device at column {} (gate {}, between {} and {}) is not in the device list",
                kind_word(p.device),
                p.column,
                p.gate,
                p.terminals[0],
                p.terminals[1]
            ),
        ));
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(Mismatch { problems })
    }
}

/// Where `d` would share a poly line: a column whose other-polarity gate is `d`'s gate net
/// and whose own-polarity strip has no gate there yet.
fn shared_poly_hint(d: &ListedDevice, gates: &[GateAt], several_rows: bool) -> Option<String> {
    let is_n = d.device.is_n();
    let partner = gates.iter().find(|g| {
        g.is_n != is_n && g.gate == d.gate && !gates.iter().any(|o| o.row == g.row && o.column == g.column && o.is_n == is_n)
    })?;
    let row = if several_rows { format!(" (row={})", partner.row) } else { String::new() };
    let other = if is_n { "p" } else { "n" };
    Some(format!(
        "the {other} strip on line {} has gate {} in column {}: put it in column {} of the {} strip{row} to share that poly",
        partner.line,
        d.gate,
        partner.column,
        partner.column,
        kind_word(d.device)
    ))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::symbolic::parse;
    use std::path::Path;

    const MUX_HEAD: &str = "cell gatelabs__m\npins A0 A1 S Y\n\
        device MNS n g=S d=SB s=VGND w=0.45..0.90 l=0.15\n\
        device MPS p g=S d=SB s=VPWR w=0.48..0.96 l=0.15\n";

    fn problems(text: &str) -> Vec<String> {
        let cell = parse(text, Path::new("m.sym")).unwrap();
        match check(&cell, &cell.devices_listed) {
            Ok(()) => Vec::new(),
            Err(m) => m.problems.iter().map(|p| p.to_string()).collect(),
        }
    }

    #[test]
    fn strips_realizing_the_list_pass_with_fingers_and_either_way_round() {
        assert_eq!(problems(&format!("{MUX_HEAD}strip n w=0.60 : SB S VGND\nstrip p w=0.64 : VPWR S SB\n")), Vec::<String>::new());
        // Two fingers of 0.45 um: 0.90 um in all, the top of the range.
        assert_eq!(problems(&format!("{MUX_HEAD}strip n w=0.45 : SB S VGND S SB\nstrip p w=0.64 : VPWR S SB\n")), Vec::<String>::new());
    }

    #[test]
    fn a_missing_device_is_named_with_the_column_that_shares_its_poly() {
        let found = problems(&format!("{MUX_HEAD}strip n w=0.60 : SB S VGND\nstrip p :\n"));
        assert_eq!(
            found,
            ["m.sym:4: device MPS (p, gate S, between SB and VPWR) has no place in the strips; the n strip on line 5 has gate S in column 2: put it in column 2 of the p strip to share that poly"]
        );
    }

    #[test]
    fn every_problem_is_reported_at_once() {
        let text = format!("{MUX_HEAD}strip n w=0.60 l=0.18 : SB S VGND\nstrip p w=0.64 : VPWR S@0.97 SB . . . Y M VPWR\n");
        let found = problems(&text);
        assert_eq!(found.len(), 3, "{found:#?}");
        assert_eq!(found[0], "m.sym:5: device MNS (n, gate S, between SB and VGND): gate length 0.18 um, the list says 0.15 um");
        assert_eq!(found[1], "m.sym:6: device MPS (p, gate S, between SB and VPWR): total width 0.97 um is outside its range 0.48..0.96 um");
        assert_eq!(found[2], "m.sym:6: the p device at column 8 (gate M, between VPWR and Y) is not in the device list");
        let cell = parse(&text, Path::new("m.sym")).unwrap();
        let all = check(&cell, &cell.devices_listed).unwrap_err().to_string();
        assert!(all.starts_with("m.sym:5: device MNS") && all.contains("(and 2 more problems with the device list, below)\nm.sym:6:"), "{all}");
    }

    #[test]
    fn widths_at_the_ends_of_the_range_pass_and_5_nm_past_them_fail() {
        let with = |w: &str| problems(&format!("{MUX_HEAD}strip n w=0.60 : SB S VGND\nstrip p w=0.64 : VPWR S@{w} SB\n"));
        assert!(with("0.48").is_empty() && with("0.96").is_empty());
        for w in ["0.475", "0.965"] {
            let found = with(w);
            assert_eq!(found.len(), 1, "{w}: {found:?}");
            assert!(found[0].contains(&format!("total width {w} um is outside its range 0.48..0.96 um")), "{found:?}");
        }
    }

    #[test]
    fn a_lab_list_is_cited_at_the_sym_line_of_the_same_device() {
        let cell = parse(&format!("{MUX_HEAD}strip n w=0.60 : SB S VGND\nstrip p :\n"), Path::new("m.sym")).unwrap();
        let lab: Vec<ListedDevice> = cell.devices_listed.iter().map(|d| ListedDevice { file: "lab.cdl".into(), line: 9, ..d.clone() }).collect();
        let mut other = lab[0].clone();
        other.name = "MX".into();
        let cited = ListedDevice::cited_in(&[lab[1].clone(), other], &cell);
        assert_eq!((cited[0].file.as_path(), cited[0].line), (Path::new("m.sym"), 4));
        assert_eq!((cited[1].file.as_path(), cited[1].line), (Path::new("lab.cdl"), 9));
    }
}
