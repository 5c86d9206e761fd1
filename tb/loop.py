"""Closed Hundel loop at 600 MHz with hundel_ctrl acting, locked and held figures, phase step against the model."""

import argparse
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

import bench
import loop_figures as figures
import measure
import model

PDK_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
TAPS = 8
LOGIC = ["rtl/hundel_ctrl.sv", "rtl/hundel_sync.sv", "rtl/hundel_reset_sync.sv", "rtl/hundel_tap_code.sv"]
EDGE = 50e-12
SUPPLY_RAMP = 1e-9
RESET_CYCLES = 4
STEP_RESPONSE = 32
STEP_PS = 25.0

# largest time step T/100, with trtol kept at 7 by the deck
MIN_STEPS = 100
MODEL_SETTLE = 200

# The deck's flop chains: the step comes 17 CK4 cycles after LOCK, and the run ends on the 36th
# reference edge after it.
HELD_CYCLES = 64
STEP_AFTER_LOCK = 4 * 17
STOP_AFTER_STEP = 36

# At ff_cold the search steps from band 00 to band 01 on VLO, which adds about 96 cycles and
# takes the run well over 20 CPU-minutes, so the band that the run's own fit picks is written
# into the control register there instead. The run prints band_forced = 1.
FORCED_CORNERS = ("ff_cold",)

# The transistor line can still show VLO at the decision when the reference lies near the slow
# end of the fitted band, so the run's time bound then takes in the next band as well.
SLOW_END_MARGIN = 0.10

# At 600 MHz the search keeps band 00 or 01 at every corner, so the block benches measure the
# line in those bands only.
LINE_BANDS = (0, 1)

# behavioural vwin trips (tb/behavioural.spice)
BEHAVIOURAL_WINDOW = (0.50, 0.70)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true",
                        help="run the leaf cells of tb/behavioural.spice in place of SIGNOFF_NETLIST, no block benches")
    parser.add_argument("--band", choices=["00", "01", "10", "11"],
                        help="force this band through the control register (default: the logic searches)")
    parser.add_argument("--search", action="store_true",
                        help="let the logic search from band 00 at every corner, FORCED_CORNERS included")
    parser.add_argument("--frequency", type=float, default=600e6, help="reference frequency in Hz")
    parser.add_argument("--step-ps", type=float, default=STEP_PS, help="reference phase step after the held cycles")
    parser.add_argument("--steps", type=int, default=MIN_STEPS, help=f"time steps per reference cycle, {MIN_STEPS} or more")
    parser.add_argument("--params", help="model parameter file to use in place of the block benches")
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
            env["dir"] = Path(options.dir).resolve()
        env["dir"].mkdir(parents=True, exist_ok=True)
        return env

    folder = Path(options.dir or os.environ.get("SIGNOFF_DIR") or bench.ROOT / "build/loop-behavioural")
    folder.mkdir(parents=True, exist_ok=True)
    return {"header": os.environ.get("SIGNOFF_HEADER") or tt_header(folder),
            "netlist": behavioural_cells(folder),
            "dir": folder,
            "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
            "vdd": float(os.environ.get("SIGNOFF_VDD", 1.2)),
            "temp": float(os.environ.get("SIGNOFF_TEMP", 27))}


def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# logic

def logic_parameters(path=bench.ROOT / "rtl/hundel_ctrl.sv"):
    """Cycle counts and the control register's address as hundel_ctrl declares them."""
    text = Path(path).read_text()
    values = {}
    for name in ("PRE_CYCLES", "BAND_CYCLES", "LOCK_CYCLES"):
        found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not found:
            raise bench.BenchError(f"{name} not found in {path}")
        values[name] = int(found.group(1))
    found = re.search(r"localparam\s+logic\s*\[1:0\]\s*ADDR_CONTROL\s*=\s*2'd(\d)", text)
    if not found:
        raise bench.BenchError(f"ADDR_CONTROL not found in {path}")
    values["ADDR_CONTROL"] = int(found.group(1))
    return values


