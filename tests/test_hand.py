import dataclasses
import math
from pathlib import Path

import pytest

from refcells.brokaw import design as design_table
from refcells.brokaw import hand, probe

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc" / "hand_analysis.md"
TEMPS = (-40, 27, 125)
CORNERS = [corner["name"] for corner in hand.corners()]


@pytest.fixture(scope="module")
def design():
    return design_table.load()


@pytest.fixture(scope="module")
def probed(design, tmp_path_factory):
    return probe.probe(design, hand.corners(), hand.currents(design), folder=tmp_path_factory.mktemp("probe"))


@pytest.fixture(scope="module")
def result(design, probed, tmp_path_factory):
    blocks = probe.probe_blocks(design, hand.corners(), ROOT / "build" / "netlist",
                                folder=tmp_path_factory.mktemp("blocks"))
    result = hand.analysis(design, probed)
    result["block"] = hand.block_table(design, probed, blocks)
    return result


@pytest.mark.parametrize("ratio, stated", [(2, 18e-3), (10, 60e-3), (50, 100e-3)])
def test_reference_delta_vbe(ratio, stated):
    assert hand.reference_delta_vbe(ratio) == pytest.approx(stated, rel=0.05)


def test_reference_voltage_ratio():
    assert hand.voltage_ratio(5) == 10


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("temp", TEMPS)
@pytest.mark.parametrize("key", ["delta_vbe", "current", "vbe1"])
def test_core_matches_ngspice(result, corner, temp, key):
    row = next(r for r in result["rows"] if r["corner"] == corner and r["temp"] == temp)
    assert row["hand"][key] == pytest.approx(row["ngspice"][key], rel=0.02)


def test_committed_document_is_current(design, result):
    assert DOC.read_text() == hand.markdown(design, result), "run make hand and commit doc/hand_analysis.md"


def test_no_disagreement_listed(result):
    assert hand.disagreements(result) == []


def test_disagreement_just_past_the_bound(result):
    row = dict(result["rows"][0])
    row["hand"] = dict(row["hand"], current=row["ngspice"]["current"] * 1.0201)
    assert hand.disagreements({"rows": [row]}) == [f"{row['corner']} {row['temp']} C branch current: +2.01%"]
    row["hand"] = dict(row["hand"], current=row["ngspice"]["current"] * 1.0199)
    assert hand.disagreements({"rows": [row]}) == []


def test_mirror_sensitivity_against_hand_formula(design):
    # R2/R1 times (2 NF VT + delta VBE), plus the smaller change of VBE1
    unit = hand.string_unit(design, "nom")
    point = hand.core(design, "nom", 27, unit, hand.r2(design, "nom"))
    ratio = hand.r2(design, "nom") / unit
    vt = hand.thermal_voltage(27) * hand.Npn("nom").temperature(27)["nf"]
    formula = -ratio * (2 * vt + point["delta_vbe"])
    assert hand.sensitivity(design) == pytest.approx(formula, rel=0.15)
    assert hand.sensitivity(design) < 0


def test_mirror_sigma_by_hand(design):
    area = 16 * 8 * 8
    assert hand.mirror_sigma(design, 10.0) == pytest.approx(10.0 * math.sqrt(2) * 0.012 / math.sqrt(area))


# hand terms of the mismatch budget

GM_ID = 14.0


def resized(design, factor):
    """The design with the string unit's width and length both times factor."""
    string = dict(design.string.values, unit_width=design.string.unit_width * factor,
                  unit_length=design.string.unit_length * factor)
    return dataclasses.replace(design, string=design_table.Section("string", string))


