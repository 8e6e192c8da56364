import math

import klayout.db as db
import numpy as np
import pytest

from roblen import inductance, layoutsum
from roblen import layout as drawing
from roblen.cells.inductor import CoupledInductor
from roblen.layoutsum import LayoutSumError, Point

UM = 1e-6


# DRAWING
def bar(x=0.0, length=100.0, width=8.0):
    """A straight TopMetal2 bar through its IND region, LA on the bottom edge and LB on the top one."""
    return {"metal": [(x, -4.0, x + width, length + 4.0)],
            "region": (x - 1.0, 0.0, x + width + 1.0, length),
            "pins": [(x, 0.0, x + width, 1.0), (x, length - 1.0, x + width, length)],
            "texts": [("LA", x + width / 2, 0.5), ("LB", x + width / 2, length - 0.5)]}


def draw(path, windings, name="bars"):
    layout = drawing.new_layout()
    cell = layout.create_cell(name)
    for winding in windings:
        for box in winding["metal"]:
            drawing.box(cell, "TopMetal2", *box)
        if winding["region"]:
            drawing.box(cell, "IND", *winding["region"])
        for box in winding["pins"]:
            drawing.box(cell, "IND.pin", *box)
        for text, x, y in winding["texts"]:
            drawing.label(cell, "IND.text", text, x, y)
    drawing.write(layout, path)
    return path


def hairpin(**fields):
    values = {"name": "hp", "shape": "hairpin", "length": "200u", "span": "60u", "width": "8u"}
    return CoupledInductor(**(values | fields))


# STRAIGHT BARS
def test_straight_bar_against_hoer_and_love(tmp_path):
    selfs, pairs = layoutsum.inductances(draw(tmp_path / "bar.gds", [bar()]), "bars")
    assert selfs["L1"] == pytest.approx(inductance.bar_exact(100 * UM, 8 * UM), rel=0.01, abs=0)
    assert pairs == {}


def test_two_bars_mutual_against_whole_bars(tmp_path):
    selfs, pairs = layoutsum.inductances(draw(tmp_path / "pair.gds", [bar(), bar(x=20.0)]), "bars")
    whole = inductance.bars_mutual((0, 0, 0, 8 * UM, 3 * UM, 100 * UM), (20 * UM, 0, 0, 28 * UM, 3 * UM, 100 * UM))
    mutual, k = pairs[("L1", "L2")]
    assert mutual == pytest.approx(whole, rel=0.01, abs=0)
    assert k == pytest.approx(whole / inductance.bar_exact(100 * UM, 8 * UM), rel=0.01)


def test_reversed_bar_gives_negative_mutual(tmp_path):
    turned = bar(x=20.0)
    turned["texts"] = [("LB", 24.0, 0.5), ("LA", 24.0, 99.5)]
    _, pairs = layoutsum.inductances(draw(tmp_path / "turned.gds", [bar(), turned]), "bars")
    assert pairs[("L1", "L2")][0] < 0


# KERNEL
def direct_sums(gds, cell, pitch=None):
    """L of every winding and M of every pair as the plain double sum over their elements, without the kernel."""
    found = layoutsum.windings(gds, cell, pitch)
    pitch_m = found[0].grid.pitch_m
    currents = [layoutsum.solve(winding) for winding in found]
    elements = [[np.vstack([layoutsum._full_elements(each, axis), each.halves[axis]]) for axis in (0, 1)]
                for each in currents]

    def energy(a, b):
        total = sum(layoutsum._element_sum(elements[a][axis], elements[b][axis], pitch_m) for axis in (0, 1))
        return total / (currents[a].total * currents[b].total)

    selfs = {winding.name: energy(index, index) for index, winding in enumerate(found)}
    pairs = {(found[a].name, found[b].name): energy(a, b)
             for a in range(len(found)) for b in range(a + 1, len(found))}
    return selfs, pairs


@pytest.mark.parametrize("along, across", [(6, 4), (40, 3)])
def test_kernel_is_centred_on_the_element_itself(along, across):
    # (40, 3) reaches past the near radius of 36 pitches, where the filament formula takes over and rounds
    # at a few parts in 1e12
    kernel = layoutsum._kernel(along, across, 1 * UM)
    assert kernel.shape == (2 * along + 1, 2 * across + 1)
    assert np.unravel_index(np.argmax(kernel), kernel.shape) == (along, across)
    np.testing.assert_allclose(kernel, kernel[::-1, :], rtol=1e-9, atol=0)
    np.testing.assert_allclose(kernel, kernel[:, ::-1], rtol=1e-9, atol=0)


