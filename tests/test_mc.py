import shutil
from pathlib import Path

import pytest

from refcells import mc

CASES = Path(__file__).resolve().parent / "cases" / "mc"
LIMITS = CASES / "limits.toml"


def run_folder(tmp_path, case, bench="trimsweep", name="brokaw"):
    folder = tmp_path / f"{name}.sim.{bench}"
    (folder / "spec").mkdir(parents=True)
    if case:
        shutil.copy(CASES / case, folder / mc.VALUES)
    return folder


def summary(tmp_path, case, bench="trimsweep", count=None):
    summaries = mc.tabulate([run_folder(tmp_path, case, bench)], LIMITS, count)
    assert len(summaries) == 1
    return summaries[0]


# spread by hand

@pytest.mark.parametrize("case, least, median, worst, seed", [
    ("step_by_hand.csv", 3.2, 3.5, 3.9, 3),
    ("step_printed_twice.csv", 3.4, 3.6, 3.9, 3),
])
def test_spread_by_hand(case, least, median, worst, seed, tmp_path):
    # the nominal line (3.1 mV) is no sample, and a sample printed twice counts its worst value
    one = summary(tmp_path, case, count=5)
    assert (one.limit.name, one.where, one.unit) == ("trim_step_mc", "tt temp=125.0 vdd=3.6", "mV")
    assert (one.count, one.least, one.median, one.worst, one.seed, one.missed) == (5, least, median, worst, seed, 0)


@pytest.mark.parametrize("case, bench, least, median, worst, seed", [
    ("step_worst_first.csv", "trimsweep", 3.2, 3.5, 3.95, 4),
    ("step_worst_last.csv", "trimsweep", 3.2, 3.5, 3.95, 4),
    ("low_worst_first.csv", "tempsweep", 1.182, 1.2, 1.182, 3),
    ("low_worst_last.csv", "tempsweep", 1.182, 1.2, 1.182, 3),
])
def test_worst_in_either_order(case, bench, least, median, worst, seed, tmp_path):
    one = summary(tmp_path, case, bench)
    assert (one.least, one.median, one.worst, one.seed) == (least, median, worst, seed)


def test_tie_goes_to_the_lowest_seed(tmp_path):
    # seeds 5, 2 and 4 all give 3.9 mV, in that order in the file
    one = summary(tmp_path, "step_tie.csv")
    assert (one.worst, one.seed) == (3.9, 2)


@pytest.mark.parametrize("case, bench, worst, seed", [
    ("step_just_past.csv", "trimsweep", 4.001, 1),
    ("low_just_past.csv", "tempsweep", 1.169, 1),
    ("window.csv", "window", 1.251, 4),
])
def test_just_past_the_limit_is_missed(case, bench, worst, seed, tmp_path):
    # one sample 0.001 past the limit, one 0.001 inside it, and one exactly on it, which meets it
    one = summary(tmp_path, case, bench)
    assert (one.worst, one.seed, one.missed) == (worst, seed, 1)


# mean and sigma

def written(tmp_path, row, values, bench):
    folder = run_folder(tmp_path, None, bench)
    lines = ["row,where,value,unit,netlist"] + [f"{row},tt sample {seed},{value!r},V,schematic"
                                                for seed, value in enumerate(values, start=1)]
    (folder / mc.VALUES).write_text("\n".join(lines) + "\n")
    summaries = mc.tabulate([folder], LIMITS)
    assert len(summaries) == 1
    return summaries[0]


def five(mean, step):
    """Five samples of the given mean whose sample sigma is exactly step."""
    return [mean, mean + step, mean - step, mean + step, mean - step]


def test_mean_and_sigma_by_hand(tmp_path):
    # 3.5, 3.2, 3.9, 3.4 and 3.6 mV: mean 3.52, squared deviations 0.268 over 4
    one = summary(tmp_path, "step_by_hand.csv")
    assert one.mean == pytest.approx(3.52)
    assert one.sigma == pytest.approx(0.067 ** 0.5)
    assert one.spread_margin == pytest.approx(4 - 3.52 - 3 * 0.067 ** 0.5)


@pytest.mark.parametrize("step, inside", [(0.0099, True), (0.0101, False)])
def test_spread_just_inside_and_past_the_limit(step, inside, tmp_path):
    # mean 1.2 V, so three sigma reaches 1.1703 or 1.1697 V against 1.17 V; no sample misses
    one = written(tmp_path, "vref_low_mc", five(1.2, step), "tempsweep")
    assert one.missed == 0
    assert one.spread_margin == pytest.approx(1.2 - 3 * step - 1.17)
    assert (one.spread_margin > 0) == inside


