"""Unit-checked values for cell fields.

A field takes an SI number or a string with a SPICE suffix ("2u", "265p", "1.5k"),
optionally followed by its unit symbol ("2um", "265pF", "1.5kohm").
"""

import math
import re

GRID_M = 5e-9

SUFFIXES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "": 1.0,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}

UNITS = {
    "m": "m",
    "f": "F",
    "h": "H",
    "ohm": "ohm",
    "a": "A",
    "v": "V",
    "hz": "Hz",
    "s": "S",
    "sec": "s",
}

_NUMBER = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([A-Za-z\u03a9]*)\s*$")


class UnitError(ValueError):
    """A field's value is garbled, in the wrong unit or outside the kit's limits."""

    def __init__(self, field, value, reason, unit=None, limit=None):
        self.field = field
        self.fields = (field,)
        self.value = value
        self.reason = reason
        self.unit = unit
        self.limit = limit  # "minimum" or "maximum" where the value is out of range
        tail = hint(value, unit, limit == "maximum") if limit else ""
        super().__init__(f"{field} = {value!r}: {reason}{tail}")


def _split_tail(tail):
    """Splits 'umeg'-style tails into (suffix, unit) and returns every reading that is possible."""
    tail = tail.lower().replace("\u03c9", "ohm").replace("\u03a9", "ohm")
    readings = []
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if tail.startswith(suffix):
            rest = tail[len(suffix):]
            if rest == "" or rest in UNITS:
                readings.append((suffix, UNITS.get(rest)))
    return readings


def parse(field, value, unit):
    """Returns value in SI units as a float; unit is the symbol that the field expects."""
    if isinstance(value, bool):
        raise UnitError(field, value, "a number or a string with a SPICE suffix is needed")
    if isinstance(value, (int, float)):
        number = float(value)
    elif isinstance(value, str):
        match = _NUMBER.match(value)
        if not match:
            raise UnitError(field, value, "not a number with a SPICE suffix")
        readings = _split_tail(match.group(2))
        if not readings:
            raise UnitError(field, value, f"unknown suffix or unit {match.group(2)!r}")

        # "2m" is milli, "2mm" is milli-metre; prefer a reading whose unit agrees.
        fitting = [r for r in readings if r[1] in (None, unit)]
        if not fitting:
            found = readings[0][1]
            raise UnitError(field, value, f"unit {found} where {unit} is expected")
        suffix, _ = fitting[0]
        number = float(match.group(1)) * SUFFIXES[suffix]
    else:
        raise UnitError(field, value, f"{type(value).__name__} is not a number or a string")

    if not math.isfinite(number):
        raise UnitError(field, value, "not a finite number")
    return number


def snap(length_m):
    """Rounds a length to the 5 nm manufacturing grid, half-way values away from zero."""
    # round() alone goes to the even step and sees float noise, so half-way values went either way
    steps = round(length_m / GRID_M, 6)
    steps = math.copysign(math.floor(abs(steps) + 0.5), steps)
    return round(steps * GRID_M, 12)


def length(field, value, minimum=None, maximum=None):
    """A length in metres on the 5 nm grid, greater than zero and at least minimum."""
    number = parse(field, value, "m")
    metres = snap(number)
    if number <= 0:
        raise UnitError(field, value, "must be greater than zero")
    if metres <= 0:
        raise UnitError(field, value, f"rounds to zero on the {format_si(GRID_M)}m grid")
    _bounds(field, value, metres, minimum, maximum, "m")
    return metres


def quantity(field, value, unit, minimum=None, maximum=None, positive=True):
    """Any other quantity in SI units; positive refuses zero and negative values."""
    number = parse(field, value, unit)
    if positive and number <= 0:
        raise UnitError(field, value, "must be greater than zero")
    _bounds(field, value, number, minimum, maximum, unit)
    return number


def count(field, value, minimum=1, maximum=None):
    """A whole number, such as fingers or turns."""
    if isinstance(value, bool) or not isinstance(value, int):
        if isinstance(value, float) and value.is_integer():
            value = int(value)
        elif isinstance(value, str) and value.strip().isdecimal():
            value = int(value)
        else:
            raise UnitError(field, value, "a whole number is needed")
    if value < minimum or (maximum is not None and value > maximum):
        top = "" if maximum is None else f" and at most {maximum}"
        raise UnitError(field, value, f"must be at least {minimum}{top}")
    return value


def _bounds(field, value, number, minimum, maximum, unit):
    if minimum is not None and number < minimum * (1 - 1e-9):
        raise UnitError(field, value, f"below the kit's minimum of {format_si(minimum)}{unit}", unit, "minimum")
    if maximum is not None and number > maximum * (1 + 1e-9):
        raise UnitError(field, value, f"above the maximum of {format_si(maximum)}{unit}", unit, "maximum")


def hint(value, unit, above):
    """What a value out of range most likely meant, for the end of a refusal."""
    if above and unit == "m" and isinstance(value, (int, float)) and not isinstance(value, bool):
        return f"; a plain number is in metres, so write '{value:g}u' for micrometres"
    if isinstance(value, str):
        match = _NUMBER.match(value)
        if match and any(suffix == "m" for suffix, _ in _split_tail(match.group(2))) \
                and not match.group(2).lower().startswith("meg"):
            return "; in SPICE M and m are milli, and MEG is mega"
    return ""


def format_si(number):
    """Writes a number with a SPICE suffix, as ngspice and the kit's netlists read it."""
    if number == 0:
        return "0"
    for suffix, scale in (("T", 1e12), ("G", 1e9), ("Meg", 1e6), ("k", 1e3), ("", 1.0),
                          ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(number) >= scale * (1 - 1e-12):
            text = f"{number / scale:.6g}"
            return f"{text}{suffix}"
    return f"{number:.6g}"


def um(length_m):
    """Metres to micrometres, for layout code."""
    return length_m * 1e6
