import math
import os
import shutil

import numpy as np
import pytest

from alacortexamp import measure, model, model_runs


# HELPERS

def parameters(**changes):
    values = {f"gm_code{code}": 1.2e-6 * (16 + code) / 24 for code in model.CODES}
    values.update(a0=5000.0, beta=0.0098, cl_eff=13.5e-12, gain1=98.0, fl1=0.6, gain2=2.1, fl2=0.4,
                  fh2=8e3, gain_buffer=0.99, fh_buffer=2e6, gm_rep_unit=6.5e-8, dv=7.5e-3, c_s=2.5e-12,
                  vth=0.09, t_clk=model.T_CLK, vdd=1.2)
    values.update(changes)
    return values


def expected_response(freq, values, code):
    s = 2j * math.pi * np.asarray(freq)
    omega_h1 = values[f"gm_code{code}"] * (values["beta"] + 1 / values["a0"]) / values["cl_eff"]
    tau_l1 = 1 / (2 * math.pi * values["fl1"])
    tau_l2 = 1 / (2 * math.pi * values["fl2"])
    stage1 = -values["gain1"] * (s * tau_l1 / (1 + s * tau_l1)) / (1 + s / omega_h1)
    stage2 = -values["gain2"] * (s * tau_l2 / (1 + s * tau_l2)) / (1 + s / (2 * math.pi * values["fh2"]))
    follower = values["gain_buffer"] / (1 + s / (2 * math.pi * values["fh_buffer"]))
    return stage1 * stage2 * follower


# LOOP FIGURES

def test_loop_figures_known_answer():
    freq = np.array([180.0, 200.0, 220.0])
    out1 = np.full(3, 0.5 + 0.1j)
    beta, load = 0.0096, 13.6e-12
    current = -(2j * math.pi * freq * load + 1e-10) * out1
    figures = model.loop_figures(freq, out1, beta * out1, current)
    assert figures["beta"] == pytest.approx(beta, rel=1e-9)
    assert figures["cl_eff"] == pytest.approx(load, rel=1e-9)


def test_loop_figures_catch_a_factor_of_two_and_a_sign():
    freq = np.array([180.0, 200.0, 220.0])
    out1 = np.ones(3, dtype=complex)
    current = -2j * math.pi * freq * 10e-12
    assert model.loop_figures(freq, out1, 0.01 * out1, 2 * current)["cl_eff"] == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        model.loop_figures(freq, out1, 0.01 * out1, -current)
    with pytest.raises(ValueError):
        model.loop_figures(np.array([100.0, 150.0, 300.0]), out1, 0.01 * out1, current)


# REPLICA AND TRIP POINT

def test_replica_fit_known_answer():
    dv, per_unit = 7.5e-3, 6.4e-8
    currents = [per_unit * dv * (16 + code) for code in model.CODES]
    gm_unit, residue = model.fit_replica(currents, dv)
    assert gm_unit == pytest.approx(per_unit, rel=1e-12)
    assert residue == pytest.approx(0, abs=1e-12)
    gm_unit, _ = model.fit_replica([2 * current for current in currents], dv)
    assert gm_unit == pytest.approx(2 * per_unit, rel=1e-12)


def test_replica_fit_rejects_garbled_input():
    with pytest.raises(ValueError):
        model.fit_replica([1e-9] * 15, 7.5e-3)
    with pytest.raises(ValueError):
        model.fit_replica([1e-9] * 15 + [-1e-9], 7.5e-3)
    with pytest.raises(ValueError):
        model.fit_replica([1e-9] * 16, 0.0)


def test_calibrated_code_is_the_largest_that_does_not_trip():
    gm_unit, dv, c_s = 6.5e-8, 7.5e-3, 2.5e-12
    ramp = [gm_unit * (16 + code) * dv * (model.T_CLK / 2) / c_s for code in model.CODES]
    threshold = (ramp[6] + ramp[7]) / 2
    assert model.calibrated_code(gm_unit, dv, c_s, threshold) == 6
    assert model.calibrated_code(gm_unit, dv, c_s, ramp[0] / 2) == 0
    assert model.calibrated_code(gm_unit, dv, c_s, 2 * ramp[15]) == 15
    # A larger integrating capacitance slows the ramp, so the code goes up
    assert model.calibrated_code(gm_unit, dv, 1.2 * c_s, threshold) > 6


# FH ERROR

def test_fh_error_takes_the_worst_code_in_both_orders():
    transistor = {0: 150.0, 1: 160.0, 2: 170.0}
    model_hz = {0: 153.0, 1: 144.0, 2: 171.0}
    assert model.fh_error_pct(model_hz, transistor) == (pytest.approx(10.0), 1)
    model_hz = {0: 138.0, 1: 164.0, 2: 171.0}
    assert model.fh_error_pct(model_hz, transistor) == (pytest.approx(8.0), 0)


def test_fh_error_rejects_missing_codes():
    with pytest.raises(ValueError):
        model.fh_error_pct({0: 150.0}, {0: 150.0, 1: 160.0})
    with pytest.raises(ValueError):
        model.fh_error_pct({}, {})
    with pytest.raises(ValueError):
        model.fh_error_pct({0: -1.0}, {0: 150.0})


# SMALL HELPERS

def test_lowpass_corner_of_a_single_pole():
    freq = np.logspace(0, 6, 241)
    h = 0.98 / (1 + 1j * freq / 25e3)
    assert model.lowpass_corner(freq, h, 20.0) == pytest.approx(25e3, rel=0.01)
    with pytest.raises(ValueError):
        model.lowpass_corner(freq, np.full(len(freq), 0.98 + 0j), 20.0)


