"""Figures of the temperature sweep at mid-scale code, read from the table the bench writes in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from refcells.brokaw import trimsweep, waveform

TABLE = "tempsweep.txt"
COLUMNS = ["temp", "vref", "idd_ua", "ibias_ua", "ibias_b_ua", "state", "supply"]
TEMPERATURES = [-40.0 + 5 * step for step in range(34)]
ROOM = 27.0

# figure prefix of each current column
CURRENTS = {"idd": "idd_ua", "ibias_a": "ibias_ua", "ibias_b": "ibias_b_ua"}

FAILING = {"vref_min_v": 0.0, "vref_max_v": 9999.0, "vref_27_v": 0.0, "tc_ppm": 9999.0,
           "idd_max_ua": 9999.0, "ibias_27_ua": 0.0,
           "idd_m40_ua": 9999.0, "idd_27_ua": 9999.0, "idd_125_ua": 9999.0,
           "ibias_a_m40_ua": 0.0, "ibias_a_27_ua": 0.0, "ibias_a_125_ua": 0.0,
           "ibias_b_m40_ua": 0.0, "ibias_b_27_ua": 0.0, "ibias_b_125_ua": 0.0}


class TableError(ValueError):
    pass


def read(path):
    """Columns of the table that wrdata writes with temperature as its scale, -40 to 125 C in 5 C steps."""
    columns = waveform.read(path, COLUMNS)
    temps = columns["temp"]
    if temps != TEMPERATURES:
        raise TableError(f"{path}: {len(temps)} rows from {temps[0]:g} to {temps[-1]:g} C, where -40 to "
                         f"125 C in 5 C steps are expected")
    columns["state"] = trimsweep.states_of(path, columns["state"])
    columns["supply"] = trimsweep.supplies_of(path, columns["supply"])
    return columns


def figures(columns):
    """Extremes, box TC and supply current over the sweep, Vref at 27 C, and each current at -40, 27 and 125 C."""
    temps, vref = columns["temp"], columns["vref"]
    at_room = waveform.at(temps, vref, ROOM)
    span = temps[-1] - temps[0]
    found = {
        "vref_min_v": min(vref),
        "vref_max_v": max(vref),
        "vref_27_v": at_room,
        "tc_ppm": (max(vref) - min(vref)) / (at_room * span) * 1e6,
        "idd_max_ua": max(columns["idd_ua"]),
        "ibias_27_ua": waveform.at(temps, columns["ibias_ua"], ROOM),
    }
    for prefix, name in CURRENTS.items():
        values = columns[name]
        found[f"{prefix}_m40_ua"] = values[0]
        found[f"{prefix}_27_ua"] = waveform.at(temps, values, ROOM)
        found[f"{prefix}_125_ua"] = values[-1]
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tempsweep: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1
    try:
        columns = read(Path(folder) / TABLE)
    except ValueError as error:
        print(f"tempsweep: {error}", file=sys.stderr)
        return 1
    labels = [f"{temp:g} C" for temp in columns["temp"]]
    reasons = trimsweep.suspects(labels, columns["vref"], columns["state"], columns["supply"])
    trimsweep.report("tempsweep", reasons, {} if reasons else figures(columns), FAILING, decimals=6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
