import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from flags import LONG_BOUNDS, SHORT_BOUNDS, least_margin, threshold  # noqa: E402


def test_long_threshold_known_answer():
    delays = np.arange(1.09, 1.171, 0.01)
    flags = (delays > 1.128).astype(int)
    assert threshold(delays, flags, set_above=True) == pytest.approx(1.125)


def test_short_threshold_known_answer_in_falling_order():
    delays = np.arange(0.92, 0.825, -0.01)
    flags = (delays < 0.871).astype(int)
    assert threshold(delays, flags, set_above=False) == pytest.approx(0.875)


def test_flag_set_on_the_wrong_side_fails():
    delays = np.arange(1.09, 1.171, 0.01)
    with pytest.raises(ValueError):
        threshold(delays, (delays < 1.128).astype(int), set_above=True)


def test_flag_that_changes_twice_fails():
    delays = np.arange(1.09, 1.171, 0.01)
    flags = np.array([0, 0, 1, 0, 1, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        threshold(delays, flags, set_above=True)


def test_flag_that_never_changes_fails():
    with pytest.raises(ValueError):
        threshold([1.1, 1.12, 1.14], [0, 0, 0], set_above=True)
    with pytest.raises(ValueError):
        threshold([1.1], [0], set_above=True)


def test_least_margin_in_either_order():
    found = {300: 1.138, 600: 1.095}
    assert least_margin(found, LONG_BOUNDS) == (600, 1.095)
    assert least_margin(dict(reversed(list(found.items()))), LONG_BOUNDS) == (600, 1.095)
    assert least_margin({300: 0.905, 600: 0.87}, SHORT_BOUNDS) == (300, 0.905)
    with pytest.raises(ValueError):
        least_margin({}, LONG_BOUNDS)
