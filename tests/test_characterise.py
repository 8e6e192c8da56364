import json
import subprocess
from pathlib import Path

import pytest

from roblen import characterise, cli, corners
from roblen.characterise import CharacteriseError, Judged, Row

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "pex" / "dlc6.spice"

FLOOR = Row("floor", "sp", "gain_1g_db", "min", -3.0, "dB", False, 0)
CEILING = Row("ceiling", "op", "power_mw", "max", 20.0, "mW", False, 0)
STRETCH = Row("stretch_floor", "sp", "bw_1db_ghz", "min", 35.0, "GHz", True, 0)


def fake(mode="good"):
    benches, _ = characterise.configuration(CASES / "config.toml", {"mode": mode})
    return benches["fake"]


# ROWS AND MARGINS

@pytest.mark.parametrize("value, margin, holds", [(-2.0, 1.0, True), (-3.0, 0.0, True), (-3.001, -0.001, False)])
def test_margin_of_a_floor(value, margin, holds):
    assert FLOOR.margin(value) == pytest.approx(margin) and FLOOR.holds(value) is holds


@pytest.mark.parametrize("value, margin, holds", [(18.0, 2.0, True), (20.0, 0.0, True), (20.001, -0.001, False)])
def test_margin_of_a_ceiling(value, margin, holds):
    assert CEILING.margin(value) == pytest.approx(margin) and CEILING.holds(value) is holds


def test_status_of_a_missed_row_tells_stretch_from_binding():
    assert Judged(FLOOR, -3.01).status == "MISSED"
    assert Judged(STRETCH, 34.99).status == "missed (stretch)"
    assert Judged(STRETCH, 35.0).status == "met"


def test_rows_of_the_locked_specification():
    found = {row.name: row for row in characterise.rows()}
    assert found["bandwidth"] == Row("bandwidth", "sp", "bw_ghz", "min", 20.0, "GHz", False, 0)
    assert found["power"].sense == "max" and found["bandwidth_mc"].samples == 40 and found["area"].stretch


