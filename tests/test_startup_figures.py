"""Start-up and kick arithmetic on synthetic edges and waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import startup  # noqa: E402
import startup_figures as figures  # noqa: E402

T = 3.3333e-9


# starting delay

def segment(resume, delay, cycles=12):
    reference = resume + np.arange(cycles) * T
    return reference, reference + delay


def test_starting_delay_of_short_line():
    reference, feedback = segment(10e-9, 0.9e-9)
    assert figures.starting_delay(reference, feedback, 9e-9, 10e-9 + 7.5 * T) == pytest.approx(0.9e-9)


def test_starting_delay_over_one_period_is_paired_by_count():
    reference, feedback = segment(10e-9, 1.4 * T)
    assert figures.starting_delay(reference, feedback, 9e-9, 10e-9 + 7.5 * T) == pytest.approx(1.4 * T)


def test_starting_delay_takes_the_edge_after_release():
    reference = 10e-9 + np.arange(12) * T
    feedback = reference + np.where(np.arange(12) < 8, 0.9e-9, 1.1e-9)
    assert figures.starting_delay(reference, feedback, 9e-9, 10e-9 + 7.5 * T) == pytest.approx(1.1e-9)


def test_starting_delay_needs_an_edge_after_release():
    reference, feedback = segment(10e-9, 0.9e-9, cycles=4)
    with pytest.raises(ValueError):
        figures.starting_delay(reference, feedback, 9e-9, 10e-9 + 7.5 * T)


def test_starting_delay_refuses_garbled_edges():
    reference, feedback = segment(10e-9, 0.9e-9)
    with pytest.raises(ValueError):
        figures.starting_delay(reference[::-1], feedback, 9e-9, 10e-9 + 7.5 * T)


# blind-time trials

def trial_signals(delays, blind, period=T, lead=0.5e-9, length=10e-9):
    starts = np.arange(len(delays)) * length
    reference, feedback, high = [], [], []
    for start, delay in zip(starts, delays):
        priming = start + lead
        feedback += [priming, priming + period, priming + 2 * period]
        reference += [priming + period - delay, priming + 2 * period - delay]
        if delay >= blind:
            high.append((priming + 2 * period + 0.3e-9, priming + 2 * period + 1.2e-9))
    time = np.linspace(0, starts[-1] + length, 200001)
    dn = np.zeros_like(time)
    for begin, end in high:
        dn[(time >= begin) & (time <= end)] = 1.2
    return np.array(reference), np.array(feedback), time, dn, starts


def test_trials_find_caught_edges():
    delays = np.arange(0.4e-9, 1.5e-9, 0.1e-9)
    reference, feedback, time, dn, starts = trial_signals(delays, 0.75e-9)
    measured, caught = figures.trial_outcomes(reference, feedback, time, dn, starts, 0.6)
    assert measured == pytest.approx(delays)
    assert list(caught) == list(delays >= 0.75e-9)


def test_trials_read_dn_after_the_test_edge():
    reference, feedback, time, dn, starts = trial_signals([0.9e-9], 0.75e-9)
    assert figures.trial_outcomes(reference, feedback, time, dn, starts, 0.6, after=0.8e-9)[1][0]
    assert not figures.trial_outcomes(reference, feedback, time, dn, starts, 0.6, after=0.1e-9)[1][0]


def test_trials_refuse_edges_out_of_order():
    reference, feedback, time, dn, starts = trial_signals([0.5e-9, 0.9e-9], 0.75e-9)
    swapped = reference.copy()
    swapped[1] = feedback[2] + 0.1e-9
    with pytest.raises(ValueError):
        figures.trial_outcomes(swapped, feedback, time, dn, starts, 0.6)


def test_trials_refuse_a_missing_edge():
    reference, feedback, time, dn, starts = trial_signals([0.5e-9, 0.9e-9], 0.75e-9)
    with pytest.raises(ValueError):
        figures.trial_outcomes(reference, feedback[:-1], time, dn, starts, 0.6)


def test_blind_time_is_shortest_caught_above_longest_lost():
    delays = np.array([1.0, 0.9, 0.8, 0.7, 0.6]) * 1e-9
    caught = np.array([True, True, False, True, False])
    assert figures.blind_time(delays, caught) == pytest.approx(0.9e-9)
    assert figures.blind_time(delays[::-1], caught[::-1]) == pytest.approx(0.9e-9)


@pytest.mark.parametrize("caught", [[True, True, True], [False, False, False]])
def test_blind_time_needs_both_outcomes(caught):
    with pytest.raises(ValueError):
        figures.blind_time([0.5e-9, 0.7e-9, 0.9e-9], caught)


def test_margin_takes_the_shortest_band_in_either_order():
    assert figures.margin([0.9e-9, 0.7e-9, 1.4e-9], 0.6e-9) == pytest.approx(0.1e-9)
    assert figures.margin([1.4e-9, 0.9e-9, 0.7e-9], 0.6e-9) == pytest.approx(0.1e-9)
    assert figures.margin([0.5e-9], 0.6e-9) == pytest.approx(-0.1e-9)


def test_margin_refuses_missing_delays():
    with pytest.raises(ValueError):
        figures.margin([], 0.6e-9)


# recovery

@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_of_an_exponential(sign):
    time = np.linspace(0, 40e-9, 40001)
    start, constant = 5e-9, 3e-9
    value = 0.7 + sign * 0.3 * np.exp(-np.clip(time - start, 0, None) / constant)
    tau, settled = figures.recovery(time, value, start, 39e-9)
    assert tau == pytest.approx(constant, rel=0.01)
    assert settled == pytest.approx(constant * np.log(50), rel=0.01)


def test_recovery_refuses_an_unsettled_waveform():
    time = np.linspace(0, 40e-9, 4001)
    value = 0.7 + 0.3 * np.exp(-time / 30e-9) * np.cos(time / 1e-9)
    with pytest.raises(ValueError):
        figures.recovery(time, value, 0.0, 39e-9)


def test_cycle_mean_removes_clock_ripple():
    period = 1.6667e-9
    time = np.linspace(0, 100 * period, 200001)
    value = 0.7 + 0.003 * np.sin(2 * np.pi * time / period)
    grid, mean = figures.cycle_mean(time, value, period)
    assert np.ptp(mean) < 1e-5
    assert grid[0] == pytest.approx(49 * period / 50)


def test_recovery_under_ripple_after_cycle_mean():
    period = 1.6667e-9
    time = np.linspace(0, 60e-9, 120001)
    value = 0.7 - 0.1 * np.exp(-np.clip(time - 5e-9, 0, None) / 5e-9) + 0.003 * np.sin(2 * np.pi * time / period)
    grid, mean = figures.cycle_mean(time, value, period)
    tau, _ = figures.recovery(grid, mean, 5e-9 + period, 58e-9)
    assert tau == pytest.approx(5e-9, rel=0.05)


def test_cycle_mean_refuses_a_short_waveform():
    with pytest.raises(ValueError):
        figures.cycle_mean([0, 1e-9], [0.7, 0.7], 1.6667e-9)


# kick response

def test_kick_response_shares():
    delays = np.full(40, 1.6667e-9)
    delays[16:] += np.array([10, 25, 28, 29.5] + [30] * 20) * 1e-12
    change, shares = figures.kick_response(delays, 16)
    assert change == pytest.approx(30e-12)
    assert shares[:4] == pytest.approx([1 / 3, 5 / 6, 28 / 30, 29.5 / 30])


def test_kick_response_sign_follows_the_kick():
    delays = np.full(40, 1.6667e-9)
    delays[16:] -= 20e-12
    change, shares = figures.kick_response(delays, 16)
    assert change == pytest.approx(-20e-12)
    assert shares[0] == pytest.approx(1.0)


def test_kick_response_needs_edges_after_the_kick():
    with pytest.raises(ValueError):
        figures.kick_response(np.full(20, 1.6e-9), 16)


# deck filling

def test_fill_puts_every_value():
    assert startup.fill("a @X@ b @Y_1@", X=1, Y_1="z") == "a 1 b z"


@pytest.mark.parametrize("values", [{"X": 1}, {"X": 1, "Y_1": 2, "Z": 3}])
def test_fill_refuses_missing_or_extra_values(values):
    with pytest.raises(startup.bench.BenchError):
        startup.fill("a @X@ b @Y_1@", **values)


def test_operating_point_check():
    startup.check_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "band 00")
    with pytest.raises(startup.bench.BenchError):
        startup.check_operating_point("Warning: source stepping failed\n", "band 00")
    startup.check_operating_point("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                                  "Note: Source stepping completed\n", "band 00")


# band run plan

def test_band_run_ends_after_the_launched_edge():
    plan = startup.band_plan("11")
    released = plan["clock"][plan["clock"] > plan["release"]]
    assert released.size == startup.AFTER
    assert plan["stop"] - released[0] == pytest.approx(2 * startup.PERIOD)
    assert plan["stop"] > released[-1]
