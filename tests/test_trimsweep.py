import shutil
from pathlib import Path

import pytest

from refcells import kit
from refcells.brokaw import design as design_table
from refcells.brokaw import hand, probe, trimsweep
from test_benches import BUILD, run_bench, run_deck, run_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trimsweep"
VDD = 3.3
CHECKED_CODES = (0, 1, 15, 16, 31)
CHECKS = "* check each code against"


def post(folder):
    return run_post("trimsweep", folder)


def post_case(name, folder):
    shutil.copy(CASES / name, folder / trimsweep.TABLE)
    return post(folder)


# post script on written tables

@pytest.mark.parametrize("case, step_max, step_min, span", [
    ("backward_first.txt", 3.2, -3.2, 72.3),
    ("backward_last.txt", 3.2, -3.2, 72.3),
    ("double_first.txt", 5.0, 2.5, 81.0),
    ("double_last.txt", 5.0, 2.5, 81.0),
])
def test_figures_by_hand(case, step_max, step_min, span, tmp_path):
    # 2.5 mV steps, with a step backwards (vref rises 3.2 mV) or a double step (5.0 mV) placed
    # before or after the second-largest step
    result, figures = post_case(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["step_max_mv"] == pytest.approx(step_max, abs=1e-4)
    assert figures["step_min_mv"] == pytest.approx(step_min, abs=1e-4)
    assert figures["range_mv"] == pytest.approx(span, abs=1e-4)


def test_rising_sweep_reads_negative(tmp_path):
    # a higher code must lower vref, so a sweep rising 2.5 mV a code runs backwards throughout
    result, figures = post_case("rising.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["step_min_mv"] == pytest.approx(-2.5, abs=1e-4)
    assert figures["step_max_mv"] == pytest.approx(2.5, abs=1e-4)


@pytest.mark.parametrize("case, name, value, bound, above", [
    ("step_4001.txt", "step_max_mv", 4.001, 4.0, True),
    ("step_3999.txt", "step_max_mv", 3.999, 4.0, False),
    ("min_0499.txt", "step_min_mv", 0.499, 0.5, False),
    ("min_0501.txt", "step_min_mv", 0.501, 0.5, True),
])
def test_just_past_the_limits(case, name, value, bound, above, tmp_path):
    result, figures = post_case(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures[name] == pytest.approx(value, abs=1e-4)
    assert (figures[name] > bound) == above


@pytest.mark.parametrize("case, message", [
    ("short.txt", "31 rows where codes 0 to 31 are expected, missing 31"),
    ("garbled.txt", "not a number"),
    ("bad_state.txt", "state 4 in row 21"),
    ("no_state.txt", "no column state, supply"),
    (None, "no such waveform file"),
])
def test_unreadable_table_fails(case, message, tmp_path):
    if case:
        result, figures = post_case(case, tmp_path)
    else:
        result, figures = post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_no_run_folder_fails():
    result, figures = run_post("trimsweep")
    assert result.returncode != 0
    assert not figures and "=" not in result.stdout


@pytest.mark.parametrize("case, code", [
    ("false_point.txt", 20),
    ("off_neighbours.txt", 20),
    ("below_zero.txt", 20),
    ("above_supply.txt", 20),
    ("off_by_20p5mv.txt", 20),
    ("end_off_by_20p5mv.txt", 31),
])
def test_untrusted_point_fails_the_figures(case, code, tmp_path):
    # the run itself stands, so the rows fail on the figures rather than on a void run
    result, figures = post_case(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == trimsweep.FAILING
    reasons = [line for line in result.stdout.splitlines() if line.startswith("trimsweep:")]
    assert any(f"code {code} " in line for line in reasons), result.stdout
    assert all("=" not in line for line in reasons)
    assert figures["step_max_mv"] > 4 and figures["step_min_mv"] < 0.5


@pytest.mark.parametrize("case, step_max, step_min", [
    ("off_by_19p5mv.txt", 22.0, -17.0),
    ("solved_again.txt", 2.5, 2.5),
    # the power-up agreed with another method on code 20, so it stands off the line
    ("confirmed_off_by_20p5mv.txt", 23.0, -18.0),
])
def test_point_inside_the_tolerance_is_read(case, step_max, step_min, tmp_path):
    result, figures = post_case(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "trimsweep:" not in result.stdout
    assert figures["step_max_mv"] == pytest.approx(step_max, abs=1e-4)
    assert figures["step_min_mv"] == pytest.approx(step_min, abs=1e-4)


# the deck at tt against plain operating points

def plain_op(code, folder):
    """Vref of the block with its trim inputs tied to the code, in a deck of its own."""
    lines = [f"brokaw at code {code}, tt, {VDD} V"] + kit.header("tt")
    lines += [f".include {path.resolve()}" for path in probe.block_paths(BUILD / "netlist")]
    lines += [
        "xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 ibias_a ibias_b brokaw",
        f"vdd vdd 0 {VDD}",
        f"vbias_a ibias_a 0 {probe.BIAS_LOAD_V}",
        f"vbias_b ibias_b 0 {probe.BIAS_LOAD_V}",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 {VDD if code >> bit & 1 else 0}" for bit in range(hand.BITS)]
    lines += [
        # the sweep's own tolerance, as vref moves by up to 0.4 mV at the default
        ".option gminsteps=20 reltol=1e-5",
        ".nodeset v(vref)=1.2",
        ".control",
        "set num_threads=1",
        "op",
        "wrdata vref.txt v(vref)",
        ".endc",
        ".end",
    ]
    run_deck(folder, lines)
    words = (folder / "vref.txt").read_text().split()
    return float(words[-1])


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trimsweep")
    counts = run_bench("trimsweep", folder, vdd=VDD)
    assert counts["solved_again"] == 0 and counts["false_points"] == 0
    return trimsweep.read(folder / trimsweep.TABLE)["vref"], folder


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    return {code: plain_op(code, folder / f"code{code}") for code in CHECKED_CODES}


def test_sweep_matches_plain_ops(sweep, plain):
    values, _ = sweep
    for code in CHECKED_CODES:
        assert values[code] == pytest.approx(plain[code], abs=0.05e-3), f"code {code}"
    for low, high in ((0, 1), (15, 16)):
        step = values[low] - values[high]
        assert step == pytest.approx(plain[low] - plain[high], abs=0.05e-3), f"codes {low} to {high}"


def test_sweep_step_against_hand(sweep):
    # the hand LSB at 27 C holds the tail current at mid-scale and takes no resistor TC
    values, _ = sweep
    mean_step = (values[0] - values[-1]) / 31 * 1e3
    assert mean_step == pytest.approx(hand.lsb_mv(design_table.load(), "nom", 27.0), rel=0.02)


def test_post_on_the_sweep(sweep):
    values, folder = sweep
    result, figures = post(folder)
    assert result.returncode == 0, result.stderr
    changes = [(after - before) * 1e3 for before, after in zip(values, values[1:])]
    assert figures["step_max_mv"] == pytest.approx(max(abs(change) for change in changes), abs=1e-4)
    assert figures["step_min_mv"] == pytest.approx(min(-change for change in changes), abs=1e-4)
    assert 2.0 < figures["step_min_mv"] <= figures["step_max_mv"] < 3.0


# the deck's own checks, on a code set off by hand

def poked(changes=(), ladder=()):
    deck = (BUILD / "benches" / "trimsweep.spice").read_text()
    assert CHECKS in deck
    deck = deck.replace(CHECKS, "".join(f"{line}\n" for line in changes) + CHECKS)
    for old, new in ladder:
        assert old in deck
        deck = deck.replace(old, new)
    return deck


def test_false_code_is_solved_again(sweep, tmp_path):
    values, _ = sweep
    counts = run_bench("trimsweep", tmp_path, vdd=VDD, deck=poked(["let vrefs[20] = 0.604"]))
    assert counts["solved_again"] == 1 and counts["false_points"] == 0
    again = trimsweep.read(tmp_path / trimsweep.TABLE)
    assert again["state"][20] == trimsweep.SOLVED_AGAIN
    assert again["vref"][20] == pytest.approx(values[20], abs=0.05e-3)
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["step_max_mv"] < 3.0


def ladder_at_20(offset):
    return [("let vrefs[n] = v(vref)\n", f"let vrefs[n] = v(vref) - ({offset}) * (n = 20)\n"),
            ("let vrefs[n] = v(vref)[last]\n", f"let vrefs[n] = v(vref)[last] - ({offset}) * (n = 20)\n")]


def test_code_that_the_power_up_confirms_stands(tmp_path):
    # every method reads code 20 half a volt low alike, so the power-up agrees and the code is kept
    counts = run_bench("trimsweep", tmp_path, vdd=VDD, deck=poked(["let vrefs[20] = 0.604"], ladder_at_20("0.5")))
    assert counts["false_points"] == 0 and counts["confirmed"] >= 1
    again = trimsweep.read(tmp_path / trimsweep.TABLE)
    assert again["state"][20] == trimsweep.CONFIRMED and again["vref"][20] < 1.0
    result, figures = post(tmp_path)
    assert result.returncode == 0 and "trimsweep:" not in result.stdout
    assert figures["step_max_mv"] > 100


def test_code_that_stays_false_fails_the_figures(tmp_path):
    # each method of the ladder reads code 20 low by its own amount, so none agree and it stays off
    ladder = ladder_at_20("0.4 + 0.1 * method")
    counts = run_bench("trimsweep", tmp_path, vdd=VDD, deck=poked(["let vrefs[20] = 0.604"], ladder))
    assert counts["false_points"] == 1 and counts["confirmed"] == 0
    assert trimsweep.read(tmp_path / trimsweep.TABLE)["state"][20] == trimsweep.FALSE
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == trimsweep.FAILING
    assert "code 20 stayed false after four methods" in result.stdout
