"""Mismatch budget bench: the 27 C reading at mid-scale with the mismatch of one class of devices on.

Run by signoff as a command bench for each class and sample, with PDK_ROOT at
a mismatch copy of the kit (python -m refcells.mismatchcopy). The bench's copy
of the netlist gives every device outside the class mismatch_on=0, so those
devices keep their nominal values while the class keeps the sample that the
whole block draws.

Devices are classed by model, unit geometry and nets, not by name, because the
extraction renumbers them:

| class | devices |
|---|---|
| r1 | res_xhigh_po of the string's unit geometry between e2 and e1 |
| r2_fixed | every other unit of the string's geometry, dummies included |
| ladder | res_xhigh_po of the ladder's unit geometry, and the nfet switches |
| npn | NPN units with the base on vref and the collector on c1 or c2, and the dummies (every terminal on vss) |
| mirror | pfet_g5v0d10v5 with the gate on c1 or c2 |
| rest | the other NPNs, the other pfets (the compensation capacitor, the mirror's dummies) and the other res_xhigh_po |

An nfet whose gate is no trim input, and an element that is neither a kit
device nor a capacitor of the extraction, fit no class and stop the bench.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from refcells import kit, kitcopy, mismatchcopy, tech
from refcells.brokaw import design, loop, probe
from refcells.brokaw.probe import BIAS_LOAD_V, MIDSCALE_INSTANCE

TOP = "brokaw"
CLASSES = ("r1", "r2_fixed", "ladder", "npn", "mirror", "rest")
# what each class holds, by the rules of kind_of
MEMBERS = {
    "r1": "R1, the string unit from e2 to e1",
    "r2_fixed": "the other string units, dummies included",
    "ladder": "the ladder units and the trim switches",
    "npn": "Q1, Q2 and the array's dummies",
    "mirror": "the PMOS devices gated by c1 or c2",
    "rest": "start-up NPNs, compensation capacitor, bias and nulling resistors",
}
EVERY = "all"
CLASS_PARAMETER = "mmclass"
NETS = ("e1", "e2", "c1", "c2", "vref")
GROUND = "vss"
LOAD_F = 2e-12
NODESET_V = 1.2
AGREE_V = 1e-4
# the start-up bench's shortest ramp and its run after the ramp, in the same number of steps
RAMP_S = 1e-6
SETTLE_S = 200e-6
STEPS = 4000
# half the layout grid
TOLERANCE_UM = 0.0025
OFF = f"{mismatchcopy.PARAMETER}=0"
ROOT = Path(__file__).resolve().parents[2]
NETLIST_DIR = ROOT / "build" / "netlist"
# the tempsweep deck's options, so that both read the same point
OPTIONS = ".option gminsteps=20 itl1=500 itl2=500 reltol=1e-5 rshunt=1e12"
METHODS = ("nodeset", "power_up", "gmin", "source")
# Once the nodeset and the power-up disagree, these pairs are tried in turn. A pair with the power-up
# comes first, because two DC methods can settle on the same unstable equilibrium.
PAIRS = (("gmin", "power_up"), ("source", "power_up"), ("nodeset", "gmin"), ("nodeset", "source"),
         ("gmin", "source"))


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Member:
    device: loop.Device
    kind: str


# classes

def unit_geometry(section):
    return (section.unit_width, section.unit_length)


def geometries():
    try:
        table = design.load()
    except design.DesignError as error:
        raise BudgetError(str(error)) from None
    return unit_geometry(table.string), unit_geometry(table.ladder)


def resistor_width(model):
    match = re.fullmatch(rf"{kit.RESISTOR}_(\d+)p(\d+)", model, re.I)
    return float(f"{match[1]}.{match[2]}")


def parameter(words, name, device):
    found = re.findall(rf"(?:^|\s){name}\s*=\s*(\S+)", " ".join(words[1:]), re.I)
    if len(found) != 1:
        raise BudgetError(f"line {device.line}: {device.path} gives {name} {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise BudgetError(f"line {device.line}: {device.path} has {name}={found[0]}, expected a number") from None


def same(geometry, other):
    return all(abs(a - b) <= TOLERANCE_UM for a, b in zip(geometry, other))


def resistor_kind(device, words, string, ladder):
    geometry = (resistor_width(device.model), parameter(words, "l", device))
    if same(geometry, string):
        return "r1" if sorted(device.nets[:2]) == ["e1", "e2"] else "r2_fixed"
    if same(geometry, ladder):
        return "ladder"
    return "rest"


def npn_kind(device):
    collector, base, _, _ = device.nets
    if base == "vref" and collector in ("c1", "c2"):
        return "npn"
    if all(net == GROUND for net in device.nets):
        return "npn"
    return "rest"


def kind_of(device, words, string, ladder):
    """Class of one device, or None for a parasitic capacitor of the extraction."""
    model = device.model.lower()
    leaf = device.path.split(".")[-1]
    if leaf[:1].lower() not in "xm":
        if leaf[:1].lower() == "c":
            return None
        raise BudgetError(f"line {device.line}: {device.path} fits no class (only the kit's devices and "
                          "the extraction's capacitors are expected)")
    if model in {name.lower() for name in mismatchcopy.WRAPPERS}:
        if len(device.nets) != 3:
            raise BudgetError(f"line {device.line}: {device.path} has {len(device.nets)} nets, {device.model} has 3")
        return resistor_kind(device, words, string, ladder)
    if model not in {name.lower() for name in (tech.NPN_DEVICE, mismatchcopy.PFET, mismatchcopy.NFET)}:
        raise BudgetError(f"line {device.line}: {device.path} is a {device.model}, which is none of the kit "
                          "devices that the mismatch copy switches")
    if len(device.nets) != 4:
        raise BudgetError(f"line {device.line}: {device.path} has {len(device.nets)} nets, {device.model} has 4")
    if model == tech.NPN_DEVICE.lower():
        return npn_kind(device)
    gate = device.nets[1]
    if model == mismatchcopy.PFET.lower():
        return "mirror" if gate in ("c1", "c2") else "rest"
    if re.fullmatch(r"trim\[\d\]", gate):
        return "ladder"
    raise BudgetError(f"line {device.line}: {device.path} is an nfet whose gate is {gate}, not a trim input, "
                      "so it fits no class")


def statement_lines(text):
    """Physical line indices of each statement, by the index of its first line."""
    return {indices[0]: indices for _, indices in loop.statements(text.split("\n"))}


def classify(text, geometry=None):
    """Every device below the block with its class; parasitic capacitors are left out."""
    string, ladder = geometry or geometries()
    if same(string, ladder):
        raise BudgetError(f"the string's and the ladder's units are both {string[0]:g} x {string[1]:g} um, "
                          "so their classes cannot be told apart")
    try:
        found = loop.devices(text, TOP)
    except loop.LoopError as error:
        raise BudgetError(str(error)) from None
    present = {net for device in found for net in device.nets}
    missing = [net for net in NETS if net not in present]
    if missing:
        raise BudgetError(f"{TOP} has no net {', '.join(missing)}")

    lines, statements = text.split("\n"), statement_lines(text)
    members = []
    for device in found:
        words = [word for word, *_ in loop.words_of(lines, statements[device.line - 1])]
        kind = kind_of(device, words, string, ladder)
        if kind is not None:
            members.append(Member(device, kind))
    counts = Counter(member.kind for member in members)
    empty = [name for name in CLASSES if not counts[name]]
    if empty:
        raise BudgetError(f"no device of the block is in class {', '.join(empty)}")
    return members


def counts(members):
    """Device units of each class."""
    found = dict.fromkeys(CLASSES, 0)
    for member in members:
        found[member.kind] += member.device.units
    return found


# the netlist with the other classes off

def switched_copy(text, members, chosen):
    """The netlist with mismatch_on=0 on every device outside the chosen class, and the units left on."""
    if chosen not in CLASSES + (EVERY,):
        raise BudgetError(f"class {chosen!r} is none of {', '.join(CLASSES + (EVERY,))}")
    lines, statements = text.split("\n"), statement_lines(text)
    wanted = {}
    for member in members:
        on = chosen in (EVERY, member.kind)
        first = member.device.line - 1
        if wanted.setdefault(first, on) != on:
            raise BudgetError(f"line {first + 1} places devices both in and outside class {chosen} "
                              "through one subcircuit, which one parameter cannot switch apart")
    for first, on in wanted.items():
        indices = statements[first]
        if any(mismatchcopy.PARAMETER in lines[index].lower() for index in indices):
            raise BudgetError(f"line {first + 1} already sets {mismatchcopy.PARAMETER}")
        if not on:
            last = indices[-1]
            body = lines[last].rstrip("\r")
            lines[last] = f"{body} {OFF}{lines[last][len(body):]}"
    units = sum(member.device.units for member in members if chosen in (EVERY, member.kind))
    return "\n".join(lines), units


def header_text(header_path):
    """The header without its line for the class, a string parameter that ngspice cannot read."""
    try:
        text = Path(header_path).read_text()
    except FileNotFoundError:
        raise BudgetError(f"no header at {header_path}") from None
    lines = text.splitlines()
    kept = [line for line in lines if not re.match(rf"\s*\.param\s+{CLASS_PARAMETER}\s*=", line, re.I)]
    return "\n".join(kept) + "\n"


def header_kit(text, header_path):
    """PDK_ROOT of the kit that the header loads, which must be one mismatch copy."""
    roots = set()
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() in (".include", ".lib") and len(words) > 1:
            found = re.match(rf"(.*)/{re.escape(tech.KIT)}/libs\.tech/combined/", words[1].strip("\"'"))
            if found:
                roots.add(found[1])
    if len(roots) != 1:
        raise BudgetError(f"the header {header_path} loads {len(roots)} kits ({sorted(roots)}), expected one")
    root = Path(roots.pop())
    try:
        mismatchcopy.check(root)
    except kitcopy.KitCopyError as error:
        raise BudgetError(f"{error}; write one with python -m refcells.mismatchcopy and run with it as PDK_ROOT") \
            from None
    return root


# the deck

def circuit(netlist, header, vdd):
    """Deck text up to its control section: the block at mid-scale, bias outputs held, supply ramped."""
    ramp = f"pwl(0 0 {RAMP_S:g} {{level}})"
    return "\n".join([
        "* brokaw mismatch budget, 27 C reading at mid-scale",
        f".include {header}",
        netlist,
        MIDSCALE_INSTANCE,
        # the bias outputs rise with the supply, so that they never forward-bias the mirror's drains
        f"vvdd vdd 0 dc {vdd} {ramp.format(level=vdd)}",
        f"vbias_a ibias_a 0 dc {BIAS_LOAD_V} {ramp.format(level=BIAS_LOAD_V)}",
        f"vbias_b ibias_b 0 dc {BIAS_LOAD_V} {ramp.format(level=BIAS_LOAD_V)}",
        f"cload vref 0 {LOAD_F:g}",
        OPTIONS,
        f".nodeset v(vref)={NODESET_V}",
    ]) + "\n"


def first_control():
    stop = RAMP_S + SETTLE_S
    return [
        "op",
        "print v(vref) > nodeset.txt",
        "destroy all",
        f"tran {stop / STEPS:g} {stop:g} 0 {2 * stop / STEPS:g}",
        "let final = v(vref)[length(v(vref)) - 1]",
        "print final > power_up.txt",
    ]


def second_control():
    return [
        "option noopiter gminsteps=20",
        "op",
        "print v(vref) > gmin.txt",
        "destroy all",
        "option noopiter gminsteps=0",
        "op",
        "print v(vref) > source.txt",
    ]


def deck(circuit_text, control):
    return circuit_text + "\n".join([".control", "set num_threads=1", "set numdgt=12", *control,
                                     ".endc", ".end"]) + "\n"


def run(text, folder, name):
    """ngspice in batch on a deck in folder; its output."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    # signoff's decks run with ngbehavior=hsa, without which the kit's models read differently
    if "Compatibility modes selected: hs a" not in output:
        raise BudgetError(f"ngspice ran {folder / name}.sp without ngbehavior=hsa; run it under signoff, "
                          "or with a .spiceinit that sets it")
    if result.returncode != 0:
        raise BudgetError(f"ngspice failed on {folder / name}.sp:\n{output[-2000:]}")
    return output


