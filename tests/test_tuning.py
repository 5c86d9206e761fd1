import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from bench import BenchError  # noqa: E402
from tuning import (control_points, edge_delays, range_figures, schedule, starving_device,  # noqa: E402
                    tuning_figures, window_bounds)

VCTRL = np.arange(0.45, 0.7501, 0.05)
WINDOW = (0.5, 0.7)


def base_delay(vctrl, slow=3e-9, fast=1e-9):
    """Linear delay, slow at 0.5 V and fast at 0.7 V."""
    return slow + (fast - slow) * (vctrl - 0.5) / 0.2


def banded(slow=3e-9, fast=1e-9):
    return {band: (VCTRL, (band + 1) * base_delay(VCTRL, slow, fast)) for band in range(4)}


# known answer

def test_known_tables():
    figures = tuning_figures(banded(), WINDOW)
    assert figures["band0_fmax_mhz"] == pytest.approx(1000, rel=1e-6)
    assert figures["band0_fmin_mhz"] == pytest.approx(1000 / 3, rel=1e-6)
    assert figures["band3_fmax_mhz"] == pytest.approx(250, rel=1e-6)
    assert figures["band3_fmin_mhz"] == pytest.approx(1000 / 12, rel=1e-6)
    assert figures["fmax_mhz"] == pytest.approx(1000, rel=1e-6)
    assert figures["fmin_mhz"] == pytest.approx(1000 / 12, rel=1e-6)
    assert figures["overlap_pct"] == pytest.approx(50, rel=1e-6)
    for band in range(4):
        assert figures[f"band{band}_kdl_ns_per_v"] == pytest.approx(-10 * (band + 1), rel=1e-6)


def test_table_order_does_not_matter():
    tables = {band: (vctrl[::-1], delay[::-1]) for band, (vctrl, delay) in banded().items()}
    assert tuning_figures(tables, WINDOW) == pytest.approx(tuning_figures(banded(), WINDOW))


def test_swapped_bands_are_seen():
    tables = banded()
    tables[0], tables[1] = tables[1], tables[0]
    figures = tuning_figures(tables, WINDOW)
    assert figures["band0_fmax_mhz"] == pytest.approx(500, rel=1e-6)
    assert figures["overlap_pct"] == pytest.approx(0, abs=1e-6)


# acquire window: 2.8 ns and 1.2 ns of base delay at its ends

ACQUIRE = (0.52, 0.68)


def test_range_from_the_acquire_window():
    figures = range_figures(banded(), WINDOW, ACQUIRE)
    assert figures["fmin_mhz"] == pytest.approx(1000 / (4 * 2.8), rel=1e-6)
    assert figures["fmax_mhz"] == pytest.approx(1000 / 1.2, rel=1e-6)
    assert figures["acq_overlap_pct"] == pytest.approx(100 * (2.8 / 2.4 - 1), rel=1e-6)
    assert figures["band1_acq_fmin_mhz"] == pytest.approx(1000 / (2 * 2.8), rel=1e-6)
    assert figures["band1_acq_fmax_mhz"] == pytest.approx(1000 / (2 * 1.2), rel=1e-6)


def test_keep_range_under_its_own_names():
    figures = range_figures(banded(), WINDOW, ACQUIRE)
    assert figures["fmin_keep_mhz"] == pytest.approx(1000 / 12, rel=1e-6)
    assert figures["fmax_keep_mhz"] == pytest.approx(1000, rel=1e-6)
    assert figures["overlap_pct"] == pytest.approx(50, rel=1e-6)
    assert figures["band0_fmax_mhz"] == pytest.approx(1000, rel=1e-6)
    assert figures["band3_kdl_ns_per_v"] == pytest.approx(-40, rel=1e-6)
    assert figures["fmin_mhz"] > 1.05 * figures["fmin_keep_mhz"]
    assert figures["fmax_mhz"] < figures["fmax_keep_mhz"] / 1.05


def test_acquire_worst_pair_in_either_order():
    tables = banded()
    tables[3] = (VCTRL, 8.5 * base_delay(VCTRL))
    last = range_figures(tables, WINDOW, ACQUIRE)["acq_overlap_pct"]
    assert last == pytest.approx(100 * (3 * 2.8 / (8.5 * 1.2) - 1), rel=1e-6)
    tables = banded()
    tables[1] = (VCTRL, 2.2 * base_delay(VCTRL))
    first = range_figures(tables, WINDOW, ACQUIRE)["acq_overlap_pct"]
    assert first == pytest.approx(100 * (2.8 / (2.2 * 1.2) - 1), rel=1e-6)


def test_range_ends_found_in_any_band():
    tables = banded()
    tables[0], tables[3] = tables[3], tables[0]
    figures = range_figures(tables, WINDOW, ACQUIRE)
    assert figures["fmin_mhz"] == pytest.approx(1000 / (4 * 2.8), rel=1e-6)
    assert figures["fmax_mhz"] == pytest.approx(1000 / 1.2, rel=1e-6)


@pytest.mark.parametrize("acquire", [(0.68, 0.52), (0.40, 0.68), (0.52, 0.75), (np.nan, 0.68)])
def test_acquire_window_bad(acquire):
    with pytest.raises(ValueError):
        range_figures(banded(), WINDOW, acquire)


