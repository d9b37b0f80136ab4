.subckt pfc_bias irefl vcmref pd vbf vbr vbt vbl vdd vss

* REFERENCE MIRROR
* Every mirror is built from one NMOS unit (2/1 um) and one PMOS unit (4/1 um), because the
* kit's threshold moves by about 25 mV between 2 um and 20 um wide devices.
xmd irefl irefl vss vss sg13_lv_nmos w=2u l=1u m=10    ; 100 uA, 10 uA a unit
xmn1 vbp irefl vss vss sg13_lv_nmos w=2u l=1u m=4      ; 40 uA
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u m=4

* LADDER LINE
xmpl vbl vbp vdd vdd sg13_lv_pmos w=4u l=1u m=1        ; 10 uA
xmdl vbl vbl vss vss sg13_lv_nmos w=2u l=1u

* FOLLOWER AND PREAMPLIFIER SINKS
* 4 uA a unit, the reference density's 40 %, so the followers' sinks stay saturated down to
* about 0.1 V at ss_cold.
xmpf vbf vbp vdd vdd sg13_lv_pmos w=4u l=1u m=2        ; 20 uA
xmdf vbf vbf vss vss sg13_lv_nmos w=2u l=1u m=5
xcf vbf vss cap_cmim w=20u l=20u                       ; 0.6 pF against the sinks' drain kick

* RESET LEVEL
* The trim currents of every comparator return through the preamplifiers' tails, not here; vbr
* only resets the plates, whose charge comes back each cycle, so a PMOS follower with a
* MIM holds it.
xmpr vbr vbp vdd vdd sg13_lv_pmos w=4u l=1u m=4        ; 40 uA
xmsf vss vbrg vbr vbr sg13_lv_pmos w=20u l=0.13u
xmpg vbrg vbp vdd vdd sg13_lv_pmos w=4u l=1u m=1       ; 10 uA
xrg vbrg vss vss rppd w=0.5u l=58u                     ; 30 k, vbr near 0.83 V
xcr vbr vss cap_cmim w=25u l=25u                       ; 0.9 pF for the plates' reset charge

* TRIM CURRENT
* The amplifier holds vcmref across rtrim, so the unit current is vcmref/rtrim/40 and the trim
* step, unit current times the preamplifier's rppd degeneration, does not follow the sheet
* resistance.
xmta tail irefl vss vss sg13_lv_nmos w=2u l=1u m=1     ; 10 uA tail
xma1 ad x tail vss sg13_lv_nmos w=4u l=0.5u
xma2 vbt vcmref tail vss sg13_lv_nmos w=4u l=0.5u
xma3 ad ad vdd vdd sg13_lv_pmos w=4u l=1u
xma4 vbt ad vdd vdd sg13_lv_pmos w=4u l=1u
xmx x vbt vdd vdd sg13_lv_pmos w=0.5u l=2u m=40        ; 40 trim units
xrt x vss vss rppd w=0.5u l=115u                       ; 60 k, 0.27 uA a unit, steps LSB/9 to LSB/6
xct vbt vdd cap_cmim w=20u l=20u                       ; dominant pole of the loop

* POWER-DOWN
xpd irefl pd vss vss sg13_lv_nmos w=2u l=0.13u
.ends pfc_bias
