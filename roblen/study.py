"""The six-section line at schematic level: its windings, coupling table and netlist, and the arrangement study."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import characterise, coupling, inductance, kit, units
from .cells.base import CellError
from .corners import Corner, CornerError
from .cells.inductor import OVERHANG_UM, Winding
from .cells.mim import MimArray
from .cells.rppd import RppdTerm

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "dlc6.limits.toml"
MODEL = ROOT / "models" / "inductor.spice"
CELL = "dlc6line"
SIDES = {"P": 1, "N": -1}
BENCH_TIMEOUT_S = 600

# WINDING PLACEMENT, um
WINDING_BASE_UM = 40.0      # lower edge of the IND regions above the axis
STRAP_WIDTH_UM = 8.0        # TopMetal1 strap that joins Lm(i) to Lm(i+1) under Ls(i)

# PARASITIC CAPACITANCE, from roblen extract of ind_pair_a, ind_pair_c and lcsection_c
TM2_AREA_F_PER_UM2 = 11.34e-18     # TopMetal2 over the Metal1 shield, the pairs' outer halves
# TopMetal1 lies 4.57 um over Metal1 where TopMetal2 lies 9.37 um (Process Specification, section 2.16),
# so the strap is taken at twice TopMetal2's figure. No extracted cell holds a strap yet.
TM1_AREA_F_PER_UM2 = 23e-18
LATERAL_F_PER_UM = ((3.0, 34.5e-18), (4.0, 29.9e-18), (24.0, 0.86e-18))  # facing arms, by gap in um
SHADOW = 0.8                       # of the capacitance between facing arms, what each loses to VSS
TRIM_WIRING_F = 4.1e-15            # trim strap and stack on each lead
GATE_WIRING_F = 5.9e-15            # gate stack and pair wiring per device end
GATE_DRAIN_F = 1.0e-15             # a device end's lead to its drain track
DRAIN_WIRING_F = 16.6e-15          # Metal3 drain track and stacks
TERMINATION_WIRING_F = 4.0e-15
FEED_WIRING_F = 4.7e-15            # feed resistor's route and contact on each output lead, from the drawn dlc6

# DEVICES
CGG_F_PER_M = 1.5e-9        # gate capacitance with its Miller part, for the trim estimate only
TRIM_SIDE_MIN_M = 1.145e-6    # the least square cap_cmim whose area passes MIM.f


class StudyError(ValueError):
    """A line that cannot be built or a run that failed; the message names the input or the run."""


# CANDIDATES

@dataclass(frozen=True)
class Arrangement:
    name: str
    about: str
    placement: str = "ends"         # ends: half of W at each end of Lm(i); input: all of W at n(i-1)
    drain_reversed: bool = False    # D on the outer arm of Ls(i), which reverses every k of Ls(i)
    line_gap_um: float = 4.0        # Lm(i) to Ls(i)
    next_gap_um: float = 4.6        # Ls(i) to Lm(i+1), as two abutted LcSections draw it
    last_drain: bool = True         # False: no device or Ls in the last section, its current in 1 to N-1


CANDIDATES = {
    "a": Arrangement("a", "half of W at each end of Lm(i), Ls(i) beside Lm(i) as drawn today"),
    "a_reversed": Arrangement("a_reversed", "as (a), with Ls(i) reversed", drain_reversed=True),
    "b": Arrangement("b", "one device at the input end of each section, Ls(i) beside Lm(i)", placement="input"),
    "c": Arrangement("c", "Ls(i) moved next to Lm(i+1), so it couples mainly into the next section",
                     line_gap_um=24.0, next_gap_um=3.0),
    "c_input": Arrangement("c_input", "as (c), with one device at the input end of each section",
                           placement="input", line_gap_um=24.0, next_gap_um=3.0),
}


def arrangement(name):
    if name not in CANDIDATES and not (name.endswith("_nolast") and name[:-7] in CANDIDATES):
        known = ", ".join(list(CANDIDATES) + [f"{key}_nolast" for key in CANDIDATES])
        raise StudyError(f"arrangement {name!r} is unknown (known: {known})")
    if name.endswith("_nolast"):
        base = CANDIDATES[name[:-7]]
        return replace(base, name=name, last_drain=False,
                       about=f"{base.about}; no drain winding in the last section, its current in the others")
    return CANDIDATES[name]


# LINE

@dataclass(frozen=True)
class Line:
    """One side's section values of a differential line, and how its windings are placed."""

    arrangement: Arrangement
    sections: int = 6
    arm_um: float = 150.0          # hairpin arm length, both windings
    span_um: float = 40.0
    width_um: float = 8.0
    c_f: float = 86e-15            # full section capacitance per side
    w_m: float = 10e-6             # compensation device, whole, per section and side
    l_m: float = 0.13e-6
    finger_m: float = 1e-6         # finger width of every line and reference device, so the mirror ratio holds
    rt_ohm: float = 150.0
    rt_width_m: float = 2e-6
    current_a: float = 0.85e-3     # per section and side at tt, set by the mirror's ratio
    reference_ratio: float = 5.0   # line device to reference device width
    rref_ohm: float = 0.0          # the reference's rppd; 0 takes it from the VGS table at current_a
    feed_ohm: float = 2000.0
    decoupling_f: float = 10e-12
    k_scale: float = 1.0
    vddc_on: bool = True
    w_scale: float = 1.0           # the W-halved line has 0.5
    threshold: float = 0.01

    # GEOMETRY
    @property
    def metal_width_um(self):
        return 2 * OVERHANG_UM + 2 * self.width_um + self.span_um

    @property
    def pitch_um(self):
        return 2 * self.metal_width_um + self.arrangement.line_gap_um + self.arrangement.next_gap_um

    def _hairpin(self, left_um, reverse):
        """Centreline of a hairpin as CoupledInductor draws it, from LA to LB."""
        size = {"span": self.span_um, "length": self.arm_um}
        return Winding("hairpin", self.width_um, size, left_um, reverse).path()

    def windings(self):
        """Every winding's record, in the form that roblen.coupling.table reads (um)."""
        records = []
        arrangement = self.arrangement
        for side, sign in SIDES.items():
            for index in range(1, self.sections + 1):
                x0 = (index - 1) * self.pitch_um
                line_path = self._hairpin(x0, False)
                records.append(self._record(f"XL{side}{index}", *self.lead_nets(side, index), line_path, sign))
                if self.has_drain(index):
                    drain_x = x0 + self.metal_width_um + arrangement.line_gap_um
                    drain_path = self._hairpin(drain_x, arrangement.drain_reversed)
                    records.append(self._record(f"XS{side}{index}", f"D{side}{index}", f"T{side}{index}",
                                                drain_path, sign))
        return records

    def _record(self, instance, la, lb, path, sign):
        placed = [[round(x, 4), round(sign * (y + WINDING_BASE_UM), 4)] for x, y in path]
        return {"instance": instance, "la_net": la, "lb_net": lb, "sub_net": "VSS", "path": placed,
                "width_um": self.width_um}

    def has_drain(self, index):
        return self.arrangement.last_drain or index < self.sections

    def coupling_table(self):
        return coupling.table(CELL, self.windings(), self.threshold)

    # STRAP
    @property
    def strap_um(self):
        """From the output lead of Lm(i) to the input lead of Lm(i+1)."""
        return self.pitch_um - self.width_um - self.span_um

    def strap_h(self):
        return inductance.bar_self(self.strap_um * 1e-6, STRAP_WIDTH_UM * 1e-6, inductance.THICKNESS["TopMetal1"])

    def strap_ohm(self):
        return kit.RSH_TM1 * self.strap_um / STRAP_WIDTH_UM

    # VALUES
    def winding_h(self):
        path = [(x * 1e-6, y * 1e-6) for x, y in self._hairpin(0.0, False)]
        return inductance.path_inductance(path, self.width_um * 1e-6)

    def winding_length_um(self):
        path = self._hairpin(0.0, False)
        return sum(math.dist(a, b) for a, b in zip(path, path[1:]))

    def winding_ohm(self):
        return kit.RSH_TM2 * self.winding_length_um() / self.width_um

    def section_h(self):
        """Lm and one strap. The line holds one strap fewer than windings, so its last section is short by one."""
        return self.winding_h() + self.strap_h()

    def device_w(self, index):
        """Whole device width of section index, its share of the last section's current included."""
        if not self.has_drain(index):
            return 0.0
        if self.arrangement.last_drain:
            return self.w_m * self.w_scale
        # the last section's current is shared by the others, in whole fingers
        fingers = round(self.w_m * self.sections / (self.sections - 1) / self.finger_m)
        return fingers * self.finger_m * self.w_scale

    def gate_widths(self, index):
        """Device width on each end (n(i-1), n(i)) of section index."""
        width = self.device_w(index)
        if self.arrangement.placement == "ends":
            return width / 2, width / 2
        return width, 0.0

    def half_area_um2(self):
        """TopMetal2 area of one half of a hairpin, its lead included."""
        return self.width_um * (self.arm_um + 4.0) + self.width_um * self.metal_width_um / 2

    def lateral_f(self, gap_um):
        """Capacitance between two facing arms, log-log between the extracted gaps and along their end slopes."""
        table = LATERAL_F_PER_UM
        if gap_um <= 0:
            raise StudyError(f"a gap of {gap_um} um between windings")
        pairs = list(zip(table, table[1:]))
        (low_gap, low_c), (high_gap, high_c) = next(
            ((low, high) for low, high in pairs if gap_um <= high[0]), pairs[-1])
        slope = math.log(high_c / low_c) / math.log(high_gap / low_gap)
        return low_c * (gap_um / low_gap) ** slope * self.arm_um

    def strap_area_um2(self):
        return self.strap_um * STRAP_WIDTH_UM

    def lead_nets(self, side, index):
        """The nets of Lm(index)'s input and output leads."""
        return lead(side, index - 1, "B", self.sections), lead(side, index, "A", self.sections)

    def gate_ends(self, side, index):
        """(net, width) of each device end of section index."""
        start, end = self.lead_nets(side, index)
        return [(net, width) for net, width in zip((start, end), self.gate_widths(index)) if width > 0]

    def capacitances(self, side="P"):
        """Every wiring capacitance of a side, {(net, net): F}, VSS second."""
        found = {}

        def add(first, second, value):
            key = (first, second) if second == "VSS" or (first != "VSS" and first < second) else (second, first)
            found[key] = found.get(key, 0.0) + value

        half = TM2_AREA_F_PER_UM2 * self.half_area_um2()
        strap = TM1_AREA_F_PER_UM2 * self.strap_area_um2() / 2
        add(f"OUT{side}", "VSS", FEED_WIRING_F)
        for index in range(1, self.sections + 1):
            start, end = self.lead_nets(side, index)
            for net in (start, end):
                add(net, "VSS", half + TRIM_WIRING_F)
            if index < self.sections:
                for net in (end, self.lead_nets(side, index + 1)[0]):
                    add(net, "VSS", strap)
            if not self.has_drain(index):
                continue
            drain, tail = f"D{side}{index}", f"T{side}{index}"
            for net, _ in self.gate_ends(side, index):
                add(net, "VSS", GATE_WIRING_F)
                add(net, drain, GATE_DRAIN_F)
            add(drain, "VSS", half + DRAIN_WIRING_F)
            add(tail, "VSS", half + TERMINATION_WIRING_F)

            # facing arms: Lm(i) output half to Ls(i), Ls(i) to Lm(i+1) input half
            near, far = (tail, drain) if self.arrangement.drain_reversed else (drain, tail)
            facing = [(end, near, self.lateral_f(self.arrangement.line_gap_um))]
            if index < self.sections:
                facing.append((far, self.lead_nets(side, index + 1)[0], self.lateral_f(self.arrangement.next_gap_um)))
            for first, second, value in facing:
                add(first, second, value)
                add(first, "VSS", -SHADOW * value)
                add(second, "VSS", -SHADOW * value)
        return found

    def trims(self, side="P"):
        """Trim capacitance at each lead net of a side, which brings it to half a section's capacitance."""
        loads = {}
        for index in range(1, self.sections + 1):
            for net in self.lead_nets(side, index):
                loads.setdefault(net, 0.0)
            for net, width in self.gate_ends(side, index):
                # sized for the design's device, so the W-halved line keeps the design's trims
                loads[net] += CGG_F_PER_M * width / self.w_scale
        for (first, second), value in self.capacitances(side).items():
            for net in (first, second):
                if net in loads:
                    loads[net] += value
        return {net: self.c_f / 2 - value for net, value in loads.items()}

    def check(self):
        for net, value in self.trims().items():
            if value < 0:
                raise StudyError(f"{net} already holds {(self.c_f / 2 - value) * 1e15:.1f} fF of device and "
                                 f"winding capacitance, above half a section's {self.c_f / 2 * 1e15:.1f} fF")

    # NETLIST
    def netlist(self):
        """The line's subcircuit and its coupling table."""
        self.check()
        table = self.coupling_table()
        lvalues = {entry["instance"]: entry["self_h"] for entry in table["windings"]}
        lines = [f"* {CELL}, arrangement {self.arrangement.name}, written by roblen.study",
                 f".subckt {CELL} INP INN OUTP OUTN VDDC VSS VDD"]
        rval = self.winding_ohm()
        for record in self.windings():
            name = record["instance"]
            lines.append(f"{name} {record['la_net']} {record['lb_net']} VSS inductor2 w={self.width_um:g}u "
                         f"s={self.span_um:g}u d={self.metal_width_um - 2 * self.width_um:g}u nr_r=1 "
                         f"lval={units.format_si(lvalues[name])} rval={rval:.6g}")

        top = "VDDC" if self.vddc_on else "VSS"
        termination = RppdTerm.for_resistance("rt", self.rt_ohm, self.rt_width_m)
        wiring = []
        for side in SIDES:
            for index in range(1, self.sections + 1):
                if not self.has_drain(index):
                    continue
                drain, tail = f"D{side}{index}", f"T{side}{index}"
                for number, (net, width) in enumerate(self.gate_ends(side, index)):
                    lines.append(self._device(f"XM{side}{index}{'AB'[number]}", drain, net, width))
                lines += termination.spice_lines(f"{side}{index}", {"A": tail, "B": top, "VSS": "VSS"})
            for net, value in self.trims(side).items():
                if value > 1e-17:
                    lines += self._trim(net, net, value)
            for position in range(1, self.sections):
                first, second = lead(side, position, "A", self.sections), lead(side, position, "B", self.sections)
                lines += [f"RS{side}{position} {first} S{side}{position} rtm1 r={{{self.strap_ohm():.6g}*rsh_tm1/0.018}}",
                          f"LS{side}{position} S{side}{position} {second} {units.format_si(self.strap_h())}"]
            wiring += list(self.capacitances(side).items())

        lines += self._bias()
        for number, ((first, second), value) in enumerate(wiring, start=1):
            if value <= 0:
                raise StudyError(f"the wiring capacitance from {first} to {second} comes to {value * 1e15:.3g} fF")
            lines.append(f"CW{number} {first} {second} {value * 1e15:.4f}f")
        lines.append(".model rtm1 r tc1=0.0037 tnom=27")
        lines.append(f".ends {CELL}")
        return "\n".join(lines) + "\n", table

    def _device(self, name, drain, gate, width, scaled=True):
        # the W-halved line keeps the design's fingers, each half as wide
        design = width / self.w_scale if scaled else width
        fingers = round(design / self.finger_m)
        if fingers < 1 or abs(fingers * self.finger_m - design) > 1e-12:
            raise StudyError(f"{name}: a width of {design * 1e6:.4g} um is no whole number of "
                             f"{self.finger_m * 1e6:g} um fingers")
        return (f"{name} {drain} {gate} VSS VSS {kit.NMOS} w={units.format_si(units.snap(width))} "
                f"l={units.format_si(self.l_m)} ng={fingers} m=1")

    def _trim(self, suffix, net, value):
        side = trim_side(value)
        return MimArray(name="ct", w=side, l=side).spice_lines(suffix.upper(), {"PLUS": net, "MINUS": "VSS"})

    def _bias(self):
        """Replica bias: VDD through an rppd into a diode-connected reference, fed to both outputs."""
        reference_w = self.w_m / self.reference_ratio
        reference_current = self.current_a / self.reference_ratio
        lines = [self._device("XMREF", "VG", "VG", reference_w, scaled=False)]
        lines += RppdTerm.for_resistance("rref", self.reference_ohm(), "2u").spice_lines(
            "REF", {"A": "VDD", "B": "VG", "VSS": "VSS"})
        feed = RppdTerm.for_resistance("feed", self.feed_ohm, "1u")
        for side in SIDES:
            lines += feed.spice_lines(f"FEED{side}", {"A": "VG", "B": f"OUT{side}", "VSS": "VSS"})
        plate = units.snap(math.sqrt(self.decoupling_f / 4 / kit.CMIM_F_PER_M2))
        lines += MimArray(name="cvg", w=plate, l=plate, columns=2, rows=2).spice_lines(
            "VG", {"PLUS": "VG", "MINUS": "VSS"})
        return lines

    def reference_ohm(self):
        """The rppd that sets the reference current at tt, from the reference's VGS at that current."""
        if self.rref_ohm:
            return self.rref_ohm
        current = self.current_a / self.reference_ratio
        return (1.2 - vgs_estimate(self.current_a / (self.w_m * 1e6))) / current