def test_garbled_or_missing_limits_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="garbles"):
        characterise.rows(CASES / "limits_garbled.toml")
    with pytest.raises(CharacteriseError):
        characterise.rows(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text("")
    with pytest.raises(CharacteriseError, match="no row"):
        characterise.rows(tmp_path / "empty.toml")


def test_specification_benches_in_order_of_first_use():
    assert characterise.specification_benches() == ("sp", "startup", "noise", "op", "eye")
    assert characterise.specification_benches(CASES / "limits_edges.toml") == ("sp", "op")


# JUDGING

def test_judge_skips_sample_rows_and_benches_that_did_not_run():
    judged = characterise.judge({"sp": {"gain_1g_db": -1.0, "bw_1db_ghz": 30.0}},
                                characterise.rows(CASES / "limits_edges.toml"))
    assert [(item.row.name, item.value) for item in judged] == [("floor", -1.0), ("stretch_floor", 30.0)]


def test_judge_fails_on_a_bench_that_ran_without_a_row_s_figure():
    with pytest.raises(CharacteriseError, match="no gain_1g_db"):
        characterise.judge({"sp": {"bw_1db_ghz": 30.0}}, characterise.rows(CASES / "limits_edges.toml"))


def test_table_puts_each_figure_beside_its_row_and_lists_the_rest():
    text = characterise.table([Judged(FLOOR, -0.5), Judged(CEILING, 21.0)],
                              {"sp": {"gain_1g_db": -0.5, "sdd21_20g_db": -2.0}, "op": {"power_mw": 21.0}})
    assert "| floor | sp.gain_1g_db | -0.5 | at least -3 | +2.5 | dB | met |" in text
    assert "| ceiling | op.power_mw | 21 | at most 20 | -1 | mW | MISSED |" in text
    assert text.endswith("Figures without a row: sp.sdd21_20g_db = -2")


# FIGURES

def test_figures_parse():
    assert characterise.parse_figures("a = 1\n\nb_mv = -2.5e-3\n", "x") == {"a": 1.0, "b_mv": -2.5e-3}


@pytest.mark.parametrize("text", ["a = 1\nsomething else\n", "a = one\n", "a = nan\n", "a = inf\n", "", "\n"])
def test_garbled_figures_fail(text):
    with pytest.raises(CharacteriseError):
        characterise.parse_figures(text, "x")


# CONFIGURATION

def test_configuration_fills_vars_and_finds_the_extracted_netlist():
    benches, netlist = characterise.configuration()
    assert benches["sp"].command == "build/venv/bin/python benches/sp.py dlc6 --vg block"
    assert netlist == EXTRACTED
    assert fake("fail").command.endswith("fake_bench.py fail") and fake().minutes == 1


def test_configuration_with_an_unknown_variable_fails():
    with pytest.raises(CharacteriseError, match=r"\$nosuch"):
        characterise.configuration(CASES / "config_unknown_var.toml")


def test_configuration_without_the_line_s_extracted_netlist_fails():
    with pytest.raises(CharacteriseError, match="lcsection"):
        characterise.configuration(CASES / "config_no_extracted.toml")


# RUNS

@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "dlc6.spice"
    path.write_text(".subckt dlc6 INP INN OUTP OUTN VDD VDDC VSS\n.ends\n")
    return path


def test_bench_runs_with_signoff_s_environment_at_a_kit_corner(tmp_path, netlist):
    corner = corners.resolve("mos_ff", res="wcs", vdd="1.1", temp="85")
    figures = characterise.run_bench(fake(), corner, netlist, tmp_path / "run")
    assert figures == {"vdd_v": 1.1, "temp_c": 85.0, "rsh_tm2": 0.0145, "header_lines": 14.0,
                       "netlist_is_dlc6": 1.0, "in_its_folder": 1.0}
    assert (tmp_path / "run" / "header.spice").read_text() == corner.header()
    assert (tmp_path / "run" / "command.log").is_file()


@pytest.mark.parametrize("mode, message", [("fail", "ngspice failed"), ("garbled", "cannot read the line"),
                                           ("silent", "printed no figure")])
def test_failing_or_garbled_bench_fails_the_run(tmp_path, netlist, mode, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.run_bench(fake(mode), corners.resolve("mos_tt"), netlist, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.run_bench(fake(), corners.resolve("mos_tt"), tmp_path / "none.spice", tmp_path / "run")


def test_one_failed_job_fails_the_lot(tmp_path, netlist):
    corner = corners.resolve("mos_tt")
    jobs = [(mode, fake(mode), corner, netlist, tmp_path / mode) for mode in ("good", "fail", "good")]
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        characterise.run_many(jobs, 2)


# COMMANDS

@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nokit"], "unknown corner 'nokit'; allowed: tt, slow_hot"),
    (["--corner", "mos_ss", "--vdd", "1.51"], "allowed: above 0 V up to 1.5 V"),
    (["--corner", "mos_ss", "--temp", "-41"], "allowed: -40 to 125 C"),
    (["--corner", "mos_ss", "--res", "best"], "allowed: bcs, typ, wcs"),
    (["--corner", "tt", "--jobs", "0"], "--jobs 0 must be 1 or more"),
    (["--corner", "tt", "--jobs", "two"], "not a whole number"),
])
def test_bench_command_refuses_in_one_line(tmp_path, capsys, arguments, message):
    assert cli.main(["bench", *arguments, "--out", str(tmp_path / "out")]) == 2
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1
    assert not (tmp_path / "out").exists()


def test_make_bench_refuses_an_unknown_corner_in_one_line():
    result = subprocess.run(["make", "-s", "bench", "CORNER=nokit"], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    lines = [line for line in result.stderr.splitlines() if line.startswith("roblen bench:")]
    assert lines == ["roblen bench: unknown corner 'nokit'; allowed: tt, slow_hot, fast_cold, fast_hot, mos_ff, "
                     "mos_fs, mos_sf, mos_ss, mos_tt"]


# SECOND SIMULATION

def test_op_at_the_kit_s_tt_section_equals_signoff_s_tt_run(tmp_path):
    """Our header and runner at mos_tt against signoff sim at the locked tt: the same deck, so the same power."""
    assert EXTRACTED.is_file(), "run make build extract first"
    benches, netlist = characterise.configuration()
    ours = characterise.run_bench(benches["op"], corners.resolve("mos_tt"), netlist, tmp_path / "ours")
    result = subprocess.run(["signoff", "sim", "signoff/dlc6.toml", "op", "--corner", "tt", "--samples", "0",
                             "-j", "1", "--out", str(tmp_path / "signoff")], cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    theirs = characterise.parse_figures((tmp_path / "signoff" / "spec" / "op" / "tt" / "command.log").read_text(),
                                        "signoff's op")
    assert ours == theirs
    assert ours["power_mw"] == pytest.approx(13.37, abs=0.05)


def test_results_are_written_for_the_datasheet(tmp_path):
    corner = corners.resolve("mos_tt")
    characterise.write_results(tmp_path, corner, {"op": {"power_mw": 13.4}}, [Judged(CEILING, 13.4)])
    record = json.loads((tmp_path / "figures.json").read_text())
    assert record["corner"] == "mos_tt" and record["rows"] == [
        {"name": "ceiling", "value": 13.4, "margin": pytest.approx(6.6), "status": "met"}]
    assert (tmp_path / "table.md").read_text().startswith("corner mos_tt: mos tt, res typ, cap typ, 1.2 V, 27 C")
