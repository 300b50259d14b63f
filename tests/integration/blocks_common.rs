//! The shared pieces of the block flows (blocks/common/) that need no flow run.
//!
//! compare_reports.py compares a flow's fresh report (under build/) with the committed copy: a
//! copy whose figures moved within the stated tolerances passes, and a damaged copy fails with a
//! message naming the committed file, the line and both values: one time past its tolerance, a
//! count off by one, an area (a fixed figure), a changed word, a missing line, an OpenSTA delay,
//! a missing report. The reports are small files in tests/cases/block_reports/.
//!
//! blockflow.run's hang guard: a tool still running when the guard expires ends the flow with
//! `RESULT: ERROR` naming the tool and exit status 3, never a PASS or FAIL verdict.
//!
//! reports.py, the flows' readers of Magic's, the kit deck's and netgen's reports: each committed
//! report (tests/cases/block_reports/) reads whole, and a copy removed, cut right after its header,
//! cut at half its length or with one line garbled (and, per reader, the parts it cross-checks
//! made to disagree) is unreadable, naming the file and what is wrong: the flows end such a run
//! with `RESULT: ERROR`, status 3 (blockflow.exit_status).
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The project's Python (the flows' own) with `args`: (exit code, standard output).
fn python(args: &[&std::ffi::OsStr]) -> (i32, String) {
    let python = root().join(".venv/bin/python");
    assert!(python.is_file(), "{} is missing: scripts/install.sh makes it", python.display());
    let out = Command::new(&python).args(args).output().expect("the venv's python starts");
    let code = out.status.code().expect("python exits with a code");
    (code, String::from_utf8_lossy(&out.stdout).into_owned())
}

/// The comparer run on a committed file and a fresh one of the case folder: (exit code, output).
fn compare(committed: &str, fresh: &str) -> (i32, String) {
    let cases = root().join("tests/cases/block_reports");
    let script = root().join("blocks/common/compare_reports.py");
    python(&[script.as_os_str(), cases.join(committed).as_os_str(), cases.join(fresh).as_os_str()])
}

/// A damaged copy must fail the compare with every `wanted` piece in its message.
fn assert_fails(committed: &str, fresh: &str, wanted: &[&str]) {
    let (code, out) = compare(committed, fresh);
    assert_eq!(code, 1, "{fresh} must fail the compare:\n{out}");
    for piece in wanted {
        assert!(out.contains(piece), "no {piece:?} in\n{out}");
    }
}

/// A damaged copy must fail, naming the committed file and line and every `wanted` piece.
fn assert_rejected(committed: &str, fresh: &str, line: usize, wanted: &[&str]) {
    assert_fails(committed, fresh, &[&[format!("{committed}:{line}:").as_str()], wanted].concat());
}

#[test]
fn figures_within_tolerance_pass() {
    for (committed, fresh) in [("report.txt", "report_within.txt"), ("timing.rpt", "timing_within.rpt")] {
        let (code, out) = compare(committed, fresh);
        assert_eq!(code, 0, "{fresh} is within tolerance of {committed}:\n{out}");
        assert!(out.contains("within tolerance"), "{out}");
    }
}

#[test]
fn a_time_past_tolerance_fails() {
    assert_rejected("report.txt", "report_time_damaged.txt", 4, &["committed 1236.8", "this run 1241.8"]);
}

#[test]
fn a_count_off_by_one_fails() {
    assert_rejected("report.txt", "report_count_damaged.txt", 8, &["committed 0", "this run 1", "a count"]);
}

#[test]
fn a_fixed_figure_must_match() {
    assert_rejected("report.txt", "report_area_damaged.txt", 2, &["committed 85.1", "this run 85.2", "um^2"]);
}

#[test]
fn changed_text_fails() {
    assert_rejected("report.txt", "report_text_damaged.txt", 15, &["text differs", "netgen lvs FAIL"]);
}

#[test]
fn a_missing_line_fails() {
    assert_fails("report.txt", "report_short.txt", &["report.txt: 15 lines", "report_short.txt) 14"]);
}

#[test]
fn an_opensta_delay_past_tolerance_fails() {
    assert_rejected("timing.rpt", "timing_damaged.rpt", 15, &["committed 0.2512", "this run 0.2525"]);
}

#[test]
fn a_missing_report_fails() {
    assert_fails("report.txt", "no_such_report.txt", &["no_such_report.txt: this run wrote no report"]);
    assert_fails("no_such_committed.txt", "report.txt", &["no_such_committed.txt: no committed copy"]);
}

#[test]
fn a_hung_tool_is_an_infrastructure_error_not_a_verdict() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("blocks_common_hang");
    std::fs::create_dir_all(&dir).unwrap();
    // the guard shrunk to one second, around a tool that would run for a minute
    let flow = format!(
        "import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, {common:?})\nimport blockflow\n\
         blockflow.HANG_GUARD_S = 1\n\
         def main():\n    blockflow.run('a tool that hangs', ['sleep', '60'], {log:?})\n    return 0\n\
         sys.exit(blockflow.exit_status(main))\n",
        common = root().join("blocks/common").display().to_string(),
        log = dir.join("sleep.log").display().to_string(),
    );
    let (code, out) = python(&["-c".as_ref(), flow.as_ref()]);
    assert_eq!(code, 3, "a hung tool must end the flow with status 3:\n{out}");
    assert!(
        out.contains("RESULT: ERROR (infrastructure, no verdict: sleep (a tool that hangs) was still running after 1 s"),
        "{out}"
    );
    assert!(!out.contains("PASS") && !out.contains("FAIL"), "{out}");
}

