import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from supply import RIPPLE_FREQUENCY, RIPPLE_PP, edge_errors, peak_to_peak, ripple_supply  # noqa: E402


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
