from pathlib import Path

import gdstk
from laygo2.object.physical import Rect, Text, VirtualInstance

from ..tech import read_layermap

# our layer names: (layer map name, purpose)
LAYERS = {
    "nwell": ("nwell", "drawing"), "diff": ("diff", "drawing"), "tap": ("tap", "drawing"),
    "poly": ("poly", "drawing"), "licon": ("licon1", "drawing"), "npc": ("npc", "drawing"),
    "nsdm": ("nsdm", "drawing"), "psdm": ("psdm", "drawing"), "hvtp": ("hvtp", "drawing"),
    "li1": ("li1", "drawing"), "mcon": ("mcon", "drawing"), "met1": ("met1", "drawing"),
    "areaid": ("areaid", "standardc"), "boundary": ("prBoundary", "boundary"),
}
LABELS = {"li1": ("li1", "label"), "met1": ("met1", "label"), "nwell": ("nwell", "label"), "pwell": ("pwell", "label")}
PINS = {"li1": ("li1", "pin"), "met1": ("met1", "pin")}


def flat_shapes(design):
    """(layer, purpose, [[x0, y0], [x1, y1]]) of every rectangle in a laygo2 design, instances flattened."""
    for element in design.elements.values():
        if isinstance(element, VirtualInstance):
            for native in element.native_elements.values():
                corners = element.get_element_position(native)
                yield native.layer[0], native.layer[1], [[int(value) for value in corner] for corner in corners]
        elif isinstance(element, Rect):
            yield element.layer[0], element.layer[1], [[int(value) for value in corner] for corner in element.bbox]


def texts(design):
    for element in design.elements.values():
        if isinstance(element, Text):
            yield element.layer[0], element.text, int(element.xy[0]), int(element.xy[1])


def write_gds(cell, path):
    """Write the cell's laygo2 database as GDS in nm, with pin shapes under each label on metal."""
    layermap = read_layermap()
    library = gdstk.Library(name="op12", unit=1e-6, precision=1e-9)
    top = library.new_cell(cell.name)
    for layer, purpose, ((x0, y0), (x1, y1)) in flat_shapes(cell.design):
        number, datatype = layermap[LAYERS[layer]]
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    for layer, text, x, y in texts(cell.design):
        number, datatype = layermap[LABELS[layer]]
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
    for net, boxes in cell.pins.items():
        number, datatype = layermap[PINS["li1"]]
        for box in boxes:
            top.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                    layer=number, datatype=datatype))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path
