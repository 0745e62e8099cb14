"""Every arc of every built cell from a settled state, against its Liberty entry at 50 ps and 5 fF.

Each input edge is a deck of its own, written here apart from the characteriser and its templates. The cell
starts at the DC operating point with the switching input at its first level, so the edge leaves a settled state
whichever way it goes. The input makes one straight ramp of slew/0.6, the side inputs are ideal sources and every
output carries 5 fF, as in the Liberty convention (Characterisation, section Method). Delays are read at 50% of
VDD and slews from 20% to 80%, from the raw file with numpy. An entry holds within 5% or 2 ps, the bound of the
`arcs` check of signoff run.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from slat import characterise, liberty
from slat.waveform import crossing, read_raw, voltage

ROOT = Path(__file__).parent.parent
LIBRARIES = ROOT / "build" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

# name: (model section, VDD, temperature), as each Liberty file's operating conditions give them
CORNERS = {"typ_1p20V_25C": ("mos_tt", 1.2, 25.0), "slow_1p08V_125C": ("mos_ss", 1.08, 125.0)}
CELLS = ("slat_inv_x1", "slat_fa_mirror_x1", "slat_mux2_gdi_x1")
SLEW, LOAD = 50e-12, 5e-15       # the tables' point, characterise.POINT
CENTRE, STOP = 0.5e-9, 5.5e-9    # the edge's centre, and the end of the run
RELATIVE, ABSOLUTE = 0.05, 2e-12
SETTLED = 0.02                   # of VDD: how near its rail an output must end the run

class SettledError(Exception):
    pass


# LIBERTY

def side_state(text, others):
    """{pin: level} of the one state of the other inputs that a `when` allows."""
    allowed = [state for state in liberty.states(others) if liberty.evaluate(text, state)]
    if len(allowed) != 1:
        raise SettledError(f"when {text!r} allows {len(allowed)} states of {', '.join(others)}, not one")
    return allowed[0]


def arcs(library, cell):
    """[(input, output, side state or None, timing group)] of a cell; None is the group without `when`."""
    group = liberty.subgroup(library, "cell", cell)
    if group is None:
        raise SettledError(f"the Liberty file has no cell {cell}")
    inputs = [str(pin.args[0]).strip('"') for pin in group.get_groups("pin") if str(pin["direction"]) == "input"]
    found = []
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related, text = liberty.attribute(timing, "related_pin"), timing["when"]
            others = [other for other in inputs if other != related]
            side = side_state(str(text).strip('"'), others) if text is not None else None
            found.append((related, str(pin.args[0]).strip('"'), side, timing))
    if not found:
        raise SettledError(f"{cell} has no timing group")
    return found


def entry(library, timing, name):
    """A table's value at 50 ps and 5 fF, in seconds, from a file in ns whose index is the characteriser's."""
    return liberty.entry(library, timing, name, characterise.POINT, characterise.SLEWS, characterise.LOADS) * 1e-9


def slowest(figures):
    """The greatest of the figures of an arc's side states, where at least one moved the output."""
    if not figures:
        raise SettledError("no side state moved the output")
    return max(figures)


def near(table, simulated):
    return abs(table - simulated) <= max(RELATIVE * abs(simulated), ABSOLUTE)


# SIMULATION

