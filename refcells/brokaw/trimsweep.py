"""Step figures of the trim-code sweep, read from the table the bench writes in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from refcells.brokaw import trim, waveform

TABLE = "trimsweep.txt"


class TableError(ValueError):
    pass


def read(path):
    """Vref of codes 0 to 31, in code order, from the table that wrdata writes with code as its scale."""
    columns = waveform.read(path, ["code", "vref"])
    codes = columns["code"]
    if codes != [float(code) for code in range(trim.CODES)]:
        found = {int(code) for code in codes if float(code).is_integer()}
        missing = [code for code in range(trim.CODES) if code not in found]
        raise TableError(f"{path}: {len(codes)} rows where codes 0 to {trim.CODES - 1} are expected"
                         + (", missing " + ", ".join(str(code) for code in missing) if missing else ""))
    return columns["vref"]


def figures(values):
    """Steps and span of Vref in mV."""
    steps = trim.figures(values, scale=1000)
    # trim.figures takes its direction from the sweep itself. Here a higher code must lower vref,
    # so a sweep that rises with the code reads a negative smallest step.
    falling = [-change * 1000 for change in trim.steps(values)]
    return {"step_max_mv": steps["largest"], "step_min_mv": min(falling),
            "carry_mv": steps["carry"], "range_mv": (max(values) - min(values)) * 1000}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trimsweep: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1
    try:
        values = read(Path(folder) / TABLE)
    except ValueError as error:
        print(f"trimsweep: {error}", file=sys.stderr)
        return 1
    for name, value in figures(values).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
