"""Charge-kick bench: beta and the correction lag of the line at the 600 MHz lock point,
and the time constant of the precharge path."""

import math
from pathlib import Path

import numpy as np

import bench
import measure
import startup_figures as figures
from startup import fill, pwl, pulses, steps

FREQUENCY = 600e6
PERIOD = 1 / FREQUENCY
EDGE = 50e-12
STEP = PERIOD / 200

# Band and VCTRL of the loop bench at lock, 600 MHz
LOCK = {"tt": ("00", 0.542), "ss_hot": ("00", 0.617), "ff_cold": ("01", 0.572)}

# One comparison as the detector gives it for FB KICK_WIDTH ahead of REF: DN rises KICK_WIDTH before
# UP, UP rises KICK_AFTER the clock edge of cycle KICKED, and both fall after the reset overlap.
# KICK_AFTER is the source-to-PH0 latency plus clock-to-Q at the corner, so that the charge lands
# just after PH0 while that cycle's edge is in the line, as at lock.
KICKED = 16
KICK_AFTER = {"tt": 0.7e-9, "ss_hot": 0.855e-9, "ff_cold": 0.7e-9}
KICK_WIDTH = 200e-12
OVERLAP = 0.4e-9
FOLLOW = 30

# Precharge recovery: PRE rises from the lock point, then charge is taken out of C1 and put
# back in, each disturbance followed by WINDOW of recovery.
WINDOW = 50e-9
DISTURB_CURRENT = 1e-3
DISTURB_WIDTH = 0.5e-9
FASTEST_CK4 = 150e6
HOLD_CONSTANTS = 4

DECK = Path(__file__).with_name("kick.cir")


def lock_point(corner):
    if corner not in LOCK:
        raise bench.BenchError(f"no lock point for corner {corner}")
    return LOCK[corner]


def complement(points, vdd):
    return [(time, vdd - level) for time, level in points]


def timing(corner):
    if corner not in KICK_AFTER:
        raise bench.BenchError(f"no kick time for corner {corner}")
    first = PERIOD / 4
    kick = first + KICKED * PERIOD + KICK_AFTER[corner]
    pre = first + (KICKED + FOLLOW) * PERIOD
    pull = pre + WINDOW
    push = pull + WINDOW
    return {"first": first, "kick": kick, "pre": pre, "pull": pull, "push": push, "stop": push + WINDOW}


def deck(env, times):
    vdd = env["vdd"]
    band, vlock = lock_point(env["corner"])
    up = pulses([times["kick"]], OVERLAP, vdd)
    dn = pulses([times["kick"] - KICK_WIDTH], OVERLAP + KICK_WIDTH, vdd)
    return fill(DECK.read_text(),
                HEAD=bench.deck_head(env, "kick", "spice/dline.spice").rstrip(),
                FIRST=f"{times['first'] - EDGE / 2:.6e}", EDGE=f"{EDGE:.3e}",
                WIDTH=f"{PERIOD / 2 - EDGE:.6e}", PERIOD=f"{PERIOD:.6e}",
                B0=f"{vdd * int(band[1]):.4g}", B1=f"{vdd * int(band[0]):.4g}",
                UP=pwl(up), UPB=pwl(complement(up, vdd)),
                DN=pwl(dn), DNB=pwl(complement(dn, vdd)),
                PRE=pwl(steps([(times["pre"], vdd)], 0.0)),
                PULL=pwl(pulses([times["pull"]], DISTURB_WIDTH, DISTURB_CURRENT)),
                PUSH=pwl(pulses([times["push"]], DISTURB_WIDTH, DISTURB_CURRENT)),
                VLOCK=f"{vlock:.4g}", STEP=f"{STEP:.4e}", STOP=f"{times['stop']:.6e}")


def main():
    env = bench.environment()
    times = timing(env["corner"])
    log, seconds = bench.run_ngspice(deck(env, times), env["dir"], "kick")
    if "source stepping failed" in log.lower():
        raise bench.BenchError("no operating point")
    table = measure.read_table(env["dir"] / "kick.txt")
    time = table["time"]
    mid = env["vdd"] / 2

    # edges paired by count from the first reference edge, before PRE
    ph0 = measure.crossings(time, table["v(ph0)"], mid)
    fb = measure.crossings(time, table["v(fb)"], mid)
    ph0 = ph0[ph0 < times["pre"] - 2 * PERIOD]
    if ph0.size < KICKED + FOLLOW // 2:
        raise bench.BenchError(f"only {ph0.size} PH0 edges before PRE")
    fb = fb[fb > ph0[0]][:ph0.size]
    delays = fb - ph0[:fb.size]
    kicked = int(np.searchsorted(ph0, times["kick"])) - 1
    change, shares = figures.kick_response(delays, kicked)
    base = delays[kicked - 6:kicked].mean()
    if not 0.5 * PERIOD < base < 1.5 * PERIOD:
        raise bench.BenchError(f"line delay {base * 1e12:.0f} ps before the kick is not near one period")

    current = table["i(vmeter)"]
    during = (time > times["kick"] - PERIOD / 4) & (time < times["kick"] + PERIOD * 0.75)
    charge = np.trapezoid(current[during], time[during])
    centre = np.trapezoid(current[during] * time[during], time[during]) / charge

    smooth_time, vctrl = figures.cycle_mean(time, table["v(vctrl)"], PERIOD)
    settle = []
    for name, start, stop in (("pre", times["pre"], times["pull"]),
                              ("below", times["pull"] + DISTURB_WIDTH, times["push"]),
                              ("above", times["push"] + DISTURB_WIDTH, times["stop"])):
        constant, settled = figures.recovery(smooth_time, vctrl, start + PERIOD, stop - PERIOD)
        settle.append(constant)
        bench.emit(f"tau_{name}_ns", constant * 1e9)
        bench.emit(f"settle_{name}_ns", settled * 1e9)

    bench.emit("delay_ps", base * 1e12)
    bench.emit("kick_charge_fc", abs(charge) * 1e15)
    bench.emit("kick_after_ref_ps", (centre - ph0[kicked]) * 1e12)
    bench.emit("delay_change_ps", change * 1e12)
    bench.emit("beta", change / KICK_WIDTH)
    for index in range(4):
        bench.emit(f"lag{index + 1}", shares[index])
    bench.emit("precharge_level_v", float(np.interp(times["pull"], smooth_time, vctrl)))
    bench.emit("pre_hold_ck4", math.ceil(HOLD_CONSTANTS * max(settle) * FASTEST_CK4))
    bench.emit("cpu_s", seconds)


if __name__ == "__main__":
    bench.main_guard(main)
