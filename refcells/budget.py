"""The mismatch budget of the 27 C reading by device class, from the values.csv of one signoff sim run."""

import argparse
import math
import re
import statistics
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from refcells import kit, mc
from refcells.brokaw import design as design_table
from refcells.brokaw import budget as bench
from refcells.brokaw import hand, probe

LIMITS = mc.ROOT / "signoff" / "budget.toml"
ROW = "mismatch_budget"
SAMPLES = 40
CLASSES = hand.MISMATCH_CLASSES + ("all",)
FACTOR = 1.5
CORNER = "tt"
DEVICES = dict(bench.MEMBERS, all="every device")
LABELS = dict(zip(hand.MISMATCH_CLASSES, hand.MISMATCH_LABELS), all="all")
NETLISTS = {"layout": "the extracted block", "schematic": "the schematic"}


class BudgetError(ValueError):
    pass


@dataclass
class Term:
    name: str
    mean: float
    sigma_mv: float
    hand_mv: float

    @property
    def ratio(self):
        return self.sigma_mv / self.hand_mv if self.hand_mv > 0 else math.inf

    @property
    def within(self):
        if self.hand_mv == 0 and self.sigma_mv == 0:
            return True
        return 1 / FACTOR <= self.ratio <= FACTOR


def read_run(folder, limits_path=LIMITS, count=SAMPLES):
    """({class: [vref in V]}, netlist) of a run, every class with each of its count samples once."""
    path = Path(folder) / mc.VALUES
    if count < 2:
        raise BudgetError(f"a sigma needs at least 2 samples, not {count}")
    try:
        limits = mc.read_limits(limits_path)
        lines = mc.read_values(path, limits, limits_path)
        fields = mc.csv_lines(path)
    except mc.SampleError as error:
        raise BudgetError(str(error)) from None

    found, netlists = {}, set()
    for number, row, where, value, unit in lines:
        place = f"{path}, line {number}"
        if row != ROW:
            raise BudgetError(f"{place}: row {row} is not the budget's row {ROW}")
        if unit != "V":
            raise BudgetError(f"{place}: the value is in {unit!r}, not V")
        match = re.fullmatch(r"(\S+) mmclass=(\S+) sample (\d+)", where)
        if not match:
            raise BudgetError(f"{place}: '{where}' names no class and sample")
        corner, name, sample = match[1], match[2], int(match[3])
        if corner != CORNER:
            raise BudgetError(f"{place}: corner {corner}, where the budget is read at {CORNER}")
        if name not in CLASSES:
            raise BudgetError(f"{place}: unknown class {name}")
        samples = found.setdefault(name, {})
        if sample in samples:
            raise BudgetError(f"{place}: class {name} gives sample {sample} twice")
        samples[sample] = value
        netlists.add(fields[number - 1][4])

    missing = [name for name in CLASSES if name not in found]
    if missing:
        raise BudgetError(f"{path}: no samples of class {', '.join(missing)}; a failed run leaves its lines out")
    for name in CLASSES:
        if len(found[name]) != count:
            raise BudgetError(f"{path}: class {name} has {len(found[name])} samples where {count} were asked for")
    if len(netlists) != 1 or not netlists <= NETLISTS.keys():
        raise BudgetError(f"{path}: netlist column holds {', '.join(sorted(netlists))}, "
                          f"where one of {', '.join(NETLISTS)} is expected")
    return {name: list(found[name].values()) for name in CLASSES}, netlists.pop()


def measure(values):
    """{class: (mean vref in V, sample sigma in mV)}."""
    return {name: (statistics.fmean(found), statistics.stdev(found) * 1e3) for name, found in values.items()}


def root_sum(measured):
    return math.sqrt(sum(measured[name][1] ** 2 for name in hand.MISMATCH_CLASSES))


def dominant(measured):
    # max keeps the first of equal sigmas, so a tie goes to the earlier class
    return max(hand.MISMATCH_CLASSES, key=lambda name: measured[name][1])


def check_total(measured):
    """The all-on sigma over the classes' root sum; a ratio outside FACTOR refuses the run."""
    total, rss = measured["all"][1], root_sum(measured)
    ratio = total / rss if rss > 0 else math.inf
    if not 1 / FACTOR <= ratio <= FACTOR:
        raise BudgetError(f"the sigma with every class on is {total:.3f} mV against a root sum of {rss:.3f} mV "
                          f"for the six classes (ratio {ratio:.3f}), outside 1/{FACTOR:g} to {FACTOR:g}, so the "
                          "classes miss devices or count some twice")
    return ratio


