import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from pdcp import (EDGE_REACH, MAX_STEP, RAMP, SKEWS, RULE_POINT, WINDOW_MARGIN, band_choice, collect,  # noqa: E402
                  corner_tables, cycle_charge, distinct, edge_point, keep_mismatch, line_frequency, measure_point,
                  nearest_edges, offset_trips, parse_tables, parse_trips, plan, point_commands, pulse_widths,
                  pump_currents, pwl_points, schedule, static_error, step_delays, stimulus, table_drift, table_text,
                  trip_drift, window)
from bench import BenchError  # noqa: E402

PS = 1e-12
UA = 1e-6
PERIOD = 1 / 600e6


def steps(source=66 * UA, sink=64 * UA, overlap=400 * PS, stray=0.1e-15, path=-5 * PS, skews=SKEWS):
    """UP and DN widths, net charge and skew of an ideal PFD and pump at each step, and the
    pump's DC mismatch and sink currents."""
    up = overlap + np.maximum(skews - path, 0)
    down = overlap + np.maximum(path - skews, 0)
    return up, down, source * up - sink * down + stray, skews, source - sink, sink


def test_static_error_recovers_the_pump_and_the_causes():
    figures = static_error(*steps())
    assert figures["sink_ua"] == pytest.approx(64, rel=1e-6)
    assert figures["reset_ps"] == pytest.approx(400, rel=1e-6)
    assert figures["path_ps"] == pytest.approx(-5, abs=1e-6)
    # 2 uA over 400 ps is 0.8 fC, 12.5 ps of the 64 uA sink, and 0.1 fC is 1.56 ps
    assert figures["equal_fc"] == pytest.approx(0.9, rel=1e-6)
    assert figures["spe_ps"] == pytest.approx(-5 - 12.5 - 1.5625, abs=1e-6)
    assert figures["pump_ps"] == pytest.approx(-12.5, rel=1e-6)
    assert figures["stray_ps"] == pytest.approx(-1.5625, rel=1e-6)
    assert figures["stray_fc"] == pytest.approx(0.1, rel=1e-6)


def test_static_error_in_any_step_order():
    up, down, charges, skews, mismatch, sink = steps()
    order = [2, 0, 1]
    figures = static_error(up[order], down[order], charges[order], skews[order], mismatch, sink)
    assert figures["spe_ps"] == pytest.approx(-19.0625, abs=1e-6)


def test_static_error_with_swapped_currents():
    figures = static_error(*steps(source=64 * UA, sink=66 * UA, stray=1.5e-15))
    assert figures["pump_ps"] == pytest.approx(2 * 400 / 66, rel=1e-6)
    assert figures["stray_fc"] == pytest.approx(1.5, rel=1e-6)


def test_static_error_on_the_up_side():
    # -1.2 fC at equal widths puts the zero where UP is the wider pulse, at the 66 uA source
    figures = static_error(*steps(stray=-2e-15))
    assert figures["spe_ps"] == pytest.approx(-5 + 1.2e-15 / 66e-6 * 1e12, abs=1e-6)
    assert figures["pump_ps"] == pytest.approx(-2 * 400 / 66, rel=1e-6)
    assert figures["stray_fc"] == pytest.approx(-2, rel=1e-6)


def test_static_error_with_detector_gain():
    # UP minus DN growing 1.04 ps a ps of skew scales every term in skew
    up, down, charges, skews, mismatch, sink = steps()
    figures = static_error(up, down, charges, skews / 1.04, mismatch, sink)
    assert figures["path_ps"] == pytest.approx(-5 / 1.04, abs=1e-6)
    assert figures["spe_ps"] == pytest.approx(-19.0625 / 1.04, abs=1e-6)


def test_static_error_with_bad_dc_currents_fails():
    up, down, charges, skews, mismatch, sink = steps()
    for bad in ((float("nan"), sink), (mismatch, float("nan")), (mismatch, 0.0), (-2 * sink, sink)):
        with pytest.raises(ValueError):
            static_error(up, down, charges, skews, *bad)


def test_static_error_with_negative_current_fails():
    up, down, charges, skews, mismatch, sink = steps()
    with pytest.raises(ValueError):
        static_error(up, down, -charges, skews, mismatch, sink)


