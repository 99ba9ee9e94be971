import re
from pathlib import Path

import gdstk

from ..geometry import Box

HEADER = "# written by optal.views.lef\n"


def macro_size(text, macro):
    """(width, height) in um of a MACRO or SITE of a LEF text."""
    body = re.search(rf"^\s*(?:MACRO|SITE)\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text,
                     re.M | re.S)
    size = body and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body[1])
    if not size:
        raise ValueError(f"no SIZE for {macro} in the LEF")
    return float(size[1]), float(size[2])


def um(value):
    return f"{value / 1000:.3f}"


def merged(boxes):
    """Rectangles and polygons of the union of boxes, as LEF geometry lines."""
    polygons = [gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1)) for box in boxes]
    lines = []
    for polygon in gdstk.boolean(polygons, [], "or", precision=1):
        points = [(round(x), round(y)) for x, y in polygon.points]
        xs, ys = {x for x, _ in points}, {y for _, y in points}
        if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
            lines.append(f"RECT {um(min(xs))} {um(min(ys))} {um(max(xs))} {um(max(ys))} ;")
        else:
            lines.append("POLYGON " + " ".join(f"{um(x)} {um(y)}" for x, y in points) + " ;")
    return sorted(lines)


def site_lef(template):
    settings = template.settings["site"]
    return (HEADER + "VERSION 5.7 ;\n"
            f"SITE {settings['name']}\n  CLASS CORE ;\n  SYMMETRY {settings['symmetry']} ;\n"
            f"  SIZE {um(template.site_width)} BY {um(template.height)} ;\nEND {settings['name']}\n\nEND LIBRARY\n")


CLASSES = {"core": "CORE", "welltap": "CORE WELLTAP", "spacer": "CORE SPACER"}
SUPPLY_USE = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}


def cell_lef(cell, template, ports, directions, gate_area):
    site = template.settings["site"]["name"]
    lines = [HEADER + "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}",
             f"  CLASS {CLASSES[cell.kind]} ;", f"  FOREIGN {cell.name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {um(cell.width)} BY {um(cell.height)} ;",
             f"  SYMMETRY {template.settings['cell_symmetry']} ;", f"  SITE {site} ;"]
    covered = {"li1": set(), "met1": set()}
    for port in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {directions.get(port, 'INOUT')} ;"]
        if port in SUPPLY_USE:
            lines.append(f"    USE {SUPPLY_USE[port]} ;")
        else:
            lines.append("    USE SIGNAL ;")
            if port in gate_area:
                lines.append(f"    ANTENNAGATEAREA {gate_area[port]:.6f} ;")
        if port in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, boxes in port_geometry(cell, template, port).items():
            # a LAYER statement with no shape after it is a LEF syntax warning in OpenROAD
            if not boxes:
                continue
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {line}" for line in merged(boxes)]
            covered.setdefault(layer, set()).update(boxes)
        lines += ["    END", f"  END {port}"]
    obstructions = {}
    for shape in cell.shapes:
        if shape.layer in ("li1", "met1") and shape.box not in covered[shape.layer]:
            obstructions.setdefault(shape.layer, []).append(shape.box)
    if obstructions:
        lines.append("  OBS")
        for layer in ("li1", "met1"):
            if obstructions.get(layer):
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {line}" for line in merged(obstructions[layer])]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def port_geometry(cell, template, port):
    if port in ("VPWR", "VGND"):
        return {"met1": [shape.box for shape in cell.net_shapes(port, "met1") if shape.box.width == cell.width]}
    if port == "VPB":
        return {"nwell": [Box(0, template.well_edge, cell.width, cell.height)]}
    if port == "VNB":
        return {"pwell": [Box(0, 0, cell.width, template.well_edge)]}
    # A signal's own met1 belongs to its pin, so that the block router may reach the pin on it.
    return {"li1": [shape.box for shape in cell.net_shapes(port, "li1")],
            "met1": [shape.box for shape in cell.net_shapes(port, "met1")]}


def write(text, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
