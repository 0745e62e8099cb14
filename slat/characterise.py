"""Characterisation: python -m slat.characterise CORNER ... writes build/lib/slat_CORNER.lib."""

import argparse
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from slat import liberty
from slat.lef import LefError, environment
from slat.netlist import NetlistError, read_cdl
from slat.tech import ROOT


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


# The specification's corners, which signoff run judges the Liberty files at
LIMITS = ROOT / "signoff" / "slat.limits.toml"
CORNERS = {entry["name"]: Corner(entry["name"], f"mos_{entry['process']}", entry["vdd"], entry["temp"])
           for entry in tomllib.loads(LIMITS.read_text())["corner"]}
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

# TABLE AXES
# From a fast internal net to a long block wire, and from one x1 input to about ten with their wiring.
SLEWS = (10e-12, 50e-12, 120e-12, 250e-12, 500e-12)    # 20% to 80%
LOADS = (0.5e-15, 2e-15, 5e-15, 12e-15, 30e-15)
POINT = (1, 2)          # 50 ps and 5 fF, as in the transition benches

# TIMES
# Each edge is a transient of its own from the operating point at the input's first level, so it starts from a
# settled state, and its ramp is centred on START. Its figures are taken over one window from LEAD before the
# centre, which is before the slowest ramp starts.
START = 1e-9
LEAD = 0.5e-9
WINDOWS = {"slat_fa_gdi_x1": 6e-9, "slat_mux2_gdi_x1": 6e-9}
WINDOW = 3e-9
TMAX = 50e-12           # 10 ps moved no delay of the mirror adder by 0.1%, and took twice as long
SETTLED = 0.02          # of VDD: how near its rail an output must end its window

BUDGET_CPU_S = 25 * 60
FORMAT = 1              # of the result files; raise it when their content changes
FAILED = re.compile(r".*(?:\bfailed\b|\berror\b|aborted|[Tt]imestep too small|singular)", re.IGNORECASE)


class CharacteriseError(Exception):
    pass


@dataclass
class Case:
    cell: str
    kind: str                           # arc, quiet, held or leakage
    pin: str = ""
    side: dict = field(default_factory=dict)
    senses: dict = field(default_factory=dict)
    held: tuple = ()

    @property
    def name(self):
        if self.kind == "leakage":
            return "leakage"
        levels = "_".join(f"{pin}{level}" for pin, level in self.side.items())
        return "_".join(filter(None, (self.pin, levels, "held" if self.held else "")))

    def where(self, point=None):
        text = f"{self.cell}, {self.name}"
        if point is not None:
            text += f", slew {point[0] * 1e12:g} ps, load {point[1] * 1e15:g} fF"
        return text


def window(cell):
    return WINDOWS.get(cell, WINDOW)


def diffusion_inputs(circuit):
    """Inputs that reach a source or drain, through which an ideal source would charge the cell for free."""
    ends = {net for device in circuit.devices for net in (device.drain, device.source)}
    return [pin for pin, direction in circuit.directions.items() if direction == "input" and pin in ends]


def plan(cell, circuit):
    """Every deck of a cell: one per input and side state, with its held twin where a side input reaches a diffusion."""
    inputs = [pin for pin in circuit.ports if circuit.directions[pin] == "input"]
    passed = diffusion_inputs(circuit)
    found = [Case(cell, "leakage")]
    for pin, side, senses in liberty.cases(cell, inputs):
        found.append(Case(cell, "arc" if senses else "quiet", pin, side, senses))
        held = tuple(other for other in side if other in passed)
        if senses and held:
            found.append(Case(cell, "held", pin, side, senses, held))
    return found


# DECKS

