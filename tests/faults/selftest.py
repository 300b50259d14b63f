#!/usr/bin/env python3
"""The planted-fault harness's own gate (tests/faults/run.py), after the block flows ran: it must
refuse a garbled list, a fault file without its header and a `from` run that is missing, and must
report a fault that changes nothing as NOT caught, while the same run with its real fault passes.
The no-op fault is tests/faults/selftest_noop.py (its header says so). Lists are written under
build/faults/selftest/; the runs use the finished `blocks/allcells/run.sh abutted`.

usage: selftest.py    Last line: RESULT: PASS|FAIL; exit 0 on PASS.
"""
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
OUT = os.path.join(REPO, "build", "faults", "selftest")
RUN = "allcells-abutted-def"


def one_run(text, run_id):
    """The [[run]] `run_id` of the list text and its [[fault]] entries, as TOML text."""
    blocks = re.split(r"\n(?=\[\[)", text)
    keep = [b for b in blocks if b.startswith("[[run]]") and f'id = "{run_id}"' in b or
            b.startswith("[[fault]]") and f'run = "{run_id}"' in b]
    if len(keep) < 2:
        sys.exit(f"selftest: the list has no run {run_id} with a fault")
    return "\n".join(k.strip() + "\n" for k in keep)


def harness(list_text, name, runs):
    path = os.path.join(OUT, f"{name}.toml")
    open(path, "w").write(list_text)
    run = subprocess.run([sys.executable, os.path.join(HERE, "run.py"), "--faults", path] + runs,
                         capture_output=True, text=True, cwd=REPO)
    return run.returncode, run.stdout + run.stderr


def main():
    os.makedirs(OUT, exist_ok=True)
    text = open(os.path.join(HERE, "faults.toml")).read()
    base = one_run(text, RUN)
    noop = re.sub(r'file = "[^"]+"', 'file = "selftest_noop.py"', base)
    # the no-op fixture without its first line (the deliberate-test-bug line)
    headless = os.path.join(OUT, "headless.py")
    open(headless, "w").write("".join(open(os.path.join(HERE, "selftest_noop.py")).readlines()[1:]))
    cases = [
        # (name, list text, runs, exit status wanted, text the output must hold)
        ("real_fault", base, [RUN], 0, "caught by"),
        ("noop_fault", noop, [RUN], 1, "NOT caught"),
        ("garbled_list", base.replace("[[fault]]", "[[fault]", 1), ["--list"], 2, "faults"),
        ("no_header", re.sub(r'file = "[^"]+"', f'file = "{headless}"', base), [RUN], 2, "first line starts"),
        ("unknown_run", base, ["no-such-run"], 2, "no-such-run"),
        ("missing_from", base.replace('from = "build/blocks/allcells/abutted"', 'from = "build/blocks/allcells/none"'),
         [RUN], 2, "summary.json"),
    ]
    ok = True
    for name, list_text, runs, want, holds in cases:
        rc, out = harness(list_text, name, runs)
        good = rc == want and holds in out
        ok &= good
        last = (out.strip().splitlines() or [""])[-1]
        print(f"  {'ok  ' if good else 'FAIL'} {name}: exit {rc} (want {want}), {'holds' if holds in out else 'lacks'} `{holds}`: {last}")
    print(f"RESULT: {'PASS' if ok else 'FAIL'} (run.py's gate: {len(cases)} cases)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
