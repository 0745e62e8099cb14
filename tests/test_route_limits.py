from dataclasses import dataclass, field
from pathlib import Path

import pytest
import z3

from slat.netlist import read_cdl
from slat.place import Placer, dbu
from slat.route import Frame, Router, rect_distance, union_area
from slat.tech import Rules, load_rules, load_template

ROOT = Path(__file__).parent.parent
STEP = 5        # nm past each limit


@pytest.fixture(scope="module")
def tech():
    return load_template(), load_rules()


@pytest.fixture(scope="module")
def inverter(tech):
    """The inverter's first placement one site wider than its least width, so that its nets have room around the
    pieces that a case forces."""
    circuit = read_cdl(ROOT / "cells" / "slat_inv_x1.cdl")
    placer = Placer(circuit, *tech)
    least, _, _ = placer.least_width()
    placement, _, _ = placer.solve(least, 1)
    return circuit, placer.build(placement.key, least + 1, 1)


@pytest.fixture(scope="module")
def routers(tech, inverter):
    """One router per rule table, shared by the cases that ask the same model. Island cuts that one query adds hold
    for every routing, so they change no later answer."""
    built = {}

    def router(values=None):
        key = tuple(sorted((values or {}).items()))
        if key not in built:
            built[key] = Router(frame(tech, inverter, values))
        return built[key]
    return router


def table(rules, values):
    """A copy of the rule table with some values changed, in um (um2 for areas)."""
    rows = {name: dict(row) for name, row in rules.rows.items()}
    for name, value in values.items():
        rows[name]["value"] = float(value)
    return Rules(rows, rules.path)


def frame(tech, inverter, values=None, template=None):
    circuit, placement = inverter
    return Frame(placement, circuit, template or tech[0], table(tech[1], values or {}))


def piece(frame, layer, kind, *points, turn=0):
    """The piece of a layer and kind on grid points given as (x, track), x in placement coordinates; turn picks a
    landing's end caps, along x (0) or along y (1)."""
    column = {x: c for c, x in enumerate(frame.columns)}
    anchors = tuple((column[x], track) for x, track in points)
    found = [p for p in frame.pieces if (p.layer, p.kind, p.anchors) == (layer, kind, anchors)]
    return found[turn]


def answer(router, used, unused=(), scope=()):
    """z3's answer whether the cell routes with every (piece, net) of used in use for its net and no piece of
    unused in use."""
    model = router.model
    terms = list(scope)
    for p, net in used:
        terms += [router.used[p.index], model.carries(p, net)]
    terms += [z3.Not(router.used[p.index]) for p in unused]
    return router._check(terms, "limit case")[0]


def um(nm):
    return nm / dbu(1)


# PAIRS OF PIECES

@dataclass
class Scene:
    pair: list                                      # two (piece, net) whose distance the rule limits
    held: list = field(default_factory=list)        # more (piece, net) in use with them
    unused: list = field(default_factory=list)


def stacked(f):
    """Two vertical wires of Y on adjacent columns with their ends joined along tracks 2 and 3: a ring whose hole
    no wire along a track fills."""
    return Scene([(piece(f, "Metal1", "v", (x, 2), (x, 3)), "Y") for x in (255, 510)],
                 [(piece(f, "Metal1", "h", (255, k), (510, k)), "Y") for k in (2, 3)])


def touching(f):
    """Via1 landings of Y and A on adjacent columns, their end caps along the track overlapping."""
    return Scene([(piece(f, "Metal1", "land", (255, 2)), "Y"), (piece(f, "Metal1", "land", (510, 2)), "A")])


def bridged(f):
    """Wire ends of Y and A on adjacent columns of track 2, which no bridge of one net can join."""
    return Scene([(piece(f, "Metal1", "node", (255, 2)), "Y"), (piece(f, "Metal1", "node", (510, 2)), "A")])


def unbridged(f):
    """Two wire ends of Y on adjacent columns of track 2 with the wire between them left out."""
    return Scene([(piece(f, "Metal1", "node", (255, 2)), "Y"), (piece(f, "Metal1", "node", (510, 2)), "Y")],
                 unused=[piece(f, "Metal1", "h", (255, 2), (510, 2))])


def notch(f):
    """A landing of Y with its end caps along y and a vertical wire of Y on the next column, joined by a wire
    along track 6 that is lower than the landing, which leaves the notch that the kit's DRC found in an early
    routing of the GDI adder."""
    landing, wire = piece(f, "Metal1", "land", (255, 6), turn=1), piece(f, "Metal1", "v", (510, 5), (510, 6))
    return Scene([(landing, "Y"), (wire, "Y")], [(piece(f, "Metal1", "h", (255, 6), (510, 6)), "Y")])


