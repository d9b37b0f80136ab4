cm: worst instantaneous output common mode over full swing at every code
.param code=0
* 100 points a slow cycle read the worst error within 0.002 mV of 200 at every corner.
.param tone=245e6 slowdown=16 steps=200 slowsteps=100 settle=16 record=4
.csparam tone={tone}
.csparam slow={tone/slowdown}
.csparam slowstep={slowdown/(tone*slowsteps)}
.csparam slowstop={2*slowdown/tone}
.csparam slowstart={slowdown/tone}
.csparam step={1/(tone*steps)}
.csparam stop={(settle+record)/tone}
.csparam start={settle/tone}
.include harness.inc
vsigp sigp 0 dc 0.9 ac 0.5 sin(0.9 0.05 {tone})
vsign sign 0 dc 0.9 ac 0.5 180 sin(0.9 -0.05 {tone})
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

* KLU runs this deck about three and a half times faster than the default Sparse solver, with the
* same figures.
.options klu

.control
set worst = 0
let code = 0
save outp outn vcmref

* every code, one whole slow cycle after one settling cycle
* The inputs are AC-coupled, so a slow full-swing sine stands in for a DC sweep.
while code < 32
  alter vcode = $&code
  ac lin 1 $&const.slow $&const.slow
  let amplitude = 0.125 / abs(v(outp) - v(outn))
  let negative = -amplitude
  alter @vsigp[sin] [ 0.9 $&amplitude $&const.slow ]
  alter @vsign[sin] [ 0.9 $&negative $&const.slow ]
  tran $&const.slowstep $&const.slowstop $&const.slowstart
  let error = 1000 * vecmax(abs((v(outp) + v(outn))/2 - v(vcmref)))
  if error > $worst
    set worst = $&error
  end
  destroy all
  let code = code + 1
end

* whole cycles of the tone at codes 0 and 31
foreach tonecode 0 31
  alter vcode = $tonecode
  ac lin 1 $&const.tone $&const.tone
  let amplitude = 0.125 / abs(v(outp) - v(outn))
  let negative = -amplitude
  alter @vsigp[sin] [ 0.9 $&amplitude $&const.tone ]
  alter @vsign[sin] [ 0.9 $&negative $&const.tone ]
  tran $&const.step $&const.stop $&const.start
  let error = 1000 * vecmax(abs((v(outp) + v(outn))/2 - v(vcmref)))
  if error > $worst
    set worst = $&error
  end
  destroy all
end
echo "cm_err_mv = $worst"
.endc
.end
