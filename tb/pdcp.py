#!/usr/bin/env python3
"""pdcp bench: static phase error of detector and pump, with its split into causes."""

import os
import re
import sys
import tomllib
from pathlib import Path
from string import Template

import numpy as np

import bench
import spacing
import tuning
from measure import crossings, delay_drift, line_frequency, read_table
from tap_edges import one_period_voltage

DECK = Path(__file__).with_name("pdcp.cir")
OP_DECK = Path(__file__).with_name("pdcp_op.cir")
LINE_TABLE = Path(__file__).with_name("pdcp_line.toml")
TABLE_CORNERS = ("tt", "ss_hot", "ff_cold")

# The loop can hold LOCK at the lock points that the search keeps at these frequencies, and
# anywhere between such a point and its band's keep window edges.
FREQUENCIES = (300e6, 450e6, 600e6)
LOWEST, HIGHEST = FREQUENCIES[0], FREQUENCIES[-1]
BANDS = (0, 1, 2, 3)
LINE_POINTS = 3

# The row's point, fixed before any sample: the 300 MHz points draw the least pump current at
# every corner, because the band weights scale the pump with the line's speed, so a fixed charge
# costs the most skew there, and lock300 is the one in the band that a nominal die keeps.
RULE_POINT = "lock300"

# tap edges of 470 ps from rail to rail, about the 260 to 280 ps (20 to 80%) of the line's taps
RAMP = 470e-12

# vwin's offset budget: a comparator on another die can trip this far outside its reference,
# and the loop keeps LOCK out to there
WINDOW_MARGIN = 0.015

# vwin's four reference levels in the line table: keep window, then acquire window
TRIP_KEYS = ("keep_low_v", "keep_high_v", "acquire_low_v", "acquire_high_v")

# A sample's keep window edges come from its own vwin references, a few mV from the nominal
# edges at which the line table was measured, so the table's frequency is extended linearly in
# VCTRL up to this far past its end steps.
EDGE_REACH = 0.010

# The detector starts armed: the operating point holds ARM and the start latch high with EN
# high, as they stay in lock. Arming it by an FB edge would take a DN pulse as long as the ARM
# latency, which upsets the pump's trim loop for 20 ns and more. Each skew then runs one cycle,
# near the zero and with DN the wider pulse at nominal devices; under mismatch the detector path
# skew can put UP the wider, which the fit allows. Skews further out moved the path skew by
# 1 ps. The first cycle is not measured.
SKEWS = np.array([-50, -20, -80]) * 1e-12
WARM_CYCLES = 1

# The first FB ramp starts 15 ps into the run, because nothing moves before it.
LEAD = 0.3e-9

# A point's run stops this long after the end of the last charge window as counted from the
# source edge, or one period after that edge if sooner. The window is counted from REF, which
# leaves its pbuf 0.23 ns (tt) to 0.32 ns (ss_hot) after the source edge.
BUFFER_ALLOWANCE = 0.4e-9

# Step limit of every point, a two-hundredth of the fastest period (8.3 ps). The detector's edges
# are as fast at 300 as at 600 MHz, and at tt and ff_cold a limit of 16.7 ps still moved the
# points below 600 MHz by 3 to 4 ps against 8.3 ps. The steps follow the edges, so the finer
# limit costs about a fifth more.
MAX_STEP = 1 / HIGHEST / 200

# waveforms of the point in the deck, the same names at every point
VECTORS = ("v(t0)", "v(t8)", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vcp)", "i(vmeter)", "v(xpoint.xpd.arm)")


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


def band_name(band):
    return f"{band:02b}"


