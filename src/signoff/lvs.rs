//! netgen LVS of an extracted netlist against a reference netlist, judged from the
//! report text: netgen exits 0 whether or not the circuits match, so the verdict is read
//! from the report it writes, and only from a report read whole.
//!
//! What the reader ([`parse_netgen_report`]) requires before it gives a verdict: the
//! `Final result:` line; the compared cell's "Subcircuit pins" table, from its header
//! `Circuit 1: <cell> |Circuit 2: <cell>` to its closing dashed line; and, where the final
//! result says the circuits match, either no property mismatch listed or the "Property
//! errors were found." line beside them. Every row of its side-by-side tables (summary,
//! pins) and of the "NET mismatches" and "DEVICE mismatches" listings is a `left |right`
//! row, and every line of a property block is read. A report that is missing, cut short or
//! garbled is an infrastructure error naming the file and what is wrong
//! ([`SignoffError::unreadable`]): no verdict, never a match read from half a report.
//!
//! netgen pairs the top cell's pins by name, so two ports swapped in a `.subckt` line pass
//! it; a SPICE instance connects by position. [`lvs`] therefore also compares the order of
//! the ports in the two `.subckt` lines and fails, naming both orders ([`PortOrder`]),
//! when they differ.
use super::extract::subckt_pins;
use super::runner::{existing_file, output_dir, run, tail};
use super::{Result, SignoffError};
use crate::tool;
use serde::Serialize;
use std::path::{Path, PathBuf};

/// One side-by-side entry of netgen's mismatch listing.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Mismatch {
    /// Circuit 1, the extracted layout ("" when netgen shows nothing there).
    pub layout: String,
    /// Circuit 2, the reference.
    pub reference: String,
}

/// One device property that differs between two matched devices.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct PropertyMismatch {
    /// The matched devices as netgen names them: `model:instance`.
    pub layout_device: String,
    pub reference_device: String,
    /// netgen's property name (`w`, `l`, `nf`, `m`).
    pub property: String,
    pub layout: String,
    pub reference: String,
}

impl PropertyMismatch {
    /// `device MN (sky130_fd_pr__nfet_01v8): W is 0.52 in the layout, 0.42 in the reference`.
    pub fn describe(&self) -> String {
        let (model, name) = self.reference_device.rsplit_once(':').unwrap_or(("", &self.reference_device));
        let property = match self.property.as_str() {
            p @ ("w" | "l") => p.to_uppercase(),
            p => p.to_string(),
        };
        format!("device {name} ({model}): {property} is {} in the layout, {} in the reference", self.layout, self.reference)
    }
}

/// How many devices of one model each side has.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct ModelCount {
    pub model: String,
    pub layout: u32,
    pub reference: u32,
}

/// The ports of the compared `.subckt` lines, when the layout lists them in another order
/// than the reference: netgen matches pins by name, but a SPICE instance connects by
/// position, so the order is part of the cell's interface.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct PortOrder {
    /// The extracted `.subckt` line's ports, in order.
    pub layout: Vec<String>,
    /// The reference's, in order.
    pub reference: Vec<String>,
}

impl PortOrder {
    /// The two orders when they differ (`None` when the lines list the same ports in the
    /// same order).
    pub fn compare(layout: &[String], reference: &[String]) -> Option<PortOrder> {
        (layout != reference).then(|| PortOrder { layout: layout.to_vec(), reference: reference.to_vec() })
    }
}

#[derive(Debug, Clone, Default, Serialize)]
pub struct LvsReport {
    /// Final result says the circuits match uniquely, with no property or pin errors, and
    /// the two `.subckt` lines list the ports in the same order.
    pub matched: bool,
    /// The two port orders, when they differ.
    pub port_order: Option<PortOrder>,
    /// The text after `Final result:`.
    pub final_result: String,
    pub property_errors: bool,
    pub pin_matching_failed: bool,
    /// Pin table rows netgen marked `**Mismatch**`.
    pub mismatched_pins: Vec<Mismatch>,
    /// `Net:` fragments of the net mismatch listing.
    pub net_mismatches: Vec<Mismatch>,
    /// `Instance:` fragments of the device mismatch listing.
    pub device_mismatches: Vec<Mismatch>,
    /// Summary rows (device classes, device and net counts) whose two sides differ.
    pub count_differences: Vec<Mismatch>,
    /// Device count of every model in the summary, on both sides, sorted by model.
    pub model_counts: Vec<ModelCount>,
    /// netgen said `Netlists do not match`: the device graphs differ.
    pub graphs_differ: bool,
    /// Properties of matched devices that differ.
    pub property_mismatches: Vec<PropertyMismatch>,
    pub report_file: PathBuf,
    pub seconds: f64,
}

impl LvsReport {
    /// A few lines saying what differs, for a person.
    pub fn summary(&self) -> String {
        let mut lines = vec![format!("final result: {}", self.final_result)];
        if let Some(order) = &self.port_order {
            lines.push(format!(
                "port order: layout `{}` vs reference `{}`",
                order.layout.join(" "),
                order.reference.join(" ")
            ));
        }
        lines.extend(self.property_mismatches.iter().map(|p| format!("property: {}", p.describe())));
        // What differs in the circuit first; pin matching only means something after.
        let groups = [
            ("count", &self.count_differences),
            ("net", &self.net_mismatches),
            ("device", &self.device_mismatches),
            ("pin", &self.mismatched_pins),
        ];
        for (what, list) in groups {
            lines.extend(list.iter().map(|m| {
                format!(
                    "{what}: layout `{}` vs reference `{}`",
                    m.layout, m.reference
                )
            }));
        }
        lines.join("\n")
    }
}

