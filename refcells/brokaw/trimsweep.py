"""Step figures of the trim-code sweep, read from the table the bench writes in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

from refcells.brokaw import trim

TABLE = "trimsweep.txt"
HEADER = ["code", "vref"]


class TableError(ValueError):
    pass


def read(path):
    """Vref of codes 0 to 31, in code order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read the trim table ({error.strerror})") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows or rows[0][1] != HEADER:
        raise TableError(f"{path}: expected the header line 'code vref'")

    values = {}
    for number, words in rows[1:]:
        where = f"{path}, line {number}"
        if len(words) != 2:
            raise TableError(f"{where}: expected a code and a vref, got {' '.join(words)!r}")
        try:
            code, vref = (float(word) for word in words)
        except ValueError:
            raise TableError(f"{where}: {' '.join(words)!r} is not two numbers") from None
        if not code.is_integer() or not 0 <= code < trim.CODES:
            raise TableError(f"{where}: code {words[0]} is not one of 0 to {trim.CODES - 1}")
        if not math.isfinite(vref):
            raise TableError(f"{where}: vref of code {int(code)} is {words[1]}")
        if int(code) in values:
            raise TableError(f"{where}: code {int(code)} appears twice")
        values[int(code)] = vref

    missing = [code for code in range(trim.CODES) if code not in values]
    if missing:
        raise TableError(f"{path}: {len(values)} of {trim.CODES} codes, missing "
                         + ", ".join(str(code) for code in missing))
    return [values[code] for code in range(trim.CODES)]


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
    except TableError as error:
        print(f"trimsweep: {error}", file=sys.stderr)
        return 1
    for name, value in figures(values).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
