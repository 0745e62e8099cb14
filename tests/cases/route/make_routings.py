"""Write the routings that the router of commit 8dfca93 (island cuts, whole-track pin clearance) returns for
every cell and leaf case that it routes, one JSON file each, beside this script.

Run from the repository root with the project's Python: python tests/cases/route/make_routings.py
"""

import json
import subprocess
import sys
import tarfile
import tempfile
from pathlib import Path

COMMIT = "8dfca93"
HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
CASES = [("slat_inv_x1", "cells"), ("slat_tie", "cells"), ("buf2", "tests/cases/leaf"),
         ("fanout", "tests/cases/leaf"), ("fingers", "tests/cases/leaf"), ("nand3", "tests/cases/leaf"),
         ("stack3", "tests/cases/leaf"), ("unequal", "tests/cases/leaf")]

CAPTURE = """
import json, sys
from pathlib import Path
from slat import draw, leaf, route
name, cells, out, first = sys.argv[1:]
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


def main():
    with tempfile.TemporaryDirectory() as folder:
        archive = Path(folder) / "old.tar"
        subprocess.run(["git", "archive", "-o", str(archive), COMMIT, "slat", "tech", "templates", "cells",
                        "tests/cases/leaf"], cwd=ROOT, check=True)
        old = Path(folder) / "old"
        with tarfile.open(archive) as tar:
            tar.extractall(old, filter="data")
        for name, cells in CASES:
            # a case whose cost descent stops undecided keeps the answer of its routing query
            for answer in ("least", "first"):
                run = subprocess.run([sys.executable, "-c", CAPTURE, name, str(old / cells),
                                      str(Path(folder) / "out"), answer],
                                     cwd=old, capture_output=True, text=True, check=True)
                result = json.loads(run.stdout.strip().splitlines()[-1])
                if "error" not in result:
                    break
                print(f"{name}: the router of {COMMIT} stops: {result['error']}")
            if "error" in result:
                continue
            result = {"generator": f"Written by tests/cases/route/make_routings.py with the router of commit "
                                   f"{COMMIT}; do not edit.", "cell": name, "cells": cells, "routing": answer,
                      **result}
            (HERE / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
            print(f"{name}: {result['width_sites']} sites, cost {result['cost']}")


if __name__ == "__main__":
    main()
