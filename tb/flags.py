#!/usr/bin/env python3
"""Flags bench: LONG and SHORT against line delay at 300, 450 and 600 MHz through the real tap paths."""

from pathlib import Path
from string import Template

import numpy as np

import bench
from measure import crossings, read_table
from start import pwl_points, time_source

DECK = Path(__file__).with_name("flags.cir")

FREQUENCIES = (300e6, 450e6, 600e6)
RAMP = 470e-12

# Line delay in units of T. The clear and set points of the design review are 1 -+0.7 T/8
# and 1 -+1.3 T/8, and every sweep runs on a T/80 grid through them.
CLEAR, SET = 0.7 / 8, 1.3 / 8
GRID = 0.1 / 8
SHORT_SWEEP = 1 - np.arange(round(1.4 / 8 / GRID), round(0.6 / 8 / GRID) - 1, -1) * GRID
LONG_SWEEP = 1 + np.arange(round(0.6 / 8 / GRID), round(1.4 / 8 / GRID) + 1) * GRID
LONG_BOUNDS = (1 + CLEAR, 1 + SET)
SHORT_BOUNDS = (1 - SET, 1 - CLEAR)

# A flop near its setup limit keeps the state that it held before, so each check point is
# reached from the side that makes it hardest: the set points from a clear flag, the clear
# points from a set one, and each sweep runs both ways. (LONG, SHORT) expected at each check.
EXPECTED = {"zero": (0, 0), "short set": (0, 1), "short clear": (0, 0), "long set": (1, 0), "long clear": (0, 0)}
CHECK_CYCLES = 2
SWEEPS = ("short up", "short down", "long up", "long down")


def steps():
    """Line delay of each step in units of T, its cycles, and what its reading is for."""
    plan = [(1.0, CHECK_CYCLES, "zero"), (1 - SET, CHECK_CYCLES, "short set")]
    plan += [(delay, 1, "short up") for delay in SHORT_SWEEP]
    plan += [(delay, 1, "short down") for delay in SHORT_SWEEP[::-1][1:]]
    plan += [(1.0, CHECK_CYCLES, "zero"), (1 + SET, CHECK_CYCLES, "long set")]
    plan += [(delay, 1, "long down") for delay in LONG_SWEEP[::-1]]
    plan += [(delay, 1, "long up") for delay in LONG_SWEEP[1:]]
    return plan


def check_kind(delay, purpose):
    """Which check a reading is, or None: the clear and set points lie on the sweep grid."""
    if purpose in EXPECTED:
        return purpose
    if purpose.startswith("short"):
        points = {1 - CLEAR: "short clear", 1 - SET: "short set"}
    elif purpose.startswith("long"):
        points = {1 + CLEAR: "long clear", 1 + SET: "long set"}
    else:
        return None
    for point, kind in points.items():
        if abs(delay - point) < GRID / 10:
            return kind
    return None


def stimulus(vdd, frequency):
    """Tap sources and, for every step, the REF edge whose sample is read.

    A flag flop samples at a REF edge the tap pulse that the edge before it launched, so the
    reading of a step is taken at the first REF edge after its last launched edge, half a
    period after it. The run stops 1 ns after the last reading.
    """
    period = 1 / frequency
    reads = []
    launches = []
    time = 1e-9
    for delay, cycles, purpose in steps():
        for _ in range(cycles):
            launches.append((time, delay * period))
            time += period
        reads.append({"frequency": frequency, "delay_t": delay, "purpose": purpose, "edge": time, "period": period})
    launches.append((time, period))
    text = ["* tap sources for the flags bench, written by tb/flags.py"]
    for name, node, fraction in (("bt0", "t0_source", 0.0), ("bt7", "t7_source", 7 / 8),
                                 ("bt8", "t8_source", 1.0), ("bt9", "t9_source", 9 / 8)):
        pulses = [(edge + fraction * delay, edge + fraction * delay + period / 2) for edge, delay in launches]
        text.append(time_source(name, node, pwl_points(pulses, RAMP, vdd)))
    return "\n".join(text) + "\n", reads, time + period / 2 + 1e-9


