"""A kit rppd resistor with Metal2 landing pads, inside a p+ guard ring tied to VSS."""

from dataclasses import dataclass

import klayout.db as db

from .. import kit, pcell, units
from .. import layout as drawing
from .base import CellError, Primitive, check_name
from .guardring import GuardRing

# MODEL TERMS (rppd subcircuit and res_rppd card of the kit's resistors_mod.lib, res_typ)
WIDTH_OFFSET_UM = 0.006 + 0.006  # subcircuit weff plus the card's xw
CONTACT_OHM_UM = 35.0  # rzspec, per end

PAD_UM = 3.0
CLEARANCE_UM = 0.6  # device and pads to the ring's Activ, above EXTB.c with the ring's pSD


@dataclass(frozen=True)
class RppdTerm(Primitive):
    """Straight rppd (b=0) from pad A at the bottom to pad B at the top."""

    name: str = "rppd_term"
    w: float | str = "1u"
    l: float | str = "1u"

    def __post_init__(self):
        check_name(self.name)
        object.__setattr__(self, "w", units.length("w", self.w, minimum=kit.MIN_W_RPPD, maximum=kit.MAX_W_RPPD))
        object.__setattr__(self, "l", units.length("l", self.l, minimum=kit.MIN_L_RPPD, maximum=kit.MAX_L_RPPD))

    @classmethod
    def for_resistance(cls, name, ohms, w):
        """The cell of width w whose nominal resistance is nearest to ohms."""
        target = units.quantity("ohms", ohms, "ohm")
        width = units.length("w", w, minimum=kit.MIN_W_RPPD, maximum=kit.MAX_W_RPPD)
        width_um = units.um(width)
        body = target - 2 * CONTACT_OHM_UM / width_um
        length_um = body * (width_um + WIDTH_OFFSET_UM) / kit.RSH_RPPD
        if length_um * 1e-6 < kit.MIN_L_RPPD * (1 - 1e-9):
            shortest = cls(name=name, w=width, l=kit.MIN_L_RPPD)
            raise units.UnitError("ohms", ohms, f"below {shortest.resistance_ohm:.1f} ohm, the least that an rppd "
                                  f"{units.format_si(width)}m wide can give", "ohm", "minimum")
        if length_um * 1e-6 > kit.MAX_L_RPPD * (1 + 1e-9):
            longest = cls(name=name, w=width, l=kit.MAX_L_RPPD)
            raise units.UnitError("ohms", ohms, f"above {longest.resistance_ohm:.4g} ohm, the most that an rppd "
                                  f"{units.format_si(width)}m wide can give", "ohm", "maximum")
        return cls(name=name, w=width, l=length_um * 1e-6)

    @property
    def resistance_ohm(self):
        """Nominal resistance at tt and 27 C, body and both contact ends."""
        width_um, length_um = units.um(self.w), units.um(self.l)
        body = kit.RSH_RPPD * length_um / (width_um + WIDTH_OFFSET_UM)
        return body + 2 * CONTACT_OHM_UM / width_um

    @property
    def ports(self):
        return ("A", "B", "VSS")

    def spice_lines(self, prefix, nets):
        return [f"XR{prefix}1 {nets['A']} {nets['B']} {nets['VSS']} rppd "
                f"w={units.format_si(self.w)} l={units.format_si(self.l)} b=0 m=1"]

    @property
    def device_name(self):
        return f"rppd_w{round(self.w * 1e9)}n_l{round(self.l * 1e9)}n"

    def requests(self):
        return [{"name": self.device_name, "pcell": "rppd",
                 "params": {"w": units.format_si(self.w), "l": units.format_si(self.l), "b": "0"}}]

    def draw(self, cell):
        layout = cell.layout()
        drawn = pcell.draw(self.requests())
        device = pcell.place(layout, drawn.cell(self.device_name))
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

        # contact strips of the two ends
        strips = sorted(db.Region(device.shapes(drawing.layer(layout, "Metal1"))).merged().each(),
                        key=lambda polygon: polygon.bbox().bottom)
        if len(strips) != 2:
            raise CellError(f"w = {self.w!r}, l = {self.l!r}: the rppd PCell drew {len(strips)} Metal1 ends")
        low, high = (polygon.bbox() for polygon in strips)

        # PADS
        width_um = units.um(self.w)
        pad_width = max(PAD_UM, low.width() * drawing.DBU)
        left = drawing.dbu(width_um / 2 - pad_width / 2) * drawing.DBU
        right = left + pad_width
        pad_a = (left, low.top * drawing.DBU - PAD_UM, right, low.top * drawing.DBU)
        pad_b = (left, high.bottom * drawing.DBU, right, high.bottom * drawing.DBU + PAD_UM)
        via_a = (left, pad_a[1], right, low.bottom * drawing.DBU)
        via_b = (left, high.top * drawing.DBU, right, pad_b[3])
        for port, pad, vias in (("A", pad_a, via_a), ("B", pad_b, via_b)):
            drawing.box(cell, "Metal1", *pad)
            drawing.box(cell, "Metal2", *pad)
            drawing.cut_array(cell, "Via1", *vias, kit.RULES["V1.a"], kit.RULES["V1.b1"],
                              kit.RULES["V1.c1"])
            drawing.label(cell, "Metal2.text", port, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)

        # GUARD RING
        extent = device.bbox()
        inner_left = min(extent.left * drawing.DBU, left) - CLEARANCE_UM
        inner_right = max(extent.right * drawing.DBU, right) + CLEARANCE_UM
        inner_bottom = min(extent.bottom * drawing.DBU, pad_a[1]) - CLEARANCE_UM
        inner_top = max(extent.top * drawing.DBU, pad_b[3]) + CLEARANCE_UM
        ring = GuardRing(name=f"{self.name}_ring", width=(inner_right - inner_left) * 1e-6,
                         height=(inner_top - inner_bottom) * 1e-6)
        ring.draw_into(cell, inner_left, inner_bottom)
        ring_um = units.um(ring.ring)
        drawing.label(cell, "Metal1.text", "VSS", inner_left - ring_um / 2, (inner_bottom + inner_top) / 2)
