Ramp and step written by wrdata, a test case for read_wrdata
vdd vdd 0 1.2
vcm vcm 0 0.55
vin vin 0 pwl(0 0.25 10u 0.85)
vq q 0 pwl(0 0 4.999u 0 5.001u 1.2)
.control
set wr_singlescale
set wr_vecnames
tran 1u 10u 0 1u
wrdata wrdata_ramp.txt v(q) v(vin) v(vcm) v(vdd)
.endc
.end
