#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
import klines  # noqa: E402
import sp  # noqa: E402
from common import BenchError  # noqa: E402
from couplings import CouplingError, find_subcircuit, read_netlist  # noqa: E402
from roblen import spice  # noqa: E402

FOLDER = ROOT / "xschem"
CELL = "dlc6"
SYMBOL = FOLDER / "dlc6.sym"
TESTBENCH = FOLDER / "dlc6_sp_tb.sch"
RCFILE = FOLDER / "xschemrc"
SCHEMATIC_NETLIST = ROOT / "spice" / "dlc6.spice"
TABLE = ROOT / "couplings" / "dlc6.json"

# names that the testbench's code block uses in the netlist folder
NETLIST = "dlc6_sp_tb.spice"
KLINES = "dlc6_klines.spice"
DATA = "dlc6_sp_tb.data"

PRINTED = ("gain_1g_db", "bw_ghz")
XSCHEM_TIMEOUT_S = 120
PIN_LAYER = "5"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PIN = re.compile(rf"B\s+{PIN_LAYER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s*\{{(.*)\}}", re.DOTALL)
# xschem writes this comment in place of an instance whose symbol it cannot find, and exits 0
MISSING = re.compile(r"^\*.*\bIS MISSING\b", re.MULTILINE)


class XschemError(RuntimeError):
    pass


# SYMBOL

def objects(text, where):
    """The top-level objects of an xschem file, each with its property block, which may span lines."""
    found = []
    current = []
    depth = 0
    escaped = False
    for character in text:
        current.append(character)
        if escaped:
            escaped = False
        elif character == "\\":
            escaped = True
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise XschemError(f"{where} has a '}}' without its '{{'")
        elif character == "\n" and depth == 0:
            found.append("".join(current).strip())
            current = []
    if depth != 0:
        raise XschemError(f"{where} ends inside a property block")
    found.append("".join(current).strip())
    return [item for item in found if item]


def pin_name(properties, where):
    names = re.findall(r'(?:^|\s)name=("(?:[^"\\]|\\.)*"|[^\s"]+)', properties)
    if len(names) != 1:
        raise XschemError(f"{where}: a pin has {len(names)} names in {{{properties.strip()}}}")
    # Pins numbered with sim_pinnumber are put in that order on the instance line, not in file order.
    if re.search(r"(?:^|\s)sim_pinnumber=", properties):
        raise XschemError(f"{where}: pin {names[0]} carries sim_pinnumber, and the pins are held in file order")
    return names[0].strip('"')


def symbol_pins(path):
    """The pins of an xschem symbol in file order, which is the order of the nets on its instance line."""
    path = Path(path)
    if not path.is_file():
        raise XschemError(f"symbol {path} is missing")
    text = path.read_text()
    if not text.startswith("v {xschem version="):
        raise XschemError(f"{path} is not an xschem file")

    pins = []
    for item in objects(text, path.name):
        if re.match(rf"B\s+{PIN_LAYER}\s", item):
            match = PIN.fullmatch(item)
            if match is None:
                raise XschemError(f"{path.name}: cannot read the pin {item!r}")
            pins.append(pin_name(match.group(1), path.name))
    if not pins:
        raise XschemError(f"{path.name} has no pins")
    twice = sorted({pin for pin in pins if pins.count(pin) > 1})
    if twice:
        raise XschemError(f"{path.name} has the pin {', '.join(twice)} twice")
    return pins


def subcircuit_ports(netlist_path, cell):
    try:
        return list(find_subcircuit(read_netlist(netlist_path), cell).ports)
    except CouplingError as error:
        raise XschemError(str(error)) from None


def check_symbol(symbol, netlist_path, cell):
    pins = symbol_pins(symbol)
    ports = subcircuit_ports(netlist_path, cell)
    if pins != ports:
        raise XschemError(f"{Path(symbol).name} has the pins {' '.join(pins)}, and .subckt {cell} in "
                          f"{Path(netlist_path).name} the ports {' '.join(ports)}")
    return pins


# NETLIST

