import gc
import re
from pathlib import Path

import klayout.db as db
import pytest

import roblen
from roblen import CellError, DiffPair, GuardRing, LcSection

README = Path(__file__).parents[1] / "README.md"


def readme_example():
    blocks = re.findall(r"```python\n(.*?)```", README.read_text(), re.DOTALL)
    assert len(blocks) == 1, "the README holds one Python example"
    return blocks[0]


# FLAT IMPORT
def test_every_cell_of_the_readme_imports_from_the_package():
    table = README.read_text().split("## Cells", 1)[1].split("\n## ", 1)[0]
    classes = {"DiffPair", "CoupledInductor", "GuardRing", "MimArray", "RppdTerm", "LcSection", "Shield"}
    namespace = {}
    exec(f"from roblen import {', '.join(sorted(classes))}", namespace)
    assert all(isinstance(namespace[name], type) for name in classes)
    assert classes <= set(roblen.__all__)
    assert "| lcsection |" in table and "| diffpair |" in table


def test_the_readme_example_runs_as_written(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    namespace = {}
    exec(compile(readme_example(), "README.md", "exec"), namespace)
    gc.collect()

    cell = namespace["cell"]
    shapes = sum(cell.shapes(index).size() for index in cell.layout().layer_indexes())
    assert cell.name == "pair" and shapes > 50

    written = db.Layout()
    written.read(str(tmp_path / "pair.gds"))
    assert [top.name for top in written.top_cells()] == ["pair"]
    assert written.top_cell().dbbox() == cell.dbbox()

    printed = capsys.readouterr().out
    assert ".subckt pair DA GA DB GB VSS" in printed
    assert re.search(r"^GA Metal2 ", printed, re.MULTILINE)


# GDS
def test_cell_without_a_layout_stays_usable():
    cell = GuardRing(width="4u", height="3u").gds()
    gc.collect()
    assert cell.name == "guardring"
    assert cell.dbbox().width() == pytest.approx(5.06)
    assert cell.layout().cell("guardring") is not None


def test_cell_drawn_into_a_layout_is_reused():
    layout = db.Layout()
    ring = GuardRing(width="4u", height="3u")
    assert ring.gds(layout).cell_index() == ring.gds(layout).cell_index()
    assert layout.cells() == 1


def test_gds_writes_a_file(tmp_path):
    path = tmp_path / "ring.gds"
    cell = GuardRing(width="4u", height="3u").gds(str(path))
    written = db.Layout()
    written.read(str(path))
    assert written.top_cell().name == "guardring"
    assert written.top_cell().bbox() == cell.bbox()


@pytest.mark.parametrize("target, words", [
    (5, "file path"),
    ("{tmp}", "not a file"),
    ("{tmp}/nofolder/ring.gds", "not a file"),
    ("{tmp}/afile/ring.gds", "not a file"),
])
def test_gds_refuses_a_target_it_cannot_write(tmp_path, target, words):
    (tmp_path / "afile").write_text("x")
    if isinstance(target, str):
        target = target.format(tmp=tmp_path)
    with pytest.raises(CellError, match=words):
        GuardRing(width="4u", height="3u").gds(target)


# PINS
def test_pins_of_a_pair():
    pins = {pin.name: pin for pin in DiffPair(w="2u", fingers=2).pins()}
    assert sorted(pins) == ["DA", "DB", "GA", "GB", "VSS"]
    assert pins["GA"].layer == "Metal2" and pins["VSS"].layer == "Metal1"
    # the pad and the riser below it are one piece of metal
    assert pins["GA"].width == pytest.approx(3e-6) and pins["GA"].height > 3e-6
    assert pins["GA"].y > 0 > pins["GB"].y


def test_pins_from_a_built_gds(tmp_path):
    ring = GuardRing(width="4u", height="3u")
    ring.gds(str(tmp_path / "guardring.gds"))
    assert ring.pins(tmp_path / "guardring.gds") == ring.pins()


def test_pins_of_a_missing_gds_fail(tmp_path):
    with pytest.raises(CellError, match="guardring.gds does not exist"):
        GuardRing().pins(tmp_path / "guardring.gds")


@pytest.mark.parametrize("content", [b"", b"not a layout at all", b"\x00\x06\x00\x02\x02"])
def test_pins_of_a_garbled_gds_fail(tmp_path, content):
    path = tmp_path / "guardring.gds"
    path.write_bytes(content)
    with pytest.raises(CellError, match="not a readable layout"):
        GuardRing().pins(path)


def test_pins_of_a_gds_without_the_cell_fail(tmp_path):
    GuardRing(name="other").gds(str(tmp_path / "other.gds"))
    with pytest.raises(CellError, match="has no cell guardring"):
        GuardRing().pins(tmp_path / "other.gds")


def test_pins_need_a_label_on_metal_for_every_port(tmp_path):
    layout = db.Layout()
    cell = GuardRing().gds(layout)
    text = layout.layer(8, 25)
    cell.shapes(text).clear()
    layout.write(str(tmp_path / "unlabelled.gds"))
    with pytest.raises(CellError, match="no label on metal for port.s. VSS"):
        GuardRing().pins(tmp_path / "unlabelled.gds")

    cell.shapes(text).insert(db.Text("VSS", db.Trans(db.Point(-50000, -50000))))
    layout.write(str(tmp_path / "offmetal.gds"))
    with pytest.raises(CellError, match="label VSS on Metal1 lies on no metal"):
        GuardRing().pins(tmp_path / "offmetal.gds")


def test_section_pins_match_the_readme(tmp_path):
    section = LcSection()
    table = README.read_text().split("## Ports as drawn", 1)[1].split("\n## ", 1)[0]
    rows = [line.strip("|").split("|") for line in table.splitlines() if re.match(r"^\| [A-Z]+ \| ", line)]
    documented = [(name.strip(), layer.strip(), *(float(value) for value in values))
                  for name, layer, *values in rows]
    drawn = [(pin.name, pin.layer, *(round(value * 1e6, 4) for value in (pin.x, pin.y, pin.width, pin.height)))
             for pin in section.pins()]
    assert documented == drawn
