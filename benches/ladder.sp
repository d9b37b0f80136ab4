ladder: full scale, midpoint, supply current, sense load, loop gain of both amplifiers, and the taps' kick
.param kick=0
.csparam kick={kick}
vsup vdd 0 {vdd}
vladder vdd vdd_ladder 0
vvcmref vcmref_src 0 0.65
rvcmref vcmref_src vcmref 1k
ivbl vdd vbl 10u
xmbl vbl vbl 0 0 sg13_lv_nmos w=2u l=1u
vpd pd_src 0 0
rpd pd_src pd 1k

* DRIVER OUTPUT
* 300 ohm and 300 fF a side. The common mode sits a few mV off vcmref and the outputs 100 mV
* apart, so that the midpoint must follow the sensed common mode and not vcmref.
vsensep sensep_src 0 dc 0.705 ac 0.5
vsensen sensen_src 0 dc 0.605 ac 0.5 180
rsensep sensep_src sensep 300
rsensen sensen_src sensen 300
csensep sensep 0 300f
csensen sensen 0 300f
vpinp sensep pinp 0
vpinn sensen pinn 0

xladder pinp pinn vcmref vbl pd
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ vdd_ladder 0 fsnode fsgate midgate pfc_ladder_open

* TIAN PROBES
* fs breaks the full-scale loop at the amplifier's gate, mid the midpoint loop at its gate.
vprobefs fsnode fsgate dc 0 ac 0
iprobefs 0 fsgate dc 0 ac 0
vprobemid tap16 midgate dc 0 ac 0
iprobemid 0 midgate dc 0 ac 0

* FLASH FOR THE KICK
* With kick=1 the flash as built, with its own ladder, comparators, clock and wire estimates,
* holds one level from a driver-like source and strobes at 500 MHz with every trim at zero.
* Its 31 comparators would cost a minute in the operating points and sweeps above, so it is
* left out of the netlist unless the kick is read.
.param level=7.8m
.if (kick == 1)
vflashsupply vdd supply 0
iirefl vdd irefl dc 100u
vclk clk_src 0 pulse(0 {vdd} 1n 30p 30p {1n - 30p} 2n)
rclk clk_src clk 50
vflashp flashp_src 0 dc {0.655 + level/2}
vflashn flashn_src 0 dc {0.655 - level/2}
rflashp flashp_src flashp 300
rflashn flashn_src flashn 300
cflashp flashp 0 300f
cflashn flashn 0 300f
.include trims.inc
.include flash_dut.inc
.endif

.include ../cells/pfc_ladder.sp
.include ../cells/pfc_flash.sp

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

if $&const.kick = 0
  * OPERATING POINTS
  * Common mode 10 mV under vcmref, 5 mV over and 10 mV over. The worst of each figure is printed,
  * the full scale as its farthest value from 500 mV and the midpoint as its largest magnitude.
  set fs_worst = 500
  set mid_worst = 0
  foreach common 0.640 0.655 0.660
    alter vsensep dc = $common + 0.05
    alter vsensen dc = $common - 0.05
    op
    let fs = 2000 * (v(tap32) - v(tap0))
    let mid = abs(1000 * (v(tap16) - (v(sensep) + v(sensen)) / 2))
    if abs(fs - 500) > abs($fs_worst - 500)
      set fs_worst = "$&fs"
    end
    if mid > $mid_worst
      set mid_worst = "$&mid"
    end
    let current = 1e6 * i(vladder)
    set current = "$&current"
    destroy all
  end
  echo "fs_mvppd = $fs_worst"
  echo "mid_mv = $mid_worst"
  echo "idd_ua = $current"

  * SENSE LOAD
  * Differential drive, read at 1 kHz for the resistance and at 250 MHz for the capacitance.
  ac lin 1 1e3 1e3
  let sense_kohm = 1e-3 / real(i(vpinp) / v(pinp))
  echo "sense_kohm = $&sense_kohm"
  destroy all
  ac lin 1 250e6 250e6
  let sense_ff = 1e15 * imag(i(vpinp) / v(pinp)) / (2 * pi * 250e6)
  echo "sense_ff = $&sense_ff"
  destroy all
  alter vsensep ac = 0
  alter vsensen ac = 0

  * LOOP GAINS
  foreach loop fs mid
    alter vprobe{$loop} ac = 1
    ac dec 20 1 1e9
    let v1re = real(v({$loop}gate))
    let v1im = imag(v({$loop}gate))
    set voltageplot = $curplot
    alter vprobe{$loop} ac = 0
    alter iprobe{$loop} ac = 1
    ac dec 20 1 1e9
    let i2re = real(i(vprobe{$loop}))
    let i2im = imag(i(vprobe{$loop}))
    let v1re = {$voltageplot}.v1re
    let v1im = {$voltageplot}.v1im
    wrdata ladder_{$loop}.txt v1re v1im i2re i2im
    alter iprobe{$loop} ac = 0
    destroy all
  end
else

  * KICK
  * The third strobe, from clk's rise at 5 ns, is read. Each tap's largest move from its level at
  * 5 ns, over the strobe and the decision, is taken in LSB (15.625 mV). ones counts the high
  * outputs at the end, 16 for this level when the comparators work.
  save vdd xdut.tap1 xdut.tap2 xdut.tap3 xdut.tap4 xdut.tap5 xdut.tap6 xdut.tap7 xdut.tap8 xdut.tap9 xdut.tap10 xdut.tap11 xdut.tap12 xdut.tap13 xdut.tap14 xdut.tap15 xdut.tap16 xdut.tap17 xdut.tap18 xdut.tap19 xdut.tap20 xdut.tap21 xdut.tap22 xdut.tap23 xdut.tap24 xdut.tap25 xdut.tap26 xdut.tap27 xdut.tap28 xdut.tap29 xdut.tap30 xdut.tap31 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
  tran 2p 5.6n 5n 5p
  let kick = 0
  foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let move = vecmax(abs(v(xdut.tap$tap) - v(xdut.tap$tap)[0]))
    if move > kick
      let kick = move
    end
  end
  let kick_lsb = kick / 15.625m
  let last = length(time) - 1
  let ones = 0
  foreach output q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
    if v($output)[last] > 0.5 * v(vdd)[last]
      let ones = ones + 1
    end
  end
  echo "kick_lsb = $&kick_lsb"
  echo "ones = $&ones"
end
.endc
.end
