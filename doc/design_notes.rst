Design notes
============

Each failure met while designing the first circuit, with what caused it and what we
changed. Figures are from the schematic, in the bench named beside them.

Op-amp
------

Wide single-finger devices
  M6 was first drawn as one 40 um finger. The ota bench showed Vsg6 = 0.63 V where hand
  analysis gave 0.45 V. Split into eight 5 um fingers (ng=8) at the same total width, the
  model gives 0.45 V. The kit's model is characterised for fingers of a few microns, so
  every wide device in the op-amps is drawn with fingers of 10 um or less.

Cgs6 moves the load pole
  With Rc = (1 + CL/Cc)/gm6 exactly, the ota bench showed far less phase margin than the
  cancellation promises. Cgs6 is about 0.4 Cc, and with it the zero that cancels the load pole needs
  Rc·gm6 = 1 + CL/Cc + C1/Cc + C1·CL/Cc², close to 10 rather than 6.7 for int1's load.
  M9 was widened until Rc·gm6 sits near 14, and the bench prints Rc·gm6/(1 + CL/Cc)
  (2.2 to 3.2 over the corners) beside the phase margin, which is 70 to 90 degrees.

Mirror pole
  A mirror of 34 um² per device, sized for flicker noise, puts its pole near 0.4 MHz and
  halves the unity-gain frequency (the design review's R3). The mirror is 4u/3u (12 um²), which puts its pole near
  10 MHz, and the input pair carries the flicker budget with 40 um² per device. The
  noise row on the model will show whether the mirror needs more area.

Failed operating point
  An early version of the ota bench reported a phase margin from an AC run about a
  railed output. ngspice had failed the operating point, fallen back to a transient one
  and said nothing. The bench now refuses an operating point whose output is more than
  20 mV from VCM or whose gm6 is below 20 uS.

Loop break
  Breaking the loop with a large inductor and capacitor gave a wrong phase at the low end
  of the sweep. The bench now closes the follower and
  injects the AC signal as a voltage in series with the inverting input's gate, which
  draws no current, so -v(out)/v(inn) is the open-loop gain at the true operating point.
  The summing-node resistor is 1 TOhm and the sweep starts at 100 Hz so that the load
  network adds no phase of its own.

Load read at 100 kHz instead of at the load pole
  The ota and ota2 benches took the load's capacitance at 100 kHz and used it for the load
  pole, the zero-over-pole ratio and Cc/CL. Both loads hold capacitors behind resistance:
  Cs1 behind S5 and the reference switch for ota, and for ota2 Cs2 and Cd2 behind S12 and
  their switches and the comparator's 0.5 pF behind its 50 kOhm input filter (corner
  6.4 MHz). Towards the load pole these capacitors drop partly out of the load and leave a
  conductance in its place. At tt, ota2's load is 1.10 pF at 100 kHz but 0.63 pF and
  30 to 32 uS at its pole, which then lies at 17 MHz rather than 9.5 to 9.9 MHz. With
  XM9 at 12u the zero (9.5 to 11.2 MHz) sat at 0.55 to 0.66 of the pole, which is lead
  compensation and not the cancellation the op-amp is built on. ota at ss, 1.08 V, 85 C
  with the VREFP bit sees 1.34 to 1.37 pF and about 40 uS at a 9.0 to 9.4 MHz pole
  (2.35 pF at 100 kHz), so its ratio is 0.56 to 0.62 and Cc/CL is 0.34.

  The benches now read the load at its own pole. At each frequency of the sweep the pole
  is recomputed from the load's capacitance CL and conductance GL there, and the load pole
  is the lowest frequency at which the recomputed pole equals the frequency. The pole is
  a1/(2 pi a2) of the two-node determinant, with a1 = gm6 Cc + GL (C1 + Cc) and
  a2 = C1 CL + Cc (C1 + CL) + Rc Cc GL C1. The last term must not be dropped: without it
  the conductance keeps lifting the pole, and for ota2 at ss the pole ran past 100 MHz.
  The benches print the load at the pole (load_pf, load_us) beside the one at 100 kHz
  (load_100k_pf), and the pole from each (fp2_mhz, fp2_100k_mhz) at every level, with the
  pole recomputed from the load at the unity-gain frequency (fp2_ugf_mhz) as a
  cross-check that lies between the two.

  ota2's XM9 went from 12u to 18u, four fingers, which brings Rc gm6 from 6.5 to 4.3 at tt
  and the ratio to 0.84 to 1.05 there and 1.03 to 1.32 at ff. At the ss corners the
  switches conduct less, the load at the pole falls to 0.33 to 0.46 pF and the pole rises
  to 21 to 29 MHz, so the ratio stays at 0.49 to 0.61. A wider XM9 raises the ratio at
  ss and at ff alike, and 20u already put ff at 1.51, so the spread over the corners, not
  the size, is what misses. With XM9 at 18u the sndr bench gives 77.5 to 79.2 dB over the
  corners, as before, and a dc run at tt, vin 0.24 V a density error of 0.039 % with x2
  within 0.125 V of VCM. ota was left as it was. Its zero alone spans 3.8 to 7.4 MHz
  over the corners and output levels, and its pole 5.5 to 9.4 MHz, which gives ratios of
  0.52 to 1.28, wider than the row's window, so no width of M9 meets it. Cc/CL at the
  pole would need about a third less Cc, and with it a lower gm1 to hold the unity-gain
  frequency, which is a redesign of the first stage and of the drawn core. The rows that
  miss stand in signoff/pending. The figures come from ``signoff sim`` of the ota bench
  (extracted core) and the ota2 bench (ota2 from its schematic, biased by the extracted
  core) at the four corners, on fcf0dd3 and, for XM9 at 12u, on ff77cd1.

