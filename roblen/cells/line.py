"""dlc6 as drawn: LcSections abutted along the line, TopMetal1 straps, supply rails, feeds and the line's own bias."""

import functools
import math
from dataclasses import dataclass, replace

import klayout.db as db

from .. import inductance, kit, pcell, units
from .. import layout as drawing
from .base import CellError, Primitive, check_name
from . import mim
from .mim import MimArray
from .rppd import RppdTerm
from .section import DRAIN_TRACK as DRAIN_STACK
from .section import SIDES, STACK, WINDING_BASE, LcSection, _labels, _port_text_layers

# VERTICAL PLAN, um above the axis on the P side
STRAP = (27.0, 35.0)            # TopMetal1 strap from Lm(i)'s OUT lead to Lm(i+1)'s IN lead
RAIL_WIDE_HALF = 14.5           # VSS TopMetal1 where no stack is near; under 30 um, so no slit (Slt.c)
VDDC_TAP = (5.5, 8.5)           # VDDC stack on each section's Metal3 riser
FEED_PAD = 31.0                 # feed resistor's line end, in the last section's free strap band
VG_TRACK = (15.0, 17.0)         # Metal4 from each feed to the bias
FEED_X = 70.0                   # feed resistor between the last OUT lead and the drain winding's D lead
CAP_TOP = 8.0                   # decoupling below the rails
REFERENCE_LEFT = 10.0           # bias frame: reference ring and decoupling array start here
VSS_TAP = (-5.0, -2.0)          # VSS stack left of each section's device ring
BIAS_GAP = 6.0                  # last section's pitch to the bias
LEAD_LABEL = WINDING_BASE - 2.0

# RAIL METALS: net -> (metal, sheet resistance at tt in ohm/sq, temperature coefficient per K), from the
# Process Specification's metal tables
RAIL_METALS = {"VSS": ("TopMetal1", kit.RSH_TM1, kit.TC_TM1), "VDDC": ("TopMetal2", kit.RSH_TM2, kit.TC_TM2)}
RSH_METAL4 = 0.088
TC_METAL4 = 3500e-6

# TopMetal1 strap resistance is given to the winding model, which scales with TopMetal2's sheet
STRAP_WIDTH_UM = STRAP[1] - STRAP[0]


