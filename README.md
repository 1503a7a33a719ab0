# meissa

meissa is a hard macro for a wearable ECG front-end in IHP SG13G2: a second-order,
single-bit, switched-capacitor delta-sigma modulator sampled at 256 kHz for a 0.5 to 250 Hz
band. Full scale is ±0.3 V about VCM (0.55 V), the supply is 1.08 to 1.32 V and the
temperature -20 to 85 C. Both integrators use two-stage Miller op-amps whose nulling
resistor is a triode PMOS biased from a branch matched to the second stage, so that
Rc = (1/gm6)(1 + CL/Cc) holds across process for the integrating-phase load. A trimmed
constant-gm bias feeds both op-amps, a StrongARM comparator with an SR latch makes the
decision, and a non-overlapping clock generator drives the transmission-gate switches.

Every block is hand-written SPICE on the kit's sg13_lv MOS, cap_cmim and rppd devices,
simulated as a whole in ngspice. core (the bias block and the first op-amp) is drawn in
Magic from the kit's device generators, and every bench that holds core simulates its
extracted netlist. The control logic meissa_ctrl (reset synchroniser, trim register,
bitstream retiming) is SystemVerilog, goes through the kit's stock OpenROAD flow and acts
in the modulator benches as a gate netlist through co-simulation in Icarus. A
Python model of the loop, with its parameters from block simulations at each corner,
gives the SNDR and noise rows. The datasheet is doc/datasheet.rst.

## Block diagram

```
 CLK ──► clkgen ──► φ1 φ1d φ2 φ2d and complements ──► every switch;  LAT ──► comparator
 VIN ─┐                                   VCM ─┐
      ▼                                        ▼
   [Cs1 + DAC1] ──► int1 (core: ota) ──x1──► [Cs2 + Cd2] ──► int2 (ota2) ──x2──► comparator ──► Q
      ▲   VREFP/VREFN                               ▲   VREFP/VREFN            (StrongARM + SR)
      └───────────── dacsel ◄───────────────────────┴────────────────────────────────┘ Q, QB
 TRIM[3:0] ──► bias (in core: constant-gm, start-up, 4-bit trim) ──► IB to ota and ota2, ITEST to a test pin
```

| Cell | File | Contents |
|---|---|---|
| core | cells/core.spice | bias (cells/bias.spice) and the first-integrator op-amp (cells/ota.spice) |
| ota2 | cells/ota2.spice | second-integrator op-amp with its own nulling-resistor ratio |
| comparator | cells/comparator.spice | StrongARM latch, output buffers, NAND SR latch, input RC filters |
| clkgen | cells/clkgen.spice | NAND non-overlap latch with rppd/MIM delays and switch drivers (46 MOS) |
| tgate | cells/tgate.spice | transmission gate, one size for every switch |
| dacsel | cells/dacsel.spice | one set of reference-switch enables for both DACs, from Q during φ2d (16 MOS) |
| int1, int2, meissa_analog | cells/ | composites: the two integrators and the modulator |
| core, drawn | layout/core.tcl | Magic script that draws core from the kit's device generators (make layout) |
| meissa_ctrl | rtl/meissa_ctrl.sv | reset synchroniser, trim register (code 8 at reset), retiming of Q into dout |
| model | model/ | the loop's difference equations with the blocks' errors and noise |

| Document | File | Contents |
|---|---|---|
| Choice of VCM | doc/common_mode.rst | the choice of VCM |
| Design notes | doc/design_notes.rst | each design failure met, with its cause and fix |
| Design review | doc/design_review.rst | the review findings and the test or run that covers each |
| Crossing corners | doc/crossings.rst | the short benches at the six crossings of the corner ranges |
| Modulator transient settings | doc/transient_settings.rst | the simulator settings of the modulator benches and the comparison that chose them |
| Drawn core | doc/layout.rst | core's floorplan, matching, checks and its figures on the extracted netlist |
| Modulator model | doc/model.rst | the loop model, where its parameters come from, and the sndr bench |
| Datasheet | doc/datasheet.rst | pins, operating conditions, characteristics over the corners, plots and the trim procedure |

