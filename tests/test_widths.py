import csv
import itertools
import shutil
from pathlib import Path

import pytest

from slat import leaf, pins, runs, widths
from slat.netlist import read_cdl
from slat.place import KINDS, Placer, PlaceError, mirror
from slat.tech import load_rules, load_template

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "leaf"


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def quiet(*_):
    pass


def width_run(tmp_path, name, **options):
    """The width run of a leaf case in a folder of its own: its netlist copied to cells/, its record in reports/."""
    cells = tmp_path / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{name}.cdl", cells)
    run = widths.Run(name, cells=cells, reports=tmp_path / "reports", log=quiet, **options)
    return run, run.run()


@pytest.fixture(scope="module")
def unequal(tmp_path_factory):
    """The width run of the unequal case: 4 sites refuted by its one placement, and a later placement at 5 sites
    routed after the first ones were unroutable."""
    folder = tmp_path_factory.mktemp("unequal")
    run, result = width_run(folder, "unequal", jobs=3)
    return folder, result


def copy(folder, tmp_path):
    shutil.copytree(folder, tmp_path, dirs_exist_ok=True)
    return tmp_path / "cells", tmp_path / "reports"


def build(tmp_path, cells, reports, placed=True):
    return leaf.generate("unequal", out=tmp_path / "build", cells=cells, reports=reports, placed=placed)


# THE WIDTH RUN

def test_unequal_is_refuted_at_4_and_routed_at_5(unequal):
    folder, (width, key) = unequal
    record = rows(folder / "reports" / "unequal.csv")
    assert width == 5
    assert [(r["step"], r["width_sites"], r["answer"]) for r in record if r["step"] in ("width", "result")] == [
        ("width", "4", "refuted"), ("width", "5", "routed"), ("result", "5", "routed")]
    answers = [r["answer"] for r in record if r["step"] == "routing" and r["width_sites"] == "5"]
    assert len(answers) > 1 and answers[-1] == "sat" and set(answers[:-1]) == {"unsat"}
    data = widths.read_file(folder / "cells" / "unequal.place.yaml", "unequal")
    assert data["width"] == 5 and widths.file_key(data, read_cdl(CASES / "unequal.cdl")) == key


def test_record_is_the_same_on_one_process_and_three(unequal, tmp_path):
    folder, _ = unequal
    width_run(tmp_path, "unequal", jobs=1)
    assert (tmp_path / "reports" / "unequal.csv").read_text() == (folder / "reports" / "unequal.csv").read_text()
    assert (tmp_path / "cells" / "unequal.place.yaml").read_text() == \
        (folder / "cells" / "unequal.place.yaml").read_text()


def test_run_resumes_from_a_cut_record(unequal, tmp_path):
    """A record cut after the first answer at 5 sites, as a run stopped there leaves it, is resumed to the same
    record."""
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    text = (reports / "unequal.csv").read_text().splitlines(keepends=True)
    first = next(i for i, line in enumerate(text) if line.startswith("routing,5,1,"))
    (reports / "unequal.csv").write_text("".join(text[:first + 1]))
    (cells / "unequal.place.yaml").unlink()
    widths.Run("unequal", cells=cells, reports=reports, jobs=2, log=quiet).run()
    assert (reports / "unequal.csv").read_text() == "".join(text)


def test_record_of_another_digest_is_begun_afresh(unequal, tmp_path):
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    before = (reports / "unequal.csv").read_text()
    (reports / "unequal.csv").write_text(before.replace(widths.read_file(cells / "unequal.place.yaml",
                                                                         "unequal")["digest"], "0" * 64))
    widths.Run("unequal", cells=cells, reports=reports, jobs=2, log=quiet).run()
    assert (reports / "unequal.csv").read_text() == before


