"""Datasheet tables of the channel from the signoff sim run folders that `make datasheet` writes."""

import argparse
import datetime
import os
import re
import subprocess

CORNERS = ("tt", "slow_cold", "fast_hot")
CROSSINGS = ("slow_cold_high", "slow_hot_low", "slow_hot_high", "fast_hot_low", "fast_cold_low", "fast_cold_high",
             "typical_cold", "typical_hot", "slow_mos_fast_passives", "fast_mos_slow_passives")
SAMPLES = 8
ELECTRODE_CAPS = (("500p", "500 pF"), ("1n", "1 nF"), ("2n", "2 nF"), ("5n", "5 nF"), ("10n", "10 nF"))
ELECTRODE_RESISTORS = (("100k", "100 kOhm"), ("1meg", "1 MOhm"), ("5meg", "5 MOhm"), ("10meg", "10 MOhm"),
                       ("20meg", "20 MOhm"))
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
MISSING = "no result"
NOT_RUN = "not run"


def figures(folder):
    """Every 'name = number' line that a run printed, from its deck and its post script."""
    values = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path) as log:
            for line in log:
                match = FIGURE.match(line.strip())
                if match:
                    values[match.group(1)] = float(match.group(2))
    if not values:
        raise ValueError(f"{folder}: no figures")
    return values


def run_folders(root, bench):
    """The run folders of one bench under a signoff sim output folder, by run name."""
    folder = os.path.join(root, "spec", bench)
    if not os.path.isdir(folder):
        raise ValueError(f"{folder}: no runs of {bench}")
    return {name: os.path.join(folder, name) for name in sorted(os.listdir(folder))}


def optional_figures(folder):
    """Figures of a run that may have failed; a failed run gives an empty dict."""
    try:
        return figures(folder)
    except ValueError:
        return {}


def _cell(values, name, digits):
    if values is None:
        return NOT_RUN
    if name not in values:
        return MISSING
    return f"{values[name]:.{digits}f}"


def _row(cells):
    return "| " + " | ".join(cells) + " |"


def _table(header, rows):
    lines = [_row(header), _row(["---"] * len(header))]
    lines += [_row(row) for row in rows]
    return "\n".join(lines)


def _corner_runs(root, bench, names):
    runs = run_folders(root, bench)
    return {name: optional_figures(runs[name]) if name in runs else None for name in names}


# CHARACTERISTICS ROWS
# label, unit, bench, figure, digits, limit
CHARACTERISTICS = (
    ("Midband gain at 20 Hz", "dB", "calibrate", "gain_db", 2, "45 to 47"),
    ("fH before calibration (code 8)", "Hz", "calibrate", "fh_precal_hz", 1, ""),
    ("Code found by the search", "", "calibrate", "code", 0, "0 to 15"),
    ("fH after calibration", "Hz", "calibrate", "fh_hz", 1, "176 to 224"),
    ("fH at the next code up", "Hz", "calibrate", "fh_next_hz", 1, ""),
    ("Calibration time", "clock cycles", "calibrate", "cycles", 0, "40 max"),
    ("Low cut-off", "Hz", "calibrate", "fl_hz", 2, "2 max"),
    ("Input-referred noise, 1 to 200 Hz (.noise)", "uV rms", "calibrate", "noise_uvrms", 2, "6 max"),
    ("Stage 1 output offset from VREF", "mV", "calibrate", "out1_offset_mv", 1, ""),
    ("Gain of a 20 Hz, 1 mV tone, from the operating point", "dB", "function", "gain_db", 2, "45 to 47"),
    ("Supply and reference power after calibration", "uW", "function", "power_uw", 2, "12 max at tt"),
    ("THD at 100 Hz, 1 mV peak, from the operating point", "%", "thd", "thd_pct", 2, "1 max at tt"),
    ("PSRR at 100 Hz", "dB", "psrr", "psrr_db", 1, "50 min (stretch)"),
    ("Input capacitance at 20 Hz", "pF", "electrode", "in_cap_pf", 0, ""),
)


def characteristics(root):
    """Electrical characteristics at the three corners, stage 1 extracted."""
    runs = {}
    for bench in ("calibrate", "function", "thd", "psrr"):
        runs[bench] = _corner_runs(os.path.join(root, "extracted"), bench, CORNERS)
    runs["electrode"] = {corner: optional_figures(os.path.join(root, "electrode", corner)) for corner in CORNERS}
    startup = run_folders(os.path.join(root, "extracted"), "startup")

    rows = []
    for label, unit, bench, name, digits, limit in CHARACTERISTICS:
        rows.append([label, unit] + [_cell(runs[bench][corner], name, digits) for corner in CORNERS] + [limit])
    for ramp in ("10", "1000"):
        cells = [_cell(optional_figures(startup.get(f"{corner}_ramp_us_{ramp}", "")), "settle_us", 1)
                 for corner in CORNERS]
        rows.append([f"Bias start-up after a {ramp} us supply ramp", "us"] + cells + ["100 max"])
    return _table(["Parameter", "Unit"] + list(CORNERS) + ["Limit"], rows)


