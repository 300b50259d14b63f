//! Shared helpers of the grader tests: the case manifests in `tests/cases/<lab>/cases.toml`,
//! staging each case as a submission folder named after it, and scratch folders.
use gatelabs::build::CellSources;
use gatelabs::grade::{lab, Grader};
use gatelabs::signoff::{Rect};
use crate::gds_edit::{edit_gds, Edit};
use gatelabs::tech::GdsLayer;
use serde::Deserialize;
use std::path::{Path, PathBuf};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A fresh scratch folder `build/grade-tests/<name>`.
pub fn scratch(name: &str) -> PathBuf {
    let dir = root().join("build/grade-tests").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

pub fn grader(lab: &str, out: &Path) -> Grader {
    Grader::new(&lab::default_labs_dir(), lab, out).expect("lab loads and its model runs")
}

#[derive(Debug, Deserialize)]
pub struct Manifest {
    pub case: Vec<Case>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Case {
    pub name: String,
    pub submission: Option<PathBuf>,
    pub made: Option<String>,
    pub file: Option<String>,
    pub kit_cell: Option<String>,
    /// Lines added to a made .mag before its labels.
    pub mag_extra: Option<String>,
    /// `made = "appended"`: the line added at the end of the submission's `.route`.
    pub append: Option<String>,
    /// The total score the grade must come to, when given.
    pub total: Option<f64>,
    #[serde(default = "yes")]
    pub mask_hints: bool,
    #[serde(default)]
    pub edits: Vec<EditSpec>,
    #[serde(default)]
    pub fails: Vec<String>,
    #[serde(default)]
    pub passes: Vec<String>,
    /// One `{ check, contains }` or a list of them.
    #[serde(default, deserialize_with = "one_or_many")]
    pub reason: Vec<ReasonSpec>,
    /// Text every quality sub-score's reason must contain.
    pub quality: Option<String>,
}

fn one_or_many<'de, D: serde::Deserializer<'de>>(d: D) -> Result<Vec<ReasonSpec>, D::Error> {
    #[derive(Deserialize)]
    #[serde(untagged)]
    enum OneOrMany {
        One(ReasonSpec),
        Many(Vec<ReasonSpec>),
    }
    Ok(match OneOrMany::deserialize(d)? {
        OneOrMany::One(r) => vec![r],
        OneOrMany::Many(rs) => rs,
    })
}

fn yes() -> bool {
    true
}

#[derive(Debug, Deserialize)]
pub struct EditSpec {
    pub op: String,
    pub layer: [i16; 2],
    #[serde(rename = "box")]
    pub rect: [f64; 4],
}

#[derive(Debug, Deserialize)]
pub struct ReasonSpec {
    pub check: String,
    pub contains: String,
}

/// Every lab under labs/, sorted. Panics naming any lab without grader cases.
pub fn case_labs() -> Vec<String> {
    let (labs, missing) = labs_and_cases(&lab::default_labs_dir(), &root().join("tests/cases"));
    assert!(missing.is_empty(), "labs without grader cases:\n{}", missing.join("\n"));
    assert!(!labs.is_empty(), "no lab under labs/");
    labs
}

/// The folders under `labs_dir`, sorted, and one line per lab without a `lab.toml` or
/// without cases in `<cases_dir>/<lab>/cases.toml`.
pub fn labs_and_cases(labs_dir: &Path, cases_dir: &Path) -> (Vec<String>, Vec<String>) {
    let mut labs: Vec<String> = std::fs::read_dir(labs_dir)
        .unwrap_or_else(|e| panic!("{}: {e}", labs_dir.display()))
        .map(|e| e.unwrap())
        .filter(|e| e.path().is_dir())
        .map(|e| e.file_name().to_string_lossy().into_owned())
        .collect();
    labs.sort();
    let mut missing = Vec::new();
    for name in &labs {
        if !labs_dir.join(name).join("lab.toml").is_file() {
            missing.push(format!("{name}: no labs/{name}/lab.toml"));
        }
        let manifest = cases_dir.join(name).join("cases.toml");
        match std::fs::read_to_string(&manifest) {
            Err(_) => missing.push(format!("{name}: no {}", manifest.display())),
            Ok(text) => match toml::from_str::<Manifest>(&text) {
                Ok(m) if m.case.is_empty() => missing.push(format!("{name}: {} lists no case", manifest.display())),
                Ok(_) => {}
                Err(e) => missing.push(format!("{name}: {}: {e}", manifest.display())),
            },
        }
    }
    (labs, missing)
}

#[test]
fn a_lab_without_grader_cases_is_named() {
    let dir = tempfile::tempdir().unwrap();
    let (labs, cases) = (dir.path().join("labs"), dir.path().join("cases"));
    for lab in ["with_cases", "without_cases", "empty_cases"] {
        std::fs::create_dir_all(labs.join(lab)).unwrap();
        std::fs::write(labs.join(lab).join("lab.toml"), "").unwrap();
    }
    std::fs::create_dir_all(cases.join("with_cases")).unwrap();
    std::fs::write(cases.join("with_cases/cases.toml"), "[[case]]\nname = \"reference\"\nsubmission = \"reference\"\n").unwrap();
    std::fs::create_dir_all(cases.join("empty_cases")).unwrap();
    std::fs::write(cases.join("empty_cases/cases.toml"), "case = []\n").unwrap();
    let (names, missing) = labs_and_cases(&labs, &cases);
    assert_eq!(names, ["empty_cases", "with_cases", "without_cases"]);
    assert_eq!(missing.len(), 2, "{missing:?}");
    assert!(missing[0].starts_with("empty_cases: ") && missing[0].ends_with("lists no case"), "{missing:?}");
    assert!(missing[1].starts_with("without_cases: no "), "{missing:?}");
    let (_, missing) = labs_and_cases(&lab::default_labs_dir(), &root().join("tests/cases"));
    assert!(missing.is_empty(), "{missing:?}");
}

pub fn cases(lab: &str) -> Vec<Case> {
    let path = root().join("tests/cases").join(lab).join("cases.toml");
    let manifest: Manifest = toml::from_str(&std::fs::read_to_string(&path).unwrap())
        .unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    manifest.case
}

/// The reference cells/<lab> built into `<dir>/reference/gatelabs__<lab>.gds`.
pub fn reference_gds(lab: &str, dir: &Path) -> PathBuf {
    let built = CellSources::new(&root().join("cells").join(lab)).build().expect("reference builds");
    let gds = dir.join("reference").join(format!("{}.gds", built.layout.name));
    gatelabs::write::write_atomic(&gds, &gatelabs::write::gds::to_bytes(&built.layout).unwrap()).unwrap();
    gds
}

/// Writes case `case` of `lab` as the submission folder `<dir>/<case name>` and returns it.
pub fn stage(lab: &str, case: &Case, reference: &Path, dir: &Path) -> PathBuf {
    let target = dir.join(&case.name);
    std::fs::create_dir_all(&target).unwrap();
    let cell = format!("gatelabs__{lab}");
    let mag = |target: &Path| {
        let file = case.file.as_deref().expect("a made .mag case names its `file`");
        save_as_mag(reference, &cell, case.mask_hints, &target.join(file));
        if let Some(extra) = &case.mag_extra {
            let path = target.join(file);
            let text = std::fs::read_to_string(&path).unwrap();
            let at = text.find("<< labels >>").or_else(|| text.find("<< end >>")).expect("a .mag ends with `<< end >>`");
            std::fs::write(&path, format!("{}{extra}\n{}", &text[..at], &text[at..])).unwrap();
        }
    };
    match (&case.submission, case.made.as_deref()) {
        (Some(from), None) => copy_files(&root().join("tests/cases").join(lab).join(from), &target),
        (Some(from), Some("mag")) => {
            copy_files(&root().join("tests/cases").join(lab).join(from), &target);
            mag(&target);
        }
        (Some(from), Some("appended")) => {
            copy_files(&root().join("tests/cases").join(lab).join(from), &target);
            let line = case.append.as_deref().expect("an appended case names the line it `append`s");
            let routes: Vec<PathBuf> = std::fs::read_dir(&target).unwrap().flatten().map(|e| e.path()).filter(|p| p.extension().is_some_and(|e| e == "route")).collect();
            let [route] = routes.as_slice() else { panic!("case {}: {} holds {} .route files, not one", case.name, target.display(), routes.len()) };
            let text = std::fs::read_to_string(route).unwrap();
            std::fs::write(route, format!("{text}{line}\n")).unwrap();
        }
        (Some(from), Some("built")) => {
            let sources = CellSources::find(&root().join("tests/cases").join(lab).join(from)).unwrap();
            let built = sources.build().unwrap_or_else(|e| panic!("case {}: {e:#}", case.name));
            let bytes = gatelabs::write::gds::to_bytes(&built.layout).unwrap();
            gatelabs::write::write_atomic(&target.join(format!("{cell}.gds")), &bytes).unwrap();
        }
        (None, Some("edit")) => {
            let edits: Vec<Edit> = case.edits.iter().map(edit).collect();
            let count = edit_gds(reference, &cell, &edits, &target.join(format!("{cell}.gds"))).unwrap();
            let removals = case.edits.iter().filter(|e| e.op == "remove").count();
            assert!(removals == 0 || count.removed > 0, "case {}: the remove edits hit no shape", case.name);
        }
        (None, Some("mag")) => mag(&target),
        (None, Some("kit")) => {
            let kit_cell = case.kit_cell.as_deref().expect("a made kit case names its `kit_cell`");
            kit_renamed(kit_cell, &cell, &target.join(format!("{cell}.gds")));
        }
        _ => panic!("case {}: give `submission` (with or without `made = \"mag\" | \"appended\" | \"built\"`) or `made = \"edit\" | \"mag\" | \"kit\"`", case.name),
    }
    target
}

/// Has Magic read `gds` and save cell `cell` as `mag` (the cell takes the file's name).
/// With mask hints, the drawn implant and threshold layers survive as Magic keeps them
/// for `gds write`; without, Magic regenerates them around each diffusion, as it does
/// for a cell drawn in Magic.
fn save_as_mag(gds: &Path, cell: &str, mask_hints: bool, mag: &Path) {
    let dir = mag.parent().unwrap();
    let stem = mag.file_stem().unwrap().to_string_lossy();
    let script = dir.join(format!("{stem}.save.tcl"));
    let hints = if mask_hints { "yes" } else { "no" };
    std::fs::write(
        &script,
        format!(
            "gds readonly false\ngds rescale false\ngds maskhints {hints}\ngds read {{{}}}\nload {cell}\nsave {{{}}}\nquit -noprompt\n",
            gds.display(),
            dir.join(&*stem).display()
        ),
    )
    .unwrap();
    let rc = gatelabs::tool::magicrc();
    let args = ["-dnull", "-noconsole", "-rcfile", rc.to_str().unwrap(), script.to_str().unwrap()];
    let run = gatelabs::tool::run("magic", &args, dir).unwrap();
    std::fs::remove_file(&script).unwrap();
    assert!(mag.is_file(), "magic wrote no {}:\n{}", mag.display(), run.text());
}

/// Kit cell `kit_cell`, flattened, under the name `cell` in `gds` (made at test time from
/// the kit, never committed): a correct circuit of another topology than ours.
fn kit_renamed(kit_cell: &str, cell: &str, gds: &Path) {
    crate::gds_edit::copy_kit_cell(kit_cell, gds).unwrap();
    let mut library = gds21::GdsLibrary::load(gds).unwrap();
    for s in library.structs.iter_mut().filter(|s| s.name == kit_cell) {
        s.name = cell.to_string();
    }
    library.save(gds).unwrap();
}

fn edit(spec: &EditSpec) -> Edit {
    let layer = GdsLayer { layer: spec.layer[0], datatype: spec.layer[1] };
    let [x1, y1, x2, y2] = spec.rect;
    let rect = Rect::new(x1, y1, x2, y2);
    match spec.op.as_str() {
        "add" => Edit::Add { layer, rect },
        "remove" => Edit::Remove { layer, rect },
        other => panic!("edit op must be add or remove, found {other}"),
    }
}

/// Copies the plain files of `from` (not subfolders) into `to`.
pub fn copy_files(from: &Path, to: &Path) {
    for entry in std::fs::read_dir(from).unwrap_or_else(|e| panic!("{}: {e}", from.display())).flatten() {
        if entry.path().is_file() {
            std::fs::copy(entry.path(), to.join(entry.file_name())).unwrap();
        }
    }
}