def xschem_home():
    """xschem needs HOME/.xschem, and CI starts with an empty HOME, so it is made before every run."""
    home = os.environ.get("HOME")
    if not home:
        raise XschemError("HOME is not set, and xschem needs HOME/.xschem")
    folder = Path(home) / ".xschem"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def netlist(testbench, out, rcfile=RCFILE):
    """Netlists the testbench with xschem in batch mode into out/NETLIST and returns the netlist's text."""
    testbench, out = Path(testbench), Path(out)
    if not testbench.is_file():
        raise XschemError(f"testbench {testbench} is missing")
    if not Path(rcfile).is_file():
        raise XschemError(f"xschemrc {rcfile} is missing")
    program = shutil.which("xschem")
    if program is None:
        raise XschemError("xschem is not on PATH")
    xschem_home()

    out.mkdir(parents=True, exist_ok=True)
    target = out / NETLIST
    target.unlink(missing_ok=True)
    log = out / "xschem.log"
    command = [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "-o", str(out.resolve()),
               "-N", NETLIST, str(testbench.resolve())]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise XschemError(f"xschem ran past {XSCHEM_TIMEOUT_S} s on {testbench.name}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise XschemError(f"xschem exited with {result.returncode} on {testbench.name}; see {log}")
    if not target.is_file():
        raise XschemError(f"xschem wrote no {target}; see {log}")

    text = target.read_text()
    missing = MISSING.search(text)
    if missing:
        raise XschemError(f"{target.name}: {missing.group(0).strip('* ')}; see {log}")
    return text


def instance_nets(netlist_text, cell):
    """Name and nets of the one instance line of cell in a netlist."""
    try:
        lines = spice.logical_lines(netlist_text)
    except ValueError as error:
        raise XschemError(f"netlist: {error}") from None
    found = []
    for line in lines:
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) >= 2 and tokens[0][0] in "xX" and tokens[-1].lower() == cell.lower():
            found.append((tokens[0], tokens[1:-1]))
    if len(found) != 1:
        raise XschemError(f"netlist holds {len(found)} instance lines of {cell}, not one")
    return found[0]


def check_instance(netlist_text, cell, ports, dut=common.DUT):
    """The instance of cell carries the DUT's name, which the K lines use, and the bench's net on every port."""
    name, nets = instance_nets(netlist_text, cell)
    if name.lower() != dut.lower():
        raise XschemError(f"instance {name} of {cell} is not named {dut}, which the K lines name")
    try:
        expected = [common.PORT_NETS[port.upper()] for port in ports]
    except KeyError as error:
        raise XschemError(f".subckt {cell} has the port {error.args[0]}, which the sp bench does not drive") from None
    if [net.lower() for net in nets] != expected:
        raise XschemError(f"instance {name} of {cell} has the nets {' '.join(nets)}, and the ports "
                          f"{' '.join(ports)} need {' '.join(expected)}")
    return nets


# SIMULATION

def spiceinit():
    # The testbench includes the inductor model and the block's netlist by their paths in the project, and
    # ngspice finds them through sourcepath.
    return common.spiceinit() + f"setcs sourcepath = ( $sourcepath {ROOT} )\n"


def simulate(out):
    """Runs the netlist in ngspice in out and returns the printed figures of the sp bench."""
    out = Path(out)
    (out / ".spiceinit").write_text(spiceinit())
    (out / DATA).unlink(missing_ok=True)
    common.simulate(out / NETLIST, out)
    frequency, s = sp.read_sweep(out / DATA, sp.BAND)
    values = sp.figures(frequency, sp.mixed_mode(frequency, s))
    return {name: values[name] for name in PRINTED}


def run(out, symbol=SYMBOL):
    out = Path(out)
    ports = check_symbol(symbol, SCHEMATIC_NETLIST, CELL)
    out.mkdir(parents=True, exist_ok=True)
    try:
        klines.write(out / KLINES, klines.include_text(SCHEMATIC_NETLIST, TABLE, CELL))
    except CouplingError as error:
        raise XschemError(str(error)) from None
    check_instance(netlist(TESTBENCH, out), CELL, ports)
    return simulate(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="dlc6's sp testbench drawn in xschem: netlisted by xschem, run "
                                                 "in ngspice at tt, |Sdd21| at 1 GHz and the bandwidth printed")
    parser.add_argument("--out", default="build/xschem", help="netlist and run folder (default build/xschem)")
    args = parser.parse_args(argv)

    try:
        common.print_figures(run(args.out))
    except (XschemError, BenchError) as error:
        print(f"xschem sp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