def test_r1_term_by_hand(design):
    # R1 moves the PTAT term and, through the branch current, VBE1 by NF VT
    unit = hand.string_unit(design, "nom")
    point = hand.core(design, "nom", 27, unit, hand.r2(design, "nom"))
    law = 0.0464 / math.sqrt(design.string.unit_width * design.string.unit_length)
    nf_vt = hand.thermal_voltage(27) * hand.Npn("nom").temperature(27)["nf"]
    expected = (point["vref"] - point["vbe1"] + nf_vt) * law * 1e3
    assert hand.mismatch_terms(design, GM_ID)["r1"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("area, scale", [(2.0, 1 / math.sqrt(2)), (0.5, math.sqrt(2))])
def test_r1_term_goes_as_one_over_root_area(design, area, scale):
    base = hand.mismatch_terms(design, GM_ID)["r1"]
    scaled = hand.mismatch_terms(resized(design, math.sqrt(area)), GM_ID)["r1"]
    assert scaled == pytest.approx(base * scale, rel=0.01)


def test_unit_sigma_by_hand():
    # body 2000 ohm/sq, widths less 0.056 um, length less 0.0592 um; both heads 188.2 / (weff + 1.41) on one
    # draw, with their own drift from 25 to 27 C
    body = 2000 * (9.5 - 0.0592) / (1.41 - 0.056)
    head = 188.2 / (1.41 - 0.056 + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 2 ** 2)
    expected = math.hypot(body * 0.0464 / math.sqrt(1.41 * 9.5), 2 * head * 0.063 / math.sqrt(1.41))
    assert hand.unit_sigma(1.41, 9.5) == pytest.approx(expected, rel=1e-9)


def test_ladder_sigma_at_mid_scale(design):
    # bits 0 to 3 conduct through 4 units in parallel, 2 in parallel, one unit and 2 in series
    ladder = design.ladder
    unit = hand.unit_sigma(ladder.unit_width, ladder.unit_length)
    open_bits = unit * math.sqrt(1 / 4 ** 3 + 1 / 2 ** 3 + 1 + 2)
    assert hand.ladder_sigma(design, 16, 0.0) == pytest.approx(open_bits, rel=1e-9)
    assert hand.ladder_sigma(design, 16, 150.0) == pytest.approx(open_bits, rel=1e-3)
    assert hand.ladder_sigma(design, 0, 0.0) > hand.ladder_sigma(design, 16, 0.0)


@pytest.mark.parametrize("device, own_vbe", [("q1", 1.0), ("q2", 0.0)])
def test_saturation_current_error_by_hand(design, device, own_vbe):
    # an IS error e moves delta VBE by NF VT e, which the loop multiplies by 2 R2/R1; Q1's own VBE adds one
    unit = hand.string_unit(design, "nom")
    resistance = hand.r2(design, "nom")
    moved = [hand.core(design, "nom", 27, unit, resistance, errors={device: {"is": error}})["vref"]
             for error in (1e-3, -1e-3)]
    slope = (moved[0] - moved[1]) / 2e-3
    nf_vt = hand.thermal_voltage(27) * hand.Npn("nom").temperature(27)["nf"]
    sign = -1 if device == "q1" else 1
    assert slope == pytest.approx(sign * (own_vbe + 2 * resistance / unit) * nf_vt, rel=0.1)


def test_budget_total_is_the_root_sum(design):
    terms = hand.mismatch_terms(design, GM_ID, 140.0)
    assert list(terms) == [*hand.MISMATCH_CLASSES, "total"]
    assert terms["rest"] == 0
    assert terms["total"] == pytest.approx(math.sqrt(sum(terms[name] ** 2 for name in hand.MISMATCH_CLASSES)))


def test_spread_is_the_budget(design, probed, result):
    devices = probed["tt"]["devices"][27]
    terms = hand.mismatch_terms(design, devices["gm_id"], devices["switch_ron"])
    assert result["spread"]["vref_sigma_mv"] == terms["total"]
    for name in hand.MISMATCH_CLASSES:
        assert result["spread"][f"{name}_mv"] == terms[name]


def test_ladder_ends(design):
    values = hand.segments(design, "nom")
    switches = hand.switch_resistances(design, 150.0)
    assert hand.ladder_resistance(design, 0, "nom", finger_ron=150.0) == pytest.approx(sum(values))
    closed = [value * switch / (value + switch) for value, switch in zip(values, switches)]
    assert hand.ladder_resistance(design, 31, "nom", finger_ron=150.0) == pytest.approx(sum(closed))
    assert sum(closed) == pytest.approx(sum(switches), rel=0.02)
    assert hand.ladder_resistance(design, 16, "nom", finger_ron=150.0) == pytest.approx(
        sum(values[:4]) + closed[4])
    assert [v / values[0] for v in values] == pytest.approx([1, 2, 4, 8, 16])


@pytest.mark.parametrize("code", [32, -1, True, 3.0, "16"])
def test_code_outside_range_fails(design, code):
    with pytest.raises(ValueError, match="outside 0 to 31"):
        hand.ladder_resistance(design, code, "nom")


@pytest.mark.parametrize("code", [0, 31])
def test_code_at_the_ends_is_accepted(design, code):
    hand.ladder_resistance(design, code, "nom")


def test_box_tc_in_both_orders():
    rising = {-40: 1.200, 27: 1.201, 125: 1.203}
    falling = {-40: 1.203, 27: 1.201, 125: 1.200}
    expected = 0.003 / (1.201 * 165) * 1e6
    assert hand.box_tc(rising) == pytest.approx(expected)
    assert hand.box_tc(falling) == pytest.approx(expected)


def test_split_picks_nearest_then_fewest_units():
    assert hand.split(3.84) == {"series_units": 3, "parallel_groups": [2, 3],
                                "error_units": pytest.approx(3 + 1 / 2 + 1 / 3 - 3.84)}
    assert hand.split(3.5)["parallel_groups"] == [2]
    assert hand.split(3.0)["parallel_groups"] == []


def test_probe_balance_interpolates(tmp_path):
    path = tmp_path / "core.txt"
    path.write_text(" v-sweep ic1 ic2 dvbe vbe1\n"
                    " 1.20 1.0e-6 2.0e-6 0.050 0.700\n"
                    " 1.21 3.0e-6 2.0e-6 0.060 0.710\n")
    value = probe.balance(path)
    assert value == pytest.approx({"vref": 1.205, "current": 2.0e-6, "delta_vbe": 0.055, "vbe1": 0.705})


def test_probe_without_balance_fails(tmp_path):
    path = tmp_path / "core.txt"
    path.write_text(" v-sweep ic1 ic2 dvbe vbe1\n 1.20 1.0e-6 2.0e-6 0.05 0.7\n 1.21 1.5e-6 2.0e-6 0.06 0.71\n")
    with pytest.raises(probe.ProbeError, match="never balance"):
        probe.balance(path)


def test_probe_garbled_line_fails(tmp_path):
    path = tmp_path / "core.txt"
    path.write_text(" v-sweep ic1 ic2 dvbe vbe1\n 1.20 1.0e-6 2.0e-6\n")
    with pytest.raises(probe.ProbeError, match="unreadable line"):
        probe.balance(path)


def test_probe_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        probe.balance(tmp_path / "none.txt")


def test_carry_sigma_by_hand(design):
    unit = hand.ladder_unit(design, "nom")
    law = 0.0464 / math.sqrt(design.ladder.unit_width * design.ladder.unit_length)
    # bit 0..4: 4 in parallel, 2 in parallel, one unit, 2 in series, 4 in series
    terms = [(unit / 4) ** 2 / 4, (unit / 2) ** 2 / 2, unit ** 2, (2 * unit) ** 2 / 2, (4 * unit) ** 2 / 4]
    assert hand.carry_sigma(design) == pytest.approx(law * math.sqrt(sum(terms)), rel=1e-9)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("temp", TEMPS)
@pytest.mark.parametrize("hand_key, sim_key", [("current", "current1"), ("current", "current2"),
                                               ("c1", "c1"), ("c2", "c2"), ("vref", "vref"),
                                               ("base_ratio", "base_ratio"), ("branch", "branch")])
def test_schematic_matches_hand(result, corner, temp, hand_key, sim_key):
    row = next(r for r in result["block"] if r["corner"] == corner and r["temp"] == temp)
    assert row["hand"][hand_key] == pytest.approx(row["ngspice"][sim_key], rel=0.02)


def test_schematic_headroom(result):
    for row in result["block"]:
        for key in hand.MIRROR_DEVICES:
            assert row["ngspice"][f"margin_{key}"] >= hand.PMOS_MARGIN_BOUND_V, (row["corner"], row["temp"], key)
        assert max(row["ngspice"]["bc1"], row["ngspice"]["bc2"]) <= hand.BASE_COLLECTOR_BOUND_V


def test_schematic_disagreement_is_listed(result):
    row = dict(result["block"][0])
    row["ngspice"] = dict(row["ngspice"], c2=row["hand"]["c2"] / 1.03)
    assert hand.disagreements({"rows": [], "block": [row]}) == [f"schematic {row['corner']} {row['temp']} C c2: +3.00%"]


def test_startup_branch_leaves_vref_alone(result):
    assert hand.startup_breaches(result["block"]) == []
    for row in result["block"]:
        # off: the start-up transistor carries under 1 nA against a branch of 0.9 to 3.1 uA
        assert abs(row["ngspice"]["startup"]) < 1e-9
        assert row["ngspice"]["branch"] > 0.5e-6


@pytest.mark.parametrize("shift_mv, temp, breached", [(0.1001, 27, True), (-0.1001, 27, True),
                                                      (0.0999, 27, False), (0.5, 125, False)])
def test_startup_shift_just_past_the_bound(shift_mv, temp, breached):
    rows = [{"corner": "tt", "temp": temp, "ngspice": {"shift": shift_mv * 1e-3}},
            {"corner": "ss_cold", "temp": 27, "ngspice": {"shift": 0.0}}]
    found = hand.startup_breaches(rows)
    assert found == ([f"tt 27 C: {shift_mv:+.4g} mV"] if breached else [])
    assert hand.startup_breaches(list(reversed(rows))) == found


def test_block_probe_needs_the_netlists(design, tmp_path):
    with pytest.raises(probe.ProbeError, match="run make views first"):
        probe.block_deck(design, hand.corners()[0], tmp_path)


# the resistor's stated temperature coefficient, against the study's second simulation

STUDY = ROOT / "doc" / "tc_study.csv"


def test_exponents_differ_by_the_fall_of_r1(design):
    # delta VBE barely moves with the current, so R1's fall over the range sets the difference
    plain = hand.current_exponent(design)
    stated = hand.current_exponent(design, stated_tc=True)
    fall = hand.string_unit(design, "nom", -40, True) / hand.string_unit(design, "nom", 125, True)
    drift = hand.string_unit(design, "nom", -40) / hand.string_unit(design, "nom", 125)
    span = math.log((125 + hand.KELVIN) / (-40 + hand.KELVIN))
    assert stated - plain == pytest.approx(math.log(fall / drift) / span, abs=0.01)
    assert 1.0 < plain < 1.2 < stated


def test_split_move_by_hand(design):
    unit = hand.string_unit(design, "nom")
    tail = hand.core(design, "nom", 27.0, unit, hand.r2(design, "nom"))["tail"]
    moves = dict((tuple(groups), move) for groups, move in hand.split_moves(design))
    assert moves[2, 6] == pytest.approx((1 / 6 - 1 / 5) * unit * tail, rel=1e-9)
    assert all(move < 0 for move in moves.values()) and (2, 5) not in moves
    assert list(moves)[0] == (2, 6)


def test_target_shift_against_the_second_simulation(design):
    from refcells import tcstudy
    study = tcstudy.read_csv(STUDY)["tc_least_vref.tt"]
    plain = hand.least_tc_ratio(design)["vref_27"]
    stated = hand.least_tc_ratio(design, stated_tc=True)["vref_27"]
    assert plain == pytest.approx(study["zero"], rel=0.01)
    assert stated == pytest.approx(study["coefficient"], rel=0.01)
    assert plain - stated == pytest.approx(study["zero"] - study["coefficient"], rel=0.25)


def test_current_exponent_against_the_second_simulation(design):
    # the bias outputs copy the branch current, so they rise as it does
    from refcells import tcstudy
    study = tcstudy.read_csv(STUDY)
    span = math.log((125 + hand.KELVIN) / (-40 + hand.KELVIN))
    for copy, stated_tc in (("zero", False), ("coefficient", True)):
        simulated = math.log(study["ibias_a_125.tt"][copy] / study["ibias_a_m40.tt"][copy]) / span
        assert hand.current_exponent(design, stated_tc=stated_tc) == pytest.approx(simulated, abs=0.05), copy
