"""gm/ID tables of the sg13_lv MOS devices from ngspice sweeps of the PDK models."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from alacortexamp.measure import read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27},
    "slow_cold": {"process": "ss", "vdd": 1.08, "temp": 0},
    "fast_hot": {"process": "ff", "vdd": 1.32, "temp": 70},
}
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0, 10.0)
WIDTH_UM = 10.0
STEP_V = 0.005
FIELDS = ("l_um", "vgs_v", "id_a", "gm_id", "id_w_a_per_um", "gm_gds", "cgg_ff_per_um2", "ig_pa_per_um2")
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


# DECK

def kit_spice():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(path):
        raise RuntimeError(f"no ihp-sg13g2 ngspice models under {pdk}")
    return path


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(kit, 'osdi', name)}" for name in OSDI]
    return "\n".join(lines) + "\n"


def _quantities(device, index):
    instance = f"@n.xm{index}.n{device}"
    return [f"{instance}[ids]", f"{instance}[gm]", f"{instance}[gds]", f"{instance}[cgg]",
            f"{instance}[cgsol]", f"{instance}[cgdol]", f"i(vg{index})"]


def sweep_deck(device, corner, lengths, kit):
    settings = CORNERS[corner]
    sign = -1 if device.endswith("pmos") else 1
    vdd = settings["vdd"]
    area = WIDTH_UM * 0.34
    perimeter = 2 * (WIDTH_UM + 0.34)

    lines = [f"gm/ID sweep of {device} at {corner}",
             f".lib {os.path.join(kit, 'models', 'cornerMOSlv.lib')} mos_{settings['process']}",
             ".option gmin=1e-15 reltol=1e-4",
             f".temp {settings['temp']}",
             f"vd d 0 {sign * vdd / 2:.4f}",
             "vg g 0 0"]

    # Every length on one gate sweep, each gate through its own ammeter
    for index, length in enumerate(lengths):
        lines.append(f"vg{index} g g{index} 0")
        lines.append(f"xm{index} d g{index} 0 0 {device} w={WIDTH_UM}u l={length}u ng=1 "
                     f"as={area:.4f}p ad={area:.4f}p ps={perimeter:.4f}u pd={perimeter:.4f}u")

    saved = [name for index in range(len(lengths)) for name in _quantities(device, index)]
    low, high = (-vdd, 0.0) if sign < 0 else (0.0, vdd)
    lines += [".control",
              "set num_threads=1",
              "save " + " ".join(saved),
              f"dc vg {low:.4f} {high:.4f} {STEP_V}",
              "wrdata sweep.dat " + " ".join(saved),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# SWEEP

def run_sweep(device, corner, lengths=LENGTHS_UM, folder=None):
    """Run one device at one corner and return a list of row dicts."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device}")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RuntimeError("ngspice is not on PATH")
    kit = kit_spice()

    scratch = None
    if folder is None:
        scratch = tempfile.mkdtemp(prefix="gmid_")
        folder = scratch
    os.makedirs(folder, exist_ok=True)
    try:
        with open(os.path.join(folder, ".spiceinit"), "w") as stream:
            stream.write(spiceinit(kit))
        with open(os.path.join(folder, "sweep.sp"), "w") as stream:
            stream.write(sweep_deck(device, corner, lengths, kit))
        run = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        with open(os.path.join(folder, "sweep.log"), "w") as stream:
            stream.write(run.stdout + run.stderr)
        if run.returncode != 0 or not os.path.exists(os.path.join(folder, "sweep.dat")):
            raise RuntimeError(f"ngspice failed on {device} at {corner}; see {folder}/sweep.log")
        sweep, vectors = read_wrdata(os.path.join(folder, "sweep.dat"), complex_values=False)
    finally:
        if scratch:
            shutil.rmtree(scratch, ignore_errors=True)

    rows = []
    vgs = np.abs(sweep)
    for index, length in enumerate(lengths):
        ids, gm, gds, cgg, cgsol, cgdol, ig = (np.abs(v) for v in vectors[7 * index: 7 * index + 7])
        area = WIDTH_UM * length
        for k in np.argsort(vgs):
            if vgs[k] < STEP_V / 2 or ids[k] <= 0 or gds[k] <= 0:
                continue
            rows.append({
                "l_um": length,
                "vgs_v": float(vgs[k]),
                "id_a": float(ids[k]),
                "gm_id": float(gm[k] / ids[k]),
                "id_w_a_per_um": float(ids[k] / WIDTH_UM),
                "gm_gds": float(gm[k] / gds[k]),
                "cgg_ff_per_um2": float((cgg[k] + cgsol[k] + cgdol[k]) / area * 1e15),
                "ig_pa_per_um2": float(ig[k] / area * 1e12),
            })
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in FIELDS})


def read_csv(path):
    try:
        with open(path, newline="") as stream:
            rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(stream)]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror}); run python3 -m alacortexamp.gmid") from None
    if not rows:
        raise ValueError(f"{path}: empty table")
    return rows


# LOOKUP

