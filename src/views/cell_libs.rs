//! A cell's Liberty files and the merged per-corner libraries: `gatelabs liberty-merge`.
//!
//! Each cell folder holds one Liberty file per corner, `cells/<cell>/<cell>__<corner>.lib`: a
//! library named `gatelabs__<cell>__<corner>` with the writer's header (units, thresholds,
//! the corner's operating conditions, the voltage maps and table templates that cell needs)
//! and its one cell group. A level shifter (a VDDL pin in its CDL) has one per corner and
//! low supply instead, `<cell>__<corner>_vddl<volts>.lib` (e.g. `lsup_1__tt_027C_1v80_vddl1v20.lib`,
//! at each VDDL of [`Corner::low_supply_corners`]), and none of the corner alone.
//! Characterizing a cell rewrites only its own files, so work on
//! different cells never touches the same file. Tools that want every cell at a corner
//! (OpenROAD, OpenSTA, the blocks) read the libraries [`merge`] makes from the cell files
//! (`make libs`): `build/lib/gatelabs__<corner>.lib` with every cell of one supply, and per
//! VDDL `build/lib/gatelabs__<corner>_vddl<volts>.lib` with every cell, the level shifters at
//! that VDDL (a design whose low domain runs at 1.2 V reads the `_vddl1v20` library). Each
//! is the header for the union of their supplies and table sizes, then the cell groups sorted
//! by name; the text the writer gives for all cells at once.
//! Cells without plain logic keep their pass-gate report per corner beside
//! (`<cell>__<corner>.passgate.json`). [`split`] takes a merged library apart again
//! (`gatelabs liberty-split`, for libraries made before the cell files).
use super::cell_name;
use crate::charz::corner::Corner;
use crate::charz::liberty::library_header;
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// Where `make libs` writes the merged libraries.
pub const MERGED_DIR: &str = "build/lib";

/// Supplies every library's header maps; any other `voltage_map` is a cell's low-power supply.
const KIT_SUPPLIES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

fn short_name(cell_dir: &Path) -> String {
    cell_dir.file_name().unwrap_or_default().to_string_lossy().into_owned()
}

/// Whether the cell of `cell_dir` is a level shifter: its CDL's `.subckt` line (the
/// schematic, `<cell_dir>/<cell>.cdl`) has the low supply pin VDDL.
pub fn has_low_supply(cell_dir: &Path) -> Result<bool> {
    let short = short_name(cell_dir);
    let cdl = cell_dir.join(format!("{short}.cdl"));
    let text = std::fs::read_to_string(&cdl)
        .with_context(|| format!("reading {} (to tell whether {short} has a low supply)", cdl.display()))?;
    let name = cell_name(&short);
    let pins = text
        .lines()
        .map(|l| l.split_whitespace().collect::<Vec<_>>())
        .find(|w| w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1].eq_ignore_ascii_case(&name))
        .with_context(|| format!("{}: no .subckt {name} line", cdl.display()))?;
    Ok(pins[2..].iter().any(|p| p.eq_ignore_ascii_case(crate::tech::VDDL_NET)))
}

/// The corners of the files `cell_dir` holds for `corners` (taken without their low supply):
/// each at every low supply for a level shifter, else as they are.
pub fn cell_corners(cell_dir: &Path, corners: &[Corner]) -> Result<Vec<Corner>> {
    let base = base_corners(corners);
    Ok(if has_low_supply(cell_dir)? {
        base.iter().flat_map(Corner::low_supply_corners).collect()
    } else {
        base
    })
}

/// `corners` without their low supplies, each once, in order.
fn base_corners(corners: &[Corner]) -> Vec<Corner> {
    let mut out: Vec<Corner> = Vec::new();
    for c in corners.iter().map(|c| c.without_low_volts()) {
        if !out.contains(&c) {
            out.push(c);
        }
    }
    out
}

/// Every corner a library file may be of: the nine, and each at every low supply.
pub fn library_corners() -> Vec<Corner> {
    Corner::all().iter().flat_map(|c| std::iter::once(*c).chain(c.low_supply_corners())).collect()
}