def parallel(f):
    """Two vertical Metal2 wires of Y on adjacent columns with their ends joined along tracks 2 and 3."""
    return Scene([(piece(f, "Metal2", "v", (x, 2), (x, 3)), "Y") for x in (255, 510)],
                 [(piece(f, "Metal2", "h", (255, k), (510, k)), "Y") for k in (2, 3)])


def offset_runs(f):
    """Vertical Metal2 wires of Y and A on adjacent columns, one track apart, corner to corner."""
    left, right = piece(f, "Metal2", "v", (255, 2), (255, 3)), piece(f, "Metal2", "v", (510, 3), (510, 4))
    return Scene([(left, "Y"), (right, "A")])


def cuts(f):
    """Two Via1 cuts of Y on adjacent columns of track 2."""
    return Scene([(piece(f, "Via1", "cut", (255, 2)), "Y"), (piece(f, "Via1", "cut", (510, 2)), "Y")])


# rule, scene, and values held in both tables so that they do not decide the case
PAIRS = {
    "M1.b-stacked": ("M1.b", stacked, {}),
    "M1.b-bridged": ("M1.b", bridged, {}),
    "M1.b-unbridged": ("M1.b", unbridged, {}),
    "M1.b-notch": ("M1.b", notch, {}),
    "M2.b-parallel": ("M2.b", parallel, {}),
    "M2.b-bridged": ("M2.b", offset_runs, {}),
    "V1.b": ("V1.b", cuts, {}),
}


def limit_routers(tech, inverter, routers, rule, scene, held_values):
    """Routers at the scene's distance and 5 nm past it, with the scene of each frame."""
    base = scene(frame(tech, inverter, held_values))
    distance = rect_distance(base.pair[0][0].rect, base.pair[1][0].rect)
    found = []
    for value in (distance, distance + STEP):
        router = routers(dict(held_values, **{rule: um(value)}))
        each = scene(router.frame)
        assert [p.rect for p, _ in each.pair] == [p.rect for p, _ in base.pair]
        found.append((router, each))
    return distance, found


@pytest.mark.parametrize("name", PAIRS)
def test_pair_at_its_limit(tech, inverter, routers, name):
    """With the rule at the pieces' distance both may be used; with the rule 5 nm larger they may not, though
    each may alone."""
    rule, scene, held_values = PAIRS[name]
    _, ((at, near), (past, far)) = limit_routers(tech, inverter, routers, rule, scene, held_values)
    assert answer(at, near.pair + near.held, near.unused) == "sat"
    assert answer(past, far.pair + far.held, far.unused) == "unsat"
    for alone in far.pair:
        assert answer(past, [alone] + far.held, far.unused) == "sat", alone


def test_touching_landings_of_one_net(routers):
    """Landings that overlap may both be used for one net and not for two. Each also comes 0.03 um from the wire
    end under the other, so M1.b is held at that distance, and V1.b and M2.b under the distances of the cuts and
    the Metal2 beneath them, which leaves the overlap alone to decide."""
    router = routers({"M1.b": 0.03, "V1.b": 0.065, "M2.b": 0.055})
    f = router.frame
    first, second = (p for p, _ in touching(f).pair)
    assert rect_distance(first.rect, second.rect) == 0
    for landing, end in ((first, second.anchors[0]), (second, first.anchors[0])):
        assert rect_distance(landing.rect, f.node[end].rect) == 30
    assert answer(router, [(first, "Y"), (second, "Y")]) == "sat"
    assert answer(router, [(first, "Y"), (second, "A")]) == "unsat"


def test_bridge_joins_wire_ends_past_the_limit(tech, inverter, routers):
    """Past M1.b, the two wire ends of one net that may not stand apart may be used once the wire between them
    fills the gap."""
    distance, (_, (past, far)) = limit_routers(tech, inverter, routers, "M1.b", unbridged, {})
    assert distance == 95
    wire = far.unused[0]
    assert answer(past, far.pair + [(wire, "Y")]) == "sat"


# AREAS

@dataclass
class Island:
    used: list          # (piece, net)
    unused: list        # pieces that the island may not use
    only: dict          # net -> the only Metal1 grid points it may hold
    rects: list         # the rectangles whose union is the area at the limit
    wire: int           # width of the wire whose 5 nm is the step past the limit


def net_area(f):
    """A's Metal1 held to its gate pad and one wire along track 4 to the next column."""
    pad, wire, end = (piece(f, "Metal1", "node", (510, 4)), piece(f, "Metal1", "h", (510, 4), (765, 4)),
                      piece(f, "Metal1", "node", (765, 4)))
    return Island([(pad, "A"), (wire, "A"), (end, "A")], [], {"A": {pad.anchors[0], end.anchors[0]}},
                  [pad.rect, wire.rect, end.rect], wire.rect[3] - wire.rect[1])


