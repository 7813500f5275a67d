"""Plots of the channel at tt for the README and the datasheet, from signoff sim run folders."""

import argparse
import os

import numpy as np

from alacortexamp.measure import read_wrdata


def _load(folder, name, complex_values):
    path = os.path.join(folder, name)
    scale, vectors = read_wrdata(path, complex_values)
    return scale, vectors


def _save(figure, out_path, plt):
    figure.tight_layout()
    figure.savefig(out_path)
    plt.close(figure)


def transfer(calibrate_folder, out_path, plt):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in (("precal.dat", "code 8, before calibration"), ("ac.dat", "latched code")):
        freq, vectors = _load(calibrate_folder, name, True)
        axis.semilogx(freq, 20 * np.log10(np.abs(vectors[0])), label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_xlim(0.1, 20e3)
    axis.set_ylim(0, 50)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    _save(figure, out_path, plt)


def noise(calibrate_folder, out_path, plt):
    freq, vectors = _load(calibrate_folder, "noise.dat", False)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.loglog(freq, vectors[0] * 1e9)
    axis.axvspan(1, 200, alpha=0.1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    _save(figure, out_path, plt)


def tone(function_folder, out_path, plt):
    t, vectors = _load(function_folder, "tone.dat", False)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(t * 1e3, vectors[0], label="out")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("channel output (V)")
    axis.grid(True, alpha=0.3)
    second = axis.twinx()
    second.plot(t * 1e3, vectors[1] * 1e3, color="tab:orange", alpha=0.6, label="electrode")
    second.set_ylabel("electrode source (mV)")
    _save(figure, out_path, plt)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alacortexamp.plots")
    parser.add_argument("--calibrate", required=True, help="run folder of the calibrate bench")
    parser.add_argument("--function", required=True, help="run folder of the function bench")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(arguments.out, exist_ok=True)
    transfer(arguments.calibrate, os.path.join(arguments.out, "transfer_tt.png"), plt)
    noise(arguments.calibrate, os.path.join(arguments.out, "noise_tt.png"), plt)
    tone(arguments.function, os.path.join(arguments.out, "tone_tt.png"), plt)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