/// Compares `cell` in the extracted netlist against `cell` in `reference` (SPICE or CDL
/// with X devices). The reference is copied to `<out_dir>/<cell>.ref.spice` since netgen
/// refuses a `.cdl` name; the report is `<out_dir>/<cell>.netgen.txt`.
pub fn lvs(
    extracted: &Path,
    reference: &Path,
    cell: &str,
    out_dir: &Path,
) -> Result<LvsReport> {
    let extracted = existing_file(extracted)?;
    let reference = existing_file(reference)?;
    let mut orders = Vec::new();
    for netlist in [&extracted, &reference] {
        let text = std::fs::read_to_string(netlist).map_err(|e| SignoffError::io(netlist, e))?;
        let Some(pins) = subckt_pins(&text, cell) else {
            return Err(SignoffError::NoSuchSubckt {
                netlist: netlist.clone(),
                cell: cell.to_string(),
            });
        };
        orders.push(pins);
    }
    let dir = output_dir(out_dir)?;
    let reference_copy = dir.join(format!("{cell}.ref.spice"));
    if reference_copy != reference {
        std::fs::copy(&reference, &reference_copy)
            .map_err(|e| SignoffError::io(&reference_copy, e))?;
    }
    let report = dir.join(format!("{cell}.netgen.txt"));
    let _ = std::fs::remove_file(&report);
    let setup = netgen_setup();
    let layout_arg = format!("{} {cell}", extracted.display());
    let reference_arg = format!("{} {cell}", reference_copy.display());
    let args = [
        "-batch",
        "lvs",
        &layout_arg,
        &reference_arg,
        setup.to_str().unwrap_or_default(),
        report.to_str().unwrap_or_default(),
    ];
    let run = run("netgen", &args, &dir)?;
    let mut result = read_netgen_report(&report, cell, &run.text())?;
    result.seconds = run.seconds;
    result.port_order = PortOrder::compare(&orders[0], &orders[1]);
    result.matched &= result.port_order.is_none();
    Ok(result)
}

/// Reads and parses the report netgen wrote to `report` for `cell` ([`parse_netgen_report`]);
/// a report that is missing or not text is unreadable, and its error ends with the tail of
/// netgen's `output`, which says why netgen wrote none.
fn read_netgen_report(report: &Path, cell: &str, output: &str) -> Result<LvsReport> {
    let text = std::fs::read_to_string(report).map_err(|e| {
        SignoffError::unreadable("netgen", report, format!("{e}; netgen's output ends:\n{}", tail(output)))
    })?;
    parse_netgen_report(&text, cell, report)
}

/// The kit's netgen setup file, given to every LVS run: it says which devices netgen merges
/// and how far their properties may differ.
pub fn netgen_setup() -> PathBuf {
    tool::sky130a().join("libs.tech/netgen/sky130A_setup.tcl")
}

/// The relative tolerance the kit's netgen setup gives `property` (`w`, `l`) of `model`'s
/// devices: netgen passes a pair whose difference over their mean is at most this.
pub fn kit_property_tolerance(model: &str, property: &str) -> Result<f64> {
    let setup = netgen_setup();
    let text = std::fs::read_to_string(&setup).map_err(|e| SignoffError::io(&setup, e))?;
    property_tolerance(&text, model, property)
        .map_err(|why| SignoffError::tool("netgen setup", format!("{}: {why}", setup.display())))
}

/// The tolerance of `property` of `model` in the text of a netgen setup file: the
/// `property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}` lines (both circuits) inside a
/// `foreach dev $devices` loop whose list (`set devices {}`, then `lappend devices ...`)
/// names `model`. No such line, an unreadable value, or two lines that disagree is an error
/// naming the line, never a default.
pub fn property_tolerance(setup: &str, model: &str, property: &str) -> std::result::Result<f64, String> {
    let mut devices: Vec<&str> = Vec::new();
    let mut looped: Vec<&str> = Vec::new();
    let mut found: Vec<(usize, f64)> = Vec::new();
    for (index, raw) in setup.lines().enumerate() {
        let words: Vec<&str> = raw.split_whitespace().collect();
        match words.as_slice() {
            ["set", "devices", "{}"] => devices.clear(),
            ["lappend", "devices", names @ ..] => devices.extend(names),
            ["foreach", "dev", "$devices", "{"] => looped = devices.clone(),
            ["property", ..] if words.contains(&"tolerance") && raw.contains("$dev") && looped.contains(&model) => {
                let line = index + 1;
                let pairs = raw.split_once("tolerance").map(|(_, rest)| rest).unwrap_or_default();
                for pair in pairs.split('}').map(|p| p.trim().trim_start_matches('{')).filter(|p| !p.is_empty()) {
                    let [name, value] = pair.split_whitespace().collect::<Vec<_>>()[..] else {
                        return Err(format!("line {line}: `{pair}` is not `{{property value}}`"));
                    };
                    if name == property {
                        let value: f64 = value.parse().map_err(|_| format!("line {line}: tolerance `{value}` of {property} is not a number"))?;
                        found.push((line, value));
                    }
                }
            }
            _ => {}
        }
    }
    match found.as_slice() {
        [] => Err(format!("no tolerance of `{property}` for {model}")),
        [(_, first), rest @ ..] => match rest.iter().find(|(_, v)| v != first) {
            Some((line, v)) => Err(format!("tolerances of `{property}` for {model} disagree: {first} and {v} (line {line})")),
            None => Ok(*first),
        },
    }
}

/// Reads netgen's comparison report `text` of `cell`, the file `file` (named in errors).
///
/// A clean report of one of our cells, as netgen 1.5.321 writes it with the kit's setup,
/// holds these lines: for each transistor model, "Circuit 1 cell <model> and Circuit 2 cell
/// <model> are black boxes.", the model's "Subcircuit pins:" table (pins 1 to 4), "Cell pin
/// lists are equivalent." and "Device classes <model> and <model> are equivalent."; then
/// "Cell <cell> (0) disconnected node: ..." lines, the cell's "Subcircuit summary:" table
/// (one `<model> (<count>)` row per model, `Number of devices: <n>`, `Number of nets: <n>`),
/// "Resolving symmetries ..." lines, "Netlists match uniquely." with no property section
/// after it, the cell's "Subcircuit pins:" table (one row per pin, each the same name on both
/// sides), "Cell pin lists are equivalent.", "Device classes <cell> and <cell> are
/// equivalent.", "Final result: Circuits match uniquely." and a last line ".".
///
/// Each table is its title line, the header `Circuit 1: <name> |Circuit 2: <name>`, a line of
/// dashes with a `|` in the header's column, `left |right` rows with their `|` in that column,
/// and a closing line of dashes. The one table netgen leaves open is a pin table after
/// "Netlists do not match.": it stops at the first net class it could not pair (inv_1
/// without its drain contacts: two of six pins) and goes on with "Cell pin lists ...". A
/// listing ("NET mismatches: ..." or "DEVICE mismatches: ...") is its title, a header, then
/// groups of a blank line, a dashed line, `left |right` rows and a dashed line. A property
/// block is `<model>:<instance> vs. <model>:<instance>:` followed, up to a blank line, by lines
/// `<property> circuit1: <value> circuit2: <value> ...` or, where one side has no such
/// property, `Property <property> in circuit1 has no matching property in circuit2`.
///
/// A verdict comes only from a report holding exactly one `Final result:` line, the cell's
/// "Subcircuit pins" table and, when the final result says the circuits match uniquely,
/// either no property mismatch or the line "Property errors were found." (which never comes
/// without a mismatch listed). A table or listing that the text ends inside, a row without
/// its `|` in the column, a header or dashed line outside any table (its title lost), a
/// summary side that is no count, or a property line without its two values is an error
/// naming its line. Any of these is [`SignoffError::unreadable`].
pub fn parse_netgen_report(text: &str, cell: &str, file: &Path) -> Result<LvsReport> {
    let mut report = read_report(text, cell).map_err(|what| SignoffError::unreadable("netgen", file, what))?;
    report.report_file = file.to_path_buf();
    Ok(report)
}

