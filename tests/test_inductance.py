import math

import numpy as np

import pytest
from scipy import integrate, special

from roblen import inductance

UM = 1e-6


# HAND VALUES
#
# Two straight filaments, l = 100 um long, d = 10 um apart, currents the same way.
# Grover's mutual inductance of equal parallel filaments:
#   M = 2e-7 * l * [asinh(l/d) - sqrt(1 + (d/l)^2) + d/l]
#     = 2e-7 * 100e-6 * [2.998228 - 1.004988 + 0.1] = 2e-11 * 2.093241 = 41.86 pH
# Grover's self inductance of each bar, w = 2 um, t = 3 um (TopMetal2):
#   L = 2e-7 * l * [ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)]
#     = 2e-11 * [ln(40) + 0.50049 + 0.016667] = 2e-11 * 4.206036 = 84.12 pH
# k = M / L = 41.86 / 84.12 = 0.4977
HAND_M = 41.86e-12
HAND_L = 84.12e-12
HAND_K = 0.4977

FIRST = [(0.0, 0.0), (0.0, 100 * UM)]
SECOND = [(10 * UM, 0.0), (10 * UM, 100 * UM)]


def test_bar_self_against_hand_value():
    assert inductance.bar_self(100 * UM, 2 * UM) == pytest.approx(HAND_L, rel=0.01, abs=0)


def test_mutual_of_parallel_conductors_against_hand_value():
    assert inductance.mutual(FIRST, SECOND) == pytest.approx(HAND_M, rel=0.01, abs=0)


def test_k_and_its_sign_against_hand_value():
    assert inductance.coupling(FIRST, SECOND, 2 * UM) == pytest.approx(HAND_K, rel=0.01, abs=0)
    assert inductance.coupling(FIRST, SECOND[::-1], 2 * UM) == pytest.approx(-HAND_K, rel=0.01, abs=0)
    assert inductance.coupling(FIRST[::-1], SECOND[::-1], 2 * UM) == pytest.approx(HAND_K, rel=0.01, abs=0)


def test_mutual_is_symmetric_for_unequal_offset_filaments():
    short = [(10 * UM, 30 * UM), (10 * UM, 50 * UM)]
    assert inductance.mutual(FIRST, short) == pytest.approx(inductance.mutual(short, FIRST), rel=1e-12, abs=0)
    assert 0 < inductance.mutual(FIRST, short) < inductance.mutual(FIRST, SECOND)


def test_collinear_filaments_against_closed_form():
    # collinear, lengths 3 and 2 with a gap of 1: 1e-7 [6 ln 6 - 4 ln 4 - 3 ln 3 + 1 ln 1]
    expected = 1e-7 * (6 * math.log(6) - 4 * math.log(4) - 3 * math.log(3))
    assert inductance.filament_mutual((0.0, 3.0), (4.0, 6.0), 0.0) == pytest.approx(expected, rel=1e-9, abs=0)
    assert inductance.filament_mutual((4.0, 6.0), (0.0, 3.0), 0.0) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("distance", [0.0, 10 * UM])
@pytest.mark.parametrize("first, second", [
    ((0.0, 100 * UM), (200 * UM, 200 * UM)),
    ((200 * UM, 200 * UM), (0.0, 100 * UM)),
    ((0.0, 100 * UM), (300 * UM, 200 * UM)),
    ((300 * UM, 200 * UM), (0.0, 100 * UM)),
])
def test_filament_without_length_is_refused(first, second, distance):
    with pytest.raises(inductance.PathError, match="increasing order"):
        inductance.filament_mutual(first, second, distance)


@pytest.mark.parametrize("first, second, distance", [
    ((0.0, math.nan), (0.0, 100 * UM), 10 * UM),
    ((0.0, 100 * UM), (math.nan, 100 * UM), 10 * UM),
    ((0.0, 100 * UM), (0.0, math.inf), 10 * UM),
    ((0.0, 100 * UM), (0.0, 100 * UM), math.nan),
])
def test_filament_with_a_garbled_number_is_refused(first, second, distance):
    with pytest.raises(inductance.PathError, match="finite"):
        inductance.filament_mutual(first, second, distance)


