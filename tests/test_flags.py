import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import bench  # noqa: E402
from flags import (CLEAR, EXPECTED, GRID, LONG_BOUNDS, SET, SHORT_BOUNDS, check_kind, least_margin,  # noqa: E402
                   read_flags, steps, stimulus, threshold)


def test_long_threshold_known_answer():
    delays = np.arange(1.09, 1.171, 0.01)
    flags = (delays > 1.128).astype(int)
    assert threshold(delays, flags, set_above=True) == pytest.approx(1.125)


def test_short_threshold_known_answer_in_falling_order():
    delays = np.arange(0.92, 0.825, -0.01)
    flags = (delays < 0.871).astype(int)
    assert threshold(delays, flags, set_above=False) == pytest.approx(0.875)


def test_flag_set_on_the_wrong_side_fails():
    delays = np.arange(1.09, 1.171, 0.01)
    with pytest.raises(ValueError):
        threshold(delays, (delays < 1.128).astype(int), set_above=True)


def test_flag_that_changes_twice_fails():
    delays = np.arange(1.09, 1.171, 0.01)
    flags = np.array([0, 0, 1, 0, 1, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        threshold(delays, flags, set_above=True)


def test_flag_that_never_changes_fails():
    with pytest.raises(ValueError):
        threshold([1.1, 1.12, 1.14], [0, 0, 0], set_above=True)
    with pytest.raises(ValueError):
        threshold([1.1], [0], set_above=True)


def test_least_margin_in_either_order():
    found = {300: 1.138, 600: 1.095}
    assert least_margin(found, LONG_BOUNDS) == (600, 1.095)
    assert least_margin(dict(reversed(list(found.items()))), LONG_BOUNDS) == (600, 1.095)
    assert least_margin({300: 0.905, 600: 0.87}, SHORT_BOUNDS) == (300, 0.905)
    with pytest.raises(ValueError):
        least_margin({}, LONG_BOUNDS)


def test_check_points_are_reached_from_the_hard_side():
    plan = steps()
    seen = set()
    for (before, _, before_purpose), (delay, _, purpose) in zip(plan, plan[1:]):
        kind = check_kind(delay, purpose)
        if kind in ("short set", "long set") and purpose == kind:
            assert before_purpose == "zero"
            seen.add(kind)
        if kind == "short clear" and purpose == "short up":
            assert before == pytest.approx(1 - CLEAR - GRID)
            seen.add(kind)
        if kind == "long clear" and purpose == "long down":
            assert before == pytest.approx(1 + CLEAR + GRID)
            seen.add(kind)
    assert seen == {"short set", "long set", "short clear", "long clear"}


def test_check_kind_on_and_off_the_grid():
    assert check_kind(1 - SET, "short down") == "short set"
    assert check_kind(1 + CLEAR, "long up") == "long clear"
    assert check_kind(1 + CLEAR + GRID, "long up") is None
    assert check_kind(1.0, "zero") == "zero"


def synthetic_table(reads, flags_at):
    """REF pulses at every read edge and LONG, SHORT levels after each edge from flags_at(read)."""
    time = np.linspace(0, reads[-1]["edge"] + reads[-1]["period"], 400001)
    ref = np.zeros_like(time)
    long_flag = np.zeros_like(time)
    short_flag = np.zeros_like(time)
    for read in reads:
        edge, period = read["edge"], read["period"]
        ref[(time >= edge) & (time < edge + period / 2)] = 1.2
        window = (time >= edge + 0.3 * period) & (time < edge + 0.9 * period)
        long_value, short_value = flags_at(read)
        long_flag[window] = 1.2 * long_value
        short_flag[window] = 1.2 * short_value
    return {"time": time, "v(ref)": ref, "v(long)": long_flag, "v(short)": short_flag}


def ideal(read, long_at=1.14, short_at=0.89):
    return int(read["delay_t"] > long_at), int(read["delay_t"] < short_at)


def test_read_flags_counts_a_held_short_at_the_clear_point():
    _, reads, _ = stimulus(1.2, 600e6)
    sweeps = {}
    assert read_flags(synthetic_table(reads, ideal), reads, 0.6, sweeps) == 0
    assert threshold(*zip(*sweeps[("short up", 600)]), set_above=False) == pytest.approx(0.89375)
    assert threshold(*zip(*sweeps[("long down", 600)]), set_above=True) == pytest.approx(1.14375)

    def held(read):
        if read["purpose"] == "short up" and abs(read["delay_t"] - (1 - CLEAR)) < 1e-6:
            return 0, 1
        return ideal(read)

    assert read_flags(synthetic_table(reads, held), reads, 0.6, {}) == 1


def test_read_flags_needs_a_ref_edge_at_every_read():
    _, reads, _ = stimulus(1.2, 600e6)
    table = synthetic_table(reads, ideal)
    table["v(ref)"][:] = 0.0
    with pytest.raises(bench.BenchError):
        read_flags(table, reads, 0.6, {})


def test_expected_flags_at_the_checks():
    assert EXPECTED["short set"] == (0, 1) and EXPECTED["long set"] == (1, 0)
    assert EXPECTED["short clear"] == EXPECTED["long clear"] == EXPECTED["zero"] == (0, 0)


@pytest.mark.parametrize("frequency", [300e6, 450e6, 600e6])
def test_run_ends_after_the_last_reading(frequency):
    _, reads, stop = stimulus(1.2, frequency)
    last = reads[-1]
    assert stop - (last["edge"] + last["period"] / 2) == pytest.approx(1e-9)