def trim_side(capacitance_f):
    """Side of the square cap_cmim whose area and perimeter give a capacitance, at least what MIM.f allows."""
    if not capacitance_f > 0:
        raise StudyError(f"a trim of {capacitance_f * 1e15:.3g} fF cannot be drawn")
    return max(units.snap(MimArray.square_side_um(capacitance_f) * 1e-6), TRIM_SIDE_MIN_M)


# VGS of a diode-connected sg13_lv_nmos, w = 10 um, l = 0.13 um, at tt and 27 C, by ngspice .op on the
# kit's model: (current per um of width in A, VGS in V)
VGS_TT = ((10e-6, 0.5203), (20e-6, 0.5763), (40e-6, 0.6470), (60e-6, 0.6977), (85e-6, 0.7488),
          (120e-6, 0.8084), (200e-6, 0.9197), (300e-6, 1.0372), (500e-6, 1.2460))


def vgs_segment(current_per_um):
    """The two points of the VGS table around a current density."""
    lowest, highest = VGS_TT[0][0], VGS_TT[-1][0]
    if not lowest <= current_per_um <= highest:
        raise StudyError(f"device current of {current_per_um * 1e6:.3g} uA/um lies outside the "
                         f"{lowest * 1e6:g} to {highest * 1e6:g} uA/um of the VGS table")
    return next((low, high) for low, high in zip(VGS_TT, VGS_TT[1:]) if current_per_um <= high[0])