Cs1 out of the op-amp's load behind Rs1
  With Rs1 in Cs1's path and the op-amp unchanged, the ota bench read the load at the load
  pole as 0.90 pF at tt (3.72 pF at 100 kHz), so Cc/CL was 0.46 against the row's 0.22 and
  the zero fell to 0.42 to 0.49 of the pole. Cutting Cc to 0.18 pF for that load (with M9
  narrowed to keep the cancelling Rc) put the unity-gain frequency at 5.5 to 5.9 MHz and the
  phase margin at 45 to 54 degrees (schematic, four corners), because Rc grows as 1/Cc^2 and
  its pole with Cgs6 comes down to the unity-gain frequency. Bringing the bandwidth back
  by halving gm1 would double the op-amp's thermal noise power, which the review showed
  (Q1). XCL gives the op-amp a load that it can cancel instead, and the op-amp's noise
  bandwidth no longer matters, because Rs1 and Cs1 limit what is sampled.

Second op-amp's load set by its switches
  ota2's load at its pole was 0.61 pF at tt and ff but 0.33 to 0.46 pF at both ss
  corners, where the sampling and filter switches hold their capacitors back, so the ratio
  of zero to pole spread from 0.49 to 1.32 (R18). 1 pF of MIM on x2 (XCL2) and XM9 at 8 um
  for the heavier load make the load 1.7 to 2.0 pF at every corner. The ratio still spans
  about 0.69 to 1.39 on the schematic, because Rc*gm6 itself moves from about 7.5 (ff,
  -20 C, low output) to 12.1 (ss, -20 C, high output): M9 in triode and M6 in weak
  inversion do not track exactly over process, and M6's Vsg moves with its Vds. That
  spread is about the width of the row's window, so ota2_pz_ratio_low stays open.

Bias
----

Supply sensitivity
  The plain beta multiplier moved 3 % per 100 mV of VDD through the drain voltage of
  its K = 4 device. Cascodes on both mirrors hold the drains, and the trim segments and
  output legs work at the diode's drain voltage plus about 50 mV.

Dead state at ff
  The start-up pull-up XMS1 had its gate on the NMOS cascode bias. At ff, 1.32 V, -20 C
  the ota bench found an operating point with the whole bias off, because that gate has
  no defined voltage at zero current. XMS1's gate now goes to VSS. It is 120 um long and
  passes at most 30 nA, which XMS2 sinks once the core runs. The startup bench settles
  within 0.9 to 2.2 us at the four corners.

Partial start-up
  The first start-up pulled only the main PMOS gate. The PMOS cascode gate has no current
  of its own until nbias rises, so the bias could stop part way. XMS4 pulls it down too.

Drift from the mirror drains
  The trim segments and output mirror first worked at other drain voltages than the
  diode they copy, so the mirror ratio moved with temperature. A second diode stack
  (XMCU, XMCL) now sets the NMOS cascode gate so that those drains sit at the diode's
  drain voltage plus about 50 mV.

Leakage of long NMOS
  The kit's long-channel NMOS leaks about ten times more than a minimum-length one when
  off (3 nA at ff, 85 C). The start-up pull-downs and trim switches are minimum length.

Copies of one device
  The kit draws one width error for all m= copies of a device, which overstated the
  mismatch between IB1 and ITEST (1.1 % for one sigma from width alone). The repeated
  devices are fingers (ng) of one instance. With this change the trim bench's mismatch
  run gives errors of 0.5 to 3.6 % after trim (ten samples, limit 5 %).

Cascodes out of saturation at ss, 85 C
  The PMOS cascode gate came from one weak diode (w=0.15u l=32u at 45 nA), whose
  overdrive is large and grows with temperature. At ss_1p08V_85C, code 8, XMP3C had
  0.124 V across it against a Vdsat of 0.171 V, and XMQC 0.143 V. The same fault made the
  trim bench's operating point singular at the crossing fs_typ_1p08V_m20C and in one
  mismatch sample at ss, 85 C. The mirrors are now l=16u fingers at the same gate area, so
  their Vsg sits about 0.35 V above Vdsat, and the cascodes are wide (w=8u l=1u, in weak
  inversion) in wells tied to their sources. The gate diode XMCP has the mirrors' length
  and 0.77 of their W/L at a copy of XMN1's current, so the mirrors get 0.21 to 0.38 V,
  which follows their Vdsat. The trim bench prints the smallest Vds - Vdsat over the
  block's cascodes and mirror outputs (trim.cascode_margin_mv): 25 to 37 mV over the four
  corners and 27 to 35 mV at the six crossings.

Resistor-set cascode gate
  A PMOS cascode gate set by a resistor drop was tried first. The drop is PTAT and rises
  about 1.4 times from -20 to 85 C, faster than the window between the mirrors' Vdsat and
  their Vsg less the cascodes' Vdsat, which closes at fast PMOS and 85 C.

Copies in weak inversion
  The L=4u NMOS copies run about 12 % high for 0.18 V more Vds. An uncascoded copy (XMCN)
  feeding the PMOS gate diode ran 10 to 28 % high and moved pcas with VDD, so it has its
  own cascode (XMCNC). Tying the copies' Vds to XMN1's Vgs failed both ways, because that
  Vgs is 0.105 V at ff, 85 C and 0.27 V at ss. The NMOS cascode gate is now a copy of the
  cascodes' current density (XMCU) stacked on a resistor XRN of 4.6 times XR, which gives
  the copies a PTAT 0.15 to 0.27 V, free of the rppd corner. The price is drift: the
  trimmed current now moves 32 % from -20 to 85 C at tt (22.7 % before), because the
  copies sit at a PTAT Vds while XMN1's Vgs falls with temperature. The drift is reported
  and no row limits it, and the margin was the reason for the change.

Comparator and clock
--------------------

