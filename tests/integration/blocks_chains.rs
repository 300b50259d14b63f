//! The split of a block of several ripple-carry chains (blocks/chains/flow.py, split_netlist) into
//! each chain's part, on a hand-written flat netlist of two 2-bit chains ([`BLOCK`], written by the test):
//! each part holds its chain's devices and resistors under the chain's own port names, the supply
//! network, and its capacitors, one to the other chain grounded. A device on no chain's port, and
//! the ports of two chains on one net, stop the split with a message naming them.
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
        "import sys\nsys.dont_write_bytecode = True\nsys.path.insert(0, {chains:?})\nimport flow\n\
         cells = [flow.Cell({root:?}, 'sky130_fd_sc_hd__fa_1', 2), flow.Cell({root:?}, 'fa28_1', 2)]\n\
         problem, grounded = flow.split_netlist({spice:?}, 'ripple2_chains_flat', cells,\n\
         \x20   lambda c: {out:?} + '/' + c.id + '.spice')\n\
         print('problem', problem)\nprint('grounded', sorted(grounded.items()))\n",
        chains = root().join("blocks/chains").display().to_string(),
        root = root().display().to_string(),
        spice = spice.display().to_string(),
        out = parts_dir.display().to_string(),
    );
    let python = root().join(".venv/bin/python");
    assert!(python.is_file(), "{} is missing: scripts/install.sh makes it", python.display());
    let run = Command::new(&python).args(["-c", &script]).output().expect("the venv's python starts");
    let stdout = String::from_utf8_lossy(&run.stdout).into_owned();
    assert!(run.status.success(), "{stdout}{}", String::from_utf8_lossy(&run.stderr));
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
