pomflashdriver datasheet
========================

pomflashdriver is the fully differential programmable-gain driver between the track-and-hold and
the 5-bit flash of one channel of a time-interleaved wireline ADC on IHP SG13G2. It is an
open-loop, source-degenerated sg13_lv NMOS pair with split tails and rppd loads. A 5-bit code
switches an rppd degeneration array between the pair's sources, so the gain rises with the code,
from -0.2 to +1.0 dB at code 0 to 6.4 to 7.6 dB at code 31 over the corners. A common-mode loop holds the outputs on the 0.65 V reference at
every code, swing and temperature. The inputs are AC-coupled and the gates are biased from a
replica of the pair. The core is drawn and every figure of the transistors below comes from its
extracted netlist.

Block diagram
-------------

::

                vdd ──┬──────────────┬──────────────┬─────────┐
                      RL             RL          Mi1 ─┴─ Mi2        (gates: vcmfb)
            outn ─────┤              ├───── outp
                      M1 ◄─ gp       M2 ◄─ gn
                      s1 ─[degeneration units g4..g0, MIM across each half]─ s2
                      Mt1            Mt2 ◄── tail line from iref
                      vss            vss

       inp ─┤├─ gp ─390k─┬─390k─ gn ─┤├─ inn     vgcm from the replica bias (pfd_bias)
       outp ─19k─┬─19k─ outn   cms ─► error amplifier ◄─ vcmref ─► vcmfb (4.7 pF to vdd)

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - View
   * - pfd_core
     - pair, tails, degeneration array, loads, injection PMOS, error amplifier, Cc
     - drawn, extracted
   * - pfd_couple
     - 6.2 pF coupling MIMs and 390 k rhigh gate resistors
     - schematic
   * - pfd_cmsense
     - two 19.4 k rppd sense resistors
     - schematic
   * - pfd_bias
     - reference mirror and replica gate bias
     - schematic

Ports
-----

SPICE order: ``inp inn outp outn vcmref iref g4 g3 g2 g1 g0 vdd vss``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Meaning
   * - inp, inn
     - input
     - 0.9 V common mode
     - from the track-and-hold, AC-coupled inside
   * - outp, outn
     - output
     - vcmref common mode
     - to the flash; v(outp) - v(outn) = +A(code) (v(inp) - v(inn))
   * - vcmref
     - input
     - 0.65 V
     - common-mode reference
   * - iref
     - input
     - 100 uA into the pin
     - reference current, sourced from vdd
   * - g4 .. g0
     - input
     - 0 or vdd, static
     - gain code, g4 is the MSB
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
     - sg13_lv devices only

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply
     - 1.14 to 1.26 V
   * - junction temperature
     - -20 to 105 C
   * - input common mode
     - 0.9 V, from a 50 ohm source
   * - load on each output
     - 25 fF, 30 ohm, 25 fF of wiring, then 200 fF of flash input
   * - process corners
     - tt, ss_cold, ss_hot, ff_cold and ff_hot as locked in signoff/pomflashdriver.limits.toml, with rppd and MIM corners crossed against the MOS corner; 13 further crossings in doc/crossed_corners.rst

Specification rows
------------------

Every row of the specification at every corner is in doc/results.rst, generated from the last
whole sign-off run (``make signoff``, then ``make results``). The rows of the models configuration
simulate the extracted core with the three schematic leaves around it, which signoff labels "on
the schematic" because the leaves have no layout. core_bandwidth is the analog configuration's row
on the extracted core alone, and model_hd3 compares the Verilog-A model with the extracted core.

.. include:: results.rst

gain_code0 misses by 1.04 dB at ss_cold and -20 C. It is held out of reach by analysis and three
recorded attempts in doc/failures.rst, and a fourth, a switched output conductance trim, reached
only +0.56 dB on the schematic at the step limit. The gain moves about 0.9 dB over temperature at
every code, and a linear conductance law with steps under 0.5 dB spans only about 6.5 dB, so
holding code 31 above 6 dB at ff_hot and 105 C leaves code 0 above 0 dB at the cold corners.

The short benches were also run once at 13 crossings of supply, temperature and the kit's MOS,
resistor and capacitor corners that the locked corners leave out (``make crossed``, outside CI,
doc/crossed_corners.rst). Every row holds there except gain_code0, which misses at -20 C at all
13, worst +1.28 dB at ss with 1.26 V and wcs passives, because the higher supply lifts both ends
of the code range by 0.24 dB. The function row keeps 6.07 dB at ff with 1.14 V and 105 C.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - high-pass corner of the input coupling, code 31
     - 35 to 94 kHz over corners and temperatures
     - ac bench (highpass_khz), last whole sign-off run, extracted core
   * - input common mode to output common mode at 245 MHz, worst of codes 0 and 31
     - -1.2 to +1.9 dB
     - cmt bench, signoff sim at each corner, extracted core
   * - supply to output common mode at 245 MHz, worst of codes 0 and 31
     - -0.8 to -0.6 dB
     - cmt bench, as above
   * - input capacitance at inp, 245 MHz
     - 606 to 655 fF
     - cmt bench, as above (the coupling MIM's bottom plate is not in the schematic of pfd_couple)
   * - area of the drawn core
     - 37,467 um2 (pfd_core.area_um2)
     - signoff run of signoff/pfd_core.toml
   * - supply power at tt, full-scale tone at code 31
     - 7.35 mW
     - hd3 bench, last whole sign-off run
   * - gain of every code at tt
     - doc/model_sweep.rst, second table
     - ac runs of the extracted core at tt (make model-sweep)

The track-and-hold must keep its common-mode ripple near 245 MHz below what the flash tolerates,
because the split tails give no common-mode rejection of their own and that ripple reaches the
output common mode at about 0 dB.

Curves
------

All curves come from ngspice runs of the whole driver with the extracted core (``make plots``),
and the HD3 curve from the Verilog-A model fitted at tt (``make model-sweep``).

.. image:: plots/gain_code.png

.. image:: plots/response.png

The low codes peak by up to 3.3 dB near 1 GHz, because the tails' drain capacitance and the
source wiring sit on the pair's sources. Our own criterion of 1 dB is not met (signoff/pending).

.. image:: plots/hd3_swing.png

The model carries one cubic, fitted at code 31, so its curves at codes 0 and 16 are the model's
own and not a prediction of the transistors.

.. image:: plots/common_mode.png

.. image:: plots/cmloop.png

.. image:: pfd_core_layout.png

The layout of pfd_core (layout/pfd_core.py). From the bottom: the degeneration row with a dummy at
each end, four interdigitated tail rows, the common-centroid pair row, the loads, the injection
row, and the error amplifier beside the compensation capacitor.
