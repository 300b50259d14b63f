//! The views of each cell name the same pins: `cargo test --release --test integration views_pins::`.
//!
//! The CDL's `.subckt` line holds the cell's port order (docs/format.md, `pins`); the other
//! views keep their own conventions and are compared by names and directions only: the
//! symbolic source's `pins` lines and the Verilog module (signal pins; the Verilog lists the
//! outputs first, as the kit's functional models do), the LEF macro and every committed
//! Liberty file of the cell (signal and supply pins; both sorted by name). A view that is
//! missing or that this reader cannot read is an error naming the file, never a pass.
use gatelabs::charz::liberty_reader::Group;
use gatelabs::signoff::extract::subckt_pins;
use gatelabs::symbolic::{self, PinDirection};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Supply and well pins by their kit names; every other pin is a signal.
const SUPPLIES: [&str; 5] = ["VDDL", "VGND", "VNB", "VPB", "VPWR"];

/// Pin name to direction (`input`, `output`, `inout`, `supply`; `-` where the view gives none).
type Pins = BTreeMap<String, &'static str>;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

fn cdl_pins(path: &Path, cell: &str) -> Result<Pins, String> {
    let pins = subckt_pins(&read(path)?, cell).ok_or_else(|| format!("{}: no .subckt {cell}", path.display()))?;
    Ok(pins.into_iter().map(|p| (p, "-")).collect())
}

fn sym_pins(path: &Path) -> Result<Pins, String> {
    let sym = symbolic::read(path).map_err(|e| e.to_string())?;
    Ok(sym
        .pins
        .iter()
        .zip(&sym.directions)
        .map(|(p, d)| (p.clone(), match d { PinDirection::Input => "input", PinDirection::Output => "output", PinDirection::Inout => "inout" }))
        .collect())
}

/// The module's port list and its `input`/`output`/`inout` declarations; a port without a
/// declaration, or a declaration of no port, is an error naming the file.
fn verilog_pins(path: &Path, cell: &str) -> Result<Pins, String> {
    let text = read(path)?;
    let header = format!("module {cell} (");
    let start = text.find(&header).ok_or_else(|| format!("{}: no `{header}`", path.display()))? + header.len();
    let end = start + text[start..].find(')').ok_or_else(|| format!("{}: module {cell}'s port list has no `)`", path.display()))?;
    let ports: Vec<String> = text[start..end].split(',').map(|p| p.trim().to_string()).collect();
    let mut pins = Pins::new();
    for statement in text[end..].split(';') {
        let statement = statement.trim();
        for (word, direction) in [("input", "input"), ("output", "output"), ("inout", "inout")] {
            if let Some(names) = statement.strip_prefix(word).filter(|r| r.starts_with(char::is_whitespace)) {
                for name in names.split(',').map(str::trim) {
                    if !ports.iter().any(|p| p == name) {
                        return Err(format!("{}: `{word} {name}` declares no port of module {cell}", path.display()));
                    }
                    pins.insert(name.to_string(), direction);
                }
            }
        }
    }
    if let Some(undeclared) = ports.iter().find(|p| !pins.contains_key(*p)) {
        return Err(format!("{}: port {undeclared} of module {cell} has no direction", path.display()));
    }
    Ok(pins)
}

fn lef_pins(path: &Path, cell: &str) -> Result<Pins, String> {
    let lib = lef21::LefLibrary::open(path).map_err(|e| format!("{}: {e:?}", path.display()))?;
    let mac = lib.macros.iter().find(|m| m.name == cell).ok_or_else(|| format!("{}: no MACRO {cell}", path.display()))?;
    mac.pins
        .iter()
        .map(|p| {
            let direction = match (&p.use_, &p.direction) {
                (Some(lef21::LefPinUse::Power | lef21::LefPinUse::Ground), _) => "supply",
                (_, Some(lef21::LefPinDirection::Input)) => "input",
                (_, Some(lef21::LefPinDirection::Output { .. })) => "output",
                (_, Some(lef21::LefPinDirection::Inout)) => "inout",
                _ => return Err(format!("{}: PIN {} has neither a supply USE nor a DIRECTION", path.display(), p.name)),
            };
            Ok((p.name.clone(), direction))
        })
        .collect()
}

