"""One-point trim of the Brokaw reference, as a tester runs it and as the trim bench's post script."""

import argparse
import math
import numbers
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from refcells.brokaw import design, waveform

CODES = 32
MIDSCALE = 16
TABLE = "trim.txt"
COLUMNS = ["point", "code", "temp", "vref", "state", "supply"]
SPAN_C = 165.0
READING_C = 27.0
ENDS_C = (-40.0, 125.0)
# the deck's own tolerance for a point off the line of its neighbours
TOLERANCE_V = 0.003
# two predictions closer than this to the target are a tie
TIE_V = 1e-9
FAILING = {"tc_ppm": 9999.0, "error_mv": 9999.0, "margin_mv": -9999.0, "bow_pct": 9999.0,
           "least_code": -1, "least_tc_ppm": 9999.0, "least_vref_v": 0.0,
           "stated_code": -1, "stated_tc_ppm": 9999.0, "stated_margin_mv": -9999.0}


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Trim:
    code: int
    wanted: int
    expected_v: float
    error_mv: float

    @property
    def clamped(self):
        return self.code != self.wanted


def constants(path=None):
    """Target and nominal 27 C table of the typical part, from the design table."""
    table = design.load(path) if path else design.load()
    return table.trim.target_v, list(table.trim.vref_27_v)


def tester(reading, supply, path=None):
    """The tester's trim: the signed-off target moved by the silicon offset of the design table."""
    table = design.load(path) if path else design.load()
    offset_mv = table.trim.silicon_offset_mv
    return pick(reading, supply, table.trim.target_v + offset_mv / 1000, list(table.trim.vref_27_v)), offset_mv


def number(value, what):
    if value is None:
        raise TrimError(f"{what} is missing")
    if isinstance(value, str):
        try:
            value = float(value.strip())
        except ValueError:
            raise TrimError(f"{what} {value!r} is not a number") from None
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{what} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{what} is {value}, not a finite number")
    return value


def checked_table(table):
    if table is None or len(table) != CODES:
        raise TrimError(f"the code table needs {CODES} values, one a code")
    values = [number(value, f"table value of code {code}") for code, value in enumerate(table)]
    if any(after >= before for before, after in zip(values, values[1:])):
        raise TrimError("the code table must fall with the code")
    return values


def nominal(table, code):
    """27 C vref of a code, the end steps carried on past codes 0 and 31."""
    if code < 0:
        return table[0] + code * (table[1] - table[0])
    if code >= CODES:
        return table[-1] + (code - CODES + 1) * (table[-1] - table[-2])
    return table[code]


def pick(reading, supply, target=None, table=None):
    """Code for one 27 C reading at mid-scale, and the error expected after trim.

    The table gives each code's offset from mid-scale, so the part is predicted
    at reading + table[code] - table[16]. The nearest prediction to the target
    wins, a tie goes to the lower code (the higher vref), and a code past 0 or
    31 is clamped with its error reported.
    """
    if target is None or table is None:
        default_target, default_table = constants()
        target = default_target if target is None else target
        table = default_table if table is None else table
    supply = number(supply, "the supply")
    if supply <= 0:
        raise TrimError(f"the supply {supply:g} V is not positive")
    reading = number(reading, "the reading")
    if not 0 < reading < supply:
        raise TrimError(f"the reading {reading:g} V is outside 0 V to the supply ({supply:g} V)")
    target = number(target, "the target")
    table = checked_table(table)

    def distance(code):
        return abs(reading + nominal(table, code) - table[MIDSCALE] - target)

    # the unclamped code, walking from mid-scale while a neighbour is nearer
    wanted = MIDSCALE
    while distance(wanted + 1) < distance(wanted) - TIE_V:
        wanted += 1
    while distance(wanted - 1) <= distance(wanted) + TIE_V:
        wanted -= 1
    code = min(max(wanted, 0), CODES - 1)
    expected = reading + table[code] - table[MIDSCALE]
    return Trim(code, wanted, expected, (expected - target) * 1000)


def margin_mv(values, target):
    """How far inside the range of the codes the target lies, negative outside it."""
    return min(max(values) - target, target - min(values)) * 1000


