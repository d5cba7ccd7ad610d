import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from refcells.checks import structure

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
CASES = ROOT / "tests" / "cases"
ARRAY_RING = "no closed guard ring around the NPN array"
STRING_RING = "no closed guard ring around the resistor string"

TAP = (65, 44)
PSDM = (94, 20)
POLY = (66, 20)
BODY = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)

NPN_PITCH = 14200
RES_PITCH = 1890
RES_WIDTH = 1410
ROW_PITCH = 12000


def built(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing, make views builds it"
    return path


def check(capsys, *args):
    status = structure.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def command(*args):
    return subprocess.run([sys.executable, "-m", "refcells.checks.structure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def planted(tmp_path, source, edit):
    layout = db.Layout()
    layout.read(str(source))
    edit(layout)
    path = tmp_path / f"planted_{Path(source).name}"
    layout.write(str(path))
    return path


def shapes(cell, spec):
    return cell.shapes(cell.layout().layer(*spec))


def replace(cell, spec, region):
    target = shapes(cell, spec)
    target.clear()
    target.insert(region)


def cut(cell, spec, box):
    replace(cell, spec, db.Region(shapes(cell, spec)) - db.Region(box))


def extreme(items, side):
    key = {
        "west": lambda box: box.center().x, "east": lambda box: -box.center().x,
        "south": lambda box: box.center().y, "north": lambda box: -box.center().y,
    }[side]
    return min(items, key=lambda item: key(item.bbox()))


# npn array

def units(layout):
    array = layout.cell("npn_array")
    return {(inst.bbox().left // NPN_PITCH, inst.bbox().bottom // NPN_PITCH): inst
            for inst in array.each_inst()}


def ring_shapes(layout, spec):
    return list(shapes(layout.cell("npn_array_ring"), spec).each())


def test_clean_array_ring_passes(capsys):
    status, lines, _ = check(capsys, "--array", "npn_array_ring", built("npn_array_ring"))
    assert status == 0
    assert lines == [
        "ok npn_array_ring: closed p-tap guard ring around all 25 NPN units",
        "ok npn_array_ring: 16 tied dummy units ring the 9 active units on a 5 x 5 lattice",
    ]


def test_units_are_found_by_geometry_not_by_name(tmp_path, capsys):
    def edit(layout):
        for cell in layout.each_cell():
            if cell.name.startswith("sky130_fd_pr__"):
                cell.name = "unit"
    status, lines, _ = check(capsys, "--array", "npn_array_ring",
                             planted(tmp_path, built("npn_array_ring"), edit))
    assert status == 0
    assert len(lines) == 2


def test_bare_array_has_no_ring(capsys):
    status, lines, _ = check(capsys, "--array", "npn_array", built("npn_array"))
    assert status == 1
    assert lines[0].startswith(f"MISS npn_array: {ARRAY_RING}")
    assert lines[1].startswith("ok npn_array: 16 tied dummy units")


def test_ring_removed(tmp_path, capsys):
    def edit(layout):
        shapes(layout.cell("npn_array_ring"), TAP).clear()
    status, lines, _ = check(capsys, "--array", "npn_array_ring",
                             planted(tmp_path, built("npn_array_ring"), edit))
    assert status == 1
    assert any(ARRAY_RING in line for line in lines)


@pytest.mark.parametrize("side", ["west", "east", "south", "north"])
def test_ring_side_removed(tmp_path, capsys, side):
    def edit(layout):
        shapes(layout.cell("npn_array_ring"), TAP).erase(extreme(ring_shapes(layout, TAP), side))
    status, lines, _ = check(capsys, "--array", "npn_array_ring",
                             planted(tmp_path, built("npn_array_ring"), edit))
    assert status == 1
    assert lines[0].startswith(f"MISS npn_array_ring: {ARRAY_RING}")


def test_ring_side_without_psdm(tmp_path, capsys):
    def edit(layout):
        shapes(layout.cell("npn_array_ring"), PSDM).erase(extreme(ring_shapes(layout, PSDM), "west"))
    status, lines, _ = check(capsys, "--array", "npn_array_ring",
                             planted(tmp_path, built("npn_array_ring"), edit))
    assert status == 1
    assert lines[0].startswith(f"MISS npn_array_ring: {ARRAY_RING}")


def test_ring_slit_of_one_grid_step(tmp_path, capsys):
    def edit(layout):
        west = extreme(ring_shapes(layout, TAP), "west").bbox()
        middle = west.center().y
        cut(layout.cell("npn_array_ring"), TAP, db.Box(west.left - 100, middle, west.right + 100, middle + 5))
    status, lines, _ = check(capsys, "--array", "npn_array_ring",
                             planted(tmp_path, built("npn_array_ring"), edit))
    assert status == 1
    assert lines[0].startswith(f"MISS npn_array_ring: {ARRAY_RING}")


@pytest.mark.parametrize("place", [(0, 2), (4, 2), (2, 0), (2, 4), (0, 0), (4, 4)])
def test_missing_dummy(tmp_path, capsys, place):
    def edit(layout):
        units(layout)[place].delete()
    status, lines, _ = check(capsys, "--array", "npn_array_ring",
                             planted(tmp_path, built("npn_array_ring"), edit))
    assert status == 1
    assert lines[0].startswith("ok npn_array_ring: closed p-tap guard ring")
    assert lines[1:] == [f"MISS npn_array_ring: dummy ring has no unit at column {place[0]}, row {place[1]}"]


@pytest.mark.parametrize("side, first", [
    ("west", (0, 1)), ("east", (3, 1)), ("south", (1, 0)), ("north", (1, 3)),
])
def test_missing_side_of_dummies(tmp_path, capsys, side, first):
    # the lattice then starts or ends at active units, which must not pass as a dummy ring
    removed = {"west": lambda col, row: col == 0, "east": lambda col, row: col == 4,
               "south": lambda col, row: row == 0, "north": lambda col, row: row == 4}

    def edit(layout):
        for (col, row), inst in units(layout).items():
            if removed[side](col, row):
                inst.delete()
    status, lines, _ = check(capsys, "--array", "npn_array_ring",
                             planted(tmp_path, built("npn_array_ring"), edit))
    assert status == 1
    col, row = first
    assert (f"MISS npn_array_ring: unit at column {col}, row {row} of the dummy ring is not a tied dummy, "
            f"its emitter, base and collector are off the substrate net") in lines
    assert len(lines) == 1 + 3


def unit_box(layout, place):
    return units(layout)[place].bbox()


def test_dummy_strap_removed(tmp_path, capsys):
    def edit(layout):
        box = unit_box(layout, (0, 2))
        array = layout.cell("npn_array")
        straps = [shape for shape in shapes(array, M1).each() if shape.bbox().overlaps(box)]
        assert straps
        for shape in straps:
            shapes(array, M1).erase(shape)
    status, lines, _ = check(capsys, "--array", "npn_array_ring",
                             planted(tmp_path, built("npn_array_ring"), edit))
    assert status == 1
    assert lines[1:] == ["MISS npn_array_ring: unit at column 0, row 2 of the dummy ring is not a tied "
                         "dummy, its emitter, base and collector are off the substrate net"]


def test_dummy_strap_cut_outside_the_unit(tmp_path, capsys):
    # the unit's terminals stay shorted to each other, but no longer reach the taps
    def edit(layout):
        box = unit_box(layout, (4, 2))
        array = layout.cell("npn_array")
        cut(array, M1, db.Box(box.left, box.top + 100, box.right, box.top + 1000))
        cut(array, M1, db.Box(box.left, box.bottom - 1000, box.right, box.bottom - 100))
    status, lines, _ = check(capsys, "--array", "npn_array_ring",
                             planted(tmp_path, built("npn_array_ring"), edit))
    assert status == 1
    assert lines[1:] == ["MISS npn_array_ring: unit at column 4, row 2 of the dummy ring is not a tied "
                         "dummy, its emitter, base and collector are off the substrate net"]


@pytest.mark.parametrize("place, shift", [((0, 2), -5), ((0, 2), 5), ((4, 2), -5), ((4, 2), 5)])
def test_unit_off_the_lattice(tmp_path, capsys, place, shift):
    def edit(layout):
        inst = units(layout)[place]
        inst.transform(db.Trans(shift, 0))
    status, lines, _ = check(capsys, "--array", "npn_array_ring",
                             planted(tmp_path, built("npn_array_ring"), edit))
    assert status == 1
    x = place[0] * NPN_PITCH + 4310 + shift
    y = place[1] * NPN_PITCH + 4310
    assert lines[1:] == [f"MISS npn_array_ring: unit at {x / 1000:.3f}, {y / 1000:.3f} um is off the "
                         f"lattice of the other units"]


@pytest.mark.parametrize("xs, columns", [
    ([0, 14200, 42600], [0, 1, 3]),
    ([0, 28400, 42600], [0, 2, 3]),
    ([42600, 0, 14200], [3, 0, 1]),
])
def test_lattice_pitch_is_the_least_step(xs, columns):
    centres = [(x, 0) for x in xs]
    places, strays = structure.lattice(centres, (7440, 7440))
    assert strays == []
    assert [places[centre][0] for centre in centres] == columns


def test_lattice_ignores_steps_shorter_than_a_unit():
    centres = [(0, 0), (14200, 0), (28400, 0), (28405, 14200)]
    places, strays = structure.lattice(centres, (7440, 7440))
    assert strays == [(28405, 14200)]
    centres = [(5, 0), (14200, 0), (28400, 0), (42600, 0)]
    places, strays = structure.lattice(centres, (7440, 7440))
    assert strays == [(5, 0)]


def frame(inside, width):
    return db.Region(inside.enlarged(width, width)) - db.Region(inside)


def test_ring_hole_limits():
    unit = db.Region(db.Box(0, 0, 1000, 1000))
    assert structure.ring_around(frame(db.Box(0, 0, 1000, 1000), 600), unit) is not None
    assert structure.ring_around(frame(db.Box(5, 0, 1000, 1000), 600), unit) is None
    assert structure.ring_around(frame(db.Box(0, 0, 995, 1000), 600), unit) is None


def test_ring_is_the_loop_around_every_unit():
    units = db.Region(db.Box(0, 0, 1000, 1000)) + db.Region(db.Box(3000, 0, 4000, 1000))
    small = frame(db.Box(-100, -100, 1100, 1100), 300)
    large = frame(db.Box(-500, -500, 4500, 1500), 600)
    assert structure.ring_around(small + large, units).bbox() == db.Box(-1100, -1100, 5100, 2100)
    assert structure.ring_around(large + small, units).bbox() == db.Box(-1100, -1100, 5100, 2100)
    assert structure.ring_around(small, units) is None


# resistor string

def draw_string(path, rows, ring="closed", tied=True):
    """Rows from the south, one letter a site: D a shorted dummy, A an active unit, . none."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("res_string_ring")
    core = layout.create_cell("res_string")
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))

    def paint(cell, spec, box):
        shapes(cell, spec).insert(box)

    for index, text in enumerate(rows):
        middle = index * ROW_PITCH
        for col, letter in enumerate(text):
            if letter == ".":
                continue
            x = col * RES_PITCH
            paint(core, POLY, db.Box(x, middle - 4080, x + RES_WIDTH, middle + 4080))
            paint(core, BODY, db.Box(x, middle - 2000, x + RES_WIDTH, middle + 2000))
            for low, high in ((middle + 2000, middle + 4080), (middle - 4080, middle - 2000)):
                paint(core, LI, db.Box(x, low, x + RES_WIDTH, high))
                paint(core, LICON, db.Box(x + 255, low + 80, x + 445, high - 80))
                paint(core, LICON, db.Box(x + 965, low + 80, x + 1155, high - 80))
                paint(core, MCON, db.Box(x + 620, low + 300, x + 790, low + 470))
                paint(core, M1, db.Box(x + 50, low + 25, x + 1360, high - 30))
                if letter == "A":
                    paint(core, VIA1, db.Box(x + 560, low + 600, x + 850, low + 890))
                    paint(core, M2, db.Box(x + 500, low + 500, x + 910, high - 500))
            if letter == "D":
                paint(core, M1, db.Box(x + 500, middle - 4050, x + 910, middle + 4050))

    if ring:
        inside = core.bbox().enlarged(1500, 1500)
        outside = inside.enlarged(600, 600)
        sides = {
            "south": db.Box(outside.left, outside.bottom, outside.right, inside.bottom),
            "north": db.Box(outside.left, inside.top, outside.right, outside.top),
            "west": db.Box(outside.left, inside.bottom, inside.left, inside.top),
            "east": db.Box(inside.right, inside.bottom, outside.right, inside.top),
        }
        for side, box in sides.items():
            if side == ring:
                continue
            for spec in (TAP, PSDM, LI, M1):
                paint(top, spec, box)
            paint(top, LICON, box.enlarged(-215, -215))
            paint(top, MCON, box.enlarged(-215, -215))

        # end dummies strapped to the ring's west and east sides
        for index, text in enumerate(rows if tied else []):
            middle = index * ROW_PITCH
            sites = [col for col, letter in enumerate(text) if letter != "."]
            if text[sites[0]] == "D":
                x = sites[0] * RES_PITCH
                paint(top, M1, db.Box(inside.left - 300, middle - 200, x + 910, middle + 200))
            if text[sites[-1]] == "D":
                x = sites[-1] * RES_PITCH
                paint(top, M1, db.Box(x + 500, middle - 200, inside.right + 300, middle + 200))
    layout.write(str(path))
    return path


def test_synthetic_string_passes(tmp_path, capsys):
    path = draw_string(tmp_path / "string.gds", ["DAAAAD", "DAD"])
    status, lines, _ = check(capsys, "--string", "res_string_ring", path)
    assert status == 0
    assert lines == [
        "ok res_string_ring: closed p-tap guard ring around all 9 resistor bodies",
        "ok res_string_ring: row 0 of 6 resistors has a tied dummy at its west and east ends",
        "ok res_string_ring: row 1 of 3 resistors has a tied dummy at its west and east ends",
    ]


# a dummy strapped to a side that is missing is off the substrate net too
@pytest.mark.parametrize("ring, row", [
    (None, "MISS res_string_ring: row 0 has no tied dummy at its west end"),
    ("west", "MISS res_string_ring: row 0 has no tied dummy at its west end"),
    ("east", "MISS res_string_ring: row 0 has no tied dummy at its east end"),
    ("south", "ok res_string_ring: row 0"),
    ("north", "ok res_string_ring: row 0"),
])
def test_synthetic_string_ring_missing_or_open(tmp_path, capsys, ring, row):
    path = draw_string(tmp_path / "string.gds", ["DAAAAD"], ring=ring)
    status, lines, _ = check(capsys, "--string", "res_string_ring", path)
    assert status == 1
    assert lines[0].startswith(f"MISS res_string_ring: {STRING_RING}")
    assert lines[1].startswith(row)


def test_synthetic_string_floating_dummies(tmp_path, capsys):
    path = draw_string(tmp_path / "string.gds", ["DAAAAD"], tied=False)
    status, lines, _ = check(capsys, "--string", "res_string_ring", path)
    assert status == 1
    assert lines[1] == ("MISS res_string_ring: row 0 has no tied dummy at its west end, the resistor "
                        "at x = 0.000 um is shorted but off the substrate net")
    assert lines[2].startswith("MISS res_string_ring: row 0 has no tied dummy at its east end")


@pytest.mark.parametrize("rows, side, index, x", [
    (["AAAAD"], "west", 0, 0.0),
    (["DAAAA"], "east", 0, 4 * RES_PITCH / 1000),
    ([".AAAD"], "west", 0, RES_PITCH / 1000),
    (["DAAA."], "east", 0, 3 * RES_PITCH / 1000),
    (["DAAAD", "AAAD"], "west", 1, 0.0),
    (["DAAAD", "DAAA"], "east", 1, 3 * RES_PITCH / 1000),
])
def test_synthetic_string_end_without_dummy(tmp_path, capsys, rows, side, index, x):
    path = draw_string(tmp_path / "string.gds", rows)
    status, lines, _ = check(capsys, "--string", "res_string_ring", path)
    assert status == 1
    assert (f"MISS res_string_ring: row {index} has no dummy at its {side} end, the resistor at "
            f"x = {x:.3f} um has its heads on 2 nets") in lines
    assert sum(line.startswith("MISS") for line in lines) == 1


def built_bodies(layout, cell="res_string_ring"):
    top = layout.cell(cell)
    top.flatten(True)
    bodies = db.Region(shapes(top, BODY)).merged()
    south = min(body.bbox().bottom for body in bodies.each())
    row = [body for body in bodies.each() if body.bbox().bottom == south]
    return top, sorted(row, key=lambda body: body.bbox().left)


def delete_unit(layout, side, cell="res_string_ring"):
    top, row = built_bodies(layout, cell)
    body = db.Region(row[0] if side == "west" else row[-1])
    replace(top, POLY, db.Region(shapes(top, POLY)).not_interacting(body))
    replace(top, BODY, db.Region(shapes(top, BODY)).not_interacting(body))


def cut_short(layout, side, cell="res_string_ring"):
    # a head without its contacts is an island of poly, whatever the metal does above it
    top, row = built_bodies(layout, cell)
    body = db.Region(row[0] if side == "west" else row[-1])
    heads = (db.Region(shapes(top, POLY)) - db.Region(shapes(top, BODY))).interacting(body)
    north = db.Region(max(heads.each(), key=lambda head: head.bbox().top))
    replace(top, LICON, db.Region(shapes(top, LICON)).not_interacting(north))


def cut_strap(layout, side, cell="res_string_ring"):
    top, row = built_bodies(layout, cell)
    box = (row[0] if side == "west" else row[-1]).bbox()
    middle = box.center().y
    cut(top, M1, db.Box(box.left - 200, middle, box.right + 200, middle + 500))


def test_clean_string_ring_passes(capsys):
    status, lines, _ = check(capsys, "--string", "res_string_ring", built("res_string_ring"))
    assert status == 0
    assert lines[0].startswith("ok res_string_ring: closed p-tap guard ring around all")
    assert len(lines) >= 2 and all(line.startswith("ok res_string_ring: row ") for line in lines[1:])


def test_built_string_ring_slit(tmp_path, capsys):
    def edit(layout):
        top, row = built_bodies(layout)
        middle = row[0].bbox().center().y
        cut(top, TAP, db.Box(top.bbox().left - 100, middle, row[0].bbox().left, middle + 5))
    status, lines, _ = check(capsys, "--string", "res_string_ring",
                             planted(tmp_path, built("res_string_ring"), edit))
    assert status == 1
    assert lines[0].startswith(f"MISS res_string_ring: {STRING_RING}")


@pytest.mark.parametrize("side", ["west", "east"])
@pytest.mark.parametrize("plant", [delete_unit, cut_short, cut_strap])
def test_built_string_end_without_dummy(tmp_path, capsys, side, plant):
    path = planted(tmp_path, built("res_string_ring"), lambda layout: plant(layout, side))
    status, lines, _ = check(capsys, "--string", "res_string_ring", path)
    assert status == 1
    assert any(line.startswith(f"MISS res_string_ring: row 0 has no dummy at its {side} end")
               for line in lines)


@pytest.mark.parametrize("cell, count", [("res_bias_ring", 10), ("res_null_ring", 3)])
def test_clean_bias_and_nulling_strings_pass(capsys, cell, count):
    status, lines, _ = check(capsys, "--string", cell, built(cell))
    assert status == 0
    assert lines == [f"ok {cell}: closed p-tap guard ring around all {count} resistor bodies",
                     f"ok {cell}: row 0 of {count} resistors has a tied dummy at its west and east ends"]


@pytest.mark.parametrize("cell", ["res_bias_ring", "res_null_ring"])
@pytest.mark.parametrize("side", ["west", "east"])
@pytest.mark.parametrize("plant", [delete_unit, cut_short, cut_strap])
def test_bias_and_nulling_end_without_dummy(tmp_path, capsys, cell, side, plant):
    path = planted(tmp_path, built(cell), lambda layout: plant(layout, side, cell))
    status, lines, _ = check(capsys, "--string", cell, path)
    assert status == 1
    assert lines[0].startswith(f"ok {cell}: closed p-tap guard ring")
    assert len(lines) == 2 and lines[1].startswith(f"MISS {cell}: row 0 has no")
    assert f"dummy at its {side} end" in lines[1]


@pytest.mark.parametrize("cell", ["res_bias_ring", "res_null_ring"])
def test_bias_and_nulling_ring_slit(tmp_path, capsys, cell):
    def edit(layout):
        top, row = built_bodies(layout, cell)
        middle = row[0].bbox().center().y
        cut(top, TAP, db.Box(top.bbox().left - 100, middle, row[0].bbox().left, middle + 5))
    status, lines, _ = check(capsys, "--string", cell, planted(tmp_path, built(cell), edit))
    assert status == 1
    assert lines[0].startswith(f"MISS {cell}: {STRING_RING}")


# rings of any kind

CLEAN_RINGS = [
    ("pfet_mirror_ring:nhv", "pfet_mirror_ring: closed 5 V n-tap guard ring in n-well around its 1 MOS diffusion"),
    ("comp_cap_ring:nhv", "comp_cap_ring: closed 5 V n-tap guard ring in n-well around its 1 MOS diffusion"),
    ("npn_startup_ring", "npn_startup_ring: closed p-tap guard ring around its 4 NPN units, "
                         "no NPN unit is a tied dummy"),
    ("npn_array_ring:p", "npn_array_ring: closed p-tap guard ring around its 25 NPN units, "
                         "16 NPN units are tied dummies"),
    ("res_bias_ring", "res_bias_ring: closed p-tap guard ring around its 10 resistor bodies, "
                      "2 resistor bodies are tied dummies"),
    ("res_null_ring", "res_null_ring: closed p-tap guard ring around its 3 resistor bodies, "
                      "2 resistor bodies are tied dummies"),
    ("res_string_ring", "res_string_ring: closed p-tap guard ring around its 13 resistor bodies, "
                        "2 resistor bodies are tied dummies"),
    ("trim_ladder_ring", "trim_ladder_ring: closed p-tap guard ring around its 15 resistor bodies and "
                         "5 MOS diffusions, 2 resistor bodies are tied dummies"),
]


@pytest.mark.parametrize("option, line", CLEAN_RINGS)
def test_clean_ring_passes(capsys, option, line):
    status, lines, _ = check(capsys, "--ring", option, built(option.split(":")[0]))
    assert status == 0
    assert lines == [f"ok {line}"]


@pytest.mark.parametrize("option, ring", [
    ("pfet_mirror_ring", "p-tap guard ring"),
    ("pfet_mirror_ring:n", "n-tap guard ring in n-well"),
    ("comp_cap_ring:p", "p-tap guard ring"),
    ("res_bias_ring:nhv", "5 V n-tap guard ring in n-well"),
    ("npn_startup_ring:n", "n-tap guard ring in n-well"),
])
def test_ring_of_the_wrong_kind(capsys, option, ring):
    cell = option.split(":")[0]
    status, lines, _ = check(capsys, "--ring", option, built(cell))
    assert status == 1
    assert lines[0].startswith(f"MISS {cell}: no closed {ring} around its ")


def own_stripe(layout, cell, spec, side):
    return extreme(list(shapes(layout.cell(cell), spec).each()), side).bbox()


def slit(cell_name, side, width, spec=TAP):
    """A cut of `width` across one side of the ring cell's own tap stripes, through `spec` of the flattened cell."""
    def edit(layout):
        stripe = own_stripe(layout, cell_name, TAP, side)
        cell = layout.cell(cell_name)
        cell.flatten(True)
        if side in ("west", "east"):
            middle = stripe.center().y
            box = db.Box(stripe.left - 2000, middle, stripe.right + 2000, middle + width)
        else:
            middle = stripe.center().x
            box = db.Box(middle, stripe.bottom - 2000, middle + width, stripe.top + 2000)
        cut(cell, spec, box)
    return edit


RING_OPTIONS = ["pfet_mirror_ring:nhv", "comp_cap_ring:nhv", "npn_startup_ring", "res_bias_ring",
                "res_null_ring", "trim_ladder_ring"]


@pytest.mark.parametrize("option", RING_OPTIONS)
@pytest.mark.parametrize("side", ["west", "east", "south", "north"])
@pytest.mark.parametrize("width", [5, 600])
def test_ring_with_a_gap(tmp_path, capsys, option, side, width):
    cell = option.split(":")[0]
    status, lines, _ = check(capsys, "--ring", option, planted(tmp_path, built(cell), slit(cell, side, width)))
    assert status == 1
    assert lines[0].startswith(f"MISS {cell}: no closed ")


@pytest.mark.parametrize("cell", ["pfet_mirror_ring", "comp_cap_ring"])
@pytest.mark.parametrize("spec", [(64, 20), (75, 20), (93, 44)], ids=["nwell", "hvi", "nsdm"])
def test_5v_ring_with_a_gap_in_its_well_or_implant(tmp_path, capsys, cell, spec):
    status, lines, _ = check(capsys, "--ring", f"{cell}:nhv",
                             planted(tmp_path, built(cell), slit(cell, "east", 5, spec)))
    assert status == 1
    assert lines == [f"MISS {cell}: no closed 5 V n-tap guard ring in n-well around its 1 MOS diffusion"]


def hole_of_ring(layout, cell, kind):
    geometry = structure.Geometry(layout, layout.cell(cell))
    found = structure.Devices(geometry.layers)
    ring = structure.ring_around(structure.taps(geometry.layers, kind), found.region)
    return db.Polygon(list(ring.each_point_hole(0))).bbox()


@pytest.mark.parametrize("option, spec", [("res_null_ring", BODY), ("pfet_mirror_ring:nhv", (65, 20))])
@pytest.mark.parametrize("past, passed", [(0, True), (5, False)])
def test_device_reaching_the_ring(tmp_path, capsys, option, spec, past, passed):
    # a device up to the ring's inner edge is inside the hole, one grid step further is not
    cell, _, kind = option.partition(":")

    def edit(layout):
        hole = hole_of_ring(layout, cell, kind or "p")
        device = extreme(list(db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*spec))).each()), "east")
        box = device.bbox()
        shapes(layout.cell(cell), spec).insert(db.Box(box.left, box.bottom, hole.right + past, box.top))
    status, lines, _ = check(capsys, "--ring", option, planted(tmp_path, built(cell), edit))
    assert status == (0 if passed else 1)
    assert lines[0].startswith("ok " if passed else f"MISS {cell}: no closed ")


def move_startup_unit(layout, dx):
    startup = layout.cell("npn_startup")
    east = max(startup.each_inst(), key=lambda inst: inst.bbox().left)
    east.transform(db.Trans(dx, 0))


@pytest.mark.parametrize("dx, passed", [(0, True), (40000, False)])
def test_startup_unit_outside_the_ring(tmp_path, capsys, dx, passed):
    path = planted(tmp_path, built("npn_startup_ring"), lambda layout: move_startup_unit(layout, dx))
    status, lines, _ = check(capsys, "--ring", "npn_startup_ring", path)
    assert status == (0 if passed else 1)
    assert lines[0].startswith("ok " if passed else "MISS npn_startup_ring: no closed p-tap guard ring "
                                                    "around its 4 NPN units")


def test_mos_outside_the_ring(tmp_path, capsys):
    def edit(layout):
        top = layout.cell("comp_cap_ring")
        box = top.bbox()
        shapes(top, (65, 20)).insert(db.Box(box.right + 2000, 0, box.right + 3000, 1000))
        shapes(top, POLY).insert(db.Box(box.right + 2400, -200, box.right + 2600, 1200))
    status, lines, _ = check(capsys, "--ring", "comp_cap_ring:nhv", planted(tmp_path, built("comp_cap_ring"), edit))
    assert status == 1
    assert lines == ["MISS comp_cap_ring: no closed 5 V n-tap guard ring in n-well around its 2 MOS diffusions"]


@pytest.mark.parametrize("side", ["west", "east"])
def test_dummy_count_follows_the_straps(tmp_path, capsys, side):
    path = planted(tmp_path, built("res_null_ring"), lambda layout: cut_strap(layout, side, "res_null_ring"))
    status, lines, _ = check(capsys, "--ring", "res_null_ring", path)
    assert status == 0
    assert lines == ["ok res_null_ring: closed p-tap guard ring around its 3 resistor bodies, "
                     "1 resistor body is a tied dummy"]


@pytest.mark.parametrize("count, total, note", [
    (0, 4, "no NPN unit is a tied dummy"),
    (1, 4, "1 NPN unit is a tied dummy"),
    (3, 4, "3 NPN units are tied dummies"),
    (4, 4, "every NPN unit is a tied dummy"),
])
def test_dummy_note(count, total, note):
    assert structure.dummy_note(count, total, "NPN unit", "NPN units") == note


def test_ring_around_a_cell_without_devices(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bare_ring")
    for spec in (TAP, PSDM):
        shapes(top, spec).insert(frame(db.Box(0, 0, 5000, 5000), 600))
    path = tmp_path / "bare_ring.gds"
    layout.write(str(path))
    status, lines, _ = check(capsys, "--ring", "bare_ring", path)
    assert status == 1
    assert lines == ["MISS bare_ring: no devices, the cell has no NPN marker, resistor body or MOS diffusion"]


@pytest.mark.parametrize("option", ["pfet_mirror_ring:q", "pfet_mirror_ring:", ":nhv", "pfet_mirror_ring:nhv:p"])
def test_ring_option_refused(option):
    result = command("--ring", option, built("pfet_mirror_ring"))
    assert result.returncode == 2
    assert "is not CELL or CELL:KIND with KIND one of p, n, nhv" in result.stderr


# switches of the ladder

def switch_cells(layout):
    ladder = layout.cell("trim_ladder")
    placed = [(inst.trans.disp.x, layout.cell(inst.cell_index)) for inst in ladder.each_inst()
              if layout.cell(inst.cell_index).name.startswith("sky130_fd_pr__nfet")]
    return [cell for _, cell in sorted(placed, key=lambda item: item[0])]


def switch_slit(index, width=5):
    def edit(layout):
        cell = switch_cells(layout)[index]
        west = extreme(list(shapes(cell, TAP).each()), "west").bbox()
        cut(cell, TAP, db.Box(west.left - 100, 0, west.right + 100, width))
    return edit


def test_clean_switch_rings_pass(capsys):
    status, lines, _ = check(capsys, "--switch-rings", "trim_ladder_ring", built("trim_ladder_ring"))
    assert status == 0
    assert lines == ["ok trim_ladder_ring: each of the 5 switches has a closed p-tap guard ring of its own"]


@pytest.mark.parametrize("index", [0, 4])
@pytest.mark.parametrize("width", [5, 290])
def test_switch_ring_with_a_gap(tmp_path, capsys, index, width):
    path = planted(tmp_path, built("trim_ladder_ring"), switch_slit(index, width))
    status, lines, _ = check(capsys, "--switch-rings", "trim_ladder_ring", "--ring", "trim_ladder_ring", path)
    assert status == 1
    assert len(lines) == 2
    assert lines[0].startswith("ok trim_ladder_ring: closed p-tap guard ring")
    assert lines[1].startswith("MISS trim_ladder_ring: the switch at ")
    assert lines[1].endswith(" um has no closed p-tap guard ring of its own")
    left = float(lines[1].split("the switch at ")[1].split(",")[0])
    layout = db.Layout()
    layout.read(str(built("trim_ladder_ring")))
    diffusions = sorted(polygon.bbox().left for polygon in db.Region(
        layout.cell("trim_ladder_ring").begin_shapes_rec(layout.layer(65, 20))).each())
    assert round(left * 1000) == diffusions[index]


def test_switch_rings_removed(tmp_path, capsys):
    # the outer ring still holds every switch, but not one of them alone
    def edit(layout):
        for cell in switch_cells(layout):
            shapes(cell, TAP).clear()
    status, lines, _ = check(capsys, "--switch-rings", "trim_ladder_ring",
                             planted(tmp_path, built("trim_ladder_ring"), edit))
    assert status == 1
    assert len(lines) == 5 and all(line.endswith("has no closed p-tap guard ring of its own") for line in lines)


def test_switch_ring_shared_with_another_device(tmp_path, capsys):
    def edit(layout):
        cell = switch_cells(layout)[0]
        diffusion = extreme(list(shapes(cell, (65, 20)).each()), "east").bbox()
        x = diffusion.right + 100
        shapes(cell, (65, 20)).insert(db.Box(x, 0, x + 200, 200))
        shapes(cell, POLY).insert(db.Box(x + 50, -100, x + 150, 300))
    status, lines, _ = check(capsys, "--switch-rings", "trim_ladder_ring",
                             planted(tmp_path, built("trim_ladder_ring"), edit))
    assert status == 1
    assert len(lines) == 2 and all(line.endswith("has no closed p-tap guard ring of its own") for line in lines)


def test_switch_rings_of_a_cell_without_switches(capsys):
    status, lines, _ = check(capsys, "--switch-rings", "res_null_ring", built("res_null_ring"))
    assert status == 1
    assert lines == ["MISS res_null_ring: no switches, the cell has no MOS diffusion"]


def test_own_ring_is_the_one_that_holds_nothing_else():
    switch = db.Region(db.Box(0, 0, 1000, 1000))
    other = db.Region(db.Box(3000, 0, 4000, 1000))
    own = frame(db.Box(-100, -100, 1100, 1100), 300)
    shared = frame(db.Box(-500, -500, 4500, 1500), 600)
    assert structure.own_ring(own + shared, switch, other).bbox() == db.Box(-400, -400, 1400, 1400)
    assert structure.own_ring(shared + own, switch, other).bbox() == db.Box(-400, -400, 1400, 1400)
    assert structure.own_ring(shared, switch, other) is None
    assert structure.own_ring(own, switch, db.Region(db.Box(1000, 0, 1050, 50))) is None
    assert structure.own_ring(own, switch, db.Region(db.Box(1105, 0, 1150, 50))) is not None


# the block

BLOCK_ORDER = ["pfet_mirror_ring", "npn_array_ring", "res_string_ring", "trim_ladder_ring",
               "res_bias_ring", "npn_startup_ring", "comp_cap_ring", "res_null_ring"]
BLOCK_GAP = 10000
M3 = (70, 20)
VIA2 = (69, 44)
UNIT = 8620
TRACK_START = 600
C_STUB = 5310

CLEAN_BLOCK = [
    "ok brokaw/npn_array_ring: closed p-tap guard ring around all 25 NPN units",
    "ok brokaw/npn_array_ring: 16 tied dummy units ring the 9 active units on a 5 x 5 lattice",
    "ok brokaw/npn_array_ring: the substrate net of the dummies holds no terminal of the 9 active units "
    "and no tap of the 2 n-tap rings",
    "ok brokaw/pfet_mirror_ring: closed 5 V n-tap guard ring in n-well around its 1 MOS diffusion",
    "ok brokaw/res_string_ring: closed p-tap guard ring around its 13 resistor bodies",
    "ok brokaw/trim_ladder_ring: closed p-tap guard ring around its 15 resistor bodies and 5 MOS diffusions",
    "ok brokaw/trim_ladder_ring: each of the 5 switches has a closed p-tap guard ring of its own",
    "ok brokaw/res_bias_ring: closed p-tap guard ring around its 10 resistor bodies",
    "ok brokaw/npn_startup_ring: closed p-tap guard ring around its 4 NPN units",
    "ok brokaw/comp_cap_ring: closed 5 V n-tap guard ring in n-well around its 1 MOS diffusion",
    "ok brokaw/res_null_ring: closed p-tap guard ring around its 3 resistor bodies",
]


def draw_block(path, sources=None, names=BLOCK_ORDER):
    """The ring cells side by side from the west, an m1 bus under the p rings and an m3 wire over the array."""
    sources = sources or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("brokaw")
    x = 0
    drops = []
    for name in names:
        source = db.Layout()
        source.read(str(sources.get(name, built(name))))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, 0)))
        placed = box.moved(x - box.left, 0)
        if structure.BLOCK_RINGS[name] == "p":
            drops.append(placed)
        if name == "npn_array_ring":
            shapes(top, M3).insert(db.Box(placed.left - 1000, 1800, placed.right + 1000, 2200))
        x += box.width() + BLOCK_GAP

    # the ring's south side lies from 125 to 725 nm above its box, under the implant's overlap
    bus = min(box.bottom for box in drops) - 2000
    for box in drops:
        shapes(top, M1).insert(db.Box(box.left + 300, bus, box.left + 700, box.bottom + 500))
    shapes(top, M1).insert(db.Box(drops[0].left + 300, bus - 400, drops[-1].left + 700, bus))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return draw_block(tmp_path_factory.mktemp("block") / "brokaw.gds")


