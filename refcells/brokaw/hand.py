"""Hand analysis of the Brokaw core, from the kit's model values and the design table.

Resistors follow what ngspice applies: res_xhigh_po bodies get no
temperature coefficient with the combined library, although the model file
states one, and only the heads drift. The least-TC ratio is also given with
the stated coefficient, for comparison.
"""

import argparse
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from refcells import kit, tech
from refcells.brokaw import design as design_table
from refcells.brokaw.budget import CLASSES as MISMATCH_CLASSES
from refcells.brokaw.probe import BIAS_LOAD_V
from refcells.brokaw.probe import MIRROR as MIRROR_DEVICES

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "brokaw.limits.toml"
TEMPS = sorted(set(range(-40, 126, 5)) | {27})
BITS = 5
MIDSCALE = 16
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
MISMATCH_LABELS = ("R1", "R2's fixed part", "ladder", "NPN", "mirror", "rest")
# what each class's hand term counts
MISMATCH_BASIS = {
    "r1": "R1's relative sigma, body and heads, times the slope of Vref against R1 (the PTAT term and VBE1's "
          "change with the branch current)",
    "r2_fixed": "the sigma of R2's fixed part over R2 at mid-scale, times the slope of Vref against R2",
    "ladder": "the sigma of the ladder at mid-scale over R2, with the closed switch's share, times the slope "
              "of Vref against R2",
    "npn": "the IS, BF and ISE draws of Q1's unit and Q2's units through the core's equations",
    "mirror": "the threshold mismatch of the diode and c2 devices times the mirror-error slope",
    "rest": "zero, because the start-up branch is off in normal operation, the compensation capacitor and "
            "its nulling resistor carry no DC current, and the pull-down's mismatch moves the output stage's "
            "current, whose effect on vref is divided by the loop gain",
}
# the closed switch's gate is at vdd and its source near vss, so its true overdrive is larger
# and the switch's share of the ladder term an upper bound
SWITCH_OVERDRIVE_V = 1.0

# budgets of the plan that the figures are held against
STEP_BOUND_MV = 3.5
SWITCH_TC_BOUND_PPM = 5.0
STARTUP_BUDGET_UA = 2.0
STARTUP_SHIFT_BOUND_MV = 0.1
BASE_COLLECTOR_BOUND_V = 0.3
PMOS_MARGIN_BOUND_V = 0.1


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


# reference figures

def reference_delta_vbe(ratio, temp_c=27.0, emission=1.0):
    """Delta VBE of two transistors at equal currents with an emitter ratio, as the reference states it."""
    return emission * thermal_voltage(temp_c) * math.log(ratio)


def voltage_ratio(resistor_ratio, current_ratio=2.0):
    """Drop across R2 over the drop across R1, with twice R1's current in R2."""
    return current_ratio * resistor_ratio


# devices

@dataclass
class Npn:
    res: str

    def __post_init__(self):
        model = kit.npn()
        corner = kit.resistor_corner(self.res)
        self.model = model
        self.var_is = 1.0 / corner["rdn"] ** model["is_power"]
        self.var_bf = corner["pw_rs"] ** model["bf_power"]
        self.vaf = model["vaf"] / self.var_bf
        self.tnom = model["tref"] + KELVIN

    def temperature(self, temp_c):
        m = self.model
        kelvin = temp_c + KELVIN
        vt = thermal_voltage(temp_c)
        dt = kelvin - self.tnom
        factlog = (kelvin / self.tnom - 1.0) * m["eg"] / vt + m["xti"] * math.log(kelvin / self.tnom)
        return {
            "vt": vt,
            "is": m["is"] * self.var_is * math.exp(factlog),
            "ise": m["ise"] * math.exp(factlog / m["ne"]),
            "nf": m["nf"] * (1.0 + m["tnf1"] * dt + m["tnf2"] * dt * dt),
            "bf": m["bf"] * self.var_bf * (1.0 + m["tbf1"] * dt + m["tbf2"] * dt * dt),
        }

    def unit(self, collector, temp_c, vcb=0.0, errors=None):
        """External VBE, base and emitter current of one unit at a collector current.

        `errors` gives relative errors of is, bf and ise, as a mismatch draw moves them.
        """
        t = self.temperature(temp_c)
        errors = errors or {}
        saturation = t["is"] * (1.0 + errors.get("is", 0.0))
        gain = t["bf"] * (1.0 + errors.get("bf", 0.0))
        leakage = t["ise"] * (1.0 + errors.get("ise", 0.0))
        early = 1.0 + vcb / self.vaf
        inner = t["nf"] * t["vt"] * math.log(collector / (saturation * early) + 1.0)
        base = collector / (gain * early) + leakage * (math.exp(inner / (self.model["ne"] * t["vt"])) - 1.0)
        emitter = collector + base
        vbe = inner + emitter * self.model["re"] + base * self.model["rb"]
        return {"vbe": vbe, "base": base, "emitter": emitter, "beta": collector / base}


def unit_resistance(width, length, res, temp_c=27.0, stated_tc=False):
    """res_xhigh_po unit in ohms; the body drifts only with the stated coefficient."""
    head, body = unit_parts(width, length, res, temp_c, stated_tc)
    return 2.0 * head + body


def unit_parts(width, length, res, temp_c=27.0, stated_tc=False):
    """One head and the body of a res_xhigh_po unit, in ohms."""
    model = kit.resistor()
    corner = kit.resistor_corner(res)
    weff = width - model["width_loss"]
    leff = length - model["length_loss"]
    head = model["head"] / (weff + model["head_width"]) * corner["head"]
    body = corner["xhigh_rs"] * leff / weff
    dt = temp_c - model["tnom"]
    head *= 1.0 + model["head_tc1"] * dt + model["head_tc2"] * dt * dt
    if stated_tc:
        tc1 = model["body_tc1"] + model["body_tc1_per_rs"] * corner["xhigh_rs"]
        body *= 1.0 + tc1 * dt + model["body_tc2"] * dt * dt
    return head, body


# resistors of the design

def combine(value, units, kind):
    return value * units if kind == "series" else value / units


def string_unit(design, res, temp_c=27.0, stated_tc=False):
    return unit_resistance(design.string.unit_width, design.string.unit_length, res, temp_c, stated_tc)


def ladder_unit(design, res, temp_c=27.0, stated_tc=False):
    return unit_resistance(design.ladder.unit_width, design.ladder.unit_length, res, temp_c, stated_tc)


def segments(design, res, temp_c=27.0, stated_tc=False):
    unit = ladder_unit(design, res, temp_c, stated_tc)
    return [combine(unit, count, kind)
            for count, kind in zip(design.ladder.segment_units, design.ladder.segment_kinds)]


def switch_resistances(design, finger_ron):
    return [finger_ron / fingers for fingers in design.ladder.switch_fingers]


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
        raise ValueError(f"trim code {code!r} is outside 0 to {2 ** BITS - 1}")
    return code


def shorted(segment, switch):
    return segment * switch / (segment + switch)


def ladder_resistance(design, code, res, temp_c=27.0, finger_ron=0.0, stated_tc=False):
    """A set bit turns its switch on, which shorts its segment."""
    check_code(code)
    total = 0.0
    for bit, (segment, switch) in enumerate(zip(segments(design, res, temp_c, stated_tc),
                                                switch_resistances(design, finger_ron))):
        total += shorted(segment, switch) if code >> bit & 1 else segment
    return total


