#!/usr/bin/env python3
"""allcells block: every row cell of our library placed and routed by OpenROAD (ORFS, sky130hd),
then sign-off of the merged 6_final.gds: Magic DRC (drc(full)), KLayout kit deck, Magic extraction +
netgen LVS against OpenROAD's powered netlist, OpenSTA with our Liberty.

The ORFS and sign-off steps are shared with the other blocks (blocks/common/blockflow.py).
Every verdict is parsed from tool output (ORFS, netgen and klayout exit 0 on failure).
With --abut the list is cut into groups of --abut-group cells (5), each group sharing its first
cell with the one before: a row of all of them would outgrow the kit's tap distance (LU.3, 15 um).
Every cell of a group is placed twice, abutting its neighbours directly: one row in the group's
order and the flipped row above in reverse order (so b|a sits over a|b and the rows share a rail),
kit taps only at both ends of each row, fixed before global placement (abut_place.tcl). Each group
is its own pair of rows, the pairs at different heights of one die with free rows between them, so
one ORFS run and one sign-off cover every group. The run checks in 6_final.def, group by group, that
the rows are still abutting, nothing between them (check names `abutted rows, group <k>`, the
details naming the instances); DRC markers are reported with the group whose rows they hit, by
rule where the kit deck names it. With --judge-def FILE (and --abut, the same --cells) the flow
runs no ORFS and no sign-off: only those row checks, on the given DEF (a finished --abut run's
6_final.def), written to summary.json like a full run's.

OpenSTA's report is written to the work folder (timing.rpt); with --timing-report it is compared with
that committed copy (blocks/common/compare_reports.py states the tolerances), or with --refresh
replaces it.

The flow judges what it is given: the planted faults that show its checks bite (a LEF pin moved,
an NPC band moved, an abutted cell moved a site) are test material: tests/faults/run.py applies
them to copies of its inputs or of a finished run's DEF (tests/faults/faults.toml lists them).

Exit status: 0 on PASS, 1 on FAIL, 3 when a tool had to be stopped (no verdict). summary.json in
the work folder holds {"pass", "checks": [{"check", "ok", "detail"}], "times"}.

Inputs for each cell name N listed in --cells (one a line, '#' comments; optional per-pin roles, see
read_cell_list):
  <root>/build/cells/N/N.gds   top cell gatelabs__N
  <root>/build/cells/N/N.lef   MACRO gatelabs__N (SITE unithd, VPWR/VGND/VPB/VNB + signal pins)
  <root>/cells/N/N.cdl         .SUBCKT gatelabs__N with the LEF's pin names
  <root>/build/lib/gatelabs__tt_027C_1v80.lib with cell gatelabs__N (merged from cells/N/N__<corner>.lib by `make libs`)
"""
import argparse
import json
import os
import re
import shutil
import sys
import time
import xml.etree.ElementTree as ET

sys.dont_write_bytecode = True  # no __pycache__ beside the sources: runs write only under build/
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "common"))
from blockflow import (KIT, OURS, POWER_PINS, ROW_H, SITE_W, TIMES,  # noqa: E402
                       committed_copy, cores_available, exit_status, floorplan, gds_top_cells,
                       lib_cell_pins, log, log_times_and_checks, parse_lef_macro, passed, route_and_sign_off,
                       sta, write_config)

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
DESIGN = "allcells"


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


def check_inputs(root, cells, lib_path):
    """Return (info per cell, problems)."""
    problems, info = [], {}
    lib_text = open(lib_path).read() if os.path.isfile(lib_path) else None
    if lib_text is None:
        problems.append(f"missing Liberty {lib_path} (make libs merges it from the cells' files)")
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
# netlist
# ---------------------------------------------------------------------------------------------
def make_netlist(chains, info, path, kit_out_buf=True):
    """Each of `chains` (lists of cells) a chain: the first output of cell i drives the first input of
    cell i+1; all other inputs come from ports, every output goes to a port, inouts go to inout
    ports. Each chain's end drives a kit buffer (the only kit cells: show kit + our cells in one LVS)
    whose output is a port. Instances are u<i>_<cell>, i counting on over the chains."""
    ports, decl, insts = [], [], []
    idx = 0
    for k, chain in enumerate(chains):
        prev = None
        for name, _ in chain:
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
            idx += 1
        if kit_out_buf and prev is not None:
            tail = str(k) if k else ""  # the first chain's names as in the single-chain block
            ports.append(f"chain_out{tail}"); decl.append(f"  output chain_out{tail};")
            insts.append(f"  {KIT}buf_2 ukit_outbuf{tail} (.A({prev}), .X(chain_out{tail}));")
    with open(path, "w") as f:
        f.write(f"// generated by blocks/allcells/flow.py: the listed cells in {len(chains)} chain(s)\n")
        f.write(f"module {DESIGN} (" + ", ".join(ports) + ");\n")
        f.write("\n".join(decl) + "\n\n" + "\n".join(insts) + "\nendmodule\n")
    return len(insts), len(ports)


