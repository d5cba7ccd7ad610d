"""The hand analysis's R1 term against a short run with only R1's mismatch on."""

import math
import re
import statistics

import pytest

from refcells import mismatchcopy
from refcells.brokaw import budget, hand
from refcells.brokaw import design as design_table
from test_hand import resized

SAMPLES = 100
SEED = 1
WITHIN = 0.25
# R1's term needs neither the mirror's gm/ID nor the switches' resistance
GM_ID = 14.0


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("r1")
    root = folder / "kit"
    mismatchcopy.write(root)
    header = budget.sample_header(root, SEED, folder)

    # the seed is left to setseed, so that each reset of the one run draws R1 again
    lines = [line for line in header.read_text().splitlines() if not line.startswith(".option seed")]
    header.write_text("\n".join(lines) + "\n")
    netlist = budget.schematic_netlist()
    switched, units = budget.switched_copy(netlist, budget.classify(netlist), "r1")
    assert units == 1

    control = [f"let n = {SAMPLES}", "let vrefs = vector(n)", f"let k = {SEED}", "let i = 0",
               "while i < n", "setseed $&k", "reset", "op", "let vrefs[i] = v(vref)", "let i = i + 1",
               "let k = k + 1", "end", "print vrefs > vrefs.txt"]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    budget.run(budget.deck(budget.circuit(switched, header.resolve(), 3.3), control), folder, "r1")
    values = [float(match[1]) for match in re.finditer(r"^\d+\s+(\S+)\s*$", (folder / "vrefs.txt").read_text(), re.M)]
    assert len(values) == SAMPLES
    return values


def test_every_sample_is_its_own_draw_and_a_true_point(readings):
    # R1 alone moves vref by a few mV, so a point 20 mV off the median would be a false solution
    middle = statistics.median(readings)
    assert len(set(readings)) == SAMPLES
    assert all(0 < value < 3.3 and abs(value - middle) < 0.02 for value in readings)


def test_r1_term_against_the_short_run(readings):
    measured = statistics.stdev(readings) * 1e3
    assert hand.mismatch_terms(design_table.load(), GM_ID)["r1"] == pytest.approx(measured, rel=WITHIN)


@pytest.mark.parametrize("area", [2.0, 0.5])
def test_a_unit_of_another_area_is_caught(readings, area):
    # the same run against the term of a unit of twice or half the area, 1.41 times off
    measured = statistics.stdev(readings) * 1e3
    other = hand.mismatch_terms(resized(design_table.load(), math.sqrt(area)), GM_ID)["r1"]
    assert other != pytest.approx(measured, rel=WITHIN)
