import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from bench import BenchError  # noqa: E402
import tuning  # noqa: E402
from spacing import schedule, sources, step_errors, sweep, table_schedule, targets  # noqa: E402

WINDOW = (0.5, 0.7)
VCTRL = [0.7, 0.6, 0.5]


def test_sweep_covers_window():
    voltages = sweep(WINDOW)
    assert voltages == pytest.approx([0.7, 0.6, 0.5])
    assert sweep((0.5, 0.68), 4) == pytest.approx([0.68, 0.62, 0.56, 0.5])


def test_targets_known_voltages():
    # band 0 from 1 to 2 ns, band 1 from 2 to 4 ns; frequency linear in VCTRL in each
    tables = {0: (VCTRL, [1e-9, 1 / 0.75e9, 2e-9]), 1: (VCTRL, [2e-9, 1 / 0.375e9, 4e-9])}
    found = targets(tables, WINDOW, (600, 450, 300))
    assert [(point["band"], point["frequency"]) for point in found] == [(0, 600), (1, 450), (1, 300)]
    assert found[0]["vctrl"] == pytest.approx(0.5 + 0.1 * (600 - 500) / 250, abs=1e-4)
    assert found[2]["vctrl"] == pytest.approx(0.5 + 0.1 * (300 - 250) / 125, abs=1e-4)


def test_targets_outside_window_left_out():
    tables = {0: (VCTRL, [1e-9, 1 / 0.75e9, 2e-9])}
    assert targets(tables, (0.6, 0.7), (600,)) == []


def test_schedule_settles_and_warms_each_point():
    points = [dict(band=0, frequency=600, vctrl=0.62), dict(band=2, frequency=300, vctrl=0.55)]
    steps, stop = schedule(points, warm=3)
    assert [step["start"] - step["change"] for step in steps] == pytest.approx([8e-9, 8e-9])
    assert steps[0]["measured"] == pytest.approx(steps[0]["start"] + 3 / 600e6)
    assert steps[1]["change"] >= steps[0]["start"] + 5 / 600e6 - 1e-15
    # the run ends once the last measured edge has had a period of line delay and left FB
    assert stop > steps[1]["measured"] + 1 / 300e6 + 1e-9
    assert stop < steps[1]["start"] + 5 / 300e6 + 2 / 300e6
    clock, control, bit0, bit1 = sources(steps, 1.2)
    assert control.split()[1] == "0.62"
    assert bit1.split()[-1] == "1.2" and bit0.split()[-1] == "0"


def chain_edges(starts, gaps):
    """Edge times on PH0..PH7 and FB for clock edges at the given starts, fixed spacings."""
    offsets = np.concatenate([[0.0], np.cumsum(gaps)])
    return [np.asarray(starts) + offset + 0.3e-9 for offset in offsets]


def test_step_errors_from_own_line_delay():
    points = [dict(band=0, frequency=600, vctrl=0.62)]
    steps, _ = schedule(points, warm=2)
    period = steps[0]["period"]
    gaps = np.full(8, 1.02 * period / 8)
    gaps[3] += 6e-12
    gaps[6] -= 6e-12
    starts = steps[0]["start"] + period * np.arange(4)
    (error, found), = step_errors(steps, chain_edges(starts, gaps))
    assert error == pytest.approx(6e-12, rel=1e-6)
    assert found == pytest.approx(gaps)


def test_step_errors_missing_edge_fails():
    points = [dict(band=0, frequency=600, vctrl=0.62)]
    steps, _ = schedule(points, warm=2)
    edges = chain_edges(steps[0]["start"] + steps[0]["period"] * np.arange(2), np.full(8, 0.2e-9))
    with pytest.raises(BenchError):
        step_errors(steps, edges)


def test_table_schedule_without_tail_is_the_tuning_schedule():
    steps, stop = table_schedule(WINDOW, 1.2, (0,), 2)
    expected, expected_stop = tuning.schedule(WINDOW, 1.2, (0,), lambda window, vdd: sweep(window, 2))
    assert steps == expected
    assert stop == expected_stop


def test_table_schedule_tail_ends_after_the_last_clock_edge():
    steps, full = table_schedule(WINDOW, 1.2, (0,), 2)
    cut_steps, stop = table_schedule(WINDOW, 1.2, (0,), 2, tail=5e-9)
    assert cut_steps == steps
    assert stop == pytest.approx(steps[-1]["start"] + 5e-9)
    assert stop < full
    # a tail past the step's own period leaves the stop as it was
    assert table_schedule(WINDOW, 1.2, (0,), 2, tail=1e-6)[1] == full


def test_table_schedule_bad_tail_fails():
    with pytest.raises(ValueError):
        table_schedule(WINDOW, 1.2, (0,), 2, tail=0.0)
