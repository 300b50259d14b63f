//! Characterizing cells at corners and writing the libraries: `gatelabs characterize`.
//!
//! Every cell is built and extracted with parasitic C, then one ngspice session per cell
//! and corner runs in parallel (charz's runner: progress bar and one line per job). Cells
//! without plain logic get the pass-gate test instead of arcs. Output, per cell and corner, in
//! the cell's own folder ([`super::cell_libs`]): `cells/<cell>/<cell>__<corner>.lib`, pins
//! sorted by name and numbers printed with five significant digits, so a regenerated file
//! compares equal to the committed one on the same machine; `<cell>__<corner>.passgate.json`
//! for cells without plain logic; and, when tt and ss are there, the datasheet. No other
//! cell's files are touched; `gatelabs liberty-merge` makes the per-corner libraries.
//! A cell that does not build is skipped with a notice, a job that fails removes that cell's
//! file at that corner with a notice, and the other cells' files are still written; the run
//! then ends with an error ([`Shortfall`]: `characterize: INCOMPLETE`, how many cells, jobs and
//! datasheets failed and which cell at which corner, and that the files written are left as
//! they are), so the command exits non-zero whenever anything is missing.
use super::cell::{prepare, CellView, PreparedCell};
use super::passgate::{self, PassGateReport};
use crate::charz::corner::Corner;
use super::cell_libs;
use crate::charz::liberty::library_text_named;
use crate::charz::runner::{all_jobs, characterize_all, totals, JobOutcome};
use crate::charz::table::TableSize;
use crate::charz::CharOptions;
use anyhow::{bail, Result};
use rayon::prelude::*;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// `gatelabs characterize`.
#[derive(Debug, Clone, clap::Args)]
pub struct CharacterizeArgs {
    /// Cell folders (cells/<cell>)
    pub cells: Vec<PathBuf>,
    /// Corners: full names (tt_027C_1v80) or process names; `tt` is tt_027C_1v80 and `ss` is
    /// ss_125C_1v60 (the datasheet corners), `ff` every ff corner. Default: tt,ss.
    #[arg(long, conflicts_with = "all_corners")]
    pub corners: Option<String>,
    /// All nine corners (ff/tt/ss at -40/27/125 C).
    #[arg(long)]
    pub all_corners: bool,
    /// Write the cells' Liberty files and pass-gate reports into <out>/<cell>/ instead of
    /// each cell's own folder.
    #[arg(long)]
    pub out: Option<PathBuf>,
    /// Build folder (views in <build>/cells, extraction and ngspice runs in <build>/views).
    #[arg(long, default_value = "build")]
    pub build: PathBuf,
    /// 3x3 tables instead of the 7x7 production tables (quick looks only).
    #[arg(long)]
    pub quick: bool,
    /// Do not rewrite cells/<cell>/<cell>.md and .png.
    #[arg(long)]
    pub no_datasheets: bool,
}

/// The corners `args` ask for.
pub fn selected_corners(args: &CharacterizeArgs) -> Result<Vec<Corner>> {
    if args.all_corners {
        Ok(Corner::all())
    } else {
        super::parse_corner_selection(args.corners.as_deref().unwrap_or("tt,ss"))
    }
}

/// Read, build and extract `dirs` in parallel, in the order given. With `skip_failures`,
/// a cell that fails is left out with a printed notice; otherwise the first failure is returned.
pub fn prepare_cells(
    dirs: &[PathBuf],
    build_root: &Path,
    skip_failures: bool,
) -> Result<Vec<PreparedCell>> {
    prepare_or_skip(dirs, build_root, skip_failures).map(|(cells, _)| cells)
}

/// [`prepare_cells`], also returning each skipped folder with why it failed.
fn prepare_or_skip(
    dirs: &[PathBuf],
    build_root: &Path,
    skip_failures: bool,
) -> Result<(Vec<PreparedCell>, Vec<String>)> {
    let work = build_root.join("views");
    let results: Vec<(PathBuf, Result<PreparedCell>)> = dirs
        .par_iter()
        .map(|dir| {
            let r = CellView::load(dir, &work).and_then(|v| prepare(v, build_root));
            (dir.clone(), r)
        })
        .collect();
    let mut cells = Vec::new();
    let mut skipped = Vec::new();
    for (dir, r) in results {
        match r {
            Ok(c) => {
                eprintln!(
                    "prepared {} (build + extraction) in {:.2} s",
                    c.view.short, c.seconds
                );
                cells.push(c)
            }
            Err(e) if skip_failures && crate::tool::infrastructure(&e).is_none() => {
                eprintln!("notice: skipping {}: {e:#}", dir.display());
                skipped.push(dir.display().to_string());
            }
            Err(e) => return Err(e.context(format!("preparing {}", dir.display()))),
        }
    }
    cells.sort_by(|a, b| a.view.name.cmp(&b.view.name));
    Ok((cells, skipped))
}

