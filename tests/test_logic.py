"""Case list and log reading of the logic bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import logic  # noqa: E402
from bench import BenchError  # noqa: E402

# a two-point line: band b is 2000 ps at 0.4 V and 1000 ps at 0.8 V, times (1 + b/2)
PARAMS = """# test parameters
line_points 2
line_vctrl_v_00 0.4
line_vctrl_v_01 0.8
line_delay_ps_b0_00 2000
line_delay_ps_b0_01 1000
line_delay_ps_b1_00 3000
line_delay_ps_b1_01 1500
line_delay_ps_b2_00 4000
line_delay_ps_b2_01 2000
line_delay_ps_b3_00 5000
line_delay_ps_b3_01 2500
vlo_trip_v 0.5
vhi_trip_v 0.7
vlo_acq_v 0.52
vhi_acq_v 0.68
pre_level_v_b0 0.75
pre_level_v_b1 1.2
pre_level_v_b2 1.2
pre_level_v_b3 1.2
pre_tau_ns_b0 13
pre_tau_ns_b1 2
pre_tau_ns_b2 2
pre_tau_ns_b3 2
fmin_mhz 228.6
fmax_mhz 833.3
"""


@pytest.fixture
def params(tmp_path):
    path = tmp_path / "model_params_tt.txt"
    path.write_text(PARAMS)
    return logic.read_params(path)


def test_band_fmin_reads_the_bottom_of_the_acquire_window(params):
    # band 0 at 0.52 V: 1700 ps, so 588.2 MHz; band 3: 4250 ps, 235.3 MHz
    assert logic.band_fmin_mhz(params, 0) == pytest.approx(588.24, abs=0.01)
    assert logic.band_fmin_mhz(params, 3) == pytest.approx(235.29, abs=0.01)


def test_interpolation_holds_at_the_ends():
    assert logic.interpolate([0.0, 1.0], [10.0, 20.0], -1.0) == 10.0
    assert logic.interpolate([0.0, 1.0], [10.0, 20.0], 2.0) == 20.0
    assert logic.interpolate([0.0, 1.0], [10.0, 20.0], 0.25) == 12.5


def test_case_list(params):
    cases = {name: (kind, f1, f2, band) for name, kind, f1, f2, band in logic.corner_cases(params)}
    assert cases["band1_x1.07"][1] == pytest.approx(1.07 * 1e6 / 2550.0)
    assert cases["below_range"] == ("range", pytest.approx(0.95 * 228.6), 0.0, 0)
    assert cases["above_range"] == ("range", pytest.approx(1.05 * 833.3), 0.0, 0)
    # 700 MHz is inside this range and 250 MHz too, so neither is an out-of-range case
    assert "outside_250" not in cases and "outside_700" not in cases
    assert cases["step_300_600"] == ("step", 300.0, 600.0, 0)
    assert cases["step_600_300"] == ("step", 600.0, 300.0, 0)
    assert len(cases) == 3 + 12 + 2 + 3 + 1 + 8 + 4 + 1


def test_between_cases_sit_halfway_between_the_trips(params):
    cases = {name: (kind, f1, band) for name, kind, f1, _, band in logic.between_cases(params)}
    # band 1 at 0.51 V is 2587.5 ps and at 0.69 V 1912.5 ps
    assert cases["between_low_b1"] == ("lock", pytest.approx(1e6 / 2587.5), 1)
    assert cases["between_high_b1"] == ("lock", pytest.approx(1e6 / 1912.5), 1)
    # no band is left below the slowest band's low point or above the fastest band's high point
    assert cases["between_low_b3"][0] == "range" and cases["between_low_b0"][0] == "lock"
    assert cases["between_high_b0"][0] == "range" and cases["between_high_b3"][0] == "lock"


def test_drift_cases_start_near_the_trip_on_their_side(params):
    cases = {name: (kind, f1, band) for name, kind, f1, _, band in logic.drift_cases(params)}
    # faster: band 1 at 0.525 V, 2531.25 ps; slower: 0.97 of band 0 at 0.52 V, 1700 ps
    assert cases["drift_faster_past"] == ("drift", pytest.approx(1e6 / 2531.25), 1)
    assert cases["drift_slower_inside"] == ("drift", pytest.approx(0.97 * 1e6 / 1700.0), 1)
    assert sorted(cases) == ["drift_faster_inside", "drift_faster_past", "drift_slower_inside", "drift_slower_past"]


def test_case_arguments(params):
    cases = {case[0]: case for case in logic.corner_cases(params)}
    drift = logic.case_arguments(params, cases["drift_slower_past"])
    assert "+direction=slower" in drift and "+extent=past" in drift and "+kind=drift" in drift
    assert "+vlo_acq_v=0.52" in drift and "+vhi_trip_v=0.7" in drift
    assert not any(word.startswith("+avoid_band") for word in drift)
    between = logic.case_arguments(params, cases["between_high_b2"])
    assert "+avoid_band=2" in between
    assert not any(word.startswith("+direction") for word in between)


def test_fixed_points_outside_the_range_are_added(params):
    params = dict(params, fmin_mhz=260.0, fmax_mhz=650.0)
    names = [case[0] for case in logic.corner_cases(params)]
    assert "outside_250" in names and "outside_700" in names


def test_harmonic_start_is_the_slowest_band_inside_the_range(params):
    # band 3 at 0.6 V is 3750 ps, read as two periods 533.3 MHz
    assert logic.harmonic_start(params) == (3, pytest.approx(533.33, abs=0.01))


@pytest.mark.parametrize("text", ["line_points\n", "vlo_trip_v 0.5 extra\n", "vlo_trip_v half\n", "vlo_trip_v nan\n"])
def test_garbled_parameter_line_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(PARAMS + text)
    with pytest.raises(ValueError):
        logic.read_params(path)


@pytest.mark.parametrize("name, value", [("vlo_acq_v", "0.49"), ("vhi_acq_v", "0.71"), ("vlo_acq_v", "0.69")])
def test_acquire_trips_outside_the_keep_trips_fail(tmp_path, name, value):
    path = tmp_path / "params.txt"
    path.write_text(PARAMS.replace(f"{name} {'0.52' if name == 'vlo_acq_v' else '0.68'}\n", f"{name} {value}\n"))
    with pytest.raises(ValueError, match="acquire"):
        logic.read_params(path)


def test_missing_acquire_trip_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(PARAMS.replace("vhi_acq_v 0.68\n", ""))
    with pytest.raises(ValueError, match="vhi_acq_v"):
        logic.read_params(path)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(PARAMS.replace("pre_tau_ns_b2 2\n", ""))
    with pytest.raises(ValueError, match="pre_tau_ns_b2"):
        logic.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.read_params(tmp_path / "none.txt")


def test_verdicts():
    assert logic.parse_case_log("logic_tb: case start_300 passed\n", "start_300") == (True, "")
    text = "logic_tb: case above_range failed: no FAIL at 672.0 MHz, outside the range (1 checks)\n"
    assert logic.parse_case_log(text, "above_range") == (
        False, "no FAIL at 672.0 MHz, outside the range (1 checks)")


@pytest.mark.parametrize("text", [
    "",
    "logic_tb: worst locked error = 0.8 ps\n",
    "logic_tb: case start_300 passed\nlogic_tb: case start_300 passed\n",
    "logic_tb: case start_450 passed\n",
    "logic_tb: case start_300 passed quickly\n",
])
def test_missing_or_garbled_verdict_fails(text):
    with pytest.raises(ValueError):
        logic.parse_case_log(text, "start_300")


def test_missing_verilator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(BenchError):
        logic.build(tmp_path)


def test_cosim_wrapper_puts_acq_on_the_top_output_bit():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "hundel_ctrl_cosim.sv").read_text()
    assert "output logic [14:0] outputs" in text
    assert ".acq        (outputs[14])" in text
    assert ".reg_rdata  (outputs[13:6])" in text and ".band       (outputs[1:0])" in text


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_committed_parameters_carry_acquire_trips_inside_the_keep_trips(corner):
    params = logic.read_params(Path(__file__).resolve().parent / "cases" / f"model_params_{corner}.txt")
    # read_params has checked the order; the margins must also leave most of the window
    assert 0.0 < params["vlo_acq_v"] - params["vlo_trip_v"] < 0.1
    assert 0.0 < params["vhi_trip_v"] - params["vhi_acq_v"] < 0.1
