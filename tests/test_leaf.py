import csv
from pathlib import Path

import pytest

from slat import leaf
from slat.netlist import NetlistError
from slat.place import PlaceError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "leaf"
BUILT = ("slat_inv_x1", "slat_tap", "slat_tie")


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_unroutable_first_placement_keeps_the_width(tmp_path):
    """The first placements at the least width can't be routed; a later one at that width can (R4)."""
    _, records = leaf.generate("nand3", out=tmp_path, cells=CASES)
    least = next(r for r in records if r["step"] == "placement width")["width_sites"]
    unroutable = [r for r in records if r["step"] == "routing" and r["answer"] == "unsat"]
    result = [r for r in records if r["step"] == "result"]
    assert unroutable and unroutable[0]["width_sites"] == least and unroutable[0]["placement"] == 1
    assert unroutable[0]["meaning"] == "placement 1 unroutable"
    assert len(result) == 1 and result[0]["width_sites"] == least
    assert result[0]["placement"] > 1
    # an unroutable placement never moves the width: every placement row before the result is at the least width
    assert all(r["width_sites"] == least for r in records if r["step"] in ("placement", "routing") and r["placement"])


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
    assert all(r["answer"] in ("OPTIMAL", "INFEASIBLE", "sat", "unsat", "routed") for r in records)
    assert records[-1]["step"] == "result"


def test_area_by_hand():
    records = rows(ROOT / "reports" / "leaves" / "slat_inv_x1.csv")
    # 3 sites of 0.48 um by 3.36 um
    assert records[-1]["meaning"].startswith("3 sites, 4.8384 um2,")
    records = rows(ROOT / "reports" / "leaves" / "slat_tie.csv")
    assert records[-1]["meaning"].startswith("4 sites, 6.4512 um2,")


def test_cost_bound_queries_prove_the_cost():
    records = rows(ROOT / "reports" / "leaves" / "slat_inv_x1.csv")
    cost = int(records[-1]["bound"])
    bounds = {int(r["bound"]): r["answer"] for r in records if r["step"] == "cost bound"}
    assert bounds[cost - 1] == "unsat"
    assert all(answer == "unsat" for bound, answer in bounds.items() if bound < cost)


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
