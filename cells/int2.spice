* int2: second integrator with its own DAC capacitor
* Uses the leaves ota2 and tgate, which the deck supplies.
.subckt int2 VDD VSS X1 VCM VREFP VREFN OUT P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RP RPB RN RNB IB

* Cs2 samples x1 on phi1d and returns to VCM on phi2d. 200 kOhm ahead of S6 (100 ns with
* Cs2) lets int1 follow the sampling edge instead of being kicked by it.
XRS2 X1 X1S VSS rppd w=0.5u l=48u b=7
XS6 X1S C2L P1D P1DB VDD VSS tgate
XS7 VCM C2L P2D P2DB VDD VSS tgate

* Cd2 sits at VCM on phi1d and takes a reference on phi2d
XS8 VCM CDL P1D P1DB VDD VSS tgate
XS9 VREFP CDL RP RPB VDD VSS tgate
XS10 VREFN CDL RN RNB VDD VSS tgate

* shared op-amp side switches
XS11 C2R VCM P1 P1B VDD VSS tgate
XS12 C2R SUM P2 P2B VDD VSS tgate

* Cs2 = 0.5 pF (a2 = 0.25), Cd2 = 0.25 pF (b2 = 0.125), Ci2 = 2 pF
XCS2 C2R C2L cap_cmim w=18.2u l=18.2u
XCD2 C2R CDL cap_cmim w=12.85u l=12.85u
XCI2 SUM OUT cap_cmim w=36.5u l=36.5u

* 1 pF on x2, so that the load at ota2's load pole is set by capacitors rather than by the
* switches' resistance at the corner
XCL2 OUT VSS cap_cmim w=25.8u l=25.8u

XOTA VDD VSS VCM SUM OUT IB ota2

* bottom plates and wiring
XW1 C2L VSS cparasitic c=10f
XW2 CDL VSS cparasitic c=5f
XW3 C2R VSS cparasitic c=8f
XW4 SUM VSS cparasitic c=8f
XW5 OUT VSS cparasitic c=10f
XW6 X1S VSS cparasitic c=5f
.ends int2
