import re
import shutil
import subprocess
from pathlib import Path

import pytest

from slat import liberty, verilog
from slat.characterise import LOADS, POINT, SLEWS

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "views"
TYPICAL = ROOT / "lib" / "slat_typ_1p20V_25C.lib"
ADDER = ROOT / "verilog" / "slat_fa_mirror_x1.v"

# The datasheet's point, in the Liberty units ns and pF
SLEW = SLEWS[POINT[0]] * 1e9
LOAD = LOADS[POINT[1]] * 1e12


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def _run(command, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# VERILOG CONDITIONS

def test_specify_conditions_are_the_sdf_conditions():
    library = liberty.read(TYPICAL)
    cell = library.get_group("cell", "slat_fa_mirror_x1")
    conditions = [liberty.attribute(group, "sdf_cond") for pin in cell.get_groups("pin")
                  for group in pin.get_groups("timing") if group["when"] is not None]
    paths = [path["when"] for path in verilog.paths(library, cell) if path["when"]]
    assert paths == conditions and "B == 1'b1 && CI == 1'b0" in paths
    assert "if (B == 1'b1 && CI == 1'b0) (A -=> S)" in verilog.render("slat_fa_mirror_x1", library, "lib")


def test_arc_with_a_when_and_no_sdf_cond_fails(tmp_path):
    text = (CASES / "conventions.lib").read_text()
    cut = text.replace("        sdf_cond : \"A1 == 1'b0 && S == 1'b0\";\n", "")
    assert cut != text
    (tmp_path / "cut.lib").write_text(cut)
    library = liberty.read(tmp_path / "cut.lib")
    with pytest.raises(liberty.LibertyError, match="no sdf_cond"):
        verilog.paths(library, library.get_group("cell", "slat_mux2_gdi_x1"))


# SIMULATORS AND TIMING

@pytest.mark.parametrize("path", sorted((ROOT / "verilog").glob("*.v")), ids=lambda path: path.name)
def test_models_lint_clean_in_verilator(path, tmp_path):
    code, log = _run([_tool("verilator"), "--lint-only", str(path)], tmp_path)
    assert code == 0 and "%Warning" not in log and "%Error" not in log, log


def _sta(tmp_path, netlist, top, commands):
    script = tmp_path / f"{top}.tcl"
    script.write_text("\n".join([f"read_liberty {TYPICAL}", f"read_verilog {netlist}", f"link_design {top}",
                                 f"set_input_transition {SLEW:g} [all_inputs]", f"set_load {LOAD:g} [all_outputs]",
                                 *commands]) + "\n")
    code, log = _run([_tool("sta"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], tmp_path)
    assert code == 0 and not re.search(r"^(Error|Warning)", log, re.MULTILINE), log
    return log


def _arrivals(log):
    """The data arrival times of the reports in a log, in ns."""
    found = [float(value) for value in re.findall(r"^\s*(\S+)\s+data arrival time$", log, re.MULTILINE)]
    if len(found) != log.count("Startpoint:"):
        pytest.fail(f"cannot read every arrival time of\n{log}")
    return found


def test_icarus_with_opensta_sdf_gives_opensta_delay(tmp_path):
    sdf = tmp_path / "chain.sdf"
    log = _sta(tmp_path, CASES / "chain.v", "chain", [
        f"write_sdf -digits 4 -no_timestamp -no_version {sdf}",
        "report_checks -unconstrained -from [get_ports {a[0]}] -rise_to [get_ports co] -digits 4",
        "report_checks -unconstrained -from [get_ports {a[0]}] -fall_to [get_ports co] -digits 4"])
    expected = _arrivals(log)
    assert len(expected) == 2

    # OpenSTA writes min::max with no typical value, which Icarus reads only under -Tmin or -Tmax
    binary = tmp_path / "chain.vvp"
    code, log = _run([_tool("iverilog"), "-gspecify", "-ginterconnect", "-Tmax", "-o", str(binary),
                      str(CASES / "chain_tb.v"), str(CASES / "chain.v"), str(ADDER)], tmp_path)
    assert code == 0 and not log, log
    code, log = _run([_tool("vvp"), "-n", str(binary), f"+sdf={sdf}", "-sdf-warn"], tmp_path)
    assert code == 0, log
    delays = [float(value) for value in re.findall(r"^(?:RISE|FALL) (\S+)$", log, re.MULTILINE)]
    assert len(delays) == 2, log
    for delay, figure in zip(delays, expected):
        assert abs(delay - figure) <= 0.02 * figure, (delays, expected)

    # Icarus drops every COND entry and says nothing else: no path is left unmatched and no value refused
    others = [line for line in log.splitlines() if not re.match(r"(RISE|FALL) |.*\$finish called", line)]
    dropped = [line for line in others if re.fullmatch(r"SDF WARNING: \S+:\d+: COND not supported\.", line)]
    assert len(dropped) == sdf.read_text().count("(COND ") > 0
    assert others == dropped, others


def test_opensta_finds_the_overloaded_carry(tmp_path):
    library = liberty.read(TYPICAL)
    pin = library.get_group("cell", "slat_fa_mirror_x1").get_group("pin", "CO")
    limit = float(pin["max_capacitance"])
    rows = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \(VIOLATED\)$", re.MULTILINE)

    log = _sta(tmp_path, CASES / "fanout.v", "fanout", ["report_check_types -max_capacitance -violators -digits 4"])
    found = rows.findall(log)
    assert [row[0] for row in found] == ["bit0/CO"], log
    assert float(found[0][1]) == pytest.approx(limit, abs=1e-4) and float(found[0][2]) > limit

    log = _sta(tmp_path, CASES / "chain.v", "chain", ["report_check_types -max_capacitance -violators -digits 4"])
    assert "max capacitance" not in log and not rows.findall(log), log


@pytest.mark.xfail(strict=True, reason="slat-miss:views:yosys_abc: yosys-abc stops in &nf on a library with no "
                                       "buffer and no two-input gate")
def test_yosys_maps_an_adder_onto_the_library(tmp_path):
    script = (f"read_verilog {CASES / 'add4.v'}; synth -top add4; abc -liberty {TYPICAL}; opt_clean; "
              f"tee -q -o stat.txt stat -liberty {TYPICAL}")
    code, log = _run([_tool("yosys"), "-q", "-p", script], tmp_path)
    assert code == 0, log
    stat = (tmp_path / "stat.txt").read_text()
    assert "slat_" in stat and "$_" not in stat, stat