def build_logic(folder):
    """hundel_ctrl as a d_cosim library, built by vlnggen in the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [bench.ROOT / path for path in LOGIC + ["rtl/hundel_ctrl_cosim.sv"]]
    for path in sources:
        if not path.exists():
            raise bench.BenchError(f"{path} is missing")

    # vlnggen names the library after its first .v argument
    top = folder / "hundel_ctrl_cosim.v"
    top.write_text((bench.ROOT / "rtl/hundel_ctrl_cosim.sv").read_text())
    command = (["ngspice", "vlnggen", "--", "--top-module", "hundel_ctrl_cosim", top.name]
               + [str(bench.ROOT / path) for path in LOGIC])
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    library = folder / "hundel_ctrl_cosim.so"
    if result.returncode != 0 or not library.exists():
        raise bench.BenchError(f"vlnggen build of hundel_ctrl failed, see {folder / 'vlnggen.log'}")
    return library


# stimulus

def schedule(frequency, logic, bands_tried):
    """Times of the run from the logic's cycle counts, and the latest the run may end.

    The held cycles and the step follow the logic's own LOCK through the deck's flop chains,
    and the run stops by itself once the step response is in. The stop time here only bounds
    a run whose logic never locks.
    """
    period = 1.0 / frequency
    first_edge = period / 4
    reset_end = first_edge + RESET_CYCLES * period
    ck4 = 4 * period

    # two CK4 edges to leave reset, one to take a register write, one to drop LOCK and one to restart
    release = reset_end + (5 + logic["PRE_CYCLES"]) * ck4
    release += bands_tried * (logic["BAND_CYCLES"] + logic["PRE_CYCLES"]) * ck4
    locked_by = release + (logic["BAND_CYCLES"] + logic["LOCK_CYCLES"] + 2) * ck4
    stop = locked_by + (STEP_AFTER_LOCK + STOP_AFTER_STEP + 8) * period
    return {"period": period, "first_edge": first_edge, "reset_end": reset_end, "stop": stop}


def search_bound(frequency_mhz, ranges):
    """Band steps that the run's time bound allows a searched run, from the fitted ranges."""
    slowest = max(ranges)
    band = model.chosen_band(frequency_mhz, ranges)
    if band is None:
        return slowest
    if frequency_mhz < ranges[band][0] * (1 + SLOW_END_MARGIN):
        return min(band + 1, slowest)
    return band


def stimulus(times, vdd, band, address):
    """Reset and register bus; one control write of force, band, restart and enable when the band is forced."""
    lines = ["* reset and register bus of the loop bench, written by tb/loop.py",
             f"vrstb rstb 0 pwl(0 0 {times['reset_end']:.6e} 0 {times['reset_end'] + EDGE:.6e} {vdd:.4g})"]
    word = 0 if band is None else (0x80 | (int(band, 2) << 2) | 0x02 | 0x01)
    ck4 = 4 * times["period"]
    write_start = times["reset_end"] + 2.5 * ck4
    if band is None:
        lines.append("vwrite write 0 0")
    else:
        lines.append(f"vwrite write 0 pwl(0 0 {write_start:.6e} 0 {write_start + EDGE:.6e} {vdd:.4g} "
                     f"{write_start + 1.25 * ck4:.6e} {vdd:.4g} {write_start + 1.25 * ck4 + EDGE:.6e} 0)")
    for bit in range(8):
        lines.append(f"vwd{bit} wd{bit} 0 {vdd if word >> bit & 1 else 0:.4g}")
    lines += [f"vaddr1 addr1 0 {vdd if address >> 1 & 1 else 0:.4g}", f"vaddr0 addr0 0 {vdd if address & 1 else 0:.4g}"]
    return "\n".join(lines) + "\n"


