# ==============================================================================
# antenna.py : the kit's antenna deck on drawn layouts
# ==============================================================================
# $PYTHON_EXE checks/antenna.py [--runs DIR] [--deck RUN_DRC] A.gds B.gds ...
# Each GDS is named after its top cell and runs in DIR/CELL, which is emptied
# first. One line a cell gives its violations by rule, with the worst ratio
# and its place where the report holds them, and pass or fail. Any violation,
# or a cell that cannot be judged, exits with 1.
import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# ------------------------------------------------------------------------------
# Rules of the deck
# ------------------------------------------------------------------------------
# The deck outputs every category, violated or not, and puts each gate's
# cumulative ratio on its marker as a value tagged with the name below.
METALS = {
    "Metal1":    "m1_ratio",
    "Metal2":    "sum_m1_m2",
    "Metal3":    "sum_m1_m3",
    "Metal4":    "sum_m1_m4",
    "Metal5":    "sum_m1_m5",
    "TopMetal1": "sum_m1_tm1",
    "TopMetal2": "sum_m1_tm2",
}
VIAS = {
    "Via1":    "sum_v1",
    "Via2":    "sum_v1_v2",
    "Via3":    "sum_v1_v3",
    "Via4":    "sum_v1_v4",
    "TopVia1": "sum_v1_tv1",
    "TopVia2": "sum_v1_tv2",
}
RATIOS = {}
for level, tag in METALS.items():
    RATIOS[f"Ant.b_{level}"] = tag
    RATIOS[f"Ant.e_{level}"] = tag
for level, tag in VIAS.items():
    RATIOS[f"Ant.d_{level}"] = tag
    RATIOS[f"Ant.f_{level}"] = tag
