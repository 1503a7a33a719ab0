meissa datasheet
================

meissa is a second-order, single-bit, switched-capacitor delta-sigma modulator for the
ECG front-end of a wearable chip in IHP SG13G2. It samples at 256 kHz for a 0.5 to
250 Hz band (OSR 512), with a full scale of ±0.3 V about VCM, and reaches 77.5 dB SNDR
or more on its model at -6 dBFS over the corners. Two delaying integrators in the
Boser-Wooley form use two-stage Miller op-amps whose nulling resistor is a triode PMOS,
biased from a branch matched to the output stage, so that the zero keeps cancelling the
load pole across process. A constant-gm bias with a 4-bit trim feeds both op-amps, a
StrongARM comparator with an SR latch makes the decision, and a non-overlapping clock
generator drives the transmission-gate switches. The macro is two parts: meissa_analog,
the modulator in SPICE on the kit's sg13_lv MOS, cap_cmim and rppd, and meissa_ctrl, a
small block of standard cells that holds the trim code and retimes the bitstream.

The bias current is trimmed once in production, at 25 °C, from one reading of a test pin
(ITEST). The code goes into meissa_ctrl's trim register through trim_d and trim_we, and
the register drives the bias block's TRIM inputs.

Every figure in this datasheet comes from the clean-clone CI of 7a03b1a, which ran
``signoff run`` on both configurations (the whole macro, and core alone) of that
revision, or from the plot script's own runs on that run's data (Plots), except where
Later run names the clean-clone CI of 1f2d4b9 or that of 357af9a. The analog circuit of
7a03b1a and 1f2d4b9 is the same. 357af9a slowed the comparator's outputs, thinned clkgen
and dacsel and widened ota2's nulling resistor, and its benches read the op-amps' load at
the load pole and judge the ramp and sine over their whole span.
Each figure says what was simulated:

- extracted: a bench that holds core (the bias and the first op-amp), simulating core's
  extracted layout and every other cell from its schematic;
- schematic: a bench of cells that are not drawn;
- model: the Python model of the loop, with its parameters from block simulations at
  the corner on the extracted core (Modulator model).

signoff's own table of the macro's configuration labels most figures "schematic", because
that configuration is of kind models. The benches that hold core are nonetheless handed
its extracted netlist, so they are marked extracted here.

Later run
---------

