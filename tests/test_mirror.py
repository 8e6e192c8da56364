import re
from pathlib import Path

import klayout.db as db
import pytest

import roblen
from roblen import CellError, Mirror, catalog, kit, units
from roblen import layout as drawing

ROOT = Path(__file__).resolve().parents[1]


# GATES FROM THE DRAWN GDS

def drawn_gates(path, name):
    """Every gate of a GDS cell as (x centre in um, gate net, nets either side), by the drawn connectivity.

    Gates are GatPoly over Activ. Nets are named by the Metal1 and Metal2 labels, through Cont, Via1 and
    the diffusion left and right of each gate, so a dummy has VSS on both sides.
    """
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(key):
        return extractor.make_layer(layout.layer(*kit.LAYERS[key]), key)

    activ, poly, contact = layer("Activ"), layer("GatPoly"), layer("Cont")
    metal1, via1, metal2 = layer("Metal1"), layer("Via1"), layer("Metal2")
    diffusion = activ - poly
    extractor.register(diffusion, "diffusion")
    for conductor in (diffusion, poly, metal1, metal2):
        extractor.connect(conductor)
    for lower, cut, upper in ((diffusion, contact, metal1), (poly, contact, metal1), (metal1, via1, metal2)):
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)
    for metal, text in ((metal1, "Metal1.text"), (metal2, "Metal2.text")):
        extractor.connect(metal, extractor.make_text_layer(layout.layer(*kit.LAYERS[text]), text))
    extractor.extract_netlist()

    def net_name(region, point):
        net = extractor.probe_net(region, point)
        return net.name if net is not None else None

    gates = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["GatPoly"]))) \
        & db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"])))
    found = []
    for polygon in gates.merged().each():
        box = polygon.bbox()
        middle = box.center().y
        sides = (net_name(diffusion, db.Point(box.left - 20, middle)),
                 net_name(diffusion, db.Point(box.right + 20, middle)))
        found.append((box.center().x * layout.dbu, net_name(poly, box.center()), sides))
    return sorted(found)


def centroids(gates, drains):
    """Mean x of the gates of each device, a device being known by its drain net on one side of the gate."""
    positions = {drain: [] for drain in drains}
    for x, _, sides in gates:
        owners = [drain for drain in drains if drain in sides]
        if owners:
            assert len(owners) == 1, f"gate at {x:.3f} um touches {owners}"
            positions[owners[0]].append(x)
    return {drain: sum(xs) / len(xs) for drain, xs in positions.items()}


