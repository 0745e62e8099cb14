from dataclasses import dataclass, field
from pathlib import Path

import pytest
import z3

from slat import pins
from slat.netlist import read_cdl
from slat.place import Placer, dbu
from slat.route import Frame, RouteError, Router, rect_distance, union_area
from slat.tech import Rules, Template, load_rules, load_template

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


# WIDTHS

WIDTHS = {"M1.a": "Metal1", "M2.a": "Metal2", "V1.a": "Via1"}


def narrowest(f, layer):
    return min(min(p.rect[2] - p.rect[0], p.rect[3] - p.rect[1]) for p in f.layer_pieces[layer])


@pytest.mark.parametrize("rule", WIDTHS)
def test_width_is_the_rule(tech, inverter, rule):
    assert narrowest(frame(tech, inverter), WIDTHS[rule]) == dbu(tech[1].value(rule))


HALVED = ("miss slat-miss:generator:odd_width_halved: the frame halves a width with floor division, so a rule 5 nm "
          "wider than the kit's draws pieces 1 nm under it")


@pytest.mark.xfail(strict=True, reason=HALVED)
@pytest.mark.parametrize("rule", WIDTHS)
def test_width_follows_a_rule_5_nm_wider(tech, inverter, rule):
    value = dbu(tech[1].value(rule)) + STEP
    assert narrowest(frame(tech, inverter, {rule: um(value)}), WIDTHS[rule]) >= value


# ENCLOSURES

def enclosures(pairs):
    """Least side and end enclosure over pairs of (outer, inner) rectangles, the side of a pair being the narrower
    of its enclosures along x and y and the end the wider."""
    sides, ends = [], []
    for outer, inner in pairs:
        along_x = min(inner[0] - outer[0], outer[2] - inner[2])
        along_y = min(inner[1] - outer[1], outer[3] - inner[3])
        sides.append(min(along_x, along_y))
        ends.append(max(along_x, along_y))
    return min(sides), min(ends)


def square(x, y, size):
    return x - size // 2, y - size // 2, x + size // 2, y + size // 2


def contacts(f, gate):
    """Gate pads or diffusion contacts, each with its contact."""
    return [(f.node[c, k].rect, square(f.columns[c], f.y(k), f.contact)) for c, k in sorted(f.contact_nodes)
            if (k == f.gate_track) == gate]


def landings(f, layer):
    table = f.land if layer == "Metal1" else f.land2
    return [(landing.rect, f.cut[key].rect) for key, both in sorted(table.items()) for landing in both]


def activ(f):
    """Each diffusion contact in the Activ of its devices, across the rows; along the row the placement spaces
    them."""
    width = {device.kind: dbu(device.w) for device in f.circuit.devices}
    found = []
    for junction in f.junctions:
        bottom, top = f.activ(junction.kind, width[junction.kind])
        for k in junction.tracks:
            contact = square(junction.x, f.y(k), f.contact)
            found.append(((-f.width, bottom, 2 * f.width, top), contact))
    return found


ENCLOSURES = {
    "M1.c-pad": ("M1.c", lambda f: contacts(f, True), 0),
    "M1.c1-pad": ("M1.c1", lambda f: contacts(f, True), 1),
    "M1.c1-contact": ("M1.c1", lambda f: contacts(f, False), 1),
    "V1.c": ("V1.c", lambda f: landings(f, "Metal1"), 0),
    "V1.c1": ("V1.c1", lambda f: landings(f, "Metal1"), 1),
    "M2.c": ("M2.c", lambda f: landings(f, "Metal2"), 0),
    "M2.c1": ("M2.c1", lambda f: landings(f, "Metal2"), 1),
    "Cnt.c": ("Cnt.c", activ, 0),
}
CONTACT_SIDE = ("miss slat-miss:generator:contact_side_enclosure: a diffusion contact's Metal1 takes the half "
                "height of its track and never reads M1.c, so on tracks 1 and 7 it encloses the contact by 0.01 um "
                "whatever M1.c says")


