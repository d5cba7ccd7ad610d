"""Steps of a two-level drive found in a bench's waveform, and a node's response to them."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from refcells.brokaw import waveform
from refcells.brokaw.waveform import WaveformError

# the drives are ideal sources, so a point off its level by more than rounding is on a ramp
LEVEL_SHARE = 1e-6
SETTLE_SHARE = 1e-3
# a run that holds its last level for less than this share of its first was cut short
RUN_OUT_SHARE = 0.5


@dataclass(frozen=True)
class Step:
    start: float
    end: float
    before: float
    after: float

    @property
    def rising(self):
        return self.after > self.before


@dataclass(frozen=True)
class Response:
    before: float
    after: float
    deviation: float
    settle: float


def edges(time, drive, name):
    """Every move of a two-level drive from one level to the other.

    A step starts at the last point on the old level and ends at the first
    point on the new one. A PWL corner is a time point of the run, so both
    are found exactly. The level band is kept to rounding because ngspice
    puts points within a few ns of a corner, and a wider band takes them as
    the old level and reads the plateau on the ramp.
    """
    low, high = min(drive), max(drive)
    band = LEVEL_SHARE * (high - low)
    if band <= 0:
        raise WaveformError(f"{name} stays at {low:g} and never steps")

    def level(value):
        if abs(value - low) <= band:
            return low
        if abs(value - high) <= band:
            return high
        return None

    current = level(drive[0])
    if current is None:
        raise WaveformError(f"{name} starts at {drive[0]:g}, between its levels {low:g} and {high:g}")
    if level(drive[-1]) is None:
        raise WaveformError(f"{name} ends at {drive[-1]:g}, between its levels {low:g} and {high:g}")

    steps, last = [], 0
    for index, value in enumerate(drive):
        now = level(value)
        if now is None:
            continue
        if now != current:
            steps.append(Step(time[last], time[index], current, now))
            current = now
        last = index
    return steps


def up_then_down(steps, name):
    if [step.rising for step in steps] != [True, False]:
        moves = ", ".join("up" if step.rising else "down" for step in steps) or "none"
        raise WaveformError(f"{name} must step up once and then down once, its steps are: {moves}")
    return steps


def merged(*step_lists):
    """Start times of the steps of several drives, with steps whose ramps overlap taken as one."""
    ordered = sorted((step for steps in step_lists for step in steps), key=lambda step: step.start)
    starts, end = [], None
    for step in ordered:
        if end is not None and step.start <= end:
            end = max(end, step.end)
            continue
        starts.append(step.start)
        end = step.end
    return starts


def complete(time, starts, name):
    """Stop on a run that ends too soon after its last step to have settled there."""
    first, last = starts[0] - time[0], time[-1] - starts[-1]
    if last < RUN_OUT_SHARE * first:
        raise WaveformError(f"{name} ends {last * 1e6:g} us after its last step, against "
                            f"{first * 1e6:g} us before its first, so the run was cut short")


def plateaus(time, value, starts):
    """The value at the end of every plateau: before each step, and at the end of the run."""
    return [waveform.at(time, value, mark) for mark in list(starts) + [time[-1]]]


def responses(time, value, starts):
    """For each step, the settled values around it, the largest deviation and the settling time.

    The deviation is taken from the value settled before the step, and the
    settling time runs from the step's start into a band of 0.1% around the
    value at the end of the following plateau.
    """
    settled = plateaus(time, value, starts)
    found = []
    for index, start in enumerate(starts):
        times, values = waveform.window(time, value, start, (list(starts) + [time[-1]])[index + 1])
        before, after = settled[index], settled[index + 1]
        seconds, _ = waveform.settle(times, values, after, SETTLE_SHARE * abs(after), start)
        found.append(Response(before, after, max(abs(point - before) for point in values), seconds))
    return found


def main(bench, figures, argv=None):
    """Print the figures of a post script from a file, or from the bench's file in $SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(description=f"Figures of the {bench} bench from its waveform file.")
    parser.add_argument("file", nargs="?", type=Path,
                        help=f"waveform file (default: {bench}.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.file
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            print(f"{bench}: name a file, or set SIGNOFF_DIR to the run folder", file=sys.stderr)
            return 2
        path = Path(os.environ["SIGNOFF_DIR"]) / f"{bench}.txt"
    try:
        values = figures(path)
    except WaveformError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