def spread(values):
    return max(values) - min(values)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Mirrors written as GDS once each, since their PCells take seconds."""
    folder = tmp_path_factory.mktemp("mirrors")
    cache = {}

    def draw(**fields):
        mirror = Mirror(**fields)
        if mirror.name not in cache:
            path = folder / f"{mirror.name}.gds"
            mirror.gds(path)
            cache[mirror.name] = (mirror, path, drawn_gates(path, mirror.name))
        return cache[mirror.name]

    return draw


def typical(drawn):
    return drawn(name="mirror", w="2u", fingers=2, ratios=(5,))


def region(cell, name):
    index = drawing.layer(cell.layout(), name)
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(cell, name):
    index = drawing.layer(cell.layout(), name)
    return {shape.text_string: shape.text_pos for shape in cell.shapes(index).each() if shape.is_text()}


# FIELDS

def test_typical_fields():
    mirror = Mirror()
    assert (mirror.name, mirror.fingers, mirror.ratios, mirror.dummies) == ("mirror", 2, (5,), 2)
    assert mirror.w == pytest.approx(2e-6) and mirror.l == pytest.approx(0.13e-6)
    assert mirror.finger_width == pytest.approx(1e-6)
    assert mirror.common_centroid is False
    assert mirror.finger_counts() == {"REF": 2, "OUT1": 10}


def test_ratios_given_as_a_list_become_a_tuple():
    assert Mirror(ratios=[2, 3.0]).ratios == (2, 3)
    assert hash(Mirror(ratios=[2, 3])) == hash(Mirror(ratios=(2, 3)))


def test_limits_are_accepted():
    assert Mirror(w="0.3u", fingers=2).finger_width == pytest.approx(0.15e-6)
    assert Mirror(w="20u", fingers=2).finger_width == pytest.approx(10e-6)
    assert Mirror(fingers=2, ratios=(50,)).finger_counts()["OUT1"] == kit.MAX_NG_NMOS
    assert Mirror(w="100u", fingers=100, ratios=()).fingers == kit.MAX_NG_NMOS
    assert Mirror(ratios=(1,)).ratios == (1,)
    assert Mirror(dummies=1).dummies == 1


@pytest.mark.parametrize("fields, field, message", [
    ({"ratios": (0,)}, "ratios", r"ratios = \(0,\): OUT1 has 0, and a ratio is at least 1"),
    ({"ratios": (5, -1)}, "ratios", r"OUT2 has -1"),
    ({"ratios": (2.5,)}, "ratios", r"ratios = \(2\.5,\): OUT1 has 2\.5, not a whole number"),
    ({"ratios": ("2",)}, "ratios", r"OUT1 has '2', not a whole number"),
    ({"ratios": (True,)}, "ratios", r"OUT1 has True"),
    ({"ratios": (51,)}, "ratios", r"OUT1 has 51 x 2 fingers, above the kit's maximum of 100"),
    ({"fingers": 1, "w": "1u", "ratios": (101,)}, "ratios", r"101 x 1 fingers"),
    ({"fingers": 101, "w": "101u"}, "fingers", r"fingers = 101: must be at least 1 and at most 100"),
    ({"fingers": 0}, "fingers", r"fingers = 0"),
    ({"fingers": "two"}, "fingers", r"fingers = 'two'"),
    ({"dummies": 0}, "dummies", r"dummies = 0"),
    ({"w": "0.29u"}, "w", r"w = '0\.29u'.*145nm per finger.*minimum"),
    ({"w": "20.01u"}, "w", r"w = '20\.01u'.*per finger.*maximum"),
    ({"w": "3.335u", "fingers": 3}, "w", r"w = '3\.335u'.*not a multiple"),
    ({"w": "two"}, "w", r"w = 'two'"),
    ({"w": ""}, "w", r"w = ''"),
    ({"w": "2uF"}, "w", r"w = '2uF'.*unit F"),
    ({"l": "0.125u"}, "l", r"l = '0\.125u'.*minimum"),
    ({"l": "10.005u"}, "l", r"l = '10\.005u'.*maximum"),
    ({"l": None}, "l", r"l = None"),
])
def test_refused_values_name_their_field(fields, field, message):
    with pytest.raises(units.UnitError, match=message) as refused:
        Mirror(**fields)
    assert refused.value.fields == (field,)


@pytest.mark.parametrize("fields, field, message", [
    ({"name": "my mirror"}, None, r"name = 'my mirror'"),
    ({"name": ""}, None, r"name = ''"),
    ({"ratios": 5}, "ratios", r"ratios = 5: a tuple of whole numbers"),
    ({"ratios": "55"}, "ratios", r"ratios = '55': a tuple"),
    ({"ratios": None}, "ratios", r"ratios = None"),
    ({"common_centroid": "yes"}, "common_centroid", r"common_centroid = 'yes': True or False"),
    ({"common_centroid": 1}, "common_centroid", r"common_centroid = 1"),
])
def test_refused_shapes_name_their_field(fields, field, message):
    with pytest.raises(CellError, match=message) as refused:
        Mirror(**fields)
    if field:
        assert field in refused.value.fields


# CENTROID RULE

@pytest.mark.parametrize("fingers, ratios", [(1, (1,)), (1, (3,)), (1, (2, 3)), (3, (2, 1)), (5, (1, 1))])
def test_common_centroid_refuses_two_odd_devices(fingers, ratios):
    with pytest.raises(CellError, match=r"odd finger count.*at most one") as refused:
        Mirror(w=f"{fingers}u", fingers=fingers, ratios=ratios, common_centroid=True)
    assert set(refused.value.fields) == {"fingers", "ratios", "common_centroid"}
    # the same devices in groups are fine
    Mirror(w=f"{fingers}u", fingers=fingers, ratios=ratios)


@pytest.mark.parametrize("fingers, ratios", [
    (1, ()), (1, (2,)), (1, (2, 4)), (3, (2,)), (2, (5,)), (2, (2, 2)), (2, (1, 3)), (4, (1, 1, 1)), (2, ()),
])
def test_common_centroid_order_is_a_mirror_image(fingers, ratios):
    mirror = Mirror(w=f"{fingers}u", fingers=fingers, ratios=ratios, common_centroid=True)
    order = mirror.sequence()
    assert order == order[::-1]
    assert {device: order.count(device) for device in mirror.finger_counts()} == mirror.finger_counts()


def test_plain_order_groups_each_device():
    assert Mirror(ratios=(2, 1)).sequence() == ["REF"] * 2 + ["OUT1"] * 4 + ["OUT2"] * 2
    kinds = [kind for kind, _, _ in Mirror(ratios=(2, 1)).runs()]
    assert kinds == ["dummy", "REF", "OUT1", "OUT2", "dummy"]


def test_common_centroid_prefers_whole_pairs():
    # one device with an odd number of pairs takes the centre, so no diffusion break is needed
    mirror = Mirror(fingers=2, ratios=(2, 2), common_centroid=True)
    assert [(kind, count) for kind, _, count in mirror.runs()][1:-1] == [
        ("OUT1", 2), ("OUT2", 2), ("REF", 2), ("OUT2", 2), ("OUT1", 2)]
    assert all(first % 2 == 0 for kind, first, _ in mirror.runs() if kind != "dummy")


# SCHEMATIC

@pytest.mark.parametrize("ratios, ports, devices", [
    ((), ("REF", "VSS"), ["XMR REF REF VSS VSS sg13_lv_nmos w=2u l=130n ng=2 m=1"]),
    ((5,), ("REF", "OUT1", "VSS"), ["XMR REF REF VSS VSS sg13_lv_nmos w=2u l=130n ng=2 m=1",
                                    "XMO1 OUT1 REF VSS VSS sg13_lv_nmos w=10u l=130n ng=10 m=1"]),
    ((2, 2), ("REF", "OUT1", "OUT2", "VSS"), ["XMR REF REF VSS VSS sg13_lv_nmos w=2u l=130n ng=2 m=1",
                                              "XMO1 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=130n ng=4 m=1",
                                              "XMO2 OUT2 REF VSS VSS sg13_lv_nmos w=4u l=130n ng=4 m=1"]),
])
def test_spice_lines_and_ports(ratios, ports, devices):
    mirror = Mirror(name="mirror", ratios=ratios)
    assert mirror.ports == ports
    lines = mirror.spice().splitlines()
    assert lines[0] == "* generated by roblen build (roblen.cells.mirror.Mirror); do not edit"
    assert lines[1] == f".subckt mirror {' '.join(ports)}"
    assert lines[2:-1] == devices
    assert lines[-1] == ".ends mirror"


def test_spice_lines_on_a_block_s_nets():
    mirror = Mirror(w="1.5u", l="0.5u", fingers=3, ratios=(4,), common_centroid=True)
    assert mirror.spice_lines("B_", {"REF": "vg", "OUT1": "tail", "VSS": "gnd"}) == [
        "XMB_R vg vg gnd gnd sg13_lv_nmos w=1.5u l=500n ng=3 m=1",
        "XMB_O1 tail vg gnd gnd sg13_lv_nmos w=6u l=500n ng=12 m=1",
    ]


@pytest.mark.parametrize("name", ["mirror", "mirror_cc"])
def test_catalogue_mirrors_match_their_committed_schematics(name):
    assert "Mirror" in roblen.__all__
    mirror = next(cell for cell in catalog.cells() if cell.name == name)
    assert isinstance(mirror, Mirror)
    assert mirror.spice() == (ROOT / "spice" / f"{name}.spice").read_text()


def test_spice_of_a_missing_net_fails():
    with pytest.raises(KeyError, match="OUT1"):
        Mirror().spice_lines("", {"REF": "vg", "VSS": "gnd"})


# LAYOUT

@pytest.mark.parametrize("fields", [
    {"name": "mirror_cc", "w": "2u", "fingers": 2, "ratios": (2, 2), "common_centroid": True},
    {"name": "mirror_cc5", "w": "2u", "fingers": 2, "ratios": (5,), "common_centroid": True},
    {"name": "mirror_odd", "w": "1u", "fingers": 1, "ratios": (2, 4), "common_centroid": True},
])
def test_common_centroid_gates_share_one_centroid(drawn, fields):
    mirror, _, gates = drawn(**fields)
    found = centroids(gates, mirror.ports[:-1])
    assert spread(found.values()) <= 0.005, found


@pytest.mark.parametrize("fields", [
    {"name": "mirror", "w": "2u", "fingers": 2, "ratios": (5,)},
    {"name": "mirror_grouped", "w": "2u", "fingers": 2, "ratios": (2, 2)},
])
def test_grouped_gates_have_their_own_centroids(drawn, fields):
    mirror, _, gates = drawn(**fields)
    found = centroids(gates, mirror.ports[:-1])
    assert spread(found.values()) > 0.5, found


@pytest.mark.parametrize("fields", [
    {"name": "mirror", "w": "2u", "fingers": 2, "ratios": (5,)},
    {"name": "mirror_cc", "w": "2u", "fingers": 2, "ratios": (2, 2), "common_centroid": True},
    {"name": "mirror_odd", "w": "1u", "fingers": 1, "ratios": (2, 4), "common_centroid": True},
    {"name": "mirror_ref", "ratios": ()},
])
def test_every_gate_is_wired_as_the_schematic_says(drawn, fields):
    mirror, _, gates = drawn(**fields)
    active = [(gate, sides) for _, gate, sides in gates if sides != ("VSS", "VSS")]
    dummies = [gate for _, gate, sides in gates if sides == ("VSS", "VSS")]
    assert dummies == ["VSS"] * (2 * mirror.dummies)
    assert all(gate == "REF" for gate, _ in active)
    drains = [next(net for net in sides if net != "VSS") for _, sides in active]
    assert all("VSS" in sides for _, sides in active)
    assert {drain: drains.count(drain) for drain in set(drains)} == mirror.finger_counts()


def test_reference_alone_draws(drawn):
    mirror, path, gates = drawn(name="mirror_ref", ratios=())
    assert len(gates) == mirror.fingers + 2 * mirror.dummies
    pins = {pin.name: pin for pin in mirror.pins(path)}
    assert sorted(pins) == ["REF", "VSS"]
    assert pins["REF"].layer == "Metal2" and pins["VSS"].layer == "Metal1"
    assert re.findall(r"^  PIN (\w+)$", mirror.lef(), re.MULTILINE) == ["REF", "VSS"]


def test_ring_is_closed_around_the_devices(drawn):
    mirror, path, _ = typical(drawn)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(mirror.name)
    ring = region(cell, "Activ") & region(cell, "pSD")
    polygons = list(ring.each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    opening = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
    devices = region(cell, "Activ") - region(cell, "pSD")
    assert not devices.is_empty()
    assert (devices - opening).is_empty()
    assert (region(cell, "GatPoly") - opening).is_empty()


@pytest.mark.parametrize("fields", [
    {"name": "mirror", "w": "2u", "fingers": 2, "ratios": (5,)},
    {"name": "mirror_cc", "w": "2u", "fingers": 2, "ratios": (2, 2), "common_centroid": True},
])
def test_pads_sit_outside_the_ring(drawn, fields):
    mirror, path, _ = drawn(**fields)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(mirror.name)
    labels = texts(cell, "Metal2.text")
    assert set(labels) == set(mirror.ports) - {"VSS"}
    assert "VSS" in texts(cell, "Metal1.text")

    metal2 = region(cell, "Metal2")
    ring = region(cell, "pSD").bbox()
    for name, position in labels.items():
        square = db.Region(db.Box(position.x - 1500, position.y - 1500, position.x + 1500, position.y + 1500))
        assert (square - metal2).is_empty(), f"{name} pad is under 3 x 3 um"
        if name == "REF":
            assert position.y - 1500 > ring.top, "REF pad is not above the ring"
        else:
            assert position.y + 1500 < ring.bottom, f"{name} pad is not below the ring"
    outputs = [labels[name].x for name in mirror.outputs]
    assert outputs == sorted(outputs)

    for metal in kit.METALS[2:]:
        assert region(cell, metal).is_empty()


def test_lef_pins_and_size(drawn):
    mirror, path, _ = typical(drawn)
    text = mirror.lef()
    assert text.startswith("# generated by roblen build")
    assert re.findall(r"^  PIN (\w+)$", text, re.MULTILINE) == list(mirror.ports)
    width, height = (float(value) for value in re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text).groups())
    layout = db.Layout()
    layout.read(str(path))
    left, bottom, right, top = drawing.bbox_um(layout.cell(mirror.name))
    assert width == pytest.approx(right - left, abs=1e-3)
    assert height == pytest.approx(top - bottom, abs=1e-3)


# GDS INPUTS

def test_pins_of_a_missing_gds_fail(tmp_path):
    with pytest.raises(CellError, match="mirror.gds does not exist"):
        Mirror().pins(tmp_path / "mirror.gds")


@pytest.mark.parametrize("content", [b"", b"not a layout", b"\x00\x06\x00\x02\x02"])
def test_pins_of_a_garbled_gds_fail(tmp_path, content):
    path = tmp_path / "mirror.gds"
    path.write_bytes(content)
    with pytest.raises(CellError, match="not a readable layout"):
        Mirror().pins(path)
