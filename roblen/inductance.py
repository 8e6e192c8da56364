"""Inductance and resistance of drawn windings, in SI units (metres, henry, ohm).

A path is a list of centreline points (x, y) from the winding's first lead to its second, so
its order is the direction of current. Its segments are Manhattan or at 45 degrees.
"""

import math

import numpy as np

from . import kit

MU0 = 4e-7 * math.pi
MU0_OVER_4PI = 1e-7

# metal thickness, Process Specification, section 2.16
THICKNESS = {"TopMetal2": 3e-6, "TopMetal1": 2e-6}
THICKNESS_TM2 = THICKNESS["TopMetal2"]
SHEET = {"TopMetal2": kit.RSH_TM2, "TopMetal1": kit.RSH_TM1}
TEMPCO = {"TopMetal2": kit.TC_TM2, "TopMetal1": kit.TC_TM1}
TNOM = 27.0

_PARALLEL = 1e-9


# Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", tables 1 and 2
WHEELER = {"square": (2.34, 2.75), "hexagon": (2.33, 3.82), "octagon": (2.25, 3.55)}
CURRENT_SHEET = {"square": (1.27, 2.07, 0.18, 0.13), "hexagon": (1.09, 2.23, 0.00, 0.17),
                 "octagon": (1.07, 2.29, 0.00, 0.19), "circle": (1.00, 2.46, 0.00, 0.20)}

# cross-section cells of the strip solve, across the width and the thickness
STRIP_CELLS = (32, 12)


class PathError(ValueError):
    """A path with no length or a segment off the 45-degree grid, or a size, metal or frequency out of range."""


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                or value <= 0:
            raise PathError(f"{name} = {value!r}: a positive number")


# STRAIGHT BARS
def bar_self(length, width, thickness=THICKNESS_TM2):
    """Grover's self inductance of a straight bar of rectangular section."""
    _positive(length=length, width=width, thickness=thickness)
    ratio = (width + thickness) / length
    return 2 * MU0_OVER_4PI * length * (math.log(2 / ratio) + 0.50049 + ratio / 3)


def _hoer_love_term(x, y, z):
    """The function of Hoer and Love's equation (14), zero where its limits are zero."""
    x, y, z = (np.asarray(value, dtype=float) for value in (x, y, z))
    x2, y2, z2 = x * x, y * y, z * z
    r = np.sqrt(x2 + y2 + z2)
    total = (x2 * x2 + y2 * y2 + z2 * z2 - 3 * (x2 * y2 + y2 * z2 + x2 * z2)) * r / 60

    with np.errstate(divide="ignore", invalid="ignore"):
        for a, b, c, a2, b2, c2 in ((x, y, z, x2, y2, z2), (y, x, z, y2, x2, z2), (z, x, y, z2, x2, y2)):
            across = np.sqrt(b2 + c2)
            # a + r cancels where a is negative
            log = np.where(a >= 0, np.log((a + r) / across), np.log(across / (r - a)))
            part = (b2 * c2 / 4 - b2 * b2 / 24 - c2 * c2 / 24) * a * log
            total = total + np.where((across > 0) & (a != 0), part, 0)
        product = x * y * z
        nonzero = product != 0
        for a, b, c in ((x, y, z), (x, z, y), (y, z, x)):
            # a b c^3 / 6 atan(a b / (c r))
            part = a * b * c ** 3 / 6 * np.arctan(a * b / (c * r))
            total = total - np.where(nonzero, part, 0)
    return total


def bars_mutual(first, second):
    """Mutual inductance of two parallel bars that carry uniform current along z (Hoer and Love).

    Each bar is (x0, y0, z0, x1, y1, z1) with x0 < x1, y0 < y1 and z0 < z1. Arrays of bars give
    an array of results. A bar with itself gives its self inductance.
    """
    a = np.asarray(first, dtype=float)
    b = np.asarray(second, dtype=float)
    if a.shape[-1] != 6 or b.shape[-1] != 6:
        raise PathError("a bar is (x0, y0, z0, x1, y1, z1)")
    size_a = a[..., 3:] - a[..., :3]
    size_b = b[..., 3:] - b[..., :3]
    if not (np.all(size_a > 0) and np.all(size_b > 0)):
        raise PathError("a bar needs positive sizes along x, y and z")

    total = np.zeros(np.broadcast(a[..., 0], b[..., 0]).shape, dtype=float)
    corners = []
    for axis in range(3):
        start = b[..., axis] - a[..., axis]
        corners.append((start - size_a[..., axis], start + size_b[..., axis] - size_a[..., axis],
                        start + size_b[..., axis], start))
    for i, q in enumerate(corners[0]):
        for j, r in enumerate(corners[1]):
            for k, s in enumerate(corners[2]):
                sign = -1 if (i + j + k) % 2 else 1
                total = total + sign * _hoer_love_term(q, r, s)
    scale = np.prod(size_a[..., :2], axis=-1) * np.prod(size_b[..., :2], axis=-1)
    result = MU0_OVER_4PI * np.asarray(total / scale, dtype=float)
    return float(result) if result.ndim == 0 else result


