import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from refcells import trim
from refcells.brokaw import design

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "trim"

# a table in exact binary steps, so that half a step is a true tie
STEP = 2.0 ** -9
TABLE = [1.25 - code * STEP for code in range(trim.CODES)]
TARGET = TABLE[trim.MIDSCALE] + 3 * 2.0 ** -12
SUPPLY = 3.3


def reading(code):
    """The reading at which a part trims to code exactly."""
    return TARGET + (code - trim.MIDSCALE) * STEP


def pick(value, supply=SUPPLY):
    return trim.pick(value, supply, TARGET, TABLE)


# codes by hand

@pytest.mark.parametrize("code", [0, 11, 16, 19, 31])
def test_reading_on_a_code(code):
    result = pick(reading(code))
    assert (result.code, result.wanted, result.clamped) == (code, code, False)
    assert result.error_mv == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("wanted, code, error_mv", [(-1, 0, -STEP * 1000), (32, 31, STEP * 1000),
                                                     (-4, 0, -4 * STEP * 1000)])
def test_past_an_end_is_clamped_with_its_error(wanted, code, error_mv):
    result = pick(reading(wanted))
    assert (result.code, result.wanted, result.clamped) == (code, wanted, True)
    assert result.error_mv == pytest.approx(error_mv, abs=1e-9)


def test_half_a_step_goes_to_the_lower_code():
    # between codes 18 and 19 the two predictions lie exactly as far from the target
    result = pick(reading(18.5))
    assert (result.code, result.clamped) == (18, False)
    assert result.error_mv == pytest.approx(STEP / 2 * 1000, abs=1e-9)
    assert pick(reading(18.5) + 1e-6).code == 19
    assert pick(reading(18.5) - 1e-6).code == 18


def test_higher_reading_takes_a_higher_code():
    # vref falls with the code, so a part that reads high is trimmed down
    assert pick(TARGET + 3 * STEP).code == 19
    assert pick(TARGET - 5 * STEP).code == 11


def test_tie_at_the_clamp():
    # the tie is settled before the clamp, so the part is flagged clamped at code 0's own error
    result = pick(reading(-0.5))
    assert (result.code, result.wanted, result.clamped) == (0, -1, True)
    assert result.error_mv == pytest.approx(-STEP / 2 * 1000, abs=1e-9)


# readings that must stop

@pytest.mark.parametrize("value", [None, "", "abc", "1.2.3", "1,2", math.nan, math.inf, -math.inf, True, [1.2]])
def test_missing_or_garbled_reading_stops(value):
    with pytest.raises(trim.TrimError):
        pick(value)


@pytest.mark.parametrize("value", [0.0, -0.1, SUPPLY, SUPPLY + 0.01])
def test_reading_outside_the_supply_stops(value):
    with pytest.raises(trim.TrimError):
        pick(value)


def test_reading_as_text_is_read():
    assert pick(f"{reading(19):.12f}").code == 19


@pytest.mark.parametrize("supply", [None, "x", 0.0, -3.3, math.nan])
def test_bad_supply_stops(supply):
    with pytest.raises(trim.TrimError):
        pick(1.2, supply)


@pytest.mark.parametrize("table", [TABLE[:-1], TABLE + [1.0], list(reversed(TABLE)),
                                   TABLE[:5] + [TABLE[4]] + TABLE[6:], TABLE[:3] + [math.nan] + TABLE[4:],
                                   TABLE[:31] + ["x"]])
def test_bad_table_stops(table):
    with pytest.raises(trim.TrimError):
        trim.pick(1.2, SUPPLY, TARGET, table)


def test_design_constants():
    target, table = trim.constants()
    assert len(table) == trim.CODES
    assert min(table) < target < max(table)
    # the typical part reads its own table, so it trims to the nearest code
    nearest = min(range(trim.CODES), key=lambda code: (abs(table[code] - target), code))
    assert trim.pick(table[trim.MIDSCALE], 3.3).code == nearest


