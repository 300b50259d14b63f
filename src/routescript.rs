//! The router script of a cell (`cells/<cell>/<cell>.route`): which router wires each
//! net, in what order, at what costs, around which blockages, and which wires are kept
//! as drawn. One statement per line, `#` starts a comment:
//!
//! Without a `router` line only the nets named by `order` or `net` are wired.
//!
//! ```text
//! router negotiated                 # default router for every net: negotiated | maze | track
//! order Y A                         # routed first, in this order; other nets follow by name
//! cost length=1 bend=100 via=1000 met1=1 share=1000 growth=150
//! net A router=track                # per-net router and costs (not share/growth)
//! block li1 0.50 1.00 0.80 1.20     # rectangle (um) no net may use
//! fixed met1 A 0.20 1.00 1.60 1.14  # a kept wire of net A
//! ```
//!
//! A fixed wire that touches a shape of another net on its layer (a rail, a pin, a contact,
//! another fixed wire) is refused at its line: drawn, it would merge the two nets.
use crate::layout::{Layout, Rect, Shape};
use crate::route::{self, Costs, Grid, NetSpec, Node, Problem, RLayer, RouterKind, ShapeLayer, WireRules};
use crate::symbolic::{one_of, SourceError};
use crate::tech::Layer;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The words of the script, each documented in docs/format.md (a test keeps the doc
/// complete): the parser reads them from these lists.
pub const STATEMENTS: [&str; 6] = ["router", "order", "cost", "net", "block", "fixed"];
pub const ROUTERS: [(&str, RouterKind); 3] = [("negotiated", RouterKind::Negotiated), ("maze", RouterKind::Maze), ("track", RouterKind::Track)];
pub const COST_KNOBS: [&str; 6] = ["length", "bend", "via", "met1", "share", "growth"];
/// Knobs that price the negotiation among all nets: `cost` line only.
pub const GLOBAL_KNOBS: [&str; 2] = ["share", "growth"];
pub const LAYERS: [(&str, Layer); 2] = [("li1", Layer::Li1), ("met1", Layer::Met1)];
/// The one `net` option that is not a cost knob.
pub const NET_ROUTER_OPTION: &str = "router";

/// A reserved via landing: the pin, and the first of its terminals to try it on.
type Landing = (String, usize);

/// A grid node where a via landing could be kept, and its met1 pad.
type Spot = ((usize, usize), Rect);

/// Routing passes `RouteScript::route` may spend on moving pin landings around.
const MAX_PASSES: usize = 16;

/// A parsed router script.
#[derive(Debug, Clone, Default)]
pub struct RouteScript {
    pub default_router: Option<RouterKind>,
    pub order: Vec<String>,
    pub costs: Option<Costs>,
    pub per_net: BTreeMap<String, (Option<RouterKind>, Option<Costs>)>,
    pub blockages: Vec<(Layer, Rect)>,
    pub fixed: Vec<FixedWire>,
    /// The script's file, named with the line of a refused fixed wire.
    pub file: PathBuf,
}

/// A `fixed` statement: a wire of `net` kept as written, from line `line` of the script.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct FixedWire {
    pub layer: Layer,
    pub net: String,
    pub rect: Rect,
    pub line: usize,
}

fn parse_router(s: &str) -> Result<RouterKind, String> {
    ROUTERS
        .iter()
        .find(|(name, _)| *name == s)
        .map(|&(_, kind)| kind)
        .ok_or_else(|| format!("expected router {}, found `{s}`", one_of(ROUTERS.map(|(name, _)| name))))
}

fn parse_costs<'a>(base: Costs, words: impl Iterator<Item = &'a str>) -> Result<Costs, String> {
    let mut c = base;
    for kv in words {
        let (k, v) = kv.split_once('=').ok_or_else(|| format!("expected key=value, found `{kv}`"))?;
        let n: u32 = v.parse().map_err(|_| format!("expected a whole number for `{k}`, found `{v}`"))?;
        match k {
            "length" => c.length = n,
            "bend" => c.bend = n,
            "via" => c.via = n,
            "met1" => c.met1_penalty = n,
            "share" => c.share = n,
            "growth" if n > 100 => c.growth = n,
            "growth" => return Err(format!("expected `growth` above 100 (percent per round), found `{v}`")),
            _ => return Err(format!("expected a cost {}, found `{k}`", one_of(COST_KNOBS))),
        }
    }
    Ok(c)
}

