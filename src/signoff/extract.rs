//! Magic extraction of a GDS top cell into SPICE: devices only (for LVS), with parasitic
//! C (cthresh 0), and with R and C (extresist). Pins found on one net are reported as
//! [`Short`]s, placed on the layout, and the netlists are still written. Magic's own
//! names of unlabelled nets (`a_119_47#`) encode a point of the net in its internal
//! units: [`locate_magic_names`] adds it in um.
use super::runner::{gds_with_cell, output_dir, records, run_magic, stages};
use super::short::{self, Short};
use super::{Result, SignoffError, Stage};
use serde::Serialize;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Serialize)]
pub struct Extraction {
    pub top: String,
    /// Devices only, for LVS: `<out_dir>/<top>.lvs.spice`.
    pub lvs_spice: PathBuf,
    /// Devices plus coupling and ground capacitance: `<top>.pex.spice`.
    pub pex_spice: PathBuf,
    /// Devices plus resistance and capacitance: `<top>.rc.spice`.
    pub rc_spice: PathBuf,
    /// Pins in the `.subckt` header of the LVS netlist.
    pub pins: Vec<String>,
    /// True when the GDS had no pin ports and every label was made a port.
    pub ports_made_from_labels: bool,
    /// Magic's internal unit in um, as extraction used it.
    pub um_per_unit: f64,
    /// Pins that are one net.
    pub shorts: Vec<Short>,
    pub stages: Vec<Stage>,
    pub seconds: f64,
}

/// Extracts `top` of `gds` into `out_dir` (which also receives Magic's .ext/.sim files).
/// The ports keep the order in which Magic meets their labels in the GDS, the layout's own
/// port order: the `.subckt` lines list them in it.
pub fn extract(gds: &Path, top: &str, out_dir: &Path) -> Result<Extraction> {
    extract_in_order(gds, top, out_dir, &[])
}

/// [`extract`], with the ports named in `port_order` given Magic's port indices in that
/// order first (names that are not ports of the layout are skipped; other ports follow in
/// the layout's order). The grader sets its lab's reference order so that a student's
/// label order does not matter; an empty `port_order` is [`extract`].
pub fn extract_in_order(gds: &Path, top: &str, out_dir: &Path, port_order: &[String]) -> Result<Extraction> {
    let gds = gds_with_cell(gds, top)?;
    let dir = output_dir(out_dir)?;
    let netlists =
        [".lvs.spice", ".pex.spice", ".rc.spice"].map(|suffix| dir.join(format!("{top}{suffix}")));
    for stale in &netlists {
        let _ = std::fs::remove_file(stale);
    }
    let run = run_magic(
        "extract.tcl",
        &[("gds", gds.to_str().unwrap_or_default()), ("top", top), ("port_order", &port_order.join(" "))],
        &dir,
    )?;
    let [lvs_spice, pex_spice, rc_spice] = netlists;
    let text = std::fs::read_to_string(&lvs_spice)
        .map_err(|_| SignoffError::tool("magic", format!("no netlist {}", lvs_spice.display())))?;
    for other in [&pex_spice, &rc_spice] {
        if !other.is_file() {
            return Err(SignoffError::tool(
                "magic",
                format!("no netlist {}", other.display()),
            ));
        }
    }
    let pins = subckt_pins(&text, top).unwrap_or_default();
    if pins.is_empty() {
        return Err(SignoffError::tool(
            "magic",
            format!("{} has no pins in its .subckt header", lvs_spice.display()),
        ));
    }
    let ports_made_from_labels = records(&run.stdout).any(|r| r.first() == Some(&"portmake"));
    let um_per_unit = records(&run.stdout)
        .find_map(|r| match r.as_slice() {
            ["scale", v] => v.parse::<f64>().ok(),
            _ => None,
        })
        .filter(|v| *v > 0.0)
        // Magic's scale is a single-precision float: 0.004999999888 for 5 nm.
        .map(|v| (v * 1e9).round() / 1e9)
        .ok_or_else(|| SignoffError::tool("magic", "extract.tcl printed no internal unit (SIGNOFF|scale)"))?;
    let pairs: Vec<(String, String)> = records(&run.stdout)
        .filter_map(|r| match r.as_slice() {
            ["short", a, b] => Some((a.to_string(), b.to_string())),
            _ => None,
        })
        .collect();
    let mut shorts = Vec::new();
    if !pairs.is_empty() {
        let ext = dir.join(format!("{top}.ext"));
        let text = std::fs::read_to_string(&ext).map_err(|e| SignoffError::io(&ext, e))?;
        let pins = short::ext_pins(&text, um_per_unit);
        for (a, b) in &pairs {
            shorts.push(short::locate(&gds, top, &pins, a, b, &dir)?);
        }
    }
    Ok(Extraction {
        top: top.to_string(),
        lvs_spice,
        pex_spice,
        rc_spice,
        pins,
        ports_made_from_labels,
        um_per_unit,
        shorts,
        stages: stages(&run.stdout),
        seconds: run.seconds,
    })
}

