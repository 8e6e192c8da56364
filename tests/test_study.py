import json
import math
from dataclasses import replace

import pytest

from roblen import LcSection, coupling, sizing, study, units

ROWS = [
    study.Row("bandwidth", "bw_ghz", 20.0, "min"),
    study.Row("ripple", "ripple_db", 1.5, "max"),
    study.Row("input_passive", "rl_in_60g_db", 0.0, "min"),
    study.Row("bandwidth_1db", "bw_1db_ghz", 35.0, "min", stretch=True),
]


def designed(name):
    return sizing.design_line(name, fc=45e9)


def figures(bw=40.0, ripple=0.5, rl=5.0, flat=30.0, s21=-1.0):
    return {"bw_ghz": bw, "ripple_db": ripple, "rl_in_60g_db": rl, "bw_1db_ghz": flat, "sdd21_20g_db": s21}


def candidate(on, zeroed=None, corner="slow_hot"):
    return {"on": {corner: on, "fast_cold": on}, "zeroed": {corner: zeroed or on, "fast_cold": zeroed or on}}


# ROWS

def test_margin_of_a_min_and_a_max_row():
    assert ROWS[0].margin(30.0) == pytest.approx(0.5)
    assert ROWS[1].margin(0.75) == pytest.approx(0.5)
    # a 0 dB limit is counted on 10 dB
    assert ROWS[2].margin(-0.2) == pytest.approx(-0.02)


def test_rows_just_past_their_limits_have_negative_margin():
    assert ROWS[0].margin(19.999) < 0 < ROWS[0].margin(20.001)
    assert ROWS[1].margin(1.501) < 0 < ROWS[1].margin(1.499)


def test_rows_come_from_the_locked_table():
    names = {row.name for row in study.rows()}
    assert {"passband_gain", "bandwidth", "ripple", "input_passive", "output_passive", "power"} <= names
    assert not any(name.endswith("_mc") for name in names)


# WORST

@pytest.mark.parametrize("order", [("tt", "slow_hot"), ("slow_hot", "tt")])
def test_worst_finds_the_smaller_margin_in_either_order(order):
    values = {"tt": figures(bw=40.0), "slow_hot": figures(bw=25.0)}
    by_corner = {name: values[name] for name in order}
    margin, row, corner = study.worst(ROWS, by_corner)
    assert (row, corner) == ("bandwidth", "slow_hot")
    assert margin == pytest.approx(0.25)


def test_worst_of_the_stretch_rows_only():
    margin, row, _ = study.worst(ROWS, {"tt": figures(flat=28.0)}, stretch=True)
    assert row == "bandwidth_1db" and margin == pytest.approx(-0.2)


def test_worst_fails_on_a_missing_figure():
    broken = figures()
    del broken["ripple_db"]
    with pytest.raises(study.StudyError, match="ripple_db"):
        study.worst(ROWS, {"tt": broken})


# CHOICE

@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_choice_takes_the_larger_worst_margin_in_either_order(order):
    made = {"first": candidate(figures(rl=0.3)), "second": candidate(figures(rl=0.6))}
    assert study.choose({name: made[name] for name in order}, ROWS) == "second"


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_choice_between_equal_margins_takes_the_larger_worth(order):
    made = {"first": candidate(figures(bw=41.0), figures(bw=40.0)),
            "second": candidate(figures(bw=42.0), figures(bw=40.0))}
    assert study.choose({name: made[name] for name in order}, ROWS) == "second"


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_choice_between_equal_worths_takes_the_larger_stretch_margin(order):
    made = {"first": candidate(figures(flat=36.0)), "second": candidate(figures(flat=38.0))}
    assert study.choose({name: made[name] for name in order}, ROWS) == "second"


def test_choice_refuses_a_candidate_that_misses_a_row():
    made = {"misses": candidate(figures(rl=-0.01, bw=60.0), figures(bw=40.0)), "holds": candidate(figures(rl=0.01))}
    assert study.choose(made, ROWS) == "holds"
    assert study.choose({"misses": made["misses"]}, ROWS) is None