def test_code_levels():
    assert model.code_levels(6, 1.2) == [0, 1.2, 1.2, 0]
    with pytest.raises(ValueError):
        model.code_levels(16, 1.2)


def test_printed_values_must_appear_once_and_be_numbers():
    text = "gm_code0 = 1.5e-06\nvth = 0.09\n"
    assert model.printed(text, ["gm_code0", "vth"], "log") == {"gm_code0": 1.5e-6, "vth": 0.09}
    with pytest.raises(model.SimulationError):
        model.printed(text, ["dv"], "log")
    with pytest.raises(model.SimulationError):
        model.printed(text + "vth = 0.08\n", ["vth"], "log")
    with pytest.raises(model.SimulationError):
        model.printed("vth = nan\n", ["vth"], "log")


def test_failed_lines():
    assert model.failed_line("Error: no convergence in op")
    assert model.failed_line("doAnalyses: TRAN:  Timestep too small")
    assert model.failed_line("op simulation(s) aborted")
    assert not model.failed_line("fh_error_code = 3")


# VERILOG-A MODEL

needs_tools = pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")),
                                 reason="openvaf or ngspice not on PATH")


@needs_tools
def test_verilog_a_model_matches_its_equations(tmp_path):
    folder = str(tmp_path)
    osdi = model.compile_model(folder)
    values = parameters()
    text = model.run_ngspice(folder, "model", model_deck_small(osdi, values))
    for code in (0, 8, 15):
        freq, (h,) = measure.read_wrdata(os.path.join(folder, f"model_code{code}.dat"), True)
        expected = expected_response(freq, values, code)
        assert np.allclose(h, expected, rtol=1e-3, atol=0)
        assert measure.ac_figures(freq, h)["fh_hz"] == pytest.approx(
            measure.ac_figures(freq, expected)["fh_hz"], rel=1e-3)
    found = model.printed(text, ["model_code"], "model")["model_code"]
    assert found == model.calibrated_code(values["gm_rep_unit"], values["dv"], values["c_s"], values["vth"])


@needs_tools
def test_verilog_a_model_follows_a_doubled_gm(tmp_path):
    folder = str(tmp_path)
    osdi = model.compile_model(folder)
    values = parameters()
    doubled = parameters(**{f"gm_code{code}": 2 * values[f"gm_code{code}"] for code in model.CODES})
    fh = []
    for name, case in (("single", values), ("double", doubled)):
        model.run_ngspice(folder, name, model_deck_small(osdi, case))
        freq, (h,) = measure.read_wrdata(os.path.join(folder, "model_code8.dat"), True)
        fh.append(measure.ac_figures(freq, h)["fh_hz"])
    stage1_alone = values["gm_code8"] * (values["beta"] + 1 / values["a0"]) / values["cl_eff"] / (2 * math.pi)
    assert fh[0] == pytest.approx(stage1_alone, rel=0.02)
    assert fh[1] / fh[0] == pytest.approx(2, rel=0.03)


def model_deck_small(osdi, values):
    return model.model_deck(osdi, values, values["vdd"], frequencies="dec 40 0.05 20k")


# LONG RUNS

def test_band_rms_of_a_sine():
    rate = 5000.0
    t = np.arange(50000) / rate
    signal = 2e-3 * np.sin(2 * math.pi * 80 * t) + 1e-3 * np.sin(2 * math.pi * 600 * t)
    assert model_runs.band_rms(signal, rate, 1, 200) == pytest.approx(2e-3 / math.sqrt(2), rel=1e-6)
    assert model_runs.band_rms(signal, rate, 300, 1000) == pytest.approx(1e-3 / math.sqrt(2), rel=1e-6)


def test_shaped_noise_has_the_density_it_is_given():
    rate, count = 5000.0, 500000
    grid = np.array([0.5, 1000.0])
    density = np.array([20e-9, 20e-9])
    noise = model_runs.shaped_noise(density, grid, count, rate, np.random.default_rng(3))
    # White 20 nV/sqrt(Hz) over 10 to 1000 Hz is 198 nV rms; a factor of 2 in power would show as 41%
    assert model_runs.band_rms(noise, rate, 10, 1000) == pytest.approx(20e-9 * math.sqrt(990), rel=0.03)


def test_sweep_runs_reject_a_missing_or_foreign_folder(tmp_path):
    with pytest.raises(ValueError):
        model_runs.sweep_runs(str(tmp_path))
    folder = tmp_path / "spec" / "model" / "tt_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model_code = 7\n")
    with pytest.raises(ValueError):
        model_runs.sweep_runs(str(tmp_path))


def test_sweep_runs_keep_a_failed_run_as_failed(tmp_path):
    good = tmp_path / "spec" / "model" / "tt_blocks_only_1.0_temp_27.0"
    bad = tmp_path / "spec" / "model" / "tt_blocks_only_1.0_temp_70.0"
    for folder in (good, bad):
        folder.mkdir(parents=True)
    (good / "command.log").write_text("model_code = 7\nmodel_fh_cal_hz = 202\nmodel_fh_code15_hz = 263\n")
    (bad / "command.log").write_text("model bench: stage1: Error: no convergence\n")
    runs = model_runs.sweep_runs(str(tmp_path))
    assert [(run[0], run[1], run[2] is None) for run in runs] == [("tt", 27.0, False), ("tt", 70.0, True)]
    assert "no convergence" in runs[1][3]
