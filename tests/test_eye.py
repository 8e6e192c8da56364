import itertools
import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benchtools import CASES, run_bench

ROOT = Path(__file__).resolve().parent.parent
COUPLINGS = ROOT / "tests" / "cases" / "couplings"

sys.path.insert(0, str(ROOT / "benches"))
import eye  # noqa: E402
import common  # noqa: E402
from common import BenchError  # noqa: E402

T = eye.BIT_S
PS = 1e-12
FIRST = eye.SKIP_BITS
COUNT = 127
RC_S = 20e-12           # rc.spice with the bench's 50 Ohm source and load


def longest_run(bits, value):
    return max(len(list(group)) for key, group in itertools.groupby(bits) if key == value)


def ramps(bits, rise, fall, delay=0.0, swing=0.2, step=0.25 * PS):
    """NRZ waveform with linear edges centred on the delayed bit boundaries, rising and falling at their own rates."""
    times = np.arange(0.0, len(bits) * T + step / 2, step)
    values = np.full(len(times), swing / 2 if bits[0] else -swing / 2)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            duration = rise if bits[index] else fall
            fraction = np.clip((times - index * T - delay + duration / 2) / duration, 0.0, 1.0)
            values += (swing if bits[index] else -swing) * fraction
    return times, values


def shaped(bits, shape, factors=None, step=0.25 * PS):
    """Each bit i carries sign * factor * shape(phase) over its own bit time."""
    times = np.arange(0.0, len(bits) * T + step / 2, step)
    index = np.minimum((times / T).astype(int), len(bits) - 1)
    signs = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    if factors is not None:
        signs = signs * factors
    return times, signs[index] * shape(times - index * T)


def triangle(peak_phase, height=0.1, slope=2e-3 / PS):
    return lambda phase: height / 2 - slope * np.abs(phase - peak_phase)


STREAM = eye.stream(eye.prbs(7))


# PRBS

@pytest.mark.parametrize("order, period, ones, divisors", [
    (7, 127, 64, []),
    (15, 32767, 16384, [7, 31, 151, 217, 1057, 4681]),
])
def test_prbs_period_ones_and_runs(order, period, ones, divisors):
    bits = eye.prbs(order)
    assert len(bits) == period
    assert sum(bits) == ones
    assert longest_run(bits + bits, 1) == order
    assert longest_run(bits + bits, 0) == order - 1
    for divisor in divisors:
        assert bits[divisor:] + bits[:divisor] != bits


def test_prbs7_repeats_only_after_127():
    bits = eye.prbs(7)
    for shift in range(1, 127):
        assert bits[shift:] + bits[:shift] != bits


def test_prbs_starts_from_seed_of_ones():
    assert eye.prbs(7)[:8] == [1] * 7 + [0]
    assert eye.prbs(15)[:16] == [1] * 15 + [0]


@pytest.mark.parametrize("order", [6, 8, 14, 16, 0])
def test_other_orders_refused(order):
    with pytest.raises(BenchError, match=f"PRBS order {order}"):
        eye.prbs(order)


def test_stream_wraps_the_sequence():
    sequence = eye.prbs(7)
    bits = eye.stream(sequence, skip=8, tail=6)
    assert len(bits) == 8 + 127 + 6
    assert bits[8:135] == sequence
    assert bits[:8] == sequence[-8:]
    assert bits[135:] == sequence[:6]


# PWL STIMULUS

def test_pwl_starts_at_zero_and_centres_edges():
    points = eye.pwl_points([1, 1, 0, 1], edge_s=5 * PS, swing_v=0.2)
    assert points == [(0.0, 0.0), (5 * PS, 0.1), (2 * T - 2.5 * PS, 0.1), (2 * T + 2.5 * PS, -0.1),
                      (3 * T - 2.5 * PS, -0.1), (3 * T + 2.5 * PS, 0.1), (4 * T, 0.1)]


def test_pwl_edge_of_half_a_bit_accepted():
    points = eye.pwl_points([0, 1, 0, 1, 0], edge_s=T / 2)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("edge", [T / 2 * (1 + 1e-9), 0.0, -5 * PS])
def test_pwl_edge_past_its_limits_refused(edge):
    with pytest.raises(BenchError, match="edge time"):
        eye.pwl_points([0, 1, 0], edge_s=edge)


# WAVEFORM FILE

def write(tmp_path, text):
    path = tmp_path / "eye_on.txt"
    path.write_text(text)
    return path


def test_waveform_read():
    times, values = eye.read_waveform(CASES / "eye_waveform.txt", 3e-12)
    assert list(times) == [0.0, 1e-12, 2e-12, 3e-12]
    assert list(values) == [0.0, 0.01, 0.02, 0.03]


