//! The bench's outputs: `sweep.csv` (one row per cell and point, FAIL rows kept with their
//! reason) and the Markdown report (tables per metric, kit cells first, the goals, every
//! failure, the timestep check, the plots and Table 1 of [`PAPER_TITLE`] as context).
use super::{PointResult, Status, StepCheck, SweepPoint};
use super::cells::CellSource;
use crate::charz::corner::Process;
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::Path;

/// The CSV header: the point, the worst delay, the cell supply's power and PDP
/// (`avg_power_uw`, `pdp_fj`, that supply's alone), the input pins' power, the totals (cell
/// supply plus input pins) and the status.
pub const CSV_HEADER: &str =
    "cell,corner,temp_c,vdd,worst_delay_ps,avg_power_uw,pdp_fj,input_power_uw,total_power_uw,total_pdp_fj,status";
/// How many columns [`CSV_HEADER`] names.
const CSV_COLUMNS: usize = 11;
/// A sum read back (`total_power_uw`) may differ from its rounded parts' sum by this fraction
/// of the largest of them: each of the three is rounded to four significant digits.
const SUM_ROUNDING: f64 = 1e-3;
/// A product read back (a PDP) may differ from its rounded factors' product by this fraction.
const PRODUCT_ROUNDING: f64 = 2e-3;

/// A prepared cell's size: area and transistor count of its extracted netlist.
#[derive(Debug, Clone)]
pub struct CellSize {
    pub cell: String,
    pub area_um2: f64,
    pub devices: usize,
}

/// `t` as `YYYY-MM-DD HH:MM UTC`.
pub fn utc_minute(t: std::time::SystemTime) -> String {
    let secs = t.duration_since(std::time::UNIX_EPOCH).map_or(0, |d| d.as_secs()) as i64;
    let (days, rest) = (secs.div_euclid(86_400), secs.rem_euclid(86_400));
    // Days since 1970-01-01 to a civil date (the proleptic Gregorian calendar).
    let z = days + 719_468;
    let era = z.div_euclid(146_097);
    let doe = z.rem_euclid(146_097);
    let yoe = (doe - doe / 1460 + doe / 36_524 - doe / 146_096) / 365;
    let doy = doe - (365 * yoe + yoe / 4 - yoe / 100);
    let mp = (5 * doy + 2) / 153;
    let day = doy - (153 * mp + 2) / 5 + 1;
    let month = if mp < 10 { mp + 3 } else { mp - 9 };
    let year = yoe + era * 400 + i64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02} {:02}:{:02} UTC", rest / 3600, rest % 3600 / 60)
}

/// `v` with four significant digits (reports are compared as text, so digits must be stable).
pub fn sig4(v: f64) -> String {
    if v == 0.0 || !v.is_finite() {
        return format!("{v}");
    }
    let decimals = (3 - v.abs().log10().floor() as i32).max(0) as usize;
    format!("{v:.decimals$}")
}

fn opt(v: Option<f64>, scale: f64) -> String {
    v.map(|v| sig4(v * scale)).unwrap_or_default()
}

/// The status column: `ok` or `FAIL <reason>` (commas, which would split the column, become `;`).
pub fn status_text(s: &Status) -> String {
    match s {
        Status::Ok => "ok".into(),
        Status::Fail(why) => format!("FAIL {}", why.replace([',', '\n'], ";")),
    }
}

/// `sweep.csv`.
pub fn csv(results: &[PointResult]) -> String {
    let mut t = format!("{CSV_HEADER}\n");
    for r in results {
        let c = r.point.corner;
        t += &format!(
            "{},{},{},{:.2},{},{},{},{},{},{},{}\n",
            r.cell,
            c.process.name(),
            c.temperature_c,
            c.supply_volts,
            opt(r.worst_delay_s, 1e12),
            opt(r.average_power_w, 1e6),
            opt(r.pdp_j(), 1e15),
            opt(r.input_power_w, 1e6),
            opt(r.total_power_w(), 1e6),
            opt(r.total_pdp_j(), 1e15),
            status_text(&r.status)
        );
    }
    t
}

