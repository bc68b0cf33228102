# ==============================================================================
# extblock.py : add EXTBlock round rppd resistors, for klayout -zz
# ==============================================================================
# Magic writes an rppd without EXTBlock (111/0), and without it the GDS holds
# no resistor for extraction. The block covers each resistor's poly, heads
# included, by 0.18 um (Rppd.d), and gaps under 0.31 um (EXTB.b) are closed.
# Each GDS is rewritten in place, and one without PolyRes is left as it is.
import os
import sys

import pya

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18
SPACE_UM = 0.31


# KLayout turns sys.exit("text") into status 0, so failures exit with 1.
def fail(message):
    sys.stderr.write(f"extblock.py: {message}\n")
    sys.exit(1)


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return pya.Region()
    return pya.Region(cell.shapes(index))


# Magic reads a resistor only with its block in the same cell, so each cell
# gets the block of its own bodies.
def add_block(path):
    if not os.path.isfile(path):
        fail(f"no GDS at {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"{path} is not a readable GDS: {error}")
    if len(layout.top_cells()) != 1:
        fail(f"{path} holds {len(layout.top_cells())} top cells, not one")

    grow = int(round(ENCLOSURE_UM / layout.dbu))
    close = int(round(SPACE_UM / 2 / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = region(layout, cell, POLYRES)
        if bodies.is_empty():
            continue
        heads = region(layout, cell, GATPOLY).interacting(bodies)
        block = (bodies + heads).merged().sized(grow).sized(close).sized(-close)
        block = (block + region(layout, cell, EXTBLOCK)).merged()
        target = layout.layer(*EXTBLOCK)
        cell.shapes(target).clear()
        cell.shapes(target).insert(block)
        count += bodies.count()
    if count:
        layout.write(path)
    return count


# given by -rd, one or more paths apart by spaces
paths = (globals().get("gds") or "").split()
if not paths:
    fail("give -rd gds='FILE ...'")
for path in paths:
    count = add_block(path)
    if count:
        print(f"extblock.py: {path}: EXTBlock round {count} rppd bodies")
