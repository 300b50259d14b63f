//! How each cost knob of the router script moves wirelength and via count: every lab
//! reference cell (`cells/<cell>/`) routed with its own script, then with one knob of its
//! `cost` line changed at a time; prints a Markdown table of the totals over all cells
//! against the scripts as written.
//!
//! Run with `cargo bench --bench route_knobs`.

use std::path::Path;
use std::time::Instant;

use gatelabs::layout;
use gatelabs::route::Costs;
use gatelabs::routescript;
use gatelabs::symbolic;

/// One knob change: its name as written in the script, and how it changes the costs.
type Knob = (&'static str, fn(&mut Costs));

const KNOBS: [Knob; 11] = [
    ("as written", |_| {}),
    ("length=2", |c| c.length = 2),
    ("bend=0", |c| c.bend = 0),
    ("bend=400", |c| c.bend = 400),
    ("via=250", |c| c.via = 250),
    ("via=4000", |c| c.via = 4000),
    ("met1=0", |c| c.met1_penalty = 0),
    ("met1=4", |c| c.met1_penalty = 4),
    ("share=250", |c| c.share = 250),
    ("share=4000", |c| c.share = 4000),
    ("growth=300", |c| c.growth = 300),
];

fn main() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
    let mut cells: Vec<_> = std::fs::read_dir(&root).unwrap().map(|e| e.unwrap().path()).collect();
    cells.sort();
    println!("| knob changed | cells routed | total wirelength um | total vias | route ms (all cells) |");
    println!("|---|---|---|---|---|");
    for (name, change) in KNOBS {
        let (mut routed, mut length, mut vias, mut failed) = (0, 0i64, 0usize, Vec::new());
        let start = Instant::now();
        for dir in &cells {
            let short = dir.file_name().unwrap().to_string_lossy().into_owned();
            let (sym, route) = (dir.join(format!("{short}.sym")), dir.join(format!("{short}.route")));
            if !sym.exists() || !route.exists() {
                continue;
            }
            let mut script = routescript::read(&route).unwrap_or_else(|e| panic!("{e}"));
            let mut costs = script.costs.unwrap_or_default();
            change(&mut costs);
            script.costs = Some(costs);
            let mut layout = layout::generate(&symbolic::read(&sym).unwrap_or_else(|e| panic!("{e}"))).unwrap();
            match script.route(&mut layout) {
                Ok(reports) => {
                    routed += 1;
                    length += reports.iter().map(|r| r.length).sum::<i64>();
                    vias += reports.iter().map(|r| r.vias).sum::<usize>();
                }
                Err(_) => failed.push(short),
            }
        }
        let ms = start.elapsed().as_secs_f64() * 1e3;
        let note = if failed.is_empty() { String::new() } else { format!(" (failed: {})", failed.join(", ")) };
        println!("| {name} | {routed}{note} | {:.2} | {vias} | {ms:.1} |", length as f64 / 1000.0);
    }
}
