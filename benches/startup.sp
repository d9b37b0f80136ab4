startup: output common mode after the supply and reference current ramp, code 31
.param code=31
.param tone=245e6 ramp=25 length=3000 steps=4
.csparam supply={vdd}
.csparam ramptime={ramp/tone}
.csparam step={1/(tone*steps)}
.csparam stop={length/tone}
.include harness.inc
vsigp sigp 0 0.9
vsign sign 0 0.9
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 vdd 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

.control
* supply and reference from zero, the code pins following the supply
* The record spans five time constants of the gate bias (390 k on the coupling capacitor), so the gates have settled.
alter @vsup[pwl] = [ 0 0 $&const.ramptime $&const.supply ]
alter @iiref[pwl] = [ 0 0 $&const.ramptime 100e-6 ]
save outp outn vcmref xdut.xdrv.gp xdut.xdrv.vgcm
tran $&const.step $&const.stop 0 $&const.step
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
