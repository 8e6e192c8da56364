import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

import benchtools
from benchtools import run_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
COUPLINGS = ROOT / "tests" / "cases" / "couplings"

sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import sp  # noqa: E402
from common import BenchError  # noqa: E402

FREQUENCY = np.linspace(0.1e9, 60e9, 600)
EXTENSION = np.linspace(60.1e9, 120e9, 600)
WIDE = np.concatenate([FREQUENCY, EXTENSION])
LADDER = CASES / "ladder.spice"
LADDER_TABLE = CASES / "ladder.json"
WIDE_LADDER = CASES / "ladder_wide.spice"
WIDE_LADDER_TABLE = CASES / "ladder_wide.json"

# ladder.spice and ladder_unequal.spice, per side and section
INDUCTANCE = 500e-12
CAPACITANCE = 200e-15
UNEQUAL_CAPACITANCE = 240e-15
ACROSS = 50e-15
WIDE_SCALE = 0.3  # ladder_wide.spice, on L and C alike
SECTIONS = 4
R0 = 50.0
BLOCK = 1e-6
FEED = 1e-3

# Complex S within 1e-7 and the bandwidth within 0.01 GHz, so a factor of 2 in any figure fails
S_TOLERANCE = 1e-7
BW_TOLERANCE_GHZ = 0.01
PRINTED_DB = 1e-4


def index(ghz):
    return int(round(ghz * 10)) - 1


def magnitudes(levels_db):
    return 10 ** (np.asarray(levels_db, dtype=float) / 20) + 0j


def flat(level_db=0.0, **points):
    """Levels over the bench's sweep, level_db everywhere but at the points given as at_GHZ=dB."""
    levels = np.full(len(FREQUENCY), level_db)
    for name, value in points.items():
        levels[index(float(name[3:].replace("_", ".")))] = value
    return magnitudes(levels)


# SWEEP POINTS

def test_gain_reads_the_1g_point():
    assert sp.gain_1g_db(FREQUENCY, flat(-7.0, at_1=-1.5)) == pytest.approx(-1.5, abs=1e-12)


def test_sdd21_20g_reads_the_20g_point():
    assert sp.sdd21_20g_db(FREQUENCY, flat(-7.0, at_20=-0.4)) == pytest.approx(-0.4, abs=1e-12)


@pytest.mark.parametrize("function", [sp.gain_1g_db, sp.bw_ghz, sp.ripple_db, sp.bw_1db_ghz])
def test_sweep_without_1g_point_refused(function):
    with pytest.raises(BenchError, match="sweep has no point at 1 GHz"):
        function(FREQUENCY + 0.05e9, flat())


@pytest.mark.parametrize("function, ghz", [(sp.return_loss_15g_db, 15), (sp.return_loss_60g_db, 60),
                                           (sp.conversion_db, 20), (sp.sdd21_20g_db, 20)])
def test_sweep_without_band_edge_refused(function, ghz):
    frequency = np.delete(FREQUENCY, index(ghz))
    with pytest.raises(BenchError, match=f"sweep has no point at {ghz} GHz"):
        function(frequency, np.delete(flat(), index(ghz)))


@pytest.mark.parametrize("function", [sp.return_loss_15g_db, sp.conversion_db])
def test_sweep_without_low_edge_refused(function):
    with pytest.raises(BenchError, match="sweep has no point at 0.1 GHz"):
        function(FREQUENCY[1:], flat()[1:])


# -3 DB BANDWIDTH

def test_bandwidth_interpolated_in_db():
    levels = np.where(FREQUENCY > 10.05e9, -4.0, 0.0)
    levels[index(10)] = -2.0
    assert sp.bw_ghz(FREQUENCY, magnitudes(levels)) == pytest.approx(10.05, abs=1e-9)


def test_bandwidth_against_1g_value():
    levels = np.where(FREQUENCY > 10.05e9, -3.5, 0.5)
    levels[index(1)] = 1.0
    assert sp.bw_ghz(FREQUENCY, magnitudes(levels)) == pytest.approx(10.0625, abs=1e-9)


@pytest.mark.parametrize("dip, expected", [(-3.001, 4.99997), (-2.999, 29.95)])
def test_bandwidth_dip_at_threshold(dip, expected):
    levels = np.where(FREQUENCY >= 30e9, -6.0, 0.0)
    levels[index(5)] = dip
    assert sp.bw_ghz(FREQUENCY, magnitudes(levels)) == pytest.approx(expected, abs=1e-5)


def test_bandwidth_ignores_a_drop_below_1g():
    levels = np.where(FREQUENCY >= 30e9, -6.0, 0.0)
    levels[index(0.9)] = -10.0
    assert sp.bw_ghz(FREQUENCY, magnitudes(levels)) == pytest.approx(29.95, abs=1e-9)


