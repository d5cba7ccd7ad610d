"""The trim deck in ngspice, its post script, and the design table's trim constants."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from refcells import kit, trim
from refcells.brokaw import design, probe, trimtable
from test_benches import BUILD, ROOT, figures_of, run_deck, table

# name: MOS corner, resistor corner, supply
CORNERS = {"tt": ("tt", "nom", 3.3), "ss_cold": ("ss", "high", 2.7), "ff_hot": ("ff", "low", 3.6)}
COMPARED_C = (-40.0, 27.0, 125.0)


def run_at(bench, folder, corner, netlist=BUILD / "netlist"):
    process, res, vdd = CORNERS[corner]
    deck = (BUILD / "benches" / f"{bench}.spice").read_text().replace(".end\n", "").rstrip()
    lines = [f"* {bench} at {corner}"] + kit.header(process, res) + [f".param vdd={vdd}"]
    lines += [f".include {path.resolve()}" for path in probe.block_paths(netlist)]
    lines += [deck, ".end"]
    return figures_of(run_deck(folder, lines, timeout=900))


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "refcells.trim"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    return result, figures_of(result.stdout)


def ratio_4to1(folder):
    """The block's netlists with four of Q2's eight units made dummies, as the npn_ratio_4to1 patch does."""
    shutil.copytree(BUILD / "netlist", folder)
    path = folder / "npn_array_ring.spice"
    text = path.read_text()
    for unit in range(5, 9):
        line = f"XQ2_{unit} C2 B2 E2 SUB "
        assert line in text
        text = text.replace(line, f"XQ2_{unit} SUB SUB SUB SUB ")
    path.write_text(text)
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("trim_bench")
    jobs = {
        "trim_tt": ("trim", "tt", BUILD / "netlist"),
        "trim_ss_cold": ("trim", "ss_cold", BUILD / "netlist"),
        "trim_ff_hot": ("trim", "ff_hot", BUILD / "netlist"),
        "trim_4to1": ("trim", "ff_hot", ratio_4to1(base / "netlist_4to1")),
        "tempsweep_ss_cold": ("tempsweep", "ss_cold", BUILD / "netlist"),
        "tempsweep_ff_hot": ("tempsweep", "ff_hot", BUILD / "netlist"),
        "trimsweep_tt": ("trimsweep", "tt", BUILD / "netlist"),
    }

    def one(name):
        bench, corner, netlist = jobs[name]
        return name, run_at(bench, base / name, corner, netlist)

    with ThreadPoolExecutor(max_workers=2) as pool:
        printed = dict(pool.map(one, jobs))
    return {name: (printed[name], base / name) for name in jobs}


def trim_figures(runs, name):
    result, figures = post(runs[name][1])
    assert result.returncode == 0, result.stderr
    return result, figures


def swept(folder):
    data = table(folder / trim.TABLE)
    return {(int(row[1]), row[2]): row[3] for row in data}, sorted({row[2] for row in data})


# the bench on the typical part and two outer corners

@pytest.mark.parametrize("name", ["trim_tt", "trim_ss_cold", "trim_ff_hot"])
def test_figures_by_hand_from_the_swept_values(runs, name):
    result, figures = trim_figures(runs, name)
    assert "trim:" not in result.stdout and figures["false_points"] == 0
    vref, temps = swept(runs[name][1])
    target, nominal = trim.constants()

    # the routine by hand: the reading moved by the nominal table, nearest to the target
    reading = vref[16, 27.0]
    predicted = [reading + nominal[code] - nominal[16] for code in range(32)]
    code = min(range(32), key=lambda other: abs(predicted[other] - target))
    assert figures["code"] == code and figures["clamped"] == 0
    assert figures["reading_v"] == pytest.approx(reading, abs=1e-6)

    curve = np.array([vref[code, temp] for temp in temps])
    middle = vref[code, 27.0]
    assert temps[0] == -40 and temps[-1] == 125 and 27.0 in temps and len(temps) == 17
    assert figures["tc_ppm"] == pytest.approx((curve.max() - curve.min()) / (middle * 165) * 1e6, abs=1e-5)
    assert figures["bow_pct"] == pytest.approx((curve.max() - curve.min()) / middle * 100, abs=1e-5)
    assert figures["error_mv"] == pytest.approx((middle - target) * 1000, abs=1e-5)
    column = [vref[other, 27.0] for other in range(32)]
    assert figures["margin_mv"] == pytest.approx(min(max(column) - target, target - min(column)) * 1000, abs=1e-5)

    # the part's own least code, and the same reading trimmed to the stated target
    def box(code):
        curve = [vref[code, temp] for temp in temps]
        return (max(curve) - min(curve)) / (vref[code, 27.0] * 165) * 1e6

    least = min(range(32), key=lambda other: (box(other), other))
    assert figures["least_code"] == least and figures["least_tc_ppm"] == pytest.approx(box(least), abs=1e-5)
    assert figures["least_vref_v"] == pytest.approx(vref[least, 27.0], abs=1e-6)
    stated = design.load().trim.stated_target_v
    stated_code = min(range(32), key=lambda other: abs(predicted[other] - stated))
    assert figures["stated_code"] == stated_code
    assert figures["stated_tc_ppm"] == pytest.approx(box(stated_code), abs=1e-5)
    assert figures["stated_margin_mv"] == pytest.approx(min(max(column) - stated, stated - min(column)) * 1000,
                                                        abs=1e-5)


def test_typical_part_least_code_and_stated_code(runs):
    # with no mismatch the least code is the design table's target rounded, and the stated target's code
    # is the one whose 27 C value lies nearest it: 21, although the interpolated code 21.53 rounds up,
    # because the steps between codes are not equal
    _, figures = trim_figures(runs, "trim_tt")
    table = design.load()
    values = table.trim.vref_27_v
    nearest = min(range(len(values)), key=lambda code: abs(values[code] - table.trim.stated_target_v))
    assert figures["least_code"] == round(table.trim.target_code)
    assert figures["stated_code"] == nearest == 21
    assert figures["least_tc_ppm"] <= figures["tc_ppm"] + 1e-9


def test_typical_part_trims_to_its_table(runs):
    # no mismatch at tt, so the reading is the table's own mid-scale value and the error is as predicted
    _, figures = trim_figures(runs, "trim_tt")
    assert figures["error_mv"] == pytest.approx(figures["expected_error_mv"], abs=0.01)
    assert abs(figures["error_mv"]) < 2.2 / 2


def test_picked_code_against_the_trim_sweep(runs):
    # a second run: trimsweep's 27 C codes at tt, and the code whose vref lies nearest the target
    _, figures = trim_figures(runs, "trim_tt")
    data = table(runs["trimsweep_tt"][1] / "trimsweep.txt")
    target, _ = trim.constants()
    nearest = int(data[np.argmin(abs(data[:, 1] - target)), 0])
    assert figures["code"] == nearest
    vref, _ = swept(runs["trim_tt"][1])
    assert [vref[code, 27.0] for code in range(32)] == pytest.approx(list(data[:, 1]), abs=0.05e-3)


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_trim_deck_steps_temperature(runs, corner):
    # the mid-scale code against tempsweep's DC temperature curve, 27 C taken between 25 and 30 C there
    vref, _ = swept(runs[f"trim_{corner}"][1])
    curve = table(runs[f"tempsweep_{corner}"][1] / "tempsweep.txt")
    for temp in COMPARED_C:
        assert vref[16, temp] == pytest.approx(np.interp(temp, curve[:, 0], curve[:, 1]), abs=0.05e-3), temp
    # and the deck does move with temperature, by more than a code over the range
    assert abs(vref[16, -40.0] - vref[16, 27.0]) + abs(vref[16, 125.0] - vref[16, 27.0]) > 1e-3


def test_design_table_matches_a_fresh_run(runs):
    vref, temps = swept(runs["trim_tt"][1])
    target, nominal = trim.constants()
    assert [vref[code, 27.0] for code in range(32)] == pytest.approx(nominal, abs=0.05e-3)
    sweep = trim.read(runs["trim_tt"][1] / trim.TABLE)
    _, fresh, _ = trimtable.least(sweep)
    assert fresh == pytest.approx(target, abs=0.1e-3)


def test_ratio_4to1_at_ff_hot_prints_failing_figures(runs):
    # the fault copy must give figures that fail tc_trimmed, never a voided run
    result, figures = trim_figures(runs, "trim_4to1")
    assert figures["tc_ppm"] > 50
    assert set(trim.FAILING) <= set(figures)


def test_an_op_does_not_start_from_the_previous_solution(tmp_path):
    # the trim deck runs every code on one loaded circuit, so each sweep's first point must be the
    # point solved from the nodeset: the same vref, to the last digit and in as many iterations,
    # fresh, after another code's op, and after another code's temperature sweep
    control = [
        ".option gminsteps=20 itl1=500 itl2=500 reltol=1e-5 rshunt=1e12", ".nodeset v(vref)=1.2",
        ".control", "set numdgt=15", "let high = @vvdd[dc]", "option temp = 27",
        "alter vtrim4 dc = high", "op", "print v(vref)", "rusage totiter",
        "alter vtrim4 dc = 0", "alter vtrim2 dc = high", "alter vtrim0 dc = high", "op", "print v(vref)",
        "dc temp 125 -40 -15", "alter vtrim4 dc = high", "alter vtrim2 dc = 0", "alter vtrim0 dc = 0",
        "option temp = 27", "rusage totiter", "op", "print v(vref)", "rusage totiter",
        "dc temp 27 125 12.25", "print v(vref)[0]", ".endc",
    ]
    header = ["* op history at tt"] + kit.header("tt") + [".param vdd=3.3"]
    header += [f".include {BUILD / 'netlist' / cell}.spice" for cell in probe.BLOCK_CELLS]
    header += ["xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 ibias_a ibias_b brokaw", "vvdd vdd 0 dc 3.3",
               "vbias_a ibias_a 0 dc 1.0", "vbias_b ibias_b 0 dc 1.0", "cload vref 0 2p"]
    header += [f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(5)]
    output = run_deck(tmp_path, header + control + [".end"])
    values = [line.split("=")[1].strip() for line in output.splitlines()
              if line.strip().startswith("v(vref) =") or line.strip().startswith("v(vref)[0] =")]
    iterations = [int(line.split("=")[1]) for line in output.splitlines() if "Total iterations" in line]
    assert len(values) == 4 and len(iterations) == 3, output[-2000:]
    fresh, other, after, first_of_sweep = values
    assert after == fresh and first_of_sweep == fresh and other != fresh
    # the iterations of the last op alone, against those of the first
    assert iterations[2] - iterations[1] == iterations[0]
