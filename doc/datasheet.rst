pomflashdriver datasheet
========================

pomflashdriver is the fully differential programmable-gain driver between the track-and-hold and
the 5-bit flash of one channel of a time-interleaved wireline ADC on IHP SG13G2. It is an
open-loop, source-degenerated sg13_lv NMOS pair with split tails and rppd loads. A 5-bit code
sets the gain through two arrays. It switches an rppd degeneration array between the pair's
sources, and a MIM attenuator from each gate to an internal return node that hangs more capacitance
on the gates the lower the code, so the gain rises with the code from -0.9 to -2.1 dB at code 0 to 6.4 to 7.9 dB
at code 31 over the corners, in steps of 0.21 to 0.39 dB. A common-mode loop holds the outputs on
the 0.65 V reference at every code, swing and temperature. The inputs are AC-coupled and the gates are biased from a
replica of the pair. A power-down pin turns the driver off to a few tens of microamperes, and it
wakes within about 0.1 us. Every cell is drawn, and every figure of the transistors below comes
from the extracted netlists of all four.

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

       inp ─┤├─ gp ─463k─┬─463k─ gn ─┤├─ inn     vgcm from the replica bias (pfd_bias)
       gp ─┤├─ PMOS to vr while the bit is low, 2^k units of 123 fF for bit k, the same on gn
       each switch node ─ long PMOS to vr while pd is high
       outp ─19k─┬─19k─ outn   cms ─► error amplifier ◄─ vcmref ─► vcmfb (4.7 pF to vdd)

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Drawn size
   * - pfd_core
     - pair, tails, degeneration array, input attenuator with its power-down returns, loads, injection PMOS, error amplifier, Cc
     - 327 x 179 um, 58,627 um2
   * - pfd_couple
     - 6.2 pF coupling MIMs and 463 k (tt) rhigh gate resistors
     - 132 x 152 um, 20,108 um2
   * - pfd_cmsense
     - two 19.4 k rppd sense resistors
     - 5.2 x 40 um, 208 um2
   * - pfd_bias
     - reference mirror, replica gate bias, keeper, attenuator return sink and power-down switches
     - 43 x 30 um, 1,272 um2

The sizes are the bounding boxes of the drawn cells, and the areas signoff's CELL.area_um2 from
the last whole sign-off run. The top level only joins the four cells and is not drawn. The wires
between the cells are estimated as capacitors in the top level's netlist.

Ports
-----

SPICE order: ``inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd vss``.

The xschem symbol xschem/pomflashdriver.sym has its pins in this order and calls the subcircuit
pomflashdriver from cells/. xschem/pomflashdriver_tb.sch places it with the loads of the
characterisation harness.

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
   * - pd
     - input
     - 0 or vdd, static
     - power-down, active high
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
simulate the extracted netlists of the core and the three leaves. core_bandwidth is the core's
analog configuration's row on the extracted core alone, and model_hd3 compares the Verilog-A model
with the extracted driver. Each leaf has an analog configuration with one own row on that cell
alone, in the last three tables.

.. include:: results.rst

Every row of the specification is met at every corner and temperature on the extracted cells.
The thinnest margins are the function row, 6.34 dB at ff_hot, and gain_code31, 6.39 dB at ff_hot
and 105 C. The offset stretch goal is missed (5.13 mV sigma at code 0, input-referred). The
leaves' own rows hold with room: the coupling loses at most 1.55 dB at 1 GHz into the code-31
gate load (ff_cold, against 1.65 dB), cms lies within 0.0001 mV of the outputs' mean, and the
drawn bias cell's vbn and vgcm within 0.001 mV of its schematic's. Drawing the leaves cost the
code-31 bandwidth 2 % and the code-31 gain 0.017 dB, through the coupling cell's wiring on the
gates (doc/failures.rst).

