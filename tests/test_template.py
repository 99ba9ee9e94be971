import dataclasses

import pytest

from optal.tech import Rules, read_layermap
from optal.template import TemplateError, check, load

# The specification's fixed values, written once here.
SPECIFIED = {
    "height_um": 4.08,
    "tracks": 12,
    "track_pitch_um": 0.34,
    "site_um": 0.46,
    "rail_um": 0.48,
    "pin_layer": "li1",
    "marker": ("areaid", "standardc", 81, 4),
    "min_length_um": 0.15,
    "nfet_under_marker_um": 0.36,
}


@pytest.fixture(scope="module")
def template():
    return load()


def test_fixed_values(template):
    settings = template.settings
    assert settings["site"]["height"] == SPECIFIED["height_um"]
    assert settings["tracks"]["count"] == SPECIFIED["tracks"]
    assert settings["tracks"]["pitch"] == SPECIFIED["track_pitch_um"]
    assert SPECIFIED["tracks"] * SPECIFIED["track_pitch_um"] == pytest.approx(SPECIFIED["height_um"])
    assert settings["site"]["width"] == SPECIFIED["site_um"]
    assert settings["rails"]["width"] == SPECIFIED["rail_um"]
    assert settings["rails"]["layer"] == "met1"
    assert settings["pins"]["layer"] == SPECIFIED["pin_layer"]
    assert settings["min_length"] == SPECIFIED["min_length_um"]
    assert settings["min_width"]["special_nfet_01v8"] == SPECIFIED["nfet_under_marker_um"]
    name, purpose, layer, datatype = SPECIFIED["marker"]
    assert settings["marker"] == f"{name}.{purpose}"
    assert read_layermap()[name, purpose] == (layer, datatype)


def test_edge_to_gate_from_rules(template):
    assert template.edge_to_gate == 470
    assert template.first_gate_x >= template.edge_to_gate


def test_bands_from_rules(template):
    assert template.n_bottom == 275
    assert template.p_top == template.height - 275
    low, high = template.gate_rows
    assert (low, high) == (1550, 2085)
    assert template.strap_limits == (1205, 2535)
    assert template.n_top + 340 <= template.well_edge <= template.p_bottom - 180
    assert template.break_columns == 2
    check(template)


def test_tap_pitch_is_twice_the_latch_up_distance(template):
    assert template.tap_pitch == 2 * template.rules.nm("LU.2")


def with_rule(template, name, value):
    values = dict(template.rules.values) | {name: value}
    return dataclasses.replace(template, rules=Rules(values, template.rules.sources))


@pytest.mark.parametrize("rule, fits, breaks", [
    ("poly.2", 0.275, 0.28),  # pads of neighbouring columns are 279 nm apart, corner to corner
    ("li.3", 0.18, 0.185),  # li.3 moves both bands inward, so the landings meet it at 0.183 um
    ("difftap.9", 0.95, 0.955),  # room for the nwell edge in the gate channel
])
def test_check_refuses_just_past_each_limit(template, rule, fits, breaks):
    check(with_rule(template, rule, fits))
    with pytest.raises(TemplateError):
        check(with_rule(template, rule, breaks))


def test_check_refuses_a_garbled_rule_table(tmp_path):
    from optal.tech import TechError, read_rules
    path = tmp_path / "rules.csv"
    path.write_text("rule,value_um,source\nli.3,abc,somewhere\n")
    with pytest.raises(TechError, match=":2:"):
        read_rules(path)
    path.write_text("name,value\n")
    with pytest.raises(TechError, match=":1:"):
        read_rules(path)
    with pytest.raises(FileNotFoundError):
        read_rules(tmp_path / "missing.csv")
