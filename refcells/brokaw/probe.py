"""ngspice operating points of the core and its devices, for comparison with the hand analysis.

The core is Q1, Q2 (eight units), R1 and R2 from the design table with the
kit's devices. Its collectors are held one VSG below the supply by sources,
and the common base is swept, so the balance of the two collector currents
is found without an ideal amplifier.
"""

import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from refcells import kit, tech

TEMPS = (-40, 27, 125)
SWEEP = (1.05, 1.40, 0.001)
COLLECTOR_DROP = 1.3
SWITCH_DRAIN_V = 0.001
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
STRING_DEVICE = {width / 1000: device for width, device in tech.XHIGH_DEVICES.items()}


class ProbeError(RuntimeError):
    pass


def resistor_chain(design):
    """R2's instances from the top node e down to vss: fixed part, then the ladder at mid-scale."""
    string, ladder = design.string, design.ladder
    unit = STRING_DEVICE[string.unit_width]
    cell = STRING_DEVICE[ladder.unit_width]
    lines, node, count = [], "e", 0

    def step(device, length, kind, units):
        nonlocal node, count
        top = node
        bottom = f"r2_{count}"
        count += 1
        if kind == "parallel":
            for index in range(units):
                lines.append(f"xr2_{count}_{index} {top} {bottom} 0 {device} l={length}")
        else:
            inner = [top] + [f"r2_{count}_{index}" for index in range(1, units)] + [bottom]
            for index in range(units):
                lines.append(f"xr2_{count}_{index} {inner[index]} {inner[index + 1]} 0 {device} l={length}")
        node = bottom

    for _ in range(string.r2_series_units):
        step(unit, string.unit_length, "series", 1)
    for group in string.r2_parallel_groups:
        step(unit, string.unit_length, "parallel", group)

    # code 10000: bits 0 to 3 open, so their segments conduct, and bit 4's switch is on
    for bit in range(4):
        step(cell, ladder.unit_length, ladder.segment_kinds[bit], ladder.segment_units[bit])
    for finger in range(ladder.switch_fingers[4]):
        lines.append(f"xsw4_{finger} {node} gate4 0 0 {NFET} w={ladder.switch_finger_width} "
                     f"l={ladder.switch_length}")
    return lines


