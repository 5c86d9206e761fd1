"""Trip voltages of the control window comparators (vwin)."""

import os
import re
import resource
from pathlib import Path

import numpy as np

import window_drift
from bench import ROOT, BenchError, deck_head, emit, environment, main_guard, run_ngspice
from measure import crossings, read_table
from tap_edges import fill

CLOCK_HZ = 150e6
RAMP_LOW = 0.2
RAMP_HIGH = 1.0
STEP_PER_CYCLE = 2e-3
SETTLE_CYCLES = 4
SLEW_CYCLES = 4
STEPS_PER_CYCLE = 50

# Each fine ramp runs this far either side of its reference. With nominal devices the trips lie
# within 0.1 mV of the references, and mismatch moved them by up to 8 mV in the samples tried.
NOMINAL_SPAN = 0.012
MISMATCH_SPAN = 0.04

# Either trip can sit this far inside its measured place on another die.
OFFSET = 0.015

# With ACQ alternating, each fine ramp spans both taps of a side at half the step, so the
# decisions of either ACQ state step by 1 mV. The drift margins read the keep trips of this run.
# The span must reach past half the larger step (32 mV on the high side at ff_cold).
ALTERNATE_SPAN = 0.022
ALTERNATE_STEP = 0.5e-3

# The alternating run knows the static trips, so each side's ramps are cut to reach this far past
# both trips of the side, which is the least that the full span leaves on the high side at
# ff_cold. An even number of cycles comes off each end, so every decision that is left keeps
# its VCTRL and its ACQ state. Where the two trips of a side lie further apart, VCTRL also slews
# across the middle of the ramp, from this far past one trip to this far short of the other.
ALTERNATE_MARGIN = 0.006

# tap select run: cycles before the first counted ACQ change, counted changes, settling band
SETTLE_LEAD_CYCLES = 6
SETTLE_CHANGES = 8
SETTLE_TOLERANCE = 1e-3


def trip_voltage(vctrl, flag, level, largest_step=None):
    """VCTRL at which a flag changes state, the mean of the rising and falling ramps.

    vctrl holds the control voltage at each decision and flag the comparator output that
    follows it. The samples may give the up ramp first or the down ramp first. A change on
    a ramp lies between two samples, so its trip is taken as their mean. A change across a
    VCTRL step larger than largest_step (where VCTRL slews between the fine ramps) is an error.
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
        if largest_step is not None and abs(vctrl[index + 1] - vctrl[index]) > largest_step:
            raise ValueError(f"flag changes at {vctrl[index]:.3f} V, outside the fine ramps")
        if slope[index] != 0:
            trips[slope[index]].append(0.5 * (vctrl[index] + vctrl[index + 1]))

    if not trips[1.0] or not trips[-1.0]:
        raise ValueError("flag does not change on both the rising and the falling ramp")
    return 0.5 * (np.mean(trips[1.0]) + np.mean(trips[-1.0]))


def alternate_spans(span, keep, acquire, step=ALTERNATE_STEP, margin=ALTERNATE_MARGIN, slew=SLEW_CYCLES):
    """Span and middle gap of the low and high side alternating ramps, each a whole number of steps.

    A span is the full span less an even number of steps. A gap is left out only where it saves
    more cycles than the slew across it takes.
    """
    spans, gaps = [], []
    for half in (abs(acquire[0] - keep[0]) / 2, abs(keep[1] - acquire[1]) / 2):
        if not np.isfinite(half):
            raise ValueError("trip voltage is not a number")
        cut = 2 * max(int(np.floor((span - half - margin) / step / 2)), 0)
        spans.append(round(span - cut * step, 6))
        inside = max(int(np.floor((half - margin) / step)), 0)
        gaps.append(round(inside * step, 6) if 2 * inside > slew else 0.0)
    return tuple(spans), tuple(gaps)


def ramp_source(gaps):
    """Parameters and PWL points of the VCTRL ramp, with a slew across the middle of a side's ramps where it has a gap."""
    fine, points = [], ["0 {lo-lospan}"]
    for side, gap in zip(("lo", "hi"), gaps):
        if gap:
            fine.append(f"{side}gap={gap} {side}grow={{({side}span-{side}gap)/step*cycle}} "
                        f"{side}fine={{2*{side}grow+slew*cycle}}")
        else:
            fine.append(f"{side}fine={{2*{side}span/step*cycle}}")

    def ramp(side, start, end, up):
        sign = ("-", "+") if up else ("+", "-")
        found = [f"{{{start}}} {{{side}{sign[0]}{side}span}}"]
        if gaps[side == "hi"]:
            found += [f"{{{start}+{side}grow}} {{{side}{sign[0]}{side}gap}}",
                      f"{{{start}+{side}grow+slew*cycle}} {{{side}{sign[1]}{side}gap}}"]
        return found + [f"{{{end}}} {{{side}{sign[1]}{side}span}}"]

    # the top of the high side is the first point of the way down
    points += ramp("lo", "t0", "t1", True) + ramp("hi", "t2", "t3", True)[:-1]
    points += ramp("hi", "t3", "t4", False) + ramp("lo", "t5", "t6", False)
    return " ".join(fine), " ".join(points)