def test_repeated_time_point_dropped(tmp_path):
    path = write(tmp_path, "0 0\n1e-12 0.01\n1e-12 0.015\n2e-12 0.02\n")
    times, values = eye.read_waveform(path, 2e-12)
    assert list(times) == [0.0, 1e-12, 2e-12]
    assert list(values) == [0.0, 0.015, 0.02]


def test_waveform_that_ends_at_stop_accepted(tmp_path):
    times, _ = eye.read_waveform(write(tmp_path, "0 0\n1e-12 0.01\n"), 1e-12)
    assert times[-1] == 1e-12


@pytest.mark.parametrize("text, stop, message", [
    ("0 0\n1e-12 0.01\n", 1e-12 * (1 + 2e-9), "covers 0 to 1e-12 s"),
    ("1e-13 0\n1e-12 0.01\n", 1e-12, "covers 1e-13"),
    ("0 0\n2e-12 0.01\n1e-12 0.02\n", 2e-12, "time runs backwards"),
    ("0 0\n1e-12 abc\n", 1e-12, "cannot parse"),
    ("0 0\n1e-12 0.01 0.02\n", 1e-12, "line 2 has 3 columns"),
    ("0 0\n1e-12 nan\n", 1e-12, "not a finite number"),
    ("0 0\n", 0.0, "fewer than two"),
    ("", 1e-12, "holds no rows"),
])
def test_garbled_waveform_refused(tmp_path, text, stop, message):
    with pytest.raises(BenchError, match=message):
        eye.read_waveform(write(tmp_path, text), stop)


