//! The bench's outputs: `sweep.csv` (one row per cell and point, FAIL rows kept with their
//! reason) and the Markdown report (tables per metric, kit cells first, the goals, every
//! failure, the timestep check, the plots and the seed's Table 1 as context).
use super::{PointResult, Status, StepCheck, SweepPoint};
use super::cells::CellSource;
use crate::charz::corner::Process;
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::Path;

/// The CSV header, exactly as the issue names the columns.
pub const CSV_HEADER: &str = "cell,corner,temp_c,vdd,worst_delay_ps,avg_power_uw,pdp_fj,status";

/// A prepared cell's size: area and transistor count of its extracted netlist.
#[derive(Debug, Clone)]
pub struct CellSize {
    pub cell: String,
    pub area_um2: f64,
    pub devices: usize,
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
            "{},{},{},{:.2},{},{},{},{}\n",
            r.cell,
            c.process.name(),
            c.temperature_c,
            c.supply_volts,
            opt(r.worst_delay_s, 1e12),
            opt(r.average_power_w, 1e6),
            opt(r.pdp_j(), 1e15),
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
    pub avg_power_uw: Option<f64>,
    pub pdp_fj: Option<f64>,
    pub status: String,
}

/// Read `sweep.csv` text; errors name the file and line.
pub fn read_csv(text: &str, origin: &Path) -> Result<Vec<CsvRow>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, h)) if h == CSV_HEADER => {}
        _ => bail!("{}:1: header is not {CSV_HEADER}", origin.display()),
    }
    let number = |w: &str, line: usize| -> Result<Option<f64>> {
        if w.is_empty() {
            return Ok(None);
        }
        Ok(Some(w.parse().with_context(|| format!("{}:{line}: bad number {w:?}", origin.display()))?))
    };
    let mut rows = Vec::new();
    for (i, line) in lines.filter(|(_, l)| !l.trim().is_empty()) {
        let at = i + 1;
        let w: Vec<&str> = line.splitn(8, ',').collect();
        if w.len() != 8 {
            bail!("{}:{at}: {} columns, expected 8", origin.display(), w.len());
        }
        rows.push(CsvRow {
            cell: w[0].into(),
            corner: w[1].into(),
            temp_c: number(w[2], at)?.unwrap_or_default(),
            vdd: number(w[3], at)?.unwrap_or_default(),
            worst_delay_ps: number(w[4], at)?,
            avg_power_uw: number(w[5], at)?,
            pdp_fj: number(w[6], at)?,
            status: w[7].into(),
        });
    }
    Ok(rows)
}