@pytest.mark.parametrize("last", [-2.999, -1.0, 3.0])
def test_bandwidth_beyond_sweep_refused(last):
    with pytest.raises(BenchError, match="bandwidth lies beyond the sweep"):
        sp.bw_ghz(FREQUENCY, flat(at_60=last))


def test_bandwidth_at_last_point():
    assert sp.bw_ghz(FREQUENCY, flat(at_60=-3.001)) == pytest.approx(59.99997, abs=1e-5)


# BANDWIDTH PAST 60 GHZ

def single_pole(drop_db, at_hz):
    """A single-pole response whose level at at_hz lies drop_db below its 1 GHz value."""
    def drop(corner):
        return 10 * np.log10((1 + (at_hz / corner) ** 2) / (1 + (1e9 / corner) ** 2)) - drop_db

    corner = brentq(drop, 1e9, 1e12)
    return lambda hz: 1 / (1 + 1j * np.asarray(hz, dtype=float) / corner)


def test_bandwidth_found_in_the_extension():
    response = single_pole(3.0, 75.03e9)(WIDE)
    with pytest.raises(sp.BeyondSweep, match="up to 60 GHz"):
        sp.bw_ghz(FREQUENCY, response[:600])
    assert sp.bw_ghz(WIDE, response) == pytest.approx(75.03, abs=BW_TOLERANCE_GHZ)


def test_flat_bandwidth_found_in_the_extension():
    response = single_pole(2.0, 92.47e9)(WIDE)
    with pytest.raises(sp.BeyondSweep, match="up to 60 GHz"):
        sp.bw_1db_ghz(FREQUENCY, response[:600])
    assert sp.bw_1db_ghz(WIDE, response) == pytest.approx(92.47, abs=BW_TOLERANCE_GHZ)


@pytest.mark.parametrize("function, window", [(sp.bw_ghz, "3 dB"), (sp.bw_1db_ghz, "2 dB")])
def test_bandwidth_beyond_extension_refused(function, window):
    levels = np.zeros(len(WIDE))
    levels[-1] = -1.999
    with pytest.raises(BenchError, match=f"stays within {window} .* up to 120 GHz"):
        function(WIDE, magnitudes(levels))


def test_other_figures_keep_their_bands_on_the_extension():
    # every other term turns bad past 60 GHz, where no figure but the bandwidths may look
    mixed = np.zeros((len(WIDE), 4, 4), dtype=complex)
    mixed[:, 1, 0] = single_pole(3.0, 75.03e9)(WIDE)
    mixed[:, 0, 0] = mixed[:, 1, 1] = magnitudes(np.where(WIDE > 60e9, 0.0, -20.0))
    mixed[:, 3, 0] = magnitudes(np.where(WIDE > 60e9, 0.0, -60.0))
    with pytest.raises(sp.BeyondSweep):
        sp.figures(FREQUENCY, mixed[:600])
    values = sp.figures(WIDE, mixed)
    assert values["bw_ghz"] == pytest.approx(75.03, abs=BW_TOLERANCE_GHZ)
    assert values["rl_in_60g_db"] == values["rl_out_60g_db"] == pytest.approx(20.0)
    assert values["conversion_db"] == pytest.approx(60.0)
    assert values["ripple_db"] == sp.ripple_db(FREQUENCY, mixed[:600, 1, 0])


# RIPPLE

@pytest.mark.parametrize("first, last", [(0.8, -0.8), (-0.8, 0.8)])
def test_ripple_from_band_edges_in_both_orders(first, last):
    assert sp.ripple_db(FREQUENCY, flat(at_1=first, at_20=last)) == pytest.approx(0.8, abs=1e-12)


def test_ripple_ignores_points_past_band_edges():
    assert sp.ripple_db(FREQUENCY, flat(at_0_9=5.0, at_20_1=-5.0)) == pytest.approx(0.0, abs=1e-12)


# RETURN LOSS

@pytest.mark.parametrize("first, last", [(-8.0, -12.0), (-12.0, -8.0)])
def test_return_loss_worst_in_both_orders(first, last):
    reflection = flat(-30.0, at_0_1=first, at_15=last)
    assert sp.return_loss_15g_db(FREQUENCY, reflection) == pytest.approx(8.0, abs=1e-12)
    assert sp.return_loss_60g_db(FREQUENCY, reflection) == pytest.approx(8.0, abs=1e-12)


def test_return_loss_just_past_15g():
    reflection = flat(-30.0, at_15_1=-5.0)
    assert sp.return_loss_15g_db(FREQUENCY, reflection) == pytest.approx(30.0, abs=1e-12)
    assert sp.return_loss_60g_db(FREQUENCY, reflection) == pytest.approx(5.0, abs=1e-12)


@pytest.mark.parametrize("last", [-5.0, 0.5])
def test_return_loss_at_60g(last):
    reflection = flat(-30.0, at_60=last)
    assert sp.return_loss_60g_db(FREQUENCY, reflection) == pytest.approx(-last, abs=1e-12)


