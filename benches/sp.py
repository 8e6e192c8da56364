#!/usr/bin/env python3
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf

import common
from common import BenchError, columns, finite, simulate
from couplings import CouplingError


class Sweep(NamedTuple):
    name: str           # of the deck and of its wrdata file
    points: int
    start_hz: float
    stop_hz: float


# SWEEPS
# The extension runs only for a line whose bandwidths lie past 60 GHz. It is a deck of its own, so
# the usual run keeps a single sp analysis. Every other figure reads a band that ends at 60 GHz or
# below, so the extension reaches only the two bandwidths.
BAND = Sweep("sp", 600, 0.1e9, 60e9)  # 0.1 GHz steps, so 1, 15, 20 and 60 GHz are sweep points
EXTENSION = Sweep("sp_extension", 600, 60.1e9, 120e9)
Z0 = 50.0

# PORTS
PORTS = ("inp", "outp", "inn", "outn")  # ngspice port numbers 1 to 4
VECTORS = tuple(f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5))
TOUCHSTONE = "sp"  # scikit-rf adds .s4p
VDDC_STATES = ("on", "off")

# MIXED MODE
# scikit-rf pairs neighbouring ports (first with second, third with fourth), so the ports are put in
# the order INP, INN, OUTP, OUTN before se2gmm. The result is ordered d1, d2, c1, c2.
PAIRED = [0, 2, 1, 3]
SDD11 = (0, 0)
SDD21 = (1, 0)
SDD22 = (1, 1)
SCD21 = (3, 0)

# LIMITS
# A magnitude below 1e-6 reads as -120 dB. A balanced netlist gives |Scd21| at rounding level or
# exactly zero, and the floor keeps the conversion figure finite.
FLOOR = 1e-6
BAND_LOW_HZ = 0.1e9
REFERENCE_HZ = 1e9
RIPPLE_HZ = 20e9
MATCH_HZ = 15e9
PASSIVE_HZ = 60e9
DROP_DB = 3.0
FLAT_DB = 2.0
MATCH_TOLERANCE = 1e-6  # relative, for finding a band edge among the sweep points


# READING

def read_sweep(path, sweep=BAND):
    """Frequencies and the single-ended S-matrices, ports in ngspice's order, from the wrdata file."""
    path = Path(path)
    rows = np.array(columns(path, 1 + 2 * len(VECTORS)))
    frequency = rows[:, 0]
    expected = np.linspace(sweep.start_hz, sweep.stop_hz, sweep.points)
    if len(frequency) != sweep.points or not np.allclose(frequency, expected, rtol=1e-9, atol=0.0):
        raise BenchError(f"{path.name} does not hold the sweep of {sweep.points} points from "
                         f"{sweep.start_hz / 1e9:g} to {sweep.stop_hz / 1e9:g} GHz")
    values = rows[:, 1::2] + 1j * rows[:, 2::2]
    return frequency, values.reshape(len(frequency), len(PORTS), len(PORTS))


def network(frequency, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=TOUCHSTONE)


def mixed_mode(frequency, s):
    """Mixed-mode S-matrices (d1, d2, c1, c2), 100 Ohm differential and 25 Ohm common."""
    paired = network(frequency, s[:, PAIRED][:, :, PAIRED])
    paired.se2gmm(p=2)
    return paired.s


# BANDS

class BeyondSweep(BenchError):
    """A bandwidth whose edge lies past the last point of the sweep."""


def checked(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or values.shape != frequency.shape or len(frequency) < 2:
        raise BenchError(f"sweep of {frequency.size} frequencies and {values.size} values is not two equal rows "
                         f"of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise BenchError("sweep holds a value that is not a finite number")
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("sweep frequencies do not rise")
    return frequency, values


def decibels(values):
    return 20 * np.log10(np.maximum(np.abs(values), FLOOR))


def point(frequency, hz):
    found = np.flatnonzero(np.abs(frequency - hz) <= MATCH_TOLERANCE * hz)
    if len(found) != 1:
        raise BenchError(f"sweep has no point at {hz / 1e9:g} GHz")
    return found[0]


def band(frequency, low, high):
    """Indices of the sweep points from low to high, both edges included."""
    return np.arange(point(frequency, low), point(frequency, high) + 1)


def crossing(frequency, level, index, target):
    """Frequency between points index - 1 and index at which level reaches target, linear in dB."""
    before, after = level[index - 1], level[index]
    fraction = (target - before) / (after - before)
    return frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1])


def worst_db(frequency, values, low, high):
    frequency, values = checked(frequency, values)
    return float(np.max(decibels(values[band(frequency, low, high)])))


# FIGURES

def gain_1g_db(frequency, sdd21):
    frequency, sdd21 = checked(frequency, sdd21)
    return float(decibels(sdd21[point(frequency, REFERENCE_HZ)]))


def sdd21_20g_db(frequency, sdd21):
    frequency, sdd21 = checked(frequency, sdd21)
    return float(decibels(sdd21[point(frequency, RIPPLE_HZ)]))


