"""The width run of the cells built from placement files: python -m slat.widths NAME ..."""

import argparse
import csv
import hashlib
import os
import sys
import time
from multiprocessing import get_context
from pathlib import Path

import yaml

from slat import runs
from slat.netlist import NetlistError, read_cdl
from slat.pins import PAD_VIA, technology_lef, via_metal2
from slat.place import MEASURE, SOLVER as CPSAT, PlaceError, Placer
from slat.route import PASSES, ROUNDS, SOLVER as Z3, Frame, RouteError, Router
from slat.tech import ROOT, TechError, load_rules, load_template
from slat.window import describe

RLIMIT = 3_000_000_000  # z3 resource count for one whole routing
PLACEMENTS = 20_000     # placements routed whole at one width
ORDERED = 16            # placements of a width handed out by the ordering search; the rest by the feasibility query
AHEAD = 8               # placements in flight per process, so a slow one holding back later answers idles no core

# Every file whose change can change a placement, a routing or the answer of a query.
INPUTS = ("tech/template.yaml", "tech/rules.yaml", "slat/netlist.py", "slat/tech.py", "slat/place.py",
          "slat/pins.py", "slat/frame.py", "slat/model.py", "slat/route.py", "slat/runs.py", "slat/widths.py")
FILE_KEYS = {"netlist", "digest", "width", "order", "flipped"}


class WidthError(Exception):
    pass


# DIGEST

def counts(rlimit=RLIMIT, placements=PLACEMENTS, ordered=ORDERED):
    """The counts of the width run and of the build, as they enter the digest and the record."""
    return dict(seed=runs.SEED, run_rlimit=rlimit, run_placements=placements, run_ordered=ordered,
                ordering_conflicts=runs.ORDERING, conflicts=runs.CONFLICTS, build_rlimit=runs.RLIMIT,
                rounds=ROUNDS, passes=PASSES)


def digest(name, root=ROOT, cells=None, numbers=None):
    """SHA-256 over the netlist, the template, the rule table, the placement, routing and width-run modules,
    the pad Via2's Metal2 from the platform's technology LEF, the solver versions, the seed and the counts."""
    root = Path(root)
    netlist = Path(cells or root / "cells") / f"{name}.cdl"
    hasher = hashlib.sha256()
    for label, path in [(f"cells/{name}.cdl", netlist)] + [(item, root / item) for item in INPUTS]:
        if not path.is_file():
            raise WidthError(f"{name}: {path} is missing, so the digest can't be computed")
        hasher.update(f"{label}\n".encode())
        hasher.update(path.read_bytes())
    for key, value in sorted((numbers or counts()).items()):
        hasher.update(f"{key}={value}\n".encode())
    hasher.update(f"{pad_via()}\n{CPSAT}\n{Z3}\n".encode())
    return hasher.hexdigest()


def pad_via():
    try:
        width, height = via_metal2(technology_lef())
    except TechError as error:
        raise WidthError(f"the pad Via2 can't be read, so the digest can't be computed: {error}") from None
    return f"{PAD_VIA} Metal2 {width} x {height} nm"


# PLACEMENT FILES AND WIDTH RECORDS

def file_path(name, cells):
    return Path(cells) / f"{name}.place.yaml"


def record_path(name, reports):
    return Path(reports) / f"{name}.csv"


def parse_key(text, circuit):
    """A placement key from its description: columns NMOS/PMOS, a flipped device marked with a tilde."""
    kinds = {d.name: d.kind for d in circuit.devices}
    key = []
    for column in text.split():
        entry = [None, None]
        for device in column.split("/"):
            name = device.rstrip("~")
            if name not in kinds or entry["np".index(kinds[name])] is not None:
                raise WidthError(f"{circuit.name}: {column} is not a gate column of the cell")
            entry["np".index(kinds[name])] = (name, device.endswith("~"))
        key.append(tuple(entry))
    if not key:
        raise WidthError(f"{circuit.name}: an empty placement in the width record")
    return tuple(key)


def columns(key):
    """A placement key as a placement file and a forced Placer take it: the gate columns from left to right, each
    NMOS/PMOS or one device alone, and the flipped devices."""
    order = ["/".join(device[0] for device in entry if device) for entry in key]
    flipped = [device[0] for entry in key for device in entry if device and device[1]]
    return order, flipped


