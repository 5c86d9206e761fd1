"""Log reading of the reset bench."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import reset  # noqa: E402
from bench import BenchError  # noqa: E402

CLEAN = """reset_tb: trial 0 random=0 still=0
reset_tb: samples = 3606
reset_tb: unknown_outputs = 0
"""

TWO_UNKNOWN = """reset_tb: trial 0 random=0 still=0
reset_tb: unknown lock
reset_tb: unknown reg_rdata[3]
reset_tb: samples = 3606
reset_tb: unknown_outputs = 2
"""


def test_clean_log():
    assert reset.parse_log(CLEAN) == (0, [])


def test_unknown_outputs_are_counted_and_named():
    assert reset.parse_log(TWO_UNKNOWN) == (2, ["lock", "reg_rdata[3]"])


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("unknown_outputs = 0", "unknown_outputs = none"),
    CLEAN.replace("reset_tb: samples = 3606\n", ""),
    CLEAN.replace("samples = 3606", "samples = 0"),
    CLEAN + "reset_tb: unknown_outputs = 0\n",
    TWO_UNKNOWN.replace("unknown_outputs = 2", "unknown_outputs = 1"),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(ValueError):
        reset.parse_log(text)


def test_missing_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(reset.shutil, "which", lambda name: None)
    with pytest.raises(BenchError):
        reset.run(tmp_path)


def test_every_output_of_the_logic_is_watched():
    # each output port of hundel_ctrl, acq included, must be in the vector that the test samples
    root = Path(__file__).resolve().parent.parent
    rtl = (root / "rtl" / "hundel_ctrl.sv").read_text()
    ports = set()
    for declaration in re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*([^;)]*?)\s*,?\s*$", rtl, re.MULTILINE):
        ports.update(name.strip() for name in declaration.split(",") if name.strip())
    watched = re.search(r"assign\s+outputs\s*=\s*\{([^}]*)\}", (root / "tb" / "reset_tb.sv").read_text())
    assert "acq" in ports and "reg_rdata" in ports
    assert watched and ports <= {name.strip() for name in watched.group(1).split(",")}


def test_unknown_acq_is_named():
    text = CLEAN.replace("reset_tb: samples", "reset_tb: unknown acq\nreset_tb: samples").replace(
        "unknown_outputs = 0", "unknown_outputs = 1")
    assert reset.parse_log(text) == (1, ["acq"])