@dataclass(frozen=True)
class LineBias(Primitive):
    """VDD through an rppd into a diode-connected reference (VG), and a cap_cmim array from VG to VSS.

    The reference is a Mirror without outputs, because its outputs are the line's devices, which mirror
    it through the feeds and the line windings.
    """

    name: str = "dlc6_bias"
    reference_w: float | str = "2u"
    reference_l: float | str = "0.13u"
    reference_fingers: int = 2
    reference_ohm: float | str = "3.4k"
    reference_width: float | str = "2u"      # of the reference's rppd
    decoupling_f: float | str = "0.2p"

    def __post_init__(self):
        check_name(self.name)
        object.__setattr__(self, "reference_ohm", units.quantity("reference_ohm", self.reference_ohm, "ohm"))
        object.__setattr__(self, "decoupling_f", units.quantity("decoupling_f", self.decoupling_f, "F"))
        for part in ("mirror", "resistor", "decoupling"):
            getattr(self, part)

    @property
    def mirror(self):
        from .mirror import Mirror
        return Mirror(name=f"{self.name}_ref", w=self.reference_w, l=self.reference_l,
                      fingers=self.reference_fingers, ratios=())

    @property
    def resistor(self):
        return RppdTerm.for_resistance(f"{self.name}_r", self.reference_ohm, self.reference_width)

    @property
    def decoupling(self):
        plate = units.snap(math.sqrt(self.decoupling_f / 4 / kit.CMIM_F_PER_M2))
        return MimArray(name=f"{self.name}_c", w=plate, l=plate, columns=2, rows=2)

    @property
    def ports(self):
        return ("VG", "VDD", "VSS")

    @property
    def extent_um(self):
        """Right edge of the decoupling array, the bias's last part, in its own frame."""
        cap = self.decoupling
        return (REFERENCE_LEFT + cap.columns * units.um(cap.w) + (cap.columns - 1) * mim.SPACE_UM
                + 2 * mim.METAL5_ENCLOSURE_UM)

    @property
    def vss_tap_x(self):
        return REFERENCE_LEFT - 5.0 + STACK / 2

    def spice_lines(self, prefix, nets):
        lines = self.mirror.spice_lines(f"{prefix}M", {"REF": nets["VG"], "VSS": nets["VSS"]})
        lines += self.resistor.spice_lines(f"{prefix}R", {"A": nets["VG"], "B": nets["VDD"], "VSS": nets["VSS"]})
        lines += self.decoupling.spice_lines(f"{prefix}C", {"PLUS": nets["VG"], "MINUS": nets["VSS"]})
        return lines

    # LAYOUT
    # The axis is y = 0, where the block's rails pass over. VG leaves on a Metal4 bar at x 0 to 2.
    def draw(self, cell):
        layout = cell.layout()
        mirror_cell = self.mirror.gds(layout)
        resistor_cell = self.resistor.gds(layout)
        cap_cell = self.decoupling.gds(layout)

        # REFERENCE on the axis
        box = mirror_cell.dbbox()
        dx, dy = REFERENCE_LEFT - box.left, -(box.bottom + box.top) / 2
        cell.insert(db.DCellInstArray(mirror_cell.cell_index(), db.DTrans(dx, dy)))
        pads = {name: (x + dx, y + dy) for name, (x, y) in _labels(mirror_cell).items()}
        ring_left = box.left + dx
        vss_tap(cell, ring_left - 5.0, ring_left + 0.3)
        ref_x, ref_y = pads["REF"]
        drawing.via_stack(cell, "Metal2", "Metal4", ref_x - STACK / 2, ref_y - STACK / 2,
                          ref_x + STACK / 2, ref_y + STACK / 2)

        # REFERENCE RESISTOR, A pad on the REF track, B pad the VDD pin
        resistor = _labels(resistor_cell)
        x = box.right + dx + 10.0
        rdx, rdy = x - resistor["A"][0], ref_y - resistor["A"][1]
        cell.insert(db.DCellInstArray(resistor_cell.cell_index(), db.DTrans(rdx, rdy)))
        drawing.via_stack(cell, "Metal2", "Metal4", x - STACK / 2, ref_y - STACK / 2, x + STACK / 2,
                          ref_y + STACK / 2)
        drawing.box(cell, "Metal4", 0.0, ref_y - STACK / 2, x + STACK / 2, ref_y + STACK / 2)
        vdd_x, vdd_y = resistor["B"][0] + rdx, resistor["B"][1] + rdy
        drawing.box(cell, "Metal2.pin", vdd_x - STACK / 2, vdd_y - STACK / 2, vdd_x + STACK / 2, vdd_y + STACK / 2)
        drawing.label(cell, "Metal2.text", "VDD", vdd_x, vdd_y)

        # DECOUPLING below the axis, top plate to VG, bottom plate up to the VSS rail
        cap_box = cap_cell.dbbox()
        plate = db.Region(cap_cell.begin_shapes_rec(drawing.layer(layout, "TopMetal1"))).bbox()
        plate_bottom, plate_top = plate.bottom * drawing.DBU, plate.top * drawing.DBU
        cdx, cdy = REFERENCE_LEFT - cap_box.left, -CAP_TOP - cap_box.top
        cell.insert(db.DCellInstArray(cap_cell.cell_index(), db.DTrans(cdx, cdy)))
        tab_top = plate_top + cdy
        drawing.box(cell, "TopMetal1", 2.0, plate_bottom + cdy, plate.left * drawing.DBU + cdx + 0.5, tab_top)
        stack_y = tab_top - STACK
        drawing.via_stack(cell, "Metal4", "TopMetal1", 2.0, stack_y, 2.0 + STACK, tab_top)
        bar_bottom = min(-VG_TRACK[1], stack_y)
        drawing.box(cell, "Metal4", 0.0, bar_bottom, 2.0 + STACK, stack_y + STACK)
        drawing.box(cell, "Metal4", 0.0, bar_bottom, 2.0, VG_TRACK[1])

        drawing.label(cell, "Metal4.text", "VG", 1.0, 0.0)
        drawing.label(cell, "TopMetal1.text", "VSS", ring_left - 5.0 + STACK / 2, 0.0)

        tab_x = cap_box.right + cdx - 10.0
        drawing.box(cell, "Metal5", tab_x, cap_box.top + cdy - 2.0, tab_x + 6.0, STACK / 2)
        drawing.cut_array(cell, "TopVia1", tab_x, -STACK / 2, tab_x + 6.0, STACK / 2, kit.RULES["TV1.a"],
                          kit.RULES["TV1.b"], max(kit.RULES["TV1.c"], kit.RULES["TV1.d"]))
        drawing.box(cell, "TopMetal1", tab_x, -STACK / 2, tab_x + 6.0, STACK / 2)


