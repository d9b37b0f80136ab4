.subckt pfc_ladder_open sensep sensen vcmref vbl pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vdd vss fsnode fsgate midgate

* STRING
* Every rppd of the cell is this 2 by 2 um unit (292 ohm at tt, heads included), so that
* the full scale rests on counts of units alone.
xrs0 tap0 tap1 vss rppd w=2u l=2u                      ; 7.8 mV at 27 uA
xrs1 tap1 tap2 vss rppd w=2u l=2u
xrs2 tap2 tap3 vss rppd w=2u l=2u
xrs3 tap3 tap4 vss rppd w=2u l=2u
xrs4 tap4 tap5 vss rppd w=2u l=2u
xrs5 tap5 tap6 vss rppd w=2u l=2u
xrs6 tap6 tap7 vss rppd w=2u l=2u
xrs7 tap7 tap8 vss rppd w=2u l=2u
xrs8 tap8 tap9 vss rppd w=2u l=2u
xrs9 tap9 tap10 vss rppd w=2u l=2u
xrs10 tap10 tap11 vss rppd w=2u l=2u
xrs11 tap11 tap12 vss rppd w=2u l=2u
xrs12 tap12 tap13 vss rppd w=2u l=2u
xrs13 tap13 tap14 vss rppd w=2u l=2u
xrs14 tap14 tap15 vss rppd w=2u l=2u
xrs15 tap15 tap16 vss rppd w=2u l=2u
xrs16 tap16 tap17 vss rppd w=2u l=2u
xrs17 tap17 tap18 vss rppd w=2u l=2u
xrs18 tap18 tap19 vss rppd w=2u l=2u
xrs19 tap19 tap20 vss rppd w=2u l=2u
xrs20 tap20 tap21 vss rppd w=2u l=2u
xrs21 tap21 tap22 vss rppd w=2u l=2u
xrs22 tap22 tap23 vss rppd w=2u l=2u
xrs23 tap23 tap24 vss rppd w=2u l=2u
xrs24 tap24 tap25 vss rppd w=2u l=2u
xrs25 tap25 tap26 vss rppd w=2u l=2u
xrs26 tap26 tap27 vss rppd w=2u l=2u
xrs27 tap27 tap28 vss rppd w=2u l=2u
xrs28 tap28 tap29 vss rppd w=2u l=2u
xrs29 tap29 tap30 vss rppd w=2u l=2u
xrs30 tap30 tap31 vss rppd w=2u l=2u
xrs31 tap31 tap32 vss rppd w=2u l=2u

* TAP DECOUPLING
xcd0 tap0 vss cap_cmim w=26u l=26u                     ; 1 pF, holds the kick of two comparators
xcd1 tap1 vss cap_cmim w=26u l=26u
xcd2 tap2 vss cap_cmim w=26u l=26u
xcd3 tap3 vss cap_cmim w=26u l=26u
xcd4 tap4 vss cap_cmim w=26u l=26u
xcd5 tap5 vss cap_cmim w=26u l=26u
xcd6 tap6 vss cap_cmim w=26u l=26u
xcd7 tap7 vss cap_cmim w=26u l=26u
xcd8 tap8 vss cap_cmim w=26u l=26u
xcd9 tap9 vss cap_cmim w=26u l=26u
xcd10 tap10 vss cap_cmim w=26u l=26u
xcd11 tap11 vss cap_cmim w=26u l=26u
xcd12 tap12 vss cap_cmim w=26u l=26u
xcd13 tap13 vss cap_cmim w=26u l=26u
xcd14 tap14 vss cap_cmim w=26u l=26u
xcd15 tap15 vss cap_cmim w=26u l=26u
xcd16 tap16 vss cap_cmim w=26u l=26u
xcd17 tap17 vss cap_cmim w=26u l=26u
xcd18 tap18 vss cap_cmim w=26u l=26u
xcd19 tap19 vss cap_cmim w=26u l=26u
xcd20 tap20 vss cap_cmim w=26u l=26u
xcd21 tap21 vss cap_cmim w=26u l=26u
xcd22 tap22 vss cap_cmim w=26u l=26u
xcd23 tap23 vss cap_cmim w=26u l=26u
xcd24 tap24 vss cap_cmim w=26u l=26u
xcd25 tap25 vss cap_cmim w=26u l=26u
xcd26 tap26 vss cap_cmim w=26u l=26u
xcd27 tap27 vss cap_cmim w=26u l=26u
xcd28 tap28 vss cap_cmim w=26u l=26u
xcd29 tap29 vss cap_cmim w=26u l=26u
xcd30 tap30 vss cap_cmim w=26u l=26u
xcd31 tap31 vss cap_cmim w=26u l=26u
xcd32 tap32 vss cap_cmim w=26u l=26u

