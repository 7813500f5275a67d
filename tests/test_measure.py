import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from alacortexamp import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


# HELPERS

def write_wrdata(path, x, *vectors):
    columns = []
    for vector in vectors:
        vector = np.asarray(vector)
        columns.append(x)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    table = np.column_stack(columns)
    with open(path, "w") as stream:
        for row in table:
            stream.write("".join(f" {value: .8e}" for value in row) + " \n")


def bandpass(freq, fl, fh):
    s = 1j * freq
    return (s / fl) / (1 + s / fl) / (1 + s / fh)


def half_power(fl, fh, low_side):
    # Bisection on the exact magnitude, about its peak at sqrt(fl*fh)
    def excess(f):
        peak = abs(bandpass(math.sqrt(fl * fh), fl, fh))
        return abs(bandpass(f, fl, fh)) - peak / math.sqrt(2)

    centre = math.sqrt(fl * fh)
    low, high = (fl / 100, centre) if low_side else (centre, fh * 100)
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (excess(middle) > 0) == low_side:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def sine_record(f0, periods, samples=3000, seed=1):
    # Non-uniform time steps, as a transient writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, samples)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * (periods / f0) / t[-1]


# AC FIGURES

def test_bandpass_table_gives_both_edges():
    fl, fh = 2.0, 300.0
    freq = np.logspace(-2, 5, 141)
    figures = measure.ac_figures(freq, 100 * bandpass(freq, fl, fh), ref_hz=20)

    assert figures["fl_hz"] == pytest.approx(half_power(fl, fh, True), rel=5e-3)
    assert figures["fh_hz"] == pytest.approx(half_power(fl, fh, False), rel=5e-3)
    assert figures["fl_hz"] < figures["fh_hz"]
    expected = 20 * math.log10(abs(100 * bandpass(20.0, fl, fh)))
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)


def test_edges_not_swapped():
    freq = np.logspace(-2, 5, 141)
    figures = measure.ac_figures(freq, bandpass(freq, 0.5, 5000.0))
    assert figures["fl_hz"] == pytest.approx(0.5, rel=5e-3)
    assert figures["fh_hz"] == pytest.approx(5000.0, rel=5e-3)


def test_lowpass_and_highpass_alone_raise():
    freq = np.logspace(-1, 4, 101)
    s = 1j * freq
    with pytest.raises(ValueError, match="low cut-off"):
        measure.ac_figures(freq, 1 / (1 + s / 200.0))
    with pytest.raises(ValueError, match="high cut-off"):
        measure.ac_figures(freq, (s / 2.0) / (1 + s / 2.0))


def test_first_order_edges():
    # Each first-order edge with the other edge far away
    freq = np.logspace(-3, 7, 201)
    lowpass = bandpass(freq, 1e-2, 200.0)
    highpass = bandpass(freq, 2.0, 1e5)
    assert measure.ac_figures(freq, lowpass, ref_hz=1)["fh_hz"] == pytest.approx(200.0, rel=5e-3)
    assert measure.ac_figures(freq, highpass, ref_hz=1)["fl_hz"] == pytest.approx(2.0, rel=5e-3)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_peak_picks_larger_of_two(first, second):
    # Two resonances of unequal height, in both orders
    freq = np.logspace(0, 4, 401)
    h = 0.01 + first * np.exp(-np.log10(freq / 30) ** 2 / 0.01) + second * np.exp(-np.log10(freq / 1000) ** 2 / 0.01)
    figures = measure.ac_figures(freq, h, ref_hz=30)
    expected = 30.0 if first > second else 1000.0
    assert figures["peak_hz"] == pytest.approx(expected, rel=0.03)
    assert figures["peak_db"] == pytest.approx(20 * math.log10(max(first, second) + 0.01), abs=0.01)


def test_ngspice_rc_bandpass(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = os.path.join(CASES, "rc_bandpass.sp")
    run = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr

    freq, vectors = measure.read_wrdata(tmp_path / "ac.dat")
    assert np.iscomplexobj(vectors[0])
    figures = measure.ac_figures(freq, vectors[0], ref_hz=20)

    fl = 1 / (2 * math.pi * 1e6 * 100e-9)
    fh = 1 / (2 * math.pi * 10e3 * 50e-9)
    assert figures["fl_hz"] == pytest.approx(half_power(fl, fh, True), rel=5e-3)
    assert figures["fh_hz"] == pytest.approx(half_power(fl, fh, False), rel=5e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(bandpass(20.0, fl, fh))), abs=0.01)


