"""Write the routings that the router of commit 8dfca93 (island cuts, whole-track pin clearance) returns for
every cell and leaf case that it routes, and the routing that the router of commit 80f80d8 (commodity
connectivity, reserved pin stretches clear of the pad's Via2) returns for the GDI adder's forced order, one JSON
file each, beside this script.

Run from the repository root with the project's Python: python tests/cases/route/make_routings.py
"""

import json
import subprocess
import sys
import tarfile
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
# (name, folder of its netlist, forced-order case or "", commit of the router)
CASES = [("slat_inv_x1", "cells", "", "8dfca93"), ("slat_tie", "cells", "", "8dfca93"),
         ("buf2", "tests/cases/leaf", "", "8dfca93"), ("fanout", "tests/cases/leaf", "", "8dfca93"),
         ("fingers", "tests/cases/leaf", "", "8dfca93"), ("nand3", "tests/cases/leaf", "", "8dfca93"),
         ("stack3", "tests/cases/leaf", "", "8dfca93"), ("unequal", "tests/cases/leaf", "", "8dfca93"),
         ("slat_fa_gdi_x1", "tests/cases/leaf", "gdi_order17.yaml", "80f80d8")]

CAPTURE = """
import json, sys
from pathlib import Path
from slat import draw, leaf, route
name, cells, out, first, case = sys.argv[1:]
if first == "first":
    # the routing query's answer, before the cost descent
    route.COSTS = ()
seen = {}
original = draw.leaf
def capture(frame, routing):
    seen["frame"], seen["routing"] = frame, routing
    return original(frame, routing)
draw.leaf = capture
try:
    if case:
        leaf.generate(name, out=out, cells=cells, forced=leaf.read_case(Path(cells) / case))
    else:
        leaf.generate(name, out=out, cells=cells)
except Exception as error:
    print(json.dumps({"error": str(error)}))
    sys.exit(0)
frame, routing = seen["frame"], seen["routing"]
pieces = [[p.layer, p.kind, list(p.rect), routing.nets[p.index]] for p in frame.pieces if p.index in routing.nets]
print(json.dumps({"width_sites": frame.placement.width_sites,
                  "key": frame.placement.key,
                  "offset": routing.offset,
                  "access": {net: list(value) for net, value in sorted(routing.access.items())},
                  "cost": routing.cost,
                  "pieces": pieces}))
"""


def checkout(commit, folder):
    archive = Path(folder) / f"{commit}.tar"
    subprocess.run(["git", "archive", "-o", str(archive), commit, "slat", "tech", "templates", "cells",
                    "tests/cases/leaf"], cwd=ROOT, check=True)
    old = Path(folder) / commit
    with tarfile.open(archive) as tar:
        tar.extractall(old, filter="data")
    return old


def main(names=None):
    with tempfile.TemporaryDirectory() as folder:
        trees = {}
        for name, cells, case, commit in CASES:
            if names and name not in names:
                continue
            old = trees.get(commit) or trees.setdefault(commit, checkout(commit, folder))
            # a case whose cost descent stops undecided keeps the answer of its routing query
            for answer in ("least", "first"):
                run = subprocess.run([sys.executable, "-c", CAPTURE, name, str(old / cells),
                                      str(Path(folder) / "out"), answer, case],
                                     cwd=old, capture_output=True, text=True, check=True)
                result = json.loads(run.stdout.strip().splitlines()[-1])
                if "error" not in result:
                    break
                print(f"{name}: the router of {commit} stops: {result['error']}")
            if "error" in result:
                continue
            result = {"generator": f"Written by tests/cases/route/make_routings.py with the router of commit "
                                   f"{commit}; do not edit.", "cell": name, "cells": cells, "case": case,
                      "routing": answer, **result}
            stem = Path(case).stem if case else name
            (HERE / f"{stem}.json").write_text(json.dumps(result, indent=1) + "\n")
            print(f"{stem}: {result['width_sites']} sites, cost {result['cost']}")


if __name__ == "__main__":
    main(sys.argv[1:])
