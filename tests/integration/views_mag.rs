//! The .mag view holds everything Magic needs to give our layout back: Magic loads each
//! built cell's .mag and writes GDS, and every drawing layer covers exactly what ours does.
//! The full-width implant bands survive only as mask hints (`MASKHINTS_*` properties);
//! a .mag without them writes tight implants (a damaged copy shows it).
//!
//! Magic 8.3.629 prints "Mask-hint property number of values is not divisible by four.
//! Truncated." once per hint rectangle whenever it loads such a .mag, ours and the kit's
//! tapvpwrvgnd_1.mag alike: its check sits inside the loop over the values (DBio.c:2625)
//! instead of after it. The message is spurious; this test is what shows the hints are
//! read in full.
use gatelabs::build::CellSources;
use gatelabs::grade::flat_gds::{Box2, GdsFile};
use gatelabs::tech::Layer;
use std::path::{Path, PathBuf};


fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = root().join("build/test/views_mag").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Builds `cells/<short>` into `<dir>/<short>/`: GDS, LEF and the .mag under test.
fn build_views(short: &str, dir: &Path) -> PathBuf {
    let out = dir.join(short);
    CellSources::new(&root().join("cells").join(short)).build().unwrap().write_views(short, &out).unwrap();
    out
}

/// One Magic session: for each folder, load `gatelabs__<short>.mag` from it and write
/// `<short>.magic.gds` beside it.
fn magic_writes_back(folders: &[(String, PathBuf)], dir: &Path) {
    let mut script = String::new();
    for (short, folder) in folders {
        script.push_str(&format!(
            "cd {{{}}}\nload gatelabs__{short}\ngds write {short}.magic.gds\nputs \"GATELABS_WROTE {short}\"\n",
            folder.display()
        ));
    }
    script.push_str("quit -noprompt\n");
    let path = dir.join("write_back.tcl");
    std::fs::write(&path, script).unwrap();
    let rc = gatelabs::tool::magicrc();
    let run = gatelabs::tool::run("magic", &["-dnull", "-noconsole", "-rcfile", rc.to_str().unwrap(), path.to_str().unwrap()], dir).unwrap();
    for (short, _) in folders {
        assert!(run.stdout.contains(&format!("GATELABS_WROTE {short}")), "Magic wrote no GDS for {short}:\n{}", run.text());
    }
}

/// Whether `boxes` cover the point.
fn covered(boxes: &[Box2], x: f64, y: f64) -> bool {
    boxes.iter().any(|b| b.x0 <= x && x < b.x1 && b.y0 <= y && y < b.y1)
}

/// The drawing layers on which `theirs` covers another area than `ours` (top cell `top`
/// of each), with the area that differs in um2.
fn drawing_differences(ours: &Path, theirs: &Path, top: &str) -> Vec<(String, f64)> {
    let (a, b) = (GdsFile::read(ours).unwrap().flatten(top).unwrap(), GdsFile::read(theirs).unwrap().flatten(top).unwrap());
    let mut differences = Vec::new();
    for layer in Layer::ALL {
        let gds = layer.drawing();
        let (on_a, on_b): (Vec<Box2>, Vec<Box2>) = (a.on(gds).copied().collect(), b.on(gds).copied().collect());
        // Compress the plane to the boxes' edges: inside each cell of that grid both
        // layers are either everywhere or nowhere.
        let edges = |pick: fn(&Box2) -> [f64; 2]| {
            let mut v: Vec<f64> = on_a.iter().chain(&on_b).flat_map(pick).collect();
            v.sort_by(f64::total_cmp);
            v.dedup();
            v
        };
        let (xs, ys) = (edges(|b| [b.x0, b.x1]), edges(|b| [b.y0, b.y1]));
        let mut area = 0.0;
        for x in xs.windows(2) {
            for y in ys.windows(2) {
                let (cx, cy) = ((x[0] + x[1]) / 2.0, (y[0] + y[1]) / 2.0);
                if covered(&on_a, cx, cy) != covered(&on_b, cx, cy) {
                    area += (x[1] - x[0]) * (y[1] - y[0]);
                }
            }
        }
        if area > 0.0 {
            differences.push((layer.name().to_string(), area / 1e6));
        }
    }
    differences
}

fn cells() -> Vec<String> {
    let mut cells: Vec<String> = std::fs::read_dir(root().join("cells"))
        .unwrap()
        .flatten()
        .map(|e| e.file_name().to_string_lossy().into_owned())
        .filter(|c| root().join("cells").join(c).join(format!("{c}.sym")).is_file())
        .collect();
    cells.sort();
    cells
}

#[test]
fn magic_gives_back_every_drawing_layer_of_each_built_mag() {
    let dir = scratch("every_cell");
    let folders: Vec<(String, PathBuf)> = cells().into_iter().map(|c| (c.clone(), build_views(&c, &dir))).collect();
    assert!(folders.len() >= 15, "{} cells", folders.len());
    magic_writes_back(&folders, &dir);
    for (short, folder) in &folders {
        let mag = std::fs::read_to_string(folder.join(format!("gatelabs__{short}.mag"))).unwrap();
        assert!(mag.contains("string MASKHINTS_NSDM "), "{short}: the .mag carries no nsdm hint");
        let top = format!("gatelabs__{short}");
        let differences = drawing_differences(&folder.join(format!("{short}.gds")), &folder.join(format!("{short}.magic.gds")), &top);
        assert!(differences.is_empty(), "{short}: Magic's GDS from the .mag differs from ours on {differences:?}");
    }
}

#[test]
fn a_mag_without_its_mask_hints_loses_the_implant_bands() {
    let dir = scratch("damaged");
    let folder = build_views("tg_1", &dir);
    let mag = folder.join("gatelabs__tg_1.mag");
    let text = std::fs::read_to_string(&mag).unwrap();
    let stripped: String = text.lines().filter(|l| !l.contains("MASKHINTS_")).map(|l| format!("{l}\n")).collect();
    assert_ne!(stripped, text);
    std::fs::write(&mag, stripped).unwrap();
    magic_writes_back(&[("tg_1".to_string(), folder.clone())], &dir);
    let differences = drawing_differences(&folder.join("tg_1.gds"), &folder.join("tg_1.magic.gds"), "gatelabs__tg_1");
    let layers: Vec<&str> = differences.iter().map(|(l, _)| l.as_str()).collect();
    assert_eq!(layers, ["npc", "nsdm", "psdm", "hvtp"], "{differences:?}");
}