def vgs_estimate(current_per_um):
    """VGS at a current density, interpolated in the log of the current."""
    (low_i, low_v), (high_i, high_v) = vgs_segment(current_per_um)
    fraction = math.log(current_per_um / low_i) / math.log(high_i / low_i)
    return low_v + fraction * (high_v - low_v)


def lead(side, position, half, sections):
    """Line net n(position) of a side; an interior one is split by its strap into A (Lm(position)) and B (Lm(position + 1))."""
    if position == 0:
        return f"IN{side}"
    if position == sections:
        return f"OUT{side}"
    return f"N{side}{position}{half}"


# CORNERS

def corners(path=LIMITS):
    """The locked corners, by name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"corner table {path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        found[entry["name"]] = entry
    if not found:
        raise StudyError(f"corner table {path} holds no corner")
    return found


def header(corner, pdk_root=None):
    """The ngspice header that signoff writes for a locked corner's table entry."""
    entry = Corner(corner["name"], corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
                           float(corner["vdd"]), float(corner["temp"]),
                           tuple((name, float(value)) for name, value in corner.get("params", {}).items()))
    try:
        return entry.header(pdk_root=pdk_root, model=MODEL)
    except CornerError as error:
        raise StudyError(str(error)) from None


# RUNS

@dataclass(frozen=True)
class Variant:
    name: str
    k_scale: float = 1.0
    vddc_on: bool = True
    w_scale: float = 1.0


