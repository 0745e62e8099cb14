import re
from pathlib import Path

import pytest

from slat import characterise, liberty

ROOT = Path(__file__).parent.parent
FIXTURE = ROOT / "tests" / "cases" / "views" / "conventions.lib"


def _faults(tmp_path, text):
    (tmp_path / "case.lib").write_text(text)
    return liberty.check(tmp_path / "case.lib")


def _edit(old, new, count=1):
    text = FIXTURE.read_text()
    assert text.count(old) == count, old
    return text.replace(old, new)


def test_fixture_keeps_the_conventions():
    assert liberty.check(FIXTURE) == []


@pytest.mark.parametrize("name", liberty.DEFAULTS)
def test_missing_default_fails(tmp_path, name):
    text = re.sub(rf"^  {name} : .*\n", "", FIXTURE.read_text(), flags=re.MULTILINE)
    assert _faults(tmp_path, text) == [f"the library has no {name}"]


def test_default_that_is_no_number_fails(tmp_path):
    text = _edit("default_max_fanout : 8;", "default_max_fanout : eight;")
    assert _faults(tmp_path, text) == ["the library's default_max_fanout is eight, not a number"]


def test_tie_output_without_a_limit_fails(tmp_path):
    text = _edit('      function : "1";\n      max_capacitance : 0.01;\n', '      function : "1";\n')
    assert _faults(tmp_path, text) == ["slat_tie HI has no max_capacitance"]


@pytest.mark.parametrize("limit, passes", [("0.01", True), ("0.0100001", False)])
def test_limit_of_an_output_with_a_table(tmp_path, limit, passes):
    text = _edit('function : "!A";\n      max_capacitance : 0.01;', f'function : "!A";\n      max_capacitance : {limit};')
    expected = [] if passes else [f"slat_inv_x1 Y: max_capacitance {float(limit):g} lies past its tables' last load index 0.01"]
    assert _faults(tmp_path, text) == expected


@pytest.mark.parametrize("limit, passes", [("0.01", True), ("0.0100001", False)])
def test_limit_of_the_tie_is_judged_by_the_library_index(tmp_path, limit, passes):
    text = _edit('function : "0";\n      max_capacitance : 0.01;', f'function : "0";\n      max_capacitance : {limit};')
    expected = [] if passes else [f"slat_tie LO: max_capacitance {float(limit):g} lies past the library's last load index 0.01"]
    assert _faults(tmp_path, text) == expected


@pytest.mark.parametrize("first", [0, 1])
def test_limit_is_judged_by_the_least_last_index_of_the_tables(tmp_path, first):
    # One arc of the mux's Y gets a table whose load index ends at 5 fF, first the conditional one and then the other
    tables = ['values ("0.10, 0.15", "0.12, 0.18");', 'values ("0.11, 0.16", "0.13, 0.19");']
    text = _edit(tables[first], f'index_2 ("0.001, 0.005");\n          {tables[first]}')
    assert _faults(tmp_path, text) == ["slat_mux2_gdi_x1 Y: max_capacitance 0.01 lies past its tables' last load index 0.005"]


@pytest.mark.parametrize("before", [True, False])
def test_library_index_is_the_least_over_the_delay_templates(tmp_path, before):
    # A second delay template whose load index ends at 5 fF, before the fixture's and after it
    extra = ('  lu_table_template (delay_short) {\n    variable_1 : input_net_transition;\n'
             '    variable_2 : total_output_net_capacitance;\n    index_1 ("0.05, 0.2");\n    index_2 ("0.001, 0.005");\n  }\n')
    anchor = "  lu_table_template (delay_2x2) {\n" if before else "  power_lut_template (energy_2x2) {\n"
    text = _edit(anchor, extra + anchor)
    faults = _faults(tmp_path, text)
    assert faults == [f"slat_tie {pin}: max_capacitance 0.01 lies past the library's last load index 0.005" for pin in ("HI", "LO")]


@pytest.mark.parametrize("cell", ["slat_tap", "slat_fill1"])
def test_tap_or_filler_without_dont_use_fails(tmp_path, cell):
    text = FIXTURE.read_text()
    start = text.index(f"cell ({cell})")
    text = text[:start] + text[start:].replace("    dont_use : true;\n", "", 1)
    assert _faults(tmp_path, text) == [f"{cell} drives no output and is not dont_use : true"]


def test_cell_without_a_footprint_fails(tmp_path):
    text = _edit('    cell_footprint : "tie";\n', "")
    assert _faults(tmp_path, text) == ["slat_tie has no cell_footprint"]


def test_when_on_an_arc_of_a_one_input_cell_fails(tmp_path):
    text = _edit('related_pin : "A";\n        timing_sense', 'related_pin : "A";\n        when : "1";\n        timing_sense')
    assert _faults(tmp_path, text) == ['slat_inv_x1 Y: timing with when "1", in a cell of one input']


def test_when_on_a_power_group_of_a_one_input_cell_fails(tmp_path):
    text = _edit('related_pin : "A";\n        rise_power', 'related_pin : "A";\n        when : "1";\n        rise_power')
    assert _faults(tmp_path, text) == ['slat_inv_x1 Y: internal_power with when "1", in a cell of one input']


def test_garbled_or_missing_library_fails(tmp_path):
    (tmp_path / "garbled.lib").write_text(FIXTURE.read_text()[:-40])
    with pytest.raises(liberty.LibertyError):
        liberty.check(tmp_path / "garbled.lib")
    with pytest.raises(liberty.LibertyError, match="no such file"):
        liberty.check(tmp_path / "none.lib")


def test_garbled_load_index_fails(tmp_path):
    text = _edit('    index_2 ("0.001, 0.01");\n  }\n  power_lut_template', '    index_2 ("0.001, ten");\n  }\n  power_lut_template')
    faults = _faults(tmp_path, text)
    assert "the library's templates: lu_table_template: cannot read index_2" in faults
    assert "slat_tie HI: no table or template gives a load index for max_capacitance" in faults


def test_table_without_its_template_fails(tmp_path):
    text = _edit("cell_rise (delay_2x2) {\n          values (\"0.02", "cell_rise (delay_9x9) {\n          values (\"0.02")
    assert _faults(tmp_path, text) == ["slat_inv_x1 Y: cell_rise has no templates of its name in the library"]


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("*.lib")), ids=lambda path: path.name)
def test_committed_libraries_keep_the_conventions(path):
    assert liberty.check(path) == []


def test_every_cell_has_a_footprint():
    assert sorted(liberty.FOOTPRINTS) == sorted(liberty.FUNCTIONS)
    assert liberty.footprint("slat_fa_gdi_x1") == liberty.footprint("slat_fa_mirror_x1") == "fa"
    with pytest.raises(liberty.LibertyError, match="no footprint"):
        liberty.footprint("slat_none")


def test_characteriser_fails_on_a_file_that_breaks_a_convention(monkeypatch, tmp_path):
    broken = _edit('    cell_footprint : "tie";\n', "")

    def write(corner, cells, results, folder, *args):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"slat_{corner.name}.lib").write_text(broken)
        return folder / f"slat_{corner.name}.lib"

    monkeypatch.setattr(characterise, "characterise", lambda *args: {"typ_1p20V_25C": {}})
    monkeypatch.setattr(liberty, "write", write)
    assert characterise.main(["typ_1p20V_25C", "--cells", "slat_tie", "--lib", str(tmp_path)]) == 1
    monkeypatch.setattr(liberty, "write", lambda corner, cells, results, folder, *args: FIXTURE)
    assert characterise.main(["typ_1p20V_25C", "--cells", "slat_tie", "--lib", str(tmp_path)]) == 0
