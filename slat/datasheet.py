"""Datasheets: python -m slat.datasheet writes build/datasheets/NAME.md from the views and the characteriser's results."""

import argparse
import io
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
from matplotlib import font_manager
from matplotlib.figure import Figure

from slat import liberty
from slat.bench import SPECS
from slat.characterise import CORNERS, LOADS, MODELS, POINT, SLEWS, ngspice, spiceinit
from slat.lef import LefError, environment, size
from slat.netlist import NetlistError, read_cdl
from slat.tech import ROOT, load_template

STYLES = {
    "slat_inv_x1": "Static CMOS inverter.",
    "slat_tap": "Tap: it ties VSS to the substrate and VDD to the NWell, and has no signal pin.",
    "slat_tie": "Tie cell. Each output is driven through a channel, never straight from a gate, so a tied input is never "
                "shorted to a rail through a thin gate oxide.",
    "slat_fa_mirror_x1": "Static mirror full adder with output inverters.",
    "slat_fa_gdi_x1": "Modified GDI full adder with restoring inverters: a GDI XOR gives x = A ^ B, and two GDI multiplexers "
                      "selected by its restored complement give s_n and co_n, which the output inverters restore.",
    "slat_mux2_gdi_x1": "Modified GDI multiplexer: the GDI pair gives m = S ? A1 : A0 (A1 through the NMOS, A0 through the "
                        "PMOS), and two inverters restore it to Y.",
    "slat_fill1": "Filler of one site: it keeps the rails, the NWell and the pSD continuous across a gap in a row, and "
                  "has no devices and no signal pin.",
    "slat_fill2": "Filler of two sites: it keeps the rails, the NWell and the pSD continuous across a gap in a row, and "
                  "has no devices and no signal pin.",
}
SWING = re.compile(r"^(swing_out|swing_gdi)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
LINK = re.compile(r"!?\[[^\]]*\]\(([^)\s]+)\)")
PLOT = re.compile(r"[A-Za-z0-9]+_[A-Za-z0-9]+_(load|slew)\.svg")

# PLOT STYLE
# Matplotlib's own copy of the font, text left as text and fixed ids, so that a rebuild writes the same bytes.
FONT = "DejaVu Sans"
STYLE = {"svg.hashsalt": "slat", "svg.fonttype": "none", "font.family": "sans-serif", "font.sans-serif": [FONT], "font.size": 8}
SHOWN_SLEWS = (0, POINT[0], len(SLEWS) - 1)
SHOWN_LOADS = (0, POINT[1], len(LOADS) - 1)
COLOURS = ("tab:blue", "tab:orange", "tab:green")
LINES = ("-", "--")


class DatasheetError(Exception):
    pass


def generator_call(cell, makefile):
    text = makefile.read_text()
    placed = re.search(r"^PLACED\s*=(.*)$", text, re.MULTILINE)
    call = f"python -m slat.leaf {cell}"
    if placed and cell in placed[1].split():
        call += " --placed"
    return call


def timing(library, cell):
    """[(output, input, when, sense, delay rise, delay fall, slew rise, slew fall)] at the datasheet's point, in ps."""
    rows = []
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups("timing"):
            rows.append((str(pin.args[0]), liberty.attribute(group, "related_pin"), _condition(group) or "any",
                         liberty.attribute(group, "timing_sense"),
                         *(1e3 * liberty.entry(library, group, name, POINT, SLEWS, LOADS) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))))
    return rows


def leakage(cell):
    values = [float(group["value"]) for group in cell.get_groups("leakage_power")]
    mean = float(cell["cell_leakage_power"])
    return mean, min(values or [mean]), max(values or [mean])


def capacitance(cell):
    return {str(pin.args[0]): 1e3 * float(pin["capacitance"]) for pin in cell.get_groups("pin")
            if liberty.attribute(pin, "direction") == "input"}


def swing(cell, corner, netlists, folder, pdk):
    """swing_out and swing_gdi of the committed transition bench on the extracted netlist."""
    bench = ROOT / "benches" / f"{cell}_transitions.sp"
    lines = bench.read_text().splitlines()
    header = [lines[0], f'.lib "{pdk}/{MODELS}" {corner.section}', f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              *(f'.include "{netlists / name}.spice"' for name in (cell, "slat_inv_x1"))]
    run = folder / corner.name / cell
    spiceinit(folder / corner.name, pdk)
    code, log = ngspice("\n".join(header + lines[1:]) + "\n", run, folder / corner.name)
    found = dict(SWING.findall(log))
    if code != 0 or set(found) != {"swing_out", "swing_gdi"}:
        raise DatasheetError(f"{cell} at {corner.name}: the transition bench gave no swing; see {run / 'deck.log'}")
    return {name: float(value) for name, value in found.items()}


