//! SKY130 process facts used by the generator: GDS layers, the design-rule values the
//! generator relies on (each named by its kit rule), and the standard-cell templates.
//!
//! This is the one place for these numbers. All lengths are integer nanometres; the
//! manufacturing grid is 5 nm, so every value here is a multiple of 5.

/// The manufacturing grid, nm.
pub const GRID: i64 = 5;

/// A GDS layer/datatype pair.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

const fn gl(layer: i16, datatype: i16) -> GdsLayer {
    GdsLayer { layer, datatype }
}

/// A drawn layer of the kit, by its kit name (`li1`, `met1`, `areaid.standardc`, ...).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Pwell,
    Diff,
    Tap,
    Poly,
    Licon1,
    Npc,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Nsdm,
    Psdm,
    Hvtp,
    Lvtn,
    AreaidStandardc,
    PrBoundary,
}

impl Layer {
    pub const ALL: [Layer; 18] = [
        Layer::Nwell,
        Layer::Pwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon1,
        Layer::Npc,
        Layer::Li1,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Hvtp,
        Layer::Lvtn,
        Layer::AreaidStandardc,
        Layer::PrBoundary,
    ];

    /// The kit's name of the layer.
    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Pwell => "pwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Licon1 => "licon1",
            Layer::Npc => "npc",
            Layer::Li1 => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via => "via",
            Layer::Met2 => "met2",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Hvtp => "hvtp",
            Layer::Lvtn => "lvtn",
            Layer::AreaidStandardc => "areaid.standardc",
            Layer::PrBoundary => "prBoundary",
        }
    }

    /// GDS layer/datatype of the drawing purpose (sky130A layer map).
    pub fn drawing(self) -> GdsLayer {
        match self {
            Layer::Nwell => gl(64, 20),
            Layer::Pwell => gl(64, 44),
            Layer::Diff => gl(65, 20),
            Layer::Tap => gl(65, 44),
            Layer::Poly => gl(66, 20),
            Layer::Licon1 => gl(66, 44),
            Layer::Npc => gl(95, 20),
            Layer::Li1 => gl(67, 20),
            Layer::Mcon => gl(67, 44),
            Layer::Met1 => gl(68, 20),
            Layer::Via => gl(68, 44),
            Layer::Met2 => gl(69, 20),
            Layer::Nsdm => gl(93, 44),
            Layer::Psdm => gl(94, 20),
            Layer::Hvtp => gl(78, 44),
            Layer::Lvtn => gl(125, 44),
            Layer::AreaidStandardc => gl(81, 4),
            Layer::PrBoundary => gl(235, 4),
        }
    }

    /// GDS layer/datatype of the pin purpose, for layers that carry pins.
    pub fn pin(self) -> Option<GdsLayer> {
        match self {
            Layer::Nwell => Some(gl(64, 16)),
            Layer::Pwell => Some(gl(122, 16)),
            Layer::Li1 => Some(gl(67, 16)),
            Layer::Met1 => Some(gl(68, 16)),
            Layer::Met2 => Some(gl(69, 16)),
            _ => None,
        }
    }

    /// GDS layer/datatype of the label (text) purpose.
    pub fn label(self) -> Option<GdsLayer> {
        match self {
            Layer::Nwell => Some(gl(64, 5)),
            Layer::Pwell => Some(gl(64, 59)),
            Layer::Li1 => Some(gl(67, 5)),
            Layer::Met1 => Some(gl(68, 5)),
            Layer::Met2 => Some(gl(69, 5)),
            _ => None,
        }
    }

    /// The LEF layer name, for routing layers.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li1 => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Mcon => Some("mcon"),
            Layer::Via => Some("via"),
            _ => None,
        }
    }
}

/// A transistor model of the kit.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Device {
    Nfet,
    NfetLvt,
    PfetHvt,
}