def placement(layout, name):
    return next(inst for inst in layout.cell("brokaw").each_inst() if layout.cell(inst.cell_index).name == name)


def via_stack(cell, x, y):
    for spec, half in ((VIA1, 75), (M2, 150), (VIA2, 100), (M3, 200)):
        shapes(cell, spec).insert(db.Box(x - half, y - half, x + half, y + half))


def short_to_collector(layout):
    # the strap of the dummy at column 0, row 2 runs up through the C1 track's height in the channel above
    top = layout.cell("brokaw")
    origin = placement(layout, "npn_array_ring").trans.disp.x
    x = origin + UNIT // 2
    y = 2 * NPN_PITCH + UNIT + TRACK_START
    via_stack(top, x, y)
    shapes(top, M3).insert(db.Box(x, y - 200, origin + 2 * NPN_PITCH + C_STUB, y + 200))


def short_to_mirror_well(layout):
    top = layout.cell("brokaw")
    origin = placement(layout, "npn_array_ring").trans.disp.x
    mirror = placement(layout, "pfet_mirror_ring")
    east = own_stripe(layout, "pfet_mirror_ring", M1, "east").moved(mirror.trans.disp.x, mirror.trans.disp.y)
    x, y = origin + UNIT // 2, 5000
    via_stack(top, x, y)
    via_stack(top, east.center().x, y)
    shapes(top, M3).insert(db.Box(east.center().x, y - 200, x, y + 200))


