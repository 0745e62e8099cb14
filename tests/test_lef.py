import re
from pathlib import Path

import pytest

from slat import leaf, lef
from slat.tech import load_template

ROOT = Path(__file__).parent.parent


def pin_block(text, name):
    return re.search(rf"PIN {name}\n(.*?)END {name}\n", text, re.S).group(1)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    out = tmp_path_factory.mktemp("inv")
    cell, _ = leaf.generate("slat_inv_x1", out=out)
    return cell, (out / "lef" / "slat_inv_x1.lef").read_text()


def test_antenna_areas_by_hand(inverter):
    _, text = inverter
    # gate: 0.74 x 0.13 + 1.10 x 0.13
    assert "ANTENNAGATEAREA 0.2392 ;" in pin_block(text, "A")
    # drain: 0.34 um from the gate edge to the diffusion end, 0.74 and 1.10 um wide
    assert "ANTENNADIFFAREA 0.6256 ;" in pin_block(text, "Y")
    assert "ANTENNA" not in pin_block(text, "VDD")


def test_pins_and_obstructions(inverter):
    cell, text = inverter
    assert text.startswith("# Written by slat.leaf")
    for port, direction in (("A", "INPUT"), ("Y", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT")):
        assert f"DIRECTION {direction} ;" in pin_block(text, port)
    assert "RECT 0.000 3.210 1.440 3.510 ;" in pin_block(text, "VDD")
    assert "RECT 0.000 -0.150 1.440 0.150 ;" in pin_block(text, "VSS")
    assert "SIZE 1.440 BY 3.360 ;" in text


def test_port_without_metal_fails(inverter):
    cell, _ = inverter
    shapes = {k: [s for s in v if s[1] != "Y"] for k, v in cell.shapes.items()}
    copy = type(cell)(cell.name, cell.width, cell.height, shapes, cell.labels, cell.directions, cell.ports, cell.gate_area)
    with pytest.raises(lef.LefError, match="Y has no Metal1"):
        lef.macro(copy, load_template())


def test_port_without_direction_fails(inverter):
    cell, _ = inverter
    copy = type(cell)(cell.name, cell.width, cell.height, cell.shapes, cell.labels, {"A": "input"}, cell.ports,
                      cell.gate_area)
    with pytest.raises(lef.LefError, match="direction"):
        lef.macro(copy, load_template())


def test_size_reads_the_macro_and_fails_without_one(tmp_path):
    (tmp_path / "cell.lef").write_text("MACRO cell\n  CLASS CORE ;\n  SIZE 1.440 BY 3.360 ;\nEND cell\n")
    assert lef.size(tmp_path / "cell.lef") == (1.44, 3.36)
    (tmp_path / "bare.lef").write_text("MACRO cell\n  CLASS CORE ;\nEND cell\n")
    with pytest.raises(lef.LefError, match="no SIZE"):
        lef.size(tmp_path / "bare.lef")