fn parse_layer(s: &str) -> Result<Layer, String> {
    LAYERS
        .iter()
        .find(|(name, _)| *name == s)
        .map(|&(_, layer)| layer)
        .ok_or_else(|| format!("expected layer {}, found `{s}`", one_of(LAYERS.map(|(name, _)| name))))
}

fn parse_rect(words: &[&str]) -> Result<Rect, String> {
    if words.len() != 4 {
        return Err(format!("expected four coordinates x0 y0 x1 y1 in um, found {}", words.len()));
    }
    let mut v = [0i64; 4];
    for (i, w) in words.iter().enumerate() {
        let f: f64 = w.parse().map_err(|_| format!("expected a coordinate in um, found `{w}`"))?;
        let nm = (f * 1000.0).round() as i64;
        if nm % 5 != 0 {
            return Err(format!("coordinate `{w}` is off the 5 nm grid"));
        }
        v[i] = nm;
    }
    if v[0] >= v[2] || v[1] >= v[3] {
        return Err("expected x0 < x1 and y0 < y1".into());
    }
    Ok(Rect::new(v[0], v[1], v[2], v[3]))
}

/// Parse router-script text; `file` is used in error messages.
pub fn parse(text: &str, file: &Path) -> Result<RouteScript, SourceError> {
    let mut s = RouteScript { file: file.to_path_buf(), ..RouteScript::default() };
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let err = |message: String| SourceError { file: file.to_path_buf(), line, message };
        let content = raw.split('#').next().unwrap_or("").trim();
        if content.is_empty() {
            continue;
        }
        let words: Vec<&str> = content.split_whitespace().collect();
        if !STATEMENTS.contains(&words[0]) {
            return Err(err(format!("expected {}, found `{}`", one_of(STATEMENTS), words[0])));
        }
        match words[0] {
            "router" => s.default_router = Some(parse_router(words.get(1).copied().unwrap_or("")).map_err(err)?),
            "order" => {
                for name in &words[1..] {
                    if s.order.iter().any(|n| n == name) {
                        return Err(err(format!("net `{name}` is ordered twice")));
                    }
                    s.order.push(name.to_string());
                }
            }
            "cost" => s.costs = Some(parse_costs(Costs::default(), words[1..].iter().copied()).map_err(err)?),
            "net" => {
                let name = words.get(1).ok_or_else(|| err("expected a net name after `net`".into()))?.to_string();
                let mut router = None;
                let mut cost_words = Vec::new();
                for kv in &words[2..] {
                    match kv.split_once('=') {
                        Some((NET_ROUTER_OPTION, v)) => router = Some(parse_router(v).map_err(err)?),
                        Some((k, _)) if GLOBAL_KNOBS.contains(&k) => {
                            return Err(err(format!("`{k}` prices a negotiation among all nets: set it on the `cost` line")))
                        }
                        _ => cost_words.push(*kv),
                    }
                }
                let costs = if cost_words.is_empty() { None } else { Some(parse_costs(s.costs.unwrap_or_default(), cost_words.into_iter()).map_err(err)?) };
                s.per_net.insert(name, (router, costs));
            }
            "block" => {
                let layer = parse_layer(words.get(1).copied().unwrap_or("")).map_err(err)?;
                s.blockages.push((layer, parse_rect(&words[2..]).map_err(err)?));
            }
            "fixed" => {
                let layer = parse_layer(words.get(1).copied().unwrap_or("")).map_err(err)?;
                let net = words.get(2).ok_or_else(|| err("expected a net name after the layer".into()))?.to_string();
                let rect = parse_rect(words.get(3..).unwrap_or(&[])).map_err(err)?;
                s.fixed.push(FixedWire { layer, net, rect, line });
            }
            _ => unreachable!("every word of STATEMENTS has its arm"),
        }
    }
    Ok(s)
}

pub fn read(path: &Path) -> Result<RouteScript, SourceError> {
    let text = std::fs::read_to_string(path).map_err(|e| SourceError { file: path.to_path_buf(), line: 0, message: format!("cannot read: {e}") })?;
    parse(&text, path)
}