VARIANTS = {
    "on": Variant("on"),
    "zeroed": Variant("zeroed", k_scale=0.0),
    "vddc0": Variant("vddc0", vddc_on=False),
    "w_halved": Variant("w_halved", w_scale=0.5),
}

def parse_figures(text, source):
    """The 'name = number' lines of a bench's output; a line that does not parse fails."""
    try:
        return characterise.parse_figures(text, source)
    except characterise.CharacteriseError as error:
        raise StudyError(str(error)) from None


def run_bench(bench, line, corner, folder, python=None, extra=()):
    """Runs one command bench of benches/ on the line at a corner in its own folder, as signoff would.

    extra is added to the bench's command line, such as the gate bias that a bench feeds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, table = line.netlist()
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text(header(corner))
    (folder / "couplings.json").write_text(json.dumps(table, indent=1) + "\n")
    env = dict(os.environ, SIGNOFF_VDD=f"{corner['vdd']:g}", SIGNOFF_TEMP=f"{corner['temp']:g}",
               SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=corner["name"])
    command = [python or sys.executable, str(BENCHES / f"{bench}.py"), CELL, "--table", str(folder / "couplings.json")]
    if bench == "sp":
        command += ["--scale", f"{line.k_scale:g}", "--vddc", "on" if line.vddc_on else "off"]
    elif line.k_scale != 1.0 or not line.vddc_on:
        raise StudyError(f"the {bench} bench runs the line as designed only")
    command += list(extra)
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=BENCH_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{bench} at {corner['name']} in {folder}: ran past {BENCH_TIMEOUT_S} s") from None
    (folder / f"{bench}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        reason = " ".join((result.stderr or result.stdout).split())[:300]
        raise StudyError(f"{bench} at {corner['name']} in {folder} failed: {reason}")
    return parse_figures(result.stdout, f"{bench} at {corner['name']} in {folder}")


def run_point(line, variant, corner, folder):
    """sp figures of one variant of a line at one corner, and for the line as designed its power."""
    varied = replace(line, k_scale=variant.k_scale, vddc_on=variant.vddc_on, w_scale=variant.w_scale)
    figures = run_bench("sp", varied, corner, Path(folder) / "sp")
    if variant.name == "on":
        figures.update(run_bench("op", varied, corner, Path(folder) / "op"))
    return figures


def run_many(jobs, workers, failures=None):
    """Runs (key, line, variant, corner, folder) jobs on workers threads; each starts one ngspice at a time.

    A failed run raises, unless failures is a dict, which then collects its reason while the others go on.
    """
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_point, *job[1:]): job[0] for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except (StudyError, CellError, units.UnitError) as error:
                if failures is None:
                    for other in futures:
                        other.cancel()
                    raise
                failures[futures[future]] = str(error)
    return results


# ROWS AND THE CHOICE

ZERO_LIMIT_SCALE = 10.0


@dataclass(frozen=True)
class Row:
    name: str
    figure: str        # the bench's figure name
    limit: float
    sense: str         # min or max
    stretch: bool = False

    def margin(self, value):
        """Margin in units of the limit, positive when the row holds.

        A row whose limit is 0 dB, the return loss to 60 GHz, is counted on the 10 dB of its 15 GHz row, so that
        a line a fraction of a dB from reflecting all that reaches it has little margin.
        """
        scale = abs(self.limit) or ZERO_LIMIT_SCALE
        return (value - self.limit) / scale if self.sense == "min" else (self.limit - value) / scale


def rows(path=LIMITS, benches=("sp", "op")):
    """The specification's rows at the corners that the study's benches print; mismatch rows are left out."""
    data = tomllib.loads(Path(path).read_text())
    found = []
    for entry in data.get("spec", []):
        bench, _, name = entry["figure"].partition(".")
        if bench not in benches or entry.get("samples"):
            continue
        sense = "min" if "min" in entry else "max"
        found.append(Row(entry["name"], name, float(entry[sense]), sense, bool(entry.get("stretch", False))))
    if not found:
        raise StudyError(f"{path} holds no row for the benches {', '.join(benches)}")
    return found


def worst(rows_, figures_by_corner, stretch=False):
    """(margin, row, corner) of the smallest margin over the chosen rows and every corner."""
    found = None
    for corner, figures in figures_by_corner.items():
        for row in rows_:
            if row.stretch != stretch:
                continue
            if row.figure not in figures:
                raise StudyError(f"figure {row.figure} of row {row.name} is missing at {corner}")
            margin = row.margin(figures[row.figure])
            if found is None or margin < found[0]:
                found = (margin, row.name, corner)
    if found is None:
        raise StudyError("no row to judge")
    return found


def worth(figures_on, figures_zeroed):
    """The compensation's worth: bandwidth (GHz) and |Sdd21| at 20 GHz (dB), couplings minus couplings zeroed."""
    return (figures_on["bw_ghz"] - figures_zeroed["bw_ghz"],
            figures_on["sdd21_20g_db"] - figures_zeroed["sdd21_20g_db"])