def test_clean_block_passes(block, capsys):
    status, lines, _ = check(capsys, "--block", "brokaw", block)
    assert status == 0
    assert lines == CLEAN_BLOCK


def test_block_array_without_its_ring(block, tmp_path, capsys):
    path = planted(tmp_path, block, lambda layout: shapes(layout.cell("npn_array_ring"), TAP).clear())
    status, lines, _ = check(capsys, "--block", "brokaw", path)
    assert status == 1
    assert lines[0] == (f"MISS brokaw/npn_array_ring: {ARRAY_RING}, no p-tap loop holds all 25 NPN units "
                        f"and no other device")
    assert lines[1:] == CLEAN_BLOCK[1:]


def frame_block(layout):
    top = layout.cell("brokaw")
    for spec in (TAP, PSDM):
        shapes(top, spec).insert(frame(top.bbox().enlarged(5000, 5000), 600))


@pytest.mark.parametrize("removed, miss", [
    (None, None),
    ("npn_array_ring", f"MISS brokaw/npn_array_ring: {ARRAY_RING}, no p-tap loop holds all 25 NPN units "
                       f"and no other device"),
    ("res_null_ring", "MISS brokaw/res_null_ring: no closed p-tap guard ring around its 3 resistor bodies alone"),
])
def test_block_ring_around_everything_is_no_cell_ring(block, tmp_path, capsys, removed, miss):
    def edit(layout):
        frame_block(layout)
        if removed:
            shapes(layout.cell(removed), TAP).clear()
    status, lines, _ = check(capsys, "--block", "brokaw", planted(tmp_path, block, edit))
    assert status == (1 if miss else 0)
    assert [line for line in lines if line.startswith("MISS")] == ([miss] if miss else [])
    assert len(lines) == len(CLEAN_BLOCK)


