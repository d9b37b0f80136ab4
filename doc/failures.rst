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

Code range between corners
--------------------------

gain_code31 needs 6 dB at the hot corners while gain_code0 needs 0 dB at the cold ones. On the
first circuit the worst code 31 (5.59 dB, ff_hot at 105 C) lay only 5.2 dB above the worst code 0
(+0.38 dB, ss_cold at -20 C). Four earlier attempts changed the fixed units, the tail current, the
pair width and the coupling, and none closed the gap:

- Fewer fixed units (15 to 10): the range grew from 5.3 to 6.6 dB at tt, and the largest step went
  from 0.31 to 0.42 dB. The step limit stops further cuts.
- More tail current (2.84 to 3.6 mA): code 31 gained only 0.05 dB and code 0 rose 0.33 dB.
- A wider pair (300 to 450 um at the same current): code 31 lost 0.3 dB and the bandwidth fell.
- Larger coupling capacitors (3.9 to 6 pF): 0.14 dB more range.

Cause, measured before the next attempts. We split the 10 MHz gain into the output resistance and
the transconductance at tt, -20 and 105 C (a current driven into the outputs with the inputs quiet,
then the gain). The output resistance stays at 236 ohm (code 0) and 204 ohm (code 31) over
temperature, and the transconductance falls 9 % at both codes. The degenerated pair gives
1/Gm = Rs + (1 + gds (Rs + Rout))/gm, and the second term, from doc/gain_budget.rst (pair gm 39.0
to 34.6 mS, gds 2.65 to 3.21 mS), grows from 53 to 67 ohm between -20 and 105 C. Against
Rs31 of about 51 ohm that is 1.1 dB at code 31. At code 0 the tails' gds (1.99 to 1.72 mS) also
raises Rs0 from 161 to 170 ohm, so code 0 moves 0.8 dB. With every gain step limited to 0.5 dB, a
linear conductance law spends its largest step at code 0, and the range at one corner stays near
6.5 dB, against about 8 dB that these drifts ask for.

Three attempts were aimed at these terms. Each was an ac sweep of every code at the five corners
and at -20, 27 and 105 C, run in plain ngspice with the kit's corner libraries on a copy of the
cells whose sizes were parameters. The range below is the worst code 31 less the worst code 0.

- A longer pair with the coupling grown (the gds term). At L = 0.18 um, 360 um and 5.4 pF the range
  reached 5.76 dB, but the bandwidth fell to 1.34 GHz. At L = 0.25 um, 450 um and 6.6 pF it was
  5.41 dB at 1.08 GHz. A longer pair halves gds/gm only a little (gm/gds 17.8 against 14.7 at
  -20 C) and its gm falls 23 % from -20 to 105 C instead of 11 %, so the drift at code 31 grew
  from 0.87 to 1.04 dB at tt. The Cgd it adds at the output costs the bandwidth row.
- Tails with less gds (L = 2 um at the same current density). The range reached 5.57 dB, but code 0
  still moved 0.8 dB over temperature, because the gds term of the pair then dominates G0. The
  tails' doubled drain capacitance on the sources peaked code 0 by 5.3 dB and moved it 1.2 dB at
  245 MHz.
- Non-binary weights and the power left. Seventeen units on g4 (one over binary) added 0.10 dB of
  range (5.30 dB) with the largest step unchanged at 0.456 dB. Adding nine units on g3 and 3.6 mA
  tails raised both ends together (range 5.26 dB) and took the largest step to 0.519 dB.

Fix kept: seventeen units on g4. The loads went from 280 to 300 ohm, so that the gain at code 31
and the function row hold at every corner (6.16 dB at ff_hot and 105 C, ac bench), and the
range shortfall now falls on gain_code0 alone (+0.94 dB at ss_cold and -20 C). A range of about
8 dB within 0.5 dB steps needs a conductance law with a nearly constant step in dB, which a single
binary-weighted parallel array cannot give. The row stays in signoff/pending with this analysis.

Code 0 at the crossed corners
-----------------------------

The crossed corners (make crossed) run the short benches once at 13 crossings of supply,
temperature and the kit's MOS, resistor and capacitor corners that the locked corners leave out.
Every block kept working and every other row held (doc/crossed_corners.rst), but gain_code0 missed
at -20 C at all 13, worst +1.28 dB at ss with 1.26 V and wcs resistors and capacitors, against
+1.04 dB at ss_cold. We measured the supply's share at ss, wcs and -20 C on the schematic, with an
operating point and an ac run with a test current into the outputs. From 1.14 to 1.26 V the
injection devices' Vds rises from 0.49 to 0.61 V and their gds falls from 0.22 to 0.13 mS, the
half-circuit output resistance at code 0 rises from 274 to 280 ohm, and codes 0 and 31 both rise
by 0.24 dB.

Fix: none. The supply moves both codes together, so it is one more term of the corner spread that
the code range cannot cover (previous note), and the crossings stay listed in signoff/pending.

Output conductance trim
-----------------------

A fourth attempt on the code range was aimed at the output resistance, which falls with the code
because the pair's degenerated output resistance falls as Rs does. At ss, wcs and -20 C on the
schematic the half-circuit output resistance is 274 ohm at code 0 and 239 ohm at code 31 (the
same operating point and ac run as in the previous note), which takes about 1.2 dB from the range. The trim was five rppd
pairs across the outputs, 0.5 um wide and 7, 14, 28, 56 and 112 um long per half, each with a PMOS
switch at the differential null gated by its code bit, so that they conduct while the bit is low
and add about 0.5 mS a side at code 0 and nothing at code 31. It was run as the ac bench of the
whole driver (signoff sim with --schematic, at each of the five locked corners) on a copy of the
cells.

- With ten fixed units, code 0 fell from +1.16 to +0.56 dB at ss_cold and -20 C, code 31 stayed at
  6.56 dB at ff_hot and 105 C, the largest step rose from 0.455 to 0.492 dB, and the bandwidth fell
  from 1.48 to 1.39 GHz at ff_cold and -20 C.
- With eleven fixed units, to buy back step margin, code 0 rose again to +1.00 dB.

The trim adds nearly the same increment to every step, and the first step already takes 0.455 dB
from the conductance law, so the step limit stops it near 0.6 dB, half of what the row needs. The
switches' junctions and the resistors' bodies also add about 20 fF to each output. It was not
kept, and gain_code0 stays in signoff/pending.

