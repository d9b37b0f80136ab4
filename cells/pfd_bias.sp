.subckt pfd_bias iref vbn vgcm vr pd pdb vdd vss

* REFERENCE MIRROR
* iref is the diode's gate, and the tails copy it at equal density through the switch to their
* gate line (vbn).
xmb iref iref vss vss sg13_lv_nmos w=50u l=1u ng=10     ; 100 uA
xmn1 vbp vbn vss vss sg13_lv_nmos w=50u l=1u ng=10
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmp2 vgcm vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8

* REPLICA GATE BIAS
* A pair device at the pair's density stands on a resistor, so the pair's sources sit
* at 100 uA x rrep whatever the corner, and the tails keep their headroom.
xmrp vgcm vgcm sr vss sg13_lv_nmos w=10u l=0.13u ng=2    ; pair width / 30
xrrep sr sw vss rppd w=1u l=8.3u                         ; 2.2 k with the switch, pair sources near 0.25 V
xsr sw pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=4       ; 27 ohm, opens the replica in power-down

* KEEPER
* A tenth of the replica and of its feed, on in both modes, so vgcm holds its level when
* the main replica opens. Its feed copies the main mirror device for device, so that both
* carry the same mirror error (100 to 121 uA per 100 uA over the corners). The resistor is
* shorter than ten times rrep because the 1 um finger sits higher than the replica's 5 um
* fingers at the same density.
xmn1k vbpk iref vss vss sg13_lv_nmos w=5u l=1u ng=1
xmp1k vbpk vbpk vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xmp2k vgcm vbpk vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xmk vgcm vgcm sk vss sg13_lv_nmos w=1u l=0.13u ng=1
xrk sk vss vss rppd w=0.5u l=38u

* ATTENUATOR RETURN SINK
xmvr vr iref vss vss sg13_lv_nmos w=5u l=1u ng=1         ; the diode's density, 13 uA at tt

* POWER-DOWN
xmpi pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmni pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsb iref pdb vbn vss sg13_lv_nmos w=10u l=0.26u ng=2     ; tail gate line, 0.2 k at ss_cold
xsn vbn pd vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xsp vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      ; main feed off, or its leakage mirrored into vgcm lifts the keeper
.ends pfd_bias
