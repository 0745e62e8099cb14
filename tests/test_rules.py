import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb
import pytest

from slat.tech import ROOT, TechError, load_rules, load_template

CASES = ROOT / "tests" / "cases" / "rules"
KIT_JSON = "rule_decks/sg13g2_tech_default.json"


@pytest.fixture(scope="module")
def drc_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    assert (path / KIT_JSON).is_file(), f"{path / KIT_JSON} not found"
    return path


# COMPARISON WITH THE KIT

def _number_after_equals(line):
    match = re.match(r"\s*(\d+(?:\.\d+)?)", line.rsplit("=", 1)[1]) if "=" in line else None
    return float(match.group(1)) if match else None


def _deck_value(name, row, text):
    lines = [line for line in text.splitlines() if row["line"] in line]
    if len(lines) != 1:
        return None, f"{name}: line found {len(lines)} times in {row['deck']}"
    value = _number_after_equals(lines[0])
    if value is None:
        return None, f"{name}: no number after the last = in {lines[0].strip()!r}"
    return value, None


def kit_faults(rules, drc_dir):
    """Rows whose value, key, line or deck file disagree with the kit."""
    kit = json.loads((drc_dir / KIT_JSON).read_text())["drc_rules"]
    faults = []
    for name, row in rules.rows.items():
        deck = drc_dir / row["deck"]
        if not deck.is_file():
            faults.append(f"{name}: deck file {row['deck']} not found")
            continue
        text = deck.read_text(encoding="utf-8", errors="replace")

        if "key" in row:
            key = row["key"]
            if key not in kit:
                faults.append(f"{name}: key {key} is not in the kit's JSON")
                continue
            value = float(kit[key])
            outputs = [line for line in text.splitlines() if f"output('{name}'" in line or f'output("{name}"' in line]
            if not outputs and f"drc_rules['{key}']" not in text and f'drc_rules["{key}"]' not in text:
                faults.append(f"{name}: {row['deck']} neither outputs {name} nor reads {key}")

            # Decks such as sg13g2_maximal.drc apply a number of their own, not the JSON's.
            for line in outputs:
                applied = _number_after_equals(line)
                if applied is not None and not math.isclose(applied, value, abs_tol=1e-9):
                    faults.append(f"{name}: {row['deck']} applies {applied:g}, the kit's JSON gives {value:g}")
        else:
            value, fault = _deck_value(name, row, text)
            if fault:
                faults.append(fault)
                continue

        if not math.isclose(row["value"], value, abs_tol=1e-9):
            faults.append(f"{name}: value {row['value']} differs from the kit's {value}")
    return faults


def unused_rules(rules, root=ROOT):
    """Rule names that no Python file under slat/ or tests/ quotes."""
    this_file = Path(__file__).resolve()
    sources = [path for folder in ("slat", "tests") for path in sorted((root / folder).rglob("*.py"))
               if path.resolve() != this_file]
    text = "\n".join(path.read_text(encoding="utf-8", errors="replace") for path in sources)
    return sorted(name for name in rules.rows if f'"{name}"' not in text)


# REAL TABLE

def test_table_loads():
    assert load_rules().value("M1.e.width") == 0.30


def test_table_matches_kit(drc_dir):
    assert kit_faults(load_rules(), drc_dir) == []


def test_every_rule_is_used():
    unused = unused_rules(load_rules())
    assert unused == [], f"no code uses {', '.join(unused)}"


# FAULTY TABLES

