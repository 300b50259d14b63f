//! Every number of two sets of cell Liberty files, entry by entry: the worst ratio per entry
//! type (delay, transition, energy, capacitance, leakage, limit) and where it is.
//!
//!     cargo run --release --example liberty_ratio -- <dir A> <dir B> [<dir A> <dir B> ...]
//!
//! Each directory holds `<cell>/<cell>__<corner>.lib` (as `gatelabs characterize --out` writes
//! them); every file of A must have its twin in B with the same groups, attributes and table
//! shapes, else the run fails naming the file and the place. A change is |b - a| over the
//! largest of |a|, the type's floor (a leakage of 1e-6 nW, a delay of 1e-6 ns), for a table
//! entry a hundredth of the table's largest magnitude, and for an energy entry the half C V^2
//! (its column's load, the library's nom_voltage) it is computed from; entries both below the
//! floor count as equal. Exit status 1
//! when any entry moved more than the limit given with `--limit <fraction>` (default: report
//! only).
use anyhow::{bail, Context, Result};
use gatelabs::charz::liberty_reader::Group;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Entry types, by the attribute or table group a number is in.
fn kind(path: &[String], attribute: &str) -> Option<&'static str> {
    let group = path.last().map(String::as_str).unwrap_or("");
    let table = group.split('(').next().unwrap_or("");
    Some(match (table, attribute) {
        ("cell_rise" | "cell_fall", "values") => "delay",
        ("rise_transition" | "fall_transition", "values") => "transition",
        ("rise_power" | "fall_power", "values") => "energy",
        (_, "capacitance" | "rise_capacitance" | "fall_capacitance") => "capacitance",
        (_, "cell_leakage_power") => "leakage",
        (t, "value") if t == "leakage_power" => "leakage",
        (_, "max_capacitance" | "max_transition") => "limit",
        _ => return None,
    })
}

/// Values below this are noise for their type: both below it count as equal.
fn floor(kind: &str) -> f64 {
    match kind {
        "leakage" => 1e-6,
        "energy" => 1e-7,
        "capacitance" | "limit" => 1e-7,
        _ => 1e-6,
    }
}

struct Worst {
    ratio: f64,
    at: String,
    a: f64,
    b: f64,
    count: usize,
}

fn numbers(values: &[String], at: &str) -> Result<Vec<f64>> {
    values
        .iter()
        .flat_map(|v| v.split(','))
        .map(|v| v.trim().parse::<f64>().with_context(|| format!("{at}: not a number: {v:?}")))
        .collect()
}

fn walk(a: &Group, b: &Group, vdd: f64, path: &mut Vec<String>, file: &str, worst: &mut BTreeMap<&'static str, Worst>) -> Result<()> {
    let here = format!("{file}: {}", path.join(" / "));
    let here = || here.clone();
    if a.groups.len() != b.groups.len() {
        bail!("{}: {} groups against {}", here(), a.groups.len(), b.groups.len());
    }
    for (ga, gb) in a.groups.iter().zip(&b.groups) {
        if ga.kind != gb.kind || ga.args != gb.args {
            bail!("{}: group {}({:?}) against {}({:?})", here(), ga.kind, ga.args, gb.kind, gb.args);
        }
        path.push(format!("{}({})", ga.kind, ga.args.join(",")));
        walk(ga, gb, vdd, path, file, worst)?;
        path.pop();
    }
    if a.attributes.len() != b.attributes.len() {
        bail!("{}: {} attributes against {}", here(), a.attributes.len(), b.attributes.len());
    }
    for ((na, va), (nb, vb)) in a.attributes.iter().zip(&b.attributes) {
        if na != nb {
            bail!("{}: attribute {na} against {nb}", here());
        }
        let Some(k) = kind(path, na) else { continue };
        let at = format!("{} {na}", here());
        let (xa, xb) = (numbers(va, &at)?, numbers(vb, &at)?);
        if xa.len() != xb.len() {
            bail!("{at}: {} numbers against {}", xa.len(), xb.len());
        }
        // A table's entry is judged against the larger of itself and a hundredth of the
        // table's largest magnitude: an energy that crosses zero inside a table (a pass output's
        // internal energy) has no relative change of its own.
        let scale = if na == "values" { xa.iter().fold(0.0f64, |m, v| m.max(v.abs())) / 100.0 } else { 0.0 };
        // An internal energy is the supply's energy less half the load's C V^2, so at a large
        // load it is the small difference of two large numbers: it is judged against the half
        // C V^2 it is computed from where that is larger.
        let loads = if k == "energy" {
            let (_, idx) = a.attributes.iter().find(|(n, _)| n == "index_2").with_context(|| format!("{at}: an energy table without index_2"))?;
            numbers(idx, &at)?
        } else {
            Vec::new()
        };
        for (i, (x, y)) in xa.iter().zip(&xb).enumerate() {
            let half_cv2 = if loads.is_empty() { 0.0 } else { 0.5 * loads[i % loads.len()] * vdd * vdd };
            let ratio = if x.abs() < floor(k) && y.abs() < floor(k) {
                0.0
            } else {
                (y - x).abs() / x.abs().max(scale).max(half_cv2).max(floor(k))
            };
            let w = worst.entry(k).or_insert(Worst { ratio: -1.0, at: String::new(), a: 0.0, b: 0.0, count: 0 });
            w.count += 1;
            if ratio > w.ratio {
                *w = Worst { ratio, at: format!("{at} [{i}]"), a: *x, b: *y, count: w.count };
            }
        }
    }
    Ok(())
}

