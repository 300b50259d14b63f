#!/usr/bin/env python3
"""domains block: every M3 (double-height, site gatelabs_dbl) cell among kit cells, placed by
OpenROAD's detailed placer on the mixed unithd/gatelabs_dbl rows, the VDDL pins of the shifters on
one met2 strap with its own block pin VDDL (never VPWR), routed by ORFS (sky130hd), then sign-off
of the merged 6_final.gds: Magic drc(full), the kit KLayout deck, Magic extraction + netgen LVS
(our cells' CDLs, the kit's SPICE) with VDDL a separate net.

The netlist is domains.v (kit cells drive the M3 cells' inputs and read their outputs; a_l is in
the VDDL domain). The VDDL band (vddl_band.tcl) is why the placement is steered, not fenced.

The block's low domain runs at VDDL = 1.2 V (--vddl): ORFS and OpenSTA read our library of that VDDL,
build/lib/gatelabs__tt_027C_1v80_vddl1v20.lib from `make libs`, whose level shifters were characterized
with VDDL at 1.2 V; OpenSTA times the routed block with it (work/timing.rpt, SPEF from OpenRCX).
Shared ORFS and sign-off steps: blocks/common/blockflow.py. Every verdict is parsed from tool
output (ORFS, netgen and klayout exit 0 on failure).

--damage vddl-short: after the real run, sign-off again on a copy of 6_final.gds with the VDDL
strap shorted to the VPWR rail below it (a met2 riser and a via1): LVS must reject it, with netgen
naming VDDL. The flow's own placement and VDDL-net checks are run on damaged copies too (a VDDL cell
moved a double row up in the DEF, a VDDL pin put on VDD in the powered netlist). The run passes only
if the real block passes AND every damaged copy is rejected.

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
from blockflow import (OURS, ROW_H, SITE_W, TIMES, cores_available, damage_lef, exit_status,  # noqa: E402
                       found_faults, gds_top_cells, klayout_drc, log, log_times_and_checks, magic, netgen_lvs,
                       parse_lef_macro, passed, route_and_sign_off, sta, write_config)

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


def short_vddl_to_vpwr(src, dst, top, vpwr_rail, strap):
    """A copy of the merged GDS with the VDDL strap tied to the VPWR rail under it: a met2 riser from
    the rail to the strap and a via1 (with met1/met2 pads) on the rail, at the strap's left end inside
    the core, where no other met2 is near. Returns what was drawn."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(src)
    cell = ly.cell(top)
    um = lambda v: round(v / ly.dbu)  # noqa: E731
    met1, via1, met2 = ly.layer(68, 20), ly.layer(68, 44), ly.layer(69, 20)
    occupied = kdb.Region(cell.begin_shapes_rec(met2)).merged()
    (rail_y0, rail_y1), (strap_y0, strap_y1, strap_x0) = vpwr_rail, strap
    x_from = strap_x0 + MARGIN_X  # inside the core, where the rail is
    cy = (rail_y0 + rail_y1) / 2
    for k in range(400):
        x = x_from + 1.0 + k * 0.46
        riser = kdb.Box(um(x - 0.15), um(cy - 0.165), um(x + 0.15), um(strap_y1))
        clear = riser.enlarged(um(0.3), 0)
        near = occupied & kdb.Region(clear)
        # only the strap itself may touch the riser
        if (near - kdb.Region(kdb.Box(clear.left, um(strap_y0), clear.right, um(strap_y1)))).is_empty():
            break
    else:
        sys.exit(f"damage: no free spot on met2 beside the VDDL strap in {src}")
    cell.shapes(met2).insert(riser)
    cell.shapes(via1).insert(kdb.Box(um(x - 0.075), um(cy - 0.075), um(x + 0.075), um(cy + 0.075)))
    cell.shapes(met1).insert(kdb.Box(um(x - 0.16), um(cy - 0.16), um(x + 0.16), um(cy + 0.16)))
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    ly.write(dst)
    return f"met2 riser x {x - 0.15:.2f}-{x + 0.15:.2f} um from the VPWR rail (y {cy:.2f}) up to the VDDL strap, via1 on the rail"