def test_windows_swapped():
    with pytest.raises(ValueError):
        range_figures(banded(), ACQUIRE, WINDOW)


def test_range_with_a_garbled_table():
    tables = banded()
    tables[1] = (VCTRL, np.full(VCTRL.shape, np.nan))
    with pytest.raises(ValueError):
        range_figures(tables, WINDOW, ACQUIRE)


# worst picks in both orders

def test_slowest_and_fastest_found_in_any_band():
    tables = banded()
    tables[0], tables[3] = tables[3], tables[0]
    figures = tuning_figures(tables, WINDOW)
    assert figures["fmin_mhz"] == pytest.approx(1000 / 12, rel=1e-6)
    assert figures["fmax_mhz"] == pytest.approx(1000, rel=1e-6)


def test_worst_overlap_first_pair():
    tables = banded()
    tables[1] = (VCTRL, 2.5 * base_delay(VCTRL))
    figures = tuning_figures(tables, WINDOW)
    assert figures["overlap_pct"] == pytest.approx(100 * (3 / 2.5 - 1), rel=1e-6)


def test_worst_overlap_last_pair():
    tables = banded()
    tables[3] = (VCTRL, 8.5 * base_delay(VCTRL))
    figures = tuning_figures(tables, WINDOW)
    assert figures["overlap_pct"] == pytest.approx(100 * (9 / 8.5 - 1), rel=1e-6)


def test_gap_gives_negative_overlap():
    figures = tuning_figures(banded(slow=1.5e-9, fast=1e-9), WINDOW)
    assert figures["overlap_pct"] == pytest.approx(-25, rel=1e-6)


# missing or garbled input

def test_empty_table():
    tables = banded()
    tables[2] = ([], [])
    with pytest.raises(ValueError):
        tuning_figures(tables, WINDOW)


def test_nan_delay():
    tables = banded()
    delay = tables[1][1].copy()
    delay[3] = math.nan
    tables[1] = (VCTRL, delay)
    with pytest.raises(ValueError):
        tuning_figures(tables, WINDOW)


@pytest.mark.parametrize("window", [(0.4, 0.7), (0.5, 0.8), (0.7, 0.5), (math.nan, 0.7)])
def test_window_outside_or_bad(window):
    with pytest.raises(ValueError):
        tuning_figures(banded(), window)


def test_single_band():
    with pytest.raises(ValueError):
        tuning_figures({0: banded()[0]}, WINDOW)


def test_window_bounds():
    assert window_bounds(0.3) == pytest.approx((0.5, 0.7))
    with pytest.raises(ValueError):
        window_bounds(math.nan)


# edge pairing

def square(time, period, delay):
    return np.where(((time - delay) % period) < period / 2, 1.2, 0.0) * (time >= delay)


def test_edge_pairing():
    time = np.linspace(0, 40e-9, 40001)
    starts, ends = edge_delays(time, square(time, 10e-9, 1e-9), square(time, 10e-9, 4e-9), 0.6)
    assert np.allclose(ends - starts, 3e-9, atol=2e-12)
    assert starts.size == 4


def test_lost_edge_fails():
    time = np.linspace(0, 40e-9, 40001)
    fb = square(time, 10e-9, 4e-9) * (np.abs(time - 26.5e-9) > 3e-9)
    with pytest.raises(BenchError):
        edge_delays(time, square(time, 10e-9, 1e-9), fb, 0.6)


def test_fb_before_its_own_edge_fails():
    time = np.linspace(0, 40e-9, 40001)
    with pytest.raises(BenchError):
        edge_delays(time, square(time, 10e-9, 4e-9), square(time, 10e-9, 1e-9), 0.6)


# netlist reading

def test_starving_device_found():
    netlist = """.subckt pbuf IN OUT VDD VSS
XMN1 n1 IN VSS VSS sg13_lv_nmos w=1.2u l=0.32u ng=1 m=1
.ends
.subckt dcell INP INN OUTP OUTN VBN VBP B0 B1 VDD VSS
XMNa OUTN INP sna VSS sg13_lv_nmos w=5u l=0.13u ng=4 m=1
XMSNa sna VBN VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1 m=1
.ends
"""
    assert starving_device(netlist) == ("6u", "0.5u")
    with pytest.raises(BenchError):
        starving_device(netlist.replace("VBN VSS VSS", "VBP VSS VSS"))


def test_control_points_fall_through_the_window():
    points = control_points(WINDOW, 1.2)
    assert points == pytest.approx([1.2, 0.7, 0.625, 0.575, 0.5])


def test_schedule_settles_before_every_edge():
    steps, stop = schedule(WINDOW, 1.2)
    assert len(steps) == 4 * 5
    assert all(step["start"] - step["change"] == pytest.approx(8e-9) for step in steps)
    assert all(later["change"] >= earlier["start"] + earlier["period"] for earlier, later in zip(steps, steps[1:]))
    assert [step["period"] for step in steps[::5]] == pytest.approx([6e-9, 12e-9, 18e-9, 24e-9])
    assert stop > steps[-1]["start"] + steps[-1]["period"]