/// [`parse_netgen_report`], with what is wrong as a sentence.
fn read_report(text: &str, cell: &str) -> std::result::Result<LvsReport, String> {
    let mut report = LvsReport::default();
    let mut lines = Lines::new(text);
    let mut final_line = None;
    let mut property_errors_line = None;
    let mut first_property_block = None;
    let mut cell_pins = false;
    // "Netlists do not match." since the last pin table: netgen may leave the next one open.
    let mut unmatched = false;
    while let Some((n, line)) = lines.next() {
        report.pin_matching_failed |= line.contains("failed pin matching");
        if line == "Subcircuit summary:" {
            let table = Table::read(&mut lines, "Subcircuit summary", n, false)?;
            for (row, left, right) in table.rows {
                summary_row(&mut report, row, left, right)?;
            }
        } else if line == "Subcircuit pins:" {
            let table = Table::read(&mut lines, "Subcircuit pins", n, unmatched)?;
            for (row, left, right) in &table.rows {
                if left.is_empty() || right.is_empty() {
                    return Err(format!("line {row}: a row of the `Subcircuit pins` table of line {n} with an empty side"));
                }
                if left.contains("**Mismatch**") || right.contains("**Mismatch**") {
                    report.mismatched_pins.push(pair(left, right, ""));
                }
            }
            cell_pins |= table.names(cell);
            unmatched = false;
        } else if let Some(listing) = ["NET mismatches", "DEVICE mismatches"].into_iter().find(|l| line.starts_with(&format!("{l}:"))) {
            for (_, left, right) in listing_rows(&mut lines, listing, n)? {
                let (prefix, list) = match listing {
                    "NET mismatches" => ("Net:", &mut report.net_mismatches),
                    _ => ("Instance:", &mut report.device_mismatches),
                };
                if left.starts_with(prefix) || right.starts_with(prefix) {
                    list.push(pair(left, right, prefix));
                }
            }
        } else if let Some((layout_device, reference_device)) = property_devices(line) {
            first_property_block.get_or_insert(n);
            let mut read = 0;
            while let Some(next) = lines.peek().filter(|l| !l.is_empty() && property_devices(l).is_none()) {
                let (row, _) = lines.next().expect("a line was peeked");
                let (property, layout, reference) = property_line(next).ok_or_else(|| {
                    format!("line {row}: `{next}` under `{line}` (line {n}) is not a property line `<property> circuit1: <value> circuit2: <value>`")
                })?;
                report.property_mismatches.push(PropertyMismatch {
                    layout_device: layout_device.to_string(),
                    reference_device: reference_device.to_string(),
                    property: property.to_string(),
                    layout: layout.to_string(),
                    reference: reference.to_string(),
                });
                read += 1;
            }
            if read == 0 {
                return Err(format!("line {n}: `{line}` is followed by no property line"));
            }
        } else if let Some(result) = line.strip_prefix("Final result:") {
            if let Some(first) = final_line {
                return Err(format!("line {n}: a second `Final result:` line (the first is line {first})"));
            }
            report.final_result = result.trim().to_string();
            if report.final_result.is_empty() {
                return Err(format!("line {n}: `Final result:` says nothing"));
            }
            final_line = Some(n);
        } else if is_rule(line) || line.starts_with("Circuit 1: ") {
            return Err(format!("line {n}: `{line}` is a line of a table or listing whose title is missing"));
        } else {
            if line.starts_with("Netlists do not match") {
                report.graphs_differ = true;
                unmatched = true;
            }
            if line == "Property errors were found." {
                property_errors_line = Some(n);
            }
        }
    }
    let Some(final_line) = final_line else {
        return Err("no `Final result:` line: the report is cut short or is not netgen's".into());
    };
    if !cell_pins {
        return Err(format!("no `Subcircuit pins` table of {cell} (a header `Circuit 1: {cell} |Circuit 2: {cell}` closed by a dashed line)"));
    }
    let claims_match = report.final_result.starts_with("Circuits match uniquely");
    match (property_errors_line, first_property_block) {
        (None, Some(block)) if claims_match => {
            return Err(format!(
                "property mismatches are listed (from line {block}, {} in all) but no `Property errors were found.` beside `Final result: {}` (line {final_line})",
                report.property_mismatches.len(),
                report.final_result
            ))
        }
        (Some(line), None) => return Err(format!("line {line}: `Property errors were found.` but no property mismatch is listed")),
        _ => {}
    }
    report.property_errors = property_errors_line.is_some();
    report.model_counts.sort_by(|a, b| a.model.cmp(&b.model));
    report.matched = claims_match && !report.property_errors && !report.pin_matching_failed;
    Ok(report)
}

/// The report's lines without trailing blanks, numbered from 1.
struct Lines<'a> {
    lines: Vec<&'a str>,
    read: usize,
}

impl<'a> Lines<'a> {
    fn new(text: &'a str) -> Lines<'a> {
        Lines { lines: text.lines().map(str::trim_end).collect(), read: 0 }
    }

    /// The next line and its number.
    fn next(&mut self) -> Option<(usize, &'a str)> {
        let line = self.lines.get(self.read)?;
        self.read += 1;
        Some((self.read, line))
    }

    /// The line [`Lines::next`] gives next, `ahead` lines further on.
    fn ahead(&self, ahead: usize) -> Option<&'a str> {
        self.lines.get(self.read + ahead).copied()
    }

