//! The split of a block of several ripple-carry chains (blocks/chains/flow.py, split_netlist) into
//! each chain's part, on a hand-written flat netlist of two 2-bit chains ([`BLOCK`], written by the test):
//! each part holds its chain's devices and resistors under the chain's own port names, the supply
//! network, and its capacitors, one to the other chain grounded. A device on no chain's port, and
//! the ports of two chains on one net, stop the split with a message naming them.
//!
//! When the block fails LVS, each chain's own part of the block's netgen report is a check of its
//! own (lvs_by_chain, on hand-written stand-ins of a report): a moved LEF pin is the chain's when
//! netgen names its nets, and a fault of the other chain clears it. A given structural netlist
//! (--netlist) must declare the block with the selected chains' ports (given_netlist_problem), and
//! the body check (bodies_check, also run alone by --judge-bodies) names a body off the supplies.
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Two 2-bit chains side by side, a hand-written stand-in for a flat extraction; each case
/// adds one line before `.ends` ([`case_line`]).
const BLOCK: &str = "* Two 2-bit chains side by side, a hand-written stand-in for a flat extraction (tests/integration/blocks_chains.rs)\n.subckt ripple2_chains_flat fa_1_A0 fa_1_A1 fa_1_B0 fa_1_B1 fa_1_CIN fa_1_S0 fa_1_S1 fa_1_COUT fa28_1_A0\n+ fa28_1_A1 fa28_1_B0 fa28_1_B1 fa28_1_CIN fa28_1_S0 fa28_1_S1 fa28_1_COUT VPWR VGND\nX0 fa_1_S0 fa_1_A0 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15\nX1 fa_1_S0 fa_1_A0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1 w=0.42 l=0.15\nR0 fa_1_S0 fa_1_S0.t1 12.5\nX2 fa28_1_S0 fa28_1_A0 VGND.t3 VGND sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15\nR1 VGND VGND.t3 0.5\nX3 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15\nC0 fa_1_S0.t1 fa28_1_S0 0.1f\nC1 fa_1_A0 VGND 0.2f\n.ends\n";

/// The line a case adds: a device on no chain's port, or a resistor joining two chains' ports.
fn case_line(case: &str) -> &'static str {
    match case {
        "block" => "",
        "block_orphan" => "X4 a_12_34# a_90_12# a_56_78# VGND sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15\n",
        "block_short" => "R2 fa_1_COUT fa28_1_CIN 3.0\n",
        other => panic!("no case {other}"),
    }
}

/// split_netlist on [`BLOCK`] with the case's line, written with the parts into a folder of the
/// case: (standard output: the problem and the grounded counts, the part of each chain by id).
/// The standard output of `script` run by the venv's python with blocks/chains on its path, after
/// `import flow`; the run must succeed.
fn python(script: &str) -> String {
    let script = format!(
        "import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, {chains:?})\nimport flow\n{script}",
        chains = root().join("blocks/chains").display().to_string()
    );
    let python = root().join(".venv/bin/python");
    assert!(python.is_file(), "{} is missing: scripts/install.sh makes it", python.display());
    let run = Command::new(&python).args(["-c", &script]).output().expect("the venv's python starts");
    let stdout = String::from_utf8_lossy(&run.stdout).into_owned();
    assert!(run.status.success(), "{stdout}{}", String::from_utf8_lossy(&run.stderr));
    stdout
}

fn split(case: &str) -> (String, Vec<(String, String)>) {
    let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("blocks_chains").join(case);
    if out.exists() {
        std::fs::remove_dir_all(&out).unwrap();
    }
    std::fs::create_dir_all(&out).unwrap();
    let spice = out.join(format!("{case}.rc.spice"));
    std::fs::write(&spice, BLOCK.replace(".ends\n", &format!("{}.ends\n", case_line(case)))).unwrap();
    let parts_dir = out.join("parts");
    std::fs::create_dir_all(&parts_dir).unwrap();
    let script = format!(
        "cells = [flow.Cell({root:?}, 'sky130_fd_sc_hd__fa_1', 2), flow.Cell({root:?}, 'fa28_1', 2)]\n\
         problem, grounded = flow.split_netlist({spice:?}, 'ripple2_chains_flat', cells,\n\
         \x20   lambda c: {out:?} + '/' + c.id + '.spice')\n\
         print('problem', problem)\nprint('grounded', sorted(grounded.items()))\n",
        root = root().display().to_string(),
        spice = spice.display().to_string(),
        out = parts_dir.display().to_string(),
    );
    let stdout = python(&script);
    let mut parts: Vec<(String, String)> = std::fs::read_dir(&parts_dir)
        .unwrap()
        .map(|e| e.unwrap().path())
        .map(|p| (p.file_stem().unwrap().to_string_lossy().into_owned(), std::fs::read_to_string(&p).unwrap()))
        .collect();
    parts.sort();
    (stdout, parts)
}

