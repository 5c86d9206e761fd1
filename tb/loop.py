"""Closed Hundel loop at 600 MHz from release, locked and held figures."""

import argparse
import os
from pathlib import Path

import numpy as np

import bench
import loop_figures as figures
import measure

PDK_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
TAPS = 8

# Band the search settles in at 600 MHz, from the tuning bench. At ff_cold band 00 reaches down
# to only 753 MHz between vwin's trips, so 600 MHz sets VLO there and the search takes band 01.
SEARCH_BAND = {"tt": "00", "ss_hot": "00", "ff_cold": "01"}

# vwin's VLO and VHI trips from tb/vwin_trips.py (schematic); VCTRL must lie between them as
# well as both flags being low
WINDOW = {"tt": (0.497, 0.699), "ss_hot": (0.461, 0.655), "ff_cold": (0.516, 0.730)}
LANE_LOAD = "200f"
EDGE = 50e-12
SUPPLY_RAMP = 1e-9

# PRE is held for 16.5 cycles after the first edge. C1 and C2 charge from 0 V after the supply
# ramp through lf's ladder copy, whose time constant is 2 to 3 ns, so this leaves over five.
PRECHARGE_CYCLES = 16.5


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true",
                        help="run the leaf cells of tb/behavioural.spice in place of SIGNOFF_NETLIST")
    parser.add_argument("--band", choices=["00", "01", "10", "11"],
                        help="preset band, B1 B0 (default: the band the search picks at the corner)")
    parser.add_argument("--frequency", type=float, default=600e6, help="reference frequency in Hz")
    parser.add_argument("--settle", type=int, default=60, help="reference cycles after release before the held ones")
    parser.add_argument("--held", type=int, default=64, help="held cycles that are measured")
    parser.add_argument("--steps", type=int, default=200, help="time steps per reference cycle, 200 or more")
    parser.add_argument("--window", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="control window for VCTRL in volts (default: vwin's trips at the corner)")
    parser.add_argument("--line", default="spice/dline.spice", help="SPICE level that holds dline")
    parser.add_argument("--dir", help="run folder, in place of SIGNOFF_DIR or build/loop-behavioural")
    return parser.parse_args()


def tt_header(folder):
    """Standalone typical header, the same cards signoff writes for corner tt."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK_MODELS
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ",
             ".temp 27",
             ".param vdd=1.2"]
    path = folder / "header.spice"
    path.write_text("* tt header for the behavioural loop\n" + "\n".join(lines) + "\n")
    return path


def behavioural_cells(folder):
    """Behavioural leaf cells plus the kit standard cells, as SIGNOFF_NETLIST would hold them."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / bench.STANDARD_CELLS
    path = folder / "cells.spice"
    path.write_text(f".include {bench.ROOT / 'tb/behavioural.spice'}\n.include {cells}\n")
    return path


def setting(options):
    if not options.behavioural:
        env = bench.environment()
        if options.dir:
            env["dir"] = Path(options.dir)
        return env

    folder = Path(options.dir or os.environ.get("SIGNOFF_DIR") or bench.ROOT / "build/loop-behavioural")
    folder.mkdir(parents=True, exist_ok=True)
    return {"header": os.environ.get("SIGNOFF_HEADER") or tt_header(folder),
            "netlist": behavioural_cells(folder),
            "dir": folder,
            "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
            "vdd": float(os.environ.get("SIGNOFF_VDD", 1.2)),
            "temp": float(os.environ.get("SIGNOFF_TEMP", 27))}


def timing(options):
    period = 1.0 / options.frequency
    first_edge = period / 4
    reset_end = first_edge + 4 * period
    release = first_edge + PRECHARGE_CYCLES * period
    stop = release + (options.settle + options.held + 4) * period
    return {"period": period, "first_edge": first_edge, "reset_end": reset_end,
            "release": release, "stop": stop, "step": period / options.steps}


SAVED = (["ph%d" % k for k in range(TAPS)] + ["x1.fb"] + ["x1.t%d" % k for k in range(TAPS + 1)]
         + ["x1.vctrl", "long", "short", "vlo", "vhi", "vdd"])


def control_window(options, env):
    if options.window:
        return tuple(options.window)
    if env["corner"] not in WINDOW:
        raise bench.BenchError(f"no control window for corner {env['corner']}; give --window")
    return WINDOW[env["corner"]]


def preset_band(options, env):
    if options.band:
        return options.band
    if env["corner"] not in SEARCH_BAND:
        raise bench.BenchError(f"no preset band for corner {env['corner']}; give --band")
    return SEARCH_BAND[env["corner"]]