def band_choice(tables, trips, frequency):
    """Band and VCTRL that the search keeps at a frequency on acquire trips (low, high), or None
    while the bands measured so far are all too fast.

    The search steps from the fastest band to the next slower one while VCTRL settles below the
    low trip, and keeps the first band whose one-period VCTRL lies between the trips.
    """
    low, high = trips
    for band in sorted(tables):
        vctrl, delays = tables[band]
        voltage = one_period_voltage(vctrl, delays, 1 / frequency)
        if voltage is None and frequency < 1 / max(delays):
            continue
        if voltage is None:
            raise ValueError(f"band {band_name(band)} is too slow for {frequency / 1e6:.0f} MHz "
                             "and no faster band holds it")
        if voltage < low:
            continue
        if voltage > high:
            raise ValueError(f"{frequency / 1e6:.0f} MHz needs {voltage:.3f} V in band {band_name(band)}, "
                             f"above the high trip at {high:.3f} V")
        return band, voltage
    return None


def offset_trips(acquire, shift):
    """Acquire trips of a die whose low comparator trips shift from nominal. Its high comparator is
    taken at the top of its budget, because a high trip pulled down only makes the search fail."""
    return acquire[0] + shift, acquire[1] + WINDOW_MARGIN


def edge_point(table, edge, clip_frequency):
    """VCTRL and frequency at a keep window edge, moved in to the range's end where the edge lies
    beyond it."""
    frequency = line_frequency(table, edge, EDGE_REACH)
    beyond = frequency < clip_frequency if clip_frequency == LOWEST else frequency > clip_frequency
    if not beyond:
        return float(edge), float(frequency)
    voltage = one_period_voltage(*table, 1 / clip_frequency)
    if voltage is None:
        raise ValueError(f"the band does not reach {clip_frequency / 1e6:.0f} MHz between the window edges")
    return voltage, clip_frequency


def plan(tables, acquire, keep):
    """Every bias point of the bench, as name: (band, VCTRL, frequency).

    acquire holds the nominal acquire trips, which pick every band, and keep the keep window
    moved out by the comparator's offset budget. lockF is where the search keeps the loop at
    F MHz. lowF and highF are the keep window's edges in that band, each moved in to 300 or
    600 MHz where the line there would lie outside the range. low300 and high600 are left out,
    because they always fall on lock300 and lock600: the band kept at 300 MHz holds it above the
    acquire trip, so its low edge is slower still.

    lockF_fast and lockF_slow are F MHz in the band that a die keeps when its low comparator
    trips the whole offset budget low or high, wherever that band is another than the nominal
    one. The rule reads only the nominal trips and the nominal line, so every sample runs the
    same points in the same bands.
    """
    points = {}
    for frequency in FREQUENCIES:
        mhz = round(frequency / 1e6)
        chosen = band_choice(tables, acquire, frequency)
        if chosen is None:
            raise ValueError(f"no measured band holds {frequency / 1e6:.0f} MHz")
        band, voltage = chosen
        points[f"lock{mhz}"] = (band, voltage, frequency)

        for suffix, shift in (("fast", -WINDOW_MARGIN), ("slow", WINDOW_MARGIN)):
            other = band_choice(tables, offset_trips(acquire, shift), frequency)
            if other is None:
                raise ValueError(f"{frequency / 1e6:.0f} MHz in band {band_name(band)} lies within the comparator "
                                 f"offset of the acquire trip, and the line table has no band {band_name(band + 1)}")
            if other[0] != band:
                points[f"lock{mhz}_{suffix}"] = (other[0], other[1], frequency)

        if frequency != LOWEST:
            points[f"low{mhz}"] = (band, *edge_point(tables[band], keep[0], LOWEST))
        if frequency != HIGHEST:
            points[f"high{mhz}"] = (band, *edge_point(tables[band], keep[1], HIGHEST))
    return points


def distinct(points):
    """One simulated point for each different bias, and the names that read it."""
    runs = {}
    for name, (band, voltage, frequency) in points.items():
        key = (band, round(voltage, 4), round(frequency / 1e3))
        runs.setdefault(key, []).append(name)
    return {names[0]: names for names in runs.values()}


def schedule(period):
    """REF and FB rising edges, and the indices of the measured comparisons."""
    ref = LEAD + np.arange(SKEWS.size) * period
    return ref, ref + SKEWS, list(range(WARM_CYCLES, SKEWS.size))


