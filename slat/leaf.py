"""Generate one leaf cell: python -m slat.leaf NAME, or --site for the site LEF."""

import argparse
import csv
import sys
from pathlib import Path

from slat import draw, lef
from slat.netlist import NetlistError, read_cdl
from slat.place import SOLVER as CPSAT, PlaceError, Placer
from slat.route import SOLVER as Z3, Frame, RouteError, Router
from slat.tech import ROOT, TechError, load_rules, load_template

SEED = 1
CONFLICTS = 200_000     # CP-SAT conflicts for one placement query
RLIMIT = 20_000_000     # z3 resource count for one routing query
EXTRA_SITES = 4         # widths tried past the least placement width
PLACEMENTS = 64         # placements tried at one width
FIELDS = ("step", "width_sites", "placement", "bound", "answer", "count", "seed", "solver", "meaning")


class LeafError(Exception):
    pass


def generate(name, root=ROOT, out=None, cells=None, seed=None, rlimit=None, conflicts=None):
    seed = SEED if seed is None else seed
    rlimit = RLIMIT if rlimit is None else rlimit
    conflicts = CONFLICTS if conflicts is None else conflicts
    root = Path(root)
    out = Path(out) if out else root / "build"
    template = load_template(root / "tech" / "template.yaml")
    rules = load_rules(root / "tech" / "rules.yaml")
    circuit = read_cdl(Path(cells or root / "cells") / f"{name}.cdl")
    generator = f"Written by slat.leaf from cells/{name}.cdl; do not edit."
    records = []

    if not circuit.devices:
        if set(circuit.ports) != {"VDD", "VSS"}:
            raise LeafError(f"{name}: a cell without devices must have the ports VDD and VSS only")
        cell = draw.tap(name, template, rules)
        klass = "CORE WELLTAP"
        records.append(dict(step="drawing", width_sites=cell.width // int(round(template["site.width"] * 1000)),
                            placement="", bound="", answer="fixed", count=0, seed="", solver="",
                            meaning="tap drawn from the rule table, no solver"))
    else:
        cell = place_and_route(circuit, template, rules, records, seed, rlimit, conflicts)
        klass = "CORE"

    gds = out / "gds" / f"{name}.gds"
    cell.write_gds(gds)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{name}.lef").write_text(lef.macro(cell, template, klass, generator))
    write_record(out / "leaves" / f"{name}.csv", records)
    return cell, records


def place_and_route(circuit, template, rules, records, seed, rlimit, conflicts):
    placer = Placer(circuit, template, rules, seed=seed, conflicts=conflicts)

    def record(step, width, number, bound, answer, count, solver, meaning):
        records.append(dict(step=step, width_sites=width, placement=number, bound=bound, answer=answer,
                            count=count, seed=seed, solver=solver, meaning=meaning))

    least, answer, count = placer.least_width()
    record("placement width", least, "", least, answer, count, CPSAT, f"no placement is narrower than {least} sites")
    if least > 1:
        placement, answer, count = placer.solve(least - 1, 0)
        if placement is not None:
            raise LeafError(f"{circuit.name}: CP-SAT placed at {least - 1} sites after proving {least} the least")
        record("placement", least - 1, "", "", answer, count, CPSAT, f"width {least - 1} has no placement")

    for width in range(least, least + EXTRA_SITES + 1):
        placer.cuts = []
        for number in range(1, PLACEMENTS + 1):
            placement, answer, count = placer.solve(width, number)
            if placement is None:
                record("placement", width, number, "", answer, count, CPSAT,
                       f"width {width} has no placement left that is routable")
                break
            record("placement", width, number, "", answer, count, CPSAT, f"placement {number}")
            frame = Frame(placement, circuit, template, rules)
            router = Router(frame, seed=seed, rlimit=rlimit)
            routing = router.route()
            for step, bound, answer, count in router.records:
                if step == "routing":
                    meaning = f"placement {number} routable" if answer == "sat" else f"placement {number} unroutable"
                else:
                    meaning = f"a routing of cost {bound} or less " + ("exists" if answer == "sat" else "does not exist")
                record(step, width, number, "" if bound is None else bound, answer, count, Z3, meaning)
            if routing is None:
                placer.cut(placement)
                continue
            record("result", width, number, routing.cost, "routed", "", "",
                   f"{width} sites, {width * template['site.width'] * template['height']:.4f} um2, "
                   f"Metal1 cost {routing.cost}")
            return draw.leaf(frame, routing)
        else:
            raise LeafError(f"{circuit.name}: more than {PLACEMENTS} unroutable placements at {width} sites")
    raise LeafError(f"{circuit.name}: no routable placement up to {least + EXTRA_SITES} sites")


def write_record(path, records):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slat.leaf")
    parser.add_argument("name", nargs="?")
    parser.add_argument("--site", action="store_true", help="write the site LEF")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    try:
        if args.site:
            template = load_template()
            out = Path(args.out) if args.out else ROOT / "build"
            (out / "lef").mkdir(parents=True, exist_ok=True)
            text = lef.site(template, "Written by slat.leaf --site from tech/template.yaml; do not edit.")
            (out / "lef" / "slat_site.lef").write_text(text)
            return 0
        if not args.name:
            parser.error("a cell name or --site")
        cell, records = generate(args.name, out=args.out)
    except (LeafError, NetlistError, PlaceError, RouteError, TechError, draw.DrawError, lef.LefError) as error:
        print(f"slat.leaf: {error}", file=sys.stderr)
        return 1
    print(f"{cell.name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, {len(records)} solver records")
    return 0


if __name__ == "__main__":
    sys.exit(main())