def vss_tap(cell, left, ring_inside):
    """A Metal1 bar from a device ring to a stack onto the VSS rail; left is the stack's left edge."""
    drawing.box(cell, "Metal1", left, -STACK / 2, ring_inside, STACK / 2)
    drawing.via_stack(cell, "Metal1", "TopMetal1", left, -STACK / 2, left + STACK, STACK / 2)


@dataclass(frozen=True)
class DistLine(Primitive):
    """The differential line: sections[0] takes INP/INN, the last gives OUTP/OUTN.

    With a bias, VG reaches the line through two rppd feeds at the output end and the line windings; without
    one (bias = None) the cell has no VDD pin and a testbench feeds its gates.
    """

    name: str = "dlc6"
    sections: tuple = ()
    bias: LineBias | None = None
    feed_ohm: float | str = "2k"
    feed_width: float | str = "1u"

    def __post_init__(self):
        check_name(self.name)
        sections = tuple(self.sections)
        if not sections:
            raise CellError("sections = (): a line needs at least one section", ("sections",), "at least one section")
        for index, section in enumerate(sections, start=1):
            if not isinstance(section, LcSection):
                raise CellError(f"section {index} is a {type(section).__name__}, not an LcSection", ("sections",))
        pitches = {round(section.pitch, 12) for section in sections}
        if len(pitches) != 1:
            raise CellError("sections of different pitch cannot abut", ("sections",))
        object.__setattr__(self, "sections", sections)
        object.__setattr__(self, "feed_ohm", units.quantity("feed_ohm", self.feed_ohm, "ohm", minimum=2000.0))
        if self.bias is not None:
            self.feed
            if not isinstance(self.bias, LineBias):
                raise CellError(f"bias is a {type(self.bias).__name__}, not a LineBias", ("bias",))

    @classmethod
    def from_sizing(cls, data, name="dlc6", source="sizing", with_bias=True):
        """The block that a sizing record describes; a record that cannot be drawn is refused naming the key."""
        from .. import sizing, study
        line = sizing.line_from(data, source)
        chosen, values = data["arrangement"], data["line"]
        records = data["sections"]
        built = []
        for index, record in enumerate(records, start=1):
            drain = line.has_drain(index)
            try:
                section = LcSection(
                    name=f"{name}_s{index}", w_device=line.device_w(index) if drain else line.w_m,
                    l_device=line.l_m, fingers=round((line.device_w(index) if drain else line.w_m) / line.finger_m),
                    winding_width=line.width_um * 1e-6, winding_length=line.arm_um * 1e-6,
                    winding_span=line.span_um * 1e-6, winding_gap=chosen["line_gap_m"],
                    next_gap=chosen["next_gap_m"], drain_reversed=chosen["drain_reversed"],
                    placement=chosen["placement"], drain=drain, rt_ohm=record.get("rt_ohm", line.rt_ohm),
                    rt_width=line.rt_width_m, ct_side=study.trim_side(record["ct_in_f"]),
                    ct_out_side=study.trim_side(record["ct_out_f"]))
            except (KeyError, TypeError) as error:
                raise CellError(f"{source}: section {index} lacks {error}") from None
            except (CellError, units.UnitError, study.StudyError) as error:
                raise CellError(f"{source}: section {index}: {error}") from None
            built.append(section)

        # identical sections share one cell, named by the first of them
        cells = {}
        for index, section in enumerate(built):
            key = replace(section, name="section")
            if key not in cells:
                cells[key] = section.name
            built[index] = replace(section, name=cells[key])

        if not with_bias:
            return cls(name=name, sections=tuple(built), feed_ohm=values["feed_ohm"])
        bias = LineBias(name=f"{name}_bias", reference_w=line.w_m / line.reference_ratio, reference_l=line.l_m,
                        reference_fingers=round(line.w_m / line.reference_ratio / line.finger_m),
                        reference_ohm=round(line.reference_ohm(), 1), decoupling_f=values["decoupling_f"])
        return cls(name=name, sections=tuple(built), bias=bias, feed_ohm=values["feed_ohm"])

    # PARTS
    @property
    def count(self):
        return len(self.sections)

    @property
    def pitch_um(self):
        return units.um(self.sections[0].pitch)

    def origin(self, index):
        """x of section index's frame (1 is the input section), in um."""
        return (index - 1) * self.pitch_um

    @property
    def bias_origin(self):
        return self.count * self.pitch_um + BIAS_GAP

    @property
    def rails_right(self):
        """Right end of the rails, past the bias, where VSS and VDDC are labelled."""
        if self.bias is None:
            return self.bias_origin - BIAS_GAP / 2
        return self.bias_origin + self.bias.extent_um + 4.0

    def rail_ports(self):
        """x of the VSS and VDDC labels: both rails are taken at both ends of the block."""
        return (VSS_TAP[0] - 0.5, self.rails_right - 2.0)

    @property
    def feed(self):
        return RppdTerm.for_resistance(f"{self.name}_feed", self.feed_ohm, self.feed_width)

    def distinct(self):
        """Every roblen cell that the block places, each once."""
        found = {}
        for section in self.sections:
            found.setdefault(section.name, section)
        if self.bias is not None:
            found[self.bias.name] = self.bias
            found[self.feed.name] = self.feed
        return list(found.values())

    @property
    def ports(self):
        if self.bias is None:
            return ("INP", "INN", "OUTP", "OUTN", "VDDC", "VSS")
        return ("INP", "INN", "OUTP", "OUTN", "VDD", "VDDC", "VSS")

    def node(self, side, position):
        """Line node n(position) of a side: INx at 0, OUTx at the last, Nx1 to Nx5 between."""
        if position == 0:
            return f"IN{side}"
        if position == self.count:
            return f"OUT{side}"
        return f"N{side}{position}"

    def section_nets(self, index):
        nets = {"VDDC": "VDDC", "VSS": "VSS"}
        for side in SIDES:
            nets.update({f"IN{side}": self.node(side, index - 1), f"OUT{side}": self.node(side, index),
                         f"D{side}": f"D{side}{index}", f"T{side}": f"T{side}{index}"})
        return nets

    # NETLIST
    @staticmethod
    def _renamer(prefix, nets):
        """The block's net names as a larger cell sees them: its ports through nets, the rest prefixed."""
        nets = nets or {}
        return lambda net: nets.get(net, f"{prefix}{net}")

    def spice_lines(self, prefix, nets):
        rename = self._renamer(prefix, nets)
        # a line winding's model carries its strap, so its line comes from the block's own records
        windings = {record["instance"]: record["line"] for record in self.windings(prefix, nets)}
        lines = []
        for index, section in enumerate(self.sections, start=1):
            local = {key: rename(value) for key, value in self.section_nets(index).items()}
            for line in section.spice_lines(f"{prefix}S{index}", local):
                lines.append(windings.get(line.split()[0], line))
        if self.bias is not None:
            lines += self.bias.spice_lines(f"{prefix}B", {"VG": rename("VG"), "VDD": rename("VDD"),
                                                          "VSS": rename("VSS")})
            for side in SIDES:
                lines += self.feed.spice_lines(f"{prefix}F{side}", {"A": rename(f"OUT{side}"), "B": rename("VG"),
                                                                   "VSS": rename("VSS")})
        return lines

    def windings(self, prefix="", nets=None):
        """Every winding of the block in its own frame (um); a line winding's path runs on along its strap."""
        rename = self._renamer(prefix, nets)
        records = []
        for index, section in enumerate(self.sections, start=1):
            x0 = self.origin(index)
            leads = section.leads()
            local = {key: rename(value) for key, value in self.section_nets(index).items()}
            for record in section.windings(f"{prefix}S{index}", local):
                record = _shifted(record, x0)
                side = "P" if record["path"][0][1] > 0 else "N"
                role = "line" if record["la_net"] == local[f"IN{side}"] else "drain"
                record.update({"section": index, "side": side, "role": role})
                if role == "line" and index < self.count:
                    next_in = self.origin(index + 1) + self.sections[index].leads()["IN"]
                    record = _strapped(record, x0 + leads["OUT"], next_in, SIDES[side])
                records.append(record)
        return records

    # RAILS
    def rails(self):
        """The resistance of the supply rails and of the VG feed, as roblen extract inserts it.

        Each section's sources and termination get a node of their own on the drawn rail, and the
        rail's resistance between neighbouring nodes is integrated over its drawn width at tt and
        27 C, with the metal's temperature coefficient. The port is taken at both labels, one at the
        input end and one past the bias.
        """
        right = self.rails_right
        boxes = self.rail_boxes(right)
        chains = {net: [(net, x) for x in self.rail_ports()] for net in ("VSS", "VDDC")}
        moves = []
        for index, section in enumerate(self.sections, start=1):
            if not section.drain:
                continue
            x0 = self.origin(index)
            riser = sum(section.vddc_riser()) / 2
            chains["VSS"].append((f"VSS_S{index}", x0 + sum(VSS_TAP) / 2))
            chains["VDDC"].append((f"VDDC_S{index}", x0 + riser))
            for side in SIDES:
                moves.append({"element": "mos", "gate": self.node(side, index - 1), "from": "VSS",
                              "to": f"VSS_S{index}"})
                moves.append({"element": "rppd", "other": f"T{side}{index}", "from": "VDDC",
                              "to": f"VDDC_S{index}"})
        labels = []
        resistors = []
        if self.bias is not None:
            chains["VSS"].append(("VSS_REF", self.bias_origin + self.bias.vss_tap_x))
            moves.append({"element": "mos", "gate": "VG", "from": "VSS", "to": "VSS_REF"})
            labels.append({"net": "VG", "layer": "Metal4", "x": self.bias_origin + 1.0, "y": 0.0})
            feed_x = self.origin(self.count) + FEED_X
            length = self.bias_origin + 1.0 - feed_x
            for side in SIDES:
                moves.append({"element": "rppd", "other": f"OUT{side}", "from": "VG", "to": f"VG_F{side}"})
                resistors.append({"a": f"VG_F{side}", "b": "VG", "ohm": round(RSH_METAL4 * length
                                  / (VG_TRACK[1] - VG_TRACK[0]), 6), "tc1": TC_METAL4})
        for net, chain in chains.items():
            metal, rsh, tc = RAIL_METALS[net]
            shapes = [box for owner, layer, box in boxes if owner == net and layer == metal]
            chain.sort(key=lambda node: node[1])
            for (first, start), (second, end) in zip(chain, chain[1:]):
                resistors.append({"a": first, "b": second, "ohm": round(rsh * _squares(shapes, start, end), 6),
                                  "tc1": tc})
        return {"generator": "generated by roblen build (roblen.cells.line); do not edit", "cell": self.name,
                "resistors": resistors, "moves": moves, "labels": labels}

    def requests(self):
        """Every kit device of the block, each set of parameters once, for one PCell run."""
        found = []
        for part in self.distinct():
            if isinstance(part, LcSection):
                found += part.pair_device.requests() + part.termination.requests()
                found += [request for _, _, trim in part.trims() for request in trim.requests()]
            elif isinstance(part, LineBias):
                found += part.mirror.requests() + part.resistor.requests() + part.decoupling.requests()
            else:
                found += part.requests()
        return found

    # LAYOUT
    def draw(self, cell):
        pcell.prefetch(self.requests())
        layout = cell.layout()
        placed = {}
        for section in self.sections:
            if section.name not in placed:
                placed[section.name] = _unlabelled(section.gds(layout))
        for index, section in enumerate(self.sections, start=1):
            cell.insert(db.DCellInstArray(placed[section.name].cell_index(), db.DTrans(self.origin(index), 0.0)))

        for index, section in enumerate(self.sections, start=1):
            self._draw_joints(cell, index, section)

        right = self.rails_right
        if self.bias is not None:
            self._draw_bias(cell)
        self._draw_rails(cell, right)

        # PORTS
        first, last = self.sections[0].leads(), self.sections[-1].leads()
        for side, sign in SIDES.items():
            drawing.label(cell, "TopMetal2.text", f"IN{side}", first["IN"], sign * LEAD_LABEL)
            drawing.label(cell, "TopMetal2.text", f"OUT{side}", self.origin(self.count) + last["OUT"],
                          sign * LEAD_LABEL)
        for x in self.rail_ports():
            drawing.label(cell, "TopMetal1.text", "VSS", x, 0.0)
            drawing.label(cell, "TopMetal2.text", "VDDC", x, 0.0)

    def _draw_joints(self, cell, index, section):
        x0 = self.origin(index)
        leads = section.leads()
        half = units.um(section.winding_width) / 2

        # VSS tap left of the device ring, VDDC tap on the riser
        if section.drain:
            vss_tap(cell, x0 + VSS_TAP[0], x0 + _ring_left(section) + 0.3)
            left, right = section.vddc_riser()
            drawing.via_stack(cell, "Metal3", "TopMetal2", x0 + left, VDDC_TAP[0], x0 + right, VDDC_TAP[1])
            drawing.box(cell, "TopMetal2", x0 + left, 0.0, x0 + right, VDDC_TAP[1])

        # strap to the next section's IN lead, on both sides
        if index == self.count:
            return
        start = x0 + leads["OUT"]
        end = self.origin(index + 1) + self.sections[index].leads()["IN"]
        for sign in SIDES.values():
            low, high = sorted((sign * STRAP[0], sign * STRAP[1]))
            drawing.box(cell, "TopMetal1", start - half, low, end + half, high)
            for x in (start, end):
                drawing.cut_array(cell, "TopVia2", x - half, low, x + half, high, kit.RULES["TV2.a"],
                                  kit.RULES["TV2.b"], max(kit.RULES["TV2.c"], kit.RULES["TV2.d"]))

    def _draw_rails(self, cell, right):
        for _, metal, box in self.rail_boxes(right):
            drawing.box(cell, metal, *box)

    def rail_half(self, metal):
        """Half width of a rail's spine, which passes under every section's gate stack."""
        spacing = {"TopMetal1": kit.RULES["TM1.b"], "TopMetal2": kit.RULES["TM2.b"]}[metal]
        lowest = min(_gate_stack_y(section) for section in self.sections if section.drain)
        return math.floor((lowest - STACK / 2 - spacing) / kit.RULES["grid"] + 1e-6) * kit.RULES["grid"]

    def rail_boxes(self, right):
        """(net, metal, (left, bottom, right, top)) of the VSS and VDDC rails, in um."""
        left = VSS_TAP[0] - 1.0
        boxes = [("VSS", "TopMetal1", (left, -self.rail_half("TopMetal1"), right, self.rail_half("TopMetal1"))),
                 ("VDDC", "TopMetal2", (left, -self.rail_half("TopMetal2"), right, self.rail_half("TopMetal2")))]

        # wide VSS between the stacks, and wide VDDC between the line's leads
        tm1 = kit.RULES["TM1.b"]
        for index, section in enumerate(self.sections, start=1):
            if not section.drain:
                continue
            x0 = self.origin(index)
            leads = section.leads()
            half = units.um(section.winding_width) / 2
            gate = _gate_stack_x(section)
            riser_left, riser_right = section.vddc_riser()
            d_low, d_high = leads["D"] - STACK / 2 - tm1, leads["D"] + STACK / 2 + tm1
            below_d = DRAIN_STACK[0] - tm1
            spans = [(gate + STACK / 2 + tm1, d_low, -RAIL_WIDE_HALF, RAIL_WIDE_HALF),
                     (d_low, d_high, -below_d, below_d),
                     (d_high, riser_left - tm1, -RAIL_WIDE_HALF, RAIL_WIDE_HALF),
                     (riser_left - tm1, riser_right + tm1, -RAIL_WIDE_HALF, VDDC_TAP[0] - tm1)]
            if index < self.count:
                following = self.origin(index + 1) - x0 + _gate_stack_x(self.sections[index]) - STACK / 2 - tm1
            else:
                following = self.bias_origin - x0 - 1.0
            spans.append((riser_right + tm1, following, -RAIL_WIDE_HALF, RAIL_WIDE_HALF))
            for low, high, bottom, top in spans:
                boxes.append(("VSS", "TopMetal1", (x0 + low, bottom, x0 + high, top)))
            for low, high in ((leads["IN"] + half + 2.0, leads["OUT"] - half - 2.0),
                              (leads["OUT"] + half + 2.0, leads["D"] - half - 2.0)):
                boxes.append(("VDDC", "TopMetal2", (x0 + low, -RAIL_WIDE_HALF, x0 + high, RAIL_WIDE_HALF)))
        return boxes

    def _draw_bias(self, cell):
        layout = cell.layout()
        bias_cell = self.bias.gds(layout)
        vdd = _shift(_labels(bias_cell)["VDD"], self.bias_origin)
        cell.insert(db.DCellInstArray(_unlabelled(bias_cell).cell_index(), db.DTrans(self.bias_origin, 0.0)))
        drawing.label(cell, "Metal2.text", "VDD", *vdd)

        # FEEDS from the last OUT lead to VG, and the Metal4 track to the bias
        feed_cell = self.feed.gds(layout)
        pads = _labels(feed_cell)
        _unlabelled(feed_cell)
        x0 = self.origin(self.count)
        out_lead = x0 + self.sections[-1].leads()["OUT"]
        x = x0 + FEED_X
        rise = pads["B"][1] - pads["A"][1]
        for sign in SIDES.values():
            # P side mirrored, so that the A pad is on top at FEED_PAD and B below it
            transform = (db.DTrans(db.DTrans.M0, x - pads["A"][0], FEED_PAD + pads["A"][1]) if sign > 0
                         else db.DTrans(x - pads["A"][0], -FEED_PAD - pads["A"][1]))
            cell.insert(db.DCellInstArray(feed_cell.cell_index(), transform))
            a_y, b_y = sign * FEED_PAD, sign * (FEED_PAD - rise)
            stack_box(cell, "Metal2", "TopMetal2", out_lead, a_y)
            low, high = sorted((a_y - STACK / 2, a_y + STACK / 2))
            drawing.box(cell, "Metal2", out_lead, low, x, high)
            stack_box(cell, "Metal2", "Metal4", x, b_y)
            track = sorted((sign * VG_TRACK[0], sign * VG_TRACK[1]))
            drawing.box(cell, "Metal4", x - STACK / 2, min(track[0], b_y - STACK / 2), x + STACK / 2,
                        max(track[1], b_y + STACK / 2))
            drawing.box(cell, "Metal4", x - STACK / 2, track[0], self.bias_origin + 2.0, track[1])