# Worst margins within 2 % of the limit of the best one are equal, and the compensation's worth decides. The
# study's capacitance and strap estimates move the figures by more than that (0.4 mW of power, 0.2 dB of
# return loss to 60 GHz).
MARGIN_TOLERANCE = 0.02


def choose(candidates, rows_, worth_corner="slow_hot"):
    """The candidate to build: every binding row held, then the largest worst margin, the largest worth, the
    largest stretch margin.

    candidates maps a name to {"on": {corner: figures}, "zeroed": {corner: figures}}. Returns the name, or None
    when no candidate holds every binding row.
    """
    holding = {}
    for name, result in candidates.items():
        margin = worst(rows_, result["on"])[0]
        if margin >= 0:
            holding[name] = margin
    if not holding:
        return None
    best_margin = max(holding.values())
    best, best_key = None, None
    for name, margin in holding.items():
        if margin < best_margin - MARGIN_TOLERANCE:
            continue
        result = candidates[name]
        gained = worth(result["on"][worth_corner], result["zeroed"][worth_corner])
        stretch = worst(rows_, result["on"], stretch=True)[0] if any(row.stretch for row in rows_) else 0.0
        key = (round(gained[0], 9), round(stretch, 9))
        if best_key is None or key > best_key:
            best, best_key = name, key
    return best


