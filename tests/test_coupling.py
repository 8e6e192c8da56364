import copy
import importlib
import json
import sys
from pathlib import Path

import pytest

from benchtools import run_bench
from roblen import coupling
from roblen.cells.inductor import CoupledInductor


def straight(instance, x, la="A", lb="B", reverse=False):
    path = [[x, 0.0], [x, 100.0]]
    return {"instance": instance, "la_net": la, "lb_net": lb, "sub_net": "VSS",
            "path": path[::-1] if reverse else path, "width_um": 2.0}


def test_straight_pair_matches_hand_value():
    # see test_inductance.py for the hand calculation, k = 0.4977
    result = coupling.table("straight", [straight("XL1", 0.0), straight("XL2", 10.0, "C", "D")])
    assert result["generator"] == coupling.GENERATOR
    assert [entry["from_net"] for entry in result["windings"]] == ["A", "C"]
    (pair,) = result["pairs"]
    assert (pair["a"], pair["b"]) == ("XL1", "XL2")
    assert pair["k"] == pytest.approx(0.4977, rel=0.01)
    assert pair["mutual_h"] == pytest.approx(41.86e-12, rel=0.01)


def test_reversed_winding_flips_the_sign():
    same = coupling.table("p", [straight("XL1", 0.0), straight("XL2", 10.0)])["pairs"][0]["k"]
    flipped = coupling.table("p", [straight("XL1", 0.0), straight("XL2", 10.0, reverse=True)])["pairs"][0]["k"]
    assert flipped == pytest.approx(-same, rel=1e-9)


def test_drawn_pair_sign_follows_reversed():
    def k(flags):
        cell = CoupledInductor(name="pair", pair=True, gap="4u", reversed=flags)
        return coupling.table("pair", cell.windings())["pairs"][0]["k"]

    # the near arms carry opposite currents when both windings are drawn alike
    assert k((False, False)) < 0
    assert k((False, True)) == pytest.approx(-k((False, False)), rel=1e-9)
    assert k((True, False)) == pytest.approx(-k((False, False)), rel=1e-9)
    assert k((True, True)) == pytest.approx(k((False, False)), rel=1e-9)


def test_threshold_keeps_a_pair_just_over_and_drops_one_just_under():
    windings = [straight("XL1", 0.0), straight("XL2", 10.0)]
    k = abs(coupling.table("p", windings, threshold=0.0)["pairs"][0]["k"])
    assert len(coupling.table("p", windings, threshold=k * 0.999)["pairs"]) == 1
    assert coupling.table("p", windings, threshold=k * 1.001)["pairs"] == []


def test_every_pair_above_threshold_is_listed():
    windings = [straight("XL1", 0.0), straight("XL2", 10.0), straight("XL3", 400.0)]
    loose = coupling.table("three", windings, threshold=0.001)
    tight = coupling.table("three", windings, threshold=0.2)
    assert [(pair["a"], pair["b"]) for pair in loose["pairs"]] == [("XL1", "XL2"), ("XL1", "XL3"), ("XL2", "XL3")]
    assert [(pair["a"], pair["b"]) for pair in tight["pairs"]] == [("XL1", "XL2")]


@pytest.mark.parametrize("change", [
    lambda record: record.pop("path"),
    lambda record: record.update(path=[]),
    lambda record: record.update(path=[[0.0, 0.0]]),
    lambda record: record.update(path=[[0.0, "x"], [0.0, 5.0]]),
    lambda record: record.update(path=[[0.0, 0.0], [3.0, 5.0]]),
    lambda record: record.pop("width_um"),
    lambda record: record.update(width_um=0.0),
    lambda record: record.pop("la_net"),
])
def test_garbled_winding_is_refused(change):
    broken = copy.deepcopy(straight("XL2", 10.0))
    change(broken)
    with pytest.raises(coupling.CouplingError, match="XL2"):
        coupling.table("p", [straight("XL1", 0.0), broken])


@pytest.mark.parametrize("threshold", [-0.01, 1.0, "0.01", None])
def test_garbled_threshold_is_refused(threshold):
    with pytest.raises(coupling.CouplingError, match="threshold"):
        coupling.table("p", [straight("XL1", 0.0)], threshold=threshold)


def test_repeated_instance_is_refused():
    with pytest.raises(coupling.CouplingError, match="repeat"):
        coupling.table("p", [straight("XL1", 0.0), straight("XL1", 10.0)])


