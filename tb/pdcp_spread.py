#!/usr/bin/env python3
"""Mean and sigma of the pdcp bench's static error at each point, from the samples of signoff sim runs.

    tb/pdcp_spread.py RUN...            one table a run folder and corner
    tb/pdcp_spread.py --groups RUN...   sigma by device group, one run folder a group
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
POINTS = ("lock300", "lock450", "lock600", "low450", "high450", "low600", "high300")
ALTERNATE = re.compile(r"^spe_(lock\d+_(?:fast|slow))_ps$")


def read_samples(run):
    """Figures of every sample in a run folder, as corner: [figures of each sample]."""
    folder = Path(run) / "spec" / "pdcp"
    if not folder.is_dir():
        raise ValueError(f"{run}: no spec/pdcp folder")
    found = {}
    for sample in sorted(folder.iterdir()):
        match = SAMPLE.match(sample.name)
        if not match:
            continue
        log = sample / "command.log"
        if not log.exists():
            raise ValueError(f"{sample}: no command.log")
        figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
        if "spe_ps" not in figures:
            raise ValueError(f"{sample}: no spe_ps, the sample did not finish")
        found.setdefault(match.group(1), []).append(figures)
    if not found:
        raise ValueError(f"{run}: no samples")
    return found


def points_of(samples):
    """The points that every sample ran: the fixed ones, then the other bands of the lock points."""
    found = [{match.group(1) for name in sample if (match := ALTERNATE.match(name))} for sample in samples]
    if any(names != found[0] for names in found):
        raise ValueError("the samples ran different points")
    return POINTS + tuple(sorted(found[0]))


def band_of(samples, point):
    """The band of a point, which must be the same in every sample."""
    bands = {int(sample[f"band_{point}"]) for sample in samples}
    if len(bands) != 1:
        raise ValueError(f"{point}: the samples ran bands " + ", ".join(f"{band:02b}" for band in sorted(bands)))
    return bands.pop()


def spread(samples, point):
    """Mean, sigma (n - 1) and mean +- 3 sigma of one point's static error over the samples."""
    band_of(samples, point)
    values = np.array([sample[f"spe_{point}_ps"] for sample in samples], float)
    if values.size < 2:
        raise ValueError(f"{point}: {values.size} samples, the spread needs two or more")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def point_table(corner, samples):
    rows = [f"{corner}, {len(samples)} samples",
            "| point | band | VCTRL (V) | frequency (MHz) | mean (ps) | sigma (ps) | mean - 3 sigma | mean + 3 sigma |",
            "|---|---|---|---|---|---|---|---|"]
    for point in points_of(samples):
        mean, sigma, low, high = spread(samples, point)
        band = f"{band_of(samples, point):02b}"
        vctrl = np.mean([sample[f"vctrl_{point}_v"] for sample in samples])
        frequency = np.mean([sample[f"frequency_{point}_mhz"] for sample in samples])
        rows.append(f"| {point} | {band} | {vctrl:.3f} | {frequency:.0f} | {mean:+.1f} | {sigma:.1f} | "
                    f"{low:+.1f} | {high:+.1f} |")
    cpu = [sample["cpu_s"] for sample in samples if "cpu_s" in sample]
    if cpu:
        rows.append(f"CPU a sample: mean {np.mean(cpu):.1f} s, largest {np.max(cpu):.1f} s")
    return "\n".join(rows)


def group_table(runs):
    """Sigma at each point with mismatch on one device group only, and their root sum square."""
    sigmas, corners, points = {}, set(), None
    for run in runs:
        found = read_samples(run)
        corners |= set(found)
        if len(found) != 1:
            raise ValueError(f"{run}: a breakdown run holds one corner")
        (samples,) = found.values()
        if points is None:
            points = points_of(samples)
        elif points_of(samples) != points:
            raise ValueError(f"{run}: other points than the first breakdown run")
        sigmas[Path(run).name] = {point: spread(samples, point)[1] for point in points}
    if len(corners) != 1:
        raise ValueError("the breakdown runs are at different corners")
    rows = [f"sigma (ps) by device group, {corners.pop()}",
            "| group | " + " | ".join(points) + " |", "|---|" + "---|" * len(points)]
    for group, values in sigmas.items():
        rows.append(f"| {group} | " + " | ".join(f"{values[point]:.1f}" for point in points) + " |")
    total = {point: np.sqrt(sum(values[point] ** 2 for values in sigmas.values())) for point in points}
    rows.append("| root sum square | " + " | ".join(f"{total[point]:.1f}" for point in points) + " |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--groups", action="store_true")
    args = parser.parse_args(argv)
    try:
        if args.groups:
            print(group_table(args.runs))
        else:
            for run in args.runs:
                for corner, samples in sorted(read_samples(run).items()):
                    print(point_table(corner, samples) + "\n")
    except (ValueError, KeyError) as error:
        print(f"pdcp_spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
