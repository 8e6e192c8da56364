import re

import klayout.db as db
import pytest

from roblen import layout as drawing
from roblen.cells.base import CellError
from roblen.cells.mim import MimArray
from roblen.units import UnitError


def lef_pins(text):
    pins = {}
    for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1", text, re.S):
        pins[name] = set(re.findall(r"LAYER (\w+) ;", body))
    return pins


def lef_size(text):
    width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text).groups()
    return float(width), float(height)


# LIMITS
@pytest.mark.parametrize("field, other", [("w", "l"), ("l", "w")])
def test_just_below_minimum_is_refused(field, other):
    with pytest.raises(UnitError, match=rf"^{field} = '1.135u'"):
        MimArray(**{field: "1.135u", other: "5u"})


@pytest.mark.parametrize("field, other", [("w", "l"), ("l", "w")])
def test_minimum_is_accepted(field, other):
    cell = MimArray(**{field: "1.14u", other: "5u"})
    assert getattr(cell, field) == pytest.approx(1.14e-6)


@pytest.mark.parametrize("w, l", [("1.14u", "1.14u"), ("75.005u", "75u"), ("75u", "75.005u")])
def test_unit_area_outside_mim_f_and_mim_g_is_refused(w, l):
    with pytest.raises(CellError, match="MIM.f and MIM.g"):
        MimArray(w=w, l=l)


@pytest.mark.parametrize("w, l", [("1.14u", "1.145u"), ("1.145u", "1.14u"), ("75u", "75u")])
def test_unit_area_inside_mim_f_and_mim_g_is_accepted(w, l):
    MimArray(w=w, l=l)


@pytest.mark.parametrize("field", ["columns", "rows"])
@pytest.mark.parametrize("value", [0, -1, 1.5, "two", None])
def test_bad_count_is_refused(field, value):
    with pytest.raises(UnitError, match=rf"^{field} = "):
        MimArray(**{field: value})


@pytest.mark.parametrize("value", ["", "big", "5u5", "5 u m m"])
def test_garbled_length_is_refused(value):
    with pytest.raises(UnitError, match=r"^w = "):
        MimArray(w=value)


def test_wrong_unit_is_refused():
    with pytest.raises(UnitError, match="unit F where m is expected"):
        MimArray(l="2uF")


# SCHEMATIC
def test_spice_sizes_and_port_order():
    text = MimArray(w="5u", l="5u", columns=2, rows=2).spice()
    assert ".subckt mim_array PLUS MINUS" in text
    assert "XC1 PLUS MINUS cap_cmim w=5u l=5u m=4" in text


def test_spice_lines_take_prefix_and_nets():
    lines = MimArray(w="4u", l="6u", columns=3).spice_lines("ct0_", {"PLUS": "n0", "MINUS": "vss"})
    assert lines == ["XCct0_1 n0 vss cap_cmim w=4u l=6u m=3"]


# CAPACITANCE
def test_capacitance_against_hand_calculation():
    # 6 units of 1.5 fF/um2 * 200 um2 + 40 aF/um * 60 um
    cell = MimArray(w="10u", l="20u", columns=3, rows=2)
    assert cell.capacitance_f == pytest.approx(1.8144e-12, rel=1e-4)


# LAYOUT AND LEF
def test_lef_pins_and_size(tmp_path):
    cell = MimArray(w="5u", l="5u", columns=2, rows=2)
    cell.write_views(tmp_path)
    text = (tmp_path / "lef" / "mim_array.lef").read_text()
    assert lef_pins(text) == {"PLUS": {"TopMetal1"}, "MINUS": {"Metal5"}}
    # two units and one space, with Metal5 around them
    assert lef_size(text) == pytest.approx((11.8, 11.8), abs=1e-3)


@pytest.mark.parametrize("w, l, columns, rows", [("1.14u", "2u", 1, 3), ("2u", "1.14u", 3, 1), ("5u", "5u", 2, 2)])
def test_top_plate_is_one_piece_of_tm1_width(w, l, columns, rows):
    layout = drawing.new_layout()
    cell = MimArray(w=w, l=l, columns=columns, rows=rows).gds(layout)
    plates = db.Region(cell.begin_shapes_rec(drawing.layer(layout, "TopMetal1"))).merged()
    assert plates.count() == 1
    box = plates.bbox()
    assert min(box.width(), box.height()) * drawing.DBU >= 1.64 - 1e-9
    mims = db.Region(cell.begin_shapes_rec(drawing.layer(layout, "MIM"))).merged()
    assert mims.count() == columns * rows