@pytest.mark.parametrize("cell", BLOCK_ORDER)
def test_block_ring_with_a_gap(block, tmp_path, capsys, cell):
    status, lines, _ = check(capsys, "--block", "brokaw", planted(tmp_path, block, slit(cell, "west", 5)))
    assert status == 1
    misses = [line for line in lines if line.startswith("MISS")]
    assert len(misses) == 1
    if cell == "npn_array_ring":
        assert misses[0].startswith(f"MISS brokaw/{cell}: {ARRAY_RING}")
    else:
        assert misses[0].startswith(f"MISS brokaw/{cell}: no closed ")


def test_block_unit_outside_its_ring(block, tmp_path, capsys):
    def edit(layout):
        startup = layout.cell("npn_startup")
        east = max(startup.each_inst(), key=lambda inst: inst.bbox().left)
        east.transform(db.Trans(0, -30000))
    status, lines, _ = check(capsys, "--block", "brokaw", planted(tmp_path, block, edit))
    assert status == 1
    assert [line for line in lines if line.startswith("MISS")] == [
        "MISS brokaw/npn_startup_ring: no closed p-tap guard ring around its 4 NPN units alone"]


def test_block_switch_ring_with_a_gap(block, tmp_path, capsys):
    status, lines, _ = check(capsys, "--block", "brokaw", planted(tmp_path, block, switch_slit(2)))
    assert status == 1
    misses = [line for line in lines if line.startswith("MISS")]
    assert len(misses) == 1
    assert misses[0].startswith("MISS brokaw/trim_ladder_ring: the switch at ")


