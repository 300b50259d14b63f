//! The symbolic stick source of a cell (`cells/<cell>/<cell>.sym`) and its parser.
//!
//! One statement per line, `#` starts a comment:
//!
//! ```text
//! cell gatelabs__tg_1          # layout and subckt name
//! template unithd              # unithd | double
//! pins A:inout Y:inout EN EN_B  # signal pins on li1: name[:in|out|inout], default in
//! # strip <n|p|n.lvt> w=<um> [l=<um>] [row=<k>] : <tokens>
//! strip n w=0.42 : A EN Y
//! strip p w=0.64 : . .  Y EN_B A
//! strip n w=0.42 : Y A@0.84 VGND B ~M C   # A's device 0.84 um wide, B and C 0.42 um
//! strip p :                    # an empty strip: no devices yet (a skeleton's)
//! # device <name> <n|p|n.lvt> g=<net> d=<net> s=<net> w=<min>..<max> l=<um>
//! device MN n g=EN d=A s=Y w=0.36..0.63 l=0.15
//! ```
//!
//! Strip tokens run over the cell's columns from the left: even positions are
//! diffusion nodes, odd positions gates. A diffusion token is a net (contacted),
//! `~net` (uncontacted, for series stacks) or `.` (no diffusion); a gate token is
//! the gate net or `.`, optionally `net@<um>` for a device wider or narrower than the
//! strip's `w=` (the diffusion steps beside that gate; a contact between devices of two
//! widths fits the narrower one). A device of several fingers is written out finger by
//! finger, sharing diffusion: `Y A VGND A Y` is one x2 device; [`SymbolicCell::devices`]
//! merges the fingers again. `n.lvt` strips are nfet_01v8_lvt: the generator raises their
//! diffusion, draws lvtn around them and steps the hvtp band back (see `layout`); keep
//! them off the cell's first gate positions and away from other n strips. A gate column used by an n and a p strip carries
//! one net on one poly line, unless both strips mark it split with `/net` (`/HN` under
//! `/H`): the n gate then gets its own contact below the row's gate contacts and the p gate
//! one above (see `layout`), so two nets reach the column. Several strips of one
//! kind (for example of different widths) may share a row when `. . .` separates them.
//!
//! `device` lines list the devices the strips must realize (see [`crate::device_list`]);
//! they are optional, and the builder checks the strips against them when present.
use crate::device_list::ListedDevice;
use crate::tech::{Device, RULES};
use std::fmt;
use std::path::{Path, PathBuf};

/// The words of the format, each documented in docs/format.md (a test keeps the doc
/// complete): the parser reads them from these lists.
pub const STATEMENTS: [&str; 5] = ["cell", "template", "pins", "strip", "device"];
pub const TEMPLATES: [&str; 2] = ["unithd", "double"];
pub const PIN_DIRECTIONS: [(&str, PinDirection); 3] = [("in", PinDirection::Input), ("out", PinDirection::Output), ("inout", PinDirection::Inout)];
pub const STRIP_KINDS: [(&str, Device); 3] = [("n", Device::Nfet), ("p", Device::PfetHvt), ("n.lvt", Device::NfetLvt)];
pub const STRIP_KEYS: [&str; 3] = ["w", "l", "row"];
/// The keys of a `device` line, all required, in this order.
pub const DEVICE_KEYS: [&str; 5] = ["g", "d", "s", "w", "l"];

/// `words` as "`a`, `b` or `c`", for error messages.
pub fn one_of<S: AsRef<str>>(words: impl IntoIterator<Item = S>) -> String {
    let quoted: Vec<String> = words.into_iter().map(|w| format!("`{}`", w.as_ref())).collect();
    match quoted.split_last() {
        Some((last, [])) => last.clone(),
        Some((last, rest)) => format!("{} or {last}", rest.join(", ")),
        None => String::new(),
    }
}

/// A parse error that names the file, the line and what was expected.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct SourceError {
    pub file: PathBuf,
    pub line: usize,
    pub message: String,
}

impl fmt::Display for SourceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}:{}: {}", self.file.display(), self.line, self.message)
    }
}

impl std::error::Error for SourceError {}

/// One diffusion position of a strip.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum DiffNode {
    None,
    Contacted(String),
    Floating(String),
}

impl DiffNode {
    pub fn net(&self) -> Option<&str> {
        match self {
            DiffNode::None => None,
            DiffNode::Contacted(n) | DiffNode::Floating(n) => Some(n),
        }
    }
}