Peaking against bandwidth
-------------------------

With a MIM across each half of every degeneration unit, the zero no longer moves with the code,
but the tails' drain capacitance still sits on the sources and peaks the low codes. With 22 fF
per half the worst peak was 1.55 dB and the bandwidth 1.60 GHz at ff_cold and -20 C (ac bench),
too close to the 1.5 GHz row once the core is extracted.

Fix: 34 fF per half (4.6 um MIMs), for 1.81 GHz at ff_cold. The peak is about 1.7 dB, over our own
1 dB criterion, which stays open in signoff/pending, because the bandwidth row binds.

Extracted gate load
-------------------

On the first extraction of the drawn core, code 31 lost 0.25 to 0.5 dB at 10 MHz against the
schematic (ac bench at ff_cold and 105 C: 6.06 dB extracted, 6.31 dB schematic), and function fell
to 5.81 dB at ff_hot (hd3 bench). The gate attenuation had grown from -1.3 to -1.56 dB at code 31.
Magic extracts each of the pair's 60 fingers as its own device, and the kit's model gives every
instance about 2 fF of gate capacitance of its own (5.7 fF per finger for single-finger devices
against 3.7 fF for one 60-finger device, a plain ngspice ac run of the pair alone), on top of the
extracted wiring of gp and gn.

Fix: 5 pF coupling capacitors in place of 3.9 pF, which brought code 31 back to 6.16 dB at ff_hot
and 105 C (ac bench on the extracted core). The unit MIMs went back from 4.6 to 3.7 um at the same
time, because the extracted source capacitance had already lifted the bandwidth to 2.1 to 2.3 GHz
while code 0 peaked by 3.4 to 4.0 dB.

Slow extracted netlist
----------------------

The extracted core holds about 1,000 instances, one for each finger and unit, and one ac run of
every code took 86 s against 13 s for the same circuit with its repeated instances folded into m.
A first fold into multi-finger devices (ng) changed the gain by 0.5 dB, because the kit's model
gives each instance its own gate capacitance whatever its finger count. Folding into m keeps every
instance as it is and gave the same figures to the last printed digit (ac bench at ff_cold and
105 C).

Fix: layout/merge.py folds into m only, and both configurations simulate the folded netlist.

MIM spacing in the degeneration row
-----------------------------------

When the unit MIMs shrank from 4.6 to 3.7 um, the column pitch of the degeneration row followed to
5.2 um, and the kit's DRC found 86 TM1.b errors (signoff run of signoff/pfd_core.toml). The PCell
draws the top plate 3.78 um wide, which left less than the 1.64 um TopMetal1 spacing between
columns.

Fix: the pitch is set by the drawn top plate, 5.5 um, which makes the row about 13 um wider.

Source parasitics of the first layout
-------------------------------------

