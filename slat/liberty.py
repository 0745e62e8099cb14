"""Cell functions and the Liberty writer and reader."""

import itertools
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from slat.lef import LefError, environment, size

# Liberty syntax, which Verilog reads as it is: ! & | ^ and parentheses. The two languages rank & and ^
# differently, so a function that mixes operators spells out its parentheses.
FUNCTIONS = {
    "slat_inv_x1": {"Y": "!A"},
    "slat_tap": {},
    "slat_tie": {"HI": "1", "LO": "0"},
    "slat_fa_mirror_x1": {"S": "A^B^CI", "CO": "(A&B)|(A&CI)|(B&CI)"},
    "slat_fa_gdi_x1": {"S": "A^B^CI", "CO": "(A&B)|(A&CI)|(B&CI)"},
    "slat_mux2_gdi_x1": {"Y": "(!S&A0)|(S&A1)"},
    "slat_fill1": {},
    "slat_fill2": {},
}

# One footprint per function and drive family, named as the kit names its own, so that a tool which swaps cells
# in place swaps only cells of one function.
FOOTPRINTS = {
    "slat_inv_x1": "inv",
    "slat_tap": "tap",
    "slat_tie": "tie",
    "slat_fa_mirror_x1": "fa",
    "slat_fa_gdi_x1": "fa",
    "slat_mux2_gdi_x1": "mux2",
    "slat_fill1": "fill",
    "slat_fill2": "fill",
}

MAX_FANOUT = 8          # the kit's typical library, with a fanout load of 1
DEFAULTS = ("default_max_capacitance", "default_max_transition", "default_fanout_load", "default_max_fanout")
LOAD = "total_output_net_capacitance"

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!&|^()]))")


class LibertyError(Exception):
    pass


def _python(expression):
    words = []
    at = 0
    text = expression.strip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise LibertyError(f"cannot read the function {expression!r} at {text[at:]!r}")
        name, constant, operator = match.groups()
        if name:
            words.append(f"levels[{name!r}]")
        elif constant:
            words.append(constant)
        else:
            words.append({"!": "~", "&": " & ", "|": " | ", "^": " ^ "}.get(operator, operator))
        at = match.end()
    return "".join(words)


def evaluate(expression, levels):
    """0 or 1 for a function of 0 and 1 levels."""
    code = _python(expression)
    try:
        return int(eval(code, {"__builtins__": {}}, {"levels": levels})) & 1
    except KeyError as error:
        raise LibertyError(f"the function {expression!r} names {error.args[0]}, which has no level") from None
    except SyntaxError:
        raise LibertyError(f"cannot read the function {expression!r}") from None


def cases(cell, inputs):
    """(switching input, side levels, {output: sense}) for every input and state of the others."""
    functions = FUNCTIONS[cell]
    found = []
    for pin in inputs:
        for side in states([other for other in inputs if other != pin]):
            senses = {}
            for output, function in functions.items():
                low, high = (evaluate(function, side | {pin: level}) for level in (0, 1))
                if low != high:
                    senses[output] = "positive_unate" if high else "negative_unate"
            found.append((pin, side, senses))
    return found


def states(inputs):
    """Every input state, the first input the most significant, as {pin: level}."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(side):
    """The when of a side state; empty for none, so that a one-input cell's groups carry no when."""
    return " & ".join(name if level else f"!{name}" for name, level in side.items())


def footprint(cell):
    if cell not in FOOTPRINTS:
        raise LibertyError(f"{cell}: no footprint in slat.liberty.FOOTPRINTS")
    return FOOTPRINTS[cell]


def slowest(tables):
    """The entry-by-entry greatest of equal-shaped tables, for an arc that holds every side state."""
    if not tables:
        raise LibertyError("no table to take the slowest of")
    shapes = {np.shape(table) for table in tables}
    if len(shapes) != 1:
        raise LibertyError(f"tables of shapes {sorted(shapes)} cannot be combined")
    return np.max(np.array(tables, float), axis=0).tolist()


def render(context):
    template = environment().overlay(trim_blocks=True, lstrip_blocks=True).get_template("liberty/library.lib.j2")
    return template.render(context)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such file")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:  # the parser raises lark's own errors
        raise LibertyError(f"{path}: {error}") from None


