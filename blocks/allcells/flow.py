#!/usr/bin/env python3
"""allcells block: every row cell of our library placed and routed by OpenROAD (ORFS, sky130hd),
then sign-off of the merged 6_final.gds: Magic DRC (drc(full)), KLayout kit deck, Magic extraction +
netgen LVS against OpenROAD's powered netlist, OpenSTA with our Liberty.

Every verdict is parsed from tool output (ORFS, netgen and klayout exit 0 on failure).
With --abut every listed cell is placed twice, abutting its neighbours directly: one row in the
list's order and the flipped row above in reverse order (so b|a sits over a|b and the rows share a
rail), kit taps only at both ends, fixed before global placement (abut_place.tcl); the run then
checks in 6_final.def that the rows are still abutting, nothing between them.

Exit status: 0 on PASS, 1 on FAIL. With --damage the roles flip: a LEF pin of one of our cells is
moved off its shape and the run must FAIL in sign-off (exit 0 if it did, 1 if the damage went unseen).

Inputs for each cell name N listed in --cells (one a line, '#' comments; optional per-pin roles, see
read_cell_list):
  <root>/build/cells/N/N.gds   top cell gatelabs__N
  <root>/build/cells/N/N.lef   MACRO gatelabs__N (SITE unithd, VPWR/VGND/VPB/VNB + signal pins)
  <root>/cells/N/N.cdl         .SUBCKT gatelabs__N with the LEF's pin names
  <root>/lib/gatelabs__tt_027C_1v80.lib with cell gatelabs__N
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PLAT = f"{FLOW}/platforms/sky130hd"
KIT = "sky130_fd_sc_hd__"
OURS = "gatelabs__"
KIT_LIB = f"{PLAT}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MAGICRC = f"{PDK}/sky130A/libs.tech/magic/sky130A.magicrc"
KLAYOUT_DECK = f"{PDK}/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = f"{PDK}/sky130A/libs.tech/netgen/sky130A_setup.tcl"
DESIGN = "allcells"
SITE_W, ROW_H = 0.46, 2.72
POWER_PINS = {"VPWR", "VGND", "VPB", "VNB"}

TIMES = []  # (stage, seconds)


def log(msg):
    print(msg, flush=True)


def run(stage, cmd, logfile, cwd=None, env=None, timeout=1800):
    """Run cmd, output into logfile; record the wall time of the stage."""
    t0 = time.time()
    with open(logfile, "w") as f:
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=env, timeout=timeout)
    dt = time.time() - t0
    TIMES.append((stage, dt))
    log(f"  [{dt:7.1f} s] {stage}  (rc={p.returncode}, log {os.path.relpath(logfile, REPO)})")
    return p.returncode


# ---------------------------------------------------------------------------------------------
# cell inputs
# ---------------------------------------------------------------------------------------------
def read_cell_list(path):
    """Lines: `name [in=A,B] [out=Y] [io=P]`. Roles default to the Liberty pin directions."""
    cells = []
    for line in open(path):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        roles = {}
        for p in parts[1:]:
            k, _, v = p.partition("=")
            if k not in ("in", "out", "io"):
                sys.exit(f"{path}: bad field {p!r}")
            for pin in filter(None, v.split(",")):
                roles[pin] = {"in": "input", "out": "output", "io": "inout"}[k]
        cells.append((parts[0], roles))
    return cells


def lib_cell_pins(lib_text, cell):
    """Pin -> direction of a Liberty cell (tolerant brace walk)."""
    m = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), lib_text, re.M)
    if not m:
        return None
    depth, i = 0, m.end() - 1
    while True:
        c = lib_text[i]
        depth += (c == "{") - (c == "}")
        if depth == 0:
            break
        i += 1
    body = lib_text[m.end():i]
    pins = {}
    for pm in re.finditer(r'\bpin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', body):
        d = re.search(r'\bdirection\s*:\s*"?(\w+)"?', body[pm.end():pm.end() + 400])
        pins[pm.group(1)] = d.group(1) if d else "input"
    return pins


def parse_lef_macro(text, name):
    m = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (re.escape(name), re.escape(name)),
                  text, re.M | re.S)
    if not m:
        return None
    body = m.group(1)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
    pins = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        d = re.search(r"DIRECTION\s+(\w+)", pm.group(2))
        layers = re.findall(r"LAYER\s+(\w+)", pm.group(2))
        pins[pm.group(1)] = {"dir": d.group(1).lower() if d else "input", "layers": layers}
    site = re.search(r"SITE\s+(\w+)", body)
    return {"w": float(size.group(1)), "h": float(size.group(2)), "pins": pins,
            "site": site.group(1) if site else None}


def gds_top_cells(path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(path)
    return [c.name for c in ly.top_cells()]


def check_inputs(root, cells, lib_path):
    """Return (info per cell, problems)."""
    problems, info = [], {}
    lib_text = open(lib_path).read() if os.path.isfile(lib_path) else None
    if lib_text is None:
        problems.append(f"missing Liberty {lib_path}")
    for name, roles in cells:
        full = OURS + name
        gds = f"{root}/build/cells/{name}/{name}.gds"
        lef = f"{root}/build/cells/{name}/{name}.lef"
        cdl = f"{root}/cells/{name}/{name}.cdl"
        miss = [p for p in (gds, lef, cdl) if not os.path.isfile(p)]
        if miss:
            problems += [f"{name}: missing {p}" for p in miss]
            continue
        mac = parse_lef_macro(open(lef).read(), full)
        if not mac:
            problems.append(f"{name}: no MACRO {full} in {lef}")
            continue
        if abs(mac["h"] - ROW_H) > 1e-6 or abs(mac["w"] / SITE_W - round(mac["w"] / SITE_W)) > 1e-6:
            problems.append(f"{name}: LEF SIZE {mac['w']} BY {mac['h']} not on the unithd grid (0.46 x 2.72)")
        if mac["site"] != "unithd":
            problems.append(f"{name}: LEF SITE {mac['site']} (want unithd)")
        for pp in ("VPWR", "VGND"):
            if pp not in mac["pins"]:
                problems.append(f"{name}: LEF has no {pp} pin")
        tops = gds_top_cells(gds)
        if full not in tops:
            problems.append(f"{name}: GDS top cells {tops}, want {full}")
        sub = re.search(r"^\s*\.subckt\s+%s\s+(.*)$" % re.escape(full), open(cdl).read(), re.M | re.I)
        if not sub:
            problems.append(f"{name}: no .SUBCKT {full} in {cdl}")
            continue
        cdl_pins = sub.group(1).split()
        lib_pins = lib_cell_pins(lib_text, full) if lib_text else None
        if lib_text and lib_pins is None:
            problems.append(f"{name}: no cell {full} in {lib_path}")
            continue
        sig_lef = {p for p in mac["pins"] if p not in POWER_PINS}
        if set(cdl_pins) - POWER_PINS != sig_lef:
            problems.append(f"{name}: signal pins differ: LEF {sorted(sig_lef)} CDL {sorted(set(cdl_pins) - POWER_PINS)}")
        if lib_pins is not None and set(lib_pins) - POWER_PINS != sig_lef:
            problems.append(f"{name}: signal pins differ: LEF {sorted(sig_lef)} Liberty {sorted(set(lib_pins) - POWER_PINS)}")
        dirs = {}
        for p in sorted(sig_lef):
            dirs[p] = roles.get(p) or (lib_pins or {}).get(p) or mac["pins"][p]["dir"]
        info[name] = {"gds": gds, "lef": lef, "cdl": cdl, "mac": mac, "dirs": dirs, "cdl_pins": cdl_pins}
    return info, problems


# ---------------------------------------------------------------------------------------------
# damaged copy
# ---------------------------------------------------------------------------------------------
def _rects(text):
    return [tuple(map(float, r)) for r in
            re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", text)]


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def damage_lef(src, dst, macro, pin, cell_w):
    """Move PIN's li1 port off its real shape: all its RECTs are replaced by one 0.17 x 0.34 um
    rectangle (a legal li1 pin) at the nearest spot inside the cell that overlaps neither the
    pin's own shapes nor any other pin or li1 obstruction, so the router happily connects there
    and the GDS has no li1 under the via (or the wrong one)."""
    text = open(src).read()
    pm = re.search(r"(^\s*PIN\s+%s\s*$)(.*?)(^\s*END\s+%s\s*$)" % (pin, pin), text, re.M | re.S)
    if not pm:
        sys.exit(f"damage: no PIN {pin} in {src}")
    own = _rects(pm.group(2))
    others = []
    for om in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        if om.group(1) != pin and om.group(1) not in POWER_PINS:
            others += _rects(om.group(2))
    obs = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", text, re.M | re.S)
    if obs:
        li = re.search(r"LAYER\s+li1\s*;(.*?)(?=LAYER|\Z)", obs.group(1), re.S)
        if li:
            others += _rects(li.group(1))
    # The moved pin must still be reachable: keep a via's met1 pad (0.29 um) 0.14 um
    # clear of every met1 the LEF declares (obstructions and other pins).
    met1 = []
    for block in re.finditer(r"LAYER\s+met1\s*;(.*?)(?=LAYER|END)", text, re.S):
        met1 += _rects(block.group(1))
    cx = sum((r[0] + r[2]) / 2 for r in own) / len(own)
    cy = sum((r[1] + r[3]) / 2 for r in own) / len(own)
    best = None
    w, h, g = 0.17, 0.34, 0.17  # size and clearance (li.3 spacing)
    edge = 0.3  # away from the cell sides, so the via pad never meets a neighbour's metal
    for i in range(int((cell_w - w - 2 * edge) / 0.01) + 1):
        x0 = edge + i * 0.01
        for j in range(int((ROW_H - 0.34 - h - 0.34) / 0.01) + 1):
            y0 = 0.34 + j * 0.01
            r = (x0, y0, x0 + w, y0 + h)
            grown = (x0 - g, y0 - g, x0 + w + g, y0 + h + g)
            if any(_overlap(grown, o) for o in own + others):
                continue
            mx, my = x0 + w / 2, y0 + h / 2
            pad = (mx - 0.145 - 0.14, my - 0.145 - 0.14, mx + 0.145 + 0.14, my + 0.145 + 0.14)
            if any(_overlap(pad, m) for m in met1):
                continue
            cost = abs(x0 + w / 2 - cx) + abs(y0 + h / 2 - cy)
            if best is None or cost < best[0]:
                best = (cost, r)
    if best is None:
        sys.exit(f"damage: no free spot in {macro} for pin {pin}")
    r = best[1]
    port = re.search(r"PORT\s*(.*?)\bEND\b", pm.group(2), re.S)
    body = pm.group(2)[:port.start(1)] + \
        f"\n      LAYER li1 ;\n        RECT {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} ;\n    " + \
        pm.group(2)[port.end(1):]
    out = text[:pm.start(2)] + body + text[pm.end(2):]
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    open(dst, "w").write(out)
    return f"moved to li1 RECT {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} (off all its {len(own)} real shapes)"


def shift_in_def(text, inst, dx_dbu):
    """The DEF `text` with instance `inst` moved right by dx_dbu (a damaged copy for check_abutted)."""
    pattern = r"(^\s*-\s+%s\s+\S+\s+\+\s+\w+\s+\(\s*)(-?\d+)" % re.escape(inst)
    return re.sub(pattern, lambda m: m.group(1) + str(int(m.group(2)) + dx_dbu), text, count=1, flags=re.M)


def damage_npc(src, dst, top, shift_um=0.2):
    """Move the cell's full-width NPC band up by shift_um (0.2 um: 0.975-1.345 back to 1.175-1.545,
    where most of our cells drew it before the abutment rule). Returns what was done."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(src)
    cell = ly.cell(top)
    npc = ly.layer(95, 20)
    # the frame: prBoundary (our cells), else areaid.standardc
    frame = next((cell.bbox_per_layer(i) for i in (ly.find_layer(235, 4), ly.find_layer(81, 4))
                  if i is not None and not cell.bbox_per_layer(i).empty()), cell.bbox())
    moved = []
    for shape in list(cell.shapes(npc).each()):
        box = shape.bbox()
        if box.left <= frame.left and box.right >= frame.right:
            shape.transform(kdb.Trans(0, round(shift_um / ly.dbu)))
            moved.append(shape.bbox())
    if not moved:
        sys.exit(f"damage: no full-width NPC band in {top} of {src}")
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    ly.write(dst)
    return "NPC band moved up %.2f um to y %s (GDS %s)" % (
        shift_um, ", ".join(f"{b.bottom * ly.dbu:.3f}-{b.top * ly.dbu:.3f}" for b in moved), dst)


