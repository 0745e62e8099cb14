"""Generate one leaf cell: python -m slat.leaf NAME, or --site for the site LEF."""

import argparse
import csv
import re
import sys
import time
from pathlib import Path

import yaml

from slat import draw, lef, runs, widths
from slat.netlist import NetlistError, read_cdl
from slat.place import MEASURE, SOLVER as CPSAT, PlaceError, Placer
from slat.route import COSTS, SOLVER as Z3, Budget, Frame, RouteError, Router
from slat.tech import ROOT, TechError, load_rules, load_template
from slat.window import WindowLimit, Windows, describe

PLACEMENTS = 64         # placements routed whole, over every width
WINDOWS = 1_000         # window queries, over every width
TOTAL_UNITS = 1_000_000_000  # z3 resource units over one cell's whole loop in the build
TOTAL_CONFLICTS = 1_000_000  # CP-SAT conflicts over one cell's whole loop in the build
FILLER = re.compile(r"slat_fill(\d*)")


class LeafError(Exception):
    pass


def generate(name, root=ROOT, out=None, cells=None, seed=None, rlimit=None, conflicts=None, forced=None,
             placed=False, reports=None, totals=None):
    """Write the GDS, LEF and proof record of one cell. A cell listed as built from a placement file (placed)
    routes the placement of cells/NAME.place.yaml; any other cell runs its width loop under one total count
    (totals: z3 units, CP-SAT conflicts)."""
    seed = runs.SEED if seed is None else seed
    rlimit = runs.RLIMIT if rlimit is None else rlimit
    conflicts = runs.CONFLICTS if conflicts is None else conflicts
    root = Path(root)
    out = Path(out) if out else root / "build"
    cells = Path(cells or root / "cells")
    template = load_template(root / "tech" / "template.yaml")
    rules = load_rules(root / "tech" / "rules.yaml")
    circuit = read_cdl(cells / f"{name}.cdl")
    generator = f"Written by slat.leaf from cells/{name}.cdl; do not edit."
    if forced:
        generator = f"Written by slat.leaf --case {forced['path'].name}; do not edit."
    if placed:
        generator = f"Written by slat.leaf --placed from cells/{name}.cdl and cells/{name}.place.yaml; do not edit."
    placement_file = cells / f"{name}.place.yaml"
    if not placed and not forced and placement_file.is_file():
        raise LeafError(f"{name}: {placement_file} exists, but the cell is not listed as built from a placement "
                        f"file (PLACED in the Makefile)")
    records = []

    if not circuit.devices:
        if set(circuit.ports) != {"VDD", "VSS"}:
            raise LeafError(f"{name}: a cell without devices must have the ports VDD and VSS only")
        sites = filler_sites(circuit, name, template)
        if sites is None:
            cell = draw.tap(name, template, rules)
            klass = "CORE WELLTAP"
            meaning = "tap drawn from the rule table, no solver"
        else:
            cell = draw.filler(name, sites, template)
            klass = "CORE SPACER"
            meaning = "filler drawn from the rule table, no solver"
        records.append(dict(step="drawing", width_sites=cell.width // int(round(template["site.width"] * 1000)),
                            placement="", run="", bound="", answer="fixed", count=0, seed="", solver="",
                            meaning=meaning))
    elif placed:
        reports = Path(reports or root / "reports" / "widths")
        cell = from_file(circuit, template, rules, records, root, cells, reports)
        klass = "CORE"
    else:
        cell = place_and_route(circuit, template, rules, records, seed, rlimit, conflicts, forced,
                               totals or (TOTAL_UNITS, TOTAL_CONFLICTS))
        klass = "CORE"

    gds = out / "gds" / f"{name}.gds"
    cell.write_gds(gds)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{name}.lef").write_text(lef.macro(cell, template, klass, generator))
    write_record(out / "leaves" / f"{name}.csv", records)
    return cell, records


