import math

import pytest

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
    assert inductance.bar_self(100 * UM, 2 * UM) == pytest.approx(HAND_L, rel=0.01)


def test_mutual_of_parallel_conductors_against_hand_value():
    assert inductance.mutual(FIRST, SECOND) == pytest.approx(HAND_M, rel=0.01)


def test_k_and_its_sign_against_hand_value():
    assert inductance.coupling(FIRST, SECOND, 2 * UM) == pytest.approx(HAND_K, rel=0.01)
    assert inductance.coupling(FIRST, SECOND[::-1], 2 * UM) == pytest.approx(-HAND_K, rel=0.01)
    assert inductance.coupling(FIRST[::-1], SECOND[::-1], 2 * UM) == pytest.approx(HAND_K, rel=0.01)


def test_mutual_is_symmetric_for_unequal_offset_filaments():
    short = [(10 * UM, 30 * UM), (10 * UM, 50 * UM)]
    assert inductance.mutual(FIRST, short) == pytest.approx(inductance.mutual(short, FIRST), rel=1e-12)
    assert 0 < inductance.mutual(FIRST, short) < inductance.mutual(FIRST, SECOND)


def test_collinear_filaments_against_closed_form():
    # collinear, lengths 3 and 2 with a gap of 1: 1e-7 [6 ln 6 - 4 ln 4 - 3 ln 3 + 1 ln 1]
    expected = 1e-7 * (6 * math.log(6) - 4 * math.log(4) - 3 * math.log(3))
    assert inductance.filament_mutual((0.0, 3.0), (4.0, 6.0), 0.0) == pytest.approx(expected, rel=1e-9)
    assert inductance.filament_mutual((4.0, 6.0), (0.0, 3.0), 0.0) == pytest.approx(expected, rel=1e-9)


def test_perpendicular_segments_give_zero():
    across = [(20 * UM, 0.0), (120 * UM, 0.0)]
    assert inductance.mutual(FIRST, across) == 0.0


def test_diagonal_segments_pair_only_with_parallel_diagonals():
    diagonal = [(0.0, 0.0), (50 * UM, 50 * UM)]
    parallel = [(10 * UM, 0.0), (60 * UM, 50 * UM)]
    crossing = [(100 * UM, 0.0), (50 * UM, 50 * UM)]
    assert inductance.mutual(diagonal, parallel) > 0
    assert inductance.mutual(diagonal, crossing) == 0.0
    assert inductance.mutual(diagonal, FIRST) == 0.0


def test_loop_is_less_than_its_unfolded_bar():
    # the return arm of a hairpin subtracts
    hairpin = [(0.0, 0.0), (0.0, 200 * UM), (60 * UM, 200 * UM), (60 * UM, 0.0)]
    straight = [(0.0, 0.0), (0.0, 460 * UM)]
    assert 0 < inductance.path_inductance(hairpin, 8 * UM) < inductance.path_inductance(straight, 8 * UM)


def test_collinear_points_are_joined():
    split = [(0.0, 0.0), (0.0, 40 * UM), (0.0, 100 * UM)]
    assert inductance.path_inductance(split, 2 * UM) == pytest.approx(
        inductance.path_inductance(FIRST, 2 * UM), rel=1e-12)


@pytest.mark.parametrize("path", [
    [(0.0, 0.0)],
    [(0.0, 0.0), (0.0, 0.0)],
    [(0.0, 0.0), (30 * UM, 10 * UM)],
    [(0.0, 0.0), (0.0, 50 * UM), (0.0, 10 * UM)],
])
def test_garbled_paths_are_refused(path):
    with pytest.raises(inductance.PathError):
        inductance.path_inductance(path, 2 * UM)


def test_bar_with_no_width_is_refused():
    with pytest.raises(inductance.PathError):
        inductance.bar_self(100 * UM, 0.0)