# NOISE

def test_white_noise():
    freq = np.logspace(-1, 4, 51)
    density = np.full_like(freq, 50e-9)
    assert measure.noise_rms(freq, density, 1, 200) == pytest.approx(math.sqrt(199) * 50e-9, rel=1e-6)
    assert measure.noise_rms(freq, density, 3, 37) == pytest.approx(math.sqrt(34) * 50e-9, rel=1e-6)


def test_flicker_noise():
    freq = np.logspace(-1, 4, 51)
    k = 2e-6
    density = k / np.sqrt(freq)
    assert measure.noise_rms(freq, density, 1, 200) == pytest.approx(math.sqrt(math.log(200)) * k, rel=1e-6)


def test_noise_band_outside_table_raises():
    freq = np.logspace(0.5, 3, 21)
    with pytest.raises(ValueError, match="not inside"):
        measure.noise_rms(freq, np.ones_like(freq), 1, 200)


# TONES

def test_tone_amplitude_with_offset_and_drift():
    f0 = 20.0
    t = sine_record(f0, 5)
    v = 0.6 + 0.05 * t + 1e-3 * np.sin(2 * np.pi * f0 * t + 0.7)
    tone = measure.tone_amplitude(t, v, f0, periods=2)
    assert tone["amplitude"] == pytest.approx(1e-3, rel=1e-3)
    assert tone["phase"] == pytest.approx(0.7, abs=2e-3)
    assert tone["offset"] == pytest.approx(0.6 + 0.05 * (t[-1] - 1 / f0), abs=1e-5)


def test_tone_gain_sign():
    f0 = 20.0
    t = sine_record(f0, 3)
    small = 1e-3 * np.sin(2 * np.pi * f0 * t)
    large = 0.2 * np.sin(2 * np.pi * f0 * t + 1.0) + 0.3
    assert measure.tone_gain_db(t, large, small, f0) == pytest.approx(46.0206, abs=0.01)
    assert measure.tone_gain_db(t, small, large, f0) == pytest.approx(-46.0206, abs=0.01)


def test_tone_record_too_short():
    t = sine_record(20.0, 1.5)
    with pytest.raises(ValueError, match="shorter"):
        measure.tone_amplitude(t, np.sin(2 * np.pi * 20 * t), 20.0, periods=2)


def test_thd_of_one_percent_third():
    f0 = 100.0
    t = sine_record(f0, 4, samples=8000)
    v = 0.3 + 0.01 * t + 0.2 * np.sin(2 * np.pi * f0 * t) + 0.002 * np.sin(2 * np.pi * 3 * f0 * t + 0.4)
    assert measure.thd_pct(t, v, f0, periods=2) == pytest.approx(1.0, abs=0.01)


def test_thd_of_clean_sine():
    f0 = 100.0
    t = sine_record(f0, 4, samples=8000)
    v = 0.2 * np.sin(2 * np.pi * f0 * t)
    assert measure.thd_pct(t, v, f0, periods=2) < 0.01


# READING

def test_read_real_and_complex(tmp_path):
    x = np.array([1.0, 2.0, 4.0])
    write_wrdata(tmp_path / "real.dat", x, x * 2, x * 3)
    scale, vectors = measure.read_wrdata(tmp_path / "real.dat")
    assert len(vectors) == 2 and not np.iscomplexobj(vectors[0])
    assert np.allclose(vectors[1], x * 3)

    write_wrdata(tmp_path / "complex.dat", x, x + 1j * x, 2 - 1j * x)
    scale, vectors = measure.read_wrdata(tmp_path / "complex.dat")
    assert len(vectors) == 2
    assert np.allclose(vectors[1], 2 - 1j * x)


def _garbled(tmp_path, kind):
    x = np.logspace(0, 3, 31)
    write_wrdata(tmp_path / "ok.dat", x, bandpass(x, 5.0, 300.0))
    lines = (tmp_path / "ok.dat").read_text().splitlines()
    if kind == "empty":
        lines = []
    elif kind == "truncated":
        lines[-1] = " ".join(lines[-1].split()[:2])
    elif kind == "token":
        lines[10] = lines[10].replace(lines[10].split()[1], "1.2e-3x")
    elif kind == "nan":
        lines[10] = lines[10].replace(lines[10].split()[1], "nan")
    elif kind == "order":
        lines[10], lines[11] = lines[11], lines[10]
    path = tmp_path / "ac.dat"
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    return path


@pytest.mark.parametrize("kind, message", [
    ("empty", "empty"),
    ("truncated", "columns"),
    ("token", "non-numeric"),
    ("nan", "NaN"),
    ("order", "not increasing"),
])
def test_garbled_file_raises(tmp_path, kind, message):
    path = _garbled(tmp_path, kind)
    with pytest.raises(ValueError, match=message) as error:
        measure.read_wrdata(path)
    assert "ac.dat" in str(error.value)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="missing.dat"):
        measure.read_wrdata(tmp_path / "missing.dat")


# COMMAND LINE

def run_cli(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "alacortexamp.measure", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def _channel_files(folder):
    freq = np.logspace(-1, 4, 101)
    write_wrdata(folder / "ac.dat", freq, 200 * bandpass(freq, 1.0, 200.0))
    write_wrdata(folder / "noise.dat", freq, np.full_like(freq, 300e-9))
    write_wrdata(folder / "psrr.dat", freq, 0.5 * np.ones_like(freq) + 0j)
    write_wrdata(folder / "precal.dat", freq, 200 * bandpass(freq, 1.0, 250.0))
    write_wrdata(folder / "next.dat", freq, 200 * bandpass(freq, 1.0, 210.0))


def test_cli_calibrate(tmp_path):
    _channel_files(tmp_path)
    run = run_cli(tmp_path, "calibrate")
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["fl_hz"]) == pytest.approx(half_power(1.0, 200.0, True), rel=5e-3)
    assert float(figures["fh_hz"]) == pytest.approx(half_power(1.0, 200.0, False), rel=5e-3)
    assert float(figures["noise_uvrms"]) == pytest.approx(0.3 * math.sqrt(199), rel=1e-4)
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(abs(200 * bandpass(20, 1.0, 200.0))), abs=0.01)
    assert float(figures["fh_precal_hz"]) == pytest.approx(half_power(1.0, 250.0, False), rel=5e-3)
    assert float(figures["fh_next_hz"]) == pytest.approx(half_power(1.0, 210.0, False), rel=5e-3)


def test_cli_noise(tmp_path):
    _channel_files(tmp_path)
    run = run_cli(tmp_path, "noise", "--f-lo", "2", "--f-hi", "100")
    assert run.returncode == 0, run.stderr
    assert float(run.stdout.split(" = ")[1]) == pytest.approx(0.3 * math.sqrt(98), rel=1e-4)


def test_cli_calibrate_needs_every_table(tmp_path):
    _channel_files(tmp_path)
    (tmp_path / "next.dat").unlink()
    run = run_cli(tmp_path, "calibrate")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "next.dat" in run.stderr


def test_cli_psrr(tmp_path):
    _channel_files(tmp_path)
    run = run_cli(tmp_path, "psrr")
    assert run.returncode == 0, run.stderr
    expected = 20 * math.log10(abs(200 * bandpass(100.0, 1.0, 200.0)) / 0.5)
    assert float(run.stdout.split(" = ")[1]) == pytest.approx(expected, abs=0.01)


def test_cli_function_and_thd(tmp_path):
    t = sine_record(20.0, 3)
    source = 1e-3 * np.sin(2 * np.pi * 20 * t)
    output = 0.4 + 0.2 * np.sin(2 * np.pi * 20 * t - 0.3) + 0.001 * np.sin(2 * np.pi * 60 * t)
    write_wrdata(tmp_path / "tone.dat", t, output, source)
    run = run_cli(tmp_path, "function")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip().startswith("gain_db = ")
    assert float(run.stdout.split(" = ")[1]) == pytest.approx(46.0206, abs=0.01)

    run = run_cli(tmp_path, "thd", "--f0", "20")
    assert run.returncode == 0, run.stderr
    assert float(run.stdout.split(" = ")[1]) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("command, name", [("calibrate", "ac.dat"), ("calibrate", "precal.dat"), ("noise", "noise.dat"), ("function", "tone.dat"),
                                           ("thd", "tone.dat"), ("psrr", "psrr.dat")])
