import csv
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from slat import draw, leaf
from slat.place import dbu
from slat.tech import load_rules, load_template

ROOT = Path(__file__).parent.parent
FILLERS = {"slat_fill1": 1, "slat_fill2": 2}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("fill")
    cells = {name: leaf.generate(name, out=out)[0] for name in FILLERS}
    return out, cells


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    out = tmp_path_factory.mktemp("inv")
    cell, _ = leaf.generate("slat_inv_x1", out=out)
    return cell, out / "gds" / "slat_inv_x1.gds"


def rects(cell, layer):
    return sorted(rect for rect, _ in cell.shapes.get(layer, []))


# SHAPES

@pytest.mark.parametrize("name", FILLERS)
def test_rails_and_wells_over_the_whole_width(name, built):
    template = load_template()
    cell = built[1][name]
    width = FILLERS[name] * dbu(template["site.width"])
    half = dbu(template["rails.width"]) // 2
    top = dbu(template["height"])
    assert (cell.width, cell.height) == (width, top)
    assert rects(cell, "Metal1.drawing") == [(0, -half, width, half), (0, top - half, width, top + half)]
    assert rects(cell, "Metal1.pin") == rects(cell, "Metal1.drawing")
    assert rects(cell, "NWell.drawing") == [(0, dbu(template["nwell.bottom"]), width, dbu(template["nwell.top"]))]
    assert rects(cell, "pSD.drawing") == [(0, dbu(template["psd.bottom"]), width, dbu(template["psd.top"]))]
    for layer in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Via1.drawing", "Metal2.drawing"):
        assert not cell.shapes.get(layer), layer


@pytest.mark.parametrize("name", FILLERS)
def test_lef_is_a_spacer_of_its_sites(name, built):
    text = (built[0] / "lef" / f"{name}.lef").read_text()
    width = f"{FILLERS[name] * 0.48:.3f}"
    assert "CLASS CORE SPACER ;" in text
    assert f"SIZE {width} BY 3.360 ;" in text
    assert "SYMMETRY X Y ;" in text and "SITE SlatSite ;" in text
    assert f"RECT 0.000 3.210 {width} 3.510 ;" in text and f"RECT 0.000 -0.150 {width} 0.150 ;" in text
    assert "OBS" not in text


@pytest.mark.parametrize("name", FILLERS)
def test_record_has_one_drawing_row(name, built):
    with open(built[0] / "leaves" / f"{name}.csv", newline="") as handle:
        records = list(csv.DictReader(handle))
    assert [(r["step"], r["width_sites"], r["answer"], r["meaning"]) for r in records] == [
        ("drawing", str(FILLERS[name]), "fixed", "filler drawn from the rule table, no solver")]


# NAMES AND WIDTHS

def netlist(folder, file, subckt):
    path = folder / f"{file}.cdl"
    path.write_text(f".SUBCKT {subckt} VDD VSS\n*.PININFO VDD:B VSS:B\n.ENDS\n")
    return path


@pytest.mark.parametrize("file, subckt, message", [
    ("slat_fill", "slat_fill", "has no width"),
    ("slat_fill0", "slat_fill0", "whole number of sites from 1"),
    ("slat_fill01", "slat_fill01", "without a leading zero"),
    ("slat_fillx", "slat_fillx", "is the tap \\(slat_tap\\) or a filler"),
    ("slat_spare", "slat_spare", "is the tap \\(slat_tap\\) or a filler"),
    ("slat_fill2", "slat_fill1", "not named after its file"),
])
def test_wrong_or_missing_width_fails_naming_the_file(file, subckt, message, tmp_path):
    path = netlist(tmp_path, file, subckt)
    with pytest.raises(leaf.LeafError, match=message) as raised:
        leaf.generate(file, out=tmp_path / "out", cells=tmp_path)
    assert str(raised.value).startswith(f"{path}: ")
    assert not (tmp_path / "out" / "gds").exists()


def test_least_filler_width_builds(tmp_path):
    netlist(tmp_path, "slat_fill1", "slat_fill1")
    cell, _ = leaf.generate("slat_fill1", out=tmp_path / "out", cells=tmp_path)
    assert cell.width == 480


def test_filler_of_no_sites_is_refused():
    with pytest.raises(draw.DrawError, match="at least one site"):
        draw.filler("slat_fill0", 0, load_template())


def test_tap_is_told_by_the_template(tmp_path):
    shutil.copy(ROOT / "cells" / "slat_tap.cdl", tmp_path)
    _, records = leaf.generate("slat_tap", out=tmp_path / "out", cells=tmp_path)
    assert records[0]["meaning"] == "tap drawn from the rule table, no solver"
    assert "CLASS CORE WELLTAP ;" in (tmp_path / "out" / "lef" / "slat_tap.lef").read_text()


# A FILLER BESIDE A ROW CELL
# The filler goes on the side where the inverter's P+ Activ lies nearer the cell's side than NW.c, as drawn (N) and
# in its mirror image (FN). Which side that is follows the routing's offset, so it is measured, not assumed.

def row(inverter_gds, filler_gds, mirrored, filled, right):
    """The inverter at x = 0, with or without the filler on its right or left, flattened: (P+ Activ, NWell, the
    x of that side)."""
    layout = db.Layout()
    layout.read(str(inverter_gds))
    layout.read(str(filler_gds))
    cells = {cell.name: cell for cell in layout.each_cell()}
    inverter = cells["slat_inv_x1"]
    filler = next(cell for name, cell in cells.items() if name.startswith("slat_fill"))
    width = inverter.bbox().width()
    top = layout.create_cell("row")
    placed = db.Trans(db.Trans.M90, width, 0) if mirrored else db.Trans(0, 0)
    top.insert(db.CellInstArray(inverter.cell_index(), placed))
    if filled:
        x = width if right else -filler.bbox().width()
        top.insert(db.CellInstArray(filler.cell_index(), db.Trans(x, 0)))
    layers = draw.kit_layers()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*layers[name]))).merged()

    return region("Activ.drawing") & region("pSD.drawing"), region("NWell.drawing"), width if right else 0


@pytest.mark.parametrize("name", FILLERS)
@pytest.mark.parametrize("mirrored", (False, True), ids=("N", "FN"))
def test_filler_keeps_nw_c_at_the_cells_side(name, mirrored, built, inverter):
    enclosure = dbu(load_rules().value("NW.c"))
    _, gds = inverter
    filler = built[0] / "gds" / f"{name}.gds"

    # the near side
    p_activ, _, width = row(gds, filler, mirrored, filled=False, right=True)
    box = p_activ.bbox()
    right = width - box.right < box.left

    # alone, the inverter's NWell ends less than NW.c past its P+ Activ, and the kit's measure finds that side
    p_activ, nwell, side = row(gds, filler, mirrored, filled=False, right=right)
    inside = side - box.right if right else box.left - side
    assert 0 < inside < enclosure
    errors = nwell.enclosing_check(p_activ, enclosure)
    assert errors.count() == 1 and side in (errors.bbox().left, errors.bbox().right)

    # with the filler its NWell carries on, one or two sites past the side
    p_activ, nwell, side = row(gds, filler, mirrored, filled=True, right=right)
    well = nwell.bbox()
    reach = well.right - box.right if right else box.left - well.left
    assert reach == inside + FILLERS[name] * 480
    assert reach >= enclosure
    assert nwell.enclosing_check(p_activ, enclosure).is_empty()
