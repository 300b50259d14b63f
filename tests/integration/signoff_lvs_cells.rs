//! Every cell's sign-off LVS against its hand-written CDL (specification, section 10.3), and
//! LVS at the edge of netgen's tolerance, on the extraction that `views_support::prepared`
//! makes once for views_libs: `cargo test --release --test integration signoff_lvs_cells::`.
//!
//! For each cell and each transistor model its CDL holds, the first device that netgen does
//! not merge with a parallel twin (`grade::cdl`, one finger) gets, in a copy of the CDL written
//! under build/, its W and, in another copy, its L times 1 + 1.5 t and times 1 + 0.5 t, where t
//! is the tolerance the kit's netgen setup file gives that property of that model (read from
//! the file). Past the tolerance LVS must fail with a property mismatch naming that device and
//! property and nothing else differing; inside it LVS must match. Only the reference changes:
//! the layout is the cell as built from its sources, so no check but LVS can see the change.
//! Where a cell's graph has two sets of pins it cannot tell apart but by their names (tgmaj_1:
//! A with CIN and H with HN, the two transmission gates), netgen pairs them the other way round
//! once the changed property breaks the tie, and reports failed pin matching beside the property
//! mismatch; the case still fails, naming the device and property.
//! That layout's DRC in both decks is run by grade_cases (each lab's reference case, built from
//! the same sources); this module runs no DRC.
//!
//! Port order: each cell's ports stand in one order ([`SymbolicCell::port_order`]) in its CDL's
//! `.subckt` line, the built layout's labels, the .mag's port indices and the extracted
//! netlists; a copy of the CDL with two signal ports (and one with two supply ports) swapped in
//! its `.subckt` line must fail sign-off LVS on the port order alone, netgen matching it uniquely.
//!
//! [`SymbolicCell::port_order`]: gatelabs::symbolic::SymbolicCell::port_order
use crate::views_support::prepared;
use gatelabs::grade::cdl::{read_devices, CdlDevice};
use gatelabs::signoff::extract::subckt_pins;
use gatelabs::signoff::lvs::PortOrder;
use gatelabs::signoff::lvs::kit_property_tolerance;
use gatelabs::signoff::{self, lvs, LvsReport};
use gatelabs::tech::Device;
use rayon::prelude::*;
use std::path::PathBuf;

