meissa ramp conversion over 90 % of full scale
.include cells/core.spice
.include cells/ota2.spice
.include cells/tgate.spice
.include cells/clkgen.spice
.include cells/comparator.spice
.include cells/dacsel.spice
.include cells/int1.spice
.include cells/int2.spice
.include cells/meissa_analog.spice
.include benches/modulator.inc

* 64 cycles to settle, then 1024 converted cycles
.param twarm={64*tper} tlen={1024*tper}
VVIN VINI 0 pwl(0 {vcm-0.27} {twarm} {vcm-0.27} {twarm+tlen} {vcm+0.27})

.save v(q) v(vin) v(vcm) v(vdd)
.tran 20n {twarm+tlen+2*tper} 0 20n
.control
set wr_singlescale
set wr_vecnames
run
wrdata conversion.txt v(q) v(vin) v(vcm) v(vdd)
.endc
.end
