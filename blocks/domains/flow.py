#!/usr/bin/env python3
"""domains block: every M3 (double-height, site gatelabs_dbl) cell among kit cells, placed by
OpenROAD's detailed placer on the mixed unithd/gatelabs_dbl rows, the VDDL pins of the shifters on
one met2 strap with its own block pin VDDL (never VPWR), routed by ORFS (sky130hd), then sign-off
of the merged 6_final.gds: Magic drc(full), the kit KLayout deck, Magic extraction + netgen LVS
(our cells' CDLs, the kit's SPICE) with VDDL a separate net.

The netlist is domains.v (kit cells drive the M3 cells' inputs and read their outputs; a_l is in
the VDDL domain). The VDDL band (vddl_band.tcl) is why the placement is steered, not fenced.
Besides sign-off, the routed block is checked for: placement (6_final.def: every M3 cell on a
gatelabs_dbl row, the VDDL cells on one row, not overlapping), vddl strap (the VDDL met2 stripe in
6_final.def), opensta, and vddl net (OpenROAD's powered netlist: every VDDL pin on net VDDL).

The block's low domain runs at VDDL = 1.2 V (--vddl): ORFS and OpenSTA read our library of that VDDL,
build/lib/gatelabs__tt_027C_1v80_vddl1v20.lib from `make libs`, whose level shifters were characterized
with VDDL at 1.2 V; OpenSTA times the routed block with it (work/timing.rpt, SPEF from OpenRCX).
Shared ORFS and sign-off steps: blocks/common/blockflow.py. Every verdict is parsed from tool
output (ORFS, netgen and klayout exit 0 on failure).

The flow judges what it is given. Without a --judge-* option it places and routes the block and
runs every check. With one or more --judge-* options it runs no ORFS: each check named there runs
alone on the given file of a finished run (tests/faults/faults.toml plants faults in copies of one):
  --judge-signoff DIR  Magic drc(full), the kit deck and netgen LVS of DIR/6_final.gds, DIR an ORFS
                       results folder of this block; LVS against the powered netlist OpenROAD writes
                       from DIR/6_final.odb, as in the full run (blockflow.sign_off)
  --judge-def FILE     the placement check and the VDDL strap check on FILE, a routed DEF (6_final.def)
  --judge-pwr FILE     the VDDL-net check on FILE, a powered netlist (signoff/top_pwr.v)

Exit status 0 on PASS, 1 on FAIL, 3 when a tool had to be stopped (no verdict). Last line: RESULT: ...
"""
import argparse
import json
import os
import re
import shutil
import sys
import time

sys.dont_write_bytecode = True  # no __pycache__ beside the sources: runs write only under build/
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "common"))
from blockflow import (OURS, ROW_H, SITE_W, TIMES, cores_available, exit_status, gds_top_cells,  # noqa: E402
                       log, log_times_and_checks, parse_lef_macro, passed, route_and_sign_off, sign_off, sta,
                       write_config)

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
DESIGN = "domains"
# Every M3 cell; the ones with a VDDL pin go on the strap.
M3_CELLS = ["lsup_1", "lsup_2", "lsdn_1", "lsiso_1", "isolo_1", "isohi_1"]
DBL_H = 2 * ROW_H
# The voltage the block's low domain (the VDDL net) runs at, V: one of the VDDL our level shifters are
# characterized at (charz::corner::LOW_SUPPLY_VOLTS). 1.2 V is the lowest of them at which lsdn_1 may drive
# the block's VDDL net a_l, three up-shifter inputs of 0.0045 pF each plus wire (0.019 pF routed), at tt: its
# max_capacitance is 0.041 pF at 1.2 V and 0.0114 pF at 1.0 V (cells/lsdn_1/lsdn_1__tt_027C_1v80_vddl1v*.lib;
# at 1.0 V OpenSTA reports a_l's slew, 2.28 ns, and lsdn_1's load over their limits).
VDDL_VOLTS = 1.2
# Core: one gatelabs_dbl row must hold the four VDDL cells (33 um) between the kit's staggered taps
# (14 um apart in each unithd row, so a double-height cell has about 13 um between them).
CORE_W, CORE_H = 60.26, 43.52
MARGIN_X, MARGIN_Y = 10 * SITE_W, 4 * ROW_H


