# ==============================================================================
# structure.py : guard rings, rows and dummies of drawn cells and blocks
# ==============================================================================
# klayout -zz -r checks/structure.py -rd cells=CELLS.json -rd gds="A.gds B.gds"
#     -rd block=BLOCK.gds -rd record=BLOCK.json
# CELLS.json maps each cell name to its primitive and parameters, as
# checks/cells_json.tcl writes them from the cell file. Each GDS is named
# after its cell. A block's record is its drawing record as cells_json.tcl
# -block writes it; the primitives, the block or both may be given. Every
# failure is printed as "CELL: RULE at (x, y) um: ...", and any failure, or a
# GDS, cell or record that cannot be read, exits with 1.
import json
import os
import sys

import pya

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)
POLYRES = (128, 0)
MIM = (36, 0)

# Every layer the library draws, with Magic's text layers; any other fails.
KNOWN = {
    (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (10, 0), (10, 25), (14, 0),
    (19, 0), (28, 0), (29, 0), (30, 0), (30, 25), (31, 0), (36, 0), (49, 0),
    (50, 0), (50, 25), (66, 0), (67, 0), (67, 25), (111, 0), (125, 0),
    (126, 0), (126, 25), (128, 0), (129, 0), (52, 0),
}

DEFAULTS = {
    "pair": {"rows": 1, "dummies": 2},
    "mirror2": {"rows": 1, "dummies": 2},
    "mirror3": {"rows": 1, "dummies": 2},
    "rpair": {"dummies": 1},
    "cpair": {"dummies": 1},
}


# A group of a block is reported at its place in the block, by offset.
class Cell:
    def __init__(self, name, layout, top, offset=None):
        self.name = name
        self.layout = layout
        self.top = top
        self.offset = offset or pya.Vector()
        self.failures = []

    def region(self, pair):
        index = self.layout.find_layer(*pair)
        if index is None:
            return pya.Region()
        return pya.Region(self.top.begin_shapes_rec(index)).merged()

    def fail(self, rule, box, message):
        box = box.moved(self.offset)
        x = (box.left + box.right) / 2 * self.layout.dbu
        y = (box.bottom + box.top) / 2 * self.layout.dbu
        self.failures.append(f"{self.name}: {rule} at ({x:.2f}, {y:.2f}) um: {message}")


def number(params, key, primitive):
    value = params.get(key, DEFAULTS[primitive].get(key))
    if value is None:
        raise ValueError(f"parameter {key} is missing")
    return int(value)


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------
# The ring is the active polygon with a hole that holds every device; its
# kind is P+ (pSD, no n-well) or N+ (no pSD, in the n-well).
def check_ring(cell, devices, candidates, kind):
    psd = cell.region(PSD)
    nwell = cell.region(NWELL)
    label = "P+" if kind == "p" else "N+"
    whole = devices.bbox()
    closed = []
    for polygon in candidates.each():
        if polygon.holes() == 0:
            continue
        inside = pya.Region(pya.Polygon(list(polygon.each_point_hull()))) - pya.Region(polygon)
        if (devices - inside).is_empty():
            closed.append(polygon)
    if not closed:
        around = [p for p in candidates.each() if whole.inside(p.bbox())]
        if around:
            cell.fail("guard ring", around[0].bbox(), f"the {label} ring round the devices is open")
        else:
            cell.fail("guard ring", whole, f"no {label} ring encloses the devices")
        return None
    ring = pya.Region(closed[0])
    is_p = (ring - psd).is_empty() and (ring & nwell).is_empty()
    is_n = (ring & psd).is_empty() and (ring - nwell).is_empty()
    if (kind == "p" and not is_p) or (kind == "n" and not is_n):
        found = "P+" if is_p else "N+" if is_n else "of no single kind"
        cell.fail("guard ring", closed[0].bbox(), f"the ring is {found}, the devices need {label}")
    return ring


# ------------------------------------------------------------------------------
# MOS rows
# ------------------------------------------------------------------------------
# A finger is tied when its gate poly reaches, through a poly contact and
# Metal1, a diffusion contact of the rows: the dummies and the tied units.
def check_mos(cell, primitive, params):
    activ = cell.region(ACTIV)
    poly = cell.region(GATPOLY)
    cont = cell.region(CONT)
    metal1 = cell.region(METAL1)
    rows = activ.interacting(poly)
    others = activ - rows
    kind = "n" if params["type"] == "pmos" else "p"
    if rows.is_empty():
        cell.fail("rows", cell.top.bbox(), "no MOS active region")
        return
    ring = check_ring(cell, rows, others, kind)
    stray = others - ring if ring is not None else pya.Region()
    for polygon in stray.each():
        cell.fail("unclassified", polygon.bbox(), "an active region that is neither a row nor the ring")

    row_contacts = cont & rows
    tied_poly = pya.Region()
    for polygon in poly.each():
        piece = pya.Region(polygon)
        contacts = (cont & piece) - activ
        straps = metal1.interacting(contacts)
        if not straps.interacting(row_contacts).is_empty():
            tied_poly.insert(polygon)

    expected_rows = number(params, "rows", primitive)
    dummies = number(params, "dummies", primitive)
    # A row is the active of one band of y; with separate sources it is an
    # island a unit.
    bands = {}
    for polygon in rows.each():
        box = polygon.bbox()
        bands.setdefault((box.bottom, box.top), pya.Region()).insert(polygon)
    row_list = [bands[key] for key in sorted(bands)]
    if len(row_list) != expected_rows:
        cell.fail("rows", rows.bbox(), f"{len(row_list)} device rows, {expected_rows} drawn")

    # A pair's units a row round up, the spare cells of four and six rows
    # being tied units.
    if primitive == "pair":
        active = 2 * int(params["fingers"])
        per_row = 2 * -(-int(params["fingers"]) // expected_rows) + 2 * dummies
    else:
        active = 2 * sum(int(count) for count in params["units"])
        per_row = None
    untied_total = 0
    counts = []
    for index, row in enumerate(row_list, start=1):
        gates = sorted((row & poly).each(), key=lambda p: p.bbox().left)
        tied = [(pya.Region(gate) - tied_poly).is_empty() for gate in gates]
        untied_total += tied.count(False)
        counts.append(len(gates))
        if per_row is not None and len(gates) != per_row:
            cell.fail("fingers", row.bbox(), f"row {index} holds {len(gates)} gate fingers, {per_row} drawn")
        for end, ordered in (("left", tied), ("right", tied[::-1])):
            leading = 0
            while leading < len(ordered) and ordered[leading]:
                leading += 1
            if leading < dummies:
                place = gates[0].bbox() if end == "left" else gates[-1].bbox()
                cell.fail("dummy fingers", place,
                          f"row {index} {end} end holds {leading} dummy fingers, {dummies} declared")
    if per_row is None and len(set(counts)) > 1:
        cell.fail("fingers", rows.bbox(), f"rows hold {counts} gate fingers, not one count")
    if untied_total != active:
        cell.fail("fingers", rows.bbox(), f"{untied_total} active gate fingers, {active} drawn")


# ------------------------------------------------------------------------------
# Passive pairs
# ------------------------------------------------------------------------------
def check_passive(cell, primitive, params):
    activ = cell.region(ACTIV)
    dummies = number(params, "dummies", primitive)
    if primitive == "rpair":
        devices = cell.region(POLYRES)
        what = "rppd segments"
    else:
        devices = cell.region(MIM)
        what = "MIM units"
    if devices.is_empty():
        cell.fail("units", cell.top.bbox(), f"no {what}")
        return
    found = devices.count()
    if primitive == "rpair":
        # One row in common centroid: a single odd count takes the centre,
        # and two odd counts leave it to a dummy segment.
        counts = [int(count) for count in params["segments"]]
        odd = sum(count % 2 for count in counts)
        expected = sum(counts) + (1 if odd == 2 else 0) + 2 * dummies
        if found != expected:
            cell.fail("units", devices.bbox(), f"{found} {what}, {expected} drawn")
    else:
        # a full grid of units, whose dummy ring leaves the rows asked
        xs = {polygon.bbox().center().x for polygon in devices.each()}
        ys = {polygon.bbox().center().y for polygon in devices.each()}
        rows = int(params.get("rows", 1 if int(params["units"]) % 2 else 2))
        inner = (len(xs) - 2 * dummies) * (len(ys) - 2 * dummies)
        if found != len(xs) * len(ys) or len(ys) - 2 * dummies != rows or inner < 2 * int(params["units"]):
            cell.fail("units", devices.bbox(),
                      f"{found} {what} in {len(ys)} rows of {len(xs)}, not a full grid of {rows} rows "
                      f"and {2 * int(params['units'])} units inside {dummies} ring of dummies")
    ring = check_ring(cell, devices, activ, "p")
    stray = activ - ring if ring is not None else pya.Region()
    for polygon in stray.each():
        cell.fail("unclassified", polygon.bbox(), "an active region that is not the ring")


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
def judge(cell, primitive, params):
    for index in cell.layout.layer_indexes():
        info = cell.layout.get_info(index)
        box = cell.top.bbox_per_layer(index)
        if (info.layer, info.datatype) not in KNOWN and not box.empty():
            cell.fail("unclassified", box, f"shapes on layer {info.layer}/{info.datatype}")
    try:
        if primitive in ("pair", "mirror2", "mirror3"):
            check_mos(cell, primitive, params)
        elif primitive in ("rpair", "cpair"):
            check_passive(cell, primitive, params)
        else:
            return [f"{cell.name}: cells: no structure rules for primitive {primitive}"]
    except Exception as error:
        return [f"{cell.name}: cells: the cell cannot be judged ({type(error).__name__}: {error})"]
    return cell.failures


def read_gds(name, path):
    if not os.path.isfile(path):
        return None, f"{name}: gds: no GDS at {path}"
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        return None, f"{name}: gds: {path} is not a readable GDS ({error})"
    return layout, None


def check(path, cells):
    name = os.path.splitext(os.path.basename(path))[0]
    if name not in cells:
        return [f"{name}: cells: no parameters for {name} in the cell file"]
    layout, failure = read_gds(name, path)
    if failure:
        return [failure]
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        return [f"{name}: gds: {path} holds top cells {[top.name for top in tops]}, not {name}"]
    return judge(Cell(name, layout, tops[0]), cells[name]["primitive"], cells[name]["params"])


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
# The record is in nm, so the GDS must be too. Every group of a block is
# centred on its axis but those named here; fdamp_rd sits beside fdamp_rs.
RECORD_DBU = 0.001
OFF_AXIS = {"fdamp": {"fdamp_m5m8", "fdamp_rd"}}
AXIS_NM = 5
LANE_HALF_NM = 150


def um(value):
    return f"{value / 1000:.3f}"


def whole(value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{value!r} is not a whole number of nm")
    return value


def read_record(path):
    with open(path) as handle:
        record = json.load(handle)
    instances = []
    for entry in record["instances"]:
        instance = {"name": str(entry["name"]), "cell": str(entry["cell"]), "x": whole(entry["x"]),
                    "y": whole(entry["y"]), "primitive": str(entry["primitive"]),
                    "params": dict(entry["params"]), "box": [whole(value) for value in entry["box"]]}
        if len(instance["box"]) != 4:
            raise ValueError(f"the box of {instance['name']} holds {len(instance['box'])} numbers")
        instances.append(instance)
    cells = [entry["cell"] for entry in instances]
    if len(set(cells)) != len(cells):
        raise ValueError("an instance cell is recorded more than once")
    lanes = []
    for net, x, y1, y2 in record["lanes"]:
        if whole(y2) <= whole(y1):
            raise ValueError(f"the {net} lane at x {x} runs from {y1} to {y2}")
        lanes.append((str(net), whole(x), y1, y2))
    twins = [(str(first), str(second)) for first, second in record["twins"]]
    return str(record["name"]), whole(record["axis"]), instances, lanes, twins


def check_place(report, instance, origin, axis, centred):
    trans = instance.cplx_trans
    box = instance.bbox()
    if trans.is_mirror() or trans.angle != 0 or trans.mag != 1:
        how = "mirrored" if trans.is_mirror() else "rotated" if trans.angle != 0 else "scaled"
        code = " ".join(str(trans).split()[:2])
        report.fail("placement", box, f"placed {how} ({code}), not unrotated and unmirrored")
    if trans.disp != origin:
        report.fail("placement", box, f"placed at ({um(trans.disp.x)}, {um(trans.disp.y)}) um, "
                                      f"recorded at ({um(origin.x)}, {um(origin.y)}) um")
    centre = (box.left + box.right) / 2
    if centred and abs(centre - axis) > AXIS_NM:
        report.fail("axis", box, f"bbox centre at x {um(centre)} um lies {um(centre - axis)} um "
                                 f"off the axis at x {um(axis)} um")


# Each recorded instance is placed once, unrotated, where the record has it,
# and its cell is judged alone, so that a neighbour never lends it a ring.
def check_block(path, record_path):
    name = os.path.splitext(os.path.basename(path))[0]
    try:
        recorded, axis, instances, lanes, twins = read_record(record_path)
    except (OSError, ValueError, KeyError, TypeError) as error:
        return [f"{name}: record: {record_path} cannot be read ({type(error).__name__}: {error})"]
    if recorded != name:
        return [f"{name}: record: {record_path} records {recorded}, not {name}"]
    layout, failure = read_gds(name, path)
    if failure:
        return [failure]
    if abs(layout.dbu - RECORD_DBU) > 1e-9:
        return [f"{name}: gds: {path} has a database unit of {layout.dbu} um, not {RECORD_DBU} um"]
    tops = {top.name: top for top in layout.top_cells()}
    if name not in tops:
        return [f"{name}: gds: {path} holds top cells {sorted(tops)}, not {name}"]
    failures = []
    if len(tops) > 1:
        failures.append(f"{name}: gds: {path} holds top cells {sorted(set(tops) - {name})} beside {name}")
    block = Cell(name, layout, tops[name])
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        own = pya.Region(block.top.shapes(index))
        if (info.layer, info.datatype) not in KNOWN and not own.is_empty():
            block.fail("unclassified", own.bbox(), f"shapes on layer {info.layer}/{info.datatype}")

    # instances
    placed = {}
    for instance in block.top.each_inst():
        placed.setdefault(instance.cell.name, []).append(instance)
    for cell_name in sorted(set(placed) - {entry["cell"] for entry in instances}):
        block.fail("instance", placed[cell_name][0].bbox(), f"{cell_name} is placed but not in the record")
    for entry in instances:
        report = Cell(entry["name"], layout, block.top)
        origin = pya.Vector(entry["x"], entry["y"])
        found = placed.get(entry["cell"], [])
        count = sum(instance.cell_inst.size() for instance in found)
        if count != 1:
            report.fail("instance", pya.Box(*entry["box"]),
                        f"{count} instances of {entry['cell']} in {name}, not one")
        else:
            check_place(report, found[0], origin, axis, entry["name"] not in OFF_AXIS.get(name, set()))
        failures.extend(report.failures)
        cell = layout.cell(entry["cell"])
        if cell is None:
            failures.append(f"{entry['name']}: gds: no cell {entry['cell']} in {path}")
            continue
        failures.extend(judge(Cell(entry["name"], layout, cell, origin), entry["primitive"], entry["params"]))

    # lanes, on the top cell's own Metal3
    index = layout.find_layer(*METAL3)
    metal3 = pya.Region() if index is None else pya.Region(block.top.shapes(index)).merged()
    for net, x, y1, y2 in lanes:
        wire = pya.Box(x - LANE_HALF_NM, y1, x + LANE_HALF_NM, y2)
        if not (pya.Region(wire) - metal3).is_empty():
            block.fail("lanes", wire, f"the {net} lane at x {um(x)} um is not drawn on Metal3 "
                                      f"from y {um(y1)} to {um(y2)} um")

    # twin lanes, mirror images about the axis
    for first, second in twins:
        for net, twin in ((first, second), (second, first)):
            own = [lane for lane in lanes if lane[0] == net]
            images = {lane[1:] for lane in lanes if lane[0] == twin}
            if not own:
                block.fail("twins", block.top.bbox(), f"{net}, the twin of {twin}, has no lane")
            for _, x, y1, y2 in own:
                if (2 * axis - x, y1, y2) not in images:
                    block.fail("twins", pya.Box(x - LANE_HALF_NM, y1, x + LANE_HALF_NM, y2),
                               f"the {net} lane at x {um(x)} um from y {um(y1)} to {um(y2)} um "
                               f"has no {twin} lane at x {um(2 * axis - x)} um over the same heights")
    return failures + block.failures


def main():
    cells_path = globals().get("cells")
    paths = (globals().get("gds") or "").split()
    block_path = globals().get("block")
    record_path = globals().get("record")
    if (not paths and not block_path) or (paths and not cells_path) or bool(block_path) != bool(record_path):
        sys.stderr.write("structure.py: give -rd cells=FILE -rd gds='FILE ...', "
                         "-rd block=FILE -rd record=FILE, or both\n")
        sys.exit(1)
    cells = {}
    if paths:
        try:
            with open(cells_path) as handle:
                cells = json.load(handle)
        except (OSError, ValueError) as error:
            sys.stderr.write(f"structure.py: cannot read {cells_path}: {error}\n")
            sys.exit(1)
    failures = []
    for path in paths:
        found = check(path, cells)
        failures.extend(found)
        status = "FAIL" if found else "pass"
        print(f"{status}  {os.path.splitext(os.path.basename(path))[0]}")
    judged = f"{len(paths)} cells"
    if block_path:
        found = check_block(block_path, record_path)
        failures.extend(found)
        status = "FAIL" if found else "pass"
        print(f"{status}  {os.path.splitext(os.path.basename(block_path))[0]}")
        judged += ", 1 block"
    for failure in failures:
        print(failure)
    print(f"structure: {judged}, {len(failures)} failures")
    # KLayout turns sys.exit("text") into status 0
    sys.exit(1 if failures else 0)


main()
