import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "couplings"
BENCH = ROOT / "benches" / "coupling.py"

sys.path.insert(0, str(ROOT / "benches"))
import coupling  # noqa: E402
from couplings import CouplingError, k_lines, load_table, read_netlist  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def table(name):
    return json.loads(case(name))


PAIR_LINE = "K1 l.xdut.xlm_p.l1 l.xdut.xls_p.l1 0.18"


# MATCHING BY NETS

def test_pair_by_schematic_names():
    assert k_lines(case("pair.spice"), "lcpair", "xdut", table("pair.json")) == [PAIR_LINE]


def test_extracted_names_matched_by_nets():
    lines = k_lines(case("lcsection_extracted.spice"), "lcsection", "xdut", table("lcsection.json"))
    assert lines == ["K1 l.xdut.x0.l1 l.xdut.x1.l1 0.18",
                     "K2 l.xdut.x2.l1 l.xdut.x3.l1 -0.18",  # X3 lists TN before DN
                     "K3 l.xdut.x0.l1 l.xdut.x2.l1 -0.03"]


def test_names_and_nets_ignore_case():
    netlist = case("pair.spice").replace("XLM_P A B", "xlm_p a b").replace(".subckt lcpair", ".SUBCKT LCPAIR")
    assert k_lines(netlist, "LcPair", "XDUT", table("pair.json")) == [PAIR_LINE]


def test_continuation_lines_and_expressions():
    netlist = case("pair.spice").replace("XLS_P C D VSS inductor2 lval=400p",
                                         "XLS_P C\n+ D VSS inductor2 lval = {400p * 1}")
    assert k_lines(netlist, "lcpair", "xdut", table("pair.json")) == [PAIR_LINE]


# SIGN OF K

def test_one_reversed_instance_flips_k():
    netlist = case("pair.spice").replace("XLS_P C D", "XLS_P D C")
    assert k_lines(netlist, "lcpair", "xdut", table("pair.json")) == ["K1 l.xdut.xlm_p.l1 l.xdut.xls_p.l1 -0.18"]


def test_other_reversed_instance_flips_k():
    netlist = case("pair.spice").replace("XLM_P A B", "XLM_P B A")
    assert k_lines(netlist, "lcpair", "xdut", table("pair.json")) == ["K1 l.xdut.xlm_p.l1 l.xdut.xls_p.l1 -0.18"]


def test_both_reversed_keeps_k():
    netlist = case("pair.spice").replace("XLM_P A B", "XLM_P B A").replace("XLS_P C D", "XLS_P D C")
    assert k_lines(netlist, "lcpair", "xdut", table("pair.json")) == [PAIR_LINE]


def test_negative_table_k_with_reversed_instance():
    pair_table = table("pair.json")
    pair_table["pairs"][0]["k"] = -0.18
    netlist = case("pair.spice").replace("XLS_P C D", "XLS_P D C")
    assert k_lines(netlist, "lcpair", "xdut", pair_table) == [PAIR_LINE]


def test_scale_zero_and_reversed():
    netlist, pair_table = case("pair.spice"), table("pair.json")
    assert k_lines(netlist, "lcpair", "xdut", pair_table, 0.0) == ["K1 l.xdut.xlm_p.l1 l.xdut.xls_p.l1 0"]
    assert k_lines(netlist, "lcpair", "xdut", pair_table, -1.0) == ["K1 l.xdut.xlm_p.l1 l.xdut.xls_p.l1 -0.18"]


def test_scale_zero_on_negative_k_writes_plain_zero():
    pair_table = table("pair.json")
    pair_table["pairs"][0]["k"] = -0.18
    assert k_lines(case("pair.spice"), "lcpair", "xdut", pair_table, 0.0)[0].endswith(" 0")


# LIMITS OF K

@pytest.mark.parametrize("k", [0.999999, -0.999999])
def test_k_just_under_one_accepted(k):
    pair_table = table("pair.json")
    pair_table["pairs"][0]["k"] = k
    line = k_lines(case("pair.spice"), "lcpair", "xdut", pair_table)[0]
    assert float(line.split()[-1]) == k


