import csv
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

RULES = ROOT / "tech" / "rules.csv"
LAYERMAP = ROOT / "tech" / "sky130.layermap"


class TechError(ValueError):
    pass


def to_nm(microns):
    return round(microns * 1000)


@dataclass(frozen=True)
class Rules:
    values: dict
    sources: dict

    def um(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise TechError(f"rule {name} is not in {RULES.name}") from None

    def nm(self, name):
        return to_nm(self.um(name))


def read_rules(path=RULES):
    path = Path(path)
    values, sources = {}, {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["rule", "value_um", "source"]:
            raise TechError(f"{path}:1: header must be rule,value_um,source")
        for number, row in enumerate(reader, start=2):
            if not row:
                continue
            if len(row) != 3 or not row[0] or not row[2]:
                raise TechError(f"{path}:{number}: expected rule,value_um,source")
            try:
                value = float(row[1])
            except ValueError:
                raise TechError(f"{path}:{number}: value {row[1]!r} is not a number") from None
            if row[0] in values:
                raise TechError(f"{path}:{number}: rule {row[0]} is listed twice")
            values[row[0]], sources[row[0]] = value, row[2]
    return Rules(values, sources)


def read_layermap(path=LAYERMAP):
    """{(name, purpose): (layer, datatype)}"""
    path = Path(path)
    layers = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 4 or not words[2].isdigit() or not words[3].isdigit():
            raise TechError(f"{path}:{number}: expected 'name purpose layer datatype'")
        if (words[0], words[1]) in layers:
            raise TechError(f"{path}:{number}: {words[0]} {words[1]} is listed twice")
        layers[words[0], words[1]] = (int(words[2]), int(words[3]))
    return layers
