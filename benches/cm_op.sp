cm_op: quiescent output common mode at codes 0 and 31
.param code=0
.include harness.inc
vsigp sigp 0 0.9
vsign sign 0 0.9
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

* KLU runs this deck about three times faster than the default Sparse solver, with the same figures.
.options klu

.control
set worst = 0
foreach opcode 0 31
  alter vcode = $opcode
  op
  let error = 1000 * abs((v(outp) + v(outn))/2 - v(vcmref))
  if error > $worst
    set worst = $&error
  end
  destroy all
end
echo "cm_err_mv = $worst"
.endc
.end