def test_block_dummy_shorted_to_an_active_collector(block, tmp_path, capsys):
    status, lines, _ = check(capsys, "--block", "brokaw", planted(tmp_path, block, short_to_collector))
    assert status == 1
    assert lines[:2] == CLEAN_BLOCK[:2]
    assert lines[2] == ("MISS brokaw/npn_array_ring: the substrate net of the dummies is shorted to the "
                        "collector of the active unit at column 2, row 2")
    assert lines[3:] == CLEAN_BLOCK[3:]


def test_block_dummy_shorted_to_the_mirror_well(block, tmp_path, capsys):
    status, lines, _ = check(capsys, "--block", "brokaw", planted(tmp_path, block, short_to_mirror_well))
    assert status == 1
    assert lines[2] == ("MISS brokaw/npn_array_ring: the substrate net of the dummies is shorted to the "
                        "n-tap ring of pfet_mirror_ring")
    assert sum(line.startswith("MISS") for line in lines) == 1


def test_block_wire_over_the_array_without_a_via(block, tmp_path, capsys):
    def edit(layout):
        short_to_collector(layout)
        shapes(layout.cell("brokaw"), VIA1).clear()
    status, lines, _ = check(capsys, "--block", "brokaw", planted(tmp_path, block, edit))
    assert status == 0
    assert lines == CLEAN_BLOCK


