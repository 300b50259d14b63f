//! Writing Liberty libraries as text: one per corner, or one per cell and corner.
//!
//! Header facts follow the kit's libraries: time 1ns, voltage 1V, current 1mA, leakage 1nW,
//! capacitance 1pF, resistance 1kohm; 50 % delay thresholds and 20-80 % slews; NLDM tables
//! with explicit indexes; pg_pins VPWR/VGND/VPB/VNB. Internal power tables hold energy per
//! transition (pJ, the kit's convention of supply energy minus 1/2 C V^2).
//!
//! Each input-to-output arc is written as a default timing group (worst case over every
//! sensitizing side state, the sense over all of them) followed by one group per side state
//! with `when`/`sdf_cond` and that state's measured sense and tables. Limits are derived
//! from the tables: no output transition within (input slew <= the input's max_transition,
//! load <= the output's max_capacitance) exceeds [`LIMIT_TRANSITION_NS`], 98 % of the
//! max_transition written.
use super::arcs::Edge;
use super::corner::Corner;
use super::deck::{DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW};
use super::function::{sdf_condition, state_condition, Expr};
use super::table::{Table, SLEW_RANGE_NS};
use super::{CellCharacterization, TimingArc};
use anyhow::{bail, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// Write the library for `corner` into `dir` under the kit-style file name; returns its path.
pub fn write_library(
    dir: &Path,
    corner: &Corner,
    cells: &[CellCharacterization],
) -> Result<PathBuf> {
    write_library_with(dir, corner, cells, &[])
}

/// [`write_library`] with some output pins written from `overrides` instead of their spec.
pub fn write_library_with(
    dir: &Path,
    corner: &Corner,
    cells: &[CellCharacterization],
    overrides: &[PinOverride],
) -> Result<PathBuf> {
    std::fs::create_dir_all(dir)?;
    let path = dir.join(corner.library_file_name());
    std::fs::write(&path, library_text_with(corner, cells, overrides)?)?;
    Ok(path)
}

/// An output pin written with a stated function (and three-state condition) instead of the
/// one in its [`super::OutputSpec`]: for cells without plain logic (a transmission gate),
/// which are characterized without timing arcs. `comment` goes into the pin group.
#[derive(Debug, Clone, PartialEq)]
pub struct PinOverride {
    pub cell: String,
    pub pin: String,
    pub function: String,
    pub three_state: Option<String>,
    pub comment: String,
}

/// Significant digits of every number the writer prints.
pub const SIGNIFICANT_DIGITS: i32 = 5;
/// An input of this name makes the cell an isolation cell (as the kit's lpflow_inputiso
/// cells): the pin is the isolation enable, every other input a data pin.
pub const ISOLATION_ENABLE_PIN: &str = "SLEEP";

/// `v` in fixed-point notation with [`SIGNIFICANT_DIGITS`] significant digits (so that a
/// regenerated library compares equal as text); zero (and anything that rounds to it) as `0.0`.
pub fn number(v: f64) -> String {
    if v == 0.0 || !v.is_finite() {
        return if v.is_finite() { "0.0".into() } else { format!("{v}") };
    }
    let decimals = (SIGNIFICANT_DIGITS - 1 - v.abs().log10().floor() as i32).clamp(1, 15) as usize;
    let text = format!("{v:.decimals$}");
    if text.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') {
        "0.0".into()
    } else {
        text
    }
}

fn list(values: &[f64]) -> String {
    values
        .iter()
        .map(|v| number(*v))
        .collect::<Vec<_>>()
        .join(", ")
}

/// The Liberty text of one library holding `cells`, all characterized at `corner`.
pub fn library_text(corner: &Corner, cells: &[CellCharacterization]) -> Result<String> {
    library_text_with(corner, cells, &[])
}

/// [`library_text`] with `overrides` applied to the output pins they name.
pub fn library_text_with(
    corner: &Corner,
    cells: &[CellCharacterization],
    overrides: &[PinOverride],
) -> Result<String> {
    library_text_named(&corner.library_name(), corner, cells, overrides)
}

