# pomflashdriver

This project holds two blocks on IHP SG13G2 for one channel of a time-interleaved wireline ADC.
pomflashdriver is the signed-off programmable-gain driver between the track-and-hold and a 5-bit
flash. pomflashchannel carries it into the whole channel: the driver, 31 comparators with a
6-bit offset trim each, the reference ladder, the clock buffers and a SystemVerilog encoder,
converting at 500 MS/s. The channel is a first cut. Its locked rows run at every corner and its
own rows at typical, its flash is simulated from the schematics, and its open items are in
signoff/pending.

## pomflashchannel

The track-and-hold stays outside, so the channel's input is a held level from a 50 ohm source that
changes every 2 ns with 30 ps edges. The driver settles within 0.75 ns, and the comparators sample
1.0 ns after each edge plus the clock buffers' delay. Comparator k compares the driver's
differential output with tap k − tap 32−k of one rppd ladder, so its threshold is (k − 16) LSB with
1 LSB = 15.625 mV and a full scale of 500 mVppd. The 31 decisions form a thermometer code, and the
encoder captures it on clk's falling edge, counts its ones in two stages and registers d[4:0].

```
 inp ─50Ω─┐                        flashp/flashn (pi wiring)      q31..q1
 inn ─50Ω─┤ pomflashdriver ──────────────┬─► pfc_comparator 1 ─┐    ┌─────────────┐
          │ g4..g0, pd                   ├─► ...               ├───►│ pfc_encoder │─► d[4:0]
          └──────────────────────────────┴─► pfc_comparator 31 ┘    │ (RTL)       │
  pfc_ladder: 32 rppd segments, 1 pF a tap, full scale          ▲   └──────▲──────┘
              vcmref x 32/83.2, midpoint on the sensed input CM │          │
  pfc_bias: irefl to the followers', reset and trim lines ──────┘          │
  clk ─► pfc_clock ─► 31 strobes, capture clock ────────────────────────────┘
```

Each comparator buffers its input and its two references with NMOS source followers. While the
strobe is low, the plates of two 21 fF MIMs follow the signal followers and their far plates sit at
a reset level. The strobe's rising edge releases the far plates, which is the sampling instant,
and the driven plates then move to the reference followers, so the plates carry the reference
minus the sampled input. A degenerated preamplifier, a StrongARM latch and a latch for q follow.
The driver's output sees only the followers' gates, about 3.5 fF a comparator in both clock
phases, so the strobe no longer draws charge from it, and every latch decides near zero whatever
its threshold. A dummy switch on each driven plate takes back the signal switch's channel charge,
which depends on the level and would otherwise pull the end comparators' trip points 3 % toward
the middle. The trim pushes a current into one source of the preamplifier. Its unit is set in
pfc_bias by an amplifier that holds vcmref across an rppd, so the step, unit current times the
preamplifier's rppd degeneration, does not follow the sheet resistance. doc/comparator.rst records
the trade against a directly sampled input and a static four-input pair.

The ladder's full scale is vcmref times a ratio of 2 by 2 um rppd units. An amplifier holds vcmref
across 83.2 units, and a PMOS copy of that current runs through the 32-unit string. A second
amplifier moves the whole string so that its midpoint follows the common mode sensed at the
flash's input through two 195 kOhm rhigh resistors, which keeps the gap between the input and the
references near a millivolt.

### Ports

SPICE order of `pomflashchannel`: `inp inn vcmref iref irefl g4 g3 g2 g1 g0 pd clk t1_5 … t1_0 …
t31_5 … t31_0 q1 … q31 vdd vss`. The encoder, rtl/pfc_encoder.sv, has the ports
`rst_n clk q[31:1] d[4:0]`.

| Port | Direction | Level | Meaning |
|---|---|---|---|
| inp, inn | input | 0.9 V common mode | held level from the track-and-hold, 50 ohm source |
| vcmref | input | 0.65 V | the driver's output common mode, and the ladder's full-scale reference |
| iref | input | 100 uA into the pin | the driver's reference current |
| irefl | input | 100 uA into the pin | the flash's reference current |
| g4..g0, pd | input | 0 or vdd, static | gain code and power-down, as in the driver; pd also stops the flash's clock |
| clk | input | 0 to vdd, 500 MHz, 30 ps edges, 50 ohm source | the comparators sample on its rising edge |
| tk_5..tk_0 | input | 0 or vdd, static | trim of comparator k: tk_5 high raises the trip point, tk_4..tk_0 its magnitude in steps |
| qk | output | 0 or vdd | high while inp − inn (through the driver) lay above threshold k at the last strobe |
| rst_n, d[4:0] | encoder | digital | synchronous reset, active low; the number of high q, two and a half periods after the strobe |

The trim codes come from the chip's configuration registers, so every bench drives them as static
pins through 1 kOhm. cells/pfc_flash.sp, cells/pomflashchannel.sp and the benches' trim harness
are written by scripts/channel_netlist.py (make netlists), and the flash's comparator row is not
drawn, so its wires are estimated there (1.2 fF of input wire at each comparator).

