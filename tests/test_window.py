import json
from pathlib import Path

import pytest
import z3

from slat import window
from slat.netlist import read_cdl
from slat.place import Placer, mirror
from slat.route import Router
from slat.tech import load_rules, load_template

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "leaf"
ROUTINGS = sorted((ROOT / "tests" / "cases" / "route").glob("*.json"))


@pytest.fixture(scope="module")
def tech():
    return load_template(), load_rules()


def routed(path, tech):
    """The circuit, placement and pieces (layer, kind, rect) -> net of a committed routing."""
    case = json.loads(path.read_text())
    circuit = read_cdl(ROOT / case["cells"] / f"{case['cell']}.cdl")
    key = tuple(tuple(tuple(device) if device else None for device in entry) for entry in case["key"])
    placement = Placer(circuit, *tech).build(key, case["width_sites"], 1)
    held = {(layer, kind, tuple(rect)): net for layer, kind, rect, net in case["pieces"]}
    return circuit, placement, held


def fixed_window(circuit, placement, first, last, held, tech, drop=None):
    """The window model of a run with the routing cut down to its region fixed, less the piece drop."""
    frame = window.frame(placement, first, last, circuit, *tech)
    router = Router(frame)
    model = router.model
    for p in frame.pieces:
        net = held.get((p.layer, p.kind, tuple(p.rect)))
        if net is None or (p.layer, p.kind, tuple(p.rect)) == drop:
            router.require(z3.Not(router.used[p.index]))
            continue
        router.require(router.used[p.index])
        if p.kind == "node":
            router.require((model.net2 if p.layer == "Metal2" else model.net1)[p.anchors[0]][net])
    return frame, router


# V4: A WINDOW IS A RELAXATION

@pytest.mark.parametrize("path", ROUTINGS, ids=[path.stem for path in ROUTINGS])
def test_every_window_accepts_the_routing_cut_down(tech, path):
    """Every window of two to four columns of each committed routing, its pieces in the region fixed as
    routed and everything else unused, routes (design review V4)."""
    circuit, placement, held = routed(path, tech)
    checked = 0
    for first, last in window.runs(placement):
        frame, router = fixed_window(circuit, placement, first, last, held, tech)
        assert router.decide("fixed window")[0] == "sat", (first, last)
        checked += 1
    # a cell of one column, the inverter and the tie, has no run of two columns
    assert checked == len(window.runs(placement)) == sum(max(len(placement.slots) - size + 1, 0) for size in (2, 3, 4))


@pytest.mark.parametrize("name", ("slat_inv_x1", "slat_tie"))
def test_every_window_accepts_the_built_routing(tech, monkeypatch, tmp_path, name):
    """The same for the routing that the generator builds today for each routed cell of the library."""
    from slat import draw, leaf
    seen = {}
    original = draw.leaf

    def capture(frame, routing):
        seen["frame"], seen["routing"] = frame, routing
        return original(frame, routing)

    monkeypatch.setattr(draw, "leaf", capture)
    leaf.generate(name, out=tmp_path)
    frame, routing = seen["frame"], seen["routing"]
    held = {(p.layer, p.kind, tuple(p.rect)): routing.nets[p.index] for p in frame.pieces if p.index in routing.nets}
    placement = frame.placement
    # the inverter is one column and has no run; the tie is two
    assert len(window.runs(placement)) == {"slat_inv_x1": 0, "slat_tie": 1}[name]
    for first, last in window.runs(placement):
        _, router = fixed_window(frame.circuit, placement, first, last, held, tech)
        assert router.decide("fixed window")[0] == "sat", (first, last)


def test_window_refuses_a_cut_down_routing_less_a_wire(tech):
    """The check is not empty: the GDI adder's routing in its forced order, less one Metal1 wire that joins
    two contacts of a net inside a window, is refused there."""
    circuit, placement, held = routed(ROOT / "tests" / "cases" / "route" / "gdi_order17.json", tech)
    refused = 0
    for first, last in window.runs(placement, sizes=(4,)):
        frame = window.frame(placement, first, last, circuit, *tech)
        inside = {(p.layer, p.kind, tuple(p.rect)) for p in frame.pieces}
        wires = sorted(k for k, net in held.items() if k in inside and k[0] == "Metal1" and k[1] == "v"
                       and net not in ("VDD", "VSS"))
        for wire in wires[:2]:
            _, router = fixed_window(circuit, placement, first, last, held, tech, drop=wire)
            refused += router.decide("window less a wire")[0] == "unsat"
    assert refused > 0


# RUNS

def test_runs_of_two_to_four_columns():
    from types import SimpleNamespace
    placement = SimpleNamespace(slots=[None] * 5)
    assert window.runs(placement) == [(0, 1), (1, 2), (2, 3), (3, 4), (0, 2), (1, 3), (2, 4), (0, 3), (1, 4)]


