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
//! A cell that does not build is skipped with a notice; a job that fails removes that cell's
//! file at that corner, with a notice, and the run ends with `INCOMPLETE`.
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
    let work = build_root.join("views");
    let results: Vec<(PathBuf, Result<PreparedCell>)> = dirs
        .par_iter()
        .map(|dir| {
            let r = CellView::load(dir, &work).and_then(|v| prepare(v, build_root));
            (dir.clone(), r)
        })
        .collect();
    let mut cells = Vec::new();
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
                eprintln!("notice: skipping {}: {e:#}", dir.display())
            }
            Err(e) => return Err(e.context(format!("preparing {}", dir.display()))),
        }
    }
    cells.sort_by(|a, b| a.view.name.cmp(&b.view.name));
    Ok(cells)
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

/// The `characterize` command.
pub fn run_command(args: &CharacterizeArgs) -> Result<()> {
    let start = Instant::now();
    let corners = selected_corners(args)?;
    if args.cells.is_empty() {
        bail!("no cells given");
    }
    let cells = prepare_cells(&args.cells, &args.build, true)?;
    if cells.is_empty() {
        bail!(
            "none of the {} cells could be built and extracted",
            args.cells.len()
        );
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
    // A job that fails leaves its cell out of that corner's library only, with a notice.
    let failed: Vec<String> = done.outcomes.iter().filter(|o| o.result.is_err()).map(|o| o.summary()).collect();
    for why in &failed {
        eprintln!("notice: {why}; that cell keeps no Liberty file at that corner");
    }
    done.outcomes.retain(|o| o.result.is_ok());
    if done.outcomes.is_empty() {
        bail!("no job succeeded");
    }
    for path in write_outputs(args.out.as_deref(), &cells, &corners, &done)? {
        println!("wrote {}", path.display());
    }
    if !args.no_datasheets {
        for c in &cells {
            let dir = cell_out_dir(c, args.out.as_deref());
            if !c.spec().corners(&super::datasheet_corners()).iter().all(|k| cell_libs::library_path(&dir, k).is_file()) {
                continue;
            }
            match super::datasheet::write(c, &dir) {
                Ok(path) => println!("wrote {}", path.display()),
                Err(e) => eprintln!("notice: no datasheet for {}: {e:#}", c.view.short),
            }
        }
    }
    if !failed.is_empty() {
        eprintln!("characterize: INCOMPLETE: {} jobs failed (see the notices above)", failed.len());
    }
    eprintln!(
        "characterize: {:.1} s total ({:.1} s build and extraction, {:.1} s ngspice phase)",
        start.elapsed().as_secs_f64(),
        prep_s,
        done.seconds
    );
    Ok(())
}
