//! For every lab's reference placement (`cells/<lab>/<lab>.sym`: the placement the lab
//! skeletons held until they left it to the student), routes every net order
//! (all of them up to 8 nets, 5000 random ones beyond) with each router as the script's
//! default at default costs, the way a student's `router X` + `order ...` script would,
//! and prints a Markdown table: the fraction of orders that route legally (the script's
//! whole flow: routing, pin landings, and the independent checker), mean wirelength and
//! vias of the routed orders, and the time per order against the maze router's.
//!
//! Run with `cargo bench --bench route_orders` (RAYON_NUM_THREADS caps the threads); no
//! variable narrows it to some labs or samples the orders.

use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

use gatelabs::layout::{self, Layout};
use gatelabs::route::RouterKind;
use gatelabs::routescript::RouteScript;
use gatelabs::symbolic;
use rayon::prelude::*;

/// Beyond this many nets, a fixed random sample of orders instead of all of them.
const ALL_ORDERS_UP_TO: usize = 8;
const SAMPLED_ORDERS: usize = 5000;
const ROUTERS: [(&str, RouterKind); 3] = [
    ("negotiated", RouterKind::Negotiated),
    ("maze", RouterKind::Maze),
    ("track", RouterKind::Track),
];

#[path = "common/rng.rs"]
mod rng;
use rng::Rng;

/// Every permutation of `items` (Heap's algorithm, iterative).
fn permutations(items: &[String]) -> Vec<Vec<String>> {
    let mut a = items.to_vec();
    let mut out = vec![a.clone()];
    let mut c = vec![0; a.len()];
    let mut i = 0;
    while i < a.len() {
        if c[i] < i {
            a.swap(if i % 2 == 0 { 0 } else { c[i] }, i);
            out.push(a.clone());
            c[i] += 1;
            i = 0;
        } else {
            c[i] = 0;
            i += 1;
        }
    }
    out
}

fn orders(nets: &[String]) -> Vec<Vec<String>> {
    if nets.len() <= ALL_ORDERS_UP_TO {
        return permutations(nets);
    }
    let mut rng = Rng(0x5EED_0011);
    (0..SAMPLED_ORDERS)
        .map(|_| {
            let mut order = nets.to_vec();
            for i in (1..order.len()).rev() {
                order.swap(i, rng.below(i + 1));
            }
            order
        })
        .collect()
}

/// What one router did over all orders of one cell.
#[derive(Default)]
struct Tally {
    routed: AtomicUsize,
    length_nm: AtomicUsize,
    vias: AtomicUsize,
    nanos: AtomicUsize,
    /// The slowest order's time and nets, to reproduce it.
    worst: std::sync::Mutex<(usize, Vec<String>)>,
    /// Orders that did not route, with the script's error, to reproduce them.
    failed: std::sync::Mutex<Vec<(Vec<String>, String)>>,
}

fn run(skeleton: &Layout, router: RouterKind, orders: &[Vec<String>]) -> Tally {
    let tally = Tally::default();
    orders.par_iter().for_each(|order| {
        let script = RouteScript {
            default_router: Some(router),
            order: order.clone(),
            ..RouteScript::default()
        };
        let mut layout = skeleton.clone();
        let start = Instant::now();
        let result = script.route(&mut layout);
        let nanos = start.elapsed().as_nanos() as usize;
        tally.nanos.fetch_add(nanos, Ordering::Relaxed);
        let mut worst = tally.worst.lock().unwrap();
        if worst.0 < nanos {
            *worst = (nanos, order.clone());
        }
        drop(worst);
        match result {
            Ok(reports) => {
                tally.routed.fetch_add(1, Ordering::Relaxed);
                let length: i64 = reports.iter().map(|r| r.length).sum();
                tally.length_nm.fetch_add(length as usize, Ordering::Relaxed);
                tally.vias.fetch_add(reports.iter().map(|r| r.vias).sum(), Ordering::Relaxed);
            }
            Err(e) => tally.failed.lock().unwrap().push((order.clone(), e.to_string())),
        }
    });
    tally
}

fn main() {
    // Every lab, every order (the sample above 8 nets is fixed), every router: no variable
    // samples or narrows the run.
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("labs");
    let mut labs: Vec<_> = std::fs::read_dir(&root).unwrap().map(|e| e.unwrap().path()).collect();
    labs.sort();
    println!("| lab | nets | orders tried | router | legal | mean wirelength um | mean vias | mean ms/order | worst ms | time vs maze |");
    println!("|---|---|---|---|---|---|---|---|---|---|");
    for dir in labs {
        let lab = dir.file_name().unwrap().to_string_lossy().into_owned();
        let sym = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(&lab).join(format!("{lab}.sym"));
        if !dir.join("lab.toml").exists() {
            continue;
        }
        let cell = symbolic::read(&sym).unwrap_or_else(|e| panic!("{e}"));
        let skeleton = layout::generate(&cell).unwrap_or_else(|e| panic!("{lab}: {e}"));
        let nets: Vec<String> = skeleton.terminals.keys().cloned().collect();
        let orders: Vec<Vec<String>> = orders(&nets);
        eprintln!("{lab}: {} nets, {} orders", nets.len(), orders.len());
        let tallies: Vec<(&str, Tally, usize)> = ROUTERS
            .iter()
            .map(|&(name, kind)| {
                let t = Instant::now();
                let tally = run(&skeleton, kind, &orders);
                eprintln!(
                    "  {name}: {}/{} in {:.1} s; slowest order: {}",
                    tally.routed.load(Ordering::Relaxed),
                    orders.len(),
                    t.elapsed().as_secs_f64(),
                    tally.worst.lock().unwrap().1.join(" ")
                );
                if kind == RouterKind::Negotiated {
                    for (order, error) in tally.failed.lock().unwrap().iter() {
                        let first = error.lines().next().unwrap_or_default();
                        eprintln!("    not routed: order {}: {first}", order.join(" "));
                    }
                }
                (name, tally, orders.len())
            })
            .collect();
        let mean_nanos = |(_, t, n): &(&str, Tally, usize)| t.nanos.load(Ordering::Relaxed) as f64 / *n as f64;
        let maze_nanos = mean_nanos(&tallies[1]);
        for entry in &tallies {
            let (name, t, tried) = entry;
            let routed = t.routed.load(Ordering::Relaxed);
            let per = |v: &AtomicUsize| v.load(Ordering::Relaxed) as f64 / routed.max(1) as f64;
            let (length, vias) = if routed == 0 {
                ("-".to_string(), "-".to_string())
            } else {
                (format!("{:.2}", per(&t.length_nm) / 1000.0), format!("{:.1}", per(&t.vias)))
            };
            println!(
                "| {lab} | {} | {tried} | {name} | {routed}/{tried} ({:.1} %) | {length} | {vias} | {:.2} | {:.1} | {:.2} |",
                nets.len(),
                100.0 * routed as f64 / *tried as f64,
                mean_nanos(entry) / 1e6,
                t.worst.lock().unwrap().0 as f64 / 1e6,
                mean_nanos(entry) / maze_nanos,
            );
        }
    }
}
