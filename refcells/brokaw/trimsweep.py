"""Step figures of the trim-code sweep, read from the table the bench writes in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from refcells.brokaw import trim, waveform

TABLE = "trimsweep.txt"
COLUMNS = ["code", "vref", "state", "supply"]

# the bench's own check: a point further than this from the curve of its neighbours is suspect
TOLERANCE_V = 0.02

# states the benches write for each point
SOLVED, SOLVED_AGAIN, FALSE, CONFIRMED = 0, 1, 2, 3

FAILING = {"step_max_mv": 9999.0, "step_min_mv": -9999.0, "carry_mv": 9999.0, "range_mv": 9999.0}


class TableError(ValueError):
    pass


def states_of(path, column):
    for number, state in enumerate(column):
        if state not in (SOLVED, SOLVED_AGAIN, FALSE, CONFIRMED):
            raise TableError(f"{path}: state {state:g} in row {number + 1}, where 0 to 3 is expected")
    return [int(state) for state in column]


def supplies_of(path, column):
    if any(supply <= 0 for supply in column):
        raise TableError(f"{path}: a supply at or below 0 V")
    return column


def read(path):
    """Columns of the table that wrdata writes with code as its scale, codes 0 to 31 in order."""
    columns = waveform.read(path, COLUMNS)
    codes = columns["code"]
    if codes != [float(code) for code in range(trim.CODES)]:
        found = {int(code) for code in codes if float(code).is_integer()}
        missing = [code for code in range(trim.CODES) if code not in found]
        raise TableError(f"{path}: {len(codes)} rows where codes 0 to {trim.CODES - 1} are expected"
                         + (", missing " + ", ".join(str(code) for code in missing) if missing else ""))
    columns["state"] = states_of(path, columns["state"])
    columns["supply"] = supplies_of(path, columns["supply"])
    return columns


def deviations(values, states, supplies):
    """Distance of each point from the curve of its neighbours, None for a false point.

    A point inside the sweep is held to the mean of its two neighbours, and an end point to the
    line through the two nearest ones, so that a steep slope at an end is no suspect. False
    points and points outside 0 V to the supply are left out of their neighbours' means, since
    one at -100 V would otherwise make both neighbours look far worse than itself.
    """
    kept = [state != FALSE and 0 <= value <= supply for value, state, supply in zip(values, states, supplies)]
    last = len(values) - 1
    found = []
    for index, value in enumerate(values):
        if not kept[index]:
            found.append(None)
            continue
        near = [values[other] for other in (index - 1, index + 1) if 0 <= other <= last and kept[other]]
        deviation = abs(value - sum(near) / len(near)) if near else 0.0
        if index == 0 and last >= 2 and kept[1] and kept[2]:
            deviation = abs(value - 2 * values[1] + values[2])
        if index == last and last >= 2 and kept[last - 1] and kept[last - 2]:
            deviation = abs(value - 2 * values[last - 1] + values[last - 2])
        found.append(deviation)
    return found


def suspects(labels, values, states, supplies, tolerance=TOLERANCE_V):
    """One plain sentence for each point that is false, outside 0 V to the supply or off its neighbours."""
    reasons = []
    for label, value, state, supply, deviation in zip(labels, values, states, supplies,
                                                      deviations(values, states, supplies)):
        if state == FALSE:
            reasons.append(f"{label} stayed false after four methods, vref {value:.6g} V")
        elif not 0 <= value <= supply:
            reasons.append(f"{label} reads vref {value:.6g} V, outside 0 V to the supply of {supply:g} V")
        elif state != CONFIRMED and deviation > tolerance:
            reasons.append(f"{label} reads vref {value:.6g} V, {deviation * 1000:.1f} mV off the curve "
                           f"of its neighbours")
    return reasons


def figures(values):
    """Steps and span of Vref in mV."""
    steps = trim.figures(values, scale=1000)
    # trim.figures takes its direction from the sweep itself. Here a higher code must lower vref,
    # so a sweep that rises with the code reads a negative smallest step.
    falling = [-change * 1000 for change in trim.steps(values)]
    return {"step_max_mv": steps["largest"], "step_min_mv": min(falling),
            "carry_mv": steps["carry"], "range_mv": (max(values) - min(values)) * 1000}


def report(name, reasons, found, failing, decimals=4):
    """Print the figures, or failing ones with the reasons when a point is not to be trusted."""
    if reasons:
        for reason in reasons:
            print(f"{name}: {reason}")
        print(f"{name}: a point of the sweep is not a true operating point, so its figures are set to fail")
        found = failing
    for figure, value in found.items():
        print(f"{figure} = {value:.{decimals}f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trimsweep: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1
    try:
        columns = read(Path(folder) / TABLE)
    except ValueError as error:
        print(f"trimsweep: {error}", file=sys.stderr)
        return 1
    labels = [f"code {int(code)}" for code in columns["code"]]
    reasons = suspects(labels, columns["vref"], columns["state"], columns["supply"])
    report("trimsweep", reasons, {} if reasons else figures(columns["vref"]), FAILING)
    return 0


if __name__ == "__main__":
    sys.exit(main())
