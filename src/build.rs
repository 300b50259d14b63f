//! Building a cell's views from its sources: symbolic source, router script, routers,
//! then GDS, .mag and LEF into an output folder. Nothing is written unless every step
//! before it succeeded.
use crate::layout::{self, Layout};
use crate::routescript;
use crate::symbolic::{self, SymbolicCell};
use crate::write;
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
}

/// A parsed and generated cell, ready to write.
pub struct Built {
    pub cell: SymbolicCell,
    pub layout: Layout,
    pub routes: Vec<crate::route::NetReport>,
}

/// Parse, generate and route a symbolic source with its router script.
pub fn build(sym: &Path, script: &Path) -> anyhow::Result<Built> {
    let cell = symbolic::read(sym)?;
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
        write::mag::from_gds(&gds, &self.layout.name, out)?;
        Ok(())
    }

    pub fn lef(&self) -> anyhow::Result<String> {
        let dirs: Vec<_> = self.cell.pins.iter().cloned().zip(self.cell.directions.iter().copied()).collect();
        write::lef::to_string(vec![write::lef::to_macro(&self.layout, &dirs)])
    }
}
