"""Start-up bench: the starting delay in every band against the detector's blind time."""

import re
from pathlib import Path

import numpy as np

import bench
import measure
import startup_figures as figures

BANDS = ("00", "01", "10", "11")
PERIOD = 1 / 300e6
EDGE = 50e-12
RAMP = 1e-9
STEP = 20e-12

# Each band is released once: the clock stops for GAP while the band changes, runs
# PRECHARGE cycles with PRE high, and runs on for the cycles after release.
FIRST = 2e-9
GAP = 8e-9
PRECHARGE = 8
AFTER = 4

# Blind-time trials: EN rises, then three REF edges TRIAL_PERIOD apart and an FB edge at the
# trial's delay after each of the first two. The period keeps the gap from FB to REF above
# the ARM latency (581 ps at ss_hot) for the longest delay.
TRIAL_PERIOD = 2.2e-9
TRIAL_DELAYS = np.arange(0.45e-9, 1.4501e-9, 25e-12)
TRIAL_LEAD = 0.3e-9
TRIAL_TAIL = 0.8e-9
TRIAL_REST = 0.5e-9

DECK = Path(__file__).with_name("startup.cir")
PLACEHOLDER = re.compile(r"@([A-Z_0-9]+)@")


def fill(template, **values):
    """Put values into the @NAME@ places of a deck; every place must be filled and every value used."""
    names = set(PLACEHOLDER.findall(template))
    if names != set(values):
        raise bench.BenchError(f"deck places {sorted(names)} do not match values {sorted(values)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def pwl(points):
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


def pulses(rises, width, high, edge=EDGE):
    """Points of a train of pulses that start low."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high),
                   (rise + width - edge / 2, high), (rise + width + edge / 2, 0.0)]
    return points


def steps(changes, first, edge=EDGE):
    """Points of a level that starts at first and moves to each (time, level) in turn."""
    points = [(0.0, first)]
    level = first
    for time, new in changes:
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    return points


def schedule():
    """Resume and release times of every band, and the clock edges."""
    segment = GAP + (PRECHARGE + AFTER) * PERIOD
    plan = []
    for index, band in enumerate(BANDS):
        begin = FIRST + index * segment
        resume = begin + GAP
        plan.append({"band": band, "begin": begin, "resume": resume,
                     "release": resume + (PRECHARGE - 0.5) * PERIOD,
                     "rearm": resume + (PRECHARGE + AFTER - 0.4) * PERIOD,
                     "clock": resume + np.arange(PRECHARGE + AFTER) * PERIOD})
    return plan, FIRST + len(BANDS) * segment


def trials():
    length = TRIAL_LEAD + 2 * TRIAL_PERIOD + TRIAL_TAIL + TRIAL_REST
    starts = FIRST + np.arange(TRIAL_DELAYS.size) * length
    return starts, starts[-1] + length


def deck(env):
    vdd = env["vdd"]
    plan, ip_stop = schedule()
    starts, trial_stop = trials()

    clock = np.concatenate([segment["clock"] for segment in plan])
    b1 = steps([(segment["begin"] + GAP / 2, vdd * int(segment["band"][0])) for segment in plan[1:]], 0.0)
    b0 = steps([(segment["begin"] + GAP / 2, vdd * int(segment["band"][1])) for segment in plan[1:]], 0.0)
    pre, enable = [], []
    for segment in plan:
        pre += [(segment["release"], 0.0), (segment["rearm"], vdd)]
        enable += [(segment["release"], vdd), (segment["rearm"], 0.0)]
    reset_end = plan[0]["resume"] + 4 * PERIOD

    references = np.concatenate([start + TRIAL_LEAD + np.arange(3) * TRIAL_PERIOD for start in starts])
    feedbacks = np.concatenate([start + TRIAL_LEAD + np.arange(2) * TRIAL_PERIOD + delay
                                for start, delay in zip(starts, TRIAL_DELAYS)])
    detector = []
    for start in starts:
        detector += [(start + EDGE, vdd), (start + TRIAL_LEAD + 2 * TRIAL_PERIOD + TRIAL_TAIL, 0.0)]

    return fill(DECK.read_text(),
                HEAD=bench.deck_head(env, "startup", "spice/dline.spice", "spice/hundel.spice").rstrip(),
                RAMP=f"{RAMP:.3e}",
                CLOCK=pwl(pulses(clock, PERIOD / 2, vdd)),
                B0=pwl(b0), B1=pwl(b1),
                RSTB=pwl(steps([(reset_end, vdd)], 0.0)),
                PRE=pwl(steps(pre, vdd)), EN=pwl(steps(enable, 0.0)),
                REF=pwl(pulses(references, TRIAL_PERIOD / 2, vdd)),
                FB=pwl(pulses(feedbacks, TRIAL_PERIOD / 2, vdd)),
                DEN=pwl(steps(detector, 0.0)),
                STEP=f"{STEP:.3e}", STOP=f"{max(ip_stop, trial_stop):.6e}"), plan, starts


def main():
    env = bench.environment()
    text, plan, starts = deck(env)
    _, seconds = bench.run_ngspice(text, env["dir"], "startup")
    table = measure.read_table(env["dir"] / "startup.txt")
    time = table["time"]
    mid = env["vdd"] / 2

    ph0 = measure.crossings(time, table["v(ph0)"], mid)
    fb = measure.crossings(time, table["v(x1.fb)"], mid)
    delays = []
    for segment in plan:
        delay = figures.starting_delay(ph0, fb, segment["resume"], segment["release"])
        if delay >= GAP:
            raise bench.BenchError(f"band {segment['band']} is longer than the clock pause")
        delays.append(delay)
        bench.emit(f"start_delay_b{segment['band']}_ps", delay * 1e12)
        bench.emit(f"start_vctrl_b{segment['band']}_v", float(np.interp(segment["release"], time, table["v(x1.vctrl)"])))

    reference = measure.crossings(time, table["v(ref)"], mid)
    feedback = measure.crossings(time, table["v(fb)"], mid)
    trial_delays, caught = figures.trial_outcomes(reference, feedback, time, table["v(dn)"], starts, mid)
    blind = figures.blind_time(trial_delays, caught)

    bench.emit("blind_ps", blind * 1e12)
    bench.emit("margin_ps", figures.margin(delays, blind) * 1e12)
    bench.emit("cpu_s", seconds)


if __name__ == "__main__":
    bench.main_guard(main)