def filler_sites(circuit, name, template):
    """A netlist without devices is the tap when it is named as the template's taps.cell, and a filler of N sites
    when it is named slat_fill<N>: None for the tap, N for a filler. Any other name is an error."""
    path = circuit.path
    if circuit.name != name:
        raise LeafError(f"{path}: .SUBCKT {circuit.name} is not named after its file ({name})")
    if name == template["taps.cell"]:
        return None
    found = FILLER.fullmatch(name)
    if not found:
        raise LeafError(f"{path}: a netlist without devices is the tap ({template['taps.cell']}) or a filler "
                        f"slat_fill<N> of N sites, not {name}")
    if not found[1]:
        raise LeafError(f"{path}: the filler {name} has no width, name it slat_fill<N> for N sites")
    if found[1].startswith("0"):
        raise LeafError(f"{path}: the filler {name} must give its width as a whole number of sites from 1, "
                        f"without a leading zero")
    return int(found[1])


def read_case(path):
    """A leaf case that forces the placement: the netlist's name, the width in sites, the gate columns from
    left to right and the devices that are flipped."""
    path = Path(path)
    try:
        case = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise LeafError(f"{path}: {error}") from error
    keys = {"netlist", "width", "order", "flipped"}
    if not isinstance(case, dict) or set(case) != keys:
        raise LeafError(f"{path}: a case has exactly the keys {', '.join(sorted(keys))}")
    if not isinstance(case["width"], int) or not all(isinstance(v, str) for v in case["order"] + case["flipped"]):
        raise LeafError(f"{path}: width is a whole number of sites, order and flipped are lists of names")
    return dict(case, path=path)


def recorder(records, seed):
    def record(step, width, number, bound, answer, count, solver, meaning, run=""):
        records.append(dict(step=step, width_sites=width, placement=number, run=run, bound=bound, answer=answer,
                            count=count, seed=seed, solver=solver, meaning=meaning))
    return record


def prove_bound(placer, circuit, record, timed=lambda what, call: call()):
    """The least width over all placements, OPTIMAL, and one site less INFEASIBLE."""
    least, answer, count = timed("least width", placer.least_width)
    record("placement width", least, "", least, answer, count, CPSAT, f"no placement is narrower than {least} sites")
    if least > 1:
        placement, answer, count = timed(f"placement at {least - 1} sites", lambda: placer.solve(least - 1, 0))
        if placement is not None:
            raise LeafError(f"{circuit.name}: CP-SAT placed at {least - 1} sites after proving {least} the least")
        record("placement", least - 1, "", "", answer, count, CPSAT, f"width {least - 1} has no placement")
    return least


def routed_cell(record, frame, router, number):
    """Route a placement whole and improve it net by net, or fail."""
    routing = router.route()
    for step, bound, answer, count, meaning in router.records:
        record(step, frame.placement.width_sites, number, bound, answer, count, Z3 if count != "" else "", meaning)
    return routing


def from_file(circuit, template, rules, records, root, cells, reports):
    """The cell from its placement file: the bound proved, the file checked against its width record and the
    model, and its placement routed whole with decided queries."""
    name = circuit.name
    record = recorder(records, runs.SEED)
    placer = Placer(circuit, template, rules, seed=runs.SEED, conflicts=runs.CONFLICTS)
    least = prove_bound(placer, circuit, record)
    code = widths.digest(name, root, cells)
    try:
        width, key = widths.check_file(name, circuit, cells, reports, code, least)
    except widths.WidthError as error:
        raise LeafError(str(error)) from error
    claim = f"width {least} refuted" if width == least + 1 else f"widths {least} to {width - 1} refuted"
    claim = "at the placement bound" if width == least else claim + " by that record"
    record("placement file", width, "", "", "checked", "", "",
           f"cells/{name}.place.yaml, digest {code}, is the result row of reports/widths/{name}.csv, {claim}",
           run=describe(key))
    order, flipped = widths.columns(key)
    forced = Placer(circuit, template, rules, seed=runs.SEED, conflicts=runs.CONFLICTS, order=order, flipped=flipped)
    placement, answer, count = forced.solve(width, 1)
    if placement is None:
        raise LeafError(f"{name}: the placement of cells/{name}.place.yaml has no place at {width} sites in the "
                        f"placement model")
    record("placement", width, 1, "", answer, count, CPSAT, f"the file's placement is a placement of the model at "
                                                           f"{width} sites", run=describe(placement.key))
    frame = Frame(placement, circuit, template, rules)
    router = Router(frame, seed=runs.SEED, rlimit=runs.RLIMIT)
    start = time.perf_counter()
    routing = routed_cell(record, frame, router, 1)
    print(f"{name}: placement file: model {router.build_seconds:.1f} s, solver {router.solve_seconds:.1f} s, "
          f"{time.perf_counter() - start:.0f} s", flush=True)
    if routing is None:
        raise LeafError(f"{name}: the placement of cells/{name}.place.yaml is unroutable, which its width record "
                        f"does not say")
    costs = ", ".join(f"{cost} {routing.cost[cost]}" for cost in COSTS)
    record("result", width, 1, "", "routed", "", "",
           f"{width} sites, {width * template['site.width'] * template['height']:.4f} um2, cost {costs}")
    return draw.leaf(frame, routing)