def test_static_error_with_cycles_on_both_sides():
    # a path skew of -30 ps puts the -20 ps cycle on the UP side
    figures = static_error(*steps(path=-30 * PS, skews=np.array([-80, -20]) * PS))
    assert figures["path_ps"] == pytest.approx(-30, abs=1e-6)
    assert figures["spe_ps"] == pytest.approx(-30 - 0.9e-15 / 64e-6 * 1e12, abs=1e-6)
    assert figures["sink_ua"] == pytest.approx(64, rel=1e-6)


def test_static_error_needs_two_different_cycles():
    up, down, charges, skews, mismatch, sink = steps()
    with pytest.raises(ValueError):
        static_error(up, down, charges[:2], skews, mismatch, sink)
    with pytest.raises(ValueError):
        static_error(*steps(skews=np.array([-60, -60]) * PS))
    with pytest.raises(ValueError):
        static_error(up[:1], down[:1], charges[:1], skews[:1], mismatch, sink)


def waveform(time, rises, falls, edge=20 * PS, high=1.2):
    """Pulses with linear edges, crossing high/2 at the given times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value = np.maximum(value, high * np.clip(np.minimum((time - rise) / edge, (fall - time) / edge) + 0.5, 0, 1))
    return value


def point_table(stray=1e-15, fb_buffer=83 * PS, armed=True, dn_at_start=False):
    """An ideal detector and pump at the bench's skews: equal currents, 300 ps of reset overlap."""
    time = np.arange(0, 5.5e-9, 1 * PS)
    ref = 0.5e-9 + np.arange(SKEWS.size) * PERIOD + 80 * PS
    fb = ref + SKEWS
    up_rise, dn_rise = ref + 100 * PS, fb + 100 * PS
    reset = np.maximum(up_rise, dn_rise) + 300 * PS
    current = 50 * UA * (waveform(time, up_rise, reset, high=1) - waveform(time, dn_rise, reset, high=1))
    for edge in reset:
        current += stray / (50 * PS) * ((time > edge) & (time < edge + 50 * PS))
    table = {"time": time, "v(ref)": waveform(time, ref, ref + PERIOD / 2),
             "v(fb)": waveform(time, fb, fb + PERIOD / 2),
             "v(t0)": waveform(time, ref - 80 * PS, ref + PERIOD / 2, edge=200 * PS),
             "v(t8)": waveform(time, fb - fb_buffer, fb + PERIOD / 2, edge=200 * PS),
             "v(up)": waveform(time, up_rise, reset),
             "v(dn)": waveform(time, np.append(dn_rise, -1e-9), np.append(reset, 0.2e-9 if dn_at_start else -1e-9)),
             "v(vcp)": np.full_like(time, 0.55), "i(vmeter)": current,
             "v(xpoint.xpd.arm)": np.full_like(time, 1.2 if armed else 0.0)}
    return table


def test_measure_point_known_answer():
    figures = measure_point(point_table(), "lock", [1, 2], PERIOD, 1.2, (0.0, 50 * UA))
    # 1 fC at equal widths on a 50 uA sink is 20 ps with FB early
    assert figures["spe_ps"] == pytest.approx(-20, abs=0.3)
    assert figures["path_ps"] == pytest.approx(0, abs=0.3)
    assert figures["reset_ps"] == pytest.approx(300, abs=0.5)
    assert figures["sink_ua"] == pytest.approx(50, rel=0.01)
    assert figures["dummy_ps"] == pytest.approx(3, abs=0.3)
    assert figures["mismatch_pct"] == 0


def test_measure_point_needs_an_armed_detector():
    with pytest.raises(ValueError):
        measure_point(point_table(armed=False), "lock", [1, 2], PERIOD, 1.2, (0.0, 50 * UA))


def test_measure_point_fails_with_dn_set_at_the_start():
    with pytest.raises(ValueError):
        measure_point(point_table(dn_at_start=True), "lock", [1, 2], PERIOD, 1.2, (0.0, 50 * UA))


def test_cycle_charge_of_a_constant_current():
    time = np.linspace(0, 10e-9, 10001)
    current = np.full_like(time, 2 * UA)
    charge = cycle_charge(time, current, [3e-9, 5e-9], 1e-9)
    assert charge == pytest.approx([2e-15, 2e-15], rel=1e-6)


def test_cycle_charge_keeps_the_sign():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 3e-9) & (time < 3.4e-9), -10 * UA, 0.0)
    assert cycle_charge(time, current, [3e-9], 1e-9)[0] == pytest.approx(-4e-15, rel=1e-2)


