* meissa_analog: the second-order modulator
* Uses the composites int1 and int2 and the leaves clkgen, comparator and dacsel.
.subckt meissa_analog VDD VSS VIN VCM VREFP VREFN CLK TRIM3 TRIM2 TRIM1 TRIM0 ITEST Q

XCLK VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB LAT clkgen

XINT1 VDD VSS VIN VCM VREFP VREFN X1 P1 P1B P1D P1DB P2 P2B RP RPB RN RNB
+ TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST int1
XINT2 VDD VSS X1 VCM VREFP VREFN X2 P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RP RPB RN RNB IB2 int2

* decision on phi1's rise, Q held through phi2
XCMP VDD VSS X2 VCM LAT Q QB comparator
XSEL VDD VSS Q QB P2D P2DB RP RPB RN RNB dacsel

* long routes across the macro
XW1 X1 VSS cparasitic c=30f
XW2 X2 VSS cparasitic c=20f
XW3 Q VSS cparasitic c=10f
.ends meissa_analog