/// A row of devices sharing diffusion: `diff[i]` sits at contact column `2*i`,
/// `gates[i]` at gate column `2*i+1`.
#[derive(Debug, Clone, PartialEq)]
pub struct Strip {
    pub device: Device,
    /// Drawn device width and length, nm.
    pub w: i64,
    pub l: i64,
    /// Device row of the template (0 for single height).
    pub row: usize,
    pub diff: Vec<DiffNode>,
    pub gates: Vec<Option<String>>,
    /// Drawn width of each gate position's device, nm (the strip's `w=` unless `net@<um>`).
    pub gate_w: Vec<i64>,
    /// Whether each gate position is marked split (`/net`): own poly and contact.
    pub split: Vec<bool>,
    /// Source line, for later error messages.
    pub line: usize,
}

/// A strip with no tokens yet (`strip p :`): a place the student fills.
#[derive(Debug, Clone, PartialEq)]
pub struct EmptyStrip {
    pub device: Device,
    pub row: usize,
    pub line: usize,
}

/// A transistor read off a strip.
#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub device: Device,
    pub w: i64,
    pub l: i64,
    pub gate: String,
    pub left: String,
    pub right: String,
    /// Gate column index (odd).
    pub column: usize,
}

/// A device as a netlist sees it: parallel fingers merged (same model, gate, length and
/// source/drain pair), width summed.
#[derive(Debug, Clone, PartialEq)]
pub struct NetlistDevice {
    pub device: Device,
    pub gate: String,
    /// Source/drain nets, sorted.
    pub terminals: [String; 2],
    pub l: i64,
    /// Total width over the fingers, nm.
    pub w: i64,
    pub fingers: usize,
}

impl Strip {
    /// The widest device of the strip, nm.
    pub fn max_w(&self) -> i64 {
        self.gates.iter().zip(&self.gate_w).filter(|(g, _)| g.is_some()).map(|(_, &w)| w).max().unwrap_or(self.w)
    }

    /// Width available for contacts at diffusion position `i`: the narrowest device beside it.
    pub fn contact_w(&self, i: usize) -> i64 {
        let beside = [i.checked_sub(1), (i < self.gates.len()).then_some(i)];
        beside.into_iter().flatten().filter(|&g| self.gates[g].is_some()).map(|g| self.gate_w[g]).min().unwrap_or(self.w)
    }

    /// The transistors of the strip, left to right.
    pub fn transistors(&self) -> Vec<Transistor> {
        self.gates
            .iter()
            .enumerate()
            .filter_map(|(i, g)| {
                let gate = g.clone()?;
                Some(Transistor {
                    device: self.device,
                    w: self.gate_w[i],
                    l: self.l,
                    gate,
                    left: self.diff[i].net()?.to_string(),
                    right: self.diff.get(i + 1)?.net()?.to_string(),
                    column: 2 * i + 1,
                })
            })
            .collect()
    }
}

/// Signal direction of a pin (LEF DIRECTION).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinDirection {
    Input,
    Output,
    Inout,
}

/// A parsed symbolic cell.
#[derive(Debug, Clone, PartialEq)]
pub struct SymbolicCell {
    pub name: String,
    pub template: String,
    pub pins: Vec<String>,
    /// Direction of each pin, in the order of `pins`.
    pub directions: Vec<PinDirection>,
    /// Source line of each pin's `pins` statement, in the order of `pins`.
    pub pin_lines: Vec<usize>,
    /// The strips with devices.
    pub strips: Vec<Strip>,
    pub empty_strips: Vec<EmptyStrip>,
    /// The `device` lines, in order (none when the source lists no devices).
    pub devices_listed: Vec<ListedDevice>,
    pub file: PathBuf,
}

impl SymbolicCell {
    /// Number of columns (contact and gate) the strips span.
    pub fn columns(&self) -> usize {
        self.strips.iter().map(|s| s.diff.len() * 2 - 1).max().unwrap_or(0)
    }

    pub fn transistors(&self) -> Vec<Transistor> {
        self.strips.iter().flat_map(|s| s.transistors()).collect()
    }

