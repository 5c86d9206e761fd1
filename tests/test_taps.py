import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from bench import BenchError  # noqa: E402
from taps import CELL, cell_delays, chosen_band, rise_time, schedule, tap_error  # noqa: E402

PERIOD = 1 / 600e6
WINDOW = (0.5, 0.7)


def steps_and_delays(band_delays):
    """Steps of the taps schedule with a given delay table per band (fast to slow)."""
    steps, _ = schedule(WINDOW)
    delays = np.zeros(len(steps))
    for band, table in band_delays.items():
        chosen = [index for index, step in enumerate(steps) if step["band"] == band]
        delays[chosen] = np.linspace(*table, len(chosen))
    return steps, delays


# band choice

def test_fastest_band_that_reaches():
    steps, delays = steps_and_delays({0: (0.3 * PERIOD, 0.9 * PERIOD), 1: (0.8 * PERIOD, 2 * PERIOD)})
    assert chosen_band(steps, delays, WINDOW) == 1
    steps, delays = steps_and_delays({0: (0.7 * PERIOD, 1.5 * PERIOD), 1: (0.8 * PERIOD, 2 * PERIOD)})
    assert chosen_band(steps, delays, WINDOW) == 0


def test_no_band_fails():
    steps, delays = steps_and_delays({0: (0.3 * PERIOD, 0.6 * PERIOD), 1: (0.4 * PERIOD, 0.9 * PERIOD)})
    with pytest.raises(BenchError):
        chosen_band(steps, delays, WINDOW)


# tap error at the step nearest one period

def test_tap_error_scaled_to_one_period():
    steps, delays = steps_and_delays({0: (0.5 * PERIOD, 1.5 * PERIOD), 1: (PERIOD, 3 * PERIOD)})
    rows = np.tile(delays[:, None] / 8, (1, 8))
    nearest = min(range(len(steps)), key=lambda index: abs(delays[index] - PERIOD) + 10 * steps[index]["band"])
    rows[nearest, 2] += 10e-12
    rows[nearest, 5] -= 10e-12
    error, chosen = tap_error(steps, delays, rows, 0)
    assert chosen == nearest
    assert error == pytest.approx(10e-12 * PERIOD / delays[nearest], rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_tap_error_worst_of_both_signs(sign):
    steps, delays = steps_and_delays({0: (0.5 * PERIOD, 1.5 * PERIOD), 1: (PERIOD, 3 * PERIOD)})
    rows = np.tile(delays[:, None] / 8, (1, 8))
    rows[:, 1] += sign * 4e-12
    rows[:, 2] -= sign * 9e-12
    rows[:, 3] += sign * 5e-12
    error, chosen = tap_error(steps, delays, rows, 0)
    assert error == pytest.approx(9e-12 * PERIOD / delays[chosen], rel=1e-6)


# cell and buffer delays

def ramp(time, at, rise=True, width=100e-12):
    wave = np.clip((time - at) / width + 0.5, 0, 1)
    return wave if rise else 1 - wave


def test_cell_delays_known():
    time = np.linspace(0, 3e-9, 30001)
    chain = np.array([0.5e-9 + k * 0.2e-9 for k in range(9)])
    # input crossing at 1.0 ns (skewed 20 ps), output crossing at 1.2 ns (skewed -10 ps)
    waves = [ramp(time, 0.99e-9), ramp(time, 1.01e-9, rise=False),
             ramp(time, 1.205e-9), ramp(time, 1.195e-9, rise=False), ramp(time, chain[CELL])]
    cell, buffer = cell_delays(time, waves, chain, 1.0)
    assert cell == pytest.approx(0.2e-9, abs=0.05e-12)
    assert buffer == pytest.approx(chain[CELL] - 1.205e-9, abs=0.05e-12)


def test_cell_delays_missing_edge_fails():
    time = np.linspace(0, 3e-9, 3001)
    chain = np.array([0.3e-9 + k * 0.2e-9 for k in range(9)])
    flat = np.zeros_like(time)
    with pytest.raises(BenchError):
        cell_delays(time, [flat] * 5, chain, 1.0)


def test_rise_time_known():
    time = np.linspace(0, 2e-9, 20001)
    wave = ramp(time, 1.0e-9, width=200e-12)
    # a linear ramp over 200 ps spends 120 ps between 20% and 80%
    assert rise_time(time, wave, 1.0, 1.0e-9) == pytest.approx(120e-12, abs=0.2e-12)
    with pytest.raises(BenchError):
        rise_time(time, np.clip(wave, 0, 0.7), 1.0, 1.0e-9)
