from pathlib import Path

import pytest

from refcells import magic
from refcells.brokaw import layout as block_layout
from refcells.brokaw.layout import LayoutError, block, read_schematic

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "brokaw.spice"
PORTS = ["vdd", "vss", "vref", "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]", "ibias_a", "ibias_b"]


@pytest.fixture(scope="module")
def built():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; run make views first")
    return block(NETLIST)


def netlist_with(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "brokaw.spice"
    path.write_text(text.replace(old, new))
    return path


def test_reads_the_schematic():
    schematic = read_schematic(NETLIST)
    assert schematic.ports == PORTS
    assert sorted(schematic.instances) == sorted(name for row in block_layout.ROWS for name in row)
    assert schematic.instances["xarray"].cell == "npn_array_ring"
    assert schematic.instances["xarray"].nets == ["c1", "vref", "e1", "c2", "vref", "e2", "vss"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such netlist"):
        read_schematic(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    ("* nothing here\nr1 a b 1k\n", "no subcircuit brokaw"),
    (".subckt brokaw vdd vss\nxarray npn_array_ring\n.ends\n", "has no nets"),
    (".subckt brokaw vdd vss\nxarray a b c npn_array_ring\n", "no .ends"),
    (".subckt brokaw vdd vss\nr1 a b 1k\n.ends\n", "unexpected line"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text)
    with pytest.raises(LayoutError, match=message):
        read_schematic(garbled)


def test_floorplan_must_match_the_schematic(tmp_path):
    extra = netlist_with(tmp_path, "xnull c2 cz vss res_null_ring", "xnull c2 cz vss res_null_ring\n"
                         "xnull2 c2 cz vss res_null_ring")
    with pytest.raises(LayoutError, match="misses"):
        block(extra)
    missing = netlist_with(tmp_path, "xnull c2 cz vss res_null_ring\n", "")
    with pytest.raises(LayoutError, match="misses"):
        block(missing)
    wrong_cell = netlist_with(tmp_path, "xnull c2 cz vss res_null_ring", "xnull c2 cz vss nokit_ring")
    with pytest.raises(LayoutError, match="no built cell"):
        block(wrong_cell)
    short = netlist_with(tmp_path, "xnull c2 cz vss res_null_ring", "xnull c2 cz res_null_ring")
    with pytest.raises(LayoutError, match="3 ports, the schematic gives 2"):
        block(short)


def test_cells_do_not_overlap(built):
    layout, router = built
    boxes = [(instance.name, instance.cell.bbox().moved(instance.x, instance.y)) for instance in layout.instances]
    assert len(boxes) == 8
    for index, (name, box) in enumerate(boxes):
        for other, other_box in boxes[index + 1:]:
            assert not box.grown(block_layout.CELL_GAP // 2 - 5).overlaps(other_box.grown(block_layout.CELL_GAP // 2 - 5)), (name, other)


def test_every_port_is_a_pin_on_the_edge(built):
    layout, _ = built
    assert layout.ports() == PORTS
    box = layout.bbox()
    for label in layout.labels:
        assert label.layer in ("m2", "m3")
        assert any(layer == label.layer and rect.x0 <= label.rect.x0 and rect.x1 >= label.rect.x1
                   and rect.y0 <= label.rect.y0 and rect.y1 >= label.rect.y1
                   for layer, rect in layout.shapes), label.text
        on_edge = (label.rect.y1 == box.y1 or label.rect.y0 == box.y0
                   or label.rect.x0 == box.x0 or label.rect.x1 == box.x1)
        assert on_edge, label.text
    power = {label.text: label.layer for label in layout.labels if label.text in ("vdd", "vss")}
    assert power == {"vdd": "m3", "vss": "m3"}


def test_metal_3_carries_only_the_supplies(built):
    layout, router = built
    rails = {y for channel in router.channels for y in channel.rails.values()}
    for layer, rect in layout.shapes:
        if layer != "m3":
            continue
        trunk = rect.width == block_layout.TRUNK_WIDTH and rect.center[0] in (router.vdd_trunk, router.vss_trunk)
        rail = rect.height == block_layout.RAIL_WIDTH and rect.center[1] in rails
        own = rect.y0 == router.bottom and rect.height == block_layout.OWN_WIRE_WIDTH
        landing = rect.width <= 400 and rect.height <= 400
        assert trunk or rail or own or landing, rect


def hand_length(router, net, names):
    """Stub up to the track, along to the spine, between the two tracks on the spine."""
    total, tracks = 0, []
    for name in names:
        pin = next(p for p in router.pins if p.instance == name and p.net == net and not p.tap)
        track = router.channels[block_layout.row_of(name)].tracks[net]
        total += track - pin.y + router.spines[net] - pin.x
        tracks.append(track)
    return total + abs(tracks[0] - tracks[1])


def test_pairs_have_equal_lengths(built):
    _, router = built
    for (first, second), names in block_layout.PAIRS:
        lengths = router.pair_lengths[(first, second)]
        assert lengths[0] == lengths[1]
        assert lengths == (hand_length(router, first, names), hand_length(router, second, names))
        assert abs(router.spines[first] - router.spines[second]) == block_layout.SPINE_PITCH
        for channel in router.channels:
            if first in channel.tracks and second in channel.tracks:
                low, high = sorted((channel.tracks[first], channel.tracks[second]))
                between = [net for net, y in channel.tracks.items() if low < y < high
                           and router.routed(net)]
                assert between == []


def test_c1_length_by_hand(built):
    # array C1 port to the mirror's C1 port, with the coordinates read off the drawn shapes
    layout, router = built
    array = next(i for i in layout.instances if i.name == "xarray")
    mirror = next(i for i in layout.instances if i.name == "xmirror")
    ports = {}
    for instance in (array, mirror):
        label = next(l for l in instance.cell.labels if l.text == "C1")
        ports[instance.name] = (label.rect.x0 + instance.x + 200, label.rect.y1 + instance.y)
    spine = router.spines["c1"]
    low = router.channels[1].tracks["c1"]
    high = router.channels[2].tracks["c1"]
    expected = ((low - ports["xarray"][1]) + (spine - ports["xarray"][0]) + (high - low)
                + (spine - ports["xmirror"][0]) + (high - ports["xmirror"][1]))
    assert router.pair_lengths[("c1", "c2")][0] == expected
    assert 60000 < expected < 120000


def test_ladder_ground_has_its_own_wire(built):
    layout, router = built
    vss_pin = next(label.rect for label in layout.labels if label.text == "vss")
    own = [rect for layer, rect in layout.shapes if layer == "m3" and rect.y0 == router.bottom
           and rect.height == block_layout.OWN_WIRE_WIDTH]
    assert len(own) == 1
    assert own[0].x1 >= vss_pin.x0 and own[0].y0 == vss_pin.y0
    # the ladder's ring feeds no rail: its tap pin is the only ladder pin on vss
    ladder = [pin for pin in router.pins if pin.instance == "xladder" and pin.net == "vss"]
    assert len(ladder) == 1 and ladder[0].tap
    assert ladder[0].x > own[0].x0 and ladder[0].x < own[0].x1


def test_an_unrouted_emitter_leaves_its_stub_out(tmp_path, built):
    # the start-up fault's schematic: the emitter on a net of its own gets no wire
    _, clean = built
    cut = netlist_with(tmp_path, "xstartup sb sb sm vdd sb vref sm sm vss vss",
                       "xstartup sb sb sm vdd sb startup_open sm sm vss vss")
    layout, router = block(cut)
    pin = next(p for p in router.pins if p.net == "startup_open")
    assert not router.routed("startup_open")
    stubs = [rect for layer, rect in layout.shapes if layer == "m2" and rect.x0 <= pin.x <= rect.x1
             and rect.y0 == pin.y]
    assert stubs == []
    assert len(layout.shapes) < len(built[0].shapes)


def test_tcl_braces_bus_labels(built):
    layout, _ = built
    text = magic.tcl(layout)
    assert "label {trim[4]} c m2" in text
    assert "getcell npn_array_ring child 0 0" in text
