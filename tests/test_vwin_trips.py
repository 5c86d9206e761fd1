import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from bench import BenchError  # noqa: E402
from vwin_trips import (ALTERNATE_MARGIN, ALTERNATE_SPAN, ALTERNATE_STEP, acquire_margins,  # noqa: E402
                        alternate_spans, build_deck, comparator_window, ramp_source, reference_levels,
                        split_trips, static_taps, tap_settling, trip_voltage)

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


# acquire taps

def test_acquire_margins_known_answer():
    low, high = acquire_margins((0.4977, 0.6999), (0.5119, 0.6799))
    assert low == pytest.approx(0.0142, abs=1e-9)
    assert high == pytest.approx(0.0200, abs=1e-9)


def test_acquire_margins_sides_not_swapped():
    low, high = acquire_margins((0.50, 0.70), (0.505, 0.68))
    assert (low, high) == pytest.approx((0.005, 0.020))
    low, high = acquire_margins((0.50, 0.70), (0.52, 0.695))
    assert (low, high) == pytest.approx((0.020, 0.005))


@pytest.mark.parametrize("acquire", [(0.49, 0.68), (0.51, 0.71), (0.50, 0.68), (0.68, 0.52), (np.nan, 0.68)])
def test_acquire_window_not_inside_fails(acquire):
    with pytest.raises(ValueError):
        acquire_margins((0.50, 0.70), acquire)