#[test]
fn each_chain_gets_its_own_devices_under_its_own_port_names() {
    let (out, parts) = split("block");
    assert!(out.contains("problem None"), "{out}");
    assert!(out.contains("grounded [('ripple2_fa28_1', 1), ('ripple2_fa_1', 1)]"), "{out}");
    let names: Vec<&str> = parts.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(names, ["ripple2_fa28_1", "ripple2_fa_1"]);
    let (fa28, fa) = (&parts[0].1, &parts[1].1);
    assert!(fa.contains(".subckt ripple2_fa_1_flat A0 A1 B0 B1 CIN S0 S1 COUT VPWR VGND\n"), "{fa}");
    for line in ["X0 S0 A0 VGND VGND", "X1 S0 A0 VPWR VPWR", "R0 S0 fa_1_S0.t1", "C0 fa_1_S0.t1 0 0.1f", "C1 A0 VGND"] {
        assert!(fa.contains(line), "no {line:?} in\n{fa}");
    }
    assert!(!fa.contains("X2 "), "the other chain's device in\n{fa}");
    for line in ["X2 S0 A0 VGND.t3 VGND", "C0 0 S0 0.1f"] {
        assert!(fa28.contains(line), "no {line:?} in\n{fa28}");
    }
    assert!(!fa28.contains("X0 ") && !fa28.contains("C1 "), "the other chain's elements in\n{fa28}");
    // the supply wiring and the device between supplies only are in both parts
    for part in [fa, fa28] {
        assert!(part.contains("R1 VGND VGND.t3 0.5") && part.contains("X3 VGND VPWR VGND VGND"), "{part}");
    }
}

#[test]
fn a_device_on_no_chains_port_stops_the_split() {
    let (out, parts) = split("block_orphan");
    assert!(out.contains("problem 1 devices or resistors on no chain's port in") && out.contains("first X4"), "{out}");
    assert!(parts.is_empty(), "no part may be written: {parts:?}");
}

#[test]
fn two_chains_on_one_net_stop_the_split() {
    let (out, parts) = split("block_short");
    assert!(out.contains("problem ports of ripple2_fa_1 and ripple2_fa28_1 on one net in"), "{out}");
    assert!(parts.is_empty(), "no part may be written: {parts:?}");
}

/// The block's comparison in a stand-in netgen report: `fragments` are the nets of its failed
/// fragments, `pins` its ports marked **Mismatch**; `cell` a cell comparison before it
/// ((name, its verdict line)).
fn lvs_report(cell: (&str, &str), fragments: &[&str], pins: &[&str]) -> String {
    let row = |l: &str, r: &str| format!("{l:<43}|{r}\n");
    let mut t = row(&format!("Circuit 1: {}", cell.0), &format!("Circuit 2: {}", cell.0));
    t += &format!("{}\n\n", cell.1);
    t += &row("Circuit 1: ripple2_chains", "Circuit 2: ripple2_chains");
    t += &row("Number of nets: 20 **Mismatch**", "Number of nets: 22 **Mismatch**");
    t += "NET mismatches: Class fragments follow (with fanout counts):\n";
    for n in fragments {
        t += &row(&format!("Net: {n}"), &format!("Net: {n}"));
        t += &row("  sky130_fd_sc_hd__fa_1/SUM = 1", "  sky130_fd_sc_hd__fa_1/SUM = 1");
    }
    t += &row("(no matching net)", "Net: dummy_21");
    t += "Netlists do not match.\n\nSubcircuit pins:\n";
    t += &row("Circuit 1: ripple2_chains", "Circuit 2: ripple2_chains");
    for p in pins {
        t += &row(p, &format!("{p}_other **Mismatch**"));
    }
    t += &row("VGND", "VGND");
    t + "\nFinal result: Top level cell failed pin matching.\n"
}