Hysteresis from the SR latch
  The NAND latch loads OUTP and OUTN differently in its two states, which acted on the
  StrongARM as hysteresis larger than 1 mV. An inverter pair buffers each StrongARM output, and the bench now gives no wrong
  decision at any corner.

Kickback
  The latch's kick lands on x2 through a high source impedance and on VCM through a low
  one, which turned a common-mode kick into a differential error.
  Each input has its own 50 kOhm rppd and 0.5 pF MIM filter, so the kick stays common.

Gap measured from the delayed phase
  The non-overlap gap is measured from a delayed phase falling to the other phase rising.
  The latch takes each phase's release from the other's delayed complement (P1DB and
  P2DB), and the clkgen bench prints both gaps and both lags at every corner. The first
  circuit gave gaps of 6.9 to 13.9 ns and lags of 3.4 to 6.4 ns.

Fewer devices in the clock generator and dacsel
  The modulator transients spend about 92 % of their time evaluating the PSP models, once
  for every MOS at every Newton iteration. clkgen (54 MOS) and dacsel (32 MOS) held
  devices that did no work of their own, and both were thinned without changing what
  they do.

  dacsel made the enables of int1's and int2's reference switches twice from the same
  inputs. It now makes one set (RP, RPB, RN, RNB) that closes the switches of both DACs.
  Every device is twice as wide as before for the two tgate gates and the two routes
  (10 fF a net), so Q, QB, P2D and P2DB see the gate width they saw before. Each enable is
  still one gate from Q or QB and P2D or P2DB, and at tt it switches 0.29 ns (RP, RN) and
  0.14 ns (RPB, RNB) after P2D, against 0.27 and 0.15 ns before. dacsel has 16 MOS.

  clkgen's NOR latch took the other phase's delayed complement through an inverter (F1,
  F2), and a further inverter (C1, E1) buffered the latch into the first rppd/MIM stage.
  The latch is now a NAND of CK (CKB) and P2DB (P1DB) itself, the old function with one
  inversion less, so a phase is still released only once both devices of the other
  phase's delayed switches are off. Each NAND drives the first RC stage itself and is
  sized like the buffer it replaces (Ron small against the 50 kOhm). The two RC stages of
  each non-overlap delay, the lag stages, the drivers and LAT are as before. clkgen has
  46 MOS.

  We first also merged each delay's two RC stages into one of the same 50 kOhm and twice
  the MIM. That removes the middle inverter and its switching event, which in 64-cycle
  runs cut the time points by 7 to 10 %, but the squaring inverter then sees an edge half
  as steep. In the comparator bench at the crossing ff_wcs_1p32V_m20C (Crossing corners),
  Q then changed while LAT was high in two of the four cycles at +-1 mV. ngspice had taken
  a 2.4 ns step on the slow RC edge, and within the next 0.2 ns OUTP and OUTN swapped by
  1 V with the latch's tail fully on, which no device can do. An inverter after the
  squaring inverter, to give the drivers a steep edge, passed that bench but brought the
  same kind of flip into the modulator runs (14 at tt and 21 at ff in 64 cycles, each
  shortly before LAT's fall). A row that the solver can lose cannot be signed off, so the
  two-stage delays stay, and a comment in the cell says why. These flips are the ones of
  Latch decided by the solver's step, and the merge was not tried again once the
  comparator's outputs were slowed. The figures below are of the comparator before
  that change.

  The clkgen bench (``signoff sim``, schematic) before and after:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Gap, smallest (ns)
       - Gap, largest (ns)
       - Lag, smallest (ns)
       - clkgen power (uW)
     * - tt, 1.20 V, 25 C
       - 9.07 / 8.96
       - 9.33 / 9.21
       - 4.37 / 4.37
       - 0.298 / 0.296
     * - ss, 1.08 V, 85 C
       - 12.47 / 12.27
       - 12.91 / 12.70
       - 5.88 / 5.88
       - 0.235 / 0.233
     * - ss, 1.08 V, -20 C
       - 13.34 / 13.14
       - 13.87 / 13.67
       - 6.35 / 6.35
       - 0.226 / 0.224
     * - ff, 1.32 V, -20 C
       - 6.88 / 6.80
       - 7.03 / 6.96
       - 3.37 / 3.37
       - 0.407 / 0.405

  The dacsel bench gives no wrong enable and no overlap of the references at the four
  corners. The comparator bench gives no wrong decision and no hold error at the four
  corners, with decision times of 0.940 ns at tt (0.941 ns before) and 0.593 to 1.88 ns
  over the corners. The three benches at the six crossings of Crossing corners
  (outside CI, schematic) give no miss, with gaps of 7.56 to 10.69 ns and lags of 3.72 to
  5.12 ns.

  64-cycle runs of ``benches/settings_study.py --settings r4trapkr --vin 0.03`` (schematic
  leaves, meissa_ctrl acting) before and after, with the decisions from the 17th judged:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Newton iterations
       - Time points
       - Seconds
       - Density
       - Power (uW)
       - x1 step a bit (mV)
       - x2 over x1
       - x2 step a bit (mV)
     * - tt, 1.20 V, 25 C
       - 185,418 / 182,508
       - 38,380 / 37,993
       - 214 / 197
       - 0.5435 / 0.5435
       - 29.586 / 29.589
       - 75.085 / 75.085
       - 0.2489 / 0.2489
       - 37.364 / 37.362
     * - ff, 1.32 V, -20 C
       - 196,100 / 186,202
       - 39,877 / 40,043
       - 244 / 191
       - 0.5652 / 0.5652
       - 31.395 / 31.382
       - 75.106 / 75.108
       - 0.2488 / 0.2488
       - 37.384 / 37.390
     * - ss, 1.08 V, 85 C
       - 170,548 / 163,471
       - 36,619 / 35,550
       - 209 / 164
       - 0.5435 / 0.5435
       - 29.197 / 29.204
       - 75.061 / 75.060
       - 0.2490 / 0.2490
       - 37.343 / 37.344
     * - ss, 1.08 V, -20 C
       - 171,469 / 171,699
       - 37,061 / 36,698
       - 206 / 170
       - 0.5217 / 0.5652
       - 17.709 / 17.696
       - 75.066 / 75.066
       - 0.2491 / 0.2491
       - 37.349 / 37.351

  The runs before the change are of revision 2cfdf39. No run flips Q or decides wrongly,
  and power and the fitted steps agree. The iterations change by -5.0 to +0.1 % and the
  time points by -2.9 to +0.4 %, because the switching events are the same. The gain is
  in the cost of an iteration, as the deck holds 179 kit MOS instead of 203. The seconds
  come from a machine shared with other work (load 5 to 12 on 8 cores) and show no more
  than a trend. A second pair at tt, started together, took 190 s before and 157 s after
  with the same iterations as above, which puts an iteration at 0.86 ms against 1.02 ms.

  At ss, 1.08 V, -20 C the short window counts two ones more. The two bitstreams part,
  and x1 rises by 0.195 V over the window before the change and falls by 0.105 V after
  it, which accounts for the two decisions (0.15 V each). The fitted steps give the same
  long-run density, 0.5500, for both.

Latch decided by the solver's step
  At reltol 1e-3 the modulator runs still decided against x2 and changed Q between
  decisions, and at 1e-4 they cost about 2,900 Newton iterations a clock. A 64-cycle run on
  the extracted core at tt with vin = 0.03 V (trap, reltol 1e-3, 8 flips and 4 wrong
  decisions) showed why. Between clock edges the steps grow to 0.5 to 1.8 ns, and LAT's
  rise, the StrongARM's regeneration and the SR latch's change then fall into one step. At
  21.51 us LAT went from 0 to 1.14 V and OUTN fell to 0.07 V within one 1.8 ns step,
  though INP was 131 mV above INN and OUTP should have fallen. An implicit integrator
  multiplies a growing mode exp(t/tau) over a step h by (1 + h/2tau)/(1 - h/2tau) with the
  trapezoidal rule and by 1/(1 - h/tau) with backward Euler. Once h exceeds 2 tau (tau for
  Euler) the factor is negative, so each such step reverses the imbalance that decides
  the latch. The step control cannot see it, because the imbalance is a few millivolts
  when its sign is set. The StrongARM's outputs parted within about 0.3 ns (0.9 ns for a
  1 mV decision at tt), far less than the steps at LAT's edge, and reltol 1e-4 only made
  those steps short enough at the corners that were run.

  A 100 fF MIM capacitor on each of OUTP and OUTN (XC3, XC4) puts the regeneration time
  constant near a nanosecond. A decision at 1 mV then takes 2.7 to 10.3 ns over the
  corners (the comparator bench), against 50 ns allowed and half a clock period before
  dacsel uses Q. With them the modulator runs at trap and reltol 5e-4 with no flip
  and no wrong decision at any corner (Modulator transient settings, The latch's step),
  where the unchanged comparator gives 23 flips and 7 wrong decisions at tt. The comparator
  bench now runs at the modulator's settings. With them it fails the unchanged comparator
  (one of the four 1 mV decisions at tt and two at ff leave Q as it was) and passes with the
  capacitors. 50 fF also held in the runs made, and 150 fF slows the 1 mV decision to
  13.8 ns at ss, -20 C. We took 100 fF, so that a decision from a few microvolts still ends
  well inside the 20 ns after LAT's rise in which the loop's check accepts a change of Q.

Layout
------

Spacing inside generated devices
  Narrow or short devices from the kit's Magic generator put the poly contact 0.16 um from
  the source and drain metal. layout/core.tcl passes gate_to_polycont 0.36 where w < 0.3 um
  or l < 0.45 um.

Off-grid wires
  Metal2 came out 0.195 um wide (M2.a) where wires were drawn from label-box centres off
  the 5 nm grid. Every point is snapped to the grid.

Via end enclosure
  Wires that stopped at the centre of a via drawn by the script failed M2.c1 and V4.c1.
  They now run 0.15 um past it.

Metal1 least area
  The contact pads of 0.15 um fingers are below M1.d, so each gets a Metal1 patch.

No rppd in LVS
  Magic writes rppd without the EXTBlock marker, so the kit's extraction found no resistor.
  layout/extblock.py adds it to the built GDS with the 0.18 um enclosure of Rppd.d.

Singular extracted resistor chain
  The drawn resistor's inner segment nodes made core_ac's first operating point singular at
  ss, 85 C. That bench sets rshunt=1e15 (1 fA at 1 V), which left the operating point
  unchanged to six digits.

Resistor value
  Nine straight segments of 18.9 um came out 2.7 % above the schematic's bent rppd in
  ngspice. Segments of 18.4 um match it within 0.01 %.

Control logic
-------------

Density rules on the macro alone
  The flow's KLayout deck (the platform's sg13g2_minimal.lydrc, run by ``make drc``)
  reported 13 items on meissa_ctrl while routing and antennas were clean. All of them were
  global density rules, which the deck judges on the 100 um die alone: AFil.g/g1 and
  AFil.g2/g3 for Activ, GFil.g for GatPoly, and Mn.j/k and MnFil.h/k for Metal1 to
  Metal5. The routed macro has little of these layers outside its 60 um core, and the
  flow's own metal fill had lifted only TopMetal1 and TopMetal2 over their limits (its
  tiles reached 7 to 14 % on Metal2 to Metal5). The kit's fill macros fill only inside the
  holes of an EdgeSeal frame, which a macro does not have. On a copy of the GDS with the
  die outline drawn as such a frame, the kit's filler.py still left Activ at 33.5 % and
  Metal1 to Metal5 at 26.6 to 31.6 % (flow bench on ba769e2, the flow's fill taken out).

  flow/run.sh now runs flow/fill.py on the GDS after ``finish`` and writes the result to
  6_final.gds, which ``make drc`` then checks. The flow's merge target depends on a phony
  target, so make would merge and copy that file again, and run.sh passes
  ``--assume-old`` for it. Activ is filled with 4.4 um squares (2 um where those do not
  fit), each crossed by a GatPoly bar that stands 0.3 um past it as in the kit's own
  pattern. Metal1 to Metal5 get squares of 3, 2 and 1 um, and the top metals 8 and 5 um.
  The fill keeps at least the distances of the SG13G2 Layout Rules, sections 5.6, 5.9,
  5.18, 5.23 and 5.26, from drawn shapes and from the die edge, stays 1 um from Metal2 to
  Metal5 routes and keeps out of the wells. The script checks the placed fill against
  those rules again and writes no GDS if a check fails. The flow's own fill is off.

  The flow bench on 7ca734e gives these densities and no item in the deck, so
  flow.violations is 0. The kit's complete rule deck (the PDK's run_drc.py with every
  table, the fill rules among them) also finds nothing in that run's GDS. Slacks are
  unchanged (1171.2 ns setup, 0.124 ns hold), because timing is read from the routed
  database and its SPEF, where the fill is not. The fill's coupling to the routes is
  therefore not in the timing.

  .. list-table::
     :header-rows: 1

     * - Layer
       - Drawn (%)
       - With fill (%)
       - Deck's range (%)
     * - Activ
       - 8.65
       - 43.42
       - 35 to 55
     * - GatPoly
       - 7.40
       - 20.40
       - 15 or more
     * - Metal1
       - 8.05
       - 42.87
       - 35 to 60
     * - Metal2
       - 1.37
       - 42.43
       - 35 to 60
     * - Metal3
       - 1.40
       - 45.44
       - 35 to 60
     * - Metal4
       - 0.52
       - 50.74
       - 35 to 60
     * - Metal5
       - 1.14
       - 49.90
       - 35 to 60
     * - TopMetal1
       - 20.49
       - 34.73
       - 25 to 70
     * - TopMetal2
       - 21.17
       - 35.16
       - 25 to 70

