cmpnoise: input-referred noise of the input stage of comparators 1, 16 and 31, an estimate
* The input stage is the four followers and the sampling network. The release of the plates
* freezes the charge Cs(b - t) + Cb b, whose noise is that of b - alpha t with alpha = Cs/(Cs + Cb),
* while the plates track: kT/C with the followers', switches' and reset line's noise. The
* reference followers' noise then reaches the plates while the latch evaluates. ngspice has no
* periodic noise analysis, so both come from .noise at the tracking operating point: the frozen
* charge over all frequencies, the reference followers up to 4 GHz, about 1/(2 x 120 ps) from the
* strobe to the latch's clock. The gains come from the same comparators: the follower's from an
* .ac while tracking, the sampled path's from two transients 2 mV either side of the threshold.
* The estimate is referred to the input through the sampled path's gain.
* The preamplifier and the latch are left out.
vsup vdd 0 dc {vdd}
iirefl vdd irefl dc 100u
vvcmref vcmref_src 0 0.65
rvcmref vcmref_src vcmref 1k
vpd pd 0 0
vclk clk_src 0 pulse(0 {vdd} 0.2n 30p 30p 970p 2n)
rclk clk_src clk 50
xbias irefl vcmref pd vbf vbr vbt vbl vdd 0 pfc_bias

* COMPARATORS AT THEIR THRESHOLDS
* Ideal sources, so that neither the source nor the ladder adds noise. vd moves every input
* difference for the gain runs.
vd d 0 0
vip1 inp1 0 dc 0.5330078 ac 0.5
vin1 inn1 0 dc 0.7669922 ac 0.5 180
vip16 inp16 0 dc 0.65 ac 0.5
vin16 inn16 0 dc 0.65 ac 0.5 180
vip31 inp31 0 dc 0.7669922 ac 0.5
vin31 inn31 0 dc 0.5330078 ac 0.5 180
eip1 xp1 inp1 d 0 0.5
ein1 xn1 inn1 d 0 -0.5
eip16 xp16 inp16 d 0 0.5
ein16 xn16 inn16 d 0 -0.5
eip31 xp31 inp31 d 0 0.5
ein31 xn31 inn31 d 0 -0.5
vrp1 refp1 0 0.5330078
vrn1 refn1 0 0.7669922
vrp16 refp16 0 0.65
vrn16 refn16 0 0.65
vrp31 refp31 0 0.7669922
vrn31 refn31 0 0.5330078
xc1 xp1 xn1 refp1 refn1 clk vbf vbr vbt 0 0 0 0 0 0 q1 vdd 0 pfc_comparator
xc16 xp16 xn16 refp16 refn16 clk vbf vbr vbt 0 0 0 0 0 0 q16 vdd 0 pfc_comparator
xc31 xp31 xn31 refp31 refn31 clk vbf vbr vbt 0 0 0 0 0 0 q31 vdd 0 pfc_comparator
.include ../cells/pfc_comparator.sp
.include ../cells/pfc_bias.sp

* FROZEN CHARGE
* valpha holds alpha as a voltage, so that one .noise gives the noise of b - alpha t.
valpha alpha 0 0.7
bq1 q1s 0 v = v(xc1.bp) - v(xc1.bn) - v(alpha) * (v(xc1.tp) - v(xc1.tn))
bq16 q16s 0 v = v(xc16.bp) - v(xc16.bn) - v(alpha) * (v(xc16.tp) - v(xc16.tn))
bq31 q31s 0 v = v(xc31.bp) - v(xc31.bn) - v(alpha) * (v(xc31.tp) - v(xc31.tn))

.control
set lsb = 0.015625
set worst = 0

* SAMPLED-PATH GAIN
* The plates are read 100 ps after the strobe, once they have settled and before the latch fires.
alter vd dc = 2e-3
tran 2p 0.4n 0 10p
linearize v(xc1.bp) v(xc1.bn) v(xc16.bp) v(xc16.bn) v(xc31.bp) v(xc31.bn)
let plates = v(xc1.bp)[150] - v(xc1.bn)[150]
set above1 = $&plates
let plates = v(xc16.bp)[150] - v(xc16.bn)[150]
set above16 = $&plates
let plates = v(xc31.bp)[150] - v(xc31.bn)[150]
set above31 = $&plates
destroy all
alter vd dc = -2e-3
tran 2p 0.4n 0 10p
linearize v(xc1.bp) v(xc1.bn) v(xc16.bp) v(xc16.bn) v(xc31.bp) v(xc31.bn)
let plates = v(xc1.bp)[150] - v(xc1.bn)[150]
set below1 = $&plates
let plates = v(xc16.bp)[150] - v(xc16.bn)[150]
set below16 = $&plates
let plates = v(xc31.bp)[150] - v(xc31.bn)[150]
set below31 = $&plates
destroy all
alter vd dc = 0

* COMPARATOR 1
ac lin 1 1e6 1e6
let follower = mag(v(xc1.tp) - v(xc1.tn))
let gain = abs($above1 - $below1) / 4e-3
let alpha = gain / follower
set follower = $&follower
set gain = $&gain
alter valpha dc = $&alpha
echo "alpha1 = $&alpha"
destroy all
noise v(q1s) vip1 dec 10 1e3 1e11
setplot noise2
set sampled = $&onoise_total
destroy all
noise v(xc1.frp, xc1.frn) vip1 dec 10 1e3 4e9
setplot noise2
set reference = $&onoise_total
destroy all
let vn = 1000 * sqrt(($sampled / $gain)^2 + ($reference / $follower)^2)
echo "vn1_mv = $&vn"
if vn > $worst
  set worst = $&vn
end

* COMPARATOR 16
ac lin 1 1e6 1e6
let follower = mag(v(xc16.tp) - v(xc16.tn))
let gain = abs($above16 - $below16) / 4e-3
let alpha = gain / follower
set follower = $&follower
set gain = $&gain
alter valpha dc = $&alpha
echo "alpha16 = $&alpha"
destroy all
noise v(q16s) vip16 dec 10 1e3 1e11
setplot noise2
set sampled = $&onoise_total
destroy all
noise v(xc16.frp, xc16.frn) vip16 dec 10 1e3 4e9
setplot noise2
set reference = $&onoise_total
destroy all
let vn = 1000 * sqrt(($sampled / $gain)^2 + ($reference / $follower)^2)
echo "vn16_mv = $&vn"
if vn > $worst
  set worst = $&vn
end

* COMPARATOR 31
ac lin 1 1e6 1e6
let follower = mag(v(xc31.tp) - v(xc31.tn))
let gain = abs($above31 - $below31) / 4e-3
let alpha = gain / follower
set follower = $&follower
set gain = $&gain
alter valpha dc = $&alpha
echo "alpha31 = $&alpha"
destroy all
noise v(q31s) vip31 dec 10 1e3 1e11
setplot noise2
set sampled = $&onoise_total
destroy all
noise v(xc31.frp, xc31.frn) vip31 dec 10 1e3 4e9
setplot noise2
set reference = $&onoise_total
destroy all
let vn = 1000 * sqrt(($sampled / $gain)^2 + ($reference / $follower)^2)
echo "vn31_mv = $&vn"
if vn > $worst
  set worst = $&vn
end

let vn_lsb = $worst / 1000 / $lsb
echo "vn_lsb = $&vn_lsb"
.endc
.end