def check_inputs(root, cells):
    """{cell: info}, problems: views present, LEF on site gatelabs_dbl 5.44 um high, CDL pins = LEF pins."""
    info, problems = {}, []
    for name in cells:
        full = OURS + name
        gds, lef = f"{root}/build/cells/{name}/{name}.gds", f"{root}/build/cells/{name}/{name}.lef"
        cdl = f"{root}/cells/{name}/{name}.cdl"
        miss = [p for p in (gds, lef, cdl) if not os.path.isfile(p)]
        if miss:
            problems += [f"{name}: missing {p} (make cells)" for p in miss]
            continue
        mac = parse_lef_macro(open(lef).read(), full)
        if not mac:
            problems.append(f"{name}: no MACRO {full} in {lef}")
            continue
        if mac["site"] != "gatelabs_dbl" or abs(mac["h"] - DBL_H) > 1e-6:
            problems.append(f"{name}: LEF SITE {mac['site']} {mac['w']} x {mac['h']} (want gatelabs_dbl, {DBL_H} high)")
        if full not in gds_top_cells(gds):
            problems.append(f"{name}: no top cell {full} in {gds}")
        sub = re.search(r"^\s*\.subckt\s+%s\s+(.*)$" % re.escape(full), open(cdl).read(), re.M | re.I)
        if not sub:
            problems.append(f"{name}: no .SUBCKT {full} in {cdl}")
            continue
        if set(sub.group(1).split()) != set(mac["pins"]):
            problems.append(f"{name}: pins differ: LEF {sorted(mac['pins'])} CDL {sorted(sub.group(1).split())}")
        if "VDDL" in mac["pins"] and "met2" not in mac["pins"]["VDDL"]["layers"]:
            problems.append(f"{name}: VDDL pin not on met2 in {lef}")
        info[name] = {"gds": gds, "lef": lef, "cdl": cdl, "mac": mac}
    return info, problems


def instances(netlist):
    """{instance: master} of the structural netlist."""
    return dict((i, m) for m, i in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", open(netlist).read(), re.M)
                if m != "module")


def band_check(def_text, vddl_insts, dbl_insts, widths):
    """From 6_final.def: the VDDL cells all on one y, not overlapping; every M3 cell on a
    gatelabs_dbl row boundary (even unithd row). Returns (ok, detail)."""
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    die_y0 = int(re.search(r"DIEAREA\s+\(\s*-?\d+\s+(-?\d+)", def_text).group(1))
    core_y0 = die_y0 + round(MARGIN_Y * dbu)
    comps = {m.group(1): (m.group(2), int(m.group(3)), int(m.group(4)), m.group(5)) for m in re.finditer(
        r"^\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:FIXED|PLACED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", def_text, re.M)}
    missing = [i for i in dbl_insts if i not in comps]
    if missing:
        return False, "not placed in 6_final.def: " + ", ".join(missing)
    problems = []
    for i in dbl_insts:
        off = comps[i][2] - core_y0
        if off % round(DBL_H * dbu):
            problems.append(f"{i} at y {comps[i][2] / dbu} um, not on a gatelabs_dbl row")
    ys = {comps[i][2] for i in vddl_insts}
    if len(ys) != 1:
        problems.append("VDDL cells on several rows: " + ", ".join(f"{i} y {comps[i][2] / dbu}" for i in vddl_insts))
    spans = sorted((comps[i][1], comps[i][1] + round(widths[comps[i][0]] * dbu), i) for i in vddl_insts)
    for a, b in zip(spans, spans[1:]):
        if b[0] < a[1]:
            problems.append(f"{a[2]} and {b[2]} overlap")
    if problems:
        return False, "; ".join(problems)
    where = ", ".join(f"{i} x {comps[i][1] / dbu}" for _, _, i in spans)
    return True, f"{len(dbl_insts)} gatelabs_dbl cells on double rows; VDDL cells on y {ys.pop() / dbu} um: {where}"


def vddl_net_check(pwr, n_vddl):
    """OpenROAD's powered netlist: every VDDL pin on net VDDL, no VDDL pin elsewhere; a pin on
    another net (or on none) is named with its instance, the last instance header before it."""
    pins, inst = [], None
    for m in re.finditer(r"^\s*\w+\s+(\S+)\s*\(|\.VDDL\(\s*([^)\s]*)\s*\)", pwr, re.M):
        if m.group(1) is not None:
            inst = m.group(1)
        else:
            pins.append((inst, m.group(2)))
    on_vddl = sum(net == "VDDL" for _, net in pins)
    elsewhere = [f"{inst} on {net or 'no net'}" for inst, net in pins if net != "VDDL"]
    ok = on_vddl == n_vddl and not elsewhere
    return ok, f"{on_vddl} of {n_vddl} VDDL pins on net VDDL in the powered netlist" + (
        "; VDDL pins on other nets: " + ", ".join(elsewhere) if elsewhere else "")


