import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from slat import characterise, datasheet, liberty, verilog
from slat.characterise import CORNERS, CharacteriseError, Case
from slat.netlist import read_cdl

ROOT = Path(__file__).parent.parent
PDK = os.environ.get("PDK_ROOT", "")
TYP = CORNERS["typ_1p20V_25C"]
EXTRACTED = ROOT / "build" / "extracted"


def _netlists(tmp_path, text=None):
    folder = tmp_path / "extracted"
    folder.mkdir()
    source = (EXTRACTED / "slat_inv_x1.spice").read_text()
    (folder / "slat_inv_x1.spice").write_text(source if text is None else text)
    return folder


def _run(tmp_path, netlists, cells=("slat_inv_x1",)):
    return characterise.characterise(list(cells), [TYP], netlists, tmp_path / "out", PDK, 2)


# SIDE STATES

def test_slowest_takes_the_greater_entry_in_both_orders():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.5, 1.0]]
    assert liberty.slowest([first, second]) == [[2.0, 5.0], [3.5, 2.0]]
    assert liberty.slowest([second, first]) == [[2.0, 5.0], [3.5, 2.0]]


def test_slowest_refuses_unequal_shapes_and_nothing():
    with pytest.raises(liberty.LibertyError):
        liberty.slowest([[[1.0]], [[1.0, 2.0]]])
    with pytest.raises(liberty.LibertyError):
        liberty.slowest([])


def _state(side, sense, delay):
    grid = [[delay]]
    return {"kind": "arc", "pin": "S", "side": side, "senses": {"Y": sense},
            "delay": {"y_rise": grid, "y_fall": grid}, "slew": {"y_rise": grid, "y_fall": grid}}


@pytest.mark.parametrize("order", [1, -1])
def test_arc_over_all_side_states_is_the_slower(order):
    states = [_state({"A0": 0, "A1": 1}, "positive_unate", 0.3), _state({"A0": 1, "A1": 0}, "negative_unate", 0.1)][::order]
    groups = liberty.timing({str(k): case for k, case in enumerate(states)}, "Y")
    default = [group for group in groups if not group["when"]]
    assert len(groups) == 3 and len(default) == 1
    assert default[0]["sense"] == "non_unate"
    assert default[0]["tables"]["cell_rise"] == [[0.3]] and default[0]["tables"]["cell_fall"] == [[0.3]]


def test_arcs_follow_the_function():
    found = {(pin, tuple(side.items())): senses for pin, side, senses in liberty.cases("slat_mux2_gdi_x1", ["A0", "A1", "S"])}
    assert found["S", (("A0", 0), ("A1", 1))] == {"Y": "positive_unate"}
    assert found["S", (("A0", 1), ("A1", 0))] == {"Y": "negative_unate"}
    assert found["S", (("A0", 1), ("A1", 1))] == {}
    assert found["A0", (("A1", 0), ("S", 1))] == {}


def test_held_cases_are_the_side_inputs_that_reach_a_diffusion():
    circuit = read_cdl(ROOT / "cells" / "slat_mux2_gdi_x1.cdl")
    assert characterise.diffusion_inputs(circuit) == ["A0", "A1"]
    held = [case for case in characterise.plan("slat_mux2_gdi_x1", circuit) if case.held]
    assert {(case.pin, case.held) for case in held} == {("S", ("A0", "A1")), ("A0", ("A1",)), ("A1", ("A0",))}
    assert not [case for case in characterise.plan("slat_fa_mirror_x1", read_cdl(ROOT / "cells" / "slat_fa_mirror_x1.cdl"))
                if case.held]


# FAILURES

def test_failed_measure_stops_the_run(tmp_path):
    # Both gates on VSS: Y never falls, so the first delay measure fails
    text = (EXTRACTED / "slat_inv_x1.spice").read_text()
    stuck, count = re.subn(r"^(X\d+ Y) A ", r"\1 VSS ", text, flags=re.MULTILINE)
    assert count == 2
    with pytest.raises(CharacteriseError, match=r"slat_inv_x1, A, slew 10 ps, load 0.5 fF: .*d_y_rise.*failed"):
        _run(tmp_path, _netlists(tmp_path, stuck))


