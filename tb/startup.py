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
STEP = PERIOD / 50

# Each band runs from its own operating point with the clock stopped, so the first FB edge
# belongs to the first PH0 edge. Half a cycle after the last of PRECHARGE clock edges PRE
# falls and EN rises, and the clock runs on for AFTER edges. The run stops a period after
# the last one, when the launched edge of the first PH0 edge after release has reached FB
# (5.2 ns after its clock edge and 1.5 ns before the stop in band 11 at ss_hot).
FIRST = 1e-9
RESET = 2e-9
PRECHARGE = 4
AFTER = 2

# Blind-time trials, each as the line gives scpd its edges at release at 300 MHz: EN rises,
# a priming FB edge lets EN through the latch, the next FB edge arms the detector, a REF
# edge ends the first comparison, and the test FB edge follows it by the trial's delay.
# The delays span 150 ps either side of the blind time that scpd's own trials gave at the
# corner. The crossing corners of tb/crossings.toml are scaled from the table corner nearest
# them in speed.
BLIND_TIME = {"tt": 525e-12, "ss_hot": 730e-12, "ff_cold": 365e-12,
              "ss_cold": 735e-12, "ff_hot_low": 485e-12, "ss_hot_bcs": 730e-12,
              "ss_cold_bcs": 730e-12, "ff_cold_wcs": 360e-12, "ff_hot_low_wcs": 490e-12}
TRIAL_SPAN = 150e-12
TRIAL_STEP = 25e-12
TRIAL_LEAD = 0.5e-9
TRIAL_READ = 0.8e-9
TRIAL_REST = 1.0e-9

DECKS = {"band": Path(__file__).with_name("startup.cir"), "blind": Path(__file__).with_name("startup_blind.cir")}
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


def check_operating_point(log, name):
    """Stop when the operating point was left to a stepping method that failed.

    The band runs start from the operating point at full supply, and ngspice only warns when
    its last stepping method fails. A failed gmin step that source stepping then completes is
    a good operating point.
    """
    failed = bench.failed_stepping(log)
    if failed:
        raise bench.BenchError(f"{name}: operating point: {failed}")


def band_plan(band):
    """Clock edges, release and stop of one band's run."""
    clock = FIRST + np.arange(PRECHARGE + AFTER) * PERIOD
    release = FIRST + (PRECHARGE - 0.5) * PERIOD
    return {"band": band, "clock": clock, "release": release, "stop": clock[-1] + PERIOD}


def trial_plan(corner):
    """Trial delays, start times and the REF, FB and EN edges of every trial."""
    center = BLIND_TIME[corner]
    delays = np.arange(center - TRIAL_SPAN, center + TRIAL_SPAN + TRIAL_STEP / 2, TRIAL_STEP)
    starts, references, feedbacks, enable = [], [], [], []
    now = TRIAL_REST
    for delay in delays:
        starts.append(now)
        priming = now + TRIAL_LEAD
        feedbacks += [priming, priming + PERIOD, priming + 2 * PERIOD]
        references += [priming + PERIOD - delay, priming + 2 * PERIOD - delay]
        finish = priming + 2 * PERIOD + TRIAL_READ + 0.2e-9
        enable += [(now + EDGE, 1), (finish, 0)]
        now = finish + TRIAL_REST
    return {"delays": delays, "starts": np.array(starts), "ref": references, "fb": feedbacks,
            "en": enable, "stop": finish + EDGE}


def band_deck(env, plan):
    vdd = env["vdd"]
    b1, b0 = (vdd * int(bit) for bit in plan["band"])
    return fill(DECKS["band"].read_text(),
                HEAD=bench.deck_head(env, "startup", "spice/dline.spice", "spice/hundel.spice").rstrip(),
                CLOCK=pwl(pulses(plan["clock"], PERIOD / 2, vdd)),
                B0=f"{b0:.4g}", B1=f"{b1:.4g}",
                RSTB=pwl(steps([(RESET, vdd)], 0.0)),
                PRE=pwl(steps([(plan["release"], 0.0)], vdd)),
                EN=pwl(steps([(plan["release"], vdd)], 0.0)),
                BAND=plan["band"], STEP=f"{STEP:.3e}", STOP=f"{plan['stop']:.6e}")


def blind_deck(env, plan):
    vdd = env["vdd"]
    return fill(DECKS["blind"].read_text(),
                HEAD=bench.deck_head(env, "startup blind time").rstrip(),
                REF=pwl(pulses(plan["ref"], PERIOD / 2, vdd)),
                FB=pwl(pulses(plan["fb"], PERIOD / 2, vdd)),
                EN=pwl(steps([(time, level * vdd) for time, level in plan["en"]], 0.0)),
                STEP=f"{STEP:.3e}", STOP=f"{plan['stop']:.6e}")


def main():
    env = bench.environment()
    if env["corner"] not in BLIND_TIME:
        raise bench.BenchError(f"no blind time to centre the trials on at corner {env['corner']}")
    mid = env["vdd"] / 2
    seconds = 0.0

    delays = []
    for band in BANDS:
        plan = band_plan(band)
        log, used = bench.run_ngspice(band_deck(env, plan), env["dir"], f"startup_b{band}")
        check_operating_point(log, f"band {band}")
        seconds += used
        table = measure.read_table(env["dir"] / f"startup_b{band}.txt")
        time = table["time"]
        ph0 = measure.crossings(time, table["v(ph0)"], mid)
        fb = measure.crossings(time, table["v(x1.fb)"], mid)
        if ph0.size != plan["clock"].size:
            raise bench.BenchError(f"band {band}: {ph0.size} PH0 edges for {plan['clock'].size} clock edges")
        delay = figures.starting_delay(ph0, fb, 0.0, plan["release"])
        before = figures.starting_delay(ph0, fb, 0.0, plan["release"] - PERIOD)
        print(f"band {band}: FB - PH0 {before * 1e12:.1f} ps one cycle before release")
        delays.append(delay)
        bench.emit(f"start_delay_b{band}_ps", delay * 1e12)
        bench.emit(f"start_vctrl_b{band}_v", float(np.interp(plan["release"], time, table["v(x1.vctrl)"])))

    plan = trial_plan(env["corner"])
    log, used = bench.run_ngspice(blind_deck(env, plan), env["dir"], "startup_blind")
    check_operating_point(log, "blind-time trials")
    seconds += used
    table = measure.read_table(env["dir"] / "startup_blind.txt")
    time = table["time"]
    reference = measure.crossings(time, table["v(ref)"], mid)
    feedback = measure.crossings(time, table["v(fb)"], mid)
    trial_delays, caught = figures.trial_outcomes(reference, feedback, time, table["v(dn)"], plan["starts"], mid,
                                                  after=TRIAL_READ)
    for delay, seen in zip(trial_delays, caught):
        print(f"trial: FB {delay * 1e12:.1f} ps after REF at the pins, {'caught' if seen else 'lost'}")
    blind = figures.blind_time(trial_delays, caught)

    bench.emit("blind_ps", blind * 1e12)
    bench.emit("margin_ps", figures.margin(delays, blind) * 1e12)
    bench.emit("cpu_s", seconds)


if __name__ == "__main__":
    bench.main_guard(main)
