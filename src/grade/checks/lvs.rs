//! `lvs`: netgen compares the extracted devices-only netlist with the lab's reference
//! netlist. A failure's reason names the first cause in the order a person fixes them:
//! device counts by model, then devices wired differently (the nets that differ), then
//! device properties (W, L: layout value vs reference), then pins. Details list
//! everything that differs, pins last. Nets Magic named itself (`a_119_47#`) are given
//! with their point in um. A netgen report that cannot be read whole (missing, cut short,
//! garbled: [`crate::signoff::lvs::parse_netgen_report`]) stops the grading with an
//! infrastructure error and no grade, since it says nothing about the submission.
//!
//! Widths are the student's within the lab's ranges ([`crate::grade::lab::Sizing`]): a W
//! difference on a matched device passes when the layout's total W lies in that device's
//! range and fails naming the device, the value and the range otherwise; nf and m (the
//! finger count) are the student's choice. What netgen 1.5.321 was seen to report, on
//! the labs' reference netlists (CDL) and Magic's extraction of the lab cells: it merges parallel
//! devices on both sides before comparing ("Merged 2 parallel devices") and compares
//! total widths (two fingers of 0.4 um against one 0.64 um device: `w circuit1: 0.8
//! circuit2: 0.64`; 3 x 0.42 against 2 x 0.65: 1.26 and 1.3; 0.42 + 0.5 against 2 x 0.65:
//! 0.92 and 1.3), except where both sides have the same number of equal fingers: then one
//! finger's W (2 x 0.42 against 2 x 0.65: 0.42 and 0.65; lsup_1's weak_pulldown case), so
//! [`totals`] scales both back. It lists every matched pair whose properties differ (four
//! pairs, four blocks), each as `<model>:<layout instance> vs. <model>:<reference
//! instance>:` followed by one line per property; a merged reference device is named after
//! its first finger (`MN1` for `XMN1` and `XMN2`), as the lab's device list names it. No nf
//! or m line came in these runs (Magic writes neither).
use super::{Check, Context, Outcome, Problem};
use crate::device_list::ListedDevice;
use crate::route::um;
use crate::signoff::lvs::PropertyMismatch;
use crate::signoff::{self, extract::locate_magic_names, LvsReport};
use crate::tool::ToolError;

pub struct Lvs;

/// Differing nets named in a reason.
const SHOWN_NETS: usize = 6;

impl Check for Lvs {
    fn name(&self) -> &'static str {
        "lvs"
    }

    fn run(&self, ctx: &mut Context) -> Result<Outcome, ToolError> {
        let extraction = match ctx.extraction() {
            Ok(extraction) => extraction,
            Err(blocked) => return Ok(blocked),
        };
        let dir = ctx.work_dir.join("lvs");
        // A report netgen did not write whole is an infrastructure error (`?` stops the
        // grading); a whole report saying the circuits differ is the student's failure.
        let report = match signoff::lvs(&extraction.lvs_spice, &ctx.lab.netlist, &ctx.lab.cell, &dir) {
            Ok(report) => report,
            Err(e) => return Ok(Outcome::fail(format!("netgen failed: {}", e.into_problem()?))),
        };
        let reference = file_name(&ctx.lab.netlist);
        let located = |text: &str| locate_magic_names(text, extraction.um_per_unit);
        let judged: Vec<Judged> = report.property_mismatches.iter().map(|p| judge(p, &ctx.lab.devices)).collect();
        let properties = judged.iter().map(|j| match j {
            Judged::Accepted(why) => format!("accepted: {why}"),
            Judged::Failed(why) => format!("property: {why}"),
        });
        let outcome = if matches(&report, &judged) {
            Outcome::pass(format!("matches {reference}")).with_details(properties)
        } else {
            // The summary's raw property lines give way to the judged ones.
            let summary = report.summary().lines().filter(|l| !l.starts_with("property: ")).map(located).collect::<Vec<_>>();
            Outcome::fail(located(&format!("does not match {reference}: {}", first_cause(&report, &judged))))
                .with_details(summary)
                .with_details(properties)
        };
        Ok(outcome.with_file(report.report_file))
    }
}

/// What the grader makes of one property difference netgen reports.
#[derive(Debug, Clone, PartialEq)]
enum Judged {
    /// The student's choice (a width in range, a finger count): why it is fine.
    Accepted(String),
    /// The sentence naming what is wrong.
    Failed(String),
}

