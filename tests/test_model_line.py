import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import bench  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def committed(corner="tt"):
    return model.read_parameters(CASES / f"model_params_{corner}.txt")


def rows_of(values, scale=1.0):
    """Line deck rows that give back a file's line parameters, every delay times scale."""
    rows = []
    for k in range(int(values["line_points"])):
        for band in model.BANDS:
            delay = scale * 1e-12 * values[f"line_delay_ps_b{band}_{k:02d}"]
            buffer = 1e-12 * values["buffer_delay_ps"]
            rows.append(dict(band=band, vctrl=values[f"line_vctrl_v_{k:02d}"], delay=delay, buffer=buffer,
                             entry=1e-12 * values["input_delay_ps"] + delay / 8 + buffer))
    return rows, 1e-12 * values["div4_delay_ps"]


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def run_line_bench(tmp_path, monkeypatch, capsys, corner="tt", scale=1.0):
    seen = []

    def measured(env, vlo_trip, bands=model.BANDS, name="line", tail=None):
        assert tail == model.LINE_TAIL
        seen.append(vlo_trip)
        return rows_of(model.committed_line(corner), scale), 150.0
    monkeypatch.setattr(model, "measure_line", measured)
    env = {"corner": corner, "vdd": 1.2, "temp": 27.0, "dir": tmp_path}
    model.line_bench(env)
    assert seen == [committed(corner)["vlo_trip_v"]]
    return figures(capsys.readouterr().out)


# the line deck against the committed files

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_the_same_line_reads_nil(tmp_path, monkeypatch, capsys, corner):
    printed = run_line_bench(tmp_path, monkeypatch, capsys, corner)
    assert printed["line_case_change_pct"] == 0.0
    assert printed["line_cpu_s"] == 150.0
    assert printed["buffer_delay_ps"] == pytest.approx(committed(corner)["buffer_delay_ps"], rel=1e-5)
    written = model.table_part(model.read_parameters(tmp_path / "model_line.txt"))
    assert written == pytest.approx(model.committed_line(corner), rel=1e-12)


def test_a_slower_line_reads_its_change_with_its_sign(tmp_path, monkeypatch, capsys):
    assert run_line_bench(tmp_path, monkeypatch, capsys, scale=1.002)["line_case_change_pct"] == pytest.approx(0.2, abs=1e-3)
    assert run_line_bench(tmp_path, monkeypatch, capsys, scale=0.995)["line_case_change_pct"] == pytest.approx(-0.5, abs=1e-3)


def copy_cases(tmp_path, edit=lambda name, text: text):
    cases = tmp_path / "cases"
    cases.mkdir()
    for name in ("model_params_tt.txt", "model_line_tt.txt"):
        (cases / name).write_text(edit(name, (CASES / name).read_text()))
    return cases


def test_line_bench_without_a_committed_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "measure_line", lambda *args, **kwargs: pytest.fail("line deck run without a file"))
    env = {"corner": "tt", "vdd": 1.2, "temp": 27.0, "dir": tmp_path}
    monkeypatch.setattr(model, "PARAMETER_CASES", tmp_path / "none")
    with pytest.raises(bench.BenchError, match="missing"):
        model.line_bench(env)
    cases = copy_cases(tmp_path)
    (cases / "model_line_tt.txt").unlink()
    monkeypatch.setattr(model, "PARAMETER_CASES", cases)
    with pytest.raises(bench.BenchError, match="model_line_tt.txt is missing"):
        model.line_bench(env)
    with pytest.raises(bench.BenchError, match="no committed parameter file"):
        model.line_bench({"corner": "ss_cold", "vdd": 1.08, "temp": -40.0, "dir": tmp_path})


def drop(prefix, only):
    return lambda name, text: text if name != only else "".join(
        line for line in text.splitlines(True) if not line.startswith(prefix))


@pytest.mark.parametrize("edit", [drop("line_delay_ps_b2_03 ", "model_line_tt.txt"),
                                  drop("line_delay_ps_b2_03 ", "model_params_tt.txt"),
                                  drop("vlo_trip_v ", "model_params_tt.txt"),
                                  drop("line_points ", "model_line_tt.txt"),
                                  lambda name, text: text.replace("line_delay_ps_b1_02 ", "line_delay_ps_b1_02 x"),
                                  lambda name, text: text.replace("\nline_delay_ps_b1_02 ", "\nline_delay_ps_b1_02 1")
                                  if name == "model_line_tt.txt" else text])
def test_line_bench_with_a_garbled_or_disagreeing_file_fails(tmp_path, monkeypatch, edit):
    monkeypatch.setattr(model, "PARAMETER_CASES", copy_cases(tmp_path, edit))
    monkeypatch.setattr(model, "measure_line", lambda *args, **kwargs: pytest.fail("line deck run on a bad file"))
    with pytest.raises(ValueError):
        model.line_bench({"corner": "tt", "vdd": 1.2, "temp": 27.0, "dir": tmp_path})