def bar_exact(length, width, thickness=THICKNESS_TM2):
    """Self inductance of a bar of rectangular section with uniform current (Hoer and Love)."""
    _positive(length=length, width=width, thickness=thickness)
    bar = (0.0, 0.0, 0.0, width, thickness, length)
    return bars_mutual(bar, bar)


# FILAMENTS
def _primitive(u, distance):
    """Double integral of 1/r along two parallel filaments, against their end-to-end offset u (arrays too)."""
    u, distance = np.asarray(u, dtype=float), np.asarray(distance, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        apart = u * np.arcsinh(u / np.where(distance > 0, distance, 1.0)) - np.hypot(u, distance)
        collinear = np.where(u != 0, np.abs(u) * (np.log(np.abs(np.where(u != 0, u, 1.0))) - 1), 0.0)
    return np.where(distance > 0, apart, collinear)


def parallel_filaments(start_a, end_a, start_b, end_b, distance):
    """Mutual inductance of parallel filaments in the same direction, on arrays and without checks."""
    total = (_primitive(end_a - start_b, distance) - _primitive(end_a - end_b, distance)
             - _primitive(start_a - start_b, distance) + _primitive(start_a - end_b, distance))
    return MU0_OVER_4PI * total


def filament_mutual(first, second, distance):
    """Mutual inductance of two parallel filaments in the same direction (Grover, Greenhouse).

    first and second are (start, end) coordinates along the common direction, start < end,
    and distance is the spacing between the two lines. Collinear filaments (distance 0)
    must not overlap.
    """
    a1, a2 = first
    b1, b2 = second
    if not all(math.isfinite(value) for value in (a1, a2, b1, b2, distance)):
        raise PathError(f"filament ends {first} and {second} and distance {distance} must be finite numbers")
    if a2 <= a1 or b2 <= b1:
        raise PathError("filament ends must be given in increasing order")
    if distance < 0:
        raise PathError(f"distance {distance} is negative")
    if distance == 0 and min(a2, b2) - max(a1, b1) > _PARALLEL * 1e-3:
        raise PathError("collinear filaments overlap")
    return float(parallel_filaments(a1, a2, b1, b2, distance))


def _inclined_primitive(s, t, cosine):
    """F(s, t) with d2F/ds dt = 1/r, for points s and t along two lines from their crossing."""
    r = math.sqrt(max(s * s + t * t - 2 * s * t * cosine, 0.0))
    total = 0.0
    for a, b in ((s, t), (t, s)):
        if a == 0:
            continue
        # b - a cos + r, without cancellation where b - a cos is negative
        base = b - a * cosine
        argument = base + r if base >= 0 else a * a * (1 - cosine * cosine) / (r - base)
        total += a * math.log(argument)
    return total


def inclined_mutual(first, second, cosine):
    """Mutual inductance of two coplanar filaments on lines that cross (Grover's inclined filaments).

    first and second are (start, end) distances along each line from the crossing, in the
    direction of current, and cosine is that of the angle between the two directions.
    """
    if abs(cosine) >= 1 - 1e-12:
        raise PathError("inclined filaments must not be parallel")
    (a1, a2), (b1, b2) = first, second
    if a2 <= a1 or b2 <= b1:
        raise PathError("filament ends must be given in increasing order")
    total = (_inclined_primitive(a2, b2, cosine) - _inclined_primitive(a1, b2, cosine)
             - _inclined_primitive(a2, b1, cosine) + _inclined_primitive(a1, b1, cosine))
    return MU0_OVER_4PI * cosine * total


# PATHS
def segments(path):
    """Splits a path into (start, end, unit direction, length), joining collinear runs."""
    points = [(float(x), float(y)) for x, y in path]
    if len(points) < 2:
        raise PathError("a path needs at least two points")
    pieces = []
    for start, end in zip(points, points[1:]):
        dx, dy = end[0] - start[0], end[1] - start[1]
        length = math.hypot(dx, dy)
        if length == 0:
            continue
        direction = (dx / length, dy / length)
        if not (abs(dx) < _PARALLEL or abs(dy) < _PARALLEL or abs(abs(dx) - abs(dy)) < _PARALLEL * max(1.0, length)):
            raise PathError(f"segment from {start} to {end} is neither Manhattan nor at 45 degrees")
        if pieces and _dot(pieces[-1][2], direction) > 1 - 1e-12:
            previous = pieces.pop()
            start = previous[0]
            length = math.hypot(end[0] - start[0], end[1] - start[1])
        pieces.append((start, end, direction, length))
    if not pieces:
        raise PathError("the path has no length")
    return pieces


def _dot(a, b):
    return a[0] * b[0] + a[1] * b[1]


def _cross(a, b):
    return a[0] * b[1] - a[1] * b[0]


def segment_mutual(first, second):
    """Signed mutual inductance of two segments: parallel, collinear or inclined; zero if perpendicular."""
    start_a, end_a, direction, length_a = first
    start_b, end_b, direction_b, length_b = second
    alignment = _dot(direction, direction_b)
    offset = (start_b[0] - start_a[0], start_b[1] - start_a[1])
    if abs(alignment) < 1e-9:
        return 0.0

    if abs(abs(alignment) - 1) > 1e-9:
        # distances from the crossing of the two lines
        sine = _cross(direction, direction_b)
        along_a = _cross(offset, direction_b) / sine
        along_b = _cross(offset, direction) / sine
        return inclined_mutual((-along_a, length_a - along_a), (-along_b, length_b - along_b), alignment)

    # coordinates along the first segment's direction, and the spacing across it
    along_a = (_dot(start_a, direction), _dot(end_a, direction))
    along_b = sorted((_dot(start_b, direction), _dot(end_b, direction)))
    distance = abs(_cross(offset, direction))
    if distance < _PARALLEL:
        distance = 0.0
    value = filament_mutual(along_a, tuple(along_b), distance)
    return value if alignment > 0 else -value


def path_inductance(path, width, thickness=THICKNESS_TM2):
    """Greenhouse's sum over a drawn path: self terms of each bar plus signed mutual terms."""
    pieces = segments(path)
    total = sum(bar_self(piece[3], width, thickness) for piece in pieces)
    for index, first in enumerate(pieces):
        for second in pieces[index + 1:]:
            total += 2 * segment_mutual(first, second)
    return total


def mutual(path_a, path_b):
    """Mutual inductance of two windings, positive when their currents run the same way."""
    pieces_b = segments(path_b)
    return sum(segment_mutual(first, second) for first in segments(path_a) for second in pieces_b)


def coupling(path_a, path_b, width_a, width_b=None, thickness=THICKNESS_TM2):
    """Coupling factor k = M / sqrt(La Lb), signed by the two paths' directions."""
    width_b = width_a if width_b is None else width_b
    self_a = path_inductance(path_a, width_a, thickness)
    self_b = path_inductance(path_b, width_b, thickness)
    return mutual(path_a, path_b) / math.sqrt(self_a * self_b)


# SPIRALS
def _spiral(shape, table, turns, outer, inner):
    if shape not in table:
        raise PathError(f"shape = {shape!r}: one of {', '.join(table)}")
    if isinstance(turns, bool) or not isinstance(turns, (int, float)) or not turns > 0:
        raise PathError(f"turns = {turns!r}: a positive number")
    _positive(outer=outer)
    if not isinstance(inner, (int, float)) or not 0 <= inner < outer:
        raise PathError(f"inner = {inner!r}: from 0 up to the outer diameter {outer!r}")
    return (outer + inner) / 2, (outer - inner) / (outer + inner)


def wheeler(shape, turns, outer, inner):
    """Modified Wheeler expression of Mohan et al. for a planar spiral (diameters across the flats)."""
    average, fill = _spiral(shape, WHEELER, turns, outer, inner)
    k1, k2 = WHEELER[shape]
    return k1 * MU0 * turns ** 2 * average / (1 + k2 * fill)


def current_sheet(shape, turns, outer, inner):
    """Current-sheet expression of Mohan et al. for a planar spiral (diameters across the flats)."""
    average, fill = _spiral(shape, CURRENT_SHEET, turns, outer, inner)
    c1, c2, c3, c4 = CURRENT_SHEET[shape]
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


# RESISTANCE
def _metal(metal):
    if metal not in THICKNESS:
        raise PathError(f"metal = {metal!r}: one of {', '.join(THICKNESS)}")
    return THICKNESS[metal], SHEET[metal], TEMPCO[metal]


def sheet(metal="TopMetal2", rsh=None, temperature=TNOM):
    """Sheet resistance in ohm per square at a temperature in C, from its value at 27 C."""
    _, nominal, tempco = _metal(metal)
    rsh = nominal if rsh is None else rsh
    _positive(rsh=rsh)
    if not isinstance(temperature, (int, float)) or not -273.15 < temperature < 1000:
        raise PathError(f"temperature = {temperature!r}: a temperature in C")
    value = rsh * (1 + tempco * (temperature - TNOM))
    if value <= 0:
        raise PathError(f"temperature = {temperature!r}: the sheet resistance would not be positive")
    return value


def dc_resistance(length, width, metal="TopMetal2", rsh=None, temperature=TNOM):
    """DC resistance of a strip from its metal's sheet resistance and temperature coefficient."""
    _positive(length=length, width=width)
    return sheet(metal, rsh, temperature) * length / width


def skin_depth(resistivity, frequency):
    _positive(resistivity=resistivity, frequency=frequency)
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def shell_resistance(frequency, length, width, metal="TopMetal2", rsh=None, temperature=TNOM):
    """Resistance with the current in a uniform shell one skin depth deep (no crowding to the edges)."""
    thickness = _metal(metal)[0]
    resistivity = sheet(metal, rsh, temperature) * thickness
    depth = skin_depth(resistivity, frequency)
    area = width * thickness - max(width - 2 * depth, 0.0) * max(thickness - 2 * depth, 0.0)
    return dc_resistance(length, width, metal, rsh, temperature) * width * thickness / area


def _section_matrices(cells, resistivity):
    cells = np.asarray(cells, dtype=float)
    if cells.ndim != 2 or cells.shape[1] != 4 or len(cells) == 0:
        raise PathError("cells are rows of (x0, y0, x1, y1)")
    width = cells[:, 2] - cells[:, 0]
    height = cells[:, 3] - cells[:, 1]
    if not np.all(width > 0) or not np.all(height > 0):
        raise PathError("a cell needs positive sizes")
    _positive(resistivity=resistivity)

    x = (cells[:, 0] + cells[:, 2]) / 2
    y = (cells[:, 1] + cells[:, 3]) / 2
    distance = np.hypot(x[:, None] - x[None, :], y[:, None] - y[None, :])
    np.fill_diagonal(distance, 0.2235 * (width + height))
    inductance = -MU0 / (2 * math.pi) * np.log(distance)
    return resistivity / (width * height), inductance, width * height


def section_impedance(cells, resistivity, frequency):
    """Impedance per metre of parallel rectangular cells that carry current along one axis.

    cells is an (n, 4) array of (x0, y0, x1, y1) across the conductor. Each cell is a filament
    with the log kernel of long conductors, its own term from a rectangle's geometric mean
    distance, 0.2235 (a + b). The kernel's constant only shifts the imaginary part.
    """
    resistance, inductance, _ = _section_matrices(cells, resistivity)
    if isinstance(frequency, bool) or not isinstance(frequency, (int, float)) or not frequency > 0:
        raise PathError(f"frequency = {frequency!r}: a positive number")
    impedance = np.diag(resistance) + 2j * math.pi * frequency * inductance
    currents = np.linalg.solve(impedance, np.ones(len(resistance)))
    return complex(1 / currents.sum())


def section_inductance_dc(cells, resistivity):
    """The same section's inductance per metre with uniform current, on the same kernel."""
    _, inductance, area = _section_matrices(cells, resistivity)
    share = area / area.sum()
    return float(share @ inductance @ share)


def _strip_cells(width, thickness):
    def edges(size, count):
        return size * (1 - np.cos(np.pi * np.arange(count + 1) / count)) / 2
    across, through = STRIP_CELLS
    xs, ys = edges(width, across), edges(thickness, through)
    return np.array([(xs[i], ys[j], xs[i + 1], ys[j + 1]) for i in range(across) for j in range(through)])


def strip_resistance(frequency, length, width, metal="TopMetal2", rsh=None, temperature=TNOM):
    """Resistance of an isolated straight strip at a frequency, from a solve of its cross-section.

    The current crowds to the strip's surface and to its edges. Neighbouring conductors and
    the shield are not in the solve.
    """
    _positive(length=length, width=width)
    thickness = _metal(metal)[0]
    resistivity = sheet(metal, rsh, temperature) * thickness
    return length * float(section_impedance(_strip_cells(width, thickness), resistivity, frequency).real)


def internal_inductance_drop(frequency, length, width, metal="TopMetal2", rsh=None, temperature=TNOM):
    """How much the strip's inductance falls from DC to a frequency, from the same cross-section solve."""
    _positive(length=length, width=width)
    thickness = _metal(metal)[0]
    resistivity = sheet(metal, rsh, temperature) * thickness
    cells = _strip_cells(width, thickness)
    high = section_impedance(cells, resistivity, frequency).imag / (2 * math.pi * frequency)
    return length * (section_inductance_dc(cells, resistivity) - high)
