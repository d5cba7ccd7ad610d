from fractions import Fraction

import pytest

from refcells.brokaw import cells, hand
from refcells.brokaw import design as design_table
from refcells.primitives.pfet_mirror import pfet_mirror
from refcells.primitives.res_string import group_value

from test_res_string import UNIT, resistance


@pytest.fixture(scope="module")
def table():
    return design_table.load()


def test_block_mirror_is_the_default(table):
    assert cells.mirror(table).subckt.text() == pfet_mirror().subckt.text()


def test_string_r2_is_the_hand_split(table):
    string = cells.string(table)
    measured = resistance(string.subckt.instances, "E1", "R2B")
    fixed = hand.r2_fixed(table, "nom") / hand.string_unit(table, "nom")
    assert measured / UNIT == pytest.approx(fixed, rel=1e-9)
    assert resistance(string.subckt.instances, "E2", "E1") == pytest.approx(UNIT)


def test_string_groups_share_the_row_centre(table):
    centre = Fraction(len(table.string.unit_order) - 1, 2)
    for group in cells.string_groups(table):
        assert Fraction(sum(group.units), len(group.units)) == centre, group.name


def test_string_ports(table):
    assert cells.string(table).subckt.ports == ["E2", "E1", "R2M", "R2P1", "R2B", "SUB"]


def test_group_values_in_units(table):
    values = {group.name: group_value(group, 1) for group in cells.string_groups(table)}
    assert values == {"r1": 1, "r2": 3, "r2a": 0.5, "r2b": pytest.approx(1 / 5)}


def test_compensation_capacitor(table):
    capacitor = cells.compensation_capacitor(table)
    assert capacitor.subckt.ports == ["CZ", "VREF"]
    nets = [instance[1] for instance in capacitor.subckt.instances]
    active = [found for found in nets if "CZ" in found]
    assert len(active) == table.compensation.capacitor_fingers == 12
    # gate on CZ; drain, source and body (the cell's own n-well) on VREF
    assert all(found == ["VREF", "CZ", "VREF", "VREF"] for found in active)
    assert all(set(found) == {"VREF"} for found in nets if "CZ" not in found)
    assert len(nets) == 14


def test_odd_capacitor_fingers_refused(table):
    odd = design_table.Design(**{**table.__dict__, "compensation": design_table.Section(
        "compensation", {**table.compensation.values, "capacitor_fingers": 11})})
    with pytest.raises(design_table.DesignError, match="capacitor_fingers is 11"):
        cells.compensation_capacitor(odd)


def test_nulling_resistor_is_one_unit(table):
    nulling = cells.nulling_resistor(table)
    assert nulling.subckt.ports == ["C2", "CZ", "SUB"]
    between = [instance for instance in nulling.subckt.instances if set(instance[1][:2]) == {"C2", "CZ"}]
    assert len(between) == 1
    assert "sky130_fd_pr__res_xhigh_po_0p69" in nulling.subckt.text() and "l=20.0" in nulling.subckt.text()
