#!/usr/bin/env python3
"""Supply bench: last-tap error at 600 MHz with 10 mV peak-to-peak of 50 MHz ripple on VDD."""

import math

import numpy as np

from bench import BenchError, emit, environment, main_guard, run_ngspice
from measure import read_table
from spacing import EDGE, POWER_UP
from tap_edges import TAP_WAVES, edge_chain, rising_edges, supply_ramp
from taps import FREQUENCY, find_one_period, locked_deck
from vwin_trips import control_window

RIPPLE_PP = 10e-3
RIPPLE_FREQUENCY = 50e6
RIPPLE_PERIODS = 3
SETTLE = 4e-9
POINTS_PER_RIPPLE = 40
STEPS_PER_PERIOD = 200

# The ripple starts abruptly, and the bias nodes answer that start with time constants of up to
# 3 ns, so the edges of the first half ripple period are left out.
LEAD_IN = 0.5 / RIPPLE_FREQUENCY


def ripple_supply(vdd, start, stop):
    """Ramp to VDD, then a sine of RIPPLE_PP peak-to-peak from start on, as PWL points."""
    points = supply_ramp(vdd, POWER_UP / 2) + [(start, vdd)]
    step = 1 / RIPPLE_FREQUENCY / POINTS_PER_RIPPLE
    time = start + step
    while time <= stop:
        points.append((time, vdd + 0.5 * RIPPLE_PP * math.sin(2 * math.pi * RIPPLE_FREQUENCY * (time - start))))
        time += step
    return points


def edge_errors(reference, edges):
    """Each output edge less its reference edge, paired in order; the mean is taken out."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size == 0 or reference.shape != edges.shape:
        raise ValueError("one output edge for each reference edge")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(edges))):
        raise ValueError("non-finite edge time")
    lags = edges - reference
    return lags - np.mean(lags)


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("two or more finite values needed")
    return float(np.max(values) - np.min(values))


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    # the band search keeps VCTRL between vwin's trips, so the band is chosen inside them
    window, _, cpu = control_window(env, env["dir"] / "vwin")
    band, vctrl, seconds = find_one_period(env, window)
    cpu += seconds

    vdd, period = env["vdd"], 1 / FREQUENCY
    start = POWER_UP + SETTLE
    first = start + LEAD_IN
    stop = first + RIPPLE_PERIODS / RIPPLE_FREQUENCY + 3 * period
    cycles = int((stop - POWER_UP) / period) - 2
    deck = locked_deck(env, "Hundel supply bench", band, vctrl, cycles, stop, env["dir"] / "ripple.txt", TAP_WAVES,
                       supply=ripple_supply(vdd, start, stop), step=period / STEPS_PER_PERIOD)
    _, seconds = run_ngspice(deck, env["dir"], "ripple")
    cpu += seconds

    table = read_table(env["dir"] / "ripple.txt")
    level = vdd / 2
    reference = POWER_UP + EDGE / 2 + period * np.arange(cycles)
    edges = rising_edges(table, level)
    kept = reference[(reference > first) & (reference < stop - 2 * period)]
    if kept.size * period < RIPPLE_PERIODS / RIPPLE_FREQUENCY - period:
        raise BenchError(f"only {kept.size} reference edges under ripple")
    taps = []
    for edge in kept:
        chain = edge_chain(edges, edge)
        taps.append((chain[0], chain[-1]))
    taps = np.array(taps)

    emit("jitter_pp_ps", peak_to_peak(edge_errors(kept, taps[:, 1])) * 1e12)
    emit("line_pp_ps", peak_to_peak(taps[:, 1] - taps[:, 0]) * 1e12)
    emit("band", band)
    emit("vctrl_v", vctrl)
    emit("cpu_s", cpu)


if __name__ == "__main__":
    main_guard(main)
