"""A patterned Metal1 ground shield: strips joined by a spine at one end, tied to VSS by a p+ tap."""

from dataclasses import dataclass

from .. import kit, units
from .. import layout as drawing
from .base import CellError, Primitive, check_name

# TAP
TAP_UM = 1.2
TAP_PSD_UM = 0.1
TAP_CLEARANCE_UM = 1.0

ORIENTATIONS = ("horizontal", "vertical")


def strip_space_um(strip_um, run_um):
    """Least Metal1 space between strips of this width and parallel run (M1.b, M1.e, M1.f)."""
    if strip_um > 10.0 and run_um > 10.0:
        return kit.RULES["M1.f"]
    if strip_um > 0.3 and run_um > 1.0:
        return kit.RULES["M1.e"]
    return kit.RULES["M1.b"]


def draw_tap(cell, left, bottom):
    """A p+ substrate tap with its Metal1, lower-left corner of the Activ at (left, bottom) um."""
    right, top = left + TAP_UM, bottom + TAP_UM
    drawing.box(cell, "Activ", left, bottom, right, top)
    drawing.box(cell, "pSD", left - TAP_PSD_UM, bottom - TAP_PSD_UM, right + TAP_PSD_UM, top + TAP_PSD_UM)
    drawing.box(cell, "Metal1", left, bottom, right, top)
    drawing.cut_array(cell, "Cont", left, bottom, right, top,
                      kit.RULES["Cnt.a"], kit.RULES["Cnt.b"], kit.RULES["Cnt.c"])
    return (left + right) / 2, (bottom + top) / 2


@dataclass(frozen=True)
class Shield(Primitive):
    """Strips under a width by height footprint whose lower-left corner is the origin.

    Horizontal strips run along x and hang from a spine on the footprint's left side; vertical
    strips run along y from a spine on its bottom side. The tap sits outside the footprint,
    beyond the spine's lower or left end.
    """

    name: str = "shield"
    width: float | str = "100u"
    height: float | str = "100u"
    strip: float | str = "1u"
    pitch: float | str = "2u"
    spine: float | str = "2u"
    orientation: str = "horizontal"

    def __post_init__(self):
        check_name(self.name)
        if self.orientation not in ORIENTATIONS:
            raise CellError(f"orientation = {self.orientation!r}: one of {', '.join(ORIENTATIONS)}")
        minimum = kit.MIN_W_M1
        strip = units.length("strip", self.strip, minimum=minimum, maximum=kit.MAX_EXTENT)
        spine = units.length("spine", self.spine, minimum=max(minimum, TAP_UM * 1e-6), maximum=kit.MAX_EXTENT)
        width = units.length("width", self.width, minimum=spine + strip, maximum=kit.MAX_EXTENT)
        height = units.length("height", self.height, minimum=spine + strip, maximum=kit.MAX_EXTENT)
        run = units.um(width if self.orientation == "horizontal" else height)
        space = strip_space_um(units.um(strip), run) * 1e-6
        pitch = units.length("pitch", self.pitch, minimum=strip + space, maximum=kit.MAX_EXTENT)
        for field, value in (("strip", strip), ("pitch", pitch), ("spine", spine),
                             ("width", width), ("height", height)):
            object.__setattr__(self, field, value)

    @property
    def ports(self):
        return ("VSS",)

    def spice_lines(self, prefix, nets):
        return []

    def draw(self, cell):
        x, y = self.draw_into(cell, 0.0, 0.0)
        drawing.label(cell, "Metal1.text", "VSS", x, y)

    def draw_into(self, cell, left, bottom):
        """Draws the shield with its footprint's lower-left corner at (left, bottom) um.

        Returns the tap's centre, where a VSS label can go.
        """
        strip = units.um(self.strip)
        pitch = units.um(self.pitch)
        spine = units.um(self.spine)
        along = units.um(self.width if self.orientation == "horizontal" else self.height)
        across = units.um(self.height if self.orientation == "horizontal" else self.width)

        # STRIPS AND SPINE in a frame where strips run along x
        boxes = []
        offset = 0.0
        while offset + strip <= across + 1e-9:
            boxes.append((0.0, offset, along, offset + strip))
            offset += pitch
        tap_low = -TAP_CLEARANCE_UM - TAP_UM
        boxes.append((0.0, tap_low, spine, across))

        def place(x, y):
            if self.orientation == "horizontal":
                return left + x, bottom + y
            return left + y, bottom + x

        for x0, y0, x1, y1 in boxes:
            (a, b), (c, d) = place(x0, y0), place(x1, y1)
            drawing.box(cell, "Metal1", min(a, c), min(b, d), max(a, c), max(b, d))

        # TAP beyond the spine's end, outside the footprint
        tap_x, tap_y = place(0.0, tap_low)
        return draw_tap(cell, tap_x, tap_y)