def _branch(rows, length):
    chosen = [row for row in rows if math.isclose(row["l_um"], length, rel_tol=1e-6)]
    if not chosen:
        lengths = sorted({row["l_um"] for row in rows})
        raise ValueError(f"L = {length} um not in the table (has {lengths})")
    chosen.sort(key=lambda row: row["vgs_v"])

    # Only the branch from the highest gm/ID towards strong inversion, where gm/ID falls monotonically
    peak = max(range(len(chosen)), key=lambda k: chosen[k]["gm_id"])
    branch = [chosen[peak]]
    for row in chosen[peak + 1:]:
        if row["gm_id"] < branch[-1]["gm_id"]:
            branch.append(row)
    return branch


def lookup(device, corner, length, gm_id, folder=None):
    """Interpolate the table of one device, corner and L at a given gm/ID."""
    folder = folder or os.path.join(ROOT, "build", "gmid")
    rows = read_csv(os.path.join(folder, f"{device}_{corner}.csv"))
    branch = _branch(rows, length)
    ratios = np.array([row["gm_id"] for row in branch])[::-1]
    if not ratios[0] <= gm_id <= ratios[-1]:
        raise ValueError(f"gm/ID = {gm_id} /V outside {ratios[0]:.3g} to {ratios[-1]:.3g} for {device} "
                         f"at {corner}, L = {length} um")

    result = {"l_um": length, "gm_id": gm_id}
    for key in FIELDS[1:]:
        if key in ("l_um", "gm_id"):
            continue
        values = np.array([row[key] for row in branch])[::-1]
        if key in ("id_a", "id_w_a_per_um", "ig_pa_per_um2") and np.all(values > 0):
            result[key] = float(np.exp(np.interp(gm_id, ratios, np.log(values))))
        else:
            result[key] = float(np.interp(gm_id, ratios, values))
    return result


# SUMMARY

def _cell(device, corner, length, gm_id, key, folder, digits=3):
    try:
        return f"{lookup(device, corner, length, gm_id, folder)[key]:.{digits}g}"
    except ValueError:
        return "n/a"


def summary(folder, lengths=LENGTHS_UM):
    lines = ["Generated by `python3 -m alacortexamp.gmid`; edits are overwritten.",
             "",
             "# gm/ID tables",
             "",
             f"The tables come from DC sweeps of one device (W = {WIDTH_UM:g} um, one finger, body at source) "
             "against |Vgs|, with |Vds| at half the corner's supply and gmin at 1e-15 S. "
             "Gate capacitance counts the intrinsic and overlap parts, and gate current is the gate source's current. "
             "Both are per um2 of W*L.",
             "",
             "Figures below are at gm/ID = 20 /V (weak to moderate inversion) unless the column says otherwise. "
             "The full tables are build/gmid/DEVICE_CORNER.csv, and `alacortexamp.gmid.lookup` interpolates them.",
             ""]

    for device in DEVICES:
        lines += [f"## {device}", "",
                  "| L (um) | max gm/ID tt (/V) | ID/W tt (nA/um) | ID/W slow_cold | ID/W fast_hot "
                  "| ID/W at gm/ID 10, tt | gm/gds tt | Cgg tt (fF/um2) | Ig tt (pA/um2) | Ig fast_hot (pA/um2) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for length in lengths:
            try:
                rows = read_csv(os.path.join(folder, f"{device}_tt.csv"))
                peak = f"{max(row['gm_id'] for row in _branch(rows, length)):.3g}"
            except ValueError:
                peak = "n/a"

            def current(corner, gm_id=20):
                try:
                    return f"{lookup(device, corner, length, gm_id, folder)['id_w_a_per_um'] * 1e9:.3g}"
                except ValueError:
                    return "n/a"

            lines.append(f"| {length:g} | {peak} | {current('tt')} | {current('slow_cold')} | {current('fast_hot')} "
                         f"| {current('tt', 10)} | {_cell(device, 'tt', length, 20, 'gm_gds', folder)} "
                         f"| {_cell(device, 'tt', length, 20, 'cgg_ff_per_um2', folder)} "
                         f"| {_cell(device, 'tt', length, 20, 'ig_pa_per_um2', folder)} "
                         f"| {_cell(device, 'fast_hot', length, 20, 'ig_pa_per_um2', folder)} |")
        lines.append("")
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alacortexamp.gmid")
    parser.add_argument("out", nargs="?", default=os.path.join(ROOT, "build", "gmid"), help="folder for the CSV tables")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc", "gmid.md"), help="summary file to generate")
    parser.add_argument("--no-doc", action="store_true")
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), choices=DEVICES)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--lengths", nargs="+", type=float, default=list(LENGTHS_UM))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    os.makedirs(arguments.out, exist_ok=True)
    tasks = [(device, corner) for device in arguments.devices for corner in arguments.corners]

    def work(task):
        device, corner = task
        rows = run_sweep(device, corner, arguments.lengths, os.path.join(arguments.out, "run", f"{device}_{corner}"))
        write_csv(os.path.join(arguments.out, f"{device}_{corner}.csv"), rows)
        return task

    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for device, corner in pool.map(work, tasks):
                print(f"{device} {corner}: {os.path.join(arguments.out, device + '_' + corner + '.csv')}")
        if not arguments.no_doc:
            with open(arguments.doc, "w") as stream:
                stream.write(summary(arguments.out, arguments.lengths))
            print(f"summary: {arguments.doc}")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
