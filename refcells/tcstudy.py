"""Tables of the resistor-coefficient study, from the values.csv of two signoff sim runs.

    python -m refcells.tcstudy ZERO_RUN COEFFICIENT_RUN doc/tc_study.md --commit C --command "make tc-study"

Each run is `signoff sim signoff/brokaw.toml trim tempsweep trimsweep psrr` with PDK_ROOT at one
copy of the kit that python -m refcells.kitcopy writes: the zero copy, whose res_xhigh_po body
is a plain resistor with both coefficients multiplied by zero, and the coefficient copy, whose
body carries the stated tc1 and tc2. Only the runs' spec/values.csv are read. The Markdown table
and a CSV of the same figures beside it are written.
"""

import argparse
import csv
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from refcells import mc

COPIES = ("zero", "coefficient")
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold")
TEMPERATURES = (("m40", "-40 C"), ("27", "27 C"), ("125", "125 C"))
CURRENTS = (("supply_current", "supply current"), ("ibias_a", "ibias_a"), ("ibias_b", "ibias_b"))
SAMPLED = ("tc_trimmed_mc", "tc_stated_target_mc", "trim_range_mc", "trim_range_stated_mc", "trim_step_mc",
           "trim_reading_mc", "vref_untrimmed_low_mc", "vref_untrimmed_high_mc")
VALUES = Path("spec") / "values.csv"


class StudyError(ValueError):
    pass


@dataclass
class Run:
    name: str
    folder: Path
    rows: dict

    def values(self, row):
        """(where, value) of a row, in the order of the file."""
        if row not in self.rows:
            raise StudyError(f"{self.folder / VALUES}: no row {row}; a run that fails leaves its row out")
        return self.rows[row]

    def at(self, row, where):
        found = [value for place, value in self.values(row) if place == where]
        if len(found) != 1:
            raise StudyError(f"{self.folder / VALUES}: row {row} has {len(found)} values at {where!r}, "
                             f"where one is expected")
        return found[0]

    def samples(self, row):
        """{sample number: value} of a mismatch row at tt."""
        found = {}
        for where, value in self.values(row):
            match = re.fullmatch(r"tt(?: [\w.=-]+)* sample (\d+)", where)
            if not match:
                raise StudyError(f"{self.folder / VALUES}: row {row} at {where!r} is no sample at tt")
            if int(match[1]) in found:
                raise StudyError(f"{self.folder / VALUES}: row {row} gives sample {match[1]} twice")
            found[int(match[1])] = value
        return found


def read(name, folder, limits):
    folder = Path(folder)
    path = folder / VALUES
    if not path.is_file():
        raise StudyError(f"{path}: no such file; the {name} run did not finish")
    rows = {}
    try:
        for _, row, where, value, _ in mc.read_values(path, limits):
            rows.setdefault(row, []).append((where, value))
    except mc.SampleError as error:
        raise StudyError(str(error)) from None
    return Run(name, folder, rows)


def worst(limit, values):
    """(value, where) with the least margin to the limit; the first in the file wins a tie."""
    if limit.low is None and limit.high is None:
        raise StudyError(f"row {limit.name} has neither min nor max, so none of its values is the worst")
    if not values:
        raise StudyError(f"row {limit.name} has no values")
    where, value = min(values, key=lambda pair: limit.margin(pair[1]))
    return value, where


def spread(values):
    return {"least": min(values), "median": statistics.median(values), "greatest": max(values),
            "mean": statistics.fmean(values), "sigma": statistics.stdev(values) if len(values) > 1 else 0.0}


def figures(runs, limits):
    """Every figure of the study as {(name, copy): value}, and the words for the worst of each row."""
    found = {}
    for copy, run in runs.items():
        for corner in CORNERS:
            for row in ("tc_trimmed", "tc_stated_target", "tc_least", "tc_least_code", "tc_least_vref"):
                found[f"{row}.{corner}", copy] = run.at(row, corner)
        for row in SAMPLED:
            values = list(run.samples(row).values())
            for key, value in spread(values).items():
                found[f"{row}.{key}", copy] = value
            found[f"{row}.count", copy] = len(values)
            found[f"{row}.missed", copy] = sum(limits[row].margin(value) < 0 for value in values)
            found[f"{row}.worst", copy], where = worst(limits[row], [(str(seed), value) for seed, value
                                                                     in run.samples(row).items()])
            found[f"{row}.worst_sample", copy] = int(where)

        # samples that the range can trim to the stated target, and the TC they reach there
        margins, tcs = run.samples("trim_range_stated_mc"), run.samples("tc_stated_target_mc")
        if set(margins) != set(tcs):
            raise StudyError(f"{run.folder / VALUES}: trim_range_stated_mc and tc_stated_target_mc hold "
                             f"other samples")
        inside = [seed for seed in sorted(margins) if margins[seed] >= 0]
        found["stated_inside.count", copy] = len(inside)
        if inside:
            reached = [tcs[seed] for seed in inside]
            found["stated_inside.tc_least", copy] = min(reached)
            found["stated_inside.tc_greatest", copy] = max(reached)
            found["stated_inside.over_limit", copy] = sum(limits["tc_stated_target_mc"].margin(tc) < 0
                                                          for tc in reached)

        for quantity, _ in CURRENTS:
            for temp, _ in TEMPERATURES:
                row = f"{quantity}_{temp}"
                found[f"{row}.tt", copy] = run.at(row, "tt vdd=3.3")
                values = [value for _, value in run.values(row)]
                found[f"{row}.least", copy], found[f"{row}.greatest", copy] = min(values), max(values)
        for where, value in run.values("psrr_1k"):
            if where.startswith("tt "):
                found[f"psrr_1k.{where[3:].replace(' ', '_')}", copy] = value
    return found