/// `<cell_dir>/<cell>__<corner>.lib`.
pub fn library_path(cell_dir: &Path, corner: &Corner) -> PathBuf {
    cell_dir.join(format!("{}__{}.lib", short_name(cell_dir), corner.name()))
}

/// `<cell_dir>/<cell>__<corner>.passgate.json`.
pub fn passgate_path(cell_dir: &Path, corner: &Corner) -> PathBuf {
    cell_dir.join(format!("{}__{}.passgate.json", short_name(cell_dir), corner.name()))
}

/// Name of the library in a cell's file: `gatelabs__<cell>__<corner>`.
pub fn library_name(short: &str, corner: &Corner) -> String {
    format!("{}__{}", cell_name(short), corner.name())
}

/// One cell group of a library and what a library header must declare for it.
#[derive(Debug, Clone, PartialEq)]
pub struct CellGroup {
    /// `gatelabs__<cell>`.
    pub name: String,
    /// Supplies beyond the kit's four (VDDL), sorted.
    pub low_power: Vec<String>,
    /// Table sizes (slews, loads), sorted.
    pub sizes: Vec<(usize, usize)>,
    /// The group's lines, from `    cell (` to its closing brace.
    pub text: String,
}

/// A library's text taken apart at its cell groups.
struct Parsed {
    name: String,
    low_power: Vec<String>,
    sizes: Vec<(usize, usize)>,
    header: String,
    cells: Vec<(String, String)>,
}

/// The quoted first argument of `line` after `prefix` (`    cell ("x") {` gives `x`).
fn quoted_after<'a>(line: &'a str, prefix: &str) -> Option<&'a str> {
    line.strip_prefix(prefix)?.strip_prefix("(\"")?.split('"').next()
}

/// `(n1, n2)` of a template name `delay_template_<n1>x<n2>`.
fn template_size(name: &str) -> Option<(usize, usize)> {
    let (a, b) = name.strip_prefix("delay_template_")?.split_once('x')?;
    Some((a.parse().ok()?, b.parse().ok()?))
}

fn parse(text: &str, path: &Path) -> Result<Parsed> {
    let at = |n: usize| format!("{} line {}", path.display(), n + 1);
    let mut p = Parsed { name: String::new(), low_power: Vec::new(), sizes: Vec::new(), header: String::new(), cells: Vec::new() };
    let mut closed = false;
    for (n, line) in text.lines().enumerate() {
        if closed {
            if line.trim().is_empty() {
                continue;
            }
            bail!("{}: text after the library's closing brace", at(n));
        }
        if line == "}" {
            closed = true;
            continue;
        }
        if let Some(cell) = quoted_after(line, "    cell ") {
            p.cells.push((cell.to_string(), String::new()));
        }
        if let Some((_, t)) = p.cells.last_mut() {
            t.push_str(line);
            t.push('\n');
            continue;
        }
        if let Some(name) = quoted_after(line, "library ") {
            p.name = name.to_string();
        } else if let Some(supply) = quoted_after(line, "    voltage_map ") {
            if !KIT_SUPPLIES.contains(&supply) {
                p.low_power.push(supply.to_string());
            }
        } else if let Some(template) = quoted_after(line, "    lu_table_template ") {
            p.sizes.push(template_size(template).with_context(|| format!("{}: unknown template {template}", at(n)))?);
        }
        p.header.push_str(line);
        p.header.push('\n');
    }
    if !closed {
        bail!("{}: no closing brace of the library", path.display());
    }
    if p.name.is_empty() {
        bail!("{}: no `library (\"...\")` line", path.display());
    }
    Ok(p)
}

/// Fail unless `header` is what the writer gives for these facts: an edited or stale
/// header would otherwise leak into the merged library.
fn check_header(p: &Parsed, corner: &Corner, path: &Path) -> Result<()> {
    let expected = library_header(&p.name, corner, &p.low_power, &p.sizes)?;
    if p.header == expected {
        return Ok(());
    }
    let lines = p.header.lines().zip(expected.lines()).enumerate();
    match lines.into_iter().find(|(_, (a, b))| a != b) {
        Some((n, (found, want))) => bail!(
            "{} line {}: header is not the writer's for {}: found {found:?}, expected {want:?}",
            path.display(),
            n + 1,
            corner.name()
        ),
        None => bail!(
            "{}: header is not the writer's for {}: {} lines, expected {}",
            path.display(),
            corner.name(),
            p.header.lines().count(),
            expected.lines().count()
        ),
    }
}

