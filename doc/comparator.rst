Comparator input stage
======================

Each comparator buffers its four inputs with NMOS source followers and subtracts the reference by
charge. While clk is low the latch-side plates of two 21 fF MIM capacitors sit at vbr and their
driven plates follow the signal followers. clk's rise releases the latch-side plates, which is the
sampling instant. The driven plates then move to the reference followers, make-before-break, so the
plates take the reference minus the sampled input. A source-degenerated preamplifier with split tails
follows, its outputs shorted until the plates have settled, then a StrongARM latch and a latch for q.
The trim pushes current into one of the preamplifier's sources, which offsets it by I x Rs/2 whatever
its gm.

The followers are what make the sampled input work at 0.65 V. They shift every level down to
0.1-0.4 V, where NMOS switches with their gates at vdd conduct well even at ss_cold, and the input
sees only a follower's gate, which never changes with the clock. The plates can then be large enough
for kT/C without loading the driver.

We compared three forms at tt, the chosen one as the whole comparator and the two others as front
ends only (a sampling network with its reset, or a four-input degenerated pair with its loads).

==================================== ======================== ======================== ========================
figure                               followers, sampled input direct sampled input     static four-input pair
                                     (chosen)                 (3.8 fF, 0.5/0.5 um TGs) (25 k, 10 uA a tail)
==================================== ======================== ======================== ========================
input capacitance, tracking/holding  3.6 / 3.2 fF             7.2 / 0.8 fF             1.6 fF, constant
own kick, 9.3 k and 10 fF share      0.015 LSB                not run                  not run
gain at threshold, k = 1 against 16  1.02                     about 1 by construction  1.22 (1.71 at ss_cold)
trip shift, 10 mV common-mode gap    0.007 LSB                about 0 by construction  0.07 LSB (0.14 at ss_cold)
headroom at ss_cold (op)             follower sink at 95 mV,  switches 52-57 k um at   tails at 73 mV, in triode
                                     saturated                0.6 V; plate does not
                                                              track a step in 0.7 ns
static current                       75.5 uA, 91 uW at 500    front end none           43 uA for the front end
                                     MHz with its clock
noise, input-referred estimate       0.111 LSB (input stage)  1.5 mV a side at the     not run
                                                              plate, over budget
==================================== ======================== ======================== ========================

- The direct sampled input needs transmission gates at 0.65 V. At ss_cold their on-resistance is
  52-57 kOhm um at 0.6 V, so a 5 fF budget leaves neither the switch width to track nor the
  capacitance for kT/C.
- The static pair keeps a constant input capacitance but has a gain under 0.5 at 100 uW, its tails
  leave saturation at ss_cold and a 10 mV common-mode gap moves comparator 1 by more than LSB/16.
- The chosen form costs the four followers' 40 uA and about 59 transistors a comparator, against the
  35 planned for the flash's CPU time.

The chosen form's figures come from the trim, decide and cmpnoise benches of
signoff/pomflashchannel.toml at tt (``signoff sim signoff/pomflashchannel.toml trim decide cmpnoise
--corner tt``) in the first cut, and the input capacitance, current and ss_cold operating points
from plain ngspice decks of the comparator and its bias cell on the kit's tt and ss_cold libraries.
The two rival front ends were run the same way as plain decks, which are not kept in the project.