def test_garbled_record_fails(unequal, tmp_path):
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    text = (reports / "unequal.csv").read_text()
    (reports / "unequal.csv").write_text(text + "routing,5\n")
    with pytest.raises(widths.WidthError, match="unequal: .*garbled row"):
        widths.Run("unequal", cells=cells, reports=reports, jobs=1, log=quiet).run()
    (reports / "unequal.csv").write_text("step,width\n")
    with pytest.raises(widths.WidthError, match="does not have the columns"):
        widths.read_record(reports / "unequal.csv", "unequal")


def test_file_only_from_a_routing_within_half_the_build_count(unequal, tmp_path, monkeypatch):
    """The placement that the unequal case's run routes at 5 sites took some count of units: with a build count of
    twice that it is the file's placement, with one unit less the run records it as routed above half the build's
    count and goes on past it."""
    folder, (_, key) = unequal
    result = rows(folder / "reports" / "unequal.csv")[-1]
    units, number = int(result["count"]), result["placement"]
    monkeypatch.setattr(runs, "RLIMIT", 2 * units)
    _, (width, at) = width_run(tmp_path / "at", "unequal", jobs=2)
    record = rows(tmp_path / "at" / "reports" / "unequal.csv")
    assert (record[-1]["placement"], record[-1]["count"], at) == (number, str(units), key)
    monkeypatch.setattr(runs, "RLIMIT", 2 * units - 1)
    _, (width, past) = width_run(tmp_path / "past", "unequal", jobs=2)
    record = rows(tmp_path / "past" / "reports" / "unequal.csv")
    passed = next(r for r in record if r["step"] == "routing" and r["width_sites"] == "5" and r["placement"] == number)
    assert passed["answer"] == "sat" and "above half of the build's count" in passed["meaning"]
    assert record[-1]["placement"] != number and past != key


def test_width_refuted_by_exhaustion_agrees_with_enumeration(tmp_path):
    """The three case at its 6-site bound: every placement that CP-SAT hands out is unroutable and the width is
    refuted; the placements handed out are, orbit for orbit, the placements of every pairing, order and flip that
    fit 6 sites, enumerated here without CP-SAT. The run is stopped at a top width of 6 sites."""
    with pytest.raises(widths.WidthError, match="top width of 6 sites"):
        width_run(tmp_path, "three", jobs=3, top=6)
    record = rows(tmp_path / "reports" / "three.csv")
    circuit = read_cdl(CASES / "three.cdl")
    placer = Placer(circuit, load_template(), load_rules(), mirrored=False)
    routed = [r for r in record if r["step"] == "routing" and r["width_sites"] == "6"]
    assert routed and all(r["answer"] == "unsat" for r in routed)
    assert [r["answer"] for r in record if r["step"] == "width"] == ["refuted"]
    handed = {min(placer.members(widths.parse_key(r["run"], circuit))) for r in routed}
    assert handed == enumerated(placer, circuit, 6)


def enumerated(placer, circuit, sites):
    """One member of each orbit of the placements that fit this width: every pairing of same-gate devices into
    columns, every order of the columns and every flip, built and measured by Placer.build."""
    devices = {kind: [d for d in circuit.devices if d.kind == kind] for kind in KINDS}
    found = set()
    for pairs in pairings(devices["n"], devices["p"]):
        for order in itertools.permutations(pairs):
            names = [name for column in order for name in column if name]
            for flips in itertools.product((False, True), repeat=len(names)):
                flipped = dict(zip(names, flips))
                key = tuple(tuple((name, flipped[name]) if name else None for name in column) for column in order)
                try:
                    placer.build(key, sites, 0)
                except PlaceError:
                    continue
                members = placer.members(key)
                if members:
                    found.add(min(members))
    return found


def pairings(nmos, pmos):
    """Every way to put the devices in columns: each NMOS with one PMOS of its gate, or alone."""
    if not nmos:
        yield [(None, p.name) for p in pmos]
        return
    first, rest = nmos[0], nmos[1:]
    for partial in pairings(rest, pmos):
        yield [(first.name, None)] + partial
    for p in pmos:
        if p.gate == first.gate:
            for partial in pairings(rest, [q for q in pmos if q is not p]):
                yield [(first.name, p.name)] + partial