/// One row of `sweep.csv` read back.
#[derive(Debug, Clone, PartialEq)]
pub struct CsvRow {
    pub cell: String,
    pub corner: String,
    pub temp_c: f64,
    pub vdd: f64,
    pub worst_delay_ps: Option<f64>,
    /// The cell supply's average power and its PDP.
    pub avg_power_uw: Option<f64>,
    pub pdp_fj: Option<f64>,
    /// The power drawn through the input pins, the total and the total's PDP.
    pub input_power_uw: Option<f64>,
    pub total_power_uw: Option<f64>,
    pub total_pdp_fj: Option<f64>,
    pub status: String,
}

/// Read `sweep.csv` text; errors name the file and line. Every row has every column; `temp_c`
/// and `vdd` are numbers; the status is `ok` or `FAIL <reason>`; an `ok` row has every figure;
/// a PDP is there exactly when its delay and power are, and the total power exactly when both
/// its parts are; and each total and PDP agrees with its parts up to their rounding.
pub fn read_csv(text: &str, origin: &Path) -> Result<Vec<CsvRow>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, h)) if h == CSV_HEADER => {}
        _ => bail!("{}:1: header is not {CSV_HEADER}", origin.display()),
    }
    let mut rows = Vec::new();
    for (i, line) in lines.filter(|(_, l)| !l.trim().is_empty()) {
        let at = format!("{}:{}", origin.display(), i + 1);
        let w: Vec<&str> = line.split(',').collect();
        if w.len() != CSV_COLUMNS {
            bail!("{at}: {} columns, expected {CSV_COLUMNS}", w.len());
        }
        let number = |k: usize| -> Result<Option<f64>> {
            if w[k].is_empty() {
                return Ok(None);
            }
            let column = CSV_HEADER.split(',').nth(k).unwrap_or_default();
            let v: f64 = w[k].parse().with_context(|| format!("{at}: {column}: bad number {:?}", w[k]))?;
            if !v.is_finite() {
                bail!("{at}: {column}: {v} is not a finite number");
            }
            Ok(Some(v))
        };
        let required = |k: usize| -> Result<f64> {
            number(k)?.with_context(|| format!("{at}: {} is empty", CSV_HEADER.split(',').nth(k).unwrap_or_default()))
        };
        let row = CsvRow {
            cell: w[0].into(),
            corner: w[1].into(),
            temp_c: required(2)?,
            vdd: required(3)?,
            worst_delay_ps: number(4)?,
            avg_power_uw: number(5)?,
            pdp_fj: number(6)?,
            input_power_uw: number(7)?,
            total_power_uw: number(8)?,
            total_pdp_fj: number(9)?,
            status: w[10].into(),
        };
        if row.cell.is_empty() || row.corner.is_empty() {
            bail!("{at}: cell or corner is empty");
        }
        let ok = row.status == "ok";
        if !ok && !row.status.starts_with("FAIL ") {
            bail!("{at}: status {:?} is neither ok nor FAIL <reason>", row.status);
        }
        let figures = [
            ("worst_delay_ps", row.worst_delay_ps),
            ("avg_power_uw", row.avg_power_uw),
            ("pdp_fj", row.pdp_fj),
            ("input_power_uw", row.input_power_uw),
            ("total_power_uw", row.total_power_uw),
            ("total_pdp_fj", row.total_pdp_fj),
        ];
        if let Some((name, _)) = figures.iter().find(|(_, v)| ok && v.is_none()) {
            bail!("{at}: an ok row without {name}");
        }
        let agrees = |name: &str, read: Option<f64>, parts: Option<f64>, scale: f64, tolerance: f64| -> Result<()> {
            match (read, parts) {
                (None, None) => Ok(()),
                (Some(v), Some(p)) if (v - p).abs() <= tolerance * scale => Ok(()),
                (Some(v), Some(p)) => bail!("{at}: {name} {v} does not agree with its parts ({p})"),
                (Some(_), None) => bail!("{at}: {name} without the figures it is made of"),
                (None, Some(_)) => bail!("{at}: {name} is empty beside the figures it is made of"),
            }
        };
        let sum = row.avg_power_uw.zip(row.input_power_uw).map(|(a, b)| a + b);
        let largest = [row.avg_power_uw, row.input_power_uw, row.total_power_uw]
            .into_iter()
            .flatten()
            .fold(0.0f64, |m, v| m.max(v.abs()));
        agrees("total_power_uw", row.total_power_uw, sum, largest, SUM_ROUNDING)?;
        let product = |power: Option<f64>| row.worst_delay_ps.zip(power).map(|(d, p)| d * p * 1e-3);
        let pdp = product(row.avg_power_uw);
        agrees("pdp_fj", row.pdp_fj, pdp, pdp.unwrap_or_default().abs(), PRODUCT_ROUNDING)?;
        let total_pdp = product(row.total_power_uw);
        agrees("total_pdp_fj", row.total_pdp_fj, total_pdp, total_pdp.unwrap_or_default().abs(), PRODUCT_ROUNDING)?;
        rows.push(row);
    }
    Ok(rows)
}