def core_deck(design, corner):
    ratio = design.core.emitter_ratio
    string = design.string
    unit = STRING_DEVICE[string.unit_width]
    collector = corner["vdd"] - COLLECTOR_DROP
    start, stop, step = SWEEP
    lines = [f"brokaw core at {corner['name']}"] + kit.header(corner["process"], corner["res"])
    lines += [
        f"vref b 0 1.2",
        f"vc1 c1 0 {collector}",
        f"vc2 c2 0 {collector}",
        f"vgate gate4 0 {corner['vdd']}",
        f"xq1 c1 b e 0 {tech.NPN_DEVICE}",
    ]
    lines += [f"xq2_{index} c2 b e2 0 {tech.NPN_DEVICE}" for index in range(ratio)]
    lines.append(f"xr1 e2 e 0 {unit} l={string.unit_length}")
    lines += resistor_chain(design)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for temp in TEMPS:
        lines += [
            f"set temp = {temp}",
            f"dc vref {start} {stop} {step}",
            "let ic1 = -i(vc1)",
            "let ic2 = -i(vc2)",
            "let dvbe = v(e2) - v(e)",
            "let vbe1 = v(b) - v(e)",
            f"wrdata core_{temp + 100}.txt ic1 ic2 dvbe vbe1",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_deck(design, corner, currents):
    """The mirror device at each temperature's branch current, and a switch finger at vdd."""
    mirror, ladder = design.mirror, design.ladder
    lines = [f"brokaw devices at {corner['name']}"] + kit.header(corner["process"], corner["res"])
    lines += [
        f"vdd vdd 0 {corner['vdd']}",
        "ibias g 0 4u",
        f"vsense vdd s 0",
    ]
    lines += [f"xm{index} g g s vdd {PFET} w={mirror.finger_width} l={mirror.length}"
              for index in range(mirror.fingers)]
    lines += [
        f"vg sw_g 0 {corner['vdd']}",
        # a closed switch carries a few microvolts in the ladder, so it is read near zero drain bias
        f"vd sw_d 0 {SWITCH_DRAIN_V}",
        f"xsw sw_d sw_g 0 0 {NFET} w={ladder.switch_finger_width} l={ladder.switch_length}",
        ".control",
        "set num_threads=1",
    ]
    for temp in TEMPS:
        lines += [
            f"set temp = {temp}",
            f"alter ibias dc = {currents[temp]:.6e}",
            "op",
            "let vsg = v(vdd) - v(g)",
            f"let ron = {SWITCH_DRAIN_V} / (-i(vd))",
            f"let gm = @m.xm0.msky130_fd_pr__pfet_g5v0d10v5[gm] * {mirror.fingers}",
            "let vdsat = abs(@m.xm0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])",
            f"let gmid = gm / {currents[temp]:.6e}",
            f'echo "device {temp} $&vsg $&vdsat $&gmid $&ron"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr)[-1500:]
        raise ProbeError(f"ngspice failed on {name}:\n{tail}")
    return result.stdout


def balance(path):
    """Values at the base voltage where the two collector currents are equal."""
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        words = line.split()
        if len(words) != 5:
            raise ProbeError(f"{path}: unreadable line {line!r}")
        rows.append([float(word) for word in words])
    for low, high in zip(rows, rows[1:]):
        before, after = low[1] - low[2], high[1] - high[2]
        if before == 0 or (before > 0) != (after > 0):
            share = before / (before - after) if before != after else 0.0
            value = [a + share * (b - a) for a, b in zip(low, high)]
            return {"vref": value[0], "current": value[1], "delta_vbe": value[3], "vbe1": value[4]}
    raise ProbeError(f"{path}: the collector currents never balance in the sweep")


def probe_corner(design, corner, currents, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run(core_deck(design, corner), folder, "core")
    core = {temp: balance(folder / f"core_{temp + 100}.txt") for temp in TEMPS}
    output = run(device_deck(design, corner, currents), folder, "devices")
    devices = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            temp = int(words[1])
            devices[temp] = dict(zip(("vsg", "vdsat", "gm_id", "switch_ron"), map(float, words[2:6])))
    if sorted(devices) != sorted(TEMPS):
        raise ProbeError(f"device deck at {corner['name']} printed {sorted(devices)}")
    return {"core": core, "devices": devices}


def probe(design, corners, currents, folder=None, workers=2):
    """Every corner's core and devices; `currents` maps corner name and temperature to amps."""
    with tempfile.TemporaryDirectory() as scratch:
        base = Path(folder or scratch)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = {corner["name"]: pool.submit(probe_corner, design, corner, currents[corner["name"]],
                                                base / corner["name"])
                    for corner in corners}
            return {name: job.result() for name, job in jobs.items()}


# the block's schematic at a corner, for the operating-point table

BLOCK_CELLS = ("npn_array_ring", "pfet_mirror_ring", "res_string_ring", "trim_ladder_ring",
               "res_bias_ring", "npn_startup_ring", "comp_cap_ring", "res_null_ring", "brokaw")
MIRROR = ("C1", "C2", "IBIAS_A", "IBIAS_B", "VREF")
BIAS_LOAD_V = 1.0
# the block at mid-scale code 16 (trim[4] high, the other bits low), as every block deck places it
MIDSCALE_INSTANCE = "xdut vdd 0 vref vdd 0 0 0 0 ibias_a ibias_b brokaw"


def block_paths(netlist_dir):
    """The netlist file of every cell the schematic places, and the block's own, each checked."""
    paths = []
    for cell in BLOCK_CELLS:
        path = Path(netlist_dir) / f"{cell}.spice"
        if not path.exists():
            raise ProbeError(f"{path} is missing: run make views first")
        paths.append(path)
    return paths


STARTUP_INSTANCE = "xstartup"
STARTUP_EMITTER_PIN = 5
STARTUP_OPEN_NET = "startup_open"
CUT_INSTANCE = "xcut vdd 0 vref_cut vdd 0 0 0 0 ibias_cut_a ibias_cut_b brokaw_cut"


def without_startup(netlist):
    """The block's subcircuit renamed brokaw_cut, with the start-up transistor's emitter off vref."""
    lines, found, inside = [], 0, False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "brokaw"]:
            inside = True
            words[1] = "brokaw_cut"
        elif not inside:
            continue
        elif words[:1] == [".ends"]:
            lines.append(".ends brokaw_cut")
            break
        elif words[:1] == [STARTUP_INSTANCE]:
            found += 1
            if len(words) < STARTUP_EMITTER_PIN + 3 or words[STARTUP_EMITTER_PIN + 1] != "vref":
                raise ProbeError(f"{STARTUP_INSTANCE} has no emitter on vref: {line!r}")
            words[STARTUP_EMITTER_PIN + 1] = STARTUP_OPEN_NET
        lines.append(" ".join(words) if words else line)
    if not lines or lines[-1] != ".ends brokaw_cut":
        raise ProbeError("no complete subcircuit brokaw in the netlist")
    if found != 1:
        raise ProbeError(f"expected one {STARTUP_INSTANCE} in the block, found {found}")
    return "\n".join(lines) + "\n"


def block_deck(design, corner, netlist_dir):
    ratio = design.core.emitter_ratio
    npn = "qsky130_fd_pr__npn_05v5_w1p00l1p00"
    pmos = "msky130_fd_pr__pfet_g5v0d10v5"
    lines = [f"brokaw schematic at {corner['name']}"] + kit.header(corner["process"], corner["res"])
    paths = block_paths(netlist_dir)
    lines += [f".include {path.resolve()}" for path in paths]

    # a second copy with the start-up transistor's emitter cut, to read what the branch moves
    lines += without_startup(paths[-1].read_text()).splitlines()
    lines += [
        MIDSCALE_INSTANCE,
        CUT_INSTANCE,
        f"vdd vdd 0 {corner['vdd']}",
        f"vbias_a ibias_a 0 {BIAS_LOAD_V}",
        f"vbias_b ibias_b 0 {BIAS_LOAD_V}",
        f"vbias_cut_a ibias_cut_a 0 {BIAS_LOAD_V}",
        f"vbias_cut_b ibias_cut_b 0 {BIAS_LOAD_V}",
        ".option gminsteps=20",
        ".nodeset v(vref)=1.2 v(vref_cut)=1.2",
        ".control",
        "set num_threads=1",
    ]
    q2 = " + ".join(f"@q.xdut.xarray.xcore.xq2_{unit}.{npn}[{{key}}]" for unit in range(1, ratio + 1))
    starter = " + ".join(f"@q.xdut.xstartup.xcore.xq2_{unit}.{npn}[ic] + @q.xdut.xstartup.xcore.xq2_{unit}.{npn}[ib]"
                         for unit in range(1, design.startup.pattern.count("B") + 1))
    for temp in TEMPS:
        lines += [f"set temp = {temp}", "op",
                  f"let ic1 = @q.xdut.xarray.xcore.xq1.{npn}[ic]",
                  f"let ib1 = @q.xdut.xarray.xcore.xq1.{npn}[ib]",
                  f"let ic2 = {q2.format(key='ic')}",
                  f"let ib2 = {q2.format(key='ib')}",
                  "let vref = v(vref)", "let c1 = v(xdut.c1)", "let c2 = v(xdut.c2)",
                  f"let istart = {starter}",
                  f"let ibranch = @q.xdut.xstartup.xcore.xq1.{npn}[ic] + @q.xdut.xstartup.xcore.xq1.{npn}[ib]",
                  "let dvref = v(vref) - v(vref_cut)", "let sb = v(xdut.sb)"]
        words = ["ic1", "ib1", "ic2", "ib2", "vref", "c1", "c2", "istart", "ibranch", "dvref", "sb"]
        for device in MIRROR:
            finger = f"@m.xdut.xmirror.xcore.xm{device.lower()}_1.{pmos}"
            lines += [f"let vds_{device} = abs({finger}[vds])", f"let vdsat_{device} = abs({finger}[vdsat])"]
            words += [f"vds_{device}", f"vdsat_{device}"]
        lines.append(f'echo "block {temp} ' + " ".join(f"$&{word}" for word in words) + '"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", words


def probe_block(design, corner, netlist_dir, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, words = block_deck(design, corner, netlist_dir)
    output = run(deck, folder, "block")
    points = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["block"]:
            if len(fields) != len(words) + 2:
                raise ProbeError(f"block deck at {corner['name']}: unreadable line {line!r}")
            points[int(fields[1])] = dict(zip(words, map(float, fields[2:])))
    if sorted(points) != sorted(TEMPS):
        raise ProbeError(f"block deck at {corner['name']} printed {sorted(points)}")
    return points


def probe_blocks(design, corners, netlist_dir, folder=None, workers=2):
    with tempfile.TemporaryDirectory() as scratch:
        base = Path(folder or scratch)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = {corner["name"]: pool.submit(probe_block, design, corner, netlist_dir,
                                                base / f"block_{corner['name']}")
                    for corner in corners}
            return {name: job.result() for name, job in jobs.items()}
