import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from window_drift import control_at, drift, read_figures, read_run, read_tables  # noqa: E402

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
