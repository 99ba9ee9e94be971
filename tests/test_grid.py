import pytest
from laygo2.object.physical import Rect, VirtualInstance

from optal.draw import draw
from optal.fold import fold
from optal.geometry import Box, Shape
from optal.netlist import read_cdl
from optal.place import place
from optal.route import route_cell

from .conftest import LOGIC_CASES

ROUTING = ("li1", "met1", "mcon", "licon")


def built(template, library):
    for cell, _ in library.values():
        yield cell
    for path in LOGIC_CASES:
        netlist = read_cdl(path)
        fingers = fold(netlist, template)
        cell = draw(netlist, fingers, place(fingers, gap=template.break_columns), template)
        yield route_cell(cell, template)


def off_grid(cell, template):
    """Shapes that lie on no laygo2 grid point or track, and coordinates off the manufacturing grid."""
    placement = cell.grids["placement"]
    faults = []
    for name, element in cell.design.elements.items():
        if isinstance(element, VirtualInstance):
            x, y = (int(value) for value in element.xy)
            m, n = placement.mn(element.xy)
            if (x, y) != tuple(int(value) for value in placement[m, n]):
                faults.append(f"column {name} at {(x, y)} is off the placement grid")
    fills = {(shape.layer, shape.box) for shape in cell.fills}
    for shape in cell.shapes:
        box = shape.box
        if any(value % template.grid for value in (box.x0, box.y0, box.x1, box.y1)):
            faults.append(f"{shape} is off the {template.grid} nm grid")
        if shape.layer not in ROUTING or (shape.layer, box) in fills:
            continue
        centre_x, centre_y = box.centre
        grid = cell.grids["met1" if shape.layer == "met1" else "li1"]
        columns, rows = grid.vgrid, grid.hgrid
        full_width = box.x0 <= 0 and box.x1 >= cell.width and centre_y in (0, cell.height)
        on_vertical = centre_x == int(centre_x) and (int(centre_x) - columns.elements[0]) % columns.width == 0
        on_horizontal = centre_y == int(centre_y) and (int(centre_y) - rows.elements[0]) % rows.width == 0
        if not (full_width or on_vertical or on_horizontal):
            faults.append(f"{shape} lies on no track")
    for fill in cell.fills:
        neighbours = [shape for shape in cell.shapes if shape.net == fill.net and shape.layer == fill.layer
                      and shape.box != fill.box and shape.box.touches(fill.box)]
        if len(neighbours) < 2:
            faults.append(f"{fill} bridges no two shapes of its net")
    return faults


@pytest.fixture(scope="module")
def cells(template, library):
    return list(built(template, library))


def test_every_shape_lies_on_the_grids(cells, template):
    for cell in cells:
        assert off_grid(cell, template) == [], cell.name


def test_design_and_shapes_hold_the_same_rectangles(cells):
    from optal.views.gds import flat_shapes
    for cell in cells:
        drawn = sorted((layer, tuple(map(tuple, corners))) for layer, _, corners in flat_shapes(cell.design))
        listed = sorted((shape.layer, ((shape.box.x0, shape.box.y0), (shape.box.x1, shape.box.y1)))
                        for shape in cell.shapes)
        assert drawn == listed, cell.name


def test_off_grid_finds_planted_faults(cells, template):
    cell = cells[0]
    saved = list(cell.shapes)
    try:
        cell.shapes.append(Shape("li1", Box(233, 500, 403, 670), "A"))
        cell.shapes.append(Shape("met1", Box(300, 600, 440, 740), "A"))
        faults = off_grid(cell, template)
        assert any("5 nm grid" in fault for fault in faults)
        assert any("no track" in fault for fault in faults)
    finally:
        cell.shapes[:] = saved