# ---------------------------------------------------------------------------------------------
# abutted rows (--abut)
# ---------------------------------------------------------------------------------------------
ABUT_GROUP = 5  # cells per group: tap | 5 cells | tap stays within the kit's tap distance (LU.3, 15 um)
MARKER_MARGIN = 1.0  # um: a DRC marker this near a group's rows is reported with the group


def abut_groups(cells, size=ABUT_GROUP):
    """The list cut into groups of `size` cells, each sharing its first cell with the group before
    (so every neighbour pair of the list abuts somewhere)."""
    return [cells[s:s + size] for s in range(0, max(len(cells) - 1, 1), size - 1)]


def abut_rows(groups):
    """Per group, the instance names of its two abutted rows, left to right, as make_netlist names
    them for the chains `g + reversed(g)`: row 0 the group, row 1 (flipped, above) reversed."""
    pairs, i = [], 0
    for g in groups:
        names = [f"u{i + j}_{n}" for j, (n, _) in enumerate(g + g[::-1])]
        pairs.append((names[:len(g)], names[len(g):]))
        i += len(names)
    return pairs


def group_label(k, group):
    return f"group {k} ({' '.join(n for n, _ in group)})"


def abut_hook(work, pairs):
    """A POST_TAPCELL_TCL hook: fixes each pair of rows abutting in an R0 row and the MX row above
    it, the pairs at different heights about the core's middle, removes the taps tapcell put there
    and puts one at each end of every row."""
    path = f"{work}/abut_hook.tcl"
    arg = " ".join(f"{{{{{' '.join(r0)}}} {{{' '.join(r1)}}}}}" for r0, r1 in pairs)
    open(path, "w").write(f"""# generated by blocks/allcells/flow.py --abut
source {HERE}/abut_place.tcl
abut_place {{{arg}}} {KIT}tapvpwrvgnd_1
""")
    return path


def def_components(text):
    """(DEF units per um, {instance: (master, x, y, orientation)}) of the placed instances."""
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    comps = {}
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:FIXED|PLACED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", text, re.M):
        comps[m.group(1)] = (m.group(2), int(m.group(3)), int(m.group(4)), m.group(5))
    return dbu, comps


def check_abutted(text, rows, widths):
    """From the DEF `text`: each row's instances side by side with no gap (x + width = next x), on
    one y, R0 below and MX (DEF FS) above, the flipped row right on top. Returns (ok, detail)."""
    dbu, comps = def_components(text)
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
    return True, f"rows at y {ys[0] / dbu:g} and {ys[1] / dbu:g} um, {len(rows[0])} cells each, {pairs} junctions with no gap, the second flipped on the first"


def pair_boxes(text, pairs, widths):
    """Each pair's frame in um (x0, y0, x1, y1) from the DEF, a tap's width beyond its cells at both
    ends (None when an instance is missing)."""
    dbu, comps = def_components(text)
    boxes = []
    for r0, r1 in pairs:
        placed = [comps.get(n) for n in r0 + r1]
        if None in placed:
            boxes.append(None)
            continue
        boxes.append((min(x for _, x, _, _ in placed) / dbu - SITE_W,
                      min(y for _, _, y, _ in placed) / dbu,
                      max(x / dbu + widths[m] for m, x, _, _ in placed) + SITE_W,
                      max(y for _, _, y, _ in placed) / dbu + ROW_H))
    return boxes


def abut_checks(text, groups, pairs, widths):
    """Per group: its rows abutting (check_abutted, and clear of every other group's rows). Names
    and details say which group; returns (checks, each pair's frame)."""
    checks = []
    boxes = pair_boxes(text, pairs, widths)
    for k, (group, rows, box) in enumerate(zip(groups, pairs, boxes)):
        ok, why = check_abutted(text, rows, widths)
        shared = [j for j, other in enumerate(boxes) if j != k and box and other and
                  other[1] < box[3] and box[1] < other[3]]
        if shared:
            ok, why = False, why + "; rows shared with group " + ", ".join(map(str, shared))
        names = " ".join(n for n, _ in group)
        checks.append((f"abutted rows, group {k}", ok, f"{names}: {why}"))
    return checks, boxes