# ---------------------------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------------------------
def make_netlist(cells, info, path, kit_out_buf=True):
    """A chain: the first output of cell i drives the first input of cell i+1; all other inputs come
    from ports, every output goes to a port, inouts go to inout ports. The chain end drives a kit
    buffer (the only kit cell: shows kit + our cells in one LVS) whose output is a port."""
    ports, decl, insts = [], [], []
    prev = None
    for idx, (name, _) in enumerate(cells):
        d = info[name]["dirs"]
        ins = [p for p in d if d[p] == "input"]
        outs = [p for p in d if d[p] == "output"]
        ios = [p for p in d if d[p] not in ("input", "output")]
        conns = []
        for j, p in enumerate(ins):
            if j == 0 and prev is not None:
                net = prev
            else:
                net = f"i{idx}_{p}"
                ports.append(net); decl.append(f"  input {net};")
            conns.append((p, net))
        for j, p in enumerate(outs):
            net = f"o{idx}_{p}"
            ports.append(net); decl.append(f"  output {net};")
            conns.append((p, net))
        for p in ios:
            net = f"b{idx}_{p}"
            ports.append(net); decl.append(f"  inout {net};")
            conns.append((p, net))
        if outs:
            prev = f"o{idx}_{outs[0]}"
        insts.append(f"  {OURS}{name} u{idx}_{name} (" + ", ".join(f".{p}({n})" for p, n in conns) + ");")
    if kit_out_buf and prev is not None:
        ports.append("chain_out"); decl.append("  output chain_out;")
        insts.append(f"  {KIT}buf_2 ukit_outbuf (.A({prev}), .X(chain_out));")
    with open(path, "w") as f:
        f.write("// generated by blocks/allcells/flow.py: every cell of the list once, chained\n")
        f.write(f"module {DESIGN} (" + ", ".join(ports) + ");\n")
        f.write("\n".join(decl) + "\n\n" + "\n".join(insts) + "\nendmodule\n")
    return len(insts), len(ports)


