import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from bench import BenchError  # noqa: E402
from vwin_trips import comparator_window, reference_levels, trip_voltage  # noqa: E402

VDD = 1.2


def ramp_up_down(low=0.2, high=1.0, step=0.002):
    up = np.arange(low, high, step)
    return np.concatenate([up, up[::-1]])


def comparator(vctrl, threshold, above=True, hysteresis=0.0):
    """Ideal flag with optional hysteresis: the up ramp trips high, the down ramp low."""
    flag = np.empty_like(vctrl)
    state = vctrl[0] > threshold
    for index, value in enumerate(vctrl):
        if value > threshold + hysteresis / 2:
            state = True
        elif value < threshold - hysteresis / 2:
            state = False
        flag[index] = VDD if state == above else 0.0
    return flag


def test_known_trip():
    vctrl = ramp_up_down()
    assert trip_voltage(vctrl, comparator(vctrl, 0.503), VDD / 2) == pytest.approx(0.503, abs=1.5e-3)


def test_mean_of_up_and_down_ramps():
    vctrl = ramp_up_down()
    flag = comparator(vctrl, 0.70, hysteresis=0.04)
    assert trip_voltage(vctrl, flag, VDD / 2) == pytest.approx(0.70, abs=1.5e-3)


def test_flag_that_clears_as_vctrl_rises():
    vctrl = ramp_up_down()
    flag = comparator(vctrl, 0.5, above=False, hysteresis=0.02)
    assert trip_voltage(vctrl, flag, VDD / 2) == pytest.approx(0.5, abs=1.5e-3)


def test_down_ramp_first():
    up_first = ramp_up_down()
    down_first = up_first[::-1]
    up_result = trip_voltage(up_first, comparator(up_first, 0.62, hysteresis=0.03), VDD / 2)
    down_result = trip_voltage(down_first, comparator(down_first, 0.62, hysteresis=0.03), VDD / 2)
    assert up_result == pytest.approx(0.62, abs=1.5e-3)
    assert down_result == pytest.approx(0.62, abs=1.5e-3)


def test_unequal_trips_not_swapped():
    vctrl = ramp_up_down()
    low = trip_voltage(vctrl, comparator(vctrl, 0.5, above=False), VDD / 2)
    high = trip_voltage(vctrl, comparator(vctrl, 0.7), VDD / 2)
    assert low == pytest.approx(0.5, abs=1.5e-3)
    assert high == pytest.approx(0.7, abs=1.5e-3)


def test_flag_that_never_switches():
    vctrl = ramp_up_down()
    with pytest.raises(ValueError):
        trip_voltage(vctrl, np.zeros_like(vctrl), VDD / 2)
    with pytest.raises(ValueError):
        trip_voltage(vctrl, np.full_like(vctrl, VDD), VDD / 2)


def test_flag_that_switches_on_one_ramp_only():
    up = np.arange(0.2, 1.0, 0.002)
    with pytest.raises(ValueError):
        trip_voltage(up, comparator(up, 0.6), VDD / 2)


def test_nan_input():
    vctrl = ramp_up_down()
    flag = comparator(vctrl, 0.6)
    flag[10] = np.nan
    with pytest.raises(ValueError):
        trip_voltage(vctrl, flag, VDD / 2)
    vctrl[5] = np.nan
    with pytest.raises(ValueError):
        trip_voltage(vctrl, comparator(ramp_up_down(), 0.6), VDD / 2)


def test_empty_and_mismatched_input():
    with pytest.raises(ValueError):
        trip_voltage([], [], VDD / 2)
    with pytest.raises(ValueError):
        trip_voltage([0.2, 0.4, 0.6], [0.0, VDD], VDD / 2)


# fine ramps with a fast slew between them

def fine_and_slewed(low=0.5, high=0.7, span=0.012, step=0.002, slew=4):
    up_low = np.arange(low - span, low + span + 1e-9, step)
    up_high = np.arange(high - span, high + span + 1e-9, step)
    between = np.linspace(up_low[-1], up_high[0], slew + 1)[1:-1]
    up = np.concatenate([up_low, between, up_high])
    return np.concatenate([up, up[::-1]])


def test_trip_on_fine_ramp_passes():
    vctrl = fine_and_slewed()
    assert trip_voltage(vctrl, comparator(vctrl, 0.503), VDD / 2, 0.003) == pytest.approx(0.503, abs=1.5e-3)
    assert trip_voltage(vctrl, comparator(vctrl, 0.695), VDD / 2, 0.003) == pytest.approx(0.695, abs=1.5e-3)


def test_trip_in_the_slew_fails():
    vctrl = fine_and_slewed()
    with pytest.raises(ValueError):
        trip_voltage(vctrl, comparator(vctrl, 0.6), VDD / 2, 0.003)


# window and references

def test_comparator_window():
    assert comparator_window(0.497, 0.701) == pytest.approx((0.512, 0.686))
    assert comparator_window(0.50, 0.70, offset=0.03) == pytest.approx((0.53, 0.67))
    with pytest.raises(ValueError):
        comparator_window(0.701, 0.497)
    with pytest.raises(ValueError):
        comparator_window(0.60, 0.62)
    with pytest.raises(ValueError):
        comparator_window(np.nan, 0.7)


def test_reference_levels_from_log():
    log = "Note: ...\nv(xwin.reflo) = 4.977281e-01\nv(xwin.refhi) = 6.997194e-01\n"
    assert reference_levels(log) == pytest.approx((0.4977281, 0.6997194))
    with pytest.raises(BenchError):
        reference_levels("v(xwin.reflo) = 4.977281e-01\n")
    with pytest.raises(BenchError):
        reference_levels(log + log)
