"""One differential pi-section of the loss-compensation line, P side above the axis and N side mirrored below."""

from dataclasses import dataclass, fields

import klayout.db as db

from .. import kit, ladder, units
from .. import layout as drawing
from .base import CellError, Primitive, check_name
from .diffpair import DiffPair
from .inductor import CoupledInductor
from .mim import MimArray
from .rppd import RppdTerm
from .shield import TAP_UM, draw_tap

# VERTICAL PLAN, um above the axis on the P side
WINDING_BASE = 40.0     # lower edge of the IND regions
DRAIN_TRACK = (10.5, 13.5)  # Metal3 track that joins both drains to the drain winding
TRIM_BASE = 18.0        # lower edge of the trim capacitors' Metal5
TERMINATION_PAD = 20.0  # centre of the termination's A pad
VDDC_CLEARANCE = 2.0    # VDDC riser's TopMetal2 tap to the drain winding's T lead
STACK = 3.0             # via stack pad

SIDES = {"P": 1, "N": -1}
PLACEMENTS = ("ends", "input")

# the section's fields behind each field of its parts
FIELDS_OF_PART = {
    "pair_device": {"w": ("w_device", "fingers"), "l": ("l_device",), "fingers": ("fingers",)},
    "windings_cell": {"width": ("winding_width",), "length": ("winding_length", "winding_width"),
                      "span": ("winding_span",), "gap": ("winding_gap",)},
    "termination": {"ohms": ("rt_ohm", "rt_width"), "w": ("rt_width",)},
    "trim": {"w": ("ct_side",), "l": ("ct_side",)},
    "trim_out": {"w": ("ct_out_side",), "l": ("ct_out_side",)},
}


def _mirror(sign):
    """P side as drawn, N side mirrored about the axis."""
    return db.Trans(db.Trans.M0 if sign < 0 else db.Trans.R0, 0, 0)


