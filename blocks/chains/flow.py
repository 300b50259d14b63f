#!/usr/bin/env python3
"""Ripple-carry chains: n-bit adders of full-adder cells (pins A B CIN SUM COUT), every chain of one
width placed and routed side by side in one OpenROAD block (ORFS, sky130hd), signed off once, then
timed and simulated after routing chain by chain.

A chain is `ripple<n>_<cell>` from one line of chains.txt (`<cell> <bits>...`); the block of every
n-bit chain is `ripple<n>_chains`. Per block:
  1. structural netlist: per chain, ports <cell>_A0..A<n-1>, <cell>_B.., <cell>_CIN -> <cell>_S0..,
     <cell>_COUT (bit i's COUT is bit i+1's CIN), each chain with its own ports, written as
     <work>/<block>/<block>.v (--write-netlist FILE writes it alone and stops). --netlist FILE
     routes a given netlist instead: it must declare module ripple<n>_chains with the ports the
     selected chains give it; what its body wires is what is routed, and each chain is still judged
     against the adder chains.txt names (its Verilog model, step 4, is built from the generated
     netlist, never from the given one);
  2. ORFS place and route with the kit's tap and fill cells; sign-off of the merged 6_final.gds
     (Magic drc(full), kit KLayout deck, netgen LVS against the powered netlist) - blocks/common.
     Each chain's own part of netgen's report is a check of its own, "own part of lvs" (clean when
     the block matches; else lvs_by_chain: the nets, ports and cells netgen cannot match, each a
     chain's by its port prefix), in summary.json but not in report.txt's checks line; a chain
     whose own part fails is not simulated (its layout is not its netlist, so its simulation would
     prove nothing);
  3. one OpenSTA session per corner from Liberty with OpenRCX's SPEF at tt and ss: per chain,
     CIN -> COUT and worst input -> S<n-1>;
  4. Magic RC extraction of the flat routed block, split into each chain's part (split_netlist);
     every transistor body of each part on a supply port ("extracted bodies"); per chain, ngspice
     at tt 27 C 1.8 V and ss 125 C 1.6 V (model lines from `gatelabs spice-models`): the
     carry-propagate vector (A xor B all ones, CIN rising then falling) and 50 random vector pairs;
     every output at the end of every vector checked against the Verilog model (iverilog on the
     chain's generated structural netlist with the cell's model); CIN -> COUT delay and energy per
     addition measured. The other chains' simulations run however the block's sign-off went.
  5. per chain, report.txt and timing_<corner>.rpt in <work>/ripple<n>_chains/<chain>/,
     compared with the committed copies in blocks/chains/<chain>/ (blocks/common/compare_reports.py
     states the tolerances); --refresh replaces the committed copies instead (make blocks-refresh).
     The block's sign-off checks are in every chain's list: a fault there fails every chain.
     Each chain's checks go to <work>/ripple<n>_chains/<chain>/summary.json, the block's verdict
     ({"pass", "chains"}) to <work>/ripple<n>_chains/summary.json.
<work> is build/blocks/chains unless --work names another folder.
--judge-bodies SPICE... runs the body check of step 4 alone on given extracted netlists of the one
selected chain (each holding subckt <chain>_flat, as the split writes it) and writes the check to
<work>/summary.json.
Exit 0 on PASS, 1 on FAIL, 3 when there is no verdict (a tool had to be stopped; with
--judge-bodies, a netlist the check cannot run on); last line `RESULT: ...`.
"""
import argparse
import json
import math
import os
import random
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.dont_write_bytecode = True  # no __pycache__ beside the sources: runs write only under build/
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "common"))
from blockflow import (KIT, KIT_LIB_DIR, OURS, PDK, PLAT, ROW_H, TIMES,  # noqa: E402
                       committed_copy, cores_available, exit_status, floorplan, lib_cell_pins, log, log_times_and_checks, parse_lef_macro, passed, route_and_sign_off, run,
                       write_config)

REPO = os.path.dirname(os.path.dirname(HERE))
WORK = f"{REPO}/build/blocks/chains"  # the default <work>
FA_PINS = {"A": "input", "B": "input", "CIN": "input", "SUM": "output", "COUT": "output"}
KIT_VERILOG = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RANDOM_PAIRS = 50
SEED = 14  # fixed: the same vectors on every run
# Input ramp 0 -> 100 % (the 20-80 % slew given to OpenSTA is 60 % of it) and output load, used
# alike in OpenSTA and ngspice so the two delays are comparable.
RAMP_PS = 100.0
LOAD_PF = 0.005


class Corner:
    """One analysis corner: our Liberty, the kit's nearest Liberty, the simulation PVT."""

    def __init__(self, name, process, temp, vdd, our_lib, kit_lib):
        self.name, self.process, self.temp, self.vdd = name, process, temp, vdd
        self.our_lib, self.kit_lib = our_lib, kit_lib