def r2_fixed(design, res, temp_c=27.0, stated_tc=False):
    unit = string_unit(design, res, temp_c, stated_tc)
    total = unit * design.string.r2_series_units
    for group in design.string.r2_parallel_groups:
        total += unit / group
    return total


def r2(design, res, temp_c=27.0, code=MIDSCALE, finger_ron=0.0, stated_tc=False):
    return (r2_fixed(design, res, temp_c, stated_tc)
            + ladder_resistance(design, code, res, temp_c, finger_ron, stated_tc))


# the core

def core(design, res, temp_c, r1, r2_ohms, collector_v=None, mirror_error=0.0, errors=None):
    """Operating point with Q2's collector current (1 + mirror_error) times Q1's.

    `collector_v` holds both collectors; None puts them at the base voltage. `errors` maps q1 and
    q2 (all of Q2's units together) to the relative errors that Npn.unit takes.
    """
    errors = errors or {}
    npn = Npn(res)
    ratio = design.core.emitter_ratio
    vref = 1.2
    for _ in range(3):
        vcb = 0.0 if collector_v is None else collector_v - vref

        def mismatch(current):
            q1 = npn.unit(current, temp_c, vcb, errors.get("q1"))
            q2 = npn.unit(current * (1.0 + mirror_error) / ratio, temp_c, vcb, errors.get("q2"))
            return q1["vbe"] - q2["vbe"] - r1 * ratio * q2["emitter"]

        current = brentq(mismatch, 1e-10, 1e-3, xtol=1e-16, rtol=1e-12)
        q1 = npn.unit(current, temp_c, vcb, errors.get("q1"))
        q2 = npn.unit(current * (1.0 + mirror_error) / ratio, temp_c, vcb, errors.get("q2"))
        tail = q1["emitter"] + ratio * q2["emitter"]
        vref = q1["vbe"] + r2_ohms * tail
    return {
        "current": current,
        "delta_vbe": q1["vbe"] - q2["vbe"],
        "vbe1": q1["vbe"],
        "vref": vref,
        "tail": tail,
        "base_ratio": (q1["base"] + ratio * q2["base"]) / (2.0 * current),
        "beta": q1["beta"],
    }


def box_tc(values):
    """Box-method TC in ppm/C of {temp: vref}."""
    temps = sorted(values)
    spread = max(values.values()) - min(values.values())
    return spread / (values[27] * (temps[-1] - temps[0])) * 1e6


def least_tc_ratio(design, res="nom", stated_tc=False, low=3.0, high=5.5, step=0.001):
    """R2/R1 that gives the least box TC from -40 to 125 C, and that TC."""
    points = {}
    for temp in TEMPS:
        r1 = string_unit(design, res, temp, stated_tc)
        # the tail current does not depend on R2, and Vref is linear in it
        point = core(design, res, temp, r1, 4.0 * r1)
        points[temp] = (point["vbe1"], point["tail"] * r1)
    best = None
    count = int(round((high - low) / step))
    for index in range(count + 1):
        ratio = low + index * step
        values = {temp: vbe + ratio * drop for temp, (vbe, drop) in points.items()}
        tc = box_tc(values)
        if best is None or tc < best[1]:
            best = (ratio, tc, values[27])
    return {"ratio": best[0], "tc_ppm": best[1], "vref_27": best[2]}


def current_exponent(design, res="nom", stated_tc=False, low_c=-40.0, high_c=125.0):
    """m of a branch current that goes as T^m, from its values at the two temperatures."""
    currents = []
    for temp in (low_c, high_c):
        r1 = string_unit(design, res, temp, stated_tc)
        currents.append(core(design, res, temp, r1, r2(design, res, temp, stated_tc=stated_tc))["current"])
    return math.log(currents[1] / currents[0]) / math.log((high_c + KELVIN) / (low_c + KELVIN))


def split_moves(design, res="nom", groups_max=6):
    """Vref moves at 27 C of every R2 fixed part with the design's series units and two parallel groups.

    Returns (groups, move in V) with the most negative last dropped: only splits that lower R2 and
    so move the range down, nearest first.
    """
    unit = string_unit(design, res)
    point = core(design, res, 27.0, unit, r2(design, res))
    present = sum(1.0 / group for group in design.string.r2_parallel_groups)
    moves = []
    for first in range(2, groups_max + 1):
        for second in range(first, groups_max + 1):
            change = (1.0 / first + 1.0 / second - present) * unit * point["tail"]
            if change < 0:
                moves.append(([first, second], change))
    return sorted(moves, key=lambda pair: -pair[1])


def vref_curve(design, res, code=MIDSCALE, finger_ron=None, stated_tc=False):
    values = {}
    for temp in TEMPS:
        r1 = string_unit(design, res, temp, stated_tc)
        ron = 0.0 if finger_ron is None else finger_ron(temp)
        values[temp] = core(design, res, temp, r1, r2(design, res, temp, code, ron, stated_tc))["vref"]
    return values


# unit split

def split(target, units_max=12):
    """R2's fixed part as whole units plus at most two parallel groups, nearest to `target` units."""
    options = [((), 0.0)]
    for first in range(2, units_max + 1):
        options.append(((first,), 1.0 / first))
        for second in range(first, units_max + 1):
            options.append(((first, second), 1.0 / first + 1.0 / second))
    best = None
    for groups, fraction in options:
        whole = round(target - fraction)
        if whole < 0:
            continue
        error = whole + fraction - target
        units = whole + sum(groups)
        key = (round(abs(error), 3), units)
        if best is None or key < best[0]:
            best = (key, whole, list(groups), error)
    return {"series_units": best[1], "parallel_groups": best[2], "error_units": best[3]}


# trim

def lsb_mv(design, res, temp_c, finger_ron=0.0):
    """Vref step of one LSB at mid-scale: twice Q2's emitter current through the LSB segment."""
    r1 = string_unit(design, res, temp_c)
    point = core(design, res, temp_c, r1, r2(design, res, temp_c, MIDSCALE, finger_ron))
    segment = segments(design, res, temp_c)[0]
    lsb = segment - shorted(segment, switch_resistances(design, finger_ron)[0])
    return point["tail"] * lsb * 1e3


def steps_mv(design, res, temp_c, finger_ron):
    """Vref change between adjacent codes, code 0 first; the tail current is held at mid-scale."""
    r1 = string_unit(design, res, temp_c)
    point = core(design, res, temp_c, r1, r2(design, res, temp_c, MIDSCALE, finger_ron))
    values = [ladder_resistance(design, code, res, temp_c, finger_ron) for code in range(2 ** BITS)]
    return [point["tail"] * (a - b) * 1e3 for a, b in zip(values, values[1:])]


def switch_tc_ppm(design, res, code, finger_ron):
    """TC added by the closed switches, against the same code with ideal switches."""
    with_switches = vref_curve(design, res, code, finger_ron)
    ideal = vref_curve(design, res, code, lambda temp: 0.0)
    excess = {temp: with_switches[temp] - ideal[temp] for temp in TEMPS}
    reference = ideal[27]
    return (max(excess.values()) - min(excess.values())) / (reference * (TEMPS[-1] - TEMPS[0])) * 1e6