def lef_width(lef_text, macro):
    m = parse_lef_macro(lef_text, macro)
    return m["w"] if m else None


# ---------------------------------------------------------------------------------------------
# abutted rows (--abut)
# ---------------------------------------------------------------------------------------------
def abut_rows(cells):
    """Instance names of the two abutted rows, left to right, as make_netlist names them for the
    list `cells + reversed(cells)`: row 0 the list, row 1 (flipped, above) the list reversed."""
    names = [f"u{i}_{n}" for i, (n, _) in enumerate(cells + cells[::-1])]
    return names[:len(cells)], names[len(cells):]


def abut_hook(work, rows):
    """A POST_TAPCELL_TCL hook: fixes `rows` abutting in an R0 row and the MX row above it near the
    core's middle, removes the taps tapcell put there and puts one at each end of both rows."""
    path = f"{work}/abut_hook.tcl"
    open(path, "w").write(f"""# generated by blocks/allcells/flow.py --abut
source {HERE}/abut_place.tcl
abut_place {{{' '.join(rows[0])}}} {{{' '.join(rows[1])}}} {KIT}tapvpwrvgnd_1
""")
    return path


def check_abutted(text, rows, widths):
    """From the DEF `text`: each row's instances side by side with no gap (x + width = next x), on
    one y, R0 below and MX (DEF FS) above, the flipped row right on top. Returns (ok, detail)."""
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    comps = {}
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:FIXED|PLACED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", text, re.M):
        comps[m.group(1)] = (m.group(2), int(m.group(3)), int(m.group(4)), m.group(5))
    problems, ys = [], []
    for row, want in zip(rows, ("N", "FS")):
        missing = [n for n in row if n not in comps]
        if missing:
            return False, "not in 6_final.def: " + ", ".join(missing)
        placed = [comps[n] for n in row]
        ys.append(placed[0][2])
        for n, (master, x, y, orient) in zip(row, placed):
            if y != placed[0][2] or orient != want:
                problems.append(f"{n} at y {y / dbu} {orient}, want y {placed[0][2] / dbu} {want}")
        for (a, pa), (b, pb) in zip(zip(row, placed), zip(row[1:], placed[1:])):
            gap = pb[1] - (pa[1] + round(widths[pa[0]] * dbu))
            if gap:
                problems.append(f"{a} | {b}: gap {gap / dbu:.3f} um")
    if ys[1] - ys[0] != round(ROW_H * dbu):
        problems.append(f"flipped row at y {ys[1] / dbu}, not one row above {ys[0] / dbu}")
    if problems:
        return False, "; ".join(problems)
    pairs = sum(len(r) - 1 for r in rows)
    return True, f"{len(rows)} rows of {len(rows[0])} cells, {pairs} junctions with no gap, the second flipped on the first"