def edges(case, corner):
    span = window(case.cell)
    start = START - LEAD
    found = []
    for name in ("rise", "fall"):
        arcs = []
        for output, sense in case.senses.items():
            rising = (sense == "positive_unate") == (name == "rise")
            low, high = 0.2 * corner.vdd, 0.8 * corner.vdd
            arcs.append({"output": output.lower(), "edge": "rise" if rising else "fall",
                         "from": f"{low if rising else high:.6g}", "to": f"{high if rising else low:.6g}"})
        edge = {"name": name, "start": f"{start:.6g}", "end": f"{start + span:.6g}", "arcs": arcs}
        found.append(edge | {"names": _edge_names(case, edge)})
    return found


def _edge_names(case, edge):
    found = [f"{kind}_{edge['name']}" for kind in ("qdd", "idd", "qin", "iin")]
    found += [f"{kind}_{edge['name']}" for kind in ("qdrv", "idrv")] * bool(case.held)
    return found + [f"{kind}_{arc['output']}_{edge['name']}" for arc in edge["arcs"] for kind in ("d", "t", "v")]


def names(edge_list):
    return [name for edge in edge_list for name in edge["names"]]


def points(case):
    if case.kind == "held":
        return [SLEWS[POINT[0]]], [LOADS[POINT[1]]]
    if case.kind == "quiet":
        return list(SLEWS), [LOADS[0]]
    return list(SLEWS), list(LOADS)


def deck(case, corner, circuit, netlists, pdk):
    env = environment().overlay(trim_blocks=True, lstrip_blocks=True)
    common = {"cell": case.cell, "case": case.name, "corner": corner.name, "models": f"{pdk}/{MODELS}",
              "section": corner.section, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
              "netlist": str(netlists / f"{case.cell}.spice"), "ports": " ".join(port.lower() for port in circuit.ports)}
    if case.kind == "leakage":
        inputs = [pin for pin in circuit.ports if circuit.directions[pin] == "input"]
        states = [{"levels": [(pin.lower(), level) for pin, level in state.items()]} for state in liberty.states(inputs)]
        return env.get_template("characterise/leakage.sp.j2").render(
            common | {"inputs": [pin.lower() for pin in inputs], "states": states})
    edge_list = edges(case, corner)
    slews, loads = points(case)
    span = window(case.cell)
    return env.get_template("characterise/arc.sp.j2").render(common | {
        "pin": case.pin.lower(), "held": bool(case.held), "driver": str(netlists / "slat_inv_x1.spice"),
        "sides": [{"pin": pin.lower(), "level": level, "held": pin in case.held} for pin, level in case.side.items()],
        "outputs": [pin.lower() for pin in circuit.ports if circuit.directions[pin] == "output"],
        "slews": [f"{slew:g}" for slew in slews], "loads": [f"{load:g}" for load in loads],
        "t1": f"{START:.6g}", "stop": f"{START - LEAD + span:.6g}",
        "tmax": f"{TMAX:g}", "half": f"{corner.vdd / 2:.6g}", "edges": edge_list, "names": names(edge_list)})


# RUNS

def spiceinit(folder, pdk):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(Path(pdk, OSDI).glob("*.osdi"))]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(text, folder, init):
    """(exit code, log) of one ngspice process on deck.sp in a folder of its own, with the .spiceinit in init."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    return done.returncode, log


def simulate(case, text, folder):
    """The log of one deck, whose folder lies two below the corner's .spiceinit."""
    code, log = ngspice(text, folder, folder.parent.parent)
    if code != 0:
        raise CharacteriseError(f"{case.where()}: ngspice exited with {code}; see {folder / 'deck.log'}")
    return log


