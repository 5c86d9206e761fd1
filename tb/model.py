#!/usr/bin/env python3
"""Model bench: block benches at the corner, fitted real-number model, closed-loop model runs."""

import argparse
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

import bench
import loop_figures
from measure import crossings, read_table
from tuning import column, edge_delays, pwl
import vwin_trips

ROOT = bench.ROOT
BANDS = (0, 1, 2, 3)
PLACEHOLDER = re.compile(r"@(\w+)@")

# Committed parameter files, one a corner, which the logic and loop benches read. The model
# bench compares its own fit with the file of its corner.
PARAMETER_CASES = ROOT / "tests/cases"
CASE_CORNERS = ("tt", "ss_hot", "ff_cold")

# A parameter near zero, such as a pump current at the rail, is compared against one hundredth
# of the largest value of its group, because its own size makes any change look huge.
NEAR_ZERO_SHARE = 0.01
GROUP = re.compile(r"(_b\d)?(_\d\d)?$")

# Parameters that the line deck gives. At a corner with a committed file the model bench takes
# them from tests/cases/model_line_CORNER.txt, which holds them to full precision, so that every
# figure it derives from the table is the one a line deck of its own would give. The modelline
# bench holds both files to a line deck of its own. MODEL_MEASURE_LINE=1 makes the model bench
# run the line deck there as well, for make model-params.
LINE_PARAMETER = re.compile(r"^(line_\w+|input_delay_ps|buffer_delay_ps|div4_delay_ps)$")
MEASURE_LINE = "MODEL_MEASURE_LINE"

# line bench
LINE_BASE_PERIOD = 6e-9
LINE_CYCLES = 1
LINE_SETTLE = 3e-9
LINE_QUIET = 0.6
LINE_EDGE = 50e-12
LINE_POWER_UP = 2e-9
LINE_TOP = (0.85,)
LINE_FROM = 0.75
LINE_STEP = 0.05
LINE_BELOW_VLO = 0.05
LINE_SHORT_FROM = 0.55
LINE_SHORT_SHARE = 0.5

# The modelline bench's run ends this long after the clock edge of its last step, band 11 at the
# lowest level, whose rising edge reaches FB about 15 ns after the clock edge at ss_hot. Nothing
# after that edge is read.
LINE_TAIL = 18e-9

# pump bench
PUMP_START = 0.3
PUMP_STEP = 0.025
PUMP_PERIOD = 1 / 600e6
PUMP_WIDTH = 0.4e-9
PUMP_CYCLES = 8

# detector trials
TAP_EDGE = 200e-12
PULSE_WIDTH = 0.35e-9
LOCK_PERIOD = 1 / 600e6
LOCK_CYCLES = 8
# Each threshold comes from the two trials either side of it, so a corner runs only the trials
# of these grids within TRIAL_REACH of its own blind time and ARM latency (369 / 477 / 680 ps
# and 276 / 332 / 520 ps at ff_cold / tt / ss_hot). A threshold outside its trials fails the
# bench.
BLIND_TRIALS = np.arange(0.25e-9, 0.95e-9 + 1e-13, 50e-12)
ARM_TRIALS = np.arange(0.15e-9, 0.70e-9 + 1e-13, 50e-12)
DETECTOR_EXPECTED = {"tt": (477e-12, 332e-12), "ss_hot": (680e-12, 520e-12), "ff_cold": (369e-12, 276e-12)}
TRIAL_REACH = 175e-12
FLAG_TRIALS = np.arange(-0.10e-9, 0.42e-9 + 1e-13, 20e-12)

# filter bench
FILTER_FREQUENCY = 50e6
FILTER_INSIDE = 0.01
# over eight of the slowest precharge time constants (5.8 ns at ss_hot) after PRE rises
PRECHARGE_STOP = 50e-9
PRECHARGE_BELOW = 0.05
PRECHARGE_START = 1.05e-9

# model runs
FREQUENCIES_MHZ = (300.0, 375.0, 450.0, 525.0, 600.0)
PHASES = range(8)
RUN_CYCLES = 128
HELD_CYCLES = 32
SETTLE_TOLERANCE = 0.01
STEP_SHARE = 0.02
STEP_CYCLE = 48
STEP_RESPONSE = 32
BANDWIDTH_POINTS = 5
OUT_OF_RANGE_EXTRA_MHZ = (250.0, 700.0)

# vwin trips on a shorter ramp than the trips bench, 5 mV a CK4 cycle from 0.38 to 0.82 V
VWIN_RAMP = (0.38, 0.82)
VWIN_STEP = 5e-3


# deck templates

def fill(template, values):
    """Replace every @name@ of a deck template; an unfilled or unused name is an error."""
    names = set(PLACEHOLDER.findall(template))
    missing = names - set(values)
    unused = set(values) - names
    if missing:
        raise ValueError("deck placeholders left unfilled: " + ", ".join(sorted(missing)))
    if unused:
        raise ValueError("values with no placeholder in the deck: " + ", ".join(sorted(unused)))
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def deck(name, env, **values):
    template = (ROOT / "tb" / f"model_{name}.cir").read_text()
    common = {"header": env["header"], "netlist": env["netlist"], "kitcells": bench.kit_cells(env),
              "temp": env["temp"], "vdd": env["vdd"]}
    if "@dline@" in template:
        common["dline"] = ROOT / "spice/dline.spice"
    return fill(template, {**common, **values})


def pulses(rises, width, edge, vdd):
    """PWL points of rectangular pulses with ramps, from a list of rise starts."""
    points = [(0.0, 0.0)]
    for rise in sorted(rises):
        if rise <= points[-1][0]:
            raise ValueError("pulses overlap")
        points += [(rise, 0.0), (rise + edge, vdd), (rise + width, vdd), (rise + width + edge, 0.0)]
    return points


def steps_pwl(changes, slew=0.1e-9):
    """PWL of a level held until each change time, then ramped to the next level."""
    points = [(0.0, changes[0][1])]
    for moment, level in changes[1:]:
        points += [(moment, points[-1][1]), (moment + slew, level)]
    return points


# line, bias, buffers and divider

def line_schedule(vdd, vlo_trip, bands=BANDS):
    bottom = vlo_trip - LINE_BELOW_VLO
    levels = [vdd] + [level for level in LINE_TOP if level < vdd]
    level = LINE_FROM
    while level > bottom - 1e-9:
        levels.append(round(level, 4))
        level -= LINE_STEP
    steps, change = [], LINE_POWER_UP
    for band in bands:
        if steps:
            change += LINE_QUIET * steps[-1]["period"]
        for vctrl in levels:
            # the line is under half its longest delay from LINE_SHORT_FROM up, so these steps
            # get half the band's period; a delay over the period still fails the bench
            period = LINE_BASE_PERIOD * (band + 1)
            if vctrl >= LINE_SHORT_FROM:
                period *= LINE_SHORT_SHARE
            steps.append(dict(band=band, vctrl=vctrl, period=period, change=change,
                              start=change + LINE_SETTLE))
            change = steps[-1]["start"] + LINE_CYCLES * period
    return steps, change + LINE_QUIET * steps[-1]["period"]


def measure_line(env, vlo_trip, bands=BANDS, name="line", tail=None):
    vdd = env["vdd"]
    steps, stop = line_schedule(vdd, vlo_trip, bands)
    if tail is not None:
        stop = min(stop, steps[-1]["start"] + tail)
    clock = [(0.0, 0.0)]
    for step in steps:
        for k in range(LINE_CYCLES):
            rise = step["start"] + k * step["period"]
            clock += [(rise, 0), (rise + LINE_EDGE, vdd), (rise + step["period"] / 2, vdd),
                      (rise + step["period"] / 2 + LINE_EDGE, 0)]
    vctrl = steps_pwl([(0.0, steps[0]["vctrl"])] + [(s["change"], s["vctrl"]) for s in steps[1:]])
    bit0 = steps_pwl([(0.0, vdd * (steps[0]["band"] & 1))] + [(s["change"], vdd * (s["band"] & 1)) for s in steps[1:]])
    bit1 = steps_pwl([(0.0, vdd * (steps[0]["band"] >> 1))] + [(s["change"], vdd * (s["band"] >> 1)) for s in steps[1:]])
    text = deck("line", env, power_up=f"{LINE_POWER_UP / 2:.6g}", reset_end=f"{LINE_POWER_UP:.6g}",
                clock=pwl(clock), vctrl=pwl(vctrl), b0=pwl(bit0), b1=pwl(bit1),
                max_step="100p", stop=f"{stop:.6g}")
    _, seconds = bench.run_ngspice(text, env["dir"] / name, "model_line")
    table = read_table(env["dir"] / name / "line.txt")
    return line_results(table, steps, vdd), seconds


