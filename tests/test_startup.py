import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from benchtools import CASES, run_bench

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "cases" / "couplings"

sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402
from common import BenchError  # noqa: E402

PORTS = ("INP", "INN", "OUTP", "OUTN", "VDDC", "VSS")


def bench(tmp_path, cell, *arguments, kit=False, netlist=None, table=None):
    return run_bench(tmp_path, "startup", cell, netlist or CASES / f"{cell}.spice", table or CASES / f"{cell}.json",
                     *arguments, kit=kit)


def cell(body, ports="INP INN OUTP OUTN VDDC VSS"):
    return f".subckt line {ports}\n{body}\n.ends line\n"


# GATES

def test_extracted_section_gates_are_its_line_ports():
    netlist = (EXTRACTED / "lcsection_extracted.spice").read_text()
    assert startup.gate_nets(netlist, "lcsection") == ["INP", "INN", "OUTP", "OUTN"]


def test_internal_gates_follow_the_ports_once_each():
    netlist = cell("\n".join([
        "X1 D1 a_n1200_340# VSS VSS sg13_lv_nmos w=1u l=0.13u",
        "X2 D2 A_N1200_340# VSS VSS sg13_lv_nmos w=1u l=0.13u",
        "X3 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u",
        "X4 D4 VDDC VSS VSS sg13_lv_nmos w=1u l=0.13u",
        "X5 D5 outp VSS VSS SG13_LV_NMOS w=1u l=0.13u",
        "X6 D6\n+ bias/g.1 VSS VSS sg13_lv_nmos w = 1u l = {0.13u * 1}",
        "X7 D7 hv VSS VSS sg13_hv_nmos w=1u l=0.45u",
        "X8 D8 0 VSS VSS sg13_lv_nmos w=1u l=0.13u",
    ]))
    assert startup.gate_nets(netlist, "line") == ["INP", "INN", "OUTP", "OUTN", "a_n1200_340#", "bias/g.1"]


def test_supply_gate_of_a_block_is_not_probed():
    netlist = cell("X1 D1 VDD VSS VSS sg13_lv_nmos w=1u l=0.13u", "INP INN OUTP OUTN VDDC VDD VSS")
    assert startup.gate_nets(netlist, "line") == ["INP", "INN", "OUTP", "OUTN"]


def test_nmos_without_four_nets_refused():
    with pytest.raises(BenchError, match="instance X1 in line has 3 nets, not 4"):
        startup.gate_nets(cell("X1 D1 G1 VSS sg13_lv_nmos w=1u l=0.13u"), "line")


def test_ports_probed_by_deck_net_and_other_nets_inside_the_dut():
    probes = startup.probes(["INP", "INN", "OUTP", "OUTN", "a_n1200_340#", "Bias/g.1"], PORTS)
    assert [probe.node for probe in probes] == ["inp", "inn", "outp", "outn", "xdut.a_n1200_340#", "xdut.bias/g.1"]
    assert [probe.label for probe in probes] == ["inp", "inn", "outp", "outn", "a_n1200_340", "bias_g_1"]


def test_colliding_labels_numbered_after_the_ports():
    probes = startup.probes(["INP", "INN", "OUTP", "OUTN", "outp_", "a/b", "a_b"], PORTS)
    assert [probe.label for probe in probes][3:] == ["outn", "outp_2", "a_b", "a_b_2"]


def test_net_that_ngspice_cannot_probe_refused():
    with pytest.raises(BenchError, match=r"gate net 'a\$b'"):
        startup.probes(["INP", "INN", "OUTP", "OUTN", "a$b"], PORTS)


# OPERATING POINT

PROBES = startup.probes(["INP", "INN", "OUTP", "OUTN", "a_n1200_340#"], PORTS)
OP_OUTPUT = "op_0 = 6.0e-01\nop_1 = 6.1e-01\nop_2 = 5.9e-01\nop_3 = 5.8e-01\nop_4 = 3.0e-01\n"


