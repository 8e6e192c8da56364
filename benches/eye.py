#!/usr/bin/env python3
"""Rise time and eye of a dlc6 line under a 10 Gb/s PRBS, with the drains on or off."""

import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

import common
from common import BenchError, simulate
from couplings import CouplingError

# STIMULUS
BIT_S = 100e-12             # 10 Gb/s
EDGE_S = 5e-12              # 0 to 100 %, so 4 ps from 10 to 90 %
SWING_V = 0.2               # open-circuit differential peak-to-peak
STEP_S = 1e-12              # largest time step of the transient
TAPS = {7: (7, 6), 15: (15, 14)}

# ANALYSIS
SKIP_BITS = 8               # settling after the operating point
TAIL_BITS = 6               # lets the last analysed bit reach the output
SETTLED_BITS = 3
MAX_DELAY_BITS = 4
ALIGN_BITS = 1023
PHASES_PER_BIT = 200

STATES = {"on": "", "off": "_off"}


# PRBS

def prbs(order):
    """One period of the Fibonacci LFSR sequence of the given order, seeded with all ones."""
    if order not in TAPS:
        raise BenchError(f"PRBS order {order} is not one of {', '.join(str(key) for key in TAPS)}")
    first, second = TAPS[order]
    state = [1] * order
    bits = []
    for _ in range(2 ** order - 1):
        bits.append(state[-1])
        state = [state[first - 1] ^ state[second - 1]] + state[:-1]
    return bits


def stream(sequence, skip=SKIP_BITS, tail=TAIL_BITS):
    """The sequence with skip bits before and tail bits after, taken from the sequence as it repeats."""
    period = len(sequence)
    return [sequence[(index - skip) % period] for index in range(skip + period + tail)]