def parse(case, log):
    """{(slew, load): {name: value}} of an arc deck, or {state: {name: value}} of a leakage deck.

    ngspice prints a failed measure, or any other complaint, before the RESULT line of its point, so each
    complaint is charged to the next point printed."""
    found, complaints = {}, []
    for line in log.splitlines():
        if FAILED.match(line):
            complaints.append(line.strip())
            continue
        if not line.startswith("RESULT "):
            continue
        words = line.split()[1:]
        try:
            key = int(words[0]) if case.kind == "leakage" else (float(words[0]), float(words[1]))
        except (IndexError, ValueError):
            raise CharacteriseError(f"{case.where()}: cannot read {line!r}") from None
        where = case.where(None if case.kind == "leakage" else key)
        if case.kind == "leakage":
            where += f", state {key}"
        if complaints:
            raise CharacteriseError(f"{where}: ngspice says {complaints[0]!r}")
        row = {}
        for pair in words[1 if case.kind == "leakage" else 2:]:
            name, _, text = pair.partition("=")
            try:
                row[name] = float(text)
            except ValueError:
                raise CharacteriseError(f"{where}: {name} is {text!r}") from None
            if not math.isfinite(row[name]):
                raise CharacteriseError(f"{where}: {name} is {text}")
        if key in found:
            raise CharacteriseError(f"{where}: printed twice")
        found[key] = row
    if complaints:
        raise CharacteriseError(f"{case.where()}: after the last point printed, ngspice says {complaints[0]!r}")
    return found


def _energy(case, row, edge, corner, load, arcs, span):
    """Energy of one edge from the supplies, less the current still flowing at the window's end times the window, and
    less the loads that rise."""
    charge = row[f"qdd_{edge}"] - row[f"idd_{edge}"] * span
    if case.held:
        charge += row[f"qdrv_{edge}"] - row[f"idrv_{edge}"] * span
    rising = sum(1 for arc in arcs if arc["edge"] == "rise")
    return -corner.vdd * charge - rising * load * corner.vdd ** 2


def measure(case, corner, circuit, netlists, pdk, folder):
    """The figures of one case, checked point by point."""
    log = simulate(case, deck(case, corner, circuit, netlists, pdk), folder)
    rows = parse(case, log)
    if case.kind == "leakage":
        count = 2 ** sum(1 for pin in circuit.ports if circuit.directions[pin] == "input")
        if sorted(rows) != list(range(count)):
            raise CharacteriseError(f"{case.where()}: {len(rows)} of {count} states printed")
        return {"leakage": [rows[state]["power"] for state in range(count)]}
    slews, loads = points(case)
    edge_list = edges(case, corner)
    wanted = names(edge_list)
    span = window(case.cell)
    result = {"delay": {}, "slew": {}, "energy": {}, "charge": {}}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            key = (float(f"{slew:g}"), float(f"{load:g}"))
            row = rows.get(key)
            if row is None:
                raise CharacteriseError(f"{case.where(key)}: no result printed")
            if missing := [name for name in wanted if name not in row]:
                raise CharacteriseError(f"{case.where(key)}: no value of {', '.join(missing)}")
            for edge in edge_list:
                name = edge["name"]
                for arc in edge["arcs"]:
                    output = arc["output"]
                    rail = corner.vdd if arc["edge"] == "rise" else 0.0
                    end = row[f"v_{output}_{name}"]
                    if abs(end - rail) > SETTLED * corner.vdd:
                        raise CharacteriseError(f"{case.where(key)}: {output} ends the {name} window at {end:.4g} V, "
                                                f"not within {SETTLED:.0%} of VDD of {rail:g} V")
                    result["delay"].setdefault(f"{output}_{name}", _grid(slews, loads))[i][j] = row[f"d_{output}_{name}"]
                    result["slew"].setdefault(f"{output}_{name}", _grid(slews, loads))[i][j] = row[f"t_{output}_{name}"]
                energy = _energy(case, row, name, corner, load, edge["arcs"], span)
                share = energy / max(1, len(edge["arcs"]))
                result["energy"].setdefault(name, _grid(slews, loads))[i][j] = share
                charge = -(row[f"qin_{name}"] - row[f"iin_{name}"] * span)
                result["charge"].setdefault(name, _grid(slews, loads))[i][j] = abs(charge)
    return result


def _grid(slews, loads):
    return [[None] * len(loads) for _ in slews]


# CELLS

