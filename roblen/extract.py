"""The extracted netlist of a cell with TopMetal2 windings, from Magic on a copy whose windings are cut."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit, spice, units

SCRIPT = Path(__file__).parent / "magic" / "extract.tcl"
MAGIC_TIMEOUT_S = 600
TOPMETAL2 = [kit.LAYERS["TopMetal2"], kit.LAYERS["TopMetal2.pin"]]
TOPMETAL2_TEXT = kit.LAYERS["TopMetal2.text"]
ELEMENTS = "XCRMDQ"  # kit devices as subcircuits or primitives, R and C
REQUIRED = ("instance", "la_net", "lb_net", "sub_net", "line", "cut", "la_point", "lb_point")
NET_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_\[\]<>.:$!]*$")


class ExtractError(RuntimeError):
    """An input is missing or garbled, or Magic failed. The message names the input."""


@dataclass(frozen=True)
class Winding:
    instance: str
    la_net: str
    lb_net: str
    sub_net: str
    line: str
    cut: tuple
    la_point: tuple
    lb_point: tuple


@dataclass
class Netlist:
    """Magic's flat netlist, as element lines and the capacitance between each pair of nets."""

    name: str
    lines: list
    capacitance: dict  # frozenset of two nets -> farads

    @property
    def nets(self):
        found = set()
        for line in self.lines:
            found.update(_terminals(line))
        return found

    def total(self, nets):
        """Capacitance from the given nets to every other net, in farads."""
        inside = set(nets)
        return sum(value for pair, value in self.capacitance.items() if len(pair & inside) == 1)


# WINDINGS FILE

def load_windings(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"windings file {path} does not exist")
    try:
        records = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ExtractError(f"windings file {path} is not readable JSON: {error}") from None
    if not isinstance(records, list):
        raise ExtractError(f"windings file {path} must hold a list of windings, not {type(records).__name__}")

    windings = [_winding(path, index, record) for index, record in enumerate(records)]
    seen = set()
    for winding in windings:
        if winding.instance.lower() in seen:
            raise ExtractError(f"windings file {path}: instance {winding.instance} is listed twice")
        seen.add(winding.instance.lower())
    return windings


def _winding(path, index, record):
    where = f"windings file {path}, winding {index}"
    if not isinstance(record, dict):
        raise ExtractError(f"{where}: a winding is a JSON object, not {type(record).__name__}")
    missing = [key for key in REQUIRED if key not in record]
    if missing:
        raise ExtractError(f"{where}: missing {', '.join(missing)}")

    names = {}
    for key in ("instance", "la_net", "lb_net", "sub_net"):
        value = record[key]
        if not isinstance(value, str) or not NET_NAME.match(value):
            raise ExtractError(f"{where}: {key} = {value!r} is not a SPICE name")
        names[key] = value
    if not names["instance"].upper().startswith("X"):
        raise ExtractError(f"{where}: instance {names['instance']} must start with X, as a subcircuit call")
    if names["la_net"] == names["lb_net"]:
        raise ExtractError(f"{where}: la_net and lb_net are both {names['la_net']}")

    line = record["line"]
    if not isinstance(line, str) or "\n" in line:
        raise ExtractError(f"{where}: line must be one SPICE line")
    tokens = line.split()
    expected = [names["instance"], names["la_net"], names["lb_net"], names["sub_net"], "inductor2"]
    if [token.lower() for token in tokens[:5]] != [token.lower() for token in expected]:
        raise ExtractError(f"{where}: line {line!r} does not begin with {' '.join(expected)}")

    cut = _numbers(where, "cut", record["cut"], 4)
    if not (cut[0] < cut[2] and cut[1] < cut[3]):
        raise ExtractError(f"{where}: cut {list(cut)} is not [left, bottom, right, top] "
                           f"with left < right and bottom < top")
    return Winding(line=line, cut=cut,
                   la_point=_numbers(where, "la_point", record["la_point"], 2),
                   lb_point=_numbers(where, "lb_point", record["lb_point"], 2), **names)


def _numbers(where, key, value, count):
    if (not isinstance(value, list) or len(value) != count
            or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
                       for item in value)):
        raise ExtractError(f"{where}: {key} must be a list of {count} numbers in um, not {value!r}")
    return tuple(float(item) for item in value)


# SCHEMATIC PORTS

def schematic_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"schematic {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractError(f"schematic {path} is not readable: {error}") from None
    for line in _spice_lines(text):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token)
            return ports
    raise ExtractError(f"schematic {path} has no .subckt {cell}")


def _spice_lines(text):
    try:
        return spice.logical_lines(text)
    except ValueError as error:
        raise ExtractError(str(error)) from None


