import csv
import re
from pathlib import Path

import pytest

from slat import leaf, runs
from slat.netlist import NetlistError, read_cdl
from slat.place import PlaceError
from slat.route import COSTS

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "leaf"
BUILT = ("slat_inv_x1", "slat_tap", "slat_tie", "slat_fill1", "slat_fill2")


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.mark.xfail(strict=True, reason="listed miss slat-miss:generator:r4_case: nand3 routes its first placement")
def test_unroutable_first_placement_keeps_the_width(tmp_path):
    """R4: every narrower width is exhausted, and at the result's width the first placement can't be routed
    while a later one can."""
    _, records = leaf.generate("nand3", out=tmp_path, cells=CASES)
    least = int(records[0]["width_sites"])
    result = records[-1]
    width = int(result["width_sites"])
    exhausted = {int(r["width_sites"]) for r in records if r["step"] == "placement" and r["answer"] == "INFEASIBLE"}
    assert exhausted == set(range(least - 1, width))
    at_width = [r for r in records if r["step"] == "routing" and int(r["width_sites"]) == width]
    assert at_width[0]["answer"] == "unsat" and at_width[0]["meaning"].endswith("unroutable")
    assert at_width[-1]["answer"] == "sat" and at_width[-1]["placement"] == result["placement"]
    assert int(result["placement"]) > int(at_width[0]["placement"])


@pytest.mark.xfail(strict=True, reason="listed miss slat-miss:generator:r4_case: under the ordering search fanout "
                                       "routes its first placement at 4 sites")
def test_fanout_routes_its_second_placement(tmp_path):
    """R4: two inverters on one input: the first placement at 4 sites is unroutable and the second routes, so
    the cell comes out at 4 sites with the width never moved."""
    _, records = leaf.generate("fanout", out=tmp_path, cells=CASES)
    steps = [(r["step"], int(r["width_sites"]), r["answer"]) for r in records
             if r["step"] in ("placement", "routing")]
    assert steps == [("placement", 3, "INFEASIBLE"),
                     ("placement", 4, "OPTIMAL"), ("routing", 4, "unsat"),
                     ("placement", 4, "OPTIMAL"), ("routing", 4, "sat")]
    assert records[-1]["meaning"].startswith("4 sites,")
    meanings = [r["meaning"] for r in records if r["step"] == "routing"]
    assert meanings[0] == "placement 1 unroutable" and meanings[1].startswith("placement 2 routable")


def loop(least, place, route, cut=None, check=None, limit=8, top=None, widths=None):
    """The width loop with stand-ins: no window is unsat unless check says so."""
    return leaf.width_loop(least, place, check or (lambda p: False), route, cut or (lambda p: None),
                           (widths.append if widths is not None else lambda width: None), limit, "case", top)


def test_width_loop_routes_a_later_placement_at_the_same_width():
    """R4 with a stand-in router: the first placement at 5 sites is unroutable and the second routes, so the
    loop ends at 5 sites with the first one cut and the width never moved."""
    from types import SimpleNamespace as Placement
    cut, widths = [], []

    def place(width, number):
        left = [name for name in ("first", "second") if name not in cut]
        return Placement(name=left[0], width_sites=width, number=number)

    width, routed = loop(5, place, lambda p: p.name if p.name == "second" else None, cut=lambda p: cut.append(p.name),
                         widths=widths)
    assert (width, routed, cut, widths) == (5, "second", ["first"], [])


def test_width_loop_takes_the_least_width_in_either_order():
    """Two placements of unequal width offered in both orders: the loop ends at the narrower one's width."""
    from types import SimpleNamespace as Placement
    for offered in (["narrow", "wide"], ["wide", "narrow"]):
        widths = {"narrow": 5, "wide": 6}
        cut = []

        def place(width, number):
            left = [name for name in offered if name not in cut and widths[name] <= width]
            return Placement(name=left[0], width_sites=width, number=number) if left else None

        width, routed = loop(5, place, lambda p: p.name, cut=lambda p: cut.append(p.name))
        assert (width, routed) == (5, "narrow")


def test_unsat_window_skips_the_whole_routing():
    """A placement whose window check cuts it is never routed whole and gets no orbit cut; the next one is."""
    from types import SimpleNamespace as Placement
    windowed, routed_whole, cut = ["first"], [], []

    def place(width, number):
        left = [name for name in ("first", "second") if name not in windowed[1:] + cut]
        return Placement(name=left[0] if number == 1 else "second", width_sites=width, number=number)

    def check(placement):
        if placement.name in windowed and placement.name not in windowed[1:]:
            windowed.append(placement.name)
            return True
        return False

    def route(placement):
        routed_whole.append(placement.name)
        return placement.name

    width, routed = loop(5, place, route, cut=lambda p: cut.append(p.name), check=check)
    assert (width, routed, routed_whole, cut) == (5, "second", ["second"], [])