def test_self_contained_by_hand():
    """A run whose first column holds one device alone, followed by a column with the other row, takes its first
    pitch from the column before it, so it is not checked alone; any other run is."""
    n, p = ("MN0", False), ("MP0", False)
    assert window.self_contained(((n, p), (("MN1", False), ("MP1", False))))
    assert window.self_contained(((n, None), (("MN1", False), None)))
    assert not window.self_contained(((n, None), (None, ("MP1", False))))
    assert not window.self_contained(((n, None), (("MN1", False), ("MP1", False))))
    assert window.self_contained(((n, p), (None, ("MP1", False))))
    assert not window.self_contained(((n, p),))


def test_window_is_the_same_in_any_placement(tech):
    """A run's window drawn from two placements that hold it at different places is the same window."""
    circuit, placement, _ = routed(ROOT / "tests" / "cases" / "route" / "gdi_order17.json", tech)
    key = placement.key
    shifted = Placer(circuit, *tech).build(key[3:] + key[:3], placement.width_sites, 2)
    run = key[3:6]
    here = window.frame(placement, 3, 5, circuit, *tech)
    there = window.frame(shifted, 0, 2, circuit, *tech)
    assert window.run_key(shifted, 0, 2) == run
    assert window.shape(here) == window.shape(there)
    assert here.outside == there.outside


def test_mirror_window_is_the_reflection(tech):
    """Each run of the GDI adder's forced order and its mirror image draw reflected windows, and a window is not
    the reflection of a different run."""
    circuit, placement, _ = routed(ROOT / "tests" / "cases" / "route" / "gdi_order17.json", tech)
    placer = Placer(circuit, *tech)
    for first, last in window.runs(placement):
        run = window.run_key(placement, first, last)
        here = window.frame(placement, first, last, circuit, *tech)
        alone = placer.build(mirror(run), 40, 0)
        image = window.frame(alone, 0, len(run) - 1, circuit, *tech)
        assert window.mirrors(here, image), window.describe(run)
    other = window.frame(placement, 0, 1, circuit, *tech)
    assert not window.mirrors(window.frame(placement, 1, 2, circuit, *tech), other)


# THE WINDOW COUNT

class Answering(Router):
    answer = "sat"

    def decide(self, step):
        return self.answer, 1


def test_window_count_just_past_its_limit_is_undecided(tech, monkeypatch):
    """nand3's first placement has 3 runs: a count of 3 window queries checks them all, a count of 2 stops
    undecided."""
    monkeypatch.setattr(window, "Router", Answering)
    circuit = read_cdl(CASES / "nand3.cdl")
    placer = Placer(circuit, *tech)
    placement, _, _ = placer.solve(5, 1)
    assert len(window.runs(placement)) == 3
    rows = []
    checks = window.Windows(placer, circuit, *tech, 1, 10, 3, lambda *row: rows.append(row))
    assert checks.check(placement, "window") is False and checks.queries == 3 and len(rows) == 3
    checks = window.Windows(placer, circuit, *tech, 1, 10, 2, lambda *row: rows.append(row))
    with pytest.raises(window.WindowLimit, match="undecided, 2 window queries"):
        checks.check(placement, "window")


def test_each_run_is_checked_once(tech, monkeypatch):
    """A second placement holding the same runs costs no query."""
    monkeypatch.setattr(window, "Router", Answering)
    circuit = read_cdl(CASES / "nand3.cdl")
    placer = Placer(circuit, *tech)
    placement, _, _ = placer.solve(5, 1)
    checks = window.Windows(placer, circuit, *tech, 1, 10, 10, lambda *row: None)
    checks.check(placement, "window")
    spent = checks.queries
    assert checks.check(placement, "window") is False and checks.queries == spent


def test_unsat_window_cuts_its_run_and_mirror(tech, monkeypatch):
    """A window answered unsat cuts its run and, when the mirror draws the reflected window, the mirror image."""
    monkeypatch.setattr(window, "Router", type("Refusing", (Answering,), {"answer": "unsat"}))
    circuit = read_cdl(CASES / "nand3.cdl")
    placer = Placer(circuit, *tech)
    placement, _, _ = placer.solve(5, 1)
    rows = []
    checks = window.Windows(placer, circuit, *tech, 1, 10, 10, lambda *row: rows.append(row))
    assert checks.check(placement, "window") is True and checks.queries == 1
    run = window.run_key(placement, 0, 1)
    assert placer.run_cuts == [run, mirror(run)]
    assert rows[0][3] == "unsat" and "and its mirror image" in rows[0][5]
