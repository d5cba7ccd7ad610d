"""The tempsweep and psrr decks run on the schematic at tt, and their figures against a second reading."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from refcells import kit
from refcells.brokaw import probe
from refcells.brokaw import tempsweep as tempsweep_post

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def figures_of(text):
    """The figures that a run prints as name = number lines."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def run_deck(folder, lines, timeout=600):
    """ngspice in batch on a deck of the given lines, in folder; its output, after it ran clean."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    # the kit's own set-up for ngspice
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Error" not in result.stdout, result.stdout[-2000:]
    return result.stdout


def run_bench(name, folder, extra=(), vdd=3.3, deck=None):
    if deck is None:
        deck = (BUILD / "benches" / f"{name}.spice").read_text()
    header = [f"* {name} at tt, {vdd} V"] + kit.header("tt") + [f".param vdd={vdd}"]
    header += [f".include {BUILD / 'netlist' / cell}.spice" for cell in probe.BLOCK_CELLS]
    header += list(extra)
    body = deck.replace(".end\n", "").rstrip()
    return figures_of(run_deck(folder, header + [body, ".end"]))


def run_post(bench, folder=None, file=None):
    """A post script as signoff runs it, with SIGNOFF_DIR set to folder, and the figures it prints."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, "-m", f"refcells.brokaw.{bench}"] + ([str(file)] if file else [])
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return result, figures_of(result.stdout)


def table(path):
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip()[0].isalpha()]
    if not rows:
        raise ValueError(f"{path} holds no numbers")
    return np.array(rows)


@pytest.fixture(scope="module")
def tempsweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tempsweep")
    counts = run_bench("tempsweep", folder)
    assert counts["solved_again"] == 0 and counts["false_points"] == 0
    result, figures = run_post("tempsweep", folder)
    assert result.returncode == 0, result.stderr
    return figures, folder


@pytest.fixture(scope="module")
def psrr(tmp_path_factory):
    folder = tmp_path_factory.mktemp("psrr")
    return run_bench("psrr", folder), folder


def test_tempsweep_prints_every_figure(tempsweep):
    figures, _ = tempsweep
    assert list(figures) == list(tempsweep_post.FAILING)
    for name, value in figures.items():
        assert math.isfinite(value), name


def test_figures_by_hand_from_the_swept_values(tempsweep):
    figures, folder = tempsweep
    data = table(folder / "tempsweep.txt")
    temps, vref, idd, ibias, ibias_b, state = (data[:, column] for column in range(6))
    assert temps[0] == -40 and temps[-1] == 125 and len(temps) == 34
    assert not state.any()
    at_27 = np.interp(27.0, temps, vref)
    box = (vref.max() - vref.min()) / (at_27 * (temps[-1] - temps[0])) * 1e6
    assert figures["tc_ppm"] == pytest.approx(box, abs=1e-5)
    assert figures["vref_min_v"] == pytest.approx(vref.min(), abs=1e-6)
    assert figures["vref_max_v"] == pytest.approx(vref.max(), abs=1e-6)
    assert figures["vref_27_v"] == pytest.approx(at_27, abs=1e-6)
    assert figures["idd_max_ua"] == pytest.approx(idd.max(), abs=1e-6)
    assert figures["ibias_27_ua"] == pytest.approx(np.interp(27.0, temps, ibias), abs=1e-6)
    for prefix, values in (("idd", idd), ("ibias_a", ibias), ("ibias_b", ibias_b)):
        assert figures[f"{prefix}_m40_ua"] == pytest.approx(values[0], abs=1e-6)
        assert figures[f"{prefix}_27_ua"] == pytest.approx(np.interp(27.0, temps, values), abs=1e-6)
        assert figures[f"{prefix}_125_ua"] == pytest.approx(values[-1], abs=1e-6)


