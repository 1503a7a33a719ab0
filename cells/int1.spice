* int1: first integrator, delaying, parasitic-insensitive, bottom-plate sampled
* Uses the leaves core and tgate, which the deck supplies.
.subckt int1 VDD VSS VIN VCM VREFP VREFN OUT P1 P1B P1D P1DB P2 P2B RP RPB RN RNB
+ TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST

* input and DAC switches on the signal side, opened late (phi1d, phi2d)
XS1 VIN CSL P1D P1DB VDD VSS tgate
XS2 VREFP CSL RP RPB VDD VSS tgate
XS3 VREFN CSL RN RNB VDD VSS tgate

* op-amp side switches, opened first (phi1, phi2)
XS4 CSR VCM P1 P1B VDD VSS tgate
XS5 CSR SUM P2 P2B VDD VSS tgate

* Cs1 = 2 pF, top plate on the op-amp side
XCS1 CSR CSL cap_cmim w=36.5u l=36.5u
* Ci1 = 8 pF for a1 = 0.25, top plate on the summing node
XCI1 SUM OUT cap_cmim w=73u l=73u

XCORE VDD VSS VCM SUM OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST core

* bottom plates and wiring
XW1 CSL VSS cparasitic c=40f
XW2 CSR VSS cparasitic c=10f
XW3 SUM VSS cparasitic c=10f
XW4 OUT VSS cparasitic c=20f
.ends int1
