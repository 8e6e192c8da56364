import json
import py_compile
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from roblen import cli, kit
from roblen.catalog import block, pair_of_sections

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "ring_dropped.patch"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """dlc6 and dlc6_two drawn once, as cell name -> (GDS, windings file)."""
    folder = tmp_path_factory.mktemp("layoutcheck")
    line = block()
    found = {}
    for cell in (line, pair_of_sections(line)):
        gds, windings = folder / f"{cell.name}.gds", folder / f"{cell.name}.json"
        cell.gds(gds)
        windings.write_text(json.dumps(cell.windings()))
        found[cell.name] = (gds, windings)
    return found


def run_check(capsys, gds, cell, windings):
    code = cli.main(["check", "--gds", str(gds), "--cell", cell, "--windings", str(windings)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err.splitlines()


def flattened(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def layer_region(layout, top, name):
    return db.Region(top.shapes(layout.layer(*kit.LAYERS[name])))


def cut(layout, top, name, box):
    shapes = top.shapes(layout.layer(*kit.LAYERS[name]))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


def ind_region(layout, top, record):
    left, bottom, right, top_um = record["cut"]
    centre = db.Point(round((left + right) / 2 / layout.dbu), round((bottom + top_um) / 2 / layout.dbu))
    return next(polygon for polygon in layer_region(layout, top, "IND").merged().each()
                if polygon.inside(centre))


def second_pair_ring(layout, top):
    """Outer box of the guard ring around section 2's device pair, which straddles the axis."""
    activ = layer_region(layout, top, "Activ").merged()
    rings = [polygon.bbox() for polygon in activ.each()
             if polygon.holes() == 1 and polygon.bbox().bottom < 0 < polygon.bbox().top]
    return max(rings, key=lambda box: box.left)


def fault_text():
    config = tomllib.loads((ROOT / "signoff" / "dlc6.toml").read_text())
    return next(fault["says"] for fault in config["fault"] if fault["name"] == "ring_dropped")


# DRAWN BLOCK

@pytest.mark.parametrize("cell, sections", [("dlc6", 6), ("dlc6_two", 2)])
def test_drawn_block_passes(drawn, capsys, cell, sections):
    gds, windings = drawn[cell]
    code, out, _ = run_check(capsys, gds, cell, windings)
    assert code == 0, out
    assert len(out) == 2 * sections
    assert all(": pass, " in line for line in out)
    assert out[0].startswith(f"{cell} section 1 P: pass, 1 pair and 1 rppd in closed rings")
    assert "line winding shield 92 strips at 2 um" in out[0]


# RINGS

@pytest.mark.parametrize("layer, says", [("Activ", None), ("pSD", "broken on pSD"), ("Metal1", "broken on Metal1")])
def test_ring_broken_by_one_shape_fails(drawn, capsys, tmp_path, layer, says):
    gds, windings = drawn["dlc6_two"]
    layout, top = flattened(gds, "dlc6_two")
    ring = second_pair_ring(layout, top)
    middle = ring.center().x
    cut(layout, top, layer, db.Box(middle - 500, ring.top - 600, middle + 500, ring.top + 100))
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))

    code, out, _ = run_check(capsys, broken, "dlc6_two", windings)
    assert code == 1
    assert all(": pass, " in line for line in out if " section 1 " in line)
    failed = [line for line in out if ": FAIL, " in line]
    assert [line.split(":")[0] for line in failed] == ["dlc6_two section 2 P", "dlc6_two section 2 N"]
    assert all((says or fault_text()) in line for line in failed)


def test_rppd_without_its_ring_fails(drawn, capsys, tmp_path):
    gds, windings = drawn["dlc6_two"]
    layout, top = flattened(gds, "dlc6_two")
    activ = layer_region(layout, top, "Activ").merged()
    ring = min((polygon.bbox() for polygon in activ.each()
                if polygon.holes() == 1 and polygon.bbox().bottom > 0), key=lambda box: box.left)
    middle = ring.center().y
    cut(layout, top, "Activ", db.Box(ring.left - 100, middle - 500, ring.left + 600, middle + 500))
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))

    code, out, _ = run_check(capsys, broken, "dlc6_two", windings)
    assert code == 1
    assert [line.split(":")[0] for line in out if ": FAIL, " in line] == ["dlc6_two section 1 P"]
    assert "rppd at x = " in out[0] and fault_text() in out[0]


# SHIELD