/// The library text of one cell file, as the writer gives it for that cell alone.
pub fn cell_library_text(short: &str, corner: &Corner, group: &CellGroup) -> Result<String> {
    let mut t = library_header(&library_name(short, corner), corner, &group.low_power, &group.sizes)?;
    t.push_str(&group.text);
    t.push_str("}\n");
    Ok(t)
}

/// Read `<cell_dir>/<cell>__<corner>.lib`: its header must be the writer's and its one cell
/// group the folder's cell.
pub fn read_cell_library(cell_dir: &Path, corner: &Corner) -> Result<CellGroup> {
    let path = library_path(cell_dir, corner);
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let p = parse(&text, &path)?;
    let short = short_name(cell_dir);
    if p.name != library_name(&short, corner) {
        bail!("{}: library is named {:?}, expected {:?}", path.display(), p.name, library_name(&short, corner));
    }
    check_header(&p, corner, &path)?;
    let name = cell_name(&short);
    match &p.cells[..] {
        [(cell, text)] if *cell == name => Ok(CellGroup { name, low_power: p.low_power, sizes: p.sizes, text: text.clone() }),
        cells => bail!(
            "{}: expected the one cell {name}, found [{}]",
            path.display(),
            cells.iter().map(|c| c.0.as_str()).collect::<Vec<_>>().join(", ")
        ),
    }
}

/// The merged library of `corner` holding `groups` (any order): the writer's header for the
/// union of their supplies and sizes, then the groups sorted by name.
pub fn merged_text(corner: &Corner, groups: &[CellGroup]) -> Result<String> {
    let mut sorted: Vec<&CellGroup> = groups.iter().collect();
    sorted.sort_by(|a, b| a.name.cmp(&b.name));
    if let Some(w) = sorted.windows(2).find(|w| w[0].name == w[1].name) {
        bail!("{} appears twice in the {} library", w[0].name, corner.name());
    }
    let mut low: Vec<String> = groups.iter().flat_map(|g| g.low_power.clone()).collect();
    low.sort();
    low.dedup();
    let mut sizes: Vec<(usize, usize)> = groups.iter().flat_map(|g| g.sizes.clone()).collect();
    sizes.sort();
    sizes.dedup();
    let mut t = library_header(&corner.library_name(), corner, &low, &sizes)?;
    for g in sorted {
        t.push_str(&g.text);
    }
    t.push_str("}\n");
    Ok(t)
}

/// Every cell file `cell_dirs` lack at `corners` ([`cell_corners`]), as paths.
pub fn missing_files(cell_dirs: &[PathBuf], corners: &[Corner]) -> Result<Vec<PathBuf>> {
    let mut missing = Vec::new();
    for d in cell_dirs {
        missing.extend(cell_corners(d, corners)?.iter().map(|c| library_path(d, c)).filter(|p| !p.is_file()));
    }
    Ok(missing)
}

