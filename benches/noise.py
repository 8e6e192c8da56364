#!/usr/bin/env python3
"""Differential noise figure at 10 GHz over a 100 ohm source held at 290 K."""

import math
import sys
from pathlib import Path

import common
from common import BenchError, figure, finite, simulate
from couplings import CouplingError

# SWEEP
POINTS = 3  # 9, 10 and 11 GHz
START_HZ = 9e9
STOP_HZ = 11e9
AT_HZ = 10e9
# the datasheet's sweep, in 0.5 GHz steps so that 10 GHz is a point of it
SPECTRUM_POINTS = 120
SPECTRUM_START_HZ = 0.5e9
SPECTRUM_STOP_HZ = 60e9
CURVE = "noise_figure.txt"

# SOURCE
SOURCE_TEMP_C = 16.85  # 290 K
TEMP_TOLERANCE_C = 1e-6

SPECTRA = "noise_spectra.txt"
VECTORS = ("frequency", "onoise_spectrum", "onoise_rsrc_p", "onoise_rsrc_n")

# ngspice sums the generators' powers into onoise_spectrum, so the total can fall below the
# source's share only by rounding of the printed digits.
FLOOR_DB = -1e-6


# FIGURE

def checked_density(value, name):
    if value is None:
        raise BenchError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{name} = {value!r} is not a finite number")
    if value <= 0.0:
        raise BenchError(f"{name} = {value!r} V/sqrt(Hz) must be above zero")
    return float(value)


def noise_figure_db(total, source_p, source_n):
    """Noise figure in dB from the output noise densities: the total and each source resistor's share."""
    total = checked_density(total, "total output noise")
    source_p = checked_density(source_p, "output noise of rsrc_p")
    source_n = checked_density(source_n, "output noise of rsrc_n")

    # in logarithms, so that no square or ratio can underflow or overflow
    value = 20.0 * (math.log10(total) - math.log10(math.hypot(source_p, source_n)))
    if value < FLOOR_DB:
        raise BenchError(f"total output noise {total:.6g} V/sqrt(Hz) is below the source's share, "
                         f"noise figure {value:.3g} dB")
    return value


# NGSPICE OUTPUT

def densities(path, frequency=AT_HZ):
    """The total and the two source densities at frequency from the wrdata file of the noise run."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path.name} is empty")
    names = tuple(lines[0].split())
    if names != VECTORS:
        raise BenchError(f"{path.name} holds the vectors {' '.join(names)}, not {' '.join(VECTORS)}")

    found = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(VECTORS):
            raise BenchError(f"{path.name} line {number} has {len(fields)} columns, not {len(VECTORS)}")
        row = [finite(field, f"{path.name} line {number}") for field in fields]
        if abs(row[0] - frequency) <= 1e-9 * frequency:
            found.append(row)
    if len(found) != 1:
        raise BenchError(f"{path.name} has {len(found)} rows at {frequency:g} Hz, not one")
    return tuple(found[0][1:])


def spectrum(path):
    """Noise figure in dB at every frequency of the wrdata file, as (frequency, nf_db) rows."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != VECTORS:
        raise BenchError(f"{path.name} does not begin with the vectors {' '.join(VECTORS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(VECTORS):
            raise BenchError(f"{path.name} line {number} has {len(fields)} columns, not {len(VECTORS)}")
        values = [finite(field, f"{path.name} line {number}") for field in fields]
        rows.append((values[0], noise_figure_db(*values[1:])))
    if not rows:
        raise BenchError(f"{path.name} holds no frequency")
    return rows


def check_temperatures(output, log_path, temp):
    """Fails unless ngspice ran at the corner's temperature with both source resistors at 290 K."""
    circuit = figure(output, "circuit_temp_c", log_path)
    if abs(circuit - temp) > TEMP_TOLERANCE_C:
        raise BenchError(f"ngspice ran at {circuit:g} C, not at SIGNOFF_TEMP = {temp:g} C")
    for side in ("p", "n"):
        source = figure(output, f"source_{side}_temp_c", log_path)
        if abs(source - SOURCE_TEMP_C) > TEMP_TOLERANCE_C:
            raise BenchError(f"rsrc_{side} is at {source:g} C, not at {SOURCE_TEMP_C:g} C (290 K)")


# BENCH

def main(argv=None):
    parser = common.arguments("differential noise figure at 10 GHz, 100 ohm source at 290 K")
    parser.add_argument("--spectrum", action="store_true",
                        help=f"sweep from {SPECTRUM_START_HZ / 1e9:g} to {SPECTRUM_STOP_HZ / 1e9:g} GHz and write the "
                             f"noise figure at every point to {CURVE}")
    args = parser.parse_args(argv)

    try:
        run, table, lines = common.prepare(args)
        dtemp = SOURCE_TEMP_C - run.temp
        points, start, stop = (SPECTRUM_POINTS, SPECTRUM_START_HZ, SPECTRUM_STOP_HZ) if args.spectrum else \
            (POINTS, START_HZ, STOP_HZ)
        deck = common.template("noise.sp.j2").render(
            points=points, start_hz=f"{start:g}", stop_hz=f"{stop:g}", dtemp=f"{dtemp:.10g}",
            spectra=SPECTRA, **common.deck_values(run, lines))
        deck_path = common.write_deck(run, "noise.sp", deck, table)

        # a file left by an earlier run must not stand in for this one
        spectra = run.run_dir / SPECTRA
        spectra.unlink(missing_ok=True)
        output = simulate(deck_path, run.run_dir)
        check_temperatures(output, deck_path.with_suffix(".log"), run.temp)
        nf_db = noise_figure_db(*densities(spectra))
        if args.spectrum:
            rows = spectrum(spectra)
            (run.run_dir / CURVE).write_text("frequency_hz nf_db\n" + "".join(
                f"{frequency:.6g} {value:.6g}\n" for frequency, value in rows))
        common.print_figures({"nf_db": nf_db})
    except (BenchError, CouplingError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