    fn peek(&self) -> Option<&'a str> {
        self.ahead(0)
    }
}

/// A side-by-side table of netgen's: its header's two sides, the column of its `|`, and its
/// rows (line number, left side, right side), trimmed.
struct Table<'a> {
    header: (&'a str, &'a str),
    column: usize,
    rows: Vec<(usize, &'a str, &'a str)>,
}

impl<'a> Table<'a> {
    /// The table whose title `title` is line `at`: header, dashed line, rows and the closing
    /// dashed line. `open`: a "Cell pin lists ..." line may end it instead (see
    /// [`parse_netgen_report`]).
    fn read(lines: &mut Lines<'a>, title: &str, at: usize, open: bool) -> std::result::Result<Table<'a>, String> {
        let (header, column) = header(lines, title, at)?;
        match lines.next() {
            Some((_, line)) if is_divider(line, column) => {}
            Some((n, line)) => return Err(format!("line {n}: `{line}` is not the dashed line under the header of the `{title}` table of line {at}")),
            None => return Err(format!("the text ends inside the `{title}` table of line {at}")),
        }
        let mut rows = Vec::new();
        loop {
            let Some((n, line)) = lines.next() else {
                return Err(format!("the text ends inside the `{title}` table of line {at}: no closing dashed line"));
            };
            if is_rule(line) || (open && line.starts_with("Cell pin lists ")) {
                return Ok(Table { header, column, rows });
            }
            let (left, right) = split_row(line, column).ok_or_else(|| not_a_row(n, line, title, at, column))?;
            rows.push((n, left, right));
        }
    }

    /// The header names `cell` on both sides, as netgen prints it: cut to the column.
    fn names(&self, cell: &str) -> bool {
        let shown = |circuit: u8| format!("Circuit {circuit}: {cell}").chars().take(self.column - 1).collect::<String>();
        self.header == (shown(1).as_str(), shown(2).as_str())
    }
}

/// The header line after a table's title (line `at`): its two sides and the column of its `|`.
fn header<'a>(lines: &mut Lines<'a>, title: &str, at: usize) -> std::result::Result<((&'a str, &'a str), usize), String> {
    let Some((n, line)) = lines.next() else {
        return Err(format!("the text ends after the title `{title}` (line {at})"));
    };
    match line.split_once('|') {
        Some((left, right)) if left.starts_with("Circuit 1: ") && right.starts_with("Circuit 2: ") => Ok(((left.trim_end(), right), left.len())),
        _ => Err(format!("line {n}: `{line}` is not the header `Circuit 1: <name> |Circuit 2: <name>` of the `{title}` table of line {at}")),
    }
}

/// The rows of the listing whose title `title` is line `at`: every group's rows, in order.
fn listing_rows<'a>(lines: &mut Lines<'a>, title: &str, at: usize) -> std::result::Result<Vec<(usize, &'a str, &'a str)>, String> {
    let (_, column) = header(lines, title, at)?;
    let mut rows = Vec::new();
    let mut groups = 0;
    while lines.peek() == Some("") && lines.ahead(1).is_some_and(is_rule) {
        lines.next();
        lines.next();
        groups += 1;
        loop {
            let Some((n, line)) = lines.next() else {
                return Err(format!("the text ends inside the `{title}` listing of line {at}: no closing dashed line"));
            };
            if is_rule(line) {
                break;
            }
            let (left, right) = split_row(line, column).ok_or_else(|| not_a_row(n, line, title, at, column))?;
            rows.push((n, left, right));
        }
    }
    match groups {
        0 => Err(format!("the `{title}` listing of line {at} holds no group (a blank line, then rows between dashed lines)")),
        _ => Ok(rows),
    }
}

fn not_a_row(n: usize, line: &str, title: &str, at: usize, column: usize) -> String {
    format!("line {n}: `{line}` in the `{title}` table of line {at} is not a `left |right` row (its `|` at column {column}, as in the header)")
}

/// `left |right` with the `|` at byte `column`, both sides trimmed.
fn split_row(line: &str, column: usize) -> Option<(&str, &str)> {
    (line.as_bytes().get(column) == Some(&b'|')).then(|| (line[..column].trim(), line[column + 1..].trim()))
}

/// Dashes on both sides of a `|` at `column`: the line under a header.
fn is_divider(line: &str, column: usize) -> bool {
    line.len() > column + 1 && line.bytes().enumerate().all(|(i, b)| if i == column { b == b'|' } else { b == b'-' })
}

/// A line of dashes alone: the line that closes a table or a listing's group.
fn is_rule(line: &str) -> bool {
    !line.is_empty() && line.bytes().all(|b| b == b'-')
}

/// `sky130_fd_pr__nfet_01v8:0 vs. sky130_fd_pr__nfet_01v8:MN:` -> the two devices.
fn property_devices(line: &str) -> Option<(&str, &str)> {
    let (layout, reference) = line.strip_suffix(':')?.split_once(" vs. ")?;
    Some((layout.trim(), reference.trim()))
}

/// ` w circuit1: 0.52   circuit2: 0.42   (delta=21.3%, cutoff=1%)` -> `w`, `0.52`, `0.42`;
/// `Property w in circuit1 has no matching property in circuit2` -> `w`, `(set)`, `(not set)`.
fn property_line(line: &str) -> Option<(&str, &str, &str)> {
    if let Some(missing) = line.strip_prefix("Property ") {
        let (property, circuits) = missing.split_once(" in circuit")?;
        return match circuits.split_once(" has no matching property in circuit")? {
            ("1", "2") => Some((one_word(property)?, "(set)", "(not set)")),
            ("2", "1") => Some((one_word(property)?, "(not set)", "(set)")),
            _ => None,
        };
    }
    let (property, values) = line.split_once(" circuit1: ")?;
    let (layout, rest) = values.split_once(" circuit2: ")?;
    Some((one_word(property)?, one_word(layout)?, rest.split_whitespace().next()?))
}

/// `s` trimmed, when it is one word.
fn one_word(s: &str) -> Option<&str> {
    let s = s.trim();
    (!s.is_empty() && !s.contains(char::is_whitespace)).then_some(s)
}

