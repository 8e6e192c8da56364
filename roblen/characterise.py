"""dlc6 on its extracted netlist at corners that signoff's runs do not reach: one corner by name, and the crossings."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import corners, provenance
from .corners import CornerError

ROOT = corners.ROOT
CONFIG = ROOT / "signoff" / "dlc6.toml"
DEFAULT_MINUTES = 30            # signoff's own time-out for a bench run
FIGURE = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$")
VARIABLE = re.compile(r"\$([A-Za-z_][A-Za-z0-9_]*)")

# CROSSINGS
# Each locked corner holds supply, temperature and process together; these cross them.
CROSSINGS = (
    ("slow_hot", {"temp": "-40"}),                  # ss cold at 1.14 V
    ("fast_hot", {"vdd": "1.14"}),                  # ff hot at 1.14 V
    ("mos_ss", {"res": "bcs", "cap": "bcs"}),
    ("mos_ff", {"res": "wcs", "cap": "wcs"}),
)
CROSSING_BENCHES = ("sp",)


class CharacteriseError(RuntimeError):
    pass


# CONFIGURATION

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    sense: str          # min or max
    limit: float
    unit: str
    stretch: bool
    samples: int

    def margin(self, value):
        """Distance from the limit in the row's unit, positive when the row holds."""
        return value - self.limit if self.sense == "min" else self.limit - value

    def holds(self, value):
        return self.margin(value) >= 0.0

    def bound(self):
        return f"at {'least' if self.sense == 'min' else 'most'} {self.limit:g}"


@dataclass(frozen=True)
class Bench:
    name: str
    command: str
    minutes: float


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def rows(path=corners.LIMITS):
    """Every row of the specification whose figure a bench prints."""
    found = []
    for entry in _toml(path).get("spec", []):
        try:
            bench, _, figure = entry["figure"].partition(".")
            sense = "min" if "min" in entry else "max"
            found.append(Row(entry["name"], bench, figure, sense, float(entry[sense]), entry.get("unit", ""),
                             bool(entry.get("stretch", False)), int(entry.get("samples", 0))))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{path}: a row lacks or garbles {error}") from None
    if not found:
        raise CharacteriseError(f"{path} holds no row")
    return found


def configuration(path=CONFIG, defines=None):
    """The benches of the sign-off configuration with their [vars] filled in, and the line's extracted netlist."""
    data = _toml(path)
    variables = dict(data.get("vars", {}))
    variables.update(defines or {})

    def fill(text):
        def value(match):
            if match.group(1) not in variables:
                raise CharacteriseError(f"{path}: ${match.group(1)} is not in [vars]")
            return str(variables[match.group(1)])
        return VARIABLE.sub(value, text)

    benches = {}
    for entry in data.get("bench", []):
        if "command" in entry:
            benches[entry["name"]] = Bench(entry["name"], fill(entry["command"]),
                                           float(entry.get("minutes", DEFAULT_MINUTES)))
    line = str(variables.get("line", ""))
    extracted = next((entry.get("extracted") for entry in data.get("cell", []) if entry.get("name") == line), None)
    if not extracted:
        raise CharacteriseError(f"{path}: the line {line!r} has no extracted netlist")
    return benches, ROOT / extracted


# RUNS

def parse_figures(text, source):
    """The 'name = number' lines of a bench's output; any other line fails."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise CharacteriseError(f"{source}: cannot read the line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CharacteriseError(f"{source}: {match.group(1)} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{source}: {match.group(1)} = {match.group(2)} is not finite")
        values[match.group(1)] = value
    if not values:
        raise CharacteriseError(f"{source}: the bench printed no figure")
    return values


def run_bench(bench, corner, netlist, folder, extra=""):
    """Runs a command bench at a corner in its own folder, with the environment that signoff gives it."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"the extracted netlist {netlist} is missing; run make build extract")
    (folder / "header.spice").write_text(corner.header())
    shutil.copyfile(netlist, folder / "cells.spice")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), **corner.environment())
    command = f"{bench.command} {extra}".strip()
    source = f"{bench.name} at {corner.name}"
    try:
        result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=env,
                                capture_output=True, text=True, timeout=bench.minutes * 60)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{source} ran past its {bench.minutes:g} minutes") from None
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        reason = " ".join((result.stderr or result.stdout).split())[-300:]
        raise CharacteriseError(f"{source} failed: {reason} (see {folder / 'command.log'})")
    return parse_figures(result.stdout, source)