    /// The devices of the cell with multi-finger devices merged, in order of first finger.
    pub fn devices(&self) -> Vec<NetlistDevice> {
        let mut devices: Vec<NetlistDevice> = Vec::new();
        for t in self.transistors() {
            let mut terminals = [t.left.clone(), t.right.clone()];
            terminals.sort();
            match devices.iter_mut().find(|d| d.device == t.device && d.gate == t.gate && d.l == t.l && d.terminals == terminals) {
                Some(d) => {
                    d.w += t.w;
                    d.fingers += 1;
                }
                None => devices.push(NetlistDevice { device: t.device, gate: t.gate, terminals, l: t.l, w: t.w, fingers: 1 }),
            }
        }
        devices
    }

    /// The cell's port order, the order of the ports in its CDL's `.subckt` line and in the
    /// layout (the GDS labels, Magic's port indices), after the kit's CDL convention: the
    /// inputs in the order of the `pins` lines, then `supplies` (the cell's supply and well
    /// pins) sorted by name (`VDDL VGND VNB VPB VPWR`), then the outputs and inouts in the order
    /// of the `pins` lines. The one place the order is decided.
    pub fn port_order(&self, supplies: &[String]) -> Vec<String> {
        let signals = |outputs: bool| {
            self.pins.iter().zip(&self.directions).filter(move |(_, d)| (**d != PinDirection::Input) == outputs).map(|(p, _)| p.clone())
        };
        let mut supplies: Vec<String> = supplies.to_vec();
        supplies.sort();
        supplies.dedup();
        signals(false).chain(supplies).chain(signals(true)).collect()
    }

    /// The gate net at gate column `col`, if any strip has one.
    pub fn gate_at(&self, col: usize) -> Option<&str> {
        self.strips
            .iter()
            .find_map(|s| s.gates.get(col / 2).and_then(|g| g.as_deref()))
    }
}

/// Read and parse a symbolic source file.
pub fn read(path: &Path) -> Result<SymbolicCell, SourceError> {
    let text = std::fs::read_to_string(path).map_err(|e| SourceError {
        file: path.to_path_buf(),
        line: 0,
        message: format!("cannot read: {e}"),
    })?;
    parse(&text, path)
}

fn um_to_nm(value: &str) -> Option<i64> {
    let v: f64 = value.parse().ok()?;
    let nm = (v * 1000.0).round() as i64;
    (nm > 0 && nm % crate::tech::GRID == 0 && (v * 1000.0 - nm as f64).abs() < 1e-6).then_some(nm)
}

fn is_net_name(s: &str) -> bool {
    let mut chars = s.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic())
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Parse symbolic source text; `file` is only used in error messages.
pub fn parse(text: &str, file: &Path) -> Result<SymbolicCell, SourceError> {
    let err = |line: usize, message: String| SourceError { file: file.to_path_buf(), line, message };
    let mut name = None;
    let mut template = None;
    let mut pins = Vec::new();
    let mut directions = Vec::new();
    let mut pin_lines = Vec::new();
    let mut strips = Vec::new();
    let mut empty_strips = Vec::new();
    let mut devices_listed: Vec<ListedDevice> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let content = raw.split('#').next().unwrap_or("").trim();
        if content.is_empty() {
            continue;
        }
        let mut words = content.split_whitespace();
        let keyword = words.next().unwrap_or_default();
        if !STATEMENTS.contains(&keyword) {
            return Err(err(line, format!("expected {}, found `{keyword}`", one_of(STATEMENTS))));
        }
        match keyword {
            "cell" => {
                let n = words.next().ok_or_else(|| err(line, "expected a cell name after `cell`".into()))?;
                if !n.starts_with("gatelabs__") || !is_net_name(n) {
                    return Err(err(line, format!("expected a cell name like gatelabs__<name>, found `{n}`")));
                }
                name = Some(n.to_string());
            }
            "template" => {
                let t = words.next().unwrap_or_default();
                if !TEMPLATES.contains(&t) {
                    return Err(err(line, format!("expected template {}, found `{t}`", one_of(TEMPLATES))));
                }
                template = Some(t.to_string());
            }
            "pins" => {
                for word in words {
                    let (p, dir) = word.split_once(':').unwrap_or((word, "in"));
                    if !is_net_name(p) {
                        return Err(err(line, format!("expected a pin name (letters, digits, _), found `{p}`")));
                    }
                    let Some(&(_, direction)) = PIN_DIRECTIONS.iter().find(|(name, _)| *name == dir) else {
                        return Err(err(line, format!("expected pin direction {} after `{p}:`, found `{dir}`", one_of(PIN_DIRECTIONS.map(|(name, _)| name)))));
                    };
                    directions.push(direction);
                    pins.push(p.to_string());
                    pin_lines.push(line);
                }
            }
            "strip" => match parse_strip(content, line).map_err(|m| err(line, m))? {
                ParsedStrip::Filled(strip) => strips.push(strip),
                ParsedStrip::Empty(empty) => empty_strips.push(empty),
            },
            "device" => {
                let device = parse_device(content, file, line).map_err(|m| err(line, m))?;
                if let Some(twin) = devices_listed.iter().find(|d| d.name == device.name || d.same_place(&device)) {
                    return Err(err(line, format!("device `{}` repeats the device `{}` of line {}: list each device once (fingers merged)", device.name, twin.name, twin.line)));
                }
                devices_listed.push(device);
            }
            _ => unreachable!("every word of STATEMENTS has its arm"),
        }
    }
    let name = name.ok_or_else(|| err(1, "expected a `cell <name>` line".into()))?;
    if strips.is_empty() && empty_strips.is_empty() {
        return Err(err(text.lines().count().max(1), "expected at least one `strip` line".into()));
    }
    let cell = SymbolicCell {
        name,
        template: template.unwrap_or_else(|| "unithd".into()),
        pins,
        directions,
        pin_lines,
        strips,
        empty_strips,
        devices_listed,
        file: file.to_path_buf(),
    };
    check_gate_columns(&cell).map_err(|(line, m)| err(line, m))?;
    Ok(cell)
}

