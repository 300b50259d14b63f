"""Plots of the M2 adder bench: delay, power and PDP against VDD, one PNG per temperature.

Usage: python plot.py docs/m2/sweep.csv docs/m2
Reads the tt rows of sweep.csv (written by `gatelabs adders`) and writes vdd_<temp>.png
(vdd_n40C.png, vdd_027C.png, vdd_125C.png): the top row delay, the cell supply's power and its
PDP; the bottom row the power drawn through the input pins, the total (supply + inputs) and its
PDP. Kit cells are dashed; a FAIL point is a red x where it has a value, and is left out of the
line. The axes are logarithmic: a value at or below zero (a supply-only figure at the noise of
the integration) is left out, and the panel says how many were.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

METRICS = [
    ("worst_delay_ps", "worst delay (ps)"),
    ("avg_power_uw", "power, cell supply only (uW)"),
    ("pdp_fj", "PDP, cell supply only (fJ)"),
    ("input_power_uw", "power drawn through the inputs (uW)"),
    ("total_power_uw", "power, total: supply + inputs (uW)"),
    ("total_pdp_fj", "PDP, total (fJ)"),
]
KIT_PREFIX = "sky130_fd_sc_hd__"


def temp_tag(t: float) -> str:
    t = round(t)
    return f"n{-t:02d}C" if t < 0 else f"{t:03d}C"


def label(cell: str) -> str:
    if cell.startswith(KIT_PREFIX):
        return cell[len(KIT_PREFIX):] + " (kit)"
    return cell.removeprefix("gatelabs__")


def main(csv_path: str, out_dir: str) -> None:
    with open(csv_path, newline="") as f:
        rows = [r for r in csv.DictReader(f) if r["corner"] == "tt"]
    cells = list(dict.fromkeys(r["cell"] for r in rows))
    temps = sorted({float(r["temp_c"]) for r in rows})
    for temp in temps:
        fig, grid = plt.subplots(2, 3, figsize=(13, 8.4))
        axes = list(grid.flat)
        for ax, (column, title) in zip(axes, METRICS):
            dropped = 0
            for cell in cells:
                mine = sorted(
                    (r for r in rows if r["cell"] == cell and float(r["temp_c"]) == temp),
                    key=lambda r: float(r["vdd"]),
                )
                values = [(r["status"] == "ok", float(r["vdd"]), float(r[column])) for r in mine if r[column]]
                dropped += sum(1 for _, _, v in values if v <= 0)
                ok = [(vdd, v) for good, vdd, v in values if good and v > 0]
                bad = [(vdd, v) for good, vdd, v in values if not good and v > 0]
                style = "--" if cell.startswith(KIT_PREFIX) else "-"
                if ok:
                    ax.plot(*zip(*ok), style, marker="o", markersize=3, label=label(cell))
                if bad:
                    ax.plot(*zip(*bad), "x", color="red", markersize=7)
            ax.set_xlabel("VDD (V)")
            ax.set_title(title + (f" ({dropped} points <= 0 left out)" if dropped else ""), fontsize=9)
            ax.set_yscale("log")
            ax.grid(True, which="both", alpha=0.3)
        axes[0].legend(fontsize=7)
        fig.suptitle(f"SKY130 tt, {temp:g} C, extracted (RC); red x: FAIL")
        fig.tight_layout()
        out = Path(out_dir) / f"vdd_{temp_tag(temp)}.png"
        fig.savefig(out, dpi=90, metadata={"Software": None})
        plt.close(fig)
        print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py SWEEP_CSV OUT_DIR")
    main(sys.argv[1], sys.argv[2])
