import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from slat import bench, characterise
from slat.netlist import NetlistError
from slat.waveform import crossing, read_raw, swing, voltage, window_extremes, worst_delay

ROOT = Path(__file__).parent.parent
VDD = 1.2
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def test_committed_benches_equal_the_generator():
    assert bench.main(["--check"]) == 0


def test_edited_bench_is_found(tmp_path):
    for folder in ("cells", "benches"):
        (tmp_path / folder).mkdir()
    (tmp_path / "cells" / "slat_inv_x1.cdl").write_text((ROOT / "cells" / "slat_inv_x1.cdl").read_text())
    text = (ROOT / "benches" / "slat_inv_x1_transitions.sp").read_text()
    (tmp_path / "benches" / "slat_inv_x1_transitions.sp").write_text(text.replace("Cy y 0 5f", "Cy y 0 4f"))
    assert bench.main(["--check", "--root", str(tmp_path), "slat_inv_x1"]) == 1


def test_missing_bench_is_found(tmp_path):
    for folder in ("cells", "benches"):
        (tmp_path / folder).mkdir()
    (tmp_path / "cells" / "slat_inv_x1.cdl").write_text((ROOT / "cells" / "slat_inv_x1.cdl").read_text())
    assert bench.main(["--check", "--root", str(tmp_path), "slat_inv_x1"]) == 1


def test_cell_outside_the_table_fails():
    assert bench.main(["--check", "slat_none"]) == 1


def test_outputs_unlike_the_table_fail(tmp_path):
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "slat_inv_x1.cdl").read_text().replace("Y", "Z")
    (tmp_path / "cells" / "slat_inv_x1.cdl").write_text(text)
    with pytest.raises(bench.BenchError, match="outputs"):
        bench.render("slat_inv_x1", tmp_path)


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "slat_inv_x1.cdl").write_text(".SUBCKT slat_inv_x1 A Y VDD VSS\nMN0 Y A\n.ENDS\n")
    with pytest.raises(NetlistError):
        bench.render("slat_inv_x1", tmp_path)


def test_sequence_holds_every_ordered_pair_once():
    vectors = bench.sequence(8)
    pairs = list(zip(vectors, vectors[1:]))
    assert len(vectors) == 57 and vectors[0] == vectors[-1] == 0
    assert sorted(pairs) == [(a, b) for a in range(8) for b in range(8) if a != b]


# SECOND CALCULATION
# The GDI adder's bench from its schematic at the typical corner, run by ngspice for its measures and for a raw file,
# and its swing and worst delay recomputed with numpy from the waveforms and the adder's truth table.

def schematic(name):
    """The CDL with each MOSFET called as the kit's subcircuit."""
    return re.sub(r"(?m)^M", "XM", (ROOT / "cells" / f"{name}.cdl").read_text())


@pytest.fixture(scope="module")
def gdi_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gdi_bench")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = sorted((kit / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI model under {kit}"
    characterise.spiceinit(folder, os.environ["PDK_ROOT"])
    title, _, body = (ROOT / "benches" / "slat_fa_gdi_x1_transitions.sp").read_text().partition("\n")
    body = body.replace("\n.end\n", "\n")
    deck = (f"{title}\n.lib {kit}/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd={VDD}\n"
            f"{schematic('slat_inv_x1')}{schematic('slat_fa_gdi_x1')}{body}.end\n")
    (folder / "run.sp").write_text(deck)
    # ngspice measures nothing in batch mode when it writes a raw file, so the deck runs twice.
    logs = []
    for options in ([], ["-r", "run.raw"]):
        done = subprocess.run(["ngspice", "-b", *options, "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        logs.append(done.stdout)
    measures = {name: float(value) for name, value in MEASURE.findall(logs[0])}
    return measures, read_raw(folder / "run.raw")


def adder(a, b, ci):
    s, co = a ^ b ^ ci, int(a + b + ci >= 2)
    return {"s": s, "co": co, "xdut.x": a ^ b, "xdut.s_n": 1 - s, "xdut.co_n": 1 - co}


def vectors_and_windows(waves, period):
    time = waves["time"]
    count = round(time[-1] / period)
    windows = [((k + 1) * period - 100e-12, (k + 1) * period - 50e-12) for k in range(count)]
    bits = []
    for name in ("a_in", "b_in", "ci_in"):
        levels = window_extremes(time, voltage(waves, name), windows)
        bits.append([int(low > VDD / 2) for low, _ in levels])
    return list(zip(*bits)), windows


def test_gdi_swing_against_numpy(gdi_run):
    measures, waves = gdi_run
    vectors, windows = vectors_and_windows(waves, 5e-9)
    assert len(vectors) == 57 and vectors[0] == vectors[-1] == (0, 0, 0)
    time = waves["time"]
    swings = {}
    for node in ("s", "co", "xdut.x", "xdut.s_n", "xdut.co_n"):
        extremes = window_extremes(time, voltage(waves, node), windows)
        swings[node] = swing(extremes, [adder(*v)[node] for v in vectors]) / VDD
    swing_out = min(swings["s"], swings["co"])
    swing_gdi = min(swings["xdut.x"], swings["xdut.s_n"], swings["xdut.co_n"])
    assert measures["swing_out"] == pytest.approx(swing_out, abs=1e-3)
    assert measures["swing_gdi"] == pytest.approx(swing_gdi, abs=1e-3)
    assert swing_gdi < 0.5 < 0.95 < swing_out


def test_gdi_worst_delay_against_numpy(gdi_run):
    measures, waves = gdi_run
    period = 5e-9
    vectors, _ = vectors_and_windows(waves, period)
    time = waves["time"]
    delays = []
    for k in range(1, len(vectors)):
        before, after = vectors[k - 1], vectors[k]
        for output in ("s", "co"):
            new = adder(*after)[output]
            if new == adder(*before)[output]:
                continue
            arrival = crossing(time, voltage(waves, output), VDD / 2, k * period, bool(new))
            for pin, old_bit, new_bit in zip(("a", "b", "ci"), before, after):
                if old_bit != new_bit:
                    start = crossing(time, voltage(waves, pin), VDD / 2, k * period, bool(new_bit))
                    delays.append((arrival - start, (k, pin, output)))
    worst, where = worst_delay(delays)
    assert measures["delay_worst"] == pytest.approx(worst, abs=1e-12)
    assert measures[f"d{where[0]}_{where[1]}_{where[2]}"] == pytest.approx(worst, abs=1e-12)
    assert len([d for d in measures if re.fullmatch(r"d\d+_\w+_\w+", d)]) == len(delays)
    assert 50e-12 < worst < 5e-9 and np.isfinite(worst)


def test_gdi_changing_outputs_cross_once_a_vector(gdi_run):
    """The delays take an output's first crossing after the edge, which is its only one in the vector. An
    output that keeps its level may still glitch across VDD/2 (S does where two inputs change)."""
    _, waves = gdi_run
    period = 5e-9
    vectors, _ = vectors_and_windows(waves, period)
    time = waves["time"]
    for output in ("s", "co"):
        above = voltage(waves, output) > VDD / 2
        for k in range(1, len(vectors)):
            inside = (time >= k * period) & (time < (k + 1) * period)
            crossings = np.count_nonzero(above[inside][1:] != above[inside][:-1])
            if adder(*vectors[k])[output] != adder(*vectors[k - 1])[output]:
                assert crossings == 1, (output, k, crossings)
            else:
                assert crossings % 2 == 0, (output, k, crossings)