@pytest.mark.parametrize("rule, pairs, which", [pytest.param(*case, id=name) for name, case in ENCLOSURES.items()]
                         + [pytest.param("M1.c", lambda f: contacts(f, False), 0, id="M1.c-contact",
                                         marks=pytest.mark.xfail(strict=True, reason=CONTACT_SIDE))])
def test_enclosure_at_its_limit(tech, inverter, rule, pairs, which):
    """The rule at the least enclosure that the frame draws gives that enclosure, and the rule 5 nm larger gives
    one at least as large."""
    least = enclosures(pairs(frame(tech, inverter)))[which]
    assert enclosures(pairs(frame(tech, inverter, {rule: um(least)})))[which] == least
    assert enclosures(pairs(frame(tech, inverter, {rule: um(least + STEP)})))[which] >= least + STEP


def test_enclosures_of_the_kit_table_are_its_rules(tech, inverter):
    """With the kit's table each enclosure is exactly its rule, but for the sides of the diffusion contacts, which
    the height of their track gives."""
    f = frame(tech, inverter)
    for name, (rule, pairs, which) in ENCLOSURES.items():
        assert enclosures(pairs(f))[which] == dbu(tech[1].value(rule)), name
    assert enclosures(contacts(f, False))[0] == dbu(tech[1].value("M1.c")) + 10


# RAILS

def rail_clearance(f):
    rails = [(-f.width, -f.rail_half, 2 * f.width, f.rail_half),
             (-f.width, f.height - f.rail_half, 2 * f.width, f.height + f.rail_half)]
    return min(rect_distance(p.rect, rail) for p in f.layer_pieces["Metal1"] if p.kind != "drop" for rail in rails)


def test_rails_at_the_m1e_width_keep_m1b(tech, inverter):
    """Rails exactly M1.e.width wide take M1.b, since the deck's comparison is strict; 5 nm wider they take
    M1.e."""
    rails = dbu(tech[0]["rails.width"])
    assert rails == dbu(tech[1].value("M1.e.width"))
    assert frame(tech, inverter).rail_space == dbu(tech[1].value("M1.b"))
    wider = frame(tech, inverter, {"M1.e.width": um(rails - STEP)})
    assert wider.rail_space == dbu(tech[1].value("M1.e"))


def test_rail_space_at_its_limit(tech, inverter):
    """M1.b at the least distance the frame keeps from a rail gives that distance, and 5 nm larger at least as
    much."""
    least = rail_clearance(frame(tech, inverter))
    assert least == dbu(tech[1].value("M1.b"))
    assert rail_clearance(frame(tech, inverter, {"M1.b": um(least + STEP)})) >= least + STEP


@pytest.mark.xfail(strict=True, reason="miss slat-miss:generator:m1e_rail_tracks: beside rails wider than "
                                       "M1.e.width the half height of tracks 1 and 7 never drops under a wire's, so "
                                       "past 0.19 um their Metal1 comes nearer the rail than M1.e")
def test_wide_rail_space_at_its_limit(tech, inverter):
    """Beside rails 5 nm wider than M1.e.width, M1.e at the least distance the frame keeps gives that distance,
    and 5 nm larger at least as much."""
    wide = {"M1.e.width": um(dbu(tech[0]["rails.width"]) - STEP)}
    least = rail_clearance(frame(tech, inverter, dict(wide, **{"M1.e": 0.19})))
    assert least == 190
    assert rail_clearance(frame(tech, inverter, dict(wide, **{"M1.e": um(least + STEP)}))) >= least + STEP


def via_track_one(tech):
    template = tech[0]
    return Template(dict(template.values, **{"metal1_tracks.via_first": 1}), template.path)


def test_landing_track_beside_a_rail_at_its_limit(tech, inverter):
    """Via1 on track 1 is accepted with M1.b at the room a landing with its end caps along x leaves there, and
    refused with M1.b 5 nm larger."""
    f = frame(tech, inverter)
    room = f.y(1) - f.rail_half - f.landing_half_y
    frame(tech, inverter, {"M1.b": um(room)}, via_track_one(tech))
    with pytest.raises(RouteError, match="track 1 would come within M1.b of a rail"):
        frame(tech, inverter, {"M1.b": um(room + STEP)}, via_track_one(tech))


