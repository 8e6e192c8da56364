import json
import math
import shutil
from pathlib import Path

import pytest

from roblen import cli, mc
from roblen.mc import MonteCarloError, Row

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mc"
EXTRACTED = ROOT / "build" / "pex" / "dlc6.spice"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
NUMBERS = [10001, 10002, 10003]

ASCENDING = [1.0, 2.0, 3.5, 7.0, 11.0]
ORDERS = [ASCENDING, ASCENDING[::-1], [3.5, 11.0, 1.0, 7.0, 2.0]]


def case(tmp_path, name):
    """A copy of a case's sample folders. .gitignore drops *.log, so the cases keep their logs as .log.txt."""
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    for path in folder.rglob("*.log.txt"):
        path.rename(path.with_name(path.name.removesuffix(".txt")))
    return folder / "spec"


# STATISTICS

@pytest.mark.parametrize("values", ORDERS)
def test_least_middle_and_greatest_in_any_order(values):
    assert mc.minimum(values) == 1.0
    assert mc.maximum(values) == 11.0
    assert mc.median(values) == 3.5


@pytest.mark.parametrize("values", [[4.0, 1.0, 8.0, 2.0], [1.0, 2.0, 4.0, 8.0], [8.0, 4.0, 2.0, 1.0]])
def test_median_of_an_even_count_is_the_mean_of_the_middle_two(values):
    assert mc.median(values) == 3.0


def test_mean_and_sample_deviation_by_hand():
    values = [2, 4, 4, 4, 5, 5, 7, 9]
    assert mc.mean(values) == 5.0
    # ddof = 1: 32 / 7; the population deviation would be exactly 2
    assert mc.sample_deviation(values) == pytest.approx(math.sqrt(32 / 7))
    assert mc.sample_deviation([3.0, 3.0]) == 0.0


def test_deviation_of_one_sample_is_not_defined():
    assert mc.sample_deviation([45.8]) is None
    table = mc.statistics({"sp.bw_ghz": [45.8]}, [])
    assert table["sp.bw_ghz"]["std"] is None
    assert "not defined" in mc.table_lines(table)[1]


@pytest.mark.parametrize("values", [[], ["1.0"], [float("nan")], [float("inf")], [None], [True], "1.0", 3.0, {"a": 1}])
def test_missing_or_garbled_values_fail(values):
    for function in (mc.minimum, mc.median, mc.maximum, mc.mean, mc.sample_deviation):
        with pytest.raises(MonteCarloError):
            function(values)
    with pytest.raises(MonteCarloError):
        mc.misses(values, [Row("bandwidth", "sp.bw_ghz", min=20.0)])


# MISSES

LEAST = Row("bandwidth", "sp.bw_ghz", min=20.0)
MOST = Row("ripple", "sp.ripple_db", max=1.5)


@pytest.mark.parametrize("values", [[19.999, 20.0, 20.001], [20.001, 20.0, 19.999], [20.0, 19.999, 20.001]])
def test_just_below_a_least_limit_misses_and_at_it_meets(values):
    assert mc.misses(values, [LEAST]) == 1
    assert mc.misses([20.0], [LEAST]) == 0


@pytest.mark.parametrize("values", [[1.4999, 1.5, 1.5001], [1.5001, 1.5, 1.4999], [1.5, 1.5001, 1.4999]])
def test_just_above_a_most_limit_misses_and_at_it_meets(values):
    assert mc.misses(values, [MOST]) == 1
    assert mc.misses([1.5], [MOST]) == 0


def test_a_sample_beyond_two_rows_counts_once():
    rows = [LEAST, Row("bandwidth_tight", "sp.bw_ghz", min=30.0)]
    assert mc.misses([10.0, 25.0, 40.0], rows) == 2
    assert mc.misses([40.0, 25.0, 10.0], rows) == 2


def test_a_figure_without_a_row_has_no_miss_count():
    assert mc.misses([1.0, 2.0], []) is None
    table = mc.statistics({"sp.sdd21_20g_db": [-2.07, -2.06]}, [LEAST])
    assert table["sp.sdd21_20g_db"]["binding_misses"] is None
    assert mc.table_lines(table)[1].split()[-2:] == ["-", "-"]


