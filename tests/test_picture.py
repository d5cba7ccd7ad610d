import io
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from PIL import Image, PngImagePlugin

from refcells import picture

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "build" / "gds" / "npn_array_ring.gds"
COMMIT = "0123abc"
M1 = (68, 20)
LI = (67, 20)


def run(*args, **environment):
    env = {**os.environ, "DISPLAY": "", **environment}
    return subprocess.run([sys.executable, "-m", "refcells.picture", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def tiny(tmp_path, name="tiny.gds", empty=False, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for number in range(tops):
        cell = layout.create_cell(f"top{number}")
        if not empty:
            cell.shapes(layout.layer(*M1)).insert(db.Box(0, 0, 20000, 10000))
            cell.shapes(layout.layer(*LI)).insert(db.Box(5000, 2000, 9000, 8000))
    path = tmp_path / name
    layout.write(str(path))
    return path


def opened(path):
    image = Image.open(path)
    image.load()
    return image


# built ring

def test_ring_picture(tmp_path):
    assert RING.is_file(), f"{RING} is missing, make views builds it"
    png = tmp_path / "ring.png"
    result = run(RING, png, "--commit", COMMIT)
    assert result.returncode == 0, result.stderr

    image = opened(png)
    assert image.width == picture.WIDTH
    assert png.stat().st_size <= picture.LIMIT
    assert COMMIT in image.text["Source"]
    assert image.text["Title"] == "npn_array_ring"
    assert picture.GENERATOR in image.text["Software"]
    assert len(image.convert("RGB").getcolors(1 << 24)) > 1


def test_commit_from_checkout(tmp_path):
    png = tmp_path / "tiny.png"
    result = run(tiny(tmp_path), png, "--width", "400")
    assert result.returncode == 0, result.stderr

    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    assert opened(png).text["Source"].split()[-1].startswith(head)


# width

def test_least_width(tmp_path):
    png = tmp_path / "tiny.png"
    result = run(tiny(tmp_path), png, "--width", picture.MIN_WIDTH, "--commit", COMMIT)
    assert result.returncode == 0, result.stderr
    assert opened(png).width == picture.MIN_WIDTH


def test_width_just_below(tmp_path):
    png = tmp_path / "tiny.png"
    result = run(tiny(tmp_path), png, "--width", picture.MIN_WIDTH - 1, "--commit", COMMIT)
    assert result.returncode != 0
    assert "--width" in result.stderr
    assert not png.exists()


# refused inputs

def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is a text file, not a GDS stream\n")
    return path


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"),
    ("garbled", "not a GDS file"),
    ("truncated", "unreadable GDS"),
    ("unknown cell", "no cell nosuchcell"),
    ("empty cell", "is empty"),
    ("two tops", "name one with --cell"),
    ("short commit", "--commit"),
    ("long commit", "--commit"),
    ("garbled commit", "--commit"),
])
def test_refused(tmp_path, case, message):
    def truncated():
        whole = tiny(tmp_path).read_bytes()
        path = tmp_path / "truncated.gds"
        path.write_bytes(whole[:len(whole) // 2])
        return [path]

    args = {
        "missing": lambda: [tmp_path / "nothing.gds"],
        "garbled": lambda: [garbled(tmp_path)],
        "truncated": truncated,
        "unknown cell": lambda: [tiny(tmp_path), "--cell", "nosuchcell"],
        "empty cell": lambda: [tiny(tmp_path, empty=True)],
        "two tops": lambda: [tiny(tmp_path, tops=2)],
        "short commit": lambda: [tiny(tmp_path), "--commit", "0123ab"],
        "long commit": lambda: [tiny(tmp_path), "--commit", "0" * 41],
        "garbled commit": lambda: [tiny(tmp_path), "--commit", "HEAD~1"],
    }[case]()
    png = tmp_path / "out.png"
    result = run(args[0], png, *args[1:])
    assert result.returncode != 0
    assert message in result.stderr
    assert not png.exists()


def test_named_cell_of_two(tmp_path):
    png = tmp_path / "top1.png"
    result = run(tiny(tmp_path, tops=2), png, "--cell", "top1", "--commit", COMMIT)
    assert result.returncode == 0, result.stderr
    assert opened(png).text["Title"] == "top1"


def test_no_output_folder(tmp_path):
    result = run(tiny(tmp_path), tmp_path / "nofolder" / "out.png", "--commit", COMMIT)
    assert result.returncode != 0
    assert "ERROR" in result.stderr


# layer properties

def test_without_layer_properties(tmp_path):
    png = tmp_path / "tiny.png"
    result = run(tiny(tmp_path), png, "--commit", COMMIT, PDK_ROOT=tmp_path / "nokit")
    assert result.returncode == 0, result.stderr
    assert "default layer colours" in result.stderr
    assert len(opened(png).convert("RGB").getcolors(1 << 24)) > 1


def test_garbled_layer_properties(tmp_path):
    folder = tmp_path / "pdk" / "sky130A" / "libs.tech" / "klayout" / "tech"
    folder.mkdir(parents=True)
    (folder / "sky130A.lyp").write_text("not xml\n")
    png = tmp_path / "tiny.png"
    result = run(tiny(tmp_path), png, "--commit", COMMIT, PDK_ROOT=tmp_path / "pdk")
    assert result.returncode != 0
    assert "layer properties" in result.stderr
    assert not png.exists()


# size limit

def noise(planes=1, seed=7):
    values = np.random.default_rng(seed).integers(0, 256, (96, 96, planes), dtype=np.uint8)
    return Image.fromarray(np.repeat(values, 3 // planes, axis=2), "RGB")


def encoded_size(image):
    return len(picture.encode(image, PngImagePlugin.PngInfo(), limit=10**9))


def decoded(data):
    return Image.open(io.BytesIO(data))


def test_full_colour_at_limit():
    image = noise()
    data = picture.encode(image, PngImagePlugin.PngInfo(), limit=encoded_size(image))
    assert decoded(data).mode == "RGB"


def test_palette_just_over_limit():
    image = noise()
    data = picture.encode(image, PngImagePlugin.PngInfo(), limit=encoded_size(image) - 1)
    assert decoded(data).mode == "P"


def test_over_limit_even_with_palette():
    image = noise(planes=3)
    with pytest.raises(picture.PictureError, match="smaller --width"):
        picture.encode(image, PngImagePlugin.PngInfo(), limit=100)


# commit of a checkout

def git(tree, *args):
    subprocess.run(["git", "-C", str(tree), "-c", "user.name=refcells tests",
                    "-c", "user.email=tests@refcells.invalid", *args],
                   capture_output=True, text=True, check=True)


def test_commit_clean_and_dirty(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "file.txt").write_text("one\n")
    git(tmp_path, "add", "file.txt")
    git(tmp_path, "commit", "-q", "-m", "one")
    clean = picture.commit_of(tmp_path)
    assert picture.COMMIT.fullmatch(clean) and not clean.endswith("-dirty")

    (tmp_path / "file.txt").write_text("two\n")
    assert picture.commit_of(tmp_path) == f"{clean}-dirty"


def test_commit_outside_checkout(tmp_path):
    with pytest.raises(picture.PictureError, match="--commit"):
        picture.commit_of(tmp_path)