def test_tester_command_line():
    command = [sys.executable, "-m", "refcells.trim"]
    target, table = trim.constants()
    good = subprocess.run(command + [f"{table[trim.MIDSCALE]:.6f}", "3.3"], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and "code = " in good.stdout
    bad = subprocess.run(command + ["1.2x", "3.3"], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and "not a number" in bad.stderr
    low = subprocess.run(command + ["4.0", "3.3"], cwd=ROOT, capture_output=True, text=True)
    assert low.returncode != 0 and "outside 0 V" in low.stderr


# range margin

@pytest.mark.parametrize("values, target, margin", [
    ([1.25, 1.24, 1.20], 1.23, 20.0),
    ([1.25, 1.24, 1.20], 1.245, 5.0),
    ([1.25, 1.24, 1.20], 1.26, -10.0),
    ([1.25, 1.24, 1.20], 1.19, -10.0),
    ([1.20, 1.24, 1.25], 1.19, -10.0),
])
def test_margin(values, target, margin):
    assert trim.margin_mv(values, target) == pytest.approx(margin)


# the post script on tables written here

TEMPS = [-40.0 + 5 * index for index in range(14)] + [27.0] + [30.0 + 5 * index for index in range(20)]


def curve(code, temp, offset=0.0):
    """A bandgap-like bow, 2.5 mV apart a code, peaking at 45 C."""
    return 1.2178 + offset - (code - 16) * 0.0025 - 1e-7 * (temp - 45.0) ** 2


def write_table(folder, change=None, offset=0.0, supply=3.3, temps=TEMPS):
    rows = []
    for code in range(trim.CODES):
        for temp in temps:
            rows.append([code, temp, curve(code, temp, offset), 0, supply])
    if change:
        change(rows, temps)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" point code temp vref state supply"]
    lines += [" ".join(f"{value:.9e}" for value in [index] + row) for index, row in enumerate(rows)]
    (folder / trim.TABLE).write_text("\n".join(lines) + "\n")
    return rows


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "refcells.trim"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures


TABLE_27 = [curve(code, 27.0) for code in range(trim.CODES)]
TARGET_27 = curve(16, 27.0) + 0.0004


def test_smooth_table_by_hand(tmp_path):
    write_table(tmp_path, offset=0.006)
    lines = trim.report(tmp_path, target=TARGET_27, table=TABLE_27, stated=TARGET_27 - 0.025)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}

    # reading 6 mV high: 5.6 mV over the target is 2.24 steps, so code 18 leaves 0.6 mV
    assert figures["code"] == 18
    assert figures["error_mv"] == pytest.approx(5.6 - 2 * 2.5, abs=1e-6)
    assert figures["error_mv"] == pytest.approx(figures["expected_error_mv"], abs=1e-6)

    # the bow peaks at 45 C and is lowest at -40 C: 85 squared times 1e-7 V
    middle = curve(18, 27.0, 0.006)
    assert figures["tc_ppm"] == pytest.approx(85.0 ** 2 * 1e-7 / (middle * 165) * 1e6, rel=1e-6)
    assert figures["bow_pct"] == pytest.approx(85.0 ** 2 * 1e-7 / middle * 100, abs=1e-6)

    # 27 C range from code 31 to code 0, the target nearer the top
    top, bottom = curve(0, 27.0, 0.006), curve(31, 27.0, 0.006)
    assert figures["margin_mv"] == pytest.approx(min(top - TARGET_27, TARGET_27 - bottom) * 1000, rel=1e-6)
    assert (figures["false_points"], figures["solved_again"]) == (0, 0)