fn out_dir(name: &str) -> PathBuf {
    let dir = signoff::build_dir("test").join("lvs_cells").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

#[test]
fn every_cell_matches_its_cdl_in_sign_off_lvs() {
    let p = prepared();
    let out = out_dir("signoff");
    let start = std::time::Instant::now();
    let failures: Vec<String> = p
        .cells
        .par_iter()
        .filter_map(|cell| {
            let report = lvs(&cell.lvs_spice, &cell.view.sources.view("cdl"), &cell.view.name, &out.join(&cell.view.short))
                .unwrap_or_else(|e| panic!("{}: LVS could not run: {e}", cell.view.short));
            println!("{}: {}", cell.view.short, report.final_result);
            (!report.matched).then(|| format!("{}:\n{}", cell.view.short, report.summary()))
        })
        .collect();
    println!("sign-off LVS of {} cells: {:.1} s after the extraction", p.cells.len(), start.elapsed().as_secs_f64());
    assert_eq!(p.cells.len(), 16, "the sixteen cells of the specification");
    assert!(failures.is_empty(), "sign-off LVS failed:\n{}", failures.join("\n"));
}

/// One changed copy of a cell's CDL.
struct EdgeCase {
    cell: String,
    device: CdlDevice,
    /// `w` or `l`, as netgen names it.
    property: &'static str,
    factor: f64,
    /// The copy lies past the tolerance: LVS must fail.
    past: bool,
}

impl EdgeCase {
    fn name(&self) -> String {
        format!("{}_{}_{}_{}", self.cell, self.device.name, self.property, if self.past { "past" } else { "inside" })
    }
}

/// The first device of each model in `devices` that netgen does not merge.
fn unmerged_device_per_model(devices: &[CdlDevice]) -> Vec<(Device, Option<CdlDevice>)> {
    let mut models: Vec<Device> = devices.iter().map(|d| d.device).collect();
    models.sort_by_key(|d| d.short_name());
    models.dedup();
    models.into_iter().map(|m| (m, devices.iter().find(|d| d.device == m && d.fingers == 1).cloned())).collect()
}

/// `text` with `property=` of the device on line `line` (1-based) times `factor`.
fn scaled(text: &str, line: usize, property: &str, factor: f64) -> String {
    let mut changed = 0;
    let lines: Vec<String> = text
        .lines()
        .enumerate()
        .map(|(i, l)| {
            if i + 1 != line {
                return l.to_string();
            }
            l.split_whitespace()
                .map(|w| match w.split_once('=') {
                    Some((key, value)) if key.eq_ignore_ascii_case(property) => {
                        changed += 1;
                        let v: f64 = value.parse().unwrap_or_else(|_| panic!("line {line}: `{w}` is not a number"));
                        format!("{key}={:.6}", v * factor)
                    }
                    _ => w.to_string(),
                })
                .collect::<Vec<_>>()
                .join(" ")
        })
        .collect();
    assert_eq!(changed, 1, "line {line} holds no single `{property}=`");
    lines.join("\n") + "\n"
}

/// What is wrong with `report` for `case`, if anything.
fn judged(case: &EdgeCase, report: &LvsReport) -> Option<String> {
    if !case.past {
        return (!report.matched).then(|| format!("x{:.4} is inside the tolerance but LVS failed:\n{}", case.factor, report.summary()));
    }
    let model = case.device.device.model();
    let named = report.property_mismatches.iter().all(|p| {
        p.property == case.property && p.reference_device == format!("{model}:{}", case.device.name)
    });
    // The same devices and nets on both sides: only the property differs. Pins may be paired
    // otherwise than by name where the graph cannot tell them apart (see the module comment).
    let same_graph = !report.graphs_differ
        && report.count_differences.is_empty()
        && report.net_mismatches.is_empty()
        && report.device_mismatches.is_empty();
    let ok = !report.matched && report.property_mismatches.len() == 1 && named && same_graph;
    (!ok).then(|| format!("x{:.4} is past the tolerance: LVS must fail on {} of {} alone:\n{}", case.factor, case.property, case.device.name, report.summary()))
}

#[test]
fn a_w_or_l_just_past_netgens_tolerance_fails_lvs_and_just_inside_passes() {
    let p = prepared();
    let out = out_dir("edge");
    let mut cases = Vec::new();
    let mut unbuilt = Vec::new();
    for cell in &p.cells {
        let cdl = cell.view.sources.view("cdl");
        let devices = read_devices(&cdl, &cell.view.name).unwrap();
        for (model, device) in unmerged_device_per_model(&devices) {
            let Some(device) = device else {
                unbuilt.push(format!("{}: every {} device has a parallel twin", cell.view.short, model.short_name()));
                continue;
            };
            for property in ["w", "l"] {
                let t = kit_property_tolerance(&model.model(), property).unwrap();
                for past in [true, false] {
                    let factor = 1.0 + if past { 1.5 } else { 0.5 } * t;
                    cases.push(EdgeCase { cell: cell.view.short.clone(), device: device.clone(), property, factor, past });
                }
            }
        }
    }
    assert!(unbuilt.is_empty(), "no device to change:\n{}", unbuilt.join("\n"));
    let mut models: Vec<&str> = cases.iter().map(|c| c.device.device.short_name()).collect();
    models.sort();
    models.dedup();
    assert_eq!(models, ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_hvt"], "every model the cells draw");
    let start = std::time::Instant::now();
    let problems: Vec<String> = cases
        .par_iter()
        .filter_map(|case| {
            let cell = p.cells.iter().find(|c| c.view.short == case.cell).unwrap();
            let dir = out.join(case.name());
            std::fs::create_dir_all(&dir).unwrap();
            let cdl = cell.view.sources.view("cdl");
            let text = std::fs::read_to_string(&cdl).unwrap();
            let copy = dir.join(format!("{}.cdl", case.cell));
            std::fs::write(&copy, scaled(&text, case.device.line, case.property, case.factor)).unwrap();
            let report = lvs(&cell.lvs_spice, &copy, &cell.view.name, &dir.join("lvs"))
                .unwrap_or_else(|e| panic!("{}: LVS could not run: {e}", case.name()));
            judged(case, &report).map(|why| format!("{}: {why}", case.name()))
        })
        .collect();
    println!(
        "{} copies of {} cells' CDL (per model one device, W and L each past and inside): {:.1} s after the extraction",
        cases.len(),
        p.cells.len(),
        start.elapsed().as_secs_f64()
    );
    assert!(problems.is_empty(), "{} of {} copies misjudged:\n{}", problems.len(), cases.len(), problems.join("\n"));
}

#[test]
fn a_scaled_copy_changes_one_value_on_one_line() {
    let text = ".SUBCKT t A Y\nXMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nXMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ENDS\n";
    let copy = scaled(text, 3, "w", 1.015);
    assert_eq!(copy, text.replace("hvt w=0.42", "hvt w=0.426300"));
    let copy = scaled(text, 2, "l", 1.005);
    assert_eq!(copy, text.replace("01v8 w=0.42 l=0.15", "01v8 w=0.42 l=0.150750"));
}

/// The `.subckt` pins of `cell` in `netlist`; a file without them fails the test naming it.
fn pins_of(netlist: &std::path::Path, cell: &str) -> Vec<String> {
    let text = std::fs::read_to_string(netlist).unwrap_or_else(|e| panic!("{}: {e}", netlist.display()));
    subckt_pins(&text, cell).unwrap_or_else(|| panic!("{}: no .subckt {cell}", netlist.display()))
}

/// The port names of a .mag in the order of their indices (`rlabel ... <name>` lines, each
/// followed by `port <index> ...`); a label without its port line fails the test.
fn mag_port_order(mag: &std::path::Path) -> Vec<String> {
    let text = std::fs::read_to_string(mag).unwrap_or_else(|e| panic!("{}: {e}", mag.display()));
    let lines: Vec<&str> = text.lines().collect();
    let mut ports: Vec<(u32, String)> = Vec::new();
    for (i, line) in lines.iter().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"rlabel") || words.first() == Some(&"flabel") {
            let name = words.last().unwrap().to_string();
            let port = lines.get(i + 1).map(|l| l.split_whitespace().collect::<Vec<_>>()).unwrap_or_default();
            assert!(port.first() == Some(&"port"), "{}:{}: label {name} is no port", mag.display(), i + 1);
            let index: u32 = port[1].parse().unwrap_or_else(|_| panic!("{}:{}: `{}`", mag.display(), i + 2, lines[i + 1]));
            ports.push((index, name));
        }
    }
    ports.sort();
    ports.dedup();
    ports.into_iter().map(|(_, name)| name).collect()
}