def worst_rows(runs, limits):
    """(row, limit words, {copy: (value, where)}) of every row in either run, in the configuration's order."""
    table = []
    for name, limit in limits.items():
        present = {copy: run.rows[name] for copy, run in runs.items() if name in run.rows}
        if not present:
            continue
        if len(present) != len(runs):
            missing = next(copy for copy in runs if copy not in present)
            raise StudyError(f"row {name} is in one run and not in the {missing} run")
        table.append((name, limit, {copy: worst(limit, values) for copy, values in present.items()}))
    return table


def number(value, digits=4):
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def markdown(found, rows, commit, command):
    both = lambda key, digits=4: " / ".join(number(found[key, copy], digits) for copy in COPIES)
    lines = [
        "# Resistor temperature coefficient study",
        "",
        f"Generated by `{command}` on commit {commit}, with `python -m refcells.tcstudy` reading only the "
        "values.csv of its two `signoff sim` runs; do not edit it by hand. Neither run is a sign-off.",
        "",
        "ngspice applies none of the temperature coefficient that the kit's model file states for the "
        "body of res_xhigh_po, because with the combined library the body is a behavioural resistor. "
        "The study runs the project's own benches twice on the extracted block, each time with PDK_ROOT "
        "at a copy of the kit written by `python -m refcells.kitcopy`. In both copies the body is a plain "
        "resistor, which drops the body's voltage coefficient. The coefficient copy gives it the stated "
        "tc1 and tc2, and the zero copy the same coefficients multiplied by zero, so that both copies draw "
        "the same mismatch samples. Each cell below gives the zero copy's figure, then the coefficient "
        "copy's. The sign-off itself judges the stock kit.",
        "",
        "## Trimmed TC at the corners",
        "",
        "The signed-off target is the trim target of the design table. The stated target is the 27 C "
        "vref of least box TC that the same deck gives on the coefficient copy, also in the design table. "
        "Both are reached by the one-point routine from the same 27 C reading. The least TC is that of the "
        "part's best single code.",
        "",
        "| corner | TC at the signed-off target (ppm/C) | TC at the stated target (ppm/C) | least TC (ppm/C) "
        "| code of least TC | its 27 C vref (V) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner} | {both(f'tc_trimmed.{corner}')} | {both(f'tc_stated_target.{corner}')} | "
                     f"{both(f'tc_least.{corner}')} | {both(f'tc_least_code.{corner}', 2)} | "
                     f"{both(f'tc_least_vref.{corner}', 5)} |")
    shift = (found["tc_least_vref.tt", "zero"] - found["tc_least_vref.tt", "coefficient"]) * 1000
    lines += [
        "",
        f"At tt the code of least TC moves by {shift:.1f} mV of 27 C vref with the coefficient.",
        "",
        "## The 40 mismatch samples at tt",
        "",
        "| row | without: least / median / greatest | with: least / median / greatest | worst sample without / with "
        "| missed without / with |",
        "|---|---|---|---|---|",
    ]
    for row in SAMPLED:
        cells = [" / ".join(number(found[f"{row}.{key}", copy], 5) for key in ("least", "median", "greatest"))
                 for copy in COPIES]
        lines.append(f"| {row} | {cells[0]} | {cells[1]} | {found[f'{row}.worst_sample', 'zero']} / "
                     f"{found[f'{row}.worst_sample', 'coefficient']} | {both(f'{row}.missed')} |")
    reading = {copy: (found["trim_reading_mc.mean", copy], found["trim_reading_mc.sigma", copy]) for copy in COPIES}
    lines += [
        "",
        "The tester's reading (vref at 27 C and mid-scale) has a mean of "
        + " and ".join(f"{mean:.5f} V with a sigma of {sigma * 1000:.2f} mV" for mean, sigma in reading.values())
        + ", without and with the coefficient.",
        "",
    ]
    for copy, words in (("coefficient", "With the coefficient"), ("zero", "Without it")):
        inside = found["stated_inside.count", copy]
        text = f"{words}, {inside} of {found['trim_range_stated_mc.count', copy]} samples hold the stated target " \
               "inside the 27 C range of their codes"
        if inside:
            text += (f", and trimmed to it they read {number(found['stated_inside.tc_least', copy])} to "
                     f"{number(found['stated_inside.tc_greatest', copy])} ppm/C, "
                     f"{found['stated_inside.over_limit', copy]} of them over 50 ppm/C")
        lines.append(text + ".")
    lines += [
        "",
        "## Currents at 3.3 V",
        "",
        "tt, with the bias outputs held at 1.0 V, and in parentheses the least and greatest over the five corners.",
        "",
        "| current (uA) | " + " | ".join(label for _, label in TEMPERATURES) + " |",
        "|---|---|---|---|",
    ]
    for quantity, label in CURRENTS:
        cells = []
        for temp, _ in TEMPERATURES:
            row = f"{quantity}_{temp}"
            cells.append(" / ".join(f"{found[f'{row}.tt', copy]:.3f} ({found[f'{row}.least', copy]:.3f} to "
                                    f"{found[f'{row}.greatest', copy]:.3f})" for copy in COPIES))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## PSRR at 1 kHz at tt",
        "",
        "| temperature and supply | PSRR (dB) |",
        "|---|---|",
    ]
    for key in sorted({key for key, _ in found if key.startswith("psrr_1k.")},
                      key=lambda key: [float(part.split("=")[1]) for part in key[8:].split("_")]):
        temp, vdd = (part.split("=")[1] for part in key[8:].split("_"))
        lines.append(f"| {temp} C, {vdd} V | {both(key, 5)} |")
    lines += [
        "",
        "## Worst figure of every row",
        "",
        "| row | limit | worst without | worst with |",
        "|---|---|---|---|",
    ]
    for name, limit, pair in rows:
        cells = []
        for copy in COPIES:
            value, where = pair[copy]
            cells.append(f"{number(value, 5)} at {where}" + (", missed" if limit.margin(value) < 0 else ""))
        lines.append(f"| {name} | {limit.words()} | {cells[0]} | {cells[1]} |")
    return "\n".join(lines) + "\n"