# CUT COPY

def prepare(gds, cell, windings, out, cut=True):
    """Writes a flat copy of cell to out, each winding cut and its two ends labelled.

    With cut=False the copy is flat and labelled at la_point only, as the reference
    that the cut copy's capacitance is compared with.
    """
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractError(f"GDS {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"GDS {gds} is not a readable layout: {error}") from None
    top = layout.cell(cell)
    if top is None:
        names = sorted(item.name for item in layout.top_cells())
        raise ExtractError(f"GDS {gds} has no cell {cell} (top cells: {', '.join(names) or 'none'})")
    top.flatten(-1, True)

    metal_layers = [layout.layer(*pair) for pair in TOPMETAL2]
    text_layer = layout.layer(*TOPMETAL2_TEXT)
    scale = layout.dbu

    def region_of(box):
        return db.Region(db.Box(*(int(round(value / scale)) for value in box)))

    def point_of(xy):
        return db.Point(int(round(xy[0] / scale)), int(round(xy[1] / scale)))

    def metal():
        region = db.Region()
        for index in metal_layers:
            region += db.Region(top.shapes(index))
        return region.merged()

    for winding in windings:
        before = metal()
        la = _polygon_at(before, point_of(winding.la_point))
        lb = _polygon_at(before, point_of(winding.lb_point))
        for name, polygon, point in (("la_point", la, winding.la_point), ("lb_point", lb, winding.lb_point)):
            if polygon is None:
                raise ExtractError(f"{winding.instance}: {name} {list(point)} is not on TopMetal2 in {gds}")
        if not cut:
            continue

        box = region_of(winding.cut)
        removed = before & box
        if removed.is_empty():
            raise ExtractError(f"{winding.instance}: cut {list(winding.cut)} misses the TopMetal2 of {cell}, "
                               f"so {winding.la_net} and {winding.lb_net} would stay one net")
        own = db.Region(la) + db.Region(lb)
        if not (removed - own).is_empty():
            raise ExtractError(f"{winding.instance}: cut {list(winding.cut)} also removes TopMetal2 "
                               f"that is not on this winding")
        for index in metal_layers:
            remaining = db.Region(top.shapes(index)) - box
            top.shapes(index).clear()
            top.shapes(index).insert(remaining)

        after = metal()
        for name, point in (("la_point", winding.la_point), ("lb_point", winding.lb_point)):
            if _polygon_at(after, point_of(point)) is None:
                raise ExtractError(f"{winding.instance}: {name} {list(point)} lies in "
                                   f"the cut {list(winding.cut)}")
        if _polygon_at(after, point_of(winding.la_point)) == _polygon_at(after, point_of(winding.lb_point)):
            raise ExtractError(f"{winding.instance}: cut {list(winding.cut)} does not sever the winding, "
                               f"so {winding.la_net} and {winding.lb_net} would stay one net")

    for winding in windings:
        ends = [(winding.la_net, winding.la_point)]
        if cut:
            ends.append((winding.lb_net, winding.lb_point))
        for net, xy in ends:
            top.shapes(text_layer).insert(db.Text(net, db.Trans(point_of(xy))))

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    layout.write(str(out), options)
    return Path(out)


def _polygon_at(region, point):
    for polygon in region.each():
        if polygon.inside(point):
            return polygon
    return None


# MAGIC

def run_magic(gds, cell, work):
    """Extracts cell from gds with Magic in work and returns its netlist."""
    if shutil.which("magic") is None:
        raise ExtractError(f"magic is not on PATH, and it is needed to extract {cell}")
    try:
        rc = kit.magic_rc()
    except kit.KitError as error:
        raise ExtractError(str(error)) from None
    if not rc.is_file():
        raise ExtractError(f"the kit's Magic setup {rc} does not exist")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "magic.spice"
    log = work / "magic.log"
    for stale in (netlist, log, work / f"{cell}.ext"):
        stale.unlink(missing_ok=True)

    environment = dict(os.environ, ROBLEN_GDS=str(Path(gds).resolve()), ROBLEN_CELL=cell,
                       ROBLEN_NETLIST=netlist.name)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)]
    try:
        run = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic did not finish extracting {cell} within {MAGIC_TIMEOUT_S} s "
                           f"(work folder {work})") from None
    log.write_text(run.stdout + run.stderr)

    errors = [line for line in run.stdout.splitlines() if line.startswith("ROBLEN ERROR:")]
    if errors or run.returncode != 0 or "ROBLEN DONE" not in run.stdout or not netlist.is_file():
        reason = errors[0][len("ROBLEN ERROR:"):].strip() if errors else f"exit code {run.returncode}"
        raise ExtractError(f"Magic failed to extract {cell}: {reason} (log {log})")
    return read_netlist(netlist.read_text(), cell)


