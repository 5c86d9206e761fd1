import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# fitting: known values fitted back

def filter_response(c1, c2, r2, frequency):
    """V(VCP) and V(VCTRL) for 1 A into VCP of C1 || (R2 + C2)."""
    s = 2j * np.pi * frequency
    branch = r2 + 1 / (s * c2)
    vcp = 1 / (s * c1 + 1 / branch)
    return vcp, vcp / (1 + s * r2 * c2)


@pytest.mark.parametrize("frequency", [10e6, 50e6, 300e6])
def test_filter_fit_known_values(frequency):
    vcp, vctrl = filter_response(1.45e-12, 0.26e-12, 345.0, frequency)
    c1, c2, r2 = model.filter_fit(vcp, vctrl, frequency)
    assert c1 == pytest.approx(1.45e-12, rel=1e-6)
    assert c2 == pytest.approx(0.26e-12, rel=1e-6)
    assert r2 == pytest.approx(345.0, rel=1e-6)


def test_filter_fit_swapped_nodes_fails():
    vcp, vctrl = filter_response(1.45e-12, 0.26e-12, 345.0, 50e6)
    with pytest.raises(ValueError):
        model.filter_fit(vctrl, vcp, 50e6)


def test_pole_of_first_order_response():
    frequency = np.logspace(6, 10, 161)
    response = -0.8 / (1 + 1j * frequency / 80e6)
    assert model.pole_frequency(frequency, response) == pytest.approx(80e6, rel=0.01)


def test_pole_outside_sweep_fails():
    frequency = np.logspace(6, 7, 41)
    with pytest.raises(ValueError):
        model.pole_frequency(frequency, 1 / (1 + 1j * frequency / 80e6))


def test_precharge_level_and_time_constant():
    time_axis = np.linspace(0, 150e-9, 3001)
    voltage = 0.75 - (0.75 - 0.45) * np.exp(-time_axis / 13e-9)
    level, tau = model.precharge_fit(time_axis, voltage)
    assert level == pytest.approx(0.75, abs=1e-4)
    assert tau == pytest.approx(13e-9, rel=0.01)


def test_precharge_not_settled_fails():
    time_axis = np.linspace(0, 20e-9, 401)
    with pytest.raises(ValueError):
        model.precharge_fit(time_axis, 0.75 - 0.3 * np.exp(-time_axis / 13e-9))


@pytest.mark.parametrize("beta, lag, spread", [(0.25, 0.7, 0.0), (0.15, 0.3, 0.5), (0.4, 1.0, 0.0), (0.2, 0.04, 0.7)])
def test_step_fit_known_loop(beta, lag, spread):
    error = model.step_model(beta, lag, spread, 20e-12, 32)
    fitted, fitted_lag, fitted_spread = model.fit_step(error, 20e-12)
    assert fitted == pytest.approx(beta, abs=0.006)
    assert fitted_lag == pytest.approx(lag, abs=0.021)
    assert fitted_spread == pytest.approx(spread, abs=0.026)


def test_step_response_first_cycles():
    # the late reference edge reads as a short line, and a share a of beta of it reaches the next edge
    error = model.step_model(0.2, 0.5, 0.0, 10e-12, 3)
    assert error[0] == pytest.approx(-10e-12)
    assert error[1] == pytest.approx(0.2 * 0.5 * 10e-12)
    assert error[2] == pytest.approx(error[1] - 0.2 * (0.5 * error[1] + 0.5 * -10e-12))


def test_bandwidth_without_lag():
    # beta = 0.456 with no lag puts the -3 dB point at a tenth of the reference
    assert model.bandwidth_ratio(0.456, 1.0) == pytest.approx(0.1, abs=0.002)
    assert model.bandwidth_ratio(0.2, 1.0) < model.bandwidth_ratio(0.4, 1.0)
    assert model.bandwidth_ratio(0.2, 0.1, 0.5) > model.bandwidth_ratio(0.2, 1.0, 0.0)


def test_bandwidth_with_a_third_on_the_next_edge():
    # with a third of each correction on the next edge, beta = 0.45 reaches 0.15 of the
    # reference and the tenth is reached near beta = 0.33
    assert model.bandwidth_ratio(0.45, 1 / 3) == pytest.approx(0.15, abs=0.003)
    assert model.bandwidth_ratio(0.33, 1 / 3) == pytest.approx(0.093, abs=0.003)