def test_reading_past_the_range_is_clamped(tmp_path):
    # 60 mV low needs code -8; code 0 leaves the part 20 mV under the target
    write_table(tmp_path, offset=-0.060)
    lines = trim.report(tmp_path, target=TARGET_27, table=TABLE_27, stated=TARGET_27 - 0.025)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert (int(figures["code"]), int(figures["clamped"])) == (0, 1)
    assert float(figures["error_mv"]) == pytest.approx(-60.4 + 40.0, abs=1e-6)
    assert float(figures["margin_mv"]) < 0


def false_point(kind, value):
    def change(rows, temps):
        index = 20 * len(temps) + temps.index(125.0)
        rows[index][2] = value
        rows[index][3] = kind
    return change


@pytest.mark.parametrize("kind, value, reason", [
    (2, 1.19, "stayed false"),
    (1, 0.604, "off the line"),
    (0, -3.6, "outside 0 V"),
    (0, 3.31, "outside 0 V"),
    (0, curve(20, 125.0) + 0.0035, "off the line"),
])
def test_false_point_prints_failing_figures(tmp_path, kind, value, reason):
    write_table(tmp_path, false_point(kind, value))
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert reason in result.stdout and "code 20 at 125 C" in result.stdout
    assert figures["tc_ppm"] > 50 and figures["margin_mv"] < 0 and figures["false_points"] >= 1


def test_point_just_inside_the_tolerance_is_kept(tmp_path):
    write_table(tmp_path, false_point(0, curve(20, 125.0) + 0.0025))
    result, figures = post(tmp_path)
    assert result.returncode == 0 and figures["false_points"] == 0
    assert figures["tc_ppm"] < 50


def test_point_kept_by_two_methods_stands(tmp_path):
    write_table(tmp_path, false_point(3, curve(20, 125.0) + 0.0035))
    result, figures = post(tmp_path)
    assert result.returncode == 0 and figures["false_points"] == 0 and figures["confirmed"] == 1


def test_steep_slope_is_no_suspect(tmp_path):
    # a fault part falling 3 mV/C is a straight line, which the end checks follow
    def change(rows, temps):
        for row in rows:
            row[2] -= 0.003 * (row[1] - 27.0)
    write_table(tmp_path, change)
    result, figures = post(tmp_path)
    assert result.returncode == 0 and figures["false_points"] == 0
    assert figures["tc_ppm"] > 2000


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "no_code", "no_27", "short", "state", "order",
                                  "two_supplies"])
def test_bad_table_fails(tmp_path, case):
    def drop_code(rows, temps):
        del rows[5 * len(temps):6 * len(temps)]

    def swap(rows, temps):
        rows[3], rows[4] = rows[4], rows[3]

    def state(rows, temps):
        rows[7][3] = 5

    def supplies(rows, temps):
        rows[7][4] = 3.6

    if case == "missing":
        pass
    elif case == "empty":
        (tmp_path / trim.TABLE).write_text("")
    elif case == "garbled":
        write_table(tmp_path)
        text = (tmp_path / trim.TABLE).read_text().splitlines()
        text[40] = text[40].replace("e+00", "e+0x", 1)
        (tmp_path / trim.TABLE).write_text("\n".join(text) + "\n")
    elif case == "no_code":
        write_table(tmp_path, drop_code)
    elif case == "no_27":
        write_table(tmp_path, temps=[temp for temp in TEMPS if temp != 27.0])
    elif case == "short":
        write_table(tmp_path)
        text = (tmp_path / trim.TABLE).read_text().splitlines()
        (tmp_path / trim.TABLE).write_text("\n".join(text[:-1]) + "\n")
    elif case == "state":
        write_table(tmp_path, state)
    elif case == "order":
        write_table(tmp_path, swap)
    elif case == "two_supplies":
        write_table(tmp_path, supplies)
    result, _ = post(tmp_path)
    assert result.returncode != 0
    assert "trim:" in result.stderr


def test_no_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "refcells.trim"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# the generator of the design table's trim constants