def _file(corner):
    return f"slat_{corner}.lib"


def _condition(group):
    return str(group["when"]).strip('"') if group["when"] is not None else ""


def _number(group, name, where):
    value = group[name]
    try:
        return float(value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {group.group_name} {group.args} has no number {name} ({value})") from None


# PLOTS

def output_arcs(cell):
    """(input, output, timing group) of each arc over every side state: its group without when, or its only group."""
    found = []
    for pin in cell.get_groups("pin"):
        output = str(pin.args[0])
        by_input = {}
        for group in pin.get_groups("timing"):
            by_input.setdefault(liberty.attribute(group, "related_pin"), []).append(group)
        for related, groups in by_input.items():
            plain = [group for group in groups if group["when"] is None]
            if len(groups) > 1 and len(plain) != 1:
                raise DatasheetError(f"{cell.args[0]}: {related} to {output} has {len(plain)} timing groups without when, not one")
            found.append((related, output, groups[0] if len(groups) == 1 else plain[0]))
    return found


def figure(cell, arcs, related, output, against):
    """Delay of one arc against load at three slews, or against slew at three loads, with rise and fall at each corner."""
    with matplotlib.rc_context(STYLE):
        return _draw(cell, arcs, related, output, against)


def _draw(cell, arcs, related, output, against):
    drawing = Figure(figsize=(7.0, 3.6), layout="constrained")
    axes = drawing.subplots(1, 2, sharey=True)
    for side, edge in zip(axes, ("rise", "fall")):
        for style, (corner, (library, group)) in zip(LINES, arcs.items()):
            for colour, index in zip(COLOURS, SHOWN_SLEWS if against == "load" else SHOWN_LOADS):
                if against == "load":
                    points = [(index, column) for column in range(len(LOADS))]
                    across = [load * 1e15 for load in LOADS]
                    label = f"slew {SLEWS[index] * 1e12:g} ps, {corner}"
                else:
                    points = [(row, index) for row in range(len(SLEWS))]
                    across = [slew * 1e12 for slew in SLEWS]
                    label = f"load {LOADS[index] * 1e15:g} fF, {corner}"
                delays = [1e3 * liberty.entry(library, group, f"cell_{edge}", point, SLEWS, LOADS) for point in points]
                side.plot(across, delays, style, color=colour, marker="o", markersize=3, linewidth=1, label=label)
        side.set_title(f"{output} {edge}")
        side.set_xlabel("Load (fF)" if against == "load" else "Input slew (ps)")
        side.set_xlim(left=0)
        side.set_ylim(bottom=0)
        side.grid(True, linewidth=0.4, alpha=0.5)
    axes[0].set_ylabel("Delay (ps)")
    drawing.suptitle(f"{cell}, {related} to {output}: delay against {'load' if against == 'load' else 'input slew'}")
    drawing.legend(*axes[0].get_legend_handles_labels(), loc="outside lower center", ncols=2, fontsize=7, frameon=False)
    return drawing


def write_svg(drawing, path):
    buffer = io.StringIO()
    with matplotlib.rc_context(STYLE):
        drawing.savefig(buffer, format="svg", metadata={"Date": None})
    declaration, _, rest = buffer.getvalue().partition("\n")
    if not declaration.startswith("<?xml"):
        raise DatasheetError(f"{path.name}: matplotlib wrote no XML declaration")
    path.write_text(f"{declaration}\n<!-- Written by python -m slat.datasheet from the Liberty files; do not edit. -->\n{rest}")


def _check_font():
    """Fails unless the plots' font is matplotlib's own copy, which no system font can replace."""
    try:
        with matplotlib.rc_context(STYLE):
            found = Path(font_manager.findfont(font_manager.FontProperties(), fallback_to_default=False))
    except ValueError as error:
        raise DatasheetError(f"no font {FONT} for the plots: {error}") from None
    own = Path(matplotlib.get_data_path()).resolve()
    if own not in found.resolve().parents:
        raise DatasheetError(f"{FONT} resolves to {found}, not to matplotlib's copy under {own}")


def plots(cell, libraries, groups, out):
    """Writes two plots of each arc beside the datasheet, and returns their names."""
    for stale in out.glob(f"{cell}_*.svg"):
        if PLOT.fullmatch(stale.name[len(cell) + 1:]):
            stale.unlink()
    arcs = {name: {(related, output): group for related, output, group in output_arcs(group)} for name, group in groups.items()}
    keys = list(arcs[next(iter(arcs))])
    if any(set(found) != set(keys) for found in arcs.values()):
        raise DatasheetError(f"{cell}: the Liberty files hold different arcs")
    _check_font()
    rows = []
    for related, output in keys:
        row = {"input": related, "output": output}
        for against in ("load", "slew"):
            row[against] = f"{cell}_{related}_{output}_{against}.svg"
            drawing = figure(cell, {name: (libraries[name], arcs[name][related, output]) for name in groups}, related, output, against)
            write_svg(drawing, out / row[against])
        rows.append(row)
    return rows


def missing_links(page):
    """The files that a page links and that are not beside it."""
    page = Path(page)
    if not page.is_file():
        raise DatasheetError(f"{page}: no such page")
    return [target for target in LINK.findall(page.read_text())
            if "://" not in target and not target.startswith("#") and not (page.parent / target).is_file()]


# ENERGY, LIMITS AND CORNERS

def energy(cell, libraries, groups):
    """[(output, input, side state, [rise, fall at each corner])] at the datasheet's point, in fJ."""
    found = {}
    for name, group in groups.items():
        for pin in group.get_groups("pin"):
            if liberty.attribute(pin, "direction") != "output":
                continue
            output = str(pin.args[0])
            powers = {}
            for power in pin.get_groups("internal_power"):
                key = (liberty.attribute(power, "related_pin"), _condition(power))
                powers[key] = [1e3 * liberty.entry(libraries[name], power, f"{edge}_power", POINT, SLEWS, LOADS)
                               for edge in ("rise", "fall")]
            for timing in pin.get_groups("timing"):
                related, condition = liberty.attribute(timing, "related_pin"), _condition(timing)
                if (related, condition) not in powers and (condition or not any(key[0] == related for key in powers)):
                    state = f" when {condition}" if condition else ""
                    raise DatasheetError(f"{cell} in {_file(name)}: {related} to {output}{state} has no internal_power")
            for (related, condition), values in powers.items():
                found.setdefault((output, related, condition or "any"), {})[name] = values
    return _across_corners(found, groups, lambda key: f"{cell}: {key[1]} to {key[0]}")


def input_energy(cell, libraries, groups):
    """[(input, side state, [rise, fall at each corner])] of input transitions that move no output, at the
    datasheet's slew, in fJ."""
    found = {}
    for name, group in groups.items():
        for pin in group.get_groups("pin"):
            if liberty.attribute(pin, "direction") != "input":
                continue
            for power in pin.get_groups("internal_power"):
                key = (str(pin.args[0]), _condition(power) or "any")
                found.setdefault(key, {})[name] = [
                    1e3 * liberty.slew_entry(libraries[name], power, f"{edge}_power", POINT[0], SLEWS) for edge in ("rise", "fall")]
    return _across_corners(found, groups, lambda key: f"{cell}: input {key[0]} when {key[1]}")


def _across_corners(found, groups, name):
    """Rows of each key with its values at every corner in turn; a key that some Liberty files lack fails."""
    rows = []
    for key, values in found.items():
        if set(values) != set(groups):
            raise DatasheetError(f"{name(key)} has internal_power in only some Liberty files")
        rows.append((*key, [value for corner in groups for value in values[corner]]))
    return rows


def limits(cell, libraries, groups):
    """The library's default_max_transition at each corner, in ps, and each output's max_capacitance in fF."""
    defaults = [1e3 * _number(library, "default_max_transition", _file(name)) for name, library in libraries.items()]
    rows = []
    first = next(iter(groups.values()))
    for pin in first.get_groups("pin"):
        name, direction = str(pin.args[0]), liberty.attribute(pin, "direction")
        found = {corner: liberty.subgroup(group, "pin", name) for corner, group in groups.items()}
        if None in found.values():
            raise DatasheetError(f"{cell}: pin {name} is missing from a Liberty file")
        if direction != "output" and all(own["max_transition"] is None for own in found.values()):
            continue
        capacitance = []
        for corner, own in found.items():
            if direction == "output" and own["max_capacitance"] is None:
                raise DatasheetError(f"{cell}: output {name} has no max_capacitance in {_file(corner)}")
            if own["max_capacitance"] is not None:
                capacitance.append(f"{1e3 * _number(own, 'max_capacitance', _file(corner)):g}")
        transition = [f"{1e3 * _number(own, 'max_transition', _file(corner)):g}" for corner, own in found.items()
                      if own["max_transition"] is not None]
        rows.append({"pin": name, "capacitance": " / ".join(capacitance), "transition": " / ".join(transition) or "default"})
    return [f"{value:g}" for value in defaults], rows


def fanout(libraries):
    """The library's default_max_fanout and default_fanout_load at each corner."""
    return [{"corner": name, "max": f"{_number(library, 'default_max_fanout', _file(name)):g}",
             "load": f"{_number(library, 'default_fanout_load', _file(name)):g}"} for name, library in libraries.items()]


def operating_conditions(libraries):
    """Each Liberty file's operating conditions, checked against the corner its name gives."""
    rows = []
    for name, library in libraries.items():
        chosen = liberty.attribute(library, "default_operating_conditions")
        conditions = liberty.subgroup(library, "operating_conditions", chosen)
        if conditions is None:
            raise DatasheetError(f"{_file(name)}: no operating_conditions ({chosen})")
        process, voltage, temperature = (_number(conditions, key, _file(name)) for key in ("process", "voltage", "temperature"))
        corner = CORNERS[name]
        if abs(voltage - corner.vdd) > 1e-9 or abs(temperature - corner.temp) > 1e-9:
            raise DatasheetError(f"{_file(name)}: its operating conditions, {voltage:g} V and {temperature:g} C, are not "
                                 f"those of the corner {name}, {corner.vdd:g} V and {corner.temp:g} C")
        rows.append({"file": _file(name), "conditions": chosen, "process": f"{process:g}", "voltage": f"{voltage:g}",
                     "temperature": f"{temperature:g}", "section": corner.section})
    return rows


# RUN

def _git(root, *words):
    try:
        done = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("git is not on PATH, and the datasheet names the commit of the characterisation's inputs") from None
    if done.returncode != 0:
        raise DatasheetError(f"git {words[0]} in {root} failed: {done.stderr.strip() or f'exit {done.returncode}'}")
    return done.stdout


def run_commit(inputs, root=ROOT):
    """The last commit that changed the characterisation's inputs, and those of them with uncommitted changes."""
    if not inputs:
        raise DatasheetError("no characterisation inputs are named (--inputs)")
    if _git(root, "rev-parse", "--is-inside-work-tree").strip() != "true":
        raise DatasheetError(f"{root} is not a git work tree")
    if _git(root, "rev-parse", "--is-shallow-repository").strip() != "false":
        raise DatasheetError(f"{root} is a shallow clone, so the last commit that changed the characterisation's inputs "
                             f"can't be found; fetch its history (git fetch --unshallow)")
    commit = _git(root, "log", "-1", "--format=%H", "--", *inputs).strip()
    if not commit:
        raise DatasheetError("no commit holds any of the characterisation's inputs")
    changed = sorted({line[3:] for line in _git(root, "status", "--porcelain", "--", *inputs).splitlines()})
    # A fixed length, because git's own abbreviation grows with the objects of the clone.
    return commit[:7], changed


def context(cell, libraries, results, netlists, out, pdk, run):
    circuit = read_cdl(ROOT / "cells" / f"{cell}.cdl")
    width, height = size(ROOT / "build" / "lef" / f"{cell}.lef")
    pitch = load_template()["site.width"]
    groups = {name: liberty.subgroup(library, "cell", cell) for name, library in libraries.items()}
    if None in groups.values():
        raise DatasheetError(f"{cell} is missing from a Liberty file")
    corners = list(libraries)
    functions = liberty.FUNCTIONS[cell]
    pins = []
    for port in circuit.ports:
        direction = circuit.directions[port]
        caps = [capacitance(groups[name]).get(port) for name in corners]
        pins.append({"name": port, "direction": direction, "function": functions.get(port, ""),
                     "caps": [f"{value:.2f}" if value is not None else "" for value in caps]})
    arcs = {}
    for name in corners:
        for row in timing(libraries[name], groups[name]):
            arcs.setdefault(row[:4], []).append(row[4:])
    timing_rows = [{"output": key[0], "input": key[1], "when": key[2], "sense": key[3].replace("_", " "),
                    "values": [f"{value:.1f}" for figures in found for value in figures[:2]],
                    "slews": [f"{value:.1f}" for figures in found for value in figures[2:]]} for key, found in arcs.items()]
    held = []
    for name in corners:
        for row in liberty.held_pairs(results[name]["cases"], POINT):
            held.append({"corner": name, "arc": f"{row['pin']} to {row['output']} {row['edge']}", "when": row["when"],
                         "held": ", ".join(row["held"]), "delay": f"{row['delay'] * 1e12:.1f}",
                         "held_delay": f"{row['held_delay'] * 1e12:.1f}", "energy": f"{row['energy'] * 1e15:.2f}",
                         "held_energy": f"{row['held_energy'] * 1e15:.2f}"})
    swings = []
    if SPECS.get(cell) and SPECS[cell].nodes:
        for name in corners:
            found = swing(cell, CORNERS[name], netlists, out / "runs", pdk)
            swings.append({"corner": name, "gdi": f"{found['swing_gdi']:.3f}", "out": f"{found['swing_out']:.3f}"})
    default_transition, limit_rows = limits(cell, libraries, groups)
    sentence = ", ".join(f"{output} = {function}" for output, function in functions.items()) + "." if functions else "No logic function."
    return {"cell": cell, "style": STYLES[cell], "sentence": sentence, "pins": pins, "corners": corners,
            "sites": round(width / pitch), "width": f"{width:g}", "height": f"{height:g}", "area": f"{width * height:.4g}",
            "devices": len(circuit.devices), "call": generator_call(cell, ROOT / "Makefile"),
            "slew": f"{SLEWS[POINT[0]] * 1e12:g}", "load": f"{LOADS[POINT[1]] * 1e15:g}", "timing": timing_rows,
            "leakage": [dict(zip(("mean", "least", "most"), (f"{value:.1f}" for value in leakage(groups[name])))) for name in corners],
            "held": held, "swings": swings, "nodes": sorted(SPECS[cell].nodes) if cell in SPECS else [],
            "energy": [{"output": output, "input": related, "when": condition, "values": [f"{value:.2f}" for value in values]}
                       for output, related, condition, values in energy(cell, libraries, groups)],
            "input_energy": [{"input": related, "when": condition, "values": [f"{value:.2f}" for value in values]}
                             for related, condition, values in input_energy(cell, libraries, groups)],
            "default_transition": default_transition, "limits": limit_rows, "fanout": fanout(libraries),
            "files": operating_conditions(libraries),
            "models": MODELS.split("/")[-1], "commit": run[0], "changed": run[1],
            "signals": any(direction != "inout" for direction in circuit.directions.values()),
            "shared": len({row["output"] for row in timing_rows}) > 1,
            "plots": plots(cell, libraries, groups, out)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slat.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--results", default="build/characterise")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/datasheets")
    parser.add_argument("--inputs", nargs="+", default=[], help="the characterisation's inputs, whose last commit the pages name")
    args = parser.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT", "")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    template = environment().overlay(trim_blocks=True, lstrip_blocks=True).get_template("datasheet/cell.md.j2")
    try:
        libraries = {name: liberty.read(Path(args.lib) / _file(name)) for name in CORNERS}
        run = run_commit(args.inputs)
        for cell in args.cells:
            results = {}
            for name in CORNERS:
                path = Path(args.results) / name / f"{cell}.json"
                if not path.is_file():
                    raise DatasheetError(f"{path}: no characterisation results")
                results[name] = json.loads(path.read_text())
            found = context(cell, libraries, results, Path(args.netlists).resolve(), out.resolve(), pdk, run)
            page = out / f"{cell}.md"
            page.write_text(template.render(found))
            if missing := missing_links(page):
                raise DatasheetError(f"{page} links {', '.join(missing)}, and no such file is beside it")
    except (DatasheetError, liberty.LibertyError, LefError, NetlistError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
