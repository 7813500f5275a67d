"""Waveform and spectrum measurements on ngspice wrdata files."""

import argparse
import math
import re
import os
import sys

import numpy as np

from alacortexamp.datasheet import figures as figures_of_run

HALF_POWER_DB = 10.0 * math.log10(2.0)


# READING

def read_wrdata(path, complex_values=None):
    """Return (x, [vector, ...]) from an ngspice wrdata file.

    wrdata repeats the scale before every vector, and writes a complex vector as
    a real and an imaginary column. complex_values=None tells the two layouts
    apart by where the scale repeats.
    """
    name = os.fspath(path)
    try:
        with open(name) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise ValueError(f"{name}: cannot read ({error.strerror})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{name}: empty file")

    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            raise ValueError(f"{name}:{number}: blank line inside the table")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{name}:{number}: non-numeric token in '{line.strip()[:60]}'") from None
        if rows and len(values) != len(rows[0]):
            raise ValueError(f"{name}:{number}: {len(values)} columns, expected {len(rows[0])} (truncated line?)")
        rows.append(values)

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        bad = int(np.argwhere(~np.isfinite(table))[0][0]) + 1
        raise ValueError(f"{name}:{bad}: NaN or infinite value")
    if len(table) < 2:
        raise ValueError(f"{name}: only {len(table)} row")

    columns = table.shape[1]
    scale = table[:, 0]

    def repeats(stride):
        return columns % stride == 0 and all(
            np.array_equal(table[:, k], scale) for k in range(0, columns, stride))

    if complex_values is None:
        if repeats(3) and not (columns % 2 == 0 and repeats(2)):
            complex_values = True
        elif repeats(2):
            complex_values = False
        else:
            raise ValueError(f"{name}: {columns} columns fit neither the real nor the complex wrdata layout")
    stride = 3 if complex_values else 2
    if not repeats(stride):
        kind = "complex" if complex_values else "real"
        raise ValueError(f"{name}: {columns} columns do not fit the {kind} wrdata layout")

    if np.any(np.diff(scale) <= 0):
        bad = int(np.argwhere(np.diff(scale) <= 0)[0][0]) + 2
        raise ValueError(f"{name}:{bad}: scale column not increasing")

    if complex_values:
        vectors = [table[:, k + 1] + 1j * table[:, k + 2] for k in range(0, columns, 3)]
    else:
        vectors = [table[:, k + 1] for k in range(0, columns, 2)]
    return scale, vectors


def _check_table(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape:
        raise ValueError(f"{what}: scale and values differ in shape")
    if len(x) < 2:
        raise ValueError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what}: NaN or infinite value")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{what}: scale not increasing")
    return x, y


# FREQUENCY RESPONSE

def _log_interp(freq, values, at, what):
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{what}: {at:g} Hz is outside the table ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(math.log10(at), np.log10(freq), values))


def gain_db_at(freq, h, at_hz, what="response"):
    freq, h = _check_table(freq, h, what)
    if np.any(freq <= 0):
        raise ValueError(f"{what}: frequency not positive")
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise ValueError(f"{what}: zero magnitude")
    return _log_interp(freq, 20 * np.log10(magnitude), at_hz, what)


def _crossing(log_freq, gain, first, last, level):
    step = 1 if last > first else -1
    for k in range(first, last, step):
        above, below = gain[k], gain[k + step]
        if above >= level > below:
            share = (above - level) / (above - below)
            return 10 ** (log_freq[k] + share * (log_freq[k + step] - log_freq[k]))
    return None


