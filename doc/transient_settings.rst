Modulator transient settings
============================

The whole-modulator benches (dc, ramp and sine) run ngspice with ``method=trap``,
``reltol=5e-4``, the KLU solver with ``rshunt=1e15`` and a maximum step of 50 ns
(``meissa/modulator.py``), on the leaf cells with the extracted core's parallel fingers
merged. The transient starts with ``uic`` from every node at 0 V, the chip's state before
power-up (Design notes, Singular first operating point of a mismatch sample). This page
keeps the comparisons that chose them, the older ones first: the tolerance was 1e-4 until
the comparator's outputs were slowed (The latch's step, at the end). The loop is a
bistable latch driven by a chain of sharp clock edges, and a step that spans the
StrongARM's regeneration lands the latch in either state. The bitstream is then no longer the
circuit's, even though the density rows still pass, because the counted bits are the bits
that were fed back. The deck also holds meissa_ctrl through XSPICE bridges, and its
control block sets ``xtrtol`` so that trtol keeps ngspice's default of 7 (Design notes,
Trtol lowered by the co-simulation).

How the settings were judged
----------------------------

``benches/settings_study.py`` runs the modulator for 64 clock cycles from power-up with
vin = 0.03 V and judges the 46 decisions from the 17th on. For each run it prints the
figures of the dc bench (Q changes away from a decision, decisions whose sign differs
from x2 - VCM where that exceeds 20 mV, the largest x1 and x2 excursions), the density,
the supply power and the per-cycle steps of both integrators fitted to the loop's
difference equations. The tightest setting (reltol 1e-5) is the reference. No setting
gives a bit-identical stream, because the loop is chaotic about a decision near zero, so
flips and wrong decisions are the test, and density, power and the fitted steps must
agree with the reference. The swings in this short run include the start-up transient
and are larger than in the counted cycles of the dc bench.

The runs were made on the first-cut op-amps. The tt and ss runs and four of the ff runs
(gear with trtol 20, trap, chgtol 1e-13 and the extra PSP switches) used the first-cut
bias with its estimated wire loads. The ff runs at reltol 1e-3, 1e-4 and 1e-5 and with
trap and trtol 20 together, and the ss_1p08V_m20C run with a 5 ns step, used the
cascoded bias of the current design without wire loads, and the ff runs with a 5 ns step
also the resized op-amps of the current design.

Results
-------

Flips and wrong decisions over the 46 judged decisions, and the Newton iterations of the
whole 64-cycle run, on the schematics. A dash was not run.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt_1p20V_25C
     - ss_1p08V_85C
     - ss_1p08V_m20C
     - ff_1p32V_m20C
     - Iterations at tt
   * - gear, reltol 1e-3, 50 ns (the first cut)
     - 2 flips
     - 13 flips, 7 wrong
     - none
     - 15 flips, 7 wrong
     - 114 k
   * - gear, reltol 1e-3, 5 ns
     - 2 wrong
     - 25 flips, 4 wrong
     - 1 flip
     - 19 flips, 5 wrong
     - 202 k
   * - gear, reltol 1e-4, 50 ns (chosen then)
     - none
     - none
     - none
     - none
     - 214 k
   * - gear, reltol 1e-4, 5 ns
     - none
     - none
     - none
     - none
     - 296 k
   * - gear, reltol 1e-5, 50 ns (reference)
     - none
     - none
     - none
     - none
     - 363 k
   * - gear, reltol 1e-4, trtol 20
     - none
     - \-
     - \-
     - none
     - 182 k
   * - trap, reltol 1e-4
     - none
     - \-
     - \-
     - none
     - 180 k
   * - trap, reltol 1e-4, trtol 20
     - 5 flips, 2 wrong
     - 11 flips
     - 1 flip
     - 1 wrong
     - 129 k
   * - gear, reltol 1e-4, chgtol 1e-13
     - 22 flips, 7 wrong
     - \-
     - \-
     - 21 flips
     - 128 k
   * - gear, reltol 1e-4, PSP swign, swimpact and swgidl off
     - none
     - \-
     - \-
     - none
     - 214 k

