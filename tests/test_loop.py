import math
import re
from pathlib import Path

import numpy as np
import pytest

from refcells.brokaw import loop
from refcells.build import default_cells

CASES = Path(__file__).resolve().parent / "cases"


def two_pole_margin(gain, first, second):
    """Phase margin and unity-gain frequency of gain / ((1 + jf/first)(1 + jf/second))."""
    # |T| = 1 is a quadratic in f^2
    a = 1.0 / (first * second) ** 2
    b = 1.0 / first ** 2 + 1.0 / second ** 2
    c = 1.0 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180.0 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def pole(resistance, capacitance):
    return 1.0 / (2 * math.pi * resistance * capacitance)


# Both cases: vref carries gout = 1 mS into 1 Mohm || 159 pF, the first pole at 1.001 kHz.
# c2 carries gin = 2 mS into rc2 || rgate = 500 ohm with cc2 + cgate on it, so the
# DC loop gain is 1e-3 * 1e6 * 2e-3 * 500 = 1000 and the second pole is at
# 1 / (2 pi 500 (cc2 + cgate)): 1.516 MHz for 180 + 30 pF, 289.4 kHz for 1000 + 100 pF.
# Solving |T| = 1 gives 868.5 kHz and 60.25 degrees, and 500.8 kHz and 30.13 degrees.
# The gate-side half of c2's load sits beyond the break, so the probe must account for it.
TWO_POLE = {
    "loop_two_pole_60.cir": (180e-12 + 30e-12, 60.25),
    "loop_two_pole_30.cir": (1000e-12 + 100e-12, 30.13),
}


@pytest.mark.parametrize("case", sorted(TWO_POLE))
def test_two_pole_loop_reads_hand_margin(case, tmp_path):
    capacitance, stated = TWO_POLE[case]
    hand, unity = two_pole_margin(1000.0, pole(1e6, 159e-12), pole(500.0, capacitance))
    assert hand == pytest.approx(stated, abs=0.01)

    broken, probes = loop.break_loop((CASES / case).read_text())
    assert [probe.net for probe in probes] == ["c2_loop"]
    frequencies, gains = loop.loop_gain(broken, probes[0], tmp_path)
    assert abs(gains[0]) == pytest.approx(1000.0, rel=1e-3)
    found = loop.margins(frequencies, gains)
    assert abs(found["pm_deg"] - hand) < 2.0
    assert found["ugf_khz"] == pytest.approx(unity / 1e3, rel=0.02)
    assert found["gm_db"] is None


def three_poles(frequencies, gain=4.0, corner=1e5):
    return gain / (1 + 1j * np.asarray(frequencies) / corner) ** 3


# gain 4 over three poles at 100 kHz: |T| = 1 where 1 + x^2 = 4^(2/3), x = 1.2328,
# PM = 180 - 3 atan(x) = 27.14 degrees; the phase reaches -180 at x = tan 60, where
# |T| = 4 / 8, so the gain margin is 6.02 dB
THREE_POLE = {"pm_deg": 27.14, "ugf_khz": 123.28, "gm_db": 6.02}


@pytest.mark.parametrize("order", [1, -1])
def test_margins_of_synthetic_table(order):
    frequencies = np.logspace(2, 8, 601)[::order]
    found = loop.margins(frequencies, three_poles(frequencies))
    assert found["pm_deg"] == pytest.approx(THREE_POLE["pm_deg"], abs=0.05)
    assert found["ugf_khz"] == pytest.approx(THREE_POLE["ugf_khz"], rel=1e-3)
    assert found["gm_db"] == pytest.approx(THREE_POLE["gm_db"], abs=0.02)


def test_margins_take_first_unity_crossing():
    # |T| falls through 1 near 33 kHz, climbs back above it over the double zero and falls again
    frequencies = np.logspace(1, 9, 801)
    gains = (30 / (1 + 1j * frequencies / 1e3) * (1 + 1j * frequencies / 1e5) ** 2
             / (1 + 1j * frequencies / 1e6) ** 2 / (1 + 1j * frequencies / 1e7))
    above = np.abs(gains) > 1
    assert np.count_nonzero(above[:-1] != above[1:]) == 3
    assert loop.margins(frequencies, gains)["ugf_khz"] == pytest.approx(33.2, rel=0.01)


