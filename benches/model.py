"""Fits the Verilog-A model to the transistors at one corner and compares their HD3."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pfdmeas.hd3 import MIN_ROWS, harmonics  # noqa: E402
from pfdmeas.model import (  # noqa: E402
    attenuator_law, cubic, gains, hd3_of_cubic, input_capacitance, pd_drop, poles, worst_difference)
from pfdmeas.wrdata import MeasurementError, read_columns  # noqa: E402

VERILOG_A = ROOT / "model" / "pomflashdriver.va"
HARNESS = ROOT / "benches" / "harness.inc"
TOP = ROOT / "cells" / "pomflashdriver.sp"

JOBS = 2
NGSPICE_MINUTES = 20
GAIN_HZ = 10e6
POLE_START_HZ = 10e6
POLE_STOP_HZ = 10e9
SLOW_HZ = 10e6  # transfer sweep, well above the 0.1 MHz input high-pass
SLOW_SETTLE = 2  # cycles
SLOW_CYCLES = 4
SLOW_SAMPLES = 256  # a cycle
OVERDRIVE = 1.0  # transfer sweep against the input for 500 mVppd out
CIN_HZ = 245e6  # as benches/cmt.sp
CIN_CODES = (0, 8, 16, 24, 31)
FAILURE = re.compile(r"error|failed|aborted|too small|singular|not found", re.IGNORECASE)
# KLU warns of a singular matrix on a gmin step that it then retries with a smaller step. An
# operating point that fails for good still prints "failed".
RETRIED_STEP = re.compile(r"^Warning: singular matrix:")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# DECKS

STIMULUS = """\
vsigp sigp 0 dc 0.9 ac 0.5 sin(0.9 0.05 {tone})
vsign sign 0 dc 0.9 ac 0.5 180 sin(0.9 -0.05 {tone})
"""

TRANSISTORS = """\
.include {netlist}
.include {top}
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver
"""

MODEL = """\
.include pfdmodel.lib
n1 inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pfdmodel
"""

# Both responses are taken from the input pins, because the model loads its inputs with cin
# and so makes the 50 ohm source's pole by itself.
AC_CONTROL = f"""\
.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* GAIN OF EVERY CODE
let code = 0
let codes = vector(32)
let real_part = vector(32)
let imag_part = vector(32)
while code < 32
  alter vcode = $&code
  ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}
  let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let response_re = real(response)
  let response_im = imag(response)
  set value_re = $&response_re
  set value_im = $&response_im
  setplot const
  let real_part[code] = $value_re
  let imag_part[code] = $value_im
  let codes[code] = code
  destroy all
  let code = code + 1
end
setscale codes
wrdata gains.txt real_part imag_part

* CODE 31 SWEEP
alter vcode = 31
ac dec 40 {POLE_START_HZ:g} {POLE_STOP_HZ:g}
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
let response_re = real(response)
let response_im = imag(response)
wrdata poles.txt response_re response_im
.endc
"""

# Differential drive, as in benches/cmt.sp, since the stimulus already turns vsign in antiphase.
CIN_CONTROL = f"""\
.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* INPUT ADMITTANCE
let index = 0
let codes = vector({len(CIN_CODES)})
let admittance_re = vector({len(CIN_CODES)})
let admittance_im = vector({len(CIN_CODES)})
foreach loadcode {' '.join(str(code) for code in CIN_CODES)}
  alter vcode = $loadcode
  ac lin 1 {CIN_HZ:g} {CIN_HZ:g}
  let admittance = -i(vsigp) / v(inp)
  let point_re = real(admittance)
  let point_im = imag(admittance)
  set value_re = $&point_re
  set value_im = $&point_im
  setplot const
  let codes[index] = $loadcode
  let admittance_re[index] = $value_re
  let admittance_im[index] = $value_im
  destroy all
  let index = index + 1
end
setscale codes
wrdata {{output}} admittance_re admittance_im
.endc
"""

PD_CONTROL = """\
.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* OUTPUTS WITH PD HIGH
alter @vpdset[pwl] = [ 0 1 ]
save outp outn vdd
tran $&sample $&stop $&start $&maxstep
linearize
let vsupply = v(vdd)
let voutp = v(outp)
let voutn = v(outn)
wrdata pd_model.txt vsupply voutp voutn
.endc
"""

# The amplitude sets 500 mVppd out at the tone, as in benches/hd3.sp.
TRAN_CONTROL = """\
.control
set wr_singlescale
set wr_vecnames
set numdgt=15

