"""Shared steps of the block flows under blocks/ (allcells, the ripple-carry chains): ORFS place
and route on sky130hd of a structural netlist (written by the block's flow or committed; not
synthesized), then sign-off of the merged 6_final.gds: Magic drc(full), the kit KLayout deck,
Magic extraction + netgen LVS against OpenROAD's powered netlist. The flows plant no fault:
tests/faults/run.py plants each in a copy of what a flow reads and runs the flow on it.

Every verdict is parsed from tool output (ORFS, netgen and klayout exit 0 on failure). Every step
writes under the caller's work folder and records its wall time in TIMES (for information only:
no verdict depends on it). A check is (name, ok, detail) with ok True, False (the check ran and
found a fault) or None (its input is missing, so it could not run): None fails a block like False,
but never counts as a planted fault caught (tests/faults/run.py requires False).
"""
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time

from compare_reports import compare
from reports import UnreadableReport, read_lyrdb, read_magic_drc, read_netgen

COMMON = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(COMMON))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PLAT = f"{FLOW}/platforms/sky130hd"
KIT = "sky130_fd_sc_hd__"
OURS = "gatelabs__"
KIT_LIB_DIR = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_LIB = f"{PLAT}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MAGICRC = f"{PDK}/sky130A/libs.tech/magic/sky130A.magicrc"
KLAYOUT_DECK = f"{PDK}/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = f"{PDK}/sky130A/libs.tech/netgen/sky130A_setup.tcl"
SITE_W, ROW_H = 0.46, 2.72
POWER_PINS = {"VPWR", "VGND", "VPB", "VNB"}

# detailed_route's seed: ORFS passes -or_seed only when OR_SEED is set, and OpenROAD 26Q2's
# detailed_route then uses -1 (`info body detailed_route`), so stating that value keeps the routing.
OR_SEED = -1
# Only so that a wedged tool cannot stall a run for ever: the longest tool runs of a CI block stage
# on two cores (ORFS, ngspice on a 4-bit chain) took under 100 s. Its expiry is an
# InfrastructureError naming the tool, never a verdict on the block.
HANG_GUARD_S = 45 * 60

TIMES = []  # (stage, seconds)


class InfrastructureError(Exception):
    """A tool that had to be stopped: the run has no verdict."""


def log(msg):
    print(msg, flush=True)


def cores_available():
    """The cores this process may run on (taskset narrows them)."""
    return len(os.sched_getaffinity(0))


def run(stage, cmd, logfile, cwd=None, env=None):
    """Run cmd to its end, output into logfile; record the wall time of the stage. A tool that
    cannot be started, or is still running after HANG_GUARD_S (then stopped with all its children),
    raises InfrastructureError."""
    t0 = time.time()
    with open(logfile, "w") as f:
        # its own process group, so that stopping it stops ORFS's make and the tools make starts
        try:
            p = subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=env, start_new_session=True)
        except OSError as e:
            raise InfrastructureError(f"cannot run {cmd[0]} ({stage}): {e}")
        try:
            p.wait(timeout=HANG_GUARD_S)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise InfrastructureError(f"{cmd[0]} ({stage}) was still running after {HANG_GUARD_S} s "
                                      f"and was stopped; its log: {logfile}")
        except BaseException:
            os.killpg(p.pid, signal.SIGKILL)
            raise
    dt = time.time() - t0
    TIMES.append((stage, dt))
    log(f"  [{dt:7.1f} s] {stage}  (rc={p.returncode}, log {os.path.relpath(logfile, REPO)})")
    return p.returncode


def exit_status(main):
    """A flow's exit status from its main(): 0 PASS, 1 FAIL; a tool stopped by the hang guard, or
    a sign-off report that cannot be read whole (reports.py), ends the run with `RESULT: ERROR` and
    status 3, neither PASS nor FAIL."""
    try:
        return main()
    except (InfrastructureError, UnreadableReport) as e:
        log(f"RESULT: ERROR (infrastructure, no verdict: {e})")
        return 3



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





