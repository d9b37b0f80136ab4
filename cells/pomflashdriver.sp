* pfd_open is the driver with its common-mode loop open between the sense resistors (cmsense)
* and the error amplifier's gate (cms), for the loop-gain probe.
.subckt pfd_open inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd vss cmsense cms
xcouple inp inn gp gn vgcm vss pfd_couple
xcore gp gn outp outn cms vcmref vbn g4 g3 g2 g1 g0 vr pdb vdd vss pfd_core
xsense outp outn cmsense vss pfd_cmsense
xbias iref vbn vgcm vr pd pdb vdd vss pfd_bias

* WIRE LOADS
* Estimates of the wires between the cells, whose top level is not drawn. The wiring inside each
* cell comes with its extracted netlist.
xwoutp outp vss cparasitic c=15f                     ; core to the output pins
xwoutn outn vss cparasitic c=15f
xwinp inp vss cparasitic c=10f
xwinn inn vss cparasitic c=10f
xwgp gp vss cparasitic c=5f                          ; coupling network to the core
xwgn gn vss cparasitic c=5f
xwcms cms vss cparasitic c=5f
xwvbn vbn vss cparasitic c=20f                        ; bias cell to the core's tail gate line
xwvgcm vgcm vss cparasitic c=10f
xwvr vr vss cparasitic c=10f                          ; bias cell to the core
xwpdb pdb vss cparasitic c=10f
.ends pfd_open

.subckt pomflashdriver inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd vss
xdrv inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd vss cms cms pfd_open
.ends pomflashdriver