def linear_sweep(zero_code):
    # a tilt that changes sign at zero_code, so that the box TC is least exactly there
    temps = [-40.0, 27.0, 125.0]
    vref = {(code, temp): 1.25 - code * 0.002 + (code - zero_code) * 1e-5 * (temp - 27.0)
            for code in range(trim.CODES) for temp in temps}
    state = {point: 0 for point in vref}
    return trim.Sweep(temps, vref, state, 3.3)


@pytest.mark.parametrize("zero_code", [15.3, 0.0, 30.71])
def test_least_tc_between_codes(zero_code):
    from refcells.brokaw import trimtable
    position, target, tc_ppm = trimtable.least(linear_sweep(zero_code))
    assert position == pytest.approx(zero_code, abs=1e-9)
    assert target == pytest.approx(1.25 - zero_code * 0.002, abs=1e-9)
    assert tc_ppm == pytest.approx(0, abs=1e-6)


KEPT = {"stated_run": "stated run", "stated_target_v": 1.19, "stated_target_code": 28.0,
        "stated_least_tc_ppm": 2.5, "silicon_offset_mv": -25.8}


def test_section_is_replaced_or_added():
    from refcells.brokaw import trimtable
    new = trimtable.section(linear_sweep(15.3), KEPT)
    assert "target_code = 15.30" in new and new.count("\n    ") == 4
    text = "[core]\nemitter_ratio = 8\n\n[trim]\ntarget_v = 1.0\nvref_27_v = [\n    1.0,\n]\n\n[later]\nx = 1\n"
    replaced = trimtable.replace(text, new)
    assert replaced.startswith("[core]\nemitter_ratio = 8\n\n[trim]\n") and replaced.endswith("[later]\nx = 1\n")
    assert "target_v = 1.0\n" not in replaced and replaced.count("[trim]") == 1
    added = trimtable.replace("[core]\nemitter_ratio = 8\n", new)
    assert added == "[core]\nemitter_ratio = 8\n\n" + new


def test_generator_keeps_the_offset_and_the_stated_target():
    from refcells.brokaw import trimtable
    text = design.TABLE.read_text().replace("silicon_offset_mv = 0.0", "silicon_offset_mv = -25.8")
    kept = trimtable.kept_keys(text)
    assert kept["silicon_offset_mv"] == -25.8 and kept["stated_target_v"] == design.load().trim.stated_target_v
    new = trimtable.section(linear_sweep(15.3), kept)
    assert "silicon_offset_mv = -25.8\n" in new and "target_code = 15.30" in new
    assert f"stated_target_v = {design.load().trim.stated_target_v:.6f}\n" in new
    rewritten = trimtable.replace(text, new)
    path_text = tomllib.loads(rewritten)["trim"]
    assert path_text["silicon_offset_mv"] == -25.8 and path_text["stated_target_code"] == kept["stated_target_code"]


def test_stated_run_replaces_the_stated_keys_only():
    from refcells.brokaw import trimtable
    new = trimtable.section(linear_sweep(15.3), KEPT, stated=linear_sweep(27.5))
    section = tomllib.loads(new)["trim"]
    assert section["target_code"] == pytest.approx(15.3) and section["stated_target_code"] == pytest.approx(27.5)
    assert section["stated_target_v"] == pytest.approx(1.25 - 27.5 * 0.002)
    assert section["silicon_offset_mv"] == -25.8


@pytest.mark.parametrize("key", ["silicon_offset_mv", "stated_target_v"])
def test_generator_stops_without_a_kept_key(key):
    from refcells.brokaw import trimtable
    kept = {name: value for name, value in KEPT.items() if name != key}
    with pytest.raises(trimtable.TableError, match=key):
        trimtable.section(linear_sweep(15.3), kept)


# the tester's offset

def offset_table(tmp_path, offset_mv):
    path = tmp_path / "design.toml"
    text = design.TABLE.read_text()
    assert "silicon_offset_mv = 0.0\n" in text
    path.write_text(text.replace("silicon_offset_mv = 0.0\n", f"silicon_offset_mv = {offset_mv}\n"))
    return path


