#!/usr/bin/env python3
"""Start bench: scpd's first pump pulse after EN, with EN stepped over one period."""

import math
from pathlib import Path
from string import Template

import numpy as np

import bench
from measure import crossings, read_table

DECK = Path(__file__).with_name("start.cir")

# line delay from PH0 to FB at release, from the loop runs at 600 MHz (start_delay_ps)
START_DELAY = {"tt": 928e-12, "ss_hot": 1342e-12, "ff_cold": 1048e-12}
BAND = {"tt": "00", "ss_hot": "00", "ff_cold": "01"}

FREQUENCY = 600e6
EN_STEP = 10e-12
EN_EDGE = 50e-12

# EN high for two periods, enough for the first DN at every phase (at most 1.8 periods at
# ss_hot). EN low for three quarters of a period: at ss_hot ARM's reset arrives about 0.6 ns
# after EN falls, and an UP pulse set by a REF edge in that time must rise before EN does.
HIGH_CYCLES = 2
LOW_CYCLES = 0.75


def restarts(period, delay, en_step=EN_STEP):
    """EN rise and fall of every restart and EN's phase after the REF tap edge.

    With N steps a period, each restart lasts HIGH_CYCLES periods plus a steps, a being the
    whole number of steps nearest LOW_CYCLES periods and prime to N, so EN's phase moves by a
    steps a restart and walks over all N steps of the period once. The first restart waits
    until FB has pulsed twice, as it has before every later one.
    """
    steps = int(round(period / en_step)) | 1
    advance = int(round(LOW_CYCLES * steps))
    while math.gcd(advance, steps) != 1:
        advance += 1
    first = period * math.ceil((3 * period + delay) / period)
    length = HIGH_CYCLES * period + advance * period / steps
    records = []
    for index in range(steps):
        rise = first + index * length
        records.append({"rise": rise, "fall": rise + HIGH_CYCLES * period,
                        "phase": (index * advance % steps) * period / steps})
    return records, records[-1]["fall"] + period


def pwl_points(pulses, ramp, high):
    """PWL corners of a pulse train; a pulse that would overlap the one before it is dropped."""
    points = [(0.0, 0.0)]
    last_end = 0.0
    for rise, fall in sorted(pulses):
        if rise - ramp / 2 <= last_end:
            continue
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, high), (fall - ramp / 2, high), (fall + ramp / 2, 0.0)]
        last_end = fall + ramp / 2
    return points


def time_source(name, node, points):
    """A B source that follows PWL points in time.

    A PWL voltage source makes every corner a breakpoint, after which ngspice drops to first
    order and a tenth of its step. A B source sets none, so its corners are only watched by
    the truncation error. Its pwl extends the end segments, so both ends get a flat one.
    """
    points = [(points[0][0] - 1e-6, points[0][1])] + list(points) + [(points[-1][0] + 1e-6, points[-1][1])]
    lines = [f"{name} {node} 0 v = pwl(time,"]
    lines += [f"+ {time:.6e}, {value:.4g}," for time, value in points]
    lines[-1] = lines[-1].rstrip(",")
    lines.append("+ )")
    return "\n".join(lines)


def first_pulse(start, stop, up, down):
    """'dn', 'up' or 'none': which pump output rises first in [start, stop)."""
    up = [t for t in up if start <= t < stop]
    down = [t for t in down if start <= t < stop]
    if not up and not down:
        return "none"
    if not up:
        return "dn"
    if not down:
        return "up"
    return "dn" if down[0] < up[0] else "up"


def main():
    env = bench.environment()
    corner = env["corner"]
    if corner not in START_DELAY:
        raise bench.BenchError(f"no starting delay for corner {corner}")
    period = 1 / FREQUENCY
    records, stop = restarts(period, START_DELAY[corner])
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    enable = pwl_points([(record["rise"], record["fall"]) for record in records], EN_EDGE, env["vdd"])
    (folder / "enable.spice").write_text("* EN source for the start bench, written by tb/start.py\n"
                                         + time_source("ben", "en_source", enable) + "\n")

    b1, b0 = (env["vdd"] * int(bit) for bit in BAND[corner])
    deck = Template(DECK.read_text()).substitute(
        head=bench.deck_head(env, "start").split("\n", 1)[1], enable=folder / "enable.spice",
        frequency=f"{FREQUENCY:.6g}", delay=f"{START_DELAY[corner]:.4e}", b0=f"{b0:.4g}", b1=f"{b1:.4g}",
        step=f"{period / 20:.4e}", stop=f"{stop:.6e}")
    _, seconds = bench.run_ngspice(deck, folder, "start")

    table = read_table(folder / "start.txt")
    time = table["time"]
    mid = env["vdd"] / 2
    up = crossings(time, table["v(up)"], mid)
    down = crossings(time, table["v(dn)"], mid)
    en = crossings(time, table["v(en)"], mid)
    expected = np.array([record["rise"] for record in records])
    if en.size != len(records) or np.max(np.abs(en - expected)) > period / 4:
        raise bench.BenchError(f"{en.size} EN edges for {len(records)} restarts")

    bad = 0
    latest = 0.0
    for record, release in zip(records, en):
        if first_pulse(release, record["fall"], up, down) != "dn":
            bad += 1
            print(f"bad start: EN {record['phase'] * 1e12:.0f} ps after REF")
            continue
        latest = max(latest, down[np.searchsorted(down, release)] - release)

    bench.emit("bad_starts", bad)
    bench.emit("starts", len(records))
    bench.emit("first_dn_latest_ns", latest * 1e9)
    bench.emit("cpu_s", seconds)


if __name__ == "__main__":
    bench.main_guard(main)