def test_kernel_sum_equals_the_direct_sum_on_bars(tmp_path):
    gds = draw(tmp_path / "pair.gds", [bar(), bar(x=20.0)])
    selfs, pairs = layoutsum.inductances(gds, "bars", pitch=2 * UM)
    direct_selfs, direct_pairs = direct_sums(gds, "bars", pitch=2 * UM)
    assert selfs == pytest.approx(direct_selfs, rel=1e-9, abs=0)
    assert {key: mutual for key, (mutual, _) in pairs.items()} == pytest.approx(direct_pairs, rel=1e-9, abs=0)


def test_kernel_sum_equals_the_direct_sum_on_a_hairpin(tmp_path):
    # both arms carry current along y and the closing bar along x, so both kernels are held
    hairpin(length="60u", span="20u", width="4u").gds(tmp_path / "hp.gds")
    selfs, _ = layoutsum.inductances(tmp_path / "hp.gds", "hp", pitch=1 * UM)
    direct, _ = direct_sums(tmp_path / "hp.gds", "hp", pitch=1 * UM)
    assert selfs == pytest.approx(direct, rel=1e-9, abs=0)


# HAIRPINS
def test_hairpin_against_model(tmp_path):
    (point,) = layoutsum.measure(hairpin(), tmp_path)
    assert abs(point.difference) < 10


def test_reversed_winding_flips_k(tmp_path):
    same = layoutsum.measure(hairpin(name="same", pair=True), tmp_path)
    flipped = layoutsum.measure(hairpin(name="flipped", pair=True, reversed=(False, True)), tmp_path)
    assert same[0].k_gds < 0 < flipped[0].k_gds
    assert math.copysign(1, same[0].k_table) == math.copysign(1, same[0].k_gds)
    assert math.copysign(1, flipped[0].k_table) == math.copysign(1, flipped[0].k_gds)


def test_windings_are_named_by_their_records(tmp_path):
    primitive = hairpin(name="pair", pair=True, reversed=(True, False))
    primitive.gds(tmp_path / "pair.gds")
    selfs, pairs = layoutsum.inductances(tmp_path / "pair.gds", "pair", records=primitive.windings())
    assert set(selfs) == {"XL1", "XL2"}
    assert set(pairs) == {("XL1", "XL2")}


def test_record_not_on_any_pin_is_refused(tmp_path):
    primitive = hairpin()
    primitive.gds(tmp_path / "hp.gds")
    records = primitive.windings()
    records[0]["path"] = records[0]["path"][::-1]
    with pytest.raises(LayoutSumError, match="0 records start on its LA pin"):
        layoutsum.inductances(tmp_path / "hp.gds", "hp", records=records)


# PITCH
@pytest.mark.parametrize("pitch_um", [0.25, 1.0, 3.0, 5.0])
def test_filaments_beyond_the_near_radius_match_the_bars(pitch_um):
    pitch = pitch_um * UM
    beyond = math.floor(layoutsum._near_pitches(pitch)) + 1
    offsets = [(beyond, 0), (0, beyond), (beyond, beyond), (-beyond, 3)]
    for along, across in offsets:
        far = inductance.parallel_filaments(0.0, pitch, along * pitch, (along + 1) * pitch, abs(across) * pitch)
        half = pitch / 2
        exact = inductance.bars_mutual((-half, 0, 0, half, 3 * UM, pitch),
                                       (across * pitch - half, 0, along * pitch, across * pitch + half, 3 * UM,
                                        (along + 1) * pitch))
        assert far == pytest.approx(exact, rel=0.0012, abs=0)


def test_default_pitch_puts_every_edge_on_the_grid(tmp_path):
    hairpin().gds(tmp_path / "hp.gds")
    (winding,) = layoutsum.windings(tmp_path / "hp.gds", "hp")
    left, bottom, right, top = winding.region
    pitch_um = winding.grid.pitch_m / UM
    assert pitch_um == pytest.approx(1.0)
    # two arms of 200 um and the 78 by 8 um closing bar inside the region
    assert winding.pixels.sum() * pitch_um ** 2 == pytest.approx(2 * 8 * 192 + 78 * 8)


def pixel_and_drawn_area(tmp_path, pitch=None):
    """Pixel area and drawn TopMetal2 area inside the IND region of the catalog octagon, in um2."""
    cell = CoupledInductor(name="oct", shape="octagon", diameter="100u", width="8u")
    gds = tmp_path / "oct.gds"
    cell.gds(str(gds))
    (winding,) = layoutsum.windings(gds, "oct", pitch)
    layout, top = drawing.read_cell(gds, "oct")
    metal = db.Region(top.begin_shapes_rec(drawing.layer(layout, "TopMetal2"))).merged()
    inside = metal & db.Region(top.begin_shapes_rec(drawing.layer(layout, "IND")))
    pitch_um = winding.grid.pitch * layout.dbu
    return winding.pixels.sum() * pitch_um ** 2, inside.area() * layout.dbu ** 2


