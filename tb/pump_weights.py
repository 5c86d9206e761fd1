#!/usr/bin/env python3
"""Pump band weights and the upper precharge tap from the line tables of model parameter files.

    tb/pump_weights.py                  the committed files of tt, ss_hot and ff_cold
    tb/pump_weights.py PARAMS...        any parameter files, for example a crossing's fit
    tb/pump_weights.py --scaled UNITS   also write each file with its pump tables scaled to UNITS
"""

import argparse
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

import model

ROOT = model.ROOT
PUMP = ROOT / "cells/cp.sch"
FILTER = ROOT / "cells/lf.sch"

# planned range of the loop gain (architecture, section Control window and loop gain)
BETA_LOW = 0.15
BETA_HIGH = 0.33

# Highest beta a band may reach. The model's bandwidth runs give bw_ratio of about 0.33 to 0.38
# times the largest beta of a corner, so 0.25 keeps loop_bandwidth at 0.095 or under.
BETA_CAP = 0.25

# cp's legs and the legs that each band's decoder turns on
LEGS = {"A": "MLA", "B": "MLB", "C": "MLC", "D": "MLD"}
BAND_LEGS = {0: "ABCD", 1: "BCD", 2: "BD", 3: "CD"}

# lf's ladder resistor between the band 00 tap (vpre) and the tap of bands 01 to 11 (vpreup)
TAP_RESISTOR = "RT"

# Start delay kept below T plus the blind time in every harmonic run, the start margin row's
# 100 ps, because the model reads the line on a coarse grid (about 300 ps long in band 11 at
# ss_hot).
HARMONIC_MARGIN_PS = 100.0


# schematic values

def instance_value(path, name, key):
    """A property of one instance of an xschem schematic, as written (12u, 6)."""
    text = Path(path).read_text()
    found = re.search(r"\{name=" + re.escape(name) + r"\n(.*?)\}", text, re.DOTALL)
    if found is None:
        raise ValueError(f"{path}: no instance {name}")
    value = re.search(r"^" + re.escape(key) + r"=(\S+)$", found.group(1), re.MULTILINE)
    if value is None:
        raise ValueError(f"{path}: {name} has no {key}")
    return value.group(1)


def leg_fingers(path=PUMP):
    return {leg: int(instance_value(path, device, "ng")) for leg, device in LEGS.items()}


def tap_length_um(path=FILTER):
    text = instance_value(path, TAP_RESISTOR, "l")
    return float(text.rstrip("u"))


# units and legs

def band_units(legs):
    return {band: sum(legs[leg] for leg in names) for band, names in BAND_LEGS.items()}


def legs_for(units):
    """The leg fingers that give the band units, or None where the decoder cannot."""
    legs = dict(A=units[0] - units[1], B=units[1] - units[3], C=units[1] - units[2],
                D=units[2] + units[3] - units[1])
    if any(count < 0 for count in legs.values()):
        return None
    return legs


# loop gain per unit

def unit_gains(values, units):
    """beta of one pump unit at each of the model bench's lock points, band by band.

    The pump tables hold each band's current with the units it was measured with, so every
    band keeps its own mirror error when its units change.
    """
    grid, delays = model.table_from_parameters(values)
    ranges, _, _ = model.lock_range(grid, delays, values["vlo_acq_v"], values["vhi_acq_v"])
    gains = {band: [] for band in model.BANDS}
    for band, vctrl, frequency in model.bandwidth_points(values, ranges):
        gains[band].append((vctrl, frequency, model.beta(values, band, vctrl) / units[band]))
    return gains


def extremes(gains):
    """Lowest and highest gain of each band over the corners, with corner, VCTRL and frequency.

    gains maps a corner to the unit_gains of its parameter file.
    """
    found = {}
    for corner, bands in gains.items():
        for band, points in bands.items():
            found.setdefault(band, []).extend((gain, corner, vctrl, frequency) for vctrl, frequency, gain in points)
    return {band: (min(points), max(points)) for band, points in found.items() if points}


def spread(gains):
    """Lowest and highest gain of each band over the corners' lock points."""
    return {band: (least[0], most[0]) for band, (least, most) in extremes(gains).items()}


def capped_units(limits, cap=BETA_CAP):
    """The most units that keep each band's highest beta at or under cap."""
    units = {band: math.floor(cap / most) for band, (_, most) in limits.items()}
    if min(units.values()) < 1:
        raise ValueError(f"a band's gain puts one unit above beta {cap:g}")
    return units