def cut_island(f):
    """A cut of Y on track 2 whose landing, with its end caps along x, reaches M1.d only down to Y's contact."""
    cut, landing, wire, contact = (piece(f, "Via1", "cut", (255, 2)), piece(f, "Metal1", "land", (255, 2)),
                                   piece(f, "Metal1", "v", (255, 1), (255, 2)), piece(f, "Metal1", "node", (255, 1)))
    others = [piece(f, "Metal1", "land", (255, 2), turn=1), piece(f, "Metal1", "h", (-85, 2), (255, 2)),
              piece(f, "Metal1", "h", (255, 2), (510, 2)), piece(f, "Metal1", "v", (255, 2), (255, 3))]
    return Island([(cut, "Y"), (landing, "Y"), (wire, "Y")], others, {}, [landing.rect, wire.rect, contact.rect],
                  wire.rect[2] - wire.rect[0])


def pad_island(f):
    """A cut of A on its gate pad whose landing and pad together are the island, every wire from the pad left
    out."""
    cut, landing, pad = (piece(f, "Via1", "cut", (510, 4)), piece(f, "Metal1", "land", (510, 4)),
                         piece(f, "Metal1", "node", (510, 4)))
    others = [piece(f, "Metal1", "land", (510, 4), turn=1), piece(f, "Metal1", "h", (255, 4), (510, 4)),
              piece(f, "Metal1", "h", (510, 4), (765, 4)), piece(f, "Metal1", "v", (510, 3), (510, 4)),
              piece(f, "Metal1", "v", (510, 4), (510, 5))]
    return Island([(cut, "A"), (landing, "A")], others, {}, [landing.rect, pad.rect], f.wire_half * 2)


def metal2_island(f):
    """A cut of Y on track 3 whose Metal2 landing, with its end caps along y, reaches M2.d two wires up its
    column."""
    cut, landing = piece(f, "Via1", "cut", (255, 3)), piece(f, "Metal2", "land", (255, 3), turn=1)
    wires = [piece(f, "Metal2", "v", (255, 3), (255, 4)), piece(f, "Metal2", "v", (255, 4), (255, 5))]
    top = piece(f, "Metal2", "node", (255, 5))
    others = [piece(f, "Metal2", "land", (255, 3)), piece(f, "Metal2", "h", (-85, 3), (255, 3)),
              piece(f, "Metal2", "h", (255, 3), (510, 3)), piece(f, "Metal2", "v", (255, 2), (255, 3)),
              piece(f, "Metal2", "v", (255, 5), (255, 6))]
    return Island([(cut, "Y"), (landing, "Y")] + [(wire, "Y") for wire in wires], others, {},
                  [landing.rect] + [wire.rect for wire in wires] + [top.rect], 2 * f.metal2_half)


AREAS = {
    "M1.d-net": ("M1.d", net_area),
    "M1.d-cut": ("M1.d", cut_island),
    "M1.d-pad": ("M1.d", pad_island),
    "M2.d-cut": ("M2.d", metal2_island),
}


def only(router, held):
    model = router.model
    return [z3.Not(bools[net]) for net, keys in held.items()
            for key, bools in model.net1.items() if key not in keys and net in bools]


@pytest.mark.parametrize("name", AREAS)
def test_area_at_its_limit(tech, inverter, routers, name):
    """With the rule at the island's area the cell routes; with the rule larger by 5 nm of the island's wire it
    does not, and it does again once the island may grow."""
    rule, scene = AREAS[name]
    base = scene(frame(tech, inverter))
    area = union_area(base.rects)
    answers = []
    for value in (area, area + STEP * base.wire):
        router = routers({rule: value / dbu(1) ** 2})
        island = scene(router.frame)
        assert island.rects == base.rects
        answers.append(answer(router, island.used, island.unused, only(router, island.only)))
    answers.append(answer(router, island.used))
    assert answers == ["sat", "unsat", "sat"]


# CLEARANCE FROM PIN CROSSINGS

def shifted(rect, offset):
    return rect[0] + offset, rect[1], rect[2] + offset, rect[3]


def clear_offsets(f, rect, target, space):
    """The offset at which rect, in cell coordinates, is the least far from target that still keeps space, and
    the next offset step toward target."""
    toward = f.grid if rect[2] <= target[0] else -f.grid
    for offset in range(0, f.slack + 1, f.grid):
        here, nearer = (rect_distance(shifted(rect, step), target) for step in (offset, offset + toward))
        if here >= space > nearer:
            return offset, offset + toward
    raise AssertionError(f"no offset puts {rect} at {space} from {target}")


