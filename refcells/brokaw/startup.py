import os
import sys
from pathlib import Path

from refcells.brokaw import waveform

FILE = "startup.txt"
COLUMNS = ("v(vdd)", "v(vref)", "final")
SUPPLY_LOW_V = 2.7
BAND = 0.01
FINAL_FLOOR_V = 1.0
# the deck runs 200 us past the ramp, so an unsettled vref reads well above the 100 us limit
RUN_AFTER_CROSSING_US = 150.0


class StartupError(ValueError):
    pass


def figures(columns):
    """settle_us from the supply crossing 2.7 V (or its end, where lower) to vref's last entry into the 1% band."""
    time, supply, vref = columns["time"], columns["v(vdd)"], columns["v(vref)"]
    finals = columns["final"]
    final = finals[0]
    if max(finals) - min(finals) > 1e-9:
        raise StartupError("the final value changes along the run")
    if final < FINAL_FLOOR_V:
        raise StartupError(f"the final vref from the operating point is {final:.4f} V, below "
                           f"{FINAL_FLOOR_V:g} V, so it is no working state of the cell")

    start = waveform.crossing(time, supply, min(SUPPLY_LOW_V, supply[-1]))
    after = (time[-1] - start) * 1e6
    if after < RUN_AFTER_CROSSING_US:
        raise StartupError(f"the run ends {after:.1f} us after the supply crossing, "
                           f"under {RUN_AFTER_CROSSING_US:g} us")
    seconds, settled = waveform.settle(time, vref, final, BAND * final, start)
    return {"settle_us": seconds * 1e6, "settled": settled, "final_v": final, "crossing_us": start * 1e6}


def read(folder):
    return figures(waveform.read(Path(folder) / FILE, COLUMNS))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup: no run folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        result = read(folder)
    except ValueError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"crossing_us = {result['crossing_us']:.4f}")
    print(f"settle_us = {result['settle_us']:.4f}")
    if not result["settled"]:
        print("startup: vref is outside the 1% band at the end of the run, so settle_us is the "
              "remaining run time from the crossing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
