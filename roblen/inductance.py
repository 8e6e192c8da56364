"""Closed-form inductance of drawn windings, in SI units (lengths in metres, results in henry).

A path is a list of centreline points (x, y) from the winding's first lead to its second, so
its order is the direction of current. Its segments are Manhattan or at 45 degrees.
"""

import math

MU0_OVER_4PI = 1e-7

# TopMetal2 thickness, Process Specification, section 2.16
THICKNESS_TM2 = 3e-6

_PARALLEL = 1e-9


class PathError(ValueError):
    """A path that has no length, or a segment at an angle other than a multiple of 45 degrees."""


def bar_self(length, width, thickness=THICKNESS_TM2):
    """Grover's self inductance of a straight bar of rectangular section."""
    if length <= 0 or width <= 0 or thickness <= 0:
        raise PathError(f"bar of length {length}, width {width}, thickness {thickness}: sizes must be positive")
    ratio = (width + thickness) / length
    return 2 * MU0_OVER_4PI * length * (math.log(2 / ratio) + 0.50049 + ratio / 3)


def _primitive(u, distance):
    """Double integral of 1/r along two parallel filaments, as a function of end-to-end offset u."""
    if distance == 0:
        return 0.0 if u == 0 else abs(u) * (math.log(abs(u)) - 1)
    return u * math.asinh(u / distance) - math.hypot(u, distance)


def filament_mutual(first, second, distance):
    """Mutual inductance of two parallel filaments in the same direction (Grover, Greenhouse).

    first and second are (start, end) coordinates along the common direction, start < end,
    and distance is the spacing between the two lines. Collinear filaments (distance 0)
    must not overlap.
    """
    a1, a2 = first
    b1, b2 = second
    if a2 <= a1 or b2 <= b1:
        raise PathError("filament ends must be given in increasing order")
    if distance < 0:
        raise PathError(f"distance {distance} is negative")
    if distance == 0 and min(a2, b2) - max(a1, b1) > _PARALLEL * 1e-3:
        raise PathError("collinear filaments overlap")
    total = (_primitive(a2 - b1, distance) - _primitive(a2 - b2, distance)
             - _primitive(a1 - b1, distance) + _primitive(a1 - b2, distance))
    return MU0_OVER_4PI * total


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


def segment_mutual(first, second):
    """Signed mutual inductance of two segments; zero unless they are parallel."""
    start_a, end_a, direction, _ = first
    start_b, end_b, direction_b, _ = second
    alignment = _dot(direction, direction_b)
    if abs(abs(alignment) - 1) > 1e-9:
        return 0.0

    # coordinates along the first segment's direction, and the spacing across it
    along_a = (_dot(start_a, direction), _dot(end_a, direction))
    along_b = sorted((_dot(start_b, direction), _dot(end_b, direction)))
    offset = (start_b[0] - start_a[0], start_b[1] - start_a[1])
    distance = abs(offset[0] * direction[1] - offset[1] * direction[0])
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