/// A W inside the reference device's range, or an nf or m, is accepted; any other
/// difference fails, as does a W of a device the lab does not list.
fn judge(p: &PropertyMismatch, devices: &[ListedDevice]) -> Judged {
    let name = p.reference_device.rsplit_once(':').map_or(p.reference_device.as_str(), |(_, name)| name);
    match p.property.as_str() {
        "w" => {
            let Some(d) = devices.iter().find(|d| d.name == name) else {
                return Judged::Failed(format!("{}; the lab lists no device {name} with a width range", p.describe()));
            };
            let Some((layout, reference, fingers)) = totals(p, d) else {
                return Judged::Failed(p.describe());
            };
            let per_finger = if fingers > 1 { format!(" ({fingers} fingers of {} um)", p.layout) } else { String::new() };
            let said = format!("device {}: total W {} um in the layout{per_finger}, {} um in the reference,", d.describe(), um(layout), um(reference));
            if (d.w_min..=d.w_max).contains(&layout) {
                Judged::Accepted(format!("{said} inside its range {}", d.range()))
            } else {
                Judged::Failed(format!("{said} outside its range {}", d.range()))
            }
        }
        "nf" | "m" => Judged::Accepted(format!("{}: the finger count is the student's choice", p.describe())),
        _ => Judged::Failed(p.describe()),
    }
}

/// The total widths (nm) behind netgen's W values, and the finger count they were given
/// for. netgen compares totals, except where both sides merged the same number of equal
/// fingers: then it compares one finger's W (the reference's 2 x 0.65 um against 2 x 0.42
/// um reads `w circuit1: 0.42 circuit2: 0.65`). A reference value below the reference's
/// total says which: the ratio is the finger count of both sides. None when the values
/// cannot be read or the ratio is no whole number.
fn totals(p: &PropertyMismatch, d: &ListedDevice) -> Option<(i64, i64, i64)> {
    let nm = |v: &str| v.parse::<f64>().ok().map(|um| (um * 1000.0).round() as i64).filter(|&nm| nm > 0);
    let (layout, reference) = (nm(&p.layout)?, nm(&p.reference)?);
    let total = d.reference_w.unwrap_or(reference);
    let fingers = total / reference;
    (total % reference == 0).then_some((layout * fingers, total, fingers))
}

/// The circuits match uniquely with their pins, and every property difference is accepted
/// (the reader refuses a report whose "Property errors were found." comes without them).
/// The port order ([`LvsReport::port_order`]) is not judged: the extract check gave the
/// layout's ports the lab reference's order before extraction, so what difference is left is
/// a port the layout lacks or adds, which that check and netgen's pin table report.
fn matches(report: &LvsReport, judged: &[Judged]) -> bool {
    report.final_result.starts_with("Circuits match uniquely")
        && !report.pin_matching_failed
        && judged.iter().all(|j| matches!(j, Judged::Accepted(_)))
}

/// The first thing to fix, as one sentence.
fn first_cause(report: &LvsReport, judged: &[Judged]) -> String {
    let counts: Vec<String> = report
        .model_counts
        .iter()
        .filter(|c| c.layout != c.reference)
        .map(|c| format!("{} {} in the layout vs {} in the reference", c.model, c.layout, c.reference))
        .collect();
    if !counts.is_empty() {
        return format!("the device graphs differ: {}", counts.join(", "));
    }
    if report.graphs_differ {
        let nets = |side: fn(&signoff::lvs::Mismatch) -> &str| {
            let names: Vec<&str> = report.net_mismatches.iter().map(side).filter(|n| !n.starts_with('(')).collect();
            let more = names.len().saturating_sub(SHOWN_NETS);
            let mut shown = names.into_iter().take(SHOWN_NETS).collect::<Vec<_>>().join(", ");
            if more > 0 {
                shown.push_str(&format!(" and {more} more"));
            }
            shown
        };
        return format!(
            "the devices are wired differently (same device counts); nets that differ: {} in the layout, {} in the reference",
            nets(|m| &m.layout),
            nets(|m| &m.reference)
        );
    }
    let failed: Vec<&String> = judged.iter().filter_map(|j| match j {
        Judged::Failed(why) => Some(why),
        Judged::Accepted(_) => None,
    }).collect();
    if let Some((first, rest)) = failed.split_first() {
        let more = if rest.is_empty() { String::new() } else { format!(" (and {} more property differences)", rest.len()) };
        return format!("{first}{more}");
    }
    if let Some(pin) = report.mismatched_pins.first() {
        return format!("the circuits match but the pins do not: layout pin `{}` matches reference `{}`", pin.layout, pin.reference);
    }
    report.final_result.clone()
}

