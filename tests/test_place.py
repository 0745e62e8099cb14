import itertools
from pathlib import Path

import pytest

from slat.netlist import read_cdl
from slat.place import MEASURE, PlaceError, Placer, Spacing, contact_nets, diffusion_graph, least_runs, measure
from slat.tech import load_rules, load_template

CASES = Path(__file__).parent / "cases" / "leaf"
CELLS = Path(__file__).parent.parent / "cells"


@pytest.fixture(scope="module")
def tech():
    return load_template(), load_rules()


class Enumerating(Placer):
    """Excludes one placement at a time, so that repeated solves list every placement."""

    def exclude(self, placement):
        self.cuts.append(placement.key)


class Unbroken(Enumerating):
    """The same model without symmetry breaking."""

    def _symmetry(self, *args):
        pass


def every_placement(placer, width):
    keys = set()
    while True:
        placement, answer, _ = placer.solve(width, len(keys) + 1)
        if placement is None:
            assert answer == "INFEASIBLE"
            return keys
        assert placement.key not in keys
        keys.add(placement.key)
        placer.exclude(placement)


def orbit(circuit, key):
    """Mirror image and swaps of identical devices, computed apart from the placer."""
    devices = {d.name: d for d in circuit.devices}
    classes = {}
    for d in circuit.devices:
        classes.setdefault((d.kind, d.model, d.w, d.l, d.gate, frozenset((d.drain, d.source))), []).append(d.name)
    renames = [{}]
    for names in classes.values():
        renames = [dict(rename, **dict(zip(names, order)))
                   for rename in renames for order in itertools.permutations(names)]
    mirrored = tuple(tuple((d[0], not d[1]) if d else None for d in column) for column in reversed(key))
    members = set()
    for image in (key, mirrored):
        for rename in renames:
            members.add(tuple(
                tuple((rename[d[0]], d[1] != (devices[d[0]].drain != devices[rename[d[0]]].drain)) if d else None
                      for d in column)
                for column in image))
    return members


def every_fit(placer, width):
    """Every pairing, order and flip whose packed width fits, by brute force."""
    rows = {kind: [d for d in placer.circuit.devices if d.kind == kind] for kind in "np"}

    def pairings(nmos, pmos):
        if not nmos:
            yield [(None, p) for p in pmos]
            return
        first, rest = nmos[0], nmos[1:]
        for columns in pairings(rest, pmos):
            yield [(first, None)] + columns
        for p in pmos:
            if p.gate == first.gate:
                for columns in pairings(rest, [q for q in pmos if q is not p]):
                    yield [(first, p)] + columns

    keys = set()
    for columns in pairings(rows["n"], rows["p"]):
        for order in itertools.permutations(columns):
            names = [d.name for column in order for d in column if d]
            for flips in itertools.product((False, True), repeat=len(names)):
                flipped = dict(zip(names, flips))
                key = tuple(tuple((d.name, flipped[d.name]) if d else None for d in column) for column in order)
                try:
                    placer.build(key, width, 0)
                except PlaceError:
                    continue
                keys.add(key)
    return keys


@pytest.fixture(scope="module")
def fingers(tech):
    """Placements of the two-finger inverter at its least width and one site more, with and without
    symmetry breaking."""
    circuit = read_cdl(CASES / "fingers.cdl")
    least, _, _ = Placer(circuit, *tech).least_width()
    placements = {}
    for width in (least, least + 1):
        placements[width] = (every_placement(Enumerating(circuit, *tech), width),
                             every_placement(Unbroken(circuit, *tech), width))
    return circuit, least, placements


# SPACING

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
    assert placement.packed == xs[-1] + placer.spacing.edge <= placement.width


# LEAST WIDTH

@pytest.mark.parametrize("name, sites", [
    ("slat_inv_x1", 3),
    ("slat_tie", 4),
    ("slat_fa_gdi_x1", 14),
    ("slat_fa_mirror_x1", 17),
])
def test_root_bound_is_the_least_width(tech, name, sites):
    placer = Placer(read_cdl((CASES if (CASES / f"{name}.cdl").is_file() else CELLS) / f"{name}.cdl"), *tech)
    assert placer.root_bound() == sites
    least, answer, _ = placer.least_width()
    assert (least, answer) == (sites, "OPTIMAL")
    placement, answer, conflicts = placer.solve(sites - 1, 0)
    assert placement is None and answer == "INFEASIBLE"
    # refuted by the root LP, before any search
    assert conflicts == 0
    placement, answer, _ = placer.solve(sites, 1)
    assert answer == "OPTIMAL"
    assert (sites - 1) * placer.site < placement.packed <= placement.width == sites * placer.site