/// What blocks/common/reports.py makes of the report `file` of `tool` (`magic`, `klayout`,
/// `netgen`): `READ <value>` or `UNREADABLE <message>`, from the flows' own Python.
fn read_report(tool: &str, file: &std::path::Path) -> String {
    let call = match tool {
        "magic" => "reports.read_magic_drc(path)".to_string(),
        "klayout" => "reports.read_lyrdb(path)".to_string(),
        design => format!("reports.read_netgen(path, {design:?})"),
    };
    let driver = format!(
        "import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, {common:?})\nimport reports\npath = {path:?}\n\
         try:\n    print('READ', {call})\nexcept reports.UnreadableReport as e:\n    print('UNREADABLE', e)\n",
        common = root().join("blocks/common").display().to_string(),
        path = file.display().to_string(),
    );
    let (code, out) = python(&["-c".as_ref(), driver.as_ref()]);
    assert_eq!(code, 0, "the reader must answer, not crash:\n{out}");
    out.trim().to_string()
}

/// Damaged copies of the committed report `name` (tests/cases/block_reports/): removed, cut right
/// after the line starting `header_end`, cut at half its length, and each `(from, to)` of
/// `garbles` applied alone (one line garbled). Each must be unreadable, naming the file and the
/// text `why` gives for it; the report itself must read as `whole`.
fn assert_damage_is_unreadable(tool: &str, name: &str, whole: &str, header_end: &str, garbles: &[(&str, &str, &str)], why: &[(&str, &str)]) {
    let committed = root().join("tests/cases/block_reports").join(name);
    assert_eq!(read_report(tool, &committed), format!("READ {whole}"), "{name} as committed");
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("blocks_common_reports").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let text = std::fs::read_to_string(&committed).unwrap();
    let header: usize = text
        .split_inclusive('\n')
        .scan(0, |end, line| {
            *end += line.len();
            Some((*end, line))
        })
        .find(|(_, line)| line.starts_with(header_end))
        .map(|(end, _)| end)
        .unwrap_or_else(|| panic!("{name} has no line starting {header_end:?}"));
    let mut copies = vec![("removed".to_string(), None), ("header".to_string(), Some(text[..header].to_string())),
                          ("half".to_string(), Some(text[..text.len() / 2].to_string()))];
    for (label, from, to) in garbles {
        assert!(text.contains(from), "{name} holds no {from:?}");
        copies.push((label.to_string(), Some(text.replacen(from, to, 1))));
    }
    for (label, copy) in copies {
        let file = dir.join(format!("{label}_{name}"));
        if let Some(copy) = copy {
            std::fs::write(&file, copy).unwrap();
        }
        let read = read_report(tool, &file);
        let expected = why.iter().find(|(l, _)| *l == label).map_or("", |(_, w)| w);
        assert!(
            read.starts_with("UNREADABLE") && read.contains(&file.display().to_string()) && read.contains(expected),
            "{name}, {label}: must be unreadable naming the file and {expected:?}, read: {read}"
        );
    }
}

#[test]
fn a_cut_or_garbled_magic_report_of_a_block_is_unreadable() {
    let whole = "(6, [(4, 'Metal1 spacing < 0.14um (met1.2)'), (1, 'Metal1 minimum area < 0.083um^2 (met1.6)'), (1, 'Metal1 width < 0.14um (met1.1)')])";
    assert_damage_is_unreadable(
        "magic",
        "magic_drc.txt",
        whole,
        "total",
        &[
            ("garbled", "4\tMetal1 spacing", "4 Metal1 spacing"),
            ("markers_lost", "4\tMetal1 spacing < 0.14um (met1.2)\n1\tMetal1 minimum area < 0.083um^2 (met1.6)\n1\tMetal1 width < 0.14um (met1.1)\n", ""),
            ("count_off", "markers 6", "markers 5"),
            ("total_zero", "total 6", "total 0"),
        ],
        &[
            ("removed", "wrote no report"),
            ("header", "last line is not `end`"),
            ("half", "last line is not `end`"),
            ("garbled", "line 2 is not"),
            ("markers_lost", "it says 6 markers, its rule lines hold 0"),
            ("count_off", "it says 5 markers, its rule lines hold 6"),
            ("total_zero", "Magic counted 0 errors, its rule lines hold 6 markers"),
        ],
    );
}

