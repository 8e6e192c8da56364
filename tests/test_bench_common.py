import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "couplings"

sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
from benchtools import run_bench  # noqa: E402
from couplings import CouplingError  # noqa: E402


def table(name):
    return json.loads((CASES / name).read_text())


# K LINES AGAINST THE TABLE

DECK = """* deck
K1 l.xdut.xa.l1 l.xdut.xb.l1 0.3
K2 l.xdut.xc.l1 l.xdut.xd.l1 0.3
xdut inp inn outp outn vddc 0 lcsection
"""


def test_deck_with_every_row_accepted():
    common.check_k_lines(DECK, table("ladder.json"))


def test_deck_with_one_row_missing_refused():
    short = "\n".join(line for line in DECK.splitlines() if not line.startswith("K2"))
    with pytest.raises(CouplingError, match="1 K lines and the coupling table 2 pairs"):
        common.check_k_lines(short, table("ladder.json"))


def test_deck_with_one_row_too_many_refused():
    extra = DECK + "K3 l.xdut.xa.l1 l.xdut.xd.l1 0.01\n"
    with pytest.raises(CouplingError, match="3 K lines"):
        common.check_k_lines(extra, table("ladder.json"))


def test_table_without_pairs_refused():
    with pytest.raises(CouplingError, match="no list of pairs"):
        common.check_k_lines(DECK, {"cell": "lcsection"})


def test_write_deck_refuses_a_short_deck(tmp_path):
    run = common.Run("lcsection", 1.2, 27.0, tmp_path, tmp_path / "h", tmp_path / "n", "", (), False, 0.6)
    with pytest.raises(CouplingError):
        common.write_deck(run, "x.sp", "* deck\n", table("ladder.json"))
    assert not (tmp_path / "x.sp").exists()


# PORTS AND BIAS

LINE = ".subckt line INP INN OUTP OUTN VDDC VSS\nR1 INP VSS 1k\n.ends line\n"
BLOCK = ".subckt dlc6 INP INN OUTP OUTN VDD VDDC VSS\nR1 INP VSS 1k\n.ends dlc6\n"


def test_ports_in_order():
    assert common.pins(BLOCK, "dlc6") == (("inp", "inn", "outp", "outn", "vdd", "vddc", "0"), True)
    assert common.pins(LINE, "line") == (("inp", "inn", "outp", "outn", "vddc", "0"), False)


def test_unknown_port_refused():
    netlist = ".subckt odd INP INN OUTP OUTN VDDC VSS VG\n.ends odd\n"
    with pytest.raises(common.BenchError, match="VG"):
        common.pins(netlist, "odd")


def test_missing_port_refused():
    netlist = ".subckt odd INP INN OUTP VDDC VSS\n.ends odd\n"
    with pytest.raises(common.BenchError, match="OUTN"):
        common.pins(netlist, "odd")


def test_block_biases_itself():
    assert common.line_bias("block", "dlc6", True) is None


def test_line_without_mirror_needs_a_feed():
    with pytest.raises(common.BenchError, match="no VDD pin"):
        common.line_bias("block", "line", False)


def test_feed_refused_on_a_block_with_its_own_mirror():
    with pytest.raises(common.BenchError, match="biases its own line"):
        common.line_bias("0.6", "dlc6", True)


@pytest.mark.parametrize("text, accepted", [("0.001", True), ("1.999", True), ("0", False), ("2", False),
                                            ("-0.6", False)])
def test_feed_limits(text, accepted):
    if accepted:
        assert common.line_bias(text, "line", False) == pytest.approx(float(text))
    else:
        with pytest.raises(common.BenchError, match="outside"):
            common.line_bias(text, "line", False)


@pytest.mark.parametrize("text", ["", "0.6V", "nan", "inf", None])
def test_garbled_feed_refused(text):
    with pytest.raises(common.BenchError, match="--vg"):
        common.line_bias(text, "line", False)


# ENVIRONMENT

def test_missing_environment_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(common.BenchError, match="SIGNOFF_TEMP is not set"):
        common.environment("SIGNOFF_TEMP")


def test_start_refuses_a_missing_header(tmp_path, monkeypatch):
    netlist = tmp_path / "line.spice"
    netlist.write_text(LINE)
    for name, value in (("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_DIR", str(tmp_path / "run")),
                        ("SIGNOFF_HEADER", str(tmp_path / "none.spice")), ("SIGNOFF_NETLIST", str(netlist))):
        monkeypatch.setenv(name, value)
    with pytest.raises(common.BenchError, match="header .* is missing"):
        common.start("line", "0.6")


def test_start_refuses_a_garbled_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(common.BenchError, match="SIGNOFF_VDD"):
        common.start("line", "0.6")


# NGSPICE OUTPUT