def floorplan(cell_area, n_ports):
    """(DIE_AREA, CORE_AREA) strings: a square core at ~10 % utilisation, at least 40 um so the
    met4/met5 PDN straps fit, with perimeter for the ports."""
    side = max(40.0, math.sqrt(cell_area / 0.10), n_ports * 0.7)
    rows = math.ceil(side / ROW_H)
    sites = math.ceil(side / SITE_W)
    margin_x, margin_y = 10 * SITE_W, 4 * ROW_H
    cw, ch = sites * SITE_W, rows * ROW_H
    die = f"0 0 {cw + 2 * margin_x:.2f} {ch + 2 * margin_y:.2f}"
    core = f"{margin_x:.2f} {margin_y:.2f} {margin_x + cw:.2f} {margin_y + ch:.2f}"
    return die, core


def write_config(work, design, netlist, sdc, lefs, gdss, libs, die, core, extra=""):
    """ORFS config for a kept structural netlist; lefs/gdss/libs are our cells' views (none for a
    block of kit cells only); extra: further config lines (e.g. a flow's own hook)."""
    own = "" if not lefs else ("export ADDITIONAL_LEFS = " + " ".join(lefs) + "\nexport ADDITIONAL_LIBS = " +
                               " ".join(libs) + "\nexport ADDITIONAL_GDS = " + " ".join(gdss) + "\n")
    cfg = f"""# generated by blocks/common/blockflow.py
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = sky130hd
export SYNTH_NETLIST_FILES = {netlist}
export VERILOG_FILES = {netlist}
export SDC_FILE = {sdc}
{own}export DIE_AREA = {die}
export CORE_AREA = {core}
export PLACE_DENSITY = 0.35
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = {COMMON}/pre_floorplan.tcl
export PRE_IO_PLACEMENT_TCL = {COMMON}/pre_io_placement.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_REPORT_METRICS = 1
export REMOVE_ABC_BUFFERS = 0
export TNS_END_PERCENT = 100
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export OR_SEED = {OR_SEED}
""" + extra
    path = f"{work}/config.mk"
    open(path, "w").write(cfg)
    return path


def orfs(work, design, cfg, nproc):
    """One `make finish` (separate stage targets re-run the whole chain: the copied netlist keeps its
    old time stamp), then per-stage wall times from ORFS's own step logs."""
    env = dict(os.environ)
    env["NUM_CORES"] = str(nproc)
    base = ["make", "-f", f"{FLOW}/Makefile", f"DESIGN_CONFIG={cfg}", f"WORK_HOME={work}/orfs",
            f"NUM_CORES={nproc}"]
    os.makedirs(f"{work}/logs", exist_ok=True)
    rc = run("orfs make finish (all stages)", base + ["finish"], f"{work}/logs/orfs.log", cwd=FLOW, env=env)
    logdir = f"{work}/orfs/logs/sky130hd/{design}/base"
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


def orfs_results(work, design):
    return f"{work}/orfs/results/sky130hd/{design}/base"


def orfs_route_drc(work, design):
    """The router DRC check: violations in the detailed router's final report (ORFS writes it,
    empty when there are none); None when the report is missing."""
    rpt = f"{work}/orfs/reports/sky130hd/{design}/base/5_route_drc.rpt"
    if not os.path.isfile(rpt):
        return ("router drc", None, f"no {os.path.relpath(rpt, work)}: the detailed router wrote no report")
    n = sum(1 for l in open(rpt) if l.strip().startswith("violation type"))
    return ("router drc", n == 0, f"{n} violations in 5_route_drc.rpt")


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