# ---------------------------------------------------------------------------------------------
# ORFS
# ---------------------------------------------------------------------------------------------
def write_config(work, netlist, lefs, gdss, lib, die, core, extra=""):
    cfg = f"""# generated by blocks/allcells/flow.py
export DESIGN_NAME = {DESIGN}
export DESIGN_NICKNAME = {DESIGN}
export PLATFORM = sky130hd
export SYNTH_NETLIST_FILES = {netlist}
export VERILOG_FILES = {netlist}
export SDC_FILE = {HERE}/constraint.sdc
export ADDITIONAL_LEFS = {' '.join(lefs)}
export ADDITIONAL_LIBS = {lib}
export ADDITIONAL_GDS = {' '.join(gdss)}
export DIE_AREA = {die}
export CORE_AREA = {core}
export PLACE_DENSITY = 0.35
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = {HERE}/pre_floorplan.tcl
export PRE_IO_PLACEMENT_TCL = {HERE}/pre_io_placement.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_REPORT_METRICS = 1
export REMOVE_ABC_BUFFERS = 0
export TNS_END_PERCENT = 100
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
""" + extra
    path = f"{work}/config.mk"
    open(path, "w").write(cfg)
    return path


def orfs(work, cfg, nproc):
    """One `make finish` (separate stage targets re-run the whole chain: the copied netlist keeps its
    old time stamp), then per-stage wall times from ORFS's own step logs."""
    env = dict(os.environ)
    env["NUM_CORES"] = str(nproc)
    base = ["make", "-f", f"{FLOW}/Makefile", f"DESIGN_CONFIG={cfg}", f"WORK_HOME={work}/orfs",
            f"NUM_CORES={nproc}"]
    os.makedirs(f"{work}/logs", exist_ok=True)
    rc = run("orfs make finish (all stages)", base + ["finish"], f"{work}/logs/orfs.log", cwd=FLOW, env=env)
    logdir = f"{work}/orfs/logs/sky130hd/{DESIGN}/base"
    names = {"1": "synth (netlist kept)", "2": "floorplan+tapcell+pdn", "3": "place", "4": "cts",
             "5": "global+detail route, fill cells", "6": "finish (merge GDS, report)"}
    sums, steps = {}, []
    if os.path.isdir(logdir):
        for f in sorted(os.listdir(logdir)):
            if not f.endswith(".log"):
                continue
            m = None
            for l in open(f"{logdir}/{f}", errors="replace"):
                mm = re.match(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", l)
                if mm:
                    m = mm
            if m:
                sec = int(m.group(1) or 0) * 3600 + int(m.group(2)) * 60 + float(m.group(3))
                sums[f[0]] = sums.get(f[0], 0.0) + sec
                steps.append(f"{f[:-4]} {sec:.1f}s")
    for k in sorted(sums):
        log(f"    orfs {names.get(k, k)}: {sums[k]:.1f} s")
    log("    steps: " + ", ".join(steps))
    ORFS_STAGES[:] = [(f"  orfs {names.get(k, k)}", sums[k]) for k in sorted(sums)]
    if rc != 0:
        return False, f"ORFS make finish failed (rc {rc}, see logs/orfs.log)"
    return True, ""


ORFS_STAGES = []


def orfs_results(work):
    return f"{work}/orfs/results/sky130hd/{DESIGN}/base"


def orfs_route_drc(work):
    """Violation count of the detailed router's final report (0 if the report is empty/missing)."""
    rpt = f"{work}/orfs/reports/sky130hd/{DESIGN}/base/5_route_drc.rpt"
    if not os.path.isfile(rpt):
        return 0
    return sum(1 for l in open(rpt) if l.startswith("violation type") or l.strip().startswith("violation type"))


def orfs_errors(work):
    errs = []
    for f in sorted(os.listdir(f"{work}/logs")):
        if f.startswith("orfs"):
            for l in open(f"{work}/logs/{f}", errors="replace"):
                if re.match(r"\s*\[ERROR", l) or l.startswith("Error:"):
                    errs.append(f"{f}: {l.strip()}")
    return errs


# ---------------------------------------------------------------------------------------------
# sign-off
# ---------------------------------------------------------------------------------------------
def powered_netlist(work, res):
    tcl = f"{work}/signoff/write_pwr.tcl"
    open(tcl, "w").write(f"read_db {res}/6_final.odb\nwrite_verilog -include_pwr_gnd {work}/signoff/top_pwr.v\nexit\n")
    run("openroad powered netlist", ["openroad", "-no_splash", "-exit", tcl], f"{work}/logs/write_pwr.log")
    return os.path.isfile(f"{work}/signoff/top_pwr.v")


def magic(work, gds):
    so = f"{work}/signoff"
    tcl = f"""
set t0 [::tcl::clock::milliseconds]
gds flatglob *VIA*
gds flatglob *via*
gds read {gds}
load {DESIGN}
select top cell
expand
# DRC on a flattened copy: counts errors inside and between cells once
flatten {DESIGN}_flat
load {DESIGN}_flat
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set fo [open {so}/magic_drc.txt w]
puts $fo "total $n"
foreach {{why boxes}} [drc listall why] {{
  puts $fo "[llength $boxes]\\t$why"
}}
close $fo
set t1 [::tcl::clock::milliseconds]
puts "MAGIC_DRC_MS [expr {{$t1 - $t0}}]"
# extraction of the hierarchical block
load {DESIGN}
select top cell
cd {so}
extract do local
extract all
ext2spice lvs
ext2spice -o {so}/{DESIGN}.ext.spice
puts "MAGIC_EXT_MS [expr {{[::tcl::clock::milliseconds] - $t1}}]"
quit -noprompt
"""
    open(f"{so}/magic.tcl", "w").write(tcl)
    run("magic drc(full) + extraction",
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, f"{so}/magic.tcl"], f"{work}/logs/magic.log", cwd=so)
    txt = open(f"{work}/logs/magic.log", errors="replace").read()
    for k, lab in (("MAGIC_DRC_MS", "  (magic drc part)"), ("MAGIC_EXT_MS", "  (magic extraction part)")):
        m = re.search(k + r" (\d+)", txt)
        if m:
            log(f"    {lab}: {int(m.group(1)) / 1000:.1f} s")
    count, cats = None, []
    if os.path.isfile(f"{so}/magic_drc.txt"):
        lines = open(f"{so}/magic_drc.txt").read().splitlines()
        count = int(lines[0].split()[1])
        cats = lines[1:]
    return count, cats, os.path.isfile(f"{so}/{DESIGN}.ext.spice")


