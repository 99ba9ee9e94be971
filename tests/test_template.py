import dataclasses

import pytest

from optal.tech import RULES as RULES_PATH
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
    rules = template.rules
    outer = rules.um("licon.1") / 2 + rules.um("licon.11a") + rules.um("poly.1a") / 2  # 0.21
    edge = rules.um("difftap.3") / 2 + rules.um("licon.5a") + rules.um("licon.1") / 2 + outer
    assert round(edge, 3) == 0.47 and template.edge_to_gate == 470
    assert template.gate_to_outer_contact == round(outer * 1000) == 210
    assert template.gate_shift == template.edge_to_gate - template.site_width == 10
    assert template.gate_x(0, 1) == template.edge_to_gate


def test_break_pitch_from_rules(template):
    assert template.break_pitch == 2 * template.edge_to_gate == 940
    assert template.break_columns == 1  # 0.92 um of two pitches plus two moves of 10 nm
    assert template.clears_break(940)
    assert not template.clears_break(930)


def test_bands_from_rules(template):
    assert template.n_bottom == 275
    assert template.p_top == template.hvtp_top - template.rules.nm("hvtp.3")
    low, high = template.gate_rows
    assert (low, high) == (1550, 2085)
    assert template.strap_clearance == 170  # li.3 diagonal to a strap 30 nm beside a landing
    assert template.strap_limits == (1195, 2545)
    assert template.n_top + 340 <= template.well_edge <= template.p_bottom - 180
    check(template)


def test_tap_pitch_is_twice_the_latch_up_distance(template):
    assert template.tap_pitch == 2 * template.rules.nm("LU.2")


def with_rule(template, name, value):
    values = dict(template.rules.values) | {name: value}
    return dataclasses.replace(template, rules=Rules(values, template.rules.sources))


@pytest.mark.parametrize("rule, fits, breaks, message", [
    # a widened pad 220 nm from the neighbouring gate, which moved 10 nm towards it
    ("poly.2", 0.22, 0.225, "widened gate pad"),
    # pads of neighbouring columns that both moved towards each other, 150 nm across and 155 nm up
    ("licon.8a", 0.105, 0.11, "gate pads of neighbouring columns"),
    # li.3 raises the n band, and with it the lower gate row, into the upper one at 0.1875 um
    ("li.3", 0.185, 0.19, "landings"),
    ("difftap.9", 0.95, 0.955, "nwell edge"),  # room for the nwell edge in the gate channel
    # the p band ends hvtp.3 under the hvtp band, and a lower p band pushes the upper gate row onto the lower
    ("hvtp.3", 0.215, 0.22, "landings"),
    ("hvtp.2", 0.45, 0.46, "landings"),  # half of hvtp.2 under the row border, the same way
])
def test_check_refuses_just_past_each_limit(template, rule, fits, breaks, message):
    check(with_rule(template, rule, fits))
    with pytest.raises(TemplateError, match=message):
        check(with_rule(template, rule, breaks))


def test_a_move_past_the_contact_at_the_site_centre_is_refused(template):
    # The pad check fires first at any move over 10 nm, so the contact's own fault is read from the message.
    with pytest.raises(TemplateError) as fitting:
        check(with_rule(template, "difftap.3", 0.29))  # a move of 20 nm leaves 0.21 um to the contact
    assert "licon.11a" not in str(fitting.value)
    with pytest.raises(TemplateError, match="licon.11a"):
        check(with_rule(template, "difftap.3", 0.30))  # a move of 25 nm leaves 0.205 um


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


def broken_rules(tmp_path):
    """The rule table with li.3 just past the width that the gate landings leave."""
    lines = [line if not line.startswith("li.3,") else "li.3,0.19,planted" for line in
             RULES_PATH.read_text().splitlines()]
    path = tmp_path / "rules.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_load_refuses_a_rule_table_that_breaks_the_template(tmp_path):
    with pytest.raises(TemplateError, match="landings"):
        load(rules_path=broken_rules(tmp_path))


def test_cell_build_checks_the_template(tmp_path, monkeypatch):
    from optal import __main__ as command
    from optal import template as module
    from optal.tech import read_rules
    planted = read_rules(broken_rules(tmp_path))
    monkeypatch.setattr(module, "read_rules", lambda *_: planted)
    module.load.cache_clear()
    try:
        with pytest.raises(TemplateError, match="landings"):
            command.main(["build", "op12_inv_1", "--out", str(tmp_path / "build")])
    finally:
        module.load.cache_clear()
    assert not (tmp_path / "build" / "gds").exists()


def test_hvtp_band_from_rules(template):
    rules = template.rules
    assert template.hvtp_top == template.height - rules.nm("hvtp.2") // 2 == 3890
    assert template.p_top == template.hvtp_top - rules.nm("hvtp.3") == 3710
    assert 2 * (template.height - template.hvtp_top) >= rules.nm("hvtp.2")
    assert template.hvtp_top - template.well_edge >= rules.nm("hvtp.1")
    assert template.p_bottom == template.p_top - round(template.settings["widest_finger"]["p"] * 1000)
