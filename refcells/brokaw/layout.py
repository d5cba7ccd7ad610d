"""The Brokaw block's layout: the ring cells of the schematic placed in rows and routed.

Connectivity comes from the block's schematic netlist, so a change of the
schematic moves the routing with it. Every ring cell brings its ports to its
north edge on metal 2, so each row has a routing channel above it. A port's
metal-2 stub rises into the channel to a metal-1 track. A net that stays in
one channel is joined there. Any other net runs along its track to a metal-2
spine east of the rows, which joins the channels and, for a port of the
block, runs on to the north edge. Each channel has metal-3 rails for vdd and
vss, fed from a vdd trunk on the west and a vss trunk on the east, and the
rings' own nets are tapped on their north sides.
"""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

from refcells import magic, tech
from refcells.build import default_cells
from refcells.magic import Layout, Rect

TOP = "brokaw"
POWER = ("vdd", "vss")

# rows from south to north, each from west to east
ROWS = (("xladder", "xstring"), ("xstartup", "xbias", "xcap", "xnull", "xarray"), ("xmirror",))

# R2's bottom returns to the vss pin on a wire of its own, under the bottom row
OWN_GROUND = "xladder"

# pairs routed side by side on the same layers, with equal lengths between the two instances named
PAIRS = ((("c1", "c2"), ("xarray", "xmirror")), (("e1", "e2"), ("xarray", "xstring")))

CELL_GAP = 8000
STUB_WIDTH = 400
TRACK_WIDTH = 400
TRACK_PITCH = 1000
PAIR_STRIDE = 3 * TRACK_PITCH
CHANNEL_MARGIN = 1500
RAIL_WIDTH = 2000
RAIL_SPACE = 1000
CHANNEL_TOP = 2500
SPINE_WIDTH = 400
SPINE_PITCH = 1000
SPINE_OFFSET = 3000
TRUNK_WIDTH = 3000
TRUNK_OFFSET = 5000
TAP_INSET = 1600
OWN_WIRE_WIDTH = 1000
BOTTOM_CHANNEL = 4000
PIN_LENGTH = 1000
TOP_MARGIN = 2000


class LayoutError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    nets: list


@dataclass
class Schematic:
    ports: list
    instances: dict


@dataclass
class Pin:
    """Where a net leaves a placed cell: a port on metal 2, or a tap on the ring's metal 1."""
    net: str
    instance: str
    x: int
    y: int
    tap: bool = False


@dataclass
class Channel:
    index: int
    bottom: int
    tracks: dict = field(default_factory=dict)
    rails: dict = field(default_factory=dict)
    pair_base: int = 0
    top: int = 0


def row_of(instance):
    for index, row in enumerate(ROWS):
        if instance in row:
            return index
    raise LayoutError(f"{instance} is in no row of the floorplan")


def upper_row(instances):
    """The row whose channel sets a pair's lengths: the higher of its two instances'."""
    rows = sorted(row_of(name) for name in instances)
    if rows[0] == rows[1]:
        raise LayoutError(f"a pair joins {instances}, two instances of one row")
    return rows[1]


