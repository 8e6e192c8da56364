"""What every dlc6 bench shares: signoff's environment, the DUT and its bias, K lines and ngspice."""

import argparse
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

from couplings import CouplingError, find_subcircuit, k_lines, load_table, read_netlist

TEMPLATES = Path(__file__).resolve().parent / "templates"
KIT = "ihp-sg13g2"
DUT = "xdut"
TIMEOUT_S = 900

PORT_NETS = {"INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "VDDC": "vddc", "VSS": "0", "VDD": "vdd"}
REQUIRED_PORTS = ("INP", "INN", "OUTP", "OUTN", "VDDC", "VSS")
OWN_BIAS = "block"

# ngspice exits 0 after a fatal error in a .control run, so the log is searched too. A singular
# matrix means a node that only capacitors reach, and the operating point that a failed stepping
# falls back to cannot be trusted, so both fail the run.
FAILURE = re.compile(r"error|aborted|singular matrix|stepping failed|timestep too small", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    cell: str
    vdd: float
    temp: float
    run_dir: Path
    header: Path
    netlist_path: Path
    netlist: str
    pins: tuple
    has_vdd: bool
    vg: object          # None when the block biases its own line, else the bench's feed in V


# ENVIRONMENT

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def finite(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"cannot parse {name} = {text!r} as a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {text!r} is not a finite number")
    return value


def pins(netlist_text, cell):
    ports = find_subcircuit(netlist_text, cell).ports
    upper = [port.upper() for port in ports]
    unknown = [port for port in ports if port.upper() not in PORT_NETS]
    if unknown:
        raise BenchError(f"{cell} has ports {', '.join(unknown)} that the benches do not drive")
    missing = [port for port in REQUIRED_PORTS if port not in upper]
    if missing:
        raise BenchError(f"{cell} lacks the ports {', '.join(missing)}")
    return tuple(PORT_NETS[port] for port in upper), "VDD" in upper


def line_bias(text, cell, has_vdd):
    """None for a block that biases its own line from VDD, else the gate bias that the bench feeds."""
    if text == OWN_BIAS:
        if not has_vdd:
            raise BenchError(f"{cell} has no VDD pin to bias its own line; give --vg in volts")
        return None
    vg = finite(text, "--vg")
    if has_vdd:
        raise BenchError(f"{cell} biases its own line from VDD, so --vg must be {OWN_BIAS}")
    if not 0.0 < vg < 2.0:
        raise BenchError(f"--vg = {text} is outside 0 to 2 V")
    return vg


def start(cell, vg_text):
    """Reads signoff's environment and the DUT's netlist for one run of a bench."""
    vdd = finite(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temp = finite(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    run_dir = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist_path = Path(environment("SIGNOFF_NETLIST")).resolve()
    if not header.is_file():
        raise BenchError(f"header {header} is missing")
    netlist = read_netlist(netlist_path)
    pin_nets, has_vdd = pins(netlist, cell)
    vg = line_bias(vg_text, cell, has_vdd)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit())
    return Run(cell, vdd, temp, run_dir, header, netlist_path, netlist, pin_nets, has_vdd, vg)


def spiceinit():
    root = environment("PDK_ROOT")
    source = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"the kit's {source} is missing")
    return source.read_text().rstrip("\n") + "\nset num_threads=1\n"


def arguments(description):
    """The command line that every bench takes; a bench adds its own options."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cell")
    parser.add_argument("--table", help="coupling table (default build/couplings/CELL.json)")
    parser.add_argument("--vg", default=OWN_BIAS,
                        help="gate bias of the line in V, or block when the cell biases its own line")
    return parser


def prepare(args, scale=1.0):
    """The run, the coupling table and its K lines for a bench's parsed arguments."""
    run = start(args.cell, args.vg)
    table, lines = couplings(run, Path(args.table or f"build/couplings/{args.cell}.json"), scale)
    return run, table, lines


# DECKS

def template(name):
    loader = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                keep_trailing_newline=True)
    return loader.get_template(name)


def couplings(run, table_path, scale=1.0):
    """K lines for the run's DUT from the coupling table, k multiplied by scale."""
    table = load_table(table_path)
    lines = k_lines(run.netlist, run.cell, DUT, table, scale)
    return table, lines


def check_k_lines(deck, table):
    """A deck must carry exactly one K line for every pair of the coupling table."""
    written = [line for line in deck.splitlines() if re.match(r"\s*k\S*\s+l\.", line, re.IGNORECASE)]
    rows = table.get("pairs") if isinstance(table, dict) else None
    if not isinstance(rows, list):
        raise CouplingError("coupling table has no list of pairs")
    if len(written) != len(rows):
        raise CouplingError(f"the deck holds {len(written)} K lines and the coupling table {len(rows)} pairs")


def write_deck(run, name, text, table):
    check_k_lines(text, table)
    path = run.run_dir / name
    path.write_text(text)
    return path


def deck_values(run, couplings_lines, **values):
    """The values that every bench template reads."""
    return dict(cell=run.cell, header=run.header, netlist=run.netlist_path, couplings=couplings_lines,
                pins=run.pins, has_vdd=run.has_vdd, vg=None if run.vg is None else f"{run.vg:g}",
                vdd=f"{run.vdd:g}", dut=DUT, **values)


# NGSPICE

def simulate(deck_path, run_dir, timeout=TIMEOUT_S):
    """Runs ngspice in batch mode in run_dir and returns its output, which is also kept as a log."""
    log_path = deck_path.with_suffix(".log")
    env = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice on {deck_path.name} ran past {timeout} s") from None
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    log_path.write_text(output)
    errors = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {deck_path.name} ({shown}); see {log_path}")
    return output


def figure(output, name, log_path):
    """The last value that ngspice printed as 'name = number'."""
    lines = [line for line in output.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise BenchError(f"vector {name} is missing from {log_path}")
    return finite(lines[-1].split("=", 1)[1].strip(), f"{name} in {log_path}")


def columns(path, count):
    """The rows of a wrdata file as lists of count floats."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise BenchError(f"{path.name} line {number} has {len(fields)} columns, not {count}")
        rows.append([finite(field, f"{path.name} line {number}") for field in fields])
    if not rows:
        raise BenchError(f"{path.name} holds no rows")
    return rows


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} = {value} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
