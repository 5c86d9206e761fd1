#!/usr/bin/env python3
"""Supply bench: last-tap error at 600 MHz with 10 mV peak-to-peak of 50 MHz ripple on VDD, loop open and closed."""

import math

import numpy as np

from bench import ROOT, BenchError, deck_head, emit, environment, main_guard, run_ngspice
from measure import read_table
from spacing import EDGE, POWER_UP, STEPS_PER_CYCLE, WARM
from tap_edges import clock_points, edge_chain, fill, one_period_voltage, pwl, rising_edges
from taps import CHANGE, FREQUENCY, SETTLE_CYCLES, band_name, control_for_delay, corner_table

RIPPLE_PP = 10e-3
RIPPLE_FREQUENCY = 50e6
RIPPLE_PERIODS = 3
POINTS_PER_RIPPLE = 40
STEPS_PER_PERIOD = 200
LOOP_WAVES = tuple(f"v(ph{k})" for k in range(8)) + ("v(x1.fb)", "v(x1.vctrl)")

# The calibration run holds VCTRL at the table's one-period point plus and minus CALIBRATION of
# line delay and interpolates the IP's own lock point between them. At ss_hot the IP's line is
# about 10 mV faster than the line bench's, which the loop would take 60 cycles to take up.
CALIBRATION = 50e-12

# Ripple run: the ripple runs from the start, EN rises in the third cycle, and VCTRL is held until
# one ripple period has given the open-loop figure. That period starts LEAD_IN after the clock,
# because the line's delay still moves by 1 to 4 ps a cycle over its first five clocked cycles.
# With 8 ns the open-loop figure at ss_hot read 15.4 ps against 16.4 ps with 14 ns.
ENABLE = 2.75
LEAD_IN = 14e-9
OPEN_PERIODS = 1

# After the release the loop takes up its static phase error and what the calibration missed,
# falling by about 0.87 a cycle at ss_hot, before the closed-loop periods are measured. Starting
# them anywhere from 15 to 25 ns gives the row the same figure at every corner. From 10 ns it read
# 20.5 ps at ss_hot.
LOOP_SETTLE = 15e-9


def ripple_supply(vdd, start, stop):
    """VDD, then a sine of RIPPLE_PP peak-to-peak from start on, as PWL points."""
    points = [(0.0, vdd), (start, vdd)]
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


def reference_edges(start, cycles, period=1 / FREQUENCY):
    return start + EDGE / 2 + period * np.arange(cycles)


def tap_chains(edges, kept):
    """PH0 and FB edge of the chain that follows each kept reference edge."""
    chains = []
    for edge in kept:
        try:
            chain = edge_chain(edges, edge)
        except ValueError as error:
            raise BenchError(f"ripple run: {error}") from None
        chains.append((chain[0], chain[-1]))
    return np.array(chains)


def kept_edges(reference, first, stop, periods, period=1 / FREQUENCY):
    """Reference edges under ripple. The clock runs on to the stop, because an edge with none behind
    it in the line leaves FB 2 to 6 ps late."""
    kept = reference[(reference > first) & (reference < stop - 2 * period)]
    if kept.size * period < periods / RIPPLE_FREQUENCY - period:
        raise BenchError(f"only {kept.size} reference edges under ripple")
    return kept


def ip_deck(env, band, title, supply, hold, release, stop, cycles, step, table, enabled=True):
    vdd, period = env["vdd"], 1 / FREQUENCY
    enable = POWER_UP + ENABLE * period if enabled else stop
    return fill(ROOT / "tb/supply_loop.cir", head=deck_head(env, title, "spice/dline.spice", "spice/hundel.spice"),
                temp=env["temp"], supply=pwl(supply),
                clock=pwl([(0.0, 0.0)] + clock_points([POWER_UP], period, cycles, vdd, EDGE)),
                bit0=f"{vdd * (band & 1):g}", bit1=f"{vdd * (band >> 1):g}",
                reset=pwl([(0.0, 0.0), (POWER_UP / 2, 0.0), (POWER_UP / 2 + EDGE, vdd)]),
                enable=pwl([(0.0, 0.0), (enable, 0.0), (enable + EDGE, vdd)]),
                hold=pwl(hold), release=pwl(release), threshold=f"{vdd / 2:g}", step=f"{step:.4g}",
                stop=f"{stop:.6g}", table=table, waves=" ".join(LOOP_WAVES))


def read_ip_table(path):
    table = read_table(path)
    return {("v(fb)" if name == "v(x1.fb)" else name): wave for name, wave in table.items()}


def calibration_run(env, band, voltages):
    """Line delay (PH0 to FB) of the IP at two held VCTRL steps, no ripple, EN low."""
    vdd, period = env["vdd"], 1 / FREQUENCY
    first = WARM
    change = POWER_UP + (first + CHANGE) * period
    second = first + SETTLE_CYCLES
    stop = POWER_UP + (second + 1.75) * period
    hold = [(0.0, voltages[0]), (change, voltages[0]), (change + 0.1e-9, voltages[1])]
    deck = ip_deck(env, band, "Hundel supply bench, lock point", [(0.0, vdd)], hold, [(0.0, vdd)], stop,
                   second + 2, period / STEPS_PER_CYCLE, env["dir"] / "calibration.txt", enabled=False)
    _, seconds = run_ngspice(deck, env["dir"], "calibration")
    edges = rising_edges(read_ip_table(env["dir"] / "calibration.txt"), vdd / 2)
    delays = []
    for cycle in (first, second):
        try:
            chain = edge_chain(edges, POWER_UP + cycle * period)
        except ValueError as error:
            raise BenchError(f"calibration run: {error}") from None
        delays.append(float(chain[-1] - chain[0]))
    return delays, seconds


