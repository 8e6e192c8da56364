"""The own layout check: guard rings around every section's devices, and the shield under its windings."""

import argparse
import json
import math
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit

SIDES = ("P", "N")
ROLES = ("line", "drain")
REQUIRED = ("section", "side", "role", "cut", "path")

GROUP_REACH_UM = 1.0    # device shapes closer than twice this form one group
SLACK_NM = 1            # rounding allowed on a shield gap
LAYERS = ("Activ", "pSD", "Cont", "Metal1", "GatPoly", "PolyRes", "IND", "TopMetal2")


class CheckError(ValueError):
    """An input that the check cannot read: the GDS, its cell or the windings file."""


@dataclass
class Winding:
    section: int
    side: str
    role: str
    cut: tuple          # um
    path: tuple         # um


@dataclass
class Ring:
    hole: db.Region
    faults: list        # layers that do not cover the ring all round


@dataclass
class Group:
    kind: str           # "pair" (sg13_lv_nmos gates) or "rppd"
    shapes: db.Region
    box: db.Box

    def sides(self):
        """P above the axis, N below; a group across the axis belongs to both."""
        if self.box.bottom >= 0:
            return ("P",)
        if self.box.top <= 0:
            return ("N",)
        return SIDES


@dataclass
class Result:
    section: int
    side: str
    problems: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def line(self, cell):
        if self.passed:
            return f"{cell} section {self.section} {self.side}: pass, {', '.join(self.notes)}"
        return f"{cell} section {self.section} {self.side}: FAIL, {'; '.join(self.problems)}"


# INPUTS

