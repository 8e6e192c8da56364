import pytest

from roblen import CellError, CoupledInductor, DiffPair, GuardRing, MimArray, RppdTerm, Shield, UnitError


def refused(cls, words, **fields):
    with pytest.raises((UnitError, CellError)) as error:
        cls(**fields)
    for word in words:
        assert word in str(error.value), str(error.value)
    return str(error.value)


# UPPER LIMITS, each on the edge and just past it
@pytest.mark.parametrize("cls, field, edge, past, extra", [
    (DiffPair, "w", "40u", "40.02u", {"fingers": 4}),          # 10 um per finger
    (DiffPair, "l", "10u", "10.005u", {}),
    (DiffPair, "fingers", 100, 101, {"w": "100u"}),
    (DiffPair, "dummies", 100, 101, {}),
    (GuardRing, "width", "1000u", "1000.005u", {}),
    (GuardRing, "height", "1000u", "1000.005u", {}),
    (GuardRing, "ring", "10u", "10.005u", {}),
    (Shield, "width", "1000u", "1000.005u", {}),
    (Shield, "height", "1000u", "1000.005u", {}),
    (Shield, "strip", "20u", "1000.005u", {"pitch": "30u"}),
    (Shield, "pitch", "30u", "1000.005u", {}),
    (Shield, "spine", "20u", "1000.005u", {}),
    (RppdTerm, "w", "1000u", "1000.005u", {}),
    (RppdTerm, "l", "1000u", "1000.005u", {}),
    (MimArray, "columns", 100, 101, {"w": "2u", "l": "2u"}),
    (MimArray, "rows", 100, 101, {"w": "2u", "l": "2u"}),
    (MimArray, "w", "74u", "1000.005u", {"l": "74u"}),
    (CoupledInductor, "width", "30u", "1000.005u", {}),
    (CoupledInductor, "length", "995u", "1000.005u", {"shape": "hairpin"}),
    (CoupledInductor, "legs", 36, 102, {"shape": "serpentine", "span": "16u", "width": "8u"}),
])
def test_upper_limit(cls, field, edge, past, extra):
    cls(**extra, **{field: edge})
    refused(cls, [field, repr(past) if isinstance(past, str) else str(past)], **extra, **{field: past})


@pytest.mark.parametrize("shape, fields, edge, past", [
    ("octagon", "diameter", "977u", "978u"),          # 2 um clearance, 2 x 8 um metal and 1 um margin
    ("hairpin", "span", "980u", "980.005u"),         # 2 x 1 um overhang, 2 x 8 um arms, 2 x 1 um margin
    ("hairpin", "length", "995u", "995.005u"),       # 1 um margin and 4 um of lead
])
def test_winding_extent_just_past(shape, fields, edge, past):
    CoupledInductor(shape=shape, **{fields: edge})
    message = refused(CoupledInductor, ["maximum extent of 1000 um"], shape=shape, **{fields: past})
    assert fields in message


def test_pair_extent_counts_the_gap():
    CoupledInductor(pair=True, span="450u", gap="62u")        # 2 x 468 um of metal and 2 x 1 um margin
    refused(CoupledInductor, ["gap", "maximum extent"], pair=True, span="450u", gap="62.005u")


def test_array_extent_just_past():
    MimArray(w="9.4u", l="2u", columns=100)                      # 100 x (9.4 + 0.6) um
    refused(MimArray, ["columns = 100", "maximum extent"], w="9.405u", l="2u", columns=100)


# PLAIN NUMBERS AND MILLI
@pytest.mark.parametrize("cls, field", [(DiffPair, "l"), (GuardRing, "width"), (RppdTerm, "w"),
                                        (CoupledInductor, "width"), (Shield, "height")])
def test_plain_number_is_metres_and_the_message_shows_the_suffix(cls, field):
    message = refused(cls, [f"{field} = 10:", "'10u'"], **{field: 10})
    assert "metres" in message


def test_diffpair_w_of_ten_is_refused_before_drawing():
    message = refused(DiffPair, ["w = 10:", "per finger", "'10u'"], w=10)
    assert "above the kit's maximum of 10um" in message


@pytest.mark.parametrize("ohms", ["1M", "2.2m", "1Mohm"])
def test_milli_resistance_names_meg(ohms):
    with pytest.raises(UnitError) as error:
        RppdTerm.for_resistance("rt", ohms, "2u")
    assert f"ohms = {ohms!r}" in str(error.value) and "MEG is mega" in str(error.value)


def test_resistance_in_range_has_no_milli_note():
    assert RppdTerm.for_resistance("rt", "150", "2u").resistance_ohm == pytest.approx(150, abs=1)
    with pytest.raises(UnitError) as error:
        RppdTerm.for_resistance("rt", "10", "2u")
    assert "MEG" not in str(error.value)


def test_resistance_past_the_longest_rppd():
    longest = RppdTerm(w="2u", l="1000u").resistance_ohm
    RppdTerm.for_resistance("rt", longest * 0.999, "2u")
    with pytest.raises(UnitError, match="the most that an rppd 2um wide can give"):
        RppdTerm.for_resistance("rt", longest * 1.001, "2u")
    with pytest.raises(UnitError) as error:
        RppdTerm.for_resistance("rt", "1meg", "0.5u")
    assert "MEG" not in str(error.value)
