"""Edge and waveform measurements shared by the benches."""

import numpy as np


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: empty table")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise ValueError(f"{path}: ragged table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal-length arrays of two or more points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("non-finite sample")
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
