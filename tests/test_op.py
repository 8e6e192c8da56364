import re
import sys
from pathlib import Path

import pytest

from benchtools import CASES, run_bench

ROOT = Path(__file__).resolve().parent.parent
COUPLINGS = ROOT / "tests" / "cases" / "couplings"

sys.path.insert(0, str(ROOT / "benches"))
import op  # noqa: E402
from common import BenchError  # noqa: E402

LOG = Path("op.log")

# op_load.spice at VDDC = 1.2 V and a fed bias of 0.6 V: V^2 / R per branch, in mW
LOAD_VDDC_MW = 1.2 ** 2 / 1.2e3 * 1e3
LOAD_VG_MW = (0.6 ** 2 / 6e3 + 0.6 ** 2 / 3e3) * 1e3

# op_block.spice at VDD = VDDC = 1.2 V, each output biased by a divider of two 6 kOhm
BLOCK_VDDC_MW = 1.2 ** 2 / 1.2e3 * 1e3
BLOCK_VDD_MW = (1.2 ** 2 / 2.4e3 + 2 * 1.2 ** 2 / 12e3) * 1e3

OUTPUT = """No. of Data Rows : 1
v(vddc) = 1.2000000000e+00
i(vvddc) = -1.000000000e-03
v(vg) = 6.0000000000e-01
i(vvg) = -1.800000000e-04
"""


def bench(tmp_path, cell, *arguments, **options):
    return run_bench(tmp_path, "op", cell, CASES / f"{cell}.spice", CASES / f"{cell}.json", *arguments, **options)


def printed(log_text, name):
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", log_text, re.MULTILINE)
    assert len(values) == 1, name
    return float(values[0])


def hand_check(total_mw, expected_mw):
    assert total_mw == pytest.approx(expected_mw, rel=1e-5)


# ONE-POINT CHECK

def test_power_of_resistive_loads_by_hand(tmp_path):
    result, figures = bench(tmp_path, "op_load", "--vg", "0.6")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"power_mw", "power_vddc_mw", "power_vg_mw"}
    hand_check(figures["power_mw"], LOAD_VDDC_MW + LOAD_VG_MW)
    assert figures["power_vddc_mw"] == pytest.approx(LOAD_VDDC_MW, rel=1e-5)
    assert figures["power_vg_mw"] == pytest.approx(LOAD_VG_MW, rel=1e-5)


def test_power_is_v_times_i_from_the_log(tmp_path):
    result, figures = bench(tmp_path, "op_load", "--vg", "0.6")
    assert result.returncode == 0, result.stderr
    log_text = (tmp_path / "run" / "op.log").read_text()
    vddc = -printed(log_text, "v(vddc)") * printed(log_text, "i(vvddc)") * 1e3
    vg = -printed(log_text, "v(vg)") * printed(log_text, "i(vvg)") * 1e3
    assert figures["power_vddc_mw"] == pytest.approx(vddc, rel=1e-5)
    assert figures["power_vg_mw"] == pytest.approx(vg, rel=1e-5)
    assert figures["power_mw"] == pytest.approx(vddc + vg, rel=1e-5)


def test_block_power_from_vdd(tmp_path):
    result, figures = bench(tmp_path, "op_block")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"power_mw", "power_vddc_mw", "power_vdd_mw"}
    hand_check(figures["power_mw"], BLOCK_VDDC_MW + BLOCK_VDD_MW)
    assert figures["power_vdd_mw"] == pytest.approx(BLOCK_VDD_MW, rel=1e-5)
    assert "vvg" not in (tmp_path / "run" / "op.sp").read_text()


@pytest.mark.parametrize("swapped", [("vvddc",), ("vvg",), ("vvddc", "vvg")])
def test_swapped_current_sign_fails_the_hand_check(tmp_path, swapped):
    result, figures = bench(tmp_path, "op_load", "--vg", "0.6")
    assert result.returncode == 0, result.stderr
    log_text = (tmp_path / "run" / "op.log").read_text()
    for source in swapped:
        log_text = re.sub(rf"^i\({source}\) = -", f"i({source}) = ", log_text, flags=re.MULTILINE)
    shares = op.supply_power(log_text, op.supplies(False, 0.6), LOG)
    with pytest.raises((BenchError, AssertionError)):
        hand_check(op.total_power(shares), LOAD_VDDC_MW + LOAD_VG_MW)


# SUPPLIES AND SIGN

@pytest.mark.parametrize("has_vdd, vg, names", [
    (False, 0.6, ["vddc", "vg"]),
    (True, None, ["vddc", "vdd"]),
    (False, None, ["vddc"]),
])
def test_every_supply_source_counted(has_vdd, vg, names):
    assert [supply.name for supply in op.supplies(has_vdd, vg)] == names


def test_delivered_power_is_positive():
    shares = op.supply_power(OUTPUT, op.supplies(False, 0.6), LOG)
    assert shares == {"vddc": pytest.approx(1.2), "vg": pytest.approx(0.108)}
    assert op.total_power(shares) == pytest.approx(1.308)


