#!/usr/bin/env python3
"""Start bench: scpd's first pump pulse after EN and its blind time, through the real phase buffers."""

import argparse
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

# blind time of the first scpd (schematic, 600 MHz); the FB delay sweep spans it by 100 ps
BLIND_TIME = {"tt": 781e-12, "ss_hot": 1100e-12, "ff_cold": 569e-12}
BLIND_SPAN = 100e-12

FREQUENCY = 600e6
EN_STEP = 10e-12
DELAY_STEP = 10e-12

# EN high for two periods in the EN sweep, enough for the first pulse at every phase, and for
# five in the delay sweep, which needs a second comparison. EN stays low for at least one and a
# half periods, because at ss_hot ARM's reset takes about 0.6 ns to arrive after EN falls and a
# REF edge inside that time sets the REF flop, so a shorter low time leaves an UP pulse that
# the logic's restart, with EN low for whole CK4 cycles, never gives.
HIGH_CYCLES = {"race": 2.0, "blind": 5.0}
LOW_CYCLES = 1.5

# 20 to 80% tap edge of about 280 ps, as the loop run shows at the pbuf inputs
RAMP = 470e-12
EN_EDGE = 50e-12


def restarts(period, delay, delays, en_step=EN_STEP):
    """One record per restart: EN rise and fall, line delay and, in the EN sweep, EN's phase.

    The FB delay sweep comes first, rising in 10 ps steps, with EN released a quarter period
    after an FB edge. In the EN sweep that follows, at the corner's starting delay, every
    restart lasts three periods plus a/N of one, with N steps a period and a = (N + 1) / 2, so
    EN's phase walks over all N steps of the period once.
    """
    # the first restart waits until FB has pulsed twice, as it has in every later one
    records = []
    earliest = 3 * period + delay
    for tau in delays:
        rise = tau + period / 4 + period * math.ceil((earliest - tau - period / 4) / period)
        fall = rise + HIGH_CYCLES["blind"] * period
        records.append({"rise": rise, "fall": fall, "delay": tau, "kind": "blind"})
        earliest = fall + LOW_CYCLES * period

    steps = int(round(period / en_step)) | 1
    advance = (steps + 1) // 2
    first = period * math.ceil(earliest / period)
    for index in range(steps):
        rise = first + index * ((HIGH_CYCLES["race"] + 1) * period + advance * period / steps)
        records.append({"rise": rise, "fall": rise + HIGH_CYCLES["race"] * period, "delay": delay,
                        "kind": "race", "phase": (index * advance % steps) * period / steps})
    return records, records[-1]["fall"] + period


def tap_pulses(records, period, stop, offset):
    """Rise and fall times of one tap, offset(delay) after each REF edge.

    A REF edge takes the line delay of the restart it falls in, or of the next one.
    """
    edges = []
    index = 0
    for cycle in range(1, int(stop / period)):
        edge = cycle * period
        while index < len(records) - 1 and edge > records[index]["fall"]:
            index += 1
        rise = edge + offset(records[index]["delay"])
        edges.append((rise, rise + period / 2))
    return edges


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


def pwl_source(name, node, points):
    lines = [f"{name} {node} 0 pwl("]
    for time, value in points:
        lines.append(f"+ {time:.6e} {value:.4g}")
    lines.append("+ )")
    return "\n".join(lines)


def stimulus(records, period, stop, vdd):
    taps = {"vt0": ("t0_source", lambda tau: 0.0),
            "vt7": ("t7_source", lambda tau: 7 * tau / 8),
            "vt8": ("t8_source", lambda tau: tau),
            "vt9": ("t9_source", lambda tau: 9 * tau / 8)}
    text = ["* tap and EN sources for the start bench, written by tb/start.py"]
    for name, (node, offset) in taps.items():
        text.append(pwl_source(name, node, pwl_points(tap_pulses(records, period, stop, offset), RAMP, vdd)))
    enable = [(record["rise"], record["fall"]) for record in records]
    text.append(pwl_source("ven", "en_source", pwl_points(enable, EN_EDGE, vdd)))
    return "\n".join(text) + "\n"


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


def next_caught(start, stop, up, down):
    """True when the comparison after the first one starts on an FB edge (DN before UP).

    The first comparison runs from the first DN edge to the UP edge after it. The FB edge that
    follows is lost when it falls inside the detector's blind time, and UP then leads.
    """
    up = np.array([t for t in up if start <= t < stop])
    down = np.array([t for t in down if start <= t < stop])
    if down.size == 0 or (up.size and up[0] < down[0]):
        raise ValueError(f"restart at {start * 1e9:.3f} ns does not open on DN")
    closing = up[up > down[0]]
    if closing.size == 0:
        raise ValueError(f"restart at {start * 1e9:.3f} ns never closes its first comparison")
    later_down = down[down > closing[0]]
    later_up = up[up > closing[0]]
    if later_down.size == 0 and later_up.size == 0:
        raise ValueError(f"restart at {start * 1e9:.3f} ns has no second comparison")
    return bool(later_down.size and (later_up.size == 0 or later_down[0] < later_up[0]))


def blind_time(delays, caught):
    """Shortest line delay from which every longer one in the sweep is caught."""
    delays = np.asarray(delays, dtype=float)
    caught = np.asarray(caught, dtype=bool)
    if delays.size == 0 or delays.size != caught.size:
        raise ValueError("delays and results must be equal and not empty")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("delays must rise")
    if not caught[-1]:
        raise ValueError("the longest delay of the sweep is lost")
    lost = np.nonzero(~caught)[0]
    if lost.size == 0:
        raise ValueError("every delay of the sweep is caught; the sweep does not reach the blind time")
    return delays[lost[-1] + 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--race-only", action="store_true", help="run the EN sweep alone, without the FB delay sweep")
    options = parser.parse_args()
    env = bench.environment()
    corner = env["corner"]
    if corner not in START_DELAY:
        raise bench.BenchError(f"no starting delay for corner {corner}")
    period = 1 / FREQUENCY
    center = BLIND_TIME[corner]
    delays = np.arange(center - BLIND_SPAN, center + BLIND_SPAN + DELAY_STEP / 2, DELAY_STEP)
    if options.race_only:
        delays = delays[:0]
    records, stop = restarts(period, START_DELAY[corner], delays)
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.spice").write_text(stimulus(records, period, stop, env["vdd"]))

    b1, b0 = (env["vdd"] * int(bit) for bit in BAND[corner])
    deck = Template(DECK.read_text()).substitute(
        head=bench.deck_head(env, "start").split("\n", 1)[1], stimulus=folder / "stimulus.spice",
        tap9="t9", b0=f"{b0:.4g}", b1=f"{b1:.4g}", step=f"{period / 50:.4e}", stop=f"{stop:.6e}")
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
    blind_delays, caught = [], []
    for record, release in zip(records, en):
        stop_time = record["fall"]
        if record["kind"] == "race":
            if first_pulse(release, stop_time, up, down) != "dn":
                bad += 1
                print(f"bad start: EN {record['phase'] * 1e12:.0f} ps after REF")
        else:
            blind_delays.append(record["delay"])
            caught.append(next_caught(release, stop_time, up, down))

    bench.emit("bad_starts", bad)
    bench.emit("starts", sum(record["kind"] == "race" for record in records))
    if not options.race_only:
        bench.emit("blind_time_ps", blind_time(blind_delays, caught) * 1e12)
    bench.emit("cpu_s", seconds)


if __name__ == "__main__":
    bench.main_guard(main)
