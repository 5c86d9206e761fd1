import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from bench import BenchError  # noqa: E402
from measure import line_frequency  # noqa: E402
import tuning  # noqa: E402
from taps import (BANDS, CELL, PHASE_ERROR, SPAN, TABLE_REACH, TABLE_TAIL, bracket_margin, cell_delays,  # noqa: E402
                  collect, control_for_delay, corner_table, one_period_point, parse_table,
                  rise_time, rows_at_delay, sample_point, table_drift, table_text, tap_errors)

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


# line table of the nominal runs

TABLES = {0: ([0.7154, 0.5306], [0.68e-9, 1.30e-9]), 1: ([0.7154, 0.5306], [1.01e-9, 2.06e-9])}
STEPS = ([0.5603, 0.5870], [1.7145e-9, 1.5088e-9])


def test_line_table_round_trip(tmp_path):
    text = table_text({"tt": (0, {0: TABLES[0]}, STEPS), "ff_cold": (1, TABLES, STEPS)})
    assert text.startswith("# Generated by")
    found = parse_table(text)
    assert found["tt"][0] == 0 and sorted(found["ff_cold"][1]) == [0, 1]
    assert found["ff_cold"][0] == 1
    assert found["ff_cold"][1][1][1] == pytest.approx(TABLES[1][1], rel=1e-15)
    path = tmp_path / "taps_line.toml"
    path.write_text(text)
    band, tables, steps = corner_table("ff_cold", path)
    assert band == 1 and tables[1][0] == TABLES[1][0]
    assert steps[0] == STEPS[0] and steps[1] == pytest.approx(STEPS[1], rel=1e-15)


def test_line_table_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        corner_table("tt", tmp_path / "none.toml")
    path = tmp_path / "taps_line.toml"
    path.write_text(table_text({"tt": (0, {0: TABLES[0]}, STEPS)}))
    with pytest.raises(BenchError):
        corner_table("ss_hot", path)


@pytest.mark.parametrize("text", [
    '[tt]\nband = "00"\n[tt.band00]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0]\n',
    '[tt]\nband = "00"\n[tt.band4]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0, 2.0]\n',
    '[tt]\nband = "01"\n[tt.band00]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0, 2.0]\n',
    '[tt]\n[tt.band00]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0, 2.0]\n',
    '[tt]\nband = "00"\n[tt.band00]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0, -2.0]\n',
    '[tt]\nband = "00"\n[tt.band00]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0, 2.0]\nenergy = 3\n',
    '[tt]\nband = 0\n[tt.band00]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0, 2.0]\n',
    # no measured steps, three steps, or the fast step slower than the slow one
    '[tt]\nband = "00"\n[tt.band00]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0, 2.0]\n',
    '[tt]\nband = "00"\n[tt.band00]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0, 2.0]\n'
    '[tt.steps]\nvctrl_v = [0.53, 0.55, 0.56]\ndelay_ns = [1.8, 1.7, 1.6]\n',
    '[tt]\nband = "00"\n[tt.band00]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0, 2.0]\n'
    '[tt.steps]\nvctrl_v = [0.53, 0.56]\ndelay_ns = [1.6, 1.8]\n',
])
def test_line_table_garbled_fails(text):
    with pytest.raises(ValueError):
        parse_table(text)


def test_line_table_unreadable_fails():
    with pytest.raises(ValueError):
        parse_table('[tt\nband = "00"\n')


def test_line_frequency_known():
    # 1 GHz at 0.5 V rising 2 GHz/V; 5 mV past the end step is extended on the same line
    vctrl, delays = [0.7, 0.5], [1 / 1.4e9, 1 / 1e9]
    assert line_frequency((vctrl, delays), 0.6, TABLE_REACH) == pytest.approx(1.2e9, rel=1e-12)
    assert line_frequency((vctrl, delays), 0.495, TABLE_REACH) == pytest.approx(0.99e9, rel=1e-12)
    with pytest.raises(ValueError):
        line_frequency((vctrl, delays), 0.48, TABLE_REACH)