def reading(path):
    """The value that ngspice's print wrote into a file, or None where it wrote none."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return None
    values = re.findall(r"^\s*\S+\s*=\s*(\S+)\s*$", text, re.M)
    try:
        if len(values) != 1:
            raise ValueError
        value = float(values[0])
    except ValueError:
        raise BudgetError(f"{path} holds {len(values)} readings, expected one number: {text.strip()[:200]!r}") \
            from None
    return value if math.isfinite(value) else None


# the reading

def inside(value, supply):
    return value is not None and 0.0 < value < supply


def agree(first, second, supply):
    return inside(first, supply) and inside(second, supply) and abs(first - second) <= AGREE_V


def first_verdict(readings, supply):
    """The reading where the nodeset and the power-up agree, else None."""
    if agree(readings.get("nodeset"), readings.get("power_up"), supply):
        return readings["nodeset"]
    return None


def final_verdict(readings, supply):
    """The value of the first pair of methods that agree, the DC method's of a pair with the power-up."""
    for first, second in PAIRS:
        if agree(readings.get(first), readings.get(second), supply):
            return readings[first]
    words = ", ".join(f"{name} {readings.get(name)}" for name in METHODS)
    raise BudgetError(f"no two methods agree within {AGREE_V * 1e3:g} mV inside 0 to {supply:g} V: {words}")


