"""Pin access of a drawn leaf: a Via1 landing per signal pin on a Metal2 track of its own."""

import klayout.db as db

from slat.place import dbu


def landing_half(rules):
    """Half sizes of the Metal1 under a Via1, with its end caps along x."""
    via = dbu(rules.value("V1.a")) // 2
    return via + dbu(rules.value("V1.c1")), via + dbu(rules.value("V1.c"))


def metal2_half(rules):
    """Half width of Metal2 that encloses a Via1, and of a block router's wire on a pin track."""
    return max(dbu(rules.value("M2.a")) // 2, dbu(rules.value("V1.a")) // 2 + dbu(rules.value("M2.c")))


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
        faults += track_faults(cell, port, x, rules)
    return faults


def track_faults(cell, port, x, rules):
    """In-cell Via1 and Metal2 that come within V1.b or M2.b of a pin's whole Metal2 track."""
    faults = []
    metal2 = metal2_half(rules)
    for layer, half, rule in (("Metal2.drawing", metal2, "M2.b"), ("Via1.drawing", dbu(rules.value("V1.a")) // 2, "V1.b")):
        track = db.Region(db.Box(x - half, 0, x + half, cell.height))
        shapes = cell.region(layer)
        if not (shapes & track).is_empty() or not shapes.separation_check(track, dbu(rules.value(rule))).is_empty():
            faults.append(f"{port}: in-cell {layer.split('.')[0]} lies within {rule} of its Metal2 track at x = {x}")
    return faults
