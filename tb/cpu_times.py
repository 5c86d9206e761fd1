#!/usr/bin/env python3
"""CPU seconds of every bench run under a signoff output folder, with the sums by bench."""

import argparse
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s = (\S+)\s*$", re.MULTILINE)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


def run_seconds(folder):
    """CPU seconds that one bench run printed, and how they were read; None where it printed none.

    A command bench prints cpu_s in command.log, the last one counting. A deck bench has only
    ngspice's own log (run.log), where `rusage time` in the deck gives the analysis time.
    """
    folder = Path(folder)
    for name, pattern, kind in (("command.log", CPU, "cpu_s"), ("run.log", ANALYSIS, "ngspice analysis time")):
        log = folder / name
        if not log.exists():
            continue
        found = pattern.findall(log.read_text(errors="replace"))
        if not found:
            return None, name
        try:
            return float(found[-1]), kind
        except ValueError:
            return None, name
    return None, "no log"


def bench_runs(root):
    """(run, bench, seconds, kind) for every corner or sample folder of a bench, fault reruns included.

    signoff writes a bench run to CONFIG/spec/BENCH/POINT and a fault's rerun of it to
    CONFIG/faults/FAULT/run/spec/BENCH/POINT.
    """
    root = Path(root)
    runs = []
    for point in sorted(root.glob("*/spec/*/*")) + sorted(root.glob("*/faults/*/run/spec/*/*")):
        if not point.is_dir():
            continue
        seconds, kind = run_seconds(point)
        runs.append((str(point.relative_to(root)), point.parent.name, seconds, kind))
    return runs


def report(runs):
    lines = ["== CPU seconds by bench run"]
    for run, _, seconds, kind in runs:
        lines.append(f"{run}: {seconds:.1f} s ({kind})" if seconds is not None else f"{run}: no cpu_s printed ({kind})")
    totals = {}
    for _, name, seconds, _ in runs:
        if seconds is not None:
            totals[name] = totals.get(name, 0.0) + seconds
    lines.append("== CPU seconds by bench, corners, samples and fault reruns together")
    for name, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        lines.append(f"{name}: {seconds:.0f} s")
    missing = sum(1 for run in runs if run[2] is None)
    counted = len(runs) - missing
    lines.append(f"sum: {sum(totals.values()):.0f} CPU-s over {counted} run{'s' * (counted != 1)}"
                 + (f", and {missing} run{'s' * (missing != 1)} printed no cpu_s" if missing else ""))
    return "\n".join(lines), missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff", help="signoff output folder")
    options = parser.parse_args()
    runs = bench_runs(options.root)
    if not runs:
        print(f"no bench runs under {options.root}")
        sys.exit(1)
    text, _ = report(runs)
    print(text)


if __name__ == "__main__":
    main()
