.include flash.inc

* DRIVER'S REFERENCE AND GAIN CODE
iiref supply iref dc 100u
vcode codeset 0 {code}
bg4 g4_src 0 v = v(supply) * floor(v(codeset)/16)
bg3 g3_src 0 v = v(supply) * (floor(v(codeset)/8) - 2*floor(v(codeset)/16))
bg2 g2_src 0 v = v(supply) * (floor(v(codeset)/4) - 2*floor(v(codeset)/8))
bg1 g1_src 0 v = v(supply) * (floor(v(codeset)/2) - 2*floor(v(codeset)/4))
bg0 g0_src 0 v = v(supply) * (v(codeset) - 2*floor(v(codeset)/2))
rg4 g4_src g4 1k
rg3 g3_src g3 1k
rg2 g2_src g2 1k
rg1 g1_src g1 1k
rg0 g0_src g0 1k

* SOURCE IMPEDANCE
* The held levels come from the track-and-hold through 50 ohm.
rsrcp sigp inp 50
rsrcn sign inn 50
