"""roblen build: every cell of the catalogue, written to build/ in one go."""

import argparse
import contextlib
import json
import os
import shutil
import signal
import sys
import tempfile
import time
from pathlib import Path

from . import kit

VIEWS = ("gds", "spice", "lef", "windings", "couplings", "rails")


class BuildError(RuntimeError):
    """A build that stops; the message is the one line that roblen build prints."""


class RestoreError(BuildError):
    """A swap that failed and could not put every earlier view back, so the scratch folder is kept."""


def reason(error):
    return getattr(error, "strerror", None) or str(error)


def one_line(text):
    return " ".join(str(text).split())


def write_cell(cell, folder):
    """Writes one cell's views below folder; windings and couplings only for a cell with windings."""
    cell.write_views(folder)
    write_tables(cell, folder)


def write_tables(cell, folder):
    """The windings and coupling table of a cell with windings, and the rails of a block with them."""
    windings = cell.windings() if hasattr(cell, "windings") else []
    if windings:
        from . import coupling
        (folder / "windings").mkdir(parents=True, exist_ok=True)
        (folder / "windings" / f"{cell.name}.json").write_text(json.dumps(windings, indent=1) + "\n")
        (folder / "couplings").mkdir(parents=True, exist_ok=True)
        coupling.write(folder / "couplings" / f"{cell.name}.json", cell.name, windings)
    if hasattr(cell, "rails"):
        (folder / "rails").mkdir(parents=True, exist_ok=True)
        (folder / "rails" / f"{cell.name}.json").write_text(json.dumps(cell.rails(), indent=1) + "\n")


# OUT FOLDER
def missing_folders(out):
    """Returns the folders that making out would create, innermost first, or refuses an out that cannot be a folder."""
    if out.exists() and not out.is_dir():
        raise BuildError(f"--out {out} is a file, not a folder")
    missing = []
    folder = out
    while not folder.exists() and folder != folder.parent:
        missing.append(folder)
        folder = folder.parent
    if folder.exists() and not folder.is_dir():
        raise BuildError(f"--out {out} lies under the file {folder}")
    for view in VIEWS:
        if (out / view).exists() and not (out / view).is_dir():
            raise BuildError(f"{out / view} is a file, not a folder")
    return missing


def remove_created(missing):
    # rmdir only, so a folder that something else has written into since is left alone
    for folder in missing:
        try:
            folder.rmdir()
        except OSError:
            return


def open_scratch(out, missing):
    try:
        out.mkdir(parents=True, exist_ok=True)
        return Path(tempfile.mkdtemp(prefix=".build-", dir=out))
    except OSError as error:
        remove_created(missing)
        raise BuildError(f"cannot write to --out {out}: {reason(error)}") from error


# SWAP
@contextlib.contextmanager
def interrupt_held():
    """Holds SIGINT back until the block ends.

    Ctrl-C halfway through the renames would leave some views moved aside into the scratch folder,
    which the cleanup then removes. Held back, it lands after the swap instead.
    """
    previous = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, previous)


def stage(out, fresh, staged):
    """Makes a complete copy of every view the build wrote, with the earlier files of cells not rebuilt."""
    views = []
    for view in VIEWS:
        new = fresh / view
        if not new.is_dir():
            continue
        try:
            if (out / view).is_dir():
                shutil.copytree(out / view, staged / view, symlinks=True)
            else:
                (staged / view).mkdir(parents=True)
            for path in sorted(new.iterdir()):
                os.replace(path, staged / view / path.name)
        except OSError as error:
            raise BuildError(f"cannot copy {out / view} for the swap: {reason(error)}") from error
        views.append(view)
    return views


def swap(out, staged, earlier, views):
    """Puts the staged view folders in place, or puts every earlier one back and raises."""
    try:
        earlier.mkdir()
    except OSError as error:
        raise BuildError(f"cannot write to --out {out}: {reason(error)}") from error

    undo = []
    for view in views:
        target = out / view
        try:
            if target.exists() or target.is_symlink():
                os.replace(target, earlier / view)
                undo.append((earlier / view, target))
            os.replace(staged / view, target)
            undo.append((target, staged / view))
        except OSError as error:
            failed = []
            for source, destination in reversed(undo):
                try:
                    os.replace(source, destination)
                except OSError:
                    failed.append(str(destination))
            if failed:
                raise RestoreError(f"cannot replace {target} ({reason(error)}) nor restore {', '.join(failed)}, "
                                   f"the earlier views are kept in {earlier}") from error
            raise BuildError(f"cannot replace {target} ({reason(error)}), earlier views restored") from error