def read_netlist(text, cell):
    lines = _spice_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.lower().startswith(".subckt ") and line.split()[1].lower() == cell.lower()), None)
    if start is None:
        raise ExtractError(f"Magic's netlist holds no .subckt {cell}")
    body = []
    capacitance = {}
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        kind = line[0].upper()
        if kind not in ELEMENTS:
            raise ExtractError(f"Magic's netlist of {cell} holds {line.split()[0]}, "
                               f"which is no kit device, R or C")
        body.append(line)
        if kind == "C":
            name, first, second, value = line.split()[:4]
            if first != second:
                pair = frozenset((first, second))
                capacitance[pair] = capacitance.get(pair, 0.0) + units.parse(name, value, "F")
    return Netlist(cell, body, capacitance)


def _terminals(line):
    tokens = line.split()
    kind = tokens[0][0].upper()
    if kind in "CR":
        return tokens[1:3]
    if kind == "X":
        terminals = []
        for token in tokens[1:]:
            if "=" in token:
                break
            terminals.append(token)
        return terminals[:-1]  # the last one is the subcircuit
    if kind == "M":
        return tokens[1:5]
    if kind == "Q":
        return tokens[1:4]
    if kind == "D":
        return tokens[1:3]
    return []


# NETLIST

def extract(gds, cell, windings_path, schematic, out, work=None):
    """Writes the extracted netlist of cell to out and returns its text."""
    windings = load_windings(windings_path)
    ports = schematic_ports(schematic, cell)
    if work is None:
        with tempfile.TemporaryDirectory(prefix="roblen-extract-") as folder:
            return _extract(gds, cell, windings, ports, out, Path(folder))
    return _extract(gds, cell, windings, ports, out, Path(work))


def _extract(gds, cell, windings, ports, out, work):
    work.mkdir(parents=True, exist_ok=True)
    copy = prepare(gds, cell, windings, work / "cut.gds")
    netlist = run_magic(copy, cell, work)

    nets = netlist.nets
    for winding in windings:
        for net in (winding.la_net, winding.lb_net, winding.sub_net):
            if net not in nets:
                raise ExtractError(f"{winding.instance}: net {net} is not in Magic's netlist of {cell}. "
                                   f"The winding's ends may be joined below the cut, or {net} is not drawn.")
    names = {line.split()[0].lower() for line in netlist.lines}
    for winding in windings:
        if winding.instance.lower() in names:
            raise ExtractError(f"{winding.instance}: Magic's netlist of {cell} has "
                               f"an element of the same name")
    for port in ports:
        if port not in nets:
            raise ExtractError(f"port {port} of the schematic is not a net in the layout of {cell}")

    # Drop the coupling between the two halves of one winding. It is the field across
    # the cut, which the drawn winding does not have.
    faces = {frozenset((winding.la_net, winding.lb_net)) for winding in windings}
    kept = [line for line in netlist.lines
            if not (line[0].upper() == "C" and frozenset(line.split()[1:3]) in faces)]

    lines = [f"* generated by roblen extract from {cell}; do not edit",
             f".subckt {cell} {' '.join(ports)}"]
    lines += kept
    lines += [winding.line for winding in windings]
    lines += [f".ends {cell}", ""]
    text = "\n".join(lines)

    out = Path(out)
    partial = out.with_name(out.name + ".part")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        partial.replace(out)
    except OSError as error:
        raise ExtractError(f"cannot write the netlist {out}: {error.strerror}") from None
    return text


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ExtractError(message)


def main(argv=None):
    parser = _Parser(prog="roblen extract",
                     description="Writes the extracted netlist of a cell with TopMetal2 windings.")
    parser.add_argument("--gds", required=True, help="layout holding the cell")
    parser.add_argument("--cell", required=True, help="cell to extract")
    parser.add_argument("--windings", required=True, help="windings file that roblen build wrote")
    parser.add_argument("--schematic", required=True, help="SPICE schematic, for the port order")
    parser.add_argument("--out", required=True, help="netlist to write")
    parser.add_argument("--work", help="folder for Magic's files, kept after the run")
    try:
        arguments = parser.parse_args(argv)
    except ExtractError as error:
        print(f"roblen extract: {error}", file=sys.stderr)
        return 2
    try:
        extract(arguments.gds, arguments.cell, arguments.windings, arguments.schematic,
                arguments.out, arguments.work)
    except ExtractError as error:
        print(f"roblen extract: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"roblen extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
