import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from bench import BenchError  # noqa: E402
from supply import (DRIFT_BOUND, EDGE, acq_points, flop_figures, FREQUENCY, LOCK_ERROR_BOUND, RIPPLE_FREQUENCY, RIPPLE_PERIODS,  # noqa: E402
                    RIPPLE_PP, VCTRL_RIPPLE_FLOOR, acquire_levels, ck4_grid, closed_loop_faults, drift, edge_errors,
                    follow_delays, kept_edges, missing_pulses, peak_to_peak, period_means, period_peak_to_peak,
                    reference_edges, ripple_supply, ripple_times, tone_amplitude, window_pattern)


def test_edge_errors_known():
    reference = np.arange(10) * 1.6e-9
    modulation = 6e-12 * np.sin(2 * np.pi * np.arange(10) / 5)
    errors = edge_errors(reference, reference + 0.7e-9 + modulation)
    assert peak_to_peak(errors) == pytest.approx(np.ptp(modulation))
    assert np.mean(errors) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_to_peak_either_order(order):
    assert peak_to_peak(np.array([3.0, -2.0, 1.0])[::order]) == pytest.approx(5.0)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        edge_errors(np.arange(3.0), np.arange(4.0))
    with pytest.raises(ValueError):
        peak_to_peak(np.array([1.0]))
    with pytest.raises(ValueError):
        edge_errors(np.array([0.0, 1.0]), np.array([0.5, np.nan]))


def test_ripple_amplitude_and_frequency():
    points = np.array(ripple_supply(1.2, 10e-9, 10e-9 + 2 / RIPPLE_FREQUENCY))
    under = points[points[:, 0] > 10e-9]
    assert np.ptp(under[:, 1]) == pytest.approx(RIPPLE_PP, rel=0.02)
    # two periods hold four zero crossings of the ripple
    signs = np.sign(under[:, 1] - 1.2)
    assert np.count_nonzero(np.diff(signs[signs != 0]) != 0) in (3, 4)


def test_ripple_starts_at_vdd():
    points = np.array(ripple_supply(1.2, 2e-9, 2e-9 + 1 / RIPPLE_FREQUENCY))
    assert points[0, 0] == 0 and points[0, 1] == pytest.approx(1.2)
    assert np.ptp(points[:, 1]) == pytest.approx(RIPPLE_PP, rel=0.02)


def test_drift_sign_and_size():
    ripple = 5e-12 * np.sin(2 * np.pi * np.arange(36) / 12)
    assert drift(ripple, 12) == pytest.approx(0, abs=1e-18)
    settling = ripple + np.linspace(3e-12, 0, 36)
    # a tail falling by 3 ps over three periods reads the difference of its first and last thirds
    assert drift(settling, 12) == pytest.approx(-2e-12 * 36 / 35, rel=1e-6)
    assert drift(settling[::-1], 12) > 0
    with pytest.raises(ValueError):
        drift(ripple[:20], 12)


def test_kept_edges_leave_two_periods_at_the_end():
    period = 1 / 600e6
    reference = 1e-9 + period * np.arange(60)
    first, stop = 5e-9, 5e-9 + 1 / RIPPLE_FREQUENCY + 3 * period
    kept = kept_edges(reference, first, stop, 1)
    assert kept[0] > first and kept[-1] < stop - 2 * period
    assert kept.size >= 12
    with pytest.raises(BenchError):
        kept_edges(reference, first, first + 10e-9, 1)


def test_period_peak_to_peak_leaves_the_drift_out():
    ripple = 5e-12 * np.sin(2 * np.pi * (np.arange(36) + 0.5) / 12)
    settling = ripple + np.repeat([2e-12, 0.5e-12, 0.0], 12)
    assert period_peak_to_peak(settling, 12) == pytest.approx(np.ptp(ripple), rel=1e-9)
    assert peak_to_peak(settling) > np.ptp(ripple) + 1.5e-12
    # the worst period counts, wherever it lies
    burst = ripple.copy()
    burst[30] += 4e-12
    assert period_peak_to_peak(burst, 12) == pytest.approx(np.ptp(burst[24:]), rel=1e-9)
    assert period_peak_to_peak(burst[::-1], 12) == pytest.approx(np.ptp(burst[24:]), rel=1e-9)
    with pytest.raises(ValueError):
        period_peak_to_peak(ripple[:8], 12)


def test_ripple_times_in_order_with_room_for_every_period():
    open_first, release, first, stop = ripple_times()
    assert open_first < release < first < stop
    assert stop == pytest.approx(119.33e-9, abs=0.01e-9)
    period = 1 / FREQUENCY
    reference = reference_edges(0.0, int(stop / period) + 1)
    kept = kept_edges(reference, first, stop, RIPPLE_PERIODS)
    assert kept.size >= RIPPLE_PERIODS * round(FREQUENCY / RIPPLE_FREQUENCY)


# ACQ pattern