def test_one_shield_strip_removed_fails(drawn, capsys, tmp_path):
    gds, windings = drawn["dlc6_two"]
    records = json.loads(windings.read_text())
    drain = next(record for record in records
                 if (record["section"], record["side"], record["role"]) == (1, "N", "drain"))
    layout, top = flattened(gds, "dlc6_two")
    region = ind_region(layout, top, drain)
    strips = sorted((piece.bbox() for piece in (layer_region(layout, top, "Metal1").merged()
                                                 & db.Region(region)).each()), key=lambda box: box.bottom)
    strip = strips[len(strips) // 2]
    cut(layout, top, "Metal1", db.Box(region.bbox().left, strip.bottom, region.bbox().right, strip.top))
    damaged = tmp_path / "damaged.gds"
    layout.write(str(damaged))

    code, out, _ = run_check(capsys, damaged, "dlc6_two", windings)
    assert code == 1
    failed = [line for line in out if ": FAIL, " in line]
    assert len(failed) == 1
    assert failed[0].startswith("dlc6_two section 1 N: FAIL, shield under the drain winding has a gap of 3 um")


def test_shield_without_tap_fails(drawn, capsys, tmp_path):
    gds, windings = drawn["dlc6_two"]
    layout, top = flattened(gds, "dlc6_two")
    taps = layer_region(layout, top, "Cont") & layer_region(layout, top, "Activ") & layer_region(layout, top, "pSD")
    shields = layer_region(layout, top, "Metal1").merged().interacting(layer_region(layout, top, "IND"))
    for box in (tap.bbox() for tap in taps.interacting(shields).each()):
        cut(layout, top, "Cont", box)
    loose = tmp_path / "loose.gds"
    layout.write(str(loose))

    code, out, _ = run_check(capsys, loose, "dlc6_two", windings)
    assert code == 1
    assert all("Metal1 under the line winding is not joined to a substrate tap" in line for line in out)


# SECTIONS AND INPUTS

def test_section_that_cannot_be_found_fails(drawn, capsys, tmp_path):
    gds, windings = drawn["dlc6_two"]
    records = json.loads(windings.read_text())
    first, second = (next(record for record in records if record["section"] == section and record["role"] == "line")
                     for section in (1, 2))
    pitch = second["cut"][0] - first["cut"][0]
    for record in [record for record in records if record["section"] == 2]:
        ghost = json.loads(json.dumps(record))
        ghost["section"] = 7
        ghost["cut"] = [value + 5 * pitch if index % 2 == 0 else value for index, value in enumerate(ghost["cut"])]
        ghost["path"] = [[x + 5 * pitch, y] for x, y in ghost["path"]]
        records.append(ghost)
    named = tmp_path / "named.json"
    named.write_text(json.dumps(records))

    code, out, _ = run_check(capsys, gds, "dlc6_two", named)
    assert code == 1
    assert len(out) == 6
    assert all(": pass, " in line for line in out[:4])
    for line in out[4:]:
        assert ": FAIL, no compensation pair found; no rppd termination found; line winding not found" in line


def test_windings_that_share_a_region_fail(drawn, capsys, tmp_path):
    gds, windings = drawn["dlc6_two"]
    records = json.loads(windings.read_text())
    ghost = dict(next(record for record in records if record["section"] == 2), section=3)
    named = tmp_path / "named.json"
    named.write_text(json.dumps(records + [ghost]))

    code, out, _ = run_check(capsys, gds, "dlc6_two", named)
    assert code == 1
    assert any("shares its IND region with section" in line for line in out)


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 4])
def test_unreadable_gds_fails(drawn, capsys, tmp_path, content):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(content)
    code, out, err = run_check(capsys, bad, "dlc6_two", drawn["dlc6_two"][1])
    assert code != 0
    assert out == []
    assert len(err) == 1 and str(bad) in err[0]


def test_missing_gds_and_cell_fail(drawn, capsys, tmp_path):
    gds, windings = drawn["dlc6_two"]
    code, out, err = run_check(capsys, tmp_path / "absent.gds", "dlc6_two", windings)
    assert code != 0 and out == [] and err == [f"roblen check: GDS {tmp_path / 'absent.gds'} does not exist"]
    code, out, err = run_check(capsys, gds, "dlc7", windings)
    assert code != 0 and out == [] and err == [f"roblen check: GDS {gds} holds no cell dlc7"]


@pytest.mark.parametrize("content", [
    "{not json",
    "{}",
    "[]",
    "[1]",
    json.dumps([{"section": 1, "side": "P", "role": "line", "cut": [0, 0, 1, 1]}]),
    json.dumps([{"section": 1, "side": "Q", "role": "line", "cut": [0, 0, 1, 1], "path": [[0, 0], [1, 1]]}]),
    json.dumps([{"section": 0, "side": "P", "role": "line", "cut": [0, 0, 1, 1], "path": [[0, 0], [1, 1]]}]),
    json.dumps([{"section": 1, "side": "P", "role": "line", "cut": [1, 0, 0, 1], "path": [[0, 0], [1, 1]]}]),
    json.dumps([{"section": 1, "side": "P", "role": "line", "cut": [0, 0, 1, 1], "path": [[0, "y"], [1, 1]]}]),
])
def test_garbled_windings_fail(drawn, capsys, tmp_path, content):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(content)
    code, out, err = run_check(capsys, drawn["dlc6_two"][0], "dlc6_two", garbled)
    assert code != 0
    assert out == []
    assert len(err) == 1 and str(garbled) in err[0]


def test_missing_windings_fail(drawn, capsys, tmp_path):
    code, out, err = run_check(capsys, drawn["dlc6_two"][0], "dlc6_two", tmp_path / "absent.json")
    assert code != 0 and out == [] and len(err) == 1 and "absent.json" in err[0]


# FAULT

def test_ring_dropped_patch_applies(tmp_path):
    lines = PATCH.read_text().splitlines()
    assert lines[0].startswith("# Deliberate test bug")
    shutil.copytree(ROOT / "roblen", tmp_path / "roblen", ignore=shutil.ignore_patterns("__pycache__"))
    with PATCH.open() as stream:
        applied = subprocess.run(["patch", "-p1", "--forward", "--batch"], stdin=stream, cwd=tmp_path,
                                 capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    patched = tmp_path / "roblen" / "cells" / "line.py"
    py_compile.compile(str(patched), doraise=True)
    assert "_drop_pair_ring" in patched.read_text()