def klayout_drc(work, gds):
    rpt = f"{work}/signoff/klayout_drc.lyrdb"
    if os.path.exists(rpt):
        os.remove(rpt)
    run("klayout drc (sky130A_mr, feol+beol+offgrid)",
        ["klayout", "-b", "-r", KLAYOUT_DECK, "-rd", f"input={gds}", "-rd", f"top_cell={DESIGN}",
         "-rd", f"report={rpt}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=2"],
        f"{work}/logs/klayout_drc.log")
    if not os.path.isfile(rpt):
        return None, {}
    items = ET.parse(rpt).getroot().findall("./items/item")
    cats = {}
    for it in items:
        c = it.findtext("category").strip("'")
        cats[c] = cats.get(c, 0) + 1
    return len(items), cats


def cdl_to_spice(cdl, out):
    """CDL -> SPICE netgen reads: M-cards with bare sky130 model names become X devices with the
    full sky130_fd_pr__ name; CDL-only parameters dropped; w/l/m kept."""
    lines = open(cdl).read().splitlines()
    joined = []
    for l in lines:
        if l.startswith("+") and joined:
            joined[-1] += " " + l[1:]
        else:
            joined.append(l)
    res = []
    for l in joined:
        s = l.strip()
        if s.startswith("*") or not s:
            continue
        if s[0] in "Mm":
            toks = s.split()
            name, nodes, model = toks[0], toks[1:5], toks[5]
            params = [t for t in toks[6:] if t.split("=")[0].lower() in ("w", "l", "m", "nf")]
            if not model.startswith("sky130_fd_pr__"):
                model = "sky130_fd_pr__" + model
            res.append(" ".join(["X" + name] + nodes + [model] + params))
        else:
            res.append(re.sub(r"^\.ENDS\b.*", ".ends", re.sub(r"^\.SUBCKT\b", ".subckt", s, flags=re.I), flags=re.I))
    open(out, "w").write("\n".join(res) + "\n")