impl Device {
    pub fn short_name(self) -> &'static str {
        match self {
            Device::Nfet => "nfet_01v8",
            Device::NfetLvt => "nfet_01v8_lvt",
            Device::PfetHvt => "pfet_01v8_hvt",
        }
    }
    /// The full model name, as Magic's extraction and netgen expect it.
    pub fn model(self) -> String {
        format!("sky130_fd_pr__{}", self.short_name())
    }
    pub fn from_short_name(s: &str) -> Option<Device> {
        [Device::Nfet, Device::NfetLvt, Device::PfetHvt]
            .into_iter()
            .find(|d| d.short_name() == s)
    }
    pub fn is_n(self) -> bool {
        !matches!(self, Device::PfetHvt)
    }
    /// The kit's smallest width of this model at the minimum gate length, nm: its
    /// narrowest bin in `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__<model>__tt.pm3.spice`.
    pub fn model_min_width(self) -> i64 {
        match self {
            Device::Nfet => 360,
            Device::NfetLvt => 420,
            Device::PfetHvt => 360,
        }
    }
    /// Smallest drawn width the library allows for this device: the model's narrowest bin,
    /// since a narrower device builds clean but has no model to simulate it with.
    pub fn min_width(self) -> i64 {
        self.model_min_width()
    }
}

/// Design-rule values the generator relies on. Each field names its kit rule.
#[derive(Debug, Clone, Copy)]
pub struct Rules {
    /// poly.1a: minimum poly width (also the minimum gate length).
    pub poly_width: i64,
    /// poly.2: poly spacing.
    pub poly_space: i64,
    /// poly.4: poly to diff spacing.
    pub poly_diff_space: i64,
    /// poly.7: diff extension past a gate.
    pub diff_past_gate: i64,
    /// poly.8: poly end-cap past diff.
    pub poly_endcap: i64,
    /// difftap.1: diff width.
    pub diff_width: i64,
    /// difftap.3: diff spacing.
    pub diff_space: i64,
    /// difftap.8: nwell enclosure of pdiff.
    pub nwell_encl_pdiff: i64,
    /// difftap.9: ndiff to nwell spacing.
    pub ndiff_nwell_space: i64,
    /// licon.1: licon size.
    pub licon_size: i64,
    /// licon.2: licon spacing.
    pub licon_space: i64,
    /// licon.5a: diff enclosure of licon.
    pub diff_encl_licon: i64,
    /// licon.5c: diff enclosure of licon on one of two adjacent sides.
    pub diff_encl_licon_end: i64,
    /// licon.8: poly enclosure of licon.
    pub poly_encl_licon: i64,
    /// licon.8a: poly enclosure of licon on one of two adjacent sides.
    pub poly_encl_licon_end: i64,
    /// licon.11: licon on diff to gate spacing.
    pub licon_gate_space: i64,
    /// licon.14: poly licon to diff spacing.
    pub poly_licon_diff_space: i64,
    /// licon.9 + psdm.5a: poly licon to p diffusion (licon to psdm 0.11, psdm around pdiff
    /// 0.125); Magic checks the sum.
    pub poly_licon_pdiff_space: i64,
    /// licon.15: npc enclosure of poly licon.
    pub npc_encl_licon: i64,
    /// li.1: li1 width.
    pub li_width: i64,
    /// li.3: li1 spacing.
    pub li_space: i64,
    /// li.5: li1 enclosure of licon on one of two adjacent sides.
    pub li_encl_licon_end: i64,
    /// li.6: li1 minimum area (nm^2).
    pub li_min_area: i64,
    /// ct.1: mcon size.
    pub mcon_size: i64,
    /// ct.2: mcon spacing.
    pub mcon_space: i64,
    /// m1.1: met1 width.
    pub met1_width: i64,
    /// m1.2: met1 spacing.
    pub met1_space: i64,
    /// m1.4: met1 enclosure of mcon.
    pub met1_encl_mcon: i64,
    /// m1.5: met1 enclosure of mcon on one of two adjacent sides.
    pub met1_encl_mcon_end: i64,
    /// m1.6: met1 minimum area (nm^2).
    pub met1_min_area: i64,
    /// via.1a: via size.
    pub via_size: i64,
    /// via.2: via spacing.
    pub via_space: i64,
    /// via.4a: met1 enclosure of via.
    pub met1_encl_via: i64,
    /// via.5a: met1 enclosure of via on one of two adjacent sides.
    pub met1_encl_via_end: i64,
    /// m2.1: met2 width.
    pub met2_width: i64,
    /// m2.2: met2 spacing.
    pub met2_space: i64,
    /// m2.4 / m2.5: met2 enclosure of via, and on one of two adjacent sides.
    pub met2_encl_via: i64,
    pub met2_encl_via_end: i64,
    /// nsd.1 / psd.1 / hvtp.1 / lvtn.1: implant and threshold-layer width.
    pub implant_width: i64,
    /// nsd.2 / psd.2 / hvtp.2 / lvtn.2: implant and threshold-layer spacing.
    pub implant_space: i64,
    /// npc.1 / npc.2: NPC width and spacing.
    pub npc_width: i64,
    pub npc_space: i64,
    /// licon.4: licon on diff to NPC spacing.
    pub npc_diff_licon_space: i64,
    /// nwell.1 / nwell.2a: nwell width and spacing.
    pub nwell_width: i64,
    pub nwell_space: i64,
    /// lvtn.4b: lvtn enclosure of a gate.
    pub lvtn_encl_gate: i64,
    /// lvtn.9: lvtn to hvtp spacing.
    pub lvtn_hvtp_space: i64,
    /// lvtn.13: lvtn minimum area (nm^2).
    pub lvtn_min_area: i64,
    /// hvtp.3: hvtp enclosure of a pfet gate.
    pub hvtp_encl_pfet: i64,
    /// licon.7: tap enclosure of licon.
    pub tap_encl_licon: i64,
    /// nsd.5a / psd.5a: implant enclosure of tap.
    pub implant_encl_tap: i64,
    /// Library rule: gate length at least 0.15 um.
    pub min_l: i64,
}