The clean-clone CI of 1f2d4b9 ran the same analog circuit with meissa_ctrl acting in the
modulator benches (its netlist on the kit's cells, driving the TRIM pins through the
kit's inverters, with the benches counting dout), with the ota and ota2 benches judging
the load of either reference bit, and with meissa_ctrl's macro filled for the density
rules. These figures moved:

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 10 10

   * - Row
     - 7a03b1a
     - 1f2d4b9
     - Limit
     - Source
   * - First op-amp phase margin, worst (ota_pm)
     - 61.2 deg (ff)
     - 60.5 deg (ff, VREFN bit)
     - ≥ 55
     - extracted
   * - x1's waveform, largest excursion (loop_x1_swing)
     - 0.341 V
     - 0.326 V (ss, -20 °C), not met
     - ≤ 0.30
     - extracted
   * - The same with mismatch (loop_x1_swing_mismatch)
     - 0.340 V
     - 0.334 V, not met
     - ≤ 0.30
     - extracted
   * - Density error with mismatch (modulator_dc_mismatch)
     - 0.156 %
     - 0.234 %
     - ≤ 1
     - extracted
   * - Ramp, worst decimated deviation (ramp)
     - 0.0058 %
     - 0.0096 %
     - ≤ 1
     - extracted
   * - dout against Q's decision, trim code on the pins (logic_dout, logic_trim_code)
     - not run
     - 0 and 8 in every dc run
     - 0, 8
     - extracted, gates
   * - Routing, antenna and KLayout DRC violations (logic_route)
     - 13
     - 0
     - 0
     - routed

The clean-clone CI of 357af9a ran the modulator benches at reltol 5e-4 with 100 fF on
each StrongARM output (Design notes, Latch decided by the solver's step), clkgen with 46
MOS and dacsel with 16, ota2's XM9 at 18 um, the ota and ota2 benches reading the load at
the load pole (Design review, R18), and the ramp and sine benches judging the sinc3 at
every clock over the whole ramp and one whole period (Design review, R20). The sections
below keep the earlier runs' figures. For the rows in this table, the figure of the
present circuit is the one given here.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 10 10

   * - Row
     - 1f2d4b9
     - 357af9a
     - Limit
     - Source
   * - Ramp, worst deviation (ramp)
     - 0.0096 %, every 64th output
     - 0.040 %, every clock, -0.260 to +0.260 V
     - ≤ 1
     - extracted
   * - Sine, worst deviation (sine)
     - 0.038 %, every 64th output
     - 0.046 %, every clock, one whole period
     - ≤ 1
     - extracted
   * - Comparator decision at 1 mV, typ and max (comparator_decision)
     - 0.94 and 1.89 ns
     - 4.22 and 10.3 ns
     - ≤ 50
     - schematic
   * - Smallest non-overlap gap, typ and min (clock_gap)
     - 9.07 and 6.88 ns
     - 8.96 and 6.80 ns
     - ≥ 3
     - schematic
   * - Largest non-overlap gap, max (clock_gap_max)
     - 13.9 ns
     - 13.7 ns
     - ≤ 30
     - schematic
   * - Second op-amp phase margin, typ and min (ota2_pm)
     - 74.5 and 70.6 deg
     - 68.3 and 64.6 deg
     - ≥ 55
     - extracted
   * - Second op-amp unity-gain frequency, min (ota2_ugf)
     - 2.93 MHz
     - 2.78 MHz
     - ≥ 2
     - extracted
   * - First op-amp zero over load pole, min and max (ota_pz_ratio_low, _high)
     - 0.743 and 1.346, load at 100 kHz
     - 0.523 (ss, -20 °C), not met, and 1.283, load at the pole
     - 0.7 to 1.4
     - extracted
   * - First op-amp Cc over load, max (ota_cc_over_cl)
     - 0.195, load at 100 kHz
     - 0.340 (ss, 85 °C), not met, load at the pole
     - ≤ 0.22
     - extracted
   * - Second op-amp zero over load pole, min and max (ota2_pz_ratio_low, _high)
     - 0.716 and 1.324, load at 100 kHz
     - 0.491 (ss, -20 °C), not met, and 1.321, load at the pole
     - 0.7 to 1.4
     - extracted
   * - x1's waveform, largest excursion (loop_x1_swing)
     - 0.326 V, not met
     - 0.335 V (ss, -20 °C), not met
     - ≤ 0.30
     - extracted
   * - The same with mismatch (loop_x1_swing_mismatch)
     - 0.334 V, not met
     - 0.355 V, not met
     - ≤ 0.30
     - extracted
   * - x2's waveform, largest excursion (loop_x2_swing)
     - 0.145 V
     - 0.174 V (ss, 85 °C)
     - ≤ 0.30
     - extracted
   * - Settled states, x1 and x2, max (loop_x1_settled, loop_x2_settled)
     - 0.229 and 0.119 V
     - 0.240 and 0.135 V (ss, 85 °C)
     - ≤ 0.30
     - extracted
   * - Density error with mismatch (modulator_dc_mismatch)
     - 0.234 %
     - 0.039 %
     - ≤ 1
     - extracted

Block diagram
-------------

::

   CLK ──► clkgen ──► φ1 φ1d φ2 φ2d and complements ──► every switch;  LAT ──► comparator
   VIN ─┐                                   VCM ─┐
        ▼                                        ▼
     [Cs1 + DAC1] ──► int1 (core: ota) ──x1──► [Cs2 + Cd2] ──► int2 (ota2) ──x2──► comparator ──► Q
        ▲   VREFP/VREFN                               ▲   VREFP/VREFN            (StrongARM + SR)
        └───────────── dacsel ◄───────────────────────┴────────────────────────────────┘ Q, QB
   TRIM3..TRIM0 ──► bias (core: constant-gm, start-up, 4-bit trim) ──► IB to ota and ota2, ITEST to a test pin

                 meissa_analog                              meissa_ctrl
               ┌───────────────┐  Q                  ┌──────────────────┐
   VIN, VCM ──►│               ├────────────────────►│ q           dout ├──► bitstream
   VREFP ─────►│               │  TRIM3..TRIM0       │                  │
   VREFN ─────►│               │◄────────────────────┤ trim[3:0]        │◄── trim_d[3:0], trim_we
   CLK ──┬────►│         ITEST ├──► test pin         │                  │
         │     └───────────────┘                     │ clk        rst_n │◄── chip reset
         └──────────────────────────────────────────►└──────────────────┘

The integrators sample on φ1 and integrate on φ2, with bottom-plate sampling on the
delayed phases. The comparator decides on the rising edge of φ1 (LAT), and dacsel picks
VREFP or VREFN for both DACs during φ2d from the held decision. With a1 = a2 = 0.25 the
integrator states stay within about ±0.26 V (x1) and ±0.18 V (x2) of VCM at 0.8 of full
scale.

Pins
----

meissa_analog:

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 56

   * - Pin
     - Direction
     - Domain
     - Connects to
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - the analog supply. The benches feed it through 1 Ohm with 20 pF on the chip side.
   * - VSS
     - ground
     -
     - the analog ground
   * - VIN
     - input
     - analog, VCM ± 0.3 V
     - the front-end's output. It is sampled onto Cs1 (2 pF) in φ1. The benches drive it
       through 1 kOhm.
   * - VCM
     - input
     - analog, 0.55 V
     - a low-impedance reference (100 Ohm in the benches). It is the op-amps' virtual
       ground, the reference of every sampling capacitor and the comparator's inverting
       input.
   * - VREFP
     - input
     - analog, VCM + 0.3 V
     - a reference, 100 Ohm in the benches, switched onto Cs1 and Cd2 in φ2d
   * - VREFN
     - input
     - analog, VCM - 0.3 V
     - as VREFP
   * - CLK
     - input
     - digital, VDD
     - the 256 kHz modulator clock, the same clock as meissa_ctrl's clk. The benches give
       it 2 ns edges through 100 Ohm.
   * - TRIM3..TRIM0
     - input
     - digital, VDD
     - meissa_ctrl's trim[3:0], TRIM3 the most significant bit. The benches drive them at
       VDD or VSS.
   * - ITEST
     - output
     - analog current, about 1 uA
     - a test pin. It sources a 1:1 copy of the trimmed bias current. In production it is
       held at the op-amp bias diode's voltage (0.31 to 0.34 V) and read. In the modulator
       benches it is held at 0.4 V through 10 kOhm. An open pin was not simulated.
   * - Q
     - output
     - digital, VDD
     - meissa_ctrl's q. Q changes shortly after LAT rises, which clkgen raises about 23 ns
       after the rising edge of CLK at tt, and holds until the next decision.

meissa_ctrl:

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 56

   * - Pin
     - Direction
     - Domain
     - Connects to
   * - clk
     - input
     - digital
     - CLK, the 256 kHz modulator clock
   * - rst_n
     - input
     - digital, asynchronous
     - the chip's reset, active low. It is asserted at once and released through a
       two-flop synchroniser on clk.
   * - trim_d[3:0]
     - input
     - digital, synchronous to clk
     - the host or the tester, the code to store
   * - trim_we
     - input
     - digital, synchronous to clk
     - the host or the tester. trim_d is stored on every rising edge of clk with trim_we
       high.
   * - q
     - input
     - digital
     - meissa_analog's Q
   * - trim[3:0]
     - output
     - digital
     - meissa_analog's TRIM3..TRIM0. It is code 8 after reset.
   * - dout
     - output
     - digital
     - the bitstream, Q retimed on the falling edge of clk, 0 in reset. It goes to the
       chip's decimation filter.

In the run above the modulator benches counted the comparator's Q and held the TRIM pins
at code 8 through resistors. Since then meissa_ctrl acts in every modulator run as its
netlist on the kit's cells, co-simulated in Icarus: its trim register drives the TRIM
pins through the kit's inverters, and the benches count dout (README, Control logic in
the modulator benches).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 28

   * - Condition
     - Min
     - Typ
     - Max
     - Note
   * - Supply VDD
     - 1.08 V
     - 1.20 V
     - 1.32 V
     -
   * - Temperature
     - -20 °C
     - 25 °C
     - 85 °C
     -
   * - VCM
     -
     - 0.55 V
     -
     - chosen for headroom at ss, 1.08 V, -20 °C (Choice of VCM)
   * - VREFP, VREFN
     -
     - VCM ± 0.3 V
     -
     -
   * - Input VIN - VCM
     - -0.3 V
     -
     - 0.3 V
     - full scale, 0 dBFS is 0.3 V peak
   * - Clock
     -
     - 256 kHz
     -
     - period 3.90625 us, about half high
   * - Production trim
     -
     - 25 °C, 1.20 V
     -
     - one ITEST reading, see Trim procedure

The corners are tt at 1.20 V and 25 °C, ss at 1.08 V and 85 °C, ss at 1.08 V and -20 °C,
and ff at 1.32 V and -20 °C, with the resistors and capacitors at their slow (wcs) corner
beside ss and their fast (bcs) corner beside ff. The benches reach the conditions above
through the source impedances in the pin tables and start from a supply ramp (10 us in
the modulator benches, 1 us and 1 ms in the start-up bench).

Electrical characteristics
--------------------------

Typ is the typical corner. Min and Max are over the four corners, and over the inputs or
output levels where the conditions name several. Where a row has several inputs, Typ
gives their range at tt. Mismatch rows use fixed-seed samples at tt. A stretch row is
printed but gates nothing. "Met" is the row's status in the run, and "no" marks a row
that misses its limit and stands in signoff/pending.

Conversion on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The dc, ramp and sine benches run the whole of meissa_analog at trim code 8 (before trim)
from a supply ramp, with the first integrator's core extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 10 8 6 9 5 6

   * - Parameter (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Met
     - Source
   * - Density error at a DC input (modulator_dc)
     - vin -0.24, 0.03 and 0.24 V, 512 counted cycles after 64, % of the full-scale span
     - 0.039
     - 0.039 to 0.156
     - 0.156
     - %
     - ≤ 1
     - yes
     - extracted
   * - The same with mismatch (modulator_dc_mismatch)
     - five samples, vin 0.24 V
     - 0.039
     -
     - 0.156
     - %
     - ≤ 1
     - yes
     - extracted
   * - Ramp, worst decimated deviation (ramp)
     - ±0.27 V over 512 cycles, sinc3 by 64, tt only
     -
     - 0.0058
     -
     - %
     - ≤ 1
     - yes
     - extracted
   * - Sine, worst decimated deviation (sine)
     - -6 dBFS at 250 Hz, one period, tt only
     -
     - 0.040
     -
     - %
     - ≤ 1
     - yes
     - extracted
   * - Power from VDD (power)
     - the three DC inputs, tt only
     - 29.3
     - 29.6
     - 29.8
     - uW
     - ≤ 120
     - yes
     - extracted
   * - Power from VDD at every corner
     - the same runs, as the dc bench prints them (no row)
     - 17.5
     - 29.3 to 29.8
     - 31.6
     - uW
     -
     - reported
     - extracted
   * - Bias start-up (bias_startup)
     - settled within 2 %, worst of a 1 us and a 1 ms VDD ramp
     - 4.25
     - 4.67
     - 5.78
     - us
     - ≤ 50
     - yes
     - extracted
   * - Model against transistors (model_agree)
     - density difference at the dc runs' inputs
     - 0
     - 0
     - 0.195
     - %
     - ≤ 1
     - yes
     - model and extracted

The lowest power (17.5 uW) is at ss, 1.08 V, -20 °C and the highest (31.6 uW) at ff,
1.32 V, -20 °C.

Integrator states
~~~~~~~~~~~~~~~~~

From the dc runs above, over the 512 counted cycles.

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 10 8 6 9 5 6

   * - Parameter (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Met
     - Source
   * - x1's waveform, largest excursion from VCM (loop_x1_swing)
     - edge transients included
     - 0.2975
     - 0.3005 to 0.3175
     - 0.3413
     - V
     - ≤ 0.30
     - no
     - extracted
   * - The same with mismatch (loop_x1_swing_mismatch)
     - five samples, vin 0.24 V
     - 0.3147
     -
     - 0.3398
     - V
     - ≤ 0.30
     - no
     - extracted
   * - x1 at the ends of the phases (loop_x1_settled)
     -
     - 0.122
     - 0.128 to 0.222
     - 0.238
     - V
     - ≤ 0.30
     - yes
     - extracted
   * - x2's waveform (loop_x2_swing)
     - edge transients included
     - 0.107
     - 0.107 to 0.125
     - 0.171
     - V
     - ≤ 0.30
     - yes
     - extracted
   * - x2 at the ends of the phases (loop_x2_settled)
     -
     - 0.046
     - 0.048 to 0.110
     - 0.138
     - V
     - ≤ 0.30
     - yes
     - extracted
   * - x2's waveform with mismatch (loop_x2_swing_mismatch)
     - five samples, vin 0.24 V
     - 0.123
     -
     - 0.140
     - V
     - ≤ 0.30
     - yes
     - extracted
   * - x1 settled with mismatch (loop_x1_settled_mismatch)
     - five samples, vin 0.24 V
     - 0.210
     -
     - 0.234
     - V
     - ≤ 0.30
     - yes
     - extracted
   * - x2 settled with mismatch (loop_x2_settled_mismatch)
     - five samples, vin 0.24 V
     - 0.096
     -
     - 0.130
     - V
     - ≤ 0.30
     - yes
     - extracted
   * - Q changes away from a decision, wrong decisions (loop_q_flips, loop_wrong_decisions
       and their mismatch rows)
     - a wrong decision is one against the sign of x2 - VCM beyond 20 mV
     - 0
     - 0
     - 0
     -
     - 0
     - yes
     - extracted

x1's waveform leaves VCM by up to 0.341 V for about 40 ns after each φ2d edge. The
reference switch steps Cs1's bottom plate by up to 0.54 V, the summing node follows, and
the op-amp's output follows it through Ci1 before the Miller path can answer. The states
at the ends of the phases, which the loop uses, stay within 0.24 V. Three attempts to
slow that edge are recorded in Design notes, Edge kick of the first integrator, and none
is in the circuit.

First-integrator op-amp
~~~~~~~~~~~~~~~~~~~~~~~

The ota bench trims core at 25 °C and then measures the op-amp with its integrating-phase
load (2.14 pF at tt, 1.93 to 2.35 pF over the corners), each figure the worst of the
output at VCM and at VCM ± 0.26 V.

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 10 8 6 9 5 6

   * - Parameter (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Met
     - Source
   * - Phase margin (ota_pm)
     - open loop, unity feedback
     - 61.2
     - 63.8
     - 71.2
     - deg
     - ≥ 55
     - yes
     - extracted
   * - Unity-gain frequency (ota_ugf)
     -
     - 2.80
     - 3.12
     - 3.29
     - MHz
     - ≥ 2
     - yes
     - extracted
   * - PSRR from VDD at 1 kHz (ota_psrr_1k)
     - input-referred, bias on the same VDD
     - 69.3
     - 74.2
     - 77.9
     - dB
     - ≥ 55
     - yes
     - extracted
   * - The same with mismatch (ota_psrr_1k_mismatch)
     - ten samples
     - 73.7
     -
     - 74.7
     - dB
     - ≥ 55
     - yes
     - extracted
   * - PSRR from VDD at 100 kHz (ota_psrr_100k, stretch)
     -
     - 35.1
     - 36.5
     - 37.2
     - dB
     - ≥ 25
     - yes
     - extracted
   * - In-band input noise (ota_noise)
     - 0.5 to 250 Hz, follower at VCM, an estimate from .noise
     - 2.67
     - 3.13
     - 3.73
     - uVrms
     - ≤ 8
     - yes
     - extracted
   * - Zero over load pole (ota_pz_ratio_low, ota_pz_ratio_high)
     - from the operating point, load read at the load pole
     - 0.523
     - 0.763 to 1.078
     - 1.283
     -
     - 0.7 to 1.4
     - no
     - extracted
   * - Cc over the load (ota_cc_over_cl)
     - load's capacitance at the load pole
     - 0.202
     - 0.233
     - 0.340
     -
     - ≤ 0.22
     - no
     - extracted
   * - Headroom of the nulling-resistor branch (ota_headroom)
     - spare Vds of its sink
     - 42.7
     - 253
     - 464
     - mV
     - ≥ 0
     - yes
     - extracted
   * - Phase margin of core alone (core_pm)
     - core's own configuration, a 2.14 pF capacitor as load
     - 61.3
     - 61.9
     - 67.5
     - deg
     - ≥ 55
     - yes
     - extracted

In the run above the ota bench judged the integrating-phase load with the VREFP reference
switch only. The bench now carries both switches of the bit and takes the worst of the
three output levels with either bit. The VREFN bit's switch conducts better, which loads
the load pole more: ``signoff sim`` of the ota bench on the extracted core after that
change gave 60.5 degrees at ff, 1.32 V, -20 °C (the low output level with the VREFN bit)
against 61.2, and 62.1, 64.3 and 69.6 degrees at tt and the two ss corners.

The pole-zero and Cc/CL rows above are from ``signoff sim`` of the ota bench at the four
corners on fcf0dd3 (extracted core), where the bench reads the load at the load pole
rather than at 100 kHz (Design review, R18). With the VREFP bit at ss, 1.08 V, 85 °C the
load is 2.35 pF at 100 kHz and 1.34 pF with 40 uS at its 9.4 MHz pole. The rows
ota_pz_ratio_low and ota_cc_over_cl miss and stand in signoff/pending.

Second-integrator op-amp
~~~~~~~~~~~~~~~~~~~~~~~~

ota2 is simulated from its schematic, biased by the extracted core after the 25 °C trim,
with its own integrating-phase load and the comparator's input. Its rows below are from
``signoff sim`` of the ota2 bench at the four corners on fcf0dd3, with XM9 at 18u and the
load read at the load pole (Design review, R18). At tt the load is 1.10 pF at 100 kHz and
0.61 to 0.62 pF with 33 to 35 uS at its 18.3 to 18.8 MHz pole. ota2_pz_ratio_low misses
at both ss corners and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 10 8 6 9 5 6

   * - Parameter (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Met
     - Source
   * - Phase margin (ota2_pm)
     - open loop, unity feedback
     - 64.6
     - 68.3
     - 72.7
     - deg
     - ≥ 55
     - yes
     - extracted
   * - Unity-gain frequency (ota2_ugf)
     -
     - 2.78
     - 3.18
     - 3.47
     - MHz
     - ≥ 2
     - yes
     - extracted
   * - Zero over load pole (ota2_pz_ratio_low, ota2_pz_ratio_high)
     - load read at the load pole
     - 0.491
     - 0.845 to 1.048
     - 1.321
     -
     - 0.7 to 1.4
     - no
     - extracted
   * - Headroom (ota2_headroom)
     -
     - 42.7
     - 253
     - 464
     - mV
     - ≥ 0
     - yes
     - extracted

Bias and trim
~~~~~~~~~~~~~

The trim bench runs the production trim of core (one ITEST reading at 25 °C and 1.20 V)
and then reads IB1, the current into the first op-amp's bias diode, at 25 °C and the
corner's supply.

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 10 8 6 9 5 6

   * - Parameter (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Met
     - Source
   * - IB1 error after the trim (bias_trim)
     - from the 1.00 uA target, % of target
     - 0.35
     - 0.35
     - 1.38
     - %
     - ≤ 5
     - yes
     - extracted
   * - The same with mismatch (bias_trim_mismatch)
     - ten samples
     - 0.16
     -
     - 2.74
     - %
     - ≤ 5
     - yes
     - extracted
   * - Drift of the trimmed IB1 (bias_drift, stretch)
     - largest departure from -20 to 85 °C, % of its 25 °C value
     - 31.9
     - 31.9
     - 34.9
     - %
     -
     - reported
     - extracted
   * - Cascode margin (trim_cascode_margin)
     - smallest Vds - Vdsat in the bias block, at 25, -20 and 85 °C
     - 24.8
     - 36.6
     - 36.6
     - mV
     - ≥ 0
     - yes
     - extracted

The trimmed current moves by 32 to 35 % from -20 to 85 °C, and no row limits it. The
op-amp rows above include that move, because their benches trim at 25 °C and then run at
the corner's temperature.

Comparator, clock and switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 10 8 6 9 5 6

   * - Parameter (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Met
     - Source
   * - Comparator decision time (comparator_decision)
     - 1 mV input
     - 0.594
     - 0.941
     - 1.89
     - ns
     - ≤ 50
     - yes
     - schematic
   * - Wrong decisions, Q changes between decisions (comparator_sign, comparator_hold)
     - ±1 mV, and x2 stepping between ±300 and ±20 mV in every order
     - 0
     - 0
     - 0
     -
     - 0
     - yes
     - schematic
   * - Non-overlap gap, smallest (clock_gap)
     - delayed phase falling to the other phase rising
     - 6.88
     - 9.07
     - 13.3
     - ns
     - ≥ 3
     - yes
     - schematic
   * - Non-overlap gap, largest (clock_gap_max)
     -
     - 7.03
     - 9.33
     - 13.9
     - ns
     - ≤ 30
     - yes
     - schematic
   * - Lag of a delayed phase (clock_lag)
     - falling edges, smallest of both
     - 3.37
     - 4.37
     - 6.35
     - ns
     - ≥ 2
     - yes
     - schematic
   * - Wrong reference enables (dacsel_function)
     - sampled in each phase
     - 0
     - 0
     - 0
     -
     - 0
     - yes
     - schematic
   * - Switch on-resistance (tgate_ron)
     - worst of VREFN, VCM and VREFP
     - 2.60
     - 5.17
     - 6.34
     - kOhm
     - ≤ 10
     - yes
     - schematic

The model
~~~~~~~~~

The sndr bench runs the block simulations at each corner and then the model for 2^20
clocks of a 50.05 Hz sine, seed 1. The model covers finite gain, bandwidth, slew and
offset, kT/C, and the first op-amp's noise from .noise, which is an estimate because
ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 10 8 6 9 5 6

   * - Parameter (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Met
     - Source
   * - SNDR (sndr)
     - -6 dBFS, 0.5 to 250 Hz
     - 77.5
     - 78.4
     - 79.2
     - dB
     - ≥ 74
     - yes
     - model
   * - SNDR at -20 dBFS
     - as the sndr bench prints it (no row)
     - 63.5
     - 64.4
     - 65.2
     - dB
     -
     - reported
     - model
   * - In-band input noise (noise, stretch)
     - 0.5 to 250 Hz, op-amp noise an estimate from .noise
     - 11.7
     - 12.8
     - 14.2
     - uVrms
     - ≤ 10
     - no
     - model

The in-band noise misses the stretch row at every corner. Most of it (about 12 uVrms at
tt) is the first op-amp's wideband noise folded by the sampling, which is about twice the
hand estimate of its sampled thermal noise (Modulator model). SNDR is held by the 74 dB row, which it meets.

Control logic and the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 32 12 8 10 8

   * - Parameter (row)
     - Conditions
     - Value
     - Limit
     - Met
     - Source
   * - Failed checks of meissa_ctrl's self-checking testbench (logic_bench)
     - 8,884 checks, Icarus
     - 0
     - 0
     - yes
     - RTL
   * - Outputs unknown after reset (logic_reset)
     - Icarus reset test
     - 0
     - 0
     - yes
     - RTL
   * - Routing, antenna and KLayout DRC violations (logic_route)
     - the kit's stock OpenROAD flow, 100 um by 100 um die
     - 13; 0 with the fill (1f2d4b9)
     - 0
     - yes in 1f2d4b9
     - routed
   * - Worst setup slack (logic_setup)
     - slow and fast libraries, 5 % derate
     - 1171 ns
     - ≥ 0
     - yes
     - routed
   * - Worst hold slack (logic_hold)
     - slow and fast libraries, 5 % derate
     - 0.124 ns
     - ≥ 0
     - yes
     - routed
   * - Own rule counts on the drawn core (lu_b, wide_space)
     - LU.b and the wide-line spacing rules
     - 0
     - 0
     - yes
     - layout

The 13 violations of logic_route in the run of 7a03b1a were the chip-level density rules
of the flow's KLayout deck (Activ, GatPoly and Metal1 to Metal5 density and their fill
rules), judged on the macro alone. The flow now fills the finished macro's Activ, GatPoly
and every metal layer with its own script, and the clean-clone CI of 1f2d4b9 gave 0
(Later run).

core, the bias block and the first op-amp, is drawn in Magic from the kit's device
generators. It is 149.5 um by 178.0 um (26,606 um²), passes DRC in the kit's deck and
matches its schematic in LVS (49 devices, 11 ports). The rest of meissa_analog is not
drawn yet, so the macro has no outline of its own.

.. image:: core_layout.png
   :width: 50%

Plots
-----

The plots are generated by ``doc/datasheet_plots.py`` (``make datasheet``) from the run's
build folder. Each one recomputes one of the run's own figures from the same data
(phase margin and unity-gain frequency, the ramp's deviation, the dc runs' density errors,
IB1 at the trimmed code, SNDR at -6 and -20 dBFS) and stops if it differs.

.. image:: datasheet_spectrum.png
   :width: 80%

Output spectrum of the model at -6 dBFS and 50.05 Hz at tt, rerun from the model
parameters of the run's sndr bench at tt with the bench's settings and seed (model). The
SNDR over 0.5 to 250 Hz is 78.4 dB, as in the run. Above the band the shaped quantisation
noise rises towards half the clock rate.

.. image:: datasheet_sndr_level.png
   :width: 80%

SNDR against input level on the same model at tt, seed 1 at every level (model). SNDR
rises a dB for a dB up to -1 dBFS, where it is 83.3 dB, and the model shows no overload
in that range. It crosses 74 dB near -10 dBFS.

.. image:: datasheet_ota_open_loop.png
   :width: 80%

Open-loop gain and phase of the first op-amp at the four corners, with the output at VCM,
from the run's ota bench (extracted). The margins read here are those of the output at
VCM. The rows take the worst of three output levels, which for the phase margin is the
output at VCM - 0.26 V at every corner (63.8 degrees at tt, 61.2 at ff).

.. image:: datasheet_trim_sweep.png
   :width: 80%

IB1 against trim code at 25 °C and each corner's supply (extracted). These runs were made
by the plot script in ngspice with the model header and netlist of the run's trim bench,
setting the code and reading IB1 as that bench does. Both ss corners share one curve,
because the trim is at 25 °C. Squares mark the code that the run's trim picked, and IB1
there matches the trim bench's figure.

.. image:: datasheet_ramp_density.png
   :width: 80%

Bitstream density against the input on transistors at tt, from the run's ramp waveform
(extracted). The bitstream and the input at each decision are filtered alike by a sinc3
of 64, at every clock for the line and every 64th clock for the dots, and the three dc
runs at tt are marked. In that run the ramp's filtered input spans only ±0.17 V, because the filter
needs 190 clocks of the 512. The ramp bench has since held the ramp's ends for the
filter's length and judges the filter at every clock (Design review, R20). The largest deviation of the decimated outputs is 0.006 %
of the span, and of the dc runs 0.156 % (at -0.24 V).

Trim procedure
--------------

The bias block's output mirror has a gain of (14 + code)/22, so the bias current is
proportional to 14 + code. Code 8, the reset value, gives the untrimmed current, one code
step is 1/22 of it (4.5 %), and codes 0 to 15 span 0.64 to 1.32 times it. The code scales
IB1 and IB2 (the two op-amps' bias) and ITEST together. At tt IB1 runs from 0.618 uA at
code 0 to 1.258 uA at code 15 in the plot script's runs on the extracted core (plot
above). The target is 1.00 uA.

The procedure takes one reading of ITEST at 25 °C and 1.20 V with the chip at code 8, and
computes the code in ``meissa/trim.py``:

1. Power the chip at 1.20 V and hold it at 25 °C, with CLK running.
2. Assert rst_n and release it. trim[3:0] goes to code 8 at once, and the reset is
   released two rising edges of clk later. Do not write the trim register before the
   reading.
3. Hold ITEST at about 0.32 V, the voltage of the first op-amp's bias diode, and read the
   current that flows out of the pin. In the run's trim benches the diode sat at 0.324 V
   (tt), 0.340 V (ss) and 0.309 V (ff), and the pin was held exactly there. The reading
   has not been simulated with the pin away from that voltage.
4. Hand the reading to the procedure (``TrimRegister.trim``, or ``code_for`` with the
   reading in amperes and the read code 8). The code is
   (14 + 8) × 1.00 uA / reading - 14, rounded to the nearest integer with halves rounded
   up.
5. Write the code into meissa_ctrl: set trim_d[3:0] to the code (trim_d[3] is the most
   significant bit), hold trim_we high across one rising edge of clk, then take it low.
   The flow times trim_d and trim_we as arriving up to 0.2 of a clock period (781 ns)
   after a rising edge, so change them just after one edge and let the next one store
   them. trim[3:0] drives TRIM3..TRIM0 from that edge on.

The register keeps the code until the next reset, which returns it to code 8. The macro
stores no code of its own, so the chip must keep the code and write it again after every
reset.

Examples from the run's trim bench (extracted), with the reading at 25 °C and 1.20 V:

=====================  ==============  =======  ====================================
Corner                 ITEST reading   Code     IB1 after trim, at the corner's VDD
=====================  ==============  =======  ====================================
tt                     0.96107 uA      9        1.0035 uA
ss (both ss corners)   0.81301 uA      13       0.98625 uA
ff                     1.1378 uA       5        0.98944 uA
=====================  ==============  =======  ====================================

For example, 0.961 uA needs 22 / 0.961 - 14 = 8.89, which gives code 9.

Accepted readings
~~~~~~~~~~~~~~~~~

A reading is text or a number of amperes. Text is accepted in these forms, with spaces
around any part except inside a number or between a prefix and its A:

- a bare number, in amperes: ``1.02e-06``, ``9.61e-7``;
- a number with a unit of A, mA, uA, nA or pA, where micro may also be written µ or μ:
  ``0.961 uA``, ``961nA``, ``961000 pA``, ``0.961 µA``;
- either of them after ``ITEST =`` or ``ITEST:`` (the label in any case): ``itest: 961nA``.

A number may carry a sign, a decimal point and an exponent. Everything else is refused,
for example ``0.961 u`` (a prefix without its A), ``0.961 ua`` or ``0.961 UA`` (the unit's
case), ``0,961 uA``, ``I = 0.961 uA`` (another label) and ``ITEST 0.961 uA`` (no
separator). A reading that is zero, negative or not finite is refused too, and so is one
that needs a code outside 0 to 15: at code 8, a reading must lie above 22/29.5 uA
(0.7458 uA) and at most 22/13.5 uA (1.6296 uA). A bare ``0.961`` is read as 0.961 A and
refused, because it needs code -14.

A refused reading raises ``TrimError`` with the reason, and the stored code stays as it
was (code 8 after reset), so nothing is written and the part must be read again or
rejected. Two examples of the messages: ``unreadable ITEST reading '0.961 u'`` and
``ITEST 5e-07 A needs code 32.00, 17 above the highest code 15``.

A second reading, taken after the code has been written, is computed from the stored
code, so ``TrimRegister.trim`` corrects from wherever the code stands. The trim bench
makes one reading only.