/// lvs_by_chain on `report` (None: no report written) for a 2-bit kit fa_1 chain and a 2-bit fa28_1
/// chain in block ripple2_chains whose LVS failed: one line `<chain id> <ok> <detail>` per chain.
fn own_parts(case: &str, report: Option<String>) -> String {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("blocks_chains_lvs");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{case}.lvs.txt"));
    let _ = std::fs::remove_file(&path);
    if let Some(text) = report {
        std::fs::write(&path, text).unwrap();
    }
    python(&format!(
        "cells = [flow.Cell({root:?}, 'sky130_fd_sc_hd__fa_1', 2), flow.Cell({root:?}, 'fa28_1', 2)]\n\
         for cid, (ok, detail) in flow.lvs_by_chain({path:?}, 'ripple2_chains', cells, False).items():\n\
         \x20   print(cid, ok, detail)\n",
        root = root().display().to_string(),
        path = path.display().to_string()
    ))
}

fn line_of<'a>(out: &'a str, chain: &str) -> &'a str {
    out.lines().find(|l| l.starts_with(&format!("{chain} "))).unwrap_or_else(|| panic!("no {chain} in\n{out}"))
}

#[test]
fn a_moved_lef_pin_is_the_chain_whose_nets_netgen_names() {
    let matched = ("gatelabs__fa28_1", "Netlists match uniquely.");
    let out = own_parts("own", Some(lvs_report(matched, &["fa28_1_S1", "fa28_1_S0"], &["fa28_1_S1"])));
    let fa28 = line_of(&out, "ripple2_fa28_1");
    assert!(fa28.starts_with("ripple2_fa28_1 False ") && fa28.contains("fa28_1_S1, fa28_1_S0"), "{out}");
    let fa = line_of(&out, "ripple2_fa_1");
    assert!(fa.starts_with("ripple2_fa_1 True ") && fa.contains("fails on ripple2_fa28_1 only"), "{out}");
    // a cell that matched only with port errors is its chains' fault, whatever the block names
    let out = own_parts("cell", Some(lvs_report(("gatelabs__fa28_1", "Netlists match uniquely with port errors."), &[], &[])));
    let fa28 = line_of(&out, "ripple2_fa28_1");
    assert!(fa28.starts_with("ripple2_fa28_1 False ") && fa28.contains("cell gatelabs__fa28_1"), "{out}");
    assert!(line_of(&out, "ripple2_fa_1").starts_with("ripple2_fa_1 True "), "{out}");
}

#[test]
fn a_fault_of_both_chains_or_of_none_clears_no_chain() {
    let matched = ("gatelabs__fa28_1", "Netlists match uniquely.");
    let both = own_parts("both", Some(lvs_report(matched, &["fa28_1_S1", "fa_1_COUT"], &[])));
    assert!(line_of(&both, "ripple2_fa_1").starts_with("ripple2_fa_1 False ") &&
            line_of(&both, "ripple2_fa_1").contains("fa_1_COUT"), "{both}");
    assert!(line_of(&both, "ripple2_fa28_1").starts_with("ripple2_fa28_1 False "), "{both}");
    // the supply net is no chain's: the fault cannot be held to either, nor either cleared
    let none = own_parts("none", Some(lvs_report(matched, &["VGND"], &[])));
    for chain in ["ripple2_fa_1", "ripple2_fa28_1"] {
        assert!(line_of(&none, chain).starts_with(&format!("{chain} None ")), "{none}");
    }
    let missing = own_parts("missing", None);
    for chain in ["ripple2_fa_1", "ripple2_fa28_1"] {
        assert!(line_of(&missing, chain).starts_with(&format!("{chain} None netgen wrote no")), "{missing}");
    }
}

/// given_netlist_problem of `netlist` (written by the test) for the 2-bit block of a kit fa_1 chain
/// and an fa28_1 chain: "None" or the problem.
fn given(case: &str, netlist: &str) -> String {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("blocks_chains_given");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{case}.v"));
    std::fs::write(&path, netlist).unwrap();
    python(&format!(
        "cells = [flow.Cell({root:?}, 'sky130_fd_sc_hd__fa_1', 2), flow.Cell({root:?}, 'fa28_1', 2)]\n\
         print(flow.given_netlist_problem({path:?}, 'ripple2_chains', cells))\n",
        root = root().display().to_string(),
        path = path.display().to_string()
    ))
}

