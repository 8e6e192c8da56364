import json
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from roblen import catalog, kit, sizing, study
from roblen.cells.base import CellError
from roblen.cells.line import DistLine, LineBias, _squares
from roblen.cells.section import LcSection

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "dlc6" / "sizing.json"


@pytest.fixture(scope="module")
def line():
    return catalog.block()


# FROM THE SIZING

def test_block_is_the_sizing_s_line(line):
    data = sizing.load(DESIGN)
    assert line.count == data["inputs"]["sections"] == 6
    assert line.pitch_um == pytest.approx(data["line"]["pitch_m"] * 1e6)
    assert [section.name for section in line.sections] == ["dlc6_s1"] + ["dlc6_s2"] * 4 + ["dlc6_s6"]
    assert line.bias.reference_ohm == pytest.approx(data["line"]["reference_ohm"])
    assert line.bias.decoupling_f == pytest.approx(data["line"]["decoupling_f"])
    assert line.feed_ohm == pytest.approx(data["line"]["feed_ohm"])
    first = line.sections[0]
    assert first.placement == data["arrangement"]["placement"]
    assert first.w_device == pytest.approx(data["line"]["w_m"])
    assert first.fingers == round(data["line"]["w_m"] / data["line"]["finger_m"])


def test_trims_follow_each_section_s_record(line):
    data = sizing.load(DESIGN)
    for section, record in zip(line.sections, data["sections"]):
        assert section.trim.capacitance_f == pytest.approx(record["ct_in_f"], rel=0.02, abs=0.3e-15)
        assert section.trim_out.capacitance_f == pytest.approx(record["ct_out_f"], rel=0.02, abs=0.3e-15)


def test_trim_side_counts_the_edge():
    # 12 fF: a side s with 1.5 fF/um2 * s^2 + 40 aF/um * 4 s = 12 fF is 2.776 um, where the area alone gives 2.828
    assert study.trim_side(12e-15) == pytest.approx(2.776e-6, abs=0.006e-6)
    assert study.trim_side(1e-18) == study.TRIM_SIDE_MIN_M
    with pytest.raises(study.StudyError, match="cannot be drawn"):
        study.trim_side(0.0)


@pytest.mark.parametrize("damage, match", [
    (lambda data: data["sections"][2].pop("ct_in_f"), "section 3 lacks 'ct_in_f'"),
    (lambda data: data["sections"][0].update(ct_out_f=-1e-15), "section 1: a trim of -1 fF cannot be drawn"),
])
def test_a_sizing_that_cannot_be_drawn_names_the_section(damage, match):
    data = sizing.load(DESIGN)
    damage(data)
    with pytest.raises(CellError, match=match):
        DistLine.from_sizing(data)


def test_refusals_name_their_field(line):
    with pytest.raises(CellError, match="at least one section"):
        DistLine(sections=())
    with pytest.raises(CellError, match="not an LcSection"):
        DistLine(sections=("dlc6_s1",))
    with pytest.raises(CellError, match="different pitch"):
        DistLine(sections=(line.sections[0], replace(line.sections[1], next_gap="4u")))
    DistLine(sections=line.sections[:2], feed_ohm=2000)
    with pytest.raises(Exception, match="feed_ohm"):
        DistLine(sections=line.sections[:2], feed_ohm=1999)
    with pytest.raises(CellError, match="not a LineBias"):
        DistLine(sections=line.sections[:2], bias="dlc6_bias")


# NETLIST AND WINDINGS

def test_schematic_chains_the_sections(line):
    text = line.spice()
    assert text.splitlines()[1] == ".subckt dlc6 INP INN OUTP OUTN VDD VDDC VSS"
    for side in "PN":
        for index in range(1, 7):
            start, end = line.node(side, index - 1), line.node(side, index)
            assert f"XS{index}{side}L1 {start} {end} VSS inductor2" in text
            assert f"{side}{index}" in text
    assert text.count(" sg13_lv_nmos ") == 13  # twelve line devices and the reference
    assert text.count(" rppd ") == 12 + 1 + 2


