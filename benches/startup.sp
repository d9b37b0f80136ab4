startup: output common mode and gate bias after the supply and reference current ramp, code 31
.param code=31
.param tone=245e6 ramp=25 steps=4 constants=5 coarse=20
.csparam supply={vdd}
.csparam ramptime={ramp/tone}
.csparam step={1/(tone*steps)}
.csparam maxstep={coarse/(tone*steps)}
.csparam constants={constants}
.csparam benchcode={code}
.include harness.inc
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

* KLU runs this deck about four times faster than the default Sparse solver, with the same figures.
.options klu

.control
* GATE TIME CONSTANT
* The gate bias settles with the gate resistor on the coupling capacitor and every attenuator
* unit, so code 0 has the longest time constant. It is taken at this corner from the gate's
* high-pass corner, and the record spans five of them (constants) after the ramp.
alter vcode = 0
ac dec 20 100 1e7
let gate = db(v(xdut.xdrv.gp) - v(xdut.xdrv.gn))
let target = gate[length(gate) - 1] - 3
meas ac corner when gate = target rise=1
let gate_tau_us = 1e6 / (2 * pi * corner)
let stop = const.ramptime + const.constants * gate_tau_us * 1e-6
let record_us = stop * 1e6
echo "gate_tau_us = $&gate_tau_us"
echo "record_us = $&record_us"
set stop = $&stop
destroy all
alter vcode = $&const.benchcode

* RAMP
* Supply and reference from zero, the code pins following the supply. The step may grow to
* twenty times the ramp's grid once the driver sits at its operating point.
alter @vsup[pwl] = [ 0 0 $&const.ramptime $&const.supply ]
alter @iiref[pwl] = [ 0 0 $&const.ramptime 100e-6 ]
save outp outn vcmref xdut.xdrv.gp xdut.xdrv.vgcm
tran $&const.step $stop 0 $&const.maxstep
let error = abs((v(outp) + v(outn))/2 - v(vcmref))
let cm_err_mv = 1000 * error[length(error) - 1]
meas tran settle when error = 0.02 fall=last
let settle_ns = settle * 1e9
let gate = 1000 * abs(v(xdut.xdrv.gp) - v(xdut.xdrv.vgcm))
let gate_mv = gate[length(gate) - 1]
echo "cm_err_mv = $&cm_err_mv"
echo "gate_mv = $&gate_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