def test_binding_and_stretch_rows_are_counted_apart():
    rows = mc.read_rows(CASES / "limits_edges.toml")
    figures = {"op.power_mw": [14.0, 15.0, 15.5, 20.0, 20.5], "sp.conversion_db": [19.5, 20.0, 60.0],
               "sp.bw_ghz": [45.8, 19.9], "sp.gain_1g_db": [-0.5, -0.6]}
    table = mc.statistics(figures, rows)
    assert (table["op.power_mw"]["binding_misses"], table["op.power_mw"]["stretch_misses"]) == (1, 3)
    assert (table["sp.conversion_db"]["binding_misses"], table["sp.conversion_db"]["stretch_misses"]) == (None, 1)
    assert (table["sp.bw_ghz"]["binding_misses"], table["sp.bw_ghz"]["stretch_misses"]) == (1, None)
    assert (table["sp.gain_1g_db"]["binding_misses"], table["sp.gain_1g_db"]["stretch_misses"]) == (None, None)


# ROWS OF THE LIMITS FILE

def test_rows_come_from_the_locked_limits():
    rows = mc.read_rows()
    bandwidth = [row for row in rows if row.figure == "sp.bw_ghz"]
    assert {row.name for row in bandwidth} >= {"bandwidth", "bandwidth_mc"}
    assert all(row.min == 20 and not row.stretch for row in bandwidth)
    conversion = [row for row in rows if row.figure == "sp.conversion_db"]
    assert conversion and all(row.stretch for row in conversion)


@pytest.mark.parametrize("name, words", [("limits_garbled.toml", "not a number"),
                                         ("limits_no_figure.toml", "bench.name"),
                                         ("limits_broken.toml", "limits"),
                                         ("limits_missing.toml", "No such file")])
def test_a_garbled_or_missing_limits_file_fails(name, words):
    with pytest.raises(MonteCarloError, match=words):
        mc.read_rows(CASES / name)


# INPUTS

@pytest.mark.parametrize("text", ["0", "1001", "2.5", "-3", "abc", "", " 5", "1e2", "+5", "0x10", "9" * 5000])
def test_samples_outside_1_to_1000_are_refused(text):
    with pytest.raises(MonteCarloError, match="from 1 to 1000"):
        mc.parse(["--samples", text])


@pytest.mark.parametrize("text, count", [("1", 1), ("1000", 1000), ("200", 200)])
def test_samples_at_the_ends_are_taken(text, count):
    assert mc.parse(["--samples", text]).samples == count


@pytest.mark.parametrize("text", ["-1", "100000", "1.5", "abc", "", "1e3"])
def test_seeds_that_signoff_folds_or_cannot_read_are_refused(text):
    with pytest.raises(MonteCarloError, match="from 0 to 99999"):
        mc.parse(["--seed", text])


@pytest.mark.parametrize("text, seed", [("0", 0), ("99999", 99999), ("1", 1)])
def test_seeds_at_the_ends_are_taken(text, seed):
    assert mc.parse(["--seed", text]).seed == seed


@pytest.mark.parametrize("arguments", [["--samples", "0"], ["--samples", "1001"], ["--samples", "2.5"],
                                       ["--seed", "-3"], ["--jobs", "0"], ["--frequency", "3"]])