@pytest.mark.parametrize("name", ["slat_fa_gdi_x1", "slat_fa_mirror_x1"])
def test_adder_cases_are_the_cells(name):
    """The adders' cases under tests/cases/ keep the proved widths above tied to the library's netlists."""
    assert (CASES / f"{name}.cdl").read_text() == (CELLS / f"{name}.cdl").read_text()


def test_counted_cut_by_hand(tech):
    gdi = read_cdl(CELLS / "slat_fa_gdi_x1.cdl")
    pmos = [d for d in gdi.devices if d.kind == "p"]
    graph = diffusion_graph(pmos)
    # VDD ends five channels, ci_n two, and the nine other nets one each
    odd = {net for net in graph.nodes if graph.degree(net) % 2}
    assert odd == {"VDD", "a_n", "A", "x", "xb", "CI", "s_n", "co_n", "S", "CO"}
    # five runs at least, so four gaps
    assert least_runs(pmos) == 5

    # VSS ends nine channels, n2 three, S and CO one each
    mirror = read_cdl(CELLS / "slat_fa_mirror_x1.cdl")
    assert least_runs([d for d in mirror.devices if d.kind == "n"]) == 2

    # two fingers in parallel close a loop with no odd net, which still takes one run
    fingers = read_cdl(CASES / "fingers.cdl")
    assert least_runs([d for d in fingers.devices if d.kind == "n"]) == 1


def test_no_narrower_placement(tech):
    placer = Placer(read_cdl(CELLS / "slat_inv_x1.cdl"), *tech)
    least, _, _ = placer.least_width()
    assert least == 3
    placement, answer, _ = placer.solve(least - 1, 0)
    assert placement is None and answer == "INFEASIBLE"


def test_model_admits_exactly_the_placements_that_fit(tech, fingers):
    circuit, least, placements = fingers
    for width, (_, every) in placements.items():
        assert every == every_fit(Unbroken(circuit, *tech), width)
    for name in ("unequal.cdl", "slat_tie.cdl"):
        circuit = read_cdl((CELLS if name.startswith("slat") else CASES) / name)
        least, _, _ = Placer(circuit, *tech).least_width()
        for width in (least, least + 1):
            assert every_placement(Unbroken(circuit, *tech), width) == every_fit(Unbroken(circuit, *tech), width)


# SYMMETRY AND CUTS

def test_symmetry_breaking_keeps_an_orbit_member(tech, fingers):
    circuit, least, placements = fingers
    assert least == 4
    for width, (kept, every) in placements.items():
        assert kept <= every
        for key in every:
            assert orbit(circuit, key) & kept, key
    # at 4 sites each of the 4 kept placements stands for 4 more
    assert (len(placements[4][0]), len(placements[4][1])) == (4, 16)
    assert len(placements[5][0]) < len(placements[5][1])


def test_cut_removes_exactly_the_orbit(tech, fingers):
    circuit, least, placements = fingers
    kept = placements[least + 1][0]
    chosen = {}
    for key in sorted(kept, key=repr):
        chosen.setdefault(len(orbit(circuit, key) & kept), key)
    # orbits with one kept member and with two (equal end keys keep the mirror image)
    assert set(chosen) == {1, 2}
    for key in chosen.values():
        placer = Enumerating(circuit, *tech)
        placer.cut(placer.build(key, least + 1, 1))
        left = every_placement(placer, least + 1)
        assert left == kept - orbit(circuit, key)
        assert len(kept) - len(left) == len(orbit(circuit, key) & kept)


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
    # one column with four flips, each placement cut together with its mirror image
    assert len(seen) == 2


# UNDECIDED