def deck(env, options, times, stimulus_path, library):
    line = Path(options.line)
    if not line.is_absolute():
        line = bench.ROOT / line
    if not line.exists():
        raise bench.BenchError(f"{line} is missing")
    vdd = env["vdd"]
    values = {"frequency_mhz": f"{options.frequency * 1e-6:g}", "header": env["header"], "netlist": env["netlist"],
              "kitcells": bench.kit_cells(env), "dline": line, "hundel": bench.ROOT / "spice/hundel.spice",
              "temp": env["temp"], "stimulus": stimulus_path, "power_up": f"{SUPPLY_RAMP:.3e}", "vdd": f"{vdd:.4g}",
              "vmid": f"{vdd / 2:.4g}", "in_low": f"{0.4 * vdd:.4g}", "in_high": f"{0.6 * vdd:.4g}",
              "library": library, "max_step": f"{times['period'] / options.steps:.6e}", "stop": f"{times['stop']:.6e}",
              "period": f"{times['period']:.6e}", "edge": f"{EDGE:.3e}",
              "high_time": f"{times['period'] / 2 - EDGE:.6e}", "quarter": f"{times['period'] / 4:.6e}",
              "early_delay": f"{times['first_edge'] - EDGE / 2:.6e}",
              "late_delay": f"{times['first_edge'] - EDGE / 2 + 1e-12 * options.step_ps:.6e}",
              "after_chain": after_chain(STOP_AFTER_STEP), "last_after": STOP_AFTER_STEP - 1}
    return model.fill((bench.ROOT / "tb/loop.cir").read_text(), values)


def after_chain(count):
    """Flops on the early reference that carry the step to the end of the run."""
    lines = []
    for k in range(count):
        source = "d_step" if k == 0 else f"d_after{k - 1}"
        lines.append(f"aafter{k} {source} d_early null null d_after{k} d_afterb{k} counter_flop")
    return "\n".join(lines)


def column(table, name):
    for key in (f"v({name})", f"i({name})", name, f"{name}#branch"):
        if key in table:
            return table[key]
    raise ValueError(f"loop.txt has no column for {name}")


# blocks and model

def blocks(env, options, folder):
    """Model parameters, the bands whose line was measured, each deck's CPU seconds, and 1 for a committed file.

    At a corner with a committed parameter file the bench takes the model bench's fit from it,
    because the model and modelline benches measure the same blocks at the same corner and
    their rows model_params_case and model_line_case hold the file to them. Elsewhere the block benches measure the line
    only in the bands the search can keep at the bench's frequency, and in every band when the
    reference lies in none of their windows.
    """
    params = folder / "model_params.txt"
    costs = {}
    from_case = 0
    if options.params:
        values = model.read_parameters(options.params)
        measured = model.BANDS
        source = f"the file {options.params}"
    elif model.case_path(env["corner"]) is not None:
        values, first = model.read_case(env["corner"])
        measured = model.BANDS
        from_case = 1
        fit = re.sub(r"^# generated by tb/model.py from |; do not edit$", "", first)
        source = (f"the committed file {model.case_path(env['corner']).relative_to(bench.ROOT)}, "
                  f"which holds the fit of {fit}")
    else:
        measured = LINE_BANDS
        values = model.measure_blocks(env, costs, line_bands=measured)
        if fitted_band(values, options.frequency, measured) is None:
            measured = model.BANDS
            values = model.measure_blocks(env, costs, line_bands=measured)
        source = (f"the loop bench's block benches at corner {env['corner']} ({env['vdd']:g} V, {env['temp']:g} C, "
                  f"schematic), with the line measured in bands {', '.join(format(b, '02b') for b in measured)}")
        if measured != model.BANDS:
            source += " and copied from the slowest of them into the others, which no loop run uses"
    params.write_text(model.parameter_text(values, source))
    return values, params, measured, costs, from_case


def fitted_band(values, frequency, bands):
    """The band the search keeps by the fitted line and vwin's acquire trips, among the measured bands."""
    grid, delays = model.table_from_parameters(values)
    ranges, _, _ = model.lock_range(grid, {band: delays[band] for band in bands},
                                    values["vlo_acq_v"], values["vhi_acq_v"])
    return model.chosen_band(frequency * 1e-6, ranges)


def model_lock(params, folder, frequency_mhz, band, vctrl, cycles=MODEL_SETTLE):
    """VCTRL at which the model settles, started armed from the transistor loop's VCTRL.

    The model's lock point differs a little from the transistors', and a step from anywhere
    else carries the model's own settling into its response.
    """
    runner = model.Model(folder, params)
    if not runner.binary.exists():
        runner.build()
    record = runner.run(freq_mhz=f"{frequency_mhz:.6f}", band=band, vctrl_init=f"{vctrl:.6f}", armed=True,
                        cycles=cycles)
    _, periods = model.run_errors(record)
    if np.any(periods[-8:] != 1):
        raise bench.BenchError("the model does not hold one period from the loop's VCTRL")
    return float(record["cycles"][-1, 2])