def test_return_loss_ignores_points_below_0g1():
    frequency = np.concatenate([[0.05e9], FREQUENCY])
    reflection = np.concatenate([magnitudes([-1.0]), flat(-30.0)])
    assert sp.return_loss_15g_db(frequency, reflection) == pytest.approx(30.0, abs=1e-12)


# FLAT BANDWIDTH

@pytest.mark.parametrize("early, late", [(-1.0, 1.5), (1.0, -1.5)])
def test_flat_bandwidth_in_both_orders(early, late):
    levels = np.zeros(len(FREQUENCY))
    levels[index(5)] = early
    levels[index(10)] = late / 3
    levels[FREQUENCY > 10.05e9] = late
    # the span reaches 2 dB where the level is early + 2 or early - 2, half way from 10 to 10.1 GHz
    expected = 10 + 0.1 * (early + math.copysign(2, late) - late / 3) / (late - late / 3)
    assert sp.bw_1db_ghz(FREQUENCY, magnitudes(levels)) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("level", [-2.001, 2.001])
def test_flat_bandwidth_just_past_2db(level):
    assert sp.bw_1db_ghz(FREQUENCY, flat(at_30=level)) == pytest.approx(29.99995, abs=1e-5)


@pytest.mark.parametrize("levels", [{"at_30": -1.999}, {"at_30": 1.999}, {"at_0_5": -10.0, "at_60": 1.0}])
def test_flat_bandwidth_beyond_sweep_refused(levels):
    with pytest.raises(BenchError, match="flat bandwidth lies beyond the sweep"):
        sp.bw_1db_ghz(FREQUENCY, flat(**levels))


def test_flat_bandwidth_span_includes_1g_point():
    assert sp.bw_1db_ghz(FREQUENCY, flat(at_1=2.5)) == pytest.approx(1.08, abs=1e-9)


# MODE CONVERSION

@pytest.mark.parametrize("first, last", [(-40.0, -50.0), (-50.0, -40.0)])
def test_conversion_worst_in_both_orders(first, last):
    conversion = flat(-90.0, at_0_1=first, at_20=last)
    assert sp.conversion_db(FREQUENCY, conversion) == pytest.approx(40.0, abs=1e-12)


def test_conversion_ignores_point_past_20g():
    assert sp.conversion_db(FREQUENCY, flat(-90.0, at_20_1=-10.0)) == pytest.approx(90.0, abs=1e-12)


def test_balanced_conversion_floored_at_120db():
    assert sp.conversion_db(FREQUENCY, np.zeros(len(FREQUENCY))) == 120.0
    assert sp.conversion_db(FREQUENCY, flat(-300.0)) == 120.0
    assert sp.conversion_db(FREQUENCY, flat(-300.0, at_10=-119.0)) == pytest.approx(119.0, abs=1e-9)


# GARBLED VALUES

@pytest.mark.parametrize("function", [sp.gain_1g_db, sp.bw_ghz, sp.ripple_db, sp.return_loss_15g_db,
                                      sp.return_loss_60g_db, sp.bw_1db_ghz, sp.conversion_db, sp.sdd21_20g_db])
@pytest.mark.parametrize("frequency, values, message", [
    (FREQUENCY, np.where(FREQUENCY == FREQUENCY[300], np.nan, 1.0), "not a finite number"),
    (np.where(FREQUENCY == FREQUENCY[300], np.inf, FREQUENCY), np.ones(600), "not a finite number"),
    (FREQUENCY, np.ones(599), "not two equal rows"),
    (FREQUENCY[::-1], np.ones(600), "do not rise"),
    (FREQUENCY[:1], np.ones(1), "not two equal rows"),
])
def test_garbled_sweep_refused(function, frequency, values, message):
    with pytest.raises(BenchError, match=message):
        function(frequency, values)


# WRDATA FILE

def random_s(seed=1):
    generator = np.random.default_rng(seed)
    return generator.normal(size=(600, 4, 4)) + 1j * generator.normal(size=(600, 4, 4))


def wrdata(path, frequency, s, digits=15):
    rows = [np.concatenate([[hz], np.column_stack([matrix.real.ravel(), matrix.imag.ravel()]).ravel()])
            for hz, matrix in zip(frequency, s)]
    path.write_text("".join(" ".join(f"{value:.{digits}e}" for value in row) + " \n" for row in rows))
    return path


def test_wrdata_columns_map_to_s_indices(tmp_path):
    s = random_s()
    frequency, read = sp.read_sweep(wrdata(tmp_path / "sp.data", FREQUENCY, s))
    assert np.allclose(frequency, FREQUENCY, rtol=1e-14)
    assert np.allclose(read, s, rtol=1e-13, atol=0)
    # S_2_1, the fifth vector, is the wave out of port 2 for a wave into port 1
    assert sp.VECTORS[4] == "S_2_1"
    assert read[7, 1, 0] == pytest.approx(s[7, 1, 0], rel=1e-13)


