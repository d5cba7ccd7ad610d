import pytest

from refcells import tech
from refcells.primitives.npn_array import PITCH, npn_array


def roles(cell):
    """Role of each placed unit, read from the netlist the layout is checked against."""
    by_name = {}
    for name, nets, model, _ in cell.subckt.instances:
        assert model == tech.NPN_DEVICE
        collector = nets[0]
        by_name[name[1:].lower()] = {"C1": "A", "C2": "B", "SUB": "D"}[collector]
    placed = {}
    for device in cell.layout.devices:
        placed.setdefault(by_name[device.name], []).append(device)
    return placed


def centroid(devices):
    xs = [d.x + d.size[0] / 2 for d in devices]
    ys = [d.y + d.size[1] / 2 for d in devices]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def test_q1_centroid_equals_q2_centroid():
    placed = roles(npn_array())
    q1, q2 = centroid(placed["A"]), centroid(placed["B"])
    assert abs(q1[0] - q2[0]) <= tech.GRID
    assert abs(q1[1] - q2[1]) <= tech.GRID


def test_unit_counts():
    placed = roles(npn_array())
    assert len(placed["A"]) == 1
    assert len(placed["B"]) == 8
    assert len(placed["D"]) == 16


def test_units_on_pitch():
    cell = npn_array()
    spots = set()
    for device in cell.layout.devices:
        assert device.x % PITCH == 0 and device.y % PITCH == 0
        spots.add((device.x // PITCH, device.y // PITCH))
    assert spots == {(col, row) for col in range(5) for row in range(5)}


def test_pitch_keeps_deep_nwell_spacing():
    deep = tech.NPN_SIZE - 2 * tech.NPN_DNWELL_INSET
    assert PITCH - deep >= tech.DNWELL_SPACE


def test_dummies_surround_active_units():
    cell = npn_array()
    placed = roles(cell)
    ring = {(d.x // PITCH, d.y // PITCH) for d in placed["D"]}
    edge = {(c, r) for c in range(5) for r in range(5) if c in (0, 4) or r in (0, 4)}
    assert ring == edge


def test_q2_is_eight_instances_without_m():
    cell = npn_array()
    q2 = [i for i in cell.subckt.instances if i[1][0] == "C2"]
    assert len(q2) == 8
    assert all(not params for *_, params in cell.subckt.instances)
    assert " m=" not in cell.subckt.text()


def test_ports():
    cell = npn_array()
    assert cell.layout.ports() == ["C1", "B1", "E1", "C2", "B2", "E2", "SUB"]
    assert cell.subckt.ports == cell.layout.ports()


def test_without_dummy_ring():
    cell = npn_array(dummy_ring=False)
    placed = roles(cell)
    assert "D" not in placed
    assert len(placed["B"]) == 8


def test_other_common_centroid_pattern():
    cell = npn_array(pattern=("BAB",))
    placed = roles(cell)
    assert len(placed["A"]) == 1 and len(placed["B"]) == 2
    q1, q2 = centroid(placed["A"]), centroid(placed["B"])
    assert q1 == q2


@pytest.mark.parametrize("pattern, text", [
    (("AB", "BB"), "not common-centroid"),
    (("ABB",), "not common-centroid"),
    (("BBB", "BBA", "BBB"), "not common-centroid"),
    ((), "empty pattern"),
    ("", "empty pattern"),
    (("", ""), "empty pattern"),
    (("BAB", "BA"), "differ in length"),
    (("BXB",), "unknown letters"),
    (("BBB",), "at least one A"),
])
def test_refused_patterns(pattern, text):
    with pytest.raises(ValueError, match=text):
        npn_array(pattern=pattern)


def test_refused_device():
    with pytest.raises(ValueError, match="unknown device nokit_fd_pr__npn_05v5_W1p00L1p00"):
        npn_array(device="nokit_fd_pr__npn_05v5_W1p00L1p00")


def test_refused_pitch():
    with pytest.raises(ValueError, match="dnwell.3"):
        npn_array(pitch=tech.NPN_SIZE)


def test_wiring_widths_and_pitches_keep_the_rules():
    from refcells.primitives import npn_array as module
    assert module.STUB_WIDTH >= tech.M2_WIDTH and module.TRUNK_WIDTH >= tech.M2_WIDTH
    assert module.TRACK_WIDTH >= tech.M3_WIDTH
    assert module.TRACK_PITCH - module.TRACK_WIDTH >= tech.M3_SPACE
    assert module.TRUNK_PITCH - module.TRUNK_WIDTH >= tech.M2_SPACE
    stubs = sorted(module.STUB_X.values())
    assert min(b - a for a, b in zip(stubs, stubs[1:])) - module.STUB_WIDTH >= tech.M2_SPACE
    top_track = module.TRACK_START + (len(module.SLOTS) - 1) * module.TRACK_PITCH
    assert top_track + module.TRACK_WIDTH // 2 < PITCH - tech.NPN_SIZE


def test_active_units_have_identical_wiring():
    cell = npn_array()
    shapes = {}
    for unit in cell.units:
        if unit["role"] == "D":
            continue
        box = (unit["x"], unit["y"], unit["x"] + tech.NPN_SIZE, unit["y"] + tech.NPN_SIZE)
        inside = sorted((layer, r.x0 - box[0], r.y0 - box[1], r.x1 - box[0], r.y1 - box[1])
                        for layer, r in cell.layout.shapes
                        if layer in ("m1", "via1") and r.x0 >= box[0] and r.x1 <= box[2]
                        and r.y0 >= box[1] and r.y1 <= box[3])
        shapes[unit["name"]] = inside
    reference = shapes["XQ1"]
    assert reference
    assert all(value == reference for value in shapes.values())


def test_ratio_names_a_stock_pattern():
    assert npn_array(pattern="1:8").subckt.text() == npn_array().subckt.text()
    assert len(roles(npn_array(pattern="1:2"))["B"]) == 2


def test_single_row_without_dummies_still_taps_the_substrate():
    cell = npn_array(pattern="1:2", dummy_ring=False)
    taps = cell.layout.layer("psd")
    assert any(r.width > r.height for r in taps)
