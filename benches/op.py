#!/usr/bin/env python3
"""DC power of a dlc6 line from every supply source of the bench."""

import sys
from dataclasses import dataclass

import common
from common import BenchError, figure, simulate
from couplings import CouplingError


@dataclass(frozen=True)
class Supply:
    name: str       # figure power_NAME_mw
    source: str
    net: str


VDDC = Supply("vddc", "vvddc", "vddc")
VDD = Supply("vdd", "vvdd", "vdd")
# The bench's gate feed stands in for the block's mirror, so its power counts.
VG = Supply("vg", "vvg", "vg")


def supplies(has_vdd, vg):
    chosen = [VDDC]
    if has_vdd:
        chosen.append(VDD)
    if vg is not None:
        chosen.append(VG)
    return chosen


def supply_power(output, chosen, log_path):
    """Power in mW that each supply source delivers, read from the .op printout.

    ngspice gives a source's current from its positive node through the source, so a source
    that delivers power reads a negative current.
    """
    shares = {}
    for supply in chosen:
        volts = figure(output, f"v({supply.net})", log_path)
        amps = figure(output, f"i({supply.source})", log_path)
        shares[supply.name] = -volts * amps * 1e3
    return shares


def total_power(shares):
    if not shares:
        raise BenchError("no supply source was read")
    total = sum(shares.values())
    if total < 0.0:
        raise BenchError(f"the supplies deliver {total:.6g} mW in total; a DUT cannot return DC power, "
                         f"so a current's sign is wrong")
    return total


def main(argv=None):
    parser = common.arguments("DC power of the line from every supply source")
    args = parser.parse_args(argv)

    try:
        run, table, lines = common.prepare(args)
        chosen = supplies(run.has_vdd, run.vg)
        deck = common.template("op.sp.j2").render(supplies=chosen, **common.deck_values(run, lines))
        deck_path = common.write_deck(run, "op.sp", deck, table)
        output = simulate(deck_path, run.run_dir)
        shares = supply_power(output, chosen, deck_path.with_suffix(".log"))
        figures = {"power_mw": total_power(shares)}
        figures.update({f"power_{name}_mw": value for name, value in shares.items()})
        common.print_figures(figures)
    except (BenchError, CouplingError) as error:
        print(f"op bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
