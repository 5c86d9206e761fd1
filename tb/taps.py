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


def find_one_period(env, window, bands=BANDS, points=POINTS):
    """Band and VCTRL of one period, measuring band after band until one reaches it; and CPU seconds."""
    tables, cpu = {}, 0.0
    for band in bands:
        found, seconds = delay_tables(env, window, (band,), points)
        tables.update(found)
        cpu += seconds
        try:
            return (*one_period_point(tables, window), cpu)
        except BenchError:
            continue
    raise BenchError("no band reaches one period inside the window")


def locked_deck(env, title, band, vctrl, cycles, stop, table, waves, supply=None, step=None):
    """Line deck with VCTRL and band held from the start and the clock running from POWER_UP on."""
    vdd, period = env["vdd"], 1 / FREQUENCY
    supply = supply or supply_ramp(vdd, POWER_UP / 2)
    step = step or period / STEPS_PER_CYCLE
    return fill(ROOT / "tb/line.cir", head=deck_head(env, title, "spice/dline.spice"), temp=env["temp"],
                supply=f"pwl({pwl(supply)})",
                clock=pwl([(0.0, 0.0)] + clock_points([POWER_UP], period, cycles, vdd, EDGE)),
                control=f"0 {vctrl:.6g}", bit0=f"0 {vdd * (band & 1):g}", bit1=f"0 {vdd * (band >> 1):g}",
                step=f"{step:.4g}", stop=f"{stop:.6g}", table=table, waves=" ".join(waves))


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


def tap_error(gaps, period=1 / FREQUENCY):
    """Worst spacing from T/8, the spacings scaled to a line delay of one period."""
    gaps = np.asarray(gaps, dtype=float)
    return spacing_error(gaps * period / np.sum(gaps), period)


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    # A trip run per sample would cost more than the line itself, so the window is set by the
    # comparator references, moved inward by the worst offset as in the other line benches.
    window, _, cpu = control_window(env, env["dir"] / "vwin", trips=False)
    band, vctrl, seconds = find_one_period(env, window)
    cpu += seconds

    period = 1 / FREQUENCY
    measured = POWER_UP + WARM * period
    stop = POWER_UP + (WARM + 3) * period
    deck = locked_deck(env, "Hundel taps bench", band, vctrl, WARM + 2, stop, env["dir"] / "taps.txt",
                       TAP_WAVES + CELL_WAVES)
    _, seconds = run_ngspice(deck, env["dir"], "taps")
    cpu += seconds

    table = read_table(env["dir"] / "taps.txt")
    try:
        chain = edge_chain(rising_edges(table, env["vdd"] / 2), measured)
        gaps = spacings(chain)
    except ValueError as error:
        raise BenchError(f"measured edge: {error}") from None
    delay = float(np.sum(gaps))
    cell, buffer = cell_delays(table["time"], [table[name] for name in CELL_WAVES], chain, env["vdd"])
    ramp = rise_time(table["time"], table[CELL_WAVES[2]], env["vdd"], chain[CELL] - buffer)

    emit("tap_error_ps", tap_error(gaps) * 1e12)
    emit("band", band)
    emit("vctrl_v", vctrl)
    emit("line_delay_ps", delay * 1e12)
    emit("cell_delay_ps", cell * period / delay * 1e12)
    emit("pbuf_delay_ps", buffer * 1e12)
    emit("tap_rise_ps", ramp * 1e12)
    emit("cpu_s", cpu)


if __name__ == "__main__":
    main_guard(main)