@pytest.mark.parametrize("case, fault", [
    ("value_high.yaml", "M1.b: value 0.185 differs from the kit's 0.18"),
    ("value_low.yaml", "M1.b: value 0.175 differs from the kit's 0.18"),
    ("key_absent.yaml", "M1.b: key M1_bb is not in the kit's JSON"),
    ("deck_absent.yaml", "M1.b: deck file rule_decks/beol/5_16_metal9.drc not found"),
    ("deck_other.yaml", "M1.b: rule_decks/beol/5_19_via1.drc neither outputs M1.b nor reads M1_b"),
    ("deck_value.yaml", "NW.c: rule_decks/sg13g2_maximal.drc applies 0.31, the kit's JSON gives 0.24"),
    ("line_value.yaml", "M2.c1: value 0.045 differs from the kit's 0.05"),
    ("line_absent.yaml", "M2.c1: line found 0 times in rule_decks/sg13g2_maximal.drc"),
    ("line_ambiguous.yaml", "M2.c1: line found 2 times in rule_decks/sg13g2_maximal.drc"),
    ("line_no_number.yaml", "M1.a: no number after the last = in"),
])
def test_faulty_row_is_reported(drc_dir, case, fault):
    faults = kit_faults(load_rules(CASES / case), drc_dir)
    assert len(faults) == 1 and faults[0].startswith(fault), faults


def test_deck_line_row_matches_kit(drc_dir):
    assert kit_faults(load_rules(CASES / "line_good.yaml"), drc_dir) == []


def test_unused_rule_is_reported():
    assert unused_rules(load_rules(CASES / "unused.yaml")) == ["TM2.a"]


def test_missing_table_fails():
    path = CASES / "absent.yaml"
    assert not path.exists()
    with pytest.raises(TechError, match="not found"):
        load_rules(path)


def test_unparsable_table_fails():
    with pytest.raises(TechError, match="not YAML"):
        load_rules(CASES / "unparsable.yaml")


# M1.E AT THE RAIL WIDTH

WIRE_GAP = 0.20  # between M1.b and M1.e
WIRE_RUN = 2.0  # past the M1.e parallel run of 1 um
RAIL_LENGTH = 3.0


def _rail_gds(path, rail_width, wire_width):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("RAIL")
    metal1 = layout.layer(8, 0)
    wire_bottom = rail_width + WIRE_GAP
    wire_left = (RAIL_LENGTH - WIRE_RUN) / 2
    cell.shapes(metal1).insert(kdb.DBox(0, 0, RAIL_LENGTH, rail_width))
    cell.shapes(metal1).insert(kdb.DBox(wire_left, wire_bottom, wire_left + WIRE_RUN, wire_bottom + wire_width))
    layout.write(str(path))


def _run_metal1_table(drc_dir, folder, rail_width, wire_width):
    """Categories and item categories of the kit's metal1 table on one rail and wire."""
    assert shutil.which("klayout"), "klayout is not on PATH"
    folder.mkdir()
    gds = folder / "rail.gds"
    _rail_gds(gds, rail_width, wire_width)
    run = subprocess.run(
        [sys.executable, str(drc_dir / "run_drc.py"), f"--path={gds}", "--topcell=RAIL",
         "--table=metal1", "--mp=1", "--disable_extra_rules", f"--run_dir={folder / 'drc'}"],
        cwd=folder, capture_output=True, text=True)
    reports = sorted((folder / "drc").glob("*.lyrdb"))
    assert len(reports) == 1, f"no report from run_drc.py:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    database = ElementTree.parse(reports[0]).getroot()
    categories = [name.text for name in database.findall("./categories/category/name")]
    items = [item.findtext("category").strip("'\"") for item in database.findall("./items/item")]
    return categories, items


def test_m1e_is_strict_at_rail_width(drc_dir, tmp_path):
    rules = load_rules()
    rail_width = load_template()["rails.width"]
    wire_width = rules.value("M1.a")
    assert rules.value("M1.b") < WIRE_GAP < rules.value("M1.e")

    categories, items = _run_metal1_table(drc_dir, tmp_path / "at_width", rail_width, wire_width)
    assert "M1.e" in categories
    assert items == []

    categories, items = _run_metal1_table(drc_dir, tmp_path / "past_width", rail_width + 0.01, wire_width)
    assert items == ["M1.e"]