# spread

def mirror_sigma(design, gm_over_id):
    """Sigma of the mirror's current error from the threshold mismatch of two devices."""
    mirror = design.mirror
    per_device = kit.mismatch(PFET) / math.sqrt(mirror.finger_width * mirror.length * mirror.fingers)
    return gm_over_id * math.sqrt(2.0) * per_device


def sensitivity(design, res="nom", temp_c=27.0, error=1e-3):
    """dVref / d(mirror error), V."""
    r1 = string_unit(design, res, temp_c)
    resistance = r2(design, res, temp_c)
    plus = core(design, res, temp_c, r1, resistance, mirror_error=error)["vref"]
    minus = core(design, res, temp_c, r1, resistance, mirror_error=-error)["vref"]
    return (plus - minus) / (2.0 * error)


def head_mismatch():
    text = kit.read(kit.root() / "continuous" / "models_global.spice")
    return kit.value(text, "sw_mm_sky130_fd_pr__res_generic_po_head")


def unit_sigma(width, length, res="nom"):
    """Sigma in ohms of one res_xhigh_po unit, from the kit's laws for the body and the heads."""
    head, body = unit_parts(width, length, res)
    body_sigma = body * kit.resistor_mismatch() / math.sqrt(width * length)
    # both heads of a unit take its one rhead draw, so their spreads add in full
    head_sigma = 2.0 * head * head_mismatch() / math.sqrt(width)
    return math.hypot(body_sigma, head_sigma)


def joined_sigma(sigma, count, kind):
    """Sigma of count units in series or in parallel, each unit its own draw."""
    return sigma * math.sqrt(count) if kind == "series" else sigma / count ** 1.5


def r2_fixed_sigma(design):
    """Sigma in ohms of R2's fixed part."""
    string = design.string
    sigma = unit_sigma(string.unit_width, string.unit_length)
    variance = string.r2_series_units * sigma ** 2
    for group in string.r2_parallel_groups:
        variance += joined_sigma(sigma, group, "parallel") ** 2
    return math.sqrt(variance)


def switch_sigma(design, bit, finger_ron):
    """Sigma in ohms of a closed switch from the threshold mismatch over all its fingers."""
    ladder = design.ladder
    fingers = ladder.switch_fingers[bit]
    area = ladder.switch_finger_width * ladder.switch_length * fingers
    return finger_ron / fingers * kit.mismatch(NFET) / math.sqrt(area) / SWITCH_OVERDRIVE_V


def ladder_sigma(design, code=MIDSCALE, finger_ron=0.0):
    """Sigma in ohms of the ladder at a code; a closed switch passes on little of its segment's spread."""
    check_code(code)
    ladder = design.ladder
    sigma = unit_sigma(ladder.unit_width, ladder.unit_length)
    variance = 0.0
    for bit, (segment, switch) in enumerate(zip(segments(design, "nom"), switch_resistances(design, finger_ron))):
        spread = joined_sigma(sigma, ladder.segment_units[bit], ladder.segment_kinds[bit])
        if code >> bit & 1:
            total = segment + switch
            variance += (spread * switch / total) ** 2
            variance += (switch_sigma(design, bit, finger_ron) * segment / total) ** 2
        else:
            variance += spread ** 2
    return math.sqrt(variance)


def carry_sigma(design):
    """Sigma in ohms of the major-carry step, from the kit's area law on every ladder unit."""
    ladder = design.ladder
    law = kit.resistor_mismatch() / math.sqrt(ladder.unit_width * ladder.unit_length)
    unit = ladder_unit(design, "nom")
    variance = 0.0
    for count, kind in zip(ladder.segment_units, ladder.segment_kinds):
        variance += (combine(unit, count, kind) * law) ** 2 / count
    return math.sqrt(variance)


def npn_mismatch():
    """Relative sigma of is, bf and ise of one NPN unit, from the kit's mismatch terms."""
    text = kit.read(kit.root() / "continuous" / "models_bjt.spice")
    card = kit.card(text, f".subckt  {tech.NPN_DEVICE} ", ".ends")
    saturation = re.search(r"var_is\s*=\s*\{[^}\n]*\(1\+([0-9.]+)\*sw_mm_npn_is\*", card)
    gain = re.search(r"var_bf\s*=\s*\{[^}\n]*\(1\+([0-9.]+)\*sw_mm_npn_bf\*", card)
    leakage = re.search(r"\bise\s*=\s*'[^'\n]*\(1-sw_mm_npn_bf\*", card)
    if not all((saturation, gain, leakage)):
        raise kit.KitError(f"the mismatch terms of {tech.NPN_DEVICE} have changed shape")
    spread = kit.read(kit.root() / "continuous" / "models_global.spice")
    return {"is": float(saturation[1]) * kit.value(spread, "sw_mm_npn_is"),
            "bf": float(gain[1]) * kit.value(spread, "sw_mm_npn_bf"),
            "ise": kit.value(spread, "sw_mm_npn_bf")}


def npn_vref_sigma(design, finger_ron=0.0, step=1e-3):
    """Vref sigma in V from every NPN draw of Q1's unit and Q2's units, through the core's equations."""
    unit = string_unit(design, "nom")
    resistance = r2(design, "nom", 27.0, MIDSCALE, finger_ron)
    units = {"q1": 1, "q2": design.core.emitter_ratio}
    variance = 0.0
    for parameter, sigma in npn_mismatch().items():
        for device, count in units.items():
            moved = [core(design, "nom", 27.0, unit, resistance, errors={device: {parameter: sign * step}})["vref"]
                     for sign in (1.0, -1.0)]
            slope = (moved[0] - moved[1]) / (2.0 * step)
            variance += (slope * sigma) ** 2 / count
    return math.sqrt(variance)


def resistor_slopes(design, finger_ron=0.0, step=1e-3):
    """dVref in V over the relative change of R1 and of R2 at mid-scale, through the core's equations.

    R1 sets the branch current, so its slope holds VBE1's own change (about NF VT) beside the PTAT term.
    """
    unit = string_unit(design, "nom")
    resistance = r2(design, "nom", 27.0, MIDSCALE, finger_ron)

    def vref(r1_scale, r2_scale):
        return core(design, "nom", 27.0, unit * r1_scale, resistance * r2_scale)["vref"]

    return ((vref(1 + step, 1) - vref(1 - step, 1)) / (2 * step),
            (vref(1, 1 + step) - vref(1, 1 - step)) / (2 * step))


def mismatch_terms(design, gm_id, finger_ron=0.0):
    """Hand sigma in mV of the 27 C mid-scale vref at tt from each mismatch class, and their root sum."""
    string = design.string
    unit = string_unit(design, "nom")
    resistance = r2(design, "nom", 27.0, MIDSCALE, finger_ron)
    r1_slope, r2_slope = resistor_slopes(design, finger_ron)
    terms = {
        "r1": abs(r1_slope) * unit_sigma(string.unit_width, string.unit_length) / unit,
        "r2_fixed": abs(r2_slope) * r2_fixed_sigma(design) / resistance,
        "ladder": abs(r2_slope) * ladder_sigma(design, MIDSCALE, finger_ron) / resistance,
        "npn": npn_vref_sigma(design, finger_ron),
        "mirror": abs(sensitivity(design)) * mirror_sigma(design, gm_id),
        "rest": 0.0,
    }
    terms = {name: value * 1e3 for name, value in terms.items()}
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