def magic(work, design, gds, pex=False):
    """Magic drc(full) on a flattened copy, hierarchical extraction for LVS and, with pex, an
    extraction of the flat block with parasitic C (signoff/pex/<design>_flat.pex.spice) and with
    R and C (<design>_flat.rc.spice) for simulation.
    Returns (DRC count, categories, LVS netlist written)."""
    so = f"{work}/signoff"
    # The flat copy goes to the project's extraction script (scripts/signoff/extract.tcl) in a
    # second session: flat, so wires coupling over the cells count.
    pex_tcl = f"file mkdir {so}/pex\nload {design}_flat\ngds write {so}/pex/{design}_flat.gds\n" if pex else ""
    tcl = f"""
set t0 [::tcl::clock::milliseconds]
gds flatglob *VIA*
gds flatglob *via*
gds read {gds}
load {design}
select top cell
expand
# DRC on a flattened copy: counts errors inside and between cells once
flatten {design}_flat
load {design}_flat
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set fo [open {so}/magic_drc.txt w]
puts $fo "total $n"
set m 0
foreach {{why boxes}} [drc listall why] {{
  puts $fo "[llength $boxes]\\t$why"
  incr m [llength $boxes]
}}
# read whole or not at all (reports.read_magic_drc): the markers listed, then an end line
puts $fo "markers $m"
puts $fo "end"
close $fo
# where: each marker x0 y0 x1 y1 in um (listall lists only markers inside the box: a margin around the cell)
set um [cif scale out]
set bb [box values]
box [expr {{[lindex $bb 0] - 1000}}] [expr {{[lindex $bb 1] - 1000}}] [expr {{[lindex $bb 2] + 1000}}] [expr {{[lindex $bb 3] + 1000}}]
set fo [open {so}/magic_drc_boxes.txt w]
foreach {{why boxes}} [drc listall why] {{
  foreach b $boxes {{
    puts $fo "[join [lmap c $b {{format %.3f [expr {{$c * $um}}]}}] {{ }}]\\t$why"
  }}
}}
close $fo
set t1 [::tcl::clock::milliseconds]
puts "MAGIC_DRC_MS [expr {{$t1 - $t0}}]"
# extraction of the hierarchical block
load {design}
select top cell
cd {so}
extract do local
extract all
ext2spice lvs
ext2spice -o {so}/{design}.ext.spice
puts "MAGIC_EXT_MS [expr {{[::tcl::clock::milliseconds] - $t1}}]"
{pex_tcl}quit -noprompt
"""
    open(f"{so}/magic.tcl", "w").write(tcl)
    run("magic drc(full) + extraction",
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, f"{so}/magic.tcl"], f"{work}/logs/magic.log", cwd=so)
    if pex:
        open(f"{so}/pex/extract.tcl", "w").write(
            f"set ::gds {so}/pex/{design}_flat.gds\nset ::top {design}_flat\n"
            f"source {REPO}/scripts/signoff/extract.tcl\nquit -noprompt\n")
        run("magic extraction of the flat block (C; R and C)",
            ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, f"{so}/pex/extract.tcl"],
            f"{work}/logs/magic_pex.log", cwd=f"{so}/pex")
    txt = open(f"{work}/logs/magic.log", errors="replace").read()
    for k, lab in (("MAGIC_DRC_MS", "  (magic drc part)"), ("MAGIC_EXT_MS", "  (magic extraction part)")):
        m = re.search(k + r" (\d+)", txt)
        if m:
            log(f"    {lab}: {int(m.group(1)) / 1000:.1f} s")
    count, rules = read_magic_drc(f"{so}/magic_drc.txt")
    cats = [f"{n}\t{why}" for n, why in rules]
    return count, cats, os.path.isfile(f"{so}/{design}.ext.spice")


def klayout_drc(work, design, gds, nproc):
    """The kit deck on gds with nproc threads: (item count, {category: count}), read whole
    (reports.read_lyrdb); a report KLayout did not write whole, or a run that logged an ERROR,
    raises UnreadableReport."""
    rpt = f"{work}/signoff/klayout_drc.lyrdb"
    if os.path.exists(rpt):
        os.remove(rpt)
    run("klayout drc (sky130A_mr, feol+beol+offgrid)",
        ["klayout", "-b", "-r", KLAYOUT_DECK, "-rd", f"input={gds}", "-rd", f"top_cell={design}",
         "-rd", f"report={rpt}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={nproc}"],
        f"{work}/logs/klayout_drc.log")
    logged = open(f"{work}/logs/klayout_drc.log", errors="replace").read()
    error = re.search(r"^ERROR.*$", logged, re.M)
    if error:
        raise UnreadableReport("klayout", rpt, f"the run logged {error.group(0)!r} (logs/klayout_drc.log)")
    return read_lyrdb(rpt)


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


