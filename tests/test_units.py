import math

import pytest

from roblen import units
from roblen.units import UnitError


# SUFFIXES
@pytest.mark.parametrize("text, expected", [
    ("1t", 1e12), ("1T", 1e12), ("1g", 1e9), ("1meg", 1e6), ("1MEG", 1e6), ("1Meg", 1e6),
    ("1.5k", 1.5e3), ("1", 1.0), ("2m", 2e-3), ("2M", 2e-3), ("2u", 2e-6), ("3n", 3e-9),
    ("265p", 265e-12), ("4f", 4e-15), ("5a", 5e-18), ("1e-6", 1e-6), ("-2u", -2e-6), (".5u", 0.5e-6),
    (" 2u ", 2e-6),
])
def test_every_suffix(text, expected):
    assert units.parse("x", text, "F") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text, unit, expected", [
    ("2um", "m", 2e-6), ("265pF", "F", 265e-12), ("1.5kohm", "ohm", 1.5e3), ("1.5k\u03a9", "ohm", 1.5e3),
    ("2nH", "H", 2e-9), ("10GHz", "Hz", 10e9), ("1mA", "A", 1e-3), ("1.2V", "V", 1.2), ("3S", "S", 3.0),
    ("1megohm", "ohm", 1e6),
])
def test_suffix_with_unit(text, unit, expected):
    assert units.parse("x", text, unit) == pytest.approx(expected, rel=1e-12)


def test_m_alone_is_milli_and_mm_is_millimetre():
    assert units.parse("x", "2m", "m") == pytest.approx(2e-3)
    assert units.parse("x", "2mm", "m") == pytest.approx(2e-3)
    assert units.parse("x", "2meg", "m") == pytest.approx(2e6)


def test_numbers_pass_through():
    assert units.parse("x", 2e-6, "m") == 2e-6
    assert units.parse("x", 3, "m") == 3.0


# WRONG UNIT
@pytest.mark.parametrize("field, text, unit", [
    ("length", "265pF", "m"), ("cap", "2um", "F"), ("res", "1kH", "ohm"), ("length", "1.5kohm", "m"),
])
def test_wrong_unit_names_field_and_value(field, text, unit):
    with pytest.raises(UnitError, match=rf"^{field} = '{text}': unit \w+ where {unit} is expected"):
        units.parse(field, text, unit)


# GARBLED
@pytest.mark.parametrize("value", ["ten", "", "  ", "2..5u", "2u5", "nan", "inf", "-inf", "2x", "2 u m",
                                   "u", "1e", None, [2e-6], True, False, float("nan"), float("inf")])
def test_garbled_value_names_field(value):
    with pytest.raises(UnitError, match=r"^width = ") as caught:
        units.parse("width", value, "m")
    assert caught.value.field == "width"
    assert repr(value) in str(caught.value)


# LENGTH AND GRID
@pytest.mark.parametrize("text, expected", [
    ("2.0012u", 2.0e-6), ("2.0026u", 2.005e-6), ("2u", 2e-6), ("0.13u", 0.13e-6), ("1.0249u", 1.025e-6),
])
def test_length_snaps_to_grid(text, expected):
    assert units.length("l", text) == pytest.approx(expected, abs=1e-15)


# Half-way values go to the next grid step away from zero, whatever float noise the quotient carries.
@pytest.mark.parametrize("text, expected", [
    ("2.0025u", 2.005e-6), ("2.0075u", 2.010e-6), ("2.0125u", 2.015e-6),
    ("0.1275u", 0.130e-6), ("0.1325u", 0.135e-6),
])
def test_half_way_rounds_away_from_zero(text, expected):
    assert units.length("l", text) == pytest.approx(expected, abs=1e-15)


def test_negative_half_way_rounds_away_from_zero():
    assert units.snap(-2.0025e-6) == pytest.approx(-2.005e-6, abs=1e-15)


def test_snapped_lengths_are_on_grid():
    for text in ("2.0012u", "2.0026u", "2.0025u", "0.1275u", "123.4567u"):
        steps = units.length("l", text) / units.GRID_M
        assert steps == pytest.approx(round(steps), abs=1e-6)


def test_length_minimum_after_snapping():
    with pytest.raises(UnitError, match=r"^l = '0.125u': below the kit's minimum of 130n"):
        units.length("l", "0.125u", minimum=0.13e-6)
    with pytest.raises(UnitError, match="^l = '0.1274u'"):
        units.length("l", "0.1274u", minimum=0.13e-6)
    assert units.length("l", "0.13u", minimum=0.13e-6) == pytest.approx(0.13e-6)
    assert units.length("l", "0.1275u", minimum=0.13e-6) == pytest.approx(0.13e-6)


def test_length_maximum_just_past():
    assert units.length("l", "10u", maximum=10e-6) == pytest.approx(10e-6)
    with pytest.raises(UnitError, match=r"^l = '10.005u': above the maximum"):
        units.length("l", "10.005u", maximum=10e-6)


def test_length_refuses_other_units():
    with pytest.raises(UnitError, match="^l = '1pF'"):
        units.length("l", "1pF")


# QUANTITY
@pytest.mark.parametrize("value", [0, "0", "0p", -1e-12, "-1p"])
def test_quantity_refuses_zero_and_negative(value):
    with pytest.raises(UnitError, match="^c = .*greater than zero"):
        units.quantity("c", value, "F")


def test_quantity_just_above_zero():
    assert units.quantity("c", "1a", "F") == pytest.approx(1e-18)
    assert units.quantity("c", 1e-30, "F") == 1e-30


def test_quantity_zero_allowed_when_not_positive():
    assert units.quantity("v", 0, "V", positive=False) == 0.0
    assert units.quantity("v", "-1.2V", "V", positive=False) == pytest.approx(-1.2)