/// One progress line for a finished point.
pub fn point_line(r: &PointResult) -> String {
    format!(
        "{} {}: {} delay {} ps, power {} uW (inputs {} uW), PDP {} fJ (total {} fJ) ({:.1} s)",
        r.label,
        r.point.name(),
        status_text(&r.status),
        opt(r.worst_delay_s, 1e12),
        opt(r.average_power_w, 1e6),
        opt(r.input_power_w, 1e6),
        opt(r.pdp_j(), 1e15),
        opt(r.total_pdp_j(), 1e15),
        r.seconds
    )
}

/// One line for a timestep check.
pub fn step_line(k: &StepCheck) -> String {
    let tried: Vec<String> = k
        .tried
        .iter()
        .map(|(s, d)| format!("{} ps -> {}", sig4(s * 1e12), d.map_or("-".into(), |d| format!("{} ps", sig4(d * 1e12)))))
        .collect();
    match &k.outcome {
        Ok(change) => format!(
            "timestep {}: {}; halving changes the worst delay by {:.3} %; sweep step {} ps",
            k.label,
            tried.join(", "),
            100.0 * change,
            sig4(k.chosen_s.unwrap_or_default() * 1e12)
        ),
        Err(why) => format!("timestep {}: {}; NOT CONVERGED: {why}", k.label, tried.join(", ")),
    }
}

/// The paper the M2 bench follows, cited by its title (../shared/seeds/INDEX.md).
pub const PAPER_TITLE: &str = "Hybrid-CMOS full adder (DCVSL XOR-XNOR, CPL sum, TG carry)";

/// Table 1 of [`PAPER_TITLE`] (1.8 V, 50 MHz): name, power uW, delay ps, PDP fJ, devices.
/// Each adder is named in the paper's words: the three it compares with as its section 1
/// describes them (Fig. 1 (a), (b), (c)), its own as section 3 does.
const PAPER_TABLE_1: [(&str, f64, f64, f64, u32); 4] = [
    ("complementary pass-transistor and transmission-gate logic (section 1, Fig. 1 (a))", 23.5, 445.0, 10.46, 26),
    ("branch-based logic and pass-transistor, BBL-PT (section 1, Fig. 1 (b))", 19.8, 493.0, 9.76, 23),
    ("pass-transistor and static CMOS logic (section 1, Fig. 1 (c))", 26.4, 528.0, 13.94, 24),
    ("proposed DCVSL-CPL-TG (section 3; our fa16_1)", 14.6, 426.0, 6.22, 16),
];

/// The ripple-carry chain document beside this report (blocks/chains/table.py writes it).
const CHAINS_DOC: &str = "m2_chains.md";
/// The chain table's markers; blocks/chains/table.py writes the same table between the same
/// markers in this report and in CHAINS_DOC, so a later `make blocks-refresh` refreshes both.
const CHAIN_TABLE_BEGIN: &str = "<!-- chain table: begin (blocks/chains/table.py) -->";
const CHAIN_TABLE_END: &str = "<!-- chain table: end -->";

