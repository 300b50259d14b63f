//! Building a cell's views from its sources: symbolic source, router script, routers,
//! then GDS, .mag and LEF into an output folder. Nothing is written unless every step
//! before it succeeded.
use crate::device_list::{self, ListedDevice};
use crate::layout::{self, Layout};
use crate::routescript;
use crate::symbolic::{self, SymbolicCell};
use crate::write;
use anyhow::{bail, Context as _};
use std::path::{Path, PathBuf};

/// The sources of one cell in the kit-style tree: `cells/<cell>/<cell>.<view>`.
#[derive(Debug, Clone)]
pub struct CellSources {
    pub short_name: String,
    pub dir: PathBuf,
}

impl CellSources {
    pub fn new(dir: &Path) -> CellSources {
        let short_name = dir.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
        CellSources { short_name, dir: dir.to_path_buf() }
    }
    pub fn view(&self, ext: &str) -> PathBuf {
        self.dir.join(format!("{}.{ext}", self.short_name))
    }

    /// The sources in any folder: `<folder name>.sym` as in `cells/<cell>/`, else the only
    /// `.sym` in it (`my_xnx8_1/xnx8_1.sym`), else the one `.sym` named after its own
    /// `cell` line; its `.route` must sit beside it. An error names the folder when it holds
    /// none of these or several.
    pub fn find(dir: &Path) -> anyhow::Result<CellSources> {
        let named = CellSources::new(dir);
        let chosen = if named.view("sym").is_file() {
            named
        } else {
            let syms = sym_files(dir)?;
            let after_cell: Vec<PathBuf> = syms.iter().filter(|p| is_named_after_its_cell(p)).cloned().collect();
            let pick = match (syms.as_slice(), after_cell.as_slice()) {
                ([], _) => bail!("{} holds no .sym file: a cell folder holds <cell>.sym and <cell>.route", dir.display()),
                ([one], _) | (_, [one]) => one,
                _ => bail!(
                    "{} holds several .sym files ({}): keep one, or name the one to build after the folder ({}.sym)",
                    dir.display(),
                    syms.iter().filter_map(|p| p.file_name()).map(|n| n.to_string_lossy()).collect::<Vec<_>>().join(", "),
                    named.short_name
                ),
            };
            let short_name = pick.file_stem().unwrap_or_default().to_string_lossy().into_owned();
            CellSources { short_name, dir: dir.to_path_buf() }
        };
        let route = chosen.view("route");
        if !route.is_file() {
            bail!("{} has no router script {} beside it", chosen.view("sym").display(), route.display());
        }
        Ok(chosen)
    }
}

/// The `.sym` files of `dir`, sorted.
fn sym_files(dir: &Path) -> anyhow::Result<Vec<PathBuf>> {
    let entries = std::fs::read_dir(dir).with_context(|| format!("reading folder {}", dir.display()))?;
    let mut syms: Vec<PathBuf> = entries.flatten().map(|e| e.path()).filter(|p| p.is_file() && p.extension().is_some_and(|e| e == "sym")).collect();
    syms.sort();
    Ok(syms)
}

/// Whether `<stem>.sym` says `cell gatelabs__<stem>`.
fn is_named_after_its_cell(sym: &Path) -> bool {
    let stem = sym.file_stem().unwrap_or_default().to_string_lossy();
    symbolic::read(sym).is_ok_and(|cell| cell.name == format!("gatelabs__{stem}"))
}

/// A parsed and generated cell, ready to write.
pub struct Built {
    pub cell: SymbolicCell,
    pub layout: Layout,
    pub routes: Vec<crate::route::NetReport>,
}

/// Parse, generate and route a symbolic source with its router script; the strips must
/// realize the source's own `device` lines, if it has any.
pub fn build(sym: &Path, script: &Path) -> anyhow::Result<Built> {
    build_listed(sym, script, None)
}

/// [`build`], with the strips checked against `devices` (a lab's list) instead of the
/// source's own `device` lines; each device is cited at the source's line of the same name.
pub fn build_listed(sym: &Path, script: &Path, devices: Option<&[ListedDevice]>) -> anyhow::Result<Built> {
    let cell = symbolic::read(sym)?;
    let devices = match devices {
        Some(list) => ListedDevice::cited_in(list, &cell),
        None => cell.devices_listed.clone(),
    };
    if !devices.is_empty() {
        device_list::check(&cell, &devices)?;
    }
    let script = routescript::read(script)?;
    let mut layout = layout::generate(&cell)?;
    let routes = script.route(&mut layout)?;
    layout.label_pins(&cell);
    Ok(Built { cell, layout, routes })
}

impl CellSources {
    /// Build this cell from its `.sym` and `.route` sources.
    pub fn build(&self) -> anyhow::Result<Built> {
        build(&self.view("sym"), &self.view("route"))
    }
}

impl Built {
    /// Write `<out>/<short>.gds`, `.lef` and (through Magic) `.mag`.
    pub fn write_views(&self, short_name: &str, out: &Path) -> anyhow::Result<()> {
        let gds = out.join(format!("{short_name}.gds"));
        write::write_atomic(&gds, &write::gds::to_bytes(&self.layout)?)?;
        write::write_atomic(&out.join(format!("{short_name}.lef")), self.lef()?.as_bytes())?;
        write::mag::from_gds(&gds, &self.layout.name, out, &self.layout.ports)?;
        Ok(())
    }

    pub fn lef(&self) -> anyhow::Result<String> {
        let dirs: Vec<_> = self.cell.pins.iter().cloned().zip(self.cell.directions.iter().copied()).collect();
        write::lef::to_string(vec![write::lef::to_macro(&self.layout, &dirs)])
    }
}
