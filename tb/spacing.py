#!/usr/bin/env python3
"""Spacing bench: systematic tap spacing at nominal devices in every band at 300, 450 and 600 MHz."""

import numpy as np

import tuning
from bench import ROOT, BenchError, deck_head, emit, environment, main_guard, run_ngspice
from measure import read_table
from tap_edges import (TAP_WAVES, clock_points, edge_chain, fill, one_period_voltage, pwl, rising_edges,
                       spacing_error, spacings, supply_ramp)
from vwin_trips import control_window

BANDS = (0, 1, 2, 3)
FREQUENCIES_MHZ = (600, 450, 300)
VCTRL_POINTS = 3
EDGE = 50e-12
POWER_UP = 2e-9

# Step limit of the measuring run, a fraction of the fastest period. At tt a limit of a fifth of
# the period put the worst spacing error at 12.3 ps against 7.8 ps with a fiftieth, and up to 6 ps
# off in single bands, because the truncation error alone lets the step grow on the slow edges.
STEPS_PER_CYCLE = 50

# VBP follows VCTRL through a pole of 58 to 120 MHz, and while it lags the PMOS and NMOS halves
# of each cell are out of balance, which shows up as alternating spacings. Each step therefore
# waits this long with the clock stopped.
SETTLE = 8e-9

# The measuring run ends this long after the last point's measured edge has had one period of
# line delay, by which time that edge has left FB (PH0 follows the clock by 0.8 to 1.0 ns).
MEASURE_TAIL = 2e-9

# The delay table run ends this long after the clock edge of its last step, band 11 at the
# window's bottom, whose rising edge reaches FB about 11.7 ns after the clock edge at ss_hot.
# The falling edge that follows is not read.
TABLE_TAIL = 14e-9

# The bias nodes then take many cycles of steady clocking to settle. At tt, nominal devices and
# 0.513 V in band 00, the worst tap error at 600 MHz fell from 11.3 to 8.2, 6.6 and 5.2 ps with
# 0, 2, 4 and 8 clocked cycles before the measured one. Five cycles, as the benches ran before,
# keep the cost down and err high.
WARM = 5


def sweep(window, points=VCTRL_POINTS):
    """VCTRL steps evenly over the window, fast to slow."""
    low, high = window
    return [round(float(voltage), 4) for voltage in np.linspace(high, low, points)]


def table_schedule(window, vdd, bands=BANDS, points=VCTRL_POINTS, tail=None):
    """Steps and stop of a delay table run.

    With a tail the run stops that long after the last step's clock edge, once its rising edge
    has left FB, rather than at the end of that step's clock period.
    """
    steps, stop = tuning.schedule(window, vdd, bands, lambda window, vdd: sweep(window, points))
    if tail is not None:
        if not tail > 0:
            raise ValueError("tail must be positive")
        stop = min(stop, steps[-1]["start"] + tail)
    return steps, stop


def delay_tables(env, window, bands=BANDS, points=VCTRL_POINTS, tail=None):
    """Line delay at each sweep step of every band, from one edge a step; and the CPU seconds."""
    steps, stop = table_schedule(window, env["vdd"], bands, points, tail)
    name = "delays_" + "".join(str(band) for band in bands)
    _, seconds = run_ngspice(tuning.transient_deck(env, steps, stop, "Hundel line delay table", f"{name}.txt"),
                             env["dir"], name)
    results = tuning.step_results(env, steps, read_table(env["dir"] / f"{name}.txt"))
    tables = {}
    for band in bands:
        chosen = [result for result in results if result["band"] == band]
        tables[band] = ([result["vctrl"] for result in chosen], [result["delay"] for result in chosen])
    return tables, seconds


def targets(tables, window, frequencies_mhz=FREQUENCIES_MHZ):
    """Band, frequency and VCTRL of every frequency that a band reaches inside the window."""
    found = []
    for band in sorted(tables):
        for frequency in frequencies_mhz:
            voltage = one_period_voltage(*tables[band], 1e-6 / frequency)
            if voltage is not None and window[0] <= voltage <= window[1]:
                found.append(dict(band=band, frequency=frequency, vctrl=round(voltage, 4)))
    return found