def solve(circuit_text, folder, supply):
    """vref and whether it was solved again; the second run is made only where the first two disagree."""
    folder = Path(folder)
    for method in METHODS:
        (folder / f"{method}.txt").unlink(missing_ok=True)
    run(deck(circuit_text, first_control()), folder, "budget")
    readings = {method: reading(folder / f"{method}.txt") for method in METHODS[:2]}
    value = first_verdict(readings, supply)
    if value is not None:
        return value, 0
    run(deck(circuit_text, second_control()), folder, "budget_again")
    readings.update({method: reading(folder / f"{method}.txt") for method in METHODS[2:]})
    return final_verdict(readings, supply), 1


def measure(netlist_text, header, folder, vdd, chosen, geometry=None):
    """vref_v, devices_on and solved_again of one class on a netlist, with the header's kit and seed."""
    text = header_text(header)
    header_kit(text, header)
    members = classify(netlist_text, geometry)
    switched, units = switched_copy(netlist_text, members, chosen)
    folder = Path(folder)
    header = (folder / "budget_header.spice").resolve()
    header.write_text(text)
    (folder / "switched.spice").write_text(switched)
    value, again = solve(circuit(switched, header, vdd), folder, vdd)
    return {"vref_v": value, "devices_on": units, "solved_again": again}


# for tests and studies outside signoff

def schematic_netlist(netlist_dir=NETLIST_DIR):
    """The schematic's netlist with every cell it places, as one text."""
    try:
        return "\n".join(path.read_text() for path in probe.block_paths(netlist_dir))
    except (probe.ProbeError, OSError) as error:
        raise BudgetError(str(error)) from None


def sample_header(root, seed, folder, vdd=3.3, temp=27):
    """A header as signoff writes it for one mismatch sample at tt, on the kit at root; its path."""
    library = kitcopy.combined(root) / "sky130.lib.spice"
    lines = ["* tt mismatch sample"] + kit.section("tt_mm", library)
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_MMCLASS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"budget bench: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    environment = {name: os.environ[name] for name in names}
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
        result = measure(netlist, environment["SIGNOFF_HEADER"], environment["SIGNOFF_DIR"], vdd,
                         environment["SIGNOFF_MMCLASS"])
    except (BudgetError, OSError, ValueError) as error:
        print(f"budget bench: {error}", file=sys.stderr)
        return 1
    print(f"vref_v = {result['vref_v']:.7f}")
    print(f"devices_on = {result['devices_on']}")
    print(f"solved_again = {result['solved_again']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
