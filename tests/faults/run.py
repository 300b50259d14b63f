#!/usr/bin/env python3
"""Planted faults of the block flows, run as tests (tests/faults/faults.toml).

A fault is a file in tests/faults/: a unified diff, or a Python script (run with the project's
Python, which has KLayout's module, for a layout; a plain edit of a routed DEF). Its
first line says it is a deliberate test bug; a line `# Must be caught by: <check>` names the check
that must catch it, as the list does. The flows themselves plant nothing: they judge what they are
given.

One run (a `[[run]]` of faults.toml) holds the faults that share one flow invocation:
 1. Its inputs (`inputs`: folders of the repository, e.g. cells, build/cells, build/lib) are
    mirrored into build/faults/<run>/root as a tree of links to the repository's files; `from`
    (optional) names the work folder of a finished flow run whose files the faults may target
    (`work/...` paths), mirrored the same way; that run must have passed (its summary.json says
    `"pass": true`), or its outputs prove nothing.
 2. Each fault of the run is applied to that copy: a file it changes is first copied (the link
    replaced, so the repository's file is never touched), then a diff is applied with
    `patch --fuzz=0` (it must apply exactly), or a script is run as `python <script> <file>`.
 3. The flow runs on the copy: `<command>` with `{root}`, `{work}`, `{nproc}`, `{given}` (the copy of `from`), `{repo}` and `{python}` filled in
    (paths under build/faults/<run>/). A flow that could not run to a verdict (exit 3, no
    summary) fails the run.
 4. Each fault's check must have failed (`"ok": false` in the summary the run names), its detail
    holding the fault's `place`; a check that did not run, or passed, fails the run.

usage: run.py RUN_ID... [--nproc N] [--faults LIST]   |   run.py --list
Last line: RESULT: PASS|FAIL; exit 0 on PASS, 1 on FAIL, 2 on a bad list or fault file.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
LIST = os.path.join(HERE, "faults.toml")
HEADER = "# DELIBERATE TEST BUG"


class ListError(Exception):
    """The list or a fault file is wrong: no run can say anything."""


def log(msg):
    print(msg, flush=True)


def read_list(path=LIST):
    """(runs by id, faults) of faults.toml, every field checked; ListError names what is wrong."""
    try:
        data = tomllib.load(open(path, "rb"))
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ListError(f"{path}: {e}")
    runs = {}
    for k, r in enumerate(data.get("run", [])):
        for key in ("id", "command", "inputs"):
            if key not in r:
                raise ListError(f"{path}: [[run]] #{k + 1} has no `{key}`")
        if r["id"] in runs:
            raise ListError(f"{path}: two runs named {r['id']}")
        runs[r["id"]] = r
    faults = []
    for k, f in enumerate(data.get("fault", [])):
        for key in ("id", "run", "file", "check", "summary", "place", "breaks"):
            if key not in f:
                raise ListError(f"{path}: [[fault]] #{k + 1} ({f.get('id', '?')}) has no `{key}`")
        if f["run"] not in runs:
            raise ListError(f"{path}: fault {f['id']} names run {f['run']}, which the list lacks")
        if any(g["id"] == f["id"] for g in faults):
            raise ListError(f"{path}: two faults named {f['id']}")
        faults.append(f)
    for r in runs.values():
        if not any(f["run"] == r["id"] for f in faults):
            raise ListError(f"{path}: run {r['id']} holds no fault")
    return runs, faults


def fault_header(path, check):
    """The targets a fault file names (`# Target: <path>` for a script; a diff's `+++ b/<path>`
    lines), after checking its header: first line a deliberate test bug, and `# Must be caught by:
    <check>` as the list says."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise ListError(f"{path}: {e}")
    if not lines or not lines[0].startswith(HEADER):
        raise ListError(f"{path}:1: a fault's first line starts `{HEADER}`")
    caught = [l.split(":", 1)[1].strip() for l in lines if l.startswith("# Must be caught by:")]
    if not caught or not caught[0].startswith(check):
        raise ListError(f"{path}: no `# Must be caught by: {check}` line (the list's check)")
    if path.endswith(".diff"):
        targets = [l[4:].split("\t")[0].strip() for l in lines if l.startswith("+++ ")]
        targets = [t[2:] if t.startswith("b/") else t for t in targets]
    elif path.endswith(".py"):
        targets = [l.split(":", 1)[1].strip() for l in lines if l.startswith("# Target:")]
    else:
        raise ListError(f"{path}: a fault is a .diff or a .py (KLayout) script")
    if not targets:
        raise ListError(f"{path}: names no file it changes (`+++ b/<path>` or `# Target: <path>`)")
    return targets


def mirror(src, dst):
    """dst as a tree of folders and links to src's files."""
    if not os.path.isdir(src):
        raise ListError(f"input {src} is not a folder (build it first: make cells libs, or the run in `from`)")
    for folder, dirs, files in os.walk(src):
        out = os.path.join(dst, os.path.relpath(folder, src))
        os.makedirs(out, exist_ok=True)
        for f in files:
            os.symlink(os.path.join(folder, f), os.path.join(out, f))


def own_copy(path):
    """Replace the link at path by a copy of its file (the repository's file stays as it is)."""
    if not os.path.lexists(path):
        raise ListError(f"{path}: a fault targets a file the copy does not hold")
    if os.path.islink(path):
        real = os.path.realpath(path)
        os.unlink(path)
        shutil.copyfile(real, path)