fn shape_layer(l: Layer) -> Option<ShapeLayer> {
    match l {
        Layer::Li1 => Some(ShapeLayer::Li1),
        Layer::Mcon => Some(ShapeLayer::Mcon),
        Layer::Met1 => Some(ShapeLayer::Met1),
        _ => None,
    }
}

impl RouteScript {
    /// Wire `layout` with the routers as this script directs, fill same-net notches, and
    /// make sure a block router can leave every signal pin on met1 ([`Layout::pin_exit`]). Pins left unreachable
    /// by a pass get a reserved landing (on a terminal, else on a free grid node near one)
    /// and the cell is routed again (a reserved landing still left without a way out
    /// moves to its next spot); after a failed pass, the pins with room on a terminal
    /// are reserved there, then each reserved landing moves to its next spot, for at most
    /// `MAX_PASSES` passes. On failure the layout is left as it was, with the first
    /// pass's error.
    pub fn route(&self, layout: &mut Layout) -> anyhow::Result<Vec<route::NetReport>> {
        let mut base = layout.clone();
        for wire in &self.fixed {
            self.refuse_merging(wire, &base)?;
            base.shapes.push(Shape { layer: wire.layer, rect: wire.rect, net: Some(wire.net.clone()) });
        }
        if let Some(unknown) = self.order.iter().find(|n| !base.terminals.contains_key(*n)) {
            anyhow::bail!("router script orders net `{unknown}`, which the cell does not have");
        }
        // Reservations close routing channels, so grow them only as far as needed:
        // none, then the pins found unreachable (growing), then every signal pin.
        let spots: BTreeMap<String, Vec<Spot>> = base.signal_pins().into_iter().map(|p| (p.to_string(), landing_spots(&base, p))).collect();
        let mut every_pin: Vec<Landing> = base.signal_pins().into_iter().map(|p| (p.to_string(), 0)).collect();
        every_pin.sort();
        // Every pin that has room on a terminal: no wire is needed to reach those landings.
        let at_terminals: Vec<Landing> = every_pin
            .iter()
            .filter(|(p, _)| spots[p].first().is_some_and(|(at, _)| base.terminals[p].iter().any(|t| (t.ix, t.iy) == *at)))
            .cloned()
            .collect();
        let mut attempts: Vec<Vec<Landing>> = vec![Vec::new()];
        let mut first_failure = None;
        let mut next = 0;
        while next < attempts.len() && next < MAX_PASSES {
            let reserve = attempts[next].clone();
            next += 1;
            let mut followers = Vec::new();
            match self.route_once(&base, &reserve, &spots) {
                Ok((routed, reports)) => {
                    let unreachable = unreachable_pins(&routed);
                    if unreachable.is_empty() {
                        *layout = routed;
                        return Ok(reports);
                    }
                    first_failure.get_or_insert_with(|| {
                        anyhow::anyhow!(
                            "{}: pins {} have no way out for a block router: no via landing (met1 pad 0.14 um clear of other met1) leads, by met1 on the landing's column or a met1 track (y = 0.17 + k*0.34 um), to a side edge or to a via2 (M1M2_PR) with met2 free to the top or bottom edge (Layout::pin_exit): change the column order or router script",
                            layout.name,
                            unreachable.join(", ")
                        )
                    });
                    let mut grown = reserve.clone();
                    grown.extend(unreachable.iter().filter(|u| !reserve.iter().any(|(p, _)| p == *u)).map(|u| (u.clone(), 0)));
                    grown.sort();
                    followers.push(grown);
                    // A reserved landing that still has no way out moves to its next spot.
                    followers.extend(moved_landings(&reserve, &spots, |pin| unreachable.iter().any(|u| u == pin)));
                }
                Err(e) => {
                    first_failure.get_or_insert(e);
                    // The pins with room on a terminal all reserved there, then the same
                    // pins, each landing moved to its next spot in turn.
                    followers.push(at_terminals.clone());
                    followers.extend(moved_landings(&reserve, &spots, |_| true));
                }
            }
            for f in followers {
                if !attempts.contains(&f) {
                    attempts.push(f);
                }
            }
            if next == attempts.len() && !attempts.contains(&every_pin) {
                attempts.push(every_pin.clone());
            }
        }
        Err(first_failure.expect("at least one routing pass ran"))
    }

