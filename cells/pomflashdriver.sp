* pfd_open is the driver with its common-mode loop open at vcmfb, for the loop-gain probe.
.subckt pfd_open inp inn outp outn vcmref iref g4 g3 g2 g1 g0 vdd vss vcmfb_amp vcmfb
xcore inp inn outp outn cms vcmref vcmfb_amp vcmfb iref vgcm g4 g3 g2 g1 g0 vdd vss pfd_core
xsense outp outn cms vss pfd_cmsense
xbias iref vgcm vdd vss pfd_bias

* WIRE LOADS
xwoutp outp vss cparasitic c=15f                     ; core to the output pins
xwoutn outn vss cparasitic c=15f
xwinp inp vss cparasitic c=10f
xwinn inn vss cparasitic c=10f
xwcms cms vss cparasitic c=5f
xwvcmfb vcmfb vss cparasitic c=5f
xwiref iref vss cparasitic c=20f                      ; tail gate line across the core
xwvgcm vgcm vss cparasitic c=10f
.ends pfd_open

.subckt pomflashdriver inp inn outp outn vcmref iref g4 g3 g2 g1 g0 vdd vss
xdrv inp inn outp outn vcmref iref g4 g3 g2 g1 g0 vdd vss vcmfb vcmfb pfd_open
.ends pomflashdriver