def line_results(table, steps, vdd):
    """Line delay PH0 to FB, and input, buffer and divider delays, step by step."""
    time_axis = column(table, "time")
    level = vdd / 2
    ckin = crossings(time_axis, column(table, "v(ckin)"), level, "rise")
    starts, ends = edge_delays(time_axis, column(table, "v(ph0)"), column(table, "v(fb)"), level,
                               after=LINE_POWER_UP)
    t8 = crossings(time_axis, column(table, "v(t8)"), level, "rise")
    ck4 = crossings(time_axis, column(table, "v(ck4)"), level, "rise")
    rows = []
    for step in steps:
        finish = step["start"] + LINE_CYCLES * step["period"]
        chosen = (starts >= step["start"]) & (starts < finish)
        if not np.any(chosen):
            raise bench.BenchError(f"band {step['band']} at {step['vctrl']} V: no settled edge in the step")
        delay = float(np.mean(ends[chosen] - starts[chosen]))
        if delay >= step["period"]:
            raise bench.BenchError(f"band {step['band']} at {step['vctrl']} V: line delay over one period")
        launch = np.array([ckin[ckin < start][-1] for start in starts[chosen]])
        buffered = np.array([ends_time - t8[t8 < ends_time][-1] for ends_time in ends[chosen]])
        rows.append(dict(band=step["band"], vctrl=step["vctrl"], delay=delay,
                         entry=float(np.mean(starts[chosen] - launch)), buffer=float(np.mean(buffered))))
    divider = [edge - ckin[ckin < edge][-1] for edge in ck4 if np.any(ckin < edge)]
    if not divider:
        raise bench.BenchError("no CK4 edge in the line bench")
    return rows, float(np.median(divider))


def line_tables(rows):
    """VCTRL points and the delay of each band on them, from the line bench rows."""
    tables = {}
    for band in BANDS:
        chosen = sorted((row["vctrl"], row["delay"]) for row in rows if row["band"] == band)
        if len(chosen) < 2:
            raise ValueError(f"band {band}: fewer than two line points")
        tables[band] = (np.array([c[0] for c in chosen]), np.array([c[1] for c in chosen]))
    grid = tables[BANDS[0]][0]
    for band in BANDS:
        if not np.array_equal(tables[band][0], grid):
            raise ValueError(f"band {band}: VCTRL points differ from band {BANDS[0]}")
        if np.any(np.diff(tables[band][1]) > 0):
            raise ValueError(f"band {band}: delay does not fall as VCTRL rises")
    return grid, {band: tables[band][1] for band in BANDS}


# pump