### Trim search

pfdmeas/trim.py holds the trim search, which the thresholds bench runs on all 31 comparators at
once in one ngspice session (so that a sample's mismatch holds), each comparator fed from 31 times
the driver's output resistance (9.3 kOhm) loaded with 10 fF. The sign comes first, from the
decision at code 0 with the input at the comparator's threshold. The five magnitude bits follow as
a binary search from the top, each kept while the trip point stays on the side that the sign chose,
and the search ends on whichever of the last two codes leaves the trip point nearer the threshold,
both found by bisection, 18 decisions in all. The trip points before the trim are resolved to
1/4 LSB within 8 LSB of their thresholds, and the last two codes' to 1/16 LSB within a quarter of an
LSB (or to 2 LSB within 8 LSB for a comparator left at the end of the trim's range). Each decision
starts from an operating point at its level and reads q 0.8 ns after the strobe, so it carries no
memory of the one before. Every operating point starts from the node voltages of one found at the
start of the run, which saves a mismatch sample's gmin and source stepping.

### Results

Figures from the whole sign-off run of signoff/pomflashchannel.toml (signoff 1.6c) in .ci/run of
commit eb53836 on a clean clone, the driver's cells extracted and the flash's cells schematic. The
run of 22cdb36, with the core as drawn now, gave the same figures. The channel ends SIGNOFF OPEN,
every failing row listed in signoff/pending. The figures at the other corners and of every sample
are in doc/results.rst.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt (code errors, 32 held levels at 500 MS/s in steps of half the full scale and as a rising ramp, code 31, trims at zero) | 0 | 0 | tt | met |
| function | 0 | 32 | ss_hot (0 at tt, ss_cold and ff_cold; 0 at ff_hot at the conv bench's 20 ps largest step, but the row fails there, the rising ramp's top levels reading one code high at a finer step) | missed, pending |
| ladder_stability (worst amplifier of the ladder) | ≥ 55 deg | 64.2 deg | ss_cold | met |
| model_trip, logic_bench, logic_reset, flow_violations, flow_slack_slow, flow_slack_fast | | | | not built, pending |

The channel's own targets, at tt unless a row names its corners or samples:

| Own row | Target | Worst | Where | Status |
|---|---|---|---|---|
| channel_power_own (driver and flash converting) | ≤ 13 mW | 14.36 mW | tt | missed, pending |
| offset_sigma_own (before the trim) | ≤ 0.75 LSB | 2.65 LSB | 3 samples (2.40 to 2.65) | missed, pending |
| residual_own (after the trim search) | ≤ 0.125 LSB | 0.094 LSB | tt | met |
| residual_own_mismatch | ≤ 0.125 LSB | 3 LSB | 3 samples (3 in each) | missed, pending |
| dnl_own, inl_own (after the trim) | ≤ 0.25 LSB | 3.05, 3.03 LSB | 3 samples | missed, pending |
| cin_own (flash input a side, both clock phases) | ≤ 200 fF | 147 fF | tt | met |
| ladder_full_scale_own | 490 to 510 mVppd | 498.8 mVppd | ss_hot | met |
| ladder_midpoint_own (tap16 against the sensed input common mode) | ≤ 2 mV | 1.13 mV | ff_hot | met |
| ladder_sense_load_own, ladder_sense_resistance_own | ≤ 5 fF, ≥ 100 kOhm | 2.9 fF, 122 kOhm | ss_hot, ff_hot | met |
| ladder_kick_own (tap moved by the strobes) | ≤ LSB/16 | 0.016 LSB | tt | met |
| clock_skew_own (31 strobes) | ≤ 10 ps | 0.02 ps | tt | met |
| clock_power_down_own (strobes with pd high) | ≤ 50 mV | 0.015 mV | tt | met |
| trim_step_min_own, trim_step_max_own | 0.1 to 0.167 LSB | 0.122 to 0.155 LSB | tt | met |
| trim_range_own | ≥ 3.5 LSB | 4.10 LSB | tt | met |
| cm_shift_own (10 mV common-mode gap) | ≤ LSB/16 | 0.024 LSB | tt | met |
| gain_ratio_own (comparators 1 and 31 against 16) | ≤ 2 | 1.03 | tt | met |
| kick_own (own share of the driver's output against a stiff source) | ≤ LSB/8 | 0.019 LSB | tt | met |
| decide_own (LSB/64 to 1 LSB of overdrive) | ≤ 350 ps | 528 ps | tt | missed, pending |
| flip_own (late full-scale opposite step) | 0 | 0 | tt | met |
| cmpnoise_own (followers and plates, an estimate from .noise) | ≤ LSB/8 | 0.121 LSB | tt | met |

The conv bench runs both records in one transient: the 32 levels in an order whose neighbours lie
about half the full scale apart, then the same levels as a rising ramp, each arriving from just
below its lower threshold. It prints the errors of each record (step_errors, ramp_errors) and
their sum (code_errors), which the function rows judge.

The trim, decide and cmpnoise benches take comparators 1, 16 and 31 alone on an ideal divider,
each from its own share of the driver's output. Run at the other corners outside the sign-off
(`signoff sim signoff/pomflashchannel.toml trim --corner ss_cold,ss_hot,ff_cold,ff_hot` and decide
at ss_hot, ff_cold and ff_hot), the trim rows held at every corner (steps 0.113 to 0.164 LSB, range
at least 3.71 LSB at ss_cold, common-mode shift at most 0.054 LSB, gain ratio at most 1.07). With
the trims at zero, comparators 1 and 31 tripped within 0.1 LSB of their thresholds at every corner
but ss_hot, where they tripped 0.30 and 0.27 LSB outside them. The decision took 392 to 626 ps,
with 0.29 LSB of hysteresis at ss_hot against 0.06 to 0.07 LSB at ff. The decide bench does not
run at ss_cold, where its trip points fall outside its window. The function row misses at ss_hot,
where the memory of the previous level moves the decisions, and at ff_hot, where in the channel the
top comparators trip toward the middle with the trims at zero: the top levels of the rising ramp
read one code high there at a finer time step than the conv bench's 20 ps largest step, in runs
outside the sign-off, and read right at 20 ps (signoff/pending).

The comparator's offset before the trim, about 2.5 LSB sigma, is mostly the StrongARM's own, and
it leaves some comparators of every sample beyond the trim's 4.1 LSB range, so the residual, DNL
and INL over the samples are far from their targets. At tt, with no mismatch, the search leaves
every trip point within 0.094 LSB of its threshold.

The channel's sign-off took 80 CPU-minutes in that run (see Use).

## pomflashdriver

pomflashdriver is a fully differential programmable-gain driver on IHP SG13G2. It sits between the
track-and-hold and the 5-bit flash in one channel of a time-interleaved wireline ADC. It is an
open-loop, source-degenerated sg13_lv NMOS pair with split tails and rppd loads. A common-mode loop
(rppd sense resistors, a differential-pair error amplifier and PMOS injection at the outputs) holds
the output common mode on the 0.65 V reference.

The 5-bit code sets the gain through two arrays whose steps run opposite ways. An rppd
degeneration array between the two sources raises Gm = gm/(1 + gm·Rs) with the code, and its
relative steps shrink as the code rises. An input attenuator hangs one 123 fF MIM on each gate for
every unit of a low bit, so the coupling divider loses (31 − k) units and its relative steps grow
with the code. Together they give steps of 0.21 to 0.39 dB over a range of 8.5 to 8.8 dB. The
attenuator's PMOS switches return to vr, a node 0.17 to 0.22 V under vdd. A low bit gives them
nearly the whole supply as gate drive, and a high bit holds them at a positive Vgs, so that an off
unit stays off down to the high-pass corner at the hot corners.

The inputs are AC-coupled. A DC-coupled gate at the 0.9 V input common mode leaves the pair no drain
headroom at ff_hot (doc/design_review.rst), so the gates are biased from a replica that holds the
pair's sources near 0.25 V at every corner. Each degeneration unit is two rppd halves with its
switch between them, at the differential null, and a MIM across each half. The switched units
carry larger MIMs than the fixed ones (4 x 13.8 against 2.7 x 2.4 um), so the source zero falls as
the code rises. The mid codes need that lead against the pole of the 50 ohm source on their
attenuator load, while code 0, where the tails' capacitance already lowers the zero, needs less.

```
            vdd ──┬────────────┬────────────┬────────────┐
                  RL           RL           Mi1          Mi2      (gates: vcmfb)
        outn ─────┤            ├──── outp   │            │
                  M1 ◄─ gp     M2 ◄─ gn     outn         outp
                  │            │
                  s1 ─[degeneration units g4..g0, MIM across each half]─ s2
                  │            │
                  Mt1          Mt2  ◄── gate line from the iref mirror
                  vss          vss

   inp ─┤├─ gp ─463k─┬─463k─ gn ─┤├─ inn      (vgcm from the replica bias)
                    vgcm
   gp ─┤├─ a ─ PMOS to vr (on while its bit is low), 2^k units for bit k, the same on gn
   a ─ long PMOS to vr while pd is high, one for each bit node
   vr: rppd from vdd, 13 uA to vss from the reference mirror, 1 pF to vdd
   outp ─Rcm─┬─Rcm─ outn      cms ─► error amplifier ◄─ vcmref ─► vcmfb (Cc to vdd)
             cms
```

### Ports

SPICE order of `pomflashdriver`: `inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd vss`.

| Port | Direction | Level | Meaning |
|---|---|---|---|
| inp, inn | input | 0.9 V common mode | from the track-and-hold, AC-coupled inside |
| outp, outn | output | vcmref common mode | to the flash; v(outp) − v(outn) = +A(code)·(v(inp) − v(inn)) |
| vcmref | input | 0.65 V | common-mode reference |
| iref | input | 100 µA into the pin | reference current, sourced from vdd |
| g4..g0 | input | 0 or vdd, static | gain code, g4 is the MSB |
| pd | input | 0 or vdd, static | power-down, active high |
| vdd, vss | supply | 1.14 to 1.26 V | sg13_lv devices only |

### Power-down

With pd high the tails, the error amplifier and the main replica carry no current, the injection
devices are held off and the outputs rise to vdd through the loads. The reference current keeps
flowing into iref. A keeper, a tenth of the replica with a tenth of its feed, holds vgcm, so the
gates stay on their resistors at their active bias and follow the input while pd is high. The
attenuator switches follow the code in both modes, and a long PMOS from each switch node to vr,
on while pd is high, brings the off units' nodes to vr, so that the first lower code after a
power-up does not kick the gates. Hold pd high through power-up and for five code-0 gate time
constants after it (13 to 36 us over the corners). The datasheet gives the figures at every
corner. In the pd bench of the whole sign-off run at each corner, on the extracted cells, the driver drew
0.58 to 0.70 % of its active supply current with pd high (1.60 % at ff_hot, where the tails leak)
and woke within 83 to 105 ns at codes 0 and 31, with pd falling at the crest or at a zero crossing
of a full-scale tone.

### Results

Figures from the whole sign-off in the .ci/run of commit 22cdb36 on a clean clone (signoff 1.6c,
`signoff run` of every configuration in signoff/) on four of eight cores. Its cells and the
driver's benches are those of this commit. Every bench simulates the extracted netlists of all
four cells, each folded by layout/merge.py. Every deck but noise and cmloop runs on ngspice's KLU
solver, which ran them three to seven times faster than the default solver. KLU alone moved no figure of a
whole sign-off by more than 3e-4 of itself. The hd3 bench's settling, cut from 16 tone cycles to 4,
moved HD3 by 0.016 dB at most and model_hd3 from 0.825 to 0.813 dB.
model_hd3 compares the Verilog-A model with that same netlist, and core_bandwidth is the core's
analog configuration's row on the extracted core alone.
Every row of the specification is met at every corner and temperature, and the four planted
circuit faults and the layout fault are caught. signoff/pfd_core.toml and the three leaves'
configurations end SIGNOFF PASS, and signoff/pomflashdriver.toml ends SIGNOFF OPEN, with one own
target of the power-down mode listed in signoff/pending. doc/results.rst has every row at every
corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt (gain at 245 MHz, 500 mVppd) | ≥ 6 dB | 7.18 dB | tt | met |
| function | ≥ 6 dB | 6.34 dB | ff_hot | met |
| hd3 | ≤ −40 dBc | −52.9 dBc | ff_cold | met (also the −46 dBc stretch) |
| bandwidth (code 31) | ≥ 1.5 GHz | 2.01 GHz | ff_cold, −20 C | met |
| core_bandwidth (analog configuration) | ≥ 1.5 GHz | 2.05 GHz | ff_cold, −20 C | met |
| gain_code0 | ≤ 0 dB | −0.95 dB | ss_cold, −20 C | met |
| gain_code31 | ≥ 6 dB | 6.39 dB | ff_hot, 105 C | met |
| gain_step_min | ≥ 0.01 dB | 0.205 dB | ff_hot, 105 C | met |
| gain_step_max | ≤ 0.5 dB | 0.387 dB | ss_hot, −20 C | met |
| noise (1 MHz to 2 GHz) | ≤ 0.6 mV | 0.279 mV | ss_cold | met |
| cm_error | ≤ 20 mV | 6.90 mV | ss_hot | met |
| cm_phase_margin | ≥ 55 deg | 64.7 deg | ff_cold | met |
| startup | ≤ 20 mV | 4.78 mV | ss_cold | met |
| power | ≤ 13 mW | 7.39 mW | tt | met |
| cm_error_mismatch (20 samples) | ≤ 20 mV | 8.23 mV | tt | met |
| gain_step_min_mismatch (20 samples) | ≥ 0.01 dB | 0.212 dB | tt | met |
| gain_step_max_mismatch (20 samples) | ≤ 0.5 dB | 0.382 dB | tt | met |
| offset_stretch (sigma, 30 samples) | ≤ 4 mV | 5.13 mV | tt | missed (stretch) |
| model_hd3 | ≤ 3 dB | 0.81 dB | ss_cold | met |

The offset stretch goal read 6.94 mV before the leaves were drawn, 5.74 mV before the power-down
devices were added, 5.16 mV with the leaves drawn but their fingers not yet folded, and 5.67 mV
with them folded (the run of 4880c64). Each change brought other devices into the draws, and the
30 offsets of the folded run correlated at 0.27 with those of the unfolded run, which is the same
circuit, so the figure moves mostly with the draws (doc/failures.rst). Magic extracts the core as
drawn now with its devices in another order than in the run of 4880c64, so the draws fall on other
devices again. The same holds for the common-mode error over 20 samples (6.04 mV in the run of
4880c64), whose nominal figure is unchanged.

The configuration also judges our own targets. Some are tighter than the specification so that
the crossed corners and the layout have room, some hold every code to what the specification asks
of code 31, and some judge the power-down mode. They are not locked. The thinnest margins are HD3
at code 0 at ff_cold and the high-pass corner at ff_hot and 105 C.

| Own row | Target | Worst | Where |
|---|---|---|---|
| hd3_code0 (HD3 at code 0) | ≤ −50 dBc | −50.7 dBc | ff_cold |
| hd3_own | ≤ −50 dBc | −52.9 dBc | ff_cold |
| gain_code0_own | ≤ −0.3 dB | −0.95 dB | ss_cold, −20 C |
| gain_code31_own | ≥ 6.3 dB | 6.39 dB | ff_hot, 105 C |
| gain_step_min_own, also over 20 samples | ≥ 0.05 dB | 0.205 dB | ff_hot, 105 C |
| gain_step_max_own, also over 20 samples | ≤ 0.45 dB | 0.387 dB | ss_hot, −20 C |
| bandwidth_own | ≥ 1.6 GHz | 2.01 GHz | ff_cold, −20 C |
| core_bandwidth_own (extracted core alone) | ≥ 1.6 GHz | 2.05 GHz | ff_cold, −20 C |
| bandwidth_codes_own (least of the 32 codes) | ≥ 1.5 GHz | 1.71 GHz | ff_hot, −20 C |
| peak_own (rise of any code above its 10 MHz gain) | ≤ 1 dB | 0.41 dB | ss_cold, 105 C |
| flat245_own (any code at 245 MHz against 10 MHz) | ≤ 0.3 dB | 0.13 dB | ss_cold, 105 C |
| lowfreq_own (any code at 1 MHz against 10 MHz) | ≤ 0.1 dB | 0.035 dB | ff_hot, 105 C |
| highpass_own (highest high-pass corner of the 32 codes) | ≤ 100 kHz | 90.5 kHz | ff_hot, 105 C |
| settle_own (full-scale step to 7.8 mV, codes 0, 16 and 31) | ≤ 750 ps | 637 ps | ss_cold |
| startup_gate_own (gate against vgcm after five gate time constants) | ≤ 5 mV | 0.79 mV | ff_hot |
| cm_error_own | ≤ 15 mV | 6.90 mV | ss_hot |
| pd_current_tt_own (supply current with pd high) | ≤ 1 % | 0.61 % | tt |
| pd_current_own | ≤ 2 % | 1.60 % | ff_hot |
| wake_own (codes 0 and 31, pd falling at the crest or a zero crossing) | ≤ 1 us | 105 ns | ss_cold |
| wake_cm_own (output common mode 1 us after wake) | ≤ 20 mV | 4.71 mV | ss_cold |
| keeper_own (vgcm with pd high against active) | ≤ 10 mV | 6.76 mV | ss_hot |
| powerup_step_own (gates' common mode when the code falls after power-up) | ≤ 10 mV | 22.8 mV | tt, missed |

powerup_step_own is missed and stands in signoff/pending with its cause: the switches that turn
on when the code falls draw their channel charge from the gates for a few nanoseconds, and 0.5 us
later the gates are back within 3.1 mV at tt and 0.9 mV at ss_cold (doc/failures.rst).

Each leaf's configuration judges one own row on that cell alone, from its extracted netlist at
the five corners.

| Configuration | Own row | Target | Worst | Where |
|---|---|---|---|---|
| pfd_couple | gate_loss_own (gate over input at 1 GHz, 1 pF gate load) | ≤ 1.65 dB | 1.55 dB | ff_cold |
| pfd_cmsense | cms_error_own (cms against the outputs' mean, outputs 125 mV a side apart) | ≤ 1 mV | 0.00006 mV | ff_cold |
| pfd_bias | bias_levels_own (vbn and vgcm against the schematic, pd low and high) | ≤ 2 mV | 0.0002 mV | ff_hot |

The gain spans 8.5 to 8.8 dB from code 0 to code 31 at each corner and temperature on the
extracted cells, with steps of 0.21 to 0.39 dB (the ac runs of the same sign-off run), and 8.8 to
9.1 dB on the schematic (doc/gain_law.rst). The planted faults are a layout fault caught by
LVS, a bias-diode fault caught by the power row, a sense-resistor fault caught by the function row,
an attenuator bit slip caught by the gain_step_min row, and the replica's switch driven by pd
instead of its complement, caught by the keeper_own row. Each circuit fault is made in the
schematic and in the layout script of its cell, so that LVS still matches and the benches
simulate the faulty cell extracted.

Outside CI, `make crossed` runs the hd3, ac, cm, cm_op, cmloop, noise, startup, step, pd and
powerup benches once at 13 crossings of supply, temperature and the kit's MOS, resistor and
capacitor corners that the locked corners leave out (benches/crossed_corners.toml), on the
extracted cells and without mismatch, before the leaves' fingers were folded (which moved no
nominal figure of the whole sign-off but the power-up step, by 0.2 mV). It took 38 min on 8 cores, beside `make plots`, `make
model-sweep` and five cmt runs, and the cm_op run at ss_cold_bcs was run again after the bias
cell had been redrawn during it for two minutes with other Metal2 on its lone gates. Its table is
doc/crossed_corners.rst. Every row of the specification holds at every crossing, and so do the
own rows on every code and of the power-down mode: the least bandwidth of any code is 1.65 GHz
(ff, 1.26 V, −20 C, bcs rppd and wcs MIMs), the slowest step settles in 701 ps (ss, 1.14 V, 105 C,
wcs rppd and bcs MIMs), the wake takes 106 ns at most and the keeper sits 7.1 mV from vgcm at
most. gain_code0 is −0.70 dB worst (ss with 1.26 V and −20 C), and the thinnest margins are
function, 6.17 dB, and gain_code31, 6.22 dB, at ff with 1.14 V and 105 C. Three own targets miss
there, listed in signoff/pending with their measured cause: HD3 at code 0 (−46.1 dBc) and at
code 31 (−47.8 dBc) with wcs passives, where the pair's drain headroom is least, and the code-31
margin of 6.3 dB (6.22 dB, and 6.24 dB at fs and 105 C).

The low codes load the track-and-hold more, because the attenuator hangs 3.4 to 4.2 pF on each
gate at code 0 (over the MIM corners) behind the 6.2 pF coupling capacitor. The datasheet gives
the input capacitance, the bandwidth of every code, the settling of codes 0, 16 and 31 at every
corner and the low-frequency response.

## Use

The tools are ngspice 45 with the kit's OSDI models and d_cosim, Icarus Verilog, OpenVAF,
KLayout 0.30, Magic and netgen, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3
with venv, and `signoff`. The Makefile installs numpy and pytest into build/venv, whose bin/ leads
the path of every target, because Debian's python3 refuses installs into itself. matplotlib goes
there too, for `make plots` and `make model-sweep` only. The project needs
`signoff`: it runs every bench at every corner on the extracted cells, checks each layout's DRC
and LVS, and judges each figure against the locked limits. Only a last
line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, and SIGNOFF FAIL means that something failed that is not.

Run every bench of the driver and of the channel at tt, which draws every cell of the driver and
extracts it first:

    make tt

Every bench runs and prints its figures, and the benches with a missed row are listed at the end.
Pass the tests of the measurement and netlist code, and the spacing beside wide lines on the drawn
cells, which it draws first:

    make test

| Target | What it does |
|---|---|
| `make layout` | draws the four cells (build/layout/CELL.gds) and their picture, doc/layout.png |
| `make extract` | extracts the drawn core through signoff and folds its repeated fingers (build/extracted/) |
| `make signoff` | the whole sign-off of every configuration in signoff/ |
| `make headroom` | the headroom tables in doc/ |
| `make budget` | the gain budget table, doc/gain_budget.rst, and the gain law of every code at every corner and temperature, doc/gain_law.rst (also `make gain-law`) |
| `make switch-sweep` | bandwidth, code 0 and response shape against the attenuator switch width, outside CI (doc/switch_sweep.rst) |
| `make model` | compiles the Verilog-A model (build/model/pomflashdriver.osdi) |
| `make model-sweep` | HD3 against output swing at codes 0, 16 and 31 and the gain of every code on the model fitted at tt (doc/model_sweep.rst) |
| `make plots` | the datasheet curves in doc/plots/ |
| `make pd-branches` | every branch of the supply current with pd high at ff_hot and tt (doc/pd_branches.rst) |
| `make results` | doc/results.rst, every row at every corner from the last whole sign-off run |
| `make crossed` | the short benches at the crossed corners, outside CI (doc/crossed_corners.rst) |
| `make netlists` | the flash's and the channel's structural netlists and the benches' trim harness, from scripts/channel_netlist.py |
| `make build/rtl/pfc_encoder.vvp` | the encoder's RTL compiled by Icarus for the channel's benches (part of `make all`) |

`.ci/run` installs what it needs, builds, runs the tests and the whole sign-off (the six
configurations one after another, each on at most four cores), and prints signoff/pending, the
sign-off's wall time and the CPU time of each configuration and of the whole run, which must stay
under 180 minutes so that CI fits in 120 minutes on a 2-core machine. Its run of commit eb53836 on a
clean clone with an empty HOME, on four of eight cores, took 110 CPU-minutes (6587 s) and 31 minutes
of wall time: the channel 80, the driver 23, the core and leaves 5, and the build and tests 2. CPU
time grows with the machine's load, and two earlier whole runs on all eight cores took 174 and 187
CPU-minutes, before the thresholds search started its operating points from nodesets.

xschem/pomflashdriver.sym is the driver's symbol for a channel schematic. Its pins follow the
SPICE order, and its netlist line calls the hand-written subcircuit, whose five cell files it
includes from cells/. xschem/pomflashdriver_tb.sch places it with the harness's loads (50 ohm
sources, the wiring and the flash's 200 fF on each output), the kit's models and an operating
point and ac run at code 31. Run xschem in xschem/ (its xschemrc finds the symbol there), and
ngspice beside the kit's .spiceinit. tests/test_symbol.py netlists the testbench with xschem in
batch mode, compares the driver's instance line with the SPICE order, catches a symbol whose
outputs are declared the other way round (tests/faults/symbol_swapped_outputs.patch), and runs
the testbench's operating point, where both outputs sit within 20 mV of vcmref.

## Layout

Every cell is drawn by its own KLayout script in layout/ from the kit's PCells, and
layout/draw.py holds the primitives that the four scripts share (boxes, via arrays, stacks,
tracks and risers, pins, PCell placement and the transistor rows). The top level, which only
joins the four cells, is not drawn, so the wires between the cells are estimated as capacitors in
cells/pomflashdriver.sp.

| Cell | Script | Size | Area |
|---|---|---|---|
| pfd_core | layout/pfd_core.py | 327 x 179 um | 58,627 um2 |
| pfd_couple | layout/pfd_couple.py | 132 x 152 um | 20,108 um2 |
| pfd_cmsense | layout/pfd_cmsense.py | 5.2 x 40 um | 208 um2 |
| pfd_bias | layout/pfd_bias.py | 43 x 30 um | 1,272 um2 |

The areas are signoff's CELL.area_um2 of each cell's bounding box, from the whole sign-off run
named under Results.

In pfd_core the degeneration units stand in one
mirrored row of 49 columns with a dummy at each end, the tails in four interdigitated rows with
dummies, the pair as a common-centroid row with dummies, and the loads side by side above it with
the injection row. The input attenuator is two arrays of five rows beside the pair, the gp array on
the left and the gn array its mirror image, with the bits interleaved and a dummy at each end of
every row. The gates reach the MIMs' top plates, and the switch-side wiring lies on the bottom
plates, so that it does not load the gates. The error amplifier and the compensation capacitor
sit above the injection row. The attenuator's return vr is an rppd standing under Cc and a 1 pF
MIM beside Cc, and a 3 um link on Metal3 and Metal4 joins the two arrays' vr. Its sink is in the
bias cell. The power-down returns, five long PMOS for each array, stand in the channels past the
arrays' outer ends with a tap at each end, and pdb reaches them on a lane over the arrays' top
rows.

pfd_couple is mirrored about a column of its four gate resistors (a dummy at each end), with
vgcm at their common lower end. The two coupling MIMs stand on either side with their bottom
plates (Metal5) on the inputs, so that the plates' 35 fF to the substrate loads the 50 ohm source
and not the gates, and each gate reaches its MIM's top plate over a short tab. pfd_cmsense is the
two sense resistors side by side between two dummies, with cms on the axis. In pfd_bias the
reference diode and the tails' mirror device are interdigitated with 5 um fingers at 1 um (the
tails' finger), the small copies for the keeper and the vr sink at the centre and a dummy at each
end. The PMOS feed and the keeper's feed form a second row in the same way, and the replica and
keeper devices, the power-down switches and the inverter stand in a row between them, the
replica beside its resistor and the keeper's resistor in a lane of its own.

signoff/pfd_core.toml, signoff/pfd_couple.toml, signoff/pfd_cmsense.toml and
signoff/pfd_bias.toml check DRC, LVS and capacitance extraction of each cell and judge one row on
that cell alone: the code-31 bandwidth of the core, the gate loss at 1 GHz of the coupling into
the code-31 gate load, the common-mode error at cms with the outputs 125 mV a side apart
(static and as a 1.5 GHz tone), and vbn and vgcm of the drawn bias cell against its schematic
with pd low and high.

signoff's drc runs the kit's KLayout deck, which measures the spacing beside wide lines (M1.e,
M1.f, Mn.e and Mn.f: 0.22 to 0.24 um beside a line wider than 0.3 or 0.39 um over more than 1 um,
and 0.6 um beside a line wider than 10 um over more than 10 um) from each metal to its own wide
part. Where both lines are wide, each one's own wide copy shields that measurement, so the deck
misses a break between two wide lines. layout/spacing.drc checks the four rules on Metal1 to
Metal5 with the kit's values and a transparent measurement, and tests/test_spacing.py runs it on
the four drawn cells, which pass, and on a case of four pairs of Metal3 lines
(tests/cases/wide_spacing.py), of which it must flag the two 0.23 um apart over 6 um, a 0.3 um and
a 0.5 um line beside a 1.14 um line. The kit's deck flags only the first of these.

Every track that carries more than 1 mA is held to half of the average current density that the
kit's technology LEF gives its metal, that is 1 mA per um of Metal2 to Metal5, 0.5 mA per um of
Metal1 and 0.2 mA a via cut. The currents are from an ngspice operating point of the whole driver
at ff_cold (codes 0 and 31 alike), which has the largest currents: 2.97 mA in each pair and tail
device, 1.86 mA in each load, 1.11 mA in each injection device and 6.03 mA in vdd and in vss.

| Net | Layer | Where | Current | Width |
|---|---|---|---|---|
| s1, s2 | Metal3 with Metal2 under it | pair row, to the end risers | 1.55 mA | 0.84 + 0.84 um |
| s1, s2 | Metal4 | end risers, pair row down to the tails | 1.55 mA | 2.0 um |
| outn, outp | Metal3 with Metal5 over it | pair row, each side of the riser | 1.48 mA | 0.84 + 0.84 um |
| outn, outp | Metal4 | risers, pair row to the loads | 2.97 mA | 3.2 um |
| outn, outp | Metal4 | same risers, loads to the injection row | 1.11 mA | 3.2 um |
| outn, outp | Metal1 to Metal4 stack | output end of each load, 18 cuts a level | 1.86 mA | 3.96 um |
| vdd | Metal1 to Metal3 stack | vdd end of each load, 18 cuts a level | 1.86 mA | 3.96 um |
| vdd | Metal3 | track over the loads | 1.86 mA | 2.0 um |
| vdd | Metal4 | two risers to the loads and the injection row | 2.97 mA | 3.2 um |
| vdd | Metal5 | top bus with the pin, and Cc's bottom plate | 6.03 mA | 7.0 um |
| vss | Metal4 | bus in the left channel, tails to the pin | 6.03 mA | 6.5 um |
| vss | Metal3 | tail rows, to the bus | 1.48 mA | 1.54 um |

s1 and s2 in each tail row carry 0.74 mA, vr carries 13 uA, and the attenuator and degeneration
tracks carry no DC.

Magic extracts every finger and unit as its own instance, about 1,250 of them in the core and 61
transistors in pfd_bias. layout/merge.py folds instances with the same nodes and parameters into
one with m, which the kit's models multiply, so the folded netlist is the same circuit and
simulates faster (about six times for the core, and pfd_bias's transistors become 29 instances).
Every configuration simulates the folded netlists (the `extracted` key). The kit draws the mismatch
of an m group once, as it does for the schematic's fingered devices.

![The four drawn cells, from the left: pfd_core, pfd_couple, pfd_cmsense and pfd_bias](doc/layout.png)

## Model

model/pomflashdriver.va is the Verilog-A view for the flash channel, with the driver's ports in the
driver's order. It holds the gain of each code, a cubic y = A(k)·(x − c3·x³) ahead of two real
poles, and outputs at vcmref. While pd is high its outputs sit at vdd through the output
resistance. Each input carries the capacitance of its code, fitted from the transistors' input
admittance at codes 0, 8, 16, 24 and 31. The model bench (benches/model.py, run by signoff at every corner)
fits it to the transistors of that corner: the gains from an ac run of every code, the poles from
the code-31 response (both taken from the input pins, because the model carries the input load
itself), and c3 from a slow transfer sweep at code 31 over the input of 500 mVppd out.
It then runs the 245 MHz hd3 stimulus on both and prints hd3_err_db. The cubic is never fitted to
the 245 MHz record, so the agreement is a test. pfdmeas/model.py holds the fits, with their tests.

doc/datasheet.rst is the datasheet.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | the driver's pfd_core, pfd_couple, pfd_cmsense, pfd_bias and its top level, and the flash's pfc_comparator, pfc_bias, pfc_ladder and pfc_clock, hand-written SPICE; pfc_flash and pomflashchannel, written by scripts/channel_netlist.py |
| rtl/ | the channel's encoder, SystemVerilog |
| layout/ | the layout script of each cell, their shared primitives, the picture script, the fold of the core's extracted netlist and the deck of the spacing beside wide lines |
| model/ | the Verilog-A model and its make rule |
| benches/ | the driver's ngspice testbenches (hd3, ac, cmt, cm, cm_op, cmloop, noise, offset, startup, step, pd, powerup), their harness, the model bench and the crossed corners; the channel's (conv, thresholds, trim, decide, cmpnoise, cin, ladder, clock) and their harness |
| pfdmeas/ | coherent-FFT harmonic extractor, Tian-probe loop-gain reduction, step settling, the power-down figures, the model's fits, the trim search and trip points, the conversion record's levels and codes, the ladder's figures and the command benches' frame |
| scripts/ | generators of the headroom, gain budget, gain law, switch sweep, power-down branch, results and crossed-corner tables, the datasheet curves and the model sweep |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| doc/ | datasheet, design review, design failures, the comparator's design note, the generated tables, the curves and the layout picture |
| tests/ | tests of pfdmeas, the netlist fold, the channel's generated netlists, the symbol and the drawn cells' spacing beside wide lines; inputs written here are in tests/cases, the planted faults in tests/faults |
| xschem/ | the driver's symbol, a testbench schematic with the harness's loads, and its xschemrc |