def ac_figures(freq, h, ref_hz=20.0, drop_db=HALF_POWER_DB, what="response"):
    """Gain at ref_hz, peak gain and the two half-power frequencies about the peak."""
    freq, h = _check_table(freq, h, what)
    if np.any(freq <= 0):
        raise ValueError(f"{what}: frequency not positive")
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise ValueError(f"{what}: zero magnitude")

    gain = 20 * np.log10(magnitude)
    log_freq = np.log10(freq)
    peak = int(np.argmax(gain))
    level = gain[peak] - drop_db

    fl = _crossing(log_freq, gain, peak, 0, level)
    fh = _crossing(log_freq, gain, peak, len(freq) - 1, level)
    if fl is None:
        raise ValueError(f"{what}: no low cut-off below the peak at {freq[peak]:g} Hz")
    if fh is None:
        raise ValueError(f"{what}: no high cut-off above the peak at {freq[peak]:g} Hz")

    return {
        "gain_db": _log_interp(freq, gain, ref_hz, what),
        "peak_db": float(gain[peak]),
        "peak_hz": float(freq[peak]),
        "fl_hz": float(fl),
        "fh_hz": float(fh),
    }


# NOISE

def noise_rms(freq, density, f_lo=1.0, f_hi=200.0, what="noise"):
    """RMS of a spectral density (unit/sqrt(Hz)) from f_lo to f_hi.

    Between table points the power density is taken as a power law, which is
    exact for white and 1/f noise on a log-spaced table.
    """
    freq, density = _check_table(freq, density, what)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0):
        raise ValueError(f"{what}: negative density")
    if not f_lo < f_hi:
        raise ValueError(f"{what}: band {f_lo:g} to {f_hi:g} Hz is empty")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise ValueError(f"{what}: band {f_lo:g} to {f_hi:g} Hz not inside the table "
                         f"({freq[0]:g} to {freq[-1]:g} Hz)")
    if f_lo <= 0:
        raise ValueError(f"{what}: band must start above 0 Hz")

    power = density ** 2
    inner = (freq > f_lo) & (freq < f_hi)
    points = np.concatenate(([f_lo], freq[inner], [f_hi]))
    values = np.concatenate(([_power_at(freq, power, f_lo)], power[inner], [_power_at(freq, power, f_hi)]))

    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        total += _segment(f1, f2, s1, s2)
    return math.sqrt(total)


def _power_at(freq, power, at):
    k = int(np.searchsorted(freq, at))
    if freq[k] == at:
        return float(power[k])
    f1, f2, s1, s2 = freq[k - 1], freq[k], power[k - 1], power[k]
    if s1 > 0 and s2 > 0:
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        return float(s1 * (at / f1) ** slope)
    return float(s1 + (s2 - s1) * (at - f1) / (f2 - f1))


def _segment(f1, f2, s1, s2):
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    ratio = f2 / f1
    slope = math.log(s2 / s1) / math.log(ratio)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(ratio)
    return s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)


# TONES

def _window(t, v, f0, periods, what, harmonics=1):
    t, v = _check_table(t, v, what)
    v = np.asarray(v, dtype=float)
    if f0 <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError(f"{what}: need f0 > 0 and a whole number of periods")
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-12 * span:
        raise ValueError(f"{what}: record of {t[-1] - t[0]:g} s is shorter than {int(periods)} periods of {f0:g} Hz")
    if np.count_nonzero(t >= start) < 8 * harmonics:
        raise ValueError(f"{what}: too few samples in the last {int(periods)} periods")

    # Uniform resampling, so that the dense steps at edges do not weigh more in the fit
    count = max(4096, 64 * harmonics * int(periods), 2 * np.count_nonzero(t >= start))
    uniform = start + (np.arange(count) + 0.5) * span / count
    return uniform, np.interp(uniform, t, v), start + span / 2


def _fit(t, v, f0, harmonics, centre):
    columns = [np.ones_like(t), t - centre]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * f0 * t), np.sin(2 * np.pi * k * f0 * t)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), v, rcond=None)
    return solution


