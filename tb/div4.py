#!/usr/bin/env python3
"""div4 bench: ckin and div4 on a clock that steps up in frequency until the count breaks."""

import math

import numpy as np

from bench import ROOT, BenchError, deck_head, emit, environment, main_guard, run_ngspice
from measure import crossings, read_table
from tap_edges import fill

STEPS_MHZ = (600, 720, 800, 900, 1000, 1200, 1600, 2000, 2400, 3200, 4000, 4800)
CYCLES_PER_STEP = 16
RESET_CYCLES = 4
SETTLE_CYCLES = 4
EDGE = 50e-12
RATIO = 4


def clock_steps(steps_mhz=STEPS_MHZ, cycles=CYCLES_PER_STEP, edge=EDGE):
    """PWL corner points of the clock source and the time window of each step.

    Every cycle starts with a rising ramp, so a window opens and closes on a cycle boundary.
    The reset and settling cycles run at the first step frequency ahead of the first window.
    """
    points = [(0.0, 0.0)]
    windows = []
    time = 100e-12

    def cycle(period):
        nonlocal time
        points.extend([(time, 0.0), (time + edge, 1.0),
                       (time + period / 2, 1.0), (time + period / 2 + edge, 0.0)])
        time += period

    lead = 1e-6 / steps_mhz[0]
    for _ in range(RESET_CYCLES):
        cycle(lead)
    release = time - lead / 4
    for _ in range(SETTLE_CYCLES):
        cycle(lead)

    for frequency in steps_mhz:
        period = 1e-6 / frequency
        start = time
        for _ in range(cycles):
            cycle(period)
        windows.append((frequency, start, time))
    return points, release, windows


def _edge_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"no {name} edges")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"non-finite {name} edge time")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} edges are not in time order")
    return array


def divider_fmax(ck_rise, ck4_rise, windows, ratio=RATIO):
    """Highest step frequency reached before the first miscount, and each step's verdict.

    Each CK4 rising edge is credited to the CK rising edge nearest to it less the CK to CK4
    delay, where that delay is the median seen in the first step. Two successive CK4 edges
    must then be exactly ratio CK edges apart, across step boundaries too. Crediting by delay
    rather than to the last CK edge keeps a sound divider from failing at a step boundary when
    its delay passes one input period. The rule holds while the delay drifts by less than half
    a period from the first step, which is true wherever the Johnson loop still closes.
    """
    ck = _edge_array(ck_rise, "CK")
    ck4 = _edge_array(ck4_rise, "CK4")
    if not windows:
        raise ValueError("no steps")
    for index, (frequency, start, stop) in enumerate(windows):
        if not all(math.isfinite(value) for value in (frequency, start, stop)) or stop <= start:
            raise ValueError(f"step {index} is malformed: {frequency, start, stop}")
        if index and start < windows[index - 1][2]:
            raise ValueError(f"step {index} overlaps the step before it")

    _, first_start, first_stop = windows[0]
    first = ck4[(ck4 >= first_start) & (ck4 < first_stop)]
    before = np.searchsorted(ck, first, side="left") - 1
    if first.size == 0 or np.any(before < 0):
        raise ValueError("no CK to CK4 delay in the first step")
    delay = float(np.median(first - ck[before]))

    shifted = ck4 - delay
    after = np.clip(np.searchsorted(ck, shifted), 1, ck.size - 1)
    nearer = np.where(np.abs(ck[after] - shifted) < np.abs(ck[after - 1] - shifted), after, after - 1)
    position = nearer + 1
    verdicts = []
    for frequency, start, stop in windows:
        inside = np.nonzero((ck4 >= start) & (ck4 < stop))[0]
        ck_count = int(np.count_nonzero((ck >= start) & (ck < stop)))
        gaps = [int(position[j] - position[j - 1]) for j in inside if j > 0]
        right = (ck_count >= 2 * ratio
                 and len(gaps) == len(inside)
                 and all(gap == ratio for gap in gaps)
                 and len(inside) >= ck_count // ratio - 1)
        verdicts.append((frequency, right))

    fmax = 0.0
    for frequency, right in verdicts:
        if not right:
            break
        fmax = max(fmax, frequency)
    return fmax, verdicts


def build_deck(env, points, release, windows):
    vdd = env["vdd"]
    step = 1e-6 / max(STEPS_MHZ) / 50
    return fill(ROOT / "tb/div4.cir", head=deck_head(env, "div4 bench"),
                clock=" ".join(f"{time:.6e} {value * vdd:.4g}" for time, value in points),
                release=f"{release:.6e}", released=f"{release + EDGE:.6e}", step=f"{step:.4e}",
                stop=f"{windows[-1][2]:.6e}", table=env["dir"] / "div4.txt")


def measure(env, table, windows):
    data = read_table(table)
    try:
        time, ck, ck4, current = (data[name] for name in ("time", "v(ck)", "v(ck4)", "i(vdiv)"))
    except KeyError as missing:
        raise BenchError(f"{table}: no column {missing}") from None
    half = env["vdd"] / 2
    fmax, verdicts = divider_fmax(crossings(time, ck, half), crossings(time, ck4, half), windows)

    _, start, stop = windows[0]
    inside = (time >= start) & (time <= stop)
    power = env["vdd"] * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return fmax, verdicts, power


def main():
    env = environment()
    points, release, windows = clock_steps()
    log, seconds = run_ngspice(build_deck(env, points, release, windows), env["dir"], "div4")
    fmax, verdicts, power = measure(env, env["dir"] / "div4.txt", windows)
    for frequency, right in verdicts:
        print(f"step {frequency} MHz: {'counts' if right else 'miscounts'}")
    emit("fmax_mhz", fmax)
    emit("power_uw", power * 1e6)
    emit("cpu_s", seconds)


if __name__ == "__main__":
    main_guard(main)
