"""Block simulations that set the Verilog-A channel model, and its comparison with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from alacortexamp import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "channel.va")
CODES = range(16)
UNITS_FIXED = 16
T_CLK = 1 / 32768
F_REF = 200.0
F_MIDBAND = 20.0

# The model and the channel share one frequency grid, so the interpolation of fH between
# points (about 0.2% at 20 points a decade) is the same on both sides.
SWEEP = "dec 20 0.05 20k"

# Decks over the 16 codes run in parts at once. Every .ac of the channel finds its operating
# point from scratch (about 5 s of CPU at tt), so one deck of 16 codes would set the bench's
# wall time.
PARTS = 4



# Gear and the default reltol, as in the calibrate bench, and no transient operating point
SOLVER = [".options method=gear", ".control", "set num_threads=1", "optran 1 1 1 0 0 0"]


class SimulationError(RuntimeError):
    pass


# DECK PIECES

def code_levels(code, vdd):
    """Four DC levels, MSB first, of a code on the bias block's pins."""
    if not 0 <= code <= 15 or int(code) != code:
        raise ValueError(f"code {code} is not a whole number from 0 to 15")
    bits = [(int(code) >> k) & 1 for k in (3, 2, 1, 0)]
    return [vdd * bit for bit in bits]


def alter_code(sources, code, vdd):
    return [f"alter {name} dc = {level:.6g}" for name, level in zip(sources, code_levels(code, vdd))]


def header(title, environment):
    return [f"* {title}",
            f".include {environment['header']}",
            f".include {environment['netlist']}"]


BIAS = """
* SUPPLY, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vref_source vref_s 0 {vdd/2}
rvref vref_s vref 2k
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vsensor_en sensor_en 0 SENSOR_EN
xbias vdd 0 vref code3 code2 code1 code0 sensor_en ibias1 irep ibias2 ibuf vref2 vstepp vstepn vreset vmid bias
"""

# Diode loads on bias outputs that the block under test does not use
LOAD = "xload_{name} {name} {name} vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"

CODE_SOURCES = ["vcode3", "vcode2", "vcode1", "vcode0"]


def bias_lines(sensor_enabled, loads):
    lines = BIAS.replace("SENSOR_EN", "{vdd}" if sensor_enabled else "0").splitlines()
    lines += [LOAD.format(name=name) for name in loads]
    return lines