@pytest.mark.parametrize("wider_db, chosen", [(0.19, "worthier"), (0.21, "wider")])
def test_margins_within_the_tolerance_are_equal(wider_db, chosen):
    # 0.4 dB of return loss on the 10 dB scale is a margin of 0.04, and the tolerance is 0.02
    made = {"wider": candidate(figures(rl=0.4 + wider_db), figures(rl=0.4 + wider_db)),
            "worthier": candidate(figures(rl=0.4, bw=45.0), figures(rl=0.4, bw=40.0))}
    assert study.choose(made, ROWS) == chosen
    assert study.choose(dict(reversed(list(made.items()))), ROWS) == chosen


def test_worth_is_couplings_minus_couplings_zeroed():
    assert study.worth(figures(bw=42.0, s21=-1.0), figures(bw=40.0, s21=-1.5)) == pytest.approx((2.0, 0.5))


# FIGURES FROM A BENCH

def test_bench_figures_parse():
    assert study.parse_figures("bw_ghz = 41.5\nripple_db = 0.25\n", "sp") == {"bw_ghz": 41.5, "ripple_db": 0.25}


@pytest.mark.parametrize("text", ["", "bw_ghz = fast\n", "bw_ghz = nan\n", "the bench ran\n"])
def test_bench_figures_that_do_not_parse_fail(text):
    with pytest.raises(study.StudyError):
        study.parse_figures(text, "sp")


# ARRANGEMENTS

def test_unknown_arrangement_is_refused_with_the_known_ones():
    with pytest.raises(study.StudyError, match="'z'.*c_input"):
        study.arrangement("z")


def test_nolast_arrangement_has_no_last_drain_winding():
    line = study.Line(study.arrangement("c_nolast"))
    names = [record["instance"] for record in line.windings()]
    assert "XSP6" not in names and "XSP5" in names
    assert line.device_w(6) == 0.0
    assert line.device_w(1) == pytest.approx(line.w_m * 6 / 5)


def test_every_device_is_whole_fingers():
    for name in ("a", "c_input", "c_input_nolast"):
        netlist, _ = designed(name).netlist()
        for text in netlist.splitlines():
            if " sg13_lv_nmos " in text:
                fields = dict(token.split("=") for token in text.split() if "=" in token)
                width = float(fields["w"].rstrip("u")) * 1e-6 if fields["w"].endswith("u") else None
                assert width is not None and round(width / 1e-6) == int(fields["ng"]), text


def test_a_width_that_is_not_whole_fingers_is_refused():
    line = study.Line(study.arrangement("a"), w_m=9e-6)
    with pytest.raises(study.StudyError, match="fingers"):
        line.netlist()


def test_a_node_above_its_capacitance_is_refused():
    line = study.Line(study.arrangement("c_input"), c_f=60e-15)
    with pytest.raises(study.StudyError, match="above half a section"):
        line.check()


# SENSE AGAINST THE DRAWING

def _abutted_sections(section):
    """The windings of two abutted sections as drawn, the second shifted by the section's pitch."""
    width = section.pitch * 1e6
    records = []
    for number, shift in ((1, 0.0), (2, width)):
        nets = {port: f"{port}{number}" for port in section.ports}
        for record in section.windings(prefix=f"S{number}", nets=nets):
            record = dict(record)
            record["path"] = [[x + shift, y] for x, y in record["path"]]
            records.append(record)
    return coupling.table("two_sections", records)


def _k(table, first, second):
    for pair in table["pairs"]:
        if {pair["a"], pair["b"]} == {first, second}:
            return pair["k"]
    raise AssertionError(f"no pair {first}-{second}")


@pytest.mark.parametrize("cell, name", [("lcsection", "a"), ("lcsection_reversed", "a_reversed"),
                                        ("lcsection_c", "c_input")])