/// The section pointing at the 4- and 8-bit chains, carrying the chain table as it stands in
/// `chains_doc` (the text of CHAINS_DOC, if present).
fn chain_section(chains_doc: Option<&str>) -> String {
    let table = chains_doc
        .and_then(|d| d.split_once(CHAIN_TABLE_BEGIN))
        .and_then(|(_, rest)| rest.split_once(CHAIN_TABLE_END))
        .map(|(table, _)| table.trim_matches('\n').to_string())
        .unwrap_or_else(|| format!("(no chain table yet: run `make blocks-refresh`, which writes {CHAINS_DOC})"));
    format!(
        "## Ripple-carry chains (4 and 8 bits, routed by OpenROAD)\n\n\
         Each full adder in 4- and 8-bit ripple-carry chains, placed and routed, signed off and simulated after routing \
         (blocks/chains/, `make chains`). How it is run, OpenSTA against the simulation and the times: [{CHAINS_DOC}]({CHAINS_DOC}). \
         \"CIN->COUT\" is the slower edge of the post-route (RC) simulation; per bit = (8-bit - 4-bit) / 4; area is the cells' area.\n\n\
         {CHAIN_TABLE_BEGIN}\n{table}\n{CHAIN_TABLE_END}\n"
    )
}

/// A quantity read off a result, in SI units.
type Metric = fn(&PointResult) -> Option<f64>;

