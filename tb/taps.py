#!/usr/bin/env python3
"""Taps bench: tap spacing, one cell's delay and one buffer's delay at 600 MHz, one mismatch sample a run."""

import numpy as np

from bench import ROOT, BenchError, deck_head, emit, environment, main_guard, run_ngspice
from measure import crossings, read_table
from spacing import EDGE, POWER_UP, STEPS_PER_CYCLE, TAIL, cycles, sweep
from tap_edges import TAP_WAVES, at_period, clock_points, edge_chain, fill, pwl, rising_edges, spacing_error, spacings
from tuning import measure_threshold, starving_device, window_bounds

FREQUENCY = 600e6
BANDS = (0, 1)

# Before VCTRL jumps back up for the next band the clock stays low for two periods, so the slow
# falling edge still in the line is not overtaken by the next, faster rising edge.
QUIET_PERIODS = 2

# cell and buffer under test, in the middle of the line
CELL = 4
CELL_WAVES = (f"v(t{CELL - 1})", f"v(xline.tn{CELL - 1})", f"v(t{CELL})", f"v(xline.tn{CELL})", f"v(ph{CELL})")


def schedule(window, bands=BANDS, period=1 / FREQUENCY):
    steps, time = [], POWER_UP
    for band in bands:
        for vctrl in sweep(window):
            count = cycles(period)
            steps.append(dict(band=band, vctrl=vctrl, period=period, start=time, cycles=count,
                              measured=time + (count - 2) * period))
            time += count * period
        time += QUIET_PERIODS * period
    return steps, time + TAIL


def sources(steps, vdd):
    clock, control = [(0.0, 0.0)], [(0.0, steps[0]["vctrl"])]
    bit0, bit1 = [(0.0, vdd * (steps[0]["band"] & 1))], [(0.0, vdd * (steps[0]["band"] >> 1))]
    for step in steps:
        clock += clock_points([step["start"]], step["period"], step["cycles"], vdd, EDGE)
        change = step["start"] - 0.2e-9
        for trace, value in ((control, step["vctrl"]), (bit0, vdd * (step["band"] & 1)),
                             (bit1, vdd * (step["band"] >> 1))):
            trace += [(change, trace[-1][1]), (change + 0.1e-9, value)]
    return pwl(clock), pwl(control), pwl(bit0), pwl(bit1)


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


def band_steps(steps, band, delays=None):
    """Steps of one band, leaving out those marked NaN."""
    return [index for index, step in enumerate(steps)
            if step["band"] == band and (delays is None or np.isfinite(delays[index]))]


def chosen_band(steps, delays, window, period=1 / FREQUENCY):
    """Fastest band whose delay reaches one period inside the window, as the band search picks it."""
    for band in sorted({step["band"] for step in steps}):
        chosen = band_steps(steps, band, delays)
        if len(chosen) < 2:
            continue
        vctrl = np.array([steps[index]["vctrl"] for index in chosen])
        found = at_period(delays[chosen], vctrl[:, None], period)
        if found is not None and window[0] <= found[0] <= window[1]:
            return band
    raise BenchError("no band reaches one period inside the window")


def tap_error(steps, delays, rows, band, period=1 / FREQUENCY):
    """Spacing error at the step nearest one period, spacings scaled to a line delay of one period."""
    chosen = band_steps(steps, band, delays)
    nearest = min(chosen, key=lambda index: abs(delays[index] - period))
    scaled = np.asarray(rows[nearest]) * period / delays[nearest]
    return spacing_error(scaled, period), nearest


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    with open(env["netlist"]) as handle:
        width, length = starving_device(handle.read())
    vth, cpu = measure_threshold(env, width, length)
    window = window_bounds(vth)

    steps, stop = schedule(window)
    clock, control, bit0, bit1 = sources(steps, env["vdd"])
    deck = fill(ROOT / "tb/line.cir", head=deck_head(env, "Hundel taps bench", "spice/dline.spice"),
                temp=env["temp"], supply=f"pwl(0 0 1n {env['vdd']})", clock=clock, control=control,
                bit0=bit0, bit1=bit1, step=f"{1 / FREQUENCY / STEPS_PER_CYCLE:.4g}", stop=f"{stop:.6g}",
                table=env["dir"] / "taps.txt", waves=" ".join(TAP_WAVES + CELL_WAVES))
    _, seconds = run_ngspice(deck, env["dir"], "taps")
    cpu += seconds

    table = read_table(env["dir"] / "taps.txt")
    edges = rising_edges(table, env["vdd"] / 2)
    delays, rows, cells, buffers, ramps = [], [], [], [], []
    for step in steps:
        try:
            chain = edge_chain(edges, step["measured"])
        except ValueError:
            chain = None
        if chain is None or chain[-1] > step["start"] + step["cycles"] * step["period"]:
            # far slower than one period, or the pulse died: kept out of the choice
            delays.append(np.nan)
            rows.append(np.full(8, np.nan))
            cells.append(np.nan)
            buffers.append(np.nan)
            ramps.append(np.nan)
            continue
        rows.append(spacings(chain))
        delays.append(chain[-1] - chain[0])
        cell, buffer = cell_delays(table["time"], [table[name] for name in CELL_WAVES], chain, env["vdd"])
        cells.append(cell)
        buffers.append(buffer)
        ramps.append(rise_time(table["time"], table[CELL_WAVES[2]], env["vdd"], chain[CELL] - buffer))
    delays, rows = np.array(delays), np.array(rows)

    band = chosen_band(steps, delays, window)
    error, closest = tap_error(steps, delays, rows, band)
    chosen = band_steps(steps, band, delays)
    measured = np.column_stack([np.array(cells)[chosen], np.array(buffers)[chosen], np.array(ramps)[chosen]])
    cell, buffer, ramp = at_period(delays[chosen], measured, 1 / FREQUENCY)

    emit("tap_error_ps", error * 1e12)
    emit("band", band)
    emit("vctrl_v", steps[closest]["vctrl"])
    emit("cell_delay_ps", cell * 1e12)
    emit("pbuf_delay_ps", buffer * 1e12)
    emit("tap_rise_ps", ramp * 1e12)
    emit("cpu_s", cpu)


if __name__ == "__main__":
    main_guard(main)