# STUDY

def study_jobs(lines, corner_table, variants, out):
    jobs = []
    for label, line in lines.items():
        for corner_name, corner in corner_table.items():
            for variant in variants:
                folder = Path(out) / label / corner_name / variant.name
                jobs.append(((label, corner_name, variant.name), line, variant, corner, folder))
    return jobs


def organise(results):
    """{label: {variant: {corner: figures}}} from the run results."""
    table = {}
    # sorted, because the runs finish in any order and the files written from them must not change with it
    for (label, corner, variant), figures in sorted(results.items()):
        table.setdefault(label, {}).setdefault(variant, {})[corner] = figures
    return table


def line_summary(line):
    table = line.coupling_table()
    pairs = table["pairs"]
    inside = [pair["k"] for pair in pairs if pair["a"][3:] == pair["b"][3:] and pair["a"][2] == pair["b"][2]]
    across = [pair["k"] for pair in pairs if pair["a"][2] == pair["b"][2] and pair["a"][3:] != pair["b"][3:]]
    return {"arrangement": line.arrangement.name, "arm_um": line.arm_um, "pitch_um": round(line.pitch_um, 3),
            "section_h": line.section_h(), "winding_h": line.winding_h(), "strap_h": line.strap_h(),
            "c_f": line.c_f, "w_m": line.w_m, "current_a": line.current_a, "rt_ohm": line.rt_ohm,
            "pairs": len(pairs), "k_inside": inside[:1], "k_across": sorted(set(across))}


