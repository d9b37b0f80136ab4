.subckt pfc_comparator inp inn refp refn clk vbf vbr vbt t5 t4 t3 t2 t1 t0 q vdd vss

* FOLLOWERS
* The input sees a follower's gate only, whose source tracks it, so its capacitance stays near
* 3.5 fF in both phases. The followers shift every level down to 0.1-0.4 V, where NMOS switches
* conduct well at ss_cold. The reference followers have the signal followers' geometry, so both
* paths share one gain and one shift.
xfip vdd inp fip vss sg13_lv_nmos w=3u l=0.35u         ; 1 um2 for offset
xfin vdd inn fin vss sg13_lv_nmos w=3u l=0.35u
xfrp vdd refp frp vss sg13_lv_nmos w=3u l=0.35u
xfrn vdd refn frn vss sg13_lv_nmos w=3u l=0.35u
xlip fip vbf vss vss sg13_lv_nmos w=2u l=1u m=3        ; 12 uA, the plates track in 0.1 ns
xlin fin vbf vss vss sg13_lv_nmos w=2u l=1u m=3
xlrp frp vbf vss vss sg13_lv_nmos w=2u l=1u m=2        ; 8 uA
xlrn frn vbf vss vss sg13_lv_nmos w=2u l=1u m=2
xcrp frp vss cap_cmim w=4.5u l=4.5u                    ; 30 fF holds the reference as the plates connect
xcrn frn vss cap_cmim w=4.5u l=4.5u

* SAMPLING
* The latch-side plates (bp, bn) are released at clk's rise, and that instant is the sample. The
* reference switches then close and the signal switches open, in that order, so the driven plates
* (tp, tn) never float and the plates take the reference minus the sampled input.
xsip fip clkb tp vss sg13_lv_nmos w=2u l=0.13u
xsin fin clkb tn vss sg13_lv_nmos w=2u l=0.13u
xsrp frp clk tp vss sg13_lv_nmos w=1u l=0.13u
xsrn frn clk tn vss sg13_lv_nmos w=1u l=0.13u
xcp bp tp cap_cmim w=3.7u l=3.7u                       ; 21 fF, kT/C
xcn bn tn cap_cmim w=3.7u l=3.7u
xrsp bp clk vbr vdd sg13_lv_pmos w=3u l=0.13u          ; the plates' tracking current flows through it
xrsn bn clk vbr vdd sg13_lv_pmos w=3u l=0.13u
xdp bp clkb bp vss sg13_lv_nmos w=1.4u l=0.13u         ; takes back the reset switch's clock feedthrough
xdn bn clkb bn vss sg13_lv_nmos w=1.4u l=0.13u

* The reset switches are 3 um wide because the far plates lag the driven plates through them while
* the plates track. At 1.5 um the lag left enough of the previous level on the sample at ss_cold that
* code 0 read 1 after code 31.

* The signal switch leaves part of its channel charge on the driven plate after the sample, where
* the slow reference follower is still recovering from it when the latch fires. The charge grows
* as the level falls (gate drive vdd - level - Vt), so without these dummies the end comparators'
* trip points sat 3 % toward the middle. Each dummy turns on with clkd, as the signal switch turns
* off, and draws the same level-dependent charge from the plate. Its width is set from the trip
* points of comparators 1 and 31 at every corner, with the reset switches' own feedthrough.
xdtp tp clkd tp vss sg13_lv_nmos w=1.1u l=0.13u
xdtn tn clkd tn vss sg13_lv_nmos w=1.1u l=0.13u