def test_a_refusal_is_one_line_before_anything_runs(tmp_path, capsys, arguments):
    out = tmp_path / "never"
    assert cli.main(["mc", *arguments, "--out", str(out)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.count("\n") == 1 and output.err.startswith("roblen mc: ")
    assert not out.exists()


def test_help_says_what_the_seed_means(capsys):
    assert mc.main(["--help"]) == 0
    text = capsys.readouterr().out
    assert "70001, 70002" in text and "seed 0" in text


def test_sample_numbers_follow_signoff():
    assert mc.sample_numbers(7, 2) == [70001, 70002]
    assert mc.sample_numbers(0, 40) == list(range(1, 41))
    assert mc.sample_numbers(1, 1000)[-1] == 11000 < mc.sample_numbers(2, 1)[0]


def test_one_sample_asks_signoff_for_two():
    command = mc.signoff_command(1, 3, 2, "build/mc")
    assert command[command.index("--samples") + 1] == "2"
    assert command[command.index("--seed") + 1] == "3"


# SIGNOFF'S OUTPUT

DONE = "sp tt: bw_ghz=45.8\nrow bandwidth, met: 45.8 GHz (at least 20) at tt\nrow bandwidth_1db, missed: 29 GHz\n" \
       "Not a sign-off. Extracted netlists; runs in build/mc/signoff/spec\n"


def test_signoff_output_that_ran_every_sample_is_taken():
    mc.check_signoff(0, DONE, {"bandwidth_1db"})
    mc.check_signoff(1, DONE.replace("row bandwidth, met", "row bandwidth, missed"), {"bandwidth_1db"})


@pytest.mark.parametrize("code, text, words", [
    (1, DONE, "no binding row missed"),
    (1, DONE.replace("sp tt: bw_ghz=45.8", "sp tt mismatch: 1 of 2 runs failed: sp bench: singular matrix"),
     "runs failed"),
    (1, DONE.replace("row bandwidth, met", "row bandwidth, not measured"), "not measured"),
    (1, DONE.replace("row bandwidth, met", "row bandwidth, missed on the schematic"), "on the schematic"),
    (0, DONE.replace("Extracted netlists", "Schematic of dlc6"), "extracted"),
    (2, "signoff: ERROR the configuration cannot be read\n", "exited with 2"),
    (0, "", "extracted"),
])
def test_signoff_output_with_a_failed_run_fails(code, text, words):
    with pytest.raises(MonteCarloError, match=words):
        mc.check_signoff(code, text, {"bandwidth_1db"})


# SAMPLE FOLDERS

def test_good_sample_folders_are_read(tmp_path):
    nominal, samples = mc.collect(case(tmp_path, "good"), ("sp", "op"), NUMBERS)
    assert list(samples) == NUMBERS
    assert samples[10002] == {"sp.gain_1g_db": -0.538, "sp.bw_ghz": 45.8757, "sp.conversion_db": 57.1641,
                              "op.power_mw": 13.8183, "op.power_vddc_mw": 13.6169}
    assert nominal["sp.bw_ghz"] == 45.7735 and nominal["op.power_mw"] == 13.3665


@pytest.mark.parametrize("name, words", [("missing_log", r"tt_sample_10002/command.log is missing"),
                                         ("garbled", r"tt_sample_10003/command.log:2: cannot read 'bw_ghz = 45.83.01'"),
                                         ("lacking", "sample 10003 of op lacks power_vddc_mw")])
def test_a_bad_sample_folder_fails(tmp_path, name, words):
    with pytest.raises(MonteCarloError, match=words):
        mc.collect(case(tmp_path, name), ("sp", "op"), NUMBERS)


def test_fewer_samples_than_asked_fail(tmp_path):
    with pytest.raises(MonteCarloError, match="holds 3 of the 4 samples"):
        mc.collect(case(tmp_path, "good"), ("sp", "op"), NUMBERS + [10004])


def test_samples_not_asked_for_fail(tmp_path):
    with pytest.raises(MonteCarloError, match="not asked for"):
        mc.collect(case(tmp_path, "good"), ("sp", "op"), NUMBERS[:2])


@pytest.mark.parametrize("text, words", [("bw_ghz = nan\n", "cannot read"), ("bw_ghz = 4\nbw_ghz = 5\n", "twice"),
                                         ("sp bench: singular matrix\n", "cannot read"), ("\n", "no figure")])
def test_a_garbled_log_fails(tmp_path, text, words):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(MonteCarloError, match=words):
        mc.read_figures(path)


# HISTOGRAMS

def test_histogram_draws_the_rows_limit(tmp_path):
    path = tmp_path / "bw_ghz.png"
    mc.histogram(path, "sp.bw_ghz", [45.8, 45.9, 45.7], [LEAST], "roblen mc --samples 3\ncommit abc")
    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE) and b"roblen mc (roblen/mc.py)" in data
    mc.histogram(path, "sp.bw_ghz", [45.8], [LEAST], "one sample")
    with pytest.raises(MonteCarloError, match="no row"):
        mc.histogram(path, "sp.conversion_db", [60.0, 61.0], [LEAST], "no row")


# A REAL RUN

def test_two_samples_of_the_extracted_block(tmp_path, capsys):
    # the block is extracted by make extract, which CI runs before the tests; its absence fails
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make build extract"
    out = tmp_path / "mc"
    assert mc.main(["--samples", "2", "--seed", "1", "--jobs", "2", "--out", str(out)]) == 0, capsys.readouterr().err
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("seed 1: signoff samples 10001 to 10002")

    summary = json.loads((out / "summary.json").read_text())
    assert next(iter(summary)) == "generated_by"
    assert (summary["samples"], summary["seed"], summary["sample_numbers"]) == (2, 1, [10001, 10002])
    assert [run["sample"] for run in summary["runs"]] == [10001, 10002]
    assert summary["statistics"]["sp.bw_ghz"]["count"] == 2
    assert {"sp.bw_ghz", "sp.conversion_db", "op.power_mw"} <= set(summary["runs"][0]["figures"])
    assert summary["runs"][0]["figures"] != summary["runs"][1]["figures"]
    for name in ("bw_ghz.png", "conversion_db.png"):
        assert (out / name).read_bytes().startswith(PNG_SIGNATURE)