The short benches were also run once at 13 crossings of supply, temperature and the kit's MOS,
resistor and capacitor corners that the locked corners leave out (``make crossed``, outside CI,
doc/crossed_corners.rst), on the extracted cells with the leaves' fingers unfolded. Every row of the specification holds there, and
so do the every-code rows below and the power-down rows. gain_code0 is -0.70 dB worst, at ss with
1.26 V and -20 C. The function row keeps 6.17 dB and code 31 6.22 dB at ff with 1.14 V and 105 C,
and HD3 reads -47.8 dBc at code 31 and -46.1 dBc at code 0 at the same crossing with wcs
passives, where the pair has the least drain headroom. The least bandwidth of any code there is
1.65 GHz, the slowest step 701 ps and the slowest wake 106 ns.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - high-pass corner of the input coupling, highest of the 32 codes
     - 34 to 90 kHz over corners and temperatures, the highest at ff_hot and 105 C (code 31), where the gate resistor is least
     - ac bench (highpass_khz), last whole sign-off run, extracted cells
   * - gate time constant at code 0, the longest of any code
     - 2.7 us (ff_hot) to 7.2 us (ss_cold)
     - startup bench (gate_tau_us), last whole sign-off run
   * - input common mode to output common mode at 245 MHz, worst of codes 0 and 31
     - -1.4 to +1.7 dB
     - cmt bench, signoff sim at each corner, extracted cells
   * - supply to output common mode at 245 MHz, worst of codes 0 and 31
     - -1.2 to -1.1 dB
     - cmt bench, as above
   * - input capacitance at inp, 245 MHz, code 0
     - 2.30 to 2.69 pF
     - cmt bench, as above, with the coupling MIM's bottom plate (35 fF) on the input as drawn
   * - input capacitance at inp, 245 MHz, code 31
     - 0.89 to 0.95 pF
     - cmt bench, as above
   * - area of the drawn cells
     - 80,215 um2 together (core 58,627, pfd_couple 20,108, pfd_cmsense 208, pfd_bias 1,272)
     - CELL.area_um2 of each configuration's signoff run
   * - supply power at tt, full-scale tone at code 31
     - 7.39 mW
     - hd3 bench, last whole sign-off run
   * - gain of every code at tt
     - doc/model_sweep.rst, second table
     - ac runs of the extracted cells at tt (make model-sweep)

The input capacitance grows as the code falls, because the attenuator hangs up to 31 units of
123 fF on each gate behind the 6.2 pF coupling capacitor, so the track-and-hold must drive up to
2.69 pF at code 0. The degeneration array gives the codes different lead to make up for it, and
every code keeps at least 1.71 GHz (below).

The track-and-hold must keep its common-mode ripple near 245 MHz below what the flash tolerates,
because the split tails give no common-mode rejection of their own and that ripple reaches the
output common mode at about 0 dB.

Curves
------

All curves come from ngspice runs of the whole driver with the extracted cells (``make plots``),
and the HD3 curve from the Verilog-A model fitted at tt (``make model-sweep``).

.. image:: plots/gain_code.png

.. image:: plots/response.png

No code rises more than 0.41 dB above its 10 MHz gain up to 2 GHz, and none moves more than
0.13 dB at 245 MHz (ss_cold and 105 C, ac bench in the last whole sign-off run). The rise at the
low codes comes from the attenuator switches' RC, which lets the attenuation fade at high
frequency when the switches are weakest.

Every code
----------

The specification states bandwidth, distortion and noise at code 31, but the flash sees every
code, so the ac bench sweeps each of the 32 codes from 10 kHz to 10 GHz and the step bench drives
codes 0, 16 and 31. The figures below are from the last whole sign-off run on the extracted cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
   * - least -3 dB bandwidth of the 32 codes
     - 1.71 GHz
     - ff_hot, -20 C, code 15
   * - largest departure of a code's 1 MHz gain from its 10 MHz gain
     - 0.035 dB
     - ff_hot, 105 C
   * - highest high-pass corner of the 32 codes
     - 90.5 kHz
     - ff_hot, 105 C, code 31
   * - settling within 7.8 mV after a full-scale step
     - 637 ps
     - ss_cold, code 31