@pytest.mark.parametrize("place", [(0, 2), (4, 4)])
def test_block_dummy_missing(block, tmp_path, capsys, place):
    path = planted(tmp_path, block, lambda layout: units(layout)[place].delete())
    status, lines, _ = check(capsys, "--block", "brokaw", path)
    assert status == 1
    assert lines[1] == f"MISS brokaw/npn_array_ring: dummy ring has no unit at column {place[0]}, row {place[1]}"
    assert sum(line.startswith("MISS") for line in lines) == 1


def test_block_dummy_strap_removed(block, tmp_path, capsys):
    def edit(layout):
        box = units(layout)[(0, 2)].bbox()
        array = layout.cell("npn_array")
        for shape in [shape for shape in shapes(array, M1).each() if shape.bbox().overlaps(box)]:
            shapes(array, M1).erase(shape)
    status, lines, _ = check(capsys, "--block", "brokaw", planted(tmp_path, block, edit))
    assert status == 1
    assert lines[1] == ("MISS brokaw/npn_array_ring: unit at column 0, row 2 of the dummy ring is not a tied "
                        "dummy, its emitter, base and collector are off the substrate net")


def test_block_without_a_ring_cell(tmp_path, capsys):
    path = draw_block(tmp_path / "brokaw.gds", names=[name for name in BLOCK_ORDER if name != "res_null_ring"])
    status, lines, _ = check(capsys, "--block", "brokaw", path)
    assert status == 1
    assert lines == ["MISS brokaw: holds no instance of res_null_ring"] + CLEAN_BLOCK[:-1]