def test_supply_absorbing_less_than_the_others_deliver_accepted():
    assert op.total_power({"vddc": 1.0, "vg": -0.25}) == pytest.approx(0.75)
    assert op.total_power({"vg": -0.25, "vddc": 1.0}) == pytest.approx(0.75)


def test_total_of_zero_accepted():
    assert op.total_power({"vddc": 0.0}) == 0.0


@pytest.mark.parametrize("shares", [{"vddc": -1e-12}, {"vddc": 1.0, "vg": -1.0 - 1e-9}, {"vg": -1.0 - 1e-9, "vddc": 1.0}])
def test_total_just_below_zero_refused(shares):
    with pytest.raises(BenchError, match="a current's sign is wrong"):
        op.total_power(shares)


def test_no_supply_refused():
    with pytest.raises(BenchError, match="no supply"):
        op.total_power({})


# NGSPICE OUTPUT

@pytest.mark.parametrize("output, message", [
    (OUTPUT.replace("i(vvddc) = -1.000000000e-03\n", ""), r"vector i\(vvddc\) is missing"),
    (OUTPUT.replace("v(vg) = 6.0000000000e-01\n", ""), r"vector v\(vg\) is missing"),
    (OUTPUT.replace("-1.000000000e-03", "-1.000000000e-03A"), "cannot parse"),
    (OUTPUT.replace("-1.800000000e-04", "nan"), "not a finite number"),
    (OUTPUT.replace("i(vvg) = -1.800000000e-04", "i(vvg) ="), "cannot parse"),
    ("", r"vector v\(vddc\) is missing"),
])
def test_missing_or_garbled_output_refused(output, message):
    with pytest.raises(BenchError, match=message):
        op.supply_power(output, op.supplies(False, 0.6), LOG)


# BENCH RUNS

def test_section_with_kit_devices_draws_from_vddc(tmp_path):
    result, figures = run_bench(tmp_path, "op", "lcsection", COUPLINGS / "lcsection_extracted.spice",
                                COUPLINGS / "lcsection.json", "--vg", "0.6", kit=True)
    assert result.returncode == 0, result.stderr
    assert figures["power_vddc_mw"] > 0.1
    assert abs(figures["power_vg_mw"]) < 1e-3
    assert figures["power_mw"] == pytest.approx(figures["power_vddc_mw"] + figures["power_vg_mw"], rel=1e-5)
    deck = (tmp_path / "run" / "op.sp").read_text()
    assert len(re.findall(r"^K\d+ ", deck, re.MULTILINE)) == 3


def test_bench_refuses_node_that_only_capacitors_reach(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "op_load.spice").read_text().replace("R2 INP OUTP 10\n", ""))
    result, figures = run_bench(tmp_path, "op", "op_load", netlist, CASES / "op_load.json", "--vg", "0.6")
    assert result.returncode != 0
    assert "singular matrix" in result.stderr.lower()
    assert not figures


# SECTION SOURCES

RAILED = """.subckt railed INP INN OUTP OUTN VDD VDDC VSS
X1 D1 INP VSS_S1 VSS sg13_lv_nmos w=1u l=0.13u
X2 D2 INN VSS_S2 VSS sg13_lv_nmos w=1u l=0.13u
X3 VG VG VSS_REF VSS sg13_lv_nmos w=1u l=0.13u
R1 VSS VSS_S1 0.1
R2 VSS_S1 VSS_S2 0.1
R3 VSS_S2 VSS_REF 0.1
.ends railed
"""


def test_source_nodes_are_found_in_section_order():
    text = RAILED.replace("VSS_S1", "VSS_S10")
    assert op.source_nodes(RAILED, "railed") == ["VSS_S1", "VSS_S2", "VSS_REF"]
    assert op.source_nodes(text, "railed") == ["VSS_S2", "VSS_S10", "VSS_REF"]


def test_a_netlist_without_rails_has_no_source_nodes():
    assert op.source_nodes(RAILED.replace("VSS_S1", "VSS").replace("VSS_S2", "VSS").replace("VSS_REF", "VSS"),
                           "railed") == []


def test_section_sources_without_the_reference_s_are_refused():
    with pytest.raises(BenchError, match="no VSS_REF"):
        op.source_nodes(RAILED.replace("VSS_REF", "VSS"), "railed")


@pytest.mark.parametrize("first, second", [(0.0012, -0.0025), (-0.0025, 0.0012)])
def test_spread_is_the_largest_distance_from_the_reference(first, second):
    offsets, spread = op.source_spread({"VSS_S1": first + 0.001, "VSS_S2": second + 0.001, "VSS_REF": 0.001})
    assert offsets == {"VSS_S1": pytest.approx(first * 1e3), "VSS_S2": pytest.approx(second * 1e3)}
    assert spread == pytest.approx(2.5)


def test_spread_needs_a_reference_and_a_section():
    with pytest.raises(BenchError, match="no section source"):
        op.source_spread({"VSS_S1": 0.0})
    with pytest.raises(BenchError, match="no section source"):
        op.source_spread({"VSS_REF": 0.0})
