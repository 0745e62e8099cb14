import subprocess
import sys
from pathlib import Path

import pytest

from slat import leaf, pins
from slat.draw import Cell
from slat.route import RouteError, rect_distance, union_area
from slat.tech import load_rules, load_template

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def tech():
    return load_template(), load_rules()


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    cell, _ = leaf.generate("slat_inv_x1", out=tmp_path_factory.mktemp("inv"))
    return cell


def test_rect_distance_by_hand():
    assert rect_distance((0, 0, 100, 100), (280, 0, 380, 100)) == 180
    assert rect_distance((0, 0, 100, 100), (100, 100, 200, 200)) == 0
    assert rect_distance((0, 0, 100, 100), (130, 140, 200, 200)) == 50
    assert rect_distance((280, 0, 380, 100), (0, 0, 100, 100)) == 180


def test_union_area_counts_overlap_once():
    assert union_area([(0, 0, 100, 100), (50, 0, 150, 100)]) == 15000
    assert union_area([(0, 0, 100, 100), (200, 0, 300, 100)]) == 20000


def test_exhausted_rlimit_stops_the_generator(tmp_path):
    with pytest.raises(RouteError, match="rlimit"):
        leaf.generate("slat_inv_x1", out=tmp_path, rlimit=1000)
    code = ("import sys; from slat import leaf; leaf.RLIMIT = 1000; "
            f"sys.exit(leaf.main(['slat_inv_x1', '--out', {str(tmp_path)!r}]))")
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "rlimit" in run.stderr


def test_built_cells_have_clean_pin_access(tech, tmp_path):
    for name in ("slat_inv_x1", "slat_tie"):
        cell, _ = leaf.generate(name, out=tmp_path)
        assert pins.access_faults(cell, *tech) == []


def moved(cell, **changes):
    copy = Cell(cell.name, cell.width, cell.height, {k: list(v) for k, v in cell.shapes.items()},
                list(cell.labels), dict(cell.directions), list(cell.ports))
    for key, value in changes.items():
        setattr(copy, key, value)
    return copy


def label_of(cell, port):
    return next((x, y) for text, layer, x, y in cell.labels if text == port)


def test_foreign_metal_just_inside_spacing_is_a_fault(tech, inverter):
    x, y = label_of(inverter, "A")
    box = pins.landing(x, y, tech[1])
    for gap, faulty in ((175, True), (180, False)):
        cell = moved(inverter)
        cell.shapes["Metal1.drawing"].append(((box.right + gap, box.bottom, box.right + gap + 160, box.top), "Z"))
        assert bool(pins.access_faults(cell, *tech)) is faulty, gap


def test_two_pins_on_one_metal2_track_is_a_fault(tech, inverter):
    xa, _ = label_of(inverter, "A")
    labels = [(text, layer, xa if text == "Y" else x, y) for text, layer, x, y in inverter.labels]
    faults = pins.access_faults(moved(inverter, labels=labels), *tech)
    assert any("shares the Metal2 track" in f for f in faults)


def test_missing_label_is_a_fault(tech, inverter):
    labels = [entry for entry in inverter.labels if entry[0] != "Y"]
    faults = pins.access_faults(moved(inverter, labels=labels), *tech)
    assert faults == ["Y: 0 labels, one expected"]


def test_label_off_the_track_crossing_is_a_fault(tech, inverter):
    labels = [(text, layer, x + 5 if text == "A" else x, y) for text, layer, x, y in inverter.labels]
    faults = pins.access_faults(moved(inverter, labels=labels), *tech)
    assert any("A: label" in f for f in faults)