def test_perpendicular_segments_give_zero():
    across = [(20 * UM, 0.0), (120 * UM, 0.0)]
    assert inductance.mutual(FIRST, across) == 0.0


def test_diagonal_segments_pair_with_all_but_perpendicular_ones():
    diagonal = [(0.0, 0.0), (50 * UM, 50 * UM)]
    parallel = [(10 * UM, 0.0), (60 * UM, 50 * UM)]
    crossing = [(100 * UM, 0.0), (50 * UM, 50 * UM)]
    assert inductance.mutual(diagonal, parallel) > 0
    assert inductance.mutual(diagonal, crossing) == 0.0
    assert inductance.mutual(diagonal, FIRST) > 0
    assert inductance.mutual(diagonal, FIRST[::-1]) == pytest.approx(-inductance.mutual(diagonal, FIRST),
                                                                      rel=1e-12, abs=0)


def test_loop_is_less_than_its_unfolded_bar():
    # the return arm of a hairpin subtracts
    hairpin = [(0.0, 0.0), (0.0, 200 * UM), (60 * UM, 200 * UM), (60 * UM, 0.0)]
    straight = [(0.0, 0.0), (0.0, 460 * UM)]
    assert 0 < inductance.path_inductance(hairpin, 8 * UM) < inductance.path_inductance(straight, 8 * UM)


def test_collinear_points_are_joined():
    split = [(0.0, 0.0), (0.0, 40 * UM), (0.0, 100 * UM)]
    assert inductance.path_inductance(split, 2 * UM) == pytest.approx(
        inductance.path_inductance(FIRST, 2 * UM), rel=1e-12, abs=0)


@pytest.mark.parametrize("path", [
    [(0.0, 0.0)],
    [(0.0, 0.0), (0.0, 0.0)],
    [(0.0, 0.0), (30 * UM, 10 * UM)],
    [(0.0, 0.0), (0.0, 50 * UM), (0.0, 10 * UM)],
])
def test_garbled_paths_are_refused(path):
    with pytest.raises(inductance.PathError):
        inductance.path_inductance(path, 2 * UM)


@pytest.mark.parametrize("length, width", [(100 * UM, 0.0), (0.0, 2 * UM), (float("nan"), 2 * UM),
                                           (100 * UM, float("inf")), ("100u", 2 * UM)])
def test_bar_with_a_garbled_size_is_refused(length, width):
    with pytest.raises(inductance.PathError):
        inductance.bar_self(length, width)


# EXACT BAR
def test_bar_self_against_hoer_love():
    # Grover's bar within 0.3 % of the exact bar; "- ratio / 3" would move it by 0.8 %
    for length, width in ((100 * UM, 2 * UM), (300 * UM, 8 * UM)):
        assert inductance.bar_self(length, width) == pytest.approx(inductance.bar_exact(length, width),
                                                                   rel=0.003, abs=0)


def test_hoer_love_against_quadrature():
    # uniform current: the mean of the filament mutual over both cross-sections, by quadrature
    length, width, thickness = 100 * UM, 2 * UM, 3 * UM

    def filaments(distance):
        return 2e-7 * (length * math.asinh(length / distance) - math.hypot(length, distance) + distance)

    def weight(v, u):
        return 4 * (width - u) * (thickness - v) * filaments(math.hypot(u, v) + 1e-300)

    value, _ = integrate.dblquad(weight, 0, width, 0, thickness, epsrel=1e-10, epsabs=0)
    assert inductance.bar_exact(length, width, thickness) == pytest.approx(value / (width * thickness) ** 2,
                                                                           rel=1e-6, abs=0)


