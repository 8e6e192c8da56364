import os
import shutil
from pathlib import Path

import pytest

from roblen import bias, sizing, study
from roblen.cells.rppd import RppdTerm

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "dlc6" / "sizing.json"
SP_OUTPUT = "".join(f"{name} = 1.5\n" for name in bias.SP_FIGURES)


@pytest.fixture(scope="module")
def line():
    return sizing.line_from(sizing.load(DESIGN))


def subcircuit(text):
    return next(entry for entry in text.splitlines() if entry.startswith(".subckt "))


def device(text, name):
    return next(entry for entry in text.splitlines() if entry.startswith(f"{name} "))


def parameter(entry, key):
    return next(field.split("=", 1)[1] for field in entry.split() if field.startswith(f"{key}="))


# NETLISTS

def test_fixed_line_has_no_vdd_port_and_no_reference(line):
    text, _ = bias.fixed_line(line, 0.77).netlist()
    assert subcircuit(text).split()[2:] == ["INP", "INN", "OUTP", "OUTN", "VDDC", "VSS"]
    assert "XMREF" not in text and "XRREF" not in text
    assert not any("VDD" in entry.split() for entry in text.splitlines())
    # the feeds and the decoupling stay, so the outputs are loaded as with a replica
    assert "XRFEEDP1 VG OUTP" in text and "XRFEEDN1 VG OUTN" in text and "XCVG1 VG VSS" in text


@pytest.mark.parametrize("length, drawn_length, fingers", [(0.13e-6, "130n", 2), (0.5e-6, "500n", 8), (1e-6, "1u", 4)])
def test_replica_has_its_reference_at_the_stated_length_and_rppd(line, length, drawn_length, fingers):
    replica = bias.replica_line(line, length, fingers, 3500.0)
    text, _ = replica.netlist()
    assert subcircuit(text).split()[-1] == "VDD"
    reference = device(text, "XMREF")
    assert reference.split()[1:5] == ["VG", "VG", "VSS", "VSS"]
    assert parameter(reference, "l") == drawn_length
    assert parameter(reference, "ng") == str(fingers) and parameter(reference, "w") == f"{fingers}u"
    rppd = device(text, "XRREF1")
    assert rppd.split()[1:3] == ["VDD", "VG"]
    drawn = RppdTerm(name="rref", w=parameter(rppd, "w"), l=parameter(rppd, "l"))
    assert drawn.resistance_ohm == pytest.approx(3500.0, abs=1.0)
    assert replica.reference_ohm() == pytest.approx(drawn.resistance_ohm)
    assert text.count("XMREF") == 1 and text.count("XRREF") == 1


def test_replica_keeps_the_line_devices_at_their_length(line):
    text, _ = bias.replica_line(line, 1e-6, 4, 3500.0).netlist()
    names = bias.devices(line)
    assert len(names) == 12
    assert all(parameter(device(text, name), "l") == "130n" for name in names)


def test_an_rppd_out_of_the_kit_range_is_refused(line):
    with pytest.raises(bias.BiasError, match="reference rppd"):
        bias.replica_line(line, 0.5e-6, 2, 1.0).netlist()


def test_plain_ratio_must_give_whole_fingers(line):
    assert bias.plain_fingers(line, 5.0) == 2 and bias.plain_fingers(line, 10.0) == 1
    with pytest.raises(bias.BiasError, match="whole number"):
        bias.plain_fingers(line, 4.0)


def test_schemes_of_the_comparison(line):
    names = [scheme.name for scheme in bias.schemes(line)]
    assert names == ["fixed", "plain-5", "plain-10", "long-0.26", "long-0.5", "long-1"]
    with pytest.raises(bias.BiasError, match="twice"):
        bias.schemes(line, plain_ratios=(5.0, 5.0))


# LIMITS

@pytest.mark.parametrize("power", [19.01, 20.0, 0.0, -1.0])
def test_a_power_target_outside_the_ceiling_is_refused(power):
    with pytest.raises(bias.BiasError, match="power target"):
        bias.check_power_target(power)


def test_the_ceiling_itself_is_taken():
    assert bias.check_power_target(19.0) == 19.0


