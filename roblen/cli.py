"""The roblen command."""

import argparse
import sys


def _build(arguments):
    from . import build
    return build.main(arguments)


def _check(arguments):
    from . import layoutcheck
    return layoutcheck.main(arguments)


def _extract(arguments):
    from . import extract
    return extract.main(arguments)


def _size(arguments):
    from . import sizing
    return sizing.main(arguments)


def _study(arguments):
    from . import study
    return study.main(arguments)


def _bench(arguments):
    from . import characterise
    return characterise.bench_main(arguments)


def _crossings(arguments):
    from . import characterise
    return characterise.crossings_main(arguments)


def _mc(arguments):
    from . import mc
    return mc.main(arguments)


def _datasheet(arguments):
    from . import datasheet
    return datasheet.main(arguments)


def _show(arguments):
    from . import show
    return show.main(arguments)


COMMANDS = {
    "bench": (_bench, "run every bench of the specification on the extracted block at one corner"),
    "crossings": (_crossings, "run the sp bench on the extracted block at the crossings of the corners"),
    "mc": (_mc, "run the sp and op benches on mismatch samples at tt and print their statistics"),
    "datasheet": (_datasheet, "write the block's datasheet, its plots and Touchstone files"),
    "build": (_build, "draw every cell and write its GDS, SPICE, LEF, windings and coupling table"),
    "check": (_check, "check every section's guard rings and the shield under its windings in a built GDS"),
    "extract": (_extract, "write the extracted netlist of a cell with windings"),
    "show": (_show, "draw a built cell to a PNG or JPEG with the kit's layer colours"),
    "size": (_size, "size the line's sections and write sizing.json"),
    "study": (_study, "run the arrangement study of the six-section line at every corner"),
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="roblen")
    parser.add_argument("command", choices=sorted(COMMANDS), help="; ".join(
        f"{name}: {text}" for name, (_, text) in sorted(COMMANDS.items())))
    if not argv or argv[0] in ("-h", "--help"):
        parser.print_help()
        return 0 if argv else 2
    command, rest = argv[0], argv[1:]
    if command not in COMMANDS:
        parser.print_usage(sys.stderr)
        print(f"roblen: unknown command {command!r}", file=sys.stderr)
        return 2

    # every command cleans up in its own finally blocks, so Ctrl-C needs only its line here
    try:
        return COMMANDS[command][0](rest)
    except KeyboardInterrupt:
        print(f"roblen {command}: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
