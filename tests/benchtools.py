"""Runs a command bench outside signoff, with a header of our own in place of signoff's."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
IDEAL_WINDING = ROOT / "tests" / "cases" / "couplings" / "inductor_ideal.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
KIT_CORNER = ("cornerMOSlv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def header(folder, kit=False, temp=27, extra=()):
    lines = ["* bench test header"]
    if kit:
        lines += [f".lib {MODELS / entry.split()[0]} {entry.split()[1]}" for entry in KIT_CORNER]
        lines += [".param rsh_tm2=0.011", f".include {ROOT / 'models' / 'inductor.spice'}"]
    else:
        lines.append(f".include {IDEAL_WINDING}")
    lines += [f".temp {temp}", *extra]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_bench(tmp_path, bench, cell, netlist, table, *arguments, kit=False, temp=27, vdd="1.2", timeout=300):
    """Runs benches/BENCH.py on CELL from NETLIST and returns the process and its figures."""
    tmp_path = Path(tmp_path)
    tmp_path.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header(tmp_path, kit, temp)),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_TEMP=str(temp))
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    command = [sys.executable, str(BENCHES / f"{bench}.py"), cell, "--table", str(table), *arguments]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=timeout)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures
