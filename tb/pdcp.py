#!/usr/bin/env python3
"""pdcp bench: static phase error of detector and pump, with its split into causes."""

import re
from pathlib import Path
from string import Template

import numpy as np

import bench
from measure import crossings, read_table

DECK = Path(__file__).with_name("pdcp.cir")
OP_DECK = Path(__file__).with_name("pdcp_op.cir")

FREQUENCY = 600e6
# tap edges of 470 ps from rail to rail, about the 260 to 280 ps (20 to 80%) of the line's taps
RAMP = 470e-12

# VCTRL and band where the loop locks at 600 MHz (loop bench, nominal devices). Finding it here
# would add a line transient at 600 MHz to every sample, so it is kept by hand. The crossing
# corners of tb/crossings.toml take theirs from the tuning bench at 600 MHz, a rule that puts
# the three table corners within 5 mV of the loop's figures.
LOCK = {"tt": (0.543, "00"), "ss_hot": (0.621, "00"), "ff_cold": (0.567, "01"),
        "ss_cold": (0.607, "00"), "ff_hot_low": (0.494, "00"), "ss_hot_bcs": (0.617, "00"),
        "ss_cold_bcs": (0.607, "00"), "ff_cold_wcs": (0.579, "01"), "ff_hot_low_wcs": (0.494, "00")}

# vwin's offset budget: its trips are taken this far inside the reference levels
WINDOW_MARGIN = 0.015

# The detector starts armed: the operating point holds ARM and the start latch high with EN
# high, as they stay in lock. Arming it by an FB edge would take a DN pulse as long as the ARM
# latency, which upsets the pump's trim loop for 20 ns and more. Each skew then runs one cycle,
# near the zero and with DN the wider pulse at nominal devices; under mismatch the detector path
# skew can put UP the wider, which the fit allows. Skews further out moved the path skew by
# 1 ps. The first cycle is not measured.
SKEWS = np.array([-50, -20, -80]) * 1e-12
WARM_CYCLES = 1
LEAD = 0.5e-9

# A step of one fiftieth of a period put the detector path skew 4 ps off, so a hundredth is used.
TMAX = 1 / FREQUENCY / 100


def pwl_points(pulses, ramp, high):
    """PWL corners of a pulse train; pulses that overlap fail."""
    points = [(0.0, 0.0)]
    last = 0.0
    for rise, fall in sorted(pulses):
        if rise - ramp / 2 <= last or fall - rise < ramp:
            raise ValueError(f"pulse at {rise * 1e9:.3f} ns overlaps the one before or is too short")
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, high), (fall - ramp / 2, high), (fall + ramp / 2, 0.0)]
        last = fall + ramp / 2
    return points


def pwl_source(name, node, points):
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {time:.6e} {value:.4g}" for time, value in points]
    lines.append("+ )")
    return "\n".join(lines)


def bias_points(corner):
    """Band of each bias point and the lock level; the window's ends come from the operating point."""
    if corner not in LOCK:
        raise bench.BenchError(f"no lock point for corner {corner}")
    lock, band = LOCK[corner]
    return {"bottom": "11", "lock": band, "top": "00"}, lock


def schedule(period):
    """REF and FB rising edges, and the indices of the measured comparisons."""
    ref = LEAD + np.arange(SKEWS.size) * period
    return ref, ref + SKEWS, list(range(WARM_CYCLES, SKEWS.size))


def stimulus(period, vdd):
    """PH0 and FB tap sources, and the time at which the last cycle's charge is in."""
    ref, fb, measured = schedule(period)
    text = ["* tap sources for the pdcp bench, written by tb/pdcp.py",
            pwl_source("vt0", "t0_source", pwl_points([(edge, edge + period / 2) for edge in ref], RAMP, vdd)),
            pwl_source("vt8", "t8_source", pwl_points([(edge, edge + period / 2) for edge in fb], RAMP, vdd))]
    return "\n".join(text) + "\n", measured, ref[-1] + period