def terms(measured, hand_mv):
    """A Term of every class in the order of CLASSES; the hand's total stands beside all."""
    hand_mv = dict(hand_mv, all=hand_mv["total"])
    return [Term(name, *measured[name], hand_mv[name]) for name in CLASSES]


def misses(found):
    """(class, reason) of every class whose measured sigma lies outside FACTOR of the hand's."""
    listed = []
    for term in found:
        if term.within:
            continue
        basis = hand.MISMATCH_BASIS.get(term.name, "the root sum of squares of the six class terms")
        if term.hand_mv > 0:
            listed.append((term.name, f"measured {term.ratio:.2f} times the hand term ({term.sigma_mv:.3f} "
                                      f"against {term.hand_mv:.3f} mV), which is {basis}"))
        else:
            listed.append((term.name, f"measured {term.sigma_mv:.3f} mV against a hand term of {basis}"))
    return listed


def markdown(measured, found, netlist, commit, command, count=SAMPLES):
    corner = next(corner for corner in hand.corners() if corner["name"] == CORNER)
    lead = dominant(measured)
    lines = [
        "# Mismatch budget",
        "",
        f"The 27 C reading of the reference (vref at mid-scale code {hand.MIDSCALE}) is simulated on "
        f"{NETLISTS[netlist]} at {CORNER} ({corner['vdd']:g} V, {corner['temp']:g} C) for {count} mismatch "
        "samples with only one class of devices drawing its mismatch, and once more with every class on. "
        "The classes are switched by a copy of the kit written by `python -m refcells.mismatchcopy`, in "
        "which every device takes a mismatch_on parameter. The budget bench sets it to 0 on the devices "
        "outside the class. Each class's sigma is compared with the term that the hand analysis "
        f"(`refcells/brokaw/hand.py`) gives for it, and a ratio outside 1/{FACTOR:g} to {FACTOR:g} is "
        "listed as a miss.",
        "",
        f"Generated by `{command}` on commit {commit}, with `python -m refcells.budget` reading only the "
        "values.csv of its `signoff sim` run; do not edit it by hand.",
        "",
        "| class | devices | mean vref (V) | sigma (mV) | hand sigma (mV) | measured / hand | "
        f"within a factor of {FACTOR:g} |",
        "|---|---|---|---|---|---|---|",
    ]
    for term in found:
        ratio = f"{term.ratio:.2f}" if math.isfinite(term.ratio) else "none"
        lines.append(f"| {LABELS[term.name]} | {DEVICES[term.name]} | {term.mean:.5f} | {term.sigma_mv:.3f} | "
                     f"{term.hand_mv:.3f} | {ratio} | {'yes' if term.within else 'miss'} |")
    lines += [
        "",
        f"The root sum of squares of the six class sigmas is {root_sum(measured):.3f} mV, and the sigma with "
        f"every class on is {measured['all'][1]:.3f} mV ({check_total(measured):.3f} times the root sum). "
        f"The dominant class is {LABELS[lead]}, with {measured[lead][1]:.3f} mV.",
        "",
        "## Misses",
        "",
    ]
    listed = misses(found)
    lines += [f"- {LABELS[name]}: {reason}." for name, reason in listed] if listed else ["None."]
    return "\n".join(lines) + "\n"


def hand_terms():
    """The hand's class terms, with the mirror's gm/ID and the switch resistance from ngspice at tt."""
    design = design_table.load()
    corner = next(corner for corner in hand.corners() if corner["name"] == CORNER)
    with tempfile.TemporaryDirectory() as folder:
        devices = probe.probe_corner(design, corner, hand.currents(design)[CORNER], folder)["devices"][27]
    return hand.mismatch_terms(design, devices["gm_id"], devices["switch_ron"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m refcells.budget", description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="signoff sim folder of the budget bench")
    parser.add_argument("output", type=Path, help="Markdown file")
    parser.add_argument("--commit", required=True, help="commit of the sources that the run simulated")
    parser.add_argument("--command", required=True, help="command that made the run")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="sample count of every class")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="configuration with the budget's [[spec]] row")
    args = parser.parse_args(argv)
    try:
        values, netlist = read_run(args.run, args.limits, args.samples)
        measured = measure(values)
        check_total(measured)
        found = terms(measured, hand_terms())
    except (BudgetError, probe.ProbeError, kit.KitError, design_table.DesignError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(markdown(measured, found, netlist, args.commit, args.command, args.samples))
    print(f"wrote {args.output}")
    for name, reason in misses(found):
        print(f"miss: {name}: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
