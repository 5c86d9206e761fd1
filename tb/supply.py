#!/usr/bin/env python3
"""Supply bench: last-tap error at 600 MHz with 10 mV peak-to-peak of 50 MHz ripple on VDD, loop open and closed."""

import math
import re
from pathlib import Path

import numpy as np

from bench import ROOT, BenchError, deck_head, emit, environment, main_guard, run_ngspice
from measure import crossings, read_table
from spacing import EDGE, POWER_UP, STEPS_PER_CYCLE, WARM
from tap_edges import clock_points, edge_chain, fill, one_period_voltage, pwl, rising_edges
from taps import CHANGE, FREQUENCY, SETTLE_CYCLES, band_name, control_for_delay, corner_table

RIPPLE_PP = 10e-3
RIPPLE_FREQUENCY = 50e6
RIPPLE_PERIODS = 3
POINTS_PER_RIPPLE = 40
STEPS_PER_PERIOD = 200
LOOP_WAVES = tuple(f"v(ph{k})" for k in range(8)) + ("v(x1.fb)", "v(x1.vctrl)", "v(ck4)", "v(acq)", "v(x1.up)", "v(x1.dn)")
CK4_DIVIDE = 4

# Closed-loop checks. A loop that never closed leaves VCTRL on its source, so the ripple's tone on
# VCTRL stays near zero, and a loop that closed but ran off leaves the line away from one period.
# A released VCTRL with the detector idle carries nearly the same tone through the supply's
# coupling (0.111 mV at tt and ss_hot), so the detector must also pulse UP and DN every cycle.
VCTRL_RIPPLE_FLOOR = 0.03e-3
LOCK_ERROR_BOUND = 8e-12
DRIFT_BOUND = 3e-12

# ACQ must follow a CK4 rising edge by the kit flop's clock-to-output delay
ACQ_DELAY_LIMIT = 1e-9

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


def window_pattern(path=ROOT / "rtl/hundel_ctrl.sv"):
    """Frame and acquire cycles of the locked ACQ pattern as hundel_ctrl declares them."""
    text = Path(path).read_text()
    values = []
    for name in ("FRAME_CYCLES", "ACQUIRE_CYCLES"):
        found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not found:
            raise BenchError(f"{name} not found in {path}")
        values.append(int(found.group(1)))
    frame, high = values
    if not 0 < high < frame:
        raise BenchError(f"ACQ high for {high} of {frame} CK4 cycles")
    return frame, high


def acquire_levels(count, first_high, frame, high):
    """Whether the locked logic holds ACQ high after each of count CK4 edges.

    ACQ rises on the edge first_high and on every frame-th edge from there, and stays high for
    high edges, as the slot counter of hundel_ctrl sets it in lock.
    """
    if count < 1 or frame < 2 or not 0 < high < frame:
        raise ValueError("a pattern needs edges and 0 < high < frame")
    return np.array([(index - first_high) % frame < high for index in range(count)])


