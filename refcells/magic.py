"""Cells as plain geometry, and the Magic Tcl that draws them."""

from dataclasses import dataclass, field

from refcells import tech

# contacts go last, so that painting a plain layer never erases one
PAINT_ORDER = [
    "dnwell", "nwell", "psd", "nsd", "mvnsd", "li", "m1", "m2", "m3",
    "psc", "nsc", "mvnsc", "mcon", "via1", "via2",
]

METALS = ["li", "m1", "m2", "m3"]


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int) or not tech.on_grid(value):
                raise ValueError(f"rectangle {self} is off the {tech.GRID} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, by):
        return Rect(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)


def centered(x, y, width, height):
    return Rect(int(x - width // 2), int(y - height // 2),
                int(x - width // 2 + width), int(y - height // 2 + height))


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int = 0


@dataclass
class KitDevice:
    device: str
    name: str
    x: int
    y: int
    size: tuple
    params: dict = field(default_factory=dict)
    shift: tuple = (0, 0)


@dataclass
class Instance:
    cell: "Layout"
    name: str
    x: int
    y: int


@dataclass
class Layout:
    name: str
    shapes: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def paint(self, layer, rect):
        if layer not in PAINT_ORDER:
            raise ValueError(f"unknown layer {layer}")
        self.shapes.append((layer, rect))
        return rect

    def place_kit(self, device, name, x, y, size, shift=(0, 0), **params):
        """A device from the kit's generator whose box has its lower left at (x, y).

        Some generators draw their box away from the point they are given
        (a device with its own guard ring, by the ring's margin), so that
        point is moved by `shift`.
        """
        self.devices.append(KitDevice(device, name, x, y, size, params, shift))

    def place(self, cell, name, x, y):
        self.instances.append(Instance(cell, name, x, y))

    def port(self, text, layer, rect):
        number = sum(1 for label in self.labels if label.port) + 1
        self.labels.append(Label(text, layer, rect, number))

    def ports(self):
        return [label.text for label in sorted(self.labels, key=lambda l: l.port) if label.port]

    def layer(self, name):
        return [rect for layer, rect in self.shapes if layer == name]

    def bbox(self):
        rects = [rect for _, rect in self.shapes]
        rects += [Rect(d.x, d.y, d.x + d.size[0], d.y + d.size[1]) for d in self.devices]
        rects += [i.cell.bbox().moved(i.x, i.y) for i in self.instances]
        if not rects:
            raise ValueError(f"cell {self.name} is empty")
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box

    def via(self, x, y, lower, upper, along="y"):
        """A via stack centred on (x, y), from one metal up to another.

        Each landing is stretched along `along` by the enclosure that the
        rules ask for in one direction only.
        """
        start, stop = METALS.index(lower), METALS.index(upper)
        if stop <= start:
            raise ValueError(f"via from {lower} up to {upper}")
        for low, high in zip(METALS[start:stop], METALS[start + 1:stop + 1]):
            cut, size, side, end = VIA_RULES[(low, high)]
            for metal in (low, high):
                if metal == "li":
                    short, long = size, size
                elif metal == "m3":
                    short = long = size + 2 * tech.M3_OVER_VIA2
                else:
                    short, long = size + side, size + side + 2 * end
                if along == "y":
                    self.paint(metal, centered(x, y, short, long))
                else:
                    self.paint(metal, centered(x, y, long, short))
            self.paint(cut, centered(x, y, size, size))


# cut, drawn size, landing growth on every side (both), growth at the ends
VIA_RULES = {
    ("li", "m1"): ("mcon", tech.MCON, 2 * tech.M1_OVER_MCON, tech.M1_OVER_MCON_END - tech.M1_OVER_MCON),
    ("m1", "m2"): ("via1", tech.VIA1, 0, tech.VIA1_END),
    ("m2", "m3"): ("via2", tech.VIA2, 0, tech.VIA2_END),
}


def um(value):
    return f"{value / 1000:.3f}um"


def box(rect):
    return f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}"


def tcl(layout, gds_dir="../gds"):
    """Magic Tcl that draws `layout`, saves it and writes its GDS.

    Run it in the folder that holds the .mag files of its subcells.
    """
    name = layout.name
    lines = [
        "drc off",
        f"if {{[file exists {name}.mag]}} {{file delete {name}.mag}}",
        f"load {name}",
    ]

    for device in layout.devices:
        x, y = device.x + device.shift[0], device.y + device.shift[1]
        lines.append(f"box {um(x)} {um(y)} {um(x)} {um(y)}")
        words = [f"{key} {value}" for key, value in device.params.items()]
        lines.append(" ".join([f"magic::gencell sky130::{device.device} {device.name}"] + words))
        lines.append(f"select cell {device.name}")
        lines.append("set placed [box values]")
        # the generators draw to their own rules, so a size that the primitive got wrong stops the build
        expected = [device.x, device.y, device.x + device.size[0], device.y + device.size[1]]
        checks = " || ".join(f"[lindex $placed {index}] != {value // tech.MAGIC_UNIT}"
                             for index, value in enumerate(expected))
        lines.append(f"if {{{checks}}} {{error \"{device.name} placed at $placed\"}}")
        if device.params:
            # a generated device lives only in memory, and a cell that reads this one needs its .mag
            lines.append("set generated [instance list celldef]")
            lines.append("load $generated")
            lines.append("save $generated")
        lines.append(f"load {name}")

    for instance in layout.instances:
        lines.append(f"box {um(instance.x)} {um(instance.y)} {um(instance.x)} {um(instance.y)}")
        lines.append(f"getcell {instance.cell.name} child 0 0")
        lines.append(f"identify {instance.name}")
        lines.append(f"load {name}")

    lines.append("select clear")
    for layer in PAINT_ORDER:
        for painted, rect in layout.shapes:
            if painted == layer:
                lines.append(box(rect))
                lines.append(f"paint {layer}")

    for label in layout.labels:
        lines.append(box(label.rect))
        lines.append(f"label {{{label.text}}} c {label.layer}")
        if label.port:
            lines.append(f"port make {label.port}")
            lines.append("port class inout")
            lines.append("port use signal")

    lines += [
        "select top cell",
        f"save {name}",
        f"gds write {gds_dir}/{name}.gds",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"
