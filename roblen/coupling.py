"""The coupling table: self inductance of every winding and k of every pair, from the drawn paths."""

import itertools
import json
import math
from pathlib import Path

from . import inductance

GENERATOR = "roblen build (roblen.coupling)"


class CouplingError(ValueError):
    """A winding record that cannot give an inductance: no path, a garbled path or no width."""


def _path_m(record, index):
    name = record.get("instance", f"winding {index}") if isinstance(record, dict) else f"winding {index}"
    if not isinstance(record, dict):
        raise CouplingError(f"{name}: a winding record is a dict, not {type(record).__name__}")
    for key in ("instance", "la_net", "lb_net"):
        if not isinstance(record.get(key), str) or not record[key]:
            raise CouplingError(f"{name}: {key} is missing")
    path = record.get("path")
    if not path:
        raise CouplingError(f"{name}: path is missing, so the direction of current is unknown")
    try:
        points = [(float(x) * 1e-6, float(y) * 1e-6) for x, y in path]
        width = float(record["width_um"]) * 1e-6
    except KeyError:
        raise CouplingError(f"{name}: width_um is missing") from None
    except (TypeError, ValueError):
        raise CouplingError(f"{name}: path or width_um is not a list of numbers in um") from None
    if not all(math.isfinite(value) for point in points for value in point) or not width > 0:
        raise CouplingError(f"{name}: path or width_um is not finite and positive")
    try:
        inductance.segments(points)
    except inductance.PathError as error:
        raise CouplingError(f"{name}: {error}") from None
    return points, width


def table(cell_name, windings, threshold=0.01):
    """Self inductance of each winding and k of each pair whose |k| is above threshold.

    windings are the records of CoupledInductor.windings(), or of a larger cell, in um.
    k is signed for currents that flow from la_net to lb_net in both windings.
    """
    if isinstance(threshold, bool) or not isinstance(threshold, (int, float)) \
            or not 0 <= threshold < 1:
        raise CouplingError(f"threshold = {threshold!r}: a number from 0 up to 1")
    records = list(windings)
    names = [record.get("instance") if isinstance(record, dict) else None for record in records]
    shapes = [_path_m(record, index) for index, record in enumerate(records, start=1)]
    if len(set(names)) != len(names):
        raise CouplingError(f"{cell_name}: instance names repeat")

    entries = []
    selfs = []
    for record, (path, width) in zip(records, shapes):
        value = inductance.path_inductance(path, width)
        selfs.append(value)
        entries.append({"instance": record["instance"], "from_net": record["la_net"],
                        "to_net": record["lb_net"], "self_h": float(f"{value:.6g}")})

    pairs = []
    for first, second in itertools.combinations(range(len(records)), 2):
        mutual = inductance.mutual(shapes[first][0], shapes[second][0])
        k = mutual / math.sqrt(selfs[first] * selfs[second])
        if abs(k) > threshold:
            pairs.append({"a": records[first]["instance"], "b": records[second]["instance"],
                          "k": float(f"{k:.6g}"), "mutual_h": float(f"{mutual:.6g}")})

    return {"cell": cell_name, "generator": GENERATOR, "threshold": threshold,
            "windings": entries, "pairs": pairs}


def write(path, cell_name, windings, threshold=0.01):
    """Writes the table as JSON and returns it."""
    result = table(cell_name, windings, threshold)
    Path(path).write_text(json.dumps(result, indent=2) + "\n")
    return result