fn liberty_pins(path: &Path, cell: &str) -> Result<Pins, String> {
    let lib = Group::parse(&read(path)?).map_err(|e| format!("{}: {e:#}", path.display()))?;
    let group = lib.named("cell", cell).next().ok_or_else(|| format!("{}: no cell ({cell})", path.display()))?;
    let mut pins: Pins = group.children("pg_pin").filter_map(|g| g.args.first()).map(|n| (n.clone(), "supply")).collect();
    for pin in group.children("pin") {
        let name = pin.args.first().ok_or_else(|| format!("{}: a pin of {cell} without a name", path.display()))?;
        let direction = match pin.attribute("direction") {
            Some("input") => "input",
            Some("output") => "output",
            Some("inout") => "inout",
            other => return Err(format!("{}: pin {name} of {cell} has direction {other:?}", path.display())),
        };
        pins.insert(name.clone(), direction);
    }
    Ok(pins)
}

/// The committed Liberty files of the cell in `dir` (`<short>__*.lib`), sorted.
fn liberty_files(dir: &Path, short: &str) -> Result<Vec<PathBuf>, String> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(dir)
        .map_err(|e| format!("{}: {e}", dir.display()))?
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "lib") && p.file_name().unwrap().to_string_lossy().starts_with(&format!("{short}__")))
        .collect();
    files.sort();
    if files.is_empty() {
        return Err(format!("{}: no {short}__<corner>.lib", dir.display()));
    }
    Ok(files)
}

fn show(pins: &Pins) -> String {
    pins.iter().map(|(p, d)| format!("{p}:{d}")).collect::<Vec<_>>().join(" ")
}

