"""Figures of the closed-loop run, computed from edge times and sampled waveforms."""

import numpy as np


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _edges(values, name):
    edges = _vector(values, name)
    if edges.size == 0:
        raise ValueError(f"{name} has no edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges are not in increasing order")
    return edges


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number")
    return value


def launched_edges(reference, edges, release, period):
    """Reference edges from release on, and the edges that each of them launched.

    At release the line is at minimum delay and shorter than one period, so the first
    edge after the first reference edge belongs to it. From there edges are paired by
    count, never by nearness, so a line that has grown to two periods is still seen as
    two periods.
    """
    reference = _edges(reference, "reference")
    edges = _edges(edges, "edges")
    period = _positive(period, "period")
    release = float(release)
    if not np.isfinite(release):
        raise ValueError("release must be a finite time")

    first_reference = int(np.searchsorted(reference, release, side="right"))
    if first_reference >= reference.size:
        raise ValueError("no reference edge after release")
    first_edge = int(np.searchsorted(edges, reference[first_reference], side="right"))
    if first_edge >= edges.size:
        raise ValueError("no launched edge after release")
    if edges[first_edge] - reference[first_reference] >= period:
        raise ValueError("line is not under one period at release")

    count = min(reference.size - first_reference, edges.size - first_edge)
    return reference[first_reference:first_reference + count], edges[first_edge:first_edge + count]


def phase_error(reference, feedback, release, period):
    """e[n] = t(FB, n) - t(PH0, n + 1), with edge n of FB launched by PH0 edge n."""
    launched, arrived = launched_edges(reference, feedback, release, period)
    if launched.size < 2:
        raise ValueError("fewer than two reference edges after release")
    return arrived[:launched.size - 1] - launched[1:]


def line_periods(reference, feedback, release, period):
    """Whole periods that the line holds, cycle by cycle, from the paired edges."""
    launched, arrived = launched_edges(reference, feedback, release, period)
    return np.rint((arrived - launched) / _positive(period, "period")).astype(int)


def held_window(values, settle, held):
    values = _vector(values, "values")
    settle, held = int(settle), int(held)
    if settle < 0 or held < 1:
        raise ValueError("settle must be zero or more and held one or more")
    if values.size < settle + held:
        raise ValueError(f"only {values.size} cycles after release, {settle + held} needed")
    return values[settle:settle + held]


def lock_decision(error, periods, vlo, vhi, vctrl, period, window, spread=0.01, offset=0.125):
    """1 when the held cycles meet every lock condition, else 0."""
    error = _vector(error, "error")
    periods = _vector(periods, "periods")
    vlo, vhi = _vector(vlo, "vlo"), _vector(vhi, "vhi")
    vctrl = _vector(vctrl, "vctrl")
    period = _positive(period, "period")
    if error.size == 0 or vctrl.size == 0:
        raise ValueError("no held cycles")
    if not (error.size == periods.size == vlo.size == vhi.size):
        raise ValueError("error, periods and window flags must cover the same cycles")
    low, high = (float(bound) for bound in window)
    if not low < high:
        raise ValueError("window must be (low, high) with low under high")

    settled = np.ptp(error) < spread * period
    centred = abs(np.mean(error)) < offset * period
    inside = not np.any(vlo) and not np.any(vhi) and np.all((vctrl > low) & (vctrl < high))
    one_period = np.all(periods == 1)
    return int(bool(settled and centred and inside and one_period))


def settle_cycle(error, period, tolerance=0.01, final=0.0):
    """First cycle from which e stays within tolerance of the period around final, or -1."""
    error = _vector(error, "error")
    if error.size == 0:
        raise ValueError("no cycles")
    if not np.isfinite(final):
        raise ValueError("final error is not finite")
    outside = np.nonzero(np.abs(error - final) > tolerance * _positive(period, "period"))[0]
    if outside.size == 0:
        return 0
    if outside[-1] == error.size - 1:
        return -1
    return int(outside[-1] + 1)