def ideal_units(limits, low=BETA_LOW, high=BETA_HIGH):
    """Units that put each band's gains geometrically in the middle of the range."""
    return {band: math.sqrt(low * high / (least * most)) for band, (least, most) in limits.items()}


def worst_miss(units, limits, low=BETA_LOW, high=BETA_HIGH):
    """The largest factor by which a band's beta leaves the range, 1 or less when all fit."""
    return max(max(low / (units[band] * least), units[band] * most / high)
               for band, (least, most) in limits.items())


def whole_units(ideal, limits, low=BETA_LOW, high=BETA_HIGH):
    """The rounding of each band up or down that the legs can make with the smallest miss."""
    best = None
    bands = sorted(ideal)
    for choice in itertools.product(*[(math.floor(ideal[b]), math.ceil(ideal[b])) for b in bands]):
        units = dict(zip(bands, choice))
        full = {band: units.get(band, 0) for band in model.BANDS}
        if min(units.values()) < 1 or legs_for(full) is None:
            continue
        miss = worst_miss(units, limits, low, high)
        if best is None or miss < best[0]:
            best = (miss, units)
    if best is None:
        raise ValueError("no rounding of the ideal units can be built from the legs")
    return best[1]


def scaled_parameters(values, units, present):
    """The parameter set with each band's pump tables scaled from the present units."""
    scaled = dict(values)
    pattern = re.compile(r"^pump_(source|sink)_ua_b(\d)_\d\d$")
    for name, value in values.items():
        found = pattern.match(name)
        if found:
            band = int(found.group(2))
            scaled[name] = value * units[band] / present[band]
    return scaled


# precharge levels

def harmonic_slack(values, band, level):
    """T plus the blind time less the start delay at level, worst over the harmonic runs of the band.

    The harmonic row runs a band at every bench frequency at which its delay at VDD is under
    one period. None if the band has no such run.
    """
    grid, delays = model.table_from_parameters(values)
    start = np.interp(level, grid, delays[band])
    blind = 1e-12 * values["detector_blind_ps"]
    slacks = [1e-6 / f + blind - start for f in model.FREQUENCIES_MHZ
              if np.interp(values["vdd_v"], grid, delays[band]) < 1e-6 / f]
    return min(slacks) if slacks else None


def level_for_slack(values, band, margin):
    """The lowest precharge level that leaves margin (s) in every harmonic run of the band."""
    grid, delays = model.table_from_parameters(values)
    blind = 1e-12 * values["detector_blind_ps"]
    periods = [1e-6 / f for f in model.FREQUENCIES_MHZ if np.interp(values["vdd_v"], grid, delays[band]) < 1e-6 / f]
    if not periods:
        return None
    longest = min(periods) + blind - margin
    # delay falls as VCTRL rises, so interpolate on the reversed table
    return float(np.interp(longest, delays[band][::-1], grid[::-1]))


def tap_units(values, margin, tap_length=None):
    """Ladder length from vpre to the tap that bands 01 to 11 need, and the level it gives."""
    tap_length = tap_length or tap_length_um()
    step = (values["pre_level_v_b1"] - values["pre_level_v_b0"]) / tap_length
    needed = [level_for_slack(values, band, margin) for band in (1, 2, 3)]
    needed = [level for level in needed if level is not None]
    if not needed:
        return 0.0, values["pre_level_v_b0"]
    level = max(needed)
    return (level - values["pre_level_v_b0"]) / step, level


# report

def corner_name(path):
    """The corner that the file's first line names, else its file name."""
    first = Path(path).read_text().split("\n", 1)[0]
    found = re.search(r"at corner (\w+)", first) or re.search(r"model_params_(\w+)\.txt$", str(path))
    return found.group(1) if found else Path(path).stem


def arguments():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("params", nargs="*", help="model parameter files (default: the committed three)")
    parser.add_argument("--cap", type=float, default=BETA_CAP, help="highest beta of a band (default %(default)s)")
    parser.add_argument("--low", type=float, default=BETA_LOW, help="lowest planned beta (default %(default)s)")
    parser.add_argument("--high", type=float, default=BETA_HIGH, help="highest planned beta (default %(default)s)")
    parser.add_argument("--margin-ps", type=float, default=HARMONIC_MARGIN_PS,
                        help="slack kept in the harmonic runs (default %(default)s)")
    parser.add_argument("--scaled", metavar="UNITS",
                        help="units of bands 00 to 11, comma separated; write each file scaled to them")
    parser.add_argument("--out", default=".", help="folder for the scaled files (default %(default)s)")
    return parser.parse_args()


