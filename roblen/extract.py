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
from . import layout as drawing

SCRIPT = Path(__file__).parent / "magic" / "extract.tcl"
MAGIC_TIMEOUT_S = 600
TOPMETAL2 = [kit.LAYERS["TopMetal2"], kit.LAYERS["TopMetal2.pin"]]
TOPMETAL2_TEXT = kit.LAYERS["TopMetal2.text"]
ELEMENTS = "XCRMDQ"  # kit devices as subcircuits or primitives, R and C
REQUIRED = ("instance", "la_net", "lb_net", "sub_net", "line", "cut", "la_point", "lb_point")
NET_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_\[\]<>.:$!]*$")
EXT_TOKEN = re.compile(r'"([^"]*)"|(\S+)')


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
    if not records:
        raise ExtractError(f"windings file {path} lists no winding")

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


# SCHEMATIC

def schematic(path, cell):
    """Ports and element lines of the cell's .subckt in a SPICE schematic."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"schematic {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractError(f"schematic {path} is not readable: {error}") from None
    lines = _spice_lines(text)
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token)
            body = []
            for element in lines[index + 1:]:
                if element.lower().startswith(".ends"):
                    break
                body.append(element)
            return ports, body
    raise ExtractError(f"schematic {path} has no .subckt {cell}")


def schematic_ports(path, cell):
    return schematic(path, cell)[0]


def check_windings(path, windings, body, cell):
    """Refuses a windings file whose windings are not the cell's inductor2 calls in its schematic.

    The file does not name its cell, so a file of another cell shows itself by an instance, a net or a
    size that the schematic does not have.
    """
    calls = {}
    for line in body:
        if line[0].upper() == "X":
            name, nets, model, parameters = _call(line)
            if model.lower() == "inductor2":
                calls[name.lower()] = (name, nets, parameters)

    other = f"windings file {path} is for another cell, not {cell}"
    for winding in windings:
        if winding.instance.lower() not in calls:
            raise ExtractError(f"{other}: the schematic's .subckt {cell} has no winding {winding.instance}")
        name, nets, parameters = calls[winding.instance.lower()]
        _, own_nets, _, own_parameters = _call(winding.line)
        if [net.lower() for net in own_nets] != [net.lower() for net in nets]:
            raise ExtractError(f"{other}: its {winding.instance} joins {' '.join(own_nets)} "
                               f"where the schematic's joins {' '.join(nets)}")
        for key in sorted(set(own_parameters) | set(parameters)):
            if not _same_value(key, own_parameters.get(key), parameters.get(key)):
                raise ExtractError(f"{other}: its {winding.instance} has {key}={own_parameters.get(key, 'nothing')} "
                                   f"where the schematic's has {key}={parameters.get(key, 'nothing')}")

    listed = {winding.instance.lower() for winding in windings}
    for key, (name, _, _) in calls.items():
        if key not in listed:
            raise ExtractError(f"{other}: it lacks the winding {name} of the schematic's .subckt {cell}")


def _same_value(key, first, second):
    if first is None or second is None:
        return first is second
    try:
        return math.isclose(units.parse(key, first, None), units.parse(key, second, None), rel_tol=1e-9)
    except units.UnitError:
        return first.lower() == second.lower()


def _spice_lines(text):
    try:
        return spice.logical_lines(text)
    except ValueError as error:
        raise ExtractError(str(error)) from None


# CUT COPY

def prepare(gds, cell, windings, out, cut=True, labels=()):
    """Writes a flat copy of cell to out, each winding cut and its two ends labelled.

    With cut=False the copy is flat and labelled at la_point only, as the reference
    that the cut copy's capacitance is compared with. labels name more nets, as
    (net, metal, x, y) in um, where the metal there must lie.
    """
    gds = Path(gds)
    try:
        layout, top = drawing.read_cell(gds, cell)
    except drawing.LayoutError as error:
        raise ExtractError(str(error)) from None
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

    for net, metal, x, y in labels:
        region = db.Region(top.shapes(layout.layer(*kit.LAYERS[metal]))).merged()
        if _polygon_at(region, point_of((x, y))) is None:
            raise ExtractError(f"label {net} at ({x:g}, {y:g}) is not on {metal} in {gds}")
        top.shapes(layout.layer(*kit.LAYERS[f"{metal}.text"])).insert(db.Text(net, db.Trans(point_of((x, y)))))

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

    extraction = read_extraction(work / f"{cell}.ext")
    checked = check_devices(read_netlist(netlist.read_text(), cell), extraction)
    return fold_resistor_bodies(checked, extraction)


def read_netlist(text, cell):
    lines = _spice_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.lower().startswith(".subckt ") and line.split()[1].lower() == cell.lower()), None)
    if start is None:
        raise ExtractError(f"Magic's netlist holds no .subckt {cell}")
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line[0].upper() not in ELEMENTS:
            raise ExtractError(f"Magic's netlist of {cell} holds {line.split()[0]}, "
                               f"which is no kit device, R or C")
        body.append(line)
    return _netlist(cell, body)


def _netlist(cell, lines):
    capacitance = {}
    for line in lines:
        if line[0].upper() == "C":
            first, second, farads = _capacitor(cell, line)
            if first != second:
                pair = frozenset((first, second))
                capacitance[pair] = capacitance.get(pair, 0.0) + farads
    return Netlist(cell, list(lines), capacitance)


def _capacitor(cell, line):
    tokens = line.split()
    if len(tokens) < 4:
        raise ExtractError(f"Magic's netlist of {cell}: {line!r} is not a capacitor line")
    try:
        farads = units.parse(tokens[0], tokens[3], "F")
    except units.UnitError as error:
        raise ExtractError(f"Magic's netlist of {cell}: {error}") from None
    return tokens[1], tokens[2], farads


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


def _call(line):
    """Name, nets, model and parameters of a subcircuit call."""
    tokens = line.split()
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    parameters = {}
    for token in tokens[1 + len(positional):]:
        key, _, value = token.partition("=")
        parameters[key.lower()] = value
    return tokens[0], positional[:-1], (positional[-1] if positional else ""), parameters


# MAGIC'S EXTRACTION FILE

@dataclass(frozen=True)
class Terminal:
    net: str
    area: int = None  # square .ext units, None where Magic gave the terminal no diffusion of its own
    perimeter: int = None


@dataclass(frozen=True)
class Device:
    """One device line of Magic's .ext. The first terminal is the gate, or the body of a resistor."""

    line: int
    kind: str
    model: str
    parameters: dict
    substrate: str
    terminals: tuple