/// Merge the cell files of `cell_dirs` for each of `corners` (taken without their low supply):
/// `<out>/gatelabs__<corner>.lib` with the cells of one supply (none written when every
/// cell is a level shifter), and when a level shifter is among them, for each low supply of
/// the corner `<out>/gatelabs__<corner>_vddl<volts>.lib` with every cell, the shifters at
/// that supply. Every cell must have every file; the missing ones are all named in the error.
pub fn merge(cell_dirs: &[PathBuf], corners: &[Corner], out: &Path) -> Result<Vec<PathBuf>> {
    if cell_dirs.is_empty() {
        bail!("no cell folders to merge");
    }
    let missing = missing_files(cell_dirs, corners)?;
    if !missing.is_empty() {
        bail!(
            "{} cell Liberty files are missing (characterize those cells at those corners, e.g. `make temps`): {}",
            missing.len(),
            missing.iter().map(|p| p.display().to_string()).collect::<Vec<_>>().join(", ")
        );
    }
    let shifters: Vec<&PathBuf> = cell_dirs.iter().filter_map(|d| has_low_supply(d).map(|low| low.then_some(d)).transpose()).collect::<Result<_>>()?;
    let plain: Vec<&PathBuf> = cell_dirs.iter().filter(|d| !shifters.contains(d)).collect();
    std::fs::create_dir_all(out).with_context(|| format!("creating {}", out.display()))?;
    let mut written = Vec::new();
    let mut write = |corner: &Corner, groups: &[CellGroup]| -> Result<()> {
        let path = out.join(corner.library_file_name());
        // Written beside and renamed, so a reader never sees half a library.
        let partial = path.with_extension("lib.partial");
        std::fs::write(&partial, merged_text(corner, groups)?).with_context(|| format!("writing {}", partial.display()))?;
        std::fs::rename(&partial, &path)?;
        written.push(path);
        Ok(())
    };
    for corner in base_corners(corners) {
        let groups: Vec<CellGroup> = plain.iter().map(|d| read_cell_library(d, &corner)).collect::<Result<_>>()?;
        if !groups.is_empty() {
            write(&corner, &groups)?;
        }
        if shifters.is_empty() {
            continue;
        }
        for low in corner.low_supply_corners() {
            let mut all = groups.clone();
            for d in &shifters {
                all.push(read_cell_library(d, &low)?);
            }
            write(&low, &all)?;
        }
    }
    Ok(written)
}

/// Take a merged library of `corner` apart into its cell groups. A group's supplies are the
/// non-kit `voltage_name`s of its pg_pins and its sizes the templates it names (or the
/// header's one size, for a cell without tables); the header must be the writer's for them all.
pub fn split(text: &str, corner: &Corner, path: &Path) -> Result<Vec<CellGroup>> {
    let p = parse(text, path)?;
    if p.name != corner.library_name() {
        bail!("{}: library is named {:?}, expected {:?}", path.display(), p.name, corner.library_name());
    }
    check_header(&p, corner, path)?;
    let mut groups = Vec::new();
    for (name, body) in &p.cells {
        let mut low_power: Vec<String> = body
            .lines()
            .filter_map(|l| l.trim().strip_prefix("voltage_name : \"")?.strip_suffix("\";"))
            .filter(|s| !KIT_SUPPLIES.contains(s))
            .map(str::to_string)
            .collect();
        low_power.sort();
        low_power.dedup();
        let mut sizes: Vec<(usize, usize)> = body
            .split("(\"delay_template_")
            .skip(1)
            .filter_map(|rest| template_size(&format!("delay_template_{}", rest.split('"').next()?)))
            .collect();
        sizes.sort();
        sizes.dedup();
        if sizes.is_empty() {
            match &p.sizes[..] {
                [one] => sizes.push(*one),
                _ => bail!("{}: {name} names no table template and the header has {} sizes; cannot tell its size", path.display(), p.sizes.len()),
            }
        }
        groups.push(CellGroup { name: name.clone(), low_power, sizes, text: body.clone() });
    }
    let rebuilt = merged_text(corner, &groups)?;
    if rebuilt != text {
        bail!("{}: is not in the writer's form (cells unsorted, or a header the cells do not explain); merging its cells back does not give it", path.display());
    }
    Ok(groups)
}

/// `gatelabs liberty-merge`.
#[derive(Debug, Clone, clap::Args)]
pub struct MergeArgs {
    /// Cell folders (cells/<cell>), each holding <cell>__<corner>.lib for every corner (a level
    /// shifter <cell>__<corner>_vddl<volts>.lib for every corner and VDDL)
    pub cells: Vec<PathBuf>,
    /// Folder for the merged libraries gatelabs__<corner>.lib and gatelabs__<corner>_vddl<volts>.lib
    #[arg(long, default_value = MERGED_DIR)]
    pub out: PathBuf,
}

