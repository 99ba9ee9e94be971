from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import Grid, OneDimGrid, PlacementGrid
from laygo2.object.physical import Rect, Text, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .geometry import Box, Label, Shape
from .netlist import Netlist

LIBRARY = "op12"


@dataclass
class Cell:
    name: str
    kind: str  # core, welltap or spacer
    width: int
    height: int
    netlist: Netlist | None
    placement: object
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)  # net: [Box on li1]
    design: Design | None = None
    grids: dict = field(default_factory=dict)
    met1_jumpers: int = 0
    route_passes: int = 0
    fills: list = field(default_factory=list)

    @property
    def boundary(self):
        return Box(0, 0, self.width, self.height)

    def net_shapes(self, net, layer=None):
        return [shape for shape in self.shapes if shape.net == net and (layer is None or shape.layer == layer)]

    def add(self, layer, box, net=None):
        shape = Shape(layer, box, net)
        self.shapes.append(shape)
        if self.design is not None:
            self.design.append(Rect(xy=np.array([[box.x0, box.y0], [box.x1, box.y1]]), layer=[layer, "drawing"],
                                    netname=net))
        return shape

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, x, y))
        if self.design is not None:
            self.design.append(Text(xy=np.array([x, y]), layer=[layer, "label"], text=text))


def grids(template):
    """The laygo2 grids: sites for placement, and li1 and met1 tracks for routing."""
    site, height = template.site_width, template.height
    placement = PlacementGrid(name="op12_placement", vgrid=OneDimGrid(name="sites", scope=[0, site], elements=[0]),
                              hgrid=OneDimGrid(name="row", scope=[0, height], elements=[0]))
    columns = OneDimGrid(name="half_sites", scope=[0, site // 2], elements=[0])
    tracks = OneDimGrid(name="tracks", scope=[0, template.track_pitch], elements=[template.track_y(0)])
    half = template.track_pitch // 2
    half_tracks = OneDimGrid(name="half_tracks", scope=[0, half], elements=[template.track_y(0) % half])
    return {"placement": placement, "li1": Grid(name="op12_li1", vgrid=columns, hgrid=half_tracks),
            "met1": Grid(name="op12_met1", vgrid=columns, hgrid=tracks)}


# TRANSISTOR COLUMN

def sharing(placement):
    """{(position, polarity): (shares diffusion on the left, on the right)} for every laid finger."""
    found = {}
    for polarity in "np":
        laid = [(column.position, column.row(polarity)) for column in placement.columns if column.row(polarity)]
        for index, (position, placed) in enumerate(laid):
            before = laid[index - 1] if index else None
            after = laid[index + 1] if index + 1 < len(laid) else None
            found[position, polarity] = (bool(before and before[0] == position - 1 and before[1].shares(placed)),
                                         bool(after and after[0] == position + 1 and placed.shares(after[1])))
    return found


def column_shapes(template, column, gate_row, shared):
    """Shapes of one gate column, relative to the left edge of its site. Nets are carried for the router.

    A shared side of a diffusion ends at the contact centre, so that a step between fingers of unequal width
    keeps poly.4 from both gates."""
    gate_x, half_length = template.site_width // 2, None
    shapes, rules = [], template.rules
    reach = template.gate_to_contact + template.contact_reach
    bottom = top = None
    for polarity in "np":
        placed = column.row(polarity)
        if not placed:
            continue
        finger = placed.finger
        half_length = max(half_length or 0, finger.length // 2)
        if polarity == "n":
            y0, y1 = template.n_bottom, template.n_bottom + finger.width
            bottom = y0 - rules.nm("poly.8")
        else:
            y0, y1 = template.p_top - finger.width, template.p_top
            top = y1 + rules.nm("poly.8")
        left, right = shared[column.position, polarity]
        shapes.append(Shape("diff", Box(gate_x - (template.gate_to_contact if left else reach), y0,
                                        gate_x + (template.gate_to_contact if right else reach), y1), None))
    row_y = template.gate_rows[gate_row]
    pad_x, pad_y = template.pad_half
    pad_x = max(pad_x, half_length)
    bottom = row_y - pad_y if bottom is None else bottom
    top = row_y + pad_y if top is None else top
    shapes.append(Shape("poly", Box(gate_x - half_length, bottom, gate_x + half_length, top), column.gate))
    shapes.append(Shape("poly", Box.around(gate_x, row_y, pad_x, pad_y), column.gate))
    shapes.append(Shape("licon", Box.around(gate_x, row_y, template.licon // 2, template.licon // 2), column.gate))
    land_x, land_y = template.landing_half
    shapes.append(Shape("li1", Box.around(gate_x, row_y, land_x, land_y), column.gate))
    return shapes


def column_template(template):
    def bbox(params):
        return np.array([[0, 0], [template.site_width, template.height]])

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {f"{index}_{one.layer}": Rect(xy=np.array([[one.box.x0, one.box.y0], [one.box.x1, one.box.y1]]),
                                                 layer=[one.layer, "drawing"], netname=one.net)
                    for index, one in enumerate(params["shapes"])}
        return VirtualInstance(name=name, libname=LIBRARY, cellname="op12_column", xy=np.array([0, 0]),
                               native_elements=elements, transform=transform, unit_size=bbox(params)[1])

    return UserDefinedTemplate(name="op12_column", bbox_func=bbox, pins_func=lambda params: {}, generate_func=generate)


# DIFFUSION CONTACTS

def contact_nets(netlist, fingers):
    """Nets that a diffusion contact must reach: ports, gates, and nets on more than two finger sides."""
    sides = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            sides[net] = sides.get(net, 0) + 1
    gates = {device.gate for device in netlist.devices}
    return {net for net, count in sides.items() if count > 2 or net in netlist.ports or net in gates}


def draw_contacts(cell, template, placement, needed):
    site, half, extension = template.site_width, template.licon // 2, template.rules.nm("li.5")

    def contact(polarity, x, net, width):
        y0 = template.n_bottom if polarity == "n" else template.p_top - width
        centres = template.contacts(y0, width)
        for y in centres:
            cell.add("licon", Box.around(x, y, half, half), net)
        cell.add("li1", Box(x - half, centres[0] - half - extension, x + half, centres[-1] + half + extension), net)

    def band(polarity, width):
        if polarity == "n":
            return template.n_bottom, template.n_bottom + width
        return template.p_top - width, template.p_top

    for polarity in "np":
        laid = [(column.position, column.row(polarity)) for column in placement.columns if column.row(polarity)]
        for index, (position, placed) in enumerate(laid):
            gate_x = template.first_gate_x + position * site
            before = laid[index - 1] if index else None
            after = laid[index + 1] if index + 1 < len(laid) else None
            if not (before and before[1].shares(placed)):
                contact(polarity, gate_x - template.gate_to_contact, placed.left, placed.finger.width)
            if not (after and placed.shares(after[1])):
                contact(polarity, gate_x + template.gate_to_contact, placed.right, placed.finger.width)
                continue
            widths = placed.finger.width, after[1].finger.width
            if after[0] > position + 1:
                low, high = band(polarity, min(widths))
                cell.add("diff", Box(gate_x, low, template.first_gate_x + after[0] * site, high))
            if placed.right in needed:
                contact(polarity, gate_x + template.gate_to_contact, placed.right, min(widths))


# WHOLE CELL

def full_width_layers(cell, template, tap=False, high_threshold=False):
    width, height, overhang, edge = cell.width, cell.height, template.implant_overhang, template.well_edge
    cell.add("nwell", Box(-overhang if tap else 0, edge, width + overhang if tap else width, height + overhang))
    if high_threshold or tap:
        cell.add("hvtp", Box(0, edge, width, height))
    if tap:
        # The tap's implants stop an implant spacing short of the row's border, so that no two corners of one
        # implant meet diagonally across a neighbour's.
        cell.add("nsdm", Box(0, -overhang, width, overhang))
        cell.add("psdm", Box(0, overhang, width, edge - template.rules.nm("psdm.1")))
        cell.add("nsdm", Box(0, edge + template.rules.nm("nsdm.1"), width, height - overhang))
        cell.add("psdm", Box(0, height - overhang, width, height + overhang))
    else:
        cell.add("nsdm", Box(0, -overhang, width, edge))
        cell.add("psdm", Box(0, edge, width, height + overhang))
    cell.add("areaid", cell.boundary)
    cell.add("boundary", cell.boundary)


def rails(cell, template):
    half, strap, site = template.rail_width // 2, template.strap_half, template.site_width
    mcon = template.rules.nm("ct.1") // 2
    for net, y in (("VGND", 0), ("VPWR", cell.height)):
        cell.add("met1", Box(0, y - half, cell.width, y + half), net)
        cell.add("li1", Box(0, y - strap, cell.width, y + strap), net)
        for x in range(site // 2, cell.width, site):
            cell.add("mcon", Box.around(x, y, mcon, mcon), net)
        cell.label("met1", net, cell.width // 2, y)


def new_cell(name, kind, width, template, netlist, placement):
    cell = Cell(name, kind, width, template.height, netlist, placement, design=Design(name=name, libname=LIBRARY))
    cell.grids = grids(template)
    return cell


def draw(netlist, fingers, placement, template, kind="core"):
    width = template.width_of(placement.width)
    cell = new_cell(netlist.name, kind, width, template, netlist, placement)
    maker, shared = column_template(template), sharing(placement)
    for column in placement.columns:
        row = column.position % 2
        shapes = column_shapes(template, column, row, shared)
        instance = maker.generate(name=f"column{column.position}", params={"shapes": shapes})
        cell.design.place(instance, cell.grids["placement"], [column.position + 1, 0])
        x = (column.position + 1) * template.site_width
        cell.shapes += [Shape(one.layer, one.box.moved(x, 0), one.net) for one in shapes]
    draw_contacts(cell, template, placement, contact_nets(netlist, fingers))
    npc = template.npc_band
    if placement.columns:
        cell.add("npc", Box(0, npc[0], width, npc[1]))
    full_width_layers(cell, template, high_threshold=high_threshold(netlist))
    rails(cell, template)
    body_labels(cell, template)
    return cell


class DrawError(ValueError):
    pass


def high_threshold(netlist):
    """Whether the cell's pull-ups are pfet_01v8_hvt. One hvtp band covers the whole p half, so a cell takes one
    kind of pfet only."""
    models = {device.model for device in netlist.devices if device.polarity == "p"}
    if len(models) > 1:
        raise DrawError(f"{netlist.name} mixes {' and '.join(sorted(models))}, and its hvtp band covers every pfet")
    return models == {"pfet_01v8_hvt"}


def body_labels(cell, template):
    cell.label("nwell", "VPB", cell.width // 2, (template.well_edge + cell.height) // 2)
    cell.label("pwell", "VNB", cell.width // 2, template.well_edge // 2)


def draw_tap(name, template):
    width, rules = template.site_width, template.rules
    cell = new_cell(name, "welltap", width, template, None, None)
    overhang, half = template.implant_overhang, template.licon // 2
    ends = rules.nm("licon.7")
    enclosure = rules.nm("psd.5b")
    for net, low, high in (("VGND", overhang + enclosure, template.n_top), ("VPWR", None, None)):
        if net == "VPWR":
            low, high = template.height - template.n_top, template.height - overhang - enclosure
        inner = high - low - 2 * ends
        count = max(1, (inner - template.licon) // template.contact_pitch + 1)
        centres = [low + ends + half + index * template.contact_pitch for index in range(count)]
        top = centres[-1] + half + ends
        tap = Box(width // 2 - half, low, width // 2 + half, top)
        cell.add("tap", tap)
        for y in centres:
            cell.add("licon", Box.around(width // 2, y, half, half), net)
        strap_low = centres[0] - half - rules.nm("li.5")
        strap_high = centres[-1] + half + rules.nm("li.5")
        if net == "VGND":
            cell.add("li1", Box(width // 2 - half, 0, width // 2 + half, strap_high), net)
        else:
            cell.add("li1", Box(width // 2 - half, strap_low, width // 2 + half, template.height), net)
    full_width_layers(cell, template, tap=True)
    rails(cell, template)
    body_labels(cell, template)
    return cell
