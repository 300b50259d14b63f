//! Reading written Liberty back with the `liberty-db` crate, a complete Liberty model that
//! shares no code with our writer or our small reader, and the checks made on what it reads.
//! A crate of its own (used by the integration tests and the measurement bench) because
//! liberty-db's parser is generic: each crate that calls it compiles the whole parser again,
//! which took most of each test binary's build.
pub use liberty_db;
use liberty_db::{DefaultCtx, Library};
use std::path::Path;

pub type Lib = Library<DefaultCtx>;

/// Parse Liberty `text` (a library that may use attributes liberty-db does not know, as the
/// kit's do).
pub fn parse(text: &str) -> Result<Lib, String> {
    Lib::parse_lib(text, None).map_err(|e| format!("{e:?}"))
}

/// Every value liberty-db read of cell `name` in `lib`, as JSON (to compare two readings).
pub fn cell_json(lib: &Lib, name: &str) -> Option<serde_json::Value> {
    lib.cell.iter().find(|c| c.name == name).map(|c| serde_json::to_value(c).expect("a cell serializes"))
}

/// Parse `path` with liberty-db; panics naming the file if it does not parse or uses an
/// attribute liberty-db does not know (a misspelled or made-up attribute).
pub fn read_back(path: &Path) -> Lib {
    let text = std::fs::read_to_string(path)
        .unwrap_or_else(|e| panic!("reading {}: {e}", path.display()));
    let lib = Lib::parse_lib(&text, None)
        .unwrap_or_else(|e| panic!("liberty-db cannot read {}: {e:?}", path.display()));
    let unknown = unknown_attributes(&lib);
    assert!(
        unknown.is_empty(),
        "{} has attributes liberty-db does not know: {unknown:?}",
        path.display()
    );
    lib
}

/// Attributes liberty-db kept as undefined, as `where: name`, in the library, its cells,
/// pg_pins, pins, timing and internal-power groups.
pub fn unknown_attributes(lib: &Lib) -> Vec<String> {
    let mut out: Vec<String> = lib.attributes.keys().map(|k| format!("library: {k}")).collect();
    for cell in lib.cell.iter() {
        let c = &cell.name;
        out.extend(cell.attributes.keys().map(|k| format!("{c}: {k}")));
        for pg in cell.pg_pin.iter() {
            out.extend(pg.attributes.keys().map(|k| format!("{c}/{}: {k}", pg.name)));
        }
        for pin in cell.pin.iter() {
            let p = format!("{c}/{}", pin.name);
            out.extend(pin.attributes.keys().map(|k| format!("{p}: {k}")));
            for t in pin.timing.iter() {
                out.extend(t.attributes.keys().map(|k| format!("{p} timing: {k}")));
            }
            for ip in pin.internal_power.iter() {
                out.extend(ip.attributes.keys().map(|k| format!("{p} internal_power: {k}")));
            }
        }
    }
    out
}

/// Every output transition a timing engine can read from `lib` within the pins' limits
/// (input slew up to the related pin's max_transition, load up to the output's
/// max_capacitance) that exceeds the output's max_transition, one line each. Interpolation
/// is linear between index points, so the index points and the max_capacitance column are
/// where the largest values lie.
pub fn transition_violations(lib: &Lib) -> Vec<String> {
    let mut out = Vec::new();
    for cell in lib.cell.iter() {
        for pin in cell.pin.iter() {
            let (Some(max_cap), Some(max_tran)) = (pin.max_capacitance, pin.max_transition) else {
                continue;
            };
            for t in pin.timing.iter() {
                let related = t.related_pin.to_string();
                let slew_limit = cell
                    .pin
                    .iter()
                    .find(|p| p.name == related)
                    .and_then(|p| p.max_transition)
                    .or(lib.default_max_transition)
                    .unwrap_or(f64::INFINITY);
                for (name, table) in [("rise_transition", &t.rise_transition), ("fall_transition", &t.fall_transition)] {
                    let Some(table) = table else { continue };
                    let loads: Vec<f64> = table
                        .index_2
                        .iter()
                        .copied()
                        .filter(|l| *l <= max_cap)
                        .chain([max_cap])
                        .collect();
                    let slews = table.index_1.iter().copied().filter(|s| *s <= slew_limit).chain([slew_limit.min(*table.index_1.last().unwrap())]);
                    for slew in slews {
                        for load in &loads {
                            let v = table.lookup(&slew, load).expect("table lookup inside its index");
                            if v > max_tran * (1.0 + 1e-9) {
                                out.push(format!(
                                    "{}/{} from {related} when {:?} {name} at slew {slew}, load {load}: {v} > max_transition {max_tran}",
                                    cell.name,
                                    pin.name,
                                    t.when.as_ref().map(|w| w.to_string())
                                ));
                            }
                        }
                    }
                }
            }
        }
    }
    out
}
