"""The budget bench's classes on the schematic and the extracted block, its switched copy, and its reading."""

import dataclasses
import math
import random
import re
from pathlib import Path

import pytest

from refcells import kit, kitcopy, mismatchcopy
from refcells.brokaw import budget, design
from test_benches import plain_op

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLAT = CASES / "budget_block_flat.spice"
# the unit geometries of the views that the flat case was extracted from
FLAT_GEOMETRY = ((1.41, 9.5), (5.73, 3.0))
FLAT_COUNTS = {"r1": 1, "r2_fixed": 10, "ladder": 108, "npn": 25, "mirror": 40, "rest": 33}
NPN = "sky130_fd_pr__npn_05v5_W1p00L1p00"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SEED = 11


def flat_text():
    return FLAT.read_text()


def flat_members(text=None):
    return budget.classify(flat_text() if text is None else text, FLAT_GEOMETRY)


def expected_counts(table):
    """Device units of each class, from the design table and the cells' own dummies."""
    string, ladder, bias = table.string, table.ladder, table.bias
    side = math.isqrt(1 + table.core.emitter_ratio)
    return {
        "r1": 1,
        # a dummy at each end of every row of resistors and of pfet fingers
        "r2_fixed": string.r2_series_units + sum(string.r2_parallel_groups) + 2,
        "ladder": sum(ladder.segment_units) + 2 + sum(ladder.switch_fingers),
        # the square core in its ring of dummies
        "npn": (side + 2) ** 2,
        "mirror": len(set(table.mirror.pattern)) * table.mirror.fingers,
        "rest": (len(table.startup.pattern) + table.compensation.capacitor_fingers + 2 + 2
                 + bias.pulldown_units + bias.startup_units + 2 + 1 + 2),
    }


# classes

def test_schematic_classes_follow_the_design_table():
    members = budget.classify(budget.schematic_netlist())
    assert budget.counts(members) == expected_counts(design.load())


def test_schematic_classes_by_cell():
    cells = {}
    for member in budget.classify(budget.schematic_netlist()):
        cells.setdefault(member.kind, set()).add(member.device.path.split(".")[0])
    assert cells == {"r1": {"xstring"}, "r2_fixed": {"xstring"}, "ladder": {"xladder"}, "npn": {"xarray"},
                     "mirror": {"xmirror"}, "rest": {"xstartup", "xcap", "xmirror", "xbias", "xnull"}}


def test_flat_classes():
    members = flat_members()
    assert budget.counts(members) == FLAT_COUNTS
    r1 = [member.device for member in members if member.kind == "r1"]
    assert [sorted(device.nets[:2]) for device in r1] == [["e1", "e2"]]
    rest = [member.device for member in members if member.kind == "rest"]
    assert sorted({device.model for device in rest}) == [NPN, PFET, "sky130_fd_pr__res_xhigh_po_0p69"]


def test_flat_case_follows_its_own_design_table():
    # the case was extracted with R2's parallel groups of 2 and 3, and every other count as today
    table = design.load()
    string = design.Section("string", {**table.string.values, "r2_parallel_groups": [2, 3]})
    assert expected_counts(dataclasses.replace(table, string=string)) == FLAT_COUNTS


def renumbered(text, seed):
    """The flat netlist with its devices renamed and reordered, as another extraction may give it."""
    lines = text.split("\n")
    devices = [index for index, line in enumerate(lines) if re.match(r"X\d+ ", line)]
    order = list(devices)
    random.Random(seed).shuffle(order)
    names = list(range(len(devices)))
    random.Random(seed + 1).shuffle(names)
    moved = [re.sub(r"^X\d+", f"X{name}", lines[index]) for index, name in zip(order, names)]
    for index, line in zip(devices, moved):
        lines[index] = line
    return "\n".join(lines)


@pytest.mark.parametrize("seed", [1, 2])
def test_classes_do_not_follow_instance_names(seed):
    text = renumbered(flat_text(), seed)
    assert text != flat_text()
    assert budget.counts(flat_members(text)) == FLAT_COUNTS


def test_parasitic_capacitors_are_left_out():
    members = flat_members()
    assert not [member for member in members if member.device.path.lower().startswith("c")]
    assert flat_text().count("\nCw") > 100


@pytest.mark.parametrize("length, kind", [("9.5024", "r2_fixed"), ("9.4976", "r2_fixed"),
                                          ("9.5026", "rest"), ("9.4974", "rest")])
