"""Spread of the mismatch samples that signoff sim wrote, with the seed of the worst sample of each row."""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "brokaw.toml"
VALUES = Path("spec") / "values.csv"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLES = ("table.md", "table.csv")


class SampleError(ValueError):
    pass


@dataclass
class Limit:
    name: str
    bench: str
    low: float | None
    high: float | None
    samples: int
    stretch: bool

    def margin(self, value):
        """How far inside the limit a value lies, negative outside it."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def words(self):
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}"
        elif self.high is not None:
            text = f"at most {self.high:g}"
        else:
            text = f"at least {self.low:g}"
        return text + " (stretch)" * self.stretch


@dataclass
class Sample:
    row: str
    where: str
    seed: int
    value: float
    unit: str


@dataclass
class Summary:
    limit: Limit
    where: str
    unit: str
    count: int
    least: float
    median: float
    worst: float
    seed: int
    missed: int
    mean: float
    sigma: float

    @property
    def spread_margin(self):
        """How far the mean, three sigma towards each limit, lies inside it; negative outside."""
        margins = []
        if self.limit.low is not None:
            margins.append(self.mean - 3 * self.sigma - self.limit.low)
        if self.limit.high is not None:
            margins.append(self.limit.high - self.mean - 3 * self.sigma)
        return min(margins)


def read_limits(path=LIMITS):
    """The [[spec]] rows of a configuration by name, with those of the files it includes."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except OSError as error:
        raise SampleError(f"{path}: {(error.strerror or str(error)).lower()}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SampleError(f"{path}: {error}") from None
    limits = {}
    include = table.get("include")
    if include is not None:
        if not isinstance(include, str):
            raise SampleError(f"{path}: include is {include!r}, not a path")
        limits = read_limits(ROOT / include)
    for entry in table.get("spec", []):
        name = entry.get("name", "")
        for key in ("min", "max"):
            bound = entry.get(key)
            if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                raise SampleError(f"{path}: {key} of row {name} is {bound!r}, not a number")
        if name in limits:
            raise SampleError(f"{path}: row {name} is written twice")
        limits[name] = Limit(name, str(entry.get("figure", "")).split(".")[0], entry.get("min"), entry.get("max"),
                             entry.get("samples", 0), entry.get("stretch", False))
    if not limits:
        raise SampleError(f"{path}: no [[spec]] rows")
    return limits


def csv_lines(path):
    """The fields of each line of a CSV file; a missing or unreadable file is a SampleError."""
    try:
        with open(path, newline="") as stream:
            return list(csv.reader(stream))
    except OSError as error:
        raise SampleError(f"{path}: {(error.strerror or str(error)).lower()}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise SampleError(f"{path}: {error}") from None


def read_values(path, limits, source=LIMITS):
    """(line number, row, where, value, unit) of each line of a values.csv, every row known and every value a number."""
    path = Path(path)
    lines = csv_lines(path)
    if not lines:
        raise SampleError(f"{path}: empty file")
    if lines[0] != COLUMNS:
        raise SampleError(f"{path}: the header is {','.join(lines[0])} where {','.join(COLUMNS)} is expected")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path}, line {number}"
        if len(fields) != len(COLUMNS):
            raise SampleError(f"{place}: {len(fields)} fields where {len(COLUMNS)} are expected")
        row, where, text, unit, _ = fields
        if row not in limits:
            raise SampleError(f"{place}: row {row} is not in {source}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SampleError(f"{place}: the value of row {row} is {text!r}, not a number")
        found.append((number, row, where, value, unit))
    return found


def bench_of(folder):
    match = re.search(r"\.sim\.(\w+)$", Path(folder).name)
    if not match:
        raise SampleError(f"{folder}: not a signoff sim folder, whose name ends in .sim.BENCH")
    return match[1]


def read_samples(folder, limits, source=LIMITS):
    """The sample lines of a folder's values.csv. A row with samples must have them all."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SampleError(f"{folder}: no such folder")
    bench = bench_of(folder)
    path = folder / VALUES
    samples = []
    for number, row, where, value, unit in read_values(path, limits, source):
        if not limits[row].samples and not re.search(r"\bsample\b", where):
            continue
        match = re.fullmatch(r"(?:(.*) )?sample (\d+)", where)
        if not match:
            raise SampleError(f"{path}, line {number}: row {row} at '{where}' has no sample number")
        samples.append(Sample(row, match[1] or "", int(match[2]), value, unit))

    # a run that fails leaves its rows out of values.csv, so an absent row is an error
    found = {sample.row for sample in samples}
    absent = [limit.name for limit in limits.values() if limit.samples and limit.bench == bench and limit.name not in found]
    if absent:
        raise SampleError(f"{path}: no samples of row {', '.join(absent)} of bench {bench}; a failed run leaves its row out")
    if not samples:
        raise SampleError(f"{path}: no mismatch samples")
    return samples


def summarize(samples, limits, count=None):
    """One Summary for each row and its conditions, in the order of the file."""
    groups = {}
    for sample in samples:
        groups.setdefault((sample.row, sample.where), []).append(sample)
    summaries = []
    for (row, where), group in groups.items():
        limit = limits[row]
        if limit.low is None and limit.high is None:
            raise SampleError(f"row {row} has neither min nor max, so none of its samples is the worst")
        units = {sample.unit for sample in group}
        if len(units) > 1:
            raise SampleError(f"row {row} at {where} is given in {' and '.join(sorted(units))}")

        # a deck that prints its figure more than once gives a sample several values, and the worst counts
        values = {}
        for sample in group:
            if sample.seed not in values or limit.margin(sample.value) < limit.margin(values[sample.seed]):
                values[sample.seed] = sample.value
        if count is not None and len(values) != count:
            raise SampleError(f"row {row} at {where} has {len(values)} samples where {count} were asked for")

        if len(values) < 2:
            raise SampleError(f"row {row} at {where} has one sample, and its sigma needs two")

        # ties for the worst go to the lowest seed
        seed = min(values, key=lambda seed: (limit.margin(values[seed]), seed))
        summaries.append(Summary(limit, where, units.pop(), len(values), min(values.values()),
                                 statistics.median(values.values()), values[seed], seed,
                                 sum(limit.margin(value) < 0 for value in values.values()),
                                 statistics.mean(values.values()), statistics.stdev(values.values())))
    return summaries


def tabulate(folders, limits_path=LIMITS, count=None):
    limits = read_limits(limits_path)
    samples, source = [], {}
    for folder in folders:
        found = read_samples(folder, limits, limits_path)
        for row in dict.fromkeys(sample.row for sample in found):
            if row in source:
                raise SampleError(f"row {row} is in both {source[row]} and {folder}")
            source[row] = folder
        samples += found
    return summarize(samples, limits, count)


def write(summaries, folder):
    """Write table.csv and table.md into folder, and return the latter's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "table.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "unit", "samples", "least", "median", "worst", "worst_seed", "min", "max", "missed",
                        "mean", "sigma", "spread_margin"])
        for one in summaries:
            table.writerow([one.limit.name, one.where, one.unit, one.count, one.least, one.median, one.worst, one.seed,
                            "" if one.limit.low is None else one.limit.low,
                            "" if one.limit.high is None else one.limit.high, one.missed,
                            f"{one.mean:.6g}", f"{one.sigma:.6g}", f"{one.spread_margin:.6g}"])

    lines = ["| Row | Where | Samples | Least | Median | Worst | Worst seed | Limit | Missed | Mean | Sigma "
             "| Mean three sigma inside | Unit |", "|---" * 13 + "|"]
    for one in summaries:
        cells = [one.limit.name, one.where, str(one.count), f"{one.least:.5g}", f"{one.median:.5g}", f"{one.worst:.5g}",
                 str(one.seed), one.limit.words(), str(one.missed), f"{one.mean:.5g}", f"{one.sigma:.4g}",
                 f"{one.spread_margin:.4g}", one.unit]
        lines.append("| " + " | ".join(cells) + " |")
    text = "\n".join(lines) + "\n"
    (folder / "table.md").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m refcells.mc",
                                     description="Tabulate the mismatch samples of signoff sim folders.")
    parser.add_argument("out", type=Path, help="folder for table.md and table.csv")
    parser.add_argument("folders", type=Path, nargs="+", help="signoff sim folders, as build/signoff/brokaw.sim.BENCH")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="configuration or limits file with the [[spec]] rows")
    parser.add_argument("--samples", type=int, help="sample count that every row must have")
    args = parser.parse_args(argv)

    # an earlier table must not be read as this run's
    for name in TABLES:
        (args.out / name).unlink(missing_ok=True)

    try:
        summaries = tabulate(args.folders, args.limits, args.samples)
    except SampleError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    print(write(summaries, args.out), end="")
    missed = sum(bool(one.missed) for one in summaries)
    outside = sum(one.spread_margin < 0 for one in summaries)
    print(f"{missed} of {len(summaries)} rows missed their limit in at least one sample, and {outside} have "
          f"their mean three sigma outside it; tables in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
