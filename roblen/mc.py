"""roblen mc: the sp and op benches on fixed-seed mismatch samples of the extracted block at tt."""

import argparse
import json
import math
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import provenance

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/dlc6.toml"
LIMITS = ROOT / "signoff" / "dlc6.limits.toml"
BENCHES = ("sp", "op")
CORNER = "tt"
SAMPLE_RANGE = (1, 1000)
# signoff folds a seed S onto abs(S) % 100000, so no other seed gives a draw of its own
SEED_RANGE = (0, 99_999)
SEED_STRIDE = 10_000
SIGNOFF_LEAST_SAMPLES = 2   # signoff sim takes --samples 0, or 2 or more
HISTOGRAMS = ("sp.bw_ghz", "sp.conversion_db")
BINS = 20
GENERATED_BY = "roblen mc (roblen/mc.py)"

FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
ROW_LINE = re.compile(r"row (\S+), ([^:]+): ")
WHOLE = re.compile(r"[0-9]+")

DESCRIPTION = f"""\
Runs the sp and op benches on N mismatch samples of the extracted block dlc6 at tt through
`signoff sim`, and prints every figure's count, minimum, median, maximum, mean and sample
standard deviation (ddof = 1) with the samples that miss a binding or a stretch row of
signoff/dlc6.limits.toml. Writes summary.json, histograms of sp.bw_ghz and sp.conversion_db and
signoff's own runs under OUT.

SEED picks the draw. signoff numbers the samples of seed S as S * 10000 + 1, S * 10000 + 2, ...
(--seed 7 gives samples 70001, 70002, ...), so the draws of two seeds never share a sample.
`signoff run` uses seed 0, whose samples 1 to 40 are the mismatch rows' samples, so --seed 0
repeats them and --seed 1 (the make default) draws samples that signoff run never sees.
N is a whole number from {SAMPLE_RANGE[0]} to {SAMPLE_RANGE[1]} and SEED one from {SEED_RANGE[0]} to {SEED_RANGE[1]}."""


class MonteCarloError(ValueError):
    """An input is refused, or a run or sample cannot be read. The message is one line."""


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MonteCarloError(message)


# INPUTS

def whole_number(name, text, least, most, meaning=""):
    # a long string of digits is refused before int(), which stops at 4300 digits
    if not isinstance(text, str) or not WHOLE.fullmatch(text) or len(text) > 9 or not least <= int(text) <= most:
        raise MonteCarloError(f"{name} takes a whole number from {least} to {most}{meaning}, not {text!r}")
    return int(text)


def samples_count(text):
    return whole_number("--samples", text, *SAMPLE_RANGE)


def seed_value(text):
    return whole_number("--seed", text, *SEED_RANGE, " (signoff folds any other seed onto one of these)")


def jobs_count(text):
    return whole_number("--jobs", text, 1, 64)


def parse(arguments):
    parser = _Parser(prog="roblen mc", description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--samples", default="200", metavar="N", help="mismatch samples, 1 to 1000")
    parser.add_argument("--seed", default="1", help="the draw, 0 to 99999; signoff run's is 0")
    parser.add_argument("--jobs", default="2", help="cores for signoff")
    parser.add_argument("--out", default="build/mc", help="folder for the results and signoff's runs")
    options = parser.parse_args(arguments)
    options.samples = samples_count(options.samples)
    options.seed = seed_value(options.seed)
    options.jobs = jobs_count(options.jobs)
    if not options.out:
        raise MonteCarloError("--out takes a folder, not ''")
    options.out = Path(options.out).resolve()
    if options.out.exists() and not options.out.is_dir():
        raise MonteCarloError(f"--out {options.out} is a file")
    return options


def sample_numbers(seed, count):
    """signoff's numbers for the first COUNT samples of a seed, as its spec check draws them."""
    return [abs(seed) % 100_000 * SEED_STRIDE + index + 1 for index in range(count)]


# STATISTICS

def _numbers(values):
    if isinstance(values, (str, bytes, dict)) or not hasattr(values, "__iter__"):
        raise MonteCarloError(f"values must be a list of numbers, not {values!r}")
    numbers = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float, numpy.integer, numpy.floating)):
            raise MonteCarloError(f"{value!r} is not a number")
        if not math.isfinite(value):
            raise MonteCarloError(f"{value!r} is not a finite number")
        numbers.append(float(value))
    if not numbers:
        raise MonteCarloError("there are no values")
    return numpy.array(numbers)


def minimum(values):
    return float(numpy.min(_numbers(values)))


def maximum(values):
    return float(numpy.max(_numbers(values)))