# report

def corners():
    limits = tomllib.loads(LIMITS.read_text())
    return [dict(corner, res=corner.get("res", "nom")) for corner in limits["corner"]]


def step_limit_mv():
    limits = tomllib.loads(LIMITS.read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == "trim_step_mc")


def currents(design):
    """Hand branch current at each corner and probe temperature, for biasing the device probe."""
    table = {}
    for corner in corners():
        table[corner["name"]] = {}
        for temp in (-40, 27, 125):
            r1 = string_unit(design, corner["res"], temp)
            table[corner["name"]][temp] = core(design, corner["res"], temp, r1,
                                               r2(design, corner["res"], temp))["current"]
    return table


def analysis(design, probed):
    """Every hand figure, with ngspice's beside it where the probe gives one."""
    result = {"reference": {ratio: reference_delta_vbe(ratio) for ratio in (2, 10, 50)},
              "voltage_ratio": voltage_ratio(5)}
    nominal = least_tc_ratio(design)
    stated = least_tc_ratio(design, stated_tc=True)
    unit = string_unit(design, "nom")
    ladder_mid = ladder_resistance(design, MIDSCALE, "nom", 27, probed["tt"]["devices"][27]["switch_ron"])
    target = nominal["ratio"] - ladder_mid / unit
    result["exponent"] = {"nominal": current_exponent(design), "stated": current_exponent(design, stated_tc=True)}
    result["moves"] = split_moves(design)
    result.update(least_tc=nominal, least_tc_stated=stated, unit_ohms=unit, ladder_mid_ohms=ladder_mid,
                  split=split(target), fixed_target_units=target,
                  fixed_units=r2_fixed(design, "nom") / unit)
    result["r2_ratio"] = r2(design, "nom", 27, MIDSCALE, probed["tt"]["devices"][27]["switch_ron"]) / unit

    rows = []
    for corner in corners():
        name, res = corner["name"], corner["res"]
        for temp in (-40, 27, 125):
            device = probed[name]["devices"][temp]
            r1 = string_unit(design, res, temp)
            point = core(design, res, temp, r1, r2(design, res, temp, MIDSCALE, device["switch_ron"]),
                         collector_v=corner["vdd"] - 1.3)
            rows.append({"corner": name, "temp": temp, "hand": point, "ngspice": probed[name]["core"][temp],
                         "device": device})
    result["rows"] = rows

    trim = []
    for corner in corners():
        name, res = corner["name"], corner["res"]
        for temp in (-40, 27, 125):
            ron = probed[name]["devices"][temp]["switch_ron"]
            steps = steps_mv(design, res, temp, ron)
            trim.append({"corner": name, "temp": temp, "lsb_mv": lsb_mv(design, res, temp, ron),
                         "step_max_mv": max(abs(step) for step in steps),
                         "carry_mv": abs(steps[MIDSCALE - 1]),
                         "range_mv": sum(steps)})
    result["trim"] = trim
    hot = next(t for t in trim if t["corner"] == "tt" and t["temp"] == 125)
    tail = core(design, "nom", 125, string_unit(design, "nom", 125), r2(design, "nom", 125))["tail"]
    result["carry_sigma"] = {"ohms": carry_sigma(design), "mv": tail * carry_sigma(design) * 1e3,
                             "nominal_mv": hot["carry_mv"]}
    room = next(t for t in trim if t["corner"] == "tt" and t["temp"] == 27)
    result["half_range_mv"] = room["range_mv"] / 2
    position = design.trim.target_code
    result["margin"] = {"code": position,
                        "mv": min(position, 2 ** BITS - 1 - position) * room["range_mv"] / (2 ** BITS - 1)}

    tt = probed["tt"]["devices"]
    ron = lambda temp: _interpolate(tt, temp, "switch_ron")
    result["switch_tc"] = {code: switch_tc_ppm(design, "nom", code, ron) for code in (MIDSCALE, 23, 31)}
    gm_id = tt[27]["gm_id"]
    terms = mismatch_terms(design, gm_id, tt[27]["switch_ron"])
    slopes = resistor_slopes(design, tt[27]["switch_ron"])
    string = design.string
    _, body = unit_parts(string.unit_width, string.unit_length, "nom")
    point = core(design, "nom", 27, unit, r2(design, "nom"))
    result["spread"] = {
        "gm_id": gm_id, "mirror_sigma": mirror_sigma(design, gm_id), "sensitivity_v": sensitivity(design),
        "ptat_v": point["vref"] - point["vbe1"], "npn": npn_mismatch(),
        "r1_slope_v": slopes[0], "r2_slope_v": slopes[1],
        "r1_sigma": unit_sigma(string.unit_width, string.unit_length) / unit,
        "r1_body_sigma": body / unit * kit.resistor_mismatch() / math.sqrt(string.unit_width * string.unit_length),
        "vref_sigma_mv": terms["total"],
    }
    result["spread"].update({f"{name}_mv": terms[name] for name in MISMATCH_CLASSES})

    supply = []
    for corner in corners():
        name, res = corner["name"], corner["res"]
        for temp in (-40, 27, 125):
            r1 = string_unit(design, res, temp)
            current = core(design, res, temp, r1, r2(design, res, temp))["current"]
            # core 2 I, output stage I, two bias outputs I each, and the start-up budget
            supply.append({"corner": name, "temp": temp, "current_ua": current * 1e6,
                           "supply_ua": 5 * current * 1e6 + STARTUP_BUDGET_UA})
    result["supply"] = supply

    cold = next(c for c in corners() if c["name"] == "ss_cold")
    device = probed["ss_cold"]["devices"][-40]
    hand = core(design, cold["res"], -40, string_unit(design, cold["res"], -40), r2(design, cold["res"], -40))
    collector = cold["vdd"] - device["vsg"]
    result["headroom"] = {
        "vdd": cold["vdd"], "vsg": device["vsg"], "vdsat": device["vdsat"], "collector": collector,
        "vref": hand["vref"], "base_collector": hand["vref"] - collector,
        "bias_margin": cold["vdd"] - BIAS_LOAD_V - device["vdsat"],
        "output_margin": cold["vdd"] - hand["vref"] - device["vdsat"],
        "mirror_margin": device["vsg"] - device["vdsat"],
    }
    return result


def startup_resistance(design, res, temp_c):
    bias = design.bias
    return bias.startup_units * unit_resistance(bias.unit_width, bias.unit_length, res, temp_c)


def startup_breaches(rows, bound=STARTUP_SHIFT_BOUND_MV, temp=27):
    """Rows at temp where the start-up branch moves vref by more than bound, in mV."""
    return [f"{row['corner']} {row['temp']} C: {row['ngspice']['shift'] * 1e3:+.4g} mV"
            for row in rows if row["temp"] == temp and abs(row["ngspice"]["shift"]) * 1e3 > bound]


