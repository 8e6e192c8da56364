"""An sg13_lv_nmos current mirror: a diode-connected reference and its outputs in one row inside a guard ring."""

import math
from dataclasses import dataclass

from .. import kit, units
from .. import layout as drawing
from .base import CellError, check_name
from .guardring import GuardRing
from .row import (BAND_DRAIN, BAND_GATE, BAND_SOURCE, DUMMY_SIDES, PAD, PAD_GAP, PAD_OFFSET, RING_MARGIN, RISER,
                  VIA_PAD, FingerRow, check_finger_width)

TRACK_PITCH = BAND_SOURCE[0] - BAND_DRAIN[0]  # one Metal2 track below the row for VSS and for each output
PAD_PITCH = PAD + PAD_GAP


@dataclass(frozen=True)
class Mirror(FingerRow):
    """A reference of w in fingers of w/fingers, and an output OUTk of ratios[k-1] * w for each ratio.

    Every finger has the same width and the length l, so output k has ratios[k-1] times the
    reference's fingers. The reference is diode-connected: its drain and every gate are REF, and
    every source is VSS. Dummy fingers at both ends of the row have gate, source and drain on VSS.
    Without common_centroid each device's fingers are grouped, the reference first.

    REF leaves above the ring from the gate strap, which also takes the reference's drains. Below
    the row the sources run on the inner Metal2 track to the ring's right side, and each output has
    a track further out and a pad below the ring, OUT1 to OUTn from left to right.

    With common_centroid the order is a mirror image about the row's centre, so every device's
    gate-finger centroid lies on that centre. Half of each device's fingers are spread over the
    left half in proportion to the counts. At most one device may have an odd finger count, and
    its last finger goes in the middle, so an odd reference count needs even ratios. The order is
    built from drain-sharing pairs where every count is even and at most one device has an odd
    number of pairs, and the row then needs no diffusion break.
    """

    name: str = "mirror"
    w: float | str = "2u"
    l: float | str = "0.13u"
    fingers: int = 2
    ratios: tuple = (5,)
    dummies: int = 2
    common_centroid: bool = False

    def __post_init__(self):
        check_name(self.name)
        if not isinstance(self.common_centroid, bool):
            raise CellError(f"common_centroid = {self.common_centroid!r}: True or False is needed",
                            ("common_centroid",))
        fingers = units.count("fingers", self.fingers, minimum=1, maximum=kit.MAX_NG_NMOS)
        dummies = units.count("dummies", self.dummies, minimum=1, maximum=kit.MAX_NG_NMOS)
        length = units.length("l", self.l, minimum=kit.MIN_L_NMOS, maximum=kit.MAX_L_NMOS)
        width = units.length("w", self.w)
        check_finger_width(width, fingers, self.w)
        ratios = self._checked_ratios(fingers)

        if self.common_centroid:
            odd = [count for count in (fingers,) + tuple(ratio * fingers for ratio in ratios) if count % 2]
            if len(odd) > 1:
                raise CellError(f"fingers = {self.fingers!r}, ratios = {self.ratios!r}, common_centroid = True: "
                                f"{len(odd)} devices have an odd finger count, and at most one can sit at "
                                f"the row's centre", ("fingers", "ratios", "common_centroid"))

        object.__setattr__(self, "w", width)
        object.__setattr__(self, "l", length)
        object.__setattr__(self, "fingers", fingers)
        object.__setattr__(self, "ratios", ratios)
        object.__setattr__(self, "dummies", dummies)

    def _checked_ratios(self, fingers):
        if isinstance(self.ratios, (str, bytes)) or not isinstance(self.ratios, (tuple, list)):
            raise CellError(f"ratios = {self.ratios!r}: a tuple of whole numbers, one for each output, is needed",
                            ("ratios",))
        checked = []
        for output, ratio in enumerate(self.ratios, 1):
            if isinstance(ratio, bool) or not isinstance(ratio, int):
                if isinstance(ratio, float) and ratio.is_integer():
                    ratio = int(ratio)
                else:
                    raise units.UnitError("ratios", self.ratios, f"OUT{output} has {ratio!r}, not a whole number")
            if ratio < 1:
                raise units.UnitError("ratios", self.ratios, f"OUT{output} has {ratio}, and a ratio is at least 1")
            if ratio * fingers > kit.MAX_NG_NMOS:
                raise units.UnitError("ratios", self.ratios, f"OUT{output} has {ratio} x {fingers} fingers, above "
                                      f"the kit's maximum of {kit.MAX_NG_NMOS}")
            checked.append(ratio)
        return tuple(checked)

    @property
    def outputs(self):
        return tuple(f"OUT{output}" for output in range(1, len(self.ratios) + 1))

    @property
    def ports(self):
        return ("REF",) + self.outputs + ("VSS",)

    @property
    def finger_width(self):
        return units.snap(self.w / self.fingers)

    def finger_counts(self):
        """Fingers of each device, the reference first."""
        counts = {"REF": self.fingers}
        for output, ratio in zip(self.outputs, self.ratios):
            counts[output] = ratio * self.fingers
        return counts

    def spice_lines(self, prefix, nets):
        # Shorted dummies are dropped by the LVS match, so the schematic leaves them out.
        gate, vss = nets["REF"], nets["VSS"]
        lines = []
        devices = [("R", gate, 1)] + [(f"O{index}", nets[output], ratio)
                                       for index, (output, ratio) in enumerate(zip(self.outputs, self.ratios), 1)]
        for suffix, drain, ratio in devices:
            lines.append(f"XM{prefix}{suffix} {drain} {gate} {vss} {vss} {kit.NMOS} "
                         f"w={units.format_si(units.snap(ratio * self.w))} l={units.format_si(self.l)} "
                         f"ng={ratio * self.fingers} m=1")
        return lines

    # ROW

    def sequence(self):
        """The active fingers from left to right, named by their drain net (REF, OUT1, ...)."""
        counts = self.finger_counts()
        if not self.common_centroid:
            return [device for device, count in counts.items() for _ in range(count)]

        pairs = all(count % 2 == 0 for count in counts.values()) \
            and sum(count // 2 % 2 for count in counts.values()) <= 1
        size = 2 if pairs else 1
        blocks = {device: count // size for device, count in counts.items()}

        # spread each device's half over the left half, in proportion to its count
        keyed = []
        for order, (device, number) in enumerate(blocks.items()):
            half = number // 2
            keyed += [((index + 0.5) / half, order, device) for index in range(half)]
        left = [device for _, _, device in sorted(keyed)]
        middle = [device for device, number in blocks.items() if number % 2]
        return [device for device in left + middle + left[::-1] for _ in range(size)]

    def strip_net(self, kind, index):
        """Net of the strip left of active finger index in a run of device kind."""
        return kind if index % 2 else "VSS"

    # DRAWING

    def draw(self, cell):
        row = self._draw_row(cell)
        strips = row["strips"]
        drains = {device: sorted(x for x, (net, _) in strips.items() if net == device)
                  for device in ("REF",) + self.outputs}
        sources = sorted(x for x, (net, owner) in strips.items() if net == "VSS" and owner not in DUMMY_SIDES)

        # output pads, each riser left of every track further out
        count = len(self.outputs)
        pad_right = {}
        if count:
            last = min(drains[output][0] - VIA_PAD / 2 + RISER + (count - index) * PAD_PITCH
                       for index, output in enumerate(self.outputs, 1))
            last = math.floor(last / 0.005 + 1e-6) * 0.005
            pad_right = {output: last - (count - index) * PAD_PITCH for index, output in enumerate(self.outputs, 1)}

        # guard ring
        inner_left = min([row["left"]] + [right - RISER for right in pad_right.values()]) - RING_MARGIN
        inner_bottom = row["bottom"] - BAND_DRAIN[1] - count * TRACK_PITCH - RING_MARGIN
        ring = GuardRing(name=f"{self.name}_ring",
                         width=(row["right"] + RING_MARGIN - inner_left) * 1e-6,
                         height=(row["top"] + BAND_GATE[1] + RING_MARGIN - inner_bottom) * 1e-6)
        ring_width = units.um(ring.ring)
        inner_right = inner_left + units.um(ring.width)
        inner_top = inner_bottom + units.um(ring.height)
        ring.draw_into(cell, inner_left, inner_bottom)
        drawing.label(cell, "Metal1.text", "VSS", inner_left - ring_width / 2, (inner_bottom + inner_top) / 2)

        self._tie_dummies(cell, row, inner_left - ring_width, inner_right + ring_width)
        self._draw_reference(cell, row, drains["REF"], inner_top + ring_width)

        # sources onto the ring's right side
        source_band = self._band(row, 0)
        for centre_x in sources:
            self._strip_to(cell, centre_x, row, source_band, upward=False)
        ring_via_x = inner_right + ring_width / 2
        self._via(cell, ring_via_x, *source_band)
        drawing.box(cell, "Metal2", sources[0] - VIA_PAD / 2, source_band[0], ring_via_x + VIA_PAD / 2,
                    source_band[1])

        # output tracks and pads
        pad_top = inner_bottom - ring_width - PAD_OFFSET
        for index, output in enumerate(self.outputs, 1):
            band = self._band(row, index)
            for centre_x in drains[output]:
                self._strip_to(cell, centre_x, row, band, upward=False)
            right = pad_right[output]
            drawing.box(cell, "Metal2", right - RISER, band[0], drains[output][-1] + VIA_PAD / 2, band[1])
            drawing.box(cell, "Metal2", right - RISER, pad_top, right, band[1])
            drawing.pin(cell, "Metal2", output, right - PAD, pad_top - PAD, right, pad_top)

    def _band(self, row, index):
        """Track index below the row, 0 for VSS and k for OUTk, as (bottom, top)."""
        near = BAND_DRAIN[0] + index * TRACK_PITCH
        far = BAND_DRAIN[1] + index * TRACK_PITCH
        return row["bottom"] - far, row["bottom"] - near

    def _draw_reference(self, cell, row, drains, ring_top):
        """Gate bar above the row, strapped on Metal1 to the reference's drains, and the REF pad."""
        bottom, top = row["top"] + BAND_GATE[0], row["top"] + BAND_GATE[1]
        gates = [gate for gate in row["gates"] if gate[2] not in DUMMY_SIDES]
        self._gate_bar(cell, gates, row["gate_ends"], row["gate_left"], row["gate_right"], bottom, top,
                       upward=True)

        half = row["strip_width"] / 2
        for centre_x in drains:
            drawing.box(cell, "Metal1", centre_x - half, row["metal"][0], centre_x + half, bottom)
        strap_left = min([row["gate_left"]] + [centre_x - half for centre_x in drains])
        strap_right = max([row["gate_right"]] + [centre_x + half for centre_x in drains])
        drawing.box(cell, "Metal1", strap_left, bottom, strap_right, top)

        centre = round((row["gate_left"] + row["gate_right"]) / 2 / 0.005) * 0.005
        self._via(cell, centre, bottom, top)
        pad_bottom = ring_top + PAD_OFFSET
        drawing.box(cell, "Metal2", centre - RISER / 2, bottom, centre + RISER / 2, pad_bottom)
        drawing.pin(cell, "Metal2", "REF", centre - PAD / 2, pad_bottom, centre + PAD / 2, pad_bottom + PAD)
