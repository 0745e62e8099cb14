"""LEF abstracts written from the drawn shapes."""

import re
from pathlib import Path

import jinja2
import klayout.db as db

from slat.pins import pin_metal2
from slat.place import dbu

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def um(value):
    return f"{value / dbu(1):.3f}"


def rectangles(region):
    rects = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            rects.append(f"{um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}")
    return sorted(rects, key=lambda r: [float(v) for v in r.split()[::-1]])


def size(path):
    """(width, height) in um of a macro's SIZE."""
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text(), re.MULTILINE)
    if not found:
        raise LefError(f"{path}: no SIZE")
    return float(found[1]), float(found[2])


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def macro(cell, template, klass="CORE", generator=""):
    pins = []
    for name in cell.ports:
        direction = cell.directions.get(name)
        if direction not in DIRECTIONS:
            raise LefError(f"{cell.name}: port {name} has no direction")
        region = cell.region("Metal1.drawing", name)
        if region.is_empty():
            raise LefError(f"{cell.name}: port {name} has no Metal1")
        pin = {
            "name": name,
            "direction": DIRECTIONS[direction],
            "use": USES.get(name, "SIGNAL"),
            "shape": "ABUTMENT" if name in USES else "",
            "ports": [{"layer": "Metal1", "rects": rectangles(region)}],
            "gate_area": "",
            "diff_area": "",
        }
        if name not in USES:
            metal2 = pin_metal2(cell, name)
            if not metal2.is_empty():
                pin["ports"].append({"layer": "Metal2", "rects": rectangles(metal2)})
            if cell.gate_area.get(name):
                pin["gate_area"] = f"{cell.gate_area[name]:.4f}"
            diffusion = cell.diffusion_area(name)
            if diffusion:
                pin["diff_area"] = f"{diffusion:.4f}"
        pins.append(pin)
    # OBS: Metal1 of inner nets, every Via1, and all Metal2 but what a pin's stretch holds
    obstructions = []
    pinned = db.Region()
    for name in cell.ports:
        pinned += pin_metal2(cell, name)
    for layer, every in (("Metal1", False), ("Via1", True), ("Metal2", True)):
        region = db.Region()
        for rect, net in cell.shapes.get(f"{layer}.drawing", []):
            if every or net not in cell.ports:
                region.insert(db.Box(*rect))
        if layer == "Metal2":
            region -= pinned
        if not region.is_empty():
            obstructions.append({"layer": layer, "rects": rectangles(region)})
    return environment().get_template("lef.j2").render(
        generator=generator, name=cell.name, klass=klass, width=um(cell.width), height=um(cell.height),
        site=template["site.name"], pins=pins, obstructions=obstructions)


def site(template, generator=""):
    return environment().get_template("site.j2").render(
        generator=generator, name=template["site.name"], symmetry=template["site.symmetry"],
        width=um(dbu(template["site.width"])), height=um(dbu(template["height"])))