At reltol 1e-4 and 1e-5 the densities agree to the count (0.5217 at tt, 0.5435 at ss, 85 C,
0.5217 at ss, -20 C), the power within 0.2 %, and the fitted steps to four digits
(x1 moves by 75.1 mV a bit, x2 by 0.249 x1 and 37.3 mV a bit, against 75, 0.25 and 37.5 in
the plan). A 5 ns maximum step alone does not help: at reltol 1e-3 it still gives flips
and wrong decisions, so the tolerance of each Newton solution and of the truncation
error at the edges is what matters, not the step between edges.

Where the time goes
-------------------

At reltol 1e-4 a clock cycle has about 580 accepted time points, 480 of them in the
50 ns after each edge of CLK, where clkgen's inverters, the switches, the latch and
dacsel switch one after another (clusters 10, 14, 22 to 28 ns after the edge, about 30
points each). Between the edges the 50 ns maximum step sets about 80 points. Each point
takes about four Newton iterations, and nearly all of the time is spent evaluating the PSP
models.

Two loosenings each held at two corners and together failed at all four (trap with
trtol 20), and a larger charge tolerance failed at once, so the margin to a wrong
bitstream is small. With the extra PSP switches set off by ``altermod`` the run gave the
same iteration count and figures to the last digit. We did not check whether the models
took those switches, so that line shows nothing either way, and it was not pursued.

On the extracted core
---------------------

With core drawn, every modulator bench simulates the extracted core, which made each run
about twice as slow as on the schematic for the same iterations. The extraction has one
instance for every finger that the layout draws, 358 MOS in core where the schematic has
a few dozen, with 53 dummies whose four terminals sit on one net, and 912 capacitors, 722
of them couplings between two of core's 137 nets (629 below 1 fF, 242 below 10 aF).

Two changes win that back without changing a node of the circuit.

- Merged fingers. ``spice.merged_fingers`` drops every kit MOS whose four terminals are
  one net (no current flows and no node sees its charge) and merges fingers with the
  same model, nets and sizes into one instance with ``m`` set to their count and their
  junction areas and perimeters added, each to the terminal that it belongs to. The kit's
  subcircuit hands ``m`` to PSP's MULT, which scales currents, charges and junctions
  alike, so the merged device is the fingers' sum. A finger whose source area is 0 has its
  junctions computed by the kit from its drain-source order, so it merges only with
  fingers of the same order. The whole modulator then has 195 PSP instances, as on the
  schematic. Under mismatch the merged device draws once, with the kit's
  sigma / sqrt(m W L): the distribution of the fingers' mean, though not the same draw.
  The ota, ota2, trim, startup and core_ac benches keep every finger, because they find
  devices by their nets and count fingers, and they are short.
- KLU. With the fingers merged, ngspice's default sparse solver spent half of the run
  factoring the matrix: the couplings join nearly every pair of core's nets, and the
  factor fills in (12 cycles at tt: 13.3 s of factoring in 41.5 s, against 1.8 s on the
  schematic). KLU factors the same matrix in 2.7 s. Without ``rshunt`` KLU stops at the
  first time point with a singular matrix at VREFN, which is also where the schematic
  run at ss, 85 C failed in the table above; ``rshunt=1e15``, which the signoff
  configuration sets for every bench, puts 1e15 Ohm from every node to ground and lets
  it run.

64-cycle runs of the extracted core, vin = 0.03 V, judged as above; seconds are the wall
time of one run with three to eight runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt_1p20V_25C
     - ss_1p08V_85C
     - ss_1p08V_m20C
     - ff_1p32V_m20C
     - Iterations, seconds at tt
   * - gear, reltol 1e-4, fingers merged
     - none
     - none
     - none
     - none
     - 214 k, 318 s
   * - trap, reltol 1e-4, every finger
     - none
     - none
     - none
     - none
     - 183 k, 567 s
   * - trap, reltol 1e-4, fingers merged
     - none
     - none
     - none
     - none
     - 184 k, 273 s
   * - trap, reltol 1e-4, KLU, rshunt 1e15, fingers merged (chosen then)
     - none
     - none
     - none
     - none
     - 183 k, 192 s