def test_operating_point_read_by_index():
    volts = startup.operating_point(OP_OUTPUT, PROBES, "op.log")
    assert volts == {"inp": 0.6, "inn": 0.61, "outp": 0.59, "outn": 0.58, "a_n1200_340": 0.3}
    assert startup.block_starts(PROBES, volts) == {"inp": "0.6", "inn": "0.61", "outp": "0.59", "outn": "0.58"}


@pytest.mark.parametrize("output, message", [
    (OP_OUTPUT.replace("op_4 = 3.0e-01\n", ""), "vector op_4 is missing"),
    (OP_OUTPUT.replace("op_2 = 5.9e-01", "op_2 = nan"), "not a finite number"),
    (OP_OUTPUT.replace("op_2 = 5.9e-01", "op_2 = 5.9e-01 V"), "cannot parse"),
    ("", "vector op_0 is missing"),
])
def test_garbled_operating_point_fails(output, message):
    with pytest.raises(BenchError, match=message):
        startup.operating_point(output, PROBES, "op.log")


# WAVEFORMS

def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def rows(count=5, stop=startup.STOP_S):
    return [[time] + [0.6] * count for time in np.linspace(2e-14, stop, 11)]


def test_waveforms_by_probe(tmp_path):
    time, voltages = startup.waveforms(write_rows(tmp_path / "w.txt", rows()), PROBES)
    assert len(time) == 11 and list(voltages) == ["inp", "inn", "outp", "outn", "a_n1200_340"]


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no"):
        startup.waveforms(tmp_path / "w.txt", PROBES)


def test_missing_vector_in_waveforms_fails(tmp_path):
    with pytest.raises(BenchError, match="line 1 has 5 columns, not 6"):
        startup.waveforms(write_rows(tmp_path / "w.txt", rows(4)), PROBES)


@pytest.mark.parametrize("line, message", [
    (" 1.0e-09 0.6 0.6 nan 0.6 0.6", "not a finite number"),
    (" 1.0e-09 0.6 0.6 0.6 0.6 0.6V", "cannot parse"),
    ("Error: vector v(xdut.g) not found", "columns, not 6"),
])
def test_garbled_waveform_line_fails(tmp_path, line, message):
    path = write_rows(tmp_path / "w.txt", rows())
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(BenchError, match=message):
        startup.waveforms(path, PROBES)


def test_run_that_stops_early_fails(tmp_path):
    with pytest.raises(BenchError, match="ends at 19.9 ns, before 20 ns"):
        startup.waveforms(write_rows(tmp_path / "w.txt", rows(stop=19.9e-9)), PROBES)


def test_time_that_does_not_rise_fails(tmp_path):
    table = rows()
    table[4][0] = table[3][0]
    with pytest.raises(BenchError, match="time does not rise"):
        startup.waveforms(write_rows(tmp_path / "w.txt", table), PROBES)


# OFFSETS AT THE KICK

def test_offset_interpolated_at_the_kick():
    time = np.array([0.0, 4e-9, 6e-9, 20e-9])
    offsets = startup.offsets_mv(time, {"inp": np.array([0.0, 0.59, 0.61, 0.6])}, {"inp": 0.6})
    assert offsets["inp"] == pytest.approx(0.0, abs=1e-9)
    offsets = startup.offsets_mv(time, {"inp": np.array([0.0, 0.59, 0.59, 0.6])}, {"inp": 0.6})
    assert offsets["inp"] == pytest.approx(-10.0)


def test_run_that_misses_the_kick_fails():
    time = np.array([5.5e-9, 20e-9])
    with pytest.raises(BenchError, match="misses the kick at 5 ns"):
        startup.offsets_mv(time, {"inp": np.array([0.6, 0.6])}, {"inp": 0.6})


@pytest.mark.parametrize("offset", [4.99, -4.99, 5.0, 0.0])
def test_offset_within_limit_passes(offset):
    startup.check_offsets({"inp": 0.1, "a_n1200_340": offset})


