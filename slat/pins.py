"""Pin access of a drawn leaf: a Via1 landing per signal pin on a Metal2 track of its own."""

import functools
import re
from pathlib import Path

import klayout.db as db

from slat.place import dbu
from slat.tech import TechError, kit_platform

PAD_VIA = "Via2_YX"     # the Via2 that OpenROAD lands first on a pin pad, as its pin-access run showed
TECHNOLOGY_LEF = "lef/sg13g2_tech.lef"


def landing_half(rules):
    """Half sizes of the Metal1 under a Via1, with its end caps along x."""
    via = dbu(rules.value("V1.a")) // 2
    return via + dbu(rules.value("V1.c1")), via + dbu(rules.value("V1.c"))


def metal2_half(rules):
    """Half width of Metal2 that encloses a Via1, and of a block router's wire on a pin track."""
    return max(dbu(rules.value("M2.a")) // 2, dbu(rules.value("V1.a")) // 2 + dbu(rules.value("M2.c")))


def metal2_end(rules):
    """Half length of Metal2 that encloses a Via1 with its end caps."""
    return dbu(rules.value("V1.a")) // 2 + dbu(rules.value("M2.c1"))


def technology_lef():
    return kit_platform() / TECHNOLOGY_LEF


@functools.cache
def via_metal2(path, name=PAD_VIA):
    """Width and height in dbu of the Metal2 enclosure of a via that the technology LEF defines."""
    path = Path(path)
    if not path.is_file():
        raise TechError(f"{path}: no technology LEF there")
    text = path.read_text()
    found = re.search(rf"^\s*VIA\s+{re.escape(name)}\b.*?^\s*END\s+{re.escape(name)}\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise TechError(f"{path}: no via {name}")
    layer = re.search(r"LAYER\s+Metal2\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", found[0])
    if not layer:
        raise TechError(f"{path}: via {name} has no Metal2 RECT")
    try:
        x1, y1, x2, y2 = (dbu(float(value)) for value in layer.groups())
    except ValueError:
        raise TechError(f"{path}: via {name} has a Metal2 RECT that is not four numbers") from None
    if x2 <= x1 or y2 <= y1:
        raise TechError(f"{path}: via {name} has an empty Metal2 RECT")
    return x2 - x1, y2 - y1


def pad_margin(template, rules, path=None):
    """How far the Metal2 of the Via2 that OpenROAD lands on a pin pad reaches past the pad on each side."""
    width, _ = via_metal2(path or technology_lef())
    return max(0, (width - stretch_size(template, rules)[0] + 1) // 2)


def stretch_size(template, rules):
    """Width and length of the Metal2 that a block router's Via1 on a pin needs around it: wide enough to hold
    the Via1 and a stacked Via2, and long enough for M2.d."""
    width = max(2 * metal2_half(rules), dbu(rules.value("V2.a")) + 2 * dbu(rules.value("V2.c")))
    area = dbu(1) ** 2 * rules.value("M2.d")
    length = -(-round(area) // width)
    grid = dbu(template.grid)
    length = -(-length // grid) * grid
    ends = 2 * metal2_end(rules)
    stacked = dbu(rules.value("V2.a")) + 2 * dbu(rules.value("V2.c1"))
    return width, max(length, ends, stacked)


def stretch_band(template, rules):
    """The y range a stretch keeps within: M2.b from Metal2 as wide as the rails on the rail lines, where the
    block's power-via stacks land."""
    half = dbu(template["rails.width"]) // 2
    space = dbu(rules.value("M2.b"))
    return half + space, dbu(template["height"]) - half - space


def stretches(x, y, template, rules):
    """The stretches of the Metal2 track at x that hold a Via1 landing at y: centred on it, or with the landing
    at either end, each inside the band."""
    width, length = stretch_size(template, rules)
    end = metal2_end(rules)
    low, high = stretch_band(template, rules)
    found = []
    for bottom in (y - length // 2, y - end, y + end - length):
        rect = (x - width // 2, bottom, x + width // 2, bottom + length)
        if low <= rect[1] and rect[3] <= high:
            found.append(rect)
    return found


def landing(x, y, rules):
    half_x, half_y = landing_half(rules)
    return db.Box(x - half_x, y - half_y, x + half_x, y + half_y)


def access_faults(cell, template, rules):
    """Faults of the pin landings of a drawn cell, as sentences; an empty list when there are none."""
    faults = []
    pitch = dbu(template["metal1_tracks.pitch"])
    tracks = {k * pitch for k in range(template["metal1_tracks.pin_first"], template["metal1_tracks.pin_last"] + 1)}
    columns = {dbu(x) for x in template.metal2_x(cell.width / dbu(1))}
    space = dbu(rules.value("M1.b"))
    labels = {}
    for text, layer, x, y in cell.labels:
        if layer == "Metal1.text" and text not in ("VDD", "VSS"):
            labels.setdefault(text, []).append((x, y))
    used = {}
    for port in cell.ports:
        if port in ("VDD", "VSS"):
            continue
        places = labels.get(port, [])
        if len(places) != 1:
            faults.append(f"{port}: {len(places)} labels, one expected")
            continue
        x, y = places[0]
        if x not in columns or y not in tracks:
            faults.append(f"{port}: label at ({x}, {y}) is not on a Metal2 track crossing of a pin track")
            continue
        if x in used:
            faults.append(f"{port}: shares the Metal2 track at x = {x} with {used[x]}")
        used[x] = port
        box = db.Region(landing(x, y, rules))
        if not (box - cell.region("Metal1.drawing", port)).is_empty():
            faults.append(f"{port}: its Metal1 does not hold a Via1 landing at ({x}, {y})")
        for rect, net in cell.shapes.get("Metal1.drawing", []):
            if net == port:
                continue
            near = box.separation_check(db.Region(db.Box(*rect)), space)
            if not near.is_empty() or not (box & db.Region(db.Box(*rect))).is_empty():
                faults.append(f"{port}: net {net} lies within M1.b of its landing")
                break
        faults += stretch_faults(cell, port, x, y, template, rules)
    return faults


def stretch_faults(cell, port, x, y, template, rules):
    """Faults of the Metal2 stretch that the pin reserves for the block router's Via1 at (x, y)."""
    stretch = cell.stretches.get(port)
    if stretch is None:
        return [f"{port}: no Metal2 stretch is reserved"]
    faults = []
    width, _ = stretch_size(template, rules)
    half = width // 2
    x1, y1, x2, y2 = stretch
    end = metal2_end(rules)
    low, high = stretch_band(template, rules)
    if (x1, x2) != (x - half, x + half):
        faults.append(f"{port}: its stretch does not lie on the Metal2 track at x = {x}")
    if (x2 - x1) * (y2 - y1) < dbu(1) ** 2 * rules.value("M2.d"):
        faults.append(f"{port}: its stretch is smaller than M2.d")
    if y1 > y - end or y2 < y + end:
        faults.append(f"{port}: its stretch does not hold the Via1 landing at ({x}, {y})")
    if y1 < low or y2 > high:
        faults.append(f"{port}: its stretch comes within M2.b of Metal2 on a rail line")
    region = db.Region(db.Box(*stretch))
    via_half = dbu(rules.value("V1.a")) // 2
    via = db.Region(db.Box(x - via_half, y - via_half, x + via_half, y + via_half))
    metal2_space = dbu(rules.value("M2.b"))
    others = db.Region()
    for rect, net in cell.shapes.get("Metal2.drawing", []):
        if net != port:
            others.insert(db.Box(*rect))
    margin = pad_margin(template, rules)
    enclosure = db.Region(db.Box(x1 - margin, y1, x2 + margin, y2))
    if not (others & enclosure).is_empty() or not others.separation_check(enclosure, metal2_space).is_empty():
        faults.append(f"{port}: another net's Metal2 lies within M2.b of a Via2 enclosure on its stretch")
    own = cell.region("Metal2.drawing", port)
    if not (own + region).merged().space_check(metal2_space).is_empty():
        faults.append(f"{port}: its own Metal2 leaves a gap under M2.b beside its stretch")
    via_space = dbu(rules.value("V1.b"))
    for rect, net in cell.shapes.get("Via1.drawing", []):
        if net == port and db.Box(*rect) == via.bbox():
            continue
        cut = db.Region(db.Box(*rect))
        if not (cut & via).is_empty() or not cut.separation_check(via, via_space).is_empty():
            faults.append(f"{port}: a Via1 of net {net} lies within V1.b of its Via1 landing")
            break
    return faults


def pin_metal2(cell, port):
    """The pin net's own Metal2 that touches its stretch, which the LEF writes as part of the pin."""
    stretch = cell.stretches.get(port)
    if stretch is None:
        return db.Region()
    return cell.region("Metal2.drawing", port).interacting(db.Region(db.Box(*stretch)))