def markers_by_group(markers, groups, boxes):
    """How many DRC markers (each (rule or None, a list of (x, y) points in um)) lie near each
    group's rows (within MARKER_MARGIN), those near none counted as outside the groups, by rule
    where the report names it: 'group 1 (...): npc.1:3 npc.2:1, ...', 'group 0 (...): 2'."""
    where = {}
    for rule, pts in markers:
        hit = [group_label(k, g) for k, (g, b) in enumerate(zip(groups, boxes)) if b and
               any(b[0] - MARKER_MARGIN <= x <= b[2] + MARKER_MARGIN and
                   b[1] - MARKER_MARGIN <= y <= b[3] + MARKER_MARGIN for x, y in pts)]
        for label in hit or ["outside the groups"]:
            rules = where.setdefault(label, {})
            rules[rule] = rules.get(rule, 0) + 1
    return ", ".join(f"{w}: " + " ".join(f"{r}:{c}" if r else str(c) for r, c in sorted(
        rules.items(), key=lambda rc: rc[0] or "")) for w, rules in where.items()) or "no marker coordinates in the report"


def klayout_markers(rpt):
    """(rule, points) of every item in the kit deck's report (um, the block's coordinates)."""
    if not os.path.isfile(rpt):
        return []
    return [((it.findtext("category") or "").strip().strip("'") or None,
             [(float(x), float(y)) for x, y in re.findall(r"(-?[\d.]+),(-?[\d.]+)", " ".join(
                 v.text or "" for v in it.iter("value")))]) for it in ET.parse(rpt).getroot().findall("./items/item")]


def magic_markers(path):
    """(None, the box's corners) of each box Magic's DRC marked (signoff/magic_drc_boxes.txt:
    x0 y0 x1 y1 in um, then the rule's sentence, a line; the sentence is left out of the counts)."""
    if not os.path.isfile(path):
        return []
    return [(None, [(b[0], b[1]), (b[2], b[3])]) for b in
            (list(map(float, l.split()[:4])) for l in open(path) if l.strip())]