def test_study_and_drawing_agree_in_sense(cell, name):
    from roblen import catalog
    cells = {cell.name: cell for cell in catalog.cells()}
    cells["lcsection_reversed"] = LcSection(drain_reversed=True)
    section = cells[cell]
    drawn = _abutted_sections(section)
    line = study.Line(study.arrangement(name), arm_um=units.um(section.winding_length),
                      span_um=units.um(section.winding_span))
    table = line.coupling_table()

    inside_drawn = _k(drawn, "XS1PL1", "XS1PL2")
    across_drawn = _k(drawn, "XS1PL2", "XS2PL1")
    inside_study = _k(table, "XLP1", "XSP1")
    across_study = _k(table, "XSP1", "XLP2")
    assert math.copysign(1, inside_study) == math.copysign(1, inside_drawn)
    assert math.copysign(1, across_study) == math.copysign(1, across_drawn)
    # same hairpins and gaps, so the same k to a few percent
    assert inside_study == pytest.approx(inside_drawn, rel=0.03)
    assert across_study == pytest.approx(across_drawn, rel=0.03)


def test_abutted_sections_do_not_overlap():
    assert LcSection().gds().dbbox().width() * 1e-6 <= LcSection().pitch + 1e-12


def test_reversing_the_drain_winding_flips_both_senses():
    plain = study.Line(study.arrangement("a")).coupling_table()
    flipped = study.Line(study.arrangement("a_reversed")).coupling_table()
    assert _k(plain, "XLP1", "XSP1") == pytest.approx(-_k(flipped, "XLP1", "XSP1"))
    assert _k(plain, "XSP1", "XLP2") == pytest.approx(-_k(flipped, "XSP1", "XLP2"))


def test_moving_the_drain_winding_moves_its_coupling_into_the_next_section():
    a = study.Line(study.arrangement("a")).coupling_table()
    c = study.Line(study.arrangement("c")).coupling_table()
    assert abs(_k(c, "XSP1", "XLP2")) > abs(_k(a, "XSP1", "XLP2"))
    assert abs(_k(c, "XLP1", "XSP1")) < abs(_k(a, "XLP1", "XSP1")) / 2


# NETLIST AND K LINES

def test_every_winding_of_the_netlist_is_in_the_table_and_one_row_missing_fails(tmp_path):
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import common
    from couplings import CouplingError, k_lines

    netlist, table = designed("c_input").netlist()
    lines = k_lines(netlist, study.CELL, "xdut", table)
    deck = "\n".join(lines)
    common.check_k_lines(deck, table)

    short = json.loads(json.dumps(table))
    short["pairs"].pop()
    with pytest.raises(CouplingError, match="K lines"):
        common.check_k_lines(deck, short)


def test_vddc_off_ties_the_terminations_to_vss():
    on, _ = designed("c").netlist()
    off, _ = replace(designed("c"), vddc_on=False).netlist()
    assert " VDDC VSS rppd" in on and " VDDC VSS rppd" not in off


def test_w_halved_keeps_the_trims_of_the_design():
    line = study.Line(study.arrangement("a"))
    halved = replace(line, w_scale=0.5)
    assert halved.trims() == line.trims()
    assert halved.device_w(1) == pytest.approx(line.device_w(1) / 2)


# CORNERS

