.subckt pfc_clock clk pd s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20
+ s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 capture vdd vss

* GATE
xpi pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xni pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xgp1 clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u            ; clkb stays high while pd is high, so every strobe rests low
xgp2 clkb pdb vdd vdd sg13_lv_pmos w=3u l=0.13u
xgn1 clkb clk gate vss sg13_lv_nmos w=3u l=0.13u
xgn2 gate pdb vss vss sg13_lv_nmos w=3u l=0.13u

* ROOT
xrp root clkb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4      ; about 110 fF of tree and branch inputs
xrn root clkb vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* TREE WIRES
* The root sits at the middle of the comparator row (32 slots of 12 um) and reaches a branch
* driver at the middle of each quarter through equal runs of 96 um and 48 um, at 0.2 fF/um.
xwin clk vss cparasitic c=10f                              ; pin to the gate, 50 um
xwhalf root vss cparasitic c=38f                           ; two 96 um runs
xwquarter root vss cparasitic c=38f                        ; four 48 um runs

* BRANCH DRIVERS
xbap branch_a root vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; a 96 um bus and eight leaf inputs, about 45 fF
xban branch_a root vss vss sg13_lv_nmos w=3u l=0.13u
xwba branch_a vss cparasitic c=19f                         ; bus along eight slots
xbbp branch_b root vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xbbn branch_b root vss vss sg13_lv_nmos w=3u l=0.13u
xwbb branch_b vss cparasitic c=19f
xbcp branch_c root vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xbcn branch_c root vss vss sg13_lv_nmos w=3u l=0.13u
xwbc branch_c vss cparasitic c=19f
xbdp branch_d root vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xbdn branch_d root vss vss sg13_lv_nmos w=3u l=0.13u
xwbd branch_d vss cparasitic c=19f

* LEAVES
* One inverter in each slot, beside its comparator. The last slot of branch d drives the end
* dummy comparator, so that branch d carries the same load as the others.
xl1p s1 branch_a vdd vdd sg13_lv_pmos w=2u l=0.13u         ; a comparator's clock input (about 20 fF) and 10 um of wire
xl1n s1 branch_a vss vss sg13_lv_nmos w=1u l=0.13u
xl2p s2 branch_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xl2n s2 branch_a vss vss sg13_lv_nmos w=1u l=0.13u
xl3p s3 branch_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xl3n s3 branch_a vss vss sg13_lv_nmos w=1u l=0.13u
xl4p s4 branch_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xl4n s4 branch_a vss vss sg13_lv_nmos w=1u l=0.13u
xl5p s5 branch_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xl5n s5 branch_a vss vss sg13_lv_nmos w=1u l=0.13u
xl6p s6 branch_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xl6n s6 branch_a vss vss sg13_lv_nmos w=1u l=0.13u
xl7p s7 branch_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xl7n s7 branch_a vss vss sg13_lv_nmos w=1u l=0.13u
xl8p s8 branch_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xl8n s8 branch_a vss vss sg13_lv_nmos w=1u l=0.13u
xl9p s9 branch_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xl9n s9 branch_b vss vss sg13_lv_nmos w=1u l=0.13u
xl10p s10 branch_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xl10n s10 branch_b vss vss sg13_lv_nmos w=1u l=0.13u
xl11p s11 branch_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xl11n s11 branch_b vss vss sg13_lv_nmos w=1u l=0.13u
xl12p s12 branch_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xl12n s12 branch_b vss vss sg13_lv_nmos w=1u l=0.13u
xl13p s13 branch_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xl13n s13 branch_b vss vss sg13_lv_nmos w=1u l=0.13u
xl14p s14 branch_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xl14n s14 branch_b vss vss sg13_lv_nmos w=1u l=0.13u
xl15p s15 branch_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xl15n s15 branch_b vss vss sg13_lv_nmos w=1u l=0.13u
xl16p s16 branch_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xl16n s16 branch_b vss vss sg13_lv_nmos w=1u l=0.13u
xl17p s17 branch_c vdd vdd sg13_lv_pmos w=2u l=0.13u
xl17n s17 branch_c vss vss sg13_lv_nmos w=1u l=0.13u
xl18p s18 branch_c vdd vdd sg13_lv_pmos w=2u l=0.13u
xl18n s18 branch_c vss vss sg13_lv_nmos w=1u l=0.13u
xl19p s19 branch_c vdd vdd sg13_lv_pmos w=2u l=0.13u
xl19n s19 branch_c vss vss sg13_lv_nmos w=1u l=0.13u
xl20p s20 branch_c vdd vdd sg13_lv_pmos w=2u l=0.13u
xl20n s20 branch_c vss vss sg13_lv_nmos w=1u l=0.13u
xl21p s21 branch_c vdd vdd sg13_lv_pmos w=2u l=0.13u
xl21n s21 branch_c vss vss sg13_lv_nmos w=1u l=0.13u
xl22p s22 branch_c vdd vdd sg13_lv_pmos w=2u l=0.13u
xl22n s22 branch_c vss vss sg13_lv_nmos w=1u l=0.13u
xl23p s23 branch_c vdd vdd sg13_lv_pmos w=2u l=0.13u
xl23n s23 branch_c vss vss sg13_lv_nmos w=1u l=0.13u
xl24p s24 branch_c vdd vdd sg13_lv_pmos w=2u l=0.13u
xl24n s24 branch_c vss vss sg13_lv_nmos w=1u l=0.13u
xl25p s25 branch_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xl25n s25 branch_d vss vss sg13_lv_nmos w=1u l=0.13u
xl26p s26 branch_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xl26n s26 branch_d vss vss sg13_lv_nmos w=1u l=0.13u
xl27p s27 branch_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xl27n s27 branch_d vss vss sg13_lv_nmos w=1u l=0.13u
xl28p s28 branch_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xl28n s28 branch_d vss vss sg13_lv_nmos w=1u l=0.13u
xl29p s29 branch_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xl29n s29 branch_d vss vss sg13_lv_nmos w=1u l=0.13u
xl30p s30 branch_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xl30n s30 branch_d vss vss sg13_lv_nmos w=1u l=0.13u
xl31p s31 branch_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xl31n s31 branch_d vss vss sg13_lv_nmos w=1u l=0.13u
xl32p spare branch_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xl32n spare branch_d vss vss sg13_lv_nmos w=1u l=0.13u
xwspare spare vss cparasitic c=22f                         ; the dummy's clock input and its wire

* CAPTURE
* Two stages from the root keep capture in phase with clk. Its run to the encoder and the
* encoder's clock pin are outside the cell.
xc1p capture_b root vdd vdd sg13_lv_pmos w=1u l=0.13u
xc1n capture_b root vss vss sg13_lv_nmos w=0.5u l=0.13u
xc2p capture capture_b vdd vdd sg13_lv_pmos w=3u l=0.13u   ; about 50 fF of wire and clock pin
xc2n capture capture_b vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends pfc_clock
