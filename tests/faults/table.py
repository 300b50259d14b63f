#!/usr/bin/env python3
"""Prints the list of planted faults (tests/faults/faults.toml) as Markdown tables, for
docs/signoff.md: one table per section. With --results LOG (the output of a CI run, or of
tests/faults/run.py), each block fault gets the line run.py printed for it there; a fault the
log does not mention says so.

usage: table.py [--results LOG]
"""
import argparse
import os
import re
import sys
import tomllib

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--results", help="a log holding run.py's `ok`/`FAIL` lines")
    a = ap.parse_args()
    data = tomllib.load(open(os.path.join(HERE, "faults.toml"), "rb"))
    results = {}
    if a.results:
        for line in open(a.results, errors="replace"):
            m = re.match(r"\s+(ok|FAIL)\s+(\S+): (.*)", line)
            if m:
                # run.py's own words: `caught by ...` or `NOT caught: ...`, `did not run`, ...
                results[m.group(2)] = m.group(3).strip()
    marks = lambda e: " ".join(x for x in (f"spec {e['spec']}" if e.get("spec") else "",
                                          e.get("damage", "")) if x) or "-"
    print("Block faults (tests/faults/run.py):\n")
    print("| fault | run | breaks | check | spec / damage | last result |")
    print("|---|---|---|---|---|---|")
    for f in data.get("fault", []):
        res = results.get(f["id"], "not in the log") if a.results else "-"
        print(f"| {f['id']} | {f['run']} | {cell(f['breaks'])} | {f['check']} | {marks(f)} | {cell(res)} |")
    print("\nFaults the integration tests plant (tests/integration):\n")
    print("| test | breaks | designs | check | spec / damage |")
    print("|---|---|---|---|---|")
    for t in data.get("test", []):
        designs = "every cell" if t["designs"] == ["*"] else ", ".join(t["designs"])
        print(f"| {t['test']} | {cell(t['breaks'])} | {designs} | {cell(t['check'])} | {marks(t)} |")
    print("\nFaulty grader cases (tests/cases/<lab>/cases.toml, run by grade_cases):\n")
    print("| lab | case | check | spec / damage |")
    print("|---|---|---|---|")
    for g in data.get("grader", []):
        print(f"| {g['lab']} | {g['case']} | {g['check']} | {marks(g)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
