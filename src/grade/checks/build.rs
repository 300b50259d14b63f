//! `build`: turn the submission into a GDS whose top cell is the lab's cell. A symbolic
//! source goes through the project's builder, a `.mag` through Magic (read, `gds write`),
//! a `.gds` is read as handed in. Parse errors name the file and line; so does every
//! device of the lab the strips miss, lack or size out of range.
use super::{BuiltLayout, Check, Context, Outcome};
use crate::grade::flat_gds::GdsFile;
use crate::grade::submission::Source;
use crate::device_list::ListedDevice;
use crate::tool::{self, ToolError};
use crate::{build, write};
use std::path::{Path, PathBuf};

pub struct Build;

impl Check for Build {
    fn name(&self) -> &'static str {
        "build"
    }

    fn run(&self, ctx: &mut Context) -> Result<Outcome, ToolError> {
        let warnings = ctx.submission.warnings.iter().map(|w| format!("warning: {w}"));
        Ok(build(ctx)?.with_details(warnings.collect::<Vec<_>>()))
    }
}

fn build(ctx: &mut Context) -> Result<Outcome, ToolError> {
    let source = match &ctx.submission.source {
        Ok(source) => source.clone(),
        Err(problem) => return Ok(Outcome::fail(problem.clone())),
    };
    let made = match &source {
        Source::Symbolic { sym, route } => from_symbolic(sym, route, &ctx.lab.devices, &ctx.work_dir),
        Source::Mag(mag) => mag_to_gds(mag, &ctx.lab.cell, &ctx.work_dir)?,
        Source::Gds(gds) => std::path::absolute(gds).map_err(|e| format!("{}: {e}", gds.display())),
    };
    Ok(check_built(ctx, &source, made))
}

/// The outcome of `build` once the source was turned into a GDS (or not).
fn check_built(ctx: &mut Context, source: &Source, made: Result<PathBuf, String>) -> Outcome {
    let gds = match made {
        Ok(gds) => gds,
        Err(problem) => {
            // A problem of several lines (every device the strips lack): the first is the reason.
            let mut lines = problem.lines().map(String::from);
            return Outcome::fail(lines.next().unwrap_or_default()).with_details(lines);
        }
    };
    let file = match GdsFile::read(&gds) {
        Ok(file) => file,
        Err(e) => return Outcome::fail(format!("{e:#}")),
    };
    let cell = &ctx.lab.cell;
    let shown = source.main_file().file_name().unwrap_or_default().to_string_lossy().into_owned();
    let handed_in = source.main_file().display();
    if !file.has_cell(cell) {
        let tops = file.top_cells();
        let found = if tops.is_empty() { "no cell at all".to_string() } else { tops.join(", ") };
        return Outcome::fail(format!("{handed_in}: top cell is {found}; the lab expects `{cell}`"));
    }
    match file.flatten(cell) {
        Ok(flat) if flat.boxes.is_empty() => return Outcome::fail(format!("{handed_in}: cell `{cell}` draws nothing")),
        Ok(_) => {}
        Err(e) => return Outcome::fail(format!("{handed_in}: {e:#}")),
    }
    ctx.layout = Some(BuiltLayout { gds: gds.clone(), top: cell.clone() });
    let how = match source {
        Source::Symbolic { .. } => "built from",
        Source::Mag(_) => "converted by Magic from",
        Source::Gds(_) => "read from",
    };
    Outcome::pass(format!("{cell} {how} {shown}")).with_file(gds)
}

/// Builds the symbolic source, its strips checked against the lab's `devices` (whatever
/// the source's own `device` lines say), and writes `<work>/<cell>.gds`. The builder's work
/// is bounded by counts (the source's size limit, the routers' rip-up, negotiation and pass
/// counts), so it is simply run.
fn from_symbolic(sym: &Path, route: &Path, devices: &[ListedDevice], work: &Path) -> Result<PathBuf, String> {
    let built = build::build_listed(sym, route, Some(devices)).map_err(|e| format!("{e:#}"))?;
    let gds = work.join(format!("{}.gds", built.layout.name));
    let bytes = write::gds::to_bytes(&built.layout).map_err(|e| format!("writing GDS: {e:#}"))?;
    write::write_atomic(&gds, &bytes).map_err(|e| format!("writing {}: {e:#}", gds.display()))?;
    std::path::absolute(&gds).map_err(|e| e.to_string())
}

