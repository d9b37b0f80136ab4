step: settling and overshoot after full-scale output steps from the 50 ohm sources, codes 0, 16 and 31
.param code=0
.include harness.inc
vsigp sigp 0 dc 0.9 ac 0.5 pwl(0 0.9)
vsign sign 0 dc 0.9 ac 0.5 180 pwl(0 0.9)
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

save outp outn
foreach record 0 16 31
  alter vcode = $record

  * input levels for +-250 mV out
  ac lin 1 10e6 10e6
  let deviation = 0.125 / abs(v(outp) - v(outn))
  let low = 0.9 - deviation
  let high = 0.9 + deviation

  * 30 ps edges at 0.1, 2.1 and 4.1 ns, each level held 2 ns
  alter @vsigp[pwl] = [ 0 0.9 0.1e-9 0.9 0.13e-9 $&low 2.1e-9 $&low 2.13e-9 $&high 4.1e-9 $&high 4.13e-9 $&low ]
  alter @vsign[pwl] = [ 0 0.9 0.1e-9 0.9 0.13e-9 $&high 2.1e-9 $&high 2.13e-9 $&low 4.1e-9 $&low 4.13e-9 $&high ]

  * three holds on a 5 ps grid
  tran 5e-12 6.1e-9 0 5e-12
  let vout = v(outp) - v(outn)
  wrdata step_code{$record}.txt vout
end
.endc
.end
