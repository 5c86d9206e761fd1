import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from window_drift import (closing_rate, control_at, control_for_delay, drift, drift_margin, drift_points_at,  # noqa: E402
                          ladder_geometry, other_temperature, read_figures, read_run, read_tables,
                          resistor_sigma, rppd_coefficients, step_sigma)

VCTRL = np.array([0.51, 0.55, 0.60, 0.65, 0.69])


def delay_of(vctrl, band, shift=0.0):
    """Line delay that falls with VCTRL, band 0 fastest; shift moves the curve along VCTRL."""
    return (band + 1) * (3e-9 - 10e-9 * (vctrl - shift - 0.5))


def run(shift=0.0, vlo=0.50, vhi=0.70, bands=4):
    figures = dict(vlo_trip_v=vlo, vhi_trip_v=vhi, window_lo_v=0.51, window_hi_v=0.69)
    tables = {band: (VCTRL.copy(), delay_of(VCTRL, band, shift)) for band in range(bands)}
    return dict(figures=figures, tables=tables)


def test_known_drift():
    # the line needs 10 mV more VCTRL after 20 K and the trips fall by 8 and 6 mV
    rows = drift(run(), 27, run(shift=0.010, vlo=0.492, vhi=0.694), 47)
    assert len(rows) >= 8
    for row in rows:
        assert row["low"] == pytest.approx((0.010 + 0.008) / 20, rel=1e-6)
        assert row["high"] == pytest.approx((-0.006 - 0.010) / 20, rel=1e-6)


def test_cooling_flips_the_sign():
    warm = drift(run(), 27, run(shift=0.010, vlo=0.492), 47)
    cold = drift(run(), 27, run(shift=0.010, vlo=0.492), 7)
    assert warm[0]["low"] == pytest.approx(-cold[0]["low"], rel=1e-9)
    assert warm[0]["low"] > 0


def test_points_cover_edges_and_lock_points():
    rows = drift(run(), 27, run(shift=0.005), 47)
    names = {(row["band"], row["name"]) for row in rows}
    assert (0, "slow end") in names and (3, "fast end") in names
    # band 0 runs from 2.9 ns to 1.1 ns: 450 and 600 MHz lie inside, 300 MHz does not
    assert (0, "600 MHz") in names and (0, "450 MHz") in names and (0, "300 MHz") not in names
    assert rows[0]["name"] == "slow end" and rows[0]["delay"] == pytest.approx(2.9e-9, rel=1e-9)


def test_control_at_inside_and_beyond():
    delay = delay_of(VCTRL, 0)
    assert control_at(VCTRL, delay, 2e-9) == pytest.approx(0.6, abs=1e-9)
    assert control_at(VCTRL, delay, 3.0e-9) == pytest.approx(0.5, abs=1e-9)
    assert control_at(VCTRL, delay, 1.0e-9) == pytest.approx(0.7, abs=1e-9)
    assert control_at(VCTRL[::-1], delay[::-1], 2e-9) == pytest.approx(0.6, abs=1e-9)


def test_flat_delay_fails():
    with pytest.raises(ValueError):
        control_at(VCTRL, np.full(VCTRL.shape, 2e-9), 2e-9)


def test_same_temperature_or_missing_band_fails():
    with pytest.raises(ValueError):
        drift(run(), 27, run(), 27)
    with pytest.raises(ValueError):
        drift(run(), 27, run(bands=3), 47)