def run_many(jobs, workers):
    """Runs (key, bench, corner, netlist, folder[, extra]) jobs on workers threads; the first failure stops the rest."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_bench, *job[1:]): job[0] for job in jobs}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except CharacteriseError:
            for other in futures:
                other.cancel()
            raise
    return results


# TABLE

@dataclass(frozen=True)
class Judged:
    row: Row
    value: float

    @property
    def margin(self):
        return self.row.margin(self.value)

    @property
    def status(self):
        if self.row.holds(self.value):
            return "met"
        return "missed (stretch)" if self.row.stretch else "MISSED"


def judge(figures_by_bench, rows_):
    """Each row whose bench ran, with its figure; a bench that ran without a row's figure fails."""
    judged = []
    for row in rows_:
        if row.samples or row.bench not in figures_by_bench:
            continue
        figures = figures_by_bench[row.bench]
        if row.figure not in figures:
            raise CharacteriseError(f"the {row.bench} bench printed no {row.figure} for row {row.name}")
        judged.append(Judged(row, figures[row.figure]))
    return judged


def describe(corner):
    params = ", ".join(f"{name} {value:g}" for name, value in corner.params)
    return (f"corner {corner.name}: mos {corner.process}, res {corner.res}, cap {corner.cap}, "
            f"{corner.vdd:g} V, {corner.temp:g} C, {params}")


def table(judged, figures_by_bench):
    lines = ["| row | figure | value | limit | margin | unit | status |", "|---|---|---|---|---|---|---|"]
    for item in judged:
        row = item.row
        lines.append(f"| {row.name} | {row.bench}.{row.figure} | {item.value:.4g} | {row.bound()} | "
                     f"{item.margin:+.4g} | {row.unit} | {item.status} |")
    shown = {(item.row.bench, item.row.figure) for item in judged}
    others = [f"{bench}.{name} = {value:.6g}" for bench, figures in figures_by_bench.items()
              for name, value in figures.items() if (bench, name) not in shown]
    if others:
        lines += ["", "Figures without a row: " + ", ".join(others)]
    return "\n".join(lines)


def write_results(folder, corner, figures_by_bench, judged, command=""):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        tree = provenance.commit()
    except provenance.ProvenanceError as error:
        raise CharacteriseError(str(error)) from None
    record = {"generated_by": "roblen/characterise.py", "command": command, "commit": tree, "corner": corner.name, "process": corner.process, "res": corner.res, "cap": corner.cap,
              "vdd": corner.vdd, "temp": corner.temp, "params": dict(corner.params),
              "figures": figures_by_bench,
              "rows": [{"name": item.row.name, "value": item.value, "margin": item.margin, "status": item.status}
                       for item in judged]}
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    (folder / "table.md").write_text(describe(corner) + "\n\n" + table(judged, figures_by_bench) + "\n")


# COMMANDS

def characterise(corner, bench_names, jobs, out, config=CONFIG, limits=corners.LIMITS, command=""):
    """Runs the benches at a corner, writes figures.json and table.md, and returns the judged rows."""
    benches, netlist = configuration(config)
    missing = [name for name in bench_names if name not in benches]
    if missing:
        raise CharacteriseError(f"{config} has no command bench {', '.join(missing)}")
    folder = Path(out) / corner.name
    work = [(name, benches[name], corner, netlist, folder / name) for name in bench_names]
    figures = run_many(work, jobs)
    figures = {name: figures[name] for name in bench_names}
    judged = judge(figures, rows(limits))
    write_results(folder, corner, figures, judged, command)
    return figures, judged