RULES = {"Ant.a", "Ant.c", "Ant.g", "Ant.h", "Ant.i"} | set(RATIOS)

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
VIOLATED = "Violations were detected"
NAME = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.-]*$")
POINT = re.compile(r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")
VALUE = re.compile(r"^\[#(\w+)\] float: (\S+)$")


class Unjudged(Exception):
    pass


# ------------------------------------------------------------------------------
# Input layout
# ------------------------------------------------------------------------------
def read_gds(path, cell):
    if not os.path.isfile(path):
        raise Unjudged(f"no GDS at {path}")
    if os.path.getsize(path) == 0:
        raise Unjudged(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unjudged(f"{path} is not a readable GDS ({error})")
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise Unjudged(f"{path} holds top cells {tops}, not {cell}")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def child(element, tag, where):
    found = element.find(tag)
    if found is None:
        raise Unjudged(f"the report {where} holds no <{tag}>")
    return found


def category_names(element, prefix=""):
    names = []
    for category in element.findall("category"):
        name = prefix + (category.findtext("name") or "").strip()
        names.append(name)
        inner = category.find("categories")
        if inner is not None:
            names += category_names(inner, name + ".")
    return names


def place(text):
    points = [(float(x), float(y)) for x, y in POINT.findall(text)]
    if not points:
        raise Unjudged(f"the report holds a marker without coordinates: {text}")
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


def read_report(path, cell):
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise Unjudged(f"the report {path} cannot be parsed ({error})")
    if root.tag != "report-database":
        raise Unjudged(f"the report {path} is not a KLayout report database")
    top = (child(root, "top-cell", path).text or "").strip()
    if top != cell:
        raise Unjudged(f"the report {path} is of cell {top!r}, not {cell}")
    names = category_names(child(root, "categories", path))
    missing = sorted(RULES - set(names))
    if missing:
        raise Unjudged(f"the report {path} lacks the rules {' '.join(missing)}")

    markers = {}
    for item in child(root, "items", path).findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in names:
            raise Unjudged(f"the report {path} holds a marker of unknown rule {rule!r}")
        where = (item.findtext("cell") or "").strip()
        ratio = None
        location = None
        for value in child(item, "values", path).findall("value"):
            text = (value.text or "").strip()
            tagged = VALUE.match(text)
            if tagged:
                if tagged.group(1) == RATIOS.get(rule):
                    ratio = float(tagged.group(2))
            elif location is None and re.match(r"^(polygon|box|edge|edge-pair|path): ", text):
                location = place(text)
        if rule in RATIOS and ratio is None:
            raise Unjudged(f"the report {path} holds a marker of {rule} without its {RATIOS[rule]} value")
        markers.setdefault(rule, []).append((ratio, location, where))
    return markers


# The highest ratio is the worst; otherwise, and among equals, the lowest
# place, so that the line does not depend on the report's order.
def worst(entries, cell):
    def key(entry):
        ratio, location, _ = entry
        return (-(ratio or 0.0), location or (0.0, 0.0))
    ratio, location, where = sorted(entries, key=key)[0]
    parts = []
    if ratio is not None:
        parts.append(f"worst ratio {ratio:.1f}")
    if location is not None:
        parts.append(f"at ({location[0]:.2f}, {location[1]:.2f}) um")
        if where and where != cell:
            parts.append(f"in {where}")
    return " ".join(parts)


# ------------------------------------------------------------------------------
# One cell
# ------------------------------------------------------------------------------
def judge(path, cell, runs, deck):
    read_gds(path, cell)
    if not os.path.isfile(deck):
        raise Unjudged(f"no antenna deck at {deck}")

    folder = os.path.join(runs, cell)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    command = [sys.executable, deck, f"--path={os.path.abspath(path)}", f"--run_dir={os.path.abspath(folder)}",
               f"--topcell={cell}", "--antenna_only", "--mp=1", "--density_thr=1"]
    log = os.path.join(folder, "deck.out")
    with open(log, "w") as handle:
        status = subprocess.call(command, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        output = handle.read()

    # run_drc.py exits with 1 both on violations and on its own errors, so a
    # 1 is taken as a verdict only beside its violation message.
    reports = sorted(name for name in os.listdir(folder) if name.endswith(".lyrdb"))
    if status not in (0, 1) or (status == 1 and VIOLATED not in output):
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise Unjudged(f"the deck exited with {status}" + (f" ({tail})" if tail else " and printed nothing"))
    if len(reports) != 1:
        raise Unjudged(f"the deck wrote {len(reports)} reports in {folder}, not 1")
    markers = read_report(os.path.join(folder, reports[0]), cell)
    count = sum(len(entries) for entries in markers.values())
    if (count > 0) != (status == 1):
        raise Unjudged(f"the deck exited with {status} on a report of {count} violations")
    return markers


def line(cell, markers):
    count = sum(len(entries) for entries in markers.values())
    if count == 0:
        return f"{cell}: 0 violations, pass"
    rules = []
    for rule in sorted(markers):
        detail = worst(markers[rule], cell)
        rules.append(f"{rule} {len(markers[rule])}" + (f" ({detail})" if detail else ""))
    return f"{cell}: {count} violations, {', '.join(rules)}, fail"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(prog="antenna.py")
    parser.add_argument("--runs", default="build/antenna")
    parser.add_argument("--deck")
    parser.add_argument("gds", nargs="*")
    options = parser.parse_args()

    deck = options.deck
    if deck is None:
        if not os.environ.get("PDK_ROOT"):
            print("antenna: PDK_ROOT is not set, so the deck cannot be found")
            return 1
        deck = os.path.join(os.environ["PDK_ROOT"], DECK)
    if not options.gds:
        print("antenna: no GDS given")
        return 1

    passed = 0
    seen = set()
    for path in options.gds:
        cell = os.path.splitext(os.path.basename(path))[0]
        try:
            if not NAME.match(cell):
                raise Unjudged(f"{path} does not name a cell")
            if cell in seen:
                raise Unjudged(f"{path} names a cell already checked")
            seen.add(cell)
            markers = judge(path, cell, options.runs, deck)
        except Unjudged as error:
            print(f"{cell}: not judged, {error}, fail", flush=True)
            continue
        text = line(cell, markers)
        passed += text.endswith(", pass")
        print(text, flush=True)

    failed = len(options.gds) - passed
    print(f"antenna: {len(options.gds)} cells, {passed} pass, {failed} fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