def ripple_times(period=1 / FREQUENCY):
    """Start of the open-loop period, release, start of the closed-loop periods and stop of the ripple run."""
    open_first = POWER_UP + LEAD_IN
    release = open_first + OPEN_PERIODS / RIPPLE_FREQUENCY + 2 * period
    first = release + LOOP_SETTLE
    stop = first + RIPPLE_PERIODS / RIPPLE_FREQUENCY + 3 * period
    return open_first, release, first, stop


def ripple_run(env, band, vctrl):
    """The IP with ripple on VDD: PH0 and FB edges with VCTRL held and then with the loop closed."""
    vdd, period = env["vdd"], 1 / FREQUENCY
    open_first, release, first, stop = ripple_times(period)
    cycles = int((stop - POWER_UP) / period) + 1
    deck = ip_deck(env, band, "Hundel supply bench, ripple", ripple_supply(vdd, 0.0, stop),
                   [(0.0, vctrl)], [(0.0, vdd), (release, vdd), (release + EDGE, 0.0)], stop, cycles,
                   period / STEPS_PER_PERIOD, env["dir"] / "ripple.txt")
    _, seconds = run_ngspice(deck, env["dir"], "ripple")
    table = read_ip_table(env["dir"] / "ripple.txt")
    reference = reference_edges(POWER_UP, cycles)
    edges = rising_edges(table, vdd / 2)
    open_kept = kept_edges(reference, open_first, release, OPEN_PERIODS)
    kept = kept_edges(reference, first, stop, RIPPLE_PERIODS)
    under = (table["time"] > first) & (table["time"] < kept[-1])
    return ((tap_chains(edges, open_kept), open_kept), (tap_chains(edges, kept), kept),
            peak_to_peak(table["v(x1.vctrl)"][under]), seconds)


def period_peak_to_peak(errors, cycles_per_period):
    """Largest peak-to-peak within one ripple period, which a slow drift of the loop does not reach."""
    errors = np.asarray(errors, dtype=float)
    if cycles_per_period < 2 or errors.size < cycles_per_period:
        raise ValueError("one ripple period of edges needed")
    return max(peak_to_peak(errors[start:start + cycles_per_period])
               for start in range(0, errors.size - cycles_per_period + 1, cycles_per_period))


def drift(errors, cycles_per_period):
    """Mean of the last ripple period less that of the first: what the loop has not yet settled."""
    errors = np.asarray(errors, dtype=float)
    if cycles_per_period < 1 or errors.size < 2 * cycles_per_period:
        raise ValueError("two ripple periods of edges needed")
    return float(np.mean(errors[-cycles_per_period:]) - np.mean(errors[:cycles_per_period]))


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    # The band and the line's one-period point come from the taps bench's line table, which its
    # nominal run measures with the same deck and window at every corner.
    band, tables, _ = corner_table(env["corner"])
    delay_table = tables[band]
    period = 1 / FREQUENCY
    vctrl = one_period_voltage(*delay_table, period)
    if vctrl is None:
        raise BenchError(f"band {band_name(band)} of the line table does not reach one period")
    cpu = 0.0

    steps = [control_for_delay(*delay_table, period + CALIBRATION), control_for_delay(*delay_table, period - CALIBRATION)]
    delays, seconds = calibration_run(env, band, steps)
    cpu += seconds
    lock = control_for_delay(steps, delays, period)

    (open_taps, open_kept), (taps, kept), vctrl_pp, seconds = ripple_run(env, band, lock)
    cpu += seconds
    line = taps[:, 1] - taps[:, 0]
    open_line = open_taps[:, 1] - open_taps[:, 0]

    emit("jitter_pp_ps", peak_to_peak(edge_errors(kept, taps[:, 1])) * 1e12)
    emit("line_pp_ps", peak_to_peak(line) * 1e12)
    emit("open_jitter_pp_ps", peak_to_peak(edge_errors(open_kept, open_taps[:, 1])) * 1e12)
    emit("open_line_pp_ps", peak_to_peak(open_line) * 1e12)
    emit("line_transfer", peak_to_peak(line) / peak_to_peak(open_line))
    emit("lock_error_ps", (float(np.mean(line)) - period) * 1e12)
    cycles = round(FREQUENCY / RIPPLE_FREQUENCY)
    emit("period_pp_ps", period_peak_to_peak(taps[:, 1] - kept, cycles) * 1e12)
    emit("drift_ps", drift(taps[:, 1] - kept, cycles) * 1e12)
    emit("vctrl_pp_mv", vctrl_pp * 1e3)
    emit("band", band)
    emit("vctrl_v", vctrl)
    emit("vctrl_lock_v", lock)
    emit("cpu_s", cpu)


if __name__ == "__main__":
    main_guard(main)