def bw_ghz(frequency, sdd21):
    """First frequency above 1 GHz at which |Sdd21| is 3 dB below its 1 GHz value.

    A line that stays within 3 dB up to the end of the sweep raises BeyondSweep, because any figure
    printed for it would be made up.
    """
    frequency, sdd21 = checked(frequency, sdd21)
    level = decibels(sdd21)
    start = point(frequency, REFERENCE_HZ)
    target = level[start] - DROP_DB
    for index in range(start + 1, len(frequency)):
        if level[index] <= target:
            return float(crossing(frequency, level, index, target) / 1e9)
    raise BeyondSweep(f"|Sdd21| stays within {DROP_DB:g} dB of its {REFERENCE_HZ / 1e9:g} GHz value up to "
                      f"{frequency[-1] / 1e9:g} GHz, so the bandwidth lies beyond the sweep")


def bw_1db_ghz(frequency, sdd21):
    """Highest frequency up to which |Sdd21| spans at most 2 dB from 1 GHz on."""
    frequency, sdd21 = checked(frequency, sdd21)
    level = decibels(sdd21)
    start = point(frequency, REFERENCE_HZ)
    highest = lowest = level[start]
    for index in range(start + 1, len(frequency)):
        if level[index] > lowest + FLAT_DB:
            return float(crossing(frequency, level, index, lowest + FLAT_DB) / 1e9)
        if level[index] < highest - FLAT_DB:
            return float(crossing(frequency, level, index, highest - FLAT_DB) / 1e9)
        highest = max(highest, level[index])
        lowest = min(lowest, level[index])
    raise BeyondSweep(f"|Sdd21| stays within {FLAT_DB:g} dB from {REFERENCE_HZ / 1e9:g} GHz up to "
                      f"{frequency[-1] / 1e9:g} GHz, so the flat bandwidth lies beyond the sweep")


def ripple_db(frequency, sdd21):
    frequency, sdd21 = checked(frequency, sdd21)
    level = decibels(sdd21[band(frequency, REFERENCE_HZ, RIPPLE_HZ)])
    return float((level.max() - level.min()) / 2)


def return_loss_15g_db(frequency, reflection):
    return -worst_db(frequency, reflection, BAND_LOW_HZ, MATCH_HZ)


def return_loss_60g_db(frequency, reflection):
    return -worst_db(frequency, reflection, BAND_LOW_HZ, PASSIVE_HZ)


def conversion_db(frequency, scd21):
    return -worst_db(frequency, scd21, BAND_LOW_HZ, RIPPLE_HZ)


FIGURES = (
    ("gain_1g_db", SDD21, gain_1g_db),
    ("bw_ghz", SDD21, bw_ghz),
    ("ripple_db", SDD21, ripple_db),
    ("rl_in_15g_db", SDD11, return_loss_15g_db),
    ("rl_out_15g_db", SDD22, return_loss_15g_db),
    ("rl_in_60g_db", SDD11, return_loss_60g_db),
    ("rl_out_60g_db", SDD22, return_loss_60g_db),
    ("bw_1db_ghz", SDD21, bw_1db_ghz),
    ("conversion_db", SCD21, conversion_db),
    ("sdd21_20g_db", SDD21, sdd21_20g_db),
)


def figures(frequency, mixed):
    return {name: function(frequency, mixed[:, row, column]) for name, (row, column), function in FIGURES}


# BENCH

def run_sweep(run, table, lines, vddc, sweep):
    """Writes and runs the deck of one sweep and returns its frequencies and S-matrices."""
    data = f"{sweep.name}.data"
    deck = common.template("sp.sp.j2").render(
        ports=PORTS, z0=f"{Z0:g}", points=sweep.points, start_hz=f"{sweep.start_hz:g}",
        stop_hz=f"{sweep.stop_hz:g}", data=data, vectors=VECTORS, vddc=vddc, **common.deck_values(run, lines))
    deck_path = common.write_deck(run, f"{sweep.name}.sp", deck, table)
    # a sweep left over from an earlier run in the folder must not be read
    (run.run_dir / data).unlink(missing_ok=True)
    simulate(deck_path, run.run_dir)
    return read_sweep(run.run_dir / data, sweep)


def main(argv=None):
    parser = common.arguments("mixed-mode S-parameters of a line from four 50 Ohm ports")
    parser.add_argument("--scale", default="1", help="factor on every k of the coupling table")
    parser.add_argument("--vddc", choices=VDDC_STATES, default="on",
                        help="drain supply at the corner's VDD, or at 0 V for the uncompensated line")
    args = parser.parse_args(argv)

    try:
        scale = finite(args.scale, "--scale")
        run, table, lines = common.prepare(args, scale)
        vddc = f"{run.vdd:g}" if args.vddc == "on" else "0"

        frequency, s = run_sweep(run, table, lines, vddc, BAND)
        network(frequency, s).write_touchstone(TOUCHSTONE, dir=run.run_dir)
        mixed = mixed_mode(frequency, s)
        try:
            values = figures(frequency, mixed)
        except BeyondSweep:
            extension_frequency, extension_s = run_sweep(run, table, lines, vddc, EXTENSION)
            frequency = np.concatenate([frequency, extension_frequency])
            mixed = np.concatenate([mixed, mixed_mode(extension_frequency, extension_s)])
            values = figures(frequency, mixed)
        common.print_figures(values)
    except (BenchError, CouplingError) as error:
        print(f"sp bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