fn file_name(path: &std::path::Path) -> String {
    path.file_name().unwrap_or_default().to_string_lossy().into_owned()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::grade::lab::{default_labs_dir, Lab};

    fn w_of_mp(layout: &str) -> PropertyMismatch {
        PropertyMismatch {
            layout_device: "sky130_fd_pr__pfet_01v8_hvt:1".into(),
            reference_device: "sky130_fd_pr__pfet_01v8_hvt:MP".into(),
            property: "w".into(),
            layout: layout.into(),
            reference: "0.64".into(),
        }
    }

    #[test]
    fn a_width_is_accepted_inside_its_range_and_fails_5_nm_past_either_end() {
        let lab = Lab::load(&default_labs_dir(), "tg_1").unwrap();
        for inside in ["0.48", "0.96", "0.8"] {
            assert!(matches!(judge(&w_of_mp(inside), &lab.devices), Judged::Accepted(_)), "{inside}");
        }
        for outside in ["0.475", "0.965"] {
            assert_eq!(
                judge(&w_of_mp(outside), &lab.devices),
                Judged::Failed(format!("device MP (p, gate EN_B, between Y and A): total W {outside} um in the layout, 0.64 um in the reference, outside its range 0.48..0.96 um"))
            );
        }
        // Both sides two equal fingers: netgen gives one finger's W; the totals are judged.
        let shifter = Lab::load(&default_labs_dir(), "lsup_1").unwrap();
        let per_finger = |layout: &str| PropertyMismatch {
            layout_device: "sky130_fd_pr__nfet_01v8:6".into(),
            reference_device: "sky130_fd_pr__nfet_01v8:MNQ1".into(),
            property: "w".into(),
            layout: layout.into(),
            reference: "0.65".into(),
        };
        assert_eq!(
            judge(&per_finger("0.42"), &shifter.devices),
            Judged::Failed("device MNQ1 (n, gate AB, between Q and VGND): total W 0.84 um in the layout (2 fingers of 0.42 um), 1.30 um in the reference, outside its range 0.975..1.95 um".into())
        );
        // The nearest totals two equal fingers reach on either side of each end.
        for (finger, inside) in [("0.485", false), ("0.49", true), ("0.975", true), ("0.98", false)] {
            assert_eq!(matches!(judge(&per_finger(finger), &shifter.devices), Judged::Accepted(_)), inside, "2 x {finger} um");
        }
        let unknown = PropertyMismatch { reference_device: "sky130_fd_pr__pfet_01v8_hvt:MQ".into(), ..w_of_mp("0.64") };
        assert!(matches!(judge(&unknown, &lab.devices), Judged::Failed(why) if why.contains("lists no device MQ")));
        let length = PropertyMismatch { property: "l".into(), layout: "0.18".into(), reference: "0.15".into(), ..w_of_mp("") };
        assert!(matches!(judge(&length, &lab.devices), Judged::Failed(_)));
        let fingers = PropertyMismatch { property: "nf".into(), layout: "2".into(), reference: "1".into(), ..w_of_mp("") };
        assert!(matches!(judge(&fingers, &lab.devices), Judged::Accepted(_)));
    }

    #[test]
    fn a_match_needs_every_property_difference_accepted() {
        let report = |property_errors: bool, mismatches: Vec<PropertyMismatch>| LvsReport {
            final_result: "Circuits match uniquely.".into(),
            property_errors,
            property_mismatches: mismatches,
            ..LvsReport::default()
        };
        let accepted = [Judged::Accepted(String::new())];
        assert!(matches(&report(true, vec![w_of_mp("0.8")]), &accepted));
        assert!(!matches(&report(true, vec![w_of_mp("0.8")]), &[Judged::Failed(String::new())]));
        assert!(matches(&report(false, Vec::new()), &[]));
    }
}
