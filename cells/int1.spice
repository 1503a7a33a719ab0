* int1: first integrator, delaying, parasitic-insensitive, bottom-plate sampled
* Uses the leaves core and tgate, which the deck supplies.
.subckt int1 VDD VSS VIN VCM VREFP VREFN OUT P1 P1B P1D P1DB P2 P2B RP RPB RN RNB
+ TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST

* input and DAC switches on the signal side, opened late (phi1d, phi2d)
XS1 VIN CSW P1D P1DB VDD VSS tgate
XS2 VREFP CSW RP RPB VDD VSS tgate
XS3 VREFN CSW RN RNB VDD VSS tgate

* 50 kOhm ahead of Cs1 (200 ns, about 9 time constants a phase). The reference step then
* reaches the summing node slower than the op-amp's closed loop, and the op-amp noise that
* Cs1 samples is limited to 1/(4 Rs1 Cs1), about 1.25 MHz.
XRS1 CSW CSL VSS rppd w=0.5u l=24u b=3

* op-amp side switches, opened first (phi1, phi2)
XS4 CSR VCM P1 P1B VDD VSS tgate
XS5 CSR SUM P2 P2B VDD VSS tgate

* Cs1 = 4 pF for kT/C, top plate on the op-amp side
XCS1 CSR CSL cap_cmim w=51.6u l=51.6u
* Ci1 = 16 pF for a1 = 0.25, top plate on the summing node
XCI1 SUM OUT cap_cmim w=103.2u l=103.2u

* 1.35 pF on x1. With Rs1 in its path Cs1 has left the op-amp's load by the load pole, so
* this MIM sets the load there, not the switches' resistance at the corner. Its value
* centres the first op-amp's zero-over-pole ratio in the 0.7 to 1.4 window.
XCL OUT VSS cap_cmim w=29.95u l=29.95u

XCORE VDD VSS VCM SUM OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST core

* bottom plates and wiring
XW1 CSL VSS cparasitic c=60f
XW5 CSW VSS cparasitic c=20f
XW2 CSR VSS cparasitic c=10f
XW3 SUM VSS cparasitic c=10f
XW4 OUT VSS cparasitic c=20f
.ends int1