def stimulus(period, vdd):
    """PWL corners of the PH0 and FB tap sources, the measured comparisons, and the time at which
    the last measured cycle's charge is in."""
    ref, fb, measured = schedule(period)
    t0 = pwl_points([(edge, edge + period / 2) for edge in ref], RAMP, vdd)
    t8 = pwl_points([(edge, edge + period / 2) for edge in fb], RAMP, vdd)
    return (t0, t8), measured, ref[measured[-1]] + min(3 * period / 4 + BUFFER_ALLOWANCE, period)


def pwl_values(points):
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def band_cards(name, band, vdd):
    b1, b0 = (vdd * int(bit) for bit in band)
    return [f"vb0_{name} b0_{name} 0 {b0:.4g}", f"vb1_{name} b1_{name} 0 {b1:.4g}"]


def point_commands(name, band, level, stimuli, stop, vdd):
    """Control lines that set one bias point in the deck's circuit, run it and write its table."""
    b1, b0 = (vdd * int(bit) for bit in band_name(band))
    t0, t8 = stimuli
    return "\n".join([f"* {name}",
                      f"alter @vb0[dc] = {b0:.4g}",
                      f"alter @vb1[dc] = {b1:.4g}",
                      f"alter @vlevel[dc] = {level:.4f}",
                      f"alter @vt0[pwl] = [ {pwl_values(t0)} ]",
                      f"alter @vt8[pwl] = [ {pwl_values(t8)} ]",
                      f"tran {2 * MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
                      f"wrdata pdcp_{name}.txt {' '.join(VECTORS)}",
                      "destroy all"]) + "\n"


def probe_cards(points, vdd):
    """Two pumps at each bias point, with their own rbias, VCTRL and VCP held at the point's level,
    and the lines that print their currents."""
    cards, prints = [], []
    for name, (band, level, _) in points.items():
        cards += band_cards(name, band_name(band), vdd)
        for probe, inputs in (("both", "up_on up_off up_on up_off"), ("sink", "up_off up_on up_on up_off")):
            cards += [f"vctl_{probe}_{name} ctl_{probe}_{name} 0 {level:.4f}",
                      f"xbias_{probe}_{name} ctl_{probe}_{name} vbn_{probe}_{name} vbp_{probe}_{name} "
                      f"ib_{probe}_{name} vdd 0 rbias",
                      f"x{probe}_{name} {inputs} b0_{name} b1_{name} ib_{probe}_{name} cp_{probe}_{name} vdd 0 cp",
                      f"v{probe}_{name} cp_{probe}_{name} 0 {level:.4f}"]
        cards.append("")
        prints += [f"let both_{name} = i(vboth_{name})", f"let sink_{name} = -i(vsink_{name})",
                   f'echo "pdcp_pump {name} $&both_{name} $&sink_{name}"']
    return "\n".join(cards), "\n".join(prints)


def checked_trips(levels):
    """((keep low, keep high), (acquire low, acquire high)) from the four levels in TRIP_KEYS order,
    which must nest the acquire window inside the keep window."""
    keep_low, keep_high, acquire_low, acquire_high = (float(level) for level in levels)
    if not 0 < keep_low < acquire_low < acquire_high < keep_high < 1.2:
        raise ValueError(f"keep window {keep_low:.4f} to {keep_high:.4f} V and acquire window "
                         f"{acquire_low:.4f} to {acquire_high:.4f} V do not nest")
    return (keep_low, keep_high), (acquire_low, acquire_high)


