pd: power-down current, wake against the always-on run, output and keeper levels, codes 0 and 31
.param code=31
.param tone=10e6 hold=0.3e-6 window=1.2e-6 edge=100e-12 grid=1.5e-9
.csparam tone={tone}
.csparam hold={hold}
.csparam stop={hold + window}
.csparam edge={edge}
.csparam grid={grid}
.include harness.inc
vsigp sigp 0 dc 0.9 ac 0.5 sin(0.9 0 {tone})
vsign sign 0 dc 0.9 ac 0.5 180 sin(0.9 0 {tone})
vdriver vdd vdd_driver 0
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd_driver 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

* KLU runs this deck about four times faster than the default Sparse solver, with the same figures.
.options klu

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn vcmref vdd xdut.xdrv.vgcm vdriver#branch

foreach record 0 31
  alter vcode = $record

  * input amplitude for 500 mVppd out
  ac lin 1 $&const.tone $&const.tone
  let amplitude = 0.125 / abs(v(outp) - v(outn))
  alter @vsigp[sin] = [ 0.9 $&amplitude $&const.tone ]
  let opposite = -amplitude
  alter @vsign[sin] = [ 0.9 $&opposite $&const.tone ]

  * always on (run 0), then pd falling at a zero crossing of the tone (run 1) and at its crest (run 2)
  foreach run 0 1 2
    if $run = 0
      alter @vpdset[pwl] = [ 0 0 ]
      set name = on
    else
      let quarters = $run - 1
      let fall = const.hold + quarters * 0.25 / const.tone
      let low = fall + const.edge
      alter @vpdset[pwl] = [ 0 1 $&fall 1 $&low 0 ]
      set name = fall$&quarters
    end
    tran $&const.grid $&const.stop 0 $&const.grid
    let vout = v(outp) - v(outn)
    let vcm = (v(outp) + v(outn)) / 2 - v(vcmref)
    let vgcm = v(xdut.xdrv.vgcm)
    let idd = i(vdriver)
    let vlow = v(vdd) - (v(outp) + v(outn)) / 2
    wrdata pd_code{$record}_{$name}.txt vout vcm vgcm idd vlow
  end
end
.endc
.end
