import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from spacing import band_points, schedule, sweep  # noqa: E402

WINDOW = (0.5, 0.7)


def test_sweep_covers_window():
    voltages = sweep(WINDOW)
    assert voltages[0] == pytest.approx(0.725)
    assert voltages[-1] == pytest.approx(0.475)
    assert np.all(np.diff(voltages) < 0)


def delay_table(steps, fast, slow):
    """Line delay falling linearly with VCTRL, spacings with a known alternation."""
    delays, rows = [], []
    for step in steps:
        delay = fast + (slow - fast) * (0.725 - step["vctrl"]) / 0.25
        alternation = np.array([1, -1] * 4) * 0.01 * delay
        delays.append(delay)
        rows.append(delay / 8 + alternation)
    return np.array(delays), np.array(rows)


def test_points_known_error():
    steps, _ = schedule(WINDOW, (600, 300))
    delays, rows = delay_table(steps, 1.2e-9, 2.4e-9)
    points = band_points(steps, delays, rows, WINDOW)
    assert set(points) == {600}
    error, voltage, _ = points[600]
    assert error == pytest.approx(0.01 / 600e6, rel=1e-6)
    assert voltage == pytest.approx(0.725 - 0.25 * (1 / 600e6 - 1.2e-9) / 1.2e-9, rel=1e-6)


def test_point_outside_window_dropped():
    steps, _ = schedule(WINDOW, (600,))
    # one period only at 0.71 V, above the window
    delays, rows = delay_table(steps, 1.6e-9, 3.2e-9)
    assert band_points(steps, delays, rows, WINDOW) == {}