def build_deck(env, table="trips.txt", acquire=False, alternate=False, static=None):
    """Trip deck and its stop time; static holds the keep and acquire trips that trim the alternating ramps."""
    period = 1 / CLOCK_HZ
    if alternate:
        span, step = ALTERNATE_SPAN + (MISMATCH_SPAN if env.get("seed") else 0.0), ALTERNATE_STEP
        acq = "pulse(0 {vdd} {cycle/2+200p} 50p 50p {cycle-50p} {2*cycle})"
        centres = ("(v(xwin.reflo)+v(xwin.acqlo))/2", "(v(xwin.refhi)+v(xwin.acqhi))/2")
    else:
        span, step = MISMATCH_SPAN if env.get("seed") else NOMINAL_SPAN, STEP_PER_CYCLE
        acq = "{vdd}" if acquire else "0"
        centres = ("v(xwin.lotap)", "v(xwin.hitap)")
    spans, gaps = alternate_spans(span, *static, step) if alternate and static else ((span, span), (0.0, 0.0))
    fine = [int(round(2 * (side - gap) / step)) + (SLEW_CYCLES if gap else 0) for side, gap in zip(spans, gaps)]
    stop = (SETTLE_CYCLES + 2 * sum(fine) + 2 * SLEW_CYCLES + 2) * period
    parameters, points = ramp_source(gaps)
    text = fill(ROOT / "tb/vwin_trips.cir", head=deck_head(env, "vwin trips"), lo_span=spans[0], hi_span=spans[1],
                fine=parameters, ramp=points,
                step=f"{step:.6g}", cycle=f"{period:.6e}", settle=SETTLE_CYCLES,
                slew=SLEW_CYCLES, tmax=f"{period / STEPS_PER_CYCLE:.4e}", stop=f"{stop:.6e}", table=table,
                acq=acq, lo_centre=centres[0], hi_centre=centres[1])
    return text, stop


def comparator_window(vlo_trip, vhi_trip, offset=OFFSET):
    """Window between vwin's measured trips, each moved inward by its worst offset.

    A band is only kept by the search while neither flag is set, and either trip can sit
    one offset inside its measured place on another die, so the range is judged there.
    """
    if not (np.isfinite(vlo_trip) and np.isfinite(vhi_trip) and np.isfinite(offset)):
        raise ValueError("trip voltage or offset is not a number")
    low, high = vlo_trip + offset, vhi_trip - offset
    if not low < high:
        raise ValueError(f"no window left between {vlo_trip:.3f} V and {vhi_trip:.3f} V")
    return low, high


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


def measure_trips(env, folder, acquire=False):
    """VLO and VHI trips with ACQ low (the keep taps) or high (the acquire taps)."""
    folder = Path(folder)
    name = "trips_acq" if acquire else "trips"
    text, _ = build_deck(env, table=f"{name}.txt", acquire=acquire)
    run_ngspice(text, folder, f"vwin_{name}")
    table = read_table(folder / f"{name}.txt")
    vctrl, vlo, vhi = sample_decisions(table, env["vdd"])
    level, largest = env["vdd"] / 2, 1.5 * STEP_PER_CYCLE
    trips = trip_voltage(vctrl, vlo, level, largest), trip_voltage(vctrl, vhi, level, largest)
    for trip in trips:
        if not RAMP_LOW <= trip <= RAMP_HIGH:
            raise BenchError(f"trip at {trip:.3f} V outside {RAMP_LOW} to {RAMP_HIGH} V")
    return trips


def split_trips(vctrl, acq, vlo, vhi, level, largest_step=None):
    """Keep and acquire trips from one run in which ACQ alternates, by ACQ at each decision."""
    acq = np.asarray(acq, dtype=float)
    vctrl, vlo, vhi = (np.asarray(values, dtype=float) for values in (vctrl, vlo, vhi))
    if not (acq.shape == vctrl.shape == vlo.shape == vhi.shape):
        raise ValueError("vctrl, acq and the flags must be equal-length arrays")
    high = acq > level
    if np.count_nonzero(high) < 3 or np.count_nonzero(~high) < 3:
        raise ValueError("ACQ does not alternate in the run")
    return tuple((trip_voltage(vctrl[chosen], vlo[chosen], level, largest_step),
                  trip_voltage(vctrl[chosen], vhi[chosen], level, largest_step)) for chosen in (~high, high))


