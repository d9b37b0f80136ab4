.subckt pfd_core gp gn outp outn cms vcmref vbn g4 g3 g2 g1 g0 vr pdb vdd vss

* INPUT PAIR
xm1 outn gp s1 vss sg13_lv_nmos w=300u l=0.13u ng=60  ; 5 um fingers
xm2 outp gn s2 vss sg13_lv_nmos w=300u l=0.13u ng=60

* SPLIT TAILS
xmt1 s1 vbn vss vss sg13_lv_nmos w=1500u l=1u ng=300 ; 30 x the bias diode, near weak inversion for the code-0 trough
xmt2 s2 vbn vss vss sg13_lv_nmos w=1500u l=1u ng=300

* DEGENERATION ARRAY
* Every unit is two rppd halves with a switch between them, at the differential null,
* and a MIM across each half. The fixed units keep their switch on, so G0/Gu follows
* geometry alone. The array spans about 5 dB and the input attenuator the rest of the range.
* The switched units carry larger MIMs than the fixed ones, so the source zero falls as the
* code rises. The mid codes need that lead against the input pole of their attenuator load,
* and code 0, whose tails already lower its zero, would overshoot with it (doc/failures.rst).
xr0a s1 d0a vss rppd w=1u l=9u m=16                     ; fixed units, Rs0 near 120 ohm with the tails
xs0 d0a vdd d0b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=16
xr0b d0b s2 vss rppd w=1u l=9u m=16
xc0a d0a s1 cap_cmim w=2.7u l=2.4u m=16                 ; 10 fF
xc0b d0b s2 cap_cmim w=2.7u l=2.4u m=16

xr1a s1 d1a vss rppd w=1u l=9u m=1                      ; g0
xs1 d1a g0 d1b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xr1b d1b s2 vss rppd w=1u l=9u m=1
xc1a d1a s1 cap_cmim w=4u l=13.8u m=1                   ; 83 fF
xc1b d1b s2 cap_cmim w=4u l=13.8u m=1

xr2a s1 d2a vss rppd w=1u l=9u m=2                      ; g1
xs2 d2a g1 d2b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=2
xr2b d2b s2 vss rppd w=1u l=9u m=2
xc2a d2a s1 cap_cmim w=4u l=13.8u m=2
xc2b d2b s2 cap_cmim w=4u l=13.8u m=2

xr3a s1 d3a vss rppd w=1u l=9u m=4                      ; g2
xs3 d3a g2 d3b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=4
xr3b d3b s2 vss rppd w=1u l=9u m=4
xc3a d3a s1 cap_cmim w=4u l=13.8u m=4
xc3b d3b s2 cap_cmim w=4u l=13.8u m=4

xr4a s1 d4a vss rppd w=1u l=9u m=8                      ; g3
xs4 d4a g3 d4b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=8
xr4b d4b s2 vss rppd w=1u l=9u m=8
xc4a d4a s1 cap_cmim w=4u l=13.8u m=8
xc4b d4b s2 cap_cmim w=4u l=13.8u m=8

xr5a s1 d5a vss rppd w=1u l=9u m=16                     ; g4
xs5 d5a g4 d5b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=16
xr5b d5b s2 vss rppd w=1u l=9u m=16
xc5a d5a s1 cap_cmim w=4u l=13.8u m=16
xc5b d5b s2 cap_cmim w=4u l=13.8u m=16

* INPUT ATTENUATOR
* A unit MIM from each gate to vr for every code bit that is low, so the gate divider
* loses (31 - k) units and its steps grow with the code while the array's shrink. An output
* shunt switched at the 0.65 V null was tried first and cost the bandwidth row (doc/failures.rst).
* The switches' sources sit at vr, 0.17 to 0.22 V under vdd, so that a high bit holds them
* at a positive Vgs. At Vgs = 0 an off switch conducted 170 nS at ff and 105 C and its units
* loaded the gates below 1 MHz. The gp and gn arrays share vr, so the differential
* currents cancel there.
xca0p gp a0p cap_cmim w=9u l=9u m=1                     ; g0, 123 fF units
xsa0p a0p g0 vr vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 ; 2.5 um, so the units fade near 1 GHz at the slow corners
xca0n gn a0n cap_cmim w=9u l=9u m=1
xsa0n a0n g0 vr vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1

