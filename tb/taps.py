#!/usr/bin/env python3
"""Taps bench: tap spacing, one cell's delay and one buffer's delay at 600 MHz, one mismatch sample a run."""

import numpy as np

from bench import ROOT, BenchError, deck_head, emit, environment, main_guard, run_ngspice
from measure import crossings, read_table
from spacing import EDGE, POWER_UP, STEPS_PER_CYCLE, WARM, delay_tables
from tap_edges import (TAP_WAVES, clock_points, edge_chain, fill, one_period_voltage, pwl, rising_edges,
                       spacing_error, spacings, supply_ramp)
from vwin_trips import control_window

FREQUENCY = 600e6
BANDS = (0, 1)

# Two steps a band find one period: frequency is close to linear in VCTRL over the window.
POINTS = 2

# The delay table's run stops this long after its last clock edge. Its last step is the window's
# bottom, whose rising edge reaches FB 4.35 ns after the clock edge in band 00 at ss_hot and about
# 6.7 ns after it in band 01 there. The falling edge that follows is not read.
TABLE_TAIL = {0: 5e-9, 1: 8e-9}

# The loop locks the line to one period plus its static phase error, so the spacings are judged
# against T/8 with the line at T and at T plus and minus the error's limit.
PHASE_ERROR = 40e-12

# VCTRL is stepped once inside the run, from a point the delay table puts SPAN above one period to
# one SPAN below it, and the figures are interpolated in line delay between the two. The table's
# two steps a band can miss one period by up to 4%, which the span leaves room for.
SPAN = 100e-12

# VCTRL steps CHANGE cycles after the first measured edge enters ckin, once that edge has left the
# last cell (PH0 follows the reference by 0.8 to 1.0 ns, and T8 leads FB by a buffer's delay).
# The second measured edge enters SETTLE_CYCLES after the first. The step is small (20 to 40 mV)
# and the clock keeps running, so by then the line's delay is within about 15 ps of where it
# settles, which the interpolation takes as it is.
CHANGE = 1.7
SETTLE_CYCLES = 4

# The measured rows may reach this fraction of the two steps' spacing beyond either step.
REACH = 0.5

# cell and buffer under test, in the middle of the line
CELL = 4
CELL_WAVES = (f"v(t{CELL - 1})", f"v(xline.tn{CELL - 1})", f"v(t{CELL})", f"v(xline.tn{CELL})", f"v(ph{CELL})")


def one_period_point(tables, window, period=1 / FREQUENCY):
    """Band and VCTRL of one period of line delay: the fastest band that reaches it inside the window."""
    for band in sorted(tables):
        voltage = one_period_voltage(*tables[band], period)
        if voltage is not None and window[0] <= voltage <= window[1]:
            return band, voltage
    raise BenchError("no band reaches one period inside the window")


def one_period_table(env, window, bands=BANDS, points=POINTS):
    """Band, VCTRL of one period and that band's delay table; and CPU seconds."""
    tables, cpu = {}, 0.0
    for band in bands:
        found, seconds = delay_tables(env, window, (band,), points, TABLE_TAIL.get(band))
        tables.update(found)
        cpu += seconds
        try:
            chosen, voltage = one_period_point(tables, window)
        except BenchError:
            continue
        return chosen, voltage, tables[chosen], cpu
    raise BenchError("no band reaches one period inside the window")


def control_for_delay(vctrl, delays, delay):
    """VCTRL of a given line delay, frequency linear in VCTRL and extended past the table's ends."""
    vctrl = np.asarray(vctrl, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != delays.shape or vctrl.size < 2:
        raise ValueError("one delay for each of two or more VCTRL steps")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(delays)) and np.all(delays > 0) and delay > 0):
        raise ValueError("non-finite VCTRL or delay")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], 1 / delays[order]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("line delay does not fall as VCTRL rises")
    index = int(np.clip(np.searchsorted(frequency, 1 / delay), 1, vctrl.size - 1))
    low, high = index - 1, index
    slope = (vctrl[high] - vctrl[low]) / (frequency[high] - frequency[low])
    return float(vctrl[low] + slope * (1 / delay - frequency[low]))


