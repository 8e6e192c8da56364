#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import common
from common import BenchError, figure, finite, simulate
from couplings import CouplingError, k_lines

# SWEEP
POINTS = 30  # 1 GHz steps, so 20 GHz is a sweep point
START_HZ = 1e9
STOP_HZ = 30e9
AT_HZ = 20e9

DISTINCT_DB = 1e-4
RUNS = ("table", "zeroed", "reversed")
ANY_ORDER = "any"


# ROWS
# The rows across sections are judged on |Sdd21| with both sides driven, because a single-ended drive
# also excites the common mode. The whole table keeps the P side's |S21| with the N side terminated, so
# the first section's figures stay comparable.
MODES = {
    "all": {"measure": "s21_20g_db", "quantity": "|S21|", "differential": False, "order": ANY_ORDER,
            "decks": {"table": "coupling_coupled.sp", "zeroed": "coupling_uncoupled.sp",
                      "reversed": "coupling_reversed.sp"},
            "title": "",
            "figures": {"table": "s21_20g_db", "zeroed": "s21_20g_k0_db", "reversed": "s21_20g_reversed_db"},
            "deltas": ("coupling_delta_db", "reversed_delta_db")},
    "cross": {"measure": "sdd21_20g_db", "quantity": "|Sdd21|", "differential": True,
              "order": ",".join(RUNS),
              "decks": {run: f"coupling_cross_{run}.sp" for run in RUNS},
              "title": "cross-section ",
              "figures": {"table": "sdd21_20g_db", "zeroed": "sdd21_20g_cross0_db",
                          "reversed": "sdd21_20g_cross_reversed_db"},
              "deltas": ("cross_delta_db", "cross_reversed_delta_db")},
}


# SECTIONS

def position(net):
    """Where a net lies along the line: 0 at the input port, infinity at the output port, else its number."""
    number = re.search(r"(\d+)$", net)
    if number:
        return int(number.group(1))
    if net.upper().startswith("IN"):
        return 0
    if net.upper().startswith("OUT"):
        return math.inf
    return None


def section(name, from_net, to_net):
    """The section of a winding from its nets: i for a line winding from n(i-1) to n(i), and for a drain
    winding from d(i) to t(i). The direction of the winding does not matter."""
    positions = (position(from_net), position(to_net))
    if None in positions:
        raise CouplingError(f"winding {name} ({from_net} to {to_net}): its nets do not say which section it "
                            f"belongs to")
    low, high = sorted(positions)
    if high == math.inf and low < math.inf:
        return low + 1
    if high < math.inf and (high == low + 1 or high == low > 0):
        return high
    raise CouplingError(f"winding {name} ({from_net} to {to_net}) joins no single section")


def cross_rows(table):
    """Positions in the table's pairs of the rows whose two windings lie in different sections.

    Fails unless every drain winding of a section that has a next section couples to a line winding of
    that next section, because that row is the coupling that compensates.
    """
    sections, drains = {}, {}
    for winding in table["windings"]:
        name, from_net, to_net = winding["instance"], winding["from_net"], winding["to_net"]
        sections[name.lower()] = section(name, from_net, to_net)
        if position(from_net) == position(to_net):
            drains[name.lower()] = name

    rows = []
    reached = set()
    for index, pair in enumerate(table["pairs"]):
        a, b = pair["a"].lower(), pair["b"].lower()
        if sections[a] == sections[b]:
            continue
        rows.append(index)
        for drain, line in ((a, b), (b, a)):
            if drain in drains and line not in drains and sections[line] == sections[drain] + 1:
                reached.add(drain)

    last = max(sections.values(), default=0)
    for key, drain in drains.items():
        own = sections[key]
        if own < last and key not in reached:
            raise CouplingError(f"coupling table has no row from drain winding {drain} of section {own} to a "
                                f"line winding of section {own + 1}")
    if not rows:
        raise CouplingError("coupling table holds no row across sections")
    return rows