def views(root):
    """Schematic against extracted stage 1 at the three corners."""
    schematic = _corner_runs(os.path.join(root, "schematic"), "calibrate", CORNERS)
    extracted = _corner_runs(os.path.join(root, "extracted"), "calibrate", CORNERS)
    rows = []
    for label, unit, name, digits in (("Code found", "", "code", 0), ("fH after calibration", "Hz", "fh_hz", 1),
                                      ("Midband gain", "dB", "gain_db", 2), ("Low cut-off", "Hz", "fl_hz", 2),
                                      ("Noise, 1 to 200 Hz", "uV rms", "noise_uvrms", 2)):
        cells = []
        for corner in CORNERS:
            cells += [_cell(schematic[corner], name, digits), _cell(extracted[corner], name, digits)]
        rows.append([label, unit] + cells)
    header = ["Figure", "Unit"]
    for corner in CORNERS:
        header += [f"{corner} schematic", f"{corner} extracted"]
    return _table(header, rows)


def mismatch(root):
    """Calibration of the mismatch samples at tt, stage 1 extracted."""
    runs = run_folders(os.path.join(root, "mismatch"), "calibrate")
    rows = []
    for sample in range(1, SAMPLES + 1):
        values = optional_figures(runs.get(f"tt_sample_{sample}", ""))
        rows.append([str(sample)] + [_cell(values, name, digits) for name, digits in
                                     (("code", 0), ("fh_precal_hz", 1), ("fh_hz", 1), ("gain_db", 2),
                                      ("fl_hz", 2), ("noise_uvrms", 2))])
    return _table(["Sample", "Code", "fH at code 8 (Hz)", "fH after calibration (Hz)", "Gain (dB)",
                   "fL (Hz)", "Noise (uV rms)"], rows)


def crossings(root):
    """fH before and after calibration at the corners and at the crossings of their ranges."""
    corners = _corner_runs(os.path.join(root, "extracted"), "calibrate", CORNERS)
    crossed = _corner_runs(os.path.join(root, "crossings"), "calibrate", CROSSINGS)
    rows = []
    for name, values in list(corners.items()) + list(crossed.items()):
        rows.append([name] + [_cell(values, figure, digits) for figure, digits in
                              (("fh_precal_hz", 1), ("code", 0), ("fh_hz", 1), ("fh_next_hz", 1), ("gain_db", 2),
                               ("noise_uvrms", 2), ("stage2_drop_mv", 1))])
    return _table(["Corner", "fH at code 8 (Hz)", "Code found", "fH after calibration (Hz)",
                   "fH at the next code (Hz)", "Gain (dB)", "Noise (uV rms)", "Stage 2 output from VREF2 (mV)"],
                  rows)


def electrode(root):
    """Midband gain against the electrode's series capacitance and resistance."""
    runs = {corner: optional_figures(os.path.join(root, "electrode", corner)) for corner in CORNERS}
    rows = []
    for value, label in ELECTRODE_CAPS:
        rows.append([f"{label}, 5 kOhm"] + [_cell(runs[corner], f"gain_db_c{value}", 2) for corner in CORNERS])
    for value, label in ELECTRODE_RESISTORS:
        rows.append([f"100 nF, {label}"] + [_cell(runs[corner], f"gain_db_r{value}", 2) for corner in CORNERS])
    return _table(["Electrode (series C, R)"] + [f"{corner} gain (dB)" for corner in CORNERS], rows)


def run_note(root):
    """When and from which sources the runs were made."""
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(root, "extracted"))).date()
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "outside git"
    return f"`make datasheet` of {stamp}, sources at {commit}"


SECTIONS = {
    "characteristics": characteristics,
    "views": views,
    "mismatch": mismatch,
    "crossings": crossings,
    "electrode": electrode,
    "run": run_note,
}


def render(template, root):
    def replace(match):
        name = match.group(1)
        if name not in SECTIONS:
            raise ValueError(f"unknown placeholder {{{{{name}}}}}")
        return SECTIONS[name](root)
    return PLACEHOLDER.sub(replace, template)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alacortexamp.datasheet")
    parser.add_argument("root", help="the folder of the datasheet runs, e.g. build/datasheet")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--out", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    with open(arguments.template) as stream:
        template = stream.read()
    banner = (f"<!-- Generated by python3 -m alacortexamp.datasheet {arguments.root} from "
              f"{arguments.template}; edit the template, since this file is overwritten. -->\n")
    text = banner + render(template, arguments.root)
    with open(arguments.out, "w") as out:
        out.write(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