def test_cycle_past_the_end_of_the_run_fails():
    time = np.linspace(0, 10e-9, 10001)
    with pytest.raises(ValueError):
        cycle_charge(time, np.zeros_like(time), [9.5e-9], 1e-9)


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


def test_nearest_edges_pairs_and_fails_when_missing():
    edges = np.array([1.0e-9, 2.7e-9, 4.3e-9])
    assert nearest_edges(edges, [2.6e-9, 4.4e-9], 1e-9, "FB") == pytest.approx([2.7e-9, 4.3e-9])
    with pytest.raises(ValueError):
        nearest_edges(edges, [6e-9], 1e-9, "FB")


def test_schedule_places_fb_at_each_skew():
    ref, fb, measured = schedule(PERIOD)
    assert np.diff(ref) == pytest.approx(np.full(ref.size - 1, PERIOD))
    assert fb - ref == pytest.approx(SKEWS)
    assert measured == list(range(1, SKEWS.size))


def test_stimulus_keeps_every_pulse():
    (tap0, tap8), measured, stop = stimulus(PERIOD, 1.2)
    ref, fb, _ = schedule(PERIOD)
    assert len(tap0) == len(tap8) == 1 + 4 * fb.size
    assert np.array(tap8)[2::4, 0] == pytest.approx(fb + RAMP / 2)
    assert np.array(tap0)[2::4, 0] == pytest.approx(ref + RAMP / 2)
    assert stop > ref[measured[-1]] + 0.75 * PERIOD


def test_point_commands_set_the_point_and_run_it():
    stimuli, _, stop = stimulus(PERIOD, 1.2)
    lines = point_commands("low600", 2, 0.4321, stimuli, stop, 1.2).splitlines()
    assert "alter @vb0[dc] = 0" in lines and "alter @vb1[dc] = 1.2" in lines
    assert "alter @vlevel[dc] = 0.4321" in lines
    tap8 = next(line for line in lines if line.startswith("alter @vt8[pwl]")).split("[", 2)[2].split()[:-1]
    assert [float(word) for word in tap8[2:4]] == pytest.approx(list(stimuli[1][1]), rel=1e-5)
    tran = next(line for line in lines if line.startswith("tran ")).split()
    assert float(tran[2]) == pytest.approx(stop, rel=1e-6)
    assert float(tran[4]) == pytest.approx(MAX_STEP, rel=1e-3)
    written = next(number for number, line in enumerate(lines) if line.startswith("wrdata pdcp_low600.txt"))
    assert lines.index("destroy all") > written


def test_measured_skews_are_early_and_apart():
    _, _, measured = schedule(PERIOD)
    assert np.all(SKEWS[measured] < -10 * PS)
    assert np.ptp(SKEWS[measured]) > 40 * PS


def test_pwl_points_known_answer_and_overlap():
    points = pwl_points([(1e-9, 2e-9)], 0.2e-9, 1.2)
    assert np.array(points) == pytest.approx(np.array([(0, 0), (0.9e-9, 0), (1.1e-9, 1.2), (1.9e-9, 1.2), (2.1e-9, 0)]))
    with pytest.raises(ValueError):
        pwl_points([(1e-9, 2e-9), (2.05e-9, 3e-9)], 0.2e-9, 1.2)


def test_pump_currents_from_the_log():
    log = "pdcp_pump lock 1.5e-07 4.9e-05\npdcp_pump top -2e-07 9.5e-05\n"
    currents = pump_currents(log, ["top", "lock"])
    assert currents == {"top": (-2e-07, 9.5e-05), "lock": (1.5e-07, 4.9e-05)}
    for bad in ("pdcp_pump lock 1.5e-07 4.9e-05\n", log + "pdcp_pump lock 1e-07 4e-05\n",
                log.replace("9.5e-05", "-9.5e-05"), log.replace("-2e-07", "2e-04")):
        with pytest.raises(ValueError):
            pump_currents(bad, ["top", "lock"])


