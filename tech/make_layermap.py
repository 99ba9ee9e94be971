import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TABLE = Path("libs.tech/klayout/tech/sky130A.lyp")
OUTPUT = Path(__file__).resolve().parent / "sky130.layermap"
ENTRY = re.compile(r"(\w+)\.(\w+) - (\d+)/(\d+)")
SOURCE = re.compile(r"(\d+)/(\d+)@\d+")

LAYERS = [
    ("nwell", "drawing"), ("nwell", "label"), ("nwell", "pin"),
    ("pwell", "label"), ("pwell", "pin"),
    ("diff", "drawing"),
    ("tap", "drawing"),
    ("poly", "drawing"),
    ("licon1", "drawing"),
    ("npc", "drawing"),
    ("nsdm", "drawing"),
    ("psdm", "drawing"),
    ("hvtp", "drawing"),
    ("li1", "drawing"), ("li1", "label"), ("li1", "pin"),
    ("mcon", "drawing"),
    ("met1", "drawing"), ("met1", "label"), ("met1", "pin"),
    ("via", "drawing"),
    ("met2", "drawing"), ("met2", "label"), ("met2", "pin"),
    ("areaid", "standardc"),
    ("prBoundary", "boundary"),
]


def read_table(path):
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = ENTRY.fullmatch((entry.findtext("name") or "").strip())
        if not name:
            continue
        source = SOURCE.fullmatch((entry.findtext("source") or "").strip())
        numbers = (int(name[3]), int(name[4]))
        if not source or (int(source[1]), int(source[2])) != numbers:
            raise ValueError(f"{path}: {name[0]} has source {entry.findtext('source')!r}")
        key = (name[1], name[2])
        if table.get(key, numbers) != numbers:
            raise ValueError(f"{path}: {key[0]}.{key[1]} is listed as {table[key]} and {numbers}")
        table[key] = numbers
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS layer map from the kit's KLayout layer table.")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    if not arguments.pdk_root:
        parser.error("PDK_ROOT is not set and --pdk-root was not given")

    table_path = Path(arguments.pdk_root) / arguments.kit / TABLE
    try:
        table = read_table(table_path)
    except (OSError, ElementTree.ParseError, ValueError) as error:
        sys.exit(f"make_layermap: {error}")
    missing = [f"{name}.{purpose}" for name, purpose in LAYERS if (name, purpose) not in table]
    if missing:
        sys.exit(f"make_layermap: {table_path} has no {', '.join(missing)}")

    lines = [f"# written by tech/make_layermap.py from the kit's layer table {TABLE.as_posix()}"]
    lines += [f"{name} {purpose} {table[name, purpose][0]} {table[name, purpose][1]}" for name, purpose in LAYERS]
    arguments.output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