The first layout ran the pair's s1 and s2 tracks side by side and put 203 fF between them, with
281 fF from s1 and 163 fF from s2 to vss (Magic's extraction). The fixed s1-s2 capacitance brings
back the code-dependent zero that the unit MIMs were meant to remove, and the imbalance turns
common mode into differential signal. Code 0 peaked by 3.4 to 4.0 dB (ac bench at every corner).

Fix: vss runs between s1 and s2 in the tail rows, and the two swap places on alternate rows, so s1
and s2 each see 455 fF to ground within 0.3 %, and 34 fF between them. The peak fell to 3.0 dB at
ss_cold. The rest is the tails' own drain capacitance. Removing more source capacitance also took
bandwidth at code 31 (1.55 GHz at ss_cold with the least), so the layout keeps the present tracks,
and the peak stays open in signoff/pending.

Common-mode phase margin after extraction
-----------------------------------------

With the core extracted, the common-mode loop's phase margin fell from 60.9 to 51.9 deg at ff_cold
(signoff run of the models configuration), under the 55 deg row. Extraction put about 160 fF on
vcmfb and more on the mirror node of the error amplifier, whose diode-connected PMOS makes a pole
near 200 MHz, against a unity-gain frequency of 70 MHz.

Fix: Cc from 2.4 to 4.7 pF (56 um MIM). The unity-gain frequency fell to 50 MHz at ff_cold and the
margin rose to 62.6 deg (cmloop bench). A 3.5 pF step gave 57.6 deg, too close to the row.

Function against bandwidth on the extracted core
------------------------------------------------

With 5 pF coupling and 22 fF unit MIMs the function row held by only 0.01 dB at ff_hot (6.01 dB,
hd3 bench) while the bandwidth was 1.61 GHz at ff_cold and -20 C. Larger coupling alone (6.2 pF)
gave 6.24 dB but took the bandwidth to 1.57 GHz, because the gate network loads the 50 ohm source
more.

Fix: 6.2 pF coupling and 26 fF unit MIMs (4 um), for 6.25 dB at ff_hot and 1.68 GHz at ff_cold
(hd3 and ac benches on the extracted core). The peak at the low codes rose to about 2.9 dB, and
gain_code0 to +1.04 dB at ss_cold and -20 C (last whole sign-off run).

Model HD3 read high
-------------------

With the cubic fitted over a slow transfer sweep to 1.3 times the input of 500 mVppd, the model read
HD3 2.1 to 2.4 dB above the transistors at tt, ss_cold and ff_hot (model bench). A fit of x, x^3
and x^5 to the same record found a fifth-order term of about 10 /V^4, which the lone cubic folds
into c3 when the sweep runs past the swing that the model is used at.

Fix: the sweep spans exactly the input of 500 mVppd out, the range over which the cubic stands
for the transfer. The difference fell to 0.5 dB at tt and 1.1 dB at ss_cold. The cubic is still
fitted to the slow sweep and never to the 245 MHz record.

Output shunt switched at the null
---------------------------------

The first circuit for the two-array gain law put the second array at the outputs. For each code
bit, rppd pairs ran across outp and outn with a minimum-length PMOS between the halves, at the
differential null, gated by the bit itself so that it conducted while the bit was low. Two attempts
were run as the ac bench of the whole driver (signoff sim with --schematic, five corners, -20, 27
and 105 C) on copies of the cells.

- Shunt units of two 0.5 x 10.9 um rppd halves and a 1.5 um PMOS, binary weighted on g0 to g4,
  beside a degeneration array of 26 fixed units and 15.5 switched ones (Rs0 near 80 ohm). The steps
  came out even, 0.18 to 0.28 dB, but code 0 spread from -0.98 dB (ff_hot, 105 C) to +2.15 dB
  (ss_cold, -20 C), and the bandwidth at code 31 fell from 1.63 to 1.24 GHz at ff_cold and -20 C.
- The same with the PMOS bulk on its own source (a well for each bit), 2 um switches and bit halves
  scaled in length to cut the resistor area: 1.20 GHz at ff_cold, +2.52 dB at code 0 at ss_cold,
  and the shortest halves (0.6 um) put their end resistance over the law and broke monotonicity.

Cause, measured with operating points of a lone 1 um device at 0.65 V with 10 mV across it and its
gate at 0 V. The on-resistance is 28.9 kOhm um at ss and -20 C, 15.1 at ss and 105 C, 12.2 at tt,
8.9 at ff and -20 C and 6.8 at ff and 105 C, with the bulk at vdd, and 13.2 kOhm um at ss and -20 C
with the bulk at the source. The switch at the null sees only the output common mode as gate
drive, less the body effect, so it is near threshold at ss and cold and spreads 4.3 times over the
corners. The plan had assumed about 7 kOhm um at ss and a 1.6 times spread. The off shunt loads
the outputs as well: at tt the bandwidth was 1.674 GHz without the shunt, 1.50 GHz with the
resistor bodies alone (0.15 um switches), 1.50 GHz with 46.5 um of switch on short resistors, and
1.38 GHz with both. A switch that takes 30 % of its branch at ss_cold needs about 180 um over the
five bits with its bulk at vdd, and about 85 um with its bulk at the source, several times the
width that already takes the bandwidth row.

Fix: the second array moved to the gates of the pair, where the switches sit at vdd and a low bit
gives them the whole supply as gate drive (1.6 kOhm for a 1.5 um device at ss_cold). For every
low bit a unit MIM of 123 fF hangs each gate on vdd, so the coupling divider loses (31 - k) units
and its relative steps grow with the code, as the shunt's would have. It has no output capacitance
and carries no corner spread of its own, because it is a ratio of MIMs. Bandwidth at code 31
stayed at 1.63 GHz on the schematic, and code 0 spread only 1.1 dB over the corners. The cost is
input capacitance at the low codes (2.48 pF at code 0 and 0.86 pF at code 31 at tt on the
extracted core, cmt bench, where the earlier circuit had 0.61 to 0.66 pF), which the datasheet
states.

Degeneration units at code 31
-----------------------------

With the attenuator in place, the degeneration array first went to 16 fixed units with the switched
groups binary (1 to 16 units), so that 47 units conduct at code 31 instead of 42. The code-31 gain
rose 0.5 dB, but the bandwidth at ff_cold and -20 C fell from 1.63 to 1.44 GHz on the schematic,
with or without the attenuator (1.436 and 1.430 GHz, ac bench), because the unit MIMs set the
source zero against a smaller Rs31.

Fix: the unit MIMs grew from 4 x 4 to 4 x 5.3 um, tall so that the row keeps its column pitch. The
bandwidth returned to 1.63 GHz at ff_cold, and no code peaks above its 10 MHz gain on the
schematic.

Attenuator switches on the extracted core
-----------------------------------------

The schematic favoured 1.5 um attenuator switches over 2.5 um (doc/switch_sweep.rst): their RC
corner near 0.8 GHz lets the attenuation fade at high frequency and offsets the pole of the 50 ohm
source on the larger gate capacitance at code 0, with no rise above the 10 MHz gain. On the
extracted core the low codes then rose instead, 1.32 dB at code 0 and +0.36 dB at 245 MHz at
ss_cold and 105 C (ac bench and a response deck of codes 0 to 31, signoff sim), against 0.23 dB
at code 8 and none from code 16 up. The extracted core adds about 0.7 pF to each source and
60 fF to each gate, and the weaker switch when hot moves its corner down towards 245 MHz.

Fix: 2.5 um again, measured on the same extraction with only the switch widths changed. The rise
at ss_cold and 105 C fell to 0.53 dB and the 245 MHz departure to 0.25 dB, while the bandwidth at
ff_cold and -20 C went from 1.623 to 1.619 GHz. 2 um gave 0.76 and 0.28 dB.

Every code against code 31
--------------------------

The landed core held every row at code 31, but review decks of every code found the mid codes
short of bandwidth, code 0 slow to settle and code 31 drooping below 1 MHz when hot. We measured
each cause first, on the extracted core with schematic leaves (plain ngspice decks at the locked
corners, and the step stimulus of benches/step.sp).

- Low-frequency droop. An off attenuator switch (2.5 um PMOS, gate, source and bulk at vdd) conducts
  1.0 nS at tt, 0.003 nS at ss_cold, 3.6 nS at ss_hot, 1.0 nS at ff_cold and 170 nS at ff_hot
  (operating point with 1 mV across it). A longer channel at the same W/L changed nothing: 120 to
  140 nS at ff_hot for L of 0.2 to 1 um. At ff_hot and 105 C the 31 off units of code 31 load each
  gate below about 200 kHz, so code 31 lay 0.38 dB under its 10 MHz gain at 1 MHz and the
  high-pass corner read 230 kHz.
- Mid-code bandwidth. At ff_cold and -20 C the -3 dB corner of the input network alone (50 ohm,
  coupling MIM, gate and attenuator) is 1.35 GHz at code 0, 2.13 GHz at code 19 and 4.23 GHz at
  code 31, while the core (output over gate) reads +1.55, -1.19 and -2.00 dB at 1.5 GHz. A fit of
  the source network gives gm Zs of 1.83, 1.22 and 0.94 with its corner at 1.15, 1.8 and 2.3 GHz
  for codes 0, 16 and 31, and the output pole near 3.7 GHz. The equal-RC degeneration units put
  their zero at one frequency for every code, but the lead that it gives grows with gm Zs, which
  is largest at code 0. Code 0 was over-compensated (1.98 GHz) and codes 11 to 26 short of it
  (1.39 GHz at code 19).
- Code-0 settling. At ss_cold the code-0 output overshot a full-scale step by 4.3 % and decayed
  with about 350 ps, while the gate approached its level from below with about 200 ps and no
  overshoot. It settled within 7.8 mV in 847 ps (835 ps at ff_cold), against 515 ps at code 31.
  The source zero of code 0 is the lowest of all codes (0.97 GHz at ss_cold against 1.78 GHz at
  code 31), because the tails' drain capacitance faces the largest Rs there.

The attempts were run on copies of the extracted netlist with only the changed device
parameters edited, at ff_cold, at ff_hot and tt at -20 C, at ss_cold and 105 C, and with the step
stimulus at ss_cold and ff_cold.

1. Switch sources at vr, a node 0.17 to 0.22 V under vdd over the corners (an rppd of 0.5 by
   29 um from vdd and a 10 uA sink off the tail line), so that a high bit holds the switch at a
   positive Vgs. With the source at the vr of each corner, the off conductance (operating point,
   1 mV across) is 0.18 nS at tt, 0.03 nS at ss_cold, 11 nS at ss_hot, 0.5 nS at ff_cold and
   17 nS at ff_hot, ten times less at ff_hot but three times more at ss_hot. At ff_hot it read
   17 nS with 0.15 V as well, so a floor that the gate voltage no longer moves remains. Every code
   then stayed within 0.035 dB of its 10 MHz gain at 1 MHz and the high-pass corner was 91 kHz
   at worst. The weaker on-drive also let the units fade earlier, which lifted
   the least bandwidth to 1.48 GHz at ff_cold, but code 0 then peaked 1.09 dB and departed 0.32 dB
   at 245 MHz at ss_cold and 105 C, and still settled in 779 ps at ss_cold and 807 ps at ff_cold.
   With 1.5 times the switch width the peaking fell back to 0.54 dB, but the least bandwidth
   returned to 1.47 GHz and code 0 settled in 835 ps. The drive and the fade cannot set both ends.
2. vr kept, and the switched degeneration units' MIMs grown to 1.4 times the fixed ones', so that
   the zero falls as the code rises. The least bandwidth rose to 1.60 GHz (ff_hot, -20 C) and code
   16 settled in 301 ps, but code 0, which has no switched unit on, kept 779 ps and 1.08 dB.
3. The fixed units' MIMs halved as well, which takes lead from code 0 alone. Code 0 settled in
   595 ps at ss_cold and peaked 0.56 dB, but the least bandwidth fell to 1.47 GHz at code 15,
   where the fixed units are 16 of the 31 that conduct.

Fix: fixed-unit MIMs of 4 x 3.2 um and switched-unit MIMs of 4 x 10.6 um, with the switches at vr.
Code 0 keeps less lead than before and every switched unit more, so the source zero runs from
high at code 0 to low at code 31. On the drawn core every own row then held at the five corners
(whole sign-off run): the least bandwidth of any code was 1.66 GHz (ff_hot, -20 C, code 15), code
31 rose to 1.93 GHz, code 0 settled in 684 ps at worst (ff_cold), and HD3 stayed under -53.0 dBc
at code 31 and -50.4 dBc at code 0.

Code-0 overshoot at a crossed corner
------------------------------------

``make crossed`` on that core found code 0 settling in 770 ps at ss with 1.14 V and 105 C, wcs rppd
and bcs MIMs (ss_hot_wcs), with 8.7 % overshoot. A probe of the same crossing showed the gate
settling in 493 ps without overshoot. Against 10 MHz, the input network fell only 0.38 dB at
0.5 GHz there, against 0.59 dB at ss_hot, because the bcs MIMs shrink the load on the 50 ohm
source. The core's lead was 0.99 dB against 0.91 dB. Only the fixed units conduct at code 0, so
their MIMs alone set its lead.

We swept the fixed-unit MIM on the edited netlist, with the switched MIMs 1.1 to 1.45 times
10.6 um long. At the crossing, code 0 settled in 735 ps with 4 x 2.4 um, 693 ps with 4 x 1.6 um and
675 ps with 4 x 1.28 um. With 4 x 1.6 um and 4 x 13.8 um switched MIMs, the least bandwidth was
1.73 GHz (ff_hot, -20 C), and code 0 settled in 495 ps at ss_cold and 337 ps at ff_cold. The drawn
4 x 1.6 um and 4 x 2.0 um MIMs failed DRC (TM1.a), because the top-plate tab needs 1.64 um of
TopMetal1 across.

Fix: fixed-unit MIMs of 2.7 x 2.4 um, about the area of 4 x 1.6 um, and switched-unit MIMs of
4 x 13.8 um. The crossing's code 0 settled in 703 ps on the drawn core (signoff sim of the step
bench). In the whole sign-off run that followed, every own row held at the five corners: the
least bandwidth of any code was 1.74 GHz (ff_hot, -20 C, code 15), code 31 reached 2.06 GHz, and
the slowest step settled in 635 ps (ss_cold, code 31, which now carries the most lead).