/// Everything one characterization produced.
pub struct Characterized {
    pub outcomes: Vec<JobOutcome>,
    pub passgate: Vec<PassGateReport>,
    /// Wall time of the ngspice phase (characterization and pass-gate tests), s.
    pub seconds: f64,
}

/// Characterize `cells` at `corners` in parallel: charz jobs, then the pass-gate tests.
pub fn characterize_cells(
    cells: &[PreparedCell],
    corners: &[Corner],
    options: &CharOptions,
) -> Result<Characterized> {
    let start = Instant::now();
    let mut specs: Vec<_> = cells.iter().map(PreparedCell::spec).collect();
    specs.extend(cells.iter().filter_map(PreparedCell::complement_spec));
    let all = characterize_all(&all_jobs(&specs, corners), options)?;
    let outcomes = merge_complements(cells, all);
    let pass_jobs: Vec<(&PreparedCell, Corner)> = cells
        .iter()
        .filter(|c| !c.view.logic.is_plain())
        .flat_map(|c| corners.iter().map(move |k| (c, *k)))
        .collect();
    let passgate: Vec<Result<Vec<PassGateReport>>> = pass_jobs
        .par_iter()
        .map(|(c, k)| {
            let r = passgate::test_cell(c, k, &options.work_dir);
            if let Ok(reports) = &r {
                for p in reports {
                    eprintln!(
                        "{} {}: pass-gate test {}->{} in {:.2} s",
                        c.view.short,
                        k.name(),
                        p.path.input,
                        p.path.output,
                        p.seconds
                    );
                }
            }
            r
        })
        .collect();
    let passgate: Vec<PassGateReport> = passgate.into_iter().collect::<Result<Vec<_>>>()?.concat();
    Ok(Characterized {
        outcomes,
        passgate,
        seconds: start.elapsed().as_secs_f64(),
    })
}

/// Fold the complement-pin jobs (`<cell>__complements`) into their cells' outcomes: their
/// input capacitance for the complement pins, input pins sorted by name.
fn merge_complements(cells: &[PreparedCell], all: Vec<JobOutcome>) -> Vec<JobOutcome> {
    let (extra, mut main): (Vec<JobOutcome>, Vec<JobOutcome>) = all
        .into_iter()
        .partition(|o| o.cell.ends_with("__complements"));
    for o in &mut main {
        let Some(cell) = cells.iter().find(|c| c.view.name == o.cell) else {
            continue;
        };
        let name = format!("{}__complements", o.cell);
        let Some(x) = extra
            .iter()
            .find(|x| x.cell == name && x.corner == o.corner)
        else {
            continue;
        };
        o.seconds += x.seconds;
        match (&mut o.result, &x.result) {
            (Ok(c), Ok(xc)) => {
                for comp in &cell.view.logic.complements {
                    if let Some(cap) = xc.input_caps.iter().find(|k| k.pin == comp.pin) {
                        c.input_caps.push(cap.clone());
                    }
                }
                c.input_caps.sort_by(|a, b| a.pin.cmp(&b.pin));
                c.timing.wall_seconds += xc.timing.wall_seconds;
                c.timing.analysis_seconds += xc.timing.analysis_seconds;
                c.timing.elapsed_seconds += xc.timing.elapsed_seconds;
                c.timing.simulations += xc.timing.simulations;
            }
            (Ok(_), Err(e)) => {
                o.result = Err(anyhow::anyhow!("complement pins of {}: {e:#}", o.cell))
            }
            _ => {}
        }
    }
    main
}

/// Folder a cell's Liberty files go to: `<out>/<cell>`, or the cell's own folder without `out`.
pub fn cell_out_dir(cell: &PreparedCell, out: Option<&Path>) -> PathBuf {
    match out {
        Some(root) => root.join(&cell.view.short),
        None => cell.view.sources.dir.clone(),
    }
}

