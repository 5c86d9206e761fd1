import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import bench  # noqa: E402
from bench import log_failures  # noqa: E402

FIXED = "* bench\nvsup vdd 0 {vdd}\n.end\n"
RAMPED = "* bench\nvsup supply 0 pwl(0 0 1n {vdd})\nrsup supply vdd 1\n.end\n"
CLEAN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_clean_log_passes():
    assert log_failures(CLEAN, FIXED) == []


def test_failed_stepping_fails_a_fixed_supply():
    log = CLEAN + "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    assert log_failures(log, FIXED) == ["Warning: source stepping failed"]


def test_source_stepping_after_failed_gmin_passes():
    log = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    assert log_failures(log, FIXED) == []
    assert log_failures("Warning: Dynamic gmin stepping failed\n", FIXED) == ["Warning: Dynamic gmin stepping failed"]


def test_failed_stepping_passes_a_ramped_supply():
    log = "Warning: gmin stepping failed\n"
    assert log_failures(log, RAMPED) == []
    assert log_failures(log, RAMPED.upper()) == []


def test_ramp_must_start_at_zero():
    deck = "* bench\nvsup supply 0 pwl(0 0.6 1n {vdd})\n.end\n"
    assert log_failures("Warning: source stepping failed\n", deck)


def test_other_sources_are_not_the_supply():
    deck = FIXED + "vrstb rstb 0 pwl(0 0 20n 0 20.05n {vdd})\n"
    assert log_failures("Warning: source stepping failed\n", deck)


def test_errors_fail_even_when_ramped():
    for line in ("Error: no such vector", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "tran simulation(s) aborted"):
        assert log_failures(line + "\n", RAMPED) == [line]


def test_run_counted_gives_the_child_its_own_seconds(tmp_path):
    import os
    import sys as system
    import threading

    burn = [system.executable, "-c", "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\nprint('done')"]
    idle = [system.executable, "-c", "import time; time.sleep(0.6)"]
    found = {}

    def run(name, command):
        found[name] = bench.run_counted(command, tmp_path, dict(os.environ), tmp_path / f"{name}.log")

    threads = [threading.Thread(target=run, args=("burn", burn)), threading.Thread(target=run, args=("idle", idle))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert found["burn"][0] == 0 and 0.25 < found["burn"][1] < 0.6
    assert found["idle"][0] == 0 and found["idle"][1] < 0.15
    assert (tmp_path / "burn.log").read_text().strip() == "done"


def test_run_counted_passes_on_the_exit_code(tmp_path):
    import os
    import sys as system

    code, _ = bench.run_counted([system.executable, "-c", "raise SystemExit(3)"], tmp_path, dict(os.environ),
                                tmp_path / "fail.log")
    assert code == 3


def test_run_counted_keeps_the_output_ahead_of_the_errors(tmp_path):
    import os
    import sys as system

    command = [system.executable, "-c", "import sys\nprint('one')\nsys.stderr.write('warning\\n')\nprint('two')"]
    bench.run_counted(command, tmp_path, dict(os.environ), tmp_path / "order.log")
    assert (tmp_path / "order.log").read_text().split() == ["one", "two", "warning"]
    assert not (tmp_path / "order.log.stderr").exists()