def test_mirror_is_cut_with_a_placement_only_where_it_is_the_reflection():
    """The width run's placer hands out a mirror image on its own where it is not the placement reflected: in
    MN1/MP1, MN6~, MP6, MN2/MP2 of the GDI adder two diffusions skip a lone column and the mirror image is not the
    reflection (design review W2), so the orbit is the placement alone; in MN1/MP1, MN6/MP6, MN2/MP2 it is, so
    the orbit holds both."""
    circuit = read_cdl(ROOT / "cells" / "slat_fa_gdi_x1.cdl")
    placer = Placer(circuit, load_template(), load_rules(), mirrored=False)
    skipped = widths.parse_key("MN1/MP1 MN6~ MP6 MN2/MP2", circuit)
    paired = widths.parse_key("MN1/MP1 MN6/MP6 MN2/MP2", circuit)
    assert not placer.reflected(skipped) and placer.reflected(paired)
    assert placer.members(skipped) == [skipped]
    assert set(placer.members(paired)) == {paired, mirror(paired)}


def test_kept_model_answers_as_a_new_one():
    """The feasibility query that keeps its model hands out the same placements, with the same conflicts, as
    solve() with the model built anew, over every placement of nand3 at 6 sites."""
    circuit = read_cdl(CASES / "nand3.cdl")
    kept, fresh = (Placer(circuit, load_template(), load_rules()) for _ in range(2))
    solve = kept.feasible(6)
    number = 0
    while True:
        number += 1
        one, two = solve(number), fresh.solve(6, number)
        assert (one[0] and one[0].key, one[1:]) == (two[0] and two[0].key, two[1:])
        if one[0] is None:
            break
        kept.cut(one[0])
        fresh.cut(two[0])
    assert number > 10


def test_garbled_key_fails():
    circuit = read_cdl(CASES / "unequal.cdl")
    assert widths.parse_key("MN1/MP1 MN0~/MP0~", circuit) == ((("MN1", False), ("MP1", False)),
                                                              (("MN0", True), ("MP0", True)))
    for text in ("MN1/MP1 MN9/MP0", "MN1/MN0", ""):
        with pytest.raises(widths.WidthError):
            widths.parse_key(text, circuit)


# THE BUILD FROM A FILE

def test_build_from_the_file(unequal, tmp_path):
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    cell, records = build(tmp_path, cells, reports)
    assert cell.width == 5 * 480
    assert [r["step"] for r in records[:4]] == ["placement width", "placement", "placement file", "placement"]
    assert "width 4 refuted by that record" in records[2]["meaning"]
    assert records[-1]["step"] == "result" and records[-1]["meaning"].startswith("5 sites,")


def test_changed_netlist_changes_the_digest(unequal, tmp_path):
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    netlist = cells / "unequal.cdl"
    netlist.write_text(netlist.read_text().replace("w=0.40u", "w=0.42u"))
    with pytest.raises(leaf.LeafError, match="unequal: the digest of .*unequal.place.yaml differs"):
        build(tmp_path, cells, reports)


def test_width_run_module_and_pad_via_are_in_the_digest(tmp_path, monkeypatch):
    """The rules of what a refutation may cut live in slat/widths.py, and the pad margin comes from the
    platform's technology LEF, so a change to either moves the digest."""
    root = tmp_path / "root"
    for item in widths.INPUTS:
        (root / item).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / item, root / item)
    code = widths.digest("slat_inv_x1", root, ROOT / "cells")
    assert code == widths.digest("slat_inv_x1", ROOT, ROOT / "cells")
    module = root / "slat" / "widths.py"
    module.write_text(module.read_text() + "\n")
    assert widths.digest("slat_inv_x1", root, ROOT / "cells") != code
    module.write_text(module.read_text()[:-1])
    lef = tmp_path / "tech.lef"
    lef.write_text(pins.technology_lef().read_text().replace("RECT -0.105 -0.145 0.105 0.145", "RECT -0.11 -0.145 0.11 0.145"))
    monkeypatch.setattr(widths, "technology_lef", lambda: lef)
    assert widths.digest("slat_inv_x1", root, ROOT / "cells") != code
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("VIA Via2_YX DEFAULT\n  LAYER Metal2 ;\n    RECT -0.105 -0.145 ;\nEND Via2_YX\n")
    monkeypatch.setattr(widths, "technology_lef", lambda: garbled)
    with pytest.raises(widths.WidthError, match="pad Via2 can't be read"):
        widths.digest("slat_inv_x1", root, ROOT / "cells")


