import copy
import json
import math
from pathlib import Path

import numpy
import pytest

from roblen import characterise, datasheet
from roblen.characterise import CharacteriseError
from roblen.datasheet import DatasheetError, SignoffRun

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "slow_hot", "fast_cold", "fast_hot"]


def case_run():
    values, units = datasheet.read_values(CASES / "values.csv")
    return SignoffRun(CASES, json.loads((CASES / "report.json").read_text()), values, units)


def case_entries(run=None):
    return datasheet.entries(run or case_run(), characterise.rows(CASES / "limits.toml"), CORNERS)


# VALUES

def test_values_read_by_row_and_place():
    values, units = datasheet.read_values(CASES / "values.csv")
    assert values["passband_gain"] == {"tt": -0.5, "slow_hot": -0.9, "fast_cold": -0.3, "fast_hot": -0.6}
    assert values["area"] == {"the bounding box of dlc6": 403000.0} and units["power"] == "mW"


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\npower,tt,high,mW\n", "not a number"),
    ("row,where,value,unit\npower,tt,nan,mW\n", "not finite"),
    ("row,where,value,unit\npower,tt,1,mW\npower,tt,2,mW\n", "given twice"),
    ("row,place,value\npower,tt,1\n", "does not have the columns"),
    ("row,where,value,unit\n", "holds no figure"),
    ("", "does not have the columns"),
])
def test_garbled_values_fail(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


# WORST

def test_worst_is_the_least_margin_for_a_floor_and_a_ceiling():
    found = {entry.row.name: entry for entry in case_entries()}
    assert (found["passband_gain"].worst_where, found["passband_gain"].worst) == ("slow_hot", -0.9)
    assert (found["power"].worst_where, found["power"].worst) == ("fast_hot", 19.0)
    assert (found["bandwidth_mc"].worst_where, found["bandwidth_mc"].worst) == ("tt sample 1", 45.7)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_does_not_depend_on_the_order_of_the_places(order):
    values = {"a": -0.2, "b": -2.5}
    run = SignoffRun(CASES, {}, {"passband_gain": {place: values[place] for place in order}}, {})
    row = characterise.rows(CASES / "limits.toml")[0]
    entry = datasheet.entries(run, [row], [])[0]
    assert (entry.worst_where, entry.worst) == ("b", -2.5)


def test_status_just_past_a_limit():
    rows = characterise.rows(CASES / "limits.toml")
    run = SignoffRun(CASES, {}, {"passband_gain": dict(zip(CORNERS, [-3.0, -1, -1, -1])),
                                 "power": dict(zip(CORNERS, [20.0001, 1, 1, 1]))}, {})
    found = {entry.row.name: entry.status for entry in datasheet.entries(run, rows, CORNERS)}
    assert found["passband_gain"] == "met" and found["power"] == "missed" and found["noise_figure"] == "not run"


def test_row_missing_at_a_corner_fails():
    run = case_run()
    del run.values["power"]["fast_cold"]
    with pytest.raises(DatasheetError, match="no power at fast_cold"):
        case_entries(run)


# AGAINST REPORT.JSON

def test_case_entries_agree_with_their_report():
    run = case_run()
    datasheet.check_against_report(case_entries(run), run.report)


def test_a_worst_that_differs_from_report_json_fails():
    run = case_run()
    report = copy.deepcopy(run.report)
    report["figures"]["spec.power"]["value"] = 18.0
    with pytest.raises(DatasheetError, match="power: worst 19 here, 18.0 in report.json"):
        datasheet.check_against_report(case_entries(run), report)


def test_a_status_that_differs_from_report_json_fails():
    run = case_run()
    report = copy.deepcopy(run.report)
    report["checks"]["spec"]["items"][1]["status"] = "fail"
    with pytest.raises(DatasheetError, match="power: met here, fail in report.json"):
        datasheet.check_against_report(case_entries(run), report)


def test_a_row_without_a_figure_in_report_json_fails():
    run = case_run()
    report = copy.deepcopy(run.report)
    del report["figures"]["spec.passband_gain"]
    with pytest.raises(DatasheetError, match="no figure spec.passband_gain"):
        datasheet.check_against_report(case_entries(run), report)


# TABLE

def test_corner_table_reads_back_as_the_run_s_values():
    run = case_run()
    text = datasheet.corner_table(case_entries(run), CORNERS)
    back = datasheet.parse_corner_table(text, CORNERS)
    assert back["passband_gain"] == run.values["passband_gain"] and back["power"] == run.values["power"]
    assert back["noise_figure"] == {}
    assert "| noise_figure | at most 10 | dB | not run | not run | not run | not run |  |  | not run |" in text


def test_corner_table_holds_against_the_run():
    run = case_run()
    text = datasheet.corner_table(case_entries(run), CORNERS)
    assert datasheet.check_table(text, run.values, CORNERS) == 8


def test_corner_table_with_two_corners_swapped_fails():
    run = case_run()
    text = datasheet.corner_table(case_entries(run), CORNERS).replace("| -0.5 | -0.9 |", "| -0.9 | -0.5 |")
    with pytest.raises(DatasheetError, match="passband_gain at tt as -0.9, the run -0.5"):
        datasheet.check_table(text, run.values, CORNERS)


def test_corner_table_with_a_figure_the_run_lacks_fails():
    run = case_run()
    text = datasheet.corner_table(case_entries(run), CORNERS)
    del run.values["power"]["tt"]
    with pytest.raises(DatasheetError, match="power at tt, which the run does not hold"):
        datasheet.check_table(text, run.values, CORNERS)


def test_corner_table_in_another_corner_order_is_not_found():
    text = datasheet.corner_table(case_entries(), CORNERS)
    with pytest.raises(DatasheetError, match="no table"):
        datasheet.parse_corner_table(text, ["slow_hot", "tt", "fast_cold", "fast_hot"])


def test_garbled_corner_table_fails():
    text = datasheet.corner_table(case_entries(), CORNERS).replace("| -0.5 |", "| about half |")
    with pytest.raises(DatasheetError, match="'about half' is not a number"):
        datasheet.parse_corner_table(text, CORNERS)


def test_sample_table_gives_least_greatest_and_worst():
    text = datasheet.sample_table(case_entries())
    assert "| bandwidth_mc | at least 20 | GHz | 2 | 45.7 | 45.9 | 45.7 at tt sample 1 | +25.7 | met |" in text
    assert "| area (stretch) | at most 450000 | um2 | 1 |" in text


def test_open_items_list_what_did_not_pass():
    assert datasheet.open_items(case_run().report) == "- lvs:guardring (fail): the schematic holds no device"


# SIGN-OFF RUN

def fake_signoff(tmp_path, verdict="OPEN", digest=None):
    (tmp_path / "build" / "pex").mkdir(parents=True)
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "pex" / "dlc6.spice").write_text("netlist\n")
    (tmp_path / "build" / "gds" / "dlc6.gds").write_text("layout\n")
    inputs = {name: datasheet.sha256(tmp_path / name) for name in datasheet.CHECKED_INPUTS}
    if digest:
        inputs["build/pex/dlc6.spice"] = digest
    folder = tmp_path / "signoff"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text((CASES / "values.csv").read_text())
    report = dict(json.loads((CASES / "report.json").read_text()), verdict=verdict, inputs=inputs)
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def test_signoff_run_of_this_build_is_read(tmp_path):
    run = datasheet.read_signoff(fake_signoff(tmp_path), tmp_path)
    assert run.values["power"]["fast_hot"] == 19.0