def place_and_route(circuit, template, rules, records, seed, rlimit, conflicts, forced=None, totals=None):
    record = recorder(records, seed)
    budget = Budget(totals[0]) if totals else None

    def timed(what, call):
        start = time.perf_counter()
        result = call()
        print(f"{circuit.name}: {what}: {time.perf_counter() - start:.1f} s", flush=True)
        return result

    order = dict(order=forced["order"], flipped=forced["flipped"]) if forced else {}
    placer = Placer(circuit, template, rules, seed=seed, conflicts=conflicts, **order)
    if forced:
        least = top = forced["width"]
        record("placement order", least, "", "", "forced", 0, "", f"columns and flips forced by {forced['path'].name}, "
               f"so no width is proved")
    else:
        least = prove_bound(placer, circuit, record, timed)
        top = least + runs.WIDER

    started = {}

    def spend():
        """The loop's CP-SAT conflicts so far against its total count."""
        spent = sum(int(r["count"]) for r in records if r["solver"] == CPSAT and r["count"] != "")
        if totals and spent > totals[1]:
            raise LeafError(f"{circuit.name}: undecided, the loop spent {spent} CP-SAT conflicts, past its total "
                            f"count of {totals[1]}")

    spend()

    def place(width, number):
        started.setdefault(width, time.perf_counter())
        placement, answer, count, measure = timed(f"placement {number} at {width} sites",
                                                  lambda: placer.witness(width, number, runs.ORDERING))
        if placement is None:
            record("placement", width, "", "", answer, count, CPSAT,
                   f"width {width} has no placement left that might route")
        else:
            least = "proved least" if answer == "OPTIMAL" else "not proved least"
            values = ", ".join(f"{name} {measure[name]}" for name in MEASURE)
            record("placement", width, number, "", answer, count, CPSAT,
                   f"placement {number}, {values}; an order for the router, {least}", run=describe(placement.key))
        spend()
        return placement

    def check(placement):
        if forced:
            # a forced case routes its one placement whole, and a window could only cut that
            return False
        return timed(f"windows of placement {placement.number}", lambda: windows.check(placement, "window"))

    def window_record(step, placement, run, answer, count, meaning):
        record(step, placement.width_sites, placement.number, "", answer, count, Z3, meaning, run=describe(run))

    windows = Windows(placer, circuit, template, rules, seed, rlimit, WINDOWS, window_record, budget)

    def route(placement):
        number = placement.number
        frame = Frame(placement, circuit, template, rules)
        router = Router(frame, seed=seed, rlimit=rlimit, budget=budget)
        try:
            routing = routed_cell(record, frame, router, number)
        except RouteError:
            # the summary counts the query that stops the loop
            record("routing", placement.width_sites, number, "", "undecided", "", Z3, f"placement {number} undecided")
            raise
        print(f"{circuit.name}: placement {number}: model {router.build_seconds:.1f} s, "
              f"solver {router.solve_seconds:.1f} s", flush=True)
        return (frame, routing) if routing is not None else None

    try:
        width, (frame, routing) = width_loop(least, place, check, route, placer.cut, lambda width: placer.new_width(),
                                             PLACEMENTS, circuit.name, top)
    finally:
        ends = sorted(started.values())[1:] + [time.perf_counter()]
        seconds = {width: end - start for (width, start), end in zip(sorted(started.items()), ends)}
        for line in summary(records, seconds):
            print(f"{circuit.name}: {line}", flush=True)
    costs = ", ".join(f"{name} {routing.cost[name]}" for name in COSTS)
    record("result", width, frame.placement.number, "", "routed", "", "",
           f"{width} sites, {width * template['site.width'] * template['height']:.4f} um2, cost {costs}")
    return draw.leaf(frame, routing)