def pwl_points(bits, bit_s=BIT_S, edge_s=EDGE_S, swing_v=SWING_V):
    """PWL corners of the NRZ stimulus, each edge centred on its bit boundary."""
    if not 0.0 < edge_s <= bit_s / 2:
        raise BenchError(f"edge time {edge_s:g} s must lie between 0 and half the bit time {bit_s:g} s")

    def level(bit):
        return swing_v / 2 if bit else -swing_v / 2

    # The stimulus starts from 0 V, because the DC blocks would otherwise hold the first bit's
    # level as an offset that drifts by millivolts over a 2^15-1 run.
    points = [(0.0, 0.0), (edge_s, level(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            points.append((index * bit_s - edge_s / 2, level(bits[index - 1])))
            points.append((index * bit_s + edge_s / 2, level(bits[index])))
    points.append((len(bits) * bit_s, level(bits[-1])))
    return points


# WAVEFORM

def read_waveform(path, stop_s):
    """Time and differential output from ngspice's wrdata file, which must cover the whole run."""
    rows = np.array(common.columns(path, 2))
    times, values = rows[:, 0], rows[:, 1]
    if len(times) < 2:
        raise BenchError(f"{Path(path).name} holds fewer than two time points")
    if np.any(np.diff(times) < 0):
        raise BenchError(f"{Path(path).name}: time runs backwards")
    if times[0] > 0.0 or times[-1] < stop_s * (1 - 1e-9):
        raise BenchError(f"{Path(path).name} covers {times[0]:g} to {times[-1]:g} s, not 0 to {stop_s:g} s")

    # ngspice can write a time point twice at a breakpoint, and interpolation needs rising times.
    keep = np.append(np.diff(times) > 0, True)
    return times[keep], values[keep]


def line_delay(times, values, bits, first, count, bit_s=BIT_S):
    """Delay from input to output at the peak of their cross-correlation, in s."""
    step = bit_s / PHASES_PER_BIT
    used = min(count, ALIGN_BITS)
    grid = first * bit_s + (np.arange(used * PHASES_PER_BIT) + 0.5) * step
    ideal = 2.0 * np.asarray(bits, dtype=float)[np.floor(grid / bit_s).astype(int)] - 1.0

    earliest = -bit_s / 2
    shifts = int(round((MAX_DELAY_BITS * bit_s - earliest) / step))
    shifted = grid[0] + earliest + np.arange(len(grid) + shifts) * step
    if shifted[-1] > times[-1]:
        raise BenchError(f"the run ends at {times[-1]:g} s, before the alignment window at {shifted[-1]:g} s")
    output = np.interp(shifted, times, values)
    correlation = signal.correlate(output, ideal, mode="valid", method="fft")

    peak = int(np.argmax(correlation))
    if correlation[peak] <= -correlation.min():
        raise BenchError("the output does not follow the input; its cross-correlation peaks below zero")
    if peak in (0, len(correlation) - 1):
        raise BenchError(f"the delay lies at the edge of the search from {earliest * 1e12:g} to "
                         f"{MAX_DELAY_BITS * bit_s * 1e12:g} ps")
    return earliest + peak * step


# RISE TIME

def settled_levels(times, values, bits, delay, first, count, bit_s=BIT_S):
    """Mean output at the middle of each bit that ends a run of SETTLED_BITS equal bits, for ones and zeros."""
    samples = {0: [], 1: []}
    for index in range(max(first, SETTLED_BITS - 1), first + count):
        run = bits[index - SETTLED_BITS + 1:index + 1]
        if all(bit == bits[index] for bit in run):
            samples[bits[index]].append(np.interp((index + 0.5) * bit_s + delay, times, values))
    if not samples[0] or not samples[1]:
        raise BenchError(f"the analysed bits hold no run of {SETTLED_BITS} equal ones and zeros")
    one, zero = float(np.mean(samples[1])), float(np.mean(samples[0]))
    if one <= zero:
        raise BenchError(f"the settled one level {one:g} V is not above the zero level {zero:g} V")
    return one, zero


def edge_time(times, values, start, stop, low, high):
    """Time from the last upward crossing of low to the first upward crossing of high in start..stop."""
    inside = (times > start) & (times < stop)
    window_times = np.concatenate(([start], times[inside], [stop]))
    window_values = np.interp(window_times, times, values)

    above = np.flatnonzero(window_values >= high)
    if not len(above):
        raise BenchError(f"the edge near {start * 1e12:.1f} ps never reaches its 90 % level")
    upper = above[0]
    if upper == 0:
        raise BenchError(f"the output is already above the 90 % level at {start * 1e12:.1f} ps")
    below = np.flatnonzero(window_values[:upper] < low)
    if not len(below):
        raise BenchError(f"the edge near {start * 1e12:.1f} ps does not start below its 10 % level")
    lower = below[-1]

    def crossing(index, level):
        t0, t1 = window_times[index], window_times[index + 1]
        v0, v1 = window_values[index], window_values[index + 1]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    return crossing(upper - 1, high) - crossing(lower, low)


def rise_time(times, values, bits, delay, first, count, bit_s=BIT_S):
    """Mean 10-90 % rise time of the rising edges from a settled zero to a settled one, in s."""
    one, zero = settled_levels(times, values, bits, delay, first, count, bit_s)
    low, high = zero + 0.1 * (one - zero), zero + 0.9 * (one - zero)

    rises = []
    for index in range(max(first, SETTLED_BITS), first + count):
        before = bits[index - SETTLED_BITS:index]
        after = bits[index:index + SETTLED_BITS]
        if len(after) == SETTLED_BITS and not any(before) and all(after):
            edge = index * bit_s + delay
            rises.append(edge_time(times, values, edge - bit_s, edge + (SETTLED_BITS - 1) * bit_s, low, high))
    if not rises:
        raise BenchError(f"the analysed bits hold no edge from {SETTLED_BITS} zeros to {SETTLED_BITS} ones")
    return float(np.mean(rises))


# EYE

def eye(times, values, bits, delay, first, count, bit_s=BIT_S):
    """Inner eye height in V at the best phase, and the span in s of phases over which it is open.

    At each phase the opening is the lowest one less the highest zero over every analysed bit. The
    height is the largest opening, and the width the span of phases around it where the opening
    stays above zero, its ends interpolated. A closed eye has a height of zero or below and no width.
    """
    labels = np.asarray(bits[first:first + count])
    if labels.all() or not labels.any():
        raise BenchError("the analysed bits are not both ones and zeros")
    starts = (first + np.arange(count)) * bit_s + delay
    step = bit_s / PHASES_PER_BIT
    phases = np.arange(-PHASES_PER_BIT // 2, 3 * PHASES_PER_BIT // 2 + 1) * step
    if starts[0] + phases[0] < times[0] or starts[-1] + phases[-1] > times[-1]:
        raise BenchError("the run does not cover every analysed bit")

    opening = np.empty(len(phases))
    for position, phase in enumerate(phases):
        sampled = np.interp(starts + phase, times, values)
        opening[position] = sampled[labels == 1].min() - sampled[labels == 0].max()

    best = int(np.argmax(opening))
    height = float(opening[best])
    if height <= 0.0:
        return height, 0.0

    left = best
    while left > 0 and opening[left - 1] > 0.0:
        left -= 1
    right = best
    while right < len(phases) - 1 and opening[right + 1] > 0.0:
        right += 1
    if left == 0 or right == len(phases) - 1:
        raise BenchError("the eye is open at the edge of the phase search, so the bits are misaligned")

    def crossing(inner, outer):
        fraction = opening[inner] / (opening[inner] - opening[outer])
        return phases[inner] + fraction * (phases[outer] - phases[inner])

    return height, float(crossing(right, right + 1) - crossing(left, left - 1))


def analyse(times, values, bits, first, count, bit_s=BIT_S):
    delay = line_delay(times, values, bits, first, count, bit_s)
    rise = rise_time(times, values, bits, delay, first, count, bit_s)
    height, width = eye(times, values, bits, delay, first, count, bit_s)
    return {"rise_ps": rise * 1e12, "eye_height_mv": height * 1e3, "eye_width_ps": width * 1e12,
            "delay_ps": delay * 1e12}


# BENCH

def main(argv=None):
    parser = common.arguments("rise time and eye of the line under a 10 Gb/s PRBS")
    parser.add_argument("--prbs", type=int, choices=sorted(TAPS), default=7, help="PRBS order")
    parser.add_argument("--vddc", choices=("on", "off", "both"), default="on",
                        help="drain supply at VDD, at 0 V (figures with _off), or both runs")
    args = parser.parse_args(argv)

    try:
        run, table, lines = common.prepare(args)
        sequence = prbs(args.prbs)
        bits = stream(sequence)
        stop_s = len(bits) * BIT_S
        points = [(f"{time:.12g}", f"{volts:g}") for time, volts in pwl_points(bits)]

        # A 2^15-1 run takes hours on the block, so the time-out grows with the run's length.
        timeout = common.TIMEOUT_S * math.ceil(len(bits) / len(stream(prbs(7))))

        figures = {}
        for state in ("on", "off") if args.vddc == "both" else (args.vddc,):
            waveform = f"eye_{state}.txt"
            deck = common.template("eye.sp.j2").render(
                order=args.prbs, state=state, swing=f"{SWING_V:g}", edge=f"{EDGE_S:g}", points=points,
                vddc=f"{run.vdd:g}" if state == "on" else "0", step=f"{STEP_S:g}", stop=f"{stop_s:.12g}",
                waveform=waveform, **common.deck_values(run, lines))
            deck_path = common.write_deck(run, f"eye_{state}.sp", deck, table)
            (run.run_dir / waveform).unlink(missing_ok=True)
            simulate(deck_path, run.run_dir, timeout)
            times, values = read_waveform(run.run_dir / waveform, stop_s)
            for name, value in analyse(times, values, bits, SKIP_BITS, len(sequence)).items():
                base, unit = name.rsplit("_", 1)
                figures[f"{base}{STATES[state]}_{unit}"] = value
            if figures[f"eye_height{STATES[state]}_mv"] <= 0.0:
                print(f"eye bench: the eye is closed with VDDC {state}", file=sys.stderr)
        common.print_figures(figures)
    except (BenchError, CouplingError) as error:
        print(f"eye bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