def netgen_lvs(work, info):
    so = f"{work}/signoff"
    ours = []
    for name, d in info.items():
        out = f"{so}/ref_{name}.spice"
        cdl_to_spice(d["cdl"], out)
        ours.append(out)
    script = f"""
set c1 [readnet spice {so}/{DESIGN}.ext.spice]
set c2 [readnet spice {KIT_SPICE}]
""" + "".join(f"readnet spice {o} $c2\n" for o in ours) + f"""
readnet verilog {so}/top_pwr.v $c2
lvs "$c1 {DESIGN}" "$c2 {DESIGN}" {NETGEN_SETUP} {so}/lvs.txt -json
"""
    open(f"{so}/lvs.tcl", "w").write(script)
    run("netgen lvs", ["netgen", "-batch", "source", f"{so}/lvs.tcl"], f"{work}/logs/netgen.log", cwd=so)
    if not os.path.isfile(f"{so}/lvs.txt"):
        return False, "no lvs.txt"
    txt = open(f"{so}/lvs.txt", errors="replace").read()
    final = re.findall(r"^Final result:.*$", txt, re.M)
    ok = bool(final) and final[-1].startswith("Final result: Circuits match uniquely.") \
        and "Property errors were found" not in txt and "failed pin matching" not in txt
    summary = final[-1] if final else "no 'Final result' line"
    # which circuits failed: the "Circuit 1: X | Circuit 2: X" header before each verdict
    bad, cur = [], None
    for l in txt.splitlines():
        m = re.match(r"Circuit 1:\s+(\S+)\s+\|", l)
        if m:
            cur = m.group(1)
        if ("do not match" in l or "failed pin matching" in l or "Property errors" in l) and cur:
            bad.append(f"{cur}: {l.strip()}")
    if bad:
        summary += " | " + "; ".join(dict.fromkeys(bad))
    return ok, summary


def sta(work, res, lib, report):
    so = f"{work}/signoff"
    tcl = f"""
read_liberty {KIT_LIB}
read_liberty {lib}
read_verilog {res}/6_final.v
link_design {DESIGN}
read_sdc {res}/6_final.sdc
read_spef {res}/6_final.spef
puts "==== allcells: OpenSTA, kit tt_025C_1v80 + gatelabs__tt_027C_1v80 Liberty, SPEF from OpenRCX ===="
report_checks -path_delay max -group_path_count 1 -fields {{slew cap input_pins}} -digits 3
report_checks -path_delay min -digits 3
report_wns -digits 3
report_tns -digits 3
report_check_types -max_slew -max_capacitance -violators
puts "==== end ===="
"""
    open(f"{so}/sta.tcl", "w").write(tcl)
    run("opensta", ["sta", "-no_splash", "-exit", f"{so}/sta.tcl"], f"{work}/logs/sta.log")
    txt = open(f"{work}/logs/sta.log", errors="replace").read()
    m = re.search(r"^==== allcells.*?^==== end ====$", txt, re.M | re.S)
    errs = [l for l in txt.splitlines() if l.startswith("Error") or "[ERROR" in l]
    wns = re.search(r"^wns\s+(?:max\s+)?([-\d.]+)", txt, re.M)
    if m and report:
        body = m.group(0)
        os.makedirs(os.path.dirname(report), exist_ok=True)
        open(report, "w").write(body + "\n")
    unconstrained = "No paths found" in txt
    return (m is not None and not errs and not unconstrained), (float(wns.group(1)) if wns else None), errs, txt