/// How the views of the cell folder `dir` disagree with its CDL on pin names (and with one
/// another on directions), one line each; an error when a view cannot be read.
fn pin_differences(dir: &Path) -> Result<Vec<String>, String> {
    let short = dir.file_name().unwrap().to_string_lossy().into_owned();
    let cell = format!("gatelabs__{short}");
    let view = |ext: &str| dir.join(format!("{short}.{ext}"));
    let cdl = cdl_pins(&view("cdl"), &cell)?;
    let signals: Vec<&String> = cdl.keys().filter(|p| !SUPPLIES.contains(&p.as_str())).collect();
    let supplies: Vec<&String> = cdl.keys().filter(|p| SUPPLIES.contains(&p.as_str())).collect();
    let mut views: Vec<(String, Pins, bool)> = vec![
        (view("sym").display().to_string(), sym_pins(&view("sym"))?, false),
        (view("v").display().to_string(), verilog_pins(&view("v"), &cell)?, false),
        (view("lef").display().to_string(), lef_pins(&view("lef"), &cell)?, true),
    ];
    for lib in liberty_files(dir, &short)? {
        views.push((lib.display().to_string(), liberty_pins(&lib, &cell)?, true));
    }
    let mut differences = Vec::new();
    let mut directions: BTreeMap<&String, (&'static str, &str)> = BTreeMap::new();
    for (file, pins, with_supplies) in &views {
        let want: Vec<&String> = if *with_supplies { cdl.keys().collect() } else { signals.clone() };
        let have: Vec<&String> = pins.keys().collect();
        if have != want {
            differences.push(format!("{file}: pins {} where the CDL's .subckt line has {}", show(pins), want.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(" ")));
            continue;
        }
        for (pin, direction) in pins {
            let supply = supplies.contains(&pin);
            if supply != (*direction == "supply") && *with_supplies {
                differences.push(format!("{file}: {pin} is {direction}"));
            }
            match directions.get(pin) {
                Some((first, first_file)) if first != direction => {
                    differences.push(format!("{file}: {pin} is {direction}, {first} in {first_file}"))
                }
                Some(_) => {}
                None => {
                    directions.insert(pin, (direction, file));
                }
            }
        }
    }
    Ok(differences)
}

#[test]
fn every_cells_cdl_verilog_lef_and_liberty_name_the_same_pins() {
    let cells = crate::views_support::library_cells();
    let mut differences = Vec::new();
    for dir in &cells {
        differences.extend(pin_differences(dir).unwrap_or_else(|e| panic!("{e}")));
    }
    let libraries: usize = cells.iter().map(|d| liberty_files(d, &d.file_name().unwrap().to_string_lossy()).unwrap().len()).sum();
    println!("{} cells: CDL, .sym, .v, .lef and {libraries} Liberty files read", cells.len());
    assert_eq!(cells.len(), 16);
    assert!(libraries >= 16 * 9, "every cell has a Liberty file per corner: {libraries} files");
    assert!(differences.is_empty(), "{}", differences.join("\n"));
}

/// A copy of cells/tg_1 (its CDL, .sym, .v, .lef and one Liberty file) with `edit` applied
/// to the file with extension `ext`.
fn tg_copy(name: &str, ext: &str, edit: impl Fn(&str) -> String) -> PathBuf {
    let dir = gatelabs::signoff::build_dir("test").join("views_pins").join(name).join("tg_1");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let source = root().join("cells/tg_1");
    for file in ["tg_1.cdl", "tg_1.sym", "tg_1.v", "tg_1.lef", "tg_1__tt_027C_1v80.lib"] {
        let text = std::fs::read_to_string(source.join(file)).unwrap();
        let changed = if file.ends_with(&format!(".{ext}")) { edit(&text) } else { text.clone() };
        assert_ne!(changed == text, file.ends_with(&format!(".{ext}")), "{name}: the edit of {file} changed nothing");
        std::fs::write(dir.join(file), changed).unwrap();
    }
    dir
}

#[test]
fn a_pin_renamed_or_turned_around_in_one_view_is_named_and_an_unreadable_view_fails() {
    assert_eq!(pin_differences(&tg_copy("same", "none", |t| t.to_string())).unwrap(), Vec::<String>::new());
    let cases: [(&str, &str, Box<dyn Fn(&str) -> String>, &str); 7] = [
        ("verilog_renamed", "v", Box::new(|t: &str| t.replace("EN_B", "ENB")), "tg_1.v: pins"),
        ("verilog_turned", "v", Box::new(|t: &str| t.replace("output Y;", "inout Y;")), "tg_1.v: Y is inout"),
        ("lef_renamed", "lef", Box::new(|t: &str| t.replace("PIN EN_B", "PIN ENB").replace("END EN_B", "END ENB")), "tg_1.lef: pins"),
        ("lef_supply_lost", "lef", Box::new(|t: &str| t.replace("PIN VNB", "PIN VSUB").replace("END VNB", "END VSUB")), "tg_1.lef: pins"),
        ("liberty_pg_renamed", "lib", Box::new(|t: &str| t.replace("pg_pin (\"VPB\")", "pg_pin (\"VBB\")")), "tg_1__tt_027C_1v80.lib: pins"),
        ("cdl_renamed", "cdl", Box::new(|t: &str| t.replacen(" EN_B ", " ENB ", 1)), "tg_1.sym: pins"),
        ("sym_turned", "sym", Box::new(|t: &str| t.replace("EN_B:in", "EN_B:out")), "EN_B is"),
    ];
    for (name, ext, edit, named) in cases {
        let differences = pin_differences(&tg_copy(name, ext, edit)).unwrap_or_else(|e| panic!("{name}: {e}"));
        assert!(differences.iter().any(|d| d.contains(named)), "{name}: {differences:?}");
    }
    let dir = tg_copy("verilog_missing", "none", |t| t.to_string());
    std::fs::remove_file(dir.join("tg_1.v")).unwrap();
    let error = pin_differences(&dir).unwrap_err();
    assert!(error.contains("tg_1.v"), "{error}");
    let dir = tg_copy("liberty_garbled", "lib", |t| t.replacen("pin (\"A\")", "pin (\"A\"", 1));
    let error = pin_differences(&dir).unwrap_err();
    assert!(error.contains("tg_1__tt_027C_1v80.lib"), "{error}");
}
