//! Magic .mag view: Magic reads the GDS we wrote and saves the cell, so the .mag holds
//! Magic's own device, contact and port types exactly as Magic would draw them. Mask
//! hints keep our full-width implant bands, which Magic would otherwise redraw tight
//! around each diffusion (and then fail the kit deck beside kit cells). Magic 8.3.629
//! prints a spurious "Mask-hint ... not divisible by four" once per hint rectangle when it
//! loads them; no form of the hints avoids it (tests/integration/views_mag.rs says why and shows the
//! hints are read in full).
//!
//! The ports get Magic's indices 1, 2, ... in the cell's port order
//! ([`crate::symbolic::SymbolicCell::port_order`]), so a netlist Magic writes from the .mag
//! lists them as the CDL does; the writer reads the order back and fails naming both orders
//! if Magic kept another.
use crate::tool;
use std::path::Path;

/// Write `<dir>/<top>.mag` from `gds` (both absolute or relative to the current directory),
/// its ports numbered in the order of `ports`.
pub fn from_gds(gds: &Path, top: &str, dir: &Path, ports: &[String]) -> anyhow::Result<()> {
    std::fs::create_dir_all(dir)?;
    let gds = std::fs::canonicalize(gds)?;
    // A private work folder: several builds of one cell may run at once (tests, helpers).
    let unique = format!("{}-{}", std::process::id(), std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH)?.as_nanos());
    let work = dir.join(format!(".to_mag-{unique}"));
    std::fs::create_dir_all(&work)?;
    let script = work.join("to_mag.tcl");
    std::fs::write(
        &script,
        format!(
            "gds readonly false\ngds rescale false\ngds maskhints yes\ngds read {gds}\nload {top}\nsource {{{procs}}}\nputs \"GATELABS_PORTS|[join [gatelabs_set_port_order {{{order}}}] {{ }}]\"\nsave {top}.mag.partial\nputs \"GATELABS_SAVED\"\nquit -noprompt\n",
            gds = gds.display(),
            procs = crate::signoff::runner::script("port_order.tcl").display(),
            order = ports.join(" "),
        ),
    )?;
    let rc = tool::magicrc();
    let run = tool::run(
        "magic",
        &["-dnull", "-noconsole", "-rcfile", rc.to_str().unwrap(), script.file_name().unwrap().to_str().unwrap()],
        &work,
    )?;
    let partial = work.join(format!("{top}.mag.partial.mag"));
    if !run.stdout.contains("GATELABS_SAVED") || !partial.exists() {
        let _ = std::fs::remove_dir_all(&work);
        anyhow::bail!("magic could not convert {} to .mag:\n{}", gds.display(), run.text());
    }
    let got = run.stdout.lines().find_map(|l| l.trim_end().strip_prefix("GATELABS_PORTS|")).unwrap_or_default();
    if got.split_whitespace().ne(ports.iter().map(String::as_str)) {
        let _ = std::fs::remove_dir_all(&work);
        anyhow::bail!(
            "{}: Magic numbered the ports of {top} `{got}`, not in the cell's port order `{}`",
            gds.display(),
            ports.join(" ")
        );
    }
    std::fs::rename(&partial, dir.join(format!("{top}.mag")))?;
    std::fs::remove_dir_all(&work)?;
    Ok(())
}
