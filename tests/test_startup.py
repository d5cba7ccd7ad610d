import shutil
from pathlib import Path

import numpy as np
import pytest

from refcells.brokaw import probe, startup, waveform
from refcells.brokaw.waveform import WaveformError
from test_benches import BUILD, run_bench

CASES = Path(__file__).parent / "cases"
CROSSING_FAST_US = 2.7 / 3.3


def case_folder(tmp_path, case):
    shutil.copy(CASES / f"{case}.txt", tmp_path / startup.FILE)
    return tmp_path


def columns(case):
    return waveform.read(CASES / f"{case}.txt", startup.COLUMNS)


# synthetic waveforms, hand values in us

@pytest.mark.parametrize("case, crossing, settle, settled", [
    # 10 us ramp crosses 2.7 V at 8.1818 us, vref enters 1.188 V at 24.8 us
    ("startup_rise", 5 + 1.05 / 1.65 * 5, 24.8 - (5 + 1.05 / 1.65 * 5), True),
    # back inside at 8 us, out again, and in for good at 20 + 0.088 / 0.1 * 40 = 55.2 us
    ("startup_overshoot_late", CROSSING_FAST_US, 55.2 - CROSSING_FAST_US, True),
    # in at 9.92 us, out at 20 us, never back, so the remaining run time
    ("startup_never_returns", CROSSING_FAST_US, 250 - CROSSING_FAST_US, False),
    # in at 594 us, the 1 ms ramp crosses at 818 us, so zero and not negative
    ("startup_before_crossing", 2.7 / 3.3 * 1000, 0.0, True),
])
def test_settle_on_synthetic_waveforms(tmp_path, capsys, case, crossing, settle, settled):
    result = startup.read(case_folder(tmp_path, case))
    assert result["crossing_us"] == pytest.approx(crossing, abs=1e-6)
    assert result["settle_us"] == pytest.approx(settle, abs=1e-6)
    assert result["settled"] is settled

    assert startup.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert f"settle_us = {settle:.4f}" in printed
    assert ("outside the 1% band" in printed) is not settled


def test_never_returns_reads_above_the_limit(tmp_path):
    assert startup.read(case_folder(tmp_path, "startup_never_returns"))["settle_us"] > 100


@pytest.mark.parametrize("final, fails", [(0.999, True), (1.001, False)])
def test_final_value_floor(final, fails):
    data = columns("startup_rise")
    scale = final / data["final"][0]
    data["v(vref)"] = [value * scale for value in data["v(vref)"]]
    data["final"] = [final] * len(data["final"])
    if fails:
        with pytest.raises(startup.StartupError, match="below 1 V"):
            startup.figures(data)
    else:
        assert startup.figures(data)["settled"]


@pytest.mark.parametrize("offset, settled", [(0.0101, False), (0.0099, True)])
def test_band_edge_at_the_end_of_the_run(offset, settled):
    data = columns("startup_rise")
    data["v(vref)"][-1] = 1.2 * (1 + offset)
    assert startup.figures(data)["settled"] is settled