def main():
    options = arguments()
    if options.steps < MIN_STEPS:
        raise ValueError(f"jitter figures need {MIN_STEPS} or more time steps a cycle")
    env = setting(options)
    folder = env["dir"]
    vdd = env["vdd"]
    mid = vdd / 2

    library = build_logic(folder / "cosim")
    logic = logic_parameters()

    costs, from_case = {}, 0
    if options.behavioural and not options.params:
        values, params, window, line_bands = None, None, BEHAVIOURAL_WINDOW, ()
    else:
        values, params, line_bands, costs, from_case = blocks(env, options, folder)
        window = (values["vlo_trip_v"], values["vhi_trip_v"])
    bench.emit("params_from_case", from_case)

    # band the search should keep, from the fitted line and vwin's trips
    expected, ranges = None, None
    if values is not None:
        grid, delays = model.table_from_parameters(values)
        ranges, _, _ = model.lock_range(grid, delays, values["vlo_acq_v"], values["vhi_acq_v"])
        expected = fitted_band(values, options.frequency, line_bands)
    forced = options.band
    if forced is None and env["corner"] in FORCED_CORNERS and not options.search:
        if expected is None:
            raise bench.BenchError(f"no fitted band to force at {env['corner']}")
        forced = format(expected, "02b")
    if forced is None and ranges is not None:
        bands_tried = search_bound(options.frequency * 1e-6, ranges)
    else:
        bands_tried = 0

    times = schedule(options.frequency, logic, bands_tried)
    period = times["period"]
    stimulus_path = folder / "loop_stimulus.spice"
    stimulus_path.write_text(stimulus(times, vdd, forced, logic["ADDR_CONTROL"]))
    bench.run_ngspice(deck(env, options, times, stimulus_path, library), folder, "loop")

    table = measure.read_table(folder / "loop.txt")
    time = table["time"]

    def edges(name, direction="rise"):
        return measure.crossings(time, column(table, name), mid, direction)

    # the logic's last release before LOCK, and the step that LOCK set off
    lock_rises = edges("lock")
    if lock_rises.size == 0:
        bench.emit("locked", 0)
        bench.emit("logic_lock", 0)
        raise bench.BenchError("the logic never raised LOCK")
    releases = edges("pre", "fall")
    releases = releases[releases < lock_rises[-1]]
    if releases.size == 0:
        raise bench.BenchError("the logic never released PRE before LOCK")
    release = float(releases[-1])
    step_rises = edges("step")
    if step_rises.size != 1 or edges("done").size != 1:
        raise bench.BenchError("the run ended before the step response was in")

    ph0 = edges("ph0")
    fb = edges("x1.fb")
    error = figures.phase_error(ph0, fb, release, period)
    periods = figures.line_periods(ph0, fb, release, period)[:error.size]
    launched, _ = figures.launched_edges(ph0, fb, release, period)

    # the first late reference edge, checked against the step it should carry
    clock = edges("ckin")
    late = int(np.searchsorted(clock, step_rises[0]))
    if late >= clock.size:
        raise bench.BenchError("no reference edge after the step")
    shift = clock[late] - clock[late - 1] - period
    if abs(shift - 1e-12 * options.step_ps) > 0.2e-12 * options.step_ps:
        raise bench.BenchError(f"reference moved {shift * 1e12:.2f} ps at the step, not {options.step_ps:g} ps")
    first_late = int(np.searchsorted(launched, clock[late]))

    # held cycles: the 64 in front of the step
    held = HELD_CYCLES
    settle = first_late - 1 - held
    if settle < 0:
        raise bench.BenchError("fewer held cycles than needed between release and the step")
    held_error = figures.held_window(error, settle, held)
    held_periods = figures.held_window(periods, settle, held)
    held_edges = figures.held_window(launched, settle, held)
    start, stop = held_edges[0], held_edges[-1] + period

    # window flags, control, and the logic's LOCK and BAND at every held cycle
    vlo = figures.levels_at(time, column(table, "vlo"), held_edges, mid)
    vhi = figures.levels_at(time, column(table, "vhi"), held_edges, mid)
    lock = figures.levels_at(time, column(table, "lock"), held_edges, mid)
    band_bits = [figures.levels_at(time, column(table, name), held_edges, mid) for name in ("b1", "b0")]
    band_codes = 2 * band_bits[0] + band_bits[1]
    vctrl = column(table, "x1.vctrl")
    inside = (time >= start) & (time <= stop)
    loop_locked = figures.lock_decision(held_error, held_periods, vlo, vhi, vctrl[inside], period, window)
    logic_lock = int(np.all(lock == 1))
    one_band = bool(np.all(band_codes == band_codes[0]))
    locked = int(loop_locked and logic_lock and one_band)

    # taps at lock
    taps = [held_edges]
    for name in [f"ph{k}" for k in range(1, TAPS)] + ["x1.fb"]:
        _, tap = figures.launched_edges(ph0, edges(name), release, period)
        taps.append(figures.held_window(tap, settle, held))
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

    vctrl_held = figures.time_average(time, vctrl, start, stop)
    measured = figures.step_window(error, first_late, STEP_RESPONSE)

    # cycle table for the lock plot
    cycle_vctrl = np.interp(launched[:error.size], time, vctrl)
    rows = np.column_stack([np.arange(error.size), launched[:error.size] * 1e12, error * 1e12, cycle_vctrl])
    np.savetxt(folder / "loop_cycles.txt", rows, fmt=["%d", "%.3f", "%.3f", "%.5f"],
               header=(f"cycle time_ps error_ps vctrl_v  period_ps={period * 1e12:.3f} settle={settle} "
                       f"held={held} window_low={window[0]:g} window_high={window[1]:g} step={first_late}"),
               comments="")

    bench.emit("locked", locked)
    bench.emit("loop_locked", loop_locked)
    bench.emit("logic_lock", logic_lock)
    bench.emit("logic_band", int(band_codes[0]))
    bench.emit("band_forced", int(forced is not None))
    if expected is not None:
        bench.emit("expected_band", expected)
    bench.emit("logic_lock_cycles", np.searchsorted(launched, lock_rises[-1]))
    bench.emit("settle_cycles", settle)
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
    bench.emit("vctrl_v", vctrl_held)
    bench.emit("window_low_v", window[0])
    bench.emit("window_high_v", window[1])
    bench.emit("cycles_to_lock", figures.settle_cycle(error[:settle + held], period, final=np.mean(held_error)))
    bench.emit("start_delay_ps", (error[0] + period) * 1e12)
    bench.emit("step_ps", options.step_ps)

    # phase step against the model, from the model's own lock in the logic's band
    if params is not None:
        frequency_mhz, band = options.frequency * 1e-6, int(band_codes[0])
        if band not in line_bands:
            raise bench.BenchError(f"the logic kept band {band:02b}, whose line the block benches did not measure")
        model_vctrl = model_lock(params, folder / "model", frequency_mhz, band, vctrl_held)
        bench.emit("model_vctrl_v", model_vctrl)
        predicted = model.step_response(params, folder / "model", frequency_mhz, band, model_vctrl, options.step_ps)
        np.savetxt(folder / "loop_step.txt",
                   np.column_stack([np.arange(measured.size), measured * 1e12, predicted * 1e12]),
                   fmt=["%d", "%.3f", "%.3f"], header="cycle transistor_ps model_ps", comments="")
        bench.emit("agree_err_pct", figures.agreement_pct(measured, predicted, 1e-12 * options.step_ps))

        # the model's own check that the step is small enough to stay linear
        half = model.step_response(params, folder / "model", frequency_mhz, band, model_vctrl, options.step_ps / 2)
        bench.emit("model_nonlinearity_pct", figures.agreement_pct(predicted, 2 * half, 1e-12 * options.step_ps))
    for name, seconds in costs.items():
        bench.emit(f"{name}_cpu_s", seconds)
    bench.emit("cpu_s", cpu_seconds())


if __name__ == "__main__":
    bench.main_guard(main)