def test_the_command_refuses_a_power_target_above_the_ceiling(capsys):
    assert bias.main(["--power", "19.5", "--out", "unused"]) == 1
    assert "19.5 mW" in capsys.readouterr().err


def test_a_corner_table_without_a_locked_corner_is_refused():
    table = study.corners()
    del table["fast_hot"]
    with pytest.raises(bias.BiasError, match="fast_hot"):
        bias.check_corners(table)


# CHOICE

def figures(power=19.0, bw=55.0, rl60=7.5):
    return {"gain_1g_db": -0.5, "bw_ghz": bw, "ripple_db": 0.5, "rl_in_15g_db": 24.0, "rl_out_15g_db": 23.0,
            "rl_in_60g_db": rl60, "rl_out_60g_db": 8.0, "bw_1db_ghz": 45.0, "sdd21_20g_db": -1.5, "power_mw": power}


def scheme(power=19.0, zeroed_bw=52.0, rl60=7.5):
    return {"on": {corner: figures(power, rl60=rl60) for corner in bias.CORNERS},
            "zeroed": {"slow_hot": figures(power, bw=zeroed_bw)}}


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_pick_takes_the_larger_worst_margin_in_either_order(order):
    made = {"first": scheme(power=19.0), "second": scheme(power=17.0)}
    assert bias.pick({name: made[name] for name in order}) == "second"


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_pick_takes_the_larger_worth_between_equal_margins_in_either_order(order):
    made = {"first": scheme(zeroed_bw=52.5), "second": scheme(zeroed_bw=52.0)}
    assert bias.pick({name: made[name] for name in order}) == "second"


def test_pick_finds_none_when_a_binding_row_fails():
    assert bias.pick({"only": scheme(rl60=-0.1)}) is None


@pytest.mark.parametrize("corner", bias.CORNERS)
def test_pick_refuses_a_missing_corner(corner):
    broken = scheme()
    del broken["on"][corner]
    with pytest.raises(bias.BiasError, match=corner):
        bias.pick({"full": scheme(), "broken": broken})


def test_pick_refuses_a_missing_zeroed_run():
    broken = scheme()
    broken["zeroed"] = {}
    with pytest.raises(bias.BiasError, match="zeroed"):
        bias.pick({"broken": broken})


# SEARCH

def test_power_match_reaches_its_target_by_count(line, tmp_path):
    calls = []

    def measure(candidate, folder):
        calls.append(candidate.rppd_ohm)
        return 0.3 + 50000.0 / candidate.rppd_ohm

    start = bias.replica_line(line, 0.5e-6, 2, 3000.0)
    matched, power = bias.match_power(start, study.corners()["fast_hot"], 19.0, tmp_path, measure=measure)
    assert 19.0 - bias.POWER_TOLERANCE_MW <= power <= 19.0
    assert matched.rppd_ohm == pytest.approx(50000.0 / 18.7, abs=2.0)
    assert len(calls) <= bias.POWER_STEPS


def test_power_match_fails_when_no_rppd_reaches_the_target(line, tmp_path):
    start = bias.replica_line(line, 0.5e-6, 2, 3000.0)
    with pytest.raises(bias.BiasError, match="no reference rppd"):
        bias.match_power(start, study.corners()["fast_hot"], 19.0, tmp_path, measure=lambda candidate, folder: 5.0)


# BENCH OUTPUT

@pytest.fixture
def fake_benches(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BENCHES", tmp_path / "benches")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/pdk"))
    (tmp_path / "benches").mkdir()

    def write(text):
        (tmp_path / "benches" / "sp.py").write_text(f"import sys\nprint(' '.join(sys.argv), file=sys.stderr)\n"
                                                   f"print({text!r}, end='')\n")
        (tmp_path / "benches" / "op.py").write_text("print('power_mw = 12.5')\n")

    return write


