import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from start import first_pulse, pwl_points, restarts  # noqa: E402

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


def test_restarts_walk_en_over_one_period():
    period = 1 / 600e6
    records, stop = restarts(period, 928e-12)
    phases = np.array([record["phase"] for record in records])
    assert len(records) == 167
    assert np.sort(phases) == pytest.approx(np.arange(167) * period / 167)
    assert records[0]["rise"] >= 3 * period + 928e-12
    rises = np.array([record["rise"] for record in records])
    assert (rises % period) == pytest.approx(phases, abs=1e-15)
    for record, following in zip(records, records[1:]):
        assert record["fall"] - record["rise"] == pytest.approx(2 * period)
        assert 0.7 * period < following["rise"] - record["fall"] < period
    assert stop > records[-1]["fall"]


def test_overlapping_pulse_is_dropped():
    points = pwl_points([(1 * NS, 2 * NS), (2.1 * NS, 3 * NS), (4 * NS, 5 * NS)], 0.4 * NS, 1.2)
    rises = [time for (time, value), (_, before) in zip(points[1:], points[:-1]) if value == 1.2 and before == 0.0]
    assert rises == pytest.approx([1.2 * NS, 4.2 * NS])
    assert all(b[0] > a[0] for a, b in zip(points[1:], points[2:]))


def test_time_source_text():
    from start import time_source
    text = time_source("ben", "en_source", [(0.0, 0.0), (1 * NS, 1.2)])
    assert text.splitlines() == ["ben en_source 0 v = pwl(time,", "+ -1.000000e-06, 0,", "+ 0.000000e+00, 0,",
                                 "+ 1.000000e-09, 1.2,", "+ 1.001000e-06, 1.2", "+ )"]


def test_time_source_follows_its_points_in_ngspice(tmp_path):
    import shutil
    import subprocess
    from start import time_source
    if shutil.which("ngspice") is None:
        pytest.skip("no ngspice")
    points = [(0.0, 0.0), (1 * NS, 0.0), (1.1 * NS, 1.2), (2 * NS, 1.2), (2.2 * NS, 0.0)]
    times = (1.05, 1.5, 2.1, 2.9)
    measures = [f"meas tran value{k} find v(a) at={time}n" for k, time in enumerate(times)]
    deck = "\n".join(["* time source", time_source("bsource", "a", points), "r1 a 0 1k", ".control",
                      "tran 10p 3n", *measures, ".endc", ".end", ""])
    (tmp_path / "source.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "source.cir"], cwd=tmp_path, capture_output=True, text=True)
    values = [float(line.split("=")[1].split()[0]) for line in result.stdout.splitlines() if line.startswith("value")]
    assert values == pytest.approx([0.6, 1.2, 0.6, 0.0], abs=1e-3)
