cmloop: common-mode loop gain by Tian's probe at cms, codes 0 and 31
.param code=0
.include harness.inc
vsigp sigp 0 0.9
vsign sign 0 0.9
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 cmsense cms pfd_open
vprobe cmsense cms dc 0 ac 1
iprobe 0 cms dc 0 ac 0
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

foreach loopcode 0 31
  alter vcode = $loopcode

  * voltage injection
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 100e3 20e9
  let v1re = real(v(cms))
  let v1im = imag(v(cms))
  set voltageplot = $curplot

  * current injection
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 100e3 20e9
  let i2re = real(i(vprobe))
  let i2im = imag(i(vprobe))
  let v1re = {$voltageplot}.v1re
  let v1im = {$voltageplot}.v1im
  wrdata cmloop_{$loopcode}.txt v1re v1im i2re i2im
  destroy all
end
.endc
.end
