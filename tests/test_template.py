import math
import re

import pytest
import yaml

from slat.tech import TEMPLATE, TechError, load_rules, load_template

DELETE = object()


def band_faults(template, rules):
    """Template values that do not follow from the rule table."""
    faults = []

    def expect(item, value, derived):
        if not math.isclose(value, derived, abs_tol=1e-9):
            faults.append(f"{item}: {value:g} where the rules give {derived:g}")

    # DEVICE BANDS
    height = template["height"]
    well_edge = template["nwell.bottom"]
    end_cap = rules.value("Gat.c") + rules.value("Gat.b") / 2
    nmos_bottom, nmos_top = template["nmos_band"]
    pmos_bottom, pmos_top = template["pmos_band"]
    expect("nmos_band bottom", nmos_bottom, end_cap)
    expect("nmos_band top", nmos_top, well_edge - rules.value("NW.d"))
    expect("pmos_band bottom", pmos_bottom, well_edge + rules.value("NW.c"))
    expect("pmos_band top", pmos_top, height - end_cap)
    expect("widest_finger", template["widest_finger"], nmos_top - nmos_bottom)
    expect("widest_finger", template["widest_finger"], pmos_top - pmos_bottom)

    # WELL AND IMPLANT PAST THE TOP EDGE
    expect("nwell.top", template["nwell.top"], height + rules.value("NW.c"))
    expect("psd.top", template["psd.top"], height + rules.value("NW.c"))

    # GATE CONTACTS
    band_bottom, band_top = template["gate_contacts.band"]
    expect("gate_contacts.band bottom", band_bottom, nmos_top)
    expect("gate_contacts.band top", band_top, pmos_bottom)
    track = template["gate_contacts.track"]
    centre = template.track_y(track)
    half_width = rules.value("Cnt.a") / 2
    spacing = rules.value("Cnt.e")
    for band, clearance in (("NMOS", centre - half_width - nmos_top), ("PMOS", pmos_bottom - centre - half_width)):
        if clearance < spacing - 1e-9:
            faults.append(f"gate_contacts.track: contact on track {track} is {clearance:g} um from the {band} band, "
                          f"Cnt.e is {spacing:g}")

    # RAILS
    expect("rails.width", template["rails.width"], rules.value("M1.e.width"))

    # TAPS
    reach = template["taps.max_sites"] * template["site.width"] / 2 + template["site.width"]
    limit = min(rules.value("LU.a"), rules.value("LU.b"))
    if reach > limit + 1e-9:
        faults.append(f"taps.max_sites: {reach:g} um to the nearest tap, LU.a and LU.b allow {limit:g}")
    return faults


def variant(tmp_path, key, value):
    """Copy of the real template with one key changed or deleted."""
    data = yaml.safe_load(TEMPLATE.read_text())
    *parents, last = key.split(".")
    node = data
    for part in parents:
        node = node[part]
    if value is DELETE:
        del node[last]
    else:
        node[last] = value
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


# REAL TEMPLATE

def test_template_loads():
    template = load_template()
    assert template["height"] == 3.36
    assert template["nmos_band"] == (0.27, 1.37)
    assert template["pmos_band"] == (1.99, 3.09)


def test_template_follows_rules():
    assert band_faults(load_template(), load_rules()) == []


def test_rails_are_not_wider_than_m1e_width():
    assert load_template()["rails.width"] <= load_rules().value("M1.e.width")


# TEMPLATES OFF THE RULES

@pytest.mark.parametrize("key, value, item", [
    ("nmos_band", [0.265, 1.37], "nmos_band bottom"),
    ("nmos_band", [0.275, 1.37], "nmos_band bottom"),
    ("nmos_band", [0.27, 1.365], "nmos_band top"),
    ("nmos_band", [0.27, 1.375], "nmos_band top"),
    ("pmos_band", [1.985, 3.09], "pmos_band bottom"),
    ("pmos_band", [1.995, 3.09], "pmos_band bottom"),
    ("pmos_band", [1.99, 3.085], "pmos_band top"),
    ("pmos_band", [1.99, 3.095], "pmos_band top"),
    ("widest_finger", 1.095, "widest_finger"),
    ("widest_finger", 1.105, "widest_finger"),
    ("nwell.top", 3.665, "nwell.top"),
    ("nwell.top", 3.675, "nwell.top"),
    ("psd.top", 3.665, "psd.top"),
    ("psd.top", 3.675, "psd.top"),
    ("gate_contacts.band", [1.365, 1.99], "gate_contacts.band bottom"),
    ("gate_contacts.band", [1.37, 1.995], "gate_contacts.band top"),
    ("gate_contacts.track", 3, "gate_contacts.track"),
    ("gate_contacts.track", 5, "gate_contacts.track"),
    ("rails.width", 0.295, "rails.width"),
    ("rails.width", 0.305, "rails.width"),
    ("taps.max_sites", 82, "taps.max_sites"),
])
def test_template_off_rules_is_reported(tmp_path, key, value, item):
    faults = band_faults(load_template(variant(tmp_path, key, value)), load_rules())
    assert any(fault.startswith(item + ":") for fault in faults), faults


def test_tap_spacing_just_inside_latchup_limit(tmp_path):
    template = load_template(variant(tmp_path, "taps.max_sites", 81))
    assert band_faults(template, load_rules()) == []


# GARBLED AND MISSING VALUES

@pytest.mark.parametrize("key, value", [
    ("height", DELETE),
    ("rails.width", DELETE),
    ("gate_contacts.track", DELETE),
    ("site.width", "wide"),
    ("nwell.bottom", "1.68 um"),
    ("nwell.bottom", 1.681),
    ("widest_finger", 1.104),
    ("nmos_band", [1.37, 0.27]),
    ("pmos_band", [3.09, 1.99]),
    ("gate_contacts.band", [1.99, 1.37]),
])
def test_garbled_template_names_key(tmp_path, key, value):
    with pytest.raises(TechError, match=re.escape(f"key {key}:")):
        load_template(variant(tmp_path, key, value))


def test_missing_template_fails(tmp_path):
    with pytest.raises(TechError, match="not found"):
        load_template(tmp_path / "template.yaml")


def test_unparsable_template_fails(tmp_path):
    path = tmp_path / "template.yaml"
    path.write_text("height: [3.36\nsite: {name: SlatSite\n")
    with pytest.raises(TechError, match="not YAML"):
        load_template(path)
