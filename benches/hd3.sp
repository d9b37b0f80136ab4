hd3: third harmonic at 500 mVppd output, codes 31 and 0, coherent tone near 245 MHz
.param code=31
* Four settling cycles give HD3 and gain within 0.02 dB of sixteen, and power within 0.01 mW.
.param tone=245e6 cycles=7 samples=128 settle=4 substeps=8
.param sample={cycles/(tone*samples)}
.csparam tone={tone}
.csparam sample={sample}
.csparam start={settle/tone}
.csparam stop={(settle+cycles)/tone}
.csparam maxstep={sample/substeps}
.include harness.inc
vsigp sigp 0 dc 0.9 ac 0.5 sin(0.9 0.05 {tone})
vsign sign 0 dc 0.9 ac 0.5 180 sin(0.9 -0.05 {tone})
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

* KLU runs this deck about five times faster than the default Sparse solver, with the same figures.
.options klu

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* code 31, then code 0, where the sources swing most
save outp outn inp inn vdd vsup#branch
foreach record 31 0
  alter vcode = $record

  * tone for 500 mVppd out
  ac lin 1 $&tone $&tone
  let amplitude = 0.125 / abs(v(outp) - v(outn))
  let negative = -amplitude
  alter @vsigp[sin] [ 0.9 $&amplitude $&tone ]
  alter @vsign[sin] [ 0.9 $&negative $&tone ]

  * M cycles in N samples after settling
  tran $&sample $&stop $&start $&maxstep
  linearize
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  let supply_w = -v(vdd) * i(vsup)
  if $record = 31
    wrdata hd3.txt vout vin supply_w
  else
    wrdata hd3_code0.txt vout vin supply_w
  end
end
.endc
.end