Keeper fed from the reference
-----------------------------

The first power-down circuit steered the reference current away from the bias diode and into the
main replica while pd was high, so that vgcm needed no supply current of its own. In power-down
vgcm then sat 36 mV under its active level at tt (pd bench on the schematic). The main mirror
does not deliver 100 uA to the replica: its NMOS output runs at a higher Vds than the diode, and
the operating point at the five corners on the schematic gave 100.5 uA at ss_cold, 105 uA at
ss_hot, 111 uA at tt, 120 uA at ff_cold and 121 uA at ff_hot. Every active figure was set with
that error, so the keeper has to carry it too.

Fix: the reference stays on the diode in power-down, and a switch between the diode and the tails'
gate line (vbn) turns the tails off instead. The keeper is a tenth of the replica with a tenth of
its feed, each feed device a finger of the main mirror's devices at the same density, so that it
carries the same mirror error.

Keeper lifted by the main feed's leakage
----------------------------------------

With the tenth-scale keeper, vgcm in power-down sat 31 mV above its active level at ff_hot and
10 mV above at ss_hot (operating points on the schematic). In power-down the main feed's NMOS is
off, but at 105 C it still leaks about 1 uA, which its PMOS diode mirrors into vgcm. The keeper
carried 13.6 uA at ff_hot against 12.4 uA when active.

Fix: a PMOS pulls the main feed's diode (vbp) to vdd in power-down. The keeper then sat +0.5 mV
from the active vgcm at tt, +3.9 mV at ss_cold, +6.7 mV at ss_hot, -6.8 mV at ff_cold and
-4.8 mV at ff_hot (same runs). The spread left is the 1 um keeper finger against the replica's
5 um fingers, on a keeper resistor shortened to centre it.

Offset after a wake at the crest
--------------------------------