def damaged_signoff(work, res, cdls, band, nproc):
    """Sign-off of the VDDL-VPWR short; returns (rejected, detail)."""
    dwork = f"{work}/damaged"
    os.makedirs(f"{dwork}/signoff", exist_ok=True)
    os.makedirs(f"{dwork}/logs", exist_ok=True)
    gds = f"{dwork}/{DESIGN}_vddl_short.gds"
    how = short_vddl_to_vpwr(f"{res}/6_final.gds", gds, DESIGN, band["vpwr"], band["strap"])
    log("  DAMAGED: " + how)
    count, cats, ext_ok = magic(dwork, DESIGN, gds)
    kcount, _ = klayout_drc(dwork, DESIGN, gds, nproc)
    shutil.copy(f"{work}/signoff/top_pwr.v", f"{dwork}/signoff/top_pwr.v")
    lok, lsum = netgen_lvs(dwork, DESIGN, cdls) if ext_ok else (False, "no extraction")
    # rejected for the right reason: netgen finds no layout net for the reference's VDDL, whose
    # pins sit on the layout's VDD
    lvs_txt = open(f"{dwork}/signoff/lvs.txt", errors="replace").read() if ext_ok else ""
    lost = re.search(r"^\(no matching net\)\s+\|Net: VDDL\s*$", lvs_txt, re.M)
    on_vdd = re.findall(r"^\s+(gatelabs__\w+)/VDDL = \d+\s+\|\s*$", lvs_txt, re.M)
    why = (f"netgen: no layout net matches VDDL; VDDL pins of {', '.join(on_vdd)} on VDD" if lost else
           "netgen did not report VDDL merged")
    detail = f"{how}; magic {count}, klayout {kcount}; lvs: {lsum}; {why}"
    return (ext_ok and lok is False and bool(lost)), detail


def vddl_net_check(pwr, n_vddl):
    """OpenROAD's powered netlist: every VDDL pin on net VDDL, no VDDL pin elsewhere."""
    on_vddl = len(re.findall(r"\.VDDL\(VDDL\)", pwr))
    elsewhere = re.findall(r"\.VDDL\((?!VDDL\))(\w+)", pwr)
    ok = on_vddl == n_vddl and not elsewhere
    return ok, f"{on_vddl} of {n_vddl} VDDL pins on net VDDL in the powered netlist" + (
        "; on other nets: " + ", ".join(elsewhere) if elsewhere else "")


def move_in_def(text, inst, dy_dbu):
    """The DEF `text` with instance `inst` moved up by dy_dbu (a damaged copy for band_check)."""
    pattern = r"(^\s*-\s+%s\s+\S+\s+\+\s+\w+\s+\(\s*-?\d+\s+)(-?\d+)" % re.escape(inst)
    return re.sub(pattern, lambda m: m.group(1) + str(int(m.group(2)) + dy_dbu), text, count=1, flags=re.M)