def deck(env, options, times):
    vdd = env["vdd"]
    period, release = times["period"], times["release"]
    high_b1, high_b0 = (vdd * int(bit) for bit in preset_band(options, env))
    loads = "\n".join(f"cload{k} ph{k} 0 {LANE_LOAD}" for k in range(TAPS))
    phases = " ".join(f"ph{k}" for k in range(TAPS))
    vectors = " ".join(f"v({name})" for name in SAVED) + " i(vsup)"
    line = Path(options.line)
    if not line.is_absolute():
        line = bench.ROOT / line
    if not line.exists():
        raise bench.BenchError(f"{line} is missing")
    head = bench.deck_head(env, "loop", line, "spice/hundel.spice")
    return f"""{head}
* supply through 1 ohm, ramped up because the operating point at full supply can fail to converge
vsup supply 0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})
rsup supply vdd 1

* reference through 50 ohm
vclock clock_source 0 pulse(0 {{vdd}} {times['first_edge'] - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
rclock clock_source ckin 50

* band, reset, precharge and enable
vb0 b0 0 {high_b0:.4g}
vb1 b1 0 {high_b1:.4g}
vrstb rstb 0 pwl(0 0 {times['reset_end']:.6e} 0 {times['reset_end'] + EDGE:.6e} {vdd:.4g})
vpre pre 0 pwl(0 {vdd:.4g} {release:.6e} {vdd:.4g} {release + EDGE:.6e} 0)
ven en 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd:.4g})

x1 ckin rstb b0 b1 en pre {phases} long short vlo vhi ck4 vdd 0 hundel
{loads}

.option method=trap
.control
set num_threads=1
save {vectors}
tran {times['step']:.6e} {times['stop']:.6e} 0 {times['step']:.6e}
set wr_singlescale
set wr_vecnames
wrdata loop.txt {vectors}
.endc
.end
"""


def column(table, name):
    for key in (f"v({name})", f"i({name})", name, f"{name}#branch"):
        if key in table:
            return table[key]
    raise ValueError(f"loop.txt has no column for {name}")


def main():
    options = arguments()
    if options.steps < 200:
        raise ValueError("jitter figures need 200 or more time steps a cycle")
    env = setting(options)
    times = timing(options)
    period, release, vdd = times["period"], times["release"], env["vdd"]
    folder = env["dir"]

    _, seconds = bench.run_ngspice(deck(env, options, times), folder, "loop")
    table = measure.read_table(folder / "loop.txt")
    time = table["time"]
    mid = vdd / 2

    # edges paired by count from release
    def edges(name):
        return measure.crossings(time, column(table, name), mid)

    ph0 = edges("ph0")
    fb = edges("x1.fb")
    error = figures.phase_error(ph0, fb, release, period)
    periods = figures.line_periods(ph0, fb, release, period)[:error.size]
    launched, _ = figures.launched_edges(ph0, fb, release, period)

    held_error = figures.held_window(error, options.settle, options.held)
    held_periods = figures.held_window(periods, options.settle, options.held)
    held_edges = figures.held_window(launched, options.settle, options.held)
    start, stop = held_edges[0], held_edges[-1] + period

    # window flags and control at every held cycle
    vlo = figures.levels_at(time, column(table, "vlo"), held_edges, mid)
    vhi = figures.levels_at(time, column(table, "vhi"), held_edges, mid)
    vctrl = column(table, "x1.vctrl")
    inside = (time >= start) & (time <= stop)
    window = control_window(options, env)
    locked = figures.lock_decision(held_error, held_periods, vlo, vhi, vctrl[inside], period, window)

    # taps at lock
    taps = [held_edges]
    for name in [f"ph{k}" for k in range(1, TAPS)] + ["x1.fb"]:
        _, tap = figures.launched_edges(ph0, edges(name), release, period)
        taps.append(figures.held_window(tap, options.settle, options.held))
    spacings = figures.tap_spacings(taps)

    slews = [np.mean(figures.rise_times(time, column(table, f"x1.t{k}"), 0.2 * vdd, 0.8 * vdd, start, stop))
             for k in range(TAPS + 1)]

    power = figures.mean_power(time, column(table, "vdd"), column(table, "vsup"), start, stop)

    # LONG and SHORT after the flop has taken the edge
    after_release = launched[2] + period / 2
    last_held = held_edges[-1] + period / 2
    flags = {}
    for name in ("long", "short"):
        flags[f"{name}_release"], flags[f"{name}_lock"] = figures.levels_at(
            time, column(table, name), [after_release, last_held], mid)

    # cycle table for the lock plot
    cycle_vctrl = np.interp(launched[:error.size], time, vctrl)
    rows = np.column_stack([np.arange(error.size), launched[:error.size] * 1e12, error * 1e12, cycle_vctrl])
    np.savetxt(folder / "loop_cycles.txt", rows, fmt=["%d", "%.3f", "%.3f", "%.5f"],
               header=(f"cycle time_ps error_ps vctrl_v  period_ps={period * 1e12:.3f} settle={options.settle} "
                       f"held={options.held} window_low={window[0]:g} window_high={window[1]:g}"),
               comments="")

    bench.emit("locked", locked)
    bench.emit("spe_ps", np.mean(held_error) * 1e12)
    bench.emit("dj_pp_ps", np.ptp(held_error) * 1e12)
    bench.emit("power_mw", power * 1e3)
    for k, spacing in enumerate(spacings):
        bench.emit(f"spacing{k}_ps", spacing * 1e12)
    bench.emit("tap_sys_err_ps", figures.tap_error(spacings, period, TAPS) * 1e12)
    for k, slew in enumerate(slews):
        bench.emit(f"slew{k}_ps", slew * 1e12)
    for name, level in flags.items():
        bench.emit(name, level)
    bench.emit("vctrl_v", figures.time_average(time, vctrl, start, stop))
    bench.emit("cycles_to_lock", figures.settle_cycle(error[:options.settle + options.held], period,
                                                      final=np.mean(held_error)))
    bench.emit("start_delay_ps", (error[0] + period) * 1e12)
    bench.emit("cpu_s", seconds)


if __name__ == "__main__":
    bench.main_guard(main)