# The kit has no 125 C library at 1.60 V; its ss_100C_1v60 is the nearest (stated in the report).
CORNERS = [Corner("tt", "tt", 27, 1.80, "gatelabs__tt_027C_1v80.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
           Corner("ss", "ss", 125, 1.60, "gatelabs__ss_125C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib")]


def read_chain_list(path):
    """[(cell, bits, buffer)] from `<cell> <bits>... [buffer=<kit cell>/<k>]` lines, buffer being
    None or (master, k): a buffer (pins A -> X) on the carry after every k bits, for a cell whose
    carry does not restore the level. The file and line are named on bad input."""
    out = []
    for no, line in enumerate(open(path), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        cell, *fields = line.split()
        widths = [f for f in fields if "=" not in f]
        opts = dict(f.split("=", 1) for f in fields if "=" in f)
        buffer = None
        if "buffer" in opts:
            master, _, k = opts.pop("buffer").partition("/")
            if not master.startswith(KIT) or not k.isdigit() or int(k) < 1:
                sys.exit(f"{path}:{no}: want buffer=<kit cell>/<k>, e.g. buffer=sky130_fd_sc_hd__buf_1/2")
            buffer = (master, int(k))
        if opts or not widths or not all(w.isdigit() and int(w) >= 2 for w in widths):
            sys.exit(f"{path}:{no}: want `<cell> <bits>... [buffer=<kit cell>/<k>]` with bits >= 2, got {line!r}")
        out += [(cell, int(w), buffer) for w in widths]
    return out


def short(cell):
    return cell[len(KIT):] if cell.startswith(KIT) else cell


def block_name(cell, bits, buffer=None):
    """ripple<bits>_<cell>, with _buf<k> when the carry is buffered every k bits."""
    return f"ripple{bits}_{short(cell)}" + (f"_buf{buffer[1]}" if buffer else "")


class Cell:
    """Views of the full-adder cell: kit cells come from the kit; ours from the repository."""

    def __init__(self, root, cell, bits, buffer=None):
        self.bits = bits
        self.id = block_name(cell, bits, buffer)
        # its ports and instances in a block of several chains: fa_1_A0, fa16_1_buf4_u3, ...
        self.prefix = self.id[len(f"ripple{bits}_"):] + "_"
        self.ins = [f"A{i}" for i in range(bits)] + [f"B{i}" for i in range(bits)] + ["CIN"]
        self.outs = [f"S{i}" for i in range(bits)] + ["COUT"]
        self.kit = cell.startswith(KIT)
        self.master = cell if self.kit else OURS + cell
        self.name = cell
        self.buffer = buffer
        kit_model = [f"{KIT_VERILOG}/primitives.v", f"{KIT_VERILOG}/sky130_fd_sc_hd.v"]
        if self.kit:
            self.lef = self.gds = self.cdl = None
            self.model = kit_model
        else:
            self.lef = f"{root}/build/cells/{cell}/{cell}.lef"
            self.gds = f"{root}/build/cells/{cell}/{cell}.gds"
            self.cdl = f"{root}/cells/{cell}/{cell}.cdl"
            self.model = [f"{root}/cells/{cell}/{cell}.v"] + (kit_model if buffer else [])
        self.uses_kit_model = self.kit or bool(buffer)
        self.root = root
        self.work = chain_work(cell, bits, buffer)  # its own folder (main sets it from --work)

    def lib(self, corner):
        return f"{KIT_LIB_DIR}/{corner.kit_lib}" if self.kit else f"{self.root}/build/lib/{corner.our_lib}"

    def problems(self):
        """Missing views or pins other than A B CIN SUM COUT."""
        files = self.model + [self.lib(c) for c in CORNERS] + \
            ([] if self.kit else [self.lef, self.gds, self.cdl])
        miss = [f"{self.name}: missing {f}" + (" (make libs merges it)" if f.endswith(".lib") and not self.kit else "")
                for f in files if not os.path.isfile(f)]
        if miss:
            return miss
        pins = lib_cell_pins(open(self.lib(CORNERS[0])).read(), self.master) or {}
        got = {p: d for p, d in pins.items() if d in ("input", "output")}
        if got != FA_PINS:
            return [f"{self.name}: Liberty pins {got} in {self.lib(CORNERS[0])}, want {FA_PINS}"]
        if self.buffer:
            kit_lib = f"{KIT_LIB_DIR}/{CORNERS[0].kit_lib}"
            bpins = lib_cell_pins(open(kit_lib).read(), self.buffer[0]) or {}
            if {p: d for p, d in bpins.items() if d in ("input", "output")} != {"A": "input", "X": "output"}:
                return [f"{self.name}: buffer {self.buffer[0]} is not a kit cell A -> X in {kit_lib}"]
        if not self.kit:
            mac = parse_lef_macro(open(self.lef).read(), self.master)
            if not mac or set(FA_PINS) - set(mac["pins"]):
                return [f"{self.name}: {self.lef} lacks MACRO {self.master} with pins {sorted(FA_PINS)}"]
        return []


# ---------------------------------------------------------------------------------------------
# netlist, constraints
# ---------------------------------------------------------------------------------------------
def chain_netlist(design, master, bits, buffer=None, prefix=""):
    """Structural ripple-carry adder; buffer (master, k) drives the carry after every k bits (not
    COUT). Returns (module text, inputs, outputs), the ports without the prefix; the module's
    ports, wires and instances carry it."""
    ins = [f"A{i}" for i in range(bits)] + [f"B{i}" for i in range(bits)] + ["CIN"]
    outs = [f"S{i}" for i in range(bits)] + ["COUT"]
    body = chain_body(master, bits, buffer, prefix)
    v = [f"// generated by blocks/chains/flow.py: {bits}-bit ripple-carry adder of {master}",
         f"module {design} ({', '.join(prefix + p for p in ins + outs)});"] + body + ["endmodule"]
    return "\n".join(v) + "\n", ins, outs


def chain_body(master, bits, buffer, prefix):
    """Declarations and instances of one chain, every name prefixed (one chain among others)."""
    ins = [f"{prefix}A{i}" for i in range(bits)] + [f"{prefix}B{i}" for i in range(bits)] + [f"{prefix}CIN"]
    outs = [f"{prefix}S{i}" for i in range(bits)] + [f"{prefix}COUT"]
    sums = outs[:bits]
    v = ["  input " + ", ".join(ins) + ";", "  output " + ", ".join(outs) + ";"]
    if bits > 1:
        v.append("  wire " + ", ".join(f"{prefix}c{i}" for i in range(1, bits)) + ";")
    for i in range(bits):
        cin = f"{prefix}CIN" if i == 0 else f"{prefix}c{i}"
        cout = f"{prefix}COUT" if i == bits - 1 else f"{prefix}c{i + 1}"
        if buffer and i < bits - 1 and (i + 1) % buffer[1] == 0:
            v.append(f"  wire {cout}_unbuffered;")
            v.append(f"  {buffer[0]} {prefix}ubuf{i + 1} (.A({cout}_unbuffered), .X({cout}));")
            cout += "_unbuffered"
        v.append(f"  {master} {prefix}u{i} (.A({prefix}A{i}), .B({prefix}B{i}), .CIN({cin}), "
                 f".SUM({sums[i]}), .COUT({cout}));")
    return v


def group_netlist(design, chains):
    """One module holding every chain side by side, each with its own ports (chain.prefix)."""
    lines = [f"// generated by blocks/chains/flow.py: {len(chains)} ripple-carry adders side by side",
             f"module {design} (" + ", ".join(c.prefix + p for c in chains for p in c.ins + c.outs) + ");"]
    for c in chains:
        lines += chain_body(c.master, c.bits, c.buffer, c.prefix)
    return "\n".join(lines + ["endmodule"]) + "\n"


def given_netlist_problem(path, design, chains):
    """What keeps a given structural netlist (--netlist) from standing for the block of these chains,
    or None: it must declare module `design` with exactly the ports the chains give it."""
    try:
        text = open(path).read()
    except OSError as e:
        return f"cannot read the given netlist: {e}"
    m = re.search(r"^\s*module\s+(\S+)\s*\(([^)]*)\)\s*;", text, re.M)
    if not m or m.group(1) != design:
        return f"{path} declares no module {design} (first module: {m.group(1) if m else 'none'})"
    got = [p.strip() for p in m.group(2).split(",") if p.strip()]
    want = [c.prefix + p for c in chains for p in c.ins + c.outs]
    if sorted(got) != sorted(want):
        extra, missing = sorted(set(got) - set(want)), sorted(set(want) - set(got))
        return (f"{path}: module {design}'s ports are not the selected chains' ("
                f"not theirs: {extra[:4]}, missing: {missing[:4]}" +
                (f", {len(got)} ports for {len(want)}" if not extra and not missing else "") + ")")
    return None


def write_sdc(path, design):
    """Virtual clock, every port timed against it; the ramp and load the simulation uses."""
    open(path, "w").write(f"""# generated by blocks/chains/flow.py
current_design {design}
create_clock -name vclk -period 20.0
set_input_delay  0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition {RAMP_PS * 0.6 / 1000:.4f} [all_inputs]
set_load {LOAD_PF} [all_outputs]
""")


# ---------------------------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------------------------
def sta(work, design, res, chains, corner):
    """One OpenSTA session per corner for every chain of the block: per chain id, CIN -> COUT
    (rise, fall) and worst input -> S<n-1> arrival times, ns, and its part of the report."""
    so = f"{work}/signoff"
    libs = [f"{KIT_LIB_DIR}/{corner.kit_lib}"] + list(dict.fromkeys(c.lib(corner) for c in chains if not c.kit))
    tcl = "".join(f"read_liberty {lib}\n" for lib in libs) + f"""read_verilog {res}/6_final.v
link_design {design}
read_sdc {work}/{design}.sdc
read_spef {res}/6_final.spef
"""
    for c in chains:
        last = f"{c.prefix}S{c.bits - 1}"
        tcl += f"""puts "==== {c.id} in {design} at {corner.name}: {' + '.join(os.path.basename(lib) for lib in libs)}, SPEF from OpenRCX ===="
puts "@@@@ CIN rise -> COUT"
report_checks -rise_from [get_ports {c.prefix}CIN] -to [get_ports {c.prefix}COUT] -path_delay max -digits 4
puts "@@@@ CIN fall -> COUT"
report_checks -fall_from [get_ports {c.prefix}CIN] -to [get_ports {c.prefix}COUT] -path_delay max -digits 4
puts "@@@@ worst -> {last}"
report_checks -to [get_ports {last}] -path_delay max -fields {{input_pins}} -digits 4
puts "==== end ===="
"""
    path = f"{so}/sta_{corner.name}.tcl"
    open(path, "w").write(tcl)
    logf = f"{work}/logs/sta_{corner.name}.log"
    run(f"opensta {corner.name} ({len(chains)} chains)", ["sta", "-no_splash", "-exit", path], logf)
    txt = open(logf, errors="replace").read()
    errs = [ln for ln in txt.splitlines() if ln.startswith("Error") or "[ERROR" in ln]
    found = {}
    for c in chains:
        body = re.search(r"^==== %s in .*?^==== end ====$" % re.escape(c.id), txt, re.M | re.S)
        part = body.group(0) if body else ""
        result = {"report": part, "errors": errs}
        for key, head in (("cin_cout_rise", "@@@@ CIN rise"), ("cin_cout_fall", "@@@@ CIN fall"),
                          ("worst_last", "@@@@ worst")):
            sect = part.split(head, 1)[1] if head in part else ""
            sect = sect.split("@@@@", 1)[0].split("==== end", 1)[0]
            arr = re.search(r"^\s*([-\d.]+)\s+data arrival time", sect, re.M)
            start = re.search(r"^Startpoint:\s+(\S+)", sect, re.M)
            result[key] = float(arr.group(1)) if arr else None
            # the chain's own port name, as the report of a chain alone would give it
            result[key + "_from"] = start.group(1)[len(c.prefix):] if start and \
                start.group(1).startswith(c.prefix) else start.group(1) if start else None
        found[c.id] = result
    return found


# ---------------------------------------------------------------------------------------------
# vectors, Verilog model
# ---------------------------------------------------------------------------------------------
def vectors(bits):
    """(a, b, cin) list: carry-propagate (a xor b all ones, cin 0 -> 1 -> 0), then 50 random pairs."""
    a = int("01" * bits, 2) & ((1 << bits) - 1)
    b = a ^ ((1 << bits) - 1)
    vec = [(a, b, 0), (a, b, 1), (a, b, 0)]
    rnd = random.Random(SEED)
    for _ in range(RANDOM_PAIRS * 2):
        vec.append((rnd.getrandbits(bits), rnd.getrandbits(bits), rnd.getrandbits(1)))
    return vec


def verilog_model(work, design, netlist, cell, ins, outs, vec, bits):
    """Outputs of the structural netlist with the cell's Verilog model, one dict per vector."""
    d = f"{work}/model"
    os.makedirs(d, exist_ok=True)
    open(f"{d}/chain.v", "w").write(netlist)
    lines = ["`timescale 1ns / 1ps", "module tb;", "  reg " + ", ".join(ins) + ";",
             "  wire " + ", ".join(outs) + ";",
             f"  {design} dut (" + ", ".join(f".{p}({p})" for p in ins + outs) + ");", "  initial begin"]
    for a, b, c in vec:
        sets = [f"A{i} = {(a >> i) & 1};" for i in range(bits)] + \
               [f"B{i} = {(b >> i) & 1};" for i in range(bits)] + [f"CIN = {c};"]
        lines.append("    " + " ".join(sets) + " #10;")
        lines.append('    $display("V ' + " ".join("%b" for _ in outs) + '", ' + ", ".join(outs) + ");")
    lines += ["  end", "endmodule"]
    open(f"{d}/tb.v", "w").write("\n".join(lines) + "\n")
    defs = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"] if cell.uses_kit_model else []
    rc = run("iverilog model", ["iverilog", "-gspecify", *defs, "-o", f"{d}/tb.vvp", f"{d}/tb.v", f"{d}/chain.v",
                                *cell.model], f"{work}/logs/iverilog.log")
    if rc != 0:
        return None
    p = subprocess.run(["vvp", "-n", f"{d}/tb.vvp"], capture_output=True, text=True)
    rows = [ln.split()[1:] for ln in p.stdout.splitlines() if ln.startswith("V ")]
    if len(rows) != len(vec):
        return None
    return [dict(zip(outs, r)) for r in rows]


# ---------------------------------------------------------------------------------------------
# ngspice on the extracted block
# ---------------------------------------------------------------------------------------------
def gatelabs_bin():
    for d in (os.environ.get("CARGO_TARGET_DIR"), f"{REPO}/target"):
        if d and os.path.isfile(f"{d}/release/gatelabs"):
            return f"{d}/release/gatelabs"
    sys.exit("no gatelabs binary: run `cargo build --release` first")


def loose_bulks(spice, name, signals):
    """(transistor count, those whose body is not a supply port of subckt `name` nor a resistor
    fragment of one, `VSS.t3`) in `spice`: a body left floating simulates nonsense."""
    ports = subckt_ports(spice, name) or []
    supplies = {p for p in ports if p not in signals}
    count, loose = 0, []
    for ln in open(spice):
        f = ln.split()
        if len(f) > 5 and f[0][0] in "Xx" and "fet" in f[5]:
            count += 1
            if re.sub(r"\.[tn]\d+$", "", f[4]) not in supplies:
                loose.append(f"{f[0]} body {f[4]}")
    return count, loose


def bodies_check(extracted, name, signals):
    """The check that every transistor body of each extracted netlist is on a supply port; it
    cannot run on a missing netlist, one without subckt `name`, or one without transistors."""
    missing = [f for f in extracted if not os.path.isfile(f)]
    if missing:
        return ("extracted bodies", None, "no extracted netlist " + ", ".join(missing))
    nameless = [f for f in extracted if subckt_ports(f, name) is None]
    if nameless:
        return ("extracted bodies", None, f"no subckt {name} in " + ", ".join(nameless))
    found = {f: loose_bulks(f, name, signals) for f in extracted}
    empty = [f for f, (count, _) in found.items() if count == 0]
    if empty:
        return ("extracted bodies", None, "no transistor in " + ", ".join(empty))
    loose = [f"{os.path.basename(f)}: {b}" for f, (_, bad) in found.items() for b in bad]
    return ("extracted bodies", not loose, "every transistor body on a supply port" if not loose else
            f"{len(loose)} bodies not on a supply port, first {loose[0]}")


def subckt_ports(spice, name):
    m = re.search(r"^\.subckt\s+%s\s+((?:.*\n\+.*)*.*)$" % re.escape(name), open(spice).read(), re.M | re.I)
    return m.group(1).replace("\n+", " ").split() if m else None


def split_netlist(spice, top, chains, out_of):
    """Each chain's part of the flat extracted block `top` in `spice`, written to out_of(chain) as
    subckt <chain id>_flat with the chain's own port names and the block's supply ports: the
    devices and resistors connected to the chain's ports through anything but a supply, the
    capacitors touching them, and every element between supplies only (the supply network). A capacitor to a node of another chain or of no chain goes to ground
    instead: the chain is simulated with every other chain at rest, where that node holds still.
    Returns (problem or None, {chain id: coupling capacitors grounded}); a device or resistor on
    no chain's port (but on a signal) is a problem, as a chain cut in two would be."""
    lines = []
    for ln in open(spice).read().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    ports = subckt_ports(spice, top)
    if ports is None:
        return f"no subckt {top} in {spice}", {}
    signal_of = {c.prefix + p: (c, p) for c in chains for p in c.ins + c.outs}
    missing = [p for p in signal_of if p not in ports]
    if missing:
        return f"ports {missing[:3]} missing from {top} in {spice}", {}
    supplies = {p for p in ports if p not in signal_of} | {"0", "gnd", "GND"}

    def base(node):
        return re.sub(r"\.[tn]\d+$", "", node)

    def is_supply(node):
        return node in supplies or base(node) in supplies

    parent = {}

    def find(n):
        while parent.setdefault(n, n) != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    elements = []  # (line, kind, nodes)
    body = False
    for ln in lines:
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt" and f[1] == top:
            body = True
            continue
        if f[0].lower() == ".ends":
            body = False
            continue
        if not body or f[0].startswith("."):
            continue
        kind = f[0][0].upper()
        if kind == "X":
            k = next((i for i, t in enumerate(f) if "=" in t), len(f))
            nodes = f[1:k - 1]
        elif kind in "RC":
            nodes = f[1:3]
        else:
            return f"element {f[0]} of a kind the split does not know in {spice}", {}
        elements.append((ln, kind, nodes))
        if kind != "C":
            sig = [n for n in nodes if not is_supply(n)]
            for n in sig[1:]:
                parent[find(n)] = find(sig[0])
    owner = {}
    for p, (c, _) in signal_of.items():
        root = find(p)
        if owner.setdefault(root, c.id) != c.id:
            return f"ports of {owner[root]} and {c.id} on one net in {spice}", {}
    kept = {c.id: [] for c in chains}
    grounded = {c.id: 0 for c in chains}
    orphans = []
    for ln, kind, nodes in elements:
        sig = [n for n in nodes if not is_supply(n)]
        owners = {owner.get(find(n)) for n in sig}
        if not sig:
            # the supply wiring (resistor fragments VGND.t3, ...) is every chain's
            for part in kept.values():
                part.append(ln)
            continue
        if kind != "C":
            if owners == {None}:
                orphans.append(ln.split()[0])
            else:
                kept[owners.pop()].append(ln)
            continue
        for cid in owners - {None}:
            f = ln.split()
            ends = [n if is_supply(n) or owner.get(find(n)) == cid else "0" for n in f[1:3]]
            grounded[cid] += ends != f[1:3]
            kept[cid].append(" ".join([f[0]] + ends + f[3:]))
    if orphans:
        return f"{len(orphans)} devices or resistors on no chain's port in {spice}, first {orphans[0]}", {}
    # a chain's ports lose their prefix: no other node may already bear such a name
    taken = {n for _, _, nodes in elements for n in nodes} & {p for c in chains for p in c.ins + c.outs}
    if taken:
        return f"nodes {sorted(taken)[:3]} in {spice} clash with the chains' own port names", {}
    sups = [p for p in ports if p not in signal_of]
    for c in chains:
        rename = {c.prefix + p: p for p in c.ins + c.outs}

        def named(ln):
            f = ln.split()
            return " ".join([f[0]] + [rename.get(t, t) for t in f[1:]])
        out = out_of(c)
        os.makedirs(os.path.dirname(out), exist_ok=True)
        open(out, "w").write(f"* {c.id}: its part of {os.path.basename(spice)} (blocks/chains/flow.py)\n"
                             f".subckt {c.id}_flat {' '.join(c.ins + c.outs + sups)}\n" +
                             "\n".join(named(ln) for ln in kept[c.id]) + "\n.ends\n")
    return None, grounded


def simulate(work, design, spice, corner, ins, outs, vec, bits, period_ns, tag, step_ps):
    """Transient on an extracted netlist; returns ({samples per vector, CIN->COUT rise/fall ps,
    energy fJ per addition}, error)."""
    d = f"{work}/sim_{corner.name}{tag}"
    os.makedirs(d, exist_ok=True)
    top = f"{design}_flat"
    ports = subckt_ports(spice, top)
    # Flattening names a supply port after any cell label on it (e.g. fill_8_44.VGND): map by the
    # last part; exactly one high and one low supply port besides the signals.
    supply_of = {"VDD": "vdd", "VPWR": "vdd", "VSS": "0", "VGND": "0"}
    supplies = {p: supply_of.get(p.split(".")[-1]) for p in ports or [] if p not in ins + outs}
    if ports is None or set(ins + outs) - set(ports) or None in supplies.values() or \
            sorted(supplies.values()) != ["0", "vdd"]:
        return None, f"ports of {top} in {spice}: {ports}"
    models = subprocess.run([gatelabs_bin(), "spice-models", "--process", corner.process, "--temp",
                             str(corner.temp), "--spiceinit", d], capture_output=True, text=True, check=True).stdout
    vdd, T, ramp = corner.vdd, period_ns * 1e-9, RAMP_PS * 1e-12

    def level(bit):
        return vdd if bit else 0.0

    def bit_of(p, v):
        a, b, c = v
        if p == "CIN":
            return c
        return ((a if p[0] == "A" else b) >> int(p[1:])) & 1

    deck = [f"* {design} at {corner.name}: carry-propagate + {RANDOM_PAIRS} random pairs", models.rstrip(),
            f".include \"{spice}\"", f"vsupply vdd 0 {vdd}"]
    for p in ins:
        pts = [f"0 {level(bit_of(p, vec[0]))}"]
        for k in range(1, len(vec)):
            pts.append(f"{k * T:.6e} {level(bit_of(p, vec[k - 1]))} {k * T + ramp:.6e} {level(bit_of(p, vec[k]))}")
        deck.append(f"v_{p.lower()} n_{p.lower()} 0 pwl(" + " ".join(pts) + ")")
    for p in outs:
        deck.append(f"c_{p.lower()} n_{p.lower()} 0 {LOAD_PF}p")
    deck.append(f"xdut {' '.join('n_' + p.lower() if p in ins + outs else supplies[p] for p in ports)} {top}")
    half = vdd / 2
    # carry-propagate: CIN rises at T and falls at 2T
    deck.append(f".meas tran cin_cout_rise TRIG v(n_cin) VAL={half} RISE=1 TD={0.5 * T:.6e} "
                f"TARG v(n_cout) VAL={half} RISE=1 TD={0.5 * T:.6e}")
    deck.append(f".meas tran cin_cout_fall TRIG v(n_cin) VAL={half} FALL=1 TD={1.5 * T:.6e} "
                f"TARG v(n_cout) VAL={half} FALL=1 TD={1.5 * T:.6e}")
    # charge from the supply over the random part: one addition per vector change
    if len(vec) > 3:
        deck.append(f".meas tran q_random INTEG i(vsupply) FROM={3 * T:.6e} TO={len(vec) * T:.6e}")
    for k in range(len(vec)):
        for p in outs:
            deck.append(f".meas tran s{k}_{p.lower()} FIND v(n_{p.lower()}) AT={(k + 0.97) * T:.6e}")
    # the print step bounds the internal step; edges refine below it
    deck += [f".tran {step_ps:g}p {len(vec) * T:.6e}", ".end"]
    open(f"{d}/deck.spice", "w").write("\n".join(deck) + "\n")
    logf = f"{work}/logs/ngspice_{corner.name}{tag}.log"
    run(f"ngspice {corner.name}{tag} ({len(vec)} vectors, {period_ns:g} ns each, {os.path.basename(spice)})",
        ["ngspice", "-b", "deck.spice"], logf, cwd=d)
    txt = open(logf, errors="replace").read()
    meas = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s*=\s*([-+\d.eE]+)", txt, re.M)}
    samples = []
    for k in range(len(vec)):
        row = {}
        for p in outs:
            v = meas.get(f"s{k}_{p.lower()}")
            row[p] = "x" if v is None else ("1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "x")
        samples.append(row)
    delays = {e: meas[f"cin_cout_{e}"] * 1e12 if f"cin_cout_{e}" in meas else None for e in ("rise", "fall")}
    q = meas.get("q_random")
    energy_fj = None if q is None or len(vec) <= 3 else abs(q) * vdd / (len(vec) - 3) * 1e15
    return {"samples": samples, "delay_ps": delays, "energy_fj": energy_fj}, None


# ---------------------------------------------------------------------------------------------
def chain_work(cell, bits, buffer, work=WORK):
    """A chain's own folder (model, split netlists, simulations, report, summary.json) inside its
    block's, <work>/ripple<bits>_chains."""
    return f"{work}/ripple{bits}_chains/{block_name(cell, bits, buffer)}"


def work_of(c):
    return c.work


def run_group(chains, bits, nproc, refresh, work_root=WORK, given=None):
    """Every chain of one width in one ORFS block, side by side, each with its own ports; one
    sign-off and one OpenSTA session per corner for the block, then per chain its own model,
    extracted part, simulations, report and verdict. given: a structural netlist to route instead
    of the generated one (--netlist; given_netlist_problem has accepted it). Returns {chain id: ok}."""
    design = f"ripple{bits}_chains"
    work = f"{work_root}/{design}"
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(f"{work}/signoff"); os.makedirs(f"{work}/logs")
    TIMES.clear()
    t_all = time.time()
    log(f"== {design}: {len(chains)} {bits}-bit ripple-carry adders side by side ("
        + ", ".join(c.master + (f" + {c.buffer[0]} every {c.buffer[1]} bits" if c.buffer else "") for c in chains)
        + f"), work {os.path.relpath(work, REPO)}")
    netlist = f"{work}/{design}.v"
    if given:
        shutil.copyfile(given, netlist)
        log(f"  routing the given netlist {given} (copied to {os.path.relpath(netlist, REPO)})")
    else:
        open(netlist, "w").write(group_netlist(design, chains))
    write_sdc(f"{work}/{design}.sdc", design)
    ours = [c for c in chains if not c.kit]
    lefs = list(dict.fromkeys(c.lef for c in ours))
    gdss = list(dict.fromkeys(c.gds for c in ours))
    libs = list(dict.fromkeys(c.lib(CORNERS[0]) for c in ours))
    kit_lef = open(f"{PLAT}/lef/sky130_fd_sc_hd_merged.lef").read()
    reports, cell_area = {}, 0.0
    for c in chains:
        cell_w = parse_lef_macro(kit_lef if c.kit else open(c.lef).read(), c.master)["w"]
        n_buf = len([i for i in range(bits - 1) if c.buffer and (i + 1) % c.buffer[1] == 0])
        buf_w = parse_lef_macro(kit_lef, c.buffer[0])["w"] if c.buffer else 0.0
        area = (bits * cell_w + n_buf * buf_w) * ROW_H
        cell_area += area
        log(f"  {c.id}: {bits} x {c.master} ({cell_w:.2f} x {ROW_H} um)" +
            (f" + {n_buf} x {c.buffer[0]}" if n_buf else "") + f", cell area {area:.1f} um^2, ports {c.prefix}*")
        reports[c.id] = {"block": c.id, "routed_in": design, "cell": c.master, "bits": bits, "cell_area_um2": area,
                         "buffers": n_buf and f"{n_buf} x {c.buffer[0]} on the carry, every {c.buffer[1]} bits",
                         "netlist": given or "generated"}
    die, core = floorplan(cell_area, sum(len(c.ins) + len(c.outs) for c in chains))
    log(f"  cell area {cell_area:.1f} um^2; die {die}")
    cfg = write_config(work, design, netlist, f"{work}/{design}.sdc", lefs, gdss, libs, die, core)
    signoff, res, routed = route_and_sign_off(work, design, cfg, nproc, {c.name: c.cdl for c in ours}, pex=True)
    checks = {c.id: list(signoff) for c in chains}
    # the block's sign-off fails every chain; which chain an LVS fault is, netgen's report says:
    # each chain's own part of it is a check of its own (clean when the block matches)
    own_lvs = {}
    if routed:
        block_ok = {n: o for n, o, _ in signoff}.get("netgen lvs") is True
        parts = lvs_by_chain(f"{work}/signoff/lvs.txt", design, chains, block_ok)
        own_lvs = {cid: ("own part of lvs", *part) for cid, part in parts.items()}
    # a chain whose own part of LVS fails is not simulated: its layout is not its netlist, so the
    # simulation would prove nothing (the others' still run, however the block's sign-off went)
    simulated = [c for c in chains if c.id not in own_lvs or own_lvs[c.id][1] is not False]
    sims = {}
    if routed and simulated:
        # OpenSTA links the whole block, so it reads every chain's Liberty
        stas = {corner.name: sta(work, design, res, chains, corner) for corner in CORNERS}
        split_problem = split_extracted(work, design, chains)
        jobs = []
        for c in simulated:
            jobs += prepare_chain(c, stas, split_problem, reports[c.id], checks[c.id])
        # ngspice runs side by side (each single-threaded), the longest (every vector) first
        jobs.sort(key=lambda j: -len(j[3]))
        with ThreadPoolExecutor(max_workers=max(1, nproc)) as pool:
            done = list(pool.map(lambda j: simulate(work_of(j[0]), j[0].id, j[2], j[1], j[0].ins, j[0].outs,
                                                    j[3], bits, j[5], j[4], j[6]), jobs))
        for j, r in zip(jobs, done):
            sims[(j[0].id, j[1].name + j[4])] = r
    verdicts = {}
    for c in chains:
        if routed and c in simulated:
            judge_simulations(c, sims, reports[c.id], checks[c.id])
        elif routed:
            checks[c.id] += [(f"ngspice {k.name}", None, "not simulated: this chain's own part of LVS fails")
                             for k in CORNERS]
        if routed:
            fresh = write_report(work_of(c), c.id, reports[c.id], checks[c.id])
            # in summary.json, not in report.txt's checks line: the committed copies' line has no
            # place for it, and the block's netgen lvs verdict it reads is there
            checks[c.id].append(own_lvs[c.id])
            checks[c.id].append(committed_copy([(f"{HERE}/{c.id}/{os.path.basename(f)}", f) for f in fresh],
                                               checks[c.id], refresh))
        ok = passed(checks[c.id])
        verdicts[c.id] = (ok, f"RESULT: {'PASS' if ok else 'FAIL'} ({c.id})")
    total = log_times_and_checks(t_all, [])
    for c in chains:
        log(f"{c.id}:")
        for n, o, d in checks[c.id]:
            log(f"  {'ok  ' if o else 'FAIL' if o is False else 'MISS'} {n:18s} {d}")
        reports[c.id].update({"checks": [{"check": n, "ok": o, "detail": d} for n, o, d in checks[c.id]],
                              "times": TIMES[:], "total_s": total})
        os.makedirs(work_of(c), exist_ok=True)
        json.dump(reports[c.id], open(f"{work_of(c)}/summary.json", "w"), indent=1)
        log(verdicts[c.id][1])
    # the block's own verdict beside its chains' (tests/faults/run.py copies a block only if it passed)
    json.dump({"pass": all(v[0] for v in verdicts.values()), "chains": {cid: v[0] for cid, v in verdicts.items()}},
              open(f"{work}/summary.json", "w"), indent=1)
    return {cid: v[0] for cid, v in verdicts.items()}


def prepare_chain(c, stas, split_problem, report, checks):
    """A chain's model, OpenSTA figures, extracted part and body checks; returns its simulation
    jobs (chain, corner, netlist, vectors, tag, period ns, step ps)."""
    cw = work_of(c)
    os.makedirs(f"{cw}/logs", exist_ok=True)
    model_netlist = chain_netlist(c.id, c.master, c.bits, buffer=c.buffer)[0]
    vec = vectors(c.bits)
    expect = verilog_model(cw, c.id, model_netlist, c, c.ins, c.outs, vec, c.bits)
    adder_ok = expect is not None and all(
        int("".join(e[o] for o in reversed(c.outs[:-1])), 2) + (int(e["COUT"]) << c.bits) == a + b + ci
        for e, (a, b, ci) in zip(expect, vec))
    checks.append(("verilog model", adder_ok, "iverilog chain model equals A+B+CIN on every vector"
                   if adder_ok else "model missing or not an adder (logs/iverilog.log)"))
    report["expect"] = expect
    periods = {}
    for corner in CORNERS:
        st = stas[corner.name][c.id]
        found = all(st[k] is not None for k in ("cin_cout_rise", "cin_cout_fall", "worst_last"))
        checks.append((f"opensta {corner.name}", found and not st["errors"],
                       f"CIN->COUT rise {st['cin_cout_rise']} fall {st['cin_cout_fall']} ns; "
                       f"worst -> S{c.bits - 1} {st['worst_last']} ns from {st['worst_last_from']}"))
        report[f"sta_{corner.name}"] = st
        if found:
            # the slowest path three times over, at least 2 ns, on a 0.5 ns grid
            periods[corner.name] = max(2.0, math.ceil(6 * st["worst_last"]) / 2)
    report["periods"] = periods
    spice, c_only = f"{cw}/pex/{c.id}_flat.rc.spice", f"{cw}/pex/{c.id}_flat.pex.spice"
    if split_problem:
        checks.append(("split of the block netlist", None, split_problem))
        return []
    checks.append(bodies_check((spice, c_only), f"{c.id}_flat", c.ins + c.outs))
    bodies_ok = checks[-1][1] is True
    runnable = [corner for corner in CORNERS if corner.name in periods and bodies_ok]
    # Delays come from the carry-propagate vector alone at a 50 ps step (0.6 % from a 20 ps step on
    # ripple4_fa_1 at tt), on the RC and on the C-only extraction (splits STA-vs-sim into wire R and
    # the rest); the whole vector set (output check, energy) at a step of period/50: on ripple4_fa_1
    # that moved the energy by 0.4 % (tt and ss) against 50 ps, at a quarter to a half of the time.
    return [(c, k, c_only, vec[:3], "_c_only", periods[k.name], 50.0) for k in runnable] + \
        [(c, k, spice, vec[:3], "_propagate", periods[k.name], 50.0) for k in runnable] + \
        [(c, k, spice, vec, "", periods[k.name], periods[k.name] * 20) for k in runnable]


def split_extracted(work, design, chains):
    """Both flat extractions of the block (R and C; C only) split into each chain's part, written
    into the chain's folder; the problem, if any."""
    pex = f"{work}/signoff/pex/{design}_flat"
    for whole, kind in ((f"{pex}.rc.spice", "rc"), (f"{pex}.pex.spice", "pex")):
        if not os.path.isfile(whole):
            return f"no extracted netlist {whole}"
        problem, grounded = split_netlist(whole, f"{design}_flat", chains, lambda c: (
            f"{work_of(c)}/pex/{c.id}_flat.{kind}.spice"))
        if problem:
            return problem
        log(f"  {os.path.basename(whole)} split into {len(chains)} chains; capacitors to another chain, "
            f"grounded: " + ", ".join(f"{cid} {n}" for cid, n in grounded.items()))
    return None


def judge_simulations(c, sims, report, checks):
    """The chain's ngspice checks: every output of every vector against the model, and the figures
    its report states."""
    expect, vec, periods = report.pop("expect"), vectors(c.bits), report.pop("periods")
    for corner in CORNERS:
        if (c.id, corner.name) not in sims:
            checks.append((f"ngspice {corner.name}", None, "no RC netlist or no STA delay for the period"))
            continue
        sim, serr = sims[(c.id, corner.name)]
        sim_c, serr_c = sims[(c.id, corner.name + "_c_only")]
        sim_p, serr_p = sims[(c.id, corner.name + "_propagate")]
        if sim is None or sim_c is None or sim_p is None:
            checks.append((f"ngspice {corner.name}", None, serr or serr_c or serr_p))
            continue
        if expect is None:
            checks.append((f"ngspice {corner.name}", None, "no model outputs to compare with (logs/iverilog.log)"))
            continue
        outs = c.outs
        bad = [
            (k, p, sim["samples"][k][p], expect[k][p]) for k in range(len(vec)) for p in outs
            if sim["samples"][k][p] != expect[k][p]] + [
            (k, f"{p} ({tag})", r["samples"][k][p], expect[k][p]) for tag, r in (("C only", sim_c),
                                                                                 ("propagate", sim_p))
            for k in range(3) for p in outs if r["samples"][k][p] != expect[k][p]]
        # a run whose outputs are right must also give every figure the report states
        unmeasured = [f"{what} {e}" for what, r in (("CIN->COUT", sim_p), ("C-only CIN->COUT", sim_c))
                      for e, v in r["delay_ps"].items() if v is None] + \
            (["energy per addition"] if sim["energy_fj"] is None else [])
        # the outputs that went wrong, in port order: where the fault is
        wrong = [p for p in outs if any(b[1].split()[0] == p for b in bad)]
        checks.append((f"ngspice {corner.name}", False if bad else None if unmeasured else True,
                       f"{len(vec)} vectors x {len(outs)} outputs (+ carry-propagate twice), "
                       f"{len(bad)} differ from the model" + (f", on {', '.join(wrong)}" if bad else "") +
                       ("; first: vector %d %s got %s want %s" % bad[0] if bad else "") +
                       (f"; not measured (logs/ngspice_{corner.name}*.log): {', '.join(unmeasured)}"
                        if unmeasured else "")))
        st = report[f"sta_{corner.name}"]
        sta_ps = {e: st[f"cin_cout_{e}"] * 1000 for e in ("rise", "fall")}
        report[f"sim_{corner.name}"] = {"period_ns": periods[corner.name], "delay_ps": sim_p["delay_ps"],
                                        "c_only_delay_ps": sim_c["delay_ps"],
                                        "sta_ps": sta_ps, "energy_fj": sim["energy_fj"], "mismatches": len(bad)}
        for e in ("rise", "fall"):
            m = sim_p["delay_ps"][e]
            diff = "n/a" if m is None else f"{(sta_ps[e] - m) / m * 100:+.1f} %"
            log(f"  {c.id} {corner.name} CIN->COUT {e}: ngspice {m} ps (C only {sim_c['delay_ps'][e]} ps), "
                f"OpenSTA {sta_ps[e]:.1f} ps (STA vs sim {diff})")
        log(f"  {c.id} {corner.name} energy per addition: {sim['energy_fj']} fJ")


def lvs_by_chain(path, design, chains, block_ok):
    """Each chain's part of the block's netgen report (block_ok: the block's own LVS verdict):
    {chain id: (ok, detail)}. What netgen could not match is named in its report: in the comparison
    of the block, the nets ("Net: <name>") and instances ("Instance: <name>") of the failed
    fragments and the ports marked **Mismatch**, each a chain's by its prefix (the longest that
    fits); in the comparison of a cell that failed or matched with port errors, the chains built of
    it. A chain is faulted when anything netgen could not match is its own; clean when the block
    matches, or when netgen names other chains only; None when there is no report, or it fails
    naming no chain (a fault no chain can be held to)."""
    if not os.path.isfile(path):
        return {c.id: (None, f"netgen wrote no {path}") for c in chains}
    if block_ok:
        return {c.id: (True, "the block matches") for c in chains}
    by_prefix = sorted(chains, key=lambda c: -len(c.prefix))

    def chain_of(name):
        return next((c.id for c in by_prefix if name.startswith(c.prefix)), None)

    named = {c.id: [] for c in chains}
    cur, failed_cells = None, set()
    for ln in open(path, errors="replace").read().splitlines():
        m = re.match(r"Circuit 1:\s+(\S+)\s+\|", ln)
        if m:
            cur = m.group(1)
        if cur is None:
            continue
        if cur != design:
            if "do not match" in ln or "port errors" in ln or "failed pin matching" in ln or \
                    "Property errors" in ln or "**Mismatch**" in ln:
                failed_cells.add(cur)
            continue
        names = re.findall(r"(?:Net|Instance):\s+(\S+)", ln)
        if "**Mismatch**" in ln:
            names += [side.split()[0] for side in ln.split("|") if side.split()]
        for n in names:
            cid = chain_of(n.split(":")[-1])
            if cid and n not in named[cid]:
                named[cid].append(n)
    for c in chains:
        for cell in failed_cells & {c.master} | ({c.buffer[0]} & failed_cells if c.buffer else set()):
            named[c.id].append(f"cell {cell}")
    faulted = [cid for cid, n in named.items() if n]
    out = {}
    for c in chains:
        if named[c.id]:
            out[c.id] = (False, f"netgen cannot match {len(named[c.id])} of this chain's: " +
                         ", ".join(named[c.id][:6]) + ("..." if len(named[c.id]) > 6 else ""))
        elif faulted:
            out[c.id] = (True, "none of this chain's nets, ports or cells unmatched; the block fails on "
                         + ", ".join(faulted) + " only")
        else:
            out[c.id] = (None, "the block fails LVS, but netgen names no chain's net, port or cell")
    return out


def write_report(work, design, r, checks):
    """The short numbers a reader needs, report.txt, and OpenSTA's paths per corner, timing_<corner>.rpt,
    written into the work folder (blocks/chains/<block>/ holds the committed copies). Returns their paths."""
    def ps(v):
        return "n/a" if v is None else f"{v:.1f}"
    lines = [f"# {design}: {r['bits']}-bit ripple-carry adder of {r['cell']}, routed in block {r['routed_in']} "
             "(blocks/chains/flow.py)",
             f"cell area {r['cell_area_um2']:.1f} um^2" + (f" including {r['buffers']}" if r["buffers"] else "")]
    for c in CORNERS:
        st, sim = r.get(f"sta_{c.name}"), r.get(f"sim_{c.name}")
        if not st or not sim:
            continue
        lines.append(f"{c.name} ({c.temp} C, {c.vdd:.2f} V; STA Liberty {c.kit_lib if r['cell'].startswith(KIT) else c.our_lib}):")
        for e in ("rise", "fall"):
            m, s = sim["delay_ps"][e], sim["sta_ps"][e]
            diff = "n/a" if m is None else f"{(s - m) / m * 100:+.1f} %"
            lines.append(f"  CIN->COUT {e}: ngspice RC {ps(m)} ps (C only {ps(sim['c_only_delay_ps'][e])} ps), "
                         f"OpenSTA {s:.1f} ps, STA vs sim {diff}")
        lines.append(f"  worst -> S{r['bits'] - 1}: OpenSTA {st['worst_last'] * 1000:.1f} ps from {st['worst_last_from']}")
        lines.append(f"  energy per addition (random vectors): {ps(sim['energy_fj'])} fJ")
        lines.append(f"  vectors: {len(vectors(r['bits']))} at {sim['period_ns']:g} ns, {sim['mismatches']} outputs differ from the model")
    lines.append("checks: " + ", ".join(f"{n} {'ok' if o else 'FAIL'}" for n, o, _ in checks))
    written = [f"{work}/report.txt"]
    open(written[0], "w").write("\n".join(lines) + "\n")
    for c in CORNERS:
        written.append(f"{work}/timing_{c.name}.rpt")
        open(written[-1], "w").write(r.get(f"sta_{c.name}", {}).get("report", "") + "\n")
    return written


def judge_bodies(c, extracted, work):
    """The body check of a run (bodies_check) alone, on given extracted netlists of chain c (subckt
    <chain>_flat, c's own port names): its verdict written to <work>/summary.json; 0 PASS, 1 FAIL,
    3 when it could not run."""
    check = bodies_check(extracted, f"{c.id}_flat", c.ins + c.outs)
    os.makedirs(work, exist_ok=True)
    json.dump({"block": c.id, "judged": list(extracted),
               "checks": [{"check": check[0], "ok": check[1], "detail": check[2]}]},
              open(f"{work}/summary.json", "w"), indent=1)
    log(f"  {'ok  ' if check[1] else 'FAIL' if check[1] is False else 'MISS'} {check[0]:18s} {check[2]}")
    if check[1] is None:
        log(f"RESULT: ERROR (no verdict: {check[2]})")
        return 3
    log(f"RESULT: {'PASS' if check[1] else 'FAIL'} ({c.id}: {check[0]} of {len(extracted)} given netlists)")
    return 0 if check[1] else 1


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--list", default=f"{HERE}/chains.txt", help="`<cell> <bits>...` lines")
    ap.add_argument("--bits", type=int, action="append", help="only these widths (repeatable)")
    ap.add_argument("--cell", action="append", help="only these cells (repeatable)")
    ap.add_argument("--root", default=REPO, help="tree holding build/cells/, build/lib/ and cells/")
    ap.add_argument("--work", default=WORK, help="folder of the blocks' work folders, ripple<n>_chains/ (default "
                                                 "build/blocks/chains)")
    ap.add_argument("--nproc", type=int, default=cores_available(),
                    help="threads for ORFS (NUM_CORES) and KLayout, and ngspice runs side by side "
                         "(default: the cores this process may use)")
    ap.add_argument("--refresh", action="store_true",
                    help="replace each chain's committed report (blocks/chains/<chain>/) by this run's, "
                         "if every other check passes, instead of comparing them")
    ap.add_argument("--write-netlist", metavar="FILE",
                    help="write the structural netlist of the selected chains' block (one width) to FILE and stop")
    ap.add_argument("--netlist", metavar="FILE",
                    help="route this structural netlist of the selected chains' block (one width) instead of "
                         "the generated one; it must declare module ripple<n>_chains with their ports")
    ap.add_argument("--judge-bodies", nargs="+", metavar="SPICE",
                    help="run the body check alone on these extracted netlists of the one selected chain "
                         "(subckt <chain>_flat) and write <work>/summary.json")
    a = ap.parse_args()
    if a.refresh and (a.netlist or a.judge_bodies or a.write_netlist):
        ap.error("--refresh replaces the committed reports from a run of the generated netlists only")
    if sum(bool(x) for x in (a.netlist, a.judge_bodies, a.write_netlist)) > 1:
        ap.error("--netlist, --write-netlist and --judge-bodies are separate entries: give one")
    todo = [(c, b, buf) for c, b, buf in read_chain_list(a.list)
            if (not a.bits or b in a.bits) and (not a.cell or c in a.cell or short(c) in a.cell)]
    if not todo:
        log("RESULT: FAIL (no block selected)")
        return 1
    widths = list(dict.fromkeys(b for _, b, _ in todo))
    if (a.netlist or a.write_netlist) and len(widths) > 1:
        ap.error(f"--netlist and --write-netlist are for one block: select one width (--bits), not {widths}")
    work_root = os.path.abspath(a.work)
    if a.judge_bodies:
        if len(todo) != 1:
            ap.error(f"--judge-bodies judges one chain: select it (--bits, --cell), not {len(todo)}")
        name, bits, buffer = todo[0]
        return judge_bodies(Cell(os.path.abspath(a.root), name, bits, buffer),
                            [os.path.abspath(f) for f in a.judge_bodies], work_root)
    given = os.path.abspath(a.netlist) if a.netlist else None
    results = []
    for bits in widths:
        chains = []
        for name, _, buffer in [t for t in todo if t[1] == bits]:
            cell = Cell(os.path.abspath(a.root), name, bits, buffer)
            cell.work = chain_work(name, bits, buffer, work_root)
            problems = cell.problems()
            for p in problems:
                log("  input problem: " + p)
            if problems:
                results.append((cell.id, False))
            else:
                chains.append(cell)
        design = f"ripple{bits}_chains"
        if a.write_netlist:
            if len(chains) != len([t for t in todo if t[1] == bits]):
                log("RESULT: FAIL (no netlist written: input problems above)")
                return 1
            os.makedirs(os.path.dirname(os.path.abspath(a.write_netlist)), exist_ok=True)
            open(a.write_netlist, "w").write(group_netlist(design, chains))
            log(f"RESULT: PASS (the netlist of {design}, {len(chains)} chains, written to {a.write_netlist})")
            return 0
        problem = given and given_netlist_problem(given, design, chains)
        if problem:
            log("  input problem: " + problem)
            results += [(c.id, False) for c in chains]
            chains = []
        if chains:
            results += list(run_group(chains, bits, a.nproc, a.refresh, work_root, given).items())
    log("")
    for n, ok in results:
        log(f"  {'PASS' if ok else 'FAIL'} {n}")
    passed = all(ok for _, ok in results)
    log(f"RESULT: {'PASS' if passed else 'FAIL'} (chains: {len(results)} chains" +
        (f", routed from the given netlist {given}" if given else "") + ")")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(exit_status(main))
