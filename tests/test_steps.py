"""The linestep and loadstep post scripts on hand-made waveforms, and both decks at tt against operating points."""

from pathlib import Path

import pytest

from refcells import kit
from refcells.brokaw import linestep, loadstep, probe, steps, waveform
from refcells.brokaw.waveform import WaveformError
from test_benches import BUILD, FIGURE, run_bench, run_deck, run_post

CASES = Path(__file__).parent / "cases"


def post(bench, folder=None, file=None):
    return run_post(bench, folder, file)


# hand-made waveforms, times in us

@pytest.mark.parametrize("case", ["linestep_up_worse", "linestep_down_worse", "linestep_near_corner"])
def test_linestep_takes_the_worse_step(case):
    # up worse: 2.7 mV and 1.8 mV over 0.9 V, 100 and 60 mV off, in the band at 12.5 and 25.5 us
    # down worse: the same figures with the steps swapped, in the band at 15.5 and 22.5 us
    # near corner: up worse with a point 5 ns into each ramp, which must not be read as the plateau
    figures = linestep.figures(CASES / f"{case}.txt")
    assert figures["linereg_mv_per_v"] == pytest.approx(3.0, abs=1e-6)
    assert figures["dev_mv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(5.5, abs=1e-6)


@pytest.mark.parametrize("case, change", [("loadstep_a_worse", 5.0), ("loadstep_b_worse", 100 * 0.2 / 4.1)])
def test_loadstep_takes_the_worse_output_and_step(case, change):
    # a worse: 4.0 to 3.8 uA on ibias_a against 4.0 to 3.9 uA on ibias_b
    # b worse: ibias_b comes back to 4.1 uA, so its down step reads 0.2 over 4.1 uA
    figures = loadstep.figures(CASES / f"{case}.txt")
    assert figures["ibias_change_pct"] == pytest.approx(change, abs=1e-6)
    assert figures["vref_dev_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(5.5, abs=1e-6)


def test_loadstep_with_the_outputs_one_after_the_other():
    # four steps of vref: the largest deviation follows the last, and the slowest is the third
    figures = loadstep.figures(CASES / "loadstep_staggered.txt")
    assert figures["ibias_change_pct"] == pytest.approx(10.0, abs=1e-6)
    assert figures["vref_dev_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(6.5, abs=1e-6)


@pytest.mark.parametrize("bench, case, name, value", [
    ("linestep", "linestep_just_over", "linereg_mv_per_v", 1.001),
    ("linestep", "linestep_just_under", "linereg_mv_per_v", 0.999),
    ("loadstep", "loadstep_just_over", "ibias_change_pct", 1.001),
    ("loadstep", "loadstep_just_under", "ibias_change_pct", 0.999),
])
def test_figure_next_to_its_limit_prints_in_full(bench, case, name, value):
    # over: the up step (linestep) or ibias_a (loadstep) is the worse; under: the down step reads
    # as much as the up step (linestep), and ibias_b is the worse (loadstep)
    result, figures = post(bench, file=CASES / f"{case}.txt")
    assert result.returncode == 0, result.stderr
    assert figures[name] == pytest.approx(value, abs=1e-9)


def test_steps_found_at_the_pwl_corners():
    data = waveform.read(CASES / "loadstep_staggered.txt", ["v(ibias_a)", "v(ibias_b)"])
    found = [steps.edges(data["time"], data[name], name) for name in ("v(ibias_a)", "v(ibias_b)")]
    assert [(step.start, step.end, step.rising) for step in found[1]] == [
        (pytest.approx(30e-6), pytest.approx(31e-6), True), (pytest.approx(40e-6), pytest.approx(41e-6), False)]
    assert steps.merged(*found) == pytest.approx([10e-6, 20e-6, 30e-6, 40e-6])
    assert steps.merged(found[0], found[0]) == pytest.approx([10e-6, 20e-6])


@pytest.mark.parametrize("module, case, message", [
    (linestep, "linestep_missing", "no such waveform file"),
    (linestep, "linestep_garbled", "not a number"),
    (linestep, "linestep_no_vref", r"no column v\(vref\)"),
    (linestep, "linestep_flat", "never steps"),
    (linestep, "linestep_cut_short", "between its levels"),
    (linestep, "linestep_ends_early", "cut short"),
    (loadstep, "loadstep_missing", "no such waveform file"),
    (loadstep, "loadstep_garbled", "4 values under 6 names"),
    (loadstep, "loadstep_no_current_b", r"no column i\(vbias_b\)"),
    (loadstep, "loadstep_cut_short", "between its levels"),
    (loadstep, "loadstep_ends_early", "cut short"),
    (loadstep, "linestep_up_worse", r"no column v\(ibias_a\)"),
])
def test_unreadable_waveform_stops(module, case, message):
    with pytest.raises(WaveformError, match=message):
        module.figures(CASES / f"{case}.txt")


@pytest.mark.parametrize("bench, case", [("linestep", "linestep_garbled"), ("loadstep", "loadstep_no_current_b")])
def test_post_exits_non_zero_on_a_bad_file(bench, case, tmp_path):
    (tmp_path / f"{bench}.txt").write_text((CASES / f"{case}.txt").read_text())
    result, figures = post(bench, folder=tmp_path)
    assert result.returncode == 1 and not figures
    assert f"{bench}.txt" in result.stderr


@pytest.mark.parametrize("bench", ["linestep", "loadstep"])
def test_post_exits_non_zero_without_a_file(bench, tmp_path):
    result, figures = post(bench, folder=tmp_path)
    assert result.returncode == 1 and not figures
    assert "no such waveform file" in result.stderr
    result, figures = post(bench)
    assert result.returncode == 2 and not figures


def test_post_reads_the_run_folder(tmp_path):
    (tmp_path / "linestep.txt").write_text((CASES / "linestep_down_worse.txt").read_text())
    result, figures = post("linestep", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"linereg_mv_per_v": pytest.approx(3.0), "dev_mv": pytest.approx(100.0),
                       "settle_us": pytest.approx(5.5)}


# both decks at tt, against operating points of the block

def operating_points(folder, vdd, loads, settings, trim=None):
    """vref and the bias output currents of the block at mid-scale, once for each list of alter lines.

    With trim given, trim[4] is held at that level by a source of its own instead of the supply.
    """
    lines = [f"* brokaw operating points at tt, {vdd} V"] + kit.header("tt")
    lines += [f".include {path}" for path in probe.block_paths(BUILD / "netlist")]
    if trim is None:
        lines += [probe.MIDSCALE_INSTANCE]
    else:
        lines += ["xdut vdd 0 vref trimhigh 0 0 0 0 ibias_a ibias_b brokaw", f"vtrim trimhigh 0 dc {trim}"]
    lines += [f"vvdd vdd 0 dc {vdd}",
              f"vbias_a ibias_a 0 dc {loads}", f"vbias_b ibias_b 0 dc {loads}",
              # the default reltol leaves an operating point up to 7 uV off against a line step of
              # 0.27 mV, and echo rounds to six digits, so the tolerance is tightened and print used
              ".option gminsteps=20 itl1=500 itl2=500 reltol=1e-6", ".nodeset v(vref)=1.2",
              ".control", "set num_threads=1", "set numdgt=12"]
    for alter in settings:
        lines += alter + ["op", "let point_vref = v(vref)", "let point_a = i(vbias_a)", "let point_b = i(vbias_b)",
                          "print point_vref point_a point_b"]
    lines += [".endc", ".end"]
    output = run_deck(folder, lines, timeout=120)
    values = [FIGURE.match(line.strip()) for line in output.splitlines()]
    values = [float(match[2]) for match in values if match and match[1].startswith("point_")]
    assert len(values) == 3 * len(settings), output[-2000:]
    return [values[index:index + 3] for index in range(0, len(values), 3)]


def bench_at_tt(bench, folder):
    run_bench(bench, folder)
    result, figures = post(bench, folder=folder)
    assert result.returncode == 0, result.stderr
    return figures, folder


@pytest.fixture(scope="module")
def line_run(tmp_path_factory):
    return bench_at_tt("linestep", tmp_path_factory.mktemp("linestep"))


@pytest.fixture(scope="module")
def load_run(tmp_path_factory):
    return bench_at_tt("loadstep", tmp_path_factory.mktemp("loadstep"))


def plateau_values(path, drive, names):
    """Step starts in the drive, and every named column at the end of each plateau."""
    data = waveform.read(path, [drive] + names)
    starts = [step.start for step in steps.edges(data["time"], data[drive], drive)]
    return starts, {name: steps.plateaus(data["time"], data[name], starts) for name in [drive] + names}


def test_linestep_deck_steps_between_fixed_supplies(line_run):
    _, folder = line_run
    starts, values = plateau_values(folder / "linestep.txt", "v(vdd)", [])
    assert starts == pytest.approx([200e-6, 401e-6])
    assert values["v(vdd)"] == pytest.approx([2.7, 3.6, 2.7])


def test_line_regulation_against_operating_points(line_run, tmp_path):
    # ngspice puts no temperature coefficient on res_xhigh_po here, which does not matter at 27 C
    figures, folder = line_run
    low, high = operating_points(tmp_path, 2.7, 1.0, [[], ["alter vvdd dc = 3.6"]], trim=3.3)
    _, values = plateau_values(folder / "linestep.txt", "v(vdd)", ["v(vref)"])

    # 10 uV against a step of about 270 uV, so a factor of 2 or a swapped sense fails
    assert values["v(vref)"] == pytest.approx([low[0], high[0], low[0]], abs=10e-6)
    by_points = abs(high[0] - low[0]) / 0.9 * 1e3
    assert figures["linereg_mv_per_v"] == pytest.approx(by_points, rel=0.01)
    assert figures["dev_mv"] >= figures["linereg_mv_per_v"] * 0.9
    assert 0 < figures["settle_us"] < 50


def test_trim_input_held_off_the_stepped_supply(line_run, tmp_path):
    # with trim[4] on the supply, the switch's gate drive adds to the step, so the plateaus differ
    _, folder = line_run
    low, high = operating_points(tmp_path, 2.7, 1.0, [[], ["alter vvdd dc = 3.6"]])
    _, values = plateau_values(folder / "linestep.txt", "v(vdd)", ["v(vref)"])
    assert abs(values["v(vref)"][0] - low[0]) > 20e-6


def test_loadstep_deck_steps_both_outputs_together(load_run):
    _, folder = load_run
    for drive in ("v(ibias_a)", "v(ibias_b)"):
        starts, values = plateau_values(folder / "loadstep.txt", drive, [])
        assert starts == pytest.approx([200e-6, 401e-6])
        assert values[drive] == pytest.approx([0.5, 2.0, 0.5])


def test_bias_current_change_against_operating_points(load_run, tmp_path):
    figures, folder = load_run
    low, high = operating_points(tmp_path, 3.3, 0.5, [[], ["alter vbias_a dc = 2.0", "alter vbias_b dc = 2.0"]])
    _, values = plateau_values(folder / "loadstep.txt", "v(ibias_a)", ["i(vbias_a)", "i(vbias_b)", "v(vref)"])

    # 0.1% of about 4 uA against a change of about 5%
    for index, current in ((1, "i(vbias_a)"), (2, "i(vbias_b)")):
        assert values[current] == pytest.approx([low[index], high[index], low[index]], rel=1e-3), current
    assert values["v(vref)"] == pytest.approx([low[0], high[0], low[0]], abs=10e-6)

    # the mirror's output loses current as its drain rises towards the supply
    changes = [100 * (high[index] - low[index]) / low[index] for index in (1, 2)]
    assert max(changes) < 0
    assert figures["ibias_change_pct"] == pytest.approx(max(abs(change) for change in changes), rel=0.01)
    assert 0 < figures["settle_us"] < 50