/// Pins of `.subckt cell ...` in a SPICE text, following `+` continuation lines.
pub fn subckt_pins(spice: &str, cell: &str) -> Option<Vec<String>> {
    let mut lines = spice.lines().map(str::trim);
    let header = lines.find(|l| {
        let mut words = l.split_whitespace();
        words
            .next()
            .is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))
            && words.next() == Some(cell)
    })?;
    let mut pins: Vec<String> = header
        .split_whitespace()
        .skip(2)
        .map(String::from)
        .collect();
    for line in lines {
        let Some(more) = line.strip_prefix('+') else {
            break;
        };
        pins.extend(more.split_whitespace().map(String::from));
    }
    // Parameters (`name=value`) are not pins.
    pins.retain(|p| !p.contains('='));
    Some(pins)
}

/// A length in Magic's internal units in um, to 0.1 nm (Magic's scale is a
/// single-precision float).
pub(crate) fn units_to_um(units: f64, um_per_unit: f64) -> f64 {
    (units * um_per_unit * 1e4).round() / 1e4
}

/// The point Magic's name of an unlabelled net encodes (`a_119_47#`, `w_n38_261#`: a
/// letter, then x and y in internal units, `n` for minus), in um.
pub fn magic_net_position(name: &str, um_per_unit: f64) -> Option<(f64, f64)> {
    let body = name.strip_suffix('#')?;
    let mut parts = body.split('_');
    let (prefix, x, y) = (parts.next()?, parts.next()?, parts.next()?);
    if parts.next().is_some() || prefix.len() != 1 || !prefix.chars().all(|c| c.is_ascii_lowercase()) {
        return None;
    }
    let coordinate = |s: &str| -> Option<f64> {
        let (sign, digits) = match s.strip_prefix('n') {
            Some(d) => (-1.0, d),
            None => (1.0, s),
        };
        if digits.is_empty() || !digits.chars().all(|c| c.is_ascii_digit()) {
            return None;
        }
        Some(units_to_um(sign * digits.parse::<f64>().ok()?, um_per_unit))
    };
    Some((coordinate(x)?, coordinate(y)?))
}

/// `text` with each of Magic's unlabelled net names followed by its point:
/// `a_119_47#` becomes `a_119_47# (at 0.595, 0.235 um)`.
pub fn locate_magic_names(text: &str, um_per_unit: f64) -> String {
    let is_name_char = |c: char| c.is_ascii_alphanumeric() || c == '_' || c == '#';
    let mut out = String::with_capacity(text.len());
    let mut word = String::new();
    let flush = |word: &mut String, out: &mut String| {
        out.push_str(word);
        if let Some((x, y)) = magic_net_position(word, um_per_unit) {
            let um = |v: f64| crate::route::um((v * 1000.0).round() as i64);
            out.push_str(&format!(" (at {}, {} um)", um(x), um(y)));
        }
        word.clear();
    };
    for c in text.chars() {
        if is_name_char(c) {
            word.push(c);
        } else {
            flush(&mut word, &mut out);
            out.push(c);
        }
    }
    flush(&mut word, &mut out);
    out
}

#[cfg(test)]
mod tests {
    use super::{locate_magic_names, magic_net_position, subckt_pins};

    #[test]
    fn magic_names_of_unlabelled_nets_give_their_point() {
        assert_eq!(magic_net_position("a_119_47#", 0.005), Some((0.595, 0.235)));
        assert_eq!(magic_net_position("w_n38_261#", 0.005), Some((-0.19, 1.305)));
        for not_a_point in ["VPWR", "a_119_47", "a_119#", "ab_1_2#", "a_1_2_3#", "a_x_2#", "a_n_2#"] {
            assert_eq!(magic_net_position(not_a_point, 0.005), None, "{not_a_point}");
        }
        assert_eq!(
            locate_magic_names("net: layout `a_503_47#` vs reference `QB`; VPWR, a_311_47#", 0.005),
            "net: layout `a_503_47# (at 2.515, 0.235 um)` vs reference `QB`; VPWR, a_311_47# (at 1.555, 0.235 um)"
        );
    }

    #[test]
    fn pins_follow_continuation_lines_and_skip_parameters() {
        let spice = "* x\n.subckt other Q\n.ends\n.SUBCKT inv A VGND\n+ VPWR Y w=1\nX0 Y A VGND VGND n\n.ends\n";
        assert_eq!(
            subckt_pins(spice, "inv").unwrap(),
            ["A", "VGND", "VPWR", "Y"]
        );
        assert_eq!(subckt_pins(spice, "other").unwrap(), ["Q"]);
        assert!(subckt_pins(spice, "missing").is_none());
    }
}