@dataclass(frozen=True)
class Extraction:
    path: Path
    unit: float  # metres per .ext length unit
    names: dict  # model -> {Magic's parameter type: SPICE parameter}
    devices: tuple


def read_extraction(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"Magic wrote no extraction file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractError(f"Magic's extraction file {path} is not readable: {error}") from None
    return parse_extraction(text, path)


def parse_extraction(text, path):
    unit = None
    names = {}
    devices = []
    for number, raw in enumerate(text.splitlines(), 1):
        tokens = EXT_TOKEN.findall(raw)
        if not tokens:
            continue
        keyword = tokens[0][1]
        where = f"Magic's extraction file {path}, line {number}"
        if keyword == "scale":
            if len(tokens) != 4 or not _is_number(tokens[3][1]) or float(tokens[3][1]) <= 0:
                raise ExtractError(f"{where}: garbled scale line")
            unit = float(tokens[3][1]) * 1e-8  # lscale, in centimicrons
        elif keyword == "parameters":
            if len(tokens) < 2 or not tokens[1][1]:
                raise ExtractError(f"{where}: garbled parameters line")
            pairs = [word.partition("=") for _, word in tokens[2:]]
            if not all(key and equals and name for key, equals, name in pairs):
                raise ExtractError(f"{where}: garbled parameters line")
            names[tokens[1][1]] = {key: name for key, _, name in pairs}
        elif keyword == "device":
            devices.append(_device(where, number, tokens))
    if unit is None:
        raise ExtractError(f"Magic's extraction file {path} has no scale line")
    return Extraction(Path(path), unit, names, tuple(devices))


def _device(where, number, tokens):
    garbled = ExtractError(f"{where}: garbled device line")
    quoted = [bool(text) or not word for text, word in tokens]
    words = [text or word for text, word in tokens]
    if len(words) < 8 or any(quoted[:7]) or not all(_is_int(word) for word in words[3:7]):
        raise garbled

    index = 7
    parameters = {}
    while index < len(words) and not quoted[index]:
        key, equals, value = words[index].partition("=")
        if not (key and equals):
            raise garbled
        parameters[key] = value
        index += 1

    rest = list(zip(words[index + 1:], quoted[index + 1:]))
    if index >= len(words) or not rest or len(rest) % 3:
        raise garbled
    terminals = []
    for start in range(0, len(rest), 3):
        (net, net_quoted), (length, length_quoted), (attributes, attributes_quoted) = rest[start:start + 3]
        if not net_quoted or length_quoted or attributes_quoted or not _is_int(length):
            raise garbled
        terminals.append(Terminal(net, *_diffusion(attributes)))
    return Device(number, words[1], words[2], parameters, words[index], tuple(terminals))


def _diffusion(attributes):
    """A terminal's area and perimeter, the first two integers in a row among its attributes."""
    items = attributes.split(",")
    for first, second in zip(items, items[1:]):
        if _is_int(first) and _is_int(second):
            return int(first), int(second)
    return None, None


def _is_int(word):
    return re.fullmatch(r"[+-]?\d+", word) is not None


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


# DEVICES

def check_devices(netlist, extraction):
    """Pairs each MOS and resistor line of Magic's netlist with its device line in the .ext.

    Returns the netlist with the junction area and perimeter of every MOS terminal that
    has no diffusion of its own set to zero.
    """
    cell = netlist.name
    known = {device.model.lower() for device in extraction.devices}
    devices = [device for device in extraction.devices if device.kind in ("msubckt", "rsubckt")]
    checked = {device.model.lower() for device in devices}

    calls = {}
    for index, line in enumerate(netlist.lines):
        if line[0].upper() != "X":
            continue
        call = _call(line)
        name, _, model, _ = call
        if model.lower() not in known:
            raise ExtractError(f"{name} ({model}) in Magic's netlist of {cell} is no device "
                               f"of {extraction.path}")
        if model.lower() in checked:
            calls[index] = call

    expected = [_expected(device, extraction) for device in devices]
    candidates = [[index for index, call in calls.items() if _fits(call, wanted)] for wanted in expected]
    owner = _pair(candidates)
    placed = set(owner.values())
    for position, device in enumerate(devices):
        if position not in placed:
            raise ExtractError(f"Magic's netlist of {cell} has no line for the {device.model} "
                               f"on line {device.line} of {extraction.path}")
    for index, (name, _, model, _) in calls.items():
        if index not in owner:
            raise ExtractError(f"{name} ({model}) in Magic's netlist of {cell} matches no device "
                               f"line of {extraction.path}")

    # Zero the junction of a MOS terminal that Magic gave no area attributes. ext2spice would
    # give it the area of its node in the device's resistance class, which in this kit is
    # Metal1's, so a dummy with source and drain on VSS got all of VSS's Metal1.
    lines = list(netlist.lines)
    for index, position in owner.items():
        _, _, values = expected[position]
        fallback = {name for name, value in values.items() if value is None}
        if fallback:
            lines[index] = " ".join(f"{token.partition('=')[0]}=0"
                                    if token.partition("=")[0].lower() in fallback else token
                                    for token in lines[index].split())
    return _netlist(cell, lines)


def _expected(device, extraction):
    """The model, nets and parameter values that ext2spice writes for device.

    A value is None where ext2spice falls back on the node, for a terminal without area attributes.
    """
    gate, *diffusion = device.terminals
    source = diffusion[0] if diffusion else gate
    drain = diffusion[1] if len(diffusion) > 1 else source
    extra = [terminal.net for terminal in diffusion[2:]]
    if device.kind == "msubckt":
        nets = [drain.net, gate.net, source.net] + extra
    else:
        nets = [source.net, drain.net] + extra
    if device.substrate != "None":
        nets.append(device.substrate)

    unit = extraction.unit
    values = {}
    for key, name in extraction.names.get(device.model, {}).items():
        if key in ("w", "l") and _is_number(device.parameters.get(key, "")):
            values[name.lower()] = float(device.parameters[key]) * unit
        elif len(key) == 2 and key[0] in "ap" and key[1].isdigit():
            terminal = device.terminals[min(int(key[1]), len(device.terminals) - 1)]
            if terminal.area is None:
                values[name.lower()] = None
            elif key[0] == "a":
                values[name.lower()] = terminal.area * unit * unit
            else:
                values[name.lower()] = terminal.perimeter * unit
    return device.model.lower(), nets, values


def _fits(call, wanted):
    _, nets, model, parameters = call
    wanted_model, wanted_nets, values = wanted
    if model.lower() != wanted_model or nets != wanted_nets:
        return False
    for name, value in values.items():
        if name not in parameters:
            return False
        if value is not None:
            try:
                written = units.parse(name, parameters[name], None)
            except units.UnitError:
                return False
            if not math.isclose(written, value, rel_tol=1e-3):
                return False
    return True


def _pair(candidates):
    """Gives each device a line of its own where it can (augmenting paths); returns line -> device."""
    owner = {}

    def place(device, seen):
        for line in candidates[device]:
            if line not in seen:
                seen.add(line)
                if line not in owner or place(owner[line], seen):
                    owner[line] = device
                    return True
        return False

    for device in range(len(candidates)):
        place(device, set())
    return owner


# RESISTOR BODIES

def fold_resistor_bodies(netlist, extraction):
    """Moves the capacitance of each resistor body that only capacitors reach onto the resistor's ends.

    Magic extracts the body of an rppd as a node of its own, which no element but its
    capacitors reaches. A capacitance from the body to another net is shared half and half
    onto the two ends, and a half that lands on that net itself is dropped. The body's
    capacitance to the substrate terminal bn is dropped, because the kit's rppd model holds it.
    """
    cell = netlist.name
    reached = set()
    for line in netlist.lines:
        if line[0].upper() != "C":
            reached.update(_terminals(line))

    bodies = {}
    for device in extraction.devices:
        if device.kind != "rsubckt":
            continue
        if len(device.terminals) != 3:
            raise ExtractError(f"Magic's extraction file {extraction.path}, line {device.line}: "
                               f"the {device.model} has {len(device.terminals) - 1} ends, not 2")
        body, first, second = (terminal.net for terminal in device.terminals)
        if body in reached or body in (first, second, device.substrate):
            continue
        if body in bodies:
            raise ExtractError(f"Magic's extraction file {extraction.path}: node {body} is the body "
                               f"of the resistors on lines {bodies[body][2]} and {device.line}")
        bodies[body] = ((first, second), device.substrate, device.line)
    if not bodies:
        return netlist

    kept = []
    loose = {}
    for line in netlist.lines:
        if line[0].upper() == "C":
            first, second, farads = _capacitor(cell, line)
            if first in bodies or second in bodies:
                if first != second:
                    pair = frozenset((first, second))
                    loose[pair] = loose.get(pair, 0.0) + farads
                continue
        kept.append(line)

    for body, (ends, substrate, _) in bodies.items():
        for pair in [pair for pair in loose if body in pair]:
            farads = loose.pop(pair)
            (other,) = pair - {body}
            if other == substrate:
                continue
            for end in ends:
                if end != other:
                    share = frozenset((end, other))
                    loose[share] = loose.get(share, 0.0) + farads / 2

    names = {line.split()[0].lower() for line in kept}
    number = 0
    for pair, farads in loose.items():
        number += 1
        while f"cfold{number}" in names:
            number += 1
        first, second = sorted(pair)
        kept.append(f"Cfold{number} {first} {second} {farads * 1e15:.6g}f")
    return _netlist(cell, kept)


def capacitor_only_nodes(lines, ports):
    """Nets that no element but capacitors reaches, and that are not ports."""
    reached = set(ports)
    touched = set()
    for line in lines:
        if line[0].upper() == "C":
            touched.update(_terminals(line))
        else:
            reached.update(_terminals(line))
    return sorted(touched - reached)


# RAILS

@dataclass(frozen=True)
class Rails:
    """Resistors to add, terminals to move onto the rail's nodes, and labels that name nets for the moves."""

    resistors: tuple    # (a, b, ohm, tc1)
    moves: tuple        # (element, key net, from, to); key is the gate of a mos or the other end of an rppd
    labels: tuple       # (net, metal, x, y)


def load_rails(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"rails file {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ExtractError(f"rails file {path} is not readable JSON: {error}") from None
    if not isinstance(data, dict) or not all(isinstance(data.get(key), list)
                                             for key in ("resistors", "moves", "labels")):
        raise ExtractError(f"rails file {path} must hold lists of resistors, moves and labels")
    try:
        resistors = tuple(_rail_resistor(path, entry) for entry in data["resistors"])
        moves = tuple(_rail_move(path, entry) for entry in data["moves"])
        labels = tuple((_net(path, entry["net"]), str(entry["layer"]), float(entry["x"]), float(entry["y"]))
                       for entry in data["labels"])
    except (KeyError, TypeError, ValueError) as error:
        raise ExtractError(f"rails file {path}: an entry lacks or garbles {error}") from None
    for _, metal, x, y in labels:
        if metal not in kit.METALS or not (math.isfinite(x) and math.isfinite(y)):
            raise ExtractError(f"rails file {path}: label on {metal!r} at ({x}, {y}) cannot be placed")
    return Rails(resistors, moves, labels)


def _net(path, value):
    if not isinstance(value, str) or not NET_NAME.match(value):
        raise ExtractError(f"rails file {path}: {value!r} is not a SPICE name")
    return value


def _rail_resistor(path, entry):
    ohm, tc1 = float(entry["ohm"]), float(entry["tc1"])
    if not (math.isfinite(ohm) and ohm > 0 and math.isfinite(tc1)):
        raise ExtractError(f"rails file {path}: resistor {entry['a']}-{entry['b']} of {ohm} ohm, tc1 {tc1}")
    return _net(path, entry["a"]), _net(path, entry["b"]), ohm, tc1


def _rail_move(path, entry):
    element = entry["element"]
    if element == "mos":
        key = entry["gate"]
    elif element == "rppd":
        key = entry["other"]
    else:
        raise ExtractError(f"rails file {path}: a move of a {element!r}, which is neither mos nor rppd")
    return element, _net(path, key), _net(path, entry["from"]), _net(path, entry["to"])


def apply_rails(lines, rails, cell):
    """Moves each matching device terminal onto its rail node and adds the rail's resistors.

    A MOS line is 'X d g s b model', an rppd 'X a b sub rppd'. A move that matches no line fails,
    because a device drawn elsewhere than the rail expects would keep its ideal connection.
    """
    lines = list(lines)
    for element, key, old, new in rails.moves:
        moved = 0
        for index, line in enumerate(lines):
            tokens = line.split()
            if tokens[0][0].upper() != "X" or len(tokens) < 5:
                continue
            if element == "mos" and len(tokens) >= 6 and tokens[5].lower() == kit.NMOS:
                drain, gate, source = tokens[1:4]
                if gate != key or old not in (drain, source) or drain == source:
                    continue
                position = 1 if drain == old else 3
            elif element == "rppd" and tokens[4].lower() == "rppd":
                ends = tokens[1:3]
                if sorted(ends) != sorted((key, old)):
                    continue
                position = 1 if ends[0] == old else 2
            else:
                continue
            tokens[position] = new
            lines[index] = " ".join(tokens)
            moved += 1
        if not moved:
            raise ExtractError(f"Magic's netlist of {cell} has no {element} on {key} with an end on {old} "
                               f"to move onto {new}")
    names = {line.split()[0].lower() for line in lines}
    for number, (first, second, ohm, tc1) in enumerate(rails.resistors, start=1):
        name = f"Rrail{number}"
        if name.lower() in names:
            raise ExtractError(f"Magic's netlist of {cell} has an element named {name}")
        lines.append(f"{name} {first} {second} {ohm:.6g} tc1={tc1:g}")
    return lines


# NETLIST

def extract(gds, cell, windings_path, schematic_path, out, work=None, rails_path=None):
    """Writes the extracted netlist of cell to out and returns its text."""
    windings = load_windings(windings_path)
    rails = load_rails(rails_path) if rails_path is not None else None
    ports, body = schematic(schematic_path, cell)
    check_windings(windings_path, windings, body, cell)
    if work is None:
        with tempfile.TemporaryDirectory(prefix="roblen-extract-") as folder:
            return _extract(gds, cell, windings, ports, out, Path(folder), rails)
    return _extract(gds, cell, windings, ports, out, Path(work), rails)


def _extract(gds, cell, windings, ports, out, work, rails=None):
    work.mkdir(parents=True, exist_ok=True)
    labels = rails.labels if rails else ()
    copy = prepare(gds, cell, windings, work / "cut.gds", labels=labels)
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

    body = kept + [winding.line for winding in windings]
    if rails:
        body = apply_rails(body, rails, cell)
    floating = capacitor_only_nodes(body, ports)
    if floating:
        raise ExtractError(f"node {floating[0]} of {cell} is reached only by capacitors "
                           f"and is the body of no resistor in Magic's extraction")

    lines = [f"* generated by roblen extract from {cell}; do not edit",
             f".subckt {cell} {' '.join(ports)}"]
    lines += body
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
    parser.add_argument("--rails", help="rails file that roblen build wrote, for a block with supply rails")
    try:
        arguments = parser.parse_args(argv)
    except ExtractError as error:
        print(f"roblen extract: {error}", file=sys.stderr)
        return 2
    try:
        extract(arguments.gds, arguments.cell, arguments.windings, arguments.schematic,
                arguments.out, arguments.work, arguments.rails)
    except ExtractError as error:
        print(f"roblen extract: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"roblen extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
