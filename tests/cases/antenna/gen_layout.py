# ==============================================================================
# gen_layout.py : minimum gates with Metal1 runs for the antenna tests
# ==============================================================================
# $PYTHON_EXE gen_layout.py OUT CELL RUN [RUN ...]
# Draws one sg13_lv_nmos-like gate of 0.15 um x 0.13 um a RUN, 4 um apart
# upwards, each with a poly pad, a contact and a Metal1 pad that carries a
# Metal1 run of RUN um rightwards. The source and drain carry no contact,
# so the gate has no diode. Prints each gate's centre and its Metal1 area
# over its gate area.
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)

# ------------------------------------------------------------------------------
# Gate, in nm about its centre
# ------------------------------------------------------------------------------
SHAPES = {
    ACTIV:   [(-400, -75, 400, 75)],
    GATPOLY: [(-65, -255, 65, 375), (-150, 375, 150, 675)],
    CONT:    [(-80, 445, 80, 605)],
    METAL1:  [(-130, 395, 130, 655)],
}
RUN_WIDTH = 200
RUN_BOTTOM = 425
PITCH = 4000


def fail(message):
    sys.stderr.write(f"gen_layout.py: {message}\n")
    sys.exit(1)


if len(sys.argv) < 4:
    fail("usage: gen_layout.py OUT CELL RUN [RUN ...]")
out, name = sys.argv[1:3]
try:
    runs = [int(round(float(run) * 1000)) for run in sys.argv[3:]]
except ValueError:
    runs = [-1]
if min(runs) < 0:
    fail(f"run lengths must be numbers of um, 0 or more: {sys.argv[3:]}")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
index = {pair: layout.layer(*pair) for pair in SHAPES}

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------
for number, run in enumerate(runs):
    y = number * PITCH
    shift = db.Trans(0, y)
    for pair, boxes in SHAPES.items():
        for box in boxes:
            top.shapes(index[pair]).insert(db.Box(*box).transformed(shift))
    if run > 0:
        top.shapes(index[METAL1]).insert(db.Box(130, RUN_BOTTOM + y, 130 + run, RUN_BOTTOM + RUN_WIDTH + y))

    window = db.Region(db.Box(-1000, y - 1000, run + 1000, y + 1000))
    gate = (db.Region(top.begin_shapes_rec(index[GATPOLY])) & db.Region(top.begin_shapes_rec(index[ACTIV])) & window).area()
    metal = (db.Region(top.begin_shapes_rec(index[METAL1])).merged() & window).area()
    print(f"gate {number + 1} at (0.00, {y / 1000:.2f}) um: ratio {metal / gate:.1f}")

layout.write(out)