pub const RULES: Rules = Rules {
    poly_width: 150,
    poly_space: 210,
    poly_diff_space: 75,
    diff_past_gate: 250,
    poly_endcap: 130,
    diff_width: 150,
    diff_space: 270,
    nwell_encl_pdiff: 180,
    ndiff_nwell_space: 340,
    licon_size: 170,
    licon_space: 170,
    diff_encl_licon: 40,
    diff_encl_licon_end: 60,
    poly_encl_licon: 50,
    poly_encl_licon_end: 80,
    licon_gate_space: 55,
    poly_licon_diff_space: 190,
    poly_licon_pdiff_space: 235,
    npc_encl_licon: 100,
    li_width: 170,
    li_space: 170,
    li_encl_licon_end: 80,
    li_min_area: 56_100,
    mcon_size: 170,
    mcon_space: 190,
    met1_width: 140,
    met1_space: 140,
    met1_encl_mcon: 30,
    met1_encl_mcon_end: 60,
    met1_min_area: 83_000,
    via_size: 150,
    via_space: 170,
    met1_encl_via: 55,
    met1_encl_via_end: 85,
    met2_width: 140,
    met2_space: 140,
    met2_encl_via: 55,
    met2_encl_via_end: 85,
    implant_width: 380,
    implant_space: 380,
    npc_width: 270,
    npc_space: 270,
    npc_diff_licon_space: 90,
    nwell_width: 840,
    nwell_space: 1270,
    lvtn_encl_gate: 180,
    lvtn_hvtp_space: 380,
    lvtn_min_area: 265_000,
    hvtp_encl_pfet: 180,
    tap_encl_licon: 120,
    implant_encl_tap: 125,
    min_l: 150,
};

