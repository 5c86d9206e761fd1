import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import model  # noqa: E402
import pump_weights  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss_hot", "ff_cold")


def case(corner):
    return model.read_parameters(CASES / f"model_params_{corner}.txt")


# the cells as drawn in the schematics

def test_present_legs_give_the_band_units():
    legs = pump_weights.leg_fingers()
    assert legs == {"A": 6, "B": 4, "C": 3, "D": 1}
    assert pump_weights.band_units(legs) == {0: 14, 1: 8, 2: 5, 3: 4}


def test_the_upper_tap_sits_15u_above_vpre():
    assert pump_weights.tap_length_um() == 15.0


def test_the_corner_comes_from_the_first_line(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text((CASES / "model_params_ss_hot.txt").read_text())
    assert pump_weights.corner_name(path) == "ss_hot"
    path.write_text("vdd_v 1.2\n")
    assert pump_weights.corner_name(path) == "model_params"


# units and legs

@pytest.mark.parametrize("units", [{0: 14, 1: 8, 2: 5, 3: 4}, {0: 21, 1: 13, 2: 10, 3: 8}, {0: 14, 1: 8, 2: 6, 3: 5}])
def test_legs_give_back_their_units(units):
    legs = pump_weights.legs_for(units)
    assert legs is not None
    assert pump_weights.band_units(legs) == units


@pytest.mark.parametrize("units", [{0: 14, 1: 10, 2: 5, 3: 4}, {0: 8, 1: 10, 2: 6, 3: 5}, {0: 14, 1: 8, 2: 3, 3: 4}])
def test_units_the_decoder_cannot_make_are_refused(units):
    assert pump_weights.legs_for(units) is None


# loop gain

@pytest.mark.parametrize("corner", CORNERS)
def test_unit_gain_times_units_is_the_model_beta(corner):
    values = case(corner)
    units = {0: 14, 1: 8, 2: 5, 3: 4}
    gains = pump_weights.unit_gains(values, units)
    assert sum(len(points) for points in gains.values()) > 0
    for band, points in gains.items():
        for vctrl, _, gain in points:
            assert units[band] * gain == pytest.approx(model.beta(values, band, vctrl), rel=1e-12)


def test_ideal_units_centre_the_spread():
    limits = {0: (0.01, 0.02), 1: (0.02, 0.04)}
    ideal = pump_weights.ideal_units(limits, 0.15, 0.33)
    for band, (least, most) in limits.items():
        assert ideal[band] * least / 0.15 == pytest.approx(0.33 / (ideal[band] * most))
    assert pump_weights.worst_miss(ideal, limits, 0.15, 0.33) < 1


def test_a_spread_wider_than_the_range_cannot_fit():
    limits = {0: (0.01, 0.03)}
    ideal = pump_weights.ideal_units(limits, 0.15, 0.33)
    assert pump_weights.worst_miss(ideal, limits, 0.15, 0.33) == pytest.approx(np.sqrt(3 * 0.15 / 0.33))


def test_whole_units_can_be_built_and_miss_least():
    limits = {0: (0.0062, 0.0175), 1: (0.0092, 0.0289), 2: (0.0123, 0.0418), 3: (0.0142, 0.0531)}
    ideal = pump_weights.ideal_units(limits)
    units = pump_weights.whole_units(ideal, limits)
    assert pump_weights.legs_for(units) is not None
    for band in limits:
        assert units[band] in (np.floor(ideal[band]), np.ceil(ideal[band]))
    assert pump_weights.worst_miss(units, limits) <= pump_weights.worst_miss({0: 14, 1: 8, 2: 5, 3: 4}, limits)


def test_capped_units_keep_every_band_under_the_cap():
    limits = {0: (0.0062, 0.0175), 1: (0.0092, 0.0289), 2: (0.0123, 0.0418), 3: (0.0142, 0.0531)}
    units = pump_weights.capped_units(limits, 0.25)
    for band, (_, most) in limits.items():
        assert units[band] * most <= 0.25 < (units[band] + 1) * most


def test_a_gain_above_the_cap_for_one_unit_fails():
    with pytest.raises(ValueError, match="one unit"):
        pump_weights.capped_units({0: (0.1, 0.3)}, 0.25)


def test_extremes_name_their_corner_and_point():
    gains = {"a": {0: [(0.5, 400.0, 0.02), (0.6, 500.0, 0.01)]}, "b": {0: [(0.55, 450.0, 0.03)]}}
    least, most = pump_weights.extremes(gains)[0]
    assert least == (0.01, "a", 0.6, 500.0)
    assert most == (0.03, "b", 0.55, 450.0)
    assert pump_weights.spread(gains) == {0: (0.01, 0.03)}


def test_scaling_moves_only_the_pump_tables():
    values = case("tt")
    scaled = pump_weights.scaled_parameters(values, {0: 7, 1: 8, 2: 10, 3: 4}, {0: 14, 1: 8, 2: 5, 3: 4})
    assert scaled["pump_sink_ua_b0_12"] == pytest.approx(values["pump_sink_ua_b0_12"] / 2)
    assert scaled["pump_source_ua_b2_12"] == pytest.approx(values["pump_source_ua_b2_12"] * 2)
    assert scaled["pump_sink_ua_b1_12"] == values["pump_sink_ua_b1_12"]
    assert scaled["line_delay_ps_b0_00"] == values["line_delay_ps_b0_00"]
    assert scaled["stray_charge_fc_b0"] == values["stray_charge_fc_b0"]


# precharge levels

@pytest.mark.parametrize("corner", CORNERS)
def test_the_level_found_leaves_the_margin_asked(corner):
    values = case(corner)
    margin = 100e-12
    for band in (1, 2, 3):
        level = pump_weights.level_for_slack(values, band, margin)
        if level is None:
            continue
        assert pump_weights.harmonic_slack(values, band, level) == pytest.approx(margin, abs=1e-15)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_present_tap_leaves_slack_in_every_harmonic_run(corner):
    values = case(corner)
    for band in (1, 2, 3):
        slack = pump_weights.harmonic_slack(values, band, values["pre_level_v_b1"])
        assert slack is None or slack > 0


def test_the_tap_needed_comes_back_as_its_level():
    values = case("ss_hot")
    length, level = pump_weights.tap_units(values, 100e-12, 15.0)
    step = (values["pre_level_v_b1"] - values["pre_level_v_b0"]) / 15.0
    assert values["pre_level_v_b0"] + length * step == pytest.approx(level)
    assert level == pytest.approx(max(pump_weights.level_for_slack(values, band, 100e-12) for band in (1, 2, 3)))