def test_string_geometry_is_matched_within_half_the_grid(length, kind):
    text = flat_text().replace(f"\nX0 c1 c1 vdd vdd {PFET}",
                               f"\nX999 vss e1 vss sky130_fd_pr__res_xhigh_po_1p41 l={length}\nX0 c1 c1 vdd vdd {PFET}")
    found = [member.kind for member in flat_members(text) if member.device.path == "X999"]
    assert found == [kind]


# netlists that stop the bench

def flat_edit(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit


def without_lines(pattern):
    return lambda text: re.sub(pattern, "", text, flags=re.M)


def net_renamed(net):
    return lambda text: re.sub(rf"(?<=\s){re.escape(net)}(?=\s)", f"{net}x", text)


@pytest.mark.parametrize("edit, message", [
    (net_renamed("e1"), "brokaw has no net e1$"),
    (net_renamed("e2"), "brokaw has no net e2$"),
    (net_renamed("c1"), "brokaw has no net c1$"),
    (net_renamed("c2"), "brokaw has no net c2$"),
    (net_renamed("vref"), "brokaw has no net vref$"),
    (without_lines(r"^X\d+ e2 e1 vss sky130_fd_pr__res_xhigh_po_1p41 .*\n"), "no device of the block is in class r1$"),
    (without_lines(rf"^X\d+ \S+ c[12] \S+ vdd {PFET} .*\n"), "no device of the block is in class mirror$"),
    (without_lines(r"^X\d+ .* (sky130_fd_pr__nfet_g5v0d10v5|sky130_fd_pr__res_xhigh_po_5p73) .*\n"),
     "no device of the block is in class ladder$"),
    (flat_edit(f"X0 c1 c1 vdd vdd {PFET}", "X0 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8"),
     "X0 is a sky130_fd_pr__pfet_01v8, which is none of the kit devices"),
    (flat_edit("X13 vss vss vss sky130_fd_pr__res_xhigh_po_0p69", "X13 vss vss vss sky130_fd_pr__res_high_po_0p69"),
     "X13 is a sky130_fd_pr__res_high_po_0p69"),
    (flat_edit("X2 xladder_xcore_n3 trim[3] ", "X2 xladder_xcore_n3 vdd "), "X2 is an nfet whose gate is vdd"),
    (flat_edit("Cw0 c1 c2 ", "Rw0 c1 c2 "), "Rw0 fits no class"),
    (flat_edit("X16 e2 e1 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5", "X16 e2 e1 vss sky130_fd_pr__res_xhigh_po_1p41"),
     "X16 gives l 0 times"),
    (flat_edit("X16 e2 e1 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5",
               "X16 e2 e1 vss sky130_fd_pr__res_xhigh_po_1p41 l=nine"), "X16 has l=nine"),
    (flat_edit(f"X7 sb sb sm vss {NPN}", f"X7 sb sb {NPN}"), f"X7 has 2 nets, {NPN} has 4"),
    (flat_edit(".ends brokaw", ""), "subcircuit brokaw has no .ends"),
    (flat_edit(".subckt brokaw", ".subckt block"), "no subcircuit brokaw"),
])
def test_netlist_that_stops_the_bench(edit, message):
    text = edit(flat_text())
    with pytest.raises(budget.BudgetError, match=message):
        flat_members(text)


def test_string_and_ladder_of_one_geometry_are_refused():
    with pytest.raises(budget.BudgetError, match="cannot be told apart"):
        budget.classify(flat_text(), ((5.73, 3.0), (5.73, 3.0)))


def test_garbled_design_table_stops_the_bench(monkeypatch):
    load = design.load
    monkeypatch.setattr(budget.design, "load", lambda: load(CASES / "design_garbled.toml"))
    with pytest.raises(budget.BudgetError, match="design table .* is garbled"):
        budget.classify(flat_text())


# the switched copy

def changed(original, switched):
    before, after = original.split("\n"), switched.split("\n")
    assert len(before) == len(after)
    return [(old, new) for old, new in zip(before, after) if old != new]


@pytest.mark.parametrize("chosen", budget.CLASSES)
def test_flat_copy_differs_only_by_the_switch(chosen):
    original = flat_text()
    members = flat_members()
    switched, units = budget.switched_copy(original, members, chosen)
    pairs = changed(original, switched)
    assert all(new == old + " mismatch_on=0" for old, new in pairs)
    off = sorted(member.device.path for member in members if member.kind != chosen)
    assert sorted(old.split()[0] for old, _ in pairs) == off
    assert units == FLAT_COUNTS[chosen]


def test_flat_copy_for_all_is_the_original():
    switched, units = budget.switched_copy(flat_text(), flat_members(), "all")
    assert switched == flat_text()
    assert units == sum(FLAT_COUNTS.values())


@pytest.mark.parametrize("chosen", budget.CLASSES)
def test_schematic_copy_switches_in_the_cells(chosen):
    original = budget.schematic_netlist()
    members = budget.classify(original)
    switched, units = budget.switched_copy(original, members, chosen)
    pairs = changed(original, switched)
    assert pairs and all(new == old + " mismatch_on=0" for old, new in pairs)
    assert units == budget.counts(members)[chosen]

    # every device still on is reached through a line left as it was
    again = budget.classify(switched)
    assert [member.kind for member in again] == [member.kind for member in members]
    lines = switched.split("\n")
    for member in again:
        off = lines[member.device.line - 1].endswith(" mismatch_on=0")
        assert off == (member.kind != chosen), member.device.path


def test_copy_refuses_an_unknown_class():
    with pytest.raises(budget.BudgetError, match="class 'r2' is none of r1, r2_fixed"):
        budget.switched_copy(flat_text(), flat_members(), "r2")


def test_copy_refuses_a_line_that_already_switches():
    text = flat_text().replace("X16 e2 e1 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5",
                               "X16 e2 e1 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5 mismatch_on=1")
    with pytest.raises(budget.BudgetError, match="already sets mismatch_on"):
        budget.switched_copy(text, flat_members(text), "npn")


def test_copy_refuses_a_cell_shared_across_classes():
    # one subcircuit placed as R1 and as a unit of R2, whose one line cannot be both on and off
    text = flat_text().replace("X16 e2 e1 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5",
                               "X16 e2 e1 vss unit\nX17a e1 r2m vss unit")
    text += "\n.subckt unit a b sub\nXr a b sub sky130_fd_pr__res_xhigh_po_1p41 l=9.5\n.ends unit\n"
    members = flat_members(text)
    with pytest.raises(budget.BudgetError, match="both in and outside class r1"):
        budget.switched_copy(text, members, "r1")
    switched, _ = budget.switched_copy(text, members, "all")
    assert switched == text


# the header's kit

def test_header_must_load_a_mismatch_copy(tmp_path):
    stock = budget.sample_header(kitcopy.default_root(), SEED, tmp_path)
    with pytest.raises(budget.BudgetError, match="is no mismatch copy"):
        budget.header_kit(budget.header_text(stock), stock)


def test_header_of_two_kits_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /a/sky130A/libs.tech/combined/continuous/models_fet.spice\n"
                      ".include /b/sky130A/libs.tech/combined/continuous/models_bjt.spice\n")
    with pytest.raises(budget.BudgetError, match="loads 2 kits"):
        budget.header_kit(budget.header_text(header), header)