## Results

Every figure below comes from the whole `signoff run signoff/meissa.toml` in the
clean-clone CI run of revision 357af9a (SIGNOFF OPEN, with only pending rows failing),
and core_pm, lu_b, wide_space and the area from `signoff run signoff/core.toml` in the
same run (SIGNOFF PASS). In that run meissa_ctrl acted in every modulator run, the
modulator benches ran at reltol 5e-4 with the StrongARM's outputs slowed, the ota and
ota2 benches read the load at the load pole with either reference bit, and the ramp and
sine were judged over their whole span. Source says
what was simulated: "extracted" where the bench holds core and simulates its extracted
layout (the other cells of that bench from their schematics), "schematic" where the
bench holds no core, "model" for the Python model with its parameters from block
simulations at the corner (core extracted), "RTL" for Icarus and "routed" for the
OpenROAD flow. The worst value is over the four corners (tt 1.20 V 25 C; ss 1.08 V 85 C;
ss 1.08 V -20 C; ff 1.32 V -20 C) unless the row is held to the typical corner. Mismatch
rows use fixed-seed samples at typical. The rows sndr, sndr at -20 dBFS and noise come
instead from `signoff sim signoff/meissa.toml sndr` at the four corners on revision 2a5a29c,
which takes int1's noise from the `.noise` of its phase networks (Design review, R19).

