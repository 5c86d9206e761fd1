#!/usr/bin/env python3
"""Drift of the line's control voltage against vwin's trips with temperature, from two tuning runs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

LOCK_MHZ = (300.0, 450.0, 600.0)
DRIFT_KELVIN = 20.0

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
