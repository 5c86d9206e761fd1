import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from bench import BenchError  # noqa: E402
from supply import (FREQUENCY, RIPPLE_FREQUENCY, RIPPLE_PERIODS, RIPPLE_PP, drift, edge_errors,  # noqa: E402
                    kept_edges, peak_to_peak, period_peak_to_peak, reference_edges, ripple_supply, ripple_times)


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
