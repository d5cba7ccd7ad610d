"""Binary trim ladder: res_xhigh_po segments in series, each shorted by its own NMOS switch.

Segment k lies between its upper and lower node, the first upper node is
TOP and the last lower node is VSS. A high gate on TRIMk turns switch k on,
which shorts segment k. The units stand in one row drawn by the kit's
generator, with a shorted dummy at each end, and the switches stand east of
it, each one generated device with its own p-tap guard ring. Order letters
name the segment of each unit from the west, dummies excluded.
"""

from dataclasses import dataclass

from refcells import tech
from refcells.magic import Layout, Rect
from refcells.netlist import Subckt
from refcells.primitive import Primitive
from refcells.tracks import Pin, route

SWITCH = "sky130_fd_pr__nfet_g5v0d10v5"
SWITCH_MIN_LENGTH = 500
SWITCH_MIN_WIDTH = 420

# the switch generator with its guard ring and top gate contacts, from its box's lower left
SWITCH_SHIFT = 325
SWITCH_EXTRA_WIDTH = 1990
SWITCH_EXTRA_HEIGHT = 2270
SWITCH_COLUMN = 995
SWITCH_DIFF_BOTTOM = 980
SWITCH_GATE_LOW = 160
SWITCH_GATE_HIGH = 390
SWITCH_CONTACT = 290
SWITCH_PAD = 1160
SWITCH_PAD_INSET = 40
COLUMN_HALF = 115
PIN_DROP = 400

ROW_TO_SWITCH = 2000
SWITCH_GAP = 1000
RAIL_WIDTH = 400
RAIL_SPACE = 400
STRAP_INSET = 50


@dataclass(frozen=True)
class Segment:
    units: int
    kind: str
    fingers: int


DEFAULT_SEGMENTS = (
    Segment(4, "parallel", 48),
    Segment(2, "parallel", 24),
    Segment(1, "series", 12),
    Segment(2, "series", 6),
    Segment(4, "series", 3),
)
DEFAULT_ORDER = "4403012103044"


def check(segments, order, unit_width, unit_length, switch_width, switch_length):
    if not segments:
        raise ValueError("the ladder has no segment")
    if len(segments) > 10:
        raise ValueError("more segments than order digits")
    for bit, segment in enumerate(segments):
        if segment.kind not in ("series", "parallel"):
            raise ValueError(f"segment {bit} is {segment.kind!r}, expected series or parallel")
        for key in ("units", "fingers"):
            value = getattr(segment, key)
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                raise ValueError(f"segment {bit} has {value!r} {key}, expected a positive count")
    digits = [int(letter) if letter.isdigit() else None for letter in order]
    if None in digits or any(digit >= len(segments) for digit in digits):
        raise ValueError(f"order {order!r} names a segment that is not in the list")
    for bit, segment in enumerate(segments):
        if digits.count(bit) != segment.units:
            raise ValueError(f"order gives segment {bit} {digits.count(bit)} units, the list gives "
                             f"{segment.units}")
    if unit_width not in tech.XHIGH_DEVICES:
        raise ValueError(f"unit width {unit_width} nm has no generator here, expected one of "
                         f"{sorted(tech.XHIGH_DEVICES)}")
    if unit_length < tech.XHIGH_MIN_LENGTH or not tech.on_grid(unit_length):
        raise ValueError(f"unit length {unit_length} nm is below {tech.XHIGH_MIN_LENGTH} nm or off the grid")
    if switch_length < SWITCH_MIN_LENGTH:
        raise ValueError(f"switch L {switch_length} nm is below the kit's minimum of {SWITCH_MIN_LENGTH} nm")
    if switch_width < SWITCH_MIN_WIDTH:
        raise ValueError(f"switch finger W {switch_width} nm is below the kit's minimum of "
                         f"{SWITCH_MIN_WIDTH} nm")
    if not tech.on_grid(switch_width) or not tech.on_grid(switch_length):
        raise ValueError(f"switch is off the {tech.GRID} nm grid")
    return digits


def nodes(bit, count):
    upper = "TOP" if bit == 0 else f"N{bit}"
    lower = "VSS" if bit == count - 1 else f"N{bit + 1}"
    return upper, lower


def terminals(bit, segment, slots, count):
    """(slot, top head net, bottom head net) of each unit of a segment.

    A series segment turns every other unit over, counted back from its
    last unit, whose lower node is on the bottom head. The ladder's VSS end
    then always sits on a bottom head, next to the rail.
    """
    upper, lower = nodes(bit, count)
    if segment.kind == "parallel":
        return [(slot, upper, lower) for slot in slots]
    chain = [upper] + [f"S{bit}_{index}" for index in range(1, len(slots))] + [lower]
    joins = []
    for index, slot in enumerate(slots):
        if (len(slots) - 1 - index) % 2 == 0:
            joins.append((slot, chain[index], chain[index + 1]))
        else:
            joins.append((slot, chain[index + 1], chain[index]))
    return joins


def switch_size(fingers, width, length):
    return fingers * (length + SWITCH_CONTACT) + SWITCH_EXTRA_WIDTH, width + SWITCH_EXTRA_HEIGHT


