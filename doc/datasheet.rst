pomflashdriver datasheet
========================

pomflashdriver is the fully differential programmable-gain driver between the track-and-hold and
the 5-bit flash of one channel of a time-interleaved wireline ADC on IHP SG13G2. It is an
open-loop, source-degenerated sg13_lv NMOS pair with split tails and rppd loads. A 5-bit code
sets the gain through two arrays. It switches an rppd degeneration array between the pair's
sources, and a MIM attenuator from each gate to vdd that hangs more capacitance on the gates the
lower the code, so the gain rises with the code from -0.9 to -2.1 dB at code 0 to 6.4 to 7.9 dB
at code 31 over the corners, in steps of 0.21 to 0.39 dB. A common-mode loop holds the outputs on
the 0.65 V reference at every code, swing and temperature. The inputs are AC-coupled and the gates are biased from a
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
       gp ─┤├─ PMOS to vdd while the bit is low, 2^k units of 123 fF for bit k, the same on gn
       outp ─19k─┬─19k─ outn   cms ─► error amplifier ◄─ vcmref ─► vcmfb (4.7 pF to vdd)

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - View
   * - pfd_core
     - pair, tails, degeneration array, input attenuator, loads, injection PMOS, error amplifier, Cc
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

Every row of the specification is met at every corner and temperature on the extracted core.
The thinnest margins are the bandwidth, 1.61 GHz at ff_cold and -20 C, and the function row,
6.29 dB at ff_hot. The offset stretch goal is missed (5.84 mV sigma at code 0, input-referred).

The short benches were also run once at 13 crossings of supply, temperature and the kit's MOS,
resistor and capacitor corners that the locked corners leave out (``make crossed``, outside CI,
doc/crossed_corners.rst). Every row of the specification holds there. gain_code0 is -0.69 dB
worst, at ss with 1.26 V and -20 C. The function row keeps 6.12 dB and code 31 6.25 dB at ff with
1.14 V and 105 C, and HD3 reads -48.3 dBc at code 31 and -45.9 dBc at code 0 at the same crossing
with wcs passives, where the pair has the least drain headroom.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - high-pass corner of the input coupling, code 31
     - 34 to 230 kHz over corners and temperatures, the highest at ff_hot and 105 C, likely because the off attenuator switches leak there (not isolated in a run)
     - ac bench (highpass_khz), last whole sign-off run, extracted core
   * - input common mode to output common mode at 245 MHz, worst of codes 0 and 31
     - -1.4 to +1.8 dB
     - cmt bench, signoff sim at each corner, extracted core
   * - supply to output common mode at 245 MHz, worst of codes 0 and 31
     - -1.1 to -0.9 dB
     - cmt bench, as above
   * - input capacitance at inp, 245 MHz, code 0
     - 2.26 to 2.70 pF
     - cmt bench, as above (the coupling MIM's bottom plate is not in the schematic of pfd_couple)
   * - input capacitance at inp, 245 MHz, code 31
     - 0.83 to 0.89 pF
     - cmt bench, as above
   * - area of the drawn core
     - 52,179 um2 (pfd_core.area_um2), 321 by 162 um
     - signoff run of signoff/pfd_core.toml
   * - supply power at tt, full-scale tone at code 31
     - 7.35 mW
     - hd3 bench, last whole sign-off run
   * - gain of every code at tt
     - doc/model_sweep.rst, second table
     - ac runs of the extracted core at tt (make model-sweep)

The input capacitance grows as the code falls, because the attenuator hangs up to 31 units of
123 fF on each gate behind the 6.2 pF coupling capacitor. The track-and-hold must drive 2.7 pF at
code 0, and with the 50 ohm source the response at code 0 is 2.5 dB down at 1.5 GHz at ss_cold
and -20 C on the schematic (doc/switch_sweep.rst), while code 31 holds 1.61 GHz or more on the
extracted core. The bandwidth row of the specification is stated at code 31.

The track-and-hold must keep its common-mode ripple near 245 MHz below what the flash tolerates,
because the split tails give no common-mode rejection of their own and that ripple reaches the
output common mode at about 0 dB.

Curves
------

All curves come from ngspice runs of the whole driver with the extracted core (``make plots``),
and the HD3 curve from the Verilog-A model fitted at tt (``make model-sweep``).

.. image:: plots/gain_code.png

.. image:: plots/response.png

No code rises more than 0.54 dB above its 10 MHz gain up to 2 GHz, and none moves more than
0.25 dB at 245 MHz (ss_cold and 105 C, ac bench in the last whole sign-off run). The small rise
at the low codes comes from the attenuator switches' RC, which lets the attenuation fade at high
frequency when the switches are weakest.

.. image:: plots/hd3_swing.png

The model carries one cubic, fitted at code 31, so its curves at codes 0 and 16 are the model's
own and not a prediction of the transistors.

.. image:: plots/common_mode.png

.. image:: plots/cmloop.png

.. image:: pfd_core_layout.png

The layout of pfd_core (layout/pfd_core.py). From the bottom: the degeneration row with a dummy at
each end, four interdigitated tail rows, and the common-centroid pair row with the two mirrored
attenuator arrays beside it. Above the pair are the loads and the injection row, and above those
the compensation capacitor with the error amplifier beside it.