def load_layout(path, cell_name):
    """The named cell of a GDS, flattened into one region per layer that the check reads."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        reason = str(error).splitlines()[0] if str(error) else "not a layout"
        raise CheckError(f"GDS {path} cannot be read ({reason})") from None
    if not layout.has_cell(cell_name):
        raise CheckError(f"GDS {path} holds no cell {cell_name}")
    cell = layout.cell(cell_name)
    scale = layout.dbu * 1000.0
    regions = {}
    for name in LAYERS:
        number, datatype = kit.LAYERS[name]
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        # work in nm whatever the file's database unit
        if not math.isclose(scale, 1.0):
            region = region.transformed(db.ICplxTrans(scale))
        regions[name] = region.merged()
    return regions


def load_windings(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"windings file {path} does not exist")
    try:
        records = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"windings file {path} is not readable JSON ({error})") from None
    if not isinstance(records, list):
        raise CheckError(f"windings file {path} holds a {type(records).__name__}, not a list of windings")
    if not records:
        raise CheckError(f"windings file {path} names no winding")
    return [_winding(path, index, record) for index, record in enumerate(records)]


def _winding(path, index, record):
    where = f"windings file {path}, winding {index}"
    if not isinstance(record, dict):
        raise CheckError(f"{where} is a {type(record).__name__}, not a JSON object")
    missing = [key for key in REQUIRED if key not in record]
    if missing:
        raise CheckError(f"{where} lacks {', '.join(missing)}")
    section = record["section"]
    if not isinstance(section, int) or isinstance(section, bool) or section < 1:
        raise CheckError(f"{where}: section = {section!r} is not a section number")
    if record["side"] not in SIDES:
        raise CheckError(f"{where}: side = {record['side']!r} is not P or N")
    if record["role"] not in ROLES:
        raise CheckError(f"{where}: role = {record['role']!r} is not line or drain")
    cut = _numbers(where, "cut", record["cut"], 4)
    if not (cut[0] < cut[2] and cut[1] < cut[3]):
        raise CheckError(f"{where}: cut {list(cut)} is not [left, bottom, right, top]")
    points = record["path"]
    if not isinstance(points, list) or len(points) < 2:
        raise CheckError(f"{where}: path must list at least two points")
    path_um = tuple(_numbers(where, "path", point, 2) for point in points)
    return Winding(section, record["side"], record["role"], cut, path_um)


def _numbers(where, key, value, count):
    if (not isinstance(value, list) or len(value) != count
            or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
                       for item in value)):
        raise CheckError(f"{where}: {key} must hold {count} numbers in um, not {value!r}")
    return tuple(float(item) for item in value)


# RINGS AND DEVICES

def rings(layers):
    """Every Activ polygon with exactly one hole, and the layers that fail to cover it."""
    found = []
    for polygon in layers["Activ"].each():
        if polygon.holes() != 1:
            continue
        outline = db.Region(polygon)
        faults = [name for name in ("pSD", "Metal1") if not (outline - layers[name]).is_empty()]
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        found.append(Ring(hole, faults))
    return found


def groups(layers):
    """sg13_lv_nmos gates (GatPoly over Activ outside pSD) and rppd resistors, clustered into groups."""
    gates = (layers["GatPoly"] & layers["Activ"]) - layers["pSD"]
    resistors = (layers["PolyRes"] + layers["GatPoly"].interacting(layers["PolyRes"])).merged()
    reach = round(GROUP_REACH_UM * 1000)
    found = []
    for kind, shapes in (("pair", gates), ("rppd", resistors)):
        for cluster in shapes.sized(reach).merged().each():
            members = shapes.interacting(db.Region(cluster))
            found.append(Group(kind, members, members.bbox()))
    return found


def enclosing_ring(group, found):
    """The ring whose hole holds the whole group, or None."""
    for ring in found:
        if (group.shapes - ring.hole).is_empty():
            return ring
    return None


# SHIELD

def strips(shield, box, across_y):
    """Shield strips that run the full width of box, as (low, high) across them, in nm.

    A bare spot anywhere along a strip removes the whole strip, so a strip that is cut short or
    broken counts as missing.
    """
    area = db.Region(box)
    bare = area - (shield & area)
    bands = db.Region()
    for polygon in bare.each():
        edge = polygon.bbox()
        if across_y:
            bands.insert(db.Box(box.left, edge.bottom, box.right, edge.top))
        else:
            bands.insert(db.Box(edge.left, box.bottom, edge.right, box.top))
    full = (area - bands).merged()
    spans = [(polygon.bbox().bottom, polygon.bbox().top) if across_y else (polygon.bbox().left, polygon.bbox().right)
             for polygon in full.each()]
    return sorted(spans)


def check_shield(winding, region, layers, shield):
    """(problem, None) or (None, note) for the shield under one winding.

    Over the bounding box of the winding's TopMetal2 inside its IND region, the strips must run the
    box's full length, at least two of them, and no gap between neighbours or at the box's edges may be
    wider than the narrowest gap between neighbours. The strips' orientation is the one that finds more
    of them. A missing strip leaves a gap of a pitch plus a space, so it fails.
    """
    name = f"{winding.role} winding"
    metal = layers["TopMetal2"] & region
    if metal.is_empty():
        return f"{name} not found (no TopMetal2 in its IND region)", None
    box = metal.bbox()
    horizontal, vertical = strips(shield, box, True), strips(shield, box, False)
    across_y = len(horizontal) >= len(vertical)
    found = horizontal if across_y else vertical
    low, high = (box.bottom, box.top) if across_y else (box.left, box.right)
    if len(found) < 2:
        loose = (layers["Metal1"] & db.Region(box)) - shield
        if not loose.is_empty():
            return f"Metal1 under the {name} is not joined to a substrate tap", None
        return f"no shield strips under the {name}", None

    gaps = [(second[0] - first[1], first[1]) for first, second in zip(found, found[1:])]
    space = min(gap for gap, _ in gaps)
    gaps += [(found[0][0] - low, low), (high - found[-1][1], found[-1][1])]
    gap, start = max(gaps)
    if gap > space + SLACK_NM:
        axis = "y" if across_y else "x"
        return (f"shield under the {name} has a gap of {gap / 1000:g} um at {axis} = {start / 1000:g} um, "
                f"wider than its strip space of {space / 1000:g} um"), None
    pitch = statistics.median(second[0] - first[0] for first, second in zip(found, found[1:]))
    return None, f"{name} shield {len(found)} strips at {pitch / 1000:g} um"


# CHECK

def _point(x_um, y_um):
    return db.Point(round(x_um * 1000), round(y_um * 1000))


def locate(windings, layers):
    """The IND polygon that holds each winding's cut, or None."""
    regions = list(layers["IND"].each())
    found = []
    for winding in windings:
        left, bottom, right, top = winding.cut
        centre = _point((left + right) / 2, (bottom + top) / 2)
        found.append(next((polygon for polygon in regions if polygon.inside(centre)), None))
    return found


