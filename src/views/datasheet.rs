//! The half-page datasheet `cells/<cell>/<cell>.md` with a layout picture `cells/<cell>/<cell>.png`,
//! generated from measured numbers only: the cell's committed Liberty files (tt and ss
//! datasheet corners), its pass-gate reports, and the kit's own Liberty files for the nearest kit cell.
use super::cell::{CellView, PreparedCell};
use super::cell_libs;
use super::datasheet_corners;
use super::passgate::{self, PassGateReport};
use crate::charz::corner::Corner;
use crate::charz::arcs::sensitizations;
use crate::charz::function::{state_condition, Expr};
use crate::charz::liberty_reader::{state_timing_table, timing_table, Group};
use crate::charz::table::Table;
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Scale of the committed layout picture, px per um: one scale for every cell, so pin
/// names a gate pitch apart (0.48 um) stay apart at the renderer's label size.
pub const PNG_PX_PER_UM: f64 = 150.0;
/// The picture of a narrow cell is widened to this, px.
pub const PNG_MIN_WIDTH_PX: u32 = 600;

/// Width of the layout picture of a cell `width_um` wide, px.
pub fn png_width_px(width_um: f64) -> u32 {
    ((width_um * PNG_PX_PER_UM).round() as u32).max(PNG_MIN_WIDTH_PX)
}

/// `gatelabs datasheet`.
#[derive(Debug, Clone, clap::Args)]
pub struct DatasheetArgs {
    /// Cell folders (cells/<cell>)
    pub cells: Vec<PathBuf>,
    /// Folder holding the cells' folders with their Liberty files (default: each cell's own folder)
    #[arg(long)]
    pub lib: Option<PathBuf>,
    /// Build folder (the cell is built into <build>/cells/<cell>/ for its picture)
    #[arg(long, default_value = "build")]
    pub build: PathBuf,
}

/// The kit cells we compare with and how their arcs map to ours.
#[derive(Debug, Clone, PartialEq)]
pub struct KitPeer {
    /// (our output, our input, kit cell, kit output, kit input)
    pub arcs: Vec<(
        &'static str,
        &'static str,
        &'static str,
        &'static str,
        &'static str,
    )>,
    pub why: &'static str,
}

impl KitPeer {
    /// The kit cells named, in first-use order.
    pub fn cells(&self) -> Vec<&'static str> {
        let mut out: Vec<&'static str> = Vec::new();
        for a in &self.arcs {
            if !out.contains(&a.2) {
                out.push(a.2);
            }
        }
        out
    }
}

/// The nearest kit cells for each of our cells (by function), if any.
pub fn kit_peer(short: &str) -> Option<KitPeer> {
    let p = |arcs, why| Some(KitPeer { arcs, why });
    match short {
        "tg_1" => p(
            vec![("Y", "A", "sky130_fd_sc_hd__ebufn_1", "Z", "A")],
            "the kit has no transmission gate; its nearest three-state path is the enabled buffer ebufn_1 A->Z",
        ),
        "mux2i_1" => p(
            vec![
                ("Y", "A0", "sky130_fd_sc_hd__mux2i_1", "Y", "A0"),
                ("Y", "A1", "sky130_fd_sc_hd__mux2i_1", "Y", "A1"),
                ("Y", "S", "sky130_fd_sc_hd__mux2i_1", "Y", "S"),
            ],
            "same function",
        ),
        "xnx2_1" => p(
            vec![
                ("X", "A", "sky130_fd_sc_hd__xor2_1", "X", "A"),
                ("X", "B", "sky130_fd_sc_hd__xor2_1", "X", "B"),
                ("XN", "A", "sky130_fd_sc_hd__xnor2_1", "Y", "A"),
                ("XN", "B", "sky130_fd_sc_hd__xnor2_1", "Y", "B"),
            ],
            "X against xor2_1, XN against xnor2_1 (the kit has no dual-rail XOR/XNOR)",
        ),
        "cplsum_1" => p(
            vec![("S", "H", "sky130_fd_sc_hd__xor2_1", "X", "A"), ("S", "CIN", "sky130_fd_sc_hd__xor2_1", "X", "B")],
            "S = H xor CIN",
        ),
        "tgmaj_1" => p(
            vec![("COUT", "A", "sky130_fd_sc_hd__maj3_1", "X", "A"), ("COUT", "CIN", "sky130_fd_sc_hd__maj3_1", "X", "C")],
            "carry = majority(A, B, CIN); H has no kit counterpart",
        ),
        _ => None,
    }
}

