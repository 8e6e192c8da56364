import re

import klayout.db as db
import pytest

from roblen import kit
from roblen import layout as drawing
from roblen.cells.base import CellError
from roblen.cells.rppd import RppdTerm
from roblen.units import UnitError


def lef_pins(text):
    pins = {}
    for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1", text, re.S):
        layers = re.findall(r"LAYER (\w+) ;", body)
        rects = [tuple(map(float, rect)) for rect in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body)]
        pins[name] = (set(layers), rects)
    return pins


def lef_size(text):
    width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text).groups()
    return float(width), float(height)


# LIMITS
@pytest.mark.parametrize("field", ["w", "l"])
def test_just_below_minimum_is_refused(field):
    with pytest.raises(UnitError, match=rf"^{field} = '0.495u'"):
        RppdTerm(**{field: "0.495u"})


@pytest.mark.parametrize("field", ["w", "l"])
def test_minimum_is_accepted(field):
    cell = RppdTerm(**{field: "0.5u"})
    assert getattr(cell, field) == pytest.approx(0.5e-6)


@pytest.mark.parametrize("value", ["", "wide", "1..5u", "2u5", None])
def test_garbled_width_is_refused(value):
    with pytest.raises(UnitError, match=r"^w = "):
        RppdTerm(w=value)


@pytest.mark.parametrize("field", ["w", "l"])
def test_wrong_unit_is_refused(field):
    with pytest.raises(UnitError, match="unit F where m is expected"):
        RppdTerm(**{field: "2uF"})


def test_garbled_name_is_refused():
    with pytest.raises(CellError, match="name = 'r-1'"):
        RppdTerm(name="r-1")


# SCHEMATIC
def test_spice_sizes_and_port_order():
    text = RppdTerm(w="2u", l="0.89u").spice()
    assert ".subckt rppd_term A B VSS" in text
    assert "XR1 A B VSS rppd w=2u l=890n b=0 m=1" in text


def test_spice_lines_take_prefix_and_nets():
    lines = RppdTerm(w="1u", l="3u").spice_lines("t2_", {"A": "t2", "B": "vddc", "VSS": "vss"})
    assert lines == ["XRt2_1 t2 vddc vss rppd w=1u l=3u b=0 m=1"]


# RESISTANCE
def test_resistance_against_hand_calculation():
    # 260 * 10 / (2 + 0.012) + 2 * 35 / 2
    assert RppdTerm(w="2u", l="10u").resistance_ohm == pytest.approx(1327.247, rel=1e-4)


@pytest.mark.parametrize("ohms, target, width", [(150, 150.0, "2u"), ("2k", 2000.0, "1u"), ("150ohm", 150.0, "3u")])
def test_for_resistance_round_trip(ohms, target, width):
    cell = RppdTerm.for_resistance("rt", ohms, width)
    step = RppdTerm(w=width, l=cell.l + 5e-9).resistance_ohm - cell.resistance_ohm
    assert abs(cell.resistance_ohm - target) <= step / 2 + 1e-9
    assert cell.name == "rt"


def test_for_resistance_below_the_shortest_is_refused():
    with pytest.raises(UnitError, match="ohms = 150"):
        RppdTerm.for_resistance("rt", 150, "1u")


@pytest.mark.parametrize("ohms", ["many", "150pF", -5])
def test_for_resistance_bad_value_is_refused(ohms):
    with pytest.raises(UnitError, match="^ohms = "):
        RppdTerm.for_resistance("rt", ohms, "2u")


# LAYOUT AND LEF
@pytest.mark.parametrize("width", ["1u", "10u"])
def test_lef_pins_and_size(width, tmp_path):
    cell = RppdTerm(w=width, l="2u")
    cell.write_views(tmp_path)
    text = (tmp_path / "lef" / "rppd_term.lef").read_text()
    pins = lef_pins(text)
    assert set(pins) == {"A", "B", "VSS"}
    assert pins["VSS"][0] == {"Metal1"}
    for port in ("A", "B"):
        layers, rects = pins[port]
        assert layers == {"Metal2"}
        assert any(right - left >= 3.0 and top - bottom >= 3.0 for left, bottom, right, top in rects)

    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "rppd_term.gds"))
    left, bottom, right, top = drawing.bbox_um(layout.cell("rppd_term"))
    assert lef_size(text) == pytest.approx((right - left, top - bottom), abs=1e-3)


def test_lef_from_the_cell():
    assert "PIN VSS" in RppdTerm(w="2u", l="2u").lef()


def test_nothing_above_metal2():
    layout = drawing.new_layout()
    cell = RppdTerm(w="2u", l="0.89u").gds(layout)
    for metal in kit.METALS[2:]:
        index = drawing.layer(layout, metal)
        assert db.Region(cell.begin_shapes_rec(index)).is_empty(), metal
