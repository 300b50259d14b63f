//! Reading one `.subckt` out of a SPICE file and making it simulable with the kit models.
//!
//! Our extracted netlists use X devices named `sky130_fd_pr__*` with W/L in um (the models
//! set `scale=1u`). Kit-style CDL M cards with bare model names (`nfet_01v8`) are rewritten
//! to the same X form, keeping only the geometry parameters the model subcircuits accept.
use anyhow::{bail, Context, Result};
use std::path::Path;

/// The model-name prefix of the kit's primitive devices.
pub const DEVICE_PREFIX: &str = "sky130_fd_pr__";

/// Instance parameters of the kit FET subcircuits that we pass through from M cards.
const FET_PARAMETERS: [&str; 12] = [
    "w", "l", "nf", "m", "mult", "ad", "as", "pd", "ps", "sa", "sb", "sd",
];

/// Reference widths (um) of the x1 inverter's devices, the unit of drive strength.
const X1_NFET_WIDTH_UM: f64 = 0.65;
const X1_PFET_WIDTH_UM: f64 = 1.0;

/// A subcircuit ready to be included in a deck.
#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub pins: Vec<String>,
    /// `.subckt` ... `.ends`, with every device in X form.
    pub text: String,
    pub fets: Vec<Fet>,
}

/// One transistor, as far as drive estimation needs it.
#[derive(Debug, Clone)]
pub struct Fet {
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub is_pfet: bool,
    /// Total width in um (times any multiplier).
    pub width_um: f64,
}

impl Subckt {
    /// Read subcircuit `name` (case-insensitive) from the SPICE file at `path`.
    pub fn load(path: &Path, name: &str) -> Result<Subckt> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("reading netlist {}", path.display()))?;
        Subckt::parse(&text, name).with_context(|| format!("subckt {name} in {}", path.display()))
    }

    /// Find subcircuit `name` in SPICE text.
    pub fn parse(text: &str, name: &str) -> Result<Subckt> {
        let lines = join_continuations(text);
        let start = lines
            .iter()
            .position(|l| {
                let mut t = l.split_whitespace();
                t.next().is_some_and(|k| k.eq_ignore_ascii_case(".subckt"))
                    && t.next().is_some_and(|n| n.eq_ignore_ascii_case(name))
            })
            .with_context(|| format!("no .subckt {name}"))?;
        let end = lines[start..]
            .iter()
            .position(|l| {
                l.split_whitespace()
                    .next()
                    .is_some_and(|k| k.eq_ignore_ascii_case(".ends"))
            })
            .map(|i| start + i)
            .with_context(|| format!(".subckt {name} has no .ends"))?;
        let pins: Vec<String> = lines[start]
            .split_whitespace()
            .skip(2)
            .take_while(|t| !t.contains('='))
            .map(str::to_string)
            .collect();
        let mut body = vec![format!(".subckt {name} {}", pins.join(" "))];
        let mut fets = Vec::new();
        for line in &lines[start + 1..end] {
            let first = line.chars().next().unwrap_or('*');
            let device = match first.to_ascii_lowercase() {
                'm' => Some(m_card_to_x(line)?),
                'x' => Some(line.clone()),
                _ => None,
            };
            match device {
                Some(x_line) => {
                    if let Some(fet) = parse_fet(&x_line)? {
                        fets.push(fet);
                    }
                    body.push(x_line);
                }
                None => body.push(line.clone()),
            }
        }
        body.push(".ends".to_string());
        Ok(Subckt {
            name: name.to_string(),
            pins,
            text: body.join("\n") + "\n",
            fets,
        })
    }

    /// Drive strength of `output` in x1-inverter units: for each device type, the widest
    /// set of same-gate devices touching the output, over the x1 inverter's width; the
    /// weaker type decides. Series stacks are ignored, so this is an estimate, floored at 1.
    pub fn drive_strength(&self, output: &str) -> f64 {
        let widest = |pfet: bool| {
            let mut by_gate: std::collections::BTreeMap<&str, f64> = Default::default();
            for f in self.fets.iter().filter(|f| f.is_pfet == pfet) {
                if net_of(&f.drain).eq_ignore_ascii_case(output) || net_of(&f.source).eq_ignore_ascii_case(output) {
                    *by_gate.entry(net_of(&f.gate)).or_default() += f.width_um;
                }
            }
            by_gate.values().cloned().fold(0.0, f64::max)
        };
        let n = widest(false) / X1_NFET_WIDTH_UM;
        let p = widest(true) / X1_PFET_WIDTH_UM;
        n.min(p).max(1.0)
    }
}