def test_bars_mutual_is_symmetric_and_meets_filaments_far_away():
    first = (0.0, 0.0, 0.0, 2 * UM, 3 * UM, 100 * UM)
    near = (5 * UM, 1 * UM, 20 * UM, 9 * UM, 4 * UM, 70 * UM)
    assert inductance.bars_mutual(first, near) == pytest.approx(inductance.bars_mutual(near, first), rel=1e-9, abs=0)

    # 200 um apart the bars act as filaments through their centres
    far = (200 * UM, 0.0, 0.0, 202 * UM, 3 * UM, 100 * UM)
    filaments = inductance.filament_mutual((0.0, 100 * UM), (0.0, 100 * UM), 200 * UM)
    assert inductance.bars_mutual(first, far) == pytest.approx(filaments, rel=1e-4, abs=0)


@pytest.mark.parametrize("bar", [
    (0.0, 0.0, 0.0, 0.0, 3 * UM, 100 * UM),
    (0.0, 0.0, 0.0, 2 * UM, 3 * UM),
    (0.0, 0.0, 100 * UM, 2 * UM, 3 * UM, 0.0),
])
def test_garbled_bars_are_refused(bar):
    with pytest.raises(inductance.PathError):
        inductance.bars_mutual(bar, bar)


# INCLINED FILAMENTS
#
# Two equal filaments of length l meeting at a point at 45 degrees, Grover:
#   M = (mu0 / pi) l cos(theta) atanh(l / (l + R)),  R = 2 l sin(theta / 2)
#     = 4e-7 * 100e-6 * 0.707107 * atanh(1 / 1.765367) = 28.284e-12 * 0.642287 = 18.167 pH
HAND_45 = 18.167e-12


def grover_equal_filaments(length, angle):
    far_ends = 2 * length * math.sin(angle / 2)
    return 4e-7 * length * math.cos(angle) * math.atanh(length / (length + far_ends))


def test_45_degree_filaments_against_grover():
    angle = math.radians(45)
    assert grover_equal_filaments(100 * UM, angle) == pytest.approx(HAND_45, rel=1e-4, abs=0)
    first = inductance.segments([(0.0, 0.0), (100 * UM, 0.0)])[0]
    second = inductance.segments([(0.0, 0.0), (100 * UM * math.cos(angle), 100 * UM * math.sin(angle))])[0]
    assert inductance.segment_mutual(first, second) == pytest.approx(HAND_45, rel=0.003, abs=0)
    assert inductance.segment_mutual(second, first) == pytest.approx(HAND_45, rel=0.003, abs=0)


def test_135_degree_filaments_are_negative():
    # the second filament turned back: cos(135) < 0
    first = inductance.segments([(0.0, 0.0), (100 * UM, 0.0)])[0]
    second = inductance.segments([(0.0, 0.0), (-70 * UM, 70 * UM)])[0]
    angle = math.radians(135)
    expected = grover_equal_filaments(70 * UM * math.sqrt(2), angle)
    assert expected < 0
    # unequal lengths, so check against the Neumann integral instead
    assert inductance.segment_mutual(first, second) == pytest.approx(neumann(first, second), rel=1e-6, abs=0)


def neumann(first, second):
    """M = 1e-7 cos(theta) double integral of ds dt / r, by quadrature."""
    (ax, ay), _, (ux, uy), length_a = first
    (bx, by), _, (vx, vy), length_b = second

    def inverse(t, s):
        return 1 / math.hypot(ax + s * ux - bx - t * vx, ay + s * uy - by - t * vy)

    value, _ = integrate.dblquad(inverse, 0, length_a, 0, length_b, epsrel=1e-10, epsabs=0)
    return 1e-7 * (ux * vx + uy * vy) * value


