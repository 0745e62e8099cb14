from pathlib import Path

import pytest

from slat.netlist import read_cdl
from slat.place import PlaceError, Placer, Spacing, contact_nets
from slat.tech import load_rules, load_template

CASES = Path(__file__).parent / "cases" / "leaf"
CELLS = Path(__file__).parent.parent / "cells"


@pytest.fixture(scope="module")
def tech():
    return load_template(), load_rules()


def test_pitches_by_hand(tech):
    spacing = Spacing.from_rules(*tech)
    # pad 0.16 + 2 x 0.07, then Gat.b 0.18
    assert spacing.padded == 480
    # Cnt.f 0.11 + Cnt.a 0.16 + Cnt.f 0.11 + Gat.a 0.13
    assert spacing.contacted == 510
    assert spacing.uncontacted == 310
    # 0.065 + 0.11 + 0.16 + 0.07 to the diffusion end, twice, and Act.b 0.21 between
    assert spacing.end == 405
    assert spacing.broken == 1020
    assert spacing.edge == 510


def test_series_stack_keeps_padded_pitch(tech):
    """Three gates over bare diffusions still sit 0.48 um apart, as their pads need."""
    circuit = read_cdl(CASES / "stack3.cdl")
    placer = Placer(circuit, *tech)
    least, answer, _ = placer.least_width()
    assert answer == "OPTIMAL"
    placement, answer, _ = placer.solve(least, 1)
    assert answer == "OPTIMAL"
    xs = [slot.x for slot in placement.slots]
    pitches = [b - a for a, b in zip(xs, xs[1:])]
    assert len(xs) == 3
    assert min(pitches) >= 480
    inner = contact_nets(circuit)
    assert "n1" not in inner and "n2" not in inner
    # the PMOS row shares VDD and Y, both contacted, so one pitch may be 0.51
    assert sorted(pitches) in ([480, 510], [510, 510])


def test_no_narrower_placement(tech):
    placer = Placer(read_cdl(CELLS / "slat_inv_x1.cdl"), *tech)
    least, _, _ = placer.least_width()
    assert least == 3
    placement, answer, _ = placer.solve(least - 1, 0)
    assert placement is None and answer == "INFEASIBLE"


def test_cut_excludes_placement(tech):
    placer = Placer(read_cdl(CELLS / "slat_inv_x1.cdl"), *tech)
    seen = set()
    while True:
        placement, answer, _ = placer.solve(3, len(seen) + 1)
        if placement is None:
            break
        assert placement.key not in seen
        seen.add(placement.key)
        placer.cut(placement)
    # one slot, two flips of each device, and the flips must agree to share the output column or not
    assert 1 < len(seen) <= 4


def test_conflict_limit_is_undecided(tech):
    placer = Placer(read_cdl(CASES / "nand3.cdl"), *tech, conflicts=0)
    with pytest.raises(PlaceError, match="conflicts"):
        placer.solve(5, 1)
