"""Guard rings and dummy units of the block's cells and of the block itself, read from GDS."""

import argparse
import sys
from collections import Counter, defaultdict
from functools import partial
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "body": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npn": (82, 20),
    "nwell": (64, 20),
    "hvi": (75, 20),
}
CONTACTS = [
    ("diff", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"),
    ("li", "mcon"), ("mcon", "m1"), ("m1", "via1"), ("via1", "m2"),
    ("m2", "via2"), ("via2", "m3"),
]
GDS_HEADER = b"\x00\x06\x00\x02"

ARRAY_RING_MISS = "no closed guard ring around the NPN array"
STRING_RING_MISS = "no closed guard ring around the resistor string"

RING_NAMES = {"p": "p-tap guard ring", "n": "n-tap guard ring in n-well", "nhv": "5 V n-tap guard ring in n-well"}

# the block's ring cells, in the order they are reported, and the kind of each ring
BLOCK_RINGS = {
    "npn_array_ring": "p",
    "pfet_mirror_ring": "nhv",
    "res_string_ring": "p",
    "trim_ladder_ring": "p",
    "res_bias_ring": "p",
    "npn_startup_ring": "p",
    "comp_cap_ring": "nhv",
    "res_null_ring": "p",
}
SWITCH_RINGS = {"trim_ladder_ring"}


class Unusable(Exception):
    pass


def read_gds(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise Unusable(f"{path}: no such file") from None
    except OSError as error:
        raise Unusable(f"{path}: cannot open ({error.strerror})") from None

    # klayout picks its reader from the content and can take a text file for another format
    if head != GDS_HEADER:
        raise Unusable(f"{path}: not a GDS file, it does not start with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise Unusable(f"{path}: unreadable GDS ({reason})") from None
    return layout


def um(value, dbu):
    return f"{value * dbu:.3f}"


def inner_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points),
                    sum(p.y for p in points) // len(points))


def drawn(layout, cell, trans=None):
    """Every layer of LAYERS in `cell` and its subcells, flattened and moved by `trans`."""
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(layout.begin_shapes(cell, index))
        layers[name] = region if trans is None else region.transformed(trans)
    return layers


class Geometry:
    """Every drawn layer of a cell and its subcells, flattened, with the nets it forms."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.layers = drawn(layout, cell)

        # poly runs on through a resistor body, so only the heads conduct, and a gate splits its diffusion
        conductors = dict(self.layers)
        conductors["poly"] = self.layers["poly"] - self.layers["body"]
        conductors["diff"] = self.layers["diff"] - self.layers["poly"]
        self.conductors = {name: conductors[name] for pair in CONTACTS for name in pair}
        self.l2n = db.LayoutToNetlist(cell.name, self.dbu)
        for name, region in self.conductors.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for lower, upper in CONTACTS:
            self.l2n.connect(self.conductors[lower], self.conductors[upper])
        self.l2n.extract_netlist()

    def __getitem__(self, name):
        return self.layers[name]

    def nets(self, conductor, region):
        """Net ids of every merged piece of `region`, probed on `conductor`."""
        found = set()
        for polygon in region.each_merged():
            point = inner_point(polygon)
            net = self.l2n.probe_net(self.conductors[conductor], point)
            found.add(net.cluster_id if net is not None else ("unconnected", conductor, point.x, point.y))
        return found


def ring_around(ring, enclosed):
    """The merged polygon of `ring` with one hole that holds every shape of `enclosed`."""
    for polygon in ring.each_merged():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if enclosed.not_inside(inside).is_empty():
                return polygon
    return None


def ring_finding(ptap, enclosed, name, miss, things):
    if ring_around(ptap, enclosed) is None:
        return (False, f"{name}: {miss}, no p-tap loop holds all {things}")
    return (True, f"{name}: closed p-tap guard ring around all {things}")


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def lattice(centres, size):
    """Column and row of each centre on the lattice most of them share, and the centres off it.

    Every spacing of two centres is tried as the pitch, and the one that puts the most centres
    on one lattice is taken, the least on a tie. A spacing below the unit size is never the
    pitch, because units do not overlap.
    """
    axes = []
    for axis in (0, 1):
        values = [centre[axis] for centre in centres]
        distinct = sorted(set(values))
        pitches = sorted({b - a for a in distinct for b in distinct if b - a >= size[axis]})
        best = None
        for pitch in pitches or [None]:
            groups = defaultdict(list)
            for value in values:
                groups[value % pitch if pitch else value].append(value)
            group = max(groups.values(), key=lambda members: (len(members), -min(members)))
            if best is None or len(group) > len(best[1]):
                best = (pitch, group)
        axes.append((min(best[1]), best[0]))

    places = {}
    strays = []
    for centre in centres:
        place = []
        for axis, (origin, pitch) in enumerate(axes):
            offset = centre[axis] - origin
            if (offset % pitch if pitch else offset) != 0:
                strays.append(centre)
                break
            place.append(offset // pitch if pitch else 0)
        else:
            places[centre] = tuple(place)
    return places, strays


def taps(layers, kind):
    """Tap of one ring kind: p-tap, or n-tap in n-well, inside hvi for the 5 V kind and outside it otherwise."""
    tap = layers["tap"]
    if kind == "p":
        return tap & layers["psdm"]
    ntap = tap & layers["nsdm"] & layers["nwell"]
    return ntap & layers["hvi"] if kind == "nhv" else ntap - layers["hvi"]


def counted(count, singular, plural=None):
    return f"{count} {singular if count == 1 else plural or singular + 's'}"


class Devices:
    """NPN units by their marker, resistor bodies by their marker over poly, MOS diffusion by its gates."""

    def __init__(self, layers):
        self.boxes = sorted({polygon.bbox() for polygon in layers["npn"].each()},
                            key=lambda box: (box.left, box.bottom))
        self.units = db.Region()
        for box in self.boxes:
            self.units.insert(box)
        self.bodies = layers["body"].merged().interacting(layers["poly"])
        self.mos = (layers["diff"] - self.units).merged().interacting(layers["poly"])
        self.region = self.units + self.bodies + self.mos

    def described(self):
        parts = []
        if self.boxes:
            parts.append(counted(len(self.boxes), "NPN unit"))
        if not self.bodies.is_empty():
            parts.append(counted(self.bodies.count(), "resistor body", "resistor bodies"))
        if not self.mos.is_empty():
            parts.append(counted(self.mos.count(), "MOS diffusion"))
        return listed(parts)


def enclosure(loops, found, name, kind, others=None):
    ring = RING_NAMES[kind]
    if others is None and ring_around(loops, found.region) is None:
        return (False, f"{name}: no closed {ring} around its {found.described()}")
    if others is not None and own_ring(loops, found.region, others) is None:
        return (False, f"{name}: no closed {ring} around its {found.described()} alone")
    return (True, f"{name}: closed {ring} around its {found.described()}")


def unit_nets(geometry, box):
    area = db.Region(box)
    ptap = geometry["tap"] & geometry["psdm"]
    ntap = geometry["tap"] & geometry["nsdm"]
    return {
        "emitter": geometry.nets("diff", geometry["diff"] & area),
        "base": geometry.nets("tap", ptap & area),
        "collector": geometry.nets("tap", ntap & area),
    }


def off_net(terminals, substrate):
    return [terminal for terminal, nets in terminals.items() if not nets or nets - substrate]


def dummy_ring(name, loose, size, dbu):
    """Findings on the units at the edge of the lattice, from the terminals of each unit off the substrate."""
    findings = []
    places, strays = lattice(list(loose), size)
    if strays:
        for x, y in sorted(strays):
            findings.append((False, f"{name}: unit at {um(x, dbu)}, {um(y, dbu)} um is off the "
                                    f"lattice of the other units"))
        return findings, places
    columns = max(col for col, _ in places.values()) + 1
    rows = max(row for _, row in places.values()) + 1
    at = {place: centre for centre, place in places.items()}
    edge = [(col, row) for row in range(rows) for col in range(columns)
            if col in (0, columns - 1) or row in (0, rows - 1)]
    misses = []
    for place in edge:
        col, row = place
        if place not in at:
            misses.append(f"{name}: dummy ring has no unit at column {col}, row {row}")
            continue
        terminals = loose[at[place]]
        if terminals:
            verb = "is" if len(terminals) == 1 else "are"
            misses.append(f"{name}: unit at column {col}, row {row} of the dummy ring is not a tied dummy, "
                          f"its {listed(terminals)} {verb} off the substrate net")
    active = [centre for centre, place in places.items() if loose[centre] and place not in edge]
    if not active and not misses:
        misses.append(f"{name}: no active unit inside the dummy ring")
    findings.extend((False, text) for text in misses)
    if not misses:
        findings.append((True, f"{name}: {len(edge)} tied dummy units ring the {len(active)} active units "
                               f"on a {columns} x {rows} lattice"))
    return findings, places


def centre_of(box):
    return (box.center().x, box.center().y)


def unit_size(boxes):
    return (min(box.width() for box in boxes), min(box.height() for box in boxes))


def check_array(geometry, name):
    markers = {polygon.bbox() for polygon in geometry["npn"].each()}
    if not markers:
        return [(False, f"{name}: no NPN units, the cell has no 82/20 marker")]
    units = db.Region()
    for box in markers:
        units.insert(box)

    ptap = geometry["tap"] & geometry["psdm"]
    findings = [ring_finding(ptap, units, name, ARRAY_RING_MISS, f"{len(markers)} NPN units")]

    # terminals off the substrate net
    substrate = geometry.nets("tap", ptap - units)
    loose = {centre_of(box): off_net(unit_nets(geometry, box), substrate) for box in markers}
    findings.extend(dummy_ring(name, loose, unit_size(markers), geometry.dbu)[0])
    return findings


def tied_bodies(geometry, bodies, substrate):
    heads = (geometry["poly"] - geometry["body"]).merged()
    count = 0
    for body in bodies.each():
        body_heads = heads.interacting(db.Region(body))
        nets = geometry.nets("poly", body_heads)
        if body_heads.count() == 2 and len(nets) == 1 and not nets - substrate:
            count += 1
    return count


def dummy_note(count, total, singular, plural):
    if count == 0:
        return f"no {singular} is a tied dummy"
    if count == total:
        return f"every {singular} is a tied dummy"
    return f"{counted(count, singular, plural)} {'is a tied dummy' if count == 1 else 'are tied dummies'}"


def check_ring(geometry, name, kind="p"):
    found = Devices(geometry.layers)
    if found.region.is_empty():
        return [(False, f"{name}: no devices, the cell has no NPN marker, resistor body or MOS diffusion")]
    passed, text = enclosure(taps(geometry.layers, kind), found, name, kind)

    # dummies are only counted here, the ring is the finding
    substrate = geometry.nets("tap", taps(geometry.layers, "p") - found.units)
    notes = []
    if found.boxes:
        tied = sum(not off_net(unit_nets(geometry, box), substrate) for box in found.boxes)
        notes.append(dummy_note(tied, len(found.boxes), "NPN unit", "NPN units"))
    if not found.bodies.is_empty():
        tied = tied_bodies(geometry, found.bodies, substrate)
        notes.append(dummy_note(tied, found.bodies.count(), "resistor body", "resistor bodies"))
    if notes:
        text += ", " + " and ".join(notes)
    return [(passed, text)]


def own_ring(ring, device, others):
    """The merged polygon of `ring` with a hole that holds `device` and nothing of `others`."""
    for polygon in ring.each_merged():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if device.not_inside(inside).is_empty() and (others & inside).is_empty():
                return polygon
    return None


def switch_findings(ptap, found, name, dbu):
    if found.mos.is_empty():
        return [(False, f"{name}: no switches, the cell has no MOS diffusion")]
    switches = sorted(found.mos.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    misses = []
    for switch in switches:
        device = db.Region(switch)
        if own_ring(ptap, device, found.region - device) is None:
            box = switch.bbox()
            misses.append((False, f"{name}: the switch at {um(box.left, dbu)}, {um(box.bottom, dbu)} um "
                                  f"has no closed p-tap guard ring of its own"))
    if misses:
        return misses
    return [(True, f"{name}: each of the {len(switches)} switches has a closed p-tap guard ring of its own")]


def check_switch_rings(geometry, name):
    return switch_findings(taps(geometry.layers, "p"), Devices(geometry.layers), name, geometry.dbu)


def ring_cells(layout, cell, trans=None):
    """Each placement of a cell of BLOCK_RINGS below `cell`, with its transformation into `cell`."""
    trans = trans or db.ICplxTrans()
    for inst in cell.each_inst():
        child = layout.cell(inst.cell_index)
        for each in inst.cell_inst.each_cplx_trans():
            total = trans * each
            if child.name in BLOCK_RINGS:
                yield child, total
            else:
                yield from ring_cells(layout, child, total)


def block_array(geometry, name, cell, trans, found, others, ntap_rings):
    dbu = geometry.dbu
    if not found.boxes:
        return [(False, f"{name}: no NPN units, the cell has no 82/20 marker")]
    ptap = taps(geometry.layers, "p")
    count = len(found.boxes)
    if own_ring(ptap, found.units, others) is None:
        findings = [(False, f"{name}: {ARRAY_RING_MISS}, no p-tap loop holds all {count} NPN units "
                            f"and no other device")]
    else:
        findings = [(True, f"{name}: closed p-tap guard ring around all {count} NPN units")]

    # nets of the whole block
    substrate = geometry.nets("tap", ptap - Devices(geometry.layers).units)
    terminals = {centre_of(box): unit_nets(geometry, box) for box in found.boxes}
    loose = {centre: off_net(nets, substrate) for centre, nets in terminals.items()}
    ring_findings, places = dummy_ring(name, loose, unit_size(found.boxes), dbu)
    findings.extend(ring_findings)

    # a unit active in the cell itself must stay off the block's substrate net
    own = Geometry(geometry.layout, cell)
    own_substrate = own.nets("tap", taps(own.layers, "p") - Devices(own.layers).units)
    active = [centre_of(box.transformed(trans)) for box in Devices(own.layers).boxes
              if off_net(unit_nets(own, box), own_substrate)]
    shorts = []
    for centre in active:
        shorted = [terminal for terminal, nets in terminals.get(centre, {}).items() if nets & substrate]
        if not shorted:
            continue
        if centre in places:
            where = "column {}, row {}".format(*places[centre])
        else:
            where = f"{um(centre[0], dbu)}, {um(centre[1], dbu)} um"
        shorts.append(f"{name}: the substrate net of the dummies is shorted to the {listed(shorted)} "
                      f"of the active unit at {where}")
    for ring_name, ntap in ntap_rings:
        if geometry.nets("tap", ntap) & substrate:
            shorts.append(f"{name}: the substrate net of the dummies is shorted to the n-tap ring of {ring_name}")
    findings.extend((False, text) for text in shorts)
    if not shorts:
        findings.append((True, f"{name}: the substrate net of the dummies holds no terminal of the "
                               f"{len(active)} active units and no tap of the {len(ntap_rings)} n-tap rings"))
    return findings


def check_block(geometry, name):
    layout, dbu = geometry.layout, geometry.dbu
    order = list(BLOCK_RINGS)
    placements = sorted(ring_cells(layout, geometry.cell),
                        key=lambda item: (order.index(item[0].name), item[1].disp.y, item[1].disp.x))
    findings = []
    placed = Counter(cell.name for cell, _ in placements)
    for cell_name in order:
        if not placed[cell_name]:
            findings.append((False, f"{name}: holds no instance of {cell_name}"))

    # a ring around the whole block must not pass for the ring of one cell
    loops = {kind: taps(geometry.layers, kind) for kind in set(BLOCK_RINGS.values())}
    every_device = Devices(geometry.layers).region
    entries = []
    for cell, trans in placements:
        label = f"{name}/{cell.name}"
        if placed[cell.name] > 1:
            label += f" at {um(trans.disp.x, dbu)}, {um(trans.disp.y, dbu)} um"
        entries.append((label, cell, trans, drawn(layout, cell, trans)))
    ntap_rings = [(cell.name, taps(layers, BLOCK_RINGS[cell.name])) for _, cell, _, layers in entries
                  if BLOCK_RINGS[cell.name] != "p"]

    for label, cell, trans, layers in entries:
        found = Devices(layers)
        kind = BLOCK_RINGS[cell.name]
        others = every_device - found.region
        if cell.name == "npn_array_ring":
            findings.extend(block_array(geometry, label, cell, trans, found, others, ntap_rings))
            continue
        if found.region.is_empty():
            findings.append((False, f"{label}: no devices, the cell has no NPN marker, resistor body "
                                    f"or MOS diffusion"))
            continue
        findings.append(enclosure(loops[kind], found, label, kind, others))
        if cell.name in SWITCH_RINGS:
            findings.extend(switch_findings(loops["p"], found, label, dbu))
    return findings


def check_string(geometry, name):
    dbu = geometry.dbu
    findings = []
    poly = geometry["poly"]
    bodies = geometry["body"].merged().interacting(poly)
    if bodies.is_empty():
        return [(False, f"{name}: no resistor bodies, the cell has no 66/13 marker over poly")]
    count = bodies.count()

    ptap = geometry["tap"] & geometry["psdm"]
    findings.append(ring_finding(ptap, bodies, name, STRING_RING_MISS, f"{count} resistor bodies"))

    # rows by shared y extent, south first
    heads = (poly - geometry["body"]).merged()
    substrate = geometry.nets("tap", ptap)
    rows = defaultdict(list)
    for body in bodies.each():
        box = body.bbox()
        rows[(box.bottom, box.top)].append(body)
    for index, key in enumerate(sorted(rows)):
        row = sorted(rows[key], key=lambda body: body.bbox().left)
        ends = [("west", row[0]), ("east", row[-1])]
        missing = []
        for side, body in ends:
            body_heads = heads.interacting(db.Region(body))
            x = um(body.bbox().left, dbu)
            if body_heads.count() != 2:
                missing.append(f"{name}: row {index} has no dummy at its {side} end, the resistor at "
                               f"x = {x} um has {body_heads.count()} poly heads")
                continue
            nets = geometry.nets("poly", body_heads)
            if len(nets) != 1:
                missing.append(f"{name}: row {index} has no dummy at its {side} end, the resistor at "
                               f"x = {x} um has its heads on {len(nets)} nets")
            elif nets - substrate:
                missing.append(f"{name}: row {index} has no tied dummy at its {side} end, the resistor "
                               f"at x = {x} um is shorted but off the substrate net")
        findings.extend((False, text) for text in missing)
        if not missing:
            findings.append((True, f"{name}: row {index} of {len(row)} resistors has a tied dummy "
                                   f"at its west and east ends"))
    return findings


def ring_option(text):
    cell, colon, kind = text.partition(":")
    kind = kind if colon else "p"
    if not cell or kind not in RING_NAMES:
        raise argparse.ArgumentTypeError(f"{text!r} is not CELL or CELL:KIND with KIND one of "
                                         f"{', '.join(RING_NAMES)}")
    return cell, kind


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m refcells.checks.structure", description=__doc__)
    parser.add_argument("--array", action="append", default=[], metavar="CELL",
                        help="an NPN array cell, checked for its guard ring and dummy ring")
    parser.add_argument("--string", action="append", default=[], metavar="CELL",
                        help="a resistor string cell, checked for its guard ring and end dummies")
    parser.add_argument("--ring", action="append", default=[], metavar="CELL[:KIND]", type=ring_option,
                        help="a cell checked for a closed ring of KIND (p, n or nhv, p if not given) "
                             "around all its devices")
    parser.add_argument("--switch-rings", action="append", default=[], metavar="CELL",
                        help="a cell whose NMOS switches each need a closed p-tap ring of their own")
    parser.add_argument("--block", action="append", default=[], metavar="CELL",
                        help="the block, checked for the rings of the cells it places and for the "
                             "NPN array's dummies on its own nets")
    parser.add_argument("gds", nargs="+", help="GDS files, each read on its own")
    args = parser.parse_args(argv)
    if not (args.array or args.string or args.ring or args.switch_rings or args.block):
        parser.error("name at least one cell with --array, --string, --ring, --switch-rings or --block")

    status = 0
    layouts = []
    for path in args.gds:
        try:
            layouts.append((path, read_gds(path)))
        except Unusable as error:
            print(f"ERROR {error}", file=sys.stderr)
            status = 2

    wanted = ([(check_array, cell) for cell in args.array]
              + [(check_string, cell) for cell in args.string]
              + [(partial(check_ring, kind=kind), cell) for cell, kind in args.ring]
              + [(check_switch_rings, cell) for cell in args.switch_rings]
              + [(check_block, cell) for cell in args.block])
    geometries = {}
    for check, cell in wanted:
        found = [(path, layout) for path, layout in layouts if layout.has_cell(cell)]
        if not found:
            files = ", ".join(path for path, _ in layouts) or "no readable GDS"
            print(f"MISS {cell}: cell not found in {files}")
            status = 2
            continue
        for path, layout in found:
            if (path, cell) not in geometries:
                geometries[(path, cell)] = Geometry(layout, layout.cell(cell))
            where = f" (in {path})" if len(found) > 1 else ""
            for passed, text in check(geometries[(path, cell)], cell):
                print(f"{'ok' if passed else 'MISS'} {text}{where}")
                if not passed:
                    status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
