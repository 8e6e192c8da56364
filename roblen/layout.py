"""Layout helpers on top of klayout.db, in micrometres on the 5 nm grid."""

import math
from pathlib import Path

import klayout.db as db

from . import kit

DBU = 0.001


def dbu(value_um):
    """Micrometres to database units, snapped to the 5 nm grid."""
    return int(round(value_um / 0.005)) * 5


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = kit.LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    """Draws a rectangle given in um; returns it in database units."""
    shape = db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def polygon(cell, name, points_um):
    points = [db.Point(dbu(x), dbu(y)) for x, y in points_um]
    shape = db.Polygon(points)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def label(cell, name, text, x, y):
    """A text on a '.text' layer, as the LVS decks read port names."""
    cell.shapes(layer(cell.layout(), name)).insert(db.Text(text, db.Trans(db.Point(dbu(x), dbu(y)))))


def pin(cell, metal, text, left, bottom, right, top):
    """A port: metal, its pin shape and its text at the centre."""
    box(cell, metal, left, bottom, right, top)
    box(cell, f"{metal}.pin", left, bottom, right, top)
    label(cell, f"{metal}.text", text, (left + right) / 2, (bottom + top) / 2)


def cut_array(cell, cut, left, bottom, right, top, size, space, enclosure):
    """Fills a rectangle with square cuts, centred, keeping enclosure to its edges. Returns the count."""
    inner_w = right - left - 2 * enclosure
    inner_h = top - bottom - 2 * enclosure
    columns = max(0, int(math.floor((inner_w + space) / (size + space) + 1e-9)))
    rows = max(0, int(math.floor((inner_h + space) / (size + space) + 1e-9)))
    if columns == 0 or rows == 0:
        return 0
    used_w = columns * size + (columns - 1) * space
    used_h = rows * size + (rows - 1) * space
    x0 = left + (right - left - used_w) / 2
    y0 = bottom + (top - bottom - used_h) / 2
    pitch = size + space
    for column in range(columns):
        for row in range(rows):
            x = _on_grid(x0 + column * pitch)
            y = _on_grid(y0 + row * pitch)
            box(cell, cut, x, y, x + size, y + size)
    return columns * rows


def _on_grid(value_um):
    return round(value_um / 0.005) * 0.005


# Cut size, space (large arrays), enclosure below and above, for each cut
_CUT_RULES = {
    "Via1": ("V1.a", "V1.b1", "V1.c1", "Vn.c1"),
    "Via2": ("Vn.a", "Vn.b1", "Vn.c1", "Vn.c1"),
    "Via3": ("Vn.a", "Vn.b1", "Vn.c1", "Vn.c1"),
    "Via4": ("Vn.a", "Vn.b1", "Vn.c1", "Vn.c1"),
    "TopVia1": ("TV1.a", "TV1.b", "TV1.c", "TV1.d"),
    "TopVia2": ("TV2.a", "TV2.b", "TV2.c", "TV2.d"),
}


def via_stack(cell, bottom_metal, top_metal, left, bottom, right, top):
    """Connects two metals over a rectangle with every metal and cut between them.

    The rectangle must be large enough for at least one cut of every level, and wide
    enough for the widest metal it passes (TopMetal1 1.64 um, TopMetal2 2 um).
    """
    low = kit.METALS.index(bottom_metal)
    high = kit.METALS.index(top_metal)
    if high <= low:
        raise ValueError(f"via stack from {bottom_metal} to {top_metal} goes nowhere")
    for metal in kit.METALS[low:high + 1]:
        box(cell, metal, left, bottom, right, top)
    for metal in kit.METALS[low + 1:high + 1]:
        cut = kit.CUTS[metal]
        size_rule, space_rule, below_rule, above_rule = _CUT_RULES[cut]
        enclosure = max(kit.RULES[below_rule], kit.RULES[above_rule])
        placed = cut_array(cell, cut, left, bottom, right, top,
                           kit.RULES[size_rule], kit.RULES[space_rule], enclosure)
        if placed == 0:
            raise ValueError(f"no {cut} fits in {right - left:.3f} x {top - bottom:.3f} um")


def ring(cell, name, left, bottom, right, top, width):
    """A closed rectangular ring whose outer edge is the given rectangle."""
    box(cell, name, left, bottom, right, bottom + width)
    box(cell, name, left, top - width, right, top)
    box(cell, name, left, bottom + width, left + width, top - width)
    box(cell, name, right - width, bottom + width, right, top - width)


def merge_layers(cell):
    """Merges the shapes of every layer, so that LEF and checks see whole polygons."""
    layout = cell.layout()
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        if shapes.is_empty():
            continue
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        region = db.Region(shapes)
        if region.is_empty():
            continue
        region.merge()
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            shapes.insert(text)


def bbox_um(cell):
    box_dbu = cell.bbox()
    return (box_dbu.left * DBU, box_dbu.bottom * DBU, box_dbu.right * DBU, box_dbu.top * DBU)


class LayoutError(RuntimeError):
    """A GDS file is missing or garbled, or lacks the cell asked for."""


def read_cell(path, name):
    """Reads a GDS file and returns its layout and the cell called name."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"GDS {path} is not a readable layout: {str(error).splitlines()[0]}") from None
    cell = layout.cell(name)
    if cell is None:
        names = sorted(each.name for each in layout.each_cell())
        raise LayoutError(f"GDS {path} has no cell {name} (cells: {', '.join(names) or 'none'})")
    return layout, cell


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
