"""Lock transient of a loop run: VCTRL and phase error against reference cycle."""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_cycles(path):
    with open(path) as handle:
        header = handle.readline().split()
    names = [word for word in header if "=" not in word]
    settings = dict(word.split("=", 1) for word in header if "=" in word)
    if names != ["cycle", "time_ps", "error_ps", "vctrl_v"]:
        raise ValueError(f"{path}: unexpected columns {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: empty or garbled table")
    return {name: data[:, index] for index, name in enumerate(names)}, settings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder of tb/loop.py")
    options = parser.parse_args()
    if not options.dir:
        parser.error("give --dir or set SIGNOFF_DIR")

    try:
        cycles, settings = read_cycles(Path(options.dir) / "loop_cycles.txt")
    except (OSError, ValueError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
    settle, held = int(settings.get("settle", 0)), int(settings.get("held", 0))
    period = float(settings.get("period_ps", "nan"))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(cycles["cycle"], cycles["vctrl_v"], color="tab:blue")
    for bound in ("window_low", "window_high"):
        if bound in settings:
            upper.axhline(float(settings[bound]), color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("VCTRL (V)")
    lower.plot(cycles["cycle"], cycles["error_ps"], color="tab:red", marker=".", markersize=3, linewidth=0.8)
    lower.axhline(0, color="black", linewidth=0.5)
    if np.isfinite(period):
        for sign in (-1, 1):
            lower.axhline(sign * 0.01 * period, color="grey", linestyle=":", linewidth=0.8)
    lower.set_ylabel("e (ps)")
    lower.set_xlabel("reference cycle after release")
    for axis in (upper, lower):
        if held:
            axis.axvspan(settle, settle + held - 1, color="tab:green", alpha=0.12)
        if "step" in settings:
            axis.axvline(int(settings["step"]) - 1, color="tab:purple", linestyle="--", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    upper.set_title("Hundel loop from release, held cycles shaded, reference step dashed", fontsize=10)
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    main()