def _squares(boxes, start, end):
    """Squares of a rail from x = start to end: the integral of dx over its drawn width at each x."""
    start, end = sorted((start, end))
    edges = sorted({start, end, *[x for box in boxes for x in (box[0], box[2]) if start < x < end]})
    total = 0.0
    for low, high in zip(edges, edges[1:]):
        middle = (low + high) / 2
        spans = sorted((box[1], box[3]) for box in boxes if box[0] <= middle <= box[2])
        width = 0.0
        reach = None
        for bottom, top in spans:
            if reach is None or bottom > reach:
                width += top - bottom
                reach = top
            elif top > reach:
                width += top - reach
                reach = top
        if width <= 0:
            raise CellError(f"the rail is broken between x = {low:.3f} and {high:.3f} um")
        total += (high - low) / width
    return total


def stack_box(cell, bottom, top, x, y):
    drawing.via_stack(cell, bottom, top, x - STACK / 2, y - STACK / 2, x + STACK / 2, y + STACK / 2)


def _shift(point, dx):
    return point[0] + dx, point[1]


@functools.lru_cache(maxsize=None)
def _pair_outline(pair):
    """The port pads of a drawn DiffPair and the left edge of its ring, in um of its own frame."""
    layout = drawing.new_layout()
    cell = pair.gds(layout)
    pads = _labels(cell)
    ring = db.Region(cell.begin_shapes_rec(drawing.layer(layout, "Activ"))).merged()
    outer = max(ring.each(), key=lambda polygon: polygon.bbox().area())
    return pads, outer.bbox().left * drawing.DBU