def test_window_from_the_log():
    log = "Circuit: pdcp\npdcp_window 0.4977 0.6999 0.5109 0.6831\nNo. of Data Rows : 10\n"
    keep, acquire = window(log)
    assert keep == pytest.approx((0.4977, 0.6999))
    assert acquire == pytest.approx((0.5109, 0.6831))
    for bad in ("no window here\n", "pdcp_window 0.4977 0.6999\n", "pdcp_window 0.5109 0.6831 0.4977 0.6999\n",
                "pdcp_window 0.6999 0.4977 0.5109 0.6831\n", "pdcp_window 0.4977 0.6999 0.6831 0.5109\n",
                "pdcp_window 0.4977 0.6999 0.5109 nan?\n", "pdcp_window 0.4977 0.6999 0.4960 0.6831\n",
                "pdcp_window 0.4977 0.6999 0.5109 0.6831\n" * 2):
        with pytest.raises(ValueError):
            window(bad)


# line delay at the keep window's top, middle and bottom: band 00 spans 650 to 400 MHz there,
# band 01 430 to 265 MHz
TRIPS = (0.50, 0.70)
KEEP = (0.485, 0.715)
STEPS = [0.715, 0.60, 0.485]


def line(*frequencies_mhz):
    return STEPS, [1e-6 / frequency for frequency in frequencies_mhz]


TABLES = {0: line(650, 520, 400), 1: line(430, 350, 265)}


def test_band_choice_keeps_the_fastest_band_inside_the_trips():
    band, voltage = band_choice(TABLES, TRIPS, 600e6)
    assert band == 0
    assert voltage == pytest.approx(0.715 - 0.115 * 50 / 130, abs=1e-6)
    # 450 MHz in band 00 lies at 0.533 V, inside the trips
    assert band_choice(TABLES, TRIPS, 450e6)[0] == 0
    # 300 MHz is below band 00's bottom edge, and band 01 holds it at 0.532 V
    band, voltage = band_choice(TABLES, TRIPS, 300e6)
    assert band == 1
    assert voltage == pytest.approx(0.485 + 0.115 * 35 / 85, abs=1e-6)


def test_band_choice_steps_on_below_the_low_trip():
    # 410 MHz is reached in band 00 at 0.495 V, under the low trip, so the search moves on
    assert band_choice(TABLES, TRIPS, 410e6)[0] == 1
    assert band_choice({0: TABLES[0]}, TRIPS, 410e6) is None


def test_band_choice_fails_above_the_high_trip_and_in_a_gap():
    with pytest.raises(ValueError):
        band_choice(TABLES, TRIPS, 645e6)
    with pytest.raises(ValueError):
        band_choice(TABLES, TRIPS, 700e6)
    with pytest.raises(ValueError):
        band_choice({0: TABLES[0], 1: line(330, 300, 250)}, TRIPS, 380e6)


def test_offset_trips_move_the_low_trip_and_open_the_high_one():
    assert offset_trips((0.51, 0.68), -WINDOW_MARGIN) == pytest.approx((0.495, 0.695))
    assert offset_trips((0.51, 0.68), WINDOW_MARGIN) == pytest.approx((0.525, 0.695))


def test_edge_point_inside_the_range_and_moved_in():
    # band 00's bottom edge runs at 400 MHz, inside the range; its top at 650 MHz is moved in
    assert edge_point(TABLES[0], KEEP[0], 300e6) == pytest.approx((0.485, 400e6))
    voltage, frequency = edge_point(TABLES[0], KEEP[1], 600e6)
    assert frequency == 600e6
    assert voltage == pytest.approx(0.715 - 0.115 * 50 / 130, abs=1e-6)
    assert edge_point(TABLES[1], KEEP[1], 600e6) == pytest.approx((0.715, 430e6))
    voltage, frequency = edge_point(TABLES[1], KEEP[0], 300e6)
    assert frequency == 300e6 and voltage > KEEP[0]
    with pytest.raises(ValueError):
        edge_point(TABLES[0], 0.47, 300e6)


def test_line_frequency_between_and_just_past_the_steps():
    assert line_frequency(TABLES[0], 0.60, EDGE_REACH) == pytest.approx(520e6)
    assert line_frequency(TABLES[0], 0.6575, EDGE_REACH) == pytest.approx(585e6)
    # a sample's edge 5 mV below the table's bottom step, on the line of the two lowest steps
    assert line_frequency(TABLES[0], 0.480, EDGE_REACH) == pytest.approx(400e6 - 120e6 * 5 / 115)
    assert line_frequency(TABLES[0], 0.720, EDGE_REACH) == pytest.approx(650e6 + 130e6 * 5 / 115)
    with pytest.raises(ValueError):
        line_frequency(TABLES[0], 0.73, EDGE_REACH)