/// The generated netlist of that block (group_netlist).
fn generated() -> String {
    python(&format!(
        "cells = [flow.Cell({root:?}, 'sky130_fd_sc_hd__fa_1', 2), flow.Cell({root:?}, 'fa28_1', 2)]\n\
         sys.stdout.write(flow.group_netlist('ripple2_chains', cells))\n",
        root = root().display().to_string()
    ))
}

#[test]
fn a_given_netlist_must_declare_the_block_with_the_chains_ports() {
    let netlist = generated();
    assert!(netlist.contains("module ripple2_chains (fa_1_A0, fa_1_A1, "), "{netlist}");
    assert_eq!(given("generated", &netlist).trim(), "None");
    // its body is what is routed: two sums swapped keep the ports, so the netlist is accepted
    let swapped = netlist.replace(".SUM(fa_1_S0)", ".SUM(fa_1_Sx)").replace(".SUM(fa_1_S1)", ".SUM(fa_1_S0)")
        .replace(".SUM(fa_1_Sx)", ".SUM(fa_1_S1)");
    assert_ne!(swapped, netlist);
    assert_eq!(given("swapped", &swapped).trim(), "None");
    let renamed = given("renamed", &netlist.replace("module ripple2_chains", "module ripple2_other"));
    assert!(renamed.contains("declares no module ripple2_chains (first module: ripple2_other)"), "{renamed}");
    let fewer = given("fewer", &netlist.replace("fa28_1_COUT);", ");").replace(", );", ");"));
    assert!(fewer.contains("not the selected chains'") && fewer.contains("missing: ['fa28_1_COUT']"), "{fewer}");
    let more = given("more", &netlist.replace("fa28_1_COUT);", "fa28_1_COUT, fa28_1_X);"));
    assert!(more.contains("not theirs: ['fa28_1_X']"), "{more}");
    let doubled = given("doubled", &netlist.replace("fa28_1_COUT);", "fa28_1_COUT, fa28_1_COUT);"));
    assert!(doubled.contains("not the selected chains' (not theirs: [], missing: [], 17 ports for 16)"), "{doubled}");
}

/// bodies_check of the fa_1 chain's part of [`BLOCK`] (subckt `name`) with `line` added: the
/// check's (ok, detail).
fn bodies(case: &str, name: &str, line: &str) -> String {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("blocks_chains_bodies");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{case}.spice"));
    let part = format!(
        "* a hand-written stand-in for a chain's part (tests/integration/blocks_chains.rs)\n\
         .subckt {name} A0 A1 B0 B1 CIN S0 S1 COUT VPWR VGND\n\
         X0 S0 A0 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15\n\
         X1 S0 A0 VPWR VPWR.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.1 w=0.42 l=0.15\n{line}.ends\n"
    );
    std::fs::write(&path, part).unwrap();
    python(&format!(
        "c = flow.Cell({root:?}, 'sky130_fd_sc_hd__fa_1', 2)\n\
         print(*flow.bodies_check([{path:?}], 'ripple2_fa_1_flat', c.ins + c.outs)[1:])\n",
        root = root().display().to_string(),
        path = path.display().to_string()
    ))
}

#[test]
fn the_body_check_names_a_body_off_the_supplies() {
    let clean = bodies("clean", "ripple2_fa_1_flat", "");
    assert!(clean.starts_with("True every transistor body on a supply port"), "{clean}");
    let loose = bodies("loose", "ripple2_fa_1_flat",
                       "X2 S1 A1 VGND a_5_7# sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15\n");
    assert!(loose.starts_with("False 1 bodies not on a supply port") && loose.contains("X2 body a_5_7#"), "{loose}");
    // a body on a signal port is not on a supply either
    let signal = bodies("signal", "ripple2_fa_1_flat",
                        "X2 S1 A1 VGND CIN sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15\n");
    assert!(signal.starts_with("False ") && signal.contains("X2 body CIN"), "{signal}");
    // another chain's netlist: the check cannot run, it judges nothing
    let other = bodies("other", "ripple2_fa28_1_flat", "");
    assert!(other.starts_with("None no subckt ripple2_fa_1_flat in "), "{other}");
}
