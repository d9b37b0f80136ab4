Design review
=============

The plan was reviewed before any circuit was simulated (R1 to R10), the first circuit was
reviewed again once it had landed (R11 to R17), and the drawn core with the plan's two-array gain
law and power-down mode was reviewed a third time (R18 to R24). The two-array gain law as built
was reviewed a fourth time with power-down and start-up (R25 to R31), this time with review decks
of every code on the extracted core as well. The plan of the flash channel was reviewed before
any of its circuits were designed (R32 to R40). The findings were worked by hand against the
requirements, the plan and the netlists. Each has a test or run in this project, named in the last
column. Figures quoted here come from the whole sign-off run named in the README, or from the
headroom tables that ``make headroom`` writes (doc/headroom.rst and doc/headroom_dc_coupled.rst).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The gain law used bare RL. Pair output resistance (gm r_o near 14 here), sense resistors, injection r_o and tail conductance load the outputs, and A(31) fell short at the hot corners.
     - blocker
     - R_out = RL || Rcm || r_o,inj || r_out,pair in the law, the tail conductance counted in G0, and G0/Gu set from five-corner runs (10 fixed units, the tails adding about five more).
     - ac bench: gain_code0, gain_code31, gain_step_min and gain_step_max rows at five corners and three temperatures, all met since the two-array law (R18).
   * - R2
     - The pair's drain window closes at ff_hot with a DC-coupled input (Vgd 0.44 V at the code-31 crest).
     - blocker
     - The headroom criterion was applied first. The DC-coupled input missed it, so the input is AC-coupled with a replica gate bias (Plan B). See below.
     - doc/headroom_dc_coupled.rst (DC-coupled input) and doc/headroom.rst (the built design), from make headroom; hd3 row at five corners.
   * - R3
     - The output capacitance was under-counted and the bandwidth fell to 1.39 to 1.54 GHz.
     - blocker
     - Injection and pair sized against the output budget, and a MIM across each half of every degeneration unit, whose zero lifts the output pole at every code (R12).
     - bandwidth row at five corners and three temperatures on the extracted cells (2.01 GHz worst, ff_cold at -20 C; 2.05 GHz on the extracted core alone), and core_bandwidth in signoff/pfd_core.toml.
   * - R4
     - The common-mode loop was faster than planned and its phase margin fell to 46 to 50 deg at ss_cold.
     - serious
     - A small error-amplifier input pair (16 um, L = 0.5 um) so that the sense pole stays high, and Rcm of 19.4 k. Cc went from 2.4 to 4.7 pF once the core was extracted (doc/failures.rst).
     - cmloop bench, cm_phase_margin row at five corners, codes 0 and 31 (64.7 deg worst, ff_cold, extracted cells).
   * - R5
     - Tails starve at the code-0 troughs and the outputs show common-mode spikes that a DC sweep or a period mean hides.
     - serious
     - cm_err is the worst instantaneous error over the slow full-swing sweep at every code and over whole tone cycles at codes 0 and 31. The tails are long and near weak inversion.
     - cm bench and cm_error row at five corners (6.9 mV worst, ss_hot, extracted cells).
   * - R6
     - The mismatch row reran the whole cm bench with its tones, beyond the CI time.
     - serious
     - cm_op carries the mismatch row, and every transient is sized by cycles and steps.
     - .ci/run prints the wall time of the whole sign-off run of both configurations, and the README reports it.
   * - R7
     - The error amplifier's output floor sets the injection width.
     - serious
     - Amplifier pair with Vgs near 0.45 V at ss_cold. vcmfb sits at 0.46 V or more at every corner with 160 um injection devices.
     - doc/headroom.rst (vcmfb and the amplifier devices at every corner); cm_error row at ss_cold.
   * - R8
     - Tails with short L carry 8 to 13 % less than the mirror ratio at the ss corners.
     - minor
     - Tails and diode at L = 1 um, equal density and equal finger width.
     - doc/headroom.rst lists the tail current against its 3.0 mA nominal (-9.7 % at ss_cold, from the tails' lower Vds).
   * - R9
     - Offset before trim is near 8 to 9 mV sigma at code 0 against the 4 mV stretch goal.
     - minor
     - Long-L tails and injection devices.
     - offset bench, offset_stretch row over 30 samples: 5.13 mV sigma on the extracted cells (6.94 mV before the leaves were drawn, 5.74 mV before the power-down devices were added and 5.67 mV with the core's devices extracted in another order, each with other draws, doc/failures.rst), printed unmet (signoff/pending). The input attenuator takes about 4 dB off the code-0 gain, so the same output offset is larger at the input.
   * - R10
     - signoff reads a small mV figure as a missing unit prefix.
     - minor
     - as_printed = ["cm_err_mv"] on the cm, cm_op and startup benches, with the absolute value printed.
     - The whole sign-off run.

   * - R11
     - The pair's and tails' output conductance narrows the code range. gm/gds of the pair is 11 to 16, and the tails add about five units to G0.
     - blocker
     - Three attempts aimed at the gds term, the tails and the weights (doc/failures.rst) left gain_code0 1.04 dB high at ss_cold and -20 C. The range now comes from two arrays (R18).
     - ac bench, gain rows at five corners and three temperatures; doc/gain_budget.rst (make budget) lists gm, gds and gmb of pair and tails, the gate attenuation and the gains of codes 0 and 31 at every corner at -20 and 105 C.
   * - R12
     - A fixed capacitor between the sources put the zero at G/C, so code 0 peaked 2.7 to 3.8 dB.
     - serious
     - A MIM across each rppd half of every unit, switched with the unit, larger in the switched units (83 fF) than in the fixed ones (10 fF) since R26. The low codes peak 0.41 dB at worst on the extracted cells, at ss_cold and 105 C (doc/failures.rst).
     - ac bench prints peak_db and flat245_db over every code, judged by the own rows peak_own (at most 1 dB, 0.41 dB worst) and flat245_own (at most 0.3 dB, 0.13 dB worst) in signoff/pomflashdriver.toml.
   * - R13
     - Split tails give no common-mode rejection of their own, so input common-mode and supply tones reach the output common mode at about 0 dB above 100 MHz.
     - minor
     - None in the topology. The track-and-hold must keep its common-mode ripple at 245 MHz below the flash's tolerance, because it reaches the outputs almost unattenuated.
     - cmt bench prints icm_to_ocm_db and supply_to_ocm_db at 245 MHz, worst of codes 0 and 31 (-1.2 to +1.9 dB and -0.8 to -0.6 dB over the corners on the extracted core, signoff sim at each corner); doc/datasheet.rst states the requirement.
   * - R14
     - The headroom criterion has no solution at 105 C, because moving the sources trades the pair's Vds against the tails' one for one.
     - minor
     - A lower tail V* would need wider tails and more source capacitance, which R12 forbids, so the criterion stays an open own row.
     - doc/headroom.rst (make headroom, schematic); hd3 and cm_error rows on the extracted cells, met at every corner (-52.9 dBc and 6.9 mV worst).
   * - R15
     - 100 k and 3.9 pF put the high-pass corner near the 1 MHz start of the noise band.
     - minor
     - 463 k of rhigh per gate in pfd_couple at tt.
     - ac bench prints highpass_khz; the startup bench runs five time constants of the gate bias and prints gate_mv; noise row.
   * - R16
     - The loop-break ports left the drawn core with its common-mode loop open.
     - minor
     - vcmfb is one node inside pfd_core. The cmloop bench breaks the loop at cms, between pfd_cmsense and the amplifier's gate.
     - cmloop bench at the new break; LVS of the drawn core.
   * - R17
     - ``make tt`` stopped at the first bench that missed a row.
     - minor
     - The main job runs every bench, prints every figure and lists the benches with a missed row.
     - ``make tt`` on a fresh clone.
   * - R18
     - One linear conductance array spans about 6.1 dB within 0.5 dB steps, while each end of the range moves about 1.2 dB over corners and temperature, so gain_code0 stayed 1.04 dB high.
     - blocker
     - Two arrays that share the code bits, whose relative steps run opposite ways. The degeneration array has 16 fixed and 31 switched units (Rs0 near 120 ohm). The second array was planned as a switched output shunt, which failed (R19), and is an input attenuator instead: for every low bit a 123 fF MIM per unit hangs each gate on vdd through a PMOS. The range is 8.8 to 9.1 dB with steps of 0.21 to 0.40 dB.
     - ac bench gain rows and the own rows gain_code0_own (at most -0.3 dB, -0.95 dB worst) and gain_code31_own (at least 6.3 dB, 6.39 dB worst) at five corners and three temperatures, and the step rows over 20 mismatch samples, on the extracted cells; doc/gain_law.rst (make budget) lists codes 0 and 31, the range, the largest and smallest step, the degeneration conductance and the attenuator capacitance at codes 0 and 31 at every corner and temperature; make crossed.
   * - R19
     - The switch at the output shunt's null gets only the 0.65 V common mode as gate drive. Measured on a lone device with its gate at 0 V, a minimum-length PMOS gives 28.9 kOhm um at ss and -20 C and 6.8 kOhm um at ff and 105 C (4.3 times), where the plan assumed about 7 kOhm um and 1.6 times. The shunt cut the bandwidth at ff_cold from 1.63 to 1.24 GHz on the schematic and spread code 0 over 3.1 dB.
     - serious
     - The second array moved to the gates, where its switch sits at vdd with the whole supply as gate drive (0.94 kOhm for the 2.5 um switch at ss_cold), and it puts no capacitance on the outputs. The shunt attempts and the switch width are recorded in doc/failures.rst.
     - make switch-sweep (doc/switch_sweep.rst, schematic): bandwidth at ff_cold -20 C and code 0 at ss_cold -20 C for switch widths of 1 to 6 um; bandwidth rows on the extracted cells (2.01 GHz worst, ff_cold -20 C) and core_bandwidth on the extracted core (2.05 GHz); gain_code0 at ss_cold -20 C (-0.95 dB).
   * - R20
     - A wider range raises the code-0 source swing as Rs0 (1 + s), so the tails' trough at ss_hot falls further under V* and cm_error grows.
     - serious
     - The attenuator takes the upper part of the range at the gates, so the degeneration array needs only Rs0 near 120 ohm against 165 ohm before, and the code-0 source swing falls (v_s/v_out = Rs0/RL').
     - cm bench (cm_error row, codes 0 and 31, five corners, extracted cells): 6.9 mV worst at ss_hot, against 11.9 mV before. doc/headroom.rst gives the trough and crest of s1 at codes 0 and 31 at every corner: at ss_hot s1 runs from 0.161 to 0.270 V at code 0, where the earlier circuit reached 0.146 V.
   * - R21
     - A wake time measured with a held input cannot be measured through the 2.4 us input coupling.
     - serious
     - The pd bench runs a coherent full-scale 10 MHz tone through the whole record and compares every sample of v(outp) - v(outn) with the same record with pd held low. The wake time is the moment after which every sample stays within 7.8 mV.
     - pd bench, codes 0 and 31, pd falling at a zero crossing and at the crest, five corners, own row wake_own (at most 1 us): 83 to 105 ns on the extracted core (signoff sim of the pd bench at each corner). doc/plots/wake.png draws the wake at tt and ss_cold.
   * - R22
     - The replica's 243 uA is 3.8 % of the active current, so it cannot stay on in power-down, and a replica cut to a tenth on the same resistor loses vgcm.
     - serious
     - The reference current stays on the diode in power-down, and a switch between the diode and the tails' gate line (vbn) pulls that line to vss instead. A keeper, a tenth of the replica with a tenth of its feed, stays on in both modes, and the main replica's path opens. The main feed's diode is pulled to vdd, because its leakage lifted the keeper 31 mV at ff_hot (doc/failures.rst). The attenuator return sink moved to the bias cell on the diode's gate, so vr keeps its level.
     - pd bench, own rows pd_current_tt_own (at most 1 % at tt) and pd_current_own (at most 2 %): 0.58 to 0.70 % at four corners and 1.60 % at ff_hot (102 uA, of which the tails leak 60 uA), and wake at ss_cold (105 ns) and ff_hot (90 ns). doc/pd_branches.rst lists every branch at ff_hot and tt (make pd-branches, schematic).
   * - R23
     - Holding the outputs at vcmref in power-down would sink about 2 mA per side through the loads.
     - minor
     - The outputs rise to vdd through the loads, the injection gate line (vcmfb) is pulled to vdd, and the error amplifier's tail is off with the tails.
     - pd bench prints out_pd_mv, vdd less the output common mode with pd high: 0.01 to 0.95 mV at four corners and 8.5 mV at ff_hot, where 30 uA of tail leakage per side crosses each 300 ohm load.
   * - R24
     - HD3 at code 0 read -42.7 dBc at ss_hot on the earlier core, because the sources swung +-70 mV at code 0 against +-24 mV at code 31 and reached under the tails' V* at the trough.
     - serious (own)
     - The smaller Rs0 of the two-array law (R20) cuts the code-0 source swing to about +-53 mV at ss_hot and +-51 mV at ff_cold (doc/headroom.rst, schematic).
     - hd3 bench runs codes 31 and 0 and prints hd3_code0_dbc, judged by the own row hd3_code0 (at most -50 dBc) at five corners on the extracted cells: -50.7 dBc worst at ff_cold, -55.7 dBc at ss_hot.
   * - R25
     - An off attenuator switch at Vgs = 0 conducts its subthreshold current over kT/q, 170 nS per 2.5 um unit at ff and 105 C, so the off units loaded the gates below 1 MHz. Code 31 lay 0.38 dB under its 10 MHz gain at 1 MHz and the high-pass corner read 230 kHz at ff_hot and 105 C.
     - serious
     - The switches return to vr, 0.17 to 0.22 V under vdd (an rppd from vdd, a 10 uA sink off the tail line and 1 pF to vdd, shared by the gp and gn arrays), so that a high bit holds each switch at a positive Vgs. The off conductance at ff_hot falls to 17 nS. A longer channel at the same W/L did not help (doc/failures.rst).
     - ac bench, own rows lowfreq_own (every code's 1 MHz gain within 0.1 dB of its 10 MHz gain, 0.035 dB worst at ff_hot and 105 C) and highpass_own (the highest high-pass corner of the 32 codes at most 100 kHz, 90.5 kHz at ff_hot and 105 C, code 31), five corners and three temperatures, extracted cells.
   * - R26
     - The mid codes had the least bandwidth, 1.39 GHz at code 19 at ff_cold and -20 C against 1.61 GHz at code 31, because the 50 ohm source sees up to about 2 pF behind the coupling there and the equal-RC degeneration units gave the most lead to code 0, which needed it least.
     - serious
     - Measured first at ff_cold and -20 C: the input network's corner (1.35, 2.13 and 4.23 GHz at codes 0, 19 and 31), the source network's gm Zs and corner, and the output pole. The switched degeneration units now carry MIMs of 4 x 13.8 um and the fixed ones 2.7 x 2.4 um, so the source zero falls as the code rises (three recorded attempts and a fourth for a crossed corner, doc/failures.rst).
     - ac bench prints bw_min_ghz and bw_min_code from its sweep of every code, judged by the own row bandwidth_codes_own (at least 1.5 GHz): 1.71 GHz worst at ff_hot and -20 C, code 15, on the extracted cells; the code-31 bandwidth row reads 2.01 GHz worst. doc/plots/bandwidth_code.png (make plots) draws every code at tt, ff_cold and ss_cold.
   * - R27
     - The low codes settled far slower than code 31. At ss_cold code 0 overshot a full-scale step by 4.3 % and still carried about 2 % of it 0.75 ns after the edge (847 ps to settle within 7.8 mV, against 515 ps at code 31).
     - serious
     - The overshoot came from the lead of the source zero at code 0, lowest of all codes (0.97 GHz at ss_cold), against an input network that approaches its level from below without overshoot. The smaller fixed-unit MIMs of R26 take lead from code 0 alone. make crossed then found code 0 at 770 ps with wcs rppd and bcs MIMs at ss and 105 C, and the fixed-unit MIMs were cut to 2.7 x 2.4 um (703 ps there).
     - step bench (new): full-scale output steps from the 50 ohm source with 30 ps edges at codes 0, 16 and 31, settling time to 7.8 mV and overshoot of each; own row settle_own at most 750 ps at five corners, 635 ps worst at ss_cold, code 31; the step bench at the crossed corners (make crossed). The datasheet lists every code and corner.
   * - R28
     - After power-up the off units' switch nodes sit away from their on level, so the first lower code kicks both gates by 0.1 to 0.2 V of common mode.
     - serious
     - Every switch node has a long PMOS (0.3 by 19.2 um) to vr while pd is high, so the off units' nodes reach vr through a power-up held in power-down. Switching every attenuator unit on in power-down, as first built, left the input's value on the coupling MIMs when pd fell (doc/failures.rst), so the switches follow the code in every mode. The datasheet states the power-up sequence.
     - powerup bench at five corners: the supply ramps with pd high at code 31, pd falls after five gate time constants and the code falls to 0. The gates' common mode dips 19 to 27 mV within a few nanoseconds and is back within 0.7 to 6 mV 0.5 us later (gate_shift_mv), against 0.1 to 0.2 V without the fix. Own row powerup_step_own (at most 10 mV at tt and ss_cold) is missed, 22.8 mV at tt, and stands in signoff/pending with its cause.
   * - R29
     - The gate resistor is 463 kOhm at 27 C on the typical model (290 to 644 kOhm over the corners), and the startup bench's 12.2 us record left the gates 54 mV from vgcm at ss_cold while its comment said they had settled.
     - serious
     - The startup bench takes the gate time constant at code 0 from the gate's high-pass corner at each corner, and runs five of them after the ramp (2.6 us at ff_hot to 7.1 us at ss_cold, so 13 to 36 us). Its step may grow once the driver sits at its operating point, so the record costs less CPU time than before.
     - startup bench prints gate_tau_us, record_us and gate_mv; own row startup_gate_own (at most 5 mV) at five corners, 0.79 mV worst at ff_hot.
   * - R30
     - Clamping the gates in power-down would store the input on the coupling MIMs and release it as an offset.
     - blocker (wake target)
     - The gates stay on their resistors in power-down and the keeper holds vgcm, their common node, so the coupling MIMs are never clamped. The attenuator's division does not change when pd falls either.
     - pd bench at five corners, codes 0 and 31, pd falling at the crest and at a zero crossing, every sample against the always-on run: 83 to 105 ns, with 0.9 to 1.8 mV left at the end of the record (offset_end_mv).
   * - R31
     - A tenth-scale keeper does not sit at vgcm, and the unfed replica loads it.
     - minor
     - The keeper's 1 um finger sits higher than the replica's 5 um fingers at the same density, so its resistor is shortened to centre it, and its feed copies the main feed device for device so that both carry the same mirror error. The main replica's path opens in power-down.
     - pd bench prints keeper_mv, vgcm with pd high against the always-on run, own row keeper_own (at most 10 mV): 0.5 mV at tt, 3.9 mV at ss_cold, 4.8 mV at ff_hot and 6.7 to 6.8 mV at ss_hot and ff_cold.
   * - R32
     - The strobe shrinks the flash's own input. A clocked input pair turns on at the strobe and draws its channel charge from the driver's output, about 300 fF behind 300 ohm, so 31 such pairs shrink the differential input by 20 to 30 % as they decide, and comparator 1 moves 55 to 65 mV at tt.
     - blocker
     - The input sees only source followers' gates, whose capacitance does not change with the clock (doc/comparator.rst). The reference is subtracted by charge behind the followers, so each latch's kick lands on its own capacitors. The thresholds bench feeds each comparator from 31 times the driver's output resistance loaded with a 31st of its output node.
     - cin bench: 147 fF a side at tt in both clock phases, wiring and the ladder's sense included (own row cin_own, at most 200 fF); about 3.5 fF of it a comparator. thresholds bench with the scaled sources (trip points before and after the trim, at tt and over three samples); trim bench kick_own (a comparator's own share of the driver's output against a stiff source); conv bench on the real shared input (locked function_tt and function). The tap kick is the ladder bench's kick_lsb.
   * - R33
     - The end comparators have no gain at their own thresholds, because a pair at the 0.65 V common mode is fully steered at about 140 mV at ss_cold, and threshold 31 is 234 mV from balance.
     - blocker
     - The reference is subtracted on the capacitors ahead of the preamplifier, so every latch decides near zero and sees the same gain.
     - trim bench: gain_ratio of comparators 1 and 31 against 16, own row gain_ratio_own (within a factor of 2), 1.03 at tt, 1.02 to 1.07 at the other corners in one run outside the sign-off.
   * - R34
     - A common-mode gap between the driver and the ladder scales every threshold by the gap over Vov, 0.7 to 1.5 LSB at the end comparators.
     - serious
     - The ladder's midpoint follows the common mode sensed at the flash's input through two 195 kOhm rhigh resistors, and the charge subtraction moves both plates alike for a common-mode gap.
     - trim bench cm_shift_lsb for a 10 mV gap (own row cm_shift_own, at most LSB/16): 0.024 LSB at tt, at most 0.054 LSB at the other corners. ladder bench mid_mv against the sensed common mode over -10 to +10 mV (own row ladder_midpoint_own, at most 2 mV): 1.13 mV worst at ff_hot.
   * - R35
     - A 5-bit two's-complement trim cannot reach its own range: -16 to +15 steps give +2.5 LSB at a step of LSB/6 against 4 sigma of 2.45 to 3.0 LSB.
     - serious
     - A sign bit and five magnitude bits (plus or minus 31 steps) with a step set by a current of vcmref over an rppd into the preamplifier's rppd degeneration.
     - trim bench: trim_step_min_lsb, trim_step_max_lsb and trim_range_lsb at tt (0.122 to 0.155 LSB, range 4.10 LSB), and 0.113 to 0.164 LSB with at least 3.71 LSB of range at the other corners outside the sign-off. The offset before trim (offset_sigma_own) and the residual over three samples (residual_own_mismatch) show whether the range covers the spread: it does not, with 2.4 to 2.7 LSB of offset sigma over three samples and 3 LSB left after the search in each (signoff/pending).
   * - R36
     - The planned search rule converges to the wrong side with a sign bit weighted -16, and even a correct search stops up to a whole step from the threshold.
     - serious
     - pfdmeas/trim.py decides the sign at code 0, searches the magnitude bits from the top on that side, and ends on the nearer of the last two codes by bisecting both trip points. The majority vote over many strobes that the chip needs against its noise is for the channel model, which is not built yet.
     - tests/test_trim.py: offsets of both signs and unequal sizes in both orders, a step that differs by a factor of two, the nearer of two codes, a range that runs out, and missing or garbled records, each with its known answer, and one search through ngspice on behavioural comparators. thresholds bench residual_max_lsb: 0.094 LSB at tt (own row residual_own, at most LSB/8).
   * - R37
     - A 32-sample ENOB cannot carry a locked row: an ideal 5-bit quantizer gives 4.63 to 5.44 bits from the sine's phase alone.
     - serious
     - The transistor record is judged by its codes: 32 held levels, one at the centre of each code, in an order whose neighbours lie about half the full scale apart and again as a rising ramp, so a code error means a threshold more than half an LSB off and no level sits on a threshold. ENOB and SFDR are for the channel model.
     - conv bench code_errors (locked function_tt and function), sized from the driver's gain and the ladder's full scale measured in the same run. The model's spectra are not built yet (signoff/pending).
   * - R38
     - At 1 GS/s the comparators were still deciding when the next level arrived.
     - serious
     - The channel converts at 500 MS/s with the strobe 1.0 ns after each edge.
     - decide bench: a full-scale opposite step reaching the flash 1.05 ns after the strobe changed no decision made at LSB/4 (own row flip_own, none at tt). Its decision time misses (528 ps at LSB/64 against 350 ps, signoff/pending).
   * - R39
     - At 1 GHz the encoder could not capture or count in time.
     - serious
     - At 500 MHz the encoder captures q on clk's falling edge, 1 ns after the strobe, and counts the ones in two stages, each with a whole period.
     - conv bench reads d through the encoder's RTL in d_cosim. The encoder's flow, its slack at the slow and fast corners, its reset test and its self-checking bench are not built yet (signoff/pending).
   * - R40
     - The CPU time did not fit: the channel came to about 168 CPU-minutes against the planned 90, and the whole CI to 228 to 246 against 180 on a 2-core machine.
     - serious
     - The driver's decks run on KLU (except noise and cmloop) and its bias-diode fault is caught by the power row, for 34 CPU-minutes in place of 177 in one measured run. The channel's conv record runs on KLU at the usual trtol of 7, the thresholds search starts every operating point from the node voltages of its first, the 31-comparator search runs at tt and over three samples only, and the bit weights, gain ratio and common-mode shift come from comparators 1, 16 and 31 alone.
     - .ci/run prints the CPU time of each configuration's sign-off and of the whole run, and fails over 180 minutes. The whole run of commit eb53836 on a clean clone took 110 CPU-minutes (channel 80, driver 23) on four cores (README).
   * - R41
     - End trip points sat 3 % toward the middle, hidden by conv's one order.
     - serious
     - Plate dummies take back the signal switches' level-dependent charge; 3 um resets cut the memory it masked.
     - conv's rising ramp; trim bench offset1_lsb, offset31_lsb.

Input coupling
--------------

We ran the whole driver with the pair's gates held at the 0.9 V input common mode (a testbench
source on the gate bias node stands for the DC-coupled input) at ss_cold and ff_hot, with
full-swing 245 MHz tones at codes 31 and 0. The criterion asks that the pair and the injection
devices keep Vds >= V* + 4 kT/q at code 31, and that the tails keep Vds >= V* at the code-0
trough, with V* = 2 Id/gm.

======= ================= ================= ==============
Corner  Pair at code 31   Tail at code 0    Output swing
        (Vds min, margin) (Vds min, margin) (codes 31, 0)
======= ================= ================= ==============
ss_cold 0.225 V, -1 mV    0.195 V, +77 mV   496, 495 mVppd
ff_hot  0.110 V, -194 mV  0.318 V, +142 mV  463, 444 mVppd
======= ================= ================= ==============

The pair's sources follow the gate-source voltage, which moves 0.18 V between ss_cold and ff_hot,
so the DC-coupled input misses the criterion by 0.19 V at ff_hot and the output already compresses
there. We therefore built Plan B. The inputs reach the gates through 3.9 pF MIM capacitors, and
100 k rppd resistors feed the gates from a replica. The replica is a pair device at the pair's
current density standing on a 2.2 k rppd resistor, so the pair's sources sit near 0.25 V at every
corner (0.215 to 0.293 V over the five corners).

Plan B gives back 0.14 to 0.17 V of pair headroom at ff_hot but does not meet the criterion
everywhere. The remaining misses are listed in doc/headroom.rst and in signoff/pending
(headroom-criterion). The pair misses by 52 mV at ff_hot and the tails by 10 mV at the ss_hot
code-0 trough. HD3 at code 31 stays between -56.4 and -52.9 dBc over the five corners on the
extracted cells, so the miss costs no binding row.

Changes to the plan
-------------------

These came out of the first simulations and were reviewed with the first circuit (R11 to R17).

- The inputs are AC-coupled (Plan B), as above, through pfd_couple, drawn beside the core
  since its leaves were drawn. The high-pass corner is 35 to 94 kHz (463 k of rhigh at tt with 6.2 pF).
- Each degeneration unit carries its own MIM across each rppd half in place of one capacitor
  between the sources. The units first had equal MIMs, so that the zero stayed put as the code
  changed. Since R26 the switched units carry larger MIMs than the fixed ones, so that the zero
  falls as the code rises.
- The g4 group had seventeen units, one over binary, for range within the step limit, until the
  two-array law made the weights binary again (16 fixed units, 1 to 16 switched).
- The coupling capacitors grew to 6.2 pF and Cc to 4.7 pF for the extracted gate load and the
  extracted loop (doc/failures.rst).
- vcmfb is one node inside pfd_core, and the loop-gain probe sits at cms.
- The second array of the gain law is an input attenuator at the gates rather than the planned
  output shunt (R18, R19).
- In power-down the attenuator switches follow the code, where the plan had every switch on, and
  a long PMOS per switch node brings the off nodes to vr instead (R28, R30). The attenuator return
  sink moved from the core to the bias cell, so the core gained the ports vr and pdb.
- The keeper is always on, and the reference current stays on the diode in power-down while a
  switch takes the tails' gate line off it (R22, R31).
