#!/usr/bin/env python3
"""Flags bench: LONG and SHORT against line delay at 300, 450 and 600 MHz through the real tap paths."""

import argparse
from pathlib import Path
from string import Template

import numpy as np

import bench
from measure import crossings, read_table
from start import pwl_points, pwl_source

DECK = Path(__file__).with_name("flags.cir")

FREQUENCIES = (300e6, 450e6, 600e6)
RAMP = 470e-12
# a check step takes three cycles because its first tap pulses can be dropped where the line
# delay jumps; a sweep step moves the delay by 0.01 T and needs two
STEP_CYCLES = {"check": 3, "long": 2, "short": 2}

# FB skew in units of T/8, with the flags each must give (LONG, SHORT)
CHECKS = {-1.3: (0, 1), -0.7: (0, 0), 0.0: (0, 0), 0.7: (0, 0), 1.3: (1, 0)}
LONG_SWEEP = np.arange(1.09, 1.1701, 0.01)
SHORT_SWEEP = np.arange(0.83, 0.9201, 0.01)
LONG_BOUNDS = (1.0875, 1.1625)
SHORT_BOUNDS = (0.8375, 0.9125)


def steps():
    """Line delay of each step in units of T, and what the step is for."""
    plan = [(1 + skew / 8, ("check", skew)) for skew in sorted(CHECKS)]
    plan += [(delay, ("long", None)) for delay in LONG_SWEEP]
    plan += [(delay, ("short", None)) for delay in SHORT_SWEEP[::-1]]
    return plan


def stimulus(vdd):
    """Tap sources and, for every step, the REF edge whose sample is read."""
    reads = []
    ref_edges, delays = [], []
    time = 1e-9
    for frequency in FREQUENCIES:
        period = 1 / frequency
        for delay, purpose in steps():
            for cycle in range(STEP_CYCLES[purpose[0]]):
                ref_edges.append((time, period))
                delays.append(delay * period)
                time += period
            reads.append({"frequency": frequency, "delay_t": delay, "purpose": purpose,
                          "edge": ref_edges[-1][0], "period": period})
    text = ["* tap sources for the flags bench, written by tb/flags.py"]
    for name, node, fraction in (("vt0", "t0_source", 0.0), ("vt7", "t7_source", 7 / 8),
                                 ("vt8", "t8_source", 1.0), ("vt9", "t9_source", 9 / 8)):
        pulses = [(edge + fraction * delay, edge + fraction * delay + period / 2)
                  for (edge, period), delay in zip(ref_edges, delays)]
        text.append(pwl_source(name, node, pwl_points(pulses, RAMP, vdd)))
    return "\n".join(text) + "\n", reads, time + 1e-9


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
    """The threshold nearest to either bound, and its frequency."""
    if not thresholds:
        raise ValueError("no thresholds")
    return min(thresholds.items(), key=lambda item: min(item[1] - bounds[0], bounds[1] - item[1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tap9", choices=["t9", "tap9"], default="t9",
                        help="net that feeds scpd's TAP9: the cell output t9 or the buffered tap9")
    options = parser.parse_args()
    env = bench.environment()
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    text, reads, stop = stimulus(env["vdd"])
    (folder / "stimulus.spice").write_text(text)
    deck = Template(DECK.read_text()).substitute(
        head=bench.deck_head(env, "flags").split("\n", 1)[1], stimulus=folder / "stimulus.spice",
        tap9=options.tap9, step=f"{1 / max(FREQUENCIES) / 50:.4e}", stop=f"{stop:.6e}")
    _, seconds = bench.run_ngspice(deck, folder, "flags")

    table = read_table(folder / "flags.txt")
    time = table["time"]
    mid = env["vdd"] / 2
    ref = crossings(time, table["v(ref)"], mid)
    errors = 0
    sweeps = {}
    for read in reads:
        near = ref[np.abs(ref - read["edge"]) < read["period"] / 4]
        if near.size != 1:
            raise bench.BenchError(f"{near.size} REF edges near {read['edge'] * 1e9:.3f} ns")
        sample = near[0] + read["period"] / 2
        long_flag = int(np.interp(sample, time, table["v(long)"]) > mid)
        short_flag = int(np.interp(sample, time, table["v(short)"]) > mid)
        kind, skew = read["purpose"]
        megahertz = round(read["frequency"] / 1e6)
        if kind == "check":
            if (long_flag, short_flag) != CHECKS[skew]:
                errors += 1
                print(f"wrong flags at {megahertz} MHz, skew {skew:+.1f} T/8: LONG {long_flag}, SHORT {short_flag}")
        else:
            flag = long_flag if kind == "long" else short_flag
            sweeps.setdefault((kind, megahertz), []).append((read["delay_t"], flag))

    found = {"long": {}, "short": {}}
    for (kind, megahertz), readings in sweeps.items():
        delays, flags = zip(*readings)
        found[kind][megahertz] = threshold(delays, flags, set_above=(kind == "long"))
        bench.emit(f"{kind}_threshold_{megahertz}_t", found[kind][megahertz])
    bench.emit("long_threshold_t", least_margin(found["long"], LONG_BOUNDS)[1])
    bench.emit("short_threshold_t", least_margin(found["short"], SHORT_BOUNDS)[1])
    bench.emit("flag_errors", errors)
    bench.emit("cpu_s", seconds)


if __name__ == "__main__":
    bench.main_guard(main)