def window(log):
    """vwin's keep and acquire reference levels from the operating point."""
    found = re.findall(r"^pdcp_window\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} window lines in the ngspice log")
    return checked_trips(found[0])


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
    if np.min(table["v(xpoint.xpd.arm)"]) < 0.9 * vdd:
        raise ValueError(f"{name}: the detector was not armed throughout the run")
    if max(table["v(up)"][0], table["v(dn)"][0]) > 0.1 * vdd:
        raise ValueError(f"{name}: UP or DN is set at the start of the run")
    ref = crossings(time, table["v(ref)"], mid)
    if ref.size <= measured[-1]:
        raise ValueError(f"{name}: {ref.size} REF edges, the last comparison needs edge {measured[-1]}")
    edges = ref[measured]
    fb = nearest_edges(crossings(time, table["v(fb)"], mid), edges, period, f"{name} FB")
    taps = {node: nearest_edges(crossings(time, table[f"v({node})"], mid), edges - period / 8,
                                period, f"{name} {node}")
            for node in ("t0", "t8")}
    skews = fb - edges
    up = pulse_widths(time, table["v(up)"], mid, edges, period)
    down = pulse_widths(time, table["v(dn)"], mid, edges, period)
    charges = cycle_charge(time, table["i(vmeter)"], edges, period)
    net, sink = currents
    figures = static_error(up, down, charges, skews, net, sink)
    figures["mismatch_pct"] = 100 * net / (sink + net / 2)
    # FB's buffer with its MIM dummy against PH0's with the lane load: a lane buffer at tap 8
    # would put its edge this much earlier than FB
    figures["dummy_ps"] = float(np.mean((fb - taps["t8"]) - (edges - taps["t0"]))) * 1e12
    figures["vcp_v"] = float(np.mean(np.interp(edges, time, table["v(vcp)"])))
    return figures


# Device groups of the mismatch breakdown, by subcircuit and instance name. Kit cells are all in
# the detector group: scpd holds every one that switches, and the others are static logic.
PUMP_MIRRORS = {"xmpd", "xmla", "xmlb", "xmlc", "xmld", "xmsa", "xmsb", "xmsc", "xmsd", "xmnd", "xmns",
                "xmnc", "xmpr", "xmps", "xmrs", "xmrn"}
PUMP_SWITCHES = {"xmup", "xmupi", "xmdn", "xmdni", "xmfup", "xmfun", "xmfuip", "xmfuin", "xmfdp", "xmfdn",
                 "xmfdip", "xmfdin"}
GROUPS = ("detector", "buffers", "mirrors", "switches", "rest")
MISMATCH_MODELS = re.compile(r"\s(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_nmos|sg13_hv_pmos|cap_cmim|rppd|rsil|rhigh)(\s|$)",
                             re.IGNORECASE)


def device_group(subcircuit, device):
    subcircuit, device = subcircuit.lower(), device.lower()
    if subcircuit == "scpd" or subcircuit.startswith("sg13g2_"):
        return "detector"
    if subcircuit == "pbuf" or (subcircuit == "pdcp_point" and device == "xcfb"):
        return "buffers"
    if subcircuit == "cp" and device in PUMP_MIRRORS:
        return "mirrors"
    if subcircuit == "cp" and device in PUMP_SWITCHES:
        return "switches"
    return "rest"


def keep_mismatch(text, group):
    """Netlist text with the kit's mismatch turned off (mm_ok=0) on every device outside a group."""
    if group not in GROUPS:
        raise ValueError(f"no device group {group!r}; the groups are {', '.join(GROUPS)}")
    lines, subcircuit = [], ""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1]
        elif words and words[0].lower() == ".ends":
            subcircuit = ""
        elif words and words[0][0] in "xX" and MISMATCH_MODELS.search(line) and "mm_ok" not in line.lower():
            if device_group(subcircuit, words[0]) != group:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def mismatch_only(env, group):
    """A copy of the leaf netlist with mismatch on one device group only."""
    text = keep_mismatch(Path(env["netlist"]).read_text(), group)
    path = Path(env["dir"]) / f"cells_{group}.spice"
    path.write_text(text)
    return path