def test_windings_carry_section_side_and_role(line):
    records = line.windings()
    assert len(records) == 24
    for record in records:
        assert record["role"] in ("line", "drain") and record["side"] in ("P", "N")
        nets = line.section_nets(record["section"])
        wanted = (nets[f"IN{record['side']}"], nets[f"OUT{record['side']}"]) if record["role"] == "line" \
            else (nets[f"D{record['side']}"], nets[f"T{record['side']}"])
        assert (record["la_net"], record["lb_net"]) == wanted


def test_strap_is_in_the_line_winding_s_model(line):
    records = {record["instance"]: record for record in line.windings()}
    values = {name: dict(token.split("=") for token in record["line"].split()[5:]) for name, record in records.items()}
    strapped, last, drain = values["XS1PL1"], values["XS6PL1"], values["XS1PL2"]
    assert last["lval"] == drain["lval"]
    # the strap adds about a bar of 95 um by 8 um of TopMetal1, 66 pH by Grover, and its leads
    added = float(strapped["lval"][:-1]) - float(last["lval"][:-1])
    assert 55 < added < 95
    assert float(strapped["rval"]) == pytest.approx(float(last["rval"]) + kit.RSH_TM1 * (95 + 2 * 13) / 8, rel=0.01)


# RAILS

def test_squares_by_hand():
    assert _squares([(0, -1, 10, 1)], 0, 10) == pytest.approx(5.0)
    # 4 um wide for 6 um, then 2 um wide for 4 um: 1.5 + 2 squares, in either direction
    boxes = [(0, -1, 10, 1), (0, 1, 6, 3)]
    assert _squares(boxes, 0, 10) == pytest.approx(3.5)
    assert _squares(boxes, 10, 0) == pytest.approx(3.5)
    with pytest.raises(CellError, match="broken"):
        _squares([(0, -1, 4, 1), (5, -1, 10, 1)], 0, 10)


def test_rails_chain_every_section_between_both_ports(line):
    rails = line.rails()
    vss = [entry for entry in rails["resistors"] if entry["a"].startswith("VSS") or entry["b"].startswith("VSS")]
    nodes = [entry["a"] for entry in vss] + [vss[-1]["b"]]
    assert nodes == ["VSS"] + [f"VSS_S{index}" for index in range(1, 7)] + ["VSS_REF", "VSS"]
    assert all(entry["ohm"] > 0 and entry["tc1"] == kit.TC_TM1 for entry in vss)
    # a section pitch of the rail is between the spine alone and the widest part all along
    spine = kit.RSH_TM1 * line.pitch_um / (2 * line.rail_half("TopMetal1"))
    assert 0.2 * spine < vss[2]["ohm"] < spine
    moved = {(move["element"], move.get("gate") or move.get("other"), move["to"]) for move in rails["moves"]}
    assert ("mos", "NP2", "VSS_S3") in moved and ("rppd", "TN6", "VDDC_S6") in moved
    assert ("mos", "VG", "VSS_REF") in moved and ("rppd", "OUTP", "VG_FP") in moved


# ROBLEN BUILD LINE

def build_line(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "roblen.cli", "build", "line", *arguments], cwd=cwd,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("line") / "dlc6"
    result = build_line("--from", str(DESIGN), "-o", str(out))
    assert result.returncode == 0, result.stderr
    return out


def test_build_line_writes_every_distinct_cell(built, line):
    for part in [*line.distinct(), line]:
        for view, suffix in (("gds", "gds"), ("spice", "spice"), ("lef", "lef")):
            assert (built / view / f"{part.name}.{suffix}").is_file(), (view, part.name)
    for view in ("windings", "couplings", "rails"):
        assert (built / view / "dlc6.json").is_file()
    assert (built / "spice" / "dlc6.spice").read_text() == line.spice()


def test_merged_line_is_the_catalogue_s_block(built, line, tmp_path):
    from roblen import merge
    merged = merge.merge(built / "gds", "dlc6", tmp_path / "dlc6.gds")
    ours = db.Layout()
    ours.read(str(merged))
    reference = db.Layout()
    cell = line.gds(reference)
    for index in reference.layer_indexes():
        other = ours.find_layer(reference.get_info(index))
        theirs = db.Region(ours.cell("dlc6").begin_shapes_rec(other)) if other is not None else db.Region()
        assert (db.Region(cell.begin_shapes_rec(index)) ^ theirs).is_empty(), reference.get_info(index)