| Row | Limit | Typical | Worst (corner) | Bench | Source |
|---|---|---|---|---|---|
| modulator_dc, density error, vin -0.24, 0.03, 0.24 V | ≤ 1 % | 0.04 to 0.16 % | 0.16 % (tt, 0.24 V) | dc | extracted |
| modulator_dc_mismatch, 5 samples, vin 0.24 V | ≤ 1 % | | 0.04 % | dc | extracted |
| ramp, worst deviation of the sinc3 at every clock, judged over -0.260 to +0.260 V | ≤ 1 % | 0.040 % | typical only | ramp | extracted |
| sine, -6 dBFS 250 Hz, the same over one whole period | ≤ 1 % | 0.046 % | typical only | sine | extracted |
| power | ≤ 120 uW | 29.3 to 29.8 uW | typical only | dc | extracted |
| bias_startup | ≤ 50 us | 4.67 us | 5.78 us (ss -20 C) | startup | extracted |
| ota_pm | ≥ 55 deg | 62.1 deg | 60.5 deg (ff) | ota | extracted |
| ota_ugf | ≥ 2 MHz | 3.12 MHz | 2.80 MHz (ss -20 C) | ota | extracted |
| ota_psrr_1k | ≥ 55 dB | 74.2 dB | 69.3 dB (ss 85 C) | ota | extracted |
| ota_psrr_1k_mismatch, 10 samples | ≥ 55 dB | | 73.7 dB | ota | extracted |
| ota_psrr_100k (stretch) | ≥ 25 dB | 36.5 dB | 35.1 dB (ss -20 C) | ota | extracted |
| ota2_pm | ≥ 55 deg | 68.3 deg | 64.6 deg (ff) | ota2 | extracted |
| bias_trim, after the 25 C trim | ≤ 5 % | 0.35 % (code 9) | 1.38 % (ss) | trim | extracted |
| bias_trim_mismatch, 10 samples | ≤ 5 % | | 2.74 % | trim | extracted |
| bias_drift, -20 to 85 C (reported) | | 31.9 % | 34.9 % (ff) | trim | extracted |
| core_pm, core alone (core configuration) | ≥ 55 deg | 61.9 deg | 61.3 deg (ff) | core_ac | extracted |
| ota_headroom, R1 rule margin (own row) | ≥ 0 mV | 253 mV | 42.7 mV (ss -20 C) | ota | extracted |
| ota_noise, 0.5 to 250 Hz, estimate from .noise (own row) | ≤ 8 uVrms | 3.13 uVrms | 3.73 uVrms (ss 85 C) | ota | extracted |
| ota_pz_ratio_low / high, zero over load pole, load read at the pole (own rows) | 0.7 to 1.4 | 0.763 to 1.078 | 0.523 (ss -20 C): misses, pending; 1.283 (ff) | ota | extracted |
| ota_cc_over_cl, load read at the pole (own row) | ≤ 0.22 | 0.233: misses | 0.340 (ss 85 C): misses, pending | ota | extracted |
| ota2_pz_ratio_low / high, load read at the pole (own rows) | 0.7 to 1.4 | 0.845 to 1.048 | 0.491 (ss -20 C): misses, pending; 1.321 (ff) | ota2 | extracted |
| ota2_headroom (own row) | ≥ 0 mV | 253 mV | 42.7 mV (ss -20 C) | ota2 | extracted |
| ota2_ugf (own row) | ≥ 2 MHz | 3.18 MHz | 2.78 MHz (ss -20 C) | ota2 | extracted |
| trim_cascode_margin (own row) | ≥ 0 mV | 36.6 mV | 24.8 mV (ff) | trim | extracted |
| loop_x1_swing, x1's waveform (own row) | ≤ 0.30 V | 0.307 to 0.325 V | 0.335 V (ss -20 C, 0.24 V): misses, pending, three attempts recorded as out_of_reach | dc | extracted |
| loop_x1_swing_mismatch, 5 samples (own row) | ≤ 0.30 V | | 0.355 V: misses, pending, three attempts recorded as out_of_reach | dc | extracted |
| loop_x2_swing (own row) | ≤ 0.30 V | 0.11 to 0.14 V | 0.174 V (ss 85 C, -0.24 V); 0.164 V in the mismatch samples | dc | extracted |
| loop_x1_settled, ends of the phases (own row) | ≤ 0.30 V | 0.13 to 0.22 V | 0.240 V (ss 85 C, -0.24 V); 0.245 V in the mismatch samples | dc | extracted |
| loop_x2_settled (own row) | ≤ 0.30 V | 0.05 to 0.11 V | 0.135 V (ss 85 C, -0.24 V); 0.155 V in the mismatch samples | dc | extracted |
| loop_q_flips, loop_wrong_decisions, and their mismatch rows (own rows) | 0 | 0 | 0 | dc | extracted |
| logic_dout, dout against Q's decision, and its mismatch row (own rows) | 0 | 0 | 0 | dc | extracted, gates |
| logic_trim_code, code on the trim pins over the counted cycles (own row) | 8 | 8 | 8 | dc | extracted, gates |
| clock_gap, smallest (own row) | ≥ 3 ns | 8.96 ns | 6.80 ns (ff) | clkgen | schematic |
| clock_gap_max (own row) | ≤ 30 ns | 9.21 ns | 13.7 ns (ss -20 C) | clkgen | schematic |
| clock_lag, smallest (own row) | ≥ 2 ns | 4.37 ns | 3.37 ns (ff) | clkgen | schematic |
| comparator_decision, 1 mV (own row) | ≤ 50 ns | 4.22 ns | 10.3 ns (ss -20 C) | comparator | schematic |
| comparator_sign, comparator_hold (own rows) | 0 | 0 | 0 | comparator | schematic |
| dacsel_function (own row) | 0 | 0 | 0 | dacsel | schematic |
| tgate_ron (own row) | ≤ 10 kOhm | 5.17 kOhm | 6.34 kOhm (ss 85 C) | tgate | schematic |
| lu_b, wide_space, own rule counts on the drawn core (core configuration) | 0 | 0 | 0 | drc_rules | layout |
| sndr, -6 dBFS, 50 Hz, 0.5 to 250 Hz (signoff sim on 2a5a29c) | ≥ 74 dB | 80.1 dB | 80.1 dB (tt) | sndr | model |
| sndr at -20 dBFS (reported, signoff sim on 2a5a29c) | | 66.1 dB | 66.1 dB (ss 85 C) | sndr | model |
| noise, in band (stretch), int1's noise from .noise of its phase networks, an estimate (signoff sim on 2a5a29c) | ≤ 10 uVrms | 10.5 uVrms | 10.5 uVrms (tt; also ss 85 C and ff): misses, pending | sndr | model |
| model_agree, model against transistors, vin -0.24, 0.03, 0.24 V | ≤ 1 % | 0.20 % | 0.20 % (one count of 512) | dc | model, extracted |
| logic_bench, self-checking testbench, 8,884 checks | 0 | 0 | one run | logic | RTL |
| logic_reset, outputs unknown after reset | 0 | 0 | one run | logic | RTL |
| logic_route, routing, antenna and KLayout DRC violations, density rules included | 0 | | 0 (after flow/fill.py) | flow | routed |
| logic_setup, 5 % derate, slow and fast libraries | ≥ 0 ns | | 1171 ns | flow | routed |
| logic_hold, 5 % derate, slow and fast libraries | ≥ 0 ns | | 0.124 ns | flow | routed |

