Design review
=============

The plan was reviewed before design work by reading and hand calculation against the
specification, and each fault found was shown with a failing case. A second reading of
the plan added the case R9. The first whole circuit was then reviewed by reading its
netlists, benches and the waveforms of its CI runs, which added R10 to R16, and a review
of the sign-off's cost and of what the benches measure added R17, R18 and R20, and a
review of the model's noise estimate added R19. The redesign of the first integrator that
followed was reviewed as a changed plan (Q1 to Q5, at the end). This table
keeps each finding with the fix that was taken and the test or run that now covers it.
Severity is as the review graded it. Figures on the extracted core come from ``signoff sim
signoff/meissa.toml`` of the short benches at the revision that drew core's current
layout; the others name their run or are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss, 1.08 V, -20 C: the branch that biases the nulling resistor M9 must put M9's
       gate near 0 V, so M9 starves, Rc grows several-fold and the phase margin
       collapses.
     - blocker
     - M6 in weak inversion (0.1 uA per square) for a low Vsg6. The replica XM11 runs at
       half of M6's current density (k < 1) in its own well tied to its source. The rule
       VDD >= Vsg6 + Vsg9 + Vds(sink) + 50 mV is printed by the bench as the sink's spare
       Vds.
     - ota and ota2 benches at every corner (rows ota_headroom, ota2_headroom, ota_pm,
       ota2_pm). Run at ss_1p08V_m20C: 83 mV of margin for both op-amps, phase margin
       89.8 degrees (ota).
   * - R2
     - int1 in phi2: Cc = 0.4 pF sat on the 0.22 CL bound, and taking CL as Ci1 (8 pF)
       in M9's ratio would set Rc 3.8 times too high.
     - major
     - CL is the phi2 load of each integrator, simulated as the bench's load network
       (1.68 pF for int1 at tt). Cc = 0.35 pF. ota2 has its own M9 ratio.
     - ota and ota2 benches print load_pf, cc_over_cl and rc_ratio at every corner.
   * - R3
     - Every corner: a mirror sized for flicker noise puts a pole near 0.4 MHz and halves
       the unity-gain frequency.
     - major
     - Mirror of 12 um² (pole near 10 MHz). gm1 is sized from the simulated response.
     - ota_ugf and ota_pm rows from the AC response with the doublet. The dc bench
       (modulator_dc) shows any slow settling tail.
   * - R4
     - The CI time budget: 17 dc runs and two 1100-cycle runs, and ngspice's default
       maximum step.
     - major
     - Every modulator deck and the dc bench give TMAX explicitly. The 576-cycle run time
       is measured and kept in the README beside the whole CI time.
     - README run-time table. The measured dc run is far above the 4-minute plan, which
       stays open in signoff/pending.
   * - R5
     - ff, 1.32 V, -20 C: a 3 ns gap and 4 ns lag both inside the old bounds still let
       phi1d overlap phi2, so bottom-plate sampling is lost.
     - minor
     - The gap is measured from the delayed phase falling to the other phase rising, and
       the latch takes each phase's release after the other's delayed complement.
     - clkgen bench at every corner (rows clock_gap, clock_gap_max, clock_lag), and at six
       crossings outside CI (Crossing corners).
   * - R6
     - Crossing ff transistors with wcs resistors: the untrimmed current is about 0.79 of
       target and needs a code beyond the range.
     - minor
     - Trim gain (14 + code)/22, LSB 4.5 %, code 8 nominal.
     - trim bench at every corner prints the code. At ff_wcs_1p32V_m20C outside CI the
       code is 12 and the error 1.76 %.
   * - R7
     - ITEST read at 0 V while IB1 sits near 0.5 V, so the output legs' lambda writes a
       2 to 4.5 % error into the code.
     - minor
     - The tester holds ITEST at the op-amp diode's voltage, the output legs are
       cascoded, and bias_trim is judged on IB1.
     - trim bench prints itest_ua and ib1_ua (rows bias_trim, bias_trim_mismatch).
   * - R8
     - The op-amp noise formula lacked the factor 4/3, so the noise budget at 85 C was
       low by about 1 uV.
     - minor
     - The formula with 4/3 goes into the model.
     - Rows noise and sndr on the model. The model is not built yet, so both stand in
       signoff/pending.
   * - R9
     - No bench measured the clock gap and lag, so at ff, 1.32 V, -20 C a lag that
       shrinks to zero would lose bottom-plate sampling unseen, and clkgen, comparator,
       tgate and dacsel had no short bench at the crossings.
     - minor
     - Short decks for the four blocks with their real loads. The clkgen deck prints the
       smallest gap, the largest gap and the smallest lag, and the rows hold them to the
       plan's limits.
     - clkgen, comparator, tgate and dacsel benches at every corner, and at the six
       crossings outside CI (Crossing corners).
   * - R10
     - The dc runs of the first cut: Q decided against the sign of x2 (beyond 20 mV) in 41
       of 511 counted cycles at tt and 73 at ff, and changed away from a decision in up
       to 176, so the integrators ran to the rails (x1 from 0.03 to 1.04 V at tt). The
       density rows passed because the counted bits were the fed-back bits.
     - blocker
     - The cause was the solver, not the comparator: short runs at reltol 1e-3, 1e-4 and
       1e-5 at every corner show flips and wrong decisions only at 1e-3, and at 1e-4 the
       density, power and fitted integrator steps agree with 1e-5. Every modulator bench
       runs at reltol 1e-4 (trap with KLU, which agrees with gear at every corner) and the
       comparator bench at gear, reltol 1e-4.
     - Own rows loop_x1_swing, loop_x2_swing (at most 0.30 V), loop_q_flips and
       loop_wrong_decisions (0) on the dc runs at every corner and input and in the
       mismatch samples; comparator_sign and comparator_hold on a loop-like sequence
       (+-300 and +-20 mV in every order) clocked by clkgen and loaded by dacsel.
   * - R11
     - .noise of core as a follower at VCM with its phi2 load: 24.5 uVrms in band at tt,
       29.7 at ss, 85 C, mostly flicker of the 12 um2 mirror, against 21 uV for the
       whole SNDR budget.
     - blocker
     - Mirror 60u/16u and pair 40u/10u on a 2 uA tail, gm1 sized for the half that
       passes the mirror pole. 2.7 to 3.7 uVrms over the corners on the extracted core.
     - Own row ota_noise (at most 8 uVrms, an estimate from .noise) at every corner.
   * - R12
     - tt, output at VCM: Rc gm6 = 14.4 against the cancelling 7.6, so the zero sat at half
       the load pole, and Rc gm6 ran from 9.2 to 26.1 over the corners and the swing.
       Cc/CL was 0.23 at ff.
     - major
     - Rc set to the cancelling value with C1 (Cgs6, drains and wiring), M6 at L = 1u,
       every sink from one long 4u/16u finger so that M6's current and the replica's
       follow over the swing, and Cc read from the simulated netlist.
     - Own rows ota_pz_ratio_low and ota_pz_ratio_high (0.7 to 1.4), ota_cc_over_cl
       (at most 0.22) and the same ratio rows for ota2, each the worst of the output at
       VCM and VCM +-0.26 V, at every corner.
   * - R13
     - ss, 85 C: PSRR at 1 kHz 58.5 dB at VCM and 56.7 dB at 0.29 V against 55 dB, set by
       A0 (61.9 dB).
     - major
     - Longer sinks and M6 raise A0 to 67 to 75 dB, and the mirror's Vsg matches Vsg6 so
       that the pair's drains sit at one voltage. 69.3 dB or more on the extracted core
       at every corner and output level, and 73.7 dB or more in ten mismatch samples.
     - ota_psrr_1k and ota_psrr_1k_mismatch at the worst of three output levels, on the
       extracted core.
   * - R14
     - ss, 85 C, code 8: the bias PMOS cascodes XMP3C and XMQC in triode (Vds 0.124 and
       0.143 V against Vdsat 0.171 V); the trim bench's singular matrix at the crossing
       fs_typ_1p08V_m20C followed from it.
     - major
     - Long mirrors, wide cascodes in their own wells, and cascode gates from diodes that
       track the mirrors' Vdsat (PMOS) and from a PTAT drop (NMOS).
     - Own row trim_cascode_margin (at least 0 mV) at every corner; the trim bench at the
       six crossings outside CI (Crossing corners).
   * - R15
     - A 578-cycle dc run took 11.5 min on one core under load, three times the plan, and
       no setting alone fixed it.
     - major
     - With the settings of R10 the comparison of the remaining settings is in Modulator
       transient settings. trap held at every corner and was adopted (14 % fewer
       iterations than gear); trtol and chgtol failed. On the extracted core the modulator
       benches merge parallel fingers and use KLU, which halves the time again without
       changing a node. A 578-cycle dc run still takes about 28 minutes.
     - The README's run-time table and the pending row run_time, with the figures.
   * - R16
     - With the loop working, x1's waveform still leaves VCM by 0.30 to 0.36 V for about
       40 ns after each phi2d edge (tt, vin = 0.24 V: 0.356 V): the reference switch steps
       Cs1's bottom plate by up to 0.54 V, the summing node follows, and the output
       follows it through Ci1 before the op-amp can answer. The states at the ends of the
       phases stay within 0.24 V.
     - major
     - None in the circuit. Three attempts are recorded in Design notes, Edge kick of the
       first integrator: 47 kOhm of rppd in Cs1's DAC path (0.307 V, now set by the phi1d
       edge of int2's Cs2), that and 200 kOhm ahead of Cs2 (0.215 to 0.238 V, but Cs1 drops
       out of the op-amp's load at the load pole, so the zero no longer cancels it), and a
       soft start that bypasses the 47 kOhm after 0.2 to 0.3 us, which ngspice stopped
       with "timestep too small" in two of seven runs.
     - Own rows loop_x1_swing and loop_x1_swing_mismatch, which miss and stand in
       signoff/pending with the figures and the attempts; loop_x1_settled and
       loop_x2_settled on the states at the ends of the phases, which hold.
   * - R17
     - The whole CI took 85 minutes and about 656 CPU-minutes on an 8-core AMD EPYC and 189
       minutes and 1,185 CPU-minutes on an 8-core Intel Xeon at 2.6 GHz, beyond CI's 120.
       The modulator transient made about 600 time points and 2,900 Newton iterations a
       clock at reltol 1e-4. At 1e-3 it needed 1,050 to 1,270, but the loop broke (8
       flips and 4 wrong decisions at tt, vin = 0.03 V, extracted core).
     - blocker
     - Saved waveforms showed each wrong decision inside one step that spanned LAT's rise
       and the StrongARM's regeneration, which reverses the latch's growing imbalance
       (Design notes, Latch decided by the solver's step). 100 fF on each StrongARM
       output keeps the regeneration near a nanosecond, and the modulator benches run at
       reltol 5e-4, with density, power and integrator steps as at reltol 1e-5 (Modulator
       transient settings, The latch's step). The comparator bench runs at the same
       settings. In the clean-clone CI of 357af9a, with the leaner clkgen and dacsel, the
       dc runs make 1,193 to 1,627 iterations a clock with no flip or wrong decision, and
       the whole run takes 55.8 minutes and about 418 CPU-minutes.
     - Rows comparator_sign, comparator_hold and comparator_decision at the modulator's
       settings, which fail the unchanged comparator; the loop rows at every corner and
       sample; the dc, ramp and sine benches print newton_per_clock and cpu_minutes; the
       README's run-time table and, while over its goal, the pending row run_time.
   * - R18
     - The ota and ota2 benches took the load's capacitance at 100 kHz for the load pole,
       the pole-zero ratio and Cc/CL. At the pole, the capacitors behind switches and the
       comparator's 50 kOhm filter drop partly out of the load and leave a conductance. At
       tt, ota2 sees 0.63 pF and 30 to 32 uS at a 17 MHz pole, not 1.10 pF at 9.5 to
       9.9 MHz, so its zero sat at 0.55 to 0.66 of the pole (lead compensation). ota at ss,
       1.08 V, 85 C with the VREFP bit sees 1.34 to 1.37 pF at a 9.0 to 9.4 MHz pole
       (2.35 pF at 100 kHz): ratio 0.56 to 0.62, Cc/CL 0.34.
     - major
     - Both benches find the load pole with the load's capacitance and conductance read at
       it, and print it beside the 100 kHz reading. ota2's XM9 from 12u to 18u (Rc gm6 from
       6.5 to 4.3 at tt). ota is unchanged: its ratio spans 0.52 to 1.28 over the corners,
       wider than the row's window, and Cc/CL at the pole needs about a third less Cc and
       a new first stage (Design notes, Load read at 100 kHz instead of at the load pole).
     - Rows ota_pz_ratio_low, ota_pz_ratio_high, ota_cc_over_cl, ota2_pz_ratio_low and
       ota2_pz_ratio_high at every corner, level and bit, and unit tests of the reading
       with an R-C load whose pole is known in closed form. ``signoff sim`` of the ota bench
       (extracted core) and the ota2 bench (ota2 from its schematic) at the four corners on
       fcf0dd3: ota 0.523 to 1.283 and Cc/CL up to 0.340, ota2 0.491 to 1.321. The rows
       ota_pz_ratio_low, ota_cc_over_cl and ota2_pz_ratio_low miss and stand in
       signoff/pending with their figures.
   * - R19
     - The model folded the first op-amp's noise from a unity follower: the follower's
       output noise above fs/2, integrated to 100 MHz, times the loop's unity-gain
       frequency over the op-amp's. The follower keeps noise out to about 20 MHz, which the
       charge on Cs1 cannot follow, because Cs1 and the switches low-pass it. A ``.noise``
       of int1's phi2 network built from the project's cells (switches held at their phase
       levels, schematic core, the charge through S5 as the sampled quantity) gave in band,
       input-referred, 3.15 µV of op-amp flicker, 10.3 µV of folded op-amp thermal noise
       (233 µV a sample), 1.9 µV from S2 and S5 and 2.1 µV from phi1's S1 and S4: 11.1 µVrms
       at tt and 11.05 at ss, 1.08 V, 85 C, where the model gave 13.7 and 15.5, pessimistic
       by 1.2 to 1.4 times.
     - major
     - The sndr bench simulates the int1 cell itself in each phase with ``.noise`` (phi1,
       and phi2 with either reference bit), the voltage across Cs1 as the output, and
       every device's noise split into the op-amp's share and the rest. The spectrum is
       integrated to its fall-off for the per-sample variance and folded at 256 kHz. The
       model draws each phase's samples with the aliased spectrum, phi2's by the decided
       bit, in place of the follower fold and of Cs1's analytic kT/C (Design notes, First
       integrator's noise folded from a follower).
     - The sndr bench's figures noise_opamp_band_uvrms, noise_opamp_folded_uvrms,
       noise_switches_uvrms, noise_phi1_uvrms and noise_int1_uvrms, and unit tests of the
       folding with a white and a single-pole spectrum in closed form, a sweep short of the
       fall-off and a garbled or missing noise file. ``signoff sim`` of the sndr bench at
       the four corners on 2a5a29c (core extracted): int1 9.5 to 11.3 µVrms (op-amp folded
       8.7 to 10.6, in band 2.7 to 3.8, phi2 switches 1.3 to 1.7, phi1 1.8 to 2.2), the
       model's noise 8.9 to 10.5 µVrms against 11.7 to 14.2 with the fold, SNDR 80.1 to
       81.6 dB. The stretch row noise still misses at three corners and stands in
       signoff/pending.
   * - R20
     - The ramp bench swept -0.27 to +0.27 V over exactly its 512 counted cycles, and the
       sinc3 by 64 judged only five outputs, at filtered inputs of -0.168 to +0.102 V. The
       top of the range, where x1 is largest and overload would show, was never judged.
       The sine judged the centres of its outputs at 34 to 304 degrees of its one period.
     - major
     - The sinc3 is judged at every clock. The ramp holds its ends for 103 and 106 cycles
       around the 512-cycle ramp (787 cycles in all against 578), and the sine counts 1215
       cycles (1281 against 1090), so that one whole period is judged. The input stays
       within ±0.27 V.
     - The ramp bench prints judged_low_v and judged_high_v, the sine bench its judged
       phases, and each fails when the ramp's judged input does not reach ±0.26 V or the
       sine's judged centres cover less than one period, with unit tests on known ramps and
       sines. ``signoff sim`` at tt: the ramp judged over -0.260 to +0.260 V, 0.028 % (worst
       at +0.256 V); the sine judged from 33.3 to 392.9 degrees, 0.040 %.

Review of the DAC soft start
----------------------------

The soft start of int1's DAC and the resistor on int2's input (R16, third attempt) would
have changed the integrators, so they were reviewed in the same way: by a reviewer who saw
only the specification and the changed plan, with small ngspice runs of a replica of the
delay chain and the transmission gate, and a small-signal model of the op-amp. The change
was then dropped for the solver stops recorded in Design notes, Edge kick of the first
integrator, so the findings stand as a record for a later attempt.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At vin = -0.24 V with the bit that selects VREFP, about 0.54 V / 52 kOhm = 10.4 uA
       flows through Ci1 at the start of phi2d, which the op-amp's output must sink
       through its fixed NMOS current (12 to 13 uA at most, less before trim). M6 would
       then nearly cut off and the zero would no longer track. The first whole run, at
       vin = +0.24 V, puts its large steps on the sourcing side and could not show it.
     - major
     - None needed, if the dc runs at vin = -0.24 V hold. They are the check.
     - Not run to the end: the dc runs at vin = -0.24 V with the soft start were stopped
       when the change was dropped.
   * - C2
     - The bypass closes 180 to 290 ns after phi2 rises over the corners, 2.4 to 2.5 tau of
       the 47 kOhm and Cs1, not 3 tau, so 8 to 9 % of the reference step (about 46 to
       51 mV) is left for the bypass to pass at once, a second kick of x1 of about 34 mV,
       towards x1's previous state.
     - minor
     - Tried: a squaring inverter with a PMOS three times the NMOS closes the bypass
       later, but made ngspice stop with "timestep too small" near the end of phi2 in
       cycle 21 of a 24-cycle run at ss, 1.08 V, -20 C (the same run with the narrower
       PMOS completes).
     - Not covered, the change was dropped.
   * - C3
     - The phi2 load depends on the bit. A 2/0.4 um transmission gate has 0.6 to 1.6
       kOhm at VREFN and 2.6 to 6.3 kOhm at VREFP, against Cs1's 14 kOhm reactance at
       the 5.6 MHz load pole. The ota bench uses the VREFP switch with the bypass closed,
       so neither the VREFN bit nor the first 0.2 to 0.3 us with the bypass open is
       judged. core_pm's lumped capacitor has neither.
     - minor
     - With the bypass open the load is lighter and the margin rises (the 47 kOhm alone
       gave 72.7 degrees at ff against 61.7). The VREFN bit's load applies to the circuit
       as it stands too. The ota and ota2 benches now carry both reference switches of
       the bit, one on, and judge every figure at the three output levels with each bit.
       The VREFN bit is the worse: at ff, 1.32 V, -20 C the phase margin at the low output
       level falls from 61.2 to 60.5 degrees, and at ss, 1.08 V, -20 C from 71.2 to 69.6
       degrees (signoff sim of the ota bench, extracted core).
     - ota and ota2 benches, every row of the two op-amps.

Checked and found sound by the reviewer: the order of the edges (the bypass opens after
the top-plate switch, with no glitch on BYP), start-up (the delay capacitor starts
discharged, so the bypass starts open), charge injection (each bit's packet is constant,
so the single-bit DAC stays two-level), settling (at least 1.6 us left after the bypass
closes), noise (neither resistor carries DC, and each adds only its capacitor's kT/C),
power (1.0 to 1.4 uW at tt, at most 3.4 uW at ff, -20 C), and the stability of the lighter
loads.

Review of the quieter first integrator
--------------------------------------

The redesign of the first integrator for noise (R19) changes the architecture: resistors
in the sampling paths, larger capacitors, a load capacitor on x1 and a stronger second
stage in the first op-amp. Two plans were reviewed, each by a reviewer who saw only the
specification and that plan and worked cases with its own small ngspice decks on the kit
(a stand-in two-stage op-amp, not the drawn one). The first plan cut Cc to about 0.18 pF
for the lighter load behind Rs1 (Q1 to Q3). The second kept the op-amp and added XCL (Q4
and Q5). The figures under Covered by are from the clean-clone CI of 6d048b5 (ota and ota2
benches on the extracted core, sndr bench on the model, dc runs on the extracted core),
unless the cell names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With Cc at 0.18 pF and gm1 set only for a 3 MHz unity-gain frequency, gm1 falls from
       about 16 to 7 uS, and with the noise bandwidth fixed by Rs1 and Cs1 the sampled
       op-amp noise power rises as (1 + gm3/gm1)/gm1: 4.5 against 2.95 uV in the
       reviewer's deck, a total near 6.9 uVrms and 83.8 dB against the 6 uV target.
     - medium
     - Cc and gm1 are unchanged. XCL holds the load at the pole instead (Design notes, Cs1
       out of the op-amp's load behind Rs1).
     - sndr bench: int1 4.40 to 5.27 uVrms, the model 4.22 to 5.02 uVrms and 86.6 to 88.1
       dB; own row noise_target.
   * - Q2
     - Rs2 placed between Cs2 and the node of its VCM switch would take Cs2 out of ota2's
       phi2 load above 1.6 MHz and leave M9 set for the wrong load.
     - low
     - Rs2 sits between x1 and S6, so it carries only the phi1 sampling current.
     - int2's netlist; the ota2 bench's phi2 load is as before.
   * - Q3
     - The op-amp does not follow the reference step as an exponential: the current into
       the summing node steps at once to 0.54 V / (Rs1 + Ron), the first stage slews and x1
       kicks, by 0.22 V at 8 uA in the second stage and 0.13 V at 16 uA in the reviewer's
       deck.
     - low
     - Judged on the transistor loop at every corner, which found Q4.
     - Q4's runs; rows loop_x1_swing and loop_x1_swing_mismatch in the dc runs.
   * - Q4
     - At ss, 1.08 V, -20 C with the bias untrimmed, M7 sinks about 0.65 of its 8 uA, less
       than the 10 to 11 uA that Rs1 draws at vin = -0.24 V, so the first stage saturates,
       M6 cuts off and x1 overshoots: -0.38 to -0.31 V in the reviewer's loop, 0.313 V in
       a 112-cycle run on the project's schematic.
     - medium
     - The second stage at 16 uA (M6 and M7 at twice the fingers and the same current
       density, M9 at 12.5 um): 0.211 V in the same run, and 0.216 V at ss, 1.08 V, 85 C.
       Splitting Rs1 with a capacitor between its halves also cured it (0.219 V) but cost
       phase margin at ff (Design notes, Edge kick of the first integrator).
     - Rows loop_x1_swing and loop_x1_swing_mismatch (x1 within 0.244 V, 0.254 V in the
       mismatch samples); the ota bench with XCL at 1.35 pF: phase margin 63.6 to 69.3
       degrees, zero over pole 0.737 to 1.318, Cc/CL at most 0.186.
   * - Q5
     - A noise budget scaled from the released network by bandwidth alone is too
       optimistic: the reviewer's deck gives a factor of 2.2 to 2.5 in sampled noise, not
       the 3 implied, and a total of 6.2 uVrms at ss, 85 C.
     - medium
     - The budget is taken from ``.noise`` of int1's own phase networks at each corner,
       which the sndr bench now does (R19).
     - sndr bench: op-amp folded 2.6 to 3.1 uV, op-amp in band 2.7 to 3.8 uV, phi2
       switches 1.2 to 1.5 uV, phi1 1.3 to 1.5 uV.

Not shown by the reviewers and left as they stated them: that Rs1's conductance moves the
load pole (the ota bench reads the load's conductance at the pole as well), a larger
offset from S5's charge landing on the summing node (signal-independent), distortion from
the larger signal current through the bench's source impedance, and start-up and overload
recovery with XCL (covered by the dc runs from power-up).
