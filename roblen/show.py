"""roblen show: a PNG or JPEG of a built cell, drawn with the kit's layer properties."""

import argparse
import io
import os
import struct
import sys
import zlib
from pathlib import Path

from . import kit
from . import layout as drawing

SIZE_LIMITS = (64, 8000)  # pixels, each side
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
FORMATS = {".png": "png", ".jpg": "jpeg", ".jpeg": "jpeg"}  # by suffix, in any case
JPEG_QUALITY = 95


class ShowError(RuntimeError):
    """An input is missing or garbled, or the picture cannot be written. The message names the input."""


# INPUTS

def pixels(value):
    if not SIZE_LIMITS[0] <= value <= SIZE_LIMITS[1]:
        raise ShowError(f"{value} pixels is outside {SIZE_LIMITS[0]} to {SIZE_LIMITS[1]}")
    return value


def find_gds(build, cell):
    build = Path(build)
    if not build.is_dir():
        raise ShowError(f"build folder {build} does not exist, `roblen build --out {build}` makes it")

    gds = build / "gds" / f"{cell}.gds"
    if gds.is_file():
        return gds

    from .catalog import cells
    if cell in {known.name for known in cells()}:
        raise ShowError(f"{gds} does not exist, `roblen build --out {build} --only {cell}` makes it")
    built = sorted(path.stem for path in (build / "gds").glob("*.gds")) if (build / "gds").is_dir() else []
    raise ShowError(f"no cell named {cell!r} in {build}, which holds {', '.join(built) or 'no cells'}")


def layer_properties():
    lyp = kit.check(kit.NAME) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise ShowError(f"layer properties {lyp} do not exist in the kit")
    return lyp


def check_output(path):
    path = Path(path)
    if path.is_dir():
        raise ShowError(f"output {path} is a folder")
    folder = path.parent
    if not folder.exists():
        raise ShowError(f"output folder {folder} does not exist")
    if not folder.is_dir():
        raise ShowError(f"output {path} lies under {folder}, which is not a folder")
    return path


def picture_format(path):
    suffix = Path(path).suffix.lower()
    if suffix not in FORMATS:
        raise ShowError(f"output {path} must end in .png, .jpg or .jpeg")
    return FORMATS[suffix]


def load_cell(gds, cell):
    try:
        _, found = drawing.read_cell(gds, cell)
    except drawing.LayoutError as error:
        raise ShowError(str(error)) from None
    if found.bbox().empty():
        raise ShowError(f"cell {cell} in {gds} is empty, so there is nothing to draw")
    return found.cell_index()


# PICTURE

def render(gds, cell_index, lyp, path, width, height):
    """Writes KLayout's PNG of the cell, with every hierarchy level shown, to path."""
    import klayout.lay as lay
    view = lay.LayoutView()

    # The grid dots are hidden because they would speckle the empty space, and the scale bar stays.
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")

    index = view.load_layout(str(gds), False)
    view.load_layer_props(str(lyp), True)
    view.select_cell(cell_index, index)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, height)


def add_text(png, keyword, text):
    """Returns the PNG with a tEXt chunk placed right after IHDR."""
    if not png.startswith(PNG_SIGNATURE) or png[12:16] != b"IHDR":
        raise ShowError("KLayout wrote no PNG")
    length, = struct.unpack(">I", png[8:12])
    end = 8 + 12 + length

    kind = b"tEXt"
    data = keyword.encode("latin-1") + b"\0" + text.encode("latin-1", "replace")
    chunk = struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))
    return png[:end] + chunk + png[end:]


def to_jpeg(png, path, comment):
    """Writes the PNG's pixels to path as a JPEG with a comment segment."""
    import numpy as np
    from matplotlib import image

    # KLayout writes PNG whatever the suffix, so the pixels go through matplotlib's Pillow writer. Colour is
    # kept at full resolution (subsampling 0), because halved colour smears the thin lines of the layers.
    pixels = image.imread(io.BytesIO(png), format="png")
    rgb = np.rint(pixels[:, :, :3] * 255).astype(np.uint8)
    image.imsave(path, rgb, format="jpeg",
                 pil_kwargs={"quality": JPEG_QUALITY, "subsampling": 0, "comment": comment.encode()})


def show(build, cell, out, width, height):
    for value in (width, height):
        pixels(value)
    out = check_output(out)
    kind = picture_format(out)

    gds = find_gds(build, cell)
    lyp = layer_properties()
    cell_index = load_cell(gds, cell)

    # Drawn under a hidden name beside the target and renamed at the end, so a failure leaves no partial picture.
    scratch = out.with_name(f".{out.name}.{os.getpid()}.part")
    try:
        render(gds, cell_index, lyp, scratch, width, height)
        png = add_text(scratch.read_bytes(), "Software", f"roblen show {cell}")
        if kind == "jpeg":
            to_jpeg(png, scratch, f"roblen show {cell}")
        else:
            scratch.write_bytes(png)
        os.replace(scratch, out)
    except (RuntimeError, ValueError) as error:
        raise ShowError(f"cannot write {out}: {str(error).splitlines()[0]}") from None
    except OSError as error:
        raise ShowError(f"cannot write {out}: {error.strerror or error}") from None
    finally:
        scratch.unlink(missing_ok=True)
    return out


# COMMAND

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ShowError(message)


def _pixels(text):
    try:
        return pixels(int(text))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of pixels") from None
    except ShowError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    parser = _Parser(prog="roblen show", description="Writes a PNG or JPEG of a cell that roblen build has built.")
    parser.add_argument("cell", help="cell to draw")
    parser.add_argument("-o", "--out", required=True, help="picture to write, .png, .jpg or .jpeg")
    parser.add_argument("--width", type=_pixels, default=1200, help="picture width in pixels (default 1200)")
    parser.add_argument("--height", type=_pixels, default=900, help="picture height in pixels (default 900)")
    parser.add_argument("--build", default="build", help="folder that roblen build wrote (default build)")
    try:
        arguments = parser.parse_args(argv)
    except ShowError as error:
        print(f"roblen show: {error}", file=sys.stderr)
        return 2
    try:
        out = show(arguments.build, arguments.cell, arguments.out, arguments.width, arguments.height)
    except (ShowError, kit.KitError) as error:
        print(f"roblen show: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}, {arguments.width} x {arguments.height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