@dataclass(frozen=True)
class LcSection(Primitive):
    """Line winding Lm from IN to OUT, drain winding Ls from D to T, and the compensation device.

    Each side holds Lm and Ls as an edge-coupled hairpin pair over a Metal1 shield. With placement
    "ends" a DiffPair at each end of Lm carries the P and N halves (w_device / 2 each); with "input"
    one DiffPair of the whole w_device sits at the IN end. Gates are on the line and drains on D.
    Rt (rppd) joins T to VDDC, and a trim capacitor Ct sits at each end of Lm. drain_reversed puts
    D on the outer arm of Ls, which reverses the sign of the coupling. drain = False leaves out Ls,
    the device and Rt, as in the last section of a line whose last drain current is moved to the
    others. next_gap is the space from Ls to the next section's Lm when the block abuts sections,
    which sets the pitch. ct_side sizes the trim at the IN end, and ct_out_side the one at the OUT end
    (the same as ct_side when it is None).
    """

    name: str = "lcsection"
    w_device: float | str = "20u"
    l_device: float | str = "0.13u"
    fingers: int = 4
    winding_width: float | str = "8u"
    winding_length: float | str = "300u"
    winding_span: float | str = "60u"
    winding_gap: float | str = "4u"
    drain_reversed: bool = False
    rt_ohm: float | str = "150"
    rt_width: float | str = "2u"
    ct_side: float | str = "7u"
    ct_out_side: float | str | None = None     # trim at the OUT end, when it differs from the IN end's
    placement: str = "ends"
    drain: bool = True
    next_gap: float | str = "4.6u"

    def __post_init__(self):
        check_name(self.name)
        for flag in ("drain_reversed", "drain"):
            if not isinstance(getattr(self, flag), bool):
                raise CellError(f"{flag} = {getattr(self, flag)!r}: True or False", (flag,), "True or False")
        if self.placement not in PLACEMENTS:
            raise CellError(f"placement = {self.placement!r}: one of {', '.join(PLACEMENTS)}", ("placement",),
                            f"one of {', '.join(PLACEMENTS)}")
        given = {field.name: getattr(self, field.name) for field in fields(self)}
        if self.ct_out_side is None:
            object.__setattr__(self, "ct_out_side", self.ct_side)
        object.__setattr__(self, "fingers", units.count("fingers", self.fingers, maximum=kit.MAX_NG_NMOS))
        object.__setattr__(self, "w_device", units.length("w_device", self.w_device, minimum=2 * kit.MIN_W_NMOS))
        object.__setattr__(self, "l_device", units.length("l_device", self.l_device, minimum=kit.MIN_L_NMOS,
                                                          maximum=kit.MAX_L_NMOS))
        object.__setattr__(self, "rt_ohm", units.quantity("rt_ohm", self.rt_ohm, "ohm"))
        limits = {"winding_width": (kit.MIN_W_TM2, ladder.WIDTH_RANGE[1]), "winding_length": (None, kit.MAX_EXTENT),
                  "winding_span": (kit.MIN_S_TM2, kit.MAX_EXTENT), "winding_gap": (kit.MIN_S_TM2, kit.MAX_EXTENT),
                  "rt_width": (kit.MIN_W_RPPD, kit.MAX_W_RPPD), "ct_side": (kit.MIN_W_MIM, kit.MAX_W_MIM),
                  "ct_out_side": (kit.MIN_W_MIM, kit.MAX_W_MIM),
                  "next_gap": (kit.MIN_S_TM2, kit.MAX_EXTENT)}
        for field, (minimum, maximum) in limits.items():
            object.__setattr__(self, field, units.length(field, getattr(self, field), minimum, maximum))

        # the parts check the limits that depend on more than one field, and a refusal names our own fields
        for part, behind in FIELDS_OF_PART.items():
            try:
                getattr(self, part)
            except (units.UnitError, CellError) as error:
                raise self._blame(part, behind, given, error) from None

    def _blame(self, part, behind, given, error):
        """The refusal of a part, reworded to name the section's own fields and their values as given."""
        named = []
        for inner in error.fields:
            named += [field for field in behind.get(inner, ()) if field not in named]
        what = f"its {part.replace('_', ' ')} cannot be drawn"
        if not named:
            return CellError(f"{self.name}: {what} ({error})")
        tail = ""
        if getattr(error, "limit", None):
            tail = units.hint(given[named[0]], error.unit, error.limit == "maximum")
        values = ", ".join(f"{field} = {given[field]!r}" for field in named)
        return CellError(f"{values}: {what} ({error.reason}{tail})", named, f"{what} ({error.reason}{tail})")

    # PARTS
    @property
    def pair_device(self):
        width = self.w_device / 2 if self.placement == "ends" else self.w_device
        return DiffPair(name=f"{self.name}_pair", w=width, l=self.l_device,
                        fingers=self.fingers, shared_source=True)

    @property
    def device_ends(self):
        """The ends of Lm that carry a DiffPair, as (suffix, lead)."""
        if not self.drain:
            return ()
        return (("0", "IN"), ("1", "OUT")) if self.placement == "ends" else (("0", "IN"),)

    @property
    def windings_cell(self):
        return CoupledInductor(name=f"{self.name}_windings", shape="hairpin", width=self.winding_width,
                               length=self.winding_length, span=self.winding_span, pair=self.drain,
                               gap=self.winding_gap, reversed=(False, self.drain_reversed), shield=True)

    @property
    def pitch(self):
        """Distance between the left edges of two abutted sections' line windings, in metres."""
        metal = 2 * units.um(self.winding_width) + units.um(self.winding_span) + 2.0
        return ((2 if self.drain else 1) * metal + (units.um(self.winding_gap) if self.drain else 0.0)
                + units.um(self.next_gap)) * 1e-6

    @property
    def termination(self):
        return RppdTerm.for_resistance(f"{self.name}_rt", self.rt_ohm, self.rt_width)

    @property
    def trim(self):
        return MimArray(name=f"{self.name}_ct", w=self.ct_side, l=self.ct_side)

    @property
    def trim_out(self):
        if self.ct_out_side == self.ct_side:
            return self.trim
        return MimArray(name=f"{self.name}_ctout", w=self.ct_out_side, l=self.ct_out_side)

    def trims(self):
        """The trim capacitor at each end of Lm, as (end, lead, MimArray)."""
        return (("0", "IN", self.trim), ("1", "OUT", self.trim_out))

    def leads(self):
        """x of each lead's centre (IN, OUT, and D, T with a drain winding) in um, in the section's own frame."""
        drawn, _ = self.windings_cell._layout()
        found = {name: sum(span) / 2 for name, span in zip(("IN", "OUT"), drawn[0].lead_spans())}
        if self.drain:
            found.update({name: sum(span) / 2 for name, span in zip(("D", "T"), drawn[1].lead_spans())})
        return found

    def vddc_riser(self):
        """(left, right) of the Metal3 VDDC riser in um, between the drain winding's leads."""
        if not self.drain:
            return None
        right = self.leads()["T"] - units.um(self.winding_width) / 2 - VDDC_CLEARANCE
        return right - STACK, right

    @property
    def ports(self):
        if not self.drain:
            return ("INP", "INN", "OUTP", "OUTN", "VSS")
        return ("INP", "INN", "OUTP", "OUTN", "VDDC", "VSS")

    def _side_nets(self, side, nets):
        # a block names each section's drain and tail nets; a section alone keeps DP, TP, DN, TN
        return {"IN": nets[f"IN{side}"], "OUT": nets[f"OUT{side}"], "D": nets.get(f"D{side}", f"D{side}"),
                "T": nets.get(f"T{side}", f"T{side}"), "VDDC": nets.get("VDDC"), "VSS": nets["VSS"]}

    # NETLIST
    def spice_lines(self, prefix, nets):
        lines = []
        p, n = self._side_nets("P", nets), self._side_nets("N", nets)
        pair = self.pair_device
        for end, gate in self.device_ends:
            lines += pair.spice_lines(f"{prefix}D{end}", {"DA": p["D"], "GA": p[gate], "DB": n["D"],
                                                         "GB": n[gate], "VSS": nets["VSS"]})
        for side, side_nets in (("P", p), ("N", n)):
            lines += self.windings_cell.spice_lines(f"{prefix}{side}", self._winding_nets(side_nets))
            if self.drain:
                lines += self.termination.spice_lines(f"{prefix}R{side}", {"A": side_nets["T"],
                                                                          "B": side_nets["VDDC"],
                                                                          "VSS": side_nets["VSS"]})
            for end, node, trim in self.trims():
                lines += trim.spice_lines(f"{prefix}C{end}{side}", {"PLUS": side_nets[node],
                                                                    "MINUS": side_nets["VSS"]})
        return lines

    def _winding_nets(self, side_nets):
        if not self.drain:
            return {"LA": side_nets["IN"], "LB": side_nets["OUT"], "VSS": side_nets["VSS"]}
        return {"A1": side_nets["IN"], "B1": side_nets["OUT"], "A2": side_nets["D"], "B2": side_nets["T"],
                "VSS": side_nets["VSS"]}

    def windings(self, prefix="", nets=None):
        """The four windings' records in the section's own coordinates (um)."""
        nets = nets or {port: port for port in self.ports}
        records = []
        for side, sign in SIDES.items():
            local = self.windings_cell.windings(f"{prefix}{side}", self._winding_nets(self._side_nets(side, nets)))
            for record in local:
                record = dict(record)
                flip = (lambda x, y, s=sign: [x, round(s * (y + WINDING_BASE), 4)])
                record["path"] = [flip(x, y) for x, y in record["path"]]
                record["la_point"] = flip(*record["la_point"])
                record["lb_point"] = flip(*record["lb_point"])
                left, bottom, right, top = record["cut"]
                ys = sorted((sign * (bottom + WINDING_BASE), sign * (top + WINDING_BASE)))
                record["cut"] = [left, round(ys[0], 4), right, round(ys[1], 4)]
                records.append(record)
        return records

    # LAYOUT
    def draw(self, cell):
        layout = cell.layout()
        windings = self.windings_cell
        lead = self.leads()
        lead_bottom = WINDING_BASE - 4.0

        pair_cell = self.pair_device.gds(layout)
        rt_cell = self.termination.gds(layout)
        ct_cells = {end: trim.gds(layout) for end, _, trim in self.trims()}
        winding_cell = windings.gds(layout)

        pads = _labels(pair_cell)
        pair_middle = (pads["GA"][1] + pads["GB"][1]) / 2
        for end, gate in self.device_ends:
            dx = lead[gate] - pads["GA"][0]
            _flat_copy(cell, pair_cell, db.DTrans(dx, -pair_middle))

        for side, sign in SIDES.items():
            names = {"A1": f"IN{side}", "B1": f"OUT{side}", "A2": f"D{side}", "B2": f"T{side}", "VSS": "VSS",
                     "LA": f"IN{side}", "LB": f"OUT{side}"}
            _flat_copy(cell, winding_cell, db.DTrans(0, WINDING_BASE) if sign > 0
                       else db.DTrans(db.DTrans.M0, 0, -WINDING_BASE), names)
            self._draw_side(cell, side, sign, lead, lead_bottom, pads, pair_middle, rt_cell, ct_cells)

        if self.drain:
            # VSS label on the first pair's ring
            ring_x, ring_y = pads["VSS"]
            drawing.label(cell, "Metal1.text", "VSS", lead["IN"] - pads["GA"][0] + ring_x, ring_y - pair_middle)

            # VDDC riser across the axis
            left, right = self.vddc_riser()
            top = TERMINATION_PAD + self._rt_pad_rise(rt_cell) + STACK / 2
            drawing.box(cell, "Metal3", left, -top, right, top)
            drawing.label(cell, "Metal3.text", "VDDC", (left + right) / 2, 0.0)

        # the parts were copied flat
        parts = [pair_cell, rt_cell, winding_cell, *ct_cells.values()]
        for index in dict.fromkeys(part.cell_index() for part in parts):
            layout.prune_cell(index, -1)

    def _rt_pad_rise(self, rt_cell):
        pads = _labels(rt_cell)
        return pads["B"][1] - pads["A"][1]

    def _draw_side(self, cell, side, sign, lead, lead_bottom, pads, pair_middle, rt_cell, ct_cells):
        def y(value):
            return sign * value

        def box(name, left, bottom, right, top):
            low, high = sorted((y(bottom), y(top)))
            drawing.box(cell, name, left, low, right, high)

        def stack(bottom_metal, top_metal, x, centre_y):
            low, high = sorted((y(centre_y - STACK / 2), y(centre_y + STACK / 2)))
            drawing.via_stack(cell, bottom_metal, top_metal, x - STACK / 2, low, x + STACK / 2, high)

        half = units.um(self.winding_width) / 2
        gate_pad_y = pads["GA"][1] - pair_middle
        drain_pad_y = pads["DA"][1] - pair_middle

        # GATES: line leads down onto the pairs' gate pads
        for _, gate in self.device_ends:
            dx = lead[gate] - pads["GA"][0]
            stack("Metal2", "TopMetal2", lead[gate], gate_pad_y)
            box("TopMetal2", lead[gate] - half, gate_pad_y - STACK / 2, lead[gate] + half, lead_bottom)

            # drains up to the Metal3 track
            drain_x = pads["DA"][0] + dx
            stack("Metal2", "Metal3", drain_x, drain_pad_y)
            box("Metal3", drain_x - STACK / 2, drain_pad_y, drain_x + STACK / 2, DRAIN_TRACK[1])

        if self.drain:
            self._draw_drain(cell, lead, lead_bottom, pads, y, box, stack, half, rt_cell, sign)

        # TRIM: Ct inside the line hairpin at each end, top plate to the lead on TopMetal1
        for (end, gate, _), toward in zip(self.trims(), (1, -1)):
            ct_cell = ct_cells[end]
            ct_box = ct_cell.dbbox()
            plate = db.Region(ct_cell.begin_shapes_rec(drawing.layer(ct_cell.layout(), "TopMetal1"))).bbox()
            plate_bottom, plate_top = plate.bottom * drawing.DBU, plate.top * drawing.DBU
            inner = lead[gate] + toward * (half + 3.0)
            left = inner if toward > 0 else inner - ct_box.width()
            dx, dy = left - ct_box.left, TRIM_BASE - ct_box.bottom
            _flat_copy(cell, ct_cell, db.DTrans(dx, y(dy)) if sign > 0 else db.DTrans(db.DTrans.M0, dx, y(dy)))

            # the strap keeps the plate's height, so no TopMetal1 notch comes near the MIM (MIM.e)
            low, high = plate_bottom + dy, plate_top + dy
            centre = left + ct_box.width() / 2
            box("TopMetal1", min(lead[gate] - half + 0.5, centre), low, max(lead[gate] + half - 0.5, centre), high)
            # a small plate is lower than one TopVia2 needs, so the landing on the lead is taller than the strap
            landing = max(high - low, kit.RULES["TV2.a"] + 2 * kit.RULES["TV2.c"])
            middle = (low + high) / 2
            box("TopMetal1", lead[gate] - half + 0.5, middle - landing / 2, lead[gate] + half - 0.5, middle + landing / 2)
            cut_low, cut_high = sorted((y(middle - landing / 2), y(middle + landing / 2)))
            drawing.cut_array(cell, "TopVia2", lead[gate] - half + 0.5, cut_low, lead[gate] + half - 0.5, cut_high,
                              kit.RULES["TV2.a"], kit.RULES["TV2.b"], kit.RULES["TV2.c"])
            box("TopMetal2", lead[gate] - half, low, lead[gate] + half, lead_bottom)

            # bottom plate up to its own tap, at the cap's outer corner
            corner = left if toward > 0 else left + ct_box.width() - STACK
            top = ct_box.top + dy
            box("Metal5", corner, top - 1.0, corner + STACK, top + 1.5 + STACK)
            stack("Metal1", "Metal5", corner + STACK / 2, top + 1.5 + STACK / 2)
            tap_bottom = top + 1.5 + (STACK - TAP_UM) / 2
            draw_tap(cell, corner + (STACK - TAP_UM) / 2, min(y(tap_bottom), y(tap_bottom + TAP_UM)))

    def _draw_drain(self, cell, lead, lead_bottom, pads, y, box, stack, half, rt_cell, sign):
        # DRAIN: track to the drain winding's D lead
        first = pads["DA"][0] + lead["IN"] - pads["GA"][0]
        box("Metal3", first - STACK / 2, DRAIN_TRACK[0], lead["D"] + STACK / 2, DRAIN_TRACK[1])
        middle = sum(DRAIN_TRACK) / 2
        stack("Metal3", "TopMetal2", lead["D"], middle)
        box("TopMetal2", lead["D"] - half, middle - STACK / 2, lead["D"] + half, lead_bottom)

        # TERMINATION: T lead onto Rt's A pad, B pad to the VDDC riser
        rt = _labels(rt_cell)
        dx, dy = lead["T"] - rt["A"][0], TERMINATION_PAD - rt["A"][1]
        _flat_copy(cell, rt_cell, db.DTrans(dx, y(dy)) if sign > 0 else db.DTrans(db.DTrans.M0, dx, y(dy)))
        a_y = TERMINATION_PAD
        b_y = rt["B"][1] + dy
        stack("Metal2", "TopMetal2", lead["T"], a_y)
        box("TopMetal2", lead["T"] - half, a_y - STACK / 2, lead["T"] + half, lead_bottom)
        stack("Metal2", "Metal3", lead["T"], b_y)
        riser_left, _ = self.vddc_riser()
        box("Metal3", riser_left, b_y - STACK / 2, lead["T"] + STACK / 2, b_y + STACK / 2)