def test_block_of_other_cells(capsys):
    status, lines, _ = check(capsys, "--block", "npn_array", built("npn_array"))
    assert status == 1
    assert lines == [f"MISS npn_array: holds no instance of {name}" for name in structure.BLOCK_RINGS]


def test_block_with_a_cell_placed_twice(block, tmp_path, capsys):
    def edit(layout):
        inst = placement(layout, "res_null_ring")
        box = inst.bbox()
        layout.cell("brokaw").insert(db.CellInstArray(inst.cell_index, db.Trans(box.right + BLOCK_GAP, 0)))
    status, lines, _ = check(capsys, "--block", "brokaw", planted(tmp_path, block, edit))
    assert status == 0
    null = [line for line in lines if "res_null_ring" in line]
    assert len(null) == 2
    assert all(line.startswith("ok brokaw/res_null_ring at ") for line in null)


def test_block_cells_found_below_a_subcell(block, tmp_path, capsys):
    def edit(layout):
        top = layout.cell("brokaw")
        core = layout.create_cell("core")
        for inst in list(top.each_inst()):
            core.insert(inst.cell_inst)
            inst.delete()
        top.insert(db.CellInstArray(core.cell_index(), db.Trans(0, 0)))
    status, lines, _ = check(capsys, "--block", "brokaw", planted(tmp_path, block, edit))
    assert status == 0
    assert lines == CLEAN_BLOCK