/// A `strip` line: devices, or an empty place for them.
enum ParsedStrip {
    Filled(Strip),
    Empty(EmptyStrip),
}

fn parse_strip(content: &str, line: usize) -> Result<ParsedStrip, String> {
    let (head, body) = content
        .split_once(':')
        .ok_or("expected `strip <n|p|n.lvt> w=<um> : <tokens>` with a `:` before the tokens")?;
    let mut words = head.split_whitespace().skip(1);
    let kind = words.next().unwrap_or("");
    let Some(&(_, device)) = STRIP_KINDS.iter().find(|(name, _)| *name == kind) else {
        return Err(format!("expected strip kind {}, found `{kind}`", one_of(STRIP_KINDS.map(|(name, _)| name))));
    };
    let (mut w, mut l, mut row) = (None, RULES.min_l, 0usize);
    for kv in words {
        let (k, v) = kv.split_once('=').ok_or_else(|| format!("expected key=value, found `{kv}`"))?;
        match k {
            "w" => w = Some(um_to_nm(v).ok_or_else(|| format!("expected a width in um on the 5 nm grid, found `{v}`"))?),
            "l" => l = um_to_nm(v).ok_or_else(|| format!("expected a length in um on the 5 nm grid, found `{v}`"))?,
            "row" => row = v.parse().map_err(|_| format!("expected a row number, found `{v}`"))?,
            _ => return Err(format!("expected {}, found `{k}=`", one_of(STRIP_KEYS.map(|k| format!("{k}="))))),
        }
    }
    let tokens: Vec<&str> = body.split_whitespace().collect();
    if tokens.is_empty() {
        // A skeleton's empty strip: its width comes with its devices.
        return match w {
            None if l == RULES.min_l => Ok(ParsedStrip::Empty(EmptyStrip { device, row, line })),
            _ => Err("an empty strip takes no `w=` or `l=`: write its tokens after the `:`, or leave it as `strip <kind> [row=<k>] :`".into()),
        };
    }
    let w = w.ok_or("expected `w=<um>` on the strip")?;
    if w < device.min_width() {
        return Err(format!("{} width {} um is below the library minimum {} um", device.short_name(), w as f64 / 1000.0, device.min_width() as f64 / 1000.0));
    }
    if l < RULES.min_l {
        return Err(format!("gate length {} um is below 0.15 um", l as f64 / 1000.0));
    }
    if tokens.len() % 2 == 0 {
        return Err(format!("expected an odd number of tokens (diffusion, gate, diffusion, ...), found {}", tokens.len()));
    }
    let mut diff = Vec::new();
    let mut gates = Vec::new();
    let mut gate_w = Vec::new();
    let mut split = Vec::new();
    for (i, t) in tokens.iter().enumerate() {
        if i % 2 == 0 {
            diff.push(match *t {
                "." => DiffNode::None,
                t if t.starts_with('~') && is_net_name(&t[1..]) => DiffNode::Floating(t[1..].to_string()),
                t if is_net_name(t) => DiffNode::Contacted(t.to_string()),
                t => return Err(format!("expected a diffusion token (net, ~net or .) at position {}, found `{t}`", i + 1)),
            });
        } else {
            let marked = t.starts_with('/');
            split.push(marked);
            let t = &t.trim_start_matches('/');
            let (net, own_w) = match t.split_once('@') {
                Some((net, v)) => {
                    let nm = um_to_nm(v).ok_or_else(|| format!("expected a width in um on the 5 nm grid after `{net}@` at position {}, found `{v}`", i + 1))?;
                    if nm < device.min_width() {
                        return Err(format!("{} width {} um at position {} is below the library minimum {} um", device.short_name(), nm as f64 / 1000.0, i + 1, device.min_width() as f64 / 1000.0));
                    }
                    (net, nm)
                }
                None => (*t, w),
            };
            gates.push(match net {
                "." if own_w == w && !marked => None,
                t if is_net_name(t) => Some(t.to_string()),
                t => return Err(format!("expected a gate net, `net@<um>` or `.` at position {}, found `{t}`", i + 1)),
            });
            gate_w.push(own_w);
        }
    }
    for (i, g) in gates.iter().enumerate() {
        let both_sides = diff[i] != DiffNode::None && diff[i + 1] != DiffNode::None;
        if g.is_some() && !both_sides {
            return Err(format!("gate `{}` at position {} needs diffusion on both sides", g.as_deref().unwrap(), 2 * i + 2));
        }
        if g.is_none() && both_sides {
            return Err(format!(
                "diffusion at positions {} and {} is joined without a gate: put a gate net between them or break the strip with `. . .`",
                2 * i + 1,
                2 * i + 3
            ));
        }
    }
    for (i, d) in diff.iter().enumerate() {
        if let DiffNode::Floating(n) = d {
            let gated_left = i > 0 && gates[i - 1].is_some();
            let gated_right = i < gates.len() && gates[i].is_some();
            if !(gated_left && gated_right) {
                return Err(format!("uncontacted diffusion `~{n}` at position {} must sit between two gates", 2 * i + 1));
            }
        }
    }
    Ok(ParsedStrip::Filled(Strip { device, w, l, row, diff, gates, gate_w, split, line }))
}

