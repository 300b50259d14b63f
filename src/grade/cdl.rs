//! A lab's reference netlist (CDL with `X` transistors, as the lab folders hold), read as
//! far as the device list needs: the transistors of one subcircuit with their nets, model,
//! width and length, and parallel fingers merged the way netgen merges them (same model,
//! gate, body, length and node pair; widths summed; named after the first finger).
use crate::tech::Device;
use anyhow::{bail, Context, Result};
use std::path::Path;

/// One device of the netlist, fingers merged.
#[derive(Debug, Clone, PartialEq)]
pub struct CdlDevice {
    /// As netgen names it: the instance name of the first finger without its `X`.
    pub name: String,
    pub device: Device,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    /// Total width over the fingers, nm.
    pub w: i64,
    pub l: i64,
    /// Line of the first finger.
    pub line: usize,
    /// How many lines of the netlist netgen merges into this device (1: a device of its own).
    pub fingers: usize,
}

/// The devices of subcircuit `cell` in the netlist at `path`, fingers merged.
pub fn read_devices(path: &Path, cell: &str) -> Result<Vec<CdlDevice>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse_devices(&text, cell).with_context(|| format!("{}", path.display()))
}

fn parse_devices(text: &str, cell: &str) -> Result<Vec<CdlDevice>> {
    let mut inside = false;
    let mut found = false;
    let mut devices: Vec<CdlDevice> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let words: Vec<&str> = raw.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if first.starts_with('*') {
            continue;
        }
        match first.to_ascii_lowercase().as_str() {
            ".subckt" => {
                inside = words.get(1) == Some(&cell);
                found |= inside;
                continue;
            }
            ".ends" => {
                inside = false;
                continue;
            }
            _ if !inside => continue,
            _ => {}
        }
        let device = parse_device(&words, line).with_context(|| format!("line {line}"))?;
        match devices.iter_mut().find(|d| d.device == device.device && d.gate == device.gate && d.body == device.body && d.l == device.l && same_pair(d, &device)) {
            Some(d) => {
                d.w += device.w;
                d.fingers += 1;
            }
            None => devices.push(device),
        }
    }
    if !found {
        bail!("no .SUBCKT {cell}");
    }
    if devices.is_empty() {
        bail!(".SUBCKT {cell} holds no transistor");
    }
    Ok(devices)
}

fn same_pair(a: &CdlDevice, b: &CdlDevice) -> bool {
    (a.drain == b.drain && a.source == b.source) || (a.drain == b.source && a.source == b.drain)
}

/// `X<name> <d> <g> <s> <b> sky130_fd_pr__<model> w=<um> l=<um>`.
fn parse_device(words: &[&str], line: usize) -> Result<CdlDevice> {
    let [name, drain, gate, source, body, model, params @ ..] = words else {
        bail!("expected `X<name> <d> <g> <s> <b> <model> w=<um> l=<um>`, found `{}`", words.join(" "));
    };
    let Some(name) = name.strip_prefix(['X', 'x']) else {
        bail!("expected a transistor written as an `X` instance, found `{name}`");
    };
    let Some(device) = model.strip_prefix("sky130_fd_pr__").and_then(Device::from_short_name) else {
        bail!("device {name}: `{model}` is not a transistor model the labs draw");
    };
    let (mut w, mut l) = (None, None);
    for param in params {
        let (key, value) = param.split_once('=').with_context(|| format!("device {name}: expected key=value, found `{param}`"))?;
        let um: f64 = value.parse().with_context(|| format!("device {name}: `{param}` is not a number"))?;
        let nm = Some((um * 1000.0).round() as i64);
        match key.to_ascii_lowercase().as_str() {
            "w" => w = nm,
            "l" => l = nm,
            other => bail!("device {name}: `{other}=` is not read (only w= and l=)"),
        }
    }
    let (Some(w), Some(l)) = (w, l) else {
        bail!("device {name}: expected both w= and l=");
    };
    Ok(CdlDevice {
        name: name.to_string(),
        device,
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: source.to_string(),
        body: body.to_string(),
        w,
        l,
        line,
        fingers: 1,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const FA_PART: &str = "\
* inverters
.SUBCKT gatelabs__t A COUT VGND VNB VPB VPWR
XMNC1 COUT CN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC2 VGND CN COUT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 S1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP1 T1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
.SUBCKT other A
XMO A A A A sky130_fd_pr__nfet_01v8 w=9 l=0.15
.ENDS
";

    #[test]
    fn parallel_fingers_merge_either_way_round_under_the_first_name() {
        let d = parse_devices(FA_PART, "gatelabs__t").unwrap();
        assert_eq!(d.len(), 3, "{d:?}");
        assert_eq!((d[0].name.as_str(), d[0].w, d[0].line, d[0].fingers), ("MNC1", 840, 3, 2));
        assert_eq!((d[1].name.as_str(), d[1].fingers), ("MN1", 1));
        assert_eq!((d[2].name.as_str(), d[2].device, d[2].gate.as_str()), ("MP1", Device::PfetHvt, "A"));
    }

    #[test]
    fn fingers_on_different_bodies_stay_apart() {
        let text = FA_PART.replace("XMNC2 VGND CN COUT VNB", "XMNC2 VGND CN COUT VGND");
        let d = parse_devices(&text, "gatelabs__t").unwrap();
        assert_eq!(d.len(), 4, "{d:?}");
        assert_eq!((d[0].w, d[0].fingers, d[1].name.as_str()), (420, 1, "MNC2"));
    }

    #[test]
    fn what_cannot_be_read_is_named() {
        assert!(parse_devices(FA_PART, "gatelabs__x").unwrap_err().to_string().contains("no .SUBCKT gatelabs__x"));
        let bad = FA_PART.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__res");
        let e = format!("{:#}", parse_devices(&bad, "gatelabs__t").unwrap_err());
        assert!(e.contains("line 6") && e.contains("`sky130_fd_pr__res` is not a transistor model"), "{e}");
        let bad = FA_PART.replace("w=0.52 l=0.15", "w=0.52 l=0.15 nf=2");
        assert!(format!("{:#}", parse_devices(&bad, "gatelabs__t").unwrap_err()).contains("`nf=` is not read"));
    }
}
