"""A matched pair of sg13_lv_nmos, interdigitated between dummies inside one guard ring."""

from dataclasses import dataclass

import klayout.db as db

from .. import kit, pcell, units
from .. import layout as drawing
from .base import CellError, Primitive, check_name
from .guardring import GuardRing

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


@dataclass(frozen=True)
class DiffPair(Primitive):
    """Two sg13_lv_nmos, A and B, of w each in fingers of w/fingers, with dummies at both ends.

    Fingers go in pairs that share a drain, in the order A B B A repeated along the row, and
    a device with an odd count puts its last finger after the pairs (A then B). The row's
    two ends carry dummy fingers whose gate, source and drain are on VSS. A's drain, source
    and gate leave on the top side, B's on the bottom side, each on a Metal2 pad outside
    the ring. With shared_source the sources are VSS; otherwise A and B have their own
    sources SA and SB, and the diffusion is broken wherever two source nets would meet.
    """

    name: str = "diffpair"
    w: float | str = "10u"
    l: float | str = "0.13u"
    fingers: int = 4
    dummies: int = 2
    shared_source: bool = True

    def __post_init__(self):
        check_name(self.name)
        if not isinstance(self.shared_source, bool):
            raise CellError(f"shared_source = {self.shared_source!r}: True or False is needed")
        fingers = units.count("fingers", self.fingers, minimum=1, maximum=kit.MAX_NG_NMOS)
        dummies = units.count("dummies", self.dummies, minimum=1, maximum=kit.MAX_NG_NMOS)
        length = units.length("l", self.l, minimum=kit.MIN_L_NMOS, maximum=kit.MAX_L_NMOS)
        width = units.length("w", self.w)

        finger = width / fingers
        if finger < kit.MIN_W_NMOS * (1 - 1e-9):
            raise units.UnitError("w", self.w, f"{units.format_si(finger)}m per finger over {fingers} fingers "
                                  f"is below the kit's minimum of {units.format_si(kit.MIN_W_NMOS)}m")
        if finger > kit.MAX_W_NMOS * (1 + 1e-9):
            raise units.UnitError("w", self.w, f"{units.format_si(finger)}m per finger over {fingers} fingers "
                                  f"is above the kit's maximum of {units.format_si(kit.MAX_W_NMOS)}m", "m", "maximum")
        step = 10e-9 if finger < NARROW_FINGER else units.GRID_M
        if abs(finger / step - round(finger / step)) > 1e-6:
            raise units.UnitError("w", self.w, f"{units.format_si(finger)}m per finger over {fingers} fingers "
                                  f"is not a multiple of {units.format_si(step)}m")

        object.__setattr__(self, "w", width)
        object.__setattr__(self, "l", length)
        object.__setattr__(self, "fingers", fingers)
        object.__setattr__(self, "dummies", dummies)

    @property
    def ports(self):
        if self.shared_source:
            return ("DA", "GA", "DB", "GB", "VSS")
        return ("DA", "GA", "SA", "DB", "GB", "SB", "VSS")

    @property
    def finger_width(self):
        return units.snap(self.w / self.fingers)

    def spice_lines(self, prefix, nets):
        # Shorted dummies are dropped by the LVS match, so the schematic leaves them out.
        vss = nets["VSS"]
        lines = []
        for device in ("A", "B"):
            source = vss if self.shared_source else nets[f"S{device}"]
            lines.append(f"XM{prefix}{device} {nets['D' + device]} {nets['G' + device]} {source} {vss} "
                         f"{kit.NMOS} w={units.format_si(self.w)} l={units.format_si(self.l)} "
                         f"ng={self.fingers} m=1")
        return lines

    # ROW

    def sequence(self):
        """The active fingers from left to right, as 'A' and 'B'."""
        pairs, odd = divmod(self.fingers, 2)
        order = []
        for unit in range(2 * pairs):
            device = "A" if unit % 4 in (0, 3) else "B"
            order += [device, device]
        if odd:
            order += ["A", "B"]
        return order

    def runs(self):
        """Groups of fingers drawn by one PCell each: (kind, first active finger, count).

        kind is 'A', 'B' or 'dummy'; a dummy run's first finger is None.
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

    def strip_net(self, kind, index):
        """Net of the strip left of active finger index in a run of device kind (2 * fingers is the last strip)."""
        if index % 2:
            return f"D{kind}"
        return "VSS" if self.shared_source else f"S{kind}"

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

    # DRAWING

    def draw(self, cell):
        drawn = pcell.draw(self.requests())
        shapes = {request["name"]: _device_shapes(drawn.cell(request["name"])) for request in self.requests()}
        row = self._place_runs(cell, drawn, shapes)

        # guard ring
        ring = GuardRing(name=f"{self.name}_ring",
                         width=(row["right"] - row["left"] + 2 * RING_MARGIN) * 1e-6,
                         height=(row["top"] - row["bottom"] + 2 * (BAND_GATE[1] + RING_MARGIN)) * 1e-6)
        ring_width = units.um(ring.ring)
        inner_left = row["left"] - RING_MARGIN
        inner_bottom = row["bottom"] - BAND_GATE[1] - RING_MARGIN
        inner_right = inner_left + units.um(ring.width)
        inner_top = inner_bottom + units.um(ring.height)
        ring.draw_into(cell, inner_left, inner_bottom)
        drawing.label(cell, "Metal1.text", "VSS", inner_left - ring_width / 2, (inner_bottom + inner_top) / 2)

        self._tie_dummies(cell, row, inner_left - ring_width, inner_right + ring_width)
        self._draw_side(cell, row, "A", inner_top + ring_width, inner_right + ring_width / 2)
        self._draw_side(cell, row, "B", inner_bottom - ring_width, inner_right + ring_width / 2)

    def _place_runs(self, cell, drawn, shapes):
        """Places one PCell for each run, sharing the end strip where both runs carry the same net."""
        layout = cell.layout()
        strips = {}     # x centre -> (net, owner)
        gates = []      # (left, right, owner)
        runs = self.runs()
        previous = None
        for position, (kind, first, count) in enumerate(runs):
            variant = self._variant(count)
            device = shapes[variant]
            if kind == "dummy":
                owner = "left" if position == 0 else "right"
                nets = ["VSS"] * (count + 1)
            else:
                owner = kind
                nets = [self.strip_net(kind, first + strip) for strip in range(count + 1)]

            x = 0.0
            if previous is not None:
                last_net, last_strip, last_right = previous
                if last_net == nets[0]:
                    x = last_strip - device["strips"][0]
                else:
                    x = last_right + ACTIVE_SPACE - device["active"][0]
            placed = pcell.place(layout, drawn.cell(variant))
            cell.insert(db.CellInstArray(placed.cell_index(), db.Trans(db.Point(drawing.dbu(x), 0))))

            # a shared strip belongs to the active run, not the dummy beside it
            for net, centre in zip(nets, device["strips"]):
                key = round(x + centre, 4)
                if key in strips and strips[key][1] in ("A", "B"):
                    continue
                strips[key] = (net, owner)
            gates += [(x + left, x + right, owner) for left, right in device["gates"]]
            previous = (nets[-1], x + device["strips"][-1], x + device["active"][1])

        first = shapes[self._variant(runs[0][2])]
        active_gates = [gate for gate in gates if gate[2] in ("A", "B")]
        return {
            "strips": strips,
            "gates": gates,
            "left": first["active"][0],
            "right": previous[2],
            "top": max(device["top"] for device in shapes.values()),
            "bottom": min(device["bottom"] for device in shapes.values()),
            "strip_width": first["strip_width"],
            "metal": first["metal"],
            "gate_ends": (min(device["gate_ends"][0] for device in shapes.values()),
                          max(device["gate_ends"][1] for device in shapes.values())),
            "gate_left": min(gate[0] for gate in active_gates),
            "gate_right": max(gate[1] for gate in active_gates),
        }

    def _tie_dummies(self, cell, row, ring_left, ring_right):
        """Joins each end's dummy gates and strips to the ring with a strap above the row."""
        bottom, top = row["top"] + BAND_GATE[0], row["top"] + BAND_GATE[1]
        half = row["strip_width"] / 2
        for side in ("left", "right"):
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

    def _draw_side(self, cell, row, device, ring_edge, ring_via_x):
        """Gate bar, tracks and pads of one device: A above the row, B below it."""
        upward = device == "A"
        edge = row["top"] if upward else row["bottom"]
        outward = 1 if upward else -1

        def band(near, far):
            ends = (edge + outward * near, edge + outward * far)
            return min(ends), max(ends)

        def riser(left, right, band_from):
            near = band_from[0] if upward else band_from[1]
            far = pad_band[0] if upward else pad_band[1]
            drawing.box(cell, "Metal2", left, min(near, far), right, max(near, far))

        drain_band = band(*BAND_DRAIN)
        source_band = band(*BAND_SOURCE)
        gate_band = band(*BAND_GATE)
        clearance = abs(ring_edge - edge) + PAD_OFFSET
        pad_band = band(clearance, clearance + PAD)
        centre = round((row["gate_left"] + row["gate_right"]) / 2 / 0.005) * 0.005

        # gates
        gates = [gate for gate in row["gates"] if gate[2] == device]
        self._gate_bar(cell, gates, row["gate_ends"], row["gate_left"], row["gate_right"], *gate_band, upward)
        drawing.box(cell, "Metal1", row["gate_left"], gate_band[0], row["gate_right"], gate_band[1])
        self._via(cell, centre, *gate_band)
        gate_pad = (centre - PAD / 2, centre + PAD / 2)
        riser(centre - RISER / 2, centre + RISER / 2, gate_band)
        drawing.pin(cell, "Metal2", f"G{device}", gate_pad[0], pad_band[0], gate_pad[1], pad_band[1])

        # strips into their tracks
        drain_net = f"D{device}"
        source_net = "VSS" if self.shared_source else f"S{device}"
        drains = sorted(x for x, (net, _) in row["strips"].items() if net == drain_net)
        sources = sorted(x for x, (net, owner) in row["strips"].items()
                         if net == source_net and owner in ("A", "B"))
        for centre_x in drains:
            self._strip_to(cell, centre_x, row, drain_band, upward)
        for centre_x in sources:
            self._strip_to(cell, centre_x, row, source_band, upward)

        # drain track, leaving past the left end of the source track
        source_left = sources[0] - VIA_PAD / 2
        drain_pad_right = min(source_left - TRACK_SPACE, gate_pad[0] - PAD_GAP)
        drawing.box(cell, "Metal2", drain_pad_right - RISER, drain_band[0],
                    drains[-1] + VIA_PAD / 2, drain_band[1])
        riser(drain_pad_right - RISER, drain_pad_right, drain_band)
        drawing.pin(cell, "Metal2", drain_net, drain_pad_right - PAD, pad_band[0], drain_pad_right, pad_band[1])

        # source track, onto the ring's right side or to its own pad
        if self.shared_source:
            self._via(cell, ring_via_x, *source_band)
            drawing.box(cell, "Metal2", source_left, source_band[0], ring_via_x + VIA_PAD / 2, source_band[1])
            return
        source_pad_left = 2 * centre - drain_pad_right
        drawing.box(cell, "Metal2", source_left, source_band[0],
                    max(sources[-1] + VIA_PAD / 2, source_pad_left + RISER), source_band[1])
        riser(source_pad_left, source_pad_left + RISER, source_band)
        drawing.pin(cell, "Metal2", source_net, source_pad_left, pad_band[0], source_pad_left + PAD, pad_band[1])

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


def _device_shapes(cell):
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
