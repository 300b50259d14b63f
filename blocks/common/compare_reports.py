#!/usr/bin/env python3
"""Compare a block flow's fresh report (written under build/) with its committed copy under
blocks/, number by number, with a stated tolerance per kind of number:

- a count (a number printed without a decimal point: vectors, mismatches, violations, bits) must
  match exactly;
- a time or an energy (a decimal followed by ps, ns or fJ) and every decimal of an OpenSTA report
  (a `.rpt` file: delays, slews and arrival times in ns, capacitances in pF) may differ by
  RELATIVE of the committed value, plus one unit in its last printed digit (rounding);
- a percentage (a decimal followed by %) is the difference of two such figures, so it may differ
  by PERCENT_POINTS, plus one unit in its last printed digit;
- any other decimal (an area in um^2 from the LEF, a supply in V) must match exactly.
All text around the numbers must match exactly, and so must the number of lines.

Why these tolerances. Measured run-to-run noise: none. Every 4-bit chain report (ripple4_fa_1,
ripple4_fa28_1, ripple4_fa16_1: report.txt and both timing_*.rpt) and the allcells timing.rpt came
out byte for byte the same as the committed copies, rerun with ORFS NUM_CORES and KLayout thr at 1
and at 2, and with OR_SEED stated (ripple4_fa28_1's 6_final.def too). So the tolerance only has to
absorb what one machine cannot show (another CPU's floating point), and must stay under the
smallest deliberate change on record: the simulation step 50 ps -> 20 ps moved ripple4_fa_1's
CIN -> COUT by 0.6 % and its energy by 0.4 % (blocks/chains/flow.py). RELATIVE is 0.2 %.

Usage: compare_reports.py COMMITTED FRESH [COMMITTED FRESH ...]; exit 0 when every pair agrees,
1 with one line per difference naming the committed file, its line and both values.
"""
import os
import re
import sys

RELATIVE = 0.002
PERCENT_POINTS = 2 * RELATIVE * 100
TOLERANT_UNITS = ("ps", "ns", "fJ")
NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.(\d+))?(?![\w.])")
UNIT = re.compile(r"\s*(%|[A-Za-z]+(?:\^\d)?)")


def numbers_and_text(line):
    """(the line with every number replaced by #, [(number as printed, unit after it)])."""
    found = []
    for m in NUMBER.finditer(line):
        u = UNIT.match(line, m.end())
        found.append((m.group(0), u.group(1) if u else ""))
    return NUMBER.sub("#", line), found


def allowed(printed, unit, sta_report):
    """The largest difference from this committed number, and its kind (named in a message)."""
    if "." not in printed:
        return 0.0, "a count: exact"
    last_digit = 10.0 ** -len(printed.split(".")[1])
    if unit == "%":
        return PERCENT_POINTS + last_digit, f"a percentage: {PERCENT_POINTS:g} points"
    if sta_report or unit in TOLERANT_UNITS:
        return RELATIVE * abs(float(printed)) + last_digit, f"a time, energy or OpenSTA figure: {RELATIVE * 100:g} %"
    return 0.0, f"a fixed figure ({unit or 'no unit'}): exact"


def compare(committed_path, fresh_path):
    """Differences between the two files, one message each ([] when they agree)."""
    if not os.path.isfile(committed_path):
        return [f"{committed_path}: no committed copy (make blocks-refresh writes it from a passing run)"]
    if not os.path.isfile(fresh_path):
        return [f"{fresh_path}: this run wrote no report to compare with {committed_path}"]
    old = open(committed_path).read().splitlines()
    new = open(fresh_path).read().splitlines()
    sta_report = committed_path.endswith(".rpt")
    problems = []
    for no, (a, b) in enumerate(zip(old, new), 1):
        text_a, nums_a = numbers_and_text(a)
        text_b, nums_b = numbers_and_text(b)
        if text_a != text_b:
            problems.append(f"{committed_path}:{no}: text differs: committed {a.strip()!r}, this run "
                            f"({fresh_path}) {b.strip()!r}")
            continue
        for (pa, unit), (pb, _) in zip(nums_a, nums_b):
            limit, kind = allowed(pa, unit, sta_report)
            # the margin keeps binary rounding of the printed decimals from deciding
            if abs(float(pa) - float(pb)) > limit + 1e-9 * max(1.0, abs(float(pa))):
                problems.append(f"{committed_path}:{no}: committed {pa}, this run {pb} ({fresh_path}); "
                                f"{kind}, at most {limit:.4g} off: {a.strip()!r}")
    if len(old) != len(new):
        problems.append(f"{committed_path}: {len(old)} lines, this run ({fresh_path}) {len(new)}")
    return problems


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        sys.exit("usage: compare_reports.py COMMITTED FRESH [COMMITTED FRESH ...]")
    problems = [p for a, b in zip(argv[::2], argv[1::2]) for p in compare(a, b)]
    for p in problems:
        print(p)
    verdict = f"{len(problems)} differences" if problems else "within tolerance"
    print(f"{len(argv) // 2} report(s) compared: {verdict}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
