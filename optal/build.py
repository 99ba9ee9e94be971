import re
from pathlib import Path

from . import ROOT
from .cells import CELLS, describe, library_cells
from .draw import draw, draw_fill, draw_tap
from .fold import fold
from .netlist import SUPPLIES, directions, read_cdl
from .npc import check as check_npc
from .place import place
from .route import RouteError, route_cell
from .template import load
from .views import gds, lef

PLACEMENTS_SEARCHED = 64  # placements of the best score that are collected
PLACEMENTS_TRIED = 4  # the ones of least spread among them that are routed, to compare their met1 jumpers
PASSES = 8  # rip-up passes of the router
MORE_PASSES = 24  # for a placement that left no more than CLOSE nets crowding, where none routed with PASSES
CLOSE = 4
BUILD = ROOT / "build"


def make_cell(name, template=None):
    """Parse, fold, place, draw and route one cell."""
    template = template or load()
    description = describe(name)
    netlist = read_cdl(CELLS / name / f"{name}.cdl")
    if description.kind == "welltap":
        return draw_tap(name, template), netlist
    if description.kind == "spacer":
        return draw_fill(name, template), netlist
    return make_layout(netlist, template, description.kind), netlist


def make_layout(netlist, template, kind="core"):
    """Fold, place, draw and route a netlist: the best of the placements that route."""
    fingers = fold(netlist, template)
    placements, crossings = routed_placements(fingers, template)
    routed, failures, close = [], [], []
    for placement in placements:
        try:
            routed.append(route_cell(draw(netlist, fingers, placement, template, kind), template, PASSES))
        except RouteError as error:
            failures.append(str(error))
            crowding = re.search(r"nets (.*) still crowd each other", str(error))
            if crowding and len(crowding.group(1).split(", ")) <= CLOSE:
                close.append(placement)
    # More passes cost time on every placement, so they go only to those that came close.
    for placement in [] if routed else close:
        try:
            routed.append(route_cell(draw(netlist, fingers, placement, template, kind), template, MORE_PASSES))
        except RouteError as error:
            failures.append(str(error))
    for placement in [] if routed else crossings:
        try:
            routed.append(route_cell(draw(netlist, fingers, placement, template, kind), template))
            break
        except RouteError as error:
            failures.append(str(error))
    if not routed:
        raise RouteError(f"{netlist.name}: no placement routed: {'; '.join(failures[-3:])}")
    best = best_routed(routed)
    best.narrow_failures = failures if best.placement.crossings else []
    return best


def routed_placements(fingers, template):
    """The placements that make_cell routes: the PLACEMENTS_TRIED of least spread, then their crossing candidates,
    which are routed only where none of those routes. Candidates that widen a diffusion break come first, since
    the break then leaves li1 a track through the gate contact channel."""
    placements = place(fingers, gap=template.break_columns, ties=PLACEMENTS_SEARCHED)
    placements = sorted(placements, key=lambda placement: placement.spread())[:PLACEMENTS_TRIED]
    candidates = [crossing_candidates(placement) for placement in placements]
    return placements, [widened for kind in (0, 1) for found in candidates for widened in found[kind]]


def crossing_candidates(placement):
    """The placement with one empty crossing column: ([beside each diffusion break], [elsewhere, from the middle
    of the row outwards])."""
    taken = {column.position for column in placement.columns}
    breaks = [position for position in range(1, placement.width) if position not in taken]
    middle = placement.width / 2
    rest = sorted((position for position in range(1, placement.width) if position not in breaks),
                  key=lambda position: abs(position - middle))
    return [placement.widened(position) for position in breaks], [placement.widened(position) for position in rest]


def best_routed(cells):
    """The routed cell with the fewest breaks, then the fewest columns plus met1 jumpers; ties keep the first."""
    return min(cells, key=lambda cell: (cell.placement.breaks, cell.placement.width + cell.met1_jumpers))


def gate_areas(netlist):
    areas = {}
    for device in netlist.devices:
        if device.gate in netlist.inputs:
            areas[device.gate] = areas.get(device.gate, 0) + device.width * device.length / 1e6
    return areas


def build(name, out=BUILD, template=None):
    template = template or load()
    cell, netlist = make_cell(name, template)
    description = describe(name)
    layout = gds.write_gds(cell, Path(out) / "gds" / f"{name}.gds")

    # Magic reads GDS with NPC ignored and the kit's deck checks it only under areaid.ce, so the build holds
    # every poly contact to licon.15 itself.
    check_npc(layout, name)
    lef.write(lef.cell_lef(cell, template, netlist.ports, directions(netlist), gate_areas(netlist)),
              Path(out) / "lef" / f"{name}.lef")
    return cell


def build_site(out=BUILD, template=None):
    template = template or load()
    return lef.write(lef.site_lef(template), Path(out) / "lef" / "op12_site.lef")