def band_cards(name, band, vdd):
    b1, b0 = (vdd * int(bit) for bit in band)
    return [f"vb0_{name} b0_{name} 0 {b0:.4g}", f"vb1_{name} b1_{name} 0 {b1:.4g}"]


def point_cards(bands, levels, vdd):
    """One detector and pump at each bias point.

    The storage nodes of the kit's flop and latch behind ARM and the start latch are held high
    at the operating point, and the sampling nodes of the UP and DN halves high (both clear):
    left alone, a sample under mismatch can start with UP or DN set. The bench checks ARM, UP
    and DN, so a renamed node fails the run.
    """
    cards = []
    for name, band in bands.items():
        cards += band_cards(name, band, vdd)
        cards += [f"x{name} t0_source t8_source en b0_{name} b1_{name} pump_{name} vcp_{name} vctrl_{name} "
                  f"t0_{name} t8_{name} ref_{name} fb_{name} up_{name} dn_{name} vdd 0 pdcp_point",
                  f"vmeter_{name} pump_{name} vcp_{name} 0",
                  f".ic v(vcp_{name})={levels[name]:.4f} v(vctrl_{name})={levels[name]:.4f}",
                  f".ic v(x{name}.xpd.xarm.net5)={vdd:.4g} v(x{name}.xpd.xens.qint)={vdd:.4g}",
                  f".ic v(x{name}.xpd.upqn)={vdd:.4g} v(x{name}.xpd.dnqn)={vdd:.4g}",
                  ""]
    return "\n".join(cards)


def probe_cards(bands, lock, vdd):
    """Two pumps at each bias point, with their own rbias, and the control lines that set and read them.

    Every pump starts at the lock level; the deck then moves the bottom and top ones to the
    window's ends, which it holds in ngspice variables named after those points.
    """
    cards, alters, prints = [], [], []
    for name, band in bands.items():
        cards += band_cards(name, band, vdd)
        for probe, inputs in (("both", "up_on up_off up_on up_off"), ("sink", "up_off up_on up_on up_off")):
            cards += [f"vctl_{probe}_{name} ctl_{probe}_{name} 0 {lock:.4f}",
                      f"xbias_{probe}_{name} ctl_{probe}_{name} vbn_{probe}_{name} vbp_{probe}_{name} "
                      f"ib_{probe}_{name} vdd 0 rbias",
                      f"x{probe}_{name} {inputs} b0_{name} b1_{name} ib_{probe}_{name} cp_{probe}_{name} vdd 0 cp",
                      f"v{probe}_{name} cp_{probe}_{name} 0 {lock:.4f}"]
            if name != "lock":
                alters += [f"alter {source} dc = ${name}" for source in (f"vctl_{probe}_{name}", f"v{probe}_{name}")]
        cards.append("")
        prints += [f"let both_{name} = i(vboth_{name})", f"let sink_{name} = -i(vsink_{name})",
                   f'echo "pdcp_pump {name} $&both_{name} $&sink_{name}"']
    return "\n".join(cards), "\n".join(alters), "\n".join(prints)


def vectors(points):
    names = []
    for name in points:
        names += [f"v(t0_{name})", f"v(t8_{name})", f"v(ref_{name})", f"v(fb_{name})", f"v(up_{name})",
                  f"v(dn_{name})", f"v(vcp_{name})", f"i(vmeter_{name})", f"v(x{name}.xpd.arm)"]
    return names


def window(log):
    """Window bottom and top that the operating point set from vwin's references."""
    found = re.findall(r"^pdcp_window\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} window lines in the ngspice log")
    low, high = (float(value) for value in found[0])
    if not (0 < low < high):
        raise ValueError(f"window {low:.3f} V to {high:.3f} V is empty")
    return low, high


