import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from pdcp_spread import POINTS, group_table, main, point_table, points_of, read_samples, spread  # noqa: E402


def write_run(folder, corner, values, offset=0.0, extra=(), bands=None):
    """A signoff sim folder whose samples print each point's error as value + offset a point."""
    for index, value in enumerate(values, start=1):
        sample = folder / "spec" / "pdcp" / f"{corner}_sample_{index}"
        sample.mkdir(parents=True)
        lines = [f"spe_ps = {value}", "cpu_s = 20"]
        for number, point in enumerate(POINTS + tuple(extra)):
            band = bands[index - 1] if bands and point == "lock300" else 1
            lines += [f"spe_{point}_ps = {value * (number + 1) + offset}", f"band_{point} = {band}",
                      f"vctrl_{point}_v = 0.5", f"frequency_{point}_mhz = 450"]
        (sample / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_spread_known_answer(tmp_path):
    samples = read_samples(write_run(tmp_path, "tt", [1.0, 3.0, 5.0], offset=2.0))["tt"]
    mean, sigma, low, high = spread(samples, "lock300")
    assert (mean, sigma) == pytest.approx((5.0, 2.0))
    assert (low, high) == pytest.approx((-1.0, 11.0))
    # the second point doubles every value
    assert spread(samples, "lock450")[1] == pytest.approx(4.0)
    assert "| lock300 | 01 | 0.500 | 450 | +5.0 | 2.0 | -1.0 | +11.0 |" in point_table("tt", samples)


def test_group_table_adds_in_root_sum_square(tmp_path):
    first = write_run(tmp_path / "mirrors", "ss_hot", [0.0, 3.0, 6.0])
    second = write_run(tmp_path / "switches", "ss_hot", [0.0, 4.0, 8.0])
    table = group_table([second, first])
    assert "| switches | 4.0 |" in table and "| mirrors | 3.0 |" in table
    assert "| root sum square | 5.0 | 10.0 |" in table


def test_unfinished_or_missing_samples_fail(tmp_path):
    run = write_run(tmp_path / "run", "tt", [1.0, 2.0])
    (run / "spec" / "pdcp" / "tt_sample_2" / "command.log").write_text("bench failed: ngspice\n")
    with pytest.raises(ValueError):
        read_samples(run)
    with pytest.raises(ValueError):
        read_samples(tmp_path / "nothing")
    assert main([str(run)]) == 1


def test_one_sample_has_no_spread(tmp_path):
    samples = read_samples(write_run(tmp_path, "tt", [1.0]))["tt"]
    with pytest.raises(ValueError):
        spread(samples, "lock300")


def test_other_bands_of_the_lock_points_get_their_own_rows(tmp_path):
    samples = read_samples(write_run(tmp_path, "tt", [1.0, 3.0, 5.0], extra=("lock450_slow", "lock300_fast")))["tt"]
    assert points_of(samples) == POINTS + ("lock300_fast", "lock450_slow")
    # lock300_fast is the ninth point written, so its sigma is 9 x 2 ps
    assert "| lock300_fast | 01 | 0.500 | 450 | +27.0 | 18.0 |" in point_table("tt", samples)


def test_samples_with_other_points_or_bands_fail(tmp_path):
    run = write_run(tmp_path / "mixed", "tt", [1.0, 3.0, 5.0], bands=[1, 2, 1])
    with pytest.raises(ValueError):
        spread(read_samples(run)["tt"], "lock300")
    assert main([str(run)]) == 1
    run = write_run(tmp_path / "points", "tt", [1.0, 3.0], extra=("lock300_fast",))
    log = run / "spec" / "pdcp" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("spe_lock300_fast_ps", "spe_lock300_slow_ps"))
    with pytest.raises(ValueError):
        points_of(read_samples(run)["tt"])
