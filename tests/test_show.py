import shutil
import struct
import zlib

import klayout.db as db
import klayout.lay as lay
import pytest

from roblen import cli, show


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """guardring alone, which builds in well under a second."""
    out = tmp_path_factory.mktemp("build") / "out"
    assert cli.main(["build", "--out", str(out), "--only", "guardring"]) == 0
    return out


@pytest.fixture
def build_copy(built, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(built, copy)
    return copy


def chunks(png):
    assert png[:8] == show.PNG_SIGNATURE
    found, position = [], 8
    while position < len(png):
        length, = struct.unpack(">I", png[position:position + 4])
        kind = png[position + 4:position + 8]
        data = png[position + 8:position + 8 + length]
        crc, = struct.unpack(">I", png[position + 8 + length:position + 12 + length])
        found.append((kind, data, crc))
        position += 12 + length
    return found


def size(png):
    return struct.unpack(">II", png[16:24])


def refused(capfd, argv, folder):
    """Runs roblen show, expects one error line and nothing written to folder; returns the line."""
    before = sorted(path.name for path in folder.iterdir())
    assert cli.main(["show", *argv]) != 0
    lines = capfd.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("roblen show: "), lines
    assert sorted(path.name for path in folder.iterdir()) == before
    return lines[0]


def write_gds(path, cell, shapes=True):
    layout = db.Layout()
    top = layout.create_cell(cell)
    if shapes:
        top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))


# PICTURE
def test_picture_has_size_colours_and_generator(built, tmp_path, capfd):
    picture = tmp_path / "guardring.png"
    assert cli.main(["show", "guardring", "-o", str(picture), "--build", str(built)]) == 0
    output = capfd.readouterr()
    assert output.err == ""
    assert output.out == f"wrote {picture}, 1200 x 900 pixels\n"
    assert [path.name for path in tmp_path.iterdir()] == ["guardring.png"]

    png = picture.read_bytes()
    assert size(png) == (1200, 900)
    found = chunks(png)
    assert [kind for kind, _, _ in found[:2]] == [b"IHDR", b"tEXt"]
    assert found[1][1] == b"Software\0roblen show guardring"
    assert all(zlib.crc32(kind + data) == crc for kind, data, crc in found)

    # the middle row crosses both sides of the ring
    pixels = lay.PixelBuffer.read_png(str(picture))
    row = {pixels.pixel(x, 450) for x in range(1200)}
    assert len(row) > 1


