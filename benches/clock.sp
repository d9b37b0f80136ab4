clock: strobe skew and delay, capture delay, supply current at 500 MHz, strobes held in power-down
.param period=2n edge=30p
.csparam half={vdd/2}
.csparam rail={vdd}
vsup vdd 0 {vdd}
vclock vdd vdd_clock 0
vclk clk_src 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2 - edge} {period})
rclk clk_src clk 50
vpd pd_src 0 dc 0
rpd pd_src pd 1k

xdut clk pd
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ capture vdd_clock 0 pfc_clock

* LOADS
* Every strobe drives a real comparator through 10 um of wire. The comparators hold a level half
* an LSB above zero against ideal taps, with every trim at zero, and draw their own current from
* vdd. Capture drives the encoder's clock pin and about 200 um of wire.
cwire1 s1 0 2f
cwire2 s2 0 2f
cwire3 s3 0 2f
cwire4 s4 0 2f
cwire5 s5 0 2f
cwire6 s6 0 2f
cwire7 s7 0 2f
cwire8 s8 0 2f
cwire9 s9 0 2f
cwire10 s10 0 2f
cwire11 s11 0 2f
cwire12 s12 0 2f
cwire13 s13 0 2f
cwire14 s14 0 2f
cwire15 s15 0 2f
cwire16 s16 0 2f
cwire17 s17 0 2f
cwire18 s18 0 2f
cwire19 s19 0 2f
cwire20 s20 0 2f
cwire21 s21 0 2f
cwire22 s22 0 2f
cwire23 s23 0 2f
cwire24 s24 0 2f
cwire25 s25 0 2f
cwire26 s26 0 2f
cwire27 s27 0 2f
cwire28 s28 0 2f
cwire29 s29 0 2f
cwire30 s30 0 2f
cwire31 s31 0 2f
ccapture capture 0 45f
iirefl vdd irefl dc 100u
vvcmref vcmref 0 0.65
vinp inp 0 {0.655 + 3.90625m}
vinn inn 0 {0.655 - 3.90625m}
vtap1 tap1 0 {0.655 + -15 * 7.8125m}
vtap2 tap2 0 {0.655 + -14 * 7.8125m}
vtap3 tap3 0 {0.655 + -13 * 7.8125m}
vtap4 tap4 0 {0.655 + -12 * 7.8125m}
vtap5 tap5 0 {0.655 + -11 * 7.8125m}
vtap6 tap6 0 {0.655 + -10 * 7.8125m}
vtap7 tap7 0 {0.655 + -9 * 7.8125m}
vtap8 tap8 0 {0.655 + -8 * 7.8125m}
vtap9 tap9 0 {0.655 + -7 * 7.8125m}
vtap10 tap10 0 {0.655 + -6 * 7.8125m}
vtap11 tap11 0 {0.655 + -5 * 7.8125m}
vtap12 tap12 0 {0.655 + -4 * 7.8125m}
vtap13 tap13 0 {0.655 + -3 * 7.8125m}
vtap14 tap14 0 {0.655 + -2 * 7.8125m}
vtap15 tap15 0 {0.655 + -1 * 7.8125m}
vtap16 tap16 0 {0.655 + 0 * 7.8125m}
vtap17 tap17 0 {0.655 + 1 * 7.8125m}
vtap18 tap18 0 {0.655 + 2 * 7.8125m}
vtap19 tap19 0 {0.655 + 3 * 7.8125m}
vtap20 tap20 0 {0.655 + 4 * 7.8125m}
vtap21 tap21 0 {0.655 + 5 * 7.8125m}
vtap22 tap22 0 {0.655 + 6 * 7.8125m}
vtap23 tap23 0 {0.655 + 7 * 7.8125m}
vtap24 tap24 0 {0.655 + 8 * 7.8125m}
vtap25 tap25 0 {0.655 + 9 * 7.8125m}
vtap26 tap26 0 {0.655 + 10 * 7.8125m}
vtap27 tap27 0 {0.655 + 11 * 7.8125m}
vtap28 tap28 0 {0.655 + 12 * 7.8125m}
vtap29 tap29 0 {0.655 + 13 * 7.8125m}
vtap30 tap30 0 {0.655 + 14 * 7.8125m}
vtap31 tap31 0 {0.655 + 15 * 7.8125m}
xbias irefl vcmref pd vbf vbr vbt vbl vdd 0 pfc_bias
.include trims.inc
xc1 inp inn tap1 tap31 s1 vbf vbr vbt t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 q1 vdd 0 pfc_comparator
xc2 inp inn tap2 tap30 s2 vbf vbr vbt t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 q2 vdd 0 pfc_comparator
xc3 inp inn tap3 tap29 s3 vbf vbr vbt t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 q3 vdd 0 pfc_comparator
xc4 inp inn tap4 tap28 s4 vbf vbr vbt t4_5 t4_4 t4_3 t4_2 t4_1 t4_0 q4 vdd 0 pfc_comparator
xc5 inp inn tap5 tap27 s5 vbf vbr vbt t5_5 t5_4 t5_3 t5_2 t5_1 t5_0 q5 vdd 0 pfc_comparator
xc6 inp inn tap6 tap26 s6 vbf vbr vbt t6_5 t6_4 t6_3 t6_2 t6_1 t6_0 q6 vdd 0 pfc_comparator
xc7 inp inn tap7 tap25 s7 vbf vbr vbt t7_5 t7_4 t7_3 t7_2 t7_1 t7_0 q7 vdd 0 pfc_comparator
xc8 inp inn tap8 tap24 s8 vbf vbr vbt t8_5 t8_4 t8_3 t8_2 t8_1 t8_0 q8 vdd 0 pfc_comparator
xc9 inp inn tap9 tap23 s9 vbf vbr vbt t9_5 t9_4 t9_3 t9_2 t9_1 t9_0 q9 vdd 0 pfc_comparator
xc10 inp inn tap10 tap22 s10 vbf vbr vbt t10_5 t10_4 t10_3 t10_2 t10_1 t10_0 q10 vdd 0 pfc_comparator
xc11 inp inn tap11 tap21 s11 vbf vbr vbt t11_5 t11_4 t11_3 t11_2 t11_1 t11_0 q11 vdd 0 pfc_comparator
xc12 inp inn tap12 tap20 s12 vbf vbr vbt t12_5 t12_4 t12_3 t12_2 t12_1 t12_0 q12 vdd 0 pfc_comparator
xc13 inp inn tap13 tap19 s13 vbf vbr vbt t13_5 t13_4 t13_3 t13_2 t13_1 t13_0 q13 vdd 0 pfc_comparator
xc14 inp inn tap14 tap18 s14 vbf vbr vbt t14_5 t14_4 t14_3 t14_2 t14_1 t14_0 q14 vdd 0 pfc_comparator
xc15 inp inn tap15 tap17 s15 vbf vbr vbt t15_5 t15_4 t15_3 t15_2 t15_1 t15_0 q15 vdd 0 pfc_comparator
xc16 inp inn tap16 tap16 s16 vbf vbr vbt t16_5 t16_4 t16_3 t16_2 t16_1 t16_0 q16 vdd 0 pfc_comparator
xc17 inp inn tap17 tap15 s17 vbf vbr vbt t17_5 t17_4 t17_3 t17_2 t17_1 t17_0 q17 vdd 0 pfc_comparator
xc18 inp inn tap18 tap14 s18 vbf vbr vbt t18_5 t18_4 t18_3 t18_2 t18_1 t18_0 q18 vdd 0 pfc_comparator
xc19 inp inn tap19 tap13 s19 vbf vbr vbt t19_5 t19_4 t19_3 t19_2 t19_1 t19_0 q19 vdd 0 pfc_comparator
xc20 inp inn tap20 tap12 s20 vbf vbr vbt t20_5 t20_4 t20_3 t20_2 t20_1 t20_0 q20 vdd 0 pfc_comparator
xc21 inp inn tap21 tap11 s21 vbf vbr vbt t21_5 t21_4 t21_3 t21_2 t21_1 t21_0 q21 vdd 0 pfc_comparator
xc22 inp inn tap22 tap10 s22 vbf vbr vbt t22_5 t22_4 t22_3 t22_2 t22_1 t22_0 q22 vdd 0 pfc_comparator
xc23 inp inn tap23 tap9 s23 vbf vbr vbt t23_5 t23_4 t23_3 t23_2 t23_1 t23_0 q23 vdd 0 pfc_comparator
xc24 inp inn tap24 tap8 s24 vbf vbr vbt t24_5 t24_4 t24_3 t24_2 t24_1 t24_0 q24 vdd 0 pfc_comparator
xc25 inp inn tap25 tap7 s25 vbf vbr vbt t25_5 t25_4 t25_3 t25_2 t25_1 t25_0 q25 vdd 0 pfc_comparator
xc26 inp inn tap26 tap6 s26 vbf vbr vbt t26_5 t26_4 t26_3 t26_2 t26_1 t26_0 q26 vdd 0 pfc_comparator
xc27 inp inn tap27 tap5 s27 vbf vbr vbt t27_5 t27_4 t27_3 t27_2 t27_1 t27_0 q27 vdd 0 pfc_comparator
xc28 inp inn tap28 tap4 s28 vbf vbr vbt t28_5 t28_4 t28_3 t28_2 t28_1 t28_0 q28 vdd 0 pfc_comparator
xc29 inp inn tap29 tap3 s29 vbf vbr vbt t29_5 t29_4 t29_3 t29_2 t29_1 t29_0 q29 vdd 0 pfc_comparator
xc30 inp inn tap30 tap2 s30 vbf vbr vbt t30_5 t30_4 t30_3 t30_2 t30_1 t30_0 q30 vdd 0 pfc_comparator
xc31 inp inn tap31 tap1 s31 vbf vbr vbt t31_5 t31_4 t31_3 t31_2 t31_1 t31_0 q31 vdd 0 pfc_comparator

