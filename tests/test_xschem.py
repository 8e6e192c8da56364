import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "xschem"
KLINES = ROOT / "benches" / "klines.py"
RUNNER = ROOT / "xschem" / "run_sp.py"

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "xschem"))
import run_sp  # noqa: E402
from couplings import k_lines, load_table, read_netlist  # noqa: E402
from run_sp import XschemError  # noqa: E402

PORTS = ["INP", "INN", "OUTP", "OUTN", "VDD", "VDDC", "VSS"]
NETS = ["inp", "inn", "outp", "outn", "vdd", "vddc", "0"]

# REFERENCE
# The sp bench on the schematic netlist through signoff, at tt:
#   signoff sim signoff/dlc6.toml sp --corner tt --schematic
# on commit 3e58f60 printed gain_1g_db = -0.54106 and bw_ghz = 58.4437. Both runs read the same
# spice/dlc6.spice and coupling table, so they agree to rounding, and a rebuilt view moves both.
REFERENCE = {"gain_1g_db": -0.54106, "bw_ghz": 58.4437}
TOLERANCE = {"gain_1g_db": 0.01, "bw_ghz": 0.05}


@pytest.fixture
def xschem_home():
    # xschem needs HOME/.xschem, and CI starts with an empty HOME
    assert shutil.which("xschem"), "xschem is not on PATH"
    folder = Path(os.environ["HOME"]) / ".xschem"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def copied_testbench(folder, symbol=None):
    """The testbench and xschemrc in a folder of their own, with the given symbol as dlc6.sym."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run_sp.TESTBENCH, folder)
    shutil.copy(run_sp.RCFILE, folder)
    if symbol is not None:
        shutil.copy(symbol, folder / "dlc6.sym")
    return folder / run_sp.TESTBENCH.name, folder / run_sp.RCFILE.name


# SYMBOL PINS

def test_symbol_pins_are_the_block_ports_in_order():
    assert run_sp.subcircuit_ports(run_sp.SCHEMATIC_NETLIST, "dlc6") == PORTS
    assert run_sp.symbol_pins(run_sp.SYMBOL) == PORTS
    assert run_sp.check_symbol(run_sp.SYMBOL, run_sp.SCHEMATIC_NETLIST, "dlc6") == PORTS


@pytest.mark.parametrize("case", ["dlc6_inputs_reordered.sym", "dlc6_inputs_renamed.sym"])
def test_two_pins_swapped_are_caught(case):
    with pytest.raises(XschemError, match="INN INP"):
        run_sp.check_symbol(CASES / case, run_sp.SCHEMATIC_NETLIST, "dlc6")


@pytest.mark.parametrize("case", ["dlc6_no_vddc.sym", "dlc6_extra_pin.sym"])
def test_one_pin_short_or_over_is_caught(case):
    with pytest.raises(XschemError, match="has the pins"):
        run_sp.check_symbol(CASES / case, run_sp.SCHEMATIC_NETLIST, "dlc6")


def test_ports_swapped_in_the_netlist_are_caught():
    with pytest.raises(XschemError, match="VDDC VDD VSS"):
        run_sp.check_symbol(run_sp.SYMBOL, CASES / "dlc6_supplies_swapped.spice", "dlc6")


@pytest.mark.parametrize("case, message", [
    ("dlc6_unnamed_pin.sym", "a pin has 0 names"),
    ("dlc6_short_pin.sym", "cannot read the pin"),
    ("dlc6_unclosed.sym", "ends inside a property block"),
    ("dlc6_vdd_twice.sym", "has the pin VDD twice"),
    ("dlc6_sim_pinnumber.sym", "sim_pinnumber"),
])
def test_garbled_symbol_fails(case, message):
    with pytest.raises(XschemError, match=message):
        run_sp.symbol_pins(CASES / case)


def test_missing_symbol_or_netlist_fails(tmp_path):
    with pytest.raises(XschemError, match="is missing"):
        run_sp.check_symbol(tmp_path / "dlc6.sym", run_sp.SCHEMATIC_NETLIST, "dlc6")
    with pytest.raises(XschemError, match="is missing"):
        run_sp.check_symbol(run_sp.SYMBOL, tmp_path / "dlc6.spice", "dlc6")
    with pytest.raises(XschemError, match="no .subckt dlc6"):
        run_sp.check_symbol(run_sp.SYMBOL, CASES / "dlc7_only.spice", "dlc6")


def test_file_that_is_not_a_symbol_fails():
    with pytest.raises(XschemError, match="not an xschem file"):
        run_sp.symbol_pins(run_sp.SCHEMATIC_NETLIST)


# INSTANCE LINE

def test_instance_over_a_continuation_line():
    text = (CASES / "instance_continued.spice").read_text()
    assert run_sp.check_instance(text, "dlc6", PORTS) == NETS


@pytest.mark.parametrize("case, message", [
    ("instance_inputs_swapped.spice", "nets inn inp"),
    ("instance_renamed.spice", "not named xdut"),
    ("instance_twice.spice", "2 instance lines"),
    ("instance_missing.spice", "0 instance lines"),
    ("instance_short.spice", "need inp inn outp outn vdd vddc 0"),
])
def test_wrong_instance_line_fails(case, message):
    with pytest.raises(XschemError, match=message):
        run_sp.check_instance((CASES / case).read_text(), "dlc6", PORTS)


def test_port_that_the_bench_does_not_drive_fails():
    text = (CASES / "instance_continued.spice").read_text()
    with pytest.raises(XschemError, match="port VG"):
        run_sp.check_instance(text, "dlc6", [*PORTS[:-1], "VG"])


# XSCHEM NETLIST

def test_xschem_netlists_the_block_in_port_order(tmp_path, xschem_home):
    text = run_sp.netlist(run_sp.TESTBENCH, tmp_path)
    assert run_sp.check_instance(text, "dlc6", PORTS) == NETS
    assert "xdut inp inn outp outn vdd vddc 0 dlc6" in text.splitlines()


def test_xschem_follows_the_symbol_file_order(tmp_path, xschem_home):
    testbench, rcfile = copied_testbench(tmp_path / "bench", CASES / "dlc6_inputs_reordered.sym")
    text = run_sp.netlist(testbench, tmp_path / "out", rcfile)
    with pytest.raises(XschemError, match="nets inn inp"):
        run_sp.check_instance(text, "dlc6", PORTS)


def test_missing_symbol_fails_the_netlist(tmp_path, xschem_home):
    testbench, rcfile = copied_testbench(tmp_path / "bench")
    with pytest.raises(XschemError, match="IS MISSING"):
        run_sp.netlist(testbench, tmp_path / "out", rcfile)


def test_committed_files_hold_no_path_of_this_machine():
    for path in (run_sp.TESTBENCH, run_sp.SYMBOL, run_sp.RCFILE):
        text = path.read_text()
        assert str(ROOT) not in text
        assert os.environ["PDK_ROOT"] not in text.replace("$PDK_ROOT", "")


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(XschemError, match="xschem is not on PATH"):
        run_sp.netlist(run_sp.TESTBENCH, tmp_path / "out")


def test_xschem_home_is_made_before_xschem_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    assert run_sp.xschem_home() == tmp_path / "home" / ".xschem"
    assert (tmp_path / "home" / ".xschem").is_dir()


def test_unset_home_fails(monkeypatch):
    monkeypatch.delenv("HOME")
    with pytest.raises(XschemError, match="HOME is not set"):
        run_sp.xschem_home()


# K LINES

def test_k_line_include_holds_the_benches_k_lines(tmp_path):
    out = tmp_path / "dlc6_klines.spice"
    command = [sys.executable, str(KLINES), "spice/dlc6.spice", "couplings/dlc6.json", "--cell", "dlc6",
               "-o", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("* generated by benches/klines.py")
    expected = k_lines(read_netlist(ROOT / "spice" / "dlc6.spice"), "dlc6", "xdut",
                       load_table(ROOT / "couplings" / "dlc6.json"))
    assert len(expected) == len(load_table(ROOT / "couplings" / "dlc6.json")["pairs"])
    assert [line for line in text.splitlines() if not line.startswith("*")] == expected


@pytest.mark.parametrize("table, message", [
    ("tests/cases/couplings/garbled.json", "not valid JSON"),
    ("tests/cases/xschem/absent.json", "is missing"),
])
def test_k_line_command_refuses_a_bad_table(tmp_path, table, message):
    out = tmp_path / "dlc6_klines.spice"
    command = [sys.executable, str(KLINES), "spice/dlc6.spice", table, "--cell", "dlc6", "-o", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
    assert not out.exists()


def test_k_line_command_refuses_a_missing_folder(tmp_path):
    command = [sys.executable, str(KLINES), "spice/dlc6.spice", "couplings/dlc6.json", "--cell", "dlc6",
               "-o", str(tmp_path / "absent" / "dlc6_klines.spice")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "is missing" in result.stderr


# SIMULATION

def test_xschem_testbench_agrees_with_signoff(tmp_path, xschem_home):
    result = subprocess.run([sys.executable, str(RUNNER), "--out", str(tmp_path / "run")], cwd=ROOT,
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert sorted(figures) == sorted(REFERENCE)
    for name, value in REFERENCE.items():
        assert float(figures[name]) == pytest.approx(value, abs=TOLERANCE[name]), name
    assert (tmp_path / "run" / "dlc6_klines.spice").is_file()
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_runner_refuses_a_swapped_symbol_before_xschem(tmp_path):
    with pytest.raises(XschemError, match="INN INP"):
        run_sp.run(tmp_path, symbol=CASES / "dlc6_inputs_renamed.sym")
    assert not (tmp_path / run_sp.NETLIST).exists()


def test_runner_prints_one_line_on_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run_sp.main(["--out", str(tmp_path / "run")]) == 1
    error = capsys.readouterr().err
    assert error.strip() == "xschem sp: xschem is not on PATH"


def test_make_target_makes_xschem_home_first():
    result = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "-n", "-B", "xschem"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == 'mkdir -p "$HOME/.xschem"'
    assert lines[1] == "build/venv/bin/python xschem/run_sp.py --out build/xschem"