* FULL-SCALE REFERENCE
* The amplifier holds fsnode at vcmref, so the branch carries vcmref over 83.2 units and the
* string's copy spans 32 units of it, 250 mV. The 16 units above fsnode put the reference
* device's drain where tap32 sits, so that the two PMOS see the same Vds at every corner.
xmr dr vgp vdd vdd sg13_lv_pmos w=30u l=2u ng=6        ; density of the amplifier's loads, 0.18 V above Vdsat at ss_cold
xrx0 dr rx1 vss rppd w=2u l=2u
xrx1 rx1 rx2 vss rppd w=2u l=2u
xrx2 rx2 rx3 vss rppd w=2u l=2u
xrx3 rx3 rx4 vss rppd w=2u l=2u
xrx4 rx4 rx5 vss rppd w=2u l=2u
xrx5 rx5 rx6 vss rppd w=2u l=2u
xrx6 rx6 rx7 vss rppd w=2u l=2u
xrx7 rx7 rx8 vss rppd w=2u l=2u
xrx8 rx8 rx9 vss rppd w=2u l=2u
xrx9 rx9 rx10 vss rppd w=2u l=2u
xrx10 rx10 rx11 vss rppd w=2u l=2u
xrx11 rx11 rx12 vss rppd w=2u l=2u
xrx12 rx12 rx13 vss rppd w=2u l=2u
xrx13 rx13 rx14 vss rppd w=2u l=2u
xrx14 rx14 rx15 vss rppd w=2u l=2u
xrx15 rx15 fsnode vss rppd w=2u l=2u
xrr0 fsnode rr1 vss rppd w=2u l=2u
xrr1 rr1 rr2 vss rppd w=2u l=2u
xrr2 rr2 rr3 vss rppd w=2u l=2u
xrr3 rr3 rr4 vss rppd w=2u l=2u
xrr4 rr4 rr5 vss rppd w=2u l=2u
xrr5 rr5 rr6 vss rppd w=2u l=2u
xrr6 rr6 rr7 vss rppd w=2u l=2u
xrr7 rr7 rr8 vss rppd w=2u l=2u
xrr8 rr8 rr9 vss rppd w=2u l=2u
xrr9 rr9 rr10 vss rppd w=2u l=2u
xrr10 rr10 rr11 vss rppd w=2u l=2u
xrr11 rr11 rr12 vss rppd w=2u l=2u
xrr12 rr12 rr13 vss rppd w=2u l=2u
xrr13 rr13 rr14 vss rppd w=2u l=2u
xrr14 rr14 rr15 vss rppd w=2u l=2u
xrr15 rr15 rr16 vss rppd w=2u l=2u
xrr16 rr16 rr17 vss rppd w=2u l=2u
xrr17 rr17 rr18 vss rppd w=2u l=2u
xrr18 rr18 rr19 vss rppd w=2u l=2u
xrr19 rr19 rr20 vss rppd w=2u l=2u
xrr20 rr20 rr21 vss rppd w=2u l=2u
xrr21 rr21 rr22 vss rppd w=2u l=2u
xrr22 rr22 rr23 vss rppd w=2u l=2u
xrr23 rr23 rr24 vss rppd w=2u l=2u
xrr24 rr24 rr25 vss rppd w=2u l=2u
xrr25 rr25 rr26 vss rppd w=2u l=2u
xrr26 rr26 rr27 vss rppd w=2u l=2u
xrr27 rr27 rr28 vss rppd w=2u l=2u
xrr28 rr28 rr29 vss rppd w=2u l=2u
xrr29 rr29 rr30 vss rppd w=2u l=2u
xrr30 rr30 rr31 vss rppd w=2u l=2u
xrr31 rr31 rr32 vss rppd w=2u l=2u
xrr32 rr32 rr33 vss rppd w=2u l=2u
xrr33 rr33 rr34 vss rppd w=2u l=2u
xrr34 rr34 rr35 vss rppd w=2u l=2u
xrr35 rr35 rr36 vss rppd w=2u l=2u
xrr36 rr36 rr37 vss rppd w=2u l=2u
xrr37 rr37 rr38 vss rppd w=2u l=2u
xrr38 rr38 rr39 vss rppd w=2u l=2u
xrr39 rr39 rr40 vss rppd w=2u l=2u
xrr40 rr40 rr41 vss rppd w=2u l=2u
xrr41 rr41 rr42 vss rppd w=2u l=2u
xrr42 rr42 rr43 vss rppd w=2u l=2u
xrr43 rr43 rr44 vss rppd w=2u l=2u
xrr44 rr44 rr45 vss rppd w=2u l=2u
xrr45 rr45 rr46 vss rppd w=2u l=2u
xrr46 rr46 rr47 vss rppd w=2u l=2u
xrr47 rr47 rr48 vss rppd w=2u l=2u
xrr48 rr48 rr49 vss rppd w=2u l=2u
xrr49 rr49 rr50 vss rppd w=2u l=2u
xrr50 rr50 rr51 vss rppd w=2u l=2u
xrr51 rr51 rr52 vss rppd w=2u l=2u
xrr52 rr52 rr53 vss rppd w=2u l=2u
xrr53 rr53 rr54 vss rppd w=2u l=2u
xrr54 rr54 rr55 vss rppd w=2u l=2u
xrr55 rr55 rr56 vss rppd w=2u l=2u
xrr56 rr56 rr57 vss rppd w=2u l=2u
xrr57 rr57 rr58 vss rppd w=2u l=2u
xrr58 rr58 rr59 vss rppd w=2u l=2u
xrr59 rr59 rr60 vss rppd w=2u l=2u
xrr60 rr60 rr61 vss rppd w=2u l=2u
xrr61 rr61 rr62 vss rppd w=2u l=2u
xrr62 rr62 rr63 vss rppd w=2u l=2u
xrr63 rr63 rr64 vss rppd w=2u l=2u
xrr64 rr64 rr65 vss rppd w=2u l=2u
xrr65 rr65 rr66 vss rppd w=2u l=2u
xrr66 rr66 rr67 vss rppd w=2u l=2u
xrr67 rr67 rr68 vss rppd w=2u l=2u
xrr68 rr68 rr69 vss rppd w=2u l=2u
xrr69 rr69 rr70 vss rppd w=2u l=2u
xrr70 rr70 rr71 vss rppd w=2u l=2u
xrr71 rr71 rr72 vss rppd w=2u l=2u
xrr72 rr72 rr73 vss rppd w=2u l=2u
xrr73 rr73 rr74 vss rppd w=2u l=2u
xrr74 rr74 rr75 vss rppd w=2u l=2u
xrr75 rr75 rr76 vss rppd w=2u l=2u
xrr76 rr76 rr77 vss rppd w=2u l=2u
xrr77 rr77 rr78 vss rppd w=2u l=2u
xrr78 rr78 rr79 vss rppd w=2u l=2u
xrr79 rr79 rr80 vss rppd w=2u l=2u
xrr80 rr80 rr81 vss rppd w=2u l=2u
xrr81 rr81 rr82 vss rppd w=2u l=2u
xrr82 rr82 rr83 vss rppd w=2u l=2u
xrr83 rr83 vss vss rppd w=2u l=2u m=5                  ; the 0.2 unit, 83.2 = 32 x 650 / 250