def test_margins_without_phase_crossing():
    frequencies = np.logspace(0, 8, 401)
    gains = 1000.0 / ((1 + 1j * frequencies / 1e3) * (1 + 1j * frequencies / 1e7))
    assert loop.margins(frequencies, gains)["gm_db"] is None


@pytest.mark.parametrize("frequencies, gains, message", [
    ([], [], "empty"),
    ([1e3, 1e4, 1e5], [0.5, 0.4, 0.3], "never falls"),
    ([1e3, 1e4, 1e5], [5.0, 4.0, 3.0], "never falls"),
    (["1k", "10k"], [2.0, 0.5], "not numbers"),
    ([1e3, 1e4], [2.0, "x"], "not numbers"),
    ([1e3, 1e4, 1e5], [2.0, 0.5], "against"),
    ([1e3, float("nan")], [2.0, 0.5], "not finite"),
    ([1e3, 1e5, 1e4], [2.0, 1.0, 0.5], "neither rising nor falling"),
    ([-1e3, 1e4], [2.0, 0.5], "positive"),
    ([[1e3, 1e4]], [[2.0, 0.5]], "flat"),
])
def test_margins_refuse_bad_tables(frequencies, gains, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.margins(frequencies, gains)


def test_garbled_table_file():
    with pytest.raises(loop.LoopError, match="line 3"):
        loop.read_table(CASES / "loop_table_garbled.txt")


def mirror_netlist():
    ring = next(cell for cell in default_cells() if cell.name == "pfet_mirror_ring")
    return f"* {ring.name}\n" + ring.subckt.text()


def without_probes(text, probes):
    added = {line for probe in probes for line in probe.lines()}
    return [line for line in text.split("\n") if line not in added]


@pytest.mark.parametrize("source", ["mirror", "flat"])
def test_break_changes_only_the_gate(source):
    if source == "mirror":
        original = mirror_netlist()
        scope, gate = "pfet_mirror", "C2"
    else:
        original = (CASES / "loop_two_pole_60.cir").read_text()
        scope, gate = None, "c2"
    broken, probes = loop.break_loop(original)
    assert probes == [loop.Probe(scope, gate, f"{gate}_loop")]

    inserted = len(broken.split("\n")) - len(original.split("\n"))
    assert inserted == len(probes[0].lines())
    before = original.split("\n")
    after = without_probes(broken, probes)
    assert len(after) == len(before)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed
    for old, new in changed:
        words, edited = old.split(), new.split()
        assert words[1].lower() == "vref" and words[3].lower() == "vdd"
        assert edited == words[:2] + [f"{gate}_loop"] + words[3:]
        assert new == old.replace(f" {gate} ", f" {gate}_loop ", 1)

    # the probe sits in the same subcircuit as the devices it serves
    lines = broken.split("\n")
    probe_at = lines.index(probes[0].lines()[0])
    opened = [index for index, line in enumerate(lines[:probe_at]) if line.lower().startswith(".subckt")]
    closed = [index for index, line in enumerate(lines[:probe_at]) if line.lower().startswith(".ends")]
    if scope:
        assert lines[opened[-1]].split()[1] == scope and (not closed or closed[-1] < opened[-1])
    else:
        assert len(opened) == len(closed)


def test_mirror_counts_eight_output_fingers():
    broken, _ = loop.break_loop(mirror_netlist())
    assert sum(" C2_loop VDD VDD " in line for line in broken.split("\n")) == 8


def test_instance_path_through_hierarchy():
    text = "\n".join([
        mirror_netlist(),
        ".subckt block vdd vref",
        "xmirror c1 c2 ia ib vref vdd pfet_mirror_ring",
        ".ends",
        "xdut vdd vref block",
    ])
    broken, probes = loop.break_loop(text)
    assert loop.instance_path(broken, probes[0].scope) == "xdut.xmirror.xcore"
    assert loop.names(probes[0], "xdut.xmirror.xcore") == ("xdut.xmirror.xcore.c2_loop",
                                                           "v.xdut.xmirror.xcore.vloop_c2",
                                                           "i.xdut.xmirror.xcore.iloop_c2")


def test_missing_output_stage():
    with pytest.raises(loop.LoopError, match="no sky130_fd_pr__pfet_g5v0d10v5 with drain vref and source vdd"):
        loop.break_loop((CASES / "loop_no_output_stage.cir").read_text())


def test_loop_net_already_taken():
    text = (CASES / "loop_two_pole_60.cir").read_text() + "rspare c2_loop 0 1k\n"
    with pytest.raises(loop.LoopError, match="c2_loop is already"):
        loop.break_loop(text)


# the loop bench's copy of the block

from refcells.brokaw import compensation, design, loop_bench  # noqa: E402


def block_text():
    return compensation.block_netlist(Path(__file__).resolve().parents[1] / "build" / "netlist")


def test_bench_copy_differs_only_at_the_bases():
    original = block_text()
    broken, probe = loop_bench.broken_copy(original)
    assert probe == loop.Probe("brokaw", "vref", "vref_loop")
    before, after = original.split("\n"), without_probes(broken, [probe])
    assert len(after) == len(before)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(changed) == 1
    old, new = changed[0]
    assert old.split()[0] == "xarray" and old.split()[-1] == "npn_array_ring"
    words, edited = old.split(), new.split()
    # Q1's and Q2's bases, and nothing else, move to the probe's side
    assert [index for index, (a, b) in enumerate(zip(words, edited)) if a != b] == \
        [index for index, word in enumerate(words) if word == "vref"]
    assert words.count("vref") == 2
    assert all(b == "vref_loop" for a, b in zip(words, edited) if a != b)


def test_bench_copy_of_the_schematic_is_as_at_xarray():
    original = block_text()
    broken, probe = loop_bench.broken_copy(original)
    assert (broken, [probe]) == loop.break_net(original, "vref", ["xarray"])


NPN = "sky130_fd_pr__npn_05v5_W1p00L1p00"


def flat_text():
    return (CASES / "loop_block_flat.spice").read_text()


def test_bench_copy_differs_only_at_the_bases_in_the_flat_form():
    original = flat_text()
    broken, probe = loop_bench.broken_copy(original)
    assert probe == loop.Probe("brokaw", "vref", "vref_loop")
    before, after = original.split("\n"), without_probes(broken, [probe])
    assert len(after) == len(before)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(changed) == 9
    collectors = []
    for old, new in changed:
        words, edited = old.split(), new.split()
        assert words[2] == "vref" and words[-1] == NPN
        assert edited == words[:2] + ["vref_loop"] + words[3:]
        collectors.append(words[1])
    assert sorted(collectors) == ["c1"] + ["c2"] * 8

    # the start-up transistors' emitters, the output stage and the capacitor stay on vref
    untouched = [line for line in before if " vref" in line and line not in dict(changed)]
    assert all(line in after for line in untouched)
    assert any(line.startswith("X9 vdd sb vref vss") for line in untouched)

    lines = broken.split("\n")
    probe_at = lines.index(probe.lines()[0])
    assert lines.index(".subckt brokaw vdd vss vref trim[4] trim[3] trim[2] trim[1] trim[0] ibias_a ibias_b") \
        < probe_at < lines.index(".ends brokaw")


def test_bench_reads_past_dot_lines_in_the_block():
    text = flat_text().replace("X0 vref", ".param spare=1\nX0 vref", 1)
    broken, probe = loop_bench.broken_copy(text)
    assert sum(" vref_loop " in line for line in without_probes(broken, [probe])) == 9


def one_unit_removed(text):
    return re.sub(r"^X20 c2 vref e2 .*\n", "", text, flags=re.M)


def one_unit_added(text):
    return text.replace(".ends brokaw", f"X99 c2 vref e2 vss {NPN}\n.ends brokaw")


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"\bvref\b", "vrefx", text), "brokaw has no net vref$"),
    (lambda text: re.sub(r"\bc1\b", "cx1", text), "brokaw has no net c1$"),
    (lambda text: re.sub(r"\be2\b", "ex2", text), "brokaw has no net e2$"),
    (one_unit_removed, "1 on c1 and 7 on c2, expected 1 and 8"),
    (one_unit_added, "1 on c1 and 9 on c2, expected 1 and 8"),
    (lambda text: text.replace("X6 c1 vref e1", "X6 c1 vss e1"), "0 on c1 and 8 on c2, expected 1 and 8"),
    (lambda text: text.replace("X9 vdd sb vref", "X9 c1 vref e1"), "2 on c1 and 8 on c2, expected 1 and 8"),
    (lambda text: text.replace("X6 c1 vref e1", "X6 c1 vref e2"), "X6 has collector c1 and emitter e2"),
    (lambda text: text.replace(f"X6 c1 vref e1 vss {NPN}", f"X6 c1 vref {NPN}"), f"X6 has 2 nets, {NPN} has 4"),
    (lambda text: text.replace(f"X6 c1 vref e1 vss {NPN}", "X6"), "X6 has too few words"),
    (lambda text: text.replace(".ends brokaw", ""), "subcircuit brokaw has no .ends"),
    (lambda text: text.replace(".subckt brokaw", ".subckt block"), "no subcircuit brokaw"),
])
def test_bench_refuses_a_flat_netlist_without_the_core(edit, message):
    text = edit(flat_text())
    assert text != flat_text()
    with pytest.raises(loop.LoopError, match=message):
        loop_bench.broken_copy(text)