def write_file(path, name, code, width, key):
    order, flipped = columns(key)
    text = (f"# Written by slat.widths (make widths) from the width record reports/widths/{name}.csv; do not edit.\n"
            + yaml.safe_dump(dict(netlist=name, digest=code, width=width, order=order, flipped=flipped),
                             sort_keys=False, default_flow_style=None, width=1000))
    path.write_text(text)


def read_file(path, name):
    """A placement file: the netlist's name, the digest of the inputs, the width in sites, the gate columns from
    left to right and the flipped devices."""
    try:
        data = yaml.safe_load(Path(path).read_text())
    except OSError as error:
        raise WidthError(f"{name}: {path}: {error.strerror}") from error
    except yaml.YAMLError as error:
        raise WidthError(f"{name}: {path} is not YAML: {error}") from error
    if not isinstance(data, dict) or set(data) != FILE_KEYS:
        raise WidthError(f"{name}: {path} must have exactly the keys {', '.join(sorted(FILE_KEYS))}")
    lists = isinstance(data["order"], list) and isinstance(data["flipped"], list)
    if data["netlist"] != name or not isinstance(data["width"], int) or not isinstance(data["digest"], str) \
            or not lists or not all(isinstance(v, str) for v in data["order"] + data["flipped"]):
        raise WidthError(f"{name}: {path} names another netlist, or its width, digest, order or flips are garbled")
    return data


def file_key(data, circuit):
    flipped = set(data["flipped"])
    return parse_key(" ".join("/".join(d + ("~" if d in flipped else "") for d in column.split("/"))
                              for column in data["order"]), circuit)