def rows_at_delay(delays, rows, delay, reach=REACH):
    """Rows interpolated linearly in line delay between two measured steps.

    The delay may lie outside the two steps by up to reach times their spacing, which covers
    the delay table's error; further out the bench fails rather than extrapolate.
    """
    delays = np.asarray(delays, dtype=float)
    rows = np.asarray(rows, dtype=float)
    if delays.shape != (2,) or rows.shape[0] != 2:
        raise ValueError("two steps, one row each")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(rows))):
        raise ValueError("non-finite delay or value")
    span = abs(delays[1] - delays[0])
    if span == 0:
        raise ValueError("the two steps have the same line delay")
    if not min(delays) - reach * span <= delay <= max(delays) + reach * span:
        raise BenchError(f"line delay {delay * 1e12:.1f} ps lies too far outside the steps "
                         f"({delays[0] * 1e12:.1f} and {delays[1] * 1e12:.1f} ps)")
    weight = (delay - delays[0]) / (delays[1] - delays[0])
    return rows[0] + weight * (rows[1] - rows[0])


def stepped_deck(env, title, band, control, cycles, stop, table, waves):
    """Line deck with the band held from the start, VCTRL from PWL points and the clock running from POWER_UP on."""
    vdd, period = env["vdd"], 1 / FREQUENCY
    return fill(ROOT / "tb/line.cir", head=deck_head(env, title, "spice/dline.spice"), temp=env["temp"],
                supply=f"pwl({pwl(supply_ramp(vdd, POWER_UP / 2))})",
                clock=pwl([(0.0, 0.0)] + clock_points([POWER_UP], period, cycles, vdd, EDGE)),
                control=pwl(control), bit0=f"0 {vdd * (band & 1):g}", bit1=f"0 {vdd * (band >> 1):g}",
                step=f"{period / STEPS_PER_CYCLE:.4g}", stop=f"{stop:.6g}", table=table, waves=" ".join(waves))


def last_before(edges, time):
    earlier = edges[edges < time]
    if earlier.size == 0:
        raise BenchError(f"no edge before {time * 1e9:.3f} ns")
    return float(earlier[-1])


def nearest(edges, time):
    if edges.size == 0:
        raise BenchError("no edge to pair")
    return float(edges[np.argmin(np.abs(edges - time))])


def cell_delays(time, waves, chain, vdd):
    """Delay of one cell from the crossing of its inputs to the crossing of its outputs, and of its buffer.

    Each crossing is the mean of the mid-rail times of the rising tap and the falling complement,
    so the skew between the two interleaved half-lines cancels. The tap edge is the last one
    before its buffer's output edge in the chain.
    """
    level = vdd / 2
    tap_in, comp_in, tap_out, comp_out, _ = (crossings(time, wave, level, direction) for wave, direction
                                             in zip(waves, ("rise", "fall", "rise", "fall", "rise")))
    rise_in = last_before(tap_in, chain[CELL - 1])
    rise_out = last_before(tap_out, chain[CELL])
    cell = 0.5 * (rise_out + nearest(comp_out, rise_out)) - 0.5 * (rise_in + nearest(comp_in, rise_in))
    if not 0 < cell < chain[-1] - chain[0]:
        raise BenchError(f"cell delay {cell * 1e12:.1f} ps is not inside the line delay")
    return cell, chain[CELL] - rise_out


def rise_time(time, wave, vdd, near):
    """20 to 80% rise time of the edge whose mid-rail crossing is nearest the given time."""
    middle = nearest(crossings(time, wave, 0.5 * vdd, "rise"), near)
    low = last_before(crossings(time, wave, 0.2 * vdd, "rise"), middle)
    high = crossings(time, wave, 0.8 * vdd, "rise")
    high = high[high > middle]
    if high.size == 0:
        raise BenchError("tap edge never reaches 80%")
    return float(high[0]) - low