def measure_alternating(env, folder, static=None):
    """Keep and acquire trips with ACQ changing every CK4 cycle, as the logic drives it in lock.

    static, the keep and acquire trips of the static runs, trims the ramps to those trips.
    """
    folder = Path(folder)
    text, _ = build_deck(env, table="trips_alt.txt", alternate=True, static=static)
    run_ngspice(text, folder, "vwin_trips_alt")
    table = read_table(folder / "trips_alt.txt")
    vctrl, vlo, vhi = sample_decisions(table, env["vdd"])
    edges = crossings(table["time"], table["v(ck)"], env["vdd"] / 2, "rise")[SETTLE_CYCLES:-1]
    acq = np.interp(edges, table["time"], table["v(acq)"])
    return split_trips(vctrl, acq, vlo, vhi, env["vdd"] / 2, 3 * ALTERNATE_STEP)


def acquire_margins(keep, acquire):
    """How far each acquire trip lies inside its keep trip, low side and high side, in volts.

    Both trips of a side go through one comparator, so its offset moves them together and the
    margin is the ladder's alone. An acquire trip on or outside its keep trip is an error.
    """
    (keep_low, keep_high), (acquire_low, acquire_high) = keep, acquire
    values = np.array([keep_low, keep_high, acquire_low, acquire_high], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("trip voltage is not a number")
    margins = acquire_low - keep_low, keep_high - acquire_high
    if min(margins) <= 0 or not acquire_low < acquire_high:
        raise ValueError(f"acquire window {acquire_low:.4f} to {acquire_high:.4f} V is not inside "
                         f"the keep window {keep_low:.4f} to {keep_high:.4f} V")
    return margins


def static_taps(log):
    """The four ladder taps from the settle run's operating point: reflo, acqlo, acqhi, refhi."""
    names = ("reflo", "acqlo", "acqhi", "refhi")
    found = {}
    for name in names:
        values = re.findall(rf"^\s*v\(xwin\.{name}\)\s*=\s*(\S+)\s*$", log, re.IGNORECASE | re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{len(values)} values of {name} in the log")
        found[name] = float(values[0])
    return found


def tap_settling(time, acq, node, targets, clock_edges, vdd, tolerance=SETTLE_TOLERANCE, lead=0.0):
    """Worst settling time and worst error at the next clock edge of one comparator input.

    targets is (keep level, acquire level): the node must go to the acquire level after ACQ
    rises and back to the keep level after it falls. Only ACQ changes after lead are counted.
    Settling ends at the last sample outside the tolerance before the clock edge that samples
    the new tap. The latch kicks the node just after that edge, which is left out.
    """
    time, acq, node = (np.asarray(values, dtype=float) for values in (time, acq, node))
    if time.ndim != 1 or time.shape != acq.shape or time.shape != node.shape or time.size < 3:
        raise ValueError("time, acq and node must be equal-length arrays of three or more samples")
    if not (np.all(np.isfinite(node)) and np.all(np.isfinite(acq))):
        raise ValueError("non-finite sample")
    rises = crossings(time, acq, vdd / 2, "rise")
    falls = crossings(time, acq, vdd / 2, "fall")
    changes = sorted([(t, 1) for t in rises if t > lead] + [(t, 0) for t in falls if t > lead])
    if len(changes) < 3:
        raise ValueError(f"ACQ changes {len(changes)} times after the lead-in, three or more needed")
    clock_edges = np.asarray(clock_edges, dtype=float)
    worst_time, worst_error = 0.0, 0.0
    for (start, state), (end, _) in zip(changes, changes[1:]):
        target = targets[state]
        sampling = clock_edges[(clock_edges > start) & (clock_edges < end)]
        if sampling.size != 1:
            raise ValueError(f"{sampling.size} clock edges between ACQ changes at {start:.3e} and {end:.3e} s")
        window = (time >= start) & (time < sampling[0])
        outside = np.nonzero(window & (np.abs(node - target) > tolerance))[0]
        if outside.size:
            worst_time = max(worst_time, time[outside[-1]] - start)
        error = float(np.interp(sampling[0], time, node)) - target
        if abs(error) > abs(worst_error):
            worst_error = error
    return worst_time, worst_error


def measure_settle(env, folder):
    """Settling of both comparator inputs with ACQ alternating each CK4 cycle at 150 MHz."""
    folder = Path(folder)
    period = 1 / CLOCK_HZ
    stop = (SETTLE_LEAD_CYCLES + SETTLE_CHANGES + 1.5) * period
    text = fill(ROOT / "tb/vwin_settle.cir", head=deck_head(env, "vwin tap select"), cycle=f"{period:.6e}",
                tmax=f"{period / (4 * STEPS_PER_CYCLE):.4e}", stop=f"{stop:.6e}", table="settle.txt")
    log, _ = run_ngspice(text, folder, "vwin_settle")
    taps = static_taps(log)
    table = read_table(folder / "settle.txt")
    time = table["time"]
    edges = crossings(time, table["v(ck)"], env["vdd"] / 2, "rise")
    lead = SETTLE_LEAD_CYCLES * period
    results = {}
    for side, node, keep, acquire in (("lo", "v(xwin.lotap)", "reflo", "acqlo"),
                                      ("hi", "v(xwin.hitap)", "refhi", "acqhi")):
        results[side] = tap_settling(time, table["v(acq)"], table[node], (taps[keep], taps[acquire]),
                                     edges, env["vdd"], lead=lead)
    return results


def measure_references(env, folder):
    """vwin's VLO and VHI reference levels from an operating point."""
    log, _ = run_ngspice(fill(ROOT / "tb/vwin_refs.cir", head=deck_head(env, "vwin references")),
                         folder, "vwin_refs")
    return reference_levels(log)


def reference_levels(log):
    levels = []
    for name in ("reflo", "refhi"):
        found = re.findall(rf"^\s*v\(xwin\.{name}\)\s*=\s*(\S+)\s*$", log, re.IGNORECASE | re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{len(found)} values of {name} in the log")
        levels.append(float(found[0]))
    return tuple(levels)


def control_window(env, folder, trips=True):
    """The band search's window, the levels it came from, and the CPU seconds they took.

    The window lies between vwin's trips. A bench that cannot spend the trip run takes the
    references instead, which the trips follow within 0.1 mV at nominal devices and within
    about 10 mV under mismatch.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    levels = measure_trips(env, folder) if trips else measure_references(env, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return comparator_window(*levels), levels, seconds


def acquire_window(env, folder):
    """The acquire window on a die at the offset limit, its trips and the CPU seconds they took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    levels = measure_trips(env, folder, acquire=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return comparator_window(*levels), levels, seconds


def main():
    env = environment()
    before = os.times()
    keep = measure_trips(env, env["dir"])
    acquire = measure_trips(env, env["dir"], acquire=True)
    margins = acquire_margins(keep, acquire)
    settle = measure_settle(env, env["dir"])
    alternating_keep, alternating_acquire = measure_alternating(env, env["dir"], (keep, acquire))

    # drift margins: static acquire trip to the keep trip under alternation
    gaps = acquire[0] - alternating_keep[0], alternating_keep[1] - acquire[1]
    rate_low, rate_high, _ = window_drift.measure_rates(env, env["dir"] / "drift", *acquire)
    sigma_low, sigma_high = window_drift.ladder_sigmas(Path(env["netlist"]).read_text())
    sigmas = sigma_low * (acquire[0] - keep[0]), sigma_high * (keep[1] - acquire[1])
    margins_left = [window_drift.drift_margin(gap, rate, sigma)
                    for gap, rate, sigma in zip(gaps, (rate_low, rate_high), sigmas)]
    after = os.times()
    emit("vlo_trip_v", keep[0])
    emit("vhi_trip_v", keep[1])
    emit("vlo_acq_v", acquire[0])
    emit("vhi_acq_v", acquire[1])
    emit("margin_lo_mv", 1e3 * margins[0])
    emit("margin_hi_mv", 1e3 * margins[1])
    emit("vlo_trip_alt_v", alternating_keep[0])
    emit("vhi_trip_alt_v", alternating_keep[1])
    emit("vlo_acq_alt_v", alternating_acquire[0])
    emit("vhi_acq_alt_v", alternating_acquire[1])
    shifts = np.subtract(alternating_keep + alternating_acquire, keep + acquire)
    emit("alternation_shift_mv", 1e3 * float(np.max(np.abs(shifts))))
    emit("tap_settle_ns", 1e9 * max(settle[side][0] for side in settle))
    emit("tap_error_mv", 1e3 * max(abs(settle[side][1]) for side in settle))
    emit("drift_gap_lo_mv", 1e3 * gaps[0])
    emit("drift_gap_hi_mv", 1e3 * gaps[1])
    emit("drift_rate_lo_mv_per_k", 1e3 * rate_low)
    emit("drift_rate_hi_mv_per_k", 1e3 * rate_high)
    emit("ladder_sigma_lo_mv", 1e3 * sigmas[0])
    emit("ladder_sigma_hi_mv", 1e3 * sigmas[1])
    emit("drift_margin_lo_mv", 1e3 * margins_left[0])
    emit("drift_margin_hi_mv", 1e3 * margins_left[1])
    emit("cpu_s", (after.children_user - before.children_user)
         + (after.children_system - before.children_system))


if __name__ == "__main__":
    main_guard(main)