/// Has Magic read `mag` (subcells from its folder) and write it as cell `cell` to
/// `<work>/<cell>.gds`. Magic names a cell after its file, so the top is renamed: a
/// `.mag` is graded whatever its file name. The outer error stops the grading; the inner
/// one is the submission's problem.
fn mag_to_gds(mag: &Path, cell: &str, work: &Path) -> Result<Result<PathBuf, String>, ToolError> {
    let mag = match std::path::absolute(mag) {
        Ok(mag) => mag,
        Err(e) => return Ok(Err(format!("{}: {e}", mag.display()))),
    };
    let (script, gds) = match mag_script(&mag, cell, work) {
        Ok(made) => made,
        Err(problem) => return Ok(Err(problem)),
    };
    let rc = tool::magicrc();
    let args = ["-dnull", "-noconsole", "-rcfile", rc.to_str().unwrap_or_default(), script.to_str().unwrap_or_default()];
    let work = script.parent().unwrap_or(work);
    let log = tool::run("magic", &args, work)?.text();
    let _ = std::fs::write(work.join("mag_to_gds.log"), &log);
    Ok(read_mag_log(&mag, &log, &gds))
}

/// Writes the Magic script converting `mag` (absolute) into `<work>/<cell>.gds`; returns
/// the script and the GDS it writes, both absolute.
fn mag_script(mag: &Path, cell: &str, work: &Path) -> Result<(PathBuf, PathBuf), String> {
    let stem = mag.file_stem().unwrap_or_default().to_string_lossy().into_owned();
    let folder = mag.parent().unwrap_or(Path::new("/")).to_path_buf();
    std::fs::create_dir_all(work).map_err(|e| format!("{}: {e}", work.display()))?;
    let work = std::path::absolute(work).map_err(|e| e.to_string())?;
    let gds = work.join(format!("{cell}.gds"));
    let rename = if stem == cell { String::new() } else { format!("cellname rename {{{stem}}} {{{cell}}}\n") };
    let _ = std::fs::remove_file(&gds);
    let script = work.join("mag_to_gds.tcl");
    let text = format!(
        "addpath {{{folder}}}\n\
         load {{{stem}}}\n\
         {rename}\
         gds write {{{gds}}}\n\
         puts \"GRADE|written\"\n\
         quit -noprompt\n",
        folder = folder.display(),
        gds = gds.display()
    );
    std::fs::write(&script, text).map_err(|e| format!("{}: {e}", script.display()))?;
    Ok((script, gds))
}

/// What Magic's log says of converting `mag` to `gds`: the GDS, or the problem.
fn read_mag_log(mag: &Path, log: &str, gds: &Path) -> Result<PathBuf, String> {
    let folder = mag.parent().unwrap_or(Path::new("/"));
    if let Some(problem) = log.lines().find(|l| l.contains("format error") || l.starts_with("First line in file must be")) {
        return Err(format!("Magic could not read {}: {}", mag.display(), problem.trim()));
    }
    if let Some(missing) = log.lines().find_map(|l| l.trim().strip_prefix("Failed on cell ")) {
        let missing = missing.trim_end_matches('.');
        return Err(format!(
            "{} uses cell `{missing}`, but Magic found no readable {missing}.mag in {}: hand in every subcell's .mag in the same folder",
            mag.display(),
            folder.display()
        ));
    }
    if let Some(problem) = log.lines().find(|l| l.starts_with("I/O error in writing")) {
        return Err(format!("Magic could not convert {}: {}", mag.display(), problem.trim()));
    }
    if !log.contains("GRADE|written") || !gds.is_file() {
        let tail: Vec<&str> = log.lines().rev().take(8).collect::<Vec<_>>().into_iter().rev().collect();
        return Err(format!("Magic could not convert {}:\n{}", mag.display(), tail.join("\n")));
    }
    Ok(gds.to_path_buf())
}
