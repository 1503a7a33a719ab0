Modulator transient settings
============================

The whole-modulator benches (dc, ramp and sine) run ngspice with ``method=gear``,
``reltol=1e-4`` and a maximum step of 50 ns (``meissa/modulator.py``). This page keeps the
comparison that chose them. The loop is a bistable latch driven by a chain of sharp clock
edges, and with the default tolerance the solver can land the StrongARM latch in its other
state at an edge. The bitstream is then no longer the circuit's, even though the density
rows still pass, because the counted bits are the bits that were fed back.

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
whole 64-cycle run. A dash was not run.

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
   * - gear, reltol 1e-4, 50 ns (chosen)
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
bitstream is small. We keep gear at reltol 1e-4 with no further loosening and accept
the run time. With the extra PSP switches set off by ``altermod`` the run gave the same
iteration count and figures to the last digit. We did not check whether the models took
those switches, so that line shows nothing either way, and it was not pursued.
