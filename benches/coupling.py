#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import jinja2

from couplings import CouplingError, find_subcircuit, k_lines, load_table, read_netlist

TEMPLATES = Path(__file__).resolve().parent / "templates"
KIT = "ihp-sg13g2"
DUT = "xdut"
TIMEOUT_S = 600

PORT_NETS = {"INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "VDDC": "vddc", "VSS": "0", "VDD": "vdd"}
REQUIRED_PORTS = ("INP", "INN", "OUTP", "OUTN", "VDDC", "VSS")

# SWEEP
POINTS = 30  # 1 GHz steps, so 20 GHz is a sweep point
START_HZ = 1e9
STOP_HZ = 30e9
AT_HZ = 20e9

FIGURE = "s21_20g_db"


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def finite(text, name):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"cannot parse {name} = {text!r} as a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {text!r} is not a finite number")
    return value


def pins(netlist_text, cell):
    ports = find_subcircuit(netlist_text, cell).ports
    upper = [port.upper() for port in ports]
    unknown = [port for port in ports if port.upper() not in PORT_NETS]
    if unknown:
        raise BenchError(f"{cell} has ports {', '.join(unknown)} that the coupling bench does not drive")
    missing = [port for port in REQUIRED_PORTS if port not in upper]
    if missing:
        raise BenchError(f"{cell} lacks the ports {', '.join(missing)}")
    return [PORT_NETS[port] for port in upper], "VDD" in upper


def spiceinit():
    root = environment("PDK_ROOT")
    source = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"the kit's {source} is missing")
    return source.read_text().rstrip("\n") + "\nset num_threads=1\n"


def render(template, **values):
    return template.render(points=POINTS, start_hz=f"{START_HZ:g}", stop_hz=f"{STOP_HZ:g}",
                           at_hz=f"{AT_HZ:g}", **values)


def simulate(deck_path, run_dir):
    log_path = deck_path.with_suffix(".log")
    env = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice on {deck_path.name} ran past {TIMEOUT_S} s") from None
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    log_path.write_text(output)

    # ngspice exits 0 after a fatal error in a .control run, so the log is searched too. A singular
    # matrix means a node that only capacitors reach, and the operating point that a failed stepping
    # falls back to cannot be trusted, so both fail the run.
    errors = [line.strip() for line in output.splitlines()
              if re.search(r"error|aborted|singular matrix|stepping failed", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {deck_path.name} ({shown}); see {log_path}")
    return figure(output, FIGURE, log_path)


def figure(output, name, log_path):
    lines = [line for line in output.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"vector {name} is missing from {log_path}")
    return finite(lines[-1].split("=", 1)[1].strip(), f"{name} in {log_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="|S21| at 20 GHz with the coupling table's k and with k = 0")
    parser.add_argument("cell", nargs="?", default="lcsection")
    parser.add_argument("--table", help="coupling table (default build/couplings/CELL.json)")
    parser.add_argument("--vg", default="0.6", help="gate bias of the line in V")
    parser.add_argument("--scale", default="1", help="factor on every k, -1 for reversed windings")
    args = parser.parse_args(argv)

    try:
        vg = finite(args.vg, "--vg")
        scale = finite(args.scale, "--scale")
        vdd = finite(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        run_dir = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist_path = Path(environment("SIGNOFF_NETLIST")).resolve()
        table_path = Path(args.table or f"build/couplings/{args.cell}.json")
        if not header.is_file():
            raise BenchError(f"header {header} is missing")

        table = load_table(table_path)
        netlist = read_netlist(netlist_path)
        pin_nets, has_vdd = pins(netlist, args.cell)
        runs = (("coupled", f"k scaled by {scale:g}", k_lines(netlist, args.cell, DUT, table, scale)),
                ("uncoupled", "k = 0", k_lines(netlist, args.cell, DUT, table, 0.0)))

        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / ".spiceinit").write_text(spiceinit())
        loader = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                    keep_trailing_newline=True)
        template = loader.get_template("coupling.sp.j2")

        values = {}
        for label, title, couplings in runs:
            deck = render(template, cell=args.cell, title=title, header=header, netlist=netlist_path,
                          couplings=couplings, pins=pin_nets, has_vdd=has_vdd, vg=f"{vg:g}", vdd=f"{vdd:g}")
            deck_path = run_dir / f"coupling_{label}.sp"
            deck_path.write_text(deck)
            values[label] = simulate(deck_path, run_dir)
    except (BenchError, CouplingError) as error:
        print(f"coupling bench: {error}", file=sys.stderr)
        return 1

    print(f"s21_20g_db = {values['coupled']:.6f}")
    print(f"s21_20g_k0_db = {values['uncoupled']:.6f}")
    print(f"coupling_delta_db = {values['coupled'] - values['uncoupled']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
