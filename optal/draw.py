from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import Grid, OneDimGrid, PlacementGrid
from laygo2.object.physical import Rect, Text, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .geometry import Box, Label, Shape
from .netlist import Netlist
from .place import PlaceError, shifts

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
    gates: dict = field(default_factory=dict)  # position: x of each gate column as drawn
    narrow_failures: list = field(default_factory=list)  # why no placement routed at the template's width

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
    """The laygo2 grids. In x every grid carries the site boundaries and centres, gates moved off a boundary, and
    outermost contacts beside them; in y the placement grid has the row and the routing grids the tracks."""
    site, height, shift = template.site_width, template.height, template.gate_shift
    outer = template.gate_to_outer_contact
    offsets = sorted({0, shift, site - shift, site // 2, (outer - shift) % site, (shift - outer) % site})
    columns = OneDimGrid(name="columns", scope=[0, site], elements=offsets)
    placement = PlacementGrid(name="op12_placement", vgrid=columns,
                              hgrid=OneDimGrid(name="row", scope=[0, height], elements=[0]))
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


def contact_x(template, position, shift, side, shared):
    """The diffusion contact on one side (-1 left, +1 right) of a gate: at the site centre, or, where the gate
    moved away from that side, the outermost contact as close to the gate as licon.11a allows."""
    if not shared and shift == -side:
        return template.gate_x(position, shift) + side * template.gate_to_outer_contact
    return template.gate_x(position) + side * template.site_width // 2


def column_shapes(template, column, gate_row, shared, shift):
    """Shapes of one gate column, relative to its gate centre. Nets are carried for the router.

    A shared side of a diffusion ends at the contact centre, so that a step between fingers of unequal width
    keeps poly.4 from both gates."""
    gate_x, half_length = template.gate_x(column.position, shift), None
    shapes, rules = [], template.rules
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
        ends = []
        for side, joined in zip((-1, 1), shared[column.position, polarity]):
            x = contact_x(template, column.position, shift, side, joined)
            ends.append(x if joined else x + side * template.contact_reach)
        shapes.append(Shape("diff", Box(ends[0] - gate_x, y0, ends[1] - gate_x, y1), None))
    # The gate contact stays on the site boundary, the li1 track that routes and pins use, and its pad widens
    # by the gate's move on both sides; a landing 10 nm off the track would leave li1 notches under li.1.
    row_y, boundary = template.gate_rows[gate_row], template.gate_x(column.position) - gate_x
    pad_x, pad_y = template.pad_half
    pad_x = max(pad_x, half_length) + abs(boundary)
    bottom = row_y - pad_y if bottom is None else bottom
    top = row_y + pad_y if top is None else top
    shapes.append(Shape("poly", Box(-half_length, bottom, half_length, top), column.gate))
    shapes.append(Shape("poly", Box.around(0, row_y, pad_x, pad_y), column.gate))
    shapes.append(Shape("licon", Box.around(boundary, row_y, template.licon // 2, template.licon // 2), column.gate))
    land_x, land_y = template.landing_half
    shapes.append(Shape("li1", Box.around(boundary, row_y, land_x, land_y), column.gate))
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


def draw_contacts(cell, template, placement, needed, moves):
    half, extension = template.licon // 2, template.rules.nm("li.5")

    def contact(polarity, x, net, width):
        y0 = template.n_bottom if polarity == "n" else template.p_top - width
        centres = template.contacts(y0, width)
        for y in centres:
            cell.add("licon", Box.around(x, y, half, half), net)
        low, high = centres[0] - half - extension, centres[-1] + half + extension
        cell.add("li1", Box(x - half, low, x + half, high), net)

        # An outermost contact off the site centre gets a second strap on the centre's track, so that a wire
        # that joins it there leaves no notch under li.1.
        track = x // template.site_width * template.site_width + template.site_width // 2
        if track != x:
            cell.add("li1", Box(track - half, low, track + half, high), net)

    def band(polarity, width):
        if polarity == "n":
            return template.n_bottom, template.n_bottom + width
        return template.p_top - width, template.p_top

    for polarity in "np":
        laid = [(column.position, column.row(polarity)) for column in placement.columns if column.row(polarity)]
        for index, (position, placed) in enumerate(laid):
            shift = moves[position]
            before = laid[index - 1] if index else None
            after = laid[index + 1] if index + 1 < len(laid) else None
            if not (before and before[1].shares(placed)):
                contact(polarity, contact_x(template, position, shift, -1, False), placed.left, placed.finger.width)
            if not (after and placed.shares(after[1])):
                contact(polarity, contact_x(template, position, shift, 1, False), placed.right, placed.finger.width)
                continue
            widths = placed.finger.width, after[1].finger.width
            if after[0] > position + 1:
                low, high = band(polarity, min(widths))
                cell.add("diff", Box(template.gate_x(position, shift), low,
                                     template.gate_x(after[0], moves[after[0]]), high))
            if placed.right in needed:
                contact(polarity, contact_x(template, position, shift, 1, True), placed.right, min(widths))


# WHOLE CELL

def full_width_layers(cell, template, tap=False, high_threshold=False):
    width, height, overhang, edge = cell.width, cell.height, template.implant_overhang, template.well_edge
    # The nwell overhangs both sides, since a diffusion ends half of difftap.3 from the side, under difftap.8.
    cell.add("nwell", Box(-overhang, edge, width + overhang, height + overhang))
    if high_threshold or tap:
        cell.add("hvtp", Box(0, edge, width, template.hvtp_top))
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


def check_breaks(name, placement, centres, template):
    """Refuse gates on either side of a diffusion break that the template's break pitch does not clear."""
    for polarity in "np":
        laid = [(column.position, column.row(polarity)) for column in placement.columns if column.row(polarity)]
        for (left_at, left), (right_at, right) in zip(laid, laid[1:]):
            distance = centres[right_at] - centres[left_at]
            if not left.shares(right) and not template.clears_break(distance):
                raise DrawError(f"{name}: the gates of columns {left_at} and {right_at} are {distance} nm apart "
                                f"across a break in the {polarity} diffusion, under {template.break_pitch} nm")


def draw(netlist, fingers, placement, template, kind="core"):
    width = template.width_of(placement.width)
    cell = new_cell(netlist.name, kind, width, template, netlist, placement)
    maker, shared = column_template(template), sharing(placement)
    try:
        moves = shifts(placement, template.break_columns)
    except PlaceError as error:
        raise DrawError(f"{netlist.name}: {error}") from None
    cell.gates = {column.position: template.gate_x(column.position, moves[column.position])
                  for column in placement.columns}
    check_breaks(netlist.name, placement, cell.gates, template)
    for column in placement.columns:
        row = column.position % 2
        shift = moves[column.position]
        shapes = column_shapes(template, column, row, shared, shift)
        instance = maker.generate(name=f"column{column.position}", params={"shapes": shapes})
        x = cell.gates[column.position]
        cell.design.place(instance, cell.grids["placement"], cell.grids["placement"].mn([x, 0]))
        cell.shapes += [Shape(one.layer, one.box.moved(x, 0), one.net) for one in shapes]
    draw_contacts(cell, template, placement, contact_nets(netlist, fingers), moves)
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


def draw_fill(name, template):
    """One site of rails, wells and implants with no device. The hvtp band runs on as in the cells beside it."""
    cell = new_cell(name, "spacer", template.site_width, template, None, None)
    full_width_layers(cell, template, high_threshold=True)
    rails(cell, template)
    body_labels(cell, template)
    return cell
