.subckt pfd_core inp inn outp outn cms vcmref vcmfb_amp vcmfb vbn vgcm g4 g3 g2 g1 g0 vdd vss

* INPUT COUPLING
* The pair's gates sit at vgcm from the replica bias, not at the 0.9 V input common mode,
* because a DC-coupled gate leaves no drain and tail headroom at every corner together.
xcinp inp gp cap_cmim w=51u l=51u                    ; 3.9 pF, ten times the gate
xcinn inn gn cap_cmim w=51u l=51u
xrgp vgcm gp vss rppd w=0.5u l=192u                  ; 100 k
xrgn vgcm gn vss rppd w=0.5u l=192u

* INPUT PAIR
xm1 outn gp s1 vss sg13_lv_nmos w=300u l=0.13u ng=60  ; 5 um fingers
xm2 outp gn s2 vss sg13_lv_nmos w=300u l=0.13u ng=60

* SPLIT TAILS
xmt1 s1 vbn vss vss sg13_lv_nmos w=1500u l=1u ng=300 ; 30 x the bias diode, near weak inversion for the code-0 trough
xmt2 s2 vbn vss vss sg13_lv_nmos w=1500u l=1u ng=300

* DEGENERATION ARRAY
* Every unit is two rppd halves with a switch between them, at the differential null.
* The fixed units keep their switch on, so G0/Gu follows geometry alone.
xr0a s1 d0a vss rppd w=10u l=9u                     ; 10 fixed units
xs0 d0a vdd d0b vss sg13_lv_nmos w=40u l=0.13u ng=10
xr0b d0b s2 vss rppd w=10u l=9u

xr1a s1 d1a vss rppd w=1u l=9u                      ; g0, 1 unit
xs1 d1a g0 d1b vss sg13_lv_nmos w=4u l=0.13u ng=1
xr1b d1b s2 vss rppd w=1u l=9u

xr2a s1 d2a vss rppd w=2u l=9u                      ; g1, 2 units
xs2 d2a g1 d2b vss sg13_lv_nmos w=8u l=0.13u ng=2
xr2b d2b s2 vss rppd w=2u l=9u

xr3a s1 d3a vss rppd w=4u l=9u                      ; g2, 4 units
xs3 d3a g2 d3b vss sg13_lv_nmos w=16u l=0.13u ng=4
xr3b d3b s2 vss rppd w=4u l=9u

xr4a s1 d4a vss rppd w=8u l=9u                      ; g3, 8 units
xs4 d4a g3 d4b vss sg13_lv_nmos w=32u l=0.13u ng=8
xr4b d4b s2 vss rppd w=8u l=9u

xr5a s1 d5a vss rppd w=16u l=9u                     ; g4, 16 units
xs5 d5a g4 d5b vss sg13_lv_nmos w=64u l=0.13u ng=16
xr5b d5b s2 vss rppd w=16u l=9u

* SOURCE PEAKING
* The zero of this cap with the code-31 degeneration sits near the output pole.
xcs s1 s2 cap_cmim w=16u l=16u                       ; 0.39 pF

* LOADS
xrl1 vdd outn vss rppd w=4u l=4.05u                  ; 280 ohm, 0.6 mA/um at ff_hot
xrl2 vdd outp vss rppd w=4u l=4.05u

* COMMON-MODE INJECTION
xmi1 outn vcmfb vdd vdd sg13_lv_pmos w=160u l=0.4u ng=32 ; V* near 0.26 V at 1.1 mA, ss_cold
xmi2 outp vcmfb vdd vdd sg13_lv_pmos w=160u l=0.4u ng=32

* ERROR AMPLIFIER
* cms drives the mirror's diode side, so vcmfb rises with the output common mode.
xme1 na cms ea vss sg13_lv_nmos w=16u l=0.5u ng=4     ; Vgs near 0.45 V at ss_cold, small load on cms
xme2 vcmfb_amp vcmref ea vss sg13_lv_nmos w=16u l=0.5u ng=4
xmea ea vbn vss vss sg13_lv_nmos w=50u l=1u ng=10    ; 100 uA, same density as the bias diode
xmp1 na na vdd vdd sg13_lv_pmos w=24u l=1u ng=4     ; diode near the injection gate level, for a small systematic offset
xmp2 vcmfb_amp na vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* COMPENSATION
xcc vdd vcmfb cap_cmim w=40u l=40u                   ; 2.4 pF, held to vdd so injection starts off
.ends pfd_core