def test_record_of_another_digest_fails_the_build(unequal, tmp_path):
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    text = (reports / "unequal.csv").read_text()
    code = widths.read_file(cells / "unequal.place.yaml", "unequal")["digest"]
    (reports / "unequal.csv").write_text(text.replace(code, "f" * 64))
    with pytest.raises(leaf.LeafError, match="unequal: the digest of its width record differs"):
        build(tmp_path, cells, reports)


def test_file_that_differs_from_its_record_fails(unequal, tmp_path):
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    path = cells / "unequal.place.yaml"
    lines = path.read_text().splitlines(keepends=True)
    order = next(i for i, line in enumerate(lines) if line.startswith("order: "))
    columns = lines[order].removeprefix("order: [").rstrip().removesuffix("]").split(", ")
    lines[order] = f"order: [{', '.join(reversed(columns))}]\n"
    path.write_text("".join(lines))
    with pytest.raises(leaf.LeafError, match="unequal: .*differs from the result row of its width record"):
        build(tmp_path, cells, reports)


def test_listed_cell_without_a_file_fails(unequal, tmp_path):
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    (cells / "unequal.place.yaml").unlink()
    with pytest.raises(leaf.LeafError, match="unequal: listed as built from a placement file, but .* is missing"):
        build(tmp_path, cells, reports)


def test_unlisted_cell_with_a_file_fails(unequal, tmp_path):
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    with pytest.raises(leaf.LeafError, match="unequal: .*unequal.place.yaml exists, but the cell is not listed"):
        build(tmp_path, cells, reports, placed=False)


def test_open_width_below_the_file_fails(unequal, tmp_path):
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    text = (reports / "unequal.csv").read_text().splitlines(keepends=True)
    (reports / "unequal.csv").write_text("".join(line for line in text if not line.startswith("width,4,")))
    with pytest.raises(leaf.LeafError, match="unequal: width 4 below the file's 5 sites is not refuted"):
        build(tmp_path, cells, reports)


def test_file_under_the_bound_fails(unequal, tmp_path):
    """A file and result row at 3 sites, one under the 4-site bound, agree with each other and still fail."""
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    path = cells / "unequal.place.yaml"
    path.write_text(path.read_text().replace("width: 5", "width: 3"))
    text = (reports / "unequal.csv").read_text()
    (reports / "unequal.csv").write_text(text.replace("result,5,", "result,3,"))
    with pytest.raises(leaf.LeafError, match="unequal: .* is 3 sites wide, under the placement bound of 4 sites"):
        build(tmp_path, cells, reports)


def test_garbled_file_fails(unequal, tmp_path):
    folder, _ = unequal
    cells, reports = copy(folder, tmp_path)
    (cells / "unequal.place.yaml").write_text("netlist: unequal\nwidth: [\n")
    with pytest.raises(leaf.LeafError, match="unequal: .* is not YAML"):
        build(tmp_path, cells, reports)
    (cells / "unequal.place.yaml").write_text("netlist: unequal\nwidth: 5\n")
    with pytest.raises(leaf.LeafError, match="unequal: .* must have exactly the keys"):
        build(tmp_path, cells, reports)
    (cells / "unequal.place.yaml").write_text("netlist: unequal\ndigest: x\nwidth: 5\norder: MN0/MP0\nflipped: []\n")
    with pytest.raises(leaf.LeafError, match="unequal: .* are garbled"):
        build(tmp_path, cells, reports)