def apply_fault(fault, root, python):
    """Apply one fault to the copy at root; returns what was done, for the log."""
    path = os.path.join(HERE, fault["file"])
    targets = fault_header(path, fault["check"])
    for t in targets:
        own_copy(os.path.join(root, t))
    if path.endswith(".diff"):
        run = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "--forward", "--no-backup-if-mismatch",
                              "-d", root, "-i", path], capture_output=True, text=True)
    else:
        run = subprocess.run([python, path] + [os.path.join(root, t) for t in targets],
                             capture_output=True, text=True)
    out = (run.stdout + run.stderr).strip()
    if run.returncode != 0:
        raise ListError(f"{path}: did not apply (exit {run.returncode}): {out[-600:]}")
    return f"{fault['file']} -> {', '.join(targets)}: {out.splitlines()[-1] if out else 'applied'}"


def judge(fault, work):
    """(ok, line) of one fault: its check failed in the summary, naming its place."""
    summary = os.path.join(work, fault["summary"])
    try:
        checks = json.load(open(summary))["checks"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        return False, f"{fault['id']}: no readable summary {summary}: {e}"
    found = [c for c in checks if c.get("check") == fault["check"]]
    if not found:
        return False, f"{fault['id']}: check `{fault['check']}` did not run ({summary})"
    c = found[0]
    if c.get("ok") is not False:
        return False, f"{fault['id']}: NOT caught: `{fault['check']}` is {c.get('ok')}: {c.get('detail')}"
    if fault["place"] not in str(c.get("detail")):
        return False, f"{fault['id']}: `{fault['check']}` failed but does not name `{fault['place']}`: {c.get('detail')}"
    return True, f"{fault['id']}: caught by `{fault['check']}`: {c.get('detail')}"


def run_one(run, faults, nproc, python):
    base = os.path.join(REPO, "build", "faults", run["id"])
    if os.path.isdir(base):
        shutil.rmtree(base)
    root, work = os.path.join(base, "root"), os.path.join(base, "work")
    for folder in run["inputs"]:
        mirror(os.path.join(REPO, folder), os.path.join(root, folder))
    given = ""
    if "from" in run:
        finished = os.path.join(REPO, run["from"])
        try:
            passed = json.load(open(os.path.join(finished, "summary.json"))).get("pass") is True
        except (OSError, ValueError, AttributeError) as e:
            raise ListError(f"run {run['id']}: `from` {finished} has no readable summary.json ({e}): run that flow first")
        if not passed:
            raise ListError(f"run {run['id']}: `from` {finished} did not pass: a fault in its outputs proves nothing")
        given = os.path.join(root, "work")
        mirror(finished, given)
    mine = [f for f in faults if f["run"] == run["id"]]
    for f in mine:
        log(f"  PLANTED {f['id']} ({f['breaks']}): {apply_fault(f, root, python)}")
    args = [a.format(root=root, work=work, nproc=nproc, given=given, repo=REPO, python=python)
            for a in run["command"]]
    log(f"  running: {' '.join(args)}")
    t = time.time()
    flow = subprocess.run(args, cwd=REPO, capture_output=True, text=True)
    os.makedirs(work, exist_ok=True)
    open(os.path.join(base, "flow.log"), "w").write(flow.stdout + flow.stderr)
    log(f"  flow exit {flow.returncode} in {time.time() - t:.0f} s (log {base}/flow.log); its last line: "
        f"{(flow.stdout.strip().splitlines() or [''])[-1]}")
    results = [judge(f, work) for f in mine]
    if flow.returncode != 1:
        results.append((False, f"the flow exited {flow.returncode}, not 1 (FAIL): a planted fault must make it fail"
                              " with a verdict"))
    for ok, line in results:
        log(f"  {'ok  ' if ok else 'FAIL'} {line}")
    return all(ok for ok, _ in results)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("runs", nargs="*")
    ap.add_argument("--list", action="store_true", help="print the runs and their faults")
    ap.add_argument("--nproc", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--faults", default=LIST, help="the list (default tests/faults/faults.toml)")
    a = ap.parse_args()
    python = os.path.join(REPO, ".venv", "bin", "python")
    if not os.access(python, os.X_OK):
        python = sys.executable
    try:
        runs, faults = read_list(a.faults)
        for f in faults:
            fault_header(os.path.join(HERE, f["file"]), f["check"])
        if a.list:
            for r in runs.values():
                log(f"{r['id']}: " + ", ".join(f["id"] for f in faults if f["run"] == r["id"]))
            return 0
        unknown = [r for r in a.runs if r not in runs]
        if unknown or not a.runs:
            raise ListError(f"runs {unknown or '(none given)'}; the list has {', '.join(runs)}")
        missed = []
        for rid in a.runs:
            log(f"== planted faults, run {rid}")
            if not run_one(runs[rid], faults, a.nproc, python):
                missed.append(rid)
    except ListError as e:
        log(f"error: {e}")
        log("RESULT: FAIL (the list or a fault file is wrong)")
        return 2
    if missed:
        log(f"RESULT: FAIL (runs {' '.join(missed)} of {' '.join(a.runs)}: a planted fault NOT caught, "
            "or its flow did not reach a verdict; the lines above name which)")
        return 1
    log(f"RESULT: PASS (runs {' '.join(a.runs)}: every planted fault caught by its check)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