def read_record(path, name):
    path = Path(path)
    if not path.is_file():
        raise WidthError(f"{name}: the width record {path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != list(runs.FIELDS):
            raise WidthError(f"{name}: {path} does not have the columns {', '.join(runs.FIELDS)}")
        rows = list(reader)
    for number, row in enumerate(rows, 2):
        if None in row or any(value is None for value in row.values()) or not row["width_sites"].isdigit() \
                and row["width_sites"] != "":
            raise WidthError(f"{name}: {path}:{number}: garbled row")
    if not rows or rows[0]["step"] != "inputs":
        raise WidthError(f"{name}: {path} does not begin with its inputs row")
    return rows


def record_digest(rows):
    return rows[0]["answer"]


def result_row(rows, name):
    results = [row for row in rows if row["step"] == "result"]
    if len(results) != 1:
        raise WidthError(f"{name}: the width record has {len(results)} result rows, not one")
    return results[0]


def refuted(rows):
    return {int(row["width_sites"]) for row in rows if row["step"] == "width" and row["answer"] == "refuted"}


def check_file(name, circuit, cells, reports, code, bound):
    """The build's checks of a file-built cell. Returns the file's width and placement key."""
    path = file_path(name, cells)
    if not path.is_file():
        raise WidthError(f"{name}: listed as built from a placement file, but {path} is missing (run make widths)")
    data = read_file(path, name)
    if data["digest"] != code:
        raise WidthError(f"{name}: the digest of {path} differs from the digest of the build's inputs, so its "
                         f"width claims may no longer hold (run make widths)")
    rows = read_record(record_path(name, reports), name)
    if record_digest(rows) != code:
        raise WidthError(f"{name}: the digest of its width record differs from the digest of the build's inputs "
                         f"(run make widths)")
    key = file_key(data, circuit)
    result = result_row(rows, name)
    if int(result["width_sites"]) != data["width"] or parse_key(result["run"], circuit) != key:
        raise WidthError(f"{name}: {path} differs from the result row of its width record")
    if data["width"] < bound:
        raise WidthError(f"{name}: {path} is {data['width']} sites wide, under the placement bound of {bound} sites")
    open_widths = sorted(set(range(bound, data["width"])) - refuted(rows))
    if open_widths:
        raise WidthError(f"{name}: width {', '.join(map(str, open_widths))} below the file's {data['width']} sites "
                         f"is not refuted by the width record, so the cell's width is open")
    return data["width"], key


# WORKERS

_worker = {}


def _start(name, root, cells, seed, rlimit):
    root = Path(root)
    template = load_template(root / "tech" / "template.yaml")
    rules = load_rules(root / "tech" / "rules.yaml")
    circuit = read_cdl(Path(cells) / f"{name}.cdl")
    _worker.update(circuit=circuit, template=template, rules=rules, seed=seed, rlimit=rlimit,
                   placer=Placer(circuit, template, rules, seed=seed))


def _route(width, key, number):
    """Whether one placement routes whole: the answer, its count, the error of an undecided query and the seconds
    of model build and solver."""
    w = _worker
    placement = w["placer"].build(key, width, number)
    try:
        router = Router(Frame(placement, w["circuit"], w["template"], w["rules"]), seed=w["seed"], rlimit=w["rlimit"])
        answer, count = router.decide("routing")
    except RouteError as error:
        return "undecided", "", str(error), 0.0, 0.0
    return answer, count, "", router.build_seconds, router.solve_seconds


class Cuts(list):
    """The placer's orbit cuts, with a set beside the list so that a cut is looked up at once among thousands."""

    def __init__(self, keys=()):
        super().__init__()
        self.seen = set()
        for key in keys:
            self.append(key)

    def __contains__(self, key):
        return key in self.seen

    def append(self, key):
        if key not in self.seen:
            self.seen.add(key)
            super().append(key)


# THE RUN

class Run:
    """The width run of one cell. Placements of a width are handed out by CP-SAT, each with every placement
    handed out before it cut, routed whole on every process and answered in placement order, so the record does
    not depend on the number of processes. A placement unroutable at a width is cut there and at every narrower
    width, since a placement keeps every grid column, track and offset at W + 1 that it had at W."""

    def __init__(self, name, root=ROOT, cells=None, reports=None, jobs=None, start=None, top=None,
                 rlimit=RLIMIT, placements=PLACEMENTS, ordered=ORDERED, log=print):
        self.name = name
        self.root = Path(root)
        self.cells = Path(cells or self.root / "cells")
        self.reports = Path(reports or self.root / "reports" / "widths")
        self.jobs = jobs or os.cpu_count()
        self.start = start
        self.top = top
        self.rlimit = rlimit
        self.placements = placements
        self.ordered = ordered
        self.log = log
        self.template = load_template(self.root / "tech" / "template.yaml")
        self.rules = load_rules(self.root / "tech" / "rules.yaml")
        self.circuit = read_cdl(self.cells / f"{name}.cdl")
        self.numbers = counts(rlimit, placements, ordered)
        self.code = digest(name, self.root, self.cells, self.numbers)
        # the mirror image of a placement is handed out on its own where it is not the placement reflected
        self.placer = Placer(self.circuit, self.template, self.rules, seed=runs.SEED, conflicts=runs.CONFLICTS,
                             mirrored=False)
        self.path = record_path(name, self.reports)
        self.rows = []

    # RECORD

    @staticmethod
    def row(step, width, number="", run="", bound="", answer="", count="", solver="", meaning=""):
        return dict(step=step, width_sites=width, placement=number, run=run, bound=bound, answer=answer, count=count,
                    seed=runs.SEED if solver else "", solver=solver, meaning=meaning)

    def write(self, *rows):
        """Append rows to the record at once, so that a run stopped at any point leaves whole rows to resume from."""
        self.rows += rows
        with self.path.open("a", newline="") as handle:
            csv.DictWriter(handle, runs.FIELDS, lineterminator="\n").writerows(rows)
            handle.flush()
            os.fsync(handle.fileno())

    def _resume(self):
        """The rows of a record with the same digest, or a new record."""
        self.reports.mkdir(parents=True, exist_ok=True)
        if self.path.is_file():
            rows = read_record(self.path, self.name)
            if record_digest(rows) == self.code:
                self.rows = rows
                self.log(f"{self.name}: resuming from {len(rows)} rows of {self.path}")
                return
            self.log(f"{self.name}: {self.path} has another digest, so the run starts afresh")
        with self.path.open("w", newline="") as handle:
            csv.DictWriter(handle, runs.FIELDS, lineterminator="\n").writeheader()
        settings = ", ".join(f"{key} {value}" for key, value in self.numbers.items())
        self.write(self.row("inputs", "", answer=self.code,
                            meaning=f"SHA-256 of cells/{self.name}.cdl, {', '.join(INPUTS)}, {pad_via()}, {CPSAT}, "
                                    f"{Z3} and the counts"),
                   self.row("counts", "", meaning=settings))

    def _answered(self, width):
        """Routing rows at a width, in placement order."""
        return [row for row in self.rows if row["step"] == "routing" and int(row["width_sites"]) == width]

    def _widths(self):
        """Width -> its "width" row, for the widths already refuted or routed."""
        return {int(row["width_sites"]): row for row in self.rows if row["step"] == "width"}

    # WIDTHS

    def run(self):
        """Refute or route every width from the start width up until one routes, then every narrower width down
        to the placement bound, each with the cuts of every wider one. Writes the placement file and returns its
        width and key; a width that can be neither routed nor refuted stops the run with an error."""
        self._resume()
        bound = self._bound()
        start = max(self.start or bound, bound)
        top = self.top if self.top is not None else bound + runs.WIDER
        routed = None
        pool = get_context("spawn").Pool(self.jobs, initializer=_start,
                                         initargs=(self.name, str(self.root), str(self.cells), runs.SEED, self.rlimit))
        try:
            width = start
            while routed is None:
                if width > top:
                    raise WidthError(f"{self.name}: undecided, no placement routes up to the top width of {top} "
                                     f"sites")
                if self._width(pool, width) == "routed":
                    routed = width
                width += 1
            for width in range(start - 1, bound - 1, -1):
                if self._width(pool, width) == "routed":
                    routed = width
        finally:
            # queries still in flight answer nothing that the record needs
            pool.terminate()
            pool.join()
        return self._finish(bound, routed)

    def _bound(self):
        rows = [row for row in self.rows if row["step"] == "placement width"]
        if rows:
            return int(rows[0]["width_sites"])
        least, answer, count = self.placer.least_width()
        first = self.row("placement width", least, bound=least, answer=answer, count=count, solver=CPSAT,
                         meaning=f"no placement is narrower than {least} sites")
        placement, answer, count = self.placer.solve(least - 1, 0)
        if placement is not None:
            raise WidthError(f"{self.name}: CP-SAT placed at {least - 1} sites after proving {least} the least")
        self.write(first, self.row("placement", least - 1, answer=answer, count=count, solver=CPSAT,
                                   meaning=f"width {least - 1} has no placement"))
        return least

    def _cuts(self, width):
        """The orbit cuts that hold at this width, in record order: every placement answered at it, and every
        placement unroutable at a wider width."""
        cuts = Cuts()
        for row in self.rows:
            if row["step"] != "routing":
                continue
            at = int(row["width_sites"])
            if at == width or at > width and row["answer"] == "unsat":
                for member in self.placer.members(parse_key(row["run"], self.circuit)):
                    cuts.append(member)
        return cuts

    def _width(self, pool, width):
        """Refute or route one width; returns "refuted" or "routed", and stops the run when it can do neither."""
        done = self._widths().get(width)
        if done:
            return done["answer"]
        start = time.perf_counter()
        self.placer.cuts = self._cuts(width)
        self.feasible = None
        answered = self._answered(width)
        number = len(answered)
        whole = sum(1 for row in answered if row["answer"] != "undecided")
        flight = {}          # number -> (placement, placement row, pending answer)
        exhausted = None     # the row of CP-SAT's INFEASIBLE, once it has answered
        try:
            while True:
                # an answer that is ready is taken first; else one more placement is handed out while there is
                # room; else the loop waits for the next answer in placement order
                ready = number + 1 in flight and flight[number + 1][2].ready()
                if not ready and exhausted is None and len(flight) < AHEAD * self.jobs:
                    placement, row = self._hand_out(width, number + len(flight) + 1)
                    if placement is None:
                        exhausted = row
                    else:
                        self.placer.cut(placement)
                        flight[placement.number] = (placement, row, pool.apply_async(
                            _route, (width, placement.key, placement.number)))
                    continue
                if not flight:
                    break
                number += 1
                placement, row, pending = flight.pop(number)
                answer, count, error, build, solve = pending.get()
                whole += 1
                self.log(f"{self.name}: placement {number} at {width} sites: {answer} {count}, model {build:.1f} s, "
                         f"solver {solve:.1f} s")
                run = describe(placement.key)
                if answer == "undecided":
                    self.write(row, self.row("routing", width, number, run, answer="undecided", solver=Z3,
                                             meaning=f"placement {number} undecided: {error}"))
                    raise WidthError(f"{self.name}: undecided at {width} sites, placement {number} gave no answer "
                                     f"within rlimit {self.rlimit}")
                if answer == "unsat":
                    meaning = f"placement {number} unroutable here and at every narrower width"
                elif count > runs.RLIMIT // 2:
                    meaning = (f"placement {number} routable, but above half of the build's count of {runs.RLIMIT}, "
                               f"so no file is written from it")
                else:
                    meaning = f"placement {number} routable within half of the build's count of {runs.RLIMIT}"
                self.write(row, self.row("routing", width, number, run, answer=answer, count=count, solver=Z3,
                                         meaning=meaning))
                if answer == "sat" and count <= runs.RLIMIT // 2:
                    self.write(self.row("width", width, number, run, answer="routed",
                                        meaning=f"placement {number} routes at {width} sites"))
                    return "routed"
                if whole >= self.placements:
                    raise WidthError(f"{self.name}: undecided, {self.placements} placements at {width} sites were "
                                     f"routed whole and the width is not exhausted")
        finally:
            self.log(f"{self.name}: width {width}: {len(self._answered(width))} placements answered, "
                     f"{time.perf_counter() - start:.0f} s")
        unroutable = sum(1 for row in self._answered(width) if row["answer"] == "unsat")
        self.write(exhausted,
                   self.row("width", width, answer="refuted",
                            meaning=f"every placement at {width} sites is unroutable: {unroutable} routed whole here "
                                    f"and unroutable, every other one cut as unroutable at a wider width, and then "
                                    f"no placement left"))
        return "refuted"

    def _hand_out(self, width, number):
        """The next placement and its record row, or None and the row of CP-SAT's INFEASIBLE."""
        if number <= self.ordered:
            placement, answer, count, measure = self.placer.witness(width, number, runs.ORDERING)
        else:
            if self.feasible is None:
                self.feasible = self.placer.feasible(width)
            placement, answer, count = self.feasible(number)
            measure = None
        if placement is None:
            return None, self.row("placement", width, answer=answer, count=count, solver=CPSAT,
                                  meaning=f"width {width} has no placement left that might route")
        if measure is not None:
            least = "proved least" if answer == "OPTIMAL" else "not proved least"
            values = ", ".join(f"{name} {measure[name]}" for name in MEASURE)
            meaning = f"placement {number} from the ordering search, {values}, {least}"
        else:
            meaning = f"placement {number} from the feasibility query"
        # the placement's columns are written once, in its routing row
        return placement, self.row("placement", width, number, answer=answer, count=count, solver=CPSAT,
                                   meaning=meaning)

    def _finish(self, bound, routed):
        refuted_widths = {w for w, row in self._widths().items() if row["answer"] == "refuted"}
        open_widths = sorted(set(range(bound, routed)) - refuted_widths)
        if open_widths:
            raise WidthError(f"{self.name}: width {', '.join(map(str, open_widths))} is open")
        chosen = self._widths()[routed]
        row = next(r for r in self._answered(routed) if str(r["placement"]) == str(chosen["placement"]))
        if not [r for r in self.rows if r["step"] == "result"]:
            area = routed * self.template["site.width"] * self.template["height"]
            refuted_text = {0: "the placement bound", 1: f"width {bound} refuted"}.get(
                routed - bound, f"every width from {bound} to {routed - 1} refuted")
            self.write(self.row("result", routed, row["placement"], row["run"], answer="routed", count=row["count"],
                                solver=Z3, meaning=f"{routed} sites, {area:.4f} um2, {refuted_text}"))
        key = parse_key(row["run"], self.circuit)
        write_file(file_path(self.name, self.cells), self.name, self.code, routed, key)
        return routed, key


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slat.widths")
    parser.add_argument("names", nargs="+")
    parser.add_argument("--jobs", type=int, default=None, help="processes that route placements (all cores)")
    parser.add_argument("--start", action="append", default=[], metavar="NAME=SITES",
                        help="the width at which a cell's run starts, before it goes up and then down")
    args = parser.parse_args(argv)
    starts = {}
    for item in args.start:
        name, _, sites = item.partition("=")
        if not sites.isdigit():
            parser.error(f"--start {item}: NAME=SITES")
        starts[name] = int(sites)
    status = 0
    for name in args.names:
        started = time.perf_counter()
        try:
            width, key = Run(name, jobs=args.jobs, start=starts.get(name)).run()
        except (WidthError, NetlistError, PlaceError, RouteError, TechError) as error:
            print(f"slat.widths: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name}: {width} sites, {describe(key)}, {time.perf_counter() - started:.0f} s", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
