"""Kit devices drawn by the kit's own PCells (library SG13_dev) in a batch KLayout run."""

import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from . import kit

SCRIPT = Path(__file__).parent / "klayout" / "pcells.py"
_CACHE = {}


class PCellError(RuntimeError):
    pass


def draw(requests):
    """Draws each request {"name", "pcell", "params"} and returns one layout holding a cell of each name.

    Parameters are strings, as the PCells expect ("2u"). Results are cached for the process.
    """
    key = json.dumps(requests, sort_keys=True)
    if key in _CACHE:
        return _CACHE[key]
    if shutil.which("klayout") is None:
        raise PCellError("klayout is not on PATH; the kit's PCells need it")
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()))
    environment.setdefault("KLAYOUT_HOME", tempfile.gettempdir())
    with tempfile.TemporaryDirectory(prefix="roblen-pcell-") as folder:
        spec = Path(folder) / "spec.json"
        out = Path(folder) / "devices.gds"
        spec.write_text(json.dumps(requests))
        run = subprocess.run(
            ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"spec={spec}", "-rd", f"out={out}"],
            env=environment, capture_output=True, text=True, timeout=300)
        if run.returncode != 0 or not out.exists():
            raise PCellError(f"klayout PCell run failed ({run.returncode}): {run.stderr.strip()[-2000:]}")
        layout = db.Layout()
        layout.read(str(out))
    missing = [request["name"] for request in requests if layout.cell(request["name"]) is None]
    if missing:
        raise PCellError(f"PCell run wrote no cell for {', '.join(missing)}")

    # The layout is cached with the cells, because a cell dies with its layout.
    _CACHE[key] = layout
    return layout


def place(target_layout, source):
    """Copies a drawn device cell into the target layout once and returns the copy."""
    cell = target_layout.cell(source.name)
    if cell is None:
        cell = target_layout.create_cell(source.name)
        cell.copy_tree(source)
    return cell