def tone_amplitude(t, v, f0, periods=2, what="tone"):
    """Amplitude, phase (rad, of A*sin(2*pi*f0*t + phase)) and offset of the fundamental."""
    uniform, values, centre = _window(t, v, f0, periods, what)
    solution = _fit(uniform, values, f0, 1, centre)
    cosine, sine = solution[2], solution[3]
    return {
        "amplitude": float(math.hypot(cosine, sine)),
        "phase": float(math.atan2(cosine, sine)),
        "offset": float(solution[0]),
    }


def tone_gain_db(t, v_out, v_in, f0, periods=2):
    output = tone_amplitude(t, v_out, f0, periods, "output tone")["amplitude"]
    source = tone_amplitude(t, v_in, f0, periods, "input tone")["amplitude"]
    if output <= 0 or source <= 0:
        raise ValueError("tone: zero amplitude")
    return 20 * math.log10(output / source)


def thd_pct(t, v, f0, periods=2, harmonics=10, what="tone"):
    """THD of harmonics 2..harmonics against the fundamental, in percent."""
    if harmonics < 2:
        raise ValueError(f"{what}: need at least two harmonics")
    uniform, values, centre = _window(t, v, f0, periods, what, harmonics)
    solution = _fit(uniform, values, f0, harmonics, centre)
    amplitudes = np.hypot(solution[2::2], solution[3::2])
    if amplitudes[0] <= 0:
        raise ValueError(f"{what}: no fundamental")
    return float(100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


# COMMAND LINE

def _run_folder(arguments):
    return arguments.dir or os.environ.get("SIGNOFF_DIR") or "."


def _vector(path, complex_values):
    scale, vectors = read_wrdata(path, complex_values)
    return scale, vectors[0]


def _calibrate(arguments):
    folder = _run_folder(arguments)
    ac_path = os.path.join(folder, "ac.dat")
    noise_path = os.path.join(folder, "noise.dat")
    freq, h = _vector(ac_path, True)
    figures = ac_figures(freq, h, arguments.ref_hz, what=ac_path)
    freq, density = _vector(noise_path, False)
    noise = noise_rms(freq, density, arguments.f_lo, arguments.f_hi, what=noise_path)

    # fH at code 8, before calibration, and at the code above the latched one
    edges = {}
    for name, file_name in (("fh_precal_hz", "precal.dat"), ("fh_next_hz", "next.dat")):
        path = os.path.join(folder, file_name)
        freq, h = _vector(path, True)
        edges[name] = ac_figures(freq, h, arguments.ref_hz, what=path)["fh_hz"]

    return [("gain_db", figures["gain_db"]), ("fh_hz", figures["fh_hz"]),
            ("fl_hz", figures["fl_hz"]), ("noise_uvrms", noise * 1e6),
            ("fh_precal_hz", edges["fh_precal_hz"]), ("fh_next_hz", edges["fh_next_hz"])]


def _noise(arguments):
    path = os.path.join(_run_folder(arguments), "noise.dat")
    freq, density = _vector(path, False)
    return [("noise_uvrms", noise_rms(freq, density, arguments.f_lo, arguments.f_hi, what=path) * 1e6)]


def _tone(arguments):
    path = os.path.join(_run_folder(arguments), "tone.dat")
    t, vectors = read_wrdata(path, False)
    if len(vectors) < 2 and arguments.command == "function":
        raise ValueError(f"{path}: expected v(out) and v(in), found {len(vectors)} vector")
    return path, t, vectors


def _function(arguments):
    path, t, vectors = _tone(arguments)
    try:
        gain = tone_gain_db(t, vectors[0], vectors[1], arguments.f0, arguments.periods)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return [("gain_db", gain)]


def stage_periods(t, out1, vref, out2, vref2, f0, periods):
    """Fundamental amplitude and offset (mV) of each stage about its reference, in each of the
    last periods of the record, first period first."""
    t = np.asarray(t, dtype=float)
    figures = []
    for k in range(periods):
        end = t[-1] - (periods - 1 - k) / f0
        upto = t <= end + 1e-12 / f0
        for name, v, reference in (("out1", out1, vref), ("out2", out2, vref2)):
            difference = (np.asarray(v, dtype=float) - np.asarray(reference, dtype=float))[upto]
            fit = tone_amplitude(t[upto], difference, f0, 1, f"{name} period {k}")
            figures += [(f"{name}_amp_mv_{k}", 1000 * fit["amplitude"]),
                        (f"{name}_mean_mv_{k}", 1000 * fit["offset"])]
    return figures


def _stages(arguments):
    path = os.path.join(_run_folder(arguments), "stages.dat")
    t, vectors = read_wrdata(path, False)
    if len(vectors) != 4:
        raise ValueError(f"{path}: expected out1, vref, out2 and vref2, found {len(vectors)} vectors")
    return stage_periods(t, *vectors, arguments.f0, arguments.periods)


def _thd(arguments):
    path, t, vectors = _tone(arguments)
    return [("thd_pct", thd_pct(t, vectors[0], arguments.f0, arguments.periods, arguments.harmonics, what=path))]


def _psrr(arguments):
    folder = _run_folder(arguments)
    supply_path = os.path.join(folder, "psrr.dat")
    input_path = os.path.join(folder, "ac.dat")
    freq, h = _vector(input_path, True)
    signal = gain_db_at(freq, h, arguments.f0, input_path)
    freq, h = _vector(supply_path, True)
    supply = gain_db_at(freq, h, arguments.f0, supply_path)
    return [("psrr_db", signal - supply)]


# SETTLING

def settling_time(t, v, final, band, start):
    """Time from start until v stays within band of final; the record must end inside it."""
    t = np.asarray(t, dtype=float)
    error = np.abs(np.asarray(v, dtype=float) - final)
    if error[-1] > band:
        raise ValueError(f"still {1000 * error[-1]:.3g} mV from the final level at {t[-1]:.3g} s")
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    return float(t[min(outside[-1] + 1, len(t) - 1)] - start)


def _settle(arguments):
    folder = _run_folder(arguments)
    path = os.path.join(folder, "settle.dat")
    t, vectors = read_wrdata(path, False)
    if len(vectors) != 3:
        raise ValueError(f"{path}: expected out, out1 and out2, found {len(vectors)} vectors")
    echoed = figures_of_run(folder)
    missing = [name for name in ("t_release", "out_final", "out1_final", "out2_final") if name not in echoed]
    if missing:
        raise ValueError(f"{folder}: no {', '.join(missing)} in run.log")
    figures = []
    for name, v in zip(("out", "out1", "out2"), vectors):
        seconds = settling_time(t, v, echoed[f"{name}_final"], arguments.band_mv / 1000, echoed["t_release"])
        figures.append((f"{name}_settle_ms", 1000 * seconds))
    return figures


# NOISE BUDGET
# Terms of the channel's .noise summary (ngspice's `noise ... pts_per_summary`, printed with
# `print all`): each device's input-referred share from the band of the bench, in V rms.
# A device goes to the first term whose pattern its instance path matches.
BUDGET_TERMS = (
    ("pair_gate", r"xstage1\.xota\.xmn1\..*_(igs|igd)$"),
    ("pair", r"xstage1\.xota\.xm[np]1\."),
    ("dc_sink", r"xstage1\.xfb\.xdc\.xs[kl]\."),  # the sink and the leak device that shares its current
    ("dc_servo", r"xstage1\.xfb\.xdc\.x(at|ap|an|ad|am)\."),
    ("dc_rest", r"xstage1\.xfb\.xdc\."),
    ("ota1_other", r"xstage1\.xota\."),
    ("stage2", r"xstage2\."),
    ("rest", r""),
)
_PART = re.compile(r"^inoise_total_(\S+?)(_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|1overf|thermal))? = (\S+)$")


def noise_budget(lines):
    """Root-sum-square of each term of BUDGET_TERMS, in V rms, from the lines of an ngspice log
    that printed a .noise summary. Each device counts once by its total (ngspice prints the
    list twice). pair_gate is the gate term (igs and igd) of the inverting input device, which
    is also counted in pair. total is the summary's inoise_total."""
    totals, gate, total = {}, {}, None
    for line in lines:
        line = line.strip()
        if line.startswith("inoise_total = "):
            total = float(line.split("=")[1])
            continue
        match = _PART.match(line)
        if not match:
            continue
        path, part, value = match.group(1), match.group(3), float(match.group(4))
        if part is None:
            totals[path] = value
        elif part in ("igs", "igd"):
            gate[path + "_" + part] = value
    if total is None or not totals:
        raise ValueError("no .noise summary (inoise_total and its devices) in the log")
    power = {name: 0.0 for name, _ in BUDGET_TERMS}
    for name, value in gate.items():
        if re.search(BUDGET_TERMS[0][1], name):
            power["pair_gate"] += value ** 2
    for path, value in totals.items():
        for term, pattern in BUDGET_TERMS[1:]:
            if re.search(pattern, path):
                power[term] += value ** 2
                break
    return [(term, math.sqrt(p)) for term, p in power.items()] + [("total", total)]


def _budget(arguments):
    path = arguments.log or os.path.join(_run_folder(arguments), "run.log")
    with open(path) as handle:
        try:
            figures = noise_budget(handle)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    return [(f"{name}_uvrms", value * 1e6) for name, value in figures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alacortexamp.measure")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    commands = parser.add_subparsers(dest="command", required=True)

    calibrate = commands.add_parser("calibrate", help="gain, fH, fL from ac.dat, noise from noise.dat, fH from precal.dat and next.dat")
    calibrate.add_argument("--ref-hz", type=float, default=20.0)
    calibrate.add_argument("--f-lo", type=float, default=1.0)
    calibrate.add_argument("--f-hi", type=float, default=200.0)
    calibrate.set_defaults(action=_calibrate)

    noise = commands.add_parser("noise", help="integrated noise from noise.dat")
    noise.add_argument("--f-lo", type=float, default=1.0)
    noise.add_argument("--f-hi", type=float, default=200.0)
    noise.set_defaults(action=_noise)

    for name, help_text, f0, action in (("function", "tone gain from tone.dat", 20.0, _function),
                                        ("thd", "THD of v(out) in tone.dat", 100.0, _thd)):
        tone = commands.add_parser(name, help=help_text)
        tone.add_argument("--f0", type=float, default=f0)
        tone.add_argument("--periods", type=int, default=2)
        tone.set_defaults(action=action)
    thd = commands.choices["thd"]
    thd.add_argument("--harmonics", type=int, default=10)

    stages = commands.add_parser("stages", help="each stage's tone and offset in each of the function bench's periods, from stages.dat")
    stages.add_argument("--f0", type=float, default=20.0)
    stages.add_argument("--periods", type=int, default=3)
    stages.set_defaults(action=_stages)

    psrr = commands.add_parser("psrr", help="input gain over supply gain from ac.dat and psrr.dat")
    psrr.add_argument("--f0", type=float, default=100.0)
    psrr.set_defaults(action=_psrr)

    settle = commands.add_parser("settle", help="settling of out, out1 and out2 after reset release, from settle.dat and run.log")
    settle.add_argument("--band-mv", type=float, default=1.0)
    settle.set_defaults(action=_settle)

    budget = commands.add_parser("budget", help="the channel's noise budget by term from a .noise summary in run.log")
    budget.add_argument("--log", help="ngspice log (default: run.log in the run folder)")
    budget.set_defaults(action=_budget)

    arguments = parser.parse_args(argv)
    return print_figures("measure", arguments)


def print_figures(program, arguments):
    """Run the chosen command and print its figures as 'name = value', or fail with none."""
    # Every figure is computed before any is printed, so a failure prints none
    try:
        figures = arguments.action(arguments)
        for name, value in figures:
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"{program} {arguments.command}: {message}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