# ---------------------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default=f"{HERE}/cells.txt", help="list of our cells (names without gatelabs__)")
    ap.add_argument("--root", default=REPO, help="tree holding build/cells/, build/lib/ and cells/")
    ap.add_argument("--lib", default=None, help="our Liberty (default <root>/build/lib/gatelabs__tt_027C_1v80.lib, from make libs)")
    ap.add_argument("--work", default=None, help="work folder (default <repo>/build/blocks/allcells/<tag>)")
    ap.add_argument("--tag", default="real")
    ap.add_argument("--timing-report", default=None,
                    help="the committed STA report this run's (work/timing.rpt) is compared with")
    ap.add_argument("--refresh", action="store_true",
                    help="replace the --timing-report file by this run's, if every other check passes")
    ap.add_argument("--nproc", type=int, default=cores_available(),
                    help="threads for ORFS (NUM_CORES) and KLayout (default: the cores this process may use)")
    ap.add_argument("--no-kit-buffer", action="store_true")
    ap.add_argument("--abut", action="store_true",
                    help="each cell twice, abutting each other directly, a pair of fixed rows per group (see above)")
    ap.add_argument("--abut-group", type=int, default=ABUT_GROUP,
                    help="cells per group with --abut (each shares its first cell with the group before)")
    ap.add_argument("--judge-def", default=None, metavar="FILE",
                    help="with --abut: no ORFS run, no sign-off; the row checks alone on this routed DEF "
                         "(an --abut run's 6_final.def of the same --cells and --abut-group)")
    a = ap.parse_args()
    if a.refresh and not a.timing_report:
        ap.error("--refresh replaces the --timing-report file: name it")
    if a.abut_group < 2:
        ap.error("--abut-group: at least 2 cells, so that groups overlap and a cell abuts a neighbour")
    if a.judge_def and not a.abut:
        ap.error("--judge-def runs the row checks of --abut: give --abut")
    if a.judge_def and a.timing_report:
        ap.error("--judge-def runs no OpenSTA: no --timing-report")

    t_all = time.time()
    root = os.path.abspath(a.root)
    lib = os.path.abspath(a.lib or f"{root}/build/lib/gatelabs__tt_027C_1v80.lib")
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

    netlist = f"{work}/{DESIGN}.v"
    if a.abut:
        if len(cells) < 2:
            log("FAIL: --abut needs at least 2 cells (a cell abutting a neighbour)"); return 1
        groups = abut_groups(cells, a.abut_group)
        chains = [g + g[::-1] for g in groups]
        pairs = abut_rows(groups)
        widths = {OURS + n: d["mac"]["w"] for n, d in info.items()}
        for k, (g, (r0, r1)) in enumerate(zip(groups, pairs)):
            log(f"  {group_label(k, g)}: rows {' '.join(r0)} / {' '.join(r1)} (flipped)")
    else:
        chains = [cells]

    if a.judge_def:
        given = os.path.abspath(a.judge_def)
        if os.path.isfile(given):
            checks = abut_checks(open(given).read(), groups, pairs, widths)[0]
        else:
            checks = [(f"abutted rows, group {k}", None, f"no DEF {given}") for k in range(len(groups))]
        log_times_and_checks(t_all, checks)
        ok = passed(checks)
        json.dump({"pass": ok, "def": given, "checks": [{"check": n, "ok": o, "detail": d} for n, o, d in checks],
                   "times": TIMES}, open(f"{work}/summary.json", "w"), indent=1)
        bad = [n for n, o, _ in checks if o is not True]
        log(f"RESULT: {'PASS' if ok else 'FAIL'} (row checks of {given}, {len(groups)} abutted groups)" +
            ("" if ok else f"; failed: {', '.join(bad)}"))
        return 0 if ok else 1

    n_inst, n_ports = make_netlist(chains, info, netlist, not a.no_kit_buffer)
    area = sum(info[n]["mac"]["w"] * ROW_H for c in chains for n, _ in c) + 3.0 * len(chains)
    die, core = floorplan(area, n_ports)
    log(f"  netlist {netlist}: {n_inst} instances, {n_ports} ports; die {die}, core {core}")
    extra = f"export POST_TAPCELL_TCL = {abut_hook(work, pairs)}\n" if a.abut else ""
    cfg = write_config(work, DESIGN, netlist, f"{HERE}/constraint.sdc", [info[n]["lef"] for n, _ in cells],
                       [info[n]["gds"] for n, _ in cells], [lib], die, core, extra)

    checks, res, routed = route_and_sign_off(work, DESIGN, cfg, a.nproc, {n: d["cdl"] for n, d in info.items()})
    if routed:
        # placed instances by master
        v = open(f"{res}/6_final.v").read()
        used = set(re.findall(r"^\s*(gatelabs__\w+)\s+\S+\s*\(", v, re.M))
        missing = [OURS + n for n, _ in cells if OURS + n not in used]
        checks.append(("all cells placed", not missing, "missing " + ", ".join(missing) if missing else
                       f"{len(used)} of our cells in 6_final.v"))
        if a.abut:
            row_checks, boxes = abut_checks(open(f"{res}/6_final.def").read(), groups, pairs, widths)
            checks += row_checks
            # a failing DRC check names the groups whose rows its markers hit
            markers = {"magic drc(full)": magic_markers(f"{work}/signoff/magic_drc_boxes.txt"),
                       "klayout drc": klayout_markers(f"{work}/signoff/klayout_drc.lyrdb")}
            checks = [(n, o, d + " | by group: " + markers_by_group(markers[n], groups, boxes))
                      if o is False and n in markers else (n, o, d) for n, o, d in checks]
        checks.append(sta(work, res, DESIGN, [lib], "kit tt_025C_1v80 + gatelabs__tt_027C_1v80 Liberty, SPEF from OpenRCX"))
        if a.timing_report:
            checks.append(committed_copy([(os.path.abspath(a.timing_report), f"{work}/timing.rpt")], checks, a.refresh))

    log_times_and_checks(t_all, checks)
    ok = passed(checks)
    summary = {"pass": ok, "checks": [{"check": n, "ok": o, "detail": d} for n, o, d in checks], "times": TIMES}
    json.dump(summary, open(f"{work}/summary.json", "w"), indent=1)
    what = f"{len(groups)} abutted groups in one block" if a.abut else "allcells block"
    bad = [n for n, o, _ in checks if o is not True]
    log(f"RESULT: {'PASS' if ok else 'FAIL'} ({what}, {len(cells)} cells: {' '.join(n for n, _ in cells)})" +
        ("" if ok else f"; failed: {', '.join(bad)}"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(exit_status(main))
