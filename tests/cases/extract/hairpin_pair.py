"""Draws the coupled hairpin pair that the extraction tests run on: python3 hairpin_pair.py FOLDER."""

import sys
from pathlib import Path

from roblen import kit
from roblen import layout as drawing

CELL = "hairpin_pair"
WIDTH = 8.0             # TopMetal2 winding width
ARM = 200.0             # arm length inside IND
SPAN = 60.0             # inner span between the arms
GAP = 4.0               # arm to arm, between the two windings
OVERHANG = 1.0          # closing bar past each arm's outer edge
LEAD = 10.0             # arm length below IND, where the port labels sit
IND_MARGIN = 2.0
IND_MARGIN_INNER = 0.5  # between the two windings, to keep the IND regions apart
PIN = 1.0

# WINDINGS name, left edge, nets (la, lb)
WINDINGS = [
    ("XL1", 0.0, ("A1", "B1")),
    ("XL2", 2 * WIDTH + SPAN + GAP, ("A2", "B2")),
]

# SHIELD Metal1 strips under both windings, tied to the tap
STRIP = 4.0
STRIP_SPACE = 6.0
SPINE = 3.0


def outer(left):
    """Left and right outer edges of a winding's closing bar."""
    return left - OVERHANG, left + 2 * WIDTH + SPAN + OVERHANG


def hairpin(cell, name, left, nets):
    right_arm = left + WIDTH + SPAN
    bar_left, bar_right = outer(left)
    drawing.box(cell, "TopMetal2", left, -LEAD, left + WIDTH, ARM)
    drawing.box(cell, "TopMetal2", right_arm, -LEAD, right_arm + WIDTH, ARM)
    drawing.box(cell, "TopMetal2", bar_left, ARM, bar_right, ARM + WIDTH)

    # IND region with LA and LB pins where the arms cross its lower edge
    first = name == WINDINGS[0][0]
    ind_left = bar_left - (IND_MARGIN if first else IND_MARGIN_INNER)
    ind_right = bar_right + (IND_MARGIN_INNER if first else IND_MARGIN)
    drawing.box(cell, "IND", ind_left, 0.0, ind_right, ARM + WIDTH + IND_MARGIN)
    for x, pin in ((left, "LA"), (right_arm, "LB")):
        drawing.box(cell, "IND.pin", x, 0.0, x + WIDTH, PIN)
        drawing.label(cell, "IND.text", pin, x + WIDTH / 2, PIN / 2)
    drawing.label(cell, "TEXT", "inductor2", (left + right_arm + WIDTH) / 2, ARM / 2)

    # ports on the leads, outside IND
    for x, net in zip((left, right_arm), nets):
        drawing.label(cell, "TopMetal2.text", net, x + WIDTH / 2, -LEAD / 2)

    centre = (bar_left + bar_right) / 2
    return {
        "instance": name,
        "la_net": nets[0],
        "lb_net": nets[1],
        "sub_net": "VSS",
        "cut": [centre - 1.0, ARM - 1.0, centre + 1.0, ARM + WIDTH + 1.0],
        "la_point": [left + WIDTH / 2, ARM / 2],
        "lb_point": [right_arm + WIDTH / 2, ARM / 2],
        "path": [[left + WIDTH / 2, -LEAD], [left + WIDTH / 2, ARM + WIDTH / 2],
                 [right_arm + WIDTH / 2, ARM + WIDTH / 2], [right_arm + WIDTH / 2, -LEAD]],
        "width_um": WIDTH,
    }


def shield(cell, left, right):
    y = 0.0
    while y + STRIP <= ARM:
        drawing.box(cell, "Metal1", left, y, right, y + STRIP)
        y += STRIP + STRIP_SPACE
    drawing.box(cell, "Metal1", left - SPINE, -LEAD - 8.0, left, y - STRIP_SPACE)
    tap(cell, left - SPINE, -LEAD - 8.0)


def tap(cell, left, bottom):
    """A p+ substrate tap of 2 um square, its Metal1 joined to the spine and labelled VSS."""
    size = 2.0
    implant = kit.RULES["pSD.c1"]
    drawing.box(cell, "Activ", left, bottom, left + size, bottom + size)
    drawing.box(cell, "pSD", left - implant, bottom - implant, left + size + implant, bottom + size + implant)
    drawing.box(cell, "Metal1", left, bottom, left + size, bottom + size)
    drawing.cut_array(cell, "Cont", left, bottom, left + size, bottom + size,
                      kit.RULES["Cnt.a"], kit.RULES["Cnt.b1"], kit.RULES["Cnt.c"])
    drawing.label(cell, "Metal1.text", "VSS", left + size / 2, bottom + size / 2)


def bridge(cell, left):
    """Joins a winding's two leads through TopMetal1, below the cut and out of sight of TopMetal2."""
    right_arm = left + WIDTH + SPAN
    drawing.box(cell, "TopMetal1", left + 1.0, -LEAD + 1.0, right_arm + WIDTH - 1.0, -LEAD + 4.0)
    for x in (left, right_arm):
        drawing.via_stack(cell, "TopMetal1", "TopMetal2", x + 1.0, -LEAD + 1.0, x + WIDTH - 1.0, -LEAD + 4.0)


def draw(bridged=False):
    """Returns the layout and the windings records, as roblen build writes them.

    With bridged, the first winding's ends are also joined through TopMetal1.
    """
    layout = drawing.new_layout()
    cell = layout.create_cell(CELL)
    windings = [hairpin(cell, name, left, nets) for name, left, nets in WINDINGS]
    if bridged:
        bridge(cell, WINDINGS[0][1])
    shield(cell, outer(WINDINGS[0][1])[0] - 2.0, outer(WINDINGS[-1][1])[1] + 2.0)
    drawing.merge_layers(cell)
    return layout, windings


def write(folder, bridged=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout, _ = draw(bridged)
    path = folder / (f"{CELL}_bridged.gds" if bridged else f"{CELL}.gds")
    drawing.write(layout, path)
    return path


if __name__ == "__main__":
    print(write(sys.argv[1] if len(sys.argv) > 1 else "."))