def specification_benches(limits=corners.LIMITS):
    """The benches that the specification's rows read, in their order of first use."""
    names = []
    for row in rows(limits):
        if row.bench not in names and row.bench != "dlc6":
            names.append(row.bench)
    return tuple(names)


def jobs_count(text):
    try:
        value = int(text)
    except ValueError:
        raise CharacteriseError(f"--jobs {text!r} is not a whole number") from None
    if value < 1:
        raise CharacteriseError(f"--jobs {value} must be 1 or more")
    return value


def _report(corner, figures, judged):
    print(describe(corner))
    print(table(judged, figures))
    return [item for item in judged if item.status == "MISSED"]


def bench_main(argv=None):
    parser = argparse.ArgumentParser(prog="roblen bench", description="every bench of the specification on the "
                                     "extracted block at one corner, each figure beside its row and margin")
    parser.add_argument("--corner", required=True,
                        help="a locked corner, or a section of the kit's cornerMOSlv (mos_tt, mos_ss, ...)")
    parser.add_argument("--res", help="resistor corner (typ, bcs, wcs)")
    parser.add_argument("--cap", help="capacitor corner (typ, bcs, wcs)")
    parser.add_argument("--vdd", help="supply in V")
    parser.add_argument("--temp", help="temperature in C")
    parser.add_argument("--jobs", default="2", help="benches run at a time, one ngspice thread each")
    parser.add_argument("--out", default="build/bench")
    args = parser.parse_args(argv)
    try:
        jobs = jobs_count(args.jobs)
        corner = corners.resolve(args.corner, args.res, args.cap, args.vdd, args.temp)
        figures, judged = characterise(corner, specification_benches(), jobs, args.out,
                                       command=" ".join(["roblen bench", *(argv if argv is not None else sys.argv[1:])]))
    except (CornerError, CharacteriseError) as error:
        print(f"roblen bench: {error}", file=sys.stderr)
        return 2
    missed = _report(corner, figures, judged)
    print(f"results in {Path(args.out) / corner.name}")
    if missed:
        print(f"roblen bench: {len(missed)} row(s) missed at {corner.name}: "
              f"{', '.join(item.row.name for item in missed)}", file=sys.stderr)
        return 1
    return 0


def crossings_main(argv=None):
    parser = argparse.ArgumentParser(prog="roblen crossings",
                                     description="the sp bench on the extracted block at the crossings of the corners")
    parser.add_argument("--jobs", default="2", help="runs at a time, one ngspice thread each")
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args(argv)
    try:
        jobs = jobs_count(args.jobs)
        chosen = [corners.resolve(name, **overrides) for name, overrides in CROSSINGS]
        benches, netlist = configuration()
        work = [((corner.name, bench), benches[bench], corner, netlist, Path(args.out) / corner.name / bench)
                for corner in chosen for bench in CROSSING_BENCHES]
        results = run_many(work, jobs)
        row_list = rows()
        summary = []
        for corner in chosen:
            figures = {bench: results[(corner.name, bench)] for bench in CROSSING_BENCHES}
            judged = judge(figures, row_list)
            write_results(Path(args.out) / corner.name, corner, figures, judged,
                          " ".join(["roblen crossings", *(argv if argv is not None else sys.argv[1:])]))
            summary.append((corner, figures, judged))
    except (CornerError, CharacteriseError) as error:
        print(f"roblen crossings: {error}", file=sys.stderr)
        return 2
    missed = []
    for corner, figures, judged in summary:
        missed += [(corner.name, item.row.name) for item in _report(corner, figures, judged)]
        print()
    if missed:
        print("roblen crossings: missed " + ", ".join(f"{row} at {corner}" for corner, row in missed), file=sys.stderr)
        return 1
    return 0