def summary(records, seconds):
    """One line per width of the loop: placements handed over, placements routed whole, windows checked and cut,
    z3 queries and wall time."""
    lines = []
    for width in sorted(seconds):
        rows = [r for r in records if r["width_sites"] == width]
        placed = sum(1 for r in rows if r["step"] == "placement" and r["placement"] != "")
        whole = sum(1 for r in rows if r["step"] == "routing" and r["answer"] != "undecided")
        undecided = sum(1 for r in rows if r["answer"] == "undecided")
        windows = [r for r in rows if r["step"] == "window"]
        cut = sum(1 for r in windows if r["answer"] == "unsat")
        queries = sum(1 for r in rows if r["solver"] == Z3)
        stopped = f", {undecided} undecided" if undecided else ""
        lines.append(f"width {width}: {placed} placements, {whole} routed whole{stopped}, {len(windows)} windows "
                     f"checked, {cut} cut, {queries} z3 queries, {seconds[width]:.0f} s")
    return lines


def width_loop(least, place, check, route, cut, new_width, limit, name, top=None):
    """Route at the least width whose placements are not all unroutable; every narrower width is proved. Each
    placement's windows are checked first, and a placement whose window is unsat is cut with its run; only a
    placement whose windows all route is routed whole, and cut with its orbit when that fails."""
    width = least
    number = 0
    routed_whole = 0
    while True:
        placement = place(width, number + 1)
        if placement is None:
            if top is not None and width >= top:
                raise LeafError(f"{name}: undecided, no placement routes at the top width of {top} sites")
            width += 1
            new_width(width)
            continue
        number += 1
        if check(placement):
            continue
        routed = route(placement)
        if routed is not None:
            return width, routed
        routed_whole += 1
        if routed_whole >= limit:
            raise LeafError(f"{name}: undecided, {limit} placements were unroutable and width {width} is not "
                            f"exhausted")
        cut(placement)


def write_record(path, records):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, runs.FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slat.leaf")
    parser.add_argument("name", nargs="?")
    parser.add_argument("--site", action="store_true", help="write the site LEF")
    parser.add_argument("--case", default=None, help="a leaf case YAML that forces the placement")
    parser.add_argument("--placed", action="store_true",
                        help="the cell is built from cells/NAME.place.yaml, which the width run wrote")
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
        if args.case:
            case = read_case(args.case)
            cell, records = generate(case["netlist"], out=args.out, cells=case["path"].parent, forced=case)
        elif not args.name:
            parser.error("a cell name, --case or --site")
        else:
            started = time.perf_counter()
            cell, records = generate(args.name, out=args.out, placed=args.placed)
            print(f"{args.name}: {time.perf_counter() - started:.0f} s wall", flush=True)
    except (LeafError, NetlistError, PlaceError, RouteError, TechError, WindowLimit, draw.DrawError,
            lef.LefError) as error:
        print(f"slat.leaf: {error}", file=sys.stderr)
        return 1
    print(f"{cell.name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, {len(records)} solver records")
    return 0


if __name__ == "__main__":
    sys.exit(main())