Settling time of a full-scale output step (500 mV differential, 30 ps edges from the 50 ohm
source) within 7.8 mV of its final value, and the overshoot, the worse of a rising and a falling
edge (step bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
   * - tt
     - 288 ps, 0.7 %
     - 355 ps, 0.2 %
     - 289 ps, 1.2 %
   * - ss_cold
     - 507 ps, 3.4 %
     - 494 ps, 2.0 %
     - 637 ps, 2.7 %
   * - ss_hot
     - 452 ps, 3.0 %
     - 255 ps, 1.0 %
     - 546 ps, 2.1 %
   * - ff_cold
     - 339 ps, 1.1 %
     - 404 ps, 0.3 %
     - 318 ps, 0.4 %
   * - ff_hot
     - 318 ps, 1.1 %
     - 407 ps, 0.2 %
     - 313 ps, 0.4 %

The slow corners settle last. There codes 0 and 31 overshoot by 2 to 4 % and return with a time
constant of a few hundred picoseconds.

.. image:: plots/bandwidth_code.png

.. image:: plots/step.png

.. image:: plots/lowfreq.png

The curves of bandwidth, step and low-frequency response are from ngspice runs of the extracted
core (``make plots``). The least bandwidth falls near code 15 at every corner, where the attenuator
still loads the gates with 16 units and the degeneration lead is not yet at its largest. Below
1 MHz the response follows the input coupling alone. The off attenuator switches are held at a
positive Vgs, so they add no corner of their own.

Power-down
----------

With pd high the tails, the error amplifier and the main replica carry no current, the injection
devices are held off and the outputs rise to vdd through the loads. The reference current keeps
flowing into iref, which stays at its active level. A keeper (a tenth of the replica with a tenth
of its feed, on in both modes) holds vgcm, so the gates stay on their resistors at their active
bias and follow the input as in normal operation. The attenuator switches follow the code in
both modes, and a long PMOS from each switch node to vr, on while pd is high, brings the nodes of
the off units to vr. When pd falls, the tails' gate line and the common-mode loop come back
within about 0.1 us, and the gates need no time to settle.

The wake time is the time after pd falls beyond which every sample of v(outp) - v(outn) stays
within 7.8 mV (half an LSB of the flash) of the same record with pd held low. It is taken with a
coherent full-scale 10 MHz tone running through the whole record and pd falling once at a zero
crossing and once at the crest. The figures below are from the pd and startup benches of the last
whole sign-off run on the extracted cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current, pd high
     - Wake, code 0 / 31
     - vgcm, pd high against active
     - Output common mode 1 us after wake
     - Gate time constant, code 0
     - pd high after power-up, at least
   * - tt
     - 37.2 uA, 0.61 %
     - 92 / 93 ns
     - 0.5 mV
     - 3.0 mV
     - 4.7 us
     - 23 us
   * - ss_cold
     - 33.6 uA, 0.58 %
     - 105 / 105 ns
     - 3.9 mV
     - 4.7 mV
     - 7.2 us
     - 36 us
   * - ss_hot
     - 41.4 uA, 0.70 %
     - 105 / 105 ns
     - 6.8 mV
     - 4.0 mV
     - 3.2 us
     - 16 us
   * - ff_cold
     - 38.7 uA, 0.61 %
     - 83 / 83 ns
     - 6.7 mV
     - 2.7 mV
     - 5.9 us
     - 30 us
   * - ff_hot
     - 102 uA, 1.60 %
     - 85 / 91 ns
     - 4.8 mV
     - 0.2 mV
     - 2.7 us
     - 13 us

The supply current excludes the reference and includes leakage, and is taken from the transient.
At ff_hot the tails leak 60 uA with their gates at vss, and the outputs then sit 8.5 mV under
vdd. doc/pd_branches.rst lists every branch at ff_hot and tt (``make pd-branches``, schematic).

Power-up sequence:

1. Hold pd high while the supply and the reference current come up, at any code.
2. Keep pd high for at least five code-0 gate time constants after the supply is up (the last
   column), so that the gates reach vgcm and the switch nodes reach vr (about 2 us).
3. Release pd. The code can change at any time after that.

Without the returns, the first lower code after a power-up at code 31 moved the gates' common mode
by 0.1 to 0.2 V for several gate time constants. With them, a change from code 31 to 0 dips the
gates' common mode by 22.8 mV at tt and 19.1 mV at ss_cold for a few nanoseconds, as the switches
that turn on draw their channel charge, and 0.5 us later they are within 3.1 and 0.9 mV of their
level before the change (powerup bench in the last whole sign-off run). The own target of 10 mV
for the dip is missed and listed in signoff/pending. The gain at code 0 read from a 2 MHz tone two
gate time constants later is within 0.05 dB of its ac value.

.. image:: plots/wake.png

At code 31 and code 0 the output follows the always-on record within 0.1 us of pd's fall (tt and
ss_cold, extracted cells, ``make plots``).

.. image:: plots/hd3_swing.png

The model carries one cubic, fitted at code 31, so its curves at codes 0 and 16 are the model's
own and not a prediction of the transistors.

.. image:: plots/common_mode.png

.. image:: plots/cmloop.png

.. image:: layout.png

The four drawn cells at one scale, from the left: pfd_core, pfd_couple, pfd_cmsense and pfd_bias
(layout/plot.py, ``make layout``). In the core, from the bottom: the degeneration row with a dummy
at each end, four interdigitated tail rows, and the common-centroid pair row with the two mirrored
attenuator arrays beside it. Above the pair are the loads and the injection row, and above those
the compensation capacitor with the error amplifier beside it. pfd_couple is mirrored about the
column of its gate resistors, with the two coupling MIMs beside it. pfd_bias holds the NMOS mirror
row at the bottom, the replica, keeper and switch row above it and the PMOS feed row at the top.