def subgroup(owner, kind, name=None):
    """The one group of a kind (and name) in owner, or None. The parser's own get_group asserts where none is found."""
    found = owner.get_groups(kind, name)
    if len(found) > 1:
        raise LibertyError(f"{owner.group_name} {owner.args} has {len(found)} {kind} groups{f' named {name}' if name else ''}")
    return found[0] if found else None


def values(library, group, name):
    """A table's values as a 2-D array, and its two indexes, from its template where the table has none."""
    table = subgroup(group, name)
    if table is None:
        raise LibertyError(f"{group.group_name} {group.args} has no {name}")
    template = subgroup(library, "lu_table_template", str(table.args[0])) or subgroup(library, "power_lut_template", str(table.args[0]))
    indexes = []
    for key in ("index_1", "index_2"):
        owner = table if table[key] is not None else template
        if owner is None or owner[key] is None:
            raise LibertyError(f"{name} of {group.args}: no {key}")
        indexes.append(np.array(owner.get_array(key), float).ravel())
    return np.array(table.get_array("values"), float), *indexes


def slew_entry(library, group, name, index, slews):
    """A one-index table's value at a slew index, after checking that its index is the characteriser's slews."""
    table = subgroup(group, name)
    if table is None:
        raise LibertyError(f"{group.group_name} {group.args} has no {name}")
    template = subgroup(library, "power_lut_template", str(table.args[0]))
    owner = table if table["index_1"] is not None else template
    if owner is None or owner["index_1"] is None:
        raise LibertyError(f"{name} of {group.args}: no index_1")
    first = np.array(owner.get_array("index_1"), float).ravel()
    row = np.array(table.get_array("values"), float).ravel()
    if len(first) != len(slews) or len(row) != len(slews) or abs(first[index] - slews[index] * 1e9) > 1e-9:
        raise LibertyError(f"{name} of {group.args}: the table's index is not the characteriser's slews")
    return float(row[index])


def entry(library, group, name, point, slews, loads):
    """A table's value at an index point, after checking that its index is the characteriser's, in its units."""
    table, first, second = values(library, group, name)
    if table.shape != (len(slews), len(loads)) or abs(first[point[0]] - slews[point[0]] * 1e9) > 1e-9 \
            or abs(second[point[1]] - loads[point[1]] * 1e12) > 1e-12:
        raise LibertyError(f"{name} of {group.args}: the table's index is not the characteriser's")
    return float(table[point])


def attribute(group, name):
    value = group[name]
    if value is None:
        raise LibertyError(f"{group.group_name} {group.args} has no {name}")
    return str(value).strip('"')


# LIBRARY FILES

def _ns(value):
    return f"{value * 1e9:.5g}"


def _pf(value):
    return f"{value * 1e12:.5g}"


def _pj(value):
    return f"{value * 1e12:.5g}"


def _rows(grid, scale):
    return [[scale(value) for value in row] for row in grid]


def _edge_of(sense, output_edge):
    """The input edge that makes the output edge."""
    return output_edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[output_edge]


def timing(cases, output):
    """Timing groups of one output: one per input and side state, then one for each input over all of them."""
    groups, by_input = [], {}
    for case in cases.values():
        if case["kind"] != "arc" or output not in case["senses"]:
            continue
        sense = case["senses"][output]
        tables = {}
        for edge in ("rise", "fall"):
            cause = _edge_of(sense, edge)
            tables[f"cell_{edge}"] = case["delay"][f"{output.lower()}_{cause}"]
            tables[f"{edge}_transition"] = case["slew"][f"{output.lower()}_{cause}"]
        groups.append({"related": case["pin"], "when": when(case["side"]), "sense": sense, "tables": tables,
                       "sdf": " && ".join(f"{pin} == 1'b{level}" for pin, level in case["side"].items())})
        by_input.setdefault(case["pin"], []).append(groups[-1])
    for pin, arcs in by_input.items():
        if len(arcs) == 1 and not arcs[0]["when"]:
            continue
        senses = {arc["sense"] for arc in arcs}
        groups.append({"related": pin, "when": "", "sense": senses.pop() if len(senses) == 1 else "non_unate", "sdf": "",
                       "tables": {name: slowest([arc["tables"][name] for arc in arcs]) for name in arcs[0]["tables"]}})
    return groups