def block_table(design, probed, blocks):
    """The schematic's operating point beside the hand values, at every corner and probe temperature."""
    rows = []
    for corner in corners():
        name, res, vdd = corner["name"], corner["res"], corner["vdd"]
        for temp in (-40, 27, 125):
            device = probed[name]["devices"][temp]
            collector = vdd - device["vsg"]
            r1 = string_unit(design, res, temp)
            point = core(design, res, temp, r1, r2(design, res, temp, MIDSCALE, device["switch_ron"]),
                         collector_v=collector)
            drains = {"C1": vdd - collector, "C2": vdd - collector, "IBIAS_A": vdd - BIAS_LOAD_V,
                      "IBIAS_B": vdd - BIAS_LOAD_V, "VREF": vdd - point["vref"]}
            hand = {"current": point["current"], "c1": collector, "c2": collector, "vref": point["vref"],
                    "bc1": point["vref"] - collector, "bc2": point["vref"] - collector,
                    "base_ratio": point["base_ratio"]}
            hand.update({f"margin_{key}": drains[key] - device["vdsat"] for key in MIRROR_DEVICES})
            sim = blocks[name][temp]
            measured = {"current1": sim["ic1"], "current2": sim["ic2"], "c1": sim["c1"], "c2": sim["c2"],
                        "vref": sim["vref"], "bc1": sim["vref"] - sim["c1"], "bc2": sim["vref"] - sim["c2"],
                        "base_ratio": (sim["ib1"] + sim["ib2"]) / (sim["ic1"] + sim["ic2"])}
            measured.update({f"margin_{key}": sim[f"vds_{key}"] - sim[f"vdsat_{key}"] for key in MIRROR_DEVICES})
            hand["branch"] = (vdd - sim["sb"]) / startup_resistance(design, res, temp)
            measured.update({"branch": sim["ibranch"], "startup": sim["istart"], "shift": sim["dvref"], "sb": sim["sb"]})
            rows.append({"corner": name, "temp": temp, "hand": hand, "ngspice": measured})
    return rows


BLOCK_COMPARED = (("current", "current1", "Q1 current"), ("current", "current2", "Q2 current"),
                  ("c1", "c1", "c1"), ("c2", "c2", "c2"), ("vref", "vref", "vref"),
                  ("base_ratio", "base_ratio", "base-current ratio"), ("branch", "branch", "start-up branch current"))


def _interpolate(table, temp, key):
    points = sorted(table)
    for low, high in zip(points, points[1:]):
        if low <= temp <= high:
            share = (temp - low) / (high - low)
            return table[low][key] + share * (table[high][key] - table[low][key])
    raise ValueError(f"temperature {temp} is outside {points[0]} to {points[-1]}")


def percent(hand, simulated):
    return (hand - simulated) / simulated * 100.0


COMPARED = (("current", "branch current", 1e6, "uA", 3), ("delta_vbe", "delta VBE", 1e3, "mV", 2),
            ("vbe1", "VBE of Q1", 1e3, "mV", 1), ("vref", "Vref", 1e3, "mV", 1))


def disagreements(result, bound=2.0):
    found = []
    for row in result["rows"]:
        for key, label, _, _, _ in COMPARED:
            error = percent(row["hand"][key], row["ngspice"][key])
            if abs(error) > bound:
                found.append(f"{row['corner']} {row['temp']} C {label}: {error:+.2f}%")
    for row in result.get("block", []):
        for hand_key, sim_key, label in BLOCK_COMPARED:
            error = percent(row["hand"][hand_key], row["ngspice"][sim_key])
            if abs(error) > bound:
                found.append(f"schematic {row['corner']} {row['temp']} C {label}: {error:+.2f}%")
    return found


