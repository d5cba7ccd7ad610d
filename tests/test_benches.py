"""The tempsweep and psrr decks run on the schematic at tt, and their figures against a second reading."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from refcells import kit
from refcells.brokaw import probe

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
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


def run_bench(name, folder, extra=(), vdd=3.3):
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
    return run_bench("tempsweep", folder), folder


@pytest.fixture(scope="module")
def psrr(tmp_path_factory):
    folder = tmp_path_factory.mktemp("psrr")
    return run_bench("psrr", folder), folder


def test_tempsweep_prints_every_figure(tempsweep):
    figures, _ = tempsweep
    for name in ("vref_min_v", "vref_max_v", "vref_27_v", "tc_ppm", "idd_max_ua", "ibias_27_ua"):
        assert math.isfinite(figures[name]), name


def test_tc_by_hand_from_the_swept_values(tempsweep):
    figures, folder = tempsweep
    data = table(folder / "tempsweep.txt")
    temps, vref = data[:, 0], data[:, 1]
    assert temps[0] == -40 and temps[-1] == 125 and len(temps) == 34
    at_27 = np.interp(27.0, temps, vref)
    box = (vref.max() - vref.min()) / (at_27 * (temps[-1] - temps[0])) * 1e6
    assert figures["tc_ppm"] == pytest.approx(box, abs=0.5)
    assert figures["vref_min_v"] == pytest.approx(vref.min(), abs=1e-6)
    assert figures["vref_27_v"] == pytest.approx(at_27, abs=1e-6)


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