def test_missing_waveform_refused(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no"):
        eye.read_waveform(tmp_path / "eye_on.txt", 1e-12)


# ALIGNMENT

@pytest.mark.parametrize("delay", [0.0, 30 * PS, 250 * PS, -45 * PS, 395 * PS])
def test_delay_found(delay):
    times, values = ramps(STREAM, 20 * PS, 20 * PS, delay)
    assert eye.line_delay(times, values, STREAM, FIRST, COUNT) == pytest.approx(delay, abs=0.5 * PS)


@pytest.mark.parametrize("delay", [eye.MAX_DELAY_BITS * T + 5 * PS, -T / 2 - 5 * PS])
def test_delay_past_the_search_refused(delay):
    times, values = ramps(STREAM, 20 * PS, 20 * PS, delay)
    with pytest.raises(BenchError, match="edge of the search"):
        eye.line_delay(times, values, STREAM, FIRST, COUNT)


def test_inverted_output_refused():
    times, values = ramps(STREAM, 20 * PS, 20 * PS, 30 * PS)
    with pytest.raises(BenchError, match="does not follow the input"):
        eye.line_delay(times, -values, STREAM, FIRST, COUNT)


def test_dead_output_refused():
    times, values = ramps(STREAM, 20 * PS, 20 * PS, 30 * PS)
    with pytest.raises(BenchError, match="does not follow the input"):
        eye.line_delay(times, 0 * values, STREAM, FIRST, COUNT)


def test_run_too_short_for_alignment_refused():
    times, values = ramps(STREAM[:FIRST + COUNT + 2], 20 * PS, 20 * PS, 30 * PS)
    with pytest.raises(BenchError, match="before the alignment window"):
        eye.line_delay(times, values, STREAM, FIRST, COUNT)


# RISE TIME

@pytest.mark.parametrize("rise, fall", [(20 * PS, 50 * PS), (50 * PS, 20 * PS)])
def test_rise_not_fall(rise, fall):
    times, values = ramps(STREAM, rise, fall, 30 * PS)
    measured = eye.rise_time(times, values, STREAM, 30 * PS, FIRST, COUNT)
    assert measured == pytest.approx(0.8 * rise, abs=0.01 * PS)
    assert abs(measured - 0.8 * fall) > 10 * PS


def test_rise_with_delay_from_alignment():
    times, values = ramps(STREAM, 20 * PS, 50 * PS, 30 * PS)
    delay = eye.line_delay(times, values, STREAM, FIRST, COUNT)
    assert eye.rise_time(times, values, STREAM, delay, FIRST, COUNT) == pytest.approx(16 * PS, abs=0.01 * PS)


def test_settled_levels():
    times, values = ramps(STREAM, 20 * PS, 50 * PS, 30 * PS)
    assert eye.settled_levels(times, values, STREAM, 30 * PS, FIRST, COUNT) == (pytest.approx(0.1), pytest.approx(-0.1))


def test_inverted_levels_refused():
    times, values = ramps(STREAM, 20 * PS, 50 * PS, 30 * PS)
    with pytest.raises(BenchError, match="not above the zero level"):
        eye.settled_levels(times, -values, STREAM, 30 * PS, FIRST, COUNT)


SHORT_RISES = [1, 1, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1] * 4  # from three zeros to two ones, from one zero to three ones


def test_edge_between_settled_runs_counted():
    bits = [1, 1, 1, 0, 0, 0, 1, 1, 1, 0] * 4
    times, values = ramps(bits, 20 * PS, 50 * PS)
    assert eye.rise_time(times, values, bits, 0.0, 3, 30) == pytest.approx(16 * PS, abs=0.01 * PS)


def test_edge_one_bit_short_of_settled_refused():
    times, values = ramps(SHORT_RISES, 20 * PS, 50 * PS)
    with pytest.raises(BenchError, match="no edge from 3 zeros to 3 ones"):
        eye.rise_time(times, values, SHORT_RISES, 0.0, 3, 36)


def test_no_settled_run_refused():
    bits = [1, 1, 0, 0] * 10
    times, values = ramps(bits, 20 * PS, 20 * PS)
    with pytest.raises(BenchError, match="no run of 3 equal"):
        eye.rise_time(times, values, bits, 0.0, 3, 30)


RAMP_TIMES = np.arange(0.0, 41 * PS, 0.5 * PS)
RAMP = np.clip((RAMP_TIMES - 10 * PS) / (10 * PS), 0.0, 1.0)


def test_edge_time_of_a_ramp():
    assert eye.edge_time(RAMP_TIMES, RAMP, 0.0, 40 * PS, 0.1, 0.9) == pytest.approx(8 * PS)


def test_edge_whose_90_crossing_is_just_inside_accepted():
    assert eye.edge_time(RAMP_TIMES, RAMP, 0.0, 19.1 * PS, 0.1, 0.9) == pytest.approx(8 * PS)


def test_edge_whose_90_crossing_is_just_outside_refused():
    with pytest.raises(BenchError, match="never reaches its 90 % level"):
        eye.edge_time(RAMP_TIMES, RAMP, 0.0, 18.9 * PS, 0.1, 0.9)


def test_edge_starting_just_below_10_accepted():
    assert eye.edge_time(RAMP_TIMES, RAMP, 10.9 * PS, 40 * PS, 0.1, 0.9) == pytest.approx(8 * PS)


def test_edge_starting_just_above_10_refused():
    with pytest.raises(BenchError, match="does not start below its 10 % level"):
        eye.edge_time(RAMP_TIMES, RAMP, 11.1 * PS, 40 * PS, 0.1, 0.9)


def test_edge_already_above_90_refused():
    with pytest.raises(BenchError, match="already above the 90 % level"):
        eye.edge_time(RAMP_TIMES, RAMP, 25 * PS, 40 * PS, 0.1, 0.9)


def test_edge_with_a_false_start_timed_from_its_last_10_crossing():
    times = np.array([0, 5, 7, 9, 19, 30]) * PS
    values = np.array([0.0, 0.0, 0.3, 0.0, 1.0, 1.0])
    assert eye.edge_time(times, values, 0.0, 30 * PS, 0.1, 0.9) == pytest.approx(8 * PS)


def test_edge_with_overshoot_timed_to_its_first_90_crossing():
    times = np.array([0, 10, 20, 22, 24, 40]) * PS
    values = np.array([0.0, 0.0, 1.0, 1.2, 0.8, 1.0])
    assert eye.edge_time(times, values, 0.0, 40 * PS, 0.1, 0.9) == pytest.approx(8 * PS)


# EYE

def test_eye_of_linear_edges():
    times, values = ramps(STREAM, 20 * PS, 20 * PS)
    height, width = eye.eye(times, values, STREAM, 0.0, FIRST, COUNT)
    assert height == pytest.approx(0.2)
    assert width == pytest.approx(T, abs=0.01 * PS)


@pytest.mark.parametrize("peak", [30 * PS, 70 * PS])
def test_best_phase_early_or_late(peak):
    times, values = shaped(STREAM, triangle(peak))
    height, width = eye.eye(times, values, STREAM, 0.0, FIRST, COUNT)
    assert height == pytest.approx(0.1, abs=1e-6)
    assert width == pytest.approx(50 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("position", ["first", "last"])
@pytest.mark.parametrize("label", [1, 0])
def test_worst_bit_first_or_last(position, label):
    analysed = [index for index in range(FIRST, FIRST + COUNT) if STREAM[index] == label]
    factors = np.ones(len(STREAM))
    factors[analysed[0] if position == "first" else analysed[-1]] = 0.6
    times, values = shaped(STREAM, triangle(50 * PS), factors)
    height, width = eye.eye(times, values, STREAM, 0.0, FIRST, COUNT)
    assert height == pytest.approx(0.08, abs=1e-6)
    assert width == pytest.approx(50 * PS, abs=0.01 * PS)


def test_worst_bit_outside_the_analysed_bits_ignored():
    factors = np.ones(len(STREAM))
    factors[FIRST - 1] = factors[FIRST + COUNT] = 0.6
    times, values = shaped(STREAM, triangle(50 * PS), factors)
    height, _ = eye.eye(times, values, STREAM, 0.0, FIRST, COUNT)
    assert height == pytest.approx(0.1, abs=1e-6)


def test_eye_just_open():
    factors = np.ones(len(STREAM))
    factors[FIRST + STREAM[FIRST:].index(1)] = -0.98
    times, values = shaped(STREAM, triangle(50 * PS), factors)
    height, width = eye.eye(times, values, STREAM, 0.0, FIRST, COUNT)
    assert height == pytest.approx(0.001, abs=1e-6)
    assert width == pytest.approx(50 * PS, abs=0.01 * PS)


def test_eye_just_closed():
    factors = np.ones(len(STREAM))
    factors[FIRST + STREAM[FIRST:].index(1)] = -1.02
    times, values = shaped(STREAM, triangle(50 * PS), factors)
    height, width = eye.eye(times, values, STREAM, 0.0, FIRST, COUNT)
    assert height <= 0.0
    assert width == 0.0


def test_eye_inside_the_phase_search_accepted():
    times, values = ramps(STREAM, 20 * PS, 20 * PS)
    assert eye.eye(times, values, STREAM, -0.4 * T, FIRST, COUNT)[1] == pytest.approx(T, abs=0.01 * PS)


def test_eye_at_the_edge_of_the_phase_search_refused():
    times, values = ramps(STREAM, 20 * PS, 20 * PS)
    with pytest.raises(BenchError, match="edge of the phase search"):
        eye.eye(times, values, STREAM, -0.6 * T, FIRST, COUNT)


def test_bits_of_one_kind_refused():
    bits = [1] * 40
    times, values = ramps(bits, 20 * PS, 20 * PS)
    with pytest.raises(BenchError, match="not both ones and zeros"):
        eye.eye(times, values, bits, 0.0, 3, 30)


def test_analyse_reports_every_figure():
    times, values = ramps(STREAM, 20 * PS, 50 * PS, 30 * PS)
    figures = eye.analyse(times, values, STREAM, FIRST, COUNT)
    assert figures["rise_ps"] == pytest.approx(16, abs=0.01)
    assert figures["eye_height_mv"] == pytest.approx(200, abs=0.01)
    assert figures["delay_ps"] == pytest.approx(30, abs=8)


# BENCH RUNS

def rc_bench(tmp_path, *arguments, netlist=CASES / "rc.spice", table=CASES / "rc.json"):
    return run_bench(tmp_path, "eye", "rc", netlist, table, "--vg", "0.6", *arguments)


def test_rc_rise_is_2_2_rc(tmp_path):
    # The 5 ps source edge and the 1 ps step keep the figure within 1 % of ln(9) RC.
    result, figures = rc_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"rise_ps", "eye_height_mv", "eye_width_ps", "delay_ps"}
    assert figures["rise_ps"] == pytest.approx(math.log(9) * RC_S / PS, rel=0.01)
    assert figures["rise_ps"] == pytest.approx(2.2 * RC_S / PS, rel=0.01)
    # settled differential swing: 200 mV open-circuit into 50 / (50 + 50 + 50)
    assert 0.9 * 200 / 3 < figures["eye_height_mv"] < 200 / 3
    assert 0 < figures["eye_width_ps"] <= 100


def test_drains_off_figures_carry_suffix(tmp_path):
    result, figures = rc_bench(tmp_path, "--vddc", "off")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"rise_off_ps", "eye_height_off_mv", "eye_width_off_ps", "delay_off_ps"}
    assert "vvddc vddc 0 dc 0\n" in (tmp_path / "run" / "eye_off.sp").read_text()
    assert not (tmp_path / "run" / "eye_on.sp").exists()