def plain_op(folder, temp, vdd=3.3, models=None):
    """Vref, supply current and both bias currents at mid-scale code and one temperature, in a deck of its own.

    models are the lines that load the devices, tt of the kit where none are given.
    """
    lines = [f"brokaw at mid-scale, {vdd} V, {temp} C"] + (kit.header("tt") if models is None else list(models))
    lines += [f".include {path.resolve()}" for path in probe.block_paths(BUILD / "netlist")]
    lines += [
        "xdut vdd 0 vref vdd 0 0 0 0 ibias_a ibias_b brokaw",
        f"vdd vdd 0 {vdd}",
        f"vbias_a ibias_a 0 {probe.BIAS_LOAD_V}",
        f"vbias_b ibias_b 0 {probe.BIAS_LOAD_V}",
        f".temp {temp}",
        ".option gminsteps=20 reltol=1e-5",
        ".nodeset v(vref)=1.2",
        ".control",
        "set num_threads=1",
        "op",
        "let idd = -i(vdd) * 1e6",
        "let ibias_a = i(vbias_a) * 1e6",
        "let ibias_b = i(vbias_b) * 1e6",
        "wrdata op.txt v(vref) idd ibias_a ibias_b",
        ".endc",
        ".end",
    ]
    run_deck(folder, lines)
    # wrdata writes a scale before each value
    values = [float(word) for word in (folder / "op.txt").read_text().split()[1::2]]
    return dict(zip(("vref", "idd", "ibias_a", "ibias_b"), values))


