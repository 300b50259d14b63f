//! Times the maze and track routers on square grids of growing side (pitch 340 x 240 nm,
//! 10% of nodes blocked on li1 or met1, five 2-3 terminal nets spread over the grid) and
//! prints a Markdown table with the growth factor per doubling of the grid side. Each size
//! is the sum over a few fixed seeds, so one lucky placement does not skew the growth.
//!
//! Run with `cargo bench --bench routers`.

use std::time::{Duration, Instant};

use gatelabs::route::{
    route_all, Costs, Grid, NetSpec, Node, Problem, RLayer, Rect, RouterKind, Shape, ShapeLayer,
    WireRules,
};

const SIDES: [usize; 6] = [10, 20, 50, 100, 200, 400];
const NETS: usize = 5;
const SEEDS: [u64; 3] = [0x5EED_0130, 0x5EED_0131, 0x5EED_0132];
/// Repeat small cases until this much time is spent, for a stable median.
const BUDGET: Duration = Duration::from_millis(500);
const MAX_REPS: usize = 25;

#[path = "common/rng.rs"]
mod rng;
use rng::Rng;

fn square_at(grid: &Grid, rules: &WireRules, layer: RLayer, ix: usize, iy: usize) -> Rect {
    grid.run_rect(rules, layer, (ix, iy), (ix, iy))
}

fn spaced(rules: &WireRules, s: &Shape, placed: &[Shape]) -> bool {
    placed
        .iter()
        .all(|p| p.layer != s.layer || s.rect.is_spaced(&p.rect, rules.space(s.layer)))
}

fn problem(side: usize, router: RouterKind, seed: u64) -> Problem {
    let grid = Grid::uniform(side, side, 340, 240);
    let rules = WireRules::sky130();
    let mut rng = Rng(seed ^ side as u64);
    let mut fixed: Vec<Shape> = Vec::new();
    let mut nets = Vec::new();
    for n in 0..NETS {
        let mut terminals = Vec::new();
        while terminals.len() < 2 + n % 2 {
            let (ix, iy) = (rng.below(side), rng.below(side));
            let pad = Shape {
                layer: ShapeLayer::Li1,
                rect: square_at(&grid, &rules, RLayer::Li1, ix, iy),
                net: Some(n),
            };
            if spaced(&rules, &pad, &fixed) {
                fixed.push(pad);
                terminals.push(Node {
                    layer: RLayer::Li1,
                    ix,
                    iy,
                });
            }
        }
        nets.push(NetSpec {
            name: format!("n{n}"),
            terminals,
            router,
            costs: None,
        });
    }
    let pads = fixed.clone();
    for ix in 0..side {
        for iy in 0..side {
            if rng.below(10) != 0 {
                continue;
            }
            let layer = if rng.below(2) == 0 {
                RLayer::Li1
            } else {
                RLayer::Met1
            };
            let block = Shape {
                layer: layer.shape_layer(),
                rect: square_at(&grid, &rules, layer, ix, iy),
                net: None,
            };
            if spaced(&rules, &block, &pads) {
                fixed.push(block);
            }
        }
    }
    Problem {
        grid,
        fixed,
        nets,
        costs: Costs::default(),
        rules,
        max_ripups: 4,
    }
}

/// Median wall time of `route_all` and how many nets it routed.
fn time(problem: &Problem) -> (Duration, usize) {
    let mut times = Vec::new();
    let mut routed = 0;
    let start = Instant::now();
    while times.len() < MAX_REPS && (times.is_empty() || start.elapsed() < BUDGET) {
        let t = Instant::now();
        let result = route_all(problem);
        times.push(t.elapsed());
        routed = problem.nets.len() - result.err().map_or(0, |e| e.failures.len());
    }
    times.sort();
    (times[times.len() / 2], routed)
}

/// Summed median time and routed nets over all seeds for one grid side and router.
fn time_seeds(side: usize, router: RouterKind) -> (Duration, String) {
    let mut total = (Duration::ZERO, 0);
    for seed in SEEDS {
        let (t, routed) = time(&problem(side, router, seed));
        total = (total.0 + t, total.1 + routed);
    }
    (total.0, format!("{}/{}", total.1, NETS * SEEDS.len()))
}

fn ms(d: Duration) -> f64 {
    d.as_secs_f64() * 1e3
}

/// Growth per doubling of the side between two sizes: (t2/t1)^(1/log2(s2/s1)).
fn per_doubling(prev: Option<(usize, Duration)>, side: usize, t: Duration) -> String {
    match prev {
        Some((s, p)) if p.as_nanos() > 0 => {
            format!(
                "{:.2}",
                (t.as_secs_f64() / p.as_secs_f64()).powf(1.0 / (side as f64 / s as f64).log2())
            )
        }
        _ => "-".to_string(),
    }
}

fn main() {
    println!("| grid | nodes | blockages (seed 1) | maze ms | maze routed | maze x/doubling | track ms | track routed | track x/doubling |");
    println!("|---|---|---|---|---|---|---|---|---|");
    let (mut prev_maze, mut prev_track) = (None, None);
    for side in SIDES {
        let blockages = problem(side, RouterKind::Maze, SEEDS[0])
            .fixed
            .iter()
            .filter(|s| s.net.is_none())
            .count();
        let (maze, maze_routed) = time_seeds(side, RouterKind::Maze);
        let (track, track_routed) = time_seeds(side, RouterKind::Track);
        println!(
            "| {side}x{side} | {} | {blockages} | {:.3} | {maze_routed} | {} | {:.3} | {track_routed} | {} |",
            side * side,
            ms(maze),
            per_doubling(prev_maze, side, maze),
            ms(track),
            per_doubling(prev_track, side, track),
        );
        prev_maze = Some((side, maze));
        prev_track = Some((side, track));
    }
    lab_cells();
}

/// Routing time of every lab cell from its sources, both routers forced in turn.
fn lab_cells() {
    use gatelabs::build::CellSources;
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
    let mut dirs: Vec<_> = std::fs::read_dir(&root).unwrap().map(|e| e.unwrap().path()).collect();
    dirs.sort();
    println!();
    println!("| cell | generate + route ms (script's routers) | nets routed |");
    println!("|---|---|---|");
    let mut total = 0.0;
    for dir in dirs {
        let src = CellSources::new(&dir);
        if !src.view("sym").exists() {
            continue;
        }
        let mut best = f64::MAX;
        let mut nets = String::from("failed");
        for _ in 0..5 {
            let t = std::time::Instant::now();
            let built = src.build();
            best = best.min(t.elapsed().as_secs_f64() * 1e3);
            if let Ok(b) = built {
                nets = b.routes.len().to_string();
            }
        }
        total += best;
        println!("| {} | {best:.2} | {nets} |", src.short_name);
    }
    println!("| all lab cells, one core | {total:.2} | |");
}