def _gate_stack_x(section):
    """Centre of the gate stacks in the section's frame, on the IN lead."""
    return section.leads()["IN"]


def _gate_stack_y(section):
    """Centre of the gate stacks' pads above the axis, in the section's frame."""
    pads, _ = _pair_outline(section.pair_device)
    return pads["GA"][1] - (pads["GA"][1] + pads["GB"][1]) / 2


def _ring_left(section):
    """Left edge of the section's device ring in its frame, from the drawn pair."""
    pads, left = _pair_outline(section.pair_device)
    return left + section.leads()["IN"] - pads["GA"][0]


def _unlabelled(cell):
    """Drops the port texts of a part placed in the block, and of every cell below it; the block names its
    own nets at the top."""
    layout = cell.layout()
    layers = _port_text_layers(layout)
    for index in [cell.cell_index(), *cell.called_cells()]:
        for layer in layers:
            shapes = layout.cell(index).shapes(layer)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)
    return cell


def _shifted(record, dx):
    record = dict(record)
    record["path"] = [[round(x + dx, 4), y] for x, y in record["path"]]
    record["la_point"] = [round(record["la_point"][0] + dx, 4), record["la_point"][1]]
    record["lb_point"] = [round(record["lb_point"][0] + dx, 4), record["lb_point"][1]]
    left, bottom, right, top = record["cut"]
    record["cut"] = [round(left + dx, 4), bottom, round(right + dx, 4), top]
    return record


def _strapped(record, out_x, next_x, sign):
    """A line winding whose path runs down its OUT lead, along the strap and up the next IN lead.

    The strap is a wire in the schematic, so the winding's model carries its inductance and resistance.
    """
    record = dict(record)
    middle = sign * sum(STRAP) / 2
    edge = sign * WINDING_BASE
    path = [list(point) for point in record["path"]]
    path += [[out_x, middle], [next_x, middle], [next_x, edge]]
    record["path"] = path
    path_m = [(x * 1e-6, y * 1e-6) for x, y in path]
    width = record["width_um"]
    lval = inductance.path_inductance(path_m, width * 1e-6)
    strap_ohm = kit.RSH_TM1 * (abs(next_x - out_x) + 2 * (WINDING_BASE - STRAP[0])) / STRAP_WIDTH_UM
    tokens = record["line"].split()
    values = dict(token.split("=", 1) for token in tokens[5:])
    values["lval"] = units.format_si(lval)
    values["rval"] = f"{float(values['rval']) + strap_ohm:.6g}"
    record["line"] = " ".join(tokens[:5] + [f"{key}={value}" for key, value in values.items()])
    return record