/// One side of a summary row.
#[derive(Debug, PartialEq)]
enum SummarySide<'a> {
    /// `sky130_fd_pr__nfet_01v8 (2)`, or `(7->5)`: netgen merged 7 parallel devices into the 5
    /// it compares.
    Model(&'a str, u32),
    /// `Number of devices: 2`, `Number of nets: 6`.
    Total(&'a str, u32),
    /// `(no matching element)`: the other circuit has no such model.
    Unmatched,
}

fn summary_side(side: &str) -> Option<SummarySide<'_>> {
    let side = without_marker(side);
    if side == "(no matching element)" {
        return Some(SummarySide::Unmatched);
    }
    if let Some(total) = side.strip_prefix("Number of ") {
        let (what, n) = total.split_once(": ")?;
        return Some(SummarySide::Total(what, n.parse().ok()?));
    }
    let (model, count) = side.strip_suffix(')')?.split_once(" (")?;
    let compared = match count.split_once("->") {
        Some((before, after)) => {
            before.parse::<u32>().ok()?;
            after
        }
        None => count,
    };
    Some(SummarySide::Model(one_word(model)?, compared.parse().ok()?))
}

/// Line `n` of a summary table: each model's count goes to `model_counts`, a row whose sides
/// differ to `count_differences`.
fn summary_row(report: &mut LvsReport, n: usize, left: &str, right: &str) -> std::result::Result<(), String> {
    let (Some(layout), Some(reference)) = (summary_side(left), summary_side(right)) else {
        return Err(format!(
            "line {n}: `{left} |{right}` is not a summary row (`<model> (<count>)`, `Number of ...: <n>` or `(no matching element)` on each side)"
        ));
    };
    for (side, count) in [(0, &layout), (1, &reference)] {
        let SummarySide::Model(model, n) = *count else { continue };
        let entry = match report.model_counts.iter_mut().position(|c| c.model == model) {
            Some(i) => &mut report.model_counts[i],
            None => {
                report.model_counts.push(ModelCount { model: model.to_string(), layout: 0, reference: 0 });
                report.model_counts.last_mut().expect("just pushed")
            }
        };
        *(if side == 0 { &mut entry.layout } else { &mut entry.reference }) = n;
    }
    if layout != reference {
        report.count_differences.push(pair(left, right, ""));
    }
    Ok(())
}

/// The side without netgen's ` **Mismatch**` marker, which a narrow column may cut short.
fn without_marker(cell: &str) -> &str {
    cell.split(" *").next().unwrap_or(cell).trim()
}

