import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from slat import datasheet, liberty
from slat.characterise import CORNERS, LOADS, POINT, SLEWS
from slat.datasheet import DatasheetError

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"
TYP, SLOW = CORNERS


def _libraries(folder=ROOT / "lib"):
    return {name: liberty.read(folder / f"slat_{name}.lib") for name in CORNERS}


def _groups(libraries, cell):
    return {name: liberty.subgroup(library, "cell", cell) for name, library in libraries.items()}


def _cut(text, cell, pattern):
    """The Liberty text without the first group or line that matches pattern after cell's header."""
    start = text.index(f"cell ({cell})")
    found = re.compile(pattern, re.DOTALL | re.MULTILINE).search(text, start)
    assert found, pattern
    return text[:found.start()] + text[found.end():]


def _copy(tmp_path, change=None, corner=TYP):
    folder = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", folder)
    if change:
        path = folder / f"slat_{corner}.lib"
        path.write_text(change(path.read_text()))
    return folder


def _main(tmp_path, lib, cells=("slat_inv_x1",)):
    return datasheet.main([*cells, "--lib", str(lib), "--results", str(BUILD / "characterise"),
                           "--netlists", str(BUILD / "extracted"), "--out", str(tmp_path / "out"),
                           "--inputs", "cells/slat_inv_x1.cdl", "slat/characterise.py"])


# WHOLE PAGES

def test_page_links_its_plots_and_gives_energy(tmp_path):
    assert _main(tmp_path, ROOT / "lib") == 0
    page = tmp_path / "out" / "slat_inv_x1.md"
    text = page.read_text()
    assert "(slat_inv_x1_A_Y_load.svg)" in text and "(slat_inv_x1_A_Y_slew.svg)" in text
    assert datasheet.missing_links(page) == []
    for name in ("slat_inv_x1_A_Y_load.svg", "slat_inv_x1_A_Y_slew.svg"):
        lines = (tmp_path / "out" / name).read_text().splitlines()
        assert lines[0].startswith("<?xml")
        assert lines[1] == "<!-- Written by python -m slat.datasheet from the Liberty files; do not edit. -->"
    for heading in ("## Corners", "## Energy", "## Limits"):
        assert heading in text


def test_page_whose_plot_is_not_written_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "write_svg", lambda drawing, path: None)
    assert _main(tmp_path, ROOT / "lib") == 1
    assert "slat_inv_x1_A_Y_load.svg" in capsys.readouterr().err


@pytest.mark.parametrize("table", ["rise_power", "cell_fall"])
def test_page_of_a_cell_without_a_table_fails(tmp_path, capsys, table):
    lib = _copy(tmp_path, lambda text: _cut(text, "slat_inv_x1", rf"^( *){table} \(.*?\n\1\}}\n"))
    assert _main(tmp_path, lib) == 1
    assert f"has no {table}" in capsys.readouterr().err


def test_missing_or_garbled_liberty_fails(tmp_path, capsys):
    lib = _copy(tmp_path)
    (lib / f"slat_{SLOW}.lib").unlink()
    assert _main(tmp_path, lib) == 1
    assert "no such file" in capsys.readouterr().err
    (lib / f"slat_{SLOW}.lib").write_text("library (slat_slow) { cell (slat_inv_x1) { area : ; }\n")
    assert _main(tmp_path, lib) == 1


# LINKS

def _pages(folder):
    return sorted(folder.glob("*.md"))


def test_committed_pages_link_only_files_beside_them():
    folder = ROOT / "doc" / "datasheets"
    assert _pages(folder)
    for page in _pages(folder):
        assert datasheet.missing_links(page) == [], page.name
    linked = {target for page in _pages(folder) for target in datasheet.LINK.findall(page.read_text())}
    assert {path.name for path in folder.glob("*.svg")} <= linked


def test_copy_of_the_pages_without_one_plot_fails(tmp_path):
    copy = tmp_path / "datasheets"
    shutil.copytree(BUILD / "datasheets", copy, ignore=shutil.ignore_patterns("runs"))
    plot = copy / "slat_inv_x1_A_Y_slew.svg"
    assert f"({plot.name})" in (copy / "slat_inv_x1.md").read_text()
    assert datasheet.missing_links(copy / "slat_inv_x1.md") == []
    plot.unlink()
    assert datasheet.missing_links(copy / "slat_inv_x1.md") == [plot.name]
    with pytest.raises(DatasheetError, match="no such page"):
        datasheet.missing_links(copy / "slat_none.md")


# PLOTS

def _figure(libraries, cell, related, output, against):
    groups = _groups(libraries, cell)
    arcs = {name: {(pin, out): group for pin, out, group in datasheet.output_arcs(group)} for name, group in groups.items()}
    return datasheet.figure(cell, {name: (libraries[name], arcs[name][related, output]) for name in groups},
                            related, output, against), arcs


def _line(drawing, edge, label):
    axes = {axes.get_title().split()[-1]: axes for axes in drawing.axes}[edge]
    return next(line for line in axes.lines if line.get_label() == label)