Benches
-------

One simulation a core
  Three simulations a core made every modulator run about a quarter dearer in CPU time (a
  dc run at tt cost 18.0 CPU-minutes in the clean-clone CI of 357af9a and 14.7 alone, with
  the same iterations). With one a core (clean-clone CI of 328070e) the whole run took 375
  CPU-minutes instead of 418 but 68 minutes instead of 56, because signoff hands out its
  slots in the order of the rows and the sine, the longest run, started after two waves of
  dc runs. ``make test`` stays at three a core, where the dc runs' lower priority leaves the
  cores to the ramp and the sine from the start.

Operating point lost in a cold mismatch sample of the ota bench
  With the ota bench judging both reference bits, a run at ss, 1.08 V, -20 C with 10
  mismatch samples (``signoff sim`` outside CI) stopped in sample 8: the operating point of
  the second output level went to NaN in the bias after gmin and source stepping failed.
  The bench with the VREFP switch alone had stopped in sample 10 of the same run, on its
  check that the open-loop phase at 100 Hz is clear of 90 degrees (86.7 degrees). Sample 8's
  deck, rerun with rshunt 1e12, gmin 1e-10 or the KLU solver, converges at all six levels,
  so the cause is the solver's path to the operating point rather than the circuit. It is
  not mended: CI runs the mismatch samples at tt, where every sample converges, and the
  case stands in signoff/pending as ota_cold_samples.