The first power-down circuit switched every attenuator unit on while pd was high, so that each
switch node started at vr when the mode ended. At code 31 the gates then carried the code-0
division of the input while pd was high, and when pd fell the units let go of the gates with the
coupling MIMs charged for that division. If the input is away from zero at that moment, the
difference stays on the MIMs and decays through the gate resistors. With pd falling at the crest
of a full-scale 10 MHz tone at code 31, the output stood 88 mV from the always-on run 0.2 us after
the fall and 67 mV after 1 us (pd bench at tt on the schematic). A fall at a zero crossing woke in
83 ns, and code 0, whose division does not change, in 66 to 83 ns.

With the switches following the code in power-down as well, both codes woke in 82 ns, but the
power-up bench's common-mode step at the gates rose from 15.5 to 79.7 mV at tt, because the off
units' nodes stay where the supply ramp left them. Any change of the attenuator with a signal
present leaves such an offset, so the division must not change when pd falls, and the off nodes
still need a path to vr while pd is high.

Fix: the attenuator switches follow the code in every mode, and a long PMOS (0.3 by 19.2 um,
0.9 to 1.1 MOhm over the corners) joins each switch node to vr while pd is high. It brings the g4
nodes to vr with about 2 us and passes too little at 10 MHz to change the division. Both codes
woke in 84 to 96 ns at tt, ss_cold and ff_hot on the schematic with 0.7 to 1.4 mV left at the end
of the record, and the step at the gates was 15 to 23 mV. 0.15 by 9.6 um did as well on the
schematic, but the kit's PCell drew a 0.3 um active for it, and 0.3 by 12 um left 1.8 to 2.8 mV.

Gate step after a power-up
--------------------------

When the code falls from 31 to 0 after a power-up held in power-down, the gates' common mode still
moves by 23 mV on the extracted core at tt (powerup bench), against 0.1 to 0.2 V without the
returns. A probe of that run showed a fall of 15.7 mV within 2 ns of the change, 22.8 mV at 6 ns,
10.8 mV at 0.1 us, 4.5 mV at 0.3 us and 3.1 mV at 0.5 us. The 31 switches that turn on at once on
each gate draw their channel charge from their nodes, which take it from the gates through the
units, and vr returns it within about 0.1 us. The shift that stays is the small part that R28 was
about.

- With every switch on in power-down (the first circuit) the step was 15.5 mV at tt on the
  schematic and 23.6 mV on the extracted core. A probe there showed a4p 35 mV above vr 2 ns after
  pd fell, lifted by the switches' gate-drain overlap as they turned off.
- Slower edges on the switch gates (transmission gates of 0.5 by 4 um in the first circuit)
  changed nothing, 15.9 mV.
- A half-width dummy PMOS on each switch node, its gate driven by the complement of the switch's
  gate, cut the first circuit's step to 7.8 mV at tt on the schematic (dummies of 0.5, 0.72, 1.5
  and 2 times that width gave 11.7, 10.0, 10.5 and 14.0 mV). It needs ten more devices and five
  more lines in the drawn core and is not built.
- A 4 pF vr capacitor in place of 1 pF took the present circuit's step from 17.7 to 14.6 mV at tt
  on the schematic, so vr's own dip is not the main path.

The same charge moves whenever a lower code turns switches on in normal operation, which no bench
measures yet. The row stays open (signoff/pending).

Rows that moved when the leaves were drawn
------------------------------------------

With pfd_couple, pfd_cmsense and pfd_bias simulated from their extraction, the whole sign-off
moved the code-31 bandwidth from 2.054 to 2.015 GHz (ff_cold, -20 C), the least bandwidth of any
code from 1.736 to 1.705 GHz (ff_hot, -20 C) and the code-31 gain by -0.017 dB (function 6.344 dB
at ff_hot). Every row still holds. An ac run at tt with only pfd_couple extracted gave 2.067 GHz
against 2.105 GHz with every leaf on its schematic and 2.066 GHz with all three extracted, and the
same code-31 gain as the full run (7.190 dB against 7.206 dB), so the coupling cell's wiring is the
cause. Its extracted netlist puts 8.4 fF from each gate to vss and 2.1 fF between the gates, which
adds about 13 fF to the 1.0 pF of each gate at code 31. Behind the 6.2 pF MIM that takes 0.015 dB
off the divider, as measured, and lowers the gate pole a little. The bottom plates' 35 fF sit on
the inputs as drawn and cost nothing against 50 ohm.

The mismatch rows moved too, because the extracted leaves bring their own devices into every
sample's draw. Their nominal figures did not move (the common-mode error stays at 6.90 mV at
ss_hot). With the leaves' fingers unfolded, the sigma of the 30 input offsets at code 0 read
5.16 mV against 6.94 mV before, and its offsets correlated at -0.23 with the previous run's, with
the same seeds. Folded (below), the same circuit reads 5.67 mV, and its offsets correlate at 0.27
with the unfolded run's. The largest common-mode error of 20 samples read 6.53 mV before, 7.90 mV
unfolded and 6.04 mV folded, well inside the 20 mV limit. These figures move with the draws, and
the stretch goal of 4 mV stays missed. Figures from the CI run named in the README before the
leaves were drawn, the CI run of b8e9a8a (unfolded) and the whole sign-off of 1d076a2 (folded).

Sign-off time with the leaves' fingers unfolded
-----------------------------------------------

The first CI run with every leaf extracted (b8e9a8a) passed but took 1,794 s of the 1,800 s
allowed on 8 cores, against 1,490 s before. The benches' ngspice runs took 21 % more time in
all, because signoff's extraction of pfd_bias gives each finger its own instance, 61
transistors where the schematic has 16. pfd_bias's netlist is now folded by layout/merge.py as
the core's is (29 instances with m), and so are the other two leaves'. A step run at tt took
57.7 s unfolded, 52.2 s folded and 52.9 s with the leaves on their schematics, and the driver's
spec check of the whole sign-off took 851 s folded against 954 s unfolded.

Planted faults that broke each other's build
--------------------------------------------

The first CI run with the sign-off configurations side by side (626b38b) failed one planted fault
without judging it: the build of sense_resistor_decade stopped in KLayout with "No such file or
directory: /tmp/via_stack_code_pre.py", and pfd_cmsense was not drawn. The kit's PCell library
writes each preprocessed PCell module under a fixed name in the temporary folder as KLayout
starts, loads it and deletes it, and the three leaves' faults are built at the same time, so one
KLayout deleted the file that another was loading. Every KLayout run of the Makefile now has a
temporary folder of its own under build/tmp. The three leaves drawn at once with make -j4 then
drew the same shapes as before.

