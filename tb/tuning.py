#!/usr/bin/env python3
"""Tuning bench: line delay against VCTRL in every band, from ckin through dline to the phase buffers."""

import re

import numpy as np

from bench import ROOT, BenchError, deck_head, emit, environment, main_guard, run_ngspice
from measure import crossings, read_table
from tap_edges import clock_points, fill, pwl, supply_ramp
from vwin_trips import acquire_window, control_window

BANDS = (0, 1, 2, 3)
BASE_PERIOD = 6e-9
CYCLES = 1
EDGE = 50e-12
POWER_FREQUENCY = 600e6

# Only PH0 and FB are read, but a 1.2 ns limit stopped some runs with "Timestep too small" and
# misread band 11's gain at ss_hot by 20%. 0.1 ns runs through them for 30 to 50% more CPU time.
MAX_STEP = 0.1e-9

# VBP follows VCTRL through a pole of 58 to 120 MHz, so each step holds the clock low for three
# of its slowest time constants before the measured edge. The same gap lets the last falling edge
# of a band leave the line before the next band starts fast at VCTRL = VDD: a slow edge still in
# flight would be caught by the next, fast one and the pulse lost.
SETTLE = 8e-9

# Ramp the supply up from zero, because the operating point of the whole bench at full supply
# does not always converge. The keepers make every cell a weak latch.
POWER_UP = 2e-9

# Constant-current threshold of the starving NMOS, taken at 300 nA a square and 50 mV of drain
# bias. At tt it gives 0.28 to 0.29 V for L = 0.5 um, close to the 0.30 V the window was planned on.
VTH_CURRENT_PER_SQUARE = 300e-9
VTH_DRAIN = 0.05

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read SPICE number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def starving_device(netlist_text):
    """Width and length of the NMOS starving device of dcell (gate at VBN)."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "dcell"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and len(words) > 5 and words[5] == "sg13_lv_nmos" and words[2] == "VBN":
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            return values["w"], values["l"]
    raise BenchError("no NMOS starving device (gate VBN) found in dcell")


def window_bounds(vth):
    """Control window from the starving device's threshold (0.2 to 0.4 V of overdrive)."""
    if not np.isfinite(vth):
        raise ValueError("threshold is not a number")
    return vth + 0.2, vth + 0.4


def interpolate(vctrl, delay, voltage):
    if not vctrl[0] <= voltage <= vctrl[-1]:
        raise ValueError(f"{voltage:.3f} V is outside the measured table")
    return float(np.interp(voltage, vctrl, delay))