def test_table_drift_is_the_largest_signed_change():
    assert table_drift((1, TABLES, STEPS), (1, TABLES, STEPS)) == 0
    slower = {0: TABLES[0], 1: (TABLES[1][0], [TABLES[1][1][0] * 1.003, TABLES[1][1][1] * 0.999])}
    assert table_drift((1, slower, STEPS), (1, TABLES, STEPS)) == pytest.approx(0.3)
    faster = {0: (TABLES[0][0], [TABLES[0][1][0], TABLES[0][1][1] * 0.996]), 1: TABLES[1]}
    assert table_drift((1, faster, STEPS), (1, TABLES, STEPS)) == pytest.approx(-0.4)
    steps = (STEPS[0], [STEPS[1][0], STEPS[1][1] * 1.005])
    assert table_drift((1, TABLES, steps), (1, TABLES, STEPS)) == pytest.approx(0.5)


def test_table_drift_needs_the_same_band():
    with pytest.raises(ValueError):
        table_drift((0, {0: TABLES[0]}, STEPS), (1, TABLES, STEPS))
    with pytest.raises(ValueError):
        table_drift((1, {1: TABLES[1]}, STEPS), (1, TABLES, STEPS))


def test_stale_table_fails_the_row(tmp_path):
    # the row holds the drift within 0.2%: a line 0.5% slower in the fresh run reads +0.5
    fresh = {0: TABLES[0], 1: (TABLES[1][0], [delay * 1.005 for delay in TABLES[1][1]])}
    path = tmp_path / "taps_line.toml"
    path.write_text(table_text({"ff_cold": (1, TABLES, STEPS)}))
    drift = table_drift((1, fresh, STEPS), corner_table("ff_cold", path))
    assert drift == pytest.approx(0.5) and not -0.2 <= drift <= 0.2


def test_collect_from_nominal_runs(tmp_path):
    for corner, band in (("tt", 0), ("ss_hot", 0)):
        folder = tmp_path / "spec" / "taps" / corner
        folder.mkdir(parents=True)
        (folder / "line_table.toml").write_text(table_text({corner: (band, {band: TABLES[band]}, STEPS)}))
    path = tmp_path / "taps_line.toml"
    collect(tmp_path, ("tt", "ss_hot"), path)
    assert sorted(parse_table(path.read_text())) == ["ss_hot", "tt"]
    with pytest.raises(BenchError):
        collect(tmp_path, ("tt", "ff_cold"), path)


# a sample's own one-period point and the reach of its two steps

def test_sample_point_known():
    # the steps' frequencies 1 / (T + 100 ps) at 0.53 V and 1 / (T - 100 ps) at 0.56 V
    steps = [0.53, 0.56]
    delays = [PERIOD + SPAN, PERIOD - SPAN]
    low, high = 1 / (PERIOD + SPAN), 1 / (PERIOD - SPAN)
    expected = 0.53 + 0.03 * (1 / PERIOD - low) / (high - low)
    assert sample_point((0.5, 0.7), steps, delays, 0) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(BenchError):
        sample_point((0.5, 0.54), steps, delays, 0)
    with pytest.raises(BenchError):
        sample_point((0.55, 0.7), steps, delays, 0)


def test_bracket_margin_known():
    # steps at T + 90 ps and T - 70 ps leave 50 and 30 ps beyond the targets at T +- 40 ps
    assert bracket_margin([PERIOD + 90e-12, PERIOD - 70e-12]) == pytest.approx(30e-12, abs=1e-18)
    assert bracket_margin([PERIOD - 70e-12, PERIOD + 90e-12]) == pytest.approx(30e-12, abs=1e-18)
    assert bracket_margin([PERIOD + 20e-12, PERIOD - 90e-12]) == pytest.approx(-20e-12, abs=1e-18)
