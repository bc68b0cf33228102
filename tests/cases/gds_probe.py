# ==============================================================================
# gds_probe.py : small GDS files and layer facts for the tests
# ==============================================================================
# klayout -zz -r gds_probe.py -rd mode=make -rd out=FILE -rd gap=UM
#   two rppd bodies of 0.5 um x 5 um with 0.43 um poly heads, whose poly lies
#   gap + 0.36 um apart, so that blocks grown by 0.18 um leave the given gap
# klayout -zz -r gds_probe.py -rd mode=facts -rd gds=FILE
#   prints the EXTBlock shape count and whether it covers the rppd poly by
#   0.18 um; with -rd bare=OUT, writes a copy without EXTBlock to OUT
# klayout -zz -r gds_probe.py -rd mode=stray -rd gds=FILE -rd out=FILE
#   a copy with one box on layer 99/0, which no primitive draws
import sys

import pya


def fail(message):
    sys.stderr.write(f"gds_probe.py: {message}\n")
    sys.exit(1)


mode = globals().get("mode")
if mode == "make":
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    body = layout.layer(128, 0)
    poly = layout.layer(5, 0)
    step = 500 + 360 + int(round(float(globals()["gap"]) * 1000))
    for x in (0, step):
        top.shapes(body).insert(pya.Box(x, 0, x + 500, 5000))
        top.shapes(poly).insert(pya.Box(x, -430, x + 500, 0))
        top.shapes(poly).insert(pya.Box(x, 5000, x + 500, 5430))
    layout.write(globals()["out"])
elif mode == "facts":
    layout = pya.Layout()
    layout.read(globals()["gds"])
    top = layout.top_cells()[0]

    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        return pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))

    bodies = region(128, 0)
    block = region(111, 0).merged()
    needed = (bodies + region(5, 0).interacting(bodies)).merged().sized(180)
    print(f"blocks {block.count()} covered {int((needed - block).is_empty())}")
    if globals().get("bare"):
        index = layout.find_layer(111, 0)
        if index is not None:
            layout.clear_layer(index)
        layout.write(globals()["bare"])
elif mode == "stray":
    layout = pya.Layout()
    layout.read(globals()["gds"])
    top = layout.top_cells()[0]
    top.shapes(layout.layer(99, 0)).insert(pya.Box(0, 0, 1000, 1000))
    layout.write(globals()["out"])
else:
    fail("give -rd mode=make, facts or stray")
