Design failures
===============

Each note gives what failed, why, and what was done. The figures come from runs of the named bench
at the named corners on the sizing of the time, through ngspice with the kit's corner libraries.

DC-coupled input misses the headroom criterion
----------------------------------------------

With the gates at the 0.9 V input common mode, the pair's sources sit one Vgs below, and Vgs moves
0.18 V between ss_cold and ff_hot. At ff_hot the pair's Vds fell to 0.110 V at the code-31 crest,
194 mV short of V* + 4 kT/q, and the output compressed to 463 mVppd (doc/headroom_dc_coupled.rst).

Fix: the inputs are AC-coupled through 3.9 pF MIM capacitors and the gates are biased from a replica
that holds the sources near 0.25 V (Plan B).

Tail mirror off by 14 %
-----------------------

The first tails were drawn with 10 um fingers against 5 um fingers in the bias diode, and carried
3.2 mA for a 2.8 mA ratio at tt (headroom table). Narrow-width effects differ between the two.

Fix: every device of the mirror uses 5 um fingers. The remaining error (-5 % at tt, -9.7 % at
ss_cold) comes from the tails' lower Vds.

Tail conductance eats the code range
------------------------------------

Near weak inversion the tails' output conductance is the DIBL coefficient times a large gm, about
0.66 /V times Id, or 1.9 mS per tail. That adds to the fixed degeneration like five more units. With
17 fixed units the range from code 0 to code 31 was only 4.5 dB at tt (ac bench). Longer tails
(1 um instead of 0.5 um) changed gds/Id only from 0.85 to 0.58 /V at 3 uA/um.

Fix: G0 counts the tails, so the fixed array went from 17 to 15 and then to 10 units. The largest
step is 0.46 dB at ff_hot, close to its 0.5 dB limit.

Coupling divider
----------------

With 2 pF coupling capacitors the gate load (Cgs, Miller Cgd and the 100 k resistor) took 1.4 dB of
gain. The load is larger at code 31, where the source follows the gate less, so the loss also
narrowed the code range.

Fix: 3.9 pF. A 6 pF try added only 0.14 dB of range (ac bench at tt, ss_cold and ff_hot) and was
not kept.

Gain and bandwidth at the first sizing
--------------------------------------

The first sizing (264 ohm loads, 2 pF coupling) gave 4.2 dB at code 31 and 1.60 GHz at tt, and
1.46 GHz at ss_cold (ac bench). The output pole puts about 470 fF on the output node, well over the 400 fF budget,
and gain and bandwidth could not both be met by the load alone.

Fix: a 0.39 pF capacitor between the sources puts a zero near the output pole. On the 264 ohm
sizing it lifted the bandwidth at tt from 1.51 to 2.23 GHz (ac bench). That bandwidth was spent on
280 ohm loads. Code 31 now reaches 6.34 dB at 10 MHz and 6.20 dB at 245 MHz at tt, with 1.80 GHz.

Common-mode error from the amplifier's own offset
-------------------------------------------------

The error amplifier's mirror diode sat 0.11 V away from the injection gate level, so the two load
devices ran at different Vds. The output common mode settled 8 mV off at tt with no mismatch
(cm_op bench).

Fix: the load devices were widened to 24 um at L = 1 um, so the diode sits near the injection gate
level. The error is 1.9 mV at tt. Longer input devices (L = 1 um) raised the loop gain but loaded
cms and dropped the phase margin to 45 deg (cmloop bench), so the inputs stayed at L = 0.5 um.

Code range between corners (open)
---------------------------------

gain_code31 needs 6 dB at ff_hot and ss_hot while gain_code0 needs 0 dB at ss_cold and ff_cold. The
gain moves 0.9 dB between -20 and 105 C, because gm falls when hot at a fixed tail current, and the
range from code 0 to code 31 is 6.5 dB at tt. Holding both ends at every corner needs about 7.4 dB.
Four attempts were recorded (ac bench, five corners):

- Fewer fixed units (15 to 10): the range grew from 5.3 to 6.6 dB at tt, and the largest step went
  from 0.31 to 0.42 dB. The step limit stops further cuts.
- More tail current (2.84 to 3.6 mA): code 31 gained only 0.05 dB and code 0 rose 0.33 dB, because
  the pair's gds and the tails' gds grow with current and load the outputs and G0.
- A wider pair (300 to 450 um at the same current): code 31 lost 0.3 dB and the bandwidth fell,
  because the gate load grew against the coupling capacitor.
- Larger coupling capacitors (3.9 to 6 pF): 0.14 dB more range.

The best figures are 5.59 dB (gain_code31, ff_hot at 105 C), +0.38 dB (gain_code0, ss_cold at -20 C)
and 5.47 dB (function, ff_hot). The rows stay in signoff/pending for the corner work.
