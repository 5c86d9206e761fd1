import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from bench import BenchError  # noqa: E402
from taps import CELL, cell_delays, one_period_point, rise_time, tap_error  # noqa: E402

PERIOD = 1 / 600e6
WINDOW = (0.5, 0.7)
VCTRL = [0.7, 0.6, 0.5]


# band choice

def test_fastest_band_that_reaches():
    tables = {0: (VCTRL, [0.3 * PERIOD, 0.6 * PERIOD, 0.9 * PERIOD]),
              1: (VCTRL, [0.8 * PERIOD, 1.4 * PERIOD, 2 * PERIOD])}
    band, voltage = one_period_point(tables, WINDOW)
    assert band == 1
    # frequency 1.25 / T at 0.7 V and 0.714 / T at 0.6 V: one period at 0.7 - 0.1 * 0.25 / 0.536
    assert voltage == pytest.approx(0.7 - 0.1 * (1.25 - 1) / (1.25 - 1 / 1.4), rel=1e-6)
    tables[0] = (VCTRL, [0.7 * PERIOD, 1.1 * PERIOD, 1.5 * PERIOD])
    assert one_period_point(tables, WINDOW)[0] == 0


def test_no_band_fails():
    tables = {0: (VCTRL, [0.3 * PERIOD, 0.4 * PERIOD, 0.6 * PERIOD]),
              1: (VCTRL, [0.4 * PERIOD, 0.6 * PERIOD, 0.9 * PERIOD])}
    with pytest.raises(BenchError):
        one_period_point(tables, WINDOW)


def test_reach_outside_the_window_does_not_count():
    tables = {0: (VCTRL, [0.7 * PERIOD, 1.1 * PERIOD, 1.5 * PERIOD]),
              1: (VCTRL, [1.2 * PERIOD, 1.8 * PERIOD, 2.5 * PERIOD])}
    with pytest.raises(BenchError):
        one_period_point(tables, (0.5, 0.6 - 0.05))


# tap error scaled to one period

def test_tap_error_scaled_to_one_period():
    gaps = np.full(8, 1.1 * PERIOD / 8)
    gaps[2] += 10e-12
    gaps[5] -= 10e-12
    assert tap_error(gaps) == pytest.approx(10e-12 * PERIOD / np.sum(gaps), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_tap_error_worst_of_both_signs(sign):
    gaps = np.full(8, PERIOD / 8)
    gaps[1] += sign * 4e-12
    gaps[2] -= sign * 9e-12
    gaps[3] += sign * 5e-12
    assert tap_error(gaps) == pytest.approx(9e-12, rel=1e-6)


def test_tap_error_needs_eight_spacings():
    with pytest.raises(ValueError):
        tap_error(np.full(7, PERIOD / 7))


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