Drawing slips in the first cut of pfd_bias
------------------------------------------

Two slips of the shared drawing code showed up in the first cut of pfd_bias. A lone gate at
L = 0.13 um got a Metal1 bar of 0.078 um2, under Metal1's least area of 0.09 um2, and DRC failed.
turned() sorted the shapes of a turned rppd by their bottom edge, which the turn left 3e-15 um
apart, so the heads came back right to left and LVS found sk shorted to vss. The first cut mended
both in its own script. layout/draw.py now gives a lone gate's Metal1 bar 0.4 um at least and
rounds the bottoms before it sorts, and the script's own mends are gone. The four cells draw the
same shapes on every layer as before (KLayout XOR), and the three leaves pass DRC and LVS.

Metal3 beside the attenuator's tap tracks
-----------------------------------------

KLayout's space check on pfd_core's merged Metal3, run outside the sign-off, found 12 breaks of
the kit's M3.e: Metal3 keeps 0.24 um beside a line wider than 0.39 um over a run of more than
1 um. Each attenuator row's vr lane lay 0.23 um above the row's n-well tap track, 1.14 um wide
(five rows in each array), and the 3 um vr link lay 0.21 um above the two top rows' vr lanes.
signoff's drc passed the cell, because the kit's deck measures this rule from the metal to its
own wide part, and where both lines are wide, as all of these were, each one's own wide copy
shields the measurement.

Fix: the vr lanes stand 0.28 um above the tap tracks and the link 0.3 um above the top lanes, and
the decoupling cap's tab on the link is 0.8 um tall, so that it keeps 0.26 um from the cap's
bottom plate on Metal5. layout/spacing.drc checks the spacing beside wide lines on Metal1 to
Metal5 with a transparent measurement, and tests/test_spacing.py runs it on the four drawn cells.
The core's code-31 bandwidth at tt reads 2.083 GHz as before (ac bench of signoff/pfd_core.toml).

Flash channel
=============

The notes below come from the first cut of the flash channel at tt, run through ``signoff sim`` of
signoff/pomflashchannel.toml or of a development configuration with the same corner.

Midpoint amplifier connected for positive feedback
--------------------------------------------------

The first ladder had the midpoint amplifier's inputs the wrong way round. tap0 sat at 1.10 V and the
full scale came out at 150 mV (ladder bench, operating point).

Fix: tap16 goes to the mirror's diode side of the amplifier.

Midpoint loop with 17 degrees of margin
---------------------------------------

The midpoint amplifier drives the whole string and its 33 pF of tap decoupling. Its output device
gave 0.14 mS, so the output pole fell below the 1.06 MHz crossover and the Tian probe read 17 degrees
at tt.

Fix: a Miller two-stage, with a 120/1 um output device at 36 uA, a 1 uA tail and 5.3 pF of Miller
capacitance. The probe reads 68 degrees at tt and at least 64 degrees at every corner.

Full-scale loop at 53 degrees at ff_cold
----------------------------------------

The full-scale amplifier's mirror pole sits near 30 MHz, too close to the crossover at ff_cold.

Fix: the gate-line capacitance doubled to 3.7 pF, for 65 degrees at ff_cold.

Fixed sink 1.5 times too large at ss_cold
-----------------------------------------

A 24/2 um sink copying the vbl diode of L = 1 um carried 94 uA at ss_cold. The two lengths do not
scale alike.

Fix: the sink uses the diode's own length (12/1 um) and carries 61 to 64 uA over the corners.

Midpoint 1.3 mV off at ss_hot
-----------------------------

The midpoint amplifier's loads and its output device ran at different current densities, so its
systematic offset grew at ss_hot.

Fix: the loads became 2/1 um devices at the output device's density, for -0.4 mV at ss_hot.

Sense resistors loaded the flash input with 6.8 fF
--------------------------------------------------

The common-mode sense first used rhigh of 0.5 by 143 um. The kit's model puts half of a resistor's
capacitance at each end, so each flash input saw 6.8 fF.

Fix: 0.5 by 60 um (195 kOhm at tt), 2.9 fF a side, into 0.5 pF.

Clock tree too slow
-------------------

The first tree gave 363 ps from clk to the strobes with 90 ps edges. Versions 1.5 and 2 times larger
sharpened the strobes to 58 to 70 ps but drew 127 to 210 uA more.

Fix: the tree was scaled up three times, for 217 to 238 ps of delay at tt, and the larger versions
were dropped for their current.

A node named vdd past the hundredth of an instance line
-------------------------------------------------------

The first channel netlist ran with every driver node at 0 V. ngspice 45 reads a node of an instance
line that stands past about the hundredth place and shares its name with a .param (here vdd, which
the sign-off header defines) as that parameter. The flash's instance has over 220 nodes, so its
supply became the literal node ``{vdd}`` and floated. A deck of 98 dummy ports reproduced it.

Fix: pfc_flash takes its supplies first, and the channel benches call their supply node ``supply``
(scripts/channel_netlist.py).

The encoder ran once a process
------------------------------

The first conversion deck measured the ladder's full scale with an operating point and the driver's
gain with an ac analysis before its transient. Icarus inside d_cosim runs one simulation a process
("This VVP simulation has already run and can not be reused"), so the transient had no encoder.

Fix: the conv bench is a command that runs two decks, one for the scale without the encoder and
one for the record.

The capture clock read from a port's name
-----------------------------------------

The encoder's bridge took its clock from ``xdut.xflash.capture``. That node is a port of pfc_flash,
so inside the channel it is called ``xdut.capture``, and the bridge made a new floating node of the
other name. Every code read 0 (conv bench at tt, 14 CPU-minutes).

Fix: the bridge reads ``xdut.capture``.

Comparator mirrors off by a third
---------------------------------

The comparator's first sinks and the bias cell's copies had unequal widths, and carried about a
third more or less than their ratio. The kit's threshold moves about 25 mV between 2 um and 20 um
devices.

Fix: every mirror of the comparator and of pfc_bias is built of equal unit devices with m.

Trim on a reset node
--------------------