def band_geometry(def_text, vddl_insts):
    """VDDL strap (y0, y1, x_end) and the VPWR rail under it (y0, y1), in um, from 6_final.def."""
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    special = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", def_text, re.M | re.S)
    m = special and re.search(r"^\s*-\s+VDDL\b.*?;", special.group(0), re.M | re.S)
    strap = None
    if m:
        r = re.search(r"ROUTED\s+met2\s+(\d+)\s+\+\s+SHAPE\s+STRIPE\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+|\*)\s+(-?\d+|\*)", m.group(0))
        if r:
            w, x0, y, x1 = int(r.group(1)), int(r.group(2)), int(r.group(3)), r.group(4)
            strap = ((y - w / 2) / dbu, (y + w / 2) / dbu, x0 / dbu)
    if strap is None:
        return None
    comps = re.search(r"^\s*-\s+%s\s+\S+\s+\+\s+\w+\s+\(\s*(-?\d+)\s+(-?\d+)" % re.escape(vddl_insts[0]), def_text, re.M)
    y_mid = int(comps.group(2)) / dbu + ROW_H  # the double row's middle rail is VPWR
    return {"strap": strap, "vpwr": (y_mid - 0.24, y_mid + 0.24)}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--root", default=REPO, help="tree holding build/cells/, build/lib/ and cells/")
    ap.add_argument("--vddl", type=float, default=VDDL_VOLTS,
                    help="the voltage the block's VDDL domain runs at (default %(default)s V): picks the library")
    ap.add_argument("--lib", default=None, help="our Liberty (default <root>/build/lib/gatelabs__tt_027C_1v80_vddl<V>.lib "
                    "for the --vddl V, from make libs)")
    ap.add_argument("--work", default=None, help="work folder (default <repo>/build/blocks/domains/<tag>)")
    ap.add_argument("--tag", default="real")
    ap.add_argument("--damage", default=None, metavar="vddl-short|lef-pin[:CELL:PIN]",
                    help="vddl-short (see above), or lef-pin: CELL's PIN (default lsup_1:X) moved off its "
                         "shape in the LEF ORFS reads; sign-off must then fail")
    ap.add_argument("--without", action="append", default=[], metavar="CELL",
                    help="leave CELL out (drops the lines of domains.v tagged `// CELL`)")
    ap.add_argument("--nproc", type=int, default=cores_available(),
                    help="threads for ORFS (NUM_CORES) and KLayout (default: the cores this process may use)")
    a = ap.parse_args()

    t_all = time.time()
    root = os.path.abspath(a.root)
    vddl_name = "vddl" + f"{a.vddl:.2f}".replace(".", "v")
    lib = os.path.abspath(a.lib or f"{root}/build/lib/gatelabs__tt_027C_1v80_{vddl_name}.lib")
    work = os.path.abspath(a.work or f"{REPO}/build/blocks/domains/{a.tag}")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(f"{work}/signoff")
    os.makedirs(f"{work}/logs")
    log(f"domains block flow: root {root}, work {work}, VDDL {a.vddl:.2f} V, our Liberty {lib}")

    unknown = [c for c in a.without if c not in M3_CELLS]
    if unknown:
        log(f"RESULT: FAIL (--without {' '.join(unknown)}: not an M3 cell; they are {' '.join(M3_CELLS)})")
        return 1
    cells = [c for c in M3_CELLS if c not in a.without]
    info, problems = check_inputs(root, cells)
    if not os.path.isfile(lib):
        problems.append(f"missing Liberty {lib}")
    if problems:
        for p in problems:
            log("  input problem: " + p)
        log(f"RESULT: FAIL (inputs missing or inconsistent; {len(problems)} problems)")
        return 1
    lefs = {n: d["lef"] for n, d in info.items()}
    lef_damage = None
    if a.damage and a.damage.startswith("lef-pin"):
        parts = a.damage.split(":")
        dc, dp = parts[1:3] if len(parts) == 3 else ("lsup_1", "X")
        if dc not in info or dp not in info[dc]["mac"]["pins"]:
            log(f"RESULT: FAIL (--damage {a.damage}: no pin {dp} of a placed cell {dc})")
            return 1
        dst = f"{work}/damaged/{dc}.lef"
        lef_damage = f"{OURS}{dc} pin {dp} " + damage_lef(info[dc]["lef"], dst, OURS + dc, dp, info[dc]["mac"]["w"])
        lefs[dc] = dst
        log("  DAMAGED: " + lef_damage)
    elif a.damage not in (None, "vddl-short"):
        log(f"RESULT: FAIL (--damage {a.damage}: want vddl-short or lef-pin[:CELL:PIN])")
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
    cfg = write_config(work, DESIGN, netlist, f"{HERE}/constraint.sdc", list(lefs.values()),
                       [d["gds"] for d in info.values()], [lib], die, core, extra)
    cdls = {n: d["cdl"] for n, d in info.items()}
    checks, res, routed = route_and_sign_off(work, DESIGN, cfg, a.nproc, cdls)
    band = None
    if routed:
        def_text = open(f"{res}/6_final.def").read()
        widths = {OURS + n: d["mac"]["w"] for n, d in info.items()}
        checks.append(("placement", *band_check(def_text, vddl, dbl, widths)))
        band = band_geometry(def_text, vddl)
        checks.append(sta(work, res, DESIGN, [lib], f"kit tt_025C_1v80 + {os.path.basename(lib)[:-4]} Liberty "
                          f"(VDDL {a.vddl:.2f} V), SPEF from OpenRCX"))
        checks.append(("vddl strap", band is not None,
                       "met2 y %.3f-%.3f um from x %.2f" % band["strap"] if band else "no VDDL met2 stripe in 6_final.def"))
        pwr_path = f"{work}/signoff/top_pwr.v"
        pwr = open(pwr_path).read() if os.path.isfile(pwr_path) else None
        no_pwr = f"no powered netlist {pwr_path} (logs/write_pwr.log)"
        checks.append(("vddl net", *vddl_net_check(pwr, len(vddl))) if pwr else ("vddl net", None, no_pwr))
        if a.damage == "vddl-short":
            # the two checks above, each on a damaged copy: must see it
            moved = move_in_def(def_text, vddl[-1], round(DBL_H * 1000))
            seen, why = band_check(moved, vddl, dbl, widths)
            checks.append(("damaged: placement", not seen, f"{vddl[-1]} one double row up: {why}"))
            if pwr:
                seen, why = vddl_net_check(pwr.replace(".VDDL(VDDL)", ".VDDL(VDD)", 1), len(vddl))
                checks.append(("damaged: vddl net", not seen, f"one VDDL pin on VDD: {why}"))
            else:
                checks.append(("damaged: vddl net", None, no_pwr))

    if lef_damage:
        # the damage must be caught by sign-off of a real GDS, not by a missing output
        log_times_and_checks(t_all, checks)
        json.dump({"damage": lef_damage, "checks": [{"check": n, "ok": o, "detail": d} for n, o, d in checks],
                   "times": TIMES}, open(f"{work}/summary.json", "w"), indent=1)
        signoff = {n: o for n, o, _ in checks}
        caught = found_faults(checks, ("netgen lvs", "magic drc(full)", "klayout drc"))
        if "netgen lvs" in signoff and caught:
            log(f"RESULT: PASS (damaged copy rejected: {', '.join(caught)} failed as required; {lef_damage})")
            return 0
        log("RESULT: FAIL (damaged copy was NOT rejected by DRC/LVS sign-off)" if "netgen lvs" in signoff else
            "RESULT: FAIL (damaged run did not reach sign-off; cannot show the check catches it)")
        return 1
    if a.damage:
        if not passed(checks):
            log_times_and_checks(t_all, checks)
            log("RESULT: FAIL (the real block does not pass, so the damaged copy shows nothing)")
            return 1
        rejected, detail = damaged_signoff(work, res, cdls, band, a.nproc)
        checks.append(("damaged: vddl short", rejected, ("rejected: " if rejected else "NOT rejected: ") + detail))

    log_times_and_checks(t_all, checks)
    ok = passed(checks)
    json.dump({"pass": ok, "checks": [{"check": n, "ok": o, "detail": d} for n, o, d in checks],
               "times": TIMES}, open(f"{work}/summary.json", "w"), indent=1)
    what = "domains block" + (" and its VDDL-VPWR short rejected" if a.damage else "")
    log(f"RESULT: {'PASS' if ok else 'FAIL'} ({what})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(exit_status(main))
