"""Loop bench arithmetic on synthetic edges and waveforms with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import loop_figures as figures  # noqa: E402
import plot_lock  # noqa: E402

T = 1.6667e-9
RELEASE = 10.5 * T


def reference_edges(count=140):
    return np.arange(count) * T


def launched(reference, delays):
    return reference + delays


def growing_delay(reference, start, end, cycles=40):
    """Delay that starts at start before release and settles at end."""
    n = np.arange(reference.size) - 11
    ramp = np.clip(n / cycles, 0, 1)
    return start + (end - start) * ramp


# pairing and phase error

def test_error_is_fb_against_next_reference():
    reference = reference_edges()
    feedback = launched(reference, np.full(reference.size, 0.95 * T))
    error = figures.phase_error(reference, feedback, RELEASE, T)
    assert error == pytest.approx(np.full(error.size, -0.05 * T), abs=1e-15)
    assert error.size == reference.size - 12


def test_long_line_gives_positive_error():
    reference = reference_edges()
    feedback = launched(reference, growing_delay(reference, 0.5 * T, 1.03 * T))
    error = figures.phase_error(reference, feedback, RELEASE, T)
    assert error[0] == pytest.approx(-0.5 * T, rel=1e-9)
    assert error[-1] == pytest.approx(0.03 * T, rel=1e-9)


def test_swapped_reference_and_feedback_is_not_the_same_error():
    reference = reference_edges()
    feedback = launched(reference, np.full(reference.size, 0.9 * T))
    right = figures.phase_error(reference, feedback, RELEASE, T)
    swapped = figures.phase_error(feedback, reference, RELEASE, T)
    assert right[-1] == pytest.approx(-0.1 * T, rel=1e-9)
    assert swapped[-1] == pytest.approx(-0.9 * T, rel=1e-9)


def test_two_period_line_is_counted_not_nearest():
    reference = reference_edges()
    feedback = launched(reference, growing_delay(reference, 0.5 * T, 2.002 * T))
    error = figures.phase_error(reference, feedback, RELEASE, T)
    periods = figures.line_periods(reference, feedback, RELEASE, T)
    assert error[-1] == pytest.approx(1.002 * T, rel=1e-9)
    assert periods[-1] == 2
    assert periods[0] == 1 or periods[0] == 0


def test_launched_edges_start_at_first_reference_after_release():
    reference = reference_edges()
    tap = launched(reference, np.full(reference.size, 3 * T / 8))
    first, edges = figures.launched_edges(reference, tap, RELEASE, T)
    assert first[0] == pytest.approx(11 * T)
    assert edges[0] - first[0] == pytest.approx(3 * T / 8)


def test_line_over_one_period_at_release_is_refused():
    reference = reference_edges()
    feedback = launched(reference, np.full(reference.size, 0.5 * T))
    late = feedback[feedback > 12.6 * T]
    with pytest.raises(ValueError, match="one period"):
        figures.phase_error(reference, late, RELEASE, T)


@pytest.mark.parametrize("reference, feedback", [
    (np.array([]), reference_edges()),
    (reference_edges(), np.array([])),
    (reference_edges(), np.array([np.nan, 1e-9])),
    (reference_edges(), np.array([2e-9, 1e-9])),
    (reference_edges(5), reference_edges(5) + 0.5 * T),
])
def test_missing_or_garbled_edges_fail(reference, feedback):
    with pytest.raises(ValueError):
        figures.phase_error(reference, feedback, RELEASE, T)


def test_bad_period_fails():
    reference = reference_edges()
    with pytest.raises(ValueError):
        figures.phase_error(reference, reference + 0.5 * T, RELEASE, 0.0)
    with pytest.raises(ValueError):
        figures.phase_error(reference, reference + 0.5 * T, np.nan, T)


def test_held_window_needs_enough_cycles():
    values = np.arange(100.0)
    assert figures.held_window(values, 30, 64)[0] == 30
    assert figures.held_window(values, 30, 64).size == 64
    with pytest.raises(ValueError):
        figures.held_window(values, 60, 64)


# lock decision

def held(error, periods=1, vlo=0, vhi=0, vctrl=0.6):
    size = len(error)
    return dict(error=np.asarray(error), periods=np.full(size, periods), vlo=np.full(size, vlo),
                vhi=np.full(size, vhi), vctrl=np.full(size * 10, vctrl), period=T, window=(0.5, 0.7))


def spread(amount, mean=0.0):
    return mean + amount * T * (np.arange(64) % 2 - 0.5)


def test_settled_loop_is_locked():
    assert figures.lock_decision(**held(spread(0.008))) == 1


def test_spread_limit_is_one_percent():
    assert figures.lock_decision(**held(spread(0.0095))) == 1
    assert figures.lock_decision(**held(spread(0.012))) == 0


def test_mean_limit_is_an_eighth_of_the_period():
    assert figures.lock_decision(**held(spread(0.002, 0.1 * T))) == 1
    assert figures.lock_decision(**held(spread(0.002, -0.1 * T))) == 1
    assert figures.lock_decision(**held(spread(0.002, 0.15 * T))) == 0
    assert figures.lock_decision(**held(spread(0.002, -0.15 * T))) == 0


def test_window_flags_and_control_voltage():
    error = spread(0.002)
    assert figures.lock_decision(**held(error, vlo=1)) == 0
    assert figures.lock_decision(**held(error, vhi=1)) == 0
    assert figures.lock_decision(**held(error, vctrl=0.45)) == 0
    assert figures.lock_decision(**held(error, vctrl=0.75)) == 0
    one_flag = held(error)
    one_flag["vhi"][40] = 1
    assert figures.lock_decision(**one_flag) == 0


def test_two_period_line_is_not_locked():
    assert figures.lock_decision(**held(spread(0.002), periods=2)) == 0


def test_lock_decision_refuses_garbled_input():
    case = held(spread(0.002))
    case["vlo"] = case["vlo"][:-1]
    with pytest.raises(ValueError):
        figures.lock_decision(**case)
    case = held(spread(0.002))
    case["error"] = case["error"].copy()
    case["error"][3] = np.nan
    with pytest.raises(ValueError):
        figures.lock_decision(**case)
    case = held(spread(0.002))
    case["window"] = (0.7, 0.5)
    with pytest.raises(ValueError):
        figures.lock_decision(**case)
    with pytest.raises(ValueError):
        figures.lock_decision(**held([]))


def test_settle_cycle():
    error = -0.5 * T * 0.8 ** np.arange(100)
    assert figures.settle_cycle(error, T) == 18
    error[30] = 0.02 * T
    assert figures.settle_cycle(error, T) == 31
    error[-1] = -0.02 * T
    assert figures.settle_cycle(error, T) == -1
    assert figures.settle_cycle(np.zeros(5), T) == 0
    offset = -0.012 * T
    settling = offset - 0.5 * T * 0.8 ** np.arange(100)
    assert figures.settle_cycle(settling, T) == -1
    assert figures.settle_cycle(settling, T, final=offset) == 18
    assert figures.settle_cycle(settling, T, final=-offset) == -1
    with pytest.raises(ValueError):
        figures.settle_cycle([], T)


# taps

def test_tap_spacings_and_error():
    wanted = np.array([205, 210, 208, 207, 209, 212, 204, 211]) * 1e-12
    base = np.arange(64) * T
    taps = [base + np.sum(wanted[:k]) for k in range(9)]
    spacings = figures.tap_spacings(taps)
    assert spacings == pytest.approx(wanted, abs=1e-16)
    assert figures.tap_error(spacings, T) == pytest.approx(T / 8 - 204e-12, abs=1e-16)


@pytest.mark.parametrize("offsets, worst", [((3, -5), 5), ((-5, 3), 5), ((5, -3), 5), ((-3, 5), 5)])
def test_tap_error_picks_largest_magnitude_in_either_order(offsets, worst):
    spacings = T / 8 + np.array(offsets) * 1e-12
    assert figures.tap_error(spacings, T) == pytest.approx(worst * 1e-12, abs=1e-16)


def test_tap_spacings_refuse_uneven_taps():
    with pytest.raises(ValueError):
        figures.tap_spacings([np.arange(5.0), np.arange(4.0)])
    with pytest.raises(ValueError):
        figures.tap_spacings([np.arange(5.0)])
    with pytest.raises(ValueError):
        figures.tap_error([], T)


# slews

def ramps(rises, period=T, vdd=1.2, points=400):
    """Square wave with linear edges, rise time 0 to 100 % given for each cycle."""
    times, values = [0.0], [0.0]
    for n, rise in enumerate(rises):
        start = n * period + 0.1 * period
        times += [start, start + rise, start + period / 2, start + period / 2 + 50e-12]
        values += [0.0, vdd, vdd, 0.0]
    grid = np.linspace(0, len(rises) * period, points * len(rises))
    return grid, np.interp(grid, times, values)


def test_rise_time_is_twenty_to_eighty():
    time, value = ramps([300e-12] * 6)
    result = figures.rise_times(time, value, 0.24, 0.96, 0, time[-1])
    assert result == pytest.approx(np.full(6, 180e-12), rel=1e-3)


def test_rise_time_window_keeps_only_its_edges():
    time, value = ramps([200e-12, 200e-12, 400e-12, 400e-12])
    late = figures.rise_times(time, value, 0.24, 0.96, 2 * T, 4 * T)
    assert late == pytest.approx([240e-12, 240e-12], rel=1e-3)


def test_rise_time_refuses_garbled_input():
    time, value = ramps([300e-12] * 3)
    with pytest.raises(ValueError):
        figures.rise_times(time, value[:-1], 0.24, 0.96, 0, time[-1])
    bad = value.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        figures.rise_times(time, bad, 0.24, 0.96, 0, time[-1])
    with pytest.raises(ValueError):
        figures.rise_times(time, np.zeros(time.size), 0.24, 0.96, 0, time[-1])
    with pytest.raises(ValueError):
        figures.rise_times(time, value, 0.96, 0.24, 0, time[-1])


# power and averages

def test_power_is_time_weighted_and_positive_when_delivered():
    dense = np.linspace(0, 5e-9, 1001)
    sparse = np.concatenate(([5.001e-9], np.linspace(5.5e-9, 10e-9, 10)))
    time = np.concatenate((dense, sparse))
    current = np.where(time <= 5e-9, -2e-3, 0.0)
    voltage = np.full(time.size, 1.2)
    power = figures.mean_power(time, voltage, current, 0, 10e-9)
    assert power == pytest.approx(1.2e-3, rel=2e-3)


def test_power_window_and_inputs():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        figures.mean_power(time, np.ones(101), -np.ones(101), 0, 20e-9)
    with pytest.raises(ValueError):
        figures.mean_power(time, np.ones(100), -np.ones(101), 0, 5e-9)
    with pytest.raises(ValueError):
        figures.mean_power(time, np.full(101, np.nan), -np.ones(101), 0, 5e-9)


def test_time_average_of_ramp():
    time = np.array([0, 1e-9, 4e-9])
    value = np.array([0.0, 1.0, 4.0])
    assert figures.time_average(time, value, 0, 4e-9) == pytest.approx(2.0)
    assert figures.time_average(time, value, 1e-9, 2e-9) == pytest.approx(1.5)


def test_levels_at():
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    value = np.array([0, 0, 1.2, 1.2])
    assert list(figures.levels_at(time, value, [0.5e-9, 1.4e-9, 1.6e-9, 3e-9], 0.6)) == [0, 0, 1, 1]
    with pytest.raises(ValueError):
        figures.levels_at(time, value, [4e-9], 0.6)


# phase step

def test_step_window_starts_at_the_cycle_that_sees_the_step():
    step = 25e-12
    error = np.full(60, -20e-12)
    error[29] -= step
    error[30:] += -step * 0.5 ** np.arange(1, 31)
    window = figures.step_window(error, 30, 32 - 3)
    assert window[0] == pytest.approx(-step)
    assert window[1] == pytest.approx(-step / 2)
    assert window.size == 30
    with pytest.raises(ValueError):
        figures.step_window(error, 30, 40)
    with pytest.raises(ValueError):
        figures.step_window(error, 5, 10)


def test_agreement_is_largest_gap_over_step():
    measured = np.array([-25e-12, -12e-12, -6e-12])
    predicted = np.array([-25e-12, -14e-12, -5e-12])
    assert figures.agreement_pct(measured, predicted, 25e-12) == pytest.approx(8.0)
    assert figures.agreement_pct(predicted, measured, -25e-12) == pytest.approx(8.0)
    assert figures.agreement_pct(measured, predicted[::-1], 25e-12) == pytest.approx(80.0)
    with pytest.raises(ValueError):
        figures.agreement_pct(measured, predicted[:2], 25e-12)
    with pytest.raises(ValueError):
        figures.agreement_pct(measured, [np.nan, 0, 0], 25e-12)
    with pytest.raises(ValueError):
        figures.agreement_pct(measured, predicted, 0)


# scripts

def test_loop_bench_fails_outside_signoff():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "tb/loop.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not run under signoff" in result.stderr


def test_plot_reads_cycle_table(tmp_path):
    table = tmp_path / "loop_cycles.txt"
    table.write_text("cycle time_ps error_ps vctrl_v  period_ps=1666.700 settle=2 held=2\n"
                     "0 100.0 -500.0 1.1\n1 1766.7 -20.0 0.8\n2 3433.4 0.5 0.79\n3 5100.1 0.2 0.79\n")
    cycles, settings = plot_lock.read_cycles(table)
    assert cycles["error_ps"][2] == 0.5
    assert settings["held"] == "2"
    table.write_text("cycle time_ps error_ps vctrl_v\n0 100.0 nan 1.1\n")
    with pytest.raises(ValueError):
        plot_lock.read_cycles(table)
    table.write_text("cycle error_ps\n0 1.0\n")
    with pytest.raises(ValueError):
        plot_lock.read_cycles(table)


def test_logic_parameters_read_from_the_rtl(tmp_path):
    import loop
    values = loop.logic_parameters()
    assert values["PRE_CYCLES"] > 0 and values["BAND_CYCLES"] > 0
    garbled = tmp_path / "ctrl.sv"
    garbled.write_text("module m #(parameter int BAND_CYCLES = 16);\nendmodule\n")
    with pytest.raises(RuntimeError):
        loop.logic_parameters(garbled)


def test_forced_band_is_one_control_write():
    import loop
    times = loop.schedule(600e6, {"PRE_CYCLES": 8, "BAND_CYCLES": 16, "LOCK_CYCLES": 8}, 0)
    levels = {}
    for line in loop.stimulus(times, 1.2, "01", 0).splitlines():
        words = line.split()
        if words[0].startswith("vwd"):
            levels[int(words[0][3:])] = float(words[3])
    assert [bit for bit, level in sorted(levels.items()) if level > 0.6] == [0, 1, 2, 7]
    searched = loop.stimulus(times, 1.2, None, 0)
    assert "vwrite write 0 0\n" in searched
    assert all(float(line.split()[3]) == 0 for line in searched.splitlines() if line.startswith("vwd"))
    later = loop.schedule(600e6, {"PRE_CYCLES": 8, "BAND_CYCLES": 16, "LOCK_CYCLES": 8}, 1)
    assert later["stop"] - times["stop"] == pytest.approx(24 * 4 / 600e6)


def test_control_write_goes_to_the_logic_address():
    import loop
    assert loop.logic_parameters()["ADDR_CONTROL"] == 0
    times = loop.schedule(600e6, {"PRE_CYCLES": 8, "BAND_CYCLES": 16, "LOCK_CYCLES": 8}, 0)
    for address, expected in ((0, (0, 0)), (1, (0, 1)), (2, (1, 0))):
        levels = {line.split()[0]: float(line.split()[3]) for line in loop.stimulus(times, 1.2, "01", address).splitlines()
                  if line.startswith("vaddr")}
        assert (levels["vaddr1"] > 0.6, levels["vaddr0"] > 0.6) == tuple(bool(bit) for bit in expected)


def test_logic_without_the_control_address_fails(tmp_path):
    import loop
    garbled = tmp_path / "ctrl.sv"
    garbled.write_text("module m #(parameter int PRE_CYCLES = 8, parameter int BAND_CYCLES = 16,\n"
                       "  parameter int LOCK_CYCLES = 8);\nendmodule\n")
    with pytest.raises(RuntimeError):
        loop.logic_parameters(garbled)


def test_search_bound_takes_in_the_next_band_near_the_slow_end():
    import loop
    ranges = {0: (465.0, 1036.0), 1: (280.0, 674.0), 2: (196.0, 483.0), 3: (149.0, 370.0)}
    assert loop.search_bound(600, ranges) == 0
    assert loop.search_bound(450, ranges) == 1
    assert loop.search_bound(300, ranges) == 2
    assert loop.search_bound(160, ranges) == 3
    assert loop.search_bound(100, ranges) == 3


def fitted_values(slow_ns, fast_ns):
    """Two-point line tables with band b's delay (b + 1) times band 00's, keep window 0.5 to 0.7 V, acquire window 0.51 to 0.69 V."""
    values = {"line_points": 2, "line_vctrl_v_00": 0.5, "line_vctrl_v_01": 0.7, "vlo_trip_v": 0.5, "vhi_trip_v": 0.7,
              "vlo_acq_v": 0.51, "vhi_acq_v": 0.69}
    for band in range(4):
        values[f"line_delay_ps_b{band}_00"] = 1e3 * slow_ns * (band + 1)
        values[f"line_delay_ps_b{band}_01"] = 1e3 * fast_ns * (band + 1)
    return values


def test_fitted_band_among_the_measured_bands():
    import loop
    values = fitted_values(slow_ns=2.0, fast_ns=1.2)
    assert loop.fitted_band(values, 600e6, (0, 1)) == 0
    assert loop.fitted_band(values, 400e6, (0, 1)) == 1
    # 200 MHz lies in the windows of bands 10 and 11 only
    assert loop.fitted_band(values, 200e6, (0, 1)) is None
    assert loop.fitted_band(values, 200e6, (0, 1, 2, 3)) == 2


def test_deck_steps_at_a_hundredth_of_the_period_with_trtol_kept(tmp_path):
    import argparse
    import loop
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = {"header": tmp_path / "header.spice", "netlist": netlist, "dir": tmp_path, "vdd": 1.2, "temp": 27.0}
    options = argparse.Namespace(line="spice/dline.spice", frequency=600e6, steps=loop.MIN_STEPS, step_ps=25.0)
    times = loop.schedule(600e6, {"PRE_CYCLES": 8, "BAND_CYCLES": 16, "LOCK_CYCLES": 8}, 0)
    text = loop.deck(env, options, times, tmp_path / "stimulus.spice", tmp_path / "logic.so")
    tran = next(line.split() for line in text.splitlines() if line.startswith("tran "))
    assert float(tran[1]) == pytest.approx(times["period"] / 100, rel=1e-6)
    assert float(tran[4]) == float(tran[1])
    lines = text.splitlines()
    assert lines.index("set xtrtol=7") < lines.index(" ".join(tran))
    assert loop.MIN_STEPS == 100


def test_run_ends_two_reference_edges_after_the_step_response():
    import loop
    lines = loop.after_chain(loop.STOP_AFTER_STEP).splitlines()
    assert len(lines) == loop.STOP_AFTER_STEP == 36
    assert lines[0].split()[1:3] == ["d_step", "d_early"]
    for before, line in zip(lines, lines[1:]):
        assert line.split()[1] == before.split()[5] and line.split()[2] == "d_early"
    # the response reads e[k - 1] to e[k + 32], so PH0 up to the edge that reference edge k + 33 launches
    assert loop.STOP_AFTER_STEP - 1 - (loop.STEP_RESPONSE + 1) == 2
