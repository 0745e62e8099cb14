import subprocess
import sys
from pathlib import Path

import pytest

from slat import draw, leaf, pins
from slat.draw import Cell
from slat.place import dbu
from slat.route import Frame, RouteError, Router, rect_distance, union_area
from slat.tech import Template, load_rules, load_template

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


def test_query_just_past_its_rlimit_is_undecided(tech):
    """z3 checks its resource limit in steps, so the least limit that decides the first query is found by
    bisection; one less must fail as undecided."""
    circuit, placement = placed(tech)
    frame = Frame(placement, circuit, *tech)
    low, high = 1, 10 ** 9
    while low < high:
        middle = (low + high) // 2
        try:
            Router(frame, rlimit=middle)._check({}, "routing")
            high = middle
        except RouteError:
            low = middle + 1
    assert Router(frame, rlimit=low)._check({}, "routing")[0] == "sat"
    with pytest.raises(RouteError, match="no answer for routing within rlimit"):
        Router(frame, rlimit=low - 1)._check({}, "routing")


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


# METAL2 AND PIN TRACKS

def placed(tech, name="slat_inv_x1", width=None, cells=ROOT / "cells"):
    from slat.netlist import read_cdl
    from slat.place import Placer
    circuit = read_cdl(cells / f"{name}.cdl")
    placer = Placer(circuit, *tech)
    least, _, _ = placer.least_width()
    placement, _, _ = placer.solve(least, 1)
    if width:
        placement = placer.build(placement.key, width, 1)
    return circuit, placement


def mirrored(placement):
    """The same placement reversed, every device flipped, packed from the left again."""
    from copy import copy
    from slat.place import Slot
    last = placement.slots[-1].x
    first = placement.slots[0].x
    slots = [Slot(last + first - slot.x, slot.gate, {kind: (device, not flipped)
                                                      for kind, (device, flipped) in slot.devices.items()})
             for slot in reversed(placement.slots)]
    copy_ = copy(placement)
    copy_.slots = slots
    return copy_