#[test]
fn each_cell_lists_its_ports_in_one_order_in_cdl_layout_mag_and_extraction() {
    let p = prepared();
    let start = std::time::Instant::now();
    let differences: Vec<String> = p.cells.par_iter().flat_map(|cell| {
        let mut differences = Vec::new();
        let built = cell.view.sources.build().unwrap();
        let declared = built.layout.ports.clone();
        // A double-height cell labels its shared rail twice, one label after the other.
        let mut labels: Vec<String> = built.layout.labels.iter().map(|l| l.text.clone()).collect();
        labels.dedup();
        let mag = cell.gds.with_file_name(format!("{}.mag", cell.view.name));
        let views = [
            ("CDL .subckt line", pins_of(&cell.view.sources.view("cdl"), &cell.view.name)),
            ("layout labels", labels),
            (".mag port indices", mag_port_order(&mag)),
            ("extracted LVS netlist", pins_of(&cell.lvs_spice, &cell.view.name)),
            ("extracted R+C netlist", pins_of(&cell.rc_spice, &cell.view.name)),
        ];
        for (view, order) in views {
            if order != declared {
                differences.push(format!("{}: {view} `{}`, declared `{}`", cell.view.short, order.join(" "), declared.join(" ")));
            }
        }
        // The kit's convention: inputs, supplies by name, outputs.
        let supplies: Vec<&String> = declared.iter().filter(|p| ["VDDL", "VGND", "VNB", "VPB", "VPWR"].contains(&p.as_str())).collect();
        let first = declared.iter().position(|p| Some(p) == supplies.first().copied()).unwrap();
        assert!(declared[..first].iter().all(|p| cell.view.inputs.contains(p)), "{}: {declared:?}", cell.view.short);
        assert!(declared[first + supplies.len()..].iter().all(|p| cell.view.outputs.contains(p)), "{}: {declared:?}", cell.view.short);
        differences
    }).collect();
    println!("port orders of {} cells in five views: {:.1} s after the extraction", p.cells.len(), start.elapsed().as_secs_f64());
    assert_eq!(p.cells.len(), 16);
    assert!(differences.is_empty(), "port orders differ:\n{}", differences.join("\n"));
}

