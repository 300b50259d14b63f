#!/usr/bin/env python3
"""Where a characterization deck's time goes: ngspice's own counters for its first N transients.

    python3 scripts/charz/deck_stats.py <deck.sp> [N]

Copies the deck's first N transients (all with N = 0; default 100) into a scratch deck beside
it (`stats.sp`), ends it with `rusage all`, runs `ngspice -b` there (one thread, the deck
folder's .spiceinit) and prints one Markdown row: transients in the whole deck, those run, the
circuit equations (the matrix size), accepted time points per transient, Newton iterations per
time point, and the analysis time with the shares of device loading, matrix factoring and
solving. Fails, naming the deck, when ngspice does not print a counter.
"""
import re
import subprocess
import sys
from pathlib import Path


def main():
    deck = Path(sys.argv[1])
    n = int(sys.argv[2]) if len(sys.argv) > 2 else 100
    lines = deck.read_text().split("\n")
    control = lines.index(".control")
    head, body = lines[: control + 1], lines[control + 1 :]
    sims, cur = [], []
    for line in body:
        if line in ("rusage", ".endc", ".end"):
            continue
        cur.append(line)
        if line == "destroy all":
            sims.append(cur)
            cur = []
    total = sum(1 for s in sims for l in s if l.startswith("tran "))
    chosen = sims[:n] if n > 0 else sims
    run = sum(1 for s in chosen for l in s if l.startswith("tran "))
    out = head + [l for s in chosen for l in s] + ["rusage all", ".endc", ".end"]
    scratch = deck.parent / "stats.sp"
    scratch.write_text("\n".join(out) + "\n")
    text = subprocess.run(["ngspice", "-b", scratch.name], cwd=deck.parent, capture_output=True, text=True).stdout

    def counter(name):
        m = re.search(rf"^{re.escape(name)}\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not m:
            sys.exit(f"{deck}: ngspice printed no '{name}'")
        return float(m.group(1))

    eq = counter("Circuit Equations")
    points = counter("Accepted timepoints")
    iters = counter("Transient iterations")
    tpoints = counter("Transient timepoints")
    analysis = counter("Transient analysis time")
    load, factor, solve = (counter(f"Transient {k} time") for k in ("load", "factor", "solve"))
    share = lambda v: f"{100 * v / analysis:.0f} %"
    print(f"| {deck.parent.name} | {total} | {run} | {eq:.0f} | {points / max(run, 1):.0f} | "
          f"{iters / tpoints:.2f} | {analysis:.2f} | {share(load)} | {share(factor)} | {share(solve)} |")


if __name__ == "__main__":
    main()