* STRING SOURCE
xms tap32 vgp vdd vdd sg13_lv_pmos w=30u l=2u ng=6     ; copy of xmr
xcg vgp vdd cap_cmim w=50u l=50u                       ; 3.7 pF, dominant pole of the full-scale loop

* FULL-SCALE AMPLIFIER
xa1m1 a1d fsgate a1t vss sg13_lv_nmos w=8u l=4u ng=2   ; weak inversion at 1.8 uA, 1 mV offset sigma
xa1m2 vgp vcmref a1t vss sg13_lv_nmos w=8u l=4u ng=2
xa1p1 a1d a1d vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xa1p2 vgp a1d vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xa1t a1t vbt vss vss sg13_lv_nmos w=2u l=4u ng=1       ; 3.6 uA at tt

* COMMON-MODE SENSE
* The resistors are kept short because the kit lumps half of a resistor's body capacitance at
* each end, which is all the flash input sees of them (3 fF). Their 195 k (122 k at the hot
* corners) take 0.3 % of the driver's differential output at most. The MIM leaves only the slow
* common mode at cm.
xrsp sensep cm vss rhigh w=0.5u l=60u
xrsn sensen cm vss rhigh w=0.5u l=60u
xcf cm vss cap_cmim w=18u l=18u                        ; 0.5 pF, 47 ns with the sense resistors

* MIDPOINT AMPLIFIER
* A Miller two-stage. xmq feeds tap0 against the fixed sink, so the string's own current never
* changes and the loop moves the whole string. The ladder's 33 pF is the second stage's load.
xa2m1 a2d midgate a2t vss sg13_lv_nmos w=8u l=4u ng=2  ; 1 mV offset sigma
xa2m2 vgq cm a2t vss sg13_lv_nmos w=8u l=4u ng=2
xa2p1 a2d a2d vdd vdd sg13_lv_pmos w=2u l=1u ng=1      ; near xmq's density, so vgq rests near a2d
xa2p2 vgq a2d vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xa2t a2t vbt vss vss sg13_lv_nmos w=1u l=8u ng=1       ; 1 uA, low gm for a 0.3 MHz crossover
xmq tap0 vgq vdd vdd sg13_lv_pmos w=120u l=1u ng=24    ; 36 uA, 0.5 to 0.7 mS put the output pole past 1 MHz
xcc vgq tap0 cap_cmim w=60u l=60u                      ; 5.3 pF
xmb tap0 vbt vss vss sg13_lv_nmos w=12u l=1u ng=6      ; 6 x the bias diode, above the string's 24 to 29 uA at every corner

* POWER-DOWN
xpi pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xni pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xsb vbl pdb vbt vss sg13_lv_nmos w=2u l=0.13u
xsn vbt pd vss vss sg13_lv_nmos w=1u l=0.13u
xsg vgp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsq vgq pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends pfc_ladder_open

* The cell closes both loops. The open view above leaves them to the ladder bench's probes.
.subckt pfc_ladder sensep sensen vcmref vbl pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 vdd vss
xopen sensep sensen vcmref vbl pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26
+ tap27 tap28 tap29 tap30 tap31 tap32 vdd vss fs fs tap16 pfc_ladder_open
.ends pfc_ladder