def operating_point(env, points=None):
    """vwin's keep and acquire reference levels, and the pumps' DC currents at each bias point,
    from one small deck."""
    probes, prints = probe_cards(points or {}, env["vdd"])
    deck = Template(OP_DECK.read_text()).substitute(
        head=deck_head(env, "pdcp operating point").split("\n", 1)[1], probes=probes, prints=prints)
    log, seconds = bench.run_ngspice(deck, env["dir"], "pdcp_op" if points else "pdcp_window")
    return window(log), pump_currents(log, list(points or {})), seconds


def step_delays(table, steps, level):
    """Line delay of each step, from the PH0 edge after its clock edge to the FB edge that follows.

    Edges before the first clock edge are left out: under mismatch a tap can still cross
    mid-rail just after the supply ramp.
    """
    starts, ends = tuning.edge_delays(table["time"], table["v(ph0)"], table["v(fb)"], level, after=steps[0]["start"])
    delays = []
    for step in steps:
        finish = step["start"] + tuning.CYCLES * step["period"]
        chosen = (starts >= step["start"]) & (starts < finish) & (ends < finish)
        if np.count_nonzero(chosen) != 1:
            raise ValueError(f"band {band_name(step['band'])} at {step['vctrl']} V: "
                             f"{np.count_nonzero(chosen)} line edges in the step")
        delays.append(float(ends[chosen][0] - starts[chosen][0]))
    return [step["vctrl"] for step in steps], delays


def band_delays(env, keep, band):
    """Line delay in one band at the keep window's top, middle and bottom, one clock edge a step."""
    steps, stop = tuning.schedule(keep, env["vdd"], (band,), lambda window, vdd: spacing.sweep(window, LINE_POINTS))
    name = f"delays_{band}"
    deck = tuning.transient_deck(env, steps, stop, "Hundel line delay table", f"{name}.txt")
    _, seconds = bench.run_ngspice(deck, env["dir"], name)
    return step_delays(read_table(env["dir"] / f"{name}.txt"), steps, env["vdd"] / 2), seconds


def line_tables(env, keep, acquire):
    """Line delay at the keep window's edges and its middle, band by band from the fastest, until
    every frequency has its band on the acquire window of a die whose low comparator trips the
    whole offset budget high, the slowest band that any point needs."""
    tables, cpu = {}, 0.0
    slowest = offset_trips(acquire, WINDOW_MARGIN)
    for band in BANDS:
        tables[band], seconds = band_delays(env, keep, band)
        cpu += seconds
        if all(band_choice(tables, slowest, frequency) for frequency in FREQUENCIES):
            break
    return tables, cpu


def table_text(corners, trips):
    """The line table file, from {corner: tables} and {corner: (keep, acquire)} of nominal runs."""
    lines = ["# Line delay of the pdcp bench at nominal devices, read by its mismatch samples, and vwin's",
             "# nominal keep and acquire references, of which the acquire pair picks every point's band.",
             "# Generated by `make pdcp-line-table` (tb/pdcp.py --table) from nominal runs of the bench; do not edit.",
             ""]
    for corner, tables in corners.items():
        levels = [*trips[corner][0], *trips[corner][1]]
        lines += [f"[{corner}]"] + [f"{key} = {float(level)!r}" for key, level in zip(TRIP_KEYS, levels)] + [""]
        for band, (vctrl, delays) in sorted(tables.items()):
            lines += [f"[{corner}.band{band_name(band)}]",
                      "vctrl_v = [" + ", ".join(f"{float(value)!r}" for value in vctrl) + "]",
                      "delay_ns = [" + ", ".join(f"{float(value) * 1e9!r}" for value in delays) + "]", ""]
    return "\n".join(lines)


def parse_tables(text):
    """{corner: {band: (vctrl, delays)}} from the line table file's text."""
    corners = {}
    for corner, bands in tomllib.loads(text).items():
        corners[corner] = {}
        for key, values in bands.items():
            if key in TRIP_KEYS:
                continue
            if (not re.fullmatch(r"band[01]{2}", key) or not isinstance(values, dict)
                    or set(values) != {"vctrl_v", "delay_ns"}):
                raise ValueError(f"line table entry {corner}.{key} is not a band of VCTRL and delay")
            vctrl, delays = values["vctrl_v"], [delay * 1e-9 for delay in values["delay_ns"]]
            if len(vctrl) != len(delays) or len(vctrl) < 2:
                raise ValueError(f"line table {corner}.{key} needs two or more matching steps")
            corners[corner][int(key[4:], 2)] = (vctrl, delays)
    return corners