/// Write each cell's Liberty file (and pass-gate report) per corner into its folder
/// ([`cell_out_dir`]), touching no other cell's files. A cell whose job at a corner is absent
/// (it failed) loses its file there, so that no stale numbers outlive a failed run; the
/// merge then names it. Fails if an outcome present failed.
pub fn write_outputs(
    out: Option<&Path>,
    cells: &[PreparedCell],
    corners: &[Corner],
    done: &Characterized,
) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    for cell in cells {
        let dir = cell_out_dir(cell, out);
        std::fs::create_dir_all(&dir)?;
        let overrides = cell.view.pin_overrides();
        let spec = cell.spec();
        if spec.supplies.low_power.is_some() {
            // A level shifter's files are per low supply; a file of the corner alone (as
            // written before they were) would hold numbers of VDDL = VPWR only.
            for corner in corners {
                let stale = cell_libs::library_path(&dir, &corner.without_low_volts());
                if stale.is_file() {
                    std::fs::remove_file(&stale)?;
                    eprintln!("notice: removed {} (a level shifter's Liberty is per VDDL)", stale.display());
                }
            }
        }
        for corner in &spec.corners(corners) {
            let path = cell_libs::library_path(&dir, corner);
            let Some(o) = done.outcomes.iter().find(|o| o.cell == cell.view.name && o.corner == *corner) else {
                if path.is_file() {
                    std::fs::remove_file(&path)?;
                    eprintln!("notice: removed {} (its job failed)", path.display());
                }
                continue;
            };
            let c = o
                .result
                .as_ref()
                .map_err(|e| anyhow::anyhow!("{} {}: {e:#}", o.cell, o.corner.name()))?;
            let name = cell_libs::library_name(&cell.view.short, corner);
            std::fs::write(&path, library_text_named(&name, corner, std::slice::from_ref(c), &overrides)?)?;
            written.push(path);
            if !cell.view.logic.is_plain() {
                written.push(passgate::write_reports(&dir, corner, &done.passgate)?);
            }
        }
    }
    Ok(written)
}

/// Characterization options for production libraries under `build_root`.
pub fn production_options(build_root: &Path, quick: bool) -> CharOptions {
    let size = if quick {
        TableSize::Reduced3x3
    } else {
        TableSize::Production7x7
    };
    CharOptions::new(size, &build_root.join("views").join("charz"))
}

/// What a `characterize` run left undone. The run still writes every file it can; then
/// [`Shortfall::verdict`] turns anything here into the command's error, so that it exits
/// non-zero.
#[derive(Debug, Default, Clone, PartialEq)]
pub struct Shortfall {
    /// Cell folders given, and those that could not be read, built or extracted.
    pub cells_given: usize,
    pub cells_skipped: Vec<String>,
    /// Jobs run, and those that failed (`<cell> <corner>`).
    pub jobs_run: usize,
    pub jobs_failed: Vec<String>,
    /// Cells whose datasheet could not be written.
    pub datasheets_failed: Vec<String>,
}

impl Shortfall {
    /// The cells skipped (of `cells_given`) and the failed jobs among `outcomes`.
    pub fn new(cells_given: usize, cells_skipped: Vec<String>, outcomes: &[JobOutcome]) -> Shortfall {
        Shortfall {
            cells_given,
            cells_skipped,
            jobs_run: outcomes.len(),
            jobs_failed: outcomes
                .iter()
                .filter(|o| o.result.is_err())
                .map(|o| format!("{} {}", o.cell, o.corner.name()))
                .collect(),
            datasheets_failed: Vec::new(),
        }
    }

    /// Ok when nothing is missing; otherwise the error the command ends with: what failed,
    /// and that the `written` files (each printed as `wrote <path>`) are left as they are.
    pub fn verdict(&self, written: &[PathBuf]) -> Result<()> {
        let what = [
            (&self.cells_skipped, format!("{} of {} cells could not be built and extracted", self.cells_skipped.len(), self.cells_given)),
            (&self.jobs_failed, format!("{} of {} jobs failed", self.jobs_failed.len(), self.jobs_run)),
            (&self.datasheets_failed, format!("{} datasheets could not be written", self.datasheets_failed.len())),
        ];
        let parts: Vec<String> = what
            .iter()
            .filter(|(names, _)| !names.is_empty())
            .map(|(names, count)| format!("{count} ({})", names.join(", ")))
            .collect();
        if parts.is_empty() {
            return Ok(());
        }
        let files = match written.len() {
            0 => "no file was written".to_string(),
            n => format!("the {n} files written (the `wrote` lines above) are left as they are"),
        };
        bail!("characterize: INCOMPLETE: {}; see the notices above; {files}", parts.join("; "))
    }
}