def held_pairs(cases, point):
    """For each held case, each switching output and edge: the delay and energy with ideal side inputs and held ones."""
    rows = []
    for case in cases.values():
        if case["kind"] != "held":
            continue
        plain = next(other for other in cases.values() if other["kind"] == "arc" and other["pin"] == case["pin"]
                     and other["side"] == case["side"])
        for output, sense in case["senses"].items():
            for edge in ("rise", "fall"):
                cause = _edge_of(sense, edge)
                key = f"{output.lower()}_{cause}"
                rows.append({"output": output, "edge": edge, "pin": case["pin"], "when": when(case["side"]),
                             "held": case["held"], "delay": plain["delay"][key][point[0]][point[1]],
                             "held_delay": case["delay"][key][0][0], "energy": plain["energy"][cause][point[0]][point[1]],
                             "held_energy": case["energy"][cause][0][0]})
    return rows


def cell_context(cell, circuit, found, corner, lef, slews, loads, point):
    inputs = [pin for pin in circuit.ports if circuit.directions[pin] == "input"]
    outputs = [pin for pin in circuit.ports if circuit.directions[pin] == "output"]
    cases = found["cases"]
    leakage = cases["leakage"]["leakage"]
    rows = [{"when": when(state), "value": f"{watts * 1e12:.5g}"} for state, watts in zip(states(inputs), leakage)]
    pins = []
    for pin in inputs:
        own = [case for case in cases.values() if case["pin"] == pin and case["kind"] in ("arc", "quiet")]
        if not own:
            raise LibertyError(f"{cell}: no case switches {pin}")
        farads = {edge: max(case["charge"][edge][point[0]][0] for case in own) / corner.vdd for edge in ("rise", "fall")}
        power = [{"when": when(case["side"]), "rise": [_pj(row[0]) for row in case["energy"]["rise"]],
                  "fall": [_pj(row[0]) for row in case["energy"]["fall"]]} for case in own if case["kind"] == "quiet"]
        pins.append({"name": pin, "capacitance": _pf(max(farads.values())), "rise": _pf(farads["rise"]),
                     "fall": _pf(farads["fall"]), "power": power})
    outs = []
    for pin in outputs:
        arcs = [{"related": group["related"], "when": group["when"], "sense": group["sense"], "sdf": group["sdf"],
                 "tables": [{"name": name, "rows": _rows(grid, _ns)} for name, grid in group["tables"].items()]}
                for group in timing(cases, pin)]
        power = []
        for case in cases.values():
            if case["kind"] == "arc" and pin in case["senses"]:
                sense = case["senses"][pin]
                power.append({"related": case["pin"], "when": when(case["side"]), "tables": [
                    {"name": f"{edge}_power", "rows": _rows(case["energy"][_edge_of(sense, edge)], _pj)} for edge in ("rise", "fall")]})
        outs.append({"name": pin, "function": FUNCTIONS[cell][pin], "timing": arcs, "power": power})
    width, height = size(lef)
    # A cell that drives nothing, the tap and the fillers, must never be picked by synthesis or repair
    return {"name": cell, "area": f"{width * height:.6g}", "footprint": footprint(cell), "dont_use": not outputs,
            "leakage": f"{sum(leakage) / len(leakage) * 1e12:.5g}", "states": rows if inputs else [], "inputs": pins,
            "outputs": outs}


def write(corner, cells, results, folder, circuits, lefs, slews, loads, point):
    comment = []
    for cell in cells:
        pairs = held_pairs(results[cell]["cases"], point)
        if pairs and not comment:
            comment += [f"Side inputs held through slat_inv_x1 (its supply counted) against the tables' ideal sources,",
                        f"at {slews[point[0]] * 1e12:g} ps and {loads[point[1]] * 1e15:g} fF: delay in ps and energy in fJ, tables then held."]
        for row in pairs:
            comment.append(f"{cell} {row['pin']} to {row['output']} {row['edge']} when {row['when']}, {' '.join(row['held'])} held: "
                           f"{row['delay'] * 1e12:.1f} then {row['held_delay'] * 1e12:.1f} ps, "
                           f"{row['energy'] * 1e15:.2f} then {row['held_energy'] * 1e15:.2f} fJ")
    context = {"name": f"slat_{corner.name}", "corner": corner.name, "vdd": f"{corner.vdd:g}", "temp": f"{corner.temp:g}",
               "slews": [_ns(slew) for slew in slews], "loads": [_pf(load) for load in loads], "comment": comment,
               "max_fanout": MAX_FANOUT,
               "cells": [cell_context(cell, circuits[cell], results[cell], corner, lefs / f"{cell}.lef", slews, loads, point)
                         for cell in cells]}
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"slat_{corner.name}.lib"
    path.write_text(render(context))
    return path