# ---------------------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default=f"{HERE}/cells.txt", help="list of our cells (names without gatelabs__)")
    ap.add_argument("--root", default=REPO, help="tree holding build/cells/, cells/ and lib/")
    ap.add_argument("--lib", default=None, help="our Liberty (default <root>/lib/gatelabs__tt_027C_1v80.lib)")
    ap.add_argument("--work", default=None, help="work folder (default <repo>/build/blocks/allcells/<tag>)")
    ap.add_argument("--tag", default="real")
    ap.add_argument("--damage", default=None, metavar="CELL[:PIN]",
                    help="move a LEF pin of CELL (default its first output) off its shape; run must FAIL")
    ap.add_argument("--damage-npc", default=None, metavar="CELL",
                    help="move CELL's NPC band 0.2 um up in its GDS; the kit deck must report npc.1")
    ap.add_argument("--timing-report", default=None, help="copy of the STA report (committed)")
    ap.add_argument("--nproc", type=int, default=2)
    ap.add_argument("--no-kit-buffer", action="store_true")
    ap.add_argument("--abut", action="store_true",
                    help="each cell twice, abutting each other directly in two fixed rows (see above)")
    a = ap.parse_args()

    t_all = time.time()
    root = os.path.abspath(a.root)
    lib = os.path.abspath(a.lib or f"{root}/lib/gatelabs__tt_027C_1v80.lib")
    work = os.path.abspath(a.work or f"{REPO}/build/blocks/allcells/{a.tag}")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(f"{work}/signoff"); os.makedirs(f"{work}/logs")
    log(f"allcells block flow: cells {a.cells}, root {root}, work {work}")

    cells = read_cell_list(a.cells)
    if not cells:
        log("FAIL: empty cell list"); return 1
    info, problems = check_inputs(root, cells, lib)
    if problems:
        for p in problems:
            log("  input problem: " + p)
        log(f"RESULT: FAIL (inputs missing or inconsistent; {len(problems)} problems)")
        return 1
    for n, d in info.items():
        log(f"  cell {OURS}{n}: {d['mac']['w']:.2f} x {d['mac']['h']:.2f} um, pins " +
            ", ".join(f"{p}:{r}" for p, r in d["dirs"].items()))

    lefs = {n: d["lef"] for n, d in info.items()}
    damage_note = None
    if a.damage:
        dc, _, dp = a.damage.partition(":")
        if dc not in info:
            log(f"FAIL: --damage cell {dc} not in the list"); return 1
        if not dp:
            outs = [p for p, r in info[dc]["dirs"].items() if r == "output"] or list(info[dc]["dirs"])
            dp = outs[0]
        dst = f"{work}/damaged/{dc}.lef"
        how = damage_lef(info[dc]["lef"], dst, OURS + dc, dp, info[dc]["mac"]["w"])
        lefs[dc] = dst
        damage_note = f"{OURS}{dc} pin {dp} {how} (LEF {dst})"
        log("  DAMAGED: " + damage_note)

    gdss = {n: d["gds"] for n, d in info.items()}
    if a.damage_npc:
        if a.damage_npc not in info:
            log(f"FAIL: --damage-npc cell {a.damage_npc} not in the list"); return 1
        dst = f"{work}/damaged/{a.damage_npc}.gds"
        damage_note = f"{OURS}{a.damage_npc} " + damage_npc(info[a.damage_npc]["gds"], dst, OURS + a.damage_npc)
        gdss[a.damage_npc] = dst
        log("  DAMAGED: " + damage_note)

    netlist = f"{work}/{DESIGN}.v"
    placed = cells + cells[::-1] if a.abut else cells
    n_inst, n_ports = make_netlist(placed, info, netlist, not a.no_kit_buffer)
    area = sum(info[n]["mac"]["w"] * ROW_H for n, _ in placed) + 3.0
    # square core at ~10 % utilisation, at least 40 um so the met4/met5 PDN straps fit; ports need perimeter
    side = max(40.0, math.sqrt(area / 0.10), n_ports * 0.7)
    rows = math.ceil(side / ROW_H)
    sites = math.ceil(side / SITE_W)
    margin_x, margin_y = 10 * SITE_W, 4 * ROW_H
    cw, ch = sites * SITE_W, rows * ROW_H
    die = f"0 0 {cw + 2 * margin_x:.2f} {ch + 2 * margin_y:.2f}"
    core = f"{margin_x:.2f} {margin_y:.2f} {margin_x + cw:.2f} {margin_y + ch:.2f}"
    log(f"  netlist {netlist}: {n_inst} instances, {n_ports} ports; die {die}, core {core}")
    rows = abut_rows(cells) if a.abut else None
    extra = f"export POST_TAPCELL_TCL = {abut_hook(work, rows)}\n" if a.abut else ""
    cfg = write_config(work, netlist, [lefs[n] for n, _ in cells], [gdss[n] for n, _ in cells], lib, die, core, extra)

    ok, why = orfs(work, cfg, a.nproc)
    res = orfs_results(work)
    gds = f"{res}/6_final.gds"
    checks = []  # (name, ok, detail)
    errs = orfs_errors(work)
    if not os.path.isfile(gds):
        checks.append(("orfs", False, (why + "; " if why else "no 6_final.gds; ") + "; ".join(errs[:3])))
    else:
        rdrc = orfs_route_drc(work)
        checks.append(("orfs", not errs, f"6_final.gds written; {len(errs)} ERROR lines" + (": " + errs[0] if errs else "")))
        checks.append(("router drc", rdrc == 0, f"{rdrc} violations in 5_route_drc.rpt"))
        # placed instances by master
        v = open(f"{res}/6_final.v").read()
        used = set(re.findall(r"^\s*(gatelabs__\w+)\s+\S+\s*\(", v, re.M))
        missing = [OURS + n for n, _ in cells if OURS + n not in used]
        checks.append(("all cells placed", not missing, "missing " + ", ".join(missing) if missing else
                       f"{len(used)} of our cells in 6_final.v"))
        if a.abut:
            widths = {OURS + n: d["mac"]["w"] for n, d in info.items()}
            def_text = open(f"{res}/6_final.def").read()
            checks.append(("abutted rows", *check_abutted(def_text, rows, widths)))
            if a.damage_npc:
                # the row check itself, on a copy with one cell a site to the right: must see the gap
                moved = shift_in_def(def_text, rows[0][1], round(SITE_W * 1000))
                seen, why = check_abutted(moved, rows, widths)
                checks.append(("abutted rows, moved", not seen, f"{rows[0][1]} one site right: {why}"))

        count, cats, ext_ok = magic(work, gds)
        checks.append(("magic drc(full)", count == 0, f"{count} errors" + ("; " + "; ".join(cats[:6]) if cats else "")))
        kcount, kcats = klayout_drc(work, gds)
        checks.append(("klayout drc", kcount == 0,
                       f"{kcount} items" + ("; " + ", ".join(f"{k}:{v}" for k, v in sorted(kcats.items())) if kcats else "")))
        if powered_netlist(work, res) and ext_ok:
            lok, lsum = netgen_lvs(work, info)
        else:
            lok, lsum = False, "no extraction or no powered netlist"
        checks.append(("netgen lvs", lok, lsum))
        sok, wns, serrs, _ = sta(work, res, lib, a.timing_report if not (a.damage or a.damage_npc) else None)
        checks.append(("opensta", sok and (wns is None or wns >= 0), f"wns {wns}" + ("; " + serrs[0] if serrs else "")))

    log("")
    log("stage times:")
    for st, dt in TIMES:
        log(f"  {dt:7.1f} s  {st}")
        if st.startswith("orfs make"):
            for sst, sdt in ORFS_STAGES:
                log(f"  {sdt:7.1f} s  {sst}")
    log(f"  {time.time() - t_all:7.1f} s  total")
    log("")
    for n, o, d in checks:
        log(f"  {'ok  ' if o else 'FAIL'} {n:18s} {d}")
    passed = all(o for _, o, _ in checks)
    summary = {"pass": passed, "checks": [{"check": n, "ok": o, "detail": d} for n, o, d in checks],
               "times": TIMES, "damage": damage_note}
    json.dump(summary, open(f"{work}/summary.json", "w"), indent=1)
    if a.damage_npc:
        # moved NPC necks where the cell meets its neighbours: only the kit deck checks drawn NPC
        signoff = {n: o for n, o, _ in checks}
        reached = "klayout drc" in signoff
        if reached and kcats.get("npc.1", 0) > 0 and signoff.get("abutted rows, moved", True):
            log(f"RESULT: PASS (damaged copy rejected: klayout drc reports npc.1 x{kcats['npc.1']} as required)")
            return 0
        log("RESULT: FAIL (the kit deck did not report npc.1 on the moved NPC band, or the row check missed a moved cell)" if reached else
            "RESULT: FAIL (damaged run did not reach sign-off; cannot show the check catches it)")
        return 1
    if a.damage:
        # the damage must be caught by sign-off of a real GDS, not by a missing output
        signoff = {n: o for n, o, _ in checks}
        caught = any(not signoff.get(k, True) for k in ("netgen lvs", "magic drc(full)", "klayout drc"))
        reached = "netgen lvs" in signoff
        if reached and caught:
            log(f"RESULT: PASS (damaged copy rejected: {', '.join(k for k, o in signoff.items() if not o)} failed as required)")
            return 0
        log("RESULT: FAIL (damaged copy was NOT rejected by DRC/LVS sign-off)" if reached else
            "RESULT: FAIL (damaged run did not reach sign-off; cannot show the check catches it)")
        return 1
    log(f"RESULT: {'PASS' if passed else 'FAIL'} (allcells block, {len(cells)} cells: {' '.join(n for n, _ in cells)})")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