# acquire window inside the keep window, 35 mV and 30 mV in from the keep edges
ACQUIRE = (0.520, 0.685)
# 450 MHz lies in band 00 at 0.4994 V, under the acquire trip, so the search keeps band 01 there
FAST = {0: line(650, 520, 440), 1: line(480, 350, 265)}
# 450 MHz lies in band 00 at 0.5329 V and 300 MHz in band 01 at 0.5324 V, both within 15 mV above
# the acquire trip
SLOW = {0: line(650, 520, 400), 1: line(480, 350, 265), 2: line(330, 260, 200)}


def test_plan_names_every_point_and_merges_the_same_bias():
    points = plan(TABLES, (0.505, 0.685), KEEP)
    assert set(points) == {"lock300", "lock450", "lock600", "high300", "low450", "high450", "low600"}
    assert RULE_POINT in points
    assert points["lock300"][0] == 1 and points["lock600"][0] == 0
    assert points["high300"] == pytest.approx((1, 0.715, 430e6))
    assert points["low600"] == pytest.approx((0, 0.485, 400e6))
    assert points["high450"] == pytest.approx(points["lock600"])
    runs = distinct(points)
    assert sorted(len(names) for names in runs.values()) == [1, 1, 1, 2, 2]
    assert {name for names in runs.values() for name in names} == set(points)


def test_plan_picks_bands_on_the_acquire_trips():
    # 450 MHz in band 00 lies inside the keep window but under the acquire trip
    points = plan(FAST, (0.505, 0.690), KEEP)
    assert points["lock450"] == pytest.approx((1, 0.60 + 0.115 * 100 / 130, 450e6))
    assert points["lock600"] == pytest.approx((0, 0.715 - 0.115 * 50 / 130, 600e6))
    # keep window edges in the kept bands: band 01's bottom edge runs at 265 MHz, moved in to 300 MHz
    assert points["low450"] == pytest.approx(points["lock300"])
    assert points["low600"] == pytest.approx((0, 0.485, 440e6))
    assert points["high300"] == pytest.approx((1, 0.715, 480e6))
    # on the keep window's low trip the same frequency would have stayed in band 00
    assert band_choice(FAST, (0.485, 0.690), 450e6)[0] == 0


def test_plan_adds_the_faster_band_within_the_offset_below_the_trip():
    points = plan(FAST, (0.505, 0.690), KEEP)
    # band 00 holds 450 MHz 5.6 mV under the trip, so a comparator tripping low keeps it
    assert points["lock450_fast"] == pytest.approx((0, 0.485 + 0.115 * 10 / 80, 450e6))
    assert not any(name.endswith("_slow") for name in points)
    assert "lock300_fast" not in points and "lock600_fast" not in points
    # 15.6 mV under the trip it is out of the comparator's reach
    assert "lock450_fast" not in plan(FAST, (0.515, 0.690), KEEP)


def test_plan_adds_the_slower_band_within_the_offset_above_the_trip():
    points = plan(SLOW, ACQUIRE, KEEP)
    assert points["lock300"] == pytest.approx((1, 0.485 + 0.115 * 35 / 85, 300e6))
    assert points["lock300_slow"] == pytest.approx((2, 0.60 + 0.115 * 40 / 70, 300e6))
    assert points["lock450"] == pytest.approx((0, 0.485 + 0.115 * 50 / 120, 450e6))
    assert points["lock450_slow"] == pytest.approx((1, 0.60 + 0.115 * 100 / 130, 450e6))
    assert "lock600_slow" not in points
    assert not any(name.endswith("_fast") for name in points)
    # with the trip 3 mV lower both lock points lie more than 15 mV above it
    assert not any(name.endswith("_slow") for name in plan(SLOW, (0.517, 0.685), KEEP))


def test_plan_gives_every_sample_the_same_bands():
    nominal = plan(SLOW, ACQUIRE, KEEP)
    for shift in (-0.004, 0.004):
        sample = plan(SLOW, ACQUIRE, (KEEP[0] + shift, KEEP[1] + shift))
        assert set(sample) == set(nominal)
        assert all(sample[name][0] == nominal[name][0] for name in nominal)
        assert sample["lock300"] == pytest.approx(nominal["lock300"])
        assert sample["lock450_slow"] == pytest.approx(nominal["lock450_slow"])


