"""Transition benches: python -m slat.bench writes benches/NAME_transitions.sp, --check compares them."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import networkx

from slat.lef import environment
from slat.liberty import FUNCTIONS, evaluate
from slat.netlist import read_cdl
from slat.tech import ROOT

RAMP = "50p/0.6"        # 0 to 100% in the time that 20% to 80% takes in 50 ps
LEVELS = ("0", "{vdd}")
LEAD_PS = 100           # the sample window starts this long before the next vector
WINDOW_PS = 50          # and is this long


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    """A cell's outputs follow its function in slat.liberty.FUNCTIONS."""
    period_ns: int
    nodes: dict = field(default_factory=dict)   # GDI node -> its level, in the Liberty syntax of FUNCTIONS
    note: tuple = ()


SPECS = {
    "slat_inv_x1": Spec(2),
    "slat_fa_mirror_x1": Spec(2),
    "slat_fa_gdi_x1": Spec(
        5, {"x": "A^B", "s_n": "!(A^B^CI)", "co_n": "!((A&B)|(A&CI)|(B&CI))"},
        ("At 2 ns a vector the slow corner got six vectors wrong. There s_n and co_n, which take a low level",
         "through a PMOS or a high level through an NMOS, stood between 0.49 and 0.59 V 1.9 ns into the",
         "vector. At 5 ns the slowest output comes within 10% of its rail 2.6 ns into its vector.")),
    "slat_mux2_gdi_x1": Spec(
        5, {"m": "(!S&A0)|(S&A1)"},
        ("m takes a low level through the PMOS or a high level through the NMOS, so it is given the",
         "GDI adder's 5 ns a vector.")),
}


def sequence(count):
    """Vectors of an Eulerian circuit of the complete directed graph on count vectors, from 0."""
    graph = networkx.complete_graph(count, networkx.DiGraph)
    return [0] + [v for _, v in networkx.eulerian_circuit(graph, source=0)]


def _bits(vector, width):
    return tuple((vector >> (width - 1 - i)) & 1 for i in range(width))


def _ns(value):
    return f"{value:g}n"


def context(name, spec, circuit):
    inputs = [p for p in circuit.ports if circuit.directions[p] == "input"]
    outputs = [p for p in circuit.ports if circuit.directions[p] == "output"]
    functions = FUNCTIONS[name]
    if set(outputs) != set(functions):
        raise BenchError(f"{name}: slat.liberty.FUNCTIONS names outputs {sorted(functions)}, the netlist {sorted(outputs)}")

    def value_of(function, bits):
        return evaluate(function, dict(zip(inputs, bits)))

    width = len(inputs)
    vectors = sequence(2 ** width)
    period = spec.period_ns
    stop = len(vectors) * period

    sources = []
    for i, port in enumerate(inputs):
        points, level = [], 0
        for k, vector in enumerate(vectors):
            bit = _bits(vector, width)[i]
            if bit != level:
                start = _ns(k * period)
                points.append(f"{start} {LEVELS[level]} {{{start}+ramp}} {LEVELS[bit]}")
                level = bit
        sources.append({"name": port.lower(), "points": points, "last": LEVELS[level]})

    def table(function):
        return [value_of(function, _bits(v, width)) for v in range(2 ** width)]

    def minterms(values):
        terms = []
        for vector, value in enumerate(values):
            if value:
                bits = _bits(vector, width)
                terms.append("*".join(f"v(bit_{p.lower()})" if b else f"(1 - v(bit_{p.lower()}))"
                                      for p, b in zip(inputs, bits)))
        return " +\n+ ".join(terms) if terms else "0"

    levels = [{"node": o.lower(), "probe": f"v({o.lower()})", "expected": minterms(table(functions[o]))}
              for o in outputs]
    nodes = [{"node": n, "probe": f"v(xdut.{n})", "expected": minterms(table(f))} for n, f in spec.nodes.items()]

    delays = []
    for k in range(1, len(vectors)):
        before, after = _bits(vectors[k - 1], width), _bits(vectors[k], width)
        start = _ns(k * period)
        for o in outputs:
            old, new = value_of(functions[o], before), value_of(functions[o], after)
            if old == new:
                continue
            for i, port in enumerate(inputs):
                if before[i] == after[i]:
                    continue
                delays.append({"name": f"d{k}_{port.lower()}_{o.lower()}", "start": start,
                               "input": port.lower(), "input_edge": "rise" if after[i] else "fall",
                               "output": o.lower(), "output_edge": "rise" if new else "fall"})
    if not delays:
        raise BenchError(f"{name}: no transition changes an output")

    names = [d["name"] for d in delays]
    groups = [{"name": f"delay_group{n + 1}", "members": names[i:i + 8]}
              for n, i in enumerate(range(0, len(names), 8))]
    order = " + ".join(f"{2 ** (width - 1 - i)}{p}" if width - 1 - i else p for i, p in enumerate(inputs))

    return {"name": name, "generator": GENERATOR, "note": spec.note, "inputs": [p.lower() for p in inputs],
            "ports": " ".join(p.lower() for p in circuit.ports), "order": order, "vectors": vectors,
            "period_ns": period, "stop": _ns(stop), "ramp": RAMP, "sources": sources, "lead_ps": LEAD_PS,
            "window_ps": WINDOW_PS, "outputs": levels, "nodes": nodes, "delays": delays, "groups": groups}


GENERATOR = "Written by python -m slat.bench from its cell table and templates/bench/transitions.sp.j2; do not edit."


def render(name, root=ROOT):
    circuit = read_cdl(Path(root) / "cells" / f"{name}.cdl")
    template = environment().overlay(trim_blocks=True, lstrip_blocks=True).get_template("bench/transitions.sp.j2")
    return template.render(context(name, SPECS[name], circuit))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slat.bench")
    parser.add_argument("names", nargs="*", default=sorted(SPECS))
    parser.add_argument("--check", action="store_true", help="fail where a committed bench differs")
    parser.add_argument("--root", default=str(ROOT))
    args = parser.parse_args(argv)
    root = Path(args.root)
    stale = []
    for name in args.names:
        if name not in SPECS:
            print(f"{name}: no bench in the table", file=sys.stderr)
            return 1
        path = root / "benches" / f"{name}_transitions.sp"
        text = render(name, root)
        if args.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(str(path))
        else:
            path.write_text(text)
    for path in stale:
        print(f"{path} differs from python -m slat.bench", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