/// `device <name> <kind> g=<net> d=<net> s=<net> w=<min>..<max> l=<um>`.
fn parse_device(content: &str, file: &Path, line: usize) -> Result<ListedDevice, String> {
    let form = "`device <name> <n|p|n.lvt> g=<net> d=<net> s=<net> w=<min>..<max> l=<um>`";
    let mut words = content.split_whitespace().skip(1);
    let name = words.next().ok_or_else(|| format!("expected {form}"))?;
    if !is_net_name(name) {
        return Err(format!("expected a device name (letters, digits, _), found `{name}`"));
    }
    let kind = words.next().unwrap_or("");
    let Some(&(_, device)) = STRIP_KINDS.iter().find(|(word, _)| *word == kind) else {
        return Err(format!("expected device kind {} after `{name}`, found `{kind}`", one_of(STRIP_KINDS.map(|(word, _)| word))));
    };
    let mut values: [Option<&str>; 5] = [None; 5];
    for kv in words {
        let (k, v) = kv.split_once('=').ok_or_else(|| format!("expected key=value, found `{kv}`"))?;
        let Some(slot) = DEVICE_KEYS.iter().position(|key| *key == k) else {
            return Err(format!("expected {}, found `{k}=`", one_of(DEVICE_KEYS.map(|k| format!("{k}=")))));
        };
        if values[slot].replace(v).is_some() {
            return Err(format!("`{k}=` is given twice"));
        }
    }
    let value = |key: &str| {
        let slot = DEVICE_KEYS.iter().position(|k| *k == key).expect("a device key");
        values[slot].ok_or_else(|| format!("expected `{key}=` on the device line: {form}"))
    };
    let net = |key: &str| -> Result<String, String> {
        let v = value(key)?;
        if is_net_name(v) {
            Ok(v.to_string())
        } else {
            Err(format!("expected a net name after `{key}=`, found `{v}`"))
        }
    };
    let width = value("w")?;
    let (low, high) = width.split_once("..").ok_or_else(|| format!("expected `w=<min>..<max>` (um), found `w={width}`"))?;
    let um = |v: &str, what: &str| um_to_nm(v).ok_or_else(|| format!("expected {what} in um on the 5 nm grid, found `{v}`"));
    let (w_min, w_max) = (um(low, "a width")?, um(high, "a width")?);
    if w_min > w_max {
        return Err(format!("the width range {low}..{high} is empty: write the smaller width first"));
    }
    Ok(ListedDevice {
        name: name.to_string(),
        device,
        gate: net("g")?,
        drain: net("d")?,
        source: net("s")?,
        w_min,
        w_max,
        l: um(value("l")?, "a length")?,
        reference_w: None,
        file: file.to_path_buf(),
        line,
    })
}

