from pathlib import Path

import pytest

from slat import draw
from slat.netlist import read_cdl
from slat.place import Placer
from slat.route import Frame, Routing
from slat.tech import load_rules, load_template

CASES = Path(__file__).parent / "cases" / "leaf"

# wide device first, then narrow first; each device's flip puts the shared supply between the two gates
ORDERS = {
    "wide first": ((("MN0", 0), ("MP0", 0)), (("MN1", 1), ("MP1", 1))),
    "narrow first": ((("MN1", 0), ("MP1", 0)), (("MN0", 1), ("MP0", 1))),
}


@pytest.fixture(scope="module")
def tech():
    return load_template(), load_rules()


@pytest.mark.parametrize("order", ORDERS)
def test_unequal_widths_share_a_diffusion(order, tech):
    template, rules = tech
    circuit = read_cdl(CASES / "unequal.cdl")
    placement = Placer(circuit, template, rules).build(ORDERS[order], 6, 1)
    frame = Frame(placement, circuit, template, rules)
    shared = {j.kind: j for j in frame.junctions if j.net in ("VSS", "VDD")}
    # the contacts fit the narrower device: 0.40 um NMOS holds track 1 only, 0.50 um PMOS track 7 only
    assert shared["n"].tracks == [1]
    assert shared["p"].tracks == [7]
    assert shared["n"].x == (placement.slots[0].x + placement.slots[1].x) // 2

    cell = draw.leaf(frame, Routing(nets={}, offset=0, access={}, cost={}))
    wide = {"n": 740, "p": 1100}
    reach = 65 + 230  # half the gate and Act.c
    for kind, height in wide.items():
        rect = next(r for r, _ in cell.shapes["Activ.drawing"] if r[3] - r[1] == height)
        gate = next(s.x for s in placement.slots if s.devices[kind][0].w * 1000 == pytest.approx(height))
        toward = rect[2] - gate if gate == placement.slots[0].x else gate - rect[0]
        assert toward >= reach, (order, kind)


def test_tap_keeps_its_rules(tech):
    cell = draw.tap("slat_tap", *tech)
    assert cell.width == 1440
    activ = sorted(r for r, _ in cell.shapes["Activ.drawing"])
    psd = [r for r, _ in cell.shapes["pSD.drawing"]]
    # the ntap sits in the hole between the two pSD strips, pSD.d1 (0.03 um) clear of both
    ntap = next(r for r in activ if r[1] > 1680)
    strips = sorted(r for r in psd if r[1] == 1680)
    assert ntap[0] - strips[0][2] == 30 and strips[1][0] - ntap[2] == 30
    assert all(r[2] - r[0] >= 310 for r in strips)
    # the ntap stays NW.e inside the NWell and pSD.d1 below the pSD that the row above brings down to 3.05 um
    assert ntap[1] >= 1680 + 240 and ntap[3] <= 3050 - 30


def test_missing_layer_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(draw.DrawError, match="not found"):
        draw.kit_layers()
