"""Line regulation, deviation and settling of vref for the supply steps of the linestep bench."""

import sys

from refcells.brokaw import steps, waveform

SUPPLY = "v(vdd)"
OUTPUT = "v(vref)"


def figures(path):
    data = waveform.read(path, [SUPPLY, OUTPUT])
    time = data["time"]
    name = f"{path}: {SUPPLY}"
    moves = steps.up_then_down(steps.edges(time, data[SUPPLY], name), name)
    starts = [move.start for move in moves]
    steps.complete(time, starts, name)
    supply = steps.plateaus(time, data[SUPPLY], starts)
    found = steps.responses(time, data[OUTPUT], starts)

    # worse of the two steps
    regulation = max(abs(response.after - response.before) / abs(supply[index + 1] - supply[index])
                     for index, response in enumerate(found))
    return {
        "linereg_mv_per_v": regulation * 1e3,
        "dev_mv": max(response.deviation for response in found) * 1e3,
        "settle_us": max(response.settle for response in found) * 1e6,
    }


if __name__ == "__main__":
    sys.exit(steps.main("linestep", figures))