def test_file_built_record_reproduces():
    """The record and LEF that make built for the mirror adder from its placement file equal the committed ones."""
    name = "slat_fa_mirror_x1"
    built = ROOT / "build" / "leaves" / f"{name}.csv"
    assert built.is_file(), "make builds the mirror adder before the tests run"
    assert rows(built) == rows(ROOT / "reports" / "leaves" / f"{name}.csv")
    assert (ROOT / "build" / "lef" / f"{name}.lef").read_text() == (ROOT / "lef" / f"{name}.lef").read_text()


def test_every_placement_file_is_listed():
    """Each committed placement file belongs to a cell of the Makefile's PLACED list, and each cell of CELLS
    that has a file is in that list."""
    import subprocess
    listed = subprocess.run(["make", "-s", "-C", str(ROOT), "--eval", "print-placed: ; @echo $(PLACED) / $(CELLS)",
                             "print-placed"], capture_output=True, text=True, check=True).stdout.split("/")
    placed, cells = listed[0].split(), listed[1].split()
    files = {path.name.removesuffix(".place.yaml") for path in (ROOT / "cells").glob("*.place.yaml")}
    assert files <= set(placed)
    assert {name for name in cells if name in placed} <= files
    assert "slat_fa_mirror_x1" in files


# TOTAL COUNTS OF THE LOOPS IN THE BUILD

def test_loop_just_past_its_total_units_is_undecided(tmp_path):
    """The inverter's loop spends the z3 units of its record: with that total it builds, with one unit less it is
    undecided."""
    record = rows(ROOT / "reports" / "leaves" / "slat_inv_x1.csv")
    spent = sum(int(r["count"]) for r in record if r["solver"].startswith("z3") and r["count"])
    leaf.generate("slat_inv_x1", out=tmp_path / "at", totals=(spent, 0))
    with pytest.raises(Exception, match="slat_inv_x1: .*total count of"):
        leaf.generate("slat_inv_x1", out=tmp_path / "past", totals=(spent - 1, 0))


def test_loop_just_past_its_total_conflicts_is_undecided(tmp_path):
    """nand3's loop spends CP-SAT conflicts: with their sum as the total it builds, with one less it is
    undecided."""
    _, records = leaf.generate("nand3", out=tmp_path / "free", cells=CASES)
    spent = sum(int(r["count"]) for r in records if r["solver"].startswith("ortools") and r["count"] != "")
    assert spent > 0
    leaf.generate("nand3", out=tmp_path / "at", cells=CASES, totals=(leaf.TOTAL_UNITS, spent))
    with pytest.raises(leaf.LeafError, match="nand3: undecided, the loop spent .* past its total count"):
        leaf.generate("nand3", out=tmp_path / "past", cells=CASES, totals=(leaf.TOTAL_UNITS, spent - 1))


def test_width_run_of_a_missing_netlist_fails(capsys):
    assert widths.main(["nokit_cell", "--jobs", "1"]) == 1
    assert "nokit_cell" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        widths.main(["slat_fa_gdi_x1", "--start", "slat_fa_gdi_x1=fifteen"])


def test_columns_and_file_key_are_inverse():
    """A key written as columns and flips, as a placement file holds it, reads back as the same key."""
    circuit = read_cdl(ROOT / "cells" / "slat_fa_gdi_x1.cdl")
    key = widths.parse_key("MN1~/MP1 MN6~ MP6 MN2/MP2~", circuit)
    order, flipped = widths.columns(key)
    assert (order, flipped) == (["MN1/MP1", "MN6", "MP6", "MN2/MP2"], ["MN1", "MN6", "MP2"])
    assert widths.file_key(dict(order=order, flipped=flipped), circuit) == key