@pytest.fixture(scope="module")
def plain_ops(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    return {temp: plain_op(folder / f"at{temp}", temp) for temp in (-40, 27, 50, 125)}


def test_sweep_matches_plain_ops(tempsweep, plain_ops):
    # both at reltol 1e-5, where the sweep and a separate deck agree to a few uV
    _, folder = tempsweep
    data = table(folder / "tempsweep.txt")
    for temp in (-40, 50, 125):
        row = int(np.argmin(abs(data[:, 0] - temp)))
        assert data[row, 0] == temp
        assert data[row, 1] == pytest.approx(plain_ops[temp]["vref"], abs=0.05e-3), f"{temp} C"


def test_currents_match_plain_ops(tempsweep, plain_ops):
    # 27 C is read between the sweep's 25 and 30 C points, which the near-linear currents allow
    figures, _ = tempsweep
    for temp, label in ((-40, "m40"), (27, "27"), (125, "125")):
        for prefix in ("idd", "ibias_a", "ibias_b"):
            assert figures[f"{prefix}_{label}_ua"] == pytest.approx(plain_ops[temp][prefix], rel=1e-3), \
                f"{prefix} at {temp} C"


def test_false_points_of_the_sweep_are_solved_again(tempsweep, tmp_path):
    _, folder = tempsweep
    deck = (BUILD / "benches" / "tempsweep.spice").read_text()
    checks = "* check each point against"
    assert checks in deck
    deck = deck.replace(checks, "let vrefs[10] = -3.8\nlet vrefs[11] = 0.604\nlet vrefs[33] = 1.1\n" + checks)
    counts = run_bench("tempsweep", tmp_path, deck=deck)
    assert counts["solved_again"] == 3 and counts["false_points"] == 0
    clean, again = table(folder / "tempsweep.txt"), table(tmp_path / "tempsweep.txt")
    assert list(again[:, 5]) == [1 if row in (10, 11, 33) else 0 for row in range(34)]
    assert again[:, 1] == pytest.approx(clean[:, 1], abs=0.05e-3)
    for column in (2, 3, 4):
        assert again[:, column] == pytest.approx(clean[:, column], rel=1e-4), column


def ladder_at_90(offset):
    """The tempsweep deck with 90 C read 0.604 V and every method there moved by offset."""
    deck = (BUILD / "benches" / "tempsweep.spice").read_text()
    checks = "* check each point against"
    ladder = [("let vrefs[k] = v(vref)\n", f"let vrefs[k] = v(vref) - ({offset}) * (k = 26)\n"),
              ("let vrefs[k] = v(vref)[last]\n", f"let vrefs[k] = v(vref)[last] - ({offset}) * (k = 26)\n")]
    deck = deck.replace(checks, "let vrefs[26] = 0.604\n" + checks)
    for old, new in ladder:
        assert old in deck
        deck = deck.replace(old, new)
    return deck


def test_false_point_fails_the_figures(tmp_path):
    # each method of the ladder reads 90 C low by its own amount, so none agree and it stays off
    counts = run_bench("tempsweep", tmp_path, deck=ladder_at_90("0.4 + 0.1 * method"))
    assert counts["false_points"] == 1 and counts["confirmed"] == 0
    result, figures = run_post("tempsweep", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == tempsweep_post.FAILING
    assert "90 C stayed false after four methods" in result.stdout


def test_point_that_the_power_up_confirms_stands(tempsweep, tmp_path):
    # every method reads 90 C half a volt low alike, so the power-up agrees and the point is kept
    _, folder = tempsweep
    counts = run_bench("tempsweep", tmp_path, deck=ladder_at_90("0.5"))
    assert counts["false_points"] == 0 and counts["confirmed"] >= 1
    data = table(tmp_path / "tempsweep.txt")
    assert data[26, 5] == 3 and data[26, 1] < 1.0
    # the currents at 90 C are the power-up's own, which settle on the sweep's
    assert data[26, 2:5] == pytest.approx(table(folder / "tempsweep.txt")[26, 2:5], rel=1e-3)
    result, figures = run_post("tempsweep", tmp_path)
    assert result.returncode == 0 and "tempsweep:" not in result.stdout
    assert figures["vref_min_v"] == pytest.approx(data[26, 1], abs=1e-6)


def test_ibias_b_is_read_from_its_own_source(tempsweep, tmp_path):
    # ibias_b's node at 2.0 V moves its current alone, also where the power-up solved 90 C again
    _, folder = tempsweep
    load = "vbias_b ibias_b 0 dc 1.0"
    deck = ladder_at_90("0.5")
    assert load in deck
    run_bench("tempsweep", tmp_path, deck=deck.replace(load, "vbias_b ibias_b 0 dc 2.0"))
    clean, moved = table(folder / "tempsweep.txt"), table(tmp_path / "tempsweep.txt")
    assert moved[26, 5] == 3
    assert moved[:, 3] == pytest.approx(clean[:, 3], rel=1e-3)
    assert all(abs(moved[:, 4] / moved[:, 3] - 1) > 0.01)
    assert moved[26, 4] == pytest.approx((moved[25, 4] + moved[27, 4]) / 2, rel=1e-3)


# tempsweep post script on written tables

def tempsweep_case(name, folder):
    shutil.copy(CASES / "tempsweep" / name, folder / tempsweep_post.TABLE)
    return run_post("tempsweep", folder)


def test_tempsweep_post_by_hand(tmp_path):
    # vref = 1.2 V - 0.2 uV/C2 * (T - 45 C)^2, idd rising 18 to 27.9 uA, ibias_a 14 nA/C from 3.08 uA
    # and ibias_b 13.6 nA/C from 3.02 uA, so a swap of the two bias columns shows
    result, figures = tempsweep_case("bow.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    at_27 = 1.19992 + 0.4 * (1.199955 - 1.19992)
    assert figures["vref_min_v"] == pytest.approx(1.198555, abs=1e-6)
    assert figures["vref_max_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vref_27_v"] == pytest.approx(at_27, abs=1e-6)
    assert figures["tc_ppm"] == pytest.approx(0.001445 / (at_27 * 165) * 1e6, abs=1e-5)
    assert figures["idd_max_ua"] == pytest.approx(27.9, abs=1e-6)
    assert figures["ibias_27_ua"] == pytest.approx(4.018, abs=1e-6)
    by_hand = {"idd_m40_ua": 18.0, "idd_27_ua": 22.02, "idd_125_ua": 27.9,
               "ibias_a_m40_ua": 3.08, "ibias_a_27_ua": 4.018, "ibias_a_125_ua": 5.39,
               "ibias_b_m40_ua": 3.02, "ibias_b_27_ua": 3.9312, "ibias_b_125_ua": 5.264}
    for name, value in by_hand.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("case, name, value, bound, above", [
    ("min_11699.txt", "vref_min_v", 1.1699, 1.17, False),
    ("min_11701.txt", "vref_min_v", 1.1701, 1.17, True),
    ("max_12701.txt", "vref_max_v", 1.2701, 1.27, True),
    ("max_12699.txt", "vref_max_v", 1.2699, 1.27, False),
    ("idd_6001.txt", "idd_max_ua", 60.01, 60, True),
    ("idd_5999.txt", "idd_max_ua", 59.99, 60, False),
])
def test_tempsweep_just_past_the_limits(case, name, value, bound, above, tmp_path):
    result, figures = tempsweep_case(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures[name] == pytest.approx(value, abs=1e-6)
    assert (figures[name] > bound) == above


@pytest.mark.parametrize("case, temp", [
    ("false_point.txt", 90),
    ("off_neighbours.txt", 90),
    ("below_zero.txt", 90),
    ("end_off_by_20p5mv.txt", 125),
])
def test_tempsweep_untrusted_point_fails_the_figures(case, temp, tmp_path):
    result, figures = tempsweep_case(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == tempsweep_post.FAILING
    reasons = [line for line in result.stdout.splitlines() if line.startswith("tempsweep:")]
    assert any(f"{temp} C " in line for line in reasons), result.stdout
    assert all("=" not in line for line in reasons)
    assert figures["vref_min_v"] < 1.17 and figures["vref_max_v"] > 1.27 and figures["idd_max_ua"] > 60


@pytest.mark.parametrize("case, offset", [("end_off_by_19p5mv.txt", 0.0195),
                                          ("confirmed_end_off_by_20p5mv.txt", 0.0205)])
def test_tempsweep_point_inside_the_tolerance_is_read(case, offset, tmp_path):
    # the second case is further off, but the power-up agreed with another method there
    result, figures = tempsweep_case(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "tempsweep:" not in result.stdout
    assert figures["vref_max_v"] == pytest.approx(1.2 - 2e-7 * 80 ** 2 + offset, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("short.txt", "33 rows from -40 to 120 C"),
    ("garbled.txt", "not a number"),
    ("garbled_ibias_b.txt", "line 28: not a number"),
    ("no_ibias_b.txt", "no column ibias_b_ua"),
    ("bad_state.txt", "state 0.5 in row 27"),
    (None, "no such waveform file"),
])
def test_tempsweep_unreadable_table_fails(case, message, tmp_path):
    if case:
        result, figures = tempsweep_case(case, tmp_path)
    else:
        result, figures = run_post("tempsweep", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_tempsweep_no_run_folder_fails():
    result, figures = run_post("tempsweep")
    assert result.returncode != 0
    assert not figures and "=" not in result.stdout


def test_bias_current_by_hand(tempsweep):
    # the mirror copies the branch current into each bias output, about 4 uA at 27 C
    figures, _ = tempsweep
    assert 3.0 < figures["ibias_27_ua"] < 5.0


def test_psrr_from_the_same_run(psrr):
    figures, folder = psrr
    data = table(folder / "psrr.txt")
    frequency, real, imaginary = data[:, 0], data[:, 1], data[:, 2]
    index = int(np.argmin(abs(frequency - 1e3)))
    assert frequency[index] == pytest.approx(1e3, rel=1e-6)
    by_hand = 20 * math.log10(1.0 / math.hypot(real[index], imaginary[index]))
    assert figures["psrr_1k_db"] == pytest.approx(by_hand, abs=0.01)
    assert figures["psrr_1k_db"] > figures["psrr_10k_db"] > figures["psrr_100k_db"]


def test_worse_rejection_reads_lower(psrr, tmp_path):
    # 1 nF from vdd to vref couples the supply in at 1 kHz and leaves the operating point alone
    figures, _ = psrr
    leaky = run_bench("psrr", tmp_path, extra=["cleak vdd vref 1n"])
    assert leaky["psrr_1k_db"] < figures["psrr_1k_db"] - 3


def test_missing_table_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError, match="holds no numbers"):
        table(tmp_path / "empty.txt")


@pytest.mark.xfail(strict=True, reason="listed miss: a 2 Mohm leak from vdd to vref reads 48.70 dB "
                   "against 48.81 dB clean at tt and 3.3 V with the compensated block; the leak couples "
                   "only the closed loop's output impedance (about 400 ohm) over 2 Mohm, about -74 dB, "
                   "so it is no case of worse rejection here (before the compensation it read 76.3 "
                   "against 70.1 dB)")
def test_resistive_leak_reads_lower(psrr, tmp_path):
    figures, _ = psrr
    leaky = run_bench("psrr", tmp_path, extra=["rleak vdd vref 2e6"])
    assert leaky["psrr_1k_db"] < figures["psrr_1k_db"] - 3