def test_bench_counts_units_of_a_merged_device():
    merged = re.sub(r"^X(2|5|8|10|12|14|17) c2 vref e2 .*\n", "", flat_text(), flags=re.M)
    merged = merged.replace(f"X20 c2 vref e2 vss {NPN}", f"X20 c2 vref e2 vss {NPN} m=8")
    broken, probe = loop_bench.broken_copy(merged)
    assert sum(" vref_loop " in line for line in without_probes(broken, [probe])) == 2
    with pytest.raises(loop.LoopError, match="1 on c1 and 7 on c2"):
        loop_bench.broken_copy(merged.replace("m=8", "m=7"))
    with pytest.raises(loop.LoopError, match="X20 has m=x"):
        loop_bench.broken_copy(merged.replace("m=8", "m=x"))


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^xarray .*$", "", text, flags=re.M), "0 on c1 and 0 on c2, expected 1 and 8"),
    (lambda text: re.sub(r"^(xarray .*?) vref ", r"\1 vrefx ", text, count=0, flags=re.M).replace(
        "vref e2", "vrefx e2"), "0 on c1 and 0 on c2, expected 1 and 8"),
    (lambda text: text.replace("XQ1 C1 B1 E1 SUB", "XQ1 C1 B1 E1 SUB sky130_fd_pr__npn_05v5_W1p00L1p00\n"
                               "Rleak B1 SUB 1meg", 1), "xarray.Xcore.Rleak hangs on the pin split"),
])
def test_bench_without_the_net_fails(edit, message):
    text = edit(block_text())
    assert text != block_text()
    with pytest.raises(loop.LoopError, match=message):
        loop_bench.broken_copy(text)


def test_bench_refuses_a_garbled_design_table(monkeypatch):
    load = design.load
    monkeypatch.setattr(loop_bench.design, "load", lambda: load(CASES / "design_garbled.toml"))
    with pytest.raises(loop.LoopError, match="design table .* is garbled"):
        loop_bench.broken_copy(flat_text())


def test_bench_exits_with_the_error(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "brokaw.spice"
    netlist.write_text(one_unit_removed(flat_text()))
    for key, value in {"SIGNOFF_NETLIST": netlist, "SIGNOFF_HEADER": tmp_path / "header.spice",
                       "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "3.3"}.items():
        monkeypatch.setenv(key, str(value))
    assert loop_bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "1 on c1 and 7 on c2, expected 1 and 8" in captured.err


@pytest.mark.parametrize("text", ["", "ten", "10q"])
def test_bench_refuses_a_garbled_load(text):
    with pytest.raises(loop.LoopError, match="is not a capacitance"):
        loop_bench.load_value(text)


def test_bench_reads_loads():
    assert loop_bench.load_value("10p") == pytest.approx(10e-12)
    assert loop_bench.load_value("0") == 0.0
