import gdstk
import pytest

from optal import ROOT
from optal.cells import CELLS, library_cells
from optal.netlist import read_cdl
from optal.tech import read_layermap, read_rules
from optal.template import load

GDS = ROOT / "build" / "gds"


def hvtp_boxes(path, name):
    layer, datatype = read_layermap()["hvtp", "drawing"]
    cell = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name)
    return [tuple(round(value * 1000) for corner in polygon.bounding_box() for value in corner)
            for polygon in cell.get_polygons(layer=layer, datatype=datatype)]


def band_faults(name, boxes, width, template, rules):
    """What keeps a cell's hvtp from abutting any other cell in any flip: a band that is not one box across the
    cell at the template's heights, or that comes within half of hvtp.2 of the row border."""
    faults = []
    for x0, y0, x1, y1 in boxes:
        if 2 * (template.height - y1) < rules.nm("hvtp.2") or 2 * y0 < rules.nm("hvtp.2"):
            faults.append(f"{name}: hvtp within half of hvtp.2 of the row border")
        if (x0, x1) != (0, width) or (y0, y1) != (template.well_edge, template.hvtp_top):
            faults.append(f"{name}: hvtp at {(x0, y0, x1, y1)}, not across the cell at the template's heights")
    if len(boxes) > 1:
        faults.append(f"{name}: {len(boxes)} hvtp shapes")
    return faults


def pull_ups(name):
    return {device.model for device in read_cdl(CELLS / name / f"{name}.cdl").devices if device.polarity == "p"}


def test_every_built_cell_keeps_its_hvtp_off_the_row_border():
    template, rules = load(), read_rules()
    kinds = set()
    for name in library_cells():
        boxes = hvtp_boxes(GDS / f"{name}.gds", name)
        cell = next(cell for cell in gdstk.read_gds(str(GDS / f"{name}.gds")).cells if cell.name == name)
        layer, datatype = read_layermap()["prBoundary", "boundary"]
        (boundary,) = cell.get_polygons(layer=layer, datatype=datatype)
        width = round(boundary.bounding_box()[1][0] * 1000)
        assert band_faults(name, boxes, width, template, rules) == []
        models = pull_ups(name)
        if models:
            assert bool(boxes) == (models == {"pfet_01v8_hvt"}), name
            kinds |= models
    assert kinds == {"pfet_01v8", "pfet_01v8_hvt"}


@pytest.mark.parametrize("box, fault", [
    ((0, 1920, 1380, 4080), "within half of hvtp.2 of the row border"),
    ((0, 1920, 1380, 3895), "within half of hvtp.2 of the row border"),
    ((45, 1920, 1380, 3890), "not across the cell"),
])
def test_a_band_that_could_not_abut_is_found(box, fault):
    faults = band_faults("planted", [box], 1380, load(), read_rules())
    assert any(fault in found for found in faults)


def test_bands_of_neighbouring_rows_keep_hvtp_2_apart():
    # Two rows share a border; the row above is flipped. Any band of one row and any of the other are at least
    # 2 * (height - hvtp_top) apart, whatever their cells and places.
    template, rules = load(), read_rules()
    below = gdstk.rectangle((0, template.well_edge / 1000), (1.38, template.hvtp_top / 1000))
    above = gdstk.rectangle((1.38, (2 * template.height - template.hvtp_top) / 1000),
                            (2.76, (2 * template.height - template.well_edge) / 1000))
    grown = gdstk.offset(below, (rules.nm("hvtp.2") - 1) / 1000, join="miter")
    assert gdstk.boolean(grown, above, "and") == []
    nearer = gdstk.offset(below, (rules.nm("hvtp.2") + 1) / 1000, join="miter")
    assert gdstk.boolean(nearer, above, "and") != []