    /// Refuses `wire` at its line when it touches a shape of another net on its layer in
    /// `base`: drawn, the two would merge into one net (a wire on a rail silently joins
    /// the supply).
    fn refuse_merging(&self, wire: &FixedWire, base: &Layout) -> Result<(), SourceError> {
        let Some(other) = base.shapes.iter().find(|s| s.layer == wire.layer && s.net.as_deref() != Some(wire.net.as_str()) && s.rect.touches(&wire.rect)) else {
            return Ok(());
        };
        let layer = wire.layer.name();
        let owner = other.net.as_deref().map_or_else(|| format!("an unnamed {layer} shape"), |n| format!("net {n}'s {layer}"));
        Err(SourceError {
            file: self.file.clone(),
            line: wire.line,
            message: format!(
                "the fixed {layer} wire of net {} at {} touches {owner} at {} and would merge the two nets: keep a fixed wire clear of other nets' shapes",
                wire.net, wire.rect, other.rect
            ),
        })
    }

    /// One routing pass over `base`, keeping a via landing free on each pin in `reserve`.
    fn route_once(&self, base: &Layout, reserve: &[Landing], spots: &BTreeMap<String, Vec<Spot>>) -> anyhow::Result<(Layout, Vec<route::NetReport>)> {
        // Without a default router only the nets the script names are wired: a student
        // skeleton routes nothing until the student says what to route.
        let mut names: Vec<String> = self.order.clone();
        names.extend(
            base.terminals
                .keys()
                .filter(|n| !self.order.contains(n))
                .filter(|n| self.default_router.is_some() || self.per_net.contains_key(*n))
                .cloned(),
        );
        let index: BTreeMap<&str, usize> = names.iter().enumerate().map(|(i, n)| (n.as_str(), i)).collect();
        let mut fixed: Vec<route::Shape> = base
            .shapes
            .iter()
            .filter_map(|s| {
                let layer = shape_layer(s.layer)?;
                // Shapes of nets with nothing to route block every net (net None).
                let net = s.net.as_deref().and_then(|n| index.get(n).copied());
                Some(route::Shape { layer, rect: s.rect, net })
            })
            .collect();
        let mut extra_terminals: BTreeMap<&str, Node> = BTreeMap::new();
        for (pin, k) in reserve {
            let Some(&net) = index.get(pin.as_str()) else { continue };
            if let Some(&(at, rect)) = spots[pin].get(*k) {
                fixed.push(route::Shape { layer: ShapeLayer::Met1, rect, net: Some(net) });
                extra_terminals.insert(pin.as_str(), Node { layer: RLayer::Li1, ix: at.0, iy: at.1 });
            }
        }
        for (layer, rect) in &self.blockages {
            fixed.push(route::Shape { layer: shape_layer(*layer).unwrap(), rect: *rect, net: None });
        }
        let nets = names
            .iter()
            .map(|n| {
                let (router, costs) = self.per_net.get(n).cloned().unwrap_or((None, None));
                NetSpec {
                    name: n.clone(),
                    terminals: base.terminals[n]
                        .iter()
                        .map(|t| Node { layer: RLayer::Li1, ix: t.ix, iy: t.iy })
                        .chain(extra_terminals.get(n.as_str()).copied())
                        .collect(),
                    router: router.or(self.default_router).unwrap_or(RouterKind::Negotiated),
                    costs,
                }
            })
            .collect();
        let problem = Problem {
            grid: Grid { xs: base.xs.clone(), ys: base.ys.clone() },
            fixed,
            nets,
            costs: self.costs.unwrap_or_default(),
            rules: WireRules::sky130(),
            max_ripups: 8,
        };
        let solution = route::route_all(&problem).map_err(|e| anyhow::anyhow!("{}: {e}", base.name))?;
        // Every router's result passes the independent checker before it is drawn.
        if let Some(v) = route::check::check(&problem, &solution).first() {
            anyhow::bail!("{}: the routers drew an illegal result ({v}); please report this as a router bug", base.name);
        }
        let mut routed = base.clone();
        for s in &solution.shapes {
            let layer = match s.layer {
                ShapeLayer::Li1 => Layer::Li1,
                ShapeLayer::Mcon => Layer::Mcon,
                ShapeLayer::Met1 => Layer::Met1,
            };
            routed.shapes.push(Shape { layer, rect: s.rect, net: s.net.map(|i| names[i].clone()) });
        }
        routed.fill_notches();
        Ok((routed, solution.per_net))
    }
}

