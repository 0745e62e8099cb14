import json
import subprocess
import sys
from pathlib import Path

import pytest
import z3

from slat import draw, leaf, lef, pins, route
from slat import frame as frame_module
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
            Router(frame, rlimit=middle)._check([], "routing")
            high = middle
        except RouteError:
            low = middle + 1
    assert Router(frame, rlimit=low)._check([], "routing")[0] == "sat"
    with pytest.raises(RouteError, match="no answer for routing within rlimit"):
        Router(frame, rlimit=low - 1)._check([], "routing")


def test_query_just_past_its_round_count_is_undecided(tech):
    """The tie's routing query needs some rounds of island cuts; with one fewer it is undecided."""
    circuit, placement = placed(tech, name="slat_tie")
    frame = Frame(placement, circuit, *tech)
    router = Router(frame)
    assert router._check([], "routing")[0] == "sat"
    rounds = router.last_rounds
    assert rounds >= 1
    assert Router(frame, rounds=rounds)._check([], "routing")[0] == "sat"
    with pytest.raises(RouteError, match=f"no answer for routing within {rounds - 1} island rounds"):
        Router(frame, rounds=rounds - 1)._check([], "routing")


def test_exhausted_rlimit_stops_the_generator(tmp_path):
    with pytest.raises(RouteError, match="rlimit"):
        leaf.generate("slat_inv_x1", out=tmp_path, rlimit=1000)
    code = ("import sys; from slat import leaf, runs; runs.RLIMIT = 1000; "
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
                list(cell.labels), dict(cell.directions), list(cell.ports), dict(cell.gate_area),
                dict(cell.stretches))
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
        if router._check([router.offset == offset // frame.grid], f"routing at offset {offset}")[0] == "sat":
            found.append(offset)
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


def clear_of_other_stretches(cell, rules):
    """Every Metal2 and Via1 of a net keeps M2.b and V1.b from the stretches and Via1 landings of other pins."""
    for port, stretch in cell.stretches.items():
        x, y = label_of(cell, port)
        half = dbu(rules.value("V1.a")) // 2
        for layer, target, space in (("Metal2.drawing", stretch, dbu(rules.value("M2.b"))),
                                     ("Via1.drawing", (x - half, y - half, x + half, y + half),
                                      dbu(rules.value("V1.b")))):
            for rect, net in cell.shapes.get(layer, []):
                if net != port and rect_distance(rect, target) < space:
                    return False
    return True


def test_hop_keeps_clear_of_the_pin_stretches(tech):
    """V3: with a Metal2 hop forced onto the output's drain column of the inverter in a cell one site wider,
    every other net's Metal2 and Via1 keep M2.b and V1.b from each pin's stretch and landing."""
    template, rules = tech
    circuit, placement = placed(tech, width=4)
    frame = Frame(placement, circuit, template, rules)
    column = next(c for c, x in enumerate(frame.columns) if frame.fixed.get((c, 1)) == "Y")
    router = Router(frame)
    router.require(router.used[frame.cut[column, 3].index])
    routing = router.route()
    assert routing is not None
    cell = draw.leaf(frame, routing)
    assert cell.region("Via1.drawing").count() >= 2
    assert set(cell.stretches) == {"A", "Y"}
    assert clear_of_other_stretches(cell, rules)
    assert pins.access_faults(cell, *tech) == []


def test_fanout_hops_beside_its_pins(tech, tmp_path):
    """The fanout case (two inverters on one input) hops on Metal2 beside its three pins, clear of their
    stretches."""
    cell, records = leaf.generate("fanout", out=tmp_path, cells=ROOT / "tests" / "cases" / "leaf")
    assert "via 2," in records[-1]["meaning"]
    assert cell.region("Metal2.drawing").count() > 0
    assert set(cell.stretches) == {"A", "Y", "Z"}
    assert clear_of_other_stretches(cell, tech[1])
    assert pins.access_faults(cell, *tech) == []


def with_metal2(cell, rect, net):
    copy = moved(cell)
    copy.shapes["Metal2.drawing"] = list(cell.shapes.get("Metal2.drawing", [])) + [(rect, net)]
    return copy


def test_pad_via_reaches_5_nm_past_the_pad(tech):
    """By hand from the kit's technology LEF: Via2_YX has Metal2 from -0.105 to 0.105 um, 0.21 um across a pad of
    0.20 um."""
    assert pins.via_metal2(pins.technology_lef()) == (210, 290)
    assert pins.pad_margin(*tech) == 5


def test_metal2_just_inside_the_pad_via_is_a_fault(tech, inverter):
    """Another net's Metal2 exactly M2.b from the Via2 enclosure on a pin's stretch is accepted, 5 nm closer it
    is refused, on either side."""
    rules = tech[1]
    x1, y1, x2, y2 = inverter.stretches["A"]
    width = dbu(rules.value("M2.a"))
    reach = dbu(rules.value("M2.b")) + pins.pad_margin(*tech)
    for gap, faulty in ((reach - 5, True), (reach, False)):
        for rect in ((x2 + gap, y1, x2 + gap + width, y2), (x1 - gap - width, y1, x1 - gap, y2)):
            cell = with_metal2(inverter, rect, "Z")
            faults = [f for f in pins.access_faults(cell, *tech) if f.startswith("A:") and "Via2 enclosure" in f]
            assert bool(faults) is faulty, (gap, rect)


def test_via1_just_inside_a_landing_is_a_fault(tech, inverter):
    rules = tech[1]
    x, y = label_of(inverter, "A")
    via = dbu(rules.value("V1.a"))
    space = dbu(rules.value("V1.b"))
    for gap, faulty in ((space - 5, True), (space, False)):
        cell = moved(inverter)
        left = x + via // 2 + gap
        cell.shapes["Via1.drawing"] = [((left, y - via // 2, left + via, y + via // 2), "Z")]
        faults = [f for f in pins.access_faults(cell, *tech) if "within V1.b" in f]
        assert bool(faults) is faulty, gap


def test_stretch_holds_m2d_at_m2a(tech, inverter):
    """By hand: 0.144 um2 of Metal2 at 0.20 um is 0.72 um of track, and a stretch 5 nm short of it is refused."""
    template, rules = tech
    assert pins.stretch_size(template, rules) == (200, 720)
    cell = inverter
    x1, y1, x2, y2 = cell.stretches["A"]
    assert (x2 - x1, y2 - y1) == (200, 720)
    assert [f for f in pins.access_faults(cell, *tech) if "M2.d" in f] == []
    short = moved(cell, stretches=dict(cell.stretches, A=(x1, y1, x2, y2 - 5)))
    assert any("A: its stretch is smaller than M2.d" == f for f in pins.access_faults(short, *tech))


def test_stretches_keep_off_the_rail_lines(tech):
    """On pin track 2 a stretch with the landing at its top end would reach 0.265 um, within M2.b of Metal2 of
    the rail's width on the VSS line, so only the other two are offered."""
    template, rules = tech
    y = 2 * dbu(template["metal1_tracks.pitch"])
    bottoms = [rect[1] for rect in pins.stretches(240, y, template, rules)]
    assert bottoms == [y - 360, y - 145]
    low, high = pins.stretch_band(template, rules)
    assert (low, high) == (150 + 210, 3360 - 150 - 210)


def test_missing_stretch_is_a_fault(tech, inverter):
    cell = moved(inverter, stretches={"Y": inverter.stretches["Y"]})
    assert "A: no Metal2 stretch is reserved" in pins.access_faults(cell, *tech)


def test_own_metal2_in_the_stretch_is_part_of_the_pin(tech, inverter):
    """The pin's Via1 and its stretch are drawn as its pad, and the pad and the pin net's own Metal2 that runs on
    from it are accepted and written by the LEF as one pin shape, not an obstruction; the same Metal2 of another
    net is a fault."""
    template, rules = tech
    x1, y1, x2, y2 = inverter.stretches["A"]
    assert ((x1, y1, x2, y2), "A") in inverter.shapes["Metal2.drawing"]
    x, y = label_of(inverter, "A")
    assert ((x - 95, y - 95, x + 95, y + 95), "A") in inverter.shapes["Via1.drawing"]
    rect = (x1, y2, x2, y2 + 200)
    cell = with_metal2(inverter, rect, "A")
    assert pins.access_faults(cell, *tech) == []
    text = lef.macro(cell, template)
    pin = text[text.index("PIN A"):text.index("END A")]
    assert "LAYER Metal2 ;" in pin
    assert f"RECT {x1 / 1000:.3f} {y1 / 1000:.3f} {x2 / 1000:.3f} {(y2 + 200) / 1000:.3f} ;" in pin
    obstructions = text[text.index("OBS"):] if "OBS" in text else ""
    assert "LAYER Metal2" not in obstructions
    other = with_metal2(inverter, rect, "Y")
    assert any("another net's Metal2" in f for f in pins.access_faults(other, *tech))


def test_own_metal2_beside_the_stretch_leaves_a_notch(tech, inverter):
    """The pin net's own Metal2 0.10 um beside its stretch would leave a gap under M2.b next to the block
    router's Metal2, so it is a fault; touching the stretch it is not."""
    x1, y1, x2, y2 = inverter.stretches["A"]
    for gap, faulty in ((100, True), (0, False)):
        cell = with_metal2(inverter, (x2 + gap, y1, x2 + gap + 200, y2), "A")
        faults = [f for f in pins.access_faults(cell, *tech) if f.startswith("A:") and "gap under M2.b" in f]
        assert bool(faults) is faulty, gap


# COMMODITY CONNECTIVITY

ROUTINGS = sorted((ROOT / "tests" / "cases" / "route").glob("*.json"))


def fixed_routing(tech, path, wider=0, offset=True):
    """The frame of a committed routing's placement, wider sites wider, with the routing's pieces fixed and every
    other piece unused, and the offset fixed unless offset is False."""
    from slat.netlist import read_cdl
    from slat.place import Placer
    case = json.loads(path.read_text())
    circuit = read_cdl(ROOT / case["cells"] / f"{case['cell']}.cdl")
    key = tuple(tuple(tuple(device) if device else None for device in entry) for entry in case["key"])
    placement = Placer(circuit, *tech).build(key, case["width_sites"] + wider, 1)
    frame = Frame(placement, circuit, *tech)
    router = Router(frame)
    model = router.model
    where = {(p.layer, p.kind, tuple(p.rect)): p for p in frame.pieces}
    held = {where[layer, kind, tuple(rect)].index: net for layer, kind, rect, net in case["pieces"]}
    for p in frame.pieces:
        if p.index not in held:
            router.require(z3.Not(router.used[p.index]))
            continue
        router.require(router.used[p.index])
        if p.kind == "node":
            router.require((model.net2 if p.layer == "Metal2" else model.net1)[p.anchors[0]][held[p.index]])
    if offset:
        router.require(router.offset == case["offset"] // frame.grid)
    return case, frame, router


@pytest.mark.parametrize("path", ROUTINGS, ids=[path.stem for path in ROUTINGS])
def test_earlier_routing_is_accepted(tech, path):
    """The routing that the router of commit 8dfca93 (island cuts, whole-track pin clearance) returned is a
    routing of the commodity model with every piece and the offset fixed."""
    _, _, router = fixed_routing(tech, path)
    assert router._check([], "fixed routing")[0] == "sat"


def test_earlier_gdi_routing_is_refused_for_its_pad_via_alone(tech, monkeypatch):
    """The GDI adder's forced order as the router of commit 5528505 routed it: no choice of stretches keeps every
    other net's Metal2 M2.b from the Metal2 of the Via2 that OpenROAD lands on a pad, and with that Via2 no wider
    than the pad the same routing is accepted."""
    path = ROOT / "tests" / "cases" / "pad_via" / "gdi_order17_5528505.json"
    _, frame, router = fixed_routing(tech, path)
    assert frame.pad_margin == 5
    assert router._check([], "fixed routing")[0] == "unsat"
    monkeypatch.setattr(frame_module, "pad_margin", lambda template, rules: 0)
    _, frame, router = fixed_routing(tech, path)
    assert frame.pad_margin == 0
    assert router._check([], "fixed routing")[0] == "sat"


@pytest.mark.parametrize("path", ROUTINGS, ids=[path.stem for path in ROUTINGS])
def test_routing_holds_one_and_two_sites_wider(tech, path):
    """Routability only grows with the width: each committed routing, at its own offset, is a routing of the
    same placement one and two sites wider, whose frame keeps every grid column, track, pin crossing and offset
    that it had and gains more."""
    for wider in (1, 2):
        case, frame, router = fixed_routing(tech, path, wider)
        narrow = fixed_routing(tech, path)[1]
        assert frame.slack == narrow.slack + wider * 480
        assert set(narrow.columns) < set(frame.columns)
        assert set(narrow.metal2_tracks) < set(frame.metal2_tracks)
        assert crossings(narrow) <= crossings(frame)
        assert router._check([], "fixed routing")[0] == "sat", wider


def crossings(frame):
    """Each pin crossing as its net, Metal2 track, Metal1 track, the x of the columns that hold its landing and
    every offset at which it may be used."""
    return {(a.net, a.track_x, a.track, tuple(frame.columns[c] for c, _ in a.hedges), offset)
            for a in frame.accesses for offset in range(a.low, a.high + 1, frame.grid)}


def test_earlier_routing_with_a_piece_missing_is_refused(tech):
    """The same check on the inverter's earlier routing less one Metal1 wire of its output."""
    from slat.netlist import read_cdl
    from slat.place import Placer
    case = json.loads((ROOT / "tests" / "cases" / "route" / "slat_inv_x1.json").read_text())
    circuit = read_cdl(ROOT / "cells" / "slat_inv_x1.cdl")
    key = tuple(tuple(tuple(device) if device else None for device in entry) for entry in case["key"])
    frame = Frame(Placer(circuit, *tech).build(key, case["width_sites"], 1), circuit, *tech)
    router = Router(frame)
    where = {(p.layer, p.kind, tuple(p.rect)): p for p in frame.pieces}
    pieces = case["pieces"]
    dropped = next(entry for entry in pieces if entry[1] == "v" and entry[3] == "Y")
    held = {where[layer, kind, tuple(rect)].index for layer, kind, rect, net in pieces
            if [layer, kind, rect, net] != dropped}
    for p in frame.pieces:
        router.require(router.used[p.index] if p.index in held else z3.Not(router.used[p.index]))
    router.require(router.offset == case["offset"] // frame.grid)
    assert router._check([], "fixed routing")[0] == "unsat"


def test_bridge_must_cover_the_whole_gap():
    """A wire along track 6 that joins a landing with its end caps along y to a vertical wire beside it leaves
    a 0.07 by 0.04 um notch above the wire (the kit's DRC found it at (0.79, 2.728) in an early GDI adder
    routing), so it is no bridge; a wire as tall as the landing is."""
    from slat.model import covers, gap_box
    landing, wire = (545, 2375, 755, 2665), (825, 2520, 985, 2940)
    gap = gap_box(landing, wire)
    assert gap == (755, 2520, 825, 2665)
    nodes = [(570, 2415, 730, 2625), (825, 2415, 985, 2625)]
    assert not covers([(650, 2415, 905, 2625)] + nodes, gap)
    assert covers([(650, 2375, 905, 2665)] + nodes, gap)
    assert gap_box(wire, landing) == gap


# NET-BY-NET IMPROVEMENT

def test_improvement_is_no_worse_and_settles(tech):
    """On the fanout case at 5 sites the improved cost is no worse than the first routing's in each term, and
    one more pass changes nothing."""
    circuit, placement = placed(tech, name="fanout", width=5, cells=ROOT / "tests" / "cases" / "leaf")
    router = Router(Frame(placement, circuit, *tech))
    routing = router.route()
    assert router.settled
    assert all(routing.cost[name] <= router.first.cost[name] for name in route.COSTS)
    router.records.clear()
    again = router.improve(routing)
    assert again is routing and router.settled
    assert router.records[-1][:3] == ("improvement", 1, "settled")
    assert all(answer == "unsat" for step, _, answer, _, _ in router.records if step == "reroute")


def test_improvement_order_of_unequal_gains():
    """Two nets whose reroutes gain 3 and 1 give the same final cost whichever comes first."""
    gains = {"p": 3, "q": 1}
    for nets in (["p", "q"], ["q", "p"]):
        def reroute(routing, net):
            if net in routing["done"]:
                return None
            return {"cost": routing["cost"] - gains[net], "done": routing["done"] | {net}}
        rows = []
        final, settled = route.improve({"cost": 10, "done": frozenset()}, nets, reroute, 4, rows.append)
        assert (final["cost"], settled) == (6, True)
        assert rows[-1][:3] == ("improvement", 2, "settled")


def test_improvement_stops_at_its_pass_count():
    """A reroute that always gains still stops at the pass count, and the record says the claim is not made."""
    rows = []
    final, settled = route.improve(0, ["p"], lambda routing, net: routing - 1, 3, rows.append)
    assert (final, settled) == (-3, False)
    assert rows == [("improvement", 3, "passes spent", "", "pass 3 still changed a net, so a cheaper reroute of "
                                                           "one net is not ruled out")]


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
