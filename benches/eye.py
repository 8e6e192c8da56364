#!/usr/bin/env python3
"""Rise time and eye of a dlc6 line under a 10 Gb/s PRBS, with the drains on or off."""

import math
import re
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal
from scipy.interpolate import CubicSpline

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

# SEGMENTS
LEAD_IN_BITS = 16           # about three times the block's settling at its slowest corner
OVERLAP_BITS = 4            # each run but the last goes on past its part, so a late settling is seen
SETTLED_V = 10e-6           # neighbouring runs agree within this, offset taken out, once settled
TOLERANCES = {"rise_ps": 0.2, "eye_height_mv": 0.1, "eye_width_ps": 0.5}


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


# SEGMENTS

@dataclass(frozen=True)
class Segment:
    number: int             # from 1
    start: int              # first simulated bit of the stream
    begin: int              # first bit of its part of the joined waveform
    end: int                # first bit of the next run's part
    stop: int               # bit at which the run ends

    def label(self, total):
        return f"segment {self.number} of {total} (bits {self.begin} to {self.end})"


def whole_number(text, name, least):
    if not re.fullmatch(r"[+-]?\d+", str(text).strip()):
        raise BenchError(f"{name} = {text!r} is not a whole number")
    value = int(text)
    if value < least:
        raise BenchError(f"{name} = {value} is below {least}")
    return value


def options(args, count):
    """Segments, lead-in in bits and ngspice runs at a time from the command line."""
    if args.segments is not None and args.segment_bits is not None:
        raise BenchError("give --segments or --segment-bits, not both")
    if args.segment_bits is not None:
        segments = math.ceil(count / whole_number(args.segment_bits, "--segment-bits", 1))
    else:
        segments = whole_number(args.segments if args.segments is not None else "1", "--segments", 1)
    lead_in = whole_number(args.lead_in, "--lead-in", 0)
    jobs = whole_number(args.jobs, "--jobs", 1)
    if args.against_whole and segments < 2:
        raise BenchError("--against-whole needs more than one segment")
    return segments, lead_in, jobs


