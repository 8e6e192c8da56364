import subprocess
from pathlib import Path

import pytest

from roblen import corners
from roblen.corners import CornerError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
LOCKED = ["tt", "slow_hot", "fast_cold", "fast_hot"]


@pytest.fixture(scope="module")
def signoff_headers(tmp_path_factory):
    """The headers that signoff itself writes for the op bench at every locked corner and two samples at tt."""
    out = tmp_path_factory.mktemp("signoff")
    assert (ROOT / "build" / "pex" / "dlc6.spice").is_file(), "run make build extract first"
    result = subprocess.run(["signoff", "sim", "signoff/dlc6.toml", "op", "--corner", ",".join(LOCKED), "--samples", "2",
                             "--seed", "7", "-j", "2", "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                            timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {folder.name: (folder / "header.spice").read_text() for folder in (out / "spec" / "op").iterdir()}


def fake_kit(tmp_path, mos="", res="", cap=""):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(mos)
    (models / "cornerRES.lib").write_text(res)
    (models / "cornerCAP.lib").write_text(cap)
    return str(tmp_path)


# HEADER

@pytest.mark.parametrize("name", LOCKED)
def test_header_of_every_locked_corner_equals_signoff_s(signoff_headers, name):
    assert corners.locked()[name].header() == signoff_headers[name]


def test_header_of_a_mismatch_sample_differs_from_signoff_s_only_in_its_sections(signoff_headers):
    """signoff's sample header swaps in the _mismatch sections; ours keeps the nominal ones and the seed."""
    ours = corners.locked()["tt"].header(seed=70001).splitlines()
    theirs = signoff_headers["tt_sample_70001"].splitlines()
    differing = [(a, b) for a, b in zip(ours, theirs) if a != b]
    assert len(ours) == len(theirs)
    assert [b.split()[-1] for _, b in differing[1:]] == ["mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch",
                                                         "cap_typ_mismatch", "hbt_typ_mismatch"]
    assert ".option seed=70001 " in ours


def test_header_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT"):
        corners.locked()["tt"].header()


def test_environment_names_the_corner_and_its_parameters():
    values = corners.locked()["slow_hot"].environment()
    assert values["SIGNOFF_VDD"] == "1.14" and values["SIGNOFF_TEMP"] == "125"
    assert values["SIGNOFF_PROCESS"] == "ss" and values["SIGNOFF_RSH_TM2"] == "0.0145"


# KIT SECTIONS

def test_kit_sections_are_the_five_process_corners():
    assert corners.mos_sections() == ("mos_ff", "mos_fs", "mos_sf", "mos_ss", "mos_tt")
    assert corners.passive_corners() == ("bcs", "typ", "wcs")
    assert corners.vdd_range() == (0.0, 1.5)


def test_kit_without_mos_sections_fails(tmp_path):
    root = fake_kit(tmp_path, mos=".LIB mos_tt_mismatch\n.ENDL\n")
    with pytest.raises(CornerError, match="no mos_ section"):
        corners.mos_sections(root)


def test_kit_without_a_stated_drain_voltage_fails(tmp_path):
    root = fake_kit(tmp_path, mos=".LIB mos_tt\n.ENDL\n")
    with pytest.raises(CornerError, match="maximum drain-source voltage"):
        corners.vdd_range(root)


def test_missing_kit_library_fails(tmp_path):
    with pytest.raises(CornerError, match="cannot be read"):
        corners.mos_sections(str(tmp_path))


def test_passive_corners_are_those_both_libraries_offer(tmp_path):
    root = fake_kit(tmp_path, res=".LIB res_typ\n.LIB res_wcs\n", cap=".LIB cap_typ\n.LIB cap_bcs\n")
    assert corners.passive_corners(root) == ("typ",)


# RESOLUTION

def test_kit_section_runs_at_typical_passives_nominal_supply_and_room_temperature():
    corner = corners.resolve("mos_ss")
    assert (corner.name, corner.process, corner.res, corner.cap, corner.vdd, corner.temp) == \
        ("mos_ss", "ss", "typ", "typ", 1.2, 27.0)
    assert corner.params == corners.locked()["tt"].params


def test_kit_section_at_tt_gives_the_header_of_the_tt_corner_but_its_name():
    ours = corners.resolve("mos_tt").header().splitlines()
    assert ours[0] == "* mos_tt" and ours[1:] == corners.locked()["tt"].header().splitlines()[1:]


def test_overrides_name_the_corner_and_bring_their_sheet_resistance():
    corner = corners.resolve("mos_ff", res="wcs", cap="wcs", vdd="1.1", temp="85")
    assert corner.name == "mos_ff_res_wcs_cap_wcs_1.1v_85c"
    assert corner.params == corners.locked()["slow_hot"].params


def test_locked_corner_takes_an_override():
    corner = corners.resolve("slow_hot", temp="-40")
    assert (corner.name, corner.process, corner.res, corner.vdd, corner.temp) == ("slow_hot_-40c", "ss", "wcs", 1.14, -40)


def test_override_equal_to_the_corner_s_own_value_keeps_its_name():
    assert corners.resolve("fast_hot", vdd="1.26", res="bcs").name == "fast_hot"


@pytest.mark.parametrize("vdd", ["1.5", "0.001"])
def test_supply_at_the_ends_of_the_stated_range_is_taken(vdd):
    assert corners.resolve("mos_tt", vdd=vdd).vdd == float(vdd)


@pytest.mark.parametrize("vdd", ["1.5001", "0", "-1.2"])
def test_supply_past_the_stated_range_is_refused(vdd):
    with pytest.raises(CornerError, match=r"allowed: above 0 V up to 1\.5 V"):
        corners.resolve("mos_tt", vdd=vdd)


@pytest.mark.parametrize("temp", ["-40", "125"])
def test_temperature_at_the_ends_of_the_stated_range_is_taken(temp):
    assert corners.resolve("mos_tt", temp=temp).temp == float(temp)


@pytest.mark.parametrize("temp", ["-40.01", "125.01"])
def test_temperature_past_the_stated_range_is_refused(temp):
    with pytest.raises(CornerError, match="allowed: -40 to 125 C"):
        corners.resolve("mos_tt", temp=temp)


@pytest.mark.parametrize("name", ["nokit", "mos_tt_mismatch", "TT", ""])
def test_unknown_corner_is_refused_with_every_allowed_name(name):
    with pytest.raises(CornerError) as error:
        corners.resolve(name)
    assert "allowed: tt, slow_hot, fast_cold, fast_hot, mos_ff, mos_fs, mos_sf, mos_ss, mos_tt" in str(error.value)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("field", ["vdd", "temp"])
@pytest.mark.parametrize("text", ["abc", "nan", "inf", ""])
def test_garbled_supply_or_temperature_is_refused(field, text):
    with pytest.raises(CornerError, match="number"):
        corners.resolve("mos_tt", **{field: text})


@pytest.mark.parametrize("field", ["res", "cap"])
def test_unknown_passive_corner_is_refused(field):
    with pytest.raises(CornerError, match="allowed: bcs, typ, wcs"):
        corners.resolve("mos_tt", **{field: "typical"})


# LOCKED TABLE

def test_locked_corners_in_their_order():
    assert list(corners.locked()) == ["tt", "slow_hot", "fast_cold", "fast_hot"]


def test_missing_or_garbled_corner_table_fails(tmp_path):
    with pytest.raises(CornerError):
        corners.locked(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = ")
    with pytest.raises(CornerError):
        corners.locked(tmp_path / "garbled.toml")
    with pytest.raises(CornerError, match="no corner"):
        corners.locked(CASES / "no_corner.toml")


def test_corner_without_a_supply_fails():
    with pytest.raises(CornerError, match="vdd"):
        corners.locked(CASES / "corner_without_vdd.toml")


def test_two_sheet_resistances_for_one_resistor_corner_fail():
    with pytest.raises(CornerError, match="2 sets"):
        corners.sheet_resistance("bcs", CASES / "two_sheet_resistances.toml")