@pytest.mark.xfail(strict=True, reason="at the default 1 um pitch the half-covered rule adds 3.1 % of area on "
                                       "the octagon's 45-degree runs, because every row of a diagonal edge has the "
                                       "same offset to the grid; L moves by under 0.4 % from 1 um to 0.25 um")
def test_pixels_hold_the_drawn_area_of_an_octagon(tmp_path):
    pixels, drawn = pixel_and_drawn_area(tmp_path)
    assert pixels == pytest.approx(drawn, rel=0.01)


def test_fine_pixels_hold_the_drawn_area_of_an_octagon(tmp_path):
    # a pixel counts when more than half of it is metal, so at a quarter micron the diagonals stay close
    pixels, drawn = pixel_and_drawn_area(tmp_path, 0.25e-6)
    assert pixels == pytest.approx(drawn, rel=0.01)


def test_pixel_cap_just_past_fails(tmp_path):
    path = draw(tmp_path / "bar.gds", [bar()])
    grid = layoutsum.windings(path, "bars")[0].grid
    count = grid.nx * grid.ny
    assert layoutsum.windings(path, "bars", max_pixels=count)
    with pytest.raises(LayoutSumError, match=f"{count} pixels at a pitch of 1 um exceed the cap of {count - 1}"):
        layoutsum.windings(path, "bars", max_pixels=count - 1)


def test_halving_the_pitch_moves_l_by_little(tmp_path):
    # 1 um to 0.5 um moves the hairpin by 0.014 %
    hairpin().gds(tmp_path / "hp.gds")
    coarse, _ = layoutsum.inductances(tmp_path / "hp.gds", "hp", pitch=1 * UM)
    fine, _ = layoutsum.inductances(tmp_path / "hp.gds", "hp", pitch=0.5 * UM)
    assert fine["L1"] == pytest.approx(coarse["L1"], rel=0.001, abs=0)


@pytest.mark.parametrize("pitch", [0, -1e-6, float("nan"), "1u", True, 1e-12])
def test_garbled_pitch_is_refused(tmp_path, pitch):
    path = draw(tmp_path / "bar.gds", [bar()])
    with pytest.raises(LayoutSumError, match="pitch = "):
        layoutsum.windings(path, "bars", pitch=pitch)


# REFUSALS
def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(LayoutSumError, match="does not exist"):
        layoutsum.inductances(tmp_path / "none.gds", "bars")


def test_garbled_gds_is_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(LayoutSumError, match="is not a readable layout"):
        layoutsum.inductances(path, "bars")


def test_missing_cell_is_refused(tmp_path):
    path = draw(tmp_path / "bar.gds", [bar()])
    with pytest.raises(LayoutSumError, match="has no cell other"):
        layoutsum.inductances(path, "other")


def test_cell_without_ind_region_is_refused(tmp_path):
    winding = bar() | {"region": None}
    with pytest.raises(LayoutSumError, match="cell bars has no IND region"):
        layoutsum.inductances(draw(tmp_path / "bar.gds", [winding]), "bars")


def test_region_without_metal_is_refused(tmp_path):
    winding = bar() | {"metal": []}
    with pytest.raises(LayoutSumError, match=r"IND region 1 at \(-1, 0\) um holds no TopMetal2"):
        layoutsum.inductances(draw(tmp_path / "bar.gds", [winding]), "bars")


@pytest.mark.parametrize("label", ["LA", "LB"])
def test_missing_text_is_refused(tmp_path, label):
    winding = bar()
    winding["texts"] = [text for text in winding["texts"] if text[0] != label]
    with pytest.raises(LayoutSumError, match=f"has no {label} text on IND.text"):
        layoutsum.inductances(draw(tmp_path / "bar.gds", [winding]), "bars")


@pytest.mark.parametrize("label, y", [("LA", 0.5), ("LB", 99.5)])
def test_repeated_text_is_refused(tmp_path, label, y):
    winding = bar()
    winding["texts"].append((label, 2.0, y))
    with pytest.raises(LayoutSumError, match=f"has 2 {label} texts on IND.text"):
        layoutsum.inductances(draw(tmp_path / "bar.gds", [winding]), "bars")


