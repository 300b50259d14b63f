//! netgen LVS of an extracted netlist against a reference netlist, judged from the
//! report text: netgen exits 0 whether or not the circuits match.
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

#[derive(Debug, Clone, Default, Serialize)]
pub struct LvsReport {
    /// Final result says the circuits match uniquely, with no property or pin errors.
    pub matched: bool,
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
    for netlist in [&extracted, &reference] {
        let text = std::fs::read_to_string(netlist).map_err(|e| SignoffError::io(netlist, e))?;
        if subckt_pins(&text, cell).is_none() {
            return Err(SignoffError::NoSuchSubckt {
                netlist: netlist.clone(),
                cell: cell.to_string(),
            });
        }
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
    let text = std::fs::read_to_string(&report).map_err(|_| {
        SignoffError::tool(
            "netgen",
            format!("wrote no report; output ends:\n{}", tail(&run.text())),
        )
    })?;
    let mut result = parse_netgen_report(&text);
    if result.final_result.is_empty() {
        return Err(SignoffError::tool(
            "netgen",
            format!("no final result in {}", report.display()),
        ));
    }
    result.report_file = report;
    result.seconds = run.seconds;
    Ok(result)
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

/// Reads netgen's comparison report (the file given as its last `lvs` argument).
pub fn parse_netgen_report(text: &str) -> LvsReport {
    let mut report = LvsReport::default();
    // The listing a `Net:` or `Instance:` row belongs to changes with these headings.
    let mut in_net_listing = false;
    // The `model:a vs. model:b:` pair whose property rows follow.
    let mut property_devices: Option<(String, String)> = None;
    for line in text.lines() {
        report.graphs_differ |= line.starts_with("Netlists do not match");
        if let Some((a, b)) = line.strip_suffix(':').and_then(|l| l.split_once(" vs. ")) {
            property_devices = Some((a.trim().to_string(), b.trim().to_string()));
            continue;
        }
        if let (Some((layout_device, reference_device)), Some((property, values))) =
            (&property_devices, line.split_once(" circuit1: "))
        {
            let (layout, reference) = values.split_once(" circuit2: ").unwrap_or((values, ""));
            let first = |s: &str| s.split_whitespace().next().unwrap_or("").to_string();
            report.property_mismatches.push(PropertyMismatch {
                layout_device: layout_device.clone(),
                reference_device: reference_device.clone(),
                property: property.trim().to_string(),
                layout: first(layout),
                reference: first(reference),
            });
            continue;
        }
        if let Some(result) = line.strip_prefix("Final result:") {
            report.final_result = result.trim().to_string();
        }
        report.property_errors |= line.contains("Property errors were found");
        report.pin_matching_failed |= line.contains("failed pin matching");
        if line.starts_with("NET mismatches") {
            in_net_listing = true;
        } else if line.starts_with("DEVICE mismatches") || line.starts_with("Subcircuit summary") {
            in_net_listing = false;
        }
        let Some((left, right)) = line.split_once('|') else {
            continue;
        };
        let (left, right) = (left.trim(), right.trim());
        if left.starts_with("Net:") || right.starts_with("Net:") {
            if in_net_listing {
                report.net_mismatches.push(pair(left, right, "Net:"));
            }
        } else if left.starts_with("Instance:") || right.starts_with("Instance:") {
            report
                .device_mismatches
                .push(pair(left, right, "Instance:"));
        } else if is_count_row(left) || is_count_row(right) {
            for (side, cell) in [(0, left), (1, right)] {
                if let Some((model, n)) = class_count(cell) {
                    let entry = match report.model_counts.iter_mut().find(|c| c.model == model) {
                        Some(entry) => entry,
                        None => {
                            report.model_counts.push(ModelCount { model, layout: 0, reference: 0 });
                            report.model_counts.last_mut().expect("just pushed")
                        }
                    };
                    *(if side == 0 { &mut entry.layout } else { &mut entry.reference }) = n;
                }
            }
            if without_marker(left) != without_marker(right) {
                report.count_differences.push(pair(left, right, ""));
            }
        } else if left.contains("**Mismatch**") || right.contains("**Mismatch**") {
            report.mismatched_pins.push(pair(left, right, ""));
        }
    }
    report.model_counts.sort_by(|a, b| a.model.cmp(&b.model));
    report.matched = report.final_result.starts_with("Circuits match uniquely")
        && !report.property_errors
        && !report.pin_matching_failed;
    report
}

/// Summary rows: `Number of devices: 2`, `Number of nets: 6`, `sky130_fd_pr__nfet_01v8 (1)`.
fn is_count_row(cell: &str) -> bool {
    without_marker(cell).starts_with("Number of ") || class_count(cell).is_some()
}

/// `sky130_fd_pr__nfet_01v8 (1)` -> the model and its count.
fn class_count(cell: &str) -> Option<(String, u32)> {
    let (class, n) = without_marker(cell).split_once(" (")?;
    let n = n.strip_suffix(')')?.parse().ok()?;
    (!class.contains(' ')).then(|| (class.to_string(), n))
}

/// The cell text without netgen's `**Mismatch**` marker, which a narrow column cuts short.
fn without_marker(cell: &str) -> &str {
    cell.split("**Mismatch").next().unwrap_or(cell).trim()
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

    const FAILED: &str = "\
Subcircuit summary:
Circuit 1: inv                             |Circuit 2: inv
-------------------------------------------|-------------------------------------------
sky130_fd_pr__nfet_01v8 (1)                |sky130_fd_pr__nfet_01v8 (2) **Mismatch**
Number of devices: 2                       |Number of devices: 3 **Mismatch**
Number of nets: 6                          |Number of nets: 6
NET mismatches: Class fragments follow (with fanout counts):
Net: VGND                                  |Net: Y
  sky130_fd_pr__nfet_01v8/(1|3) = 1        |  sky130_fd_pr__pfet_01v8_hvt/(1|3) = 1
DEVICE mismatches: Class fragments follow (with node fanout counts):
Instance: sky130_fd_pr__nfet_01v8:0        |Instance: sky130_fd_pr__nfet_01v8:0
Netlists do not match.
Subcircuit pins:
VPWR                                       |Y **Mismatch**
A                                          |A
Final result: Top level cell failed pin matching.
";

    #[test]
    fn a_failed_report_lists_what_differs() {
        let r = parse_netgen_report(FAILED);
        assert!(!r.matched);
        assert!(r.pin_matching_failed);
        assert_eq!(r.final_result, "Top level cell failed pin matching.");
        assert_eq!(
            r.net_mismatches,
            [Mismatch {
                layout: "VGND".into(),
                reference: "Y".into()
            }]
        );
        assert_eq!(r.device_mismatches.len(), 1);
        assert_eq!(
            r.mismatched_pins,
            [Mismatch {
                layout: "VPWR".into(),
                reference: "Y".into()
            }]
        );
        assert_eq!(r.count_differences.len(), 2);
        assert!(r.graphs_differ);
        assert_eq!(r.model_counts, [ModelCount { model: "sky130_fd_pr__nfet_01v8".into(), layout: 1, reference: 2 }]);
    }

    #[test]
    fn property_errors_name_the_device_the_property_and_both_values() {
        let text = "\
Netlists match uniquely with property errors.
sky130_fd_pr__nfet_01v8:0 vs. sky130_fd_pr__nfet_01v8:MN:
 w circuit1: 0.52   circuit2: 0.42   (delta=21.3%, cutoff=1%)

Final result: Circuits match uniquely.
Property errors were found.
";
        let r = parse_netgen_report(text);
        assert!(!r.matched && !r.graphs_differ);
        assert_eq!(r.property_mismatches.len(), 1);
        assert_eq!(
            r.property_mismatches[0].describe(),
            "device MN (sky130_fd_pr__nfet_01v8): W is 0.52 in the layout, 0.42 in the reference"
        );
    }

    #[test]
    fn a_marker_cut_short_by_the_column_is_no_part_of_a_count() {
        let row = "sky130_fd_pr__pfet_01v8_hvt (5)            |sky130_fd_pr__pfet_01v8_hvt (4) **Mismatch \n";
        let r = parse_netgen_report(row);
        assert_eq!(r.count_differences[0].reference, "sky130_fd_pr__pfet_01v8_hvt (4)");
        assert_eq!(r.model_counts[0].reference, 4);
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

    #[test]
    fn a_unique_match_passes_unless_properties_differ() {
        let ok = "Netlists match uniquely.\nFinal result: Circuits match uniquely.\n";
        assert!(parse_netgen_report(ok).matched);
        let props = "Property errors were found.\nFinal result: Circuits match uniquely.\n";
        assert!(!parse_netgen_report(props).matched);
    }
}