def read_schematic(path):
    """Ports and instances of the block's subcircuit in an xschem SPICE netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LayoutError(f"{path}: no such netlist") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports, instances, inside = None, {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == TOP:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside and words[0].lower().startswith("x"):
            if len(words) < 3:
                raise LayoutError(f"{path}: instance line {line!r} has no nets")
            instances[words[0].lower()] = Instance(words[0].lower(), words[-1], [w.lower() for w in words[1:-1]])
        elif inside:
            raise LayoutError(f"{path}: unexpected line in {TOP}: {line!r}")
    if ports is None:
        raise LayoutError(f"{path}: no subcircuit {TOP}")
    if inside:
        raise LayoutError(f"{path}: subcircuit {TOP} has no .ends")
    return Schematic([port.lower() for port in ports], instances)


def ring_cells():
    return {cell.name: cell for cell in default_cells() if cell.name.endswith("_ring")}


def cell_pins(instance, cell, x, y):
    """Pins of a placed ring cell, its ports taken in the order of its subcircuit."""
    ports = [label for label in sorted(cell.layout.labels, key=lambda l: l.port) if label.port]
    if len(ports) != len(instance.nets):
        raise LayoutError(f"{instance.name}: {cell.name} has {len(ports)} ports, the schematic "
                          f"gives {len(instance.nets)} nets")
    pins = []
    ring = cell.ring.moved(x, y)
    for label, net in zip(ports, instance.nets):
        if label.layer == "m1":
            pins.append(Pin(net, instance.name, ring.x0 + TAP_INSET, ring.y1 - cell.ring_width // 2, tap=True))
        elif label.layer == "m2":
            rect = label.rect.moved(x, y)
            pins.append(Pin(net, instance.name, int(rect.center[0]), rect.y1))
        else:
            raise LayoutError(f"{instance.name}: port {label.text} is on {label.layer}")
    return pins


def place(schematic, cells):
    """Each instance's box in its row, rows right-aligned at x = 0."""
    placed = [name for row in ROWS for name in row]
    missing = sorted(set(schematic.instances) - set(placed))
    extra = sorted(set(placed) - set(schematic.instances))
    if missing or extra:
        raise LayoutError(f"the floorplan places {extra or 'no extra instance'} and misses "
                          f"{missing or 'none'} of the schematic's instances")
    for name in placed:
        if schematic.instances[name].cell not in cells:
            raise LayoutError(f"{name}: no built cell {schematic.instances[name].cell}")

    boxes = {}
    for row in ROWS:
        sizes = [cells[schematic.instances[name].cell].layout.bbox() for name in row]
        x = -sum(box.width for box in sizes) - CELL_GAP * (len(row) - 1)
        for name, box in zip(row, sizes):
            boxes[name] = Rect(x, 0, x + box.width, box.height)
            x += box.width + CELL_GAP
    return boxes


