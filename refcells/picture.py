"""Render a cell of a built GDS to a PNG in the kit's layer colours, named by its commit."""

import argparse
import io
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout
import klayout.db as db
import klayout.lay as lay
from PIL import Image, ImageDraw, ImageFont, PngImagePlugin

from refcells import tech
from refcells.checks.structure import Unusable, read_gds

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "refcells.picture"
WIDTH = 1600
MIN_WIDTH = 200
LIMIT = 400_000
BACKGROUND = "#000000"
CAPTION_COLOUR = "#d0d0d0"
COMMIT = re.compile(r"[0-9a-f]{7,40}(-dirty)?")


class PictureError(Exception):
    pass


def layer_properties():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / tech.KIT / "libs.tech" / "klayout" / "tech" / f"{tech.KIT}.lyp"


def commit_of(tree):
    def git(*args):
        return subprocess.run(["git", "-C", str(tree), *args], capture_output=True,
                              text=True, check=True).stdout.strip()

    try:
        head = git("rev-parse", "--short", "HEAD")
        changes = git("status", "--porcelain")
    except FileNotFoundError:
        raise PictureError("git is not on PATH, give the commit with --commit") from None
    except subprocess.CalledProcessError as error:
        reason = error.stderr.strip().splitlines()[-1] if error.stderr.strip() else f"exit {error.returncode}"
        raise PictureError(f"{tree}: no commit to name ({reason}), give one with --commit") from None
    return f"{head}-dirty" if changes else head


def pick_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            tops = ", ".join(top.name for top in layout.top_cells()) or "none"
            raise PictureError(f"{path}: no cell {name} (top cells: {tops})")
    else:
        tops = layout.top_cells()
        if not tops:
            raise PictureError(f"{path}: holds no cell")
        if len(tops) > 1:
            names = ", ".join(top.name for top in tops)
            raise PictureError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise PictureError(f"{path}: cell {cell.name} is empty")
    return cell


def render(gds, cell, width, properties):
    # the view reads its own copy, because one handed over with show_layout dies with the view
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), False)
    view.cellview(index).cell_name = cell.name

    if properties.is_file():
        try:
            view.load_layer_props(str(properties), index, True)
        except RuntimeError as error:
            reason = str(error).split(" in LayoutViewBase")[0]
            raise PictureError(f"{properties}: unreadable layer properties ({reason})") from None
    else:
        print(f"note: {properties} is missing, so KLayout's default layer colours are used",
              file=sys.stderr)
    view.max_hier()

    # a cell of one text has a box of zero size, so the margin has a floor of 1 um
    box = cell.dbbox()
    margin = max(0.03 * max(box.width(), box.height()), 1.0)
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    pixels = view.get_pixels_with_options(width, height, 0, 2, 0, box)
    return Image.open(io.BytesIO(pixels.to_png_data())).convert("RGB")


def caption(image, text):
    width = image.width
    pad = max(4, width // 160)
    size = max(8, width // 64)
    font = ImageFont.load_default(size)
    while size > 8 and font.getlength(text) > width - 2 * pad:
        size -= 1
        font = ImageFont.load_default(size)

    strip = round(size * 1.6) + 2 * pad
    framed = Image.new("RGB", (width, image.height + strip), BACKGROUND)
    framed.paste(image, (0, 0))
    ImageDraw.Draw(framed).text((pad, image.height + strip // 2), text, fill=CAPTION_COLOUR,
                                font=font, anchor="lm")
    return framed


def encode(image, info, limit=LIMIT):
    """PNG bytes in full colour, or with a 256-colour palette when those are over the limit."""
    for candidate in (image, image.quantize(256, dither=Image.Dither.NONE)):
        stream = io.BytesIO()
        candidate.save(stream, "PNG", pnginfo=info, optimize=True)
        data = stream.getvalue()
        if len(data) <= limit:
            return data
    raise PictureError(f"the picture takes {len(data)} bytes with a 256-colour palette, "
                       f"more than {limit}; ask for a smaller --width")


def picture(gds, cell_name=None, width=WIDTH, commit=None):
    if width < MIN_WIDTH:
        raise PictureError(f"--width {width} is below {MIN_WIDTH} pixels")
    if commit is not None and not COMMIT.fullmatch(commit):
        raise PictureError(f"--commit {commit!r} is not a hash of 7 to 40 lower-case hex digits")

    try:
        layout = read_gds(gds)
    except Unusable as error:
        raise PictureError(str(error)) from None
    cell = pick_cell(layout, gds, cell_name)
    commit = commit or commit_of(ROOT)

    image = caption(render(gds, cell, width, layer_properties()), f"{cell.name}   refcells {commit}")
    info = PngImagePlugin.PngInfo()
    info.add_text("Title", cell.name)
    info.add_text("Source", f"refcells {commit}")
    info.add_text("Software", f"{GENERATOR} with klayout {klayout.__version__}")
    return encode(image, info)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m refcells.picture", description=__doc__)
    parser.add_argument("gds", type=Path, help="GDS file to draw")
    parser.add_argument("png", type=Path, help="PNG file to write")
    parser.add_argument("--cell", help="cell to draw, by default the only top cell")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"width in pixels (default {WIDTH})")
    parser.add_argument("--commit", help="commit to name, by default HEAD of this checkout, "
                        "with -dirty when git status lists any change")
    args = parser.parse_args(argv)

    try:
        data = picture(args.gds, args.cell, args.width, args.commit)
        args.png.write_bytes(data)
    except (PictureError, OSError) as error:
        print(f"ERROR {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {len(data)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