def test_conflict_limit_is_undecided(tech):
    placer = Placer(read_cdl(CASES / "nand3.cdl"), *tech, conflicts=0)
    with pytest.raises(PlaceError, match="conflicts"):
        placer.solve(5, 1)


def test_query_just_past_its_limit_is_undecided(tech):
    circuit = read_cdl(CELLS / "slat_fa_gdi_x1.cdl")
    least, answer, needed = Placer(circuit, *tech).least_width()
    assert answer == "OPTIMAL" and needed > 0
    assert Placer(circuit, *tech, conflicts=needed + 1).least_width() == (least, answer, needed)
    with pytest.raises(PlaceError, match=f"UNKNOWN within {needed} conflicts"):
        Placer(circuit, *tech, conflicts=needed).least_width()


# ORDERING THE PLACEMENTS FOR THE ROUTER

def model_measure(placer, width):
    """The ordering model's own measures at its optimum, which is unique for a forced placement."""
    built = placer._model(width_sites=width, ordered=True)
    solver, name = placer._solve(built.model)
    assert name == "OPTIMAL"
    return dict(passing=solver.Value(built.measure["worst"]),
                span=sum(solver.Value(literal) for literal in built.measure["passing"].values()),
                ties=sum(solver.Value(literal) for literal in built.measure["crossing"]))


def forced(circuit, tech, key):
    order = ["/".join(d[0] for d in entry if d) for entry in key]
    flipped = [d[0] for entry in key for d in entry if d and d[1]]
    return Placer(circuit, *tech, order=order, flipped=flipped)


def test_measure_by_hand(tech):
    """nand3 with its columns A, B, C: Y reaches all three columns and passes both gaps, n1 passes the first
    and n2 the second, so 2 nets pass each gap and the span is 4. Its one tie, Y on the left of MN0/MP0, lies at
    the cell's end, where no net passes. With B first and MN0/MP0 flipped, n2 runs from column 0 to 2: 3 nets
    pass the first gap (Y, n1, n2) and 2 the second, a span of 5, and the tie Y now lies on the right of the
    middle column, where n2 passes it."""
    circuit = read_cdl(CASES / "nand3.cdl")
    abc = ((("MN0", False), ("MP0", False)), (("MN1", False), ("MP1", False)), (("MN2", False), ("MP2", False)))
    bac = ((("MN1", True), ("MP1", False)), (("MN0", True), ("MP0", True)), (("MN2", False), ("MP2", False)))
    placer = Placer(circuit, *tech)
    counted = {abc: dict(passing=2, span=4, ties=0), bac: dict(passing=3, span=5, ties=1)}
    for key, found in counted.items():
        assert measure(key, placer.terminals, placer.devices) == found
        assert model_measure(forced(circuit, tech, key), 7) == found


def test_model_measure_equals_the_count_of_every_placement(tech):
    """Every placement of nand3 at 6 sites, forced in turn: the model's optimum is the count of measure()."""
    circuit = read_cdl(CASES / "nand3.cdl")
    placer = Placer(circuit, *tech)
    keys = every_placement(Enumerating(circuit, *tech), 6)
    found = {key: measure(key, placer.terminals, placer.devices) for key in keys}
    assert len({tuple(value.values()) for value in found.values()}) > 1
    for key in keys:
        assert model_measure(forced(circuit, tech, key), 6) == found[key], key


class Offering(Placer):
    """Offers one placement to the ordering search as a hint, so that it is the first one found."""

    offered = None

    def _model(self, width_sites=None, minimise=False, ordered=False):
        built = super()._model(width_sites, minimise, ordered)
        if self.offered:
            nodes = [0] + [self.column_index[self._key_column(entry)] for entry in self.offered] + [0]
            chosen = set(zip(nodes, nodes[1:]))
            for pair, literal in built.arc.items():
                built.model.AddHint(literal, pair in chosen)
            flips = {d[0]: d[1] for entry in self.offered for d in entry if d}
            for name, literal in built.flip.items():
                built.model.AddHint(literal, flips[name])
        return built


