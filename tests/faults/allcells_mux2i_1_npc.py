# DELIBERATE TEST BUG (a planted fault, tests/faults/faults.toml: allcells-npc-mux2i_1).
# Breaks: mux2i_1's full-width NPC band (95/20, y 0.975-1.345 um, the band the abutment template
# puts at both side edges) moved 0.2 um up to y 1.175-1.545 um, where it sat before the template
# rule, in the GDS the allcells block merges. Beside neighbours that draw the band at 0.975-1.345
# um the bands meet over y 1.175-1.345 um only: 0.17 um across each joint, under npc.1's 0.27 um.
# Must be caught by: klayout drc (the kit deck's npc.1, min. NPC width 0.27 um, its markers counted
# with group 0 of the abutted run, the group holding mux2i_1).
# Target: build/cells/mux2i_1/mux2i_1.gds
"""Run as `python allcells_mux2i_1_npc.py <mux2i_1.gds>`: changes the file in place, prints one line."""
import sys

import klayout.db as kdb

TOP, NPC, SHIFT_UM = "gatelabs__mux2i_1", (95, 20), 0.2

path = sys.argv[1]
ly = kdb.Layout()
ly.read(path)
cell = ly.cell(TOP)
if cell is None:
    sys.exit(f"{path}: no cell {TOP}")
# the cell's frame: prBoundary (235/4)
frame_layer = ly.find_layer(235, 4)
if frame_layer is None or cell.bbox_per_layer(frame_layer).empty():
    sys.exit(f"{path}: {TOP} has no prBoundary (235/4)")
frame = cell.bbox_per_layer(frame_layer)
npc = ly.find_layer(*NPC)
moved = []
for shape in list(cell.shapes(npc).each()) if npc is not None else []:
    box = shape.bbox()
    if box.left <= frame.left and box.right >= frame.right:
        shape.transform(kdb.Trans(0, round(SHIFT_UM / ly.dbu)))
        moved.append(shape.bbox())
if len(moved) != 1:
    sys.exit(f"{path}: {len(moved)} full-width NPC bands in {TOP}, want 1")
ly.write(path)
b = moved[0]
print(f"{path}: {TOP}'s full-width NPC band moved {SHIFT_UM} um up, now y {b.bottom * ly.dbu:.3f}-{b.top * ly.dbu:.3f} um")
