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


def line_frequency(table, voltage, reach):
    """Line frequency (1 / delay) of a (vctrl, delays) table at a VCTRL, linear in VCTRL between
    the steps and up to reach beyond the end steps."""
    vctrl, delays = (np.asarray(values, float) for values in table)
    at_step = np.nonzero(np.isclose(vctrl, voltage, atol=1e-4))[0]
    if at_step.size == 1:
        return float(1 / delays[at_step[0]])
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], 1 / delays[order]
    if not vctrl[0] - reach <= voltage <= vctrl[-1] + reach:
        raise ValueError(f"no line delay near {voltage:.4f} V")
    if voltage < vctrl[0]:
        pair = slice(0, 2)
    elif voltage > vctrl[-1]:
        pair = slice(-2, None)
    else:
        return float(np.interp(voltage, vctrl, frequency))
    slope, offset = np.polyfit(vctrl[pair], frequency[pair], 1)
    return float(slope * voltage + offset)


def delay_drift(pairs, reach):
    """Largest change of measured line delays against tables, in percent, with its sign.

    pairs holds ((vctrl, delays) measured, (vctrl, delays) table) for each table compared.
    """
    worst = 0.0
    for (vctrl, delays), table in pairs:
        for voltage, delay in zip(vctrl, delays):
            change = 100 * (delay * line_frequency(table, voltage, reach) - 1)
            if abs(change) > abs(worst):
                worst = change
    # the tables' text holds 16 digits, so an unchanged line reads 1e-14 % off
    return round(worst, 6) + 0.0