def test_threshold_in_either_order():
    gaps = [0.5, 0.6, 0.7, 0.8, 0.9]
    seen = [False, False, True, True, True]
    assert model.threshold(gaps, seen) == pytest.approx(0.65)
    assert model.threshold(gaps[::-1], seen[::-1]) == pytest.approx(0.65)


def test_threshold_ignores_a_seen_trial_below_the_unseen_ones():
    assert model.threshold([0.4, 0.5, 0.6, 0.7], [True, False, True, True]) == pytest.approx(0.55)


@pytest.mark.parametrize("seen", [[True, True, False], [False, True, False], [False, False, False], [True, True, True]])
def test_threshold_without_a_seen_end_fails(seen):
    with pytest.raises(ValueError):
        model.threshold([1.0, 2.0, 3.0], seen)


# figures

def test_settling_counts_known_sequence():
    period = 1e-9
    error = np.zeros(100)
    error[:12] = np.linspace(-0.5e-9, -0.02e-9, 12)
    cycles, whole, settled = model.settling(error, np.ones(100, dtype=int), period)
    assert cycles == 12
    assert whole == 1 and settled


def test_settling_never_passes_a_harmonic_or_a_ringing_run():
    period = 1e-9
    error = np.zeros(100)
    cycles, whole, _ = model.settling(error, np.full(100, 2), period)
    assert cycles == 100 and whole == 2
    ringing = 0.05e-9 * (-1.0) ** np.arange(100)
    cycles, _, settled = model.settling(ringing, np.ones(100, dtype=int), period)
    assert cycles == 100 and not settled


def test_worst_in_either_order():
    runs = [dict(name="a", cycles=12), dict(name="b", cycles=31), dict(name="c", cycles=7)]
    assert model.worst(runs, "cycles")["name"] == "b"
    assert model.worst(runs[::-1], "cycles")["name"] == "b"
    with pytest.raises(ValueError):
        model.worst([], "cycles")


def test_chosen_band_is_the_fastest_holding_the_frequency():
    ranges = {0: (450.0, 900.0), 1: (300.0, 500.0), 2: (200.0, 330.0), 3: (150.0, 250.0)}
    assert model.chosen_band(600.0, ranges) == 0
    assert model.chosen_band(460.0, ranges) == 0
    assert model.chosen_band(320.0, ranges) == 1
    assert model.chosen_band(100.0, ranges) is None


def test_lock_range_between_trips():
    grid = np.array([0.4, 0.5, 0.6, 0.7, 0.8])
    delays = {band: (band + 1) * np.array([4e-9, 3e-9, 2e-9, 1.5e-9, 1e-9]) for band in range(4)}
    ranges, low, high = model.lock_range(grid, delays, 0.5, 0.7)
    assert ranges[0] == pytest.approx((1000 / 3, 1000 / 1.5))
    assert low == pytest.approx(1000 / 12)
    assert high == pytest.approx(1000 / 1.5)


# parameter files and tables

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(model.parameter_text({"c1_pf": 1.446, "line_points": 9}, "a test"))
    assert path.read_text().startswith("# generated by tb/model.py")
    assert model.read_parameters(path) == {"c1_pf": 1.446, "line_points": 9}


