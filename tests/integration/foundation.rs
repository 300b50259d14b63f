//! End-to-end tests of the library backbone on tg_1: deterministic GDS, golden GDS round
//! trip, committed LEF equal to the regenerated one and accepted by OpenROAD, sign-off
//! clean, and each sign-off check shown to bite on a damaged copy.
use gatelabs::build::CellSources;
use gatelabs::signoff::{self, Rect};
use crate::gds_edit::{Edit};
use gatelabs::tech::Layer;
use std::path::{Path, PathBuf};


fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn out_dir(name: &str) -> PathBuf {
    let d = root().join("build/test/foundation").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn cell_dirs() -> Vec<PathBuf> {
    let mut dirs: Vec<PathBuf> = std::fs::read_dir(root().join("cells"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.join(format!("{}.sym", p.file_name().unwrap().to_string_lossy())).exists())
        .collect();
    dirs.sort();
    dirs
}

fn built_tg(name: &str) -> (PathBuf, PathBuf) {
    let dir = out_dir(name);
    let src = CellSources::new(&root().join("cells/tg_1"));
    src.build().unwrap().write_views("tg_1", &dir).unwrap();
    (dir.join("tg_1.gds"), src.view("cdl"))
}

#[test]
fn gds_is_byte_identical_on_rebuild_and_round_trips() {
    let src = CellSources::new(&root().join("cells/tg_1"));
    let a = gatelabs::write::gds::to_bytes(&src.build().unwrap().layout).unwrap();
    let b = gatelabs::write::gds::to_bytes(&src.build().unwrap().layout).unwrap();
    assert_eq!(a, b);
    let lib = gds21::GdsLibrary::from_bytes(&a).unwrap();
    assert_eq!(lib, gatelabs::write::gds::to_library(&src.build().unwrap().layout));
    let mut again = Vec::new();
    lib.write(&mut again).unwrap();
    assert_eq!(again, a);
}

#[test]
fn committed_lef_equals_the_regenerated_one() {
    for dir in cell_dirs() {
        let src = CellSources::new(&dir);
        let regenerated = src.build().unwrap().lef().unwrap();
        let committed = std::fs::read_to_string(src.view("lef")).unwrap_or_default();
        assert!(committed == regenerated, "{} differs from the regenerated LEF: run `make cells` and copy it", src.view("lef").display());
    }
}

/// Loads `lef` with the kit's tech LEF into OpenROAD; returns the OpenROAD output.
fn openroad_reads(lef: &Path, macro_name: &str, dir: &Path) -> (bool, String) {
    let tech = gatelabs::tool::sky130a().join("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    let script = dir.join("read.tcl");
    std::fs::write(
        &script,
        format!(
            "read_lef {}\nread_lef {}\nset m [[ord::get_db] findMaster {macro_name}]\nif {{$m eq \"NULL\"}} {{ puts GATELABS_NO_MACRO }} else {{ puts \"GATELABS_MACRO [$m getWidth] [$m getHeight] [llength [$m getMTerms]]\" }}\n",
            tech.display(),
            lef.display()
        ),
    )
    .unwrap();
    let run = gatelabs::tool::run("openroad", &["-no_splash", "-exit", script.to_str().unwrap()], dir).unwrap();
    let text = run.text();
    let ok = text.contains("GATELABS_MACRO 1840 2720 8") && !text.contains("[ERROR");
    (ok, text)
}

#[test]
fn openroad_reads_the_lef_with_the_kit_tech_lef_and_rejects_a_broken_one() {
    let dir = out_dir("openroad_lef");
    let lef = root().join("cells/tg_1/tg_1.lef");
    let (ok, text) = openroad_reads(&lef, "gatelabs__tg_1", &dir);
    assert!(ok, "OpenROAD did not read tg_1.lef:\n{text}");
    // The raw lef21 output keeps `MACRO name ;`, which OpenROAD refuses.
    let broken = dir.join("broken.lef");
    std::fs::write(&broken, std::fs::read_to_string(&lef).unwrap().replace("MACRO gatelabs__tg_1", "MACRO gatelabs__tg_1 ;")).unwrap();
    let (ok, _) = openroad_reads(&broken, "gatelabs__tg_1", &dir);
    assert!(!ok, "a LEF with `MACRO name ;` must not load");
}

#[test]
fn tg_1_signs_off_clean() {
    let (gds, cdl) = built_tg("signoff");
    let report = signoff::cell::sign_off(&gds, "gatelabs__tg_1", &cdl, &gds.parent().unwrap().join("signoff")).unwrap();
    println!("{}", report.summary());
    assert!(report.passed(), "{}", report.summary());
    assert_eq!(report.drc.len(), 4);
}

#[test]
fn a_spacing_cut_fails_both_drc_decks() {
    let (gds, _) = built_tg("spacing_cut");
    let damaged = gds.with_file_name("damaged.gds");
    // A met1 strip 0.07 um above the VGND rail (m1.2 needs 0.14 um).
    let sliver = Edit::Add { layer: Layer::Met1.drawing(), rect: Rect::new(0.60, 0.31, 1.20, 0.50) };
    crate::gds_edit::edit_gds(&gds, "gatelabs__tg_1", &[sliver], &damaged).unwrap();
    let placed = signoff::tap_wrap(&damaged, "gatelabs__tg_1", &gds.with_file_name("wrapped.gds")).unwrap();
    let magic = signoff::magic_drc(&placed.gds, &placed.top, &gds.with_file_name("magic")).unwrap();
    let klayout = signoff::klayout_drc(&placed.gds, &placed.top, &gds.with_file_name("klayout")).unwrap();
    assert!(magic.total > 0 && klayout.total > 0, "magic {} klayout {}", magic.summary(), klayout.summary());
    assert!(klayout.count("m1.2") > 0, "{}", klayout.summary());
}

#[test]
fn removing_the_only_contact_of_a_node_fails_lvs() {
    let (gds, cdl) = built_tg("contact_cut");
    let damaged = gds.with_file_name("damaged.gds");
    // The single licon of the nfet's Y diffusion (column x = 0.76 um).
    let contact = Edit::Remove { layer: Layer::Licon1.drawing(), rect: Rect::new(0.66, 0.30, 0.86, 0.54) };
    let count = crate::gds_edit::edit_gds(&gds, "gatelabs__tg_1", &[contact], &damaged).unwrap();
    assert_eq!(count.removed, 1);
    let ext = signoff::extract(&damaged, "gatelabs__tg_1", &gds.with_file_name("extract")).unwrap();
    let lvs = signoff::lvs(&ext.lvs_spice, &cdl, "gatelabs__tg_1", &gds.with_file_name("lvs")).unwrap();
    assert!(!lvs.matched, "{}", lvs.summary());
    assert_eq!(lvs.port_order, None, "the ports keep their order: netgen alone fails it");
}

#[test]
fn malformed_source_names_file_and_line_and_writes_nothing() {
    let dir = out_dir("malformed");
    let sym = dir.join("bad.sym");
    std::fs::write(&sym, "cell gatelabs__bad\nstrip n w=0.42 : A EN\n").unwrap();
    let route = dir.join("bad.route");
    std::fs::write(&route, "router maze\n").unwrap();
    let err = gatelabs::build::build(&sym, &route).err().expect("a malformed source must not build");
    assert!(err.to_string().contains("bad.sym:2: expected an odd number of tokens"), "{err}");
    let out = dir.join("out");
    assert!(!out.exists());
}
