"""Counting rule of the div4 bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from div4 import clock_steps, divider_fmax  # noqa: E402

DELAY = 0.3e-9


def stepped_clock(steps_mhz, cycles=16, start=0.0):
    """CK rising edges and step windows, with a few lead-in cycles at the first frequency."""
    edges, windows = [], []
    time = start
    lead = 1e-6 / steps_mhz[0]
    for _ in range(4):
        edges.append(time + 20e-12)
        time += lead
    for frequency in steps_mhz:
        period = 1e-6 / frequency
        begin = time
        for _ in range(cycles):
            edges.append(time + 20e-12)
            time += period
        windows.append((frequency, begin, time))
    return np.array(edges), windows


def divided(ck, ratio=4, phase=1, delay=DELAY):
    return ck[phase::ratio] + delay


# sound divider

def test_counts_right_everywhere():
    ck, windows = stepped_clock([600, 720, 1000, 2000])
    fmax, verdicts = divider_fmax(ck, divided(ck), windows)
    assert fmax == 2000
    assert all(right for _, right in verdicts)


def test_delay_longer_than_fast_period():
    ck, windows = stepped_clock([600, 2000, 4000])
    fmax, _ = divider_fmax(ck, divided(ck, delay=0.4e-9), windows)
    assert fmax == 4000


# miscounts

def test_skipped_count():
    ck, windows = stepped_clock([600, 720, 1000, 2000])
    ck4 = divided(ck)
    late = np.searchsorted(ck4, windows[2][1] + 3e-9)
    ck4 = np.delete(ck4, late)
    fmax, verdicts = divider_fmax(ck, ck4, windows)
    assert fmax == 720
    assert [right for _, right in verdicts] == [True, True, False, True]


def test_extra_edge():
    ck, windows = stepped_clock([600, 720, 1000, 2000])
    ck4 = divided(ck)
    extra = np.searchsorted(ck, windows[1][1] + 5e-9)
    # halfway between two real CK4 edges, so no time repeats
    extra += (3 - extra) % 4
    ck4 = np.sort(np.append(ck4, ck[extra] + DELAY))
    fmax, _ = divider_fmax(ck, ck4, windows)
    assert fmax == 600


@pytest.mark.parametrize("ratio", [2, 8])
def test_wrong_ratio_fails(ratio):
    ck, windows = stepped_clock([600, 720, 1000])
    fmax, verdicts = divider_fmax(ck, divided(ck, ratio=ratio), windows)
    assert fmax == 0
    assert not any(right for _, right in verdicts)


def test_output_stops():
    ck, windows = stepped_clock([600, 720, 1000])
    ck4 = divided(ck)
    ck4 = ck4[ck4 < windows[2][1] + 2e-9]
    fmax, _ = divider_fmax(ck, ck4, windows)
    assert fmax == 720


# first miscount ends the search

@pytest.mark.parametrize("steps_mhz, dropped_step, wanted_mhz", [
    ([600, 900, 1400, 2000], 1, 600),
    ([2000, 1400, 900, 600], 2, 2000),
])
def test_first_miscount_in_either_order(steps_mhz, dropped_step, wanted_mhz):
    ck, windows = stepped_clock(steps_mhz)
    ck4 = divided(ck)
    ck4 = np.delete(ck4, np.searchsorted(ck4, windows[dropped_step][1] + 2e-9))
    fmax, _ = divider_fmax(ck, ck4, windows)
    assert fmax == wanted_mhz


def test_later_step_cannot_recover():
    ck, windows = stepped_clock([600, 1400, 900])
    ck4 = divided(ck)
    ck4 = np.delete(ck4, np.searchsorted(ck4, windows[1][1] + 2e-9))
    fmax, verdicts = divider_fmax(ck, ck4, windows)
    assert fmax == 600
    assert verdicts[2] == (900, True)


# bad input

@pytest.mark.parametrize("ck, ck4", [
    ([], [1e-9]),
    ([1e-9, 2e-9], []),
    ([1e-9, float("nan"), 3e-9], [2e-9]),
    ([1e-9, 2e-9, 3e-9], [float("nan")]),
    ([2e-9, 1e-9], [1.5e-9]),
])
def test_garbled_edges_raise(ck, ck4):
    with pytest.raises(ValueError):
        divider_fmax(ck, ck4, [(600, 0.0, 5e-9)])


def test_garbled_windows_raise():
    ck, windows = stepped_clock([600, 720])
    ck4 = divided(ck)
    with pytest.raises(ValueError):
        divider_fmax(ck, ck4, [])
    with pytest.raises(ValueError):
        divider_fmax(ck, ck4, [(600, windows[0][2], windows[0][1])])
    with pytest.raises(ValueError):
        divider_fmax(ck, ck4, [(math.nan, windows[0][1], windows[0][2])])


def test_no_output_in_first_step_raises():
    ck, windows = stepped_clock([600, 720])
    with pytest.raises(ValueError):
        divider_fmax(ck, np.array([windows[1][1] + 1e-9]), windows)


# stimulus

def test_clock_steps_windows():
    points, release, windows = clock_steps((600, 1200), cycles=8)
    assert [frequency for frequency, _, _ in windows] == [600, 1200]
    assert windows[0][1] > release
    assert windows[1][1] == pytest.approx(windows[0][2])
    assert windows[1][2] - windows[1][1] == pytest.approx(8 / 1.2e9)
    times = [t for t, _ in points]
    assert all(b >= a for a, b in zip(times, times[1:]))