def test_figures_and_table_from_text(tmp_path):
    text = "fmin_mhz = 164.6\nvlo_trip_v = 0.4977\nvhi_trip_v = 0.6999\nwindow_lo_v = 0.5127\nwindow_hi_v = 0.6849\n"
    assert read_figures(text)["vhi_trip_v"] == pytest.approx(0.6999)
    with pytest.raises(ValueError):
        read_figures(text.replace("vhi_trip_v", "other"))
    with pytest.raises(ValueError):
        read_figures(text + "cpu_s = fast\n")
    table = ("band vctrl_v delay_ns energy_pj ib_ua\n0 1.2000 0.7 2.7 855\n0 0.6849 0.99 2.0 435\n"
             "0 0.5127 2.0 2.4 257\n1 1.2000 1.0 2.7 855\n1 0.6849 1.5 2.0 435\n1 0.5127 3.2 2.4 257\n")
    tables = read_tables(table, 0.6850)
    assert list(tables[1][0]) == pytest.approx([0.5127, 0.6849])
    assert list(tables[0][1]) == pytest.approx([2.0e-9, 0.99e-9])
    with pytest.raises(ValueError):
        read_tables(table.replace("0 0.5127 2.0", "0 0.5127 two"), 0.6850)
    with pytest.raises(ValueError):
        read_tables("vctrl delay\n", 0.6850)
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(OSError):
        read_run(tmp_path)
    (tmp_path / "tuning_table.txt").write_text(table)
    assert sorted(read_run(tmp_path)["tables"]) == [0, 1]


def line_pair(moved, first=0.50):
    """Two line points 20 mV apart whose straight line reaches 2.0 ns at VCTRL = moved."""
    return [(first, 2.0e-9 + 50e-9 * (moved - first)), (first + 0.02, 2.0e-9 + 50e-9 * (moved - first - 0.02))]


def test_closing_rate_known_answers():
    # low side: VCTRL moves from 0.510 to 0.520 V and the trip falls from 0.500 to 0.498 V over 20 K
    low = closing_rate("low", 0.510, 2.0e-9, 0.500, line_pair(0.520), 0.498, 20)
    assert low == pytest.approx(0.012 / 20, rel=1e-6)
    # high side: VCTRL 0.680 to 0.690 V, trip 0.700 to 0.696 V
    high = closing_rate("high", 0.680, 2.0e-9, 0.700, line_pair(0.690, 0.68), 0.696, 20)
    assert high == pytest.approx(0.014 / 20, rel=1e-6)
    # a trip that rises instead takes away from VCTRL's own move
    assert closing_rate("low", 0.510, 2.0e-9, 0.500, line_pair(0.520), 0.502, 20) == pytest.approx(0.008 / 20)
    # cooling by 20 K gives the same size
    assert closing_rate("low", 0.510, 2.0e-9, 0.500, line_pair(0.520), 0.498, -20) == pytest.approx(low)


def test_closing_rate_bad_input_fails():
    with pytest.raises(ValueError):
        closing_rate("middle", 0.51, 2e-9, 0.5, line_pair(0.52), 0.498, 20)
    with pytest.raises(ValueError):
        closing_rate("low", 0.51, 2e-9, 0.5, line_pair(0.52), 0.498, 0)
    with pytest.raises(ValueError):
        closing_rate("low", float("nan"), 2e-9, 0.5, line_pair(0.52), 0.498, 20)


def test_control_for_delay_reach_and_order():
    assert control_for_delay(line_pair(0.51), 2e-9) == pytest.approx(0.51)
    assert control_for_delay(line_pair(0.51)[::-1], 2e-9) == pytest.approx(0.51)
    assert control_for_delay(line_pair(0.535), 2e-9) == pytest.approx(0.535)
    with pytest.raises(ValueError):
        control_for_delay(line_pair(0.545), 2e-9)
    with pytest.raises(ValueError):
        control_for_delay([(0.50, 2.0e-9), (0.52, 2.1e-9)], 2e-9)
    with pytest.raises(ValueError):
        control_for_delay([(0.50, float("nan")), (0.52, 2.1e-9)], 2e-9)


def test_drift_margin_known_answer():
    # 13.9 mV less 20 K at 0.6 mV/K less three times 0.1 mV
    assert drift_margin(0.0139, 0.6e-3, 0.1e-3) == pytest.approx(1.6e-3, rel=1e-6)
    assert drift_margin(0.0139, 0.7e-3, 0.1e-3) == pytest.approx(-0.4e-3, rel=1e-6)
    for gap, rate, sigma in ((-0.0139, 0.6e-3, 0.1e-3), (0.0139, -0.6e-3, 0.1e-3), (0.0139, 0.6e-3, float("nan"))):
        with pytest.raises(ValueError):
            drift_margin(gap, rate, sigma)


