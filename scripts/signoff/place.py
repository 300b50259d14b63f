"""Place a cell for sign-off in context: `tap` mode builds tap | CELL | tap, `array`
mode builds two rows (the second flipped to share a rail), each
tap | C | C | tap | C | M | tap | M | C | tap (M = mirrored), so every abutment
(right-left, right-right, left-left) is checked while no cell is more than one cell
width from a tap (latch-up rules LU.2/LU.3 also hold for wide cells).
Multi-height cells get a tap on every kit row they span. `kitrows` mode puts
tap | CELL | tap between a single-height row of kit cells below (flipped, sharing the
cell's bottom rail) and one above (sharing its top rail), so the cell's top and bottom
edges meet the kit's wells, implants and NPC.

usage: place.py MODE CELL_GDS TOP KIT_GDS OUT_GDS
prints: SIGNOFF_RESULT {"top": ..., "width_um": ..., "height_um": ..., "kit_rows": ...}
"""
import sys

import klayout.db as db

from cellframe import KIT_ROW_HEIGHT, copy_into, emit, fail, load_top, require_frame, trans

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
# Kit cells for the rows above and below, in turn, then fill cells for the remainder.
KIT_ROW_CELLS = ["inv_1", "nand2_1", "nor2_1", "buf_1", "a21oi_1", "xor2_1", "mux2_1", "dfxtp_1"]
FILLS = ["fill_8", "fill_4", "fill_2", "fill_1"]


def place_row(top, cell, cell_box, tap, tap_box, kit_rows, y0, row_flip, sequence):
    """One placement row from y0, `sequence` being a list of 'tap', 'cell', 'mirror'."""
    x = 0
    for item in sequence:
        if item == "tap":
            # A tap per kit row; odd kit rows are flipped in the row's own frame.
            for k in range(kit_rows):
                y = y0 + (kit_rows - 1 - k) * KIT_ROW_HEIGHT if row_flip else y0 + k * KIT_ROW_HEIGHT
                flip = (k % 2 == 1) != row_flip
                top.insert(db.CellInstArray(tap.cell_index(), trans(x, y, tap_box, flip, False)))
            x += tap_box.width()
        else:
            t = trans(x, y0, cell_box, row_flip, item == "mirror")
            top.insert(db.CellInstArray(cell.cell_index(), t))
            x += cell_box.width()


def kit_row(out, kit, top, y0, flip, width, tap, tap_box):
    """A single-height row from y0: tap, kit cells in turn, fills, tap; `width` wide."""
    def place(name, x):
        full = "sky130_fd_sc_hd__" + name
        box = require_frame(kit, load_top_cell(kit, full))
        cell = out.cell(full) if out.has_cell(full) else copy_into(out, load_top_cell(kit, full), full)
        top.insert(db.CellInstArray(cell.cell_index(), trans(x, y0, box, flip, False)))

    def width_of(name):
        return require_frame(kit, load_top_cell(kit, "sky130_fd_sc_hd__" + name)).width()

    x = 0
    top.insert(db.CellInstArray(tap.cell_index(), trans(x, y0, tap_box, flip, False)))
    x += tap_box.width()
    end = width - tap_box.width()
    for name in KIT_ROW_CELLS + FILLS:
        w = width_of(name)
        while x + w <= end:
            place(name, x)
            x += w
            if name in KIT_ROW_CELLS:
                break
    if x != end:
        fail("kit row does not fill %d nm (reached %d)" % (end, x))
    top.insert(db.CellInstArray(tap.cell_index(), trans(x, y0, tap_box, flip, False)))


def load_top_cell(kit, name):
    if not kit.has_cell(name):
        fail("kit cell %s not in the kit GDS" % name)
    return kit.cell(name)


def main():
    if len(sys.argv) != 6 or sys.argv[1] not in ("tap", "array", "kitrows"):
        fail("usage: place.py tap|array|kitrows CELL_GDS TOP KIT_GDS OUT_GDS")
    mode, cell_gds, top_name, kit_gds, out_gds = sys.argv[1:]
    src, src_cell = load_top(cell_gds, top_name)
    kit, kit_tap = load_top(kit_gds, TAP)
    if abs(src.dbu - kit.dbu) > 1e-12:
        fail("database unit %g of %s differs from the kit's %g" % (src.dbu, cell_gds, kit.dbu))
    cell_box = require_frame(src, src_cell)
    if cell_box.height() % KIT_ROW_HEIGHT != 0:
        fail("cell height %d nm is not a multiple of the %d nm row" % (cell_box.height(), KIT_ROW_HEIGHT))
    kit_rows = cell_box.height() // KIT_ROW_HEIGHT

    out = db.Layout()
    out.dbu = src.dbu
    cell = copy_into(out, src_cell, top_name)
    tap = copy_into(out, kit_tap, TAP)
    tap_box = require_frame(kit, kit_tap)
    top = out.create_cell("%s_%s" % (top_name, mode))
    if mode == "tap":
        place_row(top, cell, cell_box, tap, tap_box, kit_rows, 0, False, ["tap", "cell", "tap"])
    elif mode == "kitrows":
        # Below: a flipped kit row whose top rail is the cell's bottom (ground) rail; above:
        # a kit row in its own orientation if the cell's top rail is ground (an even number
        # of kit rows), else flipped.
        width = 2 * tap_box.width() + cell_box.width()
        kit_row(out, kit, top, 0, True, width, tap, tap_box)
        place_row(top, cell, cell_box, tap, tap_box, kit_rows, KIT_ROW_HEIGHT, False, ["tap", "cell", "tap"])
        kit_row(out, kit, top, KIT_ROW_HEIGHT + cell_box.height(), kit_rows % 2 == 1, width, tap, tap_box)
    else:
        sequence = ["tap", "cell", "cell", "tap", "cell", "mirror", "tap", "mirror", "cell", "tap"]
        for row in range(2):
            place_row(top, cell, cell_box, tap, tap_box, kit_rows, row * cell_box.height(), row % 2 == 1, sequence)
    out.write(out_gds)
    emit({
        "top": top.name,
        "width_um": round(cell_box.width() * out.dbu, 4),
        "height_um": round(cell_box.height() * out.dbu, 4),
        "kit_rows": kit_rows,
    })


main()
