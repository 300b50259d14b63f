# DELIBERATE TEST BUG (a planted fault, tests/faults/faults.toml: domains-vddl-short).
# Breaks: the routed domains block's GDS: the VDDL strap (met2) is tied to the VPWR rail (met1) under
# it by a met2 riser from the rail up to the strap and a via1 with a met1 pad on the rail, at the
# first x (1 um right of the rail's left end, then in 0.46 um steps) where no met2 but the strap lies
# within 0.3 um left or right of the riser. Magic drc(full) and the kit deck report 0 errors on the
# result: only the connectivity is wrong, VDDL and VPWR are one net.
# Must be caught by: netgen lvs (domains sign-off of the given GDS), netgen naming VDDL, the net the
# layout no longer has on its own.
# Target: work/orfs/results/sky130hd/domains/base/6_final.gds
# usage: python domains_vddl_short.py GDS (changes GDS in place; the KLayout Python module)
import sys

import klayout.db as kdb

MET1, VIA1, MET2, MET2_PIN = (68, 20), (68, 44), (69, 20), (69, 5)


def main(path):
    ly = kdb.Layout()
    ly.read(path)
    tops = ly.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: {len(tops)} top cells, want one")
    top = tops[0]
    um = lambda v: round(v / ly.dbu)  # noqa: E731
    met1, via1, met2, pin = (ly.layer(*l) for l in (MET1, VIA1, MET2, MET2_PIN))
    # the strap: the block's own met2 that holds the VDDL pin label (the block pin at the die's edge)
    labels = [s.text.trans.disp for s in top.shapes(pin).each() if s.is_text() and s.text.string == "VDDL"]
    own_met2 = kdb.Region(top.shapes(met2)).merged()
    straps = [p.bbox() for p in own_met2.each() if labels and p.bbox().contains(labels[0])]
    if not straps or straps[0].width() < 10 * straps[0].height():
        sys.exit(f"{path}: no horizontal met2 strap under a VDDL label on {MET2_PIN}")
    strap = straps[0]
    # the VPWR rail: the middle rail of the double row the strap runs over, i.e. the vertical middle
    # of a double-height (gatelabs__) cell placed under the strap
    rows = [i.bbox() for i in top.each_inst() if i.cell.name.startswith("gatelabs__")
            and i.bbox().bottom < strap.bottom and strap.top < i.bbox().top]
    if not rows:
        sys.exit(f"{path}: no gatelabs__ cell under the VDDL strap")
    cy = rows[0].center().y
    rails = [p.bbox() for p in kdb.Region(top.shapes(met1)).merged().each()
             if p.bbox().bottom < cy < p.bbox().top and p.bbox().width() > strap.width() / 2]
    if not rails:
        sys.exit(f"{path}: no met1 rail at y {cy * ly.dbu:.2f} um under the VDDL strap")
    rail = rails[0]
    occupied = kdb.Region(top.begin_shapes_rec(met2)).merged()
    for k in range(400):
        x = rail.left + um(1.0 + k * 0.46)
        riser = kdb.Box(x - um(0.15), cy - um(0.165), x + um(0.15), strap.top)
        clear = riser.enlarged(um(0.3), 0)
        beside = occupied & kdb.Region(clear)
        # only the strap itself may touch the riser
        if (beside - kdb.Region(kdb.Box(clear.left, strap.bottom, clear.right, strap.top))).is_empty():
            break
    else:
        sys.exit(f"{path}: no free spot on met2 beside the VDDL strap")
    top.shapes(met2).insert(riser)
    top.shapes(via1).insert(kdb.Box(x - um(0.075), cy - um(0.075), x + um(0.075), cy + um(0.075)))
    top.shapes(met1).insert(kdb.Box(x - um(0.16), cy - um(0.16), x + um(0.16), cy + um(0.16)))
    ly.write(path)
    print(f"{path}: met2 riser x {(x - um(0.15)) * ly.dbu:.2f}-{(x + um(0.15)) * ly.dbu:.2f} um from the VPWR "
          f"rail (y {cy * ly.dbu:.2f}) up to the VDDL strap (y {strap.bottom * ly.dbu:.2f}-{strap.top * ly.dbu:.2f}),"
          " via1 and met1 pad on the rail")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python domains_vddl_short.py GDS")
    main(sys.argv[1])