def test_written_table_is_json_from_its_first_line(tmp_path):
    cell = CoupledInductor(name="pair", pair=True, gap="4u", shield=True)
    target = tmp_path / "pair.coupling.json"
    written = coupling.write(target, "pair", cell.windings())
    text = target.read_text()
    assert text.startswith("{")
    assert json.loads(text) == written
    assert set(written) == {"cell", "generator", "threshold", "windings", "pairs"}
    assert [entry["instance"] for entry in written["windings"]] == ["XL1", "XL2"]
    assert set(written["pairs"][0]) == {"a", "b", "k", "mutual_h"}


# STRONGEST COUPLING
def three_windings():
    return coupling.table("three", [straight("XL1", 0.0), straight("XL2", 10.0, "C", "D"),
                                    straight("XL3", -20.0, "E", "F", reverse=True)])


def test_strongest_coupling_of_a_winding():
    result = three_windings()
    assert coupling.strongest(result, "XL1")["b"] == "XL2"
    # XL3 is nearer to XL1 than to XL2, and reversed
    best = coupling.strongest(result, "XL3")
    assert (best["a"], best["b"]) == ("XL1", "XL3") and best["k"] < 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_strongest_picks_the_largest_magnitude_in_either_order(order):
    pairs = [{"a": "XL1", "b": "XL2", "k": 0.2}, {"a": "XL1", "b": "XL3", "k": -0.3}]
    result = {"windings": [{"instance": name} for name in ("XL1", "XL2", "XL3")],
              "pairs": [pairs[index] for index in order]}
    assert coupling.strongest(result, "XL1")["b"] == "XL3"


def test_strongest_of_equal_magnitudes_is_the_first_listed():
    result = {"windings": [{"instance": name} for name in ("XL1", "XL2", "XL3")],
              "pairs": [{"a": "XL1", "b": "XL3", "k": -0.3}, {"a": "XL1", "b": "XL2", "k": 0.3}]}
    assert coupling.strongest(result, "XL1")["b"] == "XL3"


def test_strongest_of_a_lone_winding_is_none():
    result = coupling.table("far", [straight("XL1", 0.0), straight("XL2", 5000.0, "C", "D")])
    assert coupling.strongest(result, "XL1") is None


@pytest.mark.parametrize("result, message", [
    ({"windings": [{"instance": "XL1"}], "pairs": []}, "XL9: not a winding"),
    ({"windings": [{"instance": "XL1"}]}, "lacks windings, pairs"),
    ({"windings": [{"instance": "XL1"}, {"instance": "XL2"}], "pairs": [{"a": "XL1", "b": "XL2"}]}, "lacks"),
    ({"windings": [{"instance": "XL1"}, {"instance": "XL2"}],
      "pairs": [{"a": "XL1", "b": "XL2", "k": "strong"}]}, "is not a number"),
])
def test_strongest_refuses_garbled_tables(result, message):
    instance = "XL9" if "XL9" in message else "XL1"
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.strongest(result, instance)


# CROSS-SECTION ROWS IN THE COUPLING BENCH
ROOT = Path(__file__).resolve().parent.parent
TWO_SECTIONS = ROOT / "tests" / "cases" / "couplings" / "two_sections.spice"
TWO_SECTIONS_TABLE = ROOT / "tests" / "cases" / "couplings" / "two_sections.json"
CROSS_ROWS = [1, 3]  # XS1PL2-XS2PL1 and XS1NL2-XS2NL1

sys.path.insert(0, str(ROOT / "benches"))
bench = importlib.import_module("coupling")


def two_sections():
    return json.loads(TWO_SECTIONS_TABLE.read_text())


def run_cross(tmp_path, table, *arguments):
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(table))
    return run_bench(tmp_path, "coupling", "dlc6_two", TWO_SECTIONS, path, "--rows", "cross", "--vg", "0.7",
                     *arguments)


def k_values(deck):
    return [float(line.split()[3]) for line in deck.read_text().splitlines() if line.startswith("K")]


@pytest.mark.parametrize("from_net, to_net, section", [
    ("INP", "NP1", 1), ("NP1", "INP", 1), ("INP", "OUTP", 1), ("NN1", "NN2", 2), ("NP5", "OUTP", 6),
    ("OUTN", "NN5", 6), ("DP3", "TP3", 3), ("TN2", "DN2", 2)])
def test_section_of_a_winding_follows_from_its_nets(from_net, to_net, section):
    assert bench.section("XL", from_net, to_net) == section


