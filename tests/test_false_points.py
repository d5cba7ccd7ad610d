"""Runs that once landed on a false operating point, replayed with today's decks."""

import os
from pathlib import Path

import numpy as np
import pytest

from test_benches import BUILD, run_deck, run_post, table

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "sample14"


def replay(folder, bench):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = (FIXTURES / "header.spice").read_text().replace("/opt/pdk/", pdk.rstrip("/") + "/")
    body = (BUILD / "benches" / f"{bench}.spice").read_text()
    lines = [f"* {bench} on sample 14 of the 40-sample run at tt, 125 C, 3.6 V"]
    lines += header.splitlines()[1:] + (FIXTURES / "cells.spice").read_text().splitlines() + body.splitlines()
    return run_deck(folder, lines, timeout=900)


def test_sample_14_trim_sweep_reads_a_smooth_table(tmp_path):
    # the old deck read 0.604 V at code 20 here, and a step of 589 mV
    replay(tmp_path, "trimsweep")
    data = table(tmp_path / "trimsweep.txt")
    codes, vref, state = data[:, 0], data[:, 1], data[:, 2]
    assert list(codes) == list(range(32))
    assert not (state == 2).any()
    steps = -np.diff(vref) * 1000
    assert 1.0 < steps.min() and steps.max() < 5.0, steps
    result, figures = run_post("trimsweep", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "trimsweep:" not in result.stdout
    assert figures["step_max_mv"] == pytest.approx(steps.max(), abs=1e-3)