# CONVENTIONS

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _text(group, name):
    value = group[name]
    return "" if value is None else str(value).strip('"')


def _number(value):
    try:
        return float(str(value).strip('"'))
    except ValueError:
        return None


def _load_index(library, table):
    """The last load index of a table, from its own index or else its template's; None for a template without load."""
    name = str(table.args[0]) if table.args else ""
    found = [group for group in library.get_groups("lu_table_template") if group.args and str(group.args[0]) == name]
    if len(found) != 1:
        raise LibertyError(f"{table.group_name} has {len(found) or 'no'} templates of its name in the library")
    template = found[0]
    for number in (1, 2, 3):
        if _text(template, f"variable_{number}") == LOAD:
            key = f"index_{number}"
            owner = table if table[key] is not None else template
            if owner[key] is None:
                raise LibertyError(f"{table.group_name} has no {key}")
            try:
                return float(np.array(owner.get_array(key), float).ravel()[-1])
            except (ValueError, IndexError):
                raise LibertyError(f"{table.group_name}: cannot read {key}") from None
    return None


def conventions(library):
    """Every way in which a library breaks the conventions that OpenSTA, Yosys and OpenROAD read, as sentences."""
    faults = []
    for name in DEFAULTS:
        if library[name] is None:
            faults.append(f"the library has no {name}")
        elif _number(library[name]) is None:
            faults.append(f"the library's {name} is {library[name]}, not a number")

    # The least last load over the delay templates judges an output without a table of its own
    try:
        template_loads = [index for template in library.get_groups("lu_table_template")
                          if (index := _load_index(library, template)) is not None]
    except LibertyError as error:
        faults.append(f"the library's templates: {error}")
        template_loads = []
    library_load = min(template_loads, default=None)

    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        pins = cell.get_groups("pin")
        inputs = [pin for pin in pins if _text(pin, "direction") == "input"]
        outputs = [pin for pin in pins if _text(pin, "direction") == "output"]
        if not _text(cell, "cell_footprint"):
            faults.append(f"{name} has no cell_footprint")
        if not outputs and _text(cell, "dont_use") != "true":
            faults.append(f"{name} drives no output and is not dont_use : true")

        # LOAD LIMITS
        for pin in outputs:
            where = f"{name} {pin.args[0]}"
            if pin["max_capacitance"] is None:
                faults.append(f"{where} has no max_capacitance")
                continue
            limit = _number(pin["max_capacitance"])
            if limit is None:
                faults.append(f"{where}: max_capacitance {pin['max_capacitance']} is not a number")
                continue
            try:
                loads = [index for group in pin.get_groups("timing") for table in group.groups
                         if table.group_name in TABLES and (index := _load_index(library, table)) is not None]
            except LibertyError as error:
                faults.append(f"{where}: {error}")
                continue
            if loads:
                last, owner = min(loads), "its tables' last load index"
            elif library_load is not None:
                last, owner = library_load, "the library's last load index"
            else:
                faults.append(f"{where}: no table or template gives a load index for max_capacitance")
                continue
            if limit > last:
                faults.append(f"{where}: max_capacitance {limit:g} lies past {owner} {last:g}")

        # WHEN OF A ONE-INPUT CELL
        if len(inputs) == 1:
            for pin in pins:
                for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
                    if group["when"] is not None:
                        faults.append(f"{name} {pin.args[0]}: {group.group_name} with when {group['when']}, "
                                      f"in a cell of one input")
    return faults


def check(path):
    """The convention faults of a Liberty file, which raises LibertyError where it is missing or unreadable."""
    return conventions(read(path))
