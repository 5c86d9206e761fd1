import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from tap_edges import at_period, edge_chain, fill, one_period_voltage, spacing_error, spacings, supply_ramp  # noqa: E402

PERIOD = 1.6e-9


def tap_edges(offsets, cycles=3, period=PERIOD):
    """Edge arrays of PH0 to FB, tap k at cycle start plus offsets[k]."""
    return [np.array([cycle * period + offset for cycle in range(cycles)]) for offset in offsets]


# chains and spacings

def test_chain_follows_each_tap():
    offsets = 0.1e-9 + np.arange(9) * 0.2e-9
    chain = edge_chain(tap_edges(offsets), PERIOD + 0.05e-9)
    assert chain == pytest.approx(PERIOD + offsets)


def test_chain_over_one_period():
    # the line delay runs past the next PH0 edge; FB must still pair with its own PH0 edge
    offsets = 0.1e-9 + np.arange(9) * 0.25e-9
    chain = edge_chain(tap_edges(offsets), 0.0)
    assert chain[-1] - chain[0] == pytest.approx(2.0e-9)


def test_chain_missing_edge_fails():
    edges = tap_edges(0.1e-9 + np.arange(9) * 0.2e-9, cycles=1)
    with pytest.raises(ValueError):
        edge_chain(edges, 0.5e-9)


def test_spacing_error_known():
    steps = np.full(8, 0.2e-9)
    steps[3] += 12e-12
    assert spacing_error(steps, 1.6e-9) == pytest.approx(12e-12)
    # against the line's own delay the mean moves up by 1.5 ps
    assert spacing_error(steps) == pytest.approx(10.5e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_error_takes_worst_sign(order):
    steps = np.full(8, 0.2e-9)
    steps[1] += order * 7e-12
    steps[6] -= order * 3e-12
    assert spacing_error(steps, 1.6e-9) == pytest.approx(7e-12)


def test_spacings_reject_bad_chain():
    with pytest.raises(ValueError):
        spacings(np.arange(8) * 1e-10)
    with pytest.raises(ValueError):
        spacings(np.array([0, 1, 2, 3, 2, 5, 6, 7, 8]) * 1e-10)
    with pytest.raises(ValueError):
        spacings(np.array([0, 1, 2, 3, np.nan, 5, 6, 7, 8]) * 1e-10)


# interpolation to one period

def test_at_period_interpolates():
    delays = np.array([1.4e-9, 1.8e-9, 2.2e-9])
    rows = np.array([[1.0], [2.0], [4.0]])
    assert at_period(delays, rows, 2.0e-9)[0] == pytest.approx(3.0)
    assert at_period(delays[::-1], rows[::-1], 1.6e-9)[0] == pytest.approx(1.5)


def test_at_period_out_of_reach():
    assert at_period(np.array([1.0e-9, 1.2e-9]), np.array([[0.0], [1.0]]), 1.6e-9) is None


def test_at_period_garbled():
    with pytest.raises(ValueError):
        at_period(np.array([1.0e-9]), np.array([[0.0]]), 1.0e-9)
    with pytest.raises(ValueError):
        at_period(np.array([1.0e-9, np.inf]), np.array([[0.0], [1.0]]), 1.0e-9)


# deck templates

def test_fill_needs_every_field(tmp_path):
    template = tmp_path / "deck.cir"
    template.write_text("* title\nv1 a 0 ${value}\n.end\n")
    assert "v1 a 0 1.2" in fill(template, value=1.2)
    with pytest.raises(ValueError):
        fill(template)


def test_fill_leaves_ngspice_variables(tmp_path):
    template = tmp_path / "deck.cir"
    template.write_text("* title\n.control\nalterparam lo = $&reflo\necho $value ${value}\n.endc\n")
    assert fill(template, value=3).splitlines()[2:4] == ["alterparam lo = $&reflo", "echo $value 3"]


# one period and the supply ramp

def test_one_period_voltage_linear_in_frequency():
    # 1 GHz at 0.7 V, 500 MHz at 0.5 V: 600 MHz at 0.54 V
    assert one_period_voltage([0.7, 0.5], [1e-9, 2e-9], 1 / 600e6) == pytest.approx(0.54)
    assert one_period_voltage([0.5, 0.7], [2e-9, 1e-9], 1 / 600e6) == pytest.approx(0.54)
    assert one_period_voltage([0.7, 0.5], [1e-9, 2e-9], 1 / 400e6) is None
    assert one_period_voltage([0.7, 0.5], [1e-9, 2e-9], 1 / 1.2e9) is None


def test_one_period_voltage_garbled():
    with pytest.raises(ValueError):
        one_period_voltage([0.7], [1e-9], 1e-9)
    with pytest.raises(ValueError):
        one_period_voltage([0.7, 0.5], [1e-9, np.nan], 1e-9)
    with pytest.raises(ValueError):
        one_period_voltage([0.7, 0.5], [2e-9, 1e-9], 1.5e-9)


def test_supply_ramp():
    points = supply_ramp(1.2, 1e-9, 4)
    assert points[0] == (0.0, 0.0)
    assert points[-1] == pytest.approx((1e-9, 1.2))
    assert len(points) == 5