def test_every_hierarchy_level_is_drawn(build_copy, tmp_path):
    layout = db.Layout()
    top, child, grandchild = (layout.create_cell(name) for name in ("nested", "child", "grandchild"))
    grandchild.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 40000, 30000))
    child.insert(db.CellInstArray(grandchild.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(build_copy / "gds" / "nested.gds"))

    picture = tmp_path / "nested.png"
    assert cli.main(["show", "nested", "-o", str(picture), "--build", str(build_copy),
                     "--width", "400", "--height", "300"]) == 0

    # a cell drawn as a bare frame leaves this patch, away from its name, in the background colour
    pixels = lay.PixelBuffer.read_png(str(picture))
    patch = {pixels.pixel(x, y) for x in range(80, 120) for y in range(60, 90)}
    assert len(patch) > 1


def test_picture_replaces_an_earlier_one(built, tmp_path):
    picture = tmp_path / "guardring.png"
    picture.write_bytes(b"earlier")
    assert cli.main(["show", "guardring", "-o", str(picture), "--build", str(built),
                     "--width", "200", "--height", "100"]) == 0
    assert size(picture.read_bytes()) == (200, 100)


# FORMAT BY SUFFIX
@pytest.mark.parametrize("name", ["guardring.jpg", "guardring.jpeg", "guardring.JPG"])
def test_jpeg_suffix_gives_a_jpeg(built, tmp_path, capfd, name):
    from matplotlib import image

    picture = tmp_path / name
    assert cli.main(["show", "guardring", "-o", str(picture), "--build", str(built),
                     "--width", "400", "--height", "300"]) == 0
    assert capfd.readouterr().err == ""
    assert [path.name for path in tmp_path.iterdir()] == [name]

    data = picture.read_bytes()
    assert data[:3] == b"\xff\xd8\xff" and data[6:11] == b"JFIF\0"
    assert b"\xff\xfe\x00\x17roblen show guardring" in data
    assert image.imread(picture, format="jpeg").shape == (300, 400, 3)


@pytest.mark.parametrize("name", ["guardring.png", "guardring.PNG"])
def test_png_suffix_gives_a_png(built, tmp_path, name):
    picture = tmp_path / name
    assert cli.main(["show", "guardring", "-o", str(picture), "--build", str(built),
                     "--width", "400", "--height", "300"]) == 0
    assert picture.read_bytes()[:8] == show.PNG_SIGNATURE


def test_jpeg_and_png_show_the_same_picture(built, tmp_path):
    from matplotlib import image

    for name in ("same.png", "same.jpg"):
        assert cli.main(["show", "guardring", "-o", str(tmp_path / name), "--build", str(built),
                         "--width", "400", "--height", "300"]) == 0
    png = image.imread(tmp_path / "same.png")[:, :, :3] * 255
    jpeg = image.imread(tmp_path / "same.jpg").astype(float)

    # 0.3 levels of 255 apart on average, against 13 for the PNG and itself upside down
    assert abs(png - jpeg).mean() < 1
    assert abs(png - png[::-1]).mean() > 10


@pytest.mark.parametrize("name", ["guardring.gif", "guardring", "guardring.png.part", "guardring.jpg2"])
def test_other_suffix_is_refused(built, tmp_path, capfd, name):
    earlier = tmp_path / name
    earlier.write_bytes(b"earlier")
    line = refused(capfd, ["guardring", "-o", str(earlier), "--build", str(built)], tmp_path)
    assert line == f"roblen show: output {earlier} must end in .png, .jpg or .jpeg"
    assert earlier.read_bytes() == b"earlier"


def test_other_suffix_is_refused_before_the_build_is_read(tmp_path, capfd):
    line = refused(capfd, ["guardring", "-o", str(tmp_path / "out.gif"), "--build", str(tmp_path / "nobuild")],
                   tmp_path)
    assert "must end in .png, .jpg or .jpeg" in line


def test_failed_jpeg_leaves_no_partial_picture(built, tmp_path, capfd, monkeypatch):
    picture = tmp_path / "guardring.jpg"
    picture.write_bytes(b"earlier")

    def broken(png, path, comment):
        path.write_bytes(b"\xff\xd8\xff partial")
        raise ValueError("encoder failed")

    monkeypatch.setattr(show, "to_jpeg", broken)
    line = refused(capfd, ["guardring", "-o", str(picture), "--build", str(built)], tmp_path)
    assert line == f"roblen show: cannot write {picture}: encoder failed"
    assert picture.read_bytes() == b"earlier"


# SIZE LIMITS
@pytest.mark.parametrize("width, height", [(64, 8000), (8000, 64)])
def test_size_on_the_limits_is_drawn(built, tmp_path, width, height):
    picture = tmp_path / "edge.png"
    assert cli.main(["show", "guardring", "-o", str(picture), "--build", str(built),
                     "--width", str(width), "--height", str(height)]) == 0
    assert size(picture.read_bytes()) == (width, height)


@pytest.mark.parametrize("option, value, words", [
    ("--width", "63", "63 pixels is outside 64 to 8000"),
    ("--width", "8001", "8001 pixels is outside 64 to 8000"),
    ("--height", "63", "63 pixels is outside 64 to 8000"),
    ("--height", "8001", "8001 pixels is outside 64 to 8000"),
    ("--width", "1.5", "'1.5' is not a whole number of pixels"),
    ("--height", "wide", "'wide' is not a whole number of pixels"),
])
def test_size_past_the_limits_is_refused(built, tmp_path, capfd, option, value, words):
    line = refused(capfd, ["guardring", "-o", str(tmp_path / "out.png"), "--build", str(built),
                           option, value], tmp_path)
    assert f"argument {option}: {words}" in line


def test_size_past_the_limits_is_refused_by_the_library(built, tmp_path):
    with pytest.raises(show.ShowError, match="8001 pixels"):
        show.show(built, "guardring", tmp_path / "out.png", 1200, 8001)
    assert list(tmp_path.iterdir()) == []


# BUILD AND CELL
def test_missing_output_option_is_refused(built, tmp_path, capfd):
    line = refused(capfd, ["guardring", "--build", str(built)], tmp_path)
    assert "-o/--out" in line


def test_missing_build_folder_is_refused(tmp_path, capfd):
    line = refused(capfd, ["guardring", "-o", str(tmp_path / "out.png"), "--build", str(tmp_path / "nobuild")],
                   tmp_path)
    assert "build folder" in line and "nobuild does not exist" in line and "`roblen build" in line


def test_missing_gds_is_refused(built, tmp_path, capfd):
    line = refused(capfd, ["diffpair", "-o", str(tmp_path / "out.png"), "--build", str(built)], tmp_path)
    assert "diffpair.gds does not exist" in line and "--only diffpair` makes it" in line


def test_unknown_cell_lists_the_built_cells(built, tmp_path, capfd):
    line = refused(capfd, ["nosuchcell", "-o", str(tmp_path / "out.png"), "--build", str(built)], tmp_path)
    assert "no cell named 'nosuchcell'" in line and line.endswith("which holds guardring")


@pytest.mark.parametrize("garble", ["text", "empty", "truncated"])
def test_garbled_gds_is_refused(build_copy, tmp_path, capfd, garble):
    gds = build_copy / "gds" / "guardring.gds"
    whole = gds.read_bytes()
    gds.write_bytes({"text": b"not a layout\n", "empty": b"", "truncated": whole[:300]}[garble])
    line = refused(capfd, ["guardring", "-o", str(tmp_path / "out.png"), "--build", str(build_copy)], tmp_path)
    assert "guardring.gds is not a readable layout" in line


def test_gds_without_the_cell_is_refused(build_copy, tmp_path, capfd):
    write_gds(build_copy / "gds" / "guardring.gds", "other")
    line = refused(capfd, ["guardring", "-o", str(tmp_path / "out.png"), "--build", str(build_copy)], tmp_path)
    assert "has no cell guardring (cells: other)" in line


def test_empty_cell_is_refused(build_copy, tmp_path, capfd):
    write_gds(build_copy / "gds" / "guardring.gds", "guardring", shapes=False)
    line = refused(capfd, ["guardring", "-o", str(tmp_path / "out.png"), "--build", str(build_copy)], tmp_path)
    assert "cell guardring" in line and "is empty" in line


# KIT
def test_missing_kit_is_refused(built, tmp_path, capfd, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    line = refused(capfd, ["guardring", "-o", str(tmp_path / "out.png"), "--build", str(built)], tmp_path)
    assert "kit 'ihp-sg13g2' is not installed" in line


def test_unset_pdk_root_is_refused(built, tmp_path, capfd, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    line = refused(capfd, ["guardring", "-o", str(tmp_path / "out.png"), "--build", str(built)], tmp_path)
    assert "PDK_ROOT is not set" in line


def test_missing_layer_properties_are_refused(built, tmp_path, capfd, monkeypatch):
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    pictures = tmp_path / "pictures"
    pictures.mkdir()
    line = refused(capfd, ["guardring", "-o", str(pictures / "out.png"), "--build", str(built)], pictures)
    assert "sg13g2.lyp do not exist" in line


# OUTPUT
def test_output_that_is_a_folder_is_refused(built, tmp_path, capfd):
    line = refused(capfd, ["guardring", "-o", str(tmp_path), "--build", str(built)], tmp_path)
    assert "is a folder" in line


def test_output_under_a_file_is_refused(built, tmp_path, capfd):
    (tmp_path / "file.txt").write_text("a file\n")
    line = refused(capfd, ["guardring", "-o", str(tmp_path / "file.txt" / "out.png"), "--build", str(built)],
                   tmp_path)
    assert "file.txt, which is not a folder" in line
    assert (tmp_path / "file.txt").read_text() == "a file\n"


def test_output_in_a_missing_folder_is_refused(built, tmp_path, capfd):
    line = refused(capfd, ["guardring", "-o", str(tmp_path / "nofolder" / "out.png"), "--build", str(built)],
                   tmp_path)
    assert "nofolder does not exist" in line


@pytest.mark.parametrize("failure", ["raises", "no png"])
def test_failed_drawing_leaves_no_partial_picture(built, tmp_path, capfd, monkeypatch, failure):
    picture = tmp_path / "guardring.png"
    picture.write_bytes(b"earlier")

    def broken(gds, cell_index, lyp, path, width, height):
        path.write_bytes(b"\x89PNG partial")
        if failure == "raises":
            raise RuntimeError("drawing failed\nsecond line")

    monkeypatch.setattr(show, "render", broken)
    line = refused(capfd, ["guardring", "-o", str(picture), "--build", str(built)], tmp_path)
    assert line.startswith(f"roblen show: cannot write {picture}: ")
    assert line.endswith("drawing failed" if failure == "raises" else "KLayout wrote no PNG")
    assert picture.read_bytes() == b"earlier"
