#!/usr/bin/env python3
"""Spacing bench: systematic tap spacing at nominal devices in every band at 300, 450 and 600 MHz."""

import math
import resource

import numpy as np

from bench import ROOT, BenchError, deck_head, emit, environment, main_guard, run_ngspice
from measure import read_table
from tap_edges import TAPS, TAP_WAVES, at_period, clock_points, edge_chain, fill, pwl, rising_edges, spacings
from tuning import comparator_window
from vwin_trips import measure_trips

BANDS = (0, 1, 2, 3)
FREQUENCIES_MHZ = (600, 450, 300)
VCTRL_STEP = 0.05
SEGMENT = 3
EDGE = 50e-12
POWER_UP = 2e-9
STEPS_PER_CYCLE = 50

# the slowest step's last edge must still reach FB before the run ends
TAIL = 10e-9

# VBP follows VCTRL through a pole of 58 to 120 MHz, and while it lags the PMOS and NMOS halves
# of each cell are out of balance, which shows up as alternating spacings. Each VCTRL step
# therefore runs the clock for this long before its first measured cycle. VCTRL only falls, so the
# line only slows down and no pulse in flight is overtaken.
SETTLE = 8e-9



def sweep(window):
    """Both ends of the window and the 50 mV steps between them, fast to slow."""
    low, high = window
    voltages = [high]
    while voltages[-1] - VCTRL_STEP > low + 0.01:
        voltages.append(voltages[-1] - VCTRL_STEP)
    return [round(voltage, 4) for voltage in voltages + [low]]


def cycles(period):
    """Settling cycles, the measured cycle and one more for its edge to reach FB."""
    return math.ceil(SETTLE / period) + 2


def schedule(window, frequencies_mhz=FREQUENCIES_MHZ):
    """Clock segments of one band's run: VCTRL steps, each settled once, then every frequency.

    Each segment runs three cycles and its second cycle is measured, so the edges that share the
    line with the measured one come from the same frequency.
    """
    steps, segments, time = [], [], POWER_UP
    for vctrl in sweep(window):
        first = 1e-6 / frequencies_mhz[0]
        settle = math.ceil(SETTLE / first)
        segments.append((time, first, settle))
        change = time
        time += settle * first
        for frequency in frequencies_mhz:
            period = 1e-6 / frequency
            steps.append(dict(frequency=frequency, vctrl=vctrl, period=period, start=time, cycles=SEGMENT,
                              measured=time + period, change=change))
            segments.append((time, period, SEGMENT))
            time += SEGMENT * period
    return steps, segments, time + TAIL


def sources(steps, segments, vdd, band):
    clock = [(0.0, 0.0)]
    for start, period, count in segments:
        clock += clock_points([start], period, count, vdd, EDGE)
    control = [(0.0, steps[0]["vctrl"])]
    for step in steps:
        if step["vctrl"] != control[-1][1]:
            change = step["change"] - 0.2e-9
            control += [(change, control[-1][1]), (change + 0.1e-9, step["vctrl"])]
    bits = [(0.0, vdd * (band & 1))], [(0.0, vdd * (band >> 1))]
    return pwl(clock), pwl(control), pwl(bits[0]), pwl(bits[1])


def band_deck(env, steps, segments, stop, band, table):
    clock, control, bit0, bit1 = sources(steps, segments, env["vdd"], band)
    step = min(item["period"] for item in steps) / STEPS_PER_CYCLE
    return fill(ROOT / "tb/line.cir", head=deck_head(env, "Hundel spacing bench", "spice/dline.spice"),
                temp=env["temp"], supply=f"pwl(0 0 1n {env['vdd']})", clock=clock, control=control,
                bit0=bit0, bit1=bit1, step=f"{step:.4g}", stop=f"{stop:.6g}", table=table,
                waves=" ".join(TAP_WAVES))


def step_rows(steps, edges):
    """Line delay and the eight spacings of each step, from the edge of its measured cycle.

    A step whose FB edge falls past the step's end, or whose pulse died in the line, is far
    slower than one period. It is kept as NaN, so it can never bracket the period.
    """
    delays, rows = [], []
    for step in steps:
        try:
            chain = edge_chain(edges, step["measured"])
            gaps = spacings(chain)
        except ValueError:
            chain = None
        if chain is None or chain[-1] > step["start"] + step["cycles"] * step["period"]:
            delays.append(np.nan)
            rows.append(np.full(TAPS, np.nan))
            continue
        delays.append(float(np.sum(gaps)))
        rows.append(gaps)
    return np.array(delays), np.array(rows)


def band_points(steps, delays, rows, window):
    """Spacing error of each frequency that the band reaches inside the window."""
    points = {}
    for frequency in sorted({step["frequency"] for step in steps}):
        chosen = [index for index, step in enumerate(steps)
                  if step["frequency"] == frequency and np.isfinite(delays[index])]
        if len(chosen) < 2:
            continue
        period = 1e-6 / frequency
        vctrl = np.array([steps[index]["vctrl"] for index in chosen])
        found = at_period(delays[chosen], np.column_stack([rows[chosen], vctrl]), period)
        if found is None:
            continue
        gaps, voltage = found[:TAPS], found[TAPS]
        if not window[0] <= voltage <= window[1]:
            continue
        points[frequency] = (float(np.max(np.abs(gaps - period / TAPS))), float(voltage), gaps)
    return points


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    # the band search keeps VCTRL between vwin's trips, so only that window is judged
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    window = comparator_window(*measure_trips(env, env["dir"] / "vwin"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    worst, found, lines = 0.0, set(), ["band frequency_mhz vctrl_v err_ps spacings_ps"]
    for band in BANDS:
        steps, segments, stop = schedule(window)
        name = f"band{band}"
        _, seconds = run_ngspice(band_deck(env, steps, segments, stop, band, env["dir"] / f"{name}.txt"), env["dir"], name)
        cpu += seconds
        table = read_table(env["dir"] / f"{name}.txt")
        delays, rows = step_rows(steps, rising_edges(table, env["vdd"] / 2))
        for frequency, (error, voltage, gaps) in band_points(steps, delays, rows, window).items():
            emit(f"band{band}_{frequency}mhz_err_ps", error * 1e12)
            emit(f"band{band}_{frequency}mhz_vctrl_v", voltage)
            lines.append(f"{band:02b} {frequency} {voltage:.4f} {error * 1e12:.2f} "
                         + " ".join(f"{gap * 1e12:.1f}" for gap in gaps))
            worst = max(worst, error)
            found.add(frequency)

    (env["dir"] / "spacing_table.txt").write_text("\n".join(lines) + "\n")
    missing = sorted(set(FREQUENCIES_MHZ) - found)
    if missing:
        raise BenchError(f"no band reaches {missing} MHz inside the window")
    emit("sys_err_ps", worst * 1e12)
    emit("cpu_s", cpu)


if __name__ == "__main__":
    main_guard(main)
