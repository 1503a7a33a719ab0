meissa datasheet
================

meissa is a second-order, single-bit, switched-capacitor delta-sigma modulator for the
ECG front-end of a wearable chip in IHP SG13G2. It samples at 256 kHz for a 0.5 to
250 Hz band (OSR 512), with a full scale of ±0.3 V about VCM. Two delaying integrators in
the Boser-Wooley form use two-stage Miller op-amps whose nulling resistor is a triode
PMOS, biased from a branch matched to the output stage, so that the zero keeps cancelling
the load pole across process. A constant-gm bias with a 4-bit trim feeds both op-amps, a
StrongARM comparator with an SR latch makes the decision, and a non-overlapping clock
generator drives the transmission-gate switches. The macro is two parts: meissa_analog,
the modulator in SPICE on the kit's sg13_lv MOS, cap_cmim and rppd, and meissa_ctrl, a
small block of standard cells that holds the trim code and retimes the bitstream.

The bias current is trimmed once in production, at 25 °C, from one reading of a test pin
(ITEST). The code goes into meissa_ctrl's trim register through trim_d and trim_we, and
the register drives the bias block's TRIM inputs.

The figures in Electrical characteristics are generated from one whole ``signoff run`` of
both configurations (the whole macro, and core alone), and the run they come from is
named in the first lines of that section. Each figure says what was simulated:

- extracted: a bench that holds core (the bias and the first op-amp), simulating core's
  extracted layout and every other cell from its schematic;
- schematic: a bench of cells that are not drawn;
- model: the Python model of the loop, with its parameters from block simulations at
  the corner on the extracted core (Modulator model).

signoff's own table of the macro's configuration labels most figures "schematic", because
that configuration is of kind models. The benches that hold core are nonetheless handed
its extracted netlist, so they are marked extracted here.

Block diagram
-------------

::

   CLK ──► clkgen ──► φ1 φ1d φ2 φ2d and complements ──► every switch;  LAT ──► comparator
   VIN ─┐                                   VCM ─┐
        ▼                                        ▼
     [Rs1 Cs1 DAC1] ──► int1 (core: ota) ─x1─► [Rs2 Cs2 Cd2] ─► int2 (ota2) ──x2─► comparator ──► Q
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

Integrators
~~~~~~~~~~~

int1 samples VIN onto Cs1 (4 pF) and integrates onto Ci1 (16 pF), so a1 stays 0.25. About
50 kOhm of rppd (Rs1) sits between Cs1's signal-side plate and the three signal-side
switches (S1 for VIN, S2 and S3 for the references). The reference step at φ2d and the
op-amp's noise therefore reach Cs1 through an RC of about 200 ns, against a phase of about
1.95 us. At the op-amp's load pole Rs1 takes Cs1 out of the load, and x1 carries 1.35 pF
of MIM to VSS (XCL), so that the load at the pole is set by capacitors after Cs1 has left
it.

int2 samples x1 onto Cs2 (0.5 pF) with Cd2 (0.25 pF) as its DAC and integrates onto Ci2
(2 pF). About 200 kOhm of rppd (Rs2) sits between x1 and its sampling switch S6, which
slows int2's sampling edge on x1 (about 100 ns with Cs2). x2 carries 1 pF of MIM to VSS
(XCL2), which sets ota2's load at its pole in the same way.

The first op-amp's second stage runs at 16 uA, so that M7 can sink the reference step
through Rs1 (up to about 11 uA) with the bias untrimmed at the cold slow corner, and M9 is
12.5 um wide for the cancelling Rc with that stage. The model takes the
first integrator's noise from ``.noise`` of int1's φ2 and φ1 networks in place of the
op-amp's noise as a follower. That noise is an estimate, because ngspice has no periodic
noise analysis (Modulator model).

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
     - the front-end's output. It is sampled onto Cs1 (4 pF) through Rs1 in φ1. The
       benches drive it through 1 kOhm.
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

The tables below are generated by ``doc/datasheet_figures.py`` from the build folder of a
whole ``signoff run`` of signoff/meissa.toml and signoff/core.toml, and their first lines
name that run and its revision. Every limit is read from the configurations, and the rows
of the specification and the project's own rows are followed by figures that the benches
print and no row judges (reported). A run of a revision without Rs1, XCL, Rs2, the
4 pF Cs1 and the 16 uA second stage gives the figures of the earlier integrators (Cs1 of 2 pF, Ci1 of 8 pF, x1
driving Cs2 directly); the clean-clone CI of 328070e is one.

