"""Bias output current change, and deviation and settling of vref, for the load steps of the loadstep bench."""

import sys

from refcells.brokaw import steps, waveform
from refcells.brokaw.waveform import WaveformError

# drive and current of each bias output's load source
OUTPUTS = (("v(ibias_a)", "i(vbias_a)"), ("v(ibias_b)", "i(vbias_b)"))
REFERENCE = "v(vref)"


def change_pct(drive, current):
    """100 |I(high level) - I(low level)| / I(low level) across one step, from plateau values."""
    (_, low), (_, high) = sorted(zip(drive, current))
    if low == 0:
        raise WaveformError("no current flows at the low level")
    return 100 * abs(high - low) / abs(low)


def figures(path):
    data = waveform.read(path, [name for output in OUTPUTS for name in output] + [REFERENCE])
    time = data["time"]
    changes, moves = [], []
    for drive, current in OUTPUTS:
        name = f"{path}: {drive}"
        found = steps.up_then_down(steps.edges(time, data[drive], name), name)
        starts = [step.start for step in found]
        levels = steps.plateaus(time, data[drive], starts)
        currents = steps.plateaus(time, data[current], starts)
        for index in range(len(found)):
            try:
                changes.append(change_pct(levels[index:index + 2], currents[index:index + 2]))
            except WaveformError as error:
                raise WaveformError(f"{path}: {current}: {error}") from None
        moves.append(found)

    starts = steps.merged(*moves)
    steps.complete(time, starts, str(path))
    found = steps.responses(time, data[REFERENCE], starts)
    return {
        "ibias_change_pct": max(changes),
        "vref_dev_mv": max(response.deviation for response in found) * 1e3,
        "settle_us": max(response.settle for response in found) * 1e6,
    }


if __name__ == "__main__":
    sys.exit(steps.main("loadstep", figures))