Whole-modulator transient stopping early
  The first modulator runs stopped after 6 us to 1.1 ms with "timestep too small,
  trouble with node vdd", at instants tied to clock edges. Changing the integration
  method, the tolerances, the maximum step (2 to 100 ns), the solver and the supply's
  series resistance and decoupling only moved the stop. The stop instants repeated
  across inputs and settings, which pointed at a device rather than at the step
  control. With KLU, ngspice named the matrix singular at internal nodes of single
  devices (first a PSP noise node, then LAT once the kit's induced-gate-noise switch was
  off in a copy of the models). Switching the PSP gate-current model off (swigate = 0)
  in a copy of the models let all six settings that had failed run 300 us without a stop.
  The gate currents are small: 8.5 pA (source side) and 7.0 pA (drain side) for the
  4u/10u input device at Vgs = 0.35 V, against 154 nA of full-scale signal current into
  int1's summing node. The modulator benches (dc, ramp and sine) therefore leave the kit
  untouched and switch that model off in every MOS of the deck with ``altermod`` before
  the run (``without_gate_current`` in ``meissa/spice.py``). Every other bench keeps the
  gate currents. This is why ramp and sine are command benches and not plain decks.

Comparisons in ngspice control blocks
  ``let a = b > c`` writes to a file named ``c`` in ngspice, because ``>`` is a
  redirection there. The control blocks use ``gt``, ``lt``, ``ge`` and ``le``.

