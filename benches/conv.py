"""Conversion of held levels through the driver and the flash, the encoder in the loop."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pfdmeas.bench import batch, environment, spiceinit, tagged  # noqa: E402
from pfdmeas.conv import CODES, code_errors, level_pwl, order, ramp, read_codes  # noqa: E402
from pfdmeas.wrdata import MeasurementError  # noqa: E402

CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
ENCODER = ROOT / "build" / "rtl" / "pfc_encoder.vvp"

START_NS = 2.0  # first level, one clock after the operating point
PERIOD_NS = 2.0  # 500 MS/s
EDGE_NS = 0.03
CLOCK_DELAY_NS = 1.0  # clk rises 1 ns after each level's edge
READ_NS = 8.0  # a level's code sits on d from about 7.2 ns after its edge until 9.2 ns

# KLU runs these decks several times faster than the default Sparse solver.
COMMON = f"""\
.include {{header}}
.options klu
.include {{netlist}}
.include {CELLS}/pomflashdriver.sp
.include {CELLS}/pfc_flash.sp
.include {CELLS}/pomflashchannel.sp
.param code=31 rate=500e6 clock_delay={CLOCK_DELAY_NS:g}n
.include {BENCHES}/channel.inc
.include {BENCHES}/trims.inc
.include {BENCHES}/channel_dut.inc
"""

# The full scale comes from the ladder's taps, the gain from the driver's differential output at the
# flash at 10 MHz, where its response is flat from the high-pass corner to 245 MHz.
SCALE = """\
conv: full scale of the ladder and gain of the driver
{common}
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
.control
op
let lsb_v = (v(xdut.xflash.tap32) - v(xdut.xflash.tap0)) / 16
echo "@@lsb $&lsb_v"
ac lin 1 10e6 10e6
let gain = abs(v(xdut.flashp) - v(xdut.flashn))
echo "@@gain $&gain"
.endc
.end
"""

# The levels are in LSB, scaled to volts at the driver's input. The inputs are AC-coupled, so the
# operating point sees no level and each order's levels add up to zero.
RECORD = """\
conv: held levels at the centre of each code at 500 MS/s
{common}
vlevel level 0 pwl({pwl})
bsigp sigp 0 v = 0.9 + v(level) * {scale:.9g} / 2
bsign sign 0 v = 0.9 - v(level) * {scale:.9g} / 2

* ENCODER
* The RTL runs in Icarus on the flash's capture clock. Its bridges switch at mid-supply within
* 2 ps, because XSPICE's default 1 ns would eat the capture's margin.
vrst rst_src 0 pwl(0 0 3.5n 0 3.53n {{vdd}})
rrst rst_src rst_n 1k
.model tobit adc_bridge(in_low=0.6 in_high=0.6 rise_delay=2p fall_delay=2p)
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=2p t_fall=2p)
.model encoder d_cosim simulation="ivlng" sim_args=["{encoder}"]
abits [rst_n xdut.capture {q}] [drst dcapture {dq}] tobit
aencoder [drst dcapture {dq}] [dd4 dd3 dd2 dd1 dd0] encoder
acode [dd4 dd3 dd2 dd1 dd0] [d4 d3 d2 d1 d0] toanalog

.control
* The encoder's XSPICE devices make ngspice lower trtol from 7 to 1. xtrtol keeps the 7 of every
* other deck, for about a fifth less CPU time.
set xtrtol=7
save d4 d3 d2 d1 d0 supply vsup#branch
tran 10p {stop:g}n 0 20p
let code_read = 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)
let supply_w = -v(supply) * i(vsup)
meas tran supply_avg avg supply_w from={start:g}n to={end:g}n
echo "@@power $&supply_avg"
let index = 0
while index < {levels}
  let at = {first_read:g}e-9 + {period:g}e-9 * index
  meas tran code_at find code_read at=$&at
  echo "@@code $&index $&code_at"
  let index = index + 1
end
.endc
.end
"""


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    common = COMMON.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"))
    if not ENCODER.is_file():
        raise MeasurementError(f"{ENCODER} is missing (make build/rtl/pfc_encoder.vvp)")
    (folder / ".spiceinit").write_text(spiceinit(environment("SIGNOFF_HEADER")), encoding="utf-8")

    # SCALE
    lines = batch(folder, "scale", SCALE.format(common=common))
    lsb_v = tagged(lines, "lsb")
    gain = tagged(lines, "gain")
    if not (lsb_v > 0 and gain > 0):
        raise MeasurementError(f"LSB {lsb_v} V and gain {gain} must be positive")

    # RECORD
    # A level is strobed 1 ns after its edge and captured on the capture clock's next falling edge,
    # and its count is registered two falling edges later. d_cosim hands the encoder's outputs to
    # the analog side only at its next input event, the capture clock's rising edge, so d carries
    # the level from about 7.2 ns after its edge until 9.2 ns.
    # Every code comes once with its neighbours half the full scale apart, then once on a rising
    # ramp, where each level arrives from the one just below its lower threshold.
    steps = order()
    rising = ramp()
    codes = steps + rising
    levels = len(codes)
    stop_ns = START_NS + (levels - 1) * PERIOD_NS + READ_NS + 0.2  # just past the last read
    q = " ".join(f"q{k}" for k in range(31, 0, -1))
    dq = " ".join(f"dq{k}" for k in range(31, 0, -1))
    record = RECORD.format(common=common, pwl=level_pwl(codes, START_NS, PERIOD_NS, EDGE_NS),
                           scale=lsb_v / gain, encoder=ENCODER, q=q, dq=dq, stop=stop_ns,
                           start=START_NS, end=START_NS + levels * PERIOD_NS, levels=levels,
                           first_read=START_NS + READ_NS, period=PERIOD_NS)
    lines = batch(folder, "record", record)
    read = read_codes(lines, levels)
    power_w = tagged(lines, "power")
    read_steps, read_rising = read[:CODES], read[CODES:]

    print(f"fs_mvppd = {32000 * lsb_v:.6g}")
    print(f"gain_db = {20 * math.log10(gain):.6g}")
    for code, got in sorted(zip(steps, read_steps)):
        print(f"code_{code:02d} = {got}")
    for code, got in zip(rising, read_rising):
        print(f"ramp_code_{code:02d} = {got}")
    print(f"step_errors = {code_errors(read_steps, steps)}")
    print(f"ramp_errors = {code_errors(read_rising, rising)}")
    print(f"code_errors = {code_errors(read, codes)}")
    print(f"power_mw = {1000 * power_w:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"conv: {error}", file=sys.stderr)
        sys.exit(1)