def test_missing_header_is_refused(tmp_path):
    with pytest.raises(budget.BudgetError, match="no header at"):
        budget.header_text(tmp_path / "none.spice")


def test_header_loses_only_the_class_parameter(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt mmclass=r1 sample 3\n.param MC_MM_SWITCH=1\n.param mmclass=r1\n.option seed=3\n")
    assert budget.header_text(header) == "* tt mmclass=r1 sample 3\n.param MC_MM_SWITCH=1\n.option seed=3\n"


# the reading

SUPPLY = 3.3


@pytest.mark.parametrize("nodeset, power_up, kept", [
    (1.2, 1.2 + 0.0999e-3, 1.2),
    (1.2 + 0.0999e-3, 1.2, 1.2 + 0.0999e-3),
    (1.2, 1.2 + 0.1001e-3, None),
    (1.2 + 0.1001e-3, 1.2, None),
    (1e-6, 1e-6, 1e-6),
    (-1e-6, -1e-6, None),
    (SUPPLY - 1e-6, SUPPLY - 1e-6, SUPPLY - 1e-6),
    (SUPPLY + 1e-6, SUPPLY + 1e-6, None),
    (None, 1.2, None),
    (1.2, None, None),
])
def test_first_verdict(nodeset, power_up, kept):
    assert budget.first_verdict({"nodeset": nodeset, "power_up": power_up}, SUPPLY) == kept


@pytest.mark.parametrize("readings, kept", [
    # a false nodeset point, where gmin agrees with the power-up and gmin's value is kept
    ({"nodeset": 1.39, "power_up": 1.20004, "gmin": 1.2, "source": 1.39}, 1.2),
    ({"nodeset": 1.39, "power_up": 1.2, "gmin": 1.20004, "source": 1.39}, 1.20004),
    # gmin lands on the false point again, source stepping agrees with the power-up
    ({"nodeset": 1.39, "power_up": 1.2, "gmin": 1.39, "source": 1.20001}, 1.20001),
    # the power-up never settled, and two DC methods agree
    ({"nodeset": 1.2, "power_up": 0.6, "gmin": 1.20002, "source": 0.4}, 1.2),
    ({"nodeset": 0.4, "power_up": 0.6, "gmin": 1.2, "source": 1.20002}, 1.2),
    # gmin stepping found nothing
    ({"nodeset": 1.39, "power_up": 1.2, "gmin": None, "source": 1.2}, 1.2),
])
def test_final_verdict_keeps_a_pair(readings, kept):
    assert budget.final_verdict(readings, SUPPLY) == kept


@pytest.mark.parametrize("readings", [
    {"nodeset": 1.39, "power_up": 1.2, "gmin": 1.1, "source": 1.0},
    {"nodeset": -4.7, "power_up": -4.7, "gmin": -4.7, "source": 1.2},
    {"nodeset": 4.3, "power_up": 4.3, "gmin": 4.3, "source": 4.3},
    {"nodeset": None, "power_up": None, "gmin": None, "source": None},
    {"nodeset": 1.2, "power_up": 1.2 + 0.1001e-3, "gmin": 1.2 + 0.2002e-3, "source": 1.2 - 0.1001e-3},
])
def test_final_verdict_without_a_pair_fails(readings):
    with pytest.raises(budget.BudgetError, match="no two methods agree within 0.1 mV"):
        budget.final_verdict(readings, SUPPLY)


def test_reading_of_a_print(tmp_path):
    path = tmp_path / "nodeset.txt"
    path.write_text("v(vref) = 1.215098494089e+00\n")
    assert budget.reading(path) == 1.215098494089
    assert budget.reading(tmp_path / "missing.txt") is None
    path.write_text("final = nan\n")
    assert budget.reading(path) is None


@pytest.mark.parametrize("text", ["", "v(vref) = \n", "v(vref) = 1.2\nv(vref) = 1.3\n", "vref is 1.2\n"])
def test_garbled_reading_fails(tmp_path, text):
    path = tmp_path / "nodeset.txt"
    path.write_text(text)
    with pytest.raises(budget.BudgetError, match="expected one"):
        budget.reading(path)


def test_ngspice_without_the_kit_mode_fails(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    monkeypatch.setenv("HOME", str(init))
    with pytest.raises(budget.BudgetError, match="without ngbehavior=hsa"):
        budget.run("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n", tmp_path, "plain")


# the command

def test_bench_without_its_environment_exits(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_MMCLASS", raising=False)
    assert budget.main([]) == 2
    assert "SIGNOFF_MMCLASS" in capsys.readouterr().err


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    root = tmp_path_factory.mktemp("budget") / "kit"
    mismatchcopy.write(root)
    return root


def bench_environment(monkeypatch, folder, netlist_text, header):
    netlist = folder / "brokaw.spice"
    netlist.write_text(netlist_text)
    for key, value in {"SIGNOFF_NETLIST": netlist, "SIGNOFF_HEADER": header, "SIGNOFF_DIR": folder,
                       "SIGNOFF_VDD": "3.3", "SIGNOFF_MMCLASS": "r1"}.items():
        monkeypatch.setenv(key, str(value))


@pytest.mark.parametrize("broken", ["netlist", "header"])
def test_bench_exits_with_the_reason(copy, tmp_path, monkeypatch, capsys, broken):
    header = budget.sample_header(copy, SEED, tmp_path)
    netlist = flat_text()
    if broken == "netlist":
        netlist = net_renamed("e1")(netlist)
    else:
        header.write_text(header.read_text().replace(str(copy), str(tmp_path / "nokit")))
    bench_environment(monkeypatch, tmp_path, netlist, header)
    assert budget.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    reason = "brokaw has no net e1" if broken == "netlist" else f"no kit file {tmp_path / 'nokit'}"
    assert captured.err.startswith("budget bench: ") and reason in captured.err


# one live run: the bench with every class on, against a plain operating point on the stock kit

def test_bench_reads_the_stock_kit_sample(copy, tmp_path):
    folder = tmp_path / "bench"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    header = budget.sample_header(copy, SEED, folder)
    result = budget.measure(budget.schematic_netlist(), header, folder, 3.3, "all")
    assert result["solved_again"] == 0
    assert result["devices_on"] == sum(expected_counts(design.load()).values())

    stock = kit.section("tt_mm", kitcopy.combined(kitcopy.default_root()) / "sky130.lib.spice")
    reference = plain_op(tmp_path / "stock", 27, models=stock + [f".option seed={SEED}"])["vref"]
    words = f"{result['vref_v']:.7f} V, stock {reference:.7f} V"
    assert result["vref_v"] == pytest.approx(reference, abs=0.05e-3), words