def test_width_loop_stops_at_its_top_width():
    """A forced placement that does not route leaves its width with nothing to place, and the loop stops
    there undecided instead of widening the cell; at one width less than the top it goes on to the top."""
    from types import SimpleNamespace as Placement
    for least, top, routes_at in ((17, 17, None), (16, 17, 17)):
        offered = []

        def place(width, number):
            if width in offered:
                return None
            offered.append(width)
            return Placement(width_sites=width, number=number)

        def route(placement):
            return "routed" if placement.width_sites == routes_at else None

        if routes_at is None:
            with pytest.raises(leaf.LeafError, match="top width of 17 sites"):
                loop(least, place, route, top=top)
            assert offered == [17]
        else:
            assert loop(least, place, route, top=top) == (17, "routed")
            assert offered == [16, 17]


def test_width_loop_stops_undecided_at_its_count():
    """With a count of 4 whole routings, a placement that routes at the 4th query is taken and one that would
    route at the 5th is undecided."""
    for routes_at, decided in ((4, True), (5, False)):
        def place(width, number):
            return type("Placement", (), {"number": number, "width_sites": width})()

        def route(placement):
            return "routed" if placement.number == routes_at else None

        if decided:
            assert loop(3, place, route, limit=4) == (3, "routed")
        else:
            with pytest.raises(leaf.LeafError, match="undecided, 4 placements"):
                loop(3, place, route, limit=4)

@pytest.mark.parametrize("name", BUILT)
def test_rebuild_reproduces_record_and_lef(name, tmp_path):
    leaf.generate(name, out=tmp_path)
    assert rows(tmp_path / "leaves" / f"{name}.csv") == rows(ROOT / "reports" / "leaves" / f"{name}.csv")
    assert (tmp_path / "lef" / f"{name}.lef").read_text() == (ROOT / "lef" / f"{name}.lef").read_text()


@pytest.mark.parametrize("name", ("slat_inv_x1", "slat_tie"))
def test_record_proves_the_least_width(name):
    records = rows(ROOT / "reports" / "leaves" / f"{name}.csv")
    least = int(records[0]["width_sites"])
    assert records[0]["step"] == "placement width" and records[0]["answer"] == "OPTIMAL"
    assert records[1] == {**records[1], "step": "placement", "width_sites": str(least - 1), "answer": "INFEASIBLE"}
    assert all(r["answer"] in ("OPTIMAL", "INFEASIBLE", "sat", "unsat", "settled", "routed") for r in records)
    assert records[-1]["step"] == "result"


def test_area_by_hand():
    records = rows(ROOT / "reports" / "leaves" / "slat_inv_x1.csv")
    # 3 sites of 0.48 um by 3.36 um
    assert records[-1]["meaning"].startswith("3 sites, 4.8384 um2,")
    records = rows(ROOT / "reports" / "leaves" / "slat_tie.csv")
    assert records[-1]["meaning"].startswith("4 sites, 6.4512 um2,")
    # 17 sites of 0.48 um, 8.16 um by 3.36 um, in the build's record and in the width record of its file
    records = rows(ROOT / "reports" / "leaves" / "slat_fa_mirror_x1.csv")
    assert records[-1]["meaning"].startswith("17 sites, 27.4176 um2,")
    assert rows(ROOT / "reports" / "widths" / "slat_fa_mirror_x1.csv")[-1]["meaning"].startswith("17 sites, 27.4176 um2")


@pytest.mark.parametrize("name", ("slat_inv_x1", "slat_tie"))
def test_last_pass_reroutes_no_net(name):
    """The record's claim: in the last pass every net was rerouted with the others fixed and none got cheaper,
    each reroute query decided unsat."""
    records = rows(ROOT / "reports" / "leaves" / f"{name}.csv")
    assert set(dict(re.findall(r"(via|metal2|metal1) (\d+)", records[-1]["meaning"]))) == set(COSTS)
    assert records[-2]["step"] == "improvement" and records[-2]["answer"] == "settled"
    reroutes = [r for r in records if r["step"] == "reroute"]
    last_sat = max((i for i, r in enumerate(reroutes) if r["answer"] == "sat"), default=-1)
    final = reroutes[last_sat + 1:]
    assert final and all(r["answer"] == "unsat" for r in final)
    nets = read_cdl(ROOT / "cells" / f"{name}.cdl").nets()
    assert {r["bound"].split()[0] for r in final} == set(nets)


def test_placement_conflicts_run_out(tmp_path):
    with pytest.raises(PlaceError, match="conflicts"):
        leaf.generate("nand3", out=tmp_path, cells=CASES, conflicts=0)


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "bad.cdl").write_text(".SUBCKT bad A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\nMN0 Y A VSS\n.ENDS\n")
    with pytest.raises(NetlistError):
        leaf.generate("bad", out=tmp_path, cells=tmp_path)
    assert leaf.main(["nokit_cell", "--out", str(tmp_path)]) == 1


def test_site_lef(tmp_path):
    assert leaf.main(["--site", "--out", str(tmp_path)]) == 0
    text = (tmp_path / "lef" / "slat_site.lef").read_text()
    assert "SITE SlatSite" in text and "SIZE 0.480 BY 3.360 ;" in text and "SYMMETRY Y ;" in text
    assert text == (ROOT / "lef" / "slat_site.lef").read_text()


