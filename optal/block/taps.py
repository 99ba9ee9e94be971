import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import ROOT
from ..tech import TechError, read_layermap, read_rules
from ..views.lef import macro_size

LEF = ROOT / "lef"
GDS = ROOT / "build" / "gds"
WELLTAP = "CORE WELLTAP"
SPACER = "CORE SPACER"
PRECISION = 1e-5  # um, fine enough to keep the half-nm midpoints between contacts exact
FLIPS = {"N": (False, False), "S": (True, True), "FN": (True, False), "FS": (False, True)}  # (x, y) mirrored

UNITS = re.compile(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;")
SECTION = re.compile(r"^\s*COMPONENTS\s+(\d+)\s*;")
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)((?:\s+\+\s+.*?)?)\s*;\s*$")
PLACEMENT = re.compile(r"\+\s+(?:PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")


class TapError(ValueError):
    pass


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    x: int  # DEF units
    y: int
    orient: str


@dataclass(frozen=True)
class View:
    kind: str  # LEF class
    width: float
    height: float
    n_diffusion: list
    p_diffusion: list
    nwell: list
    p_contacts: list  # centres of licon over p tap
    n_contacts: list  # centres of licon over n tap


@dataclass(frozen=True)
class Finding:
    component: Component
    kind: str  # diffusion, n or p
    rule: str
    distance: float  # um, infinite where no tap shares the well
    limit: float
    units: int

    @property
    def excess(self):
        return self.distance - self.limit

    def describe(self):
        component = self.component
        where = (f"{component.name} ({component.master}) at ({component.x / self.units:.3f}, "
                 f"{component.y / self.units:.3f}) {component.orient}")
        if self.distance == float("inf"):
            return f"{where}, its {self.kind}-diffusion on a well with no tap ({self.rule})"
        return (f"{where}, its {self.kind}-diffusion {self.distance:.3f} um from the nearest tap contact "
                f"({self.rule} allows {self.limit:.3f} um)")


# DEF
def read_def(path):
    """(DEF units per um, placed components)"""
    path = Path(path)
    if not path.exists():
        raise TapError(f"no DEF at {path}")
    units, count, components, inside = None, None, [], False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if inside:
            if re.match(r"^\s*END\s+COMPONENTS\b", line):
                inside = False
                continue
            if not line.strip():
                continue
            match = COMPONENT.match(line)
            if not match:
                raise TapError(f"{path}:{number}: cannot read the component line {line.strip()!r}")
            name, master, options = match.groups()
            placement = PLACEMENT.search(options)
            if not placement:
                raise TapError(f"{path}:{number}: {name} ({master}) is not placed")
            x, y, orient = placement.groups()
            if orient not in FLIPS:
                raise TapError(f"{path}:{number}: {name} ({master}) is turned to {orient}, and rows hold N, S, "
                               "FN and FS only")
            components.append(Component(name, master, int(x), int(y), orient))
        elif match := UNITS.match(line):
            units = int(match[1])
        elif match := SECTION.match(line):
            count, inside = int(match[1]), True
    if units is None:
        raise TapError(f"{path} has no UNITS DISTANCE MICRONS")
    if count is None:
        raise TapError(f"{path} has no COMPONENTS")
    if inside:
        raise TapError(f"{path} has no END COMPONENTS")
    if count != len(components):
        raise TapError(f"{path} declares {count} components and lists {len(components)}")
    return units, components


# CELL VIEWS
def read_view(master, lef_dir, gds_dir, layers):
    lef = Path(lef_dir) / f"{master}.lef"
    if not lef.exists():
        raise TapError(f"{master} has no LEF at {lef}")
    text = lef.read_text()
    kind = re.search(rf"^\s*MACRO\s+{re.escape(master)}\s*$.*?^\s*CLASS\s+([^;]*?)\s*;", text, re.M | re.S)
    if not kind:
        raise TapError(f"{lef} gives {master} no CLASS")
    try:
        width, height = macro_size(text, master)
    except ValueError as error:
        raise TapError(f"{lef}: {error}") from None

    gds = Path(gds_dir) / f"{master}.gds"
    if not gds.exists():
        raise TapError(f"{master} has no GDS at {gds}")
    try:
        library = gdstk.read_gds(str(gds))
    except OSError as error:
        raise TapError(f"{gds} cannot be read: {error}") from None
    cell = next((cell for cell in library.cells if cell.name == master), None)
    if cell is None:
        raise TapError(f"{gds} has no cell {master}")
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)

    def layer(name):
        return shapes.get(layers[name, "drawing"], [])

    def both(first, second):
        return gdstk.boolean(first, second, "and", precision=PRECISION)

    def centres(polygons):
        return [tuple((low + high) / 2 for low, high in zip(*polygon.bounding_box())) for polygon in polygons]

    diffusion, tap, licon = layer("diff"), layer("tap"), layer("licon1")
    return View(" ".join(kind[1].split()), width, height,
                both(diffusion, layer("nsdm")), both(diffusion, layer("psdm")), layer("nwell"),
                centres(both(licon, both(tap, layer("psdm")))), centres(both(licon, both(tap, layer("nsdm")))))


def place(points, component, view, units):
    flip_x, flip_y = FLIPS[component.orient]
    x, y = component.x / units, component.y / units
    return [(x + (view.width - px if flip_x else px), y + (view.height - py if flip_y else py)) for px, py in points]


def placed_polygons(polygons, component, view, units):
    return [gdstk.Polygon(place(polygon.points, component, view, units)) for polygon in polygons]


