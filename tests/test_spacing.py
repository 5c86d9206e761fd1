import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from spacing import band_points, schedule, sources, sweep  # noqa: E402

WINDOW = (0.5, 0.7)


def test_sweep_covers_window():
    voltages = sweep(WINDOW)
    assert voltages[0] == pytest.approx(0.7)
    assert voltages[-1] == pytest.approx(0.5)
    assert np.all(np.diff(voltages) < 0)
    assert sweep((0.5, 0.68)) == pytest.approx([0.68, 0.63, 0.58, 0.53, 0.5])


def test_schedule_settles_each_step_once():
    steps, segments, stop = schedule(WINDOW, (600, 300))
    assert len(steps) == 2 * len(sweep(WINDOW))
    first = [step for step in steps if step["frequency"] == 600]
    assert all(step["start"] - step["change"] >= 8e-9 for step in first)
    assert all(later["start"] > earlier["start"] for earlier, later in zip(steps, steps[1:]))
    assert stop > steps[-1]["start"] + steps[-1]["cycles"] * steps[-1]["period"]
    clock, control, _, _ = sources(steps, segments, 1.2, 1)
    assert control.split()[1] == "0.7"


def delay_table(steps, fast, slow):
    """Line delay falling linearly with VCTRL, spacings with a known alternation."""
    delays, rows = [], []
    for step in steps:
        delay = fast + (slow - fast) * (0.7 - step["vctrl"]) / 0.2
        alternation = np.array([1, -1] * 4) * 0.01 * delay
        delays.append(delay)
        rows.append(delay / 8 + alternation)
    return np.array(delays), np.array(rows)


def test_points_known_error():
    steps, _, _ = schedule(WINDOW, (600, 300))
    delays, rows = delay_table(steps, 1.2e-9, 2.4e-9)
    points = band_points(steps, delays, rows, WINDOW)
    assert set(points) == {600}
    error, voltage, _ = points[600]
    assert error == pytest.approx(0.01 / 600e6, rel=1e-6)
    assert voltage == pytest.approx(0.7 - 0.2 * (1 / 600e6 - 1.2e-9) / 1.2e-9, rel=1e-6)


def test_slow_steps_left_out():
    steps, _, _ = schedule(WINDOW, (600,))
    delays, rows = delay_table(steps, 1.2e-9, 2.4e-9)
    delays[-2:] = np.nan
    rows[-2:] = np.nan
    assert set(band_points(steps, delays, rows, WINDOW)) == {600}
    delays[1:] = np.nan
    assert band_points(steps, delays, rows, WINDOW) == {}
