import datetime

import gdstk

from .devices import variant_name
from .geometry import Variant, snap


class DrawError(Exception):
    pass


def _boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def read_variant(cell, tech):
    """The geometry of one PCell variant as drawn in devices.gds."""
    activ = _boxes(cell, tech.layer("Activ.drawing"))
    gates = _boxes(cell, tech.layer("GatPoly.drawing"))
    contacts = _boxes(cell, tech.layer("Cont.drawing"))
    metal = _boxes(cell, tech.layer("Metal1.drawing"))
    if not activ or not gates or not contacts or not metal:
        raise DrawError(f"{cell.name}: variant lacks Activ, GatPoly, Cont or Metal1")
    columns = sorted({snap((box[0][0] + box[1][0]) / 2) for box in contacts})
    if len(columns) != 2:
        raise DrawError(f"{cell.name}: expected two contact columns, found {len(columns)}")
    x0 = min(box[0][0] for box in activ)
    y0 = min(box[0][1] for box in activ)
    x1 = max(box[1][0] for box in activ)
    y1 = max(box[1][1] for box in activ)
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise DrawError(f"{cell.name}: the activ does not start at the cell's origin")
    gate = gates[0]
    return Variant(cell.name, (snap(x0), snap(y0), snap(x1), snap(y1)),
                   (snap(gate[0][0]), snap(gate[0][1]), snap(gate[1][0]), snap(gate[1][1])),
                   tuple(columns), (snap(min(b[0][1] for b in metal)), snap(max(b[1][1] for b in metal))))


def library(devices_path, tech):
    """The device cells of devices.gds, without their labels, and their geometry by variant name."""
    cells = {cell.name: cell for cell in gdstk.read_gds(str(devices_path)).cells}
    for cell in cells.values():
        cell.remove(*cell.labels)
    return cells, {name: read_variant(cell, tech) for name, cell in cells.items()}


def variant_finder(variants, where):
    def variant_of(segment):
        kinds = {variant_name(f.kind, f.w, f.l) for f in segment.fingers}
        if len(kinds) != 1:
            raise DrawError(f"segment {segment.name} mixes variants {sorted(kinds)}")
        name = kinds.pop()
        if name not in variants:
            raise DrawError(f"{where} has no variant {name}")
        return variants[name]
    return variant_of


def write(name, routing, labels, cells, tech, output):
    """The block's GDS with its corner at the origin; returns the shift applied to the axis."""
    shift = routing.half_width
    top = gdstk.Cell(name)
    for item in routing.placed:
        base = routing.levels[item.row].origin_y(item.variant)
        for finger in item.segment.fingers:
            top.add(gdstk.Reference(cells[item.variant.name], (snap(item.x(finger) + shift), base)))
    for shape in routing.canvas.shapes:
        number, datatype = tech.layer(shape.layer)
        x0, y0, x1, y1 = shape.box
        top.add(gdstk.rectangle((snap(x0 + shift), y0), (snap(x1 + shift), y1), layer=number, datatype=datatype))
    for layer, text, x, y in labels:
        number, datatype = tech.layer(layer)
        top.add(gdstk.Label(text, (snap(x + shift), y), layer=number, texttype=datatype))
    number, datatype = tech.layer("prBoundary.drawing")
    top.add(gdstk.rectangle((0, 0), (snap(2 * shift), routing.height), layer=number, datatype=datatype))

    out = gdstk.Library(name, unit=1e-6, precision=1e-9)
    for cell in top.dependencies(True):
        out.add(cell)
    out.add(top)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_suffix(".partial")
    # a fixed timestamp, so that the same sources give the same bytes
    out.write_gds(str(partial), timestamp=datetime.datetime(1970, 1, 1))
    partial.replace(output)
    return shift
