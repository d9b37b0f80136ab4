.subckt pfd_bias iref vgcm vdd vss

* REFERENCE MIRROR
* The diode's gate is the tail gate line (iref), so the tails copy it at equal density.
xmb iref iref vss vss sg13_lv_nmos w=50u l=1u ng=10     ; 100 uA
xmn1 vbp iref vss vss sg13_lv_nmos w=50u l=1u ng=10
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmp2 vgcm vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8

* REPLICA GATE BIAS
* A pair device at the pair's density stands on a resistor, so the pair's sources sit
* at 100 uA x rrep whatever the corner, and the tails keep their headroom.
xmrp vgcm vgcm sr vss sg13_lv_nmos w=10u l=0.13u ng=2    ; pair width / 30
xrrep sr vss vss rppd w=1u l=8.4u                        ; 2.2 k, pair sources near 0.25 V
.ends pfd_bias