@pytest.mark.parametrize("start, end", [
    ((30 * UM, 20 * UM), (80 * UM, 70 * UM)),
    ((80 * UM, 70 * UM), (30 * UM, 20 * UM)),
    ((-40 * UM, 60 * UM), (10 * UM, 10 * UM)),
    ((150 * UM, -30 * UM), (120 * UM, -60 * UM)),
])
def test_45_degree_segments_against_neumann_integral(start, end):
    first = inductance.segments([(0.0, 0.0), (100 * UM, 0.0)])[0]
    second = inductance.segments([start, end])[0]
    expected = neumann(first, second)
    assert inductance.segment_mutual(first, second) == pytest.approx(expected, rel=1e-6, abs=0)
    assert inductance.segment_mutual(second, first) == pytest.approx(expected, rel=1e-6, abs=0)


def test_parallel_diagonals_against_hand_value():
    # 45-degree filaments 100 um long whose lines are 10 um apart, offset along their length by 0:
    # the same value as the straight pair of the hand calculation above
    diagonal = [(0.0, 0.0), (100 * UM / math.sqrt(2), 100 * UM / math.sqrt(2))]
    shift = 10 * UM / math.sqrt(2)
    beside = [(x + shift, y - shift) for x, y in diagonal]
    assert inductance.mutual(diagonal, beside) == pytest.approx(HAND_M, rel=0.003, abs=0)
    mirrored = [(-x, y) for x, y in diagonal]
    beside = [(x - shift, y - shift) for x, y in mirrored]
    assert inductance.mutual(mirrored, beside) == pytest.approx(HAND_M, rel=0.003, abs=0)


def test_octagon_holds_its_45_degree_terms():
    # a closed octagonal centreline, 100 um across the flats
    size, corner = 100 * UM, 100 * UM * (1 - 1 / math.sqrt(2))
    octagon = [(corner, 0.0), (size - corner, 0.0), (size, corner), (size, size - corner),
               (size - corner, size), (corner, size), (0.0, size - corner), (0.0, corner), (corner, 0.0)]
    pieces = inductance.segments(octagon)
    inclined = sum(2 * inductance.segment_mutual(first, second)
                   for index, first in enumerate(pieces) for second in pieces[index + 1:]
                   if 1e-9 < abs(first[2][0] * second[2][0] + first[2][1] * second[2][1]) < 1 - 1e-9)
    total = inductance.path_inductance(octagon, 8 * UM)
    assert inclined > 0.15 * total
    # Mohan's two expressions for one turn, 108 um outside and 92 um inside the flats
    assert total == pytest.approx(inductance.wheeler("octagon", 1, 108 * UM, 92 * UM), rel=0.1, abs=0)

    # a circular loop of the same area, R = 51.351 um, mu0 R (ln(8 R / GMD) - 2) with
    # GMD = 0.2235 (w + t) = 2.4585 um: 6.4529e-11 * (ln(167.10) - 2) = 201.24 pH
    radius = math.sqrt(2 * (1 + math.sqrt(2)) * (size * math.tan(math.pi / 8)) ** 2 / math.pi)
    circle = inductance.MU0 * radius * (math.log(8 * radius / (0.2235 * 11 * UM)) - 2)
    assert circle == pytest.approx(201.24e-12, rel=1e-4, abs=0)
    assert total == pytest.approx(circle, rel=0.05, abs=0)


# MOHAN
#
# One octagonal turn, 116 um outside and 100 um inside the flats:
#   d_avg = 108 um, rho = 16 / 216 = 0.074074
#   Wheeler:       2.25 * 4 pi e-7 * 108e-6 / (1 + 3.55 * 0.074074) = 3.0536e-10 / 1.262963 = 241.78 pH
#   current sheet: 4 pi e-7 * 108e-6 * 1.07 / 2 * (ln(2.29 / 0.074074) + 0.19 * 0.074074^2)
#                  = 7.26085e-11 * 3.43228 = 249.21 pH
def test_mohan_expressions_against_hand_values():
    assert inductance.wheeler("octagon", 1, 116 * UM, 100 * UM) == pytest.approx(241.78e-12, rel=1e-4, abs=0)
    assert inductance.current_sheet("octagon", 1, 116 * UM, 100 * UM) == pytest.approx(249.21e-12, rel=1e-4, abs=0)
    assert inductance.wheeler("octagon", 2, 116 * UM, 100 * UM) == pytest.approx(4 * 241.78e-12, rel=1e-4, abs=0)


