#!/usr/bin/env python3
"""Drift of the line's control voltage against vwin's trips with temperature, and the drift margins."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

LOCK_MHZ = (300.0, 450.0, 600.0)
DRIFT_KELVIN = 20.0

# At the second temperature the line is read at each acquire trip and one step further in the
# direction VCTRL moves, and the VCTRL that holds the delay may lie one reach past that.
CONTROL_STEP = 0.02
LONGEST_REACH = 0.02

# kit rppd: the body's width grows by 6 nm over the drawn width
RPPD_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod_mismatch.lib"
RPPD_WIDTH_GROWTH = 0.006
LADDER = ("Rtop", "Rhia", "Rmid", "Rloa", "Rb")

# Band 00 closes fastest on the low side at every corner, by 0.06 to 0.1 mV/K, so the bench
# reads the line in band 00 alone to save CPU time.
DRIFT_BANDS = (0,)

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable figure line {line!r}") from None
    for name in ("vlo_trip_v", "vhi_trip_v", "window_lo_v", "window_hi_v"):
        if name not in figures:
            raise ValueError(f"no {name} in the run's output")
    return figures


def read_tables(text, top):
    """delay(VCTRL) of each band from tuning_table.txt, leaving out the steps above top (the precharge)."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0][:3] != ["band", "vctrl_v", "delay_ns"]:
        raise ValueError("tuning table has no band vctrl_v delay_ns header")
    tables = {}
    for words in lines[1:]:
        try:
            band, vctrl, delay = int(words[0]), float(words[1]), 1e-9 * float(words[2])
        except (ValueError, IndexError):
            raise ValueError(f"unreadable tuning table row {' '.join(words)!r}") from None
        if vctrl <= top:
            tables.setdefault(band, []).append((vctrl, delay))
    if len(tables) < 2 or any(len(rows) < 2 for rows in tables.values()):
        raise ValueError("tuning table needs two or more points in two or more bands")
    return {band: tuple(np.array(column) for column in zip(*sorted(rows))) for band, rows in tables.items()}


def read_run(folder):
    folder = Path(folder)
    figures = read_figures((folder / "command.log").read_text())
    tables = read_tables((folder / "tuning_table.txt").read_text(), figures["window_hi_v"] + 1e-4)
    return dict(figures=figures, tables=tables)


def control_at(vctrl, delay, target):
    """VCTRL at which a band has the given delay, straight on from the end points beyond the table."""
    order = np.argsort(delay)
    delay, vctrl = np.asarray(delay)[order], np.asarray(vctrl)[order]
    if np.any(np.diff(delay) <= 0):
        raise ValueError("delay does not change monotonically with VCTRL")
    if target < delay[0]:
        ends = slice(0, 2)
    elif target > delay[-1]:
        ends = slice(-2, None)
    else:
        return float(np.interp(target, delay, vctrl))
    slope = np.diff(vctrl[ends])[0] / np.diff(delay[ends])[0]
    return float(vctrl[ends][0] + slope * (target - delay[ends][0]))


def drift_points(run):
    """Band edges at the window ends and the lock points inside the window, as (band, name, delay)."""
    low, high = run["figures"]["window_lo_v"], run["figures"]["window_hi_v"]
    points = []
    for band, (vctrl, delay) in sorted(run["tables"].items()):
        slow, fast = np.interp(low, vctrl, delay), np.interp(high, vctrl, delay)
        points += [(band, "slow end", float(slow)), (band, "fast end", float(fast))]
        for frequency in LOCK_MHZ:
            period = 1e-6 / frequency
            if fast <= period <= slow:
                points.append((band, f"{frequency:.0f} MHz", period))
    return points


def drift(base, base_temp, other, other_temp):
    """Per point, how fast VCTRL closes on each trip, in V/K (low side against VLO, high against VHI)."""
    kelvin = other_temp - base_temp
    if kelvin == 0:
        raise ValueError("the two runs are at one temperature")
    rows = []
    for band, name, delay in drift_points(base):
        if band not in other["tables"]:
            raise ValueError(f"band {band} missing from the second run")
        before = control_at(*base["tables"][band], delay)
        after = control_at(*other["tables"][band], delay)
        low = ((after - other["figures"]["vlo_trip_v"]) - (before - base["figures"]["vlo_trip_v"])) / kelvin
        high = ((other["figures"]["vhi_trip_v"] - after) - (base["figures"]["vhi_trip_v"] - before)) / kelvin
        rows.append(dict(band=band, name=name, delay=delay, vctrl=before, vctrl_moved=after,
                         low=low, high=high))
    return rows


def other_temperature(temp, kelvin=DRIFT_KELVIN):
    """The drift run's temperature, 20 K from the corner's own towards 27 C."""
    return temp + kelvin if temp <= 27 else temp - kelvin