@pytest.mark.xfail(strict=True, reason="miss slat-miss:generator:landing_track_check: the check of the Via1 "
                                       "tracks measures a landing with its end caps along x, while the frame also "
                                       "offers landings with their end caps along y, which come 0.04 um nearer the "
                                       "rail")
def test_landings_beside_a_rail_keep_m1b(tech, inverter):
    """Where the frame accepts Via1 on track 1, every landing it offers there keeps M1.b from the rail."""
    f = frame(tech, inverter)
    room = f.y(1) - f.rail_half - f.landing_half_y
    assert rail_clearance(frame(tech, inverter, {"M1.b": um(room)}, via_track_one(tech))) >= room


# PIN STRETCHES

def test_stretch_area_at_its_limit(tech, inverter):
    """Every stretch is M2.d with the kit's table, and at least M2.d larger by 5 nm of its width."""
    def areas(f):
        return {(x2 - x1) * (y2 - y1) for rects in f.stretches.values() for x1, y1, x2, y2 in rects}

    rules = tech[1]
    least = round(dbu(1) ** 2 * rules.value("M2.d"))
    assert areas(frame(tech, inverter)) == {least}
    width, _ = pins.stretch_size(*tech)
    larger = least + STEP * width
    assert min(areas(frame(tech, inverter, {"M2.d": larger / dbu(1) ** 2}))) >= larger


def via2_enclosures(f):
    """Least (side, end) enclosure of a Via2 of V2.a on each stretch's landing."""
    size = dbu(f.rules.value("V2.a"))
    pairs = []
    for (x, k), rects in f.stretches.items():
        via = (x - size / 2, f.y(k) - size / 2, x + size / 2, f.y(k) + size / 2)
        pairs += [(rect, via) for rect in rects]
    return enclosures(pairs)


def held_via2(f):
    side, end = via2_enclosures(f)
    return side >= dbu(f.rules.value("V2.c")) and end >= dbu(f.rules.value("V2.c1"))


def test_stretch_holds_the_via2_at_the_kit_rules(tech, inverter):
    """With the kit's table a Via2 on the landing has exactly V2.c at its sides and V2.c1 at its ends."""
    rules = tech[1]
    assert via2_enclosures(frame(tech, inverter)) == (dbu(rules.value("V2.c")), dbu(rules.value("V2.c1")))


VIA2_END = ("miss slat-miss:generator:stretch_via2_end: a stretch with the landing at its end gives the landing "
            "M2.c1 past the Via1, not V2.c1 past a stacked Via2")
STACKED = ["V2.c",
           pytest.param("V2.c1", marks=pytest.mark.xfail(strict=True, reason=VIA2_END)),
           pytest.param("V2.a", marks=pytest.mark.xfail(strict=True, reason=f"{HALVED}; {VIA2_END}"))]


@pytest.mark.parametrize("rule", STACKED)
def test_stretch_holds_a_via2_past_its_rule(tech, inverter, rule):
    """With V2.a, V2.c or V2.c1 5 nm larger, a Via2 on each stretch's landing still has V2.c at its sides and
    V2.c1 at its ends."""
    assert held_via2(frame(tech, inverter, {rule: tech[1].value(rule) + um(STEP)}))


def test_stretch_band_at_its_limit(tech, inverter):
    """The stretch of pin track 2 with the landing at its top end is offered with M2.b at its distance from
    Metal2 of the rails' width on the VSS line, and not with M2.b 5 nm larger."""
    f = frame(tech, inverter)
    lowest = 2 * f.pitch + f.metal2_end - pins.stretch_size(*tech)[1]
    assert all(rect[1] > lowest for rects in f.stretches.values() for rect in rects)
    distance = lowest - f.rail_half

    def bottoms(values):
        return {rect[1] for rects in frame(tech, inverter, values).stretches.values() for rect in rects}

    assert lowest in bottoms({"M2.b": um(distance)})
    assert min(bottoms({"M2.b": um(distance + STEP)})) > lowest