def pump_currents(log, names):
    """Net current with UP and DN both on, and the sink current, at each bias point."""
    found = {}
    for name, both, sink in re.findall(r"^pdcp_pump\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE):
        if name in found:
            raise ValueError(f"two pump lines for {name}")
        found[name] = (float(both), float(sink))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("no pump currents for " + ", ".join(missing))
    for name, (both, sink) in found.items():
        if not (np.isfinite(both) and np.isfinite(sink) and sink > 0 and abs(both) < sink):
            raise ValueError(f"pump currents at {name} are not plausible: {both:g} A net, {sink:g} A sink")
    return {name: found[name] for name in names}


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
        if start < time[0] or stop > time[-1]:
            raise ValueError(f"the cycle at {edge * 1e9:.3f} ns is not all in the run")
        inside = (time > start) & (time < stop)
        if np.count_nonzero(inside) < 10:
            raise ValueError(f"too few samples in the cycle at {edge * 1e9:.3f} ns")
        grid = np.concatenate([[start], time[inside], [stop]])
        charge.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charge)


def nearest_edges(edges, targets, period, name):
    """The edge within a quarter period of each target."""
    found = []
    for target in targets:
        near = edges[np.abs(edges - target) < period / 4]
        if near.size != 1:
            raise ValueError(f"{near.size} {name} edges near {target * 1e9:.3f} ns")
        found.append(near[0])
    return np.array(found)


def static_error(up_widths, down_widths, charges, skews, mismatch, sink_dc):
    """Static error and its causes from a few cycles at known skews.

    The charge per cycle is a straight line in UP minus DN width on each side of equal widths,
    with the sink current as its slope where DN is the wider pulse and the source current where
    UP is. The source is taken as the sink scaled by the DC ratio, so that a fit of the charge at
    equal widths and the sink current holds whichever side each cycle falls on. The zero of that
    line, moved into skew through the fitted width difference against skew, is the static error.
    The detector path skew is the skew of equal widths. Of the charge at equal widths, the DC
    source minus sink current (mismatch) on the reset overlap is the pump term, and what is left
    is stray charge: injection and charge sharing at the switches, the idle node and coupling.
    """
    up_widths, down_widths = np.asarray(up_widths, float), np.asarray(down_widths, float)
    charges, skews = np.asarray(charges, float), np.asarray(skews, float)
    if not up_widths.size == down_widths.size == charges.size == skews.size:
        raise ValueError("widths, charges and skews differ in length")
    if not (np.isfinite(mismatch) and np.isfinite(sink_dc) and sink_dc > abs(mismatch)):
        raise ValueError("DC pump currents are not plausible")
    ratio = (sink_dc + mismatch) / sink_dc
    difference = up_widths - down_widths
    weighted = np.where(difference < 0, difference, ratio * difference)
    if weighted.size < 2 or np.ptp(weighted) <= 0:
        raise ValueError("the fit needs two cycles of different width")
    sink, equal = np.polyfit(weighted, charges, 1)
    if not np.isfinite(sink) or sink <= 0:
        raise ValueError("pump current from the skew steps is not positive")
    gain, offset = np.polyfit(skews, difference, 1)
    if gain <= 0:
        raise ValueError("UP minus DN width falls as FB gets later")
    path = -offset / gain
    side = sink if equal > 0 else sink * ratio
    overlap = float(np.mean(np.minimum(up_widths, down_widths)))
    spe = path - equal / side / gain
    pump = -mismatch * overlap / side / gain
    stray = spe - path - pump
    return {"spe_ps": spe * 1e12, "sink_ua": sink * 1e6, "reset_ps": overlap * 1e12, "path_ps": path * 1e12,
            "equal_fc": equal * 1e15, "pump_ps": pump * 1e12, "stray_ps": stray * 1e12,
            "stray_fc": (equal - mismatch * overlap) * 1e15}