@pytest.mark.parametrize("arguments", [
    ("nonagon", 1, 116 * UM, 100 * UM),
    ("octagon", 0, 116 * UM, 100 * UM),
    ("octagon", True, 116 * UM, 100 * UM),
    ("octagon", 1, 100 * UM, 100 * UM),
    ("octagon", 1, 100 * UM, -1 * UM),
    ("octagon", 1, 0.0, 0.0),
    ("octagon", 1, "116u", 100 * UM),
])
def test_mohan_refuses_bad_spirals(arguments):
    for expression in (inductance.wheeler, inductance.current_sheet):
        with pytest.raises(inductance.PathError):
            expression(*arguments)


# RESISTANCE
#
# 600 um by 8 um of TopMetal2: 0.011 * 75 = 0.825 Ohm at 27 C, and at 125 C
# 0.825 * (1 + 0.0038 * 98) = 1.1322 Ohm
def test_dc_resistance_against_hand_values():
    assert inductance.dc_resistance(600 * UM, 8 * UM) == pytest.approx(0.825, rel=1e-9, abs=0)
    assert inductance.dc_resistance(600 * UM, 8 * UM, temperature=125) == pytest.approx(1.1322, rel=1e-4, abs=0)
    assert inductance.dc_resistance(600 * UM, 8 * UM, rsh=0.0145) == pytest.approx(1.0875, rel=1e-9, abs=0)
    assert inductance.dc_resistance(600 * UM, 8 * UM, "TopMetal1") == pytest.approx(1.35, rel=1e-9, abs=0)


@pytest.mark.parametrize("arguments", [
    dict(length=0.0, width=8 * UM),
    dict(length=600 * UM, width=-8 * UM),
    dict(length=600 * UM, width=8 * UM, metal="nokit"),
    dict(length=600 * UM, width=8 * UM, rsh=0.0),
    dict(length=600 * UM, width=8 * UM, temperature=-273.15),
    dict(length=600 * UM, width=8 * UM, temperature="hot"),
])
def test_dc_resistance_refuses_bad_input(arguments):
    with pytest.raises(inductance.PathError):
        inductance.dc_resistance(**arguments)


def test_temperature_limits():
    # the linear coefficient reaches zero at 27 - 1 / 0.0038 = -236.16 C
    assert inductance.dc_resistance(600 * UM, 8 * UM, temperature=-236.0) > 0
    with pytest.raises(inductance.PathError, match="would not be positive"):
        inductance.dc_resistance(600 * UM, 8 * UM, temperature=-236.2)
    assert inductance.dc_resistance(600 * UM, 8 * UM, temperature=999.0) > 0
    with pytest.raises(inductance.PathError, match="a temperature in C"):
        inductance.dc_resistance(600 * UM, 8 * UM, temperature=1000.0)


def test_round_wire_against_bessel_solution():
    # square cells inside a 5 um radius; the exact skin effect of a round wire, Re[(ka/2) J0(ka) / J1(ka)]
    radius, resistivity, count = 5 * UM, 3.3e-8, 30
    pitch = 2 * radius / count
    centres = (np.arange(count) + 0.5) * pitch - radius
    cells = [(x - pitch / 2, y - pitch / 2, x + pitch / 2, y + pitch / 2)
             for x in centres for y in centres if x * x + y * y <= radius * radius]
    area = len(cells) * pitch * pitch
    equal = math.sqrt(area / math.pi)
    for frequency in (5e9, 20e9):
        wave = (1 - 1j) / inductance.skin_depth(resistivity, frequency)
        exact = ((wave * equal / 2) * special.jv(0, wave * equal) / special.jv(1, wave * equal)).real
        ratio = inductance.section_impedance(cells, resistivity, frequency).real * area / resistivity
        assert ratio == pytest.approx(exact, rel=0.02, abs=0)
        assert exact > 2