def _labels(cell):
    """Port label positions of a drawn cell, in um, keyed by text."""
    layout = cell.layout()
    found = {}
    for index in _port_text_layers(layout):
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text_pos.x * drawing.DBU, shape.text_pos.y * drawing.DBU)
    return found


def _port_text_layers(layout):
    return [drawing.layer(layout, f"{metal}.text") for metal in kit.METALS]


def _flat_copy(target, source, transform, names=None):
    """Copies source's shapes, flattened, into target; labels are renamed by names or dropped.

    The parts are copied flat, so that no part's own port label (GA, A1) names a net of the section.
    """
    layout = target.layout()
    matrix = db.DCplxTrans(transform).to_itrans(layout.dbu)
    port_layers = set(_port_text_layers(layout))
    for index in layout.layer_indexes():
        text_layer = index in port_layers
        iterator = source.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            placed = matrix * iterator.trans()
            if shape.is_text():
                if text_layer and names and shape.text_string in names:
                    text = shape.text.transformed(placed)
                    text.string = names[shape.text_string]
                    target.shapes(index).insert(text)
                elif not text_layer:
                    target.shapes(index).insert(shape.text.transformed(placed))
            else:
                target.shapes(index).insert(shape.polygon.transformed(placed) if not shape.is_box()
                                            else shape.box.transformed(placed))
            iterator.next()
