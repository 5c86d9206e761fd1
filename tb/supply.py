#!/usr/bin/env python3
"""Supply bench: last-tap error at 600 MHz with 10 mV peak-to-peak of 50 MHz ripple on VDD."""

import math

import resource

import numpy as np

from bench import ROOT, BenchError, deck_head, emit, environment, main_guard, run_ngspice
from measure import read_table
from spacing import EDGE, POWER_UP, STEPS_PER_CYCLE
from tap_edges import TAP_WAVES, at_period, clock_points, edge_chain, fill, pwl, rising_edges, spacings
from taps import FREQUENCY, band_steps, chosen_band, schedule, sources
from tuning import comparator_window
from vwin_trips import measure_trips

RIPPLE_PP = 10e-3
RIPPLE_FREQUENCY = 50e6
RIPPLE_PERIODS = 4
SETTLE = 20e-9
POINTS_PER_RIPPLE = 40


def ripple_supply(vdd, start, stop):
    """Ramp to VDD, then a sine of RIPPLE_PP peak-to-peak from start on, as PWL points."""
    points = [(0.0, 0.0), (1e-9, vdd), (start, vdd)]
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


def one_period_point(env, window, cpu):
    """VCTRL and band that give one period of line delay at nominal supply, from a stepped run."""
    steps, stop = schedule(window)
    clock, control, bit0, bit1 = sources(steps, env["vdd"])
    deck = fill(ROOT / "tb/line.cir", head=deck_head(env, "Hundel supply bench, control search", "spice/dline.spice"),
                temp=env["temp"], supply=f"pwl(0 0 1n {env['vdd']})", clock=clock, control=control,
                bit0=bit0, bit1=bit1, step=f"{1 / FREQUENCY / STEPS_PER_CYCLE:.4g}", stop=f"{stop:.6g}",
                table=env["dir"] / "search.txt", waves=" ".join(TAP_WAVES))
    _, seconds = run_ngspice(deck, env["dir"], "search")
    edges = rising_edges(read_table(env["dir"] / "search.txt"), env["vdd"] / 2)
    delays = []
    for step in steps:
        try:
            chain = edge_chain(edges, step["measured"])
        except ValueError:
            # the pulse died in a step far slower than one period
            delays.append(np.nan)
            continue
        late = chain[-1] > step["start"] + step["cycles"] * step["period"]
        delays.append(np.nan if late else float(np.sum(spacings(chain))))
    delays = np.array(delays)
    band = chosen_band(steps, delays, window)
    chosen = band_steps(steps, band, delays)
    vctrl = at_period(delays[chosen], np.array([[steps[index]["vctrl"]] for index in chosen]), 1 / FREQUENCY)
    return band, float(vctrl[0]), cpu + seconds


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    # the band search keeps VCTRL between vwin's trips, so the band is chosen inside them
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    window = comparator_window(*measure_trips(env, env["dir"] / "vwin"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    band, vctrl, cpu = one_period_point(env, window, cpu)

    vdd, period = env["vdd"], 1 / FREQUENCY
    start = POWER_UP + SETTLE
    stop = start + (RIPPLE_PERIODS + 1) / RIPPLE_FREQUENCY
    cycles = int((stop - POWER_UP) / period) - 2
    bits = (pwl([(0, vdd * (band & 1))]), pwl([(0, vdd * (band >> 1))]))
    deck = fill(ROOT / "tb/line.cir", head=deck_head(env, "Hundel supply bench", "spice/dline.spice"),
                temp=env["temp"], supply=f"pwl({pwl(ripple_supply(vdd, start, stop))})",
                clock=pwl([(0.0, 0.0)] + clock_points([POWER_UP], period, cycles, vdd, EDGE)),
                control=pwl([(0, vctrl)]), bit0=bits[0], bit1=bits[1],
                step=f"{period / 200:.4g}", stop=f"{stop:.6g}", table=env["dir"] / "ripple.txt",
                waves=" ".join(TAP_WAVES))
    _, seconds = run_ngspice(deck, env["dir"], "ripple")
    cpu += seconds

    table = read_table(env["dir"] / "ripple.txt")
    level = vdd / 2
    reference = POWER_UP + EDGE / 2 + period * np.arange(cycles)
    first = start + 1 / RIPPLE_FREQUENCY
    edges = rising_edges(table, level)
    kept = reference[(reference > first) & (reference < stop - 2 * period)]
    if kept.size * period < (RIPPLE_PERIODS - 1) / RIPPLE_FREQUENCY:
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