def build_patched_array(tmp_path, patch):
    """npn_array_ring built by Magic from a copy of the generators with `patch` applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "refcells", copy / "refcells", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "refcells.build", "build"], cwd=copy, check=True, capture_output=True)
    run = copy / "build" / "mag"
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    for name in ("npn_array", "npn_array_ring"):
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"../tcl/{name}.tcl"],
                                cwd=run, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        log = result.stdout + result.stderr
        assert result.returncode == 0 and "\nError" not in "\n" + log, log[-2000:]
    return copy / "build" / "gds" / "npn_array_ring.gds"


def test_block_with_the_guard_ring_deleted_patch(tmp_path):
    ring = build_patched_array(tmp_path, "guard_ring_deleted.patch")
    path = draw_block(tmp_path / "brokaw.gds", sources={"npn_array_ring": ring})
    result = command("--block", "brokaw", path)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith(f"MISS brokaw/npn_array_ring: {ARRAY_RING}")
    assert lines[1:] == CLEAN_BLOCK[1:]


def test_block_with_dummies_inside_the_array(tmp_path, capsys):
    # the 4:1 fault turns four inner units into dummies, which the cell ties to its own taps
    ring = build_patched_array(tmp_path, "npn_ratio_4to1.patch")
    path = draw_block(tmp_path / "brokaw.gds", sources={"npn_array_ring": ring})
    status, lines, _ = check(capsys, "--block", "brokaw", path)
    assert status == 0
    assert lines[1] == "ok brokaw/npn_array_ring: 16 tied dummy units ring the 5 active units on a 5 x 5 lattice"
    assert lines[2] == ("ok brokaw/npn_array_ring: the substrate net of the dummies holds no terminal of the "
                        "5 active units and no tap of the 2 n-tap rings")


def test_garbled_block():
    result = command("--block", "brokaw", CASES / "structure_garbled.txt")
    assert result.returncode == 2
    assert "structure_garbled.txt: not a GDS file" in result.stderr
    assert result.stdout.splitlines() == ["MISS brokaw: cell not found in no readable GDS"]


def test_truncated_block(block, tmp_path, capsys):
    path = tmp_path / "truncated.gds"
    path.write_bytes(block.read_bytes()[:20000])
    status, lines, error = check(capsys, "--block", "brokaw", path)
    assert status == 2
    assert "truncated.gds: unreadable GDS" in error


def test_missing_block(tmp_path):
    result = command("--block", "brokaw", tmp_path / "brokaw.gds")
    assert result.returncode == 2
    assert "brokaw.gds: no such file" in result.stderr


@pytest.mark.parametrize("option", ["--ring", "--switch-rings"])
def test_new_options_on_missing_or_garbled_files(tmp_path, option):
    result = command(option, "trim_ladder_ring", tmp_path / "none.gds", CASES / "structure_garbled.txt")
    assert result.returncode == 2
    assert "none.gds: no such file" in result.stderr
    assert "structure_garbled.txt: not a GDS file" in result.stderr
    assert result.stdout.startswith("MISS trim_ladder_ring: cell not found")


# unusable input and the command line

def test_both_built_cells_from_the_command_line():
    result = command("--array", "npn_array_ring", "--string", "res_string_ring",
                     "build/gds/npn_array_ring.gds", "build/gds/res_string_ring.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert all(line.startswith("ok ") for line in result.stdout.splitlines())


def test_planted_miss_from_the_command_line(tmp_path):
    path = planted(tmp_path, built("npn_array_ring"),
                   lambda layout: shapes(layout.cell("npn_array_ring"), TAP).clear())
    result = command("--array", "npn_array_ring", path)
    assert result.returncode == 1
    assert f"MISS npn_array_ring: {ARRAY_RING}" in result.stdout


def test_garbled_gds():
    result = command("--array", "npn_array_ring", CASES / "structure_garbled.txt")
    assert result.returncode == 2
    assert "structure_garbled.txt: not a GDS file" in result.stderr
    assert "MISS npn_array_ring: cell not found" in result.stdout


def test_truncated_gds(tmp_path, capsys):
    path = tmp_path / "truncated.gds"
    path.write_bytes(built("npn_array_ring").read_bytes()[:5000])
    status, _, error = check(capsys, "--array", "npn_array_ring", path)
    assert status == 2
    assert "truncated.gds: unreadable GDS (Unexpected end-of-file" in error


def test_missing_file(tmp_path):
    result = command("--array", "npn_array_ring", tmp_path / "none.gds")
    assert result.returncode == 2
    assert "none.gds: no such file" in result.stderr


def test_missing_file_beside_a_good_one(tmp_path, capsys):
    status, lines, error = check(capsys, "--array", "npn_array_ring",
                                 tmp_path / "none.gds", built("npn_array_ring"))
    assert status == 2
    assert "none.gds: no such file" in error
    assert len(lines) == 2 and all(line.startswith("ok ") for line in lines)


def test_cell_not_in_the_file(capsys):
    status, lines, _ = check(capsys, "--array", "npn_array_ring", "--string", "res_string_ring",
                             built("npn_array"))
    assert status == 2
    assert lines == [f"MISS npn_array_ring: cell not found in {built('npn_array')}",
                     f"MISS res_string_ring: cell not found in {built('npn_array')}"]


def test_cell_found_in_one_of_two_files(capsys):
    status, lines, _ = check(capsys, "--array", "npn_array_ring", built("npn_array"), built("npn_array_ring"))
    assert status == 0
    assert len(lines) == 2


def test_no_cell_named():
    result = command("build/gds/npn_array_ring.gds")
    assert result.returncode == 2
    assert "name at least one cell with --array, --string, --ring, --switch-rings or --block" in result.stderr


def test_no_file_named():
    result = command("--array", "npn_array_ring")
    assert result.returncode == 2
    assert "the following arguments are required: gds" in result.stderr