def test_plotted_point_is_the_liberty_entry():
    libraries = _libraries()
    drawing, arcs = _figure(libraries, "slat_mux2_gdi_x1", "S", "Y", "load")
    group = arcs[SLOW]["S", "Y"]
    assert group["when"] is None
    line = _line(drawing, "fall", f"slew {SLEWS[-1] * 1e12:g} ps, {SLOW}")
    assert line.get_xdata()[3] == pytest.approx(LOADS[3] * 1e15)
    assert line.get_ydata()[3] == pytest.approx(1e3 * liberty.entry(libraries[SLOW], group, "cell_fall", (4, 3), SLEWS, LOADS))

    drawing, arcs = _figure(libraries, "slat_inv_x1", "A", "Y", "slew")
    line = _line(drawing, "rise", f"load {LOADS[POINT[1]] * 1e15:g} fF, {TYP}")
    assert line.get_xdata()[0] == pytest.approx(SLEWS[0] * 1e12)
    assert line.get_ydata()[0] == pytest.approx(
        1e3 * liberty.entry(libraries[TYP], arcs[TYP]["A", "Y"], "cell_rise", (0, POINT[1]), SLEWS, LOADS))


def test_plot_is_written_the_same_twice_without_glyphs(tmp_path):
    libraries = _libraries()
    for name in ("first.svg", "second.svg"):
        drawing, _ = _figure(libraries, "slat_inv_x1", "A", "Y", "load")
        datasheet.write_svg(drawing, tmp_path / name)
    text = (tmp_path / "first.svg").read_text()
    assert text == (tmp_path / "second.svg").read_text()
    assert "<text" in text and 'id="DejaVuSans-' not in text


def test_plot_font_from_the_system_fails(monkeypatch):
    monkeypatch.setattr(datasheet.font_manager, "findfont", lambda *args, **kwargs: "/usr/share/fonts/DejaVuSans.ttf")
    with pytest.raises(DatasheetError, match="not to matplotlib's copy"):
        datasheet._check_font()


def test_arc_with_two_groups_without_when_fails():
    libraries = _libraries()
    source = (ROOT / "lib" / f"slat_{TYP}.lib").read_text()
    text = _cut(source, "slat_mux2_gdi_x1", r'^ *when : "!A1 & !S";\n')
    with pytest.raises(DatasheetError, match="2 timing groups without when"):
        datasheet.output_arcs(liberty.subgroup(parse_liberty(text), "cell", "slat_mux2_gdi_x1"))
    assert len(datasheet.output_arcs(_groups(libraries, "slat_mux2_gdi_x1")[TYP])) == 3


# ENERGY, LIMITS AND CORNERS

def test_energy_at_the_point_is_the_liberty_entry():
    libraries = _libraries()
    groups = _groups(libraries, "slat_mux2_gdi_x1")
    rows = {row[:3]: row[3] for row in datasheet.energy("slat_mux2_gdi_x1", libraries, groups)}
    power = next(group for group in liberty.subgroup(groups[SLOW], "pin", "Y").get_groups("internal_power")
                 if group["related_pin"] == "S" and str(group["when"]).strip('"') == "A0 & !A1")
    assert rows["Y", "S", "A0 & !A1"][3] == pytest.approx(1e3 * liberty.entry(libraries[SLOW], power, "fall_power", POINT, SLEWS, LOADS))
    assert len(rows) == 6 and all(len(values) == 4 for values in rows.values())


def test_input_energy_at_the_slew_is_the_liberty_value():
    libraries = _libraries()
    rows = {row[:2]: row[2] for row in datasheet.input_energy("slat_mux2_gdi_x1", libraries,
                                                               _groups(libraries, "slat_mux2_gdi_x1"))}
    text = (ROOT / "lib" / f"slat_{TYP}.lib").read_text()
    cell = text[text.index("cell (slat_mux2_gdi_x1)"):]
    found = re.search(r'pin \(A0\) \{.*?when : "A1 & S";.*?fall_power \(energy_5\) \{\s*values \("([^"]*)"\)', cell, re.DOTALL)
    assert rows["A0", "A1 & S"][1] == pytest.approx(1e3 * float(found[1].split(",")[POINT[0]]))
    assert len(rows) == 6 and all(len(values) == 4 for values in rows.values())
    assert datasheet.input_energy("slat_inv_x1", libraries, _groups(libraries, "slat_inv_x1")) == []


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r'(rise_power \(energy_5\) \{\s*values \("[^",]*),[^",]*', r"\1", text, count=1), "not the characteriser's"),
    (lambda text: re.sub(r"rise_power \(energy_5\) \{[^}]*\}\n", "", text, count=1), "has no rise_power")])
def test_input_energy_of_a_short_or_missing_table_fails(change, message):
    text = (ROOT / "lib" / f"slat_{TYP}.lib").read_text()
    start = text.index("cell (slat_mux2_gdi_x1)")
    changed = text[:start] + change(text[start:])
    assert changed != text
    libraries = {TYP: parse_liberty(changed)}
    with pytest.raises(liberty.LibertyError, match=message):
        datasheet.input_energy("slat_mux2_gdi_x1", libraries, _groups(libraries, "slat_mux2_gdi_x1"))


