import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from bench import BenchError  # noqa: E402
import tuning  # noqa: E402
from taps import (BANDS, CELL, PHASE_ERROR, TABLE_TAIL, cell_delays, control_for_delay, one_period_point,  # noqa: E402
                  rise_time, rows_at_delay, tap_errors)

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


# spacings judged at T and T +- the static phase error limit

def two_steps(pattern, span=100e-12):
    """Spacings at line delays T + span and T - span, each one eighth of the delay plus a pattern."""
    delays = np.array([PERIOD + span, PERIOD - span])
    gaps = np.array([np.full(8, delay / 8) + pattern for delay in delays])
    return delays, gaps


@pytest.mark.parametrize("sign", [1, -1])
def test_tap_errors_worst_of_three_totals(sign):
    pattern = np.zeros(8)
    pattern[2], pattern[5] = sign * 3e-12, -sign * 4e-12
    pattern[0] = -np.sum(pattern)
    delays, gaps = two_steps(pattern)
    worst, errors = tap_errors(delays, gaps)
    shift = PHASE_ERROR / 8
    assert errors["norm"] == pytest.approx(4e-12, abs=1e-16)
    if sign > 0:
        assert errors["long"] == pytest.approx(3e-12 + shift, abs=1e-16)
        assert errors["short"] == pytest.approx(4e-12 + shift, abs=1e-16)
    else:
        assert errors["long"] == pytest.approx(4e-12 + shift, abs=1e-16)
        assert errors["short"] == pytest.approx(3e-12 + shift, abs=1e-16)
    assert worst == pytest.approx(4e-12 + shift, abs=1e-16)


def test_tap_errors_either_step_order():
    pattern = np.array([1, -2, 0, 0, 6, 0, -3, -2]) * 1e-12
    delays, gaps = two_steps(pattern)
    assert tap_errors(delays, gaps) == tap_errors(delays[::-1], gaps[::-1])


def test_tap_errors_not_normalised():
    # even spacings of a line 40 ps long read 5 ps, where the scaled figure reads 0
    delays, gaps = two_steps(np.zeros(8), span=40e-12)
    worst, errors = tap_errors(delays, gaps)
    assert worst == pytest.approx(5e-12, rel=1e-9)
    assert errors["norm"] == pytest.approx(0, abs=1e-16)


def test_tap_errors_need_eight_spacings():
    delays = np.array([PERIOD + 100e-12, PERIOD - 100e-12])
    with pytest.raises(ValueError):
        tap_errors(delays, np.array([np.full(7, delay / 7) for delay in delays]))


def test_rows_outside_the_reach_fail():
    delays = np.array([PERIOD + 20e-12, PERIOD + 10e-12])
    with pytest.raises(BenchError):
        rows_at_delay(delays, np.array([[1.0], [2.0]]), PERIOD - 40e-12)
    # 5 ps past the faster step is inside half the steps' spacing
    assert rows_at_delay(delays, np.array([[1.0], [2.0]]), PERIOD + 5e-12)[0] == pytest.approx(2.5)


def test_rows_garbled_fail():
    with pytest.raises(ValueError):
        rows_at_delay(np.array([PERIOD, PERIOD]), np.ones((2, 8)), PERIOD)
    with pytest.raises(ValueError):
        rows_at_delay(np.array([PERIOD, np.nan]), np.ones((2, 8)), PERIOD)
    with pytest.raises(ValueError):
        rows_at_delay(np.array([PERIOD]), np.ones((1, 8)), PERIOD)


# VCTRL of a given line delay

def test_control_for_delay_known():
    # frequency 1 GHz at 0.5 V rising 2 GHz/V
    vctrl = [0.7, 0.5]
    delays = [1 / 1.4e9, 1 / 1e9]
    assert control_for_delay(vctrl, delays, 1 / 1.2e9) == pytest.approx(0.6, abs=1e-9)
    assert control_for_delay(vctrl, delays, 1 / 0.8e9) == pytest.approx(0.4, abs=1e-9)
    assert control_for_delay(vctrl, delays, 1 / 1.6e9) == pytest.approx(0.8, abs=1e-9)


def test_control_for_delay_rising_delay_fails():
    with pytest.raises(ValueError):
        control_for_delay([0.5, 0.7], [1e-9, 2e-9], 1.5e-9)
    with pytest.raises(ValueError):
        control_for_delay([0.5], [1e-9], 1e-9)


def test_table_tail_cuts_every_band_after_its_slowest_edge():
    # band 00's slowest edge reaches FB 4.35 ns after its clock edge at ss_hot
    for band in BANDS:
        assert 4.35e-9 < TABLE_TAIL[band] < tuning.BASE_PERIOD * (band + 1)
