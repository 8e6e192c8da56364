"""Merges the GDS files that roblen build line wrote into one layout under the block's top cell."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import layout as drawing


class MergeError(RuntimeError):
    pass


def merge(folder, top_name, out):
    folder = Path(folder)
    top_file = folder / f"{top_name}.gds"
    try:
        layout, top = drawing.read_cell(top_file, top_name)
    except drawing.LayoutError as error:
        raise MergeError(str(error)) from None

    # the top file holds its parts as empty references, which each part's own file fills
    for path in sorted(folder.glob("*.gds")):
        if path == top_file:
            continue
        part = db.Layout()
        try:
            part.read(str(path))
        except RuntimeError as error:
            raise MergeError(f"{path} is not a readable layout: {str(error).splitlines()[0]}") from None
        for cell in part.each_cell():
            mine = layout.cell(cell.name)
            if mine is not None and not mine.is_empty() and not mine.is_ghost_cell():
                if mine.bbox() != cell.bbox():
                    raise MergeError(f"cell {cell.name} of {path} differs from the one already merged")
        layout.read(str(path))

    empty = [layout.cell(index).name for index in top.called_cells()
             if layout.cell(index).is_ghost_cell() or layout.cell(index).is_empty()]
    if empty:
        raise MergeError(f"no file of {folder} draws {', '.join(sorted(empty))}")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    layout.write(str(out), options)
    return Path(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roblen.merge")
    parser.add_argument("folder", help="gds/ folder that roblen build line wrote")
    parser.add_argument("top", help="the block's top cell")
    parser.add_argument("-o", "--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        merge(arguments.folder, arguments.top, arguments.out)
    except (MergeError, OSError) as error:
        print(f"roblen merge: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