/// [`library_text_with`] for a library called `library_name` (a one-cell library of a cell folder).
pub fn library_text_named(
    library_name: &str,
    corner: &Corner,
    cells: &[CellCharacterization],
    overrides: &[PinOverride],
) -> Result<String> {
    let mut low: Vec<String> = cells.iter().filter_map(|c| c.cell.supplies.low_power.clone()).collect();
    low.sort();
    low.dedup();
    let mut sizes: Vec<(usize, usize)> = cells
        .iter()
        .map(|c| (c.grid.slews_ns.len(), c.grid.loads_pf.len()))
        .collect();
    sizes.sort();
    sizes.dedup();
    let mut t = library_header(library_name, corner, &low, &sizes)?;
    for cell in cells {
        if cell.corner != *corner {
            bail!(
                "{} was characterized at {}, not {}",
                cell.cell.name,
                cell.corner.name(),
                corner.name()
            );
        }
        write_cell(&mut t, cell, overrides)?;
    }
    writeln!(t, "}}")?;
    Ok(t)
}

/// Everything of a library before its first cell group: the comment, the `library` line
/// named `library_name`, units, thresholds, `corner`'s operating conditions, the voltage maps
/// (the four kit supplies, then the `low_power` supplies, sorted, at the corner's low supply:
/// a library holding a level shifter is one of a corner with a VDDL) and one delay and one
/// energy template per table size `(slews, loads)`, sorted.
pub fn library_header(
    library_name: &str,
    corner: &Corner,
    low_power: &[String],
    sizes: &[(usize, usize)],
) -> Result<String> {
    let vdd = corner.supply_volts;
    let low_volts = match (low_power, corner.low_volts) {
        ([], _) => None,
        (_, Some(v)) => Some(v),
        ([first, ..], None) => bail!(
            "library {library_name}: supply {first} has no voltage at {} (a level shifter's library is one of a corner with a VDDL)",
            corner.name()
        ),
    };
    let mut t = String::new();
    writeln!(
        t,
        "/* gatelabs standard cells at {}: characterized with ngspice by gatelabs::charz */",
        corner.name()
    )?;
    writeln!(t, "library (\"{library_name}\") {{")?;
    for line in [
        "technology (\"cmos\");",
        "delay_model : \"table_lookup\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1mA\";",
        "leakage_power_unit : \"1nW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "capacitive_load_unit (1.0, \"pf\");",
        "default_cell_leakage_power : 0.0;",
        "default_fanout_load : 1.0;",
        "default_inout_pin_cap : 0.0;",
        "default_input_pin_cap : 0.0;",
        "default_output_pin_cap : 0.0;",
        "default_leakage_power_density : 0.0;",
        "slew_derate_from_library : 1.0;",
    ] {
        writeln!(t, "    {line}")?;
    }
    writeln!(
        t,
        "    default_max_transition : {};",
        number(MAX_TRANSITION_NS)
    )?;
    let pct = |f: f64| number(f * 100.0);
    for edge in ["rise", "fall"] {
        writeln!(
            t,
            "    input_threshold_pct_{edge} : {};",
            pct(DELAY_THRESHOLD)
        )?;
        writeln!(
            t,
            "    output_threshold_pct_{edge} : {};",
            pct(DELAY_THRESHOLD)
        )?;
        writeln!(
            t,
            "    slew_lower_threshold_pct_{edge} : {};",
            pct(SLEW_LOW)
        )?;
        writeln!(
            t,
            "    slew_upper_threshold_pct_{edge} : {};",
            pct(SLEW_HIGH)
        )?;
    }
    writeln!(t, "    nom_process : 1.0;")?;
    writeln!(t, "    nom_temperature : {};", number(corner.temperature_c))?;
    writeln!(t, "    nom_voltage : {};", number(vdd))?;
    writeln!(t, "    operating_conditions (\"{}\") {{", corner.name())?;
    writeln!(
        t,
        "        process : 1.0;\n        temperature : {};\n        voltage : {};",
        number(corner.temperature_c),
        number(vdd)
    )?;
    writeln!(t, "    }}")?;
    writeln!(
        t,
        "    default_operating_conditions : \"{}\";",
        corner.name()
    )?;
    for (name, volts) in [("VPWR", vdd), ("VGND", 0.0), ("VPB", vdd), ("VNB", 0.0)] {
        writeln!(t, "    voltage_map (\"{name}\", {});", number(volts))?;
    }
    for (name, volts) in low_power.iter().zip(std::iter::repeat(low_volts.unwrap_or(vdd))) {
        writeln!(t, "    voltage_map (\"{name}\", {});", number(volts))?;
    }
    for &(n1, n2) in sizes {
        let index = |n: usize| {
            (1..=n)
                .map(|i| i.to_string())
                .collect::<Vec<_>>()
                .join(", ")
        };
        writeln!(
            t,
            "    lu_table_template (\"{}\") {{",
            delay_template(n1, n2)
        )?;
        writeln!(t, "        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;")?;
        writeln!(
            t,
            "        index_1 (\"{}\");\n        index_2 (\"{}\");\n    }}",
            index(n1),
            index(n2)
        )?;
        writeln!(
            t,
            "    power_lut_template (\"{}\") {{",
            energy_template(n1, n2)
        )?;
        writeln!(t, "        variable_1 : input_transition_time;\n        variable_2 : total_output_net_capacitance;")?;
        writeln!(
            t,
            "        index_1 (\"{}\");\n        index_2 (\"{}\");\n    }}",
            index(n1),
            index(n2)
        )?;
    }
    Ok(t)
}

/// The largest slew we promise: on input pins (the table's slew range) and on output pins.
pub const MAX_TRANSITION_NS: f64 = SLEW_RANGE_NS.1;

/// The share of [`MAX_TRANSITION_NS`] kept free when the limits are derived from the tables:
/// an input's max_transition and an output's max_capacitance are where the tables reach
/// [`LIMIT_TRANSITION_NS`], 98 % of it. Between index points a table is interpolated, and a
/// re-simulation at limits derived at the full 1.5 ns landed up to 0.6 % above it (fa16_1 A->COUT
/// at ss, the pass output following its input's slew; docs/liberty.md).
pub const LIMIT_MARGIN: f64 = 0.02;
/// The output transition the limits are derived at.
pub const LIMIT_TRANSITION_NS: f64 = MAX_TRANSITION_NS * (1.0 - LIMIT_MARGIN);

/// The largest input slew `input` accepts: [`MAX_TRANSITION_NS`], unless some output follows
/// that input so closely (a pass gate) that at that slew the output's transition exceeds
/// [`LIMIT_TRANSITION_NS`] even at the smallest load; then the slew where that output's table
/// crosses the limit along its diagonal, or the smaller slew at which the table at some load up to
/// the diagonal's reaches it, which leaves the output every load up to the diagonal's to drive.
/// A table whose transition falls with load (ha_1's COUT, passed from A) may never cross the
/// diagonal; its slew is then capped where the first of its loads reaches the limit, so that the
/// output keeps its whole load range (capped at the smallest load alone, a load just above it was
/// past the limit at that slew and COUT's max_capacitance fell to 0.0006 pF at tt).
/// The limit holds for the tables as simulated and as printed (rounded), since a reader
/// checks it against the printed ones (fa16_1's A at tt -40 C: 1.4269 from the simulated
/// table left 1.50003 ns in the printed one).
pub fn input_max_transition_ns(c: &CellCharacterization, input: &str) -> f64 {
    let limit = LIMIT_TRANSITION_NS;
    let limit_of = |t: &Table| {
        if t.interpolate(MAX_TRANSITION_NS, t.index_2[0]) > limit {
            t.pass_slew_limit(limit)
        } else {
            MAX_TRANSITION_NS
        }
    };
    let limit = default_transition_tables(c, |a| a.input == input)
        .map(|t| limit_of(t).min(limit_of(&as_printed(t))))
        .fold(MAX_TRANSITION_NS, f64::min);
    floor_significant(limit)
}

/// The largest load on `output` at which no arc's output transition exceeds
/// [`LIMIT_TRANSITION_NS`] for any input slew up to its input's [`input_max_transition_ns`];
/// the largest table load for an output without arcs (a pass gate characterized without
/// tables, whose transition depends on its driver).
pub fn max_capacitance_pf(c: &CellCharacterization, output: &str) -> f64 {
    let largest = *c.grid.loads_pf.last().expect("grid has loads");
    let limit = c.arcs
        .iter()
        .filter(|a| a.output == output && a.when.is_none())
        .flat_map(|a| {
            let max_slew = input_max_transition_ns(c, &a.input);
            [&a.rise_transition, &a.fall_transition]
                .map(|t| as_printed(t).load_limit(LIMIT_TRANSITION_NS, max_slew))
        })
        .fold(largest, f64::min);
    floor_significant(limit)
}

/// `t` as a reader of the written file sees it: every number rounded as [`number`] prints
/// it, so limits derived from it hold for the file.
fn as_printed(t: &Table) -> Table {
    let round = |v: &f64| number(*v).parse::<f64>().expect("number prints a number");
    Table {
        index_1: t.index_1.iter().map(round).collect(),
        index_2: t.index_2.iter().map(round).collect(),
        values: t.values.iter().map(|r| r.iter().map(round).collect()).collect(),
    }
}

/// The transition tables of the default arcs (worst over side states) `select` picks.
fn default_transition_tables<'a>(
    c: &'a CellCharacterization,
    select: impl Fn(&TimingArc) -> bool + 'a,
) -> impl Iterator<Item = &'a Table> + 'a {
    c.arcs
        .iter()
        .filter(move |a| a.when.is_none() && select(a))
        .flat_map(|a| [&a.rise_transition, &a.fall_transition])
}