/// The net a node of Magic's R+C netlist belongs to: `COUT.t2` (a device terminal) and
/// `COUT.n3` (a point of the net's resistor network) are on net `COUT`; any other name is its
/// own net.
pub fn net_of(node: &str) -> &str {
    match node.rsplit_once('.') {
        Some((net, k))
            if !net.is_empty()
                && k.len() > 1
                && (k.starts_with('t') || k.starts_with('n'))
                && k[1..].bytes().all(|b| b.is_ascii_digit()) =>
        {
            net
        }
        _ => node,
    }
}

fn join_continuations(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim_end();
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
                continue;
            }
        }
        lines.push(line.to_string());
    }
    lines
}

/// `M1 d g s b nfet_01v8 w=0.65 l=0.15 topography=normal` -> `XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15`.
fn m_card_to_x(line: &str) -> Result<String> {
    let tokens: Vec<&str> = line.split_whitespace().collect();
    if tokens.len() < 6 {
        bail!("malformed M card: {line}");
    }
    let model = if tokens[5].to_ascii_lowercase().starts_with(DEVICE_PREFIX) {
        tokens[5].to_string()
    } else {
        format!("{DEVICE_PREFIX}{}", tokens[5])
    };
    let params: Vec<&str> = tokens[6..]
        .iter()
        .filter(|t| {
            t.split_once('=')
                .is_some_and(|(k, _)| FET_PARAMETERS.contains(&k.to_ascii_lowercase().as_str()))
        })
        .cloned()
        .collect();
    Ok(format!(
        "X{} {} {model} {}",
        tokens[0],
        tokens[1..5].join(" "),
        params.join(" ")
    ))
}

fn parse_fet(x_line: &str) -> Result<Option<Fet>> {
    let tokens: Vec<&str> = x_line.split_whitespace().collect();
    let Some(model) = tokens.get(5).map(|m| m.to_ascii_lowercase()) else {
        return Ok(None);
    };
    if !model.starts_with(DEVICE_PREFIX) || !(model.contains("nfet") || model.contains("pfet")) {
        return Ok(None);
    }
    let mut width = None;
    let mut multiplier = 1.0;
    for t in &tokens[6..] {
        if let Some((k, v)) = t.split_once('=') {
            match k.to_ascii_lowercase().as_str() {
                "w" => width = Some(spice_number(v)?),
                // `mult` only scales mismatch in the kit models; `m` is the instance multiplier.
                "m" => multiplier *= spice_number(v)?,
                _ => {}
            }
        }
    }
    let width = width.with_context(|| format!("device without w=: {x_line}"))?;
    Ok(Some(Fet {
        drain: tokens[1].to_string(),
        gate: tokens[2].to_string(),
        source: tokens[3].to_string(),
        is_pfet: model.contains("pfet"),
        width_um: width * multiplier,
    }))
}

/// A SPICE number with an optional scale suffix (`650000u` = 0.65, `1e+06u` = 1, `2meg`).
pub fn spice_number(text: &str) -> Result<f64> {
    let t = text.trim().to_ascii_lowercase();
    let split = t
        .char_indices()
        .find(|&(i, c)| {
            c.is_ascii_alphabetic()
                && !(c == 'e'
                    && t[i + 1..].starts_with(|n: char| n.is_ascii_digit() || n == '+' || n == '-'))
        })
        .map(|(i, _)| i)
        .unwrap_or(t.len());
    let (number, suffix) = t.split_at(split);
    let value: f64 = number
        .parse()
        .with_context(|| format!("not a number: {text}"))?;
    let scale = match suffix {
        "" => 1.0,
        s if s.starts_with("meg") => 1e6,
        s => match s.as_bytes()[0] {
            b'f' => 1e-15,
            b'p' => 1e-12,
            b'n' => 1e-9,
            b'u' => 1e-6,
            b'm' => 1e-3,
            b'k' => 1e3,
            b'g' => 1e9,
            b't' => 1e12,
            _ => bail!("unknown suffix in {text}"),
        },
    };
    Ok(value * scale)
}