def routable_offsets(frame):
    router = Router(frame)
    found = []
    for offset in range(0, frame.slack + 1, frame.grid):
        # the query without cost bounds goes to the finite-domain solver
        router.finder.push()
        router.finder.add(router.offset == offset // frame.grid)
        if router._check({}, f"routing at offset {offset}")[0] == "sat":
            found.append(offset)
        router.finder.pop()
    return found


def test_landing_on_track_1_is_refused(tech):
    """G4: a Via1 landing on track 1 is 0.165 um from the VSS rail, under M1.b."""
    template, rules = tech
    circuit, placement = placed(tech)
    for key in ("metal1_tracks.pin_first", "metal1_tracks.via_first"):
        changed = Template(dict(template.values, **{key: 1}), template.path)
        with pytest.raises(RouteError, match="track 1 would come within M1.b of a rail"):
            Frame(placement, circuit, changed, rules)
    Frame(placement, circuit, template, rules)


def test_offset_is_chosen_by_the_router(tech):
    """G2: the inverter at 3 sites routes at neither end of its slack, and its mirror routes at the mirrored
    offsets, so a left-packed placement and its mirror are routed alike."""
    template, rules = tech
    circuit, placement = placed(tech)
    frame = Frame(placement, circuit, template, rules)
    offsets = routable_offsets(frame)
    assert offsets and 0 not in offsets and frame.slack not in offsets
    mirror = Frame(mirrored(placement), circuit, template, rules)
    assert routable_offsets(mirror) == sorted(frame.slack - offset for offset in offsets)
    assert Router(frame).route() is not None and Router(mirror).route() is not None


def test_pin_keeps_its_track_clear_of_a_hop(tech):
    """G1: with a Metal2 hop forced onto the output's drain column of the inverter in a cell one site wider,
    every pin track keeps M2.b and V1.b from it."""
    import z3
    template, rules = tech
    circuit, placement = placed(tech, width=4)
    frame = Frame(placement, circuit, template, rules)
    column = next(c for c, x in enumerate(frame.columns) if frame.fixed.get((c, 1)) == "Y")
    router = Router(frame)
    router.require(router.used[frame.cut[column, 3].index])
    routing = router.route()
    assert routing is not None
    hop = frame.columns[column] + routing.offset
    clear = dbu(rules.value("M2.a")) // 2 + dbu(rules.value("M2.b")) + dbu(rules.value("M2.a")) // 2
    for track_x, _ in routing.access.values():
        assert abs(track_x - hop) >= clear
    cell = draw.leaf(frame, routing)
    assert cell.region("Via1.drawing").count() >= 2
    assert pins.access_faults(cell, *tech) == []


def test_hop_keeps_clear_of_the_pin_tracks(tech, tmp_path):
    """G1: the fanout case (two inverters on one input) hops on Metal2 beside its pins at 5 sites, and every
    pin's Metal2 track keeps M2.b and V1.b from that hop."""
    cell, records = leaf.generate("fanout", out=tmp_path, cells=ROOT / "tests" / "cases" / "leaf")
    assert "via 2," in records[-1]["meaning"]
    hops = [rect for rect, _ in cell.shapes["Metal2.drawing"]]
    assert hops
    clear = dbu(tech[1].value("M2.a")) // 2 + dbu(tech[1].value("M2.b"))
    for x, _ in (label_of(cell, port) for port in ("A", "Y", "Z")):
        assert all(rect[0] >= x + clear or rect[2] <= x - clear for rect in hops)
    assert pins.access_faults(cell, *tech) == []


def test_metal2_just_inside_a_pin_track_is_a_fault(tech, inverter):
    x, _ = label_of(inverter, "A")
    half = dbu(tech[1].value("M2.a")) // 2
    space = dbu(tech[1].value("M2.b"))
    for gap, faulty in ((space - 5, True), (space, False)):
        cell = moved(inverter)
        left = x + half + gap
        cell.shapes["Metal2.drawing"] = [((left, 1000, left + 2 * half, 2000), "Z")]
        faults = [f for f in pins.access_faults(cell, *tech) if "Metal2 track" in f]
        assert bool(faults) is faulty, gap


# GATE PADS, STRAPS AND CONTACTS

def test_pad_takes_its_end_caps_along_y(tech):
    """A gate pad's Metal1 is the contact with M1.c at its sides and M1.c1 at its ends, and every wire on the
    gate track is as tall as the pad, so a wire that meets it leaves no notch."""
    template, rules = tech
    circuit, placement = placed(tech)
    frame = Frame(placement, circuit, template, rules)
    slot = placement.slots[0]
    column = frame.columns.index(slot.x)
    x1, y1, x2, y2 = frame.node[column, frame.gate_track].rect
    contact = dbu(rules.value("Cnt.a"))
    assert x2 - x1 == max(dbu(rules.value("M1.a")), contact + 2 * dbu(rules.value("M1.c")))
    assert y2 - y1 == contact + 2 * dbu(rules.value("M1.c1"))
    for (c, k), edge in frame.hedge.items():
        if k == frame.gate_track:
            assert (edge.rect[1], edge.rect[3]) == (y1, y2)


def test_strap_column_between_gates_just_far_enough_apart(tech):
    """Two gates 0.68 um apart get a strap column midway, whose wire across the gate band keeps exactly M1.b
    from both pads; 5 nm closer and there is none."""
    from slat.place import Placer
    from slat.route import near_pairs
    template, rules = tech
    circuit, placement = placed(tech, name="buf2", cells=ROOT / "tests" / "cases" / "leaf")
    frame = Frame(placement, circuit, template, rules)
    strap = 2 * frame.strap
    assert strap == 680
    for pitch, present in ((strap, True), (strap - 5, False)):
        original = Placer.pitch
        Placer.pitch = lambda self, slots, index: pitch
        try:
            moved_placement = Placer(circuit, template, rules).build(placement.key, 6, 1)
        finally:
            Placer.pitch = original
        frame = Frame(moved_placement, circuit, template, rules)
        left, right = (slot.x for slot in moved_placement.slots)
        middle = (left + right) // 2 // frame.grid * frame.grid
        assert (middle in frame.columns) is present, pitch
        if present:
            c = frame.columns.index(middle)
            wire = frame.vedge[c, frame.gate_track - 1]
            pads = [frame.node[frame.columns.index(x), frame.gate_track] for x in (left, right)]
            assert all(rect_distance(wire.rect, pad.rect) == dbu(rules.value("M1.b")) for pad in pads)
            assert not [pair for pair in near_pairs([wire] + pads, dbu(rules.value("M1.b")))]


def test_junction_keeps_the_contact_next_to_its_rail(tech):
    template, rules = tech
    circuit, placement = placed(tech)
    frame = Frame(placement, circuit, template, rules)
    width = {device.kind: dbu(device.w) for device in circuit.devices}
    assert len(frame.junctions) == 4
    for junction in frame.junctions:
        fits = frame.contact_tracks(junction.kind, width[junction.kind], junction.net)
        assert len(fits) == 2
        assert junction.tracks == (fits[:1] if junction.kind == "n" else fits[-1:])