#[test]
fn a_cut_or_garbled_kit_deck_report_of_a_block_is_unreadable() {
    // The kit deck's report on tg_1 with two met1 shapes planted, its categories trimmed to five.
    assert_damage_is_unreadable(
        "klayout",
        "klayout_drc.lyrdb.xml",
        "(3, {'m1.1': 1, 'm1.2': 1, 'm1.6': 1})",
        " <items>",
        &[
            ("garbled", "<category>'m1.2'</category>", "<category>'m1.2'</categroy>"),
            ("undeclared", "<category>'m1.6'</category>", "<category>'m9.9'</category>"),
            ("no_value", "<value>polygon: (0.3,1.5;0.3,2;0.36,2;0.36,1.5)</value>", ""),
        ],
        &[
            ("removed", "wrote no report"),
            ("header", "not a whole XML document"),
            ("half", "not a whole XML document"),
            ("garbled", "not a whole XML document"),
            ("undeclared", "item 3's category 'm9.9' is not declared"),
            ("no_value", "3 items but 2 markers read"),
        ],
    );
}

#[test]
fn a_cut_or_garbled_netgen_report_of_a_block_is_unreadable() {
    // Reports of netgen on tg_1 against its CDL (the block flows' reports have the same tables).
    let pins = "Subcircuit pins:\nCircuit 1: gatelabs__tg_1                  |Circuit 2: gatelabs__tg_1                  \n";
    for (name, whole) in [("netgen_clean.txt", "(True, 'Final result: Circuits match uniquely.')"),
                          ("netgen_property.txt", "(False, 'Final result: Circuits match uniquely.')")] {
        let mut garbles = vec![
            ("garbled", "EN_B                                       |EN_B", "EN_B                                        EN_B"),
            ("pins_removed", pins, "Subcircuit pinz:\nCircuit 1: gatelabs__tg_1                  |Circuit 2: gatelabs__tg_1                  \n"),
        ];
        let mut why = vec![
            ("removed", "wrote no report"),
            ("header", "no `Final result:` line"),
            ("half", "no `Final result:` line"),
            ("garbled", "is no `<circuit 1> |<circuit 2>` row"),
            ("pins_removed", "no `Subcircuit pins:` table of gatelabs__tg_1"),
        ];
        if name == "netgen_property.txt" {
            garbles.push(("said_removed", "Property errors were found.\n", ""));
            garbles.push(("property_garbled", " w circuit1: 0.42", " w circuit1 0.42"));
            why.push(("said_removed", "1 property mismatches listed beside a match without `Property errors were found.`"));
            why.push(("property_garbled", "is no property line"));
        }
        assert_damage_is_unreadable("gatelabs__tg_1", name, whole, "Subcircuit summary:", &garbles, &why);
    }
    // A graph mismatch: its pin table stops at netgen's next sentence, with no closing rule.
    let whole = "(False, 'Final result: Netlists do not match.')";
    assert_damage_is_unreadable(
        "sky130_fd_sc_hd__inv_1",
        "netgen_graph.txt",
        whole,
        "Subcircuit summary:",
        &[("garbled", "Net: a_150_47#                             |(no matching net)", "Net: a_150_47#                              (no matching net)")],
        &[("removed", "wrote no report"), ("header", "no `Final result:` line"), ("half", "no `Final result:` line"), ("garbled", "is no `<circuit 1> |<circuit 2>` row")],
    );
}

#[test]
fn an_unreadable_report_ends_a_flow_as_an_infrastructure_error_not_a_verdict() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("blocks_common_unreadable");
    std::fs::create_dir_all(&dir).unwrap();
    let missing = dir.join("magic_drc.txt");
    let _ = std::fs::remove_file(&missing);
    let flow = format!(
        "import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, {common:?})\nimport blockflow\n\
         def main():\n    blockflow.read_magic_drc({missing:?})\n    return 0\n\
         sys.exit(blockflow.exit_status(main))\n",
        common = root().join("blocks/common").display().to_string(),
        missing = missing.display().to_string(),
    );
    let (code, out) = python(&["-c".as_ref(), flow.as_ref()]);
    assert_eq!(code, 3, "an unreadable report must end the flow with status 3:\n{out}");
    let said = format!("RESULT: ERROR (infrastructure, no verdict: the magic report {} cannot be read whole", missing.display());
    assert!(out.contains(&said), "{out}");
    assert!(!out.contains("PASS") && !out.contains("FAIL"), "{out}");
}

#[test]
fn a_tool_missing_from_path_ends_a_flow_as_an_infrastructure_error_not_a_verdict() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("blocks_common_no_tool");
    std::fs::create_dir_all(&dir).unwrap();
    let flow = format!(
        "import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, {common:?})\nimport blockflow\n\
         def main():\n    blockflow.run('netgen lvs', ['gatelabs-no-such-netgen', '-batch'], {log:?})\n    return 0\n\
         sys.exit(blockflow.exit_status(main))\n",
        common = root().join("blocks/common").display().to_string(),
        log = dir.join("netgen.log").display().to_string(),
    );
    let (code, out) = python(&["-c".as_ref(), flow.as_ref()]);
    assert_eq!(code, 3, "a tool that cannot be started must end the flow with status 3:\n{out}");
    assert!(out.contains("RESULT: ERROR (infrastructure, no verdict: cannot run gatelabs-no-such-netgen (netgen lvs)"), "{out}");
    assert!(!out.contains("PASS") && !out.contains("FAIL"), "{out}");
}
