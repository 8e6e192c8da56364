import klayout.db as db
import pytest

from roblen import layout as drawing
from roblen import units
from roblen.cells.base import CellError
from roblen.cells.inductor import CoupledInductor
from roblen.cells.shield import Shield


def drawn(primitive):
    layout = drawing.new_layout()
    primitive.gds(layout)
    return layout


def metal1(layout, name="Metal1"):
    return db.Region(layout.top_cell().shapes(drawing.layer(layout, name))).merged()


def test_strip_just_below_metal1_width_is_refused():
    with pytest.raises(units.UnitError, match="strip"):
        Shield(strip="0.155u", pitch="1u")
    Shield(strip="0.16u", pitch="1u")


def test_space_just_below_metal1_rule_is_refused():
    # 1 um strips run more than 1 um, so M1.e asks for 0.22 um between them
    with pytest.raises(units.UnitError, match="pitch"):
        Shield(strip="1u", pitch="1.215u")
    Shield(strip="1u", pitch="1.22u")

    # narrow strips need only M1.b
    Shield(strip="0.3u", pitch="0.48u")
    with pytest.raises(units.UnitError, match="pitch"):
        Shield(strip="0.3u", pitch="0.475u")


@pytest.mark.parametrize("fields, name", [({"orientation": "diagonal"}, "orientation"),
                                          ({"width": "wide"}, "width"), ({"pitch": "2uF"}, "pitch")])
def test_garbled_fields_are_refused(fields, name):
    with pytest.raises((units.UnitError, CellError), match=name):
        Shield(**fields)


def test_ports_and_netlist():
    shield = Shield()
    assert shield.ports == ("VSS",)
    assert shield.spice_lines("", {"VSS": "VSS"}) == []


@pytest.mark.parametrize("orientation", ["horizontal", "vertical"])
def test_strips_form_a_comb_tied_to_the_tap(orientation):
    shield = Shield(width="50u", height="30u", strip="1u", pitch="2u", orientation=orientation)
    cell = drawn(shield)
    metal = metal1(cell)

    # one piece, no closed loop for eddy currents
    assert metal.count() == 1
    assert next(metal.each()).holes() == 0
    tap = metal1(cell, "Activ")
    assert not (tap & metal).is_empty()
    footprint = db.Region(db.Box(0, 0, drawing.dbu(50), drawing.dbu(30)))
    assert (tap & footprint).is_empty()

    # strips across the footprint at the stated pitch
    inner = metal & db.Region(db.Box(drawing.dbu(5), drawing.dbu(5), drawing.dbu(45), drawing.dbu(25)))
    pieces = sorted(inner.each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
    assert len(pieces) == (10 if orientation == "horizontal" else 20)
    for piece in pieces:
        box = piece.bbox()
        assert min(box.width(), box.height()) == drawing.dbu(1)


def test_lef_has_a_vss_pin_on_metal1():
    text = Shield().lef()
    assert "PIN VSS" in text and "LAYER Metal1" in text.split("PIN VSS")[1]


def test_pair_shield_lies_under_both_windings():
    cell = drawn(CoupledInductor(name="pair", pair=True, gap="4u", shield=True))
    shield = metal1(cell)
    assert shield.count() == 1
    for polygon in metal1(cell, "IND").each():
        covered = (shield & db.Region(polygon)).area() / polygon.area()
        assert 0.45 < covered < 0.6
    plain = drawn(CoupledInductor(name="pair", pair=True, gap="4u"))
    assert metal1(plain).area() < shield.area() / 100