Every run of this table gives the same density at each corner (0.5217, 0.5435 at ss,
85 C), the supply power within 0.03 % of the gear run (29.55 uW at tt, 29.25 uW at ss,
85 C, 17.70 uW at ss, -20 C, 31.31 uW at ff), x1 steps of 75.0 mV a bit and x2 steps of
0.249 x1 and 37.3 to 37.4 mV a bit at every corner, and the swings within 1 mV. Merging
the fingers moves no figure beyond the fourth digit, and halves the time. trap alone,
which the first table showed holding at tt and ff, holds at all four corners here and
takes 14 % fewer iterations than gear. A 24-cycle run with ``itl4=40`` took the same
iterations to the count, so the rejected time points (about a quarter) come from the
truncation error, not from Newton limits.

Looser tolerances on the extracted core, with trap and KLU (64-cycle runs, vin = 0.03 and
0.24 V at every corner, against reltol 1e-4):

.. list-table::
   :header-rows: 1

   * - reltol
     - Flips and wrong decisions
     - Iterations at tt, vin 0.03 V
   * - 1e-4 (chosen then)
     - none in eight runs
     - 183 k
   * - 2e-4
     - none in eight runs; x1's largest excursion 28 mV larger at ss, 85 C, vin 0.03 V
     - 153 k
   * - 3e-4
     - in six of eight runs: 17 and 24 flips at tt, 1 to 3 wrong decisions at the
       other corners
     - 124 k

reltol 2e-4 held, but 3e-4 fails at every corner, and at 2e-4 x1's waveform already
moves, so the margin was too thin for 17 % fewer iterations, and we kept 1e-4.

Starting from every node at 0 V (``uic``) rather than from the operating point of the
unpowered circuit, the eight 64-cycle runs of the chosen setting at every corner and at
vin = 0.03 and 0.24 V again give no flip and no wrong decision, the supply power within
0.6 %, and x1 steps of 75.0 mV a bit with x2 at 0.249 x1 at vin = 0.03 V. The judged
window of these short runs starts at cycle 17, inside the start-up, so the densities and
swings of the runs differ by the start; the dc bench counts after 64 cycles.

A single 64-cycle run on the schematic takes 143 s on an idle core, and the chosen
setting on the extracted core takes about 190 s. A 578-cycle dc run takes about 28
minutes: about 330 time points and 2,900 Newton iterations a clock cycle at about
0.9 ms an iteration, nearly all of it in the PSP models. That is seven times the plan's 4
minutes, and stays open as run_time in signoff/pending. The iterations sit in the 50 ns
after each clock edge, where the switches, the latch and dacsel move one after another
and the truncation error must hold at reltol 1e-4; no setting that we tried took them
away without moving the bitstream.

The latch's step
----------------