def test_deck_selects_the_taps(tmp_path):
    env = dict(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", seed="", dir=tmp_path)
    (tmp_path / "cells.spice").write_text("")
    keep, _ = build_deck(env)
    acquire, _ = build_deck(env, table="trips_acq.txt", acquire=True)
    assert "vacq acq 0 0\n" in keep
    assert "vacq acq 0 {vdd}\n" in acquire
    assert "trips_acq.txt" in acquire and "trips_acq.txt" not in keep
    assert "let lotap = v(xwin.lotap)" in keep and "let lotap = v(xwin.lotap)" in acquire
    alternate, _ = build_deck(env, table="trips_alt.txt", alternate=True)
    assert "vacq acq 0 pulse(" in alternate
    assert "let lotap = (v(xwin.reflo)+v(xwin.acqlo))/2" in alternate


# ACQ alternating: one ramp, the decisions split by ACQ

def alternating_decisions(keep=(0.50, 0.70), acquire=(0.513, 0.683), first_high=False):
    low = np.arange(0.47, 0.54, 0.001)
    high = np.arange(0.66, 0.73, 0.001)
    vctrl = np.concatenate([low, high, high[::-1], low[::-1]])
    acq = np.zeros_like(vctrl)
    acq[(1 if first_high else 0)::2] = VDD
    selected_low = np.where(acq > VDD / 2, acquire[0], keep[0])
    selected_high = np.where(acq > VDD / 2, acquire[1], keep[1])
    vlo = np.where(vctrl < selected_low, VDD, 0.0)
    vhi = np.where(vctrl > selected_high, VDD, 0.0)
    return vctrl, acq, vlo, vhi


@pytest.mark.parametrize("first_high", [False, True])
def test_split_trips_known_answer(first_high):
    keep, acquire = split_trips(*alternating_decisions(first_high=first_high), VDD / 2, 0.003)
    assert keep == pytest.approx((0.50, 0.70), abs=1.5e-3)
    assert acquire == pytest.approx((0.513, 0.683), abs=1.5e-3)


def test_split_trips_not_swapped():
    keep, acquire = split_trips(*alternating_decisions(keep=(0.513, 0.683), acquire=(0.50, 0.70)), VDD / 2)
    assert keep == pytest.approx((0.513, 0.683), abs=1.5e-3)
    assert acquire == pytest.approx((0.50, 0.70), abs=1.5e-3)


def test_split_trips_without_alternation_fails():
    vctrl, acq, vlo, vhi = alternating_decisions()
    with pytest.raises(ValueError):
        split_trips(vctrl, np.zeros_like(acq), vlo, vhi, VDD / 2)
    with pytest.raises(ValueError):
        split_trips(vctrl, acq[:-1], vlo, vhi, VDD / 2)


SETTLE_LOG = ("v(xwin.reflo) = 4.976553e-01\nv(xwin.acqlo) = 5.119265e-01\n"
              "v(xwin.acqhi) = 6.799288e-01\nv(xwin.refhi) = 6.998557e-01\n")


def test_static_taps_from_log():
    taps = static_taps(SETTLE_LOG)
    assert taps["reflo"] < taps["acqlo"] < taps["acqhi"] < taps["refhi"]
    assert taps["acqlo"] == pytest.approx(0.5119265)
    with pytest.raises(BenchError):
        static_taps(SETTLE_LOG.replace("acqhi", "other"))
    with pytest.raises(BenchError):
        static_taps(SETTLE_LOG + SETTLE_LOG)


# tap select settling: a node that moves to its target with a known time constant

CYCLE = 1 / 150e6


def alternating(tau, keep=0.50, acquire=0.52, changes=6, kick=0.0, late_error=0.0):
    """ACQ toggling each cycle 0.2 ns after the clock edge, and a node following it."""
    time = np.arange(0, (changes + 1) * CYCLE, 5e-12)
    edges = np.arange(changes + 2) * CYCLE
    starts = edges[:changes + 1] + 0.2e-9
    acq = np.zeros_like(time)
    node = np.full_like(time, keep)
    for index, start in enumerate(starts):
        state = index % 2 == 0
        after = time >= start
        acq[after] = VDD if state else 0.0
        target = acquire if state else keep
        previous = keep if state else acquire
        node[after] = target + (previous - target) * np.exp(-(time[after] - start) / tau) + late_error
    # latch kick just after each edge, which the settling must leave out
    for edge in edges[1:]:
        node[(time > edge) & (time < edge + 0.05e-9)] += kick
    return time, acq, node, edges[1:], (keep, acquire)


def test_settling_known_time_constant():
    time, acq, node, edges, targets = alternating(0.5e-9)
    settle, error = tap_settling(time, acq, node, targets, edges, VDD)
    assert settle == pytest.approx(0.5e-9 * np.log(0.02 / 1e-3), abs=10e-12)
    assert abs(error) < 1e-6


def settle_time(tau):
    time, acq, node, edges, targets = alternating(tau)
    return tap_settling(time, acq, node, targets, edges, VDD)[0]


def test_slower_node_takes_longer():
    assert settle_time(1e-9) == pytest.approx(2 * settle_time(0.5e-9), rel=0.02)


def test_kick_after_the_sampling_edge_left_out():
    time, acq, node, edges, targets = alternating(0.5e-9, kick=0.005)
    settle, _ = tap_settling(time, acq, node, targets, edges, VDD)
    assert settle < 2.5e-9


def test_error_at_the_edge_keeps_its_sign():
    time, acq, node, edges, targets = alternating(0.5e-9, late_error=+0.002)
    settle, error = tap_settling(time, acq, node, targets, edges, VDD)
    assert error == pytest.approx(0.002, abs=1e-5)
    assert settle > 0.9 * CYCLE
    time, acq, node, edges, targets = alternating(0.5e-9, late_error=-0.002)
    assert tap_settling(time, acq, node, targets, edges, VDD)[1] == pytest.approx(-0.002, abs=1e-5)


def test_swapped_targets_never_settle():
    time, acq, node, edges, (keep, acquire) = alternating(0.5e-9)
    settle, error = tap_settling(time, acq, node, (acquire, keep), edges, VDD)
    assert settle > 0.9 * CYCLE
    assert abs(error) == pytest.approx(0.02, abs=1e-4)


def test_settling_bad_input():
    time, acq, node, edges, targets = alternating(0.5e-9)
    with pytest.raises(ValueError):
        tap_settling(time, np.zeros_like(acq), node, targets, edges, VDD)
    with pytest.raises(ValueError):
        tap_settling(time, acq, node[:-1], targets, edges, VDD)
    broken = node.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        tap_settling(time, acq, broken, targets, edges, VDD)
    with pytest.raises(ValueError):
        tap_settling(time, acq, node, targets, edges[::2], VDD)


def test_alternate_spans_keep_the_grid_and_the_margin():
    keep, acquire = (0.4976, 0.7127), (0.5109, 0.6830)
    spans, gaps = alternate_spans(ALTERNATE_SPAN, keep, acquire)
    for side, gap, half in zip(spans, gaps, ((acquire[0] - keep[0]) / 2, (keep[1] - acquire[1]) / 2)):
        cycles = (ALTERNATE_SPAN - side) / ALTERNATE_STEP
        assert cycles == pytest.approx(round(cycles)) and round(cycles) % 2 == 0
        assert gap / ALTERNATE_STEP == pytest.approx(round(gap / ALTERNATE_STEP))
        assert side - half >= ALTERNATE_MARGIN and half - gap >= ALTERNATE_MARGIN
    assert spans == (0.013, 0.021) and gaps == (0.0, 0.0085)
    # trips further apart than the span allows leave the span as it is
    assert alternate_spans(ALTERNATE_SPAN, (0.45, 0.75), (0.52, 0.68))[0] == (ALTERNATE_SPAN, ALTERNATE_SPAN)


def test_ramp_without_gaps_is_the_plain_ramp():
    parameters, points = ramp_source((0.0, 0.0))
    assert parameters == "lofine={2*lospan/step*cycle} hifine={2*hispan/step*cycle}"
    assert points == ("0 {lo-lospan} {t0} {lo-lospan} {t1} {lo+lospan} {t2} {hi-hispan} {t3} {hi+hispan} "
                      "{t4} {hi-hispan} {t5} {lo+lospan} {t6} {lo-lospan}")


def test_alternating_deck_trimmed_to_the_static_trips(tmp_path):
    env = dict(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", seed="", dir=tmp_path)
    (tmp_path / "cells.spice").write_text("")
    full, full_stop = build_deck(env, table="trips_alt.txt", alternate=True)
    trimmed, stop = build_deck(env, table="trips_alt.txt", alternate=True,
                               static=((0.4976, 0.7127), (0.5109, 0.6830)))
    assert f"lospan={ALTERNATE_SPAN} hispan={ALTERNATE_SPAN}" in full
    assert "lospan=0.013 hispan=0.021" in trimmed
    assert "{t2+higrow} {hi-higap} {t2+higrow+slew*cycle} {hi+higap} {t3} {hi+hispan}" in trimmed
    # 36 cycles off each low ramp; 4 off each high ramp, and 34 across its gap for a slew of 4
    assert stop == pytest.approx(full_stop - 2 * (36 + 4 + 30) / 150e6)