The dc, ramp and sine benches run the whole of meissa_analog at trim code 8 (before trim)
from a supply ramp, with meissa_ctrl acting as its netlist on the kit's cells in Icarus.
The ota and ota2 benches trim core at 25 °C and then measure each op-amp with its
integrating-phase load at three output levels (VCM and VCM ± 0.26 V) with either
reference bit, and read the load at the load pole. The trim bench runs the production
trim (one ITEST reading at 25 °C and 1.20 V) and reads IB1, the current into the first
op-amp's bias diode, at 25 °C and the corner's supply. The sndr bench runs the block
simulations at each corner and then the model for 2^20 clocks of a 50.05 Hz sine, seed 1.

A row that misses its limit stands in signoff/pending with its reason. The trimmed bias
current moves with temperature (bias_drift, reported), and no row limits it. The op-amp
rows include that move, because their benches trim at 25 °C and then run at the corner's
temperature.

.. include:: datasheet_figures.rst

Control logic and the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

meissa_ctrl is checked by its self-checking testbench and a reset test in Icarus (RTL),
and goes through the kit's stock OpenROAD flow on a 100 um by 100 um die, which times it
against the slow and fast libraries with a 5 % derate (routed). The flow fills the
finished macro's Activ, GatPoly and every metal layer with its own script, because the
flow's KLayout deck judges the chip-level density rules on the macro alone.

core, the bias block and the first op-amp, is drawn in Magic from the kit's device
generators. It passes DRC in the kit's deck and matches its schematic in LVS (49 devices,
11 ports), and its area is ``core.area_um2`` of ``signoff run signoff/core.toml``. The
rest of meissa_analog is not drawn yet, so the macro has no outline of its own.

.. image:: core_layout.png
   :width: 50%

Plots
-----

The plots are generated by ``doc/datasheet_plots.py`` (``make datasheet``) from a run's
build folder, and each names its run in its footer. They may come from an earlier run than
the tables. Each one recomputes one of the run's own figures from the same data (phase
margin and unity-gain frequency, the ramp's deviation, the dc runs' density errors, IB1 at
the trimmed code, SNDR at -6 and -20 dBFS) and stops if it differs.

.. image:: datasheet_spectrum.png
   :width: 80%

Output spectrum of the model at -6 dBFS and 50.05 Hz at tt, rerun from the model
parameters of the run's sndr bench at tt with the bench's settings and seed (model). Above
the band the shaped quantisation noise rises towards half the clock rate.

.. image:: datasheet_sndr_level.png
   :width: 80%

SNDR against input level on the same model at tt, seed 1 at every level (model). SNDR
rises a dB for a dB up to -1 dBFS, and the model shows no overload in that range.

.. image:: datasheet_ota_open_loop.png
   :width: 80%

Open-loop gain and phase of the first op-amp at the four corners, with the output at VCM,
from the run's ota bench (extracted). The margins read here are those of the output at
VCM, while the rows take the worst of the three output levels and both bits.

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
runs at tt are marked.

Trim procedure
--------------

The bias block's output mirror has a gain of (14 + code)/22, so the bias current is
proportional to 14 + code. Code 8, the reset value, gives the untrimmed current, one code
step is 1/22 of it (4.5 %), and codes 0 to 15 span 0.64 to 1.32 times it. The code scales
IB1 and IB2 (the two op-amps' bias) and ITEST together. The target is 1.00 uA.

The procedure takes one reading of ITEST at 25 °C and 1.20 V with the chip at code 8, and
computes the code in ``meissa/trim.py``:

1. Power the chip at 1.20 V and hold it at 25 °C, with CLK running.
2. Assert rst_n and release it. trim[3:0] goes to code 8 at once, and the reset is
   released two rising edges of clk later. Do not write the trim register before the
   reading.
3. Hold ITEST at about 0.32 V, the voltage of the first op-amp's bias diode, and read the
   current that flows out of the pin. The trim bench holds the pin exactly at the diode's
   voltage at its corner, and the reading has not been simulated with the pin away from
   it.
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
The trim bench's ITEST reading, the code it gives and IB1 after the trim at each corner
are in the table Bias and trim above. For example, a reading of 0.961 uA needs
22 / 0.961 - 14 = 8.89, which gives code 9.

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
