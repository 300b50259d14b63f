#!/usr/bin/env python3
"""The chain table of docs/m2_chains.md from the last runs of blocks/chains/flow.py
(build/blocks/chains/<block>/summary.json): area, CIN -> COUT at 4 and 8 bits, delay per bit,
energy per addition, per cell of chains.txt. Prints the table; with --write replaces the part
of the document between the table markers."""
import argparse
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from flow import REPO, block_name, read_chain_list  # noqa: E402

BEGIN, END = "<!-- chain table: begin (blocks/chains/table.py) -->", "<!-- chain table: end -->"


def summary(cell, bits):
    path = f"{REPO}/build/blocks/chains/{block_name(cell, bits)}/summary.json"
    if not os.path.isfile(path):
        return None
    s = json.load(open(path))
    return s if all(c["ok"] for c in s["checks"]) else None


def worst(sim):
    """The slower CIN -> COUT edge, ps (a ripple adder waits for it)."""
    d = sim["delay_ps"]
    return max(d["rise"], d["fall"])


def table(chains):
    cells = list(dict.fromkeys(c for c, _, _ in chains))
    rows = ["| cell | corner | area 4 / 8 bits (um^2, cells) | CIN->COUT 4 bits (ps) | CIN->COUT 8 bits (ps) "
            "| per bit (ps) | energy per addition 4 / 8 bits (fJ) | OpenSTA CIN->COUT 4 / 8 bits (ps) |",
            "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        s4, s8 = summary(cell, 4), summary(cell, 8)
        for corner in ("tt", "ss"):
            def get(s, f):
                return "n/a" if s is None or f"sim_{corner}" not in s else f(s)
            area = f"{get(s4, lambda s: '%.1f' % s['cell_area_um2'])} / {get(s8, lambda s: '%.1f' % s['cell_area_um2'])}"
            d4 = get(s4, lambda s: "%.0f" % worst(s[f"sim_{corner}"]))
            d8 = get(s8, lambda s: "%.0f" % worst(s[f"sim_{corner}"]))
            per = "n/a" if "n/a" in (d4, d8) else "%.0f" % ((worst(s8[f"sim_{corner}"]) - worst(s4[f"sim_{corner}"])) / 4)
            en = f"{get(s4, lambda s: '%.0f' % s[f'sim_{corner}']['energy_fj'])} / " \
                 f"{get(s8, lambda s: '%.0f' % s[f'sim_{corner}']['energy_fj'])}"
            sta = f"{get(s4, lambda s: '%.0f' % max(s[f'sim_{corner}']['sta_ps'].values()))} / " \
                  f"{get(s8, lambda s: '%.0f' % max(s[f'sim_{corner}']['sta_ps'].values()))}"
            rows.append(f"| {cell} | {corner} | {area} | {d4} | {d8} | {per} | {en} | {sta} |")
    return "\n".join(rows) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--list", default=f"{HERE}/chains.txt")
    ap.add_argument("--write", metavar="DOC", help="replace the table in DOC (e.g. docs/m2_chains.md)")
    a = ap.parse_args()
    t = table(read_chain_list(a.list))
    if not a.write:
        print(t, end="")
        return 0
    text = open(a.write).read()
    if BEGIN not in text or END not in text:
        sys.exit(f"{a.write}: no table markers {BEGIN} ... {END}")
    head, rest = text.split(BEGIN, 1)
    open(a.write, "w").write(head + BEGIN + "\n" + t + END + rest.split(END, 1)[1])
    print(f"table written into {a.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
