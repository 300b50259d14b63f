//! `gatelabs skeleton --lab <lab>`: the files a student starts from, written from the lab
//! alone (lab.toml and its reference netlist), so they hold no layout decision. The
//! `skeleton.sym` gives the frame, the pins, the lab's device list (one `device` line per
//! device of the netlist, fingers merged, with its width range) and one empty strip per kind
//! and row; `skeleton.route` holds comments only. Built as shipped, the empty strips leave
//! every device unplaced and the build names each one.
use super::lab::{self, Lab};
use crate::symbolic::STRIP_KINDS;
use anyhow::{Context as _, Result};
use std::path::{Path, PathBuf};

/// Command-line arguments of `gatelabs skeleton`.
#[derive(Debug, clap::Args)]
pub struct SkeletonArgs {
    /// Lab name: a folder under the labs folder (e.g. tg_1)
    #[arg(long)]
    pub lab: String,
    /// Where to write skeleton.sym and skeleton.route [default: the lab's folder]
    #[arg(long)]
    pub out: Option<PathBuf>,
    /// Folder of lab definitions [default: the project's labs/]
    #[arg(long)]
    pub labs: Option<PathBuf>,
}

/// `gatelabs skeleton`: writes the lab's skeleton files.
pub fn run(args: &SkeletonArgs) -> Result<()> {
    let labs_dir = args.labs.clone().unwrap_or_else(lab::default_labs_dir);
    let lab = Lab::load(&labs_dir, &args.lab)?;
    let out = args.out.clone().unwrap_or_else(|| lab.dir.clone());
    let (sym, route) = write(&lab, &out)?;
    eprintln!("wrote {} and {}", sym.display(), route.display());
    Ok(())
}

/// Writes `<out>/skeleton.sym` and `<out>/skeleton.route`; returns both paths.
pub fn write(lab: &Lab, out: &Path) -> Result<(PathBuf, PathBuf)> {
    std::fs::create_dir_all(out).with_context(|| format!("creating {}", out.display()))?;
    let (sym, route) = (out.join("skeleton.sym"), out.join("skeleton.route"));
    std::fs::write(&sym, sym_text(lab)?).with_context(|| format!("writing {}", sym.display()))?;
    std::fs::write(&route, route_text(lab)).with_context(|| format!("writing {}", route.display()))?;
    Ok((sym, route))
}

/// The file name of the lab's reference netlist, as the comments cite it.
fn netlist_name(lab: &Lab) -> String {
    lab.netlist.file_name().unwrap_or_default().to_string_lossy().into_owned()
}

fn sym_text(lab: &Lab) -> Result<String> {
    let name = &lab.name;
    let mut text = format!(
        "# Lab {name} skeleton, written by `gatelabs skeleton --lab {name}` from lab.toml and
# {netlist}. Copy it to {name}.sym (and skeleton.route to {name}.route) and work there.
#
# You decide the layout (the lab sheet README.md, docs/labs.md and docs/format.md):
# - which devices share diffusion: devices of one kind with a net in common can sit side
#   by side in one strip, that net one contact between their gates; a strip that visits
#   each device once (an Euler path) needs no break;
# - the order of the columns, and where a strip breaks (`. . .`);
# - an n and a p device gated by one net share one poly line when they sit in one column;
# - the widths: a strip's w= and a device's own width (net@<um>), the total over a
#   device's fingers within the range its `device` line gives, in as many fingers as you
#   like.
# Every device below must sit in the strips with its gate and its two nets (either way
# round); the build names each device missing, extra or out of its range.
cell {cell}
template {template}
pins {pins}

# The lab's devices, as LVS sees {netlist} (parallel fingers merged):
# device <name> <kind> g=<gate> d=<net> s=<net> w=<min>..<max> l=<um>
",
        netlist = netlist_name(lab),
        cell = lab.cell,
        template = lab.template,
        pins = pins(lab),
    );
    for d in &lab.devices {
        text.push_str(&d.statement());
        text.push('\n');
    }
    text.push_str(
        "
# Your strips: write each one's tokens after its `:` with its w= before it
# (`strip n w=<um> : <tokens>`); add strips where you need them, leave unused ones empty.
",
    );
    let rows = lab.frame()?.rows.len();
    for row in 0..rows {
        for (kind, device) in STRIP_KINDS {
            if lab.devices.iter().any(|d| d.device == device) {
                let row = if rows > 1 { format!(" row={row}") } else { String::new() };
                text.push_str(&format!("strip {kind}{row} :\n"));
            }
        }
    }
    Ok(text)
}

/// Inputs then outputs, with their directions.
fn pins(lab: &Lab) -> String {
    let inputs = lab.inputs.iter().map(|p| format!("{p}:in"));
    let outputs = lab.outputs.iter().map(|o| format!("{}:out", o.name));
    inputs.chain(outputs).collect::<Vec<_>>().join(" ")
}

fn route_text(lab: &Lab) -> String {
    let name = &lab.name;
    format!(
        "# Lab {name} router script skeleton, written by `gatelabs skeleton --lab {name}`. Copy it
# to {name}.route beside your {name}.sym. It routes nothing yet: say how, with a `router`
# line (`negotiated`, `maze` or `track`) and, where they help, `order`, `cost`, `net`,
# `block` or `fixed` lines (docs/format.md).
"
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::symbolic;

    #[test]
    fn the_skeleton_lists_the_devices_and_one_empty_strip_per_kind_and_row() {
        let labs = lab::default_labs_dir();
        let tg = Lab::load(&labs, "tg_1").unwrap();
        let text = sym_text(&tg).unwrap();
        let cell = symbolic::parse(&text, Path::new("skeleton.sym")).unwrap();
        assert_eq!(cell.devices_listed.iter().map(|d| d.statement()).collect::<Vec<_>>(), tg.devices.iter().map(|d| d.statement()).collect::<Vec<_>>());
        assert!(cell.strips.is_empty());
        assert_eq!(cell.empty_strips.len(), 2);
        assert_eq!(cell.pins, ["A", "EN", "EN_B", "Y"]);
        let shifter = sym_text(&Lab::load(&labs, "lsup_1").unwrap()).unwrap();
        assert!(shifter.contains("strip n row=0 :\nstrip p row=0 :\nstrip n row=1 :\nstrip p row=1 :\n"), "{shifter}");
        let lvt = sym_text(&Lab::load(&labs, "cplsum_1").unwrap()).unwrap();
        assert!(lvt.contains("strip n.lvt :"), "{lvt}");
        let route = route_text(&tg);
        assert!(route.lines().all(|l| l.starts_with('#')), "{route}");
    }
}