/// One progress line for a finished point.
pub fn point_line(r: &PointResult) -> String {
    format!(
        "{} {}: {} delay {} ps, power {} uW, PDP {} fJ ({:.1} s)",
        r.label,
        r.point.name(),
        status_text(&r.status),
        opt(r.worst_delay_s, 1e12),
        opt(r.average_power_w, 1e6),
        opt(r.pdp_j(), 1e15),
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

/// The seed the M2 bench follows, by its file name in the project's reference documents.
pub const SEED_FILE: &str = "../shared/seeds/000_8df99b108cdb47c5.txt";
/// How the documents cite [`SEED_FILE`]: by its title (../shared/seeds/INDEX.md), never its file name.
pub const SEED_TITLE: &str = "Hybrid-CMOS full adder (DCVSL XOR-XNOR, CPL sum, TG carry)";

/// Table 1 of [`SEED_FILE`] (1.8 V, 50 MHz): name, power uW, delay ps, PDP fJ, devices.
const SEED_TABLE_1: [(&str, f64, f64, f64, u32); 4] = [
    ("[1] CPL + TG hybrid", 23.5, 445.0, 10.46, 26),
    ("[6] BBL-PT hybrid", 19.8, 493.0, 9.76, 23),
    ("[7] PT + static CMOS hybrid", 26.4, 528.0, 13.94, 24),
    ("proposed DCVSL-CPL-TG (our fa16_1)", 14.6, 426.0, 6.22, 16),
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
    writeln!(t, "## Bench\n")?;
    writeln!(t, "- Every cell Magic-extracted from its GDS with R and C (`extresist`, `cthresh 0`): ours from the generated GDS, the kit's read from the kit GDS.")?;
    writeln!(t, "- Each input: ideal PWL source (10 ps edges) -> two kit `inv_1` in series -> the cell pin. Each output: two kit `inv_1` in series as its load.")?;
    writeln!(t, "- The cell alone on its own supply (its power is the cell's); drivers and loads on another source at the same voltage.")?;
    writeln!(t, "- Pattern: every ordered pair of input vectors (56 transitions for three inputs, 12 for two), one vector per 10 ns slot.")?;
    writeln!(t, "- Worst delay: the largest 50 %-to-50 % delay from a switching cell input pin to an output pin over every transition that switches an output. Average power: the cell supply's energy over the transition slots divided by their time. PDP: their product.")?;
    writeln!(t, "- FAIL: an output on the wrong side of 20 % / 80 % of VDD at the end of any slot, an expected output edge missing, or a simulation that did not finish; the reason is kept in the CSV.")?;
    writeln!(t, "- The cell supply's power leaves out energy a cell draws through its input pins from the drivers: a cell that passes inputs through transmission gates (tgmaj_1 entirely) shows little supply power for that reason.")?;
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
    let (measured, met) = match (fa16.and_then(PointResult::pdp_j), kit.and_then(PointResult::pdp_j)) {
        (Some(ours), Some(theirs)) => {
            let correct = all_ok("gatelabs__fa16_1");
            (
                format!("PDP {} fJ = {:.2} x fa_1's {} fJ; {}", sig4(ours * 1e15), ours / theirs, sig4(theirs * 1e15),
                    if correct { "correct at every point" } else { "FAIL at some point" }),
                if ours <= 0.6 * theirs && correct { "yes" } else { "no" },
            )
        }
        _ => ("not measured (fa16_1 or kit fa_1 missing or FAIL at this point)".into(), "-"),
    };
    writeln!(t, "| fa16_1 PDP <= 0.6 x kit fa_1, correct at every sweep point | {measured} | {met} |")?;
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
    let metrics: [(&str, Metric, f64); 3] = [
        ("Worst-case delay (ps)", |r| r.worst_delay_s, 1e12),
        ("Average power (uW)", |r| r.average_power_w, 1e6),
        ("PDP (fJ)", PointResult::pdp_j, 1e15),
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
    writeln!(t, "| cell | power (uW) | worst delay (ps) | PDP (fJ) | area (um^2) | transistors | status |\n|---|---|---|---|---|---|---|")?;
    for (cell, label) in &cells {
        let r = find(cell);
        writeln!(
            t,
            "| {label} | {} | {} | {} | {} | {} | {} |",
            opt(r.and_then(|r| r.average_power_w), 1e6),
            opt(r.and_then(|r| r.worst_delay_s), 1e12),
            opt(r.and_then(PointResult::pdp_j), 1e15),
            area(cell).map_or("-".into(), sig4),
            size(cell).map_or("-".into(), |z| z.devices.to_string()),
            r.map_or("-", |r| if r.status == Status::Ok { "ok" } else { "FAIL" }),
        )?;
    }
    writeln!(t, "\nBeside it, as context only, Table 1 of \"{SEED_TITLE}\" (section 4, Simulation results): 1.8 V, 50 MHz, room temperature. Not SKY130 and not comparable number for number: another process, simulator and testbench sizing.\n")?;
    writeln!(t, "| adder (seed Table 1) | power (uW) | delay (ps) | PDP (fJ) | transistors |\n|---|---|---|---|---|")?;
    for (name, p, d, pdp, n) in SEED_TABLE_1 {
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

    #[test]
    fn csv_round_trip_keeps_fail_reasons() {
        let point = SweepPoint::reference();
        let r = PointResult {
            cell: "gatelabs__x".into(),
            label: "x".into(),
            kit: false,
            point,
            worst_delay_s: Some(123.4e-12),
            worst_arc: None,
            average_power_w: Some(2e-6),
            status: Status::Fail("slot 3, Y at 0.9 V".into()),
            seconds: 1.0,
        };
        let text = csv(&[r]);
        let rows = read_csv(&text, Path::new("s.csv")).unwrap();
        assert_eq!(rows[0].worst_delay_ps, Some(123.4));
        assert_eq!(rows[0].pdp_fj, Some(0.2468));
        assert_eq!(rows[0].status, "FAIL slot 3; Y at 0.9 V");
        let bad = read_csv(&format!("{CSV_HEADER}\na,b,c\n"), Path::new("s.csv")).unwrap_err();
        assert!(format!("{bad:#}").contains("s.csv:2"));
    }
}
