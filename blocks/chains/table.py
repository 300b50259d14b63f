#!/usr/bin/env python3
"""The tables of docs/m2_chains.md from the last runs of blocks/chains/flow.py
(build/blocks/chains/ripple<bits>_chains/<chain>/summary.json): the chain table (area, CIN -> COUT at 4 and 8 bits,
delay per bit, energy per addition, per cell of chains.txt) and OpenSTA against the post-route
simulation. Prints them; with --write replaces the parts of each document between the markers
(docs/m2.md carries the chain table too; src/adderbench/report.rs writes its markers)."""
import argparse
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.dont_write_bytecode = True  # no __pycache__ beside the sources: runs write only under build/
sys.path.insert(0, HERE)
from flow import block_name, chain_work, read_chain_list  # noqa: E402

MARKERS = {"chain": ("<!-- chain table: begin (blocks/chains/table.py) -->", "<!-- chain table: end -->"),
           "sta": ("<!-- sta table: begin (blocks/chains/table.py) -->", "<!-- sta table: end -->")}


def summary(cell, bits, buffer):
    path = f"{chain_work(cell, bits, buffer)}/summary.json"
    if not os.path.isfile(path):
        return None
    s = json.load(open(path))
    return s if all(c["ok"] for c in s["checks"]) else None


def worst(sim):
    """The slower CIN -> COUT edge, ps (a ripple adder waits for it)."""
    d = sim["delay_ps"]
    return max(d["rise"], d["fall"])


def table(chains):
    cells = list(dict.fromkeys((c, buf) for c, _, buf in chains))
    rows = ["| cell | corner | area 4 / 8 bits (um^2, cells) | CIN->COUT 4 bits (ps) | CIN->COUT 8 bits (ps) "
            "| per bit (ps) | energy per addition 4 / 8 bits (fJ) | OpenSTA CIN->COUT 4 / 8 bits (ps) |",
            "|---|---|---|---|---|---|---|---|"]
    for cell, buf in cells:
        s4, s8 = summary(cell, 4, buf), summary(cell, 8, buf)
        label = cell + (f" + {buf[0]} every {buf[1]} bits" if buf else "")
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
            rows.append(f"| {label} | {corner} | {area} | {d4} | {d8} | {per} | {en} | {sta} |")
    return "\n".join(rows) + "\n"


def sta_table(chains):
    """OpenSTA against the post-route simulation, CIN -> COUT per block, corner and edge."""
    rows = ["| block | corner | edge | ngspice RC | ngspice C only | OpenSTA | OpenSTA vs RC sim |",
            "|---|---|---|---|---|---|---|"]
    for cell, bits, buf in chains:
        s = summary(cell, bits, buf)
        for corner in ("tt", "ss"):
            sim = s and s.get(f"sim_{corner}")
            if not sim:
                continue
            for e in ("rise", "fall"):
                m, c, t = sim["delay_ps"][e], sim["c_only_delay_ps"][e], sim["sta_ps"][e]
                rows.append(f"| {block_name(cell, bits, buf)} | {corner} | {e} | {m:.0f} | {c:.0f} | {t:.0f} | "
                            f"{(t - m) / m * 100:+.1f} % |")
    return "\n".join(rows) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--list", default=f"{HERE}/chains.txt")
    ap.add_argument("--write", metavar="DOC", action="append",
                    help="replace the tables between their markers in DOC (repeatable): docs/m2_chains.md holds "
                         "both tables, docs/m2.md (written by make adders) the chain table")
    a = ap.parse_args()
    chains = read_chain_list(a.list)
    tables = {"chain": table(chains), "sta": sta_table(chains)}
    if not a.write:
        print("\n".join(tables.values()), end="")
        return 0
    # n/a in a written table only for a width chains.txt does not list, never for a block not run
    unrun = [block_name(*c) for c in chains if summary(*c) is None]
    if unrun:
        sys.exit("no passing run (build/blocks/chains/ripple<bits>_chains/<chain>/summary.json) of " + ", ".join(unrun) +
                 ": nothing written")
    for doc in a.write:
        text = open(doc).read()
        found = [k for k, (begin, end) in MARKERS.items() if begin in text and end in text]
        if not found:
            sys.exit(f"{doc}: none of the table markers " + ", ".join(b for b, _ in MARKERS.values()))
        for key in found:
            begin, end = MARKERS[key]
            head, rest = text.split(begin, 1)
            text = head + begin + "\n" + tables[key] + end + rest.split(end, 1)[1]
        open(doc, "w").write(text)
        print(f"{', '.join(found)} table{'s' if len(found) > 1 else ''} written into {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