def vddl_strap(def_text):
    """The VDDL strap, (y0, y1, x0) in um, from the VDDL special net's met2 stripe of 6_final.def;
    None if it has none."""
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    special = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", def_text, re.M | re.S)
    m = special and re.search(r"^\s*-\s+VDDL\b.*?;", special.group(0), re.M | re.S)
    r = m and re.search(r"ROUTED\s+met2\s+(\d+)\s+\+\s+SHAPE\s+STRIPE\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", m.group(0))
    if not r:
        return None
    w, x0, y = int(r.group(1)), int(r.group(2)), int(r.group(3))
    return (y - w / 2) / dbu, (y + w / 2) / dbu, x0 / dbu


def def_checks(path, vddl, dbl, widths):
    """The checks of the routed DEF at path: placement (band_check) and the VDDL strap."""
    if not os.path.isfile(path):
        return [(name, None, f"no routed DEF {path}") for name in ("placement", "vddl strap")]
    def_text = open(path).read()
    strap = vddl_strap(def_text)
    return [("placement", *band_check(def_text, vddl, dbl, widths)),
            ("vddl strap", strap is not None,
             "met2 y %.3f-%.3f um from x %.2f" % strap if strap else "no VDDL met2 stripe in " + os.path.basename(path))]


def pwr_check(path, n_vddl):
    """The VDDL-net check of the powered netlist at path."""
    if not os.path.isfile(path):
        return ("vddl net", None, f"no powered netlist {path}")
    return ("vddl net", *vddl_net_check(open(path).read(), n_vddl))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--root", default=REPO, help="tree holding build/cells/, build/lib/ and cells/")
    ap.add_argument("--vddl", type=float, default=VDDL_VOLTS,
                    help="the voltage the block's VDDL domain runs at (default %(default)s V): picks the library")
    ap.add_argument("--lib", default=None, help="our Liberty (default <root>/build/lib/gatelabs__tt_027C_1v80_vddl<V>.lib "
                    "for the --vddl V, from make libs)")
    ap.add_argument("--work", default=None, help="work folder (default <repo>/build/blocks/domains/<tag>)")
    ap.add_argument("--tag", default=None, help="names the default work folder (default: real; judged with a --judge-* option)")
    ap.add_argument("--judge-signoff", default=None, metavar="DIR",
                    help="sign-off alone of a finished run's ORFS results folder (see above)")
    ap.add_argument("--judge-def", default=None, metavar="FILE", help="the placement and VDDL strap checks alone on FILE")
    ap.add_argument("--judge-pwr", default=None, metavar="FILE", help="the VDDL-net check alone on FILE")
    ap.add_argument("--without", action="append", default=[], metavar="CELL",
                    help="leave CELL out (drops the lines of domains.v tagged `// CELL`)")
    ap.add_argument("--nproc", type=int, default=cores_available(),
                    help="threads for ORFS (NUM_CORES) and KLayout (default: the cores this process may use)")
    a = ap.parse_args()

    t_all = time.time()
    root = os.path.abspath(a.root)
    given = {k: os.path.abspath(v) for k, v in (("signoff", a.judge_signoff), ("def", a.judge_def),
                                                ("pwr", a.judge_pwr)) if v}
    vddl_name = "vddl" + f"{a.vddl:.2f}".replace(".", "v")
    lib = os.path.abspath(a.lib or f"{root}/build/lib/gatelabs__tt_027C_1v80_{vddl_name}.lib")
    work = os.path.abspath(a.work or f"{REPO}/build/blocks/domains/{a.tag or ('judged' if given else 'real')}")
    inside = [p for p in given.values() if os.path.commonpath([p, work]) == work]
    if inside:
        log(f"RESULT: FAIL (the work folder {work} would be emptied, and it holds the given {' '.join(inside)})")
        return 1
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(f"{work}/signoff")
    os.makedirs(f"{work}/logs")
    if given:
        log(f"domains block, judging given files: root {root}, work {work}; " +
            ", ".join(f"{k} {v}" for k, v in given.items()))
    else:
        log(f"domains block flow: root {root}, work {work}, VDDL {a.vddl:.2f} V, our Liberty {lib}")

    unknown = [c for c in a.without if c not in M3_CELLS]
    if unknown:
        log(f"RESULT: FAIL (--without {' '.join(unknown)}: not an M3 cell; they are {' '.join(M3_CELLS)})")
        return 1
    cells = [c for c in M3_CELLS if c not in a.without]
    info, problems = check_inputs(root, cells)
    if not given and not os.path.isfile(lib):
        problems.append(f"missing Liberty {lib}")
    if problems:
        for p in problems:
            log("  input problem: " + p)
        log(f"RESULT: FAIL (inputs missing or inconsistent; {len(problems)} problems)")
        return 1
    netlist = f"{work}/{DESIGN}.v"
    kept = [l for l in open(f"{HERE}/{DESIGN}.v") if not any(l.rstrip().endswith(f"// {c}") for c in a.without)]
    open(netlist, "w").writelines(kept)
    insts = instances(netlist)
    stray = [i for i, m in insts.items() if m[len(OURS):] in a.without]
    if stray:
        log(f"RESULT: FAIL (instances of a left-out cell not tagged in {DESIGN}.v: {' '.join(stray)})")
        return 1
    if a.without:
        log(f"  LEFT OUT: {' '.join(a.without)} (lines tagged in {DESIGN}.v dropped)")
    dbl = [i for i, m in insts.items() if m.startswith(OURS)]
    vddl = [i for i in dbl if "VDDL" in info[insts[i][len(OURS):]]["mac"]["pins"]]
    log(f"  {len(insts)} instances; gatelabs_dbl: {' '.join(dbl)}; on the VDDL strap: {' '.join(vddl)}")
    widths = {OURS + n: d["mac"]["w"] for n, d in info.items()}
    cdls = {n: d["cdl"] for n, d in info.items()}

    if given:
        checks = []
        if "signoff" in given:
            checks += sign_off(work, DESIGN, given["signoff"], a.nproc, cdls)
        if "def" in given:
            checks += def_checks(given["def"], vddl, dbl, widths)
        if "pwr" in given:
            checks.append(pwr_check(given["pwr"], len(vddl)))
        what = "domains block, given files judged: " + ", ".join(n for n, _, _ in checks)
    else:
        checks = route(work, info, vddl, dbl, widths, cdls, lib, a.vddl, a.nproc)
        what = "domains block"

    log_times_and_checks(t_all, checks)
    ok = passed(checks)
    json.dump({"pass": ok, "checks": [{"check": n, "ok": o, "detail": d} for n, o, d in checks],
               "times": TIMES}, open(f"{work}/summary.json", "w"), indent=1)
    log(f"RESULT: {'PASS' if ok else 'FAIL'} ({what})")
    return 0 if ok else 1