* TRIM
* Current pushed into one source of the degenerated preamplifier offsets it by I x Rs/2 whatever
* its gm. Each bit's PMOS units take their source from the trim pin itself, so a low pin turns
* them off. t5 high steers into the bn side and raises the trip point.
xt0 trim vbt t0 vdd sg13_lv_pmos w=0.5u l=2u m=1       ; the bias cell's unit, 0.27 uA
xt1 trim vbt t1 vdd sg13_lv_pmos w=0.5u l=2u m=2
xt2 trim vbt t2 vdd sg13_lv_pmos w=0.5u l=2u m=4
xt3 trim vbt t3 vdd sg13_lv_pmos w=0.5u l=2u m=8
xt4 trim vbt t4 vdd sg13_lv_pmos w=0.5u l=2u m=16
xrm trim steer vss rppd w=0.5u l=19u                   ; 10 k hides the units' drains from the preamplifier
xtsp steer t5 as1 vdd sg13_lv_pmos w=0.5u l=0.13u
xtsn steer t5b as2 vdd sg13_lv_pmos w=0.5u l=0.13u
xtin t5b t5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xtip t5b t5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* CLOCK PHASES
* clk opens the reset switches at about a third of its swing and closes the reference switches only
* past two thirds. One stage later the signal switches open, two stages later the preamplifier's
* outputs are released and four stages later the latch fires.
xi1n clkb clk vss vss sg13_lv_nmos w=2u l=0.13u
xi1p clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u
xi2n clkd clkb vss vss sg13_lv_nmos w=1u l=0.13u
xi2p clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
xi3n clkdb clkd vss vss sg13_lv_nmos w=1u l=0.13u
xi3p clkdb clkd vdd vdd sg13_lv_pmos w=2u l=0.13u
xi4n clkl clkdb vss vss sg13_lv_nmos w=2u l=0.13u
xi4p clkl clkdb vdd vdd sg13_lv_pmos w=4u l=0.13u

* PREAMPLIFIER
* Its outputs are held equal while the plates settle, so the sampled difference, the trim and its
* own offset all start from zero together when the latch is about to fire. Without the short the
* static trim reached the latch five times stronger than the still-rising signal.
xa1 an bp as1 vss sg13_lv_nmos w=2u l=0.5u             ; 1 um2 for offset
xa2 ap bn as2 vss sg13_lv_nmos w=2u l=0.5u
xat1 as1 vbf vss vss sg13_lv_nmos w=2u l=1u m=4        ; 16 uA a side
xat2 as2 vbf vss vss sg13_lv_nmos w=2u l=1u m=4
xrs as1 as2 vss rppd w=0.5u l=11.4u                    ; 6 k, about 1.1/gm
xral vdd an vss rppd w=0.5u l=19u                      ; 10 k, 60 ps with the latch's input
xrar vdd ap vss rppd w=0.5u l=19u
xsh ap clkd an vdd sg13_lv_pmos w=1u l=0.13u

* LATCH
xm1 dp ap tail vss sg13_lv_nmos w=3u l=0.13u
xm2 dn an tail vss sg13_lv_nmos w=3u l=0.13u
xmt tail clkl vss vss sg13_lv_nmos w=6u l=0.13u
xm3 x y dp vss sg13_lv_nmos w=2u l=0.13u
xm4 y x dn vss sg13_lv_nmos w=2u l=0.13u
xm5 x y vdd vdd sg13_lv_pmos w=2u l=0.13u
xm6 y x vdd vdd sg13_lv_pmos w=2u l=0.13u
xm7 x clkl vdd vdd sg13_lv_pmos w=0.5u l=0.13u         ; x, y, dp and dn reset within 0.6 ns
xm8 y clkl vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm9 dp clkl vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm10 dn clkl vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* SR LATCH
* x and y drive two equal inverters only, whose outputs stay low until the latch decides, so their
* load does not depend on the held state. NAND gates there loaded x and y by the held state and
* biased the next decision by more than a millivolt. The inverters switch high, near 0.75 V, and
* pull q or qb down against the keepers.
xbxn xi x vss vss sg13_lv_nmos w=0.3u l=0.13u
xbxp xi x vdd vdd sg13_lv_pmos w=2u l=0.13u
xbyn yi y vss vss sg13_lv_nmos w=0.3u l=0.13u
xbyp yi y vdd vdd sg13_lv_pmos w=2u l=0.13u
xwq q xi vss vss sg13_lv_nmos w=2u l=0.13u
xwqb qb yi vss vss sg13_lv_nmos w=2u l=0.13u
xk1n qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xk1p qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk2n q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xk2p q qb vdd vdd sg13_lv_pmos w=2u l=0.13u            ; q rises through the keeper
.ends pfc_comparator