/// `.subckt` line of `cell` in `text` with ports `a` and `b` exchanged; nothing else changes.
fn swapped_ports(text: &str, cell: &str, a: &str, b: &str) -> String {
    let mut changed = 0;
    let out: Vec<String> = text
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() > 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
                changed += 1;
                let swapped: Vec<&str> = words.iter().map(|w| if *w == a { b } else if *w == b { a } else { w }).collect();
                swapped.join(" ")
            } else {
                line.to_string()
            }
        })
        .collect();
    assert_eq!(changed, 1, "one .subckt {cell} line");
    out.join("\n") + "\n"
}

#[test]
fn a_swapped_copy_exchanges_two_ports_of_the_subckt_line_only() {
    let text = "* x\n.SUBCKT c A B VGND Y\nX1 Y A VGND VGND n w=1 l=1\n.ENDS\n";
    assert_eq!(swapped_ports(text, "c", "A", "Y"), "* x\n.SUBCKT c Y B VGND A\nX1 Y A VGND VGND n w=1 l=1\n.ENDS\n");
}

#[test]
fn a_cdl_with_two_ports_swapped_fails_sign_off_lvs_on_the_port_order_alone() {
    let p = prepared();
    let out = out_dir("swapped_ports");
    let supply = |n: &String| ["VDDL", "VGND", "VNB", "VPB", "VPWR"].contains(&n.as_str());
    let mut cases = Vec::new();
    for cell in &p.cells {
        let order = pins_of(&cell.view.sources.view("cdl"), &cell.view.name);
        let signals: Vec<&String> = order.iter().filter(|n| !supply(n)).collect();
        let supplies: Vec<&String> = order.iter().filter(|n| supply(n)).collect();
        assert!(signals.len() >= 2 && supplies.len() >= 2, "{}: {order:?}", cell.view.short);
        cases.push((cell, "signals", signals[0].clone(), signals[1].clone()));
        cases.push((cell, "supplies", supplies[0].clone(), supplies[1].clone()));
    }
    let start = std::time::Instant::now();
    let problems: Vec<String> = cases
        .par_iter()
        .filter_map(|(cell, kind, a, b)| {
            let name = format!("{}_{kind}", cell.view.short);
            let dir = out.join(&name);
            std::fs::create_dir_all(&dir).unwrap();
            let text = std::fs::read_to_string(cell.view.sources.view("cdl")).unwrap();
            let copy = dir.join(format!("{}.cdl", cell.view.short));
            std::fs::write(&copy, swapped_ports(&text, &cell.view.name, a, b)).unwrap();
            let report = lvs(&cell.lvs_spice, &copy, &cell.view.name, &dir.join("lvs"))
                .unwrap_or_else(|e| panic!("{name}: LVS could not run: {e}"));
            let want = PortOrder::compare(&pins_of(&cell.lvs_spice, &cell.view.name), &pins_of(&copy, &cell.view.name));
            let alone = report.final_result.starts_with("Circuits match uniquely")
                && !report.pin_matching_failed
                && report.mismatched_pins.is_empty()
                && report.property_mismatches.is_empty();
            let named = report.summary().contains(&format!("port order: layout `{}`", pins_of(&cell.lvs_spice, &cell.view.name).join(" ")));
            let ok = !report.matched && want.is_some() && report.port_order == want && alone && named;
            println!("{name} ({a} <-> {b}): {}", report.summary().replace('\n', "; "));
            (!ok).then(|| format!("{name}: {a} and {b} swapped must fail on the port order alone:\n{}", report.summary()))
        })
        .collect();
    println!("{} copies with two ports swapped: {:.1} s after the extraction", cases.len(), start.elapsed().as_secs_f64());
    assert_eq!(cases.len(), 32);
    assert!(problems.is_empty(), "{} of {} copies misjudged:\n{}", problems.len(), cases.len(), problems.join("\n"));
}