/// `reserve` with one landing of a pin that `chosen` picks moved to its next spot, for
/// each such pin that has one.
fn moved_landings(reserve: &[Landing], spots: &BTreeMap<String, Vec<Spot>>, chosen: impl Fn(&str) -> bool) -> Vec<Vec<Landing>> {
    (0..reserve.len())
        .filter(|&i| chosen(&reserve[i].0) && reserve[i].1 + 1 < spots[&reserve[i].0].len())
        .map(|i| {
            let mut moved = reserve.to_vec();
            moved[i].1 += 1;
            moved
        })
        .collect()
}

/// Grid nodes where `pin` could keep a via landing, with the met1 pad: its terminals
/// first, then free nodes (li1 clear of other nets, pad clear of other met1) nearest to
/// them.
fn landing_spots(base: &Layout, pin: &str) -> Vec<Spot> {
    let terminals = &base.terminals[pin];
    let li_half = crate::tech::RULES.li_width / 2;
    let li_clear = |x: i64, y: i64| {
        let square = Rect::new(x - li_half, y - li_half, x + li_half, y + li_half);
        base.shapes
            .iter()
            .filter(|s| s.layer == Layer::Li1 && s.net.as_deref() != Some(pin))
            .all(|s| s.rect.is_spaced(&square, crate::tech::RULES.li_space))
    };
    let mut spots: Vec<(i64, (usize, usize), Rect)> = Vec::new();
    for iy in 0..base.ys.len() {
        for ix in 0..base.xs.len() {
            let (x, y) = (base.xs[ix], base.ys[iy]);
            let distance = terminals.iter().map(|t| (base.xs[t.ix] - x).abs() + (base.ys[t.iy] - y).abs()).min().unwrap_or(0);
            if let Some(pad) = base.legal_access_pad(pin, x, y) {
                if distance == 0 || li_clear(x, y) {
                    spots.push((distance, (ix, iy), pad));
                }
            }
        }
    }
    spots.sort_by_key(|&(d, (ix, iy), _)| (d, iy, ix));
    // The terminals keep their own order, ahead of the free nodes.
    let mut ordered: Vec<Spot> = terminals
        .iter()
        .filter_map(|t| spots.iter().find(|(d, at, _)| *d == 0 && *at == (t.ix, t.iy)).map(|&(_, at, pad)| (at, pad)))
        .collect();
    ordered.extend(spots.into_iter().filter(|(d, _, _)| *d > 0).map(|(_, at, pad)| (at, pad)));
    ordered
}