def ota_deck(environment, vdd, codes=CODES):
    lines = header("alacortexamp model: OTA1 transconductance and output conductance at each code", environment)
    lines += bias_lines(False, ["irep", "ibias2", "ibuf"])
    lines += ["",
              "* OTA1, OUTPUT HELD AT VREF",
              "vin inn vref dc 0 ac 1",
              "vhold out vref dc 0 ac 0",
              "xota vdd 0 vref inn out ibias1 ota_fc",
              "",
              *SOLVER,
              "* Each .ac finds its own operating point by gmin stepping from zero."]
    for code in codes:
        lines += alter_code(CODE_SOURCES, code, vdd)
        lines += ["alter vin ac = 1",
                  "alter vhold ac = 0",
                  "ac lin 1 10 10",
                  "let gm = mag(i(vhold))",
                  f"echo \"gm_code{code} = $&gm\"",
                  "alter vin ac = 0",
                  "alter vhold ac = 1",
                  "ac lin 1 10 10",
                  "let go = -real(i(vhold))",
                  f"echo \"go_code{code} = $&go\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage1_deck(environment, vdd, code):
    lines = header("alacortexamp model: stage 1 loop gain and closed-loop response", environment)
    lines.append(f".include {ROOT}/ip/stage2.spice")
    lines += bias_lines(False, ["irep"])
    lines += ["",
              "* ELECTRODE",
              "vin el 0 dc 0 ac 0",
              "relectrode el el_a 5k",
              "celectrode el_a in 100n",
              "rfaradaic in 0 1T",
              "",
              "* STAGE 1, LOOP OPENED AT THE OTA OUTPUT",
              "xota1 vdd 0 vref sum1 drive1 ibias1 ota_fc",
              "xfb1 vdd 0 vref in sum1 out1 ibias1 stage1_feedback",
              "vinject1 out1 drive1 dc 0 ac 1",
              "",
              "* STAGE 2, BUFFER AND ADC AS LOAD",
              "xstage2 vdd 0 vref2 out1 out2 ibias2 stage2",
              "xbuffer vdd 0 out2 out ibuf buffer",
              "cadc out 0 2p",
              "",
              *SOLVER]
    lines += alter_code(CODE_SOURCES, code, vdd)
    lines += [f"ac lin 3 {0.9 * F_REF:g} {1.1 * F_REF:g}",
              "wrdata loop.dat v(out1) v(sum1) i(vinject1)",
              "alter vinject1 ac = 0",
              "alter vin ac = 1",
              "ac dec 20 0.05 20k",
              "wrdata stage1.dat v(out1)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage2_deck(environment, vdd, code):
    lines = header("alacortexamp model: stage 2 and buffer from a source at stage 1's output", environment)
    lines.append(f".include {ROOT}/ip/stage2.spice")
    lines += bias_lines(False, ["irep", "ibias1"])
    lines += ["",
              "vdrive out1 0 dc {vdd/2} ac 1",
              "xstage2 vdd 0 vref2 out1 out2 ibias2 stage2",
              "xbuffer vdd 0 out2 out ibuf buffer",
              "cadc out 0 2p",
              "",
              *SOLVER]
    lines += alter_code(CODE_SOURCES, code, vdd)
    lines += ["ac dec 20 0.01 100meg",
              "wrdata stage2.dat v(out2) v(out)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sensor_deck(environment, vdd, codes=CODES):
    lines = header("alacortexamp model: sensor replica current, step, threshold and integrating capacitance", environment)
    lines += bias_lines(True, ["ibias1", "ibias2", "ibuf"])
    lines += ["",
              "* SENSOR IN RESET",
              "* The replica's output current flows through the closed reset switch and vsense.",
              "vsense vreset_sensor vreset dc 0 ac 0",
              "vint_rst int_rst 0 {vdd}",
              "vcmp_clk cmp_clk 0 0",
              "xsensor vdd 0 vstepp vstepn vreset_sensor vmid irep int_rst cmp_clk sensor_en cmp_out sensor",
              "",
              *SOLVER]
    for code in codes:
        lines += alter_code(CODE_SOURCES, code, vdd)
        lines += ["op",
                  "let current = i(vsense)",
                  f"echo \"irep_out_code{code} = $&current\""]
        if code == 8:
            lines += ["let vth = v(vmid) - v(vreset)",
                      "let dv = v(xsensor.quarter_p) - v(xsensor.quarter_n)",
                      "echo \"vth = $&vth\"",
                      "echo \"dv = $&dv\"",
                      "alter vsense ac = 1",
                      "ac lin 1 1k 1k",
                      "let c_s = imag(i(vsense))/(2*pi*1k)",
                      "echo \"c_s = $&c_s\"",
                      "alter vsense ac = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_deck(environment, codes=CODES):
    """The channel with the calibrate bench's hookup, its logic replaced by sources at each code."""
    lines = header("alacortexamp model: the channel on transistors at each code", environment)
    lines += [f".include {ROOT}/{name}" for name in
              ("ip/channel.spice", "ip/stage1.spice", "ip/stage2.spice", "bench/hookup.inc")]
    lines += ["",
              *SOLVER,
              "save v(out)",
              "",
              "* CODES",
              "* acmode 1 puts sources at the code levels on the logic's inverters, as in the",
              "* calibrate bench's small-signal passes. Each .ac finds its own operating point by gmin",
              "* stepping, which clears the last solution first, so the codes need no order.",
              "alterparam acmode = 1"]
    for code in codes:
        lines += [f"alterparam code_ac = {code}", "reset",
                  f"ac {SWEEP}", f"wrdata channel_code{code}.dat v(out)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PARAMETER_ORDER = ([f"gm_code{code}" for code in CODES]
                   + ["a0", "beta", "cl_eff", "gain1", "fl1", "gain2", "fl2", "fh2", "gain_buffer",
                      "fh_buffer", "gm_rep_unit", "dv", "c_s", "vth", "t_clk", "vdd"])


def model_card(name, parameters, calibrated):
    values = [f"+ {key}={parameters[key]:.8g}" for key in PARAMETER_ORDER]
    return [f".model {name} channel calibrated={int(calibrated)}"] + values


def model_deck(osdi, parameters, vdd, frequencies=None):
    frequencies = frequencies or SWEEP
    lines = ["* alacortexamp model: Verilog-A channel at every code and at its own calibrated code"]
    lines += model_card("channel_pins", parameters, False)
    lines += model_card("channel_calibrated", parameters, True)
    lines += ["vin in 0 dc 0 ac 1",
              "vcode3 code3 0 0",
              "vcode2 code2 0 0",
              "vcode1 code1 0 0",
              "vcode0 code0 0 0",
              "npins in out code3 code2 code1 code0 code_pins channel_pins",
              "ncalibrated in out_cal code3 code2 code1 code0 code_cal channel_calibrated",
              ".control",
              f"pre_osdi {osdi}",
              "set num_threads=1"]
    for code in CODES:
        lines += alter_code(CODE_SOURCES, code, vdd)
        lines += ["op",
                  "let used = v(code_pins)",
                  f"echo \"model_code_check{code} = $&used\""]
        if code == 0:
            lines += ["let calibrated = v(code_cal)",
                      "echo \"model_code = $&calibrated\""]
        lines += [f"ac {frequencies}", f"wrdata model_code{code}.dat v(out)"]
    lines += ["wrdata model_calibrated.dat v(out_cal)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNNING

def run_ngspice(folder, name, deck):
    return run_decks(folder, {name: deck})[name]


def run_decks(folder, decks):
    """Runs each deck in its own ngspice process, all at once, and returns each one's output.

    Every process runs one thread (the decks set num_threads=1), so the decks of one corner
    share the cores that the sign-off leaves free.
    """
    running = {}
    for name, deck in decks.items():
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as stream:
            stream.write(deck)
        # stderr goes to its own file, so that no message lands inside a printed number
        with open(os.path.join(folder, f"{name}.log"), "w") as output, \
                open(os.path.join(folder, f"{name}.err"), "w") as messages:
            running[name] = subprocess.Popen(["ngspice", "-b", path], cwd=folder,
                                             stdout=output, stderr=messages)
    texts, errors = {}, []
    for name, process in running.items():
        returncode = process.wait()
        text = ""
        for suffix in (".log", ".err"):
            with open(os.path.join(folder, name + suffix)) as stream:
                text += stream.read()
        failures = [line for line in text.splitlines() if failed_line(line)]
        if returncode != 0 or failures:
            detail = failures[0] if failures else f"exit status {returncode}"
            errors.append(f"{name}: {detail.strip()} (see {os.path.join(folder, name + '.log')})")
        texts[name] = text
    if errors:
        raise SimulationError("; ".join(errors))
    return texts


FAILED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|unable to open", re.IGNORECASE)


def failed_line(line):
    return bool(FAILED.search(line))


def printed(text, names, what):
    """Values printed as 'name = number'; every name must appear exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"{what}: expected one '{name} = value' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise SimulationError(f"{what}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{what}: {name} is not finite")
        values[name] = value
    return values


def compile_model(folder):
    osdi = os.path.join(folder, "channel.osdi")
    result = subprocess.run(["openvaf", SOURCE, "-o", osdi], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(osdi):
        raise SimulationError(f"openvaf: {(result.stdout + result.stderr).strip()[-400:]}")
    return osdi


# FIGURES OF THE BLOCKS

def value_at(freq, h, at_hz, what):
    freq, h = measure._check_table(freq, h, what)
    if not freq[0] <= at_hz <= freq[-1]:
        raise ValueError(f"{what}: {at_hz:g} Hz is outside the table")
    real = np.interp(math.log10(at_hz), np.log10(freq), np.real(h))
    imag = np.interp(math.log10(at_hz), np.log10(freq), np.imag(h))
    return complex(real, imag)


def lowpass_corner(freq, h, ref_hz, what="response"):
    """First frequency above ref_hz where the magnitude is 3 dB below its value at ref_hz."""
    freq, h = measure._check_table(freq, h, what)
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise ValueError(f"{what}: zero magnitude")
    gain = 20 * np.log10(magnitude)
    reference = measure._log_interp(freq, gain, ref_hz, what)
    start = int(np.searchsorted(freq, ref_hz))
    corner = measure._crossing(np.log10(freq), gain, start, len(freq) - 1, reference - measure.HALF_POWER_DB)
    if corner is None:
        raise ValueError(f"{what}: no 3 dB drop above {ref_hz:g} Hz")
    return corner


def loop_figures(freq, out1, sum1, current, f_ref=F_REF):
    """Feedback factor and load capacitance at the OTA output, from the opened stage 1 loop.

    beta is v(sum1)/v(out1). ngspice counts i(vinject1) from out1 into the source, so the
    OTA's current into the load is its negative, and the imaginary part of the load
    admittance over omega is the effective load.
    """
    k = int(np.argmin(np.abs(np.log(np.asarray(freq, dtype=float) / f_ref))))
    if abs(freq[k] / f_ref - 1) > 1e-6:
        raise ValueError(f"loop: no point at {f_ref:g} Hz")
    if abs(out1[k]) == 0:
        raise ValueError("loop: zero drive at out1")
    beta = sum1[k] / out1[k]
    admittance = -current[k] / out1[k]
    load = admittance.imag / (2 * math.pi * f_ref)
    if not 0 < beta.real < 1 or load <= 0:
        raise ValueError(f"loop: beta {beta.real:.4g} or load {load:.4g} F out of range")
    return {"beta": abs(beta), "cl_eff": load}


def fit_replica(currents, dv):
    """Gm per tail unit, from the replica's output current at each code (Gm proportional to 16 + code)."""
    units = np.array([UNITS_FIXED + code for code in CODES], dtype=float)
    currents = np.asarray(currents, dtype=float)
    if currents.shape != units.shape:
        raise ValueError(f"replica: {len(currents)} currents for {len(units)} codes")
    if np.any(currents <= 0) or dv <= 0:
        raise ValueError("replica: current or step not positive")
    per_unit = float(np.sum(currents * units) / np.sum(units ** 2))
    residue = float(np.max(np.abs(currents / (per_unit * units) - 1)))
    return per_unit / dv, residue


def calibrated_code(gm_rep_unit, dv, c_s, vth, t_clk=T_CLK):
    """Largest code whose ramp stays at or below VTH, 0 if every code trips."""
    code = 0
    for k in CODES:
        if gm_rep_unit * (UNITS_FIXED + k) * dv * (t_clk / 2) / c_s <= vth:
            code = k
    return code


def fh_error_pct(model_hz, transistor_hz):
    """Worst |model/transistor - 1| in percent, with the code where it occurs."""
    if set(model_hz) != set(transistor_hz) or not model_hz:
        raise ValueError("fH: the model and the transistors cover different codes")
    worst = None
    for code in sorted(model_hz):
        if transistor_hz[code] <= 0 or model_hz[code] <= 0:
            raise ValueError(f"fH at code {code} not positive")
        error = abs(model_hz[code] / transistor_hz[code] - 1) * 100
        if worst is None or error > worst[0]:
            worst = (error, code)
    return worst


# BLOCK SIMULATIONS

def environment_from_signoff():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} not set")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": os.environ["SIGNOFF_DIR"], "vdd": float(os.environ["SIGNOFF_VDD"])}


def code_parts(count):
    """The codes in count runs of consecutive codes."""
    size = -(-len(CODES) // count)
    return [list(CODES)[start:start + size] for start in range(0, len(CODES), size)]


def block_decks(environment, reference_code=8):
    vdd = environment["vdd"]
    decks = {f"ota_part{k}": ota_deck(environment, vdd, codes) for k, codes in enumerate(code_parts(PARTS))}
    decks["stage1"] = stage1_deck(environment, vdd, reference_code)
    decks["stage2"] = stage2_deck(environment, vdd, reference_code)
    decks.update({f"sensor_part{k}": sensor_deck(environment, vdd, codes)
                  for k, codes in enumerate(code_parts(PARTS // 2))})
    return decks


def channel_decks(environment):
    return {f"channel_part{k}": channel_deck(environment, codes) for k, codes in enumerate(code_parts(PARTS))}


def joined(texts, prefix):
    return "".join(text for name, text in texts.items() if name.startswith(prefix))


def block_parameters(environment, texts):
    """Model parameters from the outputs of block_decks, run in the run folder."""
    folder, vdd = environment["folder"], environment["vdd"]
    parameters = {"vdd": vdd, "t_clk": T_CLK}

    # OTA1
    text = joined(texts, "ota_part")
    names = [f"gm_code{code}" for code in CODES] + [f"go_code{code}" for code in CODES]
    values = printed(text, names, "ota")
    for code in CODES:
        parameters[f"gm_code{code}"] = values[f"gm_code{code}"]
    if any(values[f"go_code{code}"] <= 0 for code in CODES):
        raise SimulationError("ota: output conductance not positive")
    parameters["a0"] = float(np.median([values[f"gm_code{code}"] / values[f"go_code{code}"] for code in CODES]))

    # STAGE 1
    freq, (out1, sum1, current) = measure.read_wrdata(os.path.join(folder, "loop.dat"), True)
    loop = loop_figures(freq, out1, sum1, current)
    parameters.update(loop)
    freq, (h,) = measure.read_wrdata(os.path.join(folder, "stage1.dat"), True)
    stage1 = measure.ac_figures(freq, h, F_MIDBAND, what="stage1.dat")
    parameters["gain1"] = 10 ** (stage1["gain_db"] / 20)
    parameters["fl1"] = stage1["fl_hz"]
    checks = {"stage1_fh_hz": stage1["fh_hz"]}

    # STAGE 2 AND BUFFER
    freq, (out2, out) = measure.read_wrdata(os.path.join(folder, "stage2.dat"), True)
    stage2 = measure.ac_figures(freq, out2, F_MIDBAND, what="stage2.dat")
    parameters["gain2"] = 10 ** (stage2["gain_db"] / 20)
    parameters["fl2"] = stage2["fl_hz"]
    parameters["fh2"] = stage2["fh_hz"]
    follower = out / out2
    parameters["gain_buffer"] = abs(value_at(freq, follower, F_MIDBAND, "buffer"))
    parameters["fh_buffer"] = lowpass_corner(freq, follower, F_MIDBAND, "buffer")

    # SENSOR
    text = joined(texts, "sensor_part")
    names = [f"irep_out_code{code}" for code in CODES] + ["vth", "dv", "c_s"]
    values = printed(text, names, "sensor")
    currents = [abs(values[f"irep_out_code{code}"]) for code in CODES]
    signs = {math.copysign(1, values[f"irep_out_code{code}"]) for code in CODES}
    if len(signs) != 1:
        raise SimulationError("sensor: replica current changes sign between codes")
    parameters["gm_rep_unit"], checks["replica_fit_pct"] = fit_replica(currents, values["dv"])
    checks["replica_fit_pct"] *= 100
    parameters["dv"] = values["dv"]
    parameters["c_s"] = abs(values["c_s"])
    parameters["vth"] = values["vth"]

    # Code from each code's own replica current, beside the proportional rule of the model
    ramps = [current * (T_CLK / 2) / parameters["c_s"] for current in currents]
    checks["sensor_code_per_code_current"] = max([code for code in CODES if ramps[code] <= parameters["vth"]], default=0)
    return parameters, checks


def model_responses(folder, osdi, parameters):
    text = run_ngspice(folder, "model", model_deck(osdi, parameters, parameters["vdd"]))
    names = [f"model_code_check{code}" for code in CODES] + ["model_code"]
    values = printed(text, names, "model")
    for code in CODES:
        if round(values[f"model_code_check{code}"]) != code:
            raise SimulationError(f"model: code {code} applied, {values[f'model_code_check{code}']:g} read")
    model_hz = {}
    for code in CODES:
        path = os.path.join(folder, f"model_code{code}.dat")
        freq, (h,) = measure.read_wrdata(path, True)
        model_hz[code] = measure.ac_figures(freq, h, F_MIDBAND, what=path)["fh_hz"]
    path = os.path.join(folder, "model_calibrated.dat")
    freq, (h,) = measure.read_wrdata(path, True)
    calibrated = measure.ac_figures(freq, h, F_MIDBAND, what=path)
    return model_hz, int(round(values["model_code"])), calibrated


def channel_fh(folder):
    """fH at each code from the outputs of channel_decks."""
    fh = {}
    for code in CODES:
        path = os.path.join(folder, f"channel_code{code}.dat")
        freq, (h,) = measure.read_wrdata(path, True)
        fh[code] = measure.ac_figures(freq, h, F_MIDBAND, what=path)["fh_hz"]
    return fh


# COMMANDS

def _bench(arguments):
    environment = environment_from_signoff()
    blocks_only = arguments.blocks_only or float(os.environ.get("SIGNOFF_BLOCKS_ONLY", "0")) != 0
    folder = environment["folder"]
    osdi = compile_model(folder)
    # The block decks and the channel's parts run at once.
    decks = block_decks(environment)
    if not blocks_only:
        decks.update(channel_decks(environment))
    texts = run_decks(folder, decks)
    parameters, checks = block_parameters(environment, texts)
    model_hz, code, calibrated = model_responses(folder, osdi, parameters)
    if code != calibrated_code(parameters["gm_rep_unit"], parameters["dv"], parameters["c_s"], parameters["vth"]):
        raise SimulationError("model: the Verilog-A code differs from the trip rule")

    figures = [(name, parameters[name]) for name in PARAMETER_ORDER if name != "t_clk"]
    figures += list(checks.items())
    figures += [("model_code", code), ("model_fh_cal_hz", calibrated["fh_hz"]),
                ("model_gain_db", calibrated["gain_db"])]
    figures += [(f"model_fh_code{k}_hz", model_hz[k]) for k in CODES]
    figures.append(("temperature_c", float(os.environ.get("SIGNOFF_TEMP", "nan"))))
    if blocks_only:
        return figures

    transistor_hz = channel_fh(folder)
    worst, worst_code = fh_error_pct(model_hz, transistor_hz)
    figures += [(f"fh_code{k}_hz", transistor_hz[k]) for k in CODES]
    figures += [("fh_at_model_code_hz", transistor_hz[code]), ("fh_error_code", worst_code),
                ("fh_error_pct", worst)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alacortexamp.model")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="block simulations, the model at every code, the channel on transistors")
    bench.add_argument("--blocks-only", action="store_true",
                       help="stop after the model, without the channel on transistors (also SIGNOFF_BLOCKS_ONLY=1)")
    bench.set_defaults(action=_bench)
    arguments = parser.parse_args(argv)
    return measure.print_figures("model", arguments)


if __name__ == "__main__":
    sys.exit(main())
