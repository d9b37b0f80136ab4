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

The signal switches leave part of their channel charge on the driven plates after the sample, and
that charge grows as the level falls, so the two sides of an end comparator take different kicks
while the reference followers recover. Left alone it pulled the end comparators' trip points 3 %
toward the middle. A dummy NMOS on each driven plate, turned on as the signal switch opens, takes it
back, and 3 um reset switches let the far plates follow the driven plates more closely, which cuts
the previous level's share of the sample. Comparators 1 and 31 then trip within 0.1 LSB of their
thresholds at tt, ss_cold, ff_cold and ff_hot and within 0.3 LSB at ss_hot (trim bench at zero
trim, each corner). Comparator 16's memory of a level 16 LSB away is 0.36 LSB at ss_cold and
0.86 LSB at ss_hot (the trim bench's deck run by hand with a two-cycle record), still too much at
ss_hot for the conv bench (doc/failures.rst).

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
own kick, 9.3 k and 10 fF share      0.019 LSB                not run                  not run
gain at threshold, k = 1 against 16  1.03                     about 1 by construction  1.22 (1.71 at ss_cold)
trip shift, 10 mV common-mode gap    0.024 LSB                about 0 by construction  0.07 LSB (0.14 at ss_cold)
headroom at ss_cold (op)             follower sink at 95 mV,  switches 52-57 k um at   tails at 73 mV, in triode
                                     saturated                0.6 V; plate does not
                                                              track a step in 0.7 ns
static current                       75.5 uA, 91 uW at 500    front end none           43 uA for the front end
                                     MHz with its clock
noise, input-referred estimate       0.121 LSB (input stage)  1.5 mV a side at the     not run
                                                              plate, over budget
==================================== ======================== ======================== ========================

- The direct sampled input needs transmission gates at 0.65 V. At ss_cold their on-resistance is
  52-57 kOhm um at 0.6 V, so a 5 fF budget leaves neither the switch width to track nor the
  capacitance for kT/C.
- The static pair keeps a constant input capacitance but has a gain under 0.5 at 100 uW, its tails
  leave saturation at ss_cold and a 10 mV common-mode gap moves comparator 1 by more than LSB/16.
- The chosen form costs the four followers' 40 uA and 61 transistors a comparator, against the 35
  planned for the flash's CPU time.

The chosen form's kick, gain ratio, trip shift and noise come from the trim and cmpnoise benches of
signoff/pomflashchannel.toml at tt (``signoff sim signoff/pomflashchannel.toml trim cmpnoise
--corner tt``) on the present comparator. Its input capacitance, current and ss_cold operating
points come from plain ngspice decks of the first cut's comparator and its bias cell on the kit's tt
and ss_cold libraries, which the dummies and the wider reset switches did not touch: the followers,
their sinks and the input are unchanged. The two rival front ends were run the same way as plain
decks, which are not kept in the project.