@pytest.mark.parametrize("k", [1.0, -1.0, 1.000001, 1])
def test_k_of_one_refused(k):
    pair_table = table("pair.json")
    pair_table["pairs"][0]["k"] = k
    with pytest.raises(CouplingError, match=r"XLM_P-XLS_P has \|k\| = 1"):
        k_lines(case("pair.spice"), "lcpair", "xdut", pair_table)


def test_scale_that_reaches_one_refused():
    pair_table = table("pair.json")
    pair_table["pairs"][0]["k"] = 0.5
    assert k_lines(case("pair.spice"), "lcpair", "xdut", pair_table, 1.999)
    with pytest.raises(CouplingError, match="XLM_P-XLS_P"):
        k_lines(case("pair.spice"), "lcpair", "xdut", pair_table, 2.0)


@pytest.mark.parametrize("k", ["0.18", None, True, float("nan"), float("inf")])
def test_k_not_a_number_refused(k):
    pair_table = table("pair.json")
    pair_table["pairs"][0]["k"] = k
    with pytest.raises(CouplingError, match="XLM_P-XLS_P has no finite k"):
        k_lines(case("pair.spice"), "lcpair", "xdut", pair_table)


# REFUSALS

def test_winding_without_instance_refused():
    pair_table = table("pair.json")
    pair_table["windings"].append({"instance": "XLM_N", "from_net": "E", "to_net": "F"})
    with pytest.raises(CouplingError, match=r"winding XLM_N \(E to F\) has no inductor2 instance"):
        k_lines(case("pair.spice"), "lcpair", "xdut", pair_table)


def test_unmatched_extra_instance_refused():
    with pytest.raises(CouplingError, match=r"instance XLX \(D, E\) in lcpair has no winding"):
        k_lines(case("pair_extra.spice"), "lcpair", "xdut", table("pair.json"))


def test_twin_instances_refused():
    with pytest.raises(CouplingError, match=r"winding XLM_P: instances X1, X2 .* cannot be told apart"):
        k_lines(case("pair_twins.spice"), "lcpair", "xdut", table("pair.json"))


def twin_table():
    twins = table("pair.json")
    twins["windings"].insert(1, {"instance": "XLM_Q", "from_net": "B", "to_net": "A"})
    twins["pairs"].append({"a": "XLM_Q", "b": "XLS_P", "k": 0.05})
    return twins


@pytest.mark.parametrize("order", [("XLM_P", "XLM_Q"), ("XLM_Q", "XLM_P")])
def test_twin_instances_told_apart_by_name(order):
    netlist = case("pair_twins.spice").replace("X1 A B", f"{order[0]} A B").replace("X2 B A", f"{order[1]} B A")
    lines = k_lines(netlist, "lcpair", "xdut", twin_table())
    sign_p = "" if order[0] == "XLM_P" else "-"
    sign_q = "" if order[1] == "XLM_Q" else "-"
    assert lines == [f"K1 l.xdut.xlm_p.l1 l.xdut.x3.l1 {sign_p}0.18",
                     f"K2 l.xdut.xlm_q.l1 l.xdut.x3.l1 {sign_q}0.05"]


def test_twin_instances_with_one_name_refused():
    netlist = case("pair_twins.spice").replace("X1 A B", "XLM_P A B")
    with pytest.raises(CouplingError, match="instance X2 .* has no winding"):
        k_lines(netlist, "lcpair", "xdut", table("pair.json"))


def test_pair_with_unknown_winding_refused():
    pair_table = table("pair.json")
    pair_table["pairs"][0]["b"] = "XLS_Q"
    with pytest.raises(CouplingError, match="pair XLM_P-XLS_Q names XLS_Q, which is not a winding"):
        k_lines(case("pair.spice"), "lcpair", "xdut", pair_table)


def test_pair_listed_twice_refused():
    pair_table = table("pair.json")
    pair_table["pairs"].append({"a": "XLS_P", "b": "XLM_P", "k": 0.18})
    with pytest.raises(CouplingError, match="XLS_P-XLM_P is listed twice"):
        k_lines(case("pair.spice"), "lcpair", "xdut", pair_table)


def test_winding_coupled_to_itself_refused():
    pair_table = table("pair.json")
    pair_table["pairs"][0]["b"] = "XLM_P"
    with pytest.raises(CouplingError, match="couples a winding to itself"):
        k_lines(case("pair.spice"), "lcpair", "xdut", pair_table)