/// `v` rounded down to the digits [`number`] prints, so a printed limit never exceeds the derived one.
fn floor_significant(v: f64) -> f64 {
    let scale = 10f64.powi(SIGNIFICANT_DIGITS - 1 - v.abs().log10().floor() as i32);
    (v * scale).floor() / scale
}

fn delay_template(n1: usize, n2: usize) -> String {
    format!("delay_template_{n1}x{n2}")
}

fn energy_template(n1: usize, n2: usize) -> String {
    format!("energy_template_{n1}x{n2}")
}

fn write_table(t: &mut String, group: &str, template: &str, table: &Table) -> Result<()> {
    let pad = " ".repeat(16);
    writeln!(t, "{pad}{group} (\"{template}\") {{")?;
    writeln!(t, "{pad}    index_1 (\"{}\");", list(&table.index_1))?;
    writeln!(t, "{pad}    index_2 (\"{}\");", list(&table.index_2))?;
    let rows: Vec<String> = table
        .values
        .iter()
        .map(|r| format!("\"{}\"", list(r)))
        .collect();
    writeln!(
        t,
        "{pad}    values ({});",
        rows.join(&format!(", \\\n{pad}        "))
    )?;
    writeln!(t, "{pad}}}")?;
    Ok(())
}

fn write_cell(t: &mut String, c: &CellCharacterization, overrides: &[PinOverride]) -> Result<()> {
    let spec = &c.cell;
    let s = &spec.supplies;
    writeln!(t, "    cell (\"{}\") {{", spec.name)?;
    writeln!(t, "        area : {};", number(spec.area))?;
    writeln!(
        t,
        "        cell_leakage_power : {};",
        number(c.average_leakage_nw())
    )?;
    for l in &c.leakage {
        writeln!(t, "        leakage_power () {{\n            value : {};\n            when : \"{}\";\n        }}", number(l.power_nw), state_condition(&l.state))?;
    }
    // A level shifter (kit attributes): inputs in the low domain, outputs on the main rail.
    if let Some(l) = &s.low_power {
        let kind = if s.low_output { "HL" } else { "LH" };
        writeln!(t, "        is_level_shifter : true;\n        level_shifter_type : \"{kind}\";")?;
        writeln!(t, "        pg_pin (\"{l}\") {{\n            pg_type : \"primary_power\";\n            voltage_name : \"{l}\";\n        }}")?;
    }
    for (pin, pg_type, bias) in [
        (&s.power, "primary_power", Some(&s.nwell)),
        (&s.ground, "primary_ground", Some(&s.pwell)),
        (&s.nwell, "nwell", None),
        (&s.pwell, "pwell", None),
    ] {
        if s.nwell_tied && pin == &s.nwell {
            continue;
        }
        writeln!(t, "        pg_pin (\"{pin}\") {{\n            pg_type : \"{pg_type}\";\n            voltage_name : \"{pin}\";")?;
        match bias {
            Some(b) if !(s.nwell_tied && b == &s.nwell) => writeln!(t, "            related_bias_pin : \"{b}\";")?,
            Some(_) => {}
            None => writeln!(t, "            physical_connection : \"device_layer\";")?,
        }
        if s.low_power.is_some() && pin == &s.power {
            writeln!(t, "            std_cell_main_rail : true;")?;
        }
        writeln!(t, "        }}")?;
    }
    let related_to = |power: &str| format!("            related_power_pin : \"{power}\";\n            related_ground_pin : \"{}\";", s.ground);
    // The supply of a pin's domain: an up-shifter's data inputs are in the low domain (its
    // isolation enable on VPWR, the always-on domain), a down-shifter's outputs.
    let supply_of = |pin: &str| match &s.low_power {
        Some(l) if spec.in_low_domain(pin) => l.as_str(),
        _ => s.power.as_str(),
    };
    // A level shifter states the level of every signal pin, as multi-voltage flows read it.
    let input_related = |pin: &str| match &s.low_power {
        Some(_) if pin == ISOLATION_ENABLE_PIN => format!("{}\n            input_signal_level : \"{}\";", related_to(supply_of(pin)), supply_of(pin)),
        Some(_) => format!("{}\n            input_signal_level : \"{}\";\n            level_shifter_data_pin : true;", related_to(supply_of(pin)), supply_of(pin)),
        None => related_to(supply_of(pin)),
    };
    let output_related = |pin: &str| match &s.low_power {
        Some(_) => format!("{}\n            output_signal_level : \"{}\";", related_to(supply_of(pin)), supply_of(pin)),
        None => related_to(supply_of(pin)),
    };
    let isolation = spec.inputs.iter().any(|p| p == ISOLATION_ENABLE_PIN);
    if isolation {
        writeln!(t, "        is_isolation_cell : true;")?;
    }
    for cap in &c.input_caps {
        writeln!(
            t,
            "        pin (\"{}\") {{\n            direction : \"input\";",
            cap.pin
        )?;
        if isolation {
            let role = if cap.pin == ISOLATION_ENABLE_PIN { "enable" } else { "data" };
            writeln!(t, "            isolation_cell_{role}_pin : true;")?;
        }
        let input_related = input_related(&cap.pin);
        writeln!(t, "            capacitance : {};", number(cap.average_pf()))?;
        writeln!(
            t,
            "            rise_capacitance : {};\n            fall_capacitance : {};",
            number(cap.rise_pf),
            number(cap.fall_pf)
        )?;
        writeln!(
            t,
            "            max_transition : {};\n{input_related}\n        }}",
            number(input_max_transition_ns(c, &cap.pin))
        )?;
    }
    let (n1, n2) = (c.grid.slews_ns.len(), c.grid.loads_pf.len());
    for out in &spec.outputs {
        writeln!(
            t,
            "        pin (\"{}\") {{\n            direction : \"output\";",
            out.name
        )?;
        match overrides
            .iter()
            .find(|o| o.cell == spec.name && o.pin == out.name)
        {
            Some(o) => {
                writeln!(t, "            /* {} */", o.comment)?;
                writeln!(
                    t,
                    "            function : \"{}\";",
                    Expr::parse(&o.function)?.to_liberty()
                )?;
                if let Some(ts) = &o.three_state {
                    writeln!(
                        t,
                        "            three_state : \"{}\";",
                        Expr::parse(ts)?.to_liberty()
                    )?;
                }
            }
            None => writeln!(
                t,
                "            function : \"{}\";",
                Expr::parse(&out.function)?.to_liberty()
            )?,
        }
        writeln!(
            t,
            "            max_capacitance : {};\n            max_transition : {};",
            number(max_capacitance_pf(c, &out.name)),
            number(MAX_TRANSITION_NS)
        )?;
        let low_down = s.low_power.as_ref().map_or(String::new(), |l| format!("!{l} + "));
        writeln!(
            t,
            "            power_down_function : \"({low_down}!{} + {})\";\n{}",
            s.power,
            s.ground,
            output_related(&out.name)
        )?;
        // Per input: the default arc (worst over side states), then one arc per side state.
        for arc in c.arcs.iter().filter(|a| a.output == out.name) {
            writeln!(
                t,
                "            timing () {{\n                related_pin : \"{}\";",
                arc.input
            )?;
            writeln!(t, "                timing_sense : \"{}\";\n                timing_type : \"combinational\";", arc.sense.liberty_name())?;
            if let Some(side) = &arc.when {
                writeln!(t, "                when : \"{}\";", state_condition(side))?;
                writeln!(t, "                sdf_cond : \"{}\";", sdf_condition(side))?;
            }
            let template = delay_template(n1, n2);
            write_table(t, "cell_rise", &template, &arc.cell_rise)?;
            write_table(t, "cell_fall", &template, &arc.cell_fall)?;
            write_table(t, "rise_transition", &template, &arc.rise_transition)?;
            write_table(t, "fall_transition", &template, &arc.fall_transition)?;
            writeln!(t, "            }}")?;
            if arc.when.is_some() {
                continue;
            }
            writeln!(
                t,
                "            internal_power () {{\n                related_pin : \"{}\";",
                arc.input
            )?;
            for edge in Edge::both() {
                let table = if edge == Edge::Rise {
                    &arc.rise_energy
                } else {
                    &arc.fall_energy
                };
                write_table(
                    t,
                    &format!("{}_power", edge.name()),
                    &energy_template(n1, n2),
                    table,
                )?;
            }
            writeln!(t, "            }}")?;
        }
        writeln!(t, "        }}")?;
    }
    writeln!(t, "    }}")?;
    Ok(())
}