/// Rail-side edge of an nfet_01v8_lvt strip's diffusion in a row whose nfets start at
/// `ndiff_base`: raised so the lvtn around it (lvtn.4b) keeps half of lvtn.2 from the rail
/// line. A mirrored row's lvtn then stays lvtn.2 apart, and since kit cells draw no lvtn,
/// any neighbour's lvtn is at least as far away. The lvtn never reaches a cell edge.
pub fn lvt_ndiff_base(ndiff_base: i64) -> i64 {
    ndiff_base.max(RULES.implant_space / 2 + RULES.lvtn_encl_gate)
}

/// A cell template: the fixed frame every cell of a row kind is drawn in.
#[derive(Debug, Clone)]
pub struct Template {
    /// SITE name in the LEF.
    pub site: &'static str,
    /// Site width (the cell width is a multiple of it).
    pub site_width: i64,
    /// Cell height.
    pub height: i64,
    /// Power rails: net name, centre y, and the rail's metal layer. Width is `rail_width`.
    pub rails: Vec<Rail>,
    /// met1 rail width.
    pub rail_width: i64,
    /// li1 rail half-height (li1 strip under each met1 rail).
    pub li_rail_half: i64,
    /// Well regions: nwell bands (y0, y1) drawn across the cell and `well_overhang` past its sides.
    pub nwells: Vec<(i64, i64)>,
    pub well_overhang: i64,
    /// Implant and marker bands across the full cell width: (layer, y0, y1); see [`EDGE_LAYERS`].
    pub implants: Vec<(Layer, i64, i64)>,
    /// Device rows: where n and p diffusion may sit.
    pub rows: Vec<DeviceRow>,
}

/// A power rail of a template.
#[derive(Debug, Clone)]
pub struct Rail {
    pub net: &'static str,
    pub y: i64,
    pub layer: Layer,
    /// LEF USE of the rail's pin.
    pub use_: RailUse,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RailUse {
    Power,
    Ground,
}

/// One band of devices: an n strip and a p strip between two rails.
#[derive(Debug, Clone, Copy)]
pub struct DeviceRow {
    /// Edge of the n diffusion nearest its ground rail, and the farthest it may reach.
    pub ndiff_base: i64,
    pub ndiff_limit: i64,
    /// Edge of the p diffusion nearest its power rail, and the farthest it may reach.
    pub pdiff_base: i64,
    pub pdiff_limit: i64,
    /// +1 when the n strip is below the p strip, -1 when mirrored.
    pub dir: i64,
}

/// Horizontal layout grid shared by every template: diffusion-contact and gate columns
/// alternate at half the gate pitch.
pub mod grid {
    /// Gate-to-gate pitch (contacted poly pitch).
    pub const GATE_PITCH: i64 = 480;
    /// x of the first diffusion-contact column.
    pub const FIRST_COLUMN: i64 = 280;
    /// Gap kept between diffusion and the cell edge (half of difftap.3, rounded up to grid).
    pub const DIFF_EDGE_GAP: i64 = 135;