def measure_pump(env, vmid):
    vdd = env["vdd"]
    stop = PUMP_CYCLES * PUMP_PERIOD
    text = deck("pump", env, vmid=f"{vmid:.4f}", vstart=PUMP_START, vstop=f"{vdd:.4f}",
                vstep=PUMP_STEP, pulse_start=f"{PUMP_PERIOD / 4:.6g}", pulse_width=f"{PUMP_WIDTH - 50e-12:.6g}",
                period=f"{PUMP_PERIOD:.6g}", tran_step="5p", tran_stop=f"{stop:.6g}")
    folder = env["dir"] / "pump"
    _, seconds = bench.run_ngspice(text, folder, "model_pump")
    tables = {}
    for band in BANDS:
        source = read_table(folder / f"source_{band}")
        sink = read_table(folder / f"sink_{band}")
        vcp = source[list(source)[0]]
        if not np.allclose(vcp, sink[list(sink)[0]]):
            raise bench.BenchError("pump sweeps do not share their VCP points")
        charge = read_table(folder / f"charge_{band}")
        tables[band] = dict(vcp=vcp, source=-column(source, "i(vcp)", "vcp#branch"),
                            sink=column(sink, "i(vcp)", "vcp#branch"),
                            charge=net_charge(column(charge, "time"), -column(charge, "i(vcp)", "vcp#branch"),
                                              PUMP_PERIOD, PUMP_CYCLES // 2))
    return tables, seconds


def net_charge(time_axis, current, period, cycles):
    """Mean charge per cycle over the last whole cycles of a run."""
    stop = time_axis[-1]
    start = stop - cycles * period
    if start < time_axis[0]:
        raise ValueError("run shorter than the cycles asked for")
    return loop_figures.time_average(time_axis, current, start, stop) * period


# detector

def corner_trials(corner):
    """Blind-time and ARM trial gaps of a corner, the grid points near its expected thresholds.

    A corner with no expected thresholds, such as a crossing, runs the whole grids.
    """
    if corner not in DETECTOR_EXPECTED:
        return BLIND_TRIALS, ARM_TRIALS
    blind, arm = DETECTOR_EXPECTED[corner]
    return (BLIND_TRIALS[np.abs(BLIND_TRIALS - blind) <= TRIAL_REACH],
            ARM_TRIALS[np.abs(ARM_TRIALS - arm) <= TRIAL_REACH])


def detector_plan(vdd, blind_trials=BLIND_TRIALS, arm_trials=ARM_TRIALS):
    """Edge times of every trial: locked pairs, blind-time trials, ARM trials and flag trials."""
    plan = dict(ref=[], fb=[], ph7=[], tap9=[], en=[(0.0, 0.0)], lock=[], blind=[], arm=[], flags=[])

    def enable(moment, level):
        plan["en"].append((moment, plan["en"][-1][1]))
        plan["en"].append((moment + 50e-12, level))

    now = 1e-9
    enable(now, vdd)
    now += 1e-9
    for k in range(LOCK_CYCLES):
        edge = now + k * LOCK_PERIOD
        plan["ref"].append(edge)
        plan["fb"].append(edge)
        plan["lock"].append(edge)
    now += LOCK_CYCLES * LOCK_PERIOD + 1e-9

    # scpd passes EN on while FB is high, so one FB pulse releases the flops before the trial

    # FB arms and sets DN, REF completes the pair, then FB again after the trial gap
    for gap in blind_trials:
        enable(now, 0.0)
        enable(now + 1.5e-9, vdd)
        first = now + 3.5e-9
        reference = first + 1.2e-9
        plan["fb"] += [now + 2.5e-9, first, reference + gap]
        plan["ref"].append(reference)
        plan["blind"].append((gap, reference + gap + 0.8e-9))
        now = reference + gap + 1.5e-9

    # FB arms and sets DN, REF after the trial gap ends the pair if the REF flop is released
    for gap in arm_trials:
        enable(now, 0.0)
        enable(now + 1.5e-9, vdd)
        first = now + 3.5e-9
        plan["fb"] += [now + 2.5e-9, first]
        plan["ref"].append(first + gap)
        plan["arm"].append((gap, first + gap + 1.4e-9))
        now = first + gap + 1.8e-9

    # PH7 and tap 9 moved across REF, flags read before the next REF
    enable(now, 0.0)
    now += 1e-9
    for k, lead in enumerate(FLAG_TRIALS):
        edge = now + k * LOCK_PERIOD
        plan["ref"].append(edge)
        plan["ph7"].append(edge - lead)
        plan["tap9"].append(edge - lead)
        plan["flags"].append((edge, edge + 0.8 * LOCK_PERIOD))
    now += (len(FLAG_TRIALS) + 1) * LOCK_PERIOD
    plan["stop"] = now
    return plan


def measure_detector(env, vmid):
    vdd = env["vdd"]
    plan = detector_plan(vdd, *corner_trials(env["corner"]))
    flag_width = LOCK_PERIOD / 2
    text = deck("detector", env, vmid=f"{vmid:.4f}",
                ref=pwl(pulses(plan["ref"], PULSE_WIDTH, TAP_EDGE, vdd)),
                fb=pwl(pulses(plan["fb"], PULSE_WIDTH, TAP_EDGE, vdd)),
                ph7=pwl(pulses(plan["ph7"], flag_width, TAP_EDGE, vdd)),
                tap9=pwl(pulses(plan["tap9"], flag_width, TAP_EDGE, vdd)),
                en=pwl(plan["en"]), max_step="50p", stop=f"{plan['stop']:.6g}")
    folder = env["dir"] / "detector"
    _, seconds = bench.run_ngspice(text, folder, "model_detector")
    return detector_results(read_table(folder / "detector.txt"), plan, vdd), seconds


def threshold(values, seen):
    """Value above which every trial is seen, the mean of the last unseen and the next seen value.

    A trial seen below an unseen one is allowed (at ss_hot an FB edge that comes before the
    reset starts is caught), but the largest value must be seen and one value unseen.
    """
    values = np.asarray(values, dtype=float)
    seen = np.asarray(seen, dtype=bool)
    if values.ndim != 1 or values.shape != seen.shape or values.size < 2:
        raise ValueError("trials need two or more values with one outcome each")
    order = np.argsort(values)
    values, seen = values[order], seen[order]
    if not seen[-1] or np.all(seen):
        raise ValueError(f"trial outcomes do not end in a seen run after an unseen trial: {seen.astype(int)}")
    last = np.nonzero(~seen)[0][-1]
    return 0.5 * (values[last] + values[last + 1])


def detector_results(table, plan, vdd):
    time_axis = column(table, "time")
    level = vdd / 2
    ref = crossings(time_axis, column(table, "v(ref)"), level, "rise")
    fb = crossings(time_axis, column(table, "v(fb)"), level, "rise")
    up_rise = crossings(time_axis, column(table, "v(up)"), level, "rise")
    up_fall = crossings(time_axis, column(table, "v(up)"), level, "fall")

    def pin(edges, source_time):
        later = edges[edges > source_time]
        if later.size == 0:
            raise bench.BenchError(f"no buffered edge after {source_time:.4g} s")
        return later[0]

    def level_at(name, moment):
        return float(np.interp(moment, time_axis, column(table, f"v({name})"))) > level

    # locked pairs: clock-to-UP and UP width over the last cycles
    clocks, widths = [], []
    for source in plan["lock"][LOCK_CYCLES // 2:]:
        edge = pin(ref, source)
        rise = pin(up_rise, edge)
        clocks.append(rise - edge)
        widths.append(pin(up_fall, rise) - rise)

    # blind time: the gap from the REF pin to the FB pin from which DN is set again
    blind_gaps, blind_seen = [], []
    for (gap, moment), source in zip(plan["blind"], plan["ref"][LOCK_CYCLES:]):
        edge = pin(ref, source)
        blind_gaps.append(pin(fb, edge) - edge)
        blind_seen.append(level_at("dn", moment))

    # ARM latency: the gap from the arming FB pin to the REF pin from which UP is set
    arm_sources = plan["ref"][LOCK_CYCLES + len(plan["blind"]):LOCK_CYCLES + len(plan["blind"]) + len(plan["arm"])]
    arm_gaps, arm_seen = [], []
    for (gap, moment), source in zip(plan["arm"], arm_sources):
        edge = pin(ref, source)
        arm_gaps.append(edge - fb[fb < edge][-1])
        arm_seen.append(not level_at("dn", moment))

    # flags: lead of PH7 and tap 9 over REF at the pins from which each is seen high
    long_leads, long_seen, short_leads, short_seen = [], [], [], []
    ph7 = crossings(time_axis, column(table, "v(ph7)"), level, "rise")
    tap9 = crossings(time_axis, column(table, "v(tap9)"), level, "rise")
    for (source, moment), source_ph7, source_tap9 in zip(plan["flags"], plan["ph7"], plan["tap9"]):
        edge = pin(ref, source)
        long_leads.append(edge - pin(ph7, source_ph7))
        long_seen.append(not level_at("long", moment))
        short_leads.append(edge - pin(tap9, source_tap9))
        short_seen.append(level_at("short", moment))

    return dict(detector_clock_ps=1e12 * float(np.mean(clocks)),
                detector_overlap_ps=1e12 * float(np.mean(widths)),
                detector_blind_ps=1e12 * threshold(blind_gaps, blind_seen),
                detector_arm_ps=1e12 * threshold(arm_gaps, arm_seen),
                long_setup_ps=1e12 * threshold(long_leads, long_seen),
                short_setup_ps=1e12 * threshold(short_leads, short_seen))


# filter, bias pole and precharge

def filter_fit(vcp, vctrl, frequency):
    """C1, C2 and R2 of the filter from V(VCP) and V(VCTRL) for 1 A into VCP at one frequency.

    With the line's load on VCTRL taken as a capacitance, VCP / VCTRL = 1 + jw R2 C2 and the
    test current is jw (C1 VCP + C2 VCTRL), which gives all three from one run.
    """
    vcp, vctrl = complex(vcp), complex(vctrl)
    if not (np.isfinite(vcp) and np.isfinite(vctrl)) or vctrl == 0:
        raise ValueError("filter response holds a non-finite or zero value")
    omega = 2 * np.pi * frequency
    matrix = np.array([[vcp.real, vctrl.real], [vcp.imag, vctrl.imag]])
    # 1 = jw (C1 vcp + C2 vctrl): real part gives -w Im(.) = 1, imaginary part w Re(.) = 0
    c1, c2 = np.linalg.solve(matrix * omega, [0.0, -1.0])
    time_constant = (vcp / vctrl - 1).imag / omega
    r2 = time_constant / c2 if c2 > 0 else -1.0
    if not (r2 > 0 and c1 > 0 and c2 > 0):
        raise ValueError(f"filter fit gave R2 = {r2:.4g}, C1 = {c1:.4g}, C2 = {c2:.4g}")
    return float(c1), float(c2), float(r2)


def pole_frequency(frequency, gain):
    """-3 dB frequency of a low-pass response against its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain))
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise ValueError("response needs three or more points")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)) or gain[0] <= 0:
        raise ValueError("response is not a clean sweep")
    ratio = gain / gain[0]
    below = np.nonzero(ratio < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("response never falls 3 dB inside the sweep")
    k = below[0]
    # interpolate in log frequency
    share = (ratio[k - 1] - 1 / np.sqrt(2)) / (ratio[k - 1] - ratio[k])
    return float(np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1]))))


def precharge_fit(time_axis, voltage):
    """Final level and time constant of a settling voltage, the time to 63.2% of its step."""
    time_axis = np.asarray(time_axis, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time_axis.shape != voltage.shape or time_axis.size < 3 or not np.all(np.isfinite(voltage)):
        raise ValueError("precharge run needs three or more finite points")
    tail = time_axis >= time_axis[-1] - 0.05 * (time_axis[-1] - time_axis[0])
    level = float(np.mean(voltage[tail]))
    if np.ptp(voltage[tail]) > 0.01 * abs(level - voltage[0]):
        raise ValueError("precharge has not settled by the end of the run")
    target = voltage[0] + (1 - np.exp(-1)) * (level - voltage[0])
    direction = "rise" if level > voltage[0] else "fall"
    moments = crossings(time_axis, voltage, target, direction)
    if moments.size == 0:
        raise ValueError("precharge never reaches 63% of its step")
    return level, float(moments[0] - time_axis[0])


def read_complex(path):
    """An ngspice AC wrdata table: the frequency, then a real and an imaginary column per vector."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 3 or len(header) % 2 == 0 or not rows:
        raise ValueError(f"{path}: not a complex table")
    names = header[1::2]
    if header[2::2] != names:
        raise ValueError(f"{path}: real and imaginary columns do not pair up")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed value ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: ragged or non-finite table")
    table = {"frequency": data[:, 0]}
    for k, name in enumerate(names):
        table[name] = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
    return table


def measure_filter(env, vlo_trip, vhi_trip):
    vdd = env["vdd"]
    points = np.linspace(vlo_trip + FILTER_INSIDE, vhi_trip - FILTER_INSIDE, 3)
    runs = []
    for k, vctrl in enumerate(points):
        runs += [f"alter vbias dc = {vctrl:.4f}", "ac dec 40 1e6 1e10", f"wrdata response_{k}.txt v(vbp) v(vctrl) v(vcp)"]
    precharges = []
    for band in BANDS:
        precharges += [f"alter vb0 dc = {vdd * (band & 1):.4g}", f"alter vb1 dc = {vdd * (band >> 1):.4g}",
                       f"tran 50p {PRECHARGE_STOP:.6g}", f"wrdata precharge_b{band}.txt v(vctrl) v(vcp)"]
    start = vlo_trip - PRECHARGE_BELOW
    text = deck("filter", env, vmid=f"{0.5 * (vlo_trip + vhi_trip):.4f}", ac_runs="\n".join(runs),
                pre_runs="\n".join(precharges), vstart=f"{start:.4f}")
    folder = env["dir"] / "filter"
    _, seconds = bench.run_ngspice(text, folder, "model_filter")

    poles = []
    for k in range(len(points)):
        table = read_complex(folder / f"response_{k}.txt")
        frequency, vctrl = table["frequency"], table["v(vctrl)"]
        poles.append(pole_frequency(frequency, table["v(vbp)"] / vctrl))
        if k == len(points) // 2:
            nearest = int(np.argmin(np.abs(np.log(frequency / FILTER_FREQUENCY))))
            c1, c2, r2 = filter_fit(table["v(vcp)"][nearest], vctrl[nearest], frequency[nearest])
    levels, constants = [], []
    for band in BANDS:
        table = read_table(folder / f"precharge_b{band}.txt")
        after = column(table, "time") >= PRECHARGE_START
        level, tau = precharge_fit(column(table, "time")[after], column(table, "v(vctrl)")[after])
        levels.append(level)
        constants.append(tau)
    return dict(c1=c1, c2=c2, r2=r2, bias_vctrl=points, bias_pole=np.array(poles),
                pre_level=levels, pre_tau=constants), seconds


# parameter file

def lock_range(grid, delays, vlo_trip, vhi_trip):
    """Band by band range between vwin's trips, in MHz, and the corner's whole range."""
    ranges = {}
    for band, delay in delays.items():
        slow = np.interp(vlo_trip, grid, delay)
        fast = np.interp(vhi_trip, grid, delay)
        ranges[band] = (1e-6 / slow, 1e-6 / fast)
    return ranges, min(low for low, _ in ranges.values()), max(high for _, high in ranges.values())


def parameter_text(values, source):
    lines = [f"# generated by tb/model.py from {source}; do not edit"]
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.6g}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Parameters of a model file; a line that is not a name and a number fails."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: expected a name and a number")
            try:
                value = float(words[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: {words[1]!r} is not a number") from None
            if not np.isfinite(value):
                raise ValueError(f"{path}:{number}: value is not finite")
            values[words[0]] = value
    if not values:
        raise ValueError(f"{path}: no parameters")
    return values


def case_path(corner, folder=None):
    """The committed parameter file of a corner, or None where the corner has none."""
    if corner not in CASE_CORNERS:
        return None
    return Path(folder or PARAMETER_CASES) / f"model_params_{corner}.txt"


def read_case(corner, folder=None):
    """Parameters and source line of a corner's committed file; a listed corner without one fails."""
    path = case_path(corner, folder)
    if path is None:
        return None, None
    if not path.is_file():
        raise bench.BenchError(f"{path} is missing; make model-params writes it")
    first = path.read_text().split("\n", 1)[0]
    if not first.startswith("# generated by tb/model.py"):
        raise ValueError(f"{path}: first line is not the header that tb/model.py writes")
    return read_parameters(path), first


def name_difference(found, expected, more, fewer):
    """The names that one set has and the other lacks, as the tail of an error message."""
    extra = sorted(set(found) - set(expected))
    lost = sorted(set(expected) - set(found))
    return (f", {more}: {' '.join(extra)}" if extra else "") + (f", {fewer}: {' '.join(lost)}" if lost else "")


def case_change(fresh, committed):
    """Largest change of a fitted parameter against the committed file, in percent, with its sign.

    Each change is taken against the committed value, or against NEAR_ZERO_SHARE of the largest
    committed value of the parameter's group where that is larger.
    """
    if sorted(fresh) != sorted(committed):
        raise ValueError("the fit and the committed file hold different parameters"
                         + name_difference(fresh, committed, "new", "gone"))
    groups = {}
    for name, value in committed.items():
        group = GROUP.sub("", name)
        groups[group] = max(groups.get(group, 0.0), abs(value))
    worst = 0.0
    for name, value in committed.items():
        scale = max(abs(value), NEAR_ZERO_SHARE * groups[GROUP.sub("", name)])
        difference = fresh[name] - value
        if scale == 0:
            change = 0.0 if difference == 0 else float(np.copysign(100.0, difference))
        else:
            change = 100 * difference / scale
        if abs(change) > abs(worst):
            worst = change
    return round(worst, 6) + 0.0


def collect_cases(runs, corners=CASE_CORNERS, folder=None):
    """Copy each corner's fitted parameters from a signoff sim folder of model bench runs.

    A corner whose run did not reach its end, or whose file is not one that tb/model.py wrote
    at that corner, fails before any file is written.
    """
    texts = {}
    for corner in corners:
        run = Path(runs) / "spec" / "model" / corner
        fitted, log = run / "model_params.txt", run / "command.log"
        if not fitted.is_file() or not log.is_file():
            raise bench.BenchError(f"no {fitted} or {log}: the model bench at {corner} did not run")
        if not re.search(r"^cpu_s = ", log.read_text(), re.MULTILINE):
            raise bench.BenchError(f"the model bench at {corner} did not finish, see {log}")
        if not re.search(r"^line_from_case = 0$", log.read_text(), re.MULTILINE):
            raise bench.BenchError(f"the model bench at {corner} took its line from the committed file; "
                                   f"run it with {MEASURE_LINE}=1")
        text = fitted.read_text()
        if not text.startswith(f"# generated by tb/model.py from a model bench run at corner {corner} "):
            raise ValueError(f"{fitted}: not a fit of the model bench at {corner}")
        read_parameters(fitted)
        table = run / "model_line.txt"
        if not table.is_file() or not table.read_text().startswith(text.split("\n", 1)[0]):
            raise bench.BenchError(f"no {table} from the same run")
        table_part(read_parameters(table))
        texts[corner] = (text, table.read_text())
    for corner, (text, table) in texts.items():
        case_path(corner, folder).write_text(text)
        line_path(corner, folder).write_text(table)


def line_table(line):
    """Parameters of the line deck's rows: the table, and the input, buffer and divider delays."""
    rows, divider = line
    grid, delays = line_tables(rows)
    measured = [row for row in rows if not row.get("copy")]
    buffer = float(np.mean([row["buffer"] for row in measured]))
    entry = float(np.mean([row["entry"] - row["delay"] / 8 - row["buffer"] for row in measured]))
    values = {"line_points": grid.size}
    for k, vctrl in enumerate(grid):
        values[f"line_vctrl_v_{k:02d}"] = vctrl
        for band in BANDS:
            values[f"line_delay_ps_b{band}_{k:02d}"] = 1e12 * delays[band][k]
    values.update(input_delay_ps=1e12 * entry, buffer_delay_ps=1e12 * buffer, div4_delay_ps=1e12 * divider)
    return values


def line_part(values):
    """The parameters of a model file that come from the line deck."""
    return {name: value for name, value in values.items() if LINE_PARAMETER.match(name)}


def line_names(count):
    """Names of the line deck's parameters for a table of count VCTRL points, in file order."""
    names = ["line_points"]
    for k in range(count):
        names += [f"line_vctrl_v_{k:02d}"] + [f"line_delay_ps_b{band}_{k:02d}" for band in BANDS]
    return names + ["input_delay_ps", "buffer_delay_ps", "div4_delay_ps"]


def table_part(values):
    """The line deck's parameters of a parameter set, in file order; a missing or extra one fails."""
    line = line_part(values)
    count = line.get("line_points", 0)
    if count != int(count) or count < 2:
        raise ValueError(f"line_points {count:g} is not a table of two or more points")
    names = line_names(int(count))
    if sorted(line) != sorted(names):
        raise ValueError("line parameters do not make a table" + name_difference(line, names, "extra", "missing"))
    return {name: line[name] for name in names}


def fitted_part(values):
    """The parameters of a model file that the model bench derives from its own decks."""
    return {name: value for name, value in values.items() if not LINE_PARAMETER.match(name)}


def line_path(corner, folder=None):
    return Path(folder or PARAMETER_CASES) / f"model_line_{corner}.txt"


def line_text(values, source):
    """The line deck's parameters to full precision, so that they read back exactly."""
    lines = [f"# generated by tb/model.py from {source}; do not edit"]
    table = table_part(values)
    lines += [f"{name} {int(value) if name == 'line_points' else float(value)!r}" for name, value in table.items()]
    return "\n".join(lines) + "\n"


def committed_line(corner, folder=None):
    """The line deck's parameters of a corner's committed files, to full precision.

    model_line_CORNER.txt must give model_params_CORNER.txt's line parameters when printed as
    that file prints them, so the two files never disagree.
    """
    committed, _ = read_case(corner, folder)
    if committed is None:
        return None
    path = line_path(corner, folder)
    if not path.is_file():
        raise bench.BenchError(f"{path} is missing; make model-params writes it")
    if not path.read_text().startswith("# generated by tb/model.py"):
        raise ValueError(f"{path}: first line is not the header that tb/model.py writes")
    line = table_part(read_parameters(path))
    printed = {name: f"{value:.6g}" for name, value in line.items()}
    if printed != {name: f"{value:.6g}" for name, value in table_part(committed).items()}:
        raise ValueError(f"{path} and {case_path(corner, folder)} hold different line parameters")
    return line


def line_bench(env):
    """The line deck at a corner with committed files, held to their line parameters.

    The deck's lowest step comes from the file's VLO trip, which the model bench holds to its
    own vwin run.
    """
    corner = env["corner"]
    if case_path(corner) is None:
        raise bench.BenchError(f"corner {corner} has no committed parameter file; "
                               "the model bench measures the line there")
    expected = committed_line(corner)
    committed, _ = read_case(corner)
    printed = table_part(committed)
    vlo_trip = committed.get("vlo_trip_v")
    if vlo_trip is None:
        raise ValueError(f"{case_path(corner)}: no vlo_trip_v")
    line, seconds = measure_line(env, vlo_trip, tail=LINE_TAIL)
    fresh = line_table(line)
    source = f"a modelline bench run at corner {corner} ({env['vdd']:g} V, {env['temp']:g} C, schematic)"
    (env["dir"] / "model_line.txt").write_text(line_text(fresh, source))
    path = env["dir"] / "model_line_params.txt"
    path.write_text(parameter_text(fresh, source))
    bench.emit("line_cpu_s", seconds)
    for name in ("input_delay_ps", "buffer_delay_ps", "div4_delay_ps"):
        bench.emit(name, fresh[name])

    # the larger change, against the full-precision file and against the file as printed
    changes = (case_change(fresh, expected), case_change(read_parameters(path), printed))
    bench.emit("line_case_change_pct", max(changes, key=abs))


def model_parameters(env, trips, acquire, line, pump, detector, lf):
    """The model's parameters from the block benches; line is the deck's rows or its parameters."""
    vlo_trip, vhi_trip = trips
    line = table_part(line) if isinstance(line, dict) else line_table(line)
    grid, table = table_from_parameters(line)
    _, fmin, fmax = lock_range(grid, table, vlo_trip, vhi_trip)
    delays = ("input_delay_ps", "buffer_delay_ps", "div4_delay_ps")
    values = {"vdd_v": env["vdd"], "fmin_mhz": fmin, "fmax_mhz": fmax}
    values.update((name, value) for name, value in line.items() if name not in delays)
    vcp = pump[BANDS[0]]["vcp"]
    values["pump_points"] = vcp.size
    for k, level in enumerate(vcp):
        values[f"pump_vcp_v_{k:02d}"] = level
        for band in BANDS:
            values[f"pump_source_ua_b{band}_{k:02d}"] = 1e6 * max(pump[band]["source"][k], 0.0)
            values[f"pump_sink_ua_b{band}_{k:02d}"] = 1e6 * max(pump[band]["sink"][k], 0.0)
    vmid = 0.5 * (vlo_trip + vhi_trip)
    for band in BANDS:
        mismatch = np.interp(vmid, vcp, pump[band]["source"] - pump[band]["sink"])
        values[f"stray_charge_fc_b{band}"] = 1e15 * (pump[band]["charge"] - mismatch * PUMP_WIDTH)
    values["bias_points"] = len(lf["bias_vctrl"])
    for k, (vctrl, pole) in enumerate(zip(lf["bias_vctrl"], lf["bias_pole"])):
        values[f"bias_vctrl_v_{k:02d}"] = vctrl
        values[f"bias_pole_mhz_{k:02d}"] = 1e-6 * pole
    for band in BANDS:
        values[f"pre_level_v_b{band}"] = lf["pre_level"][band]
        values[f"pre_tau_ns_b{band}"] = 1e9 * lf["pre_tau"][band]
    values.update(c1_pf=1e12 * lf["c1"], c2_pf=1e12 * lf["c2"], r2_ohm=lf["r2"],
                  vlo_trip_v=vlo_trip, vhi_trip_v=vhi_trip, vwin_delay_ps=300.0,
                  vlo_acq_v=acquire[0], vhi_acq_v=acquire[1])
    values.update((name, line[name]) for name in delays)
    values.update(detector)
    return values


def vwin_delay(folder, vdd):
    """Median delay from a CK rising edge to the flag change that it clocks, from the trips run."""
    table = read_table(Path(folder) / "trips.txt")
    time_axis = table["time"]
    clock = crossings(time_axis, table["v(ck)"], vdd / 2, "rise")
    delays = []
    for name in ("v(vlo)", "v(vhi)"):
        for direction in ("rise", "fall"):
            for change in crossings(time_axis, table[name], vdd / 2, direction):
                earlier = clock[clock < change]
                if earlier.size:
                    delays.append(change - earlier[-1])
    if not delays:
        raise bench.BenchError("vwin flags never change in the trips run")
    return float(np.median(delays))


# model runs

class Model:
    """The model, the logic and their testbench built once under Verilator in a run folder."""

    def __init__(self, folder, params):
        self.folder = Path(folder)
        self.params = Path(params)
        self.binary = self.folder / "obj" / "hundel_model_tb"
        self.runs = 0

    def build(self):
        verilator = shutil.which("verilator") or "/usr/local/bin/verilator"
        self.folder.mkdir(parents=True, exist_ok=True)
        command = [verilator, "--binary", "--timing", "-O2", "--top-module", "hundel_model_tb",
                   "-Mdir", str(self.folder / "obj"), "-o", self.binary.name, "-y", str(ROOT / "rtl"),
                   str(ROOT / "rtl/hundel_ctrl.sv"), str(ROOT / "model/hundel_model.sv"),
                   str(ROOT / "model/hundel_model_tb.sv")]
        result = subprocess.run(command, capture_output=True, text=True)
        (self.folder / "verilator.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not self.binary.exists():
            raise bench.BenchError(f"Verilator build failed, see {self.folder / 'verilator.log'}")

    def run(self, **options):
        arguments = [str(self.binary), f"+params={self.params}"]
        for name, value in options.items():
            arguments.append(f"+{name}" if value is True else f"+{name}={value}")
        result = subprocess.run(arguments, capture_output=True, text=True, cwd=self.folder)
        self.runs += 1
        if result.returncode != 0:
            raise bench.BenchError(f"model run {' '.join(arguments[1:])} failed: "
                                   + (result.stdout + result.stderr).strip()[-400:])
        return parse_run(result.stdout)


def parse_run(text):
    """Edge times (s) and per-cycle records of one testbench run."""
    record = dict(ph0=[], fb=[], cycles=[])
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] in ("-", "%Warning"):
            continue
        if words[0] in ("ph0", "fb") and len(words) == 2:
            record[words[0]].append(1e-12 * float(words[1]))
        elif words[0] in ("period", "release") and len(words) == 2:
            record[words[0]] = 1e-12 * float(words[1])
        elif words[0] == "cycle" and len(words) == 8:
            record["cycles"].append([float(word) for word in words[1:]])
        elif words[0].startswith("- ") or "$finish" in line:
            continue
        else:
            raise ValueError(f"unparsed model output line: {line!r}")
    for name in ("period", "release"):
        if name not in record:
            raise ValueError(f"model output has no {name}")
    if not record["ph0"] or not record["fb"]:
        raise ValueError("model output has no PH0 or FB edges")
    record["ph0"], record["fb"] = np.array(record["ph0"]), np.array(record["fb"])
    record["cycles"] = np.array(record["cycles"])
    return record


def run_errors(record):
    """Phase error e[n] = t(FB, n) - t(PH0, n + 1) and whole periods held, from release on.

    Every rising CKIN edge of the model launches exactly one PH0 and one FB edge, so the
    edges are paired by their index from time zero. A line that starts or settles longer
    than one period is therefore counted as such and never looks locked.
    """
    if record["cycles"].size == 0:
        raise ValueError("model run has no cycle after release")
    first = int(record["cycles"][0, 0])
    ph0, fb = record["ph0"], record["fb"]
    count = min(ph0.size - 1, fb.size)
    if count - first < 2:
        raise ValueError("fewer than two launched edges after release")
    index = np.arange(first, count)
    delay = fb[index] - ph0[index]
    if np.any(delay <= 0):
        raise ValueError("an FB edge comes before the PH0 edge that launched it")
    return fb[index] - ph0[index + 1], np.rint(delay / record["period"]).astype(int)


def first_cycle(record):
    return int(record["cycles"][0, 0])


def settling(error, periods, period, held=HELD_CYCLES, tolerance=SETTLE_TOLERANCE):
    """Cycles to settle within the tolerance of the period and the whole periods held at the end.

    A run that has not settled by its end, or holds other than one period, gives the number
    of cycles run, so that it can never pass as a quick lock.
    """
    error = np.asarray(error, dtype=float)
    if error.size < 2 * held:
        raise ValueError(f"only {error.size} cycles, {2 * held} needed")
    final = float(np.mean(error[-held:]))
    cycles = loop_figures.settle_cycle(error, period, tolerance, final)
    whole = int(np.round(np.median(periods[-held:])))
    settled = cycles >= 0 and cycles <= error.size - held
    if not settled or whole != 1:
        return error.size, whole, settled
    return cycles, whole, settled


def worst(results, key):
    """The result with the largest value of key, over a list of result dicts."""
    if not results:
        raise ValueError("no results to pick the worst of")
    return max(results, key=lambda result: result[key])


def chosen_band(frequency_mhz, ranges):
    """The band the search keeps: the fastest whose window holds the frequency, else None."""
    for band in sorted(ranges):
        low, high = ranges[band]
        if low <= frequency_mhz <= high:
            return band
    return None


def table_from_parameters(values):
    count = int(values["line_points"])
    grid = np.array([values[f"line_vctrl_v_{k:02d}"] for k in range(count)])
    delays = {band: 1e-12 * np.array([values[f"line_delay_ps_b{band}_{k:02d}"] for k in range(count)])
              for band in BANDS}
    return grid, delays


def beta(values, band, vctrl):
    """Icp |dtau/dV| / (C1 + C2) from the model's own tables."""
    grid, delays = table_from_parameters(values)
    count = int(values["pump_points"])
    vcp = np.array([values[f"pump_vcp_v_{k:02d}"] for k in range(count)])
    source = np.array([values[f"pump_source_ua_b{band}_{k:02d}"] for k in range(count)])
    sink = np.array([values[f"pump_sink_ua_b{band}_{k:02d}"] for k in range(count)])
    current = 1e-6 * 0.5 * (np.interp(vctrl, vcp, source) + np.interp(vctrl, vcp, sink))
    span = 0.02
    slope = (np.interp(vctrl - span, grid, delays[band]) - np.interp(vctrl + span, grid, delays[band])) / (2 * span)
    return current * slope / (1e-12 * (values["c1_pf"] + values["c2_pf"]))


def step_model(beta_value, lag, spread, shift, cycles):
    """Error e[n] after a reference step for the loop equation with a spread correction.

    The delay moves by d[n+1] = d[n] - beta (a e[n] + g[n]), where a is the share of a
    correction that reaches the next edge and g carries the rest to later edges, falling by
    the ratio r from one edge to the next (filter and VBP pole). e[0] = -shift is the cycle
    whose reference edge came late. The three parameters may be arrays of one shape.
    """
    beta_value, lag, spread = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (beta_value, lag, spread)))
    error = np.zeros(beta_value.shape + (cycles + 1,))
    delay = np.zeros(beta_value.shape)
    later = np.zeros(beta_value.shape)
    for n in range(cycles + 1):
        error[..., n] = delay - (shift if n == 0 else 0.0)
        correction = beta_value * (lag * error[..., n] + later)
        later = spread * later + (1 - lag) * (1 - spread) * error[..., n]
        delay = delay - correction
    return error


def fit_step(error, shift):
    """beta, next-edge share a and spread ratio r fitted to a step response, least squares on a grid."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 4 or not np.all(np.isfinite(error)) or shift == 0:
        raise ValueError("step response needs four or more finite cycles and a non-zero step")
    best = None
    for spread in np.arange(0.0, 0.901, 0.05):
        betas, lags = np.meshgrid(np.arange(0.005, 1.2001, 0.005), np.arange(0.0, 1.0001, 0.02), indexing="ij")
        residual = np.sum((step_model(betas, lags, spread, shift, error.size - 1) - error) ** 2, axis=-1)
        index = np.unravel_index(np.argmin(residual), residual.shape)
        if best is None or residual[index] < best[0]:
            best = (residual[index], float(betas[index]), float(lags[index]), float(spread))
    return best[1:]


def bandwidth_ratio(beta_value, lag, spread=0.0):
    """-3 dB frequency of the closed loop over the reference, from the fitted loop equation."""
    omega = np.linspace(1e-4, np.pi, 20000)
    inverse = np.exp(-1j * omega)
    weights = lag + (1 - lag) * (1 - spread) * inverse / (1 - spread * inverse)
    loop = beta_value * weights * inverse / (1 - inverse)
    closed = np.abs(loop / (1 + loop))
    below = np.nonzero(closed < 1 / np.sqrt(2))[0]
    if below.size == 0:
        return 0.5
    return float(omega[below[0]] / (2 * np.pi))


def phase_step(model, frequency_mhz, band, vctrl, step_ps, cycles=STEP_RESPONSE, step_cycle=STEP_CYCLE):
    """Phase error (s) of the model for a reference step from a locked state.

    The model starts with VCTRL at vctrl, EN high and the detector armed, settles for
    step_cycle cycles, and then every reference edge is moved later by step_ps. The result
    is e[n] from the cycle before the step for cycles + 1 cycles, with the settled error
    taken off.
    """
    record = model.run(freq_mhz=f"{frequency_mhz:.6f}", band=band, vctrl_init=f"{vctrl:.6f}", armed=True,
                       cycles=step_cycle + cycles + 4, step_ps=f"{step_ps:.4f}", step_cycle=step_cycle)
    error, periods = run_errors(record)
    if error.size < step_cycle + cycles:
        raise ValueError("step run too short")
    if np.any(periods[:step_cycle + cycles] != 1):
        raise ValueError("step run does not hold one period")
    base = float(np.mean(error[step_cycle - 9:step_cycle - 1]))
    return error[step_cycle - 1:step_cycle + cycles] - base


def step_response(params, folder, frequency_mhz, band, vctrl, step_ps, cycles=STEP_RESPONSE):
    """The model's phase step from a locked state, built in folder, for the loop bench."""
    model = Model(folder, params)
    if not model.binary.exists():
        model.build()
    return phase_step(model, frequency_mhz, band, vctrl, step_ps, cycles)


# figures

def logic_precharge_cycles(path=ROOT / "rtl/hundel_ctrl.sv"):
    """Reference cycles of the logic's precharge, four for each CK4 cycle of PRE_CYCLES."""
    found = re.findall(r"parameter\s+int\s+PRE_CYCLES\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1 or int(found[0]) < 1:
        raise ValueError(f"{path}: no single PRE_CYCLES parameter")
    return 4 * int(found[0])


def precharge_time_ns(frequency_mhz, cycles):
    return 1e3 * cycles / frequency_mhz


def lock_runs(model, values, ranges, precharge_cycles):
    results = []
    for frequency in FREQUENCIES_MHZ:
        band = chosen_band(frequency, ranges)
        if band is None:
            raise bench.BenchError(f"{frequency:g} MHz lies in no band's window at this corner")
        for phase in PHASES:
            record = model.run(freq_mhz=frequency, band=band, phase=phase, cycles=RUN_CYCLES,
                               precharge_ns=f"{precharge_time_ns(frequency, precharge_cycles):.3f}")
            error, periods = run_errors(record)
            cycles, whole, _ = settling(error, periods, record["period"])
            results.append(dict(frequency=frequency, band=band, phase=phase, cycles=cycles, periods=whole,
                                vctrl=float(record["cycles"][-1, 2]),
                                start_delay_ps=1e12 * (record["fb"][first_cycle(record)] - record["ph0"][first_cycle(record)])))
    return results


def held_flags(record, held=HELD_CYCLES):
    """Flags (VLO, VHI, LONG, SHORT) that are set in every one of the last held cycles of a run."""
    cycles = record["cycles"]
    if cycles.ndim != 2 or cycles.shape[1] != 7 or cycles.shape[0] < held:
        raise ValueError(f"run has fewer than {held} cycle records")
    tail = cycles[-held:, 3:7] > 0.5
    return {name: bool(np.all(tail[:, k])) for k, name in enumerate(("vlo", "vhi", "long", "short"))}


def harmonic_outcome(settled, whole, flags):
    """How a run from release ends: 'lock' at one period, 'step' on VLO, or 'harmonic'.

    A run that ends with VLO held is left by the search for the next slower band and starts
    again from the precharge level there, so it is a search outcome. Every other end that is
    not a settled lock at one period counts, flagged or not.
    """
    if settled and whole == 1:
        return "lock"
    if flags["vlo"]:
        return "step"
    return "harmonic"


def harmonic_runs(model, values, precharge_cycles):
    """Runs from release in every band under one period, and from VCTRL at VDD in the same bands.

    The logic precharges for its whole PRE time before every release, so the precharge start
    is the release state. The start at VDD, the shortest delay, cannot follow a release and is
    run for its own figures only.
    """
    grid, delays = table_from_parameters(values)
    results = []
    for frequency in FREQUENCIES_MHZ:
        period = 1e-6 / frequency
        for band in BANDS:
            if np.interp(values["vdd_v"], grid, delays[band]) >= period:
                continue
            for start in ("vdd", "precharge"):
                for phase in PHASES:
                    options = dict(freq_mhz=frequency, band=band, phase=phase, cycles=RUN_CYCLES)
                    if start == "vdd":
                        options.update(vctrl_init=f"{values['vdd_v']:.4f}", precharge_ns=0)
                    else:
                        options.update(precharge_ns=f"{precharge_time_ns(frequency, precharge_cycles):.3f}")
                    record = model.run(**options)
                    error, periods = run_errors(record)
                    _, whole, settled = settling(error, periods, record["period"])
                    flags = held_flags(record)
                    outcome = harmonic_outcome(settled, whole, flags)
                    results.append(dict(frequency=frequency, band=band, start=start, phase=phase,
                                        periods=whole, settled=settled, outcome=outcome,
                                        flags="+".join(name for name in flags if flags[name]) or "none",
                                        harmonic=int(outcome == "harmonic")))
    return results


def harmonic_figures(results):
    """The row's count over the runs from release, with the breakdown and the VDD starts apart."""
    released = [run for run in results if run["start"] == "precharge"]
    from_vdd = [run for run in results if run["start"] == "vdd"]
    if not released:
        raise ValueError("no harmonic run from release")
    return dict(harmonic_locks=sum(run["harmonic"] for run in released),
                harmonic_runs=len(released),
                harmonic_vlo_steps=sum(1 for run in released if run["outcome"] == "step"),
                harmonic_short_runs=sum(1 for run in released if run["harmonic"] and run["periods"] == 0),
                harmonic_long_runs=sum(1 for run in released if run["harmonic"] and run["periods"] >= 2),
                vdd_start_runs=len(from_vdd),
                vdd_start_unlocked=sum(1 for run in from_vdd if run["outcome"] != "lock"),
                vdd_start_vhi=sum(1 for run in from_vdd if run["outcome"] != "lock" and "vhi" in run["flags"].split("+")))


def bandwidth_points(values, ranges):
    """(band, VCTRL, frequency) lock points over the window and the bench frequencies."""
    grid, delays = table_from_parameters(values)
    low, high = values["vlo_trip_v"], values["vhi_trip_v"]
    points = []
    for band in BANDS:
        for vctrl in np.linspace(low, high, BANDWIDTH_POINTS):
            frequency = 1e-6 / np.interp(vctrl, grid, delays[band])
            if FREQUENCIES_MHZ[0] <= frequency <= FREQUENCIES_MHZ[-1]:
                points.append((band, float(vctrl), float(frequency)))
        for frequency in FREQUENCIES_MHZ:
            if ranges[band][0] <= frequency <= ranges[band][1]:
                # delay falls as VCTRL rises, so interpolate on the reversed table
                vctrl = float(np.interp(1e-6 / frequency, delays[band][::-1], grid[::-1]))
                points.append((band, vctrl, frequency))
    if not points:
        raise bench.BenchError("no lock point of any band lies between 300 and 600 MHz")
    return points


def bandwidth_runs(model, values, ranges):
    results = []
    for band, vctrl, frequency in bandwidth_points(values, ranges):
        period = 1e-6 / frequency
        shift = STEP_SHARE * period
        error = phase_step(model, frequency, band, vctrl, 1e12 * shift)
        fitted, lag, spread = fit_step(error, shift)
        results.append(dict(band=band, vctrl=vctrl, frequency=frequency, beta=beta(values, band, vctrl),
                            beta_fit=fitted, lag=lag, spread=spread, bw_ratio=bandwidth_ratio(fitted, lag, spread)))
    return results


def out_of_range_runs(model, values):
    """Band searches by the logic with the reference outside the corner's range."""
    frequencies = [0.95 * values["fmin_mhz"], 1.05 * values["fmax_mhz"]]
    frequencies += [f for f in OUT_OF_RANGE_EXTRA_MHZ if f < values["fmin_mhz"] or f > values["fmax_mhz"]]
    return [dict(frequency=f, **search(model, f)) for f in frequencies]


def search(model, frequency):
    """FAIL, whether LOCK was ever seen, and the final band of one search by the logic."""
    arguments = [str(model.binary), f"+params={model.params}", "+search", f"+freq_mhz={frequency:.4f}"]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=model.folder)
    if result.returncode != 0:
        raise bench.BenchError(f"search at {frequency:g} MHz failed: " + result.stdout[-400:] + result.stderr[-400:])
    return parse_search(result.stdout, frequency)


def parse_search(text, frequency):
    outcome = [line.split() for line in text.splitlines() if line.startswith("search ")]
    if len(outcome) != 1 or len(outcome[0]) != 4:
        raise ValueError(f"search at {frequency:g} MHz printed no single outcome line")
    try:
        fail, lock, band = (int(word) for word in outcome[0][1:])
    except ValueError:
        raise ValueError(f"search at {frequency:g} MHz: unreadable outcome {' '.join(outcome[0])!r}") from None
    return dict(fail=fail, lock=lock, band=band)


def stand_in_bands(rows, divider):
    """Line rows with every unmeasured band given the rows of the slowest measured band.

    The parameter file holds a table for every band. The loop bench runs the model in one
    band only, so it measures only the bands it can lock in, and the others carry a copy that
    no run reads. The input and buffer delays are the means of the measured rows alone.
    """
    measured = sorted({row["band"] for row in rows})
    if not measured:
        raise bench.BenchError("no line rows")
    slowest = [row for row in rows if row["band"] == measured[-1]]
    copies = [dict(row, band=band, copy=True) for band in BANDS if band not in measured for row in slowest]
    return rows + copies, divider


def measure_blocks(env, costs=None, line_bands=BANDS, line=None):
    """Every block bench at the corner, two ngspice runs at a time.

    Given line, the parameters of the line deck from a committed file, the line deck is not run.
    """
    from concurrent.futures import ThreadPoolExecutor

    vwin_trips.RAMP_LOW, vwin_trips.RAMP_HIGH = VWIN_RAMP
    vwin_trips.STEP_PER_CYCLE = VWIN_STEP
    vlo_trip, vhi_trip = vwin_trips.measure_trips(env, env["dir"] / "vwin")
    flag_delay = vwin_delay(env["dir"] / "vwin", env["vdd"])
    vlo_acq, vhi_acq = vwin_trips.measure_trips(env, env["dir"] / "vwin", acquire=True)
    vmid = 0.5 * (vlo_trip + vhi_trip)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [] if line is not None else [("line", pool.submit(measure_line, env, vlo_trip, line_bands))]
        jobs += [("pump", pool.submit(measure_pump, env, vmid)),
                 ("detector", pool.submit(measure_detector, env, vmid)),
                 ("lf", pool.submit(measure_filter, env, vlo_trip, vhi_trip))]
        results = {name: job.result() for name, job in jobs}
    if costs is not None:
        costs.update({name: result[1] for name, result in results.items()})
    if line is None:
        line = results["line"][0]
        if tuple(line_bands) != BANDS:
            line = stand_in_bands(*line)
    values = model_parameters(env, (vlo_trip, vhi_trip), (vlo_acq, vhi_acq), line, results["pump"][0],
                              results["detector"][0], results["lf"][0])
    values["vwin_delay_ps"] = 1e12 * flag_delay
    return values


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-case", metavar="PATH", help="also write the fitted parameters to PATH")
    parser.add_argument("--params", metavar="PATH", help="run the model on this parameter file, no block benches")
    parser.add_argument("--fit-only", action="store_true", help="stop after writing the parameter file")
    parser.add_argument("--dir", help="run folder when not run under signoff")
    parser.add_argument("--line", action="store_true",
                        help="run the line deck alone and compare it with the committed file of the corner")
    parser.add_argument("--cases", metavar="RUNS",
                        help="copy the fits of a signoff sim folder's model runs into tests/cases, no runs")
    return parser.parse_args()


def cpu_seconds():
    """CPU time of this process and of every child it has waited for (ngspice, Verilator, runs)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    options = arguments()
    if options.cases:
        collect_cases(options.cases)
        return
    if options.params:
        folder = Path(options.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/model")
        folder.mkdir(parents=True, exist_ok=True)
        params = folder / "model_params.txt"
        values = read_parameters(options.params)
        shutil.copy(options.params, params)
    else:
        env = bench.environment()
        if options.dir:
            env["dir"] = Path(options.dir)
        env["dir"].mkdir(parents=True, exist_ok=True)
        folder = env["dir"]
        if options.line:
            line_bench(env)
            bench.emit("cpu_s", cpu_seconds())
            return
        committed, _ = read_case(env["corner"])
        line = None
        if committed is not None and os.environ.get(MEASURE_LINE, "0") != "1":
            line = committed_line(env["corner"])
        costs = {}
        values = measure_blocks(env, costs, line=line)
        bench.emit("line_from_case", int(line is not None))
        for name, seconds in costs.items():
            bench.emit(f"{name}_cpu_s", seconds)
        params = folder / "model_params.txt"
        source = f"a model bench run at corner {env['corner']} ({env['vdd']:g} V, {env['temp']:g} C, schematic)"
        params.write_text(parameter_text(values, source))
        (folder / "model_line.txt").write_text(line_text(values, source))
        if options.write_case:
            Path(options.write_case).write_text(parameter_text(values, source))
    precharge = [f"pre_{kind}_b{band}" for band in BANDS for kind in ("level_v", "tau_ns")]
    for name in ("fmin_mhz", "fmax_mhz", "c1_pf", "c2_pf", "r2_ohm", *precharge,
                 "detector_overlap_ps", "detector_blind_ps", "detector_arm_ps", "long_setup_ps", "short_setup_ps"):
        bench.emit(name, values[name])
    if options.fit_only:
        bench.emit("cpu_s", cpu_seconds())
        return

    model = Model(folder / "verilator", params)
    model.build()
    grid, delays = table_from_parameters(values)
    # the search keeps a band only inside the acquire window
    ranges, _, _ = lock_range(grid, delays, values["vlo_acq_v"], values["vhi_acq_v"])
    # the runs precharge for as long as the logic does
    precharge_cycles = logic_precharge_cycles()
    locks = lock_runs(model, values, ranges, precharge_cycles)
    slowest = worst(locks, "cycles")
    harmonics = harmonic_runs(model, values, precharge_cycles)
    loops = bandwidth_runs(model, values, ranges)
    widest = worst(loops, "bw_ratio")
    write_runs(folder / "model_runs.txt", locks, harmonics, loops)

    bench.emit("lock_cycles", slowest["cycles"])
    bench.emit("lock_worst_mhz", slowest["frequency"])
    bench.emit("lock_worst_phase", slowest["phase"])
    for name, value in harmonic_figures(harmonics).items():
        bench.emit(name, value)
    bench.emit("bw_ratio", widest["bw_ratio"])
    bench.emit("beta_min", min(run["beta"] for run in loops))
    bench.emit("beta_max", max(run["beta"] for run in loops))
    bench.emit("beta_fit_min", min(run["beta_fit"] for run in loops))
    bench.emit("beta_fit_max", max(run["beta_fit"] for run in loops))
    bench.emit("lag_min", min(run["lag"] for run in loops))
    bench.emit("start_delay_min_ps", min(run["start_delay_ps"] for run in locks))
    top = [run for run in locks if run["frequency"] == FREQUENCIES_MHZ[-1]]
    bench.emit("lock600_cycles", worst(top, "cycles")["cycles"])
    bench.emit("lock600_band", top[0]["band"])
    bench.emit("lock600_start_delay_ps", top[0]["start_delay_ps"])
    bench.emit("lock600_vctrl_v", top[0]["vctrl"])
    bench.emit("precharge_cycles", precharge_cycles)
    bench.emit("model_runs", model.runs)

    searches = out_of_range_runs(model, values)
    bench.emit("unflagged_out_of_range", sum(1 for run in searches if not run["fail"]))

    # the fit against its committed file, read back as printed
    if not options.params and committed is not None:
        fresh = read_parameters(params)
        if line is not None:
            fresh, committed = fitted_part(fresh), fitted_part(committed)
        bench.emit("params_case_change_pct", case_change(fresh, committed))
    bench.emit("cpu_s", cpu_seconds())


def write_runs(path, locks, harmonics, loops):
    lines = ["# lock runs: frequency_mhz band phase cycles periods start_delay_ps"]
    lines += [f"lock {r['frequency']:g} {r['band']} {r['phase']} {r['cycles']} {r['periods']} {r['start_delay_ps']:.1f}"
              for r in locks]
    lines += ["# harmonic runs: frequency_mhz band start phase periods settled held_flags outcome"]
    lines += [f"harmonic {r['frequency']:g} {r['band']} {r['start']} {r['phase']} {r['periods']} {int(r['settled'])} "
              f"{r['flags']} {r['outcome']}" for r in harmonics]
    lines += ["# loop points: band vctrl_v frequency_mhz beta beta_fit lag spread bw_ratio"]
    lines += [f"loop {r['band']} {r['vctrl']:.4f} {r['frequency']:.2f} {r['beta']:.4f} {r['beta_fit']:.4f} "
              f"{r['lag']:.3f} {r['spread']:.2f} {r['bw_ratio']:.4f}" for r in loops]
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    bench.main_guard(main)