Saved waveforms of the comparator in a 64-cycle run at reltol 1e-3 showed that every
wrong decision came from one step, 0.7 to 1.8 ns long, that held LAT's rise and the whole
regeneration of the StrongARM (Design notes, Latch decided by the solver's step). A step
longer than twice the regeneration time constant reverses the growing imbalance, and the
truncation error cannot see it, because the imbalance is a few millivolts when its sign
is set. Tighter charge tolerances did not help: at reltol 1e-3 with chgtol 1e-15 the run at
tt gave 4 flips and 6 wrong decisions, and with 1e-16 no flip but 8 wrong decisions.
Slowing the regeneration did. With 100 fF on each StrongARM output the time constant is
near a nanosecond, and the benches now run at reltol 5e-4.

64-cycle runs on the extracted core with the 100 fF, trap, KLU and rshunt 1e15, judged as
above (46 decisions from the 17th). Newton iterations a clock cycle are over the whole run.

.. list-table::
   :header-rows: 1

   * - Setting, vin
     - tt_1p20V_25C
     - ss_1p08V_85C
     - ss_1p08V_m20C
     - ff_1p32V_m20C
   * - reltol 5e-4, 0.03 V (chosen)
     - none, 1,507
     - none, 1,256
     - none, 1,276
     - none, 1,838
   * - reltol 5e-4, 0.24 V
     - none, 1,517
     - none, 1,270
     - none, 1,246
     - none, 1,801
   * - gear, reltol 1e-5, 0.03 V (reference)
     - none, 6,009
     - none, 5,489
     - none, 5,495
     - none, 6,295

Against the reference at 0.03 V the chosen setting gives the same density at each corner
(0.5435 at tt, ff and ss, 85 C, 0.5652 at ss, -20 C), the supply power within 0.1 % (29.65 against 29.63 uW
at tt, 31.39 against 31.37 uW at ff), x1 steps of 75.0 mV a bit, and x2 steps of 0.249 x1
and 37.34 to 37.39 mV a bit, the same to three digits. x1's largest excursion differs by
1 to 7 mV and x2's by 2 to 13 mV. At 0.24 V the run at tt
at reltol 1e-4 gives the same density (0.9348), power within 0.1 % and the same steps.

Runs that chose the capacitor and the tolerance, all at vin = 0.03 V:

.. list-table::
   :header-rows: 1

   * - Comparator, setting
     - Corner
     - Flips and wrong decisions
     - Iterations a clock
   * - unchanged, trap, reltol 1e-3
     - tt
     - 8 flips, 4 wrong
     - 1,052
   * - unchanged, trap, reltol 5e-4
     - tt
     - 23 flips, 7 wrong
     - 1,539
   * - unchanged, trap, reltol 1e-4 (the former setting)
     - tt
     - none
     - 2,909
   * - 50 fF, trap, reltol 5e-4
     - ff
     - none
     - 1,912
   * - 150 fF, trap, reltol 5e-4
     - all four
     - none
     - 1,251 to 1,850
   * - 150 fF, trap, reltol 1e-3
     - tt
     - 3 flips
     - 1,066
   * - 50 fF, trap, reltol 1e-3
     - tt
     - 3 flips
     - 1,133
   * - 150 fF, gear, reltol 1e-3
     - tt
     - none
     - 1,896

At reltol 1e-3 the capacitors stop the wrong decisions, but Q still changes in the same
step as LAT's rise, before LAT crosses half the supply. Gear at 1e-3 holds and costs more
than trap at 5e-4. The comparator bench now runs at the modulator's settings with its
loop-like sequence, and it fails the unchanged comparator there (one of the four 1 mV
decisions at tt and two at ff leave Q as it was), so it guards the setting as well as the
circuit.

In the whole dc runs of the clean-clone CI of 357af9a (with the leaner clkgen and dacsel
and ota2's wider XM9 as well), no run at any corner or input and no mismatch sample flips Q
or decides wrongly, and the runs make 1,193 to 1,627 Newton iterations a clock (ff 1,583 to
1,627). The comparator bench at these settings gives no wrong decision or hold error at any
corner, and its 1 mV decision takes 2.7 to 10.3 ns.

Where the time goes now
-----------------------

Each accepted time point of cycles 17 to 24 of a 24-cycle run at tt (vin = 0.03 V) is
given to the group of nodes that moved fastest over its step, with clkgen and dacsel as
they were before they were thinned. The unchanged comparator at reltol 1e-4 takes 445
points a clock, and the chosen setting 237.

.. list-table::
   :header-rows: 1

   * - Group of nodes
     - reltol 1e-4, unchanged
     - reltol 5e-4, 100 fF
   * - phi1d lag and its drivers (T1, Z1, P1D, P1DB, F1)
     - 63
     - 29
   * - phi2d lag and its drivers (T2, Z2, P2D, P2DB, F2)
     - 48
     - 29
   * - phi1 non-overlap delay (C1, S1, S2)
     - 44
     - 22
   * - phi2 non-overlap delay (E1, S3, S4)
     - 41
     - 22
   * - phi2 drivers (Y2, P2, P2B)
     - 37
     - 7
   * - phi1 drivers and LAT (Y1, P1, P1B)
     - 26
     - 5
   * - integrators (switched plates, summing nodes, x1, x2)
     - 25
     - 6
   * - logic (CLK, dout)
     - 22
     - 15
   * - StrongARM (DP, DN, OUTP, OUTN, SETB, RESETB)
     - 15
     - 14
   * - clock input, NOR latch, SR latch and DAC enables
     - 32
     - 11
   * - between events (every node slower than 1 mV/ns)
     - 92
     - 77

The clock generator's RC delays and the stages after them take half the points. Each RC
stage is a slow exponential, which the truncation error follows with a fixed number of
points whatever its speed, followed by an inverter's sharp edge.

The warm-up stays at 64 cycles. At vin = 0.24 V and tt the loop starts in overload, with x2
held about 0.65 V from VCM, and leaves it only after about 48 cycles, at reltol 1e-4 and
5e-4 alike. Counting earlier would count the start-up.