def measure_point(table, name, measured, period, vdd, currents):
    time = table["time"]
    mid = vdd / 2
    if np.min(table[f"v(x{name}.xpd.arm)"]) < 0.9 * vdd:
        raise ValueError(f"{name}: the detector was not armed throughout the run")
    if max(table[f"v(up_{name})"][0], table[f"v(dn_{name})"][0]) > 0.1 * vdd:
        raise ValueError(f"{name}: UP or DN is set at the start of the run")
    ref = crossings(time, table[f"v(ref_{name})"], mid)
    if ref.size <= measured[-1]:
        raise ValueError(f"{name}: {ref.size} REF edges, the last comparison needs edge {measured[-1]}")
    edges = ref[measured]
    fb = nearest_edges(crossings(time, table[f"v(fb_{name})"], mid), edges, period, f"{name} FB")
    taps = {node: nearest_edges(crossings(time, table[f"v({node}_{name})"], mid), edges - period / 8,
                                period, f"{name} {node}")
            for node in ("t0", "t8")}
    skews = fb - edges
    up = pulse_widths(time, table[f"v(up_{name})"], mid, edges, period)
    down = pulse_widths(time, table[f"v(dn_{name})"], mid, edges, period)
    charges = cycle_charge(time, table[f"i(vmeter_{name})"], edges, period)
    net, sink = currents
    figures = static_error(up, down, charges, skews, net, sink)
    figures["mismatch_pct"] = 100 * net / (sink + net / 2)
    # FB's buffer with its MIM dummy against PH0's with the lane load: a lane buffer at tap 8
    # would put its edge this much earlier than FB
    figures["dummy_ps"] = float(np.mean((fb - taps["t8"]) - (edges - taps["t0"]))) * 1e12
    figures["vcp_v"] = float(np.mean(np.interp(edges, time, table[f"v(vcp_{name})"])))
    return figures


def worst(figures):
    """Name of the bias point whose static error is furthest from zero."""
    if not figures:
        raise ValueError("no bias point measured")
    return max(figures, key=lambda name: abs(figures[name]["spe_ps"]))


def operating_point(env, bands, lock):
    """Window ends and the pumps' DC currents at each bias point, from one small deck."""
    probes, alters, prints = probe_cards(bands, lock, env["vdd"])
    deck = Template(OP_DECK.read_text()).substitute(
        head=bench.deck_head(env, "pdcp operating point").split("\n", 1)[1], probes=probes,
        margin=f"{WINDOW_MARGIN:g}", alters=alters, prints=prints)
    log, seconds = bench.run_ngspice(deck, env["dir"], "pdcp_op")
    low, high = window(log)
    return (low, high), pump_currents(log, bands), seconds


def main():
    env = bench.environment()
    period = 1 / FREQUENCY
    bands, lock = bias_points(env["corner"])
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    (low, high), currents, cpu = operating_point(env, bands, lock)
    levels = {"bottom": low, "lock": lock, "top": high}

    text, measured, stop = stimulus(period, env["vdd"])
    (folder / "stimulus.spice").write_text(text)
    names = vectors(bands)
    deck = Template(DECK.read_text()).substitute(
        head=bench.deck_head(env, "pdcp").split("\n", 1)[1], stimulus=folder / "stimulus.spice",
        points=point_cards(bands, levels, env["vdd"]), vectors=" ".join(names),
        step=f"{period / 50:.4e}", tmax=f"{TMAX:.4e}", stop=f"{stop:.6e}")
    _, seconds = bench.run_ngspice(deck, folder, "pdcp")
    cpu += seconds

    table = read_table(folder / "pdcp.txt")
    missing = [name for name in names if name not in table]
    if missing:
        raise bench.BenchError("pdcp.txt lacks " + ", ".join(missing))
    figures = {name: measure_point(table, name, measured, period, env["vdd"], currents[name]) for name in bands}
    bench.emit("window_low_v", low)
    bench.emit("window_high_v", high)
    for name, values in figures.items():
        for key, value in values.items():
            stem, unit = key.rsplit("_", 1)
            bench.emit(f"{stem}_{name}_{unit}", value)
    kept = figures[worst(figures)]
    bench.emit("spe_ps", kept["spe_ps"])
    bench.emit("reset_ps", kept["reset_ps"])
    bench.emit("mismatch_pct", kept["mismatch_pct"])
    bench.emit("cpu_s", cpu)


if __name__ == "__main__":
    bench.main_guard(main)
