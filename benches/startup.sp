startup: bias start-up in core from a 1 us and a 1 ms supply ramp
.include cells/core.spice

.param vcm=0.55
.param tramp=1u
.options method=gear reltol=1e-4

* supply ramp through its own impedance
VSUP SUP 0 PWL(0 0 {tramp} {vdd})
RSUP SUP VDD 10

* code 8, with the bits tied to the rails
RTRIM3 TRIM3 VDD 1k
RTRIM2 TRIM2 0 1k
RTRIM1 TRIM1 0 1k
RTRIM0 TRIM0 0 1k

* op-amp as a follower at VCM with its integrating-phase load
VVCM VCMSRC 0 {vcm}
RVCM VCMSRC INP 100
XDUT VDD 0 INP OUT OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST core
XCL OUT 0 cap_cmim w=34u l=34u

* IB2 into a stand-in for the second op-amp's bias diode, ITEST into a tester stand-in
VAM2 IB2 IB2D 0
XLOAD2 IB2D IB2D 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VAMT ITEST ITESTD 0
XLOADT ITESTD ITESTD 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.save i(VAM2) i(VAMT)

.control
* Settling is the last time after the ramp at which either output is more than 2 %
* from its value at the end of the run, which is 200 us after the ramp.
tran 0.1u 201u 0 0.1u
let ramp = 1u
let final2 = i(VAM2)[length(i(VAM2)) - 1]
let finaltest = i(VAMT)[length(i(VAMT)) - 1]
let off2 = abs(i(VAM2) - final2) gt 0.02 * abs(final2)
let offt = abs(i(VAMT) - finaltest) gt 0.02 * abs(finaltest)
let late = time ge ramp
let fast = abs(vecmax((off2 or offt) * late * (time - ramp))) * 1e6
let fastlevel = abs(final2) * 1e6
echo "1 us ramp: settles in $&fast us, IB2 ends at $&fastlevel uA"
set fast = "$&fast"
set fastlevel = "$&fastlevel"

alterparam tramp=1m
reset
tran 1u 1.2m 0 0.5u
let ramp = 1m
let final2 = i(VAM2)[length(i(VAM2)) - 1]
let finaltest = i(VAMT)[length(i(VAMT)) - 1]
let off2 = abs(i(VAM2) - final2) gt 0.02 * abs(final2)
let offt = abs(i(VAMT) - finaltest) gt 0.02 * abs(finaltest)
let late = time ge ramp
let slow = abs(vecmax((off2 or offt) * late * (time - ramp))) * 1e6
let slowlevel = abs(final2) * 1e6
echo "1 ms ramp: settles in $&slow us, IB2 ends at $&slowlevel uA"

* a bias that never started ends near zero and counts as never settling
let fast = $fast
let fastlevel = $fastlevel
let dead = (fastlevel lt 0.3) or (slowlevel lt 0.3)
let settle = (fast gt slow) * fast + (fast le slow) * slow + 1e6 * dead
echo "settle_us = $&settle"
.endc
.end