xca1p gp a1p cap_cmim w=9u l=9u m=2                     ; g1
xsa1p a1p g1 vr vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=2
xca1n gn a1n cap_cmim w=9u l=9u m=2
xsa1n a1n g1 vr vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=2

xca2p gp a2p cap_cmim w=9u l=9u m=4                     ; g2
xsa2p a2p g2 vr vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=4
xca2n gn a2n cap_cmim w=9u l=9u m=4
xsa2n a2n g2 vr vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=4

xca3p gp a3p cap_cmim w=9u l=9u m=8                     ; g3
xsa3p a3p g3 vr vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=8
xca3n gn a3n cap_cmim w=9u l=9u m=8
xsa3n a3n g3 vr vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=8

xca4p gp a4p cap_cmim w=9u l=9u m=16                    ; g4
xsa4p a4p g4 vr vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=16
xca4n gn a4n cap_cmim w=9u l=9u m=16
xsa4n a4n g4 vr vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=16

* POWER-DOWN RETURN
* A long, narrow switch from each node to vr while pd is high, so that the off units' nodes reach
* vr through a power-up held in power-down and the first lower code does not kick the gates. The
* attenuator switches themselves follow the code, because switching them all on in power-down
* changed the gate division when pd fell and left the input's value on the coupling MIMs
* (doc/failures.rst). These conduct too little at signal frequencies to change it.
xwa0p a0p pdb vr vdd sg13_lv_pmos w=0.3u l=19.2u ng=1   ; 0.9 to 1.1 MOhm, 2 us on the g4 nodes
xwa0n a0n pdb vr vdd sg13_lv_pmos w=0.3u l=19.2u ng=1
xwa1p a1p pdb vr vdd sg13_lv_pmos w=0.3u l=19.2u ng=1
xwa1n a1n pdb vr vdd sg13_lv_pmos w=0.3u l=19.2u ng=1
xwa2p a2p pdb vr vdd sg13_lv_pmos w=0.3u l=19.2u ng=1
xwa2n a2n pdb vr vdd sg13_lv_pmos w=0.3u l=19.2u ng=1
xwa3p a3p pdb vr vdd sg13_lv_pmos w=0.3u l=19.2u ng=1
xwa3n a3n pdb vr vdd sg13_lv_pmos w=0.3u l=19.2u ng=1
xwa4p a4p pdb vr vdd sg13_lv_pmos w=0.3u l=19.2u ng=1
xwa4n a4n pdb vr vdd sg13_lv_pmos w=0.3u l=19.2u ng=1

* ATTENUATOR RETURN
xrvr vdd vr vss rppd w=0.5u l=29u                    ; 15 k, 0.17 to 0.22 V at the bias cell's sink
xcvr vr vdd cap_cmim w=26u l=26u                     ; 1 pF for the common mode of both arrays

* LOADS
xrl1 vdd outn vss rppd w=4u l=4.4u                   ; 300 ohm, 0.5 mA/um at ff_hot
xrl2 vdd outp vss rppd w=4u l=4.4u

* COMMON-MODE INJECTION
xmi1 outn vcmfb vdd vdd sg13_lv_pmos w=160u l=0.4u ng=32 ; V* near 0.26 V at 1.1 mA, ss_cold
xmi2 outp vcmfb vdd vdd sg13_lv_pmos w=160u l=0.4u ng=32

* ERROR AMPLIFIER
* cms drives the mirror's diode side, so vcmfb rises with the output common mode.
xme1 na cms ea vss sg13_lv_nmos w=16u l=0.5u ng=4     ; Vgs near 0.45 V at ss_cold, small load on cms
xme2 vcmfb vcmref ea vss sg13_lv_nmos w=16u l=0.5u ng=4
xmea ea vbn vss vss sg13_lv_nmos w=50u l=1u ng=10     ; 100 uA, same density as the bias diode
xmp1 na na vdd vdd sg13_lv_pmos w=24u l=1u ng=4      ; diode near the injection gate level, for a small systematic offset
xmp2 vcmfb na vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* COMPENSATION
xcc vcmfb vdd cap_cmim w=56u l=56u                   ; 4.7 pF, held to vdd so injection starts off

* POWER-DOWN
xmpd vcmfb pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; injection off
.ends pfd_core