def test_plan_fails_without_the_slower_band():
    with pytest.raises(ValueError):
        plan({0: SLOW[0], 1: SLOW[1]}, ACQUIRE, KEEP)


def test_plan_fails_when_a_frequency_has_no_band():
    with pytest.raises(ValueError):
        plan({0: TABLES[0]}, TRIPS, KEEP)


NOMINAL = {"tt": ((0.4977, 0.6999), (0.5109, 0.6831)), "ss_hot": ((0.4602, 0.6554), (0.4728, 0.6393))}


def test_line_table_round_trip(tmp_path):
    text = table_text({"tt": TABLES, "ss_hot": {0: TABLES[0]}}, NOMINAL)
    assert text.startswith("# ") and "Generated" in text
    assert parse_trips(text) == NOMINAL
    found = parse_tables(text)
    assert sorted(found) == ["ss_hot", "tt"] and sorted(found["tt"]) == [0, 1]
    for band, (vctrl, delays) in TABLES.items():
        assert found["tt"][band][0] == vctrl
        assert found["tt"][band][1] == pytest.approx(delays, rel=1e-12)
    path = tmp_path / "line.toml"
    path.write_text(text)
    tables, trips = corner_tables("tt", path)
    assert sorted(tables) == [0, 1] and trips == NOMINAL["tt"]
    with pytest.raises(BenchError):
        corner_tables("ff_cold", path)
    with pytest.raises(BenchError):
        corner_tables("tt", tmp_path / "none.toml")


def test_line_table_rejects_a_bad_entry():
    with pytest.raises(ValueError):
        parse_tables("[tt.band00]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0]\n")
    with pytest.raises(ValueError):
        parse_tables("[tt.band4]\nvctrl_v = [0.7, 0.5]\ndelay_ns = [1.0, 2.0]\n")
    with pytest.raises(ValueError):
        parse_tables("[tt]\ntrip_low_v = 0.4977\n")


def test_line_table_rejects_garbled_trips():
    text = table_text({"tt": TABLES}, {"tt": NOMINAL["tt"]})
    for old, new in (("acquire_low_v = 0.5109\n", ""), ("acquire_high_v = 0.6831", "acquire_high_v = '0.6831'"),
                     ("acquire_low_v = 0.5109", "acquire_low_v = 0.4901"),
                     ("keep_high_v = 0.6999", "keep_high_v = 0.6801"), ("keep_low_v", "trip_low_v")):
        assert old in text
        with pytest.raises(ValueError):
            parse_trips(text.replace(old, new))


def test_table_drift_is_the_largest_signed_change():
    assert table_drift(TABLES, TABLES) == 0
    slower = {0: TABLES[0], 1: (STEPS, [delay * 1.003 for delay in TABLES[1][1]])}
    assert table_drift(slower, TABLES) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        table_drift({0: TABLES[0]}, TABLES)


def test_trip_drift_is_the_largest_signed_change_in_either_order():
    fresh = ((0.4977, 0.6994), (0.5117, 0.6831))
    assert trip_drift(NOMINAL["tt"], NOMINAL["tt"]) == 0
    # the keep high reference 0.5 mV down, the acquire low one 0.8 mV up
    assert trip_drift(fresh, NOMINAL["tt"]) == pytest.approx(0.8)
    assert trip_drift(NOMINAL["tt"], fresh) == pytest.approx(-0.8)
    lower = ((0.4977, 0.6987), (0.5117, 0.6831))
    assert trip_drift(lower, NOMINAL["tt"]) == pytest.approx(-1.2)


def test_collect_writes_every_corner_and_fails_on_a_missing_run(tmp_path):
    for corner in ("tt", "ss_hot"):
        folder = tmp_path / "spec" / "pdcp" / corner
        folder.mkdir(parents=True)
        (folder / "line_table.toml").write_text(table_text({corner: TABLES}, {corner: NOMINAL[corner]}))
    path = tmp_path / "pdcp_line.toml"
    collect(tmp_path, ("tt", "ss_hot"), path)
    assert sorted(parse_tables(path.read_text())) == ["ss_hot", "tt"]
    assert parse_trips(path.read_text()) == NOMINAL
    with pytest.raises(BenchError):
        collect(tmp_path, ("tt", "ff_cold"), path)


