"""Verilog models: python -m slat.verilog writes build/verilog/NAME.v from the typical Liberty file."""

import argparse
import sys
from pathlib import Path

from slat import liberty
from slat.characterise import LOADS, POINT, SLEWS
from slat.lef import environment
from slat.netlist import read_cdl
from slat.tech import ROOT

LIBRARY = "build/lib/slat_typ_1p20V_25C.lib"
POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def paths(library, cell):
    """Specify paths of a Liberty cell at the datasheet's point, in ns."""
    found = []
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups("timing"):
            sense = liberty.attribute(group, "timing_sense")
            if sense not in POLARITY:
                raise liberty.LibertyError(f"{cell.args[0]} {pin.args[0]}: timing_sense {sense} has no Verilog polarity")
            # The condition is the arc's sdf_cond, which OpenSTA's write_sdf copies into COND, so that a simulator
            # which matches COND finds this path. Icarus 13 matches none: its SDF reader drops every COND entry
            # ("COND not supported" under -sdf-warn) and puts each unconditional IOPATH, the arc over every side
            # state and so the slowest, on every path between the same two pins, the conditional ones included.
            condition = liberty.attribute(group, "sdf_cond") if group["when"] is not None else ""
            rise, fall = (liberty.entry(library, group, name, POINT, SLEWS, LOADS) for name in ("cell_rise", "cell_fall"))
            found.append({"input": liberty.attribute(group, "related_pin"), "output": str(pin.args[0]),
                          "polarity": POLARITY[sense], "when": condition, "rise": f"{rise:.3f}", "fall": f"{fall:.3f}"})
    # A path over every side state beside conditional ones is Verilog's ifnone
    conditional = {(path["input"], path["output"]) for path in found if path["when"]}
    for path in found:
        path["ifnone"] = not path["when"] and (path["input"], path["output"]) in conditional
    return found


def _constant(function):
    return {"0": "1'b0", "1": "1'b1"}.get(function, function)


def render(name, library, source):
    cell = library.get_group("cell", name)
    if cell is None:
        raise liberty.LibertyError(f"{source}: no cell {name}")
    circuit = read_cdl(ROOT / "cells" / f"{name}.cdl")
    ports = [port for port in circuit.ports if circuit.directions[port] != "inout"]
    functions = {str(pin.args[0]): liberty.attribute(pin, "function") for pin in cell.get_groups("pin")
                 if liberty.attribute(pin, "direction") == "output"}
    if missing := [port for port in ports if circuit.directions[port] == "output" and port not in functions]:
        raise liberty.LibertyError(f"{source}: {name} has no function for {', '.join(missing)}")
    context = {"name": name, "source": source, "slew": f"{SLEWS[POINT[0]] * 1e12:g}", "load": f"{LOADS[POINT[1]] * 1e15:g}",
               "ports": ports, "inputs": [port for port in ports if circuit.directions[port] == "input"],
               "outputs": [{"name": port, "function": _constant(functions[port])} for port in ports
                           if circuit.directions[port] == "output"], "paths": paths(library, cell)}
    return environment().overlay(trim_blocks=True, lstrip_blocks=True).get_template("verilog/cell.v.j2").render(context)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slat.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default=LIBRARY)
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)
    try:
        library = liberty.read(args.lib)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in args.cells:
            (out / f"{name}.v").write_text(render(name, library, args.lib))
    except liberty.LibertyError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
