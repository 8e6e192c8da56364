#!/usr/bin/env python3
"""Start-up of a dlc6 line: supplies ramped from 0 V, one input kicked, the late output swing."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import common
from common import BenchError, columns, figure, simulate
from couplings import CouplingError, find_subcircuit

# RUN
# A 2 ps ceiling on the step keeps 16 points in a period at 30 GHz, above the line's cut-off
# near 28 GHz.
STOP_S = 20e-9
MAX_STEP_S = 2e-12
RAMP_S = 1e-9
LATE_FROM_S = 18e-9

# KICK
KICK_AT_S = 5e-9
KICK_V = 0.1            # at the source, so about 50 mV into a matched line
KICK_EDGE_S = 10e-12
KICK_FLAT_S = 10e-12

OFFSET_LIMIT_MV = 5.0

GATE_MODEL = "sg13_lv_nmos"
LINE_PORTS = ("INP", "INN", "OUTP", "OUTN")
NOT_GATES = ("VSS", "VDDC", "VDD", "0")

# Names that ngspice 45 took inside v("...") and in .save when tried. A "$" is read as a
# variable inside .control, and a "," splits a node name.
PROBE_NAME = re.compile(r"[A-Za-z0-9_#/.\-\[\]<>!:+]+")

WAVEFORMS = "startup_tran.txt"


@dataclass(frozen=True)
class Probe:
    label: str      # figure offset_LABEL_mv
    node: str       # the node as the deck names it


# GATES

def gate_nets(netlist, cell):
    """The line ports and every other net of the cell that is the gate of an sg13_lv_nmos."""
    subckt = find_subcircuit(netlist, cell)
    ports = {port.upper(): port for port in subckt.ports}
    nets = [ports.get(port, port) for port in LINE_PORTS]
    for instance in subckt.instances:
        if instance.model.lower() != GATE_MODEL:
            continue
        if len(instance.nets) != 4:
            raise BenchError(f"{GATE_MODEL} instance {instance.name} in {cell} has {len(instance.nets)} nets, not 4")
        gate = instance.nets[1]
        if gate.upper() in NOT_GATES or gate.upper() in (net.upper() for net in nets):
            continue
        nets.append(gate)
    return nets


def probes(nets, ports):
    """A probe for each gate net: a port by its deck net, any other net inside the DUT."""
    upper = {port.upper() for port in ports}
    chosen = []
    labels = set()
    for net in nets:
        if net.upper() in upper:
            node = common.PORT_NETS[net.upper()]
        elif PROBE_NAME.fullmatch(net):
            node = f"{common.DUT}.{net}".lower()
        else:
            raise BenchError(f"gate net {net!r} holds a character that an ngspice probe cannot carry")
        label = re.sub(r"\W+", "_", net.lower()).strip("_") or "net"
        unique, count = label, 1
        while unique in labels:
            count += 1
            unique = f"{label}_{count}"
        labels.add(unique)
        chosen.append(Probe(unique, node))
    return chosen


# OPERATING POINT

def operating_point(output, chosen, log_path):
    """The DC voltage of every probe, printed by the .op deck as op_INDEX."""
    return {probe.label: figure(output, f"op_{index}", log_path) for index, probe in enumerate(chosen)}


def block_starts(chosen, volts):
    """The ic= of each port's DC block, so that the port starts at its DC voltage."""
    nodes = {probe.node: volts[probe.label] for probe in chosen}
    return {port: f"{nodes[port]:.10g}" for port in ("inp", "inn", "outp", "outn")}


# WAVEFORMS

def waveforms(path, chosen):
    """Time and the voltage of every probe from the .tran's wrdata file."""
    rows = np.array(columns(path, 1 + len(chosen)))
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0.0):
        raise BenchError(f"{Path(path).name}: time does not rise from row to row")
    if time[-1] < STOP_S * (1 - 1e-9):
        raise BenchError(f"{Path(path).name} ends at {time[-1] * 1e9:g} ns, before {STOP_S * 1e9:g} ns")
    return time, {probe.label: rows[:, index] for index, probe in enumerate(chosen, start=1)}