def test_quantity_bounds_just_past():
    assert units.quantity("c", "1p", "F", minimum=1e-12, maximum=2e-12) == pytest.approx(1e-12)
    assert units.quantity("c", "2pF", "F", minimum=1e-12, maximum=2e-12) == pytest.approx(2e-12)
    with pytest.raises(UnitError, match=r"^c = '0.999p': below"):
        units.quantity("c", "0.999p", "F", minimum=1e-12, maximum=2e-12)
    with pytest.raises(UnitError, match=r"^c = '2.001p': above"):
        units.quantity("c", "2.001p", "F", minimum=1e-12, maximum=2e-12)


# COUNT
@pytest.mark.parametrize("value, expected", [(4, 4), ("4", 4), (" 4 ", 4), (4.0, 4), (1, 1)])
def test_count_accepts_whole_numbers(value, expected):
    result = units.count("fingers", value)
    assert result == expected and type(result) is int


# A float that is whole counts, but a string must be digits only, so "4.0" is refused.
@pytest.mark.parametrize("value", [0, -1, 2.5, "4.0", "2.5", "four", "", "-4", "\u00b2", True, False,
                                   None, [4], float("nan"), float("inf")])
def test_count_refuses(value):
    with pytest.raises(UnitError, match="^fingers = "):
        units.count("fingers", value)


def test_count_bounds_just_past():
    assert units.count("legs", 4, minimum=4, maximum=8) == 4
    assert units.count("legs", 8, minimum=4, maximum=8) == 8
    with pytest.raises(UnitError, match="^legs = 3: must be at least 4 and at most 8"):
        units.count("legs", 3, minimum=4, maximum=8)
    with pytest.raises(UnitError, match="^legs = 9: must be at least 4 and at most 8"):
        units.count("legs", 9, minimum=4, maximum=8)


# FORMAT
@pytest.mark.parametrize("number", [
    0.0, 1.0, 1.5e12, 2.5e9, 1e6, 3.3e6, 1.5e3, 999.0, 0.5, 2e-3, 2e-6, 0.13e-6, 265e-12, 4.7e-15,
    3e-18, -2e-6, -1.5e3, 123456.0, 1.23456e-9, math.pi * 1e-12,
])
def test_format_si_round_trip(number):
    text = units.format_si(number)
    assert units.parse("x", text, "F") == pytest.approx(number, rel=1e-6, abs=1e-30)


@pytest.mark.parametrize("number, text", [(1e6, "1Meg"), (265e-12, "265p"), (1.5e3, "1.5k"), (0, "0"),
                                          (2e-3, "2m"), (0.5, "500m")])
def test_format_si_text(number, text):
    assert units.format_si(number) == text


# SIGN AND GRID
@pytest.mark.parametrize("value", [0, "0u", "-300u", -1e-6])
def test_length_refuses_zero_and_negative(value):
    with pytest.raises(UnitError, match="must be greater than zero"):
        units.length("l", value)


def test_length_that_rounds_to_zero_is_refused():
    assert units.length("l", "2.5n") == pytest.approx(5e-9)
    with pytest.raises(UnitError, match="^l = '2.4n': rounds to zero on the 5nm grid"):
        units.length("l", "2.4n")


# TOLERANCE EDGES
def test_bounds_hold_their_tolerance_edge():
    # a value that sits exactly on the tolerance is inside it, at both ends
    assert units.quantity("c", 2e-12 * (1 + 1e-9), "F", maximum=2e-12) == 2e-12 * (1 + 1e-9)
    assert units.quantity("c", 1e-12 * (1 - 1e-9), "F", minimum=1e-12) == 1e-12 * (1 - 1e-9)
    with pytest.raises(UnitError, match="above"):
        units.quantity("c", 2e-12 * (1 + 3e-9), "F", maximum=2e-12)
    with pytest.raises(UnitError, match="below"):
        units.quantity("c", 1e-12 * (1 - 3e-9), "F", minimum=1e-12)


# HINTS
def test_plain_number_past_a_length_maximum_shows_the_suffix():
    with pytest.raises(UnitError) as error:
        units.length("w", 10, maximum=10e-6)
    assert str(error.value) == ("w = 10: above the maximum of 10um; a plain number is in metres, "
                                "so write '10u' for micrometres")
    assert error.value.reason == "above the maximum of 10um" and error.value.limit == "maximum"


def test_plain_number_below_a_minimum_gets_no_suffix_hint():
    with pytest.raises(UnitError) as error:
        units.length("l", 1e-7, minimum=0.13e-6)
    assert "plain number" not in str(error.value) and error.value.limit == "minimum"


@pytest.mark.parametrize("value, limits", [("1M", {"minimum": 1.0}), ("5m", {"minimum": 1.0}),
                                           ("200Mohm", {"maximum": 0.1})])
def test_milli_out_of_range_says_meg_is_mega(value, limits):
    with pytest.raises(UnitError, match="in SPICE M and m are milli, and MEG is mega$"):
        units.quantity("r", value, "ohm", **limits)


@pytest.mark.parametrize("value, limits", [("1MEG", {"maximum": 1e5}), ("1k", {"maximum": 100.0}),
                                           (0.5, {"minimum": 1.0})])
def test_other_values_out_of_range_get_no_milli_note(value, limits):
    with pytest.raises(UnitError) as error:
        units.quantity("r", value, "ohm", **limits)
    assert "milli" not in str(error.value)


def test_garbled_value_carries_no_limit():
    with pytest.raises(UnitError) as error:
        units.quantity("r", "1Mx", "ohm", minimum=1.0)
    assert error.value.limit is None and "milli" not in str(error.value)