def netgen_lvs(work, design, cdls):
    """LVS of the extracted block against OpenROAD's powered netlist; kit cells from the kit
    SPICE, ours from {name: cdl}. Returns (unique match, summary line), from a report read whole
    (reports.read_netgen; one that is not raises UnreadableReport)."""
    so = f"{work}/signoff"
    ours = []
    for name, cdl in cdls.items():
        out = f"{so}/ref_{name}.spice"
        cdl_to_spice(cdl, out)
        ours.append(out)
    script = f"""
set c1 [readnet spice {so}/{design}.ext.spice]
set c2 [readnet spice {KIT_SPICE}]
""" + "".join(f"readnet spice {o} $c2\n" for o in ours) + f"""
readnet verilog {so}/top_pwr.v $c2
lvs "$c1 {design}" "$c2 {design}" {NETGEN_SETUP} {so}/lvs.txt -json
"""
    open(f"{so}/lvs.tcl", "w").write(script)
    run("netgen lvs", ["netgen", "-batch", "source", f"{so}/lvs.tcl"], f"{work}/logs/netgen.log", cwd=so)
    ok, summary = read_netgen(f"{so}/lvs.txt", design)
    txt = open(f"{so}/lvs.txt", errors="replace").read()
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
    # where: the layout's side of netgen's NET and DEVICE mismatch listings (`Net: <name> |...`)
    unmatched = [m.group(1) for m in re.finditer(r"^(?:Net|Instance):\s+(\S+)", txt, re.M)]
    # and the reference's nets and instances the layout has none for (`(no matching net) |Net: <name>`)
    only_ref = [m.group(1) for m in re.finditer(
        r"^\(no matching (?:net|instance)\)\s*\|\s*(?:Net|Instance):\s+(\S+)", txt, re.M)]
    for title, names in (("unmatched", unmatched), ("no layout match for", only_ref)):
        if not ok and names:
            shown = list(dict.fromkeys(names))
            summary += f" | {title}: " + ", ".join(shown[:8]) + (f" and {len(shown) - 8} more" if len(shown) > 8 else "")
    return ok, summary


def route_and_sign_off(work, design, cfg, nproc, cdls, pex=False):
    """ORFS, then router DRC and sign_off of its results. Returns (checks, results folder, GDS
    written); each check is (name, ok, detail)."""
    ok, why = orfs(work, design, cfg, nproc)
    res = orfs_results(work, design)
    errs = orfs_errors(work)
    if not os.path.isfile(f"{res}/6_final.gds"):
        return [("orfs", False, (why + "; " if why else "no 6_final.gds; ") + "; ".join(errs[:3]))], res, False
    checks = [("orfs", not errs, f"6_final.gds written; {len(errs)} ERROR lines" + (": " + errs[0] if errs else "")),
              orfs_route_drc(work, design)]
    return checks + sign_off(work, design, res, nproc, cdls, pex), res, True


def sign_off(work, design, res, nproc, cdls, pex=False):
    """Sign-off of a routed block, the ORFS results folder res (its 6_final.gds and 6_final.odb):
    Magic drc(full), the kit KLayout deck, netgen LVS (our cells' CDLs in cdls) against the
    powered netlist OpenROAD writes from 6_final.odb (work/signoff/top_pwr.v). Returns the three
    checks."""
    gds = f"{res}/6_final.gds"
    checks = []
    count, cats, ext_ok = magic(work, design, gds, pex)
    checks.append(drc_check("magic drc(full)", count, "; ".join(cats[:6])))
    kcount, kcats = klayout_drc(work, design, gds, nproc)
    checks.append(drc_check("klayout drc", kcount, ", ".join(f"{k}:{v}" for k, v in sorted(kcats.items()))))
    if powered_netlist(work, res) and ext_ok:
        lok, lsum = netgen_lvs(work, design, cdls)
    else:
        lok, lsum = None, "no extraction or no powered netlist (logs/magic.log, logs/write_pwr.log)"
    checks.append(("netgen lvs", lok, lsum))
    return checks


