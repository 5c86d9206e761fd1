import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from pdcp import cycle_charge, pulse_widths, split, worst, zero_crossing  # noqa: E402

PS = 1e-12
UA = 1e-6


def steps(source=66 * UA, sink=64 * UA, overlap=400 * PS, stray=0.1e-15, path=-5 * PS,
          skews=np.array([-20, -60, 20, -100, 60, 250, -40, -250]) * PS):
    """UP and DN widths and net charge of an ideal PFD and pump at each skew."""
    up = overlap + np.maximum(skews - path, 0)
    down = overlap + np.maximum(path - skews, 0)
    return skews, up, down, source * up - sink * down + stray


def test_zero_crossing_known_answer():
    skews = np.array([-40, -80, 0]) * PS
    assert zero_crossing(skews, 1e-6 * (skews + 25 * PS)) == pytest.approx(-25 * PS)


def test_zero_crossing_step_order_does_not_matter():
    skews = np.array([0, -80, -40, 40]) * PS
    charges = 1e-6 * (skews + 25 * PS)
    assert zero_crossing(skews[::-1], charges[::-1]) == pytest.approx(-25 * PS)


def test_zero_crossing_outside_the_steps_fails():
    skews = np.array([-40, -80, 0]) * PS
    with pytest.raises(ValueError):
        zero_crossing(skews, 1e-6 * (skews + 200 * PS))


def test_zero_crossing_with_wrong_slope_fails():
    skews = np.array([-40, -80, 0]) * PS
    with pytest.raises(ValueError):
        zero_crossing(skews, -1e-6 * (skews + 25 * PS))


def test_split_recovers_the_pump_and_the_causes():
    skews, up, down, charges = steps()
    spe = zero_crossing(skews, charges)
    figures = split(up, down, charges, skews, spe)
    assert figures["source_ua"] == pytest.approx(66, rel=1e-6)
    assert figures["sink_ua"] == pytest.approx(64, rel=1e-6)
    assert figures["mismatch_pct"] == pytest.approx(100 * 2 / 65, rel=1e-6)
    assert figures["reset_ps"] == pytest.approx(400, rel=1e-6)
    assert figures["path_ps"] == pytest.approx(-5, abs=1e-6)
    # 2 uA over 400 ps is 0.8 fC, 12.5 ps of the 64 uA sink, and 0.1 fC is 1.56 ps. The steps
    # at -20 and +20 ps straddle the kink at the path skew, so interpolation is 0.1 ps off.
    assert spe / PS == pytest.approx(-5 - 12.5 - 1.5625, abs=0.2)
    assert figures["pump_ps"] == pytest.approx(-12.5, rel=1e-6)
    assert figures["stray_ps"] == pytest.approx(-1.5625, abs=0.2)
    assert figures["stray_fc"] == pytest.approx(0.1, abs=0.015)


def test_split_swapped_currents_flip_the_pump_term():
    skews, up, down, charges = steps(source=64 * UA, sink=66 * UA, stray=0.0)
    figures = split(up, down, charges, skews, zero_crossing(skews, charges))
    assert figures["mismatch_pct"] < 0
    assert figures["pump_ps"] == pytest.approx(2 * 400 / 64, rel=1e-6)
    assert figures["stray_ps"] == pytest.approx(0, abs=0.2)


def test_split_with_negative_current_fails():
    skews, up, down, charges = steps()
    with pytest.raises(ValueError):
        split(up, down, -charges, skews, -20 * PS)


def test_split_needs_four_steps():
    skews, up, down, charges = steps(skews=np.array([-20, 20, 60]) * PS)
    with pytest.raises(ValueError):
        split(up, down, charges, skews, -20 * PS)


def test_worst_point_in_either_order():
    figures = {"lock": {"spe_ps": -12.0}, "bottom": {"spe_ps": 30.0}}
    assert worst(figures) == "bottom"
    assert worst(dict(reversed(list(figures.items())))) == "bottom"
    assert worst({"lock": {"spe_ps": -31.0}, "top": {"spe_ps": 30.0}}) == "lock"
    with pytest.raises(ValueError):
        worst({})


def test_cycle_charge_of_a_constant_current():
    time = np.linspace(0, 10e-9, 10001)
    current = np.full_like(time, 2 * UA)
    period = 1e-9
    charge = cycle_charge(time, current, [3e-9, 5e-9], period)
    assert charge == pytest.approx([2e-15, 2e-15], rel=1e-6)


def test_cycle_charge_keeps_the_sign():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 3e-9) & (time < 3.4e-9), -10 * UA, 0.0)
    assert cycle_charge(time, current, [3e-9], 1e-9)[0] == pytest.approx(-4e-15, rel=1e-2)


def test_pulse_widths_known_answer():
    time = np.linspace(0, 10e-9, 100001)
    value = np.where(((time > 2e-9) & (time < 2.4e-9)) | ((time > 4.1e-9) & (time < 4.6e-9)), 1.2, 0.0)
    widths = pulse_widths(time, value, 0.6, [2e-9, 4e-9], 1e-9)
    assert widths == pytest.approx([0.4e-9, 0.5e-9], abs=2e-13)


def test_pulse_missing_near_an_edge_fails():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where((time > 2e-9) & (time < 2.4e-9), 1.2, 0.0)
    with pytest.raises(ValueError):
        pulse_widths(time, value, 0.6, [6e-9], 1e-9)