def tap_errors(delays, gaps, period=1 / FREQUENCY, shift=PHASE_ERROR):
    """Worst spacing from T/8 with the line's total at T - shift, T and T + shift, each from
    the two measured steps; and the worst of the three."""
    errors = {}
    for name, total in (("short", period - shift), ("norm", period), ("long", period + shift)):
        errors[name] = spacing_error(rows_at_delay(delays, gaps, total), period)
    return max(errors.values()), errors


def measure_step(table, chain_start, vdd):
    """Spacings, cell delay, buffer delay and tap rise time of the edge chain after chain_start."""
    try:
        chain = edge_chain(rising_edges(table, vdd / 2), chain_start)
        gaps = spacings(chain)
    except ValueError as error:
        raise BenchError(f"measured edge: {error}") from None
    cell, buffer = cell_delays(table["time"], [table[name] for name in CELL_WAVES], chain, vdd)
    ramp = rise_time(table["time"], table[CELL_WAVES[2]], vdd, chain[CELL] - buffer)
    return gaps, np.array([cell, buffer, ramp])


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    # A trip run per sample would cost more than the line itself, so the window is set by the
    # comparator references, moved inward by the worst offset as in the other line benches.
    window, _, cpu = control_window(env, env["dir"] / "vwin", trips=False)
    band, vctrl, delay_table, table_cpu = one_period_table(env, window)
    cpu += table_cpu
    slow = control_for_delay(*delay_table, 1 / FREQUENCY + SPAN)
    fast = control_for_delay(*delay_table, 1 / FREQUENCY - SPAN)

    # slow step measured after WARM cycles, fast step after the change; the run ends once the
    # second measured edge has left FB
    period = 1 / FREQUENCY
    first = WARM
    change = POWER_UP + (first + CHANGE) * period
    second = first + SETTLE_CYCLES
    stop = POWER_UP + (second + 1.75) * period
    control = [(0.0, slow), (change, slow), (change + 0.1e-9, fast)]
    deck = stepped_deck(env, "Hundel taps bench", band, control, second + 2, stop, env["dir"] / "taps.txt",
                       TAP_WAVES + CELL_WAVES)
    _, line_cpu = run_ngspice(deck, env["dir"], "taps")
    cpu += line_cpu

    table = read_table(env["dir"] / "taps.txt")
    measured = [measure_step(table, POWER_UP + cycle * period, env["vdd"]) for cycle in (first, second)]
    delays = np.array([np.sum(gaps) for gaps, _ in measured])
    if not delays[0] > delays[1]:
        raise BenchError(f"line delay {delays[0] * 1e12:.1f} ps at the slow step is not above "
                         f"{delays[1] * 1e12:.1f} ps at the fast one")
    worst, errors = tap_errors(delays, np.array([gaps for gaps, _ in measured]))
    cell, buffer, ramp = rows_at_delay(delays, np.array([others for _, others in measured]), period)

    emit("tap_error_ps", worst * 1e12)
    emit("tap_error_norm_ps", errors["norm"] * 1e12)
    emit("tap_error_long_ps", errors["long"] * 1e12)
    emit("tap_error_short_ps", errors["short"] * 1e12)
    emit("band", band)
    emit("vctrl_v", vctrl)
    emit("vctrl_slow_v", slow)
    emit("vctrl_fast_v", fast)
    emit("line_delay_slow_ps", delays[0] * 1e12)
    emit("line_delay_fast_ps", delays[1] * 1e12)
    emit("cell_delay_ps", cell * 1e12)
    emit("pbuf_delay_ps", buffer * 1e12)
    emit("tap_rise_ps", ramp * 1e12)
    emit("table_cpu_s", table_cpu)
    emit("line_cpu_s", line_cpu)
    emit("cpu_s", cpu)


if __name__ == "__main__":
    main_guard(main)