def scaled(table, rows, factor):
    """The table with k multiplied by factor in the given rows only."""
    pairs = [dict(pair, k=pair["k"] * factor) if index in rows else pair
             for index, pair in enumerate(table["pairs"])]
    return dict(table, pairs=pairs)


# JUDGEMENT

def distinct(values, quantity="|S21|"):
    """Fails unless every pair of the three figures differs by more than the bench can resolve."""
    names = list(values)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if abs(values[first] - values[second]) <= DISTINCT_DB:
                raise BenchError(f"{quantity} at 20 GHz is the same in the {first} and {second} runs "
                                 f"({values[first]:.6f} and {values[second]:.6f} dB), so the K lines do not reach "
                                 f"the simulation")


def parse_order(text):
    if text == ANY_ORDER:
        return ()
    order = tuple(part.strip() for part in text.split(","))
    if sorted(order) != sorted(RUNS):
        raise BenchError(f"--order {text} must name {', '.join(RUNS)} once each, highest first, or be {ANY_ORDER}")
    return order


def in_order(values, order, quantity="|S21|"):
    """Fails unless the figures fall from the first run of order to the last."""
    for higher, lower in zip(order, order[1:]):
        if not values[higher] > values[lower]:
            raise BenchError(f"{quantity} at 20 GHz is {values[higher]:.6f} dB in the {higher} run and "
                             f"{values[lower]:.6f} dB in the {lower} run, out of the expected order "
                             f"{' > '.join(order)}")


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="|S21| at 20 GHz with the coupling table's k, with k = 0 and with k reversed, in every row "
                    "or in the rows across sections only")
    parser.add_argument("cell", nargs="?", default="lcsection")
    parser.add_argument("--table", help="coupling table (default build/couplings/CELL.json)")
    parser.add_argument("--vg", default="0.6", help="gate bias of the line in V")
    parser.add_argument("--scale", default="1", help="factor on the chosen rows' k in the first run")
    parser.add_argument("--rows", choices=sorted(MODES), default="all",
                        help="rows to zero and reverse: every row on the P side's |S21|, or the rows across "
                             "sections on |Sdd21|")
    parser.add_argument("--order", help="the runs table, zeroed and reversed, highest first, or any (default "
                                        "table,zeroed,reversed with --rows cross, else any)")
    args = parser.parse_args(argv)
    mode = MODES[args.rows]

    try:
        scale = finite(args.scale, "--scale")
        order = parse_order(args.order or mode["order"])
        run = common.start(args.cell, args.vg)
        table_path = Path(args.table or f"build/couplings/{args.cell}.json")
        table, _ = common.couplings(run, table_path)
        rows = set(cross_rows(table) if args.rows == "cross" else range(len(table["pairs"])))
        template = common.template("coupling.sp.j2")

        values = {}
        for label, factor in zip(RUNS, (scale, 0.0, -scale)):
            lines = k_lines(run.netlist, run.cell, common.DUT, scaled(table, rows, factor))
            title = f"{mode['title']}k = 0" if factor == 0 else f"{mode['title']}k scaled by {factor:g}"
            deck = template.render(title=title, points=POINTS, start_hz=f"{START_HZ:g}", stop_hz=f"{STOP_HZ:g}",
                                   at_hz=f"{AT_HZ:g}", differential=mode["differential"],
                                   **common.deck_values(run, lines))
            deck_path = common.write_deck(run, mode["decks"][label], deck, table)
            output = simulate(deck_path, run.run_dir)
            values[label] = figure(output, mode["measure"], deck_path.with_suffix(".log"))

        for label in RUNS:
            print(f"{mode['figures'][label]} = {values[label]:.6f}")
        for name, label in zip(mode["deltas"], ("table", "reversed")):
            print(f"{name} = {values[label] - values['zeroed']:.6f}")
        if rows:
            distinct(values, mode["quantity"])
            in_order(values, order, mode["quantity"])
    except (BenchError, CouplingError) as error:
        print(f"coupling bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