@pytest.mark.parametrize("offset", [5.01, -5.01, float("nan")])
def test_offset_past_limit_fails(offset):
    with pytest.raises(BenchError, match="a_n1200_340"):
        startup.check_offsets({"inp": 0.1, "a_n1200_340": offset})


def test_no_offsets_fail():
    with pytest.raises(BenchError, match="no gate offset"):
        startup.check_offsets({})
    with pytest.raises(BenchError, match="no gate offset"):
        startup.largest_offset({})


@pytest.mark.parametrize("offsets", [{"inp": 1.0, "g": -3.0}, {"inp": -3.0, "g": 1.0}])
def test_largest_offset_in_either_order(offsets):
    assert startup.largest_offset(offsets) == 3.0


@pytest.mark.parametrize("offsets", [{"inp": float("nan"), "g": 1.0}, {"inp": 1.0, "g": float("nan")}])
def test_largest_offset_not_a_number_fails(offsets):
    with pytest.raises(BenchError, match="not a finite number"):
        startup.largest_offset(offsets)


# LATE SWING

def late(outp, outn, frequency=5e9):
    time = np.linspace(17e-9, 20e-9, 3001)
    wave = np.sin(2 * np.pi * frequency * time)
    return time, 0.6 + outp * wave, 0.6 + outn * wave


@pytest.mark.parametrize("outp, outn, differential, common_mode", [
    (3e-3, -1e-3, 8.0, 2.0),
    (3e-3, 2e-3, 2.0, 5.0),
])
def test_late_swing_differential_and_common_mode(outp, outn, differential, common_mode):
    found = startup.late_swing_mv(*late(outp, outn))
    assert found == pytest.approx((differential, common_mode), rel=1e-3)
    assert startup.late_pp_mv(*found) == pytest.approx(max(differential, common_mode), rel=1e-3)


@pytest.mark.parametrize("values", [(3.0, 2.0), (2.0, 3.0)])
def test_larger_peak_to_peak_in_either_order(values):
    assert startup.late_pp_mv(*values) == 3.0


@pytest.mark.parametrize("values", [(float("nan"), 2.0), (2.0, float("inf")), (-1.0, 2.0)])
def test_peak_to_peak_that_is_no_size_fails(values):
    with pytest.raises(BenchError, match="not a finite size"):
        startup.late_pp_mv(*values)


@pytest.mark.parametrize("at, counted", [(17.99e-9, False), (18.01e-9, True)])
def test_window_starts_at_18_ns(at, counted):
    time = np.linspace(17e-9, 20e-9, 301)
    outp = np.full_like(time, 0.6)
    outp[np.argmin(abs(time - at))] += 0.01
    differential, _ = startup.late_swing_mv(time, outp, np.full_like(time, 0.6))
    assert differential == pytest.approx(10.0 if counted else 0.0, abs=1e-9)


def test_window_with_one_point_fails():
    time = np.array([0.0, 17e-9, 19e-9])
    with pytest.raises(BenchError, match="fewer than two points between 18 and 20 ns"):
        startup.late_swing_mv(time, np.zeros(3), np.zeros(3))


# TANKS

def limit_cycle_pp_mv(transconductance, load, saturation=0.1):
    """Peak-to-peak of the tank's limit cycle by the describing function of the tanh conductance."""
    theta = np.linspace(0.0, np.pi, 20001)

    def gain(ratio):
        return 2 / (np.pi * ratio) * np.trapezoid(np.tanh(ratio * np.sin(theta)) * np.sin(theta), theta)

    ratio = brentq(lambda ratio: transconductance * gain(ratio) - load, 1e-3, 100.0)
    return 2e3 * ratio * saturation


# port, 2 kOhm and 1 kOhm to INP with its 50 Ohm source
TANK_LOAD = 1 / 50 + 1 / 2e3 + 1 / 1050