def sta(work, res, design, libs, title):
    """OpenSTA on the routed block (6_final.v, .sdc and the SPEF from OpenRCX) with the kit's tt library
    and our `libs`, its report (headed `==== <design>: OpenSTA, <title> ====`) written to
    work/timing.rpt; the check cannot run without the report or its wns line."""
    so = f"{work}/signoff"
    reads = "".join(f"read_liberty {lib}\n" for lib in [KIT_LIB] + list(libs))
    tcl = f"""
{reads}read_verilog {res}/6_final.v
link_design {design}
read_sdc {res}/6_final.sdc
read_spef {res}/6_final.spef
puts "==== {design}: OpenSTA, {title} ===="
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
    m = re.search(r"^==== %s:.*?^==== end ====$" % re.escape(design), txt, re.M | re.S)
    if not m:
        return ("opensta", None, "no report between the ==== lines in logs/sta.log")
    open(f"{work}/timing.rpt", "w").write(m.group(0) + "\n")
    wns = re.search(r"^wns\s+(?:max\s+)?([-\d.]+)", m.group(0), re.M)
    if not wns:
        return ("opensta", None, "no `wns` line in logs/sta.log")
    errs = [l for l in txt.splitlines() if l.startswith("Error") or "[ERROR" in l]
    unconstrained = "No paths found" in txt
    ok = not errs and not unconstrained and float(wns.group(1)) >= 0
    return ("opensta", ok, f"wns {wns.group(1)}" + ("; " + errs[0] if errs else "") +
            ("; No paths found (unconstrained)" if unconstrained else ""))


def drc_check(name, count, categories):
    """A DRC check from the error count of a report read whole."""
    return (name, count == 0, f"{count} errors" + (f"; {categories}" if categories else ""))


def passed(checks):
    """Every check ran and passed (and there is at least one)."""
    return bool(checks) and all(o is True for _, o, _ in checks)



def committed_copy(pairs, checks, refresh):
    """The check of a block's committed reports, pairs of (committed file, fresh file under build/).
    Without refresh, every pair is compared within the stated tolerances (compare_reports.py).
    With refresh, the fresh files replace the committed ones, only if every other check passed."""
    name = "committed report"
    if refresh:
        if not passed(checks):
            return (name, None, "not refreshed: the run did not pass")
        for committed, fresh in pairs:
            os.makedirs(os.path.dirname(committed), exist_ok=True)
            shutil.copyfile(fresh, committed)
        return (name, True, "refreshed " + ", ".join(os.path.relpath(c, REPO) for c, _ in pairs))
    problems = [p for c, f in pairs for p in compare(c, f)]
    for p in problems:
        log("  committed report differs: " + p)
    return (name, not problems, f"{len(pairs)} files within tolerance of the committed copies" if not problems else
            f"{len(problems)} differences, first: {problems[0]}")


def log_times_and_checks(t_all, checks):
    """Stage times (ORFS broken into its stages) and the check lines (ok, FAIL, or MISS for a
    check whose input is missing); returns the total seconds."""
    log("")
    log("stage times:")
    for stage, dt in TIMES:
        log(f"  {dt:7.1f} s  {stage}")
        if stage.startswith("orfs make"):
            for sst, sdt in ORFS_STAGES:
                log(f"  {sdt:7.1f} s  {sst}")
    total = time.time() - t_all
    log(f"  {total:7.1f} s  total")
    log("")
    for n, o, d in checks:
        log(f"  {'ok  ' if o else 'FAIL' if o is False else 'MISS'} {n:18s} {d}")
    return total
