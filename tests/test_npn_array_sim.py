"""Delta VBE of the array's netlist in ngspice, against VT ln 8."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from refcells import tech
from refcells.primitives.npn_array import npn_array

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / tech.KIT / "libs.tech" / "combined" / "sky130.lib.spice"
MODELS = PDK_ROOT / tech.KIT / "libs.tech" / "combined" / "continuous" / "models_bjt.spice"
BOLTZMANN_OVER_Q = 8.617333262e-5


def emission_coefficient():
    text = MODELS.read_text()
    model = text[text.index(f".model {tech.NPN_DEVICE}_model"):]
    return float(re.search(r"\bnf\s*=\s*([0-9.eE+-]+)", model).group(1))


def hand_delta_vbe(temp_c, ratio=8):
    return emission_coefficient() * BOLTZMANN_OVER_Q * (temp_c + 273.15) * math.log(ratio)


def simulate(tmp_path, pattern=None):
    cell = npn_array() if pattern is None else npn_array(pattern=pattern)
    (tmp_path / "npn_array.spice").write_text(cell.subckt.text())
    (tmp_path / "deck.sp").write_text(f"""npn_array delta vbe at equal currents
.lib {LIBRARY} tt
.include npn_array.spice
xarray n1 n1 0 n2 n2 0 0 npn_array
i1 0 n1 4u
i2 0 n2 4u
.control
set num_threads=1
dc temp -40 125 1
wrdata result.txt v(n1)-v(n2)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    values = {}
    for line in (tmp_path / "result.txt").read_text().split("\n"):
        if line.strip():
            temp, delta = line.split()[:2]
            values[round(float(temp))] = float(delta)
    assert len(values) == 166
    return values


def test_emission_coefficient_is_read():
    assert 1.0 < emission_coefficient() < 1.1


@pytest.fixture(scope="module")
def delta_vbe(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("dvbe"))


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_delta_vbe_matches_hand(delta_vbe, temp_c):
    hand = hand_delta_vbe(temp_c)
    assert delta_vbe[temp_c] == pytest.approx(hand, rel=0.02)


def test_delta_vbe_is_ptat(delta_vbe):
    assert delta_vbe[125] > delta_vbe[27] > delta_vbe[-40] > 0