def test_both_runs_on_a_line_that_ignores_vddc(tmp_path):
    result, figures = rc_bench(tmp_path, "--vddc", "both")
    assert result.returncode == 0, result.stderr
    assert len(figures) == 8
    for name in ("rise_ps", "eye_height_mv", "eye_width_ps"):
        base, unit = name.rsplit("_", 1)
        assert figures[f"{base}_off_{unit}"] == pytest.approx(figures[name], rel=1e-4)
    assert "vvddc vddc 0 dc 1.2\n" in (tmp_path / "run" / "eye_on.sp").read_text()


def test_section_with_kit_devices(tmp_path):
    result, figures = run_bench(tmp_path, "eye", "lcsection", COUPLINGS / "lcsection_extracted.spice",
                                COUPLINGS / "lcsection.json", "--vg", "0.6", kit=True)
    assert result.returncode == 0, result.stderr
    assert 0 < figures["rise_ps"] < 100 and figures["eye_height_mv"] > 0
    deck = (tmp_path / "run" / "eye_on.sp").read_text()
    assert len(re.findall(r"^K\d+ ", deck, re.MULTILINE)) == 3


def test_unknown_prbs_order_refused(tmp_path):
    result, figures = rc_bench(tmp_path, "--prbs", "9")
    assert result.returncode != 0
    assert not figures


