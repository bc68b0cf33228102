# ==============================================================================
# fake_deck.py : a stand-in for run_drc.py with planted faults
# ==============================================================================
# $PYTHON_EXE fake_deck.py --run_dir=DIR --topcell=CELL ... with ANTENNA_FAKE
# set to one of the modes below. It writes a report of the kit deck's form.
import os
import sys

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c"] + [f"Ant.{kind}_{level}" for level in METALS for kind in "be"]
         + [f"Ant.{kind}_{level}" for level in VIAS for kind in "df"] + ["Ant.g", "Ant.h", "Ant.i"])
FAILED = "KLayout DRC Check Failed: Violations were detected in the layout."


def report(cell, rules, items):
    categories = "".join(f"<category><name>{rule}</name><description/><categories/></category>" for rule in rules)
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><description/>'
            f"<top-cell>{cell}</top-cell><tags/><categories>{categories}</categories>"
            f"<cells><cell><name>{cell}</name><variant/></cell></cells><items>{items}</items></report-database>\n")


def marker(cell, ratio=True):
    value = "<value>[#m1_ratio] float: 250.5</value>" if ratio else ""
    return (f"<item><tags/><category>'Ant.b_Metal1'</category><cell>{cell}</cell><values>"
            f"<value>polygon: (1,2;1,3;2,3;2,2)</value>{value}</values></item>")


options = dict(arg[2:].split("=", 1) for arg in sys.argv[1:] if arg.startswith("--") and "=" in arg)
folder = options["run_dir"]
cell = options["topcell"]
mode = os.environ.get("ANTENNA_FAKE", "")
os.makedirs(folder, exist_ok=True)
target = os.path.join(folder, f"{cell}_{cell}_antenna.lyrdb")

# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------
text = None
status = 0
if mode == "clean":
    text = report(cell, RULES, "")
elif mode == "marked":
    text = report(cell, RULES, marker(cell))
    print(FAILED)
    status = 1
elif mode == "crash":
    print("Traceback (most recent call last): planted crash")
    status = 2
elif mode == "silent":
    pass
elif mode == "garbled":
    text = "not a report database\n"
elif mode == "short":
    text = report(cell, RULES[:-1], "")
elif mode == "stranger":
    text = report("other", RULES, "")
elif mode == "quiet_one":
    text = report(cell, RULES, "")
    status = 1
elif mode == "loud_one":
    text = report(cell, RULES, "")
    print(FAILED)
    status = 1
elif mode == "unflagged":
    text = report(cell, RULES, marker(cell))
elif mode == "bare":
    text = report(cell, RULES, marker(cell, ratio=False))
    print(FAILED)
    status = 1
else:
    print(f"fake_deck.py: unknown mode {mode!r}")
    sys.exit(3)

if text is not None:
    with open(target, "w") as handle:
        handle.write(text)
sys.exit(status)
