#!/usr/bin/env python3
"""reset bench: hundel_ctrl in Icarus with unknown inputs during reset."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from bench import ROOT, BenchError, emit, main_guard

TOP = "reset_tb"
COUNT = re.compile(r"^reset_tb: unknown_outputs = (\d+)\s*$", re.MULTILINE)
SAMPLES = re.compile(r"^reset_tb: samples = (\d+)\s*$", re.MULTILINE)
NAMED = re.compile(r"^reset_tb: unknown (\S+)\s*$", re.MULTILINE)


def rtl_sources(root=ROOT):
    sources = sorted((root / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL under {root / 'rtl'}")
    return sources


def parse_log(text):
    """Unknown-output count, and the outputs named, from the testbench's log.

    The count must be printed exactly once, after a non-zero number of samples, and must
    agree with the outputs that the testbench names.
    """
    counts = COUNT.findall(text)
    if len(counts) != 1:
        raise ValueError(f"expected one unknown_outputs line, found {len(counts)}")
    samples = SAMPLES.findall(text)
    if len(samples) != 1 or int(samples[0]) == 0:
        raise ValueError("no samples line, or no outputs sampled")
    names = NAMED.findall(text)
    count = int(counts[0])
    if count != len(names):
        raise ValueError(f"count {count} does not match {len(names)} outputs named")
    return count, names


def run(folder, root=ROOT):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    build = subprocess.run([iverilog, "-g2012", "-s", TOP, "-o", str(image),
                            str(root / "tb" / "reset_tb.sv"), *map(str, rtl_sources(root))],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError("iverilog failed: " + (build.stderr.strip().splitlines() or ["no message"])[0])

    simulation = subprocess.run([vvp, "-n", str(image)], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = simulation.stdout + simulation.stderr
    (folder / "reset_tb.log").write_text(log)
    if simulation.returncode != 0:
        raise BenchError(f"vvp exited with {simulation.returncode}")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, seconds


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    log, seconds = run(folder)
    count, names = parse_log(log)
    for name in names:
        print(f"unknown after reset: {name}")
    emit("unknown_outputs", count)
    emit("cpu_s", seconds)


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    main_guard(main)
