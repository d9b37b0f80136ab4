* SUPPLY AND REFERENCES
* The flat PWL lets the startup bench ramp the supply and the reference current.
vsup vdd 0 dc {vdd} pwl(0 {vdd})
iiref vdd iref dc 100u pwl(0 100u)
vvcmref vcmref_src 0 0.65
rvcmref vcmref_src vcmref 1k

* GAIN CODE
* vcode holds the code as a number, so that a bench sets all five pins with one alter.
vcode codeset 0 {code}
bg4 g4_src 0 v = v(vdd) * floor(v(codeset)/16)
bg3 g3_src 0 v = v(vdd) * (floor(v(codeset)/8) - 2*floor(v(codeset)/16))
bg2 g2_src 0 v = v(vdd) * (floor(v(codeset)/4) - 2*floor(v(codeset)/8))
bg1 g1_src 0 v = v(vdd) * (floor(v(codeset)/2) - 2*floor(v(codeset)/4))
bg0 g0_src 0 v = v(vdd) * (v(codeset) - 2*floor(v(codeset)/2))
rg4 g4_src g4 1k
rg3 g3_src g3 1k
rg2 g2_src g2 1k
rg1 g1_src g1 1k
rg0 g0_src g0 1k

* POWER-DOWN
* Held low unless a bench moves vpdset, which scales the supply like the code bits.
vpdset pdset 0 dc 0 pwl(0 0)
bpd pd_src 0 v = v(vdd) * v(pdset)
rpd pd_src pd 1k

* SOURCE IMPEDANCE
rsrcp sigp inp 50
rsrcn sign inn 50

* WIRING AND FLASH LOAD
cwirep1 outp 0 25f
rwirep outp flashp 30
cwirep2 flashp 0 25f
cflashp flashp 0 200f
cwiren1 outn 0 25f
rwiren outn flashn 30
cwiren2 flashn 0 25f
cflashn flashn 0 200f