def median(values):
    ordered = numpy.sort(_numbers(values))
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return float(ordered[middle])
    return float((ordered[middle - 1] + ordered[middle]) / 2)


def mean(values):
    return float(numpy.mean(_numbers(values)))


def sample_deviation(values):
    """The sample standard deviation (ddof = 1), or None for a single value, where it is not defined."""
    numbers = _numbers(values)
    if len(numbers) < 2:
        return None
    return float(numpy.std(numbers, ddof=1))


# ROWS OF THE SPECIFICATION

@dataclass(frozen=True)
class Row:
    name: str
    figure: str             # bench.name
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False

    def missed_by(self, value):
        """Whether a value lies beyond the limit. A value exactly at the limit meets it."""
        return (self.min is not None and value < self.min) or (self.max is not None and value > self.max)


def read_rows(path=LIMITS):
    """Every [[spec]] row of the limits file that has a limit."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise MonteCarloError(f"limits {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MonteCarloError(f"limits {path}: {error}") from None
    entries = data.get("spec", [])
    if not isinstance(entries, list) or not entries:
        raise MonteCarloError(f"limits {path} holds no [[spec]] row")

    rows = []
    for entry in entries:
        name = entry.get("name", "?") if isinstance(entry, dict) else "?"
        if not isinstance(entry, dict) or not isinstance(entry.get("figure"), str) or "." not in entry["figure"]:
            raise MonteCarloError(f"limits {path}: row {name} has no figure of the form bench.name")
        bounds = {}
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise MonteCarloError(f"limits {path}: row {name} has {key} = {value!r}, which is not a number")
            bounds[key] = None if value is None else float(value)
        if bounds["min"] is None and bounds["max"] is None:
            continue
        rows.append(Row(name, entry["figure"], bounds["min"], bounds["max"], str(entry.get("unit", "")),
                        entry.get("stretch") is True))
    return rows


def misses(values, rows):
    """How many values lie beyond at least one of the rows' limits, or None when there is no row."""
    numbers = _numbers(values)
    if not rows:
        return None
    return sum(1 for value in numbers if any(row.missed_by(value) for row in rows))


def statistics(figures, rows):
    """{figure: statistics} for figures given as {figure: [one value a sample]}."""
    table = {}
    for figure, values in figures.items():
        own = [row for row in rows if row.figure == figure]
        table[figure] = {
            "count": len(values), "minimum": minimum(values), "median": median(values), "maximum": maximum(values),
            "mean": mean(values), "std": sample_deviation(values),
            "binding_misses": misses(values, [row for row in own if not row.stretch]),
            "stretch_misses": misses(values, [row for row in own if row.stretch]),
        }
    return table


# SAMPLE FOLDERS

def read_figures(path):
    """{name: value} of a bench's command.log, in which every line must be a figure."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing, so the run left no figures")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MonteCarloError(f"{path}:{number}: cannot read {line.strip()!r} as a figure")
        if match.group(1) in figures:
            raise MonteCarloError(f"{path}:{number}: {match.group(1)} is printed twice")
        figures[match.group(1)] = value
    if not figures:
        raise MonteCarloError(f"{path} holds no figure")
    return figures


def collect(spec, benches, numbers, corner=CORNER):
    """The nominal run's figures and every sample's, keyed bench.name, from signoff's spec folder."""
    spec = Path(spec)
    nominal, samples = {}, {number: {} for number in numbers}
    for bench in benches:
        folder = spec / bench
        prefix = f"{corner}_sample_"
        found = {int(path.name[len(prefix):]) for path in folder.glob(prefix + "*")
                 if path.is_dir() and path.name[len(prefix):].isdigit()}
        if stray := sorted(found - set(numbers)):
            raise MonteCarloError(f"{folder} holds samples that were not asked for ({', '.join(map(str, stray[:5]))})")
        if len(found) < len(numbers):
            raise MonteCarloError(f"{folder} holds {len(found)} of the {len(numbers)} samples asked for")

        nominal.update({f"{bench}.{name}": value
                        for name, value in read_figures(folder / corner / "command.log").items()})
        logs = {number: read_figures(folder / f"{prefix}{number}" / "command.log") for number in numbers}
        names = list(dict.fromkeys(name for figures in logs.values() for name in figures))
        for number, figures in logs.items():
            if lacking := [name for name in names if name not in figures]:
                raise MonteCarloError(f"sample {number} of {bench} lacks {', '.join(lacking)}, "
                                      "which other samples print")
            samples[number].update({f"{bench}.{name}": figures[name] for name in names})
    return nominal, samples


# SIGNOFF

