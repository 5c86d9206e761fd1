#!/usr/bin/env python3
"""pdcp bench: static phase error of detector and pump, with its split into causes."""

from pathlib import Path
from string import Template

import numpy as np

import bench
from measure import crossings, read_table
from start import pwl_points, pwl_source

DECK = Path(__file__).with_name("pdcp.cir")

FREQUENCY = 600e6
RAMP = 470e-12
EN_EDGE = 50e-12

# VCTRL where the line runs 600 MHz in the loop, and vwin's trips moved 15 mV inward
LOCK = {"tt": (0.542, "00"), "ss_hot": (0.617, "00"), "ff_cold": (0.572, "01")}
WINDOW = {"tt": (0.497, 0.699), "ss_hot": (0.461, 0.655), "ff_cold": (0.516, 0.730)}
WINDOW_MARGIN = 0.015

# FB early by 700 ps for the first comparison, so that the REF edge closing it is never
# inside the ARM latency; then the skews that place the zero, ordered to keep VCTRL near its
# start, and last the long UP and DN pulses that give the source and sink currents. Those
# upset the pump's trim loop for some cycles, so no zero is read after them; -40 ps sits
# between +250 and -250 because the tap pulses of those two would overlap.
START_SKEW = -700e-12
START_CYCLES = 2
WARM_CYCLES = 6
SKEWS = np.array([-20, -60, 20, -100, 60, 250, -40, -250]) * 1e-12
ZERO_STEPS = 5
STEP_CYCLES = 3


def bias_points(corner):
    if corner not in LOCK:
        raise bench.BenchError(f"no bias points for corner {corner}")
    lock, band = LOCK[corner]
    low, high = WINDOW[corner]
    return {"lock": (lock, band), "bottom": (low + WINDOW_MARGIN, "11"), "top": (high - WINDOW_MARGIN, "00")}


def schedule(period):
    """Line delay of every REF edge and the REF edge indices that each skew step measures."""
    delays = [period + START_SKEW] * START_CYCLES + [period + SKEWS[0]] * WARM_CYCLES
    steps = []
    for skew in SKEWS:
        first = len(delays)
        delays += [period + skew] * STEP_CYCLES
        # a comparison closes on the REF edge after the FB edge it pairs with; the first
        # one after a change is dropped
        steps.append(list(range(first + 2, first + STEP_CYCLES + 1)))
    return delays, steps


def stimulus(period, vdd):
    delays, steps = schedule(period)
    origin = period
    ref_edges = [origin + n * period for n in range(len(delays) + 2)]
    taps = {"vt0": ("t0_source", 0.0), "vt7": ("t7_source", 7 / 8),
            "vt8": ("t8_source", 1.0), "vt9": ("t9_source", 9 / 8)}
    text = ["* tap and EN sources for the pdcp bench, written by tb/pdcp.py"]
    for name, (node, fraction) in taps.items():
        if fraction == 0.0:
            pulses = [(edge, edge + period / 2) for edge in ref_edges]
        else:
            pulses = [(edge + fraction * delay, edge + fraction * delay + period / 2)
                      for edge, delay in zip(ref_edges, delays)]
        text.append(pwl_source(name, node, pwl_points(pulses, RAMP, vdd)))
    release = ref_edges[0] + period / 4
    stop = ref_edges[len(delays)] + period
    text.append(pwl_source("ven", "en_source", pwl_points([(release, stop + period)], EN_EDGE, vdd)))
    return "\n".join(text) + "\n", steps, stop


def point_cards(points, vdd):
    cards = []
    for name, (vctrl, band) in points.items():
        b1, b0 = (vdd * int(bit) for bit in band)
        cards += [f"vb0_{name} b0_{name} 0 {b0:.4g}",
                  f"vb1_{name} b1_{name} 0 {b1:.4g}",
                  f"x{name} t0_source t7_source t8_source t9_source en b0_{name} b1_{name} pump_{name} "
                  f"vcp_{name} vctrl_{name} ref_{name} fb_{name} up_{name} dn_{name} vdd 0 pdcp_point",
                  f"vmeter_{name} pump_{name} vcp_{name} 0",
                  f".ic v(vcp_{name})={vctrl:.4f} v(vctrl_{name})={vctrl:.4f}",
                  ""]
    return "\n".join(cards)


def vectors(points):
    names = []
    for name in points:
        names += [f"v(ref_{name})", f"v(fb_{name})", f"v(up_{name})", f"v(dn_{name})",
                  f"v(vcp_{name})", f"i(vmeter_{name})"]
    return names