def bands(windings, regions):
    """The x range of each section in nm.

    A section's band covers its windings' IND regions (their cuts where no region was found) and
    reaches halfway to the next section's. The first and last bands reach out by half the narrowest
    gap between sections, so the bias past the output end belongs to no section.
    """
    spans = {}
    for winding, polygon in zip(windings, regions):
        if polygon is not None:
            low, high = polygon.bbox().left, polygon.bbox().right
        else:
            low, high = round(winding.cut[0] * 1000), round(winding.cut[2] * 1000)
        old = spans.get(winding.section, (low, high))
        spans[winding.section] = (min(old[0], low), max(old[1], high))

    order = sorted(spans, key=lambda section: spans[section])
    gaps = [spans[second][0] - spans[first][1] for first, second in zip(order, order[1:])]
    margin = max(min(gaps), 0) // 2 if gaps else 0
    edges = {}
    for position, section in enumerate(order):
        low, high = spans[section]
        left = (spans[order[position - 1]][1] + low) // 2 if position else low - margin
        right = (high + spans[order[position + 1]][0]) // 2 if position + 1 < len(order) else high + margin
        edges[section] = (left, right)
    return edges


def check(layers, windings):
    """One Result per section and side that the windings name, in order.

    A device group belongs to the section whose band holds its centre. A side passes when it has at
    least one compensation pair and one rppd, when each of its groups lies in the hole of an Activ ring
    that pSD and Metal1 cover all round, and when the shield under each of its line and drain windings
    passes check_shield. The shield is the Metal1 that touches a p+ substrate tap (Cont on Activ
    inside pSD).
    """
    regions = locate(windings, layers)
    edges = bands(windings, regions)
    found_rings = rings(layers)
    found_groups = groups(layers)
    shield = layers["Metal1"].interacting(layers["Cont"] & layers["Activ"] & layers["pSD"])

    owners = {}
    for winding, polygon in zip(windings, regions):
        if polygon is not None:
            owners.setdefault(str(polygon), []).append(winding)

    results = {}
    listed = {(winding.section, SIDES.index(winding.side)) for winding in windings}
    for section, side in ((section, SIDES[index]) for section, index in sorted(listed)):
        result = Result(section, side)
        results[(section, side)] = result
        left, right = edges[section]

        # DEVICES
        mine = [group for group in found_groups if side in group.sides()
                and left <= (group.box.left + group.box.right) // 2 < right]
        for kind, label in (("pair", "compensation pair"), ("rppd", "rppd termination")):
            if not any(group.kind == kind for group in mine):
                result.problems.append(f"no {label} found")
        for group in mine:
            label = "compensation pair" if group.kind == "pair" else "rppd"
            where = f"{label} at x = {group.box.center().x / 1000:g} um"
            ring = enclosing_ring(group, found_rings)
            if ring is None:
                result.problems.append(f"{where} has no closed guard ring")
            elif ring.faults:
                result.problems.append(f"{where} has a guard ring broken on {' and '.join(ring.faults)}")
        pairs = sum(group.kind == "pair" for group in mine)
        resistors = sum(group.kind == "rppd" for group in mine)
        result.notes.append(f"{pairs} pair and {resistors} rppd in closed rings")

        # SHIELD under each winding
        for role in ROLES:
            named = [(winding, polygon) for winding, polygon in zip(windings, regions)
                     if (winding.section, winding.side, winding.role) == (section, side, role)]
            if not named:
                result.problems.append(f"the windings file names no {role} winding")
            for winding, polygon in named:
                if polygon is None:
                    left_um, bottom_um, right_um, top_um = winding.cut
                    result.problems.append(f"{role} winding not found (no IND region at its cut, "
                                           f"x = {(left_um + right_um) / 2:g} um, y = {(bottom_um + top_um) / 2:g} um)")
                    continue
                others = [other for other in owners[str(polygon)] if other is not winding]
                if others:
                    other = others[0]
                    result.problems.append(f"{role} winding shares its IND region with section {other.section} "
                                           f"{other.side} {other.role}")
                    continue
                problem, note = check_shield(winding, db.Region(polygon), layers, shield)
                if problem:
                    result.problems.append(problem)
                else:
                    result.notes.append(note)
    return list(results.values())


def run(gds, cell, windings_path):
    layers = load_layout(gds, cell)
    windings = load_windings(windings_path)
    return check(layers, windings)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def main(argv=None):
    parser = _Parser(prog="roblen check",
                     description="Checks every section's guard rings and the shield under its windings.")
    parser.add_argument("--gds", required=True, help="layout holding the cell")
    parser.add_argument("--cell", required=True, help="cell to check")
    parser.add_argument("--windings", required=True, help="windings file that roblen build wrote")
    try:
        arguments = parser.parse_args(argv)
        results = run(arguments.gds, arguments.cell, arguments.windings)
    except CheckError as error:
        print(f"roblen check: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(result.line(arguments.cell))
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
