noise: differential output noise from 1 MHz to 2 GHz at code 31
.param code=31
.include harness.inc
vsigp sigp 0 dc 0.9 ac 1
vsign sign 0 0.9
xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver
.include ../cells/pfd_couple.sp
.include ../cells/pfd_cmsense.sp
.include ../cells/pfd_bias.sp
.include ../cells/pomflashdriver.sp

.control
noise v(outp,outn) vsigp dec 50 1e6 2e9
setplot noise2
let vn_mvrms = 1000 * onoise_total
echo "vn_mvrms = $&vn_mvrms"
.endc
.end
