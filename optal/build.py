from dataclasses import dataclass
from pathlib import Path

import yaml

from . import ROOT
from .draw import draw, draw_tap
from .fold import fold
from .netlist import SUPPLIES, read_cdl
from .place import place
from .route import RouteError, route_cell
from .template import load
from .views import gds, lef, verilog

CELLS = ROOT / "cells"
PLACEMENTS_SEARCHED = 64  # placements of the best score that are collected
PLACEMENTS_TRIED = 4  # the ones of least spread among them that are routed, to compare their met1 jumpers
BUILD = ROOT / "build"


@dataclass(frozen=True)
class Description:
    name: str
    text: str
    kind: str
    functions: dict
    start: dict


def describe(name):
    settings = yaml.safe_load((CELLS / name / f"{name}.yaml").read_text())
    return Description(name, settings["description"], settings["class"], settings.get("function", {}),
                       settings.get("start", {}))


def library_cells():
    return sorted(path.name for path in CELLS.iterdir() if (path / f"{path.name}.cdl").exists())


def make_cell(name, template=None):
    """Parse, fold, place, draw and route one cell."""
    template = template or load()
    description = describe(name)
    netlist = read_cdl(CELLS / name / f"{name}.cdl")
    if description.kind == "welltap":
        return draw_tap(name, template), netlist
    fingers = fold(netlist, template)
    placements = place(fingers, gap=template.break_columns, ties=PLACEMENTS_SEARCHED)
    placements = sorted(placements, key=lambda placement: placement.spread())[:PLACEMENTS_TRIED]
    routed, failures = [], []
    for placement in placements:
        try:
            routed.append(route_cell(draw(netlist, fingers, placement, template, description.kind), template))
        except RouteError as error:
            failures.append(str(error))
    for placement in [] if routed else crossing_candidates(placements[0]):
        try:
            routed.append(route_cell(draw(netlist, fingers, placement, template, description.kind), template))
            break
        except RouteError as error:
            failures.append(str(error))
    if not routed:
        raise RouteError(f"{name}: no placement routed: {'; '.join(failures[-3:])}")
    return best_routed(routed), netlist


def crossing_candidates(placement):
    """The placement with one empty crossing column, tried from the middle of the row outwards."""
    middle = placement.width / 2
    for position in sorted(range(1, placement.width), key=lambda position: abs(position - middle)):
        yield placement.widened(position)


def best_routed(cells):
    """The routed cell with the fewest breaks, then the fewest columns plus met1 jumpers; ties keep the first."""
    return min(cells, key=lambda cell: (cell.placement.breaks, cell.placement.width + cell.met1_jumpers))


def directions(netlist):
    found = {port: "INOUT" for port in netlist.ports}
    found |= {port: "INPUT" for port in netlist.inputs} | {port: "OUTPUT" for port in netlist.outputs}
    return found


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
    gds.write_gds(cell, Path(out) / "gds" / f"{name}.gds")
    lef.write(lef.cell_lef(cell, template, netlist.ports, directions(netlist), gate_areas(netlist)),
              Path(out) / "lef" / f"{name}.lef")
    return cell


def write_verilog(name, liberty, out=BUILD):
    """The cell's Verilog model, with specify delays taken from the typical Liberty at one table point."""
    from .char.arcs import arcs
    from .char.liberty import LibertyError, delays, senses
    description = describe(name)
    netlist = read_cdl(CELLS / name / f"{name}.cdl")
    found = delays(liberty, *verilog.SPECIFY_POINT)
    if name not in found:
        raise LibertyError(f"{liberty} has no cell {name}")
    found = found[name]
    wanted = {(arc.related, arc.pin) for arc in arcs(list(netlist.inputs), description.functions)}
    if missing := sorted(wanted - set(found)):
        raise LibertyError(f"{liberty} has no arc from {missing[0][0]} to {missing[0][1]} of {name}")
    return lef.write(verilog.cell_verilog(name, f"{description.text} {name}", netlist.ports, directions(netlist),
                                          description.functions, found, senses(liberty).get(name, {})),
                     Path(out) / "verilog" / f"{name}.v")


def build_site(out=BUILD, template=None):
    template = template or load()
    return lef.write(lef.site_lef(template), Path(out) / "lef" / "op12_site.lef")