def test_lower_measure_comes_first_in_either_order(tech):
    """Two nand3 placements of unequal measure, all others cut, each offered first in turn: the search hands
    over the lower one both times."""
    circuit = read_cdl(CASES / "nand3.cdl")
    width = 6
    keys = every_placement(Enumerating(circuit, *tech), width)
    base = Placer(circuit, *tech)

    def ranked(key):
        found = measure(key, base.terminals, base.devices)
        return tuple(found[name] for name in MEASURE)

    order = sorted(keys, key=lambda key: (ranked(key), str(key)))
    low, high = order[0], order[-1]
    assert ranked(low) < ranked(high)
    for offered in ((low, high), (high, low)):
        placer = Offering(circuit, *tech)
        placer.cuts = [key for key in keys if key not in (low, high)]
        placer.offered = offered[0]
        placement, answer, _, found = placer.witness(width, 1, 5000)
        assert answer == "OPTIMAL" and placement.key == low, offered
        assert found == measure(low, base.terminals, base.devices)


def test_ordering_keeps_every_cut_and_says_infeasible(tech):
    """With every placement of the width cut, the ordering search answers INFEASIBLE and returns none."""
    circuit = read_cdl(CASES / "nand3.cdl")
    keys = every_placement(Enumerating(circuit, *tech), 5)
    placer = Placer(circuit, *tech)
    placer.cuts = list(keys)
    assert placer.witness(5, 1, 5000)[:2] == (None, "INFEASIBLE")


# RUN CUTS

def holds(key, run):
    return any(key[i:i + len(run)] == run for i in range(len(key) - len(run) + 1))


@pytest.mark.parametrize("mirrored", (True, False))
def test_run_cut_removes_exactly_the_placements_holding_it(tech, mirrored):
    """Every nand3 placement at 6 sites, listed with and without a cut of one run of two columns: the cut
    removes exactly the placements that hold the run, or with mirrored its mirror image, and keeps the rest."""
    from slat.place import mirror
    circuit = read_cdl(CASES / "nand3.cdl")
    every = every_placement(Enumerating(circuit, *tech), 6)
    run = sorted(every, key=str)[0][:2]
    images = (run, mirror(run)) if mirrored else (run,)
    placer = Enumerating(circuit, *tech)
    placer.cut_run(run, mirrored=mirrored)
    left = every_placement(placer, 6)
    removed = {key for key in every if any(holds(key, image) for image in images)}
    assert removed and left == every - removed


def test_run_cuts_are_kept_for_a_new_width(tech):
    """A new width drops the orbit cuts of the old one and keeps the run cuts."""
    circuit = read_cdl(CASES / "nand3.cdl")
    placer = Placer(circuit, *tech)
    placement, _, _ = placer.solve(6, 1)
    placer.cut(placement)
    placer.cut_run(placement.key[:2])
    placer.new_width()
    assert placer.cuts == [] and len(placer.run_cuts) == 2


@pytest.mark.xfail(strict=True, reason="listed miss slat-miss:generator:mirror_skip_pitch: a lone column that a "
                                       "diffusion skips takes the extra pitch on its right, so its mirror is not the "
                                       "reflected placement")
def test_mirror_is_the_reflected_placement(tech):
    """The orbit cut and the mirror symmetry breaking treat a placement's mirror as the same layout reflected. In
    MN1/MP1, MN6~, MP6, MN2/MP2 of the GDI adder the PMOS diffusion from MP1 to MP6 skips MN6's column and the
    NMOS one from MN6 to MN2 skips MP6's: the pitches come out 1.02, 0.48 and 0.54 um, and the mirror's,
    reflected, 1.02, 0.51 and 0.51 um."""
    from slat.place import mirror
    circuit = read_cdl(CELLS / "slat_fa_gdi_x1.cdl")
    placer = Placer(circuit, *tech)
    columns = "MN1/MP1 MN6~ MP6 MN2/MP2".split()
    key = []
    for column in columns:
        entry = [None, None]
        for part in column.split("/"):
            name = part.rstrip("~")
            entry["np".index(placer.devices[name].kind)] = (name, part.endswith("~"))
        key.append(tuple(entry))
    here = placer.build(tuple(key), 8, 1)
    there = placer.build(mirror(tuple(key)), 8, 1)
    span = here.slots[-1].x + here.slots[0].x
    assert sorted(span - slot.x for slot in here.slots) == sorted(slot.x for slot in there.slots)
