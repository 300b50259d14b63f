//! The full sign-off of one library cell: DRC in both decks between kit taps and in an
//! abutment array, extraction, LVS against the cell's schematic (its CDL), and XOR uniqueness
//! against the kit; for a set of cells, also their abutment check. Every stage's time is
//! kept so slow stages show up in CI logs.
use super::{abutment_array, beside_kit_rows, check_abutment, extract, klayout_drc, lvs, magic_drc, tap_wrap, xor_against_kit, AbutCell, DrcReport, LvsReport, XorReport};
use serde::Serialize;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// Results of every sign-off stage of one cell.
#[derive(Debug, Serialize)]
pub struct CellSignoff {
    pub top: String,
    pub drc: Vec<(String, DrcReport)>,
    pub lvs: LvsReport,
    pub xor: XorReport,
    pub stage_seconds: Vec<(String, f64)>,
}

impl CellSignoff {
    pub fn passed(&self) -> bool {
        self.drc.iter().all(|(_, d)| d.is_clean()) && self.lvs.matched && self.xor.equal_kit_cell().is_none()
    }

    /// One line per check, for people.
    pub fn summary(&self) -> String {
        let mut lines = Vec::new();
        for (placement, d) in &self.drc {
            let verdict = if d.is_clean() { "clean (0 errors)".to_string() } else { format!("{} errors\n{}", d.total, d.summary()) };
            lines.push(format!("  {:<28} {}", format!("DRC {placement}"), verdict));
        }
        lines.push(format!("  {:<28} {}", "LVS", self.lvs.summary()));
        let xor = match (&self.xor.closest, self.xor.equal_kit_cell()) {
            (_, Some(kit)) => format!("FAIL: equals kit cell {kit}"),
            (Some(m), None) => format!("unique: closest of {} same-size kit cells is {} ({:.3} um2 XOR)", self.xor.candidates, m.kit_cell, m.area_um2),
            (None, None) => "unique: no kit cell has this size".to_string(),
        };
        lines.push(format!("  {:<28} {}", "XOR vs kit", xor));
        let times: Vec<String> = self.stage_seconds.iter().map(|(s, t)| format!("{s} {t:.1}s")).collect();
        lines.push(format!("  {:<28} {}", "stage times", times.join(", ")));
        lines.join("\n")
    }
}

/// Sign off `top` in `gds` against the CDL `cdl`, writing tool outputs under `out`.
pub fn sign_off(gds: &Path, top: &str, cdl: &Path, out: &Path) -> super::Result<CellSignoff> {
    std::fs::create_dir_all(out).map_err(|e| super::SignoffError::io(out, e))?;
    let mut stage_seconds = Vec::new();
    let mut timed = |name: &str, start: Instant| stage_seconds.push((name.to_string(), start.elapsed().as_secs_f64()));
    let mut drc = Vec::new();
    let mut placements = vec![("between taps", "tapwrap.gds"), ("abutment array", "array.gds")];
    for i in 0.. {
        let Some(&(placement, file)) = placements.get(i) else { break };
        let t = Instant::now();
        let placed_gds = out.join(file);
        let placed = match file {
            "tapwrap.gds" => tap_wrap(gds, top, &placed_gds)?,
            "array.gds" => abutment_array(gds, top, &placed_gds)?,
            _ => beside_kit_rows(gds, top, &placed_gds)?,
        };
        // A multi-height cell's top and bottom edges also meet single-height kit rows.
        if placed.kit_rows > 1 && i == 0 {
            placements.push(("beside kit rows", "kitrows.gds"));
        }
        let dir = out.join(file.trim_end_matches(".gds"));
        drc.push((format!("Magic, {placement}"), magic_drc(&placed.gds, &placed.top, &dir)?));
        drc.push((format!("KLayout, {placement}"), klayout_drc(&placed.gds, &placed.top, &dir)?));
        timed(&format!("DRC {placement}"), t);
    }
    let t = Instant::now();
    let extraction = extract(gds, top, &out.join("extract"))?;
    let lvs = lvs(&extraction.lvs_spice, cdl, top, &out.join("lvs"))?;
    timed("extract+LVS", t);
    let t = Instant::now();
    let xor = xor_against_kit(gds, top)?;
    timed("XOR", t);
    Ok(CellSignoff { top: top.to_string(), drc, lvs, xor, stage_seconds })
}

/// Sign off every cell folder in `cells` (views read from `built/<cell>/`, tool output
/// under `out/<cell>/`) in parallel, print one block per cell, then check their abutment
/// (under `out/abutment/`), and fail if any cell or the abutment fails. A tool that could
/// not be run stops the sign-off with that infrastructure error instead of a FAIL.
pub fn sign_off_cells(cells: &[PathBuf], built: &Path, out: &Path) -> anyhow::Result<()> {
    use rayon::prelude::*;
    let results: Vec<(String, super::Result<CellSignoff>)> = cells
        .par_iter()
        .map(|dir| {
            let src = crate::build::CellSources::new(dir);
            let name = src.short_name.clone();
            let gds = built.join(&name).join(format!("{name}.gds"));
            let top = format!("gatelabs__{name}");
            let r = sign_off(&gds, &top, &src.view("cdl"), &out.join(&name));
            eprintln!("signed off {name}");
            (name, r)
        })
        .collect();
    let mut failed = Vec::new();
    for (name, r) in results {
        match r {
            Ok(report) => {
                println!("{name}: {}\n{}", if report.passed() { "PASS" } else { "FAIL" }, report.summary());
                if !report.passed() {
                    failed.push(name);
                }
            }
            Err(e) if e.infrastructure().is_some() => return Err(e.into()),
            Err(e) => {
                println!("{name}: FAIL\n  {e:#}");
                failed.push(name);
            }
        }
    }
    // Every cell with every other and with the kit's edge profiles (super::abut).
    let abut_cells: Vec<AbutCell> = cells
        .iter()
        .map(|dir| {
            let name = crate::build::CellSources::new(dir).short_name;
            AbutCell { gds: built.join(&name).join(format!("{name}.gds")), top: format!("gatelabs__{name}") }
        })
        .collect();
    eprintln!("checking abutment of {} cells", abut_cells.len());
    match check_abutment(&abut_cells, &out.join("abutment")) {
        Ok(report) => {
            println!("abutment: {}\n{}", if report.passed() { "PASS" } else { "FAIL" }, report.summary());
            if !report.passed() {
                failed.push("abutment".into());
            }
        }
        Err(e) if e.infrastructure().is_some() => return Err(e.into()),
        Err(e) => {
            println!("abutment: FAIL\n  {e:#}");
            failed.push("abutment".into());
        }
    }
    if failed.is_empty() {
        println!("sign-off: all {} cells pass, abutment included", cells.len());
        Ok(())
    } else {
        anyhow::bail!("sign-off failed for: {}", failed.join(", "))
    }
}