def test_growing_tank_fails_the_row(tmp_path):
    result, figures = bench(tmp_path, "tank_growing")
    assert result.returncode == 0, result.stderr
    assert figures["late_pp_mv"] > 1.0
    assert figures["late_pp_mv"] == figures["late_differential_pp_mv"]
    assert figures["late_differential_pp_mv"] == pytest.approx(limit_cycle_pp_mv(30e-3, TANK_LOAD), rel=0.02)
    assert figures["late_common_pp_mv"] == pytest.approx(figures["late_differential_pp_mv"] / 2, rel=1e-3)


def test_damped_tank_passes_the_row(tmp_path):
    result, figures = bench(tmp_path, "tank_damped")
    assert result.returncode == 0, result.stderr
    assert figures["late_pp_mv"] < 1.0


def test_common_mode_tank_fails_the_row(tmp_path):
    result, figures = bench(tmp_path, "tank_common")
    assert result.returncode == 0, result.stderr
    assert figures["late_differential_pp_mv"] < 1e-3
    assert figures["late_pp_mv"] == figures["late_common_pp_mv"]
    assert figures["late_pp_mv"] == pytest.approx(limit_cycle_pp_mv(60e-3, TANK_LOAD + 1 / 50), rel=0.02)


def test_dc_blocks_start_at_the_operating_point(tmp_path):
    result, figures = bench(tmp_path, "tank_damped")
    assert result.returncode == 0, result.stderr
    deck = (tmp_path / "run" / "startup_tran.sp").read_text()
    assert "cblk_inn inn term_inn 1u ic=0.6\n" in deck and "cblk_outn outn term_outn 1u ic=0.6\n" in deck
    assert "cblk_inp inp term_inp 1u ic=0\n" in deck
    assert "vvdd vdd 0 pwl(0 0 1e-09 1.2)" in deck and " uic" in deck
    assert figures["kick_offset_mv"] < 0.01


# GATES AT THE KICK

def slow_gate_offset_mv(at=5e-9, ramp=1e-9, bias=0.6, resistance=5e3, capacitance=100e-12):
    # Thevenin bias that follows the VDD ramp, into the gate's capacitor
    tau = resistance * capacitance
    at_ramp_end = bias / ramp * (ramp - tau * (1 - math.exp(-ramp / tau)))
    return (at_ramp_end - bias) * math.exp(-(at - ramp) / tau) * 1e3


def test_gate_far_from_its_bias_fails_the_bench(tmp_path):
    result, figures = bench(tmp_path, "startup_slow_gate", kit=True)
    assert result.returncode != 0
    assert "more than 5 mV: a_n1200_340 -594.6" in result.stderr
    assert figures["offset_a_n1200_340_mv"] == pytest.approx(slow_gate_offset_mv(), abs=0.05)
    assert figures["kick_offset_mv"] == pytest.approx(-slow_gate_offset_mv(), abs=0.05)
    assert abs(figures["offset_inp_mv"]) < 0.01


def test_settled_gate_passes(tmp_path):
    result, figures = bench(tmp_path, "startup_fast_gate", kit=True)
    assert result.returncode == 0, result.stderr
    assert abs(figures["offset_a_n1200_340_mv"]) < 0.01
    assert figures["late_pp_mv"] < 1.0


def test_bench_fails_when_ngspice_fails(tmp_path):
    # The kit's nfet is not in the header, so ngspice cannot build the circuit.
    result, figures = bench(tmp_path, "startup_fast_gate")
    assert result.returncode != 0
    assert "ngspice failed on startup_op.sp" in result.stderr
    assert not figures


# EXTRACTED SECTION

def test_extracted_section_starts_biased_and_stays_quiet(extracted_section, tmp_path):
    netlist, table = extracted_section
    result, figures = bench(tmp_path, "lcsection", "--vg", "0.6", kit=True, netlist=netlist, table=table)
    assert result.returncode == 0, result.stderr
    assert {f"offset_{port}_mv" for port in ("inp", "inn", "outp", "outn")} <= set(figures)
    assert figures["kick_offset_mv"] < 0.1
    assert figures["late_pp_mv"] < 1.0