fn check_gate_columns(cell: &SymbolicCell) -> Result<(), (usize, String)> {
    for (a_index, a) in cell.strips.iter().enumerate() {
        for b in &cell.strips[a_index + 1..] {
            if a.row != b.row {
                continue;
            }
            if a.device.is_n() == b.device.is_n() {
                // Strips of one kind may share a row (e.g. with different widths) if a
                // whole gate pitch of empty diffusion separates them (difftap.3).
                let span = |s: &Strip| {
                    let used: Vec<usize> = s.diff.iter().enumerate().filter(|(_, d)| **d != DiffNode::None).map(|(i, _)| i).collect();
                    (used[0], used[used.len() - 1])
                };
                let ((a0, a1), (b0, b1)) = (span(a), span(b));
                if !(a1 + 2 <= b0 || b1 + 2 <= a0) {
                    return Err((b.line, format!("this {} strip overlaps or touches the one on line {}: leave `. . .` between strips of one kind", if b.device.is_n() { "n" } else { "p" }, a.line)));
                }
                continue;
            }
            for (i, (ga, gb)) in a.gates.iter().zip(&b.gates).enumerate() {
                if let (Some(x), Some(y)) = (ga, gb) {
                    match (a.split[i], b.split[i]) {
                        (true, true) => {}
                        (false, false) if x == y => {}
                        (false, false) => return Err((b.line, format!("gate column {} carries `{x}` on one strip and `{y}` on the other: mark both `/{x}` and `/{y}` to split the column", 2 * i + 2))),
                        _ => return Err((b.line, format!("gate column {} is marked split (`/`) on one strip only: mark it on both", 2 * i + 2))),
                    }
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const TG: &str = "cell gatelabs__tg_1\npins A Y EN EN_B\nstrip n w=0.42 : A EN Y\nstrip p w=0.64 : . . Y EN_B A\n";

    #[test]
    fn parses_a_transmission_gate() {
        let c = parse(TG, Path::new("tg.sym")).unwrap();
        assert_eq!(c.name, "gatelabs__tg_1");
        assert_eq!(c.columns(), 5);
        let t = c.transistors();
        assert_eq!(t.len(), 2);
        assert_eq!((t[0].gate.as_str(), t[0].left.as_str(), t[0].right.as_str()), ("EN", "A", "Y"));
        assert_eq!(t[1].device, Device::PfetHvt);
        assert_eq!(t[1].column, 3);
    }

    #[test]
    fn port_order_is_inputs_then_sorted_supplies_then_outputs() {
        let text = "cell gatelabs__x\npins SUM:out A:in Z:inout B COUT:out\nstrip n w=0.42 : SUM A Z B COUT\n";
        let c = parse(text, Path::new("x.sym")).unwrap();
        let supplies: Vec<String> = ["VPWR", "VNB", "VGND", "VPB", "VDDL", "VGND"].map(String::from).to_vec();
        assert_eq!(c.port_order(&supplies), ["A", "B", "VDDL", "VGND", "VNB", "VPB", "VPWR", "SUM", "Z", "COUT"]);
        // The order within each group is the `pins` line's: swapping two pins there swaps them.
        let swapped = parse(&text.replace("SUM:out A:in", "A:in SUM:out").replace("Z:inout B COUT:out", "COUT:out B Z:inout"), Path::new("x.sym")).unwrap();
        assert_eq!(swapped.port_order(&supplies), ["A", "B", "VDDL", "VGND", "VNB", "VPB", "VPWR", "SUM", "COUT", "Z"]);
        assert_eq!(c.port_order(&[]), ["A", "B", "SUM", "Z", "COUT"]);
    }

    fn error_of(text: &str) -> SourceError {
        parse(text, Path::new("bad.sym")).unwrap_err()
    }

    #[test]
    fn each_kind_is_refused_one_grid_step_under_its_models_narrowest_bin() {
        for (kind, min) in [("n", "0.36"), ("p", "0.36"), ("n.lvt", "0.42")] {
            let at = format!("cell gatelabs__x\nstrip {kind} w={min} : A B Y\n");
            assert!(parse(&at, Path::new("ok.sym")).is_ok(), "{kind} at {min}");
            let under = format!("{:.3}", min.parse::<f64>().unwrap() - 0.005);
            let e = error_of(&format!("cell gatelabs__x\nstrip {kind} w={under} : A B Y\n"));
            assert!(e.message.contains(&format!("below the library minimum {min}")), "{kind}: {e}");
        }
    }

    #[test]
    fn malformed_lines_name_file_line_and_expectation() {
        let e = error_of("cell gatelabs__x\nstrip n w=0.42 : A EN\n");
        assert_eq!(e.line, 2);
        assert!(e.to_string().starts_with("bad.sym:2: expected an odd number"), "{e}");
        let e = error_of("cell gatelabs__x\nstrip n w=0.30 : A EN Y\n");
        assert!(e.message.contains("below the library minimum 0.36"), "{e}");
        let e = error_of("cell gatelabs__x\nwires A\n");
        assert_eq!(e.line, 2);
        assert!(e.message.starts_with("expected `cell`"));
        let e = error_of("cell gatelabs__x\nstrip n w=0.42 : A EN Y\nstrip p w=0.42 : A EB Y\n");
        assert!(e.message.contains("mark both `/EN` and `/EB`"), "{e}");
        let e = error_of("cell gatelabs__x\nstrip n w=0.42 : A /EN Y\nstrip p w=0.42 : A EB Y\n");
        assert!(e.message.contains("on one strip only"), "{e}");
        let c = parse("cell gatelabs__x\nstrip n w=0.42 : A /EN Y\nstrip p w=0.42 : A /EB@0.60 Y\n", Path::new("s.sym")).unwrap();
        assert_eq!((c.strips[0].split[0], c.strips[1].gate_w[0]), (true, 600));
        assert_eq!(c.transistors().iter().map(|t| t.gate.as_str()).collect::<Vec<_>>(), ["EN", "EB"]);
        let e = error_of("cell gatelabs__x\nstrip n w=0.42 : A E Y\nstrip n w=0.6 : . . . . B F C\n");
        assert!(e.message.contains("leave `. . .`"), "{e}");
        assert!(parse("cell gatelabs__x\nstrip n w=0.42 : A E Y\nstrip n w=0.6 : . . . . . . B F C\n", Path::new("ok.sym")).is_ok());
        let e = error_of("cell gatelabs__x\nstrip n w=0.42 : A . Y\n");
        assert!(e.message.contains("joined without a gate"), "{e}");
        let e = error_of("cell gatelabs__x\nstrip n w=0.423 : A E Y\n");
        assert!(e.message.contains("5 nm grid"), "{e}");
        let e = error_of("pins A\n");
        assert!(e.message.contains("`cell <name>`"));
    }

    #[test]
    fn every_listed_word_is_read_in_its_place() {
        let with = |lines: &str| parse(&format!("cell gatelabs__x\n{lines}\nstrip n w=0.42 : A E Y\n"), Path::new("v.sym"));
        for t in TEMPLATES {
            assert_eq!(with(&format!("template {t}")).unwrap().template, t);
        }
        for (word, direction) in PIN_DIRECTIONS {
            assert_eq!(with(&format!("pins A:{word}")).unwrap().directions, [direction]);
        }
        for (word, device) in STRIP_KINDS {
            let c = parse(&format!("cell gatelabs__x\nstrip {word} w=0.42 : A E Y\n"), Path::new("v.sym")).unwrap();
            assert_eq!(c.strips[0].device, device);
        }
        for key in STRIP_KEYS {
            let value = match key {
                "row" => "0",
                "l" => "0.15",
                _ => "0.42",
            };
            assert!(with(&format!("strip n w=0.42 {key}={value} : . . . . . . B F C")).is_ok(), "{key}=");
        }
        for (word, device) in STRIP_KINDS {
            let c = with(&format!("device M1 {word} g=E d=A s=Y w=0.42..0.60 l=0.15")).unwrap();
            assert_eq!(c.devices_listed[0].device, device);
        }
        for key in DEVICE_KEYS {
            let line = "device M1 n g=E d=A s=Y w=0.42..0.60 l=0.15";
            let without = line.split(' ').filter(|w| !w.starts_with(&format!("{key}="))).collect::<Vec<_>>().join(" ");
            assert!(with(&without).unwrap_err().message.contains(&format!("expected `{key}=` on the device line")), "{key}=");
        }
        assert_eq!(one_of(STATEMENTS), "`cell`, `template`, `pins`, `strip` or `device`");
        assert!(error_of("cell gatelabs__x\nwire A\n").message.contains(&one_of(STATEMENTS)));
    }

    #[test]
    fn device_lines_and_empty_strips_are_read() {
        let text = "cell gatelabs__tg_1\npins A Y EN EN_B\ndevice MN n g=EN d=A s=Y w=0.36..0.63 l=0.15\nstrip n :\nstrip p row=0 :\n";
        let c = parse(text, Path::new("s.sym")).unwrap();
        assert!(c.strips.is_empty());
        assert_eq!(c.empty_strips, [EmptyStrip { device: Device::Nfet, row: 0, line: 4 }, EmptyStrip { device: Device::PfetHvt, row: 0, line: 5 }]);
        let d = &c.devices_listed[0];
        assert_eq!((d.name.as_str(), d.gate.as_str(), d.drain.as_str(), d.source.as_str(), d.w_min, d.w_max, d.l, d.line), ("MN", "EN", "A", "Y", 360, 630, 150, 3));
        assert_eq!(d.statement(), "device MN n g=EN d=A s=Y w=0.36..0.63 l=0.15");
        let e = error_of("cell gatelabs__x\nstrip n w=0.42 :\n");
        assert!(e.message.contains("an empty strip takes no `w=`"), "{e}");
        let e = error_of("cell gatelabs__x\ndevice M1 n g=E d=A s=Y w=0.60..0.42 l=0.15\nstrip n :\n");
        assert!(e.message.contains("range 0.60..0.42 is empty"), "{e}");
        let e = error_of("cell gatelabs__x\ndevice M1 n g=E d=A s=Y w=0.42 l=0.15\nstrip n :\n");
        assert!(e.message.contains("expected `w=<min>..<max>`"), "{e}");
        let e = error_of("cell gatelabs__x\ndevice M1 n g=E d=A s=Y w=0.42..0.60 l=0.15\ndevice M2 n g=E d=Y s=A w=0.42..0.60 l=0.15\nstrip n :\n");
        assert_eq!(e.line, 3);
        assert!(e.message.contains("repeats the device `M1` of line 2"), "{e}");
        let e = error_of("cell gatelabs__x\ndevice M1 q g=E d=A s=Y w=0.42..0.60 l=0.15\nstrip n :\n");
        assert!(e.message.contains("expected device kind `n`, `p` or `n.lvt` after `M1`"), "{e}");
    }

    #[test]
    fn a_gate_may_carry_its_own_width() {
        let c = parse("cell gatelabs__x\nstrip n w=0.42 : Y A@0.84 VGND B ~M C Y\n", Path::new("w.sym")).unwrap();
        let widths: Vec<i64> = c.transistors().iter().map(|t| t.w).collect();
        assert_eq!(widths, [840, 420, 420]);
        let s = &c.strips[0];
        assert_eq!(s.max_w(), 840);
        assert_eq!((s.contact_w(0), s.contact_w(1), s.contact_w(3)), (840, 420, 420));
        let e = error_of("cell gatelabs__x\nstrip n w=0.42 : Y A@0.30 VGND\n");
        assert!(e.message.contains("0.3 um at position 2 is below the library minimum 0.36"), "{e}");
        let e = error_of("cell gatelabs__x\nstrip n w=0.42 : Y A@x VGND\n");
        assert!(e.message.contains("after `A@`"), "{e}");
    }

    #[test]
    fn fingers_of_one_device_merge_into_one_netlist_device() {
        let c = parse("cell gatelabs__x\nstrip n w=0.60 : Y A VGND A Y B ~M A@0.42 VGND\n", Path::new("f.sym")).unwrap();
        let d = c.devices();
        assert_eq!(d.len(), 3, "{d:?}");
        assert_eq!((d[0].gate.as_str(), d[0].fingers, d[0].w), ("A", 2, 1200));
        assert_eq!(d[0].terminals, ["VGND".to_string(), "Y".to_string()]);
        // The third A gate drives another node pair (the stack), so it stays its own device.
        assert_eq!((d[2].gate.as_str(), d[2].fingers, d[2].w), ("A", 1, 420));
    }
}
