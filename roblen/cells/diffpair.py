"""A matched pair of sg13_lv_nmos, interdigitated between dummies inside one guard ring."""

from dataclasses import dataclass

from .. import kit, units
from .. import layout as drawing
from .base import CellError, check_name
from .guardring import GuardRing
from .row import (BAND_DRAIN, BAND_GATE, BAND_SOURCE, PAD, PAD_GAP, PAD_OFFSET, RING_MARGIN, RISER, TRACK_SPACE,
                  VIA_PAD, FingerRow, check_finger_width)


@dataclass(frozen=True)
class DiffPair(FingerRow):
    """Two sg13_lv_nmos, A and B, of w each in fingers of w/fingers, with dummies at both ends.

    Fingers go in pairs that share a drain, in the order A B B A repeated along the row, and
    a device with an odd count puts its last finger after the pairs (A then B). The row's
    two ends carry dummy fingers whose gate, source and drain are on VSS. A's drain, source
    and gate leave on the top side, B's on the bottom side, each on a Metal2 pad outside
    the ring. With shared_source the sources are VSS; otherwise A and B have their own
    sources SA and SB, and the diffusion is broken wherever two source nets would meet.

    With common_centroid the order is a mirror image about the row's centre, so A's and B's
    gate-finger centroids coincide. A finger count divisible by 4 keeps the order above, which
    is already mirrored. For a count of 4k + 2 the order of 4k fingers is split at its centre
    and A B B A is put there, so a count of 2 gives A B B A. An odd count has no mirrored order
    and is refused.
    """

    name: str = "diffpair"
    w: float | str = "10u"
    l: float | str = "0.13u"
    fingers: int = 4
    dummies: int = 2
    shared_source: bool = True
    common_centroid: bool = False

    def __post_init__(self):
        check_name(self.name)
        for field in ("shared_source", "common_centroid"):
            if not isinstance(getattr(self, field), bool):
                raise CellError(f"{field} = {getattr(self, field)!r}: True or False is needed", (field,))
        fingers = units.count("fingers", self.fingers, minimum=1, maximum=kit.MAX_NG_NMOS)
        dummies = units.count("dummies", self.dummies, minimum=1, maximum=kit.MAX_NG_NMOS)
        length = units.length("l", self.l, minimum=kit.MIN_L_NMOS, maximum=kit.MAX_L_NMOS)
        width = units.length("w", self.w)

        check_finger_width(width, fingers, self.w)
        if self.common_centroid and fingers % 2:
            raise CellError(f"fingers = {self.fingers!r}, common_centroid = True: an odd finger count has no "
                            f"order whose A and B centroids coincide", ("fingers", "common_centroid"))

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
        if self.common_centroid and self.fingers % 4:
            mirrored = _pair_order(self.fingers - 2)
            half = len(mirrored) // 2
            return mirrored[:half] + ["A", "B", "B", "A"] + mirrored[half:]
        return _pair_order(self.fingers)

    def strip_net(self, kind, index):
        """Net of the strip left of active finger index in a run of device kind (2 * fingers is the last strip)."""
        if index % 2:
            return f"D{kind}"
        return "VSS" if self.shared_source else f"S{kind}"

    # DRAWING

    def draw(self, cell):
        row = self._draw_row(cell)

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


def _pair_order(fingers):
    """A B B A in pairs of fingers that share a drain, then A and B for an odd count."""
    pairs, odd = divmod(fingers, 2)
    order = []
    for unit in range(2 * pairs):
        device = "A" if unit % 4 in (0, 3) else "B"
        order += [device, device]
    if odd:
        order += ["A", "B"]
    return order