# THE BLOCK FROM A SIZING
def write_line(line, folder):
    """Writes every distinct cell of a DistLine, one file each, and the top cell that places them.

    A part's GDS is the cell as the block places it, whose nets the block names at its top. Its SPICE
    and LEF are those of the part drawn alone, with its ports.
    """
    import klayout.db as db

    from . import layout as drawing
    from . import lef as lef_writer
    for view in ("gds", "spice", "lef"):
        (folder / view).mkdir(parents=True, exist_ok=True)

    # drawing the block draws every kit device of its parts in one PCell run, which their own views then find
    layout = drawing.new_layout()
    top = line.gds(layout)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    for part in line.distinct():
        options.select_cell(layout.cell(part.name).cell_index())
        layout.write(str(folder / "gds" / f"{part.name}.gds"), options)
        (folder / "spice" / f"{part.name}.spice").write_text(part.spice())
        (folder / "lef" / f"{part.name}.lef").write_text(part.lef())
    (folder / "lef" / f"{line.name}.lef").write_text(lef_writer.abstract(top, line.ports, line.generator))

    # the parts stay as empty cells that the top places, and each part's own file fills them
    for index in list(top.each_child_cell()):
        layout.cell(index).clear()
    options.select_cell(top.cell_index())
    layout.write(str(folder / "gds" / f"{line.name}.gds"), options)
    (folder / "spice" / f"{line.name}.spice").write_text(line.spice())
    write_tables(line, folder)


def line_main(argv):
    parser = argparse.ArgumentParser(prog="roblen build line",
                                     description="draw the block from a sizing, one file for each distinct cell")
    parser.add_argument("--from", dest="source", required=True, help="sizing.json that roblen size wrote")
    parser.add_argument("-o", "--out", required=True, help="folder that receives gds/, spice/, lef/ and the rest")
    parser.add_argument("--name", default="dlc6", help="the block's cell name")
    arguments = parser.parse_args(argv)

    from . import sizing
    from .cells.base import CellError
    from .cells.line import DistLine
    from .units import UnitError
    try:
        data = sizing.load(arguments.source)
        line = DistLine.from_sizing(data, name=arguments.name, source=arguments.source)
    except (sizing.SizingError, CellError, UnitError) as error:
        print(f"roblen build line: {one_line(error)}", file=sys.stderr)
        return 1

    def write(fresh):
        start = time.monotonic()
        try:
            write_line(line, fresh)
        except Exception as error:
            raise BuildError(f"{line.name}: {error}") from error
        print(f"built {line.name} and {len(line.distinct())} cells in {time.monotonic() - start:.1f} s", flush=True)

    return build_into(Path(arguments.out), write, "roblen build line")


def build_into(out, write, program):
    """Runs write(fresh) in a scratch folder inside out and swaps the views it wrote into place.

    Views are drawn and staged in a scratch folder inside out, so that the swap at the end is a few renames
    on one file system and a failed build leaves every earlier view in place.
    """
    try:
        missing = missing_folders(out)
        scratch = open_scratch(out, missing)
    except BuildError as error:
        print(f"{program}: {one_line(error)}", file=sys.stderr)
        return 1

    done = keep_scratch = False
    try:
        write(scratch / "fresh")
        views = stage(out, scratch / "fresh", scratch / "staged")
        with interrupt_held():
            swap(out, scratch / "staged", scratch / "earlier", views)
            done = True
    except BuildError as error:
        keep_scratch = isinstance(error, RestoreError)
        print(f"{program}: {one_line(error)}", file=sys.stderr)
        return 1
    finally:
        if not keep_scratch:
            shutil.rmtree(scratch, ignore_errors=True)
            if not done:
                remove_created(missing)
    return 0


# COMMAND
def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv[0] == "line":
        return line_main(argv[1:])
    parser = argparse.ArgumentParser(prog="roblen build")
    parser.add_argument("--out", default="build", help="folder that receives gds/, spice/, lef/, windings/ and couplings/")
    parser.add_argument("--kit", default=kit.NAME)
    parser.add_argument("--only", nargs="*", help="cell names to build (default: all)")
    arguments = parser.parse_args(argv)

    if arguments.only == []:
        print("roblen build: --only needs at least one cell name", file=sys.stderr)
        return 2

    try:
        kit.check(arguments.kit)
    except kit.KitError as error:
        print(f"roblen build: {error}", file=sys.stderr)
        return 2

    from .catalog import cells
    chosen = cells()
    if arguments.only:
        names = [cell.name for cell in chosen]
        unknown = sorted(set(arguments.only) - set(names))
        if unknown:
            print(f"roblen build: no cell named {', '.join(unknown)} (cells: {', '.join(names)})", file=sys.stderr)
            return 2
        chosen = [cell for cell in chosen if cell.name in arguments.only]

    def write(fresh):
        for index, cell in enumerate(chosen, 1):
            print(f"{cell.name} {index}/{len(chosen)}", flush=True)
            start = time.monotonic()
            try:
                write_cell(cell, fresh)
            except Exception as error:
                raise BuildError(f"{cell.name}: {error}") from error
            print(f"built {cell.name} in {time.monotonic() - start:.1f} s", flush=True)

    return build_into(Path(arguments.out), write, "roblen build")


if __name__ == "__main__":
    sys.exit(main())