The first trim hung its current on one plate's reset node. rp - rn jumped 46 mV at the strobe, and
resetting the plates through the trim's 3 kOhm resistor slowed their tracking to a 190 ps time
constant, which left memory of the previous level.

Fix: the trim current goes into one source of the preamplifier behind 10 kOhm, and the plates reset
straight to vbr.

Reference followers kicked by the clock
---------------------------------------

Clock feedthrough pushed the reference followers up, and they recovered slowly and differently on
each side. Comparators 1 and 31 were compressed by up to 4 LSB.

Fix: 30 fF on each reference follower's output, and make-before-break switching from the signal to
the reference followers.

Plate release delayed by an NMOS partner
----------------------------------------

An NMOS beside each PMOS reset switch held the latch-side plate until the signal switch had opened,
and left -8 mV on the plates.

Fix: the NMOS is gone, and a half-size dummy on each plate takes back the PMOS's clock feedthrough.

Static trim against a rising signal
-----------------------------------

Without a short across the preamplifier's outputs, the static trim reached the latch five times
stronger than the still-rising signal, 10 mV a step instead of 2.

Fix: the preamplifier's outputs are shorted until the plates have settled, so the signal, the trim
and its own offset start together.

Latch driven from the plates
----------------------------

A StrongARM driven straight from the plates turned its common-mode kick into plus or minus 2.5 LSB
of compression.

Fix: the degenerated preamplifier stays between the plates and the latch.

Unequal loads on the latch's outputs
------------------------------------

NAND gates on the StrongARM's outputs loaded them differently with the held state and biased the
next decision by more than 1.5 mV. Weak reset devices also left the latch's nodes 14 mV apart at
the next strobe, about 1 LSB of memory.

Fix: two equal inverters on the outputs, a write-style latch for q, and full-size resets.

Trim bits falling with the code
-------------------------------

Bit 4 weighed 10 % less than 16 units because of the 1 kOhm pin source and a 20 kOhm isolation
resistor, which left no margin in the carries.

Fix: 6 kOhm of degeneration, a smaller unit current and 10 kOhm of isolation. Every carry is now
positive by at least 0.5 mV (trim bench at tt).

Decision time at LSB/64
-----------------------

The comparator decides in 519 ps at LSB/64 of overdrive against the 350 ps target (decide bench at
tt), 386 to 398 ps at LSB/4 and 350 to 363 ps at 1 LSB. The latch fires about 120 ps after the
strobe and regenerates with a time constant near 40 ps at its mid-rail plateau, and sizing sweeps of
the latch gained no more. The offset before trim, about 2 LSB sigma over four samples of
comparators 1, 16 and 31, is mostly the latch's own, because the latch sees only about 0.38 V/V of
the input when it fires. A longer latch pair made the offset worse. Both stay open
(signoff/pending), since the two pull against each other and against the power.

End comparators' trip points compressed
---------------------------------------

The trim bench at tt read comparator 1 0.43 LSB above its threshold and comparator 31 0.47 LSB
below, a compression of the trip points by 3 % (2.6 to 3.6 % at the other corners, from the same
search of comparators 1, 16 and 31 at zero trim). The conv bench's order of large steps read every
code at tt, because each end level came from the other half of the range and landed just on the
right side of its trip point. A rising ramp of the same 32 levels, now the conv bench's second
record, read levels 1 to 5 one code low and 25 to 30 one code high (11 errors at tt).

Giving the reference followers the signal followers' 12 uA made it worse (0.54 and -0.58 LSB), so
the level shift between the two followers was not the cause. With comparator 1 held at its trip
point, the transient at tt showed every follower kicked by 40 to 60 mV at the strobe, and the
reference follower, 8 uA into its 30 fF and the 21 fF plate, still 14 mV from its level when the
latch fired 125 ps later. Ideal switches in place of the signal switches turned the compression into
a 1.9 % expansion, ideal reference switches left 2.0 % and ideal sinks 2.4 %. The signal switch's
channel charge was therefore the main cause: the share of it that stays on the driven plate after
the sample is recovered too slowly, and it grows as the level falls (gate drive vdd - level - Vt),
so the two sides of an end comparator take different kicks.

- A dummy NMOS on each driven plate, turned on by clkd as the signal switch opens, takes that
  charge back. At 0.65 um the end comparators tripped within 0.1 LSB of their thresholds at all
  five corners (compression -0.45 to +0.57 %). The conv bench then read every code at tt, ff_cold
  and ff_hot in both records, but code 0 read 1 after code 31 at ss_cold (2 errors) and 33 levels
  read one code toward the previous level at ss_hot (35 for the first cut in the same bench).
  The compression had hidden the comparator's memory of the previous level. With a 16 LSB history,
  comparator 16 alone moved its trip point 0.58 LSB toward the previous level at ss_cold and
  1.47 LSB at ss_hot. The plates track with a time constant near 290 ps at ss_hot, and the far
  plates lag the driven plates through the 1.5 um reset switches, which added about half again to
  the memory of the sample.
- Reset switches of 6 um (memory 0.64 LSB at ss_hot) or of 3 um with 16 uA signal followers
  (0.62 LSB) left only code 0 wrong at ss_hot, but the larger reset feedthrough and the stronger
  followers spread the remaining compression over the corners (+1.4 to +1.5 % at ss_hot against
  -0.9 to -1.7 % at ff). The channel at ff_hot compresses more than the comparator alone: with
  -0.5 % alone the conv bench already read 4 errors there, with -1.0 and -1.6 % it read 17 and 19
  (20 for the first cut).
- Kept: 3 um reset switches with 1.4 um dummies on the far plates, and 1.1 um dummies on the
  driven plates. The end comparators trip within 0.1 LSB at tt, ss_cold, ff_cold and ff_hot and
  within 0.3 LSB at ss_hot (expansion of 1.9 %), and the memory with a 16 LSB history is 0.36 LSB
  at ss_cold and 0.86 LSB at ss_hot. The conv bench reads every code in both records at tt,
  ss_cold and ff_cold. At ff_hot it reads every code at its 20 ps largest step, but the row fails
  there: at a finer time step, in runs outside the sign-off, the top levels of the rising ramp read
  one code high, because in the channel the top comparators still trip toward the middle, as the
  item above found. At ss_hot 31 levels of the first record and code 0 of the ramp read
  one code toward the previous level, against 29 and 6 for the first cut in the same bench (28 in
  the first record alone before the ramp and the trtol setting of the last section). The
  comparator's memory at ss_hot is open (signoff/pending).