# SEGMENTS

TOTAL = len(STREAM)


def settings(segments=None, segment_bits=None, lead_in="16", jobs="1", against_whole=False):
    return SimpleNamespace(segments=segments, segment_bits=segment_bits, lead_in=lead_in, jobs=jobs,
                           against_whole=against_whole)


def test_cut_tiles_the_stream():
    plan = eye.cut(TOTAL, FIRST, COUNT, 4, 16)
    assert [(part.start, part.begin, part.end, part.stop) for part in plan] == [
        (0, 0, FIRST + 31, FIRST + 35),
        (FIRST + 15, FIRST + 31, FIRST + 63, FIRST + 67),
        (FIRST + 47, FIRST + 63, FIRST + 95, FIRST + 99),
        (FIRST + 79, FIRST + 95, TOTAL, TOTAL),
    ]
    assert [part.number for part in plan] == [1, 2, 3, 4]


def test_segment_as_long_as_the_lead_in_accepted():
    plan = eye.cut(TOTAL, FIRST, COUNT, 7, 18)
    assert min(part.end - part.begin for part in plan[1:-1]) == 18


def test_segment_one_bit_shorter_than_the_lead_in_refused():
    with pytest.raises(BenchError, match="fewer than the lead-in of 19 bits"):
        eye.cut(TOTAL, FIRST, COUNT, 7, 19)


def test_one_segment_a_bit_accepted_and_more_refused():
    assert len(eye.cut(TOTAL, FIRST, COUNT, COUNT, 0)) == COUNT
    with pytest.raises(BenchError, match="128 segments are more than the 127 analysed bits"):
        eye.cut(TOTAL, FIRST, COUNT, COUNT + 1, 0)


# OPTIONS

@pytest.mark.parametrize("given, expected", [
    (settings(), (1, 16, 1)),
    (settings(segments="1", lead_in="0", jobs="1"), (1, 0, 1)),
    (settings(segments="4", lead_in="5", jobs="3"), (4, 5, 3)),
    (settings(segment_bits="1"), (127, 16, 1)),
    (settings(segment_bits="32"), (4, 16, 1)),
    (settings(segment_bits="127"), (1, 16, 1)),
    (settings(segments="2", against_whole=True), (2, 16, 1)),
])
def test_options_at_their_limits_accepted(given, expected):
    assert eye.options(given, COUNT) == expected