@dataclass
class Clearance:
    crossing: tuple     # A's Metal2 track, Metal1 track and stretch number
    layer: str
    kind: str
    point: tuple
    net: str = "Y"
    held_values: dict = field(default_factory=dict)


CLEARANCES = {
    # M2.b from the Metal2 of the Via2 that OpenROAD lands on A's pad, on either side and past its corner
    "M2.b-pad-via-left": Clearance((720, 4, 0), "Metal2", "node", (-85, 4)),
    "M2.b-pad-via-right": Clearance((1200, 4, 0), "Metal2", "node", (1105, 4)),
    "M2.b-pad-via-corner": Clearance((1200, 5, 2), "Metal2", "node", (510, 3)),
    # M1.b and M2.b held low, since a cut that near A's landing on its track would break them first
    "V1.b-landing": Clearance((1200, 4, 0), "Via1", "cut", (255, 4), held_values={"M1.b": 0.03, "M2.b": 0.03}),
}


def clearance_case(router, case):
    f = router.frame
    track_x, track, number = case.crossing
    if case.layer == "Metal2":
        x1, y1, x2, y2 = f.stretches[track_x, track][number]
        target, space = (x1 - f.pad_margin, y1, x2 + f.pad_margin, y2), f.metal2_space
    else:
        half = f.via_half
        target, space = (track_x - half, f.y(track) - half, track_x + half, f.y(track) + half), f.via_space
    other = piece(f, case.layer, case.kind, case.point)
    return f, other, target, space


@pytest.mark.parametrize("name", CLEARANCES)
def test_clearance_from_a_pin_at_its_limit(routers, name):
    """Y's piece at the offset that puts it at the rule from A's reserved crossing is accepted, one offset step
    nearer it is refused, and that offset without the piece is accepted."""
    case = CLEARANCES[name]
    router = routers(case.held_values)
    f, other, target, space = clearance_case(router, case)
    offset, nearer = clear_offsets(f, other.rect, target, space)
    if not name.endswith("corner"):
        assert rect_distance(shifted(other.rect, offset), target) == space
    if case.layer == "Metal2" and not name.endswith("corner"):
        # the refused step is M2.b from the pad itself, which the router kept before the Via2 margin
        pad = f.stretches[case.crossing[0], case.crossing[1]][case.crossing[2]]
        assert f.pad_margin == STEP
        assert rect_distance(shifted(other.rect, nearer), pad) == space
    model = router.model
    track_x, track, number = case.crossing
    crossing = [model.crossing[track_x, track]["A"], model.reserve[track_x, track][number]]
    at = [model.offset == offset // f.grid]
    near = [model.offset == nearer // f.grid]
    assert answer(router, [(other, case.net)], scope=crossing + at) == "sat"
    assert answer(router, [(other, case.net)], scope=crossing + near) == "unsat"
    assert answer(router, [], scope=crossing + near) == "sat"


# CELL EDGES

EDGES = {
    "M1.b-left": ("Metal1", "node", -425, "Y"),
    "M1.b-right": ("Metal1", "node", 1445, "A"),
    "V1.b-left": ("Via1", "cut", -425, "Y"),
    "V1.b-right": ("Via1", "cut", 1445, "A"),
    "M2.b-left": ("Metal2", "node", -425, "Y"),
    "M2.b-right": ("Metal2", "node", 1445, "A"),
}


@pytest.mark.parametrize("name", EDGES)
def test_cell_edge_at_its_limit(tech, routers, name):
    """A piece on the outermost column, track 3, at the offset that puts it half its layer's space from the cell
    edge is accepted, one offset step nearer it is refused, and that offset without it is accepted."""
    layer, kind, x, net = EDGES[name]
    router = routers()
    f = router.frame
    keep = {"Metal1": f.space, "Via1": f.via_space, "Metal2": f.metal2_space}[layer] // 2
    assert keep == dbu(tech[1].value(name.split("-")[0])) // 2
    other = piece(f, layer, kind, (x, 3))
    if name.endswith("left"):
        offset = keep - other.rect[0]
        nearer = offset - f.grid
    else:
        offset = f.width - keep - other.rect[2]
        nearer = offset + f.grid
    assert 0 < offset < f.slack
    at, near = router.offset == offset // f.grid, router.offset == nearer // f.grid
    assert answer(router, [(other, net)], scope=[at]) == "sat"
    assert answer(router, [(other, net)], scope=[near]) == "unsat"
    assert answer(router, [], scope=[near]) == "sat"