# TABLES

TABLE_FIGURES = (("gain_1g_db", "\\|Sdd21\\| 1 GHz (dB)", 3), ("bw_ghz", "bw (GHz)", 2),
                 ("sdd21_20g_db", "\\|Sdd21\\| 20 GHz (dB)", 3), ("ripple_db", "ripple (dB)", 3),
                 ("rl_in_15g_db", "RL in 15 (dB)", 2), ("rl_out_15g_db", "RL out 15 (dB)", 2),
                 ("rl_in_60g_db", "RL in 60 (dB)", 2), ("rl_out_60g_db", "RL out 60 (dB)", 2),
                 ("bw_1db_ghz", "bw 1 dB (GHz)", 2), ("power_mw", "power (mW)", 2))
VARIANT_WORDS = {"on": "drains on", "zeroed": "couplings zeroed", "vddc0": "VDDC at 0 V", "w_halved": "W halved"}


def _cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def tables(summary, rows_, detail_fc=None, command=""):
    """The study's results as Markdown: a line per candidate and size, and every figure at one size."""
    out = [f"Generated by roblen study (roblen.study); do not edit. {command}".rstrip(), ""]
    chosen = choose({label: {"on": entry["figures"]["on"], "zeroed": entry["figures"]["zeroed"]}
                     for label, entry in summary.items()
                     if "figures" in entry and "failed" not in entry and {"on", "zeroed"} <= set(entry["figures"])},
                    rows_)
    out += [f"Chosen by the study's rule: {chosen or 'none, no candidate holds every binding row'}", "",
            "## Every candidate", "",
            "| candidate | fc (GHz) | k inside | k across | worst margin | at | worth bw (GHz) | worth 20 GHz (dB) "
            "| bw slow_hot (GHz) | zeroed | VDDC 0 V | W halved | worst RL 60 fast_cold (dB) | worst RL 60 fast_hot (dB) "
            "| ripple fast_cold (dB) | least bw 1 dB (GHz) | power fast_hot (mW) |",
            "|" + "---|" * 17]
    for label, entry in summary.items():
        name, _, fc = label.partition("@")
        if "refused" in entry:
            out.append(f"| {name} | {fc} | | | cannot be drawn: {entry['refused']} |" + " |" * 12)
            continue
        if "failed" in entry:
            out.append(f"| {name} | {fc} | | | failed: {'; '.join(sorted(entry['failed']))} |" + " |" * 12)
            continue
        figures, line = entry["figures"], entry["line"]
        margin, row, corner = worst(rows_, figures["on"])
        gained = worth(figures["on"]["slow_hot"], figures["zeroed"]["slow_hot"])
        slow = {variant: figures[variant]["slow_hot"]["bw_ghz"] for variant in figures}
        passive = {corner: -min(figures["on"][corner]["rl_in_60g_db"], figures["on"][corner]["rl_out_60g_db"])
                   for corner in ("fast_cold", "fast_hot")}
        inside = ", ".join(f"{k:+.4f}" for k in line["k_inside"])
        across = ", ".join(f"{k:+.4f}" for k in line["k_across"])
        out.append(f"| {name} | {fc} | {inside} | {across} | {margin:+.3f} | {row}, {corner} | {gained[0]:+.2f} "
                   f"| {gained[1]:+.3f} | {slow['on']:.2f} | {slow.get('zeroed', 0):.2f} | {slow.get('vddc0', 0):.2f} "
                   f"| {slow.get('w_halved', 0):.2f} | {passive['fast_cold']:.2f} | {passive['fast_hot']:.2f} "
                   f"| {figures['on']['fast_cold']['ripple_db']:.3f} "
                   f"| {min(values['bw_1db_ghz'] for values in figures['on'].values()):.2f} "
                   f"| {figures['on']['fast_hot']['power_mw']:.2f} |")
    out += ["", "The worst margin is in units of the row's limit, and a 0 dB limit counts on 10 dB. The worth is the "
            "figure with the table's couplings less the figure with every coupling zeroed, at slow_hot. The RL 60 "
            "columns give the largest of \\|Sdd11\\| and \\|Sdd22\\| up to 60 GHz in dB.", ""]
    if detail_fc is None:
        return "\n".join(out) + "\n"
    out += [f"## Every figure at fc = {detail_fc} GHz", ""]
    for label, entry in summary.items():
        name, _, fc = label.partition("@")
        if fc != detail_fc or "figures" not in entry:
            continue
        out += [f"### {name}", "", "| state | corner | " + " | ".join(title for _, title, _ in TABLE_FIGURES) + " |",
                "|" + "---|" * (2 + len(TABLE_FIGURES))]
        for variant in VARIANTS:
            for corner in ("tt", "slow_hot", "fast_cold", "fast_hot"):
                values = entry["figures"].get(variant, {}).get(corner)
                if values is None:
                    continue
                out.append(f"| {VARIANT_WORDS[variant]} | {corner} | "
                           + " | ".join(_cell(values.get(key), digits) for key, _, digits in TABLE_FIGURES) + " |")
        out.append("")
    return "\n".join(out)


