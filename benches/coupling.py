#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import common
from common import BenchError, figure, finite, simulate
from couplings import CouplingError

# SWEEP
POINTS = 30  # 1 GHz steps, so 20 GHz is a sweep point
START_HZ = 1e9
STOP_HZ = 30e9
AT_HZ = 20e9

FIGURE = "s21_20g_db"
DISTINCT_DB = 1e-4


def distinct(values):
    """Fails unless every pair of the three |S21| differs by more than the bench can resolve."""
    names = list(values)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if abs(values[first] - values[second]) <= DISTINCT_DB:
                raise BenchError(f"|S21| at 20 GHz is the same {first} and {second} "
                                 f"({values[first]:.6f} and {values[second]:.6f} dB), so the K lines do not reach "
                                 f"the simulation")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="|S21| at 20 GHz with the coupling table's k, with k = 0 and with every k reversed")
    parser.add_argument("cell", nargs="?", default="lcsection")
    parser.add_argument("--table", help="coupling table (default build/couplings/CELL.json)")
    parser.add_argument("--vg", default="0.6", help="gate bias of the line in V")
    parser.add_argument("--scale", default="1", help="factor on every k of the first run")
    args = parser.parse_args(argv)

    try:
        scale = finite(args.scale, "--scale")
        run = common.start(args.cell, args.vg)
        table_path = Path(args.table or f"build/couplings/{args.cell}.json")
        template = common.template("coupling.sp.j2")

        values = {}
        for label, title, factor in (("coupled", f"k scaled by {scale:g}", scale),
                                     ("uncoupled", "k = 0", 0.0),
                                     ("reversed", f"k scaled by {-scale:g}", -scale)):
            table, lines = common.couplings(run, table_path, factor)
            deck = template.render(title=title, points=POINTS, start_hz=f"{START_HZ:g}", stop_hz=f"{STOP_HZ:g}",
                                   at_hz=f"{AT_HZ:g}", **common.deck_values(run, lines))
            deck_path = common.write_deck(run, f"coupling_{label}.sp", deck, table)
            output = simulate(deck_path, run.run_dir)
            values[label] = figure(output, FIGURE, deck_path.with_suffix(".log"))
        if table["pairs"]:
            distinct(values)
    except (BenchError, CouplingError) as error:
        print(f"coupling bench: {error}", file=sys.stderr)
        return 1

    print(f"s21_20g_db = {values['coupled']:.6f}")
    print(f"s21_20g_k0_db = {values['uncoupled']:.6f}")
    print(f"s21_20g_reversed_db = {values['reversed']:.6f}")
    print(f"coupling_delta_db = {values['coupled'] - values['uncoupled']:.6f}")
    print(f"reversed_delta_db = {values['reversed'] - values['uncoupled']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