@pytest.mark.parametrize("text", ["c1_pf one\n", "c1_pf 1.4 2.0\n", "c1_pf\n", "c1_pf nan\n", "# only a comment\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_parameters(path)


def test_committed_parameter_files_are_generated_and_complete():
    for corner in ("tt", "ss_hot", "ff_cold"):
        path = CASES / f"model_params_{corner}.txt"
        assert path.read_text().splitlines()[0].startswith("# generated by tb/model.py")
        values = model.read_parameters(path)
        for name in ("fmin_mhz", "fmax_mhz", "pre_tau_ns_b0", "pre_level_v_b3", "c1_pf", "detector_blind_ps"):
            assert name in values
        assert values["fmin_mhz"] < values["fmax_mhz"]


# fit against the committed file

COMMITTED = {"c1_pf": 1.25, "pump_source_ua_b0_00": 120.0, "pump_source_ua_b0_01": 0.0, "stray_charge_fc_b0": 0.004,
             "stray_charge_fc_b1": -0.01}


def test_case_change_is_nil_for_the_same_fit():
    assert model.case_change(dict(COMMITTED), COMMITTED) == 0.0


def test_case_change_is_the_largest_signed_change_in_either_order():
    fresh = dict(COMMITTED, c1_pf=1.25 * 1.002, stray_charge_fc_b1=-0.01 * 1.001)
    assert model.case_change(fresh, COMMITTED) == pytest.approx(0.2)
    assert model.case_change(COMMITTED, fresh) == pytest.approx(-0.2 / 1.002, abs=1e-6)


def test_case_change_takes_a_value_near_zero_against_its_group():
    # a zero pump current against 1% of the group's 120 uA, a small charge against 1% of 0.01 fC
    assert model.case_change(dict(COMMITTED, pump_source_ua_b0_01=0.012), COMMITTED) == pytest.approx(1.0)
    assert model.case_change(dict(COMMITTED, stray_charge_fc_b0=0.0044), COMMITTED) == pytest.approx(10.0)
    assert model.case_change(dict(COMMITTED, pump_source_ua_b0_00=119.4), COMMITTED) == pytest.approx(-0.5)


def test_case_change_with_other_parameters_fails():
    with pytest.raises(ValueError, match="new: c2_pf"):
        model.case_change(dict(COMMITTED, c2_pf=2.0), COMMITTED)
    fresh = dict(COMMITTED)
    del fresh["c1_pf"]
    with pytest.raises(ValueError, match="gone: c1_pf"):
        model.case_change(fresh, COMMITTED)


def test_committed_file_read_back_against_itself():
    values, first = model.read_case("tt")
    assert first.startswith("# generated by tb/model.py from a model bench run at corner tt ")
    assert model.case_change(values, values) == 0.0


def test_missing_or_garbled_case_fails(tmp_path):
    with pytest.raises(model.bench.BenchError, match="missing"):
        model.read_case("tt", tmp_path)
    (tmp_path / "model_params_tt.txt").write_text("c1_pf 1.25\n")
    with pytest.raises(ValueError, match="header"):
        model.read_case("tt", tmp_path)
    (tmp_path / "model_params_tt.txt").write_text("# generated by tb/model.py from a test\nc1_pf one\n")
    with pytest.raises(ValueError, match="not a number"):
        model.read_case("tt", tmp_path)


def test_a_corner_without_a_case():
    assert model.case_path("ss_cold") is None
    assert model.read_case("ss_cold") == (None, None)


def model_run(runs, corner, log="line_from_case = 0\ncpu_s = 280\n", text=None):
    folder = runs / "spec" / "model" / corner
    folder.mkdir(parents=True)
    source = f"a model bench run at corner {corner} (1.2 V, 27 C, schematic)"
    (folder / "model_params.txt").write_text(text or model.parameter_text(COMMITTED, source))
    (folder / "model_line.txt").write_text(model.line_text(model.committed_line("tt"), source))
    (folder / "command.log").write_text(log)


def test_collect_cases_copies_each_corner(tmp_path):
    runs, cases = tmp_path / "runs", tmp_path / "cases"
    cases.mkdir()
    for corner in ("tt", "ss_hot"):
        model_run(runs, corner)
    model.collect_cases(runs, ("tt", "ss_hot"), cases)
    values, first = model.read_case("ss_hot", cases)
    assert values == COMMITTED
    assert "corner ss_hot" in first
    line = model.read_parameters(cases / "model_line_ss_hot.txt")
    assert line == model.committed_line("tt")


@pytest.mark.parametrize("broken", ["unfinished", "missing", "other corner", "line from case", "no line table"])
def test_collect_cases_writes_nothing_when_a_run_is_short(tmp_path, broken):
    runs, cases = tmp_path / "runs", tmp_path / "cases"
    cases.mkdir()
    model_run(runs, "tt")
    if broken == "unfinished":
        model_run(runs, "ss_hot", log="fmin_mhz = 86\n")
    elif broken == "other corner":
        model_run(runs, "ss_hot", text=(runs / "spec/model/tt/model_params.txt").read_text())
    elif broken == "line from case":
        model_run(runs, "ss_hot", log="line_from_case = 1\ncpu_s = 120\n")
    elif broken == "no line table":
        model_run(runs, "ss_hot")
        (runs / "spec/model/ss_hot/model_line.txt").unlink()
    with pytest.raises((model.bench.BenchError, ValueError)):
        model.collect_cases(runs, ("tt", "ss_hot"), cases)
    assert not list(cases.iterdir())


def test_garbled_complex_table_fails(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text(" frequency v(a) v(a) v(b)\n 1e6 1 0 1\n")
    with pytest.raises(ValueError):
        model.read_complex(path)
    path.write_text(" frequency v(a) v(a)\n 1e6 1 x\n")
    with pytest.raises(ValueError):
        model.read_complex(path)


def test_complex_table_pairs_columns(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text(" frequency v(a) v(a) v(b) v(b)\n 1e6 1 2 3 -4\n 2e6 5 6 7 8\n")
    table = model.read_complex(path)
    assert table["v(a)"][0] == 1 + 2j
    assert table["v(b)"][1] == 7 + 8j


def test_deck_fill():
    assert model.fill("r1 a b @value@", {"value": "1k"}) == "r1 a b 1k"
    with pytest.raises(ValueError):
        model.fill("r1 a b @value@", {})
    with pytest.raises(ValueError):
        model.fill("r1 a b 1k", {"value": "1k"})


def test_model_output_parsed_and_garbled_fails():
    text = "period 1666.6667\nrelease 1000.0\nph0 1500.0\nfb 2400.0\ncycle 0 1200.0 0.6 0 0 0 0\n"
    record = model.parse_run(text)
    assert record["period"] == pytest.approx(1.6666667e-9)
    assert record["fb"][0] == pytest.approx(2.4e-9)
    with pytest.raises(ValueError):
        model.parse_run(text + "cycle 1 garbled\n")
    with pytest.raises(ValueError):
        model.parse_run("release 1000.0\nph0 1500.0\nfb 2400.0\n")


def test_precharge_follows_the_logic(tmp_path):
    assert model.logic_precharge_cycles() == 4 * 8
    assert model.precharge_time_ns(600.0, 32) == pytest.approx(53.333, abs=1e-3)
    assert model.precharge_time_ns(300.0, 32) == pytest.approx(106.667, abs=1e-3)
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("module m #(parameter int LOCK_CYCLES = 8) ();\nendmodule\n")
    with pytest.raises(ValueError):
        model.logic_precharge_cycles(rtl)


def run_record(flag_rows):
    rows = [[k, 1000.0 * k, 0.6] + list(flags) for k, flags in enumerate(flag_rows)]
    return {"cycles": np.array(rows, dtype=float)}


def test_held_flags_need_every_last_cycle():
    rows = [(0, 0, 0, 0)] * 40 + [(1, 0, 1, 0)] * 32
    assert model.held_flags(run_record(rows)) == {"vlo": True, "vhi": False, "long": True, "short": False}
    rows[-5] = (0, 0, 1, 0)
    assert model.held_flags(run_record(rows))["vlo"] is False
    with pytest.raises(ValueError):
        model.held_flags(run_record(rows[:10]))


def test_harmonic_outcome_counts_all_but_a_lock_and_a_vlo_step():
    clear = {"vlo": False, "vhi": False, "long": False, "short": False}
    assert model.harmonic_outcome(True, 1, clear) == "lock"
    assert model.harmonic_outcome(True, 2, clear) == "harmonic"
    assert model.harmonic_outcome(True, 0, clear) == "harmonic"
    assert model.harmonic_outcome(False, 1, clear) == "harmonic"
    assert model.harmonic_outcome(True, 0, {**clear, "vhi": True}) == "harmonic"
    assert model.harmonic_outcome(True, 0, {**clear, "short": True}) == "harmonic"
    assert model.harmonic_outcome(True, 0, {**clear, "vlo": True}) == "step"


def test_harmonic_figures_count_runs_from_release_only():
    runs = [dict(start="vdd", outcome="harmonic", harmonic=1, periods=0, flags="vhi"),
            dict(start="precharge", outcome="step", harmonic=0, periods=0, flags="vlo+long"),
            dict(start="precharge", outcome="harmonic", harmonic=1, periods=2, flags="none"),
            dict(start="precharge", outcome="lock", harmonic=0, periods=1, flags="none")]
    figures = model.harmonic_figures(runs)
    assert figures["harmonic_locks"] == 1
    assert figures["harmonic_runs"] == 3
    assert figures["harmonic_vlo_steps"] == 1
    assert figures["harmonic_long_runs"] == 1
    assert figures["vdd_start_unlocked"] == 1 and figures["vdd_start_vhi"] == 1
    with pytest.raises(ValueError):
        model.harmonic_figures(runs[:1])


def test_line_schedule_halves_the_period_only_high_in_the_window():
    steps, stop = model.line_schedule(1.2, 0.5)
    for step in steps:
        full = model.LINE_BASE_PERIOD * (step["band"] + 1)
        assert step["period"] == pytest.approx(full / 2 if step["vctrl"] >= 0.55 else full)
    assert min(step["vctrl"] for step in steps) == pytest.approx(0.45)
    assert stop > steps[-1]["start"] + steps[-1]["period"]


def test_search_outcome_parsed_and_garbled_fails():
    assert model.parse_search("- note\nsearch 1 0 3\n", 700.0) == {"fail": 1, "lock": 0, "band": 3}
    for text in ("", "search 1 0\n", "search 1 0 3\nsearch 1 0 3\n", "search one 0 3\n"):
        with pytest.raises(ValueError):
            model.parse_search(text, 700.0)


def line_rows(bands, delays_ns=(1.0, 2.0)):
    rows = []
    for band in bands:
        for vctrl, delay in zip((0.7, 0.5), delays_ns):
            rows.append(dict(band=band, vctrl=vctrl, delay=(band + 1) * delay * 1e-9, entry=0.3e-9 * (band + 1),
                             buffer=0.1e-9 * (band + 1)))
    return rows


def test_stand_in_bands_copy_the_slowest_measured_band():
    rows, divider = model.stand_in_bands(line_rows((1, 0)), 0.2e-9)
    assert divider == 0.2e-9
    grid, delays = model.line_tables(rows)
    assert list(grid) == [0.5, 0.7]
    assert np.allclose(delays[0], [2e-9, 1e-9]) and np.allclose(delays[1], [4e-9, 2e-9])
    assert np.allclose(delays[2], delays[1]) and np.allclose(delays[3], delays[1])
    assert sum(1 for row in rows if row.get("copy")) == 4
    assert not any(row.get("copy") for row in rows if row["band"] in (0, 1))


def test_stand_in_bands_without_rows_fails():
    with pytest.raises(model.bench.BenchError):
        model.stand_in_bands([], 0.2e-9)


def test_line_schedule_in_two_bands():
    steps, _ = model.line_schedule(1.2, 0.5, bands=(0, 1))
    assert {step["band"] for step in steps} == {0, 1}
    assert len(steps) == 2 * len(model.line_schedule(1.2, 0.5, bands=(0,))[0])


def test_input_and_buffer_delays_leave_out_the_copies():
    vcp = np.array([0.4, 0.6, 0.8])
    pump = {band: dict(vcp=vcp, source=np.full(3, 50e-6), sink=np.full(3, 50e-6), charge=0.0) for band in model.BANDS}
    lf = dict(c1=1e-12, c2=1e-12, r2=2e3, bias_vctrl=[0.5, 0.6], bias_pole=np.array([1e8, 2e8]),
              pre_level=[0.75] * 4, pre_tau=[5e-9] * 4)
    env = {"vdd": 1.2}
    measured = line_rows((0, 1))
    values = model.model_parameters(env, (0.5, 0.7), (0.52, 0.68), model.stand_in_bands(measured, 0.2e-9), pump, {}, lf)
    assert values["buffer_delay_ps"] == pytest.approx(150.0)
    entry = np.mean([row["entry"] - row["delay"] / 8 - row["buffer"] for row in measured])
    assert values["input_delay_ps"] == pytest.approx(1e12 * entry)
    assert values["line_delay_ps_b3_00"] == values["line_delay_ps_b1_00"]


def test_corner_trials_bracket_the_expected_thresholds():
    for corner, (blind, arm) in model.DETECTOR_EXPECTED.items():
        blind_trials, arm_trials = model.corner_trials(corner)
        assert set(blind_trials) <= set(model.BLIND_TRIALS) and set(arm_trials) <= set(model.ARM_TRIALS)
        assert blind_trials.min() < blind - 100e-12 and blind_trials.max() > blind + 100e-12
        assert arm_trials.min() < arm - 100e-12 and arm_trials.max() > arm + 100e-12
    blind_trials, arm_trials = model.corner_trials("ss_cold")
    assert list(blind_trials) == list(model.BLIND_TRIALS) and list(arm_trials) == list(model.ARM_TRIALS)


def test_detector_plan_holds_the_chosen_trials():
    blind_trials, arm_trials = model.corner_trials("tt")
    plan = model.detector_plan(1.2, blind_trials, arm_trials)
    assert [gap for gap, _ in plan["blind"]] == list(blind_trials)
    assert [gap for gap, _ in plan["arm"]] == list(arm_trials)
    assert len(plan["ref"]) == model.LOCK_CYCLES + len(blind_trials) + len(arm_trials) + len(model.FLAG_TRIALS)