def parse_trips(text):
    """{corner: (keep, acquire)} of nominal references from the line table file's text."""
    trips = {}
    for corner, entries in tomllib.loads(text).items():
        levels = [entries.get(key) for key in TRIP_KEYS]
        if not all(isinstance(level, float) for level in levels):
            raise ValueError(f"line table {corner} lacks one of " + ", ".join(TRIP_KEYS))
        trips[corner] = checked_trips(levels)
    return trips


def corner_tables(corner, path=LINE_TABLE):
    """Line delay and nominal (keep, acquire) references at a corner."""
    if not path.exists():
        raise bench.BenchError(f"{path} is missing; make pdcp-line-table writes it")
    text = path.read_text()
    found = parse_tables(text)
    if corner not in found:
        raise bench.BenchError(f"{path.name} has no line delay at {corner}; make pdcp-line-table writes it")
    return found[corner], parse_trips(text)[corner]


def table_drift(fresh, table):
    """Largest change of a step's line delay against the table, in percent, with its sign."""
    if sorted(fresh) != sorted(table):
        raise ValueError(f"the line table holds bands {', '.join(map(band_name, sorted(table)))}, and the "
                         f"nominal run needs {', '.join(map(band_name, sorted(fresh)))}")
    return delay_drift([(fresh[band], table[band]) for band in fresh], EDGE_REACH)


def trip_drift(fresh, table):
    """Largest change of the four references against the table, in mV, with its sign."""
    changes = np.subtract([*fresh[0], *fresh[1]], [*table[0], *table[1]]) * 1e3
    return float(changes[np.argmax(np.abs(changes))])


def collect(folder, corners=TABLE_CORNERS, path=LINE_TABLE):
    """Write the line table from the fragments of nominal runs under a signoff sim folder."""
    found, trips = {}, {}
    for corner in corners:
        fragment = Path(folder) / "spec" / "pdcp" / corner / "line_table.toml"
        if not fragment.exists():
            raise bench.BenchError(f"no {fragment}: the nominal run at {corner} did not finish")
        found[corner] = parse_tables(fragment.read_text())[corner]
        trips[corner] = parse_trips(fragment.read_text())[corner]
    path.write_text(table_text(found, trips))


def run_points(env, chosen):
    """Every bias point in one ngspice run: each point's waveform table, measured comparisons and
    period, and the run's CPU seconds.

    The kit's models are read and the circuit expanded once, so every point sees the sample's one
    mismatch draw. Each point sets its sources by alter before its own operating point and
    transient."""
    vdd = env["vdd"]
    setups, commands = {}, []
    for name, (band, level, frequency) in chosen.items():
        period = 1 / frequency
        stimuli, measured, stop = stimulus(period, vdd)
        setups[name] = (measured, period)
        commands.append(point_commands(name, band, level, stimuli, stop, vdd))
    first_band, first_level, first_frequency = next(iter(chosen.values()))
    (t0, t8), _, _ = stimulus(1 / first_frequency, vdd)
    b1, b0 = (vdd * int(bit) for bit in band_name(first_band))
    deck = Template(DECK.read_text()).substitute(
        head=deck_head(env, "pdcp").split("\n", 1)[1], t0=pwl_values(t0), t8=pwl_values(t8),
        b0=f"{b0:.4g}", b1=f"{b1:.4g}", level=f"{first_level:.4f}", vdd=f"{vdd:.4g}",
        vectors=" ".join(VECTORS), runs="\n".join(commands))
    if env.get("group"):
        deck = keep_mismatch(deck, env["group"])
    folder = env["dir"]
    for name in setups:
        (folder / f"pdcp_{name}.txt").unlink(missing_ok=True)
    _, seconds = bench.run_ngspice(deck, folder, "pdcp_points")
    tables = {}
    for name, (measured, period) in setups.items():
        table = read_table(folder / f"pdcp_{name}.txt")
        missing = [vector for vector in VECTORS if vector not in table]
        if missing:
            raise bench.BenchError(f"pdcp_{name}.txt lacks " + ", ".join(missing))
        tables[name] = (table, measured, period)
    return tables, seconds