def digest(cell, corner, netlists, held):
    parts = [Path(__file__).read_bytes(), Path(liberty.__file__).read_bytes(), json.dumps([FORMAT, repr(corner)]).encode()]
    parts += [path.read_bytes() for path in sorted((ROOT / "templates" / "characterise").glob("*.j2"))]
    parts += [(ROOT / "cells" / f"{cell}.cdl").read_bytes()]
    parts += [(netlists / f"{name}.spice").read_bytes() for name in (cell, *["slat_inv_x1"] * held)]
    return hashlib.sha256(b"\0".join(parts)).hexdigest()


def characterise(cells, corners, netlists, out, pdk, jobs):
    """{corner: {cell: results}}, from the result files where their digest still holds."""
    for cell in cells:
        if cell not in liberty.FUNCTIONS:
            raise CharacteriseError(f"{cell}: no function in slat.liberty.FUNCTIONS")
        if not (netlists / f"{cell}.spice").is_file():
            raise CharacteriseError(f"{cell}: no extracted netlist {netlists / cell}.spice")
    circuits = {cell: read_cdl(ROOT / "cells" / f"{cell}.cdl") for cell in cells}
    if not (netlists / "slat_inv_x1.spice").is_file():
        raise CharacteriseError(f"no extracted netlist {netlists}/slat_inv_x1.spice for the held inputs")
    results, work = {}, []
    for corner in corners:
        spiceinit(out / corner.name, pdk)
        results[corner.name] = {}
        for cell in cells:
            cases = plan(cell, circuits[cell])
            stamp = digest(cell, corner, netlists, any(case.held for case in cases))
            saved = out / corner.name / f"{cell}.json"
            if saved.is_file() and json.loads(saved.read_text()).get("digest") == stamp:
                results[corner.name][cell] = json.loads(saved.read_text())
                continue
            results[corner.name][cell] = {"digest": stamp, "cases": {}}
            work += [(corner, case) for case in cases]

    def run(item):
        corner, case = item
        folder = out / corner.name / case.cell / case.name
        return corner, case, measure(case, corner, circuits[case.cell], netlists, pdk, folder)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    # The first error stops the run, and the decks not yet started are dropped.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, item) for item in work]
        try:
            for future in as_completed(futures):
                corner, case, found = future.result()
                results[corner.name][case.cell]["cases"][case.name] = {
                    "kind": case.kind, "pin": case.pin, "side": case.side, "senses": case.senses,
                    "held": list(case.held)} | found
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    for corner, case in work:
        cases = results[corner.name][case.cell]["cases"]
        cases[case.name] = cases.pop(case.name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"characterisation: {len(work)} ngspice runs, {cpu:.0f} CPU s in {time.monotonic() - wall:.0f} s wall "
          f"on {jobs} workers, against a budget of {BUDGET_CPU_S} CPU s for the library at both corners")
    for corner in corners:
        for cell in cells:
            (out / corner.name / f"{cell}.json").write_text(json.dumps(results[corner.name][cell], indent=1))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slat.characterise")
    parser.add_argument("corners", nargs="+", choices=sorted(CORNERS))
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--netlists", default="build/extracted", help="where signoff extract wrote CELL.spice")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, MODELS).is_file():
        print(f"PDK_ROOT does not hold {MODELS}", file=sys.stderr)
        return 1
    corners = [CORNERS[name] for name in args.corners]
    try:
        results = characterise(args.cells, corners, Path(args.netlists).resolve(), Path(args.out).resolve(), pdk, args.jobs)
        circuits = {cell: read_cdl(ROOT / "cells" / f"{cell}.cdl") for cell in args.cells}
        for corner in corners:
            path = liberty.write(corner, args.cells, results[corner.name], Path(args.lib), circuits, Path(args.lef),
                                 SLEWS, LOADS, POINT)
            if faults := liberty.check(path):
                raise liberty.LibertyError(f"{path} breaks the library conventions:\n  " + "\n  ".join(faults))
    except (CharacteriseError, liberty.LibertyError, LefError, NetlistError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