def test_output_arc_without_internal_power_fails(tmp_path):
    text = (ROOT / "lib" / f"slat_{TYP}.lib").read_text()
    cut = _cut(text, "slat_inv_x1", r"^( *)internal_power \(\) \{\n *related_pin : \"A\";.*?\n\1\}\n")
    libraries = {TYP: parse_liberty(cut)}
    with pytest.raises(DatasheetError, match="A to Y has no internal_power"):
        datasheet.energy("slat_inv_x1", libraries, _groups(libraries, "slat_inv_x1"))


def test_limits_read_the_output_and_fail_without_max_capacitance():
    libraries = _libraries()
    defaults, rows = datasheet.limits("slat_inv_x1", libraries, _groups(libraries, "slat_inv_x1"))
    assert defaults == [f"{SLEWS[-1] * 1e12:g}"] * 2
    assert rows == [{"pin": "Y", "capacitance": f"{LOADS[-1] * 1e15:g} / {LOADS[-1] * 1e15:g}", "transition": "default"}]
    text = _cut((ROOT / "lib" / f"slat_{TYP}.lib").read_text(), "slat_inv_x1", r"^ *max_capacitance : [^;]*;\n")
    libraries[TYP] = parse_liberty(text)
    with pytest.raises(DatasheetError, match=f"output Y has no max_capacitance in slat_{TYP}.lib"):
        datasheet.limits("slat_inv_x1", libraries, _groups(libraries, "slat_inv_x1"))


def test_operating_conditions_of_another_corner_fail():
    libraries = _libraries()
    rows = datasheet.operating_conditions(libraries)
    assert [(row["voltage"], row["temperature"], row["section"]) for row in rows] == [
        (f"{CORNERS[name].vdd:g}", f"{CORNERS[name].temp:g}", CORNERS[name].section) for name in CORNERS]
    text = (ROOT / "lib" / f"slat_{SLOW}.lib").read_text().replace("    voltage : 1.08;", "    voltage : 1.2;", 1)
    libraries[SLOW] = parse_liberty(text)
    with pytest.raises(DatasheetError, match="not those of the corner"):
        datasheet.operating_conditions(libraries)


# RUN COMMIT

def _git(folder, *words):
    subprocess.run(["git", "-C", str(folder), "-c", "user.name=slat", "-c", "user.email=slat@localhost", *words],
                   check=True, capture_output=True)


def _repository(tmp_path):
    folder = tmp_path / "repository"
    (folder / "cells").mkdir(parents=True)
    _git(folder, "init", "-q")
    (folder / "cells" / "slat_inv_x1.cdl").write_text("first\n")
    _git(folder, "add", "-A")
    _git(folder, "commit", "-q", "-m", "netlist")
    (folder / "README.md").write_text("notes\n")
    _git(folder, "add", "-A")
    _git(folder, "commit", "-q", "-m", "notes")
    return folder


def _head(folder, *words):
    return subprocess.run(["git", "-C", str(folder), "log", "-1", "--format=%H", *words], check=True,
                          capture_output=True, text=True).stdout.strip()


def test_run_commit_is_the_last_that_changed_the_inputs(tmp_path):
    folder = _repository(tmp_path)
    commit, changed = datasheet.run_commit(["cells/slat_inv_x1.cdl"], folder)
    assert commit == _head(folder, "--", "cells")[:7] and commit != _head(folder)[:7]
    assert changed == []
    (folder / "cells" / "slat_inv_x1.cdl").write_text("second\n")
    (folder / "README.md").write_text("more notes\n")
    assert datasheet.run_commit(["cells/slat_inv_x1.cdl"], folder) == (commit, ["cells/slat_inv_x1.cdl"])


def test_run_commit_fails_outside_git_in_a_shallow_clone_and_without_inputs(tmp_path, monkeypatch):
    folder = _repository(tmp_path)
    with pytest.raises(DatasheetError, match="no characterisation inputs"):
        datasheet.run_commit([], folder)
    with pytest.raises(DatasheetError, match="no commit holds"):
        datasheet.run_commit(["cells/slat_none.cdl"], folder)
    shallow = tmp_path / "shallow"
    subprocess.run(["git", "clone", "-q", "--depth", "1", f"file://{folder}", str(shallow)], check=True, capture_output=True)
    with pytest.raises(DatasheetError, match="shallow clone"):
        datasheet.run_commit(["cells/slat_inv_x1.cdl"], shallow)
    plain = tmp_path / "plain"
    plain.mkdir()
    with pytest.raises(DatasheetError, match="not a git repository"):
        datasheet.run_commit(["cells/slat_inv_x1.cdl"], plain)
    monkeypatch.setenv("PATH", str(plain))
    with pytest.raises(DatasheetError, match="git is not on PATH"):
        datasheet.run_commit(["cells/slat_inv_x1.cdl"], folder)