@pytest.mark.parametrize("from_net, to_net, message", [
    ("DP", "TP", "do not say which section"),
    ("NP1", "NP3", "joins no single section"),
    ("OUTP", "OUTN", "joins no single section"),
    ("INP", "INN", "joins no single section"),
])
def test_winding_without_a_section_is_refused(from_net, to_net, message):
    with pytest.raises(bench.CouplingError, match=message):
        bench.section("XL", from_net, to_net)


def swap_pairs(table):
    for pair in table["pairs"]:
        pair["a"], pair["b"] = pair["b"], pair["a"]


def reverse_windings(table):
    for winding in table["windings"]:
        winding["from_net"], winding["to_net"] = winding["to_net"], winding["from_net"]


@pytest.mark.parametrize("change", [
    lambda table: None,
    swap_pairs,
    reverse_windings,
    lambda table: table["windings"].reverse(),
])
def test_cross_rows_in_either_order_of_windings(change):
    table = two_sections()
    change(table)
    assert bench.cross_rows(table) == CROSS_ROWS


def test_cross_rows_refuse_a_missing_row_into_the_next_section():
    table = two_sections()
    del table["pairs"][3]
    with pytest.raises(bench.CouplingError, match="no row from drain winding XS1NL2 of section 1 to a line "
                                                  "winding of section 2"):
        bench.cross_rows(table)


def test_cross_rows_refuse_a_single_section():
    table = two_sections()
    table["windings"] = [winding for winding in table["windings"] if winding["instance"].startswith("XS1")]
    table["pairs"] = [pair for pair in table["pairs"] if pair["a"].startswith("XS1") and pair["b"].startswith("XS1")]
    with pytest.raises(bench.CouplingError, match="no row across sections"):
        bench.cross_rows(table)


def test_cross_rows_raise_sdd21_in_the_predicted_order(tmp_path):
    result, figures = run_cross(tmp_path, two_sections())
    assert result.returncode == 0, result.stderr
    assert figures["sdd21_20g_db"] > figures["sdd21_20g_cross0_db"] + 0.01
    assert figures["sdd21_20g_cross0_db"] > figures["sdd21_20g_cross_reversed_db"] + 0.01
    assert figures["cross_delta_db"] == pytest.approx(
        figures["sdd21_20g_db"] - figures["sdd21_20g_cross0_db"], abs=2e-6)

    # every row keeps its K line, and only the rows across sections move
    table = [pair["k"] for pair in two_sections()["pairs"]]
    run = tmp_path / "run"
    assert k_values(run / "coupling_cross_table.sp") == table
    assert k_values(run / "coupling_cross_zeroed.sp") == [
        0.0 if index in CROSS_ROWS else k for index, k in enumerate(table)]
    assert k_values(run / "coupling_cross_reversed.sp") == [
        -k if index in CROSS_ROWS else k for index, k in enumerate(table)]


def test_sdd21_of_uncoupled_sides_equals_the_p_side_s21(tmp_path):
    # no row joins the two sides, so the differential drive must give the single-ended figure
    _, cross = run_cross(tmp_path / "cross", two_sections())
    result, single = run_bench(tmp_path / "single", "coupling", "dlc6_two", TWO_SECTIONS, TWO_SECTIONS_TABLE,
                               "--vg", "0.7")
    assert result.returncode == 0, result.stderr
    assert cross["sdd21_20g_db"] == pytest.approx(single["s21_20g_db"], abs=2e-6)


def test_flipped_cross_rows_fail_the_order(tmp_path):
    table = two_sections()
    for index in CROSS_ROWS:
        table["pairs"][index]["k"] *= -1
    result, figures = run_cross(tmp_path / "expected", table)
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1
    assert "out of the expected order table > zeroed > reversed" in result.stderr
    assert figures["sdd21_20g_db"] < figures["sdd21_20g_cross_reversed_db"]

    result, _ = run_cross(tmp_path / "stated", table, "--order", "reversed,zeroed,table")
    assert result.returncode == 0, result.stderr


def test_missing_cross_row_fails_before_any_run(tmp_path):
    table = two_sections()
    del table["pairs"][3]
    result, figures = run_cross(tmp_path, table)
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1
    assert "no row from drain winding XS1NL2 of section 1" in result.stderr
    assert not figures
    assert not list((tmp_path / "run").glob("*.sp"))


@pytest.mark.parametrize("order", ["table,zeroed", "table,zeroed,zeroed", "up"])
def test_garbled_order_is_refused(tmp_path, order):
    result, figures = run_cross(tmp_path, two_sections(), "--order", order)
    assert result.returncode != 0
    assert "--order" in result.stderr
    assert not figures
