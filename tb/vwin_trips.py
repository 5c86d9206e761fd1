"""Trip voltages of the control window comparators (vwin)."""

import os
from pathlib import Path

import numpy as np

from bench import deck_head, emit, environment, main_guard, run_ngspice
from measure import crossings, read_table

CLOCK_HZ = 150e6
RAMP_LOW = 0.2
RAMP_HIGH = 1.0
STEP_PER_CYCLE = 2e-3
SETTLE_CYCLES = 4


def trip_voltage(vctrl, flag, level):
    """VCTRL at which a flag changes state, the mean of the rising and falling ramps.

    vctrl holds the control voltage at each decision and flag the comparator output that
    follows it. The samples may give the up ramp first or the down ramp first. A change on
    a ramp lies between two samples, so its trip is taken as their mean.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != flag.shape or vctrl.size < 3:
        raise ValueError("vctrl and flag must be equal-length arrays of three or more samples")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(flag)) and np.isfinite(level)):
        raise ValueError("non-finite sample")

    state = flag > level
    changes = np.nonzero(state[1:] != state[:-1])[0]
    slope = np.sign(np.diff(vctrl))
    trips = {1.0: [], -1.0: []}
    for index in changes:
        if slope[index] != 0:
            trips[slope[index]].append(0.5 * (vctrl[index] + vctrl[index + 1]))

    if not trips[1.0] or not trips[-1.0]:
        raise ValueError("flag does not change on both the rising and the falling ramp")
    return 0.5 * (np.mean(trips[1.0]) + np.mean(trips[-1.0]))


def build_deck(env):
    vdd = env["vdd"]
    period = 1 / CLOCK_HZ
    cycles = int(round((RAMP_HIGH - RAMP_LOW) / STEP_PER_CYCLE))
    start = SETTLE_CYCLES * period
    top = start + cycles * period
    stop = top + cycles * period
    ramp = (f"PWL(0 {RAMP_LOW} {start:.6e} {RAMP_LOW} {top:.6e} {RAMP_HIGH} "
            f"{stop:.6e} {RAMP_LOW})")
    edge = 50e-12

    text = deck_head(env, "vwin trip voltages, VCTRL ramped up and down at 150 MHz")
    text += f"""
vdd vdd 0 {vdd}

* CK4 through 50 ohm into a kit buffer standing in for the divider output
vck cksrc 0 PULSE(0 {vdd} {period / 2:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
rck cksrc ckin 50
xckbuf ck ckin vdd 0 sg13g2_buf_2
cck ck 0 10f

* VCTRL from a slow ramp behind the filter resistance, with the filter capacitance
vramp ramp 0 {ramp}
rramp ramp vctrl 1k
cvctrl vctrl 0 1p

xwin vctrl ck vlo vhi vdd 0 vwin
clo vlo 0 5f
chi vhi 0 5f

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p {stop:.6e}
wrdata trips.txt v(ck) v(vctrl) v(vlo) v(vhi)
.endc
.end
"""
    return text, stop


def sample_decisions(table, vdd):
    """VCTRL at each rising CK edge and the flags just before the next one."""
    time = table["time"]
    edges = crossings(time, table["v(ck)"], vdd / 2, "rise")
    if edges.size < SETTLE_CYCLES + 3:
        raise ValueError("too few clock edges in the run")
    edges = edges[SETTLE_CYCLES:]
    before_next = edges[1:] - 0.1 / CLOCK_HZ
    vctrl = np.interp(edges[:-1], time, table["v(vctrl)"])
    vlo = np.interp(before_next, time, table["v(vlo)"])
    vhi = np.interp(before_next, time, table["v(vhi)"])
    return vctrl, vlo, vhi


def measure_trips(env, folder):
    folder = Path(folder)
    text, _ = build_deck(env)
    run_ngspice(text, folder, "vwin_trips")
    table = read_table(folder / "trips.txt")
    vctrl, vlo, vhi = sample_decisions(table, env["vdd"])
    level = env["vdd"] / 2
    return trip_voltage(vctrl, vlo, level), trip_voltage(vctrl, vhi, level)


def main():
    env = environment()
    before = os.times()
    vlo_trip, vhi_trip = measure_trips(env, env["dir"])
    after = os.times()
    emit("vlo_trip_v", vlo_trip)
    emit("vhi_trip_v", vhi_trip)
    emit("cpu_s", (after.children_user - before.children_user)
         + (after.children_system - before.children_system))


if __name__ == "__main__":
    main_guard(main)