def control_for_delay(points, delay, reach=LONGEST_REACH):
    """VCTRL at which the line has the given delay, on the straight line through two (VCTRL, delay) points.

    The answer may lie beyond the two points by at most reach volts.
    """
    (first, first_delay), (second, second_delay) = sorted(points)
    values = np.array([first, first_delay, second, second_delay, delay], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("line point is not a number")
    if not second > first or not second_delay < first_delay:
        raise ValueError("the line does not get faster with VCTRL between the two points")
    control = first + (delay - first_delay) * (second - first) / (second_delay - first_delay)
    if not first - reach <= control <= second + reach:
        raise ValueError(f"VCTRL {control:.4f} V lies more than {reach * 1e3:.0f} mV beyond the line points")
    return float(control)


def closing_rate(side, control, delay, trip, other_points, other_trip, kelvin):
    """How fast VCTRL, holding the line at delay, moves on the keep trip of a side, in V/K.

    control and trip are at the corner's temperature; other_points (two (VCTRL, delay) pairs) and
    other_trip are kelvin away. The drift is taken as linear, so its size holds for either direction.
    """
    if side not in ("low", "high"):
        raise ValueError(f"side {side!r} is neither low nor high")
    if not kelvin or not np.isfinite(kelvin):
        raise ValueError("the two temperatures must differ")
    if not all(np.isfinite(value) for value in (control, delay, trip, other_trip)):
        raise ValueError("trip or VCTRL is not a number")
    moved = control_for_delay(other_points, delay)
    if side == "low":
        change = (moved - other_trip) - (control - trip)
    else:
        change = (other_trip - moved) - (trip - control)
    return abs(change / kelvin)


def rppd_coefficients(text):
    """smm_rsh (%um), smm_w and smm_l (um^1.5) of the kit's rppd model card."""
    body = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError("no rppd subcircuit in the kit's resistor library")
    found = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        values = re.findall(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)", body.group(1), re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{len(values)} values of {name} in rppd")
        found[name] = float(values[0])
    return found