def test_window_pattern_from_the_logic(tmp_path):
    assert window_pattern() == (8, 2)
    garbled = tmp_path / "ctrl.sv"
    garbled.write_text("localparam int FRAME_CYCLES = 8;\n")
    with pytest.raises(BenchError):
        window_pattern(garbled)
    garbled.write_text("localparam int FRAME_CYCLES = 4;\nlocalparam int ACQUIRE_CYCLES = 4;\n")
    with pytest.raises(BenchError):
        window_pattern(garbled)


def test_acquire_levels_two_of_eight():
    levels = acquire_levels(20, 3, 8, 2)
    assert list(np.nonzero(levels)[0]) == [3, 4, 11, 12, 19]
    # a first edge past the start wraps back into the frame before it
    assert list(np.nonzero(acquire_levels(8, 9, 8, 2))[0]) == [1, 2]
    with pytest.raises(ValueError):
        acquire_levels(8, 0, 8, 8)


def test_acq_points_follow_the_edges_by_the_flop_delay():
    edges = 10e-9 + 4 / FREQUENCY * np.arange(12)
    levels = acquire_levels(edges.size, 2, 8, 2)
    points = np.array(acq_points(edges, levels, 1.2, (180e-12, 150e-12), 60e-12))
    middles = points[1:][np.diff(points[:, 1]) != 0, 0] - 30e-12
    assert middles == pytest.approx([edges[2] + 180e-12, edges[4] + 150e-12, edges[10] + 180e-12])
    assert points[0, 1] == 0 and np.all(np.diff(points[:, 0]) >= 0)
    # high from the first edge rises there, out of reset
    first = np.array(acq_points(edges, acquire_levels(edges.size, 0, 8, 2), 1.2, (180e-12, 150e-12), 60e-12))
    assert first[1, 0] == pytest.approx(edges[0] + 150e-12)
    with pytest.raises(ValueError):
        acq_points(edges[::-1], levels, 1.2, (180e-12, 150e-12), 60e-12)
    with pytest.raises(ValueError):
        acq_points(edges, levels[:-1], 1.2, (180e-12, 150e-12), 60e-12)
    with pytest.raises(ValueError):
        acq_points(edges, levels, 1.2, (-1e-12, 150e-12), 60e-12)


def toggle_waves(rise_delay, fall_delay, ramp, period=4 / FREQUENCY, cycles=5, late=0.0):
    """A clock with 50 ps edges and a flop output toggling on each of its rising edges, the third
    one late by late."""
    time = np.arange(0, 1e-9 + cycles * period, 1e-12)
    clock_edges = 1e-9 + period * np.arange(cycles)
    clock = np.zeros_like(time)
    for edge in clock_edges:
        clock += 1.2 * (np.clip((time - edge) / 50e-12, 0, 1) - np.clip((time - edge - period / 2) / 50e-12, 0, 1))
    output = np.zeros_like(time)
    level = 0.0
    for index, edge in enumerate(clock_edges):
        middle = edge + 25e-12 + (fall_delay if level else rise_delay) + (late if index == 2 else 0.0)
        target = 1.2 - level
        output = np.where(time >= middle - ramp / 2,
                          level + (target - level) * np.clip((time - middle + ramp / 2) / ramp, 0, 1), output)
        level = target
    return time, clock, output


@pytest.mark.parametrize("rise, fall", [(190e-12, 160e-12), (160e-12, 190e-12)])
def test_flop_figures_known_answer(rise, fall):
    time, clock, output = toggle_waves(rise, fall, 80e-12)
    delays, ramp = flop_figures(time, clock, output, 1.2)
    assert delays == pytest.approx([rise, fall], abs=1e-12)
    assert ramp == pytest.approx(80e-12, rel=0.02)


def test_flop_figures_garbled_inputs_fail():
    time, clock, output = toggle_waves(190e-12, 160e-12, 80e-12)
    with pytest.raises(ValueError):
        flop_figures(time, clock, np.zeros_like(time), 1.2)
    with pytest.raises(ValueError):
        flop_figures(time, np.zeros_like(time), output, 1.2)
    # one output edge 20 ps later than the others is not one delay
    with pytest.raises(ValueError):
        flop_figures(*toggle_waves(190e-12, 160e-12, 80e-12, late=20e-12), 1.2)


def test_ck4_grid_from_measured_edges():
    period = 4 / FREQUENCY
    measured = 0.5e-9 + 10e-9 + period * np.arange(3) + np.array([0, 2e-12, -1e-12])
    grid = ck4_grid(np.concatenate(([0.5e-9], measured)), 2e-9, 60e-9)
    assert grid[0] == pytest.approx(measured[0])
    assert np.diff(grid) == pytest.approx(np.full(grid.size - 1, period))
    assert grid[-1] <= 60e-9 < grid[-1] + period
    with pytest.raises(ValueError):
        ck4_grid(measured + np.array([0, 0, 1e-9]), 2e-9, 60e-9)
    with pytest.raises(ValueError):
        ck4_grid(measured[[0, 2]], 2e-9, 60e-9)
    with pytest.raises(ValueError):
        ck4_grid(np.array([]), 2e-9, 60e-9)
    with pytest.raises(ValueError):
        ck4_grid(measured, 2e-9, 5e-9)


