"""A closed p+ substrate ring on Activ with Metal1, tied to VSS."""

from dataclasses import dataclass

from .. import kit, units
from .. import layout as drawing
from .base import Primitive, check_name

CONTACT = kit.RULES["Cnt.a"]
CONTACT_SPACE = kit.RULES["Cnt.b1"]
ACTIV_ENCLOSURE = kit.RULES["Cnt.c"]
PSD_ENCLOSURE = kit.RULES["pSD.c1"]
MIN_RING_UM = CONTACT + 2 * ACTIV_ENCLOSURE


@dataclass(frozen=True)
class GuardRing(Primitive):
    """Ring whose inner opening is width by height, lower-left inner corner at the origin."""

    name: str = "guardring"
    width: float | str = "10u"
    height: float | str = "10u"
    ring: float | str = "0.5u"

    def __post_init__(self):
        check_name(self.name)
        ring = units.length("ring", self.ring, minimum=MIN_RING_UM * 1e-6, maximum=kit.MAX_RING)
        width = units.length("width", self.width, minimum=kit.RULES["Act.b"] * 1e-6, maximum=kit.MAX_EXTENT)
        height = units.length("height", self.height, minimum=kit.RULES["Act.b"] * 1e-6, maximum=kit.MAX_EXTENT)
        object.__setattr__(self, "ring", ring)
        object.__setattr__(self, "width", width)
        object.__setattr__(self, "height", height)

    @property
    def ports(self):
        return ("VSS",)

    def spice_lines(self, prefix, nets):
        return []

    @property
    def outer(self):
        """The ring's outer rectangle in um, (left, bottom, right, top)."""
        ring = units.um(self.ring)
        return (-ring, -ring, units.um(self.width) + ring, units.um(self.height) + ring)

    def draw(self, cell):
        self.draw_into(cell, 0.0, 0.0)
        left, bottom, right, top = self.outer
        drawing.label(cell, "Metal1.text", "VSS", left + units.um(self.ring) / 2, (bottom + top) / 2)

    def draw_into(self, cell, x, y):
        """Draws the ring into cell with its inner lower-left corner at (x, y) um, unlabelled."""
        ring = units.um(self.ring)
        left, bottom = x - ring, y - ring
        right, top = x + units.um(self.width) + ring, y + units.um(self.height) + ring
        drawing.ring(cell, "Activ", left, bottom, right, top, ring)
        drawing.ring(cell, "pSD", left - PSD_ENCLOSURE, bottom - PSD_ENCLOSURE,
                     right + PSD_ENCLOSURE, top + PSD_ENCLOSURE, ring + 2 * PSD_ENCLOSURE)
        drawing.ring(cell, "Metal1", left, bottom, right, top, ring)

        # contacts along each side, corners filled by the horizontal sides
        sides = [
            (left, bottom, right, bottom + ring),
            (left, top - ring, right, top),
            (left, bottom + ring, left + ring, top - ring),
            (right - ring, bottom + ring, right, top - ring),
        ]
        for side in sides:
            spacing = CONTACT_SPACE
            horizontal = side[2] - side[0] > side[3] - side[1]
            if not horizontal:
                # keep the vertical runs clear of the corner contacts
                side = (side[0], side[1] + spacing, side[2], side[3] - spacing)
            drawing.cut_array(cell, "Cont", *side, CONTACT, spacing, ACTIV_ENCLOSURE)