def test_nested_winding_refused():
    with pytest.raises(CouplingError, match="XPART in lcpair holds inductor2 windings"):
        k_lines(case("pair_nested.spice"), "lcpair", "xdut", table("pair.json"))


def test_table_for_other_cell_refused():
    with pytest.raises(CouplingError, match="table is for cell lcpair, not lcsection"):
        k_lines(case("lcsection_extracted.spice"), "lcsection", "xdut", table("pair.json"))


def table_without(key):
    broken = table("pair.json")
    del broken[key]
    return broken


def table_with_winding_field(key, value):
    broken = table("pair.json")
    broken["windings"][1][key] = value
    return broken


@pytest.mark.parametrize("broken, message", [
    ([], "not a JSON object"),
    (table_without("cell"), "names no cell"),
    (table_without("windings"), "no list of windings"),
    (table_without("pairs"), "no list of pairs"),
    (table_with_winding_field("to_net", ""), "winding XLS_P has no to_net"),
    (table_with_winding_field("to_net", "C"), "winding XLS_P joins C to itself"),
    (table_with_winding_field("instance", "XLM_P"), "winding XLM_P is listed twice"),
])
def test_malformed_table_refused(broken, message):
    with pytest.raises(CouplingError, match=message):
        k_lines(case("pair.spice"), "lcpair", "xdut", copy.deepcopy(broken))


def test_garbled_table_file_refused():
    with pytest.raises(CouplingError, match="garbled.json is not valid JSON"):
        load_table(CASES / "garbled.json")


def test_missing_table_file_refused(tmp_path):
    with pytest.raises(CouplingError, match="is missing"):
        load_table(tmp_path / "lcpair.json")


@pytest.mark.parametrize("width, accepted", [("50u", True), ("2u", True), ("50.005u", False), ("1.995u", False)])
def test_winding_width_at_the_ends_of_the_ladder(width, accepted):
    netlist = case("pair.spice").replace("XLS_P C D VSS inductor2", f"XLS_P C D VSS inductor2 w={width}")
    if accepted:
        assert k_lines(netlist, "lcpair", "xdut", table("pair.json")) == [PAIR_LINE]
    else:
        with pytest.raises(CouplingError, match=f"XLS_P in lcpair: w = {width} lies outside"):
            k_lines(netlist, "lcpair", "xdut", table("pair.json"))


def test_garbled_winding_width_refused():
    netlist = case("pair.spice").replace("XLS_P C D VSS inductor2", "XLS_P C D VSS inductor2 w=wide")
    with pytest.raises(CouplingError, match="w = wide is not a width"):
        k_lines(netlist, "lcpair", "xdut", table("pair.json"))


def test_missing_netlist_file_refused(tmp_path):
    with pytest.raises(CouplingError, match="netlist .* is missing"):
        read_netlist(tmp_path / "cells.spice")


@pytest.mark.parametrize("netlist, message", [
    ("", "netlist is empty"),
    (case("pair.spice").replace(".ends lcpair", ""), "has no .ends"),
    (case("pair.spice").replace(".subckt lcpair", ".subckt lcpairs"), "no .subckt lcpair"),
    (case("pair.spice").replace("XLS_P C D VSS", "XLS_P C"), "XLS_P in lcpair has fewer than two nets"),
    (case("pair.spice") + case("pair.spice"), "defined twice"),
])
def test_garbled_netlist_refused(netlist, message):
    with pytest.raises(CouplingError, match=message):
        k_lines(netlist, "lcpair", "xdut", table("pair.json"))


@pytest.mark.parametrize("line", [".subckt", ".SUBCKT params: w=1u", ".subckt w=1u", ".subckt ; lcpair"])
def test_subckt_without_a_name_refused(line):
    netlist = case("pair.spice").replace(".subckt lcpair A B C D VSS", line)
    with pytest.raises(CouplingError, match="^netlist: .subckt without a name$"):
        k_lines(netlist, "lcpair", "xdut", table("pair.json"))


def test_dut_name_must_be_a_subcircuit_instance():
    with pytest.raises(CouplingError, match="must start with x"):
        k_lines(case("pair.spice"), "lcpair", "dut", table("pair.json"))


