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
extracted netlist. The Python model, the control logic meissa_ctrl and the datasheet are
not built yet (signoff/pending).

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
| clkgen | cells/clkgen.spice | NOR non-overlap loop with rppd/MIM delays and switch drivers |
| tgate | cells/tgate.spice | transmission gate, one size for every switch |
| dacsel | cells/dacsel.spice | reference-switch enables from Q during φ2d |
| int1, int2, meissa_analog | cells/ | composites: the two integrators and the modulator |

| Document | File | Contents |
|---|---|---|
| Choice of VCM | doc/common_mode.rst | the choice of VCM |
| Design notes | doc/design_notes.rst | each design failure met, with its cause and fix |
| Design review | doc/design_review.rst | the review findings and the test or run that covers each |
| Crossing corners | doc/crossings.rst | the short benches at the six crossings of the corner ranges |
| Modulator transient settings | doc/transient_settings.rst | the simulator settings of the modulator benches and the comparison that chose them |
| Drawn core | doc/layout.rst | core's floorplan, matching, checks and its figures on the extracted netlist |

## Results

Every figure below comes from the schematics (no layout is extracted yet) in one
whole `signoff run signoff/meissa.toml` of this revision. The worst value is over the four
corners (tt 1.20 V 25 C; ss 1.08 V 85 C; ss 1.08 V -20 C; ff 1.32 V -20 C) unless the row
is held to the typical corner. Mismatch rows use fixed-seed samples at typical.

| Row | Limit | Typical | Worst (corner) | Bench |
|---|---|---|---|---|
| modulator_dc, density error, vin -0.24, 0.03, 0.24 V | ≤ 1 % | 0.23 % | 0.66 % (ss 85 C, 0.03 V) | dc |
| modulator_dc_mismatch, 5 samples, vin 0.24 V | ≤ 1 % | | 0.43 % | dc |
| ramp, worst decimated deviation | ≤ 1 % | 0.27 % | typical only | ramp |
| sine, -6 dBFS 250 Hz, worst decimated deviation | ≤ 1 % | 0.25 % | typical only | sine |
| power | ≤ 120 uW | 32.5 uW (vin 0.24 V) | typical only | dc |
| bias_startup | ≤ 50 us | 0.89 us | 2.12 us (ss 85 C) | startup |
| ota_pm | ≥ 55 deg | 78.2 deg | 70.3 deg (ff) | ota |
| ota_ugf | ≥ 2 MHz | 3.60 MHz | 3.12 MHz (ss 85 C) | ota |
| ota_psrr_1k | ≥ 55 dB | 63.9 dB | 58.5 dB (ss 85 C) | ota |
| ota_psrr_1k_mismatch, 10 samples | ≥ 55 dB | | 63.0 dB | ota |
| ota_psrr_100k (stretch) | ≥ 25 dB | 31.5 dB | 30.0 dB (ss 85 C) | ota |
| ota2_pm | ≥ 55 deg | 76.2 deg | 71.0 deg (ff) | ota2 |
| bias_trim, after the 25 C trim | ≤ 5 % | 1.00 % (code 8) | 1.30 % (ss 85 C) | trim |
| bias_trim_mismatch, 10 samples | ≤ 5 % | | 3.61 % | trim |
| bias_drift, -20 to 85 C (reported) | | 22.7 % | 26.7 % | trim |
| ota_headroom, R1 rule margin (own row) | ≥ 0 mV | 306 mV | 83.2 mV (ss -20 C) | ota |
| ota2_headroom (own row) | ≥ 0 mV | 306 mV | 83.2 mV (ss -20 C) | ota2 |
| ota2_ugf (own row) | ≥ 2 MHz | 3.31 MHz | 2.85 MHz (ss 85 C) | ota2 |
| clock_gap, smallest (own row) | ≥ 3 ns | 9.07 ns | 6.88 ns (ff) | clkgen |
| clock_gap_max (own row) | ≤ 30 ns | 9.33 ns | 13.9 ns (ss -20 C) | clkgen |
| clock_lag, smallest (own row) | ≥ 2 ns | 4.37 ns | 3.37 ns (ff) | clkgen |
| comparator_decision, 1 mV (own row) | ≤ 50 ns | 0.91 ns | 1.93 ns (ss -20 C) | comparator |
| comparator_sign, ±1 mV (own row) | 0 | 0 | 0 | comparator |
| dacsel_function (own row) | 0 | 0 | 0 | dacsel |
| tgate_ron (own row) | ≤ 10 kOhm | 5.17 kOhm | 6.34 kOhm (ss 85 C) | tgate |

Not built yet, and listed in signoff/pending: the Python model (rows sndr, noise and
model_agree), the control logic meissa_ctrl with its bench and flow (rows logic_bench,
logic_reset, logic_route, logic_setup and logic_hold), the drawn and extracted core, the
own DRC script, and the planted faults other than the op-amp one. At the typical corner
the first op-amp's integrating-phase load is 1.68 pF, Cc/CL is 0.21 and
Rc·gm6/(1 + CL/Cc) is 2.48.

## Commands

`make` runs the main job: the ramp and the sine through the modulator at the typical
corner, printing their figures. `make layout` draws core with Magic (layout/core.tcl) into
build/layout/core.gds; the GDS is built, never committed. `make test` runs what CI runs:
the unit tests of the measurement, trim, netlist and rule-check code, the layout, `signoff
run` on every configuration in signoff/ (signoff/core.toml: core's DRC, LVS and its
extracted benches; signoff/meissa.toml: the whole macro), and a print of signoff/pending.
Outside CI, `python3 benches/crossings.py --leaves FILE` runs the short benches at the
crossing corners on the leaf cells as a signoff run handed them (FILE is any bench's
cells.spice under build/signoff/meissa/spec, with core extracted), and
`python3 benches/settings_study.py` compares simulator settings on short modulator runs.

The project needs the `signoff` command, which is installed on the machine and is the
project's sign-off. Only a last line of SIGNOFF PASS is signed off. While rows stand in
signoff/pending its verdict is SIGNOFF OPEN.

## Run times

Measured on this machine (8 cores) in the whole signoff run above, with eight
simulations sharing the cores.

| Run | Measured | Plan |
|---|---|---|
| dc, 64 + 512 cycles, one core | 10 to 11 min at ss, 13 to 14 min at tt, 15 to 17 min at ff | 4 min |
| ramp, 64 + 512 cycles, one core | 13 min | |
| sine, 64 + 1024 cycles, one core | 25 min | |
| `signoff run signoff/meissa.toml`, whole | 52 min wall, 271 CPU-minutes | |
| `.ci/run` on a clean clone (unit tests, whole signoff run, fault) | 62 min wall | 30 min |

Both the dc run and the whole of CI miss the plan's budgets, which stays open in
signoff/pending. Most of the time is the evaluation of the PSP models (about 0.8 ms per
Newton iteration of the whole modulator) over some 500 time points a clock cycle.

## Simulation notes

The modulator benches (dc, ramp and sine) switch the kit's PSP gate-current model off
in every MOS with `altermod`, because with it ngspice stops those transients at clock
edges with "timestep too small". The gate currents it models are picoamperes. They run
at reltol 1e-4 with trap integration and the KLU solver, because at the default tolerance
the solver lands the comparator's latch in the wrong state, and they merge the extracted
core's parallel fingers into one instance each, which changes no node and halves the run
time. Every other bench runs the kit's models unchanged, with every finger. The reasons
and the comparisons are in Design notes and Modulator transient settings. Every
configuration sets `rshunt=1e15` (1 fA at 1 V), because the extracted rppd bodies are
nodes that hold only capacitance and make the first operating point singular.
