"""roblen build: every cell of the catalogue, written to build/ in one go."""

import argparse
import json
import shutil
import sys
import tempfile
import time
from pathlib import Path

from . import kit

VIEWS = ("gds", "spice", "lef", "windings", "couplings")


def write_cell(cell, folder):
    """Writes one cell's views below folder; windings and couplings only for a cell with windings."""
    cell.write_views(folder)
    windings = cell.windings() if hasattr(cell, "windings") else []
    if windings:
        from . import coupling
        (folder / "windings").mkdir(parents=True, exist_ok=True)
        (folder / "windings" / f"{cell.name}.json").write_text(json.dumps(windings, indent=1) + "\n")
        (folder / "couplings").mkdir(parents=True, exist_ok=True)
        coupling.write(folder / "couplings" / f"{cell.name}.json", cell.name, windings)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="roblen build")
    parser.add_argument("--out", default="build", help="folder that receives gds/, spice/, lef/, windings/ and couplings/")
    parser.add_argument("--kit", default=kit.NAME)
    parser.add_argument("--only", nargs="*", help="cell names to build (default: all)")
    arguments = parser.parse_args(argv)

    try:
        kit.check(arguments.kit)
    except kit.KitError as error:
        print(f"roblen build: {error}", file=sys.stderr)
        return 2

    from .catalog import cells
    chosen = cells()
    if arguments.only:
        unknown = set(arguments.only) - {cell.name for cell in chosen}
        if unknown:
            print(f"roblen build: no cell named {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        chosen = [cell for cell in chosen if cell.name in arguments.only]

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # Views go to a scratch folder first, so a failed build leaves the previous views in place.
    with tempfile.TemporaryDirectory(prefix=".views-", dir=out) as scratch:
        scratch = Path(scratch)
        for cell in chosen:
            start = time.monotonic()
            try:
                write_cell(cell, scratch)
            except Exception as error:
                print(f"roblen build: {cell.name}: {error}", file=sys.stderr)
                return 1
            print(f"built {cell.name} in {time.monotonic() - start:.1f} s")
        for view in VIEWS:
            source = scratch / view
            if not source.is_dir():
                continue
            target = out / view
            target.mkdir(parents=True, exist_ok=True)
            for path in source.iterdir():
                shutil.move(str(path), target / path.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