def pulse_widths(time, value, level, edges, period):
    """Width of the pulse that rises from a quarter period before each edge to half a period after it."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for edge in edges:
        near = rises[(rises > edge - period / 4) & (rises < edge + period / 2)]
        if near.size != 1:
            raise ValueError(f"{near.size} pulses near the REF edge at {edge * 1e9:.3f} ns")
        after = falls[falls > near[0]]
        if after.size == 0:
            raise ValueError(f"pulse at {near[0] * 1e9:.3f} ns never falls")
        widths.append(after[0] - near[0])
    return np.array(widths)


def cycle_charge(time, current, edges, period):
    """Charge into VCP from a quarter period before each REF edge to three quarters after it."""
    charge = []
    for edge in edges:
        start, stop = edge - period / 4, edge + 3 * period / 4
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise ValueError(f"too few samples in the cycle at {edge * 1e9:.3f} ns")
        grid = np.concatenate([[start], time[inside], [stop]])
        charge.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charge)


def zero_crossing(skews, charges):
    """Skew at which the net charge per cycle crosses zero, between the bracketing steps."""
    order = np.argsort(skews)
    skews, charges = np.asarray(skews)[order], np.asarray(charges)[order]
    if np.any(np.diff(skews) <= 0):
        raise ValueError("two steps with the same skew")
    sign = np.sign(charges)
    change = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if change.size != 1:
        raise ValueError(f"net charge crosses zero {change.size} times over the skew steps")
    k = change[0]
    if charges[k + 1] <= charges[k]:
        raise ValueError("net charge falls as FB gets later")
    return skews[k] - charges[k] * (skews[k + 1] - skews[k]) / (charges[k + 1] - charges[k])


def split(up_widths, down_widths, charges, skews, spe):
    """Name the causes of the static error.

    The source current is the slope of charge against UP width between the two latest steps,
    and the sink current that against DN width between the two earliest. The detector path
    skew is where the UP and DN widths would be equal, and the pump term is the skew that the
    current mismatch on the reset overlap costs at the slope of the side the zero lies on. What
    is left is charge that does not scale with either width: charge sharing at the switches,
    the idle node's offset and coupling.
    """
    up_widths, down_widths = np.asarray(up_widths), np.asarray(down_widths)
    charges, skews = np.asarray(charges), np.asarray(skews)
    if skews.size < 4:
        raise ValueError("the split needs four or more steps")
    order = np.argsort(skews)
    late, later = order[-2], order[-1]
    early, earlier = order[1], order[0]
    source = (charges[later] - charges[late]) / (up_widths[later] - up_widths[late])
    sink = (charges[early] - charges[earlier]) / (down_widths[earlier] - down_widths[early])
    if not (np.isfinite(source) and np.isfinite(sink)) or source <= 0 or sink <= 0:
        raise ValueError("pump currents from the long pulses are not positive")
    difference = up_widths - down_widths
    slope, offset = np.polyfit(skews, difference, 1)
    if slope <= 0:
        raise ValueError("UP minus DN width falls as FB gets later")
    path = -offset / slope
    overlap = float(np.mean(np.minimum(up_widths, down_widths)))
    side = sink if spe < path else source
    pump = -(source - sink) * overlap / side
    return {"source_ua": source * 1e6, "sink_ua": sink * 1e6,
            "mismatch_pct": 100 * (source - sink) / ((source + sink) / 2), "reset_ps": overlap * 1e12,
            "path_ps": path * 1e12, "pump_ps": pump * 1e12, "stray_ps": (spe - path - pump) * 1e12,
            "stray_fc": (spe - path - pump) * side * -1e15}


def measure_point(table, name, steps, period, vdd):
    time = table["time"]
    mid = vdd / 2
    ref = crossings(time, table[f"v(ref_{name})"], mid)
    fb = crossings(time, table[f"v(fb_{name})"], mid)
    current = table[f"i(vmeter_{name})"]
    result = {"skew": [], "up": [], "down": [], "charge": [], "vcp": []}
    for indices in steps:
        if indices[-1] >= ref.size:
            raise ValueError(f"{name}: {ref.size} REF edges, step needs edge {indices[-1]}")
        edges = ref[indices]
        skews = []
        for edge in edges:
            near = fb[np.abs(fb - edge) < period / 4]
            if near.size != 1:
                raise ValueError(f"{name}: {near.size} FB edges near REF at {edge * 1e9:.3f} ns")
            skews.append(near[0] - edge)
        result["skew"].append(np.mean(skews))
        result["up"].append(np.mean(pulse_widths(time, table[f"v(up_{name})"], mid, edges, period)))
        result["down"].append(np.mean(pulse_widths(time, table[f"v(dn_{name})"], mid, edges, period)))
        result["charge"].append(np.mean(cycle_charge(time, current, edges, period)))
        result["vcp"].append(np.interp(edges[-1], time, table[f"v(vcp_{name})"]))
    spe = zero_crossing(result["skew"][:ZERO_STEPS], result["charge"][:ZERO_STEPS])
    figures = split(result["up"], result["down"], result["charge"], result["skew"], spe)
    figures["spe_ps"] = spe * 1e12
    figures["vcp_v"] = float(np.mean(result["vcp"]))
    return figures


def worst(figures):
    """Name of the bias point whose static error is furthest from zero."""
    if not figures:
        raise ValueError("no bias point measured")
    return max(figures, key=lambda name: abs(figures[name]["spe_ps"]))


def main():
    env = bench.environment()
    period = 1 / FREQUENCY
    points = bias_points(env["corner"])
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    text, steps, stop = stimulus(period, env["vdd"])
    (folder / "stimulus.spice").write_text(text)
    names = vectors(points)
    deck = Template(DECK.read_text()).substitute(
        head=bench.deck_head(env, "pdcp").split("\n", 1)[1], stimulus=folder / "stimulus.spice",
        points=point_cards(points, env["vdd"]), vectors=" ".join(names),
        step=f"{period / 50:.4e}", stop=f"{stop:.6e}")
    _, seconds = bench.run_ngspice(deck, folder, "pdcp")

    table = read_table(folder / "pdcp.txt")
    missing = [name for name in names if name not in table]
    if missing:
        raise bench.BenchError("pdcp.txt lacks " + ", ".join(missing))
    figures = {name: measure_point(table, name, steps, period, env["vdd"]) for name in points}
    for name, values in figures.items():
        for key, value in values.items():
            stem, unit = key.rsplit("_", 1)
            bench.emit(f"{stem}_{name}_{unit}", value)
    kept = figures[worst(figures)]
    bench.emit("spe_ps", kept["spe_ps"])
    bench.emit("reset_ps", kept["reset_ps"])
    bench.emit("mismatch_pct", kept["mismatch_pct"])
    bench.emit("cpu_s", seconds)


if __name__ == "__main__":
    bench.main_guard(main)