    /// x of column `i`: even columns are diffusion-contact columns, odd ones gates.
    pub fn column_x(i: usize) -> i64 {
        FIRST_COLUMN + (GATE_PITCH / 2) * i as i64
    }
}

/// Top of the n diffusion: licon.4 below the NPC band (the kit's 0.65 um nfets end here too).
const NDIFF_LIMIT: i64 = NPC_BAND.0 - RULES.npc_diff_licon_space;

/// The full-width NPC band of a single-height row, row-local y (see [`EDGE_LAYERS`]).
pub const NPC_BAND: (i64, i64) = (975, 1345);

/// One layer of the abutment rule: its kit width and spacing rules, and how far its
/// shapes other than the template's full-width bands stay inside the side edges.
#[derive(Debug, Clone, Copy)]
pub struct EdgeLayer {
    pub layer: Layer,
    pub width: i64,
    pub space: i64,
    pub keepback: i64,
}

/// The abutment rule for every implant and marker layer that can reach a side edge.
///
/// Where two cells abut, their shapes on these layers merge at the shared edge; a band
/// meeting a neighbour's band at another height necks below the layer's width (our first
/// cells centred NPC on their own gate contacts and showed npc.1 necks of 0.17-0.20 um
/// beside kit cells). So on these layers a cell draws exactly the template's bands
/// ([`Template::implants`], [`Template::nwells`]) across its full width, at the heights
/// most kit cells show at their side edges, and keeps every other shape `keepback`
/// inside both side edges. A band may have an inner hole (hvtp over lvt nfets) as long as
/// each piece reaching an edge keeps the band's heights for `keepback` inward, so the
/// edge profile a neighbour sees is the band's.
///
/// Kit evidence, side edges of the 437 framed `sky130_fd_sc_hd` cells (the rest of each
/// count is mostly double-height cells and taps; `abut_screen.py` checks all of them):
/// - npc 0.975-1.345 um on 398 right and 363 left edges, 10 cells draw none at an edge;
///   kit nfets end at 0.885 um (0.65 um wide), licon.4 (0.09) below the band;
/// - nsdm -0.19-1.015 on 425 / 425; psdm 1.355-2.91 on 399 right / 349 left;
/// - hvtp 1.25-2.72 on 430 / 430; nwell 1.305-2.91 past both sides by 0.19 on 430 / 430;
/// - lvtn: no hd cell draws any, so half of lvtn.2 kept back from each side suffices
///   for two of our cells to abut.
///
/// Keepbacks: npc.2 / nsd.2 / psd.2 / hvtp.2 / nwell.2a in full, since a kit neighbour
/// may draw these layers right up to the edge.
pub const EDGE_LAYERS: [EdgeLayer; 6] = [
    EdgeLayer { layer: Layer::Npc, width: RULES.npc_width, space: RULES.npc_space, keepback: RULES.npc_space },
    EdgeLayer { layer: Layer::Nsdm, width: RULES.implant_width, space: RULES.implant_space, keepback: RULES.implant_space },
    EdgeLayer { layer: Layer::Psdm, width: RULES.implant_width, space: RULES.implant_space, keepback: RULES.implant_space },
    EdgeLayer { layer: Layer::Hvtp, width: RULES.implant_width, space: RULES.implant_space, keepback: RULES.implant_space },
    EdgeLayer { layer: Layer::Lvtn, width: RULES.implant_width, space: RULES.implant_space, keepback: RULES.implant_space / 2 },
    EdgeLayer { layer: Layer::Nwell, width: RULES.nwell_width, space: RULES.nwell_space, keepback: RULES.nwell_space },
];

/// The abutment rule of `layer`; panics for a layer that is not an edge layer.
pub fn edge_layer(layer: Layer) -> EdgeLayer {
    *EDGE_LAYERS.iter().find(|e| e.layer == layer).unwrap_or_else(|| panic!("{} is not an edge layer", layer.name()))
}

/// The single-height unithd template that abuts sky130_fd_sc_hd.
pub fn unithd() -> Template {
    Template {
        site: "unithd",
        site_width: 460,
        height: 2720,
        rails: vec![
            Rail { net: "VGND", y: 0, layer: Layer::Met1, use_: RailUse::Ground },
            Rail { net: "VPWR", y: 2720, layer: Layer::Met1, use_: RailUse::Power },
        ],
        rail_width: 480,
        li_rail_half: 85,
        nwells: vec![(1305, 2910)],
        well_overhang: 190,
        implants: vec![(Layer::Nsdm, -190, 1015), (Layer::Psdm, 1355, 2910), (Layer::Hvtp, 1250, 2720), (Layer::Npc, NPC_BAND.0, NPC_BAND.1)],
        rows: vec![DeviceRow { ndiff_base: 235, ndiff_limit: NDIFF_LIMIT, pdiff_base: 2485, pdiff_limit: 1485, dir: 1 }],
    }
}

/// The double-height template for level shifters and isolation cells: VGND on both outer
/// rails, the high supply on the shared middle rail, the low supply (VDDL) on met2, and
/// its own SITE so placers never mix it with single-height rows.
pub fn double_height() -> Template {
    let h = 2720;
    Template {
        site: "gatelabs_dbl",
        site_width: 460,
        height: 2 * h,
        rails: vec![
            Rail { net: "VGND", y: 0, layer: Layer::Met1, use_: RailUse::Ground },
            Rail { net: "VPWR", y: h, layer: Layer::Met1, use_: RailUse::Power },
            Rail { net: "VGND", y: 2 * h, layer: Layer::Met1, use_: RailUse::Ground },
        ],
        rail_width: 480,
        li_rail_half: 85,
        nwells: vec![(1305, 2 * h - 1305)],
        well_overhang: 190,
        implants: vec![
            (Layer::Nsdm, -190, 1015),
            (Layer::Psdm, 1355, 2 * h - 1355),
            (Layer::Nsdm, 2 * h - 1015, 2 * h + 190),
            (Layer::Hvtp, 1250, 2 * h - 1250),
            (Layer::Npc, NPC_BAND.0, NPC_BAND.1),
            (Layer::Npc, 2 * h - NPC_BAND.1, 2 * h - NPC_BAND.0),
        ],
        rows: vec![
            DeviceRow { ndiff_base: 235, ndiff_limit: NDIFF_LIMIT, pdiff_base: 2485, pdiff_limit: 1485, dir: 1 },
            DeviceRow {
                ndiff_base: 2 * h - 235,
                ndiff_limit: 2 * h - NDIFF_LIMIT,
                pdiff_base: h + 235,
                pdiff_limit: 2 * h - 1485,
                dir: -1,
            },
        ],
    }
}

/// Routing tracks of a block router on sky130hd (ORFS `make_tracks.tcl`, matching the
/// kit tech LEF's met1 PITCH 0.34 / OFFSET 0.17 and met2 PITCH 0.46 / OFFSET 0.23):
/// `(offset, pitch)` from the die origin. With the core origin on the site and row grid
/// (blocks/domains places it 10 sites and 4 rows in), rows of 2.72 um = 8 met1 pitches put
/// the horizontal met1 tracks at the same cell-relative heights in every row, flipped or
/// not, and the 0.46 um met2 pitch keeps the met2 tracks at the same cell-relative x.
pub const MET1_TRACKS_Y: (i64, i64) = (170, 340);
pub const MET2_TRACKS_X: (i64, i64) = (230, 460);

/// Name of the met2 low-supply rail in the double-height template, and its centre y.
pub const VDDL_NET: &str = "VDDL";

impl Template {
    /// Width of a cell of `sites` sites.
    pub fn width(&self, sites: i64) -> i64 {
        sites * self.site_width
    }
    /// Smallest number of sites whose width is at least `w`.
    pub fn sites_for(&self, w: i64) -> i64 {
        (w + self.site_width - 1) / self.site_width
    }
    /// A rail inside the cell (the double-height middle rail), shared by two rows: it
    /// gets no full-width li1 strip, so signals can cross it on li1.
    pub fn is_shared(&self, rail: &Rail) -> bool {
        rail.y > 0 && rail.y < self.height
    }
    /// Centre y of the VDDL met2 strip in the double-height template (inside the upper
    /// half, clear of the met1 rails).
    pub fn vddl_y(&self) -> Option<i64> {
        (self.rails.len() == 3).then(|| self.height / 2 + self.height / 4)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The narrowest bin (nm) of `device`'s tt model that covers the minimum gate length.
    fn narrowest_bin(device: Device) -> i64 {
        let file = crate::tool::sky130a().join(format!("libs.ref/sky130_fd_pr/spice/{}__tt.pm3.spice", device.model()));
        let text = std::fs::read_to_string(&file).unwrap_or_else(|e| panic!("{}: {e}", file.display()));
        let value = |line: &str, key: &str| -> f64 {
            let at = line.find(&format!("{key} =")).unwrap_or_else(|| panic!("no {key} in `{line}`"));
            line[at + key.len() + 2..].split_whitespace().next().unwrap().parse().unwrap()
        };
        let min_l = RULES.min_l as f64 * 1e-9;
        let widths: Vec<f64> = text
            .lines()
            .filter(|l| l.starts_with('+') && l.contains("lmin =") && l.contains("wmin ="))
            .filter(|l| value(l, "lmin") <= min_l * 1.001 && min_l < value(l, "lmax"))
            .map(|l| value(l, "wmin"))
            .collect();
        assert!(!widths.is_empty(), "{}: no bin at L = {min_l}", file.display());
        (widths.into_iter().fold(f64::MAX, f64::min) * 1e9).round() as i64
    }

    #[test]
    fn each_models_minimum_width_is_its_narrowest_kit_bin() {
        for device in [Device::Nfet, Device::NfetLvt, Device::PfetHvt] {
            assert_eq!(device.model_min_width(), narrowest_bin(device), "{}", device.model());
        }
    }

    #[test]
    fn every_rule_value_is_on_the_manufacturing_grid() {
        let r = RULES;
        for v in [
            r.poly_width, r.poly_space, r.poly_diff_space, r.diff_past_gate, r.poly_endcap, r.diff_width,
            r.diff_space, r.licon_size, r.licon_space, r.diff_encl_licon, r.diff_encl_licon_end,
            r.poly_encl_licon, r.poly_encl_licon_end, r.li_width, r.li_space, r.mcon_size, r.mcon_space,
            r.met1_width, r.met1_space, r.via_size, r.via_space,
        ] {
            assert_eq!(v % 5, 0, "{v} is off the 5 nm grid");
        }
        assert_eq!(grid::GATE_PITCH % 10, 0);
    }

    #[test]
    fn gate_pitch_fits_a_contact_between_gates() {
        let r = RULES;
        let between = grid::GATE_PITCH - r.poly_width;
        assert!(between >= r.licon_size + 2 * r.licon_gate_space);
        // two gate contacts side by side keep poly spacing
        assert!(grid::GATE_PITCH - (r.licon_size + 2 * r.poly_encl_licon) >= r.poly_space);
    }

    #[test]
    fn the_npc_band_fits_between_the_strips_and_gate_contacts_clear_the_keepback() {
        let (lo, hi) = NPC_BAND;
        assert!(hi - lo >= RULES.npc_width);
        for t in [unithd(), double_height()] {
            for row in &t.rows {
                let (ndiff_top, pdiff_bottom) = if row.dir > 0 { (row.ndiff_limit, row.pdiff_limit) } else { (2 * 2720 - row.ndiff_limit, 2 * 2720 - row.pdiff_limit) };
                assert!(ndiff_top + RULES.npc_diff_licon_space <= lo && pdiff_bottom - RULES.npc_diff_licon_space >= hi);
            }
        }
        // The NPC of the first gate contact, kept back from the left edge, still encloses it.
        let first_gate = grid::column_x(1);
        assert!(first_gate - RULES.licon_size / 2 - RULES.npc_encl_licon >= edge_layer(Layer::Npc).keepback);
    }

    #[test]
    fn unithd_matches_the_kit_frame() {
        let t = unithd();
        assert_eq!(t.height, 2720);
        assert_eq!(t.site_width, 460);
        assert_eq!(t.rail_width, 480);
        let row = t.rows[0];
        assert!(t.nwells[0].0 + RULES.nwell_encl_pdiff <= row.pdiff_limit);
        assert!(row.ndiff_limit + RULES.ndiff_nwell_space <= t.nwells[0].0);
    }
}
