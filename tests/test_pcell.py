import json
import os
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import pytest

from roblen import pcell

REQUEST = [{"name": "probe_nmos", "pcell": "nmos", "params": {"w": "1u", "l": "0.13u", "ng": "1"}}]
ATTEMPTS = 50  # polls 0.1 s apart

# The child outlives the stand-in, so a group left running fails the test.
SLEEPER = """
sleep 60 &
echo $! > {folder}/child.pid
echo $$ > {folder}/main.pid
exec sleep 30
"""

CHILD = """
import json, sys, tempfile
from roblen import pcell
tempfile.tempdir = sys.argv[1]
pcell.TIMEOUT_S = 60
pcell.WATCH = sys.argv[3]
pcell.draw(json.loads(sys.argv[2]))
"""


@pytest.fixture(autouse=True)
def fresh_cache(monkeypatch):
    monkeypatch.setattr(pcell, "_CACHE", {})


@pytest.fixture
def scratch(monkeypatch, tmp_path):
    folder = tmp_path / "scratch"
    folder.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(folder))
    return folder


def stand_in(monkeypatch, tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "klayout"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def start_child(scratch, watch):
    return subprocess.Popen([sys.executable, "-c", CHILD, str(scratch), json.dumps(REQUEST), watch],
                            cwd=Path(__file__).parents[1])


def alive(pid):
    try:
        stat = Path("/proc", str(pid), "stat").read_text()
    except FileNotFoundError:
        return False
    return stat.rpartition(")")[2].split()[0] not in ("Z", "X")


def settled(check):
    for _ in range(ATTEMPTS):
        if check():
            return True
        time.sleep(0.1)
    return False


def pids(tmp_path, names=("main.pid", "child.pid")):
    files = [tmp_path / name for name in names]
    assert settled(lambda: all(file.exists() and file.read_text().endswith("\n") for file in files))
    return [int(file.read_text()) for file in files]


def holders(folder):
    """Processes whose command line names the folder (klayout and the watchdog shell)."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and str(folder).encode() in (entry / "cmdline").read_bytes():
                found.append(int(entry.name))
        except OSError:
            pass
    return found


def assert_clean(tmp_path, scratch):
    assert settled(lambda: not any(alive(pid) for pid in pids(tmp_path)))
    assert settled(lambda: not any(alive(pid) for pid in holders(scratch)))
    assert list(scratch.glob("roblen-pcell-*")) == []


# FAILED RUNS

def test_time_out_kills_the_group_and_removes_the_folder(monkeypatch, tmp_path, scratch):
    stand_in(monkeypatch, tmp_path, SLEEPER.format(folder=tmp_path))
    monkeypatch.setattr(pcell, "TIMEOUT_S", 1)
    with pytest.raises(pcell.PCellError, match=r"timed out after 1 s drawing probe_nmos$"):
        pcell.draw(REQUEST)
    assert_clean(tmp_path, scratch)


@pytest.mark.parametrize("raised, expected", [
    (KeyboardInterrupt(), KeyboardInterrupt),
    (OSError("wait failed"), pcell.PCellError),
])
def test_interrupted_wait_kills_the_group_and_removes_the_folder(monkeypatch, tmp_path, scratch,
                                                                 raised, expected):
    stand_in(monkeypatch, tmp_path, SLEEPER.format(folder=tmp_path))
    original = subprocess.Popen.wait

    def interrupted(process, timeout=None):
        if timeout is None:
            return original(process)
        pids(tmp_path)
        raise raised

    monkeypatch.setattr(subprocess.Popen, "wait", interrupted)
    with pytest.raises(expected):
        pcell.draw(REQUEST)
    assert_clean(tmp_path, scratch)


def test_failed_exit_carries_the_message(monkeypatch, tmp_path, scratch):
    stand_in(monkeypatch, tmp_path, "echo 'no library SG13_dev' >&2\nexit 1\n")
    with pytest.raises(pcell.PCellError, match=r"failed \(exit 1\): no library SG13_dev"):
        pcell.draw(REQUEST)
    assert list(scratch.glob("roblen-pcell-*")) == []


def test_missing_gds_is_refused(monkeypatch, tmp_path, scratch):
    stand_in(monkeypatch, tmp_path, "exit 0\n")
    with pytest.raises(pcell.PCellError, match="wrote no GDS"):
        pcell.draw(REQUEST)
    assert list(scratch.glob("roblen-pcell-*")) == []


def test_garbled_gds_is_refused(monkeypatch, tmp_path, scratch):
    stand_in(monkeypatch, tmp_path,
             'for arg in "$@"; do\n'
             '  case "$arg" in out=*) printf "not a stream" > "${arg#out=}" ;; esac\n'
             'done\n')
    with pytest.raises(pcell.PCellError, match="unreadable GDS"):
        pcell.draw(REQUEST)
    assert list(scratch.glob("roblen-pcell-*")) == []


def test_missing_klayout_is_refused(monkeypatch, tmp_path, scratch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(pcell.PCellError, match="klayout"):
        pcell.draw(REQUEST)


# PARENT DEATH

def test_killed_parent_takes_the_group_and_folder_along(monkeypatch, tmp_path, scratch):
    stand_in(monkeypatch, tmp_path, SLEEPER.format(folder=tmp_path))
    child = start_child(scratch, pcell.WATCH)
    try:
        assert all(alive(pid) for pid in pids(tmp_path))
        assert len(list(scratch.glob("roblen-pcell-*"))) == 1
    finally:
        child.send_signal(signal.SIGKILL)
        child.wait()
    assert_clean(tmp_path, scratch)


def test_parent_death_signal_alone_kills_klayout(monkeypatch, tmp_path, scratch):
    stand_in(monkeypatch, tmp_path, f"echo $$ > {tmp_path}/main.pid\nexec sleep 30\n")
    child = start_child(scratch, "read -r line")
    try:
        [pid] = pids(tmp_path, ["main.pid"])
        assert alive(pid)
    finally:
        child.send_signal(signal.SIGKILL)
        child.wait()
    assert settled(lambda: not alive(pid))


# KIT RUN

def test_kit_run_draws_a_cell(scratch):
    layout = pcell.draw(REQUEST)
    cell = layout.cell("probe_nmos")
    assert cell is not None
    assert not cell.bbox().empty()
    assert list(scratch.glob("roblen-pcell-*")) == []