fn lib_files(dir: &Path) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    for cell in std::fs::read_dir(dir).with_context(|| format!("reading {}", dir.display()))? {
        let cell = cell?.path();
        if !cell.is_dir() {
            continue;
        }
        for f in std::fs::read_dir(&cell)? {
            let f = f?.path();
            if f.extension().is_some_and(|e| e == "lib") {
                files.push(f);
            }
        }
    }
    files.sort();
    if files.is_empty() {
        bail!("no <cell>/*.lib files in {}", dir.display());
    }
    Ok(files)
}

fn main() -> Result<()> {
    let mut args: Vec<String> = std::env::args().skip(1).collect();
    let mut limit = None;
    if let Some(i) = args.iter().position(|a| a == "--limit") {
        let v = args.get(i + 1).context("--limit needs a fraction")?;
        limit = Some(v.parse::<f64>().with_context(|| format!("--limit {v}"))?);
        args.drain(i..i + 2);
    }
    if args.is_empty() || args.len() % 2 != 0 {
        bail!("usage: liberty_ratio [--limit <fraction>] <dir A> <dir B> [<dir A> <dir B> ...]");
    }
    let mut worst: BTreeMap<&'static str, Worst> = BTreeMap::new();
    let mut files = 0;
    for pair in args.chunks(2) {
        let (da, db) = (Path::new(&pair[0]), Path::new(&pair[1]));
        for fa in lib_files(da)? {
            let rel = fa.strip_prefix(da)?;
            let fb = db.join(rel);
            let read = |p: &Path| -> Result<Group> {
                Group::parse(&std::fs::read_to_string(p).with_context(|| format!("reading {}", p.display()))?)
                    .with_context(|| format!("parsing {}", p.display()))
            };
            let (ga, gb) = (read(&fa)?, read(&fb)?);
            let vdd: f64 = ga
                .attribute("nom_voltage")
                .with_context(|| format!("{}: no nom_voltage", fa.display()))?
                .parse()
                .with_context(|| format!("{}: nom_voltage", fa.display()))?;
            walk(&ga, &gb, vdd, &mut vec![], &rel.display().to_string(), &mut worst)?;
            files += 1;
        }
    }
    println!("{files} files compared");
    println!("| entry type | entries | worst change | where | A | B |\n|---|---|---|---|---|---|");
    let mut past = false;
    for (k, w) in &worst {
        println!("| {k} | {} | {:.3} % | {} | {} | {} |", w.count, 100.0 * w.ratio, w.at, w.a, w.b);
        past |= limit.is_some_and(|l| w.ratio > l);
    }
    if past {
        println!("an entry moved more than the limit {}", limit.unwrap_or_default());
        std::process::exit(1);
    }
    Ok(())
}
