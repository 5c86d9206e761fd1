"""Tap edge chains and spacing figures shared by the line benches."""

import string
from pathlib import Path

import numpy as np

from measure import crossings

TAP_WAVES = tuple(f"v(ph{k})" for k in range(8)) + ("v(fb)",)
TAPS = 8


def fill(template, **values):
    """Deck text from a tb/*.cir template with ${name} fields; a missing value is an error."""
    text = Path(template).read_text()
    try:
        return string.Template(text).substitute({name: str(value) for name, value in values.items()})
    except (KeyError, ValueError) as error:
        raise ValueError(f"{template}: field {error} not filled") from None


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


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