# DISTANCE
def chebyshev(first, second):
    return max(abs(first[0] - second[0]), abs(first[1] - second[1]))


def covered(region, contacts, reach):
    squares = [gdstk.rectangle((x - reach, y - reach), (x + reach, y + reach)) for x, y in contacts]
    return not gdstk.boolean(region, squares, "not", precision=PRECISION)


def farthest(region, contacts):
    """Largest Chebyshev distance from a point of region to its nearest contact centre."""
    if not contacts:
        return float("inf")
    (x0, y0), (x1, y1) = region.bounding_box()
    corners = [(x0, y0), (x0, y1), (x1, y0), (x1, y1)]
    bound = min(max(chebyshev(corner, contact) for corner in corners) for contact in contacts)
    near = [(x, y) for x, y in contacts if max(x0 - x, x - x1, y0 - y, y - y1, 0) <= bound]

    # The region is last covered, as the squares around the contacts grow, where their sides meet each other or
    # the region's edges, so the distance is one of these values.
    xs, ys = {x for x, _ in region.points}, {y for _, y in region.points}
    candidates = {bound}
    for x, y in near:
        candidates.update(abs(edge - x) for edge in xs)
        candidates.update(abs(edge - y) for edge in ys)
    for first, second in itertools.combinations(near, 2):
        candidates.update((abs(first[0] - second[0]) / 2, abs(first[1] - second[1]) / 2))
    ordered = sorted({round(value, 6) for value in candidates if value <= bound})

    low, high = 0, len(ordered) - 1
    while low < high:
        middle = (low + high) // 2
        if covered(region, near, ordered[middle]):
            high = middle
        else:
            low = middle + 1
    return ordered[low]


# CHECK
def measure(def_path, lef_dir=LEF, gds_dir=GDS, rules=None):
    """Every placed cell's worst diffusion, as a Finding, taps and fill aside."""
    rules = rules or read_rules()
    limits = {"n": ("LU.2", rules.um("LU.2")), "p": ("LU.3", rules.um("LU.3"))}
    units, components = read_def(def_path)
    layers = read_layermap()
    views = {}
    for component in components:
        if component.master not in views:
            views[component.master] = read_view(component.master, lef_dir, gds_dir, layers)
    taps = [component for component in components if views[component.master].kind == WELLTAP]
    cells = [component for component in components if views[component.master].kind not in (WELLTAP, SPACER)]
    if not taps:
        raise TapError(f"{def_path} has no tap (no component of CLASS {WELLTAP})")
    if not cells:
        raise TapError(f"{def_path} has no cell other than taps and fill")

    # Two rows that share a VGND edge share the p band between their nwells, and the row orientation gives that
    # edge. The nwell is merged from the placed cells' own shapes instead, because a row gap without fill breaks
    # it, so a tap beyond the gap no longer counts. Magic's grow can also turn round the end of an nwell through
    # the core margin, which is not followed here, so this check is the stricter near the core's ends.
    def ground_edge(component):
        flipped = FLIPS[component.orient][1]
        return component.y + (round(views[component.master].height * units) if flipped else 0)

    nwell = gdstk.boolean([polygon for component in components
                           for polygon in placed_polygons(views[component.master].nwell, component,
                                                          views[component.master], units)],
                          [], "or", precision=PRECISION)

    def well_of(points):
        return next((index for index, well in enumerate(nwell) if well.contain_all(*points)), None)

    # Magic grows each tap licon by 14.915 um in square steps, which is 15 um from the centre of the 0.17 um cut,
    # so the distance is taken from the cut's centre.
    p_contacts, n_contacts = {}, {}
    for tap in taps:
        view = views[tap.master]
        p_contacts.setdefault(ground_edge(tap), []).extend(place(view.p_contacts, tap, view, units))
        for contact in place(view.n_contacts, tap, view, units):
            n_contacts.setdefault(well_of([contact]), []).append(contact)
    n_contacts.pop(None, None)

    findings = []
    for cell in cells:
        view = views[cell.master]
        worst = None
        for kind, regions in (("n", view.n_diffusion), ("p", view.p_diffusion)):
            rule, limit = limits[kind]
            for region in placed_polygons(regions, cell, view, units):
                if kind == "n":
                    contacts = p_contacts.get(ground_edge(cell), [])
                else:
                    contacts = n_contacts.get(well_of(region.points), [])
                finding = Finding(cell, kind, rule, farthest(region, contacts), limit, units)
                if worst is None or finding.excess > worst.excess:
                    worst = finding
        if worst:
            findings.append(worst)
    if not findings:
        raise TapError(f"{def_path} has no diffusion to measure")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="optal.block.taps")
    parser.add_argument("def_file", metavar="DEF")
    parser.add_argument("--lef", default=str(LEF), help="folder of the cells' LEF views")
    parser.add_argument("--gds", default=str(GDS), help="folder of the cells' GDS")
    args = parser.parse_args(argv)
    try:
        findings = measure(args.def_file, args.lef, args.gds)
    except (TapError, TechError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1

    findings.sort(key=lambda finding: -finding.excess)
    over = [finding for finding in findings if finding.excess > 0]
    if over:
        print(f"taps: {len(over)} of {len(findings)} cells lie beyond the tap distance", file=sys.stderr)
        for finding in over:
            print(f"taps: {finding.describe()}", file=sys.stderr)
        return 1
    print(f"taps: worst of {len(findings)} cells is {findings[0].describe()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