fn pair(left: &str, right: &str, prefix: &str) -> Mismatch {
    let clean = |s: &str| without_marker(s.trim_start_matches(prefix)).to_string();
    Mismatch {
        layout: clean(left),
        reference: clean(right),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::tool::ToolError;

    /// Real reports of netgen 1.5.321 with the kit's setup; tests/cases/netgen_reports/README.md
    /// says how each was made.
    const MATCH: &str = include_str!("../../tests/cases/netgen_reports/match_tg_1.txt");
    const PROPERTY: &str = include_str!("../../tests/cases/netgen_reports/property_tg_1.txt");
    const PROPERTY_PINS: &str = include_str!("../../tests/cases/netgen_reports/property_pins_tgmaj_1.txt");
    const GRAPHS: &str = include_str!("../../tests/cases/netgen_reports/graphs_inv_1.txt");
    const DEVICES: &str = include_str!("../../tests/cases/netgen_reports/devices_inv_1.txt");
    const PINS: &str = include_str!("../../tests/cases/netgen_reports/pins_inv_1.txt");
    const TG: &str = "gatelabs__tg_1";
    const INV: &str = "sky130_fd_sc_hd__inv_1";

    fn names(text: &str) -> Vec<String> {
        text.split_whitespace().map(String::from).collect()
    }

    #[test]
    fn port_orders_differ_when_two_ports_change_places_and_not_otherwise() {
        let cdl = names("A EN EN_B VGND VNB VPB VPWR Y");
        assert_eq!(PortOrder::compare(&cdl, &cdl), None);
        for (layout, reference) in [("EN A EN_B VGND VNB VPB VPWR Y", "A EN EN_B VGND VNB VPB VPWR Y"), ("A EN EN_B VNB VGND VPB VPWR Y", "A EN EN_B VGND VNB VPB VPWR Y")] {
            for (l, r) in [(layout, reference), (reference, layout)] {
                let order = PortOrder::compare(&names(l), &names(r)).expect("two ports swapped");
                assert_eq!((order.layout, order.reference), (names(l), names(r)));
            }
        }
        // One port more or fewer is another order too (netgen reports the pin itself).
        assert!(PortOrder::compare(&cdl[..7], &cdl).is_some());
        let report = LvsReport { port_order: PortOrder::compare(&names("Y A"), &names("A Y")), ..Default::default() };
        assert!(report.summary().contains("port order: layout `Y A` vs reference `A Y`"), "{}", report.summary());
    }
    /// Every report above with the cell it compares.
    const REPORTS: [(&str, &str, &str); 6] = [
        ("match_tg_1", MATCH, TG),
        ("property_tg_1", PROPERTY, TG),
        ("property_pins_tgmaj_1", PROPERTY_PINS, "gatelabs__tgmaj_1"),
        ("graphs_inv_1", GRAPHS, INV),
        ("devices_inv_1", DEVICES, INV),
        ("pins_inv_1", PINS, INV),
    ];

    fn file() -> PathBuf {
        PathBuf::from("build/lvs/cell.netgen.txt")
    }

    fn read(text: &str, cell: &str) -> LvsReport {
        parse_netgen_report(text, cell, &file()).unwrap_or_else(|e| panic!("{e}"))
    }

    /// What is wrong with `text`, which must be an unreadable netgen report naming its file.
    fn unreadable(text: &str, cell: &str) -> String {
        match parse_netgen_report(text, cell, &file()) {
            Err(SignoffError::Infrastructure(ToolError::UnreadableReport { program, file: named, what })) => {
                assert_eq!((program.as_str(), named), ("netgen", file()));
                what
            }
            other => panic!("not an unreadable report: {other:?}"),
        }
    }

    /// The 1-based number of the first line of `text` after line `after` that starts with `start`.
    fn line_of(text: &str, start: &str, after: usize) -> usize {
        after + 1 + text.lines().skip(after).position(|l| l.starts_with(start)).unwrap_or_else(|| panic!("no line `{start}`"))
    }

    /// `text` with line `n` (1-based) replaced by `with` (removed when None).
    fn with_line(text: &str, n: usize, with: Option<&str>) -> String {
        let lines = text.lines().enumerate().filter_map(|(i, l)| if i + 1 == n { with } else { Some(l) });
        lines.map(|l| format!("{l}\n")).collect()
    }

    /// The first `n` lines of `text`.
    fn first_lines(text: &str, n: usize) -> String {
        text.lines().take(n).map(|l| format!("{l}\n")).collect()
    }

    /// The line number of the cell's "Subcircuit pins:" title: the last one.
    fn cell_pins(text: &str) -> usize {
        1 + text.lines().collect::<Vec<_>>().iter().rposition(|l| *l == "Subcircuit pins:").expect("a pin table")
    }

    #[test]
    fn a_clean_report_matches_and_names_its_file() {
        let r = read(MATCH, TG);
        assert!(r.matched && !r.graphs_differ && !r.property_errors && !r.pin_matching_failed);
        assert_eq!(r.final_result, "Circuits match uniquely.");
        assert_eq!(r.report_file, file());
        assert!(r.count_differences.is_empty() && r.net_mismatches.is_empty() && r.device_mismatches.is_empty());
        assert!(r.mismatched_pins.is_empty() && r.property_mismatches.is_empty());
        let count = |model: &str| ModelCount { model: model.into(), layout: 1, reference: 1 };
        assert_eq!(r.model_counts, [count("sky130_fd_pr__nfet_01v8"), count("sky130_fd_pr__pfet_01v8_hvt")]);
    }

    #[test]
    fn a_mismatch_lists_what_differs() {
        let m = |layout: &str, reference: &str| Mismatch { layout: layout.into(), reference: reference.into() };
        // inv_1 without its nfet drain contacts: netgen leaves the cell's pin table open.
        let r = read(GRAPHS, INV);
        assert!(!r.matched && r.graphs_differ && !r.pin_matching_failed);
        assert_eq!(r.final_result, "Netlists do not match.");
        assert_eq!(r.net_mismatches, [m("VGND", "VGND"), m("VPWR", "VPWR"), m("Y", "Y"), m("a_150_47#", "(no matching net)")]);
        assert_eq!(r.count_differences, [m("Number of nets: 7", "Number of nets: 6")]);
        assert_eq!(r.mismatched_pins, [m("VGND", "VPWR")]);
        // A reference with a second nfet and a third pfet (merged with the second: `(2->1)`).
        let r = read(DEVICES, INV);
        assert!(!r.matched && r.graphs_differ && r.pin_matching_failed);
        assert_eq!(
            r.device_mismatches,
            [
                m("sky130_fd_pr__nfet_01v8:0", "sky130_fd_pr__nfet_01v8:0"),
                m("(no matching instance)", "sky130_fd_pr__nfet_01v8:3"),
                m("sky130_fd_pr__pfet_01v8_hvt:1", "sky130_fd_pr__pfet_01v8_hvt:1"),
            ]
        );
        assert_eq!(
            r.count_differences,
            [m("sky130_fd_pr__nfet_01v8 (1)", "sky130_fd_pr__nfet_01v8 (2)"), m("Number of devices: 2", "Number of devices: 3")]
        );
        let count = |model: &str, layout, reference| ModelCount { model: model.into(), layout, reference };
        assert_eq!(r.model_counts, [count("sky130_fd_pr__nfet_01v8", 1, 2), count("sky130_fd_pr__pfet_01v8_hvt", 1, 1)]);
        assert_eq!(r.net_mismatches.len(), 6);
        assert_eq!(r.mismatched_pins.len(), 6);
        // A reference with A and Y swapped on the devices.
        let r = read(PINS, INV);
        assert!(!r.matched && !r.graphs_differ && r.pin_matching_failed);
        assert_eq!(r.final_result, "Top level cell failed pin matching.");
        assert_eq!(r.mismatched_pins, [m("A", "Y"), m("Y", "A")]);
    }

    #[test]
    fn a_property_error_names_the_device_the_property_and_both_values() {
        let r = read(PROPERTY, TG);
        assert!(!r.matched && !r.graphs_differ && r.property_errors);
        assert_eq!(r.final_result, "Circuits match uniquely.");
        let described: Vec<String> = r.property_mismatches.iter().map(PropertyMismatch::describe).collect();
        assert_eq!(described, ["device MN (sky130_fd_pr__nfet_01v8): W is 0.42 in the layout, 0.4263 in the reference"]);
        // Pins paired the other way round beside the property error: no "Property errors were
        // found." line, since the final result is the pin failure.
        let r = read(PROPERTY_PINS, "gatelabs__tgmaj_1");
        assert!(!r.matched && r.pin_matching_failed && !r.property_errors);
        assert_eq!(r.final_result, "Top level cell failed pin matching.");
        let described: Vec<String> = r.property_mismatches.iter().map(PropertyMismatch::describe).collect();
        assert_eq!(described, ["device MNA (sky130_fd_pr__nfet_01v8): W is 0.52 in the layout, 0.5278 in the reference"]);
        assert_eq!(r.mismatched_pins.len(), 4);
    }

    #[test]
    fn a_cut_report_is_unreadable() {
        for (name, text, cell) in REPORTS {
            let final_line = line_of(text, "Final result:", 0);
            // Every cut before the final result, right after the first table's header and
            // right after the cell's pin table header among them.
            for n in 0..final_line {
                unreadable(&first_lines(text, n), cell);
            }
            let first_header = line_of(text, "Circuit 1: ", 0);
            let what = unreadable(&first_lines(text, first_header), cell);
            let title = first_header - 1;
            assert!(what.starts_with("the text ends inside the `Subcircuit") && what.contains(&format!("table of line {title}")), "{name}: {what}");
            let pins = cell_pins(text);
            let what = unreadable(&first_lines(text, pins + 1), cell);
            assert_eq!(what, format!("the text ends inside the `Subcircuit pins` table of line {pins}"), "{name}");
            // The cut may fall inside a row, which is then no row.
            let half = &text[..text.len() / 2];
            let what = unreadable(half, cell);
            let last = format!("line {}: ", half.lines().count());
            assert!(
                what.contains("the text ends") || what.contains("no `Final result:` line") || what.starts_with(&last),
                "{name} cut at half: {what}"
            );
            assert!(unreadable("", cell).contains("no `Final result:` line"));
        }
        // Cut right after the final result line: the property errors line is lost.
        let cut = first_lines(PROPERTY, line_of(PROPERTY, "Final result:", 0));
        assert!(unreadable(&cut, TG).contains("but no `Property errors were found.`"));
    }

    #[test]
    fn one_garbled_line_is_named_by_its_number() {
        // A pin row without its `|`.
        let row = cell_pins(MATCH) + 3;
        let garbled = with_line(MATCH, row, Some(&format!("{:<44}EN", "EN")));
        let what = unreadable(&garbled, TG);
        assert!(what.starts_with(&format!("line {row}: `EN")) && what.contains("is not a `left |right` row (its `|` at column 43"), "{what}");
        // The `|` moved: the row no longer lines up with its header.
        let garbled = with_line(MATCH, row, Some(&format!("{:<42}|EN", "EN")));
        assert!(unreadable(&garbled, TG).starts_with(&format!("line {row}: ")));
        // A property line without its values, or with one of them.
        let line = line_of(PROPERTY, " w circuit1:", 0);
        for torn in [" w circuit1:", " w circuit1: 0.42", " w circuit1:    circuit2: 0.4263", " circuit1: 0.42   circuit2: 0.4263"] {
            let what = unreadable(&with_line(PROPERTY, line, Some(torn)), TG);
            assert!(what.starts_with(&format!("line {line}: `{torn}` under `sky130_fd_pr__nfet_01v8:0 vs. sky130_fd_pr__nfet_01v8:MN:`")), "{what}");
        }
        let what = unreadable(&with_line(PROPERTY, line, None), TG);
        assert!(what.contains("is followed by no property line"), "{what}");
        // netgen's line for a property one side lacks (a reference device without its W).
        let lacking = read(&with_line(PROPERTY, line, Some("Property w in circuit1 has no matching property in circuit2")), TG);
        assert_eq!(lacking.property_mismatches[0].describe(), "device MN (sky130_fd_pr__nfet_01v8): W is (set) in the layout, (not set) in the reference");
        let garbled = with_line(PROPERTY, line, Some("Property w in circuit1 has no matching property"));
        assert!(unreadable(&garbled, TG).starts_with(&format!("line {line}: ")));
        // A summary row, a net listing row, a header and a dashed line.
        let summary = line_of(GRAPHS, "Number of nets:", 0);
        let garbled = with_line(GRAPHS, summary, Some(&format!("{:<43}|Number of nets: six", "Number of nets: 7 **Mismatch**")));
        assert!(unreadable(&garbled, INV).starts_with(&format!("line {summary}: `Number of nets: 7 **Mismatch** |Number of nets: six` is not a summary row")));
        let net = line_of(GRAPHS, "Net: Y", 0);
        let garbled = with_line(GRAPHS, net, Some(&format!("{:<44}Net: Y", "Net: Y")));
        let what = unreadable(&garbled, INV);
        assert!(what.starts_with(&format!("line {net}: ")) && what.contains("`NET mismatches` table"), "{what}");
        let header = cell_pins(MATCH) + 1;
        let what = unreadable(&with_line(MATCH, header, Some("Circuit 1: gatelabs__tg_1")), TG);
        assert!(what.starts_with(&format!("line {header}: `Circuit 1: gatelabs__tg_1` is not the header")), "{what}");
        let what = unreadable(&with_line(MATCH, header + 1, Some("-------------------------------------------")), TG);
        assert!(what.starts_with(&format!("line {}: ", header + 1)) && what.contains("is not the dashed line"), "{what}");
        // An empty pin side, and a second final result.
        let what = unreadable(&with_line(MATCH, row, Some(&format!("{:<43}|EN", ""))), TG);
        assert!(what.contains("with an empty side"), "{what}");
        let twice = format!("{MATCH}Final result: Circuits match uniquely.\n");
        assert!(unreadable(&twice, TG).contains("a second `Final result:` line"));
        // A table's title lost, and the blank line between two groups of a listing.
        let title = line_of(DEVICES, "Subcircuit summary:", 0);
        let what = unreadable(&with_line(DEVICES, title, None), INV);
        assert!(what.starts_with(&format!("line {title}: `Circuit 1: {INV}")) && what.ends_with("whose title is missing"), "{what}");
        let listing = line_of(DEVICES, "NET mismatches:", 0);
        // The second group of net classes starts two lines above its `Net: A` row.
        let between = line_of(DEVICES, "Net: A ", listing) - 2;
        assert_eq!(DEVICES.lines().nth(between - 1), Some(""));
        let what = unreadable(&with_line(DEVICES, between, None), INV);
        assert!(what.starts_with(&format!("line {between}: `-----")) && what.ends_with("whose title is missing"), "{what}");
    }

    #[test]
    fn a_report_without_the_cells_pin_table_is_unreadable() {
        let missing = format!("no `Subcircuit pins` table of {TG}");
        // Every pin table removed, as `sed '/^Subcircuit pins:/,/^---*$/d'` does.
        let mut inside = false;
        let without_pins: String = MATCH
            .lines()
            .filter(|l| {
                let drop = inside || *l == "Subcircuit pins:";
                inside = drop && !is_rule(l);
                !drop
            })
            .map(|l| format!("{l}\n"))
            .collect();
        assert!(!without_pins.contains("Subcircuit pins") && without_pins.contains("Final result: Circuits match uniquely."));
        assert!(unreadable(&without_pins, TG).starts_with(&missing));
        // Only the cell's table removed: the black boxes' tables are not the cell's.
        let pins = cell_pins(MATCH);
        let only_cell: String = MATCH.lines().enumerate().filter(|(i, _)| !(pins - 1..pins + 11).contains(i)).map(|(_, l)| format!("{l}\n")).collect();
        assert_eq!((MATCH.matches("Subcircuit pins:").count(), only_cell.matches("Subcircuit pins:").count()), (3, 2));
        assert!(unreadable(&only_cell, TG).starts_with(&missing));
        // A report of another cell.
        assert!(unreadable(MATCH, "gatelabs__inv_1").starts_with("no `Subcircuit pins` table of gatelabs__inv_1"));
    }

    #[test]
    fn a_long_cell_name_is_found_as_netgen_cuts_it_to_the_column() {
        let long = "gatelabs__a_cell_with_a_long_name_1";
        // netgen prints at most 42 characters of `Circuit 1: <cell>` before the column.
        let shown = |circuit: u8| format!("Circuit {circuit}: {long}")[..42].to_string();
        let header = format!("{:<43}|{}", shown(1), shown(2));
        let text = with_line(MATCH, cell_pins(MATCH) + 1, Some(&header));
        assert!(read(&text, long).matched);
        assert!(unreadable(&text, TG).starts_with("no `Subcircuit pins` table"));
    }

    #[test]
    fn property_mismatches_need_their_property_errors_line_and_it_needs_them() {
        let line = line_of(PROPERTY, "Property errors were found.", 0);
        let what = unreadable(&with_line(PROPERTY, line, None), TG);
        let block = line_of(PROPERTY, "sky130_fd_pr__nfet_01v8:0 vs.", 0);
        assert_eq!(
            what,
            format!(
                "property mismatches are listed (from line {block}, 1 in all) but no `Property errors were found.` beside `Final result: Circuits match uniquely.` (line {})",
                line - 1
            )
        );
        let without_block = with_line(&with_line(PROPERTY, block, None), block, None);
        assert_eq!(unreadable(&without_block, TG), format!("line {}: `Property errors were found.` but no property mismatch is listed", line - 2));
    }

    #[test]
    fn a_report_netgen_did_not_write_is_unreadable_and_says_what_netgen_said() {
        let missing = std::env::temp_dir().join("gatelabs-no-such-dir/cell.netgen.txt");
        match read_netgen_report(&missing, TG, "Reading netlist file\nError: cannot open setup file\n") {
            Err(SignoffError::Infrastructure(ToolError::UnreadableReport { program, file, what })) => {
                assert_eq!((program.as_str(), file), ("netgen", missing));
                assert!(what.contains("netgen's output ends:\nReading netlist file\nError: cannot open setup file"), "{what}");
            }
            other => panic!("not an unreadable report: {other:?}"),
        }
    }

    #[test]
    fn a_summary_side_is_a_count_a_total_or_no_match_with_any_cut_of_its_marker() {
        use SummarySide::*;
        assert_eq!(summary_side("sky130_fd_pr__pfet_01v8_hvt (4) **Mismatch"), Some(Model("sky130_fd_pr__pfet_01v8_hvt", 4)));
        assert_eq!(summary_side("sky130_fd_pr__nfet_01v8_lvt (12) **Mismat"), Some(Model("sky130_fd_pr__nfet_01v8_lvt", 12)));
        assert_eq!(summary_side("sky130_fd_pr__nfet_01v8 (7->5)"), Some(Model("sky130_fd_pr__nfet_01v8", 5)));
        assert_eq!(summary_side("Number of nets: 6 **Mismatch**"), Some(Total("nets", 6)));
        assert_eq!(summary_side("(no matching element)"), Some(Unmatched));
        for garbled in ["", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8 (x->5)", "sky130 fd (2)", "Number of nets: six", "(2)"] {
            assert_eq!(summary_side(garbled), None, "{garbled}");
        }
    }

    const SETUP: &str = "\
set devices {}
lappend devices sky130_fd_pr__res_generic_po
foreach dev $devices {
    property \"-circuit1 $dev\" tolerance {l 0.05} {w 0.05}
}
set devices {}
lappend devices sky130_fd_pr__nfet_01v8
lappend devices sky130_fd_pr__pfet_01v8_hvt
foreach dev $devices {
    if {[lsearch $cells1 $dev] >= 0} {
	property \"-circuit1 $dev\" parallel enable
	property \"-circuit1 $dev\" tolerance {w 0.01} {l 0.02}
    }
    if {[lsearch $cells2 $dev] >= 0} {
	property \"-circuit2 $dev\" tolerance {w 0.01} {l 0.02}
    }
}
";

    #[test]
    fn tolerances_come_from_the_loop_over_the_model() {
        assert_eq!(property_tolerance(SETUP, "sky130_fd_pr__pfet_01v8_hvt", "w"), Ok(0.01));
        assert_eq!(property_tolerance(SETUP, "sky130_fd_pr__nfet_01v8", "l"), Ok(0.02));
        assert_eq!(property_tolerance(SETUP, "sky130_fd_pr__res_generic_po", "w"), Ok(0.05));
    }

    #[test]
    fn a_missing_garbled_or_disagreeing_tolerance_is_an_error() {
        let missing = property_tolerance(SETUP, "sky130_fd_pr__nfet_01v8_lvt", "w").unwrap_err();
        assert!(missing.contains("no tolerance of `w` for sky130_fd_pr__nfet_01v8_lvt"), "{missing}");
        assert!(property_tolerance(SETUP, "sky130_fd_pr__nfet_01v8", "nf").is_err());
        let garbled = SETUP.replace("{w 0.01} {l 0.02}\n    }\n}", "{w 0.0x1} {l 0.02}\n    }\n}");
        let e = property_tolerance(&garbled, "sky130_fd_pr__nfet_01v8", "w").unwrap_err();
        assert!(e.contains("line 15") && e.contains("`0.0x1`"), "{e}");
        let torn = SETUP.replace("{w 0.01} {l 0.02}\n    }\n}", "{w} {l 0.02}\n    }\n}");
        assert!(property_tolerance(&torn, "sky130_fd_pr__nfet_01v8", "l").unwrap_err().contains("`w` is not"));
        let split = SETUP.replace("{w 0.01} {l 0.02}\n    }\n}", "{w 0.015} {l 0.02}\n    }\n}");
        let e = property_tolerance(&split, "sky130_fd_pr__nfet_01v8", "w").unwrap_err();
        assert!(e.contains("disagree: 0.01 and 0.015 (line 15)"), "{e}");
        assert!(property_tolerance("", "sky130_fd_pr__nfet_01v8", "w").is_err());
    }

    #[test]
    fn the_kits_setup_gives_every_model_we_draw_a_tolerance() {
        for device in [crate::tech::Device::Nfet, crate::tech::Device::NfetLvt, crate::tech::Device::PfetHvt] {
            for property in ["w", "l"] {
                let t = kit_property_tolerance(&device.model(), property).unwrap();
                assert!(t > 0.0 && t < 0.1, "{} {property}: {t}", device.model());
            }
        }
    }
}