# BENCH OUTPUT PARSING

@pytest.mark.parametrize("output, message", [
    ("No. of Data Rows : 30\n", "vector s21_20g_db is missing"),
    ("s21_20g_db = -0.5dB\n", "cannot parse"),
    ("s21_20g_db = nan\n", "not a finite number"),
])
def test_bad_ngspice_output_refused(output, message):
    with pytest.raises(coupling.BenchError, match=message):
        coupling.figure(output, "s21_20g_db", Path("coupling_coupled.log"))


def test_ngspice_output_parsed():
    output = "s21_20g_db          =  -6.0e-01\ns21_20g_db = -5.921000000e-01\n"
    assert coupling.figure(output, "s21_20g_db", Path("coupling_coupled.log")) == pytest.approx(-0.5921)


# BENCH RUNS

def run_bench(tmp_path, netlist, table_path, *arguments, kit=False, vdd="1.2"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    lines = ["* bench test header"]
    if kit:
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        lines.append(f".lib {models / 'cornerMOSlv.lib'} mos_tt")
    lines += [f".include {CASES / 'inductor_ideal.spice'}", ".temp 27"]
    header.write_text("\n".join(lines) + "\n")
    run_dir = tmp_path / "run"
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(BENCH), "--table", str(table_path), *arguments],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, figures


def test_bench_prints_figures(tmp_path):
    result, figures = run_bench(tmp_path, CASES / "ladder.spice", CASES / "ladder.json")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"s21_20g_db", "s21_20g_k0_db", "s21_20g_reversed_db", "coupling_delta_db",
                            "reversed_delta_db"}
    assert figures["coupling_delta_db"] == pytest.approx(figures["s21_20g_db"] - figures["s21_20g_k0_db"], abs=2e-6)
    assert figures["reversed_delta_db"] == pytest.approx(
        figures["s21_20g_reversed_db"] - figures["s21_20g_k0_db"], abs=2e-6)
    assert abs(figures["coupling_delta_db"]) > 0.05
    deck = (tmp_path / "run" / "coupling_coupled.sp").read_text()
    assert "K1 l.xdut.xa.l1 l.xdut.xb.l1 0.3" in deck
    assert "K1 l.xdut.xa.l1 l.xdut.xb.l1 0\n" in (tmp_path / "run" / "coupling_uncoupled.sp").read_text()
    assert "K1 l.xdut.xa.l1 l.xdut.xb.l1 -0.3" in (tmp_path / "run" / "coupling_reversed.sp").read_text()


def test_reversed_run_against_nodal_solution(tmp_path):
    result, figures = run_bench(tmp_path, CASES / "ladder.spice", CASES / "ladder.json")
    assert result.returncode == 0, result.stderr
    assert figures["s21_20g_reversed_db"] == pytest.approx(ladder_s21_db(-0.3), abs=1e-4)


@pytest.mark.parametrize("values", [
    {"coupled": -0.30, "uncoupled": -0.30, "reversed": -0.25},
    {"coupled": -0.25, "uncoupled": -0.30, "reversed": -0.30},
    {"coupled": -0.30, "uncoupled": -0.25, "reversed": -0.30 + 0.5e-4},
])
def test_two_equal_figures_fail(values):
    with pytest.raises(coupling.BenchError, match="the same"):
        coupling.distinct(values)


def test_three_figures_just_apart_pass():
    coupling.distinct({"coupled": -0.3, "uncoupled": -0.3 + 2e-4, "reversed": -0.3 - 2e-4})


def ladder_s21_db(k, frequency=20e9):
    # P side of ladder.spice solved by nodes: source, INP, MIDP, OUTP, load
    w = 2 * np.pi * frequency
    inductance, mutual = 500e-12, k * 500e-12
    c_end, c_mid, r0 = 100e-15, 200e-15, 50.0
    matrix = np.array([
        [1 / r0 + 1j * w * c_end, 0, 0, 1, 0],
        [0, 1j * w * c_mid, 0, -1, 1],
        [0, 0, 1 / r0 + 1j * w * c_end, 0, -1],
        [1, -1, 0, -1j * w * inductance, -1j * w * mutual],
        [0, 1, -1, -1j * w * mutual, -1j * w * inductance],
    ])
    solution = np.linalg.solve(matrix, np.array([1 / r0, 0, 0, 0, 0]))
    return 20 * np.log10(abs(2 * solution[2]))