def test_gdi_adder_routes_in_its_forced_order(tmp_path):
    """The GDI adder in the order of tests/cases/leaf/gdi_order17.yaml routes at 17 sites, and net-by-net
    improvement leaves no more Via1 than the first routing."""
    case = leaf.read_case(CASES / "gdi_order17.yaml")
    cell, records = leaf.generate(case["netlist"], out=tmp_path, cells=CASES, forced=case)
    routing = [r for r in records if r["step"] == "routing"]
    assert [r["answer"] for r in routing] == ["sat"]
    first = int(re.search(r"first routing cost via (\d+)", routing[0]["meaning"])[1])
    final = int(re.search(r"cost via (\d+)", records[-1]["meaning"])[1])
    assert final <= first
    assert records[-1]["meaning"].startswith("17 sites,")
    assert cell.width == 17 * 480 and set(cell.stretches) == {"A", "B", "CI", "S", "CO"}


def test_forced_case_naming_a_missing_device_fails(tmp_path):
    (tmp_path / "case.yaml").write_text("netlist: slat_fa_gdi_x1\nwidth: 17\norder: [MN1/MP9]\nflipped: []\n")
    (tmp_path / "slat_fa_gdi_x1.cdl").write_text((CASES / "slat_fa_gdi_x1.cdl").read_text())
    case = leaf.read_case(tmp_path / "case.yaml")
    with pytest.raises(PlaceError, match="MP9, which is not a device"):
        leaf.generate(case["netlist"], out=tmp_path, cells=tmp_path, forced=case)
    (tmp_path / "bad.yaml").write_text("netlist: slat_fa_gdi_x1\nwidth: 17\n")
    with pytest.raises(leaf.LeafError, match="exactly the keys"):
        leaf.read_case(tmp_path / "bad.yaml")


@pytest.mark.xfail(strict=True, reason="listed miss slat-miss:generator:NAME: no routing found for the adders yet")
@pytest.mark.parametrize("name", ("slat_fa_gdi_x1", "slat_fa_mirror_x1"))
def test_adder_first_placement_routes(name):
    """The router carries enough resources that the first placement at the least width routes."""
    from slat.place import Placer
    from slat.route import Frame, Router
    from slat.tech import load_rules, load_template
    template, rules = load_template(), load_rules()
    circuit = read_cdl(CASES / f"{name}.cdl")
    placer = Placer(circuit, template, rules)
    least, _, _ = placer.least_width()
    placement, _, _ = placer.solve(least, 1)
    assert Router(Frame(placement, circuit, template, rules), rlimit=runs.RLIMIT).route() is not None


def test_summary_counts_each_width():
    """Rows of three widths, whose counts are worked out here: at 14 sites two placements, one cut by a window after
    two windows, the other routed whole and unroutable; at 15 sites one placement routed after one reroute; at 16
    sites one placement whose whole routing gave no answer."""
    def row(step, width, number="", answer="", solver=""):
        return dict(step=step, width_sites=width, placement=number, answer=answer, solver=solver)
    z3 = leaf.Z3
    records = [row("placement", 14, 1), row("window", 14, 1, "sat", z3), row("window", 14, 1, "unsat", z3),
               row("placement", 14, 2), row("routing", 14, 2, "unsat", z3), row("placement", 14, "", "INFEASIBLE"),
               row("placement", 15, 3), row("routing", 15, 3, "sat", z3), row("reroute", 15, 3, "unsat", z3),
               row("improvement", 15, 3, "settled"), row("placement", 16, 4), row("routing", 16, 4, "undecided", z3)]
    assert leaf.summary(records, {14: 20.4, 15: 3.0, 16: 9.6}) == [
        "width 14: 2 placements, 1 routed whole, 2 windows checked, 1 cut, 3 z3 queries, 20 s",
        "width 15: 1 placements, 1 routed whole, 0 windows checked, 0 cut, 2 z3 queries, 3 s",
        "width 16: 1 placements, 0 routed whole, 1 undecided, 0 windows checked, 0 cut, 1 z3 queries, 10 s"]


def test_loop_moves_to_the_next_width_with_its_run_cuts(tmp_path, monkeypatch):
    """The generator's own loop on the fanout case with a stand-in router that finds nothing at 4 sites routable:
    both placements at 4 sites are routed whole and cut, 4 sites is exhausted, and the cell routes at 5 sites."""
    real = leaf.Router

    class Refusing(real):
        def route(self):
            if self.frame.placement.width_sites == 4:
                self.records.append(("routing", "", "unsat", 0, "placement unroutable by the stand-in"))
                return None
            return super().route()

    monkeypatch.setattr(leaf, "Router", Refusing)
    _, records = leaf.generate("fanout", out=tmp_path, cells=CASES)
    at_four = [r for r in records if r["width_sites"] == 4 and r["step"] in ("placement", "routing")]
    assert [(r["step"], r["answer"]) for r in at_four if r["step"] == "routing"] == [("routing", "unsat")] * 2
    assert at_four[-1]["answer"] == "INFEASIBLE"
    assert records[-1]["meaning"].startswith("5 sites,")