The trip points and memories above come from the trim bench's deck of comparators 1, 16 and 31,
run by hand with each variant (those runs are not kept), and the error counts from the conv bench
at each corner.

The wider reset switches and the dummies load the far plates, so the sampled gain fell from 0.56
to 0.48 (cmpnoise bench). The trim step, referred to the input, grew with it to 0.174 LSB at ff_hot
against LSB/6, so the bias cell's trim unit is 6 % smaller (60 kOhm in place of 56). The trim rows
now hold at all five corners, with steps of 0.113 to 0.164 LSB and at least 3.71 LSB of range,
where the first cut had 3.48 LSB at ss_cold, a corner its trim bench had not been run at. The noise
estimate rose from 0.111 to 0.121 LSB, the decision time at LSB/64 from 521 to 528 ps and the
offset before trim over the three samples from 2.0 to 2.6 LSB sigma to 2.4 to 2.7 LSB. The clock
tree draws 66 uA more at tt.

Trip points read before the decision
------------------------------------

The first thresholds runs read q 0.7 ns after the clock pin rose, about 0.46 ns after the strobes,
and 557 of 930 outputs were still between the rails, because a decision within 1/32 LSB of the trip
point takes over 0.5 ns. The residual read 0.141 LSB.

Fix: q is read 0.8 ns after the strobes, and outputs still undecided then are counted and printed.
The 1.0 ns read gave no undecided output and a residual of 0.078 LSB at tt, at 12.6 CPU-minutes a
run, too long for four runs.

KLU's retried gmin steps read as failures
-----------------------------------------

On the first KLU runs the model bench stopped at ss_hot, ff_cold and ff_hot. benches/model.py
stopped on any line matching "singular", and KLU prints "Warning: singular matrix: check node" on
gmin steps that it rejects and retries. Sparse prints none, and both finish with the same figures.

Fix: that warning alone is passed over (benches/model.py and pfdmeas/bench.py). A stepping failure
prints "stepping failed" and still stops the bench.

CPU time grows with the machine's load
--------------------------------------

The same Sparse ac deck took about 79 s a run in a whole sign-off on a loaded machine and 20 to 42 s
at a load of 4. The driver's CPU time before and after KLU (176.9 and 34.3 minutes in two whole
runs) was therefore measured at different loads, and single runs of the old and new decks side by
side at one corner give the fair ratios: ac 20.4 to 3.0 s at tt, cm 281 to 52 s, hd3 86 to 8 s.

Codes read one level late
-------------------------

With the capture clock fixed, the conv bench at tt read every level's code as the code of the level
before it (31 errors). The encoder registers d two falling edges after the capture, but d_cosim
hands the Verilog's outputs to ngspice only at its next input event, here the capture clock's rising
edge, 1 ns later. A deck of the encoder alone with a clock and one toggling q showed the same: d
changed between 13.5 and 14.2 ns where the RTL registers it at 13 ns.

Fix: the bench reads d 8 ns after each level's edge, inside the 7.2 to 9.2 ns in which it holds that
level's code at tt.

Trip points beyond the search's window
--------------------------------------

The first whole run of the channel gave no figure for the three mismatch samples of the thresholds
bench: the bisection's window of 4 LSB about each threshold held every trip point at tt, but
comparators 18, 5, 20, 21, 2 and 7 of the three samples tripped outside it, which the bench refuses
rather than report a wrong offset.

Fix: the window is 8 LSB, four times the first cut's offset sigma. Sample 1 then read offsets up to
5.5 LSB, 2.04 LSB sigma, with the comparators beyond the trim's range left 2.25 LSB off.

Whole run over 180 CPU-minutes
------------------------------

Two .ci/run runs on a clean clone, every configuration one after another on all eight cores, took
174 CPU-minutes (3a4a1fb) and 187 (4880c64), the second failing the run's own limit of 180. The
channel took 128 and 142 of them: 63 for the five conv runs and 68 for the four thresholds searches
in the second. Each decision of the search starts from an operating point of the 31 comparators on
the ladder, which took about 40 s with gmin stepping in a mismatch sample (41 s with KLU, 87 s with
Sparse, no faster with nodesets on the latches), and one sample's search that had run past
signoff's 30 minutes in the first run finished in the second. The same decks also took more CPU
time in the second run, on a machine as loaded.

Fix: the search takes 18 decisions instead of 21. The window of the last two codes is a quarter of
an LSB instead of a half (their trip points lie within one step, 0.12 to 0.15 LSB, of the
threshold), so three steps give the same 1/16 LSB, and the trip points before the trim are resolved
to 1/4 LSB. The conv record ends 0.2 ns after its last read, and the sign-off runs on at most four
cores.

The conv record doubled
-----------------------

The rising ramp added 32 levels to the conv record, about 11 CPU-minutes a corner at the old cost,
which would have taken the whole run past 180 CPU-minutes again. The encoder's XSPICE devices make
ngspice lower trtol from 7 to 1 (it prints "Reducing trtol to 1 for xspice 'A' devices"), and 14 ns
of the record then took 1303 time steps against 828 without the encoder. The thresholds search
spent most of a mismatch sample's 20 minutes in operating points, each 40 to 67 s of gmin and
source stepping.

Fix: the conv record sets xtrtol=7, the value of every other deck, which takes about a fifth less
CPU time. With the comparator of the first dummy above, its codes at tt, ss_cold and ss_hot matched
those at trtol 1 level for level. The first cut's comparator, whose end levels sat within a few
hundredths of an LSB of their trip points, read 29, 6 and 4 levels of the first record wrong at
ss_hot, ff_cold and ff_hot, against 28, 12 and 6 in the bench before the ramp at trtol 1. The
thresholds bench finds one
operating point with KLU, writes its node voltages with wrnodev and starts every decision's
operating point from them as nodesets, which converges in about 30 iterations. KLU refuses a nodeset
on the nodes between the ladder's rppd units, so the search runs on the default solver, and the
same seed draws the same mismatch in both runs (the two operating points agreed within 1 uV but
for a floating tail node). The four searches took 21 CPU-minutes in one run here, against 68 in
the whole run of 4880c64, with the same residual at tt. One comparator at tt ended on the other of its last two codes (residual 0.094
against -0.031 LSB), which moved the DNL at tt from 0.065 to 0.127 LSB.