def test_garbled_extracted_netlist_fails(tmp_path):
    garbled = ".subckt slat_inv_x1 A Y VDD VSS\nX0 Y A VSS\n.ends slat_inv_x1\n"
    with pytest.raises(CharacteriseError, match="slat_inv_x1"):
        _run(tmp_path, _netlists(tmp_path, garbled))


def test_missing_netlist_fails(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        _run(tmp_path, folder)


def test_cell_without_a_function_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no function"):
        _run(tmp_path, _netlists(tmp_path), ("slat_none",))


# PARSER

def _case():
    return Case("slat_inv_x1", "arc", "A", {}, {"Y": "negative_unate"})


def _line(slew="1e-11", load="5e-16", **values):
    row = {"qdd_rise": -4e-15, "idd_rise": -3e-11, "qin_rise": -2e-15, "iin_rise": 0, "d_y_rise": 1.5e-11,
           "t_y_rise": 1e-11, "v_y_rise": 0.0, "qdd_fall": 3e-16, "idd_fall": -3e-11, "qin_fall": 2e-15,
           "iin_fall": 0, "d_y_fall": 1.3e-11, "t_y_fall": 8e-12, "v_y_fall": 1.2} | values
    return f"RESULT {slew} {load} " + " ".join(f"{name}={value}" for name, value in row.items())


def _measure(monkeypatch, tmp_path, lines):
    monkeypatch.setattr(characterise, "simulate", lambda case, text, folder: "\n".join(lines) + "\n")
    monkeypatch.setattr(characterise, "points", lambda case: ([1e-11], [5e-16, 2e-15]))
    return characterise.measure(_case(), TYP, read_cdl(ROOT / "cells" / "slat_inv_x1.cdl"), EXTRACTED, PDK, tmp_path)


def test_parser_reads_every_point(monkeypatch, tmp_path):
    found = _measure(monkeypatch, tmp_path, [_line(), _line(load="2e-15")])
    assert found["delay"]["y_rise"] == [[1.5e-11, 1.5e-11]]
    energy = -1.2 * (-4e-15 + 3e-11 * 3e-9)
    assert found["energy"]["rise"][0][0] == pytest.approx(energy)
    assert found["energy"]["fall"][0][0] == pytest.approx(-1.2 * (3e-16 + 3e-11 * 3e-9) - 5e-16 * 1.2 ** 2)


def test_parser_fails_on_a_missing_point(monkeypatch, tmp_path):
    with pytest.raises(CharacteriseError, match="load 2 fF: no result printed"):
        _measure(monkeypatch, tmp_path, [_line()])


def test_parser_fails_on_a_non_finite_value(monkeypatch, tmp_path):
    with pytest.raises(CharacteriseError, match="load 2 fF: d_y_fall is nan"):
        _measure(monkeypatch, tmp_path, [_line(), _line(load="2e-15", d_y_fall="nan")])


def test_parser_fails_on_a_missing_value(monkeypatch, tmp_path):
    with pytest.raises(CharacteriseError, match="no value of t_y_rise"):
        _measure(monkeypatch, tmp_path, [_line(), _line(load="2e-15").replace("t_y_rise=1e-11 ", "")])


def test_parser_fails_on_a_garbled_line(monkeypatch, tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        _measure(monkeypatch, tmp_path, [_line(), "RESULT 2e-15"])


def test_parser_fails_on_a_point_printed_twice(monkeypatch, tmp_path):
    with pytest.raises(CharacteriseError, match="printed twice"):
        _measure(monkeypatch, tmp_path, [_line(), _line(), _line(load="2e-15")])


def test_output_that_does_not_settle_fails(monkeypatch, tmp_path):
    # 2% of 1.2 V is 24 mV
    _measure(monkeypatch, tmp_path, [_line(), _line(load="2e-15", v_y_fall=1.2 - 0.023)])
    with pytest.raises(CharacteriseError, match="not within 2% of VDD"):
        _measure(monkeypatch, tmp_path, [_line(), _line(load="2e-15", v_y_fall=1.2 - 0.025)])


def test_complaint_after_the_last_point_fails(monkeypatch, tmp_path):
    with pytest.raises(CharacteriseError, match="after the last point"):
        _measure(monkeypatch, tmp_path, [_line(), _line(load="2e-15"), "Error: no such vector"])


# REUSE

def test_results_are_kept_until_the_netlist_changes(monkeypatch, tmp_path):
    netlists = _netlists(tmp_path)
    first = _run(tmp_path, netlists)

    def refuse(*args):
        raise AssertionError("simulated again")

    monkeypatch.setattr(characterise, "simulate", refuse)
    assert _run(tmp_path, netlists) == first
    (netlists / "slat_inv_x1.spice").write_text((netlists / "slat_inv_x1.spice").read_text() + "* changed\n")
    with pytest.raises(AssertionError, match="simulated again"):
        _run(tmp_path, netlists)


# VERILOG AND DATASHEETS

def test_verilog_delays_are_the_liberty_tables_at_the_point():
    library = liberty.read(ROOT / "lib" / "slat_typ_1p20V_25C.lib")
    cell = library.get_group("cell", "slat_inv_x1")
    arc = cell.get_group("pin", "Y").get_groups("timing")[0]
    table, _, _ = liberty.values(library, arc, "cell_rise")
    assert verilog.paths(library, cell)[0]["rise"] == f"{table[characterise.POINT]:.3f}"
    assert f"(A -=> Y) = ({table[characterise.POINT]:.3f}, " in (ROOT / "verilog" / "slat_inv_x1.v").read_text()


def test_verilog_writes_constants_and_fails_without_a_function(tmp_path):
    library = liberty.read(ROOT / "lib" / "slat_typ_1p20V_25C.lib")
    text = verilog.render("slat_tie", library, "lib")
    assert "assign HI = 1'b1;" in text and "assign LO = 1'b0;" in text
    source = (ROOT / "lib" / "slat_typ_1p20V_25C.lib").read_text().replace('function : "!A";', "")
    (tmp_path / "cut.lib").write_text(source)
    with pytest.raises(liberty.LibertyError, match="no function"):
        verilog.render("slat_inv_x1", liberty.read(tmp_path / "cut.lib"), "cut.lib")


def test_unreadable_liberty_fails(tmp_path):
    (tmp_path / "bad.lib").write_text("library (x) { cell (y) { area : ; }\n")
    with pytest.raises(liberty.LibertyError):
        liberty.read(tmp_path / "bad.lib")
    with pytest.raises(liberty.LibertyError, match="no such file"):
        liberty.read(tmp_path / "none.lib")


def test_datasheet_fails_without_results(tmp_path, capsys):
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    assert datasheet.main(["slat_inv_x1", "--lib", str(tmp_path / "lib"), "--results", str(tmp_path / "none"),
                           "--out", str(tmp_path / "out"), "--inputs", "cells/slat_inv_x1.cdl"]) == 1
    assert "no characterisation results" in capsys.readouterr().err


def test_function_reader():
    assert [liberty.evaluate("(!S&A0)|(S&A1)", {"S": s, "A0": 1, "A1": 0}) for s in (0, 1)] == [1, 0]
    assert liberty.evaluate("A^B^CI", {"A": 1, "B": 1, "CI": 1}) == 1
    with pytest.raises(liberty.LibertyError):
        liberty.evaluate("A+B", {"A": 1, "B": 0})
    with pytest.raises(liberty.LibertyError):
        liberty.evaluate("A&C", {"A": 1})
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.evaluate("A&", {"A": 1})
    assert np.array_equal(np.array(liberty.slowest([[[1.0]]])), [[1.0]])