def tap_spacings(taps):
    """Mean spacing of each adjacent pair of tap edge arrays (cycles in the same order)."""
    if len(taps) < 2:
        raise ValueError("two or more taps needed")
    arrays = [_vector(tap, f"tap {index}") for index, tap in enumerate(taps)]
    if len({array.size for array in arrays}) != 1 or arrays[0].size == 0:
        raise ValueError("every tap needs the same non-zero number of edges")
    return np.array([np.mean(later - earlier) for earlier, later in zip(arrays, arrays[1:])])


def tap_error(spacings, period, taps=8):
    """Largest |spacing - T/8|."""
    spacings = _vector(spacings, "spacings")
    if spacings.size == 0:
        raise ValueError("no spacings")
    return float(np.max(np.abs(spacings - _positive(period, "period") / taps)))


def rise_times(time, value, low, high, start, stop):
    """20-80 style rise times of the rising edges that reach high within [start, stop]."""
    time, value = _vector(time, "time"), _vector(value, "value")
    if time.size != value.size or time.size < 2:
        raise ValueError("time and value must be equal-length arrays of two or more points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if not low < high:
        raise ValueError("low level must be under high level")

    def rising(level):
        above = value >= level
        index = np.nonzero(~above[:-1] & above[1:])[0]
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    lows, highs = rising(low), rising(high)
    highs = highs[(highs >= start) & (highs <= stop)]
    times = []
    for top in highs:
        before = lows[lows < top]
        if before.size:
            times.append(top - before[-1])
    if not times:
        raise ValueError("no complete rising edge in the window")
    return np.array(times)


def time_average(time, value, start, stop):
    """Mean of value over [start, stop] on a non-uniform time grid, trapezoidal."""
    time, value = _vector(time, "time"), _vector(value, "value")
    if time.size != value.size or time.size < 2:
        raise ValueError("time and value must be equal-length arrays of two or more points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError("averaging window lies outside the run")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    sampled = np.interp(grid, time, value)
    return float(np.sum(0.5 * (sampled[1:] + sampled[:-1]) * np.diff(grid)) / (stop - start))


def mean_power(time, voltage, source_current, start, stop):
    """Mean power delivered into the supply pin over [start, stop].

    source_current is the ngspice branch current of the supply source, which is negative
    while the source delivers power.
    """
    voltage, source_current = _vector(voltage, "voltage"), _vector(source_current, "source_current")
    if voltage.size != source_current.size:
        raise ValueError("voltage and current must be equal-length arrays")
    return time_average(time, -voltage * source_current, start, stop)


def levels_at(time, value, moments, threshold):
    """Logic level (0 or 1) of value at each moment, by linear interpolation."""
    time, value = _vector(time, "time"), _vector(value, "value")
    moments = np.atleast_1d(_vector(np.atleast_1d(moments), "moments"))
    if time.size != value.size or time.size < 2:
        raise ValueError("time and value must be equal-length arrays of two or more points")
    if np.any(moments < time[0]) or np.any(moments > time[-1]):
        raise ValueError("sample moment outside the run")
    return (np.interp(moments, time, value) > threshold).astype(int)


def step_window(error, first_late, cycles):
    """e[n] around a reference step, the mean of the eight cycles before it taken off.

    first_late is the index of the first reference edge that came late, so e[first_late - 1]
    is the cycle that sees the whole step. The window starts there and holds cycles + 1 values.
    """
    error = _vector(error, "error")
    first_late, cycles = int(first_late), int(cycles)
    if first_late < 9 or cycles < 1:
        raise ValueError("the step needs eight settled cycles before it and one or more after")
    if error.size < first_late + cycles:
        raise ValueError(f"only {error.size} cycles, {first_late + cycles} needed for the step")
    base = np.mean(error[first_late - 9:first_late - 1])
    return error[first_late - 1:first_late + cycles] - base


def agreement_pct(measured, predicted, step):
    """Largest |measured - predicted| as a percentage of the step."""
    measured, predicted = _vector(measured, "measured"), _vector(predicted, "predicted")
    if measured.size == 0 or measured.size != predicted.size:
        raise ValueError("measured and predicted step responses must have the same non-zero length")
    step = float(step)
    if not np.isfinite(step) or step == 0:
        raise ValueError("step must be a non-zero number")
    return float(100 * np.max(np.abs(measured - predicted)) / abs(step))
