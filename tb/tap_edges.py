"""Tap edge chains and spacing figures shared by the line benches."""

import re
from pathlib import Path

import numpy as np

from measure import crossings

TAP_WAVES = tuple(f"v(ph{k})" for k in range(8)) + ("v(fb)",)
TAPS = 8
FIELD = re.compile(r"\$\{(\w+)\}")


def fill(template, **values):
    """Deck text from a tb/*.cir template with ${name} fields; a missing value is an error.

    Only the braced form is a field, so ngspice's own $&vector and $variable pass through.
    """
    text = Path(template).read_text()
    missing = sorted({name for name in FIELD.findall(text) if name not in values})
    if missing:
        raise ValueError(f"{template}: field {', '.join(missing)} not filled")
    return FIELD.sub(lambda match: str(values[match.group(1)]), text)


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def supply_ramp(vdd, duration, segments=20):
    """PWL points of a supply ramp from 0 V to vdd in equal segments."""
    return [(duration * index / segments, vdd * index / segments) for index in range(segments + 1)]


def clock_points(starts, period, cycles, vdd, edge):
    """Rising ramp at the start of every cycle, falling ramp half a period later."""
    points = []
    for start in starts:
        for k in range(cycles):
            rise = start + k * period
            fall = rise + period / 2
            points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return points


def rising_edges(table, level):
    time = table["time"]
    return [crossings(time, table[name], level, "rise") for name in TAP_WAVES]


def edge_chain(edges, after):
    """Times of one clock edge at PH0, PH1 ... PH7 and FB.

    The chain starts at the first PH0 edge after the given time and takes each next tap's first
    edge after the tap before, so it holds as long as every spacing is shorter than a period.
    """
    times = []
    previous = after
    for index, tap in enumerate(edges):
        tap = np.asarray(tap, dtype=float)
        later = tap[tap > previous]
        if later.size == 0:
            raise ValueError(f"no edge on tap {index} after {previous * 1e9:.3f} ns")
        previous = float(later[0])
        times.append(previous)
    return np.array(times)


def spacings(chain):
    chain = np.asarray(chain, dtype=float)
    if chain.ndim != 1 or chain.size != TAPS + 1:
        raise ValueError(f"a chain holds {TAPS + 1} edge times, not {chain.size}")
    if not np.all(np.isfinite(chain)):
        raise ValueError("non-finite edge time")
    steps = np.diff(chain)
    if np.any(steps <= 0):
        raise ValueError("tap edges out of order")
    return steps


def spacing_error(steps, period=None):
    """Largest |spacing - T/8|; with no period the line's own delay stands for T."""
    steps = np.asarray(steps, dtype=float)
    if steps.size != TAPS or not np.all(np.isfinite(steps)):
        raise ValueError(f"need {TAPS} finite spacings")
    whole = float(np.sum(steps)) if period is None else float(period)
    if not whole > 0:
        raise ValueError("period must be positive")
    return float(np.max(np.abs(steps - whole / TAPS)))


def at_period(delays, rows, period):
    """Rows interpolated to the line delay of one period between the two steps that bracket it.

    delays holds the line delay of each step, rows one array a step (spacings, say). Returns
    None when no adjacent pair of steps brackets the period, that is when the band does not
    reach it within the sweep.
    """
    delays = np.asarray(delays, dtype=float)
    rows = np.asarray(rows, dtype=float)
    if delays.ndim != 1 or rows.shape[0] != delays.size or delays.size < 2:
        raise ValueError("one row of values for each of two or more delays")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(rows))):
        raise ValueError("non-finite delay or value")
    for index in range(delays.size - 1):
        low, high = delays[index], delays[index + 1]
        if min(low, high) <= period <= max(low, high) and low != high:
            weight = (period - low) / (high - low)
            return rows[index] + weight * (rows[index + 1] - rows[index])
    return None


def one_period_voltage(vctrl, delays, period):
    """VCTRL at which the line delay is one period, or None where the steps do not reach it.

    The steps' frequencies (1 / delay) are interpolated linearly in VCTRL, which follows a
    starved line far more closely than the delay itself.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != delays.shape or vctrl.size < 2:
        raise ValueError("one delay for each of two or more VCTRL steps")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(delays)) and np.all(delays > 0)):
        raise ValueError("non-finite VCTRL or delay")
    order = np.argsort(vctrl)
    frequency = 1 / delays[order]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("line delay does not fall as VCTRL rises")
    if not frequency[0] <= 1 / period <= frequency[-1]:
        return None
    return float(np.interp(1 / period, frequency, vctrl[order]))