def test_other_temperature_towards_room():
    assert other_temperature(27) == 47
    assert other_temperature(125) == 105
    assert other_temperature(-40) == -20


def test_drift_points_order():
    bands = (0, 1, 2, 3)
    assert drift_points_at(0.51, 0.68, 0.0, bands) == [(0, 0.68), (0, 0.51), (1, 0.51), (2, 0.51), (3, 0.51)]
    moved = drift_points_at(0.51, 0.68, -0.02, bands)
    assert [band for band, _ in moved] == [0, 0, 0, 0, 1, 1, 2, 2, 3, 3]
    assert [control for _, control in moved] == pytest.approx([0.68, 0.66, 0.51, 0.49] + [0.51, 0.49] * 3)
    warming = drift_points_at(0.51, 0.68, 0.02)
    assert [band for band, _ in warming] == [0] * 4
    assert [control for _, control in warming] == pytest.approx([0.70, 0.68, 0.53, 0.51])


KIT = """.subckt rhigh 1 2 bn
+smm_rsh=5
+smm_w=0.01
+smm_l=0.01
.ends rhigh
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute
+smm_l=0.02  ; absolute
.ends rppd
"""

NETLIST = """.subckt vwin VCTRL CK ACQ VLO VHI VDD VSS
XRtop VDD refhi VSS rppd w=0.5e-6 l=97u m=1 b=0
XRhia refhi acqhi VSS rppd w=1e-6 l=6.4u m=1 b=0
XRmid acqhi acqlo VSS rppd w=0.5e-6 l=33.2u m=1 b=0
XRloa acqlo reflo VSS rppd w=1.0u l=4.9u m=1 b=0
XRb reflo vgsd VSS rppd w=0.5e-6 l=43u m=1 b=0
.ends
"""


def test_kit_coefficients_from_the_rppd_card():
    assert rppd_coefficients(KIT) == {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.02}
    with pytest.raises(ValueError):
        rppd_coefficients(KIT.replace("+smm_l=0.02", ""))
    with pytest.raises(ValueError):
        rppd_coefficients(KIT.replace("rppd", "rsil"))


def test_ladder_geometry_from_the_netlist():
    geometry = ladder_geometry(NETLIST)
    assert geometry["Rhia"] == pytest.approx((1.0, 6.4))
    assert geometry["Rloa"] == pytest.approx((1.0, 4.9))
    with pytest.raises(ValueError):
        ladder_geometry(NETLIST.replace("XRloa", "XRother"))
    with pytest.raises(ValueError):
        ladder_geometry(NETLIST.replace("l=4.9u m=1", "l=4.9u m=2"))
    with pytest.raises(ValueError):
        ladder_geometry(NETLIST.replace("l=4.9u", "l=4.9q"))


def test_resistor_and_step_sigma_known_answers():
    coefficients = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}
    # 1.0 um body (0.994 drawn) by 4 um: rsh 0.75%, width 0.5%, length 0.25%
    assert resistor_sigma(0.994, 4.0, coefficients) == pytest.approx(math.sqrt(0.0075**2 + 0.005**2 + 0.0025**2))
    # twice the width and length halves it
    assert resistor_sigma(1.994, 8.0, coefficients) < 0.5 * resistor_sigma(0.994, 4.0, coefficients) * 1.01
    # two equal resistors: each counts with half its sigma
    one = resistor_sigma(0.994, 4.0, coefficients)
    assert step_sigma({"a": (0.994, 4.0), "b": (0.994, 4.0)}, coefficients, "a") == pytest.approx(one / math.sqrt(2))
    # a short step in a long ladder is nearly its own resistor's sigma
    short = step_sigma(ladder_geometry(NETLIST), coefficients, "Rloa")
    assert resistor_sigma(1.0, 4.9, coefficients) < short < 1.1 * resistor_sigma(1.0, 4.9, coefficients)
    with pytest.raises(ValueError):
        step_sigma(ladder_geometry(NETLIST), coefficients, "Rnone")
    with pytest.raises(ValueError):
        resistor_sigma(0.0, 4.0, coefficients)