def garble(text, change):
    lines = text.splitlines(keepends=True)
    if change == "vector missing":
        fields = lines[3].split()
        lines[3] = " ".join(fields[:-2]) + "\n"
    elif change == "last vector missing on every line":
        lines = [" ".join(line.split()[:-2]) + "\n" for line in lines]
    elif change == "nan":
        lines[3] = lines[3].replace(lines[3].split()[5], "nan", 1)
    elif change == "text":
        lines[3] = lines[3].replace(lines[3].split()[5], "1.0e-03j", 1)
    elif change == "row missing":
        del lines[3]
    elif change == "empty":
        lines = []
    return "".join(lines)


@pytest.mark.parametrize("name, change, message", [
    ("sp", "vector missing", "sp.data line 4 has 31 columns, not 33"),
    ("sp", "last vector missing on every line", "sp.data line 1 has 31 columns, not 33"),
    ("sp", "nan", "sp.data line 4.* not a finite number"),
    ("sp", "text", "cannot parse sp.data line 4"),
    ("sp", "row missing", "does not hold the sweep of 600 points from 0.1 to 60 GHz"),
    ("sp", "empty", "sp.data holds no rows"),
    ("sp_extension", "vector missing", "sp_extension.data line 4 has 31 columns, not 33"),
    ("sp_extension", "text", "cannot parse sp_extension.data line 4"),
    ("sp_extension", "row missing", "does not hold the sweep of 600 points from 60.1 to 120 GHz"),
    ("sp_extension", "empty", "sp_extension.data holds no rows"),
])
def test_garbled_wrdata_refused(tmp_path, name, change, message):
    sweep, frequency = (sp.BAND, FREQUENCY) if name == "sp" else (sp.EXTENSION, EXTENSION)
    path = wrdata(tmp_path / f"{name}.data", frequency, random_s())
    path.write_text(garble(path.read_text(), change))
    with pytest.raises(BenchError, match=message):
        sp.read_sweep(path, sweep)


def test_wrdata_on_another_sweep_refused(tmp_path):
    path = wrdata(tmp_path / "sp.data", np.linspace(0.1e9, 30e9, 600), random_s())
    with pytest.raises(BenchError, match="does not hold the sweep"):
        sp.read_sweep(path)


