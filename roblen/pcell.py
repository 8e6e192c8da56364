"""Kit devices drawn by the kit's own PCells (library SG13_dev) in a batch KLayout run."""

import ctypes
import json
import os
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from . import kit

SCRIPT = Path(__file__).parent / "klayout" / "pcells.py"
TIMEOUT_S = 300
PR_SET_PDEATHSIG = 1  # from linux/prctl.h

# watchdog shell, $1 the klayout group and $2 the scratch folder
WATCH = 'read -r line; kill -s KILL -- "-$1" 2>/dev/null; rm -rf -- "$2"'

_CACHE = {}
_DEVICES = {}   # one request's key -> its drawn cell, whichever run drew it


class Drawn:
    """Cells that earlier runs drew, looked up by name like a layout's."""

    def __init__(self, cells):
        self._cells = cells

    def cell(self, name):
        return self._cells.get(name)


def _key(request):
    return json.dumps(request, sort_keys=True)


def prefetch(requests):
    """Draws every request not drawn yet in one KLayout run, so that later draw() calls find them."""
    missing = {}
    for request in requests:
        if _key(request) not in _DEVICES:
            missing.setdefault(_key(request), request)
    if missing:
        draw(list(missing.values()))


class PCellError(RuntimeError):
    pass


def draw(requests):
    """Draws each request {"name", "pcell", "params"} and returns one layout holding a cell of each name.

    Parameters are strings, as the PCells expect ("2u"). Results are cached for the process.
    """
    key = json.dumps(requests, sort_keys=True)
    if key in _CACHE:
        return _CACHE[key]
    if requests and all(_key(request) in _DEVICES for request in requests):
        return Drawn({request["name"]: _DEVICES[_key(request)] for request in requests})
    if shutil.which("klayout") is None:
        raise PCellError("klayout is not on PATH; the kit's PCells need it")
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()))
    environment.setdefault("KLAYOUT_HOME", tempfile.gettempdir())

    folder = Path(tempfile.mkdtemp(prefix="roblen-pcell-"))
    try:
        layout = _run(requests, folder, environment)
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    missing = [request["name"] for request in requests if layout.cell(request["name"]) is None]
    if missing:
        raise PCellError(f"PCell run wrote no cell for {', '.join(missing)}")

    # The layout is cached with the cells, because a cell dies with its layout.
    _CACHE[key] = layout
    for request in requests:
        _DEVICES[_key(request)] = layout.cell(request["name"])
    return layout


def place(target_layout, source):
    """Copies a drawn device cell into the target layout once and returns the copy."""
    cell = target_layout.cell(source.name)
    if cell is None:
        cell = target_layout.create_cell(source.name)
        cell.copy_tree(source)
    return cell


# KLAYOUT RUN

def _run(requests, folder, environment):
    names = ", ".join(request["name"] for request in requests)
    spec = folder / "spec.json"
    out = folder / "devices.gds"
    log = folder / "klayout.log"
    spec.write_text(json.dumps(requests))
    command = ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"spec={spec}", "-rd", f"out={out}"]

    # The log goes to a file, because a pipe held open by a stray child would block the read.
    with open(log, "w") as log_file:
        try:
            process = subprocess.Popen(
                command, env=environment, stdin=subprocess.DEVNULL, stdout=log_file,
                stderr=subprocess.STDOUT, start_new_session=True, preexec_fn=_die_with(os.getpid()))
        except (OSError, subprocess.SubprocessError) as error:
            raise PCellError(f"klayout could not be started for {names}: {error}") from error

    watchdog = None
    try:
        watchdog = _watch(process.pid, folder)
        code = process.wait(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PCellError(f"klayout PCell run timed out after {TIMEOUT_S:g} s drawing {names}") from None
    except Exception as error:
        raise PCellError(f"klayout PCell run for {names} was stopped: {error}") from error
    finally:
        _stop(process, watchdog)

    message = log.read_text(errors="replace").strip()[-2000:]
    if code != 0:
        raise PCellError(f"klayout PCell run for {names} failed (exit {code}): {message}")
    if not out.exists():
        raise PCellError(f"klayout PCell run for {names} wrote no GDS: {message}")
    layout = db.Layout()
    try:
        layout.read(str(out))
    except RuntimeError as error:
        raise PCellError(f"klayout PCell run for {names} wrote an unreadable GDS: {error}") from error
    return layout


def _die_with(parent):
    """Returns a preexec function that has the child killed when the parent dies (Linux only)."""
    if not sys.platform.startswith("linux"):
        return None
    prctl = ctypes.CDLL(None, use_errno=True).prctl

    def arm():
        if prctl(ctypes.c_int(PR_SET_PDEATHSIG), ctypes.c_ulong(signal.SIGKILL)) != 0:
            raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
        # the parent may have gone before prctl ran
        if os.getppid() != parent:
            os.kill(os.getpid(), signal.SIGKILL)

    return arm


def _watch(group, folder):
    """Starts a shell that kills the group and removes the folder once this process is gone.

    The kernel clears the parent-death signal in a forked child, so it reaches klayout but not
    the rest of its group. The shell waits for end of file on a pipe that only we write to.
    """
    read_end, write_end = os.pipe()
    try:
        shell = subprocess.Popen(
            ["sh", "-c", WATCH, "roblen-pcell-watch", str(group), str(folder)],
            stdin=read_end, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
            start_new_session=True)
    except BaseException:
        os.close(write_end)
        raise
    finally:
        os.close(read_end)
    return shell, write_end


def _stop(process, watchdog):
    """Kills what is left of the klayout group, reaps klayout and retires the watchdog."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()

    if watchdog is not None:
        shell, write_end = watchdog
        shell.kill()
        shell.wait()
        os.close(write_end)
