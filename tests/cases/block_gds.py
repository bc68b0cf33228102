# ==============================================================================
# block_gds.py : faulty copies of the drawn block for the tests
# ==============================================================================
# klayout -zz -r block_gds.py -rd gds=BLOCK.gds -rd out=FOLDER \
#     -rd variants="NAME MODE KEY=VALUE ...; NAME MODE ..."
# Each variant is a copy of BLOCK.gds with one fault, written to
# FOLDER/NAME/ under the block's own file name. The modes:
#   drop   cell=NAME            the top cell's instance of NAME deleted
#   twice  cell=NAME            a second instance of NAME on the first
#   move   cell=NAME dx=NM      the instance of NAME moved in x
#   mirror cell=NAME            the instance of NAME mirrored in place
#   ring   cell=NAME            NAME's own ring active and its contacts cut;
#          with parent=1 they are drawn in the top cell instead, in place
#   lane   x=NM y1=NM y2=NM dx=NM
#                               the top cell's Metal3 of that lane moved in x
import os
import sys

import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL3 = (30, 0)


def fail(message):
    sys.stderr.write(f"block_gds.py: {message}\n")
    sys.exit(1)


def instance_of(top, name):
    found = [instance for instance in top.each_inst() if instance.cell.name == name]
    if len(found) != 1:
        fail(f"{len(found)} instances of {name} in {top.name}")
    return found[0]


def replace(cell, index, region):
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def variant(path, mode, options):
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read the block: {error}")
    top = layout.top_cells()[0]
    if mode == "drop":
        instance_of(top, options["cell"]).delete()
    elif mode == "twice":
        top.insert(instance_of(top, options["cell"]).cell_inst)
    elif mode == "move":
        instance_of(top, options["cell"]).transform(pya.Trans(int(options["dx"]), 0))
    elif mode == "mirror":
        instance = instance_of(top, options["cell"])
        instance.trans = pya.Trans(pya.Trans.M90, instance.trans.disp)
    elif mode == "ring":
        cell = layout.cell(options["cell"])
        if cell is None:
            fail(f"no cell {options['cell']}")
        activ = layout.layer(*ACTIV)
        cont = layout.layer(*CONT)
        diffusion = pya.Region(cell.shapes(activ)).merged()
        ring = diffusion - diffusion.interacting(pya.Region(cell.shapes(layout.layer(*GATPOLY))))
        if ring.is_empty():
            fail(f"{cell.name} holds no ring active")
        contacts = pya.Region(cell.shapes(cont)) & ring
        replace(cell, activ, diffusion - ring)
        replace(cell, cont, pya.Region(cell.shapes(cont)) - contacts)
        if options.get("parent") == "1":
            offset = instance_of(top, cell.name).trans.disp
            top.shapes(activ).insert(ring.moved(offset))
            top.shapes(cont).insert(contacts.moved(offset))
    elif mode == "lane":
        x, y1, y2 = (int(options[key]) for key in ("x", "y1", "y2"))
        index = layout.layer(*METAL3)
        metal3 = pya.Region(top.shapes(index)).merged()
        wire = pya.Region(pya.Box(x - 150, y1, x + 150, y2))
        if not (wire - metal3).is_empty():
            fail(f"no Metal3 lane at x {x} from {y1} to {y2}")
        replace(top, index, (metal3 - wire) + wire.moved(int(options["dx"]), 0))
    else:
        fail(f"no mode {mode}: give drop, twice, move, mirror, ring or lane")
    return layout


path = globals().get("gds")
folder = globals().get("out")
specs = [spec.split() for spec in (globals().get("variants") or "").split(";") if spec.strip()]
if not path or not folder or not specs:
    fail("give -rd gds=FILE -rd out=FOLDER -rd variants='NAME MODE KEY=VALUE ...; ...'")
for name, mode, *pairs in specs:
    options = dict(pair.split("=", 1) for pair in pairs)
    os.makedirs(os.path.join(folder, name), exist_ok=True)
    variant(path, mode, options).write(os.path.join(folder, name, os.path.basename(path)))
