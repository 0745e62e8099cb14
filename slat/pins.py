"""Pin access of a drawn leaf: a Via1 landing per signal pin on a Metal2 track of its own."""

import klayout.db as db

from slat.place import dbu


def landing_half(rules):
    """Half sizes of the Metal1 under a Via1, with its end caps along x."""
    via = dbu(rules.value("V1.a")) // 2
    return via + dbu(rules.value("V1.c1")), via + dbu(rules.value("V1.c"))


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
    return faults