def checked_table(band, table):
    vctrl, delay = (np.asarray(column, dtype=float) for column in table)
    if vctrl.ndim != 1 or vctrl.shape != delay.shape or vctrl.size < 2:
        raise ValueError(f"band {band}: table needs two or more matching points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(delay))):
        raise ValueError(f"band {band}: table holds a non-finite value")
    if np.any(delay <= 0):
        raise ValueError(f"band {band}: delay must be positive")
    order = np.argsort(vctrl)
    vctrl, delay = vctrl[order], delay[order]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError(f"band {band}: repeated VCTRL value")
    return vctrl, delay


def tuning_figures(tables, window):
    """Range, overlap and gain from delay(VCTRL) tables, one per band, in seconds and volts.

    tables maps band index (0 fastest) to (vctrl, delay); window is (low, high) in volts.
    """
    low, high = (float(value) for value in window)
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise ValueError(f"bad window {window!r}")
    if len(tables) < 2:
        raise ValueError("need tables for two or more bands")
    middle = 0.5 * (low + high)
    half_span = (high - low) / 8
    figures = {}
    slow_end, fast_end = {}, {}
    for band in sorted(tables):
        vctrl, delay = checked_table(band, tables[band])
        slow_end[band] = interpolate(vctrl, delay, low)
        fast_end[band] = interpolate(vctrl, delay, high)
        slope = (interpolate(vctrl, delay, middle + half_span)
                 - interpolate(vctrl, delay, middle - half_span)) / (2 * half_span)
        figures[f"band{band}_fmin_mhz"] = 1e-6 / slow_end[band]
        figures[f"band{band}_fmax_mhz"] = 1e-6 / fast_end[band]
        figures[f"band{band}_kdl_ns_per_v"] = slope * 1e9
    bands = sorted(tables)
    figures["fmin_mhz"] = min(figures[f"band{band}_fmin_mhz"] for band in bands)
    figures["fmax_mhz"] = max(figures[f"band{band}_fmax_mhz"] for band in bands)
    figures["overlap_pct"] = min(100 * (slow_end[faster] / fast_end[slower] - 1)
                                 for faster, slower in zip(bands, bands[1:]))
    return figures


def range_figures(tables, keep, acquire):
    """Bench figures from the keep and the acquire window, each given at the comparator's offset limit.

    The search accepts a band only inside the acquire window, so the lock range (fmin_mhz,
    fmax_mhz) is read there. The keep window's range is printed as fmin_keep_mhz and
    fmax_keep_mhz, and its overlap and gains are the band figures.
    """
    keep_low, keep_high = (float(value) for value in keep)
    acquire_low, acquire_high = (float(value) for value in acquire)
    if not keep_low < acquire_low < acquire_high < keep_high:
        raise ValueError(f"acquire window {acquire!r} is not inside the keep window {keep!r}")
    figures = tuning_figures(tables, keep)
    figures["fmin_keep_mhz"] = figures.pop("fmin_mhz")
    figures["fmax_keep_mhz"] = figures.pop("fmax_mhz")
    accepted = tuning_figures(tables, acquire)
    for band in sorted(tables):
        for name in ("fmin_mhz", "fmax_mhz"):
            figures[f"band{band}_acq_{name}"] = accepted[f"band{band}_{name}"]
    figures["fmin_mhz"] = accepted["fmin_mhz"]
    figures["fmax_mhz"] = accepted["fmax_mhz"]
    figures["acq_overlap_pct"] = accepted["overlap_pct"]
    return figures


def threshold_deck(env, width, length):
    return deck_head(env, "Hundel starving NMOS threshold", "spice/dline.spice") + f"""
.temp {env['temp']}
vd drain 0 {VTH_DRAIN}
vg gate 0 0
xm drain gate 0 0 sg13_lv_nmos w={width} l={length} ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg 0 0.8 0.001
let id = -i(vd)
wrdata {env['dir'] / 'threshold.txt'} id
.endc
.end
"""


def measure_threshold(env, width, length):
    _, seconds = run_ngspice(threshold_deck(env, width, length), env["dir"], "threshold")
    table = read_table(env["dir"] / "threshold.txt")
    gate, current = table[list(table)[0]], table["id"]
    target = VTH_CURRENT_PER_SQUARE * spice_number(width) / spice_number(length)
    rising = crossings(gate, current, target, "rise")
    if rising.size != 1:
        raise BenchError(f"threshold current crossed {rising.size} times")
    return float(rising[0]), seconds


def control_points(window, vdd):
    """VCTRL of each step in a band: VDD, both window ends and the two points of the gain, falling."""
    low, high = window
    middle, half_span = 0.5 * (low + high), (high - low) / 8
    return [vdd, high, middle + half_span, middle - half_span, low]


def schedule(window, vdd, bands=BANDS, points=control_points):
    """Steps of the transient: band, VCTRL, period, the time of the change and of the edge."""
    steps, change = [], POWER_UP
    for band in bands:
        period = BASE_PERIOD * (band + 1)
        for vctrl in points(window, vdd):
            steps.append(dict(band=band, vctrl=vctrl, period=period, change=change,
                              start=change + SETTLE, precharge=vctrl == vdd))
            change = steps[-1]["start"] + CYCLES * period
    return steps, change + EDGE


def sources(steps, vdd):
    """Clock, VCTRL and band bits as PWL points."""
    clock, control, bit0, bit1 = [(0, 0)], [], [], []
    for step in steps:
        clock += clock_points([step["start"]], step["period"], CYCLES, vdd, EDGE)
        bits = (vdd * (step["band"] & 1), vdd * (step["band"] >> 1))
        for trace, value in ((control, step["vctrl"]), (bit0, bits[0]), (bit1, bits[1])):
            if trace:
                trace.append((step["change"], trace[-1][1]))
            trace.append((step["change"] + 0.1e-9, value))
    for trace in (control, bit0, bit1):
        trace.insert(0, (0, trace[0][1]))
    return pwl(clock), pwl(control), pwl(bit0), pwl(bit1)


def transient_deck(env, steps, stop, title="Hundel tuning bench", table="tuning.txt"):
    clock, control, bit0, bit1 = sources(steps, env["vdd"])
    return fill(ROOT / "tb/line.cir", head=deck_head(env, title, "spice/dline.spice"), temp=env["temp"],
                supply=f"pwl({pwl(supply_ramp(env['vdd'], POWER_UP / 2))})", clock=clock, control=control,
                bit0=bit0, bit1=bit1, step=f"{MAX_STEP:.4g}", stop=f"{stop:.6g}", table=env["dir"] / table,
                waves="v(ph0) v(fb) i(vline) i(vib)")


def column(table, *names):
    for name in names:
        if name in table:
            return table[name]
    raise BenchError(f"none of {names} in the waveform table")


def edge_delays(time, ph0, fb, level, after=0.0):
    """Pair the k-th FB rising edge with the k-th PH0 rising edge, both later than after."""
    starts = crossings(time, ph0, level, "rise")
    ends = crossings(time, fb, level, "rise")
    starts, ends = starts[starts > after], ends[ends > after]
    if ends.size not in (starts.size, starts.size - 1) or starts.size == 0:
        raise BenchError(f"{starts.size} PH0 edges but {ends.size} FB edges: an edge was lost")
    following = np.append(starts[1:], np.inf)[:ends.size]
    starts = starts[:ends.size]
    if np.any(ends <= starts) or np.any(ends >= following):
        raise BenchError("an FB edge does not follow its own PH0 edge: the clock is too fast")
    return starts, ends


def step_results(env, steps, table):
    time = column(table, "time")
    ph0, fb = column(table, "v(ph0)", "ph0"), column(table, "v(fb)", "fb")
    line_current = column(table, "i(vline)", "vline#branch")
    bias_current = column(table, "i(vib)", "vib#branch")
    # a tap can cross mid-rail while the supply ramps, before the first clock edge
    starts, ends = edge_delays(time, ph0, fb, env["vdd"] / 2, after=POWER_UP)
    results = []
    for step in steps:
        finish = step["start"] + CYCLES * step["period"]
        first = step["start"] + (CYCLES - 1) * step["period"]
        chosen = (starts >= first) & (starts < finish) & (ends < finish)
        if np.count_nonzero(chosen) < 1:
            raise BenchError(f"band {step['band']} at {step['vctrl']} V: no settled edge in the step")
        delay = float(np.mean(ends[chosen] - starts[chosen]))
        if delay >= step["period"]:
            raise BenchError(f"band {step['band']} at {step['vctrl']} V: line delay over one period")
        whole = (time >= step["change"]) & (time <= finish)
        energy = env["vdd"] * np.trapezoid(line_current[whole], time[whole]) / CYCLES
        late = (time >= step["start"]) & (time <= finish)
        results.append(dict(step, delay=delay, energy=energy, ib=float(np.mean(bias_current[late]))))
    return results


def write_table(path, results):
    rows = ["band vctrl_v delay_ns energy_pj ib_ua"]
    for result in results:
        rows.append(f"{result['band']} {result['vctrl']:.4f} {result['delay'] * 1e9:.5f} "
                    f"{result['energy'] * 1e12:.4f} {result['ib'] * 1e6:.2f}")
    path.write_text("\n".join(rows) + "\n")


def plot(path, tables, window, acquire):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.axvspan(*window, color="0.9", label="keep window")
    axes.axvspan(*acquire, color="0.8", label="acquire window")
    for band in sorted(tables):
        vctrl, delay = tables[band]
        axes.plot(vctrl, np.asarray(delay) * 1e9, marker="o", markersize=3, label=f"band {band:02b}")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("line delay FB - PH0 (ns)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    with open(env["netlist"]) as handle:
        width, length = starving_device(handle.read())

    vth, cpu = measure_threshold(env, width, length)
    window, (vlo_trip, vhi_trip), seconds = control_window(env, env["dir"] / "vwin")
    cpu += seconds
    acquire, (vlo_acq, vhi_acq), seconds = acquire_window(env, env["dir"] / "vwin")
    cpu += seconds
    steps, stop = schedule(window, env["vdd"])
    _, seconds = run_ngspice(transient_deck(env, steps, stop), env["dir"], "tuning")
    cpu += seconds
    results = step_results(env, steps, read_table(env["dir"] / "tuning.txt"))

    tables = {}
    for band in BANDS:
        swept = [result for result in results if result["band"] == band and not result["precharge"]]
        tables[band] = ([result["vctrl"] for result in swept], [result["delay"] for result in swept])
    figures = range_figures(tables, window, acquire)
    write_table(env["dir"] / "tuning_table.txt", results)
    low, high = window

    # power in the fastest band that accepts the period, as the band search would pick it
    period = 1 / POWER_FREQUENCY
    reaching = [band for band in BANDS
                if figures[f"band{band}_acq_fmin_mhz"] * 1e6 <= POWER_FREQUENCY
                <= figures[f"band{band}_acq_fmax_mhz"] * 1e6]
    chosen_band = reaching[0] if reaching else BANDS[0]
    inside = sorted((result for result in results if result["band"] == chosen_band and not result["precharge"]),
                    key=lambda result: result["delay"])
    energy = np.interp(period, [result["delay"] for result in inside], [result["energy"] for result in inside])

    swept = sorted((result for result in results if result["band"] == BANDS[0] and not result["precharge"]),
                   key=lambda result: result["vctrl"])
    ib_middle = np.interp(0.5 * (low + high), [result["vctrl"] for result in swept],
                          [result["ib"] for result in swept])

    for name in ("fmin_mhz", "fmax_mhz", "fmin_keep_mhz", "fmax_keep_mhz", "overlap_pct", "acq_overlap_pct"):
        emit(name, figures[name])
    for band in BANDS:
        for name in ("fmin_mhz", "fmax_mhz", "acq_fmin_mhz", "acq_fmax_mhz", "kdl_ns_per_v"):
            emit(f"band{band}_{name}", figures[f"band{band}_{name}"])
        precharge = [result["delay"] for result in results if result["band"] == band and result["precharge"]]
        emit(f"band{band}_vdd_delay_ns", precharge[0] * 1e9)
    emit("window_lo_v", low)
    emit("window_hi_v", high)
    emit("vth_v", vth)
    emit("vlo_trip_v", vlo_trip)
    emit("vhi_trip_v", vhi_trip)
    emit("vlo_acq_v", vlo_acq)
    emit("vhi_acq_v", vhi_acq)
    emit("ib_mid_ua", ib_middle * 1e6)
    emit("line_power_mw", energy * POWER_FREQUENCY * 1e3)
    emit("cpu_s", cpu)
    plot(env["dir"] / "tuning.png", tables, window, acquire)


if __name__ == "__main__":
    main_guard(main)