def main(argv=None):
    from . import sizing

    parser = argparse.ArgumentParser(prog="roblen study",
                                     description="the arrangement study: every candidate at every corner")
    parser.add_argument("--arrangements", default=",".join(CANDIDATES))
    parser.add_argument("--fc", default="75e9", help="Bragg frequencies in Hz, comma-separated")
    parser.add_argument("--z0", type=float, default=50.0)
    parser.add_argument("--w", default="10u", help="compensation device width per section and side")
    parser.add_argument("--current", default="0.85m", help="device current per section and side at tt, in A")
    parser.add_argument("--rt", default="150", help="termination in ohm")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--corners", default="")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--tables", help="write the results as Markdown to this file")
    parser.add_argument("--detail", default="60", help="the fc in GHz whose every figure the tables list")
    parser.add_argument("--from", dest="source", help="write the tables of an earlier run's results.json")
    arguments = parser.parse_args(argv)

    if arguments.source:
        try:
            summary = json.loads(Path(arguments.source).read_text())
        except (OSError, json.JSONDecodeError) as error:
            print(f"study: --from {arguments.source}: {error}", file=sys.stderr)
            return 1
        return _write_tables(summary, arguments)

    try:
        corner_table = corners()
        if arguments.corners:
            corner_table = {name: corner_table[name] for name in arguments.corners.split(",")}
        variants = [VARIANTS[name] for name in arguments.variants.split(",")]
        values = dict(w_m=units.length("--w", arguments.w), current_a=units.quantity("--current", arguments.current, "a"),
                      rt_ohm=units.quantity("--rt", arguments.rt, "ohm"))
        lines, refused = {}, {}
        for fc_text in arguments.fc.split(","):
            fc = float(fc_text)
            for name in arguments.arrangements.split(","):
                label = f"{name}@{fc / 1e9:g}"
                try:
                    line = sizing.design_line(name, z0=arguments.z0, fc=fc, **values)
                    line.check()
                except (StudyError, sizing.SizingError) as error:
                    refused[label] = str(error)
                    print(f"{label}: cannot be drawn, {error}", flush=True)
                    continue
                lines[label] = line
        jobs = study_jobs(lines, corner_table, variants, arguments.out)
        print(f"{len(jobs)} runs on {arguments.jobs} workers", flush=True)
        failures = {}
        results = organise(run_many(jobs, arguments.jobs, failures))
    except (StudyError, KeyError, units.UnitError, CellError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    summary = {label: {"line": line_summary(line), "figures": results.get(label, {})} for label, line in lines.items()}
    for (label, corner, variant), reason in sorted(failures.items()):
        summary[label].setdefault("failed", {})[f"{corner}/{variant}"] = reason
        print(f"{label} {corner} {variant}: failed, {reason}", file=sys.stderr)
    summary.update({label: {"refused": reason} for label, reason in refused.items()})
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    (Path(arguments.out) / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"results in {Path(arguments.out) / 'results.json'}")
    if failures:
        return 1
    return _write_tables(summary, arguments) if arguments.tables else 0


def _write_tables(summary, arguments):
    if not arguments.tables:
        print("study: --from needs --tables", file=sys.stderr)
        return 2
    try:
        text = tables(summary, rows(), arguments.detail, f"Runs in {arguments.source or arguments.out}.")
    except (StudyError, KeyError, TypeError) as error:
        print(f"study: the results cannot be tabled: {error}", file=sys.stderr)
        return 1
    Path(arguments.tables).write_text(text)
    print(f"tables in {arguments.tables}")
    return 0

