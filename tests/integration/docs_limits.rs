//! Every limit in docs/unmet.md is the specification's or the project's own spec file's:
//! each row's goal ends with "(specification, section N.N)" (or "sections N.N and N.M"), a
//! numbered item of ../shared/specification.md, or "(docs/spec.toml `<id>`)", an entry of
//! docs/spec.toml that has a reason and whose goal words the row carries; no "issue N" stands in
//! the list. The spec file's values are the ones the project uses: the kit widths behind the site
//! goals (from the kit's LEF), `MAX_TRANSITION_NS`, the goal rows docs/m2.md writes; and the
//! documents' figures against them: a cell wider than its site goal, or a chain of our cells that
//! OpenSTA times further from the post-route simulation than `sta_vs_simulation` allows, needs its
//! row in the list.
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

/// One entry of docs/spec.toml.
#[derive(Debug, Deserialize, Clone)]
#[serde(deny_unknown_fields)]
pub(crate) struct Goal {
    pub goal: String,
    #[serde(default)]
    pub value: Option<toml::Value>,
    pub unit: String,
    pub reason: String,
    #[serde(default)]
    pub peer: BTreeMap<String, String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SpecFile {
    goal: BTreeMap<String, Goal>,
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The entries of a spec file, or an error naming the file and what could not be read.
pub(crate) fn read_spec(path: &Path) -> Result<BTreeMap<String, Goal>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let file: SpecFile = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(file.goal)
}

/// docs/spec.toml's entries (the test fails when it cannot be read).
pub(crate) fn spec_goals() -> BTreeMap<String, Goal> {
    read_spec(&root().join("docs/spec.toml")).unwrap_or_else(|e| panic!("{e}"))
}

/// docs/spec.toml's scalar value of entry `id`.
pub(crate) fn spec_value(id: &str) -> f64 {
    let goals = spec_goals();
    let goal = goals.get(id).unwrap_or_else(|| panic!("docs/spec.toml has no [goal.{id}]"));
    match &goal.value {
        Some(toml::Value::Float(v)) => *v,
        Some(toml::Value::Integer(v)) => *v as f64,
        other => panic!("docs/spec.toml [goal.{id}] value is not a number: {other:?}"),
    }
}

/// Where a row of the list takes its limit from.
#[derive(Debug, PartialEq)]
enum Cite {
    Sections(Vec<String>),
    SpecFile(String),
}

/// The citation a goal ends with, and the goal's words before it.
fn citation(goal: &str) -> Result<(Cite, &str), String> {
    let Some(open) = goal.rfind(" (") else { return Err("cites no limit: it must end with \"(specification, section N.N)\" or \"(docs/spec.toml `<id>`)\"".into()) };
    let inner = goal[open + 2..].strip_suffix(')').ok_or("cites no limit: the goal does not end with its citation")?;
    let words = &goal[..open];
    if let Some(sections) = inner.strip_prefix("specification, section ").or_else(|| inner.strip_prefix("specification, sections ")) {
        let list: Vec<String> = sections.split([',', ' ']).filter(|w| !w.is_empty() && *w != "and").map(String::from).collect();
        if list.is_empty() {
            return Err(format!("cites the specification without a section: ({inner})"));
        }
        return Ok((Cite::Sections(list), words));
    }
    if let Some(id) = inner.strip_prefix("docs/spec.toml `").and_then(|r| r.strip_suffix('`')) {
        return Ok((Cite::SpecFile(id.to_string()), words));
    }
    Err(format!("cites no limit: \"({inner})\" is neither the specification's section nor a docs/spec.toml id"))
}

/// The rows of the list's table: its four columns each.
fn rows(unmet: &str) -> Vec<Vec<String>> {
    unmet
        .lines()
        .filter(|l| l.starts_with("| ") && !l.starts_with("| goal |"))
        .map(|l| l.trim().trim_matches('|').split('|').map(|c| c.trim().to_string()).collect())
        .collect()
}

/// "issue" followed by a number (or "issues"), wherever it stands in `text`.
fn issue_mentions(text: &str) -> Vec<String> {
    let lower = text.to_lowercase();
    let mut found = Vec::new();
    for (at, _) in lower.match_indices("issue") {
        let rest = lower[at + 5..].trim_start_matches('s').trim_start();
        if rest.starts_with(|c: char| c.is_ascii_digit()) {
            found.push(text[at..(at + 16).min(text.len())].to_string());
        }
    }
    found
}

/// What is wrong with the list `unmet` against the specification's text `spec` and the spec
/// file's entries `goals`.
fn problems(unmet: &str, spec: &str, goals: &BTreeMap<String, Goal>) -> Vec<String> {
    let sections = crate::docs_deliverables::spec_items(spec);
    let mut problems = Vec::new();
    for mention in issue_mentions(unmet) {
        problems.push(format!("docs/unmet.md names an issue (\"{mention}...\"): a limit is the specification's or docs/spec.toml's"));
    }
    for (id, goal) in goals {
        if goal.reason.split_whitespace().count() < 12 {
            problems.push(format!("docs/spec.toml [goal.{id}]: no reason (under 12 words)"));
        }
        if goal.goal.trim().is_empty() || goal.unit.trim().is_empty() {
            problems.push(format!("docs/spec.toml [goal.{id}]: empty goal or unit"));
        }
        for mention in issue_mentions(&format!("{} {}", goal.goal, goal.reason)) {
            problems.push(format!("docs/spec.toml [goal.{id}] names an issue (\"{mention}...\")"));
        }
    }
    let rows = rows(unmet);
    if rows.is_empty() {
        problems.push("docs/unmet.md has no table rows".into());
    }
    for row in &rows {
        let name = row[0].as_str();
        if row.len() != 4 {
            problems.push(format!("docs/unmet.md row `{name}`: {} columns, not 4", row.len()));
            continue;
        }
        match citation(name) {
            Err(e) => problems.push(format!("docs/unmet.md row `{name}`: {e}")),
            Ok((Cite::Sections(cited), _)) => {
                for s in cited.iter().filter(|s| !sections.contains(s)) {
                    problems.push(format!("docs/unmet.md row `{name}`: the specification has no section {s}"));
                }
            }
            Ok((Cite::SpecFile(id), words)) => match goals.get(&id) {
                None => problems.push(format!("docs/unmet.md row `{name}`: docs/spec.toml has no [goal.{id}]")),
                Some(goal) if id == "sites" => match site_goal(words) {
                    Some((cell, n)) => match goal.value.as_ref().and_then(|v| v.get(cell)).and_then(toml::Value::as_integer) {
                        Some(want) if want == n => {}
                        want => problems.push(format!("docs/unmet.md row `{name}`: {n} sites, docs/spec.toml [goal.sites] {cell} = {want:?}")),
                    },
                    None => problems.push(format!("docs/unmet.md row `{name}`: a `sites` goal reads \"<cell> <= <n> sites\"")),
                },
                Some(goal) if !words.contains(goal.goal.as_str()) => {
                    problems.push(format!("docs/unmet.md row `{name}`: does not carry docs/spec.toml [goal.{id}]'s words \"{}\"", goal.goal))
                }
                Some(_) => {}
            },
        }
    }
    problems
}

/// "<cell> <= <n> sites": the cell and n.
fn site_goal(words: &str) -> Option<(&str, i64)> {
    let (cell, rest) = words.split_once(" <= ")?;
    let n = rest.strip_suffix(" sites")?.parse().ok()?;
    Some((cell, n))
}

fn read(doc: &str) -> String {
    std::fs::read_to_string(root().join(doc)).unwrap_or_else(|e| panic!("{doc}: {e}"))
}

#[test]
fn every_limit_of_the_list_is_the_specifications_or_the_spec_files() {
    let found = problems(&read("docs/unmet.md"), &crate::docs_deliverables::spec(), &spec_goals());
    assert!(found.is_empty(), "{}", found.join("\n"));
}

#[test]
fn a_row_citing_nothing_an_unknown_section_or_id_an_issue_or_other_words_fails() {
    let unmet = read("docs/unmet.md");
    let spec = crate::docs_deliverables::spec();
    let goals = spec_goals();
    let damaged = |from: &str, to: &str| {
        assert!(unmet.contains(from), "{from}");
        problems(&unmet.replace(from, to), &spec, &goals)
    };
    assert_eq!(
        damaged("| antenna lab (specification, section 9.1) |", "| antenna lab |"),
        vec!["docs/unmet.md row `antenna lab`: cites no limit: it must end with \"(specification, section N.N)\" or \"(docs/spec.toml `<id>`)\""]
    );
    assert_eq!(
        damaged("| antenna lab (specification, section 9.1) |", "| antenna lab (specification, section 9.5) |"),
        vec!["docs/unmet.md row `antenna lab (specification, section 9.5)`: the specification has no section 9.5"]
    );
    assert_eq!(
        damaged("(docs/spec.toml `ci_minutes`)", "(issue 24)"),
        vec![
            "docs/unmet.md names an issue (\"issue 24) | 2209...\"): a limit is the specification's or docs/spec.toml's".to_string(),
            "docs/unmet.md row `CI run within 30 minutes on two cores (issue 24)`: cites no limit: \"(issue 24)\" is neither the specification's section nor a docs/spec.toml id".to_string(),
        ]
    );
    assert_eq!(
        damaged("(docs/spec.toml `ci_minutes`)", "(docs/spec.toml `ci_hours`)"),
        vec!["docs/unmet.md row `CI run within 30 minutes on two cores (docs/spec.toml `ci_hours`)`: docs/spec.toml has no [goal.ci_hours]"]
    );
    // The row's figure is not the spec file's: a PDP goal of 0.5 and a site goal of 9.
    assert_eq!(
        damaged("| fa16_1 PDP <= 0.6 x kit fa_1 (", "| fa16_1 PDP <= 0.5 x kit fa_1 ("),
        vec!["docs/unmet.md row `fa16_1 PDP <= 0.5 x kit fa_1 (docs/spec.toml `fa16_1_pdp`)`: does not carry docs/spec.toml [goal.fa16_1_pdp]'s words \"fa16_1 PDP <= 0.6 x kit fa_1\""]
    );
    assert_eq!(
        damaged("| ha_1 <= 10 sites (", "| ha_1 <= 9 sites ("),
        vec!["docs/unmet.md row `ha_1 <= 9 sites (docs/spec.toml `sites`)`: 9 sites, docs/spec.toml [goal.sites] ha_1 = Some(10)"]
    );
    // An issue named anywhere in the list, not only in a goal.
    assert_eq!(
        damaged("on the total (cell supply + input pins):", "on the total (cell supply + input pins, issue 25):"),
        vec!["docs/unmet.md names an issue (\"issue 25): 2.253...\"): a limit is the specification's or docs/spec.toml's"]
    );
    // A spec file entry without a reason, and one whose reason names an issue.
    let mut bare = goals.clone();
    bare.get_mut("ci_minutes").unwrap().reason = "set by the project".into();
    assert_eq!(problems(&unmet, &spec, &bare), vec!["docs/spec.toml [goal.ci_minutes]: no reason (under 12 words)"]);
    let mut credited = goals.clone();
    credited.get_mut("ci_minutes").unwrap().reason.push_str(" As issue 24 asked.");
    assert_eq!(problems(&unmet, &spec, &credited), vec!["docs/spec.toml [goal.ci_minutes] names an issue (\"issue 24 asked....\")"]);
}

#[test]
fn a_garbled_or_missing_spec_file_fails_the_reading() {
    crate::faults_list::garbled_copies_fail_the_reading("docs/spec.toml", ("reason = ", "why = "), "unit = ", "[goal.", read_spec);
}

/// The width of macro `cell` in sites of 0.46 um, from the LEF text `lef`.
fn kit_sites(lef: &str, cell: &str) -> Option<i64> {
    let at = lef.find(&format!("MACRO {cell}\n"))?;
    let size = lef[at..].lines().find(|l| l.trim_start().starts_with("SIZE "))?;
    let width: f64 = size.split_whitespace().nth(1)?.parse().ok()?;
    Some((width / 0.46).round() as i64)
}

/// Our cells wider than their site goal (`sites`: cell -> goal) whose miss the list lacks: a row
/// whose goal starts with the cell's name and speaks of sites or area. `widths`: cell -> sites.
fn wider_than_goal_unlisted(sites: &BTreeMap<String, i64>, widths: &BTreeMap<String, i64>, unmet: &str) -> Vec<String> {
    let rows = rows(unmet);
    let mut found = Vec::new();
    for (cell, goal) in sites {
        let Some(width) = widths.get(cell) else {
            found.push(format!("{cell}: no width read"));
            continue;
        };
        let listed = rows.iter().any(|r| r[0].starts_with(&format!("{cell} ")) && (r[0].contains(" sites") || r[0].contains(" area")));
        if width > goal && !listed {
            found.push(format!("{cell}: {width} sites against its goal of {goal} (docs/spec.toml `sites`), and docs/unmet.md has no row for it"));
        }
    }
    found
}

fn site_goals() -> BTreeMap<String, i64> {
    let goals = spec_goals();
    let value = goals["sites"].value.clone().expect("docs/spec.toml [goal.sites] has a value");
    value.as_table().expect("[goal.sites] value is a table").iter().map(|(c, v)| (c.clone(), v.as_integer().expect("a whole number of sites"))).collect()
}

/// Our cell's width in sites, from its committed LEF.
fn our_sites(cell: &str) -> i64 {
    let lef = read(&format!("cells/{cell}/{cell}.lef"));
    kit_sites(&lef, &format!("gatelabs__{cell}")).unwrap_or_else(|| panic!("cells/{cell}/{cell}.lef: no MACRO gatelabs__{cell} with a SIZE"))
}

#[test]
fn the_site_goals_are_the_kits_widths_and_every_wider_cell_is_listed() {
    let goals = spec_goals();
    let sites = site_goals();
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set: the kit's LEF gives the site goals");
    let path = PathBuf::from(pdk).join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    let lef = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    assert_eq!(goals["sites"].peer.keys().collect::<Vec<_>>(), sites.keys().collect::<Vec<_>>(), "each site goal names its kit peer");
    for (cell, peer) in &goals["sites"].peer {
        assert_eq!(kit_sites(&lef, peer), Some(sites[cell]), "{cell}: docs/spec.toml's goal against {peer}'s width in {}", path.display());
    }
    // docs/m2.md (written by `make adders`) states the same goals.
    let m2 = read("docs/m2.md");
    let stated: Vec<String> = sites.iter().map(|(c, n)| format!("{c} <= {n}")).collect();
    assert!(m2.contains(&format!("({})", stated.join(", "))), "docs/m2.md does not state the site goals ({})", stated.join(", "));
    let widths: BTreeMap<String, i64> = sites.keys().map(|c| (c.clone(), our_sites(c))).collect();
    let unmet = read("docs/unmet.md");
    assert_eq!(wider_than_goal_unlisted(&sites, &widths, &unmet), Vec::<String>::new());
    // Just past the goal without a row fails; at the goal passes; fa28_1's row (its area) counts.
    let one = BTreeMap::from([("tgmaj_1".to_string(), 6)]);
    assert_eq!(wider_than_goal_unlisted(&one, &BTreeMap::from([("tgmaj_1".to_string(), 7)]), &unmet), vec!["tgmaj_1: 7 sites against its goal of 6 (docs/spec.toml `sites`), and docs/unmet.md has no row for it"]);
    assert!(wider_than_goal_unlisted(&one, &BTreeMap::from([("tgmaj_1".to_string(), 6)]), &unmet).is_empty());
    let without_fa28_1: String = unmet.lines().filter(|l| !l.starts_with("| fa28_1 ")).map(|l| format!("{l}\n")).collect();
    assert_eq!(wider_than_goal_unlisted(&sites, &widths, &without_fa28_1), vec!["fa28_1: 17 sites against its goal of 16 (docs/spec.toml `sites`), and docs/unmet.md has no row for it"]);
}

#[test]
fn the_code_and_the_generated_goal_table_use_the_spec_files_values() {
    assert_eq!(gatelabs::charz::liberty::MAX_TRANSITION_NS, spec_value("max_transition"), "src/charz/liberty.rs MAX_TRANSITION_NS against docs/spec.toml");
    let goals = spec_goals();
    let m2 = read("docs/m2.md");
    for id in ["fa16_1_pdp", "fa28_1_delay_area"] {
        let words = &goals[id].goal;
        assert!(m2.lines().any(|l| l.starts_with(&format!("| {words} "))), "docs/m2.md's goal table has no row starting \"{words}\" (docs/spec.toml [goal.{id}])");
    }
}

/// The rows of docs/m2_chains.md's STA table of our cells' chains whose OpenSTA delay is further
/// from the RC simulation than `limit` (a share) and that the list's `sta_vs_simulation` row does
/// not name: "<block> <corner> <edge> <pct>".
fn sta_misses_unlisted(chains: &str, unmet: &str, cells: &[String], limit: f64) -> Vec<String> {
    let table = chains.split("<!-- sta table: begin").nth(1).and_then(|t| t.split("<!-- sta table: end").next()).expect("docs/m2_chains.md has its sta table");
    let listed: String = rows(unmet).iter().filter(|r| r[0].contains("`sta_vs_simulation`")).map(|r| r[1].clone()).collect();
    let mut found = Vec::new();
    let mut read_rows = 0;
    for line in table.lines().filter(|l| l.starts_with("| ripple")) {
        let c: Vec<&str> = line.trim_matches('|').split('|').map(str::trim).collect();
        let pct: f64 = c[6].strip_suffix(" %").and_then(|p| p.parse().ok()).unwrap_or_else(|| panic!("docs/m2_chains.md sta row unreadable: {line}"));
        read_rows += 1;
        let block = c[0];
        let cell = block.split_once('_').map(|(_, rest)| rest.split("_buf").next().unwrap_or(rest)).unwrap_or(block);
        if !cells.iter().any(|c| c == cell) {
            continue;
        }
        let named = listed.split(|ch: char| !(ch.is_alphanumeric() || ch == '_')).any(|w| w == cell);
        if pct.abs() > limit * 100.0 && !named {
            found.push(format!("{block} {} {} {pct} %", c[1], c[2]));
        }
    }
    assert!(read_rows > 0, "docs/m2_chains.md's sta table has no rows");
    found
}

fn our_cells() -> Vec<String> {
    let mut cells: Vec<String> = std::fs::read_dir(root().join("cells")).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    cells.sort();
    cells
}

#[test]
fn every_chain_timed_past_the_limit_is_listed() {
    let chains = read("docs/m2_chains.md");
    let unmet = read("docs/unmet.md");
    let cells = our_cells();
    let limit = spec_value("sta_vs_simulation");
    assert_eq!(sta_misses_unlisted(&chains, &unmet, &cells, limit), Vec::<String>::new());
    // A fa28_1 row just past the limit on either side fails (fa28_1 is not named in the row);
    // just inside passes; the kit's fa_1 is not ours and is not judged.
    let row = "| ripple4_fa28_1 | tt | rise | 1225 | 1040 | 1109 | -9.5 % |";
    assert!(chains.contains(row));
    for (pct, fails) in [("-10.1 %", true), ("+10.1 %", true), ("-9.9 %", false), ("+9.9 %", false)] {
        let damaged = chains.replace(row, &row.replace("-9.5 %", pct));
        let found = sta_misses_unlisted(&damaged, &unmet, &cells, limit);
        let want: Vec<String> = if fails { vec![format!("ripple4_fa28_1 tt rise {} %", pct.trim_end_matches(" %").trim_start_matches('+').parse::<f64>().unwrap())] } else { vec![] };
        assert_eq!(found, want, "{pct}");
    }
    // fa16_1's row leaves the list: its four blocks' eight rows are all past the limit.
    let without: String = unmet.lines().filter(|l| !l.contains("`sta_vs_simulation`")).map(|l| format!("{l}\n")).collect();
    assert_eq!(sta_misses_unlisted(&chains, &without, &cells, limit).len(), 8);
}