def cut(total, first, count, segments, lead_in, overlap=OVERLAP_BITS):
    """Runs that together cover the stream's total bits, the analysed ones split evenly between them.

    The first run starts at bit 0 as the whole run does. Every later run starts lead_in bits before its
    part, and every run but the last goes on overlap bits past its part.
    """
    if segments > count:
        raise BenchError(f"{segments} segments are more than the {count} analysed bits")
    # A run's overlap with the next one must lie past its own lead-in to be compared.
    if count // segments < lead_in:
        raise BenchError(f"the shortest of {segments} segments has {count // segments} bits, fewer than the "
                         f"lead-in of {lead_in} bits")
    bounds = [0] + [first + number * count // segments for number in range(1, segments)] + [total]
    plan = []
    for index in range(segments):
        start = 0 if index == 0 else bounds[index] - lead_in
        stop = total if index == segments - 1 else min(total, bounds[index + 1] + overlap)
        plan.append(Segment(index + 1, start, bounds[index], bounds[index + 1], stop))
    return plan


def join(pieces, bit_s=BIT_S):
    """One waveform from each run's part; pieces are (segment, times, values) in the stream's time."""
    times, values = [], []
    for position, (segment, piece_times, piece_values) in enumerate(pieces):
        if position and segment.begin != pieces[position - 1][0].end:
            raise BenchError(f"segment {segment.number} begins at bit {segment.begin}, not where "
                             f"segment {pieces[position - 1][0].number} ends")
        keep = piece_times >= segment.begin * bit_s
        if position < len(pieces) - 1:
            keep &= piece_times < segment.end * bit_s
        times.append(piece_times[keep])
        values.append(piece_values[keep])
    times, values = np.concatenate(times), np.concatenate(values)

    # Rounding can put a point at a join into both parts.
    keep = np.append(True, np.diff(times) > 0)
    return times[keep], values[keep]


def spline(piece, start_s, stop_s):
    """Cubic through a run's points from start_s to stop_s.

    Linear interpolation between 1 ps steps is off by up to about 30 uV where the output rings, which
    swamps the differences that the settling check looks for, and a cubic is off by well under 1 uV.
    """
    _, times, values = piece
    inside = np.flatnonzero((times >= start_s) & (times <= stop_s))
    low, high = max(inside[0] - 2, 0), min(inside[-1] + 3, len(times))
    return CubicSpline(times[low:high], values[low:high])


def settling(earlier, later, tolerance=SETTLED_V, bit_s=BIT_S):
    """How the later run meets the earlier one over their overlap: its offset, the mean difference over the
    last bit; the time from its start after which it stays within tolerance of the earlier run plus that
    offset, or None if it is still apart at the end; and the largest such difference from the join on.

    The earlier run's last bit is left out, because its stimulus lacks the edge that may follow it and the
    output starts to move before that edge's delay has passed.
    """
    first, second = earlier[0], later[0]
    count = (first.stop - 1 - second.start) * PHASES_PER_BIT
    grid = second.start * bit_s + np.arange(count + 1) * (bit_s / PHASES_PER_BIT)
    difference = spline(later, grid[0], grid[-1])(grid) - spline(earlier, grid[0], grid[-1])(grid)
    join = (second.begin - second.start) * PHASES_PER_BIT
    offset = float(difference[-PHASES_PER_BIT:].mean())
    apart = np.abs(difference - offset)
    outside = np.flatnonzero(apart > tolerance)
    if not len(outside):
        return 0.0, offset, float(apart[join:].max())
    if outside[-1] == count:
        return None, offset, float(apart[-1])
    return (outside[-1] + 1) * bit_s / PHASES_PER_BIT, offset, float(apart[join:].max())


def align(pieces, lead_in, tolerance=SETTLED_V, bit_s=BIT_S):
    """The runs shifted onto the first one's level, the longest settling over the joins, the largest
    difference from a join on and the largest shift. A settling past the lead-in fails.

    Every run starts with its DC blocks and feeds empty, while in the whole run they hold what every bit
    before has left in them. That charge changes by well under 1 % over a run, so it shows as a constant
    offset from the run before, which is taken out.
    """
    aligned = [pieces[0]]
    longest = residual = shift = 0.0
    for later in pieces[1:]:
        earlier = aligned[-1]
        first, second = earlier[0], later[0]
        overlap = first.stop - 1 - second.start
        settled, offset, difference = settling(earlier, later, tolerance, bit_s)
        if settled is None:
            raise BenchError(f"segment {second.number} never comes within {tolerance * 1e6:g} uV of segment "
                             f"{first.number} over their overlap of {overlap} bits, so the line settles in more "
                             f"than {overlap * bit_s * 1e12:g} ps ({difference * 1e6:.3g} uV apart at the end, "
                             f"{offset * 1e6:.3g} uV offset taken out)")
        if settled > lead_in * bit_s * (1 + 1e-9):
            raise BenchError(f"segment {second.number} comes within {tolerance * 1e6:g} uV of segment "
                             f"{first.number} only {settled * 1e12:.1f} ps after its start, past its lead-in of "
                             f"{lead_in} bits ({lead_in * bit_s * 1e12:g} ps)")
        segment, times, values = later
        aligned.append((segment, times, values - offset))
        longest, residual, shift = max(longest, settled), max(residual, difference), max(shift, abs(offset))
    return aligned, longest, residual, shift


def in_parallel(work, items, jobs, labels):
    """work(item) for every item, jobs at a time. A failure cancels the runs not yet started, waits for
    those running, and names the earliest failed item."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(work, item) for item in items]
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            future.cancel()
    for label, future in zip(labels, futures):
        if not future.cancelled() and future.exception() is not None:
            error = future.exception()
            if isinstance(error, (BenchError, CouplingError, OSError)):
                raise BenchError(f"{label}: {error}") from None
            raise error
    return [future.result() for future in futures]


# BENCH

def timeout_for(bit_count):
    """A 2^15-1 run takes hours on the block, so the time-out grows with the run's length."""
    return common.TIMEOUT_S * math.ceil(bit_count / len(stream(prbs(7))))


@dataclass(frozen=True)
class Deck:
    run: object
    table: dict
    lines: list
    order: int

    def write(self, folder, state, bits, part=""):
        waveform = f"eye_{state}.txt"
        stop_s = len(bits) * BIT_S
        points = [(f"{moment:.12g}", f"{volts:g}") for moment, volts in pwl_points(bits)]
        text = common.template("eye.sp.j2").render(
            order=self.order, state=state, part=part, swing=f"{SWING_V:g}", edge=f"{EDGE_S:g}", points=points,
            vddc=f"{self.run.vdd:g}" if state == "on" else "0", step=f"{STEP_S:g}", stop=f"{stop_s:.12g}",
            waveform=waveform, **common.deck_values(self.run, self.lines))
        if folder != self.run.run_dir:
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(self.run.run_dir / ".spiceinit", folder / ".spiceinit")
        deck_path = folder / f"eye_{state}.sp"
        common.check_k_lines(text, self.table)
        deck_path.write_text(text)
        (folder / waveform).unlink(missing_ok=True)
        return deck_path, folder / waveform, stop_s


def whole_waveform(deck, state, bits):
    deck_path, waveform, stop_s = deck.write(deck.run.run_dir, state, bits)
    simulate(deck_path, deck.run.run_dir, timeout_for(len(bits)))
    return read_waveform(waveform, stop_s)


def segmented_waveforms(deck, states, bits, plan, lead_in, jobs):
    """Each state's runs as (segment, times, values) in the stream's time, every run jobs at a time."""
    for state in states:
        shutil.rmtree(deck.run.run_dir / f"eye_{state}", ignore_errors=True)

    def work(item):
        state, segment = item
        folder = deck.run.run_dir / f"eye_{state}" / f"segment_{segment.number:03d}"
        part = f"{segment.label(len(plan))}, simulated from bit {segment.start} to {segment.stop}"
        deck_path, waveform, stop_s = deck.write(folder, state, bits[segment.start:segment.stop], part)
        simulate(deck_path, folder, timeout_for(segment.stop - segment.start))
        times, values = read_waveform(waveform, stop_s)
        return segment, times + segment.start * BIT_S, values

    items = [(state, segment) for state in states for segment in plan]
    labels = [f"{segment.label(len(plan))}, VDDC {state}" for state, segment in items]
    pieces = in_parallel(work, items, jobs, labels)
    return {state: pieces[position * len(plan):(position + 1) * len(plan)] for position, state in enumerate(states)}


def apart_from_whole(times, values, pieces, start_s, stop_s):
    """Largest difference between the whole run's points from start_s to stop_s and the joined runs."""
    largest = 0.0
    for position, piece in enumerate(pieces):
        segment = piece[0]
        low = max(start_s, segment.begin * BIT_S)
        high = min(stop_s, segment.end * BIT_S)
        inside = (times >= low) & ((times < high) if position < len(pieces) - 1 else (times <= high))
        if inside.any():
            difference = spline(piece, low, high)(times[inside]) - values[inside]
            largest = max(largest, float(np.abs(difference).max()))
    return largest


def state_figures(state, times, values, bits, count):
    figures = {}
    for name, value in analyse(times, values, bits, SKIP_BITS, count).items():
        base, unit = name.rsplit("_", 1)
        figures[f"{base}{STATES[state]}_{unit}"] = value
    return figures


def compare(whole, segmented, tolerances=TOLERANCES):
    """Rows of figure, whole, segmented, difference and tolerance, and the names out of tolerance."""
    rows, failed = [], []
    for name, value in whole.items():
        if name not in segmented:
            raise BenchError(f"the segmented run gave no {name}")
        base = name.replace("_off_", "_")
        difference = segmented[name] - value
        tolerance = tolerances.get(base)
        rows.append((name, value, segmented[name], difference, tolerance))
        if tolerance is not None and not abs(difference) <= tolerance:
            failed.append(name)
    return rows, failed


def check_report(rows, wall, jobs, notes):
    lines = [f"{'figure':<20}{'whole':>12}{'segmented':>12}{'difference':>12}{'tolerance':>11}"]
    for name, whole, segmented, difference, tolerance in rows:
        limit = "-" if tolerance is None else f"{tolerance:g}"
        lines.append(f"{name:<20}{whole:>12.4f}{segmented:>12.4f}{difference:>12.2e}{limit:>11}")
    lines += notes
    lines.append(f"wall time of the whole run, 1 ngspice run at a time: {wall['whole']:.1f} s")
    lines.append(f"wall time of the segmented run, {jobs} ngspice runs at a time: {wall['segmented']:.1f} s")
    lines.append(f"wall time ratio, whole to segmented: {wall['whole'] / wall['segmented']:.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = common.arguments("rise time and eye of the line under a 10 Gb/s PRBS")
    parser.add_argument("--prbs", type=int, choices=sorted(TAPS), default=7, help="PRBS order")
    parser.add_argument("--vddc", choices=("on", "off", "both"), default="on",
                        help="drain supply at VDD, at 0 V (figures with _off), or both runs")
    parser.add_argument("--segments", help="runs that the analysed bits are cut into (default 1, one whole run)")
    parser.add_argument("--segment-bits", help="analysed bits a run, in place of --segments")
    parser.add_argument("--lead-in", default=str(LEAD_IN_BITS),
                        help=f"bits simulated before each later segment's part (default {LEAD_IN_BITS})")
    parser.add_argument("--jobs", default="1", help="ngspice runs at a time, one thread each (default 1)")
    parser.add_argument("--against-whole", action="store_true",
                        help="run the whole sequence first, one ngspice run at a time, and compare")
    args = parser.parse_args(argv)

    try:
        sequence = prbs(args.prbs)
        bits = stream(sequence)
        count = len(sequence)
        segments, lead_in, jobs = options(args, count)
        plan = cut(len(bits), SKIP_BITS, count, segments, lead_in) if segments > 1 else None
        run, table, lines = common.prepare(args)
        deck = Deck(run, table, lines, args.prbs)
        states = ("on", "off") if args.vddc == "both" else (args.vddc,)

        # WHOLE RUN
        whole, waveforms, wall = {}, {}, {}
        if plan is None or args.against_whole:
            began = time.monotonic()
            for state in states:
                waveforms[state] = whole_waveform(deck, state, bits)
                whole.update(state_figures(state, *waveforms[state], bits, count))
            wall["whole"] = time.monotonic() - began

        # SEGMENTED RUN
        figures, notes = whole, []
        if plan is not None:
            began = time.monotonic()
            runs = segmented_waveforms(deck, states, bits, plan, lead_in, jobs)
            figures = {}
            aligned = {}
            for state in states:
                try:
                    aligned[state], longest, residual, shift = align(runs[state], lead_in)
                except BenchError as error:
                    raise BenchError(f"VDDC {state}: {error}") from None
                figures.update(state_figures(state, *join(aligned[state]), bits, count))
                notes.append(f"VDDC {state}: {segments} segments with a lead-in of {lead_in} bits, each within "
                             f"{SETTLED_V * 1e6:g} uV of the run before after {longest * 1e12:.1f} ps at most, "
                             f"{residual * 1e6:.2f} uV at most from the joins on, offsets of up to "
                             f"{shift * 1e6:.2f} uV taken out")
            wall["segmented"] = time.monotonic() - began

        for state in states:
            if figures[f"eye_height{STATES[state]}_mv"] <= 0.0:
                print(f"eye bench: the eye is closed with VDDC {state}", file=sys.stderr)
        common.print_figures(figures)
        if not args.against_whole:
            for note in notes:
                print(f"eye bench: {note}", file=sys.stderr)
            return 0

        # AGAINST THE WHOLE RUN
        span = (SKIP_BITS * BIT_S, (SKIP_BITS + count) * BIT_S)
        for state in states:
            apart = apart_from_whole(*waveforms[state], aligned[state], *span)
            unaligned = apart_from_whole(*waveforms[state], runs[state], *span)
            notes.append(f"VDDC {state}: joined and whole waveforms {apart * 1e6:.2f} uV apart at most over the "
                         f"analysed bits, {unaligned * 1e6:.2f} uV without the offsets taken out")
        rows, failed = compare(whole, figures)
        print(check_report(rows, wall, jobs, notes))
        if failed:
            name, _, _, difference, tolerance = next(row for row in rows if row[0] == failed[0])
            raise BenchError(f"{', '.join(failed)} out of tolerance: {name} differs by {difference:.4g} "
                             f"between the whole and the segmented run, more than {tolerance:g}")
    except (BenchError, CouplingError) as error:
        print(f"eye bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