def write_csv(found, path):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["figure", *COPIES])
        for key in dict.fromkeys(key for key, _ in found):
            table.writerow([key, *(found[key, copy] for copy in COPIES)])


def read_csv(path):
    """{figure: {copy: value}} of a CSV that write_csv wrote."""
    path = Path(path)
    try:
        lines = mc.csv_lines(path)
    except mc.SampleError as error:
        raise StudyError(str(error)) from None
    if not lines or lines[0] != ["figure", *COPIES]:
        raise StudyError(f"{path}: no header figure,{','.join(COPIES)}")
    table = {}
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != 1 + len(COPIES):
            raise StudyError(f"{path}, line {line}: {len(fields)} fields")
        try:
            table[fields[0]] = {copy: float(text) for copy, text in zip(COPIES, fields[1:])}
        except ValueError:
            raise StudyError(f"{path}, line {line}: a value is not a number") from None
    return table


def study(zero, coefficient, limits_path=mc.LIMITS):
    try:
        limits = mc.read_limits(limits_path)
    except mc.SampleError as error:
        raise StudyError(str(error)) from None
    runs = {"zero": read("zero", zero, limits), "coefficient": read("coefficient", coefficient, limits)}
    return figures(runs, limits), worst_rows(runs, limits)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m refcells.tcstudy", description=__doc__.splitlines()[0])
    parser.add_argument("zero", type=Path, help="signoff sim folder of the zero copy")
    parser.add_argument("coefficient", type=Path, help="signoff sim folder of the coefficient copy")
    parser.add_argument("output", type=Path, help="Markdown file; the CSV goes beside it")
    parser.add_argument("--commit", required=True, help="commit of the sources that the runs simulated")
    parser.add_argument("--command", default="make tc-study", help="command that made the runs")
    parser.add_argument("--limits", type=Path, default=mc.LIMITS, help="configuration with the [[spec]] rows")
    args = parser.parse_args(argv)
    try:
        found, rows = study(args.zero, args.coefficient, args.limits)
    except StudyError as error:
        print(f"tcstudy: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(markdown(found, rows, args.commit, args.command))
    write_csv(found, args.output.with_suffix(".csv"))
    print(f"wrote {args.output} and {args.output.with_suffix('.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