def test_missing_wrdata_refused(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no .*sp.data"):
        sp.read_sweep(tmp_path / "sp.data")


def test_extension_read_on_its_own_sweep(tmp_path):
    s = random_s()
    frequency, read = sp.read_sweep(wrdata(tmp_path / "sp_extension.data", EXTENSION, s), sp.EXTENSION)
    assert np.allclose(frequency, EXTENSION, rtol=1e-14)
    assert np.allclose(read, s, rtol=1e-13, atol=0)




def test_band_sweep_read_as_extension_refused(tmp_path):
    path = wrdata(tmp_path / "sp_extension.data", FREQUENCY, random_s())
    with pytest.raises(BenchError, match="does not hold the sweep of 600 points from 60.1 to 120 GHz"):
        sp.read_sweep(path, sp.EXTENSION)


def test_missing_extension_refused(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no .*sp_extension.data"):
        sp.read_sweep(tmp_path / "sp_extension.data", sp.EXTENSION)


# MIXED MODE

def test_mixed_mode_pairs_inp_with_inn():
    # ports INP, OUTP, INN, OUTN; d = (P - N)/sqrt(2) and c = (P + N)/sqrt(2), ordered d1 d2 c1 c2
    s = random_s()[:3]
    change = np.array([[1, 0, -1, 0], [0, 1, 0, -1], [1, 0, 1, 0], [0, 1, 0, 1]]) / math.sqrt(2)
    expected = change @ s @ change.T
    assert np.allclose(sp.mixed_mode(FREQUENCY[:3], s), expected, rtol=0, atol=1e-12)


def test_mixed_mode_of_one_open_side():
    # P side a matched through, N side open at both ports
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 1, 0] = s[0, 0, 1] = 1.0
    s[0, 2, 2] = s[0, 3, 3] = 1.0
    mixed = sp.mixed_mode(FREQUENCY[:1], s)[0]
    assert mixed[sp.SDD21] == pytest.approx(0.5)
    assert mixed[sp.SDD11] == pytest.approx(0.5)
    assert mixed[sp.SDD22] == pytest.approx(0.5)
    assert mixed[sp.SCD21] == pytest.approx(0.5)
    assert mixed[0, 2] == pytest.approx(-0.5)  # Sdc11


def test_figures_take_their_own_mixed_mode_terms():
    mixed = np.zeros((600, 4, 4), dtype=complex)
    mixed[:, 0, 0] = flat(-20.0)
    mixed[:, 1, 1] = flat(-25.0)
    mixed[:, 1, 0] = flat(-1.0, at_30=-5.0)
    mixed[:, 3, 0] = flat(-60.0)
    mixed[:, 0, 1] = mixed[:, 2, 2] = mixed[:, 3, 2] = flat(10.0)
    values = sp.figures(FREQUENCY, mixed)
    assert values["gain_1g_db"] == pytest.approx(-1.0)
    assert values["rl_in_15g_db"] == values["rl_in_60g_db"] == pytest.approx(20.0)
    assert values["rl_out_15g_db"] == values["rl_out_60g_db"] == pytest.approx(25.0)
    assert values["conversion_db"] == pytest.approx(60.0)
    assert values["bw_ghz"] == pytest.approx(29.9 + 0.1 * 3 / 4)
    assert list(values) == ["gain_1g_db", "bw_ghz", "ripple_db", "rl_in_15g_db", "rl_out_15g_db", "rl_in_60g_db",
                            "rl_out_60g_db", "bw_1db_ghz", "conversion_db", "sdd21_20g_db"]


# CLOSED FORM

def series(impedance):
    matrix = np.zeros(np.shape(impedance) + (2, 2), dtype=complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 0, 1] = impedance
    return matrix


def shunt(admittance):
    matrix = np.zeros(np.shape(admittance) + (2, 2), dtype=complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 1, 0] = admittance
    return matrix


def half_circuit(frequency, capacitance, bench=True, inductance=INDUCTANCE):
    """ABCD of one side's half circuit: pi sections with half capacitance at the ends, and the bench's
    DC blocks and feed around them."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    matrix = shunt(1j * w * capacitance / 2)
    for section in range(SECTIONS):
        last = section == SECTIONS - 1
        matrix = matrix @ series(1j * w * inductance) @ shunt(1j * w * capacitance / (2 if last else 1))
    if bench:
        matrix = series(1 / (1j * w * BLOCK)) @ matrix @ shunt(1 / (1j * w * FEED)) @ series(1 / (1j * w * BLOCK))
    return matrix


def two_port(matrix):
    """S21, S11 and S22 of an ABCD matrix between R0 ports."""
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    denominator = a + b / R0 + c * R0 + d
    return 2 / denominator, (a + b / R0 - c * R0 - d) / denominator, (-a + b / R0 - c * R0 + d) / denominator


def db(values):
    return 20 * np.log10(np.abs(values))


def bandwidth_ghz(transmission):
    """First crossing 3 dB below the 1 GHz value, solved on the closed form between sweep points."""
    reference = db(transmission(1e9))
    excess = db(transmission(WIDE)) - reference + 3
    first = np.flatnonzero((excess <= 0) & (WIDE > 1e9))[0]
    return brentq(lambda hz: db(transmission(hz)) - reference + 3, WIDE[first - 1], WIDE[first]) / 1e9


def bench_mixed_mode(run_dir):
    touchstone = skrf.Network(str(run_dir / "sp.s4p"))
    assert np.allclose(touchstone.f, FREQUENCY, rtol=1e-12)
    assert np.allclose(touchstone.z0, 50.0)
    return touchstone.s, sp.mixed_mode(touchstone.f, touchstone.s)


def band(low_ghz, high_ghz):
    return (FREQUENCY >= low_ghz * 1e9 - 1) & (FREQUENCY <= high_ghz * 1e9 + 1)


# LADDER AGAINST THE CLOSED FORM

def test_ladder_against_closed_form(tmp_path):
    result, figures = run_bench(tmp_path, "sp", "ladder", LADDER, LADDER_TABLE, "--vg", "0.6")
    assert result.returncode == 0, result.stderr
    _, mixed = bench_mixed_mode(tmp_path / "run")

    # the P-N capacitor appears doubled in the differential half circuit and not at all in the common one
    differential = two_port(half_circuit(FREQUENCY, CAPACITANCE + 2 * ACROSS))
    common = two_port(half_circuit(FREQUENCY, CAPACITANCE))
    assert np.abs(mixed[:, 1, 0] - differential[0]).max() < S_TOLERANCE
    assert np.abs(mixed[:, 0, 0] - differential[1]).max() < S_TOLERANCE
    assert np.abs(mixed[:, 1, 1] - differential[2]).max() < S_TOLERANCE
    assert np.abs(mixed[:, 3, 2] - common[0]).max() < S_TOLERANCE
    assert np.abs(mixed[:, 2, 2] - common[1]).max() < S_TOLERANCE
    assert np.abs(mixed[:, 3, 0]).max() < S_TOLERANCE
    # the modes must differ, or a swapped index would pass
    assert np.abs(differential[0] - common[0]).max() > 0.5

    gain = db(differential[0])
    match = db(differential[1])
    output_match = db(differential[2])
    assert figures["gain_1g_db"] == pytest.approx(gain[index(1)], abs=PRINTED_DB)
    assert figures["sdd21_20g_db"] == pytest.approx(gain[index(20)], abs=PRINTED_DB)
    assert figures["ripple_db"] == pytest.approx(np.ptp(gain[band(1, 20)]) / 2, abs=PRINTED_DB)
    assert figures["rl_in_15g_db"] == pytest.approx(-match[band(0.1, 15)].max(), abs=PRINTED_DB)
    assert figures["rl_out_15g_db"] == pytest.approx(-output_match[band(0.1, 15)].max(), abs=PRINTED_DB)
    assert figures["rl_in_60g_db"] == pytest.approx(-match.max(), abs=PRINTED_DB)
    assert figures["conversion_db"] == 120.0

    expected = bandwidth_ghz(lambda hz: two_port(half_circuit(hz, CAPACITANCE + 2 * ACROSS))[0])
    assert figures["bw_ghz"] == pytest.approx(expected, abs=BW_TOLERANCE_GHZ)
    assert figures["bw_1db_ghz"] < figures["bw_ghz"]
    # a bandwidth inside 60 GHz needs no second sweep
    assert not (tmp_path / "run" / "sp_extension.sp").exists()


def wide_ladder(hz):
    capacitance = WIDE_SCALE * (CAPACITANCE + 2 * ACROSS)
    return two_port(half_circuit(hz, capacitance, inductance=WIDE_SCALE * INDUCTANCE))


def test_wide_ladder_bandwidth_from_the_extension(tmp_path):
    result, figures = run_bench(tmp_path, "sp", "ladder", WIDE_LADDER, WIDE_LADDER_TABLE, "--vg", "0.6")
    assert result.returncode == 0, result.stderr
    run_dir = tmp_path / "run"
    _, mixed = bench_mixed_mode(run_dir)
    frequency, s = sp.read_sweep(run_dir / "sp_extension.data", sp.EXTENSION)
    extension = sp.mixed_mode(frequency, s)

    assert np.abs(mixed[:, 1, 0] - wide_ladder(FREQUENCY)[0]).max() < S_TOLERANCE
    assert np.abs(extension[:, 1, 0] - wide_ladder(EXTENSION)[0]).max() < S_TOLERANCE
    expected = bandwidth_ghz(lambda hz: wide_ladder(hz)[0])
    assert 60.0 < expected < 120.0
    assert figures["bw_ghz"] == pytest.approx(expected, abs=BW_TOLERANCE_GHZ)
    assert 60.0 < figures["bw_1db_ghz"] < figures["bw_ghz"]

    # the ladder's cut-off lies near 86 GHz, so a return loss that read the extension would be near 0 dB
    match = db(wide_ladder(FREQUENCY)[1])
    assert figures["rl_in_60g_db"] == pytest.approx(-match.max(), abs=PRINTED_DB)
    assert -db(wide_ladder(EXTENSION)[1]).max() < 0.1 < figures["rl_in_60g_db"]

    # the second deck differs from the first only in its sweep
    band = (run_dir / "sp.sp").read_text().splitlines()
    high = (run_dir / "sp_extension.sp").read_text().splitlines()
    assert [(first, second) for first, second in zip(band, high) if first != second] == [
        ("* dlc6 sp testbench, ladder, 1e+08 to 6e+10 Hz, VDDC at 1.2 V",
         "* dlc6 sp testbench, ladder, 6.01e+10 to 1.2e+11 Hz, VDDC at 1.2 V"),
        ("sp lin 600 1e+08 6e+10", "sp lin 600 6.01e+10 1.2e+11"),
        ("wrdata sp.data " + " ".join(sp.VECTORS), "wrdata sp_extension.data " + " ".join(sp.VECTORS))]
    assert len(band) == len(high)


def test_ladder_matched_where_zpi_meets_the_ports(tmp_path):
    result, _ = run_bench(tmp_path, "sp", "ladder", LADDER, LADDER_TABLE, "--vg", "0.6")
    assert result.returncode == 0, result.stderr
    _, mixed = bench_mixed_mode(tmp_path / "run")

    # Zpi = Z0 / sqrt(1 - (w/wc)^2) equals 50 Ohm at 15.005 GHz, next to the 15 GHz sweep point
    capacitance = CAPACITANCE + 2 * ACROSS
    z0 = math.sqrt(INDUCTANCE / capacitance)
    corner = 2 / math.sqrt(INDUCTANCE * capacitance)
    matched = corner / (2 * math.pi) * math.sqrt(1 - (z0 / R0) ** 2)
    assert matched == pytest.approx(15.005e9, abs=1e6)
    assert abs(two_port(half_circuit(matched, capacitance, bench=False))[1]) < 1e-12

    # elsewhere the image impedance differs from the ports and the ladder reflects
    reflection = np.abs(mixed[:, 0, 0])
    assert reflection[index(15)] < 5e-4
    assert reflection[index(14.9)] > 2e-3 and reflection[index(15.1)] > 2e-3
    assert reflection[index(5)] > 0.05


def test_unequal_ladder_converts_modes(tmp_path):
    result, figures = run_bench(tmp_path, "sp", "ladder", CASES / "ladder_unequal.spice", LADDER_TABLE, "--vg", "0.6")
    assert result.returncode == 0, result.stderr
    single, mixed = bench_mixed_mode(tmp_path / "run")

    p_side = two_port(half_circuit(FREQUENCY, CAPACITANCE))
    n_side = two_port(half_circuit(FREQUENCY, UNEQUAL_CAPACITANCE))
    assert np.abs(single[:, 1, 0] - p_side[0]).max() < S_TOLERANCE
    assert np.abs(single[:, 3, 2] - n_side[0]).max() < S_TOLERANCE
    assert np.abs(single[:, 2, 0]).max() < S_TOLERANCE

    conversion = (p_side[0] - n_side[0]) / 2
    assert np.abs(mixed[:, 1, 0] - (p_side[0] + n_side[0]) / 2).max() < S_TOLERANCE
    assert np.abs(mixed[:, 0, 0] - (p_side[1] + n_side[1]) / 2).max() < S_TOLERANCE
    assert np.abs(mixed[:, 3, 0] - conversion).max() < S_TOLERANCE
    assert figures["conversion_db"] == pytest.approx(-db(conversion[band(0.1, 20)]).max(), abs=PRINTED_DB)
    assert figures["conversion_db"] < 30

    expected = bandwidth_ghz(lambda hz: (two_port(half_circuit(hz, CAPACITANCE))[0]
                                         + two_port(half_circuit(hz, UNEQUAL_CAPACITANCE))[0]) / 2)
    assert figures["bw_ghz"] == pytest.approx(expected, abs=BW_TOLERANCE_GHZ)


def unilateral_sdd21(frequency):
    # 10 mS into 50 Ohm, 200 fF, the feed and the output port behind its DC block
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    block = 1 / (1j * w * BLOCK)
    input_voltage = 2 * R0 / (2 * R0 + block)
    load = 1 / (1 / R0 + 1j * w * 200e-15 + 1 / (1j * w * FEED) + 1 / (R0 + block))
    return 10e-3 * input_voltage * load * R0 / (R0 + block)


def test_unilateral_stage_sets_the_direction(tmp_path):
    result, figures = run_bench(tmp_path, "sp", "unilateral", CASES / "sp_unilateral.spice",
                                CASES / "sp_unilateral.json", "--vg", "0.6")
    assert result.returncode == 0, result.stderr
    _, mixed = bench_mixed_mode(tmp_path / "run")
    assert np.abs(mixed[:, 1, 0] - unilateral_sdd21(FREQUENCY)).max() < S_TOLERANCE
    assert np.abs(mixed[:, 0, 1]).max() < S_TOLERANCE
    assert figures["gain_1g_db"] == pytest.approx(db(unilateral_sdd21(1e9)), abs=PRINTED_DB)
    assert figures["bw_ghz"] == pytest.approx(bandwidth_ghz(unilateral_sdd21), abs=BW_TOLERANCE_GHZ)
    assert figures["bw_ghz"] == pytest.approx(31.8, abs=0.2)


# BENCH RUNS

def test_bench_writes_k_lines_and_touchstone(tmp_path):
    result, figures = run_bench(tmp_path, "sp", "lcsection", COUPLINGS / "ladder.spice", COUPLINGS / "ladder.json",
                                "--vg", "0.6")
    assert result.returncode == 0, result.stderr
    deck = (tmp_path / "run" / "sp.sp").read_text()
    assert "K1 l.xdut.xa.l1 l.xdut.xb.l1 0.3\n" in deck and "K2 l.xdut.xc.l1 l.xdut.xd.l1 0.3\n" in deck
    assert re.search(r"^sp lin 600 1e\+08 6e\+10$", deck, re.MULTILINE)
    assert [line.split()[:2] for line in deck.splitlines() if line.startswith("cblk_")] == [
        ["cblk_inp", "port1"], ["cblk_outp", "port2"], ["cblk_inn", "port3"], ["cblk_outn", "port4"]]
    assert skrf.Network(str(tmp_path / "run" / "sp.s4p")).nports == 4
    assert set(figures) == {name for name, _, _ in sp.FIGURES}


def test_bench_on_extracted_section_with_kit(tmp_path):
    result, figures = run_bench(tmp_path, "sp", "lcsection", COUPLINGS / "lcsection_extracted.spice",
                                COUPLINGS / "lcsection.json", "--vg", "0.6", kit=True)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {name for name, _, _ in sp.FIGURES}
    assert -1.0 < figures["gain_1g_db"] < 0.0
    assert 0.0 < figures["rl_in_60g_db"] < figures["rl_in_15g_db"]
    assert 20.0 < figures["bw_ghz"] < 60.0


# REFUSALS

def test_bench_fails_when_ngspice_fails(tmp_path):
    result, figures = run_bench(tmp_path, "sp", "ladder", CASES / "sp_unreadable.spice", LADDER_TABLE, "--vg", "0.6")
    assert result.returncode != 0
    assert "sp bench: ngspice failed on sp.sp" in result.stderr
    assert not figures
    assert not (tmp_path / "run" / "sp.s4p").exists()


def test_bench_refuses_block_bias_without_vdd(tmp_path):
    result, figures = run_bench(tmp_path, "sp", "ladder", LADDER, LADDER_TABLE)
    assert result.returncode != 0
    assert "ladder has no VDD pin to bias its own line" in result.stderr
    assert not figures


def signoff_environment(monkeypatch, tmp_path, netlist):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(benchtools.header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_bench_fails_on_missing_s_vector(tmp_path, monkeypatch, capsys):
    # A deck with three ports has no S_4_4, so the sweep cannot be read.
    monkeypatch.setattr(sp, "PORTS", sp.PORTS[:3])
    signoff_environment(monkeypatch, tmp_path, LADDER)
    assert sp.main(["ladder", "--table", str(LADDER_TABLE), "--vg", "0.6"]) == 1
    output = capsys.readouterr()
    assert re.search(r"sp bench: ngspice failed on sp.sp \(Error: no such vector S_\d_4", output.err)
    assert output.out == ""


def test_bench_fails_when_bandwidth_beyond_extension(tmp_path):
    result, figures = run_bench(tmp_path, "sp", "flat", CASES / "sp_flat.spice", CASES / "sp_flat.json", "--vg", "0.6")
    assert result.returncode != 0
    assert "sp bench: |Sdd21| stays within 3 dB of its 1 GHz value up to 120 GHz" in result.stderr
    assert not figures
    assert (tmp_path / "run" / "sp_extension.data").exists()
    # the Touchstone file keeps the sweep to 60 GHz
    bench_mixed_mode(tmp_path / "run")


@pytest.mark.parametrize("change, message", [
    ("missing", "ngspice wrote no .*sp_extension.data"),
    ("row missing", "sp_extension.data does not hold the sweep of 600 points from 60.1 to 120 GHz"),
])
def test_bench_fails_on_a_bad_extension_file(tmp_path, monkeypatch, capsys, change, message):
    def simulate(deck_path, run_dir, *arguments):
        output = common.simulate(deck_path, run_dir, *arguments)
        data = run_dir / "sp_extension.data"
        if deck_path.name == "sp_extension.sp" and change == "missing":
            data.unlink()
        elif deck_path.name == "sp_extension.sp":
            data.write_text(garble(data.read_text(), change))
        return output

    monkeypatch.setattr(sp, "simulate", simulate)
    signoff_environment(monkeypatch, tmp_path, WIDE_LADDER)
    assert sp.main(["ladder", "--table", str(WIDE_LADDER_TABLE), "--vg", "0.6"]) == 1
    output = capsys.readouterr()
    assert re.search(f"sp bench: {message}", output.err)
    assert output.out == ""


# OPTIONS

@pytest.mark.parametrize("scale, k", [("0", "0"), ("-1", "-0.3"), ("0.5", "0.15")])
def test_scale_multiplies_every_k(tmp_path, scale, k):
    table = COUPLINGS / "ladder.json"
    result, figures = run_bench(tmp_path, "sp", "lcsection", COUPLINGS / "ladder.spice", table, "--vg", "0.6",
                                "--scale", scale)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {name for name, _, _ in sp.FIGURES}
    deck = (tmp_path / "run" / "sp.sp").read_text()
    written = [line.split() for line in deck.splitlines() if line.startswith("K")]
    assert len(written) == len(json.loads(table.read_text())["pairs"]) == 2
    assert [line[3] for line in written] == [k, k]


@pytest.mark.parametrize("scale, message", [("4", "k = 1.2 after scaling by 4"), ("one", "cannot parse --scale")])
def test_bad_scale_refused(tmp_path, scale, message):
    result, figures = run_bench(tmp_path, "sp", "lcsection", COUPLINGS / "ladder.spice", COUPLINGS / "ladder.json",
                                "--vg", "0.6", "--scale", scale)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


@pytest.mark.parametrize("arguments, supply", [((), "1.2"), (("--vddc", "on"), "1.2"), (("--vddc", "off"), "0")])
def test_vddc_source_in_both_decks(tmp_path, arguments, supply):
    result, _ = run_bench(tmp_path, "sp", "ladder", WIDE_LADDER, WIDE_LADDER_TABLE, "--vg", "0.6", *arguments)
    assert result.returncode == 0, result.stderr
    for name in ("sp.sp", "sp_extension.sp"):
        deck = (tmp_path / "run" / name).read_text().splitlines()
        assert [line for line in deck if line.startswith("vvddc")] == [f"vvddc vddc 0 dc {supply}"]


def test_unknown_vddc_refused(capsys):
    with pytest.raises(SystemExit) as refusal:
        sp.main(["ladder", "--vddc", "half"])
    assert refusal.value.code == 2
    assert "invalid choice: 'half'" in capsys.readouterr().err
