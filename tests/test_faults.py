import csv
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from slat.draw import kit_layers
from slat.tech import load_rules

ROOT = Path(__file__).parent.parent
FAULTS = Path(__file__).parent / "faults"
CELL = "slat_mux2_gdi_x1"


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def metal1_spacing_errors(path, space_um):
    """Pairs of Metal1 edges closer than space_um, after merging."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(*kit_layers()["Metal1.drawing"]))).merged()
    return metal1.space_check(round(space_um / layout.dbu)).count()


def two_boxes(tmp_path, gap_nm):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    layer = layout.layer(*kit_layers()["Metal1.drawing"])
    top.shapes(layer).insert(db.Box(0, 0, 500, 2000))
    top.shapes(layer).insert(db.Box(500 + gap_nm, 0, 1000 + gap_nm, 2000))
    path = tmp_path / f"pair_{gap_nm}.gds"
    layout.write(str(path))
    return path


def width(records):
    result = records[-1]
    assert result["step"] == "result" and result["answer"] == "routed"
    return int(result["width_sites"])


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """The generator with router_spacing_dropped applied, and the mux built by it."""
    copy = tmp_path_factory.mktemp("router_spacing_dropped")
    for folder in ("slat", "tech", "templates"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "cells").mkdir()
    shutil.copy(ROOT / "cells" / f"{CELL}.cdl", copy / "cells")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / "router_spacing_dropped.patch")], cwd=copy, check=True,
                   capture_output=True)
    subprocess.run([sys.executable, "-m", "slat.leaf", CELL], cwd=copy, check=True, capture_output=True)
    return copy


def test_spacing_check_at_the_limit(tmp_path):
    space = load_rules().value("M1.b")
    assert space == pytest.approx(0.18)
    assert metal1_spacing_errors(two_boxes(tmp_path, 180), space) == 0
    assert metal1_spacing_errors(two_boxes(tmp_path, 175), space) == 1


def test_spacing_check_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        metal1_spacing_errors(tmp_path / "none.gds", 0.18)


def test_dropped_spacing_narrows_the_mux(patched):
    """G5 and V5: the unpatched loop routes no placement at 6 sites, the patched one routes there."""
    committed = rows(ROOT / "reports" / "leaves" / f"{CELL}.csv")
    assert width(committed) == 7
    refuted = [r for r in committed if r["step"] == "placement" and r["answer"] == "INFEASIBLE"]
    assert [int(r["width_sites"]) for r in refuted] == [5, 6]
    assert refuted[-1]["meaning"] == "width 6 has no placement left that might route"
    assert width(rows(patched / "build" / "leaves" / f"{CELL}.csv")) == 6


def test_dropped_spacing_breaks_m1b(patched):
    space = load_rules().value("M1.b")
    assert metal1_spacing_errors(ROOT / "build" / "gds" / f"{CELL}.gds", space) == 0
    assert metal1_spacing_errors(patched / "build" / "gds" / f"{CELL}.gds", space) > 0