/// The `liberty-merge` command: all nine corners (and every VDDL of each, with level shifters).
pub fn run_merge(args: &MergeArgs) -> Result<()> {
    let written = merge(&args.cells, &Corner::all(), &args.out)?;
    println!("merged {} cells into {} libraries in {}", args.cells.len(), written.len(), args.out.display());
    Ok(())
}

/// `gatelabs liberty-split`.
#[derive(Debug, Clone, clap::Args)]
pub struct SplitArgs {
    /// Merged libraries gatelabs__<corner>.lib (a gatelabs__<corner>.passgate.json beside is split too)
    pub libraries: Vec<PathBuf>,
    /// Folder holding the cell folders
    #[arg(long, default_value = "cells")]
    pub cells: PathBuf,
}

/// The `liberty-split` command: each cell group into `<cells>/<cell>/<cell>__<corner>.lib`,
/// whose cell folder must exist.
pub fn run_split(args: &SplitArgs) -> Result<()> {
    for path in &args.libraries {
        let file = path.file_name().unwrap_or_default().to_string_lossy().into_owned();
        let corner = library_corners()
            .into_iter()
            .find(|c| c.library_file_name() == file)
            .with_context(|| format!("{}: not named gatelabs__<corner>.lib for a known corner", path.display()))?;
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let groups = split(&text, &corner, path)?;
        let reports = super::passgate::read_report_file(&path.with_extension("passgate.json"))?;
        for g in &groups {
            let short = g.name.strip_prefix("gatelabs__").with_context(|| format!("{}: cell {} lacks the gatelabs__ prefix", path.display(), g.name))?;
            let dir = args.cells.join(short);
            if !dir.is_dir() {
                bail!("{}: cell {} has no folder {}", path.display(), g.name, dir.display());
            }
            // A cell of one supply in a library of a low supply goes to its corner's file.
            let corner = if g.low_power.is_empty() { corner.without_low_volts() } else { corner };
            let out = library_path(&dir, &corner);
            std::fs::write(&out, cell_library_text(short, &corner, g)?)?;
            println!("wrote {}", out.display());
            if reports.iter().any(|r| r.cell == g.name) {
                println!("wrote {}", super::passgate::write_reports(&dir, &corner, &reports)?.display());
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn group(name: &str, low: &[&str]) -> CellGroup {
        let text = format!("    cell (\"{name}\") {{\n        area : 1.0;\n        pg_pin (\"VPWR\") {{\n            voltage_name : \"VPWR\";\n        }}\n{}    }}\n",
            low.iter().map(|l| format!("        pg_pin (\"{l}\") {{\n            voltage_name : \"{l}\";\n        }}\n")).collect::<String>());
        CellGroup { name: name.into(), low_power: low.iter().map(|s| s.to_string()).collect(), sizes: vec![(7, 7)], text }
    }

    #[test]
    fn merge_then_split_gives_the_groups_back() {
        let corner = Corner::typical().with_low_volts(1.2);
        let groups = vec![group("gatelabs__b_1", &["VDDL"]), group("gatelabs__a_1", &[])];
        let merged = merged_text(&corner, &groups).unwrap();
        assert!(merged.contains("library (\"gatelabs__tt_027C_1v80_vddl1v20\")"), "{merged}");
        assert!(merged.contains("voltage_map (\"VPWR\", 1.8000);") && merged.contains("voltage_map (\"VDDL\", 1.2000);"), "{merged}");
        assert!(merged.find("gatelabs__a_1").unwrap() < merged.find("gatelabs__b_1").unwrap());
        let back = split(&merged, &corner, Path::new("m.lib")).unwrap();
        assert_eq!(back, vec![groups[1].clone(), groups[0].clone()]);
        let one = cell_library_text("a_1", &Corner::typical(), &back[0]).unwrap();
        assert!(one.contains("library (\"gatelabs__a_1__tt_027C_1v80\")") && !one.contains("VDDL"), "{one}");
        let shifter = cell_library_text("b_1", &corner, &back[1]).unwrap();
        assert!(shifter.contains("library (\"gatelabs__b_1__tt_027C_1v80_vddl1v20\")"), "{shifter}");
        // A level shifter in a library of a corner without VDDL: no voltage to map it to.
        let e = merged_text(&Corner::typical(), &groups).unwrap_err().to_string();
        assert!(e.contains("supply VDDL has no voltage at tt_027C_1v80"), "{e}");
    }

    #[test]
    fn a_cells_corners_come_from_its_cdl() {
        let root = tempfile::tempdir().unwrap();
        let write = |short: &str, pins: &str| {
            let dir = root.path().join(short);
            std::fs::create_dir_all(&dir).unwrap();
            std::fs::write(dir.join(format!("{short}.cdl")), format!("* x\n.SUBCKT gatelabs__{short} {pins}\n.ENDS\n")).unwrap();
            dir
        };
        let (ls, inv) = (write("ls_1", "A VDDL VGND VNB VPWR X"), write("inv_1", "A VGND VNB VPB VPWR Y"));
        assert!(has_low_supply(&ls).unwrap() && !has_low_supply(&inv).unwrap());
        let names = |d: &Path| cell_corners(d, &[Corner::typical(), Corner::new(crate::charz::corner::Process::Ss, 125.0)]).unwrap().iter().map(|c| library_path(d, c).file_name().unwrap().to_string_lossy().into_owned()).collect::<Vec<_>>();
        assert_eq!(names(&inv), ["inv_1__tt_027C_1v80.lib", "inv_1__ss_125C_1v60.lib"]);
        let ls_names = names(&ls);
        assert_eq!(ls_names.len(), 9);
        assert_eq!((ls_names[0].as_str(), ls_names[8].as_str()), ("ls_1__tt_027C_1v80_vddl1v00.lib", "ls_1__ss_125C_1v60_vddl1v60.lib"));
        assert!(has_low_supply(&root.path().join("none_1")).unwrap_err().to_string().contains("none_1.cdl"));
    }

    #[test]
    fn a_changed_header_or_stray_text_is_refused_naming_file_and_line() {
        let corner = Corner::typical();
        let merged = merged_text(&corner, &[group("gatelabs__a_1", &[])]).unwrap();
        let e = split(&merged.replace("nom_voltage : 1.8000", "nom_voltage : 1.7000"), &corner, Path::new("m.lib")).unwrap_err().to_string();
        assert!(e.contains("m.lib line ") && e.contains("nom_voltage"), "{e}");
        let e = split(&format!("{merged}junk\n"), &corner, Path::new("m.lib")).unwrap_err().to_string();
        assert!(e.contains("after the library's closing brace"), "{e}");
        let e = split(&merged, &Corner::new(crate::charz::corner::Process::Ss, 125.0), Path::new("m.lib")).unwrap_err().to_string();
        assert!(e.contains("expected \"gatelabs__ss_125C_1v60\""), "{e}");
    }

    #[test]
    fn a_cell_file_must_hold_its_folders_cell_under_its_own_library_name() {
        let corner = Corner::typical();
        let root = tempfile::tempdir().unwrap();
        let dir = root.path().join("a_1");
        std::fs::create_dir_all(&dir).unwrap();
        let good = cell_library_text("a_1", &corner, &group("gatelabs__a_1", &[])).unwrap();
        std::fs::write(library_path(&dir, &corner), &good).unwrap();
        assert_eq!(read_cell_library(&dir, &corner).unwrap().name, "gatelabs__a_1");
        let other = cell_library_text("a_1", &corner, &group("gatelabs__b_1", &[])).unwrap();
        std::fs::write(library_path(&dir, &corner), other).unwrap();
        let e = read_cell_library(&dir, &corner).unwrap_err().to_string();
        assert!(e.contains("a_1__tt_027C_1v80.lib") && e.contains("expected the one cell gatelabs__a_1, found [gatelabs__b_1]"), "{e}");
        std::fs::write(library_path(&dir, &corner), good.replace("gatelabs__a_1__tt", "gatelabs__tt")).unwrap();
        let e = read_cell_library(&dir, &corner).unwrap_err().to_string();
        assert!(e.contains("library is named \"gatelabs__tt_027C_1v80\""), "{e}");
    }
}
