"""An array of kit cap_cmim units whose top plates share TopMetal1 and bottom plates share Metal5."""

import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit, pcell, units
from .. import layout as drawing
from .base import CellError, Primitive, check_name

# MODEL TERMS (cmim_core card of the kit's capacitors_mod.lib, cap_typ)
AREA_F_PER_UM2 = kit.CMIM_F_PER_M2 * 1e-12
PERIMETER_F_PER_UM = 40e-18

MIN_AREA_UM2 = 1.30  # MIM.f
MAX_AREA_UM2 = 5625.0  # MIM.g
SPACE_UM = kit.RULES["MIM.b"]
METAL5_ENCLOSURE_UM = kit.RULES["MIM.c"]


@dataclass(frozen=True)
class MimArray(Primitive):
    """columns by rows units of w by l; PLUS is the top plate, MINUS the bottom plate."""

    name: str = "mim_array"
    w: float | str = "5u"
    l: float | str = "5u"
    columns: int = 1
    rows: int = 1

    def __post_init__(self):
        check_name(self.name)
        w = units.length("w", self.w, minimum=kit.MIN_W_MIM, maximum=kit.MAX_W_MIM)
        l = units.length("l", self.l, minimum=kit.MIN_W_MIM, maximum=kit.MAX_W_MIM)
        area = units.um(w) * units.um(l)
        if area < MIN_AREA_UM2 * (1 - 1e-9) or area > MAX_AREA_UM2 * (1 + 1e-9):
            reason = (f"a unit of {area:.4g} um2 is outside {MIN_AREA_UM2} to {MAX_AREA_UM2} um2 "
                      f"(Layout Rules, section 6.11, MIM.f and MIM.g)")
            raise CellError(f"w = {self.w!r}, l = {self.l!r}: {reason}", ("w", "l"), reason)
        object.__setattr__(self, "w", w)
        object.__setattr__(self, "l", l)
        columns = units.count("columns", self.columns, maximum=kit.MAX_UNITS)
        rows = units.count("rows", self.rows, maximum=kit.MAX_UNITS)
        extent = (columns * (units.um(w) + SPACE_UM), rows * (units.um(l) + SPACE_UM))
        largest = units.um(kit.MAX_EXTENT)
        if max(extent) > largest * (1 + 1e-9):
            reason = (f"the array spans {extent[0]:.10g} by {extent[1]:.10g} um, "
                      f"beyond the maximum extent of {largest:g} um")
            raise CellError(f"w = {self.w!r}, l = {self.l!r}, columns = {columns}, rows = {rows}: {reason}",
                            ("w", "l", "columns", "rows"), reason)
        object.__setattr__(self, "columns", columns)
        object.__setattr__(self, "rows", rows)

    @property
    def units_count(self):
        return self.columns * self.rows

    @property
    def capacitance_f(self):
        """Nominal capacitance at tt and 27 C, area and perimeter terms of every unit."""
        width_um, length_um = units.um(self.w), units.um(self.l)
        unit = AREA_F_PER_UM2 * width_um * length_um + PERIMETER_F_PER_UM * 2 * (width_um + length_um)
        return unit * self.units_count

    @staticmethod
    def square_side_um(capacitance_f):
        """Side in um of one square unit whose area and edge give capacitance_f, the inverse of capacitance_f."""
        area, edge = AREA_F_PER_UM2, PERIMETER_F_PER_UM
        return (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * capacitance_f)) / (2 * area)

    @property
    def ports(self):
        return ("PLUS", "MINUS")

    def spice_lines(self, prefix, nets):
        # One line with m: signoff's lvs merges the parallel units, and one line per unit passes too.
        return [f"XC{prefix}1 {nets['PLUS']} {nets['MINUS']} cap_cmim "
                f"w={units.format_si(self.w)} l={units.format_si(self.l)} m={self.units_count}"]

    @property
    def device_name(self):
        return f"cmim_w{round(self.w * 1e9)}n_l{round(self.l * 1e9)}n"

    def requests(self):
        return [{"name": self.device_name, "pcell": "cmim",
                 "params": {"w": units.format_si(self.w), "l": units.format_si(self.l)}}]

    def draw(self, cell):
        layout = cell.layout()
        drawn = pcell.draw(self.requests())
        device = pcell.place(layout, drawn.cell(self.device_name))

        # UNITS
        width_um, length_um = units.um(self.w), units.um(self.l)
        pitch_x, pitch_y = width_um + SPACE_UM, length_um + SPACE_UM
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(),
                                     db.Vector(drawing.dbu(pitch_x), 0), db.Vector(0, drawing.dbu(pitch_y)),
                                     self.columns, self.rows))

        # SHARED PLATES
        # TopMetal1 covers the gaps between units, so that its only edges are outside every MIM (MIM.e).
        top_plate = db.Region(device.shapes(drawing.layer(layout, "TopMetal1"))).bbox()
        if top_plate.empty():
            raise CellError(f"w = {self.w!r}, l = {self.l!r}: the cmim PCell drew no TopMetal1")
        span_x = (self.columns - 1) * pitch_x
        span_y = (self.rows - 1) * pitch_y
        top = _widened((top_plate.left * drawing.DBU, top_plate.bottom * drawing.DBU,
                        top_plate.right * drawing.DBU + span_x, top_plate.top * drawing.DBU + span_y))
        bottom = (-METAL5_ENCLOSURE_UM, -METAL5_ENCLOSURE_UM,
                  width_um + span_x + METAL5_ENCLOSURE_UM, length_um + span_y + METAL5_ENCLOSURE_UM)
        drawing.box(cell, "TopMetal1", *top)
        drawing.box(cell, "Metal5", *bottom)

        # PORT LABELS
        drawing.label(cell, "TopMetal1.text", "PLUS", (top[0] + top[2]) / 2, (top[1] + top[3]) / 2)
        drawing.label(cell, "Metal5.text", "MINUS", -METAL5_ENCLOSURE_UM / 2, (bottom[1] + bottom[3]) / 2)


def _widened(plate):
    """Grows a plate about its centre to TM1.a, which the PCell's TopMetal1 misses on narrow units."""
    left, bottom, right, top = plate
    grid = kit.RULES["grid"]
    grow_x = math.ceil(max(0.0, kit.RULES["TM1.a"] - (right - left)) / 2 / grid - 1e-6) * grid
    grow_y = math.ceil(max(0.0, kit.RULES["TM1.a"] - (top - bottom)) / 2 / grid - 1e-6) * grid
    return (left - grow_x, bottom - grow_y, right + grow_x, top + grow_y)
