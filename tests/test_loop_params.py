import sys
from argparse import Namespace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import bench  # noqa: E402
import loop  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def options(params=None):
    return Namespace(params=params, frequency=600e6)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_a_listed_corner_reads_its_committed_file(tmp_path, corner, monkeypatch):
    def measured(*args, **kwargs):
        raise AssertionError("block benches run at a corner with a committed file")
    monkeypatch.setattr(model, "measure_blocks", measured)
    env = {"corner": corner, "vdd": 1.2, "temp": 27.0}
    values, params, bands, costs, from_case = loop.blocks(env, options(), tmp_path)
    assert from_case == 1
    assert bands == model.BANDS
    assert costs == {}
    assert values == model.read_parameters(CASES / f"model_params_{corner}.txt")
    first = params.read_text().splitlines()[0]
    assert f"tests/cases/model_params_{corner}.txt" in first
    assert f"a model bench run at corner {corner} " in first
    assert model.read_parameters(params) == values


def test_a_listed_corner_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "PARAMETER_CASES", tmp_path / "none")
    with pytest.raises(bench.BenchError, match="missing"):
        loop.blocks({"corner": "tt", "vdd": 1.2, "temp": 27.0}, options(), tmp_path)


def test_a_garbled_file_fails(tmp_path, monkeypatch):
    cases = tmp_path / "cases"
    cases.mkdir()
    text = (CASES / "model_params_tt.txt").read_text().replace("c1_pf 1.", "c1_pf x1.")
    (cases / "model_params_tt.txt").write_text(text)
    monkeypatch.setattr(model, "PARAMETER_CASES", cases)
    with pytest.raises(ValueError, match="not a number"):
        loop.blocks({"corner": "tt", "vdd": 1.2, "temp": 27.0}, options(), tmp_path)


def test_a_crossing_measures_its_blocks(tmp_path, monkeypatch):
    calls = []

    def measured(env, costs, line_bands):
        calls.append(tuple(line_bands))
        costs["line"] = 1.0
        return model.read_parameters(CASES / "model_params_tt.txt")
    monkeypatch.setattr(model, "measure_blocks", measured)
    env = {"corner": "ss_cold", "vdd": 1.08, "temp": -40.0}
    _, params, bands, costs, from_case = loop.blocks(env, options(), tmp_path)
    assert from_case == 0
    assert calls == [loop.LINE_BANDS]
    assert bands == loop.LINE_BANDS
    assert costs == {"line": 1.0}
    assert "block benches at corner ss_cold" in params.read_text().splitlines()[0]