def signoff_command(samples, seed, jobs, out):
    # signoff sim refuses --samples 1, so a single sample is taken as the first of two
    return ["signoff", "sim", CONFIG, *BENCHES, "--corner", CORNER,
            "--samples", str(max(samples, SIGNOFF_LEAST_SAMPLES)), "--seed", str(seed),
            "-j", str(jobs), "--out", str(out)]


def check_signoff(code, text, stretch=()):
    """Refuse a signoff sim whose runs failed. Exit 1 with every run done only says that a binding row was missed.

    stretch names the stretch rows, whose misses never change the exit code."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    last = lines[-1] if lines else "no output"
    if code not in (0, 1):
        raise MonteCarloError(f"signoff sim exited with {code}: {last}")
    failed = [line for line in lines if re.search(r"\b\d+ of \d+ runs failed\b", line)]
    statuses = [(match.group(1), match.group(2)) for match in map(ROW_LINE.match, lines) if match]
    unread = [f"row {name}, {status}" for name, status in statuses if status not in ("met", "missed", "measured")]
    if failed or unread:
        raise MonteCarloError(f"signoff sim: {(failed + unread)[0]}")
    if not last.startswith("Not a sign-off. Extracted netlists"):
        raise MonteCarloError(f"signoff sim did not run the extracted netlists: {last}")
    if code == 1 and not any(status == "missed" and name not in stretch for name, status in statuses):
        raise MonteCarloError(f"signoff sim exited with 1 and no binding row missed: {last}")


def run_signoff(command, log, stretch=()):
    try:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise MonteCarloError(f"signoff did not start: {error}") from None
    log.write_text(f"# output of {shlex.join(command)}, run by {GENERATED_BY} in {ROOT}\n{done.stdout}")
    try:
        check_signoff(done.returncode, done.stdout, stretch)
    except MonteCarloError as error:
        raise MonteCarloError(f"{error}; see {log}") from None


# PROVENANCE

def commit():
    """The tree's commit, with '+ changes' when the tree differs from it."""
    try:
        return provenance.commit(ROOT)
    except provenance.ProvenanceError as error:
        raise MonteCarloError(str(error)) from None


# OUTPUT

def png_name(figure):
    return f"{figure.partition('.')[2]}.png"


def _text(value, digits=6):
    return "-" if value is None else f"{value:.{digits}g}"


def table_lines(table):
    header = ("figure", "count", "min", "median", "max", "mean", "std", "miss", "miss stretch")
    rows = [(figure, str(entry["count"]), *(_text(entry[key]) for key in ("minimum", "median", "maximum", "mean")),
             "not defined" if entry["std"] is None else _text(entry["std"], 3),
             _text(entry["binding_misses"]), _text(entry["stretch_misses"]))
            for figure, entry in table.items()]
    widths = [max(len(line[column]) for line in (header, *rows)) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                      for column, (cell, width) in enumerate(zip(line, widths))).rstrip() for line in (header, *rows)]


def histogram(path, figure, values, rows, caption):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    own = [row for row in rows if row.figure == figure]
    if not own:
        raise MonteCarloError(f"no row of the limits names {figure}, so its histogram has no limit to draw")
    limits = {}
    for row in own:
        for sense, bound in (("at least", row.min), ("at most", row.max)):
            if bound is not None:
                limits.setdefault((bound, sense), []).append(row.name + " (stretch)" * row.stretch)
    unit = own[0].unit
    low, high = minimum(values), maximum(values)
    if low == high:
        low, high = low - 0.5, high + 0.5
    edges = numpy.linspace(low, high, BINS + 1)

    drawing = Figure(figsize=(8, 6), layout="constrained")
    FigureCanvasAgg(drawing)
    spread, span = drawing.subplots(2, 1, height_ratios=[3, 1])
    spread.hist(values, bins=edges, color="tab:blue", edgecolor="black", linewidth=0.5)
    spread.set_xlabel(f"{figure} ({unit}), {BINS} equal bins from the least to the greatest sample")
    spread.set_ylabel("samples")
    spread.yaxis.set_major_locator(MaxNLocator(integer=True))
    spread.set_title(f"{figure}: {len(values)} mismatch samples at {CORNER}")

    # the limit often lies far from the samples, so a second axis spans both
    span.vlines(values, 0, 1, color="tab:blue", linewidth=0.8)
    for (bound, sense), names in sorted(limits.items()):
        label = f"{', '.join(names)}: {sense} {bound:g} {unit}"
        span.axvline(bound, color="tab:red", linestyle="--", label=label)
        if low <= bound <= high:
            spread.axvline(bound, color="tab:red", linestyle="--")
    reach = [*values, *(bound for bound, _ in limits)]
    margin = 0.05 * (max(reach) - min(reach)) or 0.5
    span.set_xlim(min(reach) - margin, max(reach) + margin)
    span.set_ylim(0, 1.8)      # room for the legend above the samples
    span.set_yticks([])
    span.set_xlabel(f"{figure} ({unit}): every sample and the row's limit")
    span.legend(loc="upper center", fontsize=8)
    drawing.supxlabel(caption, fontsize=7, x=0.01, ha="left")

    scratch = path.with_name(f".{path.name}.part")
    drawing.savefig(scratch, format="png", dpi=110,
                    metadata={"Software": GENERATED_BY, "Description": caption})
    scratch.replace(path)


