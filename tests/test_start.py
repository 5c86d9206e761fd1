import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from start import blind_time, first_pulse, next_caught, pwl_points  # noqa: E402

NS = 1e-9


def test_first_pulse_dn_before_up():
    assert first_pulse(0, 10 * NS, up=[3 * NS], down=[2 * NS]) == "dn"


def test_first_pulse_up_before_dn():
    assert first_pulse(0, 10 * NS, up=[2 * NS], down=[3 * NS]) == "up"


def test_first_pulse_ignores_edges_outside_the_restart():
    assert first_pulse(1 * NS, 10 * NS, up=[0.5 * NS, 4 * NS], down=[3 * NS]) == "dn"
    assert first_pulse(1 * NS, 2 * NS, up=[3 * NS], down=[4 * NS]) == "none"


def test_only_one_output_pulses():
    assert first_pulse(0, 10 * NS, up=[], down=[2 * NS]) == "dn"
    assert first_pulse(0, 10 * NS, up=[2 * NS], down=[]) == "up"


def test_next_comparison_caught():
    # DN at 1, UP at 2.2 closes it, then DN at 3.0 opens the next one
    assert next_caught(0, 10 * NS, up=[2.2 * NS, 3.9 * NS], down=[1 * NS, 3.0 * NS]) is True


def test_next_comparison_lost():
    # FB edge after 2.2 is lost, UP at 3.9 leads and DN at 4.6 closes
    assert next_caught(0, 10 * NS, up=[2.2 * NS, 3.9 * NS], down=[1 * NS, 4.6 * NS]) is False


def test_restart_opening_on_up_fails():
    with pytest.raises(ValueError):
        next_caught(0, 10 * NS, up=[1 * NS, 3 * NS], down=[2 * NS])


def test_restart_without_second_comparison_fails():
    with pytest.raises(ValueError):
        next_caught(0, 10 * NS, up=[2 * NS], down=[1 * NS])


def test_blind_time_known_answer():
    delays = np.arange(600, 901, 10) * 1e-12
    caught = delays >= 781e-12
    assert blind_time(delays, caught) == pytest.approx(790e-12)


def test_blind_time_takes_the_last_lost_delay():
    delays = np.arange(600, 701, 10) * 1e-12
    caught = np.array([0, 0, 1, 0, 0, 1, 1, 1, 1, 1, 1], dtype=bool)
    assert blind_time(delays, caught) == pytest.approx(650e-12)


def test_blind_time_sweep_that_does_not_bracket_fails():
    delays = np.arange(600, 701, 10) * 1e-12
    with pytest.raises(ValueError):
        blind_time(delays, np.ones(delays.size, dtype=bool))
    with pytest.raises(ValueError):
        blind_time(delays, np.zeros(delays.size, dtype=bool))


def test_blind_time_garbled_input_fails():
    with pytest.raises(ValueError):
        blind_time([700e-12, 600e-12], [False, True])
    with pytest.raises(ValueError):
        blind_time([600e-12, 700e-12], [True])


def test_overlapping_pulse_is_dropped():
    points = pwl_points([(1 * NS, 2 * NS), (2.1 * NS, 3 * NS), (4 * NS, 5 * NS)], 0.4 * NS, 1.2)
    rises = [time for (time, value), (_, before) in zip(points[1:], points[:-1]) if value == 1.2 and before == 0.0]
    assert rises == pytest.approx([1.2 * NS, 4.2 * NS])
    assert all(b[0] > a[0] for a, b in zip(points[1:], points[2:]))