def offsets_mv(time, voltages, volts, at=KICK_AT_S):
    """Each probe's distance in mV from its DC voltage at the time of the kick."""
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"the run from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns misses the kick at {at * 1e9:g} ns")
    return {label: (float(np.interp(at, time, voltages[label])) - volts[label]) * 1e3 for label in volts}


def largest_offset(offsets):
    """The largest distance from the operating point, whatever its sign."""
    if not offsets:
        raise BenchError("no gate offset was measured")
    for label, value in offsets.items():
        if not math.isfinite(value):
            raise BenchError(f"offset of {label} = {value} is not a finite number")
    return max(abs(value) for value in offsets.values())


def check_offsets(offsets, limit=OFFSET_LIMIT_MV):
    """Fails when any gate is more than limit mV from its operating point at the kick."""
    if not offsets:
        raise BenchError("no gate offset was measured")
    bad = [f"{label} {value:.3f} mV" for label, value in offsets.items()
           if not math.isfinite(value) or abs(value) > limit]
    if bad:
        raise BenchError(f"gates off their operating point at the kick by more than {limit:g} mV: {', '.join(bad)}")


def peak_to_peak(time, values, start=LATE_FROM_S, stop=STOP_S):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise BenchError(f"fewer than two points between {start * 1e9:g} and {stop * 1e9:g} ns")
    late = values[window]
    return float(late.max() - late.min())


def late_swing_mv(time, outp, outn, start=LATE_FROM_S, stop=STOP_S):
    """Peak-to-peak in mV of the differential and the common-mode output over the late window."""
    differential = peak_to_peak(time, outp - outn, start, stop) * 1e3
    common_mode = peak_to_peak(time, (outp + outn) / 2, start, stop) * 1e3
    return differential, common_mode


def late_pp_mv(differential, common_mode):
    """The larger of the two peak-to-peaks."""
    for name, value in (("differential", differential), ("common-mode", common_mode)):
        if not math.isfinite(value) or value < 0.0:
            raise BenchError(f"{name} peak-to-peak {value} mV is not a finite size")
    return max(differential, common_mode)


# DECKS

def render(run, lines, chosen, transient, starts=None):
    return common.template("startup.sp.j2").render(
        probes=[probe.node for probe in chosen], transient=transient, starts=starts or {},
        ramp=f"{RAMP_S:g}", stop=f"{STOP_S:g}", max_step=f"{MAX_STEP_S:g}", waveforms=WAVEFORMS,
        kick=f"pulse(0 {KICK_V:g} {KICK_AT_S:g} {KICK_EDGE_S:g} {KICK_EDGE_S:g} {KICK_FLAT_S:g} {STOP_S:g})",
        **common.deck_values(run, lines))


def main(argv=None):
    parser = common.arguments("late output swing after a supply ramp and a kick into one input")
    args = parser.parse_args(argv)

    try:
        run, table, lines = common.prepare(args)
        ports = find_subcircuit(run.netlist, run.cell).ports
        chosen = probes(gate_nets(run.netlist, run.cell), ports)

        op_path = common.write_deck(run, "startup_op.sp", render(run, lines, chosen, False), table)
        volts = operating_point(simulate(op_path, run.run_dir), chosen, op_path.with_suffix(".log"))

        tran_deck = render(run, lines, chosen, True, block_starts(chosen, volts))
        tran_path = common.write_deck(run, "startup_tran.sp", tran_deck, table)
        (run.run_dir / WAVEFORMS).unlink(missing_ok=True)
        simulate(tran_path, run.run_dir)
        time, voltages = waveforms(run.run_dir / WAVEFORMS, chosen)

        offsets = offsets_mv(time, voltages, volts)
        differential, common_mode = late_swing_mv(time, voltages["outp"], voltages["outn"])
        figures = {"late_pp_mv": late_pp_mv(differential, common_mode),
                   "late_differential_pp_mv": differential, "late_common_pp_mv": common_mode,
                   "kick_offset_mv": largest_offset(offsets)}
        figures.update({f"offset_{label}_mv": value for label, value in offsets.items()})
        common.print_figures(figures)
        check_offsets(offsets)
    except (BenchError, CouplingError) as error:
        print(f"startup bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