ac lin 1 $&tone $&tone
let amplitude = {overdrive} * 0.125 / abs(v(outp) - v(outn))
let negative = -amplitude
alter @vsigp[sin] [ 0.9 $&amplitude $&tone ]
alter @vsign[sin] [ 0.9 $&negative $&tone ]

save outp outn inp inn vdd vsup#branch
tran $&sample $&stop $&start $&maxstep
linearize
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let supply_w = -v(vdd) * i(vsup)
wrdata {output} vout vin supply_w
.endc
"""

# As in benches/hd3.sp.
HD3_TIMING = """\
.param tone=245e6 cycles=7 samples=128 settle=4 substeps=8
"""

SLOW_TIMING = f"""\
.param tone={SLOW_HZ:g} cycles={SLOW_CYCLES} samples={SLOW_CYCLES * SLOW_SAMPLES} settle={SLOW_SETTLE} substeps=2
"""

TIMING = """\
.param sample={cycles/(tone*samples)}
.csparam tone={tone}
.csparam sample={sample}
.csparam start={settle/tone}
.csparam stop={(settle+cycles)/tone}
.csparam maxstep={sample/substeps}
"""


# KLU runs the transistor decks about three times faster than the default Sparse solver, with the
# same figures.
def deck(title, header, driver, control, timing=HD3_TIMING):
    parts = [title, f".include {header}", ".options klu", ".param code=31", timing + TIMING,
             f".include {HARNESS}", STIMULUS, driver, control]
    return "\n".join(parts) + ".end\n"


def spiceinit(header, model):
    # The kit's compact models are OSDI libraries beside its models folder.
    text = Path(header).read_text(encoding="utf-8")
    found = re.search(r"^\.lib\s+(\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{header}: no .lib line to find the kit's models")
    libraries = sorted((Path(found.group(1)).parent.parent / "osdi").glob("*.osdi"))
    if not libraries:
        raise BenchError(f"no OSDI libraries beside {found.group(1)}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in libraries + [model]]
    return "\n".join(lines) + "\n"


def model_card(gain_values, c3, f1, f2, inputs=None):
    lines = [".model pfdmodel pomflashdriver"]
    lines += [f"+ gain{code}={value:.12g}" for code, value in enumerate(gain_values)]
    lines += [f"+ c3={c3:.12g} f1={f1:.12g} f2={f2:.12g}"]
    if inputs is not None:
        cin0, cin31, bend = inputs
        lines += [f"+ cin0={cin0:.12g} cin31={cin31:.12g} cinbend={bend:.12g}"]
    return "\n".join(lines) + "\n"


# NGSPICE

def ngspice(folder, name):
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}.sp ran past {NGSPICE_MINUTES} minutes") from None
    log.write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0:
        raise BenchError(f"{name}.sp: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if FAILURE.search(line) and not RETRIED_STEP.match(line):
            raise BenchError(f"{name}.sp: {line.strip()} (see {log})")


def run_all(folder, names):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = [pool.submit(ngspice, folder, name) for name in names]
    for run in runs:
        run.result()


def compile_model(folder):
    target = folder / "pomflashdriver.osdi"
    try:
        result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(target)], capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError("openvaf is not on the path") from None
    if result.returncode != 0 or not target.is_file():
        message = " ".join((result.stdout + result.stderr).split())
        raise BenchError(f"openvaf failed on {VERILOG_A}: {message}")
    return target


# FITS

def fit(folder):
    table = read_columns(folder / "gains.txt", ["codes", "real_part", "imag_part"], min_rows=32)
    gain_values = gains(table["codes"], np.hypot(table["real_part"], table["imag_part"]))

    table = read_columns(folder / "poles.txt", ["frequency", "response_re", "response_im"], min_rows=4)
    f1, f2, _ = poles(table["frequency"], table["response_re"] + 1j * table["response_im"])

    # Whole cycles of the slow record, the last row repeating the first phase. Over whole cycles
    # the small lag of y behind x averages out of the fit, which a 245 MHz record would not do.
    table = read_columns(folder / "transfer.txt", ["vin", "vout"], min_rows=SLOW_CYCLES * SLOW_SAMPLES + 1)
    count = SLOW_CYCLES * SLOW_SAMPLES
    _, c3 = cubic(table["vin"][:count], table["vout"][:count])
    return gain_values, c3, f1, f2


def input_loads(path):
    table = read_columns(path, ["codes", "admittance_re", "admittance_im"], min_rows=len(CIN_CODES))
    try:
        codes, capacitance = input_capacitance(table["codes"], CIN_HZ,
                                               table["admittance_re"] + 1j * table["admittance_im"])
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if tuple(codes.tolist()) != CIN_CODES:
        raise MeasurementError(f"{path}: codes {codes.tolist()}, expected {list(CIN_CODES)}")
    return codes, capacitance


def spectrum(path):
    table = read_columns(path, ["time", "vout", "vin", "supply_w"], min_rows=MIN_ROWS)
    try:
        return harmonics(**table)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


# MAIN

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    transistors = TRANSISTORS.format(netlist=netlist, top=TOP)

    # TRANSISTOR RUNS
    osdi = compile_model(folder)
    (folder / ".spiceinit").write_text(spiceinit(header, osdi), encoding="utf-8")
    decks = {
        "ac": deck("model: gain of every code and the code-31 response", header, transistors, AC_CONTROL),
        "transfer": deck("model: slow transfer sweep at code 31", header, transistors,
                         TRAN_CONTROL.format(overdrive=OVERDRIVE, output="transfer.txt"),
                         timing=SLOW_TIMING),
        "hd3_transistors": deck("model: hd3 of the transistors", header, transistors,
                                TRAN_CONTROL.format(overdrive=1, output="hd3_transistors.txt")),
        "cin_transistors": deck("model: input capacitance of the transistors", header, transistors,
                                CIN_CONTROL.format(output="cin_transistors.txt")),
    }
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text, encoding="utf-8")
    run_all(folder, list(decks))

    # MODEL RUNS
    gain_values, c3, f1, f2 = fit(folder)
    codes, cin_transistors = input_loads(folder / "cin_transistors.txt")
    cin0, cin31, bend = attenuator_law(codes, cin_transistors)
    (folder / "pfdmodel.lib").write_text(model_card(gain_values, c3, f1, f2, (cin0, cin31, bend)),
                                         encoding="utf-8")
    decks = {
        "hd3_model": deck("model: hd3 of the Verilog-A model", header, MODEL,
                          TRAN_CONTROL.format(overdrive=1, output="hd3_model.txt")),
        "cin_model": deck("model: input capacitance of the Verilog-A model", header, MODEL,
                          CIN_CONTROL.format(output="cin_model.txt")),
        "pd_model": deck("model: outputs of the Verilog-A model powered down", header, MODEL, PD_CONTROL),
    }
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text, encoding="utf-8")
    run_all(folder, list(decks))

    # FIGURES
    model = spectrum(folder / "hd3_model.txt")
    transistor = spectrum(folder / "hd3_transistors.txt")
    _, cin_model = input_loads(folder / "cin_model.txt")
    _, cin_error = worst_difference(codes, cin_model, cin_transistors)
    table = read_columns(folder / "pd_model.txt", ["vsupply", "voutp", "voutn"], min_rows=MIN_ROWS)
    pd_low = pd_drop(table["vsupply"], table["voutp"], table["voutn"])
    amplitude = transistor["vout_mvppd"] / 2e3 / 10 ** (transistor["gain_db"] / 20)
    figures = {
        "hd3_err_db": abs(model["hd3_dbc"] - transistor["hd3_dbc"]),
        "hd3_model_dbc": model["hd3_dbc"],
        "hd3_transistor_dbc": transistor["hd3_dbc"],
        "model_gain31_db": 20 * math.log10(gain_values[31]),
        "model_f1_ghz": f1 / 1e9,
        "model_f2_ghz": f2 / 1e9,
        "model_c3": c3,
        "hd3_cubic_dbc": hd3_of_cubic(amplitude, c3),
        "gain245_model_db": model["gain_db"],
        "gain245_transistor_db": transistor["gain_db"],
        "model_cin0_ff": cin0 * 1e15,
        "model_cin31_ff": cin31 * 1e15,
        "model_cin_bend": bend,
        "model_cin_err_ff": abs(cin_error) * 1e15,
        "model_pd_out_mv": pd_low * 1e3,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"benches/model.py: {' '.join(str(error).split())}", file=sys.stderr)
        sys.exit(1)