/// The `characterize` command. Exits with an error ([`Shortfall::verdict`]) when a cell, a job
/// or a datasheet failed, after writing what did not.
pub fn run_command(args: &CharacterizeArgs) -> Result<()> {
    let start = Instant::now();
    let corners = selected_corners(args)?;
    if args.cells.is_empty() {
        bail!("no cells given");
    }
    let (cells, skipped) = prepare_or_skip(&args.cells, &args.build, true)?;
    if cells.is_empty() {
        return Shortfall::new(args.cells.len(), skipped, &[]).verdict(&[]);
    }
    let prep_s = start.elapsed().as_secs_f64();
    eprintln!(
        "characterizing {} cells ({}) at {} corners on {} threads",
        cells.len(),
        cells
            .iter()
            .map(|c| c.view.short.as_str())
            .collect::<Vec<_>>()
            .join(", "),
        corners.len(),
        rayon::current_num_threads()
    );
    let options = production_options(&args.build, args.quick);
    let mut done = characterize_cells(&cells, &corners, &options)?;
    eprintln!("{}", totals(&done.outcomes));
    let mut shortfall = Shortfall::new(args.cells.len(), skipped, &done.outcomes);
    // A job that fails leaves its cell out of that corner's library only, with a notice.
    for o in done.outcomes.iter().filter(|o| o.result.is_err()) {
        eprintln!("notice: {}; that cell keeps no Liberty file at that corner", o.summary());
    }
    done.outcomes.retain(|o| o.result.is_ok());
    if done.outcomes.is_empty() {
        shortfall.verdict(&[])?;
        bail!("no job ran");
    }
    let mut written = write_outputs(args.out.as_deref(), &cells, &corners, &done)?;
    for path in &written {
        println!("wrote {}", path.display());
    }
    if !args.no_datasheets {
        for c in &cells {
            let dir = cell_out_dir(c, args.out.as_deref());
            if !c.spec().corners(&super::datasheet_corners()).iter().all(|k| cell_libs::library_path(&dir, k).is_file()) {
                continue;
            }
            match super::datasheet::write(c, &dir) {
                Ok(path) => {
                    println!("wrote {}", path.display());
                    written.push(path);
                }
                Err(e) => {
                    eprintln!("notice: no datasheet for {}: {e:#}", c.view.short);
                    shortfall.datasheets_failed.push(c.view.short.clone());
                }
            }
        }
    }
    eprintln!(
        "characterize: {:.1} s total ({:.1} s build and extraction, {:.1} s ngspice phase)",
        start.elapsed().as_secs_f64(),
        prep_s,
        done.seconds
    );
    shortfall.verdict(&written)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::charz::corner::Process;

    fn failed(cell: &str, corner: Corner) -> JobOutcome {
        JobOutcome { cell: cell.into(), corner, seconds: 0.5, result: Err(anyhow::anyhow!("ngspice exited with status 1")) }
    }

    #[test]
    fn a_run_with_nothing_missing_passes() {
        assert!(Shortfall::new(2, Vec::new(), &[]).verdict(&[PathBuf::from("a.lib")]).is_ok());
    }

    #[test]
    fn a_failed_job_fails_the_run_naming_cell_and_corner_and_the_files_left() {
        let tt = Corner::typical();
        let ss = Corner::new(Process::Ss, 125.0);
        let outcomes = [failed("gatelabs__tg_1", ss)];
        let mut shortfall = Shortfall::new(1, Vec::new(), &outcomes);
        // As if two more jobs had run and succeeded (an Ok outcome needs a whole characterization).
        shortfall.jobs_run += 2;
        let written = [PathBuf::from("cells/tg_1/tg_1__tt_027C_1v80.lib"), PathBuf::from("cells/tg_1/tg_1__ff_027C_1v95.lib")];
        let e = format!("{:#}", shortfall.verdict(&written).unwrap_err());
        assert!(e.starts_with("characterize: INCOMPLETE: 1 of 3 jobs failed (gatelabs__tg_1 ss_125C_1v60)"), "{e}");
        assert!(e.contains("the 2 files written (the `wrote` lines above) are left as they are"), "{e}");
        assert!(!e.contains("cells could not"), "{e}");
        // Two failures, in the order the jobs ran, and nothing written.
        let outcomes = [failed("gatelabs__tg_1", ss), failed("gatelabs__ha_1", tt)];
        let e = format!("{:#}", Shortfall::new(2, Vec::new(), &outcomes).verdict(&[]).unwrap_err());
        assert!(e.contains("2 of 2 jobs failed (gatelabs__tg_1 ss_125C_1v60, gatelabs__ha_1 tt_027C_1v80)"), "{e}");
        assert!(e.ends_with("no file was written"), "{e}");
    }

    #[test]
    fn a_skipped_cell_or_datasheet_fails_the_run() {
        let e = format!("{:#}", Shortfall::new(3, vec!["cells/bad".into()], &[]).verdict(&[PathBuf::from("x.lib")]).unwrap_err());
        assert!(e.contains("INCOMPLETE: 1 of 3 cells could not be built and extracted (cells/bad)"), "{e}");
        assert!(!e.contains("jobs failed"), "{e}");
        let shortfall = Shortfall { datasheets_failed: vec!["fa16_1".into()], ..Shortfall::new(1, Vec::new(), &[]) };
        let e = format!("{:#}", shortfall.verdict(&[]).unwrap_err());
        assert!(e.contains("INCOMPLETE: 1 datasheets could not be written (fa16_1)"), "{e}");
    }
}