/// The report. `out` holds the plots; `report` is where the text goes (for relative links).
pub fn markdown(
    run: &str,
    sources: &[CellSource],
    results: &[PointResult],
    checks: &[StepCheck],
    sizes: &[CellSize],
    out: &Path,
    report: &Path,
) -> Result<String> {
    let mut t = String::new();
    let link = out
        .strip_prefix(report.parent().unwrap_or(Path::new("")))
        .unwrap_or(out)
        .display()
        .to_string();
    writeln!(t, "# M2: our adders beside the kit's on SKY130, both extracted\n")?;
    writeln!(t, "Written by `make adders` (`gatelabs adders`, src/adderbench/); do not edit. Every number: [{link}/sweep.csv]({link}/sweep.csv).\n")?;
    writeln!(t, "Run: {run}\n")?;
    writeln!(t, "## Bench\n")?;
    writeln!(t, "- Every cell Magic-extracted from its GDS with R and C (`extresist`, `cthresh 0`): ours from the generated GDS, the kit's read from the kit GDS.")?;
    writeln!(t, "- Each input: ideal PWL source (10 ps edges) -> two kit `inv_1` in series -> the cell pin. Each output: two kit `inv_1` in series as its load.")?;
    writeln!(t, "- Four sources at the same voltage: the cell alone (its supply power is the cell's), the driver chains into the cell pins, a reference copy of those chains (below), and the loads.")?;
    writeln!(t, "- Pattern: every ordered pair of input vectors (56 transitions for three inputs, 12 for two), one vector per 10 ns slot.")?;
    writeln!(t, "- Worst delay: the largest 50 %-to-50 % delay from a switching cell input pin to an output pin over every transition that switches an output.")?;
    writeln!(t, "- Average power, two figures, each an energy over the transition slots divided by their time: **supply only**, the cell supply's energy alone; **total**, that plus the energy the cell draws through its input pins. PDP: the worst delay times each; the goals use the total.")?;
    writeln!(t, "- Input energy: the driver chains into the cell pins sit on one supply; a copy of every chain, driven by the same ideal source, sits on another with its end left open (the reference load). The input energy is the first supply's energy less the second's: the charge the pins take, the short-circuit energy a pin's slower edge costs its driver, and the charge a pin passes on through a transmission gate to an output and its load (tgmaj_1's COUT is charged from A or CIN, so its drivers pay for it, and that is in the total). Left out, for every cell alike: the drivers' energy into open ends, and the loads' own supply (as before). Chosen over each input's charge times VDD, which needs a rule for charge a pin hands back to its driver (sunk to ground, paid by no driver supply) and misses the driver's short-circuit part; the difference of the two supplies needs neither. Applied the same way to our cells and the kit's.")?;
    writeln!(t, "- FAIL: an output on the wrong side of 20 % / 80 % of VDD at the end of any slot, an expected output edge missing, or a simulation that did not finish; the reason is kept in the CSV.")?;
    writeln!(t, "- A cell that passes inputs through transmission gates shows little supply-only power: its energy is in the input column and the total. tgmaj_1's VPWR biases only its p devices' well, so its supply-only figure is leakage and junction displacement currents, near zero, its sign and size following the time step.")?;
    writeln!(t, "- Sweep: VDD 1.0-1.8 V x -40/27/125 C at tt, plus ss and ff at 1.8 V 27 C. Models: the kit's combined models, as the Liberty flow includes them.\n")?;

    let cells: Vec<(String, String)> = sources.iter().map(|s| (s.name(), s.label())).collect();
    let reference = SweepPoint::reference();
    writeln!(t, "## Goals (tt 1.8 V 27 C)\n")?;
    writeln!(t, "| goal | measured | met |\n|---|---|---|")?;
    let find = |cell: &str| results.iter().find(|r| r.cell == cell && r.point == reference);
    let kit = find("sky130_fd_sc_hd__fa_1");
    let size = |cell: &str| sizes.iter().find(|z| z.cell == cell);
    let area = |cell: &str| size(cell).map(|z| z.area_um2);
    let all_ok = |cell: &str| results.iter().filter(|r| r.cell == cell).all(|r| r.status == Status::Ok);
    let fa16 = find("gatelabs__fa16_1");
    let pdps = |pdp: Metric| fa16.and_then(pdp).zip(kit.and_then(pdp));
    let (measured, met) = match (pdps(PointResult::total_pdp_j), pdps(PointResult::pdp_j)) {
        (Some((ours, theirs)), Some((ours_supply, theirs_supply))) => {
            let correct = all_ok("gatelabs__fa16_1");
            (
                format!(
                    "total PDP {} fJ = {:.2} x fa_1's {} fJ (supply only: {} fJ = {:.2} x fa_1's {} fJ); {}",
                    sig4(ours * 1e15),
                    ours / theirs,
                    sig4(theirs * 1e15),
                    sig4(ours_supply * 1e15),
                    ours_supply / theirs_supply,
                    sig4(theirs_supply * 1e15),
                    if correct { "correct at every point" } else { "FAIL at some point" }
                ),
                if ours <= 0.6 * theirs && correct { "yes" } else { "no" },
            )
        }
        _ => ("not measured (fa16_1 or kit fa_1 missing or FAIL at this point)".into(), "-"),
    };
    writeln!(t, "| fa16_1 PDP <= 0.6 x kit fa_1 (total: supply + inputs), correct at every sweep point | {measured} | {met} |")?;
    let fa28 = find("gatelabs__fa28_1");
    let (measured, met) = match (fa28.and_then(|r| r.worst_delay_s), kit.and_then(|r| r.worst_delay_s), area("gatelabs__fa28_1"), area("sky130_fd_sc_hd__fa_1")) {
        (Some(ours), Some(theirs), Some(a_ours), Some(a_kit)) => (
            format!("delay {} ps vs {} ps ({:+.1} %); area {} vs {} um^2", sig4(ours * 1e12), sig4(theirs * 1e12), 100.0 * (ours / theirs - 1.0), sig4(a_ours), sig4(a_kit)),
            if ours <= 1.05 * theirs && a_ours <= a_kit { "yes" } else { "no" },
        ),
        _ => ("not measured (fa28_1 or kit fa_1 missing or FAIL at this point)".into(), "-"),
    };
    writeln!(t, "| fa28_1 worst delay within 5 % of kit fa_1 at no more area | {measured} | {met} |\n")?;
    writeln!(t, "Area against the kit's sites for the same function (fa16_1 <= 16, fa28_1 <= 16, fa28_2 <= 18, ha_1 <= 10, xnx8_1 <= 7), each miss with its cause, and the devices each cell needed to switch at ss -40 C: [docs/m2_cells.md](m2_cells.md).\n")?;

    let header = |t: &mut String| -> Result<()> {
        writeln!(t, "| corner | T (C) | VDD (V) | {} |", cells.iter().map(|(_, l)| l.as_str()).collect::<Vec<_>>().join(" | "))?;
        writeln!(t, "|---|---|---|{}", "---|".repeat(cells.len()))?;
        Ok(())
    };
    let mut points: Vec<SweepPoint> = Vec::new();
    for r in results {
        if !points.contains(&r.point) {
            points.push(r.point);
        }
    }
    let metrics: [(&str, Metric, f64); 6] = [
        ("Worst-case delay (ps)", |r| r.worst_delay_s, 1e12),
        ("Average power, cell supply only (uW)", |r| r.average_power_w, 1e6),
        ("Average power drawn through the input pins (uW)", |r| r.input_power_w, 1e6),
        ("Average power, total: supply + inputs (uW)", PointResult::total_power_w, 1e6),
        ("PDP, cell supply only (fJ)", PointResult::pdp_j, 1e15),
        ("PDP, total: supply + inputs (fJ)", PointResult::total_pdp_j, 1e15),
    ];
    for (title, metric, scale) in metrics {
        writeln!(t, "## {title}\n")?;
        header(&mut t)?;
        for p in &points {
            let c = p.corner;
            let mut row = format!("| {} | {} | {:.1} |", c.process.name(), c.temperature_c, c.supply_volts);
            for (cell, _) in &cells {
                let r = results.iter().find(|r| &r.cell == cell && r.point == *p);
                let text = match r {
                    Some(r) if r.status == Status::Ok => opt(metric(r), scale),
                    Some(r) => match metric(r) {
                        Some(v) => format!("FAIL ({})", sig4(v * scale)),
                        None => "FAIL".into(),
                    },
                    None => "-".into(),
                };
                row += &format!(" {text} |");
            }
            writeln!(t, "{row}")?;
        }
        writeln!(t)?;
    }
    writeln!(t, "## At tt 1.8 V 27 C, with area and transistor count\n")?;
    writeln!(t, "| cell | power, supply only (uW) | power, inputs (uW) | power, total (uW) | worst delay (ps) | PDP, supply only (fJ) | PDP, total (fJ) | area (um^2) | transistors | status |\n|---|---|---|---|---|---|---|---|---|---|")?;
    for (cell, label) in &cells {
        let r = find(cell);
        writeln!(
            t,
            "| {label} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            opt(r.and_then(|r| r.average_power_w), 1e6),
            opt(r.and_then(|r| r.input_power_w), 1e6),
            opt(r.and_then(PointResult::total_power_w), 1e6),
            opt(r.and_then(|r| r.worst_delay_s), 1e12),
            opt(r.and_then(PointResult::pdp_j), 1e15),
            opt(r.and_then(PointResult::total_pdp_j), 1e15),
            area(cell).map_or("-".into(), sig4),
            size(cell).map_or("-".into(), |z| z.devices.to_string()),
            r.map_or("-", |r| if r.status == Status::Ok { "ok" } else { "FAIL" }),
        )?;
    }
    writeln!(t, "\nBeside it, as context only, Table 1 of \"{PAPER_TITLE}\" (section 4, Simulation results): 1.8 V, 50 MHz, room temperature. Not SKY130 and not comparable number for number: another process, simulator and testbench sizing; the paper does not say whether its power counts what the input buffers spend on the cell's inputs.\n")?;
    writeln!(t, "| adder (the paper's Table 1) | power (uW) | delay (ps) | PDP (fJ) | transistors |\n|---|---|---|---|---|")?;
    for (name, p, d, pdp, n) in PAPER_TABLE_1 {
        writeln!(t, "| {name} | {p} | {d} | {pdp} | {n} |")?;
    }
    writeln!(t)?;
    writeln!(t, "## Worst transitions at tt 1.8 V 27 C\n")?;
    for (cell, label) in &cells {
        if let Some(arc) = find(cell).and_then(|r| r.worst_arc.as_ref()) {
            writeln!(t, "- {label}: {arc}")?;
        }
    }
    writeln!(t, "\n## Failures\n")?;
    let fails: Vec<&PointResult> = results.iter().filter(|r| r.status != Status::Ok).collect();
    if fails.is_empty() {
        writeln!(t, "None: every cell is correct and settles at every point.")?;
    }
    for r in fails {
        writeln!(t, "- {} at {}: {}", r.label, r.point.name(), status_text(&r.status))?;
    }
    writeln!(t, "\n## Timestep check (tt 1.8 V 27 C, once per cell)\n")?;
    for k in checks {
        writeln!(t, "- {}", step_line(k))?;
    }
    let chains_doc = report.parent().unwrap_or(Path::new("")).join(CHAINS_DOC);
    let chains_text = std::fs::read_to_string(&chains_doc).ok();
    writeln!(t, "\n{}", chain_section(chains_text.as_deref()))?;
    writeln!(t, "## Against VDD\n")?;
    for temp in crate::charz::corner::TEMPERATURES_C {
        let name = super::SweepPoint::new(Process::Tt, temp, 1.8).name();
        let tag = name.split('_').nth(1).unwrap_or_default();
        writeln!(t, "![delay, power and PDP against VDD at {temp} C]({link}/vdd_{tag}.png)\n")?;
    }
    Ok(t)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn chain_section_carries_the_table_of_the_chain_document() {
        let doc = format!("# chains\ntext\n{CHAIN_TABLE_BEGIN}\n| cell |\n|---|\n| fa28_1 |\n{CHAIN_TABLE_END}\nmore\n");
        let s = chain_section(Some(&doc));
        assert!(s.contains(&format!("{CHAIN_TABLE_BEGIN}\n| cell |\n|---|\n| fa28_1 |\n{CHAIN_TABLE_END}\n")), "{s}");
        assert!(s.contains("](m2_chains.md)"));
        assert!(!s.contains("more"));
        let none = chain_section(None);
        assert!(none.contains("no chain table yet") && none.contains(CHAIN_TABLE_BEGIN), "{none}");
        let unmarked = chain_section(Some("# chains without markers\n"));
        assert!(unmarked.contains("no chain table yet"), "{unmarked}");
    }

    #[test]
    fn four_significant_digits() {
        assert_eq!(sig4(123.456), "123.5");
        assert_eq!(sig4(0.012345), "0.01235");
        assert_eq!(sig4(4567.8), "4568");
        assert_eq!(sig4(0.0), "0");
    }

    fn result(cell: &str, delay_ps: f64, supply_uw: f64, input_uw: f64, status: Status) -> PointResult {
        let source = CellSource::parse(cell);
        PointResult {
            cell: source.name(),
            label: source.label(),
            kit: source.is_kit(),
            point: SweepPoint::reference(),
            worst_delay_s: Some(delay_ps * 1e-12),
            worst_arc: None,
            average_power_w: Some(supply_uw * 1e-6),
            input_power_w: Some(input_uw * 1e-6),
            status,
            seconds: 1.0,
        }
    }

    #[test]
    fn csv_round_trip_keeps_fail_reasons_and_both_powers() {
        let r = result("x", 123.4, 2.0, 0.5, Status::Fail("slot 3, Y at 0.9 V".into()));
        let text = csv(&[r]);
        let rows = read_csv(&text, Path::new("s.csv")).unwrap();
        assert_eq!(rows[0].worst_delay_ps, Some(123.4));
        assert_eq!(rows[0].avg_power_uw, Some(2.0));
        assert_eq!(rows[0].pdp_fj, Some(0.2468));
        assert_eq!(rows[0].input_power_uw, Some(0.5));
        assert_eq!(rows[0].total_power_uw, Some(2.5));
        assert_eq!(rows[0].total_pdp_fj, Some(0.3085));
        assert_eq!(rows[0].status, "FAIL slot 3; Y at 0.9 V");
        // A failed run without figures reads back empty.
        let mut empty = result("x", 1.0, 1.0, 1.0, Status::Fail("no waveform".into()));
        (empty.worst_delay_s, empty.average_power_w, empty.input_power_w) = (None, None, None);
        let rows = read_csv(&csv(&[empty]), Path::new("s.csv")).unwrap();
        assert_eq!((rows[0].total_power_uw, rows[0].total_pdp_fj), (None, None));
    }

    #[test]
    fn a_missing_or_garbled_column_names_file_and_line() {
        let good = csv(&[result("x", 123.4, 2.0, 0.5, Status::Ok), result("y", 76.87, 0.25, 3.1, Status::Ok)]);
        assert_eq!(read_csv(&good, Path::new("s.csv")).unwrap().len(), 2);
        let row3 = good.lines().nth(2).unwrap().to_string();
        assert_eq!(row3, "gatelabs__y,tt,27,1.80,76.87,0.2500,0.01922,3.100,3.350,0.2575,ok");
        let damaged = |with: &str| format!("{}{with}\n", good.lines().take(2).map(|l| format!("{l}\n")).collect::<String>());
        let cases = [
            // A column gone (the input power), a column added.
            (row3.replacen(",3.100,", ",", 1), "10 columns, expected 11"),
            (row3.replacen(",ok", ",x,ok", 1), "12 columns, expected 11"),
            // A garbled number, an empty one in an ok row, an infinite one, an empty temperature.
            (row3.replacen(",3.100,", ",3.1OO,", 1), "input_power_uw: bad number"),
            (row3.replacen(",3.100,", ",,", 1), "an ok row without input_power_uw"),
            (row3.replacen(",76.87,", ",inf,", 1), "not a finite number"),
            (row3.replacen(",tt,27,", ",tt,,", 1), "temp_c is empty"),
            // A total that is not the sum of its parts, a PDP not the product.
            (row3.replacen(",3.350,", ",6.700,", 1), "total_power_uw 6.7 does not agree"),
            (row3.replacen(",0.2575,", ",0.5150,", 1), "total_pdp_fj 0.515 does not agree"),
            (row3.replacen(",0.01922,", ",0.03844,", 1), "pdp_fj 0.03844 does not agree"),
            // A status that is neither.
            (row3.replacen(",ok", ",fine", 1), "neither ok nor FAIL"),
        ];
        for (row, says) in cases {
            assert_ne!(row, row3, "the damage applies: {says}");
            let e = format!("{:#}", read_csv(&damaged(&row), Path::new("s.csv")).unwrap_err());
            assert!(e.starts_with("s.csv:3: ") && e.contains(says), "{says}: {e}");
        }
        let bad = read_csv(&format!("{CSV_HEADER}\na,b,c\n"), Path::new("s.csv")).unwrap_err();
        assert!(format!("{bad:#}").contains("s.csv:2"));
        let old = read_csv("cell,corner,temp_c,vdd,worst_delay_ps,avg_power_uw,pdp_fj,status\n", Path::new("s.csv")).unwrap_err();
        assert!(format!("{old:#}").contains("s.csv:1: header"));
    }

    #[test]
    fn utc_minutes_from_known_times() {
        let at = |s: u64| utc_minute(std::time::UNIX_EPOCH + std::time::Duration::from_secs(s));
        assert_eq!(at(0), "1970-01-01 00:00 UTC");
        assert_eq!(at(951_782_400), "2000-02-29 00:00 UTC");
        assert_eq!(at(1_700_000_000), "2023-11-14 22:13 UTC");
    }

    /// The goal row of fa16_1's PDP in a report of kit fa_1 and fa16_1.
    fn pdp_goal(fa16: PointResult, kit: PointResult) -> String {
        let sources = [CellSource::parse("sky130_fd_sc_hd__fa_1"), CellSource::parse("cells/fa16_1")];
        let t = markdown("test", &sources, &[kit, fa16], &[], &[], Path::new("build/m2"), Path::new("build/m2.md")).unwrap();
        t.lines().find(|l| l.starts_with("| fa16_1 PDP")).unwrap().to_string()
    }

    #[test]
    fn the_pdp_goal_is_judged_on_the_total_in_either_order() {
        let kit = || result("sky130_fd_sc_hd__fa_1", 500.0, 2.0, 0.5, Status::Ok);
        // Supply only 0.5 x the kit's, but the inputs make the total 0.8 x: missed.
        let row = pdp_goal(result("cells/fa16_1", 500.0, 1.0, 1.0, Status::Ok), kit());
        assert!(row.ends_with("| no |") && row.contains("= 0.80 x") && row.contains("supply only: 0.5000 fJ = 0.50 x"), "{row}");
        // Supply only 0.8 x, the total 0.5 x: met.
        let row = pdp_goal(result("cells/fa16_1", 500.0, 1.6, -0.35, Status::Ok), kit());
        assert!(row.ends_with("| yes |") && row.contains("= 0.50 x") && row.contains("= 0.80 x"), "{row}");
        // Met on the total but FAIL at a point: missed.
        let row = pdp_goal(result("cells/fa16_1", 500.0, 1.0, 0.2, Status::Fail("x".into())), kit());
        assert!(row.ends_with("| no |") && row.contains("FAIL at some point"), "{row}");
    }
}
