import contextlib
import errno
import io
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from roblen import build, cli, extract
from roblen.cells.guardring import GuardRing
from roblen.cells.inductor import CoupledInductor


def files(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def entries(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def one_error(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("roblen build: "), lines
    return lines[0]


def change_guardring(monkeypatch):
    original = GuardRing.write_views

    def changed(self, folder):
        original(self, folder)
        with open(folder / "spice" / f"{self.name}.spice", "a") as spice:
            spice.write("* changed\n")

    monkeypatch.setattr(GuardRing, "write_views", changed)


def moves(out, monkeypatch, failing=()):
    """Records every os.replace that takes a path directly inside out, and fails those at the given positions."""
    calls = []
    original = os.replace

    def replace(source, destination, **keywords):
        touched = [Path(path) for path in (source, destination) if Path(path).parent == out]
        if touched:
            calls.append(touched[0])
            if len(calls) - 1 in failing:
                raise OSError(errno.ENOSPC, "No space left on device", str(destination))
        return original(source, destination, **keywords)

    monkeypatch.setattr(os, "replace", replace)
    return calls


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """guardring and diffpair built once, since the diffpair's PCells take seconds."""
    out = tmp_path_factory.mktemp("build") / "out"
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        assert cli.main(["build", "--out", str(out), "--only", "guardring", "diffpair"]) == 0
    return out, printed.getvalue()


@pytest.fixture
def built(run):
    return run[0]


# REFUSALS
def test_unknown_kit_is_refused(tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main(["--out", str(out), "--kit", "nokit"]) != 0
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("names", [["nosuchcell"], ["guardring", "nosuchcell"]])
def test_unknown_cell_is_refused(tmp_path, capsys, names):
    out = tmp_path / "out"
    assert cli.main(["build", "--out", str(out), "--only", *names]) != 0
    error = one_error(capsys)
    assert "nosuchcell" in error
    assert "guardring" in error and "diffpair_split" in error and "lcsection" in error
    assert not out.exists()


@pytest.mark.parametrize("arguments", [["--only"], ["--only", "--kit", "ihp-sg13g2"]])
def test_only_without_names_is_refused(tmp_path, capsys, arguments):
    out = tmp_path / "out"
    assert build.main(["--out", str(out), *arguments]) == 2
    assert "--only" in one_error(capsys)
    assert not out.exists()


def test_garbled_option_is_refused(tmp_path):
    with pytest.raises(SystemExit) as caught:
        build.main(["--out", str(tmp_path), "--onyl", "guardring"])
    assert caught.value.code == 2


# OUT FOLDER
@pytest.mark.parametrize("out, named", [("blocker", "blocker"), ("blocker/sub/out", "blocker"), ("out", "out/gds")])
def test_out_that_cannot_be_a_folder_is_refused(tmp_path, capsys, out, named):
    (tmp_path / "blocker").write_text("a file\n")
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "gds").write_text("a file\n")
    before = entries(tmp_path)

    assert build.main(["--out", str(tmp_path / out), "--only", "guardring"]) == 1
    assert str(tmp_path / named) in one_error(capsys)
    assert entries(tmp_path) == before


@pytest.mark.parametrize("refused", ["out", "parent"])
def test_unwritable_out_is_refused(tmp_path, capsys, monkeypatch, refused):
    if refused == "out":
        out = tmp_path / "out"
        out.mkdir()
        denied = lambda path: path.parent == out
    else:
        out = tmp_path / "new" / "sub" / "out"
        denied = lambda path: path == tmp_path / "new" / "sub"
    before = entries(tmp_path)

    original = os.mkdir

    def mkdir(path, *rest, **keywords):
        if denied(Path(path)):
            raise PermissionError(errno.EACCES, "Permission denied", str(path))
        return original(path, *rest, **keywords)

    monkeypatch.setattr(os, "mkdir", mkdir)
    assert build.main(["--out", str(out), "--only", "guardring"]) == 1
    error = one_error(capsys)
    assert str(out) in error and "Permission denied" in error
    assert entries(tmp_path) == before


# PROGRESS
def test_progress_names_each_cell_as_it_starts(run):
    expected = [r"diffpair 1/2", r"built diffpair in \d+\.\d s", r"guardring 2/2", r"built guardring in \d+\.\d s"]
    lines = run[1].splitlines()
    assert len(lines) == len(expected)
    assert all(re.fullmatch(pattern, line) for pattern, line in zip(expected, lines)), lines


def test_start_line_is_flushed_before_drawing(tmp_path, monkeypatch):
    stdout = io.TextIOWrapper(io.BytesIO(), encoding="utf-8")
    monkeypatch.setattr(sys, "stdout", stdout)
    seen = []
    original = GuardRing.write_views

    def watched(self, folder):
        seen.append(stdout.buffer.getvalue().decode())
        original(self, folder)

    monkeypatch.setattr(GuardRing, "write_views", watched)
    assert build.main(["--out", str(tmp_path), "--only", "guardring"]) == 0
    assert seen == ["guardring 1/1\n"]


# VIEWS
def test_chosen_cells_get_gds_spice_and_lef(built):
    assert sorted(files(built)) == [
        "gds/diffpair.gds", "gds/guardring.gds",
        "lef/diffpair.lef", "lef/guardring.lef",
        "spice/diffpair.spice", "spice/guardring.spice",
    ]
    assert not (built / "windings").exists() and not (built / "couplings").exists()
    assert [path.name for path in built.iterdir() if path.name.startswith(".")] == []
    assert (built / "spice" / "guardring.spice").read_text().splitlines()[1] == ".subckt guardring VSS"


def test_winding_cell_gets_windings_and_couplings(tmp_path):
    assert build.main(["--out", str(tmp_path), "--only", "ind_hairpin"]) == 0
    assert sorted(files(tmp_path)) == [
        "couplings/ind_hairpin.json", "gds/ind_hairpin.gds", "lef/ind_hairpin.lef",
        "spice/ind_hairpin.spice", "windings/ind_hairpin.json",
    ]

    couplings = tmp_path / "couplings" / "ind_hairpin.json"
    first = couplings.read_text().splitlines()[0]
    assert '"generator"' in first and "roblen build (roblen.coupling)" in first
    assert json.loads(couplings.read_text())["cell"] == "ind_hairpin"

    # the windings file is the list that roblen extract reads
    windings = extract.load_windings(tmp_path / "windings" / "ind_hairpin.json")
    assert [winding.instance for winding in windings] == ["XL1"]


def test_rebuild_keeps_views_of_other_cells(built, tmp_path, monkeypatch):
    out = tmp_path / "out"
    shutil.copytree(built, out)
    before = files(out)

    change_guardring(monkeypatch)
    assert build.main(["--out", str(out), "--only", "guardring", "ind_hairpin"]) == 0
    after = files(out)
    assert after["spice/guardring.spice"] == before["spice/guardring.spice"] + b"* changed\n"
    assert {name: after[name] for name in before if "guardring" not in name} == {
        name: data for name, data in before.items() if "guardring" not in name}
    assert "windings/ind_hairpin.json" in after and "couplings/ind_hairpin.json" in after
    assert sorted(path.name for path in out.iterdir()) == ["couplings", "gds", "lef", "spice", "windings"]


# FAILED BUILD
@pytest.mark.parametrize("position", ["first", "middle", "last"])
def test_failed_swap_restores_earlier_views(built, tmp_path, monkeypatch, capsys, position):
    change_guardring(monkeypatch)
    arguments = ["--only", "guardring", "ind_hairpin"]

    # a clean run on a copy gives the moves in their order
    clean = tmp_path / "clean"
    shutil.copytree(built, clean)
    order = moves(clean, monkeypatch)
    assert build.main(["--out", str(clean), *arguments]) == 0
    assert len(order) >= 3
    index = {"first": 0, "middle": len(order) // 2, "last": len(order) - 1}[position]

    out = tmp_path / "out"
    shutil.copytree(built, out)
    before = files(out)
    moves(out, monkeypatch, failing={index})
    assert build.main(["--out", str(out), *arguments]) == 1
    error = one_error(capsys)
    assert f"cannot replace {out / order[index].name} " in error

    assert files(out) == before
    assert sorted(path.name for path in out.iterdir()) == ["gds", "lef", "spice"]


def test_failed_restore_keeps_earlier_views_in_scratch(built, tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    shutil.copytree(built, out)
    before = files(out)

    # gds is moved aside, the new gds cannot take its place, and the earlier one cannot go back
    moves(out, monkeypatch, failing={1, 2})
    assert build.main(["--out", str(out), "--only", "guardring"]) == 1
    error = one_error(capsys)
    assert f"cannot replace {out / 'gds'} " in error and "kept in" in error

    scratch = [path for path in out.iterdir() if path.name.startswith(".")]
    assert len(scratch) == 1 and str(scratch[0] / "earlier") in error
    assert files(scratch[0] / "earlier" / "gds") == {
        name.split("/", 1)[1]: data for name, data in before.items() if name.startswith("gds/")}


def test_failed_build_into_new_out_creates_nothing(tmp_path, monkeypatch, capsys):
    def broken(self, folder):
        raise OSError("disk full")

    monkeypatch.setattr(GuardRing, "write_views", broken)
    assert build.main(["--out", str(tmp_path / "new" / "out"), "--only", "guardring"]) == 1
    assert "guardring: disk full" in one_error(capsys)
    assert entries(tmp_path) == []


def test_failed_build_leaves_earlier_views(built, tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    shutil.copytree(built, out)
    before = files(out)

    # guardring is drawn before ind_hairpin, so its changed views must not reach out
    change_guardring(monkeypatch)

    def broken(self, folder):
        (folder / "gds").mkdir(parents=True, exist_ok=True)
        (folder / "gds" / f"{self.name}.gds").write_bytes(b"\x00\x06")
        raise OSError("disk full")

    monkeypatch.setattr(CoupledInductor, "write_views", broken)
    assert build.main(["--out", str(out), "--only", "guardring", "ind_hairpin"]) != 0
    assert "ind_hairpin: disk full" in capsys.readouterr().err

    assert files(out) == before
    assert sorted(path.name for path in out.iterdir()) == ["gds", "lef", "spice"]


# INTERRUPT
ROOT = Path(__file__).resolve().parents[1]


def children(pid):
    """Command names of the processes whose parent is pid."""
    names = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        name, _, rest = text.partition("(")[2].rpartition(")")
        if int(rest.split()[1]) == pid:
            names.append(name)
    return names


def interrupted(arguments):
    """Starts roblen in a process group of its own, sends that group SIGINT, as a terminal's Ctrl-C does, once
    roblen has started a klayout PCell run, and returns the exit code and stderr."""
    # A job started in the background inherits SIGINT ignored, and Python then never raises
    # KeyboardInterrupt, so the child gets the default disposition back, as under a terminal.
    process = subprocess.Popen([sys.executable, "-m", "roblen.cli", *arguments], cwd=ROOT, text=True,
                               stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, start_new_session=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        for _ in range(3000):
            if process.poll() is not None or any(name.startswith("klayout") for name in children(process.pid)):
                break
            time.sleep(0.02)
        assert process.poll() is None, "roblen ended before the interrupt"
        assert any(name.startswith("klayout") for name in children(process.pid)), "no klayout run started"
        os.killpg(process.pid, signal.SIGINT)
        _, error = process.communicate(timeout=120)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
    return process.returncode, error


@pytest.mark.parametrize("arguments", [["build", "--only", "diffpair", "--out"],
                                       ["build", "line", "--from", str(ROOT / "designs" / "dlc6" / "sizing.json"),
                                        "-o"]])
def test_interrupt_gives_one_line_and_keeps_earlier_views(built, tmp_path, arguments):
    out = tmp_path / "out"
    shutil.copytree(built, out)
    before = files(out)

    code, error = interrupted([*arguments, str(out)])
    assert code == 130
    assert error.splitlines() == ["roblen build: interrupted"], error
    assert files(out) == before
    assert sorted(path.name for path in out.iterdir()) == ["gds", "lef", "spice"]


def test_interrupt_during_the_swap_lands_after_it(built, tmp_path, monkeypatch):
    out = tmp_path / "out"
    shutil.copytree(built, out)
    change_guardring(monkeypatch)

    # Ctrl-C right after the earlier gds folder is moved aside, the first rename of the swap
    original = os.replace

    def replace(source, destination, **keywords):
        original(source, destination, **keywords)
        if Path(source) == out / "gds":
            os.kill(os.getpid(), signal.SIGINT)

    monkeypatch.setattr(os, "replace", replace)
    # pytest started in the background has SIGINT ignored, which would hide the interrupt
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        with pytest.raises(KeyboardInterrupt):
            build.main(["--out", str(out), "--only", "guardring"])
    finally:
        signal.signal(signal.SIGINT, previous)
    assert (out / "spice" / "guardring.spice").read_text().endswith("* changed\n")
    assert sorted(path.name for path in out.iterdir()) == ["gds", "lef", "spice"]
    assert sorted(path.name for path in (out / "gds").iterdir()) == ["diffpair.gds", "guardring.gds"]