def test_signoff_run_of_another_build_is_refused(tmp_path):
    with pytest.raises(DatasheetError, match="differs from the one that the sign-off run read"):
        datasheet.read_signoff(fake_signoff(tmp_path, digest="0" * 64), tmp_path)


@pytest.mark.parametrize("verdict", ["FAIL", "PARTIAL", None])
def test_signoff_run_that_failed_or_was_partial_is_refused(tmp_path, verdict):
    with pytest.raises(DatasheetError, match="verdict"):
        datasheet.read_signoff(fake_signoff(tmp_path, verdict=verdict), tmp_path)


def test_missing_or_garbled_report_is_refused(tmp_path):
    with pytest.raises(DatasheetError, match="run signoff run"):
        datasheet.read_signoff(tmp_path, tmp_path)
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_signoff(tmp_path, tmp_path)
    (tmp_path / "report.json").write_text('{"checks": {}}')
    with pytest.raises(DatasheetError, match="no spec check"):
        datasheet.read_signoff(tmp_path, tmp_path)


# TOUCHSTONE

def network(frequency):
    import skrf
    s = numpy.zeros((len(frequency), 4, 4), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s[:, 3, 2] = s[:, 2, 3] = numpy.exp(-1j * frequency / 1e10)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def test_touchstone_takes_the_sweep_s_own_points_every_half_gigahertz():
    frequency = numpy.linspace(0.1e9, 60e9, 600)
    subset = datasheet.touchstone_subset(network(frequency))
    assert len(subset.f) == 120 and subset.f[0] == pytest.approx(0.5e9) and subset.f[-1] == pytest.approx(60e9)
    assert subset.s[9, 1, 0] == network(frequency).s[49, 1, 0]


def test_touchstone_of_a_sweep_without_the_grid_points_fails():
    with pytest.raises(DatasheetError, match="no point at 0.5 GHz"):
        datasheet.touchstone_subset(network(numpy.linspace(0.13e9, 60e9, 600)))


def test_touchstone_file_begins_with_its_generator_and_reads_back(tmp_path):
    frequency = numpy.linspace(0.5e9, 2e9, 4)
    datasheet.write_touchstone(network(frequency), tmp_path / "x.s4p", ["made by the test", "ports: 1 INP"])
    text = (tmp_path / "x.s4p").read_text()
    assert text.startswith("! made by the test\n! ports: 1 INP\n")
    back = datasheet.read_touchstone(tmp_path / "x.s4p")
    assert numpy.allclose(back.s, network(frequency).s, atol=1e-8)


def test_garbled_or_missing_touchstone_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_touchstone(tmp_path / "none.s4p")
    for text in ("# Hz S RI R 50\n1e9 0 0\n", "this is no touchstone file\n"):
        (tmp_path / "bad.s4p").write_text(text)
        with pytest.raises(DatasheetError, match="cannot be read"):
            datasheet.read_touchstone(tmp_path / "bad.s4p")


def test_mixed_mode_of_a_matched_through_line():
    """A differential through with no loss: |Sdd21| is 0 dB and the conversion at the floor."""
    frequency = numpy.linspace(0.5e9, 2e9, 4)
    _, matrix = datasheet.mixed(network(frequency))
    assert numpy.allclose(numpy.abs(matrix[:, 1, 0]), 1.0) and numpy.allclose(matrix[:, 3, 0], 0.0)


# CORNER RUNS

def test_corner_run_table_puts_rows_down_and_corners_across():
    records = [{"corner": "a", "process": "ss", "res": "bcs", "cap": "bcs", "vdd": 1.2, "temp": 27,
                "rows": [{"name": "bandwidth", "value": 45.0, "margin": 25.0, "status": "met"}]},
               {"corner": "b", "process": "ff", "res": "wcs", "cap": "wcs", "vdd": 1.2, "temp": 27,
                "rows": [{"name": "bandwidth", "value": 19.0, "margin": -1.0, "status": "MISSED"},
                         {"name": "power", "value": 21.0, "margin": -1.0, "status": "MISSED"}]}]
    text = datasheet.corner_run_table(records)
    assert "| bandwidth | 45 (+25) | 19 (-1, MISSED) |" in text
    assert "| power | not run | 21 (-1, MISSED) |" in text
    assert "| b | ff | wcs | wcs | 1.2 V | 27 C |" in text


def test_corner_runs_missing_fail(tmp_path):
    with pytest.raises(DatasheetError, match="holds no run; run make crossings"):
        datasheet.corner_runs(tmp_path, "make crossings")


def test_mismatch_table_refuses_a_figure_without_statistics():
    summary = {"statistics": {"sp.bw_ghz": {"minimum": 1, "median": 2, "maximum": 3, "mean": 2, "std": None,
                                            "binding_misses": 0}}}
    assert "| sp.bw_ghz | 1 | 2 | 3 | 2 | not defined | 0 |" in datasheet.mismatch_table(summary, ["sp.bw_ghz"])
    with pytest.raises(DatasheetError, match="no statistics of sp.ripple_db"):
        datasheet.mismatch_table(summary, ["sp.ripple_db"])


# LONG EYE

def test_long_eye_results_without_their_run_record_fail(tmp_path):
    folder = tmp_path / "spec" / "eye_long" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("eye bench: VDDC on: 32 segments with a lead-in of 16 bits\nrise_ps = 13\n")
    with pytest.raises(DatasheetError, match="run make eye"):
        datasheet._eye_long(tmp_path, CORNERS)
    (tmp_path / "run.json").write_text('{"command": "make eye", "commit": "abc"}')
    figures, record = datasheet._eye_long(tmp_path, CORNERS)
    assert figures == {"tt": {"rise_ps": 13.0}} and record["commit"] == "abc"


def test_no_long_eye_gives_no_figure(tmp_path):
    assert datasheet._eye_long(tmp_path, CORNERS) == ({}, None)


def test_long_eye_log_with_a_line_that_is_no_figure_or_note_fails(tmp_path):
    folder = tmp_path / "spec" / "eye_long" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("rise_ps = 13\nTraceback (most recent call last):\n")
    (tmp_path / "run.json").write_text('{"command": "make eye", "commit": "abc"}')
    with pytest.raises(CharacteriseError, match="cannot read the line"):
        datasheet._eye_long(tmp_path, CORNERS)


# THE COMMITTED DATASHEET

FIXTURES = ROOT / "tests" / "fixtures" / "datasheet"
DATASHEET = ROOT / "doc" / "datasheet"


def fixture_run():
    values, units = datasheet.read_values(FIXTURES / "values.csv")
    return SignoffRun(FIXTURES, json.loads((FIXTURES / "report.json").read_text()), values, units)


def test_committed_datasheet_table_is_the_run_s_own():
    """Every figure of the table at the four corners against the values.csv of the run that made it."""
    run = fixture_run()
    text = (DATASHEET / "dlc6.md").read_text()
    rows = [row for row in characterise.rows() if not row.samples and row.bench != "dlc6"]
    assert datasheet.check_table(text, run.values, CORNERS) == len(rows) * len(CORNERS)


def test_committed_datasheet_worst_figures_are_report_json_s():
    run = fixture_run()
    found = datasheet.entries(run, characterise.rows(), CORNERS)
    datasheet.check_against_report(found, run.report)
    text = (DATASHEET / "dlc6.md").read_text()
    assert datasheet.corner_table(found, CORNERS) in text
    assert datasheet.sample_table(found) in text


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_touchstone_file_is_the_run_s_own(corner):
    network = datasheet.read_touchstone(DATASHEET / f"dlc6_{corner}.s4p")
    assert len(network.f) == 120 and network.f[0] == pytest.approx(0.5e9) and network.f[-1] == pytest.approx(60e9)
    frequency, matrix = datasheet.mixed(network)
    gain = float(datasheet.decibels(matrix[1, 1, 0]))
    assert frequency[1] == pytest.approx(1e9)
    assert gain == pytest.approx(fixture_run().values["passband_gain"][corner], abs=1e-3)
    assert (DATASHEET / f"dlc6_{corner}.s4p").read_text().startswith(f"! dlc6 at {corner}, drains on")


# NOISE CURVE

def test_noise_curve_is_read_under_its_header(tmp_path):
    (tmp_path / "noise_figure.txt").write_text("frequency_hz nf_db\n5e+08 0.53\n1e+09 0.55\n")
    assert datasheet.read_noise_curve(tmp_path / "noise_figure.txt").tolist() == [[5e8, 0.53], [1e9, 0.55]]


@pytest.mark.parametrize("text", ["frequency_hz nf_db\n5e+08 0.53\n1e+09 high\n", "frequency_hz nf_db\n5e+08 0.53\n",
                                  "frequency_hz nf_db\n5e+08 0.53 1\n1e+09 0.55 1\n",
                                  "frequency_hz nf_db\n5e+08 nan\n1e+09 0.55\n"])
def test_garbled_noise_curve_fails(tmp_path, text):
    (tmp_path / "noise_figure.txt").write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_noise_curve(tmp_path / "noise_figure.txt")


def test_missing_noise_curve_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.read_noise_curve(tmp_path / "noise_figure.txt")
