offset: input-referred offset with shorted inputs, codes 0 and 31
.param code=0
.include harness.inc
vsigp sigp 0 dc 0.9 ac 0.5
vsign sign 0 dc 0.9 ac 0.5 180
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

* KLU runs this deck about three and a half times faster than the default Sparse solver, with the
* same figures.
.options klu

.control

* signed, referred to the input by the 10 MHz gain of the same code
foreach offsetcode 0 31
  alter vcode = $offsetcode
  op
  let output = v(outp) - v(outn)
  set outputplot = $curplot
  ac lin 1 10e6 10e6
  let vos = 1000 * {$outputplot}.output / abs(v(outp) - v(outn))
  if $offsetcode eq 0
    echo "vos_mv = $&vos"
  else
    echo "vos31_mv = $&vos"
  end
  destroy all
end
.endc
.end
