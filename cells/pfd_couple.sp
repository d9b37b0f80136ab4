.subckt pfd_couple inp inn gp gn vgcm vss

* COUPLING CAPACITORS
* The pair's gates sit at vgcm from the replica bias, not at the 0.9 V input common mode,
* because a DC-coupled gate leaves no drain and tail headroom at every corner together.
* The top plate (first terminal) is on the gate, so that the bottom plate's parasitic to the
* substrate loads the 50 ohm source and not the gate.
xcinp gp inp cap_cmim w=62u l=62u                    ; 6.2 pF, six times the gate's 1.0 pF at code 31
xcinn gn inn cap_cmim w=62u l=62u

* GATE BIAS
* rhigh keeps 463 k (tt) short, and the high-pass corner sits near 0.1 MHz, a decade below the noise band.
xrgp vgcm gp vss rhigh w=0.5u l=143u
xrgn vgcm gn vss rhigh w=0.5u l=143u
.ends pfd_couple