/// Signal pins a block router cannot leave on met1 ([`Layout::pin_exit`]).
fn unreachable_pins(layout: &Layout) -> Vec<String> {
    layout.signal_pins().into_iter().filter(|p| layout.pin_exit(p).is_none()).map(String::from).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_every_statement() {
        let s = parse("router track\norder Y A\ncost via=50\nnet A router=maze bend=7\nblock li1 0.5 1.0 0.8 1.2\nfixed met1 A 0.2 1.0 1.6 1.14\n", Path::new("x.route")).unwrap();
        assert_eq!(s.default_router, Some(RouterKind::Track));
        assert_eq!(s.order, vec!["Y", "A"]);
        assert_eq!(s.costs.unwrap().via, 50);
        assert_eq!(s.per_net["A"].0, Some(RouterKind::Maze));
        assert_eq!(s.per_net["A"].1.unwrap().bend, 7);
        assert_eq!(s.per_net["A"].1.unwrap().via, 50);
        assert_eq!(s.blockages[0].1, Rect::new(500, 1000, 800, 1200));
        assert_eq!((s.fixed[0].net.as_str(), s.fixed[0].line), ("A", 6));
    }

    #[test]
    fn every_listed_word_is_read_in_its_place() {
        for (word, kind) in ROUTERS {
            assert_eq!(parse(&format!("router {word}\nnet A {NET_ROUTER_OPTION}={word}\n"), Path::new("v.route")).unwrap().per_net["A"].0, Some(kind));
        }
        for knob in COST_KNOBS {
            assert!(parse(&format!("cost {knob}=150\n"), Path::new("v.route")).is_ok(), "{knob}");
        }
        for (word, layer) in LAYERS {
            let s = parse(&format!("block {word} 0 0 1 1\nfixed {word} A 0 0 1 1\n"), Path::new("v.route")).unwrap();
            assert_eq!((s.blockages[0].0, s.fixed[0].layer), (layer, layer));
        }
        let every: String = STATEMENTS.iter().map(|w| format!("{w} x\n")).collect();
        let e = parse(&every, Path::new("v.route")).unwrap_err();
        assert!(!e.message.starts_with("expected `router`"), "{e}");
        assert!(parse("wire A\n", Path::new("v.route")).unwrap_err().message.contains(&one_of(STATEMENTS)));
    }

    #[test]
    fn negotiation_knobs_are_global() {
        let s = parse("router negotiated\ncost share=400 growth=200\n", Path::new("x.route")).unwrap();
        assert_eq!(s.default_router, Some(RouterKind::Negotiated));
        let c = s.costs.unwrap();
        assert_eq!((c.share, c.growth, c.via), (400, 200, Costs::default().via));
        let e = parse("cost via=5\nnet A share=10\n", Path::new("x.route")).unwrap_err();
        assert_eq!(e.line, 2);
        assert!(e.message.contains("set it on the `cost` line"), "{e}");
        let e = parse("cost growth=100\n", Path::new("x.route")).unwrap_err();
        assert!(e.message.contains("above 100"), "{e}");
    }

    #[test]
    fn a_net_ordered_twice_is_refused_at_its_line() {
        let e = parse("router maze\norder A Y\n\norder B A Y\n", Path::new("cells/x/x.route")).unwrap_err();
        assert_eq!(e.line, 4);
        assert!(e.to_string().contains("cells/x/x.route:4: net `A` is ordered twice"), "{e}");
        let e = parse("order A A Y\n", Path::new("x.route")).unwrap_err();
        assert!(e.to_string().contains("x.route:1: net `A` is ordered twice"), "{e}");
    }

    #[test]
    fn bad_lines_name_the_line() {
        let e = parse("router maze\nblock li1 0.5 1.0 0.8\n", Path::new("x.route")).unwrap_err();
        assert_eq!(e.line, 2);
        assert!(e.to_string().contains("x.route:2: expected four coordinates"), "{e}");
        let e = parse("router lee\n", Path::new("x.route")).unwrap_err();
        assert!(e.message.contains("`negotiated`, `maze` or `track`"));
        let e = parse("block li1 0.5 1.0 0.8 1.003\n", Path::new("x.route")).unwrap_err();
        assert!(e.message.contains("5 nm grid"));
    }

    /// The reference xnx2_1 (VPWR rails on li1 and met1 from y 2.48 um up) and its script with `extra` lines.
    fn xnx2_1_with(extra: &str) -> (Layout, RouteScript) {
        let cell = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/xnx2_1/xnx2_1");
        let layout = crate::layout::generate(&crate::symbolic::read(&cell.with_extension("sym")).unwrap()).unwrap();
        let text = std::fs::read_to_string(cell.with_extension("route")).unwrap() + extra;
        (layout, parse(&text, Path::new("my/xnx2_1.route")).unwrap())
    }

    #[test]
    fn a_fixed_wire_on_a_rail_is_refused_on_li1_and_met1_alike() {
        for (layer, y0, y1) in [("met1", "2.50", "2.90"), ("li1", "2.65", "2.80")] {
            let (mut layout, script) = xnx2_1_with(&format!("fixed {layer} A 2.00 {y0} 2.50 {y1}\n"));
            let line = script.fixed[0].line;
            let e = script.route(&mut layout).unwrap_err().to_string();
            let said = format!("my/xnx2_1.route:{line}: the fixed {layer} wire of net A at (2.00 {y0})-(2.50 {y1}) um touches net VPWR's {layer} at");
            assert!(e.starts_with(&said), "{e}");
            assert!(e.ends_with("and would merge the two nets: keep a fixed wire clear of other nets' shapes"), "{e}");
        }
    }

    #[test]
    fn a_fixed_wire_merges_from_a_shared_edge_on() {
        // The met1 rail's lower edge is at y 2.48 um: a wire ending there shares the edge,
        // one 5 nm short of it does not touch (the DRC checks judge its spacing).
        let (layout, script) = xnx2_1_with("fixed met1 A 2.00 2.30 2.50 2.48\nfixed met1 A 2.00 2.30 2.50 2.475\nfixed met1 VPWR 2.00 2.30 2.50 2.48\n");
        let [edge, short, own] = [0, 1, 2].map(|k| script.refuse_merging(&script.fixed[k], &layout));
        assert!(edge.unwrap_err().message.contains("touches net VPWR's met1 at (0.00 2.48)-(6.44 2.96) um"));
        assert!(short.is_ok() && own.is_ok(), "{short:?} {own:?}");
    }

    /// Routes a lab's reference placement (`cells/<lab>/<lab>.sym`, which the lab skeletons
    /// held before they left the placement to the student) in `order` with the default
    /// router, as a student's script would.
    fn route_skeleton(lab: &str, order: &str) -> anyhow::Result<Vec<route::NetReport>> {
        route_skeleton_layout(lab, order).map(|(reports, _)| reports)
    }

    /// [`route_skeleton`] with the routed layout.
    fn route_skeleton_layout(lab: &str, order: &str) -> anyhow::Result<(Vec<route::NetReport>, Layout)> {
        let sym = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(lab).join(format!("{lab}.sym"));
        let mut layout = crate::layout::generate(&crate::symbolic::read(&sym)?)?;
        let script = RouteScript { default_router: Some(RouterKind::Negotiated), order: order.split(' ').map(String::from).collect(), ..RouteScript::default() };
        let reports = script.route(&mut layout)?;
        Ok((reports, layout))
    }

    #[test]
    fn full_adder_orders_the_steep_negotiation_left_sharing_route() {
        // Both once ended with nets still sharing after the steep negotiation in all 16
        // passes; the gentle schedule routes them.
        for order in ["VGND COUT B CIN SN T3 C2 VPWR D2 CN SUM A S3", "VPWR CN CIN SUM D2 SN C2 S3 VGND COUT T3 B A"] {
            route_skeleton("fa28_1", order).unwrap_or_else(|e| panic!("{order}: {e:#}"));
        }
    }

    #[test]
    fn fa16_1_orders_both_schedules_left_sharing_route_alike() {
        // Each ended with nets still sharing after the steep and the gentle negotiation in
        // the script's order, in every pass; the first three routed only after several
        // passes with restarts that kept the script's order, the last three not at all
        // (COUT and HN sharing). The restarts' own orders do not depend on the script's,
        // so all five route, and to the very same wiring (shapes compared as a set: the
        // layout lists them by net in the script's order).
        let orders = [
            "SUM CIN H VPWR HN VGND A B COUT",
            "VPWR HN B CIN H COUT SUM VGND A",
            "COUT VPWR HN H SUM A VGND CIN B",
            "COUT HN H SUM CIN VGND A B VPWR",
            "HN VGND COUT CIN SUM H VPWR A B",
        ];
        let wiring = |order: &str| {
            let (_, layout) = route_skeleton_layout("fa16_1", order).unwrap_or_else(|e| panic!("{order}: {e:#}"));
            let mut shapes: Vec<String> = layout.shapes.iter().map(|s| format!("{s:?}")).collect();
            shapes.sort();
            shapes
        };
        let first = wiring(orders[0]);
        for order in &orders[1..] {
            assert!(wiring(order) == first, "{order} routed otherwise than {}", orders[0]);
        }
    }

    #[test]
    fn a_reserved_landing_left_without_a_way_out_moves_on() {
        // S, reserved at its first landing spot, still had no way out; the passes once
        // stopped there instead of trying its next spot.
        route_skeleton("mux2i_1", "S M A0 A1 VGND SB VPWR Y").unwrap();
    }
}