def write_summary(path, summary):
    scratch = path.with_name(f".{path.name}.part")
    scratch.write_text(json.dumps(summary, indent=1) + "\n")
    scratch.replace(path)


# COMMAND

def run(options, command_text):
    out = options.out
    numbers = sample_numbers(options.seed, options.samples)
    rows = read_rows()
    tree = commit()
    for stale in ("summary.json", *map(png_name, HISTOGRAMS)):
        (out / stale).unlink(missing_ok=True)
    out.mkdir(parents=True, exist_ok=True)

    command = signoff_command(options.samples, options.seed, options.jobs, out / "signoff")
    if shutil.which("signoff") is None:
        raise MonteCarloError("signoff is not on PATH")
    print(f"running {shlex.join(command)}", flush=True)
    run_signoff(command, out / "signoff.log", {row.name for row in rows if row.stretch})

    asked = sample_numbers(options.seed, max(options.samples, SIGNOFF_LEAST_SAMPLES))
    nominal, found = collect(out / "signoff" / "spec", BENCHES, asked)
    samples = [(number, found[number]) for number in numbers]
    figures = {name: [values[name] for _, values in samples] for name in samples[0][1]}
    if stray := sorted({row.figure for row in rows if row.figure.split(".")[0] in BENCHES} - set(figures)):
        raise MonteCarloError(f"the limits name {', '.join(stray)}, which the benches did not print")
    table = statistics(figures, rows)
    if options.samples < SIGNOFF_LEAST_SAMPLES:
        print(f"signoff sim takes 2 samples or more, so it ran {asked[0]} and {asked[1]}, "
              f"and only {asked[0]} is counted")
    for line in table_lines(table):
        print(line)
    print("std is the sample standard deviation (ddof = 1), not defined for one sample. miss and miss stretch "
          f"count the samples beyond a binding or a stretch row of {LIMITS.relative_to(ROOT)}, "
          "and - marks a figure that no row uses.")

    caption = (f"{command_text}\nN = {options.samples} mismatch samples of sp and op at {CORNER} "
               f"on the extracted dlc6, seed {options.seed} (signoff samples {numbers[0]} to {numbers[-1]}), "
               f"commit {tree}")
    for figure in HISTOGRAMS:
        if figure not in figures:
            raise MonteCarloError(f"the benches did not print {figure}, so it has no histogram")
        histogram(out / png_name(figure), figure, figures[figure], rows, caption)

    write_summary(out / "summary.json", {
        "generated_by": GENERATED_BY,
        "command": command_text,
        "signoff_command": shlex.join(command),
        "seed": options.seed,
        "samples": options.samples,
        "sample_numbers": numbers,
        "commit": tree,
        "corner": CORNER,
        "block": "dlc6, extracted",
        "limits": str(LIMITS.relative_to(ROOT)),
        "std": "sample standard deviation, ddof = 1; null for one sample",
        "rows": [{"name": row.name, "figure": row.figure, "min": row.min, "max": row.max, "unit": row.unit,
                  "stretch": row.stretch, "misses": misses(figures[row.figure], [row])}
                 for row in rows if row.figure in figures],
        "statistics": table,
        "nominal": nominal,
        "runs": [{"sample": number, "figures": values} for number, values in samples],
    })
    print(f"wrote {out / 'summary.json'}, {', '.join(map(png_name, HISTOGRAMS))} "
          f"and signoff's runs in {out / 'signoff'}")
    return 0


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    try:
        options = parse(arguments)
    except SystemExit as done:       # --help
        return done.code or 0
    except MonteCarloError as error:
        print(f"roblen mc: {error}", file=sys.stderr)
        return 2
    print(f"seed {options.seed}: signoff samples {sample_numbers(options.seed, 1)[0]} to "
          f"{sample_numbers(options.seed, options.samples)[-1]}, N = {options.samples}", flush=True)
    try:
        return run(options, shlex.join(["roblen", "mc", *arguments]))
    except MonteCarloError as error:
        print(f"roblen mc: {error}", file=sys.stderr)
        return 1