.include ../cells/pfc_clock.sp

.control
save clk capture vclock#branch s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31

* RUNNING
* Two cycles. The second rising edge of clk, at 2.5 ns, is the one measured. The delay runs from
* the clk pin to the latest strobe, and the supply current is averaged over the cycle from 2 ns.
tran 1p 4.2n 0 5p
meas tran rise_clk when v(clk)=$&const.half rise=2
meas tran rise_capture when v(capture)=$&const.half rise=2
meas tran fall_capture when v(capture)=$&const.half fall=2
let earliest = 1
let latest = 0
foreach strobe s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
  meas tran rise_strobe when v($strobe)=$&const.half rise=2
  if rise_strobe < earliest
    let earliest = rise_strobe
  end
  if rise_strobe > latest
    let latest = rise_strobe
  end
end
let skew = 1e12 * (latest - earliest)
let delay = 1e12 * (latest - rise_clk)
let capture_delay = 1e12 * (rise_capture - rise_clk)
let capture_fall = 1e12 * (fall_capture - latest)
meas tran charge integ vclock#branch from=2n to=4n
let current = 1e6 * charge / 2n
echo "skew_ps = $&skew"
echo "delay_ps = $&delay"
echo "capture_ps = $&capture_delay"
echo "capture_fall_ps = $&capture_fall"
echo "idd_ua = $&current"
destroy all

* POWER-DOWN
* pd high through 1 k from the start while clk keeps running, over two rising edges. The highest
* level that a strobe or capture reaches is printed.
alter vpd dc = $&const.rail
tran 2p 3n 0 5p
let highest = 0
foreach output s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 capture
  let peak = vecmax(v($output))
  if peak > highest
    let highest = peak
  end
end
let pd_strobe_mv = 1000 * highest
echo "pd_strobe_mv = $&pd_strobe_mv"
.endc
.end