def test_bench_s21_against_nodal_solution(tmp_path):
    result, figures = run_bench(tmp_path, CASES / "ladder.spice", CASES / "ladder.json")
    assert result.returncode == 0, result.stderr
    assert figures["s21_20g_db"] == pytest.approx(ladder_s21_db(0.3), abs=1e-4)
    assert figures["s21_20g_k0_db"] == pytest.approx(ladder_s21_db(0.0), abs=1e-4)
    assert abs(ladder_s21_db(0.3) - ladder_s21_db(-0.3)) > 0.05


def test_swapped_instance_gives_same_s21(tmp_path):
    _, original = run_bench(tmp_path / "original", CASES / "ladder.spice", CASES / "ladder.json")
    _, swapped = run_bench(tmp_path / "swapped", CASES / "ladder_swapped.spice", CASES / "ladder.json")
    _, unflipped = run_bench(tmp_path / "unflipped", CASES / "ladder_swapped.spice", CASES / "ladder.json",
                             "--scale", "-1")
    assert original and swapped and unflipped
    assert swapped["s21_20g_db"] == pytest.approx(original["s21_20g_db"], abs=1e-6)
    # The ladder must be sensitive to the sign, or the check above proves nothing.
    assert abs(unflipped["s21_20g_db"] - original["s21_20g_db"]) > 0.05


def test_bench_with_kit_devices_sees_sign(tmp_path):
    _, forward = run_bench(tmp_path / "forward", CASES / "lcsection_extracted.spice", CASES / "lcsection.json",
                           kit=True)
    _, reversed_ = run_bench(tmp_path / "reversed", CASES / "lcsection_extracted.spice", CASES / "lcsection.json",
                             "--scale", "-1", kit=True)
    assert forward and reversed_
    assert forward["s21_20g_k0_db"] == pytest.approx(reversed_["s21_20g_k0_db"], abs=1e-9)
    assert forward["coupling_delta_db"] > 0.01
    assert reversed_["coupling_delta_db"] < -0.01


def test_bench_refuses_a_node_that_only_capacitors_reach(tmp_path):
    result, figures = run_bench(tmp_path, CASES / "ladder_floating.spice", CASES / "ladder.json")
    assert result.returncode != 0
    assert "singular matrix" in result.stderr and "float" in result.stderr.lower()
    assert not figures


def test_bench_refuses_unmatched_table(tmp_path):
    result, figures = run_bench(tmp_path, CASES / "ladder.spice", CASES / "lcsection.json")
    assert result.returncode != 0
    assert "winding XLM_P (INP to OUTP) has no inductor2 instance" in result.stderr
    assert not figures


def test_bench_refuses_missing_netlist(tmp_path):
    result, figures = run_bench(tmp_path, tmp_path / "cells.spice", CASES / "ladder.json")
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert not figures


def test_bench_refuses_garbled_table(tmp_path):
    result, figures = run_bench(tmp_path, CASES / "ladder.spice", CASES / "garbled.json")
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
    assert not figures


def test_bench_refuses_cell_without_bench_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case("ladder.spice").replace("VDDC VSS\n", "VSS\n", 1).replace("R1 VDDC VSS 1k\n", ""))
    result, figures = run_bench(tmp_path, netlist, CASES / "ladder.json")
    assert result.returncode != 0
    assert "lacks the ports VDDC" in result.stderr
    assert not figures


def test_bench_refuses_missing_corner_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    result, figures = run_bench(tmp_path, CASES / "ladder.spice", CASES / "ladder.json", vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD is not set" in result.stderr
    assert not figures


def test_bench_fails_when_ngspice_fails(tmp_path):
    # The kit's nfet is not in the header, so ngspice cannot build the circuit.
    result, figures = run_bench(tmp_path, CASES / "lcsection_extracted.spice", CASES / "lcsection.json")
    assert result.returncode != 0
    assert "ngspice failed on coupling_coupled.sp" in result.stderr
    assert not figures