The ramp's worst deviation sits at the top of its range. The 100 fF on each StrongARM
output slow a 1 mV decision from 0.94 to 4.2 ns at tt and from 1.9 to 10.3 ns at ss,
-20 C. Against the run of 1f2d4b9 the integrators' largest excursions rose: x1 from 0.326
to 0.335 V (0.334 to 0.355 V in the mismatch samples) and x2 from 0.145 to 0.174 V. The
states at the ends of the phases rose by up to 11 mV (x1) and 17 mV (x2). This run changed
the tolerance, the comparator, clkgen, dacsel and ota2's XM9 together, so the rise is not
assigned to one of them.

core is 149.5 um by 178.0 um, 26,606 um² (`core.area_um2` of `signoff run
signoff/core.toml`, which passes DRC in the kit's deck, LVS and core_pm). Still open in signoff/pending: the stretch row noise, x1's edge
kick (rows loop_x1_swing and loop_x1_swing_mismatch, which carry three recorded attempts
each as out_of_reach), the run time, a solver stop of the ota bench in one mismatch
sample at ss, 1.08 V, -20 C, which CI does not run, and the rows ota_pz_ratio_low,
ota_cc_over_cl and ota2_pz_ratio_low with the load read at the load pole. The
planted faults are a slip in core's drawn M9 width (caught by ota_pm), a slip in the drawn
mirror length (caught by sndr), and the trim register resetting to code 0 (caught by
logic_bench). At the typical corner the first op-amp's
integrating-phase load is 2.14 pF at 100 kHz with the input pair's gate on the summing
node, and 1.78 to 2.07 pF at its load pole over the output levels and reference bits.

## Release runs

`signoff run --release` on a fresh clone of f3b1c1d: core gives SIGNOFF PASS, and meissa
gives SIGNOFF OPEN (84 min wall, exit 0). Its only failing items are loop_x1_swing
(0.326 V) and loop_x1_swing_mismatch (0.334 V), both noted as unmet and recorded out of
reach with their three attempts. Every other figure equals the clean-clone CI of 1f2d4b9.
meissa is not signed off: signoff/pending still holds the run time, the stretch noise and
the ota bench's cold-corner sample stop beside the two x1 rows.

## Commands

`make` runs the main job, about 4 minutes at the typical corner on the schematics (`python3
benches/demo.py`). A 64-cycle transient of the modulator from power-up with vin = 0.03 V
about VCM prints the dc bench's figures over its last 45 decisions (density, power,
start-up, dout against Q, the trim code and the loop's health), and the block simulations
and the model then print the SNDR and noise at -6 dBFS. It writes build/demo/modulator.png
(x1, x2 and dout) and build/demo/spectrum.png (the model's spectrum). `make ramp` and
`make sine` run the ramp and the sine through the modulator at the typical corner with
`signoff sim`, after the layout, and print their figures; `make convert` runs both. They
took 48 and 81 minutes on one core with the machine shared. `make layout` draws core with Magic (layout/core.tcl) into
build/layout/core.gds; the GDS is built, never committed. `make test` runs what CI runs:
the unit tests of the measurement, trim, netlist and rule-check code, the layout, `signoff
run` on every configuration in signoff/ (signoff/core.toml: core's DRC, LVS and its
extracted benches; signoff/meissa.toml: the whole macro), and a print of signoff/pending.
Outside CI, `python3 benches/crossings.py --leaves FILE` runs the short benches at the
crossing corners on the leaf cells as a signoff run handed them (FILE is any bench's
cells.spice under build/signoff/meissa/spec, with core extracted), and
`python3 benches/settings_study.py` compares simulator settings on short modulator runs.

`python3 benches/sndr.py` runs the block simulations and the model at the typical corner
on the schematics. `python3 benches/logic.py` runs meissa_ctrl's self-checking testbench
and its reset test in Icarus. `flow/run.sh` takes meissa_ctrl through the kit's stock
OpenROAD flow for ihp-sg13g2 in build/flow (never committed), and `python3
benches/flow.py` runs it and prints the routing, antenna and KLayout DRC violations and
the worst setup and hold slack over the slow and fast libraries with a 5 % derate.

The project needs the `signoff` command, which is installed on the machine and is the
project's sign-off. Only a last line of SIGNOFF PASS is signed off. While rows stand in
signoff/pending its verdict is SIGNOFF OPEN.

## Run times

Measured on this machine (8 cores, AMD EPYC) in the clean-clone CI runs (`HOME` empty,
`.ci/run`). The modulator benches print their own cost (newton_per_clock,
points_per_clock, cpu_minutes), and Newton iterations a clock are the figure to compare
settings and designs by, because they are the same on every machine of this kind while an
iteration's time is not (1.0 ms alone here, about 1.5 ms on the extracted core on an 8-core
Intel Xeon at 2.6 GHz).

| Run | CPU-minutes each in the CI of 357af9a (19 to 24 simulations on 8 cores) | Newton iterations a clock | Alone on an idle core |
|---|---|---|---|
| dc, 64 + 512 + 3 cycles, 12 corner runs and 5 mismatch samples | 14.7 to 19.6 of transient, 286 for all 17 | 1,193 to 1,627 (ff 1,583 to 1,627, tt 1,323 to 1,492, ss 1,193 to 1,269) | tt, vin 0.03 V: 14.7 of transient and 1.2 of block simulations and logic synthesis, 15.9 min wall |
| ramp, 64 + 721 + 2 cycles | 21.2 | 1,442 | |
| sine, 64 + 1215 + 2 cycles | 34.1 | 1,471 | |
| everything else (installs, unit tests, layout, core's configuration, the dc runs' block simulations, the short benches, the flow, the faults) | about 77 | | not measured alone |
| `.ci/run`, whole | 55.8 min wall and about 418 CPU-minutes (system-wide busy time) | | |

The same dc run cost 18.0 CPU-minutes in the CI and 14.7 alone, with the same iterations to
the count, so three simulations a core made every run about a quarter dearer. A clean-clone
CI of 328070e ran one simulation a core (`signoff run -j 8`, the same circuit and
benches): the dc runs cost 12.8 to 17.0 CPU-minutes (251 for all 17), the ramp 19.2 and the
sine 31.9, and the whole run about 375 CPU-minutes, but 68 minutes of wall time, with the same figures in every row.
signoff hands out its slots in the order of the rows, so the sine, the longest run, started
only after two waves of dc runs, 33 minutes in. `make test` therefore stays at three
simulations a core, where the dc runs at a lower priority leave the cores to the ramp and
the sine from the start.

Against the CI of 1f2d4b9 (85 min wall, about 656 CPU-minutes, 2,900 Newton iterations a
clock at reltol 1e-4 and 28 CPU-minutes a dc run), the slowed comparator and reltol 5e-4
halve the iterations (Design notes, Latch decided by the solver's step), and the leaner
clkgen and dacsel (179 kit MOS in the deck instead of 203) make an iteration about 16 %
cheaper (Design notes, Fewer devices in the clock generator and dacsel). The ramp and the
sine have grown by 209 and 191 cycles to judge their whole span (Design review, R20). The
warm-up stays at 64 cycles, because at vin = 0.24 V the loop leaves its start-up overload
only after about 48 (Modulator transient settings, Where the time goes now). Of each clock's
time points, half fall on clkgen's RC delays and the stages after them.

The goal of at most 1,500 Newton iterations a clock is met at tt and ss and missed at ff
(1,627), and the whole CI's 418 CPU-minutes miss the 400 of the goal. A machine with 2 cores
would need about 3.5 hours. Both stay open in signoff/pending as run_time.

| Other runs | Measured |
|---|---|
| `make`, the 64-cycle transient on the schematics, block simulations and model, one core | 3.7 to 4.1 min wall with the machine shared (load 10 to 13) |
| 64-cycle study run, extracted core, tt, reltol 5e-4 | 1,446 to 1,507 Newton iterations a clock, 1.7 to 2.1 CPU-minutes with the machine shared |
| `signoff run signoff/core.toml`, whole | 30 s wall, 1.6 CPU-minutes |

## Simulation notes

The modulator benches (dc, ramp and sine) switch the kit's PSP gate-current model off
in every MOS with `altermod`, because with it ngspice stops those transients at clock
edges with "timestep too small". The gate currents it models are picoamperes. They run
at reltol 5e-4 with trap integration and the KLU solver. A looser tolerance lets a step
at LAT's edge span the comparator's regeneration and decide the latch either way, which
the 100 fF on each StrongARM output (Design notes, Latch decided by the solver's step)
holds off down to 5e-4. They merge the extracted core's parallel fingers into one
instance each, which changes no node and halves the run time. Each modulator bench
prints its Newton iterations and time points a clock cycle and its CPU-minutes
(newton_per_clock, points_per_clock, cpu_minutes), by which settings and designs are
compared. Every other bench runs the kit's models unchanged, with every finger. The reasons
and the comparisons are in Design notes and Modulator transient settings. Every
configuration sets `rshunt=1e15` (1 fA at 1 V), because the extracted rppd bodies are
nodes that hold only capacitance and make the first operating point singular.

### Control logic in the modulator benches

meissa_ctrl acts in every dc, ramp and sine run as its synthesised netlist. Each run
maps rtl/meissa_ctrl.sv with Yosys onto the kit's standard cells (typical library, 15
cells, 7 of them reset flops), compiles that netlist with the kit's Verilog cell models
by `iverilog -g2012` into its own folder, and ngspice runs the image in Icarus through
XSPICE's d_cosim (`simulation="ivlng"`), with one input and one output vector
(benches/modulator.inc). The cell models carry no delay, so the logic's outputs are given
600 ps, a clock-to-output time of the slow library's reset flop. Every input passes an adc_bridge with its one threshold at half
the supply, and the outputs leave through dac_bridges with 300 ps edges.

| Port | Connected to |
|---|---|
| clk | CLK, the clock node that the bench drives |
| rst_n | a source held low through the supply ramp and released 2 us after it with a 2 ns edge |
| trim_we, trim_d[3:0] | ground, so the trim register keeps its reset code 8 |
| q | Q, which keeps its 10 fF route load |
| trim[3:0] | TRIM3 to TRIM0, each through the kit's sg13g2_inv_1 on VDD and ground, fed with the complement of its bit |
| dout | the bitstream that the benches count |

The inverters make the trim pins follow VDD during its ramp, as the chip's standard cells
will. An inverter fed with the complement has half the devices of a buffer, and every kit
device adds to each Newton iteration of the run.

The benches count dout rather than Q. dout changes at the falling clock edge, so a
decision is read from dout 50 ns before the falling edge that ends its hold. That is
after the next decision has been taken, so the count also shows that the flop held the
bit. The dc bench therefore runs one cycle more than before (64 + 512 + 3). Beside its
figures, dc prints dout_mismatches (counted cycles where dout differs from Q's decision
for the same cycle) and trim_code (the code on the trim pins over the counted cycles),
which have their own rows, and ramp and sine print both as well. ngspice lowers trtol to
1 in any deck that holds an XSPICE device, so the control block sets `xtrtol` to keep the
default of 7 (Design notes, Trtol lowered by the co-simulation). A missing yosys,
iverilog, image or d_cosim library, a cell in the netlist that is not the kit's, or any message of d_cosim or the Icarus shim in the log, fails the
run.