def test_bench_figures_ignore_the_offset(tmp_path):
    write_table(tmp_path / "run", offset=0.006)
    plain = trim.report(tmp_path / "run")
    moved = trim.report(tmp_path / "run", offset_table(tmp_path, -25.8))
    assert moved == plain and any(line.startswith("tc_ppm = ") for line in plain)


def test_tester_with_the_offset_picks_the_stated_code(tmp_path):
    # the offset from the signed-off target to the stated one, -26.2 mV, takes the nominal part from
    # code 10 to code 21, whose 27 C value lies nearest the stated target
    _, table = trim.constants()
    path = offset_table(tmp_path, -26.2)
    picked, offset_mv = trim.tester(table[trim.MIDSCALE], 3.3, path)
    assert (picked.code, offset_mv) == (21, -26.2)
    plain, offset_mv = trim.tester(table[trim.MIDSCALE], 3.3)
    assert (plain.code, offset_mv) == (10, 0.0)


def test_offset_of_the_wrong_type_stops(tmp_path):
    path = offset_table(tmp_path, '"-25.8"')
    with pytest.raises(design.DesignError, match="silicon_offset_mv"):
        trim.tester(1.2178, 3.3, path)


# the part's own least code and the stated target, on tilted tables

def tilted(folder, zero_code, offset=0.0):
    """Each code tilts with temperature by (code - zero_code) x 10 uV/C, so zero_code is flat."""
    def change(rows, temps):
        for row in rows:
            row[2] = 1.25 + offset - row[0] * 0.0025 + (row[0] - zero_code) * 1e-5 * (row[1] - 27.0)
    write_table(folder, change)


def figures_at(folder, target, stated):
    lines = trim.report(folder, target=target, table=[1.25 - code * 0.0025 for code in range(trim.CODES)],
                        stated=stated)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


@pytest.mark.parametrize("zero_code", [3, 28])
def test_least_code_by_hand(tmp_path, zero_code):
    # the flat code is the least, whether it lies low or high in the range
    tilted(tmp_path, zero_code)
    figures = figures_at(tmp_path, 1.25 - 16 * 0.0025, 1.25 - 28 * 0.0025)
    assert figures["least_code"] == zero_code
    assert figures["least_tc_ppm"] == pytest.approx(0.0, abs=1e-9)
    assert figures["least_vref_v"] == pytest.approx(1.25 - zero_code * 0.0025, abs=1e-9)


def test_least_code_tie_goes_to_the_lower_code(tmp_path):
    # flat halfway between codes 20 and 21, so both tilt by 5 uV/C
    tilted(tmp_path, 20.5)
    assert figures_at(tmp_path, 1.2, 1.2)["least_code"] == 20


def test_stated_target_by_hand(tmp_path):
    # the part reads 5 mV high: the signed-off target takes code 18, the stated one 30
    tilted(tmp_path, 28, offset=0.005)
    figures = figures_at(tmp_path, 1.25 - 16 * 0.0025, 1.25 - 28 * 0.0025)
    assert (figures["code"], figures["stated_code"]) == (18, 30)
    spread = abs(30 - 28) * 1e-5 * 165
    middle = 1.255 - 30 * 0.0025
    assert figures["stated_tc_ppm"] == pytest.approx(spread / (middle * 165) * 1e6, rel=1e-6)
    bottom = 1.255 - 31 * 0.0025
    assert figures["stated_margin_mv"] == pytest.approx((1.25 - 28 * 0.0025 - bottom) * 1000, rel=1e-6)


def test_stated_target_below_the_range_has_a_negative_margin(tmp_path):
    tilted(tmp_path, 28, offset=0.020)
    figures = figures_at(tmp_path, 1.2, 1.25 - 31 * 0.0025 - 0.0001)
    assert figures["stated_code"] == 31 and figures["stated_margin_mv"] < 0
