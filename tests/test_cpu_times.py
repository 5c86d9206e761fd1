import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import cpu_times


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def tree(root):
    write(root / "hundel/spec/loop/tt/command.log", "locked = 1\ncpu_s = 1500.5\n")
    write(root / "hundel/spec/loop/ss_hot/command.log", "locked = 1\nbench failed: no LOCK\n")
    write(root / "hundel/spec/model/tt/command.log", "cpu_s = 10\ncpu_s = 200\n")
    write(root / "hundel/faults/cp_leg_band_bit/run/spec/model/ff_cold/command.log", "cpu_s = 180.25\n")
    write(root / "dline/spec/delay/tt/run.log", "delay_ns = 1.2\nTotal analysis time (seconds) = 40.5\n"
                                                "Total analysis time (seconds) = 41.5\n")
    write(root / "dline/spec/delay/ss_hot/run.log", "delay_ns = 1.4\n")


def test_runs_and_sums(tmp_path):
    tree(tmp_path)
    runs = {run: (bench, seconds) for run, bench, seconds, _ in cpu_times.bench_runs(tmp_path)}
    assert runs["hundel/spec/loop/tt"] == ("loop", 1500.5)
    assert runs["hundel/spec/model/tt"] == ("model", 200.0)
    assert runs["hundel/faults/cp_leg_band_bit/run/spec/model/ff_cold"] == ("model", 180.25)
    assert runs["dline/spec/delay/tt"] == ("delay", 41.5)
    assert runs["hundel/spec/loop/ss_hot"] == ("loop", None)
    assert runs["dline/spec/delay/ss_hot"] == ("delay", None)

    text, missing = cpu_times.report(cpu_times.bench_runs(tmp_path))
    assert missing == 2
    assert "hundel/spec/loop/ss_hot: no cpu_s printed" in text
    assert "dline/spec/delay/ss_hot: no cpu_s printed" in text
    assert "model: 380 s" in text
    assert "sum: 1922 CPU-s over 4 runs, and 2 runs printed no cpu_s" in text


def test_garbled_value_is_missing(tmp_path):
    write(tmp_path / "hundel/spec/start/tt/command.log", "cpu_s = nan%\n")
    (run, bench, seconds, kind), = cpu_times.bench_runs(tmp_path)
    assert seconds is None and "0.0" not in cpu_times.report([(run, bench, seconds, kind)])[0].split("\n")[1]


def test_folder_without_log(tmp_path):
    (tmp_path / "hundel/spec/taps/tt_sample_1").mkdir(parents=True)
    (_, _, seconds, kind), = cpu_times.bench_runs(tmp_path)
    assert seconds is None and kind == "no log"
