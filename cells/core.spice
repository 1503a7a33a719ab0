* core: the bias block and the first-integrator op-amp, drawn as one unit
.include bias.spice
.include ota.spice

.subckt core VDD VSS INP INN OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST
XBIAS VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 IB1 IB2 ITEST bias
XOTA VDD VSS INP INN OUT IB1 ota
.ends core