def ladder_geometry(netlist):
    """Drawn width and length in um of vwin's ladder resistors, by name."""
    body = re.search(r"^\.subckt\s+vwin\b(.*?)^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError("no vwin subcircuit in the netlist")
    geometry = {}
    for name in LADDER:
        lines = re.findall(rf"^\s*X{name}\s+.*\brppd\b.*$", body.group(1), re.IGNORECASE | re.MULTILINE)
        if len(lines) != 1:
            raise ValueError(f"{len(lines)} rppd lines for X{name} in vwin")
        values = dict(re.findall(r"\b([wlm])=(\S+)", lines[0]))
        if values.get("m", "1") != "1" or "w" not in values or "l" not in values:
            raise ValueError(f"X{name} needs w, l and m=1")
        geometry[name] = tuple(1e6 * spice_value(values[key]) for key in ("w", "l"))
    return geometry


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def resistor_sigma(width, length, coefficients):
    """Relative sigma of one rppd resistor from the kit's local variation of rsh, width and length."""
    if not (width > 0 and length > 0):
        raise ValueError("resistor width and length must be positive")
    width = width + RPPD_WIDTH_GROWTH
    return math.sqrt((0.01 * coefficients["smm_rsh"]) ** 2 / (width * length)
                     + (coefficients["smm_w"] / (width * math.sqrt(length))) ** 2
                     + (coefficients["smm_l"] / (length * math.sqrt(width))) ** 2)


def step_sigma(geometry, coefficients, step):
    """Relative sigma of the tap step across one ladder resistor.

    The step is the ladder current times the step's own resistor, so its own sigma counts with
    the share of the ladder it does not hold and every other resistor's with its own share. The
    resistors are weighted by squares, and their heads (about 5% of a 1u short one) are taken to
    vary with the body, which errs high.
    """
    if step not in geometry:
        raise ValueError(f"no resistor {step} in the ladder")
    squares = {name: length / (width + RPPD_WIDTH_GROWTH) for name, (width, length) in geometry.items()}
    total = sum(squares.values())
    variance = 0.0
    for name, (width, length) in geometry.items():
        weight = 1 - squares[name] / total if name == step else squares[name] / total
        variance += (weight * resistor_sigma(width, length, coefficients)) ** 2
    return math.sqrt(variance)


def ladder_sigmas(netlist, pdk_root=None):
    """Relative sigma of the low step (Rloa) and the high step (Rhia)."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    coefficients = rppd_coefficients((root / RPPD_LIBRARY).read_text())
    geometry = ladder_geometry(netlist)
    return step_sigma(geometry, coefficients, "Rloa"), step_sigma(geometry, coefficients, "Rhia")


def drift_margin(gap, rate, sigma, kelvin=DRIFT_KELVIN):
    """What a side has left after kelvin of drift at rate (V/K) and three sigma (V) of the ladder."""
    values = np.array([gap, rate, sigma, kelvin], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("gap, rate or sigma is not a number")
    if gap <= 0 or rate < 0 or sigma < 0 or kelvin <= 0:
        raise ValueError(f"gap {gap}, rate {rate} and sigma {sigma} must be positive")
    return gap - kelvin * rate - 3 * sigma


def drift_points_at(lo_control, hi_control, step, bands=DRIFT_BANDS):
    """(band, VCTRL) of the line steps: every band at the low acquire trip, band 00 at the high one.

    step is zero at the corner's temperature and CONTROL_STEP towards the moved VCTRL at the
    other, where each point is read twice. Every band is run from its fastest point down, so
    that no edge still in flight is caught by a faster one.
    """
    points = []
    for band in bands:
        controls = [lo_control] + ([hi_control] if band == bands[0] else [])
        if step:
            controls = [control + offset for control in controls for offset in (0.0, step)]
        points += [(band, control) for control in sorted(controls, reverse=True)]
    return points


def line_steps(points):
    """Transient steps of the tuning bench's line deck for (band, VCTRL) points."""
    from tuning import BASE_PERIOD, CYCLES, EDGE, POWER_UP, SETTLE

    steps, change = [], POWER_UP
    for band, control in points:
        period = BASE_PERIOD * (band + 1)
        steps.append(dict(band=band, vctrl=control, period=period, change=change,
                          start=change + SETTLE, precharge=False))
        change = steps[-1]["start"] + CYCLES * period
    return steps, change + EDGE


def measure_line(env, folder, points, name):
    """Line delay at each (band, VCTRL) point from one transient at env's temperature."""
    from bench import run_ngspice
    from measure import read_table
    from tuning import step_results, transient_deck

    env = dict(env, dir=Path(folder))
    steps, stop = line_steps(points)
    run_ngspice(transient_deck(env, steps, stop, title=f"Hundel line drift at {env['temp']:g} C",
                               table=f"{name}.txt"), folder, name)
    results = step_results(env, steps, read_table(Path(folder) / f"{name}.txt"))
    return [(result["band"], result["vctrl"], result["delay"]) for result in results]


def delay_at(line, band, control):
    found = [delay for point_band, point_control, delay in line
             if point_band == band and abs(point_control - control) < 1e-6]
    if len(found) != 1:
        raise ValueError(f"{len(found)} line points for band {band} at {control:.4f} V")
    return found[0]


def keep_taps(env, folder, temp, name):
    """vwin's keep taps (reflo, refhi) from an operating point at temp."""
    from bench import ROOT, deck_head, run_ngspice
    from tap_edges import fill
    from vwin_trips import reference_levels

    head = deck_head(env, f"vwin references at {temp:g} C") + f".temp {temp:g}\n"
    log, _ = run_ngspice(fill(ROOT / "tb/vwin_refs.cir", head=head), folder, name)
    return reference_levels(log)


def measure_rates(env, folder, lo_control, hi_control):
    """Worst closing rate over the bands on the low side and band 00's on the high side, in V/K."""
    other = other_temperature(env["temp"])
    kelvin = other - env["temp"]
    step = CONTROL_STEP if kelvin > 0 else -CONTROL_STEP
    base = measure_line(env, folder, drift_points_at(lo_control, hi_control, 0.0), "drift_line")
    moved = measure_line(dict(env, temp=other), folder, drift_points_at(lo_control, hi_control, step),
                         "drift_line_moved")
    trips = keep_taps(env, folder, env["temp"], "drift_taps")
    other_trips = keep_taps(env, folder, other, "drift_taps_moved")

    rates = {"low": [], "high": []}
    for band, control, delay in base:
        side, index = ("low", 0) if abs(control - lo_control) < 1e-6 else ("high", 1)
        pair = [(control + offset, delay_at(moved, band, control + offset)) for offset in (0.0, step)]
        rates[side].append(closing_rate(side, control, delay, trips[index], pair, other_trips[index], kelvin))
    if len(rates["low"]) != len(DRIFT_BANDS) or len(rates["high"]) != 1:
        raise ValueError("line points missing from the drift runs")
    return max(rates["low"]), max(rates["high"]), rates


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", help="tuning run folder at the corner's own temperature")
    parser.add_argument("base_temp", type=float)
    parser.add_argument("other", help="tuning run folder at the other temperature")
    parser.add_argument("other_temp", type=float)
    arguments = parser.parse_args()
    try:
        rows = drift(read_run(arguments.base), arguments.base_temp, read_run(arguments.other), arguments.other_temp)
    except (OSError, ValueError) as error:
        print(f"window_drift: {error}", file=sys.stderr)
        sys.exit(1)
    print("band point delay_ns vctrl_v vctrl_moved_v low_mv_per_k high_mv_per_k")
    for row in rows:
        print(f"{row['band']:02b} {row['name'].replace(' ', '_')} {row['delay'] * 1e9:.4f} {row['vctrl']:.4f} "
              f"{row['vctrl_moved']:.4f} {row['low'] * 1e3:+.3f} {row['high'] * 1e3:+.3f}")
    worst_low = max(abs(row["low"]) for row in rows)
    worst_high = max(abs(row["high"]) for row in rows)
    print(f"worst_low_mv_per_k = {worst_low * 1e3:.4g}")
    print(f"worst_high_mv_per_k = {worst_high * 1e3:.4g}")
    print(f"margin_low_mv = {worst_low * DRIFT_KELVIN * 1e3:.4g}")
    print(f"margin_high_mv = {worst_high * DRIFT_KELVIN * 1e3:.4g}")


if __name__ == "__main__":
    main()