def test_header_of_a_corner_names_its_libraries_and_parameters(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = study.header(study.corners()["slow_hot"])
    assert "cornerMOSlv.lib mos_ss" in text and "res_wcs" in text and "cap_wcs" in text
    assert ".temp 125" in text and ".param rsh_tm2=0.0145" in text and ".param vdd=1.14" in text


def test_header_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(study.StudyError, match="PDK_ROOT"):
        study.header(study.corners()["tt"])


def test_missing_corner_table_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.corners(tmp_path / "none.toml")


# RUNS AND TABLES

def test_a_failing_bench_fails_its_run_with_its_reason(tmp_path, monkeypatch):
    (tmp_path / "sp.py").write_text("import sys\nprint('sp bench: ngspice failed on sp.sp', file=sys.stderr)\n"
                                    "sys.exit(1)\n")
    monkeypatch.setattr(study, "BENCHES", tmp_path)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    line = designed("c")
    with pytest.raises(study.StudyError, match="ngspice failed"):
        study.run_bench("sp", line, study.corners()["tt"], tmp_path / "run")


def test_a_bench_that_prints_no_figure_fails(tmp_path, monkeypatch):
    (tmp_path / "sp.py").write_text("print('done')\n")
    monkeypatch.setattr(study, "BENCHES", tmp_path)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.run_bench("sp", designed("c"), study.corners()["tt"], tmp_path / "run")


def test_failed_runs_are_collected_or_raised(tmp_path, monkeypatch):
    (tmp_path / "sp.py").write_text("import sys\nsys.exit(1)\n")
    monkeypatch.setattr(study, "BENCHES", tmp_path)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    jobs = study.study_jobs({"c@60": designed("c")}, {"tt": study.corners()["tt"]}, [study.VARIANTS["zeroed"]],
                            tmp_path / "out")
    failures = {}
    assert study.run_many(jobs, 1, failures) == {}
    assert list(failures) == [("c@60", "tt", "zeroed")]
    with pytest.raises(study.StudyError):
        study.run_many(jobs, 1)


def _summary():
    corners = ("tt", "slow_hot", "fast_cold", "fast_hot")
    on = {corner: dict(figures(), gain_1g_db=-0.5, rl_in_15g_db=20.0, rl_out_15g_db=20.0, rl_out_60g_db=5.0,
                       power_mw=15.0) for corner in corners}
    zeroed = {corner: dict(values, bw_ghz=38.0) for corner, values in on.items()}
    line = {"k_inside": [-0.05], "k_across": [-0.12]}
    return {"c@60": {"line": line, "figures": {"on": on, "zeroed": zeroed}},
            "b@75": {"refused": "NP1B already holds 45.4 fF"}}


def test_tables_name_the_choice_and_every_candidate():
    text = study.tables(_summary(), study.rows(), detail_fc="60")
    assert text.splitlines()[0].startswith("Generated by roblen study")
    assert "Chosen by the study's rule: c@60" in text
    assert "| c | 60 |" in text and "+2.00" in text
    assert "| b | 75 | | | cannot be drawn: NP1B" in text
    assert "### c" in text and "| couplings zeroed | slow_hot |" in text


def test_tables_from_a_garbled_results_file_fail(tmp_path, capsys):
    from roblen import cli
    source = tmp_path / "results.json"
    source.write_text("{\"c@60\": ")
    assert cli.main(["study", "--from", str(source), "--tables", str(tmp_path / "t.md")]) == 1
    source.write_text(json.dumps({"c@60": {"figures": {"on": {}}}}))
    assert cli.main(["study", "--from", str(source), "--tables", str(tmp_path / "t.md")]) == 1
    assert "cannot be tabled" in capsys.readouterr().err


# CAPACITANCE AGAINST THE EXTRACTION

def _extracted_loads(netlist):
    """Wiring capacitance that touches each net of an extracted netlist, MIM devices left out."""
    loads = {}
    for text in netlist.splitlines():
        fields = text.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        value = units.parse("c", fields[3], "F")
        for net in fields[1:3]:
            loads[net] = loads.get(net, 0.0) + value
    return loads


def test_wiring_capacitance_against_the_extracted_section(drawn):
    # one section of the chosen arrangement, against roblen extract of lcsection_c as the catalogue draws it
    from roblen import catalog
    cell = next(cell for cell in catalog.cells() if cell.name == "lcsection_c")
    extracted = _extracted_loads((drawn("lcsection_c") / "cut.spice").read_text())
    line = study.Line(study.arrangement("c_input"), sections=1, arm_um=units.um(cell.winding_length),
                      span_um=units.um(cell.winding_span), w_m=cell.w_device)
    model = {}
    for (first, second), value in line.capacitances("P").items():
        for net in (first, second):
            model[net] = model.get(net, 0.0) + value
    names = {"INP": "INP", "OUTP": "OUTP", "DP1": "DP", "TP1": "TP"}
    for ours, theirs in names.items():
        assert model[ours] == pytest.approx(extracted[theirs], rel=0.05), ours