def acq_points(edges, levels, vdd, delays, ramp):
    """PWL of ACQ: low out of reset, then each change of level crossing vdd / 2 at its CK4 edge plus
    the flop's delay for that sense, on a straight ramp of the given length."""
    edges = np.asarray(edges, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    if edges.size < 2 or edges.shape != levels.shape or np.any(np.diff(edges) <= 0):
        raise ValueError("rising CK4 edges in order, one level each")
    if not (0 < ramp < np.min(np.diff(edges)) and all(0 < delay < np.min(np.diff(edges)) for delay in delays)):
        raise ValueError("flop delay and ramp must be positive and under a CK4 period")
    points = [(0.0, 0.0)]
    previous = False
    for edge, level in zip(edges, levels):
        if level != previous:
            middle = edge + delays[0 if level else 1]
            points += [(middle - ramp / 2, vdd * previous), (middle + ramp / 2, vdd * level)]
            previous = level
    return points


def flop_figures(time, clock, output, vdd):
    """Rising and falling clock-to-output delays of a toggling flop, and the straight ramp that
    matches its output's 20 to 80% time."""
    time = np.asarray(time, dtype=float)
    clock_edges = crossings(time, clock, vdd / 2, "rise")
    if clock_edges.size < 2:
        raise ValueError("two or more clock edges needed")
    delays, slopes = [], []
    for sense, low, high in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
        middles = crossings(time, output, vdd / 2, sense)
        starts = crossings(time, output, low * vdd, sense)
        ends = crossings(time, output, high * vdd, sense)
        if middles.size == 0 or not starts.size == ends.size == middles.size:
            raise ValueError(f"no clean {sense} of the flop's output")
        before = np.searchsorted(clock_edges, middles) - 1
        if np.any(before < 0):
            raise ValueError(f"flop output {sense}s before the first clock edge")
        lags = middles - clock_edges[before]
        if np.any(lags <= 0) or np.ptp(lags) > 1e-12:
            raise ValueError(f"flop {sense} delays not one value")
        delays.append(float(np.mean(lags)))
        slopes.append(float(np.mean(ends - starts)))
    return delays, float(np.mean(slopes)) / 0.6


def flop_run(env, cycles=6):
    """The kit flop that drives ACQ at the corner: rising and falling delays, ramp, CPU seconds."""
    vdd, period = env["vdd"], CK4_DIVIDE / FREQUENCY
    start = 1e-9
    deck = fill(ROOT / "tb/supply_flop.cir", head=deck_head(env, "Hundel supply bench, ACQ flop"), temp=env["temp"],
                vdd=f"{vdd:g}", reset=pwl([(0.0, 0.0), (start / 2, 0.0), (start / 2 + EDGE, vdd)]),
                delay=f"{start:.4g}", edge=f"{EDGE:.4g}", high=f"{period / 2 - EDGE:.6g}", period=f"{period:.6g}",
                step=f"{period / 400:.4g}", stop=f"{start + cycles * period:.6g}", table=env["dir"] / "flop.txt")
    _, seconds = run_ngspice(deck, env["dir"], "flop")
    table = read_table(env["dir"] / "flop.txt")
    try:
        delays, ramp = flop_figures(table["time"], table["v(ck4)"], table["v(acq)"], vdd)
    except ValueError as error:
        raise BenchError(f"flop run: {error}") from None
    return delays, ramp, seconds


def ck4_grid(measured, start, stop, period=CK4_DIVIDE / FREQUENCY):
    """CK4 rising edges from start to stop on the grid of the first measured edge after start.

    Every measured edge in that span must lie within a tenth of a CK4 period of the grid.
    """
    measured = np.asarray(measured, dtype=float)
    measured = measured[measured > start]
    if measured.size == 0 or measured[0] >= stop:
        raise ValueError("no CK4 rising edge")
    grid = measured[0] + period * np.arange(int((stop - measured[0]) / period) + 1)
    kept = measured[measured < stop]
    nearest = np.abs(kept[:, None] - grid[None, :]).min(axis=1)
    if kept.size != grid[grid < kept[-1] + period / 2].size or np.any(nearest > period / 10):
        raise ValueError("CK4 edges off a grid of four reference cycles")
    return grid


def follow_delays(clock, levels, rises, falls, limit=ACQ_DELAY_LIMIT):
    """Delay of every ACQ edge after the CK4 edge that should have made it.

    ACQ starts low from the flop's reset. The pattern's rising and falling edges must each have
    exactly one ACQ edge of that sense within limit after them, and ACQ may have no other edge.
    """
    clock = np.asarray(clock, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    if clock.shape != levels.shape or clock.size < 2:
        raise ValueError("one level for each CK4 edge")
    changes = np.nonzero(levels != np.concatenate(([False], levels[:-1])))[0]
    delays = []
    for sense, edges in (("rising", np.asarray(rises, float)), ("falling", np.asarray(falls, float))):
        wanted = clock[[index for index in changes if levels[index] == (sense == "rising")]]
        if edges.size != wanted.size:
            raise ValueError(f"{edges.size} {sense} ACQ edges where the pattern has {wanted.size}")
        lags = edges - wanted
        if np.any(lags <= 0) or np.any(lags > limit):
            raise ValueError(f"{sense} ACQ edge {np.max(np.abs(lags)) * 1e12:.0f} ps from its CK4 edge")
        delays.append(lags)
    return np.concatenate(delays)


def tone_amplitude(time, values, frequency, start, periods, points=200):
    """Amplitude of the tone at frequency over whole periods from start, on a uniform resample."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = start + periods / frequency
    if periods < 1 or time.size < 2 or time.shape != values.shape or time[0] > start or time[-1] < stop:
        raise ValueError("the wave must cover whole periods from start")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite sample")
    grid = start + np.arange(periods * points) / (points * frequency)
    samples = np.interp(grid, time, values)
    samples = samples - np.mean(samples)
    turn = 2 * np.pi * frequency * (grid - start)
    return float(2 * abs(np.mean(samples * np.exp(-1j * turn))))


def missing_pulses(ph0, up, dn, period=1 / FREQUENCY):
    """Reference cycles without exactly one UP and one DN rising edge within half a period of PH0.

    In lock both halves of the detector set on every cycle, UP on PH0 and DN on FB, which falls
    within a few picoseconds of the next PH0.
    """
    ph0 = np.asarray(ph0, dtype=float)
    if ph0.size == 0 or not np.all(np.isfinite(ph0)):
        raise ValueError("PH0 edges needed")
    missing = 0
    for edge in ph0:
        counts = [np.count_nonzero((np.asarray(rises) >= edge - period / 2) & (np.asarray(rises) < edge + period / 2))
                  for rises in (up, dn)]
        missing += counts != [1, 1]
    return missing


def period_means(values, cycles_per_period):
    """Mean of each whole ripple period of values."""
    values = np.asarray(values, dtype=float)
    count = values.size // cycles_per_period if cycles_per_period > 0 else 0
    if count < 1:
        raise ValueError("one ripple period of values needed")
    return values[:count * cycles_per_period].reshape(count, cycles_per_period).mean(axis=1)


def closed_loop_faults(vctrl_ripple, lock_error, drift_error, idle_cycles):
    """Reasons why the released loop was not shown to hold lock; none when it was."""
    faults = []
    if idle_cycles != 0:
        faults.append(f"{idle_cycles} closed cycles without one UP and one DN pulse from the detector")
    if not vctrl_ripple > VCTRL_RIPPLE_FLOOR:
        faults.append(f"VCTRL carries {vctrl_ripple * 1e3:.3f} mV of the ripple, not over "
                      f"{VCTRL_RIPPLE_FLOOR * 1e3:g} mV, so the loop did not follow it")
    if not abs(lock_error) <= LOCK_ERROR_BOUND:
        faults.append(f"lock error {lock_error * 1e12:+.2f} ps in the last ripple period, "
                      f"beyond {LOCK_ERROR_BOUND * 1e12:g} ps")
    if not abs(drift_error) <= DRIFT_BOUND:
        faults.append(f"drift {drift_error * 1e12:+.2f} ps over the closed periods, beyond {DRIFT_BOUND * 1e12:g} ps")
    return faults


def ip_deck(env, band, title, supply, hold, release, stop, cycles, step, table, acq, enabled=True):
    vdd, period = env["vdd"], 1 / FREQUENCY
    enable = POWER_UP + ENABLE * period if enabled else stop
    return fill(ROOT / "tb/supply_loop.cir", head=deck_head(env, title, "spice/dline.spice", "spice/hundel.spice"),
                temp=env["temp"], supply=pwl(supply),
                clock=pwl([(0.0, 0.0)] + clock_points([POWER_UP], period, cycles, vdd, EDGE)),
                bit0=f"{vdd * (band & 1):g}", bit1=f"{vdd * (band >> 1):g}",
                reset=pwl([(0.0, 0.0), (POWER_UP / 2, 0.0), (POWER_UP / 2 + EDGE, vdd)]),
                enable=pwl([(0.0, 0.0), (enable, 0.0), (enable + EDGE, vdd)]),
                acq=pwl(acq), hold=pwl(hold), release=pwl(release), threshold=f"{vdd / 2:g}", step=f"{step:.4g}",
                stop=f"{stop:.6g}", table=table, waves=" ".join(LOOP_WAVES))


def read_ip_table(path):
    table = read_table(path)
    return {("v(fb)" if name == "v(x1.fb)" else name): wave for name, wave in table.items()}


def calibration_run(env, band, voltages):
    """Line delay (PH0 to FB) of the IP at two held VCTRL steps and its CK4 edges, no ripple, EN low, ACQ low."""
    vdd, period = env["vdd"], 1 / FREQUENCY
    first = WARM
    change = POWER_UP + (first + CHANGE) * period
    second = first + SETTLE_CYCLES
    stop = POWER_UP + (second + 1.75) * period
    hold = [(0.0, voltages[0]), (change, voltages[0]), (change + 0.1e-9, voltages[1])]
    deck = ip_deck(env, band, "Hundel supply bench, lock point", [(0.0, vdd)], hold, [(0.0, vdd)], stop,
                   second + 2, period / STEPS_PER_CYCLE, env["dir"] / "calibration.txt", [(0.0, 0.0)], enabled=False)
    _, seconds = run_ngspice(deck, env["dir"], "calibration")
    table = read_ip_table(env["dir"] / "calibration.txt")
    edges = rising_edges(table, vdd / 2)
    delays = []
    for cycle in (first, second):
        try:
            chain = edge_chain(edges, POWER_UP + cycle * period)
        except ValueError as error:
            raise BenchError(f"calibration run: {error}") from None
        delays.append(float(chain[-1] - chain[0]))
    ck4 = crossings(table["time"], table["v(ck4)"], vdd / 2, "rise")
    return delays, ck4, seconds


def ripple_times(period=1 / FREQUENCY):
    """Start of the open-loop period, release, start of the closed-loop periods and stop of the ripple run."""
    open_first = POWER_UP + LEAD_IN
    release = open_first + OPEN_PERIODS / RIPPLE_FREQUENCY + 2 * period
    first = release + LOOP_SETTLE
    stop = first + RIPPLE_PERIODS / RIPPLE_FREQUENCY + 3 * period
    return open_first, release, first, stop


def ripple_run(env, band, vctrl, ck4, frame, high, flop):
    """The IP with ripple on VDD: PH0 and FB edges with VCTRL held and then with the loop closed.

    ACQ follows the locked logic's pattern from the calibration run's CK4 edges on, with a
    rising edge on the first CK4 edge of the closed periods, each edge late by the flop's delay.
    """
    vdd, period = env["vdd"], 1 / FREQUENCY
    open_first, release, first, stop = ripple_times(period)
    cycles = int((stop - POWER_UP) / period) + 1
    try:
        clock = ck4_grid(ck4, POWER_UP, stop)
    except ValueError as error:
        raise BenchError(f"calibration run: {error}") from None
    levels = acquire_levels(clock.size, int(np.searchsorted(clock, first)), frame, high)
    deck = ip_deck(env, band, "Hundel supply bench, ripple", ripple_supply(vdd, 0.0, stop),
                   [(0.0, vctrl)], [(0.0, vdd), (release, vdd), (release + EDGE, 0.0)], stop, cycles,
                   period / STEPS_PER_PERIOD, env["dir"] / "ripple.txt", acq_points(clock, levels, vdd, *flop))
    _, seconds = run_ngspice(deck, env["dir"], "ripple")
    table = read_ip_table(env["dir"] / "ripple.txt")
    time = table["time"]

    # ACQ against the CK4 of this run
    try:
        measured = crossings(time, table["v(ck4)"], vdd / 2, "rise")
        ck4_grid(measured, POWER_UP, stop)
        follows = measured[(measured > POWER_UP) & (measured < stop - ACQ_DELAY_LIMIT)]
        cut = follows[-1] + ACQ_DELAY_LIMIT
        rises, falls = (crossings(time, table["v(acq)"], vdd / 2, sense) for sense in ("rise", "fall"))
        acq = follow_delays(follows, levels[:follows.size], rises[rises < cut], falls[falls < cut])
    except (ValueError, IndexError) as error:
        raise BenchError(f"ripple run: {error}") from None
    changes = levels != np.concatenate(([False], levels[:-1]))
    in_closed = int(np.count_nonzero(changes & (clock > first) & (clock < stop - ACQ_DELAY_LIMIT)))

    reference = reference_edges(POWER_UP, cycles)
    edges = rising_edges(table, vdd / 2)
    open_kept = kept_edges(reference, open_first, release, OPEN_PERIODS)
    kept = kept_edges(reference, first, stop, RIPPLE_PERIODS)
    under = (time > first) & (time < kept[-1])
    vctrl_wave = table["v(x1.vctrl)"]
    tones = (tone_amplitude(time, vctrl_wave, RIPPLE_FREQUENCY, open_first, OPEN_PERIODS),
             tone_amplitude(time, vctrl_wave, RIPPLE_FREQUENCY, first, RIPPLE_PERIODS))
    taps = tap_chains(edges, kept)
    idle = missing_pulses(taps[:, 0], *(crossings(time, table[name], vdd / 2, "rise") for name in ("v(x1.up)", "v(x1.dn)")))
    return ((tap_chains(edges, open_kept), open_kept), (taps, kept),
            peak_to_peak(vctrl_wave[under]), tones, (acq, in_closed), idle, seconds)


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
    delays, ck4, seconds = calibration_run(env, band, steps)
    cpu += seconds
    lock = control_for_delay(steps, delays, period)

    frame, high = window_pattern()
    flop_delays, ramp, seconds = flop_run(env)
    cpu += seconds
    (open_taps, open_kept), (taps, kept), vctrl_pp, tones, (acq, acq_closed), idle, seconds = \
        ripple_run(env, band, lock, ck4, frame, high, (flop_delays, ramp))
    cpu += seconds
    line = taps[:, 1] - taps[:, 0]
    open_line = open_taps[:, 1] - open_taps[:, 0]
    cycles = round(FREQUENCY / RIPPLE_FREQUENCY)
    lock_last = float(period_means(line, cycles)[-1]) - period
    drift_error = drift(taps[:, 1] - kept, cycles)

    emit("jitter_pp_ps", peak_to_peak(edge_errors(kept, taps[:, 1])) * 1e12)
    emit("line_pp_ps", peak_to_peak(line) * 1e12)
    emit("open_jitter_pp_ps", peak_to_peak(edge_errors(open_kept, open_taps[:, 1])) * 1e12)
    emit("open_line_pp_ps", peak_to_peak(open_line) * 1e12)
    emit("line_transfer", peak_to_peak(line) / peak_to_peak(open_line))
    emit("lock_error_ps", (float(np.mean(line)) - period) * 1e12)
    emit("lock_error_last_ps", lock_last * 1e12)
    emit("period_pp_ps", period_peak_to_peak(taps[:, 1] - kept, cycles) * 1e12)
    emit("drift_ps", drift_error * 1e12)
    emit("vctrl_pp_mv", vctrl_pp * 1e3)
    emit("vctrl_ripple_mv", tones[1] * 1e3)
    emit("open_vctrl_ripple_mv", tones[0] * 1e3)
    emit("idle_cycles", idle)
    emit("acq_edges_closed", acq_closed)
    emit("flop_rise_ps", flop_delays[0] * 1e12)
    emit("flop_fall_ps", flop_delays[1] * 1e12)
    emit("flop_ramp_ps", ramp * 1e12)
    emit("acq_delay_ps", float(np.mean(acq)) * 1e12)
    emit("band", band)
    emit("vctrl_v", vctrl)
    emit("vctrl_lock_v", lock)
    emit("cpu_s", cpu)

    faults = closed_loop_faults(tones[1], lock_last, drift_error, idle)
    if faults:
        raise BenchError("loop not shown closed: " + "; ".join(faults))


if __name__ == "__main__":
    main_guard(main)