@pytest.mark.parametrize("mean", [1.235, 1.215])
def test_spread_in_a_window_takes_the_nearer_side(mean, tmp_path):
    # three sigma is 12 mV, so either side leaves 3 mV to its nearer limit and 23 mV to the other
    one = written(tmp_path, "vref_window_mc", five(mean, 0.004), "window")
    assert one.spread_margin == pytest.approx(0.003)


def test_one_sample_has_no_sigma(tmp_path):
    with pytest.raises(mc.SampleError, match="has one sample, and its sigma needs two"):
        written(tmp_path, "vref_low_mc", [1.2], "tempsweep")


# inputs that can't be read

@pytest.mark.parametrize("case, bench, message", [
    ("step_garbled.csv", "trimsweep", "line 4: the value of row trim_step_mc is '3.9O', not a number"),
    ("step_no_sample_number.csv", "trimsweep", "line 4: row trim_step_mc at 'tt temp=125.0 vdd=3.6 sample' has no sample number"),
    ("step_no_sample_word.csv", "trimsweep", "line 4: row trim_step_mc at 'tt temp=125.0 vdd=3.6' has no sample number"),
    ("step_unknown_row.csv", "trimsweep", f"line 4: row trim_span_mc is not in {LIMITS}"),
    ("step_nominal_only.csv", "trimsweep", "no samples of row trim_step_mc of bench trimsweep"),
    ("empty.csv", "trimsweep", "empty file"),
    ("tc_bare.csv", "trim", "row tc_mc has neither min nor max"),
    (None, "trimsweep", "values.csv: no such file"),
])
def test_unreadable_input_fails(case, bench, message, tmp_path):
    with pytest.raises(mc.SampleError, match="^.*" + message.replace(".", r"\.")):
        mc.tabulate([run_folder(tmp_path, case, bench)], LIMITS)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(mc.SampleError, match="no such folder"):
        mc.tabulate([tmp_path / "brokaw.sim.trimsweep"], LIMITS)


def test_wrong_sample_count_fails(tmp_path):
    with pytest.raises(mc.SampleError, match="has 5 samples where 6 were asked for"):
        summary(tmp_path, "step_by_hand.csv", count=6)


def test_row_in_two_folders_fails(tmp_path):
    folders = [run_folder(tmp_path, "step_by_hand.csv", name=name) for name in ("first", "second")]
    with pytest.raises(mc.SampleError, match="row trim_step_mc is in both"):
        mc.tabulate(folders, LIMITS)


# command line

def test_tables_written(tmp_path, capsys):
    folders = [run_folder(tmp_path, "step_just_past.csv"), run_folder(tmp_path, "low_worst_last.csv", "tempsweep")]
    out = tmp_path / "mc"
    assert mc.main(["--limits", str(LIMITS), "--samples", "5", str(out), *map(str, folders)]) == 0
    table = (out / "table.md").read_text().splitlines()
    assert table[2] == ("| trim_step_mc | tt temp=125.0 vdd=3.6 | 5 | 3.5 | 3.999 | 4.001 | 1 | at most 4 | 1 "
                        "| 3.82 | 0.249 | -0.567 | mV |")
    assert table[3] == ("| vref_low_mc | tt | 5 | 1.182 | 1.2 | 1.182 | 3 | at least 1.17 | 0 "
                        "| 1.2004 | 0.01519 | -0.01518 | V |")
    rows = (out / "table.csv").read_text().splitlines()
    assert rows[1] == "trim_step_mc,tt temp=125.0 vdd=3.6,mV,5,3.5,3.999,4.001,1,,4,1,3.82,0.248999,-0.566997"
    assert "1 of 2 rows missed their limit in at least one sample, and 2 have" in capsys.readouterr().out


def test_failure_leaves_no_table(tmp_path, capsys):
    out = tmp_path / "mc"
    out.mkdir()
    (out / "table.md").write_text("an earlier run\n")
    folder = run_folder(tmp_path, "step_garbled.csv")
    assert mc.main(["--limits", str(LIMITS), str(out), str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("mc: ") and error.count("\n") == 1
    assert not (out / "table.md").exists()


def test_repository_limits():
    limits = mc.read_limits()
    assert (limits["trim_step_mc"].high, limits["trim_step_mc"].bench) == (4, "trimsweep")
    assert all(limit.low is not None or limit.high is not None for limit in limits.values() if limit.samples)