@pytest.mark.parametrize("fixed", [True, False])
def test_the_benches_read_every_figure(line, tmp_path, fake_benches, fixed):
    fake_benches(SP_OUTPUT)
    built = bias.fixed_line(line, 0.77) if fixed else bias.replica_line(line, 0.13e-6, 2, 3000.0)
    values = bias.run_bench("sp", built, study.corners()["tt"], tmp_path / "run")
    assert values["bw_ghz"] == 1.5
    assert ("--vg 0.7700" in (tmp_path / "run" / "sp.out").read_text()) == fixed


@pytest.mark.parametrize("fixed", [True, False])
@pytest.mark.parametrize("output, reason", [("bw_ghz = 55..1\n", "not a number"),
                                            ("sp figures follow\nbw_ghz = 55\n", "cannot read"),
                                            ("bw_ghz = nan\n", "not finite"),
                                            ("", "no figure"),
                                            ("gain_1g_db = -0.5\nbw_ghz = 55\n", "printed no ripple_db")])
def test_a_garbled_bench_output_fails(line, tmp_path, fake_benches, fixed, output, reason):
    fake_benches(output)
    built = bias.fixed_line(line, 0.77) if fixed else bias.replica_line(line, 0.13e-6, 2, 3000.0)
    with pytest.raises(study.StudyError, match=reason):
        bias.run_bench("sp", built, study.corners()["tt"], tmp_path / "run")


def test_a_garbled_ngspice_printout_fails():
    with pytest.raises(bias.BiasError, match="printed no value"):
        bias.printed("Circuit: dlc6\nDoing analysis at TEMP = 27\n", "run")


# OPERATING POINT

@pytest.mark.skipif(not (os.environ.get("PDK_ROOT") and shutil.which("ngspice")), reason="needs the kit and ngspice")
def test_operating_point_of_the_design_at_tt(line, tmp_path):
    replica = bias.replica_line(line, line.l_m, 2, line.reference_ohm())
    values = bias.operating_point(replica, study.corners()["tt"], tmp_path)
    # the design's replica sets the current that its sizing records, within a few percent
    assert values["current_ma"] == pytest.approx(line.current_a * 1e3, rel=0.05)
    # the mean of twelve equal currents may round below their least
    assert values["current_min_ma"] * (1 - 1e-12) <= values["current_ma"] <= values["current_max_ma"] * (1 + 1e-12)
    assert 0.6 < values["vg_v"] < 0.9
    assert values["reference_ma"] == pytest.approx(values["current_ma"] / 5, rel=0.15)
    assert 3.0 < values["gm_ms"] < 8.0


# REPORT

def record(fixed=False, zeroed_bw=52.0):
    made = scheme(zeroed_bw=zeroed_bw)
    for values in made["on"].values():
        values.update(current_ma=0.9, gm_ms=5.0, vg_v=0.78, reference_ma=0.09)
    entry = {"about": "", "fixed": fixed, "ratio": 5.0, "figures": made}
    if fixed:
        entry["vg_v"] = 0.7742
    else:
        entry.update(reference_l_m=0.13e-6, reference_w_m=1e-6, reference_fingers=1, finger_m=1e-6, rppd_ohm=4769.1,
                     rppd_w_m=2e-6, rppd_l_m=36.635e-6)
    return entry


def test_report_names_its_generator_the_command_and_the_choice():
    records = {"fixed": record(fixed=True), "plain-5": record(zeroed_bw=52.5), "plain-10": record()}
    chosen = bias.pick({name: entry["figures"] for name, entry in records.items() if not entry["fixed"]})
    text = bias.report(records, chosen, study.rows(), "python -m roblen.bias --jobs 4", "abc1234", 19.0, 0.85e-3)
    assert text.splitlines()[0] == "<!-- generated by python -m roblen.bias; do not edit -->"
    assert "`python -m roblen.bias --jobs 4` on commit abc1234." in text
    assert "Chosen: plain-10, a reference of 1 finger of 1 um at l = 0.13 um, fed by 4769.1 ohm" in text
    assert "The next, plain-5," in text and "0.50 GHz less" in text
    saved = bias.chosen_record(chosen, records[chosen], "abc1234")
    assert saved["rppd_ohm"] == 4769.1 and saved["reference_fingers"] == 1 and saved["current_tt_a"] == 0.0009