def trim_ladder(segments=DEFAULT_SEGMENTS, order=DEFAULT_ORDER, unit_width=5730, unit_length=3000,
                switch_width=15000, switch_length=500, dummies=1, name="trim_ladder"):
    segments = tuple(segments)
    digits = check(segments, order, unit_width, unit_length, switch_width, switch_length)
    if dummies < 1:
        raise ValueError("a row needs at least one dummy at each end")
    bits = len(segments)
    device = tech.XHIGH_DEVICES[unit_width]
    layout = Layout(name)

    # resistor row
    count = len(digits) + 2 * dummies
    pitch = unit_width + tech.XHIGH_SPACE
    row = Rect(0, 0, count * unit_width + (count - 1) * tech.XHIGH_SPACE,
               unit_length + 2 * tech.XHIGH_HEAD)
    layout.place_kit(device, "r0", row.x0, row.y0, (row.width, row.height),
                     l=unit_length / 1000, nx=count, guard=0)
    centre_y = row.height // 2
    top_pin = centre_y + unit_length // 2 + tech.XHIGH_HEAD_METAL // 2
    bottom_pin = centre_y - unit_length // 2 - tech.XHIGH_HEAD_METAL // 2
    head_top = centre_y + unit_length // 2 + tech.XHIGH_HEAD_METAL
    head_bottom = centre_y - unit_length // 2 - tech.XHIGH_HEAD_METAL
    body_bottom = centre_y - unit_length // 2
    rail_y0, rail_y1 = head_bottom - RAIL_SPACE - RAIL_WIDTH, head_bottom - RAIL_SPACE

    def unit_x(slot):
        return unit_width // 2 + slot * pitch

    pins, straps, resistors = [], [], []
    half = unit_width // 2 - STRAP_INSET
    for bit, segment in enumerate(segments):
        slots = [index for index, digit in enumerate(digits) if digit == bit]
        for slot, top, bottom in terminals(bit, segment, slots, bits):
            x = unit_x(slot + dummies)
            for net, y, side in ((top, top_pin, "north"), (bottom, bottom_pin, "south")):
                if net == "VSS" and side == "south":
                    straps.append(Rect(x - half, rail_y0, x + half, body_bottom))
                elif net == "VSS":
                    raise ValueError("the ladder's VSS end must be on a bottom head")
                else:
                    pins.append(Pin(net, x, y, side))
            resistors.append((f"XR{slot}", [top, bottom, "VSS"]))
    dummy_slots = list(range(dummies)) + list(range(count - dummies, count))
    for slot in dummy_slots:
        x = unit_x(slot)
        straps.append(Rect(x - half, rail_y0, x + half, head_top))

    # switches, each with its own guard ring
    x = row.x1 + ROW_TO_SWITCH
    finger_pitch = switch_length + SWITCH_CONTACT
    switches, columns = [], {}
    for bit, segment in enumerate(segments):
        upper, lower = nodes(bit, bits)
        width, height = switch_size(segment.fingers, switch_width, switch_length)
        layout.place_kit(SWITCH, f"s{bit}", x, 0, (width, height), shift=(SWITCH_SHIFT, SWITCH_SHIFT),
                         w=switch_width / 1000, l=switch_length / 1000, nf=segment.fingers, guard=1,
                         topc=1, botc=0, full_metal=1)
        diff_top = SWITCH_DIFF_BOTTOM + switch_width
        nets = []
        for column in range(segment.fingers + 1):
            net = lower if column % 2 == 0 else upper
            nets.append(net)
            cx = x + SWITCH_COLUMN + column * finger_pitch
            if net == "VSS":
                straps.append(Rect(cx - COLUMN_HALF, rail_y0, cx + COLUMN_HALF, SWITCH_DIFF_BOTTOM + 100))
            else:
                pins.append(Pin(net, cx, diff_top - PIN_DROP))
        columns[bit] = nets
        pad_width = switch_length - SWITCH_PAD_INSET
        pad_x0 = x + SWITCH_PAD
        pad_x1 = pad_x0 + (segment.fingers - 1) * finger_pitch + pad_width
        gate = Rect(pad_x0, diff_top + SWITCH_GATE_LOW, pad_x1, diff_top + SWITCH_GATE_HIGH)
        layout.paint("m1", gate)
        middle = tech.snap(pad_x0 + pad_width / 2 + segment.fingers // 2 * finger_pitch)
        pins.append(Pin(f"TRIM{bit}", middle, (gate.y0 + gate.y1) // 2))
        switches.append((x, width, height))
        x += width + SWITCH_GAP
    east = x - SWITCH_GAP
    top = max(height for _, _, height in switches)

    rail = Rect(0, rail_y0, east, rail_y1)
    layout.paint("m1", rail)
    for strap in straps:
        layout.paint("m1", strap)
    ports = ["TOP"] + [f"TRIM{bit}" for bit in range(bits)]
    internal = [f"N{bit}" for bit in range(1, bits)]
    route(layout, pins, ports, max(top, head_top), rail.y0, east, internal=internal)
    layout.port("VSS", "m1", Rect(0, rail.y0, RAIL_WIDTH, rail.y1))

    subckt = Subckt(name, ports + ["VSS"])
    for instance, nets in resistors:
        subckt.instance(instance, nets, device, l=unit_length / 1000)
    for index in range(len(dummy_slots)):
        subckt.instance(f"XD{index + 1}", ["VSS"] * 3, device, l=unit_length / 1000)
    for bit, segment in enumerate(segments):
        nets = columns[bit]
        for finger in range(segment.fingers):
            subckt.instance(f"XS{bit}_{finger + 1}", [nets[finger], f"TRIM{bit}", nets[finger + 1], "VSS"],
                            SWITCH, w=switch_width / 1000, l=switch_length / 1000)
    return Primitive(name, layout, subckt, segments=segments, order=order, digits=digits,
                     dummies=dummies, unit_width=unit_width, unit_length=unit_length, device=device,
                     pitch=pitch, switch_width=switch_width, switch_length=switch_length,
                     columns=columns)
