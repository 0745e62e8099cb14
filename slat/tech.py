"""Template and rule table of the SLAT library."""

import math
import os
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
TEMPLATE = ROOT / "tech" / "template.yaml"
RULES = ROOT / "tech" / "rules.yaml"


class TechError(Exception):
    pass


def _read_yaml(path):
    path = Path(path)
    if not path.is_file():
        raise TechError(f"{path}: file not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise TechError(f"{path}: not YAML: {error}") from None
    if not isinstance(data, (dict, list)):
        raise TechError(f"{path}: empty or not a mapping")
    return data


# TEMPLATE

# Every key of tech/template.yaml with its kind: a length in um, a count, a name or a pair of lengths.
TEMPLATE_KEYS = {
    "grid": "length",
    "height": "length",
    "site.name": "name",
    "site.width": "length",
    "site.symmetry": "name",
    "metal1_tracks.pitch": "length",
    "metal1_tracks.count": "count",
    "metal1_tracks.pin_first": "count",
    "metal1_tracks.pin_last": "count",
    "metal1_tracks.via_first": "count",
    "metal1_tracks.via_last": "count",
    "metal2_tracks.offset": "length",
    "metal2_tracks.pitch": "length",
    "rails.layer": "name",
    "rails.width": "length",
    "rails.vss_track": "count",
    "rails.vdd_track": "count",
    "nwell.bottom": "length",
    "nwell.top": "length",
    "psd.bottom": "length",
    "psd.top": "length",
    "nmos_band": "pair",
    "pmos_band": "pair",
    "widest_finger": "length",
    "gate_contacts.band": "pair",
    "gate_contacts.track": "count",
    "taps.cell": "name",
    "taps.max_sites": "count",
    "gate_length": "length",
    "devices.nmos": "name",
    "devices.pmos": "name",
}


class Template:
    """Read-only view of tech/template.yaml; t["rails.width"] gives a value."""

    def __init__(self, values, path):
        self.values = values
        self.path = path

    def __getitem__(self, key):
        return self.values[key]

    @property
    def grid(self):
        return self.values["grid"]

    def track_y(self, track):
        return track * self["metal1_tracks.pitch"]

    def metal2_x(self, width):
        """Metal2 track x positions inside a cell of this width."""
        xs = []
        x = self["metal2_tracks.offset"]
        while x < width - 1e-9:
            xs.append(round(x, 6))
            x += self["metal2_tracks.pitch"]
        return xs


def _lookup(data, key):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            return None, False
        node = node[part]
    return node, True


def _on_grid(value, grid):
    steps = value / grid
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def load_template(path=TEMPLATE):
    data = _read_yaml(path)
    if not isinstance(data, dict):
        raise TechError(f"{path}: not a mapping")
    grid, found = _lookup(data, "grid")
    if not found or not isinstance(grid, (int, float)) or isinstance(grid, bool) or grid <= 0:
        raise TechError(f"{path}: key grid: missing or not a positive number")
    values = {}
    for key, kind in TEMPLATE_KEYS.items():
        value, found = _lookup(data, key)
        if not found or value is None:
            raise TechError(f"{path}: key {key}: missing")
        if kind == "name":
            if not isinstance(value, str) or not value:
                raise TechError(f"{path}: key {key}: not a name: {value!r}")
        elif kind == "count":
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                raise TechError(f"{path}: key {key}: not a whole number: {value!r}")
        else:
            items = value if kind == "pair" else [value]
            if kind == "pair" and (not isinstance(value, list) or len(value) != 2):
                raise TechError(f"{path}: key {key}: not a pair of lengths: {value!r}")
            for item in items:
                if not isinstance(item, (int, float)) or isinstance(item, bool) or item < 0:
                    raise TechError(f"{path}: key {key}: not a length: {item!r}")
                if not _on_grid(item, grid):
                    raise TechError(f"{path}: key {key}: {item} is off the {grid} um grid")
            if kind == "pair":
                if value[0] >= value[1]:
                    raise TechError(f"{path}: key {key}: {value} is not a rising pair")
                value = tuple(float(item) for item in value)
            else:
                value = float(value)
        values[key] = value
    height = values["height"]
    count = values["metal1_tracks.count"]
    if not math.isclose(values["metal1_tracks.pitch"] * (count - 1), height, abs_tol=1e-9):
        raise TechError(f"{path}: key metal1_tracks.count: {count} tracks of {values['metal1_tracks.pitch']} um do not span height {height}")
    return Template(values, Path(path))


# RULE TABLE

RULE_FIELDS = {"rule", "value", "key", "deck", "line", "note"}


class Rules:
    """Rule values by the kit's rule name; rules.value("M1.b") gives um (um2 for areas)."""

    def __init__(self, rows, path):
        self.rows = rows
        self.path = path

    def value(self, name):
        if name not in self.rows:
            raise TechError(f"{self.path}: rule {name} is not in the table")
        return self.rows[name]["value"]

    def __contains__(self, name):
        return name in self.rows


def load_rules(path=RULES):
    data = _read_yaml(path)
    if not isinstance(data, dict) or not isinstance(data.get("rules"), list):
        raise TechError(f"{path}: no list under key rules")
    rows = {}
    for number, row in enumerate(data["rules"], 1):
        if not isinstance(row, dict):
            raise TechError(f"{path}: row {number}: not a mapping")
        unknown = set(row) - RULE_FIELDS
        if unknown:
            raise TechError(f"{path}: row {number}: unknown fields {sorted(unknown)}")
        name = row.get("rule")
        if not isinstance(name, str) or not name:
            raise TechError(f"{path}: row {number}: no rule name")
        value = row.get("value")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise TechError(f"{path}: rule {name}: value {value!r} is not a number")
        if not isinstance(row.get("deck"), str):
            raise TechError(f"{path}: rule {name}: no deck file")
        if "key" not in row and "line" not in row:
            raise TechError(f"{path}: rule {name}: neither a JSON key nor a deck line")
        if name in rows:
            raise TechError(f"{path}: rule {name}: listed twice")
        rows[name] = dict(row, value=float(value))
    return Rules(rows, Path(path))


# KIT'S ORFS PLATFORM

def kit_platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise TechError("FLOW_HOME is not set, so the kit's ORFS platform can't be found")
    path = Path(home) / "platforms" / KIT
    if not (path / "config.mk").is_file():
        raise TechError(f"{path}: no ORFS platform there")
    return path