def test_cli_garbled_file_fails(tmp_path, command, name):
    _channel_files(tmp_path)
    t = sine_record(100.0, 3)
    write_wrdata(tmp_path / "tone.dat", t, np.sin(2 * np.pi * 100 * t), np.sin(2 * np.pi * 100 * t))
    text = (tmp_path / name).read_text().splitlines()
    text[5] = text[5][: len(text[5]) // 2]
    (tmp_path / name).write_text("\n".join(text) + "\n")

    run = run_cli(tmp_path, command)
    assert run.returncode != 0
    assert " = " not in run.stdout
    assert name in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1


def test_cli_missing_file_fails(tmp_path):
    run = run_cli(tmp_path, "calibrate")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "ac.dat" in run.stderr


def test_stage_periods_reads_each_period():
    # Three periods of 20 Hz after 1 ms, each stage with its own amplitude and offset per period
    f0 = 20.0
    t = np.linspace(0, 0.151, 30201)
    period = np.clip(np.floor((t - 0.001) * f0), 0, 2)
    vref = np.full_like(t, 0.6)
    vref2 = np.full_like(t, 0.5)
    out1 = vref + 0.001 * (10 + period) + 0.090 * (1 + 0.01 * period) * np.sin(2 * np.pi * f0 * (t - 0.001))
    out2 = vref2 - 0.002 * period + 0.180 * (1 - 0.05 * period) * np.sin(2 * np.pi * f0 * (t - 0.001))
    figures = dict(measure.stage_periods(t, out1, vref, out2, vref2, f0, 3))
    for k in range(3):
        assert figures[f"out1_amp_mv_{k}"] == pytest.approx(90 * (1 + 0.01 * k), rel=1e-3)
        assert figures[f"out1_mean_mv_{k}"] == pytest.approx(10 + k, abs=0.05)
        assert figures[f"out2_amp_mv_{k}"] == pytest.approx(180 * (1 - 0.05 * k), rel=1e-3)
        assert figures[f"out2_mean_mv_{k}"] == pytest.approx(-2 * k, abs=0.05)


# NOISE BUDGET

SUMMARY = """inoise_total = 5.0000000000e-06
inoise_total = 5.0000000000e-06
inoise_total_n.xchannel.xstage1.xota.xmn1.nsg13_lv_pmos = 3.0000000000e-06
inoise_total_n.xchannel.xstage1.xota.xmn1.nsg13_lv_pmos_igs = 1.2000000000e-06
inoise_total_n.xchannel.xstage1.xota.xmn1.nsg13_lv_pmos_igd = 1.6000000000e-06
inoise_total_n.xchannel.xstage1.xota.xmn1.nsg13_lv_pmos_idid = 6.0000000000e-04
inoise_total_n.xchannel.xstage1.xota.xmp1.nsg13_lv_pmos = 3.0000000000e-06
inoise_total_n.xchannel.xstage1.xfb.xdc.xsk.nsg13_lv_nmos = 1.0000000000e-06
inoise_total_n.xchannel.xstage1.xfb.xdc.xsl.nsg13_lv_pmos = 1.0000000000e-06
inoise_total_n.xchannel.xstage1.xfb.xdc.xan.nsg13_lv_pmos = 1.0000000000e-06
inoise_total_n.xchannel.xbias.xr1.xr1.nr1_body thermal noise = 6.0000000000e-07
inoise_total_n.xchannel.xstage2.xota.xm1.nsg13_lv_pmos = 1.0000000000e-06
inoise_total_n.xchannel.xstage1.xota.xmn1.nsg13_lv_pmos = 3.0000000000e-06
"""


def test_budget_groups_devices_once():
    figures = dict(measure.noise_budget(SUMMARY.splitlines()))
    assert figures["pair"] == pytest.approx(math.sqrt(18) * 1e-6)
    assert figures["pair_gate"] == pytest.approx(2.0e-6)
    assert figures["dc_sink"] == pytest.approx(math.sqrt(2) * 1e-6)
    assert figures["dc_servo"] == pytest.approx(1e-6)
    assert figures["stage2"] == pytest.approx(1e-6)
    assert figures["rest"] == 0
    assert figures["total"] == pytest.approx(5e-6)


def test_budget_without_summary_raises():
    with pytest.raises(ValueError):
        measure.noise_budget(["noise v(out) vin dec 20 1 200 1000"])


# SETTLING

def test_settling_time_of_exponential():
    t = np.linspace(0, 5, 5001)
    v = 0.1 * np.exp(-t / 0.5)
    # 0.1 * exp(-t/0.5) = 1e-3 at t = 0.5 * ln(100)
    assert measure.settling_time(t, v, 0.0, 1e-3, 0.0) == pytest.approx(0.5 * math.log(100), abs=2e-3)


def test_settling_not_reached_raises():
    t = np.linspace(0, 1, 101)
    with pytest.raises(ValueError):
        measure.settling_time(t, 0.1 * np.exp(-t), 0.0, 1e-3, 0.0)
