#!/usr/bin/env python3
"""logic bench: hundel_ctrl around the real-number model in Verilator, at each corner's parameters."""

import argparse
import concurrent.futures
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from bench import ROOT, BenchError, emit, main_guard

CORNERS = ("tt", "ss_hot", "ff_cold")
TOP = "logic_tb"
WORKERS = 2
RTL_BLOCKS = ("hundel_ctrl", "hundel_sync", "hundel_reset_sync", "hundel_tap_code")
PRECHARGE = tuple(f"pre_{kind}_b{band}" for band in range(4) for kind in ("level_v", "tau_ns"))
TRIPS = ("vlo_trip_v", "vhi_trip_v", "vlo_acq_v", "vhi_acq_v")
NEEDED = ("line_points", *TRIPS, *PRECHARGE, "fmin_mhz", "fmax_mhz")
START_MHZ = (300.0, 450.0, 600.0)
BAND_FACTORS = (1.02, 1.07, 1.13)
OUTSIDE_MHZ = (250.0, 700.0)
DRIFT_START_INSET_V = 0.005
DRIFT_BELOW_BAND0 = 0.97
VERDICT = re.compile(r"^logic_tb: case (\S+) (passed|failed: (.*))$", re.MULTILINE)


# parameter file
def read_params(path):
    """Name and value of each line of a model parameter file; '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"model parameter file {path} is missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected a name and a value")
        params[fields[0]] = float(fields[1])
        if not math.isfinite(params[fields[0]]):
            raise ValueError(f"{path}:{number}: value is not finite")
    missing = [name for name in NEEDED if name not in params]
    if missing:
        raise ValueError(f"{path}: missing " + ", ".join(missing))
    if not params["vlo_trip_v"] < params["vlo_acq_v"] < params["vhi_acq_v"] < params["vhi_trip_v"]:
        raise ValueError(f"{path}: the acquire trips must lie inside the keep trips")
    return params


def interpolate(xs, ys, at):
    """Linear interpolation, held at the ends, as the model does it."""
    if at <= xs[0]:
        return ys[0]
    if at >= xs[-1]:
        return ys[-1]
    for k in range(1, len(xs)):
        if at <= xs[k]:
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (at - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[-1]


def line_delay_ps(params, band, vctrl):
    points = int(params["line_points"])
    xs = [params[f"line_vctrl_v_{k:02d}"] for k in range(points)]
    ys = [params[f"line_delay_ps_b{band}_{k:02d}"] for k in range(points)]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError("line_vctrl_v is not rising")
    if any(y <= 0 for y in ys):
        raise ValueError(f"band {band} has a delay that is not positive")
    return interpolate(xs, ys, vctrl)


def band_fmin_mhz(params, band):
    """Lowest reference that the band accepts: the longest line, at the bottom of the acquire window."""
    return 1e6 / line_delay_ps(params, band, params["vlo_acq_v"])


def lock_frequency_mhz(params, band, vctrl):
    """Reference at which the band locks with VCTRL at the given level."""
    return 1e6 / line_delay_ps(params, band, vctrl)


def acquire_middle(params):
    return (params["vlo_acq_v"] + params["vhi_acq_v"]) / 2.0


def harmonic_start(params):
    """Forced band and reference for a lock attempt at two periods.

    We take the slowest band whose mid-window delay, read as two periods, gives a reference
    inside the measured range, so that the search can lock there once the force is cleared.
    """
    middle = acquire_middle(params)
    for band in (3, 2, 1):
        frequency = 2e6 / line_delay_ps(params, band, middle)
        if params["fmin_mhz"] * 1.02 <= frequency <= params["fmax_mhz"] / 1.02:
            return band, frequency
    raise ValueError("no band has a harmonic inside the lock range")


# cases
def between_cases(params):
    """Starts whose lock point lies halfway between a keep trip and its acquire trip.

    The band that holds the point must never lock. Below the acquire window the search steps
    to the next slower band, and above it the faster band, tried first, accepts the reference.
    The slowest band's low point and the fastest band's high point have no band left and FAIL.
    """
    low = (params["vlo_trip_v"] + params["vlo_acq_v"]) / 2.0
    high = (params["vhi_acq_v"] + params["vhi_trip_v"]) / 2.0
    cases = []
    for band in range(4):
        frequency = lock_frequency_mhz(params, band, low)
        cases.append((f"between_low_b{band}", "lock" if band < 3 else "range", frequency, 0.0, band))
    for band in range(4):
        frequency = lock_frequency_mhz(params, band, high)
        cases.append((f"between_high_b{band}", "lock" if band > 0 else "range", frequency, 0.0, band))
    return cases


def drift_cases(params):
    """Drifts of the line's delay after a lock in band 1 near the acquire trip on the drift's side.

    A faster line lowers VCTRL, so that drift starts 5 mV above the acquire window's bottom. A
    slower line raises it, and the highest lock point that the search leaves in band 1 lies just
    below band 0's lowest frequency, so that drift starts at 0.97 of it. Band 1 has a neighbour
    on each side, which accepts the reference once the drift has gone past the keep window.
    """
    faster = lock_frequency_mhz(params, 1, params["vlo_acq_v"] + DRIFT_START_INSET_V)
    slower = DRIFT_BELOW_BAND0 * band_fmin_mhz(params, 0)
    return [(f"drift_{direction}_{extent}", "drift", frequency, 0.0, 1)
            for direction, frequency in (("slower", slower), ("faster", faster))
            for extent in ("inside", "past")]


def corner_cases(params):
    """Cases of one corner as (name, kind, f1, f2, band); each is one simulation.

    band is the forced band of a harmonic case, the band that must not lock in a between
    case, and the band of the lock point in a drift case.
    """
    cases = [(f"start_{frequency:.0f}", "lock", frequency, 0.0, 0) for frequency in START_MHZ]
    for band in range(4):
        fmin = band_fmin_mhz(params, band)
        cases += [(f"band{band}_x{factor:.2f}", "lock", factor * fmin, 0.0, 0) for factor in BAND_FACTORS]

    cases.append(("below_range", "range", 0.95 * params["fmin_mhz"], 0.0, 0))
    cases.append(("above_range", "range", 1.05 * params["fmax_mhz"], 0.0, 0))
    for frequency in OUTSIDE_MHZ:
        if frequency < params["fmin_mhz"] or frequency > params["fmax_mhz"]:
            cases.append((f"outside_{frequency:.0f}", "range", frequency, 0.0, 0))

    cases.append(("step_300_600", "step", 300.0, 600.0, 0))
    cases.append(("step_600_300", "step", 600.0, 300.0, 0))
    cases.append(("sweep_300_600", "sweep", 300.0, 600.0, 0))
    band, frequency = harmonic_start(params)
    cases.append((f"harmonic_band{band}", "harmonic", frequency, 0.0, band))
    cases += between_cases(params)
    cases += drift_cases(params)
    cases.append(("flicker_after_decision", "flicker", lock_frequency_mhz(params, 0, acquire_middle(params)), 0.0, 0))
    return cases


def parse_case_log(text, name):
    """Verdict of one case run: (passed, reason). The run must name its case exactly once."""
    verdicts = VERDICT.findall(text)
    if len(verdicts) != 1:
        raise ValueError(f"case {name}: expected one verdict line, found {len(verdicts)}")
    found, outcome, reason = verdicts[0]
    if found != name:
        raise ValueError(f"case {name}: the run reports case {found}")
    return outcome == "passed", reason


# build and run
def build(folder, root=ROOT):
    verilator = shutil.which("verilator")
    if not verilator:
        raise BenchError("verilator is not installed")
    model = root / "model" / "hundel_model.sv"
    if not model.is_file():
        raise BenchError(f"{model} is missing")
    sources = [root / "tb" / "logic_tb.sv", model] + [root / "rtl" / f"{name}.sv" for name in RTL_BLOCKS]
    work = Path(folder) / "obj"
    command = [verilator, "--binary", "--timing", "-j", str(WORKERS), "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-Wno-ZERODLY", "--top-module", TOP, "-Mdir", str(work), "-o", TOP,
               *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / "verilator.log").write_text(result.stdout + result.stderr)
    binary = work / TOP
    if result.returncode != 0 or not binary.is_file():
        errors = [line for line in result.stderr.splitlines() if line.startswith("%Error")]
        raise BenchError("verilator build failed: " + "; ".join(errors[:3] or ["see verilator.log"]))
    return binary


def case_arguments(params, case):
    """Plusargs of one case run, after the parameter file."""
    name, kind, f1, f2, band = case
    arguments = [f"+name={name}", f"+kind={kind}", f"+f1={f1:.4f}", f"+f2={f2:.4f}", f"+band={band}",
                 f"+harmonic_vctrl_v={acquire_middle(params)}",
                 f"+pre_tau_ns={max(params[f'pre_tau_ns_b{b}'] for b in range(4))}",
                 *(f"+pre_level_v_b{b}={params[f'pre_level_v_b{b}']}" for b in range(4)),
                 *(f"+{trip}={params[trip]}" for trip in TRIPS)]
    if name.startswith("between_"):
        arguments.append(f"+avoid_band={band}")
    if kind == "drift":
        _, direction, extent = name.split("_")
        arguments += [f"+direction={direction}", f"+extent={extent}"]
    return arguments


def run_case(binary, folder, corner, params_path, params, case):
    name = case[0]
    arguments = [str(binary), f"+params={params_path}", *case_arguments(params, case)]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{corner}_{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"case {corner}/{name}: simulation exited with {result.returncode}")
    return parse_case_log(log, name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-dir", type=Path, default=ROOT / "tests" / "cases",
                        help="folder of model_params_CORNER.txt")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="run one corner's parameters (repeatable); default all")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    jobs = []
    for corner in arguments.corner or CORNERS:
        params_path = (arguments.params_dir / f"model_params_{corner}.txt").resolve()
        params = read_params(params_path)
        jobs += [(corner, params_path, params, case) for case in corner_cases(params)]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    binary = build(folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_case, binary, folder, *job) for job in jobs]
        verdicts = [future.result() for future in futures]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    failures = 0
    for (corner, _, _, (name, kind, f1, f2, band)), (passed, reason) in zip(jobs, verdicts):
        print(f"case {corner}/{name} ({kind}, {f1:.1f} MHz): {'passed' if passed else 'failed'}")
        if not passed:
            failures += 1
            print(f"failed case {corner}/{name} ({kind}, {f1:.1f} MHz): {reason}")
    emit("cases", len(jobs))
    emit("failures", failures)
    emit("cpu_s", (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    main_guard(main)
