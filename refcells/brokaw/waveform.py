import math
from pathlib import Path


class WaveformError(ValueError):
    pass


def read(path, names):
    """Columns of a wrdata file by name, each a list of floats, with the time axis under 'time'.

    The benches write with `set wr_singlescale` and `set wr_vecnames`, so the file holds one
    header line of names, time first, and one row of numbers a time point.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise WaveformError(f"{path}, line {number}: {len(words)} values under {len(header)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}, line {number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} time points, at least 2 are needed")
    columns = {name: [row[header.index(name)] for row in rows] for name in names}
    time = columns[header[0]] if header[0] in columns else [row[0] for row in rows]
    if any(after <= before for before, after in zip(time, time[1:])):
        raise WaveformError(f"{path}: the time axis does not rise")
    columns["time"] = time
    return columns


def crossing(time, value, level):
    """First instant at which value reaches level from below, linearly interpolated."""
    if value[0] >= level:
        return time[0]
    for index in range(1, len(time)):
        if value[index] >= level:
            before, after = value[index - 1], value[index]
            share = (level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise WaveformError(f"the waveform never reaches {level:g}")


def settle(time, value, final, tolerance, start):
    """Time from start to the last entry into final +- tolerance after which value stays inside.

    Returns (seconds, settled). An entry before start counts as zero. A value
    outside the band at the last time point has not settled, and the
    remaining run time from start is returned instead.
    """
    if tolerance <= 0:
        raise WaveformError(f"tolerance {tolerance:g} is not positive")
    if len(time) != len(value) or len(time) < 2:
        raise WaveformError("time and value differ in length or hold fewer than 2 points")
    if not time[0] <= start <= time[-1]:
        raise WaveformError(f"start {start:g} s is outside the run, {time[0]:g} to {time[-1]:g} s")

    outside = [abs(point - final) > tolerance for point in value]
    if outside[-1]:
        return time[-1] - start, False
    if not any(outside):
        return 0.0, True

    last = max(index for index, out in enumerate(outside) if out)
    before, after = value[last], value[last + 1]
    edge = final + math.copysign(tolerance, before - final)
    share = (edge - before) / (after - before)
    entry = time[last] + share * (time[last + 1] - time[last])
    return max(0.0, entry - start), True


def at(time, value, instant):
    """Value at an instant, linearly interpolated."""
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"{instant:g} s is outside the run, {time[0]:g} to {time[-1]:g} s")
    for index in range(1, len(time)):
        if time[index] >= instant:
            share = (instant - time[index - 1]) / (time[index] - time[index - 1])
            return value[index - 1] + share * (value[index] - value[index - 1])
    return value[-1]


def window(time, value, begin, end):
    """The points with begin <= time <= end."""
    points = [(moment, point) for moment, point in zip(time, value) if begin <= moment <= end]
    if not points:
        raise WaveformError(f"no time point between {begin:g} and {end:g} s")
    return [moment for moment, _ in points], [point for _, point in points]
