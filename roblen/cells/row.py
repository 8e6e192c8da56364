"""One row of sg13_lv_nmos fingers between dummy fingers, as the kit's PCells draw them."""

import klayout.db as db

from .. import kit, pcell, units
from .. import layout as drawing
from .base import Primitive

# VERTICAL PLAN, um outward from the devices' edge
BAND_DRAIN = (0.30, 1.00)   # Metal2 track of the drains
BAND_SOURCE = (1.30, 2.00)  # Metal2 track of the sources
BAND_GATE = (2.30, 2.70)    # poly bar and its Metal1 strap
RING_MARGIN = 0.60          # clearance inside the ring on every side

# Metal2 routing
RISER = 0.50
TRACK_SPACE = 0.30
PAD = 3.0
PAD_GAP = 1.0
PAD_OFFSET = 0.50           # ring's outer edge to the pads

# Cuts
CONTACT = kit.RULES["Cnt.a"]
CONTACT_SPACE = kit.RULES["Cnt.b"]
CONTACT_POLY_ENCLOSURE = 0.07
VIA = kit.RULES["V1.a"]
VIA_SPACE = kit.RULES["V1.b"]
VIA_ENCLOSURE = kit.RULES["V1.c1"]
VIA_PAD = VIA + 2 * VIA_ENCLOSURE
BAR_MIN = CONTACT + 2 * CONTACT_POLY_ENCLOSURE + 0.10
ACTIVE_SPACE = kit.RULES["Act.b"]

# PCell fingers narrower than this get no contacts unless they are on a 10 nm grid
NARROW_FINGER = 0.30e-6

DUMMY_SIDES = ("left", "right")


def check_finger_width(width, fingers, given):
    """Refuses a width w that the kit's PCell cannot split into fingers of equal width."""
    finger = width / fingers
    if finger < kit.MIN_W_NMOS * (1 - 1e-9):
        raise units.UnitError("w", given, f"{units.format_si(finger)}m per finger over {fingers} fingers "
                              f"is below the kit's minimum of {units.format_si(kit.MIN_W_NMOS)}m")
    if finger > kit.MAX_W_NMOS * (1 + 1e-9):
        raise units.UnitError("w", given, f"{units.format_si(finger)}m per finger over {fingers} fingers "
                              f"is above the kit's maximum of {units.format_si(kit.MAX_W_NMOS)}m", "m", "maximum")
    step = 10e-9 if finger < NARROW_FINGER else units.GRID_M
    if abs(finger / step - round(finger / step)) > 1e-6:
        raise units.UnitError("w", given, f"{units.format_si(finger)}m per finger over {fingers} fingers "
                              f"is not a multiple of {units.format_si(step)}m")