Wrong decisions and flips in the modulator transient
  With ngspice's default tolerance the dc runs of the first cut decided against the sign
  of x2 in up to 73 of 511 counted cycles, and Q changed away from a decision (mostly at
  LAT's fall) in up to 176, so dacsel took the other reference for that phase and the
  integrators ran to the rails. The density rows still passed, because the counted bits
  are the bits that were fed back. Saved inner nodes showed the StrongARM's output
  falling by 1.1 V within one 300 ps step while LAT had barely moved, which no device can
  do. Short runs at reltol 1e-3, 1e-4 and 1e-5 and at a 5 ns maximum step showed that
  only the tolerance matters: at 1e-4 no run at any corner flips or decides wrongly, and
  density, power and the fitted integrator steps agree with 1e-5 (the comparison is in
  Modulator transient settings). No wrong decision or flip remained at the tight setting,
  and the dc bench prints the swings, flips and wrong decisions as rows, so a recurrence
  fails CI. The cause was found later, and the comparator changed with it (Latch decided
  by the solver's step).

Extracted core twice as slow in the modulator
  With core's layout given, every modulator run took twice as long for the same
  iterations. The extraction has an instance for every finger (358 MOS in core, 53 of
  them dummies on one net) and 722 coupling capacitors that join nearly every pair of
  core's nets, so the PSP models were evaluated for each finger and ngspice's sparse
  solver spent half of the run factoring a filled-in matrix. The modulator benches now
  merge parallel fingers into one instance with their count as m and their junctions
  added, drop the dummies on one net, and use KLU. No node changes, and 64-cycle runs at
  every corner give the same figures to four digits in half the time or less (Modulator
  transient settings, On the extracted core).

Singular first operating point of a mismatch sample
  In the clean-clone CI run, mismatch sample 1 of the dc rows (tt, vin = 0.24 V) was
  voided by "Warning: singular matrix: check node xdut.x1". The transient itself had run
  to its end. The warning came from the operating point that ngspice takes before the
  transient, with VDD at 0 V: every device is off, x1 is held only by capacitors and the
  1e15 Ohm shunt, and KLU's pivot test called the matrix singular before ngspice's gmin
  stepping found the point. The dc, ramp and sine decks now start the transient with
  ``uic``, from every node at 0 V, which is the chip's own state before power-up, so no
  operating point of an unpowered circuit is needed. The references, VCM and the input
  reach their values through their source resistances within nanoseconds, long before
  the 10 us supply ramp ends. A 20 us run of the failing sample starts without a warning
  with ``uic``; 64-cycle runs at every corner are compared in Modulator transient
  settings.

Planted op-amp fault lost with the drawn core
  The planted fault that types XM9's width a tenth of its value patched cells/ota.spice.
  After XM9 was resized for the extracted load-pole node the patch no longer applied, and
  with core drawn it would not have reached the benches anyway, because they simulate the
  extracted layout. The fault is now the same slip in core's drawn size table (XM9's finger
  width 0.4375 um for 4.375 um), built with ``make layout``; at tt and ff it leaves 5
  degrees of phase margin, and the ota_pm row catches it.

Solver stop in the sine run
  In the clean-clone CI of cc5abd9 (the redesigned integrators, XCL at 1.4 pF) the sine
  run stopped with "timestep too small" at 1.910 ms, in cycle 489 at tt, and a rerun of the
  same deck with int1's, int2's and clkgen's phase nodes saved stopped at the same instant.
  It came 9 ns after a CLK fall, where clkgen begins to take P1 down, with every node of
  int1 and int2 quiet and no switch yet moving, and ngspice recorded no cause. The cause
  was not found. XCL then went to 1.35 pF to centre the first op-amp's zero-over-pole
  window, which also moved the solver's time points, and the sine of the clean-clone CI of
  6d048b5 ran to its end (0.065 %), as did every dc run and the ramp. Because the cause is
  not known, a later change to the modulator can meet such a stop again; the bench then
  fails, as a check that cannot run must.

Slow decision counted as a flip
  The dc run at ss, 1.08 V, -20 C and vin = -0.24 V of the clean-clone CI of cc5abd9
  counted one flip. Its waveform shows a decision, not a flip: x2 was within 0.5 mV of
  VCM at the LAT rise, and the StrongARM, slowed by the 100 fF on its outputs (Latch
  decided by the solver's step), took Q to the new value 20.9 ns after the rise. The loop
  bench took any change of Q later than 20 ns after a rise as a flip, a window chosen when
  decisions took 1 to 2 ns. It now takes the comparator row's 50 ns for a 1 mV decision,
  and the unit tests place a change at 45 ns (a decision) and at 55 ns (a flip).

Edge kick of the first integrator
  With the loop working, the dc runs still show x1 leaving VCM +- 0.30 V for a few tens of
  nanoseconds at the start of phi2d: at tt with vin = 0.24 V, x1 falls from 0.01 V to
  -0.37 V about VCM within 5 ns and is back within about 40 ns, and 0.32 to 0.33 V show at
  vin = 0.03 V at tt and at both ss corners. The reference switch steps the bottom plate of
  Cs1 by up to 0.54 V through its on-resistance (about 10 ns with Cs1), and the summing
  node follows by Cs1/(Cs1 + C at the summing node), about 0.7. At that speed the Miller
  path is held off by Rc (Rc Cc is about 20 ns), so the output follows the summing node
  through Ci1. The op-amp then settles within the phase: the integrator states at the ends
  of the phases stay within 0.21 V of VCM (x1) and 0.13 V (x2) at 0.8 of full scale on the
  schematic, and within 0.24 V and 0.16 V in the dc runs on the extracted core (clean-clone CI runs of 44bffc6 and a086611), as the
  plan's loop predicts, and the fitted per-cycle steps match the capacitor ratios to four
  digits. The dc bench prints both figures: x1_swing_v and x2_swing_v from the whole
  waveform, and x1_settled_v and x2_settled_v at the ends of the phases. The rows on the
  settled states hold. The row on x1's waveform misses.

  Attempt 1, a slower reference edge: about 47 kOhm of rppd (w = 0.5 um, five 18 um
  segments) between the two DAC switches and Cs1's bottom plate, so that the reference
  charge arrives with a time constant of about 94 ns, slower than the op-amp's closed-loop
  response (about 70 ns), and still settles to e^-19 within phi2. In 112-cycle runs of
  ``benches/settings_study.py --cycles 112 --first 48 --vin 0.24 --settings r4trapkr`` on
  the extracted core, judged over the 62 decisions from the 49th, x1's largest excursion
  fell from 0.290 to 0.341 V (without) to 0.226 to 0.247 V (with) at the four corners,
  with the same density (0.9032), the supply power within 0.1 %, the fitted x2 step of
  0.249 x1, and no flip or wrong decision.

  A whole dc run at tt and vin = 0.24 V with that resistor (``benches/dc.py`` on the
  extracted leaves, 512 counted cycles) still gave 0.307 V, with the states at the ends of
  the phases up to 0.261 V. The largest excursion now came 50 ns after the phi1d edge,
  where int2's Cs2 (0.5 pF, returned to VCM in phi2) is switched onto x1: its charge pulled
  x1 0.08 V towards VCM within 10 ns, and the op-amp, driven hard, rang back 0.046 V
  beyond x1's state before it settled about 150 ns later. The short runs had not reached
  a state that large, so they had not shown it.

  Attempt 2 took the same step on int2's input: about 200 kOhm of rppd (w = 0.5 um, eight
  48 um segments) between the sampling switch and Cs2, a tau of 99 ns, settled to e^-19
  within phi1d. With both resistors the excursion of x1 beyond its states within a cycle
  fell from 0.046 V to 0.010 V, and whole dc runs at vin = 0.24 V gave x1 within 0.238 V
  at tt and 0.215 V at ss, 1.08 V, -20 C, with no flip or wrong decision. But the ota
  bench, given int1's new phi2 load, showed what the resistor in Cs1's path costs: at the
  load pole (about 5.6 MHz) 47 kOhm is three times Cs1's reactance, so Cs1 drops out of
  the load, the op-amp sees about 0.9 pF rather than 2.14 pF, and the zero that M9 sets
  for the planned load falls to about half the load pole. The phase margin rose (72.7
  degrees at ff against 61.7), but that is lead compensation, the failing case of R12, not
  the cancellation the design is built on, and the pole-zero rows computed for the
  planned load would no longer describe the circuit.

  Attempt 3, a soft start of int1's DAC. The 47 kOhm stayed between the reference
  switches and Cs1, and two transmission gates bypassed it once the first 0.2 to 0.3 us
  of phi2d had passed, so that the op-amp would see its planned phi2 load for the rest of
  the phase. The bypass enable was a NOR of phi2d's absence, taken from the two reference
  enables, and of a copy of it delayed by 390 kOhm of rppd and 1 pF of MIM into a
  long-channel inverter. It closed 291 ns after phi2 rose and opened 6.4 ns after phi2
  fell, with the reference switch (24-cycle run at ss, 1.08 V, 85 C), and the ota bench
  with that load gave its old figures back (61.7 degrees at ff, pole-zero ratio 0.74 to
  1.35). But ngspice stopped with "timestep too small" at the end of phi2 in two of the
  seven modulator runs made with it: a whole dc run at tt, vin = 0.24 V, 1.30 ms into the run,
  and a 24-cycle run at ss, 1.08 V, -20 C with the delay chain's squaring inverter made
  three times wider in its PMOS. The runs without the bypass had never stopped so. A
  row that a bench can lose to the solver cannot be signed off, and the cause was not
  found in the time at hand, so the soft start and the resistors are not in the circuit.
  int1 and int2 are as before, and the row on x1's waveform stays open in signoff/pending
  with these three attempts.

  Neither resistor would add noise to the budget. Each one sets the bandwidth of a single
  sampling network, whose sampled noise is kT/C whatever its resistance, and the plan's
  budget already counts Cs1's kT/C in both phases and Cs2's, which is shaped.

  The fix came with the first integrator's redesign for noise (Design review, R19 and
  Review of the quieter first integrator). Cs1 is now 4 pF and Ci1 16 pF (a1 stays 0.25),
  with 50 kOhm of rppd (Rs1) between the three signal-side switches and Cs1, a 200 ns time
  constant that leaves about nine a phase. int2 has 200 kOhm (Rs2) between x1 and its
  sampling switch S6, where it carries only the phi1 sampling current, so ota2's phi2 load
  is not touched. Attempt 2's objection is met by a load capacitor rather than by a bypass:
  x1 carries 1.35 pF of MIM to VSS (XCL). Above about 1 MHz Cs1 is out of the op-amp's
  load, as in attempt 2, but what is left at the load pole is then set by capacitors (XCL,
  and Ci1 in series with the op-amp's input capacitance), 2.1 to 2.5 pF over the corners,
  not by the switches' resistance at the corner. M9 is set for that load.

  The first runs with this network at 8 uA in the second stage showed the reviewer's case
  (Q4 in the review table): at ss, 1.08 V, -20 C and vin = -0.24 V the reference step
  drives up to 0.54 V / 50 kOhm, about 11 uA, out of the summing node, which the output
  must sink through Ci1, while M7 sinks only 8 uA times the untrimmed bias, about 0.65 of
  target there. The first stage then saturated, M6 cut off and x1 overshot to 0.313 V
  (112-cycle run of ``benches/settings_study.py --cycles 112 --first 48 --vin=-0.24
  --settings r5e4trapkr``, schematic core). Two cures were run. Splitting Rs1 into two
  25 kOhm halves with 4 pF to VSS between them halves the peak current (0.219 V in the same
  run), but it puts part of Cs1 back into the load at the pole, and the extracted ota bench
  then gave 56.7 degrees and a zero-over-pole ratio of 1.46 at ff, 1.32 V, -20 C. Doubling
  the second stage to 16 uA (M6 and M7 at twice the fingers, the same current density, so
  the replica still holds; M9 at 12.5 um for the cancelling Rc*gm6 of about 14.5 with the
  larger gm6) gave 0.211 V at ss, 1.08 V, -20 C and 0.216 V at ss, 1.08 V, 85 C, and lifts
  the load pole from about 5.8 to 8.7 MHz, so the phase margin rises as well. It costs
  about 9.6 uW at tt, inside the 60 uW target, and it is the circuit now.

Input capacitance missing from the op-amp's load
  The ota bench drives the op-amp's inverting gate through the injection source, so the
  summing node of its load network lacked the gate of the input device. With the first
  cut's 40 um2 pair that was small, but the 400 um2 pair sized for noise puts about 0.78 pF
  on the summing node (Cgb + Cgs/2 at tt). With it the integrating-phase load is 2.14 pF
  rather than 1.68 pF at tt, the load pole falls, and the pole-zero ratio rose to 1.45 at tt
  and 1.64 at ff, with 55.3 degrees of phase margin at ff. The bench now places a cap_cmim
  of that size on the summing node, and the op-amp was retuned for the heavier load: Cc
  from 0.35 to 0.42 pF (Cc/CL 0.19) and XM9 from 9.3 to 9.7 um, which gives a ratio of 0.74
  to 1.33 and a margin of 62 degrees or more over the corners on the schematic. The dc runs
  had always simulated the real gate, so only the bench's figures moved.

Trtol lowered by the co-simulation
  With meissa_ctrl in the modulator deck through d_cosim, ngspice printed "Reducing trtol
  to 1 for xspice 'A' devices". ngspice does this for the whole circuit whenever a deck
  holds any XSPICE device, so the bridges alone moved the truncation-error factor from its
  default of 7, under which the modulator settings were chosen (Modulator transient
  settings), to 1. We compared 80-cycle runs of ``modulator.simulate`` at tt with vin =
  0.03 V on the header and extracted leaves of the clean-clone CI run of 7a03b1a, judged
  over the 14 decisions from the 65th. At trtol 1 the run with the logic took 87,171 time
  points and 301 s of CPU against 47,680 points and 195 to 214 s without the logic, and
  its bitstream (10110101010110 against 11001101010110) and x1's largest excursion (0.270 V
  against 0.278 V) were no longer those of the settings the benches stand on. The control
  block now sets ``xtrtol`` to the trtol of the options (7 unless they set one), ngspice
  then prints "Override trtol to 7", and a log that shows the reduction fails the run.
  With that, the run with the logic takes 47,669 points and gives the same 14 decisions
  and density as the run without it, the swings and settled states of x1 and x2 within
  0.2 mV, and the supply power within 0.5 nW (29.5588 against 29.5592 uW).

  A second Icarus (12.0) is installed in /usr/bin beside the 13.0 in /usr/local/bin, whose
  libvvp ngspice loads. An image compiled by the older one is refused with "VVP input file
  12.0 can not be run with run time version 13.0", which ngspice logs as an error, so such
  a run fails rather than passing without the logic.

  The benches then moved from the RTL to its synthesised netlist on the kit's cells, as
  the plan has it. The first short run with the netlist stopped on "output scheduled with
  impossible delay (-3.0033e-10) at 5.0033e-10". The kit's tie and reset-flop models
  settle at Icarus time zero, and with the 200 ps output delay that change fell before
  ngspice's first time point at 0.5 ns. Yosys also writes no timescale, which is now
  added to its netlist. The output delay is now 600 ps, a clock-to-output time of the slow
  library's reset flop, and a 27-cycle run at tt, vin 0.03 V on the extracted core then
  gave dout equal to Q's decisions in all 16 judged cycles and trim code 8.