def route(work, info, vddl, dbl, widths, cdls, lib, vddl_volts, nproc):
    """ORFS with the VDDL hooks, sign-off, then the checks of the routed block; returns the checks."""
    netlist = f"{work}/{DESIGN}.v"
    hooks = {}
    for hook, call in (("PRE_PDN", "dbl_rows_hide"), ("POST_PDN", "dbl_rows_restore"), ("PRE_DETAIL_PLACE", f"vddl_steer {{{' '.join(vddl)}}}"),
                       ("POST_DETAIL_PLACE", f"vddl_strap {{{' '.join(vddl)}}}")):
        path = f"{work}/{hook.lower()}.tcl"
        open(path, "w").write(f"# generated by blocks/domains/flow.py\nsource {HERE}/vddl_band.tcl\n{call}\n")
        hooks[hook] = path
    die = f"0 0 {CORE_W + 2 * MARGIN_X:.2f} {CORE_H + 2 * MARGIN_Y:.2f}"
    core = f"{MARGIN_X:.2f} {MARGIN_Y:.2f} {MARGIN_X + CORE_W:.2f} {MARGIN_Y + CORE_H:.2f}"
    # improve_placement is off: it runs before the POST_DETAIL_PLACE hook fixes the VDDL cells, so it
    # could move them off their row (the hook would then stop the run).
    extra = (f"export PRE_FLOORPLAN_TCL = {HERE}/pre_floorplan.tcl\n"
             f"export PRE_PDN_TCL = {hooks['PRE_PDN']}\n"
             f"export POST_PDN_TCL = {hooks['POST_PDN']}\n"
             f"export PRE_DETAIL_PLACE_TCL = {hooks['PRE_DETAIL_PLACE']}\n"
             f"export POST_DETAIL_PLACE_TCL = {hooks['POST_DETAIL_PLACE']}\n"
             "export ENABLE_DPO = 0\n")
    cfg = write_config(work, DESIGN, netlist, f"{HERE}/constraint.sdc", [d["lef"] for d in info.values()],
                       [d["gds"] for d in info.values()], [lib], die, core, extra)
    checks, res, routed = route_and_sign_off(work, DESIGN, cfg, nproc, cdls)
    if routed:
        checks += def_checks(f"{res}/6_final.def", vddl, dbl, widths)
        checks.append(sta(work, res, DESIGN, [lib], f"kit tt_025C_1v80 + {os.path.basename(lib)[:-4]} Liberty "
                          f"(VDDL {vddl_volts:.2f} V), SPEF from OpenRCX"))
        checks.append(pwr_check(f"{work}/signoff/top_pwr.v", len(vddl)))
    return checks


if __name__ == "__main__":
    sys.exit(exit_status(main))