def beta_range(units, limits, band):
    least, most = limits[band]
    return f"{units[band] * least:.3f} to {units[band] * most:.3f}"


def legs_text(units):
    legs = legs_for({band: units.get(band, 0) for band in model.BANDS})
    return "cannot be built" if legs is None else " ".join(str(legs[leg]) for leg in "ABCD")


def main():
    options = arguments()
    paths = options.params or [model.case_path(corner) for corner in model.CASE_CORNERS]
    present = band_units(leg_fingers())
    tap_length = tap_length_um()
    corners = {corner_name(path): model.read_parameters(path) for path in paths}
    gains = {corner: unit_gains(values, present) for corner, values in corners.items()}

    print("present units, bands 00 to 11: " + " / ".join(str(present[b]) for b in model.BANDS)
          + ", legs A B C D " + legs_text(present))
    print()
    print("beta of one unit at the lock points (x 1000) and beta with the present units")
    print("corner   band  points  unit beta         beta")
    for corner, bands in gains.items():
        for band, points in bands.items():
            if not points:
                continue
            values = [gain for _, _, gain in points]
            print(f"{corner:8} {band:02b}    {len(points):5}   {1e3 * min(values):5.2f} to {1e3 * max(values):5.2f}"
                  f"   {present[band] * min(values):.3f} to {present[band] * max(values):.3f}")

    found = extremes(gains)
    limits = spread(gains)
    print()
    print("where each band's unit beta is lowest and highest")
    print(f"band  {'lowest (corner, VCTRL, MHz)':36}  {'highest (corner, VCTRL, MHz)':36}  spread")
    for band, (least, most) in sorted(found.items()):
        low = f"{1e3 * least[0]:5.2f} ({least[1]}, {least[2]:.3f} V, {least[3]:.0f})"
        high = f"{1e3 * most[0]:5.2f} ({most[1]}, {most[2]:.3f} V, {most[3]:.0f})"
        print(f"{band:02b}    {low:36}  {high:36}  {most[0] / least[0]:.2f}")

    capped = capped_units(limits, options.cap)
    ideal = ideal_units(limits, options.low, options.high)
    centred = whole_units(ideal, limits, options.low, options.high)
    print()
    print(f"units with each band's highest beta at {options.cap:g} or under, and centred in {options.low:g} to "
          f"{options.high:g}")
    print("band  present  beta now          capped  beta capped       centred  beta centred")
    for band in sorted(limits):
        print(f"{band:02b}    {present[band]:7}  {beta_range(present, limits, band)}   {capped[band]:6}  "
              f"{beta_range(capped, limits, band)}   {centred[band]:7}  {beta_range(centred, limits, band)}")
    print(f"legs A B C D: capped {legs_text(capped)}, centred {legs_text(centred)}")

    print()
    print(f"precharge of bands 01 to 11, slack kept {options.margin_ps:g} ps "
          f"(tap now {tap_length:g}u above vpre)")
    print("corner   level now  slack now (ps) 01 / 10 / 11     level needed  tap needed")
    for corner, values in corners.items():
        level = values["pre_level_v_b1"]
        slacks = [harmonic_slack(values, band, level) for band in (1, 2, 3)]
        text = " / ".join("-" if s is None else f"{1e12 * s:.0f}" for s in slacks)
        length, needed = tap_units(values, 1e-12 * options.margin_ps, tap_length)
        print(f"{corner:8} {level:.3f} V    {text:28}   {needed:.3f} V      {length:.1f}u")

    if options.scaled:
        chosen = [int(word) for word in options.scaled.split(",")]
        if len(chosen) != len(model.BANDS):
            sys.exit("--scaled needs four units")
        chosen = dict(zip(model.BANDS, chosen))
        for path, (corner, values) in zip(paths, corners.items()):
            target = Path(options.out) / Path(path).name
            source = f"{Path(path).name} with the pump scaled to units {options.scaled}"
            target.write_text(model.parameter_text(scaled_parameters(values, chosen, present), source))
            print(f"wrote {target}")


if __name__ == "__main__":
    main()