@pytest.mark.parametrize("label", ["LA", "LB"])
def test_text_off_its_pin_is_refused(tmp_path, label):
    winding = bar()
    winding["texts"] = [(text, x, 50.0 if text == label else y) for text, x, y in winding["texts"]]
    with pytest.raises(LayoutSumError, match=f"its {label} text is on no IND.pin shape"):
        layoutsum.inductances(draw(tmp_path / "bar.gds", [winding]), "bars")


@pytest.mark.parametrize("label, pin", [("LA", (2.0, 0.0, 6.0, 1.0)), ("LB", (2.0, 99.0, 6.0, 100.0))])
def test_repeated_pin_is_refused(tmp_path, label, pin):
    winding = bar()
    winding["pins"].append(pin)
    with pytest.raises(LayoutSumError, match=f"has 2 IND.pin shapes under its {label} text"):
        layoutsum.inductances(draw(tmp_path / "bar.gds", [winding]), "bars")


def test_one_pin_for_both_texts_is_refused(tmp_path):
    winding = bar(length=20.0)
    winding["pins"] = [(0.0, 0.0, 8.0, 20.0)]
    with pytest.raises(LayoutSumError, match="LA and LB are on one IND.pin shape"):
        layoutsum.inductances(draw(tmp_path / "bar.gds", [winding]), "bars")


def test_pin_without_metal_at_the_edge_is_refused(tmp_path):
    winding = bar() | {"metal": [(0.0, 2.0, 8.0, 104.0)]}
    with pytest.raises(LayoutSumError, match="no TopMetal2 pixel at its edge under the LA pin"):
        layoutsum.inductances(draw(tmp_path / "bar.gds", [winding]), "bars")


def test_broken_metal_is_refused(tmp_path):
    winding = bar() | {"metal": [(0.0, -4.0, 8.0, 40.0), (0.0, 60.0, 8.0, 104.0)]}
    with pytest.raises(LayoutSumError, match="does not connect LA to LB at a pitch of 1 um"):
        layoutsum.inductances(draw(tmp_path / "bar.gds", [winding]), "bars")


# WORST POINT
def point(name, model, gds):
    return Point("cell", name, "hairpin", model, gds)


def test_worst_of_unequal_points_in_both_orders():
    low, high = point("low", 100.0, 98.0), point("high", 100.0, 105.0)
    assert layoutsum.worst([low, high]) is high
    assert layoutsum.worst([high, low]) is high


def test_worst_compares_magnitudes():
    negative, positive = point("negative", 100.0, 94.0), point("positive", 100.0, 105.0)
    assert layoutsum.worst([negative, positive]) is negative
    assert layoutsum.worst([positive, negative]) is negative


def test_worst_of_a_tie_is_the_first():
    first, second = point("first", 100.0, 103.0), point("second", 100.0, 97.0)
    assert layoutsum.worst([first, second]) is first
    assert layoutsum.worst([second, first]) is second


def test_worst_refuses_no_points():
    with pytest.raises(LayoutSumError, match="no sweep points"):
        layoutsum.worst([])


@pytest.mark.parametrize("garbled", [point("nan", 100.0, float("nan")), point("zero", 0.0, 1.0),
                                     point("none", None, 1.0), "a point"])
def test_worst_refuses_a_garbled_point(garbled):
    with pytest.raises(LayoutSumError):
        layoutsum.worst([point("good", 100.0, 101.0), garbled])


# SWEEP
CELLS = layoutsum.sweep_cells()


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    return layoutsum.sweep(tmp_path_factory.mktemp("sweep"))


def test_sweep_covers_every_shape_and_pairs():
    assert len(CELLS) >= 12
    assert {cell.shape for cell in CELLS} == {"octagon", "hairpin", "serpentine"}
    assert len({(cell.shape, cell.width, cell.diameter, cell.length, cell.span) for cell in CELLS}) >= 10
    assert len({cell.gap for cell in CELLS if cell.pair}) >= 3


@pytest.mark.parametrize("name", [cell.name for cell in CELLS])
def test_sweep_point_within_ten_percent(swept, name):
    points = [each for each in swept if each.cell == name]
    assert points
    for each in points:
        assert abs(each.difference) < 10, f"{name} {each.instance}: {each.difference:+.2f} %"
        if each.shape == "octagon":
            assert each.wheeler > 0 and each.current_sheet > 0
        if each.k_table is not None:
            assert each.k_gds == pytest.approx(each.k_table, rel=0.1)


def test_sweep_table_and_worst(swept):
    text = layoutsum.markdown(swept)
    assert len(text.splitlines()) == len(swept) + 2
    last = layoutsum.worst(swept)
    assert all(abs(each.difference) <= abs(last.difference) for each in swept)