def test_wrdata_rows_read(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 1.0e9 2.5e-1 -3\n\n 2.0e9 2.0e-1 -4\n")
    assert common.columns(path, 3) == [[1e9, 0.25, -3.0], [2e9, 0.2, -4.0]]


@pytest.mark.parametrize("text, message", [
    ("1 2\n", "2 columns, not 3"),
    ("1 2 3 4\n", "4 columns"),
    ("1 2 nan\n", "not a finite number"),
    ("1 2 x\n", "cannot parse"),
    ("\n\n", "no rows"),
])
def test_garbled_wrdata_refused(tmp_path, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(common.BenchError, match=message):
        common.columns(path, 3)


def test_missing_wrdata_refused(tmp_path):
    with pytest.raises(common.BenchError, match="wrote no"):
        common.columns(tmp_path / "out.txt", 3)


def test_figure_names_are_not_patterns():
    output = "gain1db = 5\ngain_1db = 3\n"
    assert common.figure(output, "gain_1db", Path("x.log")) == 3.0
    with pytest.raises(common.BenchError, match="missing"):
        common.figure("gainx1db = 5\n", "gain.1db", Path("x.log"))


def test_non_finite_figure_not_printed(capsys):
    with pytest.raises(common.BenchError, match="bw_ghz"):
        common.print_figures({"gain_1g_db": -1.0, "bw_ghz": float("inf")})
    assert capsys.readouterr().out == ""


def test_figures_printed_as_name_and_number(capsys):
    common.print_figures({"gain_1g_db": -1.25, "bw_ghz": 27.5})
    assert capsys.readouterr().out == "gain_1g_db = -1.25\nbw_ghz = 27.5\n"


def test_ngspice_failure_in_a_log_fails_the_run(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nr1 a 0 1k\nc1 a b 1p\nv1 b 0 dc 1\n.control\nop\nprint v(a)\n.endc\n.end\n")
    output = common.simulate(deck, tmp_path)
    assert "v(a)" in output
    deck.write_text("* bad\nr1 a 0 1k\nxbad a b nosuch\n.control\nop\n.endc\n.end\n")
    with pytest.raises(common.BenchError, match="ngspice failed on bad.sp"):
        common.simulate(deck, tmp_path)
    assert (tmp_path / "bad.log").is_file()


# COMMAND LINE

def test_block_bias_and_built_table_by_default():
    args = common.arguments("bench").parse_args(["dlc6"])
    assert (args.cell, args.vg, args.table) == ("dlc6", "block", None)


def test_prepare_reads_the_built_table_of_the_cell(tmp_path, monkeypatch):
    netlist = tmp_path / "line.spice"
    netlist.write_text(LINE)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_DIR", str(tmp_path / "run")),
                        ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(netlist))):
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(tmp_path)
    args = common.arguments("bench").parse_args(["line", "--vg", "0.6"])
    with pytest.raises(CouplingError, match="build/couplings/line.json is missing"):
        common.prepare(args)
    (tmp_path / "build" / "couplings").mkdir(parents=True)
    (tmp_path / "build" / "couplings" / "line.json").write_text(
        json.dumps({"cell": "line", "windings": [], "pairs": []}))
    run, table, lines = common.prepare(args)
    assert (run.vg, run.pins, lines) == (0.6, ("inp", "inn", "outp", "outn", "vddc", "0"), [])


# REFUSALS OF EVERY BENCH

BENCH_DECKS = {"sp": "sp.sp", "noise": "noise.sp", "startup": "startup_op.sp", "op": "op.sp", "eye": "eye_on.sp",
               "coupling": "coupling_coupled.sp"}


@pytest.mark.parametrize("bench", sorted(BENCH_DECKS))
def test_bench_refuses_an_unmatched_table(tmp_path, bench):
    result, figures = run_bench(tmp_path, bench, "lcsection", CASES / "ladder.spice", CASES / "lcsection.json",
                                "--vg", "0.6")
    assert result.returncode != 0
    assert f"{bench} bench: winding XLM_P (INP to OUTP) has no inductor2 instance" in result.stderr
    assert not figures


@pytest.mark.parametrize("bench", sorted(BENCH_DECKS))
def test_bench_refuses_a_missing_netlist(tmp_path, bench):
    result, figures = run_bench(tmp_path, bench, "lcsection", tmp_path / "cells.spice", CASES / "lcsection.json",
                                "--vg", "0.6")
    assert result.returncode != 0
    assert re.search(rf"{bench} bench: netlist .*cells.spice is missing", result.stderr)
    assert not figures


@pytest.mark.parametrize("bench", sorted(BENCH_DECKS))
def test_bench_fails_when_ngspice_fails(tmp_path, bench):
    # The kit's nfet is not in the test header, so ngspice cannot build the circuit.
    result, figures = run_bench(tmp_path, bench, "lcsection", CASES / "lcsection_extracted.spice",
                                CASES / "lcsection.json", "--vg", "0.6")
    assert result.returncode != 0
    assert f"{bench} bench: ngspice failed on {BENCH_DECKS[bench]}" in result.stderr
    assert not figures