NETLIST = """.subckt cp UP UPB DN DNB B0 B1 IB VCP VDD VSS
XMNS nsnk nref VSS VSS sg13_lv_nmos w=16u l=2u ng=8 m=1
XMDN VCP gdn nsnk VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCI idle VSS cap_cmim w=8u l=8u m=1
XCW3 VCP VSS cparasitic C=10f
x1 ena B1 B0 VDD VSS sg13g2_nor2_1
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends sg13g2_inv_1
.subckt pbuf IN OUT VDD VSS
XMN1 n1 IN VSS VSS sg13_lv_nmos w=1.2u l=0.32u ng=1 m=1
.ends
"""


def masked(group):
    return [line.split()[0] for line in keep_mismatch(NETLIST, group).splitlines() if line.endswith("mm_ok=0")]


def test_keep_mismatch_turns_off_every_other_group():
    assert masked("mirrors") == ["XMDN", "XCI", "XN0", "XMN1"]
    assert masked("switches") == ["XMNS", "XCI", "XN0", "XMN1"]
    assert masked("detector") == ["XMNS", "XMDN", "XCI", "XMN1"]
    assert masked("buffers") == ["XMNS", "XMDN", "XCI", "XN0"]
    assert masked("rest") == ["XMNS", "XMDN", "XN0", "XMN1"]


def test_keep_mismatch_leaves_subcircuit_calls_and_fails_on_an_unknown_group():
    text = keep_mismatch(NETLIST, "mirrors")
    assert "x1 ena B1 B0 VDD VSS sg13g2_nor2_1\n" in text
    assert "XCW3 VCP VSS cparasitic C=10f\n" in text
    with pytest.raises(ValueError):
        keep_mismatch(NETLIST, "nokit")


def line_run(spurious=True):
    """PH0 and FB of a line delay run at two steps, 1.5 and 2.0 ns, with an FB crossing just after
    the supply ramp."""
    time = np.arange(0, 40e-9, 5 * PS)
    steps = [dict(band=0, vctrl=0.7, period=6e-9, start=10e-9), dict(band=0, vctrl=0.5, period=6e-9, start=24e-9)]
    ph0_rises = [10.5e-9, 24.5e-9]
    fb_rises = [12.0e-9, 26.5e-9]
    fb = waveform(time, fb_rises, [rise + 3e-9 for rise in fb_rises])
    if spurious:
        fb = np.maximum(fb, waveform(time, [2.02e-9], [2.5e-9]))
    table = {"time": time, "v(ph0)": waveform(time, ph0_rises, [rise + 3e-9 for rise in ph0_rises]), "v(fb)": fb}
    return table, steps


def test_step_delays_skip_the_supply_ramp():
    for spurious in (True, False):
        table, steps = line_run(spurious)
        vctrl, delays = step_delays(table, steps, 0.6)
        assert vctrl == [0.7, 0.5]
        assert delays == pytest.approx([1.5e-9, 2.0e-9], abs=1 * PS)


def test_step_delays_fail_on_a_lost_edge():
    table, steps = line_run()
    table["v(fb)"] = np.where(table["time"] > 20e-9, 0.0, table["v(fb)"])
    with pytest.raises(Exception):
        step_delays(table, steps, 0.6)


def test_every_point_of_the_committed_table_has_its_row_and_no_more():
    root = Path(__file__).resolve().parent.parent
    text = (root / "tb" / "pdcp_line.toml").read_text()
    rows = {row["figure"]: row for row in tomllib.loads((root / "signoff" / "hundel.toml").read_text())["spec"]
            if row["figure"].startswith("pdcp.spe_")}
    tables, trips = parse_tables(text), parse_trips(text)
    named = set()
    for corner, (keep, acquire) in trips.items():
        points = plan(tables[corner], acquire, (keep[0] - WINDOW_MARGIN, keep[1] + WINDOW_MARGIN))
        for name in points:
            if name == RULE_POINT:
                continue
            figure = f"pdcp.spe_{name}_ps"
            assert figure in rows, f"{name} at {corner} has no row"
            assert corner in rows[figure]["corners"], f"the row of {name} leaves out {corner}"
            named.add((figure, corner))
    for figure, row in rows.items():
        for corner in row["corners"]:
            assert (figure, corner) in named, f"{figure} has no point at {corner}"