def test_merge_refuses_a_missing_part(built, tmp_path):
    from roblen import merge
    folder = tmp_path / "gds"
    shutil.copytree(built / "gds", folder)
    (folder / "dlc6_bias.gds").unlink()
    with pytest.raises(merge.MergeError, match="no file of .* draws dlc6_bias"):
        merge.merge(folder, "dlc6", tmp_path / "out.gds")


def garbled(path):
    path.write_text("{not json")


def empty(path):
    path.write_text("")


def unknown_arrangement(path):
    data = json.loads(DESIGN.read_text())
    data["arrangement"]["name"] = "zigzag"
    path.write_text(json.dumps(data))


def no_sections(path):
    data = json.loads(DESIGN.read_text())
    data["inputs"]["sections"] = 0
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("make, match", [
    (None, "is missing"),
    (empty, "not valid JSON"),
    (garbled, "not valid JSON"),
    (unknown_arrangement, "arrangement 'zigzag' is unknown"),
    (no_sections, "inputs.sections is not a whole number"),
])
def test_bad_sizing_is_refused_in_one_line_and_writes_nothing(tmp_path, make, match):
    source = tmp_path / "sizing.json"
    if make is not None:
        make(source)
    out = tmp_path / "out"
    result = build_line("--from", str(source), "-o", str(out))
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and match in lines[0] and str(source) in lines[0]
    assert not out.exists()


def test_an_output_path_that_is_a_file_is_refused(tmp_path):
    out = tmp_path / "taken"
    out.write_text("a file")
    result = build_line("--from", str(DESIGN), "-o", str(out))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1 and "is a file" in result.stderr
    assert out.read_text() == "a file"


# BIAS

def test_bias_holds_the_reference_alone():
    bias = LineBias(reference_ohm="2414")
    assert bias.mirror.ratios == ()
    lines = bias.spice_lines("B", {"VG": "VG", "VDD": "VDD", "VSS": "VSS"})
    assert lines[0].startswith("XMBMR VG VG VSS VSS sg13_lv_nmos w=2u l=130n ng=2")
    assert any(" VG VDD VSS rppd " in line for line in lines)
    assert any(line.startswith("XCBC1 VG VSS cap_cmim") for line in lines)
    with pytest.raises(Exception, match="reference_ohm"):
        LineBias(reference_ohm="0")


def test_pair_of_sections_is_the_block_s_ends(line):
    two = catalog.pair_of_sections(line)
    assert two.bias is None and two.count == 2
    assert "VDD" not in two.ports
    assert replace(two.sections[0], name="x") == replace(line.sections[0], name="x")
    assert replace(two.sections[1], name="x") == replace(line.sections[-1], name="x")
    assert isinstance(two.sections[0], LcSection)


def test_merge_refuses_an_unreadable_part(built, tmp_path):
    from roblen import merge
    folder = tmp_path / "gds"
    shutil.copytree(built / "gds", folder)
    (folder / "dlc6_feed.gds").write_bytes(b"not a layout")
    with pytest.raises(merge.MergeError, match="dlc6_feed.gds is not a readable layout"):
        merge.merge(folder, "dlc6", tmp_path / "out.gds")
    with pytest.raises(merge.MergeError, match="does not exist"):
        merge.merge(folder, "dlc7", tmp_path / "out.gds")


def test_a_line_inside_a_larger_cell_keeps_its_straps(line):
    ports = {port: f"TOP_{port}" for port in line.ports}
    inner = line.spice_lines("X1", ports)
    alone = line.spice_lines("", {port: port for port in line.ports})
    strapped = [text for text in alone if text.startswith("XS1PL1 ")][0]
    placed = [text for text in inner if text.startswith("XX1S1PL1 ")][0]
    assert placed.split()[1:3] == ["TOP_INP", "X1NP1"]
    assert placed.split()[5:] == strapped.split()[5:]
    assert len(inner) == len(alone)