# the committed file split into the line deck's part and the rest

def test_committed_line_and_fitted_part_split_the_file():
    values = committed()
    line = model.committed_line("tt")
    fitted = model.fitted_part(values)
    assert len(line) == 1 + 5 * int(values["line_points"]) + 3
    assert not set(line) & set(fitted)
    assert set(line) | set(fitted) == set(values)
    assert [name for name in values if name in line] == list(line)
    assert {"fmin_mhz", "fmax_mhz", "vlo_trip_v", "c1_pf", "detector_blind_ps", "vdd_v"} <= set(fitted)
    assert model.committed_line("ss_cold") is None


def test_table_part_with_an_extra_point_fails():
    with pytest.raises(ValueError, match="extra: line_vctrl_v_40"):
        model.table_part(dict(committed(), line_vctrl_v_40=0.1))
    with pytest.raises(ValueError, match="line_points"):
        model.table_part(dict(committed(), line_points=2.5))


def test_line_text_reads_back_exactly(tmp_path):
    values = {name: value * (1 + 1e-12) if name.startswith("line_delay") else value
              for name, value in model.committed_line("tt").items()}
    path = tmp_path / "line.txt"
    path.write_text(model.line_text(values, "a test"))
    assert model.read_parameters(path) == values


def test_model_parameters_place_a_committed_line_as_the_deck_would():
    vcp = np.array([0.4, 0.6, 0.8])
    pump = {band: dict(vcp=vcp, source=np.full(3, 50e-6), sink=np.full(3, 50e-6), charge=0.0) for band in model.BANDS}
    lf = dict(c1=1e-12, c2=1e-12, r2=2e3, bias_vctrl=[0.5, 0.6], bias_pole=np.array([1e8, 2e8]),
              pre_level=[0.75] * 4, pre_tau=[5e-9] * 4)
    values = committed()
    line = model.committed_line("tt")
    trips = (values["vlo_trip_v"], values["vhi_trip_v"])
    from_file = model.model_parameters({"vdd": 1.2}, trips, (0.5, 0.7), line, pump, {}, lf)
    from_deck = model.model_parameters({"vdd": 1.2}, trips, (0.5, 0.7), rows_of(line), pump, {}, lf)
    assert list(from_file) == list(from_deck)
    assert model.line_part(from_file) == line
    for name in from_deck:
        assert from_deck[name] == pytest.approx(from_file[name], rel=1e-12), name
    assert from_file["fmin_mhz"] == pytest.approx(values["fmin_mhz"], rel=1e-5)
    assert from_file["fmax_mhz"] == pytest.approx(values["fmax_mhz"], rel=1e-5)


def test_measure_blocks_with_a_committed_line_runs_no_line_deck(tmp_path, monkeypatch):
    values = committed()
    monkeypatch.setattr(model, "measure_line", lambda *args, **kwargs: pytest.fail("line deck run"))
    monkeypatch.setattr(model.vwin_trips, "measure_trips", lambda env, folder, acquire=False: (0.5, 0.7))
    monkeypatch.setattr(model, "vwin_delay", lambda folder, vdd: 300e-12)
    vcp = np.array([0.4, 0.6, 0.8])
    pump = {band: dict(vcp=vcp, source=np.full(3, 50e-6), sink=np.full(3, 50e-6), charge=0.0) for band in model.BANDS}
    lf = dict(c1=1e-12, c2=1e-12, r2=2e3, bias_vctrl=[0.5, 0.6], bias_pole=np.array([1e8, 2e8]),
              pre_level=[0.75] * 4, pre_tau=[5e-9] * 4)
    monkeypatch.setattr(model, "measure_pump", lambda env, vmid: (pump, 1.0))
    monkeypatch.setattr(model, "measure_detector", lambda env, vmid: ({"detector_blind_ps": 477.0}, 2.0))
    monkeypatch.setattr(model, "measure_filter", lambda env, low, high: (lf, 3.0))
    costs = {}
    env = {"corner": "tt", "vdd": 1.2, "temp": 27.0, "dir": tmp_path}
    fitted = model.measure_blocks(env, costs, line=model.committed_line("tt"))
    assert costs == {"pump": 1.0, "detector": 2.0, "lf": 3.0}
    assert model.line_part(fitted) == model.committed_line("tt")
    grid, delays = model.table_from_parameters(model.committed_line("tt"))
    assert fitted["fmin_mhz"] == pytest.approx(1e-6 / np.interp(0.5, grid, delays[3]))
    assert fitted["vwin_delay_ps"] == pytest.approx(300.0)