def ports(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise SettledError(f"no {path}; run make first")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SettledError(f"{path} has no .subckt {cell}")
    return match[1].split()


def deck(cell, corner, pin, side, rising, outputs):
    section, vdd, temp = CORNERS[corner]
    ramp = SLEW / 0.6
    first, last = (0.0, vdd) if rising else (vdd, 0.0)
    lines = [f"{cell} {pin} {'rise' if rising else 'fall'} from a settled state at {corner}",
             f'.lib "{os.environ["PDK_ROOT"]}/{MODELS}" {section}', f".temp {temp:g}",
             f'.include "{EXTRACTED / cell}.spice"',
             f"Vvdd VDD 0 {vdd:g}", "Vvss VSS 0 0",
             f"V{pin} {pin} 0 pwl(0 {first:g} {CENTRE - ramp / 2:.6g} {first:g} {CENTRE + ramp / 2:.6g} {last:g})"]
    lines += [f"V{name} {name} 0 {vdd * level:g}" for name, level in side.items()]
    lines += [f"Xdut {' '.join(ports(cell))} {cell}"]
    lines += [f"Cload_{output} {output} 0 {LOAD:g}" for output in outputs]
    lines += [".option method=gear reltol=1e-4", f".tran 0.5p {STOP:g} 0 1p", ".end"]
    return "\n".join(lines) + "\n"


def edge(waves, pin, rising_in, output, vdd):
    """(output edge, delay, slew) of an output after the input's edge, or None where the output stays."""
    time, out = waves["time"], voltage(waves, output)
    start, end = out[0], out[-1]
    if abs(end - start) < vdd / 2:
        return None
    rising = end > start
    if abs(end - vdd * rising) > SETTLED * vdd:
        raise SettledError(f"{output} ends the run at {end:.4g} V, not within {SETTLED:.0%} of its rail")
    source = voltage(waves, pin)
    arrival = crossing(time, out, vdd / 2, 0.0, rising)
    low, high = crossing(time, out, 0.2 * vdd, 0.0, rising), crossing(time, out, 0.8 * vdd, 0.0, rising)
    return ("rise" if rising else "fall", arrival - crossing(time, source, vdd / 2, 0.0, rising_in), abs(high - low))


def simulate(folder, cell, corner, pin, side, rising, outputs):
    """{output: (edge, delay, slew) or None} of one deck, run by ngspice with one thread in its own folder."""
    characterise.spiceinit(folder, os.environ["PDK_ROOT"])
    (folder / "deck.sp").write_text(deck(cell, corner, pin, side, rising, outputs))
    done = subprocess.run(["ngspice", "-b", "-r", "deck.raw", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    if done.returncode != 0:
        raise SettledError(f"ngspice exited with {done.returncode} in {folder}: {done.stdout[-1000:]}{done.stderr[-1000:]}")
    waves = read_raw(folder / "deck.raw")
    return {output: edge(waves, pin.lower(), rising, output.lower(), CORNERS[corner][1]) for output in outputs}


def load(corner):
    """The build's Liberty file of a corner, after checking its units and operating point."""
    path = LIBRARIES / f"slat_{corner}.lib"
    if not path.is_file():
        raise SettledError(f"no {path}; run make first")
    library = liberty.read(path)
    _, vdd, temp = CORNERS[corner]
    if str(library["time_unit"]).strip('"') != "1ns" or [str(part).lower() for part in library["capacitive_load_unit"]] != ["1", "pf"]:
        raise SettledError(f"{path} is not in ns and pF")
    if float(library["nom_voltage"]) != vdd or float(library["nom_temperature"]) != temp:
        raise SettledError(f"{path} is at {library['nom_voltage']} V and {library['nom_temperature']} C")
    return library


def runs(found):
    """[(input, ((side pin, level), ...))]: each side state that a `when` names, or none for a one-input cell."""
    named = sorted({(pin, tuple(sorted(side.items()))) for pin, _, side, _ in found if side is not None})
    alone = sorted({pin for pin, _, _, _ in found} - {pin for pin, _ in named})
    return named + [(pin, ()) for pin in alone]


def simulations(folder, cell, corner, found, direction):
    """{run: {output: (edge, delay, slew) or None}} of every run of a cell with its input moving one way."""
    outputs = sorted({output for _, output, _, _ in found})
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        jobs = {run: pool.submit(simulate, folder / "_".join([direction, run[0], *(f"{p}{v}" for p, v in run[1])]),
                                 cell, corner, run[0], dict(run[1]), direction == "rise", outputs)
                for run in runs(found)}
        return {run: job.result() for run, job in jobs.items()}


def misses(library, arc, moved, direction):
    """[text] of an arc's cell and transition entries against the slowest of the runs that moved its output."""
    pin, output, side, timing = arc
    where = f"{pin} {direction} to {output} {moved[0][0]}" + (f" when {liberty.when(side)}" if side else "")
    found = []
    for name, index in ((f"cell_{moved[0][0]}", 1), (f"{moved[0][0]}_transition", 2)):
        value = slowest([figures[index] for figures in moved])
        table = entry(library, timing, name)
        if not near(table, value):
            found.append(f"{where}: {name} {table * 1e12:.1f} ps in the table, {value * 1e12:.1f} ps settled")
    return found


@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    """(library, arcs, {direction: simulations}) of a cell at a corner, each simulated once."""
    done = {}

    def get(cell, corner):
        if (cell, corner) not in done:
            library = load(corner)
            found = arcs(library, cell)
            folder = tmp_path_factory.mktemp(f"{cell}_{corner}")
            done[cell, corner] = library, found, {direction: simulations(folder, cell, corner, found, direction)
                                                   for direction in ("rise", "fall")}
        return done[cell, corner]
    return get


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cell", CELLS)
def test_arcs_hold_from_a_settled_state(settled, cell, corner, direction):
    """Each timing group of one side state, or of a one-input cell, against the runs of one input edge."""
    library, found, simulated = settled(cell, corner)
    named = {pin for pin, _, side, _ in found if side is not None}
    wrong = []
    for arc in found:
        pin, output, side, _ = arc
        if side is None and pin in named:
            continue
        run = (pin, tuple(sorted((side or {}).items())))
        figures = simulated[direction][run][output]
        if figures is None:
            other = "fall" if direction == "rise" else "rise"
            if simulated[other][run][output] is None:
                wrong.append(f"{pin} to {output}: the output moves on neither edge of the input")
            continue
        wrong += misses(library, arc, [figures], direction)
    assert not wrong, f"{cell} at {corner}:\n" + "\n".join(wrong)


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell != "slat_inv_x1"])
def test_arcs_over_all_side_states_hold_from_a_settled_state(settled, cell, corner):
    """Each timing group without `when` against the slowest run of its input that moves its output that way."""
    library, found, simulated = settled(cell, corner)
    wrong = []
    for arc in found:
        pin, output, side, _ = arc
        if side is not None:
            continue
        for edge_out in ("rise", "fall"):
            moved = [figures[output] for direction in ("rise", "fall") for run, figures in simulated[direction].items()
                     if run[0] == pin and figures[output] is not None and figures[output][0] == edge_out]
            if moved:
                wrong += misses(library, arc, moved, "either")
    assert not wrong, f"{cell} at {corner}:\n" + "\n".join(wrong)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_every_cell_with_an_arc_is_simulated(corner):
    library = load(corner)
    timed = {str(cell.args[0]).strip('"') for cell in library.get_groups("cell")
             if any(pin.get_groups("timing") for pin in cell.get_groups("pin"))}
    assert timed == set(CELLS), f"cells with timing groups: {sorted(timed)}"


# THE CHECK'S OWN CASES

def test_near_holds_5_percent_or_2_ps():
    assert near(104.99e-12, 100e-12) and not near(105.01e-12, 100e-12)
    assert near(95.01e-12, 100e-12) and not near(94.99e-12, 100e-12)
    assert near(11.99e-12, 10e-12) and not near(12.01e-12, 10e-12)
    assert near(8.01e-12, 10e-12) and not near(7.99e-12, 10e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_the_greater_in_both_orders(order):
    assert slowest([301.9e-12, 404.4e-12][::order]) == 404.4e-12


def test_slowest_refuses_no_figure():
    with pytest.raises(SettledError, match="no side state"):
        slowest([])


def test_side_state_is_the_one_state_that_a_when_allows():
    assert side_state("!A0 & A1", ["A0", "A1"]) == {"A0": 0, "A1": 1}
    assert side_state("A1 & !A0", ["A0", "A1"]) == {"A0": 0, "A1": 1}
    for text in ("A0 | A1", "!A0", "A0 & !A0"):
        with pytest.raises(SettledError, match="not one"):
            side_state(text, ["A0", "A1"])
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        side_state("A0 &", ["A0", "A1"])
    with pytest.raises(liberty.LibertyError, match="no level"):
        side_state("A0 & CI", ["A0", "A1"])


def test_point_is_the_characterisers():
    assert characterise.SLEWS[characterise.POINT[0]] == SLEW and characterise.LOADS[characterise.POINT[1]] == LOAD


def test_missing_library_and_netlist_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "LIBRARIES", tmp_path)
    with pytest.raises(SettledError, match="no .*slat_typ_1p20V_25C.lib"):
        load("typ_1p20V_25C")
    monkeypatch.setattr(sys.modules[__name__], "EXTRACTED", tmp_path)
    with pytest.raises(SettledError, match="no .*slat_inv_x1.spice"):
        ports("slat_inv_x1")


def test_garbled_netlist_fails(tmp_path, monkeypatch):
    (tmp_path / "slat_inv_x1.spice").write_text(".subckt slat_nokit A Y VDD VSS\n.ends\n")
    monkeypatch.setattr(sys.modules[__name__], "EXTRACTED", tmp_path)
    with pytest.raises(SettledError, match="no .subckt slat_inv_x1"):
        ports("slat_inv_x1")


def test_output_that_does_not_settle_fails():
    time = np.linspace(0, 1e-9, 101)
    ramp = np.clip((time - 0.2e-9) / 0.1e-9, 0, 1)
    waves = {"time": time, "v(a)": 1.2 * ramp, "v(y)": 1.2 * (1 - ramp) + 0.023 * ramp}
    assert edge(waves, "a", True, "y", 1.2)[0] == "fall"
    waves["v(y)"] = 1.2 * (1 - ramp) + 0.025 * ramp
    with pytest.raises(SettledError, match="not within 2%"):
        edge(waves, "a", True, "y", 1.2)