def box(curve, temps):
    """Box TC in ppm/C and bow in % of one code's curve, against its 27 C value."""
    middle = curve[temps.index(READING_C)]
    spread = max(curve) - min(curve)
    return spread / (middle * SPAN_C) * 1e6, spread / middle * 100


@dataclass
class Sweep:
    temps: list
    vref: dict
    state: dict
    supply: float

    def curve(self, code):
        return [self.vref[code, temp] for temp in self.temps]

    def at(self, temp):
        return [self.vref[code, temp] for code in range(CODES)]


def read(path):
    """The deck's table: every code at every temperature of one grid, and one supply."""
    columns = waveform.read(path, COLUMNS)
    rows = list(zip(*(columns[name] for name in COLUMNS[1:])))
    codes = sorted({code for code, *_ in rows})
    if codes != [float(code) for code in range(CODES)]:
        raise TrimError(f"{path}: codes {codes[:3]}... where 0 to {CODES - 1} are expected")
    temps = [temp for code, temp, *_ in rows if code == 0]
    if READING_C not in temps or min(temps) != ENDS_C[0] or max(temps) != ENDS_C[1]:
        raise TrimError(f"{path}: temperatures {temps} do not run from -40 to 125 C through 27 C")
    if any(after <= before for before, after in zip(temps, temps[1:])):
        raise TrimError(f"{path}: temperatures {temps} do not rise")
    if len(rows) != CODES * len(temps):
        raise TrimError(f"{path}: {len(rows)} rows where {CODES} codes at {len(temps)} temperatures are expected")
    vref, state, supplies = {}, {}, set()
    for index, (code, temp, value, kind, supply) in enumerate(rows):
        if (code, temp) != (float(index // len(temps)), temps[index % len(temps)]):
            raise TrimError(f"{path}: row {index + 1} is code {code:g} at {temp:g} C, out of order")
        if kind not in (0.0, 1.0, 2.0, 3.0):
            raise TrimError(f"{path}: row {index + 1} has state {kind:g}, expected 0 to 3")
        vref[int(code), temp] = value
        state[int(code), temp] = int(kind)
        supplies.add(supply)
    if len(supplies) != 1 or supplies.pop() <= 0:
        raise TrimError(f"{path}: the supply column is not one positive value")
    return Sweep(temps, vref, state, supply)


def line(points, values, where):
    """Value at where on the line through two (position, value) points."""
    (first, second), (low, high) = points, values
    return low + (high - low) * (where - first) / (second - first)


def suspects(sweep):
    """Points that stayed false in the deck or fail its checks here: (code, temp, vref, reason).

    A point must lie inside 0 V to the supply and within the tolerance of the line through
    its two neighbours in temperature and in code, or through the two nearest at an end.
    A point that two methods agreed on in the deck (state 3) is kept off the line.
    """
    found = []
    temps = sweep.temps
    usable = {point for point, kind in sweep.state.items() if kind != 2}

    def predicted(pairs, where):
        if all(point in usable for _, point in pairs):
            positions = [position for position, _ in pairs]
            return line(positions, [sweep.vref[point] for _, point in pairs], where)
        return None

    for (code, temp), value in sorted(sweep.vref.items()):
        kind = sweep.state[code, temp]
        if kind == 2:
            found.append((code, temp, value, "stayed false in the deck after four methods"))
            continue
        if not 0 < value < sweep.supply:
            found.append((code, temp, value, f"outside 0 V to the supply ({sweep.supply:g} V)"))
            continue
        if kind == 3:
            continue
        index = temps.index(temp)
        places = [index - 1, index + 1] if 0 < index < len(temps) - 1 else \
            ([1, 2] if index == 0 else [index - 1, index - 2])
        codes = [code - 1, code + 1] if 0 < code < CODES - 1 else ([1, 2] if code == 0 else [code - 1, code - 2])
        lines = [predicted([(temps[place], (code, temps[place])) for place in places], temp),
                 predicted([(other, (other, temp)) for other in codes], code)]
        deviation = max((abs(value - guess) for guess in lines if guess is not None), default=0.0)
        if deviation > TOLERANCE_V:
            found.append((code, temp, value, f"{deviation * 1000:.1f} mV off the line of its neighbours"))
    return found


def least(sweep):
    """Whole code of least box TC, that TC and the code's 27 C vref; the lower code wins a tie."""
    best = None
    for code in range(CODES):
        tc_ppm, _ = box(sweep.curve(code), sweep.temps)
        if best is None or tc_ppm < best[1]:
            best = (code, tc_ppm)
    code, tc_ppm = best
    return code, tc_ppm, sweep.vref[code, READING_C]


def figures(sweep, target, table, stated):
    """What the bench prints: the routine's code and that code's curve over temperature.

    The stated_* figures trim the same reading to the target that the resistor's stated
    temperature coefficient gives, and the least_* figures give the part's own best code.
    """
    values_27 = sweep.at(READING_C)
    reading = sweep.vref[MIDSCALE, READING_C]
    trim = pick(reading, sweep.supply, target, table)
    tc_ppm, bow_pct = box(sweep.curve(trim.code), sweep.temps)
    stated_trim = pick(reading, sweep.supply, stated, table)
    stated_tc, _ = box(sweep.curve(stated_trim.code), sweep.temps)
    least_code, least_tc, least_vref = least(sweep)
    return {"code": trim.code, "clamped": int(trim.clamped), "reading_v": reading,
            "expected_error_mv": trim.error_mv, "error_mv": (values_27[trim.code] - target) * 1000,
            "tc_ppm": tc_ppm, "margin_mv": margin_mv(values_27, target), "bow_pct": bow_pct,
            "least_code": least_code, "least_tc_ppm": least_tc, "least_vref_v": least_vref,
            "stated_code": stated_trim.code, "stated_tc_ppm": stated_tc,
            "stated_margin_mv": margin_mv(values_27, stated)}


def report(folder, path=None, target=None, table=None, stated=None):
    """Lines the post script prints. A false point gives failing figures and its reason.

    path is the design table, of which only the target, the nominal table and the stated
    target are read; target, table and stated, where given, stand in for them.
    """
    section = (design.load(path) if path else design.load()).trim
    target = section.target_v if target is None else target
    table = list(section.vref_27_v) if table is None else table
    stated = section.stated_target_v if stated is None else stated
    sweep = read(Path(folder) / TABLE)
    counts = {"solved_again": sum(kind in (1, 3) for kind in sweep.state.values()),
              "confirmed": sum(kind == 3 for kind in sweep.state.values()),
              "false_points": sum(kind == 2 for kind in sweep.state.values())}
    false = suspects(sweep)
    lines = []
    if false:
        counts["false_points"] = len(false)
        for code, temp, value, reason in false:
            lines.append(f"trim: code {code} at {temp:g} C reads {value:.6g} V, {reason}")
        lines.append("trim: a false point stands in the table, so every figure is set to fail its row")
        results = dict(FAILING)
    else:
        results = figures(sweep, target, table, stated)
    results.update(counts)
    for name, value in results.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m refcells.trim",
                                     description="Trim code from one 27 C reading at mid-scale, with the "
                                                 "design table's silicon offset; with no reading, the trim "
                                                 "bench's post script on $SIGNOFF_DIR.")
    parser.add_argument("reading", nargs="?", help="vref at 27 C and code 16, in V")
    parser.add_argument("supply", nargs="?", help="supply of the reading, in V")
    args = parser.parse_args(argv)
    try:
        if args.reading is not None:
            trim, offset_mv = tester(args.reading, args.supply)
            print(f"code = {trim.code}")
            print(f"expected_error_mv = {trim.error_mv:.4f}")
            if offset_mv:
                print(f"trim: the target is moved by the silicon offset of {offset_mv:+.1f} mV")
            if trim.clamped:
                print(f"trim: the reading asks for code {trim.wanted}, clamped to {trim.code}")
            return 0
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("trim: SIGNOFF_DIR is not set and no reading was given", file=sys.stderr)
            return 1
        print("\n".join(report(folder)))
        return 0
    except (TrimError, waveform.WaveformError, design.DesignError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