def markdown(design, result):
    npn = kit.npn()
    model = kit.resistor()
    spread = result["spread"]
    headroom = result["headroom"]
    lines = [
        "# Hand analysis of the Brokaw core",
        "",
        "Generated by `python -m refcells.brokaw.hand doc/hand_analysis.md` (`make hand`) from "
        "`refcells/brokaw/design.toml`, the kit's combined ngspice library and the corners of "
        "`signoff/brokaw.limits.toml`; do not edit it by hand. The ngspice columns come from "
        "`refcells/brokaw/probe.py`, run by the same command.",
        "",
        "Resistors are taken as ngspice applies them: the body of res_xhigh_po gets no temperature "
        "coefficient with the combined library, although the model file states "
        f"tc1 = {model['body_tc1']:.3g} {model['body_tc1_per_rs']:+.3g} x rs per K and "
        f"tc2 = {model['body_tc2']:.3g} per K2. Only the heads drift "
        f"(tc1 = {model['head_tc1']:.3g} per K). The least-TC ratio and the TC added by the trim "
        "switches depend on this, and say so.",
        "",
        "## Emitter ratio",
        "",
        "The figures of \"The Brokaw Cell\" (section \"Choosing the Emitter Ratio\"), recomputed at 27 C "
        "with an ideal emission coefficient:",
        "",
        "| emitter ratio | delta VBE | reference |",
        "|---|---|---|",
    ]
    for ratio, stated in ((2, 18), (10, 60), (50, 100)):
        lines.append(f"| {ratio}:1 | {result['reference'][ratio] * 1e3:.1f} mV | about {stated} mV |")
    lines += [
        "",
        f"A 5:1 resistor ratio gives a {result['voltage_ratio']:g}:1 voltage ratio, because twice R1's "
        "current flows in R2.",
        "",
        "## The kit's NPN",
        "",
        "The block uses an 8:1 ratio of sky130_fd_pr__npn_05v5_W1p00L1p00 units. The model values "
        "below are read from the kit's files. The saturation current, the current gain and the Early "
        "voltage scale with the resistor corner's parameters (var_is = 1/rdn^"
        f"{npn['is_power']:g}, var_bf = pw_rs^{npn['bf_power']:g}, VAF = {npn['vaf']:g} V / var_bf).",
        "",
        "| resistor corner | IS (A) | BF | VAF (V) |",
        "|---|---|---|---|",
    ]
    for res in ("nom", "high", "low"):
        device = Npn(res)
        lines.append(f"| {res} | {npn['is'] * device.var_is:.4g} | {npn['bf'] * device.var_bf:.3g} | "
                     f"{device.vaf:.1f} |")
    lines += [
        "",
        f"NF = {npn['nf']:g} (tnf1 = {npn['tnf1']:g}), XTI = {npn['xti']:g}, EG = {npn['eg']:g} eV, "
        f"TBF1 = {npn['tbf1']:g}, TBF2 = {npn['tbf2']:g}, TREF = {npn['tref']:g} C. IS follows "
        "IS exp((T/Tref - 1) EG/VT) (T/Tref)^XTI, and BF follows BF (1 + TBF1 dT + TBF2 dT^2).",
        "",
        "## R1 and R2",
        "",
    ]
    nominal, stated = result["least_tc"], result["least_tc_stated"]
    split_ = result["split"]
    lines += [
        f"R1 is one string unit ({design.string.unit_width:g} x {design.string.unit_length:g} um, "
        f"{result['unit_ohms']:.0f} ohm at tt), which sets the branch current to delta VBE / R1. "
        f"The least box TC from -40 to 125 C at tt comes at R2 = {nominal['ratio']:.3f} R1 "
        f"({nominal['tc_ppm']:.1f} ppm/C, Vref {nominal['vref_27'] * 1e3:.1f} mV at 27 C), with no "
        "temperature coefficient on the body. With the coefficient that the model file states, it "
        f"would come at R2 = {stated['ratio']:.3f} R1 ({stated['tc_ppm']:.1f} ppm/C, "
        f"Vref {stated['vref_27'] * 1e3:.1f} mV).",
        "",
        f"The ladder at mid-scale (code 16: bits 0 to 3 in the path, bit 4's switch on) is "
        f"{result['ladder_mid_ohms']:.0f} ohm, so R2's fixed part must be "
        f"{result['fixed_target_units']:.3f} units. The nearest split of whole units and at most "
        f"two parallel groups is {split_['series_units']} units in series with parallel groups of "
        f"{', '.join(str(g) for g in split_['parallel_groups']) or 'none'} "
        f"({split_['error_units']:+.4f} units). The design table has "
        f"{design.string.r2_series_units} units with groups of "
        f"{', '.join(str(g) for g in design.string.r2_parallel_groups)}, "
        f"{result['fixed_units']:.3f} units, so R2 = {result['r2_ratio']:.3f} R1 at mid-scale."
        + (" It departs from the split of least TC, because R2's fixed part also centres the trim range "
           "between the signed-off target and the stated coefficient's (Resistor temperature coefficient)."
           if (split_['series_units'], list(split_['parallel_groups']))
           != (design.string.r2_series_units, list(design.string.r2_parallel_groups)) else ""),
        "",
        "## Trim",
        "",
    ]
    ladder = design.ladder
    unit = ladder_unit(design, "nom")
    resistor_corners = {corner["name"]: corner["res"] for corner in corners()}
    worst = max(({"corner": row["corner"], "temp": row["temp"], "ron": row["device"]["switch_ron"]}
                 for row in result["rows"]), key=lambda row: row["ron"])
    switch = switch_resistances(design, worst["ron"])[0]
    worst["fraction"] = switch / segments(design, resistor_corners[worst["corner"]], worst["temp"])[0]
    lines += [
        f"The ladder unit is {ladder.unit_width:g} x {ladder.unit_length:g} um ({unit:.1f} ohm). "
        "Its five segments, least significant first, are "
        + ", ".join(f"{count} {'in parallel' if kind == 'parallel' else 'in series'}"
                    if count > 1 else "one unit"
                    for count, kind in zip(ladder.segment_units, ladder.segment_kinds))
        + f", so the LSB is {segments(design, 'nom')[0]:.1f} ohm. A set bit turns its switch on and "
        "shorts its segment, so Vref falls as the code rises. The switches are nfet_g5v0d10v5 fingers "
        f"of {ladder.switch_finger_width:g}/{ladder.switch_length:g} um, "
        + ", ".join(str(n) for n in ladder.switch_fingers)
        + " for bits 0 to 4, so each closed switch is the same fraction of its segment and the "
        "binary weights hold. A closed switch only lowers each step by that fraction, so the step "
        "bound holds at any supply. The fraction and its drift with temperature set the TC that the "
        "switches add. The bypass arrangement, with a constant number of switches in the path, was "
        "set aside because it needs complementary trim inputs, which no primitive draws.",
        "",
        f"The largest finger resistance is {worst['ron']:.1f} ohm ({worst['corner']}, {worst['temp']} C), "
        f"where each closed switch is {worst['fraction'] * 100:.2f}% of its segment. In the layout the "
        f"units stand in the order {ladder.unit_order} (the segment of each unit from the west), so every "
        "segment is centred on the row, and each switch is one generated device with a p-tap guard ring "
        "of its own, which keeps every point of its fingers within 15 um of a tap (LU.2).",
        "",
        "| corner | temp (C) | switch finger (ohm) | LSB (mV) | largest step (mV) | major carry (mV) | range (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for trim in result["trim"]:
        ron = next(r["device"]["switch_ron"] for r in result["rows"]
                   if r["corner"] == trim["corner"] and r["temp"] == trim["temp"])
        lines.append(f"| {trim['corner']} | {trim['temp']} | {ron:.1f} | {trim['lsb_mv']:.3f} | "
                     f"{trim['step_max_mv']:.3f} | {trim['carry_mv']:.3f} | {trim['range_mv']:.1f} |")
    lines += [
        "",
        f"The step bound is {STEP_BOUND_MV} mV at 125 C. The TC that the closed switches add at tt, "
        "against ideal switches at the same code (no TC on the resistor bodies), is "
        + ", ".join(f"{tc:.2f} ppm/C at code {code}" for code, tc in result["switch_tc"].items())
        + f"; the bound is {SWITCH_TC_BOUND_PPM:g} ppm/C.",
        "",
        "Unit mismatch moves the major-carry step by a sigma of "
        f"{result['carry_sigma']['ohms']:.1f} ohm, {result['carry_sigma']['mv']:.2f} mV at tt and 125 C, "
        f"so one sigma takes the nominal {result['carry_sigma']['nominal_mv']:.2f} mV to "
        f"{result['carry_sigma']['nominal_mv'] + result['carry_sigma']['mv']:.2f} mV and three sigma to "
        f"{result['carry_sigma']['nominal_mv'] + 3 * result['carry_sigma']['mv']:.2f} mV, inside the "
        f"specification's {step_limit_mv():g} mV step limit, which also holds under mismatch at 125 C.",
        "",
        "## Spread",
        "",
        "Each class of devices adds its own sigma to the 27 C Vref at tt and mid-scale, and the classes "
        "add as a root sum of squares. A resistor class moves Vref by the relative sigma of the resistance "
        f"it belongs to times the slope of Vref against that resistance: {abs(spread['r2_slope_v']) * 1e3:.0f} mV "
        f"for R2, the PTAT term (Vref less VBE1, {spread['ptat_v'] * 1e3:.0f} mV), and "
        f"{abs(spread['r1_slope_v']) * 1e3:.0f} mV for R1, which also moves VBE1 through the branch current. The body "
        f"of a res_xhigh_po unit follows the kit's area law ({kit.resistor_mismatch() * 100:.2f}% um), and "
        f"both heads of a unit take one draw of {head_mismatch() * 100:.1f}% over the root of the width in um. "
        f"R1 is one unit with a sigma of {spread['r1_sigma'] * 100:.3f}%, of which the body alone gives "
        f"{spread['r1_body_sigma'] * 100:.3f}%. R2's fixed part and the ladder at mid-scale (bits 0 to 3 in "
        "the path, bit 4's switch on) are divided by the whole of R2. The closed switch adds its threshold "
        f"mismatch over an overdrive of {SWITCH_OVERDRIVE_V:g} V, which its gate at vdd exceeds, so its share "
        "is an upper bound.",
        "",
        f"The mirror devices have a threshold mismatch of {kit.mismatch(PFET) * 1e3:g} mV um over the "
        f"root of their gate area ({design.mirror.fingers} fingers of "
        f"{design.mirror.finger_width:g}/{design.mirror.length:g} um). At gm/ID = {spread['gm_id']:.2f} /V "
        f"(ngspice, tt, 27 C) the current error between the diode and c2 devices has a sigma of "
        f"{spread['mirror_sigma'] * 100:.2f}%, and an error e moves Vref by {spread['sensitivity_v']:.3f} V "
        "times e. The output stage and the bias outputs leave the core's currents alone.",
        "",
        "The NPN term comes from the core's equations with each unit's own draws of IS "
        f"({spread['npn']['is'] * 100:.3g}%), BF ({spread['npn']['bf'] * 100:.3g}%) and ISE "
        f"({spread['npn']['ise'] * 100:.3g}%), Q1's unit and Q2's {design.core.emitter_ratio} units apart. "
        "A saturation-current error moves Vref by less than a mirror error of the same size, because "
        "the collector currents stay equal.",
        "",
        "The rest of the block (the start-up branch, the compensation capacitor with its nulling "
        "resistor, and the output stage's pull-down) is taken as zero. The start-up transistor is off "
        "in normal operation, the capacitor and the nulling resistor carry no DC current, and the "
        "pull-down's mismatch moves only the output stage's current, whose effect on Vref is divided "
        "by the loop gain.",
        "",
        "| class | sigma (mV) |",
        "|---|---|",
    ]
    lines += [f"| {label} | {spread[f'{name}_mv']:.2f} |" for name, label in zip(MISMATCH_CLASSES, MISMATCH_LABELS)]
    lines += [
        f"| root sum of squares | {spread['vref_sigma_mv']:.2f} |",
        "",
        f"Three sigma is {3 * spread['vref_sigma_mv']:.1f} mV "
        f"against half the trim range at tt and 27 C, {result['half_range_mv']:.1f} mV. The trim target "
        f"lies at code {result['margin']['code']:.2f} of the design table, {result['margin']['mv']:.1f} mV "
        "inside the nearer end of the range at the same LSB, so the range "
        + ("holds" if result["margin"]["mv"] >= 3 * spread["vref_sigma_mv"] else "falls short of")
        + " three sigma on each side of the target.",
        "",
        "## Resistor temperature coefficient",
        "",
        f"The branch current is delta VBE / R1. With the body of R1 flat, as ngspice takes it, the current "
        f"at tt goes as T^{result['exponent']['nominal']:.3f} between -40 and 125 C, close to PTAT. With the "
        f"coefficient that the model file states, R1 falls from {string_unit(design, 'nom', -40, True) / 1e3:.2f} "
        f"to {string_unit(design, 'nom', 125, True) / 1e3:.2f} kohm over the same range and the current goes as "
        f"T^{result['exponent']['stated']:.3f}. The drop across R2 then rises faster than PTAT, so less of it "
        f"is needed against VBE1: the least-TC target moves from {nominal['vref_27'] * 1e3:.1f} to "
        f"{stated['vref_27'] * 1e3:.1f} mV at 27 C, {(nominal['vref_27'] - stated['vref_27']) * 1e3:.1f} mV "
        "down. The sign-off judges the kit as ngspice applies it, so the signed-off trim target stays the "
        "one without the coefficient.",
        "",
        f"The signed-off target of the design table ({design.trim.target_v * 1e3:.1f} mV) lies "
        f"{(design.trim.vref_27_v[0] - design.trim.target_v) * 1e3:.1f} mV below the top of the 27 C range "
        f"(code 0) and {(design.trim.target_v - design.trim.vref_27_v[-1]) * 1e3:.1f} mV above its bottom "
        f"(code 31). The stated coefficient's target of the design table ({design.trim.stated_target_v * 1e3:.1f} mV, "
        f"from the trim deck on the coefficient copy of the kit) lies "
        f"{(design.trim.stated_target_v - design.trim.vref_27_v[-1]) * 1e3:.1f} mV above the bottom. Each of the two rooms must hold "
        f"three sigma of the spread, {3 * spread['vref_sigma_mv']:.1f} mV by the hand's sigma, with the "
        "samples' mean offset, and a move of the range gives one target the room that it takes from the other. "
        "R2's fixed part moves only "
        "in splits of whole units; those with the design's series units and two parallel groups that lower "
        "R2 move the range at tt and 27 C by:",
        "",
        "| parallel groups | move (mV) |",
        "|---|---|",
    ]
    lines += [f"| {', '.join(map(str, groups))} | {move * 1e3:+.2f} |" for groups, move in result["moves"][:4]]
    carry = result["carry_sigma"]
    lines += [
        "",
        f"A wider LSB widens the range on both sides. The hand's three-sigma major carry at tt and 125 C is "
        f"{carry['nominal_mv'] + 3 * carry['mv']:.2f} mV, so the LSB may grow by at most "
        f"{(step_limit_mv() / (carry['nominal_mv'] + 3 * carry['mv']) - 1) * 100:.1f}% before it reaches the "
        f"specification's {step_limit_mv():g} mV step limit.",
        "",
        "## Schematic operating point",
        "",
        "The block's schematic (`xschem/brokaw.sch`, netlisted by `make views`) at mid-scale, with the "
        f"bias outputs held at {BIAS_LOAD_V:g} V, from `refcells/brokaw/probe.py`. Each cell gives the "
        "hand value, then ngspice's. The hand puts both collectors one VSG of the mirror below vdd, "
        "with VSG from the device probe at the hand's branch current. Base-collector bias is vref "
        "less the collector, so a negative value is reverse bias. The margin of a PMOS is its "
        "source-drain voltage over its saturation voltage, for one finger of each device.",
        "",
        "| corner | temp (C) | Q1 / Q2 current (uA) | c1 (V) | c2 (V) | vref (V) | Q1 / Q2 base-collector (mV) | base-current ratio |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in result["block"]:
        hand, sim = row["hand"], row["ngspice"]
        lines.append(
            f"| {row['corner']} | {row['temp']} | {hand['current'] * 1e6:.3f} / {sim['current1'] * 1e6:.3f}, "
            f"{sim['current2'] * 1e6:.3f} | {hand['c1']:.3f} / {sim['c1']:.3f} | {hand['c2']:.3f} / "
            f"{sim['c2']:.3f} | {hand['vref']:.4f} / {sim['vref']:.4f} | {hand['bc1'] * 1e3:.0f} / "
            f"{sim['bc1'] * 1e3:.0f}, {sim['bc2'] * 1e3:.0f} | {hand['base_ratio'] * 100:.2f}% / "
            f"{sim['base_ratio'] * 100:.2f}% |")
    lines += [
        "",
        "| corner | temp (C) | " + " | ".join(f"{key} margin (V)" for key in MIRROR_DEVICES) + " |",
        "|---|---|" + "---|" * len(MIRROR_DEVICES),
    ]
    for row in result["block"]:
        hand, sim = row["hand"], row["ngspice"]
        lines.append(f"| {row['corner']} | {row['temp']} | " + " | ".join(
            f"{hand[f'margin_{key}']:.3f} / {sim[f'margin_{key}']:.3f}" for key in MIRROR_DEVICES) + " |")
    worst = min(min(row["ngspice"][f"margin_{key}"] for key in MIRROR_DEVICES) for row in result["block"])
    forward = max(max(row["ngspice"]["bc1"], row["ngspice"]["bc2"]) for row in result["block"])
    block_found = [line for line in disagreements({"rows": [], "block": result["block"]})]
    lines += [
        "",
        f"The smallest PMOS margin in ngspice is {worst:.3f} V (budget at least {PMOS_MARGIN_BOUND_V:g} V), "
        f"and the largest base-collector bias is {forward * 1e3:.0f} mV (budget at most "
        f"{BASE_COLLECTOR_BOUND_V * 1e3:.0f} mV of forward bias). "
        + ("Hand and ngspice agree within 2% on the currents, node voltages and base-current ratio."
           if not block_found else
           "Hand and ngspice differ by more than 2% on: " + "; ".join(block_found) + "."),
        "",
        "## Start-up branch",
        "",
        "The start-up resistor feeds two diode-connected units stacked from sb to vss, and the start-up "
        "transistor (two units) has its base on sb and its emitter on vref. Once the core runs, sb sits "
        "below vref plus one VBE, so the transistor is off. The table gives the branch current through "
        "the resistor (hand value from the resistor's drop, then ngspice's), the start-up transistor's "
        "emitter current into vref, and how far vref moves when that emitter is cut from vref in a "
        "second copy of the block in the same deck. The transistor's current sits at the floor set by "
        "ngspice's gmin across its junctions, and is negative where sb falls below vref.",
        "",
        "| corner | temp (C) | sb (V) | branch current (uA) | start-up transistor (pA) | vref shift (nV) |",
        "|---|---|---|---|---|---|",
    ]
    for row in result["block"]:
        hand, sim = row["hand"], row["ngspice"]
        lines.append(f"| {row['corner']} | {row['temp']} | {sim['sb']:.3f} | {hand['branch'] * 1e6:.3f} / "
                     f"{sim['branch'] * 1e6:.3f} | {sim['startup'] * 1e12:.2f} | {sim['shift'] * 1e9:.2f} |")
    shift = max(abs(row["ngspice"]["shift"]) for row in result["block"] if row["temp"] == 27)
    breached = startup_breaches(result["block"])
    lines += [
        "",
        f"At 27 C the branch moves vref by at most {shift * 1e9:.2f} nV (bound {STARTUP_SHIFT_BOUND_MV:g} mV)"
        + (". " if not breached else ", and the bound is broken at " + "; ".join(breached) + ". ")
        + "The start-up transient is the startup bench's.",
        "",
        "## Supply current",
        "",
        "Five branch currents (the core's two, the output stage and the two bias outputs) and the "
        f"start-up budget of {STARTUP_BUDGET_UA:g} uA, at mid-scale.",
        "",
        "| corner | -40 C (uA) | 27 C (uA) | 125 C (uA) |",
        "|---|---|---|---|",
    ]
    for corner in corners():
        values = {s["temp"]: s["supply_ua"] for s in result["supply"] if s["corner"] == corner["name"]}
        lines.append(f"| {corner['name']} | {values[-40]:.1f} | {values[27]:.1f} | {values[125]:.1f} |")
    lines += [
        "",
        "## Headroom at ss_cold, 2.7 V",
        "",
        "| quantity | value | bound |",
        "|---|---|---|",
        f"| VSG of a mirror device (ngspice) | {headroom['vsg'] * 1e3:.0f} mV | |",
        f"| collectors c1, c2 | {headroom['collector'] * 1e3:.0f} mV | |",
        f"| Vref | {headroom['vref'] * 1e3:.0f} mV | |",
        f"| base-collector bias of Q1 and Q2, forward positive | {headroom['base_collector'] * 1e3:.0f} mV | "
        f"at most {BASE_COLLECTOR_BOUND_V * 1e3:.0f} mV |",
        f"| bias output into 1.0 V, margin over VDSAT | {headroom['bias_margin'] * 1e3:.0f} mV | "
        f"at least {PMOS_MARGIN_BOUND_V * 1e3:.0f} mV |",
        f"| output stage, margin over VDSAT | {headroom['output_margin'] * 1e3:.0f} mV | "
        f"at least {PMOS_MARGIN_BOUND_V * 1e3:.0f} mV |",
        f"| diode and c2 devices, margin over VDSAT | {headroom['mirror_margin'] * 1e3:.0f} mV | "
        f"at least {PMOS_MARGIN_BOUND_V * 1e3:.0f} mV |",
        "",
        "## Operating points",
        "",
        "The core (Q1, Q2, R1 and R2 from the design table with the kit's devices, collectors held "
        "1.3 V below the corner's supply, the trim at mid-scale) at each corner's own resistor "
        "setting. The hand value is beside ngspice's, with their difference.",
        "",
        "| corner | temp (C) | " + " | ".join(f"{label} hand / ngspice" for _, label, _, _, _ in COMPARED)
        + " | base current / branch current |",
        "|---|---|" + "---|" * (len(COMPARED) + 1),
    ]
    for row in result["rows"]:
        cells = []
        for key, _, scale, unit_name, digits in COMPARED:
            hand_value, simulated = row["hand"][key] * scale, row["ngspice"][key] * scale
            cells.append(f"{hand_value:.{digits}f} / {simulated:.{digits}f} {unit_name} "
                         f"({percent(hand_value, simulated):+.2f}%)")
        lines.append(f"| {row['corner']} | {row['temp']} | " + " | ".join(cells)
                     + f" | {row['hand']['base_ratio'] * 100:.1f}% |")
    lines += [
        "",
        "The bias around the core follows from the mirror device's VSG at each hand branch current, "
        "from a one-device ngspice run (8 fingers, the corner's supply). The schematic's own values "
        "join this table when the schematic is drawn.",
        "",
        "| corner | temp (C) | VSG (mV) | c1, c2 (mV) | base-collector bias, forward positive (mV) | "
        "bias output into 1.0 V, margin (mV) | output stage, margin (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in result["rows"]:
        corner = next(c for c in corners() if c["name"] == row["corner"])
        device = row["device"]
        collector = corner["vdd"] - device["vsg"]
        lines.append(f"| {row['corner']} | {row['temp']} | {device['vsg'] * 1e3:.0f} | {collector * 1e3:.0f} | "
                     f"{(row['hand']['vref'] - collector) * 1e3:.0f} | "
                     f"{(corner['vdd'] - 1.0 - device['vdsat']) * 1e3:.0f} | "
                     f"{(corner['vdd'] - row['hand']['vref'] - device['vdsat']) * 1e3:.0f} |")
    found = disagreements(result)
    lines += ["", "Figures that differ from ngspice by more than 2%: "
              + ("; ".join(found) if found else "none") + ".", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the hand analysis with ngspice's values beside it.")
    parser.add_argument("output", type=Path)
    parser.add_argument("--runs", type=Path, help="folder for the ngspice runs (default: a temporary one)")
    parser.add_argument("--netlists", type=Path, default=Path("build/netlist"),
                        help="folder of the netlisted schematic and cells (make views)")
    args = parser.parse_args()
    from refcells.brokaw import probe

    design = design_table.load()
    probed = probe.probe(design, corners(), currents(design), folder=args.runs)
    blocks = probe.probe_blocks(design, corners(), args.netlists, folder=args.runs)
    result = analysis(design, probed)
    result["block"] = block_table(design, probed, blocks)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(markdown(design, result))
    found = disagreements(result)
    for line in found:
        print(f"hand and ngspice differ by more than 2%: {line}")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