def test_strip_resistance_of_8_by_3_um_at_20_ghz():
    # uniform shell 1.91 times DC, the solve with crowding to the edges 2.34 times
    direct = inductance.dc_resistance(600 * UM, 8 * UM)
    assert inductance.shell_resistance(20e9, 600 * UM, 8 * UM) / direct == pytest.approx(1.91, abs=0.01)
    assert inductance.strip_resistance(20e9, 600 * UM, 8 * UM) / direct == pytest.approx(2.34, abs=0.02)
    assert inductance.strip_resistance(1e6, 600 * UM, 8 * UM) == pytest.approx(direct, rel=1e-3, abs=0)


def test_strip_resistance_follows_the_corner():
    # the resistivity scales every resistance and the frequency scale alike
    tt = inductance.strip_resistance(10e9, 600 * UM, 8 * UM)
    assert inductance.strip_resistance(20e9, 600 * UM, 8 * UM, rsh=0.022) == pytest.approx(2 * tt, rel=1e-6, abs=0)
    hot = inductance.strip_resistance(20e9, 600 * UM, 8 * UM, temperature=125)
    assert inductance.dc_resistance(600 * UM, 8 * UM, temperature=125) < hot
    assert hot < inductance.strip_resistance(20e9, 600 * UM, 8 * UM) * 1.3722


def test_internal_inductance_falls_with_frequency():
    low = inductance.internal_inductance_drop(1e9, 600 * UM, 8 * UM)
    high = inductance.internal_inductance_drop(60e9, 600 * UM, 8 * UM)
    assert 0 < low < high < 0.1 * inductance.bar_self(600 * UM, 8 * UM)


@pytest.mark.parametrize("frequency", [0.0, -1e9, "20g", float("nan")])
def test_strip_resistance_refuses_bad_frequency(frequency):
    with pytest.raises(inductance.PathError):
        inductance.strip_resistance(frequency, 600 * UM, 8 * UM)


@pytest.mark.parametrize("cells", [[], [(0.0, 0.0, 1.0)], [(0.0, 0.0, 0.0, 1.0)], [(1.0, 0.0, 0.0, 1.0)]])
def test_section_refuses_garbled_cells(cells):
    with pytest.raises(inductance.PathError):
        inductance.section_impedance(cells, 3.3e-8, 1e9)


def test_end_a_hair_off_the_crossing_stays_finite():
    # rounding leaves a shared corner 1e-17 m off the crossing; the plain form takes log(0) there
    cosine = math.sqrt(0.5)
    exact = inductance.inclined_mutual((-100 * UM, 0.0), (-100 * UM, 0.0), cosine)
    near = pytest.approx(exact, rel=1e-9, abs=0)
    assert inductance.inclined_mutual((-100 * UM, 1e-17), (-100 * UM, 0.0), cosine) == near
    assert inductance.inclined_mutual((-100 * UM, 0.0), (-100 * UM, 1e-17), cosine) == near


@pytest.mark.parametrize("first, second, cosine", [
    ((0.0, 1e-4), (0.0, 1e-4), 1.0),
    ((0.0, 1e-4), (0.0, 1e-4), -1.0),
    ((1e-4, 0.0), (0.0, 1e-4), 0.5),
    ((0.0, 1e-4), (1e-4, 1e-4), 0.5),
])
def test_inclined_filaments_refuse_parallel_lines_and_reversed_ends(first, second, cosine):
    with pytest.raises(inductance.PathError):
        inductance.inclined_mutual(first, second, cosine)
