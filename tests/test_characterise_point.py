import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from slat import characterise
from slat.waveform import crossing, read_raw, voltage

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
RESULTS = ROOT / "build" / "characterise" / "typ_1p20V_25C"
LIBRARY = ROOT / "build" / "lib" / "slat_typ_1p20V_25C.lib"
VDD = 1.2
POINT = (1, 2)          # 50 ps and 5 fF in the tables
SETTLING = 200e-12      # the last part of a window, over which the current still flowing at its end is averaged
INCLUDE = re.compile(r'^\.(?:include|lib)\s+"([^"]+)"', re.MULTILINE | re.IGNORECASE)


# SECOND SIMULATION
# Hand decks with their own stimulus times, run once each for a raw file. Delays, slews and charges are read
# from the waveforms with numpy, and the load's charge is measured through its own source.

def simulate(name, folder):
    """The waveforms of the hand deck tests/cases/characterise/NAME.sp, run by ngspice in folder."""
    pdk = os.environ["PDK_ROOT"]
    osdi = sorted((Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI model under {pdk}"
    characterise.spiceinit(folder, pdk)
    text = (CASES / f"{name}.sp").read_text().replace("$PDK_ROOT", pdk).replace("$REPOSITORY", str(ROOT))
    for path in INCLUDE.findall(text):
        assert Path(path).is_file(), f"{name}.sp includes {path}, which does not exist; run make first"
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "-r", f"{name}.raw", f"{name}.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return read_raw(folder / f"{name}.raw")


def delivered(waves, source, start, stop):
    """Charge a voltage source delivers into its positive node from start to stop, less the current still flowing
    at stop (its mean over the last SETTLING), times the window."""
    time = waves["time"]
    # ngspice counts a source's current from its positive node through the source.
    current = -waves[f"i({source})"]
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    tail = points >= stop - SETTLING
    standing = np.trapezoid(values[tail], points[tail]) / (points[tail][-1] - points[tail][0])
    return np.trapezoid(values, points) - standing * (stop - start)


def edge(waves, pin, output, supplies, start, stop):
    """Delay, slew, input capacitance and energy of the edge of pin that falls inside start to stop."""
    time = waves["time"]
    source, out = voltage(waves, pin), voltage(waves, output)
    rises = np.interp(stop, time, source) > VDD / 2
    output_rises = np.interp(stop, time, out) > VDD / 2
    assert (np.interp(start, time, out) > VDD / 2) != output_rises, f"{output} does not switch"
    assert abs(np.interp(stop, time, out) - VDD * output_rises) < 0.02 * VDD, f"{output} has not settled"
    arrival = crossing(time, out, VDD / 2, start, output_rises)
    first, last = (0.2 * VDD, 0.8 * VDD) if output_rises else (0.8 * VDD, 0.2 * VDD)
    slew = crossing(time, out, last, start, output_rises) - crossing(time, out, first, start, output_rises)
    taken = delivered(waves, f"v{pin}", start, stop)
    assert (taken > 0) == rises, f"the source of {pin} delivers {taken:g} C on its {'rise' if rises else 'fall'}"
    # The supplies charge the load on a rising output; that energy is the load's, not the cell's.
    charged = -delivered(waves, "vload", start, stop)
    supplied = sum(delivered(waves, supply, start, stop) for supply in supplies)
    return {"input": "rise" if rises else "fall", "output": "rise" if output_rises else "fall",
            "delay": arrival - crossing(time, source, VDD / 2, start, rises), "slew": slew,
            "capacitance": abs(taken) / VDD, "energy": VDD * (supplied - charged * output_rises)}


def near(stored, simulated, relative, absolute):
    return abs(stored - simulated) <= max(relative * abs(simulated), absolute)


def results(cell):
    path = RESULTS / f"{cell}.json"
    assert path.is_file(), f"no {path}; run make first"
    return json.loads(path.read_text())["cases"]


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    waves = simulate("slat_inv_x1_point", tmp_path_factory.mktemp("inverter"))
    windows = ((0.2e-9, 1.4e-9), (1.4e-9, 2.6e-9))
    edges = [edge(waves, "a", "y", ["vvdd"], start, stop) for start, stop in windows]
    return {found["input"]: found for found in edges}


@pytest.fixture(scope="module")
def multiplexer(tmp_path_factory):
    waves = simulate("slat_mux2_gdi_x1_point", tmp_path_factory.mktemp("multiplexer"))
    windows = ((0.2e-9, 2.2e-9), (2.2e-9, 4.2e-9))
    edges = [edge(waves, "s", "y", ["vvdd", "vdriver"], start, stop) for start, stop in windows]
    return {found["input"]: found for found in edges}


# INVERTER AT 50 PS AND 5 FF
# The results name each figure by the edge of the input; Y rises when A falls.

def test_inverter_edges_are_inverting(inverter):
    assert inverter["rise"]["output"] == "fall" and inverter["fall"]["output"] == "rise"


@pytest.mark.parametrize("arc, edge_in", [("cell_rise", "fall"), ("cell_fall", "rise")])
def test_inverter_delay(inverter, arc, edge_in):
    stored = results("slat_inv_x1")["A"]["delay"][f"y_{edge_in}"][POINT[0]][POINT[1]]
    simulated = inverter[edge_in]["delay"]
    assert near(stored, simulated, 0.01, 1e-12), f"{arc}: {stored * 1e12:.2f} ps stored, {simulated * 1e12:.2f} simulated"


@pytest.mark.parametrize("arc, edge_in", [("rise_transition", "fall"), ("fall_transition", "rise")])
def test_inverter_slew(inverter, arc, edge_in):
    stored = results("slat_inv_x1")["A"]["slew"][f"y_{edge_in}"][POINT[0]][POINT[1]]
    simulated = inverter[edge_in]["slew"]
    assert near(stored, simulated, 0.02, 1e-12), f"{arc}: {stored * 1e12:.2f} ps stored, {simulated * 1e12:.2f} simulated"


@pytest.mark.parametrize("edge_in", ["rise", "fall"])
def test_inverter_input_capacitance(inverter, edge_in):
    stored = results("slat_inv_x1")["A"]["charge"][edge_in][POINT[0]][POINT[1]] / VDD
    simulated = inverter[edge_in]["capacitance"]
    assert near(stored, simulated, 0.05, 0), f"A {edge_in}: {stored * 1e15:.3f} fF stored, {simulated * 1e15:.3f} simulated"


@pytest.mark.parametrize("edge_in", ["rise", "fall"])
def test_inverter_energy(inverter, edge_in):
    stored = results("slat_inv_x1")["A"]["energy"][edge_in][POINT[0]][POINT[1]]
    simulated = inverter[edge_in]["energy"]
    assert near(stored, simulated, 0.05, 0.1e-15), f"A {edge_in}: {stored * 1e15:.3f} fJ stored, {simulated * 1e15:.3f} simulated"


# MULTIPLEXER WITH HELD SIDE INPUTS
# Y falls when S rises. A held case has one point only, at 50 ps and 5 fF.

def test_multiplexer_edges_are_inverting(multiplexer):
    assert multiplexer["rise"]["output"] == "fall" and multiplexer["fall"]["output"] == "rise"


@pytest.mark.parametrize("edge_in", ["rise", "fall"])
def test_multiplexer_held_delay(multiplexer, edge_in):
    stored = results("slat_mux2_gdi_x1")["S_A01_A10_held"]["delay"][f"y_{edge_in}"][0][0]
    simulated = multiplexer[edge_in]["delay"]
    assert near(stored, simulated, 0.01, 1e-12), f"S {edge_in}: {stored * 1e12:.2f} ps stored, {simulated * 1e12:.2f} simulated"


@pytest.mark.parametrize("edge_in", ["rise", "fall"])
def test_multiplexer_held_energy(multiplexer, edge_in):
    stored = results("slat_mux2_gdi_x1")["S_A01_A10_held"]["energy"][edge_in][0][0]
    simulated = multiplexer[edge_in]["energy"]
    assert near(stored, simulated, 0.05, 0.1e-15), f"S {edge_in}: {stored * 1e15:.3f} fJ stored, {simulated * 1e15:.3f} simulated"


# LIBERTY FILE

def test_liberty_cell_fall_equals_the_results():
    assert LIBRARY.is_file(), f"no {LIBRARY}; run make first"
    library = parse_liberty(LIBRARY.read_text())
    unit = re.fullmatch(r"1(ps|ns)", str(library["time_unit"]).strip('"'))
    assert unit, f"time_unit {library['time_unit']}"
    seconds = {"ps": 1e-12, "ns": 1e-9}[unit[1]]
    scale, name = library["capacitive_load_unit"]
    farads = float(scale) * {"ff": 1e-15, "pf": 1e-12}[str(name).lower()]
    timing = library.get_group("cell", "slat_inv_x1").get_group("pin", "Y").get_groups("timing")
    assert len(timing) == 1 and str(timing[0]["related_pin"]).strip('"') == "A"
    table = timing[0].get_group("cell_fall")
    template = library.get_group("lu_table_template", str(table.args[0]))
    assert template.get_array("index_1")[0][POINT[0]] * seconds == pytest.approx(50e-12)
    assert template.get_array("index_2")[0][POINT[1]] * farads == pytest.approx(5e-15)
    written = table.get_array("values")[POINT[0]][POINT[1]] * seconds
    stored = results("slat_inv_x1")["A"]["delay"]["y_rise"][POINT[0]][POINT[1]]
    assert written == pytest.approx(stored, rel=1e-4), f"{written:g} s written, {stored:g} s stored"