def test_follow_delays_known_and_missing_edges():
    clock = 10e-9 + 4 / FREQUENCY * np.arange(20)
    levels = acquire_levels(clock.size, 3, 8, 2)
    rises = clock[[3, 11, 19]] + 150e-12
    falls = clock[[5, 13]] + 170e-12
    delays = follow_delays(clock, levels, rises, falls)
    assert np.sort(delays) == pytest.approx([150e-12] * 3 + [170e-12] * 2)
    # ACQ already high at the first edge rises there, out of the flop's reset
    assert follow_delays(clock, acquire_levels(clock.size, 0, 8, 2), clock[[0, 8, 16]] + 1e-10,
                         clock[[2, 10, 18]] + 1e-10).size == 6
    with pytest.raises(ValueError):
        follow_delays(clock, levels, rises[:2], falls)
    with pytest.raises(ValueError):
        follow_delays(clock, levels, np.append(rises, clock[7] + 1e-10), falls)
    with pytest.raises(ValueError):
        follow_delays(clock, levels, rises - 200e-12, falls)
    with pytest.raises(ValueError):
        follow_delays(clock, levels, falls, rises)
    with pytest.raises(ValueError):
        follow_delays(clock, levels, rises + 2e-9, falls)


# closed-loop checks

def test_tone_amplitude_known_answer():
    time = np.linspace(0, 100e-9, 20001)
    wave = 0.55 + 1e-3 * np.sin(2 * np.pi * RIPPLE_FREQUENCY * time + 0.7) + 2e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    assert tone_amplitude(time, wave, RIPPLE_FREQUENCY, 20e-9, 3) == pytest.approx(1e-3, rel=0.01)
    assert tone_amplitude(time, 0.55 - (wave - 0.55), RIPPLE_FREQUENCY, 20e-9, 3) == pytest.approx(1e-3, rel=0.01)
    # a held VCTRL carries none of it
    assert tone_amplitude(time, np.full(time.size, 0.55), RIPPLE_FREQUENCY, 20e-9, 3) == pytest.approx(0, abs=1e-12)


def test_tone_amplitude_garbled_inputs_fail():
    time = np.linspace(0, 100e-9, 2001)
    wave = np.sin(2 * np.pi * RIPPLE_FREQUENCY * time)
    with pytest.raises(ValueError):
        tone_amplitude(time, wave, RIPPLE_FREQUENCY, 60e-9, 3)
    with pytest.raises(ValueError):
        tone_amplitude(time, wave[:-1], RIPPLE_FREQUENCY, 0, 3)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        tone_amplitude(time, wave, RIPPLE_FREQUENCY, 0, 3)


def test_period_means():
    values = np.repeat([1.0, 2.0, 4.0], 12)
    assert period_means(values, 12) == pytest.approx([1.0, 2.0, 4.0])
    with pytest.raises(ValueError):
        period_means(values[:5], 12)


def test_closed_loop_faults():
    assert closed_loop_faults(2 * VCTRL_RIPPLE_FLOOR, 2e-12, -1e-12, 0) == []
    # a loop that never closed: VCTRL stays on its source
    assert len(closed_loop_faults(0.0, 1e-12, 0.0, 0)) == 1
    assert len(closed_loop_faults(float("nan"), 1e-12, 0.0, 0)) == 1
    # VCTRL released with the detector idle
    assert len(closed_loop_faults(2 * VCTRL_RIPPLE_FLOOR, 1e-12, 0.0, 36)) == 1
    for sign in (1, -1):
        assert len(closed_loop_faults(2 * VCTRL_RIPPLE_FLOOR, sign * 2 * LOCK_ERROR_BOUND, 0.0, 0)) == 1
        assert len(closed_loop_faults(2 * VCTRL_RIPPLE_FLOOR, 0.0, sign * 2 * DRIFT_BOUND, 0)) == 1
    assert len(closed_loop_faults(0.0, 20e-12, 5e-12, 1)) == 4


def test_missing_pulses():
    period = 1 / FREQUENCY
    ph0 = 10e-9 + period * np.arange(12)
    up = ph0 + 30e-12
    dn = ph0 + period - 3e-12
    # DN of the cycle before lands just ahead of each PH0
    assert missing_pulses(ph0, up, np.concatenate(([ph0[0] - 3e-12], dn))) == 0
    assert missing_pulses(ph0, up, dn) == 1
    assert missing_pulses(ph0, [], []) == 12
    assert missing_pulses(ph0, np.concatenate((up, up[3:5] + 0.2e-9)), np.concatenate(([ph0[0]], dn))) == 2
    with pytest.raises(ValueError):
        missing_pulses([], up, dn)