def schedule(points, warm=WARM):
    """Steps of the measuring run: settle with the clock stopped, warm-up cycles, the measured cycle
    and one more, so the edges that share the line with the measured one come at its frequency.
    The run stops once the last measured edge has left FB."""
    steps, time = [], POWER_UP
    for point in points:
        period = 1e-6 / point["frequency"]
        change = time
        time += SETTLE
        steps.append(dict(point, period=period, change=change, start=time, cycles=warm + 2,
                          measured=time + warm * period))
        time += (warm + 2) * period
    return steps, steps[-1]["measured"] + steps[-1]["period"] + MEASURE_TAIL


def sources(steps, vdd):
    clock, control = [(0.0, 0.0)], [(0.0, steps[0]["vctrl"])]
    bit0, bit1 = [(0.0, vdd * (steps[0]["band"] & 1))], [(0.0, vdd * (steps[0]["band"] >> 1))]
    for step in steps:
        clock += clock_points([step["start"]], step["period"], step["cycles"], vdd, EDGE)
        for trace, value in ((control, step["vctrl"]), (bit0, vdd * (step["band"] & 1)),
                             (bit1, vdd * (step["band"] >> 1))):
            trace += [(step["change"], trace[-1][1]), (step["change"] + 0.1e-9, value)]
    return pwl(clock), pwl(control), pwl(bit0), pwl(bit1)


def measuring_deck(env, steps, stop, table):
    clock, control, bit0, bit1 = sources(steps, env["vdd"])
    fastest = min(step["period"] for step in steps)
    return fill(ROOT / "tb/line.cir", head=deck_head(env, "Hundel spacing bench", "spice/dline.spice"),
                temp=env["temp"], supply=f"pwl({pwl(supply_ramp(env['vdd'], POWER_UP / 2))})", clock=clock,
                control=control, bit0=bit0, bit1=bit1, step=f"{fastest / STEPS_PER_CYCLE:.4g}",
                stop=f"{stop:.6g}", table=table, waves=" ".join(TAP_WAVES))


def step_errors(steps, edges):
    """Spacings of each step's measured edge and their largest error from one eighth of its line delay."""
    found = []
    for step in steps:
        try:
            gaps = spacings(edge_chain(edges, step["measured"]))
        except ValueError as error:
            raise BenchError(f"band {step['band']} at {step['frequency']} MHz: {error}") from None
        found.append((spacing_error(gaps), gaps))
    return found


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    # the band search keeps VCTRL between vwin's trips, so only that window is judged
    window, _, cpu = control_window(env, env["dir"] / "vwin")
    tables, seconds = delay_tables(env, window, tail=TABLE_TAIL)
    cpu += seconds
    points = targets(tables, window)
    missing = sorted(set(FREQUENCIES_MHZ) - {point["frequency"] for point in points})
    if missing:
        raise BenchError(f"no band reaches {missing} MHz inside the window")

    steps, stop = schedule(points)
    _, seconds = run_ngspice(measuring_deck(env, steps, stop, env["dir"] / "spacing.txt"), env["dir"], "spacing")
    cpu += seconds
    errors = step_errors(steps, rising_edges(read_table(env["dir"] / "spacing.txt"), env["vdd"] / 2))

    lines = ["band frequency_mhz vctrl_v delay_ps err_ps spacings_ps"]
    for step, (error, gaps) in zip(steps, errors):
        name = f"band{step['band']}_{step['frequency']}mhz"
        emit(f"{name}_err_ps", error * 1e12)
        emit(f"{name}_vctrl_v", step["vctrl"])
        emit(f"{name}_delay_ps", np.sum(gaps) * 1e12)
        lines.append(f"{step['band']:02b} {step['frequency']} {step['vctrl']:.4f} {np.sum(gaps) * 1e12:.1f} "
                     f"{error * 1e12:.2f} " + " ".join(f"{gap * 1e12:.1f}" for gap in gaps))
    (env["dir"] / "spacing_table.txt").write_text("\n".join(lines) + "\n")
    emit("sys_err_ps", max(error for error, _ in errors) * 1e12)
    emit("cpu_s", cpu)


if __name__ == "__main__":
    main_guard(main)
