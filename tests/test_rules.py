import csv
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from optal import tech

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "tech" / "rules.csv"
LAYERMAP = ROOT / "tech" / "sky130.layermap"
GENERATOR = ROOT / "tech" / "make_layermap.py"
DECK = Path("libs.tech/klayout/drc/sky130A_mr.drc")
MAGIC = Path("libs.tech/magic/sky130A.tech")
HEADER = ["rule", "value_um", "source"]
SOURCE = re.compile(r"(KLayout deck|Magic tech file) (libs\.tech/\S+) rule (\S+)( \(.+\))?")
CHECK_VALUE = re.compile(r"\b(?:width|space|separation|enclosing|with_area)\((?:nil,\s*|0\.\.)?(\d+(?:\.\d+)?)")

LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("nwell", "label"): (64, 5),
    ("nwell", "pin"): (64, 16),
    ("pwell", "label"): (64, 59),
    ("pwell", "pin"): (122, 16),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("hvtp", "drawing"): (78, 44),
    ("li1", "drawing"): (67, 20),
    ("li1", "label"): (67, 5),
    ("li1", "pin"): (67, 16),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("met2", "drawing"): (69, 20),
    ("met2", "label"): (69, 5),
    ("met2", "pin"): (69, 16),
    ("via", "drawing"): (68, 44),
    ("areaid", "standardc"): (81, 4),
    ("prBoundary", "boundary"): (235, 4),
}


# READERS
def kit(name="sky130A"):
    return Path(os.environ["PDK_ROOT"]) / name


def read_rules(path):
    """{rule: (value, source)} through the package's reader."""
    rules = tech.read_rules(path)
    return {name: (rules.values[name], rules.sources[name]) for name in rules.values}


read_layermap = tech.read_layermap


def deck_value(deck, rule):
    for line in Path(deck).read_text().splitlines():
        if f'.output("{rule}"' in line:
            found = CHECK_VALUE.search(line.split(".output(")[0])
            if found:
                return float(found[1])
    raise LookupError(f"{deck} has no numeric check named {rule}")


# RULE TABLE
def test_header():
    with open(RULES, newline="") as handle:
        assert next(csv.reader(handle)) == HEADER


def test_values_positive():
    for rule, (value, _) in read_rules(RULES).items():
        assert math.isfinite(value), rule
        assert value >= 0 if rule == "ct.4" else value > 0, rule


def test_no_rule_twice():
    with open(RULES, newline="") as handle:
        names = Counter(row[0] for row in list(csv.reader(handle))[1:])
    assert [name for name, count in names.items() if count > 1] == []


def test_sources_name_kit_rules():
    for rule, (_, source) in read_rules(RULES).items():
        found = SOURCE.fullmatch(source)
        assert found, f"{rule}: source {source!r}"
        text = (kit() / found[2]).read_text()
        named = f'output("{found[3]}"' if found[1] == "KLayout deck" else f"({found[3]}"
        assert named in text, f"{rule}: {found[2]} has no rule {found[3]}"


@pytest.mark.parametrize("rule", ["difftap.3", "poly.1a", "ct.2", "m1.6"])
def test_agrees_with_klayout_deck(rule):
    value, source = read_rules(RULES)[rule]
    assert SOURCE.fullmatch(source)[2] == DECK.as_posix()
    assert value == pytest.approx(deck_value(kit() / DECK, rule), abs=1e-9)


def test_tap_pitch_from_latchup_rule():
    rules = read_rules(RULES)
    magic = (kit() / MAGIC).read_text()
    for rule in ("LU.2", "LU.3"):
        stated = re.search(rf"must be < ([\d.]+)um \({re.escape(rule)}\)", magic)
        assert stated, f"{MAGIC} has no {rule}"
        assert rules[rule][0] == pytest.approx(float(stated[1]))
    assert rules["op12.tap_pitch"][0] == pytest.approx(2 * min(rules["LU.2"][0], rules["LU.3"][0]))
    assert "LU.2" in rules["op12.tap_pitch"][1]


def test_missing_kit_fails():
    with pytest.raises(FileNotFoundError):
        deck_value(kit("nokit") / DECK, "difftap.3")


@pytest.mark.parametrize("text", [
    "rule,value,source\ndifftap.3,0.27,x\n",
    "rule,value_um,source\ndifftap.3,0.27um,x\n",
    "rule,value_um,source\ndifftap.3,0.27\n",
    "rule,value_um,source\ndifftap.3,0.27,x\ndifftap.3,0.28,y\n",
    "",
])
def test_garbled_rules_fail(tmp_path, text):
    path = tmp_path / "rules.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_rules(path)


# LAYER MAP
def test_layermap_layers():
    assert read_layermap(LAYERMAP) == LAYERS


def test_layermap_names_generator():
    assert LAYERMAP.read_text().startswith("# written by tech/make_layermap.py ")


def test_layermap_rebuilt(tmp_path):
    output = tmp_path / "sky130.layermap"
    subprocess.run([sys.executable, GENERATOR, "--output", output], check=True)
    assert output.read_text() == LAYERMAP.read_text()


def test_generator_refuses_unknown_kit(tmp_path):
    result = subprocess.run([sys.executable, GENERATOR, "--kit", "nokit", "--output", tmp_path / "out"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out").exists()


def test_generator_refuses_table_without_layer(tmp_path):
    table = (kit() / "libs.tech/klayout/tech/sky130A.lyp").read_text()
    cut = tmp_path / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    cut.parent.mkdir(parents=True)
    cut.write_text(table.replace("met2.pin - 69/16", "met2.unused - 69/16"))
    result = subprocess.run([sys.executable, GENERATOR, "--pdk-root", tmp_path, "--output", tmp_path / "out"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "met2.pin" in result.stderr


@pytest.mark.parametrize("line", [
    "met1 drawing 68",
    "met1 drawing 68 twenty",
    "met1 drawing 68 20 5",
    "met1 drawing 68 20\nmet1 drawing 68 21",
])
def test_garbled_layermap_fails(tmp_path, line):
    path = tmp_path / "sky130.layermap"
    path.write_text("# test\nnwell drawing 64 20\n" + line + "\n")
    with pytest.raises(ValueError):
        read_layermap(path)


def test_missing_layermap_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_layermap(tmp_path / "sky130.layermap")