def threshold(delays, flags, set_above):
    """Delay midway between the last reading on one side and the first on the other.

    LONG is set above its threshold and SHORT below it; readings that change side more than
    once are an error.
    """
    delays = np.asarray(delays, dtype=float)
    flags = np.asarray(flags, dtype=int)
    if delays.size < 2 or delays.size != flags.size:
        raise ValueError("delays and flags must be equal and hold two or more readings")
    order = np.argsort(delays)
    delays, flags = delays[order], flags[order]
    expected_low = 0 if set_above else 1
    changes = np.nonzero(np.diff(flags))[0]
    if changes.size != 1 or flags[0] != expected_low:
        raise ValueError(f"flag readings {flags.tolist()} do not change once in the expected direction")
    k = changes[0]
    return (delays[k] + delays[k + 1]) / 2


def least_margin(thresholds, bounds):
    """The threshold nearest to either bound, and its key."""
    if not thresholds:
        raise ValueError("no thresholds")
    return min(thresholds.items(), key=lambda item: min(item[1] - bounds[0], bounds[1] - item[1]))


def read_flags(table, reads, mid, sweeps):
    """Count wrong readings at the check points and add the sweep readings to sweeps."""
    time = table["time"]
    ref = crossings(time, table["v(ref)"], mid)
    errors = 0
    for read in reads:
        near = ref[np.abs(ref - read["edge"]) < read["period"] / 4]
        if near.size != 1:
            raise bench.BenchError(f"{near.size} REF edges near {read['edge'] * 1e9:.3f} ns")
        sample = near[0] + read["period"] / 2
        flags = (int(np.interp(sample, time, table["v(long)"]) > mid),
                 int(np.interp(sample, time, table["v(short)"]) > mid))
        purpose = read["purpose"]
        megahertz = round(read["frequency"] / 1e6)
        kind = check_kind(read["delay_t"], purpose)
        if kind is not None and flags != EXPECTED[kind]:
            errors += 1
            print(f"wrong flags at {megahertz} MHz, line {read['delay_t']:.4f} T ({purpose}): "
                  f"LONG {flags[0]}, SHORT {flags[1]}")
        if purpose in SWEEPS:
            flag = flags[0] if purpose.startswith("long") else flags[1]
            sweeps.setdefault((purpose, megahertz), []).append((read["delay_t"], flag))
    return errors


def main():
    env = bench.environment()
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    head = bench.deck_head(env, "flags").split("\n", 1)[1]
    mid = env["vdd"] / 2
    seconds = 0.0
    errors = 0
    sweeps = {}
    for frequency in FREQUENCIES:
        megahertz = round(frequency / 1e6)
        text, reads, stop = stimulus(env["vdd"], frequency)
        (folder / f"stimulus_{megahertz}.spice").write_text(text)
        deck = Template(DECK.read_text()).substitute(
            head=head, stimulus=folder / f"stimulus_{megahertz}.spice", megahertz=megahertz,
            step=f"{1 / frequency / 50:.4e}", stop=f"{stop:.6e}")
        _, used = bench.run_ngspice(deck, folder, f"flags_{megahertz}")
        seconds += used
        table = read_table(folder / f"flags_{megahertz}.txt")
        errors += read_flags(table, reads, mid, sweeps)

    found = {"long": {}, "short": {}}
    for (purpose, megahertz), readings in sweeps.items():
        name, direction = purpose.split()
        delays, flags = zip(*readings)
        found[name][(megahertz, direction)] = threshold(delays, flags, set_above=(name == "long"))
        bench.emit(f"{name}_threshold_{megahertz}_{direction}_t", found[name][(megahertz, direction)])
    bench.emit("long_threshold_t", least_margin(found["long"], LONG_BOUNDS)[1])
    bench.emit("short_threshold_t", least_margin(found["short"], SHORT_BOUNDS)[1])
    bench.emit("flag_errors", errors)
    bench.emit("cpu_s", seconds)


if __name__ == "__main__":
    bench.main_guard(main)
