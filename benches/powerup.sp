powerup: gate common mode when the code falls after a power-up held in power-down, code 31 to 0
.param code=31
.param ramp=100e-9 constants=5 wait=0.5e-6 later=2 tone=2e6 periods=3 coarse=10e-9 edge=100e-12
.csparam supply={vdd}
.csparam ramptime={ramp}
.csparam constants={constants}
.csparam wait={wait}
.csparam later={later}
.csparam tone={tone}
.csparam periods={periods}
.csparam maxstep={coarse}
.csparam edge={edge}
.include harness.inc
vsigp sigp 0 dc 0.9 ac 0.5 sin(0.9 0 {tone})
vsign sign 0 dc 0.9 ac 0.5 180 sin(0.9 0 {tone})
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

* KLU runs this deck about four times faster than the default Sparse solver, with the same figures.
.options klu

.control
* GATE TIME CONSTANT AND CODE-0 GAIN
* Code 0 hangs every attenuator unit on the gates, so its time constant is the longest of any
* code, and five of them cover a power-up at any code.
alter vcode = 0
ac dec 20 100 1e7
let gate = db(v(xdut.xdrv.gp) - v(xdut.xdrv.gn))
let target = gate[length(gate) - 1] - 3
meas ac corner when gate = target rise=1
let gate_tau_us = 1e6 / (2 * pi * corner)
set tau = $&gate_tau_us
ac lin 1 $&const.tone $&const.tone
let gain_ac_db = db(v(outp) - v(outn))
set gain_ac = $&gain_ac_db
let amplitude = 0.125 / abs(v(outp) - v(outn))

* SEQUENCE
* Supply and reference ramp from zero with pd high and code 31. pd falls after five gate time
* constants, the code falls to 0 a little later, and a full-scale tone starts some time
* constants after that to read the code-0 gain.
let fall = const.ramptime + const.constants * $tau * 1e-6
let low = fall + const.edge
let change = fall + const.wait
let start = change + const.later * $tau * 1e-6
let stop = start + const.periods / const.tone
let settle = change + const.wait
let last = stop - 1 / const.tone
alter vcode = 31
alter @vsup[pwl] = [ 0 0 $&const.ramptime $&const.supply ]
alter @iiref[pwl] = [ 0 0 $&const.ramptime 100e-6 ]
alter @vpdset[pwl] = [ 0 1 $&fall 1 $&low 0 ]
let opposite = -amplitude
alter @vsigp[sin] = [ 0.9 $&amplitude $&const.tone $&start ]
alter @vsign[sin] = [ 0.9 $&opposite $&const.tone $&start ]
set change = $&change
set stop = $&stop
set settle = $&settle
set last = $&last
destroy all
save outp outn inp inn xdut.xdrv.gp xdut.xdrv.gn
stop when time > $change
tran 1e-9 $stop 0 $&const.maxstep
delete all
alter vcode = 0
resume

* GATE COMMON-MODE STEP
* The largest excursion within the wait after the change, and the shift left at its end.
let gatecm = (v(xdut.xdrv.gp) + v(xdut.xdrv.gn)) / 2
meas tran before find gatecm at=$change
meas tran highest max gatecm from=$change to=$settle
meas tran lowest min gatecm from=$change to=$settle
let gate_step_mv = 1000 * max(abs(highest - before), abs(lowest - before))
meas tran after find gatecm at=$settle
let gate_shift_mv = 1000 * abs(after - before)

* CODE-0 GAIN
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
meas tran outmax max vout from=$last to=$stop
meas tran outmin min vout from=$last to=$stop
meas tran inmax max vin from=$last to=$stop
meas tran inmin min vin from=$last to=$stop
let gain_code0_db = db((outmax - outmin) / (inmax - inmin))
let record_us = $stop * 1e6
echo "gate_tau_us = $tau"
echo "record_us = $&record_us"
echo "gate_step_mv = $&gate_step_mv"
echo "gate_shift_mv = $&gate_shift_mv"
echo "gain_code0_db = $&gain_code0_db"
echo "gain_ac_db = $gain_ac"
.endc
.end
