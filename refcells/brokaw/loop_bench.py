"""Loop bench: the block's loop broken at the core's bases, in a copy of the sign-off netlist.

Run by signoff as a command bench, once for each corner and load. It reads
SIGNOFF_NETLIST and SIGNOFF_HEADER, works in SIGNOFF_DIR, and prints pm_deg
and ugf_khz.

The break is at the NPN array's pins on vref (the bases of Q1 and Q2), not
at the output stage's gate: the Miller capacitor joins c2 to vref, so a break
at the gate leaves the positive inner loop from c2 through the capacitor to
vref and back through the core closed, and the phase read there rises instead
of falling (doc/compensation.md, Loop break). Both the main loop and the path
through the capacitor pass the bases.

The bases are found by connectivity, so the schematic's netlist and the flat one
that Magic extracts are broken alike: the kit's NPN units with the base on vref,
one with collector c1 and emitter e1 (Q1), and the design's emitter ratio with
collector c2 and emitter e2 (Q2). On the schematic they sit below xarray, whose
two pins on vref are split; on the extracted netlist each unit's base is split.
"""

import argparse
import os
import sys
from pathlib import Path

from refcells import tech
from refcells.brokaw import design, loop
from refcells.brokaw.probe import BIAS_LOAD_V, MIDSCALE_INSTANCE

TOP = "brokaw"
BREAK_NET = "vref"
# collector net of each half of the core, and its emitter net
CORE = {"c1": "e1", "c2": "e2"}


def load_value(text):
    """cload as signoff passes it ("0", "10p"), in farads."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = text.strip().lower()
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise loop.LoopError(f"cload {text!r} is not a capacitance") from None


def emitter_ratio():
    try:
        return design.load().core.emitter_ratio
    except design.DesignError as error:
        raise loop.LoopError(str(error)) from None


def core_bases(found, ratio):
    """Base terminals of the core's NPN units, checked against one unit on c1 and ratio on c2."""
    present = {net for device in found for net in device.nets}
    missing = [net for net in (BREAK_NET, *CORE, *CORE.values()) if net not in present]
    if missing:
        raise loop.LoopError(f"{TOP} has no net {', '.join(missing)}")

    units, chosen = dict.fromkeys(CORE, 0), []
    for device in found:
        if device.model.lower() != tech.NPN_DEVICE.lower():
            continue
        if len(device.nets) != 4:
            raise loop.LoopError(f"line {device.line}: {device.path} has {len(device.nets)} nets, "
                                 f"{tech.NPN_DEVICE} has 4")
        collector, base, emitter, _ = device.nets
        if base != BREAK_NET or collector not in CORE:
            continue
        if emitter != CORE[collector]:
            raise loop.LoopError(f"line {device.line}: {device.path} has collector {collector} "
                                 f"and emitter {emitter}, expected {CORE[collector]}")
        units[collector] += device.units
        chosen.append((device, 1))

    expected = {"c1": 1, "c2": ratio}
    if units != expected:
        raise loop.LoopError(f"NPN units with the base on {BREAK_NET}: {units['c1']} on c1 and "
                             f"{units['c2']} on c2, expected {expected['c1']} and {expected['c2']}")
    return chosen


def broken_copy(netlist, ratio=None):
    """The netlist with the core's bases moved off vref onto the probe, and the probe."""
    found = loop.devices(netlist, TOP)
    chosen = core_bases(found, emitter_ratio() if ratio is None else ratio)
    broken, probes = loop.break_terminals(netlist, found, chosen)
    if len(probes) != 1 or (probes[0].scope or "").lower() != TOP:
        raise loop.LoopError(f"the core's bases are split in {len(probes)} places "
                             f"({[probe.scope for probe in probes]}), expected one in {TOP}")
    return broken, probes[0]


def deck(netlist, header, vdd, cload):
    """Deck text up to its control section, and the probe's instance path."""
    broken, probe = broken_copy(netlist)
    probes = [probe]
    top = MIDSCALE_INSTANCE
    path = loop.instance_path(broken + "\n" + top, probes[0].scope)
    lines = ["* brokaw loop gain, broken at the core's bases", f".include {header}", broken,
             f"* mid-scale code, bias outputs into {BIAS_LOAD_V:g} V", top,
             f"vvdd vdd 0 dc {vdd}", f"vbias_a ibias_a 0 dc {BIAS_LOAD_V}", f"vbias_b ibias_b 0 dc {BIAS_LOAD_V}",
             ".option gminsteps=20", ".nodeset v(vref)=1.2"]
    if cload > 0:
        lines.append(f"cload vref 0 {cload:g}")
    return "\n".join(lines) + "\n", probes[0], path


def measure(netlist_path, header, folder, vdd, cload):
    netlist = Path(netlist_path).read_text()
    circuit, probe, path = deck(netlist, header, vdd, cload)
    (Path(folder) / "broken.spice").write_text(broken_copy(netlist)[0])
    frequencies, gains = loop.loop_gain(circuit, probe, folder, path)
    return loop.margins(frequencies, gains)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        environment = {key: os.environ[key] for key in
                       ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    except KeyError as missing:
        print(f"loop bench: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        result = measure(environment["SIGNOFF_NETLIST"], environment["SIGNOFF_HEADER"],
                         environment["SIGNOFF_DIR"], float(environment["SIGNOFF_VDD"]),
                         load_value(os.environ.get("SIGNOFF_CLOAD", "0")))
    except loop.LoopError as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {result['pm_deg']:.3f}")
    print(f"ugf_khz = {result['ugf_khz']:.4g}")
    if result["gm_db"] is not None:
        print(f"gm_db = {result['gm_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