Ramp judged short of its ends
  The ramp bench swept VIN from -0.27 to +0.27 V over exactly its 512 counted cycles. The
  sinc3 by 64 has no settled output before its 190th input and the loop's delay takes two
  more, so only five decimated outputs were judged, at filtered inputs of -0.168 to
  +0.102 V. The top of the range, where x1 is largest and overload would show first, was
  never judged. The sine bench judged its one period the same way, with the centres of
  its 13 outputs at 34 to 304 degrees. Both benches now judge the sinc3 at every clock,
  which covers every phase of the decimation and needs the fewest extra cycles. The ramp
  holds -0.27 V for 103 cycles before its 512-cycle ramp and +0.27 V for 106 after it,
  the fewest that bring the judged input to ±0.26 V. We did not drive the input past
  ±0.27 V, because a second-order loop overloads near full scale. The sine now counts
  1215 cycles, so that the centres of its judged outputs cover a whole period. Each bench
  prints what it judged and fails when that falls short. In ``signoff sim`` of the ramp
  at tt (extracted core) the worst deviation, 0.028 % of the span, falls at a filtered
  input of +0.256 V, in the part that was not judged before. The sine there gives 0.040 %
  over 33.3 to 392.9 degrees, and its worst already falls within the first 1024 cycles.

First integrator's noise folded from a follower
  The model took the first op-amp's noise from the ota bench's follower at VCM: its
  input-referred spectrum below half the clock rate, and its output noise above it,
  integrated to 100 MHz, folded as a flat floor and scaled by the loop's unity-gain
  frequency over the op-amp's. The follower's output keeps noise out to about 20 MHz,
  which the charge on Cs1 cannot follow, because Cs1 and the switches in series with it
  low-pass the summing node's noise. The fold was therefore pessimistic by 1.2 to 1.4
  times, and the stretch row noise was judged on it. The sndr bench now runs
  ``.noise`` of int1 itself in each phase, with its switches held at the phase's levels
  and the voltage across Cs1 as the output, and folds that spectrum at 256 kHz (Modulator
  model, Errors and their sources). The networks hold Cs1's kT/C, so the model no longer
  adds it. In the sndr bench run outside signoff (schematics, tt) the phi2 network gives
  233 µV a sample with the VREFP bit and 264 µV with VREFN. Of these the op-amp's noise
  folds 10.1 and 11.5 µVrms into the band, against 3.2 µVrms of its own noise in band,
  flicker included.
