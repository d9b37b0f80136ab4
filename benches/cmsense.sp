cmsense: common-mode error at cms of the sense resistors alone, with the outputs apart
* The outputs are driven 125 mV a side off vcmref (500 mVppd), first as static levels of
* both signs and then as a tone at the top of the band.
.param vcm=0.65 half=0.125 tone=1.5e9
vsup vdd 0 {vdd}
vref vcmref 0 {vcm}
vop outp 0 dc {vcm} sin({vcm} {half} {tone})
von outn 0 dc {vcm} sin({vcm} {-half} {tone})
xdut outp outn cms 0 pfd_cmsense

* ERROR AMPLIFIER INPUT
* The core's pair and tail load cms, with the drains on vdd.
xme1 vdd cms ea 0 sg13_lv_nmos w=16u l=0.5u ng=4
xme2 vdd vcmref ea 0 sg13_lv_nmos w=16u l=0.5u ng=4
itail ea 0 100u
.include ../cells/pfd_cmsense.sp

.control
* static levels
set static = 0
foreach sign 1 -1
  alter vop dc = 0.65 + $sign * 0.125
  alter von dc = 0.65 - $sign * 0.125
  op
  let error = 1000 * abs(v(cms) - (v(outp) + v(outn))/2)
  if error > $static
    set static = $&error
  end
  destroy all
end
alter vop dc = 0.65
alter von dc = 0.65

* tone, 40 cycles of 200 steps, the last 10 measured
let period = 1/1.5e9
let step = period/200
let stop = 40 * period
let start = 30 * period
tran $&step $&stop
let error = 1000 * abs(v(cms) - (v(outp) + v(outn))/2)
meas tran cms_tone_mv max error from=$&start to=$&stop

echo "cms_static_mv = $static"
let worst = cms_tone_mv
if $static > worst
  let worst = $static
end
echo "cms_err_mv = $&worst"
.endc
.end