/// The kit library closest to our `corner`: same process and voltage, nearest temperature.
pub fn kit_library(corner: &Corner) -> Option<(String, PathBuf)> {
    let dir = crate::tool::sky130a().join("libs.ref/sky130_fd_sc_hd/lib");
    let volts = format!("{:.2}", corner.supply_volts).replace('.', "v");
    let mut best: Option<(f64, String, PathBuf)> = None;
    for e in std::fs::read_dir(&dir).ok()?.flatten() {
        let file = e.file_name().to_string_lossy().into_owned();
        let Some(name) = file
            .strip_prefix("sky130_fd_sc_hd__")
            .and_then(|f| f.strip_suffix(".lib"))
        else {
            continue;
        };
        let parts: Vec<&str> = name.split('_').collect();
        if parts.len() != 3 || parts[0] != corner.process.name() || parts[2] != volts {
            continue;
        }
        let t = parts[1].trim_end_matches('C');
        let temp: f64 = match t.strip_prefix('n') {
            Some(n) => -n.parse::<f64>().ok()?,
            None => t.parse().ok()?,
        };
        let d = (temp - corner.temperature_c).abs();
        if best.as_ref().is_none_or(|b| d < b.0) {
            best = Some((d, name.to_string(), e.path()));
        }
    }
    best.map(|b| (b.1, b.2))
}

/// One cell group of a Liberty file, parsed alone (the kit's files are 13 MB).
pub fn read_cell(library: &Path, cell: &str) -> Result<Group> {
    let text = std::fs::read_to_string(library)
        .with_context(|| format!("reading {}", library.display()))?;
    let key = format!("cell (\"{cell}\")");
    let start = text
        .find(&key)
        .with_context(|| format!("no cell {cell} in {}", library.display()))?;
    let mut depth = 0usize;
    let mut end = None;
    for (i, ch) in text[start..].char_indices() {
        match ch {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    end = Some(start + i + 1);
                    break;
                }
            }
            _ => {}
        }
    }
    let end = end.with_context(|| format!("cell {cell} not closed in {}", library.display()))?;
    let lib = Group::parse(&format!("library (x) {{\n{}\n}}\n", &text[start..end]))?;
    Ok(lib)
}

/// Internal-power table `kind` (`rise_power`, `fall_power`) of `input`->`output` in a library group.
pub fn power_table(
    lib: &Group,
    cell: &str,
    output: &str,
    input: &str,
    kind: &str,
) -> Result<Table> {
    let pin = lib
        .named("cell", cell)
        .next()
        .and_then(|c| c.named("pin", output).next())
        .with_context(|| format!("no pin {output} in {cell}"))?;
    let group = pin
        .children("internal_power")
        .find(|g| g.attribute("related_pin") == Some(input))
        .and_then(|g| g.children(kind).next())
        .with_context(|| format!("no {kind} {input}->{output} in {cell}"))?;
    group.as_table()
}