class Router:
    def __init__(self, layout, schematic, cells):
        self.layout = layout
        self.schematic = schematic
        self.cells = cells

    def build(self):
        schematic, cells, layout = self.schematic, self.cells, self.layout
        boxes = place(schematic, cells)

        # each channel is sized from the pins of the row below it, so rows are stacked as they go
        pins_by_row = [[] for _ in ROWS]
        y = 0
        self.channels = []
        self.origins = {}
        for index, row in enumerate(ROWS):
            row_pins = []
            for name in row:
                instance = schematic.instances[name]
                cell = cells[instance.cell]
                box = cell.layout.bbox()
                x0 = boxes[name].x0
                origin = (x0 - box.x0, y - box.y0)
                self.origins[name] = origin
                layout.place(cell.layout, name, *origin)
                row_pins += cell_pins(instance, cell, *origin)
            row_top = y + max(boxes[name].height for name in row)
            self.channels.append(self.plan_channel(index, row_top, row_pins))
            pins_by_row[index] = row_pins
            y = self.channels[-1].top

        self.pins = [pin for row in pins_by_row for pin in row]
        self.row_pins = pins_by_row
        self.west = min(boxes[name].x0 for name in boxes)
        self.bottom = -BOTTOM_CHANNEL
        self.place_spines()
        self.balance_pairs()
        self.draw()
        return layout

    def net_channels(self, net):
        return sorted({self.channel_of(pin) for pin in self.pins if pin.net == net})

    def channel_of(self, pin):
        return row_of(pin.instance)

    def plan_channel(self, index, row_top, pins):
        channel = Channel(index, row_top)
        power = {pin.net for pin in pins if pin.net in POWER
                 and not (pin.instance == OWN_GROUND and pin.tap)}
        nets = []
        for pin in pins:
            if pin.net in POWER or pin.net in nets:
                continue
            nets.append(pin.net)
        # the pairs' tracks go on top of the channel, where their spacing can be stretched
        paired = [net for pair, _ in PAIRS for net in pair]
        nets = [net for net in nets if net not in paired] + [net for net in paired if net in nets]
        y = row_top + CHANNEL_MARGIN
        for net in nets:
            channel.tracks[net] = y
            y += TRACK_PITCH
        channel.pair_base = y
        y += PAIR_STRIDE * len(PAIRS) * any(upper_row(instances) == index for _, instances in PAIRS)
        for net in POWER[::-1]:
            if net in power:
                channel.rails[net] = y + RAIL_WIDTH // 2
                y += RAIL_WIDTH + RAIL_SPACE
        channel.top = y + CHANNEL_TOP
        return channel

    def routed(self, net):
        """Whether a net needs wiring: more than one pin, or a port of the block."""
        count = sum(1 for pin in self.pins if pin.net == net)
        return count > 1 or net in self.schematic.ports

    def spine_nets(self):
        nets = []
        for pin in self.pins:
            if pin.net in POWER or pin.net in nets or not self.routed(pin.net):
                continue
            if len(self.net_channels(pin.net)) > 1 or pin.net in self.schematic.ports:
                nets.append(pin.net)
        return nets

    def place_spines(self):
        self.east = 0
        nets = self.spine_nets()
        ordered = []
        for pair, _ in PAIRS:
            if all(net in nets for net in pair):
                ordered += list(pair)
        ordered += [net for net in nets if net not in ordered]
        x = self.east + SPINE_OFFSET
        self.spines = {}
        for net in ordered:
            self.spines[net] = x
            x += SPINE_PITCH
        self.spine_east = x

    def length(self, net, instances):
        """Centre-line length of a net's wire between its pins on two instances in different rows."""
        total, tracks = 0, []
        spine = self.spines[net]
        for name in instances:
            pins = [pin for pin in self.pins if pin.net == net and pin.instance == name and not pin.tap]
            if len(pins) != 1:
                raise LayoutError(f"pair net {net} has {len(pins)} pins on {name}, expected one")
            track = self.channels[self.channel_of(pins[0])].tracks[net]
            total += (track - pins[0].y) + abs(spine - pins[0].x)
            tracks.append(track)
        return total + abs(tracks[1] - tracks[0])

    def balance_pairs(self):
        """Stretch the pairs' tracks in their upper channel until both nets have one length."""
        self.pair_lengths = {}
        for index, ((first, second), instances) in enumerate(PAIRS):
            if first not in self.spines or second not in self.spines:
                raise LayoutError(f"pair {first}/{second} is not routed between rows")
            channel = self.channels[upper_row(instances)]
            base = channel.pair_base + PAIR_STRIDE * index
            for spine_order in ((first, second), (second, first)):
                x = min(self.spines[first], self.spines[second])
                self.spines[spine_order[0]], self.spines[spine_order[1]] = x, x + SPINE_PITCH
                channel.tracks[first] = channel.tracks[second] = base
                difference = self.length(first, instances) - self.length(second, instances)
                # a track one step higher adds two steps to its net, up and down again
                shift = tech.snap(abs(difference) / 2)
                if TRACK_PITCH <= shift <= 2 * TRACK_PITCH:
                    break
            else:
                raise LayoutError(f"pair {first}/{second} cannot be balanced with adjacent tracks")
            shorter = first if difference < 0 else second
            channel.tracks[shorter] = base + shift
            lengths = (self.length(first, instances), self.length(second, instances))
            self.pair_lengths[(first, second)] = lengths

    def draw(self):
        layout = self.layout
        top_channel = self.channels[-1]
        self.north = top_channel.top + TOP_MARGIN
        vdd_trunk = self.west - TRUNK_OFFSET
        vss_trunk = self.spine_east + TRUNK_OFFSET
        self.vdd_trunk, self.vss_trunk = vdd_trunk, vss_trunk

        # stubs and tracks
        for index, channel in enumerate(self.channels):
            pins = self.row_pins[index]
            for pin in pins:
                if pin.instance == OWN_GROUND and pin.tap:
                    continue
                if pin.net in POWER:
                    self.stub(pin, channel.rails[pin.net], "m3")
                elif self.routed(pin.net):
                    self.stub(pin, channel.tracks[pin.net], "m1")
            for net, y in channel.tracks.items():
                xs = [pin.x for pin in pins if pin.net == net]
                if not self.routed(net):
                    continue
                if net in self.spines:
                    xs.append(self.spines[net])
                    layout.via(self.spines[net], y, "m1", "m2", along="y")
                if len(xs) > 1:
                    layout.paint("m1", Rect(min(xs) - TRACK_WIDTH // 2, y - TRACK_WIDTH // 2,
                                            max(xs) + TRACK_WIDTH // 2, y + TRACK_WIDTH // 2))
            for net, y in channel.rails.items():
                if net == "vdd":
                    x0, x1 = vdd_trunk - TRUNK_WIDTH // 2, self.east
                else:
                    x0, x1 = vdd_trunk + TRUNK_WIDTH // 2 + RAIL_SPACE * 2, vss_trunk + TRUNK_WIDTH // 2
                layout.paint("m3", Rect(x0, y - RAIL_WIDTH // 2, x1, y + RAIL_WIDTH // 2))

        # spines, and the block's signal ports on the north edge
        for net, x in self.spines.items():
            ys = [channel.tracks[net] for channel in self.channels if net in channel.tracks]
            high = self.north if net in self.schematic.ports else max(ys) + TRACK_WIDTH // 2
            layout.paint("m2", Rect(x - SPINE_WIDTH // 2, min(ys) - TRACK_WIDTH // 2, x + SPINE_WIDTH // 2, high))

        # trunks, with the power ports on the south edge
        for net, x in (("vdd", vdd_trunk), ("vss", vss_trunk)):
            rails = [channel.rails[net] for channel in self.channels if net in channel.rails]
            layout.paint("m3", Rect(x - TRUNK_WIDTH // 2, self.bottom, x + TRUNK_WIDTH // 2,
                                    max(rails) + RAIL_WIDTH // 2))

        # R2's own ground, from the ladder's ring to the vss port
        ring_pins = [pin for pin in self.row_pins[0] if pin.instance == OWN_GROUND and pin.tap]
        if len(ring_pins) != 1 or ring_pins[0].net != "vss":
            raise LayoutError(f"{OWN_GROUND}'s ring is not on vss")
        cell = self.cells[self.schematic.instances[OWN_GROUND].cell]
        origin = self.origins[OWN_GROUND]
        ring = cell.ring.moved(*origin)
        x, y = ring.x0 + TAP_INSET, ring.y0 + cell.ring_width // 2
        wire_y = self.bottom + OWN_WIRE_WIDTH // 2
        layout.via(x, y, "m1", "m2", along="y")
        layout.paint("m2", Rect(x - STUB_WIDTH // 2, wire_y - STUB_WIDTH // 2, x + STUB_WIDTH // 2, y))
        layout.via(x, wire_y, "m2", "m3", along="x")
        layout.paint("m3", Rect(x - OWN_WIRE_WIDTH // 2, self.bottom, vss_trunk, self.bottom + OWN_WIRE_WIDTH))

        for port in self.schematic.ports:
            if port == "vdd":
                layout.port(port, "m3", Rect(vdd_trunk - TRUNK_WIDTH // 2, self.bottom,
                                             vdd_trunk + TRUNK_WIDTH // 2, self.bottom + PIN_LENGTH))
            elif port == "vss":
                layout.port(port, "m3", Rect(vss_trunk - TRUNK_WIDTH // 2, self.bottom,
                                             vss_trunk + TRUNK_WIDTH // 2, self.bottom + PIN_LENGTH))
            elif port in self.spines:
                x = self.spines[port]
                layout.port(port, "m2", Rect(x - SPINE_WIDTH // 2, self.north - PIN_LENGTH,
                                             x + SPINE_WIDTH // 2, self.north))
            else:
                raise LayoutError(f"port {port} reaches no pin of the block")

    def stub(self, pin, y, layer):
        layout = self.layout
        if pin.tap:
            layout.via(pin.x, pin.y, "m1", "m2", along="y")
        if y <= pin.y:
            raise LayoutError(f"{pin.instance}: pin of {pin.net} lies above its track")
        layout.paint("m2", Rect(pin.x - STUB_WIDTH // 2, pin.y, pin.x + STUB_WIDTH // 2,
                                y + TRACK_WIDTH // 2))
        if layer == "m1":
            layout.via(pin.x, y, "m1", "m2", along="y")
        else:
            layout.via(pin.x, y, "m2", "m3", along="y")


def block(netlist):
    schematic = read_schematic(netlist)
    router = Router(Layout(TOP), schematic, ring_cells())
    layout = router.build()
    return layout, router


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the block's schematic netlist (xschem's SPICE)")
    parser.add_argument("tcl", help="the Magic Tcl to write")
    args = parser.parse_args()
    try:
        layout, router = block(args.netlist)
    except LayoutError as error:
        parser.exit(1, f"layout: {error}\n")
    Path(args.tcl).write_text(magic.tcl(layout))
    box = layout.bbox()
    print(f"{TOP}: {box.width / 1000:.2f} x {box.height / 1000:.2f} um, lower left at "
          f"({box.x0 / 1000:.2f}, {box.y0 / 1000:.2f})")
    for instance in layout.instances:
        cell = instance.cell.bbox().moved(instance.x, instance.y)
        print(f"{instance.name} {instance.cell.name}: at ({cell.x0 / 1000:.2f}, {cell.y0 / 1000:.2f}), "
              f"{cell.width / 1000:.2f} x {cell.height / 1000:.2f} um")
    for (first, second), (a, b) in router.pair_lengths.items():
        print(f"{first}/{second}: {a / 1000:.3f} and {b / 1000:.3f} um")


if __name__ == "__main__":
    main()