def deck_head(env, title):
    return bench.deck_head(dict(env, netlist=env.get("masked", env["netlist"])), title)


def main():
    env = bench.environment()
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    group = os.environ.get("PDCP_MISMATCH_GROUP", "")
    if group:
        env["group"] = group
        env["masked"] = mismatch_only(env, group)

    trips, _, cpu = operating_point(env)
    keep = (trips[0][0] - WINDOW_MARGIN, trips[0][1] + WINDOW_MARGIN)

    # The line delay is the same in every sample to within 1 mV of VCTRL, so the samples read
    # the nominal line from the table, and the nominal run measures it and checks the table.
    # The bands come from the nominal acquire trips in every run, so that each point has one
    # band in all samples, whatever a sample's own comparator references.
    line_cpu = 0.0
    if env["seed"]:
        tables, nominal = corner_tables(env["corner"])
    else:
        tables, line_cpu = line_tables(dict(env, netlist=env.get("masked", env["netlist"])), keep, trips[1])
        nominal = trips
        # written before the points run, so that a stale table can be written anew from this run
        (folder / "line_table.toml").write_text(table_text({env["corner"]: tables}, {env["corner"]: trips}))
    cpu += line_cpu
    acquire = nominal[1]
    points = plan(tables, acquire, keep)
    runs = distinct(points)
    chosen = {name: points[name] for name in runs}
    for name, (band, level, frequency) in points.items():
        print(f"point {name}: band {band_name(band)}, {level:.4f} V, {frequency / 1e6:.1f} MHz", file=sys.stderr)
    _, currents, seconds = operating_point(env, chosen)
    cpu += seconds

    waveforms, point_cpu = run_points(env, chosen)
    figures = {}
    for name, (table, measured, period) in waveforms.items():
        found = measure_point(table, name, measured, period, env["vdd"], currents[name])
        for alias in runs[name]:
            figures[alias] = found

    bench.emit("trip_low_v", trips[0][0])
    bench.emit("trip_high_v", trips[0][1])
    bench.emit("acquire_low_v", trips[1][0])
    bench.emit("acquire_high_v", trips[1][1])
    bench.emit("nominal_acquire_low_v", acquire[0])
    bench.emit("nominal_acquire_high_v", acquire[1])
    for name, (band, level, frequency) in points.items():
        bench.emit(f"band_{name}", band)
        bench.emit(f"vctrl_{name}_v", level)
        bench.emit(f"frequency_{name}_mhz", frequency / 1e6)
        for key, value in figures[name].items():
            stem, unit = key.rsplit("_", 1)
            bench.emit(f"{stem}_{name}_{unit}", value)
    bench.emit("spe_ps", figures[RULE_POINT]["spe_ps"])
    bench.emit("points", len(runs))
    bench.emit("cpu_line_s", line_cpu)
    bench.emit("cpu_points_s", point_cpu)
    bench.emit("cpu_s", cpu + point_cpu)

    # line table check: the trips first, since a table with other bands stops the delay check
    if not env["seed"]:
        known = parse_tables(LINE_TABLE.read_text()) if LINE_TABLE.exists() else {}
        if env["corner"] in known:
            bench.emit("line_table_trip_drift_mv", trip_drift(trips, parse_trips(LINE_TABLE.read_text())[env["corner"]]))
            bench.emit("line_table_drift_pct", table_drift(tables, known[env["corner"]]))


if __name__ == "__main__":
    bench.table_or_bench(__doc__, collect, main, "pdcp line table")