/// A kit library's name and its peer cells, each parsed alone.
type KitLibrary = (String, Vec<(&'static str, Group)>);

/// Delay, transition and energy of one arc at one point: (rise, fall) each.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcNumbers {
    pub delay: (f64, f64),
    pub transition: (f64, f64),
    pub energy: (f64, f64),
}

/// The numbers of `input`->`output` of `cell` in `lib` at (`slew`, `load`).
pub fn arc_numbers(
    lib: &Group,
    cell: &str,
    output: &str,
    input: &str,
    slew: f64,
    load: f64,
) -> Result<ArcNumbers> {
    let t = |kind: &str| -> Result<f64> {
        Ok(timing_table(lib, cell, output, input, kind)?.interpolate(slew, load))
    };
    let e = |kind: &str| -> Result<f64> {
        Ok(power_table(lib, cell, output, input, kind)?.interpolate(slew, load))
    };
    Ok(ArcNumbers {
        delay: (t("cell_rise")?, t("cell_fall")?),
        transition: (t("rise_transition")?, t("fall_transition")?),
        energy: (e("rise_power")?, e("fall_power")?),
    })
}

fn f3(v: f64) -> String {
    format!("{v:.3}")
}
fn pair(p: (f64, f64)) -> String {
    format!("{} / {}", f3(p.0), f3(p.1))
}
fn energy(p: (f64, f64)) -> String {
    format!("{:.4} / {:.4}", p.0, p.1)
}

/// The description line of the Verilog model (`// <name>: <text>`).
fn model_description(view: &CellView) -> String {
    std::fs::read_to_string(view.sources.view("v"))
        .ok()
        .and_then(|t| {
            t.lines()
                .next()
                .and_then(|l| l.strip_prefix("//"))
                .map(|l| {
                    let d = l
                        .trim()
                        .trim_start_matches(&format!("{}:", view.name))
                        .trim();
                    let mut c = d.chars();
                    c.next().map_or(String::new(), |f| {
                        f.to_uppercase().collect::<String>() + c.as_str()
                    })
                })
        })
        .unwrap_or_default()
}

/// Render the layout to `cells/<cell>/<cell>.png`, [`png_width_px`] wide.
pub fn write_png(cell: &PreparedCell) -> Result<PathBuf> {
    let out = cell.view.sources.view("png");
    let out = std::fs::canonicalize(out.parent().unwrap_or(Path::new(".")))?.join(out.file_name().unwrap_or_default());
    crate::signoff::render_png(&cell.gds, &cell.view.name, &[], &out, png_width_px(cell.width_um))?;
    Ok(out)
}

/// Write `cells/<cell>/<cell>.md` (and the PNG) from the cell's Liberty files in `lib_dir`.
pub fn write(cell: &PreparedCell, lib_dir: &Path) -> Result<PathBuf> {
    write_png(cell)?;
    let text = text(cell, lib_dir)?;
    let path = cell.view.sources.view("md");
    std::fs::write(&path, text)?;
    Ok(path)
}

/// The datasheet text.
pub fn text(cell: &PreparedCell, lib_dir: &Path) -> Result<String> {
    let view = &cell.view;
    // A level shifter's datasheet corners at each of their low supplies (one column or row each).
    let corners = cell.spec().corners(&datasheet_corners());
    let libs: Vec<Group> = corners
        .iter()
        .map(|c| read_cell(&cell_libs::library_path(lib_dir, c), &view.name))
        .collect::<Result<_>>()?;
    let peer = kit_peer(&view.short);
    let (slew, load) = passgate::datasheet_point();
    // Per corner: the kit library's name and its peer cells, each parsed alone.
    let kit: Vec<Option<KitLibrary>> = corners
        .iter()
        .map(|c| {
            let (name, path) = kit_library(c)?;
            let groups = peer
                .as_ref()?
                .cells()
                .into_iter()
                .filter_map(|k| Some((k, read_cell(&path, k).ok()?)))
                .collect();
            Some((name, groups))
        })
        .collect();
    let kit_arc = |k: usize, out: &str, inp: &str| -> Option<ArcNumbers> {
        let p = peer.as_ref()?;
        let (_, _, cell, ko, ki) = p.arcs.iter().find(|a| a.0 == out && a.1 == inp)?;
        let (_, groups) = kit[k].as_ref()?;
        let (_, g) = groups.iter().find(|g| g.0 == *cell)?;
        arc_numbers(g, cell, ko, ki, slew, load).ok()
    };
    let mut t = String::new();
    writeln!(t, "# {}\n", view.name)?;
    let files: Vec<String> = corners.iter().map(|c| format!("{}__{}.lib", view.short, c.name())).collect();
    writeln!(t, "<!-- generated by `gatelabs datasheet` / `gatelabs characterize` from {} and the kit's Liberty files; do not edit -->\n", files.join(", "))?;
    let desc = model_description(view);
    if !desc.is_empty() {
        writeln!(t, "{desc}\n")?;
    }
    writeln!(
        t,
        "**Function** (read from `{}.v` by simulating every input vector):",
        view.short
    )?;
    for o in &view.logic.outputs {
        match &o.three_state {
            Some(ts) => writeln!(
                t,
                "`{} = {}`, high impedance when `{ts}`.",
                o.name, o.function
            )?,
            None => writeln!(t, "`{} = {}`.", o.name, o.function)?,
        }
    }
    for c in &view.logic.complements {
        writeln!(
            t,
            "`{}` is always driven as `!{}` (stated in the model): other vectors are never applied, and characterization \
             drives it as the ideal complement of `{}`, so it has no arcs of its own (it switches with `{}`).",
            c.pin, c.of, c.of, c.of
        )?;
    }
    writeln!(
        t,
        "\n**Size**: {:.3} x {:.3} um, area {:.4} um^2 ({}).\n",
        cell.width_um,
        cell.height_um,
        cell.area_um2(),
        site_text(cell.width_um, cell.height_um)
    )?;
    writeln!(t, "![layout of {}]({}.png)\n", view.name, view.short)?;
    // Pins.
    writeln!(
        t,
        "| Pin | Direction | {} |",
        corners.iter().map(|c| format!("Cap {} (pF)", c.name())).collect::<Vec<_>>().join(" | ")
    )?;
    writeln!(t, "|---|---|{}", "---|".repeat(corners.len()))?;
    for pin in view.inputs.iter().chain(&view.outputs) {
        let dir = if view.inputs.contains(pin) {
            "input"
        } else {
            "output"
        };
        let cap = |g: &Group| -> String {
            g.named("cell", &view.name)
                .next()
                .and_then(|c| c.named("pin", pin).next())
                .and_then(|p| p.attribute("capacitance"))
                .and_then(|v| v.parse::<f64>().ok())
                .map_or("-".into(), |v| format!("{v:.5}"))
        };
        writeln!(
            t,
            "| {pin} | {dir} | {} |",
            libs.iter().map(cap).collect::<Vec<_>>().join(" | ")
        )?;
    }
    let leak = |g: &Group| -> String {
        g.named("cell", &view.name)
            .next()
            .and_then(|c| c.attribute("cell_leakage_power"))
            .and_then(|v| v.parse::<f64>().ok())
            .map_or("-".into(), |v| format!("{v:.4}"))
    };
    writeln!(
        t,
        "\nLeakage (average over input states): {}.\n",
        libs.iter().zip(&corners).map(|(l, c)| format!("{} nW at {}", leak(l), c.name())).collect::<Vec<_>>().join(", ")
    )?;
    let point =
        format!("input slew {slew} ns, output load {load} pF (the middle point of the 7x7 tables)");
    let kit_names = kit
        .iter()
        .map(|x| x.as_ref().map_or("-".to_string(), |(n, _)| n.clone()))
        .collect::<Vec<_>>()
        .join(" and ");
    let kit_cells = |p: &KitPeer| {
        p.cells()
            .iter()
            .map(|c| format!("`{c}`"))
            .collect::<Vec<_>>()
            .join(", ")
    };
    if view.logic.is_plain() {
        writeln!(t, "**Timing** at {point}; rise / fall; delay and transition in ns, internal energy in pJ.")?;
        if let Some(p) = &peer {
            writeln!(
                t,
                "Kit: {} ({}) from its Liberty at {kit_names}, same point.\n",
                kit_cells(p),
                p.why
            )?;
        }
        writeln!(t, "| Arc | Corner | Delay | Transition | Energy | Kit delay | Kit transition | Kit energy |")?;
        writeln!(t, "|---|---|---|---|---|---|---|---|")?;
        for o in &view.outputs {
            for i in &view.inputs {
                for (k, corner) in corners.iter().enumerate() {
                    let Ok(ours) = arc_numbers(&libs[k], &view.name, o, i, slew, load) else {
                        continue;
                    };
                    let theirs = kit_arc(k, o, i);
                    let (kd, kt, ke) = theirs.map_or(("-".into(), "-".into(), "-".into()), |n| {
                        (pair(n.delay), pair(n.transition), energy(n.energy))
                    });
                    writeln!(
                        t,
                        "| {i}->{o} | {} | {} | {} | {} | {kd} | {kt} | {ke} |",
                        corner.name(),
                        pair(ours.delay),
                        pair(ours.transition),
                        energy(ours.energy)
                    )?;
                }
            }
        }
        if cell.supplies.low_power.is_some() {
            writeln!(
                t,
                "\nEach corner's name ends in the VDDL it was characterized at (`_vddl1v20`: 1.20 V; never above VPWR), from that \
                 corner's own Liberty file; inputs in the VDDL domain swing to VDDL, and a pin's delay and slew thresholds are \
                 fractions of its own domain's supply. Energy is the energy of both supplies (VPWR and VDDL) per output \
                 transition minus 1/2 C V^2 of the load at the output's supply (the kit's convention)."
            )?;
        } else {
            writeln!(
                t,
                "\nEnergy is the VPWR supply's energy per output transition minus 1/2 C V^2 of the load (the kit's convention); \
                 a negative value means VPWR delivered less than the load stores, e.g. because the load was charged through a pass gate by an input's driver."
            )?;
        }
        write_state_arcs(&mut t, view, &libs, &corners, &kit, peer.as_ref(), slew, load)?;
    } else {
        let reports: Vec<Vec<PassGateReport>> = corners
            .iter()
            .map(|c| passgate::read_reports(lib_dir, c))
            .collect::<Result<_>>()?;
        writeln!(
            t,
            "**No NLDM arcs.** The output is not driven on every input vector (it floats when disabled), so it has no plain \
             logic function to sensitize arcs from, and its delay depends on what drives the input. The Liberty file lists the \
             cell with area, pins (capacitance), pg_pins and leakage, and the output as three_state without timing. Instead, \
             the extracted netlist (with parasitic C) gets this stated test, driven by an ideal source: DC on-resistance with a \
             10 uA test current, and pass delay, transition and output levels at {point}.\n"
        )?;
        if let Some(p) = &peer {
            writeln!(
                t,
                "Kit: {} ({}) from its Liberty at {kit_names}, same point.\n",
                kit_cells(p),
                p.why
            )?;
        }
        writeln!(t, "| Path | Corner | R_on at 0 / VDD/2 / VDD (kohm) | Delay | Transition | Levels passed (V) | Kit delay | Kit transition |")?;
        writeln!(t, "|---|---|---|---|---|---|---|---|")?;
        for (k, corner) in corners.iter().enumerate() {
            for r in reports[k].iter().filter(|r| r.cell == view.name) {
                let theirs = kit_arc(k, &r.path.output, &r.path.input);
                let (kd, kt) = theirs.map_or(("-".into(), "-".into()), |n| {
                    (pair(n.delay), pair(n.transition))
                });
                writeln!(
                    t,
                    "| {}->{} ({}) | {} | {} | {} | {} | {:.3} / {:.3} | {kd} | {kt} |",
                    r.path.input,
                    r.path.output,
                    r.path.enable_text(),
                    corner.name(),
                    r.r_on_kohm
                        .iter()
                        .map(|x| format!("{:.2}", x.1))
                        .collect::<Vec<_>>()
                        .join(" / "),
                    pair((r.delay_rise_ns, r.delay_fall_ns)),
                    pair((r.transition_rise_ns, r.transition_fall_ns)),
                    r.level_high_v,
                    r.level_low_v,
                )?;
            }
        }
    }
    Ok(t)
}

/// Timing groups of `output` of `cell` related to `input`: (when, timing_sense) in file order.
fn timing_senses(lib: &Group, cell: &str, output: &str, input: &str) -> Vec<(Option<String>, String)> {
    lib.named("cell", cell)
        .next()
        .and_then(|c| c.named("pin", output).next())
        .map(|p| {
            p.children("timing")
                .filter(|g| g.attribute("related_pin") == Some(input))
                .map(|g| {
                    (
                        g.attribute("when").map(str::to_string),
                        g.attribute("timing_sense").unwrap_or("-").to_string(),
                    )
                })
                .collect()
        })
        .unwrap_or_default()
}

/// Why an arc's direction changes with the side state, from the function: for each
/// sensitizing side state, where a rising `input` takes `output`.
fn why_directions(view: &CellView, output: &str, input: &str) -> Result<String> {
    let logic = view
        .logic
        .outputs
        .iter()
        .find(|l| l.name == output)
        .with_context(|| format!("no function for {output}"))?;
    let f = Expr::parse(&logic.function)?;
    let parts: Vec<String> = sensitizations(&f, &view.logic.inputs, input)?
        .iter()
        .map(|s| {
            format!(
                "with `{}` a rising {input} takes {output} from {} to {}",
                state_condition(&s.side),
                u8::from(!s.follows_input),
                u8::from(s.follows_input)
            )
        })
        .collect();
    Ok(format!("by the function `{output} = {}`, {}", logic.function, parts.join(", and ")))
}

/// The state-dependent arcs at the datasheet point, and for each non-unate arc which way the
/// output moves in each side state (measured), beside the senses the kit's peer lists.
#[allow(clippy::too_many_arguments)]
fn write_state_arcs(
    t: &mut String,
    view: &CellView,
    libs: &[Group],
    corners: &[Corner],
    kit: &[Option<KitLibrary>],
    peer: Option<&KitPeer>,
    slew: f64,
    load: f64,
) -> Result<()> {
    writeln!(
        t,
        "\n**State-dependent arcs** (Liberty `when`/`sdf_cond`; the arcs above are the worst case over these, \
         and the library keeps them as the default arcs). Timing sense measured: the output's level before and after \
         each input edge in each side state. Same point; rise / fall in ns.\n"
    )?;
    writeln!(t, "| Arc | When | Sense | Corner | Delay | Transition |")?;
    writeln!(t, "|---|---|---|---|---|---|")?;
    let mut notes = Vec::new();
    for o in &view.outputs {
        for i in &view.inputs {
            let senses = timing_senses(&libs[0], &view.name, o, i);
            for (when, sense) in senses.iter().filter_map(|(w, s)| Some((w.as_ref()?, s))) {
                for (k, corner) in corners.iter().enumerate() {
                    let table = |kind: &str| -> Result<f64> {
                        Ok(state_timing_table(&libs[k], &view.name, o, i, Some(when), kind)?.interpolate(slew, load))
                    };
                    writeln!(
                        t,
                        "| {i}->{o} | `{when}` | {sense} | {} | {} | {} |",
                        corner.name(),
                        pair((table("cell_rise")?, table("cell_fall")?)),
                        pair((table("rise_transition")?, table("fall_transition")?))
                    )?;
                }
            }
            let default = senses.iter().find(|(w, _)| w.is_none());
            if default.is_some_and(|d| d.1 == "non_unate") {
                let states: Vec<String> = senses
                    .iter()
                    .filter_map(|(w, s)| Some(format!("{s} when `{}`", w.as_ref()?)))
                    .collect();
                let mut note = format!(
                    "**{i}->{o} is non_unate** in this cell. Simulation of each side state gives {}: {}. \
                     Which way {o} moves on an edge of {i} depends on the side inputs, so no single sense is true for the \
                     arc as a whole; a timing engine gets the sense from the `when` arcs.",
                    states.join(", "),
                    why_directions(view, o, i)?
                );
                let kit_senses = peer.and_then(|p| {
                    let (_, _, cell, ko, ki) = p.arcs.iter().find(|a| a.0 == o.as_str() && a.1 == i.as_str())?;
                    let (_, groups) = kit[0].as_ref()?;
                    let (_, g) = groups.iter().find(|g| g.0 == *cell)?;
                    Some((cell, ki, ko, timing_senses(g, cell, ko, ki)))
                });
                if let Some((cell, ki, ko, ks)) = kit_senses {
                    let listed: Vec<String> = ks
                        .iter()
                        .map(|(w, s)| w.as_ref().map_or(s.clone(), |w| format!("{s} when `{w}`")))
                        .collect();
                    note += &format!(
                        " The kit's `{cell}` (a different circuit) lists {ki}->{ko} as {} timing groups: {}; they carry \
                         no `when`, so a timing engine cannot tell which state each holds in.",
                        ks.len(),
                        listed.join(", ")
                    );
                }
                notes.push(note);
            }
        }
    }
    for n in notes {
        writeln!(t, "\n{n}")?;
    }
    Ok(())
}

/// The `datasheet` command: build each cell (for its picture) and write its datasheet.
pub fn run_command(args: &DatasheetArgs) -> Result<()> {
    let mut failed = Vec::new();
    for dir in &args.cells {
        if let Err(e) = one(dir, args) {
            eprintln!("error: datasheet of {}: {e:#}", dir.display());
            failed.push(dir.display().to_string());
        }
    }
    if !failed.is_empty() {
        bail!("no datasheet for {}", failed.join(", "));
    }
    Ok(())
}

/// The site a cell of this size sits on, and how many it takes.
fn site_text(width_um: f64, height_um: f64) -> String {
    let dbl = crate::tech::double_height();
    let sites = (width_um / 0.46).round();
    if (height_um * 1e3).round() as i64 == dbl.height {
        format!("site {} 0.46 x 5.44 um, double height: {sites} sites", dbl.site)
    } else {
        format!("unithd site 0.46 x 2.72 um: {sites} sites")
    }
}

fn one(dir: &Path, args: &DatasheetArgs) -> Result<()> {
    {
        let view = CellView::load(dir, &args.build.join("views"))?;
        let out = args.build.join("cells").join(&view.short);
        view.sources.build()?.write_views(&view.short, &out)?;
        let lef = out.join(format!("{}.lef", view.short));
        let (width_um, height_um) =
            super::cell::lef_size(&std::fs::read_to_string(&lef)?).context("no SIZE in LEF")?;
        let cell = PreparedCell {
            gds: out.join(format!("{}.gds", view.short)),
            lvs_spice: PathBuf::new(),
            pex_spice: PathBuf::new(),
            rc_spice: PathBuf::new(),
            charz_netlist: PathBuf::new(),
            complement_netlist: None,
            lef,
            view,
            width_um,
            height_um,
            supplies: crate::charz::SupplyPins::default(),
            seconds: 0.0,
        };
        let lib_dir = args.lib.as_ref().map_or_else(|| dir.to_path_buf(), |root| root.join(&cell.view.short));
        println!("wrote {}", write(&cell, &lib_dir)?.display());
    }
    Ok(())
}