@pytest.mark.parametrize("case, message", [
    ("startup_garbled", "not a number"),
    ("startup_no_final", "no column final"),
    ("startup_final_moves", "final value changes"),
    ("startup_short_run", "under 150 us"),
])
def test_bad_waveform_fails(tmp_path, capsys, case, message):
    assert startup.main([str(case_folder(tmp_path, case))]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "settle_us" not in captured.out


def test_missing_waveform_fails(tmp_path, capsys):
    assert startup.main([str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_settle_later_entry_wins_in_either_order():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    early_dip = [0.0, 1.0, 0.5, 1.0, 1.0, 1.0]
    late_dip = [0.0, 1.0, 1.0, 1.0, 0.5, 1.0]
    assert waveform.settle(time, early_dip, 1.0, 0.1, 0.0) == (pytest.approx(2.8), True)
    assert waveform.settle(time, late_dip, 1.0, 0.1, 0.0) == (pytest.approx(4.8), True)


def test_settle_refuses_a_bad_band():
    with pytest.raises(WaveformError, match="not positive"):
        waveform.settle([0.0, 1.0], [1.0, 1.0], 1.0, 0.0, 0.0)


# the deck at tt against a second reading of its own waveform

@pytest.fixture(scope="module")
def fast_ramp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    figures = run_bench("startup", folder)
    return figures, startup.read(folder), np.loadtxt(folder / startup.FILE, skiprows=1)


def test_deck_final_value_is_the_end_of_the_transient(fast_ramp):
    figures, result, data = fast_ramp
    assert figures["tramp_us"] == pytest.approx(1.0)
    assert result["final_v"] == pytest.approx(figures["vref_final_v"], abs=1e-6)
    assert 1.2 < result["final_v"] < 1.25
    assert data[-1, 2] == pytest.approx(result["final_v"], abs=1e-4)


def test_deck_figures_by_a_second_reading(fast_ramp):
    _, result, data = fast_ramp
    time, supply, vref, final = data[:, 0], data[:, 1], data[:, 2], data[-1, 3]
    assert result["crossing_us"] == pytest.approx(CROSSING_FAST_US, abs=0.01)

    # last sample outside the band, then the first inside, to the nearest sample
    outside = np.flatnonzero(np.abs(vref - final) > 0.01 * final)
    last = outside[-1]
    interval = time[last + 1] - time[last]
    assert result["settle_us"] == pytest.approx((time[last + 1] - np.interp(2.7, supply, time)) * 1e6,
                                                abs=interval * 1e6)
    assert 0 < result["settle_us"] < 50


# the copy of the block with the start-up emitter cut

def test_cut_copy_differs_only_at_the_emitter():
    netlist = (BUILD / "netlist" / "brokaw.spice").read_text()
    original = [line for line in netlist.splitlines()]
    start = next(index for index, line in enumerate(original) if line.startswith(".subckt brokaw "))
    end = next(index for index, line in enumerate(original) if index > start and line.startswith(".ends"))
    cut = probe.without_startup(netlist).splitlines()
    assert len(cut) == end - start + 1

    changed = [(before, after) for before, after in zip(original[start:end + 1], cut)
               if before.split() != after.split()]
    assert [after.split()[1] for before, after in changed[:1]] == ["brokaw_cut"]
    assert changed[-1][1] == ".ends brokaw_cut"
    emitter = [(before.split(), after.split()) for before, after in changed[1:-1]]
    assert len(emitter) == 1
    before, after = emitter[0]
    assert before[0] == probe.STARTUP_INSTANCE
    assert [index for index, (a, b) in enumerate(zip(before, after)) if a != b] == [probe.STARTUP_EMITTER_PIN + 1]
    assert after[probe.STARTUP_EMITTER_PIN + 1] == probe.STARTUP_OPEN_NET


@pytest.mark.parametrize("netlist, message", [
    (".subckt brokaw vdd vss vref\nxother a b c d e f g h i j npn_startup\n.ends\n", "expected one xstartup"),
    (".subckt brokaw vdd vss vref\nxstartup sb sb sm vdd sb vss sm sm vss vss npn_startup\n.ends\n", "no emitter on vref"),
    (".subckt brokaw vdd vss vref\nxstartup sb sb sm vdd sb vref sm sm vss vss npn_startup\n", "no complete subcircuit"),
    (".subckt brokaw vdd vss vref\nxstartup sb sb sm vdd sb vref sm sm vss vss npn_startup\n"
     "xstartup sb sb sm vdd sb vref sm sm vss vss npn_startup\n.ends\n", "expected one xstartup"),
    ("", "no complete subcircuit"),
])
def test_cut_copy_refuses_an_unexpected_netlist(netlist, message):
    with pytest.raises(probe.ProbeError, match=message):
        probe.without_startup(netlist)