class FingerRow(Primitive):
    """Mixin for a cell whose devices are fingers of one width in a single row, with dummies at both ends.

    A subclass has the fields l, dummies and common_centroid and a property finger_width, and defines
    sequence() (the active fingers from left to right, named by device) and strip_net(kind, index).
    """

    def runs(self):
        """Groups of fingers drawn by one PCell each: (kind, first active finger, count).

        kind is a device of sequence() or 'dummy'; a dummy run's first finger is None.
        """
        runs = [("dummy", None, self.dummies)]
        for index, device in enumerate(self.sequence()):
            if runs[-1][0] == device:
                kind, first, count = runs[-1]
                runs[-1] = (kind, first, count + 1)
            else:
                runs.append((device, index, 1))
        runs.append(("dummy", None, self.dummies))
        return runs

    def _variant(self, count):
        width_nm = round(self.finger_width * 1e9) * count
        length_nm = round(self.l * 1e9)
        return f"{kit.NMOS}_w{width_nm}n_l{length_nm}n_ng{count}"

    def requests(self):
        counts = sorted({count for _, _, count in self.runs()})
        return [{"name": self._variant(count), "pcell": "nmos",
                 "params": {"w": f"{units.um(self.finger_width) * count:.4f}u",
                            "l": f"{units.um(self.l):.4f}u", "ng": str(count)}}
                for count in counts]

    # ROW

    def _run_nets(self, runs):
        """Net of every strip of every run, left to right."""
        nets = []
        for kind, first, count in runs:
            if kind == "dummy":
                nets.append(["VSS"] * (count + 1))
            else:
                nets.append([self.strip_net(kind, first + strip) for strip in range(count + 1)])
        return nets

    def _abutting(self, run_nets):
        """Whether each run shares its first strip with the run before it.

        In common centroid a diffusion break is mirrored about the row's centre even where the nets
        would allow a shared strip, because an unmatched break would move one side's fingers.
        """
        abut = [False] + [run_nets[position - 1][-1] == run_nets[position][0]
                          for position in range(1, len(run_nets))]
        if self.common_centroid:
            last = len(run_nets)
            abut = [False] + [abut[position] and abut[last - position] for position in range(1, last)]
        return abut

    def _place_runs(self, cell, drawn, shapes):
        """Places one PCell for each run, sharing the end strip where both runs carry the same net."""
        layout = cell.layout()
        strips = {}     # x centre -> (net, owner)
        gates = []      # (left, right, owner)
        runs = self.runs()
        run_nets = self._run_nets(runs)
        abut = self._abutting(run_nets)
        previous = None
        for position, (kind, first, count) in enumerate(runs):
            variant = self._variant(count)
            device = shapes[variant]
            nets = run_nets[position]
            if kind == "dummy":
                owner = "left" if position == 0 else "right"
            else:
                owner = kind

            x = 0.0
            if previous is not None:
                last_strip, last_right = previous
                if abut[position]:
                    x = last_strip - device["strips"][0]
                else:
                    x = last_right + ACTIVE_SPACE - device["active"][0]
            placed = pcell.place(layout, drawn.cell(variant))
            cell.insert(db.CellInstArray(placed.cell_index(), db.Trans(db.Point(drawing.dbu(x), 0))))

            # a shared strip belongs to the active run, not the dummy beside it
            for net, centre in zip(nets, device["strips"]):
                key = round(x + centre, 4)
                if key in strips and strips[key][1] not in DUMMY_SIDES:
                    continue
                strips[key] = (net, owner)
            gates += [(x + left, x + right, owner) for left, right in device["gates"]]
            previous = (x + device["strips"][-1], x + device["active"][1])

        first = shapes[self._variant(runs[0][2])]
        active_gates = [gate for gate in gates if gate[2] not in DUMMY_SIDES]
        return {
            "strips": strips,
            "gates": gates,
            "left": first["active"][0],
            "right": previous[1],
            "top": max(device["top"] for device in shapes.values()),
            "bottom": min(device["bottom"] for device in shapes.values()),
            "strip_width": first["strip_width"],
            "metal": first["metal"],
            "gate_ends": (min(device["gate_ends"][0] for device in shapes.values()),
                          max(device["gate_ends"][1] for device in shapes.values())),
            "gate_left": min(gate[0] for gate in active_gates),
            "gate_right": max(gate[1] for gate in active_gates),
        }

    def _draw_row(self, cell):
        drawn = pcell.draw(self.requests())
        shapes = {request["name"]: device_shapes(drawn.cell(request["name"])) for request in self.requests()}
        return self._place_runs(cell, drawn, shapes)

    # STRAPS AND CUTS

    def _tie_dummies(self, cell, row, ring_left, ring_right):
        """Joins each end's dummy gates and strips to the ring with a strap above the row."""
        bottom, top = row["top"] + BAND_GATE[0], row["top"] + BAND_GATE[1]
        half = row["strip_width"] / 2
        for side in DUMMY_SIDES:
            gates = [gate for gate in row["gates"] if gate[2] == side]
            left = min(gate[0] for gate in gates)
            right = max(gate[1] for gate in gates)
            if side == "left":
                left = min(left, right - BAR_MIN)
            else:
                right = max(right, left + BAR_MIN)
            self._gate_bar(cell, gates, row["gate_ends"], left, right, bottom, top, upward=True)

            for centre_x, (net, owner) in row["strips"].items():
                if owner == side:
                    drawing.box(cell, "Metal1", centre_x - half, row["metal"][0], centre_x + half, top)
                    left = min(left, centre_x - half)
                    right = max(right, centre_x + half)
            if side == "left":
                drawing.box(cell, "Metal1", ring_left, bottom, right, top)
            else:
                drawing.box(cell, "Metal1", left, bottom, ring_right, top)

    def _gate_bar(self, cell, gates, gate_ends, left, right, bottom, top, upward):
        """A poly bar with contacts, and poly from each gate's end to the bar."""
        drawing.box(cell, "GatPoly", left, bottom, right, top)
        drawing.cut_array(cell, "Cont", left, bottom, right, top, CONTACT, CONTACT_SPACE, CONTACT_POLY_ENCLOSURE)
        for gate_left, gate_right, _ in gates:
            if upward:
                drawing.box(cell, "GatPoly", gate_left, gate_ends[1], gate_right, top)
            else:
                drawing.box(cell, "GatPoly", gate_left, bottom, gate_right, gate_ends[0])

    def _strip_to(self, cell, centre_x, row, band, upward):
        """Extends a strip's Metal1 from the row into a track band, with a via pad there."""
        half = row["strip_width"] / 2
        if upward:
            drawing.box(cell, "Metal1", centre_x - half, row["metal"][0], centre_x + half, band[0])
        else:
            drawing.box(cell, "Metal1", centre_x - half, band[1], centre_x + half, row["metal"][1])
        self._via(cell, centre_x, *band)

    def _via(self, cell, centre_x, bottom, top):
        left, right = centre_x - VIA_PAD / 2, centre_x + VIA_PAD / 2
        drawing.box(cell, "Metal1", left, bottom, right, top)
        drawing.box(cell, "Metal2", left, bottom, right, top)
        drawing.cut_array(cell, "Via1", left, bottom, right, top, VIA, VIA_SPACE, VIA_ENCLOSURE)


def device_shapes(cell):
    """Where a drawn PCell has its strips, gates and diffusion, in um from its origin."""
    layout = cell.layout()

    def boxes(name):
        number, datatype = kit.LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            return []
        return [shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()]

    metal = sorted(boxes("Metal1"), key=lambda box: box.left)
    poly = sorted(boxes("GatPoly"), key=lambda box: box.left)
    active = boxes("Activ")
    dbu = layout.dbu
    return {
        "strips": [box.center().x * dbu for box in metal],
        "strip_width": metal[0].width() * dbu,
        "metal": (min(box.bottom for box in metal) * dbu, max(box.top for box in metal) * dbu),
        "gates": [(box.left * dbu, box.right * dbu) for box in poly],
        "gate_ends": (min(box.bottom for box in poly) * dbu, max(box.top for box in poly) * dbu),
        "active": (min(box.left for box in active) * dbu, max(box.right for box in active) * dbu),
        "top": max(max(box.top for box in active), max(box.top for box in metal)) * dbu,
        "bottom": min(min(box.bottom for box in active), min(box.bottom for box in metal)) * dbu,
    }