@pytest.mark.parametrize("given, message", [
    (settings(segments="0"), "--segments = 0 is below 1"),
    (settings(segment_bits="0"), "--segment-bits = 0 is below 1"),
    (settings(lead_in="-1"), "--lead-in = -1 is below 0"),
    (settings(jobs="0"), "--jobs = 0 is below 1"),
    (settings(lead_in="abc"), "--lead-in = 'abc' is not a whole number"),
    (settings(lead_in="1.5"), "--lead-in = '1.5' is not a whole number"),
    (settings(lead_in=""), "--lead-in = '' is not a whole number"),
    (settings(segments="four"), "--segments = 'four' is not a whole number"),
    (settings(jobs="2x"), "--jobs = '2x' is not a whole number"),
    (settings(segments="2", segment_bits="64"), "not both"),
    (settings(against_whole=True), "needs more than one segment"),
])
def test_bad_options_refused(given, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        eye.options(given, COUNT)


def test_bad_option_refused_in_one_line(capsys):
    assert eye.main(["rc", "--vg", "0.6", "--jobs", "0"]) == 1
    assert capsys.readouterr().err == "eye bench: --jobs = 0 is below 1\n"


# JOINING

WHOLE_TIMES, WHOLE_VALUES = ramps(STREAM, 20 * PS, 50 * PS, 30 * PS, step=1 * PS)


def sliced(segment, times=WHOLE_TIMES, values=WHOLE_VALUES):
    inside = (times >= segment.start * T - 1e-18) & (times <= segment.stop * T + 1e-18)
    return segment, times[inside], values[inside].copy()


def test_joined_slices_equal_the_whole():
    pieces = [sliced(segment) for segment in eye.cut(TOTAL, FIRST, COUNT, 5, 16)]
    times, values = eye.join(pieces)
    assert len(times) == len(WHOLE_TIMES)
    np.testing.assert_allclose(times, WHOLE_TIMES, rtol=0, atol=1e-21)
    assert np.array_equal(values, WHOLE_VALUES)
    assert eye.analyse(times, values, STREAM, FIRST, COUNT) == eye.analyse(WHOLE_TIMES, WHOLE_VALUES, STREAM,
                                                                         FIRST, COUNT)


def test_segments_that_do_not_tile_refused():
    plan = eye.cut(TOTAL, FIRST, COUNT, 3, 16)
    with pytest.raises(BenchError, match="segment 3 begins at bit"):
        eye.join([sliced(plan[0]), sliced(plan[2])])


# SETTLING

def settling_later(segment, amplitude, tau, offset=0.0, ripple=0.0):
    """The whole waveform over the segment's run, plus a start-up error that decays from amplitude, a
    constant offset and a ripple of one bit's period."""
    segment, times, values = sliced(segment)
    since = times - segment.start * T
    return segment, times, values + amplitude * np.exp(-since / tau) + offset + ripple * np.sin(2 * np.pi * since / T)


def settling_pieces(*errors, lead_in=16):
    plan = eye.cut(TOTAL, FIRST, COUNT, len(errors) + 1, lead_in)
    return [sliced(plan[0])] + [settling_later(segment, *error) for segment, error in zip(plan[1:], errors)]


def settle_time(amplitude, tau):
    return tau * math.log(amplitude / eye.SETTLED_V)


def test_exact_segments_settle_at_once():
    pieces = settling_pieces((0.0, 50 * PS), (0.0, 50 * PS))
    aligned, settled, residual, shift = eye.align(pieces, 16)
    assert (settled, residual, shift) == (0.0, pytest.approx(0.0), pytest.approx(0.0))
    assert all(np.array_equal(got[2], given[2]) for got, given in zip(aligned, pieces))


def test_settling_measured():
    _, settled, residual, _ = eye.align(settling_pieces((0.05, 50 * PS)), 16)
    assert settled == pytest.approx(settle_time(0.05, 50 * PS), abs=0.5 * PS)
    assert residual < 1e-9


@pytest.mark.parametrize("errors", [((0.05, 50 * PS), (0.05, 100 * PS)), ((0.05, 100 * PS), (0.05, 50 * PS))])
def test_longest_settling_kept_in_either_order(errors):
    _, settled, _, _ = eye.align(settling_pieces(*errors), 16)
    assert settled == pytest.approx(settle_time(0.05, 100 * PS), abs=0.5 * PS)


@pytest.mark.parametrize("ripples", [(2e-6, 8e-6), (6e-6, 8e-6)])
def test_largest_residual_kept_in_either_order(ripples):
    # the joins differ by 2 and 6 uV, or by 6 and 2 uV
    pieces = settling_pieces(*[(0.05, 50 * PS, 0.0, ripple) for ripple in ripples])
    _, _, residual, _ = eye.align(pieces, 16)
    assert residual == pytest.approx(6e-6, rel=1e-3)


@pytest.mark.parametrize("offsets", [(2e-6, 30e-6), (30e-6, 2e-6)])
def test_offsets_taken_out_and_the_largest_kept_in_either_order(offsets):
    pieces = settling_pieces(*[(0.05, 50 * PS, offset) for offset in offsets])
    aligned, _, residual, shift = eye.align(pieces, 16)
    assert shift == pytest.approx(30e-6, rel=1e-6)
    assert residual < 1e-9
    times, values = eye.join(aligned)
    assert np.abs(values - WHOLE_VALUES).max() < 1e-9


def test_settling_just_inside_the_lead_in_accepted():
    tau = 5 * T / math.log(0.05 / eye.SETTLED_V) * 0.99
    _, settled, _, _ = eye.align(settling_pieces((0.05, tau), lead_in=5), 5)
    assert settled <= 5 * T


def test_settling_just_past_the_lead_in_refused():
    tau = 5 * T / math.log(0.05 / eye.SETTLED_V) * 1.01
    with pytest.raises(BenchError, match=r"segment 2 comes within 10 uV of segment 1 only 50\d\.\d ps after its "
                                         r"start, past its lead-in of 5 bits \(500 ps\)"):
        eye.align(settling_pieces((0.05, tau), lead_in=5), 5)


def test_overlaps_that_never_agree_refused():
    # an error that decays over 1 ns still moves by far more than 10 uV over the last bits of the overlap
    pieces = settling_pieces((0.05, 50 * PS), (0.05, 1000 * PS))
    with pytest.raises(BenchError, match="segment 3 never comes within 10 uV of segment 2 over their overlap of 19 "
                                         "bits, so the line settles in more than 1900 ps"):
        eye.align(pieces, 16)


@pytest.mark.parametrize("ripple, settles", [(0.99 * eye.SETTLED_V, True), (1.01 * eye.SETTLED_V, False)])
def test_ripple_at_the_tolerance(ripple, settles):
    pieces = settling_pieces((0.05, 50 * PS, 0.0, ripple))
    if settles:
        assert eye.align(pieces, 16)[2] == pytest.approx(ripple, rel=1e-3)
    else:
        with pytest.raises(BenchError, match="segment 2 .*within 10 uV of segment 1"):
            eye.align(pieces, 16)


def test_ringing_between_steps_does_not_count():
    # 3 mV ringing of 20 ps sampled at 1 ps, with the later run's points shifted by 0.4 ps: a straight line
    # between points would be off by up to 37 uV
    plan = eye.cut(TOTAL, FIRST, COUNT, 2, 16)
    pieces = []
    for segment, shift in zip(plan, (0.0, 0.4 * PS)):
        times = np.arange(segment.start * T + shift, segment.stop * T, PS)
        times = np.concatenate(([segment.start * T], times[times > segment.start * T], [segment.stop * T]))
        pieces.append((segment, times, 3e-3 * np.sin(2 * np.pi * times / (20 * PS))))
    _, settled, residual, shift = eye.align(pieces, 16)
    assert settled == 0.0
    assert residual < 0.5e-6 and shift < 0.5e-6


# SEGMENT RUNS

def rc_deck(tmp_path):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    run = common.Run("rc", 1.2, 27.0, run_dir, tmp_path / "header.spice", CASES / "rc.spice", "",
                     ("inp", "inn", "outp", "outn", "vddc", "0"), False, 0.6)
    return eye.Deck(run, {"pairs": []}, [], 7)


def fake_ngspice(monkeypatch, broken=None, how=None):
    """Writes each segment's slice of the synthetic whole waveform, except for the broken segment."""
    def simulate(deck_path, folder, timeout):
        number = int(folder.name.split("_")[1])
        segment = PLAN[number - 1]
        if number == broken and how == "error":
            raise BenchError(f"ngspice failed on {deck_path.name} (Error: singular matrix)")
        if number == broken and how == "missing":
            return ""
        _, times, values = sliced(segment)
        if number == broken and how == "short":
            times, values = times[:-10], values[:-10]
        local = np.maximum(times - segment.start * T, 0.0)
        rows = [f"{float(moment)!r} {float(value)!r}" for moment, value in zip(local, values)]
        (folder / deck_path.name.replace(".sp", ".txt")).write_text("\n".join(rows) + "\n")
        return ""
    monkeypatch.setattr(eye, "simulate", simulate)


PLAN = eye.cut(TOTAL, FIRST, COUNT, 4, 16)


def test_segment_runs_joined_equal_the_whole(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch)
    runs = eye.segmented_waveforms(rc_deck(tmp_path), ("on",), STREAM, PLAN, 16, 3)
    times, values = eye.join(runs["on"])
    np.testing.assert_allclose(times, WHOLE_TIMES, rtol=0, atol=1e-21)
    np.testing.assert_allclose(values, WHOLE_VALUES, rtol=0, atol=1e-15)
    for segment in PLAN:
        deck = (tmp_path / "run" / "eye_on" / f"segment_{segment.number:03d}" / "eye_on.sp").read_text()
        assert deck.startswith(f"* dlc6 eye testbench, rc, PRBS7, VDDC on, segment {segment.number} of 4 ")
        assert (tmp_path / "run" / "eye_on" / f"segment_{segment.number:03d}" / ".spiceinit").is_file()


@pytest.mark.parametrize("how, message", [
    ("error", "ngspice failed on eye_off.sp"),
    ("missing", "ngspice wrote no"),
    ("short", "eye_off.txt covers 0 to"),
])
@pytest.mark.parametrize("broken", [1, 3])
def test_failed_segment_fails_the_run(tmp_path, monkeypatch, broken, how, message):
    fake_ngspice(monkeypatch, broken, how)
    segment = PLAN[broken - 1]
    with pytest.raises(BenchError, match=re.escape(f"segment {broken} of 4 (bits {segment.begin} to {segment.end}), "
                                                   f"VDDC off: ") + ".*" + message):
        eye.segmented_waveforms(rc_deck(tmp_path), ("off",), STREAM, PLAN, 16, 2)


@pytest.mark.parametrize("failing", [(1, 3), (3, 1)])
def test_earliest_failed_item_named(failing):
    def work(item):
        if item in failing:
            raise BenchError(f"item {item} failed")
        return item
    with pytest.raises(BenchError, match="^run 1: item 1 failed$"):
        eye.in_parallel(work, [0, 1, 2, 3], 1, [f"run {item}" for item in range(4)])


def test_parallel_results_in_order():
    assert eye.in_parallel(lambda item: item * 2, [3, 1, 2], 3, ["a", "b", "c"]) == [6, 2, 4]


# AGAINST THE WHOLE RUN

WHOLE = {"rise_ps": 12.0, "eye_height_mv": 99.0, "eye_width_ps": 99.9, "delay_ps": 11.5}


@pytest.mark.parametrize("name, tolerance", sorted(eye.TOLERANCES.items()))
@pytest.mark.parametrize("sign", [1, -1])
def test_difference_at_the_tolerance_accepted_and_past_it_refused(name, tolerance, sign):
    at_limit = dict(WHOLE, **{name: WHOLE[name] + sign * tolerance * 0.999})
    assert eye.compare(WHOLE, at_limit)[1] == []
    past = dict(WHOLE, **{name: WHOLE[name] + sign * tolerance * 1.001})
    assert eye.compare(WHOLE, past)[1] == [name]


def test_off_figures_held_to_the_same_tolerances():
    whole = {"eye_height_off_mv": 99.0, "delay_off_ps": 11.5}
    rows, failed = eye.compare(whole, {"eye_height_off_mv": 99.2, "delay_off_ps": 30.0})
    assert failed == ["eye_height_off_mv"]
    assert [row[4] for row in rows] == [0.1, None]


def test_missing_segmented_figure_refused():
    with pytest.raises(BenchError, match="the segmented run gave no eye_width_ps"):
        eye.compare(WHOLE, {name: value for name, value in WHOLE.items() if name != "eye_width_ps"})


# SEGMENTED BENCH RUNS

def test_rc_lead_in_shorter_than_its_settling_fails(tmp_path):
    # 50 mV falls to 10 uV in ln(5000) RC = 170 ps, more than a lead-in of one bit
    result, figures = rc_bench(tmp_path, "--segments", "3", "--lead-in", "1", "--jobs", "2")
    assert result.returncode == 1
    assert not figures
    assert re.fullmatch(r"eye bench: VDDC on: segment 2 comes within 10 uV of segment 1 only \d+\.\d ps after its "
                        r"start, past its lead-in of 1 bits \(100 ps\)\n", result.stderr)


def test_rc_segmented_equals_whole(tmp_path):
    whole, whole_figures = rc_bench(tmp_path / "whole")
    segmented, figures = rc_bench(tmp_path / "segmented", "--segments", "3", "--jobs", "2")
    assert whole.returncode == 0 and segmented.returncode == 0, segmented.stderr
    for name, tolerance in eye.TOLERANCES.items():
        assert figures[name] == pytest.approx(whole_figures[name], abs=tolerance)
    assert sorted(path.parent.name for path in (tmp_path / "segmented" / "run").glob("eye_on/*/eye_on.sp")) == [
        "segment_001", "segment_002", "segment_003"]


def test_section_segmented_against_whole(tmp_path):
    result, figures = run_bench(tmp_path, "eye", "lcsection", COUPLINGS / "lcsection_extracted.spice",
                                COUPLINGS / "lcsection.json", "--vg", "0.6", "--segments", "4", "--jobs", "3",
                                "--against-whole", kit=True)
    assert result.returncode == 0, result.stderr
    table = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] in eye.TOLERANCES:
            table[fields[0]] = (float(fields[1]), float(fields[2]))
    assert set(table) == set(eye.TOLERANCES)
    for name, (whole, segmented) in table.items():
        assert segmented == pytest.approx(whole, abs=eye.TOLERANCES[name])
        assert figures[name] == pytest.approx(segmented, abs=1e-4)
    assert "wall time ratio, whole to segmented:" in result.stdout
