import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .tech import read_layermap, read_rules

PRECISION = 1e-4  # um
SIDES = ("left", "bottom", "right", "top")


class NpcError(ValueError):
    pass


@dataclass(frozen=True)
class Contact:
    x0: int  # nm
    y0: int
    x1: int
    y1: int
    enclosure: int | None  # nm; None where no NPC covers the contact's centre
    short_sides: tuple

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2000, (self.y0 + self.y1) / 2000

    def shortfall(self, limit):
        if self.enclosure is None:
            return limit + (self.x1 - self.x0 + 1) // 2
        return limit - self.enclosure

    def describe(self, limit):
        x, y = self.centre
        where = f"poly contact at ({x:.3f}, {y:.3f})"
        if self.enclosure is None:
            return f"{where} has no NPC over it (licon.15 asks {limit / 1000:.3f} um on each side)"
        return (f"{where} is enclosed by NPC by {self.enclosure / 1000:.3f} um on its {' and '.join(self.short_sides)}"
                f" side, {self.shortfall(limit) / 1000:.3f} um short of licon.15 ({limit / 1000:.3f} um)")


@dataclass(frozen=True)
class Report:
    cell: str
    contacts: list
    limit: int  # nm

    @property
    def misses(self):
        return sorted((contact for contact in self.contacts if contact.shortfall(self.limit) > 0),
                      key=lambda contact: -contact.shortfall(self.limit))

    def describe(self):
        if not self.contacts:
            return f"{self.cell}: no poly contact, nothing for licon.15 to enclose"
        if not self.misses:
            least = min(contact.enclosure for contact in self.contacts)
            return (f"{self.cell}: every poly contact ({len(self.contacts)}) inside NPC by at least "
                    f"{least / 1000:.3f} um (licon.15 {self.limit / 1000:.3f} um)")
        worst = self.misses[0]
        return f"{self.cell}: {len(self.misses)} of {len(self.contacts)} poly contacts miss licon.15; the worst, " \
               f"{worst.describe(self.limit)}"


def nm_box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)


def box(x0, y0, x1, y1):
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))


def inside(shape, region):
    return bool(region) and not gdstk.boolean(shape, region, "not", precision=PRECISION)


def enclosure(x0, y0, x1, y1, npc, limit):
    """The largest grow (nm, at most limit) of the contact that stays inside npc, or None where not even its centre
    is covered."""
    half = min(x1 - x0, y1 - y0) // 2
    low, high = -half + 1, limit
    if not inside(box(x0 - low, y0 - low, x1 + low, y1 + low), npc):
        return None
    while low < high:
        middle = (low + high + 1) // 2
        if inside(box(x0 - middle, y0 - middle, x1 + middle, y1 + middle), npc):
            low = middle
        else:
            high = middle - 1
    return low


def short_sides(x0, y0, x1, y1, npc, grow):
    """The sides that keep the contact from growing one nm past grow."""
    found = []
    for index, side in enumerate(SIDES):
        steps = [grow + 1 if other == index else grow for other in range(4)]
        if not inside(box(x0 - steps[0], y0 - steps[1], x1 + steps[2], y1 + steps[3]), npc):
            found.append(side)
    return tuple(found)


def measure(path, cell_name=None, rules=None, layers=None):
    """Every licon over poly in the top cell of a GDS, with its enclosure by NPC."""
    path = Path(path)
    rules, layers = rules or read_rules(), layers or read_layermap()
    limit = rules.nm("licon.15")
    if not path.exists():
        raise NpcError(f"no GDS at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise NpcError(f"{path} cannot be read: {error}") from None
    tops = library.top_level()
    if cell_name is None:
        if len(tops) != 1:
            raise NpcError(f"{path} has {len(tops)} top cells, and the check takes one")
        cell = tops[0]
    else:
        cell = next((cell for cell in library.cells if cell.name == cell_name), None)
        if cell is None:
            raise NpcError(f"{path} has no cell {cell_name}")

    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    poly, licon, npc = (shapes.get(layers[name, "drawing"], []) for name in ("poly", "licon1", "npc"))

    contacts = []
    for shape in licon:
        if not gdstk.boolean(shape, poly, "and", precision=PRECISION):
            continue
        x0, y0, x1, y1 = nm_box(shape)
        if len(shape.points) != 4 or x1 <= x0 or y1 <= y0:
            raise NpcError(f"{path}: licon at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) is not a rectangle")
        grow = enclosure(x0, y0, x1, y1, npc, limit)
        sides = SIDES if grow is None else short_sides(x0, y0, x1, y1, npc, grow) if grow < limit else ()
        contacts.append(Contact(x0, y0, x1, y1, grow, sides))
    return Report(cell.name, contacts, limit)


def check(path, cell_name=None):
    """The report of a GDS, or NpcError naming the cell, its worst contact and the shortfall."""
    report = measure(path, cell_name)
    if report.misses:
        raise NpcError(report.describe())
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="optal.npc", description="licon.15 on every poly contact of a GDS")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            print(check(path).describe())
        except NpcError as error:
            print(f"npc: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
